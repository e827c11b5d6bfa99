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

# paint helpers
source [file join $scriptdir paint.tcl]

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

# list groups of one bank
# A group is {name nrow prow}; an entry is {unit drain gate source}, {ptap}, {ntap} or {gap W}
# (W um left free), own side A, the other side B. A group starts both rows at the same x.
# Bit k: its sources, then its switches and enable inverters.
set groups {}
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
    lappend groups bit$k $nrow $prow
}

# add latch-side switches
# The nets that cross the axis (A, B, GA, GB) have their columns in a spine between the two
# halves of the latch side, with nothing else in it but the column of HA and HB. The shared
# devices stand before the latch side, so that no track but the latch's and the rails' runs
# through the spine.
lappend groups shared {} {}
lappend groups latch {ptap {nmin ZDA GB VSS} {nmin ZDA EVB VSS} {nmin YDA EVB VSS} {nmin YDA B ZDA}
    {nmin A EVAL YDA}} {{gap 2.75} ntap {pmin XUA HA VDD} {pmin A GA XUA}}
lappend groups spine {{gap 5.6}} {{gap 5.6}}
lappend groups hold {{nmin GA A VSS} {nmin HA GA VSS} ptap} {{pmin GA A VDD} {pmin HA GA VDD} ntap}

# add shared devices
# Bank A carries the pull-down bias, bank B the reset inverter.
set shared(A) [list [list {ndiode NBT NBT VSS} {ncap VSS NBT VSS} ptap] [list {pmin NBT VBP VDD} ntap]]
set shared(B) [list [list {nmin EVB EVAL VSS} ptap] [list {pmin EVB EVAL VDD} ntap]]

# name a net on one side
proc side_net {net side} {
    if {$side eq "A" || $net in {VSS VDD VBP NBT EVAL EVB}} { return $net }
    return [string map {A B B A} $net]
}

# set link columns
# A column's x is given from its group's right edge, k standing for the bit. A net that stays in
# its half has its B twin in the same column; a net that crosses the axis has its own. The spine
# reads the same turned half a turn (A for B, GA for GB, HA in the middle for HB), and a track of
# A or B reaches both their columns (GA and GB likewise), so twins have the same length.
set columns {
    bit    {DNAk_N -2.83 DNAk -2.13 UPAk_N -1.33 UPAk -0.63}
    spine  {GA -5.2 A -3.8 HA -2.8 B -1.8 GB -0.4}
    shared {VDD -4.5 VSS -3.8 VBP -3.1 NBT -2.4 EVAL -1.7 EVB -1.0}
}
set partner [dict create A B B A GA GB GB GA]

# set track table
# Metal2 tracks of each channel kind, side A's names, counted up from the channel's bottom in bank A
# and down from its top in bank B; the nets of one entry share the track. In the spine A and B have
# no switching neighbour, and the shared devices' own tracks lie beside a rail.
set tracks {
    NG  {{GB DNAk_N} {EVB UPAk} {GA} {EVAL DNAk} {B} {NBT} {A}}
    NSD {{A DNAk_N NBT EVB} {VSS} {GA UPAk_N} {ZDA} {HA ZDAk YDA}}
    PSD {{HA NUAk} {XUA} {GA UPAk_N} {VDD} {A DNAk_N NBT EVB}}
    PG  {{A UPAk} {VBP} {GA DNAk} {HA UPAk_N EVAL}}
}
dict for {kind entries} $tracks {
    set index 0
    foreach entry $entries {
        foreach name $entry {
            foreach k {0 1 2 3} {
                foreach side {A B} {
                    dict set track_index ${kind}_$side [side_net [string map [list k $k] $name] $side] $index
                }
            }
        }
        incr index
    }
    set tracks_in($kind) $index
}

