package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set run_folder [file join $root build tests block]
file mkdir $run_folder

set sta_script [file join $root block sta.tcl]
set sdc [file join $root block block.sdc]
set committed_report [file join $root block timing.rpt]
set tree [file join $root block tree.v]
set bench [file join $root block tree_tb.v]
set models [file join $root verilog isdor.v]

# Every run is bounded, and a run that times out fails like any other error.
set time_limit 600

proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# ---------------------------------------------------------------- timing runs and reports

# Runs block/sta.tcl with the given BLOCK_ settings and returns its report. The settings apply to
# this run only, and a setting given as {} is passed on empty.
proc run_sta {report settings} {
    set saved {}
    foreach name {BLOCK_NETLIST BLOCK_SPEF BLOCK_SDC BLOCK_REPORT} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} [dict merge $settings [list BLOCK_REPORT $report]] {
        set ::env($name) $value
    }
    file delete $report
    set failed [catch {
        exec timeout $::time_limit sta -no_init -no_splash -exit $::sta_script 2>@1
    } output]
    foreach name {BLOCK_NETLIST BLOCK_SPEF BLOCK_SDC BLOCK_REPORT} {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    if {$failed} {
        error $output
    }
    if {![file isfile $report]} {
        error "block/sta.tcl wrote no report $report:\n$output"
    }
    return $report
}

# Reads a timing report as block/sta.tcl writes it. A line of any other form is an error, and so
# is a report without both sections.
proc read_report {path} {
    set header {}
    set inputs {}
    set worst {}
    set arcs {}
    set section header
    set number 0
    foreach line [split [string trimright [read_file $path] \n] \n] {
        incr number
        if {$section eq "header" && [string index $line 0] eq "#"} {
            lappend header $line
        } elseif {$section eq "header"
                && [regexp {^(netlist|parasitics|constraints|liberty tt|liberty ss|period)\s+(\S.*)$} $line -> key value]} {
            lappend inputs $key $value
        } elseif {$line eq ""} {
            continue
        } elseif {$line eq "Worst slack"} {
            set section worst
        } elseif {$line eq "Constraint arcs of the domino gates"} {
            set section arcs
        } elseif {$section eq "worst" && [regexp {^check\s+corner\s+slack \(ps\)\s+arc\s+endpoint} $line]} {
            continue
        } elseif {$section eq "arcs" && [regexp {^arc\s+level\s+from\s+pins\s+tt \(ps\)\s+ss \(ps\)} $line]} {
            continue
        } elseif {$section eq "worst"
                && [regexp {^(setup|hold)\s+(tt|ss)\s+(-?\d+\.\d)\s+(\S+)\s+(\S+) (rise|fall)$} $line -> check corner slack arc endpoint edge]} {
            lappend worst [dict create check $check corner $corner slack $slack arc $arc \
                endpoint $endpoint edge $edge path {}]
        } elseif {$section eq "worst" && [llength $worst] > 0 && [regexp {^    path (\S.*)$} $line -> pins]} {
            lset worst end [dict replace [lindex $worst end] path $pins]
        } elseif {$section eq "arcs"
                && [regexp {^(\w+)\s+([12])\s+(\S+)\s+(\d+)\s+(-?\d+\.\d)\s+(-?\d+\.\d)\s+(\S+) (rise|fall)$} $line -> arc level from pins tt ss endpoint edge]} {
            lappend arcs [dict create arc $arc level $level from $from pins $pins tt $tt ss $ss \
                endpoint $endpoint edge $edge]
        } else {
            error "$path, line $number cannot be read: \"$line\""
        }
    }
    if {[llength $header] == 0 || [llength $inputs] == 0} {
        error "$path has no header naming its generator and inputs"
    }
    if {[llength $worst] == 0} {
        error "$path has no worst slack"
    }
    if {[llength $arcs] == 0} {
        error "$path has no constraint arcs"
    }
    return [dict create header $header inputs $inputs worst $worst arcs $arcs]
}

# Differences between two reports. Slacks may differ by up to 1 ps, everything else not at all.
proc report_differences {committed fresh} {
    set differences {}
    foreach part {header inputs} {
        if {[dict get $committed $part] ne [dict get $fresh $part]} {
            lappend differences "$part: [dict get $committed $part], now [dict get $fresh $part]"
        }
    }
    foreach {part numbers} {worst slack arcs {tt ss}} {
        set old [dict get $committed $part]
        set new [dict get $fresh $part]
        if {[llength $old] != [llength $new]} {
            lappend differences "$part: [llength $old] rows, now [llength $new]"
            continue
        }
        foreach row_old $old row_new $new {
            foreach key [dict keys $row_old] {
                set a [dict get $row_old $key]
                set b [dict get $row_new $key]
                if {$key in $numbers} {
                    if {abs($a - $b) > 1.0} {
                        lappend differences "$part row [dict values $row_new]: $key $a ps, now $b ps"
                    }
                } elseif {$a ne $b} {
                    lappend differences "$part row [dict values $row_new]: $key $a, now $b"
                }
            }
        }
    }
    return $differences
}

