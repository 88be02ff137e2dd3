# CDAC unit array of one side: 512 MIM units in common centroid, in a ring of dummy units

# The kit's 2 x 2 um cap_mim_m3_1 is turned a quarter so that its bottom plate
# contact runs along the top of the unit. Columns join the bottom plates on
# metal3, rows join the top plates on metal4.
set pitch_x 3.54
set pitch_y 5.0
set out build/layout

# Left half, columns 1 to 16 from the edge in, as group and units from row 1
# up. The right half is its point image about the centre of the array.
set left_half {
    {b1 8 a1 8} {a1 16} {b1 16} {a1 16} {b1 16} {a1 16} {b1 16} {a1 8 b1 8}
    {a2 16} {b2 16} {a2 16} {b2 16} {a3 16} {b3 16}
    {b4 8 a4 8}
    {a5 4 a6 2 a7 1 a8 1 u9 1 b7 1 b6 2 b5 4}
}
# a single unit can't be its own image, so the four in the middle pair up
array set image {a8 b8 b8 a8 u9 term term u9}

set ports {top p_a1 p_a2 p_a3 p_a4 p_a5 p_a6 p_a7 p_a8
           p_b1 p_b2 p_b3 p_b4 p_b5 p_b6 p_b7 p_b8 p_u9 vss}

# unit outline from its origin, after the turn
set plate_half 1.2
set plate_low -1.93
set plate_high 1.93
set cap_low -1.73
set top_half 0.805
set top_low -1.535
set top_high 0.075
set strip_half 1.14
set strip_low 1.43
set strip_high 1.91
# plate via2, between the capacitor and the contact strip
set via_y 0.85

# Bottom-plate routes run on metal2 under their column's metal3, which keeps
# them out of sight of the top plate. A column takes six; a centre column's
# top pieces move to the next column out.
set route_pitch 0.36
set column_routes 6

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um \
        [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}

proc column_x {column} {return [expr {($column - 16.5)*$::pitch_x}]}
proc row_y {row} {return [expr {($row - 8.5)*$::pitch_y}]}

proc plate {group} {
    if {$group in {dummy term}} {return vss}
    return p_$group
}

