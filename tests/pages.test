package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check pages.tcl]
set cases [file join $root tests cases pages]
set case_run [file join $cases run]
set run_folder [file join $root build tests pages]
set spec_folder [file join $root build signoff isdor spec]

proc case {name} {
    return [file join $::cases $name]
}

# A run folder whose kit log at tt gives the delay as written
proc delay_run {name value} {
    set folder [file join $::run_folder $name]
    file delete -force $folder
    foreach corner {tt ss} {
        file mkdir [file join $folder kit $corner]
        file copy [file join $::case_run kit $corner run.log] [file join $folder kit $corner run.log]
        file copy -force [file join $::case_run upset] [file join $folder upset]
    }
    set stream [open [file join $folder kit tt run.log] w]
    puts $stream "dom_and2_x1_delay_ps = $value\ndom_and2_x1_delay_ratio = 0.991619"
    close $stream
    return $folder
}

# ---------------------------------------------------------------- case pages

test pages-good {every figure of the case page matches the case run} -body {
    pages::check [case good.md] $case_run
} -result {}

test pages-stale {a figure that no longer rounds from the run fails with its line} -body {
    pages::check [case stale.md] $case_run
} -match glob -result {{*stale.md line 5: 86.8 on the page, kit.dom_and2_x1_delay_ps at tt gives 86.9}}

test pages-rounding-edge {a figure half a last digit from the run passes, above and below} -body {
    list [pages::check [case good.md] [delay_run above 86.95]] [pages::check [case good.md] [delay_run below 86.85]]
} -result {{} {}}

test pages-rounding-past {a figure just past half a last digit from the run fails, above and below} -body {
    list [llength [pages::check [case good.md] [delay_run above_past 86.951]]] \
        [llength [pages::check [case good.md] [delay_run below_past 86.849]]]
} -result {1 1}

test pages-unit {a figure printed in another unit than its source's fails} -body {
    pages::check [case unit.md] $case_run
} -match glob -result {{*unit.md line 5: 86.9 ns on the page, but kit.dom_and2_x1_delay_ps is in ps}}

test pages-garbled {a value cell that holds no figure is an error} -body {
    pages::check [case garbled.md] $case_run
} -returnCodes error -match glob -result {*garbled.md line 6, ss: "n/a" is not a figure}

test pages-unknown-figure {a source that the run did not print is an error} -body {
    pages::check [case unknown.md] $case_run
} -returnCodes error -result {figure dom_and2_x1_delay_rate is missing}

test pages-missing-log {a bench without a log in the run folder is an error} -body {
    pages::check [case good.md] [file join $cases no_such_run]
} -returnCodes error -match glob -result {bench kit at tt: 0 logs in *no_such_run/kit/tt, not one}

test pages-missing-page {a missing page is an error} -body {
    pages::check [case no_such.md] $case_run
} -returnCodes error -match glob -result {*no_such.md*}

test pages-unsourced {a table of corner figures without a Source column is named} -body {
    pages::unsourced [case unsourced.md]
} -match glob -result {{*unsourced.md line 3: a table of corner figures without a Source column}}

test pages-unsourced-good {the case page's tables all name their sources or hold no corner figures} -body {
    pages::unsourced [case good.md]
} -result {}

# ---------------------------------------------------------------- the cell pages

foreach page [lsort [glob -directory [file join $root doc cells] *.md]] {
    set name [file rootname [file tail $page]]
    test pages-$name-sourced "every corner table of the $name page names its source" -body {
        pages::unsourced $page
    } -result {}

    test pages-$name-run "every sourced figure of the $name page matches the last signoff run" -body {
        join [pages::check $page $spec_folder] \n
    } -result {}
}

cleanupTests
