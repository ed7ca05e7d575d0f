# ==========================================================================
# sense_latch.tcl   layout of the trimmed StrongARM sense latch
# ==========================================================================
# Run by `make layout`: magic -dnull -noconsole -rcfile <kit magicrc> this file.
# Writes build/layout/sense_latch.gds.

source [file join [file dirname [file normalize [info script]]] wiring.tcl]
begin sense_latch {xm xr outm outr ml ref tail}

# ==========================================================================
# rows, bottom to top
# ==========================================================================
# Each device: name, type, finger width, length, fingers, gate net, and the
# nets of its source and drain stripes from left to right. Names ending in
# a or b are the halves of one schematic device, drawn apart for a common
# centroid; names starting with XDUM are dummies. The second NMOS row is
# flipped, so its drains meet the PMOS row's in the channel between them.
set nmos sg13_lv_nmos
set pmos sg13_lv_pmos

set rows [list \
  [list nmos [list \
    [list XDUM1 $nmos 0.3  1    1  vss  {vss vss}] \
    [list XNB   $nmos 0.3  1    2  nb   {nb vss nb}] \
    [list XNR   $nmos 0.3  1    15 nb   [concat [lrepeat 7 rs vss] rs vss]] \
    [list XNV   $nmos 0.3  1    16 nb   [concat [lrepeat 8 vref vss] vref]] \
    [list XNH   $nmos 0.3  2    1  nb   {vref vss}] \
    [list XDUM2 $nmos 0.3  1    1  vss  {vss vss}] \
    [list XST0  $nmos 0.3  0.13 1  tb0   {rs d0}] \
    [list XSD0  $nmos 0.3  0.13 1  trim0 {d0 vref}] \
    [list XST1  $nmos 0.3  0.13 1  tb1   {rs d1}] \
    [list XSD1  $nmos 0.3  0.13 1  trim1 {d1 vref}] \
    [list XST2  $nmos 0.3  0.13 1  tb2   {rs d2}] \
    [list XSD2  $nmos 0.3  0.13 1  trim2 {d2 vref}] \
    [list XST3  $nmos 0.3  0.13 1  tb3   {rs d3}] \
    [list XSD3  $nmos 0.3  0.13 1  trim3 {d3 vref}] \
    [list XST4  $nmos 0.3  0.13 1  tb4   {rs d4}] \
    [list XSD4  $nmos 0.3  0.13 1  trim4 {d4 vref}] \
    [list XSTH  $nmos 0.3  0.13 1  cal   {rs dh}] \
    [list XSDH  $nmos 0.3  0.13 1  calb  {dh vref}] \
    [list XNI0  $nmos 0.15 0.13 1  trim0 {tb0 vss}] \
    [list XNI1  $nmos 0.15 0.13 1  trim1 {vss tb1}] \
    [list XNI2  $nmos 0.15 0.13 1  trim2 {tb2 vss}] \
    [list XNI3  $nmos 0.15 0.13 1  trim3 {vss tb3}] \
    [list XNI4  $nmos 0.15 0.13 1  trim4 {tb4 vss}] \
    [list XNIC  $nmos 0.15 0.13 1  cal   {vss calb}]]] \
  [list nmos [list \
    [list XTS   $nmos 0.6  0.13 1  calr {ml rm}] \
    [list XRC   $nmos 0.6  0.13 1  calr {ref rs}] \
    [list XRS   $nmos 1.2  0.13 2  rse  {rs ref rs}] \
    [list XRD   $nmos 1.45 0.13 1  rseb {ref ref}] \
    [list XSS   $nmos 2    0.13 2  calb {rx ref rx}] \
    [list XSR   $nmos 0.3  0.13 1  cal  {rs rx}] \
    [list XN3   $nmos 0.3  0.13 1  saeb {xm vss}] \
    [list XN5   $nmos 0.3  0.13 1  saeb {outm vss}] \
    [list XDUM3 $nmos 0.5  0.3  1  vss  {vss vss}] \
    [list XN1a  $nmos 0.5  0.3  1  outr {outm vss}] \
    [list XN2a  $nmos 0.5  0.3  1  outm {vss outr}] \
    [list XN2b  $nmos 0.5  0.3  1  outm {outr vss}] \
    [list XN1b  $nmos 0.5  0.3  1  outr {vss outm}] \
    [list XDUM4 $nmos 0.5  0.3  1  vss  {vss vss}] \
    [list XN6   $nmos 0.3  0.13 1  saeb {vss outr}] \
    [list XN4   $nmos 0.3  0.13 1  saeb {xr vss}] \
    [list XNT   $nmos 0.6  0.13 1  saeb {tail vss}] \
    [list XIMN  $nmos 0.3  0.13 1  outm {omb vss}] \
    [list XIRN  $nmos 0.3  0.13 1  outr {vss orb}] \
    [list XNE   $nmos 0.75 0.13 1  sae  {saeb vss}] \
    [list XGN1  $nmos 1    0.13 1  sae  {rse vss}] \
    [list XGN2  $nmos 1    0.13 1  saed {vss rse}] \
    [list XGDN  $nmos 0.15 0.13 1  saeb {saed vss}] \
    [list XGIN  $nmos 0.4  0.13 1  rse  {vss rseb}] \
    [list XCN1  $nmos 0.3  0.13 1  sae  {calr vss}] \
    [list XCN2  $nmos 1    0.13 1  saed {vss calr}] \
    [list XCN3  $nmos 1    0.13 1  calb {calr vss}] \
    [list XNK0  $nmos 0.15 0.13 1  hb   {h vss}] \
    [list XNK1  $nmos 0.15 0.13 1  h    {vss hb}] \
    [list XNC   $nmos 0.5  0.13 1  hb   {cmp vss}] \
    [list XSBN  $nmos 0.3  0.13 1  stb  {stbb vss}] \
    [list XFC1  $nmos 0.5  0.13 1  clk  {flag fc}] \
    [list XFC2  $nmos 0.5  0.13 1  saeb {fc vss}] \
    [list XFC3  $nmos 0.5  0.13 1  cal  {vss flag}] \
    [list XFKN  $nmos 0.15 0.13 1  flag {fk vss}] \
    [list XFHN  $nmos 0.15 0.5  1  fk   {vss flag}]] 1] \
  [list pmos [list \
    [list XP3a  $pmos 0.75 0.13 1  outr {outm xm}] \
    [list XP4a  $pmos 0.75 0.13 1  outm {xr outr}] \
    [list XDUM5 $pmos 1    0.25 1  vdd  {vdd vdd}] \
    [list XP1a  $pmos 1    0.25 2  ml   {xm tail xm}] \
    [list XP2a  $pmos 1    0.25 2  ref  {xr tail xr}] \
    [list XP2b  $pmos 1    0.25 2  ref  {xr tail xr}] \
    [list XP1b  $pmos 1    0.25 2  ml   {xm tail xm}] \
    [list XDUM6 $pmos 1    0.25 1  vdd  {vdd vdd}] \
    [list XP4b  $pmos 0.75 0.13 1  outm {outr xr}] \
    [list XP3b  $pmos 0.75 0.13 1  outr {xm outm}] \
    [list XP0   $pmos 1.5  0.13 2  saeb {tail vdd tail}] \
    [list XPE   $pmos 1.5  0.13 1  sae  {saeb vdd}] \
    [list XIMP  $pmos 1.2  0.13 1  outm {omb vdd}] \
    [list XIRP  $pmos 1.2  0.13 1  outr {vdd orb}] \
    [list XFSD  $pmos 1    0.13 2  omb  {vdd vdd vdd}] \
    [list XFS2  $pmos 1    0.13 2  orb  {flag fs flag}] \
    [list XFS1  $pmos 1    0.13 2  stbb {fs vdd fs}] \
    [list XSBP  $pmos 0.6  0.13 1  stb  {stbb vdd}] \
    [list XFKP  $pmos 0.3  0.13 1  flag {fk vdd}] \
    [list XFHP  $pmos 0.15 0.5  1  fk   {vdd flag}] \
    [list XPHS  $pmos 1    0.13 1  orb  {h vdd}] \
    [list XPHR  $pmos 1    0.13 1  omb  {vdd hb}] \
    [list XPK0  $pmos 0.15 0.13 1  hb   {h vdd}] \
    [list XPK1  $pmos 0.15 0.13 1  h    {vdd hb}] \
    [list XPC   $pmos 1    0.13 1  hb   {cmp vdd}] \
    [list XGP1  $pmos 0.6  0.13 1  saed {rg vdd}] \
    [list XGP2  $pmos 0.6  0.13 1  sae  {rse rg}] \
    [list XGDP  $pmos 0.3  0.13 1  saeb {saed vdd}] \
    [list XGIP  $pmos 0.8  0.13 1  rse  {vdd rseb}] \
    [list XCP1  $pmos 0.6  0.13 1  calb {cg1 vdd}] \
    [list XCP2  $pmos 0.6  0.13 1  saed {cg2 cg1}] \
    [list XCP3  $pmos 0.6  0.13 1  sae  {calr cg2}] \
    [list XPI0  $pmos 0.3  0.13 1  trim0 {tb0 vdd}] \
    [list XPI1  $pmos 0.3  0.13 1  trim1 {vdd tb1}] \
    [list XPI2  $pmos 0.3  0.13 1  trim2 {tb2 vdd}] \
    [list XPI3  $pmos 0.3  0.13 1  trim3 {vdd tb3}] \
    [list XPI4  $pmos 0.3  0.13 1  trim4 {tb4 vdd}] \
    [list XPIC  $pmos 0.3  0.13 1  cal   {vdd calb}]]] \
  [list pmos [list \
    [list XDUM7 $pmos 0.2  2    1  vdd {vdd vdd}] \
    [list XPM4  $pmos 0.2  2    16 vbp [concat [lrepeat 8 d4 vdd] d4]] \
    [list XPM3  $pmos 0.2  2    8  vbp [concat [lrepeat 4 d3 vdd] d3]] \
    [list XPM2  $pmos 0.2  2    4  vbp [concat [lrepeat 2 d2 vdd] d2]] \
    [list XPM1  $pmos 0.2  2    2  vbp {d1 vdd d1}] \
    [list XPM0  $pmos 0.2  2    1  vbp {d0 vdd}] \
    [list XPMH  $pmos 0.2  4    1  vbp {vdd dh}] \
    [list XPF   $pmos 0.2  2    2  vbp {nb vdd nb}] \
    [list XDUM8 $pmos 0.2  2    1  vdd {vdd vdd}]]]]

