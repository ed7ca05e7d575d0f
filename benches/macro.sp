arisematch macro bench: write, calibrate and search 32 keys
* ==========================================================================
* macro.sp   whole macro on transistors with tcam_cal in d_cosim
* ==========================================================================
* Run with `make macro` (signoff sim at typical). signoff replaces the model
* lines and the kit cells below with those of each corner.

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
.include ../cells/wl_driver.spice
.include ../cells/bl_driver.spice
.include ../cells/address_buffer.spice
.include ../cells/search_gate.spice
.include ../cells/tcam_word.spice
.include ../cells/arisematch.spice

* At sf_hot with the default reltol, ngspice rejected a step about 47 ps after
* a rising edge and backed up past an event it had already handed to
* Icarus, which the shim reports as a time reversal and voids the run. A
* reltol of 0.9e-3 moved the steps off that point until fast_hot met it
* too; 0.8e-3 clears both.
.option method=gear klu xtrtol=7 reltol=0.8e-3

* ==========================================================================
* supplies and analog inputs
* ==========================================================================
Vdd   vpwr   0 {vdd}                                 $ supply net named vpwr: ngspice drops a node named vdd from a long instance line
Vrefs vref_s 0 0.3
Rrefs vref_s vref 500                                  $ the specification's 500 ohm reference source
Ibias ibias  0 10u                                     $ drawn from the macro's PMOS diode

* ==========================================================================
* digital inputs, cases from tests/cases
* ==========================================================================
.include macro_stimulus.spice

* ==========================================================================
* macro
* ==========================================================================
Xdut clk se we wa0 wa1 wa2 wa3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14
+ wd15 wc0 wc1 wc2 wc3 wc4 wc5 wc6 wc7 wc8 wc9 wc10 wc11 wc12 wc13 wc14 wc15 key0 key1 key2 key3
+ key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 kc0 kc1 kc2 kc3 kc4 kc5 kc6
+ kc7 kc8 kc9 kc10 kc11 kc12 kc13 kc14 kc15 vref ibias match0 match1 match2 match3 match4 match5
+ match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 cal_done trim0
+ trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14
+ trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27
+ trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40
+ trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53
+ trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66
+ trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79
+ cmpn0 cmpn1 cmpn2 cmpn3 cmpn4 cmpn5 cmpn6 cmpn7 cmpn8 cmpn9 cmpn10 cmpn11 cmpn12 cmpn13 cmpn14
+ cmpn15 trimd0 trimd1 trimd2 trimd3 trimd4 trimd5 trimd6 trimd7 trimd8 trimd9 trimd10 trimd11
+ trimd12 trimd13 trimd14 trimd15 trimd16 trimd17 trimd18 trimd19 trimd20 trimd21 trimd22
+ trimd23 trimd24 trimd25 trimd26 trimd27 trimd28 trimd29 trimd30 trimd31 trimd32 trimd33
+ trimd34 trimd35 trimd36 trimd37 trimd38 trimd39 trimd40 trimd41 trimd42 trimd43 trimd44
+ trimd45 trimd46 trimd47 trimd48 trimd49 trimd50 trimd51 trimd52 trimd53 trimd54 trimd55
+ trimd56 trimd57 trimd58 trimd59 trimd60 trimd61 trimd62 trimd63 trimd64 trimd65 trimd66
+ trimd67 trimd68 trimd69 trimd70 trimd71 trimd72 trimd73 trimd74 trimd75 trimd76 trimd77
+ trimd78 trimd79 cald cal_doned vpwr 0 arisematch

* flag loads
Cm0  match0  0 20f
Cm1  match1  0 20f
Cm2  match2  0 20f
Cm3  match3  0 20f
Cm4  match4  0 20f
Cm5  match5  0 20f
Cm6  match6  0 20f
Cm7  match7  0 20f
Cm8  match8  0 20f
Cm9  match9  0 20f
Cm10 match10 0 20f
Cm11 match11 0 20f
Cm12 match12 0 20f
Cm13 match13 0 20f
Cm14 match14 0 20f
Cm15 match15 0 20f

