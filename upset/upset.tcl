# Critical charge of the inner nodes of the domino gates, against the output of sg13g2_inv_1.
# One ngspice session per corner is driven through a pipe. Each gate and keeper sizing is a
# circuit of its own, the strike current changes between transients by alter, and every search
# is decided here from the measures that ngspice prints, so a missing or garbled line stops it.

set upset_folder [file dirname [file normalize [info script]]]
source [file join [file dirname $upset_folder] char spice.tcl]
source [file join [file dirname $upset_folder] char spec.tcl]
source [file join [file dirname $upset_folder] char pipe.tcl]
source [file join [file dirname $upset_folder] tech template.tcl]

namespace eval upset {
    variable root [file dirname $::upset_folder]

    # charge search, log scale, fC
    variable charge_least 0.1
    variable charge_most 200.0
    variable halvings 11

    # an upset is Y through vdd/2 within this time after the strike, s
    variable window 2e-9

    variable max_step 5e-12

    # time from the start of a transient to the strike, s. Evaluate hold and the noise state are
    # free for 1 ns after the .ic on dyn; the other states start from a settled operating point
    # or evaluate at once.
    variable settle {precharge 0.3e-9 evaluate_hold 1e-9 evaluate_on 0.5e-9 noise 1e-9 reference 0.3e-9}

    # a held node lies within this share of the supply of its rail when the strike comes
    variable held_share 0.1

    # noise window search over the level of the input next to dyn, halvings of 0 to vdd
    variable window_halvings 9

    # evaluate delay with the slowest input slew of the table, 20 % to 80 %, s
    variable slowest_slew 2.507e-9
    variable delay_start 1e-9

    # pulse integral check: charges, fC, and the largest share by which one may miss
    variable integral_charges {1.0 10.0 100.0}
    variable integral_tolerance 0.005

    # time step check on one critical charge: step, bracket around the 5 ps value, halvings, tolerance
    variable step_check_step 1e-12
    variable step_check_bracket 0.05
    variable step_check_halvings 5
    variable step_check_tolerance 0.02

    # supply and temperature of a circuit agree with the corner's within these
    variable vdd_tolerance 1e-4
    variable temp_tolerance 0.01

    # domino gates: the input next to dyn, the inputs in series with it, the parallel branches
    variable gates {
        dom_and2_x1 {next A series {B} parallel {}}
        dom_or2_x1 {next A series {} parallel {B}}
        dom_and3_x1 {next A series {B C} parallel {}}
        dom_and4_x1 {next A series {B C D} parallel {}}
        dom_ao22_x1 {next A1 series {A2} parallel {B1 B2}}
        dom_or4_x1 {next A series {} parallel {B C D}}
    }
    variable reference sg13g2_inv_1
    variable loads 4

    variable states {precharge evaluate_hold evaluate_on}
    variable nodes {dyn y kg}

    # transients run in the session
    variable transients 0

    # time that kg spent above vdd/2 in each run of the last kg search, by charge
    variable keeper_times {}
}

# ---------------------------------------------------------------- numbers

# A SPICE value with an optional scale suffix, as {mantissa suffix}
proc upset::spice_value {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "\"$text\" is not a SPICE value"
    }
    return [list $mantissa $suffix]
}

proc upset::scaled {text factor} {
    lassign [spice_value $text] mantissa suffix
    return [format %.6g [expr {$mantissa * $factor}]]$suffix
}

proc upset::fc {charge} {
    if {$charge >= 100} {
        return [format %.0f $charge]
    }
    return [format %#.3g $charge]
}

# ---------------------------------------------------------------- netlists

# Ports and body lines of a subcircuit in a netlist's text
proc upset::subckt {text name} {
    set lines {}
    set inside 0
    set ports {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $name} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {[string equal -nocase [lindex $words 0] .ends]} {
            return [list $ports $lines]
        }
        if {[string index [string trimleft $line] 0] eq "+"} {
            error "the netlist of $name continues a line with +, which the study does not read"
        }
        lappend lines $line
    }
    if {$inside} {
        error "the netlist of $name has no .ends"
    }
    error "the netlist holds no subcircuit $name"
}

