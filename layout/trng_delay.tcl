# trng_delay layout

# Draws the fine delay cell from the kit's device generators, wires it with plain paint and writes
# build/layout/trng_delay.gds. All figures are in um. Each array row is measured from its
# diffusion centre line; row r of the diode array sits at y = r * pitch_row.
#
# Floor plan, left to right: the reference (thirty 0.42/10 NMOS in one column, one poly sheet at
# VDD), the VN strap, the diode array (12 rows of 18 unit 0.42/1 diodes, a dummy at each end),
# each full row's 16-finger switch, the gate and VSS straps. Under the array: the release path,
# mirror and PMOS diode between a VSS rail and a VDD rail.
set scriptdir [file dirname [file normalize [info script]]]
set gdsfile [file join [file dirname $scriptdir] build layout trng_delay.gds]
file mkdir [file dirname $gdsfile]
puts "trng_delay: drawing devices"

# set sizes
set pitch_row 1.52
set pitch_unit 1.85
set pitch_ref 0.69
set x_col0 12.5
set x_switch 49.15
set x_vn 11.3
set x_vss 56.1

# Helpers

source [file join $scriptdir paint.tcl]
set wire_vertical 0.23
set wire_horizontal 0.23

# drop a via1 with its metal1 and metal2 pads
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# drop a via2 with its metal2 and metal3 pads
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# draw a substrate tap with a via1 on it
proc ptap {x y} {
    rect psd [expr {$x - 0.205}] [expr {$y - 0.265}] [expr {$x + 0.205}] [expr {$y + 0.265}]
    rect psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# label a port on metal in the top cell
proc pin {name index layer x y {use signal}} {
    box values [grid [expr {$x - 0.07}]]um [grid [expr {$y - 0.07}]]um [grid [expr {$x + 0.07}]]um [grid [expr {$y + 0.07}]]um
    label $name center $layer
    port make $index
    port use $use
}

# Device cells

# generate one device cell and record its diffusion, gate contacts and contact pitch
# Contact i of a device sits at x1 + 0.145 + i * pitch from its diffusion's left edge x1.
proc device {name type params} {
    global dev
    load trng_delay_$name -silent
    set all [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] {nf 1 m 1 guard 0} $params]
    sky130::sky130_fd_pr__${type}_01v8_draw $all
    set diffusion [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    select top cell
    select area $diffusion
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set x1 [expr {$x1 * 0.005}]; set y1 [expr {$y1 * 0.005}]
    set x2 [expr {$x2 * 0.005}]; set y2 [expr {$y2 * 0.005}]
    set nf [dict get $all nf]
    dict set dev $name [dict create cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] \
        half_w [expr {($x2 - $x1) / 2.0}] half_h [expr {($y2 - $y1) / 2.0}] nf $nf \
        pitch [expr {($x2 - $x1 - 0.29) / $nf}]]
    puts "  $name: $params"
}

# place a device with its diffusion centred at (x, y), flipped top to bottom if asked
proc place {name x y {flip 0}} {
    global dev
    set d [dict get $dev $name]
    set x0 [expr {$x - [dict get $d cx]}]
    if {$flip} {
        set y0 [expr {$y + [dict get $d cy]}]
        getcell trng_delay_$name v child 0 0 parent [grid $x0]um [grid $y0]um
    } else {
        set y0 [expr {$y - [dict get $d cy]}]
        getcell trng_delay_$name child 0 0 parent [grid $x0]um [grid $y0]um
    }
}

# x of contact i of a device centred at x
proc contact_x {name x i} {
    global dev
    set d [dict get $dev $name]
    return [expr {$x - [dict get $d half_w] + 0.145 + $i * [dict get $d pitch]}]
}

