# arisematch

arisematch is a 16-word by 16-bit NOR-type ternary CAM macro on IHP SG13G2 (sg13_lv devices and
cap_cmim) for the look-up tables of automotive and industrial network controllers. After reset it
trims its own match-line sense latches, and it then searches at 200 MHz from 1.08 to 1.32 V and
-40 to 125 C. Each word's match line is precharged to ground and raced by a 20 uA source steered
by PMOS switches, a replica match line with a PMOS-pair detector times the sense instant, and one
PMOS-input StrongARM latch per word compares the line with a local copy of the 0.30 V reference.
That copy is restored through a resistor after every decision, and a 5-bit binary current trim
into the same resistor moves it in steps of about 2 mV. A successive-approximation search in
SystemVerilog (tcam_cal) sets all sixteen trims at once.

## Block diagram

```
 key[15:0] kc[15:0] ─► 16 x sl_driver ─► SL/SLB[15:0]      clk se we cal_done ─► search_gate ─► stb race pre tg rstb wstb
 wa[3:0] ─► 4 x address_buffer ─► 16 x wl_driver ─► WL[15:0]   wd[15:0] wc[15:0] ─► 16 x bl_driver ─► bit-line pairs

 word i:  16 x tcam_cell ── ML[i] ──┬── ml_source (steered race source, precharge to ground)
                                    └── sense_latch (restore, local reference, StrongARM, trim DAC) ──► match[i], cmp[i]
 rstb ─► replica_ml (16 dummy cells, race source, PMOS-pair detector, SAE tree) ─► sae to 16 latches
 ibias ─► bias_mirror ─► VBP to 17 race sources and the detector, VBPT to the 16 trim DACs
 tcam_cal (SystemVerilog, d_cosim in ngspice): cmp[15:0] ─► trim[79:0], cal, cal_done
```

## Results

Every figure below comes from `signoff run` on each configuration as `.ci/run` called it on a
clean clone of commit 33cdd5f (2026-12-25), except where a row or the text below names another
run. The macro, latch, race, write and offset benches simulate the schematics with junction areas and estimated wire loads: the race source and the
sense latch are drawn and pass DRC and LVS, but their extraction is not fit for the macro yet
(doc/design_notes.rst, note 25), so no row below is an extracted figure although the
specification asks for the extracted latch in the delay and offset rows. The macro figures come
from benches/macro.sp (write, calibrate, 32 searches) and the offset figures from
benches/offset.sp, one word on transistors with 20 seeded mismatch samples a corner. signoff/pending
lists every row that is not met, with its reason.

| Row | Limit | Figure | Corner | State |
|---|---|---|---|---|
| function_typical: wrong flags | 0 | 0 | typical | met, schematic |
| wrong_flags | 0 | 0 | all five and slow 1.08 V 125 C | met, schematic |
| cal_cycles | at most 10 | 8 | every corner | met |
| search_delay_cold | at most 3 ns | 2.61 ns | slow_cold | met, schematic |
| search_delay_hot | at most 3 ns | 2.33 ns | slow process, 1.08 V, 125 C | met, schematic |
| search_delay_typical (stretch) | at most 2 ns | 1.60 ns | typical | met, schematic |
| energy per search | at most 7 pJ | 8.21 pJ | typical | open (5.80 pJ in the first cut) |
| residual_offset, worst of 20 | at most 3 mV | 40.8 to 52.2 mV slow_cold, 55.7 to 79.8 typical, 45.0 to 73.4 sf_hot (19 runs, one bisection crashed), 64.2 to 87.9 fs_cold, 67.6 to 115.7 fast_hot | five corners | open |
| trim_centre (own) | at most 2 codes | 0 | typical, no mismatch | met |
| latch_trim_step (own) | 1 to 4 mV | 1.97 to 2.11 mV | five corners | met, schematic |
| latch_ref_restore (own) | at most 0.3 mV | 0.065 to 0.284 mV | five corners | met, schematic |
| latch_trim_headroom (own) | at least 100 mV | 116 to 182 mV | five corners | met, schematic |
| replica_match_level, replica_miss_level, source_steering (own) | at least 400 mV, at most 200 mV, at most 100 mV | 438 to 488 mV, 55 to 144 mV, 36 to 84 mV | five corners | met, schematic |
| write_function, write_hold (own) | 0, at most 0.8 ns | 0, 0.34 to 0.71 ns | five corners | met |
| logic_bench, logic_reset | 0 failures | 0, 0 | none | met |
| drawn blocks: DRC, LVS (signoff run of arisematch_core after 0bcd32a) | 0 errors, match | 0 errors, match | ml_source, sense_latch | met |
| drawn_trim_step (own, extracted latch, same run) | 1 to 4 mV | 4.43 mV at typical, no value at slow_cold and fast_hot | typical, slow_cold, fast_hot | open |
| LU.b and wide-metal spacing (own script, `make rules`) | 0 | 0 and 0, worst tie distance 11.5 um | drawn blocks | met |
| planted faults: inverted SAR decision (CI run), swapped pair finger (arisematch_core run) | caught | caught | logic bench, LVS | met |
| planted fault: short trim unit (replaced, see below) | caught | the faulted latch bench failed to bracket, which is no catch | latch bench | replaced by a short reference resistor |
| latch_area (stretch) | reported | 9370 um2 (race source 538 um2) | drawn | reported |
| margin, model_agreement, flow rows | | not built | | open |

