package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root upset upset.tcl]
set cases [file join $root tests cases]
set run_folder [file join $root build tests upset]
file mkdir $run_folder

# A probe that upsets from a threshold on, counting its calls
proc threshold_probe {threshold value} {
    incr ::probes
    return [expr {$value >= $threshold}]
}

proc constant_probe {outcome value} {
    incr ::probes
    return $outcome
}

proc read_case {name} {
    return [spec::read_text [file join $::cases $name] "test case"]
}

# Opens a session on the stand-in for ngspice, which answers from a case file
proc fake_session {name} {
    set channel [open [list | [info nameofexecutable] [file join $::cases upset_fake_ngspice.tcl] \
        [file join $::cases $name] 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set pipe::session [dict create channel $channel count 0]
}

proc watched_run {} {
    return [dict create end 3e-9 pwl {} strikes {} watch y held low from 1e-9 probes {} keeper 0 \
        integral "" stop 1]
}

proc fake_run {name} {
    fake_session $name
    set code [catch {upset::transient [watched_run] 1.2} result]
    pipe::close_session
    return -code $code $result
}

# A corner's header as signoff writes it, without the parts the tests do not load
proc write_header {path process temp vdd} {
    set lines [split [spice::header "* $process" [dict create process $process temp $temp vdd $vdd] {}] \n]
    if {$temp eq ""} {
        set lines [lsearch -all -inline -not -glob $lines .temp*]
    }
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}

set extracted [file join $root build extracted dom_and2_x1.spice]
set description {next A series {B} parallel {}}

# ---------------------------------------------------------------- searches

test wiring-sum {the wiring on dyn sums the capacitors that reach it, in fF, whatever their unit} -body {
    format %.4f [upset::wiring_ff {
        "Cw1 A dyn 1.5e-16"
        "Cw2 dyn VSS 0.3f"
        "Cw3 B kg 1e-16"
        "Cw4 dyn n1 20a"
        "X1 dyn A n1 VSS sg13_lv_nmos w=1u l=0.13u"
    } dyn]
} -result 0.4700

test wiring-none {a node that no capacitor reaches is an error} -body {
    upset::wiring_ff {"Cw3 B kg 1e-16"} dyn
} -returnCodes error -result {no capacitor reaches dyn}

test wiring-garbled {a capacitor value that is not a SPICE value is an error} -body {
    upset::wiring_ff {"Cw1 A dyn 1.5e-16x"} dyn
} -returnCodes error -result {"1.5e-16x" is not a SPICE value}

test wiring-extra-word {a capacitor line with a fifth word is an error} -body {
    upset::wiring_ff {"Cw1 A dyn 1.5e-16 m=2"} dyn
} -returnCodes error -result {a capacitor line of four words was expected: Cw1 A dyn 1.5e-16 m=2}

test bisect-no-edge-high {a bracket with no upset at its high end fails instead of giving a number} -body {
    upset::bisect {constant_probe 0} 0.1 200.0 11 log
} -returnCodes error -match glob -result {the bracket 0.1 to 200.0 holds no edge: the outcome at 200.0 is 0}

test bisect-no-edge-low {a bracket that upsets at its low end fails instead of giving a number} -body {
    upset::bisect {constant_probe 1} 0.0 1.2 9 linear
} -returnCodes error -match glob -result {the bracket 0.0 to 1.2 holds no edge: the outcome at 0.0 is 1}

test charge-threshold {a threshold of 7.8 fC is found within the last halving, in 13 runs} -body {
    set ::probes 0
    set result [upset::critical_charge {threshold_probe 7.8}]
    list [expr {abs([dict get $result value] / 7.8 - 1) < 0.004}] \
        [expr {[dict get $result low] < 7.8 && 7.8 <= [dict get $result high]}] $::probes
} -result {1 1 13}

test charge-above {a node that survives 200 fC is reported above it, after one run} -body {
    set ::probes 0
    list [upset::critical_charge {constant_probe 0}] $::probes
} -result {{above 200.0} 1}

test charge-least {a node that upsets at 0.1 fC fails the study} -body {
    upset::critical_charge {constant_probe 1}
} -returnCodes error -result {the node upsets at 0.1 fC, the least charge of the search}

test least-first {the least over states, the least first} -body {
    upset::least {{value 6.1} {value 20.3} {value 28.6}}
} -result {value 6.1 above 0}

test least-last {the least over states, the least last} -body {
    upset::least {{value 28.6} {value 20.3} {value 6.1}}
} -result {value 6.1 above 0}

test least-above {a state above the range counts as its top, in both orders} -body {
    list [upset::least {{above 200.0} {value 14.5}}] [upset::least {{value 14.5} {above 200.0}}]
} -result {{value 14.5 above 0} {value 14.5 above 0}}

test least-all-above {a node above the range in every state gives a lower bound} -body {
    upset::least {{above 200.0} {above 200.0}}
} -result {value 200.0 above 1}

test least-none {no state is an error} -body {
    upset::least {}
} -returnCodes error -result {no critical charge to take the least of}

test reference-weaker-high {the weaker reference state, held high weaker} -body {
    dict get [upset::least {{value 52.3} {value 65.6}}] value
} -result 52.3

test reference-weaker-low {the weaker reference state, held low weaker} -body {
    dict get [upset::least {{value 65.6} {value 52.3}}] value
} -result 52.3

test ratio-just-under {a node 0.2 % short of the reference gives a ratio just under 1.0} -body {
    set ratio [upset::ratio {value 52.2 above 0} 52.3]
    list [format %.4f $ratio] [expr {$ratio < 1.0}]
} -result {0.9981 1}

test ratio-just-over {a node 0.2 % past the reference gives a ratio just over 1.0} -body {
    set ratio [upset::ratio {value 52.4 above 0} 52.3]
    list [format %.4f $ratio] [expr {$ratio >= 1.0}]
} -result {1.0019 1}

test ratio-no-reference {a reference of no charge is an error} -body {
    upset::ratio {value 5.0 above 0} 0.0
} -returnCodes error -result {the reference critical charge is 0.0 fC}

test amplitude-sense {10 fC over the 150 ps and 20 ps pulse: out of a node held high, into one held low} -body {
    list [format %.4e [upset::amplitude 10.0 high]] [format %.4e [upset::amplitude 10.0 low]]
} -result {7.6923e-05 -7.6923e-05}

# ---------------------------------------------------------------- noise windows

test noise-inside {a noise voltage inside the window passes} -body {
    upset::noise_problems {{{dom_and2_x1 drawn} 0.4031 0.5625}} 0.50
} -result {}

test noise-just-below {a noise voltage 0.1 mV under the window fails} -body {
    upset::noise_problems {{{dom_and2_x1 drawn} 0.4031 0.5625}} 0.4030
} -result {{the noise voltage 0.4030 V lies outside the window of dom_and2_x1 drawn (0.4031 to 0.5625 V)}}

test noise-just-above {a noise voltage 0.1 mV over the window fails} -body {
    upset::noise_problems {{{dom_and2_x1 drawn} 0.4031 0.5625}} 0.5626
} -result {{the noise voltage 0.5626 V lies outside the window of dom_and2_x1 drawn (0.4031 to 0.5625 V)}}

test noise-narrow-first {of two windows, the narrower one first decides} -body {
    upset::noise_problems {{a 0.40 0.52} {b 0.39 0.59}} 0.53
} -result {{the noise voltage 0.5300 V lies outside the window of a (0.4000 to 0.5200 V)}}

test noise-narrow-last {of two windows, the narrower one last decides} -body {
    upset::noise_problems {{b 0.39 0.59} {a 0.40 0.52}} 0.53
} -result {{the noise voltage 0.5300 V lies outside the window of a (0.4000 to 0.5200 V)}}

test noise-no-overlap {windows that do not overlap fail} -body {
    lindex [upset::noise_problems {{a 0.40 0.45} {b 0.46 0.55}} 0.455] end
} -result {the windows do not overlap (the highest low end is 0.4600 V, the lowest high end 0.4500 V)}

test noise-no-window {no window measured fails} -body {
    upset::noise_problems {} 0.5
} -result {{no noise window was measured}}

# ---------------------------------------------------------------- netlists

test variant-keeper2 {the doubled keeper has W, AD and AS doubled and L and the perimeters as drawn} -body {
    lassign [upset::subckt [read_case upset_two_keepers.spice] dom_and2_x1] ports lines
    set lines [lsearch -all -inline -not -glob $lines X9*]
    set text [upset::variant dom_and2_x1 $ports $lines keeper2]
    lsearch -inline -all [split $text \n] {X2 *}
} -result {{X2 VDD kg dyn VDD sg13_lv_pmos ad=0.204p pd=1.28u as=176f ps=0.88u w=0.6u l=0.83u pre_layout=0}}

test variant-nokeeper {the keeper is removed and every other line stays} -body {
    lassign [upset::subckt [read_case upset_two_keepers.spice] dom_and2_x1] ports lines
    set lines [lsearch -all -inline -not -glob $lines X9*]
    set text [split [upset::variant dom_and2_x1 $ports $lines nokeeper] \n]
    list [lindex $text 0] [lsearch -all -glob $text {X2 *}] [expr {[llength $lines] - ([llength $text] - 2)}]
} -result {{.subckt dom_and2_x1_nokeeper CLK A B Y VDD VSS} {} 1}

test netlist-no-dyn {a netlist with no net dyn fails} -body {
    lassign [upset::subckt [read_case upset_no_dyn.spice] dom_and2_x1] ports lines
    upset::variant dom_and2_x1 $ports $lines keeper2
} -returnCodes error -result {the netlist of dom_and2_x1 has no device on the net dyn}

test netlist-no-kg {a netlist with no net kg fails} -body {
    lassign [upset::subckt [read_case upset_no_kg.spice] dom_and2_x1] ports lines
    upset::variant dom_and2_x1 $ports $lines nokeeper
} -returnCodes error -result {the netlist of dom_and2_x1 has no device on the net kg}

test netlist-two-keepers {two keepers fail} -body {
    lassign [upset::subckt [read_case upset_two_keepers.spice] dom_and2_x1] ports lines
    upset::variant dom_and2_x1 $ports $lines keeper2
} -returnCodes error -result {the netlist of dom_and2_x1 has 2 keepers (PMOS from VDD to dyn with its gate on kg), not one}

test netlist-no-subckt {a netlist without the gate fails} -body {
    upset::subckt [read_case upset_two_keepers.spice] dom_and3_x1
} -returnCodes error -result {the netlist holds no subcircuit dom_and3_x1}

test netlist-no-ends {a subcircuit with no .ends fails} -body {
    upset::subckt ".subckt dom_and2_x1 CLK A B Y VDD VSS\nX0 VSS dyn kg VSS sg13_lv_nmos w=0.3u l=0.13u" dom_and2_x1
} -returnCodes error -result {the netlist of dom_and2_x1 has no .ends}

test gate-unknown {a gate the study has no pin roles for fails} -body {
    upset::gate dom_nand9_x1
} -returnCodes error -result {the study does not know the domino gate dom_nand9_x1}

test levels-states {input levels of dom_and2_x1 in each state} -body {
    lmap state {precharge evaluate_hold evaluate_on noise} {upset::levels $description $state 1.2 0.5}
} -result {{CLK 0 B 0 A 0} {CLK 1.2 B 1.2 A 0} {CLK 1.2 B 1.2 A 1.2} {CLK 1.2 B 1.2 A 0.5}}

# ---------------------------------------------------------------- ngspice output

test output-good {a run that crosses vdd/2 is an upset} -body {
    set result [fake_run upset_fake_good.txt]
    list [dict get $result upset] [dict get $result extreme]
} -result {1 0.7163731}

test output-garbled {a garbled value fails} -body {
    fake_run upset_fake_garbled.txt
} -returnCodes error -result {ngspice gave watched as "7.16.3731e-01", not a finite number}

test output-failed-measure {a failed measure fails} -body {
    fake_run upset_fake_failed_measure.txt
} -returnCodes error -match glob -result {ngspice: Error: measure  watched  max(TRIG) : out of interval (after: print run_end)}

test output-missing {a measure that ngspice never prints fails} -body {
    fake_run upset_fake_missing.txt
} -returnCodes error -result {ngspice gave no value for watched}

test output-twice {a measure printed twice fails} -body {
    fake_run upset_fake_twice.txt
} -returnCodes error -result {ngspice printed watched 2 times}

test output-short {a run with no upset that ends before its window closes fails} -body {
    fake_run upset_fake_short.txt
} -returnCodes error -result {the run ended at 2.1e-09 s before its window closed at 3e-09 s, with no upset}

test output-ended {ngspice ending before it answers fails} -body {
    fake_run upset_fake_ended.txt
} -returnCodes error -match glob -result {ngspice ended before it answered: *}

test conditions-wrong-temperature {a circuit at 27 C when the corner is at 125 C fails} -body {
    fake_session upset_fake_conditions.txt
    set code [catch {upset::load [file join $cases upset_fake_conditions.txt] "dom_and2_x1, drawn" 125 1.08} result]
    pipe::close_session
    if {$code} {
        error $result
    }
    return $result
} -returnCodes error -match glob -result {dom_and2_x1, drawn runs at 27.0 C, and the corner is at 125 C}

test conditions-wrong-supply {a circuit at 1.2 V when the corner is at 1.08 V fails} -body {
    upset::hold_conditions "dom_and2_x1, drawn" {temp 125.0 vdd 1.2} 125 1.08
} -returnCodes error -result {dom_and2_x1, drawn runs at 1.2 V, and the corner is at 1.08 V}

test conditions-no-temperature {an operating point that prints no temperature fails} -body {
    upset::conditions {{v(vdd) = 1.080000e+00}}
} -returnCodes error -result {ngspice printed the analysis temperature 0 times, not once}

# ---------------------------------------------------------------- ngspice sessions

test session-wrong-temperature {a circuit loaded in the session without the corner's temperature runs at 27 C and fails} -body {
    set folder [file join $run_folder wrong_temperature]
    file mkdir $folder
    set header [file join $folder header.spice]
    write_header $header ss "" 1.08
    set path [file join $folder gate.cir]
    set out [open $path w]
    puts $out [upset::gate_circuit "wrong temperature" $header $extracted "" dom_and2_x1 \
        {CLK A B Y VDD VSS} $description drawn]
    close $out
    upset::open_session $folder
    set code [catch {upset::load $path "dom_and2_x1, drawn" 125 1.08} result]
    pipe::close_session
    if {$code} {
        error $result
    }
    return $result
} -returnCodes error -match glob -result {dom_and2_x1, drawn runs at 27.0 C, and the corner is at 125 C}

# A copy of the extracted dom_and2_x1 whose keeper is 3.0/0.13 um, about 60 times the drawn one
proc strong_keeper_netlist {path} {
    set in [open $::extracted]
    set text [read $in]
    close $in
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ VDD kg dyn VDD sg13_lv_pmos} $line]} {
            regsub {w=\S+ l=\S+} $line {w=3.0u l=0.13u} line
        }
        lappend lines $line
    }
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}

