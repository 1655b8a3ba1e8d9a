# SIZES (um)
# Every width is a finger's.
set m1_w 8
set m1_l 4
set m1_nf 8                    ;# fingers of each of M1 and M2
set c1_w 45                    ;# C1 and C2
set c3_w 4.3
set pitch 0.9

# Each 477.3 um unit of the matched network is six segments of 79.55 um. The
# extra heads make a unit 1.2 % higher than one straight segment would.
set rw 0.69
set unit_pieces 6
set piece_l 79.55

source layout/lib.tcl

load cmp
set cmp_ports {inp inn swap clk q tm VDD VSS}
set cmp_inner {innf g1 g2 p1 p2 tail a b rst}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt

# Row spacing as the row proc lays it out, so that a named device can be put
# on the centre line, or can start there.
proc centre_left {specs target {start 0}} {
    set offset 2.0
    foreach {name type w l n strips gate} $specs {
        set p [expr {$l + 0.29}]
        if {$name eq $target} {
            return [expr {$start ? -$offset : -($offset + $n * $p / 2.0)}]
        }
        set offset [expr {$offset + $n * $p + 2.3}]
    }
    error "centre_left: no $target"
}

# LATCH, RESET, SWITCHES AND NMOS LOGIC
# The latch, its reset devices, the swap switches and the buffers of a and b
# are mirrored about x = 0, the right-hand devices flipped so that their gates
# drop on their left. The two equalizers meet at x = 0, and the logic fills
# the ends.
set specs_n [list \
    xMO2 $nfet 1 0.15 1 {q VSS} qn \
    xMNB4 $nfet 0.5 0.15 1 {sb VSS} swapn \
    xMNA4 $nfet 0.5 0.15 1 {sa VSS} swap \
    xMI4 $nfet 0.5 0.15 1 {swapn VSS} swap \
    xMI2 $nfet 0.5 0.15 1 {tmn VSS} tm \
    xMG4 $nfet 0.5 0.15 1 {gate VSS} tm \
    xMG3 $nfet 0.5 0.15 1 {rst gate} clk \
    xMNA3 $nfet 0.5 0.15 1 {sa VSS} tmn \
    xMSA1 $nfet 5 0.15 2 {inp g1 inp} sa \
    xMSB2 $nfet 5 0.15 2 {innf g1 innf} sb \
    xMIA2 $nfet 0.5 0.15 1 {an VSS} a \
    xMR1 $nfet 2 0.5 1 {p1 VSS} rst \
    xMR3 $nfet 2 0.15 1 {a VSS} rst \
    xM5 $nfet 2 0.5 1 {a VSS} b \
    xMEQ2 $nfet 0.5 0.15 1 {p1 p2} rst \
    xMEQ1 $nfet 2 0.15 1 {a b} rst \
    xM6 $nfet 2 0.5 1 {VSS b} a \
    xMR4 $nfet 2 0.15 1 {VSS b} rst \
    xMR2 $nfet 2 0.5 1 {VSS p2} rst \
    xMIB2 $nfet 0.5 0.15 1 {VSS bn} b \
    xMSA2 $nfet 5 0.15 2 {innf g2 innf} sa \
    xMSB1 $nfet 5 0.15 2 {inp g2 inp} sb \
    xMNB3 $nfet 0.5 0.15 1 {VSS sb} tmn \
    xMQ3 $nfet 1 0.15 1 {qp sq} bn \
    xMQ4 $nfet 1 0.15 1 {sq VSS} qn \
    xMB4 $nfet 1 0.15 1 {qn sn1} an \
    xMB5 $nfet 1 0.15 1 {sn1 sn2} qp \
    xMB6 $nfet 1 0.15 1 {sn2 VSS} tm]

foreach name {xM6 xMR4 xMR2 xMIB2 xMSA2 xMSB1 xMNB3 xM4 xMIB1 xMPG2 xMI3} {
    set flipped($name) 1
}
set flipped(xMEQ1) centre
set flipped(xMEQ2) centre

# MEQ2's p1 drop sits 0.07 um further out than its p2 drop, which trims the
# coupling of p1 and p2 to the reset line. The extracted comparator tripped
# 0.44 mV off at tt with both at 0.5 um, 0.60 mV off at ff_hot with 0.65 um,
# and 0.37 mV off at ff_hot with 0.53 um.
set first_jog(xMEQ2) 0.57

