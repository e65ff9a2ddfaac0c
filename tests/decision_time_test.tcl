#!/usr/bin/env tclsh
# Tests of the decision time measurement

package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {pass error}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] decision_time_test.[pid]]
file mkdir $scratch
tcltest::configure -tmpdir $scratch
source [file join [file dirname [info script]] .. benches decision_time.tcl]

set supply 1.2
set switched 1.19

# Overdrive in mV by sampling edge of channel A, 0 where it is not timed, as
# the bench runs it: a trip search, the negative side, one edge while B's
# pointer changes, a second search and the positive side.
set search [lrepeat 11 0]
set schedule [concat {0 0} $search {-0.1 -0.2 -0.5 -1 -2 -5 -10 -20 -50} 0 $search {0.1 0.2 0.5 1 2 5 10 20 50}]

# sampling edge n of channel A at its clock edge, 12 ns + 10 ns * n
proc overdrive_at {time} {
    global schedule
    set n [expr {max(0, int(ceil(($time - 12e-9 - 3.75e-9) / 10e-9)))}]
    return [lindex $schedule [expr {min($n, [llength $schedule] - 1)}]]
}

# side of the trip search that B prepares for at a time
proc side_at {time} {
    return [expr {$time < 225.75e-9 ? -1 : 1}]
}

# piecewise-linear wave from level changes, each a 20 ps ramp about its time
proc wave {start changes} {
    set points [list 0.0 $start]
    set level $start
    foreach {time next} $changes {
        lappend points [expr {$time - 10e-12}] $level [expr {$time + 10e-12}] $next
        set level $next
    }
    return $points
}

