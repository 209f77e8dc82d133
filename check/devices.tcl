# Finds the MOS devices of a flat row GDS from its layers alone, with the derived layers of
# the 2 um generic technology extraction rules (derived-layer definitions), and holds them to
# the wells, the taps and the two netlists of the cell. The layers are rastered on a grid cut
# at every polygon coordinate, so each derived layer is a bit test on grid cells and every
# boolean and connection is exact to the nanometre.
# Run as: tclsh check/devices.tcl CELL... from the project's root, after make views, signoff
# extract and scripts/row.tcl have written the files it reads.

source [file join [file dirname [file normalize [info script]]] gdsfile.tcl]

namespace eval devices_check {
    # drawn GDS layers and their bits in a grid cell
    variable layer_bits {1/0 1 5/0 2 14/0 4 6/0 8 8/0 16 31/0 32}
    variable activ 1
    variable gatpoly 2
    variable psd 4
    variable cont 8
    variable metal1 16
    variable nwell 32

    # labels on Metal1 name the nets they sit on
    variable label_layer 8

    # MOS models of the kit and their type
    variable models {sg13_lv_nmos n sg13_lv_pmos p sg13_hv_nmos n sg13_hv_pmos p}

    # W and L agree with a netlist within this fraction of the netlist's value, the same 1 %
    # that the lvs check of signoff allows
    variable tolerance 0.01

    # Declared MOS capacitors, as {cell schematic_instance}; only these may tie source to drain
    variable mos_capacitors {}
}

proc devices_check::nm {microns} {
    return [expr {round($microns * 1000.0)}]
}

