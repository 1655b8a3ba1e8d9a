# SIZES (um)
set m1_w 12
set m1_l 8
set m1_nf 6                    ;# fingers of each of M1 and M2 in each of four rows
set mp_w 8                     ;# M3, M4 and M6 fingers
set mp_l 8
set m6_nf 16
set mn_w 4                     ;# MB, MT and M7 fingers
set mn_l 4
set m7_nf 8
set rs_l 57.35                 ;# eight segments each of RS3, RS4, RD3 and RD4
set rz_l 12.285
set cc_w 30
set pitch 0.9

source layout/lib.tcl

# RAILS AND RISERS
# Every strip meets an m2 rail of its net inside its row. Rails run left to
# one m1 riser a net, so the cell holds no m3 under the Miller MIM.
load tia_amp
set amp_ports {inp inn out ib VDD VSS}
set amp_inner {a}
set nets {VDD VSS ib inp inn out tail d1 d2 s3 s4 d3 a z}
set k 0
foreach net $nets {
    set riser($net) [expr {0.45 + $k * $pitch}]
    incr k
}
set left [expr {[llength $nets] * $pitch + 1.5}]

proc rail {net y right} {
    global rails
    lappend rails($net) [list $y $right]
}

# gate bar along the lower (or upper) poly contacts, out to the right
proc gate_bar {net type w l nf x y pitch side} {
    set gy [expr {$y + $side * ($w / 2.0 + [gate_offset $type])}]
    set gx [expr {[strip_x $x $pitch $nf $nf] + 0.8}]
    set left [expr {[finger_x $x $pitch $nf 1] - $l / 2.0 + 0.02}]
    hwire m1 $gy $left [expr {$gx + 0.18}] 0.23
    via1 $gx $gy
    rail $net $gy $gx
    return $gx
}

# one device of a rail row; offsets give each net's rail above the centre
proc rail_device {name type w l nf x y strips offsets gate side} {
    set p [device $name $type $w $l $nf $x $y]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        set sx [strip_x $x $p $nf $k]
        set ry [expr {$y + [dict get $offsets $net]}]
        via1 $sx $ry
        rail $net $ry $sx
    }
    return [gate_bar $gate $type $w $l $nf $x $y $p $side]
}

# RESISTOR TERMINAL RAILS
set band {VSS VDD s3 s4 d3 d1 a d2 out z}
set k 0
foreach net $band {
    set band_y($net) [expr {0.5 + $k * $pitch}]
    incr k
}
set band_top [expr {0.5 + ([llength $band] - 1) * $pitch}]

