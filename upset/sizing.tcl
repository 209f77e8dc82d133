# Sizes for a domino gate's output inverter, precharge device, stack and foot, from the upset
# study. Each sizing is a copy of the gate's extracted subcircuit with those devices' widths
# changed, as the study makes its second keeper sizing, and gets the critical charges that the
# sizing rule names and its FO4 evaluate delay against the kit cell's, at one corner.
# Run from the project's root after make lib and signoff extract of the kit cell:
#   tclsh upset/sizing.tcl GATE CORNER OUT_FOLDER ?SIZING...?

set sizing_folder [file dirname [file normalize [info script]]]
source [file join $sizing_folder study.tcl]

namespace eval sizing {
    variable root [file dirname $::sizing_folder]
    # each gate's kit cell, its data inputs, and the level of the inputs other than A in the FO4
    # stage
    variable gates {
        dom_and2_x1 {kit sg13g2_and2_1 inputs 2 side vdrv}
        dom_or2_x1 {kit sg13g2_or2_1 inputs 2 side 0}
        dom_and3_x1 {kit sg13g2_and3_1 inputs 3 side vdrv}
        dom_and4_x1 {kit sg13g2_and4_1 inputs 4 side vdrv}
        dom_or4_x1 {kit sg13g2_or4_1 inputs 4 side 0}
    }
    variable gate ""
    variable kit ""
    variable side ""
    variable inputs 2

    # the nodes and states that the sizing rule holds to the target
    variable rule {y precharge y evaluate_hold y evaluate_on dyn precharge dyn evaluate_on}

    # the sizes tried for each gate, um: output NMOS and PMOS, precharge PMOS, each stack NMOS, foot
    variable tried [dict create]
    dict set tried dom_and2_x1 {
        drawn {}
        n074 {out_n 0.74}
        n104 {out_n 1.04}
        n074_pre080 {out_n 0.74 pre 0.80}
        n074_pre112 {out_n 0.74 pre 1.12}
        n074_pre080_p130 {out_n 0.74 pre 0.80 out_p 1.30}
        n074_pre080_s130 {out_n 0.74 pre 0.80 stack 1.30 foot 1.30}
        n074_pre080_p130_s130 {out_n 0.74 pre 0.80 out_p 1.30 stack 1.30 foot 1.30}
        n068_pre090 {out_n 0.68 pre 0.90}
        n074_pre090 {out_n 0.74 pre 0.90}
        n068_pre100 {out_n 0.68 pre 1.00}
        n068_pre100_p130_s140 {out_n 0.68 pre 1.00 out_p 1.30 stack 1.40 foot 1.40}
        n070_pre100 {out_n 0.70 pre 1.00}
        n069_pre102 {out_n 0.69 pre 1.02}
        n070_pre104 {out_n 0.70 pre 1.04}
    }
    dict set tried dom_and3_x1 {
        drawn {}
        n064 {out_n 0.64}
        pre096 {pre 0.96}
    }
    dict set tried dom_and4_x1 {
        drawn {}
        n064 {out_n 0.64}
        n072 {out_n 0.72}
        pre096 {pre 0.96}
        pre090 {pre 0.90}
        s130 {stack 1.30 foot 1.30}
    }
    dict set tried dom_or4_x1 {
        drawn {}
        n064 {out_n 0.64}
        pre096 {pre 0.96}
        pre090 {pre 0.90}
    }
    dict set tried dom_or2_x1 {
        drawn {}
        n060 {out_n 0.60}
        n060_pre090 {out_n 0.60 pre 0.90}
        n064_pre096 {out_n 0.64 pre 0.96}
        pre090 {pre 0.90}
        pre110 {pre 1.10}
        n074_pre110 {out_n 0.74 pre 1.10}
    }
    variable sizings {}
}

# ---------------------------------------------------------------- variants

