# Magic script: writes $env(GDS_DIR)/NAME.gds for every NAME.mag listed in $env(LAYOUTS),
# with the same commands as scripts/views.tcl
random seed 1

foreach path $env(LAYOUTS) {
    set name [file rootname [file tail $path]]
    if {[catch {
        if {![file exists $path]} {
            error "$path is missing"
        }
        load [file rootname $path]
        select top cell
        gds write [file join $env(GDS_DIR) $name.gds]
    } message]} {
        puts stderr "write_gds: $name: $message"
        exit 1
    }
}
quit -noprompt
