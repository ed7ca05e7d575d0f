arisematch model reference: one matched and one one-bit-miss word on transistors
* ==========================================================================
* model_word.sp   matched and one-bit-miss words, transistors
* ==========================================================================
* Run by the model bench, which puts the corner's models, the cells and the
* kit's standard cells after the title line. The words share the search
* lines; the miss word stores 0 in column 0, so key 1 there is its miss.
.option method=gear reltol=1e-4

* ==========================================================================
* supply, bias and controls
* ==========================================================================
Vdd   vpwr  0 {vdd}
Ibias ibias 0 10u
Xbias ibias vbp vbpt vpwr 0 bias_mirror

Vclk  clk_s  0 PULSE(0 {vdd} 2n 50p 50p 2.45n 5n)
Rclk  clk_s  clk_i 100
Xbclk clk    clk_i vpwr 0 sg13g2_buf_4
XCclk clk    0 cparasitic c=56f

Vhigh hi_s   0 {vdd}
Rhigh hi_s   hi_i 100
Xbse  se       hi_i vpwr 0 sg13g2_buf_1
Xbdn  cal_done hi_i vpwr 0 sg13g2_buf_1
Xbcal cal      0    vpwr 0 sg13g2_buf_1

Xgate clk se 0 cal_done cal sae stb race raceb rstb wstb pre tg tgb vpwr 0 search_gate
XCstb stb   0 cparasitic c=29f
XCtg  tg    0 cparasitic c=29f
XCtgb tgb   0 cparasitic c=32f
XCwst wstb  0 cparasitic c=20f
XCrc  race  0 cparasitic c=16f
XCrcb raceb 0 cparasitic c=16f
XCpre pre   0 cparasitic c=16f

* ==========================================================================
* replica and sense-enable load of 16 latches
* ==========================================================================
Xrep  rstb sae vbp vpwr 0 replica_ml
XSN0  sel0  sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP0  sel0  sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN1  sel1  sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP1  sel1  sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN2  sel2  sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP2  sel2  sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN3  sel3  sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP3  sel3  sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN4  sel4  sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP4  sel4  sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN5  sel5  sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP5  sel5  sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN6  sel6  sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP6  sel6  sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN7  sel7  sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP7  sel7  sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN8  sel8  sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP8  sel8  sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN9  sel9  sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP9  sel9  sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN10 sel10 sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP10 sel10 sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN11 sel11 sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP11 sel11 sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN12 sel12 sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP12 sel12 sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN13 sel13 sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP13 sel13 sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN14 sel14 sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP14 sel14 sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN15 sel15 sae 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP15 sel15 sae vpwr vpwr sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCsae sae 0 cparasitic c=16f

* ==========================================================================
* search-line drivers, key 1 in every column
* ==========================================================================
Xsl0  sl0  slb0  vpwr vpwr stb vpwr 0 sl_driver
Xsl1  sl1  slb1  vpwr vpwr stb vpwr 0 sl_driver
Xsl2  sl2  slb2  vpwr vpwr stb vpwr 0 sl_driver
Xsl3  sl3  slb3  vpwr vpwr stb vpwr 0 sl_driver
Xsl4  sl4  slb4  vpwr vpwr stb vpwr 0 sl_driver
Xsl5  sl5  slb5  vpwr vpwr stb vpwr 0 sl_driver
Xsl6  sl6  slb6  vpwr vpwr stb vpwr 0 sl_driver
Xsl7  sl7  slb7  vpwr vpwr stb vpwr 0 sl_driver
Xsl8  sl8  slb8  vpwr vpwr stb vpwr 0 sl_driver
Xsl9  sl9  slb9  vpwr vpwr stb vpwr 0 sl_driver
Xsl10 sl10 slb10 vpwr vpwr stb vpwr 0 sl_driver
Xsl11 sl11 slb11 vpwr vpwr stb vpwr 0 sl_driver
Xsl12 sl12 slb12 vpwr vpwr stb vpwr 0 sl_driver
Xsl13 sl13 slb13 vpwr vpwr stb vpwr 0 sl_driver
Xsl14 sl14 slb14 vpwr vpwr stb vpwr 0 sl_driver
Xsl15 sl15 slb15 vpwr vpwr stb vpwr 0 sl_driver

* each pair carries 16 compare gates and 64 um of wire
XCs0  sl0   0 cparasitic c=27f
XCb0  slb0  0 cparasitic c=27f
XCs1  sl1   0 cparasitic c=27f
XCb1  slb1  0 cparasitic c=27f
XCs2  sl2   0 cparasitic c=27f
XCb2  slb2  0 cparasitic c=27f
XCs3  sl3   0 cparasitic c=27f
XCb3  slb3  0 cparasitic c=27f
XCs4  sl4   0 cparasitic c=27f
XCb4  slb4  0 cparasitic c=27f
XCs5  sl5   0 cparasitic c=27f
XCb5  slb5  0 cparasitic c=27f
XCs6  sl6   0 cparasitic c=27f
XCb6  slb6  0 cparasitic c=27f
XCs7  sl7   0 cparasitic c=27f
XCb7  slb7  0 cparasitic c=27f
XCs8  sl8   0 cparasitic c=27f
XCb8  slb8  0 cparasitic c=27f
XCs9  sl9   0 cparasitic c=27f
XCb9  slb9  0 cparasitic c=27f
XCs10 sl10  0 cparasitic c=27f
XCb10 slb10 0 cparasitic c=27f
XCs11 sl11  0 cparasitic c=27f
XCb11 slb11 0 cparasitic c=27f
XCs12 sl12  0 cparasitic c=27f
XCb12 slb12 0 cparasitic c=27f
XCs13 sl13  0 cparasitic c=27f
XCb13 slb13 0 cparasitic c=27f
XCs14 sl14  0 cparasitic c=27f
XCb14 slb14 0 cparasitic c=27f
XCs15 sl15  0 cparasitic c=27f
XCb15 slb15 0 cparasitic c=27f