# diode unit and dummy: gate contact on the side of VN
device unit nfet {w 0.42 l 1 topc 1 botc 0}
# switches: multi-finger ones take gate contacts on both sides (the kit alternates them)
device sw16 nfet {w 0.42 l 0.15 nf 16 topc 1 botc 0}
device sw8 nfet {w 0.42 l 0.15 nf 8 topc 1 botc 0}
device sw4 nfet {w 0.42 l 0.15 nf 4 topc 1 botc 0}
device sw2 nfet {w 0.42 l 0.15 nf 2 topc 1 botc 0}
device sw1 nfet {w 0.42 l 0.15 nf 1 topc 1 botc 0}
# reference: no gate contact, one poly sheet joins the gates
device ref nfet {w 0.42 l 10 topc 0 botc 0}
# bias and release path
device mirror nfet {w 4 l 1 topc 0 botc 1}
device nin nfet {w 0.42 l 0.15 topc 0 botc 1}
device pdiode pfet {w 0.42 l 1 topc 1 botc 0}
device ps pfet {w 2 l 0.15 topc 1 botc 0}
device pin pfet {w 0.42 l 0.15 topc 1 botc 0}

load trng_delay -silent
snap internal
puts "trng_delay: placing"

# Row plan
# Bits by row, bottom to top: base rows (B) and the code's rows share the array's centre
# row 5 (rows 0 4 6 10 B, 1 3 7 9 bit 6, 2 8 bit 5, 5 bit 4); row 11, mirrored about the VN line
# it shares with row 10, holds bits 3, 2, 1 and 0 and a spare, their switches above it.
set row_bits {B 6 5 6 B 4 B 6 5 6 B}
set mixed_cols {D 3 3 3 3 3 3 3 3 2 2 2 2 1 1 0 D D}
proc col_x {c} { global x_col0 pitch_unit; return [expr {$x_col0 + $c * $pitch_unit}] }
proc row_y {r} { global pitch_row; return [expr {$r * $pitch_row}] }
set y_mixed [expr {[row_y 10] + 0.97}]

# paint in row coordinates: dy from the row's diffusion centre, mirrored in row 11
proc rrow {layer x1 dy1 x2 dy2 y s} {
    rect $layer $x1 [expr {$y + $s * $dy1}] $x2 [expr {$y + $s * $dy2}]
}

# Diode array
# A unit's left contact is its drain, tied with its gate to the VN line; its right contact, the
# source, drops to the row's S line. A dummy's source rises to the VN line too (all at VN).
puts "trng_delay: diode array"
proc unit_row {y s bits} {
    for {set c 0} {$c < 18} {incr c} {
        set x [col_x $c]
        place unit $x $y [expr {$s < 0}]
        rrow m1 [expr {$x - 0.76}] 0.2 [expr {$x - 0.53}] 0.4 $y $s
        if {[lindex $bits $c] eq "D"} {
            rrow m1 [expr {$x + 0.53}] 0.2 [expr {$x + 0.76}] 0.4 $y $s
        } else {
            rrow m1 [expr {$x + 0.53}] -0.2 [expr {$x + 0.76}] -0.4 $y $s
        }
    }
}
set full_bits [concat D [lrepeat 16 U] D]
for {set r 0} {$r < 11} {incr r} {
    set y [row_y $r]
    unit_row $y 1 $full_bits
    # VN line from the strap to the last dummy's gate
    rrow m1 [expr {$x_vn - 0.16}] 0.37 [expr {[col_x 17] + 0.76}] 0.6 $y 1
    via1 $x_vn [expr {$y + 0.485}]
    # S line under the sources
    rrow m1 [expr {[col_x 1] - 0.76}] -0.37 [expr {[col_x 16] + 0.76}] -0.66 $y 1
}
unit_row $y_mixed -1 $mixed_cols

# VN strap, down to the mirror's gate
rect m2 [expr {$x_vn - 0.15}] -1.25 [expr {$x_vn + 0.15}] [expr {[row_y 10] + 0.65}]

# Switch of a row
# Even contacts are VSS (via1 and a metal2 stub up to the VSS bus), odd ones the bit's S node
# (a stub down to the D bus); the gate lines on both sides join in a bar at the right end.
# Returns the bar's x.
proc switch {name x y} {
    global dev
    set nf [dict get $dev $name nf]
    place $name $x $y
    set ncontacts [expr {$nf + 1}]
    for {set i 0} {$i < $ncontacts} {incr i} {
        set cx [contact_x $name $x $i]
        via1 $cx $y
        if {$i % 2 == 0} {
            rect m2 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] [expr {$y + 0.4}]
        } else {
            rect m2 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] [expr {$y - 0.4}]
        }
    }
    set x_last [contact_x $name $x $nf]
    set x_bar [expr {$x_last + 0.395}]
    if {$nf > 1} {
        # fingers: even ones have their contact below, odd ones above
        set f0 [expr {[contact_x $name $x 0] + 0.24}]
        hwire m1 [expr {$y - 0.485}] [expr {$f0 - 0.145}] [expr {$x_bar + 0.115}]
        hwire m1 [expr {$y + 0.485}] [expr {$f0 + 0.48 - 0.145}] [expr {$x_bar + 0.115}]
        vwire m1 $x_bar [expr {$y - 0.6}] [expr {$y + 0.6}]
    }
    return $x_bar
}