# BIAS AND SINKS
set ring_bottom [expr {$band_top + 2.0}]
set y [expr {$ring_bottom + 1.4 + $mn_w / 2.0}]
set offsets {ib 1.35 VSS 0.45 tail -0.45 out -1.35}
set q [expr {$mn_l + 0.29}]
set cursor [expr {$left + 2.0}]
foreach {name nf strips} [list \
    xMB 1 {ib VSS} \
    xMT 2 {tail VSS tail} \
    xM7 $m7_nf {out VSS out VSS out VSS out VSS out}] {
    set x [expr {$cursor + $nf / 2.0 * $q}]
    set gx [rail_device $name sky130_fd_pr__nfet_01v8 $mn_w $mn_l $nf $x $y $strips $offsets ib -1]
    set cursor [expr {$gx + 1.5}]
}
set ring_right [expr {$cursor - 0.3}]
set ring_top [expr {$y + $mn_w / 2.0 + 0.49 + 1.2}]
ring ptap [expr {($left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}] \
    [expr {$ring_right - $left}] [expr {$ring_top - $ring_bottom}]
via1 $left [expr {$y + 0.45}]
rail VSS [expr {$y + 0.45}] $left

# INPUT PAIR
# Four rows of twelve fingers, ABBA in rows 1 and 4 with M1 as A and BAAB in
# rows 2 and 3, so both devices share one centroid. Each row has a dummy at
# both ends with every terminal on the tail.
set p [expr {$m1_l + 0.29}]
set nf $m1_nf
set edge [expr {[strip_x 0 $p [expr {2 * $nf}] [expr {2 * $nf}]] + 0.59 + $p / 2.0}]
set outer [expr {$edge + $p / 2.0 + 0.145}]
set pair_w [expr {2 * ($outer + 1.2)}]
set pair_h [expr {$m1_w + 0.88 + 2.4}]
set px [expr {$left + $pair_w / 2.0}]
set row_bottom [expr {$ring_top + 1.5}]
set gate_y [expr {$m1_w / 2.0 + 0.275}]
set gaps {}
foreach row {1 2 3 4} a_drain {d1 d2 d2 d1} b_drain {d2 d1 d1 d2} a_gate {inn inp inp inn} b_gate {inp inn inn inp} {
    set py [expr {$row_bottom + $pair_h / 2.0}]
    device xM12_$row sky130_fd_pr__nfet_01v8_lvt $m1_w $m1_l [expr {2 * $nf}] $px $py
    set n2 [expr {2 * $nf}]
    for {set k 0} {$k <= $n2} {incr k} {
        set sx [strip_x $px $p $n2 $k]
        if {$k % 2} {
            via1 $sx $py
        } elseif {$k % 4 == 0} {
            via1 $sx [expr {$py + $m1_w / 4.0}]
        } else {
            via1 $sx [expr {$py - $m1_w / 4.0}]
        }
    }
    for {set f 1} {$f <= $n2} {incr f} {
        if {$f % 4 < 2} {
            via1 [finger_x $px $p $n2 $f] [expr {$py + $gate_y}]
        } else {
            via1 [finger_x $px $p $n2 $f] [expr {$py - $gate_y}]
        }
    }
    set dedge [expr {[strip_x 0 $p $n2 $n2] + 0.59 + $p / 2.0}]
    end_dummies xDUMMY$row sky130_fd_pr__nfet_01v8_lvt $m1_w $m1_l $p $px $py $dedge [list [expr {$py + $gate_y}] [expr {$py - $gate_y}]]
    set row_right [expr {$px + $dedge + $p / 2.0 + 0.145}]
    set width [expr {2 * ($row_right - $px + 1.2)}]
    ring ptap $px $py $width $pair_h
    set ring_left [expr {$px - $width / 2.0}]
    via1 $ring_left [expr {$py + 4.5}]
    rail VSS [expr {$py + 4.5}] $ring_left
    rail $a_drain [expr {$py + $m1_w / 4.0}] $row_right
    rail $b_drain [expr {$py - $m1_w / 4.0}] $row_right
    rail tail $py $row_right
    rail $a_gate [expr {$py + $gate_y}] $row_right
    rail $b_gate [expr {$py - $gate_y}] $row_right
    set row_bottom [expr {$row_bottom + $pair_h + 1.0}]
    lappend gaps [expr {$row_bottom - 0.5}]
}
set pair_right [expr {$px + $width / 2.0}]
set pair_top [expr {$row_bottom - 1.0}]

# DEGENERATION AND ZERO RESISTORS
# Both arrays end on bottom heads, which stub down to the terminal rails.
proc band_stub {net x y} {
    global band_y
    vwire m1 $x $y $band_y($net) 0.3
    via1 $x $band_y($net)
    rail $net $band_y($net) $x
}
set heads [expr {$ring_bottom + 3.4}]
set n 3
set rx [expr {$pair_right + 2.5 + ($n - 1) / 2.0 * 0.83}]
set ends [res_array xRZ sky130_fd_pr__res_high_po_0p35 0.35 $rz_l $rx [expr {$heads + $rz_l / 2.0 + 1.0}] {- RZ RZ}]
foreach point [dict get $ends -] { band_stub VSS {*}$point }
foreach point [dict get $ends RZ] net {out z} { band_stub $net {*}$point }
set half {RS3 RD3 RS4 RD4 RD4 RS4 RD3 RS3}
set n 34
set rx [expr {$rx + 0.83 + 2.5 + ($n - 1) / 2.0 * 1.17}]
set ends [res_array xRSD sky130_fd_pr__res_high_po_0p69 0.69 $rs_l $rx [expr {$heads + $rs_l / 2.0 + 1.0}] \
    [concat - $half $half $half $half -]]
foreach point [dict get $ends -] { band_stub VSS {*}$point }
foreach key {RS3 RS4 RD3 RD4} pins {{VDD s3} {VDD s4} {d3 d1} {a d2}} {
    foreach point [dict get $ends $key] net $pins { band_stub $net {*}$point }
}
set resistor_right [expr {$rx + ($n - 1) / 2.0 * 1.17}]

# LOAD MIRROR AND SECOND STAGE
# M3 and M4 each sit in a well of their own source: M3 | M4 M4 | M3, then M6
# in the VDD well.
set ring_bottom [expr {$pair_top + 2.2}]
set y [expr {$ring_bottom + 1.4 + $mp_w / 2.0}]
set offsets {s3 3.15 d3 1.89 s4 0.63 a -0.63 VDD -1.89 out -3.15}
set q [expr {$mp_l + 0.29}]
set ring_top [expr {$y + $mp_w / 2.0 + 0.49 + 1.2}]
set ring_left $left
foreach {well devices} [list \
    s3 {xM3_1 1 {s3 d3} d1 -1} \
    s4 {xM4_1 1 {s4 a} d1 -1 xM4_2 1 {a s4} d1 -1} \
    s3 {xM3_2 1 {d3 s3} d1 -1} \
    VDD [list xM6 $m6_nf {VDD out VDD out VDD out VDD out VDD out VDD out VDD out VDD out VDD} a 1]] {
    set cursor [expr {$ring_left + 2.0}]
    foreach {name nf strips gate side} $devices {
        set x [expr {$cursor + $nf / 2.0 * $q}]
        set gx [rail_device $name sky130_fd_pr__pfet_01v8_lvt $mp_w $mp_l $nf $x $y $strips $offsets $gate $side]
        set cursor [expr {$gx + 1.5}]
    }
    set ring_right [expr {$cursor - 0.3}]
    ring ntap [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}] \
        [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}]
    rect nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] \
        [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
    set tap_y [expr {$y + [dict get $offsets $well]}]
    via1 $ring_left $tap_y
    rail $well $tap_y $ring_left
    set ring_left [expr {$ring_right + 3.0}]
}

