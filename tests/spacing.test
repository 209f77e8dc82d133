package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root upset spacing.tcl]
set cases [file join $root tests cases]
set cell_gds [file join $root build gds dom_and2_x1.gds]
set klayout_script [file join $root tests spacing_klayout.py]

proc python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# Lines "net_a net_b distance" of the KLayout route as a list of triples
proc klayout_spacing {gds nets} {
    set output [exec [python] $::klayout_script $gds {*}$nets 2>@1]
    return [split [string trim $output] \n]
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

# Net a in the middle; net b has a near NMOS diffusion 0.3 um left of and 0.4 um above a's
# corner (0.500 um apart) and a far one 0.8 um to its right, joined by one Metal1 hook.
set net_a {
    1/0 {2.0 0.0 3.0 1.0}
    6/0 {2.42 0.42 2.58 0.58}
    8/0 {2.3 0.3 2.7 0.7}
}
set near_b {
    1/0 {0.7 1.4 1.7 2.4}
    6/0 {1.12 1.82 1.28 1.98}
}
set far_b {
    1/0 {3.8 0.0 4.8 1.0}
    6/0 {4.22 0.42 4.38 0.58}
}
set metal_b {
    8/0 {1.0 1.7 1.4 3.0}
    8/0 {1.0 2.6 4.5 3.0}
    8/0 {4.1 0.3 4.5 3.0}
}
set labels {{8/25 a 2.5 0.5} {8/25 b 2.5 2.8}}

# Mirrored about x = 2.5, so the near piece comes last in the grid instead of first
proc mirrored {items} {
    set result {}
    foreach {layer rect} $items {
        lassign $rect x1 y1 x2 y2
        lappend result $layer [list [expr {5.0 - $x2}] $y1 [expr {5.0 - $x1}] $y2]
    }
    return $result
}

proc mirrored_texts {texts} {
    return [lmap text $texts {
        lassign $text layer string x y
        list $layer $string [expr {5.0 - $x}] $y
    }]
}

# A copy of the cell GDS with one more Metal1 label
proc relabelled {name x y} {
    set gds [gdsfile::read_gds $::cell_gds]
    dict lappend gds texts [list 8/25 $name $x $y]
    return $gds
}

# ---------------------------------------------------------------- dom_and2_x1

test dom_and2-routes-agree {every pair of dyn, Y and kg agrees with KLayout within 0.005 um} -body {
    set measured [spacing::measure $cell_gds {dyn Y kg}]
    set lines [klayout_spacing $cell_gds {dyn Y kg}]
    set apart {}
    foreach triple $measured line $lines {
        lassign $triple first second distance
        lassign $line other_first other_second other_distance
        if {$first ne $other_first || $second ne $other_second
                || abs($distance - $other_distance) > 0.005} {
            lappend apart [list $triple $line]
        }
    }
    list [llength $measured] [llength $lines] $apart
} -result {3 3 {}}

# From cells/dom_and2_x1.mag, in 5 nm units: dyn drains the A NMOS through ndiff rect
# 279 54 347 262, and kg sits on ndiff rect 471 64 539 124. Their y spans overlap, so the
# spacing is the x gap (471 - 347) / 200 = 0.620 um. The pdiff of the two nets (rects
# 115 552 191 612 and 471 552 539 612) lie 1.400 um apart.
test dom_and2-by-hand {dyn to kg as worked out from the .mag} -body {
    lsearch -inline -index 1 [spacing::measure $cell_gds {dyn Y kg}] kg
} -result {dyn kg 0.620}

test dom_and2-pair-order {the pairs come in the order of the nets given} -body {
    lmap triple [spacing::measure $cell_gds {kg dyn Y}] {lrange $triple 0 1}
} -result {{kg dyn} {kg Y} {dyn Y}}

# ---------------------------------------------------------------- least distance in both orders

test order-far-alone {the far piece alone is 0.800 um from net a} -body {
    spacing::measure_gds [memory_gds [concat $net_a $far_b $metal_b] $labels] {a b} memory
} -result {{a b 0.800}}

test order-near-first {the near piece first in the GDS gives 0.500 um} -body {
    spacing::measure_gds [memory_gds [concat $net_a $near_b $far_b $metal_b] $labels] {a b} memory
} -result {{a b 0.500}}

test order-near-last {the near piece last in the GDS gives 0.500 um} -body {
    spacing::measure_gds [memory_gds [concat $metal_b $far_b $near_b $net_a] $labels] {b a} memory
} -result {{b a 0.500}}

test order-near-first-mirrored {mirrored, the near piece first in the GDS gives 0.500 um} -body {
    set items [mirrored [concat $net_a $near_b $far_b $metal_b]]
    spacing::measure_gds [memory_gds $items [mirrored_texts $labels]] {a b} memory
} -result {{a b 0.500}}

test order-near-last-mirrored {mirrored, the near piece last in the GDS gives 0.500 um} -body {
    set items [mirrored [concat $metal_b $far_b $near_b $net_a]]
    spacing::measure_gds [memory_gds $items [mirrored_texts $labels]] {b a} memory
} -result {{b a 0.500}}

# ---------------------------------------------------------------- failures

test gds-missing {a missing GDS is an error} -body {
    spacing::measure [file join $cases spacing_no_such.gds] {dyn Y kg}
} -returnCodes error -match glob -result {GDS *spacing_no_such.gds is missing}

test gds-garbled {a GDS cut short after its header is an error} -body {
    spacing::measure [file join $cases spacing_garbled.gds] {dyn Y kg}
} -returnCodes error -match glob -result {*spacing_garbled.gds: truncated*}

test label-missing {a net with no label is an error} -body {
    spacing::measure $cell_gds {dyn Q kg}
} -returnCodes error -match glob -result {*dom_and2_x1.gds: no Metal1 label names net Q}

test label-two-nets {a name on two different nets is an error} -body {
    spacing::measure_gds [relabelled dyn 2.505 1.6] {dyn Y kg} $cell_gds
} -returnCodes error -match glob -result {*dom_and2_x1.gds: label dyn sits on 2 different nets}

test label-same-net {two names on one net are an error} -body {
    spacing::measure_gds [relabelled out 3.59 1.69] {dyn Y out} $cell_gds
} -returnCodes error -match glob -result {*dom_and2_x1.gds: Y and out label the same net}

test net-no-diffusion {a labelled net with no diffusion is an error} -body {
    spacing::measure $cell_gds {dyn A}
} -returnCodes error -match glob -result {*dom_and2_x1.gds: net A holds no ndiff or pdiff}

test nets-one {a single net is an error} -body {
    spacing::measure $cell_gds {dyn}
} -returnCodes error -match glob -result {*dom_and2_x1.gds: spacing needs two nets or more*}

# ---------------------------------------------------------------- KLayout route failures

set klayout_failures {
    missing     {spacing_no_such.gds {dyn Y}}   {*GDS *spacing_no_such.gds is missing*}
    garbled     {spacing_garbled.gds {dyn Y}}   {*spacing_garbled.gds: *}
    no-label    {dom_and2_x1 {dyn Q}}           {*no Metal1 label names net Q*}
    no-diffusion {dom_and2_x1 {dyn A}}          {*net A holds no diffusion*}
}
foreach {name input pattern} $klayout_failures {
    test klayout-$name "the KLayout route exits non-zero: $name" -body {
        lassign $input file nets
        set gds [expr {$file eq "dom_and2_x1" ? $cell_gds : [file join $cases $file]}]
        list [catch {klayout_spacing $gds $nets} message] $message
    } -match glob -result [list 1 $pattern]
}

cleanupTests
