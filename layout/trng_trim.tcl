# trng_trim layout

# set sizes in um
set pitch_track 0.44
set pitch_column 0.64
set track_half 0.15
set drop_half 0.13
set link_half 0.17
set via1_half 0.13
set via2_half 0.14
set spacing_diffusion 0.28

set scriptdir [file dirname [file normalize [info script]]]
set gdsfile [file join [file dirname $scriptdir] build layout trng_trim.gds]
file mkdir [file dirname $gdsfile]

# round to the 5 nm grid
proc grid {x} { return [format %.3f [expr {round($x * 200.0) / 200.0}]] }

# paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# draw unit devices
# Each kind is one cell drawn by the kit's generator, guard ring off (taps are drawn apart).
# NMOS units have their gate contact below the channel, PMOS units above it.
set units {
    nmin  nfet {w 0.42 l 0.15 topc 0 botc 1}
    nlong nfet {w 0.42 l 1 topc 0 botc 1}
    ndiode nfet {w 1.8 l 1 topc 0 botc 1}
    ncap  nfet {w 2 l 2 topc 0 botc 1}
    pmin  pfet {w 0.42 l 0.15 topc 1 botc 0}
}
puts "trng_trim: drawing unit devices"
foreach {kind type params} $units {
    load trng_trim_$kind -silent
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
    set l [dict get $params l]
    set cx [expr {($dx1 + $dx2) * 0.0025}]
    dict set unit $kind width [expr {($dx2 - $dx1) * 0.005}]
    dict set unit $kind low [expr {$dy1 * 0.005}]
    dict set unit $kind high [expr {$dy2 * 0.005}]
    dict set unit $kind gate_up [expr {$type eq "pfet"}]
    dict set unit $kind sd [expr {$l / 2.0 + 0.145}]
    dict set unit $kind center $cx
    dict set unit $kind gate_x [expr {($gx1 + $gx2) * 0.0025}]
    dict set unit $kind gate_y [expr {($gy1 + $gy2) * 0.0025}]
}

# draw substrate and well taps
foreach {kind well contact} {ptap psd psc ntap nsd nsc} {
    load trng_trim_$kind -silent
    rect $well -0.205 -0.265 0.205 0.265
    rect $contact -0.085 -0.085 0.085 0.085
    rect li -0.085 -0.165 0.085 0.165
    rect mcon -0.085 -0.085 0.085 0.085
    rect m1 -0.115 -0.145 0.115 0.145
    dict set unit $kind width 0.41
}

load trng_trim -silent
snap internal

# list rows of one bank
# An entry is {unit drain gate source}, {ptap} or {ntap}; own side A, the other side B. A segment
# starts both rows at the same x. Bit k: its sources, then its switches and enable inverters.
set segments {}
foreach k {3 2 1 0} {
    set nrow [list ptap]
    set prow [list ntap]
    for {set i 0} {$i < (1 << $k)} {incr i} {
        lappend nrow [list nlong ZDA$k NBT VSS]
    }
    for {set i 0} {$i < (1 << $k)} {incr i} {
        lappend prow [list pmin NUA$k UPA${k}_N VDD]
    }
    for {set i 0} {$i < (1 << $k)} {incr i} {
        lappend prow [list pmin XUA VBP NUA$k]
    }
    lappend nrow [list nmin ZDA$k DNA${k}_N VSS] [list nmin ZDA DNA$k ZDA$k]
    lappend nrow [list nmin DNA${k}_N DNA$k VSS] [list nmin UPA${k}_N UPA$k VSS]
    lappend prow [list pmin DNA${k}_N DNA$k VDD] [list pmin UPA${k}_N UPA$k VDD]
    lappend segments $nrow $prow
}

# add latch-side switches
lappend segments [list ptap {nmin ZDA GB VSS} {nmin ZDA EVB VSS} {nmin YDA EVB VSS} \
    {nmin YDA B ZDA} {nmin A EVAL YDA} {nmin GA A VSS} {nmin HA GA VSS} ptap] \
    [list ntap {pmin XUA HA VDD} {pmin A GA XUA} {pmin GA A VDD} {pmin HA GA VDD} ntap]

# add shared devices
# Bank A carries the pull-down bias, bank B the reset inverter.
set shared(A) [list [list {ndiode NBT NBT VSS} {ncap VSS NBT VSS} ptap] [list {pmin NBT VBP VDD} ntap]]
set shared(B) [list [list {nmin EVB EVAL VSS} ptap] [list {pmin EVB EVAL VDD} ntap]]

# name a net on one side
proc side_net {net side} {
    if {$side eq "A" || $net in {VSS VDD VBP NBT EVAL EVB}} { return $net }
    return [string map {A B B A} $net]
}

# set row reaches
# Channels run bottom to top: NG_A N_A NSD_A PSD_A P_A PG_A | PG_B P_B PSD_B NSD_B N_B NG_B.
# An N row reaches 2.2 um from its gate-side diffusion edge (the 2 um capacitor), a P row 0.7.
set row_reach(N) 2.2
set row_reach(P) 0.7
set gate_reach 0.6