proc delay_at_ss {name netlist} {
    set folder [file join $::run_folder $name]
    file mkdir $folder
    set header [file join $folder header.spice]
    write_header $header ss 125 1.08
    set path [file join $folder gate.cir]
    set out [open $path w]
    puts $out [upset::gate_circuit $name $header $netlist "" dom_and2_x1 {CLK A B Y VDD VSS} $::description drawn]
    close $out
    upset::open_session $folder
    set code [catch {
        upset::load $path $name 125 1.08
        upset::evaluate_delay $::description 1.08
    } result]
    pipe::close_session
    return -code $code $result
}

test keeper-strong {a keeper strong enough to stop evaluation is reported as not evaluating, with no delay} -body {
    set netlist [file join $run_folder strong_keeper.spice]
    strong_keeper_netlist $netlist
    delay_at_ss strong_keeper $netlist
} -result {}

# 504.5 ps is the keeper bench's figure at ss after the resize of dom_and2_x1 (signoff sim)
test keeper-drawn {the drawn keeper evaluates at ss, near the 504.5 ps of the keeper bench} -body {
    set delay [delay_at_ss drawn_keeper $extracted]
    expr {abs($delay * 1e12 - 504.5) < 10}
} -result 1

# ---------------------------------------------------------------- the reference against a hand calculation

