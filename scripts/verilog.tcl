# Writes the library's Verilog models from the typical Liberty: tclsh scripts/verilog.tcl LIBERTY OUT
# Each cell becomes a module whose body is its Liberty function and whose specify block holds the
# Liberty table entries at one stated point, the first grid slew (18.6 ps) and the grid load
# nearest to four inv_x1 inputs. Nothing is written unless every cell reads cleanly.

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval verilog {
    # stated point: input slew in ns, and the cell and pin whose capacitance, times the fanout,
    # gives the load
    variable slew_ns 0.0186
    variable fanout 4
    variable load_cell inv_x1
    variable load_pin A

    # share of a grid value within which the stated slew counts as that grid value
    variable grid_tolerance 1e-6

    variable delay_types {combinational combinational_rise combinational_fall}

    # clock edge arcs, as a domino output's CLK to Y, and the Verilog edge of each
    variable edge_types {rising_edge posedge falling_edge negedge}
    variable check_types {setup_rising setup_falling hold_rising hold_falling min_pulse_width}
}

# ---------------------------------------------------------------- function

# Tokens of a Liberty function: names, constants, operators and parentheses
proc verilog::function_tokens {text} {
    set tokens {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()])\s*(.*)$} $rest -> token rest]} {
            lappend tokens $token
        } else {
            error "cannot read \"$rest\""
        }
    }
    return $tokens
}

# A Liberty function as a Verilog expression. Inversion binds first, then XOR, then AND (also
# written as * or a space), then OR. Every name must be one of the given inputs.
proc verilog::expression {text inputs} {
    set tokens [function_tokens $text]
    if {[llength $tokens] == 0} {
        error "an empty function"
    }
    set position 0
    lassign [parse_or] kind result
    if {$position < [llength $tokens]} {
        error "cannot read \"[join [lrange $tokens $position end] { }]\" in \"$text\""
    }
    return $result
}

proc verilog::peek {} {
    upvar 1 tokens tokens position position
    return [lindex $tokens $position]
}

# Operands joined by one operator, each bracketed unless it is a name, a constant or an inversion
proc verilog::join_operands {operator kind operands} {
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    set parts {}
    foreach operand $operands {
        lassign $operand inner text
        if {$inner ni {atom not}} {
            set text "($text)"
        }
        lappend parts $text
    }
    return [list $kind [join $parts " $operator "]]
}

proc verilog::parse_or {} {
    upvar 1 tokens tokens position position inputs inputs text text
    set operands [list [parse_and]]
    while {[peek] in {| +}} {
        incr position
        lappend operands [parse_and]
    }
    return [join_operands | or $operands]
}

proc verilog::parse_and {} {
    upvar 1 tokens tokens position position inputs inputs text text
    set operands [list [parse_xor]]
    while 1 {
        set token [peek]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ^ ) '}} {
            break
        }
        # anything else starts an operand, which a space ANDs
        lappend operands [parse_xor]
    }
    return [join_operands & and $operands]
}

proc verilog::parse_xor {} {
    upvar 1 tokens tokens position position inputs inputs text text
    set operands [list [parse_factor]]
    while {[peek] eq "^"} {
        incr position
        lappend operands [parse_factor]
    }
    return [join_operands ^ xor $operands]
}

proc verilog::parse_factor {} {
    upvar 1 tokens tokens position position inputs inputs text text
    set token [peek]
    incr position
    if {$token eq "!"} {
        set result [invert [parse_factor]]
    } elseif {$token eq "("} {
        lassign [parse_or] kind inner
        if {[peek] ne ")"} {
            error "a bracket never closes in \"$text\""
        }
        incr position
        if {$kind in {atom not}} {
            set result [list $kind $inner]
        } else {
            set result [list group $inner]
        }
    } elseif {$token eq "0" || $token eq "1"} {
        set result [list atom "1'b$token"]
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        if {$token ni $inputs} {
            error "\"$token\" in \"$text\" is not an input of the cell"
        }
        set result [list atom $token]
    } else {
        error "expected a name, a constant, \"!\" or \"(\" in \"$text\", not \"$token\""
    }
    while {[peek] eq "'"} {
        incr position
        set result [invert $result]
    }
    return $result
}

