# SIZES (um)
set m1_w 10
set m1_l 2.5
set m1_nf 24                   ;# fingers of each of M1 and M2
set mpt_w 5
set mpt_l 2
set mpt_nf 4
set mn1_w 10                   ;# four fingers each for MN1A, MN1B, MN2A and MN2B
set mn1_l 20
set mn0a_w 8                   ;# two fingers each for MN0A and MN0B
set mn0a_l 20
set mn3_w 6.4
set mn3_l 20
set mnc_w 1.1
set mnc_l 20
set mc_w 4
set mc_l 1
set mp1_w 4                    ;# two fingers each for MP1A, MP1B, MP2A and MP2B
set mp1_l 16
set mp0_w 2
set mp0_l 2
set mpc_w 1
set mpc_l 2
set mpb_w 0.42
set mpb_l 4
set mnb_w 3
set mnb_l 12
set mnb_nf 2
set rl_l 6700                  ;# total length, cut into pieces as tall as the rows
set pitch 0.9                  ;# channel track pitch

source layout/lib.tcl

# CONTROL AMPLIFIER
load ota
set ota_ports {inp inn out ib VDD VSS}
set ota_inner {tail fold1 fold2 sink1 sink2 ref0 ref3 pbias ncas load top1 top2 balance}
set p [expr {$m1_l + 0.29}]
set nf [expr {2 * $m1_nf}]
if {$m1_nf % 2} { error "m1_nf must be even for the ABBA pattern" }

# INPUT PAIR
# ABBA row in its own well, which is the tail. M1 (inp) gates are taken at
# the upper poly contacts and M2 (inn) gates at the lower ones.
device xM12 sky130_fd_pr__pfet_01v8_lvt $m1_w $m1_l $nf 0 0
set fold1_rail [expr {$m1_w / 4.0}]
set fold2_rail [expr {-$m1_w / 4.0}]
set inp_rail [expr {$m1_w / 2.0 + 0.32}]
set inn_rail [expr {-$inp_rail}]
for {set k 0} {$k <= $nf} {incr k} {
    set sx [strip_x 0 $p $nf $k]
    if {$k % 2} {
        via1 $sx 0
    } elseif {$k % 4 == 0} {
        via1 $sx $fold1_rail
    } else {
        via1 $sx $fold2_rail
    }
}
for {set f 1} {$f <= $nf} {incr f} {
    if {$f % 4 < 2} {
        via1 [finger_x 0 $p $nf $f] $inp_rail
    } else {
        via1 [finger_x 0 $p $nf $f] $inn_rail
    }
}
set edge [expr {[strip_x 0 $p $nf $nf] + 0.59 + $p / 2.0}]
end_dummies xDUMMY sky130_fd_pr__pfet_01v8_lvt $m1_w $m1_l $p 0 0 $edge [list $inp_rail $inn_rail]
set outer [expr {$edge + $p / 2.0 + 0.145}]
set ring_w [expr {2 * ($outer + 1.2)}]
set ring_h [expr {$m1_w + 0.98 + 2.4}]
ring ntap 0 0 $ring_w $ring_h
rect nwell [expr {-$ring_w / 2.0 - 0.6}] [expr {-$ring_h / 2.0 - 0.6}] \
    [expr {$ring_w / 2.0 + 0.6}] [expr {$ring_h / 2.0 + 0.6}]
via1 [expr {-$ring_w / 2.0}] 0

# first channel
set nets1 {VDD VSS ib inp inn out tail fold1 fold2 pbias ncas load top1 top2 balance}
set bottom [expr {$ring_h / 2.0 + 2.4}]
channel $nets1 $bottom $pitch
array set first [array get track]
set channel_top [expr {$bottom + ([llength $nets1] - 1) * $pitch}]
set riser [expr {-$ring_w / 2.0 - 1.5}]
foreach {net y} [list fold1 $fold1_rail fold2 $fold2_rail tail 0 inp $inp_rail inn $inn_rail] {
    hwire m2 $y $riser $outer
    drop_m2 $net $riser $y
    set riser [expr {$riser - $pitch}]
}
set row_left [expr {-$ring_w / 2.0}]

# PMOS LOADS, CASCODE BIAS AND TAIL SOURCE
set base [expr {$channel_top + 2.9}]
lassign [row ntap VDD [list \
    xMP12A sky130_fd_pr__pfet_01v8_lvt $mp1_w $mp1_l 4 {top1 VDD top2 VDD top1} load \
    xMP1B_1 sky130_fd_pr__pfet_01v8_lvt $mp1_w $mp1_l 1 {load top1} load \
    xMP2B_1 sky130_fd_pr__pfet_01v8_lvt $mp1_w $mp1_l 1 {out top2} load \
    xMP2B_2 sky130_fd_pr__pfet_01v8_lvt $mp1_w $mp1_l 1 {out top2} load \
    xMP1B_2 sky130_fd_pr__pfet_01v8_lvt $mp1_w $mp1_l 1 {load top1} load \
    xMP0 sky130_fd_pr__pfet_01v8_lvt $mp0_w $mp0_l 1 {pbias VDD} pbias \
    xMPC sky130_fd_pr__pfet_01v8_lvt $mpc_w $mpc_l 1 {ncas VDD} pbias \
    xMPT sky130_fd_pr__pfet_01v8_lvt $mpt_w $mpt_l $mpt_nf {tail VDD tail VDD tail} pbias \
    xMPB sky130_fd_pr__pfet_01v8_lvt $mpb_w $mpb_l 1 {balance VDD} pbias] \
    $row_left $base] right1 top1

