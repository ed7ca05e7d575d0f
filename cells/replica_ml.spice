* ==========================================================================
* replica_ml.spice   replica match line and sense-enable timer
* ==========================================================================
.subckt replica_ml rstb sae vbp vdd vss

* dummy search-line driver
Xdrv slr slb_unused vdd vdd rstb vdd vss sl_driver
XCS slr vss cparasitic c=13f                                                                 $ SL wire of a real column (64 um); the 16 compare gates on it are the dummy cells below
XCU slb_unused vss cparasitic c=13f                                                          $ the idle SLB wire, so both drivers see their real loads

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
Xsrc rml vbp rgo rgob slrb vdd vss ml_source
XCW rml vss cparasitic c=11f                                                                 $ word ML wire (10 fF) plus 10%, so the replica is the slowest matched word
XNL rml vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ stands for the sense latch's cal gate and input on a word ML

* race gating, stopped at the sense instant
XN0 slrb slr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ precharge release, as fast as the word's
XP0 slrb slr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ balanced
XN1 rgob slr g0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.38u pd=1.88u   $ NAND of race and sense-enable complement
XN2 g0 saeb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.38u   $ lower NAND device
XP1 rgob slr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ NAND pull-up
XP2 rgob saeb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ NAND pull-up
XN3 rgo rgob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ steering switch gate, light load
XP3 rgo rgob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ balanced

* detector, skewed to trip near 0.45 V
XN4 det rml vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ strong pull-down against a weak long pull-up moves the trip point down towards Vt plus 0.1 V
XP4 det rml vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ weak pull-up

* sense-enable tree into 16 latches
XN5 sap det vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ restores the slow detector edge
XP5 sap det vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ balanced
XN6 saeb sap vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ fan-out about 4
XP6 saeb sap vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ balanced
XN7 sae saeb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 16 latches and 100 um of line, about 120 fF
XP7 sae saeb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    $ balanced

.ends replica_ml
