* ==========================================================================
* sense_latch.spice   trimmed PMOS StrongARM match-line sense latch
* ==========================================================================
* Sizes cite characterizer/record.json at typical (PMOS k' 74 uA/V2 and Vt
* 0.34 V at L = 0.5 um, 0.39 V at L = 0.13 um; cap_cmim 1.50 fF/um2).
.subckt sense_latch ml vref sae stb clk tg tgb trim0 trim1 trim2 trim3 trim4 cal vbp cmp flag vdd vss

* ==========================================================================
* calibration gate and local reference
* ==========================================================================
XTN ml  tg  ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ 0.5u sets its opening charge against XTD's and XTE's: ML and ref within 0.4 mV at SAE (offset deck, typical)
XTP ml  tgb ref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ PMOS half, nearly off at 0.3 V but kept for a ref above 0.4 V
XTD ml  tgb ml  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ half-size dummy takes back the NMOS charge left on the floating ML
XRR vref rs  vss rppd w=0.5u l=19.5u b=0                                                       $ about 10 kohm, so the 16 kicks stay local and settle in the low phase
XCBN clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ local clk complement for the reference switch
XCBP clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ balanced
XRS rs  clkb ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ ref floats while clk is high, as ML does; 3.6 kohm keeps 6 time constants in the low phase
XRD ref clk  ref vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ dummy on the clk edge; 0.25u (half of XRS) left ref 5.9 mV below ML at SAE, 0.4u leaves 0.4 mV
XTE ref tgb  ref vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ as XTD: ref now floats too and takes the other half of XTN's charge
XCR ref vss cap_cmim w=4.15u l=4.15u                                                           $ ref totals 31 fF as the word's ML does in an AC run, so the pair's kick at SAE is common mode

* ==========================================================================
* StrongARM, reset low while sae is low
* ==========================================================================
XNE saeb sae vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ local sae complement, one per latch
XPE saeb sae vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ balanced

XP0 tail saeb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u      $ tail switch, 3x the pair width so the pair sets the current
XP1 xm ml  tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ pair: 1 um2 for matching, 0.26 V overdrive at 10 uA in the record
XP2 xr ref tail vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ pair, reference side
XP3 outm outr xm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ cross-coupled PMOS, half the pair so regeneration is fast
XP4 outr outm xr vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ cross-coupled PMOS
XN1 outm outr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ cross-coupled NMOS, k' twice the PMOS's
XN2 outr outm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ cross-coupled NMOS

* reset
XN3 xm   saeb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ empties a few fF in the 2.5 ns low phase
XN4 xr   saeb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XN3
XN5 outm saeb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XN3
XN6 outr saeb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XN3

* ==========================================================================
* trim, 5 bits on the reference side
* ==========================================================================
* A trim unit adds current to the reference side, so a higher code makes a
* match decision easier. Each branch is a long mirror unit behind a cascode
* that is also its bit switch. An on cascode's gate sits at vcas, not at
* vss: with its gate at vss the branch node sat near 0.45 V, xr passed it
* early in the decision, the mirror left saturation and xr charged its gate
* capacitance, so a set bit slowed xr instead of speeding it. At vcas the
* branch node sits near 0.84 V, above xr until the latch has decided, and
* the mirror keeps 0.3 V of drain voltage. A vcas of 0.46 V left the mirror
* 0.2 V, and code 16 sat above code 15.
* The branches have no SAE switch: a switched branch node charges to vdd
* while open and dumps its charge into the integrating node at SAE, far above
* the trim's own. Their current flows into the reset devices between
* decisions instead.
XPVC vcas vbp  vdd  vdd sg13_lv_pmos w=0.6u l=2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u    $ 4 units, about 0.75 uA into the diode
XNVC vcas vcas vss  vss sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ diode in weak inversion: vcas about 0.37 V at typical, branch nodes near 0.84 V
XCVC vcas vss cap_cmim w=3u l=3u                                                             $ 13.5 fF holds vcas while xm and xr kick the cascode gates; about 45 kohm of diode by hand, 0.6 ns to settle

