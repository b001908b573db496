# run by make layout in build/layout/bias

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
    square metal2 $x $y 0.32
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square via2 $x $y 0.28
    square metal3 $x $y 0.4
}

proc via3 {x y} {
    square metal3 $x $y 0.4
    square via3 $x $y 0.32
    square metal4 $x $y 0.4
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

proc place {master name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $master child 0 0 parent [um $x] [um $y]
    identify $name
}

proc generate {model name params} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    set master [instance list celldef $name]
    select cell $name
    delete
    return $master
}

# routing record: pins wait for a met3 column each, which runs to the net's met4 track in the channel
set pins {}
set columns {}
set pitch 0.8
set auto_pins 1
set rows_end 0.0

proc pin {net layer ranges ys} {
    lappend ::pins [list $net $layer $ranges $ys]
}

# one device from the kit's generator, centred at x, y, gate contacts on both ends
# even diffusion strips rise in met2 to a bar above the device, odd strips drop to a bar below,
# and the upper gate contacts are joined by a met1 bar that runs on past both ends
proc mos {name model width length fingers x y top gate bottom {extent 2.4}} {
    global row
    set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
    set params [sky130::${model}_defaults]
    dict set params w $width
    dict set params l $length
    dict set params nf $fingers
    dict set params guard 0
    dict set params topc 1
    dict set params botc 1
    place [generate $model $name $params] $name $x $y

    set staggered [expr {$length < 0.3 && $fingers > 1}]
    set step [expr {$length + ($staggered ? 0.33 : 0.29)}]
    set half [expr {$width / 2.0}]
    set left [expr {$x - $fingers * $step / 2.0 - 0.145}]
    set right [expr {$x + $fingers * $step / 2.0 + 0.145}]
    set low [expr {$left - $extent}]
    set high [expr {$right + $extent}]
    set top_y [expr {$y + $half + 0.9}]
    set bottom_y [expr {$y - $half - 0.9}]
    set gate_y [expr {$y + $half + ($kind eq "n" ? 0.275 : 0.32)}]

    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x + ($strip - $fingers / 2.0) * $step}]
        rect metal1 [expr {$sx - 0.13}] [expr {$y - 0.16}] [expr {$sx + 0.13}] [expr {$y + 0.16}]
        square via1 $sx $y 0.26
        set end [expr {$strip % 2 ? $bottom_y : $top_y}]
        rect metal2 [expr {$sx - 0.13}] [expr {min($y - 0.16, $end)}] [expr {$sx + 0.13}] [expr {max($y + 0.16, $end)}]
    }
    rect metal2 $low [expr {$top_y - 0.2}] $high [expr {$top_y + 0.2}]
    rect metal2 $low [expr {$bottom_y - 0.2}] $high [expr {$bottom_y + 0.2}]
    rect metal1 $low [expr {$gate_y - 0.115}] $high [expr {$gate_y + 0.115}]

    # the lower gate contacts get a bar too, since one alone is under met1's minimum area; at L 0.15 the
    # generator staggers the contacts of neighbouring fingers, so there the lower bar is tied to the upper one
    set under [expr {2 * $y - $gate_y}]
    if {$staggered} {
        rect metal1 $low [expr {$under - 0.115}] $high [expr {$under + 0.115}]
        rect metal1 $low [expr {$under - 0.115}] [expr {$low + 0.23}] [expr {$gate_y + 0.115}]
    } else {
        rect metal1 $left [expr {$under - 0.115}] $right [expr {$under + 0.115}]
    }

    # pin places stay clear of the ties below
    set diode [expr {$gate eq $top || $gate eq $bottom}]
    set start [expr {$low + ($diode ? 0.9 : ($staggered ? 0.6 : 0.2))}]
    set finish [expr {$high - ($top eq $bottom ? 0.9 : 0.2)}]
    set gate_ranges [list [list $start [expr {$left - 0.45}]] [list [expr {$right + 0.45}] [expr {$high - 0.2}]]]
    set bar_range [list [list [expr {$low + ($diode ? 0.9 : 0.2)}] $finish]]

    # drain and source tied at the right end, clear of the gate pins
    if {$top eq $bottom} {
        set tie [expr {$high - 0.2}]
        rect metal2 [expr {$tie - 0.13}] $bottom_y [expr {$tie + 0.13}] $top_y
        set gate_ranges [list [lindex $gate_ranges 0] [list [expr {$right + 0.45}] [expr {$tie - 0.75}]]]
    }

    # diode connection on the left end
    if {$diode} {
        set tie [expr {$low + 0.3}]
        via1 $tie $gate_y
        set end [expr {$gate eq $top ? $top_y : $bottom_y}]
        rect metal2 [expr {$tie - 0.13}] [expr {min($gate_y, $end)}] [expr {$tie + 0.13}] [expr {max($gate_y, $end)}]
    }

    # supply side down to the row's substrate tap, or up to its well tap
    set tied {}
    if {$kind eq "n" && $bottom eq "VSSA"} {
        set drop [expr {$right + 0.6}]
        via1 $drop $bottom_y
        rect metal1 [expr {$drop - 0.16}] [dict get $row tap] [expr {$drop + 0.16}] $bottom_y
        lappend tied VSSA
    }
    if {$kind eq "p" && $top eq "VDDA"} {
        set rise [expr {$right + 0.6}]
        via1 $rise $top_y
        rect metal1 [expr {$rise - 0.16}] $top_y [expr {$rise + 0.16}] [dict get $row tap]
        lappend tied VDDA
    }

    dict lappend row devices [list $low $high [expr {$y - $half}] [expr {$y + $half}]]
    set geometry [dict create left $left right $right low $low high $high top $top_y bottom $bottom_y gate $gate_y]
    if {!$::auto_pins} {return $geometry}

    set nets [dict create]
    dict lappend nets $top [list m2 $bar_range $top_y]
    dict lappend nets $bottom [list m2 $bar_range $bottom_y]
    dict lappend nets $gate [list m1 $gate_ranges $gate_y]
    dict for {net entries} $nets {
        if {$net in $tied} continue
        if {$net eq $top && $top eq $bottom} {
            set entries [lrange $entries 0 0]
        }
        if {$net eq $gate && ($gate eq $top || $gate eq $bottom)} {
            set entries [lrange $entries 0 0]
        }
        foreach entry $entries {
            lassign $entry layer ranges at
            pin $net $layer $ranges [list $at]
        }
    }

    return $geometry
}

