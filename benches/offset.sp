arisematch offset bench: sense-latch threshold after calibration, in search cycles
* ==========================================================================
* offset.sp   sense-latch threshold after calibration, in search cycles
* ==========================================================================
* Run with `make offset` (signoff sim at typical). signoff replaces the model
* lines and the cells below with those of each corner and sample.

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
.include ../cells/search_gate.spice

.param period  = 5n
.param first   = 2.5n

* A trial code reaches the latch this long after the rising edge that
* follows its decision, as in tcam_cal; a negative value presents it in the
* low phase before that edge.
.param present = 0
.csparam present = {present}

* Against a 10 ps step at the default tolerances, trtol=30 moved the
* thresholds by 0.04 mV at typical and saves a fifth of the iterations.
* chgtol=1e-13 saved two fifths but moved them by 0.5 mV.
.option method=gear reltol=1e-4 trtol=30 klu

* ==========================================================================
* supplies, bias and reference
* ==========================================================================
Xbias ibias vbp vbpt vpwr 0 bias_mirror
Ibias ibias  0 10u
Vdd   vpwr   0 {vdd}
Vrefs vref_s 0 0.3
Rrefs vref_s vref 500

* ==========================================================================
* clock and control inputs
* ==========================================================================
Vclk  clk_s 0 PULSE(0 {vdd} {first} 50p 50p {period/2-50p} {period})
Rclk  clk_s clk 100

Vse   se_s   0 {vdd}
Vwe   we_s   0 0
Vcal  cal_s  0 {vdd}
Vdone done_s 0 0
Vb0   b0_s   0 0
Vb1   b1_s   0 0
Vb2   b2_s   0 0
Vb3   b3_s   0 0
Vb4   b4_s   0 {vdd}
Xbse  se       se_s   vpwr 0 sg13g2_buf_1
Xbwe  we       we_s   vpwr 0 sg13g2_buf_1
Xbcal cal      cal_s  vpwr 0 sg13g2_buf_1
Xbdn  cal_done done_s vpwr 0 sg13g2_buf_1
Xbt0  trim0    b0_s   vpwr 0 sg13g2_buf_1
Xbt1  trim1    b1_s   vpwr 0 sg13g2_buf_1
Xbt2  trim2    b2_s   vpwr 0 sg13g2_buf_1
Xbt3  trim3    b3_s   vpwr 0 sg13g2_buf_1
Xbt4  trim4    b4_s   vpwr 0 sg13g2_buf_1

* ==========================================================================
* search gate and replica
* ==========================================================================
Xgate clk se we cal_done cal sae stb race raceb rstb wstb pre tg tgb vpwr 0 search_gate
Xrep  rstb sae vbp vpwr 0 replica_ml

XCsae   sae   0 cparasitic c=16f
XCstb   stb   0 cparasitic c=16f
XCrace  race  0 cparasitic c=16f
XCraceb raceb 0 cparasitic c=16f
XCpre   pre   0 cparasitic c=16f
XCtg    tg    0 cparasitic c=16f
XCtgb   tgb   0 cparasitic c=16f

* ==========================================================================
* word under test
* ==========================================================================
* Stored word 0xA5C3, with its word line low and bit lines at rest. The
* seven other columns keyed 1 share one search line (slp) and the eight keyed
* 0 another (sln), each with the wire load of its columns, and their idle
* lines sit at ground. Column 7 has its own driver and misses when key falls.
Vkey  key_s 0 {vdd}
Rkey  key_s key 100

Xc0  ml slp 0    0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc1  ml slp 0    0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc2  ml 0   sln  0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc3  ml 0   sln  0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc4  ml 0   sln  0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc5  ml 0   sln  0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc6  ml slp 0    0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc7  ml sl7 slb7 0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc8  ml slp 0    0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc9  ml 0   sln  0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc10 ml slp 0    0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc11 ml 0   sln  0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc12 ml 0   sln  0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc13 ml slp 0    0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc14 ml 0   sln  0 vpwr 0 vpwr 0 vpwr 0 tcam_cell
Xc15 ml slp 0    0 vpwr 0 vpwr 0 vpwr 0 tcam_cell

