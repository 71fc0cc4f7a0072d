# ANCREL: build the sequencer's simulation model, run the main job, run the tests.
#   make sim    the whole circuit with its sequencer at the typical corner (function bench)
#   make test   the measurement tests, then signoff's whole run on every configuration in signoff/
# Needs: ngspice (with d_cosim and Icarus's ivlng), iverilog, python3 with pytest, signoff, and the
# IHP SG13G2 kit in $$PDK_ROOT.

SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

.PHONY: all rtl sim test pytest signoff pending clean

all: rtl

build/ancrel_seq.vvp: rtl/ancrel_seq.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

rtl: build/ancrel_seq.vvp

sim: rtl
	signoff sim signoff/ancrel.toml function --corner typ --out build/sim -j 1

pytest:
	python3 -m pytest -q tests

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending
	@echo "---- end of signoff/pending ----"

# Every configuration, whole; passes on SIGNOFF PASS or SIGNOFF OPEN (all that failed is pending).
signoff: rtl
	@set -o pipefail; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(JOBS) 2>&1 | tee build/signoff-$$name.log; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last"; exit 1;; esac; \
	done

test: rtl pytest pending signoff

clean:
	rm -rf build
