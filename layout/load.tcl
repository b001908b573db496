# run by make layout in build/layout/load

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

proc via1 {x y} {
    square metal1 $x $y 0.32
    square via1 $x $y 0.26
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

# x span of a segment's end pad
proc pad {segment} {
    set left [expr {1.7 + $segment * 6.21}]
    return [list [expr {$left + 0.02}] [expr {$left + 5.71}]]
}

proc draw {} {
    snap internal

    # six equal segments from the kit's generator, 6.21 um apart: dummy, Rp1, Rn1, Rn2, Rp2, dummy
    # each load is two segments in series, joined at their lower ends
    set segments 6
    set pitch 6.21
    set width 5.73
    set length 0.92
    set height [expr {$length - 0.16 + 2 * 2.16}]
    set pad_low 0.06
    set pad_high 2.105
    set origin_x 1.7
    set origin_y 1.7

    load load_scratch
    set params [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
    dict set params l $length
    dict set params nx $segments
    dict set params guard 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 segments {*}$params
    set master [instance list celldef segments]
    select cell segments
    delete
    cellname rename $master load_segments

    load load
    # the generator draws about its centre
    set right [expr {$origin_x + ($segments - 1) * $pitch + $width}]
    set top [expr {$origin_y + $height}]
    set centre_x [expr {($origin_x + $right) / 2.0}]
    set centre_y [expr {($origin_y + $top) / 2.0}]
    box values [um $centre_x] [um $centre_y] [um $centre_x] [um $centre_y]
    getcell load_segments child 0 0 parent [um $centre_x] [um $centre_y]
    identify xsegments

    set top_low [expr {$top - $pad_high}]
    set top_high [expr {$top - $pad_low}]

    # substrate ring on VSSA, 1.1 um clear of the poly
    set ring_low 0.1
    set ring_x [expr {$right + 1.6}]
    set ring_y [expr {$top + 1.6}]
    ring psubdiff psc $ring_low $ring_low $ring_x $ring_y 0.5

    set bottom_low [expr {$origin_y + $pad_low}]
    set bottom_high [expr {$origin_y + $pad_high}]

    # lower ends: dummies out to the ring, Rn1 to Rn2 side by side, Rp1 to Rp2 on met2 over them
    rect metal1 0 $bottom_low [lindex [pad 0] 1] $bottom_high
    rect metal1 [lindex [pad 5] 0] $bottom_low [expr {$ring_x + 0.1}] $bottom_high
    rect metal1 [lindex [pad 2] 0] $bottom_low [lindex [pad 3] 1] $bottom_high

    # Magic makes no via1 over the generator's contacts, so the strap runs just below the pads
    set strap_y [expr {$origin_y - 0.5}]
    rect metal2 [expr {[lindex [pad 1] 0] + 0.3}] [expr {$strap_y - 0.3}] [expr {[lindex [pad 4] 1] - 0.3}] [expr {$strap_y + 0.3}]
    foreach segment {1 4} {
        lassign [pad $segment] x1 x2
        rect metal1 $x1 [expr {$strap_y - 0.3}] $x2 $bottom_low
        for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.5} {set x [expr {$x + 0.6}]} {
            via1 $x $strap_y
        }
    }

    # upper ends: Rp1 is OUTP and Rn1 is OUTN; the dummy, Rn2 and Rp2 go to the ring
    rect metal1 0 $top_low [lindex [pad 0] 1] $top_high
    rect metal1 [lindex [pad 3] 0] $top_low [expr {$ring_x + 0.1}] $top_high

    set middle [expr {($origin_x + $right) / 2.0}]
    label_on metal1 OUTP [lindex [pad 1] 0] $top_low [lindex [pad 1] 1] $top_high
    label_on metal1 OUTN [lindex [pad 2] 0] $top_low [lindex [pad 2] 1] $top_high
    label_on metal1 VSSA [expr {$middle - 1.0}] 0.0 [expr {$middle + 1.0}] 0.7

    select top cell
    cellname delete (UNNAMED)
    cellname delete load_scratch
    writeall force
    gds write load
}

if {[catch draw message]} {
    puts stderr "load.tcl: $message"
    exit 1
}
quit -noprompt
