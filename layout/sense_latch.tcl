# ==========================================================================
# sense_latch.tcl   layout of the trimmed StrongARM sense latch
# ==========================================================================
# Run by `make layout`: magic -dnull -noconsole -rcfile <kit magicrc> this file.
# Writes build/layout/sense_latch.gds.

set here [file dirname [file normalize [info script]]]
source $here/wiring.tcl
set out [file join [file dirname $here] build layout]
file mkdir $out

load sense_latch -silent
snap internal
set dev     {}
set reached {}
set tracks  {}
set quiet   {xm xr outm outr ml ref tail}

# ==========================================================================
# rows, bottom to top
# ==========================================================================
# Each device: name, type, finger width, length, fingers, gate net, and the
# nets of its source and drain stripes from left to right. Names ending in
# a or b are the halves of one schematic device, drawn apart for a common
# centroid; names starting with XDUM are dummies.
set nmos sg13_lv_nmos
set pmos sg13_lv_pmos

set rows [list \
  [list nmos [list \
    [list XTD   $nmos 0.15 0.13 1 tgb  {ml ml}] \
    [list XTN   $nmos 0.5  0.13 1 tg   {ml ref}] \
    [list XTE   $nmos 0.15 0.13 1 tgb  {ref ref}] \
    [list XRD   $nmos 0.4  0.13 1 clk  {ref ref}] \
    [list XRS   $nmos 0.5  0.13 1 clkb {rs ref}] \
    [list XCBN  $nmos 0.3  0.13 1 clk  {clkb vss}] \
    [list XN3   $nmos 0.3  0.13 1 saeb {xm vss}] \
    [list XN5   $nmos 0.3  0.13 1 saeb {outm vss}] \
    [list XDUM1 $nmos 0.5  0.13 1 vss  {vss vss}] \
    [list XN1a  $nmos 0.5  0.13 1 outr {outm vss}] \
    [list XN2a  $nmos 0.5  0.13 1 outm {vss outr}] \
    [list XN2b  $nmos 0.5  0.13 1 outm {outr vss}] \
    [list XN1b  $nmos 0.5  0.13 1 outr {vss outm}] \
    [list XDUM2 $nmos 0.5  0.13 1 vss  {vss vss}] \
    [list XN6   $nmos 0.3  0.13 1 saeb {vss outr}] \
    [list XN4   $nmos 0.3  0.13 1 saeb {vss xr}] \
    [list XIMN  $nmos 0.15 0.13 1 outm {omb vss}] \
    [list XIRN  $nmos 0.15 0.13 1 outr {vss orb}] \
    [list XDMN  $nmos 0.3  0.13 1 omb  {dmm vss}] \
    [list XDRN  $nmos 0.3  0.13 1 orb  {vss dec}] \
    [list XNE   $nmos 1    0.13 1 sae  {saeb vss}] \
    [list XNVC  $nmos 0.6  2    1 vcas {vcas vss}] \
    [list XNI0  $nmos 0.3  0.13 1 trim0 {tb0 vcas}] \
    [list XNI1  $nmos 0.3  0.13 1 trim1 {vcas tb1}] \
    [list XNI2  $nmos 0.3  0.13 1 trim2 {tb2 vcas}] \
    [list XNI3  $nmos 0.3  0.13 1 trim3 {vcas tb3}] \
    [list XNI4  $nmos 0.3  0.13 1 trim4 {tb4 vcas}] \
    [list XNIC  $nmos 0.3  0.13 1 cal  {vcas calb}] \
    [list XNK0  $nmos 0.15 0.13 1 hb   {h vss}] \
    [list XNK1  $nmos 0.15 0.13 1 h    {vss hb}] \
    [list XNC   $nmos 0.5  0.13 1 hb   {cmp vss}] \
    [list XNF0  $nmos 0.5  0.13 1 stb  {fb fs}] \
    [list XNF1  $nmos 0.5  0.13 1 dec  {fs vss}] \
    [list XNF2  $nmos 0.5  0.13 1 cal  {vss f}] \
    [list XNF3  $nmos 0.5  0.13 1 clk  {f fc}] \
    [list XNF4  $nmos 0.5  0.13 1 saeb {fc vss}] \
    [list XNK2  $nmos 0.15 0.13 1 fb   {vss f}] \
    [list XNK3  $nmos 0.15 0.13 1 f    {fb vss}] \
    [list XNFO  $nmos 1    0.13 1 fb   {flag vss}]]] \
  [list pmos [list \
    [list XTP   $pmos 0.3  0.13 1 tgb  {ml ref}] \
    [list XCBP  $pmos 0.6  0.13 1 clk  {clkb vdd}] \
    [list XP3a  $pmos 0.5  0.13 1 outr {outm xm}] \
    [list XP4a  $pmos 0.5  0.13 1 outm {xr outr}] \
    [list XDUM3 $pmos 1    0.5  1 vdd  {vdd vdd}] \
    [list XP1a  $pmos 1    0.5  1 ml   {xm tail}] \
    [list XP2a  $pmos 1    0.5  1 ref  {tail xr}] \
    [list XP2b  $pmos 1    0.5  1 ref  {xr tail}] \
    [list XP1b  $pmos 1    0.5  1 ml   {tail xm}] \
    [list XDUM4 $pmos 1    0.5  1 vdd  {vdd vdd}] \
    [list XP4b  $pmos 0.5  0.13 1 outm {outr xr}] \
    [list XP3b  $pmos 0.5  0.13 1 outr {xm outm}] \
    [list XP0   $pmos 2    0.13 3 saeb {tail vdd tail vdd}] \
    [list XIMP  $pmos 0.6  0.13 1 outm {omb vdd}] \
    [list XIRP  $pmos 0.6  0.13 1 outr {vdd orb}] \
    [list XDMP  $pmos 0.6  0.13 1 omb  {dmm vdd}] \
    [list XDRP  $pmos 0.6  0.13 1 orb  {vdd dec}] \
    [list XPE   $pmos 2    0.13 1 sae  {saeb vdd}] \
    [list XPI0  $pmos 0.3  0.13 1 trim0 {tb0 vdd}] \
    [list XPI1  $pmos 0.3  0.13 1 trim1 {vdd tb1}] \
    [list XPI2  $pmos 0.3  0.13 1 trim2 {tb2 vdd}] \
    [list XPI3  $pmos 0.3  0.13 1 trim3 {vdd tb3}] \
    [list XPI4  $pmos 0.3  0.13 1 trim4 {tb4 vdd}] \
    [list XPIC  $pmos 0.3  0.13 1 cal  {vdd calb}] \
    [list XPHS  $pmos 1    0.13 1 orb  {h vdd}] \
    [list XPHR  $pmos 1    0.13 1 omb  {vdd hb}] \
    [list XPK0  $pmos 0.15 0.13 1 hb   {h vdd}] \
    [list XPK1  $pmos 0.15 0.13 1 h    {vdd hb}] \
    [list XPC   $pmos 1    0.13 1 hb   {cmp vdd}] \
    [list XPK2  $pmos 0.15 0.13 1 fb   {f vdd}] \
    [list XPK3  $pmos 0.15 0.13 1 f    {vdd fb}] \
    [list XPFO  $pmos 2    0.13 1 fb   {flag vdd}]]] \
  [list pmos [list \
    [list XDUM5 $pmos 0.15 0.13 1 vdd   {vdd vdd}] \
    [list XQC4  $pmos 0.15 0.13 16 tb4  [concat [lrepeat 8 xr s4] xr]] \
    [list XQC3  $pmos 0.15 0.13 8  tb3  [concat [lrepeat 4 xr s3] xr]] \
    [list XQC2  $pmos 0.15 0.13 4  tb2  [concat [lrepeat 2 xr s2] xr]] \
    [list XQC1  $pmos 0.15 0.13 2  tb1  {xr s1 xr}] \
    [list XQC0  $pmos 0.15 0.13 1  tb0  {xr s0}] \
    [list XQCH  $pmos 0.15 0.13 1  calb {sh xm}] \
    [list XQCM  $pmos 0.15 0.13 16 vcas [concat [lrepeat 8 xm sm] xm]] \
    [list XQD   $pmos 0.15 0.13 14 vdd  [concat [lrepeat 7 xm vdd] xm]] \
    [list XDUM6 $pmos 0.15 0.13 1 vdd   {vdd vdd}]]] \
  [list pmos [list \
    [list XDUM7 $pmos 0.15 2 1  vdd {vdd vdd}] \
    [list XPM4  $pmos 0.15 2 16 vbp [concat [lrepeat 8 s4 vdd] s4]] \
    [list XPM3  $pmos 0.15 2 8  vbp [concat [lrepeat 4 s3 vdd] s3]] \
    [list XPM2  $pmos 0.15 2 4  vbp [concat [lrepeat 2 s2 vdd] s2]] \
    [list XPM1  $pmos 0.15 2 2  vbp {s1 vdd s1}] \
    [list XPM0  $pmos 0.15 2 1  vbp {s0 vdd}] \
    [list XPH0  $pmos 0.15 2 1  vbp {vdd hm}] \
    [list XPH1  $pmos 0.15 2 1  vbp {hm sh}] \
    [list XPMM  $pmos 0.15 2 16 vbp [concat [lrepeat 8 sm vdd] sm]] \
    [list XPVC  $pmos 0.15 2 4  vbp {vcas vdd vcas vdd vcas}] \
    [list XDUM8 $pmos 0.15 2 1  vdd {vdd vdd}]]]]

