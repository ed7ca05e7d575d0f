# ==========================================================================
# ml_source.tcl   layout of the steered match-line race source
# ==========================================================================
# Run by `make layout`: magic -dnull -noconsole -rcfile <kit magicrc> this file.
# Writes build/layout/ml_source.gds.

source [file join [file dirname [file normalize [info script]]] wiring.tcl]
begin ml_source {ml src mlg skg go} 1

# ==========================================================================
# rows, bottom to top
# ==========================================================================
# name, type, finger width, length, fingers, gate, source and drain nets.
# The NMOS row is flipped, so both rows' drains meet in the channel between.
# The two mirror units are one two-finger device with its source between.
set nmos sg13_lv_nmos
set pmos sg13_lv_pmos
set rows [list \
  [list nmos [list \
    [list XN2 $nmos 2    0.5  1 sink {sink vss}] \
    [list XN3 $nmos 0.5  0.13 1 pre  {ml vss}] \
    [list XN7 $nmos 0.5  0.13 1 mlg  {skg vss}] \
    [list XN6 $nmos 0.5  0.13 1 go   {vss mlg}]] 1] \
  [list pmos [list \
    [list XP0 $pmos 3    1    2 vbp  {src vdd src}] \
    [list XP7 $pmos 0.15 0.3  1 mlg  {skg vdd}] \
    [list XP6 $pmos 0.3  0.13 1 go   {vdd mlg}] \
    [list XP3 $pmos 2    0.13 1 go   {sink src} 2.0] \
    [list XP2 $pmos 2    0.13 1 mlg  {src ml}] \
    [list XP4 $pmos 2    0.13 1 skg  {src sink}]]]]

# The steering switches sit in a well of their own, tied to src, 2 um from
# the supply well.
# ==========================================================================
# layout, planned then drawn
# ==========================================================================
set left 1.2

proc block {rows left} {
    global dev
    set dev {}
    set spans [lay_rows $rows $left {}]
    set width [expr {[lindex [dict get $spans 1] 2] + 0.4}]

    set split [dict get $dev XP6 x1]
    set well  [dict get $dev XP3 x0]
    if {[dict exists $::tracks c2 vdd/3]} {
        rect nwell $left [lindex [dict get $spans 1] 0] $split [expr {[track c2 vdd/3] + 0.55}]
        rect nwell $well [lindex [dict get $spans 1] 0] [expr {$width + 0.6}] [expr {[track c2 src/3] + 0.55}]
    }
    tap_strip p c0 vss/3 [expr {$left - 1.0}] [expr {$width + 0.6}]
    tap_strip n c2 vdd/3 [expr {$left - 0.7}] [expr {$split - 0.3}] left
    tap_strip n c2 src/3 [expr {$well + 0.3}] [expr {$width + 0.3}] right

    wire_rows $rows

    # src hold capacitor over the PMOS row: a TopMetal1 strap takes its top
    # plate to src, and its bottom plate drops to vss, both in channel c1
    set strap [expr {$left + 1.8}]
    set drop  [expr {$left + 5.1}]
    reach c1 src/3 $strap
    reach c1 vss/3 $drop
    if {[dict exists $::tracks c1 src/3]} {
        set cap_y [expr {[lindex [dict get $spans 1] 0] + 0.1}]
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim XCS w 4.5 l 4.5
        select cell XCS
        move to [um $left] [um $cap_y]
        rect m6 [expr {$strap - 0.85}] [expr {[track c1 src/3] - 0.85}] [expr {$strap + 0.85}] [expr {$cap_y + 1.2}]
        stack $strap [track c1 src/3] 3 6
        rect m5 [expr {$drop - 0.2}] [track c1 vss/3] [expr {$drop + 0.2}] [expr {$cap_y + 0.3}]
        stack $drop [track c1 vss/3] 3 5
    }
    return [list $width [list [list $strap c1] [list $drop c1]]]
}

set drawing 0
lassign [block $rows $left] width blocked
plan_spines {c0 c1 c2} $blocked

set drawing 1
block $rows $left
finish

# ==========================================================================
# ports
# ==========================================================================
set index 1
foreach net {ml vbp go} {
    port_on $net $index
    incr index
}

# gob is a port of the source that nothing inside uses: its switches take
# their drive from the local inverters. It is labelled on a Metal3 stub.
box [um [expr {$left - 1.2}]] [um [expr {[track c2 vdd/3] + 0.7}]] [um [expr {$left - 0.8}]] [um [expr {[track c2 vdd/3] + 1.5}]]
paint m3
box [um [expr {$left - 1.1}]] [um [expr {[track c2 vdd/3] + 1.0}]] [um [expr {$left - 0.9}]] [um [expr {[track c2 vdd/3] + 1.2}]]
label gob c m3
port make $index
incr index
foreach net {pre vdd vss} {
    port_on $net $index
    incr index
}

# src is labelled for the benches' probes, not as a port
set x [tcl::mathfunc::min {*}[dict get $reached "c1 src"]]
box [um [expr {$x - 0.1}]] [um [expr {[track c1 src] - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {[track c1 src] + 0.1}]]
label src c m3

select top cell
gds write [file join $out ml_source.gds]
quit -noprompt