Xs7   sl7 slb7 key vpwr stb vpwr 0 sl_driver
Xsp   slp stb vpwr 0 sg13g2_buf_8
Xsn   sln stb vpwr 0 sg13g2_buf_8
XCs7  sl7  0 cparasitic c=13f
XCb7  slb7 0 cparasitic c=13f
XCsp  slp  0 cparasitic c=91f
XCsn  sln  0 cparasitic c=104f

* A measuring cycle blocks the word's race (meas high, hist low), so that
* the line floats at the bench level from release to SAE.
Xgo   go  race  hist vpwr 0 sg13g2_and2_1
Xgob  gob raceb meas vpwr 0 sg13g2_or2_1
Xsrc  ml vbp go gob pre vpwr 0 ml_source
XCml  ml 0 cparasitic c=10f

Xsa   ml vref sae stb clk tg tgb trim0 trim1 trim2 trim3 trim4 cal vbpt cmp match vpwr 0 sense_latch
Cmatch match 0 20f
Xci   cmpn cmp vpwr 0 sg13g2_inv_1

* ==========================================================================
* the other fifteen words
* ==========================================================================
* Their race sources run in every search and load VBP and the strobes as in
* the macro. Their latches and search-line drivers appear as gate loads.
Xo1  o1  vbp race raceb pre vpwr 0 ml_source
Xo2  o2  vbp race raceb pre vpwr 0 ml_source
Xo3  o3  vbp race raceb pre vpwr 0 ml_source
Xo4  o4  vbp race raceb pre vpwr 0 ml_source
Xo5  o5  vbp race raceb pre vpwr 0 ml_source
Xo6  o6  vbp race raceb pre vpwr 0 ml_source
Xo7  o7  vbp race raceb pre vpwr 0 ml_source
Xo8  o8  vbp race raceb pre vpwr 0 ml_source
Xo9  o9  vbp race raceb pre vpwr 0 ml_source
Xo10 o10 vbp race raceb pre vpwr 0 ml_source
Xo11 o11 vbp race raceb pre vpwr 0 ml_source
Xo12 o12 vbp race raceb pre vpwr 0 ml_source
Xo13 o13 vbp race raceb pre vpwr 0 ml_source
Xo14 o14 vbp race raceb pre vpwr 0 ml_source
Xo15 o15 vbp race raceb pre vpwr 0 ml_source
XCo1  o1  0 cparasitic c=30f
XCo2  o2  0 cparasitic c=30f
XCo3  o3  0 cparasitic c=30f
XCo4  o4  0 cparasitic c=30f
XCo5  o5  0 cparasitic c=30f
XCo6  o6  0 cparasitic c=30f
XCo7  o7  0 cparasitic c=30f
XCo8  o8  0 cparasitic c=30f
XCo9  o9  0 cparasitic c=30f
XCo10 o10 0 cparasitic c=30f
XCo11 o11 0 cparasitic c=30f
XCo12 o12 0 cparasitic c=30f
XCo13 o13 0 cparasitic c=30f
XCo14 o14 0 cparasitic c=30f
XCo15 o15 0 cparasitic c=30f

XLsn  lsae   sae vpwr   0    sg13_lv_nmos w=15u   l=0.13u ng=15 as=3.0p ad=3.0p ps=32u pd=32u
XLsp  lsae   sae vpwr   vpwr sg13_lv_pmos w=30u   l=0.13u ng=15 as=6.0p ad=6.0p ps=62u pd=62u
XCls  lsae   0   cparasitic c=120f
XLcn  lclk   clk 0      0    sg13_lv_nmos w=4.5u  l=0.13u ng=15 as=0.9p ad=0.9p ps=12u pd=12u
XLcp  lclk   clk vpwr   vpwr sg13_lv_pmos w=9u    l=0.13u ng=15 as=1.8p ad=1.8p ps=21u pd=21u
XLcd  vref_s clk vref_s 0    sg13_lv_nmos w=13.5u l=0.13u ng=15 as=2.7p ad=2.7p ps=29u pd=29u
XLtn  vref_s tg  vref_s 0    sg13_lv_nmos w=7.5u  l=0.13u ng=15 as=1.5p ad=1.5p ps=17u pd=17u
XLtp  vref_s tgb vref_s vpwr sg13_lv_pmos w=4.5u  l=0.13u ng=15 as=0.9p ad=0.9p ps=12u pd=12u
XLtd  vref_s tgb vref_s 0    sg13_lv_nmos w=4.5u  l=0.13u ng=15 as=0.9p ad=0.9p ps=12u pd=12u
XLbn  lstb   stb 0      0    sg13_lv_nmos w=27u   l=0.13u ng=15 as=5.4p ad=5.4p ps=56u pd=56u
XLbp  lstb   stb vpwr   vpwr sg13_lv_pmos w=11u   l=0.13u ng=15 as=2.2p ad=2.2p ps=25u pd=25u
XClb  lstb   0   cparasitic c=40f
XLan  lcal   cal 0      0    sg13_lv_nmos w=12u   l=0.13u ng=15 as=2.4p ad=2.4p ps=27u pd=27u
XLap  lcal   cal vpwr   vpwr sg13_lv_pmos w=4.5u  l=0.13u ng=15 as=0.9p ad=0.9p ps=12u pd=12u

