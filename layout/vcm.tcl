# SIZES (um)
# Every width is a finger's.
set ma_w 16
set ma_l 10
set ma_rows 4                  ;# eight fingers a row, four of MA and four of MF
set row_pitch 18.2
set ml_w 10                    ;# two fingers each for MLA and MLF
set ml_l 20
set msk_w 10
set msk_l 20
set mb_w 4
set mb_l 4
set mp_w 4                     ;# MPB, and the fingers of MT and MPU
set mp_l 4
set cc_w 30                    ;# 2 x 2 units
set cf_w 48
set pitch 0.9

# Each string unit is twenty segments and RZ four, whose lengths add up to the
# schematic's. The extra heads make every unit 2.5 % higher than one straight
# segment would, which leaves RT = RB.
set rw 0.69
set rt_pieces 20
set rt_seg 42.41
set rz_pieces 4
set rz_seg 34.405

source layout/lib.tcl

load vcm
set vcm_ports {tref vcm ib VDD VSS}
set vcm_inner {fb g tail fbd pb z tmid}

# CHANNELS
# The loads below drop up into the lower tracks, and everything above drops
# down into the upper ones, so no two m3 drops meet.
set base 0
set load_top [expr {$base + $ml_w + 0.49 + 1.2}]
set bottom [expr {$load_top + 2.4}]
channel {VSS g fbd vcm} $bottom $pitch
array set lower [array get track]
set bottom [expr {$bottom + 4 * $pitch}]
set nets_upper {VDD VSS tref vcm ib g fbd fb tail pb z}
channel $nets_upper $bottom $pitch
array set upper [array get track]
set upper_top [expr {$bottom + ([llength $nets_upper] - 1) * $pitch}]

# INPUT PAIR
# Four rows in one well: ABBA ABBA, BAAB BAAB, BAAB BAAB, ABBA ABBA, so both
# devices share one centroid in x and in y. MA (tref) gates are taken at the
# upper poly contacts and MF (fb) gates at the lower ones.
set p [expr {$ma_l + 0.29}]
set nf 8
set edge [expr {[strip_x 0 $p $nf $nf] + 0.59 + $p / 2.0}]
set outer [expr {$edge + $p / 2.0 + 0.145}]
set ring_w [expr {2 * ($outer + 1.2)}]
set ring_h [expr {($ma_rows - 1) * $row_pitch + $ma_w + 0.98 + 2.4}]
set pair_bottom [expr {$upper_top + 2.4}]
set pair_y [expr {$pair_bottom + $ring_h / 2.0}]
set riser_x [expr {-$ring_w / 2.0 - 1.5}]
foreach net {fb tref tail g fbd vcm} {
    set riser($net) $riser_x
    set riser_x [expr {$riser_x - $pitch}]
}
foreach net {fb tref tail g fbd} { set reach($net) {} }

for {set r 0} {$r < $ma_rows} {incr r} {
    set y [expr {$pair_y + ($r - ($ma_rows - 1) / 2.0) * $row_pitch}]
    set flipped [expr {$r == 1 || $r == 2}]
    device xMAF$r sky130_fd_pr__pfet_01v8_lvt $ma_w $ma_l $nf 0 $y
    set upper_rail [expr {$y + $ma_w / 4.0}]
    set lower_rail [expr {$y - $ma_w / 4.0}]
    set tref_rail [expr {$y + $ma_w / 2.0 + 0.32}]
    set fb_rail [expr {$y - $ma_w / 2.0 - 0.32}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip_x 0 $p $nf $k]
        if {$k % 2} {
            via1 $sx $y
        } elseif {$k % 4 == 0} {
            via1 $sx $upper_rail
        } else {
            via1 $sx $lower_rail
        }
    }
    for {set f 1} {$f <= $nf} {incr f} {
        if {($f % 4 < 2) != $flipped} {
            via1 [finger_x 0 $p $nf $f] $tref_rail
        } else {
            via1 [finger_x 0 $p $nf $f] $fb_rail
        }
    }

    # end dummies, every terminal on tail
    end_dummies xDUMMY$r sky130_fd_pr__pfet_01v8_lvt $ma_w $ma_l $p 0 $y $edge [list $tref_rail $fb_rail]

    set rails [list tail $y tref $tref_rail fb $fb_rail]
    if {$flipped} {
        lappend rails fbd $upper_rail g $lower_rail
    } else {
        lappend rails g $upper_rail fbd $lower_rail
    }
    foreach {net ry} $rails {
        hwire m2 $ry $riser($net) $outer
        via2 $riser($net) $ry
        lappend reach($net) $ry
    }
}
ring ntap 0 $pair_y $ring_w $ring_h

