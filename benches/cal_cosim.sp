tcam_cal d_cosim hook-up, typical corner
* ==========================================================================
* cal_cosim.sp   tcam_cal in d_cosim with kit cells and bridges
* ==========================================================================
* The compiled logic is read from ../tcam_cal.vvp, relative to the run
* folder, which also holds the kit's .spiceinit. From the repository root:
*   iverilog -g2012 -o build/tcam_cal.vvp rtl/tcam_cal_cosim.sv rtl/tcam_cal.sv
*   cd build/cal_cosim && ngspice -b ../../benches/cal_cosim.sp
* ngspice lower-cases the path in sim_args, so it must not contain capitals.
* A missing file only gives a warning (input counts 18/0), and the checks
* below then fail.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param supply = 1.20
.param period = 5n

* ==========================================================================
* calibration logic with its bridges
* ==========================================================================
* The d_cosim vectors follow the ports of tcam_cal_cosim, most significant
* bit first: in {clk, rst_n, cmp_n[15:0]}, out {cal, cal_done, trim[79:0]}.

.subckt tcam_cal_io clk rst_n
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14 cmp15
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63
+ trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79
+ cal cal_done vdd vss

* latch decisions, inverted by kit cells
Xinv0   cmpb0   cmp0   vdd vss sg13g2_inv_1
Xinv1   cmpb1   cmp1   vdd vss sg13g2_inv_1
Xinv2   cmpb2   cmp2   vdd vss sg13g2_inv_1
Xinv3   cmpb3   cmp3   vdd vss sg13g2_inv_1
Xinv4   cmpb4   cmp4   vdd vss sg13g2_inv_1
Xinv5   cmpb5   cmp5   vdd vss sg13g2_inv_1
Xinv6   cmpb6   cmp6   vdd vss sg13g2_inv_1
Xinv7   cmpb7   cmp7   vdd vss sg13g2_inv_1
Xinv8   cmpb8   cmp8   vdd vss sg13g2_inv_1
Xinv9   cmpb9   cmp9   vdd vss sg13g2_inv_1
Xinv10  cmpb10  cmp10  vdd vss sg13g2_inv_1
Xinv11  cmpb11  cmp11  vdd vss sg13g2_inv_1
Xinv12  cmpb12  cmp12  vdd vss sg13g2_inv_1
Xinv13  cmpb13  cmp13  vdd vss sg13g2_inv_1
Xinv14  cmpb14  cmp14  vdd vss sg13g2_inv_1
Xinv15  cmpb15  cmp15  vdd vss sg13g2_inv_1

* analog to digital
Aadc [clk rst_n cmpb15 cmpb14 cmpb13 cmpb12 cmpb11 cmpb10 cmpb9
+ cmpb8 cmpb7 cmpb6 cmpb5 cmpb4 cmpb3 cmpb2 cmpb1 cmpb0]
+ [d_clk d_rst_n d_cmpb15 d_cmpb14 d_cmpb13 d_cmpb12 d_cmpb11 d_cmpb10 d_cmpb9
+ d_cmpb8 d_cmpb7 d_cmpb6 d_cmpb5 d_cmpb4 d_cmpb3 d_cmpb2 d_cmpb1 d_cmpb0] cal_adc

* logic
* The output delay is the model's smallest, so the kit buffers set the edge.
Acal [d_clk d_rst_n d_cmpb15 d_cmpb14 d_cmpb13 d_cmpb12 d_cmpb11 d_cmpb10 d_cmpb9
+ d_cmpb8 d_cmpb7 d_cmpb6 d_cmpb5 d_cmpb4 d_cmpb3 d_cmpb2 d_cmpb1 d_cmpb0]
+ [d_cal d_cal_done d_trim79 d_trim78 d_trim77 d_trim76 d_trim75 d_trim74 d_trim73 d_trim72
+ d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim64 d_trim63 d_trim62
+ d_trim61 d_trim60 d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53 d_trim52
+ d_trim51 d_trim50 d_trim49 d_trim48 d_trim47 d_trim46 d_trim45 d_trim44 d_trim43 d_trim42
+ d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32
+ d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22
+ d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12
+ d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2
+ d_trim1 d_trim0] cal_logic

