arisematch offset bench: sense latch trim search and offset bisections
* ==========================================================================
* offset.sp   one sense latch, its race source and a replica SAE
* ==========================================================================
* Run with `make offset` (signoff sim at typical). signoff replaces the model
* lines and the kit cells below with those of each corner and sample.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include ../cells/tcam_cell.spice
.include ../cells/sl_driver.spice
.include ../cells/ml_source.spice
.include ../cells/replica_ml.spice
.include ../cells/sense_latch.spice
.include ../cells/bias_mirror.spice

.param step  = 0
.param calon = 1
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param b4 = 1
.option method=gear reltol=1e-4

* ==========================================================================
* supplies, bias and reference
* ==========================================================================
Vdd   vpwr   0 {vdd}
Vrefs vref_s 0 0.3
Rrefs vref_s vref 500                                  $ the macro's 500 ohm reference source
Ibias ibias  0 10u
Xbias ibias vbp vpwr 0 bias_mirror

* ==========================================================================
* clock, calibration gate and trim code
* ==========================================================================
* One cycle a run: low phase with the cal gate closed, then the rising edge
* at 1.5 ns that opens it and starts the replica race.
Vclk  clk_s 0 PULSE(0 {vdd} 1.5n 50p 50p 2.45n 5n)
Rclk  clk_s clk_i 100
Xbclk clk   clk_i  vpwr 0 sg13g2_buf_1
Xitg  tg    clk    vpwr 0 sg13g2_inv_1
Xbtg  tgb   clk    vpwr 0 sg13g2_buf_1

Vcal  cal_s  0 {calon*vdd}
Vb0   b0_s   0 {b0*vdd}
Vb1   b1_s   0 {b1*vdd}
Vb2   b2_s   0 {b2*vdd}
Vb3   b3_s   0 {b3*vdd}
Vb4   b4_s   0 {b4*vdd}
Xbcal cal   cal_s  vpwr 0 sg13g2_buf_1
Xbt0  trim0 b0_s   vpwr 0 sg13g2_buf_1
Xbt1  trim1 b1_s   vpwr 0 sg13g2_buf_1
Xbt2  trim2 b2_s   vpwr 0 sg13g2_buf_1
Xbt3  trim3 b3_s   vpwr 0 sg13g2_buf_1
Xbt4  trim4 b4_s   vpwr 0 sg13g2_buf_1

* ==========================================================================
* replica and word match line
* ==========================================================================
Xrep  clk sae vbp vpwr 0 replica_ml

* The word's sources stay in their sinks and the precharge is off, as in a
* calibration cycle. The line load stands for 16 idle cells and the wire.
Xsrc  ml vbp 0 vpwr 0 vpwr 0 ml_source
XCw   ml 0 cparasitic c=10f                            $ word ML wire, as in tcam_word
XCml  ml 0 cap_cmim w=2.62u l=2.62u                    $ 10.7 fF: the 16 idle cells' 15.6 fF (AC run) less the injection capacitor

* Offset injection: a step 100 ps after the gate opens moves the floating
* line by about 0.16 of its size.
Vinj  inj_s 0 PWL(0 0 1.6n 0 1.65n {step})
XCinj inj_s ml cap_cmim w=1.75u l=1.75u                $ 4.9 fF

* ==========================================================================
* latch
* ==========================================================================
Xsa   ml vref sae clk clk tg tgb trim0 trim1 trim2 trim3 trim4 cal vbp cmp flag vpwr 0 sense_latch
Cflag flag 0 20f

* ==========================================================================
* trim search and bisections
* ==========================================================================
* Each pass is one cycle: set the code, cal level and injection step, run,
* then read cmp at 3.9 ns, just before clk falls and resets the replica (the
* hold stage keeps that decision for the logic's next rising edge), and
* v(ml) - v(ref) as sae starts to rise, before
* the latch's own kick. Phases: 0 the 5-bit SAR with cal high, as tcam_cal
* runs it; 1 the offset at mid-code, 2 at the chosen code and 3 at the next
* code, each a bisection on the step with cal low.
.control
set num_threads=1
save v(cmp) v(ml) v(xsa.ref) v(sae)
let supply = @vdd[dc]

let phase  = 0
let pass   = 0
let code   = 16
let bit    = 16
let chosen = 16
let low    = 0
let high   = 0
let low_mv  = 1000
let high_mv = 1000
let untrimmed = 0
let residual  = 0
let neighbour = 0
let passes = 8

while phase lt 4
  if phase eq 0
    let calon = 1
    let step  = 0
  else
    let calon = 0
    let step  = (low + high) / 2
  end
  let bits = code
  let b4 = floor(bits / 16)
  let bits = bits - 16 * b4
  let b3 = floor(bits / 8)
  let bits = bits - 8 * b3
  let b2 = floor(bits / 4)
  let bits = bits - 4 * b2
  let b1 = floor(bits / 2)
  let b0 = bits - 2 * b1
  alterparam calon = $&calon
  alterparam step = $&step
  alterparam b0 = $&b0
  alterparam b1 = $&b1
  alterparam b2 = $&b2
  alterparam b3 = $&b3
  alterparam b4 = $&b4
  reset
  tran 5p 3.9n
  meas tran cmp_v find v(cmp) at=3.9n
  meas tran ml_v find v(ml) when v(sae)=0.1 rise=1
  meas tran ref_v find v(xsa.ref) when v(sae)=0.1 rise=1
  let input_v = ml_v - ref_v
  set cmp_text = "$&cmp_v"
  set input_text = "$&input_v"
  setplot const
  destroy all
  let decided_high = $cmp_text gt supply / 2
  let input_mv = 1000 * $input_text

  if phase eq 0
    if decided_high
      let code = code - bit
    end
    let bit = bit / 2
    if bit ge 1
      let code = code + bit
    else
      let chosen = code
      echo "trim_code = $&chosen"
      let phase = 1
      let pass  = 0
      let code  = 16
      let low   = -0.8
      let high  = 0.8
      let low_mv  = 1000
      let high_mv = 1000
    end
  else
    if decided_high
      let high = step
      let high_mv = input_mv
    else
      let low = step
      let low_mv = input_mv
    end
    let pass = pass + 1
    if pass ge passes
      if abs(low_mv) gt 999
        echo "bisection bracket too narrow on the low side in phase $&phase"
        quit 1
      end
      if abs(high_mv) gt 999
        echo "bisection bracket too narrow on the high side in phase $&phase"
        quit 1
      end
      let offset_mv = (low_mv + high_mv) / 2
      if phase eq 1
        let untrimmed = offset_mv
        let code = chosen
      end
      if phase eq 2
        let residual = offset_mv
        let code = chosen + 1
        if chosen eq 31
          let code = 30
        end
      end
      if phase eq 3
        let neighbour = offset_mv
      end
      let phase = phase + 1
      let pass  = 0
      let low   = -0.3
      let high  = 0.3
      let low_mv  = 1000
      let high_mv = 1000
    end
  end
end

let untrimmed_mv = abs(untrimmed)
let residual_mv  = abs(residual)
let lsb_mv       = abs(neighbour - residual)
echo "untrimmed_signed_mv = $&untrimmed"
echo "residual_signed_mv = $&residual"
echo "untrimmed_mv = $&untrimmed_mv"
echo "residual_mv = $&residual_mv"
echo "lsb_mv = $&lsb_mv"
.endc

.end
