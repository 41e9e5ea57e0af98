# kw_core layout: two device rows either side of a routing channel
#
# Devices come from the kit's generators. Every terminal is brought out on a
# Metal2 strap to a Metal3 riser beside its device, and each riser ends on its
# net's Metal4 track in the channel. Row A lies under the channel, row B over it.

set out_dir [file normalize [expr {[info exists env(KW_CORE_OUT)] ? $env(KW_CORE_OUT) : "build/layout"}]]
file mkdir $out_dir
cd $out_dir
snap internal

# Channel tracks, top (next to row B) to bottom (next to row A): nets of row B
# alone, nets of both rows, nets of row A alone. Risers of the two rows then
# overlap in height only on the shared tracks. VSS has a track for each row,
# joined at the left end of the channel. The detector's RF nets come first,
# ordered so that the A and B sides see alike loads and DA and DB stay apart.
# The tuned devices' sources and DMR follow; DMR joins them although MXR and A2
# reach it from row A.
# DAK, DBK and DMRK carry no current: they take OUTA's, OUTB's and A2's reading
# of the drains from the middle of the array (Kelvin taps). DAK and DBK lie
# apart, and DMR's tap stands between theirs, as DA and DB move in opposite phase.
set tracks {
    GLA DA GA GLB RF DB GB DAK SA SR SB DMR DMRK DBK SPB VSS SPA OUTA OUTB R1N
    VG TAIL R1P PB NB a1_X a1_CZ a2_X a2_CZ
    VSS_A a1_S3 a1_S4 a2_S3 a2_S4 V a2_CSRC a2_D1 VGO a1_CSRC a1_D1 PGO VREF X0 SX0 XR SXR
    ENB EN NBB IBLNA IBBB PG VDD
}
set split_nets {VSS}
set track_pitch 0.7
set track_width 0.3
# Supplies and the tuned devices' sources get wide tracks. Each femtofarad on
# the detector's RF nets costs detector output, so their tracks are narrow with
# 1 um gaps. Wider gaps gave no less capacitance, as the longer risers and the
# substrate took back what the neighbours lost.
set wide_tracks {VDD 1.0 VSS 1.0 VSS_A 1.0 SA 1.5 SB 1.5 SR 1.5 DMR 1.5}
set wide_gaps {GA 1.0 RF 1.0 GLA 1.0 DA 1.0 GLB 1.0 GB 1.0 DB 1.0 DAK 1.0 DBK 1.0}
set kelvin {DA DAK DMR DMRK DB DBK}
# DA and DB run on Metal5 over empty Metal4 slots, away from GLA and GLB and
# further from the substrate; Metal5 in the channel is theirs alone.
set m5_tracks {DA DB}

# spaces between devices and between the rows and the channel. The pair and
# the array units stand closer, with only the next device's body and drain
# risers in the gap, which shortens the detector's RF wiring.
set gap_device 3.2
set gap_tight 1.8
set channel_margin 1.5

# ---------------------------------------------------------------- drawing

proc um {v} { return [format "%.3fum" $v] }

# With dry set, nothing is drawn and only the risers are recorded (row B's trial places)
set dry 0

proc rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry} { return }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via cuts as Magic contact areas. The metal below is drawn long in x and the
# metal above long in y (or both square), so that pads meet Mx.d's 0.144 um2
# without closing the 0.3 um gaps between risers. A via on a strap end leaves
# the area to the strap.
proc via {level x y {shape hv}} {
    set h 0.1
    set layers [list m1 m2 m3 m4 m5]
    set below [lindex $layers [expr {$level - 1}]]
    set above [lindex $layers $level]
    switch $shape {
        hv { lassign {0.25 0.15 0.15 0.25} bx by ax ay }
        vh { lassign {0.15 0.25 0.25 0.15} bx by ax ay }
        square { lassign {0.25 0.25 0.25 0.25} bx by ax ay }
        strap { lassign {0.15 0.15 0.15 0.25} bx by ax ay }
    }
    rect $below [expr {$x - $bx}] [expr {$y - $by}] [expr {$x + $bx}] [expr {$y + $by}]
    rect $above [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hstrap {layer x1 x2 y {w 0.3}} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer [expr {$x1 - $w / 2}] [expr {$y - $w / 2}] [expr {$x2 + $w / 2}] [expr {$y + $w / 2}]
}

proc vstrap {layer x y1 y2 {w 0.3}} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - $w / 2}] [expr {$y1 - $w / 2}] [expr {$x + $w / 2}] [expr {$y2 + $w / 2}]
}

# ---------------------------------------------------------------- kit cells

set cells [dict create]

# Generate a kit device into its own cell and read back its ports and outline
proc kitcell {type params} {
    global cells
    set name ${type}_[string map {. p " " _} [join $params _]]
    if {[dict exists $cells $name]} { return $name }
    load $name -silent
    box values 0 0 0 0
    set p [dict merge [sg13g2::${type}_defaults] $params]
    # the MIM generator caps w and l at 30 um, so its check is skipped for caps
    if {$type ne "cap_cmim"} { set p [sg13g2::${type}_check $p] }
    sg13g2::${type}_draw $p
    property library sg13g2
    property gencell $type
    property parameters $p
    save $name
    set scale 0.01
    set labels [dict create]
    set f [open $name.mag]
    while {[gets $f line] >= 0} {
        switch [lindex $line 0] {
            magscale { set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}] }
            rlabel {
                dict set labels [lindex $line 7] [list [expr {[lindex $line 2] * $scale}] [expr {[lindex $line 3] * $scale}]]
            }
            string {
                if {[lindex $line 1] eq "FIXED_BBOX"} {
                    set bbox [lmap v [lrange $line 2 5] { expr {$v * $scale} }]
                }
            }
        }
    }
    close $f
    dict set cells $name [dict create labels $labels bbox $bbox]
    load kw_core
    return $name
}

