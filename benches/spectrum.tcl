#!/usr/bin/env tclsh
# Spectrum of a code record

package require Tcl 8.6

namespace eval spectrum {
    variable sample_rate 200e6
    variable band 6.25e6
    variable full_scale 2.0
    variable harmonics {2 3 4 5}
    variable dc_bins 2
    variable tone_halfwidth 1
}

# read a record, one code a line
proc spectrum::read_codes {path} {
    if {![file readable $path]} { error "no code record $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set codes {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string is double -strict $line]} { error "line $number of $path: '$line' is no code" }
        lappend codes $line
    }
    if {[llength $codes] == 0} { error "no codes in $path" }
    return $codes
}

# radix-2 transform of a real record
proc spectrum::fft {samples} {
    set n [llength $samples]
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    if {$n < 2 || (1 << $bits) != $n} { error "a record of $n codes is no power of 2" }

    # load in bit-reversed order
    set real [lrepeat $n 0.0]
    set imag [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set reversed 0
        set value $i
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | ($value & 1)}]
            set value [expr {$value >> 1}]
        }
        lset real $reversed [lindex $samples $i]
    }

    # tabulate the twiddle factors
    set cosines {}
    set sines {}
    for {set k 0} {$k < $n / 2} {incr k} {
        set angle [expr {2.0 * acos(-1) * $k / $n}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {-sin($angle)}]
    }

    # combine stages of butterflies
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set stride [expr {$n / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [lindex $cosines [expr {$k * $stride}]]
            set wi [lindex $sines [expr {$k * $stride}]]
            for {set a $k} {$a < $n} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $real $b]
                set bi [lindex $imag $b]
                set tr [expr {$br * $wr - $bi * $wi}]
                set ti [expr {$br * $wi + $bi * $wr}]
                set ar [lindex $real $a]
                set ai [lindex $imag $a]
                lset real $b [expr {$ar - $tr}]
                lset imag $b [expr {$ai - $ti}]
                lset real $a [expr {$ar + $tr}]
                lset imag $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $real $imag]
}

# one-sided power per bin, in codes squared, from DC to half the sample rate
# The Hann window is normalised by its power, so the bins of a sine add up to
# its power and a white noise bin reads its power spectral density.
proc spectrum::powers {codes} {
    set n [llength $codes]
    if {$n == 0} { error "empty code record" }
    foreach code $codes {
        if {![string is double -strict $code]} { error "'$code' is no code" }
    }
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($n)}]
    set windowed {}
    set window_power 0.0
    set i 0
    foreach code $codes {
        set weight [expr {0.5 - 0.5 * cos(2.0 * acos(-1) * $i / $n)}]
        lappend windowed [expr {($code - $mean) * $weight}]
        set window_power [expr {$window_power + $weight * $weight}]
        incr i
    }
    lassign [fft $windowed] real imag
    set powers {}
    for {set m 0} {$m <= $n / 2} {incr m} {
        set square [expr {[lindex $real $m] ** 2 + [lindex $imag $m] ** 2}]
        set scale [expr {$m == 0 || $m == $n / 2 ? 1.0 : 2.0}]
        lappend powers [expr {$scale * $square / ($n * $window_power)}]
    }
    return $powers
}

# bin that a tone lands on after sampling
proc spectrum::fold {bin n} {
    set bin [expr {$bin % $n}]
    return [expr {$bin > $n / 2 ? $n - $bin : $bin}]
}

proc spectrum::band_edge {n} {
    variable sample_rate
    variable band
    return [expr {int(round($n * $band / $sample_rate))}]
}

# bins of a coherent tone under the Hann window
proc spectrum::tone_bins {center last} {
    variable tone_halfwidth
    set bins {}
    for {set m [expr {$center - $tone_halfwidth}]} {$m <= $center + $tone_halfwidth} {incr m} {
        if {$m >= 0 && $m <= $last} { lappend bins $m }
    }
    return $bins
}

proc spectrum::sum_of {powers bins} {
    set sum 0.0
    foreach m $bins { set sum [expr {$sum + [lindex $powers $m]}] }
    return $sum
}

proc spectrum::db {ratio} {
    if {$ratio <= 0} { error "no power to compare" }
    return [expr {10.0 * log10($ratio)}]
}

