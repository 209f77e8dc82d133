package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set cases [file join $root tests cases]
set run_folder [file join $root build tests char]
set limits [file join $root signoff isdor.limits.toml]
set corners [spec::corners $limits]
set typical_lib [char::kit_lib [spec::corner $corners tt]]
set slow_lib [char::kit_lib [spec::corner $corners ss]]

proc case {name} {
    return [file join $::cases $name]
}

proc case_text {name} {
    set in [open [case $name]]
    set text [read $in]
    close $in
    return $text
}

# The extracted netlists that the ngspice tests run, written once by signoff extract
proc extracted {args} {
    global root
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract signoff/isdor.toml {*}$args 2>@1} output]
    cd $here
    if {$failed} {
        error "signoff extract failed: $output"
    }
}

# The driver waveforms of the committed Liberty of a corner
proc committed_drivers {corner} {
    return [waveform::from_liberty [file join $::root lib [spec::lib_name $corner]]]
}

# One constraint table of a pin of a cell in a Liberty file, as rows of numbers
proc constraint_table {path cell pin kind} {
    set text [kit_reference::read_liberty $path]
    set body [kit_reference::one_group $text cell $cell "Liberty $path"]
    set body [kit_reference::one_group $body pin $pin "Liberty $path cell $cell"]
    foreach timing [kit_reference::groups $body timing "" "Liberty $path pin $pin"] {
        if {[regexp "timing_type\\s*:\\s*$kind\\s*;" $timing] && [regexp {values\s*\(([^)]*)\)} $timing -> content]} {
            set rows {}
            foreach {-> row} [regexp -all -inline {"([^"]*)"} $content] {
                lappend rows [lmap word [split $row ,] {expr {double([string trim $word])}}]
            }
            return $rows
        }
    }
    error "Liberty $path: pin $pin of $cell has no $kind table"
}

# ---------------------------------------------------------------- corners, grid and netlists

test corners-locked {the corners come from the locked specification} -body {
    lmap corner $corners {list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]}
} -result {{tt tt 1.2 25.0} {ss ss 1.08 125.0}}

test corners-missing {a missing limits file is an error} -body {
    spec::corners [case no_such.toml]
} -returnCodes error -match glob -result {limits file *no_such.toml is missing}

test corners-garbled {a corner value that cannot be read is an error} -body {
    spec::corners [case char_limits_garbled.toml]
} -returnCodes error -match glob -result {*line 6, vdd is not a number: "\[1.2"}

test corners-no-temp {a corner without temp is an error} -body {
    spec::corners [case char_limits_no_temp.toml]
} -returnCodes error -match glob -result {*the corner at line 3 has no temp}

test lib-names {the Liberty files are named after the kit's} -body {
    lmap corner $corners {spec::lib_name $corner}
} -result {isdor_tt_1p20V_25C.lib isdor_ss_1p08V_125C.lib}

test grid-kit {the grid is the kit's 7 by 7 and its 4 by 4 constraint slews} -body {
    set grid [spec::grid $typical_lib]
    list [dict get $grid slews] [dict get $grid loads] [dict get $grid constraint_slews]
} -result {{0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} {0.0186 0.51636 1.263 2.5074}}

test grid-missing {a missing kit Liberty is an error} -body {
    spec::grid [case no_such.lib]
} -returnCodes error -match glob -result {Liberty *no_such.lib is missing}

test grid-garbled {a slew index that goes back is an error} -body {
    spec::grid [case char_grid_garbled.lib]
} -returnCodes error -match glob -result {*index_1 does not increase*}

test grid-no-constraint {a Liberty without a constraint template is an error} -body {
    spec::grid [case char_grid_no_constraint.lib]
} -returnCodes error -match glob -result {*has 0 templates over constrained_pin_transition and related_pin_transition, not one}

test netlist-missing {a missing netlist is an error} -body {
    spec::netlist [case no_such.spice] inv_x1
} -returnCodes error -match glob -result {netlist *no_such.spice is missing}

