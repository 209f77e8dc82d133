package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tests helpers.tcl]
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
    bench::cell nocell_x1
} -returnCodes error -result {the characteriser does not know the cell nocell_x1}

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
    waveform::read_columns [case char_grid_garbled.lib]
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

# ---------------------------------------------------------------- worse of two

test worse-either-order {the worse of two figures is the larger, in either order} -body {
    list [bench::worse 1.0 2.0] [bench::worse 2.0 1.0] [bench::worst {3.0 1.0 2.0}] [bench::worst {1.0 2.0 3.0}]
} -result {2.0 2.0 3.0 3.0}

test delay-negative {a delay may be negative by less than the input slew, and a slew may not} -body {
    set values [spice::values "d = -1.5e-12\ne = -2.6e-09\ns = -1e-12"]
    list [format %.4f [bench::delay $values d 2.5074]] [catch {bench::delay $values e 2.5074} message] $message \
        [catch {bench::delay $values s} message] $message
} -result {-0.0015 1 {e is -2.6e-09 s, not above minus the input slew} 1 {s is -1e-12 s, not positive}}

test slowest-either-order {the slowest of two evaluating states gives its delay and slew, in either order} -body {
    list [bench::slowest {{0.2 0.05} {0.3 0.04}}] [bench::slowest {{0.3 0.04} {0.2 0.05}}] [bench::slowest {{0.1 0.01}}]
} -result {{0.3 0.04} {0.3 0.04} {0.1 0.01}}

test slowest-none {no run to take the slowest of is an error} -body {
    bench::slowest {}
} -returnCodes error -result {no run to take the slowest of}

# ---------------------------------------------------------------- tie cells

proc tie_values {pairs} {
    spice::values [join [lmap {name value} $pairs {format "%s = %s" $name $value}] \n]
}

test tie-read {a tie cell at its rail gives its leakage and both resistances} -body {
    set found [bench::tie_read [tie_values {tie_level 1.19999 leak_0 2e-11 tie_dc_ohm 2500 tie_ac_ohm 2510}] \
        [bench::cell tiehi] 1.2]
    list [dict get $found leakage] [dict get $found resistance]
} -result {{{} 20.0} {dc 2500.0 ac 2510.0}}

test tie-read-off-rail {a tie cell whose output lies just past the settled share of its rail is an error} -body {
    bench::tie_read [tie_values {tie_level 0.0061 leak_0 2e-11 tie_dc_ohm 2500 tie_ac_ohm 2510}] [bench::cell tielo] 1.2
} -returnCodes error -result {the output is at 0.0061 V, not at 0 V}

test tie-read-on-rail-edge {a tie cell just inside the settled share of its rail is taken} -body {
    dict get [bench::tie_read [tie_values {tie_level 0.0059 leak_0 2e-11 tie_dc_ohm 2500 tie_ac_ohm 2510}] [bench::cell tielo] 1.2] resistance
} -result {dc 2500.0 ac 2510.0}

test tie-read-resistance-missing {a tie run that printed no ac resistance is an error} -body {
    bench::tie_read [tie_values {tie_level 1.2 leak_0 2e-11 tie_dc_ohm 2500}] [bench::cell tiehi] 1.2
} -returnCodes error -result {ngspice gave no value for tie_ac_ohm}

test tie-read-resistance-negative {a resistance that is not positive is an error} -body {
    bench::tie_read [tie_values {tie_level 1.2 leak_0 2e-11 tie_dc_ohm -2500 tie_ac_ohm 2510}] [bench::cell tiehi] 1.2
} -returnCodes error -result {the output resistance from the dc run is -2500 ohm, not positive}

# One simulation holds the output 10 mV off its rail, the other drives 1 uA at 1 kHz into it
test tie-resistance-two-ways {the output resistance of each tie cell at tt and ss agrees within 2 % between the dc and the ac run} -body {
    extracted tiehi tielo
    set misses {}
    foreach corner $corners {
        foreach cell {tiehi tielo} {
            set netlist [char::netlist_path $cell]
            set description [bench::cell $cell]
            lassign [bench::tie_deck $cell $corner $netlist [spec::netlist $netlist $cell] $description] deck
            set folder [spice::session [file join $run_folder tie_${cell}_[dict get $corner name]] $deck]
            set found [bench::tie_read [spice::values [lindex [spice::run_all [list $folder] 1] 0]] $description [dict get $corner vdd]]
            set dc [dict get $found resistance dc]
            set ac [dict get $found resistance ac]
            if {abs($dc / $ac - 1) > 0.02} {
                lappend misses [format "%s at %s: %.0f ohm dc, %.0f ohm ac" $cell [dict get $corner name] $dc $ac]
            }
        }
    }
    set misses
} -result {}

