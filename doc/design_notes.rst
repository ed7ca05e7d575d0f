=========================
arisematch design notes
=========================

Each entry records a failure met while building the macro, with its cause and the fix that was
kept. The run or deck that showed it is named where there is one.

1. Supply cut off in the parent netlists
========================================

The first 20 ns slice of the macro deck (benches/macro.sp at typical) showed every internal node
of the macro near -0.3 V and VBP at -1.4 V. ngspice 45 replaces a node named ``vdd`` with the
parameter ``vdd`` in an instance line of more than about 100 nodes, and signoff always defines
that parameter. A 270-port test subcircuit reproduced it, and renaming only the instance's node
cured it. The parents (tcam_word, arisematch) and the macro deck name their supply ``vpwr``, and
cells/make_array.py says why. The leaves keep ``vdd``, since their instance lines are short.

2. Race source steering switches
================================

The first cut steered each race source with NMOS switches, on the reasoning that a PMOS switch
would need its source near 0.9 V to pass 20 uA into a line near 0.45 V. That reasoning was wrong:
a PMOS switch's source sits one Vsg above its gate, whatever the line level. The NMOS switch
instead stops conducting near vdd less its body-raised threshold. One source with bias_mirror into
35 fF at ss, 1.08 V, -40 C (scratch deck of the race source) reached 0.403, 0.465 and 0.493 V at
0.5, 1.0 and 1.5 ns after go, with src at 1.06 V, so the replica never tripped (note 16). With PMOS
switches whose well is tied to src the same deck gave 0.158, 0.390 and 0.605 V, and src sat at
0.65 V at ss -40 C, 0.58 V at ss 125 C and 0.56 V at typical, leaving the mirror 0.43, 0.50 and
0.64 V against a Vdsat of 0.20, 0.27 and 0.23 V. With the well at vdd, body effect put src at
0.71 V at ss 125 C and left the mirror under Vdsat plus 0.1 V, hence the src-tied well.

3. Matched match lines drove the mirror out of saturation
=========================================================

Once SAE has fired, a matched ML would keep rising towards vdd for the rest of the high phase,
and its mirror device would leave saturation and kick VBP at the next steering edge. The word
race is stopped at SAE (race = stb and not sae in search_gate), and the replica stops its own race
the same way, so every ML holds its sensed level until the precharge.

4. XSPICE tightened the time-step control
=========================================

With d_cosim in the deck, ngspice reduces the truncation tolerance trtol from 7 to 1 for the
whole circuit. A 10 ns slice of the macro deck at typical took 1681 iterations at trtol = 1 and
1275 with ``.option xtrtol=7``, which keeps the analog default. The deck sets xtrtol=7.

5. d_cosim ports wider than 32 bits
===================================

The Icarus shim of ngspice 45 (ivlng) hangs on a Verilog port wider than 32 bits, because it
stores each port in one 32-bit word. The wrapper rtl/tcam_cal_cosim.sv splits the 80 trim bits
into four 20-bit ports. ngspice still sees one 82-bit output vector.

6. Unknown-value check on wide vectors in Icarus
================================================

``$isunknown`` on the joined 82-bit output reported X on clean values in the logic testbench.
Each output is now reduced on its own with ``^x === 1'bx``.

7. Silent figures in the ngspice control language
=================================================

In a .control block, ``<`` and ``>`` are taken as file redirection, and there is no ``sum()``.
Both left a figure at 0 without an error. The decks use ``lt`` and ``gt`` and write sums out.

8. Singular matrix at -40 C in the characterizer
================================================

The gate-drive devices, wired as diodes and fed by current sources, gave "singular matrix" at
slow_cold and fs_cold. ngspice recovered by gmin stepping, but the characterizer's log check
rejects such a run. A ``.nodeset`` on each diode node (0.6 V from its rail) fixed it.

9. Trim branches slowed the node that they were meant to speed up
==================================================================

The first trim had each branch's cascode switch with its gate pulled to vss. Bisections of one
latch with ideal, equal-impedance inputs at typical put the thresholds of codes 0, 8, 15, 16, 17
and 31 at -13, -5, +11, -11, -4 and +2 mV: not monotonic. The branch node sat one cascode Vgs
above vss, near 0.45 V, so xr passed it early in the decision. The mirror then left saturation
and xr charged the long mirror's gate capacitance, which slows xr against the branch's current.
The cascode gates of set bits now sit at a local vcas (a weak-inversion NMOS diode fed by four
units, with 13.5 fF of cap_cmim), so the branch nodes sit near 0.84 V. At a vcas of 0.46 V the
mirror kept only 0.2 V and code 16 still sat above code 15; 0.37 V gives even steps of 1.4 to
1.9 mV.

10. One cascode for the 16-unit bit
===================================

With one 0.3u cascode carrying the 16-unit bit, that branch ran at eight times the unit's current
density, its node rose to 1.04 V and its mirror left saturation: code 16 sat 4.5 mV above code 15.
Every cascode now has one 0.15u finger per unit, and xm carries a 14-finger dummy so that both
integrating nodes see 31 cascode fingers.

11. Cascode gates kicked the shared bias
========================================

Without its capacitor, vcas rose by 50 mV during each decision as xm and xr pulled the cascode
gates, by an amount that grew with the code. Steps ranged from 0.3 to 3 mV. The 13.5 fF
capacitor on vcas fixed it.

12. Hold and flag devices on the decision nodes
===============================================

With ideal inputs and no trim, the StrongARM showed 11.3 mV of offset; with the hold and flag
devices removed it showed 0.03 mV. Their gate charge on outm and outr depended on the state held
from the last decision, so the offset also had memory. outm and outr now drive only two equal
inverters with a raised trip point, and the hold and flag stages hang behind them.

13. A held reference against a floating match line
==================================================

