# run by make layout in build/layout/latch_row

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

# each column holds an nfet below the channel and a pfet above it, as {name width gate left right}
# the strips sit 0.22 um either side of the gate, and the gate's line rises 0.65 um to its right
set pitch 1.3
set offsets {left -0.22 right 0.22 gate 0.65}
set pmos sky130_fd_pr__pfet_01v8_hvt
set nmos sky130_fd_pr__nfet_01v8

set latch_columns {
    {M2 0.42 CLK VSSD ckb}   {M1 0.84 CLK VDDD ckb}
    {M4 0.42 ckb VSSD ckt}   {M3 0.84 ckb VDDD ckt}
    {Md2 0.42 D VSSD d1}     {Md1 0.84 D VDDD d1}
    {Md4 0.42 d1 VSSD d2}    {Md3 0.84 d1 VDDD d2}
    {Md6 0.42 d2 VSSD d3}    {Md5 0.84 d2 VDDD d3}
    {Md8 0.42 d3 VSSD dd}    {Md7 0.84 d3 VDDD dd}
    {M8 0.42 dd VSSD min}    {M5 0.84 dd VDDD mip}
    {M13 0.42 ckb mfn m1}    {M6 0.84 ckb mip m1}
    {M7 0.42 ckt min m1}     {M12 0.84 ckt mfp m1}
    {M14 0.42 m2 VSSD mfn}   {M11 0.84 m2 VDDD mfp}
    {M10 0.42 m1 VSSD m2}    {M9 0.84 m1 VDDD m2}
    {M18 0.42 m2 VSSD sin}   {M15 0.84 m2 VDDD sip}
    {M23 0.42 CLK sfn s1}    {M16 0.84 CLK sip s1}
    {M17 0.42 ckb sin s1}    {M22 0.84 ckb sfp s1}
    {M24 0.42 s2 VSSD sfn}   {M21 0.84 s2 VDDD sfp}
    {M20 0.42 s1 VSSD s2}    {M19 0.84 s1 VDDD s2}
    {M26 0.75 s1 VSSD Q}     {M25 1.5 s1 VDDD Q}
}

# output stage fingers drawn as parallel devices
set gate_columns {
    {M2 0.42 CLK VSSD ck1}   {M1 0.84 CLK VDDD ck1}
    {M4 0.42 ck1 VSSD ck2}   {M3 0.84 ck1 VDDD ck2}
    {M6 0.42 ck2 VSSD ck3}   {M5 0.84 ck2 VDDD ck3}
    {M8 0.42 ck3 VSSD ck4}   {M7 0.84 ck3 VDDD ck4}
    {M14 0.42 PD VSSD wn2}   {M9 0.84 PD VDDD wp1}
    {M13 0.42 ck3 wn2 wn1}   {M10 0.84 CLK wp1 wp2}
    {M12 0.42 ck1 wn1 en}    {M11 0.84 ck4 wp2 en}
    {M19 0.42 ck2 en kfn}    {M18 0.84 ck1 en kfp}
    {M20 0.42 enb kfn VSSD}  {M17 0.84 enb kfp VDDD}
    {M16 1.0 en VSSD enb}    {M15 0.42 en VDDD enb}
    {M24 0.42 en VSSD nan}   {M22 3.0 en VDDD gate}
    {M23 0.42 ck2 nan gate}  {M21 3.0 ck2 gate VDDD}
    {M26 1.2 gate VSSD y1}   {M25 2.5 gate VDDD y1}
    {M28a 2.5 y1 VSSD y2}    {M27a 3.33 y1 VDDD y2}
    {M28b 2.5 y1 VSSD y2}    {M27b 3.33 y1 VDDD y2}
    {}                       {M27c 3.33 y1 VDDD y2}
    {M30a 3.5 y2 VSSD CLKI}  {M29a 4.0 y2 VDDD CLKI}
    {}                       {M29b 4.0 y2 VDDD CLKI}
    {M30b 3.5 y2 VSSD CLKI}  {M29c 4.0 y2 VDDD CLKI}
    {}                       {M29d 4.0 y2 VDDD CLKI}
    {}                       {M29e 4.0 y2 VDDD CLKI}
    {}                       {M29f 4.0 y2 VDDD CLKI}
    {M30c 3.5 y2 VSSD CLKI}  {M29g 4.0 y2 VDDD CLKI}
    {}                       {M29h 4.0 y2 VDDD CLKI}
    {M30d 3.5 y2 VSSD CLKI}  {M29i 4.0 y2 VDDD CLKI}
    {}                       {M29j 4.0 y2 VDDD CLKI}
}

