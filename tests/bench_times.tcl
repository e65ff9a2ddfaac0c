#!/usr/bin/env tclsh
# Simulation time of each bench run

namespace eval bench_times {}

# seconds from the deck being written to the log's last line
proc bench_times::run_seconds {folder} {
    set deck [file join $folder run.sp]
    set log [file join $folder run.log]
    if {![file exists $deck] || ![file exists $log]} { error "no deck and log in $folder" }
    set seconds [expr {[file mtime $log] - [file mtime $deck]}]
    if {$seconds < 0} { error "the log in $folder is older than its deck" }
    return $seconds
}

# seconds by bench over the corner folders of one signoff run
proc bench_times::by_bench {spec_folder} {
    if {![file isdirectory $spec_folder]} { error "no run folder $spec_folder" }
    set times [dict create]
    foreach bench_folder [lsort [glob -nocomplain -type d -directory $spec_folder *]] {
        set total 0
        set runs 0
        foreach run_folder [glob -nocomplain -type d -directory $bench_folder *] {
            if {![file exists [file join $run_folder run.sp]]} continue
            incr total [run_seconds $run_folder]
            incr runs
        }
        if {$runs > 0} { dict set times [file tail $bench_folder] [list $total $runs] }
    }
    return $times
}

proc bench_times::report {name spec_folder} {
    set times [by_bench $spec_folder]
    set sum 0
    dict for {bench entry} $times {
        lassign $entry seconds runs
        puts [format "time: %-12s %-16s %6d s in %d runs" $name $bench $seconds $runs]
        incr sum $seconds
    }
    puts [format "time: %-12s %-16s %6d s" $name total $sum]
    return $sum
}
