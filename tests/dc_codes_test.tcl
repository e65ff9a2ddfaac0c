#!/usr/bin/env tclsh
# Tests of the DC code measurement

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches dc_codes.tcl]

set period 5e-9
set vdd 1.2

# write a wrdata-like table, one unit pattern per clock
proc write_codes {path patterns {header "time v(clk) v(d0) v(d1) v(d2) v(d3)"}} {
    global period vdd
    set channel [open $path w]
    puts $channel $header
    set previous {0 0 0 0}
    set k 0
    foreach pattern [concat $patterns [list {0 0 0 0}]] {
        set start [expr {$k * $period}]
        foreach {offset clock units} [list 0.0 0 $previous 0.05e-9 1 $previous 0.49e-9 1 $previous \
                0.51e-9 1 $pattern 2.5e-9 1 $pattern 2.55e-9 0 $pattern 4.9e-9 0 $pattern] {
            set row [list [expr {$start + $offset}] [expr {$clock * $vdd}]]
            foreach unit $units { lappend row [expr {$unit * $vdd}] }
            puts $channel $row
        }
        set previous $pattern
        incr k
    }
    close $channel
}

# add a constant differential input column to a table
proc add_input {path vin} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set channel [open $path w]
    puts $channel "[lindex $lines 0] v(vin)"
    foreach line [lrange $lines 1 end] { puts $channel "$line $vin" }
    close $channel
}

# thermometer runs that rotate as the pointer logic rotates them
proc rotating {codes {pointer 0}} {
    set result {}
    foreach code $codes {
        set pattern {0 0 0 0}
        for {set i 0} {$i < $code} {incr i} { lset pattern [expr {($pointer + $i) % 4}] 1 }
        lappend result $pattern
        set pointer [expr {($pointer + $code) % 4}]
    }
    return $result
}

proc repeat_code {code count} { return [lrepeat $count $code] }

# a table with a held pointer and an input at half scale
proc write_held {patterns} {
    global data
    write_codes $data $patterns
    add_input $data -0.3
    return $data
}

set data [file join [temporaryDirectory] codes.txt]

test exact-codes {three windows at their ideal codes give zero error} -body {
    set codes [concat [repeat_code 0 4] [repeat_code 1 100] [repeat_code 2 100] [repeat_code 3 100]]
    write_codes $data [rotating $codes]
    set f [dc_codes::figures $data {20n:1 520n:2 1020n:3}]
    list [dict get $f error_pct] [dict get $f mean_code_1] [dict get $f mean_code_3] [dict get $f rotation_errors]
} -result {0.0000 1.00000 3.00000 0}

test half-code-low {a mean of 0.75 against 1 is -12.5 % of full scale} -body {
    set window [concat [repeat_code 1 48] [repeat_code 0 16]]
    set codes [concat [repeat_code 0 4] [repeat_code 1 32] $window [repeat_code 1 20]]
    write_codes $data [rotating $codes]
    set f [dc_codes::figures $data {20n:1}]
    list [dict get $f mean_code_1] [dict get $f error_code1_pct] [dict get $f error_pct]
} -result {0.75000 -12.5000 12.5000}

test high-sign {a mean of 2.5 against 2 is +25 % of full scale} -body {
    set window [concat [repeat_code 3 32] [repeat_code 2 32]]
    set codes [concat [repeat_code 0 4] [repeat_code 2 32] $window [repeat_code 2 20]]
    write_codes $data [rotating $codes]
    dict get [dc_codes::figures $data {20n:2}] error_code2_pct
} -result {25.0000}

test worst-either-order {the worst window is found in both orders} -body {
    set low [concat [repeat_code 1 32] [repeat_code 1 60] [repeat_code 0 4] [repeat_code 1 10]]
    set high [concat [repeat_code 2 32] [repeat_code 2 62] [repeat_code 3 2] [repeat_code 2 10]]
    set first [concat [repeat_code 0 4] $low $high]
    set second [concat [repeat_code 0 4] $high $low]
    write_codes $data [rotating $first]
    set a [dict get [dc_codes::figures $data {20n:1 560n:2}] error_pct]
    write_codes $data [rotating $second]
    set b [dict get [dc_codes::figures $data {20n:2 560n:1}] error_pct]
    list $a $b
} -result {3.1250 3.1250}

