# arisematch

arisematch is a 16-word by 16-bit NOR-type ternary CAM macro on IHP SG13G2 (sg13_lv devices and
cap_cmim) for the look-up tables of automotive and industrial network controllers. After reset it
trims its own match-line sense latches, and it then searches at 200 MHz from 1.08 to 1.32 V and
-40 to 125 C. Each word's match line is precharged to ground and raced by a steered 20 uA source,
a replica match line times the sense instant, and one PMOS-input StrongARM latch per word, with a
5-bit binary-weighted current trim, compares the line with a local copy of the 0.30 V reference.
A successive-approximation search in SystemVerilog (tcam_cal) sets all sixteen trims at once.

## Block diagram

```
 key[15:0] kc[15:0] ─► 16 x sl_driver ─► SL/SLB[15:0]      clk se we cal_done ─► search_gate ─► stb race pre tg rstb wstb
 wa[3:0] ─► 4 x address_buffer ─► 16 x wl_driver ─► WL[15:0]   wd[15:0] wc[15:0] ─► 16 x bl_driver ─► bit-line pairs

 word i:  16 x tcam_cell ── ML[i] ──┬── ml_source (steered race source, precharge to ground)
                                    └── sense_latch (cal gate, local reference, StrongARM, trim) ──► match[i], cmp[i]
 rstb ─► replica_ml (16 dummy cells, race source, detector, SAE tree) ─► sae to 16 latches
 ibias ─► bias_mirror ─► VBP to 17 race sources and the trim sources
 tcam_cal (SystemVerilog, d_cosim in ngspice): cmp[15:0] ─► trim[79:0], cal, cal_done
```

## Results

RESULTS_TABLE

## Using it

The project needs the `signoff` command, which judges every figure against the specification.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

The main job runs the whole macro (write, calibrate, 32 searches) on transistors at the typical
corner, and the tests run the unit tests and the whole sign-off:

    make macro          # signoff sim signoff/arisematch.toml macro --corner typical
    make check          # pytest tests, then signoff run on each configuration in signoff/

`make check` is what CI runs (.ci/run). Other targets are `make offset` (the latch offset bench at
typical), `make characterize` (rewrites characterizer/record.json) and `make build`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit per leaf block. tcam_word.spice and arisematch.spice are typed out by make_array.py |
| rtl/ | tcam_cal (calibration logic), its d_cosim wrapper and its self-checking testbench |
| benches/ | ngspice decks (macro, offset), the macro's stimulus generator and its measurement script |
| characterizer/ | The device characterizer and its generated record |
| tests/ | pytest tests, the macro's cases (tests/cases) and planted faults (tests/faults) |
| signoff/ | The configuration, the locked limits copied from the lock, and the pending list |
| doc/ | Design review, design notes |
