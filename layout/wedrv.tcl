# SIZES (um)
set m1_w 10
set m1_l 10
set m1_nf 10                   ;# fingers of each of M1 and M2
set mp1_w 16
set mp1_l 8
set mp1_nf 8                   ;# fingers of each of MP1 and MP2
set mpc_w 8                    ;# two fingers each for MP1C_1, MP1C_2, MP2C_1 and MP2C_2
set mpc_l 2
set rl_l 26.06                 ;# one unit of RL1 to RL4
set rz_l 6.08
set rs_l 3.26
set cc_w 160
set cs_w 90
set cap_l 160
set pitch 0.9

source layout/lib.tcl

# TWO-LAYER ROUTING
# CC and CS cover the device rows, so the tracks run on m1 and every drop is
# an m2 line.
low_routing

load wedrv
set wedrv_ports {in we ib VDD VSS}
set wedrv_inner {tail drain1 drain2 stage1 mirror ncas pbias stack load1 load2 pgate zero snub}
set left 6.0

# first channel
set nets_a {VSS in we tail drain1 drain2}
channel $nets_a 1.0 $pitch
array set first [array get track]
set channel_top [expr {1.0 + ([llength $nets_a] - 1) * $pitch}]

# INPUT PAIR
# ABBA row with a dummy at each end. M1 (in) gates are taken at the upper
# poly contacts and M2 (we) gates at the lower ones. The ring is VSS and the
# dummies sit on the tail.
set p [expr {$m1_l + 0.29}]
set nf [expr {2 * $m1_nf}]
if {$m1_nf % 2} { error "m1_nf must be even for the ABBA pattern" }
set edge [expr {[strip_x 0 $p $nf $nf] + 0.59 + $p / 2.0}]
set outer [expr {$edge + $p / 2.0 + 0.145}]
set ring_w [expr {2 * ($outer + 1.2)}]
set ring_h [expr {$m1_w + 0.88 + 2.4}]
set px [expr {$left + $ring_w / 2.0}]
set py [expr {$channel_top + 2.0 + $ring_h / 2.0}]
device xM12 sky130_fd_pr__nfet_01v8 $m1_w $m1_l $nf $px $py
set drain1_rail [expr {$py + $m1_w / 4.0}]
set drain2_rail [expr {$py - $m1_w / 4.0}]
set in_rail [expr {$py + $m1_w / 2.0 + 0.275}]
set we_rail [expr {$py - $m1_w / 2.0 - 0.275}]
for {set k 0} {$k <= $nf} {incr k} {
    set sx [strip_x $px $p $nf $k]
    if {$k % 2} {
        via1 $sx $py
    } elseif {$k % 4 == 0} {
        via1 $sx $drain1_rail
    } else {
        via1 $sx $drain2_rail
    }
}
for {set f 1} {$f <= $nf} {incr f} {
    if {$f % 4 < 2} {
        via1 [finger_x $px $p $nf $f] $in_rail
    } else {
        via1 [finger_x $px $p $nf $f] $we_rail
    }
}
end_dummies xDUMMY sky130_fd_pr__nfet_01v8 $m1_w $m1_l $p $px $py $edge [list $in_rail $we_rail]
ring ptap $px $py $ring_w $ring_h
set ring_bottom [expr {$py - $ring_h / 2.0}]
drop VSS $px $ring_bottom

# Rails leave to the left. The lowest rail takes the innermost riser, so no
# riser crosses a rail on its way down.
set riser [expr {$left - 1.5}]
foreach {net y} [list we $we_rail drain2 $drain2_rail tail $py drain1 $drain1_rail in $in_rail] {
    hwire m2 $y $riser [expr {$px + $outer}]
    vwire m2 $riser $y $first($net)
    land $net $riser $first($net)
    set riser [expr {$riser - $pitch}]
}
set right0 [expr {$px + $ring_w / 2.0}]

# BIAS, SINKS, CASCODE BIAS AND CASCODES
set bottom [expr {$py + $ring_h / 2.0 + 2.4}]
set nets_b {VSS ib we tail pbias stack ncas stage1 drain1 mirror drain2}
channel $nets_b $bottom $pitch
array set second [array get track]
set base [expr {$bottom + ([llength $nets_b] - 1) * $pitch + 2.9}]
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
lassign [row ptap VSS [list \
    xMC1 $nlvt 4 1 1 {stage1 drain1} ncas \
    xMC2 $nlvt 4 1 1 {mirror drain2} ncas \
    xMNL $nlvt 1 4 1 {ncas stack} ncas \
    xMNR $nfet 1 4 1 {stack VSS} stack \
    xMNB $nfet 0.5 4 1 {pbias VSS} ib \
    xMN0 $nfet 4 4 1 {ib VSS} ib \
    xMNS $nfet 10 4 2 {VSS we VSS} ib \
    xMNT $nfet 8 4 2 {VSS tail VSS} ib] \
    $left $base] right1 top1

# LOAD MIRROR, CASCODES, PASS DEVICE AND PMOS BIAS
# MP1 (load1) and MP2 (load2) share one ABBA row of fingers on pgate.
set bottom [expr {$top1 + 2.4}]
set nets_c {VDD load1 load2 pgate stage1 mirror we pbias ncas}
channel $nets_c $bottom $pitch
array set third [array get track]
set base [expr {$bottom + ([llength $nets_c] - 1) * $pitch + 2.9}]
set mp_nf [expr {2 * $mp1_nf}]
set load_strips {}
for {set k 0} {$k <= $mp_nf} {incr k} {
    lappend load_strips [expr {$k % 2 ? "VDD" : ($k % 4 == 0 ? "load1" : "load2")}]
}
set plvt sky130_fd_pr__pfet_01v8_lvt
lassign [row ntap VDD [list \
    xMPASS $plvt 10 1 1 {we VDD} stage1 \
    xMP1C_1 $plvt $mpc_w $mpc_l 2 {stage1 load1 stage1} mirror \
    xMP2C_1 $plvt $mpc_w $mpc_l 2 {pgate load2 pgate} mirror \
    xMP2C_2 $plvt $mpc_w $mpc_l 2 {pgate load2 pgate} mirror \
    xMP1C_2 $plvt $mpc_w $mpc_l 2 {stage1 load1 stage1} mirror \
    xMPB0 $plvt 1 2 1 {pbias VDD} pbias \
    xMPB1 $plvt 1 2 1 {ncas VDD} pbias \
    xMP12 $plvt $mp1_w $mp1_l $mp_nf $load_strips pgate] \
    $left $base] right2 top2