test kit-lib-corners {the kit's Liberty of ff is its fast file, and sf has none} -body {
    list [file tail [char::kit_lib {process ff vdd 1.32 temp -40}]] [char::kit_lib {process sf vdd 1.2 temp 25}]
} -result {sg13g2_stdcell_fast_1p32V_m40C.lib {}}

test reference-not-compared {a corner that the kit ships no Liberty of is reported as not compared, with no failure} -body {
    set report {}
    set failures [char::reference_report {name sf process sf vdd 1.2 temp 25} {} report]
    list $failures $report
} -result {{} {{sf: sg13g2_inv_1 not compared, since the kit ships no Liberty for mos_sf}}}

test capacitance-mean {a pin's capacitance is the mean of its rise and fall capacitance, each the mean of its runs} -body {
    set found [bench::capacitance {2e-15 3e-15} {1e-15 2e-15}]
    list [format %.4f [expr {1000 * [dict get $found capacitance]}]] [format %.4f [expr {1000 * [dict get $found rise]}]] \
        [format %.4f [expr {1000 * [dict get $found fall]}]]
} -result {2.0000 2.5000 1.5000}

test capacitance-range {the range of each edge is its least and greatest run, in either order} -body {
    set ranges {}
    foreach rise {{2e-15 3e-15 1e-15} {3e-15 1e-15 2e-15}} fall {{4e-15 5e-15} {5e-15 4e-15}} {
        set found [bench::capacitance $rise $fall]
        lappend ranges [lmap value [dict get $found rise_range] {format %.1f [expr {1000 * $value}]}] \
            [lmap value [dict get $found fall_range] {format %.1f [expr {1000 * $value}]}]
    }
    set ranges
} -result {{1.0 3.0} {4.0 5.0} {1.0 3.0} {4.0 5.0}}

test capacitance-not-positive {a capacitance that is not positive is an error} -body {
    bench::capacitance {1e-15} {-1e-15}
} -returnCodes error -match glob -result {an input capacitance is not positive*}

# ---------------------------------------------------------------- second simulations

# sg13g2_inv_1 over the grid of both corners, driven from the committed waveforms, run once for
# the tests that read it
proc reference_figures {} {
    global corners run_folder typical_lib
    if {![info exists ::reference_found]} {
        extracted sg13g2_inv_1
        set drivers [dict create]
        foreach corner $corners {
            dict set drivers [dict get $corner name] [committed_drivers $corner]
        }
        set ::reference_found [char::reference $corners $drivers 2 $run_folder [spec::grid $typical_lib]]
    }
    return $::reference_found
}

