# Bias cell of the LNA, drawn after netlist/mirror.spice

source layout/passive_common.tcl
set cell mirror

load $cell

# Every device sits in a row. Source and drain strips run down on Metal2 to Metal3 tracks in the
# channel below the row, gates run up to tracks in the channel above, and a net that has tracks
# in more than one channel is joined by a Metal4 spine. The logic rows are ordered so that the
# tracks of EN, ENB and KICK meet as seldom as possible.

proc snap {value} {
    expr {round($value * 200.0) / 200.0}
}

# rows, bottom to top: name, generator, finger width, l, fingers, drain, gate, source
set rows {
    nmos_mirror {
        MNDUM1 sg13_lv_nmos 5 2 1 GND GND GND
        MREF sg13_lv_nmos 5 2 1 REFD VREF GND
        MNOUT1 sg13_lv_nmos 5 2 1 NTAIL NGATE GND
        MNOUT2 sg13_lv_nmos 5 2 1 NTAIL NGATE GND
        MNDIODE sg13_lv_nmos 5 2 1 NGATE NGATE GND
        MNOUT3 sg13_lv_nmos 5 2 1 NTAIL NGATE GND
        MNOUT4 sg13_lv_nmos 5 2 1 NTAIL NGATE GND
        MNDUM2 sg13_lv_nmos 5 2 1 GND GND GND
    }
    nmos_cascode {
        MREFCAS sg13_lv_nmos 10 1 2 CASC CASC REFD
        MNCAS1 sg13_lv_nmos 10 1 2 OGATE CASC NTAIL
        MNCAS2 sg13_lv_nmos 10 1 2 OGATE CASC NTAIL
        MFOLLOW sg13_lv_nmos 10 1 2 PGATE CASC VREF
        MNCAS3 sg13_lv_nmos 10 1 2 OGATE CASC NTAIL
        MNCAS4 sg13_lv_nmos 10 1 2 OGATE CASC NTAIL
    }
    nmos_logic {
        MSTARTOFF sg13_lv_nmos 0.15 0.13 1 KICK ENB GND
        MSENSE sg13_lv_nmos 2 1 1 KICK VREF GND
        MINVN sg13_lv_nmos 0.5 0.13 1 ENB EN GND
        MKICK sg13_lv_nmos 0.5 0.5 1 VDD12 KICK CASC
        MOFFC sg13_lv_nmos 0.5 0.13 1 CASC ENB GND
        MOFFB sg13_lv_nmos 1 0.13 1 IB1 ENB GND
    }
    pmos_logic {
        MSTART sg13_lv_pmos 0.15 1 1 KICK ENB VDD12
        MOFFP sg13_lv_pmos 0.3 0.13 1 PGATE EN VDD12
        MOFFO sg13_lv_pmos 1 0.13 1 OGATE EN VDD12
        MINVP sg13_lv_pmos 1 0.13 1 ENB EN VDD12
        MKICKCAP sg13_lv_pmos 2 1 1 VDD12 KICK VDD12
    }
    pmos_loop {
        MPDUM1 sg13_lv_pmos 10 1 1 VDD12 VDD12 VDD12
        MPLOOP sg13_lv_pmos 10 1 1 CASC PGATE VDD12
        MPDIODE sg13_lv_pmos 10 1 1 PGATE PGATE VDD12
        MPCOPY sg13_lv_pmos 10 1 1 NGATE PGATE VDD12
        MPDUM2 sg13_lv_pmos 10 1 1 VDD12 VDD12 VDD12
    }
    pmos_output {
        MODUM1 sg13_lv_pmos 10 0.5 4 VDD12 VDD12 VDD12
        MOUT1 sg13_lv_pmos 10 0.5 4 IB1 OGATE VDD12
        MOUT2 sg13_lv_pmos 10 0.5 4 IB1 OGATE VDD12
        MOUT3 sg13_lv_pmos 10 0.5 4 IB1 OGATE VDD12
        MOUT4 sg13_lv_pmos 10 0.5 4 IB1 OGATE VDD12
        MOUT5 sg13_lv_pmos 10 0.5 4 IB1 OGATE VDD12
        MODIODE sg13_lv_pmos 10 0.5 4 OGATE OGATE VDD12
        MOUT6 sg13_lv_pmos 10 0.5 4 IB1 OGATE VDD12
        MOUT7 sg13_lv_pmos 10 0.5 4 IB1 OGATE VDD12
        MOUT8 sg13_lv_pmos 10 0.5 4 IB1 OGATE VDD12
        MOUT9 sg13_lv_pmos 10 0.5 4 IB1 OGATE VDD12
        MOUT10 sg13_lv_pmos 10 0.5 4 IB1 OGATE VDD12
        MODUM2 sg13_lv_pmos 10 0.5 4 VDD12 VDD12 VDD12
    }
}