# Names of every subcircuit in a netlist's text, in order
# The wiring capacitance on a node of a subcircuit's lines, in fF: the sum of every capacitor
# with the node at either end
proc upset::wiring_ff {lines node} {
    set total 0.0
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            error "a capacitor line of four words was expected: $line"
        }
        lassign $words name first second value
        if {$node ni [list $first $second]} {
            continue
        }
        lassign [spice_value $value] mantissa suffix
        set scale [dict get {"" 1e15 f 1.0 a 1e-3 p 1e3} [string tolower $suffix]]
        set total [expr {$total + $mantissa * $scale}]
        incr found
    }
    if {!$found} {
        error "no capacitor reaches $node"
    }
    return $total
}

proc upset::subckt_names {text} {
    set names {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            lappend names [lindex $words 1]
        }
    }
    return $names
}

# Index of the keeper's line: the one PMOS with its gate on kg, one end on dyn and the other on VDD
proc upset::keeper_index {name lines} {
    set nets {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase {[xm]*} [lindex $words 0]]} {
            lappend nets {*}[lrange $words 1 4]
        }
    }
    foreach net {dyn kg} {
        if {$net ni $nets} {
            error "the netlist of $name has no device on the net $net"
        }
    }
    set found {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        lassign $words device drain gate source bulk model
        if {[string match -nocase {[xm]*} $device] && [string match *pmos $model] && $gate eq "kg"
                && [lsort [list $drain $source]] eq {VDD dyn}} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "the netlist of $name has [llength $found] keepers (PMOS from VDD to dyn with its gate on kg), not one"
    }
    return [lindex $found 0]
}

# A copy of a gate's subcircuit under a new name, with its keeper as drawn, doubled in W at the
# drawn L, or removed. Doubling scales W and the drain and source areas; the junction perimeters
# and every wiring capacitance stay as extracted.
proc upset::variant {name ports lines sizing} {
    set keeper [keeper_index $name $lines]
    set body $lines
    switch -- $sizing {
        drawn {}
        keeper2 {
            set words [regexp -all -inline {\S+} [lindex $lines $keeper]]
            set edited {}
            set widths 0
            foreach word $words {
                if {[regexp -nocase {^(w|ad|as)=(.*)$} $word -> key value]} {
                    set word $key=[scaled $value 2]
                    if {[string equal -nocase $key w]} {
                        incr widths
                    }
                }
                lappend edited $word
            }
            if {$widths != 1} {
                error "the keeper of $name gives W $widths times, not once"
            }
            lset body $keeper [join $edited]
        }
        nokeeper {
            set body [lreplace $body $keeper $keeper]
        }
        default {
            error "unknown keeper sizing $sizing"
        }
    }
    return [join [list ".subckt ${name}_$sizing [join $ports]" {*}$body ".ends ${name}_$sizing"] \n]
}

# ---------------------------------------------------------------- circuits

proc upset::gate {name} {
    variable gates
    if {![dict exists $gates $name]} {
        error "the study does not know the domino gate $name"
    }
    return [dict get $gates $name]
}

proc upset::data_pins {description} {
    return [list [dict get $description next] {*}[dict get $description series] {*}[dict get $description parallel]]
}

proc upset::source_name {pin} {
    return v[string tolower $pin]
}

# Input levels of a state, as pin -> volts
proc upset::levels {description state vdd noise} {
    set levels [dict create CLK $vdd]
    foreach pin [dict get $description series] {
        dict set levels $pin $vdd
    }
    foreach pin [dict get $description parallel] {
        dict set levels $pin 0
    }
    set next [dict get $description next]
    switch -- $state {
        precharge {
            dict set levels CLK 0
            foreach pin [data_pins $description] {
                dict set levels $pin 0
            }
        }
        evaluate_hold { dict set levels $next 0 }
        evaluate_on { dict set levels $next $vdd }
        noise { dict set levels $next $noise }
        default { error "unknown state $state" }
    }
    return $levels
}

# Held level of each node in a state: high or low
proc upset::held {state} {
    if {$state eq "evaluate_on"} {
        return {dyn low y high kg high}
    }
    return {dyn high y low kg low}
}

# The instance line of a subcircuit with each port on its net, for the gate under test or a load
proc upset::instance {instance ports subckt connections} {
    set nets {}
    foreach port $ports {
        if {![dict exists $connections $port]} {
            error "$subckt has a port $port that the study does not connect"
        }
        lappend nets [dict get $connections $port]
    }
    if {[dict size $connections] != [llength $ports]} {
        error "$subckt has ports $ports, and the study connects [dict keys $connections]"
    }
    return "$instance [join $nets] $subckt"
}