# Full rows' switches
puts "trng_delay: switches"
set f_column {6 54.0 5 54.7 B 55.4}
set s_column {6 47.0 5 48.4 B 49.8}
for {set r 0} {$r < 11} {incr r} {
    set y [row_y $r]
    set bit [lindex $row_bits $r]
    set x_bar [switch sw16 $x_switch $y]
    # D bus from the row's last source to the last S contact, onto the S line
    set x_d0 [expr {[col_x 16] + 0.645}]
    rect m2 [expr {$x_d0 - 0.13}] [expr {$y - 0.67}] [expr {[contact_x sw16 $x_switch 15] + 0.13}] [expr {$y - 0.36}]
    via1 $x_d0 [expr {$y - 0.515}]
    # VSS bus to the VSS strap
    rect m2 [expr {[contact_x sw16 $x_switch 0] - 0.13}] [expr {$y + 0.355}] [expr {$x_vss + 0.15}] [expr {$y + 0.615}]
    # gate out to the bit's column
    if {[dict exists $f_column $bit]} {
        set xf [dict get $f_column $bit]
        hwire m1 [expr {$y - 0.485}] $x_bar [expr {$xf + 0.16}]
        rect m1 [expr {$xf - 0.16}] [expr {$y - 0.635}] [expr {$xf + 0.16}] [expr {$y - 0.335}]
        via1 $xf [expr {$y - 0.485}]
        via2 $xf [expr {$y - 0.485}]
        dict lappend f_rows $bit $y
        via2 [dict get $s_column $bit] [expr {$y - 0.515}]
        dict lappend s_rows $bit $y
    } else {
        set x_f4 $x_bar
        set y_f4 $y
    }
    # substrate tap under the VSS strap
    ptap $x_vss $y
}

# Small bits' switches, above row 11, each over its bit's units
# Row 11's S line is cut into one piece per bit; each switch's D bus lies on its piece.
set y_small [expr {$y_mixed + 1.4}]
set small {3 sw8 1 8 2 sw4 9 12 1 sw2 13 14 0 sw1 15 15}
foreach {bit name c1 c2} $small {
    set x [expr {([col_x $c1] + [col_x $c2]) / 2.0}]
    set x_bar [switch $name $x $y_small]
    rect m1 [expr {[col_x $c1] - 0.76}] [expr {$y_mixed + 0.37}] [expr {[col_x $c2] + 0.76}] [expr {$y_mixed + 0.66}]
    set x_d [contact_x $name $x 1]
    set x_end [contact_x $name $x [dict get $dev $name nf]]
    if {[dict get $dev $name nf] == 1} { set x_end $x_d }
    set x_via [col_x $c1]
    rect m2 [expr {min($x_d, $x_via) - 0.13}] [expr {$y_mixed + 0.355}] [expr {$x_end + 0.13}] [expr {$y_mixed + 0.675}]
    rect m2 [expr {$x_d - 0.13}] [expr {$y_mixed + 0.5}] [expr {$x_end + 0.13}] [expr {$y_small - 0.36}]
    via1 $x_via [expr {$y_mixed + 0.49}]
    if {[dict get $dev $name nf] > 1} {
        dict set port_at F$bit [list m1 $x_bar $y_small]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y_small + 0.415}] [expr {$x + 0.145}] [expr {$y_small + 0.8}]
        dict set port_at F$bit [list m1 $x [expr {$y_small + 0.6}]]
    }
}
# one VSS bus over the small switches, to the VSS strap
rect m2 [expr {[contact_x sw8 [expr {([col_x 1] + [col_x 8]) / 2.0}] 0] - 0.13}] [expr {$y_small + 0.355}] \
    [expr {$x_vss + 0.15}] [expr {$y_small + 0.615}]

