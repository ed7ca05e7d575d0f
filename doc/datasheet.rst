======================================================
arisematch 16 x 16 ternary CAM macro, IHP SG13G2
======================================================

1. Description
==============

arisematch is a 16-word by 16-bit NOR-type ternary content-addressable memory on the IHP SG13G2
low-voltage devices (sg13_lv_nmos, sg13_lv_pmos) with cap_cmim capacitors and rppd resistors.
It serves the look-up tables of network controllers. After reset the macro trims its own
match-line sense latches in 8 clock cycles, and it then searches at 200 MHz from 1.08 to 1.32 V
and from -40 to 125 C.

Each word's match line is held at ground between searches and raced by a 15 uA source steered by
PMOS switches when a search is launched. A matched line rises linearly, while a line with one or
more missing bits settles near the race current times its pull-down stack. A replica match line
with a PMOS-pair detector fires the sense enable, and one PMOS-input StrongARM latch per word then
compares its line with a local copy of the 0.30 V reference. That copy is restored through an
rppd resistor after every decision, and a 5-bit binary current trim into the same resistor moves
it in steps of about 2 mV. The successive-approximation logic tcam_cal sets all sixteen trims at
once. A masked key bit or a stored don't-care never causes a miss.

2. Block diagram
================

The signal path is shown below. The analog core is the subcircuit arisematch
(cells/arisematch.spice, typed out by cells/make_array.py), and tcam_cal is SystemVerilog that runs
beside it in ngspice through d_cosim.

.. code-block:: text

    key[15:0] kc[15:0] --> 16 x sl_driver --> SL/SLB[15:0]
    clk se we cal_done --> search_gate --> stb race pre tg rstb wstb
    wa[3:0] --> 4 x address_buffer --> 16 x wl_driver --> WL[15:0]
    wd[15:0] wc[15:0] --> 16 x bl_driver --> bit-line pairs

    word i:  16 x tcam_cell --- ML[i] --+-- ml_source (steered race source, precharge to ground)
                                        +-- sense_latch (restore, local reference, StrongARM,
                                            trim DAC) --> match[i], cmp[i]
    rstb --> replica_ml (16 dummy cells, race source, detector, SAE tree) --> sae to 16 latches
    ibias --> bias_mirror --> VBP to 17 race sources, VBPT to 16 trim DACs
    tcam_cal: cmp[15:0] --> trim[79:0], cal, cal_done

3. Operating conditions
=======================

The macro is specified over the conditions below.

=======================  ======================================  ======
Parameter                Value                                   Unit
=======================  ======================================  ======
Supply vdd               1.08 to 1.32, nominal 1.20              V
Junction temperature     -40 to 125                              C
Clock frequency          200 (5 ns period)                       MHz
Sense reference vref     0.30, from a source of at most 500 ohm  V
Bias current ibias       10, drawn from the macro's PMOS diode   uA
=======================  ======================================  ======

The figures in section 7 are taken at the five corners below. The search delay is also taken at
slow process, 1.08 V and 125 C.

==========  =======  =======  ===========  ==========================
Corner      Process  vdd (V)  Temp. (C)    Passives (res, cap, hbt)
==========  =======  =======  ===========  ==========================
typical     tt       1.20     27           typical
slow_cold   ss       1.08     -40          wcs
fast_hot    ff       1.32     125          bcs
sf_hot      sf       1.08     125          typical
fs_cold     fs       1.32     -40          typical
==========  =======  =======  ===========  ==========================

4. Ports
========

The macro ports are listed below. Every digital input is sampled by the clock, and the rising
edge launches a write or a search.

