arisematch latch bench: trim search, threshold, trim step, decision time and reference restore
* ==========================================================================
* latch.sp   one sense latch in back-to-back calibration and search cycles
* ==========================================================================
* signoff replaces the model lines and the kit cells below with those of
* each corner and sample.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include ../cells/bias_mirror.spice
.include ../cells/sense_latch.spice
.include ../cells/tcam_cell.spice
.option method=gear reltol=1e-4

* ==========================================================================
* supplies, bias and reference
* ==========================================================================
Vdd   vpwr   0 {vdd}
.param probes = 1
Vprobes probes_n 0 {probes}                            $ 1 reads the trim devices' saturation margin (schematic only)
Rprobes probes_n 0 1meg
Vrefs vref_s 0 0.3
Rrefs vref_s vref 500
Ibias ibias  0 10u
Xbias ibias  vbp vbpt vpwr 0 bias_mirror

* ==========================================================================
* clock, sense enable and match-line drive window
* ==========================================================================
* sae rises 1 ns after clk, between the replica's 0.73 ns at fast_hot and
* 1.6 ns at slow process and 125 C, and falls 1.25 ns after clk, as late as
* the replica lets it fall at the slow corner.
Vclk  clk_s  0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Rclk  clk_s  clk_i 100
Xbclk clk    clk_i vpwr 0 sg13g2_buf_2
Vsae  sae_s  0 PULSE(0 {vdd} 2n 50p 50p 2.7n 5n)
Rsae  sae_s  sae_i 100
Xbsae sae    sae_i vpwr 0 sg13g2_buf_8
XCsae sae    0 cap_cmim w=8u l=8u                      $ 100 fF: the other 15 latches and the line
Vrw   rw_s   0 PULSE({vdd} 0 1n 50p 50p 0.8n 5n)
Rrw   rw_s   rw_i 100
Xbrw  rwb    rw_i vpwr 0 sg13g2_buf_1

* ==========================================================================
* calibration flag and trim code
* ==========================================================================
Vcal  cal_s  0 DC {vdd}
Rcal  cal_s  cal_i 100
Xbcal cal    cal_i vpwr 0 sg13g2_buf_1
Xical calb   cal   vpwr 0 sg13g2_inv_1
Xtg   tg     clk calb vpwr 0 sg13g2_nor2_1
Xtgb  tgb    tg    vpwr 0 sg13g2_inv_1

Vb0   b0_s   0 DC 0
Vb1   b1_s   0 DC 0
Vb2   b2_s   0 DC 0
Vb3   b3_s   0 DC 0
Vb4   b4_s   0 DC {vdd}
Xbt0  trim0  b0_s vpwr 0 sg13g2_buf_1
Xbt1  trim1  b1_s vpwr 0 sg13g2_buf_1
Xbt2  trim2  b2_s vpwr 0 sg13g2_buf_1
Xbt3  trim3  b3_s vpwr 0 sg13g2_buf_1
Xbt4  trim4  b4_s vpwr 0 sg13g2_buf_1

* ==========================================================================
* match line
* ==========================================================================
* In a search the line is precharged in the low phase and driven to its
* level through 2 kohm until 0.15 ns before sae, then floats as a raced line
* does. In calibration it is left to the latch. The load is a matched word's
* 16 cells, which hold X = 1 and Y = 0 through their access devices, and its
* wire. Their search line follows clk outside calibration, so in a search
* their stack-top devices add their channels to the line as in the macro.
Vml   ml_s   0 DC 0.3
Rml   ml_s   mld 2k
Xrace race   rwb cal vpwr 0 sg13g2_nor2_1
Xracb raceb  race  vpwr 0 sg13g2_inv_1
Xpre  pre    clk cal vpwr 0 sg13g2_nor2_1
XMN   mld    race  ml 0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP   mld    raceb ml vpwr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC   ml     pre   0  0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCw   ml     0 cparasitic c=10f
Xsl   slx    clk   calb vpwr 0 sg13g2_and2_1
XCsl  slx    0 cparasitic c=13f
Xc0   ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc1   ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc2   ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc3   ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc4   ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc5   ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc6   ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc7   ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc8   ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc9   ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc10  ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc11  ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc12  ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc13  ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc14  ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc15  ml slx 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell

* ==========================================================================
* latch and its loads
* ==========================================================================
Xsa   ml vref sae clk clk tg tgb trim0 trim1 trim2 trim3 trim4 cal vbpt cmp flag vpwr 0 sense_latch
Xcmp  cmpb   cmp vpwr 0 sg13g2_inv_1
Cflag flag   0 20f
.ic v(xsa.h)=0 v(flag)=0

