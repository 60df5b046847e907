namespace eval yucla::spice {
    variable pool
}

proc yucla::spice::ngspice {} {
    set path [auto_execok ngspice]
    if {$path eq ""} {
        error "yucla: ngspice is not installed"
    }
    return [lindex $path 0]
}

# Runs each deck of a dict (name to deck text) in ngspice batch mode. Every worker has its own run
# folder and runs one deck at a time, so each run has one folder and one thread. Returns a dict
# from deck name to ngspice's output. Any run that exits non-zero or prints an error fails the call.
proc yucla::spice::run {decks kit folder jobs} {
    variable pool
    set program [ngspice]
    set saved [array get ::env]
    set ::env(PDK) $kit
    set ::env(OMP_NUM_THREADS) 1

    set pool [dict create queue [dict keys $decks] decks $decks outputs {} failed "" running 0 program $program]
    set workers {}
    for {set worker 1} {$worker <= $jobs} {incr worker} {
        set path [file join $folder worker$worker]
        file mkdir $path
        yucla::kit::spiceinit $kit $path
        lappend workers $path
    }
    foreach path $workers {
        start $path
    }
    while {[dict get $pool running] > 0} {
        vwait yucla::spice::pool
    }
    foreach name {PDK OMP_NUM_THREADS} {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    if {[dict get $pool failed] ne ""} {
        error [dict get $pool failed]
    }
    return [dict get $pool outputs]
}

proc yucla::spice::start {path} {
    variable pool
    set queue [dict get $pool queue]
    if {[llength $queue] == 0 || [dict get $pool failed] ne ""} {
        return
    }
    set name [lindex $queue 0]
    dict set pool queue [lrange $queue 1 end]

    set deck [file join $path point.spice]
    set channel [open $deck w]
    puts -nonewline $channel [dict get $pool decks $name]
    close $channel

    # ngspice reads .spiceinit from its working folder, which a pipe inherits when it opens
    set here [pwd]
    cd $path
    set pipe [open |[list [dict get $pool program] -b point.spice < /dev/null 2>@1] r]
    cd $here
    fconfigure $pipe -blocking 0
    dict incr pool running
    fileevent $pipe readable [list yucla::spice::collect $pipe $path $name ""]
}

proc yucla::spice::collect {pipe path name text} {
    variable pool
    append text [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list yucla::spice::collect $pipe $path $name $text]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    dict incr pool running -1
    if {$status} {
        dict set pool failed "yucla: ngspice failed on $name in $path: [lindex [split [string trim $text] \n] end]"
    } elseif {[regexp -line {^(Error|ERROR).*$} $text line]} {
        dict set pool failed "yucla: ngspice reported an error on $name in $path: $line"
    } else {
        dict set pool outputs $name $text
        start $path
    }
}

# Figures that a deck printed as "name = number", exactly the names asked for
proc yucla::spice::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} [string trim $line] -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "yucla: ngspice printed $name twice"
        }
        if {![string is double -strict $value]} {
            error "yucla: ngspice printed $name as '$value', not a number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "yucla: ngspice printed no $name"
        }
    }
    return $found
}
