# Characterises the drawn cells at the corners of the locked specification and writes one
# Liberty file per corner. The driver waveforms of every corner are measured first, since every
# other run drives its inputs with them; then each cell at each corner is one ngspice session,
# and a domino cell's constraint searches one more, and JOBS of them run at once.
# Run from the project's root: tclsh char/char.tcl OUT_FOLDER CELL..., at the corners of the
# locked specification, or of the file that CORNERS names.

set char_folder [file dirname [file normalize [info script]]]
foreach part {spec waveform spice drivers bench liberty} {
    source [file join $char_folder $part.tcl]
}
source [file join [file dirname $char_folder] check kit_reference.tcl]

namespace eval char {
    variable root [file dirname $char_folder]
    variable limits [file join $root signoff isdor.limits.toml]
    variable runs [file join $root build char]

    # the kit's Liberty point of the reference inverter, ns and pF
    variable reference_slew 0.0966
    variable reference_load 0.0234

    # a table's delay or transition against a run at a 1 ps step, at most this far apart, ns
    variable step_limit 0.0005
}

# The kit's Liberty of a corner, or "" for a corner that the kit ships none of
proc char::kit_lib {corner} {
    if {![dict exists {tt typ ss slow ff fast} [dict get $corner process]]} {
        return ""
    }
    set role [dict get {tt typ ss slow ff fast} [dict get $corner process]]
    set volts [string map {. p} [format %.2f [dict get $corner vdd]]]
    set temp [expr {round([dict get $corner temp])}]
    if {$temp < 0} {
        set temp m[expr {-$temp}]
    }
    return [file join $spice::pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_${role}_${volts}V_${temp}C.lib]
}

proc char::jobs {} {
    if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
        return $::env(JOBS)
    }
    return [string trim [exec nproc]]
}

proc char::netlist_path {cell} {
    variable root
    return [file join $root build extracted $cell.spice]
}

# The reference sg13g2_inv_1 over the grid of each corner, driven by that corner's waveform
# rows: {corner {cell_rise ns cell_fall ns rise_slew ns fall_slew ns capacitance pF rise_range
# {pF pF} fall_range {pF pF} transients N}}, the delays at the kit's table point, which lies on
# the grid
proc char::reference {corners drivers jobs base grid} {
    variable reference_slew
    variable reference_load
    set cell sg13g2_inv_1
    set description [bench::cell $cell]
    set netlist [netlist_path $cell]
    set ports [spec::netlist $netlist $cell]
    set i [lsearch -real [dict get $grid slews] $reference_slew]
    set j [lsearch -real [dict get $grid loads] $reference_load]
    if {$i < 0 || $j < 0} {
        error "the reference point $reference_slew ns, $reference_load pF is not on the grid"
    }
    set folders {}
    set plans {}
    foreach corner $corners {
        lassign [bench::static_deck $cell $corner $netlist $ports $description $grid [dict get $drivers [dict get $corner name]]] deck plan
        lappend folders [spice::session [file join $base [dict get $corner name] reference] $deck]
        lappend plans $plan
    }
    set found [dict create]
    foreach corner $corners log [spice::run_all $folders $jobs] plan $plans {
        set result [bench::static_read [spice::values $log] $plan $description $grid [dict get $corner vdd]]
        set capacitance [dict get $result capacitance]
        set figures [dict create transients [spice::transients $log] capacitance [dict get $capacitance capacitance] \
            rise_range [dict get $capacitance rise_range] fall_range [dict get $capacitance fall_range]]
        foreach {name table} {cell_fall cell_fall cell_rise cell_rise fall_slew fall_transition rise_slew rise_transition} {
            dict set figures $name [lindex [dict get $result tables $table] $i $j]
        }
        dict set found [dict get $corner name] $figures
    }
    return $found
}