proc cellbbox {name} { global cells; return [dict get $cells $name bbox] }
proc celllabel {name label} { global cells; return [dict get $cells $name labels $label] }
proc celllabels {name} { global cells; return [dict get $cells $name labels] }

proc place {name inst x y} {
    global dry
    if {$dry} { return }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0 parent [um $x] [um $y]
    identify $inst
}

# ---------------------------------------------------------------- risers

set risers [dict create]
set row_y [dict create]
set paths [dict create]

# A riser climbs from a strap end (Metal2 via2, or a Metal3 pad) to its net's track
proc riser {net x y {from m2} {tag ""}} {
    global risers tracks split_nets
    if {$y < 0 && [lsearch -exact $split_nets $net] >= 0} { set net ${net}_A }
    if {[lsearch -exact $tracks $net] < 0} { error "net $net has no track" }
    dict lappend risers $net [list $x $y $from $tag]
}

# Track centres from the top of the channel down; wide tracks take more room
proc track_plan {} {
    global tracks track_pitch track_width wide_tracks wide_gaps track_at track_w channel_height
    set y -1.0
    set gap [expr {$track_pitch - $track_width}]
    foreach net $tracks {
        set w [expr {[dict exists $wide_tracks $net] ? [dict get $wide_tracks $net] : $track_width}]
        if {[dict exists $wide_gaps $net]} { set gap [expr {max($gap, [dict get $wide_gaps $net])}] }
        set y [expr {$y - $gap - $w / 2}]
        dict set track_at $net $y
        dict set track_w $net $w
        set y [expr {$y - $w / 2}]
        set gap [expr {[dict exists $wide_gaps $net] ? [dict get $wide_gaps $net] : $track_pitch - $track_width}]
    }
    set channel_height [expr {-$y + 0.6}]
}

proc track_y {net} { global track_at channel_top; return [expr {$channel_top + [dict get $track_at $net]}] }

# ---------------------------------------------------------------- MOS

# A MOS device with its straps. w is the finger width, as the generator takes it.
# nets: drain gate source body. Returns the x where the next device may start,
# gap (gap_device unless given) past the gate riser.
proc mos {inst type w l nf nets row x {gap ""}} {
    global gap_device row_y
    if {$gap eq ""} { set gap $gap_device }
    set face [expr {$row eq "A" ? 1 : -1}]
    # Gate contacts on both ends, as one row brings the ring too close for pSD.i
    # and pSD.j. Fingers under 1.6 um leave no room for a Metal2 strap between
    # the kit's two rows of gate pads, so there the gate via is our own, 0.2 um
    # high, on the row that faces the channel.
    set small [expr {$w < 1.6}]
    set params [list w $w l $l nf $nf guard 1 viasrc 0 viadrn 0 viagate [expr {$small ? 0 : 100}] topc 1 botc 1]
    set cell [kitcell $type $params]
    lassign [cellbbox $cell] bx1 by1 bx2 by2
    set cx [expr {$x + 1.5 - $bx1}]
    if {$row eq "A"} {
        set cy [expr {[dict get $row_y A] - $by2}]
    } else {
        set cy [expr {[dict get $row_y B] - $by1}]
    }
    place $cell $inst $cx $cy
    lassign $nets nd ng ns nb

    # the generator labels every stripe but the last: even stripes are drains
    set gx {}; set gy 0
    dict for {name xy} [celllabels $cell] {
        lassign $xy lx ly
        if {[regexp {^G[0-9]*$} $name]} { lappend gx [expr {$cx + $lx}]; set gy [expr {$cy + $face * abs($ly)}] }
    }
    set gx [lsort -real $gx]
    if {$nf == 1} {
        set dx [list [expr {$cx + [lindex [celllabel $cell D] 0]}]]
        set sx [list [expr {$cx + [lindex [celllabel $cell S] 0]}]]
    } else {
        set x0 [lindex [celllabel $cell D0] 0]
        set pitch [expr {[lindex [celllabel $cell S1] 0] - $x0}]
        set dx {}; set sx {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2} { lappend sx [expr {$cx + $x0 + $k * $pitch}] } else { lappend dx [expr {$cx + $x0 + $k * $pitch}] }
        }
    }

    # drain strap in the half away from the gates, source strap nearer them
    if {$w >= 1.6} {
        set yd [expr {$cy - $face * $w / 4.0}]
        set ys [expr {$cy + $face * $w / 4.0}]
        set bar 0.3
    } else {
        set yd $cy
        set ys $cy
        set bar 0.2
    }
    set x1 [expr {$cx + $bx1}]; set x2 [expr {$cx + $bx2}]
    set xd [expr {$x1 - 0.3}]; set xb [expr {$x1 - 1.2}]
    set xs [expr {$x2 + 0.3}]; set xg [expr {$x2 + 1.2}]

    foreach v $dx { sdvia $v $yd }
    # straps run 0.05 um past the end stripes for Via1's Metal2 endcap (M2.c1)
    set cap [expr {0.15 - $bar / 2}]
    hstrap m2 $xd [expr {[lindex $dx end] + $cap}] $yd $bar
    riser $nd $xd $yd m2 "$inst D"
    foreach v $sx { sdvia $v $ys }
    hstrap m2 [expr {[lindex $sx 0] - $cap}] $xs $ys $bar
    riser $ns $xs $ys m2 "$inst S"
    if {$small} {
        set gfar [expr {2 * $cy - $gy}]
        foreach v $gx {
            rect via1 [expr {$v - 0.1}] [expr {$gy - 0.1}] [expr {$v + 0.1}] [expr {$gy + 0.1}]
            rect m1 [expr {$v - 0.23}] [expr {$gy - 0.105}] [expr {$v + 0.23}] [expr {$gy + 0.105}]
            rect m1 [expr {$v - 0.23}] [expr {$gfar - 0.105}] [expr {$v + 0.23}] [expr {$gfar + 0.105}]
        }
        hstrap m2 [expr {[lindex $gx 0] - 0.05}] $xg $gy 0.2
    } else {
        hstrap m2 [lindex $gx 0] $xg $gy 0.29
        # the far gate row's pads alone are under Metal2's minimum area
        hstrap m2 [expr {[lindex $gx 0] - 0.15}] [expr {[lindex $gx end] + 0.15}] [expr {2 * $cy - $gy}] 0.29
    }
    riser $ng $xg $gy m2 "$inst G"

    # body tie: a Metal1 tab out of the ring side away from the channel
    set yr [expr {$row eq "A" ? $cy + $by1 : $cy + $by2}]
    set yb [expr {$yr - $face * 0.5}]
    set xv [expr {$x1 + 0.4}]
    rect m1 [expr {$xv - 0.25}] [expr {min($yr, $yb - $face * 0.15)}] [expr {$xv + 0.25}] [expr {max($yr, $yb - $face * 0.15)}]
    via 1 $xv $yb square
    hstrap m2 $xb $xv $yb
    riser $nb $xb $yb m2 "$inst B"

    # kept for the series resistance of the tuned units
    global paths
    dict set paths $inst [dict create w $w cy $cy \
        D [list $nd [lindex $dx end] $yd $xd] S [list $ns [lindex $sx 0] $ys $xs]]
    return [expr {$xg + $gap - 1.5}]
}

