# quantizer channel layout

set here [file dirname [file normalize [info script]]]
source $here/lib/channel_procs.tcl

drc off
cellname create channel
load channel
snap user

# StrongARM, p-channel group with the input quad in common centroid. Each
# group is mirrored about its middle, and every other device is flipped so
# that neighbours meet drain to drain or source to source, never a node of one
# side beside the tail or an output of the other.
proc strongarm {k} {
    set c c$k
    global cursor
    set start $cursor
    tie n
    mos $c.m1a pmos 2 0.13 $c.clkb clk vdd
    mos $c.m1b pmos 2 0.13 $c.clkb clk vdd
    mos $c.m16 pmos 0.5 0.4 $c.clkb refp$k $c.clkb
    mos $c.m17 pmos 0.5 0.4 $c.clkb refn$k $c.clkb 1
    foreach f {a b c d} {
        mos $c.m3$f pmos 5 0.13 $c.tail $c.clkb vdd
    }
    tie n
    foreach {m g d f} [list m4a vinp xa 0 m5a vinn xb 1 m7a refp$k xb 0 m6a refn$k xa 1 \
                            m6b refn$k xa 0 m7b refp$k xb 1 m5b vinn xb 0 m4b vinp xa 1] {
        mos $c.$m pmos 4 0.4 $c.$d $g $c.tail $f
    }
    tie n
    mos $c.m8 pmos 7 0.13 o${k}n o${k}p $c.xa
    mos $c.m9 pmos 7 0.13 o${k}p o${k}n $c.xb 1
    tie n
    well $start [expr {$cursor - 0.5}]

    gap 0.8
    tie p
    mos $c.m2a nmos 1.5 0.13 $c.clkb clk vss
    mos $c.m10 nmos 1.5 0.2 o${k}n o${k}p vss 1
    mos $c.m12 nmos 1.5 0.26 o${k}n $c.clkb vss
    mos $c.m14 nmos 1.5 0.26 $c.xa $c.clkb vss 1
    mos $c.m15 nmos 1.5 0.26 $c.xb $c.clkb vss
    mos $c.m13 nmos 1.5 0.26 o${k}p $c.clkb vss 1
    mos $c.m11 nmos 1.5 0.2 o${k}p o${k}n vss
    mos $c.m2b nmos 1.5 0.13 $c.clkb clk vss 1
    gap 1.5
}

# select latch of one row of switches
proc latch {i} {
    global cursor
    set l l$i
    set start $cursor
    tie n
    mos $l.m6 pmos 1 0.13 $l.hp sel$i vdd
    mos $l.m7 pmos 1 0.13 $l.xb leb $l.hp
    mos $l.m10 pmos 0.5 0.13 $l.x $l.xb vdd
    mos $l.m12 pmos 1 0.13 $l.fp $l.x vdd
    mos $l.m13 pmos 1 0.13 $l.xb le $l.fp
    mos $l.m17a pmos 1.5 0.13 g$i $l.xb vdd
    mos $l.m17b pmos 1.5 0.13 g$i $l.xb vdd
    mos $l.m19 pmos 0.5 0.13 $l.xb wake vdd
    well $start [expr {$cursor - 0.7}]

    gap 0.8
    tie p
    mos $l.m8 nmos 1 0.13 $l.xb le $l.hn
    mos $l.m9 nmos 1 0.13 $l.hn sel$i vss
    mos $l.m11 nmos 0.3 0.13 $l.x $l.xb vss
    mos $l.m14 nmos 0.3 0.13 $l.xb leb $l.fn
    mos $l.m15 nmos 0.3 0.13 $l.fn $l.x vss
    mos $l.m16 nmos 0.3 0.13 $l.x pd vss
    mos $l.m18 nmos 1.5 0.13 g$i $l.xb vss
    gap 1.5
}

proc gatex {name} {
    findlabel $name/G
    return [lindex [box values] 0]
}

# rows from the bottom: capacitors, switches, latches, two comparator rows
set lines {refp0 refn0 refp2 refn2 refp1 refn1 refp3 refn3}
set lanes {vss vdd clk pd g0 g1 g2 g3 - vinp vinn}
set i 0
foreach net $lanes {
    set lane($net) [expr {-2.0 - 0.7 * $i}]
    incr i
}

