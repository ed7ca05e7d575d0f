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

Every figure below comes from `signoff run signoff/arisematch.toml` as `.ci/run` called it on a
clean clone of commit 09cd5d7 (2026-12-25), on schematics with estimated wire loads: no block is drawn or extracted
yet, although the specification asks for an extracted latch in the delay and offset rows. The
macro figures come from benches/macro.sp (write, calibrate, 32 searches) and the offset figures
from benches/offset.sp with 20 seeded mismatch samples a corner. signoff/pending lists every row
that is not met, with its reason.

| Row | Limit | Figure | Corner | State |
|---|---|---|---|---|
| function_typical: wrong flags | 0 | 0 | typical | met |
| wrong_flags | 0 | 0 at typical, fast_hot, sf_hot, fs_cold and slow 1.08 V 125 C; 39 at slow_cold | all | open |
| cal_cycles | at most 10 | 8 | every corner | met |
| search_delay_typical (stretch) | at most 2 ns | 1.75 ns | typical | met, schematic |
| search_delay_hot | at most 3 ns | 2.76 ns | slow, 1.08 V, 125 C | met, schematic |
| search_delay_cold | at most 3 ns | no value: SAE never fires | slow_cold | open |
| energy per search | at most 7 pJ | 5.80 pJ | typical | met |
| trim_centre (own row) | at most 2 codes from 16 | 1 | typical, no mismatch | met |
| residual_offset, worst of 20 | at most 3 mV | 2.63 mV | typical | met |
| | | 1.81 mV | sf_hot | met |
| | | 3.17 mV (1 of 20 over) | fs_cold | open |
| | | 31.7 mV (14 of 20 over) | fast_hot | open |
| | | no value: SAE never fires | slow_cold | open |
| offset_untrimmed, worst of 20 (reported) | none | 15.0, 19.0, 14.3, 33.7 mV | typical, sf_hot, fs_cold, fast_hot | reported |
| logic_bench, logic_reset | 0 failures | 0, 0 | none | met |
| planted fault (inverted SAR decision) | caught | caught | logic bench | met |
| margin, model_agreement | | not built | | open |
| flow slack and violations | | not built | | open |

CPU time of the macro deck (ngspice 45, one thread, KLU, 240 ns), from the same run: typical
1134 s (25.6 points per ns), fast_hot 1147 s, fs_cold 1241 s, sf_hot 996 s, slow_cold 813 s,
slow process at 125 C 962 s. The deck's maximum step is 50 ps, not the plan's 20 ps (design
review, R2); it stays under the plan's 60 points per ns. A 20 ns slice of the typical deck, run
alone, took 87 s of transient analysis (114 s in all) at 26.4 points per ns. The whole CI run
(.ci/run on a clean clone of commit 09cd5d7, 8 cores) took 51 min 35 s of wall time and ended
SIGNOFF OPEN.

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
