#!/usr/bin/env tclsh
# Decision time against overdrive

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] dc_codes.tcl]

namespace eval decision_time {
    # overdrives in mV, each taken above and below the trip point
    variable overdrives {0.1 0.2 0.5 1 2 5 10 20 50}
    variable fit_limit_mv 2.0
    variable columns {supply switched clock sample overdrive outp outn d db}
    variable limits_ns {1.5 2.0}
}

# wanted columns of a wrdata file, each as one list
proc decision_time::read_table {path} {
    variable columns
    lassign [dc_codes::read_table $path] names rows
    if {[lindex $names 0] ne "time"} { error "$path does not begin with a time column" }
    set indices {}
    foreach name $columns {
        set index [lsearch -exact $names $name]
        if {$index < 0} { error "no column $name in $path" }
        lappend indices $index
    }
    set table [dict create time {}]
    foreach name $columns { dict set table $name {} }
    set number 1
    set previous -Inf
    foreach fields $rows {
        incr number
        set time [lindex $fields 0]
        if {$time < $previous} { error "line $number of $path goes back in time" }
        if {$time == $previous} continue
        set previous $time
        dict lappend table time $time
        foreach name $columns index $indices { dict lappend table $name [lindex $fields $index] }
    }
    return $table
}

# first row at or after a time
proc decision_time::row_at {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time <= [lindex $times 0]} { return 0 }
    if {$time > [lindex $times $high]} { return [expr {$high + 1}] }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $time} { set low $middle } else { set high $middle }
    }
    return $high
}

# value of a column at a time, interpolated
proc decision_time::value_at {table name time} {
    set times [dict get $table time]
    set values [dict get $table $name]
    set row [row_at $times $time]
    if {$row == 0 || $row >= [llength $times]} { error "time $time lies outside the data" }
    set t0 [lindex $times $row-1]
    set t1 [lindex $times $row]
    set v0 [lindex $values $row-1]
    set v1 [lindex $values $row]
    return [expr {$v0 + ($time - $t0) / ($t1 - $t0) * ($v1 - $v0)}]
}

# Crossings of a column through a share of a supply column, each interpolated,
# after a time and up to another. Direction is rise or fall.
proc decision_time::crossings {table name supply share direction {from -Inf} {to Inf}} {
    set times [dict get $table time]
    set values [dict get $table $name]
    set levels [dict get $table $supply]
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set result {}
    set row [expr {max(1, [row_at $times $from])}]
    set last [expr {[llength $times] - 1}]
    set before [expr {$sign * ([lindex $values $row-1] - $share * [lindex $levels $row-1])}]
    for {} {$row <= $last} {incr row} {
        set t1 [lindex $times $row]
        if {$t1 > $to} break
        set after [expr {$sign * ([lindex $values $row] - $share * [lindex $levels $row])}]
        if {$before < 0 && $after >= 0} {
            set t0 [lindex $times $row-1]
            set time [expr {$t0 + (0 - $before) / ($after - $before) * ($t1 - $t0)}]
            if {$time > $from} { lappend result $time }
        }
        set before $after
    }
    return $result
}

proc decision_time::first_crossing {args} {
    return [lindex [crossings {*}$args] 0]
}

# overdrive label such as pos_0p1 or neg_50
proc decision_time::label {overdrive_mv} {
    set sign [expr {$overdrive_mv > 0 ? "pos" : "neg"}]
    return ${sign}_[string map {. p} [format %g [expr {abs($overdrive_mv)}]]]
}

# sampling edges of channel A with an overdrive, by overdrive in mV
proc decision_time::timed_edges {table} {
    set edges [crossings $table sample switched 0.5 rise]
    if {[llength $edges] == 0} { error "channel A never samples" }
    set timed [dict create]
    foreach edge $edges {
        set overdrive [expr {round([value_at $table overdrive $edge] * 1e7) / 1e4}]
        if {$overdrive == 0} continue
        if {[dict exists $timed $overdrive]} { error "the overdrive $overdrive mV is timed twice" }
        dict set timed $overdrive $edge
    }
    return $timed
}

