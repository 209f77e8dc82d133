# Checks on the kit bench (benches/kit.sp) that the sign-off command does not make. The bench's
# reference sg13g2_inv_1 is held to the kit's own Liberty at one table point, and the domino clock
# energy to the CLK pin capacitance found by a second simulation. Every reader raises an error on
# a missing or garbled input, so a check that cannot run never passes.

package require json

namespace eval kit_reference {
    # largest share by which a reference delay or pin capacitance may differ from the Liberty
    variable delay_tolerance 0.03

    # largest share by which the clock energy may differ from C times VDD squared
    variable clock_tolerance 0.25

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc kit_reference::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# A finite real number, or an error that names it
proc kit_reference::number {value what} {
    variable number_pattern
    if {![regexp $number_pattern [string trim $value]]} {
        error "$what is not a number: \"$value\""
    }
    return [expr {double([string trim $value])}]
}

# ---------------------------------------------------------------- sign-off report and run log

# The figures of one corner's run of a bench, from the report of the last signoff run and the
# run log beside it. The report must show that the bench gave values for the named row.
proc kit_reference::run_figures {report_path bench row corner} {
    set text [read_text $report_path "sign-off report"]
    if {[catch {json::json2dict $text} report]} {
        error "sign-off report $report_path is not JSON: $report"
    }
    if {![dict exists $report checks spec]} {
        error "sign-off report $report_path has no spec check, so no bench was run"
    }
    if {![dict exists $report figures]} {
        error "sign-off report $report_path has no figures"
    }
    set figures [dict get $report figures]
    if {![dict exists $figures spec.$row] && ![dict exists $figures spec.$row.schematic]} {
        error "sign-off report $report_path has no figure for row $row, so bench $bench gave no values"
    }
    set log [file join [file dirname $report_path] spec $bench $corner run.log]
    return [log_figures $log]
}

# Every "name = value" line of an ngspice log, as name -> list of values as printed
proc kit_reference::log_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path "run log"] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            dict lappend figures [string tolower $name] $value
        }
    }
    return $figures
}

# One figure as a number. A figure that is absent, not a number or printed twice is an error.
proc kit_reference::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "figure $name is printed [llength $values] times"
    }
    return [number [lindex $values 0] "figure $name"]
}

# ---------------------------------------------------------------- Liberty

proc kit_reference::read_liberty {path} {
    set text [read_text $path Liberty]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\[ \t]*\n} $text { } text
    if {![regexp {\mtime_unit\s*:\s*"1ns"} $text] || ![regexp {\mcapacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $text]} {
        error "Liberty $path does not give time in ns and load in pF"
    }
    return $text
}

# The body of the group that closes the brace at index open, quoted strings skipped
proc kit_reference::group_body {text open what} {
    set depth 0
    set index $open
    while {[regexp -start $index -indices {[{}"]} $text found]} {
        set index [lindex $found 0]
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $open+1 $index-1]
                }
            }
            "\"" {
                set close [string first \" $text $index+1]
                if {$close < 0} {
                    error "$what: a quoted string never ends"
                }
                set index $close
            }
        }
        incr index
    }
    error "$what: a group never closes"
}

# Bodies of every group "type (name) { ... }" in text, nested ones included
proc kit_reference::groups {text type name what} {
    set quoted [regsub -all {[^A-Za-z0-9_]} $name {\\&}]
    set pattern [format {\m%s\s*\(\s*"?%s"?\s*\)\s*\{} $type $quoted]
    set bodies {}
    foreach match [regexp -all -indices -inline $pattern $text] {
        lappend bodies [group_body $text [lindex $match 1] $what]
    }
    return $bodies
}

proc kit_reference::one_group {text type name what} {
    set bodies [groups $text $type $name $what]
    if {[llength $bodies] != 1} {
        error "$what: [llength $bodies] groups $type ($name), not one"
    }
    return [lindex $bodies 0]
}

proc kit_reference::number_list {text what} {
    set values {}
    foreach word [split $text ,] {
        lappend values [number $word $what]
    }
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values $i-1]} {
            error "$what does not increase: $text"
        }
    }
    return $values
}

