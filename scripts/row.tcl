# Magic script: abuts cells into flat rows and writes $env(ROW_DIR)/NAME.gds for each row.
# $env(ROWS) is a Tcl list of row names and cell lists, for example
# "inv_x1_row {tap inv_x1 tap}". Cells are placed left to right from x = 0, unflipped,
# each at the right edge of the FIXED_BBOX before it, and are read from the folders of
# $env(LAYOUT_PATH) (default cells). The row is flattened, so its GDS holds one structure.

source [file join [file dirname [file normalize [info script]]] .. tech template.tcl]

set root [pwd]
random seed 1

proc row_layout {folders cell} {
    foreach folder $folders {
        set path [file join $folder $cell.mag]
        if {[file exists $path]} {
            return $path
        }
    }
    error "no $cell.mag in $folders"
}

# FIXED_BBOX of a .mag in Magic units, read from the file so that the units never
# depend on Magic's display settings
proc row_bbox {path} {
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x1 y1 x2 y2]} {
        error "$path has no FIXED_BBOX of four integers"
    }
    if {$x2 <= $x1} {
        error "$path has an empty FIXED_BBOX"
    }
    return [list $x1 $y1 $x2 $y2]
}

proc write_row {folders out_dir name cells} {
    if {[llength $cells] == 0} {
        error "row $name has no cells"
    }
    set per_um $::template::mag_units_per_um
    set layouts {}
    foreach cell $cells {
        lappend layouts $cell [row_layout $folders $cell]
    }

    # a row name that is also a cell name would load that cell instead of a new one
    set placed ${name}_placed
    foreach cell [list $name $placed] {
        if {![catch {row_layout $folders $cell}] || $cell in $cells} {
            error "row name $cell is taken by a cell"
        }
    }

    foreach {cell path} $layouts {
        load [file rootname $path]
    }
    load $placed -silent
    box values 0 0 0 0
    set x 0
    foreach {cell path} $layouts {
        lassign [row_bbox $path] x1 y1 x2 y2
        set left [format %.3f [expr {double($x - $x1) / $per_um}]]
        set bottom [format %.3f [expr {double(-$y1) / $per_um}]]
        box position ${left}um ${bottom}um
        getcell $cell
        incr x [expr {$x2 - $x1}]
    }

    flatten $name
    load $name
    select top cell
    gds write [file join $out_dir $name.gds]
}

set folders [list $root/cells]
if {[info exists env(LAYOUT_PATH)] && $env(LAYOUT_PATH) ne ""} {
    set folders {}
    foreach folder $env(LAYOUT_PATH) {
        lappend folders [file normalize $folder]
    }
}
foreach folder $folders {
    addpath $folder
}
set out_dir [file normalize build/rows]
if {[info exists env(ROW_DIR)]} {
    set out_dir [file normalize $env(ROW_DIR)]
}
file mkdir $out_dir

if {![info exists env(ROWS)] || [llength $env(ROWS)] == 0 || [llength $env(ROWS)] % 2} {
    puts stderr "row: ROWS must list row names and cell lists in pairs"
    exit 1
}
foreach {name cells} $env(ROWS) {
    if {[catch {write_row $folders $out_dir $name $cells} message]} {
        puts stderr "row: $name: $message"
        exit 1
    }
}
quit -noprompt
