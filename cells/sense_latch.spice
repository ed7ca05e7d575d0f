* ==========================================================================
* sense_latch.spice   trimmed PMOS StrongARM match-line sense latch
* ==========================================================================
* Sizes cite characterizer/record.json at typical (PMOS k' 74 uA/V2 and Vt
* 0.34 V at L = 0.5 um, 0.39 V at L = 0.13 um; cap_cmim 1.50 fF/um2).
.subckt sense_latch ml vref sae stb clk tg tgb trim0 trim1 trim2 trim3 trim4 cal vbp cmp flag vdd vss

* ==========================================================================
* calibration gate and local reference
* ==========================================================================
XTN ml  tg  ref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ 0.5u sets its opening charge against XTD's: ML floats within 0.3 mV of ref
XTP ml  tgb ref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ PMOS half, nearly off at 0.3 V but kept for a ref above 0.4 V
XTD ml  tgb ml  vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ half-size dummy takes back the NMOS charge left on the floating ML
XRR vref ref vss rppd w=0.5u l=19.5u b=0                                                       $ about 10 kohm, so the 16 kicks stay local and settle in the low phase
XCR ref vss cap_cmim w=4.15u l=4.15u                                                           $ ref totals 31 fF as the word's ML does in an AC run; each fF of difference is 2.4 mV of kick offset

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
* match decision easier. The branches have no sae switch: a switched branch
* node charges to vdd while open and dumps its charge into the integrating
* node at sae, far above the trim's own. Their 12 uA a latch flows into the
* reset devices between decisions instead.
XNI0 tb0  trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ bit complements, minimum
XPI0 tb0  trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI1 tb1  trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI1 tb1  trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI2 tb2  trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI2 tb2  trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI3 tb3  trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI3 tb3  trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNI4 tb4  trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI4 tb4  trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNIC calb cal   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPIC calb cal   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* binary sources, unit W = 0.15u L = 3u is 0.125 uA against the 4u/1u diode at
* 10 uA. A 1u unit (0.375 uA) gave a 5.6 mV LSB at typical, so L is tripled.
XPM0 s0 vbp vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ 1 unit
XPM1 s1 vbp vdd vdd sg13_lv_pmos w=0.3u l=3u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u        $ 2 units as 2 fingers of the unit
XPM2 s2 vbp vdd vdd sg13_lv_pmos w=0.6u l=3u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u        $ 4 units
XPM3 s3 vbp vdd vdd sg13_lv_pmos w=1.2u l=3u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u        $ 8 units
XPM4 s4 vbp vdd vdd sg13_lv_pmos w=2.4u l=3u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u       $ 16 units

* Every branch reaches xr through a cascode that is also its bit switch, so
* xr sees one cascode drain per bit whatever the code. A bare switched branch
* added its node's capacitance to xr, and a cascode behind a separate switch
* left its source floating low when off, so xr charged it at sae.
XQC0 xr tb0 s0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u      $ cascode switches, gate low when the bit is set
XQC1 xr tb1 s1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQC2 xr tb2 s2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQC3 xr tb3 s3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQC4 xr tb4 s4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ 2 uA at full code

* ==========================================================================
* mid-code and half-unit branches on the match-line side
* ==========================================================================
* The half unit is on only while cal is high, with the sign that centres
* the residual after the search (checked by the offset bench).
XPMM sm vbp vdd vdd sg13_lv_pmos w=2.4u l=3u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u       $ 16 units, mid-code
XPH0 hm vbp vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 as=0.051p ad=0.0285p ps=0.98u pd=0.38u      $ half unit as two units in series
XPH1 sh vbp hm  vdd sg13_lv_pmos w=0.15u l=3u ng=1 as=0.0285p ad=0.051p ps=0.38u pd=0.98u      $ upper device of the half unit
XQCM xm vss sm  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ cascode, always on, as XQC4
XQCH xm calb sh vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ cascode switch, cal only
XQD0 xm vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ dummies, as a bit that is off
XQD1 xm vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQD2 xm vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ==========================================================================
* hold stage, cmp = 1 when ml was above ref
* ==========================================================================
* The set devices must not act on the common-mode rise of outm and outr near
* Vt before regeneration, so they are small against the keepers.
XNHS hb outr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ set, full swing outr only
XNHR h  outm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ reset, full swing outm only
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
XNF1 fs outr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.095p ps=1.68u pd=0.38u      $ set stack, decision; loads outr as XNLD loads outm
XNLD vss outm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ dummy gate, balances the decision nodes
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
