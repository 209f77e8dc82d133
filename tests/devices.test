package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check devices.tcl]
set cases [file join $root tests cases]
set run_folder [file join $root build tests devices]

# Rows of the cases, each built by scripts/row.tcl from the layouts in tests/cases
set rows {
    row_inv             {dev_tap dev_inv_x1 dev_tap}
    row_pmos_out        {dev_tap dev_pmos_out dev_tap}
    row_pmos_at         {dev_tap dev_pmos_at dev_tap}
    row_nmos_in         {dev_tap dev_nmos_in dev_tap}
    row_nmos_at         {dev_tap dev_nmos_at dev_tap}
    row_gate_l          {dev_tap dev_gate_l dev_tap}
    row_tie             {dev_tap dev_tie dev_tap}
    row_ntap_cut        {dev_tap_no_ntap_contact dev_inv_x1 dev_tap_no_ntap_contact}
    row_ntap_cut_left   {dev_tap_no_ntap_contact dev_inv_x1 dev_tap}
    row_ptap_cut        {dev_tap_no_ptap_contact dev_inv_x1 dev_tap_no_ptap_contact}
    row_ptap_cut_right  {dev_tap dev_inv_x1 dev_tap_no_ptap_contact}
    row_taps            {dev_tap dev_tap}
}

# Every case: row, subcircuit, extracted netlist, schematic, and the rules it must fail
set expected {
    inv                 row_inv dev_inv_x1 dev_inv_x1_extracted dev_inv_x1 {}
    pmos_out_5nm        row_pmos_out dev_inv_x1 dev_inv_x1_extracted dev_inv_x1 well
    pmos_at_edge        row_pmos_at dev_inv_x1 dev_inv_x1_extracted dev_inv_x1 {}
    nmos_in_5nm         row_nmos_in dev_inv_x1 dev_inv_x1_extracted dev_inv_x1 well
    nmos_at_edge        row_nmos_at dev_inv_x1 dev_inv_x1_extracted dev_inv_x1 {}
    gate_l_shape        row_gate_l dev_inv_x1 dev_inv_x1_extracted dev_inv_x1 {extracted gate schematic}
    tie                 row_tie dev_inv_x1 dev_inv_x1_extracted dev_inv_x1 tie
    ntap_cut            row_ntap_cut dev_inv_x1 dev_inv_x1_extracted dev_inv_x1 bulk
    ntap_cut_left       row_ntap_cut_left dev_inv_x1 dev_inv_x1_extracted dev_inv_x1 {}
    ptap_cut            row_ptap_cut dev_inv_x1 dev_inv_x1_extracted dev_inv_x1 bulk
    ptap_cut_right      row_ptap_cut_right dev_inv_x1 dev_inv_x1_extracted dev_inv_x1 {}
    no_devices          row_taps dev_empty dev_empty dev_empty devices

    w_2pct              row_inv dev_inv_x1 dev_inv_x1_w_2pct dev_inv_x1 extracted
    w_2pct_reversed     row_inv dev_inv_x1 dev_inv_x1_w_2pct_reversed dev_inv_x1 extracted
    w_half_pct          row_inv dev_inv_x1 dev_inv_x1_w_half_pct dev_inv_x1 {}
    w_half_pct_under    row_inv dev_inv_x1 dev_inv_x1_w_half_pct_under dev_inv_x1 {}
    l_2pct              row_inv dev_inv_x1 dev_inv_x1_l_2pct dev_inv_x1 extracted
    l_half_pct          row_inv dev_inv_x1 dev_inv_x1_l_half_pct dev_inv_x1 {}
    w_l_swapped         row_inv dev_inv_x1 dev_inv_x1_swapped dev_inv_x1 extracted
    w_doubled           row_inv dev_inv_x1 dev_inv_x1_doubled dev_inv_x1 extracted
    sizes_exchanged     row_inv dev_inv_x1 dev_inv_x1_types_swapped dev_inv_x1 extracted
    both_nmos           row_inv dev_inv_x1 dev_inv_x1_both_nmos dev_inv_x1 extracted
    extra_device        row_inv dev_inv_x1 dev_inv_x1_extra dev_inv_x1 extracted
    multiplied          row_inv dev_inv_x1 dev_inv_x1_multiplied dev_inv_x1 extracted
    near_far            row_inv dev_inv_x1 dev_inv_x1_near_far dev_inv_x1 extracted
    far_near            row_inv dev_inv_x1 dev_inv_x1_far_near dev_inv_x1 extracted
    schematic_w_2pct    row_inv dev_inv_x1 dev_inv_x1_extracted dev_inv_x1_w_2pct schematic
    schematic_w_half    row_inv dev_inv_x1 dev_inv_x1_extracted dev_inv_x1_w_half_pct {}
}

