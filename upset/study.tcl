# Upset study at one corner, the command of the sign-off bench "upset". signoff starts it in the
# project's root with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_HEADER, SIGNOFF_NETLIST
# and SIGNOFF_DIR set, and reads the figures that it prints as "name = number".

set study_folder [file dirname [file normalize [info script]]]
source [file join $study_folder upset.tcl]
source [file join $study_folder spacing.tcl]

namespace eval study {
    variable sizings {drawn keeper2}

    # the one critical charge that is searched again at a 1 ps step, at this corner
    variable step_check {corner tt node dyn state evaluate_hold}
}

proc study::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc study::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: the study runs as a command bench of signoff"
    }
    return $::env($name)
}

proc study::write_file {path text} {
    set out [open $path w]
    puts $out $text
    close $out
}

# One critical charge as the table shows it
proc study::charge_text {result} {
    if {[dict exists $result above]} {
        return "> [upset::fc [dict get $result above]]"
    }
    return [upset::fc [dict get $result value]]
}

# ---------------------------------------------------------------- reference

proc study::reference {path temp vdd} {
    upset::load $path $upset::reference $temp $vdd

    set worst 0
    foreach charge $upset::integral_charges {
        set run [upset::reference_run $vdd high $charge]
        dict set run integral istrike_y
        dict set run stop 0
        set result [upset::transient $run $vdd]
        set carried [expr {abs([dict get $result pulse_charge]) * 1e15}]
        set miss [expr {abs($carried - $charge) / $charge}]
        puts [format "pulse of %s fC carries %.4f fC" [upset::fc $charge] $carried]
        set worst [expr {max($worst, $miss)}]
    }
    figure pulse_integral_error_pct [expr {100 * $worst}]
    if {$worst > $upset::integral_tolerance} {
        error [format "a strike pulse misses its charge by %.2f %%, more than %.1f %%" \
            [expr {100 * $worst}] [expr {100 * $upset::integral_tolerance}]]
    }

    set charges [dict create]
    foreach held {high low} {
        if {[dict get [upset::transient [upset::reference_run $vdd $held 0] $vdd] upset]} {
            error "the reference output held $held crosses vdd/2 with no charge"
        }
        set result [upset::critical_charge [list study::reference_probe $vdd $held]]
        if {[dict exists $result above]} {
            error "the reference output held $held does not upset at [upset::fc $upset::charge_most] fC"
        }
        dict set charges $held [dict get $result value]
        figure reference_${held}_fc [dict get $result value]
    }
    set weaker [upset::least [list [dict create value [dict get $charges high]] [dict create value [dict get $charges low]]]]
    figure reference_fc [dict get $weaker value]
    pipe::send remcirc
    return [dict get $weaker value]
}

proc study::reference_probe {vdd held charge} {
    return [dict get [upset::transient [upset::reference_run $vdd $held $charge] $vdd] upset]
}

# ---------------------------------------------------------------- gates

# Noise window low end: the least level at which the gate with its keeper removed loses dyn.
# Also shows dyn lost at the corner's noise voltage.
proc study::keeper_removed {gate path description temp vdd noise} {
    upset::load $path "$gate, keeper removed" $temp $vdd
    lassign [upset::noise_edge $description $vdd] low high
    puts [format "%s, keeper removed: loses dyn from %.4f V on %s" $gate $high [dict get $description next]]
    figure ${gate}_nokeeper_loses_dyn_v $high
    set run [upset::state_run $description noise $vdd $noise]
    dict set run stop 0
    dict set run probes {xdut.dyn}
    dict set run from [dict get $run end]
    set result [upset::transient $run $vdd]
    set dyn [lindex [dict get $result probes] 0]
    puts [format "%s, keeper removed, %s at %.3f V: dyn at %.3f V after 2 ns" $gate [dict get $description next] $noise $dyn]
    figure ${gate}_nokeeper_dyn_at_noise_v $dyn
    if {![dict get $result upset]} {
        error [format "%s with its keeper removed keeps Y low with %s at the noise voltage %.3f V" \
            $gate [dict get $description next] $noise]
    }
    pipe::send remcirc
    return $high
}

