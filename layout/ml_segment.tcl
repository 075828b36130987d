set segment_build 1
source layout/tcam_cell.tcl

# the periphery is drawn for the cell's row tracks in this order from the vss rail
foreach {below above} {vss pre pre wl wl ml ml vg} {
    if {$cell($below,y1) >= $cell($above,y0)} {
        error "ml_segment needs the cell tracks ordered vss pre wl ml vg from the bottom"
    }
}

paint_begin ml_segment_raw

# keeper strips
# two strips of six gates on shared diffusion, cuts 0.78 um apart:
# vdd D vdd L kp L vdd L kp L vdd D vdd, with every terminal of a dummy D on vdd
set leg_l 0.5
set leg_w 0.42
set cut 0.17
set cut_gate 0.055
set cut_end 0.06
set leg_pitch [expr {$leg_l + $cut + 2 * $cut_gate}]
set strip_length [expr {6 * $leg_pitch - $cut - 2 * $cut_gate + 2 * ($cut_gate + $cut + $cut_end)}]

# columns
# the well here is on vdd and the cells' on vddc, so 1.27 um of well spacing
# is kept on both sides, to xc0 and to the last cell of the segment on the left
set well_gap 1.27
set well_x0 $well_gap
set strip_x0 [expr {$well_x0 + 0.18}]
set strip_x1 [expr {$strip_x0 + $strip_length}]
set well_x1 [expr {$strip_x1 + 0.18}]
set periphery [expr {$well_x1 + $well_gap}]
set cells_x1 [expr {$periphery + 4 * $cell(width)}]
# ml and vg of the last cell end half a metal1 spacing inside the edge
set length [expr {$cells_x1 + 0.07}]
proc from_cells {u} {
    global periphery
    expr {$periphery - $u}
}
for {set k 0} {$k <= 6} {incr k} {
    set x_cut($k) [expr {$strip_x0 + $cut_end + $cut / 2.0 + $k * $leg_pitch}]
}
for {set k 0} {$k < 6} {incr k} {
    set x_gate($k) [expr {$x_cut($k) + $leg_pitch / 2.0}]
}

# rows
set upper_gate [expr {$cell(vdd,y0) - 0.14 - 0.13}]
set upper_y1 [expr {$upper_gate - 0.32}]
set upper_y0 [expr {$upper_y1 - $leg_w}]
set lower_y1 [expr {$upper_y0 - 0.47}]
set lower_y0 [expr {$lower_y1 - $leg_w}]
set lower_gate [expr {$lower_y0 - 0.32}]
set middle [expr {($upper_y0 + $lower_y1) / 2.0}]
set upper_cut [expr {($upper_y0 + $upper_y1) / 2.0}]
set lower_cut [expr {($lower_y0 + $lower_y1) / 2.0}]

# legs, left to right, by the line on their gate
# upper: dummy xk2a xk1a xk0 xk2b dummy, lower: dummy xk2c xkd xk1b xk2d dummy
# gates 1 and 3 have vdd on their left and gates 2 and 4 on their right, so
# every weight has as many legs one way as the other and its centroid on the
# middle; xkd, gate on vdd, is the partner of the single bit-0 leg
set legs(upper) {vdd ken_n2 ken_n1 ken_n0 ken_n2 vdd}
set legs(lower) {vdd ken_n2 vdd ken_n1 ken_n2 vdd}
set cut_net {vdd vdd kp vdd kp vdd vdd}

# a gate on the same line in both strips runs through from its upper contact,
# which keeps the lower contacts out of the sense devices' room below
set split {}
for {set k 0} {$k < 6} {incr k} {
    if {[lindex $legs(upper) $k] ne [lindex $legs(lower) $k]} {
        lappend split $k
    }
}
foreach {y0 y1} [list $upper_y0 $upper_y1 $lower_y0 $lower_y1] {
    rect pdiff $strip_x0 $y0 $strip_x1 $y1
    for {set k 0} {$k <= 6} {incr k} {
        contact pdc $x_cut($k) [expr {($y0 + $y1) / 2.0}]
    }
}
for {set k 0} {$k < 6} {incr k} {
    set xa [expr {$x_gate($k) - $leg_l / 2}]
    set xb [expr {$x_gate($k) + $leg_l / 2}]
    if {$k in $split} {
        rect poly $xa [expr {$upper_y0 - 0.13}] $xb [expr {$upper_gate + 0.135}]
        rect poly $xa [expr {$lower_gate - 0.135}] $xb [expr {$lower_y1 + 0.13}]
        contact pc $x_gate($k) $lower_gate
    } else {
        rect poly $xa [expr {$lower_y0 - 0.13}] $xb [expr {$upper_gate + 0.135}]
    }
    contact pc $x_gate($k) $upper_gate
    rect pfetlvt $xa $upper_y0 $xb $upper_y1
    rect pfetlvt $xa $lower_y0 $xb $lower_y1
}

