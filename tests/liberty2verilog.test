# Liberty to Verilog tests

source [file join $root char liberty2verilog.tcl]

namespace eval ::liberty2verilog_test {
    variable root $::root
    variable cases [file join $root tests cases]
    variable folder [file join $root build tests liberty2verilog]
    variable small tests/cases/liberty2verilog_small.lib
}

# Run the converter from the root into a fresh folder and return its status, output and files
proc ::liberty2verilog_test::convert {name args} {
    variable root
    variable folder
    set out [file join $folder $name]
    file delete -force $out
    set command [list [info nameofexecutable] [file join $root char liberty2verilog.tcl] {*}$args $out]
    set here [pwd]
    cd $root
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    set files [lsort [lmap path [glob -nocomplain -directory $out *] {file tail $path}]]
    return [list $status $output $files]
}

# Convert the small library at a point once and return the output folder
proc ::liberty2verilog_test::small_models {point} {
    variable small
    variable folder
    variable converted
    set name small_[string map {, _} $point]
    if {![info exists converted($name)]} {
        lassign [convert $name -point $point $small] status output
        if {$status} {
            error "the converter failed on $small:\n$output"
        }
        set converted($name) $output
    }
    return [file join $folder $name]
}

proc ::liberty2verilog_test::contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Return the port lists of every module header in a model
proc ::liberty2verilog_test::headers {text} {
    set lists {}
    foreach {match ports} [regexp -all -inline {module\s+\w+\s*\(([^)]*)\)\s*;} $text] {
        lappend lists [regexp -all -inline {\w+} $ports]
    }
    return $lists
}

# Return the trimmed lines of a model that match a pattern
proc ::liberty2verilog_test::lines {text pattern} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -- $pattern $line]} {
            lappend found $line
        }
    }
    return $found
}

# Evaluate a Liberty function with ! & | ^ and parentheses at the given levels
# Tcl binds ^ tighter than && and ||, as Liberty does.
proc ::liberty2verilog_test::evaluate {function levels} {
    set words {}
    foreach token [regexp -all -inline {[A-Za-z_]\w*|\S} $function] {
        switch -regexp -- $token {
            {^[A-Za-z_]} { lappend words [dict get $levels $token] }
            {^&$} { lappend words && }
            {^\|$} { lappend words || }
            {^[!^()]$} { lappend words $token }
            default { error "the test can't evaluate '$token' in '$function'" }
        }
    }
    return [expr [join $words " "]]
}

# Simulate a model in Icarus over every input vector and return the vectors that differ from the function
proc ::liberty2verilog_test::simulate {model cell inputs port function flags} {
    variable folder
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "Icarus Verilog is not installed"
    }
    set count [llength $inputs]
    set vectors [expr {1 << $count}]
    set connections [lmap port [concat $inputs $port] {format ".%s(%s)" $port $port}]
    set supplies {.VPWR(1'b1) .VGND(1'b0) .VPB(1'b1) .VNB(1'b0)}
    set bench [file join $folder bench_$cell.v]
    set handle [open $bench w]
    puts $handle [join [list \
        "`timescale 1ns / 1ps" \
        "module bench;" \
        "    reg [join $inputs {, }];" \
        "    wire $port;" \
        "    integer vector;" \
        "`ifdef USE_POWER_PINS" \
        "    $cell dut ([join [concat $connections $supplies] {, }]);" \
        "`else" \
        "    $cell dut ([join $connections {, }]);" \
        "`endif" \
        "    initial begin" \
        "        for (vector = 0; vector < $vectors; vector = vector + 1) begin" \
        "            \{[join $inputs {, }]\} = vector;" \
        "            #5 \$display(\"vector %0d out %b\", vector, $port);" \
        "        end" \
        "        \$finish;" \
        "    end" \
        "endmodule"] \n]
    close $handle
    set program [file join $folder bench_$cell.vvp]
    if {[catch {exec iverilog -g2012 {*}$flags -o $program $bench $model 2>@1} log]} {
        error "iverilog failed on $cell with $flags:\n$log"
    }
    if {[catch {exec vvp -n $program 2>@1} log]} {
        error "vvp failed on $cell with $flags:\n$log"
    }
    set misses {}
    for {set vector 0} {$vector < $vectors} {incr vector} {
        set levels {}
        set bit $count
        foreach input $inputs {
            incr bit -1
            dict set levels $input [expr {($vector >> $bit) & 1}]
        }
        set expected [evaluate $function $levels]
        if {![regexp -line "^vector $vector out (\\S+)$" $log -> got]} {
            error "the bench of $cell printed no value at vector $vector:\n$log"
        }
        if {$got ne $expected} {
            lappend misses "$flags $levels: $port=$got, Liberty gives $expected"
        }
    }
    return $misses
}

