* ==========================================================================
* sense_latch.spice   trimmed PMOS StrongARM match-line sense latch
* ==========================================================================
.subckt sense_latch ml vref sae stb clk tg tgb trim0 trim1 trim2 trim3 trim4 cal vbp cmp flag vdd vss

* ==========================================================================
* calibration gate and local reference
* ==========================================================================
* Both inputs float from the rising edge of sae until it has fallen and the
* pair is back in its reset state, so the kick at sae is undone and only a
* small residue is restored. ref follows rs, and the line follows rm in
* calibration, right up to sae, so a new trim code settles before it is
* judged. XRC opens with XTS and hands ref the same switch charge that XTS
* hands the line, so calibration and search see one offset. In a search a
* matched line also carries the channels of its 16 stack-top devices, so
* XSS adds XCS to ref whenever cal is low. tg and tgb are not used.

* line to rm while cal is high and sae is low
XCN1  calr  sae   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ sae input weaker than XGN1's, so calr falls after rse
XCN2  calr  saed  vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ reconnect only after the unkick
XCN3  calr  calb  vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ clears calr whenever cal is low
XCP1  cg1   calb  vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ pull-up stack, settled a half cycle ahead
XCP2  cg2   saed  cg1   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ pull-up stack
XCP3  calr  sae   cg2   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ pull-up stack
XTS   ml    calr  rm    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ cal restore of the line; opens with XRC, its twin on ref
XRM   vref  rm    vss   rppd w=0.5u l=11.5u b=0                                                       $ same resistor as XRR, so ml and ref see one restore network

* ref to rs while sae is low
XGN1  rse   sae   vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ fast: rse must fall before the tail rises
XGN2  rse   saed  vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ as XGN1
XGP1  rg    saed  vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ pull-up stack, no race with the fast pull-down
XGP2  rse   sae   rg    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ pull-up stack
XGDN  saed  saeb  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ slow on purpose: saed falls after the unkick
XGDP  saed  saeb  vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ balanced against XGDN
XGIN  rseb  rse   vss   vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u    $ fast rseb edge, so XRD cancels XRS alike across corners
XGIP  rseb  rse   vdd   vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ balanced
XRR   vref  rs    vss   rppd w=0.5u l=11.5u b=0                                                        $ about 5.8 kohm: 0.34 uA a unit gives a 2.0 mV LSB
XRS   rs    rse   ref   vss  sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u     $ wide: ref and XCS settle through XRR in the low phase at slow_cold
XRD   ref   rseb  ref   vss  sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u   $ dummy; takes back XRS's switch charge, mid-code at every corner
XRC   ref   calr  rs    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ copy of XTS: gives ref the charge that XTS gives ml in cal
XCR   ref   vss   cap_cmim w=3.9u l=3.9u                                                               $ 23 fF: with XRS and XRD, ref totals the 27 fF idle word line
XSS   ref   calb  rx    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u       $ wide: XCS must follow ref within the kick
XCS   rx    vss   cap_cmim w=2.9u l=2.9u                                                               $ 13 fF: with XSS's channel, a matched line's 19.3 fF in a search
XSR   rx    cal   rs    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ holds XCS at rs during calibration

* ==========================================================================
* StrongARM, reset while sae is low
* ==========================================================================
XNE   saeb  sae   vss   vss  sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u    $ tail driver, sized down with XP0
XPE   saeb  sae   vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ balanced against XNE
XP0   tail  saeb  vdd   vdd  sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u        $ switch, 1.5 times the pair's W/L
XNT   tail  saeb  vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ tail to ground in reset: the pair leaves and regains one state
XP1   xm    ml    tail  vdd  sg13_lv_pmos w=4u l=0.25u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u      $ 1 um2: offset within the trim range, half the tail charge of 2 um2
XP2   xr    ref   tail  vdd  sg13_lv_pmos w=4u l=0.25u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u      $ pair, reference side
XP3   outm  outr  xm    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ cross-coupled PMOS
XP4   outr  outm  xr    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ cross-coupled PMOS
XN1   outm  outr  vss   vss  sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ L = 0.3u: lower Vt than 0.13u, faster at slow_cold
XN2   outr  outm  vss   vss  sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ cross-coupled NMOS
XN3   xm    saeb  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ reset
XN4   xr    saeb  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XN3
XN5   outm  saeb  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XN3
XN6   outr  saeb  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XN3

* ==========================================================================
* trim, a current DAC into the restore resistor of ref
* ==========================================================================
* rs = vref + (16 - code + half) x 0.34 uA x XRR, one LSB about 2.0 mV at
* every corner and independent of the latch's gm. Every source and sink
* conducts in both states, so code changes do not disturb vbp, and vref
* carries no net current at any code.

