# An ngspice session in pipe mode, for the searches that decide each transient from the last.
# Every answer is read up to a mark that the session echoes after the commands, and a line that
# voids the results, or the end of ngspice's output before the mark, is an error.

namespace eval pipe {
    # the session: its channel and the marks sent, and its transcript
    variable session {}
    variable transcript ""
}

# Starts ngspice in a run folder that holds the kit's start-up file
proc pipe::open_session {folder} {
    variable session
    variable transcript
    set init [file join [spice::kit_folder] .spiceinit]
    if {![file exists $init]} {
        error "the kit's ngspice start-up file $init is missing"
    }
    file mkdir $folder
    file copy -force $init [file join $folder .spiceinit]
    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) $spice::pdk_root
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    set transcript [open [file join $folder session.log] w]
    set here [pwd]
    cd $folder
    set channel [open [list | ngspice -p 2>@1] r+]
    cd $here
    fconfigure $channel -buffering line -translation lf
    set session [dict create channel $channel count 0]
    send {set num_threads=1}
}

proc pipe::close_session {} {
    variable session
    variable transcript
    if {[dict exists $session channel]} {
        set channel [dict get $session channel]
        catch {puts $channel quit}
        catch {close $channel}
    }
    set session {}
    if {$transcript ne ""} {
        close $transcript
        set transcript ""
    }
}

# Sends commands and returns the lines that ngspice printed for them
proc pipe::send {commands} {
    variable session
    variable transcript
    if {![dict exists $session channel]} {
        error "no ngspice session is open"
    }
    set channel [dict get $session channel]
    dict incr session count
    set mark "@@mark [dict get $session count]"
    foreach command [split $commands \n] {
        puts $channel $command
    }
    puts $channel "echo $mark"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended before it answered: [join [lrange $lines end-5 end] { | }]"
        }
        if {$transcript ne ""} {
            puts $transcript $line
        }
        if {$line eq $mark} {
            break
        }
        lappend lines $line
    }
    set problems [spice::problems [join $lines \n]]
    if {[llength $problems]} {
        error "ngspice: [lindex $problems 0] (after: [lindex [split $commands \n] end])"
    }
    return $lines
}