# Times of one decision from its sampling edge, empty where it did not
# complete. Near balance both comparator outputs rise past half together
# before one falls back, so each time is the last crossing before the
# comparator resets (output) or the next clock edge (latch), and the level
# there must hold the decision.
proc decision_time::time_decision {table overdrive_mv edge} {
    set high [first_crossing $table sample switched 0.5 fall $edge]
    if {$high eq ""} { error "channel A never resets after its edge at $edge" }
    set next [first_crossing $table clock supply 0.5 rise $edge]
    if {$next eq ""} { error "the data ends before the clock edge after $edge" }
    set clocks [crossings $table clock supply 0.5 rise [expr {$edge - 5e-9}] $edge]
    if {[llength $clocks] == 0} { error "no clock edge before the sampling edge at $edge" }
    set cka_delay [expr {$edge - [lindex $clocks end]}]

    if {$overdrive_mv > 0} {
        lassign {outp outn rise 1} right wrong direction set
    } else {
        lassign {outn outp fall 0} right wrong direction set
    }
    set half_supply [expr {0.5 * [value_at $table supply $edge]}]
    set held [expr {[value_at $table d $edge] > $half_supply ? 1 : 0}]
    if {$held == $set} { error "the latch already holds the decision at $overdrive_mv mV before its edge" }

    # comparator outputs as the channel resets
    set half_switched [expr {0.5 * [value_at $table switched $high]}]
    set right_high [expr {[value_at $table $right $high] > $half_switched}]
    set wrong_high [expr {[value_at $table $wrong $high] > $half_switched}]
    if {$wrong_high} { error "the comparator decided the wrong way at $overdrive_mv mV" }
    set result [dict create cka_delay $cka_delay comparator "" latch ""]
    if {$right_high} {
        set crossing [lindex [crossings $table $right switched 0.5 rise $edge $high] end]
        dict set result comparator [expr {$crossing - $edge}]
    }

    # latch output at the next clock edge
    set d_high [expr {[value_at $table d $next] > 0.5 * [value_at $table supply $next] ? 1 : 0}]
    if {$d_high == $set} {
        set crossing [lindex [crossings $table d supply 0.5 $direction $edge $next] end]
        dict set result latch [expr {$crossing - $edge}]
    }
    return $result
}

# least-squares fit of t = t0 + tau ln(1 V/od), od in mV
proc decision_time::fit {points} {
    if {[llength $points] < 3} { error "only [llength $points] decisions to fit" }
    set n [llength $points]
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point overdrive_mv time
        set sx [expr {$sx + log(1e3 / abs($overdrive_mv))}]
        set sy [expr {$sy + $time}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point overdrive_mv time
        set x [expr {log(1e3 / abs($overdrive_mv)) - $mx}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * ($time - $my)}]
    }
    if {$sxx <= 0} { error "the fitted decisions share one overdrive" }
    set tau [expr {$sxy / $sxx}]
    set t0 [expr {$my - $tau * $mx}]
    set residual 0.0
    foreach point $points {
        lassign $point overdrive_mv time
        set residual [expr {max($residual, abs($time - $t0 - $tau * log(1e3 / abs($overdrive_mv))))}]
    }
    return [list $tau $t0 $residual]
}

