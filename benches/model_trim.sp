arisematch model record: latch threshold at every trim code
* ==========================================================================
* model_trim.sp   threshold bisection at trim codes 0 to 31
* ==========================================================================
* Run by make trim-transfer through model/trim_transfer.py, which puts the
* corner's models, the cells and the kit's standard cells after the title
* line. One transient with cal low throughout; the line is driven to its
* level through 2 kohm in the low phase and floats from 0.15 ns before sae,
* as a raced line does.
.option method=gear reltol=1e-4

* ==========================================================================
* supplies, bias and reference
* ==========================================================================
Vdd   vpwr   0 {vdd}
Vrefs vref_s 0 0.3
Rrefs vref_s vref 500
Ibias ibias  0 10u
Xbias ibias  vbp vbpt vpwr 0 bias_mirror

* ==========================================================================
* clock, sense enable and line drive window
* ==========================================================================
Vclk  clk_s  0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
Rclk  clk_s  clk_i 100
Xbclk clk    clk_i vpwr 0 sg13g2_buf_2
Vsae  sae_s  0 PULSE(0 {vdd} 2n 50p 50p 2.7n 5n)
Rsae  sae_s  sae_i 100
Xbsae sae    sae_i vpwr 0 sg13g2_buf_8
XCsae sae    0 cap_cmim w=8u l=8u
Vrw   rw_s   0 PULSE({vdd} 0 1n 50p 50p 0.8n 5n)
Rrw   rw_s   rw_i 100
Xbrw  rwb    rw_i vpwr 0 sg13g2_buf_1

Vcal  cal    0 0
Xical calb   cal   vpwr 0 sg13g2_inv_1
Xtg   tg     clk calb vpwr 0 sg13g2_nor2_1
Xtgb  tgb    tg    vpwr 0 sg13g2_inv_1

Vb0   b0_s   0 DC 0
Vb1   b1_s   0 DC 0
Vb2   b2_s   0 DC 0
Vb3   b3_s   0 DC 0
Vb4   b4_s   0 DC 0
Xbt0  trim0  b0_s vpwr 0 sg13g2_buf_1
Xbt1  trim1  b1_s vpwr 0 sg13g2_buf_1
Xbt2  trim2  b2_s vpwr 0 sg13g2_buf_1
Xbt3  trim3  b3_s vpwr 0 sg13g2_buf_1
Xbt4  trim4  b4_s vpwr 0 sg13g2_buf_1

* ==========================================================================
* match line and latch
* ==========================================================================
* The line is that of the latch bench: a matched word's 16 cells, holding
* X = 1 and Y = 0 through their access devices, and its wire. Their search
* line follows clk, so in every search cycle their stack-top channels load
* the line as the search-state capacitor loads ref.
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

Xsa   ml vref sae clk clk tg tgb trim0 trim1 trim2 trim3 trim4 cal vbpt cmp flag vpwr 0 sense_latch
Xcmp  cmpb   cmp vpwr 0 sg13g2_inv_1
Cflag flag   0 20f
.ic v(xsa.h)=0 v(flag)=0

.nodeset v(ibias)={vdd-0.6} v(vbp)={vdd-0.6} v(vbpt)={vdd-0.6}

* ==========================================================================
* codes
* ==========================================================================
* Each code gets one settling cycle at its expected threshold, then
* `decisions` cycles of bisection over `window` around it. The reference is
* still about 0.6 mV short of a new code's level 1 ns after its edge (latch
* bench at fs_cold), so no decision is taken in that cycle; it only gives
* the line's offset from the bench level at the sense instant. The expected
* threshold is the last one less the last step (2 mV to start). A code
* whose bisection sees only one outcome has no threshold.
.control
set num_threads=1
save v(sae) v(ml) v(vref) v(cmp)
let supply    = @vdd[dc]
let half      = supply / 2
let period    = 5n
let first     = 1n
let decisions = 9
let window    = 0.012
let cyc       = 0
let code      = 0
let expect    = 0.032
let step      = 0.002
let last_thr  = 0
let has_last  = 0
let low       = 0
let high      = 0
let j         = 0
let level     = 0
let low_mv    = 1000
let high_mv   = 1000
let drive     = 0

while code lt 32
  let bits = code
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
  let low_mv = 1000
  let high_mv = 1000
  let j = -1
  while j lt decisions
    let t0 = first + period * cyc
    if j lt 0
      let level = expect + drive
    else
      let level = (low + high) / 2
    end
    let vl = 0.3 + level
    if cyc gt 0
      let tedge = t0 - 10p
      stop when time = $&tedge
      resume
    end
    if j lt 0
      alter vb0 dc = $&v0
      alter vb1 dc = $&v1
      alter vb2 dc = $&v2
      alter vb3 dc = $&v3
      alter vb4 dc = $&v4
    end
    alter vml dc = $&vl
    let tread = t0 + 4.9n
    stop when time = $&tread
    if cyc eq 0
      tran 10p 1700n
    else
      resume
    end
    let last = length(v(cmp)) - 1
    let match = v(cmp)[last] gt half
    let tsae = t0 + 0.8n
    meas tran ml_v find v(ml) when v(sae)=0.1 rise=1 from=$&tsae
    meas tran vref_v find v(vref) when v(sae)=0.1 rise=1 from=$&tsae
    let input_mv = 1000 * (ml_v - vref_v)
    if j lt 0
      let drive = level - input_mv / 1000
      let low = expect + drive - window
      let high = expect + drive + window
    end
    if j ge 0
      if match
        let high = level
        let high_mv = input_mv
      else
        let low = level
        let low_mv = input_mv
      end
    end
    let j = j + 1
    let cyc = cyc + 1
  end
  if abs(low_mv) gt 999
    echo "threshold_mv_$&code = none"
    let expect = expect - step
  else
    if abs(high_mv) gt 999
      echo "threshold_mv_$&code = none"
      let expect = expect - step
    else
      let thr = (low_mv + high_mv) / 2
      echo "threshold_mv_$&code = $&thr"
      if has_last
        let step = last_thr / 1000 - thr / 1000
      end
      let last_thr = thr
      let has_last = 1
      let expect = thr / 1000 - step
    end
  end
  let code = code + 1
end
rusage totiter
echo model_deck_done
.endc

.end
