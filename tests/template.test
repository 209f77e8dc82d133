package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check template.tcl]
set cases [file join $root tests cases]
set run_folder [file join $root build tests template]

# Magic grid step and cell size in microns, from the template
set step [expr {1.0 / $template::mag_units_per_um}]
set cell_width [expr {3 * $template::site_width}]
set row_height $template::row_height

# Every valid case and the checks it must fail; an empty list means it must pass.
# Cases named dev_* belong to the device check. buf_x2_nwell_left_35nm is a layout mutant
# whose NWell grew 35 nm past the left side, which no other check of make test caught; the
# drawn cells stand for the NWell and pSD exactly at each side.
set expected {
    inv_x1_width_past_wide              width
    inv_x1_width_past_narrow            width
    inv_x1_height_past_tall             width
    inv_x1_height_past_short            width

    inv_x1_vss_wide_outer               rails
    inv_x1_vss_wide_inner               rails
    inv_x1_vss_narrow_outer             rails
    inv_x1_vss_narrow_inner             rails
    inv_x1_vdd_wide_outer               rails
    inv_x1_vdd_wide_inner               rails
    inv_x1_vdd_narrow_outer             rails
    inv_x1_vdd_narrow_inner             rails

    inv_x1_nwell_bottom_high            nwell
    inv_x1_nwell_bottom_low             nwell
    inv_x1_nwell_top_short              nwell
    inv_x1_nwell_right_short            nwell
    inv_x1_nwell_left_past              nwell
    inv_x1_nwell_right_past             nwell
    buf_x2_nwell_left_35nm              nwell

    inv_x1_psd_bottom_short             psd
    inv_x1_psd_top_short                psd
    inv_x1_psd_top_past                 psd
    inv_x1_psd_right_short              psd
    inv_x1_psd_left_past                psd
    inv_x1_psd_right_past               psd
    inv_x1_psd_hint_empty               psd
    tap_psd_left_close                  psd
    tap_psd_right_close                 psd
    tap_psd_top_close                   psd
    tap_psd_left_short                  psd
    tap_psd_right_close_split_first     psd
    tap_psd_right_close_split_last      psd
    tap_psd_top_close_split_first       psd
    tap_psd_top_close_split_last        psd
    tap_ntap_split_right_first          {}
    tap_ntap_split_right_last           {}
    tap_ntap_split_top_first            {}
    tap_ntap_split_top_last             {}

    inv_x1_ndiff_top_past_first         devices
    inv_x1_ndiff_top_past_last          devices
    inv_x1_ndiff_top_at                 {}
    inv_x1_ndiff_bottom_past_first      devices
    inv_x1_ndiff_bottom_past_last       devices
    inv_x1_pdiff_top_past_first         devices
    inv_x1_pdiff_top_past_last          devices
    inv_x1_pdiff_top_at                 {}
    inv_x1_pdiff_bottom_past_first      devices
    inv_x1_pdiff_bottom_past_last       devices
    inv_x1_poly_top_past_first          devices
    inv_x1_poly_top_past_last           devices
    inv_x1_poly_top_at                  {}
    inv_x1_poly_bottom_past_first       devices
    inv_x1_poly_bottom_past_last        devices
    inv_x1_device_left_past_first       {devices sides}
    inv_x1_device_left_past_last        {devices sides}
    inv_x1_device_left_at               sides
    inv_x1_device_right_past_first      devices
    inv_x1_device_right_past_last       devices
    inv_x1_device_right_at              {}

    tap_ntap_top_past_first             {psd taps}
    tap_ntap_top_past_last              {psd taps}
    tap_ntap_bottom_past_first          taps
    tap_ntap_bottom_past_last           taps
    tap_ptap_top_past_first             taps
    tap_ptap_top_past_last              taps
    tap_ptap_top_at                     {}
    tap_ptap_bottom_past_first          {devices taps}
    tap_ptap_bottom_past_last           {devices taps}

    inv_x1_pin_narrow_past              pins
    inv_x1_pin_narrow_at                {}
    inv_x1_pin_vss_close_past           pins
    inv_x1_pin_vss_close_at             {}
    inv_x1_pin_vdd_close_past           pins
    inv_x1_pin_vdd_close_at             {}
    inv_x1_pin_chain_forward            {}
    inv_x1_pin_chain_reverse            {}
    inv_x1_saved_by_magic               {}
    inv_x1_pin_one_landing_first        pins
    inv_x1_pin_one_landing_last         pins
    inv_x1_pin_one_crossing             pins
    inv_x1_pin_two_landings             {}

    inv_x1_diffusion_left_past_first    sides
    inv_x1_diffusion_left_past_last     sides
    inv_x1_diffusion_left_at            {}
    inv_x1_diffusion_right_past_first   sides
    inv_x1_diffusion_right_past_last    sides
    inv_x1_diffusion_right_at           {}
    tap_ptap_right_past                 sides
    tap_ptap_right_at                   {}

    inv_x1_cut_short_first              contacts
    inv_x1_cut_short_last               contacts
    inv_x1_cut_small                    contacts
    inv_x1_cuts_one_at                  contacts
    inv_x1_cuts_two_at                  {}
    inv_x1_cuts_one_under               {}
    inv_x1_ndiff_no_contact             contacts
    tap_ptap_cut_short                  contacts
    dom_and2_x1_cut_small_only          contacts
    dom_and2_x1_step_one_cut            contacts
    dom_and2_x1_step_two_cuts           {}

    inv_x1_label_twice                  labels
    inv_x1_label_on_poly                {labels pins}
}

