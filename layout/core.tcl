# SIZES (um)
# Every width is a finger's. MA and MB keep equal finger counts, a multiple
# of 2 for the ABBA row, and M5 follows them.
set ma_w 3
set ma_l 12
set ma_nf 8                    ;# fingers of each of MA and MB
set m5_w 1.2
set m5_l 12
set m3a_w 10
set m3a_l 0.5
set m3a_nf 2
set m3b_w 10
set m3b_l 2
set m3b_nf 2
set m4_w 5                     ;# finger width, two fingers each for M4 and M4R
set m4_l 0.9
set ms_w 1
set ms_l 0.5
set mf_w 2
set mf_l 4
set mn0_w 4
set mn0_l 4
set m6_w 2
set m6_l 2
set ccg_w 22
set ccg_l 22

# Control amplifier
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

# BUILD FOLDER
file delete -force build/layout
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
# Every device comes from the kit's generator, centred on (x, y), with poly
# contacts at both ends of each finger. Returns its finger pitch.
proc device {name type w l nf x y} {
    box values 0 0 0 0
    set cell [magic::gencell_makecell sky130::$type w $w l $l nf $nf guard 0 \
        topc 1 botc 1]
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell child 0 0
    identify $name
    return [expr {$l + 0.29}]
}

proc strip_x {x pitch nf k} { return [expr {$x + ($k - $nf / 2.0) * $pitch}] }
proc finger_x {x pitch nf f} { return [expr {$x + ($f - 0.5 - $nf / 2.0) * $pitch}] }