# vdd cuts, metal1 from strip to strip
set k 0
foreach net $cut_net {
    if {$net eq "vdd"} {
        mcon_at $x_cut($k) $upper_cut
        mcon_at $x_cut($k) $lower_cut
        vwire m1 $x_cut($k) $lower_cut $upper_cut 0.17
    }
    incr k
}
hwire m1 $middle $x_cut(0) $x_cut(6) 0.14

# kp cuts, local interconnect from strip to strip
foreach k {2 4} {
    vwire li $x_cut($k) $lower_cut $upper_cut 0.17
}
hwire li $middle [expr {$x_cut(2) - 0.085}] [expr {$x_cut(4) + 0.085}] 0.17

# dummy gates onto the vdd cuts beside them
foreach {strip gate_y cut_y} [list upper $upper_gate $upper_cut lower $lower_gate $lower_cut] {
    set k 0
    foreach net $legs($strip) {
        if {$net eq "vdd" && ($strip eq "upper" || $k in $split)} {
            set pair {}
            foreach c [list $k [expr {$k + 1}]] {
                if {[lindex $cut_net $c] eq "vdd"} {
                    lappend pair $c
                    vwire li $x_cut($c) $gate_y $cut_y 0.17
                }
            }
            set xa [expr {min($x_gate($k), $x_cut([lindex $pair 0]))}]
            set xb [expr {max($x_gate($k), $x_cut([lindex $pair end]))}]
            hwire li $gate_y [expr {$xa - 0.085}] [expr {$xb + 0.085}] 0.17
        }
        incr k
    }
}

# leg gates up to the metal3 lines
# the lines run the full height so that rows abut them; ken_n2 has two, over
# gates 1 and 4, and a lower leg under another line's gate is jogged to its
# own on metal2
set line_x(ken_n2) [list $x_gate(1) $x_gate(4)]
set line_x(ken_n1) [list $x_gate(2)]
set line_x(ken_n0) [list $x_gate(3)]
set line_x(vdd) [list $x_gate(0)]
foreach {strip gate_y} [list upper $upper_gate lower $lower_gate] {
    set k 0
    foreach net $legs($strip) {
        if {$strip eq "upper" && ($net ne "vdd" || $k == 0) || $strip eq "lower" && $net ne "vdd" && $k in $split} {
            set x $x_gate($k)
            mcon_at $x $gate_y h
            via1_at $x $gate_y
            if {$x in $line_x($net)} {
                via2_at $x $gate_y
            } else {
                set target [lindex $line_x($net) 0]
                rect m2 [expr {min($x, $target) - 0.13}] [expr {$gate_y - 0.13}] \
                    [expr {max($x, $target) + 0.13}] [expr {$gate_y + 0.13}]
                via2_at $target $gate_y
            }
        }
        incr k
    }
}
foreach net {ken_n0 ken_n1 ken_n2 vdd} {
    foreach x $line_x($net) {
        vwire m3 $x 0 $cell(height) 0.3
    }
}

# ken_n2 lines joined
set link_y [expr {$lower_y0 + 0.14}]
foreach x $line_x(ken_n2) {
    via2_at $x $link_y
}
hwire m2 $link_y {*}$line_x(ken_n2) 0.14

# rails
foreach net {vss vdd} {
    rect m1 0 $cell($net,y0) $periphery $cell($net,y1)
    rect m1 $cells_x1 $cell($net,y0) $length $cell($net,y1)
}

