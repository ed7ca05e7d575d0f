* ==========================================================================
* bias_mirror.spice   bias diode and filtered VBP line
* ==========================================================================
.subckt bias_mirror ibias vbp vdd vss

* diode
XP0 ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ unit mirror device, 10 uA; L = 1u for matching to the race and trim sources

* VBP filter
XR0 ibias vbp vss rppd w=0.5u l=10u b=0                                                     $ about 6 kohm with the decap gives tau near 6 ns, so a source kick settles before the next search
XC0 vbp vdd cap_cmim w=26u l=26u                                                             $ 1 pF to vdd; VBP holds its Vsg when vdd moves
XC1 ibias vdd cap_cmim w=10u l=10u                                                           $ 150 fF keeps the diode node quiet against the bench's current source

.ends bias_mirror
