# Stands in for "ngspice -p" in the upset tests: answers each command from a case file, whose
# blocks are a line ">>> GLOB" and the lines printed for a command matching GLOB. "echo TEXT"
# prints TEXT, and a block ">>> GLOB" followed by "@@exit" ends the program.
set blocks {}
set in [open [lindex $argv 0]]
foreach line [split [read $in] \n] {
    if {[regexp {^>>> (.*)$} $line -> pattern]} {
        lappend blocks $pattern {}
    } elseif {[llength $blocks]} {
        lset blocks end [list {*}[lindex $blocks end] $line]
    }
}
close $in
fconfigure stdout -buffering line
while {[gets stdin command] >= 0} {
    puts "ngspice 1 -> $command"
    if {[regexp {^echo (.*)$} $command -> text]} {
        puts $text
        continue
    }
    if {$command eq "quit"} {
        exit 0
    }
    foreach {pattern lines} $blocks {
        if {[string match $pattern $command]} {
            foreach line $lines {
                if {$line eq "@@exit"} {
                    exit 0
                }
                puts $line
            }
            break
        }
    }
}
