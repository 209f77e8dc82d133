# Readers for what the characteriser takes from elsewhere: the corners of the locked
# specification, the kit's table grid and thresholds (its Liberty read through the reader of
# check/kit_reference.tcl), the extracted netlists and the LEF sizes.
# Each raises an error that names its file when the file is missing or cannot be read whole.

namespace eval spec {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc spec::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc spec::number {value what} {
    variable number_pattern
    set value [string trim $value]
    if {![regexp $number_pattern $value]} {
        error "$what is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

# ---------------------------------------------------------------- corners

# Every [[corner]] table of a TOML file, as dicts of name, process, vdd and temp. Only the
# forms that a corner uses are read (quoted strings and numbers); anything else in a corner
# table is an error, and so is any other key of a corner than those four.
proc spec::corners {path} {
    set corners {}
    set current {}
    set number 0
    foreach line [split [read_text $path "limits file"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {[dict size $current]} {
                lappend corners $current
            }
            set current {}
            if {$line eq {[[corner]]}} {
                set current [dict create line $number]
            }
            continue
        }
        if {![dict size $current]} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(\w+)\s*=\s*([^\s#]+)\s*(#.*)?$} $line -> key value]} {
            dict set current $key [number $value "$path line $number, $key"]
        } else {
            error "$path line $number: cannot read \"$line\" in a corner table"
        }
    }
    if {[dict size $current]} {
        lappend corners $current
    }
    if {![llength $corners]} {
        error "$path has no \[\[corner\]\] table"
    }
    set found {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: the corner at line [dict get $corner line] has no $key"
            }
        }
        foreach key [dict keys $corner] {
            if {$key ni {line name process vdd temp}} {
                error "$path: the corner at line [dict get $corner line] has a key $key that the characteriser does not know"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$path: corner [dict get $corner name] has process [dict get $corner process]"
        }
        lappend found [dict remove $corner line]
    }
    return $found
}

proc spec::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner named $name (there are: [lmap corner $corners {dict get $corner name}])"
}

# Liberty file name of a corner, after the kit's own (typ_1p20V_25C)
proc spec::lib_name {corner} {
    set volts [string map {. p} [format %.2f [dict get $corner vdd]]]
    set temp [expr {round([dict get $corner temp])}]
    if {$temp < 0} {
        set temp m[expr {-$temp}]
    }
    return isdor_[dict get $corner name]_${volts}V_${temp}C.lib
}

# ---------------------------------------------------------------- kit Liberty

# index_1 and index_2 of the one template of the kit's Liberty over the two variables, read
# through the Liberty reader of check/kit_reference.tcl
proc spec::template {text path first second} {
    set found {}
    foreach {-> name} [regexp -all -inline {\mlu_table_template\s*\(\s*"?(\w+)"?\s*\)\s*\{} $text] {
        set what "Liberty $path, template $name"
        set body [kit_reference::one_group $text lu_table_template $name $what]
        if {[regexp "variable_1\\s*:\\s*$first\\s*;" $body] && [regexp "variable_2\\s*:\\s*$second\\s*;" $body]} {
            set indexes {}
            foreach index {index_1 index_2} {
                if {![regexp "$index\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $body -> list]} {
                    error "$what has no $index"
                }
                lappend indexes [kit_reference::number_list $list "$what $index"]
            }
            lappend found $name $indexes
        }
    }
    if {[llength $found] != 2} {
        error "Liberty $path has [expr {[llength $found] / 2}] templates over $first and $second, not one"
    }
    return [lindex $found 1]
}

# The kit's grid and thresholds: delay slews (ns) and loads (pF), constraint slews, and the
# library attributes that the tables are measured by
proc spec::grid {path} {
    set text [kit_reference::read_liberty $path]
    lassign [template $text $path input_net_transition total_output_net_capacitance] slews loads
    lassign [template $text $path constrained_pin_transition related_pin_transition] data_slews clock_slews
    if {$data_slews ne $clock_slews} {
        error "Liberty $path: the constraint template has unequal axes"
    }
    set thresholds {}
    foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
            output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        if {![regexp "\\m$name\\s*:\\s*(\[^;\]+);" $text -> value]} {
            error "Liberty $path has no $name"
        }
        dict set thresholds $name [number $value "Liberty $path $name"]
    }
    foreach {names wanted} {
        {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} 50
        {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} 20
        {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} 80
        {slew_derate_from_library} 1
    } {
        foreach name $names {
            if {[dict get $thresholds $name] != $wanted} {
                error "Liberty $path gives $name [dict get $thresholds $name], and the characteriser measures at $wanted"
            }
        }
    }
    return [dict create slews $slews loads $loads constraint_slews $data_slews thresholds $thresholds]
}

# ---------------------------------------------------------------- netlists and LEF

# The ports of the one subcircuit of an extracted netlist. Every line must be a comment, a
# device, a continuation or the subcircuit's own .subckt and .ends.
proc spec::netlist {path cell} {
    set text [read_text $path netlist]
    set ports {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set word [string tolower [lindex [split $line] 0]]
        if {$word eq ".subckt"} {
            if {$inside || [llength $ports]} {
                error "netlist $path holds more than one subcircuit"
            }
            if {[string tolower [lindex $line 1]] ne [string tolower $cell]} {
                error "netlist $path defines [lindex $line 1], not $cell"
            }
            set ports [lrange $line 2 end]
            if {![llength $ports]} {
                error "netlist $path: $cell has no ports"
            }
            set inside 1
        } elseif {$word eq ".ends"} {
            if {!$inside} {
                error "netlist $path line $number: .ends outside a subcircuit"
            }
            set inside 0
        } elseif {$inside && [regexp {^[xmcr+]} $word]} {
            continue
        } else {
            error "netlist $path line $number: cannot read \"$line\""
        }
    }
    if {$inside || ![llength $ports]} {
        error "netlist $path has no whole subcircuit $cell"
    }
    return $ports
}

# Width and height of a LEF macro, in um
proc spec::lef_size {path cell} {
    set text [read_text $path LEF]
    if {![regexp "MACRO\\s+$cell\\s(.*?)END\\s+$cell" $text -> body]} {
        error "LEF $path has no macro $cell"
    }
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        error "LEF $path: macro $cell has no SIZE"
    }
    return [list [number $width "LEF $path width"] [number $height "LEF $path height"]]
}
