# Bootstrap pair drawn from the kit's device generators, P side mirrored onto N

# sizes of spice/bootstrap_switch.spice, in um
array set width {
    main 10  dummy 5  in 2  top 4  pre 1  bot 8  shield 24  dis 4
    start 0.42  keep 0.42  off 1  x1 0.42  x2 0.42
    trkn 2  trkp 4  d1n 0.42  d1p 0.84  d2n 1  d2p 2
    g1n 0.84  g2n 0.84  g1p 4  g2p 0.84  dbn 1  dbp 2  dan 1  dap 2
}
array set mim_size {boost 14  delay 5  pump 5  load 2}

# Every device is one finger on a 1.58 um column grid, so neighbours share
# guard ring sides. Gates leave upwards on metal2 and source and drain
# downwards, into horizontal metal3 tracks, and metal4 risers join the tracks.
set pitch 1.58
set out build/layout

# rows: name model width column left gate right, for the N side
set row1 [subst {
    trkn   nfet_01v8     $width(trkn)               2.5  vss    trk    trk_b
    dis    nfet_01v8     $width(dis)                3.5  vss    trk_b  dis
    shield nfet_01v8_lvt [expr {$width(shield)/2}]  4.5  dis    vdd    gate
    shield nfet_01v8_lvt [expr {$width(shield)/2}]  5.5  gate   vdd    dis
    in     nfet_01v8     $width(in)                 6.5  in     gate   bot
    keep   nfet_01v8     $width(keep)               7.5  bot    gate   ctl
    start  nfet_01v8     $width(start)              8.5  ctl    trk    bot
    bot    nfet_01v8     [expr {$width(bot)/2}]     9.5  bot    grd    vss
    bot    nfet_01v8     [expr {$width(bot)/2}]    10.5  vss    grd    bot
    pre    nfet_01v8_lvt $width(pre)               11.5  top    pump   vdd
    x2     nfet_01v8     $width(x2)                12.5  vdd    pump   pump_b
    x1     nfet_01v8     $width(x1)                13.5  pump   pump_b vdd
    dbn    nfet_01v8     $width(dbn)               14.5  vss    dbl    dbl_b
    g2n    nfet_01v8     $width(g2n)               15.5  vss    trk    grd_mid
    g1n    nfet_01v8     $width(g1n)               16.5  grd_mid trk_late grd
    d1n    nfet_01v8     $width(d1n)               17.5  trk_d1 trk    vss
    d2n    nfet_01v8     $width(d2n)               18.5  vss    trk_d1 trk_late
    dan    nfet_01v8     $width(dan)               19.5  dbl_a  dbl_b  vss
}]
set row2 [subst {
    trkp   pfet_01v8     $width(trkp)               2.5  trk_b  trk    vdd
    top    pfet_01v8     $width(top)                5.5  gate   ctl    top
    off    pfet_01v8     $width(off)                8.5  ctl    trk    vdd
    dbp    pfet_01v8     $width(dbp)               14.5  vdd    dbl    dbl_b
    g1p    pfet_01v8     $width(g1p)               15.5  vdd    trk    grd
    g2p    pfet_01v8     $width(g2p)               16.5  grd    trk_late vdd
    d1p    pfet_01v8     $width(d1p)               17.5  trk_d1 trk    vdd
    d2p    pfet_01v8     $width(d2p)               18.5  vdd    trk_d1 trk_late
    dap    pfet_01v8     $width(dap)               19.5  dbl_a  dbl_b  vdd
}]

# Main switch and dummy halves in common centroid over rows 0 and 1: the N
# units sit right of the axis in row 1 and left of it in row 0.
set main_unit [expr {$width(main)/2.0}]
set dummy_unit [expr {$width(dummy)/2.0}]
lappend row1 dummy nfet_01v8 $dummy_unit 0.5 out trk_b out  main nfet_01v8 $main_unit 1.5 in gate out
set row0 [list dummy nfet_01v8 $dummy_unit -0.5 out trk_b out  main nfet_01v8 $main_unit -1.5 in gate out]

