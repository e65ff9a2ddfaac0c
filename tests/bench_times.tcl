#!/usr/bin/env tclsh
# Simulation time of each bench run

namespace eval bench_times {}

# seconds from the deck (or a command bench's command) being written to the
# last line of its log
proc bench_times::run_files {folder} {
    foreach {start end} {run.sp run.log command.log.cmd command.log} {
        if {[file exists [file join $folder $start]]} {
            return [list [file join $folder $start] [file join $folder $end]]
        }
    }
    return {}
}

proc bench_times::run_seconds {folder} {
    lassign [run_files $folder] deck log
    if {$deck eq "" || ![file exists $log]} { error "no deck and log in $folder" }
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
            if {[run_files $run_folder] eq ""} continue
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

# spec folders of the fault reruns under one configuration's folder
proc bench_times::fault_folders {config_folder} {
    if {![file isdirectory $config_folder]} { error "no configuration folder $config_folder" }
    set folders [dict create]
    foreach fault_folder [lsort [glob -nocomplain -type d -directory [file join $config_folder faults] *]] {
        set spec_folder [file join $fault_folder run spec]
        if {[file isdirectory $spec_folder]} { dict set folders [file tail $fault_folder] $spec_folder }
    }
    return $folders
}

# bench times of a configuration and of its fault reruns
proc bench_times::report_all {name config_folder} {
    set sum [report $name [file join $config_folder spec]]
    dict for {fault spec_folder} [fault_folders $config_folder] {
        incr sum [report $name:$fault $spec_folder]
    }
    return $sum
}