test netlist-garbled {a line that is no device is an error} -body {
    spec::netlist [case char_netlist_garbled.spice] inv_x1
} -returnCodes error -match glob -result {*line 5: cannot read "this line holds no device"}

test netlist-unended {a subcircuit that never ends is an error} -body {
    spec::netlist [case char_netlist_unended.spice] inv_x1
} -returnCodes error -match glob -result {*has no whole subcircuit inv_x1}

test netlist-other-cell {a netlist of another cell is an error} -body {
    spec::netlist [case char_netlist_garbled.spice] buf_x2
} -returnCodes error -match glob -result {*defines inv_x1, not buf_x2}

test netlist-ports {a port that the cell does not have is an error} -body {
    bench::instance inv_x1 [spec::netlist [case char_netlist_ports.spice] inv_x1] [bench::cell inv_x1]
} -returnCodes error -match glob -result {the netlist of inv_x1 has ports A B Y VDD VSS, and the characteriser expects *}

test cell-unknown {a cell that the characteriser does not know is an error} -body {
    bench::cell dom_and3_x1
} -returnCodes error -result {the characteriser does not know the cell dom_and3_x1}

# ---------------------------------------------------------------- driver waveforms

test edge-dipping-case {the raw case edge dips below its start and is not monotonic} -body {
    lassign [waveform::read_columns [case char_dipping_edge.txt]] times volts
    set start [lindex $volts 0]
    set swing [expr {[lindex $volts end] - $start}]
    set lowest [tcl::mathfunc::min {*}$volts]
    set falls 0
    for {set i 1} {$i < [llength $volts]} {incr i} {
        if {[lindex $volts $i] <= [lindex $volts $i-1]} {
            incr falls
        }
    }
    list [expr {($lowest - $start) / $swing < -0.009}] [expr {$falls > 200}]
} -result {1 1}

test edge-dipping-row {a raw dipping edge gives a strictly increasing row from share 0 to share 1} -body {
    lassign [waveform::read_columns [case char_dipping_edge.txt]] times volts
    set row [waveform::reduce $times $volts]
    set rising 1
    for {set i 1} {$i < [llength $row]} {incr i} {
        if {!([lindex $row $i] > [lindex $row $i-1])} {
            set rising 0
        }
    }
    list [llength $row] [lindex $row 0] $rising [lindex $waveform::shares 0] [lindex $waveform::shares end]
} -result {25 0.0 1 0 1}

test edge-dipping-slew {the row keeps the raw edge's 20 % to 80 % span} -body {
    lassign [waveform::read_columns [case char_dipping_edge.txt]] times volts
    set row [waveform::reduce $times $volts]
    set start [lindex $volts 0]
    set swing [expr {[lindex $volts end] - $start}]
    foreach share {0.2 0.8} {
        set crossing($share) [waveform::last_crossing $times [lmap volt $volts {expr {($volt - $start) / $swing}}] $share]
    }
    set raw [expr {($crossing(0.8) - $crossing(0.2)) * 1e9}]
    expr {abs([drivers::slew_of $row] / $raw - 1.0) < 1e-9}
} -result 1

test edge-cut-short {an edge that has not settled at its end is an error} -body {
    lassign [waveform::read_columns [case char_edge_cut_short.txt]] times volts
    waveform::reduce $times $volts
} -returnCodes error -match glob -result {the edge has not settled at its end*}

test edge-no-swing {a flat record is an error} -body {
    waveform::reduce {0 1e-9 2e-9 3e-9} {0 0 0.0001 0}
} -returnCodes error -match glob -result {the edge has no swing*}

test edge-missing {a missing raw edge is an error} -body {
    waveform::read_columns [case no_such_edge.txt]
} -returnCodes error -match glob -result {waveform file *no_such_edge.txt is missing}

test edge-garbled {a raw edge with a line that is not two numbers is an error} -body {
    waveform::read_columns [case char_bisect_good.txt]
} -returnCodes error -match glob -result {*line 1 is not two numbers*}

