# Painting procedures shared by the cell, segment and tile scripts.
# Coordinates are in um and are snapped to the 5 nm manufacturing grid;
# Magic is set to internal units (one unit = 5 nm) by paint_begin.

proc on_grid {value} {
    expr {round($value * 200) / 200.0}
}

proc units_of {value} {
    expr {round($value * 200)}
}

# set the box to a rectangle given by two corners in either order
proc area {x0 y0 x1 y1} {
    box values [units_of [expr {min($x0, $x1)}]] [units_of [expr {min($y0, $y1)}]] \
        [units_of [expr {max($x0, $x1)}]] [units_of [expr {max($y0, $y1)}]]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# a square of the given side centred on (x, y)
proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vertical wire of the given width centred on x
proc vwire {layer x y0 y1 {width 0.14}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# horizontal wire of the given width centred on y
proc hwire {layer y x0 x1 {width 0.14}} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

# a cut with its pad, the pad's long side along the given direction (v or h)
proc cut_with_pad {cut pad x y half_across half_along along} {
    square $cut $x $y 0.17
    if {$along eq "v"} {
        rect $pad [expr {$x - $half_across}] [expr {$y - $half_along}] [expr {$x + $half_across}] [expr {$y + $half_along}]
    } else {
        rect $pad [expr {$x - $half_along}] [expr {$y - $half_across}] [expr {$x + $half_along}] [expr {$y + $half_across}]
    }
}

# a local-interconnect contact (ndc, pdc, pc, nsc or psc) with its li pad
# the li pad is 0.17 um wide and reaches 0.08 um beyond the contact along
# the given direction, as li.5 asks of one pair of sides
proc contact {type x y {along v}} {
    cut_with_pad $type li $x $y 0.085 0.165 $along
}

# mcon with its metal1 pad
# metal1 encloses mcon by 0.03 um on every side and by 0.06 um on the long one
proc mcon_at {x y {along v}} {
    cut_with_pad mcon m1 $x $y 0.115 0.145 $along
}

# via1 with its pads, metal2 running along the given direction (v or h) and
# metal1 across it; along tall runs both pads vertically, for stubs in a row
# of cuts 0.43 um apart
proc via1_at {x y {along v}} {
    square via1 $x $y 0.26
    if {$along eq "tall"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } elseif {$along eq "v"} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

# via2 with its pads; metal3 must enclose via2 by 0.065 um, which a
# minimum-width line does not, so its pad is 0.33 um
proc via2_at {x y} {
    square via2 $x $y 0.28
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square m3 $x $y 0.33
}

# a kit device from its generator, with the middle of its channel at (x, y)
# gate is top, bottom or both: where the generator draws the gate contacts.
# The device is generated well away from the layout and then moved, because
# Magic will not place a copy on top of an identical instance. min_allc 0
# keeps the generator from adding gate contacts that the script does not ask
# for.
proc device {name model w l nf x y {gate both}} {
    set top [expr {$gate ne "bottom"}]
    set bottom [expr {$gate ne "top"}]
    box values 100000 100000 100000 100000
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 \
        guard 0 topc $top botc $bottom viasrc 0 viadrn 0 viagate 0 min_allc 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    # a one-sided device ends 0.13 um of poly, and for a pfet 0.18 um of
    # nwell, beyond its channel on the side without a gate contact
    set well [expr {[string match p* $model] ? 36 : 0}]
    set half_w [expr {round(100 * $w)}]
    if {$top && $bottom} {
        set channel [expr {($y0 + $y1) / 2}]
    } elseif {$top} {
        set channel [expr {$y0 + $well + 26 + $half_w}]
    } else {
        set channel [expr {$y1 - $well - 26 - $half_w}]
    }
    move to [expr {[units_of $x] - ($x1 - $x0) / 2}] [expr {[units_of $y] - ($channel - $y0)}]
    select clear
}

# a labelled port on a rectangle of metal
proc pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# start a fresh cell in build/layout, in internal units
proc paint_begin {name} {
    global paint_cwd
    set paint_cwd [pwd]
    file mkdir build/layout
    cd build/layout
    units internal
    snap internal
    file delete -force $name.mag
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name -silent
}

# flatten the generated devices into the cell so that its .mag needs no
# generated subcells. DRC work still queued on the drawing cell is finished
# before it is deleted, because a later drc catchup crashes Magic 8.3
# otherwise.
proc paint_flatten {raw name} {
    set generated [cellname list children $raw]
    load $raw -silent
    select top cell
    flatten $name
    drc catchup
    load $name -silent
    cellname delete $raw
    foreach child $generated {
        cellname delete $child
    }
}

proc paint_end {name} {
    global paint_cwd
    select top cell
    writeall force $name {*}[cellname list children $name]
    gds write $name.gds
    cd $paint_cwd
}