proc gate_offset {type} {
    if {[string match *pfet* $type]} { return 0.32 }
    return 0.275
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

# ROUTING CHANNEL
# One m2 track a net; pins reach their track by an m3 drop. A track spans only
# the vias that land on it, which keeps the wiring capacitance down.
proc channel {nets bottom pitch} {
    global track
    array unset track
    set k 0
    foreach net [lreverse $nets] {
        set track($net) [expr {$bottom + $k * $pitch}]
        incr k
    }
}

proc land {net x y} {
    global span
    via2 $x $y
    if {[info exists span($y)]} {
        lassign $span($y) name low high
        set span($y) [list $net [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($y) [list $net $x $x]
    }
}

proc drop_m2 {net x y} {
    global track
    via2 $x $y
    vwire m3 $x $y $track($net)
    land $net $x $track($net)
}

proc drop {net x y} {
    via1 $x $y
    drop_m2 $net $x $y
}

# Each net is labelled once, on its lowest track.
proc tracks {ports inner} {
    global span
    foreach y [lsort -real [array names span]] {
        lassign $span($y) net low high
        hwire m2 $y [expr {$low - 0.3}] [expr {$high + 0.3}]
        if {![info exists where($net)]} {
            set where($net) [list [expr {$low - 0.25}] $y]
        }
    }
    set n 1
    foreach net $ports {
        tag $net m2 {*}$where($net) $n
        incr n
    }
    foreach net $inner {
        tag $net m2 {*}$where($net)
    }
    array unset span
}

# A device above the channel: each strip and the joined gate drop to their
# tracks. The gate bar runs along the lower poly contacts and out to the right.
proc row_device {name type w l nf x y strips gate} {
    set pitch [device $name $type $w $l $nf $x $y]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {$net ne ""} {
            drop $net [strip_x $x $pitch $nf $k] $y
        }
    }
    if {$gate ne ""} {
        set gy [expr {$y - $w / 2.0 - [gate_offset $type]}]
        set gx [expr {[strip_x $x $pitch $nf $nf] + 0.8}]
        set left [expr {[finger_x $x $pitch $nf 1] - $l / 2.0 + 0.02}]
        hwire m1 $gy $left [expr {$gx + 0.18}] 0.23
        drop $gate $gx $gy
    }
    return [expr {[strip_x $x $pitch $nf $nf] + 0.8}]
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

# MIRROR
load mirror
set p [expr {$ma_l + 0.29}]
set nf [expr {2 * $ma_nf}]
if {$ma_nf % 2} { error "ma_nf must be even for the ABBA pattern" }

# ABBA row: even strips are drains, A at every fourth, odd strips are sources
device xMAB sky130_fd_pr__nfet_01v8 $ma_w $ma_l $nf 0 0
set x_rail [expr {$ma_w / 4.0}]
set ce_rail [expr {-$ma_w / 4.0}]
set ga_rail [expr {$ma_w / 2.0 + 0.275}]
for {set k 0} {$k <= $nf} {incr k} {
    set sx [strip_x 0 $p $nf $k]
    if {$k % 2} {
        via1 $sx 0
    } elseif {$k % 4 == 0} {
        via1 $sx $ce_rail
    } else {
        via1 $sx $x_rail
    }
}
for {set f 1} {$f <= $nf} {incr f} {
    via1 [finger_x 0 $p $nf $f] $ga_rail
}

# end dummies, every terminal on VSS
set edge [expr {[strip_x 0 $p $nf $nf] + 0.59 + $p / 2.0}]
foreach side {-1 1} {
    set dx [expr {$side * $edge}]
    device xDUMMY[expr {$side < 0 ? "L" : "R"}] sky130_fd_pr__nfet_01v8 $ma_w $ma_l 1 $dx 0
    via1 [expr {$dx - $p / 2.0}] 0
    via1 [expr {$dx + $p / 2.0}] 0
    set outer [expr {$dx + $side * $p / 2.0}]
    foreach gy [list $ga_rail [expr {-$ga_rail}]] {
        hwire m1 $gy $dx [expr {$outer + $side * 0.115}] 0.23
        vwire m1 $outer $gy [expr {$gy > 0 ? $ma_w / 2.0 - 0.5 : -$ma_w / 2.0 + 0.5}] 0.23
    }
}
set outer [expr {$edge + $p / 2.0 + 0.145}]
set ring_w [expr {2 * ($outer + 1.2)}]
set ring_h [expr {$ma_w + 0.88 + 2.4}]
ring ptap 0 0 $ring_w $ring_h
via1 [expr {-$ring_w / 2.0}] 0

# channel above the pair
set mirror_ports {ce gate out tm tmb ib VDD VSS}
set mirror_inner {x mid cg tail ga track}
set pitch 0.9
set bottom [expr {$ring_h / 2.0 + 1.8}]
channel {VDD VSS gate tm tmb ib out ce x mid cg tail ga track} $bottom $pitch
set top_track [expr {$bottom + 13 * $pitch}]

# pair rails and their risers left of the ring
set riser [expr {-$ring_w / 2.0 - 1.5}]
foreach {net y} [list ce $ce_rail x $x_rail ga $ga_rail VSS 0] {
    hwire m2 $y $riser $outer
    drop_m2 $net $riser $y
    set riser [expr {$riser - $pitch}]
}

# SWITCHES, TAIL, BIAS AND CASCODE
set ring_bottom [expr {$top_track + 1.5}]
set base [expr {$ring_bottom + 1.4}]
lassign [row ptap VSS [list \
    xMS1 sky130_fd_pr__nfet_01v8 $ms_w $ms_l 1 {gate ga} tmb \
    xMS2 sky130_fd_pr__nfet_01v8 $ms_w $ms_l 1 {ce ga} tm \
    xM5 sky130_fd_pr__nfet_01v8 $m5_w $m5_l 1 {tail VSS} ga \
    xMF sky130_fd_pr__nfet_01v8 $mf_w $mf_l 1 {tail VSS} ib \
    xMN0 sky130_fd_pr__nfet_01v8 $mn0_w $mn0_l 1 {ib VSS} ib \
    xM3B sky130_fd_pr__nfet_01v8_lvt $m3b_w $m3b_l $m3b_nf {mid x mid} cg \
    xM3A sky130_fd_pr__nfet_01v8_lvt $m3a_w $m3a_l $m3a_nf {out mid out} cg] \
    [expr {-$ring_w / 2.0}] $base] ring_right

# NATIVE PAIR
# M4 (gate x) on the outer fingers and M4R (gate ce) on the inner two share
# the tail strips. Both sit in their own thick-oxide ring.
set q [expr {$m4_l + 0.29}]
set ring_left [expr {$ring_right + 3.0}]
set strip0 [expr {$ring_left + 2.0}]
set x [expr {$strip0 + 2 * $q}]
set y [expr {$base + $m4_w / 2.0}]
device xM4 sky130_fd_pr__nfet_03v3_nvt $m4_w $m4_l 4 $x $y
foreach k {0 1 2 3 4} net {cg tail track tail cg} {
    drop $net [strip_x $x $q 4 $k] $y
}
set top_pad [expr {$y + $m4_w / 2.0 + 0.275}]
set bottom_pad [expr {$y - $m4_w / 2.0 - 0.275}]
via1 [finger_x $x $q 4 1] $top_pad
via1 [finger_x $x $q 4 4] $top_pad
hwire m2 $top_pad [expr {$strip0 - 0.8}] [finger_x $x $q 4 4]
drop_m2 x [expr {$strip0 - 0.8}] $top_pad
hwire m1 $bottom_pad [expr {[finger_x $x $q 4 2] - $m4_l / 2.0 + 0.02}] \
    [expr {[finger_x $x $q 4 3] + $m4_l / 2.0 - 0.02}] 0.23
via1 [finger_x $x $q 4 2] $bottom_pad
set gx [expr {[strip_x $x $q 4 4] + 0.8}]
hwire m2 $bottom_pad [finger_x $x $q 4 2] $gx
drop_m2 ce $gx $bottom_pad
set ring_right [expr {$gx + 1.2}]
set ring_top [expr {$base + $m4_w + 0.44 + 1.2}]
ring mvptap [expr {($ring_left + $ring_right) / 2.0}] [expr {($ring_bottom + $ring_top) / 2.0}] \
    [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}]
drop VSS $ring_left [expr {($ring_bottom + $ring_top) / 2.0}]

# TRACKING LOAD
lassign [row ntap VDD [list \
    xM6 sky130_fd_pr__pfet_01v8_lvt $m6_w $m6_l 1 {track VDD} track \
    xM7 sky130_fd_pr__pfet_01v8_lvt $m6_w $m6_l 1 {cg VDD} track] \
    [expr {$ring_right + 3.0}] $base] ring_right

# CASCODE-GATE CAPACITOR
# The top plate leaves on m4 to the left, clear of the m3 bottom plate.
set cg_x [expr {$ring_right + 2.5}]
set plate [expr {$ccg_w / 2.0 + 0.93}]
set cx [expr {$cg_x + 2.2 + $plate}]
set cy [expr {$ring_bottom + $ccg_l / 2.0 + 0.7}]
box values 0 0 0 0
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $ccg_w l $ccg_l]
box values [i $cx] [i $cy] [i $cx] [i $cy]
getcell $cell child 0 0
identify xCCG
hwire m4 $cy $cg_x [expr {$cx - $plate + 1.0}] 1.0
via3 $cg_x $cy
vwire m3 $cg_x $cy $track(cg)
land cg $cg_x $track(cg)
vwire m3 $cx [expr {$cy - $ccg_l / 2.0}] $track(VSS) 1.0
land VSS $cx $track(VSS)

tracks $mirror_ports $mirror_inner
save mirror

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
foreach side {-1 1} {
    set dx [expr {$side * $edge}]
    device xDUMMY[expr {$side < 0 ? "L" : "R"}] sky130_fd_pr__pfet_01v8_lvt $m1_w $m1_l 1 $dx 0
    via1 [expr {$dx - $p / 2.0}] 0
    via1 [expr {$dx + $p / 2.0}] 0
    set outer [expr {$dx + $side * $p / 2.0}]
    foreach gy [list $inp_rail $inn_rail] {
        hwire m1 $gy $dx [expr {$outer + $side * 0.115}] 0.23
        vwire m1 $outer $gy [expr {$gy > 0 ? $m1_w / 2.0 - 0.5 : -$m1_w / 2.0 + 0.5}] 0.23
    }
}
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
box values 0 0 0 0
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $seg_l nx $rl_segments guard 0]
box values [i $rx] [i $ry] [i $rx] [i $ry]
getcell $cell child 0 0
identify xRL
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

# WRITE EVERY CELL
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {
        load $cell
        save $cell
    }
}

# GDS for the plots
foreach cell {mirror ota} {
    load $cell
    gds write $cell.gds
}
quit -noprompt
