# ENKOR build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/enkor.toml
CORNER ?= tt
BENCH ?= calibration

.PHONY: all rtl netlists layout merged layout-png rules test bench signoff crossings bank-calibration pending clean logic flow flow-png bank-flow bank-flow-png datasheet

all: rtl netlists layout merged

# calibration logic for ngspice's d_cosim
rtl: build/rtl/enkor_cal.vvp build/rtl/bank_cal_cosim.vvp

build/rtl/enkor_cal.vvp: rtl/enkor_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -s enkor_cal -o $@ $<

# the bank's sequencer, its ports split by column for d_cosim
build/rtl/bank_cal_cosim.vvp: bench/bank_cal_cosim.sv rtl/enkor_bank_cal.sv rtl/enkor_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -s bank_cal_cosim -o $@ $^

# generated netlists, typed out again from their scripts
netlists: ip/dac_array.spice ip/dac_switch.spice ip/enkor_bank.spice bench/bank_dac_path.spice bench/bank_cal_logic.spice

ip/dac_array.spice ip/dac_switch.spice &: tools/gen_dac_array.py
	$(PYTHON) tools/gen_dac_array.py --output ip/dac_array.spice --switch-output ip/dac_switch.spice

ip/enkor_bank.spice bench/bank_dac_path.spice bench/bank_cal_logic.spice &: tools/gen_bank.py
	$(PYTHON) tools/gen_bank.py --output ip/enkor_bank.spice --dac-path-output bench/bank_dac_path.spice \
		--logic-output bench/bank_cal_logic.spice

# drawn cells, and their pictures for doc/. The integrator places the kit's
# device and capacitor PCells, so it runs inside KLayout with the kit's
# library on KLAYOUT_PATH; the others draw their devices shape by shape.
CELLS := dac_array integrator comparator bias bias_tap reference
GDS := $(CELLS:%=build/layout/%.gds)
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(GDS)

build/layout/dac_array.gds: layout/dac_array.py tools/gen_dac_array.py
	$(PYTHON) layout/dac_array.py --output $@

build/layout/integrator.gds: layout/integrator.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_KIT) klayout -zz -rd output=$@ -r layout/integrator.py

build/layout/comparator.gds: layout/comparator.py
	$(PYTHON) layout/comparator.py --output $@

build/layout/bias.gds: layout/bias.py
	$(PYTHON) layout/bias.py --output $@

build/layout/bias_tap.gds: layout/bias_tap.py layout/bias.py
	$(PYTHON) layout/bias_tap.py --output $@

build/layout/reference.gds: layout/reference.py layout/bias.py layout/dac_array.py
	$(PYTHON) layout/reference.py --output $@

# Magic extracts every finger as a device of its own: the reference's diode
# and mirror come out as 1301 devices where the schematic has 12, and the
# bias as 376 where it has 31. Their configurations simulate Magic's netlist
# with the parallel fingers merged back into fingered devices (signoff checks
# that it matches the schematic and keeps Magic's capacitance).
MERGED := build/merged/bias.spice build/merged/reference.spice

merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds tools/merge_parallel.py layout/magic.toml
	$(SIGNOFF) extract layout/magic.toml $* --to build/magic --out build/signoff/magic
	$(PYTHON) tools/merge_parallel.py build/magic/$*.spice --output $@

layout-png: $(CELLS:%=doc/%_layout.png)

doc/%_layout.png: layout/plot_layout.py build/layout/%.gds
	$(PYTHON) layout/plot_layout.py build/layout/$*.gds $@

# LU.b and wide-line spacing on every drawn cell
rules: $(GDS)
	for gds in $(GDS); do echo "== $$gds"; $(PYTHON) layout/check_rules.py $$gds || exit 1; done

# measurement code, build checks and the layout's own rules
test: all rules
	$(PYTHON) -m pytest -q tests

# One bench at one corner, while designing. AT sets conditions in place of
# the rows' own (AT=iped=0.635u), and SAMPLES=0 leaves the mismatch rows out.
# tools/bench_plan.py lists the runs first, since signoff sim prints nothing
# until the last one has ended.
AT ?=
SAMPLES ?=
BENCH_OPTIONS = $(strip --corner $(CORNER) $(foreach condition,$(AT),--at $(condition)) $(if $(SAMPLES),--samples $(SAMPLES)))

bench: all
	@$(PYTHON) tools/bench_plan.py $(CONFIG) $(BENCH) $(CORNER) "$(AT)" "$(SAMPLES)"
	$(SIGNOFF) sim $(CONFIG) $(BENCH) $(BENCH_OPTIONS)

# logic bench and reset test in Icarus
logic:
	$(PYTHON) -m measure.logic

# Stock OpenROAD flow of the channel's and the bank's calibration logic, and
# their pictures for doc/. Each design has its own folder under build/flow.
# The flows stay out of all and test, since signoff runs them as benches.
FLOW_GDS := build/flow/enkor_cal/results/ihp-sg13g2/enkor_cal/base/6_final.gds
BANK_FLOW_GDS := build/flow/enkor_bank_cal/results/ihp-sg13g2/enkor_bank_cal/base/6_final.gds

