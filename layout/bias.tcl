# SIZES (um)
set mn2_w 20                   ;# finger width of MN2 and MN1
set mn2_l 4
set mn2_nf 4                   ;# fingers of each half of MN2, one half either side of MN1
set ms2_w 4
set ms2_l 1
set ms3_w 1
set ms3_l 1
set mp_w 4
set mp_l 4
set ms1_w 0.42
set ms1_l 20
set r_l 14.11                  ;# one unit of R1 to R5
set r_units 5
set pitch 0.9

source layout/lib.tcl

load bias
set bias_ports {VDD VSS ib_ota ib_mir ib_we ib_vcm ib_tia}
set bias_inner {pb nb rs x}
set left 0

# first channel
set nets0 {VSS x nb pb rs}
channel $nets0 0 $pitch
array set first [array get track]
set base [expr {([llength $nets0] - 1) * $pitch + 2.9}]

# BETA MULTIPLIER AND START-UP SINKS
# MN1 sits between the two halves of MN2, and R1 to R5 stand beside them in
# the same ring.
set cursor [expr {$left + 2.0}]
foreach {name w l n strips gate} [list \
    xMS2 $ms2_w $ms2_l 1 {x VSS} nb \
    xMS3 $ms3_w $ms3_l 1 {pb nb} x \
    xMN2_1 $mn2_w $mn2_l $mn2_nf {rs pb rs pb rs} nb \
    xMN1 $mn2_w $mn2_l 1 {nb VSS} nb \
    xMN2_2 $mn2_w $mn2_l $mn2_nf {rs pb rs pb rs} nb] {
    set x [expr {$cursor + $n / 2.0 * ($l + 0.29)}]
    set gx [row_device $name sky130_fd_pr__nfet_01v8 $w $l $n $x [expr {$base + $w / 2.0}] $strips $gate]
    set cursor [expr {$gx + 1.5}]
}

# Units joined head to head in m1. An odd count leaves rs at the bottom and
# VSS at the top.
set rpitch 0.83
set rx [expr {$cursor + 1.0 + ($r_units - 1) / 2.0 * $rpitch}]
set ry [expr {$base + $mn2_w / 2.0}]
kit_device xR sky130_fd_pr__res_high_po_0p35 $rx $ry w 0.35 l $r_l nx $r_units guard 0
set head [expr {$r_l / 2.0 + 1.0}]
for {set j 0} {$j < $r_units - 1} {incr j} {
    set x0 [expr {$rx + ($j - ($r_units - 1) / 2.0) * $rpitch}]
    set hy [expr {$j % 2 ? $ry - $head : $ry + $head}]
    hwire m1 $hy [expr {$x0 - 0.1}] [expr {$x0 + $rpitch + 0.1}] 0.3
}
set first_x [expr {$rx - ($r_units - 1) / 2.0 * $rpitch}]
set last_x [expr {$rx + ($r_units - 1) / 2.0 * $rpitch}]
drop rs $first_x [expr {$ry - $head}]
drop VSS $last_x [expr {$ry + $head}]

set ring_right [expr {$last_x + 2.0}]
set ring_bottom [expr {$base - 1.4}]
set ring_top [expr {max($base + $mn2_w + 0.49 + 1.2, $ry + $head + 2.5)}]
set cy [expr {($ring_bottom + $ring_top) / 2.0}]
ring ptap [expr {($left + $ring_right) / 2.0}] $cy \
    [expr {$ring_right - $left}] [expr {$ring_top - $ring_bottom}]
drop VSS $left $cy
set right1 $ring_right

# OUTPUT MIRRORS
# MP1 and MP2 in the middle of the five outputs, all on pb.
set bottom [expr {$ring_top + 2.4}]
set nets1 {VDD pb nb ib_ota ib_mir ib_we ib_vcm ib_tia}
channel $nets1 $bottom $pitch
array set second [array get track]
set base [expr {$bottom + ([llength $nets1] - 1) * $pitch + 2.9}]
set lvt sky130_fd_pr__pfet_01v8_lvt
lassign [row ntap VDD [list \
    xMO1 $lvt $mp_w $mp_l 1 {ib_ota VDD} pb \
    xMO2 $lvt $mp_w $mp_l 1 {ib_mir VDD} pb \
    xMP1 $lvt $mp_w $mp_l 1 {pb VDD} pb \
    xMO3 $lvt $mp_w $mp_l 1 {ib_we VDD} pb \
    xMP2 $lvt $mp_w $mp_l 1 {nb VDD} pb \
    xMO4 $lvt $mp_w $mp_l 1 {ib_vcm VDD} pb \
    xMO5 $lvt $mp_w $mp_l 1 {ib_tia VDD} pb] \
    $left $base] right2 top2

# START-UP PULL-UP
# MS1a, MS1b and MS1c share one gate, so they are drawn as the three fingers
# of one stack.
set bottom [expr {$top2 + 2.4}]
set nets2 {VDD x nb}
channel $nets2 $bottom $pitch
array set third [array get track]
set base [expr {$bottom + ([llength $nets2] - 1) * $pitch + 2.9}]
lassign [row ntap VDD [list \
    xMS1 sky130_fd_pr__pfet_01v8 $ms1_w $ms1_l 3 {VDD {} {} x} nb] \
    $left $base] right3 top3

# CHANNEL TIES
set tie [expr {max($right1, $right2, $right3) + 1.5}]
foreach net [concat $bias_ports $bias_inner] {
    set ys {}
    foreach name {first second third} {
        if {[info exists ${name}($net)]} { lappend ys [set ${name}($net)] }
    }
    if {[llength $ys] < 2} { continue }
    vwire m3 $tie [lindex $ys 0] [lindex $ys end]
    foreach y $ys { land $net $tie $y }
    set tie [expr {$tie + $pitch}]
}

tracks $bias_ports $bias_inner
save bias

finish bias