* digital to analog
Adac [d_cal d_cal_done d_trim79 d_trim78 d_trim77 d_trim76 d_trim75 d_trim74 d_trim73 d_trim72
+ d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim64 d_trim63 d_trim62
+ d_trim61 d_trim60 d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53 d_trim52
+ d_trim51 d_trim50 d_trim49 d_trim48 d_trim47 d_trim46 d_trim45 d_trim44 d_trim43 d_trim42
+ d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32
+ d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22
+ d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12
+ d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2
+ d_trim1 d_trim0]
+ [a_cal a_cal_done a_trim79 a_trim78 a_trim77 a_trim76 a_trim75 a_trim74 a_trim73 a_trim72
+ a_trim71 a_trim70 a_trim69 a_trim68 a_trim67 a_trim66 a_trim65 a_trim64 a_trim63 a_trim62
+ a_trim61 a_trim60 a_trim59 a_trim58 a_trim57 a_trim56 a_trim55 a_trim54 a_trim53 a_trim52
+ a_trim51 a_trim50 a_trim49 a_trim48 a_trim47 a_trim46 a_trim45 a_trim44 a_trim43 a_trim42
+ a_trim41 a_trim40 a_trim39 a_trim38 a_trim37 a_trim36 a_trim35 a_trim34 a_trim33 a_trim32
+ a_trim31 a_trim30 a_trim29 a_trim28 a_trim27 a_trim26 a_trim25 a_trim24 a_trim23 a_trim22
+ a_trim21 a_trim20 a_trim19 a_trim18 a_trim17 a_trim16 a_trim15 a_trim14 a_trim13 a_trim12
+ a_trim11 a_trim10 a_trim9 a_trim8 a_trim7 a_trim6 a_trim5 a_trim4 a_trim3 a_trim2
+ a_trim1 a_trim0] cal_dac

.model cal_adc   adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=20p fall_delay=20p
.model cal_logic d_cosim    simulation="ivlng" sim_args=["../tcam_cal.vvp"] delay=1p
.model cal_dac   dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=20p t_fall=20p

