# ngspice sessions in batch mode: decks, run folders, a pool that runs JOBS of them at once,
# and the reading of their logs. Every figure is read by name from a log, and a figure that
# ngspice failed to measure, or printed twice when once was asked for, is an error.

namespace eval spice {
    # seconds that each run folder's session took
    variable durations [dict create]

    variable pdk_root /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk_root $::env(PDK_ROOT)
    }

    variable options "method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-16"

    # the transient's maximum step, s
    variable max_step 20e-12

    # lines of a log that void its results
    variable error_pattern {^\s*(error|fatal)\M|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|no such vector|is not a valid|undefined parameter|unable to open|could not find|failed!|too (few|many) parameters}
}

proc spice::kit_folder {} {
    variable pdk_root
    return [file join $pdk_root ihp-sg13g2 libs.tech ngspice]
}

# The lines that open every deck: title, models of the corner, netlists, options and supply
proc spice::header {title corner netlists} {
    variable options
    set models [file join [kit_folder] models cornerMOSlv.lib]
    if {![file exists $models]} {
        error "the kit's models $models are missing (set PDK_ROOT)"
    }
    set lines [list $title ".lib $models mos_[dict get $corner process]"]
    foreach path $netlists {
        lappend lines ".include [file normalize $path]"
    }
    lappend lines ".option seed=1 $options" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# A run folder holding the deck and a copy of the kit's start-up file, which loads the OSDI models
proc spice::session {folder deck} {
    set init [file join [kit_folder] .spiceinit]
    if {![file exists $init]} {
        error "the kit's ngspice start-up file $init is missing"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $init [file join $folder .spiceinit]
    set out [open [file join $folder deck.sp] w]
    puts $out $deck
    close $out
    return $folder
}

# Runs each folder's deck.sp, at most jobs at once, and returns the logs in the order given.
# commands gives another command for some folders, run in the folder with its output as the log.
# The kit's start-up file finds its models through PDK, so it is set for the runs. Standard error
# goes to deck.err, because ngspice's notes there would otherwise land inside printed lines of
# the buffered output; both files are searched for problems.
proc spice::run_all {folders jobs {commands {}}} {
    variable pool
    variable pdk_root
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "JOBS must be a whole number of at least 1, not \"$jobs\""
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) $pdk_root
    unset -nocomplain ::env(SPICE_USERINIT_DIR)

    set pool [dict create waiting $folders running 0 done {} failed {}]
    set here [pwd]
    while {[llength [dict get $pool waiting]] || [dict get $pool running]} {
        while {[dict get $pool running] < $jobs && [llength [dict get $pool waiting]]} {
            set folder [lindex [dict get $pool waiting] 0]
            dict set pool waiting [lrange [dict get $pool waiting] 1 end]
            cd $folder
            set log [open deck.log w]
            set command [expr {[dict exists $commands $folder] ? [dict get $commands $folder] : {ngspice -b deck.sp}}]
            set pipe [open [list | {*}$command 2> deck.err] r]
            cd $here
            dict set pool started $folder [clock milliseconds]
            fconfigure $pipe -blocking 0 -translation binary
            fileevent $pipe readable [list [namespace current]::drain $pipe $log $folder]
            dict incr pool running
        }
        vwait [namespace current]::pool
    }

    if {[dict size [dict get $pool failed]]} {
        set lines {}
        dict for {folder reason} [dict get $pool failed] {
            lappend lines "$folder: $reason"
        }
        error "ngspice failed: [join $lines {; }]"
    }
    set logs {}
    foreach folder $folders {
        lappend logs [dict get $pool done $folder]
    }
    return $logs
}

proc spice::drain {pipe log folder} {
    variable pool
    variable durations
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    close $log
    dict set durations $folder [expr {([clock milliseconds] - [dict get $pool started $folder]) / 1000.0}]
    set text [read_log [file join $folder deck.log]]
    set problems [problems "$text\n[read_log [file join $folder deck.err]]"]
    if {$status} {
        lappend problems "exit status not zero"
    }
    if {[llength $problems]} {
        dict set pool failed $folder "[lindex $problems 0]; see [file join $folder deck.log] and deck.err"
    } else {
        dict set pool done $folder $text
    }
    dict incr pool running -1
}

proc spice::read_log {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# The lines of a log that make its results worthless
proc spice::problems {text} {
    variable error_pattern
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase $error_pattern $line]} {
            lappend found [string range [string trim $line] 0 199]
        }
    }
    return $found
}

# Every "name = number" line of a log, as a dict of name to the list of its values in order
proc spice::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][\w.()]*)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
    }
    return $found
}

# The one value of a figure, as a number, or an error
proc spice::value {values name} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        error "ngspice gave no value for $name"
    }
    set list [dict get $values $name]
    if {[llength $list] != 1} {
        error "ngspice printed $name [llength $list] times"
    }
    set value [lindex $list 0]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "ngspice gave $name as \"$value\", not a finite number"
    }
    return [expr {double($value)}]
}

# Number of transient analyses that a log shows
proc spice::transients {text} {
    return [regexp -all -line {^Initial Transient Solution} $text]
}

proc spice::format_points {points} {
    set words {}
    foreach {time volts} $points {
        lappend words [format %.9g $time] [format %.6g $volts]
    }
    return $words
}

# A PWL vector for alter, as ngspice reads one
proc spice::alter_pwl {source points} {
    return "alter @$source\[pwl\] = \[ [join [format_points $points]] \]"
}

# A transient to end (s), at the characteriser's maximum step unless another is given
proc spice::tran {end {step ""}} {
    variable max_step
    if {$step eq ""} {
        set step $max_step
    }
    return [format "tran %.4g %.6g 0 %.4g" [expr {$step / 10}] $end $step]
}
