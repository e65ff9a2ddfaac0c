#!/usr/bin/env tclsh
# Tests of the gate netlist writer

set here [file dirname [file normalize [info script]]]
set script [file join $here .. rtl cells_to_spice.tcl]
set json [file join $here cases cells_small.json]
set cells [file join $here cases cells_small.spice]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cells_to_spice_test.[pid]]
file mkdir $work

set failures 0
proc check {name condition} {
    global failures
    if {$condition} { puts "ok: $name" } else { puts "FAIL: $name"; incr failures }
}

# run the writer on a JSON text, returning its exit status and output file
proc run {text} {
    global script cells work
    set input [file join $work in.json]
    set output [file join $work out.spice]
    file delete $output
    set channel [open $input w]
    puts $channel $text
    close $channel
    set status [catch {exec tclsh $script $input $cells small $output 2>@1} message]
    set lines {}
    if {[file exists $output]} {
        set channel [open $output]
        set lines [split [string trim [read $channel]] "\n"]
        close $channel
    }
    return [list $status $lines $message]
}

set channel [open $json]
set good [read $channel]
close $channel

# a known netlist: pins in the kit's order, bus bits numbered, supplies last
lassign [run $good] status lines
check "known netlist converts" [expr {$status == 0}]
check "ports in order, bus bits numbered" [expr {[lsearch -exact $lines ".subckt small clk d0 d1 q vdd vss"] >= 0}]
check "nand pins Y A B, d1 on B" [expr {[lsearch -exact $lines "x0 n1 d0 d1 vdd vss sg13g2_nand2_1"] >= 0}]
check "flop pins Q CLK D RESET_B" [expr {[lsearch -exact $lines "x1 q clk n1 n2 vdd vss sg13g2_dfrbpq_1"] >= 0}]
check "tie cell" [expr {[lsearch -exact $lines "x2 n2 vdd vss sg13g2_tiehi"] >= 0}]
check "includes the cell netlist" [expr {[lsearch -exact $lines ".include [file normalize $cells]"] >= 0}]

# swapped inputs of the nand land on swapped pins
set swapped [string map {{"A": [3], "B": [4]} {"A": [4], "B": [3]}} $good]
lassign [run $swapped] status lines
check "swapped inputs follow the pins" [expr {$status == 0 && [lsearch -exact $lines "x0 n1 d1 d0 vdd vss sg13g2_nand2_1"] >= 0}]

# broken inputs must fail
lassign [run [string map {sg13g2_nand2_1 sg13g2_nand9_1} $good]] status
check "unknown cell fails" [expr {$status != 0}]
lassign [run [string map {{"A": [3], "B": [4], } {"A": [3], }} $good]] status
check "open pin fails" [expr {$status != 0}]
lassign [run [string map {{"D": [6]} {"D": ["0"]}} $good]] status
check "constant bit fails" [expr {$status != 0}]
lassign [run [string map {{"Y": [6]} {"Y": [6], "Z": [8]}} $good]] status
check "pin the cell lacks fails" [expr {$status != 0}]
lassign [run "{\"modules\": \{"] status
check "garbled JSON fails" [expr {$status != 0}]
lassign [run [string map {small other} $good]] status
check "missing module fails" [expr {$status != 0}]

file delete -force $work
if {$failures} { puts "$failures failed"; exit 1 }
puts "all passed"
