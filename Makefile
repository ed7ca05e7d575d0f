# ==========================================================================
# Makefile   build, test and sign-off of arisematch
# ==========================================================================
PYTHON   ?= python3
SIGNOFF  ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG   := signoff/arisematch.toml
CONFIGS  := signoff/arisematch.toml signoff/arisematch_core.toml
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

GENERATED := cells/tcam_word.spice cells/arisematch.spice benches/macro_stimulus.spice
VVP       := build/tcam_cal.vvp
LAYOUTS   := build/layout/ml_source.gds build/layout/sense_latch.gds

.PHONY: all build layout rules test signoff check macro offset flow model trim-transfer crossings characterize plots clean \
        sizing curves results delay-temperature datasheet run-given

all: build

# ---------------------------------------------------------------- build
build: $(GENERATED) $(VVP) $(LAYOUTS)

layout: $(LAYOUTS)

cells/tcam_word.spice cells/arisematch.spice: cells/make_array.py
	$(PYTHON) cells/make_array.py

benches/macro_stimulus.spice: benches/macro_stimulus.py benches/macro_plan.py tests/cases/macro_pattern.txt tests/cases/macro_searches.txt
	$(PYTHON) benches/macro_stimulus.py

$(VVP): rtl/tcam_cal.sv rtl/tcam_cal_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/tcam_cal_cosim.sv rtl/tcam_cal.sv

# Magic keeps running on a Tcl error, so the GDS is removed first and must exist afterwards.
build/layout/%.gds: layout/%.tcl layout/wiring.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	@test -s $@ || (tail -20 build/layout/$*.log; echo "make: $@ was not written" >&2; exit 1)
	$(PYTHON) layout/extblock.py $@

# ---------------------------------------------------------------- tests and sign-off
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# own LU.b and wide-metal spacing measure on the drawn blocks; it stands in for the rows lu_b and
# wide_metal_space, which signoff cannot judge from a command that reads no netlist
rules: $(LAYOUTS)
	$(PYTHON) layout/rules.py $(LAYOUTS) | tee build/layout/rules.txt
	@grep -qx "lu_b_failures = 0" build/layout/rules.txt || (echo "make: LU.b failures on the drawn blocks" >&2; exit 1)
	@grep -qx "wide_space_failures = 0" build/layout/rules.txt || (echo "make: wide-metal spacing failures on the drawn blocks" >&2; exit 1)

check: test rules signoff

# ---------------------------------------------------------------- single benches while designing
macro: build
	$(SIGNOFF) sim $(CONFIG) macro --corner typical

offset: build
	$(SIGNOFF) sim $(CONFIG) offset --corner typical

# calibration logic through the stock OpenROAD flow, timed and simulated after routing
flow:
	$(SIGNOFF) sim $(CONFIG) flow

model: build
	$(SIGNOFF) sim $(CONFIG) model --corner typical

# ---------------------------------------------------------------- model records, outside CI
# latch threshold at every trim code and corner, two corners at a time; the
# record keeps failed codes and corners too
TRIM_CORNERS ?= typical,slow_cold,fast_hot,sf_hot,fs_cold

trim-transfer: build
	-$(SIGNOFF) sim model/records.toml trim_transfer --corner $(TRIM_CORNERS) -j 2 --out build/signoff/records
	$(PYTHON) model/trim_transfer.py --merge $(TRIM_CORNERS)

# block benches at the crossings of the ranges, outside CI
crossings: build
	for bench in write race latch; do $(SIGNOFF) sim benches/crossings.toml $$bench || exit 1; done
	$(PYTHON) benches/crossings_table.py > build/crossings.rst
	mv build/crossings.rst doc/crossings.rst

# layout pictures for the datasheet
plots: $(LAYOUTS)
	$(PYTHON) layout/plot.py $(LAYOUTS)

characterize:
	$(PYTHON) characterizer/characterize.py --config signoff/arisematch.limits.toml --out characterizer/record.json

# ---------------------------------------------------------------- datasheet
# RUN is a sign-off run folder and RUN_NAME the words that name it in the documents, for example
#   make datasheet RUN=build/signoff/arisematch RUN_NAME="CI run on 33cdd5f" WAVES=build/race_waves
RUN      ?=
RUN_NAME ?=
WAVES    ?= build/race_waves

run-given:
	@test -n "$(RUN)" -a -n "$(RUN_NAME)" || (echo "make: give RUN=folder and RUN_NAME=\"name\"" >&2; exit 1)

sizing: build
	$(PYTHON) doc/sizing_report.py --out doc/sizing_report.rst

results: run-given $(LAYOUTS)
	$(PYTHON) doc/results_table.py $(RUN) "$(RUN_NAME)" --layout build/layout

# the race bench with its waveforms, at typical and at the corner of the lowest matched line
$(WAVES)/spec/race/typical/race_wave.txt: benches/race.sp
	$(SIGNOFF) sim $(CONFIG) race --corner typical,sf_hot -j 2 --out $(WAVES)

# matplotlib is not installed by .ci/run, so the curves need `pip install matplotlib` first
curves: run-given $(WAVES)/spec/race/typical/race_wave.txt
	$(PYTHON) doc/plots.py --run $(RUN) --run-name "$(RUN_NAME)" --waves $(WAVES) \
	    --waves-name "race bench, signoff sim at typical and sf_hot" \
	    --delay doc/delay_temperature.csv --trim model/records/trim_transfer.csv

# four macro runs of about 20 min each, two at a time
delay-temperature: build
	$(SIGNOFF) sim benches/delay_temperature.toml macro -j 2 --out build/delay_temperature
	$(PYTHON) doc/plots.py --record-delay build/delay_temperature > build/delay_temperature.csv
	cp build/delay_temperature.csv doc/delay_temperature.csv

datasheet: results sizing curves

clean:
	rm -rf build
