arisematch model block: sense latch noise at its integrating bias
* ==========================================================================
* model_noise.sp   pair noise while integrating, reference noise at restore
* ==========================================================================
* Run by the model bench, which puts the corner's models, the cells and the
* parameter inner (the pair's drain level half-way through integration)
* after the title line. ngspice has no periodic noise analysis, so each
* phase is frozen at a DC bias and analysed with .noise.
.option method=gear reltol=1e-4

* ==========================================================================
* supplies, bias and reference
* ==========================================================================
Vdd   vpwr   0 {vdd}
Ibias ibias  0 10u
Xbias ibias  vbp vbpt vpwr 0 bias_mirror
Vrefs vref_s 0 DC 0.3 AC 1
Rrefs vref_s vref 500

* ==========================================================================
* latch integrating: sae high, pair drains and outputs held
* ==========================================================================
* The held drains return the pair's current through current-controlled
* sources, so v(dm, dr) is the pair's differential output current (1 V/A).
Vml   ml     0 DC 0.3 AC 1
Vsae  sae    0 {vdd}
Vrh   xsa.ref  0 0.3
Vxm   xsa.xm   0 {inner}
Vxr   xsa.xr   0 {inner}
Vom   xsa.outm 0 0
Vor   xsa.outr 0 0
Hdm   dm     0 Vxm 1
Hdr   dr     0 Vxr 1
Xsa   ml vref sae vpwr vpwr 0 vpwr 0 0 0 0 vpwr 0 vbpt cmp flag vpwr 0 sense_latch

* ==========================================================================
* second latch restoring its reference: sae low
* ==========================================================================
Vml2  ml2    0 0.3
Xrs   ml2 vref 0 vpwr vpwr 0 vpwr 0 0 0 0 vpwr 0 vbpt cmp2 flag2 vpwr 0 sense_latch

.nodeset v(ibias)={vdd-0.6} v(vbp)={vdd-0.6} v(vbpt)={vdd-0.6}

* ==========================================================================
* analyses
* ==========================================================================
* The pair's input-referred spectrum is written out for weighting by the
* integration window. The reference's noise is integrated over the band,
* which is what its capacitor holds when the restore switch opens.
.control
set num_threads=1
noise v(dm, dr) vml dec 20 1k 100g
wrdata pair_noise.txt noise1.inoise_spectrum
noise v(xrs.ref) vrefs dec 20 1k 100g
let ref_noise_uv = 1e6 * noise4.onoise_total
echo "ref_noise_uv = $&ref_noise_uv"
op
let tail_op_mv = 1000 * v(xsa.tail)
let pair_ua = 1e6 * (i(vxm) + i(vxr))
echo "tail_op_mv = $&tail_op_mv"
echo "pair_ua = $&pair_ua"
rusage totiter
echo model_deck_done
.endc

.end
