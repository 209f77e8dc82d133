# Least spacing between the drain diffusions of named nets, read from a cell GDS

source [file dirname [file normalize [info script]]]/../check/devices.tcl

namespace eval spacing {}

# Triples {net_a net_b distance_um} for every pair of nets, in the order given
proc spacing::measure {gds_path nets} {
    return [measure_gds [gdsfile::read_gds $gds_path] $nets $gds_path]
}

# The same on a GDS dict; label names the source in messages
proc spacing::measure_gds {gds nets label} {
    if {[llength $nets] < 2} {
        error "$label: spacing needs two nets or more, got \"$nets\""
    }
    if {[catch {devices_check::derive $gds} derived]} {
        error "$label: $derived"
    }

    # one labelled net per name
    set found [dict create]
    foreach name $nets {
        set matches {}
        dict for {net names} [dict get $derived names] {
            if {$name in $names} {
                lappend matches $net
            }
        }
        if {[llength $matches] == 0} {
            error "$label: no Metal1 label names net $name"
        }
        if {[llength $matches] > 1} {
            error "$label: label $name sits on [llength $matches] different nets"
        }
        set net [lindex $matches 0]
        dict for {other taken} $found {
            if {$taken eq $net} {
                error "$label: $other and $name label the same net"
            }
        }
        dict set found $name $net
    }

    # drain diffusion as column strips in nm
    set strips [dict create]
    foreach name $nets {
        set rects [diffusion_strips $derived [dict get $found $name]]
        if {[llength $rects] == 0} {
            error "$label: net $name holds no ndiff or pdiff"
        }
        dict set strips $name $rects
    }

    set result {}
    for {set a 0} {$a < [llength $nets]} {incr a} {
        for {set b [expr {$a + 1}]} {$b < [llength $nets]} {incr b} {
            set first [lindex $nets $a]
            set second [lindex $nets $b]
            set least [least_distance [dict get $strips $first] [dict get $strips $second]]
            lappend result [list $first $second [format %.3f [expr {$least / 1000.0}]]]
        }
    }
    return $result
}

# Every ndiff and pdiff piece of a net, cut into one rectangle per grid column
proc spacing::diffusion_strips {derived net} {
    set grid [dict get $derived grid]
    set ny [dict get $grid ny]
    set rects {}
    foreach kind {ndiff pdiff} {
        set k 0
        foreach cells [dict get $derived $kind pieces] {
            if {[devices_check::net_of $derived $kind $k] eq $net} {
                set columns [dict create]
                foreach index $cells {
                    dict lappend columns [expr {$index / $ny}] [expr {$index % $ny}]
                }
                dict for {i rows} $columns {
                    set rows [lsort -integer $rows]
                    set start [lindex $rows 0]
                    set end $start
                    foreach j [lrange $rows 1 end] {
                        if {$j != $end + 1} {
                            lappend rects [devices_check::box_nm $grid [list $i $start $i $end]]
                            set start $j
                        }
                        set end $j
                    }
                    lappend rects [devices_check::box_nm $grid [list $i $start $i $end]]
                }
            }
            incr k
        }
    }
    return $rects
}

# Least Euclidean distance between two lists of rectangles, in nm
proc spacing::least_distance {rects_a rects_b} {
    set least ""
    foreach rect_a $rects_a {
        lassign $rect_a ax1 ay1 ax2 ay2
        foreach rect_b $rects_b {
            lassign $rect_b bx1 by1 bx2 by2
            set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
            set distance [expr {hypot($dx, $dy)}]
            if {$least eq "" || $distance < $least} {
                set least $distance
            }
        }
    }
    return $least
}