# figures from a data file
proc decision_time::figures {path} {
    variable overdrives
    variable fit_limit_mv
    variable limits_ns
    set table [read_table $path]
    set timed [timed_edges $table]

    # every listed overdrive once, nothing else
    set wanted {}
    foreach magnitude $overdrives {
        lappend wanted [expr {-$magnitude}] $magnitude
    }
    foreach overdrive [dict keys $timed] {
        if {[lsearch -exact -real $wanted $overdrive] < 0} { error "the overdrive $overdrive mV is not listed" }
    }
    foreach overdrive $wanted {
        if {![dict exists $timed [expr {double($overdrive)}]]} { error "no decision at $overdrive mV" }
    }
    puts stderr "decision_time: timing [dict size $timed] decisions"

    set figures [dict create]
    set comparator_points {}
    set latch_points {}
    set slowest_comparator 0.0
    set slowest_latch 0.0
    set cka_delay 0.0
    set missed 0
    set misses [dict create]
    foreach limit $limits_ns { dict set misses $limit 0.0 }
    foreach overdrive [lsort -real $wanted] {
        set edge [dict get $timed [expr {double($overdrive)}]]
        set times [time_decision $table $overdrive $edge]
        set name [label $overdrive]
        set cka_delay [expr {max($cka_delay, [dict get $times cka_delay])}]
        set comparator [dict get $times comparator]
        set latch [dict get $times latch]
        if {$comparator ne ""} {
            set comparator [expr {$comparator * 1e9}]
            dict set figures comparator_ns_$name [format %.4f $comparator]
            set slowest_comparator [expr {max($slowest_comparator, $comparator)}]
        }
        if {$latch ne ""} {
            set latch [expr {$latch * 1e9}]
            dict set figures decision_ns_$name [format %.4f $latch]
            set slowest_latch [expr {max($slowest_latch, $latch)}]
        } else {
            incr missed
            puts stderr "decision_time: the decision at $overdrive mV did not reach d before the next clock edge"
        }
        if {abs($overdrive) <= $fit_limit_mv && $comparator ne "" && $latch ne ""} {
            lappend comparator_points [list $overdrive $comparator]
            lappend latch_points [list $overdrive $latch]
        }
        foreach limit $limits_ns {
            if {$latch eq "" || $latch > $limit} {
                dict set misses $limit [expr {max([dict get $misses $limit], abs($overdrive))}]
            }
        }
    }

    # regeneration fits over the small overdrives, both signs and each sign
    lassign [fit $latch_points] tau t0 residual
    lassign [fit $comparator_points] comparator_tau comparator_t0 comparator_residual
    if {$tau <= 0 || $comparator_tau <= 0} { error "the decision time does not fall with overdrive" }
    dict set figures tau_ps [format %.2f [expr {$tau * 1e3}]]
    dict set figures t0_ns [format %.4f $t0]
    dict set figures fit_residual_ps [format %.2f [expr {$residual * 1e3}]]
    set sides [dict create]
    foreach side {pos neg} sign {1 -1} {
        set points [lmap point $latch_points {
            if {[lindex $point 0] * $sign < 0} continue
            set point
        }]
        lassign [fit $points] side_tau side_t0
        if {$side_tau <= 0} { error "the decision time does not fall with overdrive on the $side side" }
        dict set figures tau_${side}_ps [format %.2f [expr {$side_tau * 1e3}]]
        dict set figures t0_${side}_ns [format %.4f $side_t0]
        dict set sides $side [list $side_tau $side_t0]
    }
    dict set figures comparator_tau_ps [format %.2f [expr {$comparator_tau * 1e3}]]
    dict set figures comparator_t0_ns [format %.4f $comparator_t0]
    dict set figures comparator_fit_residual_ps [format %.2f [expr {$comparator_residual * 1e3}]]
    dict set figures slowest_comparator_ns [format %.4f $slowest_comparator]
    dict set figures slowest_decision_ns [format %.4f $slowest_latch]
    dict set figures missed_decisions $missed
    dict set figures cka_delay_ns [format %.4f [expr {$cka_delay * 1e9}]]

    # Overdrive below which a decision misses each limit, listed and from the
    # slower side's fit
    foreach limit $limits_ns {
        set name [string map {. p} [format %g $limit]]
        set fitted 0.0
        dict for {side values} $sides {
            lassign $values side_tau side_t0
            set fitted [expr {max($fitted, 1e3 * exp(($side_t0 - $limit) / $side_tau))}]
        }
        dict set figures fit_od_${name}ns_mv [format %.4g $fitted]
        set worst [dict get $misses $limit]
        if {$worst > 0} {
            dict set figures miss_${name}ns_mv [format %g $worst]
        } else {
            puts stderr "decision_time: every decision reached d within $limit ns"
        }
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "decision_time.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: decision_time.tcl DATA"
        exit 2
    }
    if {[catch {decision_time::figures [lindex $argv 0]} result]} {
        puts stderr "decision_time: $result"
        exit 1
    }
    dict for {name value} $result { puts "$name = $value" }
}
