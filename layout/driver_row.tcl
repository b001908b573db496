# run by make layout in build/layout/driver_row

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

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc li {x1 y1 x2 y2} {wire locali 0.17 $x1 $y1 $x2 $y2}
proc m1 {x1 y1 x2 y2} {wire metal1 0.23 $x1 $y1 $x2 $y2}

proc mcon {x y} {
    square locali $x $y 0.17
    square mcon $x $y 0.17
    square metal1 $x $y 0.29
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

# li gate column or stub up to a met2 track
proc stack {x y} {
    mcon $x $y
    via1 $x $y
}

proc label_on {layer name x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}

# the diffusion stops short of the cell's sides, so the end cells' taps sit inside the well
proc rail {diffusion contact x1 x2 y} {
    rect $diffusion [expr {$x1 + 0.2}] [expr {$y - 0.21}] [expr {$x2 - 0.2}] [expr {$y + 0.21}]
    rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect metal1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    for {set x [expr {$x1 + 0.45}]} {$x < $x2 - 0.4} {set x [expr {$x + 0.5}]} {
        square $contact $x $y 0.17
        square mcon $x $y 0.17
    }
}

# band geometry: the rail below, the channel-side edges of both rows and the rail above
set band_list {
    clock   0 1.0  1.5
    master  1 0.42 0.84
    keeper  0 0.42 0.84
    write   1 1.2  2.0
    hold    0 0.42 0.84
    predrv  1 1.2  2.5
    output  0 4.0  3.0
}
set tap_gap 0.57
set channel 2.845
set base 0.8

proc layout_bands {} {
    global band_list tap_gap channel base geometry rails
    set y $base
    set rails [list [list $y VSSD]]
    foreach {name flip n_width p_width} $band_list {
        if {$flip} {
            set p_edge [expr {$y + $tap_gap + $p_width}]
            set n_edge [expr {$p_edge + $channel}]
            set top [expr {$n_edge + $n_width + $tap_gap}]
            set n_pad [expr {$n_edge - 0.275}]
            set p_pad [expr {$p_edge + 0.32}]
        } else {
            set n_edge [expr {$y + $tap_gap + $n_width}]
            set p_edge [expr {$n_edge + $channel}]
            set top [expr {$p_edge + $p_width + $tap_gap}]
            set n_pad [expr {$n_edge + 0.275}]
            set p_pad [expr {$p_edge - 0.32}]
        }
        dict set geometry $name [dict create flip $flip bottom $y top $top n_edge $n_edge p_edge $p_edge \
            n_pad $n_pad p_pad $p_pad]
        set y $top
        lappend rails [list $y [expr {$flip ? "VSSD" : "VDDD"}]]
    }
}

proc band {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

# channel tracks, 0 at the n gate pads to 5 at the p gate pads
proc track {name index} {
    set n_pad [band $name n_pad]
    set p_pad [band $name p_pad]
    return [expr {$n_pad + $index * ($p_pad - $n_pad) / 5.0}]
}

# one device, its channel-side diffusion edge on its row's edge, its gate contact facing the channel
proc device {name model width bandname x} {
    global devices
    set flip [band $bandname flip]
    set kind [string index [lindex [split $model _] 4] 0]
    set edge [band $bandname ${kind}_edge]
    set channel_up [expr {($kind eq "n") != $flip}]
    set bottom [expr {$channel_up ? $edge - $width : $edge}]
    set offset [expr {$kind eq "n" ? 0.155 : 0.18}]
    set y [expr {$bottom + $width / 2.0 + ($channel_up ? $offset : -$offset)}]

    set params [sky130::${model}_defaults]
    dict set params w $width
    dict set params l 0.15
    dict set params guard 0
    dict set params viagate 0
    dict set params topc [expr {$channel_up ? 1 : 0}]
    dict set params botc [expr {$channel_up ? 0 : 1}]
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    set master [instance list celldef $name]
    select cell $name
    delete
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $master child 0 0 parent [um $x] [um $y]
    identify $name

    dict set devices $name [dict create band $bandname kind $kind x $x bottom $bottom top [expr {$bottom + $width}] \
        up $channel_up]
}

proc strip_x {name side} {
    global devices
    set x [dict get $devices $name x]
    return [expr {$side eq "L" ? $x - 0.22 : $x + 0.22}]
}

proc device_get {name key} {
    global devices
    return [dict get $devices $name $key]
}

# the rail a row's sources reach, and the channel-side end of a strip
proc rail_end {name} {
    set bandname [device_get $name band]
    return [expr {[device_get $name up] ? [band $bandname bottom] : [band $bandname top]}]
}

proc channel_end {name} {
    return [expr {[device_get $name up] ? [device_get $name top] : [device_get $name bottom]}]
}

proc far_end {name} {
    return [expr {[device_get $name up] ? [device_get $name bottom] : [device_get $name top]}]
}

# strip straps: a supply strip runs to its rail, a strip named by an output net rises to the output track,
# and the two strips of any other net in a row are joined by a bar between them
proc straps {entries {output_track ""}} {
    set pairs [dict create]
    foreach {name side net} $entries {
        set x [strip_x $name $side]
        if {$net eq "VDDD" || $net eq "VSSD"} {
            m1 $x [far_end $name] $x [rail_end $name]
        } elseif {$net eq "GP" || $net eq "GN"} {
            m1 $x [channel_end $name] $x $output_track
        } else {
            dict lappend pairs "$net [device_get $name kind]" $name $x
        }
    }
    dict for {key members} $pairs {
        lassign $members first x1 second x2
        set width [expr {min([device_get $first top] - [device_get $first bottom], [device_get $second top] - [device_get $second bottom])}]
        set edge [channel_end $first]
        set y [expr {[device_get $first up] ? $edge - $width / 2.0 : $edge + $width / 2.0}]
        m1 $x1 $y $x2 $y
    }
}

# gate column in li from the n pad to the p pad
proc column {bandname x} {
    li $x [band $bandname n_pad] $x [band $bandname p_pad]
}

# drain riser in met1 across the channel
proc riser {nname pname side} {
    set x [strip_x $nname $side]
    m1 $x [channel_end $nname] $x [channel_end $pname]
}

proc draw_driver {} {
    load driver_row_driver
    set pmos sky130_fd_pr__pfet_01v8_hvt
    set nmos sky130_fd_pr__nfet_01v8

    # local clock: ckb from CLK, ckt from ckb
    device M1 $pmos 1.5 clock 3.0
    device M2 $nmos 1.0 clock 3.0
    device M3 $pmos 1.0 clock 4.7
    device M4 $nmos 0.5 clock 4.7
    straps {M1 R VDDD  M2 R VSSD  M3 L VDDD  M4 L VSSD}
    column clock 3.0
    column clock 4.7
    riser M2 M1 L
    riser M4 M3 R
    li 1.6 [track clock 2] 3.0 [track clock 2]
    stack 1.6 [track clock 2]
    wire metal2 0.2 1.6 [track clock 2] 1.6 [track write 0]
    m1 2.78 [track clock 4] 3.35 [track clock 4]
    via1 3.35 [track clock 4]
    wire metal2 0.2 3.35 [track clock 4] 3.35 [track hold 0]
    m1 2.78 [track clock 1] 4.2 [track clock 1]
    mcon 4.2 [track clock 1]
    li 4.2 [track clock 1] 4.7 [track clock 1]
    m1 4.92 [track clock 3] 3.85 [track clock 3]
    via1 3.85 [track clock 3]
    wire metal2 0.2 3.85 [track clock 3] 3.85 [track hold 5]

    # master: clocked inverter from D to m1, inverter from m1 to m2
    device M9 $pmos 0.84 master 1.0
    device M10 $nmos 0.42 master 1.0
    device M6 $pmos 0.84 master 5.0
    device M5 $pmos 0.84 master 6.2
    device M7 $nmos 0.42 master 5.0
    device M8 $nmos 0.42 master 6.2
    straps {M9 R VDDD  M10 R VSSD  M5 R VDDD  M8 R VSSD  M6 R mip  M5 L mip  M7 R min  M8 L min}
    column master 1.0
    column master 6.2
    riser M10 M9 L
    riser M7 M6 L
    via1 0.6 [track master 2]
    wire metal2 0.2 0.5 [track master 2] 0.5 [track write 2]
    m1 1.5 [track master 3] 6.0 [track master 3]
    mcon 1.5 [track master 3]
    li 1.0 [track master 3] 1.5 [track master 3]
    via1 6.0 [track master 3]
    wire metal2 0.2 6.0 [track master 3] 6.0 [track write 2]
    stack 3.85 [track master 5]
    li 3.85 [track master 5] 5.0 [track master 5]
    stack 3.35 [track master 0]
    li 3.35 [track master 0] 5.0 [track master 0]
    li 6.2 [track master 1] 6.75 [track master 1]
    stack 6.75 [track master 1]
    rect metal2 6.65 0 6.85 [track master 1]

    # master keeper from m2 back to m1
    device M11 $pmos 0.84 keeper 1.0
    device M14 $nmos 0.42 keeper 1.0
    device M12 $pmos 0.84 keeper 2.2
    device M13 $nmos 0.42 keeper 2.2
    straps {M11 L VDDD  M14 L VSSD  M11 R mfp  M12 L mfp  M14 R mfn  M13 L mfn}
    column keeper 1.0
    riser M13 M12 R
    stack 0.5 [track keeper 2]
    li 0.5 [track keeper 2] 1.0 [track keeper 2]
    stack 3.35 [track keeper 5]
    li 2.2 [track keeper 5] 3.35 [track keeper 5]
    stack 3.85 [track keeper 0]
    li 2.2 [track keeper 0] 3.85 [track keeper 0]
    m1 2.42 [track keeper 3] 6.0 [track keeper 3]
    via1 6.0 [track keeper 3]

    # slave write: sn from m2 on the left, sp from m1 on the right, both opening at the clock edge
    device M15 $pmos 2.0 write 1.0
    device M16 $pmos 2.0 write 2.18
    device M18 $nmos 1.2 write 1.0
    device M17 $nmos 1.2 write 2.18
    device M19 $pmos 2.0 write 6.2
    device M20 $pmos 2.0 write 5.02
    device M22 $nmos 1.2 write 6.2
    device M21 $nmos 1.2 write 5.02
    straps {M15 L VDDD  M18 L VSSD  M19 R VDDD  M22 R VSSD  M15 R sip  M16 L sip  M18 R sin  M17 L sin
        M20 R sjp  M19 L sjp  M21 R sjn  M22 L sjn}
    column write 1.0
    column write 6.2
    riser M17 M16 R
    riser M21 M20 L
    stack 0.5 [track write 2]
    li 0.5 [track write 2] 1.0 [track write 2]
    stack 6.0 [track write 2]
    li 6.0 [track write 2] 6.2 [track write 2]
    li 2.18 [track write 5] 5.02 [track write 5]
    stack 3.35 [track write 5]
    li 1.6 [track write 0] 5.02 [track write 0]
    stack 1.6 [track write 0]
    via1 2.4 [track write 3]
    via1 4.8 [track write 3]
    wire metal2 0.2 2.4 [track write 3] 2.4 [track predrv 2]
    wire metal2 0.2 4.8 [track write 3] 4.8 [track predrv 2]

    # slave keepers, cross-coupled
    device M23 $pmos 0.84 hold 1.0
    device M24 $pmos 0.84 hold 2.18
    device M26 $nmos 0.42 hold 1.0
    device M25 $nmos 0.42 hold 2.18
    device M27 $pmos 0.84 hold 6.2
    device M28 $pmos 0.84 hold 5.02
    device M30 $nmos 0.42 hold 6.2
    device M29 $nmos 0.42 hold 5.02
    straps {M23 L VDDD  M26 L VSSD  M27 R VDDD  M30 R VSSD  M23 R sfp  M24 L sfp  M26 R sfn  M25 L sfn
        M28 R sgp  M27 L sgp  M29 R sgn  M30 L sgn}
    column hold 1.0
    column hold 6.2
    riser M25 M24 R
    riser M29 M28 L
    li 2.18 [track hold 5] 5.02 [track hold 5]
    stack 3.85 [track hold 5]
    li 2.18 [track hold 0] 5.02 [track hold 0]
    stack 3.35 [track hold 0]
    via1 2.4 [track hold 1]
    via1 4.8 [track hold 1]
    m1 2.4 [track hold 2] 2.65 [track hold 2]
    mcon 2.65 [track hold 2]
    li 2.65 [track hold 2] 6.2 [track hold 2]
    m1 4.8 [track hold 3] 4.55 [track hold 3]
    mcon 4.55 [track hold 3]
    li 1.0 [track hold 3] 4.55 [track hold 3]

    # predrivers: a from sn, b from sp, with a and b kept 2 um from the neighbours' outputs
    device M31 $pmos 2.5 predrv 1.3
    device M32 $nmos 1.2 predrv 1.3
    device M33 $pmos 2.5 predrv 5.9
    device M34 $nmos 1.2 predrv 5.9
    straps {M31 R VDDD  M32 R VSSD  M33 L VDDD  M34 L VSSD}
    column predrv 1.3
    column predrv 5.9
    riser M32 M31 L
    riser M34 M33 R
    stack 2.4 [track predrv 2]
    li 1.3 [track predrv 2] 2.4 [track predrv 2]
    stack 4.8 [track predrv 2]
    li 4.8 [track predrv 2] 5.9 [track predrv 2]
    via1 1.08 [track predrv 3]
    via1 6.12 [track predrv 3]
    wire metal2 0.2 1.08 [track predrv 3] 1.08 [track output 4]
    wire metal2 0.2 6.12 [track predrv 3] 6.12 [track output 4]
    wire metal2 0.2 0.5 [track output 4] 1.08 [track output 4]
    wire metal2 0.2 6.12 [track output 4] 6.7 [track output 4]

    # output stage: cross-coupled nor, GP = nor(a, GN) and GN = nor(b, GP)
    device M35 $pmos 3.0 output 1.0
    device M36 $pmos 3.0 output 2.18
    device M37 $nmos 4.0 output 1.0
    device M38 $nmos 0.42 output 2.18
    device M39 $pmos 3.0 output 6.2
    device M40 $pmos 3.0 output 5.02
    device M41 $nmos 4.0 output 6.2
    device M42 $nmos 0.42 output 5.02
    set gate_track [track output 1]
    straps {
        M35 L VDDD  M35 R gpp  M36 L gpp  M36 R GP
        M37 L VSSD  M37 R GP   M38 L GP   M38 R VSSD
        M39 R VDDD  M39 L gnp  M40 R gnp  M40 L GN
        M41 R VSSD  M41 L GN   M42 R GN   M42 L VSSD
    } $gate_track
    column output 1.0
    column output 2.18
    column output 5.02
    column output 6.2
    m1 0.78 $gate_track 2.9 $gate_track
    m1 4.3 $gate_track 6.42 $gate_track
    m1 2.9 $gate_track 2.9 [track output 3]
    mcon 2.9 [track output 3]
    li 2.9 [track output 3] 5.02 [track output 3]
    m1 4.3 $gate_track 4.3 [track output 2]
    mcon 4.3 [track output 2]
    li 2.18 [track output 2] 4.3 [track output 2]
    stack 0.5 [track output 4]
    li 0.5 [track output 4] 1.0 [track output 4]
    stack 6.7 [track output 4]
    li 6.2 [track output 4] 6.7 [track output 4]
    via1 2.4 $gate_track
    via1 4.8 $gate_track

    # supply shields in met2: between the neighbours' predriver outputs, and between sn or sp and the
    # local clocks, which switch with them at the clock edge and would skew one direction against the other
    rect metal2 0 [lindex $::rails 5 0] 0.14 [lindex $::rails 7 0]
    via1 0.16 [lindex $::rails 5 0]
    via1 0.16 [lindex $::rails 7 0]
    foreach x {2.9 4.3} {
        wire metal2 0.2 $x [lindex $::rails 3 0] $x [lindex $::rails 5 0]
        via1 $x [lindex $::rails 3 0]
        via1 $x [lindex $::rails 5 0]
    }
    set top [expr {[lindex $::rails end 0] + 0.8}]
    rect metal2 2.2 $gate_track 2.6 $top
    rect metal2 4.6 $gate_track 5.0 $top

    # wells, taps and rails
    global rails base
    foreach {name flip n_width p_width} $::band_list {
        set mid [expr {[band $name n_edge] + ([band $name p_edge] > [band $name n_edge] ? 1.3 : -1.3)}]
        lappend well_edges $mid
    }
    set top_rail [lindex $rails end 0]
    lappend well_edges [expr {$top_rail + 0.6}]
    for {set index 0} {$index < [llength $well_edges] - 1} {incr index 2} {
        rect nwell 0 [lindex $well_edges $index] 7.2 [lindex $well_edges [expr {$index + 1}]]
    }
    set index 0
    foreach entry $rails {
        lassign $entry y net
        set stacks [expr {$index == 6 ? {1.75 5.4} : {1.05 5.4}}]
        incr index
        if {$net eq "VDDD"} {
            rail nsubdiff nsc 0 7.2 $y
        } else {
            rail psubdiff psc 0 7.2 $y
        }
        foreach x $stacks {
            via1 $x $y
            via2 $x $y
        }
    }
}

proc draw_row {} {
    global rails
    set order {1 2 13 11 10 9 17 12 6 16 5 18 14 8 4 7 15 3 0}
    set pitch 7.2
    set width [expr {[llength $order] * $pitch}]
    set centre [expr {$width / 2.0}]
    set top [expr {[lindex $rails end 0] + 0.8}]
    set spine_y [expr {[track keeper 1]}]

    load driver_row
    box values 0 0 0 0

    # drivers in the switch row's order
    set slot 0
    foreach cell $order {
        set left [expr {$slot * $pitch}]
        box values [um $left] 0 [um $left] 0
        getcell driver_row_driver child 0 0 parent [um $left] 0
        identify xdriver$cell

        rect metal2 [expr {$left + 2.2}] [expr {$top - 0.4}] [expr {$left + 2.6}] $top
        label_on metal2 GP$cell [expr {$left + 2.2}] [expr {$top - 0.4}] [expr {$left + 2.6}] $top
        rect metal2 [expr {$left + 4.6}] [expr {$top - 0.4}] [expr {$left + 5.0}] $top
        label_on metal2 GN$cell [expr {$left + 4.6}] [expr {$top - 0.4}] [expr {$left + 5.0}] $top
        label_on metal2 SEL$cell [expr {$left + 6.65}] 0 [expr {$left + 6.85}] 0.4

        via2 [expr {$left + 1.6}] $spine_y
        incr slot
    }

    # clk_int spine, fed at the centre from below
    rect metal3 0.2 [expr {$spine_y - 0.4}] [expr {$width - 0.2}] [expr {$spine_y + 0.4}]
    via3 $centre $spine_y
    rect metal4 [expr {$centre - 0.5}] 0 [expr {$centre + 0.5}] [expr {$spine_y + 0.5}]
    label_on metal4 CLK [expr {$centre - 0.5}] 0 [expr {$centre + 0.5}] 1.0

    # supply buses over the rails, strapped in met4 at both ends
    foreach entry $rails {
        lassign $entry y net
        rect metal3 0 [expr {$y - 0.4}] $width [expr {$y + 0.4}]
        foreach x [list 0.7 2.2 [expr {$width - 2.2}] [expr {$width - 0.7}]] strap {VSSD VDDD VDDD VSSD} {
            if {$strap eq $net} {via3 $x $y}
        }
    }
    set low [expr {[lindex $rails 0 0] - 0.4}]
    set high [expr {[lindex $rails end 0] + 0.4}]
    foreach x [list 0.7 2.2 [expr {$width - 2.2}] [expr {$width - 0.7}]] net {VSSD VDDD VDDD VSSD} {
        rect metal4 [expr {$x - 0.6}] $low [expr {$x + 0.6}] $high
        label_on metal4 $net [expr {$x - 0.6}] $low [expr {$x + 0.6}] [expr {$low + 1.2}]
    }

    select top cell
    cellname delete (UNNAMED)
    writeall force
    gds write driver_row
}

proc draw {} {
    snap internal
    layout_bands
    draw_driver
    draw_row
}

if {[catch draw message]} {
    puts stderr "driver_row.tcl: $message"
    exit 1
}
quit -noprompt
