# Gerbera-Upmix make targets

SHELL := /bin/bash

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test check main plots lock

all: build

# Draw the mixer core into build/gds
# Magic is fed /dev/null so that an error in the script ends it instead of waiting at its prompt.
build:
	@mkdir -p build/gds
	@rm -f build/gds/upmix_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/upmix_core.tcl < /dev/null > build/upmix_core.magic.log 2>&1
	@grep -E '^(placed|core|wrote)' build/upmix_core.magic.log
	@test -s build/gds/upmix_core.gds || { tail -20 build/upmix_core.magic.log; exit 1; }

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

# Redraw the committed pictures
plots: build
	$(PYTHON_EXE) doc/plot_layout.py

lock:
	rsync -rl --exclude pending ../shared/lock/ .
