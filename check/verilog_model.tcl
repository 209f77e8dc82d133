# Holds every specify delay, setup, hold and pulse width of the Verilog models to the Liberty
# entry that it stands for, where the sign-off command only checks that each lies within its
# table's range. The Liberty is read apart from the generator, with the Liberty text helpers of
# kit_reference.tcl, and each table cell at the stated point is taken straight from the values.

source [file join [file dirname [file normalize [info script]]] kit_reference.tcl]

namespace eval verilog_model {
    variable templates {}
    # the stated point: input slew in ns, and four inv_x1 A pins as the load
    variable slew 0.0186
    variable fanout 4

    # largest difference in ns between a model's value and its Liberty entry
    variable tolerance 1e-9
}

# ---------------------------------------------------------------- Liberty

proc verilog_model::attribute {body name what} {
    if {![regexp "(?:^|\[;\{\\s\])$name\\s*:\\s*(\"\[^\"\]*\"|\[^;\]*);" $body -> value]} {
        error "$what has no $name"
    }
    return [string trim [string trim $value] \"]
}

proc verilog_model::has_attribute {body name} {
    return [regexp "(?:^|\[;\{\\s\])$name\\s*:" $body]
}

# Names and bodies of the groups of one type directly or indirectly inside a body
proc verilog_model::named_groups {body type what} {
    set found {}
    foreach {whole name} [regexp -all -indices -inline [format {\m%s\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{} $type] $body] {
        lappend found [string range $body {*}$name] \
            [kit_reference::group_body $body [lindex $whole 1] $what]
    }
    return $found
}

# The table of one kind in a timing group body as index_1, index_2 and rows of values, each
# index given in the table itself. A table with no index_2 has one row and index_2 {}.
proc verilog_model::table {timing kind what} {
    variable templates
    set bodies {}
    set names {}
    foreach {match name} [regexp -all -indices -inline [format {\m%s\s*\(\s*(\w*)\s*\)\s*\{} $kind] $timing] {
        lappend bodies [kit_reference::group_body $timing [lindex $match 1] $what]
        lappend names [string range $timing {*}$name]
    }
    if {[llength $bodies] == 0} {
        return {}
    }
    set what "$what $kind"
    if {[llength $bodies] > 1} {
        error "$what: [llength $bodies] tables, not one"
    }
    set body [lindex $bodies 0]
    set template [lindex $names 0]
    set index_2 {}
    foreach index {index_1 index_2} {
        if {[regexp "\\m$index\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)\\s*;" $body -> list]} {
            set $index [kit_reference::number_list $list "$what $index"]
        } elseif {[dict exists $templates $template $index]} {
            set $index [dict get $templates $template $index]
        } elseif {$index eq "index_1"} {
            error "$what has no index_1"
        }
    }
    if {![regexp {\mvalues\s*\(([^)]*)\)\s*;} $body -> content]} {
        error "$what has no values"
    }
    set rows {}
    foreach {-> row} [regexp -all -inline {"([^"]*)"} $content] {
        set numbers {}
        foreach word [split $row ,] {
            lappend numbers [kit_reference::number $word "$what value"]
        }
        lappend rows $numbers
    }
    if {[llength $index_2] == 0} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $index_1]} {
            error "$what: values do not make one row of [llength $index_1] for index_1"
        }
        return [dict create index_1 $index_1 index_2 {} values $rows]
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "$what: a row holds [llength $row] values for [llength $index_2] in index_2"
        }
    }
    if {[llength $rows] != [llength $index_1]} {
        error "$what: [llength $rows] rows for [llength $index_1] in index_1"
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $rows]
}

proc verilog_model::slew_position {index what} {
    variable slew
    set position [lsearch -exact -real $index $slew]
    if {$position < 0} {
        error "$what holds no slew of $slew ns: $index"
    }
    return $position
}