* ==========================================================================
* cycle sequence
* ==========================================================================
* One transient, stopped before every rising edge to present the next code,
* calibration level and line level, and after every cycle to read cmp as the
* logic would. Cycles: 0 to 1 calibration at mid-code, 2 to 6 the 5-bit
* search as tcam_cal runs it, 7 and 8 a match and a miss, 9 to 17 a
* bisection of the threshold at the chosen code, 18 to 24 at the next code,
* 25 to 28 decisions at +10, -10, +3 and -3 mV from the threshold, 29 to 31
* a step from the chosen code to code 8 at a rising edge.
.control
set num_threads=1
save v(sae) v(clk) v(ml) v(vref) v(xsa.ref) v(xsa.rs) v(xsa.outm) v(xsa.outr) v(cmp) v(flag)
let probes = @vprobes[dc]
if probes gt 0.5
  save @n.xsa.xpm0.nsg13_lv_pmos[vsat] @n.xsa.xpm1.nsg13_lv_pmos[vsat] @n.xsa.xpm2.nsg13_lv_pmos[vsat]
  save @n.xsa.xpm3.nsg13_lv_pmos[vsat] @n.xsa.xpm4.nsg13_lv_pmos[vsat] @n.xsa.xpmh.nsg13_lv_pmos[vsat]
  save @n.xsa.xnr.nsg13_lv_nmos[vsat] @n.xsa.xnv.nsg13_lv_nmos[vsat] @n.xsa.xnh.nsg13_lv_nmos[vsat]
end
let supply = @vdd[dc]
let half   = supply / 2
let period = 5n
let first  = 1n
let ncyc   = 32

let cyc     = 0
let setcode = 16
let setcal  = 1
let bit     = 16
let chosen  = 16
let other   = 17
let level   = 0
let drive   = 0
let low     = -0.016
let high    = 0.016
let low_mv  = 1000
let high_mv = 1000
let thr0    = 0
let thr1    = 0
let input_mv = vector(32)
let error_mv = vector(32)

while cyc lt ncyc
  let t0 = first + period * cyc

  * code, calibration flag and line level for this cycle
  if cyc eq 7
    let setcal = 0
  end
  let bits = setcode
  let x4 = floor(bits / 16)
  let bits = bits - 16 * x4
  let x3 = floor(bits / 8)
  let bits = bits - 8 * x3
  let x2 = floor(bits / 4)
  let bits = bits - 4 * x2
  let x1 = floor(bits / 2)
  let x0 = bits - 2 * x1
  let v4 = x4 * supply
  let v3 = x3 * supply
  let v2 = x2 * supply
  let v1 = x1 * supply
  let v0 = x0 * supply
  let vc = setcal * supply
  let vl = 0.3 + level
  if cyc gt 0
    let tedge = t0 - 10p
    stop when time = $&tedge
    resume
  end
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  alter vb4 dc = $&v4
  alter vcal dc = $&vc
  alter vml dc = $&vl

  * run to the end of the cycle, read the decision as the logic does
  let tread = t0 + 4.9n
  stop when time = $&tread
  if cyc eq 0
    tran 10p 161n
  else
    resume
  end
  let last = length(v(cmp)) - 1
  let match = v(cmp)[last] gt half
  let tsae = t0 + 0.8n
  let tbefore = t0 + 0.98n
  meas tran ml_v find v(ml) when v(sae)=0.1 rise=1 from=$&tsae
  meas tran vref_v find v(vref) when v(sae)=0.1 rise=1 from=$&tsae
  meas tran ref_v find v(xsa.ref) at=$&tbefore
  meas tran rs_v find v(xsa.rs) at=$&tbefore
  let input_mv[cyc] = 1000 * (ml_v - vref_v)
  let error_mv[cyc] = 1000 * (ref_v - rs_v)
  if setcal eq 0
    let drive = level - input_mv[cyc] / 1000
  end

  * trim search
  if cyc ge 2
    if cyc le 6
      if match
        let setcode = setcode - bit
      end
      let bit = bit / 2
      if bit ge 1
        let setcode = setcode + bit
      else
        let chosen = setcode
      end
    end
  end

  * a match and a miss, then the bisections
  if cyc eq 6
    let level = 0.03
  end
  if cyc eq 7
    let level = -0.03
  end
  if cyc ge 8
    if cyc le 24
      if cyc ge 9
        if match
          let high = input_mv[cyc] / 1000
          let high_mv = input_mv[cyc]
        else
          let low = input_mv[cyc] / 1000
          let low_mv = input_mv[cyc]
        end
      end
      if cyc eq 17
        if abs(low_mv) gt 999
          echo "bisection at the chosen code never saw a miss"
          quit 1
        end
        if abs(high_mv) gt 999
          echo "bisection at the chosen code never saw a match"
          quit 1
        end
        let thr0 = (low_mv + high_mv) / 2
        let other = chosen + 1
        let low = thr0 / 1000 - 0.005
        let high = thr0 / 1000 + 0.002
        if chosen eq 31
          let other = 30
          let low = thr0 / 1000 - 0.002
          let high = thr0 / 1000 + 0.005
        end
        let setcode = other
        let low_mv = 1000
        let high_mv = 1000
      end
      if cyc eq 24
        if abs(low_mv) gt 999
          echo "bisection at the next code never saw a miss"
          quit 1
        end
        if abs(high_mv) gt 999
          echo "bisection at the next code never saw a match"
          quit 1
        end
        let thr1 = (low_mv + high_mv) / 2
        let setcode = chosen
      end
      let level = (low + high) / 2 + drive
    end
  end

  * decisions around the threshold, then a code step
  if cyc eq 24
    let level = thr0 / 1000 + 0.010 + drive
  end
  if cyc eq 25
    let level = thr0 / 1000 - 0.010 + drive
  end
  if cyc eq 26
    let level = thr0 / 1000 + 0.003 + drive
  end
  if cyc eq 27
    let level = thr0 / 1000 - 0.003 + drive
  end
  if cyc eq 28
    let level = 0.03
    let setcode = 8
  end
  let cyc = cyc + 1
