package require tcltest 2.5
namespace import tcltest::*

set klayout_python $env(PYTHON_EXE)
set cases [file join [pwd] tests cases layout_check]
set scratch [file join [pwd] build tests layout_check]
file delete -force $scratch
file mkdir $scratch

exec $klayout_python [file join $cases draw_cases.py] $scratch
if {[file exists build/gds/hbt_pair.gds]} {
    exec $klayout_python [file join $cases remove_ring.py] build/gds/hbt_pair.gds $scratch/hbt_pair_no_q1_ring.gds Q1
}
if {[file exists build/gds/spiral_l1.gds]} {
    exec $klayout_python [file join $cases remove_via.py] build/gds/spiral_l1.gds $scratch/spiral_l1_open.gds
}

# exit code and printed lines of the check, against the drawn cases' sized file and design file
# unless given others
proc layout_check {args} {
    if {"--sized" ni $args} {
        set args [linsert $args 0 --sized [file join $::cases sized.tcl]]
    }
    if {"--design" ni $args} {
        set args [linsert $args 0 --design [file join $::cases design.tcl]]
    }
    set code 0
    if {[catch {exec $::klayout_python rules/layout_check.py {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $status 2]
    }
    list $code $output
}

proc case_file {name} {
    file join $::scratch $name.gds
}

# violation lines only, without the cell name in front
proc violations {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^[A-Za-z0-9_]+: (npn13G2|IND box|no npn13G2)(.*)$} $line -> kind rest]} {
            lappend found "$kind$rest"
        }
    }
    return $found
}

# hbt_pair

test hbt-pair-clean {the built hbt_pair passes with both HBTs checked} -body {
    lassign [layout_check --sized sized/lna.tcl --design designs/lna.tcl build/gds/hbt_pair.gds] code output
    list $code [regexp {cell hbt_pair, 2 npn13G2, 0 IND boxes, clean} $output]
} -result {0 1}

test hbt-pair-no-q1-ring {hbt_pair without the ring around Q1 fails, naming Q1} -body {
    lassign [layout_check [case_file hbt_pair_no_q1_ring]] code output
    set q1 {}
    foreach line [violations $output] {
        if {[regexp {^npn13G2 Q1: ([^,]+),} $line -> problem]} {
            lappend q1 $problem
        }
    }
    list $code $q1
} -result {1 {{no closed Metal1 loop on its p-tap ring} {no contact joins its p-tap ring to Metal1} {its p-tap ring is not tied to GND}}}

# rings

test ring-clean {a closed, contacted ring tied to GND on Metal1 passes} -body {
    lindex [layout_check [case_file ring_clean]] 0
} -result 0

test ring-via-ground {a ring tied to GND through Via1 and a Metal2 text passes} -body {
    lindex [layout_check [case_file ring_via_ground]] 0
} -result 0

test ring-no-psd {a ring of Activ without pSD fails} -body {
    lassign [layout_check [case_file ring_no_psd]] code output
    list $code [violations $output]
} -result {1 {{npn13G2: no closed p-tap ring (Activ with pSD) around it, at (0.00, 0.00) um}}}

test ring-activ-open {a ring whose Activ is cut fails} -body {
    lassign [layout_check [case_file ring_activ_open]] code output
    list $code [violations $output]
} -result {1 {{npn13G2: no closed p-tap ring (Activ with pSD) around it, at (0.00, 0.00) um}}}

test ring-metal-open {a ring whose Metal1 is cut fails} -body {
    lassign [layout_check [case_file ring_metal_open]] code output
    list $code [violations $output]
} -result {1 {{npn13G2: no closed Metal1 loop on its p-tap ring, at (0.00, 0.00) um}}}

test ring-floating {a ring with no GND text on its net fails} -body {
    lassign [layout_check [case_file ring_floating]] code output
    list $code [violations $output]
} -result {1 {{npn13G2: its p-tap ring is not tied to GND, at (0.00, 0.00) um}}}