proc wave_value {points time} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    foreach {t v} [lrange $points 2 end] {
        if {$t >= $time} {
            if {$t == $previous_time} { return $v }
            return [expr {$previous_value + ($time - $previous_time) / ($t - $previous_time) * ($v - $previous_value)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $previous_value
}

# Write a record of the bench. Channel A samples 0.3 ns after the clock edges
# at 12 ns + 10 ns * n. Its comparator decides after the edge by the procedure
# timing, which returns comparator and latch delays in ns for an overdrive in
# mV, with a third delay where the losing output rises past half first and
# falls back 0.1 ns before the decision, an empty list for a decision that
# never comes, or the word wrong. Untimed
# edges decide with the side. B sets the latch against the side 0.9 ns after
# each other clock edge, unless hold is set.
proc write_record {path timing {header "time supply switched clock sample overdrive outp outn d db"} {end 437.5e-9} {hold 0}} {
    global supply switched
    set clock {}
    set sample {}
    set outp {}
    set outn {}
    set latch {}
    for {set n 0} {2e-9 + 5e-9 * $n < $end} {incr n} {
        set edge [expr {2e-9 + 5e-9 * $n}]
        lappend clock $edge $supply [expr {$edge + 2.5e-9}] 0
        if {$edge + 3e-9 > $end || $edge < 10e-9} continue
        set overdrive [overdrive_at $edge]
        set high [expr {[side_at $edge] > 0 ? 1 : 0}]
        if {$overdrive != 0} { set high [expr {$overdrive > 0 ? 1 : 0}] }
        if {$n % 2 == 1} {
            if {!$hold} { lappend latch [expr {$edge + 0.9e-9}] [expr {1 - $high}] }
            continue
        }
        set sampled [expr {$edge + 0.3e-9}]
        lappend sample $sampled $switched [expr {$sampled + 2.5e-9}] 0
        set delays {0.5 0.9}
        if {$overdrive != 0} { set delays [{*}$timing $overdrive] }
        if {$delays eq ""} continue
        if {$delays eq "wrong"} {
            set high [expr {1 - $high}]
            set delays {0.5 0.9}
        }
        lassign $delays comparator_ns latch_ns common_ns
        set decided [expr {$sampled + $comparator_ns * 1e-9}]
        set reset [expr {$sampled + 2.55e-9}]
        set losing [list]
        if {$common_ns ne ""} {
            set losing [list [expr {$sampled + $common_ns * 1e-9}] $switched [expr {$decided - 0.1e-9}] 0]
        }
        if {$high} {
            lappend outp $decided $switched $reset 0
            lappend outn {*}$losing
        } else {
            lappend outn $decided $switched $reset 0
            lappend outp {*}$losing
        }
        lappend latch [expr {$sampled + $latch_ns * 1e-9}] $high
    }

    # both latch outputs from one state
    set d {}
    set db {}
    foreach {time state} $latch {
        lappend d $time [expr {$state * $supply}]
        lappend db $time [expr {(1 - $state) * $supply}]
    }
    set waves [dict create clock [wave 0 $clock] sample [wave 0 $sample] outp [wave 0 $outp] \
        outn [wave 0 $outn] d [wave 0 $d] db [wave $supply $db]]

    # rows at every corner of every wave, and across each overdrive step
    set times [list 0.0 $end]
    dict for {name points} $waves {
        foreach {t v} $points { if {$t < $end} { lappend times $t } }
    }
    for {set n 1} {$n < 43} {incr n} {
        set step [expr {12e-9 + 10e-9 * $n - 6.25e-9}]
        lappend times [expr {$step - 25e-12}] [expr {$step + 25e-12}]
    }
    set channel [open $path w]
    puts $channel $header
    foreach time [lsort -real -unique $times] {
        set row [list $time $supply $switched]
        foreach name {clock sample} { lappend row [wave_value [dict get $waves $name] $time] }
        lappend row [expr {[overdrive_at $time] * 1e-3}]
        foreach name {outp outn d db} { lappend row [wave_value [dict get $waves $name] $time] }
        puts $channel [join [lmap value $row {format %.10e $value}] " "]
    }
    close $channel
}

# regeneration law up to 2 mV, flat above it, latch 0.45 ns behind
proc regenerating {tau t0 overdrive} {
    set magnitude [expr {min(abs($overdrive), 2.0)}]
    set comparator [expr {$t0 + $tau * log(1e3 / $magnitude)}]
    return [list $comparator [expr {$comparator + 0.45}]]
}

# one side slower by 0.1 ns
proc lopsided {slow overdrive} {
    lassign [regenerating 0.08 0.3 $overdrive] comparator latch
    if {($overdrive > 0) == ($slow eq "pos")} {
        set latch [expr {$latch + 0.1}]
    }
    return [list $comparator $latch]
}

# both outputs past half from 0.3 ns below 1 mV
proc common_rise {overdrive} {
    set delays [regenerating 0.08 0.3 $overdrive]
    if {abs($overdrive) < 1} { lappend delays 0.3 }
    return $delays
}

proc unfinished {overdrive} {
    if {abs($overdrive) < 0.15} { return {} }
    return [regenerating 0.2 0.3 $overdrive]
}

proc wrong_at {bad overdrive} {
    if {$overdrive == $bad} { return wrong }
    return [regenerating 0.08 0.3 $overdrive]
}

set data [file join [temporaryDirectory] decision.txt]

proc figure {name} {
    global data
    return [dict get [decision_time::figures $data] $name]
}

test known-times {decision times from the sampling edge of channel A} -body {
    write_record $data {regenerating 0.08 0.3}
    set f [decision_time::figures $data]
    list [dict get $f comparator_ns_pos_0p1] [dict get $f decision_ns_neg_0p1] \
        [dict get $f decision_ns_pos_1] [dict get $f decision_ns_neg_50] [dict get $f cka_delay_ns]
} -result {1.0368 1.4868 1.3026 1.2472 0.3000}

test known-fit {tau and t0 come from the small overdrives alone} -body {
    write_record $data {regenerating 0.08 0.3}
    set f [decision_time::figures $data]
    list [dict get $f tau_ps] [dict get $f t0_ns] [dict get $f comparator_tau_ps] \
        [dict get $f comparator_t0_ns] [dict get $f fit_residual_ps]
} -result {80.00 0.7500 80.00 0.3000 0.00}

test slowest-positive {the slower side is found when it is positive} -body {
    write_record $data {lopsided pos}
    set f [decision_time::figures $data]
    list [dict get $f slowest_decision_ns] [dict get $f decision_ns_pos_0p1] [dict get $f decision_ns_neg_0p1] \
        [dict get $f t0_pos_ns] [dict get $f t0_neg_ns] [dict get $f tau_pos_ps] [dict get $f fit_od_1p5ns_mv]
} -result {1.5868 1.5868 1.4868 0.8500 0.7500 80.00 0.296}

test slowest-negative {the slower side is found when it is negative} -body {
    write_record $data {lopsided neg}
    set f [decision_time::figures $data]
    list [dict get $f slowest_decision_ns] [dict get $f decision_ns_pos_0p1] [dict get $f decision_ns_neg_0p1] \
        [dict get $f t0_pos_ns] [dict get $f t0_neg_ns] [dict get $f tau_neg_ps] [dict get $f fit_od_1p5ns_mv]
} -result {1.5868 1.4868 1.5868 0.7500 0.8500 80.00 0.296}

test limits-missed {the largest overdrive over each limit, and the fitted one} -body {
    write_record $data {regenerating 0.2 0.3}
    set f [decision_time::figures $data]
    list [dict get $f miss_1p5ns_mv] [dict get $f miss_2ns_mv] [dict get $f fit_od_1p5ns_mv] \
        [dict get $f missed_decisions]
} -result {50 1 23.52 0}

test limits-met {no miss figure when every decision is in time} -body {
    write_record $data {regenerating 0.02 0.3}
    set f [decision_time::figures $data]
    list [dict exists $f miss_1p5ns_mv] [dict exists $f miss_2ns_mv] [dict get $f slowest_decision_ns]
} -result {0 0 0.9342}

test unfinished {a decision that never comes is counted and left out} -body {
    write_record $data unfinished
    set f [decision_time::figures $data]
    list [dict get $f missed_decisions] [dict exists $f decision_ns_pos_0p1] \
        [dict exists $f decision_ns_neg_0p1] [dict get $f miss_2ns_mv] [dict get $f tau_ps]
} -result {2 0 0 1 200.00}

test common-rise {the losing output past half first is no decision} -body {
    write_record $data common_rise
    set f [decision_time::figures $data]
    list [dict get $f comparator_ns_pos_0p1] [dict get $f comparator_ns_neg_0p5] [dict get $f tau_ps]
} -result {1.0368 0.9081 80.00}

test wrong-way {a decision against the overdrive fails} -body {
    write_record $data {wrong_at -0.2}
    decision_time::figures $data
} -returnCodes error -result {the comparator decided the wrong way at -0.2 mV}

test latch-held {a latch that already holds the decision fails} -body {
    write_record $data {regenerating 0.08 0.3} "time supply switched clock sample overdrive outp outn d db" 437.5e-9 1
    decision_time::figures $data
} -returnCodes error -match glob -result {the latch already holds the decision at *}

test short-record {a record that stops before the last decision fails} -body {
    write_record $data {regenerating 0.08 0.3} "time supply switched clock sample overdrive outp outn d db" 430e-9
    decision_time::figures $data
} -returnCodes error -result {no decision at 50 mV}

test cut-record {a record that stops before the clock edge after a decision fails} -body {
    write_record $data {regenerating 0.08 0.3} "time supply switched clock sample overdrive outp outn d db" 436e-9
    decision_time::figures $data
} -returnCodes error -match glob -result {the data ends before the clock edge after *}

test twice {an overdrive timed twice fails} -body {
    lset schedule 35 0.1
    write_record $data {regenerating 0.08 0.3}
    decision_time::figures $data
} -cleanup {
    lset schedule 35 0.2
} -returnCodes error -result {the overdrive 0.1 mV is timed twice}

test no-file {a missing data file fails} -body {
    decision_time::figures [file join [temporaryDirectory] missing.txt]
} -returnCodes error -match glob -result {no data file *}

test no-column {a missing column fails} -body {
    write_record $data {regenerating 0.08 0.3} "time supply switched clock sample overdrive outp outn d dbar"
    decision_time::figures $data
} -returnCodes error -match glob -result {no column db in *}

test garbled {an unparsed number fails} -body {
    write_record $data {regenerating 0.08 0.3}
    set channel [open $data a]
    puts $channel "4.4e-07 1.2 1.19 0 0 0 0 0 1.2 zero"
    close $channel
    decision_time::figures $data
} -returnCodes error -match glob -result {line * 'zero' is no number}

test short-line {a line with a missing field fails} -body {
    write_record $data {regenerating 0.08 0.3}
    set channel [open $data a]
    puts $channel "4.4e-07 1.2 1.19 0 0 0 0 0 1.2"
    close $channel
    decision_time::figures $data
} -returnCodes error -match glob -result {line * has 9 fields, not 10}

test backwards {a time before the previous line fails} -body {
    write_record $data {regenerating 0.08 0.3}
    set channel [open $data a]
    puts $channel "4.3e-07 1.2 1.19 0 0 0 0 0 1.2 0"
    close $channel
    decision_time::figures $data
} -returnCodes error -match glob -result {line * goes back in time}

test repeated-time {a repeated time point is read once} -body {
    write_record $data {regenerating 0.08 0.3}
    set channel [open $data r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set channel [open $data w]
    foreach line $lines {
        puts $channel $line
        if {[string match "3.*e-07 *" $line]} { puts $channel $line }
    }
    close $channel
    dict get [decision_time::figures $data] decision_ns_pos_0p1
} -result {1.4868}

test script-exit {the script exits non-zero on a missing file} -body {
    set script [file join [file dirname [info script]] .. benches decision_time.tcl]
    list [catch {exec tclsh $script [file join [temporaryDirectory] missing.txt] 2>@1} message] \
        [string match "*no data file*" $message]
} -result {1 1}

file delete $data
set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
file delete -force $scratch
puts "decision_time: $passed passed, $failed failed"
exit [expr {$failed != 0}]
