# Setup of falling A against rising CLK of dom_and4_x1 from a clocked start, the command of the
# sign-off bench "clocked". CLK is low from power-up and A rises in the precharge 2 ns before CLK
# rises, so the stack's inner nodes hold only what that precharge gives them. A then falls at
# the committed Liberty's setup_rising value at the first constraint slews, and the run prints
# the peak of Y as a share of the supply, which a cell that meets its setup keeps within 10 %.

set bench_folder [file dirname [file normalize [info script]]]
set root [file dirname $bench_folder]
foreach part {spec spice waveform} {
    source [file join $root char $part.tcl]
}
source [file join $root scripts liberty.tcl]

namespace eval clocked {
    variable cell dom_and4_x1
    variable pin A
    variable clock CLK
    variable load_ff 1.0

    # A's rise, CLK's rise (50 % points, ns) and the time that Y has to settle after the race
    variable data_rise 0.5
    variable clock_rise 2.5
    variable settle 2.0

    variable max_step 1e-12
}

proc clocked::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: the bench runs as a command bench of signoff"
    }
    return $::env($name)
}

# The first entry of the setup_rising table of a data pin against the clock, with the first
# constraint slews of both pins, all in ns
proc clocked::setup_entry {path cell pin clock} {
    set library [liberty::read $path]
    set unit [liberty::time_unit $path $library]
    set templates [liberty::templates $path $library]
    set group [liberty::named $path $library cell $cell]
    set pin_group [dict get [liberty::pins $path $group] $pin]
    set found {}
    foreach timing [liberty::children $pin_group timing] {
        if {[liberty::attribute $timing timing_type] eq "setup_rising"
                && [liberty::attribute $timing related_pin] eq $clock} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        liberty::problem $path $pin_group "[llength $found] setup_rising groups from $clock, not one"
    }
    set tables [liberty::children [lindex $found 0] fall_constraint]
    if {[llength $tables] != 1} {
        liberty::problem $path [lindex $found 0] "[llength $tables] fall_constraint tables, not one"
    }
    set table [liberty::table $path $templates [lindex $tables 0]]
    set value [lindex [dict get $table values] 0 0]
    set slews [lmap index [dict get $table indices] {expr {[lindex $index 0] * $unit}}]
    return [list [expr {$value * $unit}] {*}$slews]
}

proc clocked::deck {header netlist ports vdd value data_slew clock_slew drivers} {
    variable cell
    variable pin
    variable clock
    variable load_ff
    variable data_rise
    variable clock_rise
    variable settle
    variable max_step
    set data_fall [expr {$clock_rise - $value}]
    set end [expr {max($clock_rise, $data_fall) + $settle}]
    set rise_row [waveform::nearest [dict get $drivers rise] $data_slew]
    set fall_row [waveform::nearest [dict get $drivers fall] $data_slew]
    set clock_row [waveform::nearest [dict get $drivers rise] $clock_slew]

    set lines [list "* $cell setup of falling $pin against rising $clock from a clocked start" \
        ".include $header" ".include $netlist" ".options num_threads=1 $spice::options" "Vvdd vdd 0 {vdd}"]
    set nodes [dict create VDD vdd VSS 0]
    foreach port $ports {
        if {$port in {VDD VSS}} {
            continue
        }
        set node [string tolower $port]
        dict set nodes $port $node
        if {$port eq $pin} {
            set points [waveform::source 0 [list [list $data_rise $rise_row $data_slew] \
                [list $data_fall $fall_row $data_slew]] 0.0 $vdd]
        } elseif {$port eq $clock} {
            set points [waveform::source 0 [list [list $clock_rise $clock_row $clock_slew]] 0.0 $vdd]
        } elseif {$port ne "Y"} {
            set points [list 0 $vdd]
        } else {
            continue
        }
        lappend lines "V$node $node 0 pwl([join [spice::format_points $points]])"
    }
    lappend lines "Xdut [join [lmap port $ports {dict get $nodes $port}]] $cell" \
        [format "Cload y 0 %gf" $load_ff] \
        .control "set num_threads=1" [spice::tran [expr {$end * 1e-9}] $max_step] \
        "meas tran y_peak max v(y) from=0 to=[format %.6gn $end]" "meas tran supply find v(vdd) at=0" .endc .end
    return [join $lines \n]
}

# Temperature and supply of the run, from the log
proc clocked::conditions {text values} {
    set temps [regexp -all -inline -line {Doing analysis at TEMP = (\S+)} $text]
    if {[llength $temps] != 2} {
        error "ngspice printed the analysis temperature [expr {[llength $temps] / 2}] times, not once"
    }
    return [list [spec::number [lindex $temps 1] "the analysis temperature"] [spice::value $values supply]]
}

proc clocked::main {} {
    variable cell
    variable pin
    variable clock
    set corner [dict create name [setting SIGNOFF_CORNER] \
        vdd [spec::number [setting SIGNOFF_VDD] SIGNOFF_VDD] temp [spec::number [setting SIGNOFF_TEMP] SIGNOFF_TEMP]]
    set vdd [dict get $corner vdd]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    spec::read_text $header "the corner's header"
    set ports [spec::netlist $netlist $cell]

    set lib [file join $::root lib [spec::lib_name $corner]]
    lassign [setup_entry $lib $cell $pin $clock] value data_slew clock_slew
    set drivers [waveform::from_liberty $lib]
    set folder [spice::session [file join [setting SIGNOFF_DIR] clocked] \
        [deck $header $netlist $ports $vdd $value $data_slew $clock_slew $drivers]]
    set text [lindex [spice::run_all [list $folder] 1] 0]
    set values [spice::values $text]
    lassign [conditions $text $values] temp at_vdd
    puts [format "run at %.2f C and %.4f V, the corner at %.2f C and %.4f V" $temp $at_vdd [dict get $corner temp] $vdd]
    if {abs($temp - [dict get $corner temp]) > 0.01 || abs($at_vdd - $vdd) > 1e-4} {
        error "the run is not at the corner's temperature and supply"
    }

    set name [string tolower "${cell}_${pin}_setup_rising"]
    puts [format "%s_ps = %.6g" $name [expr {$value * 1000}]]
    puts [format "%s_data_slew_ps = %.6g" $name [expr {$data_slew * 1000}]]
    puts [format "%s_clock_slew_ps = %.6g" $name [expr {$clock_slew * 1000}]]
    puts [format "%s_y_peak_frac = %.6g" $name [expr {[spice::value $values y_peak] / $vdd}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clocked::main} message]} {
        puts stderr "clocked bench: $message"
        exit 1
    }
}
