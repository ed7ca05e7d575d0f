arisematch race bench: race sources, bias lines and replica timing
* ==========================================================================
* race.sp   seventeen race sources, one word and the replica
* ==========================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include ../cells/tcam_cell.spice
.include ../cells/sl_driver.spice
.include ../cells/search_gate.spice
.include ../cells/ml_source.spice
.include ../cells/replica_ml.spice
.include ../cells/bias_mirror.spice
.option method=gear reltol=1e-4

* ==========================================================================
* supply and bias
* ==========================================================================
Vdd   vpwr  0 {vdd}
Ibias ibias 0 10u
Xbias ibias vbp vbpt vpwr 0 bias_mirror

* trim mirrors of the 16 latches on vbpt, 40 units and 4 um2 each
XT0  0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV0  0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT1  0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV1  0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT2  0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV2  0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT3  0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV3  0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT4  0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV4  0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT5  0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV5  0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT6  0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV6  0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT7  0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV7  0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT8  0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV8  0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT9  0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV9  0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT10 0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV10 0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT11 0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV11 0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT12 0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV12 0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT13 0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV13 0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT14 0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV14 0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT15 0 vbpt vpwr vpwr sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XV15 0 vbpt vpwr vpwr sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ==========================================================================
* clock and controls
* ==========================================================================
* Three calibration cycles (rising edges at 2, 7 and 12 ns), then three
* searches: match, one-bit miss, match. cal, cal_done and se change at the
* falling edge at 14.5 ns, key0 at the launching edges.
Vclk  clk_s  0 PULSE(0 {vdd} 2n 50p 50p 2.45n 5n)
Rclk  clk_s  clk_i 100
Xbclk clk    clk_i vpwr 0 sg13g2_buf_4
XCclk clk    0 cparasitic c=56f                       $ 16 latches' clock pins and wire

Vcal  cal_s  0 PWL(0 {vdd} 14.5n {vdd} 14.55n 0)
Vdone done_s 0 PWL(0 0 14.5n 0 14.55n {vdd})
Vse   se_s   0 PWL(0 0 14.5n 0 14.55n {vdd})
Vkey  key_s  0 PWL(0 {vdd} 22n {vdd} 22.05n 0 27n 0 27.05n {vdd})
Rcal  cal_s  cal_i  100
Rdone done_s done_i 100
Rse   se_s   se_i   100
Rkey  key_s  key_i  100
Xbcal cal      cal_i  vpwr 0 sg13g2_buf_1
Xbdn  cal_done done_i vpwr 0 sg13g2_buf_1
Xbse  se       se_i   vpwr 0 sg13g2_buf_1
Xbkey key0     key_i  vpwr 0 sg13g2_buf_1

Xgate clk se 0 cal_done cal sae stb race raceb rstb wstb pre tg tgb vpwr 0 search_gate
XCstb stb   0 cparasitic c=29f                        $ 16 flag stages and wire
XCtg  tg    0 cparasitic c=29f                        $ 16 cal gates and wire
XCtgb tgb   0 cparasitic c=32f
XCwst wstb  0 cparasitic c=20f                        $ 16 word-line decoders
XCrc  race  0 cparasitic c=16f                        $ wire to the 16 sources
XCrcb raceb 0 cparasitic c=16f
XCpre pre   0 cparasitic c=16f

* ==========================================================================
* replica and sense enable
* ==========================================================================
Xrep  rstb sae vbp vpwr 0 replica_ml

* sae input of each latch, and 100 um of line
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
* word 0: 16 cells storing 1, key 1 in every column but key0
* ==========================================================================
Xsl0  sl0 slb0 key0 vpwr stb vpwr 0 sl_driver
Xsl1  sl1 slb1 vpwr vpwr stb vpwr 0 sl_driver
Xsl2  sl2 slb2 vpwr vpwr stb vpwr 0 sl_driver
Xsl3  sl3 slb3 vpwr vpwr stb vpwr 0 sl_driver
Xsl4  sl4 slb4 vpwr vpwr stb vpwr 0 sl_driver
Xsl5  sl5 slb5 vpwr vpwr stb vpwr 0 sl_driver
Xsl6  sl6 slb6 vpwr vpwr stb vpwr 0 sl_driver
Xsl7  sl7 slb7 vpwr vpwr stb vpwr 0 sl_driver
Xsl8  sl8 slb8 vpwr vpwr stb vpwr 0 sl_driver
Xsl9  sl9 slb9 vpwr vpwr stb vpwr 0 sl_driver
Xsl10 sl10 slb10 vpwr vpwr stb vpwr 0 sl_driver
Xsl11 sl11 slb11 vpwr vpwr stb vpwr 0 sl_driver
Xsl12 sl12 slb12 vpwr vpwr stb vpwr 0 sl_driver
Xsl13 sl13 slb13 vpwr vpwr stb vpwr 0 sl_driver
Xsl14 sl14 slb14 vpwr vpwr stb vpwr 0 sl_driver
Xsl15 sl15 slb15 vpwr vpwr stb vpwr 0 sl_driver