The offset bench at typical without mismatch gave -15.9 mV of offset at mid-code. The input
pair's kick at SAE is common mode only if both inputs float: the match line floats from the
rising edge, but the reference recovered through its 10 kohm resistor within the decision. A
switch (XRS) now floats the reference while clk is high, with a dummy on the clk edge and a
copy of the ML's gate dummy. The dummy had to be 0.4u, not half of XRS's 0.5u: at 0.25u the
reference sat 5.9 mV below the line at SAE and the search picked a code three steps off. The
offset at mid-code is now -0.9 mV (offset bench, typical, no mismatch).

14. The offset bench read the decision too early
================================================

The bench read cmp 0.7 ns after SAE. Near its threshold the latch was still undecided then, and
the hold stage still showed the state from the last run, so thresholds moved with the read time.
The logic samples cmp at the next rising edge, and SAE falls 2.5 ns after the rising edge, so the
bench now reads cmp just before clk falls.

15. MOS capacitors as trim
==========================

Binary MOS capacitors on xm, switched by their source and drain, were tried in place of the
current trim. An off capacitor still kept about a third of its on value, so a mid-code setting
left 75 mV of offset, and the steps were not monotonic at the 16-unit carry. The current trim was
kept.

16. The replica never fires at slow_cold
========================================

The first whole sign-off run (signoff run at the five corners) gave 39 wrong flags at slow_cold,
with every trim at 31 and no match flag. In the offset deck of that corner (ss, 1.08 V, -40 C)
SAE never rose: the replica match line reached only 0.50 V by the end of the 2.5 ns high phase,
still rising slowly, and the detector's output fell only to 0.70 V. The NMOS steering switch of
the race source stops conducting near vdd less its body-raised threshold, which at this corner
lies near the detector's trip point, itself about an NMOS threshold plus 0.1 V. Not mended yet:
the detector needs a trip point that does not rise with the NMOS threshold, for instance a
PMOS-input comparison against vref, and the row stands in signoff/pending. In the same deck the
replica line stood at 0.20, 0.42, 0.47 and 0.49 V at 0.5, 1.0, 1.5 and 2.0 ns after the rising
edge, so a trip near 0.40 V would fire about 0.9 ns after the edge there.

17. Decision time against the plan
==================================

In a one-latch deck with ideal inputs of plus and minus 20 mV and an SAE edge of 30 ps, the
StrongARM takes 0.43 to 0.56 ns from SAE to a 0.6 V split of its outputs at typical, and 0.70 to
0.97 ns at ss, 1.08 V, -40 C. The plan gives the decision 0.30 ns at the slow corner. Most of the time goes into charging xm and xr,
which carry 31 cascode fingers each, up to a PMOS threshold before the cross-coupled pair
starts. The search delay at typical is 1.75 ns (macro bench), within its 2 ns stretch row.

18. Write hold against the word line's fall
===========================================

The write bench (benches/write.sp: search gate, address buffers, 16 decoders, two words and one
column with its 14 idle cells and the wire loads of the macro) put the word line at 10% of vdd
0.713 ns after clk falls at ss, 1.08 V, -40 C and 0.725 ns at 125 C (signoff sim, schematic),
later than the 0.6 ns hold that the port timing gave. The writes still passed at 0.6 ns only
because the bit-line drivers add their own delay. At slow_cold a hold of 0.4 ns still wrote
correctly and 0.2 ns corrupted word 0 when the data for word 1 arrived. The hold of the write
inputs is now 0.8 ns, above the word line's fall at both slow corners, and the macro bench drives
them at exactly that hold. The bench also found no wire load on wstb or on the address lines in
the macro netlist; cells/make_array.py now adds 16 fF and 8 fF.

19. Both steering switches off at race start
============================================

In the search gate, race rises one heavily loaded stage before raceb falls, so for about 0.3 ns
neither steering switch conducted. src rose 0.16 V, about 6 fC went into the word's line (a
matched word at 552 mV against the replica's 479 mV at typical) and VBP was kicked up 7 mV. The ML
switch now takes its gate from a local inverter on go, a helper sink switch follows it through a
skewed inverter (off only after the ML switch conducts, on again as soon as it opens), and 30 fF of
cap_cmim holds src through the gate edges. gob stays in the port list and is unused inside.

20. Replica detector against a fraction of vdd
==============================================

The NMOS detector's trip followed the NMOS threshold. A PMOS pair with a 30 uA tail from vbp now
compares the replica line with vr, 0.20 of vdd from an rppd divider. An I x R reference followed
the resistor corner, rose 10% at slow_cold where the detector is slowest, and spread the matched
level at the sense instant over 452 to 553 mV; the fraction of vdd gives 438 to 488 mV. The trip
sits near 0.24 V because the search-line edge couples 0.2 to 0.25 V onto every line, and a 0.18 V
trip fired on that step. With 19 fF on vr the pair's kick raised it 40 mV, so it has 120 fF. An
auto-zeroed inverter detector was tried and dropped: at ss, -40 C an NMOS pass switch cannot pass
the line above about 0.45 V.

21. The replica ran ahead of the words
======================================

The replica's race started from rstb through one light gate, up to 0.1 ns before the words' heavily
loaded race lines, and its dummy search line rose 0.25 ns early, so at the slow corners its line
sat 30 to 54 mV above a matched word's at the sense instant. The replica now drives its race and its
search line through quarter-scale copies of the search gate's race NOR, its inverter and the stb
buffer, each with a quarter of the load, and its line is 33 to 45 mV below the word's at every
corner (race bench, schematic). These copies must be resized whenever search_gate is. The matched
line is about 52 fF, not 35 fF: 35 fF of matched cells, 10 fF of wire, 4.5 fF of latch input and
2.5 fF of source.

22. Bias lines
==============

bias_mirror now has two filtered lines from one diode: vbp for the 17 race sources and the
replica, and vbpt for the 16 latches' trim sources. At 10 uA the diode's 1/gm is 11 to 16 kohm and
the lines carry about 4.4 pF, so their shared time constant is 50 to 70 ns and a kick cannot settle
within a cycle; the design keeps every kick small instead. In the race bench VBP at the sense
instant differs by at most 0.8 mV between a calibration cycle and a search cycle, and vbpt by at
most 0.1 mV, at all six corners (it was 10.1 mV at typical and 18.0 mV at sf_hot before).

