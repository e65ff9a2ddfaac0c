#!/usr/bin/env tclsh
# Tests of the spectrum measurement and the sine code record

package require tcltest
namespace import tcltest::*
tcltest::configure -verbose {start pass error}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spectrum_test.[pid]]
file mkdir $scratch
tcltest::configure -tmpdir $scratch
set benches [file join [file dirname [file normalize [info script]]] .. benches]
set cases [file join [file dirname [file normalize [info script]]] cases]
source [file join $benches sine_codes.tcl]

set pi [expr {acos(-1)}]
set minus3 [expr {2.0 * 10 ** (-3.0 / 20)}]

# sine of a given amplitude in codes around the mid code, with tones at other bins
proc sine {n bin amplitude {tones {}}} {
    global pi
    set codes {}
    for {set i 0} {$i < $n} {incr i} {
        set value [expr {2.0 + $amplitude * sin(2 * $pi * $bin * $i / $n)}]
        foreach {tone level} $tones {
            set value [expr {$value + $level * sin(2 * $pi * $tone * $i / $n + 0.3)}]
        }
        lappend codes $value
    }
    return $codes
}

# seeded white Gaussian noise
proc gaussian {n sigma seed} {
    global pi
    expr {srand($seed)}
    set noise {}
    for {set i 0} {$i < $n} {incr i} {
        set u [expr {1.0 - rand()}]
        lappend noise [expr {$sigma * sqrt(-2.0 * log($u)) * cos(2 * $pi * rand())}]
    }
    return $noise
}

proc add {first second} {
    return [lmap a $first b $second {expr {$a + $b}}]
}

# circular first difference, as a first-order loop shapes its noise
proc shaped {noise} {
    set previous [lindex $noise end]
    set result {}
    foreach value $noise {
        lappend result [expr {$value - $previous}]
        set previous $value
    }
    return $result
}

# amplitude of a tone at a level in dBc
proc below {amplitude dbc} { return [expr {$amplitude * 10 ** ($dbc / 20.0)}] }

proc within {value expected tolerance} { return [expr {abs($value - $expected) <= $tolerance}] }

proc figure {codes bin name} { return [dict get [spectrum::analyse $codes $bin] $name] }

# signal-to-noise figure over several records of one sine, from the mean noise power
# One 32768-point record reads within about 0.3 dB (one sigma) of the expected
# figure, so three seeded records are averaged.
proc mean_figure {signal noises bin name} {
    set sum 0.0
    foreach noise $noises {
        set sum [expr {$sum + 10 ** (-[figure [add $signal $noise] $bin $name] / 10.0)}]
    }
    return [expr {-10 * log10($sum / [llength $noises])}]
}

# white noise for a 50 dB SNDR over the band, which holds 1/16 of its power
set long 32768
set long_bin 229
set signal_power [expr {$minus3 ** 2 / 2}]
set sigma_50 [expr {sqrt($signal_power * 16 / 1e5)}]
set whites [lmap seed {11 12 13} {gaussian $long $sigma_50 $seed}]

test sndr-known {white noise of known power reads 50 dB SNDR and -3 dBFS} -body {
    set signal [sine $long $long_bin $minus3]
    list [within [mean_figure $signal $whites $long_bin sndr_db] 50.0 0.5] \
        [within [figure [add $signal [lindex $whites 0]] $long_bin signal_dbfs] -3.0 0.05]
} -result {1 1}

test sndr-double-amplitude {twice the amplitude fails the 50 dB check} -body {
    set figures [spectrum::analyse [add [sine $long $long_bin [expr {2 * $minus3}]] [lindex $whites 0]] $long_bin]
    list [within [dict get $figures sndr_db] 50.0 0.5] [within [dict get $figures signal_dbfs] -3.0 0.5]
} -result {0 0}

test sndr-wrong-bin {a record analysed at the wrong bin fails the 50 dB check} -body {
    set figures [spectrum::analyse [add [sine $long $long_bin $minus3] [lindex $whites 0]] [expr {$long_bin + 8}]]
    list [within [dict get $figures sndr_db] 50.0 0.5] [within [dict get $figures signal_dbfs] -3.0 0.5]
} -result {0 0}

