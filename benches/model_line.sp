arisematch model block: matched and one-bit-miss match lines at held levels
* ==========================================================================
* model_line.sp   line capacitance and miss-stack current
* ==========================================================================
* Run by the model bench, which puts the corner's models and the cells after
* the title line. Both lines carry 16 cells, the race source steered onto
* the line, the sense latch in its search state before sae, and the wire.
* A third, matched line is ramped by a bench current for its capacitance.
.option method=gear reltol=1e-4

* ==========================================================================
* supply, bias and static controls
* ==========================================================================
Vdd   vpwr  0 {vdd}
Ibias ibias 0 10u
Xbias ibias vbp vbpt vpwr 0 bias_mirror
Vslh  slh   0 {vdd}
Vrefs vref_s 0 0.3
Rrefs vref_s vref 500

* ==========================================================================
* matched word: key 1 against stored 1 in every column
* ==========================================================================
* The word line is tied high so that the bit lines hold X = 1 and Y = 0.
Xm0  mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm1  mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm2  mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm3  mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm4  mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm5  mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm6  mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm7  mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm8  mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm9  mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm10 mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm11 mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm12 mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm13 mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm14 mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm15 mlm slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xsm   mlm vbp vpwr vpwr 0 vpwr 0 ml_source
Xlm   mlm vref 0 vpwr vpwr 0 vpwr 0 0 0 0 vpwr 0 vbpt cmpm flagm vpwr 0 sense_latch
XCwm  mlm 0 cparasitic c=10f
Vm    mlm 0 DC 0.25

* ==========================================================================
* one-bit miss: stored 0 in column 0, key 1 there
* ==========================================================================
Xx0  mlx slh 0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Xx1  mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx2  mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx3  mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx4  mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx5  mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx6  mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx7  mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx8  mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx9  mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx10 mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx11 mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx12 mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx13 mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx14 mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx15 mlx slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xsx   mlx vbp vpwr vpwr 0 vpwr 0 ml_source
Xlx   mlx vref 0 vpwr vpwr 0 vpwr 0 0 0 0 vpwr 0 vbpt cmpx flagx vpwr 0 sense_latch
XCwx  mlx 0 cparasitic c=10f
Vx    mlx 0 DC 0.25


* ==========================================================================
* matched word charged by a bench current
* ==========================================================================
* Its source stays in the sink and its precharge opens at 0.1 ns; the bench
* current then ramps the line, and the time between levels gives C = I dt/dV.
* Measured so rather than by AC: the small-signal capacitance came out about
* 8% above the ramp's, which a raced word follows.
Xr0  mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr1  mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr2  mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr3  mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr4  mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr5  mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr6  mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr7  mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr8  mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr9  mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr10 mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr11 mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr12 mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr13 mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr14 mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xr15 mlr slh 0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xsr   mlr vbp 0 vpwr prer vpwr 0 ml_source
Xlr   mlr vref 0 vpwr vpwr 0 vpwr 0 0 0 0 vpwr 0 vbpt cmpr flagr vpwr 0 sense_latch
XCwr  mlr 0 cparasitic c=10f
Vprer prer 0 PULSE({vdd} 0 0.1n 20p 20p 100n 200n)
.param ramp = 20u
.csparam ramp = {ramp}
Iramp 0 mlr PULSE(0 {ramp} 0.2n 10p 10p 100n 200n)

.nodeset v(ibias)={vdd-0.6} v(vbp)={vdd-0.6} v(vbpt)={vdd-0.6}

* ==========================================================================
* levels
* ==========================================================================
* The miss stack's current is the matched line's held current less the miss
* line's, so the sources and the leakage of the other cells cancel.
.control
set num_threads=1
let k = 0
foreach level 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.6 0.7 0.8
  alter vm dc = $level
  alter vx dc = $level
  op
  let stack = 1e6 * (i(vm) - i(vx))
  echo "stack_ua_$&k = $&stack"
  echo "stack_v_$&k = $level"
  let k = k + 1
end

save v(mlr)
tran 5p 2n
let k = 0
foreach level 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
  meas tran crossing when v(mlr)=$level rise=1
  let crossing_ps = 1e12 * crossing
  echo "ramp_ps_$&k = $&crossing_ps"
  echo "ramp_v_$&k = $level"
  let k = k + 1
end
let ramp_ua = 1e6 * ramp
echo "ramp_ua = $&ramp_ua"
rusage totiter
echo model_deck_done
.endc

.end
