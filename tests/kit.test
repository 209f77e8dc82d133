package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check kit_reference.tcl]
set cases [file join $root tests cases]
set run_folder [file join $root build tests kit]

set pdk /opt/pdk
if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
}
set kit_lib [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set typical_lib [file join $kit_lib sg13g2_stdcell_typ_1p20V_25C.lib]
set slow_lib [file join $kit_lib sg13g2_stdcell_slow_1p08V_125C.lib]

set case_lib [file join $cases kit_reference.lib]
set report [file join $root build signoff isdor report.json]
set limits [file join $root signoff isdor.limits.toml]
set deck [file join $root benches kit.sp]

proc case_figures {name} {
    kit_reference::log_figures [file join $::cases $name]
}

proc figures {args} {
    set figures [dict create]
    foreach {name value} $args {
        dict set figures $name [list $value]
    }
    return $figures
}

# ---------------------------------------------------------------- Liberty reader

test liberty-case-point {the case table at 0.0234 pF, between two slews, as worked out by hand} -body {
    set rise [kit_reference::liberty_table $case_lib sg13g2_inv_1 Y A cell_rise]
    set fall [kit_reference::liberty_table $case_lib sg13g2_inv_1 Y A cell_fall]
    list [format %.4f [kit_reference::interpolate $rise 0.075 0.0234]] \
        [format %.4f [kit_reference::interpolate $fall 0.15 0.0234]] \
        [format %.4f [kit_reference::interpolate $rise 0.1 0.0234]]
} -result {0.0900 0.1100 0.1000}

test liberty-kit-point {the kit's typical sg13g2_inv_1 at 0.0966 ns and 0.0234 pF} -body {
    set rise [kit_reference::liberty_table $typical_lib sg13g2_inv_1 Y A cell_rise]
    set fall [kit_reference::liberty_table $typical_lib sg13g2_inv_1 Y A cell_fall]
    list [format %.2f [expr {1000 * [kit_reference::interpolate $rise 0.0966 0.0234]}]] \
        [format %.2f [expr {1000 * [kit_reference::interpolate $fall 0.0966 0.0234]}]]
} -result {127.38 117.85}

test liberty-missing {a missing Liberty is an error} -body {
    kit_reference::liberty_table [file join $cases no_such.lib] sg13g2_inv_1 Y A cell_rise
} -returnCodes error -match glob -result {Liberty *no_such.lib is missing}

test liberty-bad-rows {a table with a row too few is an error} -body {
    kit_reference::liberty_table [file join $cases kit_reference_bad_rows.lib] sg13g2_inv_1 Y A cell_rise
} -returnCodes error -match glob -result {*cell_rise: 2 rows for 3 slews}

test liberty-no-cell {a cell that the Liberty lacks is an error} -body {
    kit_reference::liberty_table $case_lib sg13g2_inv_4 Y A cell_rise
} -returnCodes error -match glob -result {*0 groups cell (sg13g2_inv_4), not one}

test liberty-load-off-grid {a load that is not on the grid is an error} -body {
    kit_reference::interpolate [kit_reference::liberty_table $case_lib sg13g2_inv_1 Y A cell_rise] 0.075 0.03
} -returnCodes error -match glob -result {load 0.03 is not on the table's grid*}

test liberty-slew-outside {a slew outside the table is an error, not an extrapolation} -body {
    kit_reference::interpolate [kit_reference::liberty_table $case_lib sg13g2_inv_1 Y A cell_rise] 0.25 0.0234
} -returnCodes error -match glob -result {slew 0.25 lies outside*}

# ---------------------------------------------------------------- reference inverter, cases

test reference-load {the reference load is read from the bench} -body {
    format %.4f [kit_reference::reference_load $deck]
} -result 0.0234

test reference-load-unequal {reference stages with unequal loads are an error} -body {
    file mkdir $run_folder
    set unequal [file join $run_folder unequal.sp]
    set out [open $unequal w]
    puts $out "reference stages with unequal loads\nCref_rise_load a 0 23.4f\nCref_fall_load b 0 39f\n.end"
    close $out
    kit_reference::reference_load $unequal
} -returnCodes error -match glob -result {*loads its reference stages unequally: 23.4 39.0 fF}

test reference-within-both-sides {2.9 % fast on one edge and 2.9 % slow on the other passes, in both orders} -body {
    set report_case [file join $cases kit_report report.json]
    list [kit_reference::check [kit_reference::run_figures $report_case kit inv_x1_delay_vs_kit tt] $case_lib 0.0234] \
        [kit_reference::check [case_figures kit_run_within.txt] $case_lib 0.0234]
} -result {{} {}}

foreach {label edge share} {
    rise-fast rise -3.1
    rise-slow rise +3.1
    fall-fast fall -3.1
    fall-slow fall +3.1
} {
    test reference-$label "$edge $share % off the case Liberty fails" -body {
        kit_reference::check [case_figures kit_run_[string map {- _} $label].txt] $case_lib 0.0234
    } -match glob -result "{$edge: *($share %)}"
}

test reference-swapped-edges {rise and fall swapped at the kit's table point fails on both edges} -body {
    set swapped [figures ref_inv_rise_ps 117.9 ref_inv_fall_ps 127.4 ref_inv_slew_rise_ps 96.6 ref_inv_slew_fall_ps 96.6]
    llength [kit_reference::check $swapped $typical_lib 0.0234]
} -result 2

test reference-factor-two {twice the kit's delays fails on both edges} -body {
    set double [figures ref_inv_rise_ps 254.8 ref_inv_fall_ps 235.8 ref_inv_slew_rise_ps 96.6 ref_inv_slew_fall_ps 96.6]
    llength [kit_reference::check $double $typical_lib 0.0234]
} -result 2

test reference-missing-figure {a missing figure is an error} -body {
    kit_reference::check [case_figures kit_run_no_figure.txt] $case_lib 0.0234
} -returnCodes error -result {figure ref_inv_fall_ps is missing}

test reference-garbled-figure {a figure that is not a number is an error} -body {
    kit_reference::check [case_figures kit_run_garbled_figure.txt] $case_lib 0.0234
} -returnCodes error -result {figure ref_inv_rise_ps is not a number: "failed"}

test reference-figure-twice {a figure printed twice is an error} -body {
    set twice [dict create ref_inv_rise_ps {90 91}]
    kit_reference::figure $twice ref_inv_rise_ps
} -returnCodes error -result {figure ref_inv_rise_ps is printed 2 times}

test reference-not-finite {nan and inf are not numbers} -body {
    list [catch {kit_reference::number nan x}] [catch {kit_reference::number Inf x}] [kit_reference::number 1.5e+02 x]
} -result {1 1 150.0}

test reference-missing-liberty {a missing Liberty stops the check} -body {
    kit_reference::check [case_figures kit_run_within.txt] [file join $cases no_such.lib] 0.0234
} -returnCodes error -match glob -result {Liberty *no_such.lib is missing}

test reference-garbled-liberty {a garbled Liberty stops the check} -body {
    kit_reference::check [case_figures kit_run_within.txt] [file join $cases kit_reference_bad_rows.lib] 0.0234
} -returnCodes error -match glob -result {*2 rows for 3 slews}

# ---------------------------------------------------------------- sign-off report reader

test report-missing {a missing report is an error} -body {
    kit_reference::run_figures [file join $cases no_such_report report.json] kit inv_x1_delay_vs_kit tt
} -returnCodes error -match glob -result {sign-off report *no_such_report/report.json is missing}

test report-no-bench-values {a report in which the bench gave no values is an error} -body {
    kit_reference::run_figures [file join $cases kit_report_no_bench report.json] kit inv_x1_delay_vs_kit tt
} -returnCodes error -match glob -result {*has no figure for row inv_x1_delay_vs_kit, so bench kit gave no values}

test report-missing-log {a report whose run log is missing is an error} -body {
    kit_reference::run_figures [file join $cases kit_report report.json] kit inv_x1_delay_vs_kit ss
} -returnCodes error -match glob -result {run log *kit_report/spec/kit/ss/run.log is missing}

test report-garbled {a report that is not JSON is an error} -body {
    kit_reference::run_figures [file join $cases kit_reference.lib] kit inv_x1_delay_vs_kit tt
} -returnCodes error -match glob -result {sign-off report *kit_reference.lib is not JSON*}

# ---------------------------------------------------------------- clock energy, cases

test clock-corner {the tt corner comes from the locked specification} -body {
    kit_reference::corner $limits tt
} -result {process tt vdd 1.2 temp 25.0}

test clock-corner-missing {a corner that the specification lacks is an error} -body {
    kit_reference::corner $limits ff
} -returnCodes error -match glob -result {*has 0 corners named ff, not one}

# The second simulation on a stand-in whose CLK pin is a plain 2 fF capacitor
test clock-capacitance-by-hand {the ramp finds 2 fF on a stand-in with a 2 fF CLK pin} -body {
    set corner [kit_reference::corner $limits tt]
    set found [kit_reference::clock_capacitance [file join $cases kit_clock_pin.spice] dom_and2_x1 $corner \
        [file join $run_folder clock_case]]
    expr {abs($found / 2.0 - 1.0) < 0.005}
} -result 1

test clock-capacitance-missing-netlist {a missing netlist is an error} -body {
    kit_reference::clock_capacitance [file join $cases no_such.spice] dom_and2_x1 \
        [kit_reference::corner $limits tt] [file join $run_folder clock_missing]
} -returnCodes error -match glob -result {netlist *no_such.spice is missing}

test clock-capacitance-wrong-cell {a netlist without the cell is an error} -body {
    kit_reference::clock_capacitance [file join $cases kit_clock_pin.spice] dom_and3_x1 \
        [kit_reference::corner $limits tt] [file join $run_folder clock_wrong]
} -returnCodes error -match glob -result {*has no subcircuit dom_and3_x1}

# 2 fF at 1.2 V is 2.88 fJ
foreach {label energy failures} {
    within-high 3.5712 0
    within-low 2.1888 0
    past-high 3.6288 1
    past-low 2.1312 1
    twice 5.76 1
    half 1.44 1
} {
    test clock-check-$label "a clock energy of $energy fJ against 2 fF at 1.2 V gives $failures failures" -body {
        llength [kit_reference::clock_check $energy 2.0 1.2]
    } -result $failures
}

test clock-check-not-positive {a clock energy that is not positive is an error} -body {
    kit_reference::clock_check 0 2.0 1.2
} -returnCodes error -result {clock energy must be positive, not 0}

test clock-check-garbled-figure {a clock energy that is not a number is an error} -body {
    kit_reference::figure [figures dom_and2_x1_clock_energy_fj nan] dom_and2_x1_clock_energy_fj
} -returnCodes error -result {figure dom_and2_x1_clock_energy_fj is not a number: "nan"}

# ---------------------------------------------------------------- the last signoff run

test run-reference-typical {the bench's sg13g2_inv_1 at tt is within 3 % of the kit's typical Liberty} -body {
    set figures [kit_reference::run_figures $report kit inv_x1_delay_vs_kit tt]
    kit_reference::check $figures $typical_lib [kit_reference::reference_load $deck]
} -result {}

test run-reference-slow {the bench's sg13g2_inv_1 at ss is within 3 % of the kit's slow Liberty} -body {
    set figures [kit_reference::run_figures $report kit inv_x1_delay_vs_kit ss]
    kit_reference::check $figures $slow_lib [kit_reference::reference_load $deck]
} -result {}

# Each delay of the bench is its cell's worse edge, and each ratio ours over the kit's
test run-worse-edge {the bench's delays and ratios follow from its edge measures at tt} -body {
    set figures [kit_reference::run_figures $report kit inv_x1_delay_vs_kit tt]
    set wrong {}
    foreach {delay edges} {
        inv_x1_delay_ps {inv_x1_rise inv_x1_fall}
        sg13g2_inv_1_delay_ps {kinv_rise kinv_fall}
        buf_x2_delay_ps {buf_x2_rise buf_x2_fall}
        sg13g2_buf_2_delay_ps {kbuf_rise kbuf_fall}
        dom_and2_x1_delay_ps {dom_eval}
        sg13g2_and2_1_delay_ps {kand_rise kand_fall}
    } {
        set worst 0
        foreach edge $edges {
            set worst [expr {max($worst, 1e12 * [kit_reference::figure $figures $edge])}]
        }
        if {abs([kit_reference::figure $figures $delay] / $worst - 1.0) > 1e-4} {
            lappend wrong $delay
        }
    }
    foreach {ratio ours kit} {
        inv_x1_delay_ratio inv_x1_delay_ps sg13g2_inv_1_delay_ps
        inv_x1_energy_ratio inv_x1_energy_fj sg13g2_inv_1_energy_fj
        buf_x2_delay_ratio buf_x2_delay_ps sg13g2_buf_2_delay_ps
        buf_x2_energy_ratio buf_x2_energy_fj sg13g2_buf_2_energy_fj
        dom_and2_x1_delay_ratio dom_and2_x1_delay_ps sg13g2_and2_1_delay_ps
    } {
        if {abs([kit_reference::figure $figures $ratio] * [kit_reference::figure $figures $kit] / [kit_reference::figure $figures $ours] - 1.0) > 1e-4} {
            lappend wrong $ratio
        }
    }
    set wrong
} -result {}

# The second simulation ramps CLK of the extracted dom_and2_x1 from 0 to VDD in 20 ns, with every
# other input low as in the bench's idle cycle, and takes C as the charge into CLK over VDD.
test run-clock-energy {dom_and2_x1's clock energy at tt is within 25 % of its CLK pin capacitance times VDD squared} -body {
    set figures [kit_reference::run_figures $report kit dom_and2_x1_delay_vs_kit tt]
    set energy [kit_reference::figure $figures dom_and2_x1_clock_energy_fj]
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract signoff/isdor.toml dom_and2_x1 2>@1} output]
    cd $here
    if {$failed} {
        error "signoff extract failed: $output"
    }
    set corner [kit_reference::corner $limits tt]
    set capacitance [kit_reference::clock_capacitance [file join $root build extracted dom_and2_x1.spice] \
        dom_and2_x1 $corner [file join $run_folder clock]]
    kit_reference::clock_check $energy $capacitance [dict get $corner vdd]
} -result {}

cleanupTests
