package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char constraints.tcl]
set cases [file join $root tests cases]
set run_folder [file join $root build tests search]
file mkdir $run_folder

# Margins of an edge at root (ns), counting their calls
proc linear {root x} {
    incr ::calls
    return [expr {20.0 * ($x - $root)}]
}

proc step {root x} {
    incr ::calls
    return [expr {$x >= $root ? 0.09 : -1.08}]
}

# grows nearly in proportion only within 5 ps of the edge, and is flat beyond
proc saturating {root x} {
    incr ::calls
    return [expr {tanh(($x - $root) / 0.005)}]
}

proc constant {value x} {
    incr ::calls
    return $value
}

proc falling {root x} {
    incr ::calls
    return [expr {20.0 * ($root - $x)}]
}

# grows, then falls back by drop near 0.2 ns, then grows through its edge at root
proc dipping {root drop x} {
    incr ::calls
    set m [expr {20.0 * ($x - $root)}]
    if {$x > 0.19 && $x < 0.21} {
        set m [expr {$m - $drop}]
    }
    return $m
}

proc garbled {x} {
    return "nan"
}

# The value found (ns), the transients and the widenings
proc solved {args} {
    set ::calls 0
    set result [search::solve {*}$args]
    return [list [dict get $result value] [llength [dict get $result trials]] [dict get $result widened]]
}

# whether a value lies on the passing side of root and within the resolution of it
proc close_to {root result} {
    set value [lindex $result 0]
    return [expr {$value >= $root && $value - $root <= $search::resolution}]
}

# ---------------------------------------------------------------- closing

test search-on-prediction {a margin in proportion to the offset, predicted exactly, takes four transients} -body {
    set result [solved -1.0 1.0 0.3 {linear 0.3}]
    list [close_to 0.3 $result] [lrange $result 1 2]
} -result {1 {4 0}}

test search-step-bisects {a step margin is bisected: two ends and six halvings of 16 ps to 0.25 ps} -body {
    set result [solved -1.0 1.0 0.3 {step 0.3033} step]
    list [close_to 0.3033 $result] [lrange $result 1 2]
} -result {1 {8 0}}

test search-step-as-continuous {a step searched as continuous costs a point or two more than its bisection} -body {
    set result [solved -1.0 1.0 0.3 {step 0.3033}]
    list [close_to 0.3033 $result] [expr {[lindex $result 1] - 8 in {1 2}}]
} -result {1 1}

test search-parabola {a margin on a parabola is closed in five transients} -body {
    proc parabola {x} {
        expr {($x - 0.3041) * (40.0 + 900.0 * ($x - 0.3041))}
    }
    set result [solved -1.0 1.0 0.3 parabola]
    list [close_to 0.3041 $result] [lindex $result 1]
} -result {1 5}

test search-resolution {the closed bracket is no wider than the resolution, on the passing side, for edges across a bracket} -body {
    set misses {}
    foreach edge {0.29001 0.2951 0.29999 0.3 0.30013 0.30777 0.3099} {
        foreach margin [list [list linear $edge] [list step $edge] [list saturating $edge]] {
            set shape [expr {[lindex $margin 0] eq "step" ? "step" : "continuous"}]
            set result [solved -1.0 1.0 0.3 $margin $shape]
            if {![close_to $edge $result]} {
                lappend misses "$margin gave [lindex $result 0] ps"
            }
        }
    }
    set misses
} -result {}

test search-whole-range {with no prediction the search starts from the ends of the range} -body {
    set result [solved -1.0 1.0 "" {step 0.3033} step]
    list [close_to 0.3033 $result] [lrange $result 1 2]
} -result {1 {15 0}}

# ---------------------------------------------------------------- widening

test search-widen-once-down {a step 20 ps below the prediction widens the bracket once} -body {
    set result [solved -1.0 1.0 0.3 {step 0.28} step]
    list [close_to 0.28 $result] [lindex $result 2]
} -result {1 1}

