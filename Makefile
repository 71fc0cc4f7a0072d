# ANCREL: build the sequencer's simulation model, run the main job, run the tests.
#   make sim    the whole circuit with its sequencer at the typical corner (function bench)
#   make test   the measurement tests, then signoff's whole run on every configuration in signoff/
#   make flow   the sequencer through the stock OpenROAD flow into build/flow (signoff's bench seq_flow)
# Needs: ngspice (with d_cosim and Icarus's ivlng), iverilog, python3 with pytest, signoff, the
# IHP SG13G2 kit in $$PDK_ROOT, and for the flow OpenROAD-flow-scripts in $$FLOW_HOME.

SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

.PHONY: all rtl layout layout-png coupling sim flow test pytest signoff pending crossings modes cal-records power-up-samples probe plots model-temperature records clean

all: rtl

build/ancrel_seq.vvp: rtl/ancrel_seq.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

build/seq_random.vvp: tb/seq_random.sv rtl/ancrel_seq.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s seq_random -o $@ tb/seq_random.sv rtl/ancrel_seq.sv

# the timed-calibration bench starts from the settled operating point, so a 2 us bias wait will do
build/ancrel_seq_bias20.vvp: rtl/ancrel_seq.sv
	@mkdir -p build
	iverilog -g2012 -Wall -P ancrel_seq.BIAS_CYCLES=20 -o $@ $<

rtl: build/ancrel_seq.vvp build/seq_random.vvp build/ancrel_seq_bias20.vvp

# the drawn core and reference (GDS built here, never committed) and their pictures
KLAYOUT_ENV := KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

# The kit's PCell library writes its preprocessed code into TMPDIR and deletes it: a folder of
# this tree's own keeps builds in other copies (signoff's faults build at the same time) apart.
build/layout/ancrel_core.gds: layout/ancrel_core.py layout/kit.py ip/ancrel_ea.sp ip/ancrel_trim.sp ip/ancrel_core.sp
	@mkdir -p build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) $(KLAYOUT_ENV) klayout -zz -r layout/ancrel_core.py -rd out=$@

build/layout/ancrel_ref.gds: layout/ancrel_ref.py layout/kit.py ip/ancrel_ugen.sp ip/ancrel_fbdac.sp ip/ancrel_ref.sp
	@mkdir -p build/layout/tmp
	TMPDIR=$(abspath build/layout/tmp) $(KLAYOUT_ENV) klayout -zz -r layout/ancrel_ref.py -rd out=$@

layout: build/layout/ancrel_core.gds build/layout/ancrel_ref.gds

doc/core_layout.png: build/layout/ancrel_core.gds layout/plot_core.py
	klayout -zz -r layout/plot_core.py -rd gds=$< -rd png=$@

doc/ref_layout.png: build/layout/ancrel_ref.gds layout/plot_core.py
	klayout -zz -r layout/plot_core.py -rd gds=$< -rd png=$@ -rd width=800 -rd height=730

layout-png: doc/core_layout.png doc/ref_layout.png

# The largest couplings onto the DAC's gate line, its bias and fb in the reference's extraction,
# from signoff's layout checks alone; the record is doc/ref_coupling.md.
coupling: layout
	signoff run signoff/ancrel_ref.toml --only drc,lvs,pex -j 2
	python3 scripts/coupling.py build/signoff/ancrel_ref/netlists/ancrel_ref.spice doc/ref_coupling.md \
	  "signoff run signoff/ancrel_ref.toml --only drc,lvs,pex" xdac_m idac fb

sim: rtl layout
	signoff sim signoff/ancrel.toml function --corner typ --out build/sim -j 1

flow:
	python3 flow/flow.py build/flow

pytest:
	python3 -m pytest -q tests

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending
	@echo "---- end of signoff/pending ----"

# Every configuration, whole; passes on SIGNOFF PASS or SIGNOFF OPEN (all that failed is pending).
signoff: rtl layout
	@set -o pipefail; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(JOBS) 2>&1 | tee build/signoff-$$name.log; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last"; exit 1;; esac; \
	done

test: rtl pytest pending signoff

# Block benches at the crossings of the specification's ranges, outside CI; the record is
# doc/crossings.md, written whether the rows pass or not.
crossings: rtl layout
	-signoff run signoff/crossings/ancrel_crossings.toml -j $(JOBS) 2>&1 | tee build/crossings.log
	python3 scripts/record_runs.py doc/crossings.md "ANCREL crossings" \
	  "Written by make crossings from one signoff run of signoff/crossings/ancrel_crossings.toml: each block's shortest bench at the crossings of the specification's ranges, the extracted core and reference with schematic bod and shifters." \
	  build/signoff/ancrel_crossings/spec