# Every critical charge of one keeper sizing, or {} when the gate does not evaluate with it
proc study::sizing {gate sizing path description temp vdd noise lowest windows_name corner} {
    upvar 1 $windows_name windows
    variable step_check
    upset::load $path "$gate, $sizing" $temp $vdd

    set delay [upset::evaluate_delay $description $vdd]
    if {$delay eq ""} {
        puts "$gate, $sizing: does not evaluate with [dict get $description next] over [upset::fc [expr {$upset::slowest_slew * 1e9}]] ns"
        pipe::send remcirc
        return {}
    }
    puts [format "%s, %s: evaluate delay %.1f ps" $gate $sizing [expr {$delay * 1e12}]]
    figure ${gate}_${sizing}_evaluate_delay_ps [expr {$delay * 1e12}]

    lassign [upset::noise_edge $description $vdd] low high
    lappend windows [list "$gate $sizing" $lowest $low]
    puts [format "%s, %s: noise window %.4f to %.4f V" $gate $sizing $lowest $low]
    figure ${gate}_${sizing}_window_low_v $lowest
    figure ${gate}_${sizing}_window_high_v $low
    set problems [upset::noise_problems $windows $noise]
    if {[llength $problems]} {
        error [join $problems "; "]
    }

    set charges [dict create]
    foreach state [list {*}$upset::states noise] {
        set levels [upset::hold_state "$gate, $sizing" $description $state $vdd $noise]
        puts "$gate, $sizing, $state with no charge: no upset, [join [lmap {node level} $levels {format {%s %.3f V} $node $level}] {, }] at the strike"
        set nodes [expr {$state eq "noise" ? {kg} : $upset::nodes}]
        foreach node $nodes {
            set result [upset::node_charge $description $state $vdd $noise $node]
            if {$node eq "kg" && [dict exists $upset::keeper_times $upset::charge_most]} {
                dict set result keeper_off [dict get $upset::keeper_times $upset::charge_most]
            }
            dict set charges $node $state $result
            if {![dict exists $result above]} {
                figure ${gate}_${sizing}_${node}_${state}_fc [dict get $result value]
            }
        }
    }

    if {$sizing eq "drawn" && $corner eq [dict get $step_check corner]} {
        step_check $gate $description $vdd [dict get $charges [dict get $step_check node] [dict get $step_check state]]
    }
    pipe::send remcirc
    return $charges
}

# The same search at a 1 ps step, in a narrow bracket around the 5 ps value
proc study::step_check {gate description vdd result} {
    variable step_check
    if {[dict exists $result above]} {
        error "$gate: the step check needs a critical charge, and the node survives the largest charge"
    }
    set value [dict get $result value]
    set low [expr {$value * (1 - $upset::step_check_bracket)}]
    set high [expr {$value * (1 + $upset::step_check_bracket)}]
    set probe [list study::step_probe $description $vdd [dict get $step_check state] [dict get $step_check node]]
    lassign [upset::bisect $probe $low $high $upset::step_check_halvings log] low high
    set fine [expr {sqrt($low * $high)}]
    set difference [expr {$fine / $value - 1}]
    puts [format "%s, drawn, %s in %s: %s fC at a 1 ps step, %s fC at 5 ps" $gate \
        [dict get $step_check node] [dict get $step_check state] [upset::fc $fine] [upset::fc $value]]
    figure step_check_fc $fine
    figure step_check_difference_pct [expr {100 * $difference}]
    if {abs($difference) > $upset::step_check_tolerance} {
        error [format "the 1 ps step moves the critical charge by %.2f %%" [expr {100 * $difference}]]
    }
}

proc study::step_probe {description vdd state node charge} {
    set run [upset::state_run $description $state $vdd 0 $node $charge]
    dict set run step $upset::step_check_step
    return [dict get [upset::transient $run $vdd] upset]
}

proc study::print_table {gate sizing charges} {
    puts "$gate, $sizing: critical charge (fC) by node and state"
    puts [format "  %-4s %14s %14s %14s %14s" node precharge evaluate_hold evaluate_on noise]
    foreach node $upset::nodes {
        set cells {}
        foreach state [list {*}$upset::states noise] {
            if {[dict exists $charges $node $state]} {
                lappend cells [charge_text [dict get $charges $node $state]]
            } else {
                lappend cells -
            }
        }
        puts [format "  %-4s %14s %14s %14s %14s" $node {*}$cells]
    }
    if {[dict exists $charges kg evaluate_hold keeper_off]} {
        set result [dict get $charges kg evaluate_hold]
        if {[dict exists $result above]} {
            set time [expr {[dict get $result keeper_off] * 1e12}]
            puts [format "  kg in evaluate hold is not an upset site: %s fC holds the keeper off for %.0f ps" \
                [upset::fc $upset::charge_most] $time]
            figure ${gate}_${sizing}_keeper_off_ps $time
        }
    }
}