* bit complements
XNI0  tb0   trim0 vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum: drives one 0.3u steering gate
XPI0  tb0   trim0 vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ balanced
XNI1  tb1   trim1 vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XNI0
XPI1  tb1   trim1 vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XPI0
XNI2  tb2   trim2 vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XNI0
XPI2  tb2   trim2 vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XPI0
XNI3  tb3   trim3 vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XNI0
XPI3  tb3   trim3 vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XPI0
XNI4  tb4   trim4 vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XNI0
XPI4  tb4   trim4 vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XPI0
XNIC  calb  cal   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XNI0
XPIC  calb  cal   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XPI0

* binary sources, clear bits into rs and set bits into vref
XPM0  d0    vbp   vdd   vdd  sg13_lv_pmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u      $ unit 0.2u/2u, 0.34 uA against the 4u/1u diode
XPM1  d1    vbp   vdd   vdd  sg13_lv_pmos w=0.4u l=2u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u        $ 2 units as 2 fingers
XPM2  d2    vbp   vdd   vdd  sg13_lv_pmos w=0.8u l=2u ng=4 as=0.212p ad=0.152p ps=3.32u pd=2.32u        $ 4 units
XPM3  d3    vbp   vdd   vdd  sg13_lv_pmos w=1.6u l=2u ng=8 as=0.364p ad=0.304p ps=5.64u pd=4.64u        $ 8 units
XPM4  d4    vbp   vdd   vdd  sg13_lv_pmos w=3.2u l=2u ng=16 as=0.668p ad=0.608p ps=10.28u pd=9.28u    $ 16 units as 16 fingers
XPMH  dh    vbp   vdd   vdd  sg13_lv_pmos w=0.2u l=4u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u      $ half unit, on rs only while cal is high
XST0  rs    tb0   d0    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ NMOS steering: the drains sit near 0.3 V
XSD0  vref  trim0 d0    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XST0
XST1  rs    tb1   d1    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XST0
XSD1  vref  trim1 d1    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XST0
XST2  rs    tb2   d2    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XST0
XSD2  vref  trim2 d2    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XST0
XST3  rs    tb3   d3    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XST0
XSD3  vref  trim3 d3    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XST0
XST4  rs    tb4   d4    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XST0
XSD4  vref  trim4 d4    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XST0
XSTH  rs    cal   dh    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XST0
XSDH  vref  calb  dh    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ as XST0

* return sinks
XPF   nb    vbp   vdd   vdd  sg13_lv_pmos w=0.4u l=2u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u        $ 2 units set the sinks
XNB   nb    nb    vss   vss  sg13_lv_nmos w=0.6u l=1u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u        $ diode, 2 NMOS units
XNR   rs    nb    vss   vss  sg13_lv_nmos w=4.5u l=1u ng=15 as=0.9p ad=0.9p ps=10.8u pd=10.8u         $ 15 units: rs sits at vref at code 16 in a search
XNV   vref  nb    vss   vss  sg13_lv_nmos w=4.8u l=1u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u   $ 16.5 units with XNH: vref gets no net current
XNH   vref  nb    vss   vss  sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ half unit, balances XPMH on vref

* ==========================================================================
* output inverters and hold stage, cmp = 1 when ml was above ref
* ==========================================================================
XIMN  omb   outm  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ weak NMOS raises the trip near 0.65 V
XIMP  omb   outm  vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u    $ above the common level of outm and outr
XIRN  orb   outr  vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XIMN
XIRP  orb   outr  vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u    $ as XIMP
XPHS  h     orb   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ set, three times the keeper NMOS
XPHR  hb    omb   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ reset
XNK0  h     hb    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ keeper, weak so that XPHS and XPHR win
XPK0  h     hb    vdd   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ keeper
XNK1  hb    h     vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ keeper
XPK1  hb    h     vdd   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ keeper
XNC   cmp   hb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ drives the kit inverter at the bridge
XPC   cmp   hb    vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ balanced against XNC

* ==========================================================================
* flag stage
* ==========================================================================
* Cleared while clk is high and sae is low, and while cal is high. Set
* only by a match decision with the search strobe high.

XSBN  stbb  stb   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ light: one set-stack gate
XSBP  stbb  stb   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ balanced
XFS1  fs    stbb  vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u        $ set stack into the 20 fF flag load
XFS2  flag  orb   fs    vdd  sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u        $ set by a match decision
XFSD  vdd   omb   vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u        $ dummy, loads omb as XFS2 loads orb
XFC1  flag  clk   fc    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ clear stack, clk high
XFC2  fc    saeb  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ clear stack, sae low
XFC3  flag  cal   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ clear during calibration
XFKN  fk    flag  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum, drives the keeper
XFKP  fk    flag  vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     $ balanced
XFHN  flag  fk    vss   vss  sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ weak keeper
XFHP  flag  fk    vdd   vdd  sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ weak keeper

.ends sense_latch