* ==========================================================================
* bench level
* ==========================================================================
* In a measuring cycle a kit NMOS holds the line at the level from the
* rising edge until the search lines have risen, then lets it float to SAE.
* Kit gates time the release from the keyed-1 search line, so it tracks the
* corner as SAE does. The level and meas change only between cycles.
Vlvl  lvl_s  0 0.3
Rlvl  lvl_s  lvl 100
Vmeas meas_s 0 0
Vhist hist_s 0 {vdd}
Rmeas meas_s meas 1k
Rhist hist_s hist 1k
Vhold hold_s 0 PULSE(0 {vdd} {first} 30p 30p 2n {period})
Xsd   slpd  slp  vpwr 0 sg13g2_dlygate4sd1_1
Xsi   slpn  slpd vpwr 0 sg13g2_inv_1
Xhold holdg hold_s meas slpn vpwr 0 sg13g2_and3_1
XMH   lvl holdg ml 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ==========================================================================
* initial state
* ==========================================================================
.ic v(xc0.x)={vdd}  v(xc0.xb)=0      v(xc0.y)=0      v(xc0.yb)={vdd}
.ic v(xc1.x)={vdd}  v(xc1.xb)=0      v(xc1.y)=0      v(xc1.yb)={vdd}
.ic v(xc2.x)=0      v(xc2.xb)={vdd}  v(xc2.y)={vdd}  v(xc2.yb)=0
.ic v(xc3.x)=0      v(xc3.xb)={vdd}  v(xc3.y)={vdd}  v(xc3.yb)=0
.ic v(xc4.x)=0      v(xc4.xb)={vdd}  v(xc4.y)={vdd}  v(xc4.yb)=0
.ic v(xc5.x)=0      v(xc5.xb)={vdd}  v(xc5.y)={vdd}  v(xc5.yb)=0
.ic v(xc6.x)={vdd}  v(xc6.xb)=0      v(xc6.y)=0      v(xc6.yb)={vdd}
.ic v(xc7.x)={vdd}  v(xc7.xb)=0      v(xc7.y)=0      v(xc7.yb)={vdd}
.ic v(xc8.x)={vdd}  v(xc8.xb)=0      v(xc8.y)=0      v(xc8.yb)={vdd}
.ic v(xc9.x)=0      v(xc9.xb)={vdd}  v(xc9.y)={vdd}  v(xc9.yb)=0
.ic v(xc10.x)={vdd} v(xc10.xb)=0     v(xc10.y)=0     v(xc10.yb)={vdd}
.ic v(xc11.x)=0     v(xc11.xb)={vdd} v(xc11.y)={vdd} v(xc11.yb)=0
.ic v(xc12.x)=0     v(xc12.xb)={vdd} v(xc12.y)={vdd} v(xc12.yb)=0
.ic v(xc13.x)={vdd} v(xc13.xb)=0     v(xc13.y)=0     v(xc13.yb)={vdd}
.ic v(xc14.x)=0     v(xc14.xb)={vdd} v(xc14.y)={vdd} v(xc14.yb)=0
.ic v(xc15.x)={vdd} v(xc15.xb)=0     v(xc15.y)=0     v(xc15.yb)={vdd}
.ic v(xsa.h)=0 v(xsa.hb)={vdd} v(xsa.fk)={vdd} v(match)=0

