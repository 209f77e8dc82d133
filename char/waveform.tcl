# Input edges shaped like a kit inverter's output. A measured edge becomes one row of a Liberty
# normalized_driver_waveform table (the times at which it makes given shares of its swing), and a
# row becomes the PWL points of a source at any slew, scaled as the sign-off command scales it.

namespace eval waveform {
    # shares of the swing at which a row gives its times; the ends stand for 0.1 % and 99.9 %
    variable shares {0 0.01 0.03 0.06 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.94 0.97 0.99 1}
    variable end_share 0.001

    # the least number of samples between the 20 % and 80 % crossings of a raw edge
    variable fewest_samples 8

    # a raw edge must stay within this share of its swing of its start level over its first
    # 0.1 ns, and of its end level over the last fifth of its time
    variable settled_share 0.002
}

# Two columns of numbers, as ngspice's wrdata writes them for one vector
proc waveform::read_columns {path} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set times {}
    set volts {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "waveform file $path line $number is not two numbers: \"$line\""
        }
        lappend times [lindex $line 0]
        lappend volts [lindex $line 1]
    }
    if {[llength $times] < 3} {
        error "waveform file $path holds [llength $times] samples"
    }
    return [list $times $volts]
}

# Time of the last upward crossing of a share by the normalised samples, or an error
proc waveform::last_crossing {times shares share} {
    for {set i [expr {[llength $shares] - 2}]} {$i >= 0} {incr i -1} {
        set a [lindex $shares $i]
        set b [lindex $shares $i+1]
        if {$a < $share && $b >= $share} {
            set ta [lindex $times $i]
            set tb [lindex $times $i+1]
            return [expr {$ta + ($tb - $ta) * ($share - $a) / ($b - $a)}]
        }
    }
    error "the edge never crosses [format %.4g [expr {100.0 * $share}]] % of its swing"
}

# One row from a raw edge that starts and ends settled: the times (ns, from share 0) at which the
# edge last crosses each share on its way. A gate's edge first moves the wrong way by Miller
# kick-back and is not monotonic, and taking the last crossing of each share gives a row that
# never falls. A row that does not strictly increase, or an edge that does not make its swing,
# is an error.
proc waveform::reduce {times volts} {
    variable shares
    variable end_share
    variable fewest_samples
    variable settled_share
    if {[llength $times] != [llength $volts]} {
        error "[llength $times] times for [llength $volts] voltages"
    }
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < [lindex $times $i-1]} {
            error "the times of the edge go back at sample $i"
        }
    }
    set start [lindex $volts 0]
    set end [lindex $volts end]
    set swing [expr {$end - $start}]
    if {abs($swing) < 1e-3} {
        error "the edge has no swing: it starts at $start V and ends at $end V"
    }
    set normalised [lmap volt $volts {expr {($volt - $start) / $swing}}]
    set begin [lindex $times 0]
    set span [expr {[lindex $times end] - $begin}]
    foreach time $times share $normalised {
        set at [expr {($time - $begin) / $span}]
        foreach {inside level what} [list [expr {$time - $begin <= 0.1e-9}] 0.0 start [expr {$at >= 0.8}] 1.0 end] {
            if {$inside && abs($share - $level) > $settled_share} {
                error "the edge has not settled at its $what: it lies [format %.3g [expr {100.0 * abs($share - $level)}]] % of its swing away"
            }
        }
    }

    set crossings {}
    foreach share $shares {
        set share [expr {min(max($share, $end_share), 1.0 - $end_share)}]
        lappend crossings [last_crossing $times $normalised $share]
    }
    set first [lindex $crossings 0]
    set row [lmap time $crossings {expr {($time - $first) * 1e9}}]
    for {set i 1} {$i < [llength $row]} {incr i} {
        if {!([lindex $row $i] > [lindex $row $i-1])} {
            error "the row does not increase at share [lindex $shares $i]"
        }
    }

    set low [last_crossing $times $normalised 0.2]
    set high [last_crossing $times $normalised 0.8]
    set inside 0
    foreach time $times {
        if {$time > $low && $time < $high} {
            incr inside
        }
    }
    if {$inside < $fewest_samples} {
        error "the edge has $inside samples between 20 % and 80 %, fewer than $fewest_samples"
    }
    return $row
}

# Linear interpolation in an increasing list
proc waveform::interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs $last]} {
        return [lindex $ys $last]
    }
    set i 1
    while {[lindex $xs $i] < $x} {
        incr i
    }
    set x0 [lindex $xs $i-1]
    set x1 [lindex $xs $i]
    set y0 [lindex $ys $i-1]
    set y1 [lindex $ys $i]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# The row of a table whose index slew lies nearest to the slew, the first of two equally near