# a row of devices shares one centre line and one tap strip, below an nfet row and above a pfet row
proc row_begin {kind base tallest} {
    global row
    if {$kind eq "n"} {
        set tap [expr {$base + 0.5}]
        set centre [expr {$tap + 2.0 + $tallest / 2.0}]
        set top [expr {$centre + $tallest / 2.0 + 1.3}]
    } else {
        set centre [expr {$base + 1.5 + $tallest / 2.0}]
        set tap [expr {$centre + $tallest / 2.0 + 2.0}]
        set top [expr {$tap + 0.8}]
    }
    set row [dict create kind $kind tap $tap centre $centre top $top devices {}]
    return $centre
}

proc row_end {{reach {}}} {
    global row
    set low 1e9
    set high -1e9
    foreach device [dict get $row devices] {
        set low [expr {min($low, [lindex $device 0])}]
        set high [expr {max($high, [lindex $device 1])}]
    }
    set tap [dict get $row tap]
    if {[dict get $row kind] eq "n"} {
        tap psubdiff psc $low [expr {$tap - 0.21}] $high [expr {$tap + 0.21}]
        if {$reach eq ""} {set reach [list [list [expr {$low + 0.3}] [expr {$high - 0.3}]]]}
        pin VSSA m1 $reach [list $tap]
    } else {
        tap nsubdiff nsc $low [expr {$tap - 0.21}] $high [expr {$tap + 0.21}]
        rect nwell [expr {$low - 0.4}] [expr {[dict get $row centre] - 1.0 - ([dict get $row top] - 0.8 - 2.0 - [dict get $row centre])}] \
            [expr {$high + 0.4}] [expr {$tap + 0.6}]
        pin VDDA m1 [list [list [expr {$low + 0.3}] [expr {$high - 0.3}]]] [list $tap]
    }
    return [dict get $row top]
}