test settling-skipped {codes in the 32 settling clocks do not count} -body {
    set codes [concat [repeat_code 0 4] [repeat_code 4 32] [repeat_code 2 70]]
    write_codes $data [rotating $codes]
    dict get [dc_codes::figures $data {20n:2}] error_pct
} -result {0.0000}

test sampled-before-edge {each code is the pattern held before the edge} -body {
    set codes [concat [repeat_code 0 4] [repeat_code 1 32] [repeat_code 2 63] [repeat_code 4 10]]
    write_codes $data [rotating $codes]
    dict get [dc_codes::figures $data {20n:2}] mean_code_2
} -result {2.03125}

test rotation-error {a run away from the previous end counts, and so does the next} -body {
    set patterns [rotating [concat [repeat_code 0 4] [repeat_code 1 50]]]
    lset patterns 30 {0 0 0 1}
    lset patterns 41 {0 0 1 0}
    write_codes $data $patterns
    dc_codes::rotation_errors [lmap item [dc_codes::patterns {*}[dc_codes::read_table $data]] {lindex $item 1}]
} -result {4}

test pointer-jump {a jump of the pointer counts once} -body {
    set patterns [concat [rotating [repeat_code 2 10] 0] [rotating [repeat_code 2 10] 1]]
    dc_codes::rotation_errors $patterns
} -result {1}

test settling-rotation {breaks in the settling clocks do not count, breaks in a window do} -body {
    set patterns [rotating [concat [repeat_code 0 4] [repeat_code 1 100]]]
    lset patterns 10 {0 0 0 1}
    lset patterns 60 {0 0 1 0}
    write_codes $data $patterns
    dict get [dc_codes::figures $data {20n:1}] rotation_errors
} -result {2}

test full-and-empty {codes 0 and 4 leave the rotation where it was} -body {
    dc_codes::rotation_errors [rotating {1 0 4 1 4 0 3 1}]
} -result {0}

test broken-run {a pattern that is no cyclic run counts} -body {
    dc_codes::rotation_errors {{1 0 0 0} {0 1 0 1} {0 0 0 1}}
} -result {1}

test after-broken-run {a run in the wrong place after a broken one still counts} -body {
    dc_codes::rotation_errors {{1 0 0 0} {0 1 0 1} {1 0 0 0}}
} -result {2}

test steady-rotation {a steady code of 2 rotates by two} -body {
    dc_codes::rotation_errors [rotating [repeat_code 2 20] 1]
} -result {0}

test held-pointer {runs from unit 0 count no error with the pointer held} -body {
    set patterns [lrepeat 100 {1 0 0 0}]
    dict get [dc_codes::figures [write_held $patterns] {20n:1} 0.6 held] pointer_errors
} -result {0}

test held-rotated {a run away from unit 0 counts with the pointer held, not rotating} -body {
    set patterns [concat [lrepeat 4 {0 0 0 0}] [lrepeat 100 {1 1 1 0}]]
    lset patterns 50 {0 1 1 1}
    lset patterns 70 {1 1 0 1}
    set held [dc_codes::figures [write_held $patterns] {20n:3} 0.6 held]
    list [dict get $held pointer_errors] [dict exists $held rotation_errors] [dc_codes::rotation_errors [lrange $patterns 4 end]]
} -result {2 0 97}

test held-bad-mode {an unknown pointer mode fails} -body {
    dc_codes::figures [write_held [lrepeat 100 {1 0 0 0}]] {20n:1} 0.6 fixed
} -returnCodes error -result {'fixed' is no pointer mode}

test pins-low {code 1 against -0.297 V at the pins is -0.5 % of full scale} -body {
    set codes [concat [repeat_code 0 4] [repeat_code 1 100]]
    write_codes $data [rotating $codes]
    add_input $data -0.297
    set f [dc_codes::figures $data {20n:1} 0.6]
    list [dict get $f ideal_code_1] [dict get $f error_code1_pct] [dict get $f error_pct]
} -result {1.01000 -0.5000 0.5000}