* output buffers
Xbuf_cal      cal       a_cal       vdd vss sg13g2_buf_1
Xbuf_cal_done cal_done  a_cal_done  vdd vss sg13g2_buf_1
Xbuf_trim0    trim0     a_trim0     vdd vss sg13g2_buf_1
Xbuf_trim1    trim1     a_trim1     vdd vss sg13g2_buf_1
Xbuf_trim2    trim2     a_trim2     vdd vss sg13g2_buf_1
Xbuf_trim3    trim3     a_trim3     vdd vss sg13g2_buf_1
Xbuf_trim4    trim4     a_trim4     vdd vss sg13g2_buf_1
Xbuf_trim5    trim5     a_trim5     vdd vss sg13g2_buf_1
Xbuf_trim6    trim6     a_trim6     vdd vss sg13g2_buf_1
Xbuf_trim7    trim7     a_trim7     vdd vss sg13g2_buf_1
Xbuf_trim8    trim8     a_trim8     vdd vss sg13g2_buf_1
Xbuf_trim9    trim9     a_trim9     vdd vss sg13g2_buf_1
Xbuf_trim10   trim10    a_trim10    vdd vss sg13g2_buf_1
Xbuf_trim11   trim11    a_trim11    vdd vss sg13g2_buf_1
Xbuf_trim12   trim12    a_trim12    vdd vss sg13g2_buf_1
Xbuf_trim13   trim13    a_trim13    vdd vss sg13g2_buf_1
Xbuf_trim14   trim14    a_trim14    vdd vss sg13g2_buf_1
Xbuf_trim15   trim15    a_trim15    vdd vss sg13g2_buf_1
Xbuf_trim16   trim16    a_trim16    vdd vss sg13g2_buf_1
Xbuf_trim17   trim17    a_trim17    vdd vss sg13g2_buf_1
Xbuf_trim18   trim18    a_trim18    vdd vss sg13g2_buf_1
Xbuf_trim19   trim19    a_trim19    vdd vss sg13g2_buf_1
Xbuf_trim20   trim20    a_trim20    vdd vss sg13g2_buf_1
Xbuf_trim21   trim21    a_trim21    vdd vss sg13g2_buf_1
Xbuf_trim22   trim22    a_trim22    vdd vss sg13g2_buf_1
Xbuf_trim23   trim23    a_trim23    vdd vss sg13g2_buf_1
Xbuf_trim24   trim24    a_trim24    vdd vss sg13g2_buf_1
Xbuf_trim25   trim25    a_trim25    vdd vss sg13g2_buf_1
Xbuf_trim26   trim26    a_trim26    vdd vss sg13g2_buf_1
Xbuf_trim27   trim27    a_trim27    vdd vss sg13g2_buf_1
Xbuf_trim28   trim28    a_trim28    vdd vss sg13g2_buf_1
Xbuf_trim29   trim29    a_trim29    vdd vss sg13g2_buf_1
Xbuf_trim30   trim30    a_trim30    vdd vss sg13g2_buf_1
Xbuf_trim31   trim31    a_trim31    vdd vss sg13g2_buf_1
Xbuf_trim32   trim32    a_trim32    vdd vss sg13g2_buf_1
Xbuf_trim33   trim33    a_trim33    vdd vss sg13g2_buf_1
Xbuf_trim34   trim34    a_trim34    vdd vss sg13g2_buf_1
Xbuf_trim35   trim35    a_trim35    vdd vss sg13g2_buf_1
Xbuf_trim36   trim36    a_trim36    vdd vss sg13g2_buf_1
Xbuf_trim37   trim37    a_trim37    vdd vss sg13g2_buf_1
Xbuf_trim38   trim38    a_trim38    vdd vss sg13g2_buf_1
Xbuf_trim39   trim39    a_trim39    vdd vss sg13g2_buf_1
Xbuf_trim40   trim40    a_trim40    vdd vss sg13g2_buf_1
Xbuf_trim41   trim41    a_trim41    vdd vss sg13g2_buf_1
Xbuf_trim42   trim42    a_trim42    vdd vss sg13g2_buf_1
Xbuf_trim43   trim43    a_trim43    vdd vss sg13g2_buf_1
Xbuf_trim44   trim44    a_trim44    vdd vss sg13g2_buf_1
Xbuf_trim45   trim45    a_trim45    vdd vss sg13g2_buf_1
Xbuf_trim46   trim46    a_trim46    vdd vss sg13g2_buf_1
Xbuf_trim47   trim47    a_trim47    vdd vss sg13g2_buf_1
Xbuf_trim48   trim48    a_trim48    vdd vss sg13g2_buf_1
Xbuf_trim49   trim49    a_trim49    vdd vss sg13g2_buf_1
Xbuf_trim50   trim50    a_trim50    vdd vss sg13g2_buf_1
Xbuf_trim51   trim51    a_trim51    vdd vss sg13g2_buf_1
Xbuf_trim52   trim52    a_trim52    vdd vss sg13g2_buf_1
Xbuf_trim53   trim53    a_trim53    vdd vss sg13g2_buf_1
Xbuf_trim54   trim54    a_trim54    vdd vss sg13g2_buf_1
Xbuf_trim55   trim55    a_trim55    vdd vss sg13g2_buf_1
Xbuf_trim56   trim56    a_trim56    vdd vss sg13g2_buf_1
Xbuf_trim57   trim57    a_trim57    vdd vss sg13g2_buf_1
Xbuf_trim58   trim58    a_trim58    vdd vss sg13g2_buf_1
Xbuf_trim59   trim59    a_trim59    vdd vss sg13g2_buf_1
Xbuf_trim60   trim60    a_trim60    vdd vss sg13g2_buf_1
Xbuf_trim61   trim61    a_trim61    vdd vss sg13g2_buf_1
Xbuf_trim62   trim62    a_trim62    vdd vss sg13g2_buf_1
Xbuf_trim63   trim63    a_trim63    vdd vss sg13g2_buf_1
Xbuf_trim64   trim64    a_trim64    vdd vss sg13g2_buf_1
Xbuf_trim65   trim65    a_trim65    vdd vss sg13g2_buf_1
Xbuf_trim66   trim66    a_trim66    vdd vss sg13g2_buf_1
Xbuf_trim67   trim67    a_trim67    vdd vss sg13g2_buf_1
Xbuf_trim68   trim68    a_trim68    vdd vss sg13g2_buf_1
Xbuf_trim69   trim69    a_trim69    vdd vss sg13g2_buf_1
Xbuf_trim70   trim70    a_trim70    vdd vss sg13g2_buf_1
Xbuf_trim71   trim71    a_trim71    vdd vss sg13g2_buf_1
Xbuf_trim72   trim72    a_trim72    vdd vss sg13g2_buf_1
Xbuf_trim73   trim73    a_trim73    vdd vss sg13g2_buf_1
Xbuf_trim74   trim74    a_trim74    vdd vss sg13g2_buf_1
Xbuf_trim75   trim75    a_trim75    vdd vss sg13g2_buf_1
Xbuf_trim76   trim76    a_trim76    vdd vss sg13g2_buf_1
Xbuf_trim77   trim77    a_trim77    vdd vss sg13g2_buf_1
Xbuf_trim78   trim78    a_trim78    vdd vss sg13g2_buf_1
Xbuf_trim79   trim79    a_trim79    vdd vss sg13g2_buf_1
.ends tcam_cal_io

