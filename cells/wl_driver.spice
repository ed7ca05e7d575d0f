* ==========================================================================
* wl_driver.spice   word-line decoder and driver
* ==========================================================================
.subckt wl_driver wl a0 a1 a2 a3 wstb vdd vss

* NAND5 of four address literals and the write strobe
XN0 wlb wstb n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=0.38u pd=2.68u      $ strobe on top, it arrives last; five in series at 1u each
XN1 n1 a0 n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=0.38u pd=0.38u         $ stack
XN2 n2 a1 n3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=0.38u pd=0.38u         $ stack
XN3 n3 a2 n4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=0.38u pd=0.38u         $ stack
XN4 n4 a3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=0.38u        $ foot
XP0 wlb wstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ pull-up; it ends the write, so it is the widest
XP1 wlb a0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ pull-up
XP2 wlb a1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ pull-up
XP3 wlb a2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ pull-up
XP4 wlb a3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ pull-up

* word-line driver
XN5 wl wlb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 64 access gates and 50 um of line, about 30 fF; fast fall ends the write before the data hold runs out
XP5 wl wlb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ balanced

.ends wl_driver
