# ENKOR build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/enkor.toml
CORNER ?= tt
BENCH ?= calibration

.PHONY: all rtl netlists test bench signoff pending clean

all: rtl netlists

# calibration logic for ngspice's d_cosim
rtl: build/rtl/enkor_cal.vvp

build/rtl/enkor_cal.vvp: rtl/enkor_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# generated netlists, typed out again from their scripts
netlists: ip/dac_array.spice

ip/dac_array.spice: tools/gen_dac_array.py
	$(PYTHON) tools/gen_dac_array.py --output $@

# measurement code and build checks
test: all
	$(PYTHON) -m pytest -q tests

# one bench at one corner, while designing
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off run
signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
