# core layout: gm_cell column, sum_mirror at its left, C1 and C2 array at its right
# Run by magic with the kit's magicrc once gm_cell.gds and sum_mirror.gds are built.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set leaves [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
cd $out
file delete -force core.mag core.gds
drc off
gds read [file join $leaves gm_cell.gds]
gds read [file join $leaves sum_mirror.gds]
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc um {value} {
    return [expr {$value * 0.005}]
}

# box of a leaf's port label, in the leaf's own um
proc label_box {cell name} {
    load $cell
    box 1 1 1 1
    findlabel $name
    set found [box values]
    if {$found eq {1 1 1 1}} {
        error "$cell has no label $name"
    }
    return [lmap value $found {um $value}]
}

# leaf geometry
# Every gm_cell track runs the full width of the cell, so each net can be met at
# either end. The tracks stop 0.2 um inside the n-well, which sets the bounding box.
load gm_cell
select top cell
lassign [lmap value [box values] {um $value}] gm_left gm_bottom gm_right gm_top
set gm_width [expr {$gm_right - 0.2}]
foreach net {vdda vss pd pd_b io vx out vbn vbp vcn vcp} {
    lassign [label_box gm_cell $net] x1 y1 x2 y2
    set track($net) [expr {($y1 + $y2) / 2.0}]
}

set sum_ports {vdda vss pd pd_b n2 b_out c_out sum iout vcn vcp vct}
load sum_mirror
select top cell
lassign [lmap value [box values] {um $value}] sum_left sum_bottom sum_right sum_top
foreach net $sum_ports {
    lassign [label_box sum_mirror $net] x1 y1 x2 y2
    set strap_x($net) [expr {($x1 + $x2) / 2.0}]
    set strap_top($net) $y2
}

load core -force

# floorplan
# The three cells stand in one column in the same orientation, a at the bottom.
# sum_mirror sits at the bottom left with its straps facing the left channel.
# rows of cells keep 3.2 um between a cell's n-well and the next cell's p-tap ring
set gm_pitch [expr {ceil(($gm_top - $gm_bottom + 3.2) * 2.0) / 2.0}]
set gm_x 85.5
set core_bottom $gm_bottom
set line_x0 64.5
set line_pitch 1.0
set line_width 0.5
set wire 0.4
set via 0.3
set pad 0.4

# gm_cell port and core net of each instance
set shared {vss pd pd_b vbn vbp vcn vcp}
set own(a) {vdda vdda_a io io_a vx n2 out n1}
set own(b) {vdda vdda_b io io_b vx n1 out b_out}
set own(c) {vdda vdda_c io io_c vx n2 out c_out}

set index 0
foreach name {a b c} {
    set cell_y($name) [expr {$index * $gm_pitch}]
    box [format %.3fum $gm_x] [format %.3fum $cell_y($name)] [format %.3fum $gm_x] [format %.3fum $cell_y($name)]
    getcell gm_cell child 0 0 parent [format %.3fum $gm_x] [format %.3fum $cell_y($name)]
    identify Xgm_$name
    incr index
}
set cells_right [expr {$gm_x + $gm_width}]

set sum_x [expr {-$sum_left}]
set sum_y [expr {$core_bottom - $sum_bottom}]
box [format %.3fum $sum_x] [format %.3fum $sum_y] [format %.3fum $sum_x] [format %.3fum $sum_y]
getcell sum_mirror child 0 0 parent [format %.3fum $sum_x] [format %.3fum $sum_y]
identify Xsum

# left channel
# One metal2 line for each net, joined by metal3 from the cells' track ends and from
# the sum_mirror straps. Ports leave at the bottom edge.
set lines {vdda_sum sum iout vct vss pd pd_b vcn vcp vbn vbp n2 b_out c_out
    vdda_a io_a vdda_b io_b vdda_c io_c}
set ports {vdda_a vdda_b vdda_c vdda_sum vss pd pd_b n1 n2 io_a io_b io_c sum iout
    vbn vbp vcn vcp vct}
set index 0
foreach net $lines {
    set line_at($net) [expr {$line_x0 + $index * $line_pitch}]
    set taps($net) {}
    incr index
}

proc left_tap {net y x_end} {
    global line_at taps wire via pad
    set x $line_at($net)
    rect metal3 [expr {min($x, $x_end) - $pad / 2.0}] [expr {$y - $wire / 2.0}] \
        [expr {max($x, $x_end) + $pad / 2.0}] [expr {$y + $wire / 2.0}]
    square via2 $x $y $via
    lappend taps($net) $y
}