# The mode benches (VREF absent or late, VDDL late) at every corner, outside CI; CI runs each of
# their rows at its worst corner only. The record is doc/modes.md, written whether the rows pass or not.
modes: rtl layout
	-signoff sim signoff/ancrel.toml vref_absent late_vddl --corner typ,slow,fast --out build/modes -j $(JOBS) 2>&1 | tee build/modes.log
	python3 scripts/record_runs.py doc/modes.md "ANCREL modes at every corner" \
	  "Written by make modes from one signoff sim of the benches vref_absent and late_vddl at typ, slow and fast, the extracted core and reference with schematic bod and shifters. CI runs each of their rows at the corner named in signoff/ancrel.toml." \
	  build/modes/spec

# The timed calibration at typ and fast over three mismatch samples, outside CI (CI runs it at
# slow alone); the record is doc/cal_records.md, written whether the rows pass or not.
cal-records: rtl layout
	-signoff run signoff/records/ancrel_cal.toml -j $(JOBS) 2>&1 | tee build/cal-records.log
	python3 scripts/record_runs.py doc/cal_records.md "ANCREL timed calibration over mismatch" \
	  "Written by make cal-records from one signoff run of signoff/records/ancrel_cal.toml: cal_timed at typ and fast, three mismatch samples each, output codes 0 and 15, the pair offset 0.3 LSB above code 16; the extracted core and reference with schematic bod and shifters. CI runs the same bench at slow without mismatch." \
	  build/signoff/ancrel_cal/spec

# The whole power-up at typ, slow and fast over three mismatch samples each, outside CI (CI runs
# it without samples); the record is doc/power_up_samples.md, written whether the rows pass or not.
power-up-samples: rtl layout
	-signoff run signoff/records/ancrel_power_up.toml -j $(JOBS) 2>&1 | tee build/power-up-samples.log
	python3 scripts/record_runs.py doc/power_up_samples.md "ANCREL power-up over mismatch" \
	  "Written by make power-up-samples from one signoff run of signoff/records/ancrel_power_up.toml: power_up at typ, slow and fast, three mismatch samples each; the extracted core and reference with schematic bod and shifters. CI runs the same bench at every corner without mismatch." \
	  build/signoff/ancrel_power_up/spec

# The DAC's gate line m, fb and the bit drains through both code steps and a calibration trial,
# at typ, outside CI; the bench prints the figures and no row reads them.
probe: rtl layout
	signoff sim signoff/ancrel.toml probe_m --corner typ --out build/probe -j 1

# The sequencer around the model, outside CI: a timed calibration at every trim code and long
# brown-out sequences; the record is doc/model_records.md, written whether they pass or not.
records:
	python3 scripts/model_records.py doc/model_records.md

# Datasheet plots from four benches at the typical corner, outside CI; the PNGs go into doc/.
# bod runs without mismatch samples: its typical run still prints fall_v and rise_v.
PLOTS := build/plots
plots: rtl layout
	signoff sim signoff/ancrel.toml load_step --corner typ --out $(PLOTS)/load_step -j 2
	signoff sim signoff/ancrel.toml loop_ac --corner typ --at iload=0 --out $(PLOTS)/loop_ac -j 2
	signoff sim signoff/ancrel.toml bod --corner typ --samples 0 --out $(PLOTS)/bod -j 2
	signoff sim signoff/ancrel.toml noise --corner typ --out $(PLOTS)/noise -j 2
	python3 scripts/plot_benches.py load-step $(PLOTS)/load_step/spec/load_step/typ_vdd_3.0 doc/load_step_typ.png
	python3 scripts/plot_benches.py loop-gain $(PLOTS)/loop_ac/spec/loop_ac/typ_code_0_iload_0.0 \
	  $(PLOTS)/loop_ac/spec/loop_ac/typ_code_15_iload_0.0 doc/loop_gain_typ.png
	python3 scripts/plot_benches.py bod $(PLOTS)/bod/spec/bod/typ doc/bod_trips_typ.png
	python3 scripts/plot_benches.py noise $(PLOTS)/noise/spec/noise/typ_code_0 \
	  $(PLOTS)/noise/spec/noise/typ_code_15 doc/noise_typ.png

# The model's error over temperature with the trim code held, outside CI; the record is
# doc/model_temperature.md, from the model's block runs at each temperature.
model-temperature: rtl layout
	signoff sim signoff/ancrel.toml model --corner typ --out build/records/model -j 1
	python3 scripts/model_temperature.py build/records/model/spec/model/typ doc/model_temperature.md

clean:
	rm -rf build
