#!/usr/bin/env tclsh
# Project checks

source [file join [file dirname [info script]] bench_times.tcl]

set passed 0
set failed 0
set misses {}
set total_seconds 0

# run one step, echoing its output
proc step {name command} {
    global passed failed misses
    puts "check: $name"
    flush stdout
    set start [clock seconds]
    set status [catch {exec {*}$command >@ stdout 2>@ stderr} message]
    set seconds [expr {[clock seconds] - $start}]
    if {$status == 0} {
        incr passed
        puts "check: $name passed in $seconds s"
    } else {
        incr failed
        lappend misses $name
        puts "check: $name FAILED in $seconds s ($message)"
    }
    flush stdout
}

# unit tests of the project's own code
step "pointer testbench" {vvp -n build/test/pointer_tb.vvp}
step "DC code measurement" {tclsh tests/dc_codes_test.tcl}
step "bench time report" {tclsh tests/bench_times_test.tcl}

# signoff on every configuration
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    set name [file rootname [file tail $config]]
    step "signoff run $config" [list signoff run $config]
    if {[catch {bench_times::report $name [file join build signoff $name spec]} seconds]} {
        puts "check: no bench times for $name ($seconds)"
        incr failed
        lappend misses "bench times of $name"
    } else {
        incr total_seconds $seconds
    }
}
puts [format "time: %-12s %-16s %6d s" all total $total_seconds]

# open items
puts "check: signoff/pending"
set channel [open signoff/pending r]
puts -nonewline [read $channel]
close $channel

if {[llength $misses] > 0} { puts "check: failed: [join $misses {, }]" }
puts "check: $passed passed, $failed failed"
exit [expr {$failed != 0}]