# first-order shaped noise, in-band power (sigma^2/pi)(2 wb - 2 sin wb)
test shaped-noise {first-order shaped noise reads its analytic in-band power} -body {
    set sigma 0.3
    set edge [expr {2 * $pi * 6.25 / 200}]
    set in_band [expr {$sigma ** 2 / $pi * (2 * $edge - 2 * sin($edge))}]
    set expected [expr {10 * log10($signal_power / $in_band)}]
    set signal [sine $long $long_bin $minus3]
    set noises [lmap seed {21 22 23} {shaped [gaussian $long $sigma $seed]}]
    list [within [mean_figure $signal $noises $long_bin sndr_db] $expected 0.5] \
        [within [mean_figure $signal $noises $long_bin snr_db] $expected 0.5] \
        [within [mean_figure $signal [lmap noise $noises {lmap value $noise {expr {2 * $value}}}] $long_bin sndr_db] $expected 0.5]
} -result {1 1 0}

# harmonics and spurs on a 4096-point record, signal at bin 28
set short 4096
set bin 28
set floor [gaussian $short 1e-5 3]

test hd3-known {a third harmonic at -60 dBc reads -60 dBc} -body {
    set codes [add [sine $short $bin $minus3 [list 84 [below $minus3 -60]]] $floor]
    set figures [spectrum::analyse $codes $bin]
    list [within [dict get $figures hd3_dbc] -60 0.5] [within [dict get $figures sfdr_db] 60 0.5] \
        [within [dict get $figures sndr_db] 60 0.5] [expr {[dict get $figures snr_db] > 90}] \
        [expr {[dict get $figures hd2_dbc] < -90}]
} -result {1 1 1 1 1}

test hd3-double {a third harmonic at twice the level fails the -60 dBc check} -body {
    set codes [add [sine $short $bin $minus3 [list 84 [below $minus3 -53.98]]] $floor]
    within [figure $codes $bin hd3_dbc] -60 0.5
} -result {0}

test hd2-known {a second harmonic at -70 dBc reads -70 dBc} -body {
    set codes [add [sine $short $bin $minus3 [list 56 [below $minus3 -70]]] $floor]
    set figures [spectrum::analyse $codes $bin]
    list [within [dict get $figures hd2_dbc] -70 0.5] [expr {[dict get $figures hd3_dbc] < -90}]
} -result {1 1}

test harmonics-both-orders {SFDR takes the larger harmonic, whichever is first} -body {
    set low_first [add [sine $short $bin $minus3 [list 56 [below $minus3 -55] 84 [below $minus3 -65]]] $floor]
    set high_first [add [sine $short $bin $minus3 [list 56 [below $minus3 -65] 84 [below $minus3 -55]]] $floor]
    list [within [figure $low_first $bin sfdr_db] 55 0.2] [within [figure $high_first $bin sfdr_db] 55 0.2]
} -result {1 1}

test spurs-both-orders {SFDR and the noise bin take the larger spur, whichever is first} -body {
    set results {}
    foreach {first second} {-60 -70 -70 -60} {
        set codes [add [sine $short $bin $minus3 [list 40 [below $minus3 $first] 100 [below $minus3 $second]]] $floor]
        set figures [spectrum::analyse $codes $bin]
        lappend results [within [dict get $figures sfdr_db] 60 0.2] [within [dict get $figures noise_bin_dbc] -60 0.2]
    }
    set results
} -result {1 1 1 1}

test harmonic-against-spur {a spur above the harmonics sets SFDR and the noise bin, in both orders} -body {
    set results {}
    foreach {harmonic spur} {-65 -58 -58 -65} {
        set codes [add [sine $short $bin $minus3 [list 84 [below $minus3 $harmonic] 100 [below $minus3 $spur]]] $floor]
        set figures [spectrum::analyse $codes $bin]
        lappend results [within [dict get $figures sfdr_db] 58 0.2] [within [dict get $figures noise_bin_dbc] $spur 0.2]
    }
    set results
} -result {1 1 1 1}