# at the kit's point of 96.6 ps and 23.4 fF
test reference-kit-liberty {the extracted sg13g2_inv_1 lies within 3 % of the kit's typical and slow Liberty on both edges} -body {
    set found [reference_figures]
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

test reference-kit-capacitance {the extracted sg13g2_inv_1's A capacitance lies within 3 % of the kit's typical and slow Liberty} -body {
    set found [reference_figures]
    set failures {}
    foreach corner $corners path [list $typical_lib $slow_lib] {
        set kit [dict get [kit_reference::pin_capacitance $path sg13g2_inv_1 A] capacitance]
        foreach failure [kit_reference::capacitance_check [dict get $found [dict get $corner name] capacitance] $kit] {
            lappend failures "[dict get $corner name] $failure"
        }
    }
    set failures
} -result {}

# The kit does not say how it takes the ends of its ranges. Ours are the least and greatest
# charge over an input edge across the grid.
test reference-kit-capacitance-range {the ends of sg13g2_inv_1's A capacitance ranges lie within 3 % of the kit's at tt and ss} -body {
    set misses {}
    foreach corner $corners path [list $typical_lib $slow_lib] {
        set found [reference_figures]
        set text [kit_reference::read_liberty $path]
        set body [kit_reference::one_group [kit_reference::one_group $text cell sg13g2_inv_1 $path] pin A $path]
        foreach edge {rise fall} {
            regexp "${edge}_capacitance_range\\s*\\((\[^)\]*)\\)" $body -> kit_range
            foreach ours [dict get $found [dict get $corner name] ${edge}_range] kit [kit_reference::number_list $kit_range "$path range"] end {least greatest} {
                if {abs($ours / $kit - 1) > 0.03} {
                    lappend misses [format "%s %s %s: %.3f fF, kit %.3f fF" [dict get $corner name] $edge $end [expr {1000 * $ours}] [expr {1000 * $kit}]]
                }
            }
        }
    }
    set misses
} -result {}

test capacitance-check-inside {a capacitance 2.9 % above or below the kit's passes} -body {
    list [kit_reference::capacitance_check 0.002058 0.002] [kit_reference::capacitance_check 0.001942 0.002]
} -result {{} {}}

test capacitance-check-above {a capacitance 3.1 % above the kit's fails} -body {
    kit_reference::capacitance_check 0.002062 0.002
} -result {{capacitance: 2.062 fF, against 2.000 fF in the Liberty (+3.1 %)}}

test capacitance-check-below {a capacitance 3.1 % below the kit's fails} -body {
    kit_reference::capacitance_check 0.001938 0.002
} -result {{capacitance: 1.938 fF, against 2.000 fF in the Liberty (-3.1 %)}}

test capacitance-check-not-positive {a capacitance that is not positive is an error} -body {
    kit_reference::capacitance_check 0.0 0.002
} -returnCodes error -result {a pin capacitance must be positive: ours 0.0 pF, the kit's 0.002 pF}

test kit-pin-capacitance {the kit's sg13g2_inv_1 A pin gives its capacitance and both edges' at tt} -body {
    dict map {name value} [kit_reference::pin_capacitance $typical_lib sg13g2_inv_1 A] {format %.8f $value}
} -result {capacitance 0.00286745 rise_capacitance 0.00291920 fall_capacitance 0.00281571}

test kit-pin-capacitance-missing {a pin without rise_capacitance is an error} -body {
    kit_reference::pin_capacitance [case char_pin_no_rise.lib] sg13g2_inv_1 A
} -returnCodes error -match glob -result {Liberty *char_pin_no_rise.lib, sg13g2_inv_1 pin A has no rise_capacitance}

# A run folder whose command prints to both streams, as ngspice prints notes to standard error
proc two_stream_folder {name script} {
    set folder [file join $::run_folder $name]
    file delete -force $folder
    file mkdir $folder
    set out [open [file join $folder print.sh] w]
    puts $out $script
    close $out
    return $folder
}

test run-note-apart {a note on standard error does not break a printed line} -body {
    set folder [two_stream_folder streams_note {printf 'leak_9'; echo 'Note: Starting dynamic gmin stepping' >&2; printf ' = 1.5e-10\n'}]
    spice::value [spice::values [lindex [spice::run_all [list $folder] 1 [dict create $folder {sh print.sh}]] 0]] leak_9
} -result 1.5e-10

test run-error-on-stderr {an error that ngspice prints on standard error fails the run} -body {
    set folder [two_stream_folder streams_error {echo 'leak_0 = 1e-10'; echo 'Error: no such vector leak_1' >&2}]
    spice::run_all [list $folder] 1 [dict create $folder {sh print.sh}]
} -returnCodes error -match glob -result {ngspice failed: *streams_error: Error: no such vector leak_1; see *deck.log and deck.err}

# The first entry of a table of an arc in a Liberty file, at the shortest slew and lightest load
proc first_entry {path cell pin related type table} {
    return [lindex [arc_table $path $cell $pin $type $related $table] 0 0]
}

test step-check-inside {a table 0.49 ps above or below the 1 ps run passes} -body {
    list [char::step_check A 0.10049 0.1] [char::step_check A 0.09951 0.1]
} -result {{} {}}

test step-check-above {a table 0.51 ps above the 1 ps run fails} -body {
    char::step_check "A to Y rise" 0.10051 0.1
} -result {A to Y rise: 100.510 ps in the table, 100.000 ps at a 1 ps step (+0.510 ps)}

test step-check-below {a table 0.51 ps below the 1 ps run fails} -body {
    char::step_check "A to Y rise" 0.09949 0.1
} -result {A to Y rise: 99.490 ps in the table, 100.000 ps at a 1 ps step (-0.510 ps)}

test step-check-garbled {a figure that is not a number is an error} -body {
    char::step_check "A to Y rise" 0.1 {}
} -returnCodes error -result {A to Y rise: "" is not a number}

test grid-step-light {the lightest load's runs step at a tenth of 11 ps} -body {
    format %.3g [bench::grid_step 0.001]
} -result 1.1e-12

test grid-step-ceiling {the step reaches its 20 ps ceiling at 190 fF and stays there} -body {
    lmap load {0.189 0.19 0.3} {format %.4g [bench::grid_step $load]}
} -result {1.99e-11 2e-11 2e-11}

test grid-step-bad-load {a load that is not a positive number is an error} -body {
    bench::grid_step -0.001
} -returnCodes error -result {a grid load must be a positive number of pF, not "-0.001"}

# inv_x1 and dom_and2_x1 at the shortest slew and the lightest load, where the output edges are
# fastest, run at a 1 ps maximum step against the committed Liberty's first entries
foreach corner_name {tt ss} {
    test step-one-ps-$corner_name "the committed $corner_name tables at 18.6 ps and 1 fF lie within 0.5 ps of runs at a 1 ps step" -body {
        extracted inv_x1 dom_and2_x1
        set corner [spec::corner $corners $corner_name]
        set vdd [dict get $corner vdd]
        set lib [file join $root lib [spec::lib_name $corner]]
        set drivers [committed_drivers $corner]
        set slew [lindex [dict get [spec::grid $typical_lib] slews] 0]
        set load [lindex [dict get [spec::grid $typical_lib] loads] 0]
        set checks {}

        set description [bench::cell inv_x1]
        set netlist [char::netlist_path inv_x1]
        set bench::plan [dict create]
        set lines [bench::deck_start inv_x1 $corner $netlist [spec::netlist $netlist inv_x1] $description]
        lappend lines {*}[bench::static_run g $vdd A Y 0 $slew $load $drivers 1e-12]
        set folder [spice::session [file join $run_folder step_inv_$corner_name] [bench::deck_end $lines]]
        set values [spice::values [lindex [spice::run_all [list $folder] 1] 0]]
        foreach edge {1 2} out {fall rise} {
            lappend checks "inv_x1 A to Y $out" [first_entry $lib inv_x1 Y A combinational cell_$out] [bench::delay $values g_${edge}_delay]
            lappend checks "inv_x1 Y ${out}_transition" [first_entry $lib inv_x1 Y A combinational ${out}_transition] [bench::delay $values g_${edge}_slew]
        }

        set description [bench::cell dom_and2_x1]
        set netlist [char::netlist_path dom_and2_x1]
        set bench::plan [dict create]
        set lines [bench::deck_start dom_and2_x1 $corner $netlist [spec::netlist $netlist dom_and2_x1] $description]
        lappend lines {*}[bench::data_run a $vdd $description A $slew $load $drivers 1e-12]
        lappend lines {*}[bench::clock_run c $vdd $description [lindex [dict get $description evaluate] 0] $slew $load $drivers 1e-12]
        set folder [spice::session [file join $run_folder step_dom_$corner_name] [bench::deck_end $lines]]
        set values [spice::values [lindex [spice::run_all [list $folder] 1] 0]]
        lappend checks "dom_and2_x1 A to Y rise" [first_entry $lib dom_and2_x1 Y A combinational cell_rise] [bench::delay $values a_2_delay]
        lappend checks "dom_and2_x1 A to Y rise_transition" [first_entry $lib dom_and2_x1 Y A combinational rise_transition] [bench::delay $values a_2_slew]
        lappend checks "dom_and2_x1 CLK to Y rise" [first_entry $lib dom_and2_x1 Y CLK rising_edge cell_rise] [bench::delay $values c_1_delay]
        lappend checks "dom_and2_x1 CLK to Y rise_transition" [first_entry $lib dom_and2_x1 Y CLK rising_edge rise_transition] [bench::delay $values c_1_slew]
        lappend checks "dom_and2_x1 CLK to Y fall" [first_entry $lib dom_and2_x1 Y CLK falling_edge cell_fall] [bench::delay $values c_2_delay]
        lappend checks "dom_and2_x1 CLK to Y fall_transition" [first_entry $lib dom_and2_x1 Y CLK falling_edge fall_transition] [bench::delay $values c_2_slew]

        set misses {}
        foreach {what table fine} $checks {
            set miss [char::step_check $what $table $fine]
            if {$miss ne ""} {
                lappend misses $miss
            }
        }
        join $misses "; "
    } -result {}
}

# dom_and2_x1's A to Y table at tt at the heaviest load, where the runs are longest, with the
# quiet settle after the two edges that leave Y low and with the full settle of the load there
test data-settle-short {the shortened A runs give the delays and slews within 0.1 ps and the energies within 0.1 % of the full ones, and the longest run falls from 91.3 to 56.3 ns} -body {
    extracted dom_and2_x1
    set corner [spec::corner $corners tt]
    set vdd [dict get $corner vdd]
    set description [bench::cell dom_and2_x1]
    set netlist [char::netlist_path dom_and2_x1]
    set drivers [committed_drivers $corner]
    set grid [spec::grid $typical_lib]
    set load [lindex [dict get $grid loads] end]
    set bench::plan [dict create]
    set lines [bench::deck_start dom_and2_x1 $corner $netlist [spec::netlist $netlist dom_and2_x1] $description]
    set i 0
    foreach slew [dict get $grid slews] {
        lappend lines {*}[bench::data_run short$i $vdd $description A $slew $load $drivers]
        lappend lines {*}[bench::data_run full$i $vdd $description A $slew $load $drivers "" [bench::settle $load]]
        incr i
    }
    set folder [spice::session [file join $run_folder settle] [bench::deck_end $lines]]
    set values [spice::values [lindex [spice::run_all [list $folder] 1] 0]]
    set misses {}
    set lengths {}
    for {set i 0} {$i < [llength [dict get $grid slews]]} {incr i} {
        foreach figure {delay slew} {
            set short [bench::delay $values short${i}_2_$figure]
            set full [bench::delay $values full${i}_2_$figure]
            if {abs($short - $full) > 0.0001} {
                lappend misses [format "%s at slew %d: %.4f ps short, %.4f ps full" $figure $i [expr {1000 * $short}] [expr {1000 * $full}]]
            }
        }
        set short [bench::energy $values short${i}_2 [bench::window_of $bench::plan short${i}_2] $vdd $load]
        set full [bench::energy $values full${i}_2 [bench::window_of $bench::plan full${i}_2] $vdd $load]
        if {abs($short / $full - 1) > 0.001} {
            lappend misses [format "energy at slew %d: %.6g pJ short, %.6g pJ full" $i $short $full]
        }
    }
    foreach run [dict get $bench::plan runs] {
        lappend lengths [lindex $run 1]
    }
    list $misses [format %.1f [lindex $lengths end-1]] [format %.1f [lindex $lengths end]]
} -result {{} 56.3 91.3}

# The 50 % crossings (ns) of a constraint run's source before its race, and its level at 0
proc opening_edges {constraint pin vdd} {
    set points [dict get $constraint sources $pin]
    return [list [expr {[lindex $points 1] > $vdd / 2}] [crossings $points $vdd [dict get $constraint from]]]
}

proc opening_plan {kind} {
    global corners
    set corner [spec::corner $corners tt]
    return [bench::constraint_plan $kind [bench::cell dom_and4_x1] A 0.0186 0.0186 0.001 [committed_drivers $corner] 1.2]
}

test opening-setup-rising {a setup_rising run clocks the cell once with A low, CLK high 0.3 ns from the end of its rise to the start of its fall, and A rises 1.5 ns before the race starts} -body {
    set constraint [opening_plan setup_rising]
    lassign [opening_edges $constraint CLK 1.2] clock_high clock_edges
    lassign [opening_edges $constraint A 1.2] data_high data_edges
    set drivers [committed_drivers [spec::corner $corners tt]]
    lassign [waveform::extent [bench::row $drivers 1 $bench::quick_slew] $bench::quick_slew] rise_duration rise_lead
    lassign [waveform::extent [bench::row $drivers 0 $bench::quick_slew] $bench::quick_slew] fall_duration fall_lead
    set high [expr {[lindex $clock_edges 1] - [lindex $clock_edges 0] - ($rise_duration - $rise_lead) - $fall_lead}]
    list $clock_high [llength $clock_edges] [format %.3f $high] \
        $data_high [llength $data_edges] [format %.4f [expr {[dict get $constraint from] - [lindex $data_edges 0]}]] \
        [expr {[lindex $data_edges 0] > [lindex $clock_edges 1]}] [lindex [opening_edges $constraint B 1.2] 0]
} -result {0 2 0.300 0 1 1.5000 1 1}

test opening-hold-rising {a hold_rising run starts from the operating point with A high and no edge before the race} -body {
    set constraint [opening_plan hold_rising]
    list [opening_edges $constraint CLK 1.2] [opening_edges $constraint A 1.2]
} -result {{0 {}} {1 {}}}

test opening-setup-falling {a setup_falling run opens with CLK rising while A is low} -body {
    set constraint [opening_plan setup_falling]
    list [lindex [opening_edges $constraint CLK 1.2] 0] [llength [lindex [opening_edges $constraint CLK 1.2] 1]] \
        [opening_edges $constraint A 1.2]
} -result {0 1 {0 {}}}

# The data input's rise must end before the race may start
test opening-precharge-short {a precharge that ends before the data input's rise has ended is an error} -body {
    set saved $bench::precharge_time
    set rise [bench::row [committed_drivers [spec::corner $corners tt]] 1 $bench::quick_slew]
    lassign [waveform::extent $rise $bench::quick_slew] duration lead
    set results {}
    foreach excess {-0.001 0.001} {
        set bench::precharge_time [expr {$duration - $lead + $excess}]
        lappend results [catch {opening_plan setup_rising} message] [string match "the precharge time * ns ends before the data input's rise" $message]
    }
    set bench::precharge_time $saved
    set results
} -result {1 1 0 0}

# The output's measure of a constraint run of a domino gate (dom_and2_x1 unless named) at tt, at the shortest slews, 5 ps to
# the passing side of the table's value and 5 ps to the failing side: the peak of Y, or its level
# at the end, in shares of VDD
proc race_sides {kind pin {cell dom_and2_x1}} {
    global corners typical_lib root run_folder
    extracted $cell
    set corner [spec::corner $corners tt]
    set vdd [dict get $corner vdd]
    set description [bench::cell $cell]
    set netlist [char::netlist_path $cell]
    set drivers [committed_drivers $corner]
    set grid [spec::grid $typical_lib]
    set slew [lindex [dict get $grid constraint_slews] 0]
    set value [lindex [arc_table [file join $root lib [spec::lib_name $corner]] $cell $pin $kind] 0 0]
    set constraint [bench::constraint_plan $kind $description $pin $slew $slew [lindex [dict get $grid loads] 0] $drivers $vdd]
    set shifted [dict get $constraint shifted]
    set lines [bench::deck_start $cell $corner $netlist [spec::netlist $netlist $cell] $description]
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
    set folder [spice::session [file join $run_folder ${cell}_$kind] [bench::deck_end $lines]]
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

# The same two constraints of the input next to dyn of every other domino gate, whose falling
# constraints the sign-off command does not simulate again either
foreach {cell pin} {dom_or2_x1 A dom_and3_x1 A dom_and4_x1 A dom_or4_x1 A dom_ao22_x1 A1} {
    test setup-falling-pulse-$cell "5 ps more than the setup of rising $pin of $cell against CLK falling gives a full Y pulse, and 5 ps less no full pulse" -body {
        lassign [race_sides setup_falling $pin $cell] passing failing
        list [expr {$passing >= 0.9}] [expr {$failing < 0.9}]
    } -result {1 1}

    test hold-falling-pulse-$cell "$pin of $cell rising 5 ps later than its hold against CLK falling leaves Y low, 5 ps earlier it does not" -body {
        lassign [race_sides hold_falling $pin $cell] passing failing
        list [expr {$passing <= 0.1}] [expr {$failing > 0.1}]
    } -result {1 1}
}

cleanupTests