# The strike sources rest at zero, and each run sets its amplitude and time by alter
proc upset::exp_source {name node} {
    return [format "%s %s 0 exp(0 0 1n %.6g 1n %.6g)" $name $node $template::upset_rise_tau $template::upset_fall_tau]
}

# Peak amplitude of the double exponential that carries a charge (fC), with the sign that moves
# a node away from its held level: current out of a node held high, into one held low
proc upset::amplitude {charge held} {
    set amplitude [expr {$charge * 1e-15 / ($template::upset_fall_tau - $template::upset_rise_tau)}]
    return [expr {$held eq "high" ? $amplitude : -$amplitude}]
}

# A domino gate's circuit: the gate (or its variant) drives the next-to-dyn inputs of four
# copies of the drawn gate, whose other inputs enable them; dyn of all five is pinned by .ic
proc upset::gate_circuit {title header netlist variants name ports description sizing} {
    variable loads
    set lines [list $title ".include $header" ".include $netlist"]
    if {$variants ne ""} {
        lappend lines ".include $variants"
    }
    lappend lines ".options num_threads=1 $spice::options" \
        "Vdd vdd 0 {vdd}" "Vclk clk 0 pwl(0 0 100n 0)"
    set connections [dict create CLK clk Y y VDD vdd VSS 0]
    foreach pin [data_pins $description] {
        set node [string tolower $pin]
        lappend lines "[source_name $pin] $node 0 pwl(0 0 100n 0)"
        dict set connections $pin $node
    }
    set subckt [expr {$sizing eq "drawn" ? $name : "${name}_$sizing"}]
    lappend lines [instance xdut $ports $subckt $connections]
    set ics [list "v(xdut.dyn)={vdd}"]
    for {set k 1} {$k <= $loads} {incr k} {
        set load [dict create CLK clk Y y_load$k VDD vdd VSS 0 [dict get $description next] y]
        foreach pin [dict get $description series] {
            dict set load $pin vdd
        }
        foreach pin [dict get $description parallel] {
            dict set load $pin 0
        }
        lappend lines [instance xload$k $ports $name $load]
        lappend ics "v(xload$k.dyn)={vdd}"
    }
    lappend lines [exp_source istrike_dyn xdut.dyn] [exp_source istrike_y y] [exp_source istrike_kg xdut.kg]
    lappend lines ".ic [join $ics]" .end
    return [join $lines \n]
}

# The reference: sg13g2_inv_1 driving four sg13g2_inv_1
proc upset::reference_circuit {title header netlist ports} {
    variable reference
    variable loads
    set lines [list $title ".include $header" ".include $netlist" ".options num_threads=1 $spice::options" \
        "Vdd vdd 0 {vdd}" "Va a 0 pwl(0 0 100n 0)"]
    lappend lines [instance xref $ports $reference {A a Y y VDD vdd VSS 0}]
    for {set k 1} {$k <= $loads} {incr k} {
        lappend lines [instance xload$k $ports $reference [dict create A y Y y_load$k VDD vdd VSS 0]]
    }
    lappend lines [exp_source istrike_y y] .end
    return [join $lines \n]
}

# ---------------------------------------------------------------- session

proc upset::open_session {folder} {
    variable transients
    set transients 0
    pipe::open_session $folder
}

# Temperature and supply that a circuit runs at, from its operating point
proc upset::conditions {lines} {
    set temps {}
    foreach line $lines {
        if {[regexp {Doing analysis at TEMP = (\S+)} $line -> temp]} {
            lappend temps [spec::number $temp "the analysis temperature"]
        }
    }
    if {[llength $temps] != 1} {
        error "ngspice printed the analysis temperature [llength $temps] times, not once"
    }
    return [dict create temp [lindex $temps 0] vdd [spice::value [spice::values [join $lines \n]] v(vdd)]]
}

proc upset::hold_conditions {label found temp vdd} {
    variable temp_tolerance
    variable vdd_tolerance
    set at_temp [dict get $found temp]
    set at_vdd [dict get $found vdd]
    if {abs($at_temp - $temp) > $temp_tolerance} {
        error "$label runs at $at_temp C, and the corner is at $temp C"
    }
    if {abs($at_vdd - $vdd) > $vdd_tolerance} {
        error "$label runs at $at_vdd V, and the corner is at $vdd V"
    }
}