# Via1 on a source or drain stripe, Metal1 lengthened along the stripe
proc sdvia {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
}

# ---------------------------------------------------------------- rppd

# A resistor as nseg equal segments in series, ends joined by Metal2 straps.
# nets: the two ends. Returns the x where the next device may start.
proc res {inst w l nseg nets row x {pitch 0}} {
    global gap_device row_y
    set cell [kitcell rppd [list w $w l [expr {$l / double($nseg)}] bar 0 guard 1]]
    lassign [cellbbox $cell] bx1 by1 bx2 by2
    if {$pitch == 0} { set pitch [expr {$bx2 - $bx1 + 1.0}] }
    lassign [celllabel $cell R1] r1x r1y
    lassign [celllabel $cell R2] r2x r2y
    if {$row eq "A"} {
        set cy [expr {[dict get $row_y A] - $by2}]
        set near $r1y; set far $r2y
    } else {
        set cy [expr {[dict get $row_y B] - $by1}]
        set near $r2y; set far $r1y
    }
    set cx [expr {$x + 1.5 - $bx1}]
    for {set k 0} {$k < $nseg} {incr k} {
        set xk [expr {$cx + $k * $pitch}]
        place $cell ${inst}_$k $xk $cy
        if {$k > 0} {
            set y [expr {$cy + ($k % 2 ? $far : $near)}]
            hstrap m2 [expr {$xk - $pitch}] $xk $y 0.4
        }
    }
    lassign $nets na nb
    hstrap m2 [expr {$cx - 0.3}] [expr {$cx + 0.3}] [expr {$cy + $near}] 0.4
    riser $na $cx [expr {$cy + $near}]
    set xl [expr {$cx + ($nseg - 1) * $pitch}]
    if {$nseg % 2} {
        # free end away from the channel: strap out beside the ring
        set y [expr {$cy + $far}]
        set xr [expr {$xl + $bx2 + 0.6}]
        hstrap m2 $xl $xr $y 0.4
        riser $nb $xr $y
        return [expr {$xr + $gap_device - 1.5}]
    }
    hstrap m2 [expr {$xl - 0.3}] [expr {$xl + 0.3}] [expr {$cy + $near}] 0.4
    riser $nb $xl [expr {$cy + $near}]
    return [expr {$xl + $bx2 + $gap_device}]
}