proc column_x {index} {
    global pitch
    return [expr {$pitch / 2.0 + $index * $pitch}]
}

proc supply {net} {
    return [expr {$net eq "VDDD" || $net eq "VSSD"}]
}

# channel terminals {x side net}
proc terminals {columns} {
    global offsets
    set result {}
    set index 0
    foreach {n_device p_device} $columns {
        set x [column_x $index]
        foreach side {n p} device [list $n_device $p_device] {
            if {$device eq ""} continue
            lassign $device name width gate left right
            foreach key {left right gate} net [list $left $right $gate] {
                if {[supply $net]} continue
                lappend result [list [expr {$x + [dict get $offsets $key]}] $side $net]
            }
        }
        incr index
    }
    return $result
}

# Tracks are packed by left edge. A net arriving from below at some x must get a lower track than a
# different net arriving from above at that x, because both come in on met1 there.
proc route {columns extra} {
    set spans [dict create]
    set at [dict create]
    foreach terminal [concat [terminals $columns] $extra] {
        lassign $terminal x side net
        set key [format %.3f $x]
        dict lappend spans $net $x
        if {$side ne "pin"} {dict set at $key $side $net}
    }
    set above [dict create]
    dict for {key sides} $at {
        if {[dict exists $sides n] && [dict exists $sides p]} {
            set low [dict get $sides n]
            set high [dict get $sides p]
            if {$low ne $high} {dict lappend above $high $low}
        }
    }
    set nets {}
    dict for {net xs} $spans {
        set xs [lsort -real -unique $xs]
        if {[llength $xs] > 1 || [llength [lsearch -all -exact [concat {*}$extra] $net]] > 0} {
            lappend nets [list $net [lindex $xs 0] [lindex $xs end]]
        }
    }
    set nets [lsort -real -index 1 $nets]
    set tracks [dict create]
    set level 0
    while {[dict size $tracks] < [llength $nets]} {
        set end -100.0
        set placed 0
        foreach entry $nets {
            lassign $entry net from to
            if {[dict exists $tracks $net] || $from < $end + 0.5} continue
            set ready 1
            if {[dict exists $above $net]} {
                foreach low [dict get $above $net] {
                    if {![dict exists $tracks $low] || [dict get $tracks $low] >= $level} {set ready 0}
                }
            }
            if {!$ready} continue
            dict set tracks $net $level
            set end $to
            incr placed
        }
        if {!$placed} {error "no track order for [llength $nets] nets"}
        incr level
    }
    return [list $tracks $spans]
}

# pins and spine taps {x kind net}
# The upper latches are mirrored, so in their own cell D leaves at the top edge and Q at the bottom.
proc latch_extra {variant} {
    if {$variant eq "lower"} {
        return [list [list [expr {[column_x 2] + 0.65}] bottom D] [list [expr {[column_x 8] + 0.65}] spine CLK] \
            [list [expr {[column_x 16] + 0.22}] top Q]]
    }
    return [list [list [expr {[column_x 1] + 0.65}] top D] [list [expr {[column_x 9] + 0.65}] spine CLK] \
        [list [expr {[column_x 15] + 0.65}] bottom Q]]
}

proc gate_extra {} {
    set result [list [list [expr {[column_x 0] + 0.65}] bottom CLK] [list [expr {[column_x 4] + 0.65}] bottom PD]]
    for {set index 16} {$index < 26} {incr index} {
        lappend result [list [expr {[column_x $index] + 0.22}] [expr {$index == 20 ? "spinetop" : "spine"}] CLKI]
    }
    return $result
}

proc pin_terminals {extra} {
    return [lmap entry $extra {list [lindex $entry 0] pin [lindex $entry 2]}]
}

