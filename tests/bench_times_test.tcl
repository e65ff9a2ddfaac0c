#!/usr/bin/env tclsh
# Tests of the bench time report

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] bench_times.tcl]

# scratch folders under build
set scratch [file join [file dirname [file normalize [info script]]] .. build test times]
file mkdir $scratch
temporaryDirectory $scratch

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

test command-bench {a command bench counts from its command to its log} -body {
    file delete -force $root
    make_run [file join $root alpha tt] 7
    set folder [file join $root gamma tt]
    file mkdir $folder
    close [open [file join $folder command.log.cmd] w]
    close [open [file join $folder command.log] w]
    file mtime [file join $folder command.log.cmd] [expr {[clock seconds] - 100}]
    file mtime [file join $folder command.log] [expr {[clock seconds] - 91}]
    bench_times::by_bench $root
} -result {alpha {7 1} gamma {9 1}}

set config [file join [temporaryDirectory] config]

test fault-reruns {fault reruns count beside the configuration's own runs} -body {
    file delete -force $config
    make_run [file join $config spec alpha tt] 30
    make_run [file join $config faults wrong_tap run spec alpha ss_hot] 12
    make_run [file join $config faults wrong_tap run spec beta ss_hot] 4
    file mkdir [file join $config faults caught_by_lvs]
    set folders [bench_times::fault_folders $config]
    list [dict keys $folders] [file tail [file dirname [file dirname [dict get $folders wrong_tap]]]] \
        [bench_times::report_all demo $config]
} -result {wrong_tap wrong_tap 46}

test fault-runs-larger {a fault's reruns may outweigh the configuration's runs} -body {
    file delete -force $config
    make_run [file join $config spec alpha tt] 2
    make_run [file join $config faults wrong_tap run spec alpha tt] 50
    bench_times::report_all demo $config
} -output {*demo:wrong_tap*50 s*} -match glob -result {52}

test missing-config {a missing configuration folder fails} -body {
    file delete -force $config
    bench_times::report_all demo $config
} -returnCodes error -match glob -result {no run folder*}

file delete -force $root $config
set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
puts "bench_times: $passed passed, $failed failed"
exit [expr {$failed != 0}]