proc devices_check::um {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

proc devices_check::rect_text {rect} {
    lassign $rect x1 y1 x2 y2
    return "x [um $x1]..[um $x2], y [um $y1]..[um $y2]"
}

proc devices_check::type_name {type} {
    return [expr {$type eq "n" ? "NMOS" : "PMOS"}]
}

# ---------------------------------------------------------------- raster

# Grid of cells cut at every coordinate, one empty margin cell on each side.
# Returns a dict: xs ys (cut coordinates in nm), ny, bits (one integer per cell, index i * ny + j)
proc devices_check::raster {gds} {
    variable layer_bits
    set polygons {}
    set xs {}
    set ys {}
    foreach {layer bit} $layer_bits {
        if {![dict exists $gds layers $layer]} {
            continue
        }
        foreach polygon [dict get $gds layers $layer] {
            set points {}
            foreach {x y} $polygon {
                lappend points [nm $x] [nm $y]
                lappend xs [nm $x]
                lappend ys [nm $y]
            }
            lappend polygons $bit $points
        }
    }
    if {[llength $polygons] == 0} {
        error "the GDS holds none of the layers [dict keys $layer_bits]"
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1000}] {*}$xs [expr {[lindex $xs end] + 1000}]]
    set ys [list [expr {[lindex $ys 0] - 1000}] {*}$ys [expr {[lindex $ys end] + 1000}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    foreach name {xs ys} {
        set index_$name [dict create]
        set k 0
        foreach value [set $name] {
            dict set index_$name $value $k
            incr k
        }
    }

    # even-odd fill, column by column, from the horizontal edges of each polygon
    set bits [lrepeat [expr {$nx * $ny}] 0]
    foreach {bit points} $polygons {
        set columns [dict create]
        set count [llength $points]
        for {set k 0} {$k < $count} {incr k 2} {
            set xa [lindex $points $k]
            set ya [lindex $points $k+1]
            set xb [lindex $points [expr {($k + 2) % $count}]]
            set yb [lindex $points [expr {($k + 3) % $count}]]
            if {$xa != $xb && $ya != $yb} {
                error "polygon {$points} (nm) is not rectilinear"
            }
            if {$ya != $yb || $xa == $xb} {
                continue
            }
            set j [dict get $index_ys $ya]
            set first [dict get $index_xs [expr {min($xa, $xb)}]]
            set last [dict get $index_xs [expr {max($xa, $xb)}]]
            for {set i $first} {$i < $last} {incr i} {
                dict lappend columns $i $j
            }
        }
        dict for {i edges} $columns {
            set edges [lsort -integer $edges]
            if {[llength $edges] % 2} {
                error "polygon {$points} (nm) does not close"
            }
            set base [expr {$i * $ny}]
            foreach {bottom top} $edges {
                for {set j $bottom} {$j < $top} {incr j} {
                    set index [expr {$base + $j}]
                    lset bits $index [expr {[lindex $bits $index] | $bit}]
                }
            }
        }
    }
    return [dict create xs $xs ys $ys ny $ny bits $bits]
}

# Connected pieces of a 0/1 list over the grid; cells connect across a shared edge only.
# Returns {ids pieces}: the piece of each cell (-1 outside) and the cell indices of each piece.
proc devices_check::pieces {mask ny} {
    set count [llength $mask]
    set ids [lrepeat $count -1]
    set pieces {}
    set next 0
    for {set start 0} {$start < $count} {incr start} {
        if {![lindex $mask $start] || [lindex $ids $start] >= 0} {
            continue
        }
        lset ids $start $next
        set queue [list $start]
        for {set k 0} {$k < [llength $queue]} {incr k} {
            set index [lindex $queue $k]
            set j [expr {$index % $ny}]
            set neighbours [list [expr {$index - $ny}] [expr {$index + $ny}]]
            if {$j > 0} {
                lappend neighbours [expr {$index - 1}]
            }
            if {$j < $ny - 1} {
                lappend neighbours [expr {$index + 1}]
            }
            foreach other $neighbours {
                if {$other >= 0 && $other < $count && [lindex $mask $other]
                        && [lindex $ids $other] < 0} {
                    lset ids $other $next
                    lappend queue $other
                }
            }
        }
        lappend pieces $queue
        incr next
    }
    return [list $ids $pieces]
}

# Bounding box of a piece: {i0 j0 i1 j1} in grid indices, inclusive
proc devices_check::piece_box {cells ny} {
    set i0 [set i1 [expr {[lindex $cells 0] / $ny}]]
    set j0 [set j1 [expr {[lindex $cells 0] % $ny}]]
    foreach index $cells {
        set i [expr {$index / $ny}]
        set j [expr {$index % $ny}]
        set i0 [expr {min($i0, $i)}]
        set i1 [expr {max($i1, $i)}]
        set j0 [expr {min($j0, $j)}]
        set j1 [expr {max($j1, $j)}]
    }
    return [list $i0 $j0 $i1 $j1]
}

proc devices_check::box_nm {grid box} {
    lassign $box i0 j0 i1 j1
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    return [list [lindex $xs $i0] [lindex $ys $j0] [lindex $xs $i1+1] [lindex $ys $j1+1]]
}

# Grid cells whose closure holds a point, so a point on a cut line finds both sides
proc devices_check::cells_at {grid x y} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set ny [dict get $grid ny]
    set columns {}
    set rows {}
    set i [lsearch -integer -sorted -bisect $xs $x]
    foreach k [list $i [expr {$i - 1}]] {
        if {$k >= 0 && $k < [llength $xs] - 1 && [lindex $xs $k] <= $x && $x <= [lindex $xs $k+1]} {
            lappend columns $k
        }
    }
    set j [lsearch -integer -sorted -bisect $ys $y]
    foreach k [list $j [expr {$j - 1}]] {
        if {$k >= 0 && $k < [llength $ys] - 1 && [lindex $ys $k] <= $y && $y <= [lindex $ys $k+1]} {
            lappend rows $k
        }
    }
    set result {}
    foreach i $columns {
        foreach j $rows {
            lappend result [expr {$i * $ny + $j}]
        }
    }
    return $result
}

# ---------------------------------------------------------------- derived layers and nets

proc devices_check::find_parent {parents_name node} {
    upvar 1 $parents_name parents
    while {[dict get $parents $node] ne $node} {
        set node [dict get $parents $node]
    }
    return $node
}