# FOLDING SINKS
set bottom [expr {$top1 + 2.4}]
set nets2 {VSS ib sink1 sink2}
channel $nets2 $bottom $pitch
array set second [array get track]
set base [expr {$bottom + ([llength $nets2] - 1) * $pitch + 2.9}]
lassign [row ptap VSS [list \
    xMN12B sky130_fd_pr__nfet_01v8 $mn1_w $mn1_l 8 {sink1 VSS sink2 VSS sink1 VSS sink2 VSS sink1} ib] \
    $row_left $base] right2 top2
set right2 [expr {max($right2, $right1)}]

# FOLDING CASCODES
set bottom [expr {$top2 + 2.4}]
set nets3 {VSS ib fold1 fold2 sink1 sink2}
channel $nets3 $bottom $pitch
array set third [array get track]
set base [expr {$bottom + ([llength $nets3] - 1) * $pitch + 2.9}]
lassign [row ptap VSS [list \
    xMN1A_1 sky130_fd_pr__nfet_01v8 $mn1_w $mn1_l 2 {sink1 fold1 sink1} ib \
    xMN2A sky130_fd_pr__nfet_01v8 $mn1_w $mn1_l 4 {sink2 fold2 sink2 fold2 sink2} ib \
    xMN1A_2 sky130_fd_pr__nfet_01v8 $mn1_w $mn1_l 2 {sink1 fold1 sink1} ib] \
    $row_left $base] right3 top3
set right3 [expr {max($right3, $right2)}]

# BIAS STACKS, CASCODES AND BALANCE DIODE
set bottom [expr {$top3 + 2.4}]
set nets4 {VSS ib ref0 ref3 pbias ncas load fold1 fold2 out balance}
channel $nets4 $bottom $pitch
array set fourth [array get track]
set base [expr {$bottom + ([llength $nets4] - 1) * $pitch + 2.9}]
lassign [row ptap VSS [list \
    xMN0A sky130_fd_pr__nfet_01v8 $mn0a_w $mn0a_l 2 {ib ref0 ib} ib \
    xMN0B sky130_fd_pr__nfet_01v8 $mn0a_w $mn0a_l 2 {VSS ref0 VSS} ib \
    xMN3A sky130_fd_pr__nfet_01v8 $mn3_w $mn3_l 1 {pbias ref3} ib \
    xMN3B sky130_fd_pr__nfet_01v8 $mn3_w $mn3_l 1 {ref3 VSS} ib \
    xMNC sky130_fd_pr__nfet_01v8 $mnc_w $mnc_l 1 {ncas VSS} ncas \
    xMC1 sky130_fd_pr__nfet_01v8_lvt $mc_w $mc_l 1 {load fold1} ncas \
    xMC2 sky130_fd_pr__nfet_01v8_lvt $mc_w $mc_l 1 {out fold2} ncas \
    xMNB sky130_fd_pr__nfet_01v8 $mnb_w $mnb_l $mnb_nf {balance VSS balance} balance] \
    $row_left $base] right4 top4
set right4 [expr {max($right4, $right3)}]

# CHANNEL TIES
# A net on more than one channel is joined by an m3 riser right of the rows.
set tie [expr {$right4 + 1.5}]
foreach net [concat $ota_ports $ota_inner] {
    set ys {}
    foreach name {first second third fourth} {
        if {[info exists ${name}($net)]} { lappend ys [set ${name}($net)] }
    }
    if {[llength $ys] < 2} { continue }
    vwire m3 $tie [lindex $ys 0] [lindex $ys end]
    foreach y $ys { land $net $tie $y }
    set tie [expr {$tie + $pitch}]
}
array set track [array get first]

# LOAD RESISTOR
# Straight res_high_po pieces joined head to head in m1, beside the rows and
# as tall as they are. An even count leaves both ends at the bottom.
set pair_bottom [expr {-$ring_h / 2.0}]
set longest [expr {$top4 - $pair_bottom - 7.0}]
set rl_segments [expr {2 * int(ceil($rl_l / $longest / 2.0))}]
set seg_l [expr {round(200.0 * $rl_l / $rl_segments) / 200.0}]
set rpitch 0.83
set rx [expr {$tie + 3.5 + ($rl_segments - 1) / 2.0 * $rpitch}]
set ry [expr {$pair_bottom + $seg_l / 2.0 + 3.5}]
kit_device xRL sky130_fd_pr__res_high_po_0p35 $rx $ry w 0.35 l $seg_l nx $rl_segments guard 0
set head [expr {$seg_l / 2.0 + 1.0}]
for {set j 0} {$j < $rl_segments - 1} {incr j} {
    set x0 [expr {$rx + ($j - ($rl_segments - 1) / 2.0) * $rpitch}]
    set hy [expr {$j % 2 ? $ry - $head : $ry + $head}]
    hwire m1 $hy [expr {$x0 - 0.1}] [expr {$x0 + $rpitch + 0.1}] 0.3
}
set first_x [expr {$rx - ($rl_segments - 1) / 2.0 * $rpitch}]
set last_x [expr {$rx + ($rl_segments - 1) / 2.0 * $rpitch}]
drop out $first_x [expr {$ry - $head}]
drop balance $last_x [expr {$ry - $head}]
set rl_left [expr {$first_x - 2.0}]
set rl_right [expr {$last_x + 2.0}]
set rl_bottom [expr {$ry - $head - 2.5}]
set rl_top [expr {$ry + $head + 2.5}]
ring ptap $rx [expr {($rl_bottom + $rl_top) / 2.0}] [expr {$rl_right - $rl_left}] [expr {$rl_top - $rl_bottom}]
drop VSS $rl_left [expr {($rl_bottom + $rl_top) / 2.0}]

tracks $ota_ports $ota_inner
save ota

finish ota
