arisematch model block: seeded mismatch of trim steps, race sources and miss stacks
* ==========================================================================
* model_mismatch.sp   32 latches, 32 race sources, 32 miss cells, DC
* ==========================================================================
* Run by the model bench, which puts the corner's models in their mismatch
* sections and the cells after the title line. Every instance draws its own
* mismatch from the header's fixed seed.
.option method=gear reltol=1e-4

* ==========================================================================
* supplies, bias and reference
* ==========================================================================
Vdd   vpwr   0 {vdd}
Ibias ibias  0 10u
Xbias ibias  vbp vbpt vpwr 0 bias_mirror
Vrefs vref_s 0 0.3
Rrefs vref_s vref 500
Vml   ml     0 0.3
Vcal  cal    0 0
Vb0   trim0  0 {vdd}
Vb1   trim1  0 {vdd}
Vb2   trim2  0 {vdd}
Vb3   trim3  0 {vdd}
Vb4   trim4  0 0

* ==========================================================================
* latches in their search state before sae
* ==========================================================================
Xl0  ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp0 flag0 vpwr 0 sense_latch
Xl1  ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp1 flag1 vpwr 0 sense_latch
Xl2  ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp2 flag2 vpwr 0 sense_latch
Xl3  ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp3 flag3 vpwr 0 sense_latch
Xl4  ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp4 flag4 vpwr 0 sense_latch
Xl5  ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp5 flag5 vpwr 0 sense_latch
Xl6  ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp6 flag6 vpwr 0 sense_latch
Xl7  ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp7 flag7 vpwr 0 sense_latch
Xl8  ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp8 flag8 vpwr 0 sense_latch
Xl9  ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp9 flag9 vpwr 0 sense_latch
Xl10 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp10 flag10 vpwr 0 sense_latch
Xl11 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp11 flag11 vpwr 0 sense_latch
Xl12 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp12 flag12 vpwr 0 sense_latch
Xl13 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp13 flag13 vpwr 0 sense_latch
Xl14 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp14 flag14 vpwr 0 sense_latch
Xl15 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp15 flag15 vpwr 0 sense_latch
Xl16 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp16 flag16 vpwr 0 sense_latch
Xl17 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp17 flag17 vpwr 0 sense_latch
Xl18 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp18 flag18 vpwr 0 sense_latch
Xl19 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp19 flag19 vpwr 0 sense_latch
Xl20 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp20 flag20 vpwr 0 sense_latch
Xl21 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp21 flag21 vpwr 0 sense_latch
Xl22 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp22 flag22 vpwr 0 sense_latch
Xl23 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp23 flag23 vpwr 0 sense_latch
Xl24 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp24 flag24 vpwr 0 sense_latch
Xl25 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp25 flag25 vpwr 0 sense_latch
Xl26 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp26 flag26 vpwr 0 sense_latch
Xl27 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp27 flag27 vpwr 0 sense_latch
Xl28 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp28 flag28 vpwr 0 sense_latch
Xl29 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp29 flag29 vpwr 0 sense_latch
Xl30 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp30 flag30 vpwr 0 sense_latch
Xl31 ml vref 0 vpwr vpwr 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp31 flag31 vpwr 0 sense_latch

* ==========================================================================
* race sources steered onto lines held at vref
* ==========================================================================
Xs0  ms0 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs0  ms0 0 0.3
Xs1  ms1 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs1  ms1 0 0.3
Xs2  ms2 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs2  ms2 0 0.3
Xs3  ms3 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs3  ms3 0 0.3
Xs4  ms4 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs4  ms4 0 0.3
Xs5  ms5 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs5  ms5 0 0.3
Xs6  ms6 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs6  ms6 0 0.3
Xs7  ms7 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs7  ms7 0 0.3
Xs8  ms8 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs8  ms8 0 0.3
Xs9  ms9 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs9  ms9 0 0.3
Xs10 ms10 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs10 ms10 0 0.3
Xs11 ms11 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs11 ms11 0 0.3
Xs12 ms12 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs12 ms12 0 0.3
Xs13 ms13 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs13 ms13 0 0.3
Xs14 ms14 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs14 ms14 0 0.3
Xs15 ms15 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs15 ms15 0 0.3
Xs16 ms16 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs16 ms16 0 0.3
Xs17 ms17 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs17 ms17 0 0.3
Xs18 ms18 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs18 ms18 0 0.3
Xs19 ms19 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs19 ms19 0 0.3
Xs20 ms20 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs20 ms20 0 0.3
Xs21 ms21 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs21 ms21 0 0.3
Xs22 ms22 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs22 ms22 0 0.3
Xs23 ms23 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs23 ms23 0 0.3
Xs24 ms24 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs24 ms24 0 0.3
Xs25 ms25 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs25 ms25 0 0.3
Xs26 ms26 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs26 ms26 0 0.3
Xs27 ms27 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs27 ms27 0 0.3
Xs28 ms28 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs28 ms28 0 0.3
Xs29 ms29 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs29 ms29 0 0.3
Xs30 ms30 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs30 ms30 0 0.3
Xs31 ms31 vbp vpwr vpwr 0 vpwr 0 ml_source
Vs31 ms31 0 0.3