# Worst rows of one check, as corner, arc, first pin of the path, endpoint and sign of the slack
proc worst_rows {report check} {
    set rows {}
    foreach row [dict get $report worst] {
        if {[dict get $row check] eq $check} {
            lappend rows [dict get $row corner] [dict get $row arc] [lindex [dict get $row path] 0] \
                [dict get $row endpoint] [expr {[dict get $row slack] < 0 ? "negative" : "met"}]
        }
    }
    return $rows
}

# A flat structural netlist's nets as a lumped SPEF: each net is a star of 100 ohm resistors
# from its driver, with its capacitance shared by its nodes. The net named skip is left out.
proc write_lumped_spef {netlist path capacitance {skip ""}} {
    set text [regsub -all -line {//.*$} [read_file $netlist] {}]
    set ports {}
    foreach {- direction names} [regexp -all -inline {\m(input|output)\s+([^;]+);} $text] {
        foreach name [regexp -all -inline {\w+} $names] {
            dict set ports $name [expr {$direction eq "input" ? "I" : "O"}]
        }
    }
    set nets {}
    foreach {- instance connections} [regexp -all -inline {\n\s*\w+\s+(\w+)\s*\(([^;]*)\);} $text] {
        foreach {- pin net} [regexp -all -inline {\.(\w+)\((\w+)\)} $connections] {
            dict lappend nets $net [list $instance:$pin [expr {$pin in {X Y} ? "O" : "I"}]]
        }
    }
    set out [open $path w]
    puts $out "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"tree\"\n*DATE \"\"\n*VENDOR \"\"\n*PROGRAM \"\"\n*VERSION \"\""
    puts $out "*DESIGN_FLOW \"\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]"
    puts $out "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n*PORTS"
    dict for {name direction} $ports {
        puts $out "$name $direction"
    }
    dict for {net pins} $nets {
        if {$net eq $skip} {
            continue
        }
        set nodes {}
        set driver ""
        puts $out "\n*D_NET $net $capacitance\n*CONN"
        if {[dict exists $ports $net]} {
            puts $out "*P $net [dict get $ports $net]"
            lappend nodes $net
            if {[dict get $ports $net] eq "I"} {
                set driver $net
            }
        }
        foreach pin $pins {
            lassign $pin node direction
            puts $out "*I $node $direction"
            lappend nodes $node
            if {$direction eq "O"} {
                set driver $node
            }
        }
        puts $out "*CAP"
        set count 0
        foreach node $nodes {
            puts $out "[incr count] $node [expr {$capacitance / [llength $nodes]}]"
        }
        puts $out "*RES"
        set count 0
        foreach node $nodes {
            if {$node ne $driver} {
                puts $out "[incr count] $driver $node 100"
            }
        }
        puts $out "*END"
    }
    close $out
}

# ---------------------------------------------------------------- timing cases

test timing-cases-copy-sdc {each timing case is block/block.sdc with one command added at its end} -body {
    set base [read_file $sdc]
    lmap name {block_early_input block_late_input block_late_rise} {
        set text [read_file [file join $cases $name.sdc]]
        set added [string range $text [string length $base] end]
        list $name [string equal -length [string length $base] $base $text] \
            [regexp -all -line {^[a-z_]+ } $added]
    }
} -result {{block_early_input 1 1} {block_late_input 1 1} {block_late_rise 1 1}}

test timing-report-current {block/timing.rpt is what block/sta.tcl writes now, slacks within 1 ps} -body {
    set fresh [run_sta [file join $run_folder timing.rpt] {}]
    report_differences [read_report $committed_report] [read_report $fresh]
} -result {}

test timing-report-inputs {block/timing.rpt names its generator and its inputs in its first lines} -body {
    set report [read_report $committed_report]
    list [string match "# * generated by block/sta.tcl with OpenSTA *" [lindex [dict get $report header] 0]] \
        [dict keys [dict get $report inputs]]
} -result {1 {netlist parasitics constraints {liberty tt} {liberty ss} period}}

test timing-met {the block meets setup and hold at tt and ss under block/block.sdc} -body {
    set report [read_report [run_sta [file join $run_folder timing.rpt] {}]]
    lmap row [dict get $report worst] {
        list [dict get $row check] [dict get $row corner] [expr {[dict get $row slack] >= 0 ? "met" : "violated"}]
    }
} -result {{setup tt met} {hold tt met} {setup ss met} {hold ss met}}

# Level 2 sees block inputs only through the rising A to Y arc of level 1. Of the 37 data pins of
# level 1 (15 dom_and2_x1, a dom_and3_x1 and a dom_and4_x1), one is tied high, and of the 24 of
# level 2 (8 dom_or2_x1, a dom_or4_x1 and a dom_ao22_x1), one is tied low.
test timing-arcs {every constraint arc of the domino gates is timed on level 1 from the inputs and on level 2 from level 1} -body {
    set report [read_report [run_sta [file join $run_folder timing.rpt] {}]]
    lmap row [dict get $report arcs] {
        list [dict get $row arc] [dict get $row level] [dict get $row from] [dict get $row pins]
    }
} -result {{setup_rising 1 inputs 36} {hold_rising 1 inputs 36} {setup_falling 1 inputs 36} {hold_falling 1 inputs 36} {setup_rising 2 level-1 23} {hold_rising 2 level-1 23} {setup_falling 2 level-1 23} {hold_falling 2 level-1 23} {setup_falling 2 inputs 23} {hold_falling 2 inputs 23}}

test timing-early-input {an input that rises before its launching falling edge fails hold_falling at tt and ss} -body {
    set report [read_report [run_sta [file join $run_folder early_input.rpt] \
        [list BLOCK_SDC [file join $cases block_early_input.sdc]]]]
    worst_rows $report hold
} -result {tt hold_falling a5 l1_and_2/A negative ss hold_falling a5 l1_and_2/A negative}

test timing-late-input {an input that falls after the next rising edge fails setup_rising at tt and ss} -body {
    set report [read_report [run_sta [file join $run_folder late_input.rpt] \
        [list BLOCK_SDC [file join $cases block_late_input.sdc]]]]
    worst_rows $report setup
} -result {tt setup_rising a10 l1_and_5/B negative ss setup_rising a10 l1_and_5/B negative}

# The output setup fails as well, so the arc table shows the level-2 check. With the high phase
# cut, the inputs also fall only 0.55 ns after CLK rises, and at ss that is shorter than the
# hold_rising of the dom_and4_x1's A pin, whose four-high stack keeps dyn discharging longer than
# a dom_and2_x1 does, so that level-1 hold fails at ss as well.
test timing-late-rise {a level-1 output rising after CLK falls at level 2 fails setup_falling at tt and ss} -body {
    set report [read_report [run_sta [file join $run_folder late_rise.rpt] \
        [list BLOCK_SDC [file join $cases block_late_rise.sdc]]]]
    set rows {}
    foreach row [dict get $report arcs] {
        if {[dict get $row tt] < 0 || [dict get $row ss] < 0} {
            lappend rows [list [dict get $row arc] [dict get $row level] [dict get $row from] \
                [expr {[dict get $row tt] < 0}] [expr {[dict get $row ss] < 0}]]
        }
    }
    set rows
} -result {{hold_rising 1 inputs 0 1} {setup_falling 2 level-1 1 1}}

# ---------------------------------------------------------------- inputs that cannot be read

test timing-missing-sdc {a missing SDC stops block/sta.tcl, and no report is written} -body {
    set report [file join $run_folder missing.rpt]
    catch {run_sta $report [list BLOCK_SDC [file join $cases block_no_such.sdc]]} message
    list [string match "*constraints */block_no_such.sdc is missing*" $message] [file exists $report]
} -result {1 0}

test timing-routed-without-spef {a routed netlist without its SPEF stops block/sta.tcl} -body {
    set folder [file join $run_folder routed_no_spef]
    file delete -force $folder
    file mkdir $folder
    file copy $tree [file join $folder 6_final.v]
    catch {run_sta [file join $folder timing.rpt] [list BLOCK_NETLIST [file join $folder 6_final.v]]} message
    string match "*parasitics */routed_no_spef/6_final.spef is missing*" $message
} -result 1

test timing-spef-read {a SPEF of every net is read at both corners and lowers every worst setup slack} -body {
    set folder [file join $run_folder routed_lumped]
    file delete -force $folder
    file mkdir $folder
    file copy $tree [file join $folder 6_final.v]
    write_lumped_spef $tree [file join $folder 6_final.spef] 0.005
    set routed [read_report [run_sta [file join $folder timing.rpt] [list BLOCK_NETLIST [file join $folder 6_final.v]]]]
    set plain [read_report [run_sta [file join $run_folder timing.rpt] [list BLOCK_NETLIST $tree]]]
    set lower {}
    foreach old [dict get $plain worst] new [dict get $routed worst] {
        if {[dict get $new check] eq "setup"} {
            lappend lower [dict get $new corner] [expr {[dict get $new slack] < [dict get $old slack]}]
        }
    }
    list [dict get [dict get $routed inputs] parasitics] $lower
} -result {build/tests/block/routed_lumped/6_final.spef {tt 1 ss 1}}

test timing-spef-partial {a SPEF that leaves a net out stops block/sta.tcl} -body {
    set folder [file join $run_folder routed_partial]
    file delete -force $folder
    file mkdir $folder
    file copy $tree [file join $folder 6_final.v]
    write_lumped_spef $tree [file join $folder 6_final.spef] 0.005 l1_3
    catch {run_sta [file join $folder timing.rpt] [list BLOCK_NETLIST [file join $folder 6_final.v]]} message
    string match "*6_final.spef leaves nets of *6_final.v without parasitics*" $message
} -result 1

# ---------------------------------------------------------------- logic simulation

# Compiles and runs block/tree_tb.v on a netlist with the given testbench parameters, and returns
# its mismatch lines, its counts of expected ones and its totals. Any other output is an error,
# and so is a run that checks nothing.
proc simulate {netlist {parameters {}}} {
    set program [file join $::run_folder tree_tb.vvp]
    file delete $program
    set options [lmap {name value} $parameters {string cat -Ptree_tb. $name = $value}]
    catch {exec timeout $::time_limit iverilog -g2012 -gspecify {*}$options -o $program \
        $::bench $netlist $::models 2>@1} compiled
    foreach line [split $compiled \n] {
        if {$line ne "" && ![regexp {^\S+isdor\.v:\d+: warning: Timing checks are not supported\.\s*$} $line]} {
            error "iverilog: $compiled"
        }
    }
    if {![file isfile $program]} {
        error "iverilog wrote no program: $compiled"
    }
    set output [exec timeout $::time_limit vvp -n $program]

    set mismatches {}
    set ones ""
    set totals ""
    set finished 0
    foreach line [split $output \n] {
        if {[regexp {^mismatch vector \d+ (low|high) \S+ = [01xz], expected [01]$} $line]} {
            lappend mismatches $line
        } elseif {[regexp {^ones((?: \d+){10})$} $line -> counts]} {
            set ones [string trim $counts]
        } elseif {[regexp {^vectors (\d+) checks (\d+) mismatches (\d+)$} $line -> vectors checks wrong]} {
            set totals [list $vectors $checks $wrong]
        } elseif {[regexp {^\S+tree_tb\.v:\d+: \$finish called at \d+ \(1ps\)$} $line]} {
            set finished 1
        } else {
            error "vvp printed a line that cannot be read: \"$line\""
        }
    }
    if {!$finished || $totals eq "" || $ones eq ""} {
        error "the testbench did not finish:\n$output"
    }
    lassign $totals vectors checks wrong
    if {$vectors == 0 || $checks == 0} {
        error "the testbench compares nothing: $vectors vectors, $checks checks"
    }
    if {$wrong != [llength $mismatches]} {
        error "the testbench counts $wrong mismatches and prints [llength $mismatches]"
    }
    return [dict create mismatches $mismatches ones $ones vectors $vectors checks $checks]
}

test sim-clock {the testbench runs the clock of block/block.sdc, and applies inputs within its input delays} -body {
    set constraints [read_file $sdc]
    set text [read_file $bench]
    regexp -line {^create_clock .*-period ([0-9.]+)} $constraints -> period
    regexp -line {^set_input_delay .*-min ([0-9.]+)} $constraints -> earliest
    regexp -line {^set_input_delay .*-max ([0-9.]+)} $constraints -> latest
    regexp {localparam real PERIOD = ([0-9.]+);} $text -> bench_period
    regexp {localparam real APPLY = ([0-9.]+);} $text -> apply
    list [expr {$bench_period == $period}] [expr {$apply >= $earliest && $apply <= $latest}]
} -result {1 1}

test sim-tree {block/tree.v computes y and y0_n for every vector, with each output seen at 0 and 1} -body {
    set result [simulate $tree]
    set seen [lmap count [dict get $result ones] {expr {$count > 0 && $count < [dict get $result vectors]}}]
    list [dict get $result vectors] [dict get $result checks] [dict get $result mismatches] $seen
} -result {200 4400 {} {1 1 1 1 1 1 1 1 1 1}}

test sim-planted {a wrong expectation planted by the test is reported as the one mismatch} -body {
    dict get [simulate $tree {PLANTED_VECTOR 5 PLANTED_OUTPUT 3}] mismatches
} -result {{mismatch vector 5 high y3 = 0, expected 1}}

test sim-no-vectors {a testbench run without vectors fails as comparing nothing} -body {
    simulate $tree {VECTORS 0}
} -returnCodes error -result {the testbench compares nothing: 0 vectors, 0 checks}

cleanupTests
