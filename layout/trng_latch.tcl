# trng_latch layout

# Draws the latch from the kit's device generators, wires it with plain paint and writes
# build/layout/trng_latch.gds. All figures are in um; y = 0 is the centre of the VSS rail.
set out build/layout
file mkdir $out
puts "trng_latch: drawing devices"

# Helpers
source [file join [file dirname [file normalize [info script]]] paint.tcl]
set wire_vertical 0.17
set wire_horizontal 0.26

# drop a via1, metal1 enclosure stretched vertically (v) or horizontally (h)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {set ex 0.13; set ey 0.16} else {set ex 0.16; set ey 0.13}
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# drop a via2 with its metal2 enclosure stretched along a horizontal track
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# label a port on metal in the top cell
proc pin {name index layer x0 y0 x1 y1 {use signal}} {
    rect $layer $x0 $y0 $x1 $y1
    label $name center $layer
    port make $index
    port use $use
}

# Device cells

# generate one device cell and record its diffusion centre
proc device {name kind params} {
    global centre
    load $name
    box values 0 0 0 0
    set all [dict merge [sky130::${kind}_defaults] {guard 0} $params]
    sky130::${kind}_draw $all
    box values -100000 -100000 100000 100000
    select clear
    if {[string match *nfet* $kind]} {select area ndiff} else {select area pdiff}
    set bb [select bbox]
    select clear
    set cx [expr {([magic::i2u [lindex $bb 0]] + [magic::i2u [lindex $bb 2]]) / 2.0}]
    set cy [expr {([magic::i2u [lindex $bb 1]] + [magic::i2u [lindex $bb 3]]) / 2.0}]
    dict set centre $name [list $cx $cy]
    puts "  $name: $params"
}