CPU time of the macro deck (ngspice 45, one thread, KLU, 240 ns), from the same run: typical
1222 s, fast_hot 1251 s, fs_cold 1366 s, sf_hot 1107 s, slow_cold 1110 s, slow process at 125 C
1066 s of transient analysis. The offset bench took 172 s of analysis a sample (typical, sample 1, on
a fully loaded machine) against the 40 s aimed at.
The whole CI run took 54 min 29 s of wall time on 8 cores and ended SIGNOFF FAIL on the
models configuration, because the planted short trim unit made the latch bench crash instead of
miss its row; the drawn-core configuration was not reached. Commit 0bcd32a replaces that fault by
the latch's reference resistor drawn at a quarter of its length. After it, a patched copy's latch
bench missed latch_trim_step with a value at all five corners (0.52 to 0.59 mV), and `signoff run
signoff/arisematch_core.toml` ended SIGNOFF OPEN with DRC, LVS, extraction and the layout fault
passing. `.ci/run` was not run again on a clean clone after 0bcd32a.

The block benches at the crossings of the specification's ranges (slow and cold, fast and hot at
1.08 V, fast MOS with worst-case passives, slow MOS with best-case passives) are in
doc/crossings.rst, made by `make crossings` outside CI; every row there is met on the schematics.

## Port timing

All inputs are sampled by the clock. key and kc change at the rising (launching) edge, and the
search delay counts from that edge. se, we, wa, wd and wc change after the falling edge and must
hold for 0.8 ns after it, because the word line is off (10% of vdd) only 0.71 to 0.73 ns after clk
falls at slow process and 1.08 V (benches/write.sp, both temperatures). The macro bench drives
these inputs at exactly that hold, with each word written after a write of its inverse. vref is
0.30 V through at most 500 ohm, and ibias sinks 10 uA.

## Drawn core

The race source and the sense latch are drawn in Magic from the kit's device generators by one
short Tcl script each (layout/ml_source.tcl, layout/sense_latch.tcl), sharing the row, channel and
spine wiring of layout/wiring.tcl. The latch's input pair and both cross-coupled pairs are
interdigitated in common-centroid rows (ABBA) with a dummy at each end of the input pair, and its
trim sources sit in one row with the half-step source and the sink bias, flanked by dummies. Both
blocks pass the kit's DRC and LVS in signoff/arisematch_core.toml, which also runs the project's
own LU.b and wide-metal spacing script (layout/rules.py) on the GDS. Their pictures are
doc/ml_source_layout.png and doc/sense_latch_layout.png, written by layout/plot.py.

## Using it

The project needs the `signoff` command, which judges every figure against the specification.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

The main job runs the whole macro (write, calibrate, 32 searches) on transistors at the typical
corner, and the tests run the unit tests and the whole sign-off:

    make macro          # signoff sim signoff/arisematch.toml macro --corner typical
    make check          # pytest tests, then signoff run on each configuration in signoff/

`make check` is what CI runs (.ci/run). Other targets are `make offset` (the latch offset bench at
typical), `make layout` (the two GDS files under build/layout), `make plots` (the layout pictures),
`make crossings` (the block benches at the crossings of the ranges, outside CI, written to
doc/crossings.rst), `make characterize` (rewrites characterizer/record.json) and `make build`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit per leaf block. tcam_word.spice and arisematch.spice are typed out by make_array.py |
| rtl/ | tcam_cal (calibration logic), its d_cosim wrapper and its self-checking testbench |
| benches/ | ngspice decks (macro, offset, latch, race, write), the macro's stimulus generator and measurement script, the crossings configuration and its table script |
| layout/ | Magic scripts of the drawn blocks, the EXTBlock fix-up, the rule script and the picture script |
| characterizer/ | The device characterizer and its generated record |
| tests/ | pytest tests, the macro's cases (tests/cases) and planted faults (tests/faults) |
| signoff/ | The configurations (models and drawn core), the locked limits copied from the lock, and the pending list |
| doc/ | Design review, design notes, crossings table, layout pictures |