* ==========================================================================
* miss cells, stored 0 against key 1, lines held near their settled level
* ==========================================================================
Xc0  mc0 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc0  mc0 0 0.07
Xc1  mc1 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc1  mc1 0 0.07
Xc2  mc2 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc2  mc2 0 0.07
Xc3  mc3 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc3  mc3 0 0.07
Xc4  mc4 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc4  mc4 0 0.07
Xc5  mc5 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc5  mc5 0 0.07
Xc6  mc6 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc6  mc6 0 0.07
Xc7  mc7 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc7  mc7 0 0.07
Xc8  mc8 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc8  mc8 0 0.07
Xc9  mc9 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc9  mc9 0 0.07
Xc10 mc10 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc10 mc10 0 0.07
Xc11 mc11 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc11 mc11 0 0.07
Xc12 mc12 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc12 mc12 0 0.07
Xc13 mc13 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc13 mc13 0 0.07
Xc14 mc14 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc14 mc14 0 0.07
Xc15 mc15 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc15 mc15 0 0.07
Xc16 mc16 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc16 mc16 0 0.07
Xc17 mc17 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc17 mc17 0 0.07
Xc18 mc18 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc18 mc18 0 0.07
Xc19 mc19 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc19 mc19 0 0.07
Xc20 mc20 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc20 mc20 0 0.07
Xc21 mc21 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc21 mc21 0 0.07
Xc22 mc22 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc22 mc22 0 0.07
Xc23 mc23 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc23 mc23 0 0.07
Xc24 mc24 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc24 mc24 0 0.07
Xc25 mc25 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc25 mc25 0 0.07
Xc26 mc26 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc26 mc26 0 0.07
Xc27 mc27 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc27 mc27 0 0.07
Xc28 mc28 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc28 mc28 0 0.07
Xc29 mc29 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc29 mc29 0 0.07
Xc30 mc30 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc30 mc30 0 0.07
Xc31 mc31 vpwr 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Vc31 mc31 0 0.07

.nodeset v(ibias)={vdd-0.6} v(vbp)={vdd-0.6} v(vbpt)={vdd-0.6}

* ==========================================================================
* operating points
* ==========================================================================
* Code 15, then the major carry to code 16, then code 16 in calibration,
* where the half-unit branch is on.
.control
set num_threads=1
let supply = @vdd[dc]
op
let shift = 1000 * (v(xl0.ref) - v(vref))
echo "ref15_mv_0 = $&shift"
let shift = 1000 * (v(xl1.ref) - v(vref))
echo "ref15_mv_1 = $&shift"
let shift = 1000 * (v(xl2.ref) - v(vref))
echo "ref15_mv_2 = $&shift"
let shift = 1000 * (v(xl3.ref) - v(vref))
echo "ref15_mv_3 = $&shift"
let shift = 1000 * (v(xl4.ref) - v(vref))
echo "ref15_mv_4 = $&shift"
let shift = 1000 * (v(xl5.ref) - v(vref))
echo "ref15_mv_5 = $&shift"
let shift = 1000 * (v(xl6.ref) - v(vref))
echo "ref15_mv_6 = $&shift"
let shift = 1000 * (v(xl7.ref) - v(vref))
echo "ref15_mv_7 = $&shift"
let shift = 1000 * (v(xl8.ref) - v(vref))
echo "ref15_mv_8 = $&shift"
let shift = 1000 * (v(xl9.ref) - v(vref))
echo "ref15_mv_9 = $&shift"
let shift = 1000 * (v(xl10.ref) - v(vref))
echo "ref15_mv_10 = $&shift"
let shift = 1000 * (v(xl11.ref) - v(vref))
echo "ref15_mv_11 = $&shift"
let shift = 1000 * (v(xl12.ref) - v(vref))
echo "ref15_mv_12 = $&shift"
let shift = 1000 * (v(xl13.ref) - v(vref))
echo "ref15_mv_13 = $&shift"
let shift = 1000 * (v(xl14.ref) - v(vref))
echo "ref15_mv_14 = $&shift"
let shift = 1000 * (v(xl15.ref) - v(vref))
echo "ref15_mv_15 = $&shift"
let shift = 1000 * (v(xl16.ref) - v(vref))
echo "ref15_mv_16 = $&shift"
let shift = 1000 * (v(xl17.ref) - v(vref))
echo "ref15_mv_17 = $&shift"
let shift = 1000 * (v(xl18.ref) - v(vref))
echo "ref15_mv_18 = $&shift"
let shift = 1000 * (v(xl19.ref) - v(vref))
echo "ref15_mv_19 = $&shift"
let shift = 1000 * (v(xl20.ref) - v(vref))
echo "ref15_mv_20 = $&shift"
let shift = 1000 * (v(xl21.ref) - v(vref))
echo "ref15_mv_21 = $&shift"
let shift = 1000 * (v(xl22.ref) - v(vref))
echo "ref15_mv_22 = $&shift"
let shift = 1000 * (v(xl23.ref) - v(vref))
echo "ref15_mv_23 = $&shift"
let shift = 1000 * (v(xl24.ref) - v(vref))
echo "ref15_mv_24 = $&shift"
let shift = 1000 * (v(xl25.ref) - v(vref))
echo "ref15_mv_25 = $&shift"
let shift = 1000 * (v(xl26.ref) - v(vref))
echo "ref15_mv_26 = $&shift"
let shift = 1000 * (v(xl27.ref) - v(vref))
echo "ref15_mv_27 = $&shift"
let shift = 1000 * (v(xl28.ref) - v(vref))
echo "ref15_mv_28 = $&shift"
let shift = 1000 * (v(xl29.ref) - v(vref))
echo "ref15_mv_29 = $&shift"
let shift = 1000 * (v(xl30.ref) - v(vref))
echo "ref15_mv_30 = $&shift"
let shift = 1000 * (v(xl31.ref) - v(vref))
echo "ref15_mv_31 = $&shift"
let k = 0
while k lt 32
  let current = 1e6 * i(vs$&k)
  echo "source_ua_$&k = $&current"
  let current = -1e6 * i(vc$&k)
  echo "stack_ua_$&k = $&current"
  let k = k + 1