foreach name {a b c} {
    set nets {}
    foreach net $shared {
        lappend nets $net $net
    }
    foreach {port net} $own($name) {
        if {[info exists line_at($net)]} {
            lappend nets $port $net
        }
    }
    foreach {port net} $nets {
        left_tap $net [expr {$cell_y($name) + $track($port)}] [expr {$gm_x + 0.5}]
    }
}

# Each strap rises past the top of sum_mirror to its own row and turns right there,
# in rows clear of the cells' track ends.
set turn_y [expr {$sum_y + $sum_top + 1.05}]
foreach net $sum_ports {
    set core_net [expr {$net eq "vdda" ? "vdda_sum" : $net}]
    set x [expr {$sum_x + $strap_x($net)}]
    rect metal2 [expr {$x - 0.14}] [expr {$sum_y + $strap_top($net) - 0.1}] [expr {$x + 0.14}] $turn_y
    square metal2 $x $turn_y $pad
    square via2 $x $turn_y $via
    left_tap $core_net $turn_y $x
    set turn_y [expr {$turn_y + 0.9}]
}

foreach net $lines {
    set ys [lsort -real $taps($net)]
    set low [expr {[lindex $ys 0] - $pad / 2.0}]
    if {$net in $ports} {
        set low $core_bottom
    }
    set x $line_at($net)
    rect metal2 [expr {$x - $line_width / 2.0}] $low [expr {$x + $line_width / 2.0}] [expr {[lindex $ys end] + $pad / 2.0}]
}

# right channel
# The lead resistors stand next to the cells, then one metal4 collector for each
# plate net. The array's metal5 rows and the cells' metal3 ends land on them.
set collector_width 1.4
set index 0
foreach net {n1 n2 c1 c2} {
    set collector($net) [expr {$cells_right + 8.0 + $index * 2.4}]
    set reach($net) {}
    incr index
}

proc collector_tap {net y x_start} {
    global collector reach wire
    set x $collector($net)
    rect metal3 $x_start [expr {$y - $wire / 2.0}] [expr {$x + 0.3}] [expr {$y + $wire / 2.0}]
    square via3 $x $y 0.32
    lappend reach($net) $y
}

foreach {name port} {a out b vx a vx} {
    array set cell_net $own($name)
    collector_tap $cell_net($port) [expr {$cell_y($name) + $track($port)}] [expr {$cells_right - 0.5}]
}

# C1, C2 array
# Top plate net of every unit, top row first. The units of C2 sit about the array's
# centre, so the ratio of C2 to C1 holds over a gradient. d is a dummy with its top
# plate shorted to the bottom plate.
set plan {
    {d d  d  d  d  d  d}
    {d c1 c2 c1 n1 c1 d}
    {d c2 c1 c2 c1 c1 d}
    {d c1 n1 n2 c1 c2 d}
    {d c1 n1 c1 c2 c1 d}
    {d d  d  d  d  d  d}
}
set mim_pitch_x 33.6
set mim_pitch_y 31.5
set array_x [expr {$collector(c2) + $collector_width / 2.0 + 2.0 + 15.93}]
set array_y -3.5
set rows [llength $plan]
set columns [llength [lindex $plan 0]]

# metal5 row line of each net, as an offset from the row's centre
array set line_offset {c1 10.5 n1 3.5 c2 -3.5 n2 -10.5}

# Unit geometry about its centre: bottom plate metal3 to +-15.93 by +-15.2, top plate
# metal4 from -15.535 to 14.075, the bottom plate's metal4 tab at 15.43 to 15.91.
# Top plates reach metal5 through a tab left of the plate, because magic cannot
# stack via4 on the MiM contact.
set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set mim w 30
dict set mim l 30
set row 0
foreach units $plan {
    set cy [expr {$array_y + ($rows - 1 - $row) * $mim_pitch_y}]
    set column 0
    foreach net $units {
        set cx [expr {$array_x + $column * $mim_pitch_x}]
        set x0 [format %.3fum [expr {$cx - 15.93}]]
        set y0 [format %.3fum [expr {$cy - 15.2}]]
        box $x0 $y0 $x0 $y0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim_${row}_$column {*}$mim
        if {$net eq "d"} {
            rect metal4 [expr {$cx + 14.0}] [expr {$cy - 14.8}] [expr {$cx + 15.5}] [expr {$cy + 14.8}]
        } else {
            set y [expr {$cy + $line_offset($net)}]
            rect metal4 [expr {$cx - 17.135}] [expr {$y - 0.8}] [expr {$cx - 15.3}] [expr {$y + 0.8}]
            square via4 [expr {$cx - 16.33}] $y 1.18
            lappend row_reach($net,$y) $cx
        }
        incr column
    }
    incr row
}

