package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root benches clocked.tcl]
source [file join $root tests helpers.tcl]
set cases [file join $root tests cases clocked]
set run_folder [file join $root build tests clocked]
set corners [spec::corners [file join $root signoff isdor.limits.toml]]

proc case {name} {
    return [file join $::cases $name]
}

# ---------------------------------------------------------------- Liberty

test entry-case {the first entry and the first slews of the case table, in ns} -body {
    clocked::setup_entry [case setup.lib] dom_and4_x1 A CLK
} -result {-0.0841 0.0186 0.0186}

test entry-picoseconds {a table in ps is read in ns} -body {
    lmap value [clocked::setup_entry [case setup_ps.lib] dom_and4_x1 A CLK] {format %.6g $value}
} -result {-0.0841 0.0186 0.0186}

foreach corner_name {tt ss} {
    test entry-committed-$corner_name "the committed $corner_name Liberty gives the first entry that a second reader finds" -body {
        set path [file join $root lib [spec::lib_name [spec::corner $corners $corner_name]]]
        lassign [clocked::setup_entry $path dom_and4_x1 A CLK] value data_slew clock_slew
        list [expr {abs($value - [lindex [arc_table $path dom_and4_x1 A setup_rising CLK] 0 0]) < 1e-9}] $data_slew $clock_slew
    } -result {1 0.0186 0.0186}
}

test entry-missing {a missing Liberty is an error} -body {
    clocked::setup_entry [case none.lib] dom_and4_x1 A CLK
} -returnCodes error -match glob -result {Liberty */none.lib is missing}

test entry-garbled {a table entry that is not a number is an error naming it} -body {
    clocked::setup_entry [case garbled.lib] dom_and4_x1 A CLK
} -returnCodes error -match glob -result {*values is not a number: "0.0x12"}

test entry-no-setup {a pin without a setup_rising table is an error} -body {
    clocked::setup_entry [case no_setup.lib] dom_and4_x1 A CLK
} -returnCodes error -match glob -result {*0 setup_rising groups from CLK, not one}

test entry-no-cell {a Liberty without the cell is an error} -body {
    clocked::setup_entry [case setup.lib] dom_and3_x1 A CLK
} -returnCodes error -match glob -result {*0 groups cell (dom_and3_x1), not one}

# ---------------------------------------------------------------- run

test settings-missing {the bench outside a sign-off run is an error} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {clocked::main} message]
    array set ::env $saved
    list $code $message
} -match glob -result {1 {SIGNOFF_CORNER is not set*}}

test conditions-none {a log without the analysis temperature is an error} -body {
    clocked::conditions "" {}
} -returnCodes error -result {ngspice printed the analysis temperature 0 times, not once}

test conditions-read {the analysis temperature and the supply come from the log} -body {
    clocked::conditions "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\nsupply = 1.08" [spice::values "supply = 1.08"]
} -result {125.0 1.08}

# The sources of a deck at an offset of -0.05 ns: A rises at 0.5 ns and falls at 2.55 ns, CLK
# rises at 2.5 ns, B, C and D stay high, each edge's 50 % crossing where it is asked for
test deck-edges {A rises 2 ns before CLK and falls at the table's offset after it} -body {
    set drivers [waveform::from_liberty [file join $root lib isdor_tt_1p20V_25C.lib]]
    set text [clocked::deck header.spice cells.spice {A B C D CLK VDD VSS Y} 1.2 -0.05 0.0186 0.0186 $drivers]
    set found {}
    foreach name {Va Vclk Vb} {
        regexp -line "^$name \\S+ 0 pwl\\((.*)\\)\$" $text -> points
        lappend found $name [crossings $points 1.2]
    }
    set found
} -result {Va {0.5000 2.5500} Vclk 2.5000 Vb {}}

# ---------------------------------------------------------------- against the characteriser

proc peak {name deck} {
    set folder [spice::session [file join $::run_folder $name] $deck]
    set values [spice::values [lindex [spice::run_all [list $folder] 1] 0]]
    return [spice::value $values $name]
}

# The bench and the characteriser's own setup_rising run, both with A falling at the committed
# tt value at the first slews. The characteriser's run, whose inner nodes start from 0 V after
# its clocked cycle and whose precharge is 0.5 ns shorter, peaks at the 10 % bound or just under
# it, and the bench's milder start peaks no higher and above half of that.
test against-characteriser {the bench's peak of Y lies between half the characteriser's and the characteriser's, which lies within 8 % to 10 % of VDD} -body {
    extracted dom_and4_x1
    set corner [spec::corner $corners tt]
    set vdd [dict get $corner vdd]
    set lib [file join $root lib [spec::lib_name $corner]]
    lassign [clocked::setup_entry $lib dom_and4_x1 A CLK] value data_slew clock_slew
    set drivers [waveform::from_liberty $lib]
    set netlist [char::netlist_path dom_and4_x1]
    set ports [spec::netlist $netlist dom_and4_x1]
    set description [bench::cell dom_and4_x1]

    file mkdir $run_folder
    set header [file join $run_folder header.spice]
    set out [open $header w]
    puts $out [spice::header "* models of tt" $corner {}]
    close $out
    set deck [clocked::deck $header $netlist $ports $vdd $value $data_slew $clock_slew $drivers]
    set bench_peak [expr {[peak y_peak $deck] / $vdd}]

    set constraint [bench::constraint_plan setup_rising $description A $data_slew $clock_slew 0.001 $drivers $vdd]
    set lines [bench::deck_start dom_and4_x1 $corner $netlist $ports $description]
    lappend lines {*}[bench::constraint_trial c $constraint [expr {$value * 1e-9}]]
    set characteriser_peak [expr {[peak c_max [bench::deck_end $lines]] / $vdd}]

    puts [format "bench %.4f, characteriser %.4f of VDD at %.2f ps" $bench_peak $characteriser_peak [expr {$value * 1000}]]
    list [expr {$characteriser_peak > 0.08 && $characteriser_peak <= 0.1}] [expr {$bench_peak <= $characteriser_peak}] \
        [expr {$bench_peak > $characteriser_peak / 2}]
} -result {1 1 1}

cleanupTests