test ring-contact-gap {a 2.00 um gap between contacts passes and a 2.02 um gap fails} -body {
    lassign [layout_check [case_file ring_gap_2_02]] code output
    list [lindex [layout_check [case_file ring_gap_2_00]] 0] $code [violations $output]
} -result {0 1 {{npn13G2: its p-tap ring is more than 1 um from a contact, at (0.00, -2.25) um}}}

# spiral shields

test spiral-shielded {an octagon over a slotted shield tied to GND passes} -body {
    lassign [layout_check [case_file spiral_shielded]] code output
    list $code [regexp {0 npn13G2, 1 IND box, clean} $output]
} -result {0 1}

test spiral-via-ground {a shield tied through Via1 to a GND text on Metal2 passes} -body {
    lindex [layout_check [case_file spiral_via_ground]] 0
} -result 0

test spiral-bare {the octagon without its shield fails} -body {
    lassign [layout_check [case_file spiral_bare]] code output
    list $code [violations $output]
} -result {1 {{IND box: no Metal1 shield under it, at (0.00, -0.50) um}}}

test spiral-loop {a shield whose strips are closed into loops fails at every slot} -body {
    lassign [layout_check [case_file spiral_loop]] code output
    set loops [lsearch -all -inline [violations $output] {IND box: closed Metal1 loop under it, around *}]
    list $code [llength $loops] [llength [violations $output]]
} -result {1 12 12}