proc valid_cases {} {
    set names {}
    foreach path [glob -nocomplain -directory $::cases *.mag] {
        set name [file rootname [file tail $path]]
        if {![string match bad_* $name] && ![string match dev_* $name]} {
            lappend names $name
        }
    }
    return [lsort $names]
}

proc failed_checks {failures} {
    set names {}
    foreach message $failures {
        lappend names [lindex [split $message :] 0]
    }
    return [lsort -unique $names]
}

proc landing_counts {mag_path} {
    set result {}
    dict for {pin landings} [template_check::pin_landings [magfile::read_mag $mag_path]] {
        lappend result $pin [llength $landings]
    }
    return $result
}

# One Magic session writes the GDS of every valid case into the run folder
proc write_case_gds {} {
    file delete -force $::run_folder
    file mkdir $::run_folder
    set layouts {}
    foreach name [valid_cases] {
        lappend layouts [file join $::cases $name.mag]
    }
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk $::env(PDK_ROOT)
    }
    set rc_file [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $::root tests write_gds.tcl]
    set log [file join $::run_folder magic.log]
    set ::env(LAYOUTS) $layouts
    set ::env(GDS_DIR) $::run_folder
    if {[catch {exec magic -dnull -noconsole -rcfile $rc_file $script < /dev/null >& $log}]} {
        error "Magic failed, see $log"
    }
    set missing {}
    foreach name [valid_cases] {
        if {![file exists [file join $::run_folder $name.gds]]} {
            lappend missing $name.gds
        }
    }
    return $missing
}

proc case_gds {name} {
    set path [file join $::run_folder $name.gds]
    if {![file exists $path]} {
        error "$path is missing"
    }
    return $path
}

# Minimal GDSII writer for hand-made files
proc gds_real8 {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set sign 0
    if {$value < 0} {
        set sign 0x80
        set value [expr {-$value}]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0 ** 56))}]
    return [binary format c [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 end]
}

