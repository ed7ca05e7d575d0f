# ==========================================================================
# wiring.tcl   rows, channels and spines shared by the drawn blocks
# ==========================================================================
# A block is a stack of device rows. Under each row lies a channel of
# Metal3 tracks: the sources and drains of the row above drop into its
# upper tracks on Metal2, the gates of the row below rise into its lower
# tracks (named NET/2), and taps and plate stacks take lower tracks too
# (NET/3). A net with tracks in more than one place joins them on a Metal4
# spine near its own terminals. Tracks whose spans do not overlap share a
# height, except those of the nets listed in `quiet` (the latch's
# differential nodes), which keep an empty height and column beside them.
# With `near` set, the quiet tracks of an upper zone take its top heights,
# next to the row whose stripes drop into them, so that those drops stay
# short.
# The block is laid out twice: a plan pass that only records positions,
# and a drawing pass.

# A block's cell, its output folder build/layout, and empty plans.
proc begin {cell quiet_nets {near_row 0}} {
    global out dev reached tracks quiet near
    set out [file join [file dirname [file dirname [file normalize [info script]]]] build layout]
    file mkdir $out
    load $cell -silent
    snap internal
    set dev {}
    set reached {}
    set tracks {}
    set quiet $quiet_nets
    set near $near_row
}

proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x0 y0 x1 y1} {
    global drawing
    if {!$drawing} { return }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ---------------------------------------------------------------- vias
# Stacked vias between two metals at one point, each with its pads.
proc stack {x y from to} {
    set cuts {1 v1 2 v2 3 v3 4 v4}
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            pad m5 $x $y 0.31
            pad v5 $x $y 0.31
            pad m6 $x $y 0.85
            continue
        }
        pad m$level $x $y 0.2
        pad [dict get $cuts $level] $x $y 0.1
        pad m[expr {$level + 1}] $x $y 0.2
    }
}

# ---------------------------------------------------------------- devices
# The generator draws no gate contact, because its own leaves narrow
# devices with Metal1 under the minimum area and too close to the gate bar.
# A poly bar above the fingers carries one contact instead. The plan pass
# draws each device once in a scratch use to learn its size.
proc place {name type w l nf x y {flip 0}} {
    global dev drawing
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf full_metal 0 topc 0 botc 0 guard 0
    select cell $name
    if {!$drawing} {
        lassign [box values] x0 y0 x1 y1
        delete
        set x1 [expr {$x + $x1 - $x0}]
        set y1 [expr {$y + $y1 - $y0}]
        set x0 $x
        set y0 $y
    } else {
        move to [um $x] [um $y]
        lassign [box values] x0 y0 x1 y1
    }
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set side [expr {$flip ? -1 : 1}]
    set pitch [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set reach [expr {max($w / 2.0, 0.15)}]
    set poly_end [expr {$cy + $side * ($w / 2.0 + 0.16)}]
    set bar_y [expr {$cy + $side * ($reach + 0.33)}]
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {([lindex $stripes $k] + [lindex $stripes [expr {$k + 1}]]) / 2.0}]
        rect poly [expr {$xg - $l / 2.0}] [expr {min($poly_end, $bar_y)}] [expr {$xg + $l / 2.0}] [expr {max($poly_end, $bar_y)}]
    }
    set first [expr {([lindex $stripes 0] + [lindex $stripes 1]) / 2.0}]
    set last  [expr {([lindex $stripes end-1] + [lindex $stripes end]) / 2.0}]
    rect poly [expr {min($first - $l / 2.0, $cx - 0.15)}] [expr {$bar_y - 0.15}] \
              [expr {max($last + $l / 2.0, $cx + 0.15)}] [expr {$bar_y + 0.15}]
    pad pc $cx $bar_y 0.08
    pad m1 $cx $bar_y 0.13
    set y0 [expr {min($y0, $bar_y - 0.15)}]
    set y1 [expr {max($y1, $bar_y + 0.15)}]
    dict set dev $name [dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 cx $cx stripes $stripes \
        stripe_y $cy foot [expr {$cy - $side * ($reach + 0.2)}] gate_y $bar_y side $side]
}