# gap beside the cells
# from the cells inwards: vg riser, wl riser, ml riser, each on metal2 over
# the metal1 tracks it crosses
set x_vg [from_cells 0.27]
set x_wl [from_cells 0.72]
set x_ml [from_cells 1.12]
set wl_center [expr {($cell(wl,y0) + $cell(wl,y1)) / 2.0}]
set ml_center [expr {($cell(ml,y0) + $cell(ml,y1)) / 2.0}]
set vg_center [expr {($cell(vg,y0) + $cell(vg,y1)) / 2.0}]

# word line
# wl crosses on metal2 between the strips, so that pre can stay on its track
set wl_y [expr {$upper_y0 - 0.07}]
rect m1 0 $cell(wl,y0) 0.21 $cell(wl,y1)
rect m1 0.07 $cell(wl,y0) 0.21 $wl_y
via1_at 0.23 $wl_y h
rect m1 [expr {$x_wl - 0.16}] $cell(wl,y0) $periphery $cell(wl,y1)
via1_at $x_wl $wl_center
vwire m2 $x_wl $wl_center $wl_y 0.14
hwire m2 $wl_y 0.23 [expr {$x_wl + 0.07}] 0.14

# pre
rect m1 0 $cell(pre,y0) $periphery $cell(pre,y1)

# ml and vg taps
rect m1 [expr {$x_ml - 0.16}] $cell(ml,y0) $periphery $cell(ml,y1)
via1_at $x_ml $ml_center
rect m1 [expr {$x_vg - 0.16}] $cell(vg,y0) $periphery $cell(vg,y1)
via1_at $x_vg $vg_center

# footer
# the gate runs up and its contact turns away from the drain, so that en
# takes its pad between pre and wl
set x_foot_vg $x_vg
set x_foot [expr {$x_foot_vg - 0.215}]
set x_foot_vss [expr {$x_foot - 0.215}]
set foot_y0 0.235
set foot_y1 [expr {$foot_y0 + 1.0}]
set foot_cuts {0.38 0.735 1.09}
rect ndiff [expr {$x_foot - 0.36}] $foot_y0 [expr {$x_foot + 0.36}] $foot_y1
rect poly [expr {$x_foot - 0.075}] [expr {$foot_y0 - 0.13}] [expr {$x_foot + 0.075}] [expr {$foot_y1 + 0.29}]
set foot_gate [expr {$foot_y1 + 0.275}]
set x_en [expr {$x_ml - 0.11}]
rect poly [expr {$x_en - 0.135}] [expr {$foot_gate - 0.165}] [expr {$x_foot + 0.075}] [expr {$foot_gate + 0.165}]
contact pc $x_en $foot_gate
set y_en [expr {($cell(pre,y1) + $cell(wl,y0)) / 2.0}]
rect li [expr {$x_en - 0.085}] [expr {$y_en - 0.085}] [expr {$x_en + 0.085}] $foot_gate
square mcon $x_en $y_en 0.17
foreach y $foot_cuts {
    square ndc $x_foot_vss $y 0.17
    square ndc $x_foot_vg $y 0.17
}

# footer source straight down to the rail
# cuts on the vss rail keep 0.095 um from the edge, half their spacing to the
# mirrored row's cuts
set y_rail_cut [expr {$cell(vss,y1) + 0.01}]
rect li [expr {$x_foot_vss - 0.085}] 0.085 [expr {$x_foot_vss + 0.085}] [expr {[lindex $foot_cuts end] + 0.165}]
square mcon $x_foot_vss $y_rail_cut 0.17
square mcon $x_foot_vss [expr {$y_rail_cut + 0.36}] 0.17
rect m1 [expr {$x_foot_vss - 0.145}] 0 [expr {$x_foot_vss + 0.145}] [expr {$y_rail_cut + 0.475}]

# footer drain up to vg
rect li [expr {$x_foot_vg - 0.085}] [expr {[lindex $foot_cuts 0] - 0.165}] [expr {$x_foot_vg + 0.085}] [expr {$y_en + 0.085}]
mcon_at $x_foot_vg $y_en h
via1_at $x_foot_vg $y_en
vwire m2 $x_foot_vg $y_en $vg_center 0.14