# place a device cell with its diffusion centred at (x, y)
proc place {name x y} {
    global centre
    lassign [dict get $centre $name] cx cy
    box position ${x}um ${y}um
    getcell $name child ${cx}um ${cy}um parent ${x}um ${y}um
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# Cross-coupled pairs: ABBA as two strips of two fingers (A B, then B A), so that every drain
# is an outer terminal and A and B see the same junction; gate contacts face the channel.
# A narrow gate contact (viagate 50) leaves room for the drains to pass between the gates.
device trng_latch_nmos_pair $nfet {w 0.84 l 0.5 nf 2 topc 1 botc 0 viagate 50}
device trng_latch_pmos_pair $pfet {w 0.42 l 0.5 nf 2 topc 0 botc 1 viagate 50}
device trng_latch_nmos_dummy $nfet {w 0.84 l 0.5 nf 1 topc 0 botc 1}
device trng_latch_pmos_dummy $pfet {w 0.42 l 0.5 nf 1 topc 1 botc 0}

# Switches and bias devices
device trng_latch_precharge $pfet {w 0.42 l 0.15 nf 1 topc 1 botc 0}
device trng_latch_switch $nfet {w 0.42 l 0.15 nf 1 topc 1 botc 0}
device trng_latch_limiter $nfet {w 0.84 l 0.5 nf 6 topc 1 botc 0 viagate 50}
device trng_latch_mirror $nfet {w 0.42 l 1.25 nf 2 topc 1 botc 0 viagate 50}
device trng_latch_nb_cap $nfet {w 2.0 l 2.5 nf 1 topc 1 botc 0 viagate 50}
device trng_latch_vbp_diode $pfet {w 1.26 l 0.15 nf 1 topc 0 botc 1}
device trng_latch_vbp_cap $pfet {w 1.0 l 1.25 nf 2 topc 0 botc 1 viagate 50}

# The two 20 um bias PMOS as one stack of two rows sharing a middle gate contact.
device trng_latch_bias_stack $pfet {w 0.42 l 20 nf 1 m 2 poverlap 1 viagate 50}

# Floorplan levels

# set the rails and channels
set y_vss 0.0
set y_pn 2.775
set y_t [expr {$y_pn - 0.695}]
set y_a [expr {$y_pn + 0.415}]
set y_b [expr {$y_pn + 0.915}]
set y_pp [expr {$y_pn + 1.33}]
set y_pbot [expr {$y_pp + 0.32}]
set y_vddt [expr {$y_pp + 2.1}]
set y_long -1.8
set y_vddb [expr {$y_long - 1.65}]
set x_left 0.2
set x_right 23.7
set x_strap 23.4

# set the pair columns, mirrored about p
set p 18.51
foreach {name k} {t0 -1.875 g1 -1.48 t1 -1.085 g2 -0.69 t2 -0.295 t3 0.295 g3 0.69 t4 1.085 g4 1.48 t5 1.875} {
    set $name [expr {$p + $k}]
}
set x_pa [expr {$p - 4.065}]
set x_pb [expr {$p + 4.065}]
set x_da [expr {$x_pa - 0.22}]
set x_db [expr {$x_pb + 0.22}]

# Placement
puts "trng_latch: placing"
load trng_latch
select top cell

# place the NMOS row, gate contacts at y_pn
place trng_latch_nb_cap 2.04 [expr {$y_pn - 0.275 - 1.0}]
place trng_latch_mirror 5.665 [expr {$y_pn - 0.275 - 0.21}]
place trng_latch_limiter 10.265 $y_t
place trng_latch_switch 13.545 [expr {$y_pn - 0.275 - 0.21}]
place trng_latch_nmos_dummy [expr {$p - 2.86}] $y_t
place trng_latch_nmos_pair [expr {$p - 1.085}] $y_t
place trng_latch_nmos_pair [expr {$p + 1.085}] $y_t
place trng_latch_nmos_dummy [expr {$p + 2.86}] $y_t

# place the PMOS row, diffusion bottoms at y_pbot
place trng_latch_vbp_cap 2.185 [expr {$y_pbot + 0.5}]
place trng_latch_vbp_diode 4.635 [expr {$y_pbot + 0.63}]
place trng_latch_vbp_diode 5.765 [expr {$y_pbot + 0.63}]
place trng_latch_precharge $x_pa [expr {$y_pbot + 0.21}]
place trng_latch_pmos_dummy [expr {$p - 2.86}] [expr {$y_pbot + 0.21}]
place trng_latch_pmos_pair [expr {$p - 1.085}] [expr {$y_pbot + 0.21}]
place trng_latch_pmos_pair [expr {$p + 1.085}] [expr {$y_pbot + 0.21}]
place trng_latch_pmos_dummy [expr {$p + 2.86}] [expr {$y_pbot + 0.21}]
place trng_latch_precharge $x_pb [expr {$y_pbot + 0.21}]

# place the bias stack under the VSS rail
place trng_latch_bias_stack 10.79 $y_long

# Wells and taps
puts "trng_latch: wells and taps"

# cover the PMOS row and the bias stack
rect nwell 0.0 [expr {$y_pp - 0.2}] 23.9 [expr {$y_vddt + 0.45}]
rect nwell 0.0 [expr {$y_vddb - 0.45}] 23.9 [expr {$y_long + 1.24}]

# draw the three tap rails
tap p $y_vss $x_left $x_right
tap n $y_vddt $x_left $x_right
tap n $y_vddb $x_left $x_right

# Cross-coupled core
puts "trng_latch: wiring the core"

# join NMOS and PMOS gates column by column
foreach g [list $g1 $g2 $g3 $g4] {
    vwire metal1 $g $y_pn $y_pp
}

# run the drains from NMOS to PMOS
foreach t [list $t0 $t2 $t3 $t5] {
    vwire metal1 $t [expr {$y_pn - 0.275}] $y_pbot
}

# tie A: outer drains and inner gates
# A and B swap tracks at the centre, so each node has the lower track on one side and the upper
# track on the other. On fixed tracks A had 0.15 fF more to T than B.
set x_cl [expr {$p - 0.49}]
set x_cr [expr {$p + 0.49}]
hwire metal2 $y_a $x_da $x_cl
foreach x [list $t0 $g2] {via1 $x $y_a}
hwire metal2 $y_b $x_cr $t5
foreach x [list $g3 $t5] {via1 $x $y_b}

# tie B: inner drains and outer gates
hwire metal2 $y_b $g1 $p
foreach x [list $g1 $t2] {via1 $x $y_b}
vwire metal2 $p $y_a $y_b 0.33
hwire metal2 $y_a $p $x_db
foreach x [list $t3 $g4] {via1 $x $y_a}

# cross A over B in metal3
set h 0.165
via2 $x_cl $y_a
via2 $x_cr $y_b
hwire metal3 $y_a [expr {$x_cl - $h}] [expr {$p + $h}] 0.33
vwire metal3 $p [expr {$y_a - $h}] [expr {$y_b + $h}] 0.33
hwire metal3 $y_b [expr {$p - $h}] [expr {$x_cr + $h}] 0.33

# balance B with a metal3 strap
# A's crossing and its outer drains, which face the dummies, give A about 0.46 fF more than B.
# The strap's top leg is sized from the extraction to bring B within 0.01 fF of A.
set x_bd [expr {$p + 1.2}]
set x_bt [expr {$x_bd + 0.49}]
via2 $x_bd $y_a
hwire metal3 $y_a [expr {$x_bd - $h}] [expr {$x_bt + $h}] 0.33
vwire metal3 $x_bt [expr {$y_a - $h}] [expr {$y_b + $h}] 0.33
hwire metal3 $y_b [expr {$x_bt - $h}] [expr {$x_bt + 3.2 + $h}] 0.33

# tie the PMOS sources to VDD
foreach x [list $t1 $t4] {vwire metal1 $x [expr {$y_pbot + 0.42}] $y_vddt 0.23}

# tie the NMOS sources to the tail bar
# The bar runs under the pair, not over it: over it, it coupled more to the outer drains (A).
set y_tb 1.3
hwire metal2 $y_tb 13.765 [expr {$p + 3.4}]
foreach {x top} [list $t1 [expr {$y_t - 0.21}] $t4 [expr {$y_t - 0.21}] 13.765 [expr {$y_t + 0.21}]] {
    vwire metal1 $x $y_tb $top 0.23
    via1 $x $y_tb
}

# short the dummies to their rails
foreach x [list [expr {$p - 2.86}] [expr {$p + 2.86}]] {
    rect metal1 [expr {$x - 0.51}] $y_vss [expr {$x + 0.51}] [expr {$y_t - 0.42}]
    rect metal1 [expr {$x - 0.51}] [expr {$y_pbot + 0.42}] [expr {$x + 0.51}] $y_vddt
}

# Precharge switches
puts "trng_latch: wiring precharge, tail and bias"

# bring the drains to A and B, mirrored
vwire metal1 $x_da $y_a $y_pbot
via1 $x_da $y_a
vwire metal1 $x_db $y_a $y_pbot
via1 $x_db $y_a

# bring the sources down as VPA and VPB stubs
vwire metal1 [expr {$x_pa + 0.22}] [expr {$y_pn + 0.3}] $y_pbot
vwire metal1 [expr {$x_pb - 0.22}] [expr {$y_pn + 0.3}] $y_pbot

# Tail: switch and limiter

# join the limiter drains to the switch
hwire metal2 $y_t 8.685 13.325
foreach x {8.685 10.265 11.845 13.325} {via1 $x $y_t}

# tie the limiter sources to VSS
foreach x {7.895 9.475 11.055 12.635} {vwire metal1 $x $y_vss [expr {$y_t - 0.42}] 0.23}

# Bias branch

# run NB along the NMOS gate contacts
hwire metal1 $y_pn 0.5 12.385 0.23
vwire metal1 7.205 [expr {$y_pn - 0.275}] $y_pn 0.23

# tie the mirror and cap sources to VSS
vwire metal1 5.665 $y_vss [expr {$y_pn - 0.275 - 0.42}] 0.23
foreach x {0.645 3.435} {vwire metal1 $x $y_vss [expr {$y_pn - 0.275 - 2.0}] 0.23}

# run VBP along the PMOS gate contacts
hwire metal1 $y_pp 1.0 5.91 0.23
foreach x {4.415 5.545} {vwire metal1 $x $y_pp $y_pbot 0.23}

# bring the mirror output up to VBP
via1 4.125 [expr {$y_pn - 0.485}]
vwire metal2 4.125 [expr {$y_pn - 0.485}] $y_pp 0.26
via1 4.125 $y_pp
rect metal1 4.0 [expr {$y_pp - 0.115}] 4.53 $y_pbot

# tie the VBP diode and cap sources to VDD
foreach x {0.645 2.185 3.725} {vwire metal1 $x [expr {$y_pbot + 1.0}] $y_vddt 0.23}
foreach x {4.855 5.985} {vwire metal1 $x [expr {$y_pbot + 1.26}] $y_vddt 0.23}

# tie the stack's gates to VSS
rect metal1 6.0 [expr {$y_long + 0.945}] 15.5 $y_vss

# join the stack's rows at BP1
vwire metal1 20.935 [expr {$y_long - 0.74}] [expr {$y_long + 0.74}] 0.23

# tie the stack's source to the lower VDD rail
vwire metal1 0.645 $y_vddb [expr {$y_long - 0.32}] 0.23

# bring the stack's drain up to NB
via1 0.645 [expr {$y_long + 0.53}]
vwire metal2 0.645 [expr {$y_long + 0.53}] $y_pn 0.26
via1 0.645 $y_pn h

# join the two VDD rails at the right edge
via1 $x_strap $y_vddb
vwire metal2 $x_strap $y_vddb $y_vddt 0.26
via1 $x_strap $y_vddt

# Ports, in the schematic's order
puts "trng_latch: labelling ports"
set y_g [expr {$y_pbot + 0.74}]
pin PRA_N 1 metal1 [expr {$x_pa - 0.275}] [expr {$y_g - 0.115}] [expr {$x_pa + 0.275}] [expr {$y_g + 0.115}]
pin PRB_N 2 metal1 [expr {$x_pb - 0.275}] [expr {$y_g - 0.115}] [expr {$x_pb + 0.275}] [expr {$y_g + 0.115}]
pin EVAL 3 metal1 13.3 [expr {$y_pn - 0.115}] 13.9 [expr {$y_pn + 0.115}]
pin VPA 4 metal1 [expr {$x_pa + 0.15}] [expr {$y_pn + 0.3}] [expr {$x_pa + 0.29}] [expr {$y_pn + 0.5}]
pin VPB 5 metal1 [expr {$x_pb - 0.29}] [expr {$y_pn + 0.3}] [expr {$x_pb - 0.15}] [expr {$y_pn + 0.5}]
pin A 6 metal2 [expr {$p - 4.0}] [expr {$y_a - 0.13}] [expr {$p - 3.5}] [expr {$y_a + 0.13}]
pin B 7 metal2 [expr {$p + 3.5}] [expr {$y_a - 0.13}] [expr {$p + 4.0}] [expr {$y_a + 0.13}]
pin T 8 metal2 [expr {$p - 4.5}] [expr {$y_tb - 0.13}] [expr {$p - 4.0}] [expr {$y_tb + 0.13}]
pin VBP 9 metal1 1.0 [expr {$y_pp - 0.115}] 1.5 [expr {$y_pp + 0.115}]
pin VDD 10 metal1 $x_left [expr {$y_vddt - 0.24}] 1.0 [expr {$y_vddt + 0.24}] power
pin VSS 11 metal1 $x_left [expr {$y_vss - 0.24}] 1.0 [expr {$y_vss + 0.24}] ground

# Check and write
drc_report trng_latch
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "trng_latch: size %.2f x %.2f um" [expr {[magic::i2u $x1] - [magic::i2u $x0]}] [expr {[magic::i2u $y1] - [magic::i2u $y0]}]]
gds write $out/trng_latch.gds
puts "trng_latch: wrote $out/trng_latch.gds"
quit -noprompt