23. Offset bench on a real word
===============================

The offset bench runs one word on transistors (16 cells, its source and wire, the real latch),
with the real search gate, replica and bias, and the other 15 sources on 30 fF lines. One
transient stops at every rising edge; `alter` on a DC source followed by `resume` sets the next
cycle, which works in ngspice 45 (an `option` change in a stopped transient has no effect, and a
control vector named like a circuit node silently breaks the alter). The sequence is the 5-bit
search as tcam_cal runs it, a miss and a match search, then measuring cycles with cal low, in which
a bench switch holds the line at a bench level until the search lines have risen and then lets it
float to the sense instant. On the first-cut latch it found the threshold in search cycles 31 mV
above the calibrated one at typical and 49 mV at fast_hot: in a search the matched word's 16
stack-top devices are on and add about 15 fF to the line, while the local reference was sized to
the idle line, so the two inputs no longer kick alike. With every column masked the shift fell to
0.5 mV. The bench costs 80 to 120 s of CPU a sample, not the 40 s aimed at: it holds about 900
devices, and neither a looser charge tolerance (0.5 mV error) nor a 100 ps step (moved the code)
was accurate enough.

24. Drawn blocks from the kit's generators
==========================================

The generator's own gate contacts leave narrow devices (0.15 and 0.2 um fingers) with Metal1 pads
under the minimum area and too close to the gate bar, and with full_metal its Metal2 pads break the
spacing rule. The layout scripts therefore draw every device without gate contacts and add one
poly bar with a contact above (or below) the fingers, and extend each stripe on Metal1 and Metal2
to its track. Magic writes rppd without EXTBlock, which layout/extblock.py adds over each rppd's
pSD. A first routing that took every multi-channel net to a spine at the right edge gave 16.8 fF
between outm and outr and 5 fF from outm to ml; spines near each net's terminals, tracks packed by
span, and an empty track and column beside the differential nets brought the latch to 7.3 fF
between outm and outr and under 1 fF from the outputs to ml.

25. Extraction slows the replica at slow_cold
=============================================

With the drawn race source extracted, the race bench at ss, 1.08 V, -40 C fired SAE 2.23 ns after
clk instead of 1.77 ns: rstb to race 0.08 ns, the local switch drive 0.15 ns and the line's rise
0.28 ns later than on the schematic. Worse, a matched word's line was only 273 mV at the sense
instant, under vref: the words' go pins now carry their wiring, which the replica's quarter-scale
race copy does not see, so the replica runs ahead of the words again (note 21). The drawn latch's
own bench at typical picked code 0 with a 13.8 mV residual and a 0.89 ns split, against code 16,
0.2 mV and 0.35 ns on the schematic, because its wiring adds 20 to 25 fF to outm, outr and tail. The
models configuration therefore still simulates the schematics, and the drawn blocks stand in the
configuration of kind analog with their DRC, LVS and their own row, which the latch misses.

26. Trim moved behind the reference resistor
============================================

Injected into the integrating nodes through cascodes, the trim set headroom against speed: at
slow_cold the 16-unit mirror had 85 mV of drain voltage, and a code step from 16 to 8 left vcas
24.5 mV high 1.5 ns later at typical. The trim is now a steered binary current DAC (0.34 uA unit,
NMOS steering and return sinks) on the node behind the local reference's restore resistor, so one
step is the unit current times that resistor, about 2.0 mV at every corner, and does not depend
on the latch's gm. The reference and, in calibration, the line follow their restore nodes until
SAE rises and float until SAE has fallen and the pair is back in reset (a tail clamp makes the
pair leave and regain one state), so a decision's kick undoes itself and a new code settles before
it is judged. Latch bench, no mismatch: step 1.88 to 2.11 mV, reference error at the sense
instant under 0.28 mV, trim headroom at least 116 mV, SAE to a 0.6 V split 0.25 to 0.70 ns with
10 mV inputs at the six corners. Removing the trim from the integrating nodes alone did not speed
the decision; the wider, shorter pair, a stronger local SAE inverter and a two-stage flag path
did. The latch's ml pin rose from 4.5 to 9.3 fF and its sae pin from 4.5 to 9.9 fF, which the
replica's stand-in for the latch input does not yet follow, and the trim draws about 12 uA a latch
at all times. In an AC run a matched word's line carries 46 fF in a search against 27 fF in
calibration, which raises the effective threshold for matched lines by about 61 mV with this pair
(design review S3).

27. Time reversal in the Icarus shim at sf_hot
==============================================

The macro deck at sf_hot stopped with "time reversal (2.0048e-08->2.00346e-08) in Icarus Shim
VPI": about 47 ps after a rising edge ngspice rejected a step and backed up 13 ps past an event
that d_cosim had already passed to Icarus. A 40 ps maximum step moved the error to every later
edge; a reltol of 0.9e-3 instead of 1e-3 gave a run with no reversal, and the deck now sets it. The
other five corners had shown no reversal with the default.

28. A planted fault must leave the bench running
================================================

The first planted circuit fault drew the latch's 8-unit trim source with 4 units. The step from
code 15 to 16 then grew to about five units, the latch bench's bisections around the chosen and
next codes no longer bracketed, and the runs ended with exit 1, which signoff counts as no catch
(CI run on 33cdd5f). The fault is now the reference resistor drawn at a quarter of its length:
the bench still brackets and the step falls to 0.52 to 0.59 mV at the five corners, under the
row's 1 mV.

29. Search energy after the new latch
=====================================