# TAIL, CROSS-COUPLED PMOS AND PMOS LOGIC
set specs_p [list \
    xMNB2 $pfet 1 0.15 1 {sb nb} swapn \
    xMNB1 $pfet 1 0.15 1 {nb VDD} tmn \
    xMNA2 $pfet 1 0.15 1 {sa na} swap \
    xMNA1 $pfet 1 0.15 1 {na VDD} tmn \
    xMG2 $pfet 1 0.15 1 {rst VDD} tm \
    xMG1 $pfet 1 0.15 1 {rst VDD} clk \
    xMI1 $pfet 1 0.15 1 {tmn VDD} tm \
    xMPG1 $pfet 1 0.5 1 {g1 VDD} tm \
    xMIA1 $pfet 1 0.15 1 {an VDD} a \
    xM3 $lvt 4 1 1 {a p1} b \
    xMT $pfet 4 0.5 2 {tail VDD tail} rst \
    xM4 $lvt 4 1 1 {p2 b} a \
    xMIB1 $pfet 1 0.15 1 {VDD bn} b \
    xMPG2 $pfet 1 0.5 1 {VDD g2} tm \
    xMI3 $pfet 1 0.15 1 {VDD swapn} swap \
    xMQ1 $pfet 1 0.15 1 {qp VDD} bn \
    xMQ2 $pfet 1 0.15 1 {qp VDD} qn \
    xMB1 $pfet 1 0.15 1 {qn VDD} an \
    xMB2 $pfet 1 0.15 1 {qn VDD} qp \
    xMB3 $pfet 1 0.15 1 {qn VDD} tm \
    xMO1 $pfet 2 0.15 1 {q VDD} qn]

# MATCHED NETWORK
# inn to innf is RM1 and RM2 in one run of 48 segments and RM3 in a second
# run of 24, both with their ends at the top. The channel of the rows above
# runs over the upper part of the bodies, and C1 and C2 over the lower part.
set columns [expr {12 * $unit_pieces + 4}]
set rpitch [expr {$rw + 0.48}]
set head [expr {$piece_l / 2.0 + 1.0}]
set array_bottom 0
set ay [expr {$array_bottom + 2.5 + $head}]
set array_x 0
set ends [res_row xRM $rw $piece_l $array_x $ay 2 [list \
    [expr {8 * $unit_pieces}] inn innf [expr {4 * $unit_pieces}] innf inn] top]
set first_x [expr {$array_x - ($columns - 1) / 2.0 * $rpitch}]
set last_x [expr {$array_x + ($columns - 1) / 2.0 * $rpitch}]
set array_left [expr {$first_x - 2.0}]
set array_right [expr {$last_x + 2.0}]
set array_top [expr {$ay + $head + 2.5}]
set head_y [expr {$ay + $head}]
ring ptap $array_x [expr {($array_bottom + $array_top) / 2.0}] \
    [expr {$array_right - $array_left}] [expr {$array_top - $array_bottom}] {viagl 100 viagr 100}

# dummies to the ring, and the taps onto m2 lines at the heads
hwire m1 $head_y $array_left $first_x 0.3
hwire m1 $head_y $last_x $array_right 0.3
set inn_y [expr {$head_y + 0.5}]
set innf_y [expr {$head_y - 0.5}]
set inn_taps {}
set innf_taps {}
foreach {net x y} $ends {
    if {$net eq "inn"} { lappend inn_taps $x }
    if {$net eq "innf"} { lappend innf_taps $x }
}
set innf_low [tcl::mathfunc::min {*}$innf_taps]
set innf_high [tcl::mathfunc::max {*}$innf_taps]
hwire m1 $head_y [expr {$innf_low - 0.1}] [expr {$innf_high + 0.1}] 0.3
via1 $innf_high $innf_y
foreach x $inn_taps { via1 $x $inn_y }