proc char::main {argv} {
    variable root
    variable limits
    variable runs
    if {[llength $argv] < 2} {
        error "usage: tclsh char/char.tcl OUT_FOLDER CELL..."
    }
    set out [lindex $argv 0]
    set names [lrange $argv 1 end]
    set jobs [jobs]
    set started [clock milliseconds]

    set corners [spec::corners [expr {[info exists ::env(CORNERS)] && $::env(CORNERS) ne "" ? $::env(CORNERS) : $limits}]]
    set grid [spec::grid [kit_lib {process tt vdd 1.2 temp 25}]]
    set cells {}
    foreach name $names {
        set description [bench::cell $name]
        set cell [dict create name $name description $description]
        lassign [spec::lef_size [file join $root build lef $name.lef] $name] width height
        dict set cell area [expr {$width * $height}]
        if {[dict get $description kind] ne "physical"} {
            dict set cell ports [spec::netlist [netlist_path $name] $name]
        }
        lappend cells $cell
    }

    # driver waveforms of every corner
    set inverter [netlist_path sg13g2_inv_1]
    lassign [drivers::measure $corners $grid $inverter [spec::netlist $inverter sg13g2_inv_1] $runs $jobs] drivers count
    set transients $count

    # every logic cell at every corner, the domino cells first as they take longest, each
    # domino cell's constraint searches ahead of its grid
    set sessions {}
    set ordered {}
    foreach kind {domino static tie} {
        foreach cell $cells {
            if {[dict get $cell description kind] eq $kind} {
                lappend ordered $cell
            }
        }
    }
    set commands [dict create]
    foreach cell $ordered {
        foreach corner $corners {
            set name [dict get $cell name]
            set description [dict get $cell description]
            set corner_drivers [dict get $drivers [dict get $corner name]]
            set folder [file join $runs [dict get $corner name] $name]
            set arguments [list $name $corner [netlist_path $name] [dict get $cell ports] $description $grid $corner_drivers]
            switch -- [dict get $description kind] {
                static { lassign [bench::static_deck {*}$arguments] deck plan }
                tie { lassign [bench::tie_deck {*}[lrange $arguments 0 4]] deck plan }
                domino {
                    lassign [bench::domino_deck {*}$arguments] deck plan
                    set search [search_folder $folder.constraints {*}$arguments]
                    dict set commands $search [list [info nameofexecutable] [file join $::char_folder constraints.tcl] $search]
                    lappend sessions [list $name $corner $search search]
                }
            }
            lappend sessions [list $name $corner [spice::session $folder $deck] $plan]
        }
    }
    set logs [spice::run_all [lmap session $sessions {lindex $session 2}] $jobs $commands]

    set results [dict create]
    set grids [dict create]
    set searched [dict create]
    set searches [dict create]
    foreach session $sessions log $logs {
        lassign $session name corner folder plan
        set corner_name [dict get $corner name]
        set values [spice::values $log]
        if {$plan eq "search"} {
            dict set searched $corner_name $name $values
            set count [spice::value $values constraint_transients]
            dict incr transients $corner_name [expr {int($count)}]
            dict set searches $corner_name $name [list [search_counts $values $log] [spice::value $values constraint_seconds]]
        }
    }
    foreach session $sessions log $logs {
        lassign $session name corner folder plan
        if {$plan eq "search"} {
            continue
        }
        set description [bench::cell $name]
        set values [spice::values $log]
        set vdd [dict get $corner vdd]
        dict incr transients [dict get $corner name] [spice::transients $log]
        dict set grids [dict get $corner name] $name [bench::run_lengths $plan]
        if {[catch {
            switch -- [dict get $description kind] {
                static { set result [bench::static_read $values $plan $description $grid $vdd] }
                tie { set result [bench::tie_read $values $description $vdd] }
                domino { set result [bench::domino_read $values $plan $description $grid $vdd \
                    [dict get $searched [dict get $corner name] $name]] }
            }
            if {[dict get $description kind] ne "tie"} {
                dict set result leakage [bench::leakage_read $values $description]
            }
        } message]} {
            error "$name at [dict get $corner name]: $message (see [file join $folder deck.log])"
        }
        dict set results [dict get $corner name] $name $result
    }

    # the reference inverter against the kit's own Liberty
    set reference [reference $corners $drivers $jobs $runs $grid]

    set report {}
    set failures {}
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set corner_cells {}
        foreach cell $cells {
            set name [dict get $cell name]
            if {[dict get $cell description kind] ne "physical"} {
                dict set cell result [dict get $results $corner_name $name]
                dict set cell leakage [dict get $results $corner_name $name leakage]
            }
            lappend corner_cells $cell
        }
        set file [spec::lib_name $corner]
        if {[kit_lib $corner] eq ""} {
            dict set corner note "The kit ships no Liberty for mos_[dict get $corner process], so this corner is not compared with the kit."
        }
        if {[info exists ::env(CORNERS)] && $::env(CORNERS) ne ""} {
            dict set corner remake "make corners"
        }
        liberty_writer::write [file join $out $file] [file rootname $file] $corner $grid [dict get $drivers $corner_name] $corner_cells

        set seconds 0.0
        dict for {folder time} $spice::durations {
            if {[string match "*/$corner_name/*" $folder/]} {
                set seconds [expr {$seconds + $time}]
            }
        }
        set figures [dict get $reference $corner_name]
        dict incr transients $corner_name [dict get $figures transients]
        lappend report [format "%s: %d transients in %.1f s of ngspice sessions; wrote %s" \
            $corner_name [dict get $transients $corner_name] $seconds [file join $out $file]]
        dict for {name lengths} [dict get $grids $corner_name] {
            if {![dict size $lengths]} {
                continue
            }
            set parts [dict values [dict map {table length} $lengths {
                format "%s %d of %.1f ns, longest %.1f ns" $table [dict get $length count] [dict get $length mean] [dict get $length longest]
            }]]
            lappend report "$corner_name: $name grid transients: [join $parts {; }]"
        }
        if {[dict exists $searches $corner_name]} {
            dict for {name search} [dict get $searches $corner_name] {
                lassign $search counts search_seconds
                lappend report [format "%s: %s %s; %.1f s" $corner_name $name [search_report $counts] $search_seconds]
            }
        }
        foreach cell $cells {
            if {[dict get $cell description kind] eq "tie"} {
                set name [dict get $cell name]
                set resistance [dict get $results $corner_name $name resistance]
                lappend report [format "%s: %s output %.0f ohm to its rail (dc), %.0f ohm (ac)" $corner_name $name \
                    [dict get $resistance dc] [dict get $resistance ac]]
            }
        }
        lappend failures {*}[reference_report $corner $figures report]
    }
    lappend report [format "whole run %.1f s with JOBS=%s" [expr {([clock milliseconds] - $started) / 1000.0}] $jobs]
    file mkdir $runs
    set stream [open [file join $runs report.txt] w]
    puts $stream [join $report \n]
    close $stream
    puts [join $report \n]
    if {[llength $failures]} {
        error "the reference sg13g2_inv_1 misses the kit's Liberty: [join $failures {; }]"
    }
}

