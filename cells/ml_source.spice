* ==========================================================================
* ml_source.spice   steered match-line race source
* ==========================================================================
.subckt ml_source ml vbp go gob pre vdd vss

* mirror, two diode units
XP0 src  vbp  vdd vdd sg13_lv_pmos w=3u    l=1u    ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u  $ unit as the bias diode
XP1 src  vbp  vdd vdd sg13_lv_pmos w=3u    l=1u    ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u  $ second unit, 2 x 7.5 uA = 15 uA

* steering, PMOS switches in a well tied to src
* Each switch passes 15 uA with its gate at vss, so src sits one Vsg above
* vss in every state. The well at src removes the body effect, which left the
* mirror under Vdsat + 0.1 V at ss 1.08 V 125 C.
XP2 ml   mlg  src src sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ src near 0.65 V at 15 uA, ss 125 C
XP3 sink go   src src sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ as the ML switch: src moves under 0.1 V between states
XP4 sink skg  src src sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ as the ML switch, carries the current alone at race start

* local switch drive
* The ML switch takes the complement of go from a local inverter, one stage
* ahead of gob, so gob is left unconnected. go opens the sink switch before
* the ML switch conducts; XP4 holds the sink path until the ML switch is on.
XN6 mlg  go   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ fast fall: pulls the 2u gate down in about 30 ps
XP6 mlg  go   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow rise: the ML switch opens after the sink switch closes
XN7 skg  mlg  vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ closes XP4 as soon as the ML switch opens
XP7 skg  mlg  vdd vdd sg13_lv_pmos w=0.15u l=0.3u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak: opens XP4 only after the ML switch conducts

* dummy sink
XN2 sink sink vss vss sg13_lv_nmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ diode at 0.45 to 0.52 V, the ML level at the sense instant

* src hold
XCS src  vss  cap_cmim w=4.5u l=4.5u                                                              $ 30 fF: src moves under 60 mV through the switch edges

* precharge
XN3 ml   pre  vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ empties 50 fF from 0.6 V in under 100 ps

.ends ml_source