proc verilog::invert {operand} {
    lassign $operand kind text
    if {$kind eq "atom" || $kind eq "not"} {
        return [list not "~$text"]
    }
    return [list not "~($text)"]
}

# ---------------------------------------------------------------- stated point

# Position in an increasing index of the value within the grid tolerance, or -1
proc verilog::grid_position {index value} {
    variable grid_tolerance
    set position 0
    foreach entry $index {
        if {abs($entry - $value) <= $grid_tolerance * abs($value)} {
            return $position
        }
        incr position
    }
    return -1
}

# Position in an increasing index of the value nearest to the target; a tie takes the lower
proc verilog::nearest_position {index target} {
    set best 0
    for {set i 1} {$i < [llength $index]} {incr i} {
        if {abs([lindex $index $i] - $target) < abs([lindex $index $best] - $target)} {
            set best $i
        }
    }
    return $best
}

# The entry of a table at the stated point, with the load index that it used (or "")
proc verilog::stated_entry {path group table slew load} {
    set positions {}
    set load_index ""
    foreach variable [dict get $table variables] index [dict get $table indices] {
        switch -- $variable {
            input_net_transition -
            constrained_pin_transition -
            related_pin_transition {
                set position [grid_position $index $slew]
                if {$position < 0} {
                    liberty::problem $path $group "$variable holds no $slew for the stated slew: [join $index {, }]"
                }
            }
            total_output_net_capacitance {
                if {$load eq ""} {
                    liberty::problem $path $group "a constraint table indexed by $variable"
                }
                set position [nearest_position $index $load]
                set load_index [lindex $index $position]
            }
            default {
                liberty::problem $path $group "a table indexed by $variable, which has no stated point"
            }
        }
        lappend positions $position
    }
    if {$load ne "" && "total_output_net_capacitance" ni [dict get $table variables]} {
        liberty::problem $path $group "a delay table with no load index"
    }
    return [list [liberty::entry $table $positions] $load_index]
}

# ---------------------------------------------------------------- cells

# Timing groups of a pin as a dict of type -> list of group. The types that the model does not
# hold are errors, and so are conditional groups that have no unconditional partner.
proc verilog::timing_groups {path pin} {
    variable delay_types
    variable check_types
    variable edge_types
    set found [dict create]
    set conditional {}
    foreach timing [liberty::children $pin timing] {
        set type [liberty::attribute $timing timing_type combinational]
        if {$type ni $delay_types && $type ni $check_types && ![dict exists $edge_types $type]} {
            liberty::problem $path $timing "timing_type $type, which the Verilog model does not hold"
        }
        if {![liberty::has $timing related_pin]} {
            liberty::problem $path $timing "no related_pin"
        }
        if {[liberty::has $timing when]} {
            lappend conditional $timing
        } else {
            dict lappend found $type $timing
        }
    }
    set plain {}
    dict for {type timings} $found {
        foreach timing $timings {
            foreach related [liberty::attribute $timing related_pin] {
                lappend plain [list $type $related]
            }
        }
    }
    foreach timing $conditional {
        set type [liberty::attribute $timing timing_type combinational]
        foreach related [liberty::attribute $timing related_pin] {
            if {[list $type $related] ni $plain} {
                liberty::problem $path $timing "a conditional $type group from $related with no unconditional one, which the model would need"
            }
        }
    }
    return $found
}

# The one table of a kind in a timing group, or "" when it has none
proc verilog::table_group {path timing kind} {
    set tables [liberty::children $timing $kind]
    if {[llength $tables] > 1} {
        liberty::problem $path $timing "[llength $tables] $kind tables"
    }
    return [lindex $tables 0]
}

# Clock, then rising clock edge first, then rising data edge first
proc verilog::order_checks {first second} {
    set rank {posedge 0 negedge 1}
    foreach {clock_1 clock_edge_1 data_edge_1} $first {clock_2 clock_edge_2 data_edge_2} $second {}
    if {$clock_1 ne $clock_2} {
        return [string compare $clock_1 $clock_2]
    }
    foreach a [list $clock_edge_1 $data_edge_1] b [list $clock_edge_2 $data_edge_2] {
        if {[dict get $rank $a] != [dict get $rank $b]} {
            return [expr {[dict get $rank $a] - [dict get $rank $b]}]
        }
    }
    return 0
}