# Track numbers count away from the row that the channel serves (Z below
# row 0, A below row 1, B down from row 2, C up from row 2). Nets that cross
# the axis need a track for each side, given as {P N}.
set tracks {
    Z {out {1 0}  in {3 2}}
    A {vss 0  out {2 1}  gate {4 3}  trk_b {6 5}  in 7
       dis 1  bot 1  vdd 1  dbl_b 1  grd 1  trk_late 1
       top 2  pump 2  dbl_a 2  ctl 3  pump_b 3  grd_mid 3  trk_d1 3}
    B {vdd 0  trk 1  dbl 2  trk_late 2  trk_d1 3  pump 4  gate 5  pump_b 5
       dbl_b 5  trk_b 6  top 6  ctl 6  grd 6  dbl_a 6}
    C {trk 0  dbl 1  dbl_b 1  ctl 2  trk_late 2  trk_d1 3}
}

# capacitors: name, size, origin x, row
set mims {
    boost boost 8.93  low
    pumpb pump  21.43 low
    pump  pump  29.43 low
    delay delay 37.43 low
    loadb load  19.93 high
    load  load  27.93 high
}

# metal4 risers: net, x, the channels they join, and the capacitor they
# climb into, on its top plate or on the bottom plate contact at its outer side
set risers {
    trk      0     {B C}    -
    out      0.6   {Z A}    -
    in       1.5   {Z A}    -
    trk_b    4.0   {A B}    -
    gate     7.9   {A B}    -
    top      9.5   {A B}    boost
    ctl      12.64 {A B C}  -
    bot      16.6  {A}      boost
    vdd      18.96 {A B}    -
    pump_b   20.6  {A B}    pumpb
    dbl      22.2  {B C}    -
    dbl_b    24.6  {A B C}  pumpb
    grd      26.0  {A B}    -
    pump     26.8  {A B}    pump
    trk_late 28.4  {A B C}  -
    dbl_a    32.6  {A B}    pump
    trk_d1   34.8  {A B C}  delay
    vss      40.6  {A}      delay
}

# rail ties from the guard rings to the vss and vdd tracks, by column
set rail_columns {row1 {3.5 9.5 14.5 18.5} row2 {2.5 8.5 14.5 17.5}}

# the pfets from dbp to dap abut, so they share a ring rail and an n-well
set pfet_chain {14.5 19.5}

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um \
        [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc via {level x y} {
    switch $level {
        1 {rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
           rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
           rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]}
        2 {rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
           rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
           rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]}
        3 {rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
           rect m3 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
           rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]}
    }
}

proc net_of {net side} {
    if {$net in {trk dbl vdd vss}} {return $net}
    if {$net eq "in"} {return [expr {$side eq "p" ? "vip" : "vin"}]}
    if {$net eq "out"} {return [expr {$side eq "p" ? "topp" : "topn"}]}
    return ${net}_$side
}

proc track_y {channel net side} {
    global tracks track_base
    set index [dict get [dict get $tracks $channel] $net]
    if {[llength $index] == 2} {set index [lindex $index [expr {$side eq "p" ? 0 : 1}]]}
    return [expr {[dict get $track_base $channel] + [dict get {Z -0.8 A -0.8 B -0.8 C 0.8} $channel]*$index}]
}

# A stub runs on metal2 from a terminal at (x, y) to its track, and leaves
# its x on the track's list, so the track is drawn over every stub later.
proc stub {channel net side x y} {
    global on_track
    set ty [track_y $channel $net $side]
    rect m2 [expr {$x-0.1}] $y [expr {$x+0.1}] $ty
    via 2 $x $ty
    lappend on_track($channel,[net_of $net $side],$ty,$side) $x
}

proc place_fet {model w x y name} {
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters w $w
    dict set parameters nf 1
    dict set parameters viagb 100
    dict set parameters glc 0
    dict set parameters grc 0
    box position [expr {$x-0.79}]um ${y}um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
}

