# run by make layout in build/layout/current_array, beside the array plan's sites.txt one folder up

proc um {value} {
    return [expr {int(round($value * 200))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {square via1 $x $y 0.26}
proc via2 {x y} {square via2 $x $y 0.28}
proc via3 {x y} {square via3 $x $y 0.32}

proc device {name width length top bottom x y} {
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set params w $width
    dict set params l $length
    dict set params guard 0
    dict set params topc $top
    dict set params botc $bottom
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$params
    set master [instance list celldef $name]
    select cell $name
    delete
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $master child 0 0 parent [um $x] [um $y]
    identify $name
}

# tap strip or ring side: diffusion, contacts every 1 um, li and met1
proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
    if {$horizontal} {
        set from $x1; set to $x2; set across [expr {($y1 + $y2) / 2.0}]
    } else {
        set from $y1; set to $y2; set across [expr {($x1 + $x2) / 2.0}]
    }
    for {set at [expr {$from + 0.5}]} {$at < $to - 0.4} {set at [expr {$at + 1.0}]} {
        if {$horizontal} {set x $at; set y $across} else {set x $across; set y $at}
        square $contact $x $y 0.17
        square mcon $x $y 0.17
    }
}

proc ring {diffusion contact x1 y1 x2 y2 width} {
    tap $diffusion $contact $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $diffusion $contact $x1 [expr {$y2 - $width}] $x2 $y2
    tap $diffusion $contact $x1 [expr {$y1 + $width}] [expr {$x1 + $width}] [expr {$y2 - $width}]
    tap $diffusion $contact [expr {$x2 - $width}] [expr {$y1 + $width}] $x2 [expr {$y2 - $width}]
}

proc label_on {layer name x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}

proc draw {} {
    snap internal

    # unit pitch and the heights of its met2 tracks
    set unit_width 4.0
    set unit_height 9.6
    set vssa_y 0.33
    set slot_low 1.1
    set slot_high 6.7
    set vdda_y 7.5
    set vbp_y 8.3
    set gate_x 1.30
    set drain_x 3.61
    set trunk_pitch 2.4

    # unit cell: both channels from 0.65 um up
    # with one gate contact the generator centres its whole drawing, so each channel sits 0.18 um off the origin
    load unit_source
    device src 4 1.4 1 0 1.30 2.83
    device cas 8 0.5 0 1 3.20 4.47
    rect nwell 0 0 $unit_width $unit_height

    # mid: source drain to cascode source
    rect metal1 2.03 2.2 2.92 3.1

    # drain stub, the same on every unit
    rect metal1 3.45 0.65 3.77 8.65

    # gate stub up to the VBP and VDDA tracks
    rect metal1 1.14 4.855 1.46 8.75

    # source to VDDA: stub to the rail, via to the track
    rect metal1 0.15 0.65 0.47 8.97
    via1 0.31 $vdda_y

    # cascode gate to VSSA
    rect metal1 3.04 0.17 3.36 0.49
    via1 3.20 $vssa_y

    # well tap, its met1 the VDDA rail
    tap nsubdiff nsc 0 9.02 $unit_width 9.44

    rect metal2 0 [expr {$vssa_y - 0.16}] $unit_width [expr {$vssa_y + 0.16}]
    rect metal2 0 [expr {$vdda_y - 0.25}] $unit_width [expr {$vdda_y + 0.25}]

    # site plan
    set sites [open ../sites.txt]
    set owner [dict create]
    while {[gets $sites line] >= 0} {
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
        lassign $line row col who
        dict set owner $row $col $who
    }
    close $sites
    set side [dict size $owner]
    set array_width [expr {$side * $unit_width}]
    set array_height [expr {$side * $unit_height}]
    set centre [expr {$array_width / 2.0}]

    load current_array
    box values 0 0 0 0

    # reach of each cell's drain stubs along each row
    set spans [dict create]
    for {set row 0} {$row < $side} {incr row} {
        for {set col 0} {$col < $side} {incr col} {
            set who [dict get $owner $row $col]
            if {$who eq "dummy"} continue
            set x [expr {$col * $unit_width + $drain_x}]
            if {[dict exists $spans $who $row]} {
                lassign [dict get $spans $who $row] low high
                dict set spans $who $row [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $who $row [list $x $x]
            }
        }
    }

    # trunk places: the longest lines take the middle, the shortest the outer places and their extra length
    set axis [expr {$centre + $drain_x - $unit_width / 2.0}]
    set cell_count [dict size $spans]
    set places {}
    for {set index 0} {$index < $cell_count} {incr index} {
        lappend places [expr {$axis + ($index - ($cell_count - 1) / 2.0) * $trunk_pitch}]
    }
    set lengths {}
    dict for {cell rows} $spans {
        set length [expr {$unit_height * ($side - [lindex [lsort -integer [dict keys $rows]] 0])}]
        dict for {row span} $rows {
            set length [expr {$length + [lindex $span 1] - [lindex $span 0]}]
        }
        lappend lengths [list $cell $length]
    }
    set trunk_of [dict create]
    foreach entry [lsort -real -decreasing -index 1 $lengths] {
        set cell [lindex $entry 0]
        set best {}
        foreach place $places {
            set extra 0.0
            dict for {row span} [dict get $spans $cell] {
                lassign $span low high
                set extra [expr {$extra + max(0.0, $low - $place) + max(0.0, $place - $high)}]
            }
            set cost [list [format %.3f $extra] [format %.3f [expr {abs($place - $axis)}]] $place]
            if {$best eq "" || [lindex $cost 0] < [lindex $best 0]
                || ([lindex $cost 0] == [lindex $best 0] && [lindex $cost 1] < [lindex $best 1])} {
                set best $cost
            }
        }
        dict set trunk_of $cell [lindex $best 2]
        set places [lsearch -all -inline -not -exact $places [lindex $best 2]]
    }

    # track heights: each row's tracks spread over the slot range, short and long segments alternating
    set track_y [dict create]
    for {set row 0} {$row < $side} {incr row} {
        set widths {}
        dict for {cell rows} $spans {
            if {![dict exists $rows $row]} continue
            lassign [dict get $rows $row] low high
            set trunk [dict get $trunk_of $cell]
            lappend widths [list $cell [expr {max($high, $trunk) - min($low, $trunk)}]]
        }
        set count [llength $widths]
        if {$count == 0} continue
        set pitch [expr {$count > 1 ? ($slot_high - $slot_low) / ($count - 1) : 0.0}]
        if {$count > 1 && $pitch < 0.79} {error "row $row has $count cells, too many for its tracks"}
        set sorted [lsort -real -index 1 $widths]
        set order {}
        while {[llength $sorted]} {
            lappend order [lindex $sorted 0 0]
            set sorted [lrange $sorted 1 end]
            if {[llength $sorted]} {
                lappend order [lindex $sorted end 0]
                set sorted [lrange $sorted 0 end-1]
            }
        }
        foreach cell $order {
            set y [expr {$slot_low + [lsearch $order $cell] * $pitch}]
            dict set track_y $row $cell [expr {round($y * 100) / 100.0}]
        }
    }

    # units, gate and drain vias
    for {set row 0} {$row < $side} {incr row} {
        set base [expr {($side - 1 - $row) * $unit_height}]
        for {set col 0} {$col < $side} {incr col} {
            set left [expr {$col * $unit_width}]
            box values [um $left] [um $base] [um $left] [um $base]
            getcell unit_source child 0 0 parent [um $left] [um $base]
            identify [format "xu_r%02d_c%02d" $row $col]
            set who [dict get $owner $row $col]
            if {$who eq "dummy"} {
                via1 [expr {$left + $gate_x}] [expr {$base + $vdda_y}]
                via1 [expr {$left + $drain_x}] [expr {$base + $vdda_y}]
            } else {
                via1 [expr {$left + $gate_x}] [expr {$base + $vbp_y}]
                via1 [expr {$left + $drain_x}] [expr {$base + [dict get $track_y $row $who]}]
            }
        }
    }

    # cell lines: a met2 segment along each row, a met3 trunk down to the bottom edge
    set bottom -6.5
    dict for {cell rows} $spans {
        set trunk [dict get $trunk_of $cell]
        set top $bottom
        dict for {row span} $rows {
            set y [expr {($side - 1 - $row) * $unit_height + [dict get $track_y $row $cell]}]
            set low [expr {min([lindex $span 0], $trunk) - 0.3}]
            set high [expr {max([lindex $span 1], $trunk) + 0.3}]
            rect metal2 $low [expr {$y - 0.16}] $high [expr {$y + 0.16}]
            via2 $trunk $y
            set top [expr {max($top, $y)}]
        }
        rect metal3 [expr {$trunk - 0.18}] $bottom [expr {$trunk + 0.18}] [expr {$top + 0.2}]
        label_on metal3 CELL$cell [expr {$trunk - 0.18}] $bottom [expr {$trunk + 0.18}] [expr {$bottom + 0.5}]
    }

    # rails and tracks out to the spines and rings, on both sides
    foreach {edge outward} [list 0 -1 $array_width 1] {
        for {set row 0} {$row < $side} {incr row} {
            set base [expr {($side - 1 - $row) * $unit_height}]
            set vdda_at [expr {$edge + $outward * 2.75}]
            rect metal1 $edge [expr {$base + 8.92}] [expr {$edge + $outward * 2.5}] [expr {$base + 9.54}]
            rect metal2 $edge [expr {$base + $vdda_y - 0.25}] [expr {$edge + $outward * 3.0}] [expr {$base + $vdda_y + 0.25}]
            via1 $vdda_at [expr {$base + $vdda_y}]
            via2 $vdda_at [expr {$base + $vdda_y}]
            rect metal2 $edge [expr {$base + $vssa_y - 0.16}] [expr {$edge + $outward * 5.95}] [expr {$base + $vssa_y + 0.16}]
            via1 [expr {$edge + $outward * 5.65}] [expr {$base + $vssa_y}]
            if {$row > 0 && $row < $side - 1} {
                rect metal2 $edge [expr {$base + $vbp_y - 0.16}] [expr {$edge + $outward * 1.5}] [expr {$base + $vbp_y + 0.16}]
                via2 [expr {$edge + $outward * 1.0}] [expr {$base + $vbp_y}]
            }
        }
    }

    # VBP tracks across the rows of units, fed from a spine on each side
    for {set row 1} {$row < $side - 1} {incr row} {
        set base [expr {($side - 1 - $row) * $unit_height}]
        rect metal2 0 [expr {$base + $vbp_y - 0.16}] $array_width [expr {$base + $vbp_y + 0.16}]
    }
    set spine_bottom [expr {$unit_height + $vbp_y - 0.5}]
    foreach x [list -1.0 [expr {$array_width + 1.0}]] {
        rect metal3 [expr {$x - 0.5}] $spine_bottom [expr {$x + 0.5}] [expr {$array_height + 1.5}]
        via3 $x [expr {$array_height + 1.0}]
        rect metal4 [expr {$x - 0.5}] [expr {$array_height + 0.6}] [expr {$x + 0.5}] [expr {$array_height + 7.5}]
    }
    rect metal4 -1.5 [expr {$array_height + 6.5}] [expr {$array_width + 1.5}] [expr {$array_height + 7.5}]
    label_on metal4 VBP [expr {$centre - 1.0}] [expr {$array_height + 6.5}] [expr {$centre + 1.0}] [expr {$array_height + 7.5}]

    # n-well, n-tap ring and VDDA
    rect nwell -3.3 -3.3 [expr {$array_width + 3.3}] [expr {$array_height + 3.3}]
    ring nsubdiff nsc -3.0 -3.0 [expr {$array_width + 3.0}] [expr {$array_height + 3.0}] 0.5
    foreach x [list -5.2 [expr {$array_width + 2.2}]] {
        rect metal3 $x -3.1 [expr {$x + 3.0}] [expr {$array_height + 5.2}]
        rect metal4 $x -3.1 [expr {$x + 3.0}] [expr {$array_height + 5.2}]
        for {set y -2.5} {$y < $array_height + 5.0} {set y [expr {$y + 1.2}]} {
            via3 [expr {$x + 0.75}] $y
            via3 [expr {$x + 2.25}] $y
        }
    }
    rect metal3 -5.2 [expr {$array_height + 2.2}] [expr {$array_width + 5.2}] [expr {$array_height + 5.2}]
    rect metal2 -3.05 [expr {$array_height + 2.45}] [expr {$array_width + 3.05}] [expr {$array_height + 3.05}]
    for {set x -2.75} {$x < $array_width + 3.0} {set x [expr {$x + 2.0}]} {
        via1 $x [expr {$array_height + 2.75}]
        via2 $x [expr {$array_height + 2.75}]
    }
    label_on metal3 VDDA [expr {$centre - 1.0}] [expr {$array_height + 2.2}] [expr {$centre + 1.0}] [expr {$array_height + 5.2}]

    # substrate tap ring on VSSA
    ring psubdiff psc -5.9 -5.9 [expr {$array_width + 5.9}] [expr {$array_height + 5.9}] 0.5
    label_on metal1 VSSA 1.0 -6.0 3.0 -5.3

    select top cell
    cellname delete (UNNAMED)
    writeall force
    gds write current_array
}

if {[catch draw message]} {
    puts stderr "current_array.tcl: $message"
    exit 1
}
quit -noprompt
