# tile geometry in um, read by layout/ml_segment.tcl
array set cell {
    width 5.48    height 6.13
    vdd,y0 0.18   vdd,y1 0.47
    pre,y0 2.5    pre,y1 2.64
    vss,y0 3.12   vss,y1 3.42
    wl,y0 4.995   wl,y1 5.225
    vg,y0 5.455   vg,y1 5.595
    ml,y0 5.875   ml,y1 6.015
    blz,x0 0.21   blz,x1 0.35   blz,layer m2
    blz_n,x0 1.30 blz_n,x1 1.44 blz_n,layer m2
    sl,x0 1.95    sl,x1 2.25    sl,layer m3
    slb,x0 3.23   slb,x1 3.53   slb,layer m3
    blo_n,x0 4.04 blo_n,x1 4.18 blo_n,layer m2
    blo,x0 5.13   blo,x1 5.27   blo,layer m2
    left_keepout 0.0
}

proc column {net} {
    global cell
    expr {($cell($net,x0) + $cell($net,x1)) / 2.0}
}

proc area {x0 y0 x1 y1} {
    set xa [expr {round(200 * min($x0, $x1))}]
    set xb [expr {round(200 * max($x0, $x1))}]
    set ya [expr {round(200 * min($y0, $y1))}]
    set yb [expr {round(200 * max($y0, $y1))}]
    box values $xa $ya $xb $yb
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# generated device with its gate centred at (x, y)
# min_allc 0 keeps the generator from adding alternate gate contacts to
# fingers shorter than 0.26 um. Every gate contact is drawn here instead.
proc device {name kind w l nf x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf m 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 min_allc 0
    select cell $name
    lassign [box values] xa ya xb yb
    move to [expr {round(200 * $x) - ($xb - $xa) / 2}] \
        [expr {round(200 * $y) - ($yb - $ya) / 2}]
    select clear
}

# mcon on the contact at x, met1 strap, via1 onto the met2 line at xv
proc line_tap {x xv y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {min($x, $xv) - 0.145}] [expr {$y - 0.16}] \
        [expr {max($x, $xv) + 0.145}] [expr {$y + 0.16}]
    rect via1 [expr {$xv - 0.13}] [expr {$y - 0.13}] [expr {$xv + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$xv - 0.13}] [expr {$y - 0.16}] [expr {$xv + 0.13}] [expr {$y + 0.16}]
}

# mcon, via1 and via2 stacked on the contact at x, up to a met3 line
# the met3 pad is 0.33 um because met3 must enclose via2 by 0.065 um, which a
# minimum-width line does not
proc stack_tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# x inside the current half, positive towards the compare devices
proc hx {x} {
    global half_center half_side
    expr {$half_center + $half_side * $x}
}

proc hrect {layer x0 y0 x1 y1} {
    rect $layer [hx $x0] $y0 [hx $x1] $y1
}

# one 6T half centred at x = center, storing q on the side away from the
# compare devices and qn on the side facing them, with the qn bit line at
# x = inner
proc half {center side q qn inner} {
    global half_center half_side
    set half_center $center
    set half_side $side

    device x${q}u pfet_01v8 0.42 0.25 2 $center 0.96
    device x${q}d nfet_01v8 0.64 0.15 2 $center 3.27
    device x${q}a nfet_01v8 0.42 0.15 1 [hx -0.5] 4.53
    device x${q}ab nfet_01v8 0.42 0.15 1 [hx 0.5] 4.53

    # supplies
    hrect li -0.085 0.24 0.085 0.96
    hrect mcon -0.085 3.185 0.085 3.355

    # q drains and the inner gate
    # the inner gate is cut where the qn branch crosses, and its two
    # contacts are joined again in li.
    hrect li -0.625 1.17 -0.355 2.95
    hrect li -0.625 1.465 0.285 1.635
    hrect li -0.625 2.485 0.305 2.655
    hrect poly 0.145 1.17 0.335 1.715
    hrect poly 0.065 1.385 0.335 1.715
    hrect pc 0.115 1.465 0.285 1.635
    hrect li 0.115 1.385 0.285 1.715
    hrect poly 0.165 2.405 0.315 2.95
    hrect poly 0.085 2.405 0.355 2.735
    hrect pc 0.135 2.485 0.305 2.655
    hrect li 0.135 2.405 0.305 2.735

    # qn drains, outer gate and the branch to the compare gate
    hrect li 0.455 0.71 0.645 1.21
    hrect li 0.475 0.96 0.645 3.12
    hrect li 0.395 2.95 0.645 3.12
    hrect poly -0.315 1.17 -0.165 2.95
    hrect poly -0.315 1.925 1.595 2.195
    hrect pc 0.475 1.975 0.645 2.145

    # access devices
    hrect li -0.565 3.27 -0.395 3.97
    hrect li -0.565 3.8 -0.195 3.97
    hrect li -0.365 3.8 -0.195 4.36
    hrect li 0.395 3.27 0.565 3.97
    hrect li 0.195 3.8 0.565 3.97
    hrect li 0.195 3.8 0.365 4.36
    foreach x {-0.5 0.5} {
        hrect poly [expr {$x - 0.075}] 4.74 [expr {$x + 0.075}] 5.275
        hrect poly [expr {$x - 0.135}] 4.945 [expr {$x + 0.135}] 5.275
        hrect pc [expr {$x - 0.085}] 5.025 [expr {$x + 0.085}] 5.195
        hrect li [expr {$x - 0.085}] 4.945 [expr {$x + 0.085}] 5.275
        hrect mcon [expr {$x - 0.085}] 5.025 [expr {$x + 0.085}] 5.195
    }
    line_tap [hx -0.72] [hx -0.72] 4.53
    line_tap [hx 0.72] $inner 4.53
}