proc verilog::number_text {value} {
    set text [format %.10g $value]
    if {[string match *e* $text]} {
        set text [format %.6f $value]
    }
    return $text
}

# Module text of one cell
proc verilog::module {path cell templates point} {
    variable delay_types
    variable edge_types
    variable check_types
    dict with point {}
    set name [lindex [dict get $cell names] 0]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        liberty::problem $path $cell "cell name $name is no Verilog name"
    }
    set pins [liberty::pins $path $cell]
    set inputs {}
    set outputs {}
    dict for {pin group} $pins {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
            liberty::problem $path $group "pin name $pin is no Verilog name"
        }
        if {![liberty::has $group direction]} {
            liberty::problem $path $group "pin $pin has no direction"
        }
        switch -- [liberty::attribute $group direction] {
            input { lappend inputs $pin }
            output { lappend outputs $pin }
            default {
                liberty::problem $path $group "pin $pin is [liberty::attribute $group direction], and the model holds only inputs and outputs"
            }
        }
    }

    set lines {}
    if {[llength $inputs] + [llength $outputs] == 0} {
        lappend lines "module $name;" "endmodule"
        return [join $lines \n]
    }
    if {[llength $outputs] == 0} {
        liberty::problem $path $cell "inputs and no output"
    }

    lappend lines "module $name ([join [concat $inputs $outputs] {, }]);"
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    foreach pin $outputs {
        lappend lines "    output $pin;"
    }
    lappend lines ""

    # latch state, which a domino cell's output function reads
    set states {}
    foreach latch [liberty::children $cell latch] {
        lassign [dict get $latch names] state inverted
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $state] || ($inverted ne "" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $inverted])} {
            liberty::problem $path $latch "latch state names [dict get $latch names] are no Verilog names"
        }
        set terms {}
        foreach name {enable data_in} {
            if {![liberty::has $latch $name]} {
                liberty::problem $path $latch "latch $state has no $name"
            }
            if {[catch {expression [liberty::attribute $latch $name] $inputs} result]} {
                liberty::problem $path $latch "the $name of latch $state: $result"
            }
            lappend terms $result
        }
        lassign $terms enable data
        lappend lines "    reg $state;" "    always @* if ($enable) $state = $data;"
        lappend states $state
        if {$inverted ne ""} {
            lappend lines "    wire $inverted = ~$state;"
            lappend states $inverted
        }
    }

    # behaviour
    foreach pin $outputs {
        set group [dict get $pins $pin]
        if {[liberty::has $group three_state]} {
            liberty::problem $path $group "output $pin is three-state, which the model does not hold"
        }
        if {![liberty::has $group function]} {
            liberty::problem $path $group "output $pin has no function"
        }
        if {[catch {expression [liberty::attribute $group function] [concat $inputs $states]} result]} {
            liberty::problem $path $group "the function of $pin: $result"
        }
        lappend lines "    assign $pin = $result;"
    }

    # delays, each arc with its sense and the entries of its rise and fall tables
    set paths {}
    set loads {}
    foreach pin $outputs {
        set groups [timing_groups $path [dict get $pins $pin]]
        foreach type [dict keys $groups] {
            if {$type ni $delay_types && ![dict exists $edge_types $type]} {
                liberty::problem $path [dict get $pins $pin] "a $type group on output $pin"
            }
        }

        # edge-sensitive paths from a clock, each output edge to the level it drives
        foreach type [dict keys $edge_types] {
            if {![dict exists $groups $type]} {
                continue
            }
            set clock_edge [dict get $edge_types $type]
            foreach timing [dict get $groups $type] {
                foreach related [liberty::attribute $timing related_pin] {
                    if {$related ni $inputs} {
                        liberty::problem $path $timing "related_pin $related is not an input of the cell"
                    }
                    set found 0
                    foreach {edge level} {rise 1'b1 fall 1'b0} {
                        set table [table_group $path $timing cell_$edge]
                        if {$table eq ""} {
                            continue
                        }
                        incr found
                        lassign [stated_entry $path $table [liberty::table $path $templates $table] $slew $load] value used
                        dict set loads $used 1
                        lappend paths "        ($clock_edge $related => ($pin : $level)) = [number_text [expr {$value * $time_scale}]];  // $type cell_$edge"
                    }
                    if {!$found} {
                        liberty::problem $path $timing "no cell_rise and no cell_fall table"
                    }
                }
            }
            dict unset groups $type
        }

        set arcs [dict create]
        foreach type [dict keys $groups] {
            foreach timing [dict get $groups $type] {
                foreach related [liberty::attribute $timing related_pin] {
                    if {$related ni $inputs} {
                        liberty::problem $path $timing "related_pin $related is not an input of the cell"
                    }
                    # A group without timing_sense takes that of its partner, else non_unate.
                    set sense [liberty::attribute $timing timing_sense]
                    if {$sense ni {positive_unate negative_unate non_unate ""}} {
                        liberty::problem $path $timing "timing_sense $sense"
                    }
                    if {![dict exists $arcs $related sense] || [dict get $arcs $related sense] eq ""} {
                        dict set arcs $related sense $sense
                    } elseif {$sense ne "" && [dict get $arcs $related sense] ne $sense} {
                        liberty::problem $path $timing "arcs from $related to $pin with both [dict get $arcs $related sense] and $sense"
                    }
                    foreach edge {rise fall} {
                        set table [table_group $path $timing cell_$edge]
                        if {$table eq ""} {
                            continue
                        }
                        if {[dict exists $arcs $related $edge]} {
                            liberty::problem $path $timing "a second cell_$edge from $related to $pin"
                        }
                        lassign [stated_entry $path $table [liberty::table $path $templates $table] $slew $load] value used
                        dict set arcs $related $edge [expr {$value * $time_scale}]
                        dict set loads $used 1
                    }
                    if {![dict exists $arcs $related rise] && ![dict exists $arcs $related fall]} {
                        liberty::problem $path $timing "no cell_rise and no cell_fall table"
                    }
                }
            }
        }
        foreach related $inputs {
            if {![dict exists $arcs $related]} {
                continue
            }
            set arrow [dict get {positive_unate +=> negative_unate -=> non_unate => "" =>} [dict get $arcs $related sense]]
            set head "($related $arrow $pin) ="
            if {[dict exists $arcs $related rise] && [dict exists $arcs $related fall]} {
                lappend paths "        $head ([number_text [dict get $arcs $related rise]], [number_text [dict get $arcs $related fall]]);"
            } else {
                # Liberty gives one output edge only, which then stands for both.
                set edge [expr {[dict exists $arcs $related rise] ? "rise" : "fall"}]
                lappend paths "        $head [number_text [dict get $arcs $related $edge]];  // cell_$edge only"
            }
        }
    }

    # setup and hold of each data pin, by clock edge and data edge, and the least pulse widths
    set limits [dict create]
    set widths {}
    foreach pin $inputs {
        set groups [timing_groups $path [dict get $pins $pin]]
        dict for {type timings} $groups {
            if {$type ni $check_types} {
                liberty::problem $path [dict get $pins $pin] "a $type group on input $pin"
            }
            if {$type eq "min_pulse_width"} {
                foreach timing $timings {
                    if {[liberty::attribute $timing related_pin] ne $pin} {
                        liberty::problem $path $timing "a min_pulse_width of $pin related to [liberty::attribute $timing related_pin]"
                    }
                    set any 0
                    foreach {edge level} {rise posedge fall negedge} {
                        set table [table_group $path $timing ${edge}_constraint]
                        if {$table eq ""} {
                            continue
                        }
                        set any 1
                        lassign [stated_entry $path $table [liberty::table $path $templates $table] $slew ""] value
                        lappend widths "        \$width($level $pin, [number_text [expr {$value * $time_scale}]]);"
                    }
                    if {!$any} {
                        liberty::problem $path $timing "no rise_constraint and no fall_constraint table"
                    }
                }
                continue
            }
            lassign [split $type _] kind clock_edge
            set clock_edge [dict get {rising posedge falling negedge} $clock_edge]
            foreach timing $timings {
                foreach clock [liberty::attribute $timing related_pin] {
                    if {$clock ni $inputs || $clock eq $pin} {
                        liberty::problem $path $timing "related_pin $clock is not another input of the cell"
                    }
                    set any 0
                    foreach {edge data_edge} {rise posedge fall negedge} {
                        set table [table_group $path $timing ${edge}_constraint]
                        if {$table eq ""} {
                            continue
                        }
                        set any 1
                        set key [list $clock $clock_edge $data_edge]
                        if {[dict exists $limits $pin $key $kind]} {
                            liberty::problem $path $timing "a second $kind of $data_edge $pin to $clock_edge $clock"
                        }
                        lassign [stated_entry $path $table [liberty::table $path $templates $table] $slew ""] value
                        dict set limits $pin $key $kind [expr {$value * $time_scale}]
                    }
                    if {!$any} {
                        liberty::problem $path $timing "no rise_constraint and no fall_constraint table"
                    }
                }
            }
        }
    }
    set checks {}
    foreach pin $inputs {
        if {![dict exists $limits $pin]} {
            continue
        }
        foreach key [lsort -command order_checks [dict keys [dict get $limits $pin]]] {
            lassign $key clock clock_edge data_edge
            set found [dict get $limits $pin $key]
            if {[dict exists $found setup] && [dict exists $found hold]} {
                lappend checks "        \$setuphold($clock_edge $clock, $data_edge $pin, [number_text [dict get $found setup]], [number_text [dict get $found hold]]);"
            } elseif {[dict exists $found setup]} {
                lappend checks "        \$setup($data_edge $pin, $clock_edge $clock, [number_text [dict get $found setup]]);"
            } else {
                lappend checks "        \$hold($clock_edge $clock, $data_edge $pin, [number_text [dict get $found hold]]);"
            }
        }
    }

    lappend checks {*}$widths

    if {[llength $paths] + [llength $checks]} {
        set used {}
        foreach value [lsort -real [dict keys [dict remove $loads ""]]] {
            lappend used "[format %.4g [expr {$value * $load_scale}]] fF"
        }
        lappend lines ""
        if {[llength $used]} {
            lappend lines "    // delays at [join $used { and }]"
        }
        lappend lines "    specify" {*}$paths {*}$checks "    endspecify"
    }
    lappend lines "endmodule"
    return [join $lines \n]
}