* ==========================================================================
* stimulus
* ==========================================================================
* Rising clock edges start at multiples of 5 ns and rst_n is released at
* 12.5 ns, so edges 1 to 8 after release fall at 15 to 50 ns. The latch
* decision read at edge n + 1 is driven 1 ns after edge n. Word i holds
* code_i, and cmp = 1 clears the trial bit. Before the first counted
* decision every cmp is high and after cal_done every cmp toggles, so early
* or late sampling moves the codes.

.param code_0  = 0
.param code_1  = 31
.param code_2  = 16
.param code_3  = 15
.param code_4  = 21
.param code_5  = 10
.param code_6  = 1
.param code_7  = 30
.param code_8  = 17
.param code_9  = 14
.param code_10 = 24
.param code_11 = 7
.param code_12 = 19
.param code_13 = 12
.param code_14 = 27
.param code_15 = 4

.csparam code_0  = {code_0}
.csparam code_1  = {code_1}
.csparam code_2  = {code_2}
.csparam code_3  = {code_3}
.csparam code_4  = {code_4}
.csparam code_5  = {code_5}
.csparam code_6  = {code_6}
.csparam code_7  = {code_7}
.csparam code_8  = {code_8}
.csparam code_9  = {code_9}
.csparam code_10 = {code_10}
.csparam code_11 = {code_11}
.csparam code_12 = {code_12}
.csparam code_13 = {code_13}
.csparam code_14 = {code_14}
.csparam code_15 = {code_15}

.subckt cmp_drive cmp params: code=0
.param b4 = {floor(code/16)%2}
.param b3 = {floor(code/8)%2}
.param b2 = {floor(code/4)%2}
.param b1 = {floor(code/2)%2}
.param b0 = {code%2}
Vcmp src 0 PWL(
+ 0      {supply}          25.95n {supply}
+ 26n    {supply*(1-b4)}   30.95n {supply*(1-b4)}
+ 31n    {supply*(1-b3)}   35.95n {supply*(1-b3)}
+ 36n    {supply*(1-b2)}   40.95n {supply*(1-b2)}
+ 41n    {supply*(1-b1)}   45.95n {supply*(1-b1)}
+ 46n    {supply*(1-b0)}   50.95n {supply*(1-b0)}
+ 51n    {supply*b0}       55.95n {supply*b0}
+ 56n    {supply*(1-b0)}   60.95n {supply*(1-b0)}
+ 61n    {supply*b0}       65.95n {supply*b0}
+ 66n    {supply*(1-b0)})
Rsrc src cmp 1k
.ends cmp_drive

* supply, clock and reset
Vdd  vdd     0 {supply}
Vclk clk_src 0 PWL(0 0 25p {supply} 2.5n {supply} 2.55n 0 {period} 0) r=0
Vrst rst_src 0 PWL(0 0 12.475n 0 12.525n {supply})
Rclk clk_src clk   1k
Rrst rst_src rst_n 1k