proc gds_record {name {values {}}} {
    foreach {number record datatype} $gdsfile::gds_records {
        if {$record eq $name} {
            break
        }
    }
    switch -- $datatype {
        0 { set body "" }
        1 { set body [binary format S $values] }
        2 { set body [binary format S* $values] }
        3 { set body [binary format I* $values] }
        5 {
            set body ""
            foreach value $values {
                append body [gds_real8 $value]
            }
        }
        6 {
            set body $values
            if {[string length $body] % 2} {
                append body \0
            }
        }
    }
    return [binary format Scc [expr {4 + [string length $body]}] $number $datatype]$body
}

proc gds_file {name elements {structures 1}} {
    set data [gds_record HEADER 600][gds_record BGNLIB [lrepeat 12 0]]
    append data [gds_record LIBNAME test] [gds_record UNITS {0.001 1e-9}]
    for {set i 0} {$i < $structures} {incr i} {
        append data [gds_record BGNSTR [lrepeat 12 0]] [gds_record STRNAME cell$i]
        foreach element $elements {
            foreach {record values} $element {
                append data [gds_record $record $values]
            }
        }
        append data [gds_record ENDSTR]
    }
    append data [gds_record ENDLIB]
    return [write_binary $name $data]
}

proc write_binary {name data} {
    file mkdir $::run_folder
    set path [file join $::run_folder $name]
    set out [open $path wb]
    puts -nonewline $out $data
    close $out
    return $path
}

proc read_binary {path} {
    set in [open $path rb]
    set data [read $in]
    close $in
    return $data
}

set boundary {BOUNDARY {} LAYER 8 DATATYPE 0 XY {0 0 1000 0 1000 2000 0 2000 0 0} ENDEL {}}
set box {BOX {} LAYER 14 BOXTYPE 0 XY {0 0 500 0 500 500 0 500 0 0} ENDEL {}}
set text {TEXT {} LAYER 8 TEXTTYPE 25 XY {500 500} STRING A ENDEL {}}

# In-memory cell for the GDS checks: FIXED_BBOX only, no .mag geometry
proc memory_mag {} {
    set units $template::mag_units_per_um
    set bbox [list 0 0 [expr {round($::cell_width * $units)}] [expr {round($::row_height * $units)}]]
    return [dict create path memory magscale {1 2} timestamp 0 rects {} labels {} \
        strings [dict create FIXED_BBOX $bbox]]
}