# One delay table of a cell's output pin for one input pin: index_1, index_2 and values rows
proc kit_reference::liberty_table {path cell pin related table} {
    set text [read_liberty $path]
    set what "Liberty $path, $cell"
    set body [one_group $text cell $cell $what]
    set body [one_group $body pin $pin "$what pin $pin"]

    set timings {}
    foreach timing [groups $body timing "" "$what pin $pin"] {
        if {[regexp "\\mrelated_pin\\s*:\\s*\"$related\"" $timing]} {
            lappend timings $timing
        }
    }
    set what "$what arc $related to $pin"
    if {[llength $timings] != 1} {
        error "$what: [llength $timings] timing groups, not one"
    }

    set bodies {}
    set pattern [format {\m%s\s*\(\s*\w*\s*\)\s*\{} $table]
    foreach match [regexp -all -indices -inline $pattern [lindex $timings 0]] {
        lappend bodies [group_body [lindex $timings 0] [lindex $match 1] $what]
    }
    set what "$what $table"
    if {[llength $bodies] != 1} {
        error "$what: [llength $bodies] tables, not one"
    }
    set body [lindex $bodies 0]

    foreach index {index_1 index_2} {
        if {![regexp "\\m$index\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)\\s*;" $body -> list]} {
            error "$what has no $index"
        }
        set $index [number_list $list "$what $index"]
    }
    if {![regexp {\mvalues\s*\(([^)]*)\)\s*;} $body -> content]} {
        error "$what has no values"
    }
    if {![regexp {^[\s,]*$} [regsub -all {"[^"]*"} $content {}]]} {
        error "$what: values hold text outside quoted rows"
    }
    set rows {}
    foreach {-> row} [regexp -all -inline {"([^"]*)"} $content] {
        set numbers {}
        foreach word [split $row ,] {
            lappend numbers [number $word "$what value"]
        }
        if {[llength $numbers] != [llength $index_2]} {
            error "$what: a row holds [llength $numbers] values for [llength $index_2] loads"
        }
        lappend rows $numbers
    }
    if {[llength $rows] != [llength $index_1]} {
        error "$what: [llength $rows] rows for [llength $index_1] slews"
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $rows]
}

# The table at a load on its grid, linear in slew between the two nearest slews
proc kit_reference::interpolate {table slew load} {
    set column -1
    foreach value [dict get $table index_2] {
        incr column
        if {abs($value - $load) <= 1e-9} {
            break
        }
    }
    if {abs([lindex [dict get $table index_2] $column] - $load) > 1e-9} {
        error "load $load is not on the table's grid [dict get $table index_2]"
    }
    set slews [dict get $table index_1]
    if {$slew < [lindex $slews 0] || $slew > [lindex $slews end]} {
        error "slew $slew lies outside the table's slews [lindex $slews 0] to [lindex $slews end]"
    }
    for {set i 1} {$i < [llength $slews] - 1 && $slew > [lindex $slews $i]} {incr i} {}
    set slew_0 [lindex $slews $i-1]
    set slew_1 [lindex $slews $i]
    set value_0 [lindex [dict get $table values] $i-1 $column]
    set value_1 [lindex [dict get $table values] $i $column]
    return [expr {$value_0 + ($value_1 - $value_0) * ($slew - $slew_0) / ($slew_1 - $slew_0)}]
}

# ---------------------------------------------------------------- reference inverter

# The load of the bench's reference stages in pF, from their capacitors Cref_rise_load and
# Cref_fall_load, which must be equal
proc kit_reference::reference_load {deck_path} {
    set text [read_text $deck_path "bench deck"]
    set loads {}
    foreach edge {rise fall} {
        set pattern [format {^Cref_%s_load\s+\S+\s+\S+\s+(\S+)f\s*$} $edge]
        if {![regexp -line $pattern $text -> femtofarads]} {
            error "bench deck $deck_path has no line \"Cref_${edge}_load NODE NODE VALUEf\""
        }
        lappend loads [number $femtofarads Cref_${edge}_load]
    }
    if {[lindex $loads 0] != [lindex $loads 1]} {
        error "bench deck $deck_path loads its reference stages unequally: $loads fF"
    }
    return [expr {[lindex $loads 0] / 1000.0}]
}

# Failure messages, empty when both edges of the reference inverter are within the tolerance
proc kit_reference::check {figures liberty_path load} {
    variable delay_tolerance
    set failures {}
    foreach {edge table} {rise cell_rise fall cell_fall} {
        set delay [figure $figures ref_inv_${edge}_ps]
        set slew [figure $figures ref_inv_slew_${edge}_ps]
        if {$delay <= 0 || $slew <= 0} {
            error "ref_inv_${edge}_ps ($delay) and ref_inv_slew_${edge}_ps ($slew) must be positive"
        }
        set values [liberty_table $liberty_path sg13g2_inv_1 Y A $table]
        set expected [expr {1000.0 * [interpolate $values [expr {$slew / 1000.0}] $load]}]
        set share [expr {$delay / $expected - 1.0}]
        if {abs($share) > $delay_tolerance} {
            lappend failures [format "%s: %.1f ps at %.1f ps input slew, against %.1f ps in the Liberty (%+.1f %%)" \
                $edge $delay $slew $expected [expr {100.0 * $share}]]
        }
    }
    return $failures
}

# An input pin's capacitance, rise_capacitance and fall_capacitance in a Liberty file, in pF
proc kit_reference::pin_capacitance {path cell pin} {
    set what "Liberty $path, $cell pin $pin"
    set body [one_group [one_group [read_liberty $path] cell $cell "Liberty $path"] pin $pin $what]
    set found [dict create]
    foreach name {capacitance rise_capacitance fall_capacitance} {
        if {![regexp "(?:^|\[\\s;\])$name\\s*:\\s*(\[^;\]+);" $body -> value]} {
            error "$what has no $name"
        }
        dict set found $name [number $value "$what $name"]
    }
    return $found
}

# Failure messages, empty when the reference inverter's pin capacitance is within the tolerance
# of the kit's
proc kit_reference::capacitance_check {ours kit} {
    variable delay_tolerance
    if {$ours <= 0 || $kit <= 0} {
        error "a pin capacitance must be positive: ours $ours pF, the kit's $kit pF"
    }
    set share [expr {$ours / $kit - 1.0}]
    if {abs($share) > $delay_tolerance} {
        return [list [format "capacitance: %.3f fF, against %.3f fF in the Liberty (%+.1f %%)" \
            [expr {1000.0 * $ours}] [expr {1000.0 * $kit}] [expr {100.0 * $share}]]]
    }
    return {}
}

# ---------------------------------------------------------------- clock energy

# vdd, temp and process of one [[corner]] of the locked specification
proc kit_reference::corner {limits_path name} {
    set corners {}
    set current {}
    foreach line [split [read_text $limits_path "limits file"] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {[dict size $current]} {
                lappend corners $current
            }
            set current {}
            if {$line eq {[[corner]]}} {
                set current [dict create section corner]
            }
        } elseif {[dict size $current] && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {[regexp {^"([^"]*)"} $value -> quoted]} {
                set value $quoted
            } else {
                set value [string trim [lindex [split $value #] 0]]
            }
            dict set current $key $value
        }
    }
    if {[dict size $current]} {
        lappend corners $current
    }
    set found {}
    foreach entry $corners {
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            lappend found $entry
        }
    }
    if {[llength $found] != 1} {
        error "limits file $limits_path has [llength $found] corners named $name, not one"
    }
    set entry [lindex $found 0]
    foreach key {process vdd temp} {
        if {![dict exists $entry $key]} {
            error "corner $name in $limits_path has no $key"
        }
    }
    return [dict create process [dict get $entry process] \
        vdd [number [dict get $entry vdd] "vdd of corner $name"] \
        temp [number [dict get $entry temp] "temp of corner $name"]]
}

# CLK pin capacitance in fF of a domino cell, from the charge into CLK over a 20 ns ramp from 0
# to vdd. Every other input is held low, as in the bench's idle cycle, and Y is left open.
proc kit_reference::clock_capacitance {netlist cell corner folder} {
    set text [read_text $netlist netlist]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "netlist $netlist has no subcircuit $cell"
    }
    set nodes {}
    foreach port $ports {
        switch -- [string toupper $port] {
            CLK { lappend nodes clk }
            VDD { lappend nodes vdd }
            VSS { lappend nodes 0 }
            Y { lappend nodes y }
            default { lappend nodes 0 }
        }
    }
    foreach needed {clk vdd 0 y} {
        if {$needed ni $nodes} {
            error "subcircuit $cell in $netlist lacks a port for $needed (ports: $ports)"
        }
    }

    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk $::env(PDK_ROOT)
    }
    set models [file join $pdk ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file exists $models]} {
        error "kit models $models are missing (set PDK_ROOT)"
    }
    set vdd [dict get $corner vdd]

    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder clock.sp]
    set log [file join $folder clock.log]
    set out [open $deck w]
    puts $out "$cell CLK pin charge over a slow ramp"
    puts $out ".lib $models mos_[dict get $corner process]"
    puts $out ".include [file normalize $netlist]"
    puts $out ".option seed=1"
    puts $out ".temp [dict get $corner temp]"
    puts $out ".param vdd=$vdd"
    puts $out "Vsupply vdd 0 {vdd}"
    puts $out "Vclock clk 0 pwl(0 0 1n 0 21n {vdd})"
    puts $out "Xcell $nodes $cell"
    puts $out ".tran 10p 23n 0 20p"
    puts $out ".meas tran clock_charge integ i(Vclock) from=0.5n to=23n"
    puts $out ".meas tran clock_end find v(clk) at=23n"
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out ".endc"
    puts $out ".end"
    close $out

    # Our own start-up file in the run folder loads the kit's OSDI models, so that the run
    # depends on no PDK variable and starts single-threaded.
    set osdi [lsort [glob -nocomplain -directory [file join $pdk ihp-sg13g2 libs.tech ngspice osdi] *.osdi]]
    if {[llength $osdi] == 0} {
        error "the kit's OSDI models are missing (set PDK_ROOT)"
    }
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    foreach path $osdi {
        puts $out "osdi '$path'"
    }
    close $out

    set had_init [info exists ::env(SPICE_USERINIT_DIR)]
    if {$had_init} {
        set saved_init $::env(SPICE_USERINIT_DIR)
    }
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set failed [catch {exec ngspice -b $deck >& $log}]
    if {$had_init} {
        set ::env(SPICE_USERINIT_DIR) $saved_init
    } else {
        unset ::env(SPICE_USERINIT_DIR)
    }
    if {[file exists $log]} {
        set output [read_text $log "ngspice log"]
    } else {
        set output ""
    }
    if {$failed || [regexp -line -nocase {^\s*(error|fatal)\M.*$} $output problem]} {
        if {![info exists problem]} {
            set problem "exit status not zero"
        }
        error "ngspice failed on $deck: [string trim $problem]; see $log"
    }
    set figures [log_figures $log]
    set charge [expr {-[figure $figures clock_charge]}]
    set swing [figure $figures clock_end]
    if {abs($swing - $vdd) > 0.001 * $vdd} {
        error "CLK ended at $swing V, not $vdd V; see $log"
    }
    if {$charge <= 0} {
        error "charge into CLK is $charge C, not positive; see $log"
    }
    return [expr {1e15 * $charge / $vdd}]
}

# Failure messages, empty when the clock energy is within the tolerance of C times VDD squared
proc kit_reference::clock_check {energy capacitance vdd} {
    variable clock_tolerance
    foreach {name value} [list "clock energy" $energy capacitance $capacitance vdd $vdd] {
        if {$value <= 0} {
            error "$name must be positive, not $value"
        }
    }
    set expected [expr {$capacitance * $vdd * $vdd}]
    set share [expr {$energy / $expected - 1.0}]
    if {abs($share) > $clock_tolerance} {
        return [list [format "clock energy %.3f fJ against %.3f fF times (%.3g V) squared, %.3f fJ (%+.1f %%)" \
            $energy $capacitance $vdd $expected [expr {100.0 * $share}]]]
    }
    return {}
}