# set row reaches
# Channels run bottom to top: NG_A N_A NSD_A PSD_A P_A PG_A | PG_B P_B PSD_B NSD_B N_B NG_B, bank B
# the mirror of bank A about the axis between them.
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
    foreach entry $entries {
        set kind [lindex $entry 0]
        if {$kind eq "gap"} {
            set x [expr {$x + [lindex $entry 1] + $spacing_diffusion}]
            continue
        }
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
# Every A device has its B twin at the same x. Bit k is 2^k unit devices, never a merged finger.
set x 0.3
foreach {name nrow prow} $groups {
    set start $x
    foreach side {A B} {
        if {$name eq "shared"} { lassign $shared($side) nrow prow }
        set x [expr {max($x, [place_row $side N $nrow $start], [place_row $side P $prow $start])}]
    }
    set right($name) [expr {$x - $spacing_diffusion}]
    set x [expr {$x + 0.4}]
}
set width [expr {$x - 0.4 - $spacing_diffusion + 0.3}]

# collect nets of each channel
set channels {NG_A N_A NSD_A PSD_A P_A PG_A PG_B P_B PSD_B NSD_B N_B NG_B}
set netx {}
foreach t $terminals {
    lassign $t channel net x
    set xs {}
    if {[dict exists $netx $channel $net]} { set xs [dict get $netx $channel $net] }
    dict set netx $channel $net [lappend xs $x]
}

# place link columns
dict for {channel pairs} $netx {
    foreach net [dict keys $pairs] { dict lappend span $net [lsearch $channels $channel] }
}
set colx {}
foreach {name entries} $columns {
    foreach {group bit} [expr {$name eq "bit" ? {bit3 3 bit2 2 bit1 1 bit0 0} : [list $name {}]}] {
        foreach {net dx} $entries {
            set net [string map [list k $bit] $net]
            dict set colx $net [expr {$right($group) + $dx}]
            # a net of bank A alone lends its column to its B twin
            if {[tcl::mathfunc::max {*}[dict get $span $net]] < 6} {
                dict set colx [side_net $net B] [dict get $colx $net]
            }
        }
    }
}

# span tracks
# Each net's metal2 track spans its terminals and its columns.
dict for {channel pairs} $netx {
    dict for {net xs} $pairs {
        if {![dict exists $track_index $channel $net]} { error "trng_trim: $net has no track in $channel" }
        if {[dict exists $colx $net]} { lappend xs [dict get $colx $net] }
        if {[dict exists $partner $net]} { lappend xs [dict get $colx [dict get $partner $net]] }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        dict set track $channel $net [list [dict get $track_index $channel $net] $x1 $x2]
    }
}

# check tracks and columns
# Nets on one track keep 0.3 um apart; every net in two channels has a column.
dict for {channel nets} $track {
    dict for {net t} $nets {
        lassign $t index x1 x2
        dict for {other o} $nets {
            lassign $o oindex ox1 ox2
            if {$other ne $net && $oindex == $index && $ox1 < $x2 + 0.3 && $x1 < $ox2 + 0.3} {
                error "trng_trim: $net and $other meet on track $index of $channel"
            }
        }
    }
}
dict for {net indices} $span {
    if {[llength [lsort -unique $indices]] > 1 && ![dict exists $colx $net]} {
        error "trng_trim: $net has no column"
    }
}

# stack channels and rows
# Bank A is stacked from y = 0 up to the axis; bank B is its mirror.
set y 0.0
foreach channel [lrange $channels 0 5] {
    lassign [split $channel _] kind
    if {$kind in {N P}} {
        set up [expr {$kind eq "P"}]
        set reach $row_reach($kind)
        # find gate-side edge of the row
        set anchor(${kind}A) [expr {$up ? $y + $reach : $y + $gate_reach}]
        set dir(${kind}A) [expr {$up ? -1 : 1}]
        set bottom(${kind}A) $y
        set y [expr {$y + $reach + $gate_reach}]
    } else {
        set base($kind) [expr {$y + 0.35}]
        set y [expr {$y + 0.4 + $tracks_in($kind) * $pitch_track}]
    }
}
set axis $y
set height [expr {2 * $axis}]
foreach kind {N P} {
    set anchor(${kind}B) [expr {2 * $axis - $anchor(${kind}A)}]
    set dir(${kind}B) [expr {-$dir(${kind}A)}]
}
proc track_y {channel net} {
    global track base pitch_track axis
    lassign [split $channel _] kind side
    set y [expr {$base($kind) + [lindex [dict get $track $channel $net] 0] * $pitch_track}]
    return [expr {$side eq "A" ? $y : 2 * $axis - $y}]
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
rect nwell 0 [expr {$bottom(PA) - 0.2}] $width [expr {$height - $bottom(PA) + 0.2}]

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
# Columns whose spans overlap must keep the metal3 pitch.
set drawn {}
dict for {net cx} $colx {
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
    foreach {other o} $drawn {
        lassign $o ox oy1 oy2
        if {abs($ox - $cx) < $pitch_column && $oy1 < $y2 + 0.3 && $y1 < $oy2 + 0.3} {
            error "trng_trim: columns of $net and $other too close"
        }
    }
    lappend drawn $net [list $cx $y1 $y2]
    dict set link $net [list $cx [lindex $ys 0]]
    rect m3 [expr {$cx - $link_half}] $y1 [expr {$cx + $link_half}] $y2
}

# label ports in the schematic's order
set ports {A B EVAL VBP UPA0 UPA1 UPA2 UPA3 DNA0 DNA1 DNA2 DNA3 UPB0 UPB1 UPB2 UPB3
    DNB0 DNB1 DNB2 DNB3 VDD VSS}
set index 0
foreach port $ports {
    if {[dict exists $link $port]} {
        lassign [dict get $link $port] cx yk
        set layer m3
    } else {
        foreach channel $channels {
            if {[dict exists $track $channel $port]} break
        }
        lassign [dict get $track $channel $port] t x1 x2
        set cx [expr {($x1 + $x2) / 2.0}]
        set yk [track_y $channel $port]
        set layer m2
    }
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
