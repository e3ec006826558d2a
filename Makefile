# Gerbera-Upmix make targets

SHELL := /bin/bash
comma := ,

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test check main sweeps plots spectrum lock

all: build

# Compile the model, draw every drawn block into build/gds, then assemble the macro and its LEF
# Magic is fed /dev/null so that an error in a script ends it instead of waiting at its prompt.
DRAWN := upmix_core upmix_load upmix_follower upmix_bias upmix_input
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build:
	@mkdir -p build/gds build/model
	openvaf model/upmix.va -o build/model/upmix.osdi > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@for cell in $(DRAWN); do \
	  rm -f build/gds/$$cell.gds; \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/$$cell.magic.log 2>&1 \
	    || { tail -20 build/$$cell.magic.log; exit 1; }; \
	  grep -E '^(core|load|follower|bias|input) |^wrote' build/$$cell.magic.log; \
	  test -s build/gds/$$cell.gds || { tail -20 build/$$cell.magic.log; exit 1; }; \
	done
	@rm -f build/gds/upmix_ip.gds build/lef/upmix_ip.lef
	@echo "magic layout/upmix_ip.tcl"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/upmix_ip.tcl < /dev/null > build/upmix_ip.magic.log 2>&1 \
	  || { tail -20 build/upmix_ip.magic.log; exit 1; }
	@grep -E '^macro |^wrote' build/upmix_ip.magic.log
	@test -s build/gds/upmix_ip.gds -a -s build/lef/upmix_ip.lef || { tail -20 build/upmix_ip.magic.log; exit 1; }
	tclsh layout/abstract.tcl build/lef/upmix_ip.lef

test:
	tclsh tests/all.tcl

# Run every sign-off configuration whole, after the tests
check: build test
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  code=$${PIPESTATUS[0]}; \
	  [ $$code -eq 0 ] || status=$$code; \
	done; \
	exit $$status

# Whole mixer at the typical corner, both modes
main: build
	signoff sim signoff/upmix.toml convert --corner tt

# Sweep the model at tt and the two extreme corners, with one transistor point a curve
SWEEP_CORNERS := tt ss_hot ff_hot
sweeps: build
	signoff sim signoff/upmix.toml model --corner $(subst $(eval) ,$(comma),$(SWEEP_CORNERS)) -j 3 --out build/sweeps
	@status=0; pids=; \
	for corner in $(SWEEP_CORNERS); do \
	  tclsh model/sweeps.tcl build/sweeps $$corner > build/sweeps/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	tail -n 2 build/sweeps/*.log; \
	exit $$status
	tclsh model/report.tcl build/sweeps $(SWEEP_CORNERS)

# Redraw the committed pictures from the tables in doc/data
plots: build
	tclsh doc/plot_spectrum.tcl
	tclsh doc/plot_gain.tcl
	tclsh doc/plot_compression.tcl
	tclsh doc/plot_layout.tcl

# Remake the two-tone spectrum table from a fresh iip3 run at tt
spectrum: build
	signoff sim signoff/upmix.toml iip3 --corner tt --out build/plots_iip3
	tclsh doc/data/spectrum.tcl

lock:
	rsync -rl --exclude pending ../shared/lock/ .