# Straps
# Rows of one bit join their S nodes and their gates on metal3 columns; the base rows' gates go
# to VDD at the bottom rail; VSS is a metal2 column at the right edge, down to the VSS rail.
set y_vss -1.7
set y_vdd -7.3
dict for {bit ys} $s_rows {
    set x [dict get $s_column $bit]
    vwire m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.69}] [expr {[tcl::mathfunc::max {*}$ys] - 0.34}] 0.34
}
dict for {bit ys} $f_rows {
    set x [dict get $f_column $bit]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.655}]
    if {$bit eq "B"} { set y1 [expr {$y_vdd - 0.17}] }
    vwire m3 $x $y1 [expr {[tcl::mathfunc::max {*}$ys] - 0.315}] 0.34
    if {$bit ne "B"} { dict set port_at F$bit [list m3 $x [expr {[lindex $ys 0] - 0.485}]] }
}
dict set port_at F4 [list m1 $x_f4 $y_f4]
vwire m2 $x_vss $y_vss [expr {$y_small + 0.615}] 0.3
via1 $x_vss $y_vss

# substrate tap strip along the top edge, so that the reference and the array's top rows keep
# within 15 um of a tap (LU.2); it hangs from the VSS strap
set y_ttap [expr {$y_small + 2.03}]
tap p $y_ttap 0.3 [expr {$x_vss + 0.2}]
vwire m2 $x_vss [expr {$y_small + 0.5}] $y_ttap 0.3
via1 $x_vss $y_ttap
set x_fb [dict get $f_column B]
via1 $x_fb $y_vdd
via2 $x_fb $y_vdd

# Reference
# Thirty devices in one column, XR0 at the bottom; node r(i+1) joins devices i and i+1 on the
# left for even i, on the right for odd i, so VDD (XR0) and VN (XR29) both end on the right.
puts "trng_delay: reference"
set x_ref 5.6
set y_ref -1.21
for {set i 0} {$i < 30} {incr i} {
    place ref $x_ref [expr {$y_ref + $i * $pitch_ref}]
}
for {set i 0} {$i < 29} {incr i} {
    set xj [expr {$i % 2 == 0 ? $x_ref - 5.145 : $x_ref + 5.145}]
    vwire m1 $xj [expr {$y_ref + $i * $pitch_ref}] [expr {$y_ref + ($i + 1) * $pitch_ref}]
}
set y_top [expr {$y_ref + 29 * $pitch_ref}]
rect poly [expr {$x_ref - 5.0}] [expr {$y_ref - 1.0}] [expr {$x_ref + 5.0}] [expr {$y_top + 0.34}]

# tie the poly sheet to VDD
set y_pc [expr {$y_ref - 0.805}]
rect polycont [expr {$x_ref + 2.0}] [expr {$y_pc - 0.085}] [expr {$x_ref + 4.6}] [expr {$y_pc + 0.085}]
rect li [expr {$x_ref + 1.92}] [expr {$y_pc - 0.085}] [expr {$x_ref + 4.68}] [expr {$y_pc + 0.085}]
rect mcon [expr {$x_ref + 2.1}] [expr {$y_pc - 0.085}] [expr {$x_ref + 4.5}] [expr {$y_pc + 0.085}]
rect m1 [expr {$x_ref + 2.05}] [expr {$y_pc - 0.145}] [expr {$x_ref + 5.26}] [expr {$y_pc + 0.145}]
vwire m1 [expr {$x_ref + 5.145}] $y_vdd $y_ref

# carry VN from XR29 to the strap
hwire m1 $y_top [expr {$x_ref + 5.03}] [expr {$x_vn + 0.16}] 0.26
via1 $x_vn $y_top
rect m2 [expr {$x_vn - 0.15}] [expr {[row_y 10] + 0.4}] [expr {$x_vn + 0.15}] [expr {$y_top + 0.16}]