test search-widen-twice-down {a step 50 ps below the prediction widens the bracket twice} -body {
    set result [solved -1.0 1.0 0.3 {step 0.25} step]
    list [close_to 0.25 $result] [lindex $result 2]
} -result {1 2}

test search-widen-once-up {a step 20 ps above the prediction widens the bracket once} -body {
    set result [solved -1.0 1.0 0.3 {step 0.32} step]
    list [close_to 0.32 $result] [lindex $result 2]
} -result {1 1}

test search-widen-twice-up {a step 50 ps above the prediction widens the bracket twice} -body {
    set result [solved -1.0 1.0 0.3 {step 0.35} step]
    list [close_to 0.35 $result] [lindex $result 2]
} -result {1 2}

test search-widen-line {a margin in proportion to the offset 40 ps away widens once, to the root that the ends foretell} -body {
    set result [solved -1.0 1.0 0.3 {linear 0.34}]
    list [close_to 0.34 $result] [lrange $result 1 2]
} -result {1 {5 1}}

test search-widen-saturated {a margin flat at both ends of the first bracket widens by doubling steps} -body {
    set result [solved -1.0 1.0 0.3 {saturating 0.35}]
    list [close_to 0.35 $result] [lindex $result 2]
} -result {1 2}

test search-widen-limit {a step just inside the range's low end is found} -body {
    set result [solved 0.2 1.0 0.3 {step 0.2001} step]
    close_to 0.2001 $result
} -result 1

# ---------------------------------------------------------------- failures

test search-passes-throughout {a cell that passes throughout the range gives no value} -body {
    solved 0.25 1.0 0.3 {step 0.2} step
} -returnCodes error -result {the cell passes throughout the range 0.25 to 1 ns}

test search-fails-throughout {a cell that fails throughout the range gives no value} -body {
    solved -1.0 0.35 0.3 {step 0.36} step
} -returnCodes error -result {the cell fails throughout the range -1 to 0.35 ns}

test search-flat {a margin flat across a sign change gives no value} -body {
    proc tiny_step {x} {
        expr {$x >= 0.3033 ? 0.0004 : -0.0004}
    }
    solved -1.0 1.0 0.3 tiny_step
} -returnCodes error -match glob -result {the margin is flat across 0.292 to 0.308 ns*}

test search-flat-throughout {a margin that is the same everywhere gives no value} -body {
    solved -1.0 1.0 0.3 {constant 0.5}
} -returnCodes error -result {the cell passes throughout the range -1 to 1 ns}

test search-falling {a margin that falls with the offset is not monotonic} -body {
    solved -1.0 1.0 0.3 {falling 0.3}
} -returnCodes error -match glob -result {the margin is not monotonic:*}

# Two points known, -0.5 at 0.1 ns and 0.5 at 0.3 ns: a margin may fall back by 1e-3 plus 2 %
# of the span of the margins seen, 0.021 here, on either side
proc after_two {x m} {
    set state [dict create trials {{0.1 -0.5} {0.3 0.5}} margin [list constant $m]]
    search::trial state $x
}

test search-ripple-inside {margins that fall back by less than the ripple tolerance on either side are taken} -body {
    list [after_two 0.35 0.4795] [after_two 0.05 -0.4795]
} -result {0.4795 -0.4795}

test search-ripple-past-high {a margin past the passing end that falls back by more than the ripple tolerance is not monotonic} -body {
    after_two 0.35 0.4785
} -returnCodes error -result {the margin is not monotonic: 0.5 at 0.3 ns and 0.4785 at 0.35 ns}

test search-ripple-past-low {a margin before the failing end that lies above it by more than the ripple tolerance is not monotonic} -body {
    after_two 0.05 -0.4785
} -returnCodes error -result {the margin is not monotonic: -0.5 at 0.1 ns and -0.4785 at 0.05 ns}