proc pin {name layer x y} {
    box values [expr {$x-0.07}]um [expr {$y}]um [expr {$x+0.07}]um [expr {$y+0.14}]um
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

# placement

for {set column 0} {$column <= 33} {incr column} {
    for {set row 0} {$row <= 17} {incr row} {set group($column,$row) dummy}
}
set column 1
foreach stack $left_half {
    set row 1
    foreach {name units} $stack {
        for {set i 0} {$i < $units} {incr i} {
            set group($column,$row) $name
            set mirror [expr {[info exists image($name)] ? $image($name) : $name}]
            set group([expr {33 - $column}],[expr {17 - $row}]) $mirror
            incr row
        }
    }
    incr column
}

# centroids, in pitches from the centre
foreach key [array names group] {
    lassign [split $key ,] column row
    set name $group($key)
    if {$name eq "dummy"} continue
    lappend spread($name) [list [expr {$column - 16.5}] [expr {$row - 8.5}]]
}
set worst 0
foreach name [lsort -dictionary [array names spread]] {
    set dx 0
    set dy 0
    foreach point $spread($name) {
        set dx [expr {$dx + [lindex $point 0]}]
        set dy [expr {$dy + [lindex $point 1]}]
    }
    set count [llength $spread($name)]
    set dx [expr {$dx/$count}]
    set dy [expr {$dy/$count}]
    puts [format "centroid %-5s %3d units  dx %+.2f  dy %+.2f pitches" $name $count $dx $dy]
    set worst [expr {max($worst, abs($dx), abs($dy))}]
}
if {$worst > 0.5} {
    puts stderr "centroid off by $worst pitches"
    exit 1
}

# layout

drc off
snap internal
load cdac_array
box values 0 0 0 0

set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w 2
dict set parameters l 2
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 first {*}$parameters
set unit [lindex [cellname list children cdac_array] 0]
select cell first
delete
select clear

# Every unit is its own instance, so each extracts as a device with its own
# mismatch. Magic's 270 turns the cell a quarter anticlockwise.
for {set column 0} {$column <= 33} {incr column} {
    for {set row 0} {$row <= 17} {incr row} {
        getcell $unit 270 child 0 0 parent [column_x $column]um [row_y $row]um
    }
}

# bottom plates: runs of one net along a column share their metal3
for {set column 0} {$column <= 33} {incr column} {
    set x [column_x $column]
    set start 0
    for {set row 1} {$row <= 18} {incr row} {
        if {$row <= 17 && [plate $group($column,$row)] eq [plate $group($column,$start)]} continue
        set name $group($column,$start)
        rect m3 [expr {$x-$plate_half}] [expr {[row_y $start]+$plate_low}] \
            [expr {$x+$plate_half}] [expr {[row_y [expr {$row-1}]]+$plate_high}]
        if {$name ne "dummy" && $column >= 1 && $column <= 32} {
            lappend pieces($column) [list $name $start]
        }
        set start $row
    }
}

# dummy ring: top plates tied down to their own contact strip, rows bridged on metal3
foreach key [array names group] {
    if {$group($key) ne "dummy"} continue
    lassign [split $key ,] column row
    set x [column_x $column]
    set y [row_y $row]
    rect m4 [expr {$x-0.3}] [expr {$y+$top_high}] [expr {$x+0.3}] [expr {$y+$strip_low}]
}
foreach row {0 17} {
    for {set column 0} {$column < 33} {incr column} {
        if {$group($column,$row) ne "dummy" || $group([expr {$column+1}],$row) ne "dummy"} continue
        set y [row_y $row]
        rect m3 [expr {[column_x $column]+$plate_half}] [expr {$y+$plate_low}] \
            [expr {[column_x [expr {$column+1}]]-$plate_half}] [expr {$y+$plate_high}]
    }
}

# route slots, own pieces first from the outer side, then the pieces moved in
foreach column [lsort -integer [array names pieces]] {
    set outward [expr {$column <= 16 ? -1 : 1}]
    set own [lrange $pieces($column) 0 [expr {$column_routes - 1}]]
    set moved [lreverse [lrange $pieces($column) $column_routes end]]
    foreach piece $own {lappend slots($column) [list {*}$piece $column]}
    foreach piece $moved {lappend slots([expr {$column + $outward}]) [list {*}$piece $column]}
}

# The bus tracks below the dummy row clear its capacitors by capm.11.
set track_top [expr {[row_y 0] + $cap_low - 1.34 - 0.2}]
set tracks {}
foreach port $ports {
    set count 0
    foreach column [array names slots] {
        foreach slot $slots($column) {
            if {[plate [lindex $slot 0]] eq $port} {incr count}
        }
    }
    if {$count > 1} {lappend tracks $port}
}
set bottom [expr {$track_top - 0.7*[llength $tracks] - 0.3}]

# routes: via2 into the piece's lowest unit, a jog if it moved, then down
foreach column [array names slots] {
    set outward [expr {$column <= 16 ? -1 : 1}]
    set count [llength $slots($column)]
    set k 0
    foreach slot $slots($column) {
        lassign $slot name row source
        set net [plate $name]
        set x [expr {[column_x $column] + $outward*($count - 1 - 2*$k)*$route_pitch/2}]
        incr k
        set y [expr {[row_y $row] + $via_y}]
        set via_x [expr {$source == $column ? $x : [column_x $source] + $outward*0.9}]
        via2 $via_x $y
        if {$via_x != $x} {
            rect m2 [expr {min($via_x,$x)-0.07}] [expr {$y-0.07}] [expr {max($via_x,$x)+0.07}] [expr {$y+0.07}]
        }

        # the terminating unit goes to the dummy row above the tracks
        if {$net eq "vss"} {
            set end [expr {[row_y 0] + $via_y}]
            via2 $x $end
        } else {
            set end $bottom
            set index [lsearch $tracks $net]
            if {$index >= 0} {
                via2 $x [expr {$track_top - 0.2 - 0.7*$index}]
                lappend track_x($net) $x
            }
            lappend pin_x($net) $x
        }
        rect m2 [expr {$x-0.07}] $end [expr {$x+0.07}] $y
    }
}

# bus tracks on metal3
foreach net $tracks {
    set y [expr {$track_top - 0.2 - 0.7*[lsearch $tracks $net]}]
    rect m3 [expr {[tcl::mathfunc::min {*}$track_x($net)]-0.3}] [expr {$y-0.2}] \
        [expr {[tcl::mathfunc::max {*}$track_x($net)]+0.3}] [expr {$y+0.2}]
}

# Top plates: one metal4 strap for each row. At the ends it steps down
# beside the top plate of the side dummy, which is on vss, and runs out
# under it to a spine. The step is kept as close to the dummy as metal4
# spacing allows, because it couples to the outer column's bottom plate.
set left [column_x 0]
set right [column_x 33]
set spine 0.8
set spine_in [expr {$strip_half + 0.3}]
set spine_out [expr {$spine_in + $spine}]
set step_in [expr {$top_half + 0.3}]
set step_out [expr {$step_in + 0.3}]
for {set row 1} {$row <= 16} {incr row} {
    set y [row_y $row]
    set band_high [expr {$y + $top_low - 0.3}]
    set band_low [expr {$band_high - 0.3}]
    rect m4 [expr {$left+$step_in}] [expr {$y+$top_low}] [expr {$right-$step_in}] [expr {$y+$top_high}]
    foreach side {1 -1} edge [list $left $right] {
        rect m4 [expr {$edge+$side*$step_in}] $band_low [expr {$edge+$side*$step_out}] [expr {$y+$top_high}]
        rect m4 [expr {$edge-$side*$spine_out}] $band_low [expr {$edge+$side*$step_out}] $band_high
    }
}
set bus_low [expr {[row_y 17] + $strip_high + 0.3}]
set bus_high [expr {$bus_low + $spine}]
set spine_low [expr {[row_y 1] + $top_low - 0.6}]
rect m4 [expr {$left-$spine_out}] $spine_low [expr {$left-$spine_in}] $bus_high
rect m4 [expr {$right+$spine_in}] $spine_low [expr {$right+$spine_out}] $bus_high
rect m4 [expr {$left-$spine_out}] $bus_low [expr {$right+$spine_out}] $bus_high

# vss leaves from the corner dummy
via2 $left [expr {[row_y 0] + $via_y}]
rect m2 [expr {$left-0.07}] $bottom [expr {$left+0.07}] [expr {[row_y 0] + $via_y}]

# substrate tap left of the vss exit, so the substrate under the array is vss
set tap_x [expr {$left - 2.5}]
set tap_y [expr {$bottom + 0.6}]
rect psubdiff [expr {$tap_x-0.31}] [expr {$tap_y-0.31}] [expr {$tap_x+0.31}] [expr {$tap_y+0.31}]
rect psubdiffcont [expr {$tap_x-0.085}] [expr {$tap_y-0.085}] [expr {$tap_x+0.085}] [expr {$tap_y+0.085}]
rect li [expr {$tap_x-0.17}] [expr {$tap_y-0.17}] [expr {$tap_x+0.17}] [expr {$tap_y+0.17}]
rect mcon [expr {$tap_x-0.085}] [expr {$tap_y-0.085}] [expr {$tap_x+0.085}] [expr {$tap_y+0.085}]
rect m1 [expr {$tap_x-0.16}] [expr {$tap_y-0.16}] [expr {$tap_x+0.16}] [expr {$tap_y+0.16}]
rect via1 [expr {$tap_x-0.13}] [expr {$tap_y-0.13}] [expr {$tap_x+0.13}] [expr {$tap_y+0.13}]
rect m2 [expr {$tap_x-0.16}] [expr {$tap_y-0.16}] [expr {$left+0.07}] [expr {$tap_y+0.16}]

# ports, at the bottom edge but for the top plate
pin top m4 0 [expr {$bus_low + 0.3}]
foreach net [array names pin_x] {
    set nearest [lsort -real -index 0 [lmap x $pin_x($net) {list [expr {abs($x)}] $x}]]
    pin $net m2 [lindex $nearest 0 1] $bottom
}
pin vss m2 $left $bottom

file mkdir $out
select top cell
gds write $out/cdac_array.gds
quit -noprompt
