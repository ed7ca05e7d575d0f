* ==========================================================================
* bias_mirror.spice   bias diode, race-source and trim bias lines
* ==========================================================================
.subckt bias_mirror ibias vbp vbpt vdd vss

* diode
XP0 ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ unit mirror device, 10 uA; L = 1u for matching to the race sources
XC1 ibias vdd cap_cmim w=26u l=26u                                                       $ 1 pF holds the shared node while either line is kicked

* race-source line, 17 sources and the replica's detector
* Both lines share the diode, whose 1/gm is 11 to 16 kohm at 10 uA. With
* about 4.4 pF of gates and decoupling on the two lines, their common settling
* time constant is 50 to 70 ns, so kicks are kept small rather than settled.
XR0 ibias vbp  vss rppd w=0.5u l=3u b=0                                                  $ 1.6 kohm: with 1.5 pF on the line, equalizes with the diode node in 2.4 ns
XC0 vbp   vdd cap_cmim w=15u l=15u                                                       $ 0.34 pF to vdd, so VBP holds its Vsg when vdd moves

* trim line, 16 latches' trim mirrors and cascode bias
XR1 ibias vbpt vss rppd w=0.5u l=1.6u b=0                                                $ 0.9 kohm against 1.85 pF of trim gates, 1.7 ns

.ends bias_mirror