proc right_of {name gap} {
    global dev
    return [expr {[dict get $dev $name x1] + $gap}]
}

# ---------------------------------------------------------------- channels
proc track {channel name} {
    global tracks
    return [dict get $tracks $channel $name]
}

proc reach {channel name x} {
    global reached drawing
    if {!$drawing} { dict lappend reached "$channel $name" $x }
}

# Source or drain stripe k of a device to its net's track, away from the
# gate side. Metal1 is drawn to the stripe's foot too, because a narrow
# stripe's own pad is under the minimum area. The Via2 has no wider Metal2 pad, so that drops
# of neighbouring stripes keep their spacing.
proc stripe {channel net name k} {
    global dev drawing
    set x [lindex [dict get $dev $name stripes] $k]
    reach $channel $net $x
    if {!$drawing} { return }
    set ty [track $channel $net]
    set middle [dict get $dev $name stripe_y]
    set foot [dict get $dev $name foot]
    set end [expr {$ty - [dict get $dev $name side] * 0.15}]
    rect m1 [expr {$x - 0.15}] [expr {min($foot, $middle)}] [expr {$x + 0.15}] [expr {max($foot, $middle)}]
    rect m2 [expr {$x - 0.1}] [expr {min($end, $middle)}] [expr {$x + 0.1}] [expr {max($end, $middle)}]
    pad v2 $x $ty 0.1
    pad m3 $x $ty 0.2
}

# Gate bar to its net's track: Metal1 out of the device, then Metal2.
proc gate {channel name device} {
    global dev drawing
    set x [dict get $dev $device cx]
    reach $channel $name $x
    if {!$drawing} { return }
    set ty [track $channel $name]
    set side [dict get $dev $device side]
    set exit [expr {$side > 0 ? [dict get $dev $device y1] + 0.35 : [dict get $dev $device y0] - 0.35}]
    set bar [dict get $dev $device gate_y]
    rect m1 [expr {$x - 0.13}] [expr {min($bar, $exit) - 0.15}] [expr {$x + 0.13}] [expr {max($bar, $exit) + 0.15}]
    stack $x $exit 1 2
    rect m2 [expr {$x - 0.2}] [expr {min($exit, $ty)}] [expr {$x + 0.2}] [expr {max($exit, $ty)}]
    stack $x $ty 2 3
}

# Tap strip of substrate (psd) or well (nsd) contacts under a Metal3 track,
# joined to it at both ends or at the one end given.
proc tap_strip {kind channel name x0 x1 {ends {left right}}} {
    global drawing
    set joins {}
    if {"left" in $ends} { lappend joins [expr {$x0 + 0.35}] }
    if {"right" in $ends} { lappend joins [expr {$x1 - 0.35}] }
    foreach x $joins { reach $channel $name $x }
    if {!$drawing} { return }
    set ty [track $channel $name]
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    if {$kind eq "n"} { rect nwell [expr {$x0 - 0.3}] [expr {$ty - 0.55}] [expr {$x1 + 0.3}] [expr {$ty + 0.55}] }
    rect $diff $x0 [expr {$ty - 0.25}] $x1 [expr {$ty + 0.25}]
    rect $cont [expr {$x0 + 0.1}] [expr {$ty - 0.1}] [expr {$x1 - 0.1}] [expr {$ty + 0.1}]
    rect m1 [expr {$x0 + 0.05}] [expr {$ty - 0.15}] [expr {$x1 - 0.05}] [expr {$ty + 0.15}]
    foreach x $joins {
        stack $x $ty 1 3
        rect m2 [expr {$x - 0.15}] [expr {$ty - 0.25}] [expr {$x + 0.15}] [expr {$ty + 0.25}]
    }
}