# Derived layers, their pieces and the nets of a row. Returns a dict with the grid, the
# piece ids and pieces of gate, ndiff, pdiff, metal, poly and nwell, and net names.
proc devices_check::derive {gds} {
    variable activ
    variable gatpoly
    variable psd
    variable cont
    variable metal1
    variable nwell
    variable label_layer
    set grid [raster $gds]
    set bits [dict get $grid bits]
    set ny [dict get $grid ny]

    set masks [dict create]
    dict set masks gate [lmap b $bits {expr {($b & $activ) && ($b & $gatpoly)}}]
    dict set masks ndiff [lmap b $bits {expr {($b & $activ) && !($b & $gatpoly) && !($b & $psd)}}]
    dict set masks pdiff [lmap b $bits {expr {($b & $activ) && !($b & $gatpoly) && ($b & $psd)}}]
    dict set masks metal [lmap b $bits {expr {($b & $metal1) != 0}}]
    dict set masks poly [lmap b $bits {expr {($b & $gatpoly) != 0}}]
    dict set masks nwell [lmap b $bits {expr {($b & $nwell) != 0}}]

    set derived [dict create grid $grid]
    dict for {name mask} $masks {
        lassign [pieces $mask $ny] ids list
        dict set derived $name ids $ids
        dict set derived $name pieces $list
    }

    # nets: metal, poly and diffusion pieces joined at every contact under Metal1
    set parents [dict create]
    foreach name {metal poly ndiff pdiff} {
        set count [llength [dict get $derived $name pieces]]
        for {set k 0} {$k < $count} {incr k} {
            dict set parents $name:$k $name:$k
        }
    }
    set metal_ids [dict get $derived metal ids]
    set index 0
    foreach b $bits {
        if {($b & $cont) && ($b & $metal1)} {
            set top metal:[lindex $metal_ids $index]
            set bottom ""
            if {($b & $gatpoly) && !($b & $activ)} {
                set bottom poly:[lindex [dict get $derived poly ids] $index]
            } elseif {($b & $activ) && !($b & $gatpoly)} {
                set kind [expr {$b & $psd ? "pdiff" : "ndiff"}]
                set bottom $kind:[lindex [dict get $derived $kind ids] $index]
            }
            if {$bottom ne ""} {
                set upper [find_parent parents $top]
                set lower [find_parent parents $bottom]
                if {$upper ne $lower} {
                    dict set parents $upper $lower
                }
            }
        }
        incr index
    }
    set nets [dict create]
    foreach node [dict keys $parents] {
        dict set nets $node [find_parent parents $node]
    }
    dict set derived nets $nets

    # names from Metal1 labels; a flattened label reads INSTANCE.NAME
    set names [dict create]
    foreach text [dict get $gds texts] {
        lassign $text layer string x y
        if {[lindex [split $layer /] 0] != $label_layer} {
            continue
        }
        set name [lindex [split $string .] end]
        foreach index [cells_at $grid [nm $x] [nm $y]] {
            set piece [lindex $metal_ids $index]
            if {$piece >= 0} {
                set net [dict get $nets metal:$piece]
                if {![dict exists $names $net] || $name ni [dict get $names $net]} {
                    dict lappend names $net $name
                }
                break
            }
        }
    }
    dict set derived names $names
    return $derived
}

proc devices_check::net_of {derived kind piece} {
    return [dict get $derived nets $kind:$piece]
}

proc devices_check::net_names {derived net} {
    if {[dict exists $derived names $net]} {
        return [lsort [dict get $derived names $net]]
    }
    return {}
}

# ---------------------------------------------------------------- devices

