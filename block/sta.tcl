# OpenSTA timing of the block tree at tt and ss, run as: sta -no_init -no_splash -exit block/sta.tcl
#
# The script times the routed netlist build/block/6_final.v with build/block/6_final.spef when
# that netlist exists, and block/tree.v without parasitics otherwise. It writes a short report of
# the worst setup and hold at each corner and of every constraint arc of the domino gates, and next to
# it the full paths. BLOCK_NETLIST, BLOCK_SPEF (empty for none), BLOCK_SDC and BLOCK_REPORT
# override the defaults, and relative paths in them start from the current folder.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "block/sta.tcl: $message"
    exit 1
}

proc setting {name default} {
    if {[info exists ::env($name)]} {
        if {$::env($name) eq ""} {
            return ""
        }
        return [file normalize $::env($name)]
    }
    return $default
}

# Path as the report names it, relative to the project's root where it lies inside
proc shown {path} {
    set path [file normalize $path]
    if {[string first "$::root/" $path] == 0} {
        return [string range $path [string length "$::root/"] end]
    }
    return $path
}

# ---------------------------------------------------------------- inputs

set tree [file join $root block tree.v]
set routed [file join $root build block 6_final.v]
set netlist [setting BLOCK_NETLIST [expr {[file exists $routed] ? $routed : $tree}]]

# Every netlist but block/tree.v is routed and comes with its SPEF
set spef [setting BLOCK_SPEF [expr {$netlist eq $tree ? "" : "[file rootname $netlist].spef"}]]
set sdc [setting BLOCK_SDC [file join $root block block.sdc]]
set report [setting BLOCK_REPORT [file join $root build block timing.rpt]]
set libraries [list \
    tt [file join $root lib isdor_tt_1p20V_25C.lib] \
    ss [file join $root lib isdor_ss_1p08V_125C.lib]]
set corners [dict keys $libraries]

set inputs [list netlist $netlist constraints $sdc {*}$libraries]
if {$spef ne ""} {
    lappend inputs parasitics $spef
}
foreach {label path} $inputs {
    if {![file isfile $path]} {
        fail "$label [shown $path] is missing"
    }
}

set paths_report "[file rootname $report]_paths.rpt"
file mkdir [file dirname $report]
file delete $report $paths_report

# ---------------------------------------------------------------- design

define_corners {*}$corners
dict for {corner library} $libraries {
    read_liberty -corner $corner $library
}
read_verilog $netlist
link_design tree

# The SPEF is extracted once, and both corners read it.
if {$spef ne ""} {
    foreach corner $corners {
        read_spef -corner $corner $spef
    }
    sta::redirect_string_begin
    report_parasitic_annotation
    set annotation [sta::redirect_string_end]
    if {![regexp {Found 0 unannotated drivers} $annotation]
            || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
        fail "[shown $spef] leaves nets of [shown $netlist] without parasitics:\n$annotation"
    }
}

read_sdc $sdc

sta::redirect_string_begin
check_setup -verbose
set setup_faults [string trim [sta::redirect_string_end]]
if {$setup_faults ne ""} {
    fail "check_setup on [shown $sdc]:\n$setup_faults"
}

# ---------------------------------------------------------------- domino levels

# Level 1 takes its data inputs from block inputs, level 2 from level-1 outputs, and either may
# take one from a tie cell.
proc driver_of {pin} {
    set net [get_nets -of_objects $pin]
    foreach port [get_ports -quiet -of_objects $net] {
        if {[get_property $port direction] eq "input"} {
            return [list port [get_full_name $port]]
        }
    }
    foreach other [get_pins -of_objects $net] {
        if {[get_property $other direction] eq "output"} {
            set cell [get_cells -of_objects $other]
            return [list [get_property $cell ref_name] [get_full_name $cell]]
        }
    }
    return {none ""}
}

set domino {dom_and2_x1 dom_or2_x1 dom_and3_x1 dom_and4_x1 dom_or4_x1 dom_ao22_x1}