# ==========================================================================
# layout, planned then drawn
# ==========================================================================
set left 11.5
set ctop c[llength $rows]

# One reference resistor: its lower end drops to the vref track, its upper
# end runs on Metal2 to `spur` and down the left margin to its own track.
proc resistor {name x y net spur spans} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l 11.5 bar 0 guard 0
    select cell $name
    if {$::drawing} {
        move to [um $x] [um $y]
        lassign [box values] x0 y0 x1 y1
    } else {
        lassign [box values] x0 y0 x1 y1
        delete
        set x1 [expr {$x + $x1 - $x0}]
        set x0 $x
    }
    set rx [expr {($x0 + $x1) / 2.0}]
    set ry [expr {($y0 + $y1) / 2.0}]
    set high [expr {$ry + 6.03}]
    reach c0 vref $rx
    reach c0 $net $spur
    if {$::drawing} {
        rect m2 [expr {$rx - 0.1}] [expr {[track c0 vref] - 0.15}] [expr {$rx + 0.1}] [expr {$ry - 6.03}]
        pad v2 $rx [track c0 vref] 0.1
        rect m2 [expr {$spur - 0.1}] [expr {$high - 0.18}] [expr {$rx + 0.1}] [expr {$high + 0.18}]
        rect m2 [expr {$spur - 0.1}] [expr {[track c0 $net] - 0.15}] [expr {$spur + 0.1}] [expr {$high + 0.18}]
        pad v2 $spur [track c0 $net] 0.1
    }
}

