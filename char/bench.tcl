# The characteriser's benches. The grid of each cell at each corner is one batch ngspice session:
# a deck that loads the models once and then, in its control section, alters the sources and the
# load for every run of the grid, measures each run by name, and ends on the leakage of each
# input state. A domino cell's constraints are searched in a session of their own, run by
# char/constraints.tcl. The readers turn the printed measures into tables.

namespace eval bench {
    # time left after an edge for the cell to settle before the next edge, ns and ns per pF
    variable settle_base 0.5
    variable settle_per_pf 60.0

    # slew of the edges that only set up a state, ns
    variable quick_slew 0.05

    # time left after an edge that leaves the output where it is, ns
    variable quiet_settle 1.0

    # A grid run's maximum step is a share of the fastest output edge that the run can give, so
    # that a light load's edge of 10 to 35 ps gets about ten points. The expected transition is
    # a lower bound of every output edge of the library at the characterised corners, in ps and
    # ps per pF, and the step never exceeds the transient's usual ceiling.
    variable edge_base 10.0
    variable edge_per_pf 1000.0
    variable edge_share 0.1

    # how far from its rail a tie cell's output is held to measure its resistance, V
    variable tie_offset 0.01

    # an output that has settled lies within this share of the supply of its rail
    variable settled_share 0.005

    # a constraint's output levels, as shares of the supply: within 10 % of a rail
    variable near_rail 0.1

    # after the last edge of a constraint run the output has this long to settle, ns
    variable constraint_settle 2.0

    # margin for an evaluation to finish when a bracket end is placed, ns
    variable evaluation_margin 1.0

    # A setup_rising run opens with a clocked cycle: CLK is high this long with the data input
    # low, so that the stack's inner nodes discharge, and after CLK falls the data input rises
    # precharge_time before the first racing edge starts (ns). The inner nodes then hold only
    # what that precharge gives them, less than the operating point's, and the setup is longer.
    # A hold_rising run starts from the operating point, the state of a long precharge, whose
    # higher inner nodes make the hold longer.
    variable opening_high 0.3
    variable precharge_time 1.5

    # a peak's distance from its rail, as a share of the supply, is taken as at least this in a
    # constraint's margin, whose log it is
    variable margin_floor 0.02
}

# ---------------------------------------------------------------- cells

# What the characteriser knows of each cell that it runs: its kind, and for logic cells its pins.
# A domino cell also gives the logic of its stack, the levels of the other data inputs that let
# each input alone decide the output (enable), and the input states that keep the output low
# (idle) or let it evaluate through a path of its own (evaluate), as the sets of inputs that are
# high. Where a side input can be high without deciding the output, it is high, because it hangs
# another branch's inner node on dyn: that is the slowest side state, which the sign-off arcs
# check looks for.
proc bench::cells {} {
    return {
        inv_x1 {kind static input A output Y function "!A"}
        buf_x2 {kind static input A output X function "A"}
        dom_and2_x1 {kind domino clock CLK data {A B} output Y function "CLK & A & B" logic "A & B"
            enable {A {B 1} B {A 1}} idle {{} {B} {A}} evaluate {{A B}}}
        dom_or2_x1 {kind domino clock CLK data {A B} output Y function "CLK & (A | B)" logic "A | B"
            enable {A {B 0} B {A 0}} idle {{}} evaluate {{A} {B}}}
        dom_and3_x1 {kind domino clock CLK data {A B C} output Y function "CLK & A & B & C" logic "A & B & C"
            enable {A {B 1 C 1} B {A 1 C 1} C {A 1 B 1}} idle {{} {B C} {A B}} evaluate {{A B C}}}
        dom_ao22_x1 {kind domino clock CLK data {A1 A2 B1 B2} output Y function "CLK & (A1 & A2 | B1 & B2)"
            logic "A1 & A2 | B1 & B2"
            enable {A1 {A2 1 B1 1 B2 0} A2 {A1 1 B1 1 B2 0} B1 {B2 1 A1 1 A2 0} B2 {B1 1 A1 1 A2 0}}
            idle {{} {A2 B2} {A1 B1}} evaluate {{A1 A2 B1} {B1 B2 A1}}}
        dom_and4_x1 {kind domino clock CLK data {A B C D} output Y function "CLK & A & B & C & D"
            logic "A & B & C & D" enable {A {B 1 C 1 D 1} B {A 1 C 1 D 1} C {A 1 B 1 D 1} D {A 1 B 1 C 1}}
            idle {{} {B C D} {A B C}} evaluate {{A B C D}}}
        dom_or4_x1 {kind domino clock CLK data {A B C D} output Y function "CLK & (A | B | C | D)"
            logic "A | B | C | D" enable {A {B 0 C 0 D 0} B {A 0 C 0 D 0} C {A 0 B 0 D 0} D {A 0 B 0 C 0}}
            idle {{}} evaluate {{A} {B} {C} {D}}}
        tiehi {kind tie output Y function "1"}
        tielo {kind tie output Y function "0"}
        tap {kind physical}
        fill1 {kind physical}
        fill2 {kind physical}
        sg13g2_inv_1 {kind static input A output Y function "!A"}
    }
}

proc bench::cell {name} {
    set cells [cells]
    if {![dict exists $cells $name]} {
        error "the characteriser does not know the cell $name"
    }
    return [dict get $cells $name]
}

proc bench::signal_pins {description} {
    switch -- [dict get $description kind] {
        static { return [list [dict get $description input] [dict get $description output]] }
        domino { return [list [dict get $description clock] {*}[dict get $description data] [dict get $description output]] }
        tie { return [list [dict get $description output]] }
    }
    return {}
}

