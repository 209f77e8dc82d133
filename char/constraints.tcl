# The constraint searches of one domino cell at one corner, in an ngspice session of their own,
# run by the characteriser in a folder that holds the circuit and the plan. Each value starts
# from a prediction out of the values found before it and is printed with its transients.
# Usage: tclsh char/constraints.tcl FOLDER

set char_folder [file dirname [file normalize [info script]]]
foreach part {spec spice waveform pipe search bench} {
    source [file join $char_folder $part.tcl]
}

namespace eval constraints {}

# The table that predicts another, as {rows whole}: the same kind of the pin searched before,
# taken for every point (whole 1), or for the first pin the table of another kind whose steps are
# alike, taken only where the table's own values do not yet give a line (whole 0). A setup of
# falling data and one of rising data move against each other, so the one is negated.
proc constraints::reference {tables pin pins kind} {
    set k [lsearch -exact $pins $pin]
    if {$k > 0} {
        set key [list [lindex $pins $k-1] $kind]
        set sense 1
        set whole 1
    } else {
        lassign [dict get {setup_rising {"" 1} hold_falling {setup_rising 1} setup_falling {setup_rising -1}
            hold_rising {setup_falling 1}} $kind] other sense
        set key [list $pin $other]
        set whole 0
    }
    if {![dict exists $tables $key]} {
        return ""
    }
    set rows [dict get $tables $key]
    if {$sense < 0} {
        set rows [lmap row $rows {lmap value $row {expr {-$value}}}]
    }
    return [list $rows $whole]
}

# The prediction of a point from its own table and the reference
proc constraints::prediction {found i j reference} {
    lassign $reference rows whole
    if {$reference ne "" && ($whole || [search::support $found $i $j] < 2)} {
        return [search::predict $found $i $j $rows]
    }
    return [search::predict $found $i $j]
}

# The margin at one offset (ns): the constraint's own run, its measure and the margin of that
proc constraints::margin {id constraint vdd x} {
    set lines [pipe::send [join [bench::constraint_trial $id $constraint [expr {$x * 1e-9}]] \n]]
    set values [spice::values [join $lines \n]]
    set margin [bench::constraint_margin $constraint $values $id $vdd]
    puts [format "trial %s %.9g ns margin %.6g" $id $x $margin]
    return $margin
}

proc constraints::main {folder} {
    set plan_path [file join $folder plan.tcl]
    if {![file exists $plan_path]} {
        error "the plan $plan_path is missing"
    }
    source $plan_path
    foreach key {circuit vdd pins slews order} {
        if {![dict exists $plan $key]} {
            error "the plan $plan_path has no $key"
        }
    }
    set started [clock milliseconds]
    set vdd [dict get $plan vdd]
    set pins [dict get $plan pins]
    set size [llength [dict get $plan slews]]

    pipe::open_session $folder
    pipe::send "source [file normalize [file join $folder [dict get $plan circuit]]]\nset numdgt=15"

    set tables [dict create]
    set total 0
    set values 0
    foreach item [dict get $plan order] {
        lassign $item id kind pin i j constraint
        set key [list $pin $kind]
        set found [expr {[dict exists $tables $key,found] ? [dict get $tables $key,found] : {}}]
        set predicted [prediction $found $i $j [reference $tables $pin $pins $kind]]
        if {$predicted ne ""} {
            set predicted [expr {min([dict get $constraint high], max([dict get $constraint low], $predicted))}]
        }
        set result [search::solve [dict get $constraint low] [dict get $constraint high] $predicted \
            [list [namespace current]::margin $id $constraint $vdd] [bench::constraint_shape $constraint]]
        set value [dict get $result value]
        set count [llength [dict get $result trials]]
        puts [format "%s_value = %.9g" $id $value]
        puts [format "%s_transients = %d" $id $count]
        puts [format "%s_widened = %d" $id [dict get $result widened]]
        dict set found [list $i $j] $value
        dict set tables $key,found $found
        if {[dict size $found] == $size * $size} {
            set rows {}
            for {set r 0} {$r < $size} {incr r} {
                set row {}
                for {set c 0} {$c < $size} {incr c} {
                    lappend row [dict get $found [list $r $c]]
                }
                lappend rows $row
            }
            dict set tables $key $rows
        }
        incr total $count
        incr values
    }
    pipe::close_session
    puts "constraint_values = $values"
    puts "constraint_transients = $total"
    puts [format "constraint_seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {constraints::main [lindex $argv 0]} message]} {
        catch {pipe::close_session}
        puts stderr "constraint search: $message"
        exit 1
    }
}