# Loads a circuit file, prints its temperature and supply and holds them to the corner's
proc upset::load {path label temp vdd} {
    pipe::send "source [file normalize $path]"
    set found [conditions [pipe::send "op\nprint v(vdd)"]]
    puts [format "circuit %-24s %.2f C, %.4f V" $label [dict get $found temp] [dict get $found vdd]]
    hold_conditions $label $found $temp $vdd
}

# ---------------------------------------------------------------- transients

# Commands of one transient. A run is a dict: end (s), step (s), pwl (source -> volts),
# strikes (source -> {amplitude A, time s}), watch (node judged), held (its level), from
# (start of judging, s), probes (nodes whose level at 'from' is printed), keeper (1 to print the
# time kg spends above vdd/2), integral (a strike source whose charge is printed), stop (1 to
# end the run when the watched node crosses vdd/2 after 'from').
proc upset::run_commands {run vdd} {
    variable max_step
    set half [expr {$vdd / 2.0}]
    set end [dict get $run end]
    set step [expr {[dict exists $run step] ? [dict get $run step] : $max_step}]
    set from [dict get $run from]
    set watch [dict get $run watch]
    set commands [list "destroy all" "delete all"]
    dict for {source volts} [dict get $run pwl] {
        if {[llength $volts] == 1} {
            set points "0 $volts 100n $volts"
        } else {
            set points [join $volts]
        }
        lappend commands "alter @$source\[pwl\] = \[ $points \]"
    }
    dict for {source strike} [dict get $run strikes] {
        lassign $strike amplitude time
        lappend commands [format "alter @%s\[exp\] = \[ 0 %.6g %.6g %.6g %.6g %.6g \]" $source $amplitude \
            $time $template::upset_rise_tau $time $template::upset_fall_tau]
    }
    set saved [list $watch]
    if {[dict exists $run saves]} {
        lappend saved {*}[dict get $run saves]
    }
    foreach node [dict get $run probes] {
        lappend saved $node
    }
    if {[dict get $run keeper]} {
        lappend saved xdut.kg
    }
    if {[dict get $run integral] ne ""} {
        lappend saved "@[dict get $run integral]\[current\]"
    }
    lappend commands "save [join [lsort -unique $saved]]"
    # The stop only cuts short a run that has already upset. The outcome still comes from the
    # measure, and run_result refuses a run with no upset that ended before its window closed.
    if {[dict get $run stop]} {
        set sense [expr {[dict get $run held] eq "low" ? ">" : "<"}]
        lappend commands [format "stop when time > %.6g when v(%s) %s %.6g" $from $watch $sense $half]
    }
    lappend commands [format "tran %.4g %.6g 0 %.4g" [expr {$step / 10}] $end $step]
    set extreme [expr {[dict get $run held] eq "low" ? "max" : "min"}]
    lappend commands [format "meas tran watched %s v(%s) from=%.6g to=%.6g" $extreme $watch $from $end]
    set k 0
    foreach node [dict get $run probes] {
        lappend commands [format "meas tran probe%d find v(%s) at=%.6g" $k $node $from]
        incr k
    }
    if {[dict get $run keeper]} {
        lappend commands "let keeper_off = v(xdut.kg) gt $half" \
            [format "meas tran keeper_off_time integ keeper_off from=%.6g to=%.6g" $from $end]
    }
    if {[dict get $run integral] ne ""} {
        lappend commands [format "meas tran pulse_charge integ @%s\[current\] from=0 to=%.6g" [dict get $run integral] $end]
    }
    lappend commands "let run_end = time\[length(time)-1\]" "print run_end"
    return [join $commands \n]
}

