# Layout helpers

# Each drawing script sets wire_vertical and wire_horizontal, its default wire widths in um.

# round to the 5 nm grid
proc grid {x} { return [format %.3f [expr {round($x * 200.0) / 200.0}]] }

# paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# paint a vertical wire
proc vwire {layer x y1 y2 {width ""}} {
    if {$width eq ""} { set width $::wire_vertical }
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# paint a horizontal wire
proc hwire {layer y x1 x2 {width ""}} {
    if {$width eq ""} { set width $::wire_horizontal }
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# draw a tap strip with its metal1 rail
proc tap {kind y x1 x2} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# run Magic's full rules on the top cell and print each violation
proc drc_report {cell} {
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "  drc: [llength $boxes] x $why"
        foreach b [lrange $boxes 0 30] {puts "    at [lmap v $b {magic::i2u $v}]"}
    }
    puts "$cell: magic drc errors: $count"
}