test shaped-slew {a row stretched to a slew spans that slew from 20 % to 80 %, with 50 % at time 0} -body {
    lassign [waveform::read_columns [case char_dipping_edge.txt]] times volts
    lassign [waveform::shaped [waveform::reduce $times $volts] 0.5] shaped shares
    list [format %.6f [expr {[waveform::interpolate $shares $shaped 0.8] - [waveform::interpolate $shares $shaped 0.2]}]] \
        [format %.6f [waveform::interpolate $shares $shaped 0.5]]
} -result {0.500000 0.000000}

test nearest-row {a slew takes the row of the nearest index, the first of two equally near} -body {
    set table [dict create slews {0.25 0.75 1.25} rows {first second third}]
    list [waveform::nearest $table 0.51] [waveform::nearest $table 0.49] [waveform::nearest $table 0.5] [waveform::nearest $table 9]
} -result {second first first third}

test committed-waveforms {each committed Liberty names both driver waveforms on every input pin} -body {
    set missing {}
    foreach corner $corners {
        set path [file join $root lib [spec::lib_name $corner]]
        committed_drivers $corner
        set text [kit_reference::read_liberty $path]
        foreach {-> pin body} [regexp -all -inline {pin \((\w+)\) \{(.*?)\n    \}} $text] {
            if {[regexp {direction : input;} $body] && !([regexp {driver_waveform_rise : "kit_inverter_rise";} $body]
                    && [regexp {driver_waveform_fall : "kit_inverter_fall";} $body])} {
                lappend missing "[dict get $corner name] $pin"
            }
        }
    }
    set missing
} -result {}

# ---------------------------------------------------------------- bisection

proc edge_at {at offset} {
    expr {$offset >= $at}
}

test bisect-found {a bisection ends within its resolution of the edge, on the passing side} -body {
    set found [bisect::solve -1.0 2.0 [bisect::halvings -1.0 2.0 0.001] {edge_at 0.3}]
    list [expr {$found >= 0.3}] [expr {$found - 0.3 < 0.001}]
} -result {1 1}

test bisect-passes-both {a bracket in which the cell passes at both ends holds no edge} -body {
    bisect::solve 0.5 2.0 10 {edge_at 0.3}
} -returnCodes error -result {the bracket 0.5 to 2 holds no edge: the cell passes at both ends}

test bisect-fails-both {a bracket in which the cell fails at both ends holds no edge} -body {
    bisect::solve -2.0 0.1 10 {edge_at 0.3}
} -returnCodes error -result {the bracket -2 to 0.1 holds no edge: the cell fails at both ends}

test bisect-replay {the replay of a session's bisection gives its passing end} -body {
    bisect::replay [spice::values [case_text char_bisect_good.txt]] b -1e-10 1e-10 3 max le 0.12
} -result -2.5e-11

test bisect-replay-no-edge {a session whose bracket holds no edge gives no number} -body {
    bisect::replay [spice::values [case_text char_bisect_no_edge.txt]] b -1e-10 1e-10 3 max le 0.12
} -returnCodes error -match glob -result {*holds no edge: the cell passes at both ends}

test bisect-replay-wrong-step {a step that the session took the other way is an error} -body {
    bisect::replay [spice::values [case_text char_bisect_wrong_step.txt]] b -1e-10 1e-10 3 max le 0.12
} -returnCodes error -match glob -result {bisection b step 3 ran at 5.0*e-11, where the bisection asks for -5e-11}

test bisect-replay-missing-step {a session with a step too few is an error} -body {
    bisect::replay [spice::values [case_text char_bisect_missing_step.txt]] b -1e-10 1e-10 3 max le 0.12
} -returnCodes error -result {bisection b printed 4 offsets and 4 measures for 5 steps}

# ---------------------------------------------------------------- ngspice logs

test measure-failed-flagged {a failed measure voids its log} -body {
    llength [spice::problems [case_text char_failed_measure.txt]]
} -result 2