# The study's figures of the last sign-off run at one corner
proc study_figures {corner} {
    set path [file join $::root build signoff isdor spec upset $corner command.log]
    if {![file exists $path]} {
        error "$path is missing: run signoff run signoff/isdor.toml first"
    }
    set in [open $path]
    set figures [spice::values [read $in]]
    close $in
    return $figures
}

# Restoring current of the kit inverter's NMOS at vdd/2 on its drain, gate at vdd, tt
proc restoring_current {} {
    set netlist [file join $::root build extracted sg13g2_inv_1.spice]
    lassign [upset::subckt [spec::read_text $netlist netlist] sg13g2_inv_1] ports lines
    set device [lsearch -inline -regexp $lines {sg13_lv_nmos}]
    if {$device eq ""} {
        error "$netlist has no NMOS"
    }
    set words [regexp -all -inline {\S+} $device]
    set line "[lindex $words 0] y a 0 0 [join [lrange $words 5 end]]"
    set deck [join [list [spice::header "restoring current" {process tt temp 25 vdd 1.2} {}] \
        "Vy y 0 0.6" "Va a 0 1.2" $line ".control" "set num_threads=1" "op" "print i(vy)" ".endc" ".end"] \n]
    set folder [spice::session [file join $::run_folder restoring] $deck]
    set log [lindex [spice::run_all [list $folder] 1] 0]
    return [expr {-[spice::value [spice::values $log] i(vy)]}]
}