# devices under pre
# a row of gates on one diffusion from x0, with cuts between them
proc row {diff cut x0 y0 y1 y_cut lengths} {
    upvar cuts cuts gates gates
    set x [expr {$x0 + 0.04 + 0.085}]
    set cuts [list $x]
    set gates {}
    foreach l $lengths {
        set g [expr {$x + 0.14 + $l / 2.0}]
        lappend gates $g
        set x [expr {$g + $l / 2.0 + 0.14}]
        lappend cuts $x
    }
    rect $diff $x0 $y0 [expr {$x + 0.125}] $y1
    foreach c $cuts {
        foreach y $y_cut {
            square $cut $c $y 0.17
        }
    }
}

# a gate from below y0 up to its contact at gate_y, the contact offset by dx
proc gate {x l y0 gate_y {dx 0} {along v}} {
    rect poly [expr {$x - $l / 2.0}] [expr {$y0 - 0.13}] [expr {$x + $l / 2.0}] [expr {$gate_y + 0.165}]
    rect poly [expr {$x + $dx - 0.135}] [expr {$gate_y - 0.165}] [expr {$x + $dx + 0.135}] [expr {$gate_y + 0.165}]
    contact pc [expr {$x + $dx}] $gate_y $along
}

set row_y0 [expr {$cell(vss,y1) + 0.145}]
set row_y1 [expr {$row_y0 + 0.42}]
set row_cut [expr {$row_y1 - 0.145}]
set low_tap [expr {$row_cut - 0.08}]
set via_tap [expr {$low_tap - 0.02}]
# gates on pre take their contact under pre, the others on the ml lane above
set low_gate [expr {$row_y1 + 0.32}]
set ml_lane [expr {$low_gate + 0.115 + 0.145 + 0.115}]

# xfb
set fb_y0 [expr {$cell(vss,y1) + 0.065}]
set fb_y1 [expr {$fb_y0 + 1.26}]
row pdiff pdc $strip_x0 $fb_y0 $fb_y1 [list [expr {$fb_y0 + 0.215}] [expr {$fb_y0 + 0.555}] [expr {$fb_y0 + 0.895}]] {0.35}
lassign $cuts x_fb_ml x_fb_kp
set x_fb [lindex $gates 0]
set fb_gate [expr {$fb_y1 + 0.32}]
gate $x_fb 0.35 $fb_y0 $fb_gate -0.04
rect pfetlvt [expr {$x_fb - 0.175}] $fb_y0 [expr {$x_fb + 0.175}] $fb_y1
set fb_ml_tap [expr {$ml_lane - 0.15}]
vwire li $x_fb_ml [expr {$fb_y0 + 0.05}] [expr {$fb_ml_tap + 0.085}] 0.17
vwire li $x_fb_kp [expr {$fb_y0 + 0.05}] [expr {$lower_cut - 0.335}] 0.17

# xsp
set sp_y1 [expr {$row_y0 + 0.84}]
row pdiff pdc [expr {$x_fb_kp + 0.395}] $row_y0 $sp_y1 [list $row_cut [expr {$row_cut + 0.34}]] {0.15}
lassign $cuts x_sp_miss x_sp_vdd
set x_sp [lindex $gates 0]
set sp_gate [expr {$sp_y1 + 0.32}]
gate $x_sp 0.15 $row_y0 $sp_gate
vwire li $x_sp_miss 0.085 [expr {$row_cut + 0.505}] 0.17
vwire li $x_sp_vdd [expr {$row_cut - 0.165}] [expr {$row_cut + 0.505}] 0.17
vwire li $x_sp [expr {$ml_lane - 0.085}] [expr {$sp_gate + 0.165}] 0.17
mcon_at $x_sp $ml_lane h

# xpre and xpre_n_up
row pdiff pdc [expr {$x_sp_vdd + 0.395}] $row_y0 $row_y1 $row_cut {0.15 0.15}
lassign $cuts x_pre_ml x_pre_vdd x_pre_n
lassign $gates x_pre x_pre_up
gate $x_pre 0.15 $row_y0 $ml_lane -0.1
gate $x_pre_up 0.15 $row_y0 $low_gate 0 h
foreach x $cuts {
    vwire li $x [expr {$row_cut - 0.165}] [expr {$row_cut + 0.165}] 0.17
}