# The outcome of a run from what ngspice printed: upset (0 or 1), the watched node's extreme,
# the probed levels, and the keeper time and pulse charge where asked
proc upset::run_result {run vdd lines} {
    set half [expr {$vdd / 2.0}]
    set found [spice::values [join $lines \n]]
    set extreme [spice::value $found watched]
    set upset [expr {[dict get $run held] eq "low" ? $extreme > $half : $extreme < $half}]
    set run_end [spice::value $found run_end]
    set end [dict get $run end]
    if {!$upset && $run_end < $end * (1 - 1e-6)} {
        error [format "the run ended at %.4g s before its window closed at %.4g s, with no upset" $run_end $end]
    }
    set result [dict create upset $upset extreme $extreme probes {}]
    set k 0
    foreach node [dict get $run probes] {
        dict lappend result probes [spice::value $found probe$k]
        incr k
    }
    if {[dict get $run keeper]} {
        dict set result keeper_off [spice::value $found keeper_off_time]
    }
    if {[dict get $run integral] ne ""} {
        dict set result pulse_charge [spice::value $found pulse_charge]
    }
    return $result
}

proc upset::transient {run vdd} {
    variable transients
    incr transients
    return [run_result $run $vdd [pipe::send [run_commands $run $vdd]]]
}

# ---------------------------------------------------------------- searches

