# Reads a Magic .mag file of the kit's technology into a dict of rects in microns, labels and
# string properties. Anything the reader does not know is an error, never skipped.

source [file join [file dirname [file normalize [info script]]] .. tech template.tcl]

namespace eval magfile {
    variable tech_types {}

    # port use and class words that Magic 8.3 reads
    variable port_uses {default analog signal digital power ground clock}
    variable port_classes {default input output tristate bidirectional inout feedthrough feedthru}

    # Magic sections that are not layers
    variable special_sections {labels properties end checkpaint error_p error_s error_ps}
}

proc magfile::tech_file {} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk $::env(PDK_ROOT)
    }
    return [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
}

# Maps every type name and alias of the kit's types section to its first name
proc magfile::load_tech_types {} {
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

proc magfile::canonical_type {name} {
    set types [load_tech_types]
    if {[dict exists $types $name]} {
        return [dict get $types $name]
    }
    return ""
}

proc magfile::mag_error {path number message} {
    error "$path line $number: $message"
}

proc magfile::mag_rect {path number numbers} {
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

proc magfile::read_mag {path} {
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
                    if {[string match MASKHINTS_* $name] && ![regexp "^(\\s*$integer\\s+$integer\\s+$integer\\s+$integer)*\\s*\$" $value]} {
                        mag_error $path $number "$name \"$value\" is not a list of integer rects"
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
proc magfile::read_label_line {path number line labels} {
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
