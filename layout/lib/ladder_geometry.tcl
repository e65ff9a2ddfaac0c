# ladder drawing helpers

namespace eval ladder {
    variable grid 0.005
}

# snap a length in microns to the grid and give it to magic
proc ladder::um {value} {
    variable grid
    return [format "%.3fum" [expr {round($value / $grid) * $grid}]]
}

proc ladder::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# centre of a label in a subcell, in microns
proc ladder::label_centre {name} {
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# metal2 from a terminal pad to a metal3 track, with its via2
proc ladder::stub {x y track} {
    set low [expr {min($y, $track) - 0.25}]
    set high [expr {max($y, $track) + 0.25}]
    rect metal2 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
    rect via2 [expr {$x - 0.25}] [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$track + 0.25}]
}

proc ladder::track {x1 x2 y} {
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# label a port on a metal3 track
proc ladder::pin {name x y} {
    box [um $x] [um [expr {$y - 0.25}]] [um [expr {$x + 0.5}]] [um [expr {$y + 0.25}]]
    label $name c metal3
}