# Diffusion pieces beside one side of a gate box, each as "kind id"
proc devices_check::side {derived box side} {
    lassign $box i0 j0 i1 j1
    set ny [dict get $derived grid ny]
    set cells {}
    switch -- $side {
        left {
            for {set j $j0} {$j <= $j1} {incr j} {
                lappend cells [expr {($i0 - 1) * $ny + $j}]
            }
        }
        right {
            for {set j $j0} {$j <= $j1} {incr j} {
                lappend cells [expr {($i1 + 1) * $ny + $j}]
            }
        }
        bottom {
            for {set i $i0} {$i <= $i1} {incr i} {
                lappend cells [expr {$i * $ny + $j0 - 1}]
            }
        }
        top {
            for {set i $i0} {$i <= $i1} {incr i} {
                lappend cells [expr {$i * $ny + $j1 + 1}]
            }
        }
    }
    set diffusion {}
    foreach index $cells {
        foreach kind {ndiff pdiff} {
            set piece [lindex [dict get $derived $kind ids] $index]
            if {$piece >= 0 && "$kind $piece" ni $diffusion} {
                lappend diffusion "$kind $piece"
            }
        }
    }
    return $diffusion
}

proc devices_check::all_cells {derived mask_name cells} {
    set ids [dict get $derived $mask_name ids]
    foreach index $cells {
        if {[lindex $ids $index] < 0} {
            return 0
        }
    }
    return 1
}

proc devices_check::any_cell {derived mask_name cells} {
    set ids [dict get $derived $mask_name ids]
    foreach index $cells {
        if {[lindex $ids $index] >= 0} {
            return 1
        }
    }
    return 0
}

# Devices and the failures of gates that are none. A device is a dict: type (n or p),
# rect (gate, nm), w, l (nm), gate_net, nets (source and drain), cells (gate and its
# diffusion pieces).
proc devices_check::find_devices {derived} {
    set ny [dict get $derived grid ny]
    set devices {}
    set failures {}
    foreach cells [dict get $derived gate pieces] {
        set box [piece_box $cells $ny]
        lassign $box i0 j0 i1 j1
        set rect [box_nm [dict get $derived grid] $box]
        lassign $rect x1 y1 x2 y2
        set where "gate at [rect_text $rect]"
        if {($i1 - $i0 + 1) * ($j1 - $j0 + 1) != [llength $cells]} {
            lappend failures "gate: $where is not a rectangle"
            continue
        }

        set sides {}
        foreach name {left right bottom top} {
            set diffusion [side $derived $box $name]
            if {[llength $diffusion] > 0} {
                dict set sides $name $diffusion
            }
        }
        set names [dict keys $sides]
        if {[lsort $names] eq {left right}} {
            set w [expr {$y2 - $y1}]
            set l [expr {$x2 - $x1}]
        } elseif {[lsort $names] eq {bottom top}} {
            set w [expr {$x2 - $x1}]
            set l [expr {$y2 - $y1}]
        } elseif {[llength $names] == 0} {
            lappend failures "gate: $where has no diffusion beside it"
            continue
        } else {
            lappend failures "gate: $where has diffusion on its [join $names {, }] side, not on exactly two opposite sides"
            continue
        }

        set kinds {}
        set nets {}
        set device_cells $cells
        set broken 0
        dict for {name diffusion} $sides {
            if {[llength $diffusion] != 1} {
                lappend failures "gate: $where has [llength $diffusion] diffusion pieces on its $name side, not one"
                set broken 1
                continue
            }
            lassign [lindex $diffusion 0] kind piece
            lappend kinds $kind
            lappend nets [net_of $derived $kind $piece]
            lappend device_cells {*}[lindex [dict get $derived $kind pieces] $piece]
        }
        if {$broken} {
            continue
        }
        if {[lindex $kinds 0] ne [lindex $kinds 1]} {
            lappend failures "gate: $where has n-type diffusion on one side and p-type on the other"
            continue
        }
        set type [expr {[lindex $kinds 0] eq "ndiff" ? "n" : "p"}]

        set poly [lindex [dict get $derived poly ids] [lindex $cells 0]]
        lappend devices [dict create type $type rect $rect w $w l $l \
            gate_net [net_of $derived poly $poly] nets $nets \
            cells [lsort -integer -unique $device_cells] name "" schematic ""]
    }

    # position order, so that the GDS's own order never shows
    set devices [lsort -command compare_position $devices]
    return [list $devices $failures]
}

