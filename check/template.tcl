# Reads a cell's .mag and the GDS that Magic writes from it, and checks both against
# the row template in tech/template.tcl. Each check returns a list of failure messages,
# empty when the cell is clean. All geometry is compared in whole nanometres, so that
# floating-point noise of the micron values never decides a case.

source [file join [file dirname [file normalize [info script]]] .. tech template.tcl]

namespace eval template_check {
    variable tech_types {}

    # Magic types by role, as canonical (first) names of the kit's technology file
    variable nmos_types {nmos ndiff ndiffc}
    variable pmos_types {pmos pdiff pdiffc}
    variable poly_types {poly polycont nmos pmos}
    variable ntap_types {nsubdiff nsubdiffcont ntapdiff ntapdiffcont}
    variable ptap_types {psubdiff psubdiffcont ptapdiff ptapdiffcont}
    variable metal1_types {
        metal1 rmetal1 via1 ndiffc pdiffc polycont
        nsubdiffcont psubdiffcont ntapdiffcont ptapdiffcont
    }

    # port use and class words that Magic 8.3 reads
    variable port_uses {default analog signal digital power ground clock}
    variable port_classes {default input output tristate bidirectional inout feedthrough feedthru}

    # Magic sections that are not layers
    variable special_sections {labels properties end checkpaint error_p error_s error_ps}

    # GDSII records: number, name and data type (0 none, 1 bits, 2 int16, 3 int32, 5 real8, 6 ascii)
    variable gds_records {
        0x00 HEADER 2    0x01 BGNLIB 2    0x02 LIBNAME 6   0x03 UNITS 5
        0x04 ENDLIB 0    0x05 BGNSTR 2    0x06 STRNAME 6   0x07 ENDSTR 0
        0x08 BOUNDARY 0  0x09 PATH 0      0x0a SREF 0      0x0b AREF 0
        0x0c TEXT 0      0x0d LAYER 2     0x0e DATATYPE 2  0x0f WIDTH 3
        0x10 XY 3        0x11 ENDEL 0     0x12 SNAME 6     0x13 COLROW 2
        0x15 NODE 0      0x16 TEXTTYPE 2  0x17 PRESENTATION 1
        0x19 STRING 6    0x1a STRANS 1    0x1b MAG 5       0x1c ANGLE 5
        0x21 PATHTYPE 2  0x26 ELFLAGS 1   0x2b PROPATTR 2  0x2c PROPVALUE 6
        0x2d BOX 0       0x2e BOXTYPE 2   0x2f PLEX 3
    }

    # records that each element may hold
    variable gds_element_records {
        BOUNDARY {LAYER DATATYPE XY ELFLAGS PLEX PROPATTR PROPVALUE}
        BOX {LAYER BOXTYPE XY ELFLAGS PLEX PROPATTR PROPVALUE}
        TEXT {LAYER TEXTTYPE PRESENTATION PATHTYPE WIDTH STRANS MAG ANGLE XY STRING
            ELFLAGS PLEX PROPATTR PROPVALUE}
    }

    # GDS layers, as "layer/datatype"
    variable activ 1/0
    variable gatpoly 5/0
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

# ---------------------------------------------------------------- .mag reader

proc template_check::tech_file {} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk $::env(PDK_ROOT)
    }
    return [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
}

# Maps every type name and alias of the kit's types section to its first name
proc template_check::load_tech_types {} {
    variable tech_types
    if {[dict size $tech_types] > 0} {
        return $tech_types
    }
    set path [tech_file]
    if {![file readable $path]} {
        error "Magic technology file $path is missing (set PDK_ROOT)"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {!$inside} {
            if {$line eq "types"} {
                set inside 1
            }
            continue
        }
        if {$line eq "end"} {
            break
        }
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set names [split [lindex $line 1] ,]
        foreach name $names {
            dict set tech_types $name [lindex $names 0]
        }
    }
    if {[dict size $tech_types] == 0} {
        error "no types section in $path"
    }
    return $tech_types
}

proc template_check::canonical_type {name} {
    set types [load_tech_types]
    if {[dict exists $types $name]} {
        return [dict get $types $name]
    }
    return ""
}

proc template_check::mag_error {path number message} {
    error "$path line $number: $message"
}

proc template_check::mag_rect {path number numbers} {
    set per_um $::template::mag_units_per_um
    set rect {}
    foreach value $numbers {
        lappend rect [expr {$value / double($per_um)}]
    }
    lassign $numbers x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        mag_error $path $number "rect $numbers has no area"
    }
    return $rect
}

