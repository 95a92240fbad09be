# ==============================================================================
# csarray.tcl: common-centroid layout of the unit current-source array
# ==============================================================================

set units_file spice/ricfir_units.spice
set out_dir    build/layout

# grid of units inside the dummy ring, both counts odd
set rows    13
set columns 21

# Tile pitch and drain routing. Tracks keep within track_span of the column
# centre, clear of the source stacks at the tile edges.
set pitch_x     10.0
set pitch_y     14.0
set track_span  3.6
set drain_via_y 4.5
set bus_pitch   2.4
set bus_width   0.4

if {[catch {

# ------------------------------------------------------------------------------
# Unit counts and geometry
# ------------------------------------------------------------------------------

proc microns {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value all number]} {return $number}
    error "csarray: $value is not a length in um"
}

set stream [open $units_file]
set text [read $stream]
close $stream
foreach line [split $text "\n"] {
    if {![string match ".param *" $line]} continue
    foreach {all name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
        set param($name) $value
    }
}

set taps 0
while {[info exists param(units$taps)]} {
    lappend units $param(units$taps)
    incr taps
}
set total 0
foreach count $units {incr total $count}
if {$taps == 0 || $total != $param(units_total)} {
    error "csarray: unit counts in $units_file do not add up"
}
set fingers  $param(unit_fingers)
set finger_w [expr {[microns $param(unit_w)] / $fingers}]
set length   [microns $param(unit_l)]
if {$fingers != 2} {
    error "csarray: the tile is drawn for two fingers on a shared drain"
}

set half_rows [expr {$rows / 2}]
set half_cols [expr {$columns / 2}]
if {$rows % 2 == 0 || $columns % 2 == 0 || $rows * $columns - 1 < $total} {
    error "csarray: $rows x $columns grid cannot hold $total units about its centre"
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Every even tap is built of point pairs about the centre. An odd tap also
# takes a triplet (0, y), (a, s), (-a, -y - s) with s = floor(-y/2), so its
# centroid is the centre without the centre cell, and the triplets of a
# mirrored pair of odd taps are point images of each other. Small taps are
# placed first, nearest the middle column, where their tracks are shortest,
# and each tap fills its columns from one end so that one track serves both
# halves of a column.

for {set x -$half_cols} {$x <= $half_cols} {incr x} {
    for {set y -$half_rows} {$y <= $half_rows} {incr y} {
        set free($x,$y) 1
    }
}
unset free(0,0)

proc take {tap x y} {
    global free owner
    if {![info exists free($x,$y)]} {error "csarray: cell $x,$y taken twice"}
    unset free($x,$y)
    set owner($x,$y) $tap
}

# taps 1 to taps/2 leave at the top edge, the rest at the bottom
proc top_side {k} {
    global taps
    return [expr {$k < $taps / 2}]
}

# fewest units first, outer taps before inner ones of the same count
set tap_order {}
for {set k 0} {$k < $taps} {incr k} {
    lappend tap_order [list [lindex $units $k] [expr {min($k, $taps - 1 - $k)}] $k]
}
set tap_order [lmap entry [lsort -integer -index 0 [lsort -integer -index 1 $tap_order]] {
    lindex $entry 2
}]

# Centre rows of the triplets, even rows first. An odd row puts the two side
# cells of a triplet on neighbouring rows.
set centre_rows {}
for {set y 2} {$y <= $half_rows} {incr y 2} {lappend centre_rows $y}
for {set y 1} {$y <= $half_rows} {incr y 2} {lappend centre_rows $y}

set t 0
foreach k $tap_order {
    if {[lindex $units $k] % 2 == 0} continue
    set row [lindex $centre_rows [expr {$t / 2}]]
    if {$row eq ""} {error "csarray: too many odd taps for $rows rows"}
    set centre_y($k) [expr {[top_side $k] ? $row : -$row}]
    unset free(0,$centre_y($k))
    incr t
}

for {set y 1} {$y <= $half_rows} {incr y} {lappend pairs [list 0 $y]}
for {set x 1} {$x <= $half_cols} {incr x} {
    for {set y $half_rows} {$y >= -$half_rows} {incr y -1} {lappend pairs [list $x $y]}
}

foreach k $tap_order {
    set left [lindex $units $k]
    if {$left % 2} {
        set y $centre_y($k)
        set side_y  [expr {-$y / 2}]
        set other_y [expr {-$y - $side_y}]
        set a 0
        for {set x 1} {$x <= $half_cols && $a == 0} {incr x} {
            if {[info exists free($x,$side_y)] && [info exists free(-$x,$other_y)]} {set a $x}
        }
        if {$a == 0} {error "csarray: no room for the triplet of tap [expr {$k + 1}]"}
        set free(0,$y) 1
        take $k 0 $y
        take $k $a $side_y
        take $k -$a $other_y
        incr left -3
    }
    foreach cell $pairs {
        if {$left == 0} break
        lassign $cell x y
        set mx [expr {-$x}]
        set my [expr {-$y}]
        if {[info exists free($x,$y)] && [info exists free($mx,$my)]} {
            take $k $x $y
            take $k $mx $my
            incr left -2
        }
    }
    if {$left} {error "csarray: no room for tap [expr {$k + 1}]"}
}

# centroid check, in grid steps
for {set k 0} {$k < $taps} {incr k} {
    set sum_x($k) 0
    set sum_y($k) 0
    set square_x($k) 0
    set square_y($k) 0
    set placed($k) 0
}
foreach cell [array names owner] {
    lassign [split $cell ,] x y
    set k $owner($cell)
    incr sum_x($k) $x
    incr sum_y($k) $y
    incr square_x($k) [expr {$x * $x}]
    incr square_y($k) [expr {$y * $y}]
    incr placed($k)
}
for {set k 0} {$k < $taps} {incr k} {
    if {$sum_x($k) || $sum_y($k) || $placed($k) != [lindex $units $k]} {
        error "csarray: tap [expr {$k + 1}] is off the array centre"
    }
}

# Routing reads its own copy of the placement.
array set drain [array get owner]

# ------------------------------------------------------------------------------
# Drawing helpers (um, origin at the centre unit)
# ------------------------------------------------------------------------------

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Unit device from the kit generator
# ------------------------------------------------------------------------------

drc off
load csarray_unit
set device [magic::gencell_makecell sg13g2::sg13_lv_nmos w $finger_w l $length \
    nf $fingers m 1 guard 0 topc 1 botc 0 gate_ring 0 conn_gates 1 full_metal 1 \
    viasrc 0 viadrn 0 viagate 0 doports 0]

load $device
select top cell
lassign [box values] dev_x1 dev_y1 dev_x2 dev_y2
set rules $sg13g2::ruleset

# strips: drain in the middle, sources at both ends
set source_x     [expr {$length + 2 * [dict get $rules gate_to_diffcont]}]
set channel_top  [expr {$dev_y2 - [dict get $rules gate_to_polycont] \
                      - [dict get $rules contact_size] / 2 - [dict get $rules poly_surround]}]
set channel_bot  [expr {$dev_y1 + [dict get $rules gate_extension]}]
set strip_top    [expr {$channel_top - [dict get $rules diff_surround]}]
set strip_bot    [expr {$channel_bot + [dict get $rules diff_surround]}]
set gate_y       [expr {$channel_top + [dict get $rules gate_to_polycont]}]
set strip_half   0.13

# ------------------------------------------------------------------------------
# Tile: device, substrate tie and source stacks
# ------------------------------------------------------------------------------

load csarray_unit
place $device 0 0

# substrate tie under the device, strapped to both sources
set tie_y [expr {$dev_y1 - 0.575}]
rect psd [expr {-$source_x - 0.1}] [expr {$tie_y - 0.2}] [expr {$source_x + 0.1}] [expr {$tie_y + 0.2}]
rect psc [expr {-$source_x}] [expr {$tie_y - 0.1}] $source_x [expr {$tie_y + 0.1}]
rect metal1 [expr {-$source_x - $strip_half}] [expr {$tie_y - 0.15}] \
            [expr {$source_x + $strip_half}] [expr {$tie_y + 0.15}]

# Sources go straight up to TopMetal1, the same stack in every tile, so the
# mesh above alone sets the source difference between units.
set stack_y1 [expr {$strip_bot + 0.4}]
set stack_y2 -0.6
foreach side {-1 1} {
    set x [expr {$side * $source_x}]
    rect metal1 [expr {$x - $strip_half}] [expr {$tie_y + 0.15}] [expr {$x + $strip_half}] [expr {$strip_bot + 0.05}]
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - $strip_half}] [expr {$stack_y1 - 0.1}] [expr {$x + $strip_half}] [expr {$stack_y2 + 0.1}]
    }
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$x - 0.1}] $stack_y1 [expr {$x + 0.1}] $stack_y2
    }
    rect via5 [expr {$x - 0.31}] $stack_y1 [expr {$x + 0.31}] $stack_y2
}