test measure-failed-not-zero {a measure that ngspice failed has no value, and is never taken as zero} -body {
    spice::value [spice::values [case_text char_failed_measure.txt]] g0_0_1_delay
} -returnCodes error -result {ngspice gave no value for g0_0_1_delay}

test measure-failed-word {a measure printed as failed is not a number} -body {
    spice::value [spice::values [case_text char_failed_measure.txt]] g0_0_2_delay
} -returnCodes error -result {ngspice gave g0_0_2_delay as "failed", not a finite number}

test measure-twice {a measure printed twice is an error} -body {
    spice::value [spice::values [case_text char_failed_measure.txt]] g0_0_2_slew
} -returnCodes error -result {ngspice printed g0_0_2_slew 2 times}

test measure-found {a measure is read in seconds} -body {
    spice::value [spice::values [case_text char_failed_measure.txt]] g0_0_1_slew
} -result 2.627518e-11

test delay-not-positive {a delay that is not positive is an error} -body {
    bench::delay [dict create d_delay -1e-12] d_delay
} -returnCodes error -result {d_delay is -1e-12 s, not positive}

# ---------------------------------------------------------------- worse of two

test worse-either-order {the worse of two figures is the larger, in either order} -body {
    list [bench::worse 1.0 2.0] [bench::worse 2.0 1.0] [bench::worst {3.0 1.0 2.0}] [bench::worst {1.0 2.0 3.0}]
} -result {2.0 2.0 3.0 3.0}

test capacitance-worse-rise {a pin's capacitance is its rise capacitance where that is larger} -body {
    dict get [bench::capacitance {2e-15 2e-15} {1e-15 1e-15}] worse
} -result 0.002

test capacitance-worse-fall {a pin's capacitance is its fall capacitance where that is larger} -body {
    dict get [bench::capacitance {1e-15 1e-15} {2e-15 2e-15}] worse
} -result 0.002

test capacitance-not-positive {a capacitance that is not positive is an error} -body {
    bench::capacitance {1e-15} {-1e-15}
} -returnCodes error -match glob -result {an input capacitance is not positive*}

# ---------------------------------------------------------------- second simulations

# sg13g2_inv_1 at the kit's point of 96.6 ps and 23.4 fF, driven from the committed waveforms
test reference-kit-liberty {the extracted sg13g2_inv_1 lies within 3 % of the kit's typical and slow Liberty on both edges} -body {
    extracted sg13g2_inv_1
    set drivers [dict create]
    foreach corner $corners {
        dict set drivers [dict get $corner name] [committed_drivers $corner]
    }
    set found [char::reference $corners $drivers 2 $run_folder]
    set failures {}
    foreach corner $corners path [list $typical_lib $slow_lib] {
        set figures [dict get $found [dict get $corner name]]
        set pairs [dict create]
        foreach edge {rise fall} {
            dict set pairs ref_inv_${edge}_ps [list [expr {1000 * [dict get $figures cell_$edge]}]]
            dict set pairs ref_inv_slew_${edge}_ps [list [expr {1000 * $char::reference_slew}]]
        }
        lappend failures {*}[kit_reference::check $pairs $path $char::reference_load]
    }
    set failures
} -result {}

# dom_and2_x1's A to Y arc at tt, 96.6 ps and 23.4 fF, in one session at both steps
test step-one-ps {the A to Y arc at a 1 ps maximum step lies within 0.5 ps of the 20 ps run} -body {
    extracted dom_and2_x1
    set corner [spec::corner $corners tt]
    set description [bench::cell dom_and2_x1]
    set netlist [char::netlist_path dom_and2_x1]
    set drivers [committed_drivers $corner]
    set bench::plan [dict create]
    set lines [bench::deck_start dom_and2_x1 $corner $netlist [spec::netlist $netlist dom_and2_x1] $description]
    foreach name {coarse fine} step {20e-12 1e-12} {
        lappend lines {*}[bench::data_run $name [dict get $corner vdd] $description A 0.0966 0.0234 $drivers $step]
    }
    set folder [spice::session [file join $run_folder step] [bench::deck_end $lines]]
    set values [spice::values [lindex [spice::run_all [list $folder] 1] 0]]
    set coarse [bench::delay $values coarse_2_delay]
    set fine [bench::delay $values fine_2_delay]
    if {abs($coarse - $fine) > 0.0005} {
        error [format "A to Y is %.3f ps at 20 ps and %.3f ps at 1 ps" [expr {1000 * $coarse}] [expr {1000 * $fine}]]
    }
    list
} -result {}