test search-sign-order {a passing point below a failing one is not monotonic, however near zero both margins are} -body {
    set state [dict create trials {{0.2 0.0001}} margin {constant -0.0001}]
    search::trial state 0.3
} -returnCodes error -result {the margin is not monotonic: 0.0001 at 0.2 ns and -0.0001 at 0.3 ns}

test search-most-just-enough {a search that needs exactly the most transients allowed gives its value} -body {
    set most $search::most
    set search::most 8
    set code [catch {solved -1.0 1.0 0.3 {step 0.3033} step} result]
    set search::most $most
    list $code [lindex $result 1]
} -result {0 8}

test search-most-past {a search that needs one transient more than allowed is undecided} -body {
    set most $search::most
    set search::most 7
    set code [catch {solved -1.0 1.0 0.3 {step 0.3033} step} result]
    set search::most $most
    list $code $result
} -result {1 {the search is undecided after 7 transients}}

test search-garbled-margin {a margin that is not a number stops the search} -body {
    solved -1.0 1.0 0.3 garbled
} -returnCodes error -result {the margin at 0.292 ns is "nan", not a number}

test search-garbled-prediction {a prediction that is not a number stops the search} -body {
    solved -1.0 1.0 0.3x {linear 0.3}
} -returnCodes error -result {the prediction "0.3x" is not a number}

test search-empty-range {an empty range stops the search} -body {
    solved 1.0 1.0 "" {linear 0.3}
} -returnCodes error -result {the range 1.0 to 1.0 is empty}

test search-unknown-shape {a margin shape other than continuous or step is an error} -body {
    solved -1.0 1.0 0.3 {linear 0.3} smooth
} -returnCodes error -result {a margin is continuous or a step, not "smooth"}

# ---------------------------------------------------------------- prediction

test predict-plane {an inner point takes the plane through its three neighbours} -body {
    format %.4f [search::predict {{0 0} -0.05 {0 1} -0.13 {1 0} -0.14} 1 1]
} -result -0.2200

test predict-edge {an edge point extends the last step of its line by the edge share} -body {
    list [search::predict {{0 0} 0.1 {0 1} 0.2} 0 2] [search::predict {{0 0} 0.1 {1 0} 0.3} 2 0]
} -result {0.26 0.42}

test predict-one-neighbour {a point with one neighbour and no reference takes the neighbour's value} -body {
    search::predict {{0 0} 0.1} 0 1
} -result 0.1

test predict-nothing {the first point of a table with no reference has no prediction} -body {
    search::predict {} 0 0
} -result {}

test predict-reference {with a reference each known neighbour adds the reference's step, and the mean is taken} -body {
    set reference {{0.0 0.1} {0.2 0.4}}
    list [search::predict {} 0 0 $reference] [search::predict {{0 0} 0.05} 0 1 $reference] \
        [format %.4f [search::predict {{0 0} 0.05 {0 1} 0.16 {1 0} 0.24} 1 1 $reference]]
} -result {0.0 0.15000000000000002 0.4500}

test reference-kinds {the first pin takes another kind's table, negated for setup_falling, and later pins the pin before} -body {
    set tables [dict create {A setup_rising} {{1 2}} {A setup_falling} {{3 4}} {A hold_falling} {{5 6}} {B hold_falling} {{7 8}}]
    list [constraints::reference $tables A {A B} setup_rising] [constraints::reference $tables A {A B} hold_falling] \
        [constraints::reference $tables A {A B} setup_falling] [constraints::reference $tables A {A B} hold_rising] \
        [constraints::reference $tables B {A B} hold_falling] [constraints::reference $tables C {A B C} hold_falling] \
        [constraints::reference $tables B {A B} hold_rising]
} -result {{} {{{1 2}} 0} {{{-1 -2}} 0} {{{3 4}} 0} {{{5 6}} 1} {{{7 8}} 1} {}}

