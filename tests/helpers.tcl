# Helpers of the tests that run ngspice on extracted netlists and read Liberty tables. A test
# file sets root before it sources this one.

# The extracted netlists that the ngspice tests run, written once by signoff extract
proc extracted {args} {
    global root
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract signoff/isdor.toml {*}$args 2>@1} output]
    cd $here
    if {$failed} {
        error "signoff extract failed: $output"
    }
}

# The driver waveforms of the committed Liberty of a corner
proc committed_drivers {corner} {
    return [waveform::from_liberty [file join $::root lib [spec::lib_name $corner]]]
}

# One table of a pin of a cell in a Liberty file, as rows of numbers: the first of a timing group
# of the given type, or the named table of the group related to the given pin
proc arc_table {path cell pin type {related ""} {table ""}} {
    set text [kit_reference::read_liberty $path]
    set body [kit_reference::one_group $text cell $cell "Liberty $path"]
    set body [kit_reference::one_group $body pin $pin "Liberty $path cell $cell"]
    set values_pattern [format {\m%s\s*\(\s*\w*\s*\)\s*\{\s*values\s*\(([^)]*)\)} [expr {$table eq "" ? "\\w+" : $table}]]
    foreach timing [kit_reference::groups $body timing "" "Liberty $path pin $pin"] {
        if {[regexp [format {timing_type\s*:\s*%s\s*;} $type] $timing]
                && ($related eq "" || [regexp [format {related_pin\s*:\s*"%s"} $related] $timing])
                && [regexp $values_pattern $timing -> content]} {
            set rows {}
            foreach {-> row} [regexp -all -inline {"([^"]*)"} $content] {
                lappend rows [lmap word [split $row ,] {expr {double([string trim $word])}}]
            }
            return $rows
        }
    }
    error "Liberty $path: pin $pin of $cell has no [string trim "$table $type"] table[expr {$related eq "" ? "" : " from $related"}]"
}

# The 50 % crossings (ns) of a PWL source's points (s, V) before a time (ns)
proc crossings {points vdd {before Inf}} {
    set found {}
    set last ""
    foreach {time volts} $points {
        if {$time * 1e9 >= $before} {
            break
        }
        if {$last ne "" && ($volts < $vdd / 2) != ([lindex $last 1] < $vdd / 2)} {
            lassign $last t0 v0
            lappend found [format %.4f [expr {($t0 + ($vdd / 2 - $v0) * ($time - $t0) / ($volts - $v0)) * 1e9}]]
        }
        set last [list $time $volts]
    }
    return $found
}
