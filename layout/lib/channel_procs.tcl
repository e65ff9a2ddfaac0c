# channel drawing procs

# track pitch and widths, um
set pitch 0.5
set trackw 0.26
set wirew 0.2
set viaw 0.26

proc um {v} {
    return [format "%.3fum" [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# start a row of devices with its base at y
proc row {name y} {
    global row_name row_base cursor
    set row_name $name
    set row_base $y
    set cursor 0.0
}

proc gap {dx} {
    global cursor
    set cursor [expr {$cursor + $dx}]
}

# Place one kit transistor with its gate contact on top only, so that its
# source and drain wires can leave downwards, and note its terminals. A flipped
# one has its drain on the right, for the mirrored half of a matched pair.
proc mos {name type w l d g s {flip 0}} {
    global cursor row_base row_name terms devices
    box [um $cursor] [um $row_base] [um $cursor] [um $row_base]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 guard 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    if {$flip} {
        sideways
    }
    set bb [box values]
    set cursor [expr {[lindex $bb 2] + 0.7}]
    foreach t {D G S} net [list $d $g $s] {
        findlabel $name/$t
        set p [box values]
        set side [expr {$t eq "G" ? "up" : "down"}]
        lappend terms($row_name) [list $net [lindex $p 0] [lindex $p 1] $side]
    }
    lappend devices($row_name) [list $name $type $bb]
}

# substrate or n-well tie
proc tie {type} {
    global cursor row_base row_name terms
    set x [expr {$cursor + 0.25}]
    set y [expr {$row_base + 0.5}]
    if {$type eq "p"} {
        square psd $x $y 0.5
        square psc $x $y 0.16
        lappend terms($row_name) [list vss $x [expr {$y + 0.08}] down]
    } else {
        square nwell $x $y 1.2
        square nsd $x $y 0.5
        square nsc $x $y 0.16
        lappend terms($row_name) [list vdd $x [expr {$y + 0.08}] down]
    }
    set cursor [expr {$cursor + 1.2}]
}

# one n-well over a group of p-channel devices and their tie
proc well {x1 x2} {
    global row_base row_name devices
    set y1 [expr {$row_base + 0.0}]
    set y2 [expr {$row_base + 1.1}]
    foreach dev $devices($row_name) {
        lassign $dev name type bb
        if {$type ne "pmos"} continue
        if {[lindex $bb 0] < $x1 || [lindex $bb 2] > $x2} continue
        set y1 [expr {min($y1, [lindex $bb 1])}]
        set y2 [expr {max($y2, [lindex $bb 3])}]
    }
    rect nwell [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2
}

# Give each net of a channel its track, the slots listed from the devices
# outward. The nets of one slot share its track.
proc channel {rowname side y0 slots} {
    global tracky pitch
    set i 0
    foreach slot $slots {
        foreach net $slot {
            set tracky($rowname,$side,$net) [expr {$side eq "up" ? $y0 + $i * $pitch : $y0 - $i * $pitch}]
        }
        incr i
    }
    return [expr {$side eq "up" ? $y0 + $i * $pitch : $y0 - $i * $pitch}]
}

# highest and lowest device edge of a row
proc row_extent {rowname} {
    global devices row_base
    set lo 1e9
    set hi -1e9
    foreach dev $devices($rowname) {
        set bb [lindex $dev 2]
        set lo [expr {min($lo, [lindex $bb 1])}]
        set hi [expr {max($hi, [lindex $bb 3])}]
    }
    return [list $lo $hi]
}

proc note_span {key x} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) a b
        set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# Join every terminal of a row to its track on metal1, with a via. A wire of
# a net listed in reach runs on past its own track, the given part of the way
# to its partner's, so that both nets of a matched pair carry the same load.
proc wires {rowname} {
    global terms tracky wirew viaw reach
    set h [expr {$wirew / 2.0}]
    foreach t $terms($rowname) {
        lassign $t net x y side
        set key $rowname,$side,$net
        if {![info exists tracky($key)]} {
            error "no $side track for $net in row $rowname"
        }
        set yt $tracky($key)
        set ye $yt
        if {[info exists reach($key)]} {
            lassign $reach($key) partner part
            set ye [expr {$yt + $part * ($tracky($rowname,$side,$partner) - $yt)}]
        }
        if {$side eq "up"} {
            rect metal1 [expr {$x - $h}] [expr {$y - 0.08}] [expr {$x + $h}] [expr {$ye + 0.18}]
        } else {
            rect metal1 [expr {$x - $h}] [expr {$ye - 0.18}] [expr {$x + $h}] [expr {$y + 0.08}]
        }
        square m2c $x $yt $viaw
        note_span $key $x
    }
}

# A name such as vss~2 is a second track of vss, a shield.
proc base {net} {
    return [lindex [split $net ~] 0]
}

# run a shield track along the whole row
proc shield {key net x1 x2} {
    note_span $key,$net $x1
    note_span $key,$net $x2
}

# give two matched tracks of a channel the same span, the union of theirs
proc match_spans {key a b} {
    global span
    lassign $span($key,$a) a1 a2
    lassign $span($key,$b) b1 b2
    set span($key,$a) [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
    set span($key,$b) $span($key,$a)
}

# Vertical metal3, refused where it would meet another net's, or run beside it
# for more than 5 um closer than either one's clearance. Partners may run
# side by side.
proc vertical3 {net x y1 y2 w {clear 0.6}} {
    global m3segs partner
    foreach seg $m3segs {
        lassign $seg onet ox oy1 oy2 oclear
        set run [expr {min($y2, $oy2) - max($y1, $oy1)}]
        set c [expr {$run > 5.0 ? max($clear, $oclear) : 0.6}]
        if {[info exists partner($net)] && $partner($net) eq $onet} {
            set c 0.6
        }
        if {[base $onet] ne [base $net] && abs($ox - $x) < $c && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} {
            error "metal3 of $net at $x comes within $c of $onet at $ox"
        }
    }
    lappend m3segs [list $net $x $y1 $y2 $clear]
    set h [expr {$w / 2.0}]
    rect metal3 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
set m3segs {}

# metal3 riser joining the tracks of one net at x, with a via on each
proc riser {net x keys {clear 0.6}} {
    global tracky viaw
    set ys {}
    foreach key $keys {
        if {![info exists tracky($key,$net)]} {
            error "no track $key for $net"
        }
        lappend ys $tracky($key,$net)
        square m3c $x $tracky($key,$net) $viaw
        note_span $key,$net $x
    }
    set ys [lsort -real $ys]
    vertical3 $net $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.26 $clear
}

# draw every track from its leftmost to its rightmost tap, and refuse two
# nets on one track whose spans meet
proc tracks {} {
    global span tracky trackw
    set h [expr {$trackw / 2.0}]
    set used {}
    foreach key [lsort [array names span]] {
        lassign $span($key) a b
        set y $tracky($key)
        set row [join [lrange [split $key ,] 0 1] ,]
        foreach other $used {
            lassign $other okey oy oa ob
            if {$oy == $y && [string equal $row [join [lrange [split $okey ,] 0 1] ,]] \
                    && $a < $ob + 1.0 && $oa < $b + 1.0} {
                error "tracks $key and $okey overlap"
            }
        }
        lappend used [list $key $y $a $b]
        rect metal2 [expr {$a - 0.25}] [expr {$y - $h}] [expr {$b + 0.25}] [expr {$y + $h}]
    }
}

# label a port on its track, at the track's left end
proc port_label {key net} {
    global span tracky
    lassign $span($key,$net) a b
    set y $tracky($key,$net)
    box [um [expr {$a - 0.2}]] [um [expr {$y - 0.1}]] [um [expr {$a - 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal2
    port make
}
