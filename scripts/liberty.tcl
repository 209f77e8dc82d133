# Liberty reader for the generators. It parses a whole file into a tree of groups and gives
# the cells, pins, timing groups and lookup tables that the views need. Anything it cannot parse
# or that a view needs and the file lacks is an error naming the file and the group, with its line.

namespace eval liberty {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ---------------------------------------------------------------- parser

# The library group of a Liberty file as a tree. A group is a dict with type, names (its
# arguments), line, place (for messages), attributes (name -> value), lines (name -> line),
# complex (a list of name, arguments and line) and groups (its child groups in file order).
proc liberty::read {path} {
    if {![file exists $path]} {
        error "Liberty $path is missing"
    }
    set in [open $path]
    set text [::read $in]
    close $in

    # Comments become blanks and continuations spaces, so that every offset keeps its line.
    set start 0
    while {[set open [string first "/*" $text $start]] >= 0} {
        set close [string first "*/" $text $open+2]
        if {$close < 0} {
            error "Liberty $path, line [line_at $text $open]: a comment never ends"
        }
        set comment [string range $text $open $close+1]
        set text [string replace $text $open $close+1 [regsub -all {[^\n]} $comment " "]]
        set start [expr {$close + 2}]
    }
    regsub -all {\\([ \t\r]*\n)} $text { \1} text

    set tokens {}
    set end 0
    foreach match [regexp -all -inline -indices {"[^"]*"|[{}():;,]|[^\s{}():;,"]+} $text] {
        lassign $match first last
        if {[string trim [string range $text $end $first-1]] ne ""} {
            error "Liberty $path, line [line_at $text $end]: cannot parse \"[string trim [string range $text $end $first-1]]\""
        }
        lappend tokens [list [string range $text $first $last] $first]
        set end [expr {$last + 1}]
    }
    if {[string trim [string range $text $end end]] ne ""} {
        error "Liberty $path, line [line_at $text $end]: cannot parse \"[string trim [string range $text $end end]]\""
    }

    set parser [dict create path $path text $text tokens $tokens position 0 offset 0 line 1]
    lassign [statement parser ""] kind library
    if {$kind ne "group" || [dict get $library type] ne "library"} {
        error "Liberty $path: the file does not begin with a library group"
    }
    if {[dict get $parser position] < [llength $tokens]} {
        error "Liberty $path, line [token_line parser [dict get $parser position]]: text after the library group"
    }
    return $library
}

proc liberty::line_at {text offset} {
    return [expr {[regexp -all \n [string range $text 0 $offset-1]] + 1}]
}

# Line of a token, counted on from the last token asked for, since tokens are asked in order
proc liberty::token_line {parser_name index} {
    upvar 1 $parser_name parser
    set tokens [dict get $parser tokens]
    if {$index >= [llength $tokens]} {
        set offset [string length [dict get $parser text]]
    } else {
        set offset [lindex $tokens $index 1]
    }
    set from [dict get $parser offset]
    if {$offset >= $from} {
        set line [expr {[dict get $parser line] + [regexp -all \n [string range [dict get $parser text] $from $offset-1]]}]
        dict set parser offset $offset
        dict set parser line $line
        return $line
    }
    return [line_at [dict get $parser text] $offset]
}

proc liberty::fail {parser_name index place message} {
    upvar 1 $parser_name parser
    set where "Liberty [dict get $parser path], line [token_line parser $index]"
    if {$place ne ""} {
        append where ", $place"
    }
    error "$where: $message"
}

proc liberty::next_token {parser_name} {
    upvar 1 $parser_name parser
    set position [dict get $parser position]
    dict set parser position [expr {$position + 1}]
    return [lindex [dict get $parser tokens] $position 0]
}

proc liberty::unquote {word} {
    if {[string index $word 0] eq "\""} {
        return [string range $word 1 end-1]
    }
    return $word
}