set cwd [pwd]
file mkdir build/layout
cd build/layout
set old_units [units]
set old_snap [snap]
units internal
snap internal

# start from nothing, also when sourced a second time
file delete -force tcam_cell.mag
foreach name {tcam_cell tcam_cell_raw} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
}
load tcam_cell_raw -silent

# storage halves, o mirrored from z about the compare devices
half 1.0 1 z z_n [column blz_n]
half 4.48 -1 o o_n [column blo_n]

# compare pfets xpz and xpo on a shared g source
device xpc pfet_01v8_lvt 0.42 0.35 2 2.74 0.96
rect poly 2.245 1.17 2.595 2.195
rect poly 2.885 1.17 3.235 2.195
rect li 2.655 0.96 2.825 4.04
stack_tap [column sl] 0.96
stack_tap [column slb] 0.96

# reset device on pre
device xnr nfet_01v8 0.42 0.15 1 2.96 3.16
rect poly 2.885 2.405 3.035 2.95
rect poly 2.945 2.405 3.215 2.735
rect pc 2.995 2.485 3.165 2.655
rect li 2.995 2.405 3.165 2.735
rect mcon 2.995 2.485 3.165 2.655
rect m1 2.935 2.455 3.225 2.685
rect li 3.095 3.16 3.265 4.01
rect mcon 3.095 3.185 3.265 3.355

# match device from ml to vg
device xnm nfet_01v8 0.42 0.5 1 2.74 4.53
rect poly 2.605 3.71 2.875 4.32
rect pc 2.655 3.79 2.825 3.96
rect li 2.655 3.71 2.825 4.04
rect li 2.26 4.53 2.43 6.03
rect mcon 2.26 5.86 2.43 6.03
rect m1 2.20 5.83 2.49 6.06
rect li 3.05 4.53 3.22 5.565
rect mcon 3.05 5.395 3.22 5.565
# the vg track is too narrow to enclose its mcon, so the pad reaches down
# towards wl rather than up towards ml
rect m1 2.99 5.365 3.28 5.595

# wells and taps
rect nwell 0 0 $cell(width) 2.01
rect nsd 0.20 0.18 5.28 0.47
rect nsc 0.32 0.24 5.16 0.41
rect li 0.24 0.24 5.24 0.41
rect mcon 0.40 0.24 5.08 0.41
rect psd 3.06 3.64 3.41 4.05
rect psc 3.12 3.76 3.29 3.93
rect li 3.095 3.68 3.29 4.01

# tracks and lines
foreach net {vdd pre vss wl vg ml} {
    rect m1 0 $cell($net,y0) $cell(width) $cell($net,y1)
}
foreach net {blz blz_n sl slb blo_n blo} {
    rect $cell($net,layer) $cell($net,x0) 0 $cell($net,x1) $cell(height)
}

# flatten so that tcam_cell.mag needs no generated subcells
# DRC work still queued on the drawing cells is finished before they are
# deleted, because a later drc catchup crashes Magic 8.3 otherwise.
set generated [cellname list children tcam_cell_raw]
select top cell
flatten tcam_cell
drc catchup
load tcam_cell -silent
cellname delete tcam_cell_raw
foreach name $generated {
    cellname delete $name
}

# ports
set index 0
foreach net {wl blz blz_n blo blo_n sl slb pre ml vg vdd vss} {
    incr index
    if {[info exists cell($net,y0)]} {
        area 0 $cell($net,y0) $cell(width) $cell($net,y1)
        label $net c metal1
    } else {
        area $cell($net,x0) 0 $cell($net,x1) $cell(height)
        label $net c $cell($net,layer)
    }
    port make $index
}

area 0 0 $cell(width) $cell(height)
save tcam_cell
gds write tcam_cell.gds
snap $old_snap
units $old_units
cd $cwd

if {![info exists segment_build]} {
    quit -noprompt
}