# Line capacitors, the bottom plate on vss through a tab below, the top plate
# through a TopMetal1 strap to a via stack above.
channel E down 0.5 {vss}
set base 3.0
set k 0
foreach net $lines {
    set x [expr {$k * 11.4}]
    box [um $x] [um $base] [um $x] [um $base]
    magic::gencell sg13g2::cap_cmim cap$k w 8.2 l 8.2
    set xc [expr {$x + 4.7}]
    set yc [expr {$base + 4.7}]
    set capx($net) $xc
    rect metal5 [expr {$xc - 0.5}] [expr {$base - 1.5}] [expr {$xc + 0.5}] [expr {$base + 0.2}]
    square via4 $xc [expr {$base - 1.0}] 0.3
    square metal4 $xc [expr {$base - 1.0}] 0.6
    square via3 $xc [expr {$base - 1.0}] 0.3
    vertical3 vss $xc [expr {0.5 - 0.25}] [expr {$base - 0.7}] 0.3
    square m3c $xc 0.5 0.26
    note_span E,down,vss $xc
    rect metal6 [expr {$xc - 3.9}] [expr {$yc - 3.9}] [expr {$xc + 3.9}] [expr {$yc + 3.9}]
    rect metal6 [expr {$xc - 0.9}] [expr {$yc}] [expr {$xc + 0.9}] [expr {$yc + 6.9}]
    square metal5 $xc [expr {$yc + 6.0}] 1.0
    square via5 $xc [expr {$yc + 6.0}] 0.62
    square via4 $xc [expr {$yc + 6.0}] 0.3
    square metal4 $xc [expr {$yc + 6.0}] 0.6
    square via3 $xc [expr {$yc + 6.0}] 0.3
    incr k
}
set top_e [expr {$base + 9.4 + 3.0}]
set end [channel E up [expr {$top_e + 1.0}] $lines]
foreach net $lines {
    set xc $capx($net)
    set yt $tracky(E,up,$net)
    vertical3 $net $xc [expr {$base + 4.7 + 5.85}] [expr {$yt + 0.25}] 0.3
    square m3c $xc $yt 0.26
    note_span E,up,$net $xc
}

# Reference switches, each line with its four switches and its PD clamp. The
# clamps of a pair sit side by side, where the pair's two lines rise.
set low_d [concat {vss tap0 tap1 tap2 tap3} $lines]
set base [expr {$end + 1.0 + [llength $low_d] * $pitch + 1.0}]
row D $base
tie p
set k 0
foreach net $lines {
    set line [string index $net end]
    if {[string match refn* $net]} {
        mos sw$k.pd nmos 0.3 0.5 $net pd vss
    }
    foreach p {0 1 2 3} {
        if {[string match refp* $net]} {
            set t [expr {($line - $p + 4) % 4}]
        } else {
            set t [expr {(3 - $line + $p) % 4}]
        }
        mos sw$k.$p nmos 2.5 0.5 $net g$p tap$t
    }
    if {[string match refp* $net]} {
        mos sw$k.pd nmos 0.3 0.5 $net pd vss
    }
    incr k
    if {$k % 2 == 0} { tie p }
}
lassign [row_extent D] lo hi
channel D down [expr {$base - 1.0}] $low_d
set end [channel D up [expr {$hi + 1.0}] {g0 - g1 - g2 - g3 - pd}]
wires D

# Select latches and their shared wake-up and enable inverter. The tracks of x
# and xb keep apart, so that a falling xb cannot kick x below ground. Empty
# slots part le from leb and each select line from the next, because adjacent
# tracks of nets that switch opposite ways load the small enable inverter and
# the select drivers twice over and delay the latch.
set low_c {vdd vss leb - wake - {l0.hp l1.hp l2.hp l3.hp} {l0.xb l1.xb l2.xb l3.xb}
           {l0.fp l1.fp l2.fp l3.fp} - g0 - g1 - {l0.x l1.x l2.x l3.x} - g2 - g3 -
           {l0.hn l1.hn l2.hn l3.hn} {l0.fn l1.fn l2.fn l3.fn}}
set base [expr {$end + 1.0 + [llength $low_c] * $pitch + 1.0}]
row C $base
set start $cursor
tie n
mos le.p pmos 1 0.13 leb le vdd
mos wake.p pmos 0.3 4 wake vss vdd
well $start [expr {$cursor - 0.7}]
gap 0.8
tie p
mos le.n nmos 0.5 0.13 leb le vss
mos wake.c nmos 2 2 vss wake vss
mos wake.n nmos 0.3 0.13 wake pd vss
gap 1.5
foreach i {0 1 2 3} { latch $i }
lassign [row_extent C] lo hi
channel C down [expr {$base - 1.0}] $low_c
set end [channel C up [expr {$hi + 1.0}] {le - vss - leb - {l0.xb l1.xb l2.xb l3.xb} - wake -
    {sel0 sel1 sel2 sel3} - {l0.x l1.x l2.x l3.x} - pd}]
wires C
riser leb [gatex l0.m7] {C,down C,up}
riser wake [gatex wake.c] {C,down C,up}
foreach i {0 1 2 3} {
    riser l$i.xb [gatex l$i.m10] {C,down C,up}
    riser l$i.x [gatex l$i.m12] {C,down C,up}
}

# Each reference line rises from its capacitor and switches straight to its
# comparator, beside its partner line, and keeps 3 um from every other riser,
# whose swing it would otherwise pick up unevenly. Some pairs step aside.
array set shift {refp0 7.95 refn0 7.95 refp2 4.1 refn2 4.1 refp3 -3.8 refn3 -3.8}
foreach k {0 1 2 3} {
    set partner(refp$k) refn$k
    set partner(refn$k) refp$k
}
foreach net $lines {
    set k [string index $net end]
    set r [expr {$k < 2 ? "A" : "B"}]
    set x [gatex sw[lsearch $lines $net].pd]
    if {[info exists shift($net)]} {
        set x [expr {$x + $shift($net)}]
    }
    set ref_riser($net) [list $x $r]
}

