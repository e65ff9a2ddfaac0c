# rppd reference ladder

source [file join [file dirname [info script]] lib ladder_geometry.tcl]

# start from an empty cell, never from an older ladder.mag in this folder
drc off
snap internal
file delete -force ladder.mag
load ladder -silent
box 0 0 0 0

# Draw sixteen segments and two dummies as one row inside one guard ring.
# Every bar is the schematic's unit, 4 um wide and 1.66 um long.
magic::gencell sg13g2::rppd bars w 4.0 l 1.66 nx 18 bar 0 guard 1 m 1
select clear

# Place the chain so that each pair of segments that mirrors about vcmr
# mirrors about the middle of the row, which keeps every tap difference
# free of a linear gradient. Positions 0 and 17 are the dummies.
set position {1 16 2 15 3 14 4 13 5 6 7 8 9 10 11 12}

# Node k joins segment k to segment k + 1: odd nodes on top, even ones below.
set node_name {vss n1 n2 n3 n4 n5 n6 n7 n8 tap0 n10 tap1 vcmr tap2 n14 tap3 iin}
set port_names {iin tap0 tap1 tap2 tap3 vcmr vss}

# find every terminal and the outline of the row from the generator
for {set i 0} {$i < 18} {incr i} {
    set top($i) [ladder::label_centre bars/R1_$i]
    set bottom($i) [ladder::label_centre bars/R2_$i]
}
select cell bars
set outline [box values]
select clear
lassign $outline row_left row_bottom row_right row_top

# give every node its own metal3 track, above or below the row
set track_left [expr {$row_left - 2.6}]
set track_right [expr {$row_right + 0.6}]
set above 0
set below 0
for {set k 0} {$k <= 16} {incr k} {
    if {$k % 2} {
        set track_y($k) [expr {$row_top + 1.0 + $above * 0.8}]
        incr above
    } else {
        set track_y($k) [expr {$row_bottom - 1.0 - $below * 0.8}]
        incr below
    }
}
set track_y(dummy) [expr {$row_top + 1.0 + $above * 0.8}]

# wire each node from its terminals to its own track
for {set k 0} {$k <= 16} {incr k} {
    set name [lindex $node_name $k]
    set ends {}
    if {$k > 0} {
        set bar [lindex $position [expr {$k - 1}]]
        lappend ends [expr {$k % 2 ? $top($bar) : $bottom($bar)}]
    }
    if {$k < 16} {
        set bar [lindex $position $k]
        lappend ends [expr {$k % 2 ? $top($bar) : $bottom($bar)}]
    }
    set xs {}
    foreach end $ends {
        lassign $end x y
        ladder::stub $x $y $track_y($k)
        lappend xs $x
    }
    if {$name in $port_names} {
        ladder::track $track_left $track_right $track_y($k)
    } else {
        ladder::track [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $track_y($k)
    }
}

# tie both ends of each dummy to vss
foreach bar {0 17} {
    lassign $top($bar) x y
    ladder::stub $x $y $track_y(dummy)
    lassign $bottom($bar) x y
    ladder::stub $x $y $track_y(0)
}
ladder::track $track_left $track_right $track_y(dummy)

# Join both vss tracks and the guard ring left of the row. The ring's own
# metal1 is too narrow for a via, so a metal1 tab widens it outside the ring.
set strap_x [expr {$row_left - 2.2}]
set row_middle [expr {($row_bottom + $row_top) / 2.0}]
ladder::rect metal1 [expr {$strap_x - 0.4}] [expr {$row_middle - 0.5}] \
    [expr {$row_left + 0.55}] [expr {$row_middle + 0.5}]
ladder::rect metal2 [expr {$strap_x - 0.4}] [expr {$track_y(0) - 0.3}] \
    [expr {$strap_x + 0.4}] [expr {$track_y(dummy) + 0.3}]
ladder::rect via1 [expr {$strap_x - 0.25}] [expr {$row_middle - 0.25}] \
    [expr {$strap_x + 0.25}] [expr {$row_middle + 0.25}]
foreach y [list $track_y(0) $track_y(dummy)] {
    ladder::rect via2 [expr {$strap_x - 0.25}] [expr {$y - 0.25}] \
        [expr {$strap_x + 0.25}] [expr {$y + 0.25}]
}

# label the ports on their metal3 tracks
foreach name $port_names {
    ladder::pin $name [expr {$track_right - 0.9}] $track_y([lsearch $node_name $name])
}

# write the layout
select top cell
gds write ladder
quit -noprompt