proc waveform::nearest {table slew} {
    set best 0
    set distance Inf
    set i 0
    foreach index [dict get $table slews] {
        if {abs($index - $slew) < $distance} {
            set distance [expr {abs($index - $slew)}]
            set best $i
        }
        incr i
    }
    return [lindex [dict get $table rows] $best]
}

# {times shares} of an edge at a slew (ns), with its 50 % crossing at time 0. The row is
# stretched so that its 20 % to 80 % span equals the slew, as the sign-off command does.
proc waveform::shaped {row slew} {
    variable shares
    if {[llength $row] != [llength $shares]} {
        error "a row of [llength $row] times for [llength $shares] shares"
    }
    set lower [interpolate $shares $row 0.2]
    set middle [interpolate $shares $row 0.5]
    set upper [interpolate $shares $row 0.8]
    set scale [expr {$slew / ($upper - $lower)}]
    set times [lmap time $row {expr {($time - $middle) * $scale}}]
    return [list $times $shares]
}

# PWL points (s, V) of one edge of a source whose 50 % crossing is at time at (ns)
proc waveform::points {row slew rising at low high} {
    lassign [shaped $row $slew] times shares
    set points {}
    foreach time $times share $shares {
        set volts [expr {$rising ? $low + $share * ($high - $low) : $high - $share * ($high - $low)}]
        lappend points [expr {($time + $at) * 1e-9}] $volts
    }
    return $points
}

# How long an edge at a slew lasts from share 0 to share 1, and how far its start lies
# before its 50 % crossing (ns)
proc waveform::extent {row slew} {
    lassign [shaped $row $slew] times
    return [list [expr {[lindex $times end] - [lindex $times 0]}] [expr {-[lindex $times 0]}]]
}

# PWL text of a source that starts at level (0 or 1) and makes each edge in turn: edges is a
# list of {at row slew} with increasing 50 % times, and the edges may not overlap
proc waveform::source {level edges low high} {
    set points [list 0 [expr {$level ? $high : $low}]]
    set last 0.0
    foreach edge $edges {
        lassign $edge at row slew
        set level [expr {!$level}]
        set more [points $row $slew $level $at $low $high]
        if {[lindex $more 0] <= $last} {
            error "an edge at [format %.4g $at] ns starts before the one before it has ended"
        }
        lappend points {*}$more
        set last [lindex $points end-1]
    }
    return $points
}

# The driver waveform tables of a Liberty file that this characteriser wrote:
# {rise {slews rows} fall {slews rows}}
proc waveform::from_liberty {path} {
    variable shares
    if {![file exists $path]} {
        error "Liberty $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    regsub -all {\\[ \t]*\n} $text { } text
    set tables [dict create]
    foreach {-> body} [regexp -all -inline {normalized_driver_waveform\s*\(\s*\w+\s*\)\s*\{([^{}]*)\}} $text] {
        if {![regexp {driver_waveform_name\s*:\s*"kit_inverter_(rise|fall)"} $body -> edge]} {
            continue
        }
        if {![regexp {index_1\s*\(\s*"([^"]*)"\s*\)} $body -> slews] || ![regexp {index_2\s*\(\s*"([^"]*)"\s*\)} $body -> levels]
                || ![regexp {values\s*\(([^)]*)\)} $body -> content]} {
            error "Liberty $path: the $edge driver waveform lacks index_1, index_2 or values"
        }
        set slews [lmap word [split $slews ,] {string trim $word}]
        set levels [lmap word [split $levels ,] {string trim $word}]
        if {$levels != $shares} {
            error "Liberty $path: the $edge driver waveform has other shares than the characteriser's"
        }
        set rows {}
        foreach {-> row} [regexp -all -inline {"([^"]*)"} $content] {
            lappend rows [lmap word [split $row ,] {string trim $word}]
        }
        if {[llength $rows] != [llength $slews]} {
            error "Liberty $path: the $edge driver waveform has [llength $rows] rows for [llength $slews] slews"
        }
        foreach row $rows {
            if {[llength $row] != [llength $shares]} {
                error "Liberty $path: a row of the $edge driver waveform has [llength $row] times"
            }
        }
        dict set tables $edge [dict create slews $slews rows $rows]
    }
    foreach edge {rise fall} {
        if {![dict exists $tables $edge]} {
            error "Liberty $path has no driver waveform kit_inverter_$edge"
        }
    }
    return $tables
}