The CI run on 33cdd5f measured 8.21 pJ a search at typical against 7 pJ. A copy of the macro deck
with every block type on its own supply (not committed) split the energy cycle into 5.79 pJ for the
16 words, 0.92 pJ for the replica with its detector and SAE tree, 0.92 pJ for the search-line
drivers and 0.45 pJ for the search gate. The latch bench with the latch's devices on separate
supplies gave, per latch and search at typical, 60 fC for the trim DAC, 68 fC for the StrongARM
core, 29 fC for the local SAE inverter, 25 fC for the restore gating and 24 to 45 fC for the output
and flag stages, so the latches alone took about 4 pJ. The input pair went from 8u to 4u (1 um2
each side), the tail switch from 8u to 3u, the local SAE inverter to 0.75u and 1.5u, the flag set
stack from 3u to 2u, the sink-setting branch of the trim from 4 to 2 units, and the replica
detector's tail from 30 to 20 uA. The first three alone gave 7.57 pJ (`signoff sim` of the macro at
typical). Two ways to halve the trim current failed the latch's restore row: a doubled reference
resistor with half the unit current left 0.37 mV at slow_cold and a step of 1.40 mV there, and
1.5 times the resistor left 0.35 and 0.41 mV at slow_cold and sf_hot. Removing the tail clamp saved
only 7 fC and left 0.92 mV at slow_cold.

30. The offset bench read the line against the trimmed node
===========================================================

The offset bench took the line's level at SAE against the local reference ref. Since the trim moved
behind the reference resistor (note 26), ref carries the trim, so this reading left the trim out:
in every run the threshold at the chosen code equalled the one at mid-code (70.0 and 69.7 mV for
typical sample 1 in the CI run on 33cdd5f). The bench now reads the line against vref at the latch.

31. Search-state capacitance on the reference
=============================================

An AC run of 16 cells on one line gave 15.6 fF with their search line low and 34.8 fF with it high
and the cells matched: the stack-top devices add their channels, 19.3 fF, only in a search
(design review S3). ref now gains a cap_cmim through a wide NMOS switch whenever cal is low, and a
small switch holds that capacitor at rs during calibration so that nothing is shared when it
connects. On the offset bench (read against ref, before note 30), typical samples 1 and 2 went
from 70.0 and 65.7 mV with no capacitor to 25.6 and 27.1 mV with 19 fF behind a 1u switch, and to
3.9 and 6.0 mV behind a 4u switch, whose lower resistance lets the capacitor follow ref within the
kick. Read against vref with the restore switch of note 32, 16 fF behind the 4u switch left every
typical sample between -1.1 and -4.7 mV (mean -3.3 mV), so the capacitor is now 13 fF, and the
switch's own channel adds the rest. The latch bench's line is now the 16 real cells with their
search line high in search cycles, since a bench line without the stack-top channels showed the
opposite shift and never bracketed.

32. Restore switch for the larger reference
===========================================

The extra 16 fF on ref in a search slowed its restore through the 5.8 kohm resistor: the latch
bench left 0.36 to 0.64 mV against the 0.3 mV row. XRS went from 0.7u to 2.4u. Its switch charge
then moved mid-code with the corner (codes 7 to 17 with no mismatch for a 3u XRS and a 2u dummy),
because the dummy's gate followed rse through a minimum inverter and cancelled at a different point
of the edge at each corner. With that inverter at 0.4u and 0.8u the chosen codes lay within 14 to 18
at four corners, and a 1.45u dummy centres them.

33. Race current
================

The plan gives each race source 20 uA. With the latch cuts of note 29 the macro still drew 7.41 pJ
a search at typical (`signoff sim` of the macro), and the 17 sources alone drew about 2 pJ. The
race bench at the five corners with both currents (detector tail at 20 uA in both) gave, at 20 uA,
a matched line of 470 to 513 mV at the sense instant, a one-bit miss of 53 to 135 mV and a source
swing of 36 to 97 mV, and at 15 uA 428 to 473 mV, 39 to 100 mV and 34 to 91 mV. The worst corner
for the matched line is sf_hot, 428 mV against the 400 mV row, so the sources now carry 15 uA
(two 3u/1u units of the 4u/1u bias diode). The replica carries the same source and follows.

34. Residual offset after the search-state capacitor
====================================================

With 13 fF the offset bench (`signoff sim` on 8f898d4, 20 samples a corner) gave a worst residual
of 2.86 mV at typical, 2.34 mV at slow_cold, 2.07 mV at sf_hot, 3.39 mV at fast_hot and 3.75 mV at
fs_cold, against 52 to 116 mV before (attempts 1 and 2 in note 26 and the CI run on 33cdd5f). The
fast corners sit about 1.9 mV high on average, because a cap_cmim does not follow the stack-top
channels that it stands for over process and temperature. One sample each at typical and fs_cold
gave no value: its bisection met decisions that contradicted by 0.2 to 0.4 mV, the size of the
reference's restore error. The next step is to draw the search-state load as the lumped copy of 16
matched stacks that it stands for, an NMOS switch of 8u by 0.13u with its gate on calb and a lower
device held off, so that it follows the cells at every corner.

35. Time reversal at fast_hot
=============================

With the circuits of note 33 the CI run on 145d106 met the Icarus shim's time reversal of note 27
at fast_hot (2.0047e-08 back to 2.0031e-08 s), which voided that corner's wrong-flag and
calibration rows. A reltol of 0.8e-3 moves the steps off that point: with it the six macro runs
(`signoff sim signoff/arisematch.toml macro` on the cells of 145d106) gave no reversal, no wrong
flag and 8 calibration cycles at every corner, a search delay of 1.74 ns at typical, 2.63 ns at
slow_cold, 2.50 ns at slow 125 C, 1.91 ns at sf_hot, 1.49 ns at fs_cold and 1.28 ns at fast_hot, and
6.70 pJ a search at typical. A deck whose steps can
still fall on an event would need the bridges to hand Icarus its inputs outside the edges' busy
steps; the tolerance is the smallest change that clears every corner here.

36. Trim transfer record on the present latch
=============================================