# devices of one row laid side by side from x, each entry: name model w l nf top gate bottom
proc row_of {x entries {gap 0.6}} {
    global row
    set centre [dict get $row centre]
    foreach entry $entries {
        lassign $entry name model width length fingers top gate bottom
        set step [expr {$length + ($length < 0.3 && $fingers > 1 ? 0.33 : 0.29)}]
        set span [expr {$fingers * $step + 0.29}]
        set x [expr {$x + 2.4 + $span / 2.0}]
        set x [expr {round($x * 20) / 20.0}]
        mos $name $model $width $length $fingers $x $centre $top $gate $bottom
        set x [expr {$x + $span / 2.0 + 2.4 + $gap}]
    }
    set ::rows_end [expr {max($::rows_end, $x)}]
    return $x
}

# a free column on the grid inside the ranges, clear of every column it would overlap
proc column_at {ranges low high} {
    global columns pitch
    set best {}
    foreach range $ranges {
        lassign $range from to
        for {set k [expr {int(ceil(($from - 0.4) / $pitch))}]} {0.4 + $k * $pitch <= $to} {incr k} {
            set free 1
            foreach column $columns {
                lassign $column index bottom top
                if {$index == $k && $bottom < $high + 0.6 && $top > $low - 0.6} {set free 0; break}
            }
            if {$free} {return $k}
        }
    }
    return {}
}

proc draw_unit {} {
    load bias_unit
    unit_device src 4 1.4 1 0 1.30 2.83
    unit_device cas 8 0.5 0 1 3.20 4.47
    rect nwell 0 0 4.0 9.6
    rect metal1 2.03 2.2 2.92 3.1
    rect metal1 3.45 0.65 3.77 8.65
    rect metal1 1.14 4.855 1.46 8.75
    rect metal1 0.15 0.65 0.47 8.97
    rect metal1 3.04 0.17 3.36 0.49
    tap nsubdiff nsc 0 9.02 4.0 9.44
}

proc unit_device {name width length top bottom x y} {
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set params w $width
    dict set params l $length
    dict set params guard 0
    dict set params topc $top
    dict set params botc $bottom
    place [generate sky130_fd_pr__pfet_01v8 $name $params] $name $x $y
}