proc devices_check::compare_position {a b} {
    lassign [dict get $a rect] ax ay
    lassign [dict get $b rect] bx by
    if {$ax != $bx} {
        return [expr {$ax < $bx ? -1 : 1}]
    }
    if {$ay != $by} {
        return [expr {$ay < $by ? -1 : 1}]
    }
    return 0
}

# Diffusion pieces beside any gate are sources and drains, never taps
proc devices_check::gate_diffusion {derived} {
    set ny [dict get $derived grid ny]
    set used [dict create]
    foreach cells [dict get $derived gate pieces] {
        set box [piece_box $cells $ny]
        foreach name {left right bottom top} {
            foreach item [side $derived $box $name] {
                dict set used $item 1
            }
        }
    }
    return $used
}

# Taps: contacted diffusion pieces beside no gate, n-type wholly in NWell, p-type wholly out.
# Returns {ntap_wells ptaps}: NWell pieces that hold an n-tap, and the p-tap count.
proc devices_check::taps {derived bits} {
    variable cont
    set used [gate_diffusion $derived]
    set nwell_ids [dict get $derived nwell ids]
    set ntap_wells {}
    set ptaps 0
    foreach kind {ndiff pdiff} {
        set piece 0
        foreach cells [dict get $derived $kind pieces] {
            set contacted 0
            foreach index $cells {
                if {[lindex $bits $index] & $cont} {
                    set contacted 1
                    break
                }
            }
            if {$contacted && ![dict exists $used "$kind $piece"]} {
                if {$kind eq "ndiff" && [all_cells $derived nwell $cells]} {
                    lappend ntap_wells [lindex $nwell_ids [lindex $cells 0]]
                } elseif {$kind eq "pdiff" && ![any_cell $derived nwell $cells]} {
                    incr ptaps
                }
            }
            incr piece
        }
    }
    return [list [lsort -integer -unique $ntap_wells] $ptaps]
}

proc devices_check::describe {device} {
    set text "[type_name [dict get $device type]] at [rect_text [dict get $device rect]]"
    set names {}
    if {[dict get $device name] ne ""} {
        lappend names [dict get $device name]
    }
    if {[dict get $device schematic] ne ""} {
        lappend names "schematic [dict get $device schematic]"
    }
    if {[llength $names] > 0} {
        append text " ([join $names {, }])"
    }
    return $text
}

# Well, bulk and tie rules on each device
proc devices_check::device_failures {derived devices cell} {
    variable mos_capacitors
    set bits [dict get $derived grid bits]
    lassign [taps $derived $bits] ntap_wells ptaps
    set nwell_ids [dict get $derived nwell ids]
    set failures {}
    foreach device $devices {
        set what [describe $device]
        set cells [dict get $device cells]
        if {[dict get $device type] eq "p"} {
            if {![all_cells $derived nwell $cells]} {
                lappend failures "well: $what, or its source or drain, lies partly outside NWell"
            } else {
                set well [lindex $nwell_ids [lindex $cells 0]]
                if {$well ni $ntap_wells} {
                    set box [piece_box [lindex [dict get $derived nwell pieces] $well] [dict get $derived grid ny]]
                    lappend failures "bulk: bulk reaches no tap for $what, its NWell piece at [rect_text [box_nm [dict get $derived grid] $box]] holds no n-tap"
                }
            }
        } else {
            if {[any_cell $derived nwell $cells]} {
                lappend failures "well: $what, or its source or drain, lies partly inside NWell"
            } elseif {$ptaps == 0} {
                lappend failures "bulk: bulk reaches no tap for $what, the substrate holds no p-tap"
            }
        }

        lassign [dict get $device nets] source drain
        if {$source eq $drain} {
            set declared [expr {[dict get $device schematic] ne ""
                && [list $cell [dict get $device schematic]] in $mos_capacitors}]
            if {!$declared} {
                set names [net_names $derived $source]
                set net [expr {[llength $names] ? "net [join $names /]" : "one net"}]
                lappend failures "tie: $what has source and drain on $net and is not a declared MOS capacitor"
            }
        }
    }
    return $failures
}

