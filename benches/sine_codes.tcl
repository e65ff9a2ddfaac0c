#!/usr/bin/env tclsh
# Code record of a sine run

package require Tcl 8.6

set sine_codes_folder [file dirname [file normalize [info script]]]
source [file join $sine_codes_folder dc_codes.tcl]
source [file join $sine_codes_folder spectrum.tcl]

namespace eval sine_codes {
    variable record_name codes.txt
}

# data file in the run folder when the path is relative
proc sine_codes::resolve {path} {
    if {[file pathtype $path] ne "absolute" && [info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $path]
    }
    return $path
}

# codes and pin voltages of the last clocks decided after a time
proc sine_codes::record {path start count} {
    if {![string is integer -strict $count] || $count < 1} { error "'$count' is no clock count" }
    lassign [dc_codes::read_table [resolve $path]] names rows
    set vin [dc_codes::column $names vin]
    set after {}
    foreach item [dc_codes::patterns $names $rows] {
        if {[lindex $item 0] > $start} { lappend after $item }
    }
    if {[llength $after] < $count} { error "only [llength $after] clocks after [format %g $start] s, not $count" }
    set codes {}
    set pins {}
    foreach item [lrange $after end-[expr {$count - 1}] end] {
        lassign $item decided pattern
        lappend codes [dc_codes::popcount $pattern]
        lappend pins [dc_codes::value_at $rows $vin $decided]
    }
    return [list $codes $pins]
}

# write the record beside the data, one code a line
proc sine_codes::write_record {path codes} {
    variable record_name
    set target [file join [file dirname [resolve $path]] $record_name]
    set channel [open $target w]
    puts $channel [join $codes "\n"]
    close $channel
    return $target
}

# pin amplitude and spectrum figures of a run
proc sine_codes::figures {path start count bin} {
    set start [dc_codes::number $start]
    lassign [record $path $start $count] codes pins
    set target [write_record $path $codes]
    puts "sine_codes: $count codes after [format %g $start] s written to $target"
    set figures [dict create signal_pin_v [format %.4f [spectrum::amplitude $pins $bin]]]
    return [dict merge $figures [spectrum::analyse $codes $bin]]
}

if {[info exists argv0] && [file tail $argv0] eq "sine_codes.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: sine_codes.tcl DATA START_TIME CLOCKS SIGNAL_BIN"
        exit 2
    }
    if {[catch {sine_codes::figures {*}$argv} result]} {
        puts stderr "sine_codes: $result"
        exit 1
    }
    dict for {name value} $result { puts "$name = $value" }
}