proc rect_um {x1 y1 x2 y2} {
    return [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
}

proc memory_gds {layer polygons} {
    return [dict create library memory structure memory user_unit 0.001 \
        meters_per_unit 1e-9 layers [dict create $layer $polygons]]
}

# ---------------------------------------------------------------- Magic

test magic-writes-case-gds {one Magic session writes the GDS of every valid case} -body {
    write_case_gds
} -result {}

test cases-all-expected {every valid case in tests/cases has an expected result} -body {
    set unlisted {}
    foreach name [valid_cases] {
        if {![dict exists $expected $name]} {
            lappend unlisted $name
        }
    }
    set absent {}
    foreach name [dict keys $expected] {
        if {![file exists [file join $cases $name.mag]]} {
            lappend absent $name
        }
    }
    list $unlisted $absent
} -result {{} {}}

# ---------------------------------------------------------------- drawn cells

set drawn [lsort [glob -nocomplain -directory [file join $root cells] *.mag]]

test cells-exist {the cells folder holds at least one layout} -body {
    expr {[llength $drawn] > 0}
} -result 1

foreach path $drawn {
    set name [file rootname [file tail $path]]
    test cell-$name "drawn cell $name passes every check on its .mag and GDS" -body {
        set gds [file join $root build gds $name.gds]
        if {![file exists $gds]} {
            error "$gds is missing; run make views first"
        }
        template_check::cell $path $gds
    } -result {}
}

# Counted by hand from cells/inv_x1.mag: each pin is one rect exactly as wide as an upright landing (0.21 um), so no flat landing fits. A spans y 1.115..1.825 on column 1.20, which holds the upright landings of tracks 3 and 4 exactly. Y spans y 0.34..3.02 on column 0.24, which holds tracks 2 to 6; track 1 would reach down to 0.275 and track 7 up to 3.085.
test landings-inv_x1-by-hand {legal landings of inv_x1 pins A and Y} -body {
    landing_counts [file join $root cells inv_x1.mag]
} -result {A 2 Y 5}

# ---------------------------------------------------------------- cases past and at each limit

foreach {name checks} $expected {
    test case-$name "case $name fails exactly: $checks" -body {
        failed_checks [template_check::cell [file join $cases $name.mag] [case_gds $name]]
    } -result [lsort $checks]
}

test landings-pin-narrow-at {a pin as narrow as an upright landing takes only upright landings} -body {
    landing_counts [file join $cases inv_x1_pin_narrow_at.mag]
} -result {A 5 Y 12}

test landings-pin-close-at {a landing at the rail spacing limit is kept} -body {
    list [landing_counts [file join $cases inv_x1_pin_vss_close_at.mag]] \
        [landing_counts [file join $cases inv_x1_pin_vdd_close_at.mag]]
} -result {{A 2 Y 12} {A 2 Y 12}}

test landings-pin-close-past {a landing one grid step past the rail spacing limit is dropped} -body {
    list [landing_counts [file join $cases inv_x1_pin_vss_close_past.mag]] \
        [landing_counts [file join $cases inv_x1_pin_vdd_close_past.mag]]
} -result {{A 1 Y 12} {A 1 Y 12}}

test landings-pin-one-crossing {a flat and an upright landing on one crossing count once} -body {
    set path [file join $cases inv_x1_pin_one_crossing.mag]
    list [landing_counts $path] [template_check::pins [magfile::read_mag $path]]
} -result {{A 2 Y 12} {{pin A has legal Via1 landings on 1 track crossing, fewer than 2}}}

test landings-pin-chain {a pin of chained rects is found in both orders} -body {
    list [landing_counts [file join $cases inv_x1_pin_chain_forward.mag]] \
        [landing_counts [file join $cases inv_x1_pin_chain_reverse.mag]]
} -result {{A 12 Y 12} {A 12 Y 12}}

test landings-saved-by-magic {metal1 saved around contacts gives the same landings} -body {
    landing_counts [file join $cases inv_x1_saved_by_magic.mag]
} -result {A 12 Y 12}

test pins-names-pin {a pin with no landing is named} -body {
    template_check::pins [magfile::read_mag [file join $cases inv_x1_pin_narrow_past.mag]]
} -result {{pin A has no legal Via1 landing}}

test contacts-names-terminal {a terminal one cut short is named with the room for a second cut} -body {
    template_check::contacts [magfile::read_mag [file join $cases inv_x1_cut_small.mag]] \
        [gdsfile::read_gds [case_gds inv_x1_cut_small]]
} -result {{terminal at x 0.120..0.460, y 0.270..1.010 holds one Cont cut, but two fit at x 0.190..0.350, y 0.340..0.840}}

test contacts-small-only {a terminal whose only contact is smaller than a cut holds no cut} -body {
    template_check::contacts [magfile::read_mag [file join $cases dom_and2_x1_cut_small_only.mag]] \
        [gdsfile::read_gds [case_gds dom_and2_x1_cut_small_only]]
} -result {{terminal at x 2.355..2.695, y 0.320..0.620 has a contact but no Cont (6/0) cut in the GDS}}

# Two gates 0.72 um apart leave 0.50 um for two cuts between them (Cnt.f each side)
test two-cut-row-between-gates {two cuts fit across a terminal 0.72 um between gates, not 0.715} -body {
    set left {-130 -180 0 480}
    set results {}
    foreach width {720 715} {
        set right [list $width -180 [expr {$width + 130}] 480]
        set terminal [list [list 0 0 $width 300]]
        lappend results [template_check::two_cut_row $terminal [list $left $right]] \
            [template_check::two_cut_row $terminal [list $right $left]]
    }
    set results
} -result {{110 70 610 230} {110 70 610 230} {} {}}

test two-cut-row-step {a stepped terminal takes two cuts along its tall part, and none once that part is too short} -body {
    set gates {{2695 2760 2825 3060} {3235 1940 3365 3060}}
    set stepped {{2825 2760 2895 3060} {2895 1940 3235 3060}}
    set lowered {{2825 2760 2895 3060} {2895 2555 3235 3060}}
    list [template_check::two_cut_row $stepped $gates] [template_check::two_cut_row $lowered $gates]
} -result {{2965 2010 3125 2510} {}}

test mag-reader-fields {the reader gives canonical types, microns, labels and strings} -body {
    set mag [magfile::read_mag [file join $cases inv_x1_saved_by_magic.mag]]
    set label [lindex [dict get $mag labels] 0]
    list [lsort [dict keys [dict get $mag rects]]] \
        [template_check::polygon_nm [lindex [dict get $mag rects polycont] 0]] \
        [dict get $label text] [dict get $label layer] [dict get $label port] \
        [dict get $label use] [dict get $label class] \
        [dict get $mag strings FIXED_BBOX] [dict get $mag strings MASKHINTS_PSD]
} -result {{metal1 ndiff ndiffc nmos nwell pdiff pdiffc pmos poly polycont} {1120 1470 1280 1630} A metal1 1 signal input {0 0 288 672} {0 324 288 672}}

test mag-reader-empty-hint {the empty hint line that Magic 8.3.629 saves reads as an empty string} -body {
    dict get [magfile::read_mag [file join $cases inv_x1_psd_hint_empty.mag]] strings MASKHINTS_PSD
} -result {}

# ---------------------------------------------------------------- GDS checks, worst value first and last

set gds_order_cases [list \
    rails 8/0 [list \
        [rect_um 0 [expr {-$template::rail_width / 2}] $cell_width [expr {$template::rail_width / 2}]] \
        [rect_um 0 [expr {$row_height - $template::rail_width / 2}] $cell_width [expr {$row_height + $template::rail_width / 2}]] \
        [rect_um 0.5 [expr {-$template::rail_width / 2 - $step}] 0.6 1.0] \
    ] \
    nwell 31/0 [list \
        [rect_um 0 $template::nwell_bottom $cell_width $template::nwell_top] \
        [rect_um 0.5 [expr {$template::nwell_bottom - $step}] 0.6 2.0] \
    ] \
    psd 14/0 [list \
        [rect_um 0 $template::psd_bottom $cell_width $template::psd_top] \
        [rect_um 0.5 2.0 0.6 [expr {$template::psd_top + $step}]] \
    ] \
    devices 1/0 [list \
        [rect_um 0.5 $template::ndiff_bottom 0.6 $template::ndiff_top] \
        [rect_um 0.5 $template::pdiff_bottom 0.6 [expr {$template::pdiff_top + $step}]] \
    ] \
    devices 5/0 [list \
        [rect_um 0.5 $template::poly_bottom 0.6 $template::poly_top] \
        [rect_um 0.7 [expr {$template::poly_bottom - $step}] 0.8 1.0] \
    ] \
]

foreach {check layer polygons} $gds_order_cases {
    test gds-order-$check-$layer "$check on $layer finds the offending polygon first and last" -body {
        set mag [memory_mag]
        set last [template_check::$check $mag [memory_gds $layer $polygons]]
        set offender [lindex $polygons end]
        set first_order [linsert [lrange $polygons 0 end-1] 0 $offender]
        set first [template_check::$check $mag [memory_gds $layer $first_order]]
        list [llength $last] [expr {$first eq $last}]
    } -result {1 1}
}

test gds-order-clean {the same polygons without the offender pass} -body {
    set mag [memory_mag]
    set results {}
    foreach {check layer polygons} $gds_order_cases {
        lappend results [template_check::$check $mag [memory_gds $layer [lrange $polygons 0 end-1]]]
    }
    set results
} -result {{} {} {} {} {}}

test gds-sides {Activ past the left or right side fails in the GDS alone, first and last} -body {
    set mag [memory_mag]
    set inside [rect_um 0.105 0.3 [expr {$cell_width - 0.105}] 1.0]
    set results [llength [template_check::sides $mag [memory_gds 1/0 [list $inside]]]]
    foreach offender [list [rect_um 0.1 0.3 0.5 1.0] [rect_um 1.0 0.3 [expr {$cell_width - 0.1}] 1.0]] {
        set last [template_check::sides $mag [memory_gds 1/0 [list $inside $offender]]]
        set first [template_check::sides $mag [memory_gds 1/0 [list $offender $inside]]]
        lappend results [llength $last] [expr {$first eq $last}]
    }
    set results
} -result {0 1 1 1 1}

# ---------------------------------------------------------------- missing and garbled inputs

test sides-gds-without-activ {diffusion in the layout and no Activ in the GDS fails} -body {
    set mag [magfile::read_mag [file join $cases inv_x1_diffusion_left_at.mag]]
    template_check::sides $mag [memory_gds 8/0 [list [rect_um 0 -0.13 $cell_width 0.13]]]
} -result {{the layout holds diffusion, but the GDS holds no Activ (1/0)}}

test contacts-gds-without-cont {contacts in the layout and no Cont in the GDS fail on every terminal} -body {
    set mag [magfile::read_mag [file join $cases inv_x1_diffusion_left_at.mag]]
    set failures [template_check::contacts $mag [memory_gds 1/0 {}]]
    list [llength $failures] [llength [lsearch -all -glob $failures {terminal at * has a contact but no Cont (6/0) cut in the GDS}]]
} -result {4 4}

test kit-cont-rules {the side space and cut constants are the kit's Act.b and Cont rules} -body {
    package require json
    set pdk /opt/pdk
    if {[info exists env(PDK_ROOT)]} {
        set pdk $env(PDK_ROOT)
    }
    set path [file join $pdk ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    set in [open $path]
    set rules [dict get [json::json2dict [read $in]] drc_rules]
    close $in
    set pairs [list diffusion_side_space [expr {[dict get $rules Act_b] / 2}] \
        cut_size [dict get $rules Cnt_a] cut_space [dict get $rules Cnt_b] \
        cut_enclosure [dict get $rules Cnt_c] cut_gate_space [dict get $rules Cnt_f] \
        two_cut_length 0.64]
    set differences {}
    foreach {name value} $pairs {
        if {[template_check::constant $name] != [template_check::nm $value]} {
            lappend differences $name
        }
    }
    set differences
} -result {}

test mag-missing {a missing .mag is an error} -body {
    magfile::read_mag [file join $cases no_such_cell.mag]
} -returnCodes error -match glob -result {*is missing}

foreach path [lsort [glob -directory $cases bad_*.mag]] {
    set name [file rootname [file tail $path]]
    test mag-$name "garbled layout $name is an error" -body {
        magfile::read_mag $path
    } -returnCodes error -match glob -result "$path*"
}

test cell-mag-missing {the whole check stops on a missing .mag} -body {
    template_check::cell [file join $cases no_such_cell.mag] [case_gds inv_x1_ndiff_top_at]
} -returnCodes error -match glob -result {*is missing}

test cell-mag-three-numbers {the whole check stops on a rect with three numbers} -body {
    template_check::cell [file join $cases bad_rect_three_numbers.mag] [case_gds inv_x1_ndiff_top_at]
} -returnCodes error -match glob -result {*cannot parse "rect 24 54 92"*}

test cell-psd-hint-garbled {the whole check stops on a pSD hint that is not whole rects} -body {
    template_check::cell [file join $cases bad_psd_hint_three_numbers.mag] [file join $root build gds inv_x1.gds]
} -returnCodes error -match glob -result {*bad_psd_hint_three_numbers.mag line * MASKHINTS_PSD "0 324 288" is not a list of integer rects}

# The kit's GDS rules grow pSD 0.18 um around p-diffusion, and the template keeps diffusion
# 0.105 um from the side, so the pSD of the GDS reaches past the left side of a drawn cell
test psd-gds-inside-sides {the pSD of each drawn cell's GDS lies inside its left and right sides} -body {
    set misses {}
    foreach path $drawn {
        set name [file rootname [file tail $path]]
        set mag [magfile::read_mag $path]
        set gds [gdsfile::read_gds [file join $root build gds $name.gds]]
        foreach message [template_check::side_failures [template_check::gds_polygons_nm $gds $template_check::psd] pSD \
                [template_check::cell_width $mag]] {
            lappend misses "$name: $message"
        }
    }
    set misses
} -result {}

test cell-mag-unknown-section {the whole check stops on an unknown section} -body {
    template_check::cell [file join $cases bad_unknown_section.mag] [case_gds inv_x1_ndiff_top_at]
} -returnCodes error -match glob -result {*unknown section "nwel"}

test gds-reads-records {boundaries and boxes read in microns, text ignored} -body {
    set gds [gdsfile::read_gds [gds_file plain.gds [list $boundary $box $text]]]
    set layers {}
    dict for {layer polygons} [dict get $gds layers] {
        foreach polygon $polygons {
            lappend layers $layer [template_check::polygon_nm $polygon]
        }
    }
    list [dict get $gds structure] [expr {round([dict get $gds meters_per_unit] * 1e12)}] $layers
} -result {cell0 1000 {8/0 {0 0 1000 0 1000 2000 0 2000} 14/0 {0 0 500 0 500 500 0 500}}}

test gds-missing {a missing GDS is an error} -body {
    gdsfile::read_gds [file join $run_folder no_such_cell.gds]
} -returnCodes error -match glob -result {*is missing}

test cell-gds-missing {the whole check stops on a missing GDS} -body {
    template_check::cell [file join $cases inv_x1_ndiff_top_at.mag] [file join $run_folder no_such_cell.gds]
} -returnCodes error -match glob -result {*is missing}

test gds-empty {an empty GDS is an error} -body {
    gdsfile::read_gds [write_binary empty.gds ""]
} -returnCodes error -match glob -result {*empty*}

test gds-truncated-everywhere {a Magic GDS cut at any length is an error} -body {
    set data [read_binary [case_gds inv_x1_ndiff_top_at]]
    set passed {}
    for {set length 1} {$length < [string length $data]} {incr length 3} {
        set path [write_binary truncated.gds [string range $data 0 $length-1]]
        if {![catch {gdsfile::read_gds $path}]} {
            lappend passed $length
        }
    }
    set passed
} -result {}

test cell-gds-truncated {the whole check stops on a truncated GDS} -body {
    set data [read_binary [case_gds inv_x1_ndiff_top_at]]
    set path [write_binary truncated.gds [string range $data 0 end-100]]
    template_check::cell [file join $cases inv_x1_ndiff_top_at.mag] $path
} -returnCodes error -match glob -result {*truncated*}

test cell-gds-garbage-record {the whole check stops on a record it does not know} -body {
    set data [read_binary [case_gds inv_x1_ndiff_top_at]]
    set garbage [binary format Scc 8 0x7f 0x03][binary format I 42]
    set path [write_binary garbage.gds [string range $data 0 5]$garbage[string range $data 6 end]]
    template_check::cell [file join $cases inv_x1_ndiff_top_at.mag] $path
} -returnCodes error -match glob -result {*unknown record type 0x7f*}

test gds-garbage-bytes {random bytes are an error} -body {
    expr {srand(7)}
    set data ""
    for {set i 0} {$i < 400} {incr i} {
        append data [binary format c [expr {int(rand() * 256)}]]
    }
    gdsfile::read_gds [write_binary random.gds $data]
} -returnCodes error -result * -match glob

test gds-odd-length {a record of odd length is an error} -body {
    set data [read_binary [case_gds inv_x1_ndiff_top_at]]
    set path [write_binary odd.gds [binary format Scc 7 0 2][string range $data 4 end]]
    gdsfile::read_gds $path
} -returnCodes error -match glob -result {*bad record length 7*}

test gds-wrong-datatype {a record with the wrong data type is an error} -body {
    set data [read_binary [case_gds inv_x1_ndiff_top_at]]
    set path [write_binary datatype.gds [binary format Scc 6 0 3][string range $data 4 end]]
    gdsfile::read_gds $path
} -returnCodes error -match glob -result {*HEADER record at byte 0 has data type 3*}

test gds-data-after-endlib {bytes after ENDLIB other than padding are an error} -body {
    set data [read_binary [case_gds inv_x1_ndiff_top_at]]
    gdsfile::read_gds [write_binary after.gds $data[gds_record ENDLIB]]
} -returnCodes error -match glob -result {*data after ENDLIB*}

test gds-padding-after-endlib {zero padding after ENDLIB is accepted} -body {
    set data [read_binary [case_gds inv_x1_ndiff_top_at]]
    set gds [gdsfile::read_gds [write_binary padded.gds $data[binary format x64]]]
    dict get $gds structure
} -result inv_x1_ndiff_top_at

test gds-sref {an SREF is refused, not ignored} -body {
    gdsfile::read_gds [gds_file sref.gds [list $boundary {SREF {} SNAME other XY {0 0} ENDEL {}}]]
} -returnCodes error -match glob -result {*SREF element*flat*}

test gds-aref {an AREF is refused, not ignored} -body {
    gdsfile::read_gds [gds_file aref.gds [list {AREF {} SNAME other COLROW {2 2} XY {0 0 10 0 0 10} ENDEL {}}]]
} -returnCodes error -match glob -result {*AREF element*flat*}

test gds-path {a PATH is refused} -body {
    gdsfile::read_gds [gds_file path.gds [list {PATH {} LAYER 8 DATATYPE 0 WIDTH 100 XY {0 0 1000 0} ENDEL {}}]]
} -returnCodes error -match glob -result {*PATH element*}

test gds-open-boundary {a boundary that does not close is an error} -body {
    gdsfile::read_gds [gds_file open.gds [list {BOUNDARY {} LAYER 8 DATATYPE 0 XY {0 0 1000 0 1000 2000 0 2000 0 1} ENDEL {}}]]
} -returnCodes error -match glob -result {*not closed*}

test gds-boundary-without-layer {a boundary without LAYER is an error} -body {
    gdsfile::read_gds [gds_file nolayer.gds [list {BOUNDARY {} DATATYPE 0 XY {0 0 1000 0 1000 2000 0 2000 0 0} ENDEL {}}]]
} -returnCodes error -match glob -result {*no LAYER record*}

test gds-record-out-of-place {a library record inside a structure is an error} -body {
    gdsfile::read_gds [gds_file units.gds [list $boundary {UNITS {0.001 1e-9}}]]
} -returnCodes error -match glob -result {*UNITS record out of place*}

test gds-record-in-wrong-element {a text record in a boundary is an error} -body {
    gdsfile::read_gds [gds_file texttype.gds [list {BOUNDARY {} LAYER 8 TEXTTYPE 0 XY {0 0 1000 0 1000 2000 0 2000 0 0} ENDEL {}}]]
} -returnCodes error -match glob -result {*TEXTTYPE record in a BOUNDARY element*}

test gds-two-structures {a GDS of two structures is refused} -body {
    gdsfile::read_gds [gds_file two.gds [list $boundary] 2]
} -returnCodes error -match glob -result {*holds 2 structures*}

cleanupTests