# Bisection between a low end where probe gives 0 and a high end where it gives 1, on a linear
# or log scale. known holds outcomes already run. Returns the final {low high}.
proc upset::bisect {probe low high steps scale {known {}}} {
    foreach {end want} [list $high 1 $low 0] {
        if {[dict exists $known $end]} {
            set outcome [dict get $known $end]
        } else {
            set outcome [{*}$probe $end]
        }
        if {$outcome != $want} {
            error "the bracket $low to $high holds no edge: the outcome at $end is $outcome"
        }
    }
    for {set k 0} {$k < $steps} {incr k} {
        if {$scale eq "log"} {
            set middle [expr {sqrt($low * $high)}]
        } else {
            set middle [expr {($low + $high) / 2.0}]
        }
        if {[{*}$probe $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [list $low $high]
}

# Critical charge in fC: {value Q low L high H}, or {above 200} when the largest charge does
# not upset. A node that upsets at the least charge fails.
proc upset::critical_charge {probe} {
    variable charge_least
    variable charge_most
    variable halvings
    set top [{*}$probe $charge_most]
    if {!$top} {
        return [dict create above $charge_most]
    }
    if {[{*}$probe $charge_least]} {
        error "the node upsets at [format %g $charge_least] fC, the least charge of the search"
    }
    lassign [bisect $probe $charge_least $charge_most $halvings log \
        [dict create $charge_most 1 $charge_least 0]] low high
    return [dict create value [expr {sqrt($low * $high)}] low $low high $high]
}

# The least of several critical charges; one that is above the search's range counts as its top
proc upset::least {results} {
    if {![llength $results]} {
        error "no critical charge to take the least of"
    }
    set least ""
    set bound 0
    foreach result $results {
        if {[dict exists $result above]} {
            set value [dict get $result above]
            set above 1
        } else {
            set value [dict get $result value]
            set above 0
        }
        if {$least eq "" || $value < $least || ($value == $least && !$above)} {
            set least $value
            set bound $above
        }
    }
    return [dict create value $least above $bound]
}

proc upset::ratio {node reference} {
    if {$reference <= 0} {
        error "the reference critical charge is $reference fC"
    }
    return [expr {[dict get $node value] / $reference}]
}

# Problems of the noise voltage against the windows, each {label low high} in volts
proc upset::noise_problems {windows noise} {
    set problems {}
    if {![llength $windows]} {
        return [list "no noise window was measured"]
    }
    set lows {}
    set highs {}
    foreach window $windows {
        lassign $window label low high
        lappend lows $low
        lappend highs $high
        if {$low > $high} {
            lappend problems [format "the window of %s is empty (%.4f to %.4f V)" $label $low $high]
        }
        if {$noise < $low || $noise > $high} {
            lappend problems [format "the noise voltage %.4f V lies outside the window of %s (%.4f to %.4f V)" \
                $noise $label $low $high]
        }
    }
    set low [tcl::mathfunc::max {*}$lows]
    set high [tcl::mathfunc::min {*}$highs]
    if {$low > $high} {
        lappend problems [format "the windows do not overlap (the highest low end is %.4f V, the lowest high end %.4f V)" $low $high]
    }
    return $problems
}

# ---------------------------------------------------------------- runs of the study

# A run of a domino gate in a state, with a charge (fC) on one node or none
proc upset::state_run {description state vdd noise {node ""} {charge 0}} {
    variable settle
    variable window
    set strike [dict get $settle $state]
    set pwl [dict create]
    dict for {pin volts} [levels $description $state $vdd $noise] {
        dict set pwl [source_name $pin] $volts
    }
    set strikes [dict create]
    foreach target {dyn y kg} {
        set amplitude 0
        if {$target eq $node} {
            set amplitude [amplitude $charge [dict get [held $state] $node]]
        }
        dict set strikes istrike_$target [list $amplitude $strike]
    }
    return [dict create end [expr {$strike + $window}] pwl $pwl strikes $strikes watch y \
        held [dict get [held $state] y] from $strike probes {} keeper [expr {$node eq "kg"}] \
        integral "" stop 1]
}

# A run of the reference with its output held high or low and a charge (fC) on it
proc upset::reference_run {vdd held charge} {
    variable settle
    variable window
    set strike [dict get $settle reference]
    set input [expr {$held eq "high" ? 0 : $vdd}]
    return [dict create end [expr {$strike + $window}] pwl [dict create va $input] \
        strikes [dict create istrike_y [list [amplitude $charge $held] $strike]] watch y held $held \
        from $strike probes {} keeper 0 integral "" stop 1]
}

# The zero-charge run of a state: no upset, and every node at its held level when the strike comes
proc upset::hold_state {label description state vdd noise} {
    variable held_share
    set run [state_run $description $state $vdd $noise]
    set nodes {y dyn kg}
    if {$state eq "noise"} {
        set nodes {y}
    }
    dict set run probes [lmap node $nodes {expr {$node eq "y" ? "y" : "xdut.$node"}}]
    set result [transient $run $vdd]
    if {[dict get $result upset]} {
        error "$label, $state: Y crosses vdd/2 with no charge"
    }
    set levels {}
    foreach node $nodes level [dict get $result probes] {
        set held [dict get [held $state] $node]
        set want [expr {$held eq "high" ? $vdd : 0.0}]
        if {abs($level - $want) > $held_share * $vdd} {
            error [format "%s, %s: %s is at %.3f V when the strike comes, not held %s" $label $state $node $level $held]
        }
        lappend levels $node $level
    }
    return $levels
}

# The least level of the input next to dyn at which Y crosses vdd/2 with no charge, as the
# final bracket {low high} of a search from 0 to vdd
proc upset::noise_edge {description vdd} {
    variable window_halvings
    return [bisect [list upset::noise_probe $description $vdd] 0.0 $vdd $window_halvings linear]
}

proc upset::noise_probe {description vdd noise} {
    return [dict get [transient [state_run $description noise $vdd $noise] $vdd] upset]
}

# Evaluate delay (s) from the input next to dyn to Y, the input rising over the slowest slew of
# the table with the other inputs enabling. Returns {} when Y never crosses vdd/2.
proc upset::evaluate_delay {description vdd} {
    variable slowest_slew
    variable delay_start
    variable window
    set ramp [expr {$slowest_slew / 0.6}]
    set run [state_run $description evaluate_hold $vdd 0]
    set next [source_name [dict get $description next]]
    dict set run pwl $next [list 0 0 $delay_start 0 [expr {$delay_start + $ramp}] $vdd]
    dict set run from $delay_start
    dict set run end [expr {$delay_start + $ramp + $window}]
    dict set run stop 0
    set node [string tolower [dict get $description next]]
    dict set run saves [list $node]
    set result [transient $run $vdd]
    if {![dict get $result upset]} {
        return {}
    }
    set half [expr {$vdd / 2.0}]
    set found [spice::values [join [pipe::send "meas tran evaluate_delay trig v($node) val=$half rise=1 targ v(y) val=$half rise=1"] \n]]
    return [spice::value $found evaluate_delay]
}

# Charge search of one node in one state; a kg strike records the time kg spent above vdd/2
proc upset::charge_probe {description state vdd noise node charge} {
    variable keeper_times
    set result [transient [state_run $description $state $vdd $noise $node $charge] $vdd]
    if {[dict exists $result keeper_off]} {
        dict set keeper_times $charge [dict get $result keeper_off]
    }
    return [dict get $result upset]
}

proc upset::node_charge {description state vdd noise node} {
    variable keeper_times
    set keeper_times [dict create]
    return [critical_charge [list upset::charge_probe $description $state $vdd $noise $node]]
}