# ==========================================================================
# planning between the passes
# ==========================================================================
proc net_of {name} { return [lindex [split $name /] 0] }

# Spines: one a net with tracks in more than one place, near the median of
# its terminals, moved sideways until it clears every spine that shares a
# channel with it. `blocked` lists {x channel} points taken by plate stacks.
# A spine of a net in `quiet` keeps a free column on either side.
proc plan_spines {order blocked} {
    global reached spine quiet
    set spine {}
    set places {}
    foreach key [dict keys $reached] {
        lassign $key channel name
        dict lappend places [net_of $name] $key
    }
    set taken {}
    foreach point $blocked {
        lassign $point x channel
        set index [lsearch $order $channel]
        lappend taken [list $x $index $index 0]
    }
    set first {}
    set rest {}
    foreach net [lsort [dict keys $places]] {
        if {$net in $quiet} { lappend first $net } else { lappend rest $net }
    }
    foreach net [concat $first $rest] {
        set keys [dict get $places $net]
        if {[llength $keys] < 2} { continue }
        set xs {}
        set indices {}
        foreach key $keys {
            lappend xs {*}[dict get $reached $key]
            lappend indices [lsearch $order [lindex $key 0]]
        }
        set xs [lsort -real $xs]
        set low [tcl::mathfunc::min {*}$indices]
        set high [tcl::mathfunc::max {*}$indices]
        set wide [expr {$net in $quiet}]
        set centre [expr {0.65 * round([lindex $xs [expr {[llength $xs] / 2}]] / 0.65) + 0.325}]
        for {set step 0} {1} {incr step} {
            set x [expr {$centre + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.65}]
            set clear 1
            foreach other $taken {
                lassign $other ox olow ohigh owide
                set need [expr {($wide || $owide) ? 1.29 : 0.64}]
                if {abs($ox - $x) < $need && $olow <= $high && $low <= $ohigh} { set clear 0; break }
            }
            if {$clear} { break }
        }
        lappend taken [list $x $low $high $wide]
        dict set spine $net $x
    }
}

# Track heights of one channel from its base: lower tracks (NET/2, NET/3)
# first, then upper ones. Tracks of nets in `quiet` come first in each zone
# (last in an upper zone with `near` set), one a height with an empty
# height beside; the rest are packed so that spans on one height keep
# 0.7 um apart.
proc plan_channel {channel base} {
    global reached spine tracks quiet near
    set spans {lower {} upper {}}
    foreach key [dict keys $reached] {
        lassign $key place name
        if {$place ne $channel} { continue }
        set xs [dict get $reached $key]
        if {[dict exists $spine [net_of $name]]} { lappend xs [dict get $spine [net_of $name]] }
        set zone [expr {[string first / $name] >= 0 ? "lower" : "upper"}]
        dict lappend spans $zone [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $name]
    }
    set y $base
    foreach zone {lower upper} {
        set names {}
        foreach span [lsort -index 2 [dict get $spans $zone]] {
            if {[net_of [lindex $span 2]] in $quiet} { lappend names [lindex $span 2] }
        }
        if {$zone eq "upper" && $near} {
            set y [pack $channel [dict get $spans $zone] $y]
            if {[llength $names] > 0} {
                set y [expr {$y + 0.65}]
                foreach name $names {
                    dict set tracks $channel $name $y
                    set y [expr {$y + 1.3}]
                }
                set y [expr {$y - 0.65}]
            }
            continue
        }
        foreach name $names {
            dict set tracks $channel $name $y
            set y [expr {$y + 1.3}]
        }
        set y [pack $channel [dict get $spans $zone] $y]
    }
    return $y
}