* latch decisions
Xdrive0   cmp0   cmp_drive code={code_0}
Xdrive1   cmp1   cmp_drive code={code_1}
Xdrive2   cmp2   cmp_drive code={code_2}
Xdrive3   cmp3   cmp_drive code={code_3}
Xdrive4   cmp4   cmp_drive code={code_4}
Xdrive5   cmp5   cmp_drive code={code_5}
Xdrive6   cmp6   cmp_drive code={code_6}
Xdrive7   cmp7   cmp_drive code={code_7}
Xdrive8   cmp8   cmp_drive code={code_8}
Xdrive9   cmp9   cmp_drive code={code_9}
Xdrive10  cmp10  cmp_drive code={code_10}
Xdrive11  cmp11  cmp_drive code={code_11}
Xdrive12  cmp12  cmp_drive code={code_12}
Xdrive13  cmp13  cmp_drive code={code_13}
Xdrive14  cmp14  cmp_drive code={code_14}
Xdrive15  cmp15  cmp_drive code={code_15}

* device under test
Xcal clk rst_n
+ cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14 cmp15
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47
+ trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63
+ trim64 trim65 trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79
+ cal cal_done vdd 0 tcam_cal_io

.csparam supply = {supply}
.csparam period = {period}

* ==========================================================================
* run and checks
* ==========================================================================

.control
set num_threads=1

save clk rst_n cal cal_done
let bit_index = 0
while bit_index lt 80
  save trim$&bit_index
  let bit_index = bit_index + 1
end

tran 10p 80n
linearize

* cal_done timing
* The edge count holds while cal_done follows its edge by less than the
* release leads the next edge (2.5 ns here).
let half      = supply / 2
let t_release = -1
let t_done    = -1
let t_cal_low = -1
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done    when v(cal_done)=$&half rise=1
meas tran t_cal_low when v(cal)=$&half fall=1
let cal_cycles = floor((t_done - t_release) / period) + 1
let t_done_ns  = t_done * 1e9
let failures   = 0
if t_release lt 0 or t_done lt t_release
  let cal_cycles = 99
  let failures   = failures + 1
end
if cal_cycles ne 8
  let failures = failures + 1
end
if abs(t_cal_low - t_done) gt 100p
  let failures = failures + 1
end

* output levels in reset (10 ns, point 1000 of the 10 ps grid) and at the end
* A level within 10% of the supply from mid-rail counts as unknown.
let at_reset = 1000
let at_end   = length(time) - 1
compose expected values $&code_0 $&code_1 $&code_2 $&code_3 $&code_4 $&code_5 $&code_6 $&code_7
+ $&code_8 $&code_9 $&code_10 $&code_11 $&code_12 $&code_13 $&code_14 $&code_15
let unknown_outputs = 0

let status = vector(4)
let status[0] = v(cal)[$&at_reset]
let status[1] = v(cal_done)[$&at_reset]
let status[2] = v(cal)[$&at_end]
let status[3] = v(cal_done)[$&at_end]
let unknown_outputs = unknown_outputs + (abs(status[0] - half) lt 0.1 * supply)
let unknown_outputs = unknown_outputs + (abs(status[1] - half) lt 0.1 * supply)
let unknown_outputs = unknown_outputs + (abs(status[2] - half) lt 0.1 * supply)
let unknown_outputs = unknown_outputs + (abs(status[3] - half) lt 0.1 * supply)
let failures = failures + (status[0] lt half) + (status[1] gt half)
let failures = failures + (status[2] gt half) + (status[3] lt half)

let word = 0
while word lt 16
  let reset_code    = 0
  let final_code    = 0
  let expected_code = expected[word]
  let bit = 0
  while bit lt 5
    let bit_index   = 5 * word + bit
    let level_reset = v(trim$&bit_index)[$&at_reset]
    let level_end   = v(trim$&bit_index)[$&at_end]
    let unknown_outputs = unknown_outputs + (abs(level_reset - half) lt 0.1 * supply)
    let unknown_outputs = unknown_outputs + (abs(level_end - half) lt 0.1 * supply)
    let reset_code = reset_code + (level_reset gt half) * 2^bit
    let final_code = final_code + (level_end gt half) * 2^bit
    let bit = bit + 1
  end
  let failures = failures + (reset_code ne 16) + (final_code ne expected_code)
  echo "word $&word code $&final_code expected $&expected_code in reset $&reset_code"
  let word = word + 1
end

echo "cal_cycles = $&cal_cycles"
echo "t_done_ns = $&t_done_ns"
echo "failures = $&failures"
echo "unknown_outputs = $&unknown_outputs"
.endc

.end
