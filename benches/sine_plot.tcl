#!/usr/bin/env tclsh
# Picture of a sine run's spectrum

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

if {[llength $argv] != 4} {
    puts stderr "usage: sine_plot.tcl CODES SIGNAL_BIN PNG LABEL"
    exit 2
}
lassign $argv path bin picture label

if {[catch {
    set codes [spectrum::read_codes $path]
    set figures [spectrum::analyse $codes $bin]
    set levels [spectrum::levels $codes]
} message]} {
    puts stderr "sine_plot: $message"
    exit 1
}
set count [llength $codes]
set step [expr {$spectrum::sample_rate / $count / 1e6}]
set edge [expr {$spectrum::band / 1e6}]
puts "sine_plot: $count codes from $path, SNDR [dict get $figures sndr_db] dB"

# draw the bins above DC on a logarithmic frequency axis
set title [format "%s: SNDR %.1f dB, HD3 %.1f dBc, %d-point Hann" \
    $label [dict get $figures sndr_db] [dict get $figures hd3_dbc] $count]
set commands [list \
    "set terminal pngcairo size 640,400 font ',9'" \
    "set output '$picture'" \
    "set title '$title'" \
    "set xlabel 'Frequency (MHz)'" \
    "set ylabel 'Level (dBFS)'" \
    "set logscale x" \
    "set xrange \[[expr {$step / 2}]:100\]" \
    "set yrange \[-140:0\]" \
    "set grid" \
    "set key off" \
    "set arrow from $edge,-140 to $edge,0 nohead dashtype 2 linecolor rgb 'gray40'" \
    "set label 'band edge' at $edge,-8 offset 0.5,0 textcolor rgb 'gray40'" \
    "plot '-' using 1:2 with lines linecolor rgb 'navy'"]
for {set m 1} {$m < [llength $levels]} {incr m} {
    lappend commands [format "%.6f %.2f" [expr {$m * $step}] [lindex $levels $m]]
}
lappend commands "e"

# remove an older picture, so that a failed gnuplot cannot leave it behind
file delete -force $picture
if {[catch {
    set channel [open "|gnuplot 2>@stderr" w]
    puts $channel [join $commands "\n"]
    close $channel
} message]} {
    puts stderr "sine_plot: gnuplot failed: $message"
    exit 1
}
if {![file exists $picture] || [file size $picture] == 0} {
    puts stderr "sine_plot: gnuplot wrote no $picture"
    exit 1
}
puts "sine_plot: wrote $picture ([file size $picture] bytes)"