flow:
	sh flow/run_flow.sh

bank-flow:
	sh flow/run_flow.sh enkor_bank_cal

$(FLOW_GDS):
	sh flow/run_flow.sh

$(BANK_FLOW_GDS):
	sh flow/run_flow.sh enkor_bank_cal

flow-png: doc/enkor_cal_layout.png

bank-flow-png: doc/enkor_bank_cal_layout.png

doc/enkor_cal_layout.png: flow/plot_layout.py $(FLOW_GDS)
	$(PYTHON) flow/plot_layout.py $(FLOW_GDS) $@

doc/enkor_bank_cal_layout.png: flow/plot_layout.py $(BANK_FLOW_GDS)
	$(PYTHON) flow/plot_layout.py --design enkor_bank_cal $(BANK_FLOW_GDS) $@

# Datasheet curves: signoff sim of the benches they come from into
# build/datasheet, then the pictures in doc/ (needs matplotlib)
datasheet: all
	$(PYTHON) tools/datasheet.py --cores 8

# whole sign-off run
signoff: all
	$(SIGNOFF) run $(CONFIG)

# corner crossings outside CI, recorded in doc/crossings.md
CROSSINGS := crossings/enkor_crossings.toml
CROSS_BLOCKS := stability reset swing noise dac_step dac_settle comparator level_shift gain
CROSS_CORNERS := slow_hot,fast_hot_low,fast_cold_low,slow_fastpassive,fast_slowpassive
CROSS_SHIFT := ss_shift_cold,ss_shift_hot,sf_shift_cold,sf_shift_hot
CROSS_CAL := slow_hot,fast_slowpassive
CROSS_JOBS ?= 8
CROSS_ROWS := phase_margin,reset_settling,reset_settling_low,swing,low_gain_swing,low_gain_swing_above_vref,noise,noise_low,dac_step,boundary_residual,code_settle,comparator_rails,shifter_levels,shifter_up_edge,shifter_down_delay,gain_ratio,signal_low,low_full_scale,low_full_scale_negative,column_peak_low

crossings: all
	mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSINGS) $(CROSS_BLOCKS) --corner $(CROSS_CORNERS) --samples 0 -j $(CROSS_JOBS) --out build/crossings/blocks | tee build/crossings/blocks.txt
	$(SIGNOFF) sim $(CROSSINGS) comparator level_shift --corner $(CROSS_SHIFT) --samples 0 -j $(CROSS_JOBS) --out build/crossings/shift | tee build/crossings/shift.txt
	$(SIGNOFF) sim $(CROSSINGS) calibration --corner $(CROSS_CAL) --at iped=0.63u -j $(CROSS_JOBS) --out build/crossings/calibration | tee build/crossings/calibration.txt
	$(PYTHON) tools/crossings_table.py build/crossings/blocks --rows $(CROSS_ROWS) --corners $(CROSS_CORNERS) > build/crossings/tables.md
	$(PYTHON) tools/crossings_table.py build/crossings/shift --rows comparator_rails,shifter_levels,shifter_up_edge,shifter_down_delay --corners $(CROSS_SHIFT) >> build/crossings/tables.md
	$(PYTHON) tools/crossings_table.py build/crossings/calibration --rows residual,signal,column_peak --corners $(CROSS_CAL) >> build/crossings/tables.md

# The bank calibrated on transistors at three corners, outside CI, beside
# the bank model's codes at the same corners. Recorded in doc/bank.md.
BANK_CALIBRATION := bank_calibration/enkor_bank_calibration.toml
BANK_CORNERS := tt,slow_cold,fast_hot
BANK_COMMIT := $(shell git describe --always --dirty 2>/dev/null || echo unknown)
BANK_DATE := $(shell date -u +%Y-%m-%d)

bank-calibration: all
	mkdir -p build/bank_calibration
	echo "$(BANK_COMMIT) $(BANK_DATE)" > build/bank_calibration/started.txt
	$(SIGNOFF) sim $(BANK_CALIBRATION) bank_calibration --corner $(BANK_CORNERS) -j 3 \
		--out build/bank_calibration/transistors > build/bank_calibration/transistors.txt 2>&1; \
		status=$$?; cat build/bank_calibration/transistors.txt; exit $$status
	$(SIGNOFF) sim signoff/enkor_bank.toml bank_model --corner $(BANK_CORNERS) -j 3 \
		--out build/bank_calibration/model > build/bank_calibration/model.txt 2>&1; \
		status=$$?; cat build/bank_calibration/model.txt; exit $$status
	$(PYTHON) tools/bank_calibration_table.py build/bank_calibration/transistors build/bank_calibration/model \
		--corners $(BANK_CORNERS) --commit $(BANK_COMMIT) --date $(BANK_DATE) > build/bank_calibration/tables.md

pending:
	@cat signoff/pending

clean:
	rm -rf build