# The data pins of a domino gate: its inputs but CLK
proc data_pins_of {gate} {
    set found {}
    foreach pin [get_pins $gate/*] {
        if {[get_property $pin direction] eq "input" && [get_property $pin lib_pin_name] ne "CLK"} {
            lappend found [get_full_name $pin]
        }
    }
    return [lsort $found]
}

set gates {}
foreach cell [get_cells *] {
    if {[get_property $cell ref_name] in $domino} {
        lappend gates [get_full_name $cell]
    }
}
if {[llength $gates] == 0} {
    fail "[shown $netlist] holds no domino gate"
}
set level {}
foreach gate $gates {
    set sources {}
    foreach pin [data_pins_of $gate] {
        lappend sources [lindex [driver_of [get_pins $pin]] 0]
    }
    if {"port" in $sources && [lsearch -all -inline -not -regexp $sources {^(port|tiehi|tielo)$}] eq ""} {
        dict set level $gate 1
    }
}
foreach gate $gates {
    if {[dict exists $level $gate]} {
        continue
    }
    set sources {}
    foreach pin [data_pins_of $gate] {
        lassign [driver_of [get_pins $pin]] type driver
        lappend sources [expr {$type in {tiehi tielo} || ($type in $::domino && [dict exists $level $driver]
            && [dict get $level $driver] == 1)}]
    }
    if {0 in $sources} {
        fail "$gate of [shown $netlist] is neither a level-1 nor a level-2 gate"
    }
    dict set level $gate 2
}

proc gates_of {number} {
    set found {}
    dict for {gate gate_level} $::level {
        if {$gate_level == $number} {
            lappend found $gate
        }
    }
    return [lsort -dictionary $found]
}

set data_pins(1) [get_pins [concat {*}[lmap gate [gates_of 1] {data_pins_of $gate}]]]
set data_pins(2) [get_pins [concat {*}[lmap gate [gates_of 2] {data_pins_of $gate}]]]
set level1_clocks [get_pins [lmap gate [gates_of 1] {string cat $gate/CLK}]]
set block_inputs [all_inputs -no_clocks]

# ---------------------------------------------------------------- path ends

proc transition {edge} {
    return [dict get {^ rise v fall} $edge]
}

# Name of the check at a path end: a domino constraint arc such as setup_rising, or output_setup
proc arc_of {path_end} {
    set role [$path_end check_role]
    if {[$path_end is_check]} {
        set clock_edge [dict get {^ rising v falling} [[$path_end target_clk_edge] transition]]
        return "${role}_$clock_edge"
    }
    return [string map {" " _} $role]
}

proc picoseconds {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# Pins of the data path, from the launching clock pin or input port to the endpoint
proc path_pins {path_end} {
    set path [$path_end path]
    set pins [lreverse [lmap pin [$path pins] {get_full_name $pin}]]
    set start [lsearch -exact $pins [get_full_name [[$path start_path] pin]]]
    if {$start > 0 && [get_property [get_pins -quiet [lindex $pins $start]] direction] eq "output"} {
        incr start -1
    }
    return [lrange $pins $start end]
}

proc worst {path_ends} {
    set best ""
    foreach path_end $path_ends {
        if {$best eq "" || [$path_end slack] < [$best slack]} {
            set best $path_end
        }
    }
    return $best
}

# ---------------------------------------------------------------- worst setup and hold

set lines {}
lappend lines "# Timing of the block tree at tt and ss, generated by block/sta.tcl with OpenSTA [sta::version]."
lappend lines "# Do not edit: make block-timing writes it to build/block/timing.rpt, and tests/block.test compares the two."
lappend lines "netlist      [shown $netlist]"
lappend lines "parasitics   [expr {$spef eq "" ? "none" : [shown $spef]}]"
lappend lines "constraints  [shown $sdc]"
dict for {corner library} $libraries {
    lappend lines "liberty $corner   [shown $library]"
}
lappend lines "period       [format %.3f [get_property [get_clocks clk] period]] ns"
lappend lines ""
lappend lines "Worst slack"
lappend lines [format "%-6s %-6s %9s  %-14s %s" check corner "slack (ps)" arc "endpoint, then the path from its start"]

sta::redirect_file_begin $paths_report
foreach corner $corners {
    foreach {check delay} {setup max hold min} {
        set path_end [worst [find_timing_paths -corner $corner -path_delay $delay \
            -group_path_count 100000 -endpoint_path_count 1]]
        if {$path_end eq ""} {
            sta::redirect_file_end
            fail "no $check path at $corner"
        }
        set end_edge [transition [$path_end end_transition]]
        lappend lines [format "%-6s %-6s %9s  %-14s %s %s" $check $corner \
            [picoseconds [$path_end slack]] [arc_of $path_end] [get_full_name [$path_end pin]] $end_edge]
        lappend lines "    path [join [path_pins $path_end] { }]"
        puts "\nworst $check, $corner"
        report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
            -fields {slew cap input_pin} -digits 4
    }
}

# ---------------------------------------------------------------- constraint arcs

# Each constraint arc of the domino gates, with the path search and the data edge that reach it
set arcs {
    setup_rising  max fall
    hold_rising   min fall
    setup_falling max rise
    hold_falling  min rise
}
set groups [list \
    1 inputs $block_inputs $data_pins(1) 1 \
    2 level-1 $level1_clocks $data_pins(2) 1 \
    2 inputs $block_inputs $data_pins(2) 0]

lappend lines ""
lappend lines "Constraint arcs of the domino gates"
lappend lines [format "%-14s %-5s %-8s %4s %9s %9s  %s" arc level from pins "tt (ps)" "ss (ps)" "worst endpoint at ss"]
foreach {gate_level from starts ends needed} $groups {
    foreach {arc delay data_edge} $arcs {
        set row [format "%-14s %-5s %-8s" $arc $gate_level $from]
        set pins ""
        set endpoint ""
        foreach corner $corners {
            set path_ends [find_timing_paths -corner $corner -path_delay $delay -from $starts \
                -${data_edge}_to $ends -group_path_count 100000 -endpoint_path_count 1]
            foreach path_end $path_ends {
                if {[arc_of $path_end] ne $arc} {
                    sta::redirect_file_end
                    fail "[get_full_name [$path_end pin]] at $corner is checked by [arc_of $path_end], not $arc"
                }
            }
            set path_end [worst $path_ends]
            if {$path_end eq ""} {
                set slack($corner) none
                continue
            }
            set slack($corner) [picoseconds [$path_end slack]]
            set count [llength [lsort -unique [lmap one $path_ends {get_full_name [$one pin]}]]]
            if {$pins ne "" && $pins != $count} {
                sta::redirect_file_end
                fail "$arc of level $gate_level from $from is timed on $pins pins at one corner and $count at another"
            }
            set pins $count
            set endpoint "[get_full_name [$path_end pin]] [transition [$path_end end_transition]]"
            puts "\n$arc, level $gate_level from $from, $corner"
            report_checks -corner $corner -path_delay $delay -from $starts -${data_edge}_to $ends \
                -format full_clock_expanded -fields {slew cap input_pin} -digits 4
        }
        if {$pins eq ""} {
            if {$needed} {
                sta::redirect_file_end
                fail "no $arc check on level $gate_level from $from"
            }
            continue
        }
        if {"none" in [list $slack(tt) $slack(ss)]} {
            sta::redirect_file_end
            fail "$arc of level $gate_level from $from is timed at one corner only"
        }
        lappend lines [format "%s %4s %9s %9s  %s" $row $pins $slack(tt) $slack(ss) $endpoint]
    }
}
sta::redirect_file_end

set out [open $report.part w]
puts $out [join $lines \n]
close $out
file rename -force $report.part $report
puts "wrote [shown $report] and [shown $paths_report]"