* Without these the operating point needs gmin stepping (a thousand
* iterations): the bias diodes from a zero guess, and the line and reference
* on either side of the bench NMOS.
.nodeset v(ibias)={vdd-0.6} v(vbp)={vdd-0.6} v(vbpt)={vdd-0.6}
.nodeset v(xsrc.src)={vdd-0.2} v(xrep.xsrc.src)={vdd-0.2}
.nodeset v(ml)=0.3 v(xsa.ref)=0.3 v(lvl)=0.3
.nodeset v(se)={vdd} v(we)=0 v(cal)={vdd} v(cal_done)=0
.nodeset v(trim0)=0 v(trim1)=0 v(trim2)=0 v(trim3)=0 v(trim4)={vdd}
.nodeset v(clk)=0 v(sae)=0 v(rstb)=0 v(stb)=0 v(race)=0 v(pre)=0 v(tg)={vdd} v(tgb)=0
.nodeset v(xrep.rml)=0 v(xrep.saeb)={vdd} v(xrep.slr)=0
.nodeset v(go)=0 v(gob)={vdd} v(holdg)=0 v(slpn)={vdd} v(slpd)=0 v(xsd.net1)={vdd} v(xsd.net2)=0 v(xsd.net3)={vdd}

* ==========================================================================
* run
* ==========================================================================
* One transient. It stops at every rising edge plus present, where the
* code, key, level and cal of the coming cycle are set from the decisions so
* far. After the last trial and after every measuring cycle it stops t_ahead
* before the edge instead, once cmp holds the decision.
* Cycle kinds: 0 warm-up, 1 trial, 3 match search, 4 miss search,
* 5 measuring.
.control
set num_threads=1
save v(cmp) v(ml) v(vref) v(xsa.ref) v(sae) v(xsa.outm) v(xsa.outr) v(holdg) v(vbp)
let supply        = @vdd[dc]
let t_period      = 5e-9
let t_first       = 2.5e-9
let t_present     = present

* plan
let warmups       = 1
let max_cycles    = 40
let max_measures  = 10
let split_max     = 400
let t_ahead       = 0.6e-9

* state
let k             = 1
let last_kind     = -1
let kind          = 0
let decision      = 0
let history       = 1
let code          = 16
let trial         = 16
let chosen        = 16
let queued        = 0
let next1         = 0
let next2         = 0
let job           = 0
let level         = 0.3
let offset_first  = -30
let offsets       = vector(4)
let has_offsets   = vector(4) * 0
let has_offset    = 0
let history2      = 1
let kind_before   = -1
let low           = 0
let high          = 0
let has_low       = 0
let has_high      = 0
let has_last      = 0
let x_last        = 0
let step          = 3
let target        = 0
let resolution    = 0.1
let measure_limit = 8
let measures      = 0
let across        = 0.08
let last_decision = -1
let residual      = 0
let untrimmed     = 0
let ref_x         = 0
let ref_mid       = 0
let code_last     = 16
let lsb_mv        = 2
let ref_low       = 0
let ref_high      = 0
let has_ref_low   = 0
let has_ref_high  = 0
let predicted     = 0
let has_predicted = 0

if t_present gt 0
  echo "present must not follow the rising edge"
  quit 1
end
if t_present lt -2.4e-9
  echo "present must follow the last decision"
  quit 1
end

let t_next        = t_first + t_present
stop when time = $&t_next
tran 5p 205n 0 50p

* delays after SAE at which the output split is read
let delays        = vector(7)
let delays[0]     = 200e-12
let delays[1]     = 300e-12
let delays[2]     = 400e-12
let delays[3]     = 500e-12
let delays[4]     = 650e-12
let delays[5]     = 800e-12
let delays[6]     = 1000e-12
let split         = vector(7)
let split_last    = vector(7)
let split_low     = vector(7)
let split_high    = vector(7)