test prediction-start {another kind's table predicts only where the table's own values give no line} -body {
    set reference [list {{0.0 0.1 0.3} {0.2 0.4 0.5}} 0]
    list [constraints::prediction {} 0 0 $reference] [constraints::prediction {{0 0} 0.05} 0 1 $reference] \
        [format %.3f [constraints::prediction {{0 0} 0.05 {0 1} 0.15} 0 2 $reference]]
} -result {0.0 0.15000000000000002 0.210}

test prediction-whole {the previous pin's table predicts every point} -body {
    set reference [list {{0.0 0.1 0.3} {0.2 0.4 0.5}} 1]
    format %.3f [constraints::prediction {{0 0} 0.05 {0 1} 0.15} 0 2 $reference]
} -result 0.350

# ---------------------------------------------------------------- margins

proc margin_of {kind measure level} {
    set constraint [dict create kind $kind test [list $measure x [expr {$kind in {setup_rising hold_falling} ? 0.12 : 1.08}]]]
    format %.4f [bench::constraint_margin $constraint [dict create sr_$measure [list $level]] sr 1.2]
}

test margin-peak-low {a peak that must stay low: the log of the bound over the peak, zero at the bound, negative just past it} -body {
    list [margin_of setup_rising max 0.06] [margin_of setup_rising max 0.12] [expr {[margin_of setup_rising max 0.1201] < 0}] \
        [margin_of hold_falling max 0.0] [margin_of hold_falling max 0.24]
} -result {0.6931 0.0000 1 1.6094 -0.6931}

test margin-peak-high {a peak that must come near VDD: the log of its distance from VDD against the bound's} -body {
    list [margin_of setup_falling max 1.14] [margin_of setup_falling max 1.08] [expr {[margin_of setup_falling max 1.0799] < 0}] \
        [margin_of setup_falling max 1.3] [margin_of setup_falling max 0.96]
} -result {0.6931 0.0000 1 1.6094 -0.6931}

test margin-end {the level of Y at the end against 90 % of VDD, in volts} -body {
    list [margin_of hold_rising end 1.2] [margin_of hold_rising end 1.08] [expr {[margin_of hold_rising end 1.0799] < 0}]
} -result {0.1200 0.0000 1}

test margin-missing {a constraint run that printed no measure gives no margin} -body {
    bench::constraint_margin [dict create kind setup_rising test {max le 0.12}] [dict create] sr 1.2
} -returnCodes error -result {ngspice gave no value for sr_max}

test margin-garbled {a measure that is not a number gives no margin} -body {
    margin_of setup_rising max failed
} -returnCodes error -result {ngspice gave sr_max as "failed", not a finite number}

# ---------------------------------------------------------------- reports

proc search_log {lines} {
    set text [join $lines \n]
    return [list [spice::values $text] $text]
}

test counts-read {the transients of every value are read by kind} -body {
    char::search_counts {*}[search_log {"sr_a0_0_transients = 4" "hr_a0_0_transients = 9" "sr_a0_1_transients = 6" "constraint_values = 3"}]
} -result {setup_rising {4 6} hold_rising 9}

test counts-missing {a search log with fewer counts than values is an error} -body {
    char::search_counts {*}[search_log {"sr_a0_0_transients = 4" "constraint_values = 2"}]
} -returnCodes error -result {the constraint search printed the transients of 1 values, and reports 2}

test counts-no-total {a search log without its total is an error} -body {
    char::search_counts {*}[search_log {"sr_a0_0_transients = 4"}]
} -returnCodes error -result {ngspice gave no value for constraint_values}

test counts-garbled {a count that is not a number is an error} -body {
    char::search_counts {*}[search_log {"sr_a0_0_transients = four" "constraint_values = 1"}]
} -returnCodes error -result {ngspice gave sr_a0_0_transients as "four", not a finite number}

test report-most {the report gives the mean and the most of each kind, whichever order the counts come in} -body {
    list [char::search_report {setup_rising {4 9}}] [char::search_report {setup_rising {9 4}}]
} -result [lrepeat 2 {constraints: 2 values in 13 transients, 6.50 per value; setup_rising 6.50 (most 9)}]