# ---------------------------------------------------------------- netlists

# SPICE number with an optional scale suffix, in nm
proc devices_check::spice_nm {path number text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[tgkmunpfa])?$}
    if {![regexp -nocase $pattern $text -> value suffix]} {
        error "$path line $number: \"$text\" is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$value * $scale * 1e9}]
}

# MOS devices of subcircuit cell: a list of dicts name, type, w, l (nm), gate, nets
proc devices_check::read_netlist {path cell} {
    variable models
    if {![file exists $path]} {
        error "netlist $path is missing"
    }
    set in [open $path]
    set text [read $in]
    close $in

    # continuation lines join the line before
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set devices {}
    set inside ""
    set found 0
    foreach item $lines {
        lassign $item number line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[catch {llength $line}]} {
            error "$path line $number: cannot read \"$line\""
        }
        set first [string tolower [lindex $line 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                error "$path line $number: .subckt inside .subckt $inside"
            }
            set inside [lindex $line 1]
            if {$inside eq ""} {
                error "$path line $number: .subckt without a name"
            }
            if {$inside eq $cell} {
                if {$found} {
                    error "$path line $number: second .subckt $cell"
                }
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$inside eq ""} {
                error "$path line $number: .ends outside a subcircuit"
            }
            set inside ""
            continue
        }
        if {$inside eq ""} {
            if {$first ni {.end .include .lib .global}} {
                error "$path line $number: \"$line\" outside a subcircuit"
            }
            continue
        }
        if {$inside ne $cell} {
            continue
        }

        set letter [string index $first 0]
        if {$letter in {c r}} {
            if {[llength $line] < 4} {
                error "$path line $number: \"$line\" is too short"
            }
            continue
        }
        if {$letter ni {m x}} {
            error "$path line $number: cannot read \"$line\""
        }
        set positional {}
        set parameters [dict create]
        foreach token [lrange $line 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                if {$value eq ""} {
                    error "$path line $number: parameter $key has no value"
                }
                dict set parameters [string tolower $key] $value
            } elseif {[dict size $parameters] > 0} {
                error "$path line $number: \"$token\" after the parameters"
            } else {
                lappend positional $token
            }
        }
        set model [string tolower [lindex $positional end]]
        if {![dict exists $models $model]} {
            error "$path line $number: \"$model\" is not a MOS model of the kit"
        }
        if {[llength $positional] != 5} {
            error "$path line $number: [expr {[llength $positional] - 1}] terminals, a MOS has 4"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$path line $number: no $key="
            }
        }
        set w [spice_nm $path $number [dict get $parameters w]]
        set l [spice_nm $path $number [dict get $parameters l]]
        if {$w <= 0 || $l <= 0} {
            error "$path line $number: W and L must be positive"
        }
        set copies 1
        if {[dict exists $parameters m]} {
            set copies [dict get $parameters m]
            if {![string is integer -strict $copies] || $copies < 1} {
                error "$path line $number: m=$copies is not a whole count"
            }
        }
        if {[dict exists $parameters nf] && [dict get $parameters nf] ne "1"} {
            error "$path line $number: nf=[dict get $parameters nf] is not read; draw and list each finger"
        }
        lassign $positional drain gate source
        for {set k 0} {$k < $copies} {incr k} {
            lappend devices [dict create name [lindex $line 0] type [dict get $models $model] \
                w $w l $l gate $gate nets [list $drain $source]]
        }
    }
    if {$inside ne ""} {
        error "$path: .subckt $inside has no .ends (file cut short?)"
    }
    if {!$found} {
        error "$path has no .subckt $cell"
    }
    return $devices
}

# ---------------------------------------------------------------- comparison

proc devices_check::within {layout listed} {
    variable tolerance
    return [expr {abs($layout - $listed) <= $tolerance * $listed}]
}

proc devices_check::fits {device entry} {
    return [expr {[dict get $device type] eq [dict get $entry type]
        && [within [dict get $device w] [dict get $entry w]]
        && [within [dict get $device l] [dict get $entry l]]}]
}