* ==========================================================================
* calibration logic, tcam_cal in d_cosim
* ==========================================================================
* Vectors follow tcam_cal_cosim, most significant bit first: in {clk, rst_n,
* cmp_n[15:0]}, out {cal, cal_done, trim[79:0]}. The macro holds the kit
* inverters and buffers on the analog side of every bridge.
Aadc [ clk rst_n cmpn15 cmpn14 cmpn13 cmpn12 cmpn11 cmpn10 cmpn9 cmpn8 cmpn7 cmpn6 cmpn5 cmpn4
+ cmpn3 cmpn2 cmpn1 cmpn0 ]
+ [ d_clk d_rst_n d_cmpn15 d_cmpn14 d_cmpn13 d_cmpn12 d_cmpn11 d_cmpn10 d_cmpn9 d_cmpn8 d_cmpn7
+ d_cmpn6 d_cmpn5 d_cmpn4 d_cmpn3 d_cmpn2 d_cmpn1 d_cmpn0 ] cal_adc
Acal [ d_clk d_rst_n d_cmpn15 d_cmpn14 d_cmpn13 d_cmpn12 d_cmpn11 d_cmpn10 d_cmpn9 d_cmpn8
+ d_cmpn7 d_cmpn6 d_cmpn5 d_cmpn4 d_cmpn3 d_cmpn2 d_cmpn1 d_cmpn0 ]
+ [ d_cald d_cal_doned d_trim79 d_trim78 d_trim77 d_trim76 d_trim75 d_trim74 d_trim73 d_trim72
+ d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim64 d_trim63 d_trim62
+ d_trim61 d_trim60 d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53 d_trim52
+ d_trim51 d_trim50 d_trim49 d_trim48 d_trim47 d_trim46 d_trim45 d_trim44 d_trim43 d_trim42
+ d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32
+ d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22
+ d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12
+ d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1
+ d_trim0 ] cal_logic
Adac [ d_cald d_cal_doned d_trim79 d_trim78 d_trim77 d_trim76 d_trim75 d_trim74 d_trim73
+ d_trim72 d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim64 d_trim63
+ d_trim62 d_trim61 d_trim60 d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53
+ d_trim52 d_trim51 d_trim50 d_trim49 d_trim48 d_trim47 d_trim46 d_trim45 d_trim44 d_trim43
+ d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33
+ d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23
+ d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13
+ d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2
+ d_trim1 d_trim0 ]
+ [ cald cal_doned trimd79 trimd78 trimd77 trimd76 trimd75 trimd74 trimd73 trimd72 trimd71
+ trimd70 trimd69 trimd68 trimd67 trimd66 trimd65 trimd64 trimd63 trimd62 trimd61 trimd60
+ trimd59 trimd58 trimd57 trimd56 trimd55 trimd54 trimd53 trimd52 trimd51 trimd50 trimd49
+ trimd48 trimd47 trimd46 trimd45 trimd44 trimd43 trimd42 trimd41 trimd40 trimd39 trimd38
+ trimd37 trimd36 trimd35 trimd34 trimd33 trimd32 trimd31 trimd30 trimd29 trimd28 trimd27
+ trimd26 trimd25 trimd24 trimd23 trimd22 trimd21 trimd20 trimd19 trimd18 trimd17 trimd16
+ trimd15 trimd14 trimd13 trimd12 trimd11 trimd10 trimd9 trimd8 trimd7 trimd6 trimd5 trimd4
+ trimd3 trimd2 trimd1 trimd0 ] cal_dac

.model cal_adc   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tcam_cal.vvp"] delay=1p
.model cal_dac   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* ==========================================================================
* run
* ==========================================================================
* The waveforms go to macro_wave.txt in the run folder; benches/macro_post.py
* reads them and prints the figures.
.control
save v(clk) v(rst_n) v(cal_done) i(vdd)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
save v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19)
save v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29)
save v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38) v(trim39)
save v(trim40) v(trim41) v(trim42) v(trim43) v(trim44) v(trim45) v(trim46) v(trim47) v(trim48) v(trim49)
save v(trim50) v(trim51) v(trim52) v(trim53) v(trim54) v(trim55) v(trim56) v(trim57) v(trim58) v(trim59)
save v(trim60) v(trim61) v(trim62) v(trim63) v(trim64) v(trim65) v(trim66) v(trim67) v(trim68) v(trim69)
save v(trim70) v(trim71) v(trim72) v(trim73) v(trim74) v(trim75) v(trim76) v(trim77) v(trim78) v(trim79)
tran 50p 240n 0 50p
set wr_singlescale
set wr_vecnames
wrdata macro_wave.txt v(clk) v(rst_n) v(cal_done) i(vdd)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
+ v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9)
+ v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19)
+ v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29)
+ v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38) v(trim39)
+ v(trim40) v(trim41) v(trim42) v(trim43) v(trim44) v(trim45) v(trim46) v(trim47) v(trim48) v(trim49)
+ v(trim50) v(trim51) v(trim52) v(trim53) v(trim54) v(trim55) v(trim56) v(trim57) v(trim58) v(trim59)
+ v(trim60) v(trim61) v(trim62) v(trim63) v(trim64) v(trim65) v(trim66) v(trim67) v(trim68) v(trim69)
+ v(trim70) v(trim71) v(trim72) v(trim73) v(trim74) v(trim75) v(trim76) v(trim77) v(trim78) v(trim79)
rusage totiter
rusage trantime
.endc

.end