# Resistor units of one size in a row, each with its own pair of nets
proc resarray {inst w l units row x} {
    global gap_device row_y
    set cell [kitcell rppd [list w $w l $l bar 0 guard 1]]
    lassign [cellbbox $cell] bx1 by1 bx2 by2
    lassign [celllabel $cell R1] r1x r1y
    lassign [celllabel $cell R2] r2x r2y
    set pitch [expr {$bx2 - $bx1 + 1.8}]
    if {$row eq "A"} {
        set cy [expr {[dict get $row_y A] - $by2}]
        set near $r1y; set far $r2y
    } else {
        set cy [expr {[dict get $row_y B] - $by1}]
        set near $r2y; set far $r1y
    }
    set cx [expr {$x + 1.5 - $bx1}]
    set k 0
    foreach {name nets} $units {
        set xk [expr {$cx + $k * $pitch}]
        place $cell ${inst}_$name $xk $cy
        lassign $nets na nb
        hstrap m2 [expr {$xk - 0.3}] [expr {$xk + 0.3}] [expr {$cy + $near}] 0.4
        riser $na $xk [expr {$cy + $near}] m2 "${inst}_$name A"
        set xr [expr {$xk + $bx2 + 0.6}]
        hstrap m2 $xk $xr [expr {$cy + $far}] 0.4
        riser $nb $xr [expr {$cy + $far}] m2 "${inst}_$name B"
        incr k
    }
    return [expr {$cx + ($k - 1) * $pitch + $bx2 + 0.6 + $gap_device}]
}

# Two matched resistors, each as two segments in series, placed dummy A B B A
# dummy. B's segments are joined on Metal2 at the far heads, and A's on a
# Metal3 strap above it. nets_a, nets_b: the two ends of each resistor.
proc respair {inst w l nets_a nets_b row x} {
    global gap_device row_y
    set cell [kitcell rppd [list w $w l [expr {$l / 2.0}] bar 0 guard 1]]
    lassign [cellbbox $cell] bx1 by1 bx2 by2
    lassign [celllabel $cell R1] r1x r1y
    lassign [celllabel $cell R2] r2x r2y
    set pitch [expr {$bx2 - $bx1 + 1.8}]
    if {$row eq "A"} {
        set cy [expr {[dict get $row_y A] - $by2}]
        set near $r1y; set far $r2y
    } else {
        set cy [expr {[dict get $row_y B] - $by1}]
        set near $r2y; set far $r1y
    }
    set yn [expr {$cy + $near}]
    set yf [expr {$cy + $far}]
    set cx [expr {$x + 1.5 - $bx1}]
    set xs {}
    foreach name {DL A0 B0 B1 A1 DR} {
        set xk [expr {$cx + [llength $xs] * $pitch}]
        place $cell ${inst}_$name $xk $cy
        lappend xs $xk
    }
    lassign $xs xdl xa0 xb0 xb1 xa1 xdr

    # dummies: both heads on VSS
    foreach xk [list $xdl $xdr] name {DL DR} {
        hstrap m2 [expr {$xk - 0.3}] [expr {$xk + 0.3}] $yn 0.4
        riser VSS $xk $yn m2 "${inst}_$name A"
        set xr [expr {$xk + $bx2 + 0.6}]
        hstrap m2 $xk $xr $yf 0.4
        riser VSS $xr $yf m2 "${inst}_$name B"
    }

    # near heads to the channel
    foreach xk [list $xa0 $xb0 $xb1 $xa1] net [list [lindex $nets_a 0] [lindex $nets_b 0] [lindex $nets_b 1] [lindex $nets_a 1]] {
        hstrap m2 [expr {$xk - 0.3}] [expr {$xk + 0.3}] $yn 0.4
        riser $net $xk $yn m2 "$inst $net"
    }

    # far heads joined
    hstrap m2 $xb0 $xb1 $yf 0.4
    foreach xk [list $xa0 $xa1] {
        hstrap m2 [expr {$xk - 0.3}] [expr {$xk + 0.3}] $yf 0.4
        via 2 $xk $yf square
    }
    hstrap m3 $xa0 $xa1 $yf 0.4
    return [expr {$xdr + $bx2 + 0.6 + $gap_device}]
}

# ---------------------------------------------------------------- MIM