set case_table [dict create]
foreach {name row cell extracted schematic rules} $expected {
    dict set case_table $name [list $row $cell $extracted $schematic $rules]
}

proc rules {failures} {
    set names {}
    foreach message $failures {
        lappend names [lindex [split $message :] 0]
    }
    return [lsort -unique $names]
}

proc spice {name} {
    return [file join $::cases $name.spice]
}

proc row_gds {name} {
    set path [file join $::run_folder $name.gds]
    if {![file exists $path]} {
        error "$path is missing"
    }
    return $path
}

proc run_case {name} {
    lassign [dict get $::case_table $name] row cell extracted schematic
    devices_check::cell $cell [row_gds $row] [spice $extracted] [spice $schematic]
}

# Failure messages with the netlist paths taken out, to compare two runs
proc without_paths {failures} {
    return [lmap message $failures {regsub -all {\S+\.spice} $message NETLIST}]
}

proc magic_rc {} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk $::env(PDK_ROOT)
    }
    return [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

# One Magic session of scripts/row.tcl; returns its exit status and log
proc build_rows {folder rows} {
    file mkdir $folder
    set log [file join $folder magic.log]
    set ::env(ROWS) $rows
    set ::env(ROW_DIR) $folder
    set ::env(LAYOUT_PATH) $::cases
    set status [catch {exec magic -dnull -noconsole -rcfile [magic_rc] \
        [file join $::root scripts row.tcl] < /dev/null >& $log}]
    unset ::env(ROWS) ::env(ROW_DIR) ::env(LAYOUT_PATH)
    set in [open $log]
    set text [read $in]
    close $in
    return [list $status $text]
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

# In-memory GDS of rects in microns: a list of layer and {x1 y1 x2 y2}
proc memory_gds {items {texts {}}} {
    set layers [dict create]
    foreach {layer rect} $items {
        lassign $rect x1 y1 x2 y2
        dict lappend layers $layer [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
    }
    return [dict create library memory structure memory user_unit 0.001 \
        meters_per_unit 1e-9 layers $layers texts $texts]
}

proc memory_check {items} {
    set derived [devices_check::derive [memory_gds $items]]
    lassign [devices_check::find_devices $derived] devices failures
    lappend failures {*}[devices_check::device_failures $derived $devices memory]
    return [list $devices $failures]
}

proc device_sizes {devices} {
    return [lmap device $devices {
        list [dict get $device type] [dict get $device w] [dict get $device l] [dict get $device rect]
    }]
}

# A PMOS of W 1.0 and L 0.13 with contacted source and drain, and a p-tap. The NWell
# around the PMOS, an n-tap in an NWell of its own and a bridge that joins the two wells
# are separate lists.
set pmos_parts {
    1/0 {0.0 2.0 1.0 3.0}
    5/0 {0.4 1.9 0.53 3.1}
    14/0 {-0.3 1.7 1.3 3.3}
    6/0 {0.1 2.4 0.26 2.56}
    6/0 {0.74 2.4 0.9 2.56}
    8/0 {0.05 2.35 0.31 2.61}
    8/0 {0.69 2.35 0.95 2.61}
    1/0 {0.0 0.2 0.6 0.6}
    14/0 {-0.1 0.1 0.7 0.7}
    6/0 {0.2 0.3 0.36 0.46}
}
set nwell_left {31/0 {-0.5 1.5 1.5 3.7}}
set ntap_right {
    31/0 {2.0 1.5 3.0 3.7}
    1/0 {2.2 2.0 2.8 2.6}
    6/0 {2.4 2.2 2.56 2.36}
}
set nwell_bridge {31/0 {1.5 3.0 2.0 3.7}}

# ---------------------------------------------------------------- rows of the cases

test rows-built {one Magic session builds every row of the cases} -body {
    file delete -force $run_folder
    lassign [build_rows $run_folder $rows] status log
    set missing {}
    foreach {name cells} $rows {
        if {![file exists [file join $run_folder $name.gds]]} {
            lappend missing $name.gds
        }
    }
    list $status $missing
} -result {0 {}}

test cases-all-used {every dev_ layout is in a row and every row in a case} -body {
    set used {}
    foreach {name cells} $rows {
        lappend used {*}$cells
    }
    set unused {}
    foreach path [glob -directory $cases dev_*.mag] {
        set cell [file rootname [file tail $path]]
        if {$cell ni $used} {
            lappend unused $cell
        }
    }
    set unrun {}
    foreach {name cells} $rows {
        set found 0
        dict for {case values} $case_table {
            if {[lindex $values 0] eq $name} {
                set found 1
            }
        }
        if {!$found} {
            lappend unrun $name
        }
    }
    list [lsort $unused] $unrun
} -result {{} {}}

foreach {name row cell extracted schematic rules} $expected {
    test case-$name "case $name fails exactly: $rules" -body {
        rules [lindex [run_case $name] 1]
    } -result [lsort $rules]
}

# ---------------------------------------------------------------- W and L by hand

# From tests/cases/dev_inv_x1.mag, in 5 nm units: pmos rect 89 388 115 612 and nmos rect
# 89 54 115 202, placed 288 units (1.44 um, the FIXED_BBOX of dev_tap) from the row's left
# edge. The channel runs across x, so L = (115 - 89) / 200 = 0.13 um, and the PMOS has
# W = (612 - 388) / 200 = 1.12 um at x 1.44 + 89 / 200 = 1.885, the NMOS W = (202 - 54) / 200
# = 0.74 um. Sizes in nm.
test inv_x1-by-hand {W, L and gate of both devices of dev_inv_x1, worked out from the .mag} -body {
    device_sizes [lindex [run_case inv] 0]
} -result {{n 740 130 {1885 270 2015 1010}} {p 1120 130 {1885 1940 2015 3060}}}

test inv_x1-names {the devices carry the instances of both netlists} -body {
    lmap device [lindex [run_case inv] 0] {list [dict get $device name] [dict get $device schematic]}
} -result {{X0 Mn} {X1 Mp}}

# ---------------------------------------------------------------- messages

test bulk-message {a PMOS whose NWell holds no n-tap is named with the rule's words} -body {
    lindex [run_case ntap_cut] 1
} -result {{bulk: bulk reaches no tap for PMOS at x 1.885..2.015, y 1.940..3.060 (X1, schematic Mp), its NWell piece at x 0.000..4.320, y 1.620..3.670 holds no n-tap}}

test bulk-message-nmos {an NMOS with no p-tap in the substrate} -body {
    lindex [run_case ptap_cut] 1
} -result {{bulk: bulk reaches no tap for NMOS at x 1.885..2.015, y 0.270..1.010 (X0, schematic Mn), the substrate holds no p-tap}}

test well-message {a PMOS 5 nm outside NWell is named} -body {
    lindex [run_case pmos_out_5nm] 1
} -result {{well: PMOS at x 1.885..2.015, y 1.940..3.060 (X1, schematic Mp), or its source or drain, lies partly outside NWell}}

test gate-message {an L-shaped gate is named by its extent} -body {
    lsearch -inline -all [lindex [run_case gate_l_shape] 1] gate:*
} -result {{gate: gate at x 1.885..2.115, y 0.270..1.010 is not a rectangle}}

test tie-message {a tied device names its net} -body {
    lindex [run_case tie] 1
} -result {{tie: NMOS at x 1.885..2.015, y 0.270..1.010 (X0, schematic Mn) has source and drain on net VSS/Y and is not a declared MOS capacitor}}

test tie-declared {the same device passes once it is a declared MOS capacitor} -setup {
    set saved $devices_check::mos_capacitors
    set devices_check::mos_capacitors {{dev_inv_x1 Mn}}
} -body {
    lindex [run_case tie] 1
} -cleanup {
    set devices_check::mos_capacitors $saved
} -result {}

test tie-declared-other {a declaration of another instance does not cover it} -setup {
    set saved $devices_check::mos_capacitors
    set devices_check::mos_capacitors {{dev_inv_x1 Mp} {dev_buf Mn}}
} -body {
    rules [lindex [run_case tie] 1]
} -cleanup {
    set devices_check::mos_capacitors $saved
} -result tie

test size-message {a W 2 % off names the device and both sizes} -body {
    without_paths [lindex [run_case w_2pct] 1]
} -result {{extracted: NMOS at x 1.885..2.015, y 0.270..1.010 (schematic Mn) with W 0.740 L 0.130 has no device in NETLIST within 1 % (nearest X0, W 0.755 L 0.130)} {extracted: X0 of NETLIST, NMOS W 0.755 L 0.130, has no device in the layout within 1 %}}

test count-message {a netlist with a device more gives the counts by type} -body {
    lsearch -inline -all [without_paths [lindex [run_case extra_device] 1]] {*lists*}
} -result {{extracted: the layout has 1 NMOS and 1 PMOS, NETLIST lists 2 NMOS and 1 PMOS}}

test type-message {a PMOS listed as an NMOS fails on the counts by type} -body {
    lsearch -inline -all [without_paths [lindex [run_case both_nmos] 1]] {*lists*}
} -result {{extracted: the layout has 1 NMOS and 1 PMOS, NETLIST lists 2 NMOS and 0 PMOS}}

# ---------------------------------------------------------------- both orders

test order-netlist-lines {the same netlist in either line order gives the same failures} -body {
    expr {[without_paths [lindex [run_case w_2pct] 1]] eq [without_paths [lindex [run_case w_2pct_reversed] 1]]}
} -result 1

test order-nearest {the nearest netlist device is the closer one in either order} -body {
    list [llength [lsearch -all -glob [lindex [run_case near_far] 1] {*nearest X0, W 0.762*}]] \
        [llength [lsearch -all -glob [lindex [run_case far_near] 1] {*nearest X0, W 0.762*}]]
} -result {1 1}

test order-nearest-equal {near_far and far_near fail alike} -body {
    expr {[without_paths [lindex [run_case near_far] 1]] eq [without_paths [lindex [run_case far_near] 1]]}
} -result 1

foreach name {inv ntap_cut tie pmos_out_5nm} {
    test order-polygons-$name "case $name gives the same devices and failures with every layer's polygons reversed" -body {
        lassign [dict get $case_table $name] row
        set gds [gdsfile::read_gds [row_gds $row]]
        set reversed $gds
        dict for {layer polygons} [dict get $gds layers] {
            dict set reversed layers $layer [lreverse $polygons]
        }
        dict set reversed texts [lreverse [dict get $gds texts]]
        set results {}
        foreach version [list $gds $reversed] {
            set derived [devices_check::derive $version]
            lassign [devices_check::find_devices $derived] devices failures
            lappend failures {*}[devices_check::device_failures $derived $devices dev_inv_x1]
            lappend results [list [device_sizes $devices] $failures]
        }
        expr {[lindex $results 0] eq [lindex $results 1]}
    } -result 1
}

# ---------------------------------------------------------------- small layouts in memory

test memory-pmos-tapped {a PMOS in an NWell joined to an n-tap passes} -body {
    lassign [memory_check [concat $pmos_parts $nwell_left $ntap_right $nwell_bridge]] devices failures
    list [device_sizes $devices] $failures
} -result {{{p 1000 130 {400 2000 530 3000}}} {}}

test memory-nwell-island {a PMOS in an NWell piece apart from the one with the n-tap} -body {
    lindex [memory_check [concat $pmos_parts $nwell_left $ntap_right]] 1
} -result {{bulk: bulk reaches no tap for PMOS at x 0.400..0.530, y 2.000..3.000, its NWell piece at x -0.500..1.500, y 1.500..3.700 holds no n-tap}}

test memory-nwell-island-reversed {the same with the NWell pieces in the other order} -body {
    lindex [memory_check [concat $ntap_right $pmos_parts $nwell_left]] 1
} -result {{bulk: bulk reaches no tap for PMOS at x 0.400..0.530, y 2.000..3.000, its NWell piece at x -0.500..1.500, y 1.500..3.700 holds no n-tap}}

test memory-vertical-channel {a gate with diffusion above and below has W across x} -body {
    device_sizes [lindex [memory_check {
        1/0 {0.0 0.0 0.5 1.0}
        5/0 {-0.2 0.4 0.7 0.6}
        1/0 {2.0 0.2 2.4 0.6}
        14/0 {1.9 0.1 2.5 0.7}
        6/0 {2.1 0.3 2.26 0.46}
    }] 0]
} -result {{n 500 200 {0 400 500 600}}}

test memory-one-side {a gate with diffusion on one side only is no device} -body {
    memory_check {
        1/0 {0.0 0.0 0.53 1.0}
        5/0 {0.4 -0.2 0.53 1.2}
    }
} -result {{} {{gate: gate at x 0.400..0.530, y 0.000..1.000 has diffusion on its left side, not on exactly two opposite sides}}}

test memory-no-diffusion {a gate that covers its whole active has no diffusion beside it} -body {
    lindex [memory_check {
        1/0 {0.0 0.0 0.5 0.5}
        5/0 {-0.2 -0.2 0.7 0.7}
    }] 1
} -result {{gate: gate at x 0.000..0.500, y 0.000..0.500 has no diffusion beside it}}

test memory-mixed-types {a gate between n-type and p-type diffusion is no device} -body {
    lindex [memory_check {
        1/0 {0.0 0.0 1.0 1.0}
        5/0 {0.4 -0.2 0.53 1.2}
        14/0 {0.53 -0.3 1.3 1.3}
    }] 1
} -result {{gate: gate at x 0.400..0.530, y 0.000..1.000 has n-type diffusion on one side and p-type on the other}}

test memory-split-side {a gate with two diffusion pieces on one side is no device} -body {
    lindex [memory_check {
        1/0 {0.0 0.0 0.4 0.3}
        1/0 {0.0 0.7 0.4 1.0}
        1/0 {0.4 0.0 1.0 1.0}
        5/0 {0.4 -0.2 0.53 1.2}
    }] 1
} -result {{gate: gate at x 0.400..0.530, y 0.000..1.000 has 2 diffusion pieces on its left side, not one}}

test memory-corner-metal {Metal1 pieces that meet only at a corner are two nets} -body {
    set derived [devices_check::derive [memory_gds {
        8/0 {0.0 0.0 1.0 1.0}
        8/0 {1.0 1.0 2.0 2.0}
    }]]
    llength [lsort -unique [dict values [dict get $derived nets]]]
} -result 2

test memory-no-layers {a GDS with none of the layers is an error} -body {
    devices_check::derive [memory_gds {189/4 {0 0 1 1}}]
} -returnCodes error -match glob -result {*holds none of the layers*}

test memory-not-rectilinear {a slanted edge is an error} -body {
    devices_check::derive [dict create layers [dict create 1/0 {{0.0 0.0 1.0 0.0 1.0 1.0 0.5 1.0}
        {0.0 0.0 1.0 0.5 0.0 1.0}}] texts {}]
} -returnCodes error -match glob -result {*not rectilinear*}

# ---------------------------------------------------------------- missing and garbled inputs

test gds-missing {a missing row GDS stops the check} -body {
    devices_check::cell dev_inv_x1 [file join $run_folder no_such_row.gds] \
        [spice dev_inv_x1_extracted] [spice dev_inv_x1]
} -returnCodes error -match glob -result {*is missing}

test gds-truncated {a row GDS cut short stops the check} -body {
    set data [read_binary [row_gds row_inv]]
    set path [write_binary truncated.gds [string range $data 0 end-200]]
    devices_check::cell dev_inv_x1 $path [spice dev_inv_x1_extracted] [spice dev_inv_x1]
} -returnCodes error -match glob -result {*truncated*}

test gds-garbage {random bytes stop the check} -body {
    expr {srand(11)}
    set data ""
    for {set i 0} {$i < 400} {incr i} {
        append data [binary format c [expr {int(rand() * 256)}]]
    }
    devices_check::cell dev_inv_x1 [write_binary random.gds $data] \
        [spice dev_inv_x1_extracted] [spice dev_inv_x1]
} -returnCodes error -match glob -result *

test gds-text-without-string {a text element without its string stops the check} -body {
    set data [read_binary [row_gds row_inv]]
    set at [string first [binary format Scc 4 0x0c 0] $data]
    set record [expr {[string first [binary format cc 0x19 6] $data $at] - 2}]
    binary scan [string range $data $record $record+1] Su size
    set path [write_binary nostring.gds [string replace $data $record [expr {$record + $size - 1}]]]
    devices_check::cell dev_inv_x1 $path [spice dev_inv_x1_extracted] [spice dev_inv_x1]
} -returnCodes error -match glob -result {*TEXT element*no STRING record*}

test netlist-missing {a missing netlist stops the check} -body {
    devices_check::cell dev_inv_x1 [row_gds row_inv] [spice no_such_netlist] [spice dev_inv_x1]
} -returnCodes error -match glob -result {netlist *no_such_netlist.spice is missing}

test schematic-missing {a missing schematic stops the check} -body {
    devices_check::cell dev_inv_x1 [row_gds row_inv] [spice dev_inv_x1_extracted] [spice no_such_schematic]
} -returnCodes error -match glob -result {netlist *no_such_schematic.spice is missing}

set garbled {
    dev_bad_no_ends     {*has no .ends*}
    dev_bad_number      {*"0.74q" is not a number}
    dev_bad_no_width    {*no w=}
    dev_bad_terminals   {*3 terminals, a MOS has 4}
    dev_bad_model       {*"sg13_lv_nfet" is not a MOS model of the kit}
    dev_bad_element     {*cannot read "D0 VSS Y dantenna"}
    dev_bad_outside     {*outside a subcircuit}
    dev_bad_other_cell  {*has no .subckt dev_inv_x1}
    dev_bad_fingers     {*nf=2 is not read*}
    dev_bad_multiplier  {*m=1.5 is not a whole count}
}
foreach {name pattern} $garbled {
    test netlist-$name "garbled netlist $name stops the check" -body {
        devices_check::cell dev_inv_x1 [row_gds row_inv] [spice $name] [spice dev_inv_x1]
    } -returnCodes error -match glob -result $pattern

    test schematic-$name "garbled schematic $name stops the check" -body {
        devices_check::cell dev_inv_x1 [row_gds row_inv] [spice dev_inv_x1_extracted] [spice $name]
    } -returnCodes error -match glob -result $pattern
}

test netlist-empty-file {an empty netlist stops the check} -body {
    set path [write_binary empty.spice ""]
    devices_check::cell dev_inv_x1 [row_gds row_inv] $path [spice dev_inv_x1]
} -returnCodes error -match glob -result {*has no .subckt dev_inv_x1}

# ---------------------------------------------------------------- the command and the row script

test main-no-cells {the command with no cell fails} -body {
    set folder [file join $run_folder main]
    file mkdir $folder
    list [catch {exec tclsh [file join $root check devices.tcl] 2>@1} output] $output
} -match glob -result {1 {check-devices: no cells given*}}

test main-missing-inputs {the command fails on a cell whose row and netlists are missing} -body {
    set folder [file join $run_folder main]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh [file join $root check devices.tcl] no_such_cell 2>@1} output]
    list $status [lindex [split $output \n] 0] [lindex [split $output \n] 1]
} -cleanup {
    cd $here
} -result {1 {no_such_cell: FAIL, the check could not run: GDS build/rows/no_such_cell_row.gds is missing} {check-devices: 1 cells, 1 failed}}

test row-missing-cell {the row script fails on a cell it cannot find} -body {
    lassign [build_rows [file join $run_folder missing] {row_missing {dev_tap no_such_cell dev_tap}}] status log
    list $status [regexp {row: row_missing: no no_such_cell.mag in} $log]
} -result {1 1}

test row-name-taken {the row script refuses a row named as a cell} -body {
    lassign [build_rows [file join $run_folder taken] {dev_tap {dev_tap dev_inv_x1 dev_tap}}] status log
    list $status [regexp {row name dev_tap is taken by a cell} $log]
} -result {1 1}

test row-odd-list {the row script refuses a row list that is not in pairs} -body {
    lassign [build_rows [file join $run_folder odd] {row_odd}] status log
    list $status [regexp {ROWS must list row names and cell lists in pairs} $log]
} -result {1 1}

cleanupTests