# band geometry
proc layout_band {name n_width p_width count} {
    global geometry
    set base 0.8
    set n_edge [expr {$base + 0.57 + $n_width}]
    set n_pad [expr {$n_edge + 0.275}]
    set first [expr {$n_pad + 0.47}]
    set p_pad [expr {$first + ($count - 1) * 0.5 + 0.47}]
    set p_edge [expr {$p_pad + 0.32}]
    set top_rail [expr {$p_edge + $p_width + 0.57}]
    dict set geometry $name [dict create base $base n_edge $n_edge n_pad $n_pad first $first p_pad $p_pad \
        p_edge $p_edge top_rail $top_rail height [expr {$top_rail + 0.8}]]
}

proc band {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

proc row {key} {
    global current
    return [band $current $key]
}

proc track_y {index} {
    return [expr {[row first] + $index * 0.5}]
}

# one device, channel-side diffusion edge on the row edge, gate contact facing the channel
proc device {name model width kind x} {
    if {$kind eq "n"} {
        set bottom [expr {[row n_edge] - $width}]
        set y [expr {$bottom + $width / 2.0 + 0.155}]
    } else {
        set bottom [row p_edge]
        set y [expr {$bottom + $width / 2.0 - 0.18}]
    }
    set params [sky130::${model}_defaults]
    dict set params w $width
    dict set params l 0.15
    dict set params guard 0
    dict set params viagate 0
    dict set params topc [expr {$kind eq "n"}]
    dict set params botc [expr {$kind eq "p"}]
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    set master [instance list celldef $name]
    select cell $name
    delete
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $master child 0 0 parent [um $x] [um $y]
    identify $name
}

# The spine height is given in the cell's own coordinates. Keepout lists the met3 routes of the other row
# that cross this cell's rails, where no supply stack may go.
proc draw_cell {cellname columns extra tracks spans spine keepout} {
    global offsets nmos pmos pitch
    load $cellname
    set width [expr {[llength $columns] / 2 * $pitch}]
    set base [row base]
    set top_rail [row top_rail]

    # devices, supply straps and gate contacts
    set index 0
    set arrivals [dict create]
    foreach {n_device p_device} $columns {
        set x [column_x $index]
        foreach kind {n p} entry [list $n_device $p_device] {
            if {$entry eq ""} continue
            lassign $entry name size gate left right
            device $name [expr {$kind eq "n" ? $nmos : $pmos}] $size $kind $x
            set edge [row ${kind}_edge]
            set pad [row ${kind}_pad]
            set far [expr {$kind eq "n" ? $edge - $size : $edge + $size}]
            set rail_y [expr {$kind eq "n" ? $base : $top_rail}]
            foreach key {left right gate} net [list $left $right $gate] {
                set at [expr {$x + [dict get $offsets $key]}]
                if {[supply $net]} {
                    m1 $at $far $at $rail_y
                } elseif {$key eq "gate"} {
                    li $x $pad $at $pad
                    mcon $at $pad
                    dict set arrivals [format %.3f $at] $kind [list $net $pad]
                } else {
                    dict set arrivals [format %.3f $at] $kind [list $net $edge]
                }
            }
        }
        incr index
    }

    # met1 arrivals into the channel, joined where both rows bring one net
    set stops [dict create]
    dict for {key sides} $arrivals {
        set ends {}
        foreach kind {n p} {
            if {[dict exists $sides $kind]} {lappend ends [dict get $sides $kind]} else {lappend ends {}}
        }
        lassign $ends low high
        if {$low ne "" && $high ne "" && [lindex $low 0] eq [lindex $high 0]} {
            m1 $key [lindex $low 1] $key [lindex $high 1]
            set net [lindex $low 0]
            if {[dict exists $tracks $net]} {
                via1 $key [track_y [dict get $tracks $net]]
                dict lappend stops $net $key
            }
            continue
        }
        foreach end [list $low $high] {
            if {$end eq ""} continue
            lassign $end net from
            if {![dict exists $tracks $net]} {error "$cellname: $net at $key has no track"}
            set y [track_y [dict get $tracks $net]]
            m1 $key $from $key $y
            via1 $key $y
            dict lappend stops $net $key
        }
    }

    # same-net pads closer than 0.7 um are filled solid to avoid a notch
    dict for {net xs} $stops {
        set xs [lsort -real $xs]
        set y [track_y [dict get $tracks $net]]
        foreach from [lrange $xs 0 end-1] to [lrange $xs 1 end] {
            if {$to - $from < 0.7} {
                rect metal1 [expr {$from - 0.16}] [expr {$y - 0.16}] [expr {$to + 0.16}] [expr {$y + 0.16}]
                rect metal2 [expr {$from - 0.16}] [expr {$y - 0.16}] [expr {$to + 0.16}] [expr {$y + 0.16}]
            }
        }
    }

    # channel tracks
    dict for {net level} $tracks {
        set xs [lsort -real [dict get $spans $net]]
        wire metal2 0.2 [lindex $xs 0] [track_y $level] [lindex $xs end] [track_y $level]
    }

    # pins and spine taps on met3
    set crossing_bottom $keepout
    set crossing_top $keepout
    foreach entry $extra {
        lassign $entry x kind net
        set y [track_y [dict get $tracks $net]]
        via2 $x $y
        switch $kind {
            bottom {
                rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y
                lappend crossing_bottom $x
            }
            top {
                rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [row height]
                lappend crossing_top $x
            }
            spine - spinetop {
                wire metal3 0.3 $x $y $x $spine
                via3 $x $spine
                if {$spine > $top_rail} {lappend crossing_top $x}
                if {$kind eq "spinetop"} {
                    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [row height]
                    lappend crossing_top $x
                }
            }
        }
    }

    # wells, taps, rails, supply stacks
    rect nwell 0 [expr {[row p_edge] - 0.6}] $width [expr {$top_rail + 0.6}]
    rail psubdiff psc 0 $width $base
    rail nsubdiff nsc 0 $width $top_rail
    for {set index 1} {$index < [llength $columns] / 2 - 1} {incr index 2} {
        set x [expr {[column_x $index] + 0.65}]
        foreach y [list $base $top_rail] crossing [list $crossing_bottom $crossing_top] {
            set clear 1
            foreach other $crossing {
                if {abs($other - $x) < 0.75} {set clear 0}
            }
            if {!$clear} continue
            via1 $x $y
            via2 $x $y
            via3 $x $y
            square metal3 $x $y 0.5
        }
    }
}

proc pin {layer name x y1 y2} {
    label_on $layer $name [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# two latch rows mirrored about a shared VDDD rail, clock gate on the right
proc draw_row {} {
    global latch_columns gate_columns pitch
    set latch_width [expr {[llength $latch_columns] / 2 * $pitch}]
    set gate_width [expr {[llength $gate_columns] / 2 * $pitch}]
    set middle [band latch top_rail]
    set latch_height [band latch height]
    set height [expr {2 * $middle}]
    set gate_left [expr {4 * $latch_width + $pitch}]
    set width [expr {$gate_left + $gate_width}]
    set spine [band gate spine]

    load latch_row
    box values 0 0 0 0

    # latches, D and Q carried through the other row
    for {set slot 0} {$slot < 4} {incr slot} {
        set left [expr {$slot * $latch_width}]
        set upper [expr {2 * $slot}]
        set lower [expr {2 * $slot + 1}]

        box values [um $left] 0 [um $left] 0
        getcell latch_row_lower child 0 0 parent [um $left] 0
        identify xlatch$lower
        foreach entry [latch_extra lower] {
            lassign $entry x kind net
            set x [expr {$left + $x}]
            if {$kind eq "bottom"} {pin metal3 D$lower $x 0 0.3}
            if {$kind eq "top"} {
                rect metal3 [expr {$x - 0.15}] [expr {$latch_height - 0.3}] [expr {$x + 0.15}] $height
                pin metal3 Q$lower $x [expr {$height - 0.3}] $height
            }
        }

        box values [um $left] [um $middle] [um $left] [um $middle]
        getcell latch_row_upper v child 0 [um $middle] parent [um $left] [um $middle]
        identify xlatch$upper
        foreach entry [latch_extra upper] {
            lassign $entry x kind net
            set x [expr {$left + $x}]
            if {$kind eq "top"} {
                rect metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$height - $latch_height + 0.3}]
                pin metal3 D$upper $x 0 0.3
            }
            if {$kind eq "bottom"} {pin metal3 Q$upper $x [expr {$height - 0.3}] $height}
        }
    }

    # clock gate
    box values [um $gate_left] 0 [um $gate_left] 0
    getcell latch_row_gate child 0 0 parent [um $gate_left] 0
    identify xclock_gate
    foreach entry [gate_extra] {
        lassign $entry x kind net
        set x [expr {$gate_left + $x}]
        if {$kind eq "bottom"} {pin metal3 $net $x 0 0.3}
        if {$kind eq "spinetop"} {
            rect metal3 [expr {$x - 0.15}] [expr {[band gate height] - 0.3}] [expr {$x + 0.15}] $height
            pin metal3 $net $x [expr {$height - 0.3}] $height
        }
    }

    # clk_int spine
    rect metal4 [expr {[column_x 4] + 0.25}] [expr {$spine - 0.4}] [expr {$width - 0.2}] [expr {$spine + 0.4}]

    # supply buses and straps
    set gate_top [band gate top_rail]
    rect metal4 0 0 $width 1.6
    rect metal4 0 [expr {$height - 1.6}] [expr {4 * $latch_width}] $height
    rect metal4 0.2 0 1.4 $height
    rect metal4 1.8 [expr {$middle - 0.8}] $width [expr {$middle + 0.8}]
    rect metal4 $gate_left [expr {$gate_top - 0.8}] $width [expr {$gate_top + 0.8}]
    foreach x [list [expr {$gate_left + 0.2}] [expr {$width - 1.4}]] {
        rect metal4 $x [expr {$middle - 0.8}] [expr {$x + 1.2}] [expr {$gate_top + 0.8}]
    }
    label_on metal4 VSSD 0 0 1.6 1.6
    label_on metal4 VDDD [expr {$width - 1.6}] [expr {$gate_top - 0.8}] $width [expr {$gate_top + 0.8}]

    select top cell
    cellname delete (UNNAMED)
    writeall force
    gds write latch_row
}

proc draw {} {
    global latch_columns gate_columns current geometry
    snap internal
    lassign [route $latch_columns [pin_terminals [latch_extra lower]]] lower_tracks lower_spans
    lassign [route $latch_columns [pin_terminals [latch_extra upper]]] upper_tracks upper_spans
    lassign [route $gate_columns [pin_terminals [gate_extra]]] gate_tracks gate_spans
    set count 0
    foreach tracks [list $lower_tracks $upper_tracks] {
        dict for {net level} $tracks {set count [expr {max($count, $level + 1)}]}
    }
    layout_band latch 0.75 1.5 $count
    set count 0
    dict for {net level} $gate_tracks {set count [expr {max($count, $level + 1)}]}
    layout_band gate 3.5 4.0 $count

    # The spine runs over the lower latches' pfet gate contacts, clear of their tracks and of the VDDD
    # bus, and must fall inside the clock gate's channel.
    set spine [expr {[band latch p_pad] + 0.2}]
    dict set geometry gate spine $spine
    if {$spine < [band gate first] || $spine > [band gate p_pad]} {error "spine at $spine is outside the clock gate's channel"}
    set middle [band latch top_rail]
    set crossing [lmap entry [latch_extra upper] {
        if {[lindex $entry 1] eq "bottom"} continue
        lindex $entry 0
    }]

    set current latch
    draw_cell latch_row_lower $latch_columns [latch_extra lower] $lower_tracks $lower_spans $spine $crossing
    draw_cell latch_row_upper $latch_columns [latch_extra upper] $upper_tracks $upper_spans \
        [expr {2 * $middle - $spine}] [list [expr {[column_x 16] + 0.22}]]
    set current gate
    draw_cell latch_row_gate $gate_columns [gate_extra] $gate_tracks $gate_spans $spine {}
    draw_row
}

if {[catch draw message]} {
    puts stderr "latch_row.tcl: $message"
    exit 1
}
quit -noprompt