# ------------------------------------------------------------------------------
# Array of tiles with the dummy ring
# ------------------------------------------------------------------------------

load csarray
set ring_x [expr {$half_cols + 1}]
set ring_y [expr {$half_rows + 1}]
for {set x -$ring_x} {$x <= $ring_x} {incr x} {
    for {set y -$ring_y} {$y <= $ring_y} {incr y} {
        place csarray_unit [expr {$x * $pitch_x}] [expr {$y * $pitch_y}]
        set cx [expr {$x * $pitch_x}]
        set cy [expr {$y * $pitch_y}]
        if {[info exists drain($x,$y)]} {
            rect metal1 [expr {$cx - $pitch_x / 2}] [expr {$cy + $gate_y - 0.08}] \
                        [expr {$cx + $pitch_x / 2}] [expr {$cy + $gate_y + 0.28}]
            rect via1 [expr {$cx - 0.5}] [expr {$cy + $gate_y}] [expr {$cx + 0.5}] [expr {$cy + $gate_y + 0.2}]
        } else {
            # Dummy: drain to the tie and gate to the sources. Off, and with
            # every terminal on vss, so that LVS drops it.
            rect metal1 [expr {$cx - $strip_half}] [expr {$cy + $tie_y}] \
                        [expr {$cx + $strip_half}] [expr {$cy + $strip_bot + 0.05}]
            foreach side {-1 1} {
                set sx [expr {$cx + $side * $source_x}]
                rect metal1 [expr {$sx - $strip_half}] [expr {$cy + $strip_top - 0.05}] \
                            [expr {$sx + $strip_half}] [expr {$cy + $gate_y + 0.08}]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Drain tracks on Metal3, one a tap in each column it uses
# ------------------------------------------------------------------------------

set edge_top [expr {$ring_y * $pitch_y + $gate_y + 0.28 + 1.5}]
set edge_bot [expr {-$ring_y * $pitch_y + $tie_y - 0.2 - 1.5}]

# buses nearest the array for the taps placed first
set rank_top 0
set rank_bottom 0
foreach k $tap_order {
    if {[top_side $k]} {
        set bus_y($k) [expr {$edge_top + $rank_top * $bus_pitch}]
        incr rank_top
    } else {
        set bus_y($k) [expr {$edge_bot - $rank_bottom * $bus_pitch}]
        incr rank_bottom
    }
}

# A top track and a bottom track that do not overlap share one position.
for {set x -$half_cols} {$x <= $half_cols} {incr x} {
    set tops {}
    set bottoms {}
    foreach k [lsort -integer -unique [lmap y [lsearch -all -inline -glob [array names drain] $x,*] {set drain($y)}]] {
        set ys {}
        for {set y -$half_rows} {$y <= $half_rows} {incr y} {
            if {[info exists drain($x,$y)] && $drain($x,$y) == $k} {lappend ys $y}
        }
        if {[top_side $k]} {
            lappend tops [list $k [tcl::mathfunc::min {*}$ys]]
        } else {
            lappend bottoms [list $k [tcl::mathfunc::max {*}$ys]]
        }
    }
    set lanes {}
    set bottoms [lsort -integer -index 1 $bottoms]
    foreach entry [lsort -integer -index 1 -decreasing $tops] {
        lassign $entry k low
        lassign [lindex $bottoms 0] partner high
        if {[llength $bottoms] && $high < $low - 1} {
            lappend lanes [list $k $partner]
            set bottoms [lrange $bottoms 1 end]
        } else {
            lappend lanes [list $k]
        }
    }
    foreach entry $bottoms {lappend lanes [list [lindex $entry 0]]}
    set lanes [lsort -command {apply {{a b} {expr {[lindex $a 0] - [lindex $b 0]}}}} $lanes]
    set step [expr {2.0 * $track_span / [llength $lanes]}]
    set lane 0
    foreach members $lanes {
        set offset [expr {-$track_span + ($lane + 0.5) * $step}]
        foreach k $members {set track($k,$x) [expr {$x * $pitch_x + $offset}]}
        incr lane
    }
}

for {set k 0} {$k < $taps} {incr k} {
    set track_um($k) 0.0
    set bus_um($k)   0.0
    set stub_um($k)  0.0
}

foreach cell [lsort [array names drain]] {
    lassign [split $cell ,] x y
    set k $drain($cell)
    set cx [expr {$x * $pitch_x}]
    set cy [expr {$y * $pitch_y + $drain_via_y}]
    set tx $track($k,$x)
    rect via1 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    rect metal2 [expr {min($cx, $tx) - 0.2}] [expr {$cy - 0.2}] [expr {max($cx, $tx) + 0.2}] [expr {$cy + 0.2}]
    rect via2 [expr {$tx - 0.1}] [expr {$cy - 0.1}] [expr {$tx + 0.1}] [expr {$cy + 0.1}]
    set stub_um($k) [expr {$stub_um($k) + abs($tx - $cx)}]
    if {![info exists reach($k,$x)]} {
        set reach($k,$x) $cy
    } elseif {[top_side $k]} {
        set reach($k,$x) [expr {min($reach($k,$x), $cy)}]
    } else {
        set reach($k,$x) [expr {max($reach($k,$x), $cy)}]
    }
}

foreach key [lsort [array names reach]] {
    lassign [split $key ,] k x
    set tx $track($k,$x)
    set end $reach($key)
    set bus $bus_y($k)
    set sign [expr {[top_side $k] ? 1 : -1}]
    rect metal3 [expr {$tx - 0.13}] [expr {$end - $sign * 0.2}] [expr {$tx + 0.13}] [expr {$bus + $sign * 0.2}]
    rect via2 [expr {$tx - 0.1}] [expr {$bus - 0.1}] [expr {$tx + 0.1}] [expr {$bus + 0.1}]
    set track_um($k) [expr {$track_um($k) + abs($bus - $end)}]
    lappend bus_x($k) $tx
}

# buses on Metal2 along the edge, each with its port
for {set k 0} {$k < $taps} {incr k} {
    set xs [lsort -real $bus_x($k)]
    set x1 [expr {[lindex $xs 0] - 0.5}]
    set x2 [expr {[lindex $xs end] + 0.5}]
    set y $bus_y($k)
    set bus_um($k) [expr {$x2 - $x1}]
    pin d[expr {$k + 1}] metal2 $x1 [expr {$y - $bus_width / 2}] $x2 [expr {$y + $bus_width / 2}]
}

# ------------------------------------------------------------------------------
# Gate lines to vb bars on both sides
# ------------------------------------------------------------------------------

# Metal1 joins the gates of each run of units, and a Metal2 line over it
# runs the whole row, across the dummies, to the bars.
set ring_edge [expr {$ring_x * $pitch_x + $pitch_x / 2}]
set bar_x1 [expr {$ring_edge + 1.0}]
set bar_x2 [expr {$bar_x1 + 1.6}]
for {set y -$half_rows} {$y <= $half_rows} {incr y} {
    set gy [expr {$y * $pitch_y + $gate_y}]
    rect metal2 -$bar_x2 [expr {$gy - 0.08}] $bar_x2 [expr {$gy + 0.28}]
}
foreach side {-1 1} {
    set y1 [expr {-$half_rows * $pitch_y + $gate_y - 0.5}]
    set y2 [expr { $half_rows * $pitch_y + $gate_y + 0.7}]
    pin vb metal2 [expr {$side * $bar_x1}] $y1 [expr {$side * $bar_x2}] $y2
}

# ------------------------------------------------------------------------------
# Source mesh: TopMetal1 rows fed from both sides, TopMetal2 straps
# ------------------------------------------------------------------------------

set row_y1   [expr {$tie_y - 0.425}]
set row_y2   [expr {$row_y1 + $pitch_y - 1.64}]
set feed_x1  [expr {$bar_x2 + 1.0}]
set feed_x2  [expr {$feed_x1 + 10.0}]
set mesh_y1  [expr {-$ring_y * $pitch_y + $row_y1}]
set mesh_y2  [expr { $ring_y * $pitch_y + $row_y2}]
for {set y -$ring_y} {$y <= $ring_y} {incr y} {
    set cy [expr {$y * $pitch_y}]
    rect metal6 -$feed_x2 [expr {$cy + $row_y1}] $feed_x2 [expr {$cy + $row_y2}]
}
foreach side {-1 1} {
    pin vss metal6 [expr {$side * $feed_x1}] $mesh_y1 [expr {$side * $feed_x2}] $mesh_y2
}

set strap_half 3.0
set strap_last [expr {4 * ($half_cols / 4)}]
for {set x -$strap_last} {$x <= $strap_last} {incr x 4} {
    set sx [expr {$x * $pitch_x}]
    rect metal7 [expr {$sx - $strap_half}] $mesh_y1 [expr {$sx + $strap_half}] $mesh_y2
    for {set y -$ring_y} {$y <= $ring_y} {incr y} {
        set cy [expr {$y * $pitch_y}]
        rect via6 [expr {$sx - $strap_half + 0.5}] [expr {$cy + $row_y1 + 0.5}] \
                  [expr {$sx + $strap_half - 0.5}] [expr {$cy + $row_y2 - 0.5}]
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

file mkdir $out_dir
select top cell
gds write $out_dir/csarray.gds

set report [open $out_dir/csarray_floorplan.txt w]
puts $report "# grid $rows x $columns units, pitch $pitch_x x $pitch_y um, one dummy ring"
puts $report "# tap units centroid_x_um centroid_y_um rms_x_um rms_y_um columns metal3_um metal2_bus_um metal2_stub_um side"
for {set k 0} {$k < $taps} {incr k} {
    set columns_used [llength $bus_x($k)]
    puts $report [format "%-3d %-5d %8.3f %8.3f %7.1f %7.1f %3d %8.1f %8.1f %8.1f %s" [expr {$k + 1}] \
        [lindex $units $k] [expr {$sum_x($k) * $pitch_x / $placed($k)}] \
        [expr {$sum_y($k) * $pitch_y / $placed($k)}] \
        [expr {sqrt(double($square_x($k)) / $placed($k)) * $pitch_x}] \
        [expr {sqrt(double($square_y($k)) / $placed($k)) * $pitch_y}] $columns_used \
        $track_um($k) $bus_um($k) $stub_um($k) [expr {[top_side $k] ? "top" : "bottom"}]]
}
puts $report "# map, top row first, tap number or .. for a dummy"
for {set y $half_rows} {$y >= -$half_rows} {incr y -1} {
    set line ""
    for {set x -$half_cols} {$x <= $half_cols} {incr x} {
        if {[info exists drain($x,$y)]} {
            append line [format " %2d" [expr {$drain($x,$y) + 1}]]
        } else {
            append line " .."
        }
    }
    puts $report $line
}
close $report

} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