end

* ==========================================================================
* figures
* ==========================================================================
* Decision: sae at half supply to a 0.6 V split of outm and outr. Flag: sae
* to flag at half supply, in the two match cycles.
let split = abs(v(xsa.outm) - v(xsa.outr))
let k = 25
while k le 28
  let tk = first + period * k + 0.8n
  meas tran t_sae when v(sae)=$&half rise=1 from=$&tk
  meas tran t_split when split=0.6 rise=1 from=$&tk
  let split_ns = (t_split - t_sae) * 1e9
  if k eq 25
    meas tran t_flag when v(flag)=$&half rise=1 from=$&tk
    let flag10_ns = (t_flag - t_sae) * 1e9
    let split_pos10_ns = split_ns
  end
  if k eq 26
    let split_neg10_ns = split_ns
  end
  if k eq 27
    meas tran t_flag when v(flag)=$&half rise=1 from=$&tk
    let flag3_ns = (t_flag - t_sae) * 1e9
    let split_pos3_ns = split_ns
  end
  if k eq 28
    let split_neg3_ns = split_ns
  end
  let k = k + 1
end

* Restore error: ref against rs just before sae, in every search cycle
* after the first match and miss whose code was not changed at its edge,
* and the line against vref in calibration cycles.
let ref_error_mv = 0
let k = 9
while k lt ncyc
  if k ne 18
    if k ne 29
      if abs(error_mv[k]) gt ref_error_mv
        let ref_error_mv = abs(error_mv[k])
      end
    end
  end
  let k = k + 1
end
let cal_line_error_mv = 0
let k = 1
while k le 6
  if abs(input_mv[k]) gt cal_line_error_mv
    let cal_line_error_mv = abs(input_mv[k])
  end
  let k = k + 1
end
* Settling of a new code 1 ns after its edge: one step (cycle 18) and the
* step to code 8 (cycle 29), against the same code a cycle later
let step1_settle_mv = abs(error_mv[18] - error_mv[19])
let code_settle_mv = abs(error_mv[29] - error_mv[31])

* Trim source and sink margin, |Vds| above saturation, at the end
* (device probes exist on the schematic only; the drawn latch's bench sets probes = 0)
if probes gt 0.5
  let last = length(v(cmp)) - 1
  let m0 = @n.xsa.xpm0.nsg13_lv_pmos[vsat]
  let m1 = @n.xsa.xpm1.nsg13_lv_pmos[vsat]
  let m2 = @n.xsa.xpm2.nsg13_lv_pmos[vsat]
  let m3 = @n.xsa.xpm3.nsg13_lv_pmos[vsat]
  let m4 = @n.xsa.xpm4.nsg13_lv_pmos[vsat]
  let m5 = @n.xsa.xpmh.nsg13_lv_pmos[vsat]
  let m6 = @n.xsa.xnr.nsg13_lv_nmos[vsat]
  let m7 = @n.xsa.xnv.nsg13_lv_nmos[vsat]
  let m8 = @n.xsa.xnh.nsg13_lv_nmos[vsat]
  let margin = vector(9)
  let margin[0] = m0[last]
  let margin[1] = m1[last]
  let margin[2] = m2[last]
  let margin[3] = m3[last]
  let margin[4] = m4[last]
  let margin[5] = m5[last]
  let margin[6] = m6[last]
  let margin[7] = m7[last]
  let margin[8] = m8[last]
  let trim_margin_mv = 1000 * vecmin(margin)
end

let residual_signed_mv = thr0
let residual_mv = abs(thr0)
let lsb_mv = abs(thr0 - thr1)
let decision_ns = flag10_ns
echo "trim_code = $&chosen"
echo "residual_mv = $&residual_mv"
echo "residual_signed_mv = $&residual_signed_mv"
echo "lsb_mv = $&lsb_mv"
echo "ref_error_mv = $&ref_error_mv"
echo "cal_line_error_mv = $&cal_line_error_mv"
echo "step1_settle_mv = $&step1_settle_mv"
echo "code_settle_mv = $&code_settle_mv"
echo "decision_ns = $&decision_ns"
echo "flag3_ns = $&flag3_ns"
echo "split_pos10_ns = $&split_pos10_ns"
echo "split_neg10_ns = $&split_neg10_ns"
echo "split_pos3_ns = $&split_pos3_ns"
echo "split_neg3_ns = $&split_neg3_ns"
if probes gt 0.5
  echo "trim_margin_mv = $&trim_margin_mv"
end
.endc

.end