# ---------------------------------------------------------------- library

# The text of the Verilog models of every cell of a Liberty file
proc verilog::models {path} {
    variable slew_ns
    variable fanout
    variable load_cell
    variable load_pin

    set library [liberty::read $path]
    set time_scale [liberty::time_unit $path $library]
    set load_scale [liberty::load_unit $path $library]
    set templates [liberty::templates $path $library]

    set reference [liberty::named $path $library cell $load_cell]
    set pins [liberty::pins $path $reference]
    if {![dict exists $pins $load_pin]} {
        liberty::problem $path $reference "no pin $load_pin, whose capacitance sets the load of the stated point"
    }
    set pin [dict get $pins $load_pin]
    if {![liberty::has $pin capacitance]} {
        liberty::problem $path $pin "pin $load_pin has no capacitance"
    }
    set capacitance [liberty::number $path $pin [liberty::attribute $pin capacitance] capacitance]
    set load [expr {$fanout * $capacitance}]
    set slew [expr {$slew_ns / $time_scale}]

    set lines [list \
        "// Isdor Verilog models, generated by scripts/verilog.tcl from $path. Do not edit." \
        "// Delays, setups and holds are the Liberty's entries at an input slew of [format %.4g [expr {$slew_ns * 1000}]] ps, and delays at the" \
        [format "// grid load nearest to %d %s %s inputs (%d x %.5g fF = %.5g fF)." $fanout $load_cell $load_pin \
            $fanout [expr {$capacitance * $load_scale}] [expr {$load * $load_scale}]] \
        "" "`timescale 1ns/1ps" ""]
    set cells [liberty::children $library cell]
    if {[llength $cells] == 0} {
        liberty::problem $path $library "no cell"
    }
    set point [dict create slew $slew load $load time_scale $time_scale load_scale $load_scale]
    foreach cell $cells {
        lappend lines "`celldefine" [module $path $cell $templates $point] "`endcelldefine" ""
    }
    return [join $lines \n]
}

proc verilog::write {liberty output} {
    set text [models $liberty]
    file mkdir [file dirname $output]
    set out [open $output w]
    puts -nonewline $out $text
    close $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/verilog.tcl LIBERTY OUT"
        exit 2
    }
    if {[catch {verilog::write {*}$argv} message]} {
        puts stderr "verilog.tcl: $message"
        exit 1
    }
}
