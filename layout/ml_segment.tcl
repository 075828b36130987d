set segment_build 1
source layout/tcam_cell.tcl

file mkdir build/layout
cd build/layout
file delete -force ml_segment.mag
load ml_segment -silent
units microns
snap internal

proc on_grid {value} {
    expr {round($value * 200) / 200.0}
}

proc shape {layer x0 y0 x1 y1} {
    box values [on_grid [expr {min($x0, $x1)}]] [on_grid [expr {min($y0, $y1)}]] \
        [on_grid [expr {max($x0, $x1)}]] [on_grid [expr {max($y0, $y1)}]]
    paint $layer
}

# vertical wire of the given width centred on x
proc strip {layer x y0 y1 {width 0.23}} {
    shape $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# centre of the source or drain contact on one side (-1 or 1) of a gate
proc side {x l direction} {
    expr {$x + $direction * ($l / 2.0 + 0.145)}
}

# half the diffusion length of a one-finger device
proc reach {l} {
    expr {$l / 2.0 + 0.29}
}

proc mcon_at {x y} {
    shape mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    shape m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# metal2 runs along the given direction, metal1 across it
proc via_at {x y {along v}} {
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$along eq "v"} {
        shape m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        shape m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        shape m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        shape m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

proc tap_at {diffusion contact x y} {
    shape $diffusion [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    shape $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    shape li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    mcon_at $x $y
}

# a kit device with its channel centred on (x, y) and its gate contact on
# the top, the bottom or both. Each device is generated well away from the
# layout and then moved, because Magic will not place a copy on top of an
# identical instance.
proc place {name model w l x y gate} {
    set top [expr {$gate ne "bottom"}]
    set bottom [expr {$gate ne "top"}]
    box values 500 500 500 500
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
        topc $top botc $bottom
    select cell $name
    lassign [box values] x0 y0 x1 y1
    # a one-sided device ends 0.13 um of poly, and for a pfet 0.18 um of
    # nwell, beyond its channel on the side without a gate contact
    set well [expr {[string match p* $model] ? 0.18 : 0.0}]
    if {$top && $bottom} {
        set channel [expr {($y0 + $y1) / 2.0}]
    } elseif {$top} {
        set channel [expr {$y0 + $well + 0.13 + $w / 2.0}]
    } else {
        set channel [expr {$y1 - $well - 0.13 - $w / 2.0}]
    }
    move to [on_grid [expr {$x0 + $x - ($x0 + $x1) / 2.0}]] [on_grid [expr {$y0 + $y - $channel}]]
    select clear
}

proc pin {name layer x0 y0 x1 y1 index} {
    shape $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# cells, xc0 beside the periphery
for {set i 0} {$i < 4} {incr i} {
    box values 0 0 0 0
    getcell tcam_cell child 0 0 parent [expr {$i * $cell(width)}] 0
    identify xc$i
}

foreach net {vg ml} {
    set mid($net) [expr {($cell($net,y0) + $cell($net,y1)) / 2.0}]
}

# columns, from the cells outwards
# the footer and the nfet column are 1.36 um apart to leave 0.38 um between
# their implants, because magic fills a narrower gap and the notch fails nsdm.2
set x_foot -0.6
set x_nmos [expr {$x_foot - 1.36}]
set nwell_right [expr {$x_nmos - [reach 0.15] - 0.34}]
set x_pre [expr {$nwell_right - 0.18 - [reach 0.15]}]
set x_sense [expr {$x_pre - 2 * [reach 0.15] - 0.27}]
set x_tap [expr {$x_sense - 0.2}]

# keeper row, xfb nearest the cells
# the row keeps 1.27 um clear of the cells because its well is on vdd and
# theirs are on vddc
set x_fb [expr {$cell(left_keepout) - 1.27 - 0.18 - [reach 0.35]}]
set leg_pitch 1.35
set x_row [expr {$x_fb - [reach 0.35] - 0.27 - [reach 0.5]}]
for {set j 0} {$j < 7} {incr j} {
    set x_leg($j) [expr {$x_row - (6 - $j) * $leg_pitch}]
}
set x_left [expr {$x_leg(0) - [reach 0.5] - 0.18}]

# rows
# gate contacts sit 0.275 um (nfet) or 0.32 um (pfet) beyond the channel
# the inverter gate contacts sit on the upper edge of pre
set y_pre_gate [expr {$cell(pre,y1) + 0.08}]
set y_pre_n_down [expr {$y_pre_gate + 0.275 + 0.21}]
set y_pre_n_up [expr {$y_pre_gate + 0.32 + 0.21}]
set y_pre [expr {$y_pre_n_up + 1.25}]
set y_sp [expr {$mid(ml) - 0.32 - 0.42}]
set y_sn [expr {$mid(ml) - 0.275 - 0.21}]
set y_foot [expr {$cell(vss,y1) + 0.18 + 0.5}]

# keeper heights
# the legs sit as low as the xfb well allows, to keep the vdd bus away from pre
# xfb has its diffusion top level with the legs so that both buses run straight
set y_keeper 1.56
set y_fb [expr {$y_keeper + 0.21 - 0.63}]
set y_gate [expr {$y_keeper - 0.53}]
set bus_y0 [expr {$y_keeper + 0.35}]
set bus_y1 [expr {$y_keeper + 0.62}]
set y_bus [expr {($bus_y0 + $bus_y1) / 2.0}]
set y_code(ken_n2) $y_gate
set y_code(ken_n1) [expr {$y_gate - 0.4}]
set y_code(ken_n0) [expr {$y_gate - 0.8}]

# footer, sense and precharge
place xfoot nfet_01v8 1 0.15 $x_foot $y_foot top
place xsn nfet_01v8 0.42 0.15 $x_nmos $y_sn top
place xpre_n_down nfet_01v8 0.42 0.15 $x_nmos $y_pre_n_down bottom
place xpre_n_up pfet_01v8 0.42 0.15 $x_pre $y_pre_n_up bottom
place xpre pfet_01v8 0.42 0.15 $x_pre $y_pre bottom
place xsp pfet_01v8 0.84 0.15 $x_sense $y_sp top

# keeper legs, left to right, with the code line of each gate
# the codes are interleaved as 2 1 2 0 2 1 2, which puts the centroid of
# every weight on the middle leg
set legs {
    xk2a ken_n2
    xk1a ken_n1
    xk2b ken_n2
    xk0  ken_n0
    xk2c ken_n2
    xk1b ken_n1
    xk2d ken_n2
}

# every leg has kp on its left, vdd on its right and its gate below
set j 0
foreach {name code} $legs {
    place $name pfet_01v8_lvt 0.42 0.5 $x_leg($j) $y_keeper bottom
    incr j
}
place xfb pfet_01v8_lvt 1.26 0.35 $x_fb $y_fb bottom

# pre at minimum width, straight through
shape m1 $x_left $cell(pre,y0) 0 $cell(pre,y1)

# vss to the nfet sources
set x [side $x_nmos 0.15 1]
shape m1 [expr {$x - 0.115}] $cell(vss,y0) 0 $cell(vss,y1)
strip m1 $x $cell(vss,y0) [expr {$y_sn + 0.21}]
strip m1 [side $x_foot 0.15 1] $cell(vss,y0) [expr {$y_foot - 0.5}]

# substrate tap under vss
set y_tap [expr {$cell(vss,y0) - 0.17}]
tap_at psd psc $x_foot $y_tap
strip m1 $x_foot $y_tap $cell(vss,y1)

# vg from the footer drain, over ml
set x [side $x_foot 0.15 -1]
via_at $x [expr {$y_foot + 0.3}]
via_at $x $mid(vg)
strip m2 $x [expr {$y_foot + 0.3}] $mid(vg) 0.26
shape m1 [expr {$x - 0.16}] $cell(vg,y0) 0 $cell(vg,y1)

# ml to the sense gates and the xpre drain
shape m1 [expr {$x_sense - 0.3}] $cell(ml,y0) 0 $cell(ml,y1)
strip m1 [side $x_pre 0.15 1] $y_pre $cell(ml,y1)

# ml down to the xfb drain
set x [side $x_fb 0.35 1]
via_at $x $y_keeper
via_at $x $mid(ml)
strip m2 $x $y_keeper $mid(ml) 0.26
shape m1 $x_nmos [expr {$mid(ml) - 0.13}] $x [expr {$mid(ml) + 0.13}]

# pre_n from the inverter up to the xpre gate
shape m1 [side $x_pre 0.15 1] [expr {$y_pre_n_up - 0.15}] [side $x_nmos 0.15 -1] [expr {$y_pre_n_up + 0.1}]
strip m1 [side $x_pre 0.15 1] $y_pre_n_up [expr {$y_pre - 0.415}]

# miss
# the metal2 run stays at the bottom of xsp to keep its coupling to ml small
set y_miss [expr {$y_sp - 0.42 + 0.16}]
set y_via [expr {$y_sn - 0.21 + 0.16}]
set y_fb_gate [expr {$y_fb - 0.63 - 0.32}]
set x [side $x_nmos 0.15 -1]
via_at $x $y_via
strip m2 $x [expr {$y_fb_gate - 0.13}] $y_via 0.26
shape m2 [expr {$x - 0.13}] [expr {$y_fb_gate - 0.13}] [expr {$x_fb + 0.16}] [expr {$y_fb_gate + 0.13}]
via_at $x_fb $y_fb_gate h
set x [side $x_sense 0.15 -1]
via_at $x $y_miss h
shape m2 [expr {$x - 0.16}] [expr {$y_miss - 0.13}] [expr {[side $x_nmos 0.15 -1] + 0.13}] [expr {$y_miss + 0.13}]

# vdd in the upper well
set x [side $x_sense 0.15 1]
strip m1 $x [expr {$y_pre_n_up - 0.21}] [expr {$y_sp + 0.42}]
foreach y [list $y_pre_n_up $y_pre] {
    shape m1 [expr {$x - 0.115}] [expr {$y - 0.15}] [side $x_pre 0.15 -1] [expr {$y + 0.15}]
}
# this tap also holds the keeper legs, whose well joins the upper one under pre
tap_at nsd nsc $x_tap $y_pre_n_up
shape m1 $x_tap [expr {$y_pre_n_up - 0.15}] $x [expr {$y_pre_n_up + 0.15}]

# keeper buses, kp on li and vdd on metal1
shape li [expr {[side $x_leg(0) 0.5 -1] - 0.085}] [expr {$y_keeper + 0.4}] \
    [expr {[side $x_fb 0.35 -1] + 0.085}] [expr {$y_keeper + 0.57}]
shape m1 [expr {[side $x_leg(0) 0.5 1] - 0.115}] $bus_y0 [expr {[side $x_leg(6) 0.5 1] + 0.115}] $bus_y1
for {set j 0} {$j < 7} {incr j} {
    strip li [side $x_leg($j) 0.5 -1] [expr {$y_keeper + 0.2}] [expr {$y_keeper + 0.57}] 0.17
    strip m1 [side $x_leg($j) 0.5 1] [expr {$y_keeper + 0.2}] $bus_y1
}
strip li [side $x_fb 0.35 -1] [expr {$y_keeper + 0.2}] [expr {$y_keeper + 0.57}] 0.17

# vdd from the keeper bus up to the upper well
set x [side $x_sense 0.15 1]
via_at $x $y_pre_n_up
via_at $x $y_bus
strip m2 $x $y_bus $y_pre_n_up 0.26

# code lines
# the lines run the whole row and reach the left edge on metal2, where they
# cannot meet the metal1 tracks of a neighbouring cell
foreach code {ken_n0 ken_n1 ken_n2} {
    shape m2 $x_left [expr {$y_code($code) - 0.13}] [expr {$x_leg(6) + 0.16}] [expr {$y_code($code) + 0.13}]
}

# leg gates to their code lines
set j 0
foreach {name code} $legs {
    set x $x_leg($j)
    if {$y_code($code) < $y_gate} {
        strip m1 $x $y_code($code) $y_gate 0.26
    }
    via_at $x $y_code($code) h
    incr j
}

# wells
# the keeper nwell reaches the left edge, and a segment placed to the left
# must keep its cell wells 1.27 um away from it
shape nwell $x_left [expr {$y_fb - 1.13}] [expr {$x_fb + 0.645}] [expr {$y_keeper + 0.52}]
shape nwell [expr {$x_tap - 0.385}] $y_keeper $nwell_right [expr {$y_sp + 0.6}]

# ports, in the order of cells/ml_segment.sp
set index 1
pin wl m1 0.4 $cell(wl,y0) 0.8 $cell(wl,y1) $index
for {set i 0} {$i < 4} {incr i} {
    foreach net {blz blz_n blo blo_n sl slb} {
        set x0 [expr {$i * $cell(width) + $cell($net,x0)}]
        set x1 [expr {$i * $cell(width) + $cell($net,x1)}]
        pin $net$i $cell($net,layer) $x0 [expr {$cell(height) - 0.6}] $x1 [expr {$cell(height) - 0.2}] [incr index]
    }
}
set x0 [expr {$x_left + 0.05}]
set x1 [expr {$x_left + 0.25}]
pin pre m1 $x0 $cell(pre,y0) $x1 $cell(pre,y1) [incr index]
pin en m1 [expr {$x_foot - 0.145}] [expr {$y_foot + 0.66}] [expr {$x_foot + 0.145}] [expr {$y_foot + 1.0}] [incr index]
foreach code {ken_n0 ken_n1 ken_n2} {
    pin $code m2 $x0 [expr {$y_code($code) - 0.13}] $x1 [expr {$y_code($code) + 0.13}] [incr index]
}
pin miss m2 [expr {$x_pre - 0.2}] [expr {$y_miss - 0.13}] [expr {$x_pre + 0.2}] [expr {$y_miss + 0.13}] [incr index]
pin vdd m1 [expr {$x_leg(1) - 0.2}] $bus_y0 [expr {$x_leg(1) + 0.2}] $bus_y1 [incr index]
pin vddc m1 0.4 $cell(vdd,y0) 0.8 $cell(vdd,y1) [incr index]
pin vss m1 [expr {$x_foot - 0.9}] $cell(vss,y0) [expr {$x_foot - 0.5}] $cell(vss,y1) [incr index]

select top cell
writeall force ml_segment {*}[cellname list children ml_segment]
gds write ml_segment.gds
quit -noprompt
