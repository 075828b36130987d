# tile geometry in um, read by layout/ml_segment.tcl
array set cell {
    width 4.5      height 4.4
    vss,y0 0.0     vss,y1 0.17
    pre,y0 0.805   pre,y1 0.945
    wl,y0 1.485    wl,y1 1.625
    ml,y0 2.38     ml,y1 2.52
    vg,y0 2.84     vg,y1 2.98
    vdd,y0 4.23    vdd,y1 4.4
    nwell,y0 2.80
    blz_n,x0 0.46  blz_n,x1 0.60  blz_n,layer m2
    blz,x0 1.53    blz,x1 1.67    blz,layer m2
    blo,x0 2.83    blo,x1 2.97    blo,layer m2
    blo_n,x0 3.90  blo_n,x1 4.04  blo_n,layer m2
    sl,x0 1.0      sl,x1 1.3      sl,layer m3
    slb,x0 3.2     slb,x1 3.5     slb,layer m3
}

source [file join [file dirname [info script]] paint.tcl]

# the o half mirrors the z half about the middle of the tile
proc mirror_x {x} {
    global cell
    expr {$cell(width) - $x}
}

proc both_halves {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [mirror_x $x0] $y0 [mirror_x $x1] $y1
}

proc both_halves_square {layer x y side} {
    square $layer $x $y $side
    square $layer [mirror_x $x] $y $side
}

paint_begin tcam_cell_raw

# wells
rect nwell 0 $cell(nwell,y0) $cell(width) $cell(height)

# pull-down strips
# painted by hand: z_n | xzdb | vss | xzd | z | xza | blz, 0.64 um wide up
# to z and 0.42 um under xza, with xzab on a leg below the z_n end and its
# gate on the horizontal word line (the o half mirrored). The step in width
# must sit 0.25 um from xzd and 0.075 um from xza (poly.7, poly.4), which
# leaves no room for a second access device in line within 4.5 um.
both_halves ndiff 0.235 1.79 1.56 2.43
both_halves ndiff 1.56 1.79 2.05 2.21
both_halves ndiff 0.235 1.015 0.655 1.79

# pull-up strips
both_halves pdiff 0.365 3.025 1.70 3.445

# compare pair
rect pdiff 1.495 3.745 3.005 4.165

# storage gates
# each inverter's nfet and pfet share one straight poly, 0.15 um at the nfet
# and 0.25 um at the pfet, widened on the side away from the supply contact
both_halves poly 0.73 1.66 0.88 2.60
both_halves poly 0.63 2.60 0.88 3.63
both_halves poly 0.59 3.63 0.92 3.90
both_halves poly 1.16 1.66 1.31 2.54
both_halves poly 1.10 2.54 1.37 2.87
both_halves poly 1.16 2.87 1.41 3.67

# compare gates, each a branch of its half's z_n gate
both_halves poly 1.16 3.52 2.11 3.67
both_halves poly 1.76 3.67 2.11 4.295
both_halves pfetlvt 1.76 3.745 2.11 4.165

# word line
both_halves poly 0.105 1.30 1.785 1.45
both_halves poly 1.635 1.45 1.785 2.34
rect poly 1.385 1.175 1.715 1.45
rect poly 2.97 1.175 3.30 1.45

# match device
device xnm nfet_01v8 0.42 0.5 1 2.25 0.445 top

# g line from the compare source to the match gate
rect poly 2.175 1.095 2.325 2.40
rect poly 2.115 2.32 2.385 2.65

# reset device
# painted by hand: its gate contact sits off the gate so that the drain can
# rise to the g route
rect ndiff 0.71 0.235 1.44 0.655
rect poly 1.0 0.105 1.15 0.795
rect poly 0.775 0.795 1.15 1.065

# taps
rect psd 4.06 0.235 4.365 0.655
both_halves nsd 0.18 3.715 0.48 4.22

# diffusion and tap contacts
both_halves ndc 0.405 1.96 0.575 2.13
both_halves ndc 0.935 1.96 1.105 2.13
both_halves ndc 1.39 1.96 1.56 2.13
both_halves ndc 1.84 1.96 2.01 2.13
both_halves ndc 0.445 1.075 0.615 1.245
both_halves pdc 0.405 3.15 0.575 3.32
both_halves pdc 0.935 3.15 1.105 3.32
both_halves pdc 1.49 3.15 1.66 3.32
rect pdc 1.535 3.89 1.705 4.06
rect pdc 2.165 3.89 2.335 4.06
rect pdc 2.795 3.89 2.965 4.06
rect ndc 0.77 0.36 0.94 0.53
rect ndc 1.21 0.36 1.38 0.53
rect psc 4.125 0.36 4.295 0.53
both_halves nsc 0.245 3.90 0.415 4.07

# poly contacts
both_halves pc 1.15 2.62 1.32 2.79
both_halves pc 0.67 3.68 0.84 3.85
rect pc 1.465 1.225 1.635 1.395
rect pc 3.05 1.225 3.22 1.395
rect pc 2.165 2.40 2.335 2.57
rect pc 0.855 0.845 1.025 1.015