# INPUT CAPACITORS
# C1 (tap side) and C2 (TREF side) mirror each other over the network, C2
# flipped so that both top plates leave outwards in m4 to risers 1.2 um clear
# of the bottom plates. The bottom plates reach the ring through via stacks
# clear of the plates, since no via2 may sit under a MIM. C3 sits beyond the
# TREF-side riser.
set c1_half [expr {$c1_w / 2.0 + 0.93}]
set c1_tall [expr {$c1_w / 2.0 + 0.2}]
set cy [expr {$array_bottom + 1.0 + $c1_tall}]
set c1_x [expr {$array_x - $c1_half - 0.7}]
set c2_x [expr {$array_x + $c1_half + 0.7}]
kit_device xC1 sky130_fd_pr__cap_mim_m3_1 $c1_x $cy w $c1_w l $c1_w
kit_device xC2 sky130_fd_pr__cap_mim_m3_1 $c2_x $cy w $c1_w l $c1_w
select cell xC2
sideways
select clear
set strap_y [expr {$cy - 15.0}]
set left_stack [expr {$c1_x - $c1_half - 0.8}]
set right_stack [expr {$c2_x + $c1_half + 0.8}]
hwire m3 $strap_y [expr {$left_stack - 0.19}] [expr {$c1_x - $c1_half + 0.5}] 1.0
hwire m3 $strap_y [expr {$c2_x + $c1_half - 0.5}] [expr {$right_stack + 0.19}] 1.0
foreach {x ring_x} [list $left_stack $array_left $right_stack $array_right] {
    via2 $x $strap_y
    via1 $x $strap_y
    hwire m1 $strap_y $x $ring_x 0.4
}
set inp_x [expr {$c1_x - $c1_half - 1.65}]
set innf_x [expr {$c2_x + $c1_half + 1.65}]
hwire m4 $cy [expr {$inp_x - 0.3}] [expr {$c1_x - $c1_w / 2.0 + 0.5}] 1.0
via3 $inp_x $cy
set c3_half [expr {$c3_w / 2.0 + 0.93}]
set c3_x [expr {$innf_x + 0.2 + 1.4 + 0.73 + $c3_w / 2.0}]
kit_device xC3 sky130_fd_pr__cap_mim_m3_1 $c3_x $strap_y w $c3_w l $c3_w
hwire m3 $strap_y [expr {$right_stack + 0.19}] [expr {$c3_x - $c3_half + 0.5}] 1.0
vwire m4 [expr {$c3_x - 0.2}] [expr {$strap_y + $c3_w / 2.0 - 1.0}] [expr {$cy + 0.5}] 1.0
hwire m4 $cy [expr {$c2_x + $c1_w / 2.0 - 0.5}] [expr {$c3_x + 0.3}] 1.0
via3 $innf_x $cy

# ARRAY CHANNEL
set rows_bottom [expr {$array_top + 1.5}]
# The latch and input nets sit furthest from the rows, below every other
# track, so that no tie crosses them. g1 and g2 share one track, left and right
# of x = 0, and so do p1 and p2. inp, innf, a and b have neighbours that are
# quiet while the latch decides, as their partners have. VSS runs next to the
# lines at the heads.
set nets_low {VSS rst clk gate sq sn1 sn2 q qp qn an bn swapn sa sb g1 tm p1 swap a b tmn inp inn innf}
# The tracks sit just below the heads, so the drops from the row stay short.
channel $nets_low [expr {$head_y - 1.6 - ([llength $nets_low] - 1) * $pitch}] $pitch
set track(g2) $track(g1)
set track(p2) $track(p1)
array set low [array get track]
via1 $array_left $track(VSS)
hwire m2 $track(VSS) [expr {$array_left - 0.3}] [expr {$array_left + 3.0}]

# Both risers run up to the heads, and the tap side carries a dummy m2 line
# that mirrors the network's line on the TREF side, so the two capacitor nodes
# see equal wiring.
set innf_reach [expr {[tcl::mathfunc::max {*}$innf_taps] - 0.2}]
foreach {net x} [list inp $inp_x innf $innf_x] {
    vwire m3 $x $cy $innf_y
    via2 $x $innf_y
    land $net $x $track($net)
}
hwire m2 $innf_y [expr {$inp_x - 0.2}] [expr {-$innf_reach}]
hwire m2 $innf_y $innf_reach [expr {$innf_x + 0.2}]

# ROWS
set base_n [expr {$rows_bottom + 1.4}]
lassign [row ptap VSS $specs_n [expr {[centre_left $specs_n xMEQ1 1] + 1.15}] $base_n] right_n top_n
set base_p [expr {$top_n + 1.5 + 1.4}]
set bottom_b [expr {$base_p + 4 + 0.49 + 1.2 + 2.4}]
# The same nets at the top here, where the pair's risers reach them first.
set nets_b {swapn g1 tm p1 swap a b tmn sa sb VDD an bn na nb q qn qp tail clk rst}
channel $nets_b $bottom_b $pitch
set track(g2) $track(g1)
set track(p2) $track(p1)
array set high [array get track]
set high_top [expr {$bottom_b + ([llength $nets_b] - 1) * $pitch}]
lassign [row ntap VDD $specs_p [centre_left $specs_p xMT] $base_p] right_p top_p

