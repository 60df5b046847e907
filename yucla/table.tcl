namespace eval yucla::table {}

# Reads a characterisation table into a dict with its columns and rows (each row a dict of doubles)
proc yucla::table::read {path} {
    if {[catch {open $path r} channel]} {
        error "yucla: cannot read the table $path"
    }
    set lines [split [::read $channel] \n]
    close $channel

    set columns {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        if {$columns eq ""} {
            set columns $line
            continue
        }
        if {[llength $line] != [llength $columns]} {
            error "yucla: $path:$number has [llength $line] fields, not [llength $columns]"
        }
        set row {}
        foreach column $columns value $line {
            set read [yucla::kit::real $value]
            if {$read eq ""} {
                error "yucla: $path:$number: $column is '$value', not a number"
            }
            dict set row $column $read
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "yucla: the table $path has no rows"
    }
    return [dict create columns $columns rows $rows]
}

# Rows at one emitter count and collector voltage, in order of rising current density
proc yucla::table::series {table nx vce} {
    set picked {}
    foreach row [dict get $table rows] {
        if {[dict get $row nx] == $nx && abs([dict get $row vce_v] - $vce) < 1e-9} {
            lappend picked $row
        }
    }
    if {[llength $picked] == 0} {
        error "yucla: the table has no series at Nx=[format %g $nx] VCE=[format %g $vce]"
    }
    set keyed {}
    foreach row $picked {
        lappend keyed [list [dict get $row density_ma_um2] $row]
    }
    set sorted {}
    foreach pair [lsort -real -index 0 $keyed] {
        lappend sorted [lindex $pair 1]
    }
    return $sorted
}

# Row with the greatest or the least value of a column
proc yucla::table::extreme {rows column sense} {
    if {[llength $rows] == 0} {
        error "yucla: no rows to search for the $sense $column"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set value [dict get $row $column]
        set held [dict get $best $column]
        if {($sense eq "greatest" && $value > $held) || ($sense eq "least" && $value < $held)} {
            set best $row
        }
    }
    return $best
}

proc yucla::table::peak {rows column} {
    extreme $rows $column greatest
}

proc yucla::table::least {rows column} {
    extreme $rows $column least
}

# A column at a current density, linear between the two nearest rows of a series
proc yucla::table::at {rows density column} {
    set low [dict get [lindex $rows 0] density_ma_um2]
    set high [dict get [lindex $rows end] density_ma_um2]
    if {$density < $low || $density > $high} {
        error "yucla: density [format %g $density] mA/um2 lies outside the characterised range [format %g $low] to [format %g $high] mA/um2"
    }
    foreach below [lrange $rows 0 end-1] above [lrange $rows 1 end] {
        set d1 [dict get $below density_ma_um2]
        set d2 [dict get $above density_ma_um2]
        if {$density >= $d1 && $density <= $d2} {
            set v1 [dict get $below $column]
            set v2 [dict get $above $column]
            if {$d2 == $d1} {
                return $v1
            }
            return [expr {$v1 + ($v2 - $v1) * ($density - $d1) / ($d2 - $d1)}]
        }
    }
    return [dict get [lindex $rows end] $column]
}

proc yucla::table::within {value low high} {
    expr {$value >= $low && $value <= $high}
}

# Rows where the device still amplifies at f_ghz. Near zero current the model is a passive RC
# network whose NFmin falls towards the thermal noise of its base resistance, so a least NFmin
# is sought only where gm / 2 pi (CBE + CBC) lies above the frequency.
proc yucla::table::amplifying {rows f_ghz} {
    set kept {}
    foreach row $rows {
        if {[dict get $row ft_cap_ghz] > $f_ghz} {
            lappend kept $row
        }
    }
    return $kept
}