proc template_check::read_mag {path} {
    variable special_sections
    if {![file exists $path]} {
        error "layout $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set lines [split $text \n]

    if {[lindex $lines 0] ne "magic"} {
        mag_error $path 1 "not a Magic layout (first line is not \"magic\")"
    }
    if {[lindex $lines 1] ne "tech ihp-sg13g2"} {
        mag_error $path 2 "technology is not ihp-sg13g2 (\"[lindex $lines 1]\")"
    }

    set rects [dict create]
    set labels {}
    set strings [dict create]
    set magscale ""
    set timestamp ""
    set section header
    set ended 0
    set integer {-?[0-9]+}

    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {$ended} {
            mag_error $path $number "text after << end >>"
        }

        # section headers
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$section eq "header" && $magscale eq ""} {
                mag_error $path $number "no magscale line (the cell must be saved at magscale 1 2)"
            }
            if {$name in $special_sections} {
                set section $name
                if {$name eq "end"} {
                    set ended 1
                }
                continue
            }
            set type [canonical_type $name]
            if {$type eq ""} {
                mag_error $path $number "unknown section \"$name\""
            }
            set section $type
            continue
        }

        switch -- $section {
            header {
                if {[regexp {^magscale (\S+) (\S+)$} $line -> numerator denominator]} {
                    if {$magscale ne ""} {
                        mag_error $path $number "second magscale line"
                    }
                    if {$numerator ne "1" || $denominator ne "2"} {
                        mag_error $path $number "magscale $numerator $denominator, expected 1 2"
                    }
                    set magscale "$numerator $denominator"
                } elseif {[regexp {^timestamp ([0-9]+)$} $line -> value]} {
                    set timestamp $value
                } elseif {[regexp {^use } $line]} {
                    mag_error $path $number "subcell use; cells must be flat"
                } else {
                    mag_error $path $number "cannot parse header line \"$line\""
                }
            }
            labels {
                set label [read_label_line $path $number $line $labels]
                if {[string match "port *" $line]} {
                    lset labels end $label
                } else {
                    lappend labels $label
                }
            }
            properties {
                if {[regexp {^string (\S+)(?: (.*))?$} $line -> name value]} {
                    if {[dict exists $strings $name]} {
                        mag_error $path $number "second $name property"
                    }
                    dict set strings $name $value
                } else {
                    mag_error $path $number "cannot parse property line \"$line\""
                }
            }
            default {
                set pattern "^rect ($integer) ($integer) ($integer) ($integer)\$"
                if {![regexp $pattern $line -> x1 y1 x2 y2]} {
                    mag_error $path $number "cannot parse \"$line\" in section $section"
                }
                dict lappend rects $section [mag_rect $path $number [list $x1 $y1 $x2 $y2]]
            }
        }
    }
    if {!$ended} {
        error "$path: no << end >> line (file cut short?)"
    }
    if {$magscale eq ""} {
        error "$path: no magscale line"
    }

    return [dict create path $path magscale $magscale timestamp $timestamp \
        rects $rects labels $labels strings $strings]
}

# A flabel or rlabel line gives a new label; a port line completes the label before it
proc template_check::read_label_line {path number line labels} {
    variable port_uses
    variable port_classes
    set integer {-?[0-9]+}
    set box "($integer) ($integer) ($integer) ($integer)"

    if {[regexp {^port ([0-9]+) ([nsew]+)(?: (\S+))?(?: (\S+))?$} $line -> port direction use class]} {
        if {[llength $labels] == 0} {
            mag_error $path $number "port line without a label before it"
        }
        set label [lindex $labels end]
        if {[dict get $label port] ne ""} {
            mag_error $path $number "second port line for label \"[dict get $label text]\""
        }
        if {$use eq ""} {
            set use default
        }
        if {$class eq ""} {
            set class default
        }
        if {$use ni $port_uses} {
            mag_error $path $number "unknown port use \"$use\""
        }
        if {$class ni $port_classes} {
            mag_error $path $number "unknown port class \"$class\""
        }
        dict set label port $port
        dict set label direction $direction
        dict set label use $use
        dict set label class $class
        return $label
    }

    set flabel "^flabel (\\S+)(?: s)? $box (\[0-9\]+) \\S+ $integer $integer $integer $integer (.+)\$"
    set rlabel "^rlabel (\\S+)(?: s)? $box (\[0-9\]+) (.+)\$"
    if {![regexp $flabel $line -> layer x1 y1 x2 y2 position text]
            && ![regexp $rlabel $line -> layer x1 y1 x2 y2 position text]} {
        mag_error $path $number "cannot parse label line \"$line\""
    }
    if {$layer ne "space"} {
        set type [canonical_type $layer]
        if {$type eq ""} {
            mag_error $path $number "label on unknown layer \"$layer\""
        }
        set layer $type
    }
    if {$x1 > $x2 || $y1 > $y2} {
        mag_error $path $number "label rect $x1 $y1 $x2 $y2 is inverted"
    }
    set per_um [expr {double($::template::mag_units_per_um)}]
    set rect [list [expr {$x1 / $per_um}] [expr {$y1 / $per_um}] \
        [expr {$x2 / $per_um}] [expr {$y2 / $per_um}]]
    return [dict create text $text layer $layer rect $rect \
        port "" direction "" use "" class ""]
}

