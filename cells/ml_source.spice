* ==========================================================================
* ml_source.spice   steered match-line race source
* ==========================================================================
.subckt ml_source ml vbp go gob pre vdd vss

* mirror, two diode units
XP0 src vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ unit as the bias diode
XP1 src vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ second unit, 2 x 10 uA = 20 uA

* steering
XN0 ml go src vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ NMOS: ML runs 0 to 0.5 V, where a PMOS switch body-biased to vdd starves the mirror of headroom
XN1 sink gob src vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ same as the ML switch, so src sits at one level in both states

* dummy sink
XN2 sink sink vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ diode near 0.5 V at 20 uA, close to the ML level at the sense instant

* precharge
XN3 ml pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ empties 40 fF from 0.6 V in well under 100 ps

.ends ml_source
