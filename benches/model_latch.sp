arisematch model block: sense latch trim transfer and integration time
* ==========================================================================
* model_latch.sp   trim transfer in DC, one decision in a transient
* ==========================================================================
* Run by the model bench, which puts the corner's models, the cells and the
* kit's standard cells after the title line.
.option method=gear reltol=1e-4

* ==========================================================================
* supplies, bias and reference
* ==========================================================================
Vdd   vpwr   0 {vdd}
Ibias ibias  0 10u
Xbias ibias  vbp vbpt vpwr 0 bias_mirror
Vrefs vref_s 0 0.3
Rrefs vref_s vref 500

* ==========================================================================
* controls
* ==========================================================================
* sae idles low and rises at 1 ns through a kit buffer into the other 15
* latches' load; clk and stb stay high, as in a search.
Vsae  sae_s  0 PULSE(0 {vdd} 1n 50p 50p 2n 5n)
Rsae  sae_s  sae_i 100
Xbsae sae    sae_i vpwr 0 sg13g2_buf_8
XCsae sae    0 cap_cmim w=8u l=8u
Vclk  clk    0 {vdd}
Vcal  cal    0 0
Vb0   trim0  0 0
Vb1   trim1  0 0
Vb2   trim2  0 0
Vb3   trim3  0 0
Vb4   trim4  0 {vdd}

* ==========================================================================
* line and latch
* ==========================================================================
* The line is held 5 mV above vref through the word's capacitance.
Vml   ml_s   0 0.305
Rml   ml_s   ml 2k
XCml  ml     0 cap_cmim w=7.3u l=7.3u
Xsa   ml vref sae clk clk 0 vpwr trim0 trim1 trim2 trim3 trim4 cal vbpt cmp flag vpwr 0 sense_latch
Cflag flag   0 20f
.ic v(xsa.h)=0 v(flag)=0

.nodeset v(ibias)={vdd-0.6} v(vbp)={vdd-0.6} v(vbpt)={vdd-0.6}

* ==========================================================================
* trim transfer and decision
* ==========================================================================
* ref against vref with sae low, at every code in a search and at mid-code
* in calibration, where the half-unit branch is on. The pair integrates
* from the tail's rise through half supply until the common level of outm
* and outr leaves ground by 50 mV.
.control
set num_threads=1
let supply = @vdd[dc]
let code = 0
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
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  alter vb4 dc = $&v4
  op
  let shift = 1000 * (v(xsa.ref) - v(vref))
  echo "ref_mv_$&code = $&shift"
  if code eq 16
    let vref_mv = 1000 * v(vref)
    echo "vref_mv = $&vref_mv"
  end
  let code = code + 1
end

alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = $&supply
alter vcal dc = $&supply
alter vclk dc = 0
op
let shift = 1000 * (v(xsa.ref) - v(vref))
echo "ref_cal_mv = $&shift"
alter vcal dc = 0
alter vclk dc = $&supply

save v(sae) v(xsa.outm) v(xsa.outr) v(xsa.xm) v(xsa.xr) v(xsa.tail)
tran 5p 2.5n 0 10p
let half = supply / 2
let common = (v(xsa.outm) + v(xsa.outr)) / 2
let inner  = (v(xsa.xm) + v(xsa.xr)) / 2
meas tran t_start when v(xsa.tail)=half rise=1
meas tran t_end when common=0.05 rise=1
let t_mid = (t_start + t_end) / 2
meas tran x_mid find inner at=t_mid
meas tran tail_mid find v(xsa.tail) at=t_mid
let integration_ps = 1e12 * (t_end - t_start)
let inner_mv = 1000 * x_mid
let tail_mv = 1000 * tail_mid
echo "integration_ps = $&integration_ps"
echo "inner_mv = $&inner_mv"
echo "tail_mv = $&tail_mv"
rusage totiter
echo model_deck_done
.endc

.end
