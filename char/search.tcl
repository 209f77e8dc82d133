# Search for the offset at which a continuous margin changes sign, for the constraints. A margin
# is positive or zero where the cell passes and grows with the offset. The search starts from a
# bracket around a predicted offset, widens it only while it holds no sign change, and closes it
# by regula falsi (Illinois weights) to the resolution. Once a third point is known, a step on the
# parabola through the last three takes the place of the straight line where it falls inside the
# bracket, and where the margin gives no help the step is a bisection.

namespace eval search {
    # first bracket around a prediction, and the resolution to which a bracket is closed, ns.
    # The bracket is 64 resolutions wide, so that a step margin closes in six halvings.
    variable width 0.016
    variable resolution 0.00025

    # transients that one value may take before the search gives up undecided
    variable most 40

    # margins closer than this are the same margin, and a margin may fall back by this much and
    # by a share of the span of the margins seen so far where it should grow
    variable noise 1e-3
    variable ripple 0.02

    # the farthest that one widening goes on the line through the ends, in brackets
    variable reach 8

    # an edge of a table extends the last step of its line by this share: the slew axis's steps
    # grow, and a constraint grows less than in proportion
    variable edge_step 0.6

    # a point whose margin is not below this share of the margin of the end it replaces made
    # no progress, and the next point is a bisection
    variable progress 0.5
}

# The offset at the passing end of a bracket no wider than the resolution, and the trials run:
# {value V trials {{x margin} ...} widened N}. low and high bound the search, predicted is an
# offset or "" to start from the whole range, and margin is a command prefix that takes an
# offset and returns the margin. A margin whose shape is a step tells only its sign, so its
# bracket is widened by doubling steps and closed by bisection.
proc search::solve {low high predicted margin {shape continuous}} {
    if {$shape ni {continuous step}} {
        error "a margin is continuous or a step, not \"$shape\""
    }
    variable width
    variable resolution
    if {![string is double -strict $low] || ![string is double -strict $high] || !($low < $high)} {
        error "the range $low to $high is empty"
    }
    if {$predicted eq ""} {
        set a $low
        set b $high
    } else {
        if {![string is double -strict $predicted]} {
            error "the prediction \"$predicted\" is not a number"
        }
        set a [expr {max($low, min($high - $width, $predicted - $width / 2.0))}]
        set b [expr {min($high, $a + $width)}]
        set a [expr {max($low, $b - $width)}]
    }
    set state [dict create trials {} margin $margin]
    set ma [trial state $a]
    set mb [trial state $b]

    # widen toward the side on which the sign must change: to half a bracket past the root that
    # the two ends foretell, or where they foretell nothing, by a step that doubles each time
    set step $width
    set widened 0
    while {($ma >= 0) == ($mb >= 0)} {
        set distance [expr {$shape eq "step" ? $step : [reach $a $ma $b $mb $step]}]
        if {$ma >= 0} {
            if {$a <= $low} {
                error [format "the cell passes throughout the range %.6g to %.6g ns" $low $high]
            }
            set b $a
            set mb $ma
            set a [expr {max($low, $a - $distance)}]
            set ma [trial state $a]
        } else {
            if {$b >= $high} {
                error [format "the cell fails throughout the range %.6g to %.6g ns" $low $high]
            }
            set a $b
            set ma $mb
            set b [expr {min($high, $b + $distance)}]
            set mb [trial state $b]
        }
        set step [expr {2 * $step}]
        incr widened
    }

    # close: a fails, b passes
    variable noise
    variable progress
    set weight_a 1.0
    set weight_b 1.0
    set kept ""
    set c ""
    set mc ""
    set bisect [expr {$shape eq "step"}]
    while {$b - $a > $resolution * (1 + 1e-9)} {
        if {$mb - $ma <= $noise} {
            error [format "the margin is flat across %.6g to %.6g ns (%.4g to %.4g)" $a $b $ma $mb]
        }
        set guard [expr {min(0.99 * $resolution, ($b - $a) / 2.0)}]
        if {$bisect} {
            set x [expr {($a + $b) / 2.0}]
        } else {
            set fa [expr {$weight_a * $ma}]
            set fb [expr {$weight_b * $mb}]
            set x [expr {$b - $fb * ($b - $a) / ($fb - $fa)}]
            if {$c ne ""} {
                set curved [quadratic $a $ma $b $mb $c $mc]
                if {$curved ne "" && $curved > $a && $curved < $b} {
                    set x $curved
                }
            }
        }
        set x [expr {min($b - $guard, max($a + $guard, $x))}]
        set m [trial state $x]

        # the new point replaces the end of its sign, and an end kept twice has its weight halved
        set side [expr {$m >= 0 ? "b" : "a"}]
        set other [expr {$side eq "b" ? "a" : "b"}]
        set replaced [set m$side]
        set c [set $side]
        set mc $replaced
        set $side $x
        set m$side $m
        set weight_$side 1.0
        set weight_$other [expr {$kept eq $other ? [set weight_$other] / 2.0 : 1.0}]
        set kept $other
        set bisect [expr {$shape eq "step" || abs($m) > $progress * abs($replaced)}]
    }
    return [dict create value $b trials [dict get $state trials] widened $widened]
}

