# Bisection of a time offset between two input edges, for the constraints. The halving runs in
# the ngspice session itself, and the characteriser then replays it from the log with the same
# procedure, judging every printed measure itself, so that a step that ngspice decided otherwise,
# a missing step or a bracket with no edge in it is an error and never a number.

namespace eval bisect {
    variable replays [dict create]
    variable count 0
}

# The offset at the passing end after a number of halvings. passes is a command prefix that
# takes an offset and returns 1 where the cell works and 0 where it fails. Both ends of the
# bracket are tried first, and one must pass and the other fail.
proc bisect::solve {low high halvings passes} {
    if {!($low < $high)} {
        error "the bracket $low to $high is empty"
    }
    if {![string is integer -strict $halvings] || $halvings < 1} {
        error "a bisection takes a whole number of halvings, not \"$halvings\""
    }
    set at_low [{*}$passes $low]
    set at_high [{*}$passes $high]
    if {$at_low == $at_high} {
        set verdict [expr {$at_low ? "passes" : "fails"}]
        error "the bracket [format %.4g $low] to [format %.4g $high] holds no edge: the cell $verdict at both ends"
    }
    for {set k 0} {$k < $halvings} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$passes $middle] == $at_high} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {$at_high ? $high : $low}]
}

# Halvings that bring a bracket down to the resolution, both in the same unit
proc bisect::halvings {low high resolution} {
    return [expr {max(1, int(ceil(log(($high - $low) / $resolution) / log(2.0))))}]
}

# ngspice control lines of one bisection named id. trial is a command prefix that takes the
# name of the vector holding the offset and returns the lines of one run, which must make the
# measure named id_<measure>; the cell passes where that measure compares with the bound as
# op says (lt, le, gt, ge).
proc bisect::control {id low high halvings trial measure op bound} {
    set x ${id}_x
    set test "${id}_$measure $op $bound"
    set lines [list "let ${id}_low = $low" "let ${id}_high = $high" "let $x = 0" "let ${id}_high_passes = 0"]
    lappend lines "let $x = ${id}_low" "print $x" {*}[{*}$trial $x] "destroy all"
    lappend lines "let $x = ${id}_high" "print $x" {*}[{*}$trial $x] "let ${id}_high_passes = $test" "destroy all"
    lappend lines "repeat $halvings" \
        "let $x = (${id}_low + ${id}_high) / 2" "print $x" {*}[{*}$trial $x] \
        "if $test eq ${id}_high_passes" "let ${id}_high = $x" "else" "let ${id}_low = $x" "end" \
        "destroy all" "end"
    return $lines
}

# The result of a bisection from the values that its session printed: the offsets tried and the
# measure at each, replayed through solve
proc bisect::replay {values id low high halvings measure op bound} {
    set offsets [list_of $values ${id}_x]
    set measured [list_of $values ${id}_$measure]
    set steps [expr {$halvings + 2}]
    if {[llength $offsets] != $steps || [llength $measured] != $steps} {
        error "bisection $id printed [llength $offsets] offsets and [llength $measured] measures for $steps steps"
    }
    variable replays
    variable count
    set key [incr count]
    dict set replays $key [dict create offsets $offsets measured $measured at 0 width [expr {$high - $low}] op $op bound $bound id $id]
    set failed [catch {solve $low $high $halvings [list [namespace current]::step $key]} result options]
    dict unset replays $key
    return -options $options $result
}

proc bisect::list_of {values name} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        return {}
    }
    foreach value [dict get $values $name] {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "ngspice gave $name as \"$value\", not a finite number"
        }
    }
    return [dict get $values $name]
}

# One step of a replay: the offset that the log shows must be the one that solve asks for
proc bisect::step {key offset} {
    variable replays
    set state [dict get $replays $key]
    set at [dict get $state at]
    set printed [lindex [dict get $state offsets] $at]
    if {abs($printed - $offset) > 1e-9 * [dict get $state width]} {
        error "bisection [dict get $state id] step $at ran at $printed, where the bisection asks for $offset"
    }
    dict incr state at
    dict set replays $key $state
    return [holds [lindex [dict get $state measured] $at] [dict get $state op] [dict get $state bound]]
}

proc bisect::holds {value op bound} {
    switch -- $op {
        lt { return [expr {$value < $bound}] }
        le { return [expr {$value <= $bound}] }
        gt { return [expr {$value > $bound}] }
        ge { return [expr {$value >= $bound}] }
    }
    error "unknown comparison $op"
}
