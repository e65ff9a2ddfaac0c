#!/usr/bin/env tclsh
# Mean codes of the DC transfer

package require Tcl 8.6

namespace eval dc_codes {
    variable settle 32
    variable measured 64
    variable before 0.3e-9
}

# read wrdata columns with a header line
proc dc_codes::read_table {path} {
    if {[file pathtype $path] ne "absolute" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    if {![file readable $path]} { error "no data file $path" }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} { error "too few lines in $path" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "line $number of $path has [llength $fields] fields, not [llength $names]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} { error "line $number of $path: '$field' is no number" }
        }
        lappend rows $fields
    }
    return [list $names $rows]
}

proc dc_codes::column {names wanted} {
    foreach name [list $wanted "v($wanted)"] {
        set index [lsearch -exact $names $name]
        if {$index >= 0} { return $index }
    }
    error "no column $wanted"
}

# rising crossings of the clock, interpolated
proc dc_codes::rising_edges {rows clock_index threshold} {
    set edges {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set v0 [lindex $previous $clock_index]
        set v1 [lindex $row $clock_index]
        if {$v0 < $threshold && $v1 >= $threshold} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            lappend edges [expr {$t0 + ($threshold - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        set previous $row
    }
    return $edges
}

# value of one column at a time, interpolated
proc dc_codes::value_at {rows index time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time <= [lindex $rows $low 0] || $time >= [lindex $rows $high 0]} {
        error "time $time lies outside the data"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $index]
    set v1 [lindex $rows $high $index]
    return [expr {$v0 + ($time - $t0) / ($t1 - $t0) * ($v1 - $v0)}]
}

# unit pattern held before each clock edge, with the edge that decided it
proc dc_codes::patterns {names rows} {
    variable before
    set clock_index [column $names clk]
    set high 0.0
    foreach row $rows { set high [expr {max($high, [lindex $row $clock_index])}] }
    if {$high <= 0} { error "the clock never rises" }
    set threshold [expr {$high / 2.0}]
    set unit_columns {}
    foreach unit {0 1 2 3} { lappend unit_columns [column $names d$unit] }
    set result {}
    set decision ""
    foreach edge [rising_edges $rows $clock_index $threshold] {
        set time [expr {$edge - $before}]
        set made $decision
        set decision $edge
        if {$made eq "" || $time <= [lindex $rows 0 0]} continue
        set pattern {}
        foreach index $unit_columns {
            lappend pattern [expr {[value_at $rows $index $time] > $threshold ? 1 : 0}]
        }
        lappend result [list $made $pattern]
    }
    return $result
}

proc dc_codes::popcount {pattern} {
    return [tcl::mathop::+ {*}$pattern]
}

# start of a cyclic run of ones, or -1
proc dc_codes::run_start {pattern} {
    set count [popcount $pattern]
    for {set start 0} {$start < 4} {incr start} {
        set run {0 0 0 0}
        for {set i 0} {$i < $count} {incr i} { lset run [expr {($start + $i) % 4}] 1 }
        if {$run eq $pattern} { return $start }
    }
    return -1
}

# decisions whose units do not start where the previous decision's units ended
# A run in the wrong place counts twice, into and out of it, a pattern that is
# no run once, and a jump of the pointer once.
proc dc_codes::rotation_errors {patterns} {
    set errors 0
    set pointer -1
    foreach pattern $patterns {
        set count [popcount $pattern]
        if {$count == 0 || $count == 4} continue
        set start [run_start $pattern]

        # follow the logic, which advances by the count alone, past a broken run
        if {$start < 0} {
            incr errors
            if {$pointer >= 0} { set pointer [expr {($pointer + $count) % 4}] }
            continue
        }
        if {$pointer >= 0 && $start != $pointer} { incr errors }
        set pointer [expr {($start + $count) % 4}]
    }
    return $errors
}

# decisions whose units do not start at unit 0, for a pointer held there
proc dc_codes::held_errors {patterns} {
    set errors 0
    foreach pattern $patterns {
        set count [popcount $pattern]
        if {$count == 0 || $count == 4} continue
        if {[run_start $pattern] != 0} { incr errors }
    }
    return $errors
}

# decisions in the measured window after a step
proc dc_codes::window_after {timed_patterns step} {
    variable settle
    variable measured
    set items {}
    foreach item $timed_patterns {
        if {[lindex $item 0] > $step} { lappend items $item }
    }
    if {[llength $items] < $settle + $measured} {
        error "only [llength $items] clocks after the step at $step"
    }
    return [lrange $items $settle [expr {$settle + $measured - 1}]]
}

# mean code over the measured clocks after a step
proc dc_codes::mean_after {timed_patterns step} {
    variable measured
    set sum 0
    foreach item [window_after $timed_patterns $step] { incr sum [popcount [lindex $item 1]] }
    return [expr {double($sum) / $measured}]
}

# ideal code from the input at the pins over the measured clocks
proc dc_codes::ideal_from_pins {names rows timed_patterns step full_scale} {
    set index [column $names vin]
    set window [window_after $timed_patterns $step]
    set sum 0.0
    foreach item $window { set sum [expr {$sum + [value_at $rows $index [lindex $item 0]]}] }
    return [expr {2.0 + 2.0 * $sum / [llength $window] / $full_scale}]
}

# index of the first row at or after a time
proc dc_codes::row_at {rows time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {[lindex $rows $high 0] < $time} { return [llength $rows] }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] < $time} { set low $middle } else { set high $middle }
    }
    return [expr {[lindex $rows $low 0] >= $time ? $low : $high}]
}