# One attribute or group from the parser's position: a list of kind (simple, complex or
# group) and its content. Inside is the place of the enclosing group.
proc liberty::statement {parser_name inside} {
    upvar 1 $parser_name parser
    set first [dict get $parser position]
    set name [next_token parser]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        fail parser $first $inside "expected an attribute or a group, not \"$name\""
    }
    set line [token_line parser $first]
    set text [dict get $parser text]

    set mark [dict get $parser position]
    set token [next_token parser]
    if {$token eq ":"} {
        # A simple attribute runs to its semicolon, and an unquoted value keeps its own text.
        set from [dict get $parser position]
        set words {}
        while {[set token [next_token parser]] ni {; \{ \} ""}} {
            lappend words $token
        }
        if {$token ne ";" || [llength $words] == 0} {
            fail parser $first $inside "attribute $name has no value ending in \";\""
        }
        if {[llength $words] == 1} {
            return [list simple [list $name [unquote [lindex $words 0]] $line]]
        }
        set tokens [dict get $parser tokens]
        set until [expr {[dict get $parser position] - 1}]
        set value [string range $text [lindex $tokens $from 1] [lindex $tokens $until 1]-1]
        return [list simple [list $name [string trim $value] $line]]
    }
    if {$token ne "("} {
        fail parser $mark $inside "expected \":\" or \"(\" after $name"
    }

    set arguments {}
    set words {}
    while 1 {
        set token [next_token parser]
        if {$token eq ")"} {
            if {[llength $words]} {
                lappend arguments [join $words " "]
            } elseif {[llength $arguments]} {
                fail parser $first $inside "$name has an empty argument"
            }
            break
        } elseif {$token eq ","} {
            if {[llength $words] == 0} {
                fail parser $first $inside "$name has an empty argument"
            }
            lappend arguments [join $words " "]
            set words {}
        } elseif {$token in {; \{ \} ( : ""}} {
            fail parser $first $inside "the arguments of $name never close"
        } else {
            lappend words [unquote $token]
        }
    }

    set token [next_token parser]
    if {$token eq ";"} {
        return [list complex [list $name $arguments $line]]
    }
    if {$token ne "\{"} {
        fail parser $first $inside "$name (...) is followed by neither \";\" nor \"\{\""
    }

    set place "$name ([join $arguments {, }]) at line $line"
    if {$inside ne ""} {
        set place "$inside, $place"
    }
    set group [dict create type $name names $arguments line $line place $place \
        attributes {} lines {} complex {} groups {}]
    while 1 {
        set position [dict get $parser position]
        if {$position >= [llength [dict get $parser tokens]]} {
            fail parser $first $inside "group $name ([join $arguments {, }]) never closes"
        }
        if {[lindex [dict get $parser tokens] $position 0] eq "\}"} {
            dict set parser position [expr {$position + 1}]
            break
        }
        lassign [statement parser [expr {$name eq "library" ? "" : $place}]] kind content
        switch -- $kind {
            simple {
                lassign $content key value at
                if {[dict exists $group attributes $key]} {
                    error "Liberty [dict get $parser path], line $at, $place: attribute $key is given twice"
                }
                dict set group attributes $key $value
                dict set group lines $key $at
            }
            complex {
                dict lappend group complex $content
            }
            group {
                dict lappend group groups $content
            }
        }
    }
    return [list group $group]
}

# ---------------------------------------------------------------- access

proc liberty::problem {path group message} {
    error "Liberty $path, [dict get $group place]: $message"
}

proc liberty::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::attribute {group name {default ""}} {
    if {[dict exists $group attributes $name]} {
        return [dict get $group attributes $name]
    }
    return $default
}

proc liberty::has {group name} {
    return [dict exists $group attributes $name]
}

# Arguments of the one complex attribute name of a group, or an error
proc liberty::complex {path group name} {
    set found {}
    foreach entry [dict get $group complex] {
        if {[lindex $entry 0] eq $name} {
            lappend found [lindex $entry 1]
        }
    }
    if {[llength $found] != 1} {
        problem $path $group "[llength $found] $name attributes, not one"
    }
    return [lindex $found 0]
}

proc liberty::has_complex {group name} {
    foreach entry [dict get $group complex] {
        if {[lindex $entry 0] eq $name} {
            return 1
        }
    }
    return 0
}

proc liberty::number {path group value what} {
    variable number_pattern
    if {![regexp $number_pattern [string trim $value]]} {
        problem $path $group "$what is not a number: \"[string trim $value]\""
    }
    return [expr {double([string trim $value])}]
}

# The one named group of a type, such as cell (inv_x1), or an error
proc liberty::named {path group type name} {
    set found {}
    foreach child [children $group $type] {
        if {$name in [dict get $child names]} {
            lappend found $child
        }
    }
    if {[llength $found] != 1} {
        problem $path $group "[llength $found] groups $type ($name), not one"
    }
    return [lindex $found 0]
}

# Nanoseconds per Liberty time unit
proc liberty::time_unit {path library} {
    if {![has $library time_unit]} {
        problem $path $library "no time_unit"
    }
    set unit [attribute $library time_unit]
    set scales {1ns 1.0 100ps 0.1 10ps 0.01 1ps 0.001}
    if {![dict exists $scales $unit]} {
        problem $path $library "time_unit \"$unit\" is none of [dict keys $scales]"
    }
    return [dict get $scales $unit]
}