test pins-high {code 3 against +0.297 V at the pins is +0.5 % of full scale} -body {
    set codes [concat [repeat_code 0 4] [repeat_code 3 100]]
    write_codes $data [rotating $codes]
    add_input $data 0.297
    dict get [dc_codes::figures $data {20n:3} 0.6] error_code3_pct
} -result {0.5000}

test pins-full-scale {half the full scale doubles the input's weight} -body {
    set codes [concat [repeat_code 0 4] [repeat_code 3 100]]
    write_codes $data [rotating $codes]
    add_input $data 0.297
    dict get [dc_codes::figures $data {20n:3} 0.3] ideal_code_3
} -result {3.98000}

test pins-missing-input {the pins mode without an input column fails} -body {
    write_codes $data [rotating [concat [repeat_code 0 4] [repeat_code 1 100]]]
    dc_codes::figures $data {20n:1} 0.6
} -returnCodes error -result {no column vin}

test pins-bad-full-scale {a full scale that is no positive number fails} -body {
    write_codes $data [rotating [concat [repeat_code 0 4] [repeat_code 1 100]]]
    add_input $data -0.3
    dc_codes::figures $data {20n:1} 0
} -returnCodes error -result {'0' is no full scale}

test missing-file {a missing file fails} -body {
    dc_codes::figures [file join [temporaryDirectory] none.txt] {20n:1}
} -returnCodes error -match glob -result {no data file*}

test garbled-line {a garbled line fails} -body {
    write_codes $data [rotating [repeat_code 1 120]]
    set channel [open $data a]
    puts $channel "1e-6 1.2 x 0 0 0"
    close $channel
    dc_codes::figures $data {20n:1}
} -returnCodes error -match glob -result {*is no number}

test missing-column {a missing unit column fails} -body {
    write_codes $data [rotating [repeat_code 1 120]] "time v(clk) v(d0) v(d1) v(d2) v(d9)"
    dc_codes::figures $data {20n:1}
} -returnCodes error -result {no column d3}

test short-run {a run too short for the window fails} -body {
    write_codes $data [rotating [repeat_code 1 60]]
    dc_codes::figures $data {20n:1}
} -returnCodes error -match glob -result {only * clocks after the step*}

test bad-step {a step without its ideal code fails} -body {
    write_codes $data [rotating [repeat_code 1 120]]
    dc_codes::figures $data {20n}
} -returnCodes error -match glob -result {*has no ideal code}

test end-codes {end codes are counted in the 64 clocks after the time} -body {
    set codes [concat [repeat_code 4 40] [repeat_code 0 3] [repeat_code 2 58] [repeat_code 4 3] [repeat_code 0 10]]
    write_codes $data [rotating $codes]
    dc_codes::end_codes $data 200n
} -result {end_codes 6}

test end-codes-short {a run too short for the end-code window fails} -body {
    write_codes $data [rotating [repeat_code 2 50]]
    dc_codes::end_codes $data 20n
} -returnCodes error -match glob -result {only * clocks after 20n}

test command-line {the command line prints figures and fails on bad input} -body {
    set codes [concat [repeat_code 0 4] [repeat_code 1 100]]
    write_codes $data [rotating $codes]
    set script [file join [file dirname [info script]] .. benches dc_codes.tcl]
    set good [exec tclsh $script $data steps 20n:1]
    set bad [catch {exec tclsh $script $data steps 20n} message]
    set held [exec tclsh $script [write_held [lrepeat 100 {1 0 0 0}]] held 0.6 20n:1]
    list [lindex [split $good \n] end] $bad [lindex [split $held \n] end]
} -result {{rotation_errors = 0} 1 {pointer_errors = 0}}