# reference resistor row, left to right: name, low head net, high head net
set resistors {
    RDUM1 GND GND
    RREF1 VREF RES1
    RREF2 RES2 RES1
    RREF3 RES2 RES3
    RREF4 GND RES3
    RDUM2 GND GND
}
set resistor_width 1
set resistor_length 20.86

set track_pitch 0.8
set row_start 2.0
set device_gap 0.6
set tap_height 1.0

# Generator geometry with guard 0, topc 1, botc 0 and viagate 0, relative to the placement point.
# A finger under 0.3 um gets dog-bone contacts, which move its strips out by 0.03 um.
proc strip_pitch {l} {
    expr {$l + 0.38}
}

proc half_width {w l nf} {
    set extra [expr {$w < 0.3 ? 0.03 : 0.0}]
    expr {$nf * [strip_pitch $l] / 2.0 + 0.15 + $extra}
}

proc strip_x {w l nf index} {
    set extra [expr {$w < 0.3 ? 0.03 : 0.0}]
    set offset [expr {($index - $nf / 2.0) * [strip_pitch $l]}]
    expr {$offset + ($offset < 0 ? -$extra : ($offset > 0 ? $extra : 0.0))}
}

proc gate_x {l nf index} {
    expr {($index - ($nf - 1) / 2.0) * [strip_pitch $l]}
}

# first point inside the gate contact bar, which lies higher on a dog-bone device
proc gate_bar_y {w} {
    expr {$w < 0.3 ? 0.2 : $w / 2.0 + 0.1}
}

# The generator puts the lower-left corner of the cell's bounding box at the box, so each device
# is moved until its own origin lands on the row. The box is symmetric in x, and its top is the
# gate contact's poly (or the NWell of a dog-bone PMOS).
proc centre_on_origin {instance generator w l x y} {
    if {$w >= 0.3} {
        set top [expr {$w / 2.0 + 0.275}]
    } elseif {$generator eq "sg13_lv_pmos"} {
        set top 0.36
    } else {
        set top [expr {$l < 0.5 ? 0.385 : 0.36}]
    }
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x - ($x2 - $x1) / 2.0}]] [snap [expr {$y + $top - ($y2 - $y1)}]]
    select clear
}