# ---------------------------------------------------------------- GDS reader

proc template_check::gds_real8 {bytes} {
    binary scan $bytes cu8 octets
    set first [lindex $octets 0]
    set mantissa 0
    foreach octet [lrange $octets 1 end] {
        set mantissa [expr {$mantissa * 256 + $octet}]
    }
    set value [expr {$mantissa / 72057594037927936.0 * pow(16.0, ($first & 0x7f) - 64)}]
    if {$first & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}

proc template_check::gds_decode {path offset name datatype body} {
    set size [string length $body]
    switch -- $datatype {
        0 {
            if {$size != 0} {
                error "$path: $name record at byte $offset carries $size bytes, expected none"
            }
            return {}
        }
        1 {
            if {$size != 2} {
                error "$path: $name record at byte $offset has $size bytes, expected 2"
            }
            binary scan $body Su value
            return $value
        }
        2 {
            if {$size % 2} {
                error "$path: $name record at byte $offset has an odd size"
            }
            binary scan $body S* values
            return $values
        }
        3 {
            if {$size % 4} {
                error "$path: $name record at byte $offset is not whole 4-byte integers"
            }
            binary scan $body I* values
            return $values
        }
        5 {
            if {$size % 8} {
                error "$path: $name record at byte $offset is not whole 8-byte reals"
            }
            set values {}
            for {set i 0} {$i < $size} {incr i 8} {
                lappend values [gds_real8 [string range $body $i [expr {$i + 7}]]]
            }
            return $values
        }
        6 {
            return [string trimright $body \0]
        }
    }
}

# Returns library, structure, user_unit, meters_per_unit, and layers: "layer/datatype"
# to a list of polygons, each a flat x y list in microns without the closing point.
proc template_check::read_gds {path} {
    variable gds_records
    variable gds_element_records
    if {![file exists $path]} {
        error "GDS $path is missing"
    }
    set in [open $path rb]
    set data [read $in]
    close $in
    set size [string length $data]
    if {$size == 0} {
        error "$path: empty GDS file"
    }

    set known [dict create]
    foreach {number name datatype} $gds_records {
        dict set known [expr {$number}] [list $name $datatype]
    }

    set library ""
    set structures {}
    set units {}
    set polygons [dict create]
    set expected HEADER
    set structure ""
    set element ""
    set ended 0
    set offset 0

    while {$offset < $size} {
        if {$size - $offset < 4} {
            error "$path: truncated, [expr {$size - $offset}] stray bytes at byte $offset"
        }
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $length % 2} {
            error "$path: bad record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            error "$path: truncated, record at byte $offset needs $length bytes, [expr {$size - $offset}] left"
        }
        if {![dict exists $known $type]} {
            error [format "%s: unknown record type 0x%02x at byte %d" $path $type $offset]
        }
        lassign [dict get $known $type] name wanted
        if {$datatype != $wanted} {
            error "$path: $name record at byte $offset has data type $datatype, expected $wanted"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        set value [gds_decode $path $offset $name $datatype $body]

        if {$name in {PATH SREF AREF NODE}} {
            error "$path: $name element at byte $offset; a cell GDS must hold flat boundaries only"
        }

        # library head and structure names come only in their place
        if {$expected ne "" && $name ne $expected} {
            error "$path: $name record at byte $offset, expected $expected"
        }
        if {$expected eq "" && $name in {HEADER BGNLIB LIBNAME UNITS STRNAME}} {
            error "$path: $name record out of place at byte $offset"
        }
        set expected ""
        foreach {record count} {HEADER 1 BGNLIB 12 UNITS 2 BGNSTR 12 LAYER 1 DATATYPE 1 BOXTYPE 1 TEXTTYPE 1} {
            if {$name eq $record && [llength $value] != $count} {
                error "$path: $name record at byte $offset holds [llength $value] values, expected $count"
            }
        }

        switch -- $name {
            HEADER {
                set expected BGNLIB
            }
            BGNLIB {
                set expected LIBNAME
            }
            LIBNAME {
                set library $value
                set expected UNITS
            }
            UNITS {
                set units $value
            }
            BGNSTR {
                if {$structure ne ""} {
                    error "$path: BGNSTR inside structure \"$structure\" at byte $offset"
                }
                set expected STRNAME
            }
            STRNAME {
                if {$value eq ""} {
                    error "$path: empty structure name at byte $offset"
                }
                set structure $value
                lappend structures $value
            }
            ENDSTR {
                if {$structure eq "" || $element ne ""} {
                    error "$path: ENDSTR out of place at byte $offset"
                }
                set structure ""
            }
            BOUNDARY - BOX - TEXT {
                if {$structure eq "" || $element ne ""} {
                    error "$path: $name out of place at byte $offset"
                }
                set element [dict create kind $name]
            }
            ENDEL {
                if {$element eq ""} {
                    error "$path: ENDEL outside an element at byte $offset"
                }
                gds_element $path $offset $element [lindex $units 1] polygons
                set element ""
            }
            ENDLIB {
                if {$structure ne ""} {
                    error "$path: ENDLIB inside structure \"$structure\" at byte $offset"
                }
                set ended 1
            }
            default {
                if {$element eq ""} {
                    error "$path: $name record outside an element at byte $offset"
                }
                set kind [dict get $element kind]
                if {$name ni [dict get $gds_element_records $kind]} {
                    error "$path: $name record in a $kind element at byte $offset"
                }
                if {$name ni {PROPATTR PROPVALUE} && [dict exists $element $name]} {
                    error "$path: second $name record in one element at byte $offset"
                }
                dict set element $name $value
            }
        }
        incr offset $length
        if {$ended} {
            break
        }
    }

    if {!$ended} {
        error "$path: truncated, no ENDLIB record"
    }
    if {[string trim [string range $data $offset end] \0] ne ""} {
        error "$path: data after ENDLIB at byte $offset"
    }
    if {[llength $structures] != 1} {
        error "$path: holds [llength $structures] structures, a cell GDS holds one"
    }
    return [dict create library $library structure [lindex $structures 0] \
        user_unit [lindex $units 0] meters_per_unit [lindex $units 1] layers $polygons]
}

proc template_check::gds_element {path offset element meters_per_unit polygons_name} {
    upvar 1 $polygons_name polygons
    set kind [dict get $element kind]
    if {$kind eq "TEXT"} {
        return
    }
    set datatype_record [expr {$kind eq "BOX" ? "BOXTYPE" : "DATATYPE"}]
    foreach record [list LAYER $datatype_record XY] {
        if {![dict exists $element $record]} {
            error "$path: $kind element ending at byte $offset has no $record record"
        }
    }

    set xy [dict get $element XY]
    set count [expr {[llength $xy] / 2}]
    if {$count < 4 || ($kind eq "BOX" && $count != 5)} {
        error "$path: $kind element ending at byte $offset has $count points"
    }
    if {[lrange $xy 0 1] ne [lrange $xy end-1 end]} {
        error "$path: $kind element ending at byte $offset is not closed"
    }

    set scale [expr {$meters_per_unit * 1e6}]
    set polygon {}
    foreach value [lrange $xy 0 end-2] {
        lappend polygon [expr {$value * $scale}]
    }
    set key [dict get $element LAYER]/[dict get $element $datatype_record]
    dict lappend polygons $key $polygon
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
    return $failures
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
        } elseif {[llength $landings] == 0} {
            lappend failures "pin $name has no legal Via1 landing"
        }
    }
    return $failures
}

# Every check on one cell; each failure starts with the name of its check
proc template_check::cell {mag_path gds_path} {
    set mag [read_mag $mag_path]
    set gds [read_gds $gds_path]

    set failures {}
    foreach message [width $mag] {
        lappend failures "width: $message"
    }
    if {[catch {fixed_bbox $mag}]} {
        return $failures
    }
    foreach {name arguments} [list rails [list $mag $gds] nwell [list $mag $gds] \
            psd [list $mag $gds] devices [list $mag $gds] taps [list $mag] \
            pins [list $mag] labels [list $mag]] {
        foreach message [$name {*}$arguments] {
            lappend failures "$name: $message"
        }
    }
    return $failures
}