# a table whose differential unit lines (u0 to u3, from -vdd to +vdd) follow
# the code lines' patterns with a rising and a falling delay after each clock
# edge, each edge 20 ps long
proc write_units {path patterns rise fall {input 0.0}} {
    global period vdd
    set channel [open $path w]
    puts $channel "time v(clk) v(d0) v(d1) v(d2) v(d3) v(u0) v(u1) v(u2) v(u3) v(vin)"
    set previous {0 0 0 0}
    set k 0
    foreach pattern [concat $patterns [list {0 0 0 0} {0 0 0 0}]] {
        set start [expr {$k * $period}]
        set times [list 0.0 0.05e-9 0.49e-9 0.51e-9 2.5e-9 2.55e-9 4.9e-9]
        foreach delay [list $rise $fall] { lappend times [expr {$delay - 10e-12}] [expr {$delay + 10e-12}] }
        foreach offset [lsort -real -unique $times] {
            set clock [expr {$offset < 0.05e-9 ? $offset / 0.05e-9 : ($offset <= 2.5e-9 ? 1.0 : max(0.0, 1.0 - ($offset - 2.5e-9) / 0.05e-9))}]
            set row [list [expr {$start + $offset}] [expr {$clock * $vdd}]]
            foreach old $previous new $pattern {
                set x [expr {min(1.0, max(0.0, ($offset - 0.49e-9) / 0.02e-9))}]
                lappend row [expr {($old + ($new - $old) * $x) * $vdd}]
            }
            foreach old $previous new $pattern {
                set delay [expr {$new > $old ? $rise : $fall}]
                set x [expr {min(1.0, max(0.0, ($offset - $delay + 10e-12) / 20e-12))}]
                lappend row [expr {(2.0 * ($old + ($new - $old) * $x) - 1.0) * $vdd}]
            }
            lappend row $input
            puts $channel $row
        }
        set previous $pattern
        incr k
    }
    close $channel
}

proc timing_of {path step} {
    lassign [dc_codes::read_table $path] names rows
    return [format %.3f [dc_codes::unit_timing $names $rows [dc_codes::patterns $names $rows] [dc_codes::number $step]]]
}

# code 3 under rotation turns one unit on and one off at every clock
set rotating_three [rotating [concat [repeat_code 0 4] [repeat_code 3 110]]]

test timing-equal {equal rising and falling delays give no timing error} -body {
    write_units $data $rotating_three 1.0e-9 1.0e-9
    timing_of $data 20n
} -result {0.000}

test timing-late-fall {units off 0.3 ns after they come on, one pair a clock, read +3 %} -body {
    write_units $data $rotating_three 1.0e-9 1.3e-9
    timing_of $data 20n
} -result {3.000}

test timing-late-rise {the same edges swapped read -3 %} -body {
    write_units $data $rotating_three 1.3e-9 1.0e-9
    timing_of $data 20n
} -result {-3.000}

test timing-common-delay {a delay common to every edge does not count} -body {
    write_units $data $rotating_three 2.2e-9 2.2e-9
    timing_of $data 20n
} -result {0.000}

test timing-held {held units switch rarely, so unequal edges cost little} -body {
    set codes [concat [repeat_code 0 4] [lrepeat 55 3 2]]
    set patterns {}
    foreach code $codes { lappend patterns [lrange [concat [lrepeat $code 1] {0 0 0 0}] 0 3] }
    write_units $data $patterns 1.0e-9 1.3e-9
    timing_of $data 20n
} -result {1.500}

test timing-figures {pins mode prints the unit timing beside the codes} -body {
    write_units $data $rotating_three 1.0e-9 1.3e-9 0.3
    set f [dc_codes::figures $data {20n:3} 0.6]
    list [dict get $f error_pct] [dict get $f unit_timing_code3_pct] [dict get $f unit_timing_pct]
} -result {0.0000 3.0000 3.0000}

test timing-missing-units {a table without unit lines gives no timing} -body {
    write_codes $data [rotating [concat [repeat_code 0 4] [repeat_code 3 110]]]
    lassign [dc_codes::read_table $data] names rows
    dc_codes::unit_timing $names $rows [dc_codes::patterns $names $rows] 20e-9
} -returnCodes error -result {no column u0}

test timing-short {a window whose last unit edges lie past the data fails} -body {
    # the window's last clock edge is at 500 ns; keep the data to 500.5 ns
    write_units $data [rotating [concat [repeat_code 0 4] [repeat_code 3 95]]] 1.0e-9 1.3e-9
    set channel [open $data r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set channel [open $data w]
    puts $channel [lindex $lines 0]
    foreach line [lrange $lines 1 end] { if {[lindex $line 0] <= 500.5e-9} { puts $channel $line } }
    close $channel
    timing_of $data 20n
} -returnCodes error -match glob -result {*does not lie inside the data}

file delete $data
set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "dc_codes: $passed passed, $failed failed"
exit [expr {$failed != 0}]