test spiral-floating {a slotted shield with no GND text fails} -body {
    lassign [layout_check [case_file spiral_floating]] code output
    list $code [violations $output]
} -result {1 {{IND box: the GND shield lies under 0.0 % of the spiral's area, less than 50 %, and 68.0 % more on Metal1 not tied to GND, at (0.00, -0.50) um}}}

test spiral-plate {a solid Metal1 plate tied to GND fails as not slotted} -body {
    lassign [layout_check [case_file spiral_plate]] code output
    list $code [violations $output]
} -result {1 {{IND box: the Metal1 under it is wider than 10 um, so the shield is not slotted, at (0.00, -0.50) um}}}

test shield-cover {a shield under 51 % of the spiral passes and under 49 % fails} -body {
    lassign [layout_check [case_file cover_49]] code output
    list [lindex [layout_check [case_file cover_51]] 0] $code [violations $output]
} -result {0 1 {{IND box: the GND shield lies under 49.0 % of the spiral's area, less than 50 %, at (0.00, -0.50) um}}}

test shield-strip {strips 10 um wide pass and 10.02 um wide fail} -body {
    lassign [layout_check [case_file strip_10_02]] code output
    list [lindex [layout_check [case_file strip_10]] 0] $code [violations $output]
} -result {0 1 {{IND box: the Metal1 under it is wider than 10 um, so the shield is not slotted, at (-23.99, -0.50) um}}}

# The shield drawn in the top cell is other metal to the spiral above it, so the clearance rule
# names it too.
test shield-pair-orders {of two instances the bare one is named, on the right and on the left} -body {
    set right [layout_check [case_file pair_bare_right]]
    set left [layout_check [case_file pair_bare_left]]
    list [lindex $right 0] [lsearch -all -inline [violations [lindex $right 1]] *shield*] \
        [lindex $left 0] [lsearch -all -inline [violations [lindex $left 1]] *shield*]
} -result {1 {{IND box spiral_l1: no Metal1 shield under it, at (200.00, -0.50) um}} 1 {{IND box spiral_l1: no Metal1 shield under it, at (0.00, -0.50) um}}}

# spirals: LA to LB and the drawn geometry

test spirals-built {the four built spirals pass against sized/lna.tcl} -body {
    set paths {}
    foreach index {1 2 3 4} {
        lappend paths build/gds/spiral_l$index.gds
    }
    lassign [layout_check --sized sized/lna.tcl --design designs/lna.tcl {*}$paths] code output
    list $code [regexp -all {0 npn13G2, 1 IND box, clean} $output]
} -result {0 4}

test spiral-built-open {the built spiral_l1 without the inner TopVia2 of its underpass fails} -body {
    lassign [layout_check --sized sized/lna.tcl --design designs/lna.tcl [case_file spiral_l1_open]] code output
    list $code [violations $output]
} -result {1 {{IND box: LA and LB are not joined on TopMetal2, TopVia2 and TopMetal1 inside it, at (43.02, 43.02) um}}}

test spiral-turns-2 {two turns joined through both underpass vias pass} -body {
    lassign [layout_check [case_file turns_2]] code output
    list $code [regexp {cell spiral_l2, 0 npn13G2, 1 IND box, clean} $output]
} -result {0 1}

test spiral-open {two turns without the inner or the landing TopVia2 fail} -body {
    set found {}
    foreach name {open_inner_via open_landing_via} {
        lassign [layout_check [case_file $name]] code output
        lappend found $code [violations $output]
    }
    set found
} -result {1 {{IND box: LA and LB are not joined on TopMetal2, TopVia2 and TopMetal1 inside it, at (0.00, -0.50) um}} 1 {{IND box: LA and LB are not joined on TopMetal2, TopVia2 and TopMetal1 inside it, at (0.00, -0.50) um}}}

test spiral-width {a trace 2 nm wider than sized passes and 3 nm wider fails} -body {
    lassign [layout_check [case_file width_plus_3nm]] code output
    list [lindex [layout_check [case_file width_plus_2nm]] 0] $code [violations $output]
} -result {0 1 {{IND box: its trace is 4.003 um wide on its left side, and l1_w is 4 um, at (0.00, -0.50) um}}}

test spiral-width-orders {of two wide flats the wider one is named, on the top and on the left} -body {
    set top [layout_check [case_file width_worse_top]]
    set left [layout_check [case_file width_worse_left]]
    list [violations [lindex $top 1]] [violations [lindex $left 1]]
} -result {{{IND box: its trace is 4.005 um wide on its top side, and l1_w is 4 um, at (0.00, -0.50) um}} {{IND box: its trace is 4.005 um wide on its left side, and l1_w is 4 um, at (0.00, -0.50) um}}}

test spiral-space {leads 2 nm further apart than sized pass and 3 nm fail} -body {
    lassign [layout_check [case_file space_plus_3nm]] code output
    list [lindex [layout_check [case_file space_plus_2nm]] 0] $code [violations $output]
} -result {0 1 {{IND box: its traces are 2.103 um apart in its feed, and l1_s is 2.1 um, at (0.00, -0.50) um}}}

test spiral-inner {an inner size 2 nm over the sized one passes and 3 nm over fails} -body {
    lassign [layout_check [case_file inner_plus_3nm]] code output
    list [lindex [layout_check [case_file inner_plus_2nm]] 0] $code [violations $output]
} -result {0 1 {{IND box: its inner size is 40.003 um, and l2_d is 40 um, at (0.00, -0.50) um}}}

test spiral-turns {two turns drawn where one is sized fail} -body {
    lassign [layout_check [case_file turns_2_sized_1]] code output
    list $code [violations $output]
} -result {1 {{IND box: its spiral has 2 turns on its left side, and l1_nr is 1, at (0.00, -0.50) um}}}

test spiral-turns-orders {a third piece on one side is named, on the left and on the right} -body {
    set found {}
    foreach name {turns_extra_left turns_extra_right} {
        lassign [layout_check [case_file $name]] code output
        lappend found $code [lsearch -inline [violations $output] {*turns*}]
    }
    set found
} -result {1 {IND box: its spiral has 3 turns on its left side, and l2_nr is 2, at (0.00, -0.50) um} 1 {IND box: its spiral has 3 turns on its right side, and l2_nr is 2, at (0.00, -0.50) um}}

test spiral-no-la-text {a spiral whose LA pin has no text fails} -body {
    lassign [layout_check [case_file no_la_text]] code output
    list $code [violations $output]
} -result {1 {{IND box: no IND pin LA (27/2 under a text LA on 27/25) on its edge, at (0.00, -0.50) um}}}

test spiral-no-lb-pin {a spiral whose LB text has no pin fails} -body {
    lassign [layout_check [case_file no_lb_pin]] code output
    list $code [violations $output]
} -result {1 {{IND box: no IND pin LB (27/2 under a text LB on 27/25) on its edge, at (0.00, -0.50) um}}}

test spiral-la-twice {a spiral with the text LA on both pins fails} -body {
    lassign [layout_check [case_file la_twice]] code output
    list $code [violations $output]
} -result {1 {{IND box: 2 IND pins LA on its edge, not one, at (0.00, -0.50) um} {IND box: no IND pin LB (27/2 under a text LB on 27/25) on its edge, at (0.00, -0.50) um}}}

test spiral-cell-unsized {an IND box in a cell that the sized file does not give fails} -body {
    lassign [layout_check [case_file cell_unsized]] code output
    list $code [regexp {IND box: \S+sized.tcl gives no number l7_w for cell spiral_l7} $output]
} -result {1 1}

test spiral-cell-unnamed {an IND box in a cell not named spiral_lN fails} -body {
    lassign [layout_check [case_file cell_unnamed]] code output
    list $code [violations $output]
} -result {1 {{IND box: drawn in cell inductor_a, not in one cell spiral_lN, so no sized spiral matches it, at (0.00, -0.50) um}}}

test spiral-turned {a top cell with both spirals turned and mirrored passes} -body {
    lassign [layout_check [case_file lna_turned]] code output
    list $code [regexp {cell lna, 0 npn13G2, 2 IND boxes, clean} $output]
} -result {0 1}

test spiral-turned-open {in that top cell the open spiral_l2 is named} -body {
    lassign [layout_check [case_file lna_turned_open]] code output
    list $code [violations $output]
} -result {1 {{IND box spiral_l2: LA and LB are not joined on TopMetal2, TopVia2 and TopMetal1 inside it, at (200.50, 0.00) um}}}

# spiral clearance, against the 10 um of tests/cases/layout_check/design.tcl

test clearance-topmetal2 {TopMetal2 9.995 um from the box fails and at 10 um passes} -body {
    lassign [layout_check [case_file clear_tm2_in]] code output
    list [lindex [layout_check [case_file clear_tm2_out]] 0] $code [violations $output]
} -result {0 1 {{IND box spiral_l1: 1 piece of TopMetal2 within 10 um of it, the nearest 9.995 um away around (39.00, 0.00) um, at (0.00, -0.50) um}}}

test clearance-metal1 {Metal1 9.995 um from the box fails and at 10 um passes} -body {
    lassign [layout_check [case_file clear_m1_in]] code output
    list [lindex [layout_check [case_file clear_m1_out]] 0] $code [violations $output]
} -result {0 1 {{IND box spiral_l1: 1 piece of Metal1 within 10 um of it, the nearest 9.995 um away around (-39.00, 0.00) um, at (0.00, -0.50) um}}}

test clearance-via {a TopVia1 9.995 um from the box fails and at 10 um passes} -body {
    lassign [layout_check [case_file clear_via_in]] code output
    list [lindex [layout_check [case_file clear_via_out]] 0] $code [violations $output]
} -result {0 1 {{IND box spiral_l1: 1 piece of TopVia1 within 10 um of it, the nearest 9.995 um away around (15.21, 39.00) um, at (0.00, -0.50) um}}}

test clearance-corner {off a corner the distance is the straight one, 9.899 um failing and 10.041 um passing} -body {
    lassign [layout_check [case_file clear_corner_in]] code output
    list [lindex [layout_check [case_file clear_corner_out]] 0] $code [violations $output]
} -result {0 1 {{IND box spiral_l1: 1 piece of Metal3 within 10 um of it, the nearest 9.899 um away around (37.50, 37.50) um, at (0.00, -0.50) um}}}

test clearance-continued {both leads and the ground tie continued straight out of the band pass, also turned and mirrored} -body {
    list [layout_check [case_file continued]] [lindex [layout_check [case_file continued_turned]] 0]
} -match glob -result {{0 *cell lna, 0 npn13G2, 1 IND box, clean*} 0}

test clearance-turned {turned and mirrored, TopMetal2 9.995 um from the box fails} -body {
    lassign [layout_check [case_file turned_in]] code output
    list $code [violations $output]
} -result {1 {{IND box spiral_l1: 1 piece of TopMetal2 within 10 um of it, the nearest 9.995 um away around (0.00, 39.00) um, at (-0.50, 0.00) um}}}

test clearance-lead-widens {a lead widened 5 um from the box fails} -body {
    lassign [layout_check [case_file lead_widens]] code output
    list $code [violations $output]
} -result {1 {{IND box spiral_l1: 1 piece of TopMetal2 within 10 um of it, the nearest 5.000 um away around (-5.30, -37.50) um, at (0.00, -0.50) um}}}

test clearance-lead-touched {a wire of another net that reaches a lead 4 um from the box fails} -body {
    lassign [layout_check [case_file lead_touched]] code output
    list $code [violations $output]
} -result {1 {{IND box spiral_l1: 1 piece of TopMetal2 within 10 um of it, the nearest 4.000 um away around (12.53, -35.00) um, at (0.00, -0.50) um}}}

test clearance-lead-via {a via under a lead inside the band fails} -body {
    lassign [layout_check [case_file lead_via]] code output
    list $code [violations $output]
} -result {1 {{IND box spiral_l1: 1 piece of TopVia2 within 10 um of it, the nearest 6.000 um away around (-3.00, -36.50) um, at (0.00, -0.50) um}}}

test clearance-lead-apart {TopMetal2 in a lead's way that does not touch the lead fails} -body {
    lassign [layout_check [case_file lead_apart]] code output
    list $code [violations $output]
} -result {1 {{IND box spiral_l1: 1 piece of TopMetal2 within 10 um of it, the nearest 3.000 um away around (-3.05, -36.50) um, at (0.00, -0.50) um}}}

test clearance-tie-widens {a ground tie wider than its pin fails on both sides} -body {
    lassign [layout_check [case_file tie_widens]] code output
    list $code [violations $output]
} -result {1 {{IND box spiral_l1: 2 pieces of Metal1 within 10 um of it, the nearest 1.000 um away around (-5.50, 34.50) um, at (0.00, -0.50) um}}}

test clearance-pair {two spirals whose boxes are 9.995 um apart fail each on the other's shield, and 10 um apart pass} -body {
    lassign [layout_check [case_file pair_in]] code output
    list [lindex [layout_check [case_file pair_out]] 0] $code [violations $output]
} -result {0 1 {{IND box spiral_l1: 1 piece of Metal1 within 10 um of it, the nearest 9.995 um away around (39.00, -0.50) um, at (0.00, -0.50) um} {IND box spiral_l1: 1 piece of Metal1 within 10 um of it, the nearest 9.995 um away around (29.00, -28.50) um, at (68.00, -0.50) um}}}

test clearance-nearest-orders {of two pieces the nearer is named, on the left and on the right} -body {
    list [violations [lindex [layout_check [case_file nearest_left]] 1]] \
        [violations [lindex [layout_check [case_file nearest_right]] 1]]
} -result {{{IND box spiral_l1: 2 pieces of Metal3 within 10 um of it, the nearest 3.000 um away around (-35.50, 0.00) um, at (0.00, -0.50) um}} {{IND box spiral_l1: 2 pieces of Metal3 within 10 um of it, the nearest 3.000 um away around (35.50, 0.00) um, at (0.00, -0.50) um}}}

# the design file

proc design_file {name text} {
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test design-missing-file {a missing design file fails} -body {
    lassign [layout_check --design [file join $scratch no_design.tcl] [case_file continued]] code output
    list $code [regexp {no_design.tcl: no such file} $output]
} -result {2 1}

test design-missing-key {a design file without the clearance fails} -body {
    set path [design_file no_key "set spiral_feed_um 6\n"]
    lassign [layout_check --design $path [case_file continued]] code output
    list $code [regexp {no_key.tcl: spiral_clearance_um is set 0 times, not once} $output]
} -result {2 1}

test design-twice {a design file with the clearance set twice fails} -body {
    set path [design_file twice "set spiral_clearance_um 10\nset spiral_clearance_um 12\n"]
    lassign [layout_check --design $path [case_file continued]] code output
    list $code [regexp {twice.tcl: spiral_clearance_um is set 2 times, not once} $output]
} -result {2 1}

test design-garbled-value {a clearance that is no length above zero fails} -body {
    set found {}
    foreach value {ten -1 0 nan} {
        set path [design_file value "set spiral_clearance_um $value\n"]
        lassign [layout_check --design $path [case_file continued]] code output
        lappend found $code [regexp "spiral_clearance_um is '$value', not a length in um above zero" $output]
    }
    set found
} -result {2 1 2 1 2 1 2 1}

test design-garbled-line {a design file with a line other than set NAME VALUE fails} -body {
    set path [design_file line "set spiral_clearance_um 10\nspiral_feed_um = 6\n"]
    lassign [layout_check --design $path [case_file continued]] code output
    list $code [regexp {line.tcl: line 2 is not 'set NAME VALUE'} $output]
} -result {2 1}

test design-committed {the committed design file gives the clearance} -body {
    lindex [layout_check --design designs/lna.tcl [case_file continued]] 0
} -result 0

# inputs

test missing-file {a missing file fails} -body {
    lassign [layout_check [case_file no_such_cell]] code output
    list $code [regexp {no_such_cell.gds: no such file} $output]
} -result {2 1}

test garbled-text {a file of text fails} -body {
    set path [case_file garbled_text]
    set channel [open $path w]
    puts $channel "this is no GDS"
    close $channel
    lassign [layout_check $path] code output
    list $code [regexp {garbled_text.gds: cannot read it} $output]
} -result {2 1}

test garbled-truncated {hbt_pair cut short fails} -body {
    set source [open build/gds/hbt_pair.gds rb]
    set bytes [read $source 3000]
    close $source
    set path [case_file truncated]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    lassign [layout_check $path] code output
    list $code [regexp {truncated.gds: cannot read it} $output]
} -result {2 1}

test nothing-to-check {a layout without an npn13G2 or an IND box fails} -body {
    lassign [layout_check [case_file nothing]] code output
    list $code [violations $output]
} -result {1 {{no npn13G2 (TRANS 26/0) and no IND box (27/0), so nothing was checked}}}

test sized-missing {a missing sized file fails} -body {
    lassign [layout_check --sized [file join $scratch no_such.tcl] [case_file spiral_shielded]] code output
    list $code [regexp {no_such.tcl: no such file} $output]
} -result {2 1}

test sized-garbled-line {a sized file with a line other than set NAME VALUE fails} -body {
    set path [file join $scratch garbled_line.tcl]
    set channel [open $path w]
    puts $channel "set l1_w 4\nset l1_s\nset l1_d 40\nset l1_nr 1"
    close $channel
    lassign [layout_check --sized $path [case_file spiral_shielded]] code output
    list $code [regexp {garbled_line.tcl: line 2 is not 'set NAME VALUE'} $output]
} -result {2 1}

test sized-garbled-value {a sized width that is no number fails} -body {
    set path [file join $scratch garbled_value.tcl]
    set channel [open $path w]
    puts $channel "set l1_w four\nset l1_s 2.1\nset l1_d 40\nset l1_nr 1"
    close $channel
    lassign [layout_check --sized $path [case_file spiral_shielded]] code output
    list $code [regexp {IND box: \S+garbled_value.tcl gives no number l1_w for cell spiral_l1} $output]
} -result {1 1}

test no-arguments {the check fails when given no file} -body {
    lindex [layout_check] 0
} -result 2

test bad-second-file {a clean file followed by a failing one fails} -body {
    lindex [layout_check [case_file ring_clean] [case_file ring_floating]] 0
} -result 1

# faults

test fault-headers {each fault patch says first that it is a deliberate test bug} -body {
    set headers {}
    foreach name {no_q1_ring no_spiral_shield open_spiral} {
        set channel [open tests/faults/$name.patch r]
        lappend headers [regexp {deliberate test bug} [gets $channel]]
        close $channel
    }
    set headers
} -result {1 1 1}

test fault-patches-apply {each fault patch applies to the work tree as it is} -body {
    set applied {}
    foreach name {no_q1_ring no_spiral_shield open_spiral} {
        lappend applied [catch {exec patch -p1 --dry-run --silent < tests/faults/$name.patch}]
    }
    set applied
} -result {0 0 0}

cleanupTests
