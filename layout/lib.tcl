# Sourced by every cell script from the project's root. Cells and the kit
# devices that they place are written to build/layout; the generator names a
# device by a hash of its parameters, so the scripts can share that folder.
file mkdir build/layout
cd build/layout
drc off
snap internal

# GEOMETRY HELPERS
# Internal grid is 5 nm.
proc i {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    square m1 $x $y 0.36
    square m2 $x $y 0.36
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.38
    square m3 $x $y 0.38
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.44
    square m4 $x $y 0.44
    square via3 $x $y 0.32
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc tag {net layer x y {port ""}} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $net c $layer
    if {$port ne ""} {
        port make $port
    }
}

# DEVICES
# A kit device from its generator, centred on (x, y).
proc kit_device {name generator x y args} {
    box values 0 0 0 0
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell child 0 0
    identify $name
}

# A MOSFET with poly contacts at both ends of each finger. Returns its finger
# pitch.
proc device {name type w l nf x y} {
    kit_device $name $type $x $y w $w l $l nf $nf guard 0 topc 1 botc 1
    return [expr {$l + 0.29}]
}
proc strip_x {x pitch nf k} { return [expr {$x + ($k - $nf / 2.0) * $pitch}] }
proc finger_x {x pitch nf f} { return [expr {$x + ($f - 0.5 - $nf / 2.0) * $pitch}] }

proc gate_offset {type} {
    if {[string match *pfet* $type]} { return 0.32 }
    return 0.275
}

# A row of res_high_po segments centred on (x, y). Each group is a count, a
# start net and an end net; its segments are joined head to head in m1 so that
# both of its ends come out on one side (bottom or top), and an even count is
# needed for that. Each end of the row gets that many dummies, strapped in m1
# and tied together. Returns the ends as net x y triples, the dummies' ties last
# under the name dummy.
proc res_row {name w seg_l x y dummies groups {side bottom}} {
    set count [expr {2 * $dummies}]
    foreach {n start end} $groups {
        if {$n % 2} { error "res_row: $name has a group of odd count" }
        incr count $n
    }
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    kit_device $name $generator $x $y w $w l $seg_l nx $count guard 0
    set pitch [expr {$w + 0.48}]
    set head [expr {$seg_l / 2.0 + 1.0}]
    set out [expr {$side eq "bottom" ? $y - $head : $y + $head}]
    set far [expr {$side eq "bottom" ? $y + $head : $y - $head}]
    set ends {}
    set ties {}
    foreach k [expr {$dummies ? [list 0 [expr {$count - $dummies}]] : {}}] {
        for {set j 0} {$j < $dummies} {incr j} {
            set cx [expr {$x + ($k + $j - ($count - 1) / 2.0) * $pitch}]
            vwire m1 $cx [expr {$y - $head}] [expr {$y + $head}] 0.3
        }
        set first [expr {$x + ($k - ($count - 1) / 2.0) * $pitch}]
        hwire m1 $out [expr {$first - 0.1}] [expr {$first + ($dummies - 1) * $pitch + 0.1}] 0.3
        lappend ties $first
    }
    set c $dummies
    foreach {n start end} $groups {
        for {set j 0} {$j < $n} {incr j} {
            set cx [expr {$x + ($c + $j - ($count - 1) / 2.0) * $pitch}]
            if {$j == 0} { lappend ends $start $cx $out }
            if {$j == $n - 1} {
                lappend ends $end $cx $out
            } else {
                hwire m1 [expr {$j % 2 ? $out : $far}] [expr {$cx - 0.1}] [expr {$cx + $pitch + 0.1}] 0.3
            }
        }
        incr c $n
    }
    foreach cx $ties { lappend ends dummy $cx $out }
    return $ends
}