proc block {rows left} {
    global dev ctop
    set dev {}
    set spans [lay_rows $rows $left {}]
    set width 0
    dict for {r span} $spans { set width [expr {max($width, [lindex $span 2])}] }
    set width [expr {$width + 0.6}]

    # well and taps; the taps over the NMOS rows and between the PMOS rows
    # keep every device within reach of one
    if {[dict exists $::tracks $ctop vdd/3]} {
        rect nwell [expr {$left - 1.0}] [lindex [dict get $spans 2] 0] [expr {$width + 0.6}] [expr {[track $ctop vdd/3] + 0.55}]
    }
    tap_strip p c0 vss/3 [expr {$left - 1.0}] [expr {$width + 0.6}]
    tap_strip p c2 vss/3 [expr {$left - 1.0}] [expr {$width + 0.6}]
    tap_strip n c3 vdd/3 [expr {$left - 0.7}] [expr {$width + 0.3}]
    tap_strip n $ctop vdd/3 [expr {$left - 0.7}] [expr {$width + 0.3}]

    wire_rows $rows

    # reference and restore resistors at the left edge, the second one a
    # micron higher so that their upper ends pass each other
    set base [lindex [dict get $spans 0] 0]
    resistor XRR 1.4 $base rs 0.9 $spans
    resistor XRM 2.7 [expr {$base + 1.0}] rm 0.4 $spans

    # reference and search-state capacitors in the left margin, just above
    # their own tracks in c2, so that ref and rx carry no spine up to the
    # top of the block; each top plate reaches its track through a TopMetal1
    # strap, each bottom plate drops to the substrate tap track
    set blocked {}
    foreach {name net x size} [list XCR ref 0.4 3.9 XCS rx 6.1 2.9] {
        set strap [expr {$x + 1.8}]
        set drop [expr {$x + $size + 0.6}]
        reach c2 $net/2 $strap
        reach c2 vss/3 $drop
        lappend blocked [list $strap c2] [list $drop c2]
        if {![dict exists $::tracks c2 $net/2]} { continue }
        set y [expr {max([track c2 ref/2], [track c2 rx/2], [track c2 vss/3]) + 1.0}]
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $size l $size
        select cell $name
        move to [um $x] [um $y]
        rect m6 [expr {$strap - 0.85}] [expr {[track c2 $net/2] - 0.85}] [expr {$strap + 0.85}] [expr {$y + 1.2}]
        stack $strap [track c2 $net/2] 3 6
        rect m5 [expr {$drop - 0.2}] [track c2 vss/3] [expr {$drop + 0.2}] [expr {$y + 0.3}]
        stack $drop [track c2 vss/3] 3 5
    }
    return [list $width $blocked]
}

set order {}
for {set r 0} {$r <= [llength $rows]} {incr r} { lappend order c$r }

set drawing 0
lassign [block $rows $left] width blocked
plan_spines $order $blocked

set drawing 1
block $rows $left
finish

# ==========================================================================
# ports
# ==========================================================================
set index 1
foreach net {ml vref sae stb clk} {
    port_on $net $index
    incr index
}

# tg and tgb are ports that the latch no longer uses; each is labelled on a
# Metal3 stub below the block
foreach net {tg tgb} {
    set y [expr {-1.0 - 0.8 * ($index - 6)}]
    box [um 0.3] [um $y] [um 1.1] [um [expr {$y + 0.4}]]
    paint m3
    box [um 0.6] [um [expr {$y + 0.1}]] [um 0.8] [um [expr {$y + 0.3}]]
    label $net c m3
    port make $index
    incr index
}
foreach net {trim0 trim1 trim2 trim3 trim4 cal vbp cmp flag vdd vss} {
    port_on $net $index
    incr index
}

select top cell
gds write [file join $out sense_latch.gds]
quit -noprompt
