# Reads a cell's .mag and the GDS that Magic writes from it, and checks both against
# the row template in tech/template.tcl. Each check returns a list of failure messages,
# empty when the cell is clean. All geometry is compared in whole nanometres, so that
# floating-point noise of the micron values never decides a case.

foreach part {magfile.tcl gdsfile.tcl} {
    source [file join [file dirname [file normalize [info script]]] $part]
}

namespace eval template_check {
    # Magic types by role, as canonical (first) names of the kit's technology file
    variable nmos_types {nmos ndiff ndiffc}
    variable pmos_types {pmos pdiff pdiffc}
    variable poly_types {poly polycont nmos pmos}
    variable ntap_types {nsubdiff nsubdiffcont ntapdiff ntapdiffcont}
    variable ptap_types {psubdiff psubdiffcont ptapdiff ptapdiffcont}
    variable gate_types {nmos pmos}
    variable diffusion_contact_types {
        ndiffc pdiffc nsubdiffcont psubdiffcont ntapdiffcont ptapdiffcont
    }
    variable metal1_types {
        metal1 rmetal1 via1 ndiffc pdiffc polycont
        nsubdiffcont psubdiffcont ntapdiffcont ptapdiffcont
    }

    # GDS layers, as "layer/datatype"
    variable activ 1/0
    variable gatpoly 5/0
    variable cont 6/0
    variable psd 14/0
    variable metal1 8/0
    variable nwell 31/0
}

# Microns to whole nanometres
proc template_check::nm {microns} {
    return [expr {round($microns * 1000.0)}]
}