# place devices
# A terminal's y is kept from its row's gate-side diffusion edge until the channels' heights
# are known.
puts "trng_trim: placing devices"
set terminals {}
set placed {}
proc place_row {side row entries x} {
    global unit spacing_diffusion terminals placed
    set flip [expr {$side eq "B" ? -1 : 1}]
    foreach entry $entries {
        set kind [lindex $entry 0]
        set width [dict get $unit $kind width]
        set xc [expr {$x + $width / 2.0}]
        if {$kind in {ptap ntap}} {
            set net [expr {$kind eq "ptap" ? "VSS" : "VDD"}]
            lappend terminals [list ${row}SD_$side $net $xc 0.25 $row $side]
            lappend placed [list $kind $xc 0.25 $row $side 0]
        } else {
            lassign [lrange $entry 1 3] drain gate source
            set up [dict get $unit $kind gate_up]
            set edge [expr {$up ? [dict get $unit $kind high] : [dict get $unit $kind low]}]
            set middle [expr {([dict get $unit $kind low] + [dict get $unit $kind high]) / 2.0}]
            set sd [dict get $unit $kind sd]
            set x0 [expr {$xc - [dict get $unit $kind center]}]
            # count offsets away from the gate
            set depth [expr {abs($middle - $edge)}]
            set gate_depth [expr {-abs([dict get $unit $kind gate_y] - $edge)}]
            set gx [expr {$x0 + [dict get $unit $kind gate_x]}]
            lappend terminals [list ${row}G_$side [side_net $gate $side] $gx $gate_depth $row $side]
            lappend terminals [list ${row}SD_$side [side_net $drain $side] [expr {$xc - $sd}] $depth $row $side]
            lappend terminals [list ${row}SD_$side [side_net $source $side] [expr {$xc + $sd}] $depth $row $side]
            lappend placed [list $kind $x0 $edge $row $side $up]
        }
        set x [expr {$x + $width + $spacing_diffusion}]
    }
    return $x
}

# lay out both banks
# Bank B is bank A's mirror about the horizontal axis, so every A device has its B twin at the
# same x. Bit k is 2^k unit devices, never a merged finger.
set x 0.3
foreach {nrow prow} $segments {
    set xn [place_row A N $nrow $x]
    set xp [place_row A P $prow $x]
    place_row B N $nrow $x
    place_row B P $prow $x
    set x [expr {max($xn, $xp) + 0.4}]
}
set xend $x
foreach side {A B} {
    lassign $shared($side) nrow prow
    set xn [place_row $side N $nrow $xend]
    set xp [place_row $side P $prow $xend]
    set x [expr {max($x, $xn, $xp)}]
}
set width [expr {$x + 0.3}]

# collect nets of each channel
set channels {NG_A N_A NSD_A PSD_A P_A PG_A PG_B P_B PSD_B NSD_B N_B NG_B}
set netx {}
foreach t $terminals {
    lassign $t channel net x
    set xs {}
    if {[dict exists $netx $channel $net]} { set xs [dict get $netx $channel $net] }
    dict set netx $channel $net [lappend xs $x]
    dict lappend span $net [lsearch $channels $channel]
}

# choose link columns
# A net in several channels gets one metal3 column over all of them, at the free column
# nearest its terminals' mean.
puts "trng_trim: choosing link columns"
set columns {}
dict for {net indices} $span {
    set low [tcl::mathfunc::min {*}$indices]
    set high [tcl::mathfunc::max {*}$indices]
    if {$low == $high} continue
    set sum 0.0
    set count 0
    foreach t $terminals {
        if {[lindex $t 1] eq $net} { set sum [expr {$sum + [lindex $t 2]}]; incr count }
    }
    set want [expr {round(($sum / $count - 0.5) / $pitch_column)}]
    for {set step 0} {$step < 400} {incr step} {
        set column [expr {$want + (($step % 2) ? ($step + 1) / 2 : -$step / 2)}]
        set cx [expr {0.5 + $column * $pitch_column}]
        if {$cx < 0.4 || $cx > $width - 0.4} continue
        set free 1
        foreach c $columns {
            lassign $c other olow ohigh
            if {$other == $column && $olow <= $high && $low <= $ohigh} { set free 0; break }
        }
        if {$free} break
    }
    lappend columns [list $column $low $high]
    dict set link $net [list $cx $low $high]
}

# pack tracks
# Each net's metal2 track spans its terminals and its column; nets whose spans do not meet share
# a track, packed from the left.
puts "trng_trim: packing tracks"
set tracks_in {}
dict for {channel pairs} $netx {
    set spans {}
    dict for {net xs} $pairs {
        if {[dict exists $link $net]} { lappend xs [lindex [dict get $link $net] 0] }
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    set ends {}
    foreach s [lsort -real -index 1 $spans] {
        lassign $s net x1 x2
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 0.3 > $x1} { incr index }
        if {$index == [llength $ends]} { lappend ends $x2 } else { lset ends $index $x2 }
        dict set track $channel $net [list $index $x1 $x2]
    }
    dict set tracks_in $channel [llength $ends]
}

