# Gerbera-Upmix make targets

SHELL := /bin/bash

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test check main lock

all: build

# Nothing is compiled yet; the Verilog-A model will be built here
build:
	@mkdir -p build
	@echo "build: no compiled views yet"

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

lock:
	rsync -rl --exclude pending ../shared/lock/ .
