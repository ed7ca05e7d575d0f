arisematch write bench: word-line fall against the write hold
* ==========================================================================
* write.sp   write path of one column and two words
* ==========================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include ../cells/tcam_cell.spice
.include ../cells/address_buffer.spice
.include ../cells/wl_driver.spice
.include ../cells/bl_driver.spice
.include ../cells/search_gate.spice

.param hold = 0.8n
.option method=gear reltol=1e-4 klu

* ==========================================================================
* supply and clock
* ==========================================================================
Vdd   vpwr  0 {vdd}
Vclk  clk_s 0 PULSE(0 {vdd} 5n 50p 50p 2.45n 5n)
Rclk  clk_s clk_i 100
Xbclk clk   clk_i vpwr 0 sg13g2_buf_1

* ==========================================================================
* write inputs, changed at exactly the hold after clk falls
* ==========================================================================
* Cycle 1 (edge at 5 ns) writes word 1 with D = 1 and cycle 2 writes word 0
* with D = 0, each flipping its cell in column 0. Address and data change at
* exactly the hold after each write, towards the other word and the other
* data, while the last word line may still be falling. Cycle 3 writes word 1
* with D = 1 again.
.param t1 = {7.5n + hold}
.param t2 = {12.5n + hold}
Vwe  we_s  0 {vdd}
Vwa0 wa0_s 0 PWL(0 {vdd} {t1} {vdd} {t1 + 50p} 0 {t2} 0 {t2 + 50p} {vdd})
Vwd  wd_s  0 PWL(0 {vdd} {t1} {vdd} {t1 + 50p} 0 {t2} 0 {t2 + 50p} {vdd})
Vwc  wc_s  0 {vdd}
Xbwe  we  we_s  vpwr 0 sg13g2_buf_1
Xbwa0 wa0 wa0_s vpwr 0 sg13g2_buf_1
Xbwd  wd  wd_s  vpwr 0 sg13g2_buf_1
Xbwc  wc  wc_s  vpwr 0 sg13g2_buf_1

* ==========================================================================
* search gate, address buffers, decoders
* ==========================================================================
Xgate clk 0 we vpwr 0 sae stb race raceb rstb wstb pre tg tgb vpwr 0 search_gate
Xab0 at0 ab0 wa0 vpwr 0 address_buffer
Xab1 at1 ab1 0   vpwr 0 address_buffer
Xab2 at2 ab2 0   vpwr 0 address_buffer
Xab3 at3 ab3 0   vpwr 0 address_buffer

Xwl0  wl0  ab0 ab1 ab2 ab3 wstb vpwr 0 wl_driver
Xwl1  wl1  at0 ab1 ab2 ab3 wstb vpwr 0 wl_driver
Xwl2  wl2  ab0 at1 ab2 ab3 wstb vpwr 0 wl_driver
Xwl3  wl3  at0 at1 ab2 ab3 wstb vpwr 0 wl_driver
Xwl4  wl4  ab0 ab1 at2 ab3 wstb vpwr 0 wl_driver
Xwl5  wl5  at0 ab1 at2 ab3 wstb vpwr 0 wl_driver
Xwl6  wl6  ab0 at1 at2 ab3 wstb vpwr 0 wl_driver
Xwl7  wl7  at0 at1 at2 ab3 wstb vpwr 0 wl_driver
Xwl8  wl8  ab0 ab1 ab2 at3 wstb vpwr 0 wl_driver
Xwl9  wl9  at0 ab1 ab2 at3 wstb vpwr 0 wl_driver
Xwl10 wl10 ab0 at1 ab2 at3 wstb vpwr 0 wl_driver
Xwl11 wl11 at0 at1 ab2 at3 wstb vpwr 0 wl_driver
Xwl12 wl12 ab0 ab1 at2 at3 wstb vpwr 0 wl_driver
Xwl13 wl13 at0 ab1 at2 at3 wstb vpwr 0 wl_driver
Xwl14 wl14 ab0 at1 at2 at3 wstb vpwr 0 wl_driver
Xwl15 wl15 at0 at1 at2 at3 wstb vpwr 0 wl_driver

* ==========================================================================
* column 0 and the two word lines
* ==========================================================================
* Word 1 and word 0 get their 16 cells, so their lines see 64 access gates.
* Column 0 has a real cell in each of the two words; the other 14 words'
* access drains on its bit lines are 14 idle cells.
Xbl0 blx blxb bly blyb wd wc vpwr 0 bl_driver

Xw1c0  0 0 0 blx  blxb  bly  blyb  wl1 vpwr 0 tcam_cell
Xw1c1  0 0 0 vpwr 0 0 vpwr  wl1 vpwr 0 tcam_cell
Xw1c2  0 0 0 vpwr 0 0 vpwr  wl1 vpwr 0 tcam_cell
Xw1c3  0 0 0 vpwr 0 0 vpwr  wl1 vpwr 0 tcam_cell
Xw1c4  0 0 0 vpwr 0 0 vpwr  wl1 vpwr 0 tcam_cell
Xw1c5  0 0 0 vpwr 0 0 vpwr  wl1 vpwr 0 tcam_cell
Xw1c6  0 0 0 vpwr 0 0 vpwr  wl1 vpwr 0 tcam_cell
Xw1c7  0 0 0 vpwr 0 0 vpwr  wl1 vpwr 0 tcam_cell
Xw1c8  0 0 0 vpwr 0 0 vpwr  wl1 vpwr 0 tcam_cell
Xw1c9  0 0 0 vpwr 0 0 vpwr  wl1 vpwr 0 tcam_cell
Xw1c10 0 0 0 vpwr 0 0 vpwr wl1 vpwr 0 tcam_cell
Xw1c11 0 0 0 vpwr 0 0 vpwr wl1 vpwr 0 tcam_cell
Xw1c12 0 0 0 vpwr 0 0 vpwr wl1 vpwr 0 tcam_cell
Xw1c13 0 0 0 vpwr 0 0 vpwr wl1 vpwr 0 tcam_cell
Xw1c14 0 0 0 vpwr 0 0 vpwr wl1 vpwr 0 tcam_cell
Xw1c15 0 0 0 vpwr 0 0 vpwr wl1 vpwr 0 tcam_cell