# xsn and xpre_n_down, past the well
set notch_x [expr {[lindex $cuts end] + 0.125 + 0.18}]
row ndiff ndc [expr {$notch_x + 0.34}] $row_y0 $row_y1 $row_cut {0.15 0.15}
lassign $cuts x_sn_miss x_n_vss x_dn_pre_n
lassign $gates x_sn x_dn
gate $x_sn 0.15 $row_y0 $ml_lane -0.1
gate $x_dn 0.15 $row_y0 $low_gate 0 h
vwire li $x_sn_miss 0.085 [expr {$row_cut + 0.165}] 0.17
vwire li $x_n_vss 0.085 [expr {$row_cut + 0.165}] 0.17
vwire li $x_dn_pre_n [expr {$row_cut - 0.165}] [expr {$row_cut + 0.165}] 0.17
mcon_at $x_n_vss $y_rail_cut h

# pre to its gates
foreach x [list $x_pre_up $x_dn] {
    mcon_at $x $low_gate h
    rect m1 [expr {$x - 0.145}] $cell(pre,y0) [expr {$x + 0.145}] $low_gate
}

# pre_n
mcon_at $x_pre_n $low_tap
mcon_at $x_dn_pre_n $low_tap
rect m1 $x_pre_n [expr {$low_tap - 0.06}] $x_dn_pre_n [expr {$low_tap + 0.08}]
set x_pre_n_drop [expr {$x_pre_n + 0.4}]
set pre_n_y [expr {$ml_lane + 0.08}]
hwire li $pre_n_y [expr {$x_pre - 0.185}] [expr {$x_pre_n_drop + 0.085}] 0.17
vwire li $x_pre_n_drop [expr {$low_tap - 0.085}] [expr {$pre_n_y + 0.085}] 0.17
mcon_at $x_pre_n_drop $low_tap h

# ml
mcon_at $x_fb_ml $fb_ml_tap
vwire m1 $x_fb_ml $fb_ml_tap $ml_lane 0.23
mcon_at $x_pre_ml $low_tap
via1_at $x_pre_ml $via_tap h
vwire m2 $x_pre_ml $low_tap $ml_lane 0.26
via1_at $x_pre_ml $ml_lane
rect m1 [expr {$x_fb_ml - 0.115}] [expr {$ml_lane - 0.115}] [expr {$x_pre_ml + 0.16}] [expr {$ml_lane + 0.045}]
mcon_at [expr {$x_sn - 0.1}] $ml_lane h
via1_at [expr {$x_sn - 0.1}] $ml_lane
hwire m2 $ml_lane $x_pre_ml [expr {$x_ml + 0.13}] 0.14
vwire m2 $x_ml $ml_lane $ml_center 0.26

# miss
mcon_at [expr {$x_fb - 0.04}] $fb_gate h
via1_at [expr {$x_fb - 0.04}] $fb_gate h
hwire m2 $fb_gate [expr {$x_fb - 0.04}] $x_sp_miss 0.26
vwire m2 $x_sp_miss $low_tap $fb_gate 0.26
via1_at $x_sp_miss $via_tap tall
mcon_at $x_sp_miss $low_tap
hwire li 0.17 [expr {$x_sp_miss - 0.085}] [expr {$x_sn_miss + 0.085}] 0.17

# kp
hwire li [expr {$lower_cut - 0.42}] [expr {$x_fb_kp - 0.085}] [expr {$x_cut(2) + 0.085}] 0.17
vwire li $x_cut(2) [expr {$lower_cut - 0.505}] $lower_cut 0.17