`make trim-transfer` at typical and fast_hot on the cells of 145d106 failed at all 64 codes: the
record's deck drives an idle line, so in its search cycles the reference carries the search-state
capacitor and the line does not, and every bisection saw one outcome. The record keeps those
failures. Its deck needs the latch bench's line of 16 real cells (note 31). At typical and
slow_cold the first attempt at low priority also ran past signoff's 30 minutes while CI held the
machine, and at the other corners the record's script stopped on a name that the move of the
model's log checks into the characterizer's runner had dropped (simulate.VALUE_LINE); the model
module now passes that name on.

37. Calibration logic through the stock flow
============================================

With CTS_BUF_DISTANCE at 100 um the root clock buffer drove 16 leaf buffers against the Liberty
fanout limit of 8, because the tree's branches on this 140 um core are only about 18 um long; 40 um
gives a three-level tree with no fanout violation. The gate-level testbench needs the kit's
sg13g2_udp.v beside sg13g2_stdcell.v. With eight threads global placement alone took about 240 s
of CPU for a 335 s flow; one thread gives the same slacks in 72 s.

38. Model parameters from block runs
====================================

An AC run gave 60 fF for the matched line, but a raced word behaves like about 54 fF (the AC figure
falls with frequency), and the model read the matched line 20 mV low; the line's capacitance is
now read from a bench-current ramp. The miss's time constant uses the stack's incremental
resistance at its settled level, which the chord resistance overstated. A first planted fault (the
replica divider at a tenth of its length) left sae never rising, so the bench stopped, which is no
catch, and moderate sizing slips do not move a 6 sigma margin, so the fault is a search-line stack
gate wired to the wrong line. The agreement figure then divided by zero on identical lines and
compares against at least 1 mV. In ngspice's control language a vector defined after an op
vanishes at the next analysis, and a second .noise needs an AC value on its input source. A model
module named equations.py shadowed the characterizer's and is now margin_equations.py.

39. Sizing report decks
=======================

The first decision-time deck drove each latch input from an ideal source, so neither input took
the tail's kick and the two decision times differed by 2 ps. Each input now floats on copies of
the reference's capacitors in a search, set through 1 Mohm; with only XCR copied, the latch of
note 31 showed its search-state offset and the time constant came out negative. The operating-point
deck warns of a singular matrix at an rppd's internal node before gmin stepping solves it, so the
report's runner accepts that warning alone.

40. Trim transfer record on the latch bench's line
==================================================

The record's deck now carries the latch bench's line, the 16 cells of a matched word whose search
line follows clk, so in search cycles their stack-top channels load the line as the search-state
capacitor loads ref (note 36). `make trim-transfer` on b1880d7 then gave a threshold at all 160
codes and corners, monotonic at every corner, 2.02 to 2.11 mV a code on average and 62.7 to 65.4
mV from code 0 to code 31. Each corner took 16 to 21 minutes of the bench's 30. Single steps range
from 0.80 to 2.63 mV, largest where only bit 0 changes and smallest into codes 8, 16 and 24. The
drains of the clear bits' sources and their steering switches hang on rs, so the capacitance of rs
changes with the code, and with it the share of the restore switch's channel charge that ref keeps
when the switch opens. A probed copy of the deck at fast_hot showed the kick in the first 0.1 ns
after SAE going from -7.56 mV at code 15 to -7.28 mV at code 16, and with a fixed 100 fF on rs
(scratch copy only) the steps from code 14 to 17 became 1.91 to 1.96 mV against 2.49, 0.78 and
2.38 mV. The step into code 16 at fast_hot, 0.80 mV, is under half the mean step and stays a
failure in the record.

The latch bench's step agrees with the record's at the same codes within 0.07 mV at typical,
slow_cold, fast_hot and sf_hot (`signoff sim` of the latch bench on b1880d7). At fs_cold it read
1.55 mV against 2.00 mV, because its first decision at the next code falls 1 ns after that code's
edge, when rs has not settled. The same run shows the size of this: after the step from code 17
to code 8, ref stood 14.43 mV above vref at the first sense instant and 15.89 and 15.98 mV in the
two cycles after, so a trial 9 codes away is judged about 1.5 mV short of its level at fs_cold.
The bench's settling figures compare ref with rs, which move together, and do not show it. In
calibration this biases each trial of the successive search towards the code before it, which
adds to the residual offset at fs_cold.

41. Drawn latch against its extraction
======================================

The extracted latch depends on its wiring far more than the schematic suggests. In copies of the
typical extraction with chosen wiring capacitors removed (`signoff sim` of arisematch_core's latch
bench), each fF of ground capacitance on ref moved the calibrated offset by about 2 mV, and each fF
of imbalance between outm and outr, or between xm and xr, by about 6 mV. Wiring on rs (67 fF)
slows the restore, and its decay depends on the decisions. A coupling of 14 fF from calb to the
sink bias nb kicks nb at the change from calibration to search, and rs then drifts by up to 40 mV
for about 15 ns, because nb settles with a time constant of about 13 ns. Wiring on the core nodes
also moves the threshold in search away from the one in calibration: a drawn core balanced within
1.2 fF showed a search threshold 34 mV above the calibrated one, and 14 mV with the core's wiring
removed. That drawing halved rs, rx and tail but was not kept.

Moving the two reference capacitors beside their own tracks removed the long spines of ref and rx
and cut the latch's box from 9054 to 8725 um2 (cab3fb5). Extracted, the latch bench on f670385 gave
a step of 3.54 and 1.74 mV, a reference error of 0.59 and 0.23 mV and a residual of 12.3 and 6.6 mV
at typical and fast_hot, and at slow_cold the trim search ran to code 0 and gave no value. The
extraction read outm 25.1 and outr 26.1 fF, xm 18.6 and xr 17.4 fF, ml 6.6 and ref 18.9 fF, rs 67.3
fF. What remains is a compact, mirrored core with rs kept short and nb kept clear of calb.