# The reference inverter against the kit's Liberty of its corner, within the tolerance of
# check/kit_reference.tcl, as report lines and failures; a corner that the kit ships no Liberty
# of is reported as not compared
proc char::reference_report {corner figures report_name} {
    variable reference_slew
    variable reference_load
    upvar 1 $report_name report
    set corner_name [dict get $corner name]
    set path [kit_lib $corner]
    if {$path eq ""} {
        lappend report "$corner_name: sg13g2_inv_1 not compared, since the kit ships no Liberty for mos_[dict get $corner process]"
        return {}
    }
    set pairs [dict create]
    foreach edge {rise fall} {
        set kit [reference_table $path $edge]
        set ours [dict get $figures cell_$edge]
        lappend report [format "%s: sg13g2_inv_1 cell_%s %.2f ps, kit %.2f ps (%+.2f %%)" \
            $corner_name $edge [expr {1000 * $ours}] [expr {1000 * $kit}] [expr {100 * ($ours / $kit - 1)}]]
        dict set pairs ref_inv_${edge}_ps [list [expr {1000 * $ours}]]
        dict set pairs ref_inv_slew_${edge}_ps [list [expr {1000 * $reference_slew}]]
    }
    set kit [dict get [kit_reference::pin_capacitance $path sg13g2_inv_1 A] capacitance]
    set ours [dict get $figures capacitance]
    lappend report [format "%s: sg13g2_inv_1 A capacitance %.3f fF, kit %.3f fF (%+.2f %%)" \
        $corner_name [expr {1000 * $ours}] [expr {1000 * $kit}] [expr {100 * ($ours / $kit - 1)}]]
    set failures [kit_reference::check $pairs $path $reference_load]
    lappend failures {*}[kit_reference::capacitance_check $ours $kit]
    return [lmap failure $failures {string cat "$corner_name " $failure}]
}