# figures of a coherent sine at a given bin
# Bins 0 and 1 are DC, because the Hann window spreads the mean over two bins.
# The signal and each harmonic take their own bin and the one on either side,
# where the window puts every coherent tone. Harmonics 2 to 5 are taken where
# they fold to after sampling. Noise is the plain sum of the in-band bins left,
# not scaled up for the bins taken out. SFDR and the largest noise bin compare
# single bins with the signal's centre bin, so a coherent harmonic reads there
# as it does in its own figure.
proc spectrum::analyse {codes bin} {
    variable harmonics
    variable dc_bins
    variable tone_halfwidth
    variable full_scale
    set n [llength $codes]
    if {$n < 64} { error "a record of $n codes is too short" }
    if {![string is integer -strict $bin]} { error "'$bin' is no bin" }
    set edge [band_edge $n]
    if {$bin - $tone_halfwidth < $dc_bins || $bin + $tone_halfwidth > $edge} {
        error "signal bin $bin does not lie inside the band of bins $dc_bins to $edge"
    }
    set powers [powers $codes]
    set last [expr {$n / 2}]

    # claim DC, the signal and the harmonics, in that order
    set owner [dict create]
    for {set m 0} {$m < $dc_bins} {incr m} { dict set owner $m dc }
    foreach m [tone_bins $bin $last] { dict set owner $m signal }
    set harmonic_bins [dict create]
    foreach order $harmonics {
        set center [fold [expr {$order * $bin}] $n]
        set mine {}
        if {![dict exists $owner $center]} {
            foreach m [tone_bins $center $last] {
                if {![dict exists $owner $m]} {
                    dict set owner $m harmonic
                    lappend mine $m
                }
            }
        }
        dict set harmonic_bins $order $mine
    }

    # sort the in-band bins
    set others {}
    set noise {}
    for {set m 0} {$m <= $edge} {incr m} {
        if {![dict exists $owner $m]} {
            lappend others $m
            lappend noise $m
        } elseif {[dict get $owner $m] eq "harmonic"} {
            lappend others $m
        }
    }
    if {[llength $noise] == 0} { error "no noise bin is left in the band of a $n-point record" }

    set signal [sum_of $powers [tone_bins $bin $last]]
    set peak [lindex $powers $bin]
    if {$signal <= 0} { error "no signal at bin $bin" }
    set largest_other 0.0
    foreach m $others { set largest_other [expr {max($largest_other, [lindex $powers $m])}] }
    set largest_noise 0.0
    foreach m $noise { set largest_noise [expr {max($largest_noise, [lindex $powers $m])}] }

    set figures [dict create]
    dict set figures sndr_db [format %.2f [db [expr {$signal / [sum_of $powers $others]}]]]
    dict set figures snr_db [format %.2f [db [expr {$signal / [sum_of $powers $noise]}]]]
    foreach order {2 3} {
        if {[llength [dict get $harmonic_bins $order]] == 0} {
            error "harmonic $order of bin $bin falls on the signal, DC or a lower harmonic"
        }
        set power [sum_of $powers [dict get $harmonic_bins $order]]
        dict set figures hd${order}_dbc [format %.2f [db [expr {$power / $signal}]]]
    }
    dict set figures sfdr_db [format %.2f [db [expr {$peak / $largest_other}]]]
    dict set figures noise_bin_dbc [format %.2f [db [expr {$largest_noise / $peak}]]]
    dict set figures signal_dbfs [format %.2f [db [expr {$signal / ($full_scale ** 2 / 2.0)}]]]
    return $figures
}

# level of each bin in dBFS, scaled so that a coherent tone's centre bin reads
# the tone's own level
proc spectrum::levels {codes} {
    variable full_scale
    set levels {}
    foreach power [powers $codes] {
        set level [expr {$power * 1.5 / ($full_scale ** 2 / 2.0)}]
        lappend levels [expr {$level > 0 ? 10.0 * log10($level) : -300.0}]
    }
    return $levels
}

# peak amplitude of a coherent sine at a bin, rectangular window
proc spectrum::amplitude {samples bin} {
    set n [llength $samples]
    if {$n == 0} { error "no samples" }
    set cosine 0.0
    set sine 0.0
    set i 0
    foreach sample $samples {
        if {![string is double -strict $sample]} { error "'$sample' is no sample" }
        set angle [expr {2.0 * acos(-1) * $bin * $i / $n}]
        set cosine [expr {$cosine + $sample * cos($angle)}]
        set sine [expr {$sine + $sample * sin($angle)}]
        incr i
    }
    return [expr {2.0 * hypot($cosine, $sine) / $n}]
}

if {[info exists argv0] && [file tail $argv0] eq "spectrum.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: spectrum.tcl CODES SIGNAL_BIN"
        exit 2
    }
    lassign $argv path bin
    if {[catch {
        set codes [spectrum::read_codes $path]
        puts "spectrum: [llength $codes] codes, signal at bin $bin, band edge at bin [spectrum::band_edge [llength $codes]]"
        spectrum::analyse $codes $bin
    } result]} {
        puts stderr "spectrum: $result"
        exit 1
    }
    dict for {name value} $result { puts "$name = $value" }
}