* ==========================================================================
* words under test
* ==========================================================================
Vtr4  trim4  0 {vdd}
Vrefs vref_s 0 0.3
Rrefs vref_s vref 500

Xm0  mlm sl0 slb0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm1  mlm sl1 slb1 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm2  mlm sl2 slb2 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm3  mlm sl3 slb3 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm4  mlm sl4 slb4 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm5  mlm sl5 slb5 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm6  mlm sl6 slb6 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm7  mlm sl7 slb7 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm8  mlm sl8 slb8 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm9  mlm sl9 slb9 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm10 mlm sl10 slb10 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm11 mlm sl11 slb11 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm12 mlm sl12 slb12 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm13 mlm sl13 slb13 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm14 mlm sl14 slb14 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xm15 mlm sl15 slb15 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xsm  mlm vbp race raceb pre vpwr 0 ml_source
XCwm mlm 0 cparasitic c=10f
Xlm  mlm vref sae stb clk tg tgb 0 0 0 0 trim4 cal vbpt cmpm flagm vpwr 0 sense_latch
Cfm  flagm 0 20f

Xx0  mlx sl0 slb0 0 vpwr vpwr 0 vpwr vpwr 0 tcam_cell
Xx1  mlx sl1 slb1 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx2  mlx sl2 slb2 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx3  mlx sl3 slb3 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx4  mlx sl4 slb4 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx5  mlx sl5 slb5 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx6  mlx sl6 slb6 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx7  mlx sl7 slb7 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx8  mlx sl8 slb8 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx9  mlx sl9 slb9 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx10 mlx sl10 slb10 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx11 mlx sl11 slb11 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx12 mlx sl12 slb12 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx13 mlx sl13 slb13 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx14 mlx sl14 slb14 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xx15 mlx sl15 slb15 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xsx  mlx vbp race raceb pre vpwr 0 ml_source
XCwx mlx 0 cparasitic c=10f
Xlx  mlx vref sae stb clk tg tgb 0 0 0 0 trim4 cal vbpt cmpx flagx vpwr 0 sense_latch
Cfx  flagx 0 20f

* ==========================================================================
* the other fourteen race sources
* ==========================================================================
Xw2  ml2 vbp race raceb pre vpwr 0 ml_source
Xw3  ml3 vbp race raceb pre vpwr 0 ml_source
Xw4  ml4 vbp race raceb pre vpwr 0 ml_source
Xw5  ml5 vbp race raceb pre vpwr 0 ml_source
Xw6  ml6 vbp race raceb pre vpwr 0 ml_source
Xw7  ml7 vbp race raceb pre vpwr 0 ml_source
Xw8  ml8 vbp race raceb pre vpwr 0 ml_source
Xw9  ml9 vbp race raceb pre vpwr 0 ml_source
Xw10 ml10 vbp race raceb pre vpwr 0 ml_source
Xw11 ml11 vbp race raceb pre vpwr 0 ml_source
Xw12 ml12 vbp race raceb pre vpwr 0 ml_source
Xw13 ml13 vbp race raceb pre vpwr 0 ml_source
Xw14 ml14 vbp race raceb pre vpwr 0 ml_source
Xw15 ml15 vbp race raceb pre vpwr 0 ml_source
XC2  ml2 0 cparasitic c=52f
XC3  ml3 0 cparasitic c=52f
XC4  ml4 0 cparasitic c=52f
XC5  ml5 0 cparasitic c=52f
XC6  ml6 0 cparasitic c=52f
XC7  ml7 0 cparasitic c=52f
XC8  ml8 0 cparasitic c=52f
XC9  ml9 0 cparasitic c=52f
XC10 ml10 0 cparasitic c=52f
XC11 ml11 0 cparasitic c=52f
XC12 ml12 0 cparasitic c=52f
XC13 ml13 0 cparasitic c=52f
XC14 ml14 0 cparasitic c=52f
XC15 ml15 0 cparasitic c=52f

* ==========================================================================
* one search
* ==========================================================================
* Both lines are read at the sense instant, the 50% point of sae.
.control
set num_threads=1
save v(clk) v(sae) v(mlm) v(mlx)
tran 5p 5n 0 20p
let half = @vdd[dc] / 2
meas tran t_clk when v(clk)=half rise=1
meas tran t_sae when v(sae)=half rise=1
meas tran v_m find v(mlm) at=t_sae
meas tran v_x find v(mlx) at=t_sae
let word_sense_ns = 1e9 * (t_sae - t_clk)
let match_mv = 1e3 * v_m
let miss_mv  = 1e3 * v_x
echo "word_sense_ns = $&word_sense_ns"
echo "match_mv = $&match_mv"
echo "miss_mv = $&miss_mv"
rusage totiter
echo model_deck_done
.endc

.end
