#!/usr/bin/env tclsh
# Tests of the bench time report

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_times.tcl]

# make a run folder whose log is SECONDS newer than its deck
proc make_run {folder seconds} {
    file mkdir $folder
    close [open [file join $folder run.sp] w]
    close [open [file join $folder run.log] w]
    set now [clock seconds]
    file mtime [file join $folder run.sp] [expr {$now - 1000}]
    file mtime [file join $folder run.log] [expr {$now - 1000 + $seconds}]
}

set root [file join [temporaryDirectory] spec]

test two-benches {runs add up by bench, in either order of size} -body {
    file delete -force $root
    make_run [file join $root alpha tt] 30
    make_run [file join $root alpha ss_hot] 12
    make_run [file join $root beta tt] 5
    bench_times::by_bench $root
} -result {alpha {42 2} beta {5 1}}

test reversed-sizes {the larger bench may come second} -body {
    file delete -force $root
    make_run [file join $root alpha tt] 5
    make_run [file join $root beta tt] 30
    make_run [file join $root beta ff_hot] 12
    bench_times::by_bench $root
} -result {alpha {5 1} beta {42 2}}

test missing-folder {a missing run folder fails} -body {
    file delete -force $root
    bench_times::by_bench $root
} -returnCodes error -match glob -result {no run folder*}

test missing-log {a deck without its log fails} -body {
    file delete -force $root
    make_run [file join $root alpha tt] 3
    file delete [file join $root alpha tt run.log]
    bench_times::by_bench $root
} -returnCodes error -match glob -result {no deck and log*}

test log-older {a log older than its deck fails} -body {
    file delete -force $root
    make_run [file join $root alpha tt] -20
    bench_times::by_bench $root
} -returnCodes error -match glob -result {*older than its deck}

file delete -force $root
set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "bench_times: $passed passed, $failed failed"
exit [expr {$failed != 0}]
