# Reads a flat GDSII file into polygons per "layer/datatype" and texts, in microns. Records
# that the reader does not expect are errors, so a garbled file never reads as an empty one.

namespace eval gdsfile {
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
}

proc gdsfile::gds_real8 {bytes} {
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

proc gdsfile::gds_decode {path offset name datatype body} {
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

# Returns library, structure, user_unit, meters_per_unit, layers: "layer/datatype" to a
# list of polygons, each a flat x y list in microns without the closing point, and texts:
# a list of {"layer/texttype" string x y}, in microns.
proc gdsfile::read_gds {path} {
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
    set texts {}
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
                gds_element $path $offset $element [lindex $units 1] polygons texts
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
        user_unit [lindex $units 0] meters_per_unit [lindex $units 1] layers $polygons \
        texts $texts]
}

proc gdsfile::gds_element {path offset element meters_per_unit polygons_name texts_name} {
    upvar 1 $polygons_name polygons
    upvar 1 $texts_name texts
    set kind [dict get $element kind]
    set scale [expr {$meters_per_unit * 1e6}]
    if {$kind eq "TEXT"} {
        foreach record {LAYER TEXTTYPE XY STRING} {
            if {![dict exists $element $record]} {
                error "$path: TEXT element ending at byte $offset has no $record record"
            }
        }
        set xy [dict get $element XY]
        if {[llength $xy] != 2} {
            error "$path: TEXT element ending at byte $offset has [expr {[llength $xy] / 2}] points"
        }
        lassign $xy x y
        lappend texts [list [dict get $element LAYER]/[dict get $element TEXTTYPE] \
            [dict get $element STRING] [expr {$x * $scale}] [expr {$y * $scale}]]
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

    set polygon {}
    foreach value [lrange $xy 0 end-2] {
        lappend polygon [expr {$value * $scale}]
    }
    set key [dict get $element LAYER]/[dict get $element $datatype_record]
    dict lappend polygons $key $polygon
}
