# SIZES (um)
# One segment of an array is one unit of every leg in it; values at tt, heads included.
set long_l 447.433             ;# RB1, RB0 and RBH, 446.1 kOhm a segment
set short_l 111.136            ;# RB3, RB2 and RF, 111.5 kOhm a segment
set high_l 27.052              ;# RB5 and RB4, 27.88 kOhm a segment
set r1_l 30.838                ;# 0.69 um, 15.05 kOhm a segment
set r3_l 45.637                ;# 0.69 um, 22.02 kOhm a segment
set divider_l 477.3
set ms_l 0.5
set msh_l 1
set md_w 4                     ;# four fingers
set md_l 0.5
set pitch 0.9

source layout/lib.tcl

load tnet
set tnet_ports {in out vcm third trim5 trim4 trim3 trim2 trim1 trim0 tm half VDD VSS}
set tnet_inner {t}

# BRANCH SWITCHES
# The switch row sits under the channel and drops up to it on m3. Every
# resistor array sits above the channel and reaches it by m1 stubs, so the
# two never cross on one layer.
set base 1.4
set ring_top [expr {$base + $md_w + 0.49 + 1.2}]
set bottom [expr {$ring_top + 2.4}]
channel {VDD third d2 out in t d0 nh n0 n1 n2 n3 n4 n5 vcm VSS tm half trim0 trim1 trim2 trim3 trim4 trim5} $bottom $pitch
set channel_top [expr {$bottom + 23 * $pitch}]
lassign [row ptap VSS [list \
    xMS5 sky130_fd_pr__nfet_01v8_lvt 4 $ms_l 8 {n5 vcm n5 vcm n5 vcm n5 vcm n5} trim5 \
    xMS4 sky130_fd_pr__nfet_01v8_lvt 4 $ms_l 4 {n4 vcm n4 vcm n4} trim4 \
    xMS3 sky130_fd_pr__nfet_01v8_lvt 4 $ms_l 2 {n3 vcm n3} trim3 \
    xMS2 sky130_fd_pr__nfet_01v8_lvt 4 $ms_l 1 {n2 vcm} trim2 \
    xMS1 sky130_fd_pr__nfet_01v8_lvt 2 $ms_l 1 {n1 vcm} trim1 \
    xMS0 sky130_fd_pr__nfet_01v8_lvt 1 $ms_l 1 {n0 vcm} trim0 \
    xMSH sky130_fd_pr__nfet_01v8_lvt 1 $msh_l 1 {nh vcm} half \
    xMD sky130_fd_pr__nfet_01v8 $md_w $md_l 4 {d0 VSS d0 VSS d0} tm] \
    0 $base] switch_right

# RESISTOR ARRAYS
# Every array's bottom heads sit on one line above the channel, clear of
# three levels of jumpers.
set heads [expr {$channel_top + 5.4}]

proc place_array {name generator w l left pattern ends_to} {
    global heads
    set n [llength $pattern]
    set pitch [expr {$w + 0.48}]
    set x [expr {$left + ($n - 1) / 2.0 * $pitch}]
    set y [expr {$heads + $l / 2.0 + 1.0}]
    set ends [res_array $name $generator $w $l $x $y $pattern]
    foreach {key points} $ends {
        if {$key eq "-"} {
            foreach point $points { stub VSS {*}$point }
            continue
        }
        foreach point $points net [dict get $ends_to $key] { stub $net {*}$point }
    }
    return [expr {$x + ($n - 1) / 2.0 * $pitch}]
}

# long legs, 1 : 2 : 4 for RB1, RB0 and RBH about one centre
set half {RBH RB0 RBH RB1 RBH RB0 RBH}
set right [place_array xRLONG sky130_fd_pr__res_high_po_0p35 0.35 $long_l 1.0 \
    [concat - $half [lreverse $half] -] {RB1 {t n1} RB0 {t n0} RBH {t nh}}]

# OUT/3 divider, four segments a unit placed A B C in turn
set right [place_array xRDIV sky130_fd_pr__res_high_po_0p69 0.69 $divider_l [expr {$right + 2.5}] \
    {- A B C A B C A B C A B C -} {A {out d2} B {d2 third} C {third d0}}]

# short legs and the fixed shunt
set half {RF RB2 RF RB3 RF RB2}
set short_left [expr {$right + 2.5}]
set right [place_array xRSHORT sky130_fd_pr__res_high_po_0p35 0.35 $short_l $short_left \
    [concat - $half [lreverse $half] -] {RF {t vcm} RB3 {t n3} RB2 {t n2}}]

# T-network arms
set right [place_array xR1 sky130_fd_pr__res_high_po_0p69 0.69 $r1_l [expr {$right + 2.5}] \
    {- R1 R1} {R1 {in t}}]
set right [place_array xR3 sky130_fd_pr__res_high_po_0p69 0.69 $r3_l [expr {$right + 1.8}] \
    {R3 R3 -} {R3 {out t}}]

# HIGH-ORDER LEGS
# RB5 and RB4 above the short legs and right of the switch row,
# drop over the arrays below on m3.
set n 8
set x [expr {max($short_left, $switch_right + 1.5) + ($n - 1) / 2.0 * 0.83}]
set y [expr {$heads + $short_l + 2.0 + 3.0 + 6.0 + $high_l / 2.0 + 1.0}]
set ends [res_array xRHIGH sky130_fd_pr__res_high_po_0p35 0.35 $high_l $x $y \
    {- RB4 RB5 RB4 RB4 RB5 RB4 -}]
foreach point [dict get $ends -] { drop VSS {*}$point }
foreach point [dict get $ends RB5] net {t n5} { drop $net {*}$point }
foreach point [dict get $ends RB4] net {t n4} { drop $net {*}$point }

# the supply pin has no device here
land VDD -1.0 $track(VDD) via1

tracks $tnet_ports $tnet_inner
save tnet

finish tnet
