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
step "spectrum measurement" {tclsh tests/spectrum_test.tcl}
step "decision time measurement" {tclsh tests/decision_time_test.tcl}
step "bench time report" {tclsh tests/bench_times_test.tcl}
step "gate netlist writer" {tclsh tests/cells_to_spice_test.tcl}

# start signoff on every configuration side by side
proc collect {name channel} {
    global done
    while {[gets $channel line] >= 0} { puts "$name: $line" }
    flush stdout
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set done($name) [catch {close $channel} message]
        if {$done($name)} { puts "$name: $message" }
    }
}

# Share the cores so that the runs do not queue for them and each bench's time
# stays close to its CPU time. The five whole-modulator runs and the start-up
# run take six eighths, the block benches two, and the drawn blocks one each.
proc cores_for {name cores} {
    set eighths [dict create tourdwa 6 blocks 2]
    if {![dict exists $eighths $name]} { return 1 }
    return [expr {max(1, $cores * [dict get $eighths $name] / 8)}]
}
if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
    puts "check: cannot count the cores ($cores)"
    exit 1
}

set configs {}
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    set name [file rootname [file tail $config]]
    lappend configs $name $config
    set jobs [cores_for $name $cores]
    puts "check: signoff run $config started on $jobs of $cores cores"
    set channel [open [list |signoff run $config -j $jobs 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list collect $name $channel]
}
set start [clock seconds]
foreach {name config} $configs {
    if {![info exists done($name)]} { vwait done($name) }
}
set seconds [expr {[clock seconds] - $start}]

# report each configuration and its bench times
foreach {name config} $configs {
    if {$done($name) == 0} {
        incr passed
        puts "check: signoff run $config passed"
    } else {
        incr failed
        lappend misses "signoff run $config"
        puts "check: signoff run $config FAILED"
    }
    if {[catch {bench_times::report_all $name [file join build signoff $name]} bench_seconds]} {
        puts "check: no bench times for $name ($bench_seconds)"
        incr failed
        lappend misses "bench times of $name"
    } else {
        incr total_seconds $bench_seconds
    }
}
puts "check: signoff took $seconds s side by side"
puts [format "time: %-12s %-16s %6d s" all total $total_seconds]

# open items
puts "check: signoff/pending"
set channel [open signoff/pending r]
puts -nonewline [read $channel]
close $channel

if {[llength $misses] > 0} { puts "check: failed: [join $misses {, }]" }
puts "check: $passed passed, $failed failed"
exit [expr {$failed != 0}]