# RESISTORS
# RL's units are joined head to head in m1, so both of its ends are at the
# bottom. The two heads of RZ and of RS drop on either side of the centre.
set bottom [expr {$top2 + 2.4}]
set nets_d {VSS we snub zero drain1 pgate mirror}
channel $nets_d $bottom $pitch
array set fourth [array get track]
set ring_bottom [expr {$bottom + ([llength $nets_d] - 1) * $pitch + 1.5}]
set rpitch 0.83
set rl_head [expr {$rl_l / 2.0 + 1.0}]
set rx [expr {$left + 2.5 + 1.5 * $rpitch}]
set ry [expr {$ring_bottom + 2.5 + $rl_head}]
kit_device xRL sky130_fd_pr__res_high_po_0p35 $rx $ry w 0.35 l $rl_l nx 4 guard 0
for {set j 0} {$j < 3} {incr j} {
    set x0 [expr {$rx + ($j - 1.5) * $rpitch}]
    set hy [expr {$j % 2 ? $ry - $rl_head : $ry + $rl_head}]
    hwire m1 $hy [expr {$x0 - 0.1}] [expr {$x0 + $rpitch + 0.1}] 0.3
}
drop pgate [expr {$rx - 1.5 * $rpitch}] [expr {$ry - $rl_head}]
drop mirror [expr {$rx + 1.5 * $rpitch}] [expr {$ry - $rl_head}]
set cursor [expr {$rx + 1.5 * $rpitch}]
foreach {name l low high} [list xRZ $rz_l drain1 zero xRS $rs_l we snub] {
    set x [expr {$cursor + 3.0}]
    set head [expr {$l / 2.0 + 1.0}]
    set y [expr {$ring_bottom + 2.5 + $head}]
    kit_device $name sky130_fd_pr__res_high_po_1p41 $x $y w 1.41 l $l guard 0
    drop $low [expr {$x - 0.4}] [expr {$y - $head}]
    drop $high [expr {$x + 0.4}] [expr {$y + $head}]
    set cursor $x
}
set ring_right [expr {$cursor + 2.5}]
set ring_top [expr {$ry + $rl_head + 2.5}]
set cy [expr {($ring_bottom + $ring_top) / 2.0}]
ring ptap [expr {($left + $ring_right) / 2.0}] $cy \
    [expr {$ring_right - $left}] [expr {$ring_top - $ring_bottom}]
drop VSS $left $cy

# CHANNEL TIES
# The first two channels are joined right of the pair. The upper three are
# joined left of the rows, next to the stage1 and mirror devices, which keeps
# the high-impedance tracks short.
set right_tie [expr {$right0 + 1.5}]
set left_tie [expr {$left - 1.5}]
foreach net [concat $wedrv_ports $wedrv_inner] {
    if {[info exists first($net)] && [info exists second($net)]} {
        vwire m2 $right_tie $first($net) $second($net)
        land $net $right_tie $first($net)
        land $net $right_tie $second($net)
        set right_tie [expr {$right_tie + $pitch}]
    }
    set ys {}
    foreach name {second third fourth} {
        if {[info exists ${name}($net)]} { lappend ys [set ${name}($net)] }
    }
    if {[llength $ys] < 2} { continue }
    vwire m2 $left_tie [lindex $ys 0] [lindex $ys end]
    foreach y $ys { land $net $left_tie $y }
    set left_tie [expr {$left_tie - $pitch}]
}

# COMPENSATION AND SNUBBER CAPACITORS
# CC's bottom plate is we and CS's is VSS. Each plate leaves through a via
# stack beside its capacitor, where m3 and m4 are free.
set cap_y [expr {$cap_l / 2.0 + 0.2}]
set cc_x [expr {$cc_w / 2.0 + 0.93}]
kit_device xCC sky130_fd_pr__cap_mim_m3_1 $cc_x $cap_y w $cc_w l $cap_l
set cs_x [expr {$cc_w + 1.86 + 4.0 + $cs_w / 2.0 + 0.93}]
kit_device xCS sky130_fd_pr__cap_mim_m3_1 $cs_x $cap_y w $cs_w l $cap_l

set y $first(we)
land we -2.0 $y
via2 -2.0 $y
hwire m3 $y -2.0 0.5

set y $fourth(zero)
land zero -4.0 $y
via2 -4.0 $y
via3 -4.0 $y
square m3 -4.0 $y 0.6
hwire m4 $y -4.0 1.0 1.0

set gap_x [expr {$cc_w + 1.86 + 2.0}]
set y $fourth(VSS)
land VSS $gap_x $y
via2 $gap_x $y
hwire m3 $y $gap_x [expr {$gap_x + 2.5}]

set y $fourth(snub)
land snub $gap_x $y
via2 $gap_x $y
via3 $gap_x $y
square m3 $gap_x $y 0.6
hwire m4 $y $gap_x [expr {$gap_x + 3.0}] 1.0

tracks $wedrv_ports $wedrv_inner
save wedrv

finish wedrv