# One-finger dummies at both ends of a row of fingers centred on (x, y), edge
# out from the centre. Drain and source sit on the row's centre rail and the
# gate is strapped to both of the row's gate rails.
proc end_dummies {name type w l pitch x y edge rails} {
    foreach side {-1 1} {
        set dx [expr {$x + $side * $edge}]
        device $name[expr {$side < 0 ? "L" : "R"}] $type $w $l 1 $dx $y
        via1 [expr {$dx - $pitch / 2.0}] $y
        via1 [expr {$dx + $pitch / 2.0}] $y
        set outer [expr {$dx + $side * $pitch / 2.0}]
        foreach gy $rails {
            hwire m1 $gy $dx [expr {$outer + $side * 0.115}] 0.23
            vwire m1 $outer $gy [expr {$gy > $y ? $y + $w / 2.0 - 0.5 : $y - $w / 2.0 + 0.5}] 0.23
        }
    }
}

proc ring {kind x y width height {sides {viagl 100}}} {
    switch $kind {
        ptap   { set types {plus_diff_type psd plus_contact_type psc sub_type psub} }
        mvptap { set types {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub} }
        ntap   { set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell} }
    }
    set params [dict merge $sky130::ruleset $types {full_metal 1} $sides]
    box values [i $x] [i $y] [i $x] [i $y]
    sky130::guard_ring $width $height $params
}

# A row of resistor segments from the kit generator, one key a segment in
# pattern ("-" is a dummy, shorted). The segments of each key are joined in
# order, top and bottom heads by turns, on an m2 level of the key's own above
# and below the heads. Every key needs an even count, so both of its ends are
# bottom heads. Returns key -> bottom-head points of its ends.
proc res_array {name generator w l x y pattern} {
    set n [llength $pattern]
    set pitch [expr {$w + 0.48}]
    kit_device $name $generator $x $y w $w l $l nx $n guard 0
    set top [expr {$y + $l / 2.0 + 1.0}]
    set bottom [expr {$y - $l / 2.0 - 1.0}]
    set keys {}
    set ends(-) {}
    for {set k 0} {$k < $n} {incr k} {
        set key [lindex $pattern $k]
        set sx [expr {$x + ($k - ($n - 1) / 2.0) * $pitch}]
        if {$key eq "-"} {
            vwire m1 $sx $bottom $top 0.3
            lappend ends(-) [list $sx $bottom]
            continue
        }
        if {$key ni $keys} { lappend keys $key }
        lappend segments($key) $sx
    }
    set level 0
    foreach key $keys {
        set xs $segments($key)
        if {[llength $xs] % 2} { error "$key needs an even number of segments" }
        set ends($key) [list [list [lindex $xs 0] $bottom] [list [lindex $xs end] $bottom]]
        for {set j 0} {$j < [llength $xs] - 1} {incr j} {
            if {$j % 2 == 0} {
                set hy $top
                set ly [expr {$top + 1.0 + $level * 0.7}]
            } else {
                set hy $bottom
                set ly [expr {$bottom - 1.0 - $level * 0.7}]
            }
            set a [lindex $xs $j]
            set b [lindex $xs [expr {$j + 1}]]
            foreach sx [list $a $b] {
                vwire m1 $sx $hy $ly 0.3
                via1 $sx $ly
            }
            hwire m2 $ly $a $b 0.3
        }
        incr level
    }
    return [array get ends]
}

# ROUTING CHANNEL
# One m2 track a net; pins reach their track by an m3 drop. A track spans only
# the vias that land on it, which keeps the wiring capacitance down. A cell
# under MIMs, whose bottom plates are m3, calls low_routing first for m1
# tracks and m2 drops.
set track_layer m2

proc low_routing {} {
    global track_layer
    set track_layer m1
}

proc channel {nets bottom pitch} {
    global track
    array unset track
    set k 0
    foreach net [lreverse $nets] {
        set track($net) [expr {$bottom + $k * $pitch}]
        incr k
    }
}