# Index of each device of the skeleton in a subcircuit's lines, by its connections
proc sizing::roles {name lines} {
    set found [dict create]
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        lassign $words device drain gate source bulk model
        if {[string match -nocase {[xm]*} $device]} {
            set ends [lsort [list $drain $source]]
            set role ""
            if {[string match *nmos $model] && $gate eq "dyn" && $ends eq {VSS Y}} {
                set role out_n
            } elseif {[string match *pmos $model] && $gate eq "dyn" && $ends eq {VDD Y}} {
                set role out_p
            } elseif {[string match *pmos $model] && $gate eq "CLK" && $ends eq {VDD dyn}} {
                set role pre
            } elseif {[string match *nmos $model] && $gate eq "CLK" && "VSS" in $ends} {
                set role foot
            } elseif {[string match *nmos $model] && $gate ni {CLK dyn kg} && "VSS" ni $ends} {
                set role stack
            }
            if {$role ne ""} {
                dict lappend found $role $index
            }
        }
        incr index
    }
    foreach role {out_n out_p pre foot stack} {
        if {![dict exists $found $role]} {
            error "the netlist of $name has no $role device"
        }
    }
    foreach role {out_n out_p pre foot} {
        if {[llength [dict get $found $role]] != 1} {
            error "the netlist of $name has [llength [dict get $found $role]] $role devices, not one"
        }
    }
    return $found
}

# A device line with its width set to width (um): the drain and source areas scale with the
# width and their perimeters grow by twice the change
proc sizing::resized {line width} {
    set words [regexp -all -inline {\S+} $line]
    set old ""
    foreach word $words {
        if {[regexp -nocase {^w=(.*)$} $word -> value]} {
            if {$old ne ""} {
                error "a device gives W twice: $line"
            }
            set old [micrometres $value $word]
        }
    }
    if {$old eq ""} {
        error "a device gives no W: $line"
    }
    set factor [expr {$width / $old}]
    set edited {}
    foreach word $words {
        if {[regexp -nocase {^(ad|as)=(.*)$} $word -> key value]} {
            set word $key=[upset::scaled $value $factor]
        } elseif {[regexp -nocase {^(pd|ps)=(.*)$} $word -> key value]} {
            set word $key=[format %.6gu [expr {[micrometres $value $word] + 2 * ($width - $old)}]]
        } elseif {[regexp -nocase {^w=} $word]} {
            set word w=[format %.6gu $width]
        }
        lappend edited $word
    }
    return [join $edited]
}

# A length given in um, as Magic writes widths and perimeters
proc sizing::micrometres {value word} {
    lassign [upset::spice_value $value] mantissa suffix
    if {[string tolower $suffix] ne "u"} {
        error "$word is not in um"
    }
    return [expr {double($mantissa)}]
}

# A copy of the gate's subcircuit named NAME_SUFFIX with the devices of each role at a width
proc sizing::variant {name ports lines sizes suffix} {
    set roles [roles $name $lines]
    dict for {role width} $sizes {
        if {![dict exists $roles $role]} {
            error "unknown device role $role"
        }
        foreach index [dict get $roles $role] {
            lset lines $index [resized [lindex $lines $index] $width]
        }
    }
    return [join [list ".subckt ${name}_$suffix [join $ports]" {*}$lines ".ends ${name}_$suffix"] \n]
}

# ---------------------------------------------------------------- evaluate delay