# Metal stacks
proc via_at {layer x y} {
    paint_box $layer [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
}

proc wire {layer x1 y1 x2 y2} {
    paint_box $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

# Metal3 tracks of each net, by height, and the stubs that land on each track
set tracks [dict create]
set landings [dict create]
set shields [dict create]

# The enable edges couple into any track beside them, so these nets never share an edge with
# each other in a channel. A quiet track goes between them.
set shielded {EN ENB KICK}

proc land {net x track_y} {
    via_at via2 $x $track_y
    dict lappend ::landings "$net $track_y" $x
}

# one row of devices, left to right, returning its extent
proc place_row {name devices y_origin} {
    set x $::row_start
    set bottom 1e9
    set top -1e9
    foreach {instance generator w l nf drain gate source} $devices {
        set half [half_width $w $l $nf]
        set centre [snap [expr {$x + $half}]]
        # A dog-bone device gets a shorter gate contact, because the full one comes within 0.12 um
        # of its drain and source pads (M1.b).
        set coverage [expr {$w < 0.3 ? 50 : 100}]
        set joined [expr {$w < 0.3 ? 0 : 1}]
        place_device $generator $instance $centre $y_origin w $w l $l nf $nf guard 0 topc 1 botc 0 \
            viagate 0 viasrc 100 viadrn 100 conn_gates $joined full_metal 0 polycov $coverage doports 0
        centre_on_origin $instance $generator $w $l $centre $y_origin
        dict set ::devices $instance [list $centre $y_origin $w $l $nf $drain $gate $source $name]
        set bottom [expr {min($bottom, $y_origin - $w / 2.0 - 0.4)}]
        set top [expr {max($top, $y_origin + [gate_bar_y $w] + 0.6)}]
        set x [expr {$centre + $half + $::device_gap}]
    }
    list $::row_start $bottom [expr {$x - $::device_gap}] $top
}

set devices [dict create]

# Channel heights follow the nets that cross them: gates of the row below in the lower half,
# strips of the row above and its tap in the upper half.
proc row_nets {devices} {
    set gates {}
    set strips {}
    foreach {instance generator w l nf drain gate source} $devices {
        if {$gate ni $gates} {lappend gates $gate}
        foreach net [list $drain $source] {
            if {$net ni $strips} {lappend strips $net}
        }
    }
    list $gates $strips
}

proc channel {lower upper y quiet} {
    set y [expr {$y + 0.8}]
    set heights [dict create lower {} upper {}]
    set previous ""
    foreach half {lower upper} {
        foreach net [set $half] {
            if {$previous ne "" && [lindex $previous 0] ne $net
                    && [lindex $previous 0] in $::shielded && $net in $::shielded} {
                dict lappend ::tracks $quiet [snap $y]
                dict set ::shields "$quiet [snap $y]" [list $previous "$net [snap [expr {$y + $::track_pitch}]]"]
                set y [expr {$y + $::track_pitch}]
            }
            dict set heights $half $net [snap $y]
            dict lappend ::tracks $net [snap $y]
            set previous "$net [snap $y]"
            set y [expr {$y + $::track_pitch}]
        }
    }
    list [dict get $heights lower] [dict get $heights upper] [expr {$y + 0.2}]
}

# reference resistors at the bottom, with VREF and GND in channel 0 below
lassign [channel {} {VREF GND} 0 GND] - below_resistors y
set resistor_y [expr {$y + 1.0}]
set x $row_start
set resistor_boxes [dict create]
foreach {instance low high} $resistors {
    set box [rppd $instance $resistor_width $resistor_length $x $resistor_y]
    dict set resistor_boxes $instance $box
    set x [expr {[lindex [dict get $box ring] 2] + 1.0 + 0.08}]
}
set resistor_top [lindex [dict get $resistor_boxes RDUM1 ring] 3]
set resistor_right [lindex [dict get $resistor_boxes RDUM2 ring] 2]

# rings joined across the gaps and tied to GND in the first one
set ring_y [lindex [dict get $resistor_boxes RDUM1 ring] 1]
set names [dict keys $resistor_boxes]
foreach first [lrange $names 0 end-1] second [lrange $names 1 end] {
    wire metal1 [lindex [dict get $resistor_boxes $first ring] 2] $ring_y \
        [lindex [dict get $resistor_boxes $second ring] 0] [expr {$ring_y + 1.0}]
}
set tie_x [expr {([lindex [dict get $resistor_boxes RDUM1 ring] 2] + [lindex [dict get $resistor_boxes RREF1 ring] 0]) / 2.0}]
set ground_y [dict get $below_resistors GND]
wire metal2 [expr {$tie_x - 0.15}] [expr {$ground_y - 0.2}] [expr {$tie_x + 0.15}] [expr {$ring_y + 0.6}]
via_at via1 $tie_x [expr {$ring_y + 0.5}]
land GND $tie_x $ground_y

# series jumpers across the heads, high heads of RREF1 and RREF2, low of RREF2 and RREF3,
# high of RREF3 and RREF4
foreach {first second end} {RREF1 RREF2 high RREF2 RREF3 low RREF3 RREF4 high} {
    lassign [dict get $resistor_boxes $first $end] x1 y1
    lassign [dict get $resistor_boxes $second $end] - - x2 y2
    wire metal2 $x1 $y1 $x2 $y2
}

# head stubs: low heads down to channel 0, dummy high heads up to channel 1
set resistor_stubs_up {}
foreach {instance low high} $resistors {
    lassign [dict get $resistor_boxes $instance low] x1 y1 x2 y2
    set head_x [expr {($x1 + $x2) / 2.0}]
    if {$low in {VREF GND}} {
        set track_y [dict get $below_resistors $low]
        wire metal2 [expr {$head_x - 0.1}] [expr {$track_y - 0.2}] [expr {$head_x + 0.1}] $y2
        land $low $head_x $track_y
    }
    if {$high eq "GND"} {
        lassign [dict get $resistor_boxes $instance high] x1 y1 x2 y2
        lappend resistor_stubs_up [list GND [expr {($x1 + $x2) / 2.0}] $y1]
    }
}

# device rows
set previous_gates {GND}
set previous_stubs $resistor_stubs_up
set previous_top $resistor_top
set row_boxes [dict create]
foreach {name devices_of_row} $rows {
    lassign [row_nets $devices_of_row] gates strips
    set tap_net [expr {[string match pmos* $name] ? "VDD12" : "GND"}]
    if {$tap_net ni $strips} {lappend strips $tap_net}
    lassign [channel $previous_gates $strips $previous_top $tap_net] lower_y upper_y y
    set tap_y [expr {$y + 0.6}]
    set lowest 0
    foreach {instance generator w l nf drain gate source} $devices_of_row {
        set lowest [expr {max($lowest, $w / 2.0 + 0.4)}]
    }
    set y_origin [snap [expr {$tap_y + $tap_height + 1.0 + $lowest}]]
    set extent [place_row $name $devices_of_row $y_origin]
    dict set row_boxes $name [list $extent $tap_y $lower_y $upper_y]

    # gates of the row below, up into this channel
    foreach stub $previous_stubs {
        lassign $stub net x y_from
        set track_y [dict get $lower_y $net]
        wire metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] [expr {$track_y + 0.2}]
        land $net $x $track_y
    }

    # tap strip under the row, tied to its track at the left end
    lassign $extent x1 - x2
    set tap_left [expr {$x1 - 1.6}]
    set tap_right [expr {$x2 + 0.5}]
    set tap_type [expr {$tap_net eq "GND" ? "psd" : "nsd"}]
    set contact_type [expr {$tap_net eq "GND" ? "psc" : "nsc"}]
    wire $tap_type $tap_left $tap_y $tap_right [expr {$tap_y + $tap_height}]
    set middle [expr {$tap_y + $tap_height / 2.0}]
    wire $contact_type [expr {$tap_left + 0.1}] [expr {$middle - 0.08}] [expr {$tap_right - 0.1}] [expr {$middle + 0.08}]
    wire metal1 $tap_left [expr {$middle - 0.25}] $tap_right [expr {$middle + 0.25}]
    set tie_x [expr {$tap_left + 0.5}]
    set track_y [dict get $upper_y $tap_net]
    via_at via1 $tie_x $middle
    wire metal2 [expr {$tie_x - 0.15}] [expr {$track_y - 0.2}] [expr {$tie_x + 0.15}] [expr {$middle + 0.2}]
    land $tap_net $tie_x $track_y

    # strips down to this channel, gate stubs kept for the next one
    set previous_stubs {}
    foreach {instance generator w l nf drain gate source} $devices_of_row {
        lassign [dict get $devices $instance] centre y0
        for {set index 0} {$index <= $nf} {incr index} {
            set net [expr {$index % 2 ? $source : $drain}]
            set x [expr {$centre + [strip_x $w $l $nf $index]}]
            set track_y [dict get $upper_y $net]
            wire metal2 [expr {$x - 0.1}] [expr {$track_y - 0.2}] [expr {$x + 0.1}] [expr {$y0 - $w / 2.0}]
            land $net $x $track_y
            # pads of fingers up to 0.3 um are under the Metal1 area rule
            if {$w < 0.4} {
                wire metal1 [expr {$x - 0.15}] [expr {$y0 - 0.45}] [expr {$x + 0.15}] [expr {$y0 - 0.1}]
            }
        }
        set x [expr {$centre + [gate_x $l $nf [expr {$nf / 2}]]}]
        set bar_y [expr {$y0 + [gate_bar_y $w]}]
        set via_y [expr {$bar_y + 0.45}]
        wire metal1 [expr {$x - 0.15}] $bar_y [expr {$x + 0.15}] [expr {$via_y + 0.15}]
        via_at via1 $x $via_y
        lappend previous_stubs [list $gate $x [expr {$via_y - 0.15}]]
    }
    set previous_gates $gates
    set previous_top [lindex $extent 3]
}

# last channel above the output mirror
lassign [channel $previous_gates {} $previous_top VDD12] lower_y - cell_top
foreach stub $previous_stubs {
    lassign $stub net x y_from
    set track_y [dict get $lower_y $net]
    wire metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] [expr {$track_y + 0.2}]
    land $net $x $track_y
}