Extracted race sources carry 4.75 fF of wiring on each go pin (race bench at slow_cold on cab3fb5,
with the source's go inverter and sink switch now side by side). With the replica's race wire at 4
fF the replica fired with a matched line at 343 and 395 mV at slow_cold and typical, so the
replica's race copy now carries 12 fF. The race bench with the extracted source (a scratch copy of
the configuration with the source's layout key) then gave a matched line of 400.5 and 423.3 mV, a
one-bit miss of 67 and 54 mV and a source swing of 49 and 55 mV at slow_cold and typical. On the
schematic the change raises the macro's search delay at slow process from 2.63 to 2.81 ns at -40 C
and from 2.50 to 2.63 ns at 125 C (`signoff sim` of the macro at slow_cold on f670385).

42. Offset bench in fewer cycles
================================

The offset bench took 98 to 172 s of CPU a sample at typical (`signoff sim` of the offset bench on
569fb09, 20 samples, 21 to 31 cycles), against the 40 s that a 30-minute sign-off run on 8 cores
needs. A cycle costs 4 to 5 s: about 1000 PSP devices take 93% of the time, at about 220 time
points a cycle. The bench now reads the last trial and every measuring cycle 1.5 ns before the
next edge, once SAE has fallen or the latch outputs have split fully, so no idle cycle follows
calibration, a new mid-code settles over that low phase and no cycle is discarded, and the run ends
1.5 ns after its last decision. The threshold search starts with a 3 mV step instead of 40 mV,
places the level with the line's offset kept apart by the last two decisions, and starts the
mid-code job from the trim step read between the first and last trials. Decisions that contradict
no longer stop the run: the job ends with the middle of their band and prints its width
(residual_band_mv, untrimmed_band_mv).

The bench then took 60 to 106 s a sample at typical, 72 to 105 s at fast_hot and 70 to 106 s at
slow_cold (`signoff sim` on 43d1ebd, 20 samples each, 13 to 21 cycles). The calibration before
the first measuring cycle alone costs about 38 s at typical, and its trial decisions do not
tolerate a looser solver. In runs of the first nine cycles of typical sample 1 the chosen code was
21 with the deck's options and with reltol 3e-5, 22 with a 25 or 100 ps maximum step, 23 with
reltol 1e-3 or trtol 100, and 24 with reltol 3e-4. An itl4 of 40 changed nothing, because the
rejected time points are truncation-error rejections. The options are therefore unchanged, and
every chosen code at typical and fast_hot equals that of the old bench.

The residual agreed with the old bench within 0.3 mV in 16 of 19 samples at typical and 17 of 20 at
fast_hot, and differed by at most 0.56 mV. The worst residuals were 2.68 mV at typical, 3.43 mV at
fast_hot and 2.38 mV at slow_cold, and typical sample 20, which the old bench left without a value,
gave 0.09 mV. The differences come from the threshold's dependence on earlier decisions, by up to
about 0.5 mV at fast_hot: the old bench took one end of fast_hot samples 1 and 5 from the cycle
after the match search or after seven decisions of 1, and both benches print a point inside that
spread. A figure that brackets the threshold after each outcome would need more measuring cycles.

In the CI run on 64efc84, with the replica's later sense instant of note 41, 7 of the 20 slow_cold
samples stopped because the latch was still deciding 1.5 ns ahead of the edge (SAE still high and
the outputs not fully split). The bench now reads 0.6 ns ahead. `signoff sim` of the offset bench
at slow_cold with that change (the tree of d9d4d4f) gave a value in all 20 samples, worst 1.78 mV, at
about 95 s of CPU a sample.

43. Crossings table against its own output
==========================================

The first table written by `make crossings` on 5b29768 named its run "with uncommitted changes":
the shell had already created doc/crossings.rst for the redirection when the table script asked git
whether the tree was clean, so the table counted itself. The Makefile now writes the table under
build/ and moves it into doc/ afterwards, and the table was written again from the same runs.

44. Drawn latch against its control edges and input couplings
=============================================================

Extracted, the latch of 5fe4e55 picks code 2 at typical and reads a residual of 12.3 mV
(`signoff sim` of arisematch_core's latch bench). Runs of that deck on copies of its extracted
netlist, with chosen wiring capacitors removed or devices resized, and on nine further drawings
(scratch runs outside the project) found three causes.

The wiring slows control edges that the schematic times to tens of picoseconds. rse carries 51 fF
of wiring, calr 29 fF and saed 23 fF. At the rising edge of sae, rse was still at 0.86 V when sae
had reached 1.11 V (0.02 V on the schematic). After sae fell, rse reached 1 V about 1.7 ns later
than on the schematic, so ref had well under 1 ns to settle on rs and stood 0.4 to 2.3 mV off it at
the next sense. calr fell 0.1 to 0.2 ns late, so XTS and XRC still held both inputs during the kick.
A drawing with the control devices beside the reference network and larger drivers (XGN1 3u,
XGIN 1u, XGIP 2u, XGP1 and XGP2 1.5u, XCP1 to XCP3 1.5u, XCN1 1u, XNE 1.5u, XPE 3u) brought the
falling edges of rse and calr within about 50 ps of the schematic's, and rse then reached 1 V
about 0.6 ns later than on the schematic.

The sink bias nb is a diode at 0.68 uA with no capacitor of its own. In one drawing stbb ran
4.8 fF from it and moved it by up to 50 mV within a cycle. A PMOS capacitor of 8u by 4u from nb
to vdd held it within 2 mV.

With the edges mended, the latch still calibrated to code 0, because its inputs couple to
switching nets: ref 2.0 fF to saeb, 0.6 fF to outr and 0.5 fF to calr, ml 0.7 fF to saeb, 1.0 fF
to xm and 0.7 fF to outm, and rx 1.1 fF to xm. At sae, ref rose by 42 mV against 105 mV on ml
(about 150 mV on both on the schematic). With those 6 fF removed from the netlist, the code became
15 and the residual 0.3 mV, while shrinking XCR from 23 to 4 fF left the code at 0. A drawing with
the input pair in the top row beside the trim sources, so that ml and ref reach only quiet tracks,
cut every such coupling below 0.35 fF except 1.0 fF from ref to xr and 1.1 fF from rx to saeb, and
balanced the kicks in calibration (135 and 134 mV). Moving XNE along its row cleared the coupling
to rx, but the chosen code moved from 24 to 1: the falling edge of rse moved by about 20 ps against
sae (its coupling to sae fell from 10.2 to 1.2 fF), at an instant when XRS's own channel charge is
kicking rs by 20 to 70 mV.

The larger drivers do not suit the schematic, which has no wiring to slow them: `signoff sim` of
the macro with them and the nb capacitor (schematic) gave 39 wrong flags at slow_cold, and at
typical the Icarus shim reported a time reversal.

The latch's threshold therefore rests on the instant at which XRS opens against a moving rs and on
couplings of a fraction of a femtofarad at its inputs, and no drawing of the present circuit
holds it. The next step is a reference that is not sampled at the sense edge (for example XRS
opened at the rising clock edge, with a faster restore) and shielded input tracks. None of these
changes is in the product, and the drawings are not in this repository.

45. Search-state load as a copy of the matched stacks (attempt 4)
=================================================================

The fourth attempt on the residual replaced the search-state load on ref (XSS, XCS and XSR of note
31) by a lumped copy of the stacks that a matched line gains in a search: XSC1, 22 fingers of 0.5u
by 0.13u with its gate on calb, over XSC2 of the same size with its gate at vss. The cap_cmim did
not follow those channels. In AC runs of the old network against 16 matched cells, its added
capacitance was 0.98 times the cells' at fast_hot and 1.13 times at slow_cold, which is the pattern
of note 34. Finger for finger, the copy adds 0.84 to 0.85 times the cells' capacitance at all five
corners.

A plain copy of 16 fingers with XPIC at 0.3u left the residual far high: +16.9 to +20.3 mV at
fast_hot and fs_cold (means +18.7 and +18.5 mV, 6 samples each) and +13.4 and +14.2 mV in two
samples at typical (`signoff sim` of the offset bench on 5fe4e55 with that copy, stopped after
those samples). The cause is the copy's gate. A probed copy of the bench deck at fast_hot without
mismatch showed calb 72 mV high 0.1 ns after SAE, while ref had risen 109 mV, so the channel
followed ref only in part. A search line, driven hard, moved 2 mV at the same instant. With XPIC
at 4u calb moved 15 mV, and the residual of that deck fell from 18.1 to 4.9 mV. With 20 fingers
at typical, all three at code 15, it was 2.49 mV with XPIC at 4u, 1.22 mV at 12u and 0.62 mV with
an ideal source on the gate. XPIC was therefore widened to 8u, which adds about 1 um2 of gate to
the cal pin of every latch.

The rest of the shift has two causes. In AC runs at typical, 16 single-finger stacks of 0.5u add
19.26 fF, as the cells do, and one single-finger stack of 8u adds 19.05 fF, but a 16-finger stack
of the same channel adds only 16.32 fF (13.62 against 16.56 fF with no junctions). The kit's PSP
model gives a multi-finger device less gate capacitance, 9% at 2 fingers and 15% at 16, by the same
share at every corner. Second, the latch needs more than the cells add, because the copy's drain
loads ref in calibration as well. The single 8u finger, whose drain is 2.72 um2, left +4.5, +5.8
and +5.4 mV at typical, fast_hot and fs_cold in the deck without mismatch, and the old network,
sized to centre typical (note 31), added 20.05 fF there. The copy was therefore scaled in fingers
of 0.5u, which keeps its tracking. 20 fingers with XPIC at 4u gave means of +2.48, +3.16 and +2.67
mV at typical, fast_hot and fs_cold, and 23 fingers with XPIC at 8u gave -0.64, -0.81 and -0.75 mV
at typical, fast_hot and slow_cold (`signoff sim` of the offset bench, 6 samples a corner, on the
tree of 5fe4e55 with each change).

With 22 fingers the offset bench gave the residuals below (`signoff sim` of the offset bench, 20
samples a corner, on the tree of 5fe4e55 with the 22-finger copy in place). Against the CI run on
9a17403, the worst residual fell from 3.36 to 2.70 mV at fast_hot and rose from 1.78 to 2.02 mV at
slow_cold.

======================  =========  =========  =========  =========  =========
Residual, 20 samples    typical    slow_cold  fast_hot   sf_hot     fs_cold
======================  =========  =========  =========  =========  =========
Worst magnitude (mV)    2.46       2.02       2.70       1.90       3.53
Mean magnitude (mV)     0.86       0.68       1.24       0.82       1.38
Mean, signed (mV)       +0.18      +0.53      -0.15      -0.02      +0.24
Samples over 3 mV       0          0          0          0          1 (sample 13)
======================  =========  =========  =========  =========  =========

The latch bench at the five corners (`signoff sim` on the same tree) gave a trim step of 1.58 to
2.42 mV, a reference error of 0.033 to 0.148 mV and a trim headroom of 115.8 to 182.3 mV. In
fs_cold sample 13 the search threshold is +0.06 mV at code 16, but calibration chose code 14, and
the signed residuals there spread from -2.92 to +3.53 mV, wider than a shift of the copy can fit
within 3 mV. When calb rises at the end of calibration, the copy's gate swing and the charge of its
middle node move ref, which then settles through XRR. In the bench deck without mismatch ref rose
120 mV at slow_cold and 156 mV at fast_hot, and stood 2.3 and 7.6 mV above its settled level at the
first sense instant. Only the first search after calibration sees this, and the offset bench reads
the fourth cycle after.

The macro with the copy (`signoff sim` of the macro on the same tree, schematic, six runs) gave 0
wrong flags and 8 calibration cycles at every corner, a search delay of 2.80 ns at slow_cold, 2.64
ns at slow process and 125 C and 1.82 ns at typical, and 6.95 pJ a search at typical (6.71 pJ
before). With no mismatch, though, every word chose code 12 at typical instead of 17, so the own
row trim_centre read 4 codes against at most 2. The copy's drain and overlap load ref in
calibration more than the old switch did, so the calibrated code moved by about 8 mV, which the
trim range then lacks on one side. The change is therefore not in the product: it would miss
trim_centre and still misses residual_offset at fs_cold. A smaller XCR would restore the centre but
also move the residual, so both must be set again together, and the offset bench's stand-in load
for the other latches' cal pins, the sizing report and the drawn latch must follow the new devices.
A drawing of the copy passed DRC and LVS (scratch run of arisematch_core's drc and lvs checks).
Neither the copy nor its drawing is in this repository.

XCR sets both figures. With the copy and XCR at 3.6u instead of 3.9u, the macro at typical chose
code 16 in every word (trim_centre 0) and at 3.3u code 20, but the offset bench at typical moved
the residual from a mean of +0.18 mV to -3.83 mV (worst 6.06 mV) and -8.57 mV (worst 11.24 mV)
(`signoff sim` of the macro and of the offset bench at typical, 20 samples, on the same tree with
each XCR, the macro's figures read from its waveforms by benches/macro_post.py). Since one finger
of the copy moves the residual by about 1 mV, XCR and the number of fingers must be set together,
at every corner.

46. Drawn latch in the whole macro
==================================

The drawn latch was run once in the whole macro, outside CI, with sense_latch and ml_source
extracted from the GDS of `make layout` as the drawn-core configuration extracts them and every
other block schematic, through the macro bench's writes, calibration and 32 searches. At typical
and at slow process every expected match was missed. The line levels at the sense instant and the
compare outputs were right, but the latch resolved only after clk had fallen, and the flag's set
stack conducts only while the search strobe is high, so no flag rose. At slow_cold the latch did
not decide at all, and every calibrated code ended at one end of the range. fast_hot and fs_cold
gave no wrong flag. The search energy at typical exceeded 7 pJ, because the extracted wiring of
every latch's internal nets is charged in every cycle, and the residual offset after trim missed
3 mV at every corner.

The cause is the latch's wiring, which slows its tail switch and its regeneration. In a one-word
run at typical saeb fell much more slowly than on the schematic, and the decision came after the
strobe had ended. The same macro with the schematic latch in place of the drawn one gave no wrong
flag at typical or slow_cold, so the drawn latch alone explains the misses.

There is no fix in the product yet. The macro and offset benches keep the schematic latch, and
the datasheet, the README and the extracted_core row of signoff/pending say that the wrong-flag,
search delay and residual offset rows fail with the drawn latch and that the search energy at
typical exceeds 7 pJ. A redrawing has to shorten the tail and regeneration wiring as well as
mend the edges and couplings of note 44.

47. Load on the match flags
===========================

The macro bench loads each match flag with 20 fF, and the datasheet named no load for the flags.
Each flag is set through XFS1 and XFS2 only while stb is high and is then held by the weak keeper
XFHN and XFHP, so a larger load slows its rise, and a flag that has not crossed the keeper's trip
point when stb falls is pulled back low. One-word runs of the schematic latch at slow_cold, outside
CI, showed the flag later with a larger load and lost with a much larger one, where the match is
missed.

The circuit is unchanged. The datasheet gives 20 fF as the largest load on each flag, with the
search delay that holds for it, so a longer route needs a buffer beside the macro.

48. Wait from power-up to the release of rst_n
==============================================

No document said how long after power-up rst_n may be released. The lines vbp and vbpt share the
10 uA diode of bias_mirror, and their decoupling capacitors go to vdd, so at power-up they come up
with vdd. ibias alone then pulls them down to their level, after which they settle with a time
constant of 50 to 70 ns (the estimate beside bias_mirror's devices). Until then the replica's
detector and the trim sources have too little bias. tcam_cal counts cycles and cannot see this, so
cal_done rises after 8 cycles whatever the codes.

One start-up run at slow_cold showed it: a copy of the macro bench on 18200e7 with vdd, vref and
ibias ramped from zero in 10 ns, no initial condition and no mismatch, the first rising clock edge
5 ns after the ramp, no write or search, and rst_n released 7.5 ns after the end of the ramp and
again every 50 ns, so that each release starts a new calibration (`signoff sim` at slow_cold of a
scratch configuration outside the project, 2645 s of CPU). The code that every word chose in each
calibration is listed below.

==================================  ====================
Release after the end of the ramp   Code of every word
==================================  ====================
7.5 and 57.5 ns                     0
107.5 ns                            1
157.5 ns                            19
207.5 to 557.5 ns                   18
==================================  ====================

sae first fired 143 ns after the ramp, so the first two calibrations saw no decision at all. The
cycle mean of vbpt came within 1 mV of its settled level (436.7 mV) 380 ns after the ramp and that
of vbp 385 ns after it, and both were within 5 mV from 300 ns. Each line also moves by up to about
4 mV within a cycle once settled, as the latches fire. Without mismatch every word calibrates near
mid-code, where the trim currents carry little weight, so the codes were right from the release at
207.5 ns. A word with a large offset calibrates near an end of the range, where the reference
stands up to 35 mV from its mid-code level (trim transfer record at slow_cold, datasheet section
8.2), and 1 mV on the trim line moves the trim currents by about 0.9% (gm/ID of 8.9 /V for the
diode's 4u by 1u at 0.64 V, slow_cold, in the characterizer record), or that reference by about
0.3 mV.

The datasheet therefore requires rst_n to be released at least 400 ns after vdd, vref and ibias
have reached their values. The circuit is unchanged, and the macro and offset benches start from
the operating point, where the lines have settled, so they keep their sequence.
