package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root upset sizing.tcl]
set cases [file join $root tests cases]

proc case_lines {name} {
    set text [spec::read_text [file join $::cases $name] "test case"]
    return [upset::subckt $text dom_and2_x1]
}

# ---------------------------------------------------------------- devices

test roles-drawn {the skeleton's devices are found by their connections} -body {
    lassign [case_lines sizing_gate.spice] ports lines
    dict map {role indexes} [sizing::roles dom_and2_x1 $lines] {
        lmap index $indexes {lindex [lindex $lines $index] 0}
    }
} -result {out_n X1 pre X3 out_p X4 stack {X5 X6} foot X7}

test roles-missing {a netlist without a precharge device is an error} -body {
    lassign [case_lines sizing_no_precharge.spice] ports lines
    sizing::roles dom_and2_x1 $lines
} -returnCodes error -result {the netlist of dom_and2_x1 has no pre device}

test roles-twice {a netlist with two precharge devices is an error} -body {
    lassign [case_lines sizing_two_precharge.spice] ports lines
    sizing::roles dom_and2_x1 $lines
} -returnCodes error -result {the netlist of dom_and2_x1 has 2 pre devices, not one}

# By hand: 0.3 um to 0.74 um scales the areas by 2.4667 (0.102 pF to 0.2516 pF, 61.5 fF to
# 151.7 fF) and grows each perimeter by 0.88 um (1.28 to 2.16, 0.71 to 1.59)
test resized-by-hand {a wider device scales its areas with W and grows its perimeters by twice the change} -body {
    sizing::resized "X1 Y dyn VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=61.5f ps=0.71u w=0.3u l=0.13u" 0.74
} -result {X1 Y dyn VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=151.7f ps=1.59u w=0.74u l=0.13u}

test resized-narrower {a narrower device shrinks the same way} -body {
    sizing::resized "X4 Y dyn VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2009p ps=1.53u w=1.12u l=0.13u" 0.56
} -result {X4 Y dyn VDD VDD sg13_lv_pmos ad=0.1904p pd=1.8u as=0.10045p ps=0.41u w=0.56u l=0.13u}

test resized-no-width {a device with no W is an error} -body {
    sizing::resized "X1 Y dyn VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u l=0.13u" 0.74
} -returnCodes error -result {a device gives no W: X1 Y dyn VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u l=0.13u}

test resized-width-twice {a device with two W is an error} -body {
    sizing::resized "X1 Y dyn VSS VSS sg13_lv_nmos w=0.3u w=0.4u l=0.13u" 0.74
} -returnCodes error -match glob -result {a device gives W twice:*}

test resized-not-um {a width that is not in um is an error} -body {
    sizing::resized "X1 Y dyn VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u w=300n l=0.13u" 0.74
} -returnCodes error -result {w=300n is not in um}

test variant-stack {a stack width applies to every stack device, and the rest stay as extracted} -body {
    lassign [case_lines sizing_gate.spice] ports lines
    set text [sizing::variant dom_and2_x1 $ports $lines {stack 1.3} s130]
    list [lindex [split $text \n] 0] [regexp -all {w=1.3u} $text] [regexp -all {w=1.04u} $text] [lindex [split $text \n] end]
} -result {{.subckt dom_and2_x1_s130 CLK A B Y VDD VSS} 2 1 {.ends dom_and2_x1_s130}}

test variant-unknown-role {an unknown device role is an error} -body {
    lassign [case_lines sizing_gate.spice] ports lines
    sizing::variant dom_and2_x1 $ports $lines {keeper 0.6} k
} -returnCodes error -result {unknown device role keeper}

# ---------------------------------------------------------------- delays

test sides-two-and-four {the FO4 stage holds every data input but A at the gate's side level} -body {
    set found {}
    foreach {inputs side} {2 vdrv 4 vdrv 4 0} {
        set sizing::inputs $inputs
        set sizing::side $side
        lappend found [sizing::sides]
    }
    set found
} -result {vdrv {vdrv vdrv vdrv} {0 0 0}}

test stage-four-inputs {a four-input gate and its loads each name an instance, eight ports and a subcircuit} -body {
    set sizing::inputs 4
    set sizing::side 0
    lmap line [lrange [sizing::stage s_drawn dom_or4_x1] 5 6] {llength $line}
} -result {10 10}

proc printed {pairs} {
    spice::values [join [lmap {name value} $pairs {format "%s = %s" $name $value}] \n]
}

test ratios-worse-edge {the kit cell's delay is its worse edge, whichever edge that is} -body {
    set names {drawn}
    list [format %.4f [dict get [sizing::ratios [printed {kit_rise 80e-12 kit_fall 100e-12 s_drawn_eval 90e-12}] $names] drawn ratio]] \
        [format %.4f [dict get [sizing::ratios [printed {kit_rise 100e-12 kit_fall 80e-12 s_drawn_eval 90e-12}] $names] drawn ratio]]
} -result {0.9000 0.9000}

test ratios-missing {a sizing without its evaluate delay is an error} -body {
    sizing::ratios [printed {kit_rise 80e-12 kit_fall 100e-12}] {drawn}
} -returnCodes error -result {ngspice gave no value for s_drawn_eval}

test ratios-not-positive {an evaluate delay that is not positive is an error} -body {
    sizing::ratios [printed {kit_rise 80e-12 kit_fall 100e-12 s_drawn_eval -1e-12}] {drawn}
} -returnCodes error -result {the evaluate delay of drawn is not positive}

test unknown-sizing {a sizing that the list does not hold is an error} -body {
    sizing::main dom_and2_x1 tt [file join $root build tests sizing] no_such
} -returnCodes error -result {no sizing is named no_such}

test unknown-gate {a gate that the sizing does not know is an error} -body {
    sizing::main dom_and9_x1 tt [file join $root build tests sizing]
} -returnCodes error -result {the sizing knows no gate dom_and9_x1}

cleanupTests