# NWell over the PMOS rows and their taps
set nwell_bottom [expr {[lindex [dict get $row_boxes pmos_logic] 1] - 0.5}]
set nwell_top [expr {[lindex [dict get $row_boxes pmos_output] 0 3] + 0.5}]
set right 0
dict for {name row} $row_boxes {
    set right [expr {max($right, [lindex $row 0 2])}]
}
set right [expr {max($right, $resistor_right)}]
wire nwell [expr {$row_start - 2.2}] $nwell_bottom [expr {$right + 1.0}] $nwell_top

# A net with tracks in more than one channel is joined by a Metal4 spine in the first free
# column right of its last stub, and the ports have theirs right of everything. Each track runs
# from its first stub to its spine, or to its last stub without one. A shield track starts where
# its neighbours start and runs to its port's spine.
set ports {VDD12 EN IB1 GND}
set spines [dict create]
set columns {}
proc extent {net track_y} {
    if {[dict exists $::shields "$net $track_y"]} {
        set left 1e9
        foreach neighbour [dict get $::shields "$net $track_y"] {
            set left [expr {min($left, [lindex [extent {*}$neighbour] 0])}]
        }
        return [list $left [expr {[dict get $::spines $net] + 0.25}]]
    }
    set xs [lsort -real [dict get $::landings "$net $track_y"]]
    set right [expr {[dict exists $::spines $net] ? [dict get $::spines $net] + 0.25 : [lindex $xs end] + 0.3}]
    list [expr {[lindex $xs 0] - 0.3}] $right
}