# The output's measure of a constraint run of dom_and2_x1 at tt, at the shortest slews, 5 ps to
# the passing side of the table's value and 5 ps to the failing side: the peak of Y, or its level
# at the end, in shares of VDD
proc race_sides {kind pin} {
    global corners typical_lib root run_folder
    extracted dom_and2_x1
    set corner [spec::corner $corners tt]
    set vdd [dict get $corner vdd]
    set description [bench::cell dom_and2_x1]
    set netlist [char::netlist_path dom_and2_x1]
    set drivers [committed_drivers $corner]
    set grid [spec::grid $typical_lib]
    set slew [lindex [dict get $grid constraint_slews] 0]
    set value [lindex [constraint_table [file join $root lib [spec::lib_name $corner]] dom_and2_x1 $pin $kind] 0 0]
    set constraint [bench::constraint_plan $kind $description $pin $slew $slew [lindex [dict get $grid loads] 0] $drivers $vdd]
    set shifted [dict get $constraint shifted]
    set lines [bench::deck_start dom_and2_x1 $corner $netlist [spec::netlist $netlist dom_and2_x1] $description]
    dict for {name points} [dict get $constraint sources] {
        if {$name ne $shifted} {
            lappend lines [spice::alter_pwl v[string tolower $name] $points]
        }
    }
    set from [bench::ns [dict get $constraint from]]
    set end [bench::ns [dict get $constraint end]]
    foreach side {passing failing} offset [list [expr {$value + 0.005}] [expr {$value - 0.005}]] {
        set points {}
        foreach point [dict get $constraint base] mask [dict get $constraint mask] {
            lappend points [expr {$point + $mask * $offset * 1e-9}]
        }
        lappend lines [spice::alter_pwl v[string tolower $shifted] $points] \
            [spice::tran [expr {([dict get $constraint end] + 0.05) * 1e-9}]] \
            "meas tran ${side}_peak max v(y) from=$from to=$end" "meas tran ${side}_end find v(y) at=$end" "destroy all"
    }
    set folder [spice::session [file join $run_folder $kind] [bench::deck_end $lines]]
    set values [spice::values [lindex [spice::run_all [list $folder] 1] 0]]
    set measure [expr {$kind eq "hold_rising" ? "end" : "peak"}]
    return [lmap side {passing failing} {expr {[spice::value $values ${side}_$measure] / $vdd}}]
}

test setup-falling-pulse {5 ps more than the setup of rising A against CLK falling gives a full Y pulse, and 5 ps less no full pulse} -body {
    lassign [race_sides setup_falling A] passing failing
    list [expr {$passing >= 0.9}] [expr {$failing < 0.9}]
} -result {1 1}

# As the setup was first stated: 5 ps short of it, Y shows no pulse at all (below 10 % of VDD).
test setup-falling-no-pulse {5 ps less than the setup of rising A against CLK falling gives no Y pulse} -body {
    lassign [race_sides setup_falling A] passing failing
    list [expr {$passing >= 0.9}] [expr {$failing < 0.1}]
} -result {1 1}

test hold-falling-pulse {A rising 5 ps later than its hold against CLK falling leaves Y low, 5 ps earlier it does not} -body {
    lassign [race_sides hold_falling A] passing failing
    list [expr {$passing <= 0.1}] [expr {$failing > 0.1}]
} -result {1 1}

cleanupTests