* each search-line pair carries 15 more compare gates and 64 um of wire
XCs0  sl0  0 cparasitic c=26f
XCb0  slb0 0 cparasitic c=26f
XCs1  sl1  0 cparasitic c=26f
XCb1  slb1 0 cparasitic c=26f
XCs2  sl2  0 cparasitic c=26f
XCb2  slb2 0 cparasitic c=26f
XCs3  sl3  0 cparasitic c=26f
XCb3  slb3 0 cparasitic c=26f
XCs4  sl4  0 cparasitic c=26f
XCb4  slb4 0 cparasitic c=26f
XCs5  sl5  0 cparasitic c=26f
XCb5  slb5 0 cparasitic c=26f
XCs6  sl6  0 cparasitic c=26f
XCb6  slb6 0 cparasitic c=26f
XCs7  sl7  0 cparasitic c=26f
XCb7  slb7 0 cparasitic c=26f
XCs8  sl8  0 cparasitic c=26f
XCb8  slb8 0 cparasitic c=26f
XCs9  sl9  0 cparasitic c=26f
XCb9  slb9 0 cparasitic c=26f
XCs10 sl10  0 cparasitic c=26f
XCb10 slb10 0 cparasitic c=26f
XCs11 sl11  0 cparasitic c=26f
XCb11 slb11 0 cparasitic c=26f
XCs12 sl12  0 cparasitic c=26f
XCb12 slb12 0 cparasitic c=26f
XCs13 sl13  0 cparasitic c=26f
XCb13 slb13 0 cparasitic c=26f
XCs14 sl14  0 cparasitic c=26f
XCb14 slb14 0 cparasitic c=26f
XCs15 sl15  0 cparasitic c=26f
XCb15 slb15 0 cparasitic c=26f

Xc0  ml sl0 slb0 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc1  ml sl1 slb1 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc2  ml sl2 slb2 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc3  ml sl3 slb3 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc4  ml sl4 slb4 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc5  ml sl5 slb5 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc6  ml sl6 slb6 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc7  ml sl7 slb7 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc8  ml sl8 slb8 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc9  ml sl9 slb9 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc10 ml sl10 slb10 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc11 ml sl11 slb11 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc12 ml sl12 slb12 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc13 ml sl13 slb13 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc14 ml sl14 slb14 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell
Xc15 ml sl15 slb15 vpwr 0 0 vpwr vpwr vpwr 0 tcam_cell

Xsrc  ml vbp race raceb pre vpwr 0 ml_source
XCw   ml 0 cparasitic c=10f                           $ word ML wire
XPin  0 ml 0 vpwr sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ latch input pair, 4.5 fF with the next line
XNin  ml 0 0 0    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ cal gate junctions