# One device: the generator cell, then its three terminals. A terminal on the
# device's own body net is tied to the guard ring, and gets a stub as well
# unless the ring is a supply rail.
proc fet {side sx row y name model w column left gate right} {
    global instance_count
    set x [expr {$sx*$column*$::pitch}]
    set pmos [string match pfet* $model]
    set reach [expr {$pmos ? 0.83 : 0.785}]
    set contact [expr {$pmos ? 0.32 : 0.275}]
    set body [expr {$pmos ? "vdd" : "vss"}]
    # the top switch has an n-well of its own on the boosted top plate
    if {$name eq "top"} {set body top}
    place_fet $model $w $x $y ${name}_$side[incr instance_count]
    set below [lindex {Z A B} $row]
    set above [lindex {A B C} $row]

    # Offsets are those of the generator's single finger: the contact strips
    # start reach above the ring, and each poly contact sits contact beyond
    # the diffusion. The bottom poly contact is left unused, and its pad is
    # grown to the minimum metal1 area.
    set by [expr {$y + $reach - $contact}]
    rect m1 [expr {$x-0.145}] [expr {$by-0.175}] [expr {$x+0.145}] [expr {$by+0.115}]

    # gate, from the top poly contact
    set gy [expr {$y + $reach + $w + $contact + 0.045}]
    rect m1 [expr {$x-0.145}] [expr {$gy-0.16}] [expr {$x+0.145}] [expr {$gy+0.16}]
    via 1 $x $gy
    stub $above $gate $side $x $gy

    # source and drain, from the bottom of each contact strip
    set jy [expr {$y + $reach + 0.16}]
    foreach net [list $left $right] direction {-1 1} {
        set outward [expr {$direction*$sx}]
        set tx [expr {$x + 0.52*$outward}]
        rect m1 [expr {$x + 0.105*$outward}] [expr {$jy-0.16}] [expr {$x + 0.68*$outward}] [expr {$jy+0.16}]
        if {$net eq $body} {
            rect m1 [expr {$x + 0.5*$outward}] [expr {$y-0.115}] [expr {$x + 0.68*$outward}] [expr {$jy+0.16}]
            if {$net in {vss vdd}} continue
        }
        via 1 $tx $jy
        stub $below $net $side $tx $jy
    }
}

proc mim {sx size x y name} {
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $size
    dict set parameters l $size
    box position [mim_edge $size [expr {$sx*$x}] -1]um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
    if {$sx < 0} {
        select cell $name
        sideways
        select clear
    }
}

# outer edge of a capacitor's bottom plate, left (-1) or right (1)
proc mim_edge {size x end} {
    return [expr {$x + $end*($size/2.0 + 0.93)}]
}

# layout

drc off
snap internal
load bootstrap_pair
box values 0 0 0 0
set instance_count 0

# rows and channels, from the number of tracks
foreach channel {Z A B C} {
    set count($channel) 0
    dict for {net index} [dict get $tracks $channel] {
        foreach i $index {set count($channel) [expr {max($count($channel), $i + 1)}]}
    }
}
proc tallest {rows reach} {
    set most 0
    foreach {name model w column left gate right} $rows {set most [expr {max($most, $w)}]}
    return [expr {$most + 2*$reach}]
}
set row_y(1) 0
set row_y(0) [expr {-2.0 - 0.8*($count(A) - 1) - [tallest $row0 0.785]}]
set row_y(2) [expr {[tallest $row1 0.785] + 2.0 + 0.8*($count(B) - 1)}]
set row2_top [expr {$row_y(2) + [tallest $row2 0.83]}]
set track_base [dict create Z [expr {$row_y(0) - 1.0}] A -1.0 B [expr {$row_y(2) - 1.0}] C [expr {$row2_top + 1.0}]]
# capacitors clear the channel C tracks by the 1.34 um of capm.11
set mim_y [expr {$row2_top + 2.6 + 0.8*($count(C) - 1)}]
set high_y [expr {$mim_y + 6.9}]