# Mirror, PMOS diode and release path
# NMOS row under the VSS rail, gate contacts down; PMOS row above the VDD rail, gate contacts
# up; between them the VP line (mirror drain, diode, starving gate) and the IN line.
puts "trng_delay: release path"
set y_ntop -2.25
set y_ptop -3.87
set x_m 12.6
set x_pd 14.85
set x_ps 16.3
set x_pi [expr {$x_ps + 1.22}]
place mirror $x_m [expr {$y_ntop - 2.0}]
place nin $x_ps [expr {$y_ntop - 0.21}]
place pdiode $x_pd [expr {$y_ptop - 0.21}]
place ps $x_ps [expr {$y_ptop - 1.0}]
place pin $x_pi [expr {$y_ptop - 0.21}]

# rails and taps
tap p $y_vss 11.7 [expr {$x_vss + 0.2}]
rect m1 [expr {$x_ref + 5.03}] [expr {$y_vdd - 0.24}] [expr {$x_fb + 0.2}] [expr {$y_vdd + 0.24}]
tap n $y_vdd [expr {$x_pd - 0.7}] [expr {$x_pi + 0.3}]
rect nwell [expr {$x_pd - 0.79 - 0.2}] [expr {$y_vdd - 0.45}] [expr {$x_pi + 0.365 + 0.25}] [expr {$y_ptop + 0.55}]

# mirror: source up to VSS, drain to the VP line, gate down to a via and over to the VN strap
vwire m1 [expr {$x_m - 0.645}] $y_vss $y_ntop
hwire m1 [expr {$y_ptop + 0.32}] [expr {$x_m + 0.53}] [expr {$x_ps + 0.145}] 0.275
set y_mg [expr {$y_ntop - 4.0 - 0.275}]
rect m1 [expr {$x_m - 0.48}] [expr {$y_mg - 0.15}] [expr {$x_m + 0.48}] [expr {$y_mg + 0.1}]
via1 $x_m $y_mg
vwire m2 $x_m $y_mg -0.95 0.3
rect m2 [expr {$x_vn - 0.15}] -1.25 [expr {$x_m + 0.15}] -0.95

# PMOS diode: drain up into the VP line, source down to VDD
vwire m1 [expr {$x_pd + 0.645}] [expr {$y_ptop - 0.2}] [expr {$y_ptop + 0.3}]
vwire m1 [expr {$x_pd - 0.645}] $y_vdd $y_ptop

# release path: M between XPS and XPIN, OUT on metal2 from XNIN to XPS, IN from XNIN's gate to XPIN's
rect m1 [expr {$x_ps + 0.22}] [expr {$y_ptop - 0.42}] [expr {$x_pi - 0.22}] $y_ptop
vwire m1 [expr {$x_pi + 0.22}] $y_vdd $y_ptop
vwire m1 [expr {$x_ps + 0.22}] $y_vss $y_ntop
set x_out [expr {$x_ps - 0.22}]
via1 $x_out [expr {$y_ntop - 0.21}]
via1 $x_out [expr {$y_ptop - 0.2}]
vwire m2 $x_out [expr {$y_ptop - 0.2}] [expr {$y_ntop - 0.21}] 0.26
set y_in [expr {$y_ntop - 0.42 - 0.32}]
hwire m1 $y_in [expr {$x_ps - 0.145}] [expr {$x_pi + 0.145}]
vwire m1 $x_pi [expr {$y_ptop + 0.205}] [expr {$y_in + 0.115}] 0.29
dict set port_at IN [list m1 [expr {$x_pi - 0.5}] $y_in]
dict set port_at OUT [list m2 $x_out [expr {($y_ptop + $y_ntop) / 2.0 - 0.2}]]
dict set port_at VDD [list m1 [expr {$x_pd + 2.0}] $y_vdd]
dict set port_at VSS [list m1 [expr {$x_ps + 2.0}] $y_vss]

# Ports, in the schematic's order
puts "trng_delay: labelling ports"
set index 0
foreach port {IN OUT F0 F1 F2 F3 F4 F5 F6 VDD VSS} {
    lassign [dict get $port_at $port] layer x y
    set use signal
    if {$port eq "VDD"} { set use power }
    if {$port eq "VSS"} { set use ground }
    pin $port [incr index] $layer $x $y $use
}

# Check and write
drc_report trng_delay
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "trng_delay: size %.2f x %.2f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
gds write $gdsfile
puts "trng_delay: wrote $gdsfile"
quit -noprompt