# ==========================================================================
# layout, planned then drawn
# ==========================================================================
set left 3.0
set ctop c[llength $rows]

proc block {rows left} {
    global dev ctop
    set dev {}
    set spans [lay_rows $rows $left {}]
    set width 0
    dict for {r span} $spans { set width [expr {max($width, [lindex $span 2])}] }
    set width [expr {$width + 0.6}]

    # well and taps; the taps in the middle keep every PMOS within reach
    if {[dict exists $::tracks $ctop vdd/3]} {
        rect nwell [expr {$left - 1.0}] [lindex [dict get $spans 1] 0] [expr {$width + 0.6}] [expr {[track $ctop vdd/3] + 0.55}]
    }
    tap_strip p c0 vss/3 [expr {$left - 1.0}] [expr {$width + 0.6}]
    tap_strip n c2 vdd/3 [expr {$left - 0.7}] [expr {$width + 0.3}]
    tap_strip n $ctop vdd/3 [expr {$left - 0.7}] [expr {$width + 0.3}]

    wire_rows $rows

    # reference resistor at the left edge: its lower end drops to the vref
    # track, its upper end runs down the left margin to the rs track
    box 0 0 0 0
    magic::gencell sg13g2::rppd XRR w 0.5 l 19.5 bar 0 guard 0
    select cell XRR
    if {$::drawing} {
        move to [um 1.0] [um [lindex [dict get $spans 0] 0]]
        lassign [box values] rx0 ry0 rx1 ry1
    } else {
        lassign [box values] rx0 ry0 rx1 ry1
        delete
        set rx1 [expr {1.0 + $rx1 - $rx0}]
        set rx0 1.0
    }
    set rx [expr {($rx0 + $rx1) / 2.0}]
    set ry [expr {($ry0 + $ry1) / 2.0}]
    set high [expr {$ry + 10.03}]
    reach c0 vref $rx
    reach c0 rs 0.4
    if {[dict exists $::tracks c0 vref]} {
        rect m2 [expr {$rx - 0.1}] [expr {[track c0 vref] - 0.15}] [expr {$rx + 0.1}] [expr {$ry - 10.03}]
        pad v2 $rx [track c0 vref] 0.1
        rect m2 0.3 [expr {$high - 0.18}] [expr {$rx + 0.1}] [expr {$high + 0.18}]
        rect m2 0.3 [expr {[track c0 rs] - 0.15}] 0.5 [expr {$high + 0.18}]
        pad v2 0.4 [track c0 rs] 0.1
    }

    # capacitors above the top channel: each top plate reaches its net
    # through a TopMetal1 strap to a stack, each bottom plate drops to vss
    set cap_x [expr {$left + 2.0}]
    set cap_y [expr {[lindex [dict get $spans [expr {[llength $rows] - 1}]] 1] + 2.6}]
    set blocked {}
    foreach {name size net} {XCR 4.15 ref XCVC 3 vcas} {
        set outer [expr {$size + 1.2}]
        set strap [expr {$cap_x + 1.8}]
        set drop [expr {$cap_x + $outer - 0.6}]
        reach $ctop $net/3 $strap
        reach $ctop vss/3 $drop
        lappend blocked [list $strap $ctop] [list $drop $ctop]
        if {[dict exists $::tracks $ctop $net/3]} {
            set cap_y [expr {max($cap_y, [track $ctop $net/3] + 1.0, [track $ctop vss/3] + 1.0)}]
            box 0 0 0 0
            magic::gencell sg13g2::cap_cmim $name w $size l $size
            select cell $name
            move to [um $cap_x] [um $cap_y]
            rect m6 [expr {$strap - 0.85}] [expr {[track $ctop $net/3] - 0.85}] [expr {$strap + 0.85}] [expr {$cap_y + 1.2}]
            stack $strap [track $ctop $net/3] 3 6
            rect m5 [expr {$drop - 0.2}] [track $ctop vss/3] [expr {$drop + 0.2}] [expr {$cap_y + 0.3}]
            stack $drop [track $ctop vss/3] 3 5
        }
        set cap_x [expr {$cap_x + $outer + 1.0}]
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
foreach net {ml vref sae stb clk tg tgb trim0 trim1 trim2 trim3 trim4 cal vbp cmp flag vdd vss} {
    port_on $net $index
    incr index
}

select top cell
gds write [file join $out sense_latch.gds]
quit -noprompt