# How well the labelled nets of a layout device agree with a netlist entry
proc devices_check::agreement {derived device entry} {
    set score 0
    if {[dict get $entry gate] in [net_names $derived [dict get $device gate_net]]} {
        incr score 2
    }
    set layout_nets [dict get $device nets]
    foreach net [dict get $entry nets] {
        foreach other $layout_nets {
            if {$net in [net_names $derived $other]} {
                incr score
                break
            }
        }
    }
    set layout_tied [expr {[lindex $layout_nets 0] eq [lindex $layout_nets 1]}]
    set entry_tied [expr {[lindex [dict get $entry nets] 0] eq [lindex [dict get $entry nets] 1]}]
    if {$layout_tied == $entry_tied} {
        incr score
    }
    return $score
}

proc devices_check::mismatch {device entry} {
    return [expr {abs([dict get $device w] - [dict get $entry w]) / [dict get $entry w]
        + abs([dict get $device l] - [dict get $entry l]) / [dict get $entry l]}]
}

# Augmenting path of a bipartite matching; match maps an entry to its device
proc devices_check::augment {device candidates_name match_name seen_name} {
    upvar 1 $candidates_name candidates $match_name match $seen_name seen
    foreach entry [dict get $candidates $device] {
        if {[dict exists $seen $entry]} {
            continue
        }
        dict set seen $entry 1
        if {![dict exists $match $entry]
                || [augment [dict get $match $entry] candidates match seen]} {
            dict set match $entry $device
            return 1
        }
    }
    return 0
}

proc devices_check::type_counts {items} {
    set counts [dict create n 0 p 0]
    foreach item $items {
        dict incr counts [dict get $item type]
    }
    return "[dict get $counts n] NMOS and [dict get $counts p] PMOS"
}

# Pairs the devices with a netlist's entries, as multisets of type, W and L within the
# tolerance, by a maximum bipartite matching. Among the entries that fit a device, the one
# whose labelled nets agree best is tried first. Returns a dict from device index to entry index.
proc devices_check::pair {derived devices entries} {
    set candidates [dict create]
    set k 0
    foreach device $devices {
        set ranked {}
        set e 0
        foreach entry $entries {
            if {[fits $device $entry]} {
                lappend ranked [list [agreement $derived $device $entry] [mismatch $device $entry] $e]
            }
            incr e
        }
        set ranked [lsort -integer -index 2 $ranked]
        set ranked [lsort -real -index 1 $ranked]
        set ranked [lsort -integer -decreasing -index 0 $ranked]
        dict set candidates $k [lmap item $ranked {lindex $item 2}]
        incr k
    }
    set match [dict create]
    for {set k 0} {$k < [llength $devices]} {incr k} {
        set seen [dict create]
        augment $k candidates match seen
    }
    set pairs [dict create]
    dict for {entry device} $match {
        dict set pairs $device $entry
    }
    return $pairs
}

proc devices_check::compare_entries {a b} {
    foreach key {type w l} {
        set x [dict get $a $key]
        set y [dict get $b $key]
        if {$x ne $y} {
            if {$key eq "type"} {
                return [string compare $x $y]
            }
            return [expr {$x < $y ? -1 : 1}]
        }
    }
    return [string compare -nocase [dict get $a name] [dict get $b name]]
}