proc template_check::um {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

proc template_check::constant {name} {
    return [nm [set ::template::$name]]
}

# Magic's grid step in nanometres
proc template_check::grid_nm {} {
    return [expr {1000 / $::template::mag_units_per_um}]
}

# ---------------------------------------------------------------- geometry in nanometres

proc template_check::polygon_nm {polygon} {
    set result {}
    foreach value $polygon {
        lappend result [nm $value]
    }
    return $result
}

proc template_check::rect_polygon {rect} {
    lassign $rect x1 y1 x2 y2
    return [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
}

proc template_check::bbox {polygon} {
    set xs {}
    set ys {}
    foreach {x y} $polygon {
        lappend xs $x
        lappend ys $y
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

proc template_check::union_bbox {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

proc template_check::grow {rect amount} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
        [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
}

# Even-odd test; a point never lies on an edge because it is a grid cell centre
proc template_check::inside {polygon x y} {
    set crossings 0
    set count [llength $polygon]
    for {set i 0} {$i < $count} {incr i 2} {
        set xa [lindex $polygon $i]
        set ya [lindex $polygon $i+1]
        set xb [lindex $polygon [expr {($i + 2) % $count}]]
        set yb [lindex $polygon [expr {($i + 3) % $count}]]
        if {$xa != $xb && $ya != $yb} {
            error "polygon {$polygon} is not rectilinear"
        }
        if {$xa == $xb && $x < $xa && ($ya > $y) != ($yb > $y)} {
            incr crossings
        }
    }
    return [expr {$crossings % 2}]
}

# Cuts rect at every polygon and hole coordinate and sorts the grid cells by whether
# their centre lies in some polygon. Cells inside a hole are left out. Returns
# {inside outside}, each a list of cell rects.
proc template_check::grid_cells {polygons rect {holes {}}} {
    lassign $rect x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    set coordinates $polygons
    foreach hole $holes {
        lappend coordinates [rect_polygon $hole]
    }
    foreach polygon $coordinates {
        foreach {x y} $polygon {
            if {$x > $x1 && $x < $x2} {
                lappend xs $x
            }
            if {$y > $y1 && $y < $y2} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]

    set boxes {}
    foreach polygon $polygons {
        lappend boxes [bbox $polygon]
    }

    set inside_cells {}
    set outside_cells {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set left [lindex $xs $i]
        set right [lindex $xs $i+1]
        set x [expr {($left + $right) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set bottom [lindex $ys $j]
            set top [lindex $ys $j+1]
            set y [expr {($bottom + $top) / 2.0}]
            set cell [list $left $bottom $right $top]

            set in_hole 0
            foreach hole $holes {
                lassign $hole hx1 hy1 hx2 hy2
                if {$x > $hx1 && $x < $hx2 && $y > $hy1 && $y < $hy2} {
                    set in_hole 1
                    break
                }
            }
            if {$in_hole} {
                continue
            }

            set found 0
            foreach polygon $polygons box $boxes {
                lassign $box bx1 by1 bx2 by2
                if {$x < $bx1 || $x > $bx2 || $y < $by1 || $y > $by2} {
                    continue
                }
                if {[inside $polygon $x $y]} {
                    set found 1
                    break
                }
            }
            if {$found} {
                lappend inside_cells $cell
            } else {
                lappend outside_cells $cell
            }
        }
    }
    return [list $inside_cells $outside_cells]
}

proc template_check::uncovered {polygons rect {holes {}}} {
    return [lindex [grid_cells $polygons $rect $holes] 1]
}

proc template_check::covered {polygons rect} {
    return [lindex [grid_cells $polygons $rect] 0]
}

proc template_check::rect_text {rect} {
    lassign $rect x1 y1 x2 y2
    return "x [um $x1]..[um $x2], y [um $y1]..[um $y2]"
}

# Rects that share an edge or overlap; corners alone do not connect
proc template_check::connected {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set width [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set height [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$width >= 0 && $height >= 0 && ($width > 0 || $height > 0)}]
}

proc template_check::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# Rects of pool reached from the seeds, transitively
proc template_check::connected_rects {seeds pool} {
    set reached {}
    set frontier {}
    set rest {}
    foreach rect $pool {
        set hit 0
        foreach seed $seeds {
            if {[touches $seed $rect]} {
                set hit 1
                break
            }
        }
        if {$hit} {
            lappend frontier $rect
        } else {
            lappend rest $rect
        }
    }
    while {[llength $frontier] > 0} {
        set rect [lindex $frontier end]
        set frontier [lrange $frontier 0 end-1]
        lappend reached $rect
        set remaining {}
        foreach other $rest {
            if {[connected $rect $other]} {
                lappend frontier $other
            } else {
                lappend remaining $other
            }
        }
        set rest $remaining
    }
    return $reached
}

# Rects in groups that connect through shared edges or overlaps
proc template_check::rect_groups {rects} {
    set groups {}
    set rest $rects
    while {[llength $rest] > 0} {
        set group {}
        set frontier [lrange $rest 0 0]
        set rest [lrange $rest 1 end]
        while {[llength $frontier] > 0} {
            set rect [lindex $frontier end]
            set frontier [lrange $frontier 0 end-1]
            lappend group $rect
            set remaining {}
            foreach other $rest {
                if {[connected $rect $other]} {
                    lappend frontier $other
                } else {
                    lappend remaining $other
                }
            }
            set rest $remaining
        }
        lappend groups $group
    }
    return $groups
}

proc template_check::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# How many of shapes overlap some rect of group
proc template_check::overlap_count {group shapes} {
    set count 0
    foreach shape $shapes {
        foreach rect $group {
            if {[overlaps $rect $shape]} {
                incr count
                break
            }
        }
    }
    return $count
}

# ---------------------------------------------------------------- cell data in nanometres

proc template_check::mag_rects_nm {mag types} {
    set result {}
    set rects [dict get $mag rects]
    foreach type $types {
        if {![dict exists $rects $type]} {
            continue
        }
        foreach rect [dict get $rects $type] {
            lappend result [list $type [polygon_nm $rect]]
        }
    }
    return $result
}

proc template_check::gds_polygons_nm {gds layer} {
    set result {}
    if {[dict exists $gds layers $layer]} {
        foreach polygon [dict get $gds layers $layer] {
            lappend result [polygon_nm $polygon]
        }
    }
    return $result
}

# FIXED_BBOX as {x1 y1 x2 y2} in nanometres
proc template_check::fixed_bbox {mag} {
    if {![dict exists $mag strings FIXED_BBOX]} {
        error "no FIXED_BBOX property"
    }
    set value [dict get $mag strings FIXED_BBOX]
    if {[llength $value] != 4 || ![string is list $value]} {
        error "FIXED_BBOX \"$value\" is not four numbers"
    }
    set result {}
    foreach number $value {
        if {![string is integer -strict $number]} {
            error "FIXED_BBOX \"$value\" is not four integers"
        }
        lappend result [expr {$number * [grid_nm]}]
    }
    return $result
}

proc template_check::cell_width {mag} {
    return [lindex [fixed_bbox $mag] 2]
}

proc template_check::is_tap {mag} {
    variable ntap_types
    return [expr {[llength [mag_rects_nm $mag $ntap_types]] > 0}]
}

# ---------------------------------------------------------------- checks

proc template_check::width {mag} {
    if {[catch {fixed_bbox $mag} box]} {
        return [list $box]
    }
    lassign $box x1 y1 x2 y2
    set site [constant site_width]
    set height [constant row_height]
    set failures {}
    if {$x1 != 0 || $y1 != 0} {
        lappend failures "FIXED_BBOX starts at [um $x1] [um $y1], not at 0 0"
    }
    if {$x2 <= 0 || $x2 % $site != 0} {
        lappend failures "width [um $x2] is not a whole number of [um $site] sites"
    }
    if {$y2 != $height} {
        lappend failures "height [um $y2] is not the row height [um $height]"
    }
    return $failures
}

proc template_check::rails {mag gds} {
    variable metal1
    set width [cell_width $mag]
    set height [constant row_height]
    set half [expr {[constant rail_width] / 2.0}]
    set step [grid_nm]
    set polygons [gds_polygons_nm $gds $metal1]
    set failures {}

    foreach name {VSS VDD} centre [list 0 $height] {
        set band [list 0 [expr {$centre - $half}] $width [expr {$centre + $half}]]
        set gaps [uncovered $polygons $band]
        if {[llength $gaps] > 0} {
            lappend failures "$name rail: Metal1 leaves [rect_text [union_bbox $gaps]] open in [rect_text $band]"
        }

        # A full-width Metal1 strip one grid step inside the band makes the rail too wide
        if {$name eq "VSS"} {
            set strip [list 0 $half $width [expr {$half + $step}]]
        } else {
            set strip [list 0 [expr {$height - $half - $step}] $width [expr {$height - $half}]]
        }
        if {[llength [uncovered $polygons $strip]] == 0} {
            lappend failures "$name rail: Metal1 spans the full width at [rect_text $strip], so the rail is wider than [um [constant rail_width]]"
        }
    }

    set lowest [expr {-$half}]
    set highest [expr {$height + $half}]
    foreach polygon $polygons {
        lassign [bbox $polygon] x1 y1 x2 y2
        if {$y1 < $lowest} {
            lappend failures "Metal1 reaches y [um $y1], below the VSS rail edge [um $lowest]"
        }
        if {$y2 > $highest} {
            lappend failures "Metal1 reaches y [um $y2], above the VDD rail edge [um $highest]"
        }
    }
    return $failures
}

proc template_check::nwell {mag gds} {
    variable nwell
    set bottom [constant nwell_bottom]
    set top [constant nwell_top]
    set band [list 0 $bottom [cell_width $mag] $top]
    set polygons [gds_polygons_nm $gds $nwell]
    set failures {}

    set gaps [uncovered $polygons $band]
    if {[llength $gaps] > 0} {
        lappend failures "NWell leaves [rect_text [union_bbox $gaps]] open in [rect_text $band]"
    }
    foreach polygon $polygons {
        set y1 [lindex [bbox $polygon] 1]
        if {$y1 < $bottom} {
            lappend failures "NWell reaches y [um $y1], below [um $bottom]"
        }
    }
    lappend failures {*}[side_failures $polygons NWell [cell_width $mag]]
    return $failures
}

# A well or implant shape past the cell's left or right side overlaps its neighbour in the row.
# For pSD only the drawn hint is held: the kit's GDS rules grow pSD 0.18 um around p-diffusion,
# which the template keeps 0.105 um from the side.
proc template_check::side_failures {polygons what width} {
    set failures {}
    foreach polygon $polygons {
        lassign [bbox $polygon] x1 - x2
        if {$x1 < 0} {
            lappend failures "$what reaches x [um $x1], past the left side"
        }
        if {$x2 > $width} {
            lappend failures "$what reaches x [um $x2], past the right side at [um $width]"
        }
    }
    return $failures
}

proc template_check::psd {mag gds} {
    variable psd
    variable ntap_types
    set bottom [constant psd_bottom]
    set top [constant psd_top]
    set band [list 0 $bottom [cell_width $mag] $top]
    set polygons [gds_polygons_nm $gds $psd]
    set failures {}

    set holes {}
    set taps [mag_rects_nm $mag $ntap_types]
    if {[llength $taps] > 0} {
        set tap_rects {}
        foreach item $taps {
            lappend tap_rects [lindex $item 1]
        }
        set space [constant ntap_psd_space]
        lassign [union_bbox $tap_rects] x1 y1 x2 y2
        set cut [list [expr {$x1 - $space}] $bottom [expr {$x2 + $space}] [expr {$y2 + $space}]]
        set holes [list $cut]

        set zone [grow [list $x1 $y1 $x2 $y2] $space]
        set close [covered $polygons $zone]
        if {[llength $close] > 0} {
            lappend failures "pSD at [rect_text [union_bbox $close]] lies within [um $space] of the n-tap at [rect_text [list $x1 $y1 $x2 $y2]]"
        }
    }

    set gaps [uncovered $polygons $band $holes]
    if {[llength $gaps] > 0} {
        set message "pSD band leaves [rect_text [union_bbox $gaps]] open in [rect_text $band]"
        if {[llength $holes] > 0} {
            append message " less the n-tap cut [rect_text [lindex $holes 0]]"
        }
        lappend failures $message
    }
    foreach polygon $polygons {
        set y2 [lindex [bbox $polygon] 3]
        if {$y2 > $top} {
            lappend failures "pSD reaches y [um $y2], above [um $top]"
        }
    }
    lappend failures {*}[side_failures [hint_rects $mag MASKHINTS_PSD] "pSD (drawn)" [cell_width $mag]]
    return $failures
}

# The rects of a mask-hint property in nanometres, as polygons; none where the property is
# missing or empty. The reader has held the property to whole rects of integers.
proc template_check::hint_rects {mag name} {
    if {![dict exists $mag strings $name]} {
        return {}
    }
    set polygons {}
    foreach {x1 y1 x2 y2} [dict get $mag strings $name] {
        lappend polygons [rect_polygon [lmap number [list $x1 $y1 $x2 $y2] {expr {$number * [grid_nm]}}]]
    }
    return $polygons
}

proc template_check::extent_failures {items what bottom top} {
    set failures {}
    foreach item $items {
        lassign $item type rect
        lassign $rect x1 y1 x2 y2
        if {$y1 < $bottom} {
            lappend failures "$what ($type) at [rect_text $rect] reaches below [um $bottom]"
        }
        if {$y2 > $top} {
            lappend failures "$what ($type) at [rect_text $rect] reaches above [um $top]"
        }
    }
    return $failures
}

proc template_check::devices {mag gds} {
    variable nmos_types
    variable pmos_types
    variable poly_types
    variable activ
    variable gatpoly
    set failures {}

    set nmos [mag_rects_nm $mag $nmos_types]
    set pmos [mag_rects_nm $mag $pmos_types]
    set poly [mag_rects_nm $mag $poly_types]
    lappend failures {*}[extent_failures $nmos "NMOS diffusion" \
        [constant ndiff_bottom] [constant ndiff_top]]
    lappend failures {*}[extent_failures $pmos "PMOS diffusion" \
        [constant pdiff_bottom] [constant pdiff_top]]
    lappend failures {*}[extent_failures $poly "poly" \
        [constant poly_bottom] [constant poly_top]]

    set width [cell_width $mag]
    foreach item [concat $nmos $pmos $poly] {
        lassign $item type rect
        lassign $rect x1 y1 x2 y2
        if {$x1 < 0 || $x2 > $width} {
            lappend failures "$type at [rect_text $rect] leaves the cell, x 0..[um $width]"
        }
    }

    # the same limits in the GDS
    set bottom [expr {min([constant ptap_bottom], [constant ndiff_bottom])}]
    set limits [list $activ Activ $bottom [constant pdiff_top] \
        $gatpoly GatPoly [constant poly_bottom] [constant poly_top]]
    foreach {layer name low high} $limits {
        foreach polygon [gds_polygons_nm $gds $layer] {
            set box [bbox $polygon]
            lassign $box x1 y1 x2 y2
            if {$y1 < $low} {
                lappend failures "$name ($layer) at [rect_text $box] reaches below [um $low]"
            }
            if {$y2 > $high} {
                lappend failures "$name ($layer) at [rect_text $box] reaches above [um $high]"
            }
        }
    }
    return $failures
}

proc template_check::taps {mag} {
    variable ntap_types
    variable ptap_types
    set failures {}
    lappend failures {*}[extent_failures [mag_rects_nm $mag $ntap_types] "n-tap" \
        [constant ntap_bottom] [constant ntap_top]]
    lappend failures {*}[extent_failures [mag_rects_nm $mag $ptap_types] "p-tap" \
        [constant ptap_bottom] [constant ptap_top]]
    return $failures
}

# Ports that carry a signal: every port that is not a supply
proc template_check::signal_ports {mag} {
    set ports [dict create]
    foreach label [dict get $mag labels] {
        if {[dict get $label port] eq ""} {
            continue
        }
        if {[dict get $label use] in {power ground}} {
            continue
        }
        dict lappend ports [dict get $label text] $label
    }
    return $ports
}

proc template_check::labels {mag} {
    set failures {}
    dict for {name port_labels} [signal_ports $mag] {
        set count [llength $port_labels]
        if {$count != 1} {
            lappend failures "signal port $name has $count labels, expected one"
        }
        foreach label $port_labels {
            if {[dict get $label layer] ne "metal1"} {
                lappend failures "signal port $name is labelled on [dict get $label layer], not metal1"
            }
        }
    }
    return $failures
}

# Metal1 connected to the rail bands, bands included
proc template_check::rail_metal {mag metal} {
    set width [cell_width $mag]
    set height [constant row_height]
    set half [expr {[constant rail_width] / 2.0}]
    set bands [list [list 0 [expr {-$half}] $width $half] \
        [list 0 [expr {$height - $half}] $width [expr {$height + $half}]]]
    set rails $bands
    foreach rect $metal {
        foreach band $bands {
            if {[connected $band $rect]} {
                lappend seeds $rect
                break
            }
        }
    }
    if {[info exists seeds]} {
        lappend rails {*}[connected_rects $seeds $metal]
    }
    return $rails
}

# Legal Via1 landings of every signal pin: pin name to a list of {x y width height} in microns
proc template_check::pin_landings {mag} {
    variable metal1_types
    set metal {}
    foreach item [mag_rects_nm $mag $metal1_types] {
        lappend metal [lindex $item 1]
    }
    set rail_polygons {}
    foreach rect [rail_metal $mag $metal] {
        lappend rail_polygons [rect_polygon $rect]
    }

    set width [cell_width $mag]
    set space [constant metal1_space]
    set long [constant landing_width]
    set short [constant landing_height]
    set columns {}
    for {set k 0} {[nm [template::column_x $k]] < $width} {incr k} {
        lappend columns [nm [template::column_x $k]]
    }

    set result [dict create]
    dict for {name port_labels} [signal_ports $mag] {
        set seeds {}
        foreach label $port_labels {
            if {[dict get $label layer] eq "metal1"} {
                lappend seeds [polygon_nm [dict get $label rect]]
            }
        }
        set pin_polygons {}
        foreach rect [connected_rects $seeds $metal] {
            lappend pin_polygons [rect_polygon $rect]
        }

        set landings {}
        for {set j $template::pin_track_first} {$j <= $template::pin_track_last} {incr j} {
            set y [nm [template::track_y $j]]
            foreach x $columns {
                foreach {across along} [list $long $short $short $long] {
                    set box [list [expr {$x - $across / 2.0}] [expr {$y - $along / 2.0}] \
                        [expr {$x + $across / 2.0}] [expr {$y + $along / 2.0}]]
                    if {[llength $pin_polygons] == 0
                            || [llength [uncovered $pin_polygons $box]] > 0} {
                        continue
                    }
                    if {[llength [covered $rail_polygons [grow $box $space]]] > 0} {
                        continue
                    }
                    lappend landings [list [um $x] [um $y] [um $across] [um $along]]
                }
            }
        }
        dict set result $name $landings
    }
    return $result
}

proc template_check::pins {mag} {
    set failures {}
    set ports [signal_ports $mag]
    dict for {name landings} [pin_landings $mag] {
        set on_metal1 0
        foreach label [dict get $ports $name] {
            if {[dict get $label layer] eq "metal1"} {
                set on_metal1 1
            }
        }
        if {!$on_metal1} {
            lappend failures "pin $name has no label on metal1, so it has no pin shape"
            continue
        }

        # a flat and an upright landing on one crossing are one via position
        set crossings {}
        foreach landing $landings {
            lappend crossings [lrange $landing 0 1]
        }
        set count [llength [lsort -unique $crossings]]
        if {$count == 0} {
            lappend failures "pin $name has no legal Via1 landing"
        } elseif {$count < $template::pin_landings_least} {
            lappend failures "pin $name has legal Via1 landings on $count track crossing, fewer than $template::pin_landings_least"
        }
    }
    return $failures
}

proc template_check::sides {mag gds} {
    variable nmos_types
    variable pmos_types
    variable ntap_types
    variable ptap_types
    variable activ
    set space [constant diffusion_side_space]
    set left $space
    set right [expr {[cell_width $mag] - $space}]
    set failures {}

    set diffusion [mag_rects_nm $mag [concat $nmos_types $pmos_types $ntap_types $ptap_types]]
    foreach item $diffusion {
        lassign $item type rect
        lassign $rect x1 y1 x2 y2
        if {$x1 < $left} {
            lappend failures "$type at [rect_text $rect] lies within [um $space] of the left side"
        }
        if {$x2 > $right} {
            lappend failures "$type at [rect_text $rect] lies within [um $space] of the right side"
        }
    }

    # the same limits in the GDS
    set polygons [gds_polygons_nm $gds $activ]
    if {[llength $diffusion] > 0 && [llength $polygons] == 0} {
        lappend failures "the layout holds diffusion, but the GDS holds no Activ ($activ)"
    }
    foreach polygon $polygons {
        set box [bbox $polygon]
        lassign $box x1 y1 x2 y2
        if {$x1 < $left} {
            lappend failures "Activ ($activ) at [rect_text $box] lies within [um $space] of the left side"
        }
        if {$x2 > $right} {
            lappend failures "Activ ($activ) at [rect_text $box] lies within [um $space] of the right side"
        }
    }
    return $failures
}

# A row of two cuts that fits in the terminal, across or along, as {x1 y1 x2 y2} of the
# two cuts, or empty. Distances are grown square, which is the kit's Euclidean measure
# wherever a cut faces an edge. Near a corner it can only miss a legal second cut, never
# ask for an illegal one.
proc template_check::two_cut_row {terminal poly} {
    set enclosure [constant cut_enclosure]
    set gate_space [constant cut_gate_space]
    set long [expr {[constant two_cut_length] - 2 * $enclosure}]
    set short [constant cut_size]

    # where a cut may lie: inside the enclosure and clear of poly
    set window [union_bbox $terminal]
    set polygons {}
    foreach rect $terminal {
        lappend polygons [rect_polygon $rect]
    }
    set blocked {}
    foreach rect [uncovered $polygons [grow $window $enclosure]] {
        lappend blocked [rect_polygon [grow $rect $enclosure]]
    }
    foreach rect $poly {
        set zone [grow $rect $gate_space]
        if {[overlaps $zone $window]} {
            lappend blocked [rect_polygon $zone]
        }
    }
    lassign [grid_cells $blocked $window] taken open

    set free [dict create]
    lassign $window left bottom right top
    set xs [list $right]
    set ys [list $top]
    foreach cell [concat $taken $open] {
        lappend xs [lindex $cell 0]
        lappend ys [lindex $cell 1]
    }
    foreach cell $open {
        dict set free [lrange $cell 0 1] 1
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]

    # a row that fits can slide left and down onto cell corners
    foreach {across along} [list $long $short $short $long] {
        foreach x [lrange $xs 0 end-1] {
            if {$x + $across > $right} {
                break
            }
            foreach y [lrange $ys 0 end-1] {
                if {$y + $along > $top} {
                    break
                }
                set fits 1
                foreach cell_x $xs {
                    if {$cell_x < $x} {
                        continue
                    }
                    if {$cell_x >= $x + $across} {
                        break
                    }
                    foreach cell_y $ys {
                        if {$cell_y < $y} {
                            continue
                        }
                        if {$cell_y >= $y + $along} {
                            break
                        }
                        if {![dict exists $free [list $cell_x $cell_y]]} {
                            set fits 0
                            break
                        }
                    }
                    if {!$fits} {
                        break
                    }
                }
                if {$fits} {
                    return [list $x $y [expr {$x + $across}] [expr {$y + $along}]]
                }
            }
        }
    }
    return {}
}

# A terminal is a connected piece of source, drain or tap diffusion, contacts included and
# gates left out, that holds a contact. It holds two Cont cuts wherever a row of two fits
# (two_cut_row), and one otherwise. Cuts are counted in the GDS as Magic writes them, so a
# contact smaller than a cut counts as none. A node between series gates with no contact
# is not a terminal and needs none.
proc template_check::contacts {mag gds} {
    variable nmos_types
    variable pmos_types
    variable ntap_types
    variable ptap_types
    variable gate_types
    variable poly_types
    variable diffusion_contact_types
    variable cont
    set failures {}

    set diffusion_types [concat $nmos_types $pmos_types $ntap_types $ptap_types]
    set terminal_types {}
    foreach type $diffusion_types {
        if {$type ni $gate_types} {
            lappend terminal_types $type
        }
    }
    set contact_rects {}
    foreach item [mag_rects_nm $mag $diffusion_contact_types] {
        lappend contact_rects [lindex $item 1]
    }
    set poly {}
    foreach item [mag_rects_nm $mag $poly_types] {
        lappend poly [lindex $item 1]
    }

    # every piece of diffusion, gates included, is contacted somewhere
    set islands {}
    foreach item [mag_rects_nm $mag $diffusion_types] {
        lappend islands [lindex $item 1]
    }
    foreach island [rect_groups $islands] {
        if {[overlap_count $island $contact_rects] == 0} {
            lappend failures "diffusion at [rect_text [union_bbox $island]] holds no contact"
        }
    }

    # cuts as Magic writes them
    set size [constant cut_size]
    set cuts {}
    foreach polygon [gds_polygons_nm $gds $cont] {
        set box [bbox $polygon]
        lassign $box x1 y1 x2 y2
        if {[llength $polygon] == 8 && $x2 - $x1 == $size && $y2 - $y1 == $size} {
            lappend cuts $box
        }
    }

    set pieces {}
    foreach item [mag_rects_nm $mag $terminal_types] {
        lappend pieces [lindex $item 1]
    }
    foreach terminal [rect_groups $pieces] {
        if {[overlap_count $terminal $contact_rects] == 0} {
            continue
        }
        set count [overlap_count $terminal $cuts]
        set where [rect_text [union_bbox $terminal]]
        if {$count == 0} {
            lappend failures "terminal at $where has a contact but no Cont ($cont) cut in the GDS"
        } elseif {$count == 1} {
            set row [two_cut_row $terminal $poly]
            if {[llength $row] > 0} {
                lappend failures "terminal at $where holds one Cont cut, but two fit at [rect_text $row]"
            }
        }
    }
    return $failures
}

# Every check on one cell; each failure starts with the name of its check
proc template_check::cell {mag_path gds_path} {
    set mag [magfile::read_mag $mag_path]
    set gds [gdsfile::read_gds $gds_path]

    set failures {}
    foreach message [width $mag] {
        lappend failures "width: $message"
    }
    if {[catch {fixed_bbox $mag}]} {
        return $failures
    }
    foreach {name arguments} [list rails [list $mag $gds] nwell [list $mag $gds] \
            psd [list $mag $gds] devices [list $mag $gds] sides [list $mag $gds] \
            contacts [list $mag $gds] taps [list $mag] pins [list $mag] labels [list $mag]] {
        foreach message [$name {*}$arguments] {
            lappend failures "$name: $message"
        }
    }
    return $failures
}