# well taps between the rows, since the middle fingers sit beyond the
# latch-up distance of the ring
for {set r 1} {$r < $ma_rows} {incr r} {
    set ty [expr {$pair_y + ($r - $ma_rows / 2.0) * $row_pitch}]
    set tx [expr {$ring_w / 2.0}]
    rect nsubdiff [expr {-$tx}] [expr {$ty - 0.25}] $tx [expr {$ty + 0.25}]
    rect locali [expr {-$tx}] [expr {$ty - 0.17}] $tx [expr {$ty + 0.17}]
    rect nsubdiffcont [expr {-$tx + 0.5}] [expr {$ty - 0.085}] [expr {$tx - 0.5}] [expr {$ty + 0.085}]
}
rect nwell [expr {-$ring_w / 2.0 - 0.6}] [expr {$pair_bottom - 0.6}] \
    [expr {$ring_w / 2.0 + 0.6}] [expr {$pair_bottom + $ring_h + 0.6}]
drop VDD [expr {-$ring_w / 2.0}] [expr {$pair_bottom + 3.0}]

# COMPENSATION CAPACITORS
# Over the pair, where only m1 and m2 run. CF's bottom plate (fb) and top
# plate (vcm) leave to the left risers, CC's (g and z) to two risers on the
# right.
set cf_m3 [expr {$cf_w / 2.0 + 0.93}]
set cf_x [expr {-$ring_w / 2.0 + 0.9 + $cf_m3}]
set cf_y $pair_y
kit_device xCF sky130_fd_pr__cap_mim_m3_1 $cf_x $cf_y w $cf_w l $cf_w
hwire m3 $cf_y [expr {$riser(fb) - 0.2}] [expr {$cf_x - $cf_m3 + 0.5}] 1.0
lappend reach(fb) $cf_y
set vcm_y [expr {$cf_y + 10.0}]
hwire m4 $vcm_y [expr {$riser(vcm) - 0.3}] [expr {$cf_x - $cf_w / 2.0 + 0.5}] 1.0
via3 $riser(vcm) $vcm_y
vwire m3 $riser(vcm) $vcm_y $track(vcm)
land vcm $riser(vcm) $track(vcm)
foreach net {fb tref tail g fbd} {
    set top [tcl::mathfunc::max {*}$reach($net)]
    vwire m3 $riser($net) $top $track($net)
    land $net $riser($net) $track($net)
}

set cc_half [expr {$cc_w / 2.0 + 0.93}]
set cc_dx [expr {$cc_half + 0.6}]
set cc_dy [expr {$cc_w / 2.0 + 1.4}]
set cc_x [expr {$cf_x + $cf_m3 + 1.5 + 2 * $cc_half + 0.6}]
set cc_y $pair_y
kit_device xCC sky130_fd_pr__cap_mim_m3_1 $cc_x $cc_y w $cc_w l $cc_w nx 2 ny 2
set cc_top [expr {$cc_y + $cc_dy + $cc_w / 2.0 + 0.2}]
rect m3 [expr {$cc_x - 0.7}] [expr {$cc_y - $cc_top + $cc_y}] [expr {$cc_x + 0.7}] $cc_top
set right_g [expr {$cc_x + $cc_dx + $cc_half + 1.7}]
set right_z [expr {$right_g + $pitch}]
hwire m3 [expr {$cc_y + $cc_dy}] [expr {$cc_x + $cc_dx + $cc_half - 0.5}] [expr {$right_g + 0.2}] 1.0
vwire m3 $right_g [expr {$cc_y + $cc_dy}] $track(g)
land g $right_g $track(g)
set z_y [expr {$cc_top + 1.0}]
foreach cx [list [expr {$cc_x - $cc_dx}] [expr {$cc_x + $cc_dx}]] {
    set plate_x [expr {$cx - 0.73}]
    vwire m4 $plate_x [expr {$cc_y + $cc_dy + $cc_w / 2.0 - 1.0}] $z_y 2.0
}
hwire m4 $z_y [expr {$cc_x - $cc_dx - 1.73}] [expr {$right_z + 0.3}] 1.0
via3 $right_z $z_y
vwire m3 $right_z $z_y $track(z)
land z $right_z $track(z)