# Wiring capacitance on Y of the extracted kit inverter, F
proc output_wiring {} {
    lassign [upset::subckt [spec::read_text [file join $::root build extracted sg13g2_inv_1.spice] netlist] sg13g2_inv_1] ports lines
    set total 0.0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase C* [lindex $words 0]] && "Y" in [lrange $words 1 2]} {
            set total [expr {$total + [lindex $words 3]}]
        }
    }
    return $total
}

# Input capacitance of sg13g2_inv_1's A pin in the kit's typical Liberty, pF
proc pin_capacitance {} {
    set lib [file join $spice::pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set text [spec::read_text $lib "the kit's Liberty"]
    set start [string first "cell (sg13g2_inv_1)" $text]
    if {$start < 0} {
        error "$lib has no sg13g2_inv_1"
    }
    if {![regexp {pin \(A\) \{[^\}]*?\n\s*capacitance : ([0-9.eE+-]+);} [string range $text $start end] -> capacitance]} {
        error "$lib gives no capacitance of sg13g2_inv_1 pin A"
    }
    return $capacitance
}

# First-order critical charge of a node of capacitance C held by a restoring current I. The
# strike's tail, about (Q / tau) exp(-t / tau), charges the node while it is larger than I, so
# the node takes Q - I tau (1 + ln(Q / (I tau))), and it upsets once that reaches C vdd / 2.
proc hand_charge {capacitance current vdd} {
    set held [expr {$current * $template::upset_fall_tau}]
    set need [expr {$capacitance * $vdd / 2.0}]
    set low $held
    set high [expr {$held + 100 * $need}]
    for {set k 0} {$k < 60} {incr k} {
        set q [expr {($low + $high) / 2.0}]
        if {$q - $held * (1 + log($q / $held)) > $need} {
            set high $q
        } else {
            set low $q
        }
    }
    return [expr {($low + $high) / 2.0 * 1e15}]
}

test reference-hand {the reference held low at tt lies within 15 % of a hand calculation} -body {
    set capacitance [expr {4 * [pin_capacitance] * 1e-12 + [output_wiring]}]
    set current [restoring_current]
    set hand [hand_charge $capacitance $current 1.2]
    set simulated [spice::value [study_figures tt] reference_low_fc]
    set miss [expr {$simulated / $hand - 1}]
    if {abs($miss) > 0.15} {
        error [format "simulated %.1f fC, hand %.1f fC (C %.2f fF, I %.0f uA)" $simulated $hand \
            [expr {$capacitance * 1e15}] [expr {$current * 1e6}]]
    }
    return ok
} -result ok

test reference-hand-half {the hand calculation tells a doubled or halved charge apart} -body {
    set capacitance [expr {4 * [pin_capacitance] * 1e-12 + [output_wiring]}]
    set hand [hand_charge $capacitance [restoring_current] 1.2]
    set simulated [spice::value [study_figures tt] reference_low_fc]
    list [expr {abs(2 * $simulated / $hand - 1) > 0.15}] [expr {abs(0.5 * $simulated / $hand - 1) > 0.15}] \
        [expr {abs([spice::value [study_figures tt] reference_high_fc] / $hand - 1) > 0.15}]
} -result {1 1 1}

# ---------------------------------------------------------------- the study's inputs

# Runs the study with the given settings in place of signoff's, and returns its last line
proc study_run {settings} {
    set folder [file join $::run_folder study_inputs]
    file mkdir $folder
    set header [file join $folder header.spice]
    write_header $header tt 25 1.2
    set environment [dict create SIGNOFF_CORNER tt SIGNOFF_VDD 1.2 SIGNOFF_TEMP 25 SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST $::extracted SIGNOFF_DIR $folder]
    dict for {name value} $settings {
        if {$value eq ""} {
            dict unset environment $name
        } else {
            dict set environment $name $value
        }
    }
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $environment
    set code [catch {exec [info nameofexecutable] [file join $::root upset study.tcl] 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $code [lindex $lines end]]
}

test study-no-setting {the study outside signoff, with no corner given, fails} -body {
    study_run {SIGNOFF_CORNER ""}
} -result {1 {upset study FAILED: SIGNOFF_CORNER is not set: the study runs as a command bench of signoff}}

test study-garbled-supply {a supply that is no number fails} -body {
    study_run {SIGNOFF_VDD 1.2V}
} -result {1 {upset study FAILED: SIGNOFF_VDD is not a number: "1.2V"}}

test study-no-noise-voltage {a corner with no noise voltage in the template fails} -body {
    study_run {SIGNOFF_CORNER nokit}
} -result {1 {upset study FAILED: tech/template.tcl gives no noise voltage for the corner nokit}}

test study-no-netlist {a missing netlist fails} -body {
    lindex [study_run [list SIGNOFF_NETLIST [file join $run_folder no_such.spice]]] 1
} -match glob -result {upset study FAILED: the bench's netlist */no_such.spice is missing}

test study-no-reference {a netlist without the reference inverter fails} -body {
    study_run {}
} -result {1 {upset study FAILED: the bench's netlist holds no sg13g2_inv_1}}

# ---------------------------------------------------------------- window and keeper time against plain decks

# A batch deck of its own for the drawn dom_and2_x1 at tt in the evaluate hold state, with A at a
# level and a charge (fC) into kg; prints Y's highest level after 1 ns and kg's crossings of 0.6 V
proc plain_deck {name level charge} {
    set amplitude [expr {-$charge * 1e-15 / 130e-12}]
    set lines [list [spice::header "upset $name" {process tt temp 25 vdd 1.2} [list $::extracted]] \
        "Vdd vdd 0 1.2" "Vclk clk 0 1.2" "Va a 0 $level" "Vb b 0 1.2" "Xdut clk a b y vdd 0 dom_and2_x1"]
    set ics {v(xdut.dyn)=1.2}
    for {set k 1} {$k <= 4} {incr k} {
        lappend lines "Xload$k clk y vdd y$k vdd 0 dom_and2_x1"
        lappend ics v(xload$k.dyn)=1.2
    }
    lappend lines "Ikg xdut.kg 0 exp(0 $amplitude 1n 20p 1n 150p)" ".ic [join $ics]" \
        ".control" "set num_threads=1" "tran 0.5p 3n 0 5p" "meas tran y_top max v(y) from=1n to=3n"
    if {$charge > 0} {
        lappend lines "meas tran kg_up when v(xdut.kg)=0.6 rise=1 from=1n" "meas tran kg_down when v(xdut.kg)=0.6 fall=1 from=1n"
    }
    lappend lines ".endc" ".end"
    return [spice::session [file join $::run_folder plain $name] [join $lines \n]]
}

test window-high-plain {10 mV either side of the study's high window end at tt, a deck of its own keeps dyn and loses it} -body {
    set high [spice::value [study_figures tt] dom_and2_x1_drawn_window_high_v]
    set folders [list [plain_deck below [expr {$high - 0.01}] 0] [plain_deck above [expr {$high + 0.01}] 0]]
    lassign [spice::run_all $folders 2] below above
    list [expr {[spice::value [spice::values $below] y_top] < 0.6}] [expr {[spice::value [spice::values $above] y_top] > 0.6}]
} -result {1 1}

test keeper-time-plain {the time 200 fC on kg holds the keeper off at tt agrees with a deck of its own within 10 ps} -body {
    set study [spice::value [study_figures tt] dom_and2_x1_drawn_keeper_off_ps]
    set log [lindex [spice::run_all [list [plain_deck keeper 0 200]] 1] 0]
    set values [spice::values $log]
    set plain [expr {([spice::value $values kg_down] - [spice::value $values kg_up]) * 1e12}]
    if {abs($plain - $study) > 10} {
        error [format "the study gives %.1f ps and the deck %.1f ps" $study $plain]
    }
    return ok
} -result ok

cleanupTests
