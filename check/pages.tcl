# Figures on the cell pages, held to the bench logs of the last signoff run. A table whose last
# column is headed "Source" names, in each row, the bench figures that its value columns print.
# Value columns are headed by a corner, with a variant after a comma where a table has several
# (tt, drawn), and the names of a row come variant by variant, one for each number of a cell.
# A cell gives its unit after its numbers, or the first header cell gives the table's in
# parentheses (Node (fC)).

source [file join [file dirname [file normalize [info script]]] kit_reference.tcl]

namespace eval pages {
    variable corners {tt ss ff sf fs}

    # unit on the page for each figure suffix; a figure without one is a plain number
    variable units {ps ps fc fC fj fJ v V um um ff fF}
}

# The tables of a markdown text: a list of dicts {line header rows before}, where rows holds
# {line cells} and before is the paragraph just above the table
proc pages::tables {text} {
    set tables {}
    set lines [split $text \n]
    set count [llength $lines]
    set paragraph ""
    for {set i 0} {$i < $count} {incr i} {
        set line [string trim [lindex $lines $i]]
        if {![string match |* $line]} {
            if {$line eq ""} {
                set paragraph ""
            } else {
                append paragraph " " $line
            }
            continue
        }
        set table [dict create line [expr {$i + 1}] header [cells $line] rows {} before [string trim $paragraph]]
        incr i
        if {$i >= $count || ![regexp {^\|[\s:|-]+\|$} [string trim [lindex $lines $i]]]} {
            error "line [dict get $table line]: a table without its rule line"
        }
        for {incr i} {$i < $count && [string match |* [string trim [lindex $lines $i]]]} {incr i} {
            dict lappend table rows [list [expr {$i + 1}] [cells [string trim [lindex $lines $i]]]]
        }
        incr i -1
        lappend tables $table
        set paragraph ""
    }
    return $tables
}

proc pages::cells {line} {
    return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
}

# The figures that a bench printed at a corner, from its log in the signoff run folder
proc pages::bench_figures {folder bench corner} {
    set logs [lmap name {run.log command.log} {
        set path [file join $folder $bench $corner $name]
        if {![file exists $path]} {
            continue
        }
        set path
    }]
    if {[llength $logs] != 1} {
        error "bench $bench at $corner: [llength $logs] logs in [file join $folder $bench $corner], not one"
    }
    return [kit_reference::log_figures [lindex $logs 0]]
}

# The numbers of a value cell and its unit ("" where it has none)
proc pages::numbers {cell where} {
    set numbers [regexp -all -inline {[-+]?[0-9]+(?:\.[0-9]+)?} $cell]
    set rest [string trim [regsub -all {[-+]?[0-9]+(?:\.[0-9]+)?|\mto\M|,} $cell ""]]
    if {![llength $numbers] || ($rest ne "" && ![regexp {^[A-Za-z]+$} $rest])} {
        error "$where: \"$cell\" is not a figure"
    }
    return [list $numbers $rest]
}

# The unit that a figure's name gives it on a page
proc pages::unit {name} {
    variable units
    if {[regexp {_([a-z]+)$} $name -> suffix] && [dict exists $units $suffix]} {
        return [dict get $units $suffix]
    }
    return ""
}

# Every sourced figure of a page against the run; returns the failures
proc pages::check {path folder} {
    variable corners
    set text [kit_reference::read_text $path page]
    set failures {}
    set cache [dict create]
    foreach table [tables $text] {
        set header [dict get $table header]
        if {[lindex $header end] ne "Source"} {
            continue
        }
        set columns {}
        set variants {}
        for {set index 0} {$index < [llength $header] - 1} {incr index} {
            if {[regexp {^(\w+)(?:,\s*(.+))?$} [lindex $header $index] -> corner variant] && $corner in $corners} {
                if {$variant ni $variants} {
                    lappend variants $variant
                }
                lappend columns [list $index $corner [lsearch -exact $variants $variant]]
            }
        }
        if {![llength $columns]} {
            error "$path line [dict get $table line]: a sourced table without a corner column"
        }
        set table_unit ""
        regexp {\(([A-Za-z]+)\)$} [lindex $header 0] -> table_unit
        foreach row [dict get $table rows] {
            lassign $row line cells
            set where "$path line $line"
            set names [regexp -all -inline {`[^`]+`} [lindex $cells end]]
            set names [lmap name $names {string trim $name `}]
            set per_cell [expr {[llength $names] / [llength $variants]}]
            if {$per_cell * [llength $variants] != [llength $names] || $per_cell == 0} {
                error "$where: [llength $names] source names for [llength $variants] variants"
            }
            foreach column $columns {
                lassign $column index corner variant
                lassign [numbers [lindex $cells $index] "$where, [lindex $header $index]"] values unit
                if {$unit eq ""} {
                    set unit $table_unit
                }
                if {[llength $values] != $per_cell} {
                    error "$where, [lindex $header $index]: [llength $values] numbers for $per_cell source names"
                }
                foreach value $values name [lrange $names [expr {$variant * $per_cell}] [expr {($variant + 1) * $per_cell - 1}]] {
                    if {![regexp {^(\w+)\.(\w+)$} $name -> bench figure]} {
                        error "$where: source \"$name\" is not BENCH.FIGURE"
                    }
                    if {![dict exists $cache $bench $corner]} {
                        dict set cache $bench $corner [bench_figures $folder $bench $corner]
                    }
                    set source [kit_reference::figure [dict get $cache $bench $corner] $figure]
                    if {$unit ne [unit $figure]} {
                        lappend failures "$where: $value $unit on the page, but $name is in [expr {[unit $figure] eq "" ? "no unit" : [unit $figure]}]"
                        continue
                    }
                    set decimals [expr {[string first . $value] < 0 ? 0 : [string length $value] - [string first . $value] - 1}]
                    if {abs($value - $source) > 0.5 * 10.0 ** -$decimals + 1e-9} {
                        lappend failures [format "%s: %s on the page, %s at %s gives %.*f" $where $value $name $corner $decimals $source]
                    }
                }
            }
        }
    }
    return $failures
}

# Tables of a page with a column per corner that name no source
proc pages::unsourced {path} {
    variable corners
    set failures {}
    foreach table [tables [kit_reference::read_text $path page]] {
        set header [dict get $table header]
        if {[lindex $header end] eq "Source"} {
            continue
        }
        foreach title $header {
            if {[llength [lmap word [regexp -all -inline {\w+} $title] {expr {$word in $corners ? $word : [continue]}}]]} {
                lappend failures "$path line [dict get $table line]: a table of corner figures without a Source column"
                break
            }
        }
    }
    return $failures
}