# ---------------------------------------------------------------- main

proc study::main {} {
    set corner [setting SIGNOFF_CORNER]
    set vdd [spec::number [setting SIGNOFF_VDD] SIGNOFF_VDD]
    set temp [spec::number [setting SIGNOFF_TEMP] SIGNOFF_TEMP]
    set header [setting SIGNOFF_HEADER]
    set netlist_path [setting SIGNOFF_NETLIST]
    set folder [file join [setting SIGNOFF_DIR] study]
    spec::read_text $header "the corner's header"
    set netlist [spec::read_text $netlist_path "the bench's netlist"]

    if {![dict exists $template::upset_noise_v $corner]} {
        error "tech/template.tcl gives no noise voltage for the corner $corner"
    }
    set noise [dict get $template::upset_noise_v $corner]
    set names [upset::subckt_names $netlist]
    if {$upset::reference ni $names} {
        error "the bench's netlist holds no $upset::reference"
    }
    set gates [lsearch -all -inline -not -exact $names $upset::reference]
    if {![llength $gates]} {
        error "the bench's netlist holds no domino gate"
    }
    puts [format "upset study at %s: %.3f V, %.1f C, noise voltage %.3f V" $corner $vdd $temp $noise]

    file delete -force $folder
    file mkdir $folder
    set variants {}
    foreach gate $gates {
        upset::gate $gate
        lassign [upset::subckt $netlist $gate] ports lines
        foreach sizing {keeper2 nokeeper} {
            lappend variants [upset::variant $gate $ports $lines $sizing]
        }
    }
    set variants_path [file join $folder variants.spice]
    write_file $variants_path [join $variants \n]
    lassign [upset::subckt $netlist $upset::reference] reference_ports
    set reference_path [file join $folder reference.cir]
    write_file $reference_path [upset::reference_circuit "upset study: $upset::reference reference" \
        $header $netlist_path $reference_ports]

    set started [clock milliseconds]
    upset::open_session $folder
    set reference [reference $reference_path $temp $vdd]

    set windows {}
    set rows {}
    foreach gate $gates {
        set description [upset::gate $gate]
        lassign [upset::subckt $netlist $gate] ports
        set paths [dict create]
        foreach sizing {drawn keeper2 nokeeper} {
            set path [file join $folder ${gate}_$sizing.cir]
            write_file $path [upset::gate_circuit "upset study: $gate, $sizing" $header $netlist_path \
                $variants_path $gate $ports $description $sizing]
            dict set paths $sizing $path
        }
        set lowest [keeper_removed $gate [dict get $paths nokeeper] $description $temp $vdd $noise]
        foreach sizing $study::sizings {
            set charges [sizing $gate $sizing [dict get $paths $sizing] $description $temp $vdd $noise $lowest windows $corner]
            if {$charges eq ""} {
                continue
            }
            print_table $gate $sizing $charges
            if {$sizing ne "drawn"} {
                continue
            }
            foreach node $upset::nodes {
                set least [upset::least [dict values [dict get $charges $node]]]
                set ratio [upset::ratio $least $reference]
                if {[dict get $least above]} {
                    puts [format "%s %s survives %s fC in every state, so its ratio is a lower bound" $gate $node \
                        [upset::fc [dict get $least value]]]
                }
                lappend rows [list ${gate}_${node}_qcrit_ratio $ratio]
            }
        }
    }

    set low [tcl::mathfunc::max {*}[lmap window $windows {lindex $window 1}]]
    set high [tcl::mathfunc::min {*}[lmap window $windows {lindex $window 2}]]
    puts [format "noise windows overlap from %.4f to %.4f V, noise voltage %.3f V" $low $high $noise]

    foreach gate $gates {
        set gds [file join $upset::root build gds $gate.gds]
        foreach pair [spacing::measure $gds {dyn Y kg}] {
            lassign $pair first second distance
            figure [string tolower ${gate}_${first}_${second}_spacing_um] $distance
        }
        lassign [upset::subckt $netlist $gate] ports lines
        figure ${gate}_dyn_wiring_ff [upset::wiring_ff $lines dyn]
    }

    foreach row $rows {
        figure {*}$row
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "upset study at %s: %d transients in %.1f s" $corner $upset::transients $seconds]
    figure upset_transients $upset::transients
    pipe::close_session
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main} message]} {
        puts "upset study FAILED: $message"
        pipe::close_session
        exit 1
    }
}
