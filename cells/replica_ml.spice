* ==========================================================================
* replica_ml.spice   replica match line and sense-enable timer
* ==========================================================================
.subckt replica_ml rstb sae vbp vdd vss

* ==========================================================================
* race start and search-line timing
* ==========================================================================
* Quarter-scale copies of the search gate's word-race NOR with its inverter
* and of its strobe buffer, each with a quarter of its load. The replica's ML
* switch turns on with the words' switches, and its search line rises with
* theirs, so the step that the search-line edge couples onto the line lands
* at the same point of the race. Resize these with the search gate.
XNR0 rsb  rstb vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ strobe complement, also the precharge
XPR0 rsb  rstb vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ balanced
XNR1 rgo  rsb  vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u  pd=1.18u   $ NOR of strobe complement and sae, a quarter of the word's
XNR2 rgo  sae  vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u  pd=1.18u   $ stops the race at the sense instant
XPR1 r1   rsb  vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.143p ps=2.18u  pd=0.38u   $ series pull-up, a quarter of the word's
XPR2 rgo  sae  r1  vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.143p ad=0.255p ps=0.38u  pd=2.18u   $ series pull-up
XNR3 rgob rgo  vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u  pd=1.18u   $ complement, a quarter of the word's
XPR3 rgob rgo  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ balanced
XNQ  stq  rsb  vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u   $ strobe buffer, a quarter of the word's
XPQ  stq  rsb  vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ balanced

* race-line load of three more sources
XDG0 vdd  rgo  vdd vdd sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u   $ three local inverters' PMOS gates
XDG1 vss  rgo  vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u   $ and NMOS gates
XCG0 rgo  vss  cparasitic c=12f                                                                     $ a quarter of the race wire, and 8 fF so that the replica follows words whose drawn sources carry 4.75 fF on each go pin (race bench at slow_cold on cab3fb5)
XCG1 rgob vss  cparasitic c=4f                                                                      $ a quarter of the raceb wire

* strobe load
XCQ  stq  vss  cparasitic c=17f                                                                     $ a quarter of 16 SL drivers, 16 flag stages and the wire, less the dummy driver

* ==========================================================================
* replica line
* ==========================================================================
* dummy search-line driver
Xdrv slr slb_unused vdd vdd stq vdd vss sl_driver
XCS slr vss cparasitic c=13f                                                                       $ SL wire of a real column (64 um); the 16 compare gates on it are the dummy cells below
XCU slb_unused vss cparasitic c=13f                                                                $ the idle SLB wire, so both drivers see their real loads

* dummy cells, key 1 against stored 1 in every column
* X = 1 and Y = 0 are forced through the access devices (WL tied high). The SL stack then sees the
* search line rise with Y = 0, and the SLB stack leaks with X = 1, the matched word's worst state.
Xc0  rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc1  rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc2  rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc3  rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc4  rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc5  rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc6  rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc7  rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc8  rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc9  rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc10 rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc11 rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc12 rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc13 rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc14 rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell
Xc15 rml slr vss vdd vss vss vdd vdd vdd vss tcam_cell

* race source and line load
Xsrc rml vbp rgo rgob rsb vdd vss ml_source
XCW rml vss cparasitic c=11f                                                                       $ word ML wire (10 fF) plus 10%
XPL vss rml vss vdd sg13_lv_pmos w=2u l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ the latch's input pair gate, 4.5 fF with XNL as on a word ML
XNL rml vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ the latch's cal gate junctions

* ==========================================================================
* detector, replica line against a fixed fraction of vdd
* ==========================================================================
* A PMOS pair compares the line with vr, so the trip does not follow the
* NMOS threshold. vr sits above the 0.2 to 0.25 V step that the search-line
* edge couples onto the line. It is a fraction of vdd: the detector is
* slowest at 1.08 V, where a lower trip makes up for it.
XRT  vdd  vr   vss rppd w=0.5u l=183u b=0                                                          $ 94 kohm; 10 uA at 1.2 V
XRR  vr   vss  vss rppd w=0.5u l=46u  b=0                                                          $ 24 kohm: vr = 0.20 vdd, 0.24 V at 1.2 V
XCR  vr   vss  cap_cmim w=9u l=9u                                                                  $ 120 fF holds vr against the pair's gate kick

XPT0 ct   vbp  vdd vdd sg13_lv_pmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ tail, two diode units, 20 uA
XPT1 ct   vbp  vdd vdd sg13_lv_pmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ second tail unit, 20 uA in all
XPA  dml  rml  ct  ct  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ pair in its own well: 4u keeps the tail out of triode at ss 1.08 V -40 C
XPB  cout vr   ct  ct  sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ as XPA, the reference side
XNA  dml  dml  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ mirror load, sinks the 30 uA at sf 125 C
XNB  cout dml  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ as XNA

* ==========================================================================
* sense-enable tree into 16 latches
* ==========================================================================
* cout rises only to the tail node, 0.7 V at fast_hot, so the first stage is
* skewed to trip low.
XN5 n1   cout vss vss sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u      $ strong pull-down, trip near 0.4 V
XP5 n1   cout vdd vdd sg13_lv_pmos w=0.15u l=0.3u  ng=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u      $ weak pull-up, resets in the low phase
XN8 n2   n1   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u      $ restores the skewed edge
XP8 n2   n1   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u      $ balanced
XN6 saeb n2   vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u      $ fan-out about 3
XP6 saeb n2   vdd vdd sg13_lv_pmos w=3u    l=0.13u ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u      $ balanced
XN7 sae  saeb vss vss sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u      $ 16 latches, the line and two NOR inputs, about 100 fF
XP7 sae  saeb vdd vdd sg13_lv_pmos w=8u    l=0.13u ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u     $ balanced

.ends replica_ml