# Metal1 trims of each comparator, the part of the way from the o_p and xa
# tracks to their partners'. The reference risers load each comparator
# differently. With the present sizes, 0.1 more output_reach moves the trip
# point by about +0.4 mV and 0.1 more xa_reach by about -0.6 mV. Only
# output_reach was set again, from the channel_threshold bench on the
# extracted channel at ss_hot, which puts all four trip points within 0.5 mV
# of the schematic channel's in the same deck. Any change to the comparator
# rows or the reference risers needs them set again.
array set output_reach {0 0.4 1 0.3 2 0.45 3 0.2}
array set xa_reach {0 0.6 1 0.5 2 0.8 3 0.5}

# Two rows of two comparators. Each net of a matched pair has a quiet supply
# track two slots away on its far side and its partner two slots away on the
# other, with empty slots between, so that the pair loads alike and neither
# couples much to its partner, the tail or the clock. A slot named - stays
# empty.
foreach {r ks} {B {2 3} A {0 1}} {
    lassign $ks k1 k2
    set low [list vdd - "c$k1.tail c$k2.tail" - vss~1 - "c$k1.xa c$k2.xa" - "c$k1.xb c$k2.xb" - \
                 vss - "o${k1}p o${k2}p" - "o${k1}n o${k2}n" - vss~3 - "c$k1.clkb c$k2.clkb"]
    set base [expr {$end + 1.0 + [llength $low] * $pitch + 1.0}]
    row $r $base
    strongarm $k1
    strongarm $k2
    lassign [row_extent $r] lo hi
    channel $r down [expr {$base - 1.0}] $low
    set end [channel $r up [expr {$hi + 1.0}] [list "c$k1.clkb c$k2.clkb" - clk - vss~2 - \
        "o${k1}p o${k2}p" - "o${k1}n o${k2}n" - vss~4 - vinp - vinn - vdd~1 \
        refp$k1 refn$k1 vdd~2 refp$k2 refn$k2 vdd~3]]

    # Give o_p the riser length of o_n, whose tracks lie farther out, and
    # trim the metal1 of o_p and xa.
    foreach k $ks {
        set reach($r,down,c$k.xa) [list c$k.xb $xa_reach($k)]
        set reach($r,down,o${k}p) [list o${k}n $output_reach($k)]
        set reach($r,up,o${k}p) [list o${k}n $output_reach($k)]
    }
    wires $r
    foreach k $ks {
        riser c$k.clkb [gatex c$k.m3a] [list $r,down $r,up]
        riser o${k}n [gatex c$k.m9] [list $r,down $r,up]
        set x [gatex c$k.m8]
        riser o${k}p $x [list $r,down $r,up]
        vertical3 o${k}p $x [expr {$tracky($r,down,o${k}n) - 0.25}] [expr {$tracky($r,up,o${k}n) + 0.25}] 0.26
    }
    set right($r) [expr {$cursor - 1.5}]
    foreach {side net} {down vdd down vss down vss~1 down vss~3 up vss~2 up vss~4 up vdd~1 up vdd~2 up vdd~3} {
        shield $r,$side $net 0 $right($r)
    }
}

foreach net $lines {
    lassign $ref_riser($net) x r
    riser $net $x [list E,up D,down $r,up] 3.0
}

# matched tracks run the same length
foreach {r ks} {B {2 3} A {0 1}} {
    foreach k $ks {
        match_spans $r,down o${k}p o${k}n
        match_spans $r,up o${k}p o${k}n
        match_spans $r,down c$k.xa c$k.xb
        match_spans $r,up refp$k refn$k
        match_spans D,down refp$k refn$k
        match_spans E,up refp$k refn$k
    }
}

# lanes on the left join the nets that leave their row
riser vss $lane(vss) {E,down D,down C,down C,up B,down A,down}
riser vdd $lane(vdd) {C,down B,down A,down}
foreach net {vss~1 vss~3} {
    riser $net $lane(vss) {B,down A,down}
}
foreach net {vss~2 vss~4 vdd~1 vdd~2 vdd~3} {
    riser $net $lane([base $net]) {B,up A,up}
}
riser pd $lane(pd) {D,up C,up}
foreach p {0 1 2 3} {
    riser g$p $lane(g$p) [list D,up C,down]
}
foreach net {clk vinp vinn} {
    riser $net $lane($net) {B,up A,up}
}
tracks

# ports on metal, in this cell
foreach {key net} {A,up vinp A,up vinn D,down tap0 D,down tap1 D,down tap2 D,down tap3
                   C,up sel0 C,up sel1 C,up sel2 C,up sel3 A,up clk C,up le C,up pd
                   A,down o0p A,down o0n A,down o1p A,down o1n
                   B,down o2p B,down o2n B,down o3p B,down o3n A,down vdd A,down vss} {
    port_label $key $net
}

select top cell
puts "channel size [box values]"
gds write channel
quit -noprompt