XNI0 tb0  trim0 vcas vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bit complements, low level vcas
XPI0 tb0  trim0 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI1 tb1  trim1 vcas vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI1 tb1  trim1 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI2 tb2  trim2 vcas vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI2 tb2  trim2 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI3 tb3  trim3 vcas vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI3 tb3  trim3 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI4 tb4  trim4 vcas vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI4 tb4  trim4 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNIC calb cal   vcas vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPIC calb cal   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* binary sources, unit W = 0.15u L = 2u is about 0.19 uA against the 4u/1u
* diode at 10 uA. L = 3u gave a 1.3 mV LSB at typical, short of the range.
XPM0 s0 vbp vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ 1 unit
XPM1 s1 vbp vdd vdd sg13_lv_pmos w=0.3u l=2u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u        $ 2 units as 2 fingers of the unit
XPM2 s2 vbp vdd vdd sg13_lv_pmos w=0.6u l=2u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u        $ 4 units
XPM3 s3 vbp vdd vdd sg13_lv_pmos w=1.2u l=2u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u        $ 8 units
XPM4 s4 vbp vdd vdd sg13_lv_pmos w=2.4u l=2u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u       $ 16 units

* Every branch reaches xr through its cascode switch, one 0.15u finger per
* unit so that every unit runs at the same current density. With one 0.3u
* cascode for the 16-unit bit, that branch node rose to 1.04 V, its mirror
* left saturation and code 16 sat 4.5 mV above code 15.
XQC0 xr tb0 s0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ cascode switches, gate at vcas when the bit is set
XQC1 xr tb1 s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XQC2 xr tb2 s2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XQC3 xr tb3 s3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XQC4 xr tb4 s4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u      $ 3 uA, the 16-unit bit; 5.9 uA at code 31

* ==========================================================================
* mid-code and half-unit branches on the match-line side
* ==========================================================================
* The half unit is on only while cal is high, with the sign that centres
* the residual after the search (checked by the offset bench).
XPMM sm vbp vdd vdd sg13_lv_pmos w=2.4u l=2u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u       $ 16 units, mid-code
XPH0 hm vbp vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.0285p ps=0.98u pd=0.38u      $ half unit as two units in series
XPH1 sh vbp hm  vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.0285p ad=0.051p ps=0.38u pd=0.98u      $ upper device of the half unit
XQCM xm vcas sm vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u     $ cascode, always on, one finger a unit as XQC4
XQCH xm calb sh vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ cascode switch, cal only
XQD  xm vdd vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=14 as=0.444p ad=0.399p ps=8.32u pd=7.42u     $ dummy: xm carries 31 cascode fingers as xr does

* ==========================================================================
* output buffers and hold stage, cmp = 1 when ml was above ref
* ==========================================================================
* outm and outr see only two equal inverters. The hold and flag devices
* once loaded them directly, and their Miller charge depended on the held
* state, which gave 11 mV of offset with ideal inputs.
XIMN omb outm vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ weak NMOS raises the trip (by hand near 0.65 V) above the
XIMP omb outm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ common level that both outputs pass before they split
XIRN orb outr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ as XIMN
XIRP orb outr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ as XIMP
XDRN dec orb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ match decision, high when outr wins, for the flag stage
XDRP dec orb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDMN dmm omb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ dummy, loads omb as XDRN/XDRP load orb
XDMP dmm omb  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

XPHS h  orb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ set, k'W about three times the keeper NMOS's that it overrides (record)
XPHR hb omb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ reset
XNK0 h  hb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ keeper pair
XPK0 h  hb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNK1 hb h  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPK1 hb h  vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNC cmp hb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ drives the kit inverter at the bridge
XPC cmp hb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ balanced

* ==========================================================================
* flag stage
* ==========================================================================
* Cleared while clk is high and sae is still low (the start of every cycle)
* and whenever cal is high. Set only by a match decision with the search
* strobe high, so a refused search leaves it clear.
XNF0 fb stb  fs  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.095p ad=0.17p ps=0.38u pd=1.68u      $ set stack, search strobe
XNF1 fs dec  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.095p ps=1.68u pd=0.38u      $ set stack, match decision
XNF2 f  cal  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ clear during calibration
XNF3 f  clk  fc  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.095p ad=0.17p ps=0.38u pd=1.68u      $ clear stack, clk high
XNF4 fc saeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.095p ps=1.68u pd=0.38u      $ clear stack, sae low
XNK2 f  fb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ keeper pair
XPK2 f  fb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNK3 fb f  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPK3 fb f  vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNFO flag fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ 20 fF flag load in 50 ps
XPFO flag fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ balanced

.ends sense_latch