# MILLER CAPACITOR
# Over the input pair and the resistors, where only m1 and m2 run. The bottom
# plate (a) leaves on m3 and the top plate (z) on m4, each in a gap between
# pair rows, to its riser. The m3 lead bends 2 um clear of the top plates,
# which need 1.34 um to any other m3.
set mim_w [expr {6 * ($cc_w + 2.86)}]
set mim_h [expr {2 * ($cc_w + 1.6)}]
set mim_left [expr {$left + 0.5}]
set cx [expr {$mim_left + $mim_w / 2.0}]
set cy [expr {($pair_top + $row_bottom - 4 * ($pair_h + 1.0)) / 2.0}]
kit_device xCC sky130_fd_pr__cap_mim_m3_1 $cx $cy w $cc_w l $cc_w nx 6 ny 2

# The generator joins the plates of each column only. The bottom plates are
# bridged on m3 across the bottom row, and the top plates' m4 stubs, which
# end at the array's top edge beside the bottom plates' stubs, are raised
# above that edge and joined there. The units sit 0.73 um left of the
# generated cell's origin.
set mim_right [expr {$mim_left + $mim_w}]
hwire m3 [expr {$cy - ($cc_w + 1.6) / 2.0}] [expr {$mim_left + 1.0}] [expr {$mim_right - 1.0}] 2.0
set edge_y [expr {$cy + $mim_h / 2.0}]
for {set j 0} {$j < 6} {incr j} {
    vwire m4 [expr {$cx - 83.38 + $j * 33.06}] [expr {$edge_y - 0.5}] [expr {$edge_y + 1.6}] 0.52
}
hwire m4 [expr {$edge_y + 1.1}] [expr {$cx - 83.64}] [expr {$cx - 83.38 + 5 * 33.06 + 0.26}] 1.0

set a_y [lindex $gaps 1]
set bend [expr {$mim_left - 1.9}]
set unit_y [expr {$cy - ($cc_w + 1.6) / 2.0}]
hwire m3 $a_y $riser(a) $bend 0.5
vwire m3 $bend $a_y $unit_y 0.5
hwire m3 $unit_y $bend [expr {$mim_left + 1.0}] 0.5
via2 $riser(a) $a_y
via1 $riser(a) $a_y
rail a $a_y $riser(a)
set z_y [lindex $gaps 2]
set bend [expr {$mim_left - 2.0}]
set unit_y [expr {$cy + ($cc_w + 1.6) / 2.0}]
hwire m4 $z_y $riser(z) $bend 1.0
vwire m4 $bend $z_y $unit_y 1.0
hwire m4 $unit_y $bend [expr {$mim_left + 2.0}] 1.0
via3 $riser(z) $z_y
square m3 $riser(z) $z_y 0.6
via2 $riser(z) $z_y
via1 $riser(z) $z_y
rail z $z_y $riser(z)

# RAILS, RISERS AND LABELS
foreach net $nets {
    set ys {}
    foreach entry $rails($net) {
        lassign $entry ry right
        hwire m2 $ry [expr {$riser($net) - 0.2}] [expr {max($right, $riser($net)) + 0.2}]
        via1 $riser($net) $ry
        lappend ys $ry
    }
    set ys [lsort -real $ys]
    vwire m1 $riser($net) [lindex $ys 0] [lindex $ys end] 0.3
    set top($net) [lindex $ys end]
}
set n 1
foreach net $amp_ports {
    tag $net m1 $riser($net) $top($net) $n
    incr n
}
foreach net $amp_inner {
    tag $net m1 $riser($net) $top($net)
}
save tia_amp

finish tia_amp