# A table entry against the same figure from a run at a 1 ps step, both in ns: a message where
# they lie more than the step limit apart, else ""
proc char::step_check {what table fine} {
    variable step_limit
    foreach value [list $table $fine] {
        if {![string is double -strict $value]} {
            error "$what: \"$value\" is not a number"
        }
    }
    set gap [expr {$table - $fine}]
    if {abs($gap) <= $step_limit} {
        return ""
    }
    return [format "%s: %.3f ps in the table, %.3f ps at a 1 ps step (%+.3f ps)" \
        $what [expr {1000 * $table}] [expr {1000 * $fine}] [expr {1000 * $gap}]]
}

# A folder for the constraint searches of a domino cell: its circuit and the plan of every search
proc char::search_folder {folder name corner netlist ports description grid drivers} {
    set vdd [dict get $corner vdd]
    set lines [bench::deck_start $name $corner $netlist $ports $description]
    set circuit [lrange $lines 0 [expr {[lsearch -exact $lines .control] - 1}]]
    lappend circuit .end
    file delete -force $folder
    file mkdir $folder
    set out [open [file join $folder circuit.sp] w]
    puts $out [join $circuit \n]
    close $out
    set plan [dict create circuit circuit.sp vdd $vdd pins [dict get $description data] \
        slews [dict get $grid constraint_slews] order [bench::constraint_searches $description $grid $drivers $vdd]]
    set out [open [file join $folder plan.tcl] w]
    puts $out [list set plan $plan]
    close $out
    return $folder
}

# Transients of every constraint value that a search log printed, by kind: {kind {count ...}}
proc char::search_counts {values log} {
    set counts [dict create]
    dict for {name list} $values {
        if {[regexp {^(sr|hr|sf|hf)_\w+_transients$} $name -> code]} {
            set kind [dict get {sr setup_rising hr hold_rising sf setup_falling hf hold_falling} $code]
            dict lappend counts $kind [expr {int([spice::value $values $name])}]
        }
    }
    set expected [expr {int([spice::value $values constraint_values])}]
    set seen 0
    dict for {kind list} $counts {
        incr seen [llength $list]
    }
    if {$seen != $expected || $seen == 0} {
        error "the constraint search printed the transients of $seen values, and reports $expected"
    }
    return $counts
}

# One line of transients per constraint value: overall, and the mean and largest of each kind
proc char::search_report {counts} {
    set all {}
    set parts {}
    foreach kind {setup_rising hold_rising setup_falling hold_falling} {
        if {![dict exists $counts $kind]} {
            continue
        }
        set list [dict get $counts $kind]
        lappend all {*}$list
        lappend parts [format "%s %.2f (most %d)" $kind [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}] \
            [expr {int([tcl::mathfunc::max {*}$list])}]]
    }
    return [format "constraints: %d values in %d transients, %.2f per value; %s" [llength $all] \
        [expr {int([tcl::mathop::+ {*}$all])}] [expr {[tcl::mathop::+ {*}$all] / double([llength $all])}] [join $parts {, }]]
}

# The kit's table value of sg13g2_inv_1 at the reference point
proc char::reference_table {path edge} {
    variable reference_slew
    variable reference_load
    set table [kit_reference::liberty_table $path sg13g2_inv_1 Y A cell_$edge]
    return [kit_reference::interpolate $table $reference_slew $reference_load]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
