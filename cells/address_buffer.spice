* ==========================================================================
* address_buffer.spice   true and complement of one write address bit
* ==========================================================================
.subckt address_buffer at ab a vdd vss

XN0 ab a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ eight decoder gates and 40 um of line
XP0 ab a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ balanced
XN1 at ab vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ as the complement
XP1 at ab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ balanced

.ends address_buffer