# A MIM capacitor in row B with its plates strapped down towards the channel.
# nets: top plate, bottom plate. Returns the x where the next device may start.
# A lifted capacitor stands over row B's devices, and its plates go straight
# down to their tracks on narrow Metal5 straps, which pass above the devices'
# own wiring.
proc mim {inst size nets x {lift 0}} {
    global row_y gap_device
    set cell [kitcell cap_cmim [list w $size l $size]]
    lassign [cellbbox $cell] bx1 by1 bx2 by2
    set drop 4.0
    set cx [expr {$x + 1.5 - $bx1}]
    set cy [expr {[dict get $row_y B] + $drop + $lift - $by1}]
    place $cell $inst $cx $cy
    lassign $nets ntop nbot
    set yb [expr {$cy + $by1}]
    set half [expr {$size / 2.0}]
    set xb [expr {$cx - $half / 2}]
    set xt [expr {$cx + $half / 2}]
    if {$lift > 0} {
        set xb [free_x $nbot $xb]
        set xt [free_x $ntop $xt]
    }
    set ypad [expr {$yb - $drop + 1.6}]

    # top plate: TopMetal1 tab past the plate, TopVia1 to a Metal5 pad
    rect m6 [expr {$xt - 1.0}] [expr {$ypad - 0.8}] [expr {$xt + 1.0}] [expr {$cy + $half - 1.0}]
    rect m5 [expr {$xt - 0.6}] [expr {$ypad - 1.1}] [expr {$xt + 0.6}] [expr {$ypad + 0.6}]
    rect via5 [expr {$xt - 0.31}] [expr {$ypad - 0.31}] [expr {$xt + 0.31}] [expr {$ypad + 0.31}]

    if {$lift > 0} {
        global channel_top channel_margin
        set ydrop [expr {$channel_top + $channel_margin / 2}]
        riser $nbot $xb $ydrop m5 [expr {$yb + 0.25}]
        riser $ntop $xt $ydrop m5 [expr {$ypad - 0.85}]
        return [expr {$cx + $bx2 + $gap_device}]
    }

    # bottom plate: Metal5 tab, via4 and via3 onto a riser
    rect m5 [expr {$xb - 0.5}] [expr {$yb - $drop + 0.5}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
    via 4 $xb [expr {$yb - $drop + 1.0}] square
    via 3 $xb [expr {$yb - $drop + 1.0}] square
    riser $nbot $xb [expr {$yb - $drop + 1.0}] m3

    # top plate pad onto a riser
    via 4 $xt [expr {$ypad - 0.6}] square
    via 3 $xt [expr {$ypad - 0.6}] square
    riser $ntop $xt [expr {$ypad - 0.6}] m3
    return [expr {$cx + $bx2 + $gap_device}]
}

# The first x from x0 outwards, in 0.1 um steps, where a capacitor's riser
# meets no other riser within 0.7 um, which leaves room for its via pads
proc free_x {net x0} {
    global risers
    for {set k 0} {$k < 100} {incr k} {
        set x [expr {$x0 + ($k % 2 ? 1 : -1) * 0.1 * (($k + 1) / 2)}]
        set free 1
        dict for {other list} $risers {
            foreach r $list {
                if {abs([lindex $r 0] - $x) < 0.7} { set free 0; break }
            }
            if {!$free} { break }
        }
        if {$free} { return $x }
    }
    error "no free x for $net near $x0"
}

# Width of a MIM capacitor's cell with the spaces on both sides
proc mim_width {size} {
    global gap_device
    lassign [cellbbox [kitcell cap_cmim [list w $size l $size]]] bx1 by1 bx2 by2
    return [expr {$bx2 - $bx1 + 1.5 + $gap_device}]
}

# ---------------------------------------------------------------- floorplan

load kw_core -silent
set track_at [dict create]
set track_w [dict create]
track_plan
set channel_top $channel_height
dict set row_y A [expr {-$channel_margin}]
dict set row_y B [expr {$channel_top + $channel_margin}]

# ---------------------------------------------------------------- row A: A1, A2

# RD3 and RD4 of each op-amp, from xschem/kw_opamp.sch
set rd_w 2
set rd_l 38.5

set x 0.0
foreach amp {a1 a2} {
    if {$amp eq "a1"} { lassign {R1P VREF PGO} inp inn out } else { lassign {DMRK V VGO} inp inn out }
    set x [mos ${amp}_MT sg13_lv_pmos 2 1 2 [list ${amp}_CSRC PB VDD VDD] A $x]
    # input pair in two halves of each device, placed A B B A
    set m1 [list ${amp}_D1 $inn ${amp}_CSRC VDD]
    set m2 [list ${amp}_X $inp ${amp}_CSRC VDD]
    foreach {name nets} [list M1_0 $m1 M2_0 $m2 M2_1 $m2 M1_1 $m1] {
        set x [mos ${amp}_$name sg13_lv_pmos 4 2 2 $nets A $x]
    }
    # mirror load as three one-finger units each, placed A B B D A A B, so that
    # both centroids fall on the dummy D
    set m3 [list ${amp}_D1 ${amp}_D1 ${amp}_S3 VSS]
    set m4 [list ${amp}_X ${amp}_D1 ${amp}_S4 VSS]
    set md {VSS VSS VSS VSS}
    foreach {name nets} [list M3_0 $m3 M4_0 $m4 M4_1 $m4 MD $md M3_1 $m3 M3_2 $m3 M4_2 $m4] {
        set x [mos ${amp}_$name sg13_lv_nmos 4 3 1 $nets A $x]
    }
    # source degeneration RD3 and RD4 in halves, placed A B B A between dummies
    set x [respair ${amp}_RD $rd_w $rd_l [list ${amp}_S3 VSS] [list ${amp}_S4 VSS] A $x]
    set x [mos ${amp}_M7 sg13_lv_pmos 2 1 4 [list $out PB VDD VDD] A $x]
    set x [mos ${amp}_M6 sg13_lv_nmos 4 1 4 [list $out ${amp}_X VSS VSS] A $x]
    set x [mos ${amp}_MOFF sg13_lv_nmos 0.5 0.13 1 [list ${amp}_X ENB VSS VSS] A $x]
    set x [res ${amp}_RZ 1 12 1 [list ${amp}_CZ $out] A $x]
}

# ---------------------------------------------------------------- row A: mirror bank and bias

# mirror bank, MPT under the input pair
set x [mos MP0 sg13_lv_pmos 4 1 2 {X0 PG VDD VDD} A $x]
set x [mos MPR sg13_lv_pmos 4 1 24 {XR PG VDD VDD} A $x]
set x [mos MPL sg13_lv_pmos 4 1 2 {IBLNA PG VDD VDD} A $x]
set x [mos MPN sg13_lv_pmos 4 1 2 {NBB PG VDD VDD} A $x]
set x [mos MPT sg13_lv_pmos 4 1 32 {TAIL PG VDD VDD} A $x]
set x [mos MND sg13_lv_nmos 4 1 1 {NBB NBB VSS VSS} A $x]
set x [mos MNO sg13_lv_nmos 4 1 1 {IBBB NBB VSS VSS} A $x]

# pair replicas
set x [res RX0 1 9.6 1 {X0 SX0} A $x]
set x [mos MX0 sg13_lv_pmos 5 0.5 1 {R1P VSS SX0 X0} A $x]
set x [res RXR 6 4.7 1 {XR SXR} A $x]
set x [mos MXR sg13_lv_pmos 5 0.5 12 {DMR VSS SXR XR} A $x]
# enable and bias
set x [mos MPI sg13_lv_pmos 1 0.13 1 {ENB EN VDD VDD} A $x]
set x [mos MNI sg13_lv_nmos 0.5 0.13 1 {ENB EN VSS VSS} A $x]
set x [mos MPB0 sg13_lv_pmos 2 1 1 {PB PB VDD VDD} A $x]
set x [mos MPUB sg13_lv_pmos 0.5 0.13 1 {PB EN VDD VDD} A $x]
set x [mos MNEN sg13_lv_nmos 2 0.13 1 {NB EN VSS VSS} A $x]
set x [mos MPUG sg13_lv_pmos 1 0.13 1 {PG EN VDD VDD} A $x]
set x [mos MNVG sg13_lv_nmos 0.5 0.13 1 {VG ENB VSS VSS} A $x]

set row_a_end $x

# Risers must not meet within 0.55 um in x where their heights, with the via
# pads at their ends, come within 0.8 um of each other, unless
# they are one net's on one line
proc clashes {} {
    global risers
    set clash {}
    set spans [list]
    dict for {net list} $risers {
        foreach r $list {
            lassign $r rx ry from
            lappend spans [list $net $rx [expr {min($ry, [track_y $net])}] [expr {max($ry, [track_y $net])}]]
        }
    }
    foreach a $spans {
        foreach b $spans {
            lassign $a na xa a1 a2
            lassign $b nb xb b1 b2
            set dx [expr {abs($xa - $xb)}]
            set apart [expr {$na ne $nb ? $dx < 0.55 : $dx > 0.01 && $dx < 0.55}]
            if {$apart && $a1 < $b2 + 0.8 && $b1 < $a2 + 0.8 && $xa <= $xb && $a ne $b} {
                lappend clash "$na at $xa and $nb at $xb"
            }
        }
    }
    return $clash
}

# ---------------------------------------------------------------- row B: detector

# Detector sizes, from xschem/kw_det.sch. A MOS finger width is the schematic's
# w over ng; a cap is square, of side w = l.
# input pair MPA, MPB: drawn as two halves of pair_fingers/2 fingers each
set pair_w 5
set pair_l 0.5
set pair_fingers 8
# MR, MLA, MLB: one-finger units of unit_w/unit_l, mr_units and ml_units of them
set unit_w 1.72
set unit_l 1
set mr_units 12
set ml_units 8
set array_dummies 1
# half of the common-centroid row (A: MLA, B: MLB, R: MR); the other half mirrors it
set array_half_pattern {R A B R A B R R B A R B A R}
set array_middle_gap 3.0
# RSA, RSB: each as two halves of half the width
set rs_w 2
set rs_l 2.2
# RPA, RPB; RGA, RGB; RIA, RIB
set rp_w 0.5
set rp_l 19.2
set rg_w 0.5
set rg_l 9.6
set ri_w 1
set ri_l 15.2
# CPA, CPB; CGA, CGB
set cp_size 20
set cg_size 36

# A1's and A2's Miller capacitors stand in row B as well
set cc_size 45

# R1: segments in series between a dummy at each end
set r1_w 2
set r1_l 77
set r1_segments 3
# height of the detector's capacitors over row B's devices
set cap_lift 12

proc row_b {x0} {
    global pair_w pair_l pair_fingers unit_w unit_l mr_units ml_units array_dummies array_half_pattern
    global rs_w rs_l rp_w rp_l rg_w rg_l ri_w ri_l cp_size cg_size cc_size array_middle_gap kelvin cap_lift gap_tight
    set x $x0
    # the RF plates side by side keep RF short
    set x [mim a1_CC $cc_size {a1_X a1_CZ} $x]
    set x [mim a2_CC $cc_size {a2_X a2_CZ} $x]
    # gate bias and degeneration ahead of the pair, so that the pair's drains run
    # straight into the array; RSA and RSB ABBA in halves of half the width
    set x [resarray RP $rp_w $rp_l {A {GA VSS} B {GB VSS}} B $x]
    set x [resarray RS [expr {$rs_w / 2.0}] $rs_l {
        DL {VSS VSS} A0 {TAIL SPA} B0 {TAIL SPB} B1 {TAIL SPB} A1 {TAIL SPA} DR {VSS VSS}
    } B $x]

    set x_rs_end $x

    # input pair, ABBA
    set half [expr {$pair_fingers / 2}]
    foreach {name nets} {MPA_0 {DA GA SPA TAIL} MPB_0 {DB GB SPB TAIL} MPB_1 {DB GB SPB TAIL} MPA_1 {DA GA SPA TAIL}} {
        set x [mos $name sg13_lv_pmos $pair_w $pair_l $half $nets B $x $gap_tight]
    }

    set x_pair_end $x

    # MR, MLA and MLB units in one common-centroid row: a mirrored half pattern
    set pattern [concat $array_half_pattern [lreverse $array_half_pattern]]
    set unit_nets [dict create R {DMR VG SR VSS} A {DA GLA SA VSS} B {DB GLB SB VSS} D {VSS VSS VSS VSS}]
    set order [concat [lrepeat $array_dummies D] $pattern [lrepeat $array_dummies D]]
    set count [dict create R 0 A 0 B 0 D 0]
    set middle [expr {[llength $order] / 2}]
    set index 0
    foreach unit $order {
        if {$index == $middle} {
            # Kelvin taps between the two middle units, in a gap kept free of risers
            set xc [expr {$x + $array_middle_gap / 2 - 0.2}]
            set k -1
            foreach {net tap} $kelvin {
                riser $tap [expr {$xc + 0.6 * $k}] [track_y $net] m4 kelvin
                incr k
            }
            set x [expr {$x + $array_middle_gap}]
        }
        set name [dict get {R MR A MLA B MLB D MD} $unit]_[dict get $count $unit]
        dict incr count $unit
        set x [mos $name sg13_lv_nmos $unit_w $unit_l 1 [dict get $unit_nets $unit] B $x $gap_tight]
        incr index
    }
    set x_array_end $x
    if {[dict get $count R] != $mr_units || [dict get $count A] != $ml_units || [dict get $count B] != $ml_units} {
        error "array_half_pattern does not hold mr_units and ml_units"
    }

    # The detector's capacitors stand over the pair and over the array, so that
    # RF, GA and GLA need no track of their own beyond the devices they join.
    # CPA ends over the pair's last half and CGA starts over the array's first
    # units, which keeps RF between their top plates short.
    set x_cp [expr {$x_pair_end - [mim_width $cp_size] * 2}]
    set x_cp [mim CPB $cp_size {VSS GB} $x_cp $cap_lift]
    mim CPA $cp_size {RF GA} $x_cp $cap_lift
    set x_cg [mim CGA $cg_size {RF GLA} $x_pair_end $cap_lift]
    mim CGB $cg_size {VSS GLB} $x_cg $cap_lift

    # the gate ends on the near heads keep GLA and GLB short
    set x [resarray RG $rg_w $rg_l {A {GLA VG} B {GLB VG}} B $x]
    set x [resarray RI $ri_w $ri_l {A {DAK OUTA} B {DBK OUTB}} B $x]

    # RB and R1 stand in row B, where the detector left room
    global r1_w r1_l r1_segments
    set x [res RB 0.5 253 11 {PB NB} B $x]
    set x [resarray R1D 2 [expr {$r1_l / double($r1_segments)}] {L {VSS VSS}} B $x]
    set x [res R1 $r1_w $r1_l $r1_segments {R1P R1N} B $x]
    set x [resarray R1D 2 [expr {$r1_l / double($r1_segments)}] {R {VSS VSS}} B $x]
    return $x
}

# Row B is moved along in 0.3 um steps until no riser meets another
set saved $risers
set dry 1
for {set step 0} {$step < 40} {incr step} {
    set risers $saved
    row_b [expr {0.3 * $step}]
    set found [clashes]
    if {[llength $found] == 0} { break }
    if {$step < 3} { puts "step $step: $found" }
}
set dry 0
set risers $saved
if {$step == 40} { error "riser clash: [join [clashes] {; }]" }
set row_b_end [row_b [expr {0.3 * $step}]]
puts [format "row B moved by %.1f um" [expr {0.3 * $step}]]
if {[llength [clashes]]} { error "riser clash: [join [clashes] {; }]" }

# ---------------------------------------------------------------- channel

dict for {net list} $risers {
    set yt [track_y $net]
    set on_m5 [expr {[lsearch -exact $m5_tracks $net] >= 0}]
    set xs {}
    foreach r $list {
        lassign $r rx ry from tag
        if {$from eq "m2"} { via 2 $rx $ry strap }
        if {$from eq "m4"} {
            # a Kelvin tap leaves its drain's track
            via 3 $rx $ry vh
            if {[lsearch -exact $m5_tracks [dict get [lreverse $kelvin] $net]] >= 0} { via 4 $rx $ry hv }
        }
        if {$from eq "m5"} {
            # a capacitor plate's strap turns into a riser at the channel's edge
            vstrap m5 $rx $tag $ry 0.5
            via 4 $rx $ry square
            via 3 $rx $ry square
        }
        vstrap m3 $rx $ry $yt
        via 3 $rx $yt vh
        if {$on_m5} { via 4 $rx $yt hv }
        lappend xs $rx
    }
    set xs [lsort -real $xs]
    hstrap [expr {$on_m5 ? "m5" : "m4"}] [lindex $xs 0] [lindex $xs end] $yt [dict get $track_w $net]
}

# split tracks joined at the left end
foreach net $split_nets {
    set xj -1.5
    foreach name [list $net ${net}_A] {
        set xs [lmap r [dict get $risers $name] { lindex $r 0 }]
        set yt [track_y $name]
        hstrap m4 $xj [tcl::mathfunc::min {*}$xs] $yt [dict get $track_w $name]
        via 3 $xj $yt vh
    }
    vstrap m3 $xj [track_y $net] [track_y ${net}_A]
}

# ---------------------------------------------------------------- ports

set ports {RF OUTA OUTB VGO VG PGO PG V VREF IBLNA IBBB SR SA SB R1N EN VDD VSS}
set port_x [dict create]
set index 1
foreach net $ports {
    set xs [lsort -real [lmap r [dict get $risers $net] { lindex $r 0 }]]
    set px [lindex $xs [expr {[llength $xs] / 2}]]
    set py [track_y $net]
    box values [um $px] [um $py] [um $px] [um $py]
    label $net c m4
    port make $index
    dict set port_x $net $px
    incr index
}

# ---------------------------------------------------------------- series resistance

# Typical figures of the kit's Magic extraction rules, default variant, which
# gives them "from trtc.cor" ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech):
# Metal1 110 mohm/sq, Metal2 to Metal4 88 mohm/sq, a diffusion contact 17 ohm,
# a Via1, Via2 or Via3 cut 9 ohm.
set rho_m1 0.110
set rho_mx 0.088
set r_contact 17.0
set r_via 9.0
# Cnt.a 0.16 um contacts at Cnt.b 0.18 um, Cnt.c 0.07 um inside Activ; Metal1 0.05 um over them
set contact_pitch 0.34
set stripe_width 0.26

# One unit's own path: stripe contacts, Metal1 stripe to the via, Via1, Metal2
# strap, Via2, Metal3 riser, Via3 onto the track. The stripe collects its
# current evenly along w, so its share is rho (a^3 + b^3) / (3 w^2) / width.
proc unit_path {inst side} {
    global paths rho_m1 rho_mx r_contact r_via contact_pitch stripe_width
    set p [dict get $paths $inst]
    set w [dict get $p w]
    lassign [dict get $p $side] net xstripe yvia xriser
    set contacts [expr {int(floor(($w - 0.14 - 0.16) / $contact_pitch)) + 1}]
    set d [expr {abs($yvia - [dict get $p cy])}]
    set a [expr {$w / 2 + $d}]
    set b [expr {$w / 2 - $d}]
    set r [expr {$r_contact / $contacts}]
    set r [expr {$r + $rho_m1 * ($a ** 3 + $b ** 3) / (3 * $w ** 2) / $stripe_width}]
    set r [expr {$r + 3 * $r_via}]
    set r [expr {$r + $rho_mx * abs($xriser - $xstripe) / 0.3}]
    set r [expr {$r + $rho_mx * abs([track_y $net] - $yvia) / 0.3}]
    return $r
}

# Voltages along a track for currents injected at points on it (x, injection),
# relative to the leftmost point, for one unit of current a unit
proc track_drops {net points} {
    global rho_mx track_w
    set points [lsort -real -index 0 $points]
    set v 0.0
    set passing 0.0
    set last [lindex $points 0 0]
    set result {}
    foreach point $points {
        lassign $point x injection
        set v [expr {$v - $passing * $rho_mx * ($x - $last) / [dict get $track_w $net]}]
        lappend result $x $v
        set passing [expr {$passing + $injection}]
        set last $x
    }
    return $result
}

proc riser_x {net tag} {
    global risers
    foreach r [dict get $risers $net] { if {[lindex $r 3] eq $tag} { return [lindex $r 0] } }
    error "no riser $tag on $net"
}

# Group resistance: the mean drop of the units over their total current
proc group_series {prefix side sense feeds} {
    global paths
    set units [lsort [lmap k [dict keys $paths] { expr {[string match ${prefix}_* $k] ? $k : [continue]} }]]
    set n [llength $units]
    set net [lindex [dict get $paths [lindex $units 0] $side] 0]
    set points {}
    foreach u $units { lappend points [list [riser_x $net "$u $side"] [expr {$side eq "S" ? 1.0 : -1.0}]] }
    foreach f $feeds { lappend points [list $f [expr {-($side eq "S" ? 1.0 : -1.0) * $n / [llength $feeds]}]] }
    lappend points [list $sense 0.0]
    set v [track_drops $net $points]
    set total 0.0
    foreach u $units {
        set x [riser_x $net "$u $side"]
        set track [expr {$side eq "S" ? [dict get $v $x] - [dict get $v $sense] : [dict get $v $sense] - [dict get $v $x]}]
        set total [expr {$total + [unit_path $u $side] + $track}]
    }
    return [expr {$total / $n / $n}]
}

# sources end at their port labels; drains are read at the Kelvin taps
set sr [group_series MR S [dict get $port_x SR] {}]
set sa [group_series MLA S [dict get $port_x SA] {}]
set sb [group_series MLB S [dict get $port_x SB] {}]
set dr [group_series MR D [riser_x DMRK kelvin] [list [riser_x DMR "MXR D"]]]
set da [group_series MLA D [riser_x DAK kelvin] [list [riser_x DA "MPA_0 D"] [riser_x DA "MPA_1 D"]]]
set db [group_series MLB D [riser_x DBK kelvin] [list [riser_x DB "MPB_0 D"] [riser_x DB "MPB_1 D"]]]

set f [open [file join [file dirname $out_dir] kw_core_series.spice] w]
puts $f "* generated by layout/kw_core.tcl: strap, contact and via resistance of MR, MLA and MLB (typical)"
puts $f [format ".param rsr_series=%.3f rsa_series=%.3f rsb_series=%.3f" $sr $sa $sb]
puts $f [format ".param rdr_series=%.3f rda_series=%.3f rdb_series=%.3f" $dr $da $db]
close $f
puts [format "series ohm: MR source %.3f drain %.3f, MLA source %.3f drain %.3f, MLB source %.3f drain %.3f" $sr $dr $sa $da $sb $db]

save kw_core
gds write kw_core.gds
puts [format "kw_core drawn: row A %.1f um, row B %.1f um, channel %.1f um" $row_a_end $row_b_end $channel_height]
quit -noprompt
