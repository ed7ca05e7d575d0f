* ==========================================================================
* search_gate.spice   search acceptance, strobes and calibration gating
* ==========================================================================
.subckt search_gate clk se we cal_done cal sae stb race raceb rstb wstb pre tg tgb vdd vss

* clock and input complements
XN0 clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ drives four latch gates and one NOR
XP0 clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ balanced
XN1 web we vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ light
XP1 web we vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u       $ light
XN2 calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ light
XP2 calb cal vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u     $ light

* accept: se and not we and cal_done
XN3 accdb se a1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.38u pd=1.88u       $ NAND3, not timing critical (a half cycle to settle)
XN4 a1 web a2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.114p ps=0.38u pd=0.38u         $ middle of the stack
XN5 a2 cal_done vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.38u   $ foot of the stack
XP3 accdb se vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ NAND pull-up
XP4 accdb web vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u     $ NAND pull-up
XP5 accdb cal_done vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ NAND pull-up

* accept latch, transparent while clk is low
XN6 accdb clkb la vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ input gate, minimum
XP6 accdb clk la vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ input gate, minimum
XN7 acc la vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ drives the strobe NAND and the replica NOR
XP7 acc la vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ balanced
XN8 lf acc vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ keeper, weak
XP8 lf acc vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ keeper, weak
XN9 lf clk la vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ keeper gate, closed while clk is low
XP9 lf clkb la vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ keeper gate

* write latch, transparent while clk is low
XN10 web clkb lw vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ input gate, minimum
XP10 web clk lw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ input gate, minimum
XN11 wel lw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ drives one NAND
XP11 wel lw vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ balanced
XN12 lwf wel vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ keeper, weak
XP12 lwf wel vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ keeper, weak
XN13 lwf clk lw vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ keeper gate
XP13 lwf clkb lw vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ keeper gate

* search strobe, clk and accepted
XN14 stbb clk s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=0.38u pd=2.68u         $ on the key-edge path: sized for a 50 ps fall
XN15 s1 acc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=0.38u           $ lower device, settled before the edge
XP14 stbb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ NAND pull-up
XP15 stbb acc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ NAND pull-up
XN16 stb stbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ 16 SL drivers, 16 flag stages and 100 um of line, about 70 fF
XP16 stb stbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         $ balanced

* word race, stopped at the sense instant
XN17 race stbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ NOR of strobe complement and sae
XN18 race sae vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ NOR input
XP17 r1 stbb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=0.57p ps=6.68u pd=0.38u          $ series pull-up into 16 steering gates and wire, about 50 fF
XP18 race sae r1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.57p ad=1.02p ps=0.38u pd=6.68u          $ series pull-up
XN19 raceb race vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 16 sink switch gates
XP19 raceb race vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ balanced

* replica race, clk and (accepted or cal)
XN20 x1 acc vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ NOR of acc and cal, settled before the edge
XN21 x1 cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ NOR input
XP20 x2 acc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.38u       $ series pull-up
XP21 x1 cal x2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.38u pd=1.88u        $ series pull-up
XN22 rstb clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ NOR of clk complement and x1, into the dummy SL driver
XN23 rstb x1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ NOR input
XP22 x3 x1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.285p ps=3.68u pd=0.38u         $ series pull-up, as fast as the strobe path
XP23 rstb clkb x3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.285p ad=0.51p ps=0.38u pd=3.68u      $ series pull-up

* write strobe, clk and latched we
XN24 wstbb clk w1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ad=0.204p ps=0.38u pd=1.88u     $ NAND
XN25 w1 wel vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.114p ps=1.88u pd=0.38u       $ lower device
XP24 wstbb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ NAND pull-up
XP25 wstbb wel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ NAND pull-up
XN26 wstb wstbb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 16 word-line decoders and wire
XP26 wstb wstbb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ balanced

* word precharge, off while searching or calibrating
XN27 pre stb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ NOR of stb and cal into 16 precharge gates
XN28 pre cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ NOR input
XP27 p1 cal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=0.38u           $ series pull-up, cal side settled first
XP28 pre stb p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.38p ad=0.68p ps=0.38u pd=4.68u           $ series pull-up

* cal gate, cal and clk low
XN29 tg calb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ NOR of cal complement and clk
XN30 tg clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ NOR input; opens the gates at the rising edge
XP29 t1 calb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.285p ps=3.68u pd=0.38u       $ series pull-up into 16 gates
XP30 tg clk t1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.285p ad=0.51p ps=0.38u pd=3.68u         $ series pull-up
XN31 tgb tg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ complement for the PMOS halves
XP31 tgb tg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ balanced

.ends search_gate