# One FO4 stage as the kit bench builds it: A from a kit inverter chain rises with the other data
# input at the gate's side level, and four copies of the same subcircuit load Y on their A pins
proc sizing::stage {prefix subckt} {
    set sides [sides]
    return [list \
        "V$prefix ${prefix}_vdd 0 {vdd}" \
        "X${prefix}_c1 ${prefix}_cm s_clock vdrv 0 sg13g2_inv_1" \
        "X${prefix}_c2 ${prefix}_clk ${prefix}_cm vdrv 0 sg13g2_inv_1" \
        "X${prefix}_a1 ${prefix}_am s_data vdrv 0 sg13g2_inv_1" \
        "X${prefix}_a2 ${prefix}_a ${prefix}_am vdrv 0 sg13g2_inv_1" \
        "X$prefix ${prefix}_clk ${prefix}_a $sides ${prefix}_y ${prefix}_vdd 0 $subckt" \
        {*}[lmap k {1 2 3 4} {format "X%s_l%d %s_clk %s_y %s %s_l%d vdrv 0 %s" $prefix $k $prefix $prefix $sides $prefix $k $subckt}] \
        ".meas tran ${prefix}_eval trig v(${prefix}_a) val={vdd/2} rise=1 td=1.75n targ v(${prefix}_y) val={vdd/2} rise=1 td=1.75n"]
}

# The level of every data input but A, in port order
proc sizing::sides {} {
    variable side
    variable inputs
    return [join [lrepeat [expr {$inputs - 1}] $side]]
}

proc sizing::delay_deck {corner netlists names} {
    variable kit
    set sides [sides]
    set lines [list [spice::header "FO4 evaluate delay of each sizing at [dict get $corner name]" $corner $netlists]]
    lappend lines "Vdrv vdrv 0 {vdd}" "Vkit kit_vdd 0 {vdd}" \
        "Vclock s_clock 0 pulse(0 {vdd} 1.5n 50p 50p 1.95n 4n)" \
        "Vdata s_data 0 pulse(0 {vdd} 2n 50p 50p 0.95n 20n)" \
        "Xkit_a1 kit_am s_data vdrv 0 sg13g2_inv_1" "Xkit_a2 kit_a kit_am vdrv 0 sg13g2_inv_1" \
        "Xkit kit_x kit_a $sides kit_vdd 0 $kit" \
        {*}[lmap k {1 2 3 4} {format "Xkit_l%d kit_l%d kit_x %s vdrv 0 %s" $k $k $sides $kit}] \
        ".meas tran kit_rise trig v(kit_a) val={vdd/2} rise=1 td=1.75n targ v(kit_x) val={vdd/2} rise=1 td=1.75n" \
        ".meas tran kit_fall trig v(kit_a) val={vdd/2} fall=1 td=1.75n targ v(kit_x) val={vdd/2} fall=1 td=1.75n"
    foreach name $names {
        lappend lines {*}[stage s_$name [subckt_name $name]]
    }
    lappend lines ".control" "set num_threads=1" "tran 1p 4.5n 0 2p" "quit" ".endc" ".end"
    return [join $lines \n]
}

proc sizing::subckt_name {name} {
    variable gate
    return [expr {$name eq "drawn" ? $gate : "${gate}_$name"}]
}

# Delay ratio of each sizing: its evaluate delay over the kit cell's worse edge
proc sizing::ratios {values names} {
    set kit [expr {max([spice::value $values kit_rise], [spice::value $values kit_fall])}]
    if {$kit <= 0} {
        error "the kit cell's delay is not positive"
    }
    set found [dict create kit_ps [expr {$kit * 1e12}]]
    foreach name $names {
        set delay [spice::value $values s_${name}_eval]
        if {$delay <= 0} {
            error "the evaluate delay of $name is not positive"
        }
        dict set found $name [dict create delay_ps [expr {$delay * 1e12}] ratio [expr {$delay / $kit}]]
    }
    return $found
}

# ---------------------------------------------------------------- critical charges

proc sizing::charges {name path description corner noise} {
    variable rule
    set vdd [dict get $corner vdd]
    upset::load $path $name [dict get $corner temp] $vdd
    set found [dict create]
    foreach {node state} $rule {
        if {![dict exists $found checked $state]} {
            upset::hold_state $name $description $state $vdd $noise
            dict set found checked $state 1
        }
        dict set found $node $state [upset::node_charge $description $state $vdd $noise $node]
    }
    pipe::send remcirc
    dict unset found checked
    return $found
}

# ---------------------------------------------------------------- main