dict for {net heights} $tracks {
    if {[llength $heights] < 2 || $net in $ports} continue
    set last -1e9
    dict for {key xs} $landings {
        if {[lindex $key 0] eq $net} {
            set last [expr {max($last, [tcl::mathfunc::max {*}$xs])}]
        }
    }
    set low [expr {[tcl::mathfunc::min {*}$heights] - 1.0}]
    set high [expr {[tcl::mathfunc::max {*}$heights] + 1.0}]
    set x [snap [expr {$last + 1.0}]]
    set moved 1
    while {$moved} {
        set moved 0
        foreach column $columns {
            lassign $column other other_x other_low other_high
            set gap [expr {$net in $shielded && $other in $shielded ? 2.0 : 1.0}]
            if {abs($x - $other_x) < $gap && $low < $other_high && $other_low < $high} {
                set x [snap [expr {$x + 0.5}]]
                set moved 1
            }
        }
    }
    dict set spines $net $x
    lappend columns [list $net $x $low $high]
}
set spine_x [expr {$right + 2.0}]
foreach column $columns {
    set spine_x [expr {max($spine_x, [lindex $column 1] + 2.0)}]
}
foreach net $ports {
    dict set spines $net $spine_x
    set spine_x [expr {$spine_x + 1.0}]
}

dict for {net heights} $tracks {
    foreach track_y $heights {
        lassign [extent $net $track_y] x1 x2
        wire metal3 $x1 [expr {$track_y - 0.2}] $x2 [expr {$track_y + 0.2}]
        if {[dict exists $spines $net]} {
            via_at via3 [dict get $spines $net] $track_y
        }
    }
}
set index 1
foreach net $ports {
    set x [dict get $spines $net]
    set heights [lsort -real [dict get $tracks $net]]
    set low [expr {[lindex $heights 0] - 0.2}]
    wire metal4 [expr {$x - 0.25}] $low [expr {$x + 0.25}] [expr {$cell_top + 1.0}]
    port_label $net metal4 [snap [expr {$x - 0.25}]] [snap $cell_top] [snap [expr {$x + 0.25}]] [snap [expr {$cell_top + 1.0}]] \
        $index [expr {$net eq "VDD12" ? "power" : ($net eq "GND" ? "ground" : "signal")}]
    incr index
}
dict for {net x} $spines {
    if {$net in $ports} continue
    set heights [lsort -real [dict get $tracks $net]]
    wire metal4 [expr {$x - 0.25}] [expr {[lindex $heights 0] - 0.2}] [expr {$x + 0.25}] [expr {[lindex $heights end] + 0.2}]
}

write_cell