while k le max_cycles
  let t_edge     = t_first + (k - 1) * t_period
  let t_last     = t_edge - t_period
  let last_cycle = k - 1
  if k gt 1
    let cmp_now  = v(cmp)[length(v(cmp)) - 1]
    let decision = cmp_now gt supply / 2
    if abs(cmp_now - supply / 2) lt 0.4 * supply
      echo "cmp undecided when read in cycle $&last_cycle"
      quit 1
    end
  end

  * ------------------------------------------------------------------------
  * checks on the last cycle
  * ------------------------------------------------------------------------
  if last_kind ge 0
    let t_sae = -1
    meas tran t_sae when v(sae)=0.1 rise=1 td=$&t_last > /dev/null
    if t_sae lt t_last
      echo "no SAE in cycle $&last_cycle"
      quit 1
    end
    if t_sae gt t_last + t_period / 2
      echo "no SAE in cycle $&last_cycle"
      quit 1
    end

    * The hold stage follows the latch only while an output is high, so cmp
    * is final once SAE has fallen, or once the outputs have split fully
    * while SAE is still high.
    let t_check = t_next - 300e-12
    let sae_c   = supply
    meas tran sae_c find v(sae) at=$&t_check > /dev/null
    if sae_c gt supply / 2
      let outm_c  = 0
      let outr_c  = 0
      meas tran outm_c find v(xsa.outm) at=$&t_check > /dev/null
      meas tran outr_c find v(xsa.outr) at=$&t_check > /dev/null
      if abs(outr_c - outm_c) lt 0.8 * supply
        echo "latch undecided when cycle $&last_cycle is read"
        quit 1
      end
    end
  end
  if last_kind eq 5
    meas tran t_release when v(holdg)=0.6 fall=1 td=$&t_last > /dev/null
    if t_sae lt t_release + 100e-12
      echo "SAE comes too soon after release in cycle $&last_cycle"
      quit 1
    end
  end
  if last_kind eq 3
    if decision eq 0
      echo "match search in cycle $&last_cycle decided miss"
      quit 1
    end
  end
  if last_kind eq 4
    if decision eq 1
      echo "miss search in cycle $&last_cycle decided match"
      quit 1
    end
  end

  * reference and VBP at SAE, last trial against the searches after it
  if last_kind eq 1
    meas tran ref_trial find v(xsa.ref) at=$&t_sae > /dev/null
    meas tran vbp_trial find v(vbp) at=$&t_sae > /dev/null
    if code eq 16
      let ref_mid = ref_trial
    end
  end
  if last_kind eq 3
    meas tran ref_match find v(xsa.ref) at=$&t_sae > /dev/null
    meas tran vbp_match find v(vbp) at=$&t_sae > /dev/null
  end
  if last_kind eq 4
    meas tran ref_miss find v(xsa.ref) at=$&t_sae > /dev/null
    meas tran vbp_miss find v(vbp) at=$&t_sae > /dev/null
  end

  * ------------------------------------------------------------------------
  * threshold search
  * ------------------------------------------------------------------------
  * The level for the next cycle comes from the line's offset against the
  * level in earlier measuring cycles, kept apart by the two decisions
  * before them, which move it. The line is read against vref at the
  * latch, never against ref, which carries the trim.
  let job_done = 0
  if last_kind eq 5
    meas tran ml_v find v(ml) at=$&t_sae > /dev/null
    meas tran vref_v find v(vref) at=$&t_sae > /dev/null
    meas tran ref_v find v(xsa.ref) at=$&t_sae > /dev/null
    let x_mv = 1000 * (ml_v - vref_v)
    let ref_x = 1000 * (ref_v - vref_v)
    let offset_read = x_mv - 1000 * (level - 0.3)
    let pair = 2 * history + history2
    if kind_before eq 5
      let offsets[pair] = offset_read
      let has_offsets[pair] = 1
    end
    if has_offset eq 0
      let offset_first = offset_read
      let has_offset = 1
    end
    let measures = measures + 1
    let i = 0
    while i lt 7
      let t_split = t_sae + delays[i]
      meas tran outm_v find v(xsa.outm) at=$&t_split > /dev/null
      meas tran outr_v find v(xsa.outr) at=$&t_split > /dev/null
      let split[i] = 1000 * (outr_v - outm_v)
      let i = i + 1
    end
    echo "cycle $&last_cycle job $&job code $&code history $&history level $&level x_mv $&x_mv ref_mv $&ref_x decision $&decision"

    * Reference at the chosen code by history, and from the first cycle at
    * mid-code the threshold that it predicts.
    if job eq 1
      if history
        let ref_high = ref_x
        let has_ref_high = 1
      else
        let ref_low = ref_x
        let has_ref_low = 1
      end
    end
    if job eq 3
      if has_predicted eq 0
        let ref_chosen = ref_low
        if has_ref_low eq 0
          let ref_chosen = ref_high
        end
        if history
          if has_ref_high
            let ref_chosen = ref_high
          end
        end
        let predicted = residual + ref_x - ref_chosen
        let has_predicted = 1
      end
    end

    * bracket from the decisions, with the output split at each end
    let newend = 0
    if decision
      if has_high eq 0
        let newend = 1
      else
        if x_mv lt high
          let newend = 1
        end
      end
      if newend
        let high = x_mv
        let i = 0
        while i lt 7
          let split_high[i] = split[i]
          let i = i + 1
        end
      end
      let has_high = 1
    else
      if has_low eq 0
        let newend = 1
      else
        if x_mv gt low
          let newend = 1
        end
      end
      if newend
        let low = x_mv
        let i = 0
        while i lt 7
          let split_low[i] = split[i]
          let i = i + 1
        end
      end
      let has_low = 1
    end

    * A decision of 0 above one of 1 is no error: the reference at SAE
    * depends on the decision before, by up to its restore error. The job
    * then ends with the middle of that band, and its width is printed.
    let bracketed = has_low and has_high
    if bracketed
      if high - low le 2 * resolution
        let job_done = 1
      end
    end

    * Estimate the threshold where the output split, read at the latest
    * delay at which both points are still under split_max, crosses zero:
    * between the bracket ends once there are two, else from the last two.
    let has_estimate = 0
    let i = 6
    while i ge 0
      if has_estimate eq 0
        let da = split_last[i]
        let xa = x_last
        let db = split[i]
        let xb = x_mv
        let usable = has_last
        if bracketed
          let da = split_low[i]
          let xa = low
          let db = split_high[i]
          let xb = high
          let usable = (da lt 0) and (db gt 0)
        end
        if usable
          if abs(da) le split_max
            if abs(db) le split_max
              if abs(db - da) gt 0.5
                let estimate = xb - db * (xb - xa) / (db - da)
                let has_estimate = 1
              end
            end
          end
        end
      end
      let i = i - 1
    end
    if bracketed eq 0
      if has_predicted
        let estimate = predicted
        let has_estimate = 1
      end
    end
    let i = 0
    while i lt 7
      let split_last[i] = split[i]
      let i = i + 1
    end
    let x_last = x_mv
    let has_last = 1

    * Next level: just across the estimate, at least a quarter inside the
    * bracket, or a quarter beyond it while there is no bracket, because the
    * split of a far point is compressed. The step across triples while
    * the decisions stay on one side.
    if job_done eq 0
      if decision eq last_decision
        let across = 3 * across
      else
        let across = 0.8 * resolution
      end
      let last_decision = decision
      if has_estimate
        let side = 1
        if decision
          let side = -1
        end
        let target = estimate + side * across
        if bracketed
          let inset = (high - low) / 4
          if target lt low + inset
            let target = low + inset
          end
          if target gt high - inset
            let target = high - inset
          end
        else
          let jump = target - x_mv
          let target = target + 0.25 * jump
          if abs(jump) gt 2 * step
            let target = x_mv + 2 * step * jump / abs(jump)
          end
        end
      else
        if bracketed
          let target = (low + high) / 2
        else
          if has_high
            let target = high - step
          else
            let target = low + step
          end
          let step = 2 * step
        end
      end

      if measures ge measure_limit
        if bracketed
          let job_done = 1
        end
      end
      if measures ge max_measures
        if bracketed eq 0
          echo "job $&job did not bracket its threshold in $&measures cycles"
          quit 1
        end
        let job_done = 1
      end
    end
  end

  * ------------------------------------------------------------------------
  * jobs: 1 residual, 3 mid-code, 4 done
  * ------------------------------------------------------------------------
  if job_done
    let value = (low + high) / 2
    let half  = abs(high - low) / 2
    let band  = 0
    if low gt high
      let band = low - high
    end
    let next_job = 4
    if job eq 1
      let residual = value
      echo "residual_halfwidth_mv = $&half"
      echo "residual_band_mv = $&band"
      let next_job = 3
      if chosen eq 16
        let untrimmed = residual
        let next_job = 4
      end
    end
    if job eq 3
      let untrimmed = value
      echo "untrimmed_halfwidth_mv = $&half"
      echo "untrimmed_band_mv = $&band"
    end
    let job = next_job
    if job eq 3
      let code          = 16
      let target        = residual + lsb_mv * (chosen - 16)
      let resolution    = 0.25
      let measure_limit = 5
    end
    let has_offset    = 0
    let has_offsets   = vector(4) * 0
    let has_low       = 0
    let has_high      = 0
    let has_last      = 0
    let measures      = 0
    let step          = 2
    let across        = 0.8 * resolution
    let last_decision = -1
  end

  * ------------------------------------------------------------------------
  * successive approximation as tcam_cal: cmp high clears the trial bit
  * ------------------------------------------------------------------------
  if last_kind eq 1
    let code_last = code
    if decision
      let code = code - trial
    end
    let trial = floor(trial / 2)
    let code = code + trial
    if trial eq 0
      if code_last ne 16
        let lsb_mv = 1000 * (ref_mid - ref_trial) / (code_last - 16)
      end
      let chosen = code
      alter vcal dc = 0
      alter vdone dc = $&supply
      let job           = 1
      let target        = 0
      let resolution    = 0.1
      let measure_limit = 8
      let queued        = 2
      let next1         = 4
      let next2         = 3
    end
  end

  * ------------------------------------------------------------------------
  * the coming cycle
  * ------------------------------------------------------------------------
  if job eq 4
    break
  end
  if job eq 0
    let kind = 1
    if k le warmups
      let kind = 0
    end
  else
    let kind = 5
    if queued gt 0
      let kind = next1
      let next1 = next2
      let queued = queued - 1
    end
  end

  let bits = code
  let bit4 = floor(bits / 16)
  let bits = bits - 16 * bit4
  let bit3 = floor(bits / 8)
  let bits = bits - 8 * bit3
  let bit2 = floor(bits / 4)
  let bits = bits - 4 * bit2
  let bit1 = floor(bits / 2)
  let bit0 = bits - 2 * bit1
  let v4 = bit4 * supply
  let v3 = bit3 * supply
  let v2 = bit2 * supply
  let v1 = bit1 * supply
  let v0 = bit0 * supply
  alter vb4 dc = $&v4
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  if kind eq 4
    alter vkey dc = 0
  else
    alter vkey dc = $&supply
  end
  if kind ge 5
    let offset_now = offset_first
    let pair = 2 * decision + history
    let twin = 2 * decision + 1 - history
    if has_offsets[twin]
      let offset_now = offsets[twin]
    end
    if has_offsets[pair]
      let offset_now = offsets[pair]
    end
    let level = 0.3 + (target - offset_now) / 1000
    alter vlvl dc = $&level
    alter vmeas dc = $&supply
    alter vhist dc = 0
  else
    alter vmeas dc = 0
    alter vhist dc = $&supply
  end

  * The last trial and every measuring cycle are read, and the next cycle
  * set, t_ahead before their end: clk is low, SAE has fallen and the hold
  * stage has the decision. The bench switch, the race gates and the key
  * then wait for the edge. cal_done is accepted in this low phase, so no
  * idle cycle follows calibration, and the mid-code of the last job gets a
  * whole low phase to settle.
  let history2    = history
  let history     = decision
  let kind_before = last_kind
  let last_kind   = kind
  let k           = k + 1
  let ahead       = kind eq 5
  if kind eq 1
    if trial eq 1
      let ahead = 1
    end
  end
  let t_next      = t_first + (k - 1) * t_period + t_present
  if ahead
    let t_next    = t_first + (k - 1) * t_period - t_ahead
  end
  stop when time = $&t_next
  resume
end

* ==========================================================================
* figures
* ==========================================================================
if job lt 4
  echo "ran out of cycles in job $&job"
  quit 1
end
let residual_mv  = abs(residual)
let untrimmed_mv = abs(untrimmed)
let cycles       = k - 1
echo "trim_code = $&chosen"
echo "residual_signed_mv = $&residual"
echo "untrimmed_signed_mv = $&untrimmed"
echo "residual_mv = $&residual_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "cycles = $&cycles"
let r1 = 1000 * (ref_trial - 0.3)
let r2 = 1000 * (ref_miss - 0.3)
let r3 = 1000 * (ref_match - 0.3)
let b2 = 1000 * (vbp_miss - vbp_trial)
let b3 = 1000 * (vbp_match - vbp_trial)
echo "reference at SAE from vref, mV: last trial $&r1, miss search $&r2, match search $&r3"
echo "VBP at SAE from the last trial, mV: miss search $&b2, match search $&b3"
rusage
rusage traniter
.endc

.end