# vdd
set vdd_x [expr {$well_x1 + 0.02}]
foreach x [list $x_sp_vdd $x_pre_vdd] {
    mcon_at $x $low_tap
    via1_at $x $via_tap tall
    vwire m2 $x 0.07 $low_tap 0.26
}
rect m2 $x_sp_vdd 0.07 [expr {$vdd_x + 0.14}] 0.21
via2_at $vdd_x 0.32
vwire m2 $vdd_x 0.07 0.32 0.28
# the right tie is taken on the upper strip, clear of the ml riser beside the cells
set vdd_tie_low [expr {$lower_cut + 0.16}]
set vdd_tie_high [expr {$upper_cut + 0.16}]
foreach {x c y} [list $vdd_x 6 $vdd_tie_high 0.975 0 $vdd_tie_low] {
    via2_at $x $y
    via1_at $x_cut($c) $y
    rect m2 [expr {min($x, $x_cut($c)) - 0.14}] [expr {$y - 0.185}] \
        [expr {max($x, $x_cut($c)) + 0.14}] [expr {$y + 0.185}]
    rect m1 [expr {$x_cut($c) - 0.16}] [expr {min($y - 0.13, $middle - 0.07)}] \
        [expr {$x_cut($c) + 0.16}] [expr {max($y + 0.13, $middle + 0.07)}]
}
lappend line_x(vdd) $vdd_x 0.975

# wl shield
# a vdd strip on metal2 above the wl crossing, fed from the right tie; without
# it wl couples about 0.1 fF to the wl of the row mirrored above
set shield_y [expr {$vdd_tie_high - 0.07}]
hwire m2 $shield_y 0.3 $x_cut(6) 0.14
vwire m3 $vdd_x 0 $cell(height) 0.3
vwire m3 0.975 0 $cell(height) 0.3

# well tap
# a tongue of the well reaches into the left gap below the cells' wells, which
# are more than 1.27 um away there
rect nsd 0.77 0.295 1.18 0.705
contact nsc 0.975 0.50
mcon_at 0.975 0.50
via1_at 0.975 0.50
via2_at 0.975 0.50
rect nwell 0.59 0 $well_x0 1.2

# substrate tap
rect psd 0.135 0.135 0.455 0.635
contact psc 0.295 0.385
vwire li 0.295 0.085 0.385 0.17
mcon_at 0.295 $y_rail_cut h

# well
rect nwell $well_x0 [expr {$lower_y0 - 0.25}] $well_x1 $cell(height)
rect nwell $well_x0 0 $notch_x [expr {$lower_y0 - 0.25}]

paint_flatten ml_segment_raw ml_segment

# cells, xc0 beside the periphery
for {set i 0} {$i < 4} {incr i} {
    box values 0 0 0 0
    getcell tcam_cell child 0 0 parent [units_of [expr {$periphery + $i * $cell(width)}]] 0
    identify xc$i
}

# row tracks past the last cell
foreach net {pre wl} {
    rect m1 $cells_x1 $cell($net,y0) $length $cell($net,y1)
}

# ports, in the order of cells/ml_segment.sp
set index 1
pin wl m1 0 $cell(wl,y0) 0.21 $cell(wl,y1) $index
for {set i 0} {$i < 4} {incr i} {
    foreach net {blz blz_n blo blo_n sl slb} {
        set x0 [expr {$periphery + $i * $cell(width) + $cell($net,x0)}]
        set x1 [expr {$periphery + $i * $cell(width) + $cell($net,x1)}]
        pin $net$i $cell($net,layer) $x0 [expr {$cell(height) - 0.6}] $x1 [expr {$cell(height) - 0.2}] [incr index]
    }
}
pin pre m1 0.3 $cell(pre,y0) 0.6 $cell(pre,y1) [incr index]
pin en m1 [expr {$x_en - 0.2}] [expr {$y_en - 0.115}] [expr {$x_en + 0.2}] [expr {$y_en + 0.115}] [incr index]
foreach net {ken_n0 ken_n1 ken_n2} {
    set x [lindex $line_x($net) 0]
    pin $net m3 [expr {$x - 0.15}] 0.2 [expr {$x + 0.15}] 0.6 [incr index]
}
set x [expr {$x_fb - 0.04}]
pin miss m1 [expr {$x - 0.145}] [expr {$fb_gate - 0.115}] [expr {$x + 0.145}] [expr {$fb_gate + 0.115}] [incr index]
pin vdd m3 0.825 1.0 1.125 1.4 [incr index]
pin vddc m1 0.3 $cell(vdd,y0) 0.7 $cell(vdd,y1) [incr index]
pin vss m1 1.5 $cell(vss,y0) 1.9 $cell(vss,y1) [incr index]

paint_end ml_segment
quit -noprompt