# Femtofarads per Liberty load unit
proc liberty::load_unit {path library} {
    set arguments [complex $path $library capacitive_load_unit]
    if {[llength $arguments] != 2} {
        problem $path $library "capacitive_load_unit takes a count and a unit, not \"[join $arguments {, }]\""
    }
    lassign $arguments count unit
    set scales {pf 1000.0 ff 1.0}
    set unit [string tolower $unit]
    if {![dict exists $scales $unit]} {
        problem $path $library "capacitive_load_unit in \"$unit\", which is neither pf nor ff"
    }
    return [expr {[number $path $library $count capacitive_load_unit] * [dict get $scales $unit]}]
}

# Names of the signal pins of a cell with their groups, in file order. Power pins are pg_pin
# groups and are left out. Buses and bundles are errors, since no view of the library has them.
proc liberty::pins {path cell} {
    foreach type {bus bundle} {
        if {[llength [children $cell $type]]} {
            problem $path $cell "a $type, which the views do not handle"
        }
    }
    set pins {}
    foreach pin [children $cell pin] {
        if {[llength [dict get $pin names]] == 0} {
            problem $path $pin "a pin with no name"
        }
        foreach name [dict get $pin names] {
            if {[dict exists $pins $name]} {
                problem $path $cell "pin $name is given twice"
            }
            dict set pins $name $pin
        }
    }
    return $pins
}

proc liberty::numbers {path group text what} {
    set values {}
    foreach word [split $text ,] {
        lappend values [number $path $group $word $what]
    }
    return $values
}

# Variables and indices of every lu_table_template of the library
proc liberty::templates {path library} {
    set templates [dict create scalar [dict create variables {} indices {}]]
    foreach type {lu_table_template power_lut_template} {
        foreach template [children $library $type] {
            set variables {}
            set indices {}
            foreach n {1 2 3} {
                if {[has $template variable_$n]} {
                    lappend variables [attribute $template variable_$n]
                    if {[has_complex $template index_$n]} {
                        set index [complex $path $template index_$n]
                        lappend indices [numbers $path $template [join $index ,] index_$n]
                    } else {
                        lappend indices {}
                    }
                }
            }
            dict set templates [lindex [dict get $template names] 0] [dict create variables $variables indices $indices]
        }
    }
    return $templates
}

# A lookup table as a dict of variables, indices (one list per variable) and values (rows of
# the last index, one row for each value of the others, as Liberty writes them). An index
# comes from the table or else from its template, and the values must fill the grid exactly.
proc liberty::table {path templates table} {
    set template [lindex [dict get $table names] 0]
    if {![dict exists $templates $template]} {
        problem $path $table "no template $template in the library"
    }
    set variables [dict get $templates $template variables]
    set indices {}
    set n 0
    foreach variable $variables default [dict get $templates $template indices] {
        incr n
        if {[has_complex $table index_$n]} {
            set index [numbers $path $table [join [complex $path $table index_$n] ,] index_$n]
        } else {
            set index $default
        }
        if {[llength $index] == 0} {
            problem $path $table "no index_$n, in the table or its template $template"
        }
        for {set i 1} {$i < [llength $index]} {incr i} {
            if {[lindex $index $i] <= [lindex $index $i-1]} {
                problem $path $table "index_$n does not increase: [join $index {, }]"
            }
        }
        lappend indices $index
    }
    if {[has_complex $table index_[expr {$n + 1}]]} {
        problem $path $table "index_[expr {$n + 1}] with a template of $n variables"
    }

    set rows {}
    foreach row [complex $path $table values] {
        lappend rows [numbers $path $table $row values]
    }
    if {[llength $indices] == 0} {
        set shape {1 1}
    } elseif {[llength $indices] == 1} {
        set shape [list 1 [llength [lindex $indices 0]]]
    } else {
        set count 1
        foreach index [lrange $indices 0 end-1] {
            set count [expr {$count * [llength $index]}]
        }
        set shape [list $count [llength [lindex $indices end]]]
    }
    lassign $shape row_count row_length
    if {[llength $rows] != $row_count} {
        problem $path $table "[llength $rows] rows of values for $row_count in the index"
    }
    foreach row $rows {
        if {[llength $row] != $row_length} {
            problem $path $table "a row of [llength $row] values for $row_length in the index"
        }
    }
    return [dict create variables $variables indices $indices values $rows]
}

# The value of a one- or two-dimensional table at an index position for each variable
proc liberty::entry {table positions} {
    set indices [dict get $table indices]
    switch -- [llength $indices] {
        0 { return [lindex [dict get $table values] 0 0] }
        1 { return [lindex [dict get $table values] 0 [lindex $positions 0]] }
        2 { return [lindex [dict get $table values] [lindex $positions 0] [lindex $positions 1]] }
    }
    error "a table of [llength $indices] dimensions"
}
