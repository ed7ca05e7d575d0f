=====================================
arisematch design review of the plan
=====================================

1. Scope
========

The plan was read against the specification by reviewers who had no part in it. Each finding
below was worked by hand through a concrete case, and the plan was changed before any circuit
was drawn. No limit was eased. A later reading added two cases (S1 and S2), which were checked
against the first-cut circuits. A review of the first cut added R9 to R14, each first reproduced on
the shortest deck that shows it, and the offset bench on a real word added S3.

2. Findings
===========

The findings are listed in the table below with the case that fails, its severity, the fix, and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica raced only on accepted searches, so SAE never fired during calibration and
       every trim ended at 0, 31 or unknown. Racing the word sources instead pushed 320 uA
       through the cal gates into the 500 ohm vref source.
     - breaks function
     - The replica races on clk and (accepted or cal). Word sources stay in their sinks and the
       word precharge stays off while cal is high, so the cal gate carries no DC current.
     - macro bench trim codes and the own row trim_centre; residual_offset
   * - R2
     - The macro deck cost three to five times its CPU budget and ran past the 30 min run limit.
     - breaks rows
     - KLU, Gear integration at the default tolerance, a 50 ps maximum step (measured at
       27 points per ns on one word), and 60 min for the macro bench. Faults aim at short
       benches only.
     - recorded CPU time of each macro run and of the whole CI run (README)
   * - R3
     - Search delay counted from a key edge in the low phase came to 4.6 ns, and 125 C had no
       timing budget.
     - breaks rows
     - key and kc change at the launching edge, and delay is measured from it. se and the
       write inputs change after the falling edge, because the search gate latches them
       while clk is low.
     - search_delay_cold, search_delay_hot (pending until the latch is drawn)
   * - R4
     - A flag set by search n stayed high through a refused search n+1, and calibration
       decisions showed on the flags.
     - breaks function
     - The hold stage keeps cmp apart from the flag stage. The flag is cleared while clk is
       high and SAE is low, set only while stb is high, and held clear while cal is high.
     - wrong_flags, with refused searches before cal_done and with we high
   * - R5
     - A DC trim and mid-code branch of 41 uA a latch took the search energy to 7.3 pJ.
     - breaks the energy row
     - Planned: trim and mid-code branches conduct only while SAE is high. Built otherwise: a
       switched branch dumped its node's charge into the decision (design notes), so the
       branches are long-channel units of about 0.19 uA, about 7 uA a latch at mid-code,
       flowing into the reset devices between decisions.
     - energy
   * - R6
     - Kickback of 16 latches on the shared vref line differed between calibration and search,
       so the trim could not null it.
     - costs margin
     - Each latch has a local reference (rppd from the vref line, cap_cmim near C_ML). The cal
       gate ties the ML to it in the low phase and opens at the rising edge. The reference also
       floats while clk is high, so the latch's own kick is common mode (design notes).
     - wrong_flags with all 16 words and with exactly one word matching; offset bench
   * - R7
     - A mirror device cut off by a series switch took gate charge at every race start, and 17
       of them moved VBP by enough to raise the race current by half.
     - breaks model agreement
     - Each source is steered between the ML and a dummy NMOS diode sink, so the mirror stays
       saturated. The word and replica races also stop at SAE, so a matched ML never drives
       the mirror out of saturation. VBP is filtered by rppd and 1 pF of cap_cmim.
     - model_agreement (pending), wrong_flags at sf_hot
   * - R8
     - The trim LSB set in current grows to 2.6 to 3.2 mV at sf_hot, and a plain 5-bit search
       leaves up to one LSB.
     - costs margin
     - Superseded by S1: the half-LSB branch is on only while cal is high.
     - residual_offset at all five corners, with the offset bench printing the LSB
   * - S1
     - A half-LSB shift present in both calibration and search is nulled by the search with
       the rest of the offset, so the residual stays one-sided from 0 to 1 LSB (3.9 mV with a
       4 mV LSB).
     - breaks the residual row
     - The fixed branch is 16 units (mid-code). A half-unit branch on the match-line side
       conducts only while cal is high and raises the threshold by about 1 mV. The search keeps
       the largest code whose decision is cmp = 0 under the shift, so with cal low the
       residual lies within half an LSB either side. The offset bench measures the residual
       with cal low: 0.83 mV at code 15, with 2.2 mV to the next code (signoff sim offset,
       typical, no mismatch).
     - residual_offset
   * - S2
     - Write address and data may change at the falling edge that ends the word line, so a
       late WL fall can write bits of the next word, or pulse the next word line early.
     - corrupts stored words
     - The write inputs (we, wa, wd, wc) and se hold 0.8 ns after clk falls. The word line
       reaches 10% of vdd 0.713 ns after clk falls at ss, 1.08 V, -40 C and 0.725 ns at
       125 C (write bench), so the 0.6 ns first set was too short (design notes). The macro
       bench drives the inputs at exactly that hold, with consecutive writes of opposite data.
     - own rows write_function and write_hold at every corner; wrong_flags (every word
       follows a write of its inverse)
   * - R9
     - The NMOS steering switch clamped the match line near vdd less its threshold at ss,
       1.08 V, -40 C: one source into 35 fF reached 0.403, 0.465 and 0.493 V at 0.5, 1.0 and
       1.5 ns, so the replica never fired (39 wrong flags).
     - breaks function
     - Fixed. PMOS steering switches in a well tied to src (0.158, 0.390, 0.605 V in the same
       deck), a local switch drive, a PMOS-pair detector against 0.20 of vdd, and a replica
       race through quarter-scale copies of the search gate. The replica fires at all six
       corners (race bench, schematic). Extracted, the source slows the replica and the words
       by 0.5 ns at slow_cold and leaves a matched line at 273 mV (design notes), so the
       extracted case is still open.
     - race bench rows replica_match_level, replica_miss_level; wrong_flags at slow_cold
   * - R10
     - With the source in its sink, src sat near 1 V and the mirror was starved, so VBP at the
       sense instant was 10.1 mV lower in a search than in calibration at typical and 18.0 mV
       at sf_hot (race bench on the first-cut cells, 17 sources switching).
     - costs margin
     - Fixed. src stays within 36 to 84 mV of its sink level, VBP differs by at most 0.8 mV
       between the two cycles at all six corners, and the trim sources have their own line
       (vbpt, within 0.1 mV).
     - race bench row source_steering, with vbp_cal_mv and vbp_search_mv printed
   * - R11
     - The local reference kept each decision's kick into the next search. On the first-cut
       latch the offset bench found ref at the sense instant 19.5 mV below vref in the last
       calibration trial and 3 to 6 mV above it in the searches after (typical).
     - breaks the residual row
     - Fixed. ref is reconnected only after SAE has fallen and the kick has been undone, through
       a restore network that the line shares in calibration. ref is within 0.07 to 0.28 mV of
       vref at the sense instant after decisions of both outcomes (latch bench, five corners).
     - own row latch_ref_restore
   * - R12
     - The cascode bias left the trim mirrors 86 mV of drain voltage at slow_cold, fell to
       0.29 V at fast_hot, and a code change kicked it by 25 mV.
     - breaks the residual row
     - Fixed by moving the trim. Binary PMOS sources on their own line steer a current into
       or past the reference resistor, so no cascode bias is left. Every trim source and sink
       keeps 116 to 182 mV above saturation, and a new code settles within 0.28 mV one step
       and 1.15 mV for a step to code 8, 1 ns after its edge (latch bench, five corners). The
       bench compares ref with rs, which move together: against vref, the step from code 17 to
       code 8 at fs_cold is 1.55 mV short at its first sense instant (design notes 40), which
       still biases the successive search there and stands with residual_offset as open.
     - own row latch_trim_headroom; latch_trim_step
   * - R13
     - Offset before trim was 7.8 mV sigma at typical (plan 6 mV) and the residual one-sided.
     - costs margin
     - Partly. The input pair is now 2 um2 a side and the cross-coupled NMOS 0.3 um long. In
       seeded runs of the latch bench the untrimmed sigma is 5.1 mV at typical and fs_cold,
       5.4 mV at sf_hot, 3.0 mV at slow_cold and 3.7 mV at ss 125 C, but 9.5 mV at fast_hot,
       where the 31-step trim covers only 3.3 sigma. With the full search the worst residual of
       20 samples is 1.83, 1.61, 1.56 and 2.49 mV at typical, sf_hot, slow_cold and fast_hot
       (means +0.28 to +0.48 mV). A longer pair or cross-coupled PMOS and a narrower tail gave
       7.5 to 12 mV at fast_hot and slowed typical by up to 0.25 ns. A copy of the matched stacks
       in place of the search-state capacitor centred the residual at every corner (means -0.15
       to +0.53 mV) but moved the calibrated code at typical by 4 codes, so it is not in the
       product (design notes 45).
     - offset_untrimmed (reported), residual_offset
   * - R14
     - Search delay had little room for extraction: 2.76 ns at ss, 1.08 V, 125 C on the
       schematic, and the latch took 0.70 to 0.97 ns to decide at slow_cold.
     - costs rows
     - Partly. The latch splits its outputs 0.68 to 0.83 ns after SAE at slow_cold with 10 and
       3 mV inputs (latch bench), clk to SAE is 1.57 and 1.53 ns at ss -40 and 125 C (race
       bench, schematic). Extraction adds about 0.5 ns at slow_cold, so the row stays open.
       With the replica's race copy loaded for the drawn sources' go pins (design notes 41),
       the schematic search delay is 2.81 ns at -40 C and 2.63 ns at 125 C (CI run on
       9a17403), above the 2.4 ns aimed at.
     - search_delay_cold, search_delay_hot
   * - S3
     - In a search the matched word's 16 stack-top devices add about 15 fF to the line, which
       calibration never sees, so the two inputs kick unequally: on the first-cut latch the
       threshold in a search sat 31 mV above the calibrated one at typical and 49 mV at
       fast_hot (offset bench; 0.5 mV with every column masked).
     - breaks the residual row
     - The reference gains 13 fF through a wide switch whenever cal is low (design notes 31 and
       34). Worst residual over 20 samples 2.07 to 3.75 mV at the five corners; the fast corners
       still miss by up to 0.75 mV, because the capacitor does not follow the stack-top channels.
     - residual_offset
   * - R15
     - At slow_cold sae first fires 143 ns after power-up, so an earlier calibration ends at
       code 0, yet cal_done rises as usual.
     - breaks rows
     - rst_n released at least 400 ns after power-up (datasheet section 6).
     - design notes 48

