#!/usr/bin/env tclsh
# Pointer reset bench in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_reset]}]
file mkdir $folder
set image [file join $folder logic_reset.vvp]

# compile and run the bench
exec iverilog -g2012 -o $image [file join $root rtl pointer.sv] [file join $root benches logic_reset.sv] >@ stdout 2>@ stderr
set output [exec vvp -n $image 2>@ stderr]
puts $output
if {![regexp -line {^unknown_outputs = \d+$} $output]} {
    puts stderr "logic_reset: the bench printed no count"
    exit 1
}