# diode of 64 units in the middle of a 10 by 10 block, the outer ring of units dummies on VDDA
proc draw_diode {dx dy} {
    set side 10
    for {set r 0} {$r < $side} {incr r} {
        set base [expr {$dy + $r * 9.6}]
        for {set c 0} {$c < $side} {incr c} {
            set left [expr {$dx + $c * 4.0}]
            place bias_unit [format "xd_r%d_c%d" $r $c] $left $base
            via1 [expr {$left + 0.31}] [expr {$base + 7.5}]
            if {$r > 0 && $r < $side - 1 && $c > 0 && $c < $side - 1} {
                via1 [expr {$left + 1.30}] [expr {$base + 8.3}]
                via1 [expr {$left + 3.61}] [expr {$base + 5.0}]
                via1 [expr {$left + 2.47}] [expr {$base + 2.65}]
                via1 [expr {$left + 3.20}] [expr {$base + 0.33}]
            } else {
                # every terminal of a dummy on VDDA, so extraction sees shorted devices
                via1 [expr {$left + 1.30}] [expr {$base + 7.5}]
                via1 [expr {$left + 2.47}] [expr {$base + 2.65}]
                via1 [expr {$left + 3.61}] [expr {$base + 2.65}]
                via1 [expr {$left + 3.20}] [expr {$base + 0.33}]
                rect metal2 [expr {$left + 2.31}] [expr {$base + 2.49}] [expr {$left + 3.77}] [expr {$base + 2.81}]
                rect metal2 [expr {$left + 2.31}] [expr {$base + 2.49}] [expr {$left + 2.63}] [expr {$base + 7.5}]
                rect metal2 [expr {$left + 3.04}] [expr {$base + 0.17}] [expr {$left + 3.36}] [expr {$base + 2.81}]
            }
        }

        # tracks of the active units
        set from [expr {$dx + 4.0}]
        set to [expr {$dx + 36.0}]
        if {$r > 0 && $r < $side - 1} {
            foreach offset {0.33 2.65 5.0 8.3} {
                rect metal2 $from [expr {$base + $offset - 0.16}] $to [expr {$base + $offset + 0.16}]
            }
            lappend vbp [expr {$base + 5.0}] [expr {$base + 8.3}]
            lappend mid [expr {$base + 2.65}]
            lappend vssa [expr {$base + 0.33}]
        }

        # VDDA track and tap rail out to the ring on both sides
        rect metal2 [expr {$dx - 3.0}] [expr {$base + 7.25}] [expr {$dx + 43.0}] [expr {$base + 7.75}]
        via1 [expr {$dx - 2.75}] [expr {$base + 7.5}]
        via1 [expr {$dx + 42.75}] [expr {$base + 7.5}]
        rect metal1 [expr {$dx - 2.5}] [expr {$base + 8.92}] $dx [expr {$base + 9.54}]
        rect metal1 [expr {$dx + 40.0}] [expr {$base + 8.92}] [expr {$dx + 42.5}] [expr {$base + 9.54}]
    }
    set active [list [list [expr {$dx + 4.4}] [expr {$dx + 35.6}]]]
    pin VBP m2 $active $vbp
    pin VBP m2 $active $vbp
    pin diode_mid m2 $active $mid
    pin VSSA m2 $active $vssa

    rect nwell [expr {$dx - 3.3}] [expr {$dy - 3.3}] [expr {$dx + 43.3}] [expr {$dy + 99.3}]
    ring nsubdiff nsc [expr {$dx - 3.0}] [expr {$dy - 3.0}] [expr {$dx + 43.0}] [expr {$dy + 99.0}] 0.5
    set ring_range [list [list [expr {$dx - 2.0}] [expr {$dx + 42.0}]]]
    pin VDDA m1 $ring_range [list [expr {$dy - 2.75}]]
    pin VDDA m1 $ring_range [list [expr {$dy - 2.75}]]
    pin VDDA m1 $ring_range [list [expr {$dy - 2.75}]]
}

# 135 um of res_high_po as five 27 um segments of the kit's generator, 0.83 um apart, joined in series at
# alternate ends by met1; the two free ends get a met1 pad out to the routing grid
proc draw_resistor {x y} {
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l 27
    dict set params nx 5
    dict set params guard 0
    place [generate sky130_fd_pr__res_high_po_0p35 xrdelay $params] xrdelay $x $y
    set end_y 14.5
    foreach {from to side} {0 1 1 1 2 -1 2 3 1 3 4 -1} {
        set ey [expr {$y + $side * $end_y}]
        rect metal1 [expr {$x + ($from - 2) * 0.83}] [expr {$ey - 0.5}] [expr {$x + ($to - 2) * 0.83}] [expr {$ey + 0.5}]
    }
    foreach {segment side net direction} {0 -1 wake_delay_r -1 4 1 wake_delay 1} {
        set ex [expr {$x + ($segment - 2) * 0.83}]
        set ey [expr {$y + $side * $end_y}]
        set outer [expr {$ex + $direction * 1.4}]
        rect metal1 $ex [expr {$ey - 0.16}] $outer [expr {$ey + 0.16}]
        pin $net m1 [list [list [expr {min($ex, $outer) + 0.5}] [expr {max($ex, $outer) - 0.1}]]] [list $ey]
    }
}