end
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = $&supply
op
let shift = 1000 * (v(xl0.ref) - v(vref))
echo "ref16_mv_0 = $&shift"
let shift = 1000 * (v(xl1.ref) - v(vref))
echo "ref16_mv_1 = $&shift"
let shift = 1000 * (v(xl2.ref) - v(vref))
echo "ref16_mv_2 = $&shift"
let shift = 1000 * (v(xl3.ref) - v(vref))
echo "ref16_mv_3 = $&shift"
let shift = 1000 * (v(xl4.ref) - v(vref))
echo "ref16_mv_4 = $&shift"
let shift = 1000 * (v(xl5.ref) - v(vref))
echo "ref16_mv_5 = $&shift"
let shift = 1000 * (v(xl6.ref) - v(vref))
echo "ref16_mv_6 = $&shift"
let shift = 1000 * (v(xl7.ref) - v(vref))
echo "ref16_mv_7 = $&shift"
let shift = 1000 * (v(xl8.ref) - v(vref))
echo "ref16_mv_8 = $&shift"
let shift = 1000 * (v(xl9.ref) - v(vref))
echo "ref16_mv_9 = $&shift"
let shift = 1000 * (v(xl10.ref) - v(vref))
echo "ref16_mv_10 = $&shift"
let shift = 1000 * (v(xl11.ref) - v(vref))
echo "ref16_mv_11 = $&shift"
let shift = 1000 * (v(xl12.ref) - v(vref))
echo "ref16_mv_12 = $&shift"
let shift = 1000 * (v(xl13.ref) - v(vref))
echo "ref16_mv_13 = $&shift"
let shift = 1000 * (v(xl14.ref) - v(vref))
echo "ref16_mv_14 = $&shift"
let shift = 1000 * (v(xl15.ref) - v(vref))
echo "ref16_mv_15 = $&shift"
let shift = 1000 * (v(xl16.ref) - v(vref))
echo "ref16_mv_16 = $&shift"
let shift = 1000 * (v(xl17.ref) - v(vref))
echo "ref16_mv_17 = $&shift"
let shift = 1000 * (v(xl18.ref) - v(vref))
echo "ref16_mv_18 = $&shift"
let shift = 1000 * (v(xl19.ref) - v(vref))
echo "ref16_mv_19 = $&shift"
let shift = 1000 * (v(xl20.ref) - v(vref))
echo "ref16_mv_20 = $&shift"
let shift = 1000 * (v(xl21.ref) - v(vref))
echo "ref16_mv_21 = $&shift"
let shift = 1000 * (v(xl22.ref) - v(vref))
echo "ref16_mv_22 = $&shift"
let shift = 1000 * (v(xl23.ref) - v(vref))
echo "ref16_mv_23 = $&shift"
let shift = 1000 * (v(xl24.ref) - v(vref))
echo "ref16_mv_24 = $&shift"
let shift = 1000 * (v(xl25.ref) - v(vref))
echo "ref16_mv_25 = $&shift"
let shift = 1000 * (v(xl26.ref) - v(vref))
echo "ref16_mv_26 = $&shift"
let shift = 1000 * (v(xl27.ref) - v(vref))
echo "ref16_mv_27 = $&shift"
let shift = 1000 * (v(xl28.ref) - v(vref))
echo "ref16_mv_28 = $&shift"
let shift = 1000 * (v(xl29.ref) - v(vref))
echo "ref16_mv_29 = $&shift"
let shift = 1000 * (v(xl30.ref) - v(vref))
echo "ref16_mv_30 = $&shift"
let shift = 1000 * (v(xl31.ref) - v(vref))
echo "ref16_mv_31 = $&shift"
alter vcal dc = $&supply
op
let shift = 1000 * (v(xl0.ref) - v(vref))
echo "refcal_mv_0 = $&shift"
let shift = 1000 * (v(xl1.ref) - v(vref))
echo "refcal_mv_1 = $&shift"
let shift = 1000 * (v(xl2.ref) - v(vref))
echo "refcal_mv_2 = $&shift"
let shift = 1000 * (v(xl3.ref) - v(vref))
echo "refcal_mv_3 = $&shift"
let shift = 1000 * (v(xl4.ref) - v(vref))
echo "refcal_mv_4 = $&shift"
let shift = 1000 * (v(xl5.ref) - v(vref))
echo "refcal_mv_5 = $&shift"
let shift = 1000 * (v(xl6.ref) - v(vref))
echo "refcal_mv_6 = $&shift"
let shift = 1000 * (v(xl7.ref) - v(vref))
echo "refcal_mv_7 = $&shift"
let shift = 1000 * (v(xl8.ref) - v(vref))
echo "refcal_mv_8 = $&shift"
let shift = 1000 * (v(xl9.ref) - v(vref))
echo "refcal_mv_9 = $&shift"
let shift = 1000 * (v(xl10.ref) - v(vref))
echo "refcal_mv_10 = $&shift"
let shift = 1000 * (v(xl11.ref) - v(vref))
echo "refcal_mv_11 = $&shift"
let shift = 1000 * (v(xl12.ref) - v(vref))
echo "refcal_mv_12 = $&shift"
let shift = 1000 * (v(xl13.ref) - v(vref))
echo "refcal_mv_13 = $&shift"
let shift = 1000 * (v(xl14.ref) - v(vref))
echo "refcal_mv_14 = $&shift"
let shift = 1000 * (v(xl15.ref) - v(vref))
echo "refcal_mv_15 = $&shift"
let shift = 1000 * (v(xl16.ref) - v(vref))
echo "refcal_mv_16 = $&shift"
let shift = 1000 * (v(xl17.ref) - v(vref))
echo "refcal_mv_17 = $&shift"
let shift = 1000 * (v(xl18.ref) - v(vref))
echo "refcal_mv_18 = $&shift"
let shift = 1000 * (v(xl19.ref) - v(vref))
echo "refcal_mv_19 = $&shift"
let shift = 1000 * (v(xl20.ref) - v(vref))
echo "refcal_mv_20 = $&shift"
let shift = 1000 * (v(xl21.ref) - v(vref))
echo "refcal_mv_21 = $&shift"
let shift = 1000 * (v(xl22.ref) - v(vref))
echo "refcal_mv_22 = $&shift"
let shift = 1000 * (v(xl23.ref) - v(vref))
echo "refcal_mv_23 = $&shift"
let shift = 1000 * (v(xl24.ref) - v(vref))
echo "refcal_mv_24 = $&shift"
let shift = 1000 * (v(xl25.ref) - v(vref))
echo "refcal_mv_25 = $&shift"
let shift = 1000 * (v(xl26.ref) - v(vref))
echo "refcal_mv_26 = $&shift"
let shift = 1000 * (v(xl27.ref) - v(vref))
echo "refcal_mv_27 = $&shift"
let shift = 1000 * (v(xl28.ref) - v(vref))
echo "refcal_mv_28 = $&shift"
let shift = 1000 * (v(xl29.ref) - v(vref))
echo "refcal_mv_29 = $&shift"
let shift = 1000 * (v(xl30.ref) - v(vref))
echo "refcal_mv_30 = $&shift"
let shift = 1000 * (v(xl31.ref) - v(vref))
echo "refcal_mv_31 = $&shift"
rusage totiter
echo model_deck_done
.endc

.end