test plan-missing-key {a search folder whose plan has no order stops the search} -body {
    set folder [file join $run_folder no_order]
    file delete -force $folder
    file mkdir $folder
    set out [open [file join $folder plan.tcl] w]
    puts $out [list set plan [dict create circuit circuit.sp vdd 1.2 pins {A} slews {0.1}]]
    close $out
    set code [catch {exec [info nameofexecutable] [file join $root char constraints.tcl] $folder 2>@1} output]
    list $code $output
} -match glob -result {1 {constraint search: the plan */no_order/plan.tcl has no order*}}

test plan-missing {a search folder with no plan stops the search} -body {
    set folder [file join $run_folder no_plan]
    file delete -force $folder
    file mkdir $folder
    set code [catch {exec [info nameofexecutable] [file join $root char constraints.tcl] $folder 2>@1} output]
    list $code $output
} -match glob -result {1 {constraint search: the plan */no_plan/plan.tcl is missing*}}

# ---------------------------------------------------------------- second simulation

# One constraint of dom_and2_x1 at tt, at the second data and clock slew: the characteriser's
# search from the committed Liberty's value, and a bisection of the whole range as the search
# closes a step, both on the same margin in one ngspice session
proc both_ways {kind} {
    global root run_folder
    set corners [spec::corners [file join $root signoff isdor.limits.toml]]
    set corner [spec::corner $corners tt]
    set netlist [char::netlist_path dom_and2_x1]
    if {![file exists $netlist]} {
        error "$netlist is missing; run make lib"
    }
    set description [bench::cell dom_and2_x1]
    set grid [spec::grid [char::kit_lib $corner]]
    set lib [file join $root lib [spec::lib_name $corner]]
    set drivers [waveform::from_liberty $lib]
    set folder [char::search_folder [file join $run_folder both_$kind] dom_and2_x1 $corner $netlist \
        [spec::netlist $netlist dom_and2_x1] $description $grid $drivers]
    source [file join $folder plan.tcl]
    set id [bench::constraint_id $kind A 1 1]
    foreach item [dict get $plan order] {
        if {[lindex $item 0] eq $id} {
            set constraint [lindex $item 5]
        }
    }
    set text [kit_reference::read_liberty $lib]
    set body [kit_reference::one_group [kit_reference::one_group $text cell dom_and2_x1 $lib] pin A $lib]
    foreach timing [kit_reference::groups $body timing "" $lib] {
        if {[regexp "timing_type\\s*:\\s*$kind\\s*;" $timing] && [regexp {values\s*\(([^)]*)\)} $timing -> content]} {
            set rows [regexp -all -inline {"[^"]*"} $content]
            set committed [string trim [lindex [split [string trim [lindex $rows 1] \"] ,] 1]]
        }
    }
    pipe::open_session $folder
    pipe::send "source [file join $folder circuit.sp]\nset numdgt=15"
    set margin [list constraints::margin $id $constraint [dict get $corner vdd]]
    set low [dict get $constraint low]
    set high [dict get $constraint high]
    set code [catch {
        set searched [dict get [search::solve $low $high $committed $margin [bench::constraint_shape $constraint]] value]
        set bisected [dict get [search::solve $low $high "" $margin step] value]
    } message]
    pipe::close_session
    if {$code} {
        error $message
    }
    return [list $searched $bisected]
}

test search-against-bisection-peak {setup_rising of A, a continuous margin, lies within 0.3 ps of a bisection of the whole range} -body {
    lassign [both_ways setup_rising] searched bisected
    expr {abs($searched - $bisected) <= 0.0003}
} -result 1

test search-against-bisection-step {hold_rising of A, a step, lies within 0.3 ps of a bisection of the whole range} -body {
    lassign [both_ways hold_rising] searched bisected
    expr {abs($searched - $bisected) <= 0.0003}
} -result 1

cleanupTests
