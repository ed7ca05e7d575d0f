* ==========================================================================
* sl_driver.spice   search-line pair driver for one column
* ==========================================================================
.subckt sl_driver sl slb key care stb vdd vss

* key complement
XN0 keyb key vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ light load on the key pin
XP0 keyb key vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u     $ balanced edges

* NAND3 of key, care and strobe
XN1 nsl stb n1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.272p ps=0.38u pd=2.28u       $ three in series, 0.8u each for a 100 ps fall into the output inverter
XN2 n1 care n2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.152p ps=0.38u pd=0.38u       $ middle of the stack
XN3 n2 key vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.152p ps=2.28u pd=0.38u       $ key last, it settles first
XP1 nsl stb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ strobe falls last, so this device sets the SL fall
XP2 nsl care vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ as above
XP3 nsl key vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      $ as above

* NAND3 of key complement, care and strobe
XN4 nslb stb n3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.272p ps=0.38u pd=2.28u      $ mirror of the SL side
XN5 n3 care n4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.152p ps=0.38u pd=0.38u       $ middle of the stack
XN6 n4 keyb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.152p ps=2.28u pd=0.38u      $ key complement last
XP4 nslb stb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ mirror of the SL side
XP5 nslb care vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ mirror of the SL side
XP6 nslb keyb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ mirror of the SL side

* line drivers
XN7 sl nsl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ 25 fF line in under 150 ps
XP7 sl nsl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ rise matched to the fall
XN8 slb nslb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as the SL driver
XP8 slb nslb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ as the SL driver

.ends sl_driver