proc land {net x y {via ""}} {
    global span track_layer
    if {$via eq ""} {
        set via [expr {$track_layer eq "m1" ? "via1" : "via2"}]
    }
    $via $x $y
    set key [list $y $net]
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

proc drop_m2 {net x y} {
    global track
    via2 $x $y
    vwire m3 $x $y $track($net)
    land $net $x $track($net)
}

proc drop {net x y} {
    global track track_layer
    via1 $x $y
    if {$track_layer eq "m1"} {
        vwire m2 $x $y $track($net)
        land $net $x $track($net)
    } else {
        drop_m2 $net $x $y
    }
}

# From above the channel without m3: an m1 stub to the track, which leaves
# the space over the channel free for a MIM and for drops from below.
proc stub {net x y} {
    global track
    vwire m1 $x $y $track($net) 0.3
    land $net $x $track($net) via1
}

# Each net is labelled once, on its lowest track. Two nets may share a track
# when their spans do not meet.
proc tracks {ports inner} {
    global span track_layer
    foreach key [lsort -real -index 0 [array names span]] {
        lassign $key y net
        lassign $span($key) low high
        hwire $track_layer $y [expr {$low - 0.3}] [expr {$high + 0.3}]
        if {![info exists where($net)]} {
            set where($net) [list [expr {$low - 0.25}] $y]
        }
    }
    set n 1
    foreach net $ports {
        tag $net $track_layer {*}$where($net) $n
        incr n
    }
    foreach net $inner {
        tag $net $track_layer {*}$where($net)
    }
    array unset span
}

# A device above the channel: each strip and the joined gate drop to their
# tracks. The gate bar runs along the lower poly contacts and out to the right,
# or to the left for a device named in the flipped array, which then mirrors
# an unflipped one. A one-finger short device flipped to "centre" drops its
# gate from below its centre, halfway between its two strips.
proc row_device {name type w l nf x y strips gate} {
    global flipped
    set flip [expr {[info exists flipped($name)] ? $flipped($name) : 0}]
    set pitch [expr {$l + 0.29}]
    if {$pitch >= 0.7} {
        device $name $type $w $l $nf $x $y
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $strips $k]
            if {$net ne ""} {
                drop $net [strip_x $x $pitch $nf $k] $y
            }
        }
    } else {
        short_strips $name $type $w $l $nf $x $y $strips $flip
    }
    if {$gate ne ""} {
        set gy [expr {$y - $w / 2.0 - [gate_offset $type]}]
        set left [expr {[finger_x $x $pitch $nf 1] - $l / 2.0 + 0.02}]
        set right [expr {[finger_x $x $pitch $nf $nf] + $l / 2.0 - 0.02}]
        if {$flip eq "centre"} {
            # the via sits just below the bar, clear of the strips above it
            set gx $x
            hwire m1 $gy $left $right 0.23
            set gy [expr {$gy - 0.25}]
        } elseif {$flip} {
            set gx [expr {[strip_x $x $pitch $nf 0] - 0.8}]
            hwire m1 $gy [expr {$gx - 0.18}] $right 0.23
        } else {
            set gx [expr {[strip_x $x $pitch $nf $nf] + 0.8}]
            hwire m1 $gy $left [expr {$gx + 0.18}] 0.23
        }
        drop $gate $gx $gy
    }
    return [expr {[strip_x $x $pitch $nf $nf] + 0.8}]
}

