# run by make layout in build/layout/switch_row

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
proc via2 {x y} {square via2 $x $y 0.28}
proc via3 {x y} {square via3 $x $y 0.32}

proc stack {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    via2 $x $y
}

# tap strip: diffusion, contacts every 1 um, li and met1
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

proc label_on {layer name x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}

# one column of 1 um fingers, gate contacts on the left; turned by 270 degrees
# the generator centres its drawing with one gate contact, so the channel sits 0.18 um right of the origin
proc column_device {device fingers} {
    set name switch_row_${device}_$fingers
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w 1
    dict set params l 0.35
    dict set params nf $fingers
    dict set params guard 0
    dict set params topc 1
    dict set params botc 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    set master [instance list celldef $name]
    select cell $name
    delete
    cellname rename $master $name
    return $name
}

proc draw {} {
    snap internal

    # slot plan, in the order of the array's cell-line pins
    set order {1 2 13 11 10 9 17 12 6 16 5 18 14 8 4 7 15 3 0}
    set slot_width 7.2
    set slots [llength $order]
    set row_width [expr {$slots * $slot_width}]
    set centre [expr {$row_width / 2.0}]
    set finger_pitch 0.64

    # x in a slot: channel centre, gate lines, column lines, riser
    set channel_x 3.85
    set pad_x [expr {$channel_x - 0.82}]
    set gp_x 2.4
    set gn_x 4.8
    set gn_column_x 1.8
    set cs_x [expr {$channel_x - 0.25}]
    set near_x [expr {$channel_x + 0.33}]
    set far_x [expr {$channel_x + 2.35}]
    set riser_x $cs_x

    # heights: buses, lower VSSA rung, first contact
    set outp_bus {1.2 1.8}
    set outn_bus {3.8 4.4}
    set rung_low {5.4 5.82}
    set first_contact 7.485

    set units [dict create 0 1 1 2 2 4 3 8]
    # nfet dummy fingers on each of gp and gn of a binary cell, sized so that its driver's falling output
    # keeps pace with a unary driver's (spice/switch_row.spice)
    set dummy_fingers [dict create 0 5 1 4 2 5 3 3]
    set masters [dict create]
    foreach cell $order {
        set fingers [expr {2 * ([dict exists $units $cell] ? [dict get $units $cell] : 16)}]
        set parts [list pfet_01v8_lvt $fingers]
        if {[dict exists $dummy_fingers $cell]} {lappend parts nfet_01v8 [expr {2 * [dict get $dummy_fingers $cell]}]}
        foreach {device count} $parts {
            if {![dict exists $masters $device$count]} {
                load switch_row_scratch
                dict set masters $device$count [column_device $device $count]
            }
        }
    }

    # the dummy column starts 1.8 um above the pair's last contact: its diffusion then clears the pair's
    # well, which ends 1.245 um above that contact, by 0.41 um
    set dummy_gap 1.8
    set tap_gap 0.645

    load switch_row
    box values 0 0 0 0

    set tallest 0.0
    set tap_ys {}
    set cs_low [dict create]
    set ntap_y [dict create]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set cell [lindex $order $slot]
        set left [expr {$slot * $slot_width}]
        set fingers [expr {2 * ([dict exists $units $cell] ? [dict get $units $cell] : 16)}]
        set dummies [expr {[dict exists $dummy_fingers $cell] ? 2 * [dict get $dummy_fingers $cell] : 0}]
        set pair_first $first_contact
        set last [expr {$pair_first + $fingers * $finger_pitch}]
        set dummy_first [expr {$last + $dummy_gap}]
        set x [expr {$left + $channel_x - 0.18}]
        set parts [list xpair pfet_01v8_lvt $pair_first $fingers]
        if {$dummies > 0} {lappend parts xdummy nfet_01v8 $dummy_first $dummies}
        foreach {part device part_first count} $parts {
            set centre_y [expr {$part_first + $count / 2 * $finger_pitch}]
            box values [um $x] [um $centre_y] [um $x] [um $centre_y]
            getcell [dict get $masters $device$count] 270 child 0 0 parent [um $x] [um $centre_y]
            identify [format "%s_s%02d" $part $slot]

            # flattened, so the well can be cut back to the diffusion: the generator's well also covers the
            # gate contacts, and every square micron of well adds to the cell line
            select cell [format "%s_s%02d" $part $slot]
            flatten -doinplace [format "%s_s%02d" $part $slot]
            select clear
        }

        # drains alternate OUTP and OUTN between sources; the end drains and the nearer drain line swap
        # side from slot to slot, so both outputs carry the same drain area and wiring over the row
        set first [expr {$slot % 2 ? "outn" : "outp"}]
        set second [expr {$slot % 2 ? "outp" : "outn"}]
        set line_x [dict create $first $near_x cs $cs_x $second $far_x]
        for {set k 0} {$k <= $fingers} {incr k} {
            set y [expr {$pair_first + $k * $finger_pitch}]
            if {$k % 2} {
                set net cs
            } elseif {$k % 4 == 0} {
                set net $first
            } else {
                set net $second
            }
            set to [expr {$left + [dict get $line_x $net]}]
            if {$to > $left + $channel_x + 0.5} {
                rect metal1 [expr {$left + $channel_x + 0.4}] [expr {$y - 0.115}] [expr {$to + 0.16}] [expr {$y + 0.115}]
            }
            if {$net eq "cs"} {stack $to $y} else {via1 $to $y}
        }

        # gates: met1 from each pad to its gate line on the left; GN crosses under GP to its pin near the bottom edge
        # every GP and GN line runs as far up as a unary slot's, which keeps the binary lines' wiring near the unary
        set top_gate [dict create $first [expr {$first_contact + 31.5 * $finger_pitch}] $second [expr {$first_contact + 30.5 * $finger_pitch}]]
        set gates {}
        for {set f 0} {$f < $fingers} {incr f} {
            lappend gates [expr {$pair_first + ($f + 0.5) * $finger_pitch}] [expr {(($f + 1) / 2) % 2 ? $second : $first}]
        }
        # the dummy's sources and drains run on met1 to the VSSA strip at the slot's right edge, its gates
        # go to GP and GN in the pairs' order
        if {$dummies > 0} {
            for {set d 0} {$d <= $dummies} {incr d} {
                set y [expr {$dummy_first + $d * $finger_pitch}]
                rect metal1 [expr {$left + $channel_x + 0.4}] [expr {$y - 0.115}] [expr {$left + $slot_width - 0.2}] [expr {$y + 0.115}]
            }
            for {set d 0} {$d < $dummies} {incr d} {
                lappend gates [expr {$dummy_first + ($d + 0.5) * $finger_pitch}] [expr {(($d + 1) / 2) % 2 ? $second : $first}]
            }
        }
        foreach {y side} $gates {
            set gate_x [expr {$left + ($side eq "outp" ? $gp_x : $gn_column_x)}]
            rect metal1 [expr {$gate_x - 0.16}] [expr {$y - 0.155}] [expr {$left + $pad_x + 0.115}] [expr {$y + 0.155}]
            via1 $gate_x $y
        }
        rect metal2 [expr {$left + $gp_x - 0.2}] 0 [expr {$left + $gp_x + 0.2}] [expr {[dict get $top_gate outp] + 0.2}]
        rect metal2 [expr {$left + $gn_column_x - 0.2}] 0.35 [expr {$left + $gn_column_x + 0.2}] [expr {[dict get $top_gate outn] + 0.2}]
        rect metal1 [expr {$left + $gn_column_x - 0.16}] 0.35 [expr {$left + $gn_x + 0.16}] 0.67
        via1 [expr {$left + $gn_column_x}] 0.51
        via1 [expr {$left + $gn_x}] 0.51
        rect metal2 [expr {$left + $gn_x - 0.2}] 0 [expr {$left + $gn_x + 0.2}] 0.67
        label_on metal2 GP$cell [expr {$left + $gp_x - 0.2}] 0 [expr {$left + $gp_x + 0.2}] 0.5
        label_on metal2 GN$cell [expr {$left + $gn_x - 0.2}] 0 [expr {$left + $gn_x + 0.2}] 0.5

        # n-taps below and above the column, tied to the sources; the upper one also feeds the riser
        set cs [expr {$left + [dict get $line_x cs]}]
        foreach tap_low [list [expr {$pair_first - $tap_gap - 0.42}] [expr {$last + $tap_gap}]] {
            set tap_high [expr {$tap_low + 0.42}]
            set tap_y [expr {($tap_low + $tap_high) / 2.0}]
            tap nsubdiff nsc [expr {$left + $channel_x - 0.5}] $tap_low [expr {$left + $channel_x + 0.5}] $tap_high
            stack $cs $tap_y
            lappend tap_ys $tap_y
        }
        dict set ntap_y $slot $tap_y
        set well_low [expr {$pair_first - $tap_gap - 0.6}]
        box values [um [expr {$left + $channel_x - 1.2}]] [um [expr {$well_low - 0.3}]] [um [expr {$left + $channel_x + 1.2}]] [um [expr {$tap_high + 0.5}]]
        erase nwell
        rect nwell [expr {$left + $channel_x - 0.68}] $well_low [expr {$left + $channel_x + 0.68}] [expr {$tap_high + 0.18}]
        set tallest [expr {max($tallest, $tap_high + 0.18)}]

        # column lines: sources on met3 from the lower tap up into the fan-out, drains down to their buses
        dict set cs_low $slot [expr {[lindex $tap_ys 0] - 0.2}]
        set tap_ys {}
        set outp [expr {$left + [dict get $line_x outp]}]
        set outn [expr {$left + [dict get $line_x outn]}]
        set outp_y [expr {([lindex $outp_bus 0] + [lindex $outp_bus 1]) / 2.0}]
        set outn_y [expr {([lindex $outn_bus 0] + [lindex $outn_bus 1]) / 2.0}]
        rect metal2 [expr {$outp - 0.15}] [expr {$outp_y - 0.25}] [expr {$outp + 0.15}] [expr {$last + 0.16}]
        rect metal2 [expr {$outn - 0.15}] [expr {$outn_y - 0.25}] [expr {$outn + 0.15}] [expr {$last + 0.16}]
        via2 $outp $outp_y
        via2 $outn $outn_y
    }

    # output buses, one width and one length, on met3
    rect metal3 0 [lindex $outp_bus 0] $row_width [lindex $outp_bus 1]
    rect metal3 0 [lindex $outn_bus 0] $row_width [lindex $outn_bus 1]

    # output pins at the centre, on met4 down to the bottom edge
    foreach {name x bus} [list OUTP [expr {$centre - 1.2}] $outp_bus OUTN [expr {$centre + 1.2}] $outn_bus] {
        set y [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
        via3 [expr {$x - 0.4}] $y
        via3 [expr {$x + 0.4}] $y
        rect metal4 [expr {$x - 0.8}] 0 [expr {$x + 0.8}] [lindex $bus 1]
        label_on metal4 $name [expr {$x - 0.8}] 0 [expr {$x + 0.8}] 0.8
    }

    # substrate ladder on VSSA: rungs below and above the wells, a strip at every slot edge
    set rung_high [list [expr {$tallest + 0.5}] [expr {$tallest + 0.92}]]
    tap psubdiff psc 0.1 [lindex $rung_low 0] [expr {$row_width - 0.1}] [lindex $rung_low 1]
    tap psubdiff psc 0.1 [lindex $rung_high 0] [expr {$row_width - 0.1}] [lindex $rung_high 1]
    for {set edge 0} {$edge <= $slots} {incr edge} {
        set x [expr {min(max($edge * $slot_width, 0.31), $row_width - 0.31)}]
        tap psubdiff psc [expr {$x - 0.21}] [lindex $rung_low 1] [expr {$x + 0.21}] [lindex $rung_high 0]
    }
    label_on metal1 VSSA 0 [expr {[lindex $rung_low 0] - 0.1}] 2.0 [expr {[lindex $rung_low 1] + 0.1}]

    # fan-out from the array's pins: outer cells turn on higher levels, so no line crosses another
    set level_pitch 1.2
    set level_base [expr {[lindex $rung_high 1] + 1.1}]
    set top [expr {$level_base + (($slots - 1) / 2 - 1) * $level_pitch + 1.0}]
    set middle [expr {($slots - 1) / 2}]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set cell [lindex $order $slot]
        set riser [expr {$slot * $slot_width + $riser_x}]
        set pin [expr {$centre + ($slot - $middle) * 2.4}]
        set level [expr {max(abs($slot - $middle) - 1, 0)}]
        set y [expr {$level_base + $level * $level_pitch}]
        rect metal3 [expr {$riser - 0.2}] [dict get $cs_low $slot] [expr {$riser + 0.2}] $y
        rect metal3 [expr {min($riser, $pin) - 0.2}] [expr {$y - 0.18}] [expr {max($riser, $pin) + 0.2}] [expr {$y + 0.18}]
        rect metal3 [expr {$pin - 0.18}] [expr {$y - 0.18}] [expr {$pin + 0.18}] $top
        label_on metal3 CELL$cell [expr {$pin - 0.18}] [expr {$top - 0.5}] [expr {$pin + 0.18}] $top
    }

    select top cell
    cellname delete (UNNAMED)
    cellname delete switch_row_scratch
    foreach master [dict values $masters] {cellname delete $master}
    writeall force
    gds write switch_row
}

if {[catch draw message]} {
    puts stderr "switch_row.tcl: $message"
    exit 1
}
quit -noprompt
