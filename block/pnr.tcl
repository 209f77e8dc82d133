# Places and routes the domino tree on the Isdor row: openroad -no_init -exit block/pnr.tcl, from the project's root

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]

set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set tech_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set out [file join $root build block]
file mkdir $out

set tap_cell tap
set end_cell fill1
set utilisation 0.70
set placement_density 0.85
set route_seed 7
set route_iterations 64
set_thread_count 2

# margin between core and die in sites and tracks, so that the core keeps both grids
set margin_sites 8
set margin_tracks 8

# power straps across the rails
set strap_layer Metal4
set strap_width 1.20
set strap_pitch 12.48
set strap_offset 3.12

# libraries, netlist and constraints
read_lef $tech_lef
read_lef [file join $root lef $template::site_name.lef]
foreach lef [lsort [glob [file join $root lef *.lef]]] {
    if {[file tail $lef] ne "$template::site_name.lef"} {
        read_lef $lef
    }
}
read_liberty [file join $root lib isdor_tt_1p20V_25C.lib]
read_verilog [file join $root block tree.v]
link_design tree
read_sdc [file join $root block block.sdc]
set block [ord::get_db_block]

# floorplan: whole rows and sites, at the wanted utilisation or just above
set site_area [expr {$template::site_width * $template::row_height}]
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set core_sites [expr {$cell_area / $utilisation / $site_area}]
set rows [expr {max(1, round(sqrt($core_sites * $template::site_width / $template::row_height)))}]
set row_sites [expr {int(floor($core_sites / $rows))}]
set core_width [expr {$row_sites * $template::site_width}]
set core_height [expr {$rows * $template::row_height}]
set margin_x [expr {$margin_sites * $template::site_width}]
set margin_y [expr {$margin_tracks * $template::track_pitch}]
initialize_floorplan -site $template::site_name \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
puts [format "floorplan: %d rows of %d sites, core %.2f x %.2f um, die %.2f x %.2f um, utilisation %.1f %%" \
    $rows $row_sites $core_width $core_height [expr {$core_width + 2 * $margin_x}] \
    [expr {$core_height + 2 * $margin_y}] [expr {100.0 * $cell_area / ($core_width * $core_height)}]]

# tracks: Metal1 on the row's tracks and Metal2 on the site centres, the upper layers from the platform
make_tracks Metal1 -x_offset [template::column_x 0] -x_pitch $template::site_width \
    -y_offset [template::track_y 0] -y_pitch $template::track_pitch
make_tracks Metal2 -x_offset [template::column_x 0] -x_pitch $template::site_width \
    -y_offset [template::track_y 0] -y_pitch $template::track_pitch
set tracks [open [file join $platform make_tracks.tcl]]
foreach line [split [read $tracks] \n] {
    if {[lindex $line 0] eq "make_tracks" && [lindex $line 1] ni {Metal1 Metal2}} {
        eval $line
    }
}
close $tracks

# end cells and taps; half the tap pitch apart in the checkerboard gives the pitch in each row
tapcell -distance [expr {$template::tap_pitch / 2}] -tapcell_master $tap_cell -endcap_master $end_cell

# power grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins $strap_layer
add_pdn_stripe -grid core -layer Metal1 -width $template::rail_width -followpins
add_pdn_stripe -grid core -layer $strap_layer -width $strap_width -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid core -layers [list Metal1 $strap_layer]
pdngen

# pins on the die edge
place_pins -hor_layers Metal3 -ver_layers Metal2

# placement and global routing driven by the typical timing, with wire RC of Metal2 and Metal3.
# Timing-driven placement runs the resizer, which would remove buffers of tree.v, so every
# instance is kept as it stands.
set_wire_rc -signal -layer Metal2
set_wire_rc -clock -layer Metal3
set_dont_touch [get_cells *]
global_placement -density $placement_density -timing_driven
detailed_placement
filler_placement [list fill2 $end_cell]
check_placement -verbose

# routing
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations 50
detailed_route -droute_end_iter $route_iterations -or_seed $route_seed \
    -output_drc [file join $out 5_route_drc.rpt]
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    error "$violations routing violations remain; see [file join $out 5_route_drc.rpt]"
}

# outputs
write_db [file join $out 6_final.odb]
write_def [file join $out 6_final.def]

# The netlist keeps the ports of tree.v. The supply pins stay in the database and the DEF.
foreach supply {VDD VSS} {
    foreach bterm [[$block findNet $supply] getBTerms] {
        odb::dbBTerm_destroy $bterm
    }
}
ord::design_created
write_verilog [file join $out 6_final.v]

# Parasitics come last. Extraction rewrites the wires in memory without the router's min-area
# patches, so a database written after it breaks M2.d.
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
write_spef [file join $out 6_final.spef]

set counts [dict create]
foreach instance [$block getInsts] {
    dict incr counts [[$instance getMaster] getName]
}
set listed {}
foreach name [lsort [dict keys $counts]] {
    lappend listed "[dict get $counts $name] $name"
}
puts "instances: [llength [$block getInsts]] ([join $listed {, }])"
