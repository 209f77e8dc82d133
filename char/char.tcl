# Characterises the drawn cells at the corners of the locked specification and writes one
# Liberty file per corner. The driver waveforms of every corner are measured first, since every
# other run drives its inputs with them; then each cell at each corner is one ngspice session,
# and JOBS of them run at once.
# Run from the project's root: tclsh char/char.tcl OUT_FOLDER CELL...

set char_folder [file dirname [file normalize [info script]]]
foreach part {spec waveform spice drivers bisect bench liberty} {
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
}

proc char::kit_lib {corner} {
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

# The reference sg13g2_inv_1 at one table point of each corner, both edges, driven by that
# corner's waveform rows: {corner {cell_rise ns cell_fall ns rise_slew ns fall_slew ns}}
proc char::reference {corners drivers jobs base} {
    variable reference_slew
    variable reference_load
    set cell sg13g2_inv_1
    set description [bench::cell $cell]
    set netlist [netlist_path $cell]
    set ports [spec::netlist $netlist $cell]
    set folders {}
    set plans {}
    foreach corner $corners {
        set ::bench::plan [dict create]
        set vdd [dict get $corner vdd]
        set lines [bench::deck_start $cell $corner $netlist $ports $description]
        lappend lines {*}[bench::static_run r $vdd A Y [bench::follows $description] $reference_slew $reference_load \
            [dict get $drivers [dict get $corner name]]]
        lappend folders [spice::session [file join $base [dict get $corner name] reference] [bench::deck_end $lines]]
        lappend plans $::bench::plan
    }
    set found [dict create]
    foreach corner $corners log [spice::run_all $folders $jobs] plan $plans {
        set values [spice::values $log]
        set vdd [dict get $corner vdd]
        bench::settled $values r_1 0 $vdd
        bench::settled $values r_2 1 $vdd
        dict set found [dict get $corner name] [dict create \
            cell_fall [bench::delay $values r_1_delay] cell_rise [bench::delay $values r_2_delay] \
            fall_slew [bench::delay $values r_1_slew] rise_slew [bench::delay $values r_2_slew] transients [spice::transients $log]]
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

    set corners [spec::corners $limits]
    set grid [spec::grid [kit_lib [spec::corner $corners tt]]]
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

    # every logic cell at every corner, the domino cells first as they take longest
    set sessions {}
    set ordered {}
    foreach kind {domino static} {
        foreach cell $cells {
            if {[dict get $cell description kind] eq $kind} {
                lappend ordered $cell
            }
        }
    }
    foreach cell $ordered {
        foreach corner $corners {
            set name [dict get $cell name]
            set corner_drivers [dict get $drivers [dict get $corner name]]
            set arguments [list $name $corner [netlist_path $name] [dict get $cell ports] [dict get $cell description] $grid $corner_drivers]
            switch -- [dict get $cell description kind] {
                static { lassign [bench::static_deck {*}$arguments] deck plan }
                domino { lassign [bench::domino_deck {*}$arguments] deck plan }
            }
            set folder [spice::session [file join $runs [dict get $corner name] $name] $deck]
            lappend sessions [list $name $corner $folder $plan]
        }
    }
    set logs [spice::run_all [lmap session $sessions {lindex $session 2}] $jobs]

    set results [dict create]
    foreach session $sessions log $logs {
        lassign $session name corner folder plan
        set description [bench::cell $name]
        set values [spice::values $log]
        set vdd [dict get $corner vdd]
        dict incr transients [dict get $corner name] [spice::transients $log]
        if {[catch {
            switch -- [dict get $description kind] {
                static { set result [bench::static_read $values $plan $description $grid $vdd] }
                domino { set result [bench::domino_read $values $plan $description $grid $vdd] }
            }
            dict set result leakage [bench::leakage_read $values $description]
        } message]} {
            error "$name at [dict get $corner name]: $message (see [file join $folder deck.log])"
        }
        dict set results [dict get $corner name] $name $result
    }

    # the reference inverter against the kit's own Liberty
    set reference [reference $corners $drivers $jobs $runs]

    set report {}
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
        foreach edge {rise fall} {
            set kit [reference_table [kit_lib $corner] $edge]
            set ours [dict get $figures cell_$edge]
            lappend report [format "%s: sg13g2_inv_1 cell_%s %.2f ps, kit %.2f ps (%+.2f %%)" \
                $corner_name $edge [expr {1000 * $ours}] [expr {1000 * $kit}] [expr {100 * ($ours / $kit - 1)}]]
        }
    }
    lappend report [format "whole run %.1f s with JOBS=%s" [expr {([clock milliseconds] - $started) / 1000.0}] $jobs]
    file mkdir $runs
    set stream [open [file join $runs report.txt] w]
    puts $stream [join $report \n]
    close $stream
    puts [join $report \n]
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
