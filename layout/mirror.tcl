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

source layout/lib.tcl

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
end_dummies xDUMMY sky130_fd_pr__nfet_01v8 $ma_w $ma_l $p 0 0 $edge [list $ga_rail [expr {-$ga_rail}]]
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
kit_device xCCG sky130_fd_pr__cap_mim_m3_1 $cx $cy w $ccg_w l $ccg_l
hwire m4 $cy $cg_x [expr {$cx - $plate + 1.0}] 1.0
via3 $cg_x $cy
vwire m3 $cg_x $cy $track(cg)
land cg $cg_x $track(cg)
vwire m3 $cx [expr {$cy - $ccg_l / 2.0}] $track(VSS) 1.0
land VSS $cx $track(VSS)

tracks $mirror_ports $mirror_inner
save mirror

finish mirror