# The entries that the models must hold, as a dict from key to value in ns. Keys are
# {CELL delay RELATED PIN EDGE}, {CELL setup|hold DATA DATA_EDGE CLOCK CLOCK_EDGE} and
# {CELL width PIN EDGE}.
proc verilog_model::expected {liberty_path} {
    variable fanout
    set text [kit_reference::read_liberty $liberty_path]
    set what "Liberty $liberty_path"

    # indexes that a table may take from its template
    variable templates [dict create]
    foreach {match name} [regexp -all -indices -inline {\mlu_table_template\s*\(\s*(\w+)\s*\)\s*\{} $text] {
        set body [kit_reference::group_body $text [lindex $match 1] "$what template"]
        set template [string range $text {*}$name]
        foreach index {index_1 index_2} {
            if {[regexp "\\m$index\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)\\s*;" $body -> list]} {
                dict set templates $template $index [kit_reference::number_list $list "$what template $template $index"]
            }
        }
    }

    set cells [named_groups $text cell $what]
    if {![dict exists $cells inv_x1]} {
        error "$what has no cell inv_x1, whose A pin sets the load"
    }
    set pins [named_groups [dict get $cells inv_x1] pin "$what, inv_x1"]
    if {![dict exists $pins A]} {
        error "$what, inv_x1 has no pin A"
    }
    set capacitance [kit_reference::number \
        [attribute [dict get $pins A] capacitance "$what, inv_x1 pin A"] "inv_x1 A capacitance"]
    set load [expr {$fanout * $capacitance}]

    set entries [dict create]
    set signal_cells {}
    dict for {cell body} $cells {
        set pins [named_groups $body pin "$what, $cell"]
        if {[dict size $pins]} {
            lappend signal_cells $cell
        }
        dict for {pin pin_body} $pins {
            foreach timing [kit_reference::groups $pin_body timing "" "$what, $cell pin $pin"] {
                if {[has_attribute $timing when]} {
                    continue
                }
                set place "$what, $cell pin $pin timing"
                set type combinational
                if {[has_attribute $timing timing_type]} {
                    set type [attribute $timing timing_type $place]
                }
                foreach related [attribute $timing related_pin $place] {
                    set place "$what, $cell arc $related to $pin ($type)"
                    if {[regexp {^combinational} $type]} {
                        foreach edge {rise fall} {
                            set found [table $timing cell_$edge $place]
                            if {$found eq ""} {
                                continue
                            }
                            set row [slew_position [dict get $found index_1] "$place cell_$edge index_1"]
                            set loads [dict get $found index_2]
                            set column 0
                            for {set i 1} {$i < [llength $loads]} {incr i} {
                                if {abs([lindex $loads $i] - $load) < abs([lindex $loads $column] - $load)} {
                                    set column $i
                                }
                            }
                            dict set entries [list $cell delay $related $pin $edge] \
                                [lindex [dict get $found values] $row $column]
                        }
                    } elseif {[regexp {^(rising|falling)_edge$} $type -> clock_edge]} {
                        set clock_edge [dict get {rising posedge falling negedge} $clock_edge]
                        foreach edge {rise fall} {
                            set found [table $timing cell_$edge $place]
                            if {$found eq ""} {
                                continue
                            }
                            set row [slew_position [dict get $found index_1] "$place cell_$edge index_1"]
                            set loads [dict get $found index_2]
                            set column 0
                            for {set i 1} {$i < [llength $loads]} {incr i} {
                                if {abs([lindex $loads $i] - $load) < abs([lindex $loads $column] - $load)} {
                                    set column $i
                                }
                            }
                            dict set entries [list $cell edge $related $clock_edge $pin $edge] \
                                [lindex [dict get $found values] $row $column]
                        }
                    } elseif {[regexp {^(setup|hold)_(rising|falling)$} $type -> kind clock_edge]} {
                        set clock_edge [dict get {rising posedge falling negedge} $clock_edge]
                        foreach {edge data_edge} {rise posedge fall negedge} {
                            set found [table $timing ${edge}_constraint $place]
                            if {$found eq ""} {
                                continue
                            }
                            set row [slew_position [dict get $found index_1] "$place ${edge}_constraint index_1"]
                            set column [slew_position [dict get $found index_2] "$place ${edge}_constraint index_2"]
                            dict set entries [list $cell $kind $pin $data_edge $related $clock_edge] \
                                [lindex [dict get $found values] $row $column]
                        }
                    } elseif {$type eq "min_pulse_width"} {
                        foreach {edge level} {rise posedge fall negedge} {
                            set found [table $timing ${edge}_constraint $place]
                            if {$found eq ""} {
                                continue
                            }
                            set column [slew_position [dict get $found index_1] "$place ${edge}_constraint index_1"]
                            dict set entries [list $cell width $pin $level] [lindex [dict get $found values] 0 $column]
                        }
                    } else {
                        error "$place: timing_type $type has no entry in the models"
                    }
                }
            }
        }
    }
    return [dict create cells $signal_cells entries $entries]
}

# ---------------------------------------------------------------- Verilog

proc verilog_model::add {entries_name key value what} {
    upvar 1 $entries_name entries
    if {[dict exists $entries $key]} {
        error "$what: [describe $key] is given twice"
    }
    dict set entries $key $value
}

# The entries that the models hold, keyed as by expected, for every module with ports. A
# one-value path stands for whichever edges its Liberty arc has. Each statement of a specify
# block must be one of the forms that the generator writes, or the model is unreadable.
proc verilog_model::found {verilog_path} {
    set text [kit_reference::read_text $verilog_path "Verilog model"]
    regsub -all {//[^\n]*} $text {} text
    if {![regexp -line {^\s*`timescale\s+1ns\s*/\s*1ps\s*$} $text]} {
        error "Verilog model $verilog_path does not set `timescale 1ns/1ps"
    }
    set modules [dict create]
    set start 0
    while {[regexp -start $start -indices {\mmodule\s+(\w+)} $text whole name]} {
        set close [string first endmodule $text [lindex $whole 1]]
        if {$close < 0} {
            error "Verilog model $verilog_path: module [string range $text {*}$name] never ends"
        }
        dict set modules [string range $text {*}$name] [string range $text [lindex $whole 1]+1 $close-1]
        set start [expr {$close + 9}]
    }

    set entries [dict create]
    set one_value {}
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    dict for {module body} $modules {
        set what "Verilog model $verilog_path, module $module"
        set blocks [regexp -all -inline {\mspecify\M(.*?)\mendspecify\M} $body]
        foreach {-> block} $blocks {
            foreach statement [split $block ";"] {
                set statement [string trim $statement]
                if {$statement eq ""} {
                    continue
                }
                if {[regexp "^\\(\\s*(\\w+)\\s*\[-+\]?=>\\s*(\\w+)\\s*\\)\\s*=\\s*\\(\\s*($number)\\s*,\\s*($number)\\s*\\)$" \
                        $statement -> related pin rise fall]} {
                    set pairs [list rise $rise fall $fall]
                } elseif {[regexp "^\\(\\s*(\\w+)\\s*\[-+\]?=>\\s*(\\w+)\\s*\\)\\s*=\\s*($number)$" $statement -> related pin value]} {
                    set pairs [list rise $value fall $value]
                    lappend one_value [list $module $related $pin]
                } elseif {[regexp "^\\(\\s*(posedge|negedge)\\s+(\\w+)\\s*=>\\s*\\(\\s*(\\w+)\\s*:\\s*1'b(\[01\])\\s*\\)\\s*\\)\\s*=\\s*($number)$" \
                        $statement -> clock_edge clock pin level value]} {
                    add entries [list $module edge $clock $clock_edge $pin [expr {$level ? "rise" : "fall"}]] $value $what
                    continue
                } elseif {[regexp "^\\\$setuphold\\s*\\(\\s*(posedge|negedge)\\s+(\\w+)\\s*,\\s*(posedge|negedge)\\s+(\\w+)\\s*,\\s*($number)\\s*,\\s*($number)\\s*\\)$" \
                        $statement -> clock_edge clock data_edge data setup hold]} {
                    foreach kind {setup hold} {
                        add entries [list $module $kind $data $data_edge $clock $clock_edge] [set $kind] $what
                    }
                    continue
                } elseif {[regexp "^\\\$setup\\s*\\(\\s*(posedge|negedge)\\s+(\\w+)\\s*,\\s*(posedge|negedge)\\s+(\\w+)\\s*,\\s*($number)\\s*\\)$" \
                        $statement -> data_edge data clock_edge clock value]} {
                    add entries [list $module setup $data $data_edge $clock $clock_edge] $value $what
                    continue
                } elseif {[regexp "^\\\$hold\\s*\\(\\s*(posedge|negedge)\\s+(\\w+)\\s*,\\s*(posedge|negedge)\\s+(\\w+)\\s*,\\s*($number)\\s*\\)$" \
                        $statement -> clock_edge clock data_edge data value]} {
                    add entries [list $module hold $data $data_edge $clock $clock_edge] $value $what
                    continue
                } elseif {[regexp "^\\\$width\\s*\\(\\s*(posedge|negedge)\\s+(\\w+)\\s*,\\s*($number)\\s*\\)$" \
                        $statement -> level pin value]} {
                    add entries [list $module width $pin $level] $value $what
                    continue
                } else {
                    error "$what: cannot read \"[regsub -all {\s+} $statement { }]\""
                }
                foreach {edge value} $pairs {
                    add entries [list $module delay $related $pin $edge] $value $what
                }
            }
        }
    }
    return [dict create modules [dict keys $modules] entries $entries one_value $one_value]
}

# ---------------------------------------------------------------- comparison

proc verilog_model::describe {key} {
    if {[lindex $key 1] eq "delay"} {
        lassign $key cell kind related pin edge
        return "$cell ($related => $pin) $edge"
    }
    if {[lindex $key 1] eq "edge"} {
        lassign $key cell kind related clock_edge pin edge
        return "$cell ($clock_edge $related => $pin) $edge"
    }
    if {[lindex $key 1] eq "width"} {
        lassign $key cell kind pin level
        return "$cell least pulse width from $level $pin"
    }
    lassign $key cell kind data data_edge clock clock_edge
    return "$cell $kind of $data_edge $data to $clock_edge $clock"
}

# Every difference between the models and their Liberty entries, empty when each model holds
# exactly the Liberty's entries at the stated point
proc verilog_model::faults {verilog_path liberty_path} {
    variable tolerance
    set expected [expected $liberty_path]
    set found [found $verilog_path]
    set wanted [dict get $expected entries]
    set held [dict get $found entries]

    # A one-value path holds the same number for an edge that Liberty does not give.
    foreach arc [dict get $found one_value] {
        lassign $arc cell related pin
        set edges {}
        foreach edge {rise fall} {
            if {[dict exists $wanted [list $cell delay $related $pin $edge]]} {
                lappend edges $edge
            }
        }
        if {[llength $edges] == 1} {
            set held [dict remove $held [list $cell delay $related $pin [expr {$edges eq "rise" ? "fall" : "rise"}]]]
        }
    }

    set faults {}
    foreach cell [dict get $expected cells] {
        if {$cell ni [dict get $found modules]} {
            lappend faults "$cell has no module"
        }
    }
    dict for {key value} $wanted {
        if {![dict exists $held $key]} {
            lappend faults "[describe $key] is missing, and Liberty gives $value ns"
        } elseif {abs([dict get $held $key] - $value) > $tolerance} {
            lappend faults "[describe $key] is [dict get $held $key] ns, and Liberty gives $value ns"
        }
    }
    dict for {key value} $held {
        if {![dict exists $wanted $key]} {
            lappend faults "[describe $key] is $value ns, and Liberty has no such entry"
        }
    }
    return $faults
}