# cross-coupling
# the z_n gate reaches the z_n column in the gap above the pull-downs, the
# z gate reaches the z column above the pull-ups, each crossing the other
# gate in li
both_halves li 0.325 1.96 0.655 2.13
both_halves li 0.405 1.96 0.575 3.32
both_halves li 0.325 3.15 0.655 3.32
both_halves li 0.405 2.62 1.32 2.79
both_halves li 1.15 2.54 1.32 2.87
both_halves li 1.39 1.88 1.56 2.21
both_halves li 1.49 1.88 1.66 3.72
both_halves li 0.59 3.55 1.66 3.72
both_halves li 0.59 3.68 0.92 3.85

# supplies
both_halves li 0.855 1.96 1.185 2.13
both_halves li 0.935 1.55 1.105 2.13
rect li 0.105 1.55 1.105 1.72
rect li 0.105 0.095 0.275 1.72
rect li 3.395 1.55 4.395 1.72
rect li 4.225 0.095 4.395 1.72
rect li 0.105 0.36 1.02 0.53
rect li 4.045 0.36 4.395 0.53
both_halves li 0.855 3.15 1.185 3.32
both_halves li 0.245 3.82 0.415 4.15

# bit line contacts
both_halves li 1.84 1.88 2.01 2.21
both_halves li 0.445 0.995 0.615 1.325

# search line contacts
both_halves li 1.455 3.89 1.785 4.06

# g route
rect li 2.165 2.32 2.335 4.14
rect li 1.21 0.28 1.38 1.04
rect li 1.21 0.87 2.335 1.04

# word line, pre, vg and ml contacts
rect li 1.385 1.225 1.715 1.395
rect li 2.97 1.225 3.30 1.395
rect li 0.855 0.765 1.025 1.095
rect li 2.56 0.215 2.73 1.30

# rails and tracks
foreach net {vss vg pre wl ml vdd} {
    rect m1 0 $cell($net,y0) $cell(width) $cell($net,y1)
}

# vss
square mcon 0.19 0.18 0.17
rect m1 0.075 0 0.335 0.325
square mcon 4.31 0.18 0.17
rect m1 4.165 0 4.425 0.325

# vdd
both_halves_square mcon 1.02 3.235 0.17
both_halves m1 0.215 3.12 1.165 3.35
both_halves m1 0.215 3.12 0.445 $cell(vdd,y0)
both_halves_square mcon 0.33 3.985 0.17

# pre
square mcon 0.94 0.875 0.17
rect m1 0.795 0.76 1.085 0.99

# wl
square mcon 1.55 1.31 0.17
rect m1 1.405 1.195 1.695 $cell(wl,y1)
square mcon 3.135 1.31 0.17
rect m1 2.99 1.195 3.28 $cell(wl,y1)

# vg and ml
# both match device contacts jump on metal2 between the inner bit lines to
# tracks above the pull-downs, which leaves pre alone at the bottom
square mcon 1.855 0.535 0.17
rect m1 1.71 0.42 2.11 0.65
via1_at 1.95 0.535
vwire m2 1.95 0.535 2.94
via1_at 1.95 2.94
square mcon 2.645 1.215 0.17
rect m1 2.39 1.085 2.79 1.345
via1_at 2.55 1.215
vwire m2 2.55 1.215 2.48
via1_at 2.55 2.48

# bit lines
both_halves_square mcon 0.53 1.215 0.17
via1_at 0.53 1.215
via1_at [mirror_x 0.53] 1.215
both_halves_square mcon 1.925 2.045 0.17
rect m1 1.44 1.915 2.07 2.175
rect m1 2.43 1.915 3.06 2.175
via1_at 1.60 2.045
via1_at 2.90 2.045

# search lines
both_halves_square mcon 1.62 3.975 0.17
both_halves m1 0.99 3.86 1.765 4.09
via1_at 1.15 3.96
via1_at [mirror_x 1.15] 3.96
via2_at 1.15 3.96
via2_at [mirror_x 1.15] 3.96

# bit and search lines
foreach net {blz blz_n blo blo_n sl slb} {
    rect $cell($net,layer) $cell($net,x0) 0 $cell($net,x1) $cell(height)
}

paint_flatten tcam_cell_raw tcam_cell

# the match gate contact is narrowed to one cut, clear of the ml riser
area 2.0 0.80 2.5 1.10
erase pc
erase li
rect poly 2.0 0.785 2.5 1.095
rect pc 2.165 0.845 2.335 1.015
rect li 2.165 0.765 2.335 1.095
rect li 1.21 0.87 2.335 1.04

# ports
set index 0
foreach net {wl blz blz_n blo blo_n sl slb pre ml vg vdd vss} {
    incr index
    if {[info exists cell($net,y0)]} {
        set layer m1
        area 0 $cell($net,y0) $cell(width) $cell($net,y1)
    } else {
        set layer $cell($net,layer)
        area $cell($net,x0) 0 $cell($net,x1) $cell(height)
    }
    label $net c $layer
    port make $index
}

area 0 0 $cell(width) $cell(height)
paint_end tcam_cell

if {![info exists segment_build]} {
    quit -noprompt
}