proc draw {} {
    global pins columns pitch
    snap internal
    draw_unit
    load bias
    box values 0 0 0 0

    # mirror row: the four sinks symmetric about the reference (S1 S2 R S3 S4), each stack a column of its
    # bottom device and its cascode split in two, with shorted dummies at both ends
    set stack_pitch 28.0
    set first 74.0
    set order {sink1 sink2 ref sink3 sink4}
    set stacks {}
    set index 0
    foreach who $order {
        lappend stacks $who [expr {$first + $index * $stack_pitch}]
        incr index
    }
    set last [expr {$first + 4 * $stack_pitch}]
    set dummies [list [expr {$first - 18.5}] [expr {$last + 18.5}]]
    set nfet sky130_fd_pr__nfet_01v8
    set lvt sky130_fd_pr__nfet_01v8_lvt

    set ::auto_pins 0
    set centre [row_begin n 0.5 8.0]
    foreach {who x} $stacks {
        set name [expr {$who eq "ref" ? "xmref" : "xm$who"}]
        set mid [expr {$who eq "ref" ? "ref_mid" : "${who}_mid"}]
        set device [mos $name $nfet 8 2.5 8 $x $centre $mid NG VSSA 1.5]
        dict set bottom_bar $who [dict get $device top]
        dict set span $who [list [dict get $device left] [dict get $device right]]
    }
    foreach x $dummies {
        mos xdummy_b[expr {$x < $first ? "l" : "r"}] $nfet 8 2.5 2 $x $centre VSSA VSSA VSSA 1.5
    }
    set dummy_reach [list [list [expr {[lindex $dummies 0] - 4.0}] [expr {[lindex $dummies 0] + 2.0}]]]
    set row_b [row_end $dummy_reach]
    set b_gate [expr {$centre + 4.275}]

    set centre [row_begin n $row_b 8.0]
    foreach {who x} $stacks {
        set name [expr {$who eq "ref" ? "xmref_cas" : "xm[string map {sink sink_cas} $who]"}]
        set mid [expr {$who eq "ref" ? "ref_mid" : "${who}_mid"}]
        set drain [expr {$who eq "ref" ? "NG" : "VBP"}]
        set device [mos ${name}a $lvt 8 0.35 34 $x $centre $drain NG $mid 1.5]
        dict set cas_a $who [dict get $device top]
        dict set cas_a_low $who [dict get $device bottom]
        dict set cas_a_high $who [dict get $device high]
        dict set cas_a_lowx $who [dict get $device low]
        dict set cas_a_span $who [list [dict get $device low] [dict get $device high]]
    }
    foreach x $dummies {
        mos xdummy_c1[expr {$x < $first ? "l" : "r"}] $lvt 8 0.35 4 $x $centre VSSA VSSA VSSA 1.5
    }
    set row_c1 [row_end $dummy_reach]
    set c1_gate [expr {$centre + 4.275}]

    set centre [row_begin n $row_c1 8.0]
    foreach {who x} $stacks {
        set name [expr {$who eq "ref" ? "xmref_cas" : "xm[string map {sink sink_cas} $who]"}]
        set mid [expr {$who eq "ref" ? "ref_mid" : "${who}_mid"}]
        set drain [expr {$who eq "ref" ? "NG" : "VBP"}]
        set device [mos ${name}b $lvt 8 0.35 33 $x $centre $mid NG $drain 1.5]
        dict set cas_b $who [dict get $device top]

        # both halves of the cascode drain joined at the right end
        set tie [expr {[dict get $cas_a_high $who] - 0.5}]
        rect metal2 [expr {$tie - 0.13}] [dict get $cas_a $who] [expr {$tie + 0.13}] [dict get $device bottom]
    }
    foreach x $dummies {
        mos xdummy_c2[expr {$x < $first ? "l" : "r"}] $lvt 8 0.35 4 $x $centre VSSA VSSA VSSA 1.5
    }
    set row_c2 [row_end $dummy_reach]
    set ::rows_end [expr {[lindex $dummies 1] + 6.0}]
    set c2_gate [expr {$centre + 4.275}]

    # one gate line a row through the five stacks
    set line_from [expr {$first - 12.0}]
    set line_to [expr {$last + 12.0}]
    foreach y [list $b_gate $c1_gate $c2_gate] {
        rect metal1 $line_from [expr {$y - 0.115}] $line_to [expr {$y + 0.115}]
    }

    # node mid of each stack in its own column, the VBP drains of S1 with S2 and S3 with S4 joined on met2
    foreach {who x} $stacks {
        set mid [expr {$who eq "ref" ? "ref_mid" : "${who}_mid"}]
        lassign [dict get $span $who] left right
        pin $mid m2 [list [list [expr {$left + 1.0}] [expr {$right - 1.0}]]] \
            [list [dict get $bottom_bar $who] [dict get $cas_a_low $who] [dict get $cas_b $who]]
    }
    foreach {one two} {sink1 sink2 sink3 sink4} {
        set y [dict get $cas_a $one]
        set from [expr {[dict get $cas_a_high $one] - 1.0}]
        set to [expr {[dict get $cas_a_lowx $two] + 1.0}]
        rect metal2 $from [expr {$y - 0.2}] $to [expr {$y + 0.2}]
        pin VBP m2 [list [list [expr {[dict get $cas_a_lowx $one] + 0.2}] [expr {[dict get $cas_a_high $two] - 0.2}]]] [list $y]
    }
    lassign [dict get $cas_a_span ref] from to
    pin NG m2 [list [list [expr {$from + 0.2}] [expr {$to - 0.2}]]] [list [dict get $cas_a ref]]

    # gate lines, reached in the gaps between stacks
    set halves [list $b_gate 11.305 $c1_gate 11.025 $c2_gate 10.705]
    foreach {y half} $halves {
        set gaps {}
        foreach index {0 1 2 3} {
            set x [expr {$first + $index * $stack_pitch}]
            lappend gaps [list [expr {$x + $half + 0.45}] [expr {$x + $stack_pitch - $half - 0.45}]]
        }
        pin NG m1 $gaps [list $y]
    }

    # replica stack over the reference, the lift sense copy beside it
    set ref_x [expr {$first + 2 * $stack_pitch}]
    set ::auto_pins 1
    set centre [row_begin n $row_c2 8.0]
    row_of [expr {$ref_x - 21.2}] [list \
        [list xmlift $lvt 8 0.35 5 lift_top LIFT NG] \
        [list xmlift_shift $lvt 8 0.35 5 shift_top LIFT ng_replica] \
        [list xmng_replica $nfet 7.5 0.75 4 ng_replica ng_replica VSSA] \
        [list xmlift_sense $nfet 7.5 0.75 4 lift_sense ng_replica VSSA] \
        [list xmlift_sense_cas $lvt 8 0.35 5 LIFT LIFT lift_sense]]
    set lower_top [row_end]

    # channel: one met4 track a net, the supplies wide
    set tracks {
        VSSA 2.0 NG 0.4 VBP 1.0 ref_mid 0 sink1_mid 0 sink2_mid 0 sink3_mid 0 sink4_mid 0
        ng_replica 0.4 LIFT 0.4 lift_top 0.4 shift_top 0.4 lift_sense 0.4 IREF 0.4
        copy_in 0.4 copy_p 0.4 clamp_p 0.4 clamp_n 0.4 clamp_ref_top 0.4 sense_mid 0.4
        WAKE 0.4 WAKE_B 0.4 PD 0.4 PDB 0.4 NG_DONE 0.4 DONE_LATE 0.4 late1 0.4 edge1 0.4 edge2 0.4
        wake_delay 0.4 wake_delay_r 0.4 wake_mid 0.4 diode_mid 0 VDDA 2.0
    }
    set y [expr {$lower_top + 1.0}]
    set previous 0.0
    foreach {net width} $tracks {
        if {$width == 0} {
            dict set track $net local
            continue
        }
        set y [expr {$y + $previous / 2.0 + 0.4 + $width / 2.0}]
        dict set track $net $y
        dict set track_width $net $width
        set previous $width
    }
    set channel_top [expr {$y + $previous / 2.0 + 1.5}]

    # diode block at the left, from the bottom edge up past the channel, whose tracks run over it;
    # above the channel, rows of the release path, the copies and the switches
    set diode_x 5.0
    set diode_y 4.0
    draw_diode $diode_x $diode_y
    set pfet sky130_fd_pr__pfet_01v8
    set rows_x [expr {$diode_x + 48.0}]

    set centre [row_begin n $channel_top 2.0]
    set x [row_of $rows_x [list \
        [list xmgate_off $nfet 1 0.15 1 NG PD VSSA] \
        [list xminv_n $nfet 0.5 0.15 1 PDB PD VSSA] \
        [list xmdelay_dn $nfet 1 0.15 1 wake_delay_r PDB VSSA] \
        [list xmedge1_n $nfet 0.5 0.15 1 edge1 wake_delay VSSA] \
        [list xmedge2_n $nfet 0.5 0.15 1 edge2 edge1 VSSA] \
        [list xmdone_n $nfet 2 0.15 1 NG_DONE edge2 VSSA] \
        [list xmlate1_n $nfet 0.5 0.15 1 late1 NG_DONE VSSA] \
        [list xmlate2_n $nfet 0.5 0.15 1 DONE_LATE late1 VSSA] \
        [list xmwake_n1 $nfet 0.5 0.15 1 WAKE PD VSSA] \
        [list xmwake_n2 $nfet 0.5 0.15 1 WAKE DONE_LATE VSSA] \
        [list xmwake_b_n $nfet 0.5 0.15 1 WAKE_B WAKE VSSA] \
        [list xmcopy_in_off $nfet 0.5 0.15 1 copy_in WAKE_B VSSA] \
        [list xmlift_off $nfet 1 0.15 1 LIFT PD VSSA] \
        [list xmclamp_on $nfet 2 0.15 1 clamp_p WAKE clamp_ref_top] \
        [list xmclamp_n $nfet 2 0.15 1 clamp_n clamp_n VSSA] \
        [list xmclamp_n_off $nfet 0.5 0.15 1 clamp_n WAKE_B VSSA]] 2.0]
    set row_n1 [row_end]

    set centre [row_begin p [expr {$row_n1 + 1.0}] 4.0]
    row_of $rows_x [list \
        [list xmvbp_off $pfet 4 0.15 1 VDDA PDB VBP] \
        [list xminv_p $pfet 1 0.15 1 VDDA PD PDB] \
        [list xmdelay_up $pfet 2 0.15 1 VDDA PDB wake_delay] \
        [list xmedge1_p $pfet 1 0.15 1 VDDA wake_delay edge1] \
        [list xmedge2_p $pfet 1 0.15 1 VDDA edge1 edge2] \
        [list xmdone_p $pfet 4 0.15 1 VDDA edge2 NG_DONE] \
        [list xmlate1_p $pfet 1 0.15 1 VDDA NG_DONE late1] \
        [list xmlate2_p $pfet 1 0.15 1 VDDA late1 DONE_LATE] \
        [list xmwake_p1 $pfet 2 0.15 1 VDDA PD wake_mid] \
        [list xmwake_p2 $pfet 2 0.15 1 wake_mid DONE_LATE WAKE] \
        [list xmwake_b_p $pfet 1 0.15 1 VDDA WAKE WAKE_B] \
        [list xmcopy_p_off $pfet 0.5 0.15 1 VDDA WAKE copy_p] \
        [list xmclamp_p_off $pfet 0.5 0.15 1 VDDA WAKE clamp_p] \
        [list xmclamp_p $pfet 1 0.5 1 VDDA clamp_p clamp_p] \
        [list xmsense $pfet 4 1.4 7 VDDA VBP sense_mid]] 2.0
    set row_p1 [row_end]

    set centre [row_begin n [expr {$row_p1 + 1.0}] 8.5]
    set n2_end [row_of $rows_x [list \
        [list xmref_off $nfet 8 0.15 4 IREF NG_DONE NG] \
        [list xmcopy_on $nfet 8 0.15 4 IREF WAKE copy_in] \
        [list xmcopy_in $nfet 8.5 0.75 4 copy_in copy_in VSSA] \
        [list xmcopy $nfet 8.5 0.75 4 copy_p copy_in VSSA] \
        [list xmclamp_ref $nfet 8.5 0.75 1 clamp_ref_top copy_in VSSA] \
        [list xmpull $nfet 5 0.15 1 VBP clamp_n VSSA] \
        [list xmdelay_cap $nfet 7 7 1 VSSA wake_delay VSSA]] 1.2]
    set row_n2 [row_end]

    set centre [row_begin p [expr {$row_n2 + 1.0}] 8.0]
    set region_end [row_of $rows_x [list \
        [list xmcopy_p $pfet 8 0.5 5 VDDA copy_p copy_p] \
        [list xmlift_src $pfet 8 0.5 5 VDDA copy_p LIFT] \
        [list xmlift_on $pfet 8 0.15 5 VDDA WAKE_B lift_top] \
        [list xmshift_on $pfet 8 0.15 5 VDDA WAKE_B shift_top] \
        [list xmsense_cas $pfet 8 0.5 7 sense_mid VSSA clamp_p] \
        [list xmclamp_mirror $pfet 8 0.5 1 VDDA clamp_p clamp_n]] 1.2]
    set row_p2 [row_end]

    draw_resistor [expr {max($region_end, $n2_end) + 4.0}] [expr {$row_p1 + 17.0}]

    # columns, pins with the fewest places first
    set order {}
    foreach entry $pins {
        lassign $entry net layer ranges ys
        set room 0.0
        foreach range $ranges {set room [expr {$room + [lindex $range 1] - [lindex $range 0]}]}
        lappend order [list $room $entry]
    }
    set bus [dict create]
    foreach item [lsort -real -index 0 $order] {
        lassign [lindex $item 1] net layer ranges ys
        set ys [lsort -real $ys]
        if {[dict get $track $net] eq "local"} {
            set low [lindex $ys 0]
            set high [lindex $ys end]
        } else {
            set low [expr {min([lindex $ys 0], [dict get $track $net])}]
            set high [expr {max([lindex $ys end], [dict get $track $net])}]
        }
        set k [column_at $ranges $low $high]
        if {$k eq ""} {error "no column for $net at $ys in $ranges"}
        lappend columns [list $k $low $high]
        set x [expr {0.4 + $k * $pitch}]
        rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        # the four sink stacks are alike, so the match cannot name their mid nodes; labels keep the names
        if {[string match sink?_mid $net]} {
            box values [um [expr {$x - 0.2}]] [um $low] [um [expr {$x + 0.2}]] [um [expr {$low + 0.4}]]
            label $net center metal3
        }
        foreach y $ys {
            if {$layer eq "m1"} {via1 $x $y}
            via2 $x $y
        }
        if {[dict get $track $net] ne "local"} {
            via3 $x [dict get $track $net]
            dict lappend bus $net $x
        }
    }

    # met4 tracks, each from its first column to its last, the five pins at the right edge
    set right_edge 0.0
    foreach {net width} $tracks {
        if {[dict exists $bus $net]} {
            set right_edge [expr {max($right_edge, [tcl::mathfunc::max {*}[dict get $bus $net]])}]
        }
    }
    set right_edge [expr {max($right_edge + 3.0, $::rows_end)}]
    dict for {net xs} $bus {
        set y [dict get $track $net]
        set half [expr {max(0.2, [dict get $track_width $net] / 2.0)}]
        set from [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set to [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$net in {IREF PD VBP VDDA VSSA}} {
            set to $right_edge
            label_on metal4 $net [expr {$to - 1.5}] [expr {$y - $half}] $to [expr {$y + $half}]
        }
        rect metal4 $from [expr {$y - $half}] $to [expr {$y + $half}]
    }

    select top cell
    cellname delete (UNNAMED)
    writeall force
    gds write bias
}

if {[catch draw message]} {
    puts stderr "bias.tcl: $message"
    exit 1
}
quit -noprompt
