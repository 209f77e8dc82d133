package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts verilog.tcl]
source [file join $root check verilog_model.tcl]
set cases [file join $root tests cases]
set run_folder [file join $root build tests verilog]
file mkdir $run_folder

set generator [file join $root scripts verilog.tcl]
set typical_lib [file join $root lib isdor_tt_1p20V_25C.lib]
set committed [file join $root verilog isdor.v]

# Runs the generator as make does, from the project's root, and returns its output file
proc generate {liberty {name ""}} {
    if {$name eq ""} {
        set name [file rootname [file tail $liberty]].v
    }
    set output [file join $::run_folder $name]
    file delete $output
    set here [pwd]
    cd $::root
    set failed [catch {exec [info nameofexecutable] $::generator $liberty $output 2>@1} message]
    cd $here
    if {$failed} {
        error $message
    }
    return $output
}

proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Text of one module, from "module" to "endmodule"
proc module_text {path module} {
    set text [read_file $path]
    if {![regexp -indices "module $module\\M" $text found]} {
        error "$path has no module $module"
    }
    set end [string first endmodule $text [lindex $found 1]]
    return [string range $text [lindex $found 0] [expr {$end + 8}]]
}

# Specify statements of one module, as written
proc specify_lines {path module} {
    set body [module_text $path $module]
    set lines {}
    foreach line [split $body \n] {
        set line [string trim [regsub {//.*$} $line {}]]
        if {[regexp {^(\(|\$)} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc assignments {path} {
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*(assign .*)$} $line -> statement]} {
            lappend lines $statement
        }
    }
    return $lines
}

# ---------------------------------------------------------------- function

foreach {label function verilog} {
    not-bang        {!A}                    {~A}
    not-quote       {A'}                    {~A}
    not-group       {!(A)}                  {~A}
    and-star        {A*B}                   {A & B}
    and-space       {A B}                   {A & B}
    and-three       {CLK & A & B}           {CLK & A & B}
    or-plus         {A+B}                   {A | B}
    or-of-ands      {(A&B)|(C&D)}           {(A & B) | (C & D)}
    and-before-or   {A B + C}               {(A & B) | C}
    xor-before-and  {A ^ B & C}             {(A ^ B) & C}
    not-of-or       {!(A | B)}              {~(A | B)}
    quote-of-group  {(A B)'}                {~(A & B)}
    constant        {1}                     {1'b1}
} {
    test function-$label "Liberty function \"$function\" becomes \"$verilog\"" -body {
        verilog::expression $function {A B C D CLK}
    } -result $verilog
}

foreach {label function message} {
    unknown-pin     {A & E}     {*"E"*is not an input*}
    open-bracket    {(A & B}    {*bracket never closes*}
    dangling        {A &}       {*expected a name*}
    stray-text      {A ; B}     {*cannot read*}
    empty           {}          {*empty function*}
} {
    test function-bad-$label "Liberty function \"$function\" is an error" -body {
        verilog::expression $function {A B C D CLK}
    } -returnCodes error -match glob -result $message
}

# ---------------------------------------------------------------- load snapping

test nearest-below-midpoint {just below the midpoint of 1 and 23.4 takes 1} -body {
    verilog::nearest_position {1 23.4 39 64.8} 12.19
} -result 0

test nearest-above-midpoint {just above the midpoint of 1 and 23.4 takes 23.4} -body {
    verilog::nearest_position {1 23.4 39 64.8} 12.21
} -result 1

test nearest-below-upper-midpoint {just below the midpoint of 23.4 and 39 takes 23.4} -body {
    verilog::nearest_position {1 23.4 39 64.8} 31.19
} -result 1

test nearest-above-upper-midpoint {just above the midpoint of 23.4 and 39 takes 39} -body {
    verilog::nearest_position {1 23.4 39 64.8} 31.21
} -result 2

test nearest-tie {a load exactly between two grid loads takes the lower} -body {
    verilog::nearest_position {1 3 5} 2.0
} -result 0

test nearest-outside {loads beyond the grid take its first and last values} -body {
    list [verilog::nearest_position {1 23.4 39} 0.5] [verilog::nearest_position {1 23.4 39} 300]
} -result {0 2}

foreach {label liberty inverter buffer} {
    below-first  vlog_snap_below_first.lib  {(A -=> Y) = (0.0206, 0.0199);}  {(A +=> X) = (0.0452, 0.0481);}
    above-first  vlog_snap_above_first.lib  {(A -=> Y) = (0.0849, 0.0721);}  {(A +=> X) = (0.0731, 0.0772);}
    below-last   vlog_snap_below_last.lib   {(A -=> Y) = (0.0849, 0.0721);}  {(A +=> X) = (0.0731, 0.0772);}
    above-last   vlog_snap_above_last.lib   {(A -=> Y) = (0.1281, 0.1066);}  {(A +=> X) = (0.0902, 0.0939);}
} {
    test snap-$label "[file rootname $liberty] takes the grid load that its header names" -body {
        set model [generate [file join $cases $liberty]]
        list [specify_lines $model inv_x1] [specify_lines $model buf_x2] \
            [verilog_model::faults $model [file join $cases $liberty]]
    } -result [list [list $inverter] [list $buffer] {}]
}

# ---------------------------------------------------------------- generated models

test generate-held {every delay, setup and hold of the case library's models is its Liberty entry} -body {
    set liberty [file join $cases vlog_library.lib]
    verilog_model::faults [generate $liberty] $liberty
} -result {}

test generate-small-held {the smallest case library, from which the bad cases differ, gives held models} -body {
    set liberty [file join $cases vlog_small.lib]
    verilog_model::faults [generate $liberty] $liberty
} -result {}

test generate-header {the first line names the generator and the Liberty, and the timescale is 1ns/1ps} -body {
    set lines [split [read_file [generate [file join $cases vlog_library.lib]]] \n]
    list [string match "// *generated by scripts/verilog.tcl from */tests/cases/vlog_library.lib*" [lindex $lines 0]] \
        [expr {"`timescale 1ns/1ps" in $lines}]
} -result {1 1}

test generate-modules {one module per cell, with the signal pins as ports and no power pins} -body {
    set text [read_file [generate [file join $cases vlog_library.lib]]]
    regexp -all -inline -line {^module .*$} $text
} -result {{module inv_x1 (A, Y);} {module buf_x2 (A, X);} {module tap;} {module fill1;} {module dom_and2_x1 (CLK, A, B, Y);}}

test generate-bodies {each output is the Liberty function} -body {
    assignments [generate [file join $cases vlog_library.lib]]
} -result {{assign Y = ~A;} {assign X = A;} {assign Y = CLK & A & B;}}

test generate-domino-checks {dom_and2_x1 as worked out by hand from the case library} -body {
    specify_lines [generate [file join $cases vlog_library.lib]] dom_and2_x1
} -result {{(CLK +=> Y) = (0.0786, 0.0603);} {(A +=> Y) = 0.0752;} {(B +=> Y) = 0.077;} {$setuphold(posedge CLK, negedge A, 0.0412, 0.0251);} {$setuphold(negedge CLK, posedge A, 0.0633, -0.0187);} {$setup(posedge B, posedge CLK, 0.0152);} {$setuphold(posedge CLK, negedge B, 0.0437, 0.0233);} {$setuphold(negedge CLK, posedge B, 0.0655, -0.0169);} {$width(posedge CLK, 0.1502);}}

test generate-forms {ps and fF units, a load-first template, shared and conditional groups, 1-D and scalar constraints, pulse widths} -body {
    set model [generate [file join $cases vlog_forms.lib]]
    list [specify_lines $model inv_x1] [specify_lines $model forms_x1] \
        [assignments $model]
} -result {{{(A -=> Y) = (0.0849, 0.0721);}} {{(A -=> Y) = (0.0802, 0.0617);} {(B -=> Y) = (0.0802, 0.0617);} {(CLK => Y) = 0.0904;} {(D => Y) = 0.066;} {$hold(posedge CLK, negedge D, -0.0125);} {$setup(posedge D, negedge CLK, 0.0633);} {$width(posedge CLK, 0.1502);} {$width(negedge CLK, 0.0984);}} {{assign Y = ~A;} {assign Y = ~((A & B) | (CLK ^ D));}}}

test generate-same-twice {two runs on the same Liberty give the same text} -body {
    set liberty [file join $cases vlog_library.lib]
    string equal [read_file [generate $liberty first.v]] [read_file [generate $liberty second.v]]
} -result 1

# Every input vector through Icarus Verilog, against the functions written out here
test generate-simulates {the models of both case libraries compute their functions for every input} -body {
    set library [generate [file join $cases vlog_library.lib]]
    set forms [generate [file join $cases vlog_forms.lib]]
    set forms_only [file join $run_folder forms_only.v]
    set out [open $forms_only w]
    puts $out "`timescale 1ns/1ps"
    puts $out [module_text $forms forms_x1]
    close $out

    set bench [file join $run_folder bench.v]
    set out [open $bench w]
    puts $out "`timescale 1ns/1ps"
    puts $out "module bench;"
    puts $out "    reg \[4:0\] v;"
    puts $out "    wire inv_y, buf_x, dom_y, forms_y;"
    puts $out "    inv_x1 inv (.A(v\[0\]), .Y(inv_y));"
    puts $out "    buf_x2 buffer (.A(v\[0\]), .X(buf_x));"
    puts $out "    dom_and2_x1 dom (.CLK(v\[0\]), .A(v\[1\]), .B(v\[2\]), .Y(dom_y));"
    puts $out "    forms_x1 forms (.A(v\[0\]), .B(v\[1\]), .CLK(v\[2\]), .D(v\[3\]), .Y(forms_y));"
    puts $out "    integer i;"
    puts $out "    initial begin"
    puts $out "        for (i = 0; i < 16; i = i + 1) begin"
    puts $out "            v = i; #1;"
    puts $out "            \$display(\"%0d %b %b %b %b\", i, inv_y, buf_x, dom_y, forms_y);"
    puts $out "        end"
    puts $out "    end"
    puts $out "endmodule"
    close $out

    set program [file join $run_folder bench.vvp]
    exec iverilog -g2012 -gspecify -o $program $bench $library $forms_only 2>@1
    set output [exec vvp -n $program]
    set wrong {}
    set seen 0
    foreach line [split $output \n] {
        if {![regexp {^(\d+) ([01]) ([01]) ([01]) ([01])$} $line -> i inv_y buf_x dom_y forms_y]} {
            continue
        }
        incr seen
        lassign [list [expr {$i & 1}] [expr {($i >> 1) & 1}] [expr {($i >> 2) & 1}] [expr {($i >> 3) & 1}]] a b c d
        set wanted [list [expr {!$a}] $a [expr {$a && $b && $c}] [expr {!(($a && $b) || ($c ^ $d))}]]
        if {[list $inv_y $buf_x $dom_y $forms_y] ne $wanted} {
            lappend wrong "$i: [list $inv_y $buf_x $dom_y $forms_y], not $wanted"
        }
    }
    list $seen $wrong
} -result {16 {}}

# ---------------------------------------------------------------- models held to Liberty

foreach {label model message} {
    off-by-one-column  vlog_off_by_one_column.v        {{dom_and2_x1 (CLK => Y) fall is 0.0807 ns, and Liberty gives 0.0603 ns}}
    missing-delay      vlog_missing_delay.v            {{dom_and2_x1 (B => Y) rise is missing, and Liberty gives 0.077 ns}}
    setup-off-by-one   vlog_setup_off_by_one_column.v  {{dom_and2_x1 setup of negedge A to posedge CLK is 0.0385 ns, and Liberty gives 0.0412 ns}}
    missing-hold       vlog_missing_hold.v             {{dom_and2_x1 hold of posedge B to negedge CLK is missing, and Liberty gives -0.0169 ns}}
} {
    test held-$label "the model $model fails against its Liberty" -body {
        verilog_model::faults [file join $cases $model] [file join $cases vlog_library.lib]
    } -result $message
}

test held-no-module {a model file without a cell's module fails} -body {
    set model [file join $run_folder no_dom.v]
    set out [open $model w]
    puts $out [regsub {(?s)module dom_and2_x1\M.*?endmodule} [read_file [generate [file join $cases vlog_library.lib]]] {}]
    close $out
    set faults [verilog_model::faults $model [file join $cases vlog_library.lib]]
    list [expr {"dom_and2_x1 has no module" in $faults}] [llength [lsearch -all -glob $faults "dom_and2_x1 * is missing, *"]]
} -result {1 14}

test held-extra-entry {a delay that Liberty lacks fails} -body {
    set model [file join $run_folder extra.v]
    set out [open $model w]
    puts $out [string map {"(A +=> Y) = 0.0752;" "(A +=> Y) = (0.0752, 0.0603);"} \
        [read_file [generate [file join $cases vlog_library.lib]]]]
    close $out
    verilog_model::faults $model [file join $cases vlog_library.lib]
} -result {{dom_and2_x1 (A => Y) fall is 0.0603 ns, and Liberty has no such entry}}

test held-width-off {a pulse width at the second CLK slew fails} -body {
    set model [file join $run_folder width.v]
    set out [open $model w]
    puts $out [string map {"$width(posedge CLK, 0.1502);" "$width(posedge CLK, 0.1719);"} \
        [read_file [generate [file join $cases vlog_library.lib]]]]
    close $out
    verilog_model::faults $model [file join $cases vlog_library.lib]
} -result {{dom_and2_x1 least pulse width from posedge CLK is 0.1719 ns, and Liberty gives 0.1502 ns}}

test held-unreadable-statement {a specify statement of another form is an error, not a skip} -body {
    set model [file join $run_folder unreadable.v]
    set out [open $model w]
    puts $out [string map {"(A +=> Y) = 0.0752;" "(A +=> Y) = (0.0752:0.0752:0.0752);"} \
        [read_file [generate [file join $cases vlog_library.lib]]]]
    close $out
    verilog_model::faults $model [file join $cases vlog_library.lib]
} -returnCodes error -match glob -result {*module dom_and2_x1: cannot read "(A +=> Y) = (0.0752:0.0752:0.0752)"}

test held-twice {a check written twice is an error} -body {
    set model [file join $run_folder twice.v]
    set out [open $model w]
    puts $out [string map {"$width(posedge CLK, 0.1502);" "$width(posedge CLK, 0.1502); $width(posedge CLK, 0.1502);"} \
        [read_file [generate [file join $cases vlog_library.lib]]]]
    close $out
    verilog_model::faults $model [file join $cases vlog_library.lib]
} -returnCodes error -match glob -result {*module dom_and2_x1: dom_and2_x1 least pulse width from posedge CLK is given twice}

test held-no-timescale {a model without `timescale 1ns/1ps is an error, since its numbers would not be ns} -body {
    set model [file join $run_folder no_timescale.v]
    set out [open $model w]
    puts $out [string map {"`timescale 1ns/1ps" "`timescale 1ps/1ps"} [read_file [generate [file join $cases vlog_library.lib]]]]
    close $out
    verilog_model::faults $model [file join $cases vlog_library.lib]
} -returnCodes error -match glob -result {Verilog model *no_timescale.v does not set `timescale 1ns/1ps}

test held-missing-model {a missing model is an error} -body {
    verilog_model::faults [file join $cases vlog_no_such.v] [file join $cases vlog_library.lib]
} -returnCodes error -match glob -result {Verilog model *vlog_no_such.v is missing}

test held-missing-liberty {a missing Liberty is an error} -body {
    verilog_model::faults [file join $cases vlog_off_by_one_column.v] [file join $cases vlog_no_such.lib]
} -returnCodes error -match glob -result {Liberty *vlog_no_such.lib is missing}

# ---------------------------------------------------------------- Liberty that the generator refuses

test refuse-missing {a missing Liberty stops the generator, and no model is written} -body {
    set output [file join $run_folder vlog_no_such.v]
    file delete $output
    catch {generate [file join $cases vlog_no_such.lib]} message
    list [string match "*Liberty *vlog_no_such.lib is missing*" $message] [file exists $output]
} -result {1 0}

foreach {label liberty pattern} {
    unclosed        vlog_unclosed.lib        {*vlog_unclosed.lib, line *: group library (vlog_case) never closes*}
    no-colon        vlog_no_colon.lib        {*vlog_no_colon.lib, line *, cell (dom_and2_x1) at line *, pin (Y) at line *: expected ":" or "(" after direction*}
    bad-number      vlog_bad_number.lib      {*vlog_bad_number.lib, cell (dom_and2_x1) at line *, pin (Y) at line *, timing () at line *, cell_fall (delay_3x4) at line *: values is not a number: "0.06o3"*}
    bad-rows        vlog_bad_rows.lib        {*vlog_bad_rows.lib, cell (dom_and2_x1) at line *, cell_fall (delay_3x4) at line *: 2 rows of values for 3 in the index*}
    short-row       vlog_short_row.lib       {*vlog_short_row.lib, cell (dom_and2_x1) at line *, cell_fall (delay_3x4) at line *: a row of 3 values for 4 in the index*}
    no-table        vlog_no_table.lib        {*vlog_no_table.lib, cell (dom_and2_x1) at line *, pin (Y) at line *, timing () at line *: no cell_rise and no cell_fall table*}
    no-constraint   vlog_no_constraint.lib   {*vlog_no_constraint.lib, cell (dom_and2_x1) at line *, pin (A) at line *, timing () at line *: no rise_constraint and no fall_constraint table*}
    no-function     vlog_no_function.lib     {*vlog_no_function.lib, cell (dom_and2_x1) at line *, pin (Y) at line *: output Y has no function*}
    no-slew         vlog_no_slew.lib         {*vlog_no_slew.lib, cell (dom_and2_x1) at line *, cell_fall (delay_3x4) at line *: input_net_transition holds no 0.0186 for the stated slew*}
    no-capacitance  vlog_no_capacitance.lib  {*vlog_no_capacitance.lib, cell (inv_x1) at line *, pin (A) at line *: pin A has no capacitance*}
    no-template     vlog_no_template.lib     {*vlog_no_template.lib, cell (dom_and2_x1) at line *, cell_fall (delay_9x9) at line *: no template delay_9x9 in the library*}
} {
    test refuse-$label "[file rootname $liberty] stops the generator, naming the file and the group" -body {
        set output [file join $run_folder [file rootname $liberty].v]
        file delete $output
        catch {generate [file join $cases $liberty]} message
        list [string match $pattern $message] [file exists $output] $message
    } -match glob -result {1 0 *}
}

# ---------------------------------------------------------------- Liberty reader on the kit's file

test reader-kit {the reader takes the kit's typical Liberty whole, and its sg13g2_inv_1 at the stated point} -body {
    set pdk /opt/pdk
    if {[info exists env(PDK_ROOT)]} {
        set pdk $env(PDK_ROOT)
    }
    set path [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set library [liberty::read $path]
    set cell [liberty::named $path $library cell sg13g2_inv_1]
    set pins [liberty::pins $path $cell]
    set capacitance [liberty::attribute [dict get $pins A] capacitance]
    set timing [lindex [liberty::children [dict get $pins Y] timing] 0]
    set group [lindex [liberty::children $timing cell_rise] 0]
    set table [liberty::table $path [liberty::templates $path $library] $group]
    lassign [verilog::stated_entry $path $group $table 0.0186 [expr {4 * $capacitance}]] value load
    list [llength [liberty::children $library cell]] $capacitance $value $load
} -result {84 0.00286745 0.0205647 0.001}

# ---------------------------------------------------------------- committed model

# Until the characteriser has written the typical Liberty, this fails on the missing file.
test committed-held {the committed verilog/isdor.v holds the entries of lib/isdor_tt_1p20V_25C.lib} -body {
    set faults [verilog_model::faults $committed $typical_lib]
    set first [lindex [split [read_file $committed] \n] 0]
    list [string match "// *generated by scripts/verilog.tcl from lib/isdor_tt_1p20V_25C.lib.*" $first] $faults
} -result {1 {}}


# ---------------------------------------------------------------- clock edge paths and the latch state

test committed-edge-path-off {a CLK to Y edge path with another table column's value is a fault} -body {
    set text [read_file $committed]
    if {![regexp {\(posedge CLK => \(Y : 1'b1\)\) = ([0-9.]+);} $text -> value]} {
        error "the committed model has no posedge CLK to Y path"
    }
    set model [file join $run_folder edge_off.v]
    set out [open $model w]
    puts -nonewline $out [string map [list "(posedge CLK => (Y : 1'b1)) = $value;" "(posedge CLK => (Y : 1'b1)) = [expr {$value + 0.05}];"] $text]
    close $out
    verilog_model::faults $model $typical_lib
} -match glob -result {{dom_and2_x1 (posedge CLK => Y) rise is * ns, and Liberty gives * ns}}

test committed-edge-path-missing {a model without the falling CLK to Y path is a fault} -body {
    set model [file join $run_folder edge_missing.v]
    set out [open $model w]
    puts -nonewline $out [regsub -line {^.*negedge CLK => \(Y : 1'b0\).*$} [read_file $committed] {}]
    close $out
    verilog_model::faults $model $typical_lib
} -match glob -result {{dom_and2_x1 (negedge CLK => Y) fall is missing, and Liberty gives * ns}}

test committed-latch-body {the domino model holds its evaluation in a latch that CLK opens} -body {
    set text [read_file $committed]
    list [regexp {always @\* if \(CLK\) IQ = A & B;} $text] [regexp {assign Y = CLK & IQ;} $text]
} -result {1 1}

cleanupTests