test dc-excluded {an offset of the mid code stays out of the noise} -body {
    set codes [lmap value [add [sine $short $bin $minus3] $floor] {expr {$value + 0.3}}]
    expr {[figure $codes $bin snr_db] > 90}
} -result {1}

test fold {a harmonic above half the sample rate folds back} -body {
    list [spectrum::fold 1000 1024] [spectrum::fold 1030 1024] [spectrum::fold 600 1024] [spectrum::fold 28 1024]
} -result {24 6 424 28}

test levels {a tone reads its own level at its centre bin} -body {
    set levels [spectrum::levels [sine 1024 7 $minus3]]
    format %.2f [lindex $levels 7]
} -result {-3.00}

test amplitude {a coherent sine's amplitude, and not half or twice it} -body {
    format %.4f [spectrum::amplitude [lmap code [sine 256 3 0.424] {expr {$code - 2.0}}] 3]
} -result {0.4240}

# records that cannot be read
test bin-outside-band {a signal bin outside the band fails} -body {
    spectrum::analyse [sine 1024 40 1.0] 40
} -returnCodes error -match glob -result {signal bin 40 does not lie inside the band*}

test bin-on-dc {a signal bin next to DC fails} -body {
    spectrum::analyse [sine 1024 2 1.0] 2
} -returnCodes error -match glob -result {signal bin 2 does not lie inside the band*}

test not-power-of-two {a record of 1000 codes fails} -body {
    spectrum::analyse [sine 1000 7 1.0] 7
} -returnCodes error -result {a record of 1000 codes is no power of 2}

test too-short {a record too short for a band fails} -body {
    spectrum::analyse [sine 32 1 1.0] 1
} -returnCodes error -result {a record of 32 codes is too short}

test no-noise-bin {a record whose band holds only DC and the signal fails} -body {
    spectrum::analyse [sine 128 3 1.0] 3
} -returnCodes error -match glob -result {no noise bin is left*}

test no-signal {a record with no signal fails} -body {
    spectrum::analyse [lrepeat 1024 2] 7
} -returnCodes error -result {no signal at bin 7}

test garbled-code {a code that is no number fails} -body {
    spectrum::analyse [lreplace [sine 1024 7 1.0] 100 100 x] 7
} -returnCodes error -result {'x' is no code}

