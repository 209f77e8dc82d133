# Runs every tests/*.test file and ends on the line "N passed, N failed"

set folder [file dirname [file normalize [info script]]]

# misses.txt: test name, then its reason
set misses [dict create]
set in [open [file join $folder misses.txt]]
foreach line [split [read $in] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    regexp {^(\S+)\s*(.*)$} $line -> name reason
    dict set misses $name $reason
}
close $in

set passed 0
set failed 0
set broken 0
set seen {}

proc report_failure {name details} {
    global misses failed seen
    lappend seen $name
    if {[dict exists $misses $name]} {
        puts "miss $name: [dict get $misses $name]"
        return
    }
    puts "FAILED $name"
    foreach line $details {
        puts "    $line"
    }
    incr failed
}

proc report_pass {name} {
    global misses passed broken seen
    lappend seen $name
    incr passed
    if {[dict exists $misses $name]} {
        puts "misses.txt lists $name, which passes now; remove its row"
        set broken 1
    }
}

set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    report_failure tests/*.test {"no test files"}
}

foreach file $files {
    set label [file tail $file]
    set pipe [open |[list [info nameofexecutable] $file -verbose {body error pass skip} 2>@1] r]
    set output [read $pipe]
    set status [catch {close $pipe}]

    set passes 0
    set failures 0
    set details {}
    set current ""
    set total ""
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            report_pass $name
            incr passes
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name reason]} {
            # a skipped test has not shown anything, so it counts as failed
            report_failure $name [list "skipped: $reason"]
            incr failures
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            report_failure $name $details
            incr failures
            set current ""
            set details {}
        } elseif {$current eq "" && [regexp {^==== (\S+) .* FAILED$} $line -> name]} {
            set current $name
            set details {}
        } elseif {$current ne ""} {
            lappend details $line
        } elseif {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> all pass skip fail]} {
            set total [list $all [expr {$pass}] [expr {$skip + $fail}]]
        }
    }

    # a file that stopped early or whose counts disagree fails as a whole
    if {$status || $total eq "" || [lindex $total 1] != $passes || [lindex $total 2] != $failures} {
        report_failure $label [lrange [split [string trimright $output \n] \n] end-20 end]
    }
}

foreach name [dict keys $misses] {
    if {$name ni $seen} {
        puts "misses.txt lists $name, which no test file runs; remove its row"
        set broken 1
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $broken}]