foreach side {p n} sx {-1 1} {
    foreach row {0 1 2} rows [list $row0 $row1 $row2] {
        foreach {name model w column left gate right} $rows {
            fet $side $sx $row $row_y($row) $name $model $w $column $left $gate $right
        }
    }

    # guard ring rails to the supply tracks
    foreach column [dict get $rail_columns row1] {
        set x [expr {$sx*$column*$pitch}]
        via 1 $x $row_y(1)
        stub A vss $side $x $row_y(1)
    }
    foreach column [dict get $rail_columns row2] {
        set x [expr {$sx*$column*$pitch}]
        via 1 $x $row_y(2)
        stub B vdd $side $x $row_y(2)
    }
    # the row 0 ring rail is strapped up to the row 1 rail on metal1
    rect m1 [expr {$sx*3.4}] $row_y(0) [expr {$sx*3.7}] $row_y(1)

    # pfet chain
    lassign $pfet_chain first last
    rect m1 [expr {$sx*($first*$pitch - 0.765)}] [expr {$row_y(2)-0.115}] \
        [expr {$sx*($last*$pitch + 0.765)}] [expr {$row_y(2)+0.115}]
    rect nwell [expr {$sx*($first*$pitch - 1.055)}] [expr {$row_y(2)-0.265}] \
        [expr {$sx*($last*$pitch + 1.055)}] [expr {$row2_top + 0.265}]

    # capacitors
    foreach {name size x row} $mims {
        mim $sx $mim_size($size) $x [expr {$row eq "low" ? $mim_y : $high_y}] ${name}_$side
        set edge($name) [list [mim_edge $mim_size($size) $x -1] [mim_edge $mim_size($size) $x 1]]
    }

    # load capacitors: top plates strapped down to the pump capacitors,
    # bottom plates joined on metal3 to the delay capacitor
    foreach {name size x row} $mims {
        if {$row ne "high"} continue
        rect m4 [expr {$sx*($x-1.3)}] [expr {$mim_y+4.6}] [expr {$sx*($x-0.1)}] [expr {$high_y+0.8}]
    }
    lassign $edge(delay) delay_left delay_right
    rect m3 [expr {$sx*[lindex $edge(loadb) 0]}] $high_y [expr {$sx*$delay_right}] [expr {$high_y+0.8}]
    rect m3 [expr {$sx*$delay_left}] [expr {$mim_y + $mim_size(delay)}] \
        [expr {$sx*$delay_right}] [expr {$high_y+0.8}]

    # risers
    foreach {net x channels climb} $risers {
        set x [expr {$sx*$x}]
        set ys {}
        foreach channel $channels {
            set ty [track_y $channel $net $side]
            via 3 $x $ty
            lappend on_track($channel,[net_of $net $side],$ty,$side) $x
            lappend ys $ty
        }
        if {$climb ne "-"} {lappend ys [expr {$mim_y + 1.5}]}
        rect m4 [expr {$x-0.2}] [expr {[tcl::mathfunc::min {*}$ys]-0.2}] \
            [expr {$x+0.2}] [expr {[tcl::mathfunc::max {*}$ys]+0.2}]
    }
}

# ring rails that run across both sides
set half_row [expr {19.5*$pitch + 0.765}]
rect m1 -$half_row -0.115 $half_row 0.115
rect m1 -3.7 [expr {$row_y(0)-0.115}] 3.7 [expr {$row_y(0)+0.115}]

# tracks; the supply and phase buses reach the axis from both sides
set spans {}
foreach key [array names on_track] {
    lassign [split $key ,] channel net y
    set xs $on_track($key)
    if {"$channel $net" in {{A vss} {B vdd} {B trk} {C trk} {B dbl} {C dbl}}} {lappend xs 0}
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    rect m3 $low [expr {$y-0.2}] $high [expr {$y+0.2}]
    lappend spans [list $channel $y $low $high $net]
}

# Two nets on one track must keep metal3 spacing apart.
foreach a $spans {
    foreach b $spans {
        lassign $a channel y low high net
        lassign $b other_channel other_y other_low other_high other_net
        if {$channel eq $other_channel && $y == $other_y && $net ne $other_net
                && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
            puts stderr "track clash in $channel at y $y: $net and $other_net"
            exit 1
        }
    }
}

# ports, labelled on their tracks
set index 0
foreach {port channel net side x} {
    vip  A in  p -5.0
    vin  A in  n 5.0
    topp A out p -2.0
    topn A out n 2.0
    trk  B trk n 1.0
    dbl  B dbl n 1.0
    vdd  B vdd n 1.0
    vss  A vss n 1.0
} {
    set y [track_y $channel $net $side]
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $port c m3
    port make [incr index]
}

file mkdir $out
select top cell
gds write $out/bootstrap_pair.gds
quit -noprompt