# The offset at which the parabola through three points, offset against margin, gives a zero
# margin, or "" where two margins are too near each other
proc search::quadratic {a ma b mb c mc} {
    variable noise
    if {abs($ma - $mb) <= $noise || abs($ma - $mc) <= $noise || abs($mb - $mc) <= $noise} {
        return ""
    }
    return [expr {$a * $mb * $mc / (($ma - $mb) * ($ma - $mc)) + $b * $ma * $mc / (($mb - $ma) * ($mb - $mc)) \
        + $c * $ma * $mb / (($mc - $ma) * ($mc - $mb))}]
}

# How far to widen past the end nearer the sign change: half a bracket past the root on the line
# through both ends, at most the reach, or the step where the line does not point at a root
proc search::reach {a ma b mb step} {
    variable width
    variable noise
    variable reach
    set slope [expr {($mb - $ma) / ($b - $a)}]
    if {$slope * ($b - $a) <= $noise} {
        return $step
    }
    set beyond [expr {$ma >= 0 ? $ma / $slope : -$mb / $slope}]
    return [expr {min($reach * $width, $beyond + $width / 2.0)}]
}

# One trial: the margin at x, which must be a number and must not contradict a margin that grows
# with the offset
proc search::trial {name x} {
    upvar 1 $name state
    variable most
    variable noise
    variable ripple
    set trials [dict get $state trials]
    if {[llength $trials] >= $most} {
        error "the search is undecided after $most transients"
    }
    set m [{*}[dict get $state margin] $x]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $m]} {
        error "the margin at $x ns is \"$m\", not a number"
    }
    set margins [list $m {*}[lmap point $trials {lindex $point 1}]]
    set tolerance [expr {$noise + $ripple * ([tcl::mathfunc::max {*}$margins] - [tcl::mathfunc::min {*}$margins])}]
    foreach point $trials {
        lassign $point known value
        if {($known < $x && ($value > $m + $tolerance || ($value >= 0 && $m < 0))) ||
                ($known > $x && ($value < $m - $tolerance || ($value < 0 && $m >= 0)))} {
            error [format "the margin is not monotonic: %.4g at %.6g ns and %.4g at %.6g ns" $value $known $m $x]
        }
    }
    dict lappend state trials [list $x $m]
    return $m
}

# ---------------------------------------------------------------- prediction

# The predicted value at row i, column j of a table from the values found so far (a dict of
# {i j} to value) and an optional reference table (rows of values) of the same shape. With a
# reference, each known neighbour gives its own value plus the reference's step from it; without
# one, the inner points take the plane through their three neighbours and the edges extend the
# last step of their line. Returns "" where nothing is known.
proc search::predict {found i j {reference ""}} {
    set neighbours {}
    foreach {di dj} {-1 0 0 -1 -1 -1} {
        set key [list [expr {$i + $di}] [expr {$j + $dj}]]
        if {[dict exists $found $key]} {
            lappend neighbours $key
        }
    }
    if {$reference ne ""} {
        set here [lindex $reference $i $j]
        if {![llength $neighbours]} {
            return $here
        }
        set sum 0.0
        foreach key $neighbours {
            lassign $key ni nj
            set sum [expr {$sum + [dict get $found $key] + $here - [lindex $reference $ni $nj]}]
        }
        return [expr {$sum / [llength $neighbours]}]
    }
    return [lindex [own $found $i $j] 0]
}

# A prediction from the table's own values and how many values it rests on: {value 3} for the
# plane through three neighbours, {value 2} for an extended line, {value 1} for a copied
# neighbour and {"" 0} for none
proc search::own {found i j} {
    variable edge_step
    set up [list [expr {$i - 1}] $j]
    set left [list $i [expr {$j - 1}]]
    set corner [list [expr {$i - 1}] [expr {$j - 1}]]
    if {[dict exists $found $up] && [dict exists $found $left] && [dict exists $found $corner]} {
        return [list [expr {[dict get $found $up] + [dict get $found $left] - [dict get $found $corner]}] 3]
    }
    foreach {di dj} {0 -1 -1 0} {
        set near [list [expr {$i + $di}] [expr {$j + $dj}]]
        set far [list [expr {$i + 2 * $di}] [expr {$j + 2 * $dj}]]
        if {[dict exists $found $near] && [dict exists $found $far]} {
            set last [dict get $found $near]
            return [list [expr {$last + $edge_step * ($last - [dict get $found $far])}] 2]
        }
    }
    foreach key [list $left $up] {
        if {[dict exists $found $key]} {
            return [list [dict get $found $key] 1]
        }
    }
    return {"" 0}
}

# How many found values a prediction without reference rests on
proc search::support {found i j} {
    return [lindex [own $found $i $j] 1]
}
