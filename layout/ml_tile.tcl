source [file join [file dirname [info script]] paint.tcl]

# three rows by two segments, as the array places them
# odd rows are flipped about their lower edge, so rows share the vddc rail
# at one edge and the vss rail at the other
set rows 3
set segments 2

# the segment's ports, read from the drawn segment
proc segment_ports {path} {
    set ports {}
    set file [open $path]
    while {[gets $file line] >= 0} {
        if {[lindex $line 0] eq "rlabel"} {
            lassign $line - layer x0 y0 x1 y1 - name
            lappend ports [list $name $layer $x0 $y0 $x1 $y1]
        } elseif {[lindex $line 0] eq "flabel"} {
            lassign $line - layer - x0 y0 x1 y1
            lappend ports [list [lindex $line end] $layer $x0 $y0 $x1 $y1]
        }
    }
    close $file
    return $ports
}

# tile net of a segment port in row r and segment s
proc tile_net {name r s} {
    if {[regexp {^(blz_n|blo_n|blz|blo|slb|sl)([0-9])$} $name - base k]} {
        return $base[expr {4 * $s + $k}]
    }
    switch -- $name {
        wl - pre { return $name$r }
        en - miss { return ${name}_r${r}s$s }
        default { return $name }
    }
}

paint_begin ml_tile
load ml_segment -silent
select top cell
lassign [box values] seg_x0 seg_y0 seg_x1 seg_y1
set pitch_x [expr {$seg_x1 - $seg_x0}]
set height [expr {$seg_y1 - $seg_y0}]
load ml_tile -silent

for {set r 0} {$r < $rows} {incr r} {
    for {set s 0} {$s < $segments} {incr s} {
        box values 0 0 0 0
        getcell ml_segment child 0 0 parent [expr {$s * $pitch_x}] [expr {$r * $height}]
        identify xr${r}s$s
        if {$r % 2} {
            upsidedown
            move to [expr {$s * $pitch_x + $seg_x0}] [expr {$r * $height}]
        }
        select clear
    }
}

# ports in the top cell, over the segments' own
set index 0
foreach port [segment_ports ml_segment.mag] {
    lassign $port name layer x0 y0 x1 y1
    for {set r 0} {$r < $rows} {incr r} {
        for {set s 0} {$s < $segments} {incr s} {
            set net [tile_net $name $r $s]
            set dx [expr {$s * $pitch_x}]
            if {$r % 2} {
                set ya [expr {($r + 1) * $height - $y1}]
                set yb [expr {($r + 1) * $height - $y0}]
            } else {
                set ya [expr {$r * $height + $y0}]
                set yb [expr {$r * $height + $y1}]
            }
            box values [expr {$x0 + $dx}] $ya [expr {$x1 + $dx}] $yb
            label $net c $layer
            if {![info exists numbered($net)]} {
                set numbered($net) [incr index]
            }
            port make $numbered($net)
        }
    }
}

paint_end ml_tile
quit -noprompt