# stack channels and rows
set y 0.0
foreach channel $channels {
    if {[string match N_? $channel] || [string match P_? $channel]} {
        lassign [split $channel _] kind side
        set up [expr {($kind eq "P") == ($side eq "A")}]
        set reach $row_reach($kind)
        # find gate-side edge of the row
        set anchor($kind$side) [expr {$up ? $y + $reach : $y + $gate_reach}]
        set dir($kind$side) [expr {$up ? -1 : 1}]
        set bottom($kind$side) $y
        set y [expr {$y + $reach + $gate_reach}]
        set top($kind$side) $y
    } else {
        set base($channel) [expr {$y + 0.35}]
        set n [expr {[dict exists $tracks_in $channel] ? [dict get $tracks_in $channel] : 0}]
        set y [expr {$y + 0.4 + $n * $pitch_track}]
    }
}
set height $y
proc track_y {channel net} {
    global track base pitch_track
    return [expr {$base($channel) + [lindex [dict get $track $channel $net] 0] * $pitch_track}]
}

# draw devices
puts "trng_trim: drawing [llength $placed] devices and taps"
foreach p $placed {
    lassign $p kind x0 edge row side up
    set row_key $row$side
    if {$kind in {ptap ntap}} {
        set yc [expr {$anchor($row_key) + $dir($row_key) * $edge}]
        getcell trng_trim_$kind child 0 0 parent [grid $x0]um [grid $yc]um
        continue
    }
    # flip when the unit's gate side is not the row's
    set want_up [expr {$dir($row_key) < 0}]
    if {$want_up == $up} {
        set y0 [expr {$anchor($row_key) - $edge}]
        getcell trng_trim_$kind child 0 0 parent [grid $x0]um [grid $y0]um
    } else {
        set y0 [expr {$anchor($row_key) + $edge}]
        getcell trng_trim_$kind v child 0 0 parent [grid $x0]um [grid $y0]um
    }
}

# cover both PMOS rows with nwell
rect nwell 0 [expr {$bottom(PA) - 0.2}] $width [expr {$top(PB) + 0.2}]

# drop terminals to their tracks
puts "trng_trim: wiring [llength $terminals] terminals"
foreach t $terminals {
    lassign $t channel net x depth row side
    set row_key $row$side
    set yt [expr {$anchor($row_key) + $dir($row_key) * $depth}]
    set yk [track_y $channel $net]
    set y1 [expr {min($yt, $yk - $via1_half - 0.05)}]
    set y2 [expr {max($yt, $yk + $via1_half + 0.05)}]
    rect m1 [expr {$x - $drop_half}] $y1 [expr {$x + $drop_half}] $y2
    rect via1 [expr {$x - $via1_half}] [expr {$yk - $via1_half}] [expr {$x + $via1_half}] [expr {$yk + $via1_half}]
}

# paint tracks
dict for {channel nets} $track {
    dict for {net t} $nets {
        lassign $t index x1 x2
        set yk [track_y $channel $net]
        rect m2 $x1 [expr {$yk - $track_half}] $x2 [expr {$yk + $track_half}]
    }
}

# paint link columns
dict for {net l} $link {
    lassign $l cx low high
    set ys {}
    foreach channel $channels {
        if {[dict exists $track $channel $net]} {
            set yk [track_y $channel $net]
            lappend ys $yk
            rect via2 [expr {$cx - $via2_half}] [expr {$yk - $via2_half}] [expr {$cx + $via2_half}] [expr {$yk + $via2_half}]
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $via2_half - 0.05}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $via2_half + 0.05}]
    rect m3 [expr {$cx - $link_half}] $y1 [expr {$cx + $link_half}] $y2
}

# label ports in the schematic's order
set ports {A B EVAL VBP UPA0 UPA1 UPA2 UPA3 DNA0 DNA1 DNA2 DNA3 UPB0 UPB1 UPB2 UPB3
    DNB0 DNB1 DNB2 DNB3 VDD VSS}
set index 0
foreach port $ports {
    if {[dict exists $link $port]} {
        lassign [dict get $link $port] cx low high
        set channel [lindex $channels $low]
        set layer m3
    } else {
        foreach channel $channels {
            if {[dict exists $track $channel $port]} break
        }
        lassign [dict get $track $channel $port] t x1 x2
        set cx [expr {($x1 + $x2) / 2.0}]
        set layer m2
    }
    set yk [track_y $channel $port]
    box values [grid [expr {$cx - 0.1}]]um [grid [expr {$yk - 0.1}]]um [grid [expr {$cx + 0.1}]]um [grid [expr {$yk + 0.1}]]um
    label $port c $layer
    port make [incr index]
}

# write GDS
puts [format "trng_trim: %.2f x %.2f um" $width $height]
select top cell
gds write $gdsfile
puts "trng_trim: wrote $gdsfile"
quit -noprompt
