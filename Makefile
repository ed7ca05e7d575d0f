# ==========================================================================
# Makefile   build, test and sign-off of arisematch
# ==========================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/arisematch.toml

GENERATED := cells/tcam_word.spice cells/arisematch.spice benches/macro_stimulus.spice
VVP       := build/tcam_cal.vvp

.PHONY: all build test signoff check macro offset characterize clean

all: build

# ---------------------------------------------------------------- build
build: $(GENERATED) $(VVP)

cells/tcam_word.spice cells/arisematch.spice: cells/make_array.py
	$(PYTHON) cells/make_array.py

benches/macro_stimulus.spice: benches/macro_stimulus.py benches/macro_plan.py tests/cases/macro_pattern.txt tests/cases/macro_searches.txt
	$(PYTHON) benches/macro_stimulus.py

$(VVP): rtl/tcam_cal.sv rtl/tcam_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/tcam_cal_cosim.sv rtl/tcam_cal.sv

# ---------------------------------------------------------------- tests and sign-off
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

check: test signoff

# ---------------------------------------------------------------- single benches while designing
macro: build
	$(SIGNOFF) sim $(CONFIG) macro --corner typical

offset: build
	$(SIGNOFF) sim $(CONFIG) offset --corner typical

characterize:
	$(PYTHON) characterizer/characterize.py --config signoff/arisematch.limits.toml --out characterizer/record.json

clean:
	rm -rf build