# INPUT PAIR
# ABBA ABBA ABBA ABBA by finger pairs in its own well, so both drains have four
# strips and every even strip is the tail. M1 (g1) gates are taken at the upper
# poly contacts, M2 (g2) at the lower ones, and the risers run down beside the
# PMOS row.
set p [expr {$m1_l + 0.29}]
set nf [expr {2 * $m1_nf}]
set ring_h [expr {$m1_w + 0.98 + 2.4}]
set pair_y [expr {$high_top + 2.4 + $ring_h / 2.0}]
device xM12 $pfet $m1_w $m1_l $nf 0 $pair_y
set p1_rail [expr {$pair_y + $m1_w / 4.0}]
set p2_rail [expr {$pair_y - $m1_w / 4.0}]
set g1_rail [expr {$pair_y + $m1_w / 2.0 + 0.32}]
set g2_rail [expr {$pair_y - $m1_w / 2.0 - 0.32}]
for {set k 0} {$k <= $nf} {incr k} {
    set sx [strip_x 0 $p $nf $k]
    if {$k % 2 == 0} {
        via1 $sx $pair_y
    } elseif {(($k + 1) / 2) % 4 < 2} {
        via1 $sx $p1_rail
    } else {
        via1 $sx $p2_rail
    }
}
for {set f 1} {$f <= $nf} {incr f} {
    if {(($f + 1) / 2) % 4 < 2} {
        via1 [finger_x 0 $p $nf $f] $g1_rail
    } else {
        via1 [finger_x 0 $p $nf $f] $g2_rail
    }
}
set edge [expr {[strip_x 0 $p $nf $nf] + 0.59 + $p / 2.0}]
end_dummies xDUMMY $pfet $m1_w $m1_l $p 0 $pair_y $edge [list $g1_rail $g2_rail]
set outer [expr {$edge + $p / 2.0 + 0.145}]
set ring_w [expr {2 * ($outer + 1.2)}]
ring ntap 0 $pair_y $ring_w $ring_h
rect nwell [expr {-$ring_w / 2.0 - 0.6}] [expr {$pair_y - $ring_h / 2.0 - 0.6}] \
    [expr {$ring_w / 2.0 + 0.6}] [expr {$pair_y + $ring_h / 2.0 + 0.6}]
# Every riser has its mirror image, tail and VDD too, so that g1 and g2, and
# p1 and p2, run beside the same neighbours.
foreach side {-1 1} {
    drop VDD [expr {$side * $ring_w / 2.0}] [expr {$pair_y + 3.2}]
}
set riser [expr {$ring_w / 2.0 + 1.5}]
foreach {net y side} [list p1 $p1_rail -1 p2 $p2_rail 1 g1 $g1_rail -1 g2 $g2_rail 1] {
    set x [expr {$side * $riser}]
    hwire m2 $y $x [expr {-$side * $outer}]
    drop_m2 $net $x $y
    set pair_riser($net) $x
    if {$side > 0} { set riser [expr {$riser + $pitch}] }
}
hwire m2 $pair_y [expr {-$riser}] $riser
foreach side {-1 1} {
    drop_m2 tail [expr {$side * $riser}] $pair_y
}
set pair_riser(tail) $riser
set pair_riser(VDD) [expr {$ring_w / 2.0}]

# CHANNEL TIES
# Nets of both channels rise beside the rows: a, p1 and g1 on the left and
# their partners at the mirrored places on the right, the rest right of the
# rows and, once they reach the TREF-side riser, beyond the inn riser.
set side [expr {$innf_x + $pitch}]
foreach {left right} {a b p1 p2 g1 g2} {
    lappend ties $left [expr {-$side}] $right $side
    set side [expr {$side + $pitch}]
}
set inn_x $side
set tie [expr {max($right_n, $right_p) + 1.5}]
foreach net $nets_b {
    if {![info exists low($net)] || $net in {a b p1 p2 g1 g2}} { continue }
    while {[lsearch -exact [lmap x [array get pair_riser] {expr {[string is double $x] && abs($tie - $x) < 0.7}}] 1] >= 0} {
        set tie [expr {$tie + $pitch}]
    }
    if {$tie > $innf_x - 0.7 && $tie < $inn_x + 0.7} { set tie [expr {$inn_x + $pitch}] }
    lappend ties $net $tie
    set tie [expr {$tie + $pitch}]
}
foreach {net x} $ties {
    vwire m3 $x $low($net) $high($net)
    land $net $x $low($net)
    land $net $x $high($net)
}
hwire m2 $inn_y [expr {[tcl::mathfunc::min {*}$inn_taps] - 0.2}] [expr {$inn_x + 0.2}]
via2 $inn_x $inn_y
vwire m3 $inn_x $inn_y $low(inn)
land inn $inn_x $low(inn)

# The quiet tracks beside the latch and input nets run the full width, so
# that each of those nets sees the same neighbours as its partner.
set quiet_x [expr {-$pair_riser(g1) + 9.0}]
foreach {name nets} {low {VSS tm swap tmn inn swapn sa sb} high {VDD tm swap tmn sa sb swapn}} {
    foreach net $nets {
        hwire m2 [set ${name}($net)] [expr {-$quiet_x}] $quiet_x
    }
}

tracks $cmp_ports $cmp_inner
save cmp

finish cmp