# Failures of a pairing: counts by type, then every device and entry left unpaired
proc devices_check::size_failures {devices entries pairs rule path} {
    variable tolerance
    set failures {}
    set percent [format %g [expr {$tolerance * 100}]]
    set layout_counts [type_counts $devices]
    set listed_counts [type_counts $entries]
    if {$layout_counts ne $listed_counts} {
        lappend failures "$rule: the layout has $layout_counts, $path lists $listed_counts"
    }

    set k 0
    foreach device $devices {
        if {![dict exists $pairs $k]} {
            set message "$rule: [describe $device] with W [um [dict get $device w]] L [um [dict get $device l]] has no device in $path within $percent %"
            set nearest ""
            foreach entry [lsort -command compare_entries $entries] {
                if {[dict get $entry type] ne [dict get $device type]} {
                    continue
                }
                if {$nearest eq "" || [mismatch $device $entry] < [mismatch $device $nearest]} {
                    set nearest $entry
                }
            }
            if {$nearest ne ""} {
                append message " (nearest [dict get $nearest name], W [um [dict get $nearest w]] L [um [dict get $nearest l]])"
            }
            lappend failures $message
        }
        incr k
    }

    set paired [dict values $pairs]
    set unpaired {}
    set e 0
    foreach entry $entries {
        if {$e ni $paired} {
            lappend unpaired $entry
        }
        incr e
    }
    foreach entry [lsort -command compare_entries $unpaired] {
        lappend failures "$rule: [dict get $entry name] of $path, [type_name [dict get $entry type]] W [um [dict get $entry w]] L [um [dict get $entry l]], has no device in the layout within $percent %"
    }
    return $failures
}

# ---------------------------------------------------------------- whole cell

# Every rule on one cell's row. Returns {devices failures}; each failure starts with its rule
# (gate, well, bulk, tie, extracted, schematic or devices). Inputs that cannot be read are errors.
proc devices_check::cell {cell row_gds extracted_path schematic_path} {
    set gds [gdsfile::read_gds $row_gds]
    set extracted [read_netlist $extracted_path $cell]
    set schematic [read_netlist $schematic_path $cell]

    set derived [derive $gds]
    lassign [find_devices $derived] devices failures
    if {[llength $devices] == 0 && [llength $failures] == 0
            && [llength $extracted] == 0 && [llength $schematic] == 0} {
        return [list {} [list "devices: the row holds no MOS device and neither netlist lists one, so nothing was checked"]]
    }

    # every failure names a device by its netlist instances, so the pairing comes first
    set extracted_pairs [pair $derived $devices $extracted]
    set schematic_pairs [pair $derived $devices $schematic]
    set named {}
    set k 0
    foreach device $devices {
        foreach {key pairs entries} [list name $extracted_pairs $extracted \
                schematic $schematic_pairs $schematic] {
            if {[dict exists $pairs $k]} {
                dict set device $key [dict get [lindex $entries [dict get $pairs $k]] name]
            }
        }
        lappend named $device
        incr k
    }
    set devices $named

    lappend failures {*}[device_failures $derived $devices $cell]
    lappend failures {*}[size_failures $devices $extracted $extracted_pairs extracted $extracted_path]
    lappend failures {*}[size_failures $devices $schematic $schematic_pairs schematic $schematic_path]
    return [list $devices $failures]
}

proc devices_check::device_line {device} {
    set name [dict get $device name]
    if {$name eq ""} {
        set name -
    }
    set line [format "%-6s %s W %s L %s at %s" $name [type_name [dict get $device type]] \
        [um [dict get $device w]] [um [dict get $device l]] [rect_text [dict get $device rect]]]
    if {[dict get $device schematic] ne ""} {
        append line ", schematic [dict get $device schematic]"
    }
    return $line
}

proc devices_check::main {cells} {
    if {[llength $cells] == 0} {
        puts "check-devices: no cells given"
        return 1
    }
    set failed 0
    foreach cell $cells {
        set row build/rows/${cell}_row.gds
        set extracted build/extracted/$cell.spice
        set schematic cells/$cell.spice
        if {[catch {cell $cell $row $extracted $schematic} result]} {
            puts "$cell: FAIL, the check could not run: $result"
            incr failed
            continue
        }
        lassign $result devices failures
        if {[llength $failures] == 0} {
            puts "$cell: pass, [llength $devices] devices match $extracted and $schematic"
        } else {
            puts "$cell: FAIL"
            foreach message $failures {
                puts "    $message"
            }
            incr failed
        }
        foreach device $devices {
            puts "    [device_line $device]"
        }
    }
    puts "check-devices: [llength $cells] cells, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [devices_check::main $argv]
}