Xw0c0  0 0 0 blx  blxb  bly  blyb  wl0 vpwr 0 tcam_cell
Xw0c1  0 0 0 vpwr 0 0 vpwr  wl0 vpwr 0 tcam_cell
Xw0c2  0 0 0 vpwr 0 0 vpwr  wl0 vpwr 0 tcam_cell
Xw0c3  0 0 0 vpwr 0 0 vpwr  wl0 vpwr 0 tcam_cell
Xw0c4  0 0 0 vpwr 0 0 vpwr  wl0 vpwr 0 tcam_cell
Xw0c5  0 0 0 vpwr 0 0 vpwr  wl0 vpwr 0 tcam_cell
Xw0c6  0 0 0 vpwr 0 0 vpwr  wl0 vpwr 0 tcam_cell
Xw0c7  0 0 0 vpwr 0 0 vpwr  wl0 vpwr 0 tcam_cell
Xw0c8  0 0 0 vpwr 0 0 vpwr  wl0 vpwr 0 tcam_cell
Xw0c9  0 0 0 vpwr 0 0 vpwr  wl0 vpwr 0 tcam_cell
Xw0c10 0 0 0 vpwr 0 0 vpwr wl0 vpwr 0 tcam_cell
Xw0c11 0 0 0 vpwr 0 0 vpwr wl0 vpwr 0 tcam_cell
Xw0c12 0 0 0 vpwr 0 0 vpwr wl0 vpwr 0 tcam_cell
Xw0c13 0 0 0 vpwr 0 0 vpwr wl0 vpwr 0 tcam_cell
Xw0c14 0 0 0 vpwr 0 0 vpwr wl0 vpwr 0 tcam_cell
Xw0c15 0 0 0 vpwr 0 0 vpwr wl0 vpwr 0 tcam_cell

Xi2  0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi3  0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi4  0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi5  0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi6  0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi7  0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi8  0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi9  0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi10 0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi11 0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi12 0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi13 0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi14 0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell
Xi15 0 0 0 blx blxb bly blyb 0 vpwr 0 tcam_cell

* wire loads, as cells/make_array.py puts them in the macro
XCwl0  wl0  0 cparasitic c=10f
XCwl1  wl1  0 cparasitic c=10f
XCwstb wstb 0 cparasitic c=16f
XCat0  at0  0 cparasitic c=8f
XCab0  ab0  0 cparasitic c=8f
XCat1  at1  0 cparasitic c=8f
XCab1  ab1  0 cparasitic c=8f
XCat2  at2  0 cparasitic c=8f
XCab2  ab2  0 cparasitic c=8f
XCat3  at3  0 cparasitic c=8f
XCab3  ab3  0 cparasitic c=8f
XCblx  blx  0 cparasitic c=13f
XCblxb blxb 0 cparasitic c=13f
XCbly  bly  0 cparasitic c=13f
XCblyb blyb 0 cparasitic c=13f

* The storage nodes start from the state before cycle 1: word 1 at 0 and
* word 0 at 1 in column 0, so every write below must flip its cell.
.ic v(xw1c0.x)=0 v(xw1c0.xb)={vdd} v(xw1c0.y)={vdd} v(xw1c0.yb)=0
.ic v(xw0c0.x)={vdd} v(xw0c0.xb)=0 v(xw0c0.y)=0 v(xw0c0.yb)={vdd}

* ==========================================================================
* run
* ==========================================================================
* wl_off_ns is the time from clk's fall to the word line at 10% of vdd,
* where its access devices are off. Each cell is read at the end of a cycle:
* word 1 must hold 1 from cycle 1 on, word 0 must hold 0 from cycle 2 on.
.control
set num_threads=1
let half = @vdd[dc] / 2
let tenth = @vdd[dc] / 10
save v(clk) v(wl0) v(wl1) v(xw1c0.x) v(xw0c0.x)
tran 10p 20n 0 20p
meas tran clk_fall   when v(clk)=$&half fall=1
meas tran wl1_off    when v(wl1)=$&tenth fall=1
meas tran wl1_rise   when v(wl1)=$&half rise=1
meas tran clk_rise   when v(clk)=$&half rise=1
meas tran word1_c1   find v(xw1c0.x) at=9.9n
meas tran word1_c2   find v(xw1c0.x) at=14.9n
meas tran word0_c2   find v(xw0c0.x) at=14.9n
meas tran word1_c3   find v(xw1c0.x) at=19.9n
meas tran word0_c3   find v(xw0c0.x) at=19.9n
meas tran wl0_stray  max v(wl0) from=0 to=9.9n
let wl_off_ns  = (wl1_off - clk_fall) * 1e9
let wl_rise_ns = (wl1_rise - clk_rise) * 1e9
let write_errors = 0
if word1_c1 lt half
  let write_errors = write_errors + 1
end
if word1_c2 lt half
  let write_errors = write_errors + 1
end
if word0_c2 gt half
  let write_errors = write_errors + 1
end
if word1_c3 lt half
  let write_errors = write_errors + 1
end
if word0_c3 gt half
  let write_errors = write_errors + 1
end
let wl0_stray_mv = wl0_stray * 1000
echo "wl_off_ns = $&wl_off_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl0_stray_mv = $&wl0_stray_mv"
echo "write_errors = $&write_errors"
rusage trantime
.endc

.end