# bottom plates joined into one vss sheet, which the cells' vss tracks reach
set sheet_left [expr {$array_x - 15.93}]
rect metal3 $sheet_left [expr {$array_y - 15.2}] \
    [expr {$array_x + ($columns - 1) * $mim_pitch_x + 15.93}] [expr {$array_y + ($rows - 1) * $mim_pitch_y + 15.2}]
foreach name {a b c} {
    set y [expr {$cell_y($name) + $track(vss)}]
    rect metal3 [expr {$cells_right - 0.5}] [expr {$y - $wire / 2.0}] [expr {$sheet_left + 0.5}] [expr {$y + $wire / 2.0}]
}

foreach key [array names row_reach] {
    lassign [split $key ,] net y
    set x_end [expr {[tcl::mathfunc::max {*}$row_reach($key)] - 15.5}]
    rect metal5 [expr {$collector($net) - 0.9}] [expr {$y - 0.8}] $x_end [expr {$y + 0.8}]
    square via4 $collector($net) $y 1.18
    lappend reach($net) $y
}

# lead resistors
# The generator's resistor reaches 1.005 um to each side and l/2 + 2.91 um up and
# down, with its terminals l/2 + 1.1 um and its ring bars l/2 + 2.645 um from the
# centre. Each p-tap ring is tied down to the vss end of cell a.
set vss_y [expr {$cell_y(a) + $track(vss)}]
set resistor_y 40.0
set resistor [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set resistor viagb 100
dict set resistor viagt 100
foreach {name l plus minus x} [list XR1 4.1 n1 c1 [expr {$cells_right + 2.5}] XR2 19 n2 c2 [expr {$cells_right + 5.1}]] {
    dict set resistor l $l
    set x0 [format %.3fum [expr {$x - 1.005}]]
    set y0 [format %.3fum [expr {$resistor_y - $l / 2.0 - 2.91}]]
    box $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$resistor
    lassign [lmap value [box values] {um $value}] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    foreach net [list $plus $minus] side {1 -1} {
        set y [expr {$yc + $side * ($l / 2.0 + 1.1)}]
        set xv [expr {$collector($net) - 0.8}]
        square metal1 $xc $y $pad
        square via1 $xc $y $via
        rect metal2 [expr {$xc - $pad / 2.0}] [expr {$y - $wire / 2.0}] [expr {$xv + $pad / 2.0}] [expr {$y + $wire / 2.0}]
        square via2 $xv $y $via
        collector_tap $net $y [expr {$xv - 0.2}]
    }
    set y [expr {$yc - $l / 2.0 - 2.645}]
    square metal1 $xc $y $pad
    square via1 $xc $y $via
    rect metal2 [expr {$xc - $wire / 2.0}] [expr {$vss_y - $pad / 2.0}] [expr {$xc + $wire / 2.0}] [expr {$y + $pad / 2.0}]
    square via2 $xc $vss_y $via
}

foreach net {n1 n2 c1 c2} {
    set ys [lsort -real $reach($net)]
    set low [expr {[lindex $ys 0] - 0.8}]
    if {$net in $ports} {
        set low $core_bottom
    }
    set x $collector($net)
    rect metal4 [expr {$x - $collector_width / 2.0}] $low [expr {$x + $collector_width / 2.0}] [expr {[lindex $ys end] + 0.8}]
}

# ports at the bottom edge
set order 1
foreach net $ports {
    if {$net eq "n1"} {
        set x $collector(n1)
        set layer metal4
        set half [expr {$collector_width / 2.0}]
    } else {
        set x $line_at($net)
        set layer metal2
        set half [expr {$line_width / 2.0}]
    }
    rect $layer [expr {$x - $half}] $core_bottom [expr {$x + $half}] [expr {$core_bottom + 0.5}]
    label $net c $layer
    port make $order
    incr order
}

select top cell
gds write core.gds
quit -noprompt