===========================  =========  ===========================================================
Port                         Direction  Function
===========================  =========  ===========================================================
vdd, vss                     supply     1.08 to 1.32 V
clk                          in         200 MHz, the high phase evaluates and the low phase precharges
rst_n                        in         Asynchronous reset, active low. Its release starts calibration
we, wa[3:0]                  in         Write enable and word address
wd[15:0], wc[15:0]           in         Write data and care (0 stores a don't-care)
se, key[15:0], kc[15:0]      in         Search enable, key and key care (0 masks the bit)
vref                         analog in  Sense reference, 0.30 V
ibias                        analog in  10 uA drawn from the macro's bias diode
match[15:0]                  out        Cleared at every rising edge, set by an accepted search's match.
                                        Each flag drives at most 20 fF (section 5)
cal_done                     out        High from the end of calibration until the next reset
trim[79:0]                   out        Trim codes, word i uses trim[5i+4:5i]
===========================  =========  ===========================================================

In simulation the analog core and tcam_cal meet at the ports below, each through a kit cell on the
analog side (sg13g2_buf_1 on the trim, cal and cal_done lines, a kit inverter on each compare line).

===========================  =========  ===========================================================
Core port                    Direction  Function
===========================  =========  ===========================================================
cmpn[15:0]                   out        Inverted latch decision of each word, held until the next one
trimd[79:0]                  in         Trim codes from tcam_cal, buffered to trim[79:0]
cald, cal_doned              in         cal and cal_done from tcam_cal, buffered
===========================  =========  ===========================================================

5. Port timing
==============

One search or one write takes one 5 ns clock period. The key and its care mask change at the
launching (rising) edge and are held while clk is high, and the search delay counts from that
edge. The control and write inputs (se, we, wa, wd, wc) change after the falling edge before the
launching edge, because the search gate latches se and we while clk is low. They must hold for
0.8 ns after that falling edge, because the word line of the previous write is off (10% of vdd)
only 0.71 ns after clk falls at slow_cold (write bench, CI run on 416f4e5). The macro bench drives
every input with 50 ps edges and exactly this hold, and writes each word after a write of its
inverse.

The timing parameters are listed below. The measured word-line fall, search delay and calibration
length are in section 7.

==========================================================  ========  ========  ======
Parameter                                                   Min       Max       Unit
==========================================================  ========  ========  ======
Clock period                                                5                   ns
Hold of se, we, wa, wd, wc after clk falls                  0.8                 ns
Search delay, launching edge to flag, at most 20 fF a flag            3         ns
Calibration, reset release to cal_done                                10        cycles
==========================================================  ========  ========  ======

A search is refused while cal_done is low or we is high. A refused search toggles no search line
and starts no race, and every flag stays low in that cycle. A write and a search never share a
cycle, and writes may run during calibration. match[i] is cleared at every rising edge and set
within the high phase by a match decision, so it should be sampled late in the cycle (the macro
bench reads it 4.8 ns after the launching edge).

Each flag is set through a two-PMOS stack that conducts only while the search strobe is high, and
is then held by a weak keeper, so its rise time depends on its load. The search delay above holds
only up to the flag load given with it, which is the load of the macro bench. A larger load delays
the flag, and at slow process a flag that has not reached half vdd when the strobe ends loses the
match, so a longer route needs a buffer beside the macro (design notes 47).

6. Calibration sequence
=======================

rst_n clears tcam_cal at once. It must be released at least 400 ns after vdd, vref and ibias have
reached their values. The race and trim bias lines come up with vdd, are pulled down to their level
by ibias alone and then settle through the shared bias diode with a time constant of 50 to 70 ns.
Until then the replica fires sae late or not at all and the trim currents differ from those of a
search, while tcam_cal still raises cal_done after 8 cycles, with wrong codes. In a start-up run at
slow_cold the cycle mean of both lines came within 1 mV of its settled level 385 ns after the end
of the supply ramp, and 1 mV holds the trim currents within about 1% (design notes 48).

rst_n's release passes through a two-flop synchronizer, after which a one-hot pointer walks from a
start slot through the five trim bits, most significant first. Every trim starts at mid-code 16.
While cal is high, each word's race source stays steered into its sink and the precharge stays off.
The latch holds its match line at vref through a restore resistor and its local reference at vref
plus the trial code's step through an equal resistor, right up to sae, and both float while it
decides, so the trial code is judged against the latch's own offset. Every latch decides on its
trial code, and tcam_cal samples the decisions at the next rising edge. A decision that the line is
above the reference clears the trial bit, and the next bit is set as the new trial. In a search the
reference also carries a capacitor equal to the channels that a matched word's stack-top devices
add to its line, so line and reference take the same kick when the latch fires in both modes.

The cycles are listed below, counted from the first rising edge after rst_n is released.

=====  ====================================================  ==============================
Edge   tcam_cal action at the edge                           Latches in the high phase after
=====  ====================================================  ==============================
1, 2   reset synchronizer fills                              decide on mid-code 16
3      start slot, pointer moves to bit 4                    decide on code 16
4      bit 4 kept or cleared, bit 3 set                      decide on the bit-3 trial
5      bit 3 kept or cleared, bit 2 set                      decide on the bit-2 trial
6      bit 2 kept or cleared, bit 1 set                      decide on the bit-1 trial
7      bit 1 kept or cleared, bit 0 set                      decide on the bit-0 trial
8      bit 0 kept or cleared, cal_done rises, cal falls      first accepted search possible
=====  ====================================================  ==============================

Calibration therefore ends at the eighth edge, within the specification's 10 cycles, at the five
corners and at slow process and 125 C in the CI run on 416f4e5. At typical without mismatch the
words ended within 1 code of mid-code 16 in that run, against the project's own limit of 2.

7. Electrical characteristics
=============================

.. include:: results.rst

The residual offset row is missed at fast_hot and fs_cold by up to 0.48 mV, in 2 of 20 samples at
each. In a search a matched line carries the channels of its 16 stack-top devices, which
calibration never sees, and the reference gains a fixed 13 fF capacitor in a search to match them.
That capacitor matches at typical, slow_cold and sf_hot, but not at the fast corners. At fs_cold a
trial code is also judged before rs has settled, about 1.5 mV short for a step of 9 codes, which
biases the successive search. Where two decisions of the offset bench contradict within the
reference's restore error, the threshold is the middle of their band. The decision margin and the
model agreement are figures of the Python model (model/), whose parameters come from block runs at
each corner, and the model's line difference agrees with one transistor word within 2.3%. No figure
above is extracted, because the drawn latch fails the macro (section 9).

8. Curves
=========

8.1 Match line at the sense instant
-----------------------------------

The match line of a full match and of a one-bit miss is shown below from the race bench, at
typical and at sf_hot, the corner with the lowest matched line. The grey lines mark the sense
instant (sae at half swing). The race is stopped by sae, and a matched line rises a little more
before it holds its level until the precharge. At the sense instant the matched line is at 448 mV
at sf_hot, the lowest of the five corners, and the one-bit miss at 95 mV, the highest (race rows
of the CI run on 416f4e5).

.. figure:: match_line.png

   Match line of word 0 against time from the launching edge, schematic, race bench run by
   ``make curves`` (``signoff sim signoff/arisematch.toml race --corner typical,sf_hot``) on
   7b0a255.

8.2 Threshold against trim code
-------------------------------

The latch threshold at every trim code and corner is shown below, from the record
model/records/trim_transfer.csv written by ``make trim-transfer`` on b1880d7. The record's deck
bisects the threshold in search cycles on the schematic latch, with no mismatch and with the line
of a matched word's 16 cells, as the latch bench does. The threshold falls monotonically over all
32 codes at every corner, by 2.02 to 2.11 mV a code on average. Single steps range from 0.80 to
2.63 mV. They are largest where only bit 0 changes and smallest where the code crosses a multiple
of 8, most of all into code 16. Up to the sense instant the reference moves evenly (1.98 to
2.00 mV a code at fast_hot, codes 13 to 18, in a probed copy of the record's deck), so the
unevenness enters with the decision's kick on the reference. That kick varies a little with the
code, because the drains of the clear bits' sources load rs and so set how the restore switch's
charge divides when it opens. At fast_hot the step into code 16 is 0.80 mV, under half the mean step, and the record marks that
code as failed.

.. figure:: trim_transfer.png

   Latch threshold against vref at each trim code (left) and the step from the code below
   (right), schematic, ``make trim-transfer`` (``signoff sim model/records.toml trim_transfer``
   at the five corners) on b1880d7.

The figures of each corner are listed below. The span runs from code 0 to code 31.

===========  ============  ============  ==========  ==================
Corner       Code 0 (mV)   Code 31 (mV)  Span (mV)   Single step (mV)
===========  ============  ============  ==========  ==================
typical      33.6          -30.9         64.5        1.35 to 2.37
slow_cold    34.5          -28.2         62.7        1.74 to 2.22
fast_hot     33.0          -32.4         65.4        0.80 to 2.63
sf_hot       34.8          -30.1         64.9        1.60 to 2.25
fs_cold      32.0          -32.1         64.1        1.06 to 2.44
===========  ============  ============  ==========  ==================

The latch bench's trim step of section 7 compares the chosen code with the next one (codes 17
and 18, or 18 and 19 at slow_cold, in ``signoff sim signoff/arisematch.toml latch`` on b1880d7).
It agrees with the record's step at the same codes within 0.07 mV at four corners. At fs_cold the
bench reads 1.55 mV against 2.00 mV here, because it judges the next code 1 ns after that code's
edge, when the reference is still 0.6 mV short of its new level (a probed copy of the latch bench
at fs_cold).

8.3 Residual offset of each mismatch sample
-------------------------------------------

The offset of each of the 20 mismatch samples at each corner, before and after trim, is shown
below.

.. figure:: residual_offset.png

   Offset magnitude of the latch on one word, offset bench, schematic, CI run on 416f4e5.

8.4 Search delay against temperature
------------------------------------

The search delay at slow process and 1.08 V against temperature is shown below, from four macro
bench runs made by ``make delay-temperature`` (configuration benches/delay_temperature.toml, slow
process with worst-case passives at -40, 27, 85 and 125 C) on 9a17403. The delay falls as the temperature rises, so the cold end sets the margin to the 3 ns limit.

.. figure:: delay_temperature.png

   Search delay, launching edge to valid flag, slow process, 1.08 V, schematic, ``make
   delay-temperature`` on 9a17403.

The figures of the same runs are listed below. Every run calibrated in 8 cycles and gave no wrong
flag. The energy is the supply energy of the macro bench's energy cycle at 1.08 V, not the
specification's typical condition of section 7.

===========  ==================  ====================
Temp. (C)    Search delay (ns)   Energy/search (pJ)
===========  ==================  ====================
-40          2.81                5.65
27           2.76                5.62
85           2.70                5.44
125          2.63                5.45
===========  ==================  ====================

9. Drawn blocks
===============

The race source and the sense latch with its trim, local reference and calibration gate are drawn
in Magic from the kit's device generators (layout/ml_source.tcl, layout/sense_latch.tcl). The
latch's input pair and both cross-coupled pairs are interdigitated in common-centroid rows with a
dummy at each end of the input pair, and its trim sources sit in one row flanked by dummies. Both
blocks pass the kit's DRC and LVS in the drawn-core configuration (signoff run of
arisematch_core with --only drc,lvs on f670385).