proc sizing::main {gate_name corner_name folder args} {
    variable root
    variable gate
    variable kit
    variable side
    variable inputs
    variable gates
    variable tried
    variable sizings
    variable rule
    if {![dict exists $gates $gate_name]} {
        error "the sizing knows no gate $gate_name"
    }
    set gate $gate_name
    set kit [dict get $gates $gate kit]
    set side [dict get $gates $gate side]
    set inputs [dict get $gates $gate inputs]
    set sizings [dict get $tried $gate]
    if {[llength $args]} {
        set chosen [dict create]
        foreach name $args {
            if {![dict exists $sizings $name]} {
                error "no sizing is named $name"
            }
            dict set chosen $name [dict get $sizings $name]
        }
        set sizings $chosen
    }
    set corner [spec::corner [spec::corners [file join $root signoff isdor.limits.toml]] $corner_name]
    set vdd [dict get $corner vdd]
    set noise [dict get $template::upset_noise_v $corner_name]
    set extracted [file join $root build extracted]
    foreach cell [list $gate sg13g2_inv_1 $kit] {
        spec::read_text [file join $extracted $cell.spice] "the extracted netlist of $cell"
    }
    file delete -force $folder
    file mkdir $folder

    set netlist [spec::read_text [file join $extracted $gate.spice] "the extracted netlist of $gate"]
    lassign [upset::subckt $netlist $gate] ports lines
    set variants {}
    dict for {name sizes} $sizings {
        if {$name ne "drawn"} {
            lappend variants [variant $gate $ports $lines $sizes $name]
        }
    }
    set variants_path [file join $folder variants.spice]
    study::write_file $variants_path [join $variants \n]
    set header_path [file join $folder header.spice]
    study::write_file $header_path [spice::header "* $corner_name" $corner {}]
    set netlists [lmap cell [list $gate sg13g2_inv_1 $kit] {file join $extracted $cell.spice}]

    # delays first, in batch
    set names [dict keys $sizings]
    set deck [spice::session [file join $folder delay] [delay_deck $corner [list {*}$netlists $variants_path] $names]]
    set ratios [ratios [spice::values [lindex [spice::run_all [list $deck] 1] 0]] $names]

    # critical charges in one pipe session
    set description [upset::gate $gate]
    lassign [upset::subckt [spec::read_text [file join $extracted sg13g2_inv_1.spice] netlist] sg13g2_inv_1] reference_ports
    set reference_path [file join $folder reference.cir]
    study::write_file $reference_path [upset::reference_circuit "sizing: reference" $header_path \
        [file join $extracted sg13g2_inv_1.spice] $reference_ports]
    upset::open_session $folder
    set target [study::reference $reference_path [dict get $corner temp] $vdd]
    puts [format "target %.2f fC at %s; kit delay %.1f ps" $target $corner_name [dict get $ratios kit_ps]]
    dict for {name sizes} $sizings {
        set path [file join $folder $name.cir]
        set suffix [expr {$name eq "drawn" ? "drawn" : $name}]
        study::write_file $path [upset::gate_circuit "sizing: $name" $header_path [file join $extracted $gate.spice] \
            $variants_path $gate $ports $description $suffix]
        set charges [charges $name $path $description $corner $noise]
        set cells {}
        foreach {node state} $rule {
            lappend cells [study::charge_text [dict get $charges $node $state]]
        }
        puts [format "sizing %s at %s: %s; delay %.1f ps, ratio %.3f; %s" $name $corner_name \
            [join [lmap {node state} $rule cell $cells {format "%s %s %s" $node $state $cell}] {, }] \
            [dict get $ratios $name delay_ps] [dict get $ratios $name ratio] [expr {$sizes eq "" ? "as drawn" : $sizes}]]
    }
    pipe::close_session
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main {*}$argv} message]} {
        puts "sizing FAILED: $message"
        catch {pipe::close_session}
        exit 1
    }
}
