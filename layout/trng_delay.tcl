# trng_delay layout

# set sizes in um
set pitch_column 1.1
set pitch_pair 2.3
set pitch_slot 1.1
set pitch_track 0.64
set line_half 0.15
set track_half 0.17
set via1_half 0.13
set via2_half 0.14
set via3_half 0.16

set scriptdir [file dirname [file normalize [info script]]]
set gdsfile [file join [file dirname $scriptdir] build layout trng_delay.gds]
file mkdir [file dirname $gdsfile]

# round to the 5 nm grid
proc grid {x} { return [format %.3f [expr {round($x * 200.0) / 200.0}]] }

# paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# paint a square via and its metal
proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# draw unit devices
# Varactors have their gate contact above the channel; in the device rows the PMOS gate contact
# is below the channel and the NMOS one above, so both face the band between the rows.
# A varactor's drain and source stay on local interconnect, off metal 1 beside the gate bus.
set units {
    varactor pfet {w 0.42 l 0.15 topc 1 botc 0 viasrc 0 viadrn 0}
    dummy pfet {w 0.42 l 0.15 topc 1 botc 0}
    p1 pfet {w 0.42 l 0.15 topc 0 botc 1}
    p2 pfet {w 0.84 l 0.15 topc 0 botc 1}
    p4 pfet {w 1.68 l 0.15 topc 0 botc 1}
    p8 pfet {w 3.36 l 0.15 topc 0 botc 1}
    plimit pfet {w 0.42 l 2 topc 0 botc 1}
    n1 nfet {w 0.42 l 0.15 topc 1 botc 0}
    n2 nfet {w 0.84 l 0.15 topc 1 botc 0}
    n4 nfet {w 1.68 l 0.15 topc 1 botc 0}
}
puts "trng_delay: drawing unit devices"
foreach {kind type params} $units {
    load trng_delay_$kind -silent
    set defaults [sky130::sky130_fd_pr__${type}_01v8_defaults]
    sky130::sky130_fd_pr__${type}_01v8_draw [dict merge $defaults {nf 1 m 1 guard 0} $params]

    # measure diffusion and gate contact
    set diffusion [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    select top cell
    select area $diffusion
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    select top cell
    select area polycont
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    dict set unit $kind center [expr {($dx1 + $dx2) * 0.0025}]
    dict set unit $kind low [expr {$dy1 * 0.005}]
    dict set unit $kind high [expr {$dy2 * 0.005}]
    dict set unit $kind gate_low [expr {$gy1 * 0.005 - 0.03}]
    dict set unit $kind gate_high [expr {$gy2 * 0.005 + 0.03}]
    dict set unit $kind sd [expr {[dict get $params l] / 2.0 + 0.145}]
}

# draw the MIM capacitor
load trng_delay_mim -silent
set defaults [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge $defaults {w 2 l 2 nx 1 ny 1}]

# draw substrate and well taps
foreach {kind well contact} {ptap psd psc ntap nsd nsc} {
    load trng_delay_$kind -silent
    rect $well -0.205 -0.265 0.205 0.265
    rect $contact -0.085 -0.085 0.085 0.085
    rect li -0.085 -0.165 0.085 0.165
    rect mcon -0.085 -0.085 0.085 0.085
    rect m1 -0.115 -0.145 0.115 0.145
}

load trng_delay -silent
snap internal

# place one device by its diffusion
# A PMOS row device sits on its diffusion's bottom edge, an NMOS one hangs from its top edge.
proc place {kind x y edge} {
    global unit
    set x0 [expr {$x - [dict get $unit $kind center]}]
    set y0 [expr {$y - [dict get $unit $kind $edge]}]
    getcell trng_delay_$kind child 0 0 parent [grid $x0]um [grid $y0]um
}

# set floor plan
# Device rows at the bottom with the MIM over them, then the bit tracks, then the varactor array.
set yss 0.25
set yn 2.48
set yp 4.08
set ydd 8.1
set ytrack 9.0
set ax 2.6
set ay 15.5
set dx [expr {$ax - 1.15}]
set band [expr {($yn + [dict get $unit n1 gate_high] - [dict get $unit n1 high] + $yp + [dict get $unit p1 gate_low] - [dict get $unit p1 low]) / 2.0}]

# list bank columns
# Bit 6 takes alternate columns and bits 5 and 4 sit symmetric about the middle, so each bit's
# centroid is the array's; the middle column holds bits 2, 1 and 0 on three lines and a spare.
set column_bits {6 5 6 4 6 5 6 3 M 6 5 6 4 6 5 6}
set mixed_rows {2 1 2 0 2 1 2 spare}
set mixed_offset {2 -0.44 1 0.0 0 0.44}
proc cx {i} { global ax pitch_column; return [expr {$ax + $i * $pitch_column}] }
proc ty {k} { global ytrack pitch_track; return [expr {$ytrack + $k * $pitch_track}] }

# set row origins
# Rows pair up mirrored about one shared gate contact and gate bus; each unit's drain-source
# bar lies on its far side, away from Y.
set varactor_low [dict get $unit varactor low]
set pad_middle [expr {([dict get $unit varactor gate_low] + [dict get $unit varactor gate_high]) / 2.0}]
proc row {j} {
    global ay pitch_pair pad_middle
    set pair [expr {int(floor($j / 2.0))}]
    set base [expr {$ay + $pair * $pitch_pair}]
    if {$j % 2 == 0} { return [list $base 1] }
    return [list [expr {$base + 2.0 * $pad_middle}] -1]
}
proc pad_y {pair} { global ay pitch_pair pad_middle; return [expr {$ay + $pair * $pitch_pair + $pad_middle}] }

# draw the varactor array
# A ring of dummy units, each with gate, drain and source on VDD, surrounds 16 x 8 units.
puts "trng_delay: drawing the varactor array"
set top_unit {}
for {set j -1} {$j <= 8} {incr j} {
    lassign [row $j] y sign
    set orientation [expr {$sign > 0 ? "" : "v"}]
    set strip [expr {$y + $sign * ($varactor_low - 0.02)}]
    set pad [expr {$y + $sign * $pad_middle}]
    set ybar [expr {$y + $sign * ($varactor_low - 0.15)}]
    for {set i -1} {$i <= 16} {incr i} {
        set x [cx $i]
        set bit D
        if {$j >= 0 && $j <= 7 && $i >= 0 && $i <= 15} {
            set bit [lindex $column_bits $i]
            if {$bit eq "M"} { set bit [lindex $mixed_rows $j] }
        }
        set kind [expr {$bit in {D spare} ? "dummy" : "varactor"}]
        getcell trng_delay_$kind {*}$orientation child 0 0 parent [grid $x]um [grid $y]um
        if {$bit in {D spare}} {
            # short a dummy's terminals to its gate
            # The spare in the middle column shares its gate with a unit, so it is shorted to Y.
            rect m1 [expr {$x - 0.335}] [expr {min($strip, $pad - 0.115)}] [expr {$x + 0.335}] [expr {max($strip, $pad + 0.115)}]
            continue
        }
        set half [expr {$i == 8 ? 0.59 : 0.335}]
        set offset [expr {$i == 8 ? [dict get $mixed_offset $bit] : 0.0}]
        rect li [expr {$x - 0.305}] [expr {$ybar - 0.16}] [expr {$x + 0.305}] [expr {$ybar + 0.16}]
        via mcon $x $ybar 0.085
        rect m1 [expr {$x - $half}] [expr {$ybar - 0.165}] [expr {$x + $half}] [expr {$ybar + 0.165}]
        via via1 [expr {$x + $offset}] $ybar $via1_half
        dict set top_unit [expr {$x + $offset}] [list $bit $ybar]
    }
}

# paint the gate buses
set xspine [expr {[cx 14] + 0.55}]
foreach pair {0 1 2 3} {
    set y [pad_y $pair]
    rect m1 [expr {[cx 0] - 0.5}] [expr {$y - 0.115}] [expr {[cx 15] + 0.5}] [expr {$y + 0.115}]
    rect m1 [expr {$xspine - 0.25}] [expr {$y - 0.15}] [expr {$xspine + 0.25}] [expr {$y + 0.15}]
    via via1 $xspine $y $via1_half
}

# paint dummy rows and taps
lassign [row -1] ybottom
lassign [row 8] ytop
foreach y [list [expr {$ybottom - $pad_middle}] [expr {$ytop + $pad_middle}]] {
    rect m1 [expr {[cx -1] - 1.065}] [expr {$y - 0.15}] [expr {[cx 16] + 1.065}] [expr {$y + 0.15}]
}
foreach {xt xd} [list [expr {[cx -1] - 0.95}] [cx -1] [expr {[cx 16] + 0.95}] [cx 16]] {
    for {set j -1} {$j <= 8} {incr j} {
        lassign [row $j] y sign
        set yd [expr {$y - $sign * 0.18}]
        getcell trng_delay_ntap child 0 0 parent [grid $xt]um [grid $yd]um
        if {$j < 0 || $j > 7} continue
        rect m1 [expr {min($xt, $xd)}] [expr {$yd - 0.115}] [expr {max($xt, $xd)}] [expr {$yd + 0.115}]
    }
    rect m1 [expr {$xt - 0.115}] [expr {$ybottom - $pad_middle - 0.15}] [expr {$xt + 0.115}] [expr {$ytop + $pad_middle + 0.15}]
}
rect m1 [expr {[cx -1] - 1.065}] [expr {$ydd - 0.25}] [expr {[cx -1] - 0.835}] $ybottom
rect nwell [expr {[cx -1] - 1.4}] [expr {$ybottom - 0.75}] [expr {[cx 16] + 1.4}] [expr {$ytop + 0.75}]

# list device row slots
# An entry is {slot pmos nmos name}; inverter Bk drives line k, Ak drives Bk from Fk.
set slots {}
foreach k {0 1 2 3 4 5 6} s {0 2 4 6 8 11 13} {
    set pkind [lindex {p1 p1 p1 p1 p2 p4 p8} $k]
    set nkind [lindex {n1 n1 n1 n1 n1 n2 n4} $k]
    lappend slots [list $s $pkind $nkind B$k] [list [expr {$s + 1}] p1 n1 A$k]
}

# draw the code buffers
# Each inverter joins its drains left of the gate and its gates across the band, on metal 1.
puts "trng_delay: drawing the code buffers"
proc slot_x {s} { global dx pitch_slot; return [expr {$dx + $s * $pitch_slot}] }
set stubs {}
foreach entry $slots {
    lassign $entry s pkind nkind name
    set x [slot_x $s]
    place $pkind $x $yp low
    place $nkind $x $yn high
    set ptop [expr {$yp + [dict get $unit $pkind high] - [dict get $unit $pkind low]}]
    set nbottom [expr {$yn - [dict get $unit $nkind high] + [dict get $unit $nkind low]}]

    # tie sources to the rails
    rect m1 [expr {$x + 0.105}] $ptop [expr {$x + 0.335}] [expr {$ydd + 0.25}]
    rect m1 [expr {$x + 0.105}] [expr {$yss - 0.25}] [expr {$x + 0.335}] $nbottom

    # join drains and gates
    rect m1 [expr {$x - 0.515}] [expr {$yn - 0.2}] [expr {$x - 0.285}] [expr {$yp + 0.2}]
    rect m1 [expr {$x - 0.145}] [expr {$yn + 0.2}] [expr {$x + 0.145}] [expr {$yp - 0.3}]

    # carry Ak's output to Bk
    set ng_low [expr {$yn + [dict get $unit n1 gate_low] - [dict get $unit n1 high]}]
    set ng_high [expr {$yn + [dict get $unit n1 gate_high] - [dict get $unit n1 high]}]
    if {[string match A* $name]} {
        rect m1 [expr {$x - $pitch_slot}] $ng_low [expr {$x - 0.285}] $ng_high
        dict set port_at F[string index $name 1] [list m1 $x [expr {($ng_low + $ng_high) / 2.0}]]
    } else {
        rect m1 [expr {$x - 0.65}] [expr {$band - 0.18}] [expr {$x - 0.35}] [expr {$band + 0.18}]
        via via1 [expr {$x - 0.5}] $band $via1_half
        lappend stubs [list [string index $name 1] [expr {$x - 0.5}]]
    }
}

# draw the release path
# The limiter's drain meets the input switch's source on metal 1 beside the channels.
puts "trng_delay: drawing the release path"
set xlimit [slot_x 16]
set xin [slot_x 18]
place plimit $xlimit $yp low
place n1 $xlimit $yn high
place p1 $xin $yp low
place n1 $xin $yn high
set sdl [dict get $unit plimit sd]
rect m1 [expr {$xlimit - $sdl - 0.115}] [expr {$yp + 0.4}] [expr {$xlimit - $sdl + 0.115}] [expr {$ydd + 0.25}]
rect m1 [expr {$xlimit + $sdl - 0.115}] $yp [expr {$xin - 0.105}] [expr {$yp + 0.42}]

# tie limiter gate to VSS
rect m1 [expr {$xlimit - 0.865}] [expr {$yss - 0.25}] [expr {$xlimit - 0.635}] [expr {$yp - 0.3}]

# tie NMOS sources to VSS
foreach x [list $xlimit $xin] {
    rect m1 [expr {$x - 0.335}] [expr {$yss - 0.25}] [expr {$x - 0.105}] [expr {$yn - 0.3}]
}

# join the input gates
set ng_low [expr {$yn + [dict get $unit n1 gate_low] - [dict get $unit n1 high]}]
set ng_high [expr {$yn + [dict get $unit n1 gate_high] - [dict get $unit n1 high]}]
rect m1 $xlimit $ng_low $xin $ng_high
rect m1 [expr {$xin - 0.145}] [expr {$yn + 0.2}] [expr {$xin + 0.145}] [expr {$yp - 0.3}]
dict set port_at IN [list m1 [expr {($xlimit + $xin) / 2.0}] [expr {($ng_low + $ng_high) / 2.0}]]

# join OUT's drains
set xout [expr {$xin + 0.5}]
rect m1 [expr {$xin + 0.285}] [expr {$yn - 0.2}] [expr {$xin + 0.515}] [expr {$yp + 0.2}]
rect m1 [expr {$xin + 0.35}] [expr {$band - 0.18}] [expr {$xin + 0.65}] [expr {$band + 0.18}]
via via1 $xout $band $via1_half

# take reset drain up
set xreset [expr {$xlimit + 0.22}]
rect m1 [expr {$xreset - 0.15}] [expr {$yn - 0.39}] [expr {$xreset + 0.15}] [expr {$yn - 0.03}]
via via1 $xreset [expr {$yn - 0.21}] $via1_half

# paint rails and taps
set xend [expr {$xin + 1.0}]
rect m1 0.2 [expr {$yss - 0.25}] $xend [expr {$yss + 0.25}]
rect m1 0.2 [expr {$ydd - 0.25}] $xend [expr {$ydd + 0.25}]
for {set x 0.5} {$x < $xend - 0.2} {set x [expr {$x + 2.2}]} {
    getcell trng_delay_ptap child 0 0 parent [grid $x]um [grid $yss]um
    getcell trng_delay_ntap child 0 0 parent [grid $x]um [grid $ydd]um
}
rect nwell 0.0 [expr {$yp - 0.5}] [expr {$xend + 0.2}] [expr {$ydd + 0.5}]
dict set port_at VDD [list m1 1.0 $ydd]
dict set port_at VSS [list m1 1.0 $yss]

# place the MIM over the release path
# Flipped so that its bottom plate's strip faces the spine. OUT's metal 3 landing must keep
# 1.34 um from the MIM, so the MIM sits that far above the band where OUT is lifted.
set xmim [expr {$xout - 0.15}]
set ymim [expr {$band + 0.25 + 1.34 + 1.0 + 0.15}]
set yjog [expr {$ymim - 0.8}]
getcell trng_delay_mim h child 0 0 parent [grid $xmim]um [grid $ymim]um

# join spine, reset drain and bottom plate
set xland [expr {$xmim - 1.68}]
rect m2 [expr {$xspine - $line_half}] [expr {$yjog - $line_half}] [expr {$xspine + $line_half}] [expr {[pad_y 3] + 0.18}]
rect m2 [expr {$xreset - $line_half}] [expr {$yn - 0.39}] [expr {$xreset + $line_half}] [expr {$yjog + $line_half}]
rect m2 [expr {$xspine - $line_half}] [expr {$yjog - $line_half}] [expr {$xland + 0.2}] [expr {$yjog + $line_half}]
via via2 $xland $yjog $via2_half

# lift OUT to the top plate
rect m2 [expr {$xout - 0.15}] [expr {$band - 0.2}] [expr {$xout + 0.15}] [expr {$band + 0.2}]
via via2 $xout $band $via2_half
rect m3 [expr {$xout - 0.25}] [expr {$band - 0.25}] [expr {$xout + 0.25}] [expr {$band + 0.25}]
via via3 $xout $band $via3_half
rect m4 [expr {$xout - 0.2}] [expr {$band - 0.2}] [expr {$xout + 0.2}] [expr {$ymim - 0.6}]
dict set port_at OUT [list m1 [expr {$xin + 0.4}] [expr {$band - 0.5}]]

# run bit lines to tracks
puts "trng_delay: wiring bit lines and tracks"
dict for {x entry} $top_unit {
    lassign $entry bit ytop
    set y [ty $bit]
    rect m2 [expr {$x - $line_half}] [expr {$y - 0.19}] [expr {$x + $line_half}] [expr {$ytop + 0.18}]
    via via2 $x $y $via2_half
    dict lappend track_x $bit $x
}

# raise driver outputs to their tracks
foreach stub $stubs {
    lassign $stub bit x
    set y [ty $bit]
    rect m2 [expr {$x - $line_half}] [expr {$band - 0.18}] [expr {$x + $line_half}] [expr {$y + 0.19}]
    via via2 $x $y $via2_half
    dict lappend track_x $bit $x
}

# paint tracks
dict for {bit xs} $track_x {
    set y [ty $bit]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $track_half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $track_half}]
}

# label ports in the schematic's order
set index 0
foreach port {IN OUT F0 F1 F2 F3 F4 F5 F6 VDD VSS} {
    lassign [dict get $port_at $port] layer x y
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $port c $layer
    port make [incr index]
}

# write GDS
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "trng_delay: %.2f x %.2f um" [expr {($bx2 - $bx1) * 0.005}] [expr {($by2 - $by1) * 0.005}]]
gds write $gdsfile
puts "trng_delay: wrote $gdsfile"
quit -noprompt