# Compile a model in Icarus and lint it in Verilator, with and without the power pins
proc ::liberty2verilog_test::compile {model} {
    foreach tool {iverilog verilator} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    set misses {}
    foreach flags {{} {-DUSE_POWER_PINS}} {
        set status [catch {exec iverilog -g2012 {*}$flags -o /dev/null $model 2>@1} output]
        if {$status || [string trim $output] ne ""} {
            lappend misses "iverilog $flags [file tail $model]: $output"
        }
        set status [catch {exec verilator --lint-only -Wall {*}$flags $model 2>@1} output]
        if {$status || [regexp {%(Warning|Error)} $output]} {
            lappend misses "verilator $flags [file tail $model]: $output"
        }
    }
    return $misses
}

file mkdir $::liberty2verilog_test::folder

test liberty2verilog-writes "the small library gives one model a cell and states the point" {
    puts "liberty2verilog: small library at the default point"
    lassign [::liberty2verilog_test::convert small_default $::liberty2verilog_test::small] status output files
    list $status $files [regexp -line {^liberty2verilog: delays at point 3,3 } $output]
} {0 {nand2_1.v tap.v xor2_1.v} 1}

test liberty2verilog-first-line "each model says in its first line that it is generated, by what and from which file" {
    puts "liberty2verilog: first lines of the models"
    set folder [::liberty2verilog_test::small_models 3,3]
    lsort -unique [lmap path [glob -directory $folder *.v] {
        lindex [split [::liberty2verilog_test::contents $path] \n] 0
    }]
} {{// Generated by char/liberty2verilog.tcl from tests/cases/liberty2verilog_small.lib}}

test liberty2verilog-nand-ports "nand2_1 keeps the Liberty pin order with the supplies only under USE_POWER_PINS" {
    puts "liberty2verilog: nand2_1 ports"
    set text [::liberty2verilog_test::contents [file join [::liberty2verilog_test::small_models 3,3] nand2_1.v]]
    list [::liberty2verilog_test::headers $text] \
        [::liberty2verilog_test::lines $text {^(input|output|supply[01]) }] \
        [::liberty2verilog_test::lines $text {^`(ifdef|else|endif|timescale|default_nettype)}]
} {{{A B Y VPWR VGND VPB VNB} {A B Y}} {{input VPWR;} {input VGND;} {input VPB;} {input VNB;} {supply1 VPWR;} {supply0 VGND;} {supply1 VPB;} {supply0 VNB;} {input A;} {input B;} {output Y;}} {{`timescale 1ns / 1ps} {`default_nettype none} {`ifdef USE_POWER_PINS} `else `endif {`default_nettype wire}}}

test liberty2verilog-assign "the functions become continuous assignments" {
    puts "liberty2verilog: assignments of nand2_1 and xor2_1"
    set folder [::liberty2verilog_test::small_models 3,3]
    concat {*}[lmap cell {nand2_1 xor2_1} {
        ::liberty2verilog_test::lines [::liberty2verilog_test::contents [file join $folder $cell.v]] {^assign }
    }]
} {{assign Y = ~(A & B);} {assign X = (A & ~B) | (~A & B);}}

test liberty2verilog-paths-default "the specify paths take cell_rise and cell_fall at point 3,3" {
    puts "liberty2verilog: specify paths at point 3,3"
    set folder [::liberty2verilog_test::small_models 3,3]
    concat {*}[lmap cell {nand2_1 xor2_1} {
        ::liberty2verilog_test::lines [::liberty2verilog_test::contents [file join $folder $cell.v]] {=>}
    }]
} {{(A -=> Y) = (0.133, 0.233);} {(B -=> Y) = (0.333, 0.433);} {if (!B) (A +=> X) = (0.133, 0.233);} {if (B) (A -=> X) = (0.333, 0.433);} {(B => X) = (0.533, 0.633);}}

test liberty2verilog-paths-1-4 "at point 1,4 the delays come from row 1 and column 4, not the other way round" {
    puts "liberty2verilog: specify paths at point 1,4"
    set folder [::liberty2verilog_test::small_models 1,4]
    concat {*}[lmap cell {nand2_1 xor2_1} {
        ::liberty2verilog_test::lines [::liberty2verilog_test::contents [file join $folder $cell.v]] {=>}
    }]
} {{(A -=> Y) = (0.114, 0.214);} {(B -=> Y) = (0.314, 0.414);} {if (!B) (A +=> X) = (0.114, 0.214);} {if (B) (A -=> X) = (0.314, 0.414);} {(B => X) = (0.514, 0.614);}}

test liberty2verilog-paths-6-0 "at point 6,0 the delays come from the last row and the first column" {
    puts "liberty2verilog: specify paths at point 6,0"
    set folder [::liberty2verilog_test::small_models 6,0]
    set text [::liberty2verilog_test::contents [file join $folder nand2_1.v]]
    concat [::liberty2verilog_test::lines $text {=>}] [::liberty2verilog_test::lines $text {^// Path delays}]
} {{(A -=> Y) = (0.16, 0.26);} {(B -=> Y) = (0.36, 0.46);} {// Path delays in ns are cell_rise and cell_fall at point 6,0 of index_1 (input transition) and index_2 (load).}}

test liberty2verilog-tap "a cell without signal pins gets only its supplies" {
    puts "liberty2verilog: tap model"
    ::liberty2verilog_test::contents [file join [::liberty2verilog_test::small_models 3,3] tap.v]
} {// Generated by char/liberty2verilog.tcl from tests/cases/liberty2verilog_small.lib

`timescale 1ns / 1ps
`default_nettype none

`celldefine
// The supplies carry no logic in this model, and Verilator is told not to report them.
/* verilator lint_off UNUSEDSIGNAL */
`ifdef USE_POWER_PINS
module tap (
    VPWR,
    VGND
);
    input VPWR;
    input VGND;
`else
module tap ();
    supply1 VPWR;
    supply0 VGND;
`endif
/* verilator lint_on UNUSEDSIGNAL */
endmodule
`endcelldefine

`default_nettype wire
}

test liberty2verilog-compile "every model compiles in Icarus and lints clean in Verilator -Wall, with and without USE_POWER_PINS" {
    set misses {}
    foreach model [lsort [glob -directory [::liberty2verilog_test::small_models 3,3] *.v]] {
        puts "liberty2verilog: compiling [file tail $model]"
        lappend misses {*}[::liberty2verilog_test::compile $model]
    }
    set misses
} {}

test liberty2verilog-simulate "nand2_1 and xor2_1 give their Liberty functions over every input vector" {
    set folder [::liberty2verilog_test::small_models 3,3]
    set misses {}
    foreach {cell inputs output function} {
        nand2_1 {A B} Y {!(A&B)}
        xor2_1 {A B} X {(A&!B) | (!A&B)}
    } {
        foreach flags {{} {-DUSE_POWER_PINS} {-gspecify} {-gspecify -DUSE_POWER_PINS}} {
            puts "liberty2verilog: simulating $cell against \"$function\" with {$flags}"
            lappend misses {*}[::liberty2verilog_test::simulate [file join $folder $cell.v] \
                $cell $inputs $output $function $flags]
        }
    }
    set misses
} {}

test liberty2verilog-simulate-lost-not "the simulation finds a model whose ! was lost" {
    puts "liberty2verilog: simulating nand2_1 with its ~ removed"
    set folder [::liberty2verilog_test::small_models 3,3]
    set text [::liberty2verilog_test::contents [file join $folder nand2_1.v]]
    set broken [file join $::liberty2verilog_test::folder lost_not]
    file mkdir $broken
    set handle [open [file join $broken nand2_1.v] w]
    puts -nonewline $handle [string map {{assign Y = ~(A & B);} {assign Y = (A & B);}} $text]
    close $handle
    llength [::liberty2verilog_test::simulate [file join $broken nand2_1.v] nand2_1 {A B} Y {!(A&B)} {}]
} 4

test liberty2verilog-brace "a cell that lacks its closing brace stops the run, names the cell and writes nothing" {
    puts "liberty2verilog: unbalanced brace"
    lassign [::liberty2verilog_test::convert brace tests/cases/liberty2verilog_brace.lib] status output files
    list $status [regexp {cell "inv_1": line \d+: cell \(nand2_1\) opens inside cell \(inv_1\), so braces are unbalanced} $output] $files
} {1 1 {}}

test liberty2verilog-token "a function with an unknown token stops the run, names the cell and token and writes nothing" {
    puts "liberty2verilog: function with ~"
    lassign [::liberty2verilog_test::convert token tests/cases/liberty2verilog_token.lib] status output files
    list $status [regexp {cell "nand2_1": function of Y "~\(A&B\)": unknown token '~'} $output] $files
} {1 1 {}}

test liberty2verilog-no-fall "an arc without cell_fall stops the run, names the cell and arc and writes nothing" {
    puts "liberty2verilog: arc without cell_fall"
    lassign [::liberty2verilog_test::convert nofall tests/cases/liberty2verilog_nofall.lib] status output files
    list $status [regexp {cell "nand2_1": B -> Y has no cell_fall} $output] $files
} {1 1 {}}

test liberty2verilog-no-direction "a pin without a direction stops the run, names the cell and pin and writes nothing" {
    puts "liberty2verilog: pin without a direction"
    lassign [::liberty2verilog_test::convert nodirection tests/cases/liberty2verilog_nodirection.lib] status output files
    list $status [regexp {cell "nand2_1": pin Y has no direction} $output] $files
} {1 1 {}}

test liberty2verilog-missing-input "a missing Liberty file stops the run and writes nothing" {
    puts "liberty2verilog: missing input file"
    lassign [::liberty2verilog_test::convert missing tests/cases/liberty2verilog_missing.lib] status output files
    list $status [regexp {tests/cases/liberty2verilog_missing.lib not found} $output] $files
} {1 1 {}}

test liberty2verilog-point-outside "a point outside the tables stops the run and writes nothing" {
    puts "liberty2verilog: point 7,0 on 7x7 tables"
    lassign [::liberty2verilog_test::convert outside -point 7,0 $::liberty2verilog_test::small] status output files
    list $status [regexp {cell "nand2_1": point 7,0 lies outside the 7x7 cell_rise of A -> Y} $output] $files
} {1 1 {}}

test liberty2verilog-parse-errors "broken Liberty texts fail with the cell and the fault" {
    puts "liberty2verilog: parsing broken texts"
    set handle [open [file join $::liberty2verilog_test::cases liberty2verilog_parse.txt]]
    set texts [lsearch -all -inline -not -regexp [split [string trim [read $handle]] \n] {^#}]
    close $handle
    set expected {
        {^cell "a": line 1: unbalanced braces, a '.' closes nothing$}
        {^cell "a": unbalanced braces, the file ends inside library \(x\)$}
        {^line 1: a string is not closed$}
        {^line 1: a comment is not closed$}
        {^cell "a": line 1: area : 1 is not ended by ';'$}
        {^cell "a": line 1: cell \(b\) opens inside the top level, so braces are unbalanced$}
        {^cell "a": line 1: cell \(b\) opens inside cell \(a\), so braces are unbalanced$}
        {^cell "a": line 1: pin \(Y\) opens inside pin \(A\), so braces are unbalanced$}
        {^cell "a": line 1: values has an empty argument$}
        {^the file does not hold exactly one library group$}
    }
    set misses {}
    if {[llength $texts] != [llength $expected]} {
        lappend misses "[llength $texts] texts for [llength $expected] messages"
    }
    foreach text $texts pattern $expected {
        if {![catch {::liberty2verilog::parse $text} message]} {
            lappend misses "parsed: $text"
        } elseif {![regexp -- $pattern $message]} {
            lappend misses "$message for $text"
        }
    }
    set misses
} {}

test liberty2verilog-syntax "Liberty's other operators and its precedence translate" {
    puts "liberty2verilog: translating ' * + space and mixed operators"
    lmap function {{A'} {(A+B)'} {A B} {A*B+C} {A&B^C} {A|B C} {!A^B} {A & 1}} {
        ::liberty2verilog::function_to_verilog $function
    }
} {~A {~(A | B)} {A & B} {(A & B) | C} {A & (B ^ C)} {A | (B & C)} {~A ^ B} {A & 1'b1}}

test liberty2verilog-condition "a when becomes a logical condition" {
    puts "liberty2verilog: translating when conditions"
    lmap when {{!B} {A&!B} {!A&B|C}} {
        ::liberty2verilog::condition_to_verilog $when
    }
} {!B {A && !B} {(!A && B) || C}}

test liberty2verilog-bad-functions "functions that can't be read fail with the reason" {
    puts "liberty2verilog: unreadable functions"
    lmap function {{A &} {(A} {A)} {A[0]} {}} {
        catch {::liberty2verilog::function_to_verilog $function nand2_1} message
        set message
    }
} {{cell "nand2_1": function "A &": it ends where an operand is expected} {cell "nand2_1": function "(A": unbalanced parentheses} {cell "nand2_1": function "A)": unexpected ')'} {cell "nand2_1": function "A[0]": unknown token '['} {cell "nand2_1": function "": it is empty}}

# Convert a copy of the flip-flop library with some text changed, and return the status, output and files
proc ::liberty2verilog_test::convert_changed {name change} {
    variable cases
    variable folder
    set text [contents [file join $cases liberty2verilog_ff.lib]]
    set changed [string map $change $text]
    if {$changed eq $text} {
        error "the change $change matches nothing"
    }
    set path [file join $folder $name.lib]
    set handle [open $path w]
    puts -nonewline $handle $changed
    close $handle
    return [convert $name $path]
}

test liberty2verilog-ff-model "a flip-flop stores D at the clock's edge, and its checks take the greatest entry of each table, first or last" {
    puts "liberty2verilog: flip-flop model"
    lassign [::liberty2verilog_test::convert ff tests/cases/liberty2verilog_ff.lib] status output files
    set text [::liberty2verilog_test::contents [file join $::liberty2verilog_test::folder ff dff_1.v]]
    list $status $files [::liberty2verilog_test::lines $text {^(reg|always|IQ <=|assign|\(|\$)}]
} {0 dff_1.v {{reg IQ;} {always @(posedge CLK)} {IQ <= D;} {assign Q = IQ;} {(CLK => Q) = (0.133, 0.233);} {$setuphold(posedge CLK, posedge D, 0.091, -0.033);} {$setuphold(posedge CLK, negedge D, 0.092, 0.014);} {$width(posedge CLK, 0.151);} {$width(negedge CLK, 0.261);}}}

test liberty2verilog-ff-compile "the flip-flop model compiles in Icarus and lints clean in Verilator -Wall, with and without USE_POWER_PINS" {
    puts "liberty2verilog: compiling the flip-flop model"
    ::liberty2verilog_test::convert ff tests/cases/liberty2verilog_ff.lib
    ::liberty2verilog_test::compile [file join $::liberty2verilog_test::folder ff dff_1.v]
} {}

test liberty2verilog-ff-simulate "the flip-flop model's Q follows D at the rising edge of CLK only" {
    set folder $::liberty2verilog_test::folder
    puts "liberty2verilog: simulating the flip-flop model in Icarus"
    ::liberty2verilog_test::convert ff tests/cases/liberty2verilog_ff.lib
    set bench [file join $folder bench_dff_1.v]
    set handle [open $bench w]
    puts $handle [join {
        "`timescale 1ns / 1ps"
        "module bench;"
        "    reg CLK, D;"
        "    wire Q;"
        "    dff_1 dut (.CLK(CLK), .D(D), .Q(Q));"
        "    initial begin"
        "        CLK = 0; D = 1;"
        "        #5 CLK = 1; #5 $display(\"after rise with D=1: %b\", Q);"
        "        D = 0; #5 $display(\"D=0 with CLK high: %b\", Q);"
        "        CLK = 0; #5 $display(\"after fall: %b\", Q);"
        "        CLK = 1; #5 $display(\"after rise with D=0: %b\", Q);"
        "        $finish;"
        "    end"
        "endmodule"} \n]
    close $handle
    exec iverilog -g2012 -o [file join $folder bench_dff_1.vvp] $bench [file join $folder ff dff_1.v]
    regexp -all -inline -line {: [01x]$} [exec vvp -n [file join $folder bench_dff_1.vvp]]
} {{: 1} {: 1} {: 1} {: 0}}

test liberty2verilog-ff-clear "a flip-flop with a clear stops the run and writes nothing" {
    puts "liberty2verilog: flip-flop with a clear"
    lassign [::liberty2verilog_test::convert_changed clear {{next_state : "D";} {next_state : "D"; clear : "!RESET_B";}}] status output files
    list $status [regexp {cell "dff_1": ff has clear, which these models don't handle} $output] $files
} {1 1 {}}

test liberty2verilog-ff-two-pins "a flip-flop clocked on two pins stops the run and writes nothing" {
    puts "liberty2verilog: flip-flop clocked on CLK&D"
    lassign [::liberty2verilog_test::convert_changed two_pins {{clocked_on : "CLK";} {clocked_on : "CLK&D";}}] status output files
    list $status [regexp {cell "dff_1": ff clocked_on "CLK&D" is not one pin or its inverse} $output] $files
} {1 1 {}}

test liberty2verilog-ff-no-ff "a setup table on a cell without an ff group stops the run and writes nothing" {
    puts "liberty2verilog: setup table without an ff group"
    lassign [::liberty2verilog_test::convert_changed no_ff [list "ff (\"IQ\", \"IQ_N\")" "retention_cell (\"IQ\", \"IQ_N\")"]] status output files
    list $status [regexp {cell "dff_1": input CLK has a timing group, which only a flip-flop's inputs have here} $output] $files
} {1 1 {}}

test liberty2verilog-ff-short-table "a constraint table one value short stops the run and writes nothing" {
    puts "liberty2verilog: setup table with 8 values"
    lassign [::liberty2verilog_test::convert_changed short {{"0.031, 0.021, 0.011"} {"0.031, 0.021"}}] status output files
    list $status [regexp {cell "dff_1": rise_constraint of the setup_rising of D has 8 values for a table of 9} $output] $files
} {1 1 {}}