# Tracks of the nets not in `quiet`, packed from height y; returns the next
# free height.
proc pack {channel spans y} {
    global tracks quiet
    set ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x0 x1 name
        if {[net_of $name] in $quiet} { continue }
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] > $x0 - 0.7} { incr level }
        if {$level == [llength $ends]} { lappend ends $x1 } else { lset ends $level $x1 }
        dict set tracks $channel $name [expr {$y + 0.65 * $level}]
    }
    return [expr {$y + 0.65 * [llength $ends]}]
}

# Tracks from their first to their last reach or spine, and the spines.
proc finish {} {
    global reached spine tracks
    set ys {}
    foreach key [dict keys $reached] {
        lassign $key channel name
        set xs [dict get $reached $key]
        set net [net_of $name]
        if {[dict exists $spine $net]} { lappend xs [dict get $spine $net] }
        set ty [track $channel $name]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs], $x0 + 0.3)}]
        rect m3 [expr {$x0 - 0.2}] [expr {$ty - 0.2}] [expr {$x1 + 0.2}] [expr {$ty + 0.2}]
        dict lappend ys $net $ty
    }
    dict for {net x} $spine {
        set levels [dict get $ys $net]
        foreach ty $levels { stack $x $ty 3 4 }
        rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$levels] - 0.2}] \
                [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$levels] + 0.2}]
    }
}

# Port label on one of a net's Metal3 tracks, at its first reach.
proc port_on {net index} {
    global reached
    foreach key [lsort [dict keys $reached]] {
        lassign $key channel name
        if {[net_of $name] ne $net} { continue }
        set x [tcl::mathfunc::min {*}[dict get $reached $key]]
        set ty [track $channel $name]
        box [um [expr {$x - 0.1}]] [um [expr {$ty - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$ty + 0.1}]]
        label $net c m3
        port make $index
        return
    }
    error "port $net reaches no track"
}

# ==========================================================================
# rows
# ==========================================================================
# rows: a list of {kind devices ?flip?}; each device is {name type w l nf
# gate {stripe nets} ?gap?}, the gap being extra space before it. Channel c
# lies under row c and channel N over the last row. A flipped row has its
# gates below and its sources and drains above, so that an NMOS row under
# a PMOS row meets it in one channel. Returns the row spans {y0 y1 x1}.
proc lay_rows {rows left extra} {
    global dev
    set spans {}
    set base 0.35
    set count [llength $rows]
    for {set r 0} {$r <= $count} {incr r} {
        if {$r > 0} {
            set base [plan_channel c$r [expr {$base + 0.9}]]
        } else {
            set base [plan_channel c0 $base]
        }
        if {$r == $count} { break }
        set flip [expr {[llength [lindex $rows $r]] > 2 && [lindex $rows $r 2]}]
        set x $left
        set y [expr {$base + ($flip ? 1.3 : 0.4)}]
        set top $y
        foreach device [lindex $rows $r 1] {
            lassign $device name type w l nf gate nets gap
            if {$gap ne ""} { set x [expr {$x + $gap}] }
            place $name $type $w $l $nf $x $y $flip
            set x [right_of $name [expr {$type eq "sg13_lv_nmos" ? 0.3 : 0.0}]]
            set top [expr {max($top, [dict get $dev $name y1])}]
        }
        dict set spans $r [list $y $top $x]
        set base $top
    }
    return $spans
}

proc wire_rows {rows} {
    set count [llength $rows]
    for {set r 0} {$r < $count} {incr r} {
        set flip [expr {[llength [lindex $rows $r]] > 2 && [lindex $rows $r 2]}]
        set below c$r
        set above c[expr {$r + 1}]
        foreach device [lindex $rows $r 1] {
            set name [lindex $device 0]
            set k 0
            foreach net [lindex $device 6] {
                if {$flip} { stripe $above "$net/2" $name $k } else { stripe $below $net $name $k }
                incr k
            }
            if {$flip} { gate $below [lindex $device 5] $name } else { gate $above "[lindex $device 5]/2" $name }
        }
    }
}
