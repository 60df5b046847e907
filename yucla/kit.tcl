namespace eval yucla::kit {
    variable modelsections {typ hbt_typ wcs hbt_wcs bcs hbt_bcs}
}

# Folder of a process kit under PDK_ROOT
proc yucla::kit::root {kit} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "yucla: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory [file join $path libs.tech ngspice]]} {
        error "yucla: kit $kit is not under $::env(PDK_ROOT)"
    }
    return $path
}

# Reads the value of one TOML line: a string, a number, a boolean or a flat inline table.
proc yucla::kit::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table {}
        foreach pair [split $body ,] {
            if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(.+?)\s*$} $pair -> key value]} {
                error "yucla: $where: cannot read the inline table entry '$pair'"
            }
            dict set table $key [toml_value $value $where]
        }
        return $table
    }
    error "yucla: $where: cannot read the value '$text'"
}

# Corners of a limits file, as a dict from corner name to its keys
proc yucla::kit::corners {limits} {
    if {[catch {open $limits r} channel]} {
        error "yucla: cannot read $limits"
    }
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set section ""
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $line {\1}]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line -> name]} {
            if {$section eq "corner"} {
                dict set corners [dict get $current name] $current
            }
            set section $name
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "yucla: $limits:$number: cannot read '$line'"
        }
        set value [toml_value $value "$limits:$number"]
        if {$section eq "corner"} {
            dict set current $key $value
        }
    }
    if {$section eq "corner"} {
        dict set corners [dict get $current name] $current
    }
    if {[dict size $corners] == 0} {
        error "yucla: $limits has no corner"
    }
    dict for {name corner} $corners {
        foreach key {hbt temp} {
            if {![dict exists $corner $key]} {
                error "yucla: corner $name of $limits has no $key"
            }
        }
    }
    return $corners
}

proc yucla::kit::corner {limits name} {
    set corners [corners $limits]
    if {![dict exists $corners $name]} {
        error "yucla: unknown corner $name (the corners are [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# Model section of cornerHBT.lib for a corner's hbt key
proc yucla::kit::hbt_section {hbt} {
    variable modelsections
    if {![dict exists $modelsections $hbt]} {
        error "yucla: no HBT model section for hbt = $hbt"
    }
    return [dict get $modelsections $hbt]
}

# Writes the kit's .spiceinit into a run folder, with ngspice held to one thread.
proc yucla::kit::spiceinit {kit folder} {
    set source [file join [root $kit] libs.tech ngspice .spiceinit]
    if {[catch {open $source r} channel]} {
        error "yucla: kit $kit has no ngspice .spiceinit"
    }
    set text [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $text
    puts $channel "set num_threads=1"
    close $channel
}

proc yucla::kit::read_model_file {kit name} {
    set path [file join [root $kit] libs.tech ngspice models $name]
    if {[catch {open $path r} channel]} {
        error "yucla: kit $kit has no model file $name"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Emitter resistance of npn13G2 from the kit's VBIC card: re scaled by the emitter count, the
# corner's vbic_re and the temperature exponent xre. The table holds only terminal figures, in
# which RE is mixed with the intrinsic emitter resistance.
proc yucla::kit::emitter_resistance {kit section nx temp} {
    set card [read_model_file $kit sg13g2_hbt_mod.lib]
    if {![regexp {\.subckt npn13G2 .*?\.ends npn13G2} $card block]} {
        error "yucla: kit $kit has no npn13G2 subcircuit"
    }
    if {![regexp {\+\s*re\s*=\s*'([-+0-9.Ee]+)\*\(4/Nx\)\*\*([-+0-9.Ee]+)\*vbic_re'} $block -> value exponent]} {
        error "yucla: cannot read re of npn13G2 in kit $kit"
    }
    if {![regexp {\+\s*xre\s*=\s*([-+0-9.Ee]+)} $block -> xre] || ![regexp {\+\s*tnom\s*=\s*([-+0-9.Ee]+)} $block -> tnom]} {
        error "yucla: cannot read xre or tnom of npn13G2 in kit $kit"
    }
    set corners [read_model_file $kit cornerHBT.lib]
    if {![regexp -nocase "\\.LIB $section\\s.*?\\.ENDL $section" $corners body]} {
        error "yucla: cornerHBT.lib of kit $kit has no section $section"
    }
    if {![regexp {\.param vbic_re\s*=\s*([-+0-9.Ee]+)} $body -> factor]} {
        error "yucla: section $section of cornerHBT.lib sets no vbic_re"
    }
    set ratio [expr {($temp + 273.15) / ($tnom + 273.15)}]
    expr {$value * pow(4.0 / $nx, $exponent) * $factor * pow($ratio, $xre)}
}

# A .param of one section of a corner library, evaluated (the kit writes some as products)
proc yucla::kit::corner_param {kit file section name} {
    set text [read_model_file $kit $file]
    if {![regexp -nocase "\\.LIB $section\\s.*?\\.ENDL $section" $text body]} {
        error "yucla: $file of kit $kit has no section $section"
    }
    if {![regexp "\\.param\\s+$name\\s*=\\s*(\[-+0-9.Ee*\]+)" $body -> value]} {
        error "yucla: section $section of $file sets no $name"
    }
    if {[catch {expr $value} number]} {
        error "yucla: section $section of $file sets $name to '$value'"
    }
    return $number
}

# What the passives of one corner of a limits file are: the MIM area factor, the parasitic
# factor, the rppd sheet resistance and the temperature
proc yucla::kit::passives {kit corner} {
    set cap [dict get $corner cap]
    set res [dict get $corner res]
    dict create \
        carea [expr {[corner_param $kit cornerCAP.lib cap_$cap cap_carea] / 1.5e-15}] \
        cpara [corner_param $kit cornerCAP.lib cap_$cap cap_cpara] \
        rsh_rppd [corner_param $kit cornerRES.lib res_$res rsh_rppd] \
        temp [dict get $corner temp]
}

# A number from a file or the command line, as a double, or "" for anything but a finite number in
# decimal notation. Every number enters as a double, because expr divides two integers as
# integers and Tcl reads 010 as octal.
proc yucla::kit::real {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] || [scan $text %g value] != 1
        || !(abs($value) < Inf)} {
        return ""
    }
    return $value
}

# A count from a file or the command line, as an integer of up to nine decimal digits, or ""
proc yucla::kit::whole {text} {
    if {![regexp {^[-+]?[0-9]{1,9}$} $text] || [scan $text %d value] != 1} {
        return ""
    }
    return $value
}

# A value of a `set key value` file, as an integer for the keys in counts and as a double for any
# other key. where names the file and line in the error.
proc yucla::kit::setting {where key value counts} {
    if {$key in $counts} {
        set read [whole $value]
        set kind "a whole number"
    } else {
        set read [real $value]
        set kind "a number"
    }
    if {$read eq ""} {
        error "yucla: $where: $key is '$value', not $kind"
    }
    return $read
}

# The lines of a text file that are neither blank nor comments, each as {number text}. unreadable
# is the error when the file cannot be opened.
proc yucla::kit::content_lines {path unreadable} {
    if {[catch {open $path r} channel]} {
        error $unreadable
    }
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string match #* $text]} {
            continue
        }
        lappend kept [list $number $text]
    }
    return $kept
}

# Writes each {path text} pair beside its target first and renames them all at the end, so that a
# failure leaves none of them half-written
proc yucla::kit::write_beside {files} {
    foreach {path text} $files {
        file mkdir [file dirname $path]
        set channel [open $path.partial w]
        puts -nonewline $channel $text
        close $channel
    }
    foreach {path text} $files {
        file rename -force $path.partial $path
    }
}