The areas below are the bounding boxes of the GDS written by ``make layout``.

==============  ==========  ===========  ==========
Block           Width (um)  Height (um)  Area (um2)
==============  ==========  ===========  ==========
sense_latch     110.65      78.85        8725
ml_source       15.29       34.83        533
==============  ==========  ===========  ==========

.. figure:: sense_latch_layout.png

   Drawn sense latch, written by ``make plots``.

.. figure:: ml_source_layout.png

   Drawn race source, written by ``make plots``.

Extracted, the latch's wiring slows the edges of its reference and calibration switches against
sae, and its inputs couple to switching nets by 0.2 to 2 fF. Its own bench then calibrates 12.3
and 6.6 mV off at typical and fast_hot, and at slow_cold the trim search runs to code 0 (latch
bench of arisematch_core on 5fe4e55). The extracted race source meets its race rows at slow_cold
and typical.

The drawn latch also fails the main job. Its wiring slows its tail switch and its regeneration, so
in the whole macro (a run outside CI with the drawn latch and race source extracted) it resolved
only after clk had fallen at typical and at slow process. The flag's set stack conducts only while
the search strobe is high, so the latch set no match flag there. With the drawn latch the
wrong-flag, search delay and residual offset rows therefore fail, and the search energy at typical
exceeds 7 pJ, because the latch's extracted wiring is switched in every cycle. The macro and offset
benches keep the schematic latch until a drawing holds (design notes 46).

10. Open items
==============

The items below are not met yet.

========================================  =================================================================
Item                                      State
========================================  =================================================================
Residual offset                           up to 3.48 mV against 3 mV at fast_hot and fs_cold on the
                                          schematic (section 7), and fails at every corner with the
                                          drawn latch
Extracted latch and race source in the    the drawn latch sets no match flag at typical and slow
macro                                     process, so the wrong-flag, search delay and residual
                                          offset rows fail with it and the energy at typical exceeds
                                          7 pJ (section 9). Every delay, offset and energy figure is
                                          a schematic figure
Trim transfer record                      step into code 16 at fast_hot 0.80 mV, under half the mean step
                                          (section 8.2)
========================================  =================================================================

The size predictions of the latch and race source from the characterizer's record are set beside
simulation at typical in the Sizing report (section 2). The square-law predictions of the race
current, the input pair's current and gm and the mirror's headroom fall within 5% of ngspice. The
match-line capacitance and the decision time constant are predicted without gate capacitance,
which the record does not hold, and fall short by 37% and 89%.