# time that one column spends above a threshold from lo to hi, and the times
# at which it crosses the threshold there, with each crossing interpolated
proc dc_codes::time_above {rows index threshold lo hi} {
    if {$lo <= [lindex $rows 0 0] || $hi >= [lindex $rows end 0]} {
        error "the window from $lo to $hi does not lie inside the data"
    }
    set first [expr {max(0, [row_at $rows $lo] - 1)}]
    set above 0.0
    set crossings {}
    set previous [lindex $rows $first]
    foreach row [lrange $rows [expr {$first + 1}] end] {
        set t0 [lindex $previous 0]
        set t1 [lindex $row 0]
        if {$t0 >= $hi} break
        set v0 [lindex $previous $index]
        set v1 [lindex $row $index]
        set previous $row
        if {$t1 <= $t0} continue
        # the part of this interval above the threshold
        if {$v0 > $threshold && $v1 > $threshold} {
            set a $t0
            set b $t1
        } elseif {$v0 <= $threshold && $v1 <= $threshold} {
            continue
        } else {
            set crossing [expr {$t0 + ($threshold - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$crossing >= $lo && $crossing < $hi} { lappend crossings $crossing }
            if {$v1 > $threshold} {
                set a $crossing
                set b $t1
            } else {
                set a $t0
                set b $crossing
            }
        }
        set a [expr {max($a, $lo)}]
        set b [expr {min($b, $hi)}]
        if {$b > $a} { set above [expr {$above + $b - $a}] }
    }
    return [list $above $crossings]
}

# Mean number of units on over the measured clocks after a step, less the
# mean code, in % of full scale (one code is 50 %). Each unit line (columns
# u0 to u3) is the difference of the two lines that steer a DAC unit, and the
# unit is taken as on while it is positive, where the unit's differential
# current changes sign. The window runs over whole clock periods, from the
# median delay of the unit edges after the first measured clock, so that a
# delay common to every edge does not count and an edge that comes later or
# earlier than the others counts its difference in time. A unit that turns on
# early and off late therefore reads positive.
proc dc_codes::unit_timing {names rows timed_patterns step} {
    set clock_index [column $names clk]
    set high 0.0
    foreach row $rows { set high [expr {max($high, [lindex $row $clock_index])}] }
    set threshold [expr {$high / 2.0}]
    set unit_columns {}
    foreach unit {0 1 2 3} { lappend unit_columns [column $names u$unit] }
    set window [window_after $timed_patterns $step]
    set edges [rising_edges $rows $clock_index $threshold]
    set threshold 0.0
    set start [lindex $window 0 0]
    set position [lsearch -exact -real $edges $start]
    set count [llength $window]
    if {$position < 0 || $position + $count >= [llength $edges]} {
        error "no clock edge after the window from $start"
    }
    set window_edges [lrange $edges $position [expr {$position + $count}]]
    set end [lindex $window_edges end]

    # delay of each unit edge after the clock edge before it
    set delays {}
    foreach index $unit_columns {
        lassign [time_above $rows $index $threshold $start $end] above crossings
        foreach crossing $crossings {
            set k [expr {[lsearch -sorted -real -bisect $window_edges $crossing]}]
            lappend delays [expr {$crossing - [lindex $window_edges $k]}]
        }
    }
    set delay 0.0
    if {[llength $delays] > 0} {
        set delays [lsort -real $delays]
        set delay [lindex $delays [expr {[llength $delays] / 2}]]
    }

    set on 0.0
    foreach index $unit_columns {
        set on [expr {$on + [lindex [time_above $rows $index $threshold [expr {$start + $delay}] [expr {$end + $delay}]] 0]}]
    }
    set codes 0
    foreach item $window { incr codes [popcount [lindex $item 1]] }
    set excess [expr {$on / ($end - $start) - double($codes) / $count}]
    return [expr {$excess / 2.0 * 100.0}]
}

proc dc_codes::number {text} {
    if {![regexp {^([-+0-9.eE]+)([munp]?)$} $text -> value unit] || ![string is double -strict $value]} {
        error "'$text' is no time"
    }
    set scale [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12} $unit]
    return [expr {$value * $scale}]
}

# figures from a data file and steps given as TIME:IDEAL_CODE
# With a full scale, each ideal code comes from the input at the pins (column
# vin, differential) instead, and the given code only names the figures. With
# the pointer held, units that do not start at unit 0 are counted in place of
# rotation errors. Where the table holds the unit lines (u0 to u3), each
# window also gives the units' on-time against its codes (unit_timing).
proc dc_codes::figures {path steps {full_scale ""} {pointer rotating}} {
    if {$pointer ni {rotating held}} { error "'$pointer' is no pointer mode" }
    if {[llength $steps] == 0} { error "no steps given" }
    if {$full_scale ne "" && (![string is double -strict $full_scale] || $full_scale <= 0)} {
        error "'$full_scale' is no full scale"
    }
    variable settle
    lassign [read_table $path] names rows
    set timed [patterns $names $rows]

    # count rotation errors from the first measured clock on
    set first [number [lindex [split [lindex $steps 0] :] 0]]
    set after_first {}
    foreach item $timed {
        if {[lindex $item 0] > $first} { lappend after_first [lindex $item 1] }
    }
    set after_first [lrange $after_first $settle end]
    set figures [dict create]
    set worst 0.0
    set worst_timing 0.0
    set units [expr {[lsearch -exact $names u0] >= 0 || [lsearch -exact $names v(u0)] >= 0}]
    foreach step $steps {
        lassign [split $step :] time ideal
        if {![string is double -strict $ideal]} { error "'$step' has no ideal code" }
        set label [string map {. p - m} [format %g $ideal]]
        if {$full_scale ne ""} {
            set ideal [ideal_from_pins $names $rows $timed [number $time] $full_scale]
            dict set figures ideal_code_$label [format %.5f $ideal]
        }
        set mean [mean_after $timed [number $time]]
        set error [expr {($mean - $ideal) / 2.0 * 100.0}]
        dict set figures mean_code_$label [format %.5f $mean]
        dict set figures error_code${label}_pct [format %.4f $error]
        set worst [expr {max($worst, abs($error))}]
        if {$units} {
            set timing [unit_timing $names $rows $timed [number $time]]
            dict set figures unit_timing_code${label}_pct [format %.4f $timing]
            set worst_timing [expr {max($worst_timing, abs($timing))}]
        }
    }
    dict set figures error_pct [format %.4f $worst]
    if {$units} { dict set figures unit_timing_pct [format %.4f $worst_timing] }
    if {$pointer eq "held"} {
        dict set figures pointer_errors [held_errors $after_first]
    } else {
        dict set figures rotation_errors [rotation_errors $after_first]
    }
    return $figures
}

# end codes among the measured clocks after a time
proc dc_codes::end_codes {path time} {
    variable measured
    lassign [read_table $path] names rows
    set start [number $time]
    set codes {}
    foreach item [patterns $names $rows] {
        lassign $item decided pattern
        if {$decided > $start} { lappend codes [popcount $pattern] }
    }
    if {[llength $codes] < $measured} { error "only [llength $codes] clocks after $time" }
    set count 0
    foreach code [lrange $codes 0 [expr {$measured - 1}]] {
        if {$code == 0 || $code == 4} { incr count }
    }
    return [dict create end_codes $count]
}

if {[info exists argv0] && [file tail $argv0] eq "dc_codes.tcl"} {
    lassign $argv data mode
    set usage "usage: dc_codes.tcl DATA steps TIME:IDEAL_CODE ... | dc_codes.tcl DATA pins|held FULL_SCALE TIME:CODE ... | dc_codes.tcl DATA ends TIME"
    switch -- $mode {
        steps { set command [list dc_codes::figures $data [lrange $argv 2 end]] }
        pins {
            if {[llength $argv] < 4} { puts stderr $usage; exit 2 }
            set command [list dc_codes::figures $data [lrange $argv 3 end] [lindex $argv 2]]
        }
        held {
            if {[llength $argv] < 4} { puts stderr $usage; exit 2 }
            set command [list dc_codes::figures $data [lrange $argv 3 end] [lindex $argv 2] held]
        }
        ends {
            if {[llength $argv] != 3} { puts stderr $usage; exit 2 }
            set command [list dc_codes::end_codes $data [lindex $argv 2]]
        }
        default { puts stderr $usage; exit 2 }
    }
    if {[catch $command result]} {
        puts stderr "dc_codes: $result"
        exit 1
    }
    dict for {name value} $result { puts "$name = $value" }
}