# The instance line of a cell, its ports on nodes named after them; the netlist must hold
# exactly the cell's pins and the supplies
proc bench::instance {name ports description} {
    set wanted [lsort [list {*}[signal_pins $description] VDD VSS]]
    if {[lsort $ports] ne $wanted} {
        error "the netlist of $name has ports $ports, and the characteriser expects $wanted"
    }
    return "Xdut [string tolower [join $ports]] $name"
}

# The larger of two figures: the worse side state, for an energy
proc bench::worse {first second} {
    return [expr {$second > $first ? $second : $first}]
}

# The {delay slew} of the slowest of several runs
proc bench::slowest {runs} {
    if {![llength $runs]} {
        error "no run to take the slowest of"
    }
    set found [lindex $runs 0]
    foreach run [lrange $runs 1 end] {
        if {[lindex $run 0] > [lindex $found 0]} {
            set found $run
        }
    }
    return $found
}

proc bench::worst {values} {
    if {![llength $values]} {
        error "no value to take the worst of"
    }
    set found [lindex $values 0]
    foreach value [lrange $values 1 end] {
        set found [worse $found $value]
    }
    return $found
}

# ---------------------------------------------------------------- runs

proc bench::settle {load} {
    variable settle_base
    variable settle_per_pf
    return [expr {$settle_base + $settle_per_pf * $load}]
}

proc bench::row {drivers rising slew} {
    return [waveform::nearest [dict get $drivers [expr {$rising ? "rise" : "fall"}]] $slew]
}

# A run of edges, one after another, each given time to settle: levels holds every input's
# level at the start, and events is a list of {pin slew ?settle?}, each turning its pin over and
# followed by its own settle or the run's. Returns a
# dict of the sources' PWL points, the windows {start at50 end edge_end} of the events (ns),
# edge_end being where the input edge itself ends, and the end of the run.
proc bench::run_plan {drivers vdd levels events settle} {
    set cursor 0.1
    set edges [dict create]
    set windows {}
    set state $levels
    foreach event $events {
        lassign $event pin slew own_settle
        set rising [expr {![dict get $state $pin]}]
        dict set state $pin $rising
        set row [row $drivers $rising $slew]
        lassign [waveform::extent $row $slew] duration lead
        set start $cursor
        set at [expr {$start + $lead}]
        dict lappend edges $pin [list $at $row $slew]
        lappend windows [list $start $at [expr {$start + $duration}]]
        set cursor [expr {$start + $duration + ($own_settle eq "" ? $settle : $own_settle)}]
    }
    set closed {}
    for {set i 0} {$i < [llength $windows]} {incr i} {
        lassign [lindex $windows $i] start at edge_end
        set end [expr {$i + 1 < [llength $windows] ? [lindex $windows $i+1 0] : $cursor}]
        lappend closed [list $start $at $end $edge_end]
    }
    set sources [dict create]
    dict for {pin level} $levels {
        set pin_edges [expr {[dict exists $edges $pin] ? [dict get $edges $pin] : {}}]
        dict set sources $pin [waveform::source $level $pin_edges 0.0 $vdd]
    }
    return [dict create sources $sources windows $closed end $cursor]
}

proc bench::alter_sources {sources} {
    set lines {}
    dict for {pin points} $sources {
        lappend lines [spice::alter_pwl v[string tolower $pin] $points]
    }
    return $lines
}

# The lines that set a run's sources and load and run its transient, a little past its end so
# that the last window's measures fall inside it
proc bench::grid_run_lines {run load max_step} {
    if {$max_step eq ""} {
        set max_step [grid_step $load]
    }
    set lines [alter_sources [dict get $run sources]]
    lappend lines [format "alter cload = %.6g" [expr {$load * 1e-12}]] [spice::tran [expr {([dict get $run end] + 0.05) * 1e-9}] $max_step]
    return $lines
}

# The maximum step of a grid run at a load (pF), in s
proc bench::grid_step {load} {
    variable edge_base
    variable edge_per_pf
    variable edge_share
    if {![string is double -strict $load] || $load <= 0} {
        error "a grid load must be a positive number of pF, not \"$load\""
    }
    set expected [expr {($edge_base + $edge_per_pf * $load) * 1e-12}]
    return [expr {min($spice::max_step, $edge_share * $expected)}]
}

proc bench::ns {time} {
    return [format %.6gn $time]
}