# BIAS, TAIL AND PULL-UP
set column_left [expr {$right_z + 2.6}]
set base_p [expr {$upper_top + 2.9}]
lassign [row ntap VDD [list \
    xMPB sky130_fd_pr__pfet_01v8_lvt $mp_w $mp_l 1 {pb VDD} pb \
    xMT sky130_fd_pr__pfet_01v8_lvt $mp_w $mp_l 2 {tail VDD tail} pb \
    xMPU sky130_fd_pr__pfet_01v8_lvt $mp_w $mp_l 3 {vcm VDD vcm VDD} pb] \
    $column_left $base_p] right_p top_p
lassign [row ptap VSS [list \
    xMB sky130_fd_pr__nfet_01v8 $mb_w $mb_l 1 {ib VSS} ib \
    xMN sky130_fd_pr__nfet_01v8 $mb_w $mb_l 1 {pb VSS} ib] \
    [expr {$right_p + 3.0}] $base_p] right_q top_q

# FEEDBACK STRING AND ZERO RESISTOR
# RT in two halves on either side of RB, so both units share one centroid.
set bottom [expr {max($top_p, $top_q) + 2.4}]
set nets_string {VSS vcm fb tmid z}
channel $nets_string $bottom $pitch
array set string [array get track]
set string_bottom [expr {$bottom + ([llength $nets_string] - 1) * $pitch + 1.5}]
set rpitch [expr {$rw + 0.48}]
set half [expr {$rt_pieces / 2}]
set columns [expr {2 * $rt_pieces + 4}]
set rx [expr {$column_left + 2.0 + ($columns - 1) / 2.0 * $rpitch}]
set ry [expr {$string_bottom + 2.5 + $rt_seg / 2.0 + 1.0}]
set ends [res_row xRS $rw $rt_seg $rx $ry 2 [list \
    $half vcm tmid $rt_pieces fb VSS $half tmid fb]]
set rz_x [expr {$rx + ($columns - 1) / 2.0 * $rpitch + 2.5}]
set rz_y [expr {$string_bottom + 2.5 + $rz_seg / 2.0 + 1.0}]
set rz_x [expr {$rz_x + ($rz_pieces - 1) / 2.0 * $rpitch}]
lappend ends {*}[res_row xRZ $rw $rz_seg $rz_x $rz_y 0 [list $rz_pieces vcm z]]
foreach {net x y} $ends {
    if {$net eq "dummy"} { set net VSS }
    drop $net $x $y
}
set string_left $column_left
set string_right [expr {$rz_x + ($rz_pieces - 1) / 2.0 * $rpitch + 2.0}]
set string_top [expr {$ry + $rt_seg / 2.0 + 1.0 + 2.5}]
set cy [expr {($string_bottom + $string_top) / 2.0}]
ring ptap [expr {($string_left + $string_right) / 2.0}] $cy \
    [expr {$string_right - $string_left}] [expr {$string_top - $string_bottom}]
drop VSS $string_left $cy

# DIFFERENTIAL LOADS AND SINK
# Below the channels, so their drops rise into the lower tracks.
array unset track
array set track [array get lower]
set load_left [expr {$riser(vcm) - 0.6}]
lassign [row ptap VSS [list \
    xMLA sky130_fd_pr__nfet_01v8 $ml_w $ml_l 2 {VSS g VSS} fbd \
    xMLF sky130_fd_pr__nfet_01v8 $ml_w $ml_l 2 {VSS fbd VSS} fbd \
    xMSK sky130_fd_pr__nfet_01v8 $msk_w $msk_l 4 {VSS vcm VSS vcm VSS} g] \
    $load_left $base] right_n

# CHANNEL TIES
set tie [expr {max($right_n, $string_right, $right_q) + 1.5}]
foreach net [concat $vcm_ports $vcm_inner] {
    set ys {}
    foreach name {lower upper string} {
        if {[info exists ${name}($net)]} { lappend ys [set ${name}($net)] }
    }
    if {[llength $ys] < 2} { continue }
    vwire m3 $tie [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { land $net $tie $y }
    set tie [expr {$tie + $pitch}]
}

tracks $vcm_ports $vcm_inner
save vcm

finish vcm
