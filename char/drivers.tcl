# The driver waveforms of a corner: the output edges of an extracted sg13g2_inv_1, itself driven
# by two more, loaded so that its 20 % to 80 % slew equals each grid slew. A sweep of loads gives
# a first load for each slew. Each round then moves every load along the line between the known
# loads on either side of its slew, until the slew lies within the tolerance, or fails after a
# fixed number of rounds.

namespace eval drivers {
    variable sweep_loads {0.0003 0.001 0.002 0.004 0.008 0.015 0.03 0.06 0.1 0.15 0.2 0.3 0.45 0.6 0.8 1.0 1.3 1.6}
    variable tolerance 0.002
    variable rounds 5
    variable source_ramp 0.05
}

# Time between the two source edges of a run at a load (ns), long enough for the edge to settle
proc drivers::window {load} {
    return [expr {1.0 + 40.0 * $load}]
}

proc drivers::deck {corner netlist ports loads} {
    variable source_ramp
    set nodes [dict create Y y A a VDD vdd VSS 0]
    set driver_one [dict create Y d1 A s VDD vdd VSS 0]
    set driver_two [dict create Y a A d1 VDD vdd VSS 0]
    set lines [list [spice::header "kit inverter edges at [dict get $corner name]" $corner [list $netlist]]]
    lappend lines "Vvdd vdd 0 {vdd}" "Vsource s 0 pwl(0 0 1 0)"
    foreach {name map} [list Xd1 $driver_one Xd2 $driver_two Xm $nodes] {
        lappend lines "$name [join [lmap port $ports {dict get $map $port}]] sg13g2_inv_1"
    }
    lappend lines "Cload y 0 1f" ".control" "set num_threads=1" "set wr_singlescale" "save v(y)"
    set run 0
    foreach load $loads {
        set width [window $load]
        set vdd [dict get $corner vdd]
        set rise 0.5
        set fall [expr {$rise + $width}]
        set points [list 0 0 [expr {$rise * 1e-9}] 0 [expr {($rise + $source_ramp) * 1e-9}] $vdd \
            [expr {$fall * 1e-9}] $vdd [expr {($fall + $source_ramp) * 1e-9}] 0]
        # a fiftieth of the slew to expect, 4 ps and 4 ns per pF, so that the edge is finely sampled
        set step [expr {min(20.0, max(0.2, (4.0 + 4000.0 * $load) / 50.0))}]
        lappend lines [spice::alter_pwl vsource $points] [format "alter cload = %.6g" [expr {$load * 1e-12}]] \
            [format "tran %.4gp %.6gn 0 %.4gp" [expr {$step / 10}] [expr {$fall + $width}] $step] \
            "wrdata edge$run.txt v(y)" "destroy all"
        incr run
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# {fall_row rise_row fall_slew rise_slew} of one run: y falls after the first source edge, and
# the run is cut 0.2 ns before the second so that each part starts settled
proc drivers::edges {folder run load} {
    lassign [waveform::read_columns [file join $folder edge$run.txt]] times volts
    set cut [expr {(0.3 + [window $load]) * 1e-9}]
    set first_times {}
    set first_volts {}
    set second_times {}
    set second_volts {}
    foreach time $times volt $volts {
        if {$time < $cut} {
            lappend first_times $time
            lappend first_volts $volt
        } else {
            lappend second_times $time
            lappend second_volts $volt
        }
    }
    set found {}
    foreach {part_times part_volts} [list $first_times $first_volts $second_times $second_volts] {
        if {[catch {waveform::reduce $part_times $part_volts} row]} {
            error "$folder run $run at [format %.4g $load] pF: $row"
        }
        lappend found $row
    }
    lassign $found fall_row rise_row
    return [list $fall_row $rise_row [slew_of $fall_row] [slew_of $rise_row]]
}

proc drivers::slew_of {row} {
    set shares $waveform::shares
    return [expr {[waveform::interpolate $shares $row 0.8] - [waveform::interpolate $shares $row 0.2]}]
}

# Load at which a slew is met, along the piecewise-linear slew of the given pairs {load slew}
proc drivers::load_for {pairs slew} {
    set pairs [lsort -real -index 0 $pairs]
    set loads [lmap pair $pairs {lindex $pair 0}]
    set slews [lmap pair $pairs {lindex $pair 1}]
    for {set i 1} {$i < [llength $slews]} {incr i} {
        if {[lindex $slews $i] <= [lindex $slews $i-1]} {
            error "the kit inverter's slew does not grow with its load near [lindex $loads $i] pF"
        }
    }
    if {$slew < [lindex $slews 0] || $slew > [lindex $slews end]} {
        error "slew $slew ns lies outside the [lindex $slews 0] to [lindex $slews end] ns that the kit inverter gives"
    }
    return [waveform::interpolate $slews $loads $slew]
}

# The driver waveform tables of every corner, {corner {rise {slews rows loads} fall {...}}}, and
# the number of transients of each corner
proc drivers::measure {corners grid netlist ports base jobs} {
    variable sweep_loads
    variable tolerance
    variable rounds
    set slews [dict get $grid slews]
    set count [dict create]

    # sweep
    set folders {}
    foreach corner $corners {
        set deck [deck $corner $netlist $ports $sweep_loads]
        lappend folders [spice::session [file join $base [dict get $corner name] drivers_sweep] $deck]
    }
    set logs [spice::run_all $folders $jobs]
    set known [dict create]
    foreach corner $corners folder $folders log $logs {
        set name [dict get $corner name]
        dict set count $name [spice::transients $log]
        dict set known $name [dict create fall {} rise {}]
        set run 0
        foreach load $sweep_loads {
            lassign [edges $folder $run $load] - - fall_slew rise_slew
            dict set known $name fall [add_point [dict get $known $name fall] $load $fall_slew]
            dict set known $name rise [add_point [dict get $known $name rise] $load $rise_slew]
            incr run
        }
    }

    # rounds: each edge of each slew at its own load
    set tables [dict create]
    set open [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach edge {rise fall} {
            foreach slew $slews {
                dict set open $name $edge $slew [load_for [dict get $known $name $edge] $slew]
            }
        }
    }
    for {set round 1} {$round <= $rounds && [dict size $open]} {incr round} {
        set folders {}
        set plans {}
        dict for {name edges} $open {
            set plan {}
            dict for {edge targets} $edges {
                dict for {slew load} $targets {
                    lappend plan [list $edge $slew $load]
                }
            }
            set deck [deck [spec::corner $corners $name] $netlist $ports [lmap entry $plan {lindex $entry 2}]]
            lappend folders [spice::session [file join $base $name drivers_$round] $deck]
            lappend plans $name $plan
        }
        set logs [spice::run_all $folders $jobs]
        foreach {name plan} $plans folder $folders log $logs {
            dict incr count $name [spice::transients $log]
            set run 0
            foreach entry $plan {
                lassign $entry edge slew load
                lassign [edges $folder $run $load] fall_row rise_row fall_slew rise_slew
                set row [expr {$edge eq "rise" ? $rise_row : $fall_row}]
                set measured [expr {$edge eq "rise" ? $rise_slew : $fall_slew}]
                dict set known $name $edge [add_point [dict get $known $name $edge] $load $measured]
                if {abs($measured / $slew - 1.0) <= $tolerance} {
                    dict set tables $name $edge $slew [list $row $load]
                    dict unset open $name $edge $slew
                    if {![dict size [dict get $open $name $edge]]} {
                        dict unset open $name $edge
                    }
                    if {![dict size [dict get $open $name]]} {
                        dict unset open $name
                    }
                } else {
                    dict set open $name $edge $slew [load_for [dict get $known $name $edge] $slew]
                }
                incr run
            }
        }
    }
    if {[dict size $open]} {
        set missed {}
        dict for {name edges} $open {
            dict for {edge targets} $edges {
                lappend missed "$name $edge [join [dict keys $targets] {, }] ns"
            }
        }
        error "after $rounds rounds the kit inverter's slew still misses the grid by more than [expr {100 * $tolerance}] %: [join $missed {; }]"
    }

    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach edge {rise fall} {
            set rows {}
            set loads {}
            foreach slew $slews {
                lassign [dict get $tables $name $edge $slew] row load
                lappend rows $row
                lappend loads $load
            }
            dict set result $name $edge [dict create slews $slews rows $rows loads $loads]
        }
    }
    return [list $result $count]
}

# The known pairs {load slew} with one more, which replaces any at nearly the same load
proc drivers::add_point {pairs load slew} {
    set kept {}
    foreach pair $pairs {
        if {abs([lindex $pair 0] / $load - 1.0) > 5e-4} {
            lappend kept $pair
        }
    }
    lappend kept [list $load $slew]
    return $kept
}