test missing-record {a missing record fails} -body {
    spectrum::read_codes [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no code record*}

test empty-record {an empty record fails} -body {
    set path [makeFile "" empty.txt]
    spectrum::read_codes $path
} -returnCodes error -match glob -result {no codes in*}

test garbled-record {a garbled line fails with its number} -body {
    set path [makeFile "2\n3\n2,5\n1" garbled.txt]
    spectrum::read_codes $path
} -returnCodes error -match glob -result {line 3 of * '2,5' is no code}

test command-line {the command line prints figures and fails on a bad record} -body {
    set path [makeFile [join [sine 1024 7 $minus3] "\n"] codes.txt]
    set good [exec tclsh [file join $benches spectrum.tcl] $path 7]
    set bad [catch {exec tclsh [file join $benches spectrum.tcl] [file join [temporaryDirectory] none.txt] 7}]
    list [lindex [split $good \n] end] $bad
} -result {{signal_dbfs = -3.00} 1}

# code record from unit lines: 16 clocks, codes 2 2 2 2 3 4 3 2 1 0 1 2 3 4 2 1,
# and a pin voltage of 1 V per microsecond
set units [file join $cases sine_units_short.txt]

test record-codes {the last 8 decisions after 20 ns give the last 8 codes} -body {
    lindex [sine_codes::record $units 20e-9 8] 0
} -result {1 0 1 2 3 4 2 1}

test record-pins {the pins are read at each deciding edge} -body {
    lmap pin [lindex [sine_codes::record $units 20e-9 3] 1] {format %.6f $pin}
} -result {0.065025 0.070025 0.075025}

test record-window {all 12 decisions after 20 ns are there, and a 13th is not} -body {
    list [lindex [sine_codes::record $units 20e-9 12] 0] [catch {sine_codes::record $units 20e-9 13} message] $message
} -result {{3 4 3 2 1 0 1 2 3 4 2 1} 1 {only 12 clocks after 2e-08 s, not 13}}

test record-missing {a missing data file fails} -body {
    sine_codes::record [file join [temporaryDirectory] none.txt] 20e-9 8
} -returnCodes error -match glob -result {no data file*}

test record-no-input {a data file without the pin column fails} -body {
    set channel [open $units r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set path [makeFile [join [lmap line $lines {lrange $line 0 end-1}] "\n"] units.txt]
    sine_codes::record $path 20e-9 8
} -returnCodes error -result {no column vin}

# write unit lines from an ideal first-order loop around a sine, and return
# the codes decided on edges 1 to n
proc write_run {path n bin pin_amplitude} {
    global pi minus3
    set period 5e-9
    set channel [open $path w]
    puts $channel "time clk d0 d1 d2 d3 vin"
    set error 0.0
    set pointer 0
    set previous {0 0 0 0}
    set codes {}
    for {set k 0} {$k <= $n + 1} {incr k} {
        set input [expr {2.0 + $minus3 * sin(2 * $pi * $bin * $k / $n)}]
        set code [expr {max(0, min(4, int(round($input - $error))))}]
        set error [expr {$code - ($input - $error)}]
        lappend codes $code
        set pattern {0 0 0 0}
        for {set i 0} {$i < $code} {incr i} { lset pattern [expr {($pointer + $i) % 4}] 1 }
        set pointer [expr {($pointer + $code) % 4}]
        foreach {offset clock} {0.0 0 0.05e-9 1 0.51e-9 1 2.5e-9 1 2.55e-9 0 4.9e-9 0} {
            set time [expr {$k * $period + $offset}]
            set units [expr {$offset < 0.5e-9 ? $previous : $pattern}]
            set vin [expr {$pin_amplitude * sin(2 * $pi * $bin * ($time - 0.025e-9) / ($n * $period))}]
            puts $channel [concat $time [expr {1.2 * $clock}] [lmap unit $units {expr {1.2 * $unit}}] $vin]
        }
        set previous $pattern
    }
    close $channel
    return [lrange $codes 1 $n]
}

test run-figures {a run of 256 clocks gives its record, pin amplitude and -3 dBFS} -body {
    set folder [file join [temporaryDirectory] run]
    file mkdir $folder
    set codes [write_run [file join $folder units.txt] 256 5 0.424]
    set figures [sine_codes::figures [file join $folder units.txt] 1n 256 5]
    set written [spectrum::read_codes [file join $folder codes.txt]]
    list [expr {$written eq $codes}] [dict get $figures signal_pin_v] \
        [within [dict get $figures signal_dbfs] -3.0 0.1] [dict get $figures sndr_db] [figure $codes 5 sndr_db]
} -match regexp -result {^1 0\.4240 1 (\S+) \1$}

test run-command-line {the post command reads the run folder and prints figures} -body {
    set folder [file join [temporaryDirectory] run]
    write_run [file join $folder units.txt] 256 5 0.212
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $benches sine_codes.tcl] units.txt 1n 256 5]
    unset env(SIGNOFF_DIR)
    set bad [catch {exec tclsh [file join $benches sine_codes.tcl] [file join $folder none.txt] 1n 256 5}]
    list [lsearch -inline [split $output \n] signal_pin_v*] [file exists [file join $folder codes.txt]] $bad
} -result {{signal_pin_v = 0.2120} 1 1}

file delete -force [file join $scratch run]
set failed $tcltest::numTests(Failed)
set passed $tcltest::numTests(Passed)
cleanupTests
file delete -force $scratch
puts "spectrum: $passed passed, $failed failed"
exit [expr {$failed != 0}]