# Strips of a short-channel device sit too close for two m3 drops side by
# side. With one finger the gate is contacted below only, and the second strip
# is taken up in m1 and dropped from above the device. With two fingers (both
# outer strips on one net) the outer strips join in m2 above the centre and the
# middle strip is taken below it. The first strip drops 0.5 um to the left. A
# flipped device is the mirror image of this.
proc short_strips {name type w l nf x y strips {flip 0}} {
    set pitch [expr {$l + 0.29}]
    set x0 [strip_x $x $pitch $nf 0]
    set x1 [strip_x $x $pitch $nf 1]
    set xn [strip_x $x $pitch $nf $nf]
    if {$flip eq "centre"} {
        # both strips taken up, to two heights, and dropped 0.5 um outwards
        # unless first_jog moves the first strip's drop further out
        global first_jog
        set jog [expr {[info exists first_jog($name)] ? $first_jog($name) : 0.5}]
        set shift [expr {[string match *pfet* $type] ? 0.18 : 0.155}]
        kit_device $name $type $x [expr {$y - $shift}] w $w l $l nf 1 guard 0 topc 0 botc 1
        foreach k {0 1} sx [list $x0 $x1] out [list [expr {-$jog}] 0.5] {
            set top [expr {$y + $w / 2.0 + 0.5 + 0.6 * $k}]
            vwire m1 $sx $y $top 0.23
            via1 $sx $top
            hwire m2 $top [expr {min($sx, $sx + $out)}] [expr {max($sx, $sx + $out)}]
            drop_m2 [lindex $strips $k] [expr {$sx + $out}] $top
        }
        return
    }
    set step [expr {$flip ? 0.5 : -0.5}]
    set near [expr {$flip ? $xn : $x0}]
    if {$nf == 1} {
        set shift [expr {[string match *pfet* $type] ? 0.18 : 0.155}]
        kit_device $name $type $x [expr {$y - $shift}] w $w l $l nf 1 guard 0 topc 0 botc 1
        set far [expr {$flip ? $x0 : $x1}]
        set outer_y $y
        set top [expr {$y + $w / 2.0 + 0.5}]
        vwire m1 $far $y $top 0.23
        via1 $far $top
        drop_m2 [lindex $strips [expr {$flip ? 0 : 1}]] $far $top
        set outer_net [lindex $strips [expr {$flip ? 1 : 0}]]
    } elseif {$nf == 2 && [lindex $strips 0] eq [lindex $strips 2]} {
        # the generator contacts the two gates at opposite ends, so both
        # rows of contacts are joined to the gate bar
        device $name $type $w $l 2 $x $y
        set offset [expr {$w / 2.0 + [gate_offset $type]}]
        set left [expr {[finger_x $x $pitch 2 1] - $l / 2.0 + 0.02}]
        set right [expr {[finger_x $x $pitch 2 2] + $l / 2.0 - 0.02}]
        if {$flip} {
            set gx [expr {$x0 - 0.8}]
            hwire m1 [expr {$y + $offset}] [expr {$gx - 0.115}] $right 0.23
        } else {
            set gx [expr {$xn + 0.8}]
            hwire m1 [expr {$y + $offset}] $left [expr {$gx + 0.115}] 0.23
        }
        vwire m1 $gx [expr {$y - $offset}] [expr {$y + $offset + 0.115}] 0.23
        set outer_y [expr {$y + $w / 4.0}]
        via1 [expr {$flip ? $x0 : $xn}] $outer_y
        set inner_y [expr {$y - $w / 4.0}]
        drop [lindex $strips 1] $x1 $inner_y
        set outer_net [lindex $strips 0]
    } else {
        error "short_strips: $name needs one finger, or two with equal outer strips"
    }
    via1 $near $outer_y
    set reach [expr {$nf == 1 ? $near : ($flip ? $x0 : $xn)}]
    hwire m2 $outer_y [expr {min($near + $step, $reach)}] [expr {max($near + $step, $reach)}]
    drop_m2 $outer_net [expr {$near + $step}] $outer_y
}

# Devices in a row above the channel, inside one ring that is tied to net.
proc row {kind net specs ring_left base} {
    set cursor [expr {$ring_left + 2.0}]
    set tallest 0
    foreach {name type w l n strips gate} $specs {
        set x [expr {$cursor + $n / 2.0 * ($l + 0.29)}]
        set gx [row_device $name $type $w $l $n $x [expr {$base + $w / 2.0}] $strips $gate]
        set cursor [expr {$gx + 1.5}]
        set tallest [expr {max($tallest, $w)}]
    }
    set ring_right [expr {$cursor - 0.3}]
    set ring_bottom [expr {$base - 1.4}]
    set ring_top [expr {$base + $tallest + 0.49 + 1.2}]
    set cy [expr {($ring_bottom + $ring_top) / 2.0}]
    ring $kind [expr {($ring_left + $ring_right) / 2.0}] $cy \
        [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}]
    if {$kind eq "ntap"} {
        rect nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] \
            [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
    }
    drop $net $ring_left $cy
    return [list $ring_right $ring_top]
}

# SAVE
# Writes the cell, every kit device that it placed, and its GDS for the plots.
proc finish {cell} {
    foreach name [cellname list allcells] {
        if {$name ne "(UNNAMED)"} {
            load $name
            save $name
        }
    }
    load $cell
    gds write $cell.gds
    quit -noprompt
}
