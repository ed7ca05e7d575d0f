* ==========================================================================
* bl_driver.spice   write bit-line pairs of one column
* ==========================================================================
.subckt bl_driver blx blxb bly blyb data care vdd vss

* data complement
XN0 datab data vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ light
XP0 datab data vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u   $ light

* X pair, X = data and care
XN1 blxb data n1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.228p ad=0.408p ps=0.38u pd=3.08u      $ NAND drives its bit line directly; 2 x 0.6u effective pulls 20 fF down and wins against a 0.15u cell pull-up
XN2 n1 care vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.228p ps=3.08u pd=0.38u       $ lower device
XP1 blxb data vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u     $ NAND pull-up
XP2 blxb care vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u     $ NAND pull-up
XN3 blx blxb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ 16 access drains and 64 um of line
XP3 blx blxb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u      $ balanced

* Y pair, Y = not data and care
XN4 blyb datab n2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.228p ad=0.408p ps=0.38u pd=3.08u     $ as the X pair
XN5 n2 care vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.228p ps=3.08u pd=0.38u       $ lower device
XP4 blyb datab vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ NAND pull-up
XP5 blyb care vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u     $ NAND pull-up
XN6 bly blyb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ as the X pair
XP6 bly blyb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u      $ balanced

.ends bl_driver