# Measure lines of an output edge: delay from the input's 50 % crossing and 20 % to 80 % slew
proc bench::edge_measures {name input input_rising output output_rising window vdd} {
    lassign $window start
    set in [expr {$input_rising ? "rise" : "fall"}]
    set out [expr {$output_rising ? "rise" : "fall"}]
    set half [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set first [expr {$output_rising ? $low : $high}]
    set second [expr {$output_rising ? $high : $low}]
    set td [ns $start]
    set input [string tolower $input]
    set output [string tolower $output]
    return [list \
        "meas tran ${name}_delay trig v($input) val=$half $in=1 td=$td targ v($output) val=$half $out=1 td=$td" \
        "meas tran ${name}_slew trig v($output) val=$first $out=1 td=$td targ v($output) val=$second $out=1 td=$td"]
}

# Measure lines of the charges that the supplies and the named inputs deliver over a window,
# each with the standing current at its end, of the charge into each input over its edge alone,
# and of the output's level at the end
proc bench::window_measures {name window output inputs} {
    lassign $window start - end edge_end
    set lines {}
    foreach source [list vdd vss {*}[string tolower $inputs]] {
        lappend lines "meas tran ${name}_q$source integ i(v$source) from=[ns $start] to=[ns $end]" \
            "meas tran ${name}_i$source find i(v$source) at=[ns $end]"
    }
    foreach source [string tolower $inputs] {
        lappend lines "meas tran ${name}_e$source integ i(v$source) from=[ns $start] to=[ns $edge_end]"
    }
    lappend lines "meas tran ${name}_level find v([string tolower $output]) at=[ns $end]"
    return $lines
}

# What a source delivered over a window less its standing current, in coulombs
proc bench::charge {values name source window} {
    lassign $window start - end
    set q [spice::value $values ${name}_q$source]
    set i [spice::value $values ${name}_i$source]
    set delivered [expr {-($q - $i * ($end - $start) * 1e-9)}]
    return $delivered
}

# The capacitance that an input shows over its own edge, in farads: the charge it takes while it
# moves, less its standing current, over the swing. Charge that the output's later swing draws
# through the gate's overlap is left out, as the kit's Liberty leaves it out.
proc bench::edge_capacitance {values name source window vdd} {
    lassign $window start - - edge_end
    set q [spice::value $values ${name}_e$source]
    set i [spice::value $values ${name}_i$source]
    return [expr {abs($q - $i * ($edge_end - $start) * 1e-9) / $vdd}]
}

# Energy of an edge, pJ: the mean of what the supply delivers and what ground takes back, less
# the load's half of C V squared
proc bench::energy {values name window vdd load} {
    set supply [charge $values $name vdd $window]
    set ground [expr {-[charge $values $name vss $window]}]
    return [expr {1e12 * (0.5 * $vdd * ($supply + $ground)) - 0.5 * $load * $vdd * $vdd}]
}

# The output must have settled to the rail at the end of a window
proc bench::settled {values name rail vdd} {
    variable settled_share
    set level [spice::value $values ${name}_level]
    set wanted [expr {$rail ? $vdd : 0.0}]
    if {abs($level - $wanted) > $settled_share * $vdd} {
        error "run $name: the output is at [format %.4g $level] V at the end of its window, not settled at $wanted V"
    }
}

proc bench::deck_start {name corner netlist ports description} {
    set lines [list [spice::header "$name at [dict get $corner name]" $corner [list $netlist]]]
    lappend lines "Vvdd vdd 0 {vdd}" "Vvss vss 0 0"
    set inputs [inputs $description]
    foreach pin $inputs {
        lappend lines "V[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    set output [string tolower [dict get $description output]]
    lappend lines [instance $name $ports $description] "Cload $output 0 1f"
    if {[dict get $description kind] eq "domino"} {
        lappend lines ".nodeset v(xdut.dyn)={vdd} v(xdut.kg)=0"
    }
    set probes [list v($output) i(vvdd) i(vvss)]
    foreach pin $inputs {
        lappend probes v([string tolower $pin]) i(v[string tolower $pin])
    }
    lappend lines ".control" "set num_threads=1" "set numdgt=15" "save [join $probes]"
    return $lines
}

proc bench::inputs {description} {
    set pins [signal_pins $description]
    return [lrange $pins 0 end-1]
}

proc bench::deck_end {lines} {
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# ---------------------------------------------------------------- leakage

# Operating points of every input state, with the supply's power printed for each
proc bench::leakage_lines {description vdd} {
    set inputs [inputs $description]
    set lines [list "option gmin=1e-15"]
    set count [llength $inputs]
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set k 0
        foreach pin $inputs {
            set level [expr {($state >> ($count - 1 - $k)) & 1}]
            set volts [expr {$level ? $vdd : 0.0}]
            lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ 0 $volts 1 $volts \]"
            incr k
        }
        lappend lines "op" "let leak_$state = -$vdd * i(vvdd)" "print leak_$state" "destroy all"
    }
    return $lines
}

# {when value_pW} of every input state
proc bench::leakage_read {values description} {
    set inputs [inputs $description]
    set count [llength $inputs]
    set found {}
    for {set state 0} {$state < (1 << $count)} {incr state} {
        set terms {}
        set k 0
        foreach pin $inputs {
            set level [expr {($state >> ($count - 1 - $k)) & 1}]
            lappend terms [expr {$level ? $pin : "!$pin"}]
            incr k
        }
        set watts [spice::value $values leak_$state]
        if {$watts <= 0} {
            error "leakage in state [join $terms &] is [format %.4g $watts] W, not positive"
        }
        lappend found [join $terms " & "] [expr {$watts * 1e12}]
    }
    return $found
}

# ---------------------------------------------------------------- tie cells

# A tie cell has no input: its operating point, which must hold the output at its rail, and
# the supply's power there. Its output resistance to that rail is measured twice: from a source
# held 10 mV off the rail through 1 mohm, and as the impedance that a 1 uA current at 1 kHz meets.
proc bench::tie_deck {name corner netlist ports description} {
    variable plan [dict create]
    variable tie_offset
    set vdd [dict get $corner vdd]
    set output [string tolower [dict get $description output]]
    set rail [expr {[dict get $description function] eq "1" ? $vdd : 0.0}]
    set held [expr {[dict get $description function] eq "1" ? $vdd - $tie_offset : $tie_offset}]
    set lines [deck_start $name $corner $netlist $ports $description]
    set at [lsearch -exact $lines .control]
    set lines [linsert $lines $at "Rprobe $output yprobe 1e12" "Vprobe yprobe 0 dc 0" "Iac 0 $output dc 0 ac 1e-6"]
    lappend lines "save i(vprobe)" "option gmin=1e-15" "op" "let leak_0 = -$vdd * i(vvdd)" "print leak_0" \
        "let tie_level = v($output)" "print tie_level" "destroy all" \
        "alter rprobe = 1e-3" "alter vprobe dc = $held" "op" \
        "let tie_dc_ohm = ($rail - v($output)) / i(vprobe)" "print tie_dc_ohm" "destroy all" \
        "alter rprobe = 1e12" "alter vprobe dc = 0" "ac lin 1 1e3 1e3" \
        "let tie_ac_ohm = mag(v($output)) / 1e-6" "print tie_ac_ohm" "destroy all"
    return [list [deck_end $lines] $plan]
}

# The leakage of a tie cell, {"" value_pW}, once its output is found within the settled share
# of the supply of the rail that its function names, and its output resistance (ohm) both ways
proc bench::tie_read {values description vdd} {
    variable settled_share
    set rail [expr {[dict get $description function] eq "1" ? $vdd : 0.0}]
    set level [spice::value $values tie_level]
    if {abs($level - $rail) > $settled_share * $vdd} {
        error [format "the output is at %.4g V, not at %g V" $level $rail]
    }
    set watts [spice::value $values leak_0]
    if {$watts <= 0} {
        error "leakage is [format %.4g $watts] W, not positive"
    }
    set resistance [dict create]
    foreach way {dc ac} {
        set ohm [spice::value $values tie_${way}_ohm]
        if {$ohm <= 0} {
            error "the output resistance from the $way run is [format %.4g $ohm] ohm, not positive"
        }
        dict set resistance $way $ohm
    }
    return [dict create leakage [list "" [expr {$watts * 1e12}]] resistance $resistance]
}

# ---------------------------------------------------------------- static cells

# One run for each grid point: the input rises and falls again, at the point's slew and load
proc bench::static_deck {name corner netlist ports description grid drivers} {
    variable plan [dict create]
    set vdd [dict get $corner vdd]
    set input [dict get $description input]
    set output [dict get $description output]
    set lines [deck_start $name $corner $netlist $ports $description]
    set i 0
    foreach slew [dict get $grid slews] {
        set j 0
        foreach load [dict get $grid loads] {
            lappend lines {*}[static_run g${i}_$j $vdd $input $output [follows $description] $slew $load $drivers]
            incr j
        }
        incr i
    }
    lappend lines {*}[leakage_lines $description $vdd]
    return [list [deck_end $lines] $plan]
}

proc bench::static_run {name vdd input output follows slew load drivers {max_step ""}} {
    set run [run_plan $drivers $vdd [dict create $input 0] [list [list $input $slew] [list $input $slew]] [settle $load]]
    remember_run $input $run
    lassign [dict get $run windows] first second
    remember ${name}_1 $first
    remember ${name}_2 $second
    set lines [grid_run_lines $run $load $max_step]
    return [list {*}$lines {*}[static_measures $name $vdd $input $output $follows $first $second] "destroy all"]
}

proc bench::static_measures {name vdd input output follows first second} {
    set lines {}
    foreach edge {1 2} window [list $first $second] input_rising {1 0} {
        set output_rising [expr {$follows ? $input_rising : !$input_rising}]
        lappend lines {*}[edge_measures ${name}_$edge $input $input_rising $output $output_rising $window $vdd]
        lappend lines {*}[window_measures ${name}_$edge $window $output [list $input]]
    }
    return $lines
}

# The sense of a one-input cell from its function: 1 where the output follows the input
proc bench::follows {description} {
    set function [dict get $description function]
    set input [dict get $description input]
    switch -- $function "!$input" { return 0 } $input { return 1 }
    error "the characteriser takes only a one-input function, not \"$function\""
}

# Tables of a static cell: {cell_rise ... rise_transition ... rise_power ... fall_...} each a
# list of rows over the slews, and the input's rise and fall capacitance (pF)
proc bench::static_read {values plan description grid vdd} {
    set follows [follows $description]
    set tables [dict create]
    set rise_caps {}
    set fall_caps {}
    set i 0
    foreach slew [dict get $grid slews] {
        set rows [dict create]
        set j 0
        foreach load [dict get $grid loads] {
            set name g${i}_$j
            foreach edge {1 2} input_rising {1 0} {
                set output_rising [expr {$follows ? $input_rising : !$input_rising}]
                set out [expr {$output_rising ? "rise" : "fall"}]
                set window [window_of $plan ${name}_$edge]
                settled $values ${name}_$edge $output_rising $vdd
                dict lappend rows cell_$out [delay $values ${name}_${edge}_delay $slew]
                dict lappend rows ${out}_transition [delay $values ${name}_${edge}_slew]
                dict lappend rows ${out}_power [energy $values ${name}_$edge $window $vdd $load]
                set farads [edge_capacitance $values ${name}_$edge [string tolower [dict get $description input]] $window $vdd]
                if {$input_rising} {
                    lappend rise_caps $farads
                } else {
                    lappend fall_caps $farads
                }
            }
            incr j
        }
        dict for {table row} $rows {
            dict lappend tables $table $row
        }
        incr i
    }
    return [dict create tables $tables capacitance [capacitance $rise_caps $fall_caps]]
}

# An input's capacitance in pF as the kit's Liberty gives it: rise and fall each the mean over
# every run of the grid, with their least and greatest, and the pin's capacitance the mean of the
# two
proc bench::capacitance {rise_caps fall_caps} {
    set rise [expr {[mean $rise_caps] * 1e12}]
    set fall [expr {[mean $fall_caps] * 1e12}]
    if {[tcl::mathfunc::min {*}$rise_caps {*}$fall_caps] <= 0} {
        error "an input capacitance is not positive: rise $rise pF, fall $fall pF"
    }
    return [dict create rise $rise fall $fall capacitance [expr {($rise + $fall) / 2.0}] \
        rise_range [list [expr {[tcl::mathfunc::min {*}$rise_caps] * 1e12}] [expr {[tcl::mathfunc::max {*}$rise_caps] * 1e12}]] \
        fall_range [list [expr {[tcl::mathfunc::min {*}$fall_caps] * 1e12}] [expr {[tcl::mathfunc::max {*}$fall_caps] * 1e12}]]]
}

proc bench::mean {values} {
    if {![llength $values]} {
        error "no value to take the mean of"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# A delay or slew in ns from its measure. A slew must be positive. A delay may be negative,
# where the output crosses half supply before a slow input edge does, but by less than the input
# slew (ns) that is given for it.
proc bench::delay {values name {input_slew ""}} {
    set seconds [spice::value $values $name]
    set least [expr {$input_slew eq "" ? 0.0 : -$input_slew * 1e-9}]
    if {$seconds <= $least} {
        error "$name is [format %.4g $seconds] s, [expr {$input_slew eq "" ? "not positive" : "not above minus the input slew"}]"
    }
    return [expr {$seconds * 1e9}]
}

# The windows of the runs are kept with the deck, since its reader needs them again
proc bench::remember {name window} {
    variable plan
    dict set plan $name $window
}

# Each grid run's table and length (ns), for the report
proc bench::remember_run {table run} {
    variable plan
    dict lappend plan runs [list $table [dict get $run end]]
}

# Transients and their lengths by table: {table {count N mean ns longest ns}}
proc bench::run_lengths {plan} {
    set found [dict create]
    foreach run [expr {[dict exists $plan runs] ? [dict get $plan runs] : {}}] {
        lassign $run table length
        dict lappend found $table $length
    }
    dict map {table lengths} $found {
        dict create count [llength $lengths] mean [mean $lengths] longest [tcl::mathfunc::max {*}$lengths]
    }
}

proc bench::window_of {plan name} {
    if {![dict exists $plan $name]} {
        error "no window is known for run $name"
    }
    return [dict get $plan $name]
}

# ---------------------------------------------------------------- domino cells

# The grid runs of a domino cell, its idle clock runs and its leakage, in one deck
proc bench::domino_deck {name corner netlist ports description grid drivers} {
    variable plan [dict create]
    set vdd [dict get $corner vdd]
    set lines [deck_start $name $corner $netlist $ports $description]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            set e 0
            foreach state [dict get $description evaluate] {
                lappend lines {*}[clock_run c${i}_${j}_$e $vdd $description $state $slew $load $drivers]
                incr e
            }
            foreach pin [dict get $description data] {
                lappend lines {*}[data_run [string tolower $pin]${i}_$j $vdd $description $pin $slew $load $drivers]
            }
            incr j
        }
        lappend lines {*}[idle_run k$i $vdd $description $slew [lindex $loads 0] $drivers]
        incr i
    }
    lappend lines {*}[leakage_lines $description $vdd]
    return [list [deck_end $lines] $plan]
}

proc bench::constraint_id {kind pin i j} {
    set code [dict get {setup_rising sr hold_rising hr setup_falling sf hold_falling hf} $kind]
    return ${code}_[string tolower $pin]${i}_$j
}

proc bench::levels {description clock data} {
    set levels [dict create [dict get $description clock] $clock]
    foreach pin [dict get $description data] {
        dict set levels $pin $data
    }
    return $levels
}

# CLK rises and falls with the data inputs of one evaluating state high and the others low:
# evaluation, then precharge
proc bench::clock_run {name vdd description state slew load drivers {max_step ""}} {
    set clock [dict get $description clock]
    set output [dict get $description output]
    set levels [levels $description 0 0]
    foreach pin $state {
        dict set levels $pin 1
    }
    set run [run_plan $drivers $vdd $levels [list [list $clock $slew] [list $clock $slew]] [settle $load]]
    remember_run clock $run
    lassign [dict get $run windows] first second
    remember ${name}_1 $first
    remember ${name}_2 $second
    set lines [grid_run_lines $run $load $max_step]
    lappend lines {*}[edge_measures ${name}_1 $clock 1 $output 1 $first $vdd] {*}[window_measures ${name}_1 $first $output [list $clock]]
    lappend lines {*}[edge_measures ${name}_2 $clock 0 $output 0 $second $vdd] {*}[window_measures ${name}_2 $second $output [list $clock]]
    lappend lines "destroy all"
    return $lines
}

# CLK rises with one data input low and the others high, that input rises and makes the output
# rise, CLK falls and the input falls again while CLK is low. The output stays low through the
# first and the last edge, so those are given only the quiet settle.
proc bench::data_run {name vdd description pin slew load drivers {max_step ""} {quiet_settle ""}} {
    variable quick_slew
    set clock [dict get $description clock]
    set output [dict get $description output]
    if {$quiet_settle eq ""} {
        set quiet_settle $bench::quiet_settle
    }
    set levels [enabled $description $pin 0]
    set events [list [list $clock $quick_slew $quiet_settle] [list $pin $slew] [list $clock $quick_slew] [list $pin $slew $quiet_settle]]
    set run [run_plan $drivers $vdd $levels $events [settle $load]]
    remember_run "data $pin" $run
    lassign [dict get $run windows] opened rise closed fall
    remember ${name}_1 $opened
    remember ${name}_2 $rise
    remember ${name}_3 $closed
    remember ${name}_4 $fall
    set lines [grid_run_lines $run $load $max_step]
    lappend lines "meas tran ${name}_1_level find v([string tolower $output]) at=[ns [lindex $opened 2]]"
    lappend lines {*}[edge_measures ${name}_2 $pin 1 $output 1 $rise $vdd] {*}[window_measures ${name}_2 $rise $output [list $pin]]
    lappend lines "meas tran ${name}_3_level find v([string tolower $output]) at=[ns [lindex $closed 2]]"
    lappend lines {*}[window_measures ${name}_4 $fall $output [list $pin]]
    lappend lines "destroy all"
    return $lines
}

# CLK rises and falls twice in each input state that leaves the output low, the inputs moving
# only while CLK is low. The first cycle after a data edge still moves the charge that the edge
# left on the stack nodes, so only the second cycle of each state is measured.
proc bench::idle_run {name vdd description slew load drivers} {
    variable quick_slew
    set clock [dict get $description clock]
    set output [dict get $description output]
    set data [dict get $description data]
    set events {}
    set previous {}
    foreach state [dict get $description idle] {
        foreach pin $data {
            set wanted [expr {$pin in $state}]
            set was [expr {$pin in $previous}]
            if {$wanted != $was} {
                lappend events [list $pin $quick_slew]
            }
        }
        lappend events {*}[lrepeat 4 [list $clock $slew]]
        set previous $state
    }
    set run [run_plan $drivers $vdd [levels $description 0 0] $events [settle $load]]
    remember_run idle $run

    # the output stays low, so no edge asks for a finer step than the transient's usual one
    set lines [grid_run_lines $run $load $spice::max_step]
    set edge 0
    foreach event $events window [dict get $run windows] {
        if {[lindex $event 0] eq $clock} {
            if {$edge % 4 >= 2} {
                set label ${name}_[expr {$edge / 4}]_[expr {$edge % 2 ? "fall" : "rise"}]
                remember $label $window
                lappend lines {*}[window_measures $label $window $output [list $clock]]
            }
            incr edge
        }
    }
    lappend lines "destroy all"
    return $lines
}

# Every input's level with CLK low and one data input at a level, the others at the levels that
# let that input alone decide the output
proc bench::enabled {description pin level} {
    set levels [dict create [dict get $description clock] 0 $pin $level]
    dict for {other other_level} [dict get $description enable $pin] {
        dict set levels $other $other_level
    }
    return $levels
}

# ---------------------------------------------------------------- constraints

# One constraint run of a data pin against CLK, with the offset x (ns) between the two edges
# that race: for setup, from the data edge to the clock edge, and for hold, from the clock edge
# to the data edge. The range ends, low and high (ns), are placed so that one holds a clean
# evaluation or a clean miss. A run of the falling edge opens with CLK rising, a setup_rising
# run with a clocked cycle and the data input rising in its precharge, and a hold_rising run
# from the operating point with the data input high. The cell passes where its output
#   setup_rising   (data falls, then CLK rises)      stays within 10 % of 0;
#   hold_rising    (CLK rises, then data falls)      ends within 10 % of VDD;
#   setup_falling  (data rises, then CLK falls)      reaches 90 % of VDD, a full pulse;
#   hold_falling   (CLK falls, then data rises)      stays within 10 % of 0.
proc bench::constraint_plan {kind description pin data_slew clock_slew load drivers vdd} {
    variable quick_slew
    variable near_rail
    variable constraint_settle
    variable evaluation_margin
    variable opening_high
    variable precharge_time
    set clock [dict get $description clock]
    set output [string tolower [dict get $description output]]
    set rising [string match *_rising $kind]
    set data_rises [expr {!$rising}]
    set data_row [row $drivers $data_rises $data_slew]
    set clock_row [row $drivers $rising $clock_slew]
    lassign [waveform::extent $data_row $data_slew] data_duration data_lead
    lassign [waveform::extent $clock_row $clock_slew] clock_duration clock_lead

    set start 0.1
    set levels [enabled $description $pin [expr {$kind eq "hold_rising"}]]
    set quick_rise [row $drivers 1 $quick_slew]
    set quick_fall [row $drivers 0 $quick_slew]
    lassign [waveform::extent $quick_rise $quick_slew] rise_duration rise_lead
    lassign [waveform::extent $quick_fall $quick_slew] fall_duration fall_lead
    set clock_rise [list [expr {$start + $rise_lead}] $quick_rise $quick_slew]
    set clock_opening {}
    set data_opening {}
    switch -- $kind {
        setup_rising {
            set clock_fall [expr {$start + $rise_duration + $opening_high + $fall_lead}]
            set data_rise [expr {$clock_fall - $fall_lead + $fall_duration + $rise_lead}]
            if {$precharge_time <= $rise_duration - $rise_lead} {
                error "the precharge time $precharge_time ns ends before the data input's rise"
            }
            set clock_opening [list $clock_rise [list $clock_fall $quick_fall $quick_slew]]
            set data_opening [list [list $data_rise $quick_rise $quick_slew]]
            set start [expr {$data_rise + $precharge_time}]
        }
        setup_falling - hold_falling {
            set clock_opening [list $clock_rise]
            set start [expr {$start + $rise_duration + $evaluation_margin}]
        }
    }

    if {[string match setup_* $kind]} {
        lassign [list $pin $data_row $data_slew $data_duration $data_lead] fixed fixed_row fixed_slew fixed_duration fixed_lead
        lassign [list $clock $clock_row $clock_slew $clock_duration $clock_lead] shifted shifted_row shifted_slew shifted_duration shifted_lead
    } else {
        lassign [list $clock $clock_row $clock_slew $clock_duration $clock_lead] fixed fixed_row fixed_slew fixed_duration fixed_lead
        lassign [list $pin $data_row $data_slew $data_duration $data_lead] shifted shifted_row shifted_slew shifted_duration shifted_lead
    }
    set fixed_tail [expr {$fixed_duration - $fixed_lead}]
    set shifted_tail [expr {$shifted_duration - $shifted_lead}]
    if {$kind in {setup_rising hold_falling}} {
        lassign [list $evaluation_margin 0.2] low_margin high_margin
    } else {
        lassign [list 0.2 $evaluation_margin] low_margin high_margin
    }
    set low [expr {-($shifted_tail + $fixed_lead + $low_margin)}]
    set high [expr {$fixed_tail + $shifted_lead + $high_margin}]
    set at [expr {$start + max($fixed_lead, $shifted_lead - $low)}]
    set end [expr {$at + max($fixed_tail, $high + $shifted_tail) + $constraint_settle}]

    set sources [dict create]
    dict for {name level} $levels {
        set edges {}
        if {$name eq $clock} {
            lappend edges {*}$clock_opening
        } elseif {$name eq $pin} {
            lappend edges {*}$data_opening
        }
        if {$name eq $fixed} {
            lappend edges [list $at $fixed_row $fixed_slew]
        } elseif {$name eq $shifted} {
            lappend edges [list $at $shifted_row $shifted_slew]
        }
        dict set sources $name [waveform::source $level $edges 0.0 $vdd]
    }
    set base [dict get $sources $shifted]
    set moving [expr {2 * [llength $waveform::shares]}]
    set mask {}
    set k 0
    foreach value $base {
        lappend mask [expr {$k >= [llength $base] - $moving && $k % 2 == 0 ? 1 : 0}]
        incr k
    }

    switch -- $kind {
        setup_rising - hold_falling { set test [list max le [expr {$near_rail * $vdd}]] }
        hold_rising { set test [list end ge [expr {(1.0 - $near_rail) * $vdd}]] }
        setup_falling { set test [list max ge [expr {(1.0 - $near_rail) * $vdd}]] }
    }
    return [dict create kind $kind sources $sources shifted $shifted base $base mask $mask low $low high $high \
        from $start at $at end $end load $load output $output test $test \
        leads [list $fixed_lead $shifted_lead] tails [list $fixed_tail $shifted_tail]]
}

# Where a constraint run at the offset x (ns) may start its race and must end: the sources are
# placed for the lowest offset of the range, and a run at a higher one moves both racing edges
# earlier by shift (ns) and ends when the later edge has settled
proc bench::constraint_window {constraint x} {
    variable constraint_settle
    lassign [dict get $constraint leads] fixed_lead shifted_lead
    lassign [dict get $constraint tails] fixed_tail shifted_tail
    set at [expr {[dict get $constraint from] + max($fixed_lead, $shifted_lead - $x)}]
    set end [expr {$at + max($fixed_tail, $x + $shifted_tail) + $constraint_settle}]
    return [list [expr {[dict get $constraint at] - $at}] $end]
}

# The lines of one constraint run at the offset x (s), ending on its measure
proc bench::constraint_trial {id constraint x} {
    set shifted [dict get $constraint shifted]
    set output [dict get $constraint output]
    lassign [constraint_window $constraint [expr {$x * 1e9}]] shift end
    set from [expr {[dict get $constraint from] * 1e-9}]
    set lines {}
    dict for {pin points} [dict get $constraint sources] {
        if {$pin eq $shifted} {
            set points {}
            foreach point [dict get $constraint base] mask [dict get $constraint mask] {
                lappend points [expr {$point + $mask * $x}]
            }
        }
        set moved {}
        foreach {time volts} $points {
            lappend moved [expr {$time >= $from * (1 - 1e-9) ? $time - $shift * 1e-9 : $time}] $volts
        }
        lappend lines [spice::alter_pwl v[string tolower $pin] $moved]
    }
    lappend lines [format "alter cload = %.6g" [expr {[dict get $constraint load] * 1e-12}]]
    lappend lines "destroy all" [spice::tran [expr {($end + 0.05) * 1e-9}]]
    switch -- [lindex [dict get $constraint test] 0] {
        max { lappend lines "meas tran ${id}_max max v($output) from=[ns [dict get $constraint from]] to=[ns $end]" }
        end { lappend lines "meas tran ${id}_end find v($output) at=[ns $end]" }
    }
    return $lines
}

# The margin of a constraint run from its measure: positive or zero where the cell passes, and
# growing with the offset. A peak that must stay low, or must come near VDD, is taken on a log
# scale of its distance from the rail, on which it moves nearly in proportion to the offset near
# the edge. The level of Y at the end is a step, since the keeper latches dyn either way.
proc bench::constraint_margin {constraint values id vdd} {
    variable margin_floor
    lassign [dict get $constraint test] measure op bound
    set level [spice::value $values ${id}_$measure]
    set floor [expr {$margin_floor * $vdd}]
    switch -- [dict get $constraint kind] {
        setup_rising - hold_falling { return [expr {log($bound / max($level, $floor))}] }
        setup_falling { return [expr {log(($vdd - $bound) / max($vdd - $level, $floor))}] }
        hold_rising { return [expr {$level - $bound}] }
    }
    error "unknown constraint [dict get $constraint kind]"
}

# The shape of a constraint's margin, as search::solve takes it
proc bench::constraint_shape {constraint} {
    return [expr {[dict get $constraint kind] eq "hold_rising" ? "step" : "continuous"}]
}

# The searches of a domino cell's constraints in the order run: each data pin, each kind, each
# table row by row, as {id kind pin i j plan}
proc bench::constraint_searches {description grid drivers vdd} {
    set load [lindex [dict get $grid loads] 0]
    set searches {}
    foreach pin [dict get $description data] {
        foreach kind {setup_rising hold_falling setup_falling hold_rising} {
            set i 0
            foreach data_slew [dict get $grid constraint_slews] {
                set j 0
                foreach clock_slew [dict get $grid constraint_slews] {
                    lappend searches [list [constraint_id $kind $pin $i $j] $kind $pin $i $j \
                        [constraint_plan $kind $description $pin $data_slew $clock_slew $load $drivers $vdd]]
                    incr j
                }
                incr i
            }
        }
    }
    return $searches
}

# A constraint in ns from what its search printed
proc bench::constraint_read {values id} {
    return [spice::value $values ${id}_value]
}

# ---------------------------------------------------------------- domino reader

proc bench::domino_read {values plan description grid vdd searched} {
    set clock [dict get $description clock]
    set data [dict get $description data]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set result [dict create]

    # Idle clock energy per clock slew: the worst idle state's cycle, shared equally by the two
    # edges. Each edge alone moves charge through CLK's coupling to the rails, in on the rise and
    # back on the fall, so only the cycle means anything.
    set idle {}
    set clock_rise_caps {}
    set clock_fall_caps {}
    set i 0
    foreach slew $slews {
        set cycles {}
        for {set state 0} {$state < [llength [dict get $description idle]]} {incr state} {
            set cycle 0.0
            foreach edge {rise fall} {
                set label k${i}_${state}_$edge
                set window [window_of $plan $label]
                settled $values $label 0 $vdd
                set cycle [expr {$cycle + [energy $values $label $window $vdd 0.0]}]
            }
            lappend cycles $cycle
        }
        lappend idle [expr {[worst $cycles] / 2.0}]
        incr i
    }
    dict set result clock_power [dict create rise_power $idle fall_power $idle]

    # CLK to the output, and each data input to the output
    set clock_tables [dict create]
    set data_tables [dict create]
    set data_caps [dict create]
    set i 0
    foreach slew $slews {
        set rows [dict create]
        set j 0
        foreach load $loads {
            # each edge from the evaluating state that is slowest there, with the worst energy
            foreach edge {1 2} rising {1 0} {
                set out [expr {$rising ? "rise" : "fall"}]
                set runs {}
                set energies {}
                for {set e 0} {$e < [llength [dict get $description evaluate]]} {incr e} {
                    set name c${i}_${j}_$e
                    settled $values ${name}_$edge $rising $vdd
                    set window [window_of $plan ${name}_$edge]
                    lappend runs [list [delay $values ${name}_${edge}_delay $slew] [delay $values ${name}_${edge}_slew]]
                    lappend energies [expr {[energy $values ${name}_$edge $window $vdd $load] - [lindex $idle $i]}]
                    set farads [edge_capacitance $values ${name}_$edge [string tolower $clock] $window $vdd]
                    if {$rising} { lappend clock_rise_caps $farads } else { lappend clock_fall_caps $farads }
                }
                set slowest [slowest $runs]
                dict lappend rows clock,cell_$out [lindex $slowest 0]
                dict lappend rows clock,${out}_transition [lindex $slowest 1]
                dict lappend rows clock,${out}_power [worst $energies]
            }
            foreach pin $data {
                set name [string tolower $pin]${i}_$j
                settled $values ${name}_1 0 $vdd
                settled $values ${name}_2 1 $vdd
                settled $values ${name}_3 0 $vdd
                settled $values ${name}_4 0 $vdd
                set window [window_of $plan ${name}_2]
                dict lappend rows $pin,cell_rise [delay $values ${name}_2_delay $slew]
                dict lappend rows $pin,rise_transition [delay $values ${name}_2_slew]
                dict lappend rows $pin,rise_power [energy $values ${name}_2 $window $vdd $load]
                dict lappend data_caps $pin,rise [edge_capacitance $values ${name}_2 [string tolower $pin] $window $vdd]
                dict lappend data_caps $pin,fall [edge_capacitance $values ${name}_4 [string tolower $pin] [window_of $plan ${name}_4] $vdd]
            }
            incr j
        }
        dict for {key row} $rows {
            lassign [split $key ,] owner table
            if {$owner eq "clock"} {
                dict lappend clock_tables $table $row
            } else {
                dict set data_tables $owner $table [list {*}[expr {[dict exists $data_tables $owner $table] ? [dict get $data_tables $owner $table] : {}}] $row]
            }
        }
        incr i
    }
    dict set result clock_tables $clock_tables
    dict set result data_tables $data_tables

    set capacitance [dict create $clock [capacitance $clock_rise_caps $clock_fall_caps]]
    foreach pin $data {
        dict set capacitance $pin [capacitance [dict get $data_caps $pin,rise] [dict get $data_caps $pin,fall]]
    }
    dict set result capacitance $capacitance

    # constraints: rows over the data slews, columns over the clock slews
    set constraint_slews [dict get $grid constraint_slews]
    foreach pin $data {
        foreach kind {setup_rising hold_rising setup_falling hold_falling} {
            set rows {}
            for {set i 0} {$i < [llength $constraint_slews]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $constraint_slews]} {incr j} {
                    set id [constraint_id $kind $pin $i $j]
                    if {[catch {constraint_read $searched $id} value]} {
                        error "$kind of $pin at data slew [lindex $constraint_slews $i] ns and clock slew [lindex $constraint_slews $j] ns: $value"
                    }
                    lappend row $value
                }
                lappend rows $row
            }
            dict set result constraints $pin $kind $rows
        }
    }
    return $result
}
