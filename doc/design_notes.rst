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

The plan steered each race source with PMOS switches. With its body at vdd, a PMOS switch
passing 20 uA into a match line near 0.45 V needs its source near 0.9 V, which leaves the mirror
device 0.2 V at 1.08 V. NMOS switches pass the low match-line level with a 20 mV drop, so
ml_source steers with two equal NMOS switches, and the dummy NMOS diode sink holds the mirror's
drain near 0.55 V in both states.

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