* ==========================================================================
* words 1 to 15: sources into their own lines
* ==========================================================================
* Odd words hold a one-bit miss, a 9 kohm stack to ground.
Xsrc1  ml1  vbp race raceb pre vpwr 0 ml_source
XCml1  ml1  0 cparasitic c=52f
XRml1  ml1  0 0 rppd w=0.5u l=17u b=0
Xsrc2  ml2  vbp race raceb pre vpwr 0 ml_source
XCml2  ml2  0 cparasitic c=52f
Xsrc3  ml3  vbp race raceb pre vpwr 0 ml_source
XCml3  ml3  0 cparasitic c=52f
XRml3  ml3  0 0 rppd w=0.5u l=17u b=0
Xsrc4  ml4  vbp race raceb pre vpwr 0 ml_source
XCml4  ml4  0 cparasitic c=52f
Xsrc5  ml5  vbp race raceb pre vpwr 0 ml_source
XCml5  ml5  0 cparasitic c=52f
XRml5  ml5  0 0 rppd w=0.5u l=17u b=0
Xsrc6  ml6  vbp race raceb pre vpwr 0 ml_source
XCml6  ml6  0 cparasitic c=52f
Xsrc7  ml7  vbp race raceb pre vpwr 0 ml_source
XCml7  ml7  0 cparasitic c=52f
XRml7  ml7  0 0 rppd w=0.5u l=17u b=0
Xsrc8  ml8  vbp race raceb pre vpwr 0 ml_source
XCml8  ml8  0 cparasitic c=52f
Xsrc9  ml9  vbp race raceb pre vpwr 0 ml_source
XCml9  ml9  0 cparasitic c=52f
XRml9  ml9  0 0 rppd w=0.5u l=17u b=0
Xsrc10 ml10 vbp race raceb pre vpwr 0 ml_source
XCml10 ml10 0 cparasitic c=52f
Xsrc11 ml11 vbp race raceb pre vpwr 0 ml_source
XCml11 ml11 0 cparasitic c=52f
XRml11 ml11 0 0 rppd w=0.5u l=17u b=0
Xsrc12 ml12 vbp race raceb pre vpwr 0 ml_source
XCml12 ml12 0 cparasitic c=52f
Xsrc13 ml13 vbp race raceb pre vpwr 0 ml_source
XCml13 ml13 0 cparasitic c=52f
XRml13 ml13 0 0 rppd w=0.5u l=17u b=0
Xsrc14 ml14 vbp race raceb pre vpwr 0 ml_source
XCml14 ml14 0 cparasitic c=52f
Xsrc15 ml15 vbp race raceb pre vpwr 0 ml_source
XCml15 ml15 0 cparasitic c=52f
XRml15 ml15 0 0 rppd w=0.5u l=17u b=0

* ==========================================================================
* measurements
* ==========================================================================
* Cycle 3 is the last calibration cycle, cycle 5 a one-bit miss and cycle 6
* a match. Each figure is read at the 50% point of sae in its cycle. The
* mirror's drain voltage is the least of vdd - src over the three searches,
* for the word's source.
.control
set num_threads=1
save v(vpwr) v(rstb) v(sae) v(ml) v(vbp) v(vbpt) v(xsrc.src)
tran 10p 29.5n 0 20p

meas tran supply find v(vpwr) at=1n
let half = supply / 2
meas tran sae3   when v(sae)=half rise=1 td=12n
meas tran sae5   when v(sae)=half rise=1 td=22n
meas tran rstb6  when v(rstb)=half rise=1 td=26.9n
meas tran sae6   when v(sae)=half rise=1 td=27n
meas tran match  find v(ml)   at=sae6
meas tran miss   find v(ml)   at=sae5
meas tran vbp3   find v(vbp)  at=sae3
meas tran vbp6   find v(vbp)  at=sae6
meas tran vbpt3  find v(vbpt) at=sae3
meas tran vbpt6  find v(vbpt) at=sae6
meas tran src_hi max v(xsrc.src) from=26.9n to=sae6
meas tran src_lo min v(xsrc.src) from=26.9n to=sae6
let mirror_vsd = v(vpwr) - v(xsrc.src)
meas tran vsd_lo min mirror_vsd from=16.9n to=29.5n

let sae_delay_ns     = 1e9 * (sae6 - rstb6)
let v_match_mv       = 1e3 * match
let v_miss_mv        = 1e3 * miss
let vbp_cal_mv       = 1e3 * vbp3
let vbp_search_mv    = 1e3 * vbp6
let vbpt_cal_mv      = 1e3 * vbpt3
let vbpt_search_mv   = 1e3 * vbpt6
let src_swing_mv     = 1e3 * (src_hi - src_lo)
let mirror_vsd_mv    = 1e3 * vsd_lo
echo "sae_delay_ns = $&sae_delay_ns"
echo "v_match_mv = $&v_match_mv"
echo "v_miss_mv = $&v_miss_mv"
echo "vbp_cal_mv = $&vbp_cal_mv"
echo "vbp_search_mv = $&vbp_search_mv"
echo "vbpt_cal_mv = $&vbpt_cal_mv"
echo "vbpt_search_mv = $&vbpt_search_mv"
echo "src_swing_mv = $&src_swing_mv"
echo "mirror_vsd_mv = $&mirror_vsd_mv"
wrdata race_wave.txt v(ml) v(sae)
.endc

.end
