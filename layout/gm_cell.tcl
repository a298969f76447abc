# gm_cell layout: nfet row, track channel, pfet row in one n-well
# Run by magic with the kit's magicrc; writes build/layout/gm_cell.mag and .gds.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
file delete -force gm_cell.mag gm_cell.gds
load gm_cell -force
snap internal

# geometry rules in um
set gap 2.0
set track_pitch 0.9
set track_width 0.4
set pad 0.4
set via 0.3

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# centre and half extents of the cell just generated, which the box now frames
proc placed {} {
    lassign [box values] x1 y1 x2 y2
    set unit 0.005
    return [list [expr {($x1 + $x2) / 2.0 * $unit}] [expr {($y1 + $y2) / 2.0 * $unit}] \
        [expr {($x2 - $x1) / 2.0 * $unit}] [expr {($y2 - $y1) / 2.0 * $unit}]]
}

# terminal records: net x y layer-of-strap
set terminals {}
set tap_columns {}
set lowest 0.0

proc terminal {net x y kind} {
    global terminals
    lappend terminals [list $net $x $y $kind]
}

# device placement
# Each device is drawn by the kit's generator without its own guard ring and
# lined up on the channel side of its row. Its source, drain and gate are
# brought to the channel edge of the device and recorded as terminals.
proc mos {row name model w l d g s} {
    global cursor gap pad via
    upvar #0 row_edge_$row edge
    set half_l [expr {$l / 2.0}]
    set half_w [expr {$w / 2.0}]
    # half extents of the generator's cell as magic places it
    set p [sky130::sky130_fd_pr__${model}_defaults]
    if {[string match nfet* $model]} {
        set hx [expr {$half_l + 0.29}]
        set hy [expr {$half_w + 0.44}]
        set gate_inner [expr {$half_w + 0.16}]
    } else {
        set hx [expr {$half_l + 0.47}]
        set hy [expr {$half_w + 0.5}]
        set gate_inner [expr {$half_w + 0.205}]
    }
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    set x0 $cursor($row)
    # nfet row hangs below its edge, pfet row stands on it
    set sign [expr {$row eq "n" ? 1 : -1}]
    set yc [expr {$edge - $sign * $hy}]
    box [format %.3fum $x0] [format %.3fum [expr {$yc - $hy}]] [format %.3fum $x0] [format %.3fum [expr {$yc - $hy}]]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    lassign [placed] xc yc hx hy

    # Short devices get their source and drain vias moved out by a stub, so
    # the three straps keep metal spacing.
    set stub [expr {$l < 2 ? 0.6 : 0.0}]
    set strip [expr {$half_l + 0.145}]
    set via_y [expr {$yc + $sign * ($half_w - $pad / 2.0)}]
    foreach {net side} [list $s -1 $d 1] {
        set xs [expr {$xc + $side * $strip}]
        set xv [expr {$xc + $side * ($strip + $stub)}]
        if {$stub > 0} {
            # the stub keeps to the outer side of its strip
            set inner [expr {$xs - $side * 0.115}]
            set outer [expr {$xv + $side * $pad / 2.0}]
            rect metal1 [expr {min($inner, $outer)}] [expr {$via_y - $pad / 2.0}] \
                [expr {max($inner, $outer)}] [expr {$via_y + $pad / 2.0}]
        } else {
            square metal1 $xs $via_y $pad
        }
        terminal $net $xv $via_y $row
    }
    set gate_y [expr {$yc + $sign * ($gate_inner + $pad / 2.0)}]
    square metal1 $xc $gate_y $pad
    terminal $g $xc $gate_y $row

    # The far gate contact of a short device is too small a metal1 island alone.
    square metal1 $xc [expr {$yc - $sign * ($gate_inner + $pad / 2.0)}] $pad

    set cursor($row) [expr {$x0 + 2 * $hx + $stub + $gap}]
    global lowest
    set lowest [expr {min($lowest, $yc - $hy)}]
    if {$row eq "n"} {
        global tap_columns
        lappend tap_columns [expr {$cursor($row) - $gap / 2.0}]
    }
}

# A wide device is drawn as equal parallel parts, which LVS merges back.
proc mos_parts {parts row name model w l d g s} {
    for {set k 0} {$k < $parts} {incr k} {
        mos $row ${name}_$k $model [expr {double($w) / $parts}] $l $d $g $s
    }
}

proc resistor {row name l plus minus} {
    global cursor gap pad
    upvar #0 row_edge_$row edge
    set hx 0.635
    set hy [expr {$l / 2.0 + 2.28}]
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p guard 0
    set x0 [expr {$cursor($row) + 0.0}]
    set yc [expr {$edge - $hy}]
    box [format %.3fum $x0] [format %.3fum [expr {$yc - $hy}]] [format %.3fum $x0] [format %.3fum [expr {$yc - $hy}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    lassign [placed] xc yc hx hy

    # The far terminal is taken round the body by a side strap.
    set y_top [expr {$yc + $l / 2.0 + 1.1}]
    set y_bottom [expr {$yc - $l / 2.0 - 1.1}]
    square metal1 $xc $y_top $pad
    terminal $plus $xc $y_top $row
    set xside [expr {$xc + 1.3}]
    rect metal1 [expr {$xc - $pad / 2.0}] [expr {$y_bottom - $pad / 2.0}] [expr {$xside + $pad / 2.0}] [expr {$y_bottom + $pad / 2.0}]
    terminal $minus $xside $y_bottom $row
    set cursor($row) [expr {$x0 + 2 * $hx + 1.5 + $gap}]
    global lowest
    set lowest [expr {min($lowest, $yc - $hy)}]
}

proc tap_strip {kind x1 y1 x2 y2} {
    # diffusion, one row of contacts, local interconnect and metal1
    set ym [expr {($y1 + $y2) / 2.0}]
    set xm1 [expr {$x1 + 0.2}]
    set xm2 [expr {$x2 - 0.2}]
    if {[expr {$x2 - $x1}] < [expr {$y2 - $y1}]} {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect ${kind}subdiff $x1 $y1 $x2 $y2
        rect ${kind}subdiffcont [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect li [expr {$xc - 0.165}] [expr {$y1 + 0.12}] [expr {$xc + 0.165}] [expr {$y2 - 0.12}]
        rect viali [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect metal1 [expr {$xc - 0.175}] [expr {$y1 + 0.12}] [expr {$xc + 0.175}] [expr {$y2 - 0.12}]
    } else {
        rect ${kind}subdiff $x1 $y1 $x2 $y2
        rect ${kind}subdiffcont $xm1 [expr {$ym - 0.085}] $xm2 [expr {$ym + 0.085}]
        rect li [expr {$x1 + 0.12}] [expr {$ym - 0.165}] [expr {$x2 - 0.12}] [expr {$ym + 0.165}]
        rect viali $xm1 [expr {$ym - 0.085}] $xm2 [expr {$ym + 0.085}]
        rect metal1 [expr {$x1 + 0.12}] [expr {$ym - 0.175}] [expr {$x2 - 0.12}] [expr {$ym + 0.175}]
    }
}

proc ring {kind x1 y1 x2 y2} {
    tap_strip $kind $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap_strip $kind $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap_strip $kind $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap_strip $kind [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# rows
# The nfet row hangs from y = 0; the channel and the pfet row sit above it.
set nets {vss exs r p4k a b q d2 g ld d2z yr kb ol out vx pd pd_b io ex exk p4 oh oxk ak vbn vbp vcn vcp vdda}
set track_count [llength $nets]
set index 0
foreach net $nets {
    set track_y($net) [expr {2.2 + $index * $track_pitch}]
    incr index
}
set top_track [expr {2.2 + ($track_count - 1) * $track_pitch}]
set row_edge_n 0.0
set row_edge_p [expr {$top_track + 2.4}]
set cursor(n) 1.5
set cursor(p) 1.5

# nfet row
# ME sits beside its exact copy M1; the loop units M4, M2, M3 and the output
# pair follow in one group.
mos n CY1 nfet_01v8_lvt 9 20 vss yr vss
mos n CY2 nfet_01v8_lvt 9 20 vss yr vss
mos_parts 4 n MRS nfet_01v8 40 1 r yr vss
mos n MRF nfet_01v8 8 4 yr vbn r
mos n MKS nfet_01v8 8 4 kb vbn r
mos n DY nfet_01v8 1 0.15 yr pd vss
mos n SE nfet_01v8 4 0.15 ex pd_b exs
mos n ME nfet_01v8 3 10 exs vx r
mos n M1 nfet_01v8 3 10 a a r
mos n M4 nfet_01v8 3 10 p4k b r
mos n M2 nfet_01v8 3 10 d2 a q
mos n M3 nfet_01v8 3 10 b b q
mos n MO1 nfet_01v8 3 10 ol b r
mos n MO2 nfet_01v8 3 10 ol b r
mos n MLD nfet_01v8 3 4 ld ld vss
mos n MLB nfet_01v8 3 4 g ld vss
mos n MLS nfet_01v8_lvt 10 0.5 vdda d2 g
mos_parts 8 n MQ nfet_01v8 160 0.5 q g vss
mos n DD nfet_01v8 1 0.15 d2 pd vss
mos_parts 8 n KN nfet_01v8_lvt 80 1 out b ol
mos_parts 4 n K4 nfet_01v8_lvt 40 1 p4 b p4k
mos n CD nfet_01v8_lvt 18 20 vss d2z vss
resistor n RZ 20 d2z d2

# pfet row
# Each mirror pair is interleaved A B B A about its centre.
mos p PBF pfet_01v8_lvt 10 6 yr vbp vdda
mos p UX pfet_01v8 1 0.15 ex pd_b vdda
mos_parts 2 p PA1 pfet_01v8_lvt 18 6 ak ex vdda
mos_parts 2 p PX1 pfet_01v8_lvt 18 6 exk ex vdda
mos_parts 2 p PX2 pfet_01v8_lvt 18 6 exk ex vdda
mos_parts 2 p PA2 pfet_01v8_lvt 18 6 ak ex vdda
mos_parts 2 p PXO pfet_01v8_lvt 18 6 oxk ex vdda
mos_parts 4 p KX pfet_01v8_lvt 40 1 ex kb exk
mos_parts 4 p KA pfet_01v8_lvt 40 1 a kb ak
mos_parts 2 p KXO pfet_01v8_lvt 20 1 out kb oxk
mos_parts 4 p PIO pfet_01v8_lvt 40 4 oh io vdda
mos_parts 4 p PB1 pfet_01v8_lvt 40 4 b io vdda
mos_parts 4 p PI1 pfet_01v8_lvt 40 4 io io vdda
mos_parts 4 p PI2 pfet_01v8_lvt 40 4 io io vdda
mos_parts 4 p PB2 pfet_01v8_lvt 40 4 b io vdda
mos p UI pfet_01v8 1 0.15 io pd_b vdda
mos_parts 2 p P4C1 pfet_01v8_lvt 20 3 d2 p4 vdda
mos_parts 2 p P41 pfet_01v8_lvt 20 3 p4 p4 vdda
mos_parts 2 p P42 pfet_01v8_lvt 20 3 p4 p4 vdda
mos_parts 2 p P4C2 pfet_01v8_lvt 20 3 d2 p4 vdda
mos p P4D pfet_01v8_lvt 10 3 ld p4 vdda
mos p U4 pfet_01v8 1 0.15 p4 pd_b vdda
mos p MKB pfet_01v8_lvt 2 10 kb kb vdda
mos_parts 2 p KP pfet_01v8_lvt 20 1 out kb oh

# extents
set width [expr {max($cursor(n), $cursor(p)) - $gap + 1.5}]
set n_bottom [expr {$lowest - 0.7}]
set p_top [expr {$row_edge_p + 11.6}]

# guard rings
# The p-tap ring closes round the nfet row; its top side runs under the channel.
ring p 0.0 [expr {$n_bottom - 0.5}] $width 1.2
ring n 0.0 [expr {$row_edge_p - 1.5}] $width [expr {$p_top + 0.5}]
# Tall devices sit more than 15 um from the ring, so every gap of the nfet
# row carries its own tap column.
foreach x $tap_columns {
    tap_strip p [expr {$x - 0.25}] [expr {$n_bottom - 0.5}] [expr {$x + 0.25}] 1.2
}
rect nwell -0.2 [expr {$row_edge_p - 1.7}] [expr {$width + 0.2}] [expr {$p_top + 0.7}]

# tracks
foreach net $nets {
    set y $track_y($net)
    rect metal3 0.0 [expr {$y - $track_width / 2.0}] $width [expr {$y + $track_width / 2.0}]
}

# straps
# nfet terminals rise on metal2, pfet terminals fall on metal4, so the two rows
# never share a strap layer.
foreach item $terminals {
    lassign $item net x y row
    set ty $track_y($net)
    square via1 $x $y $via
    square metal2 $x $y $pad
    if {$row eq "n"} {
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
        square metal2 $x $ty $pad
        square via2 $x $ty $via
    } else {
        # magic does not stack its vias, so each one steps down 0.6 um
        set y2 [expr {$y - 0.6}]
        set y3 [expr {$y - 1.2}]
        rect metal2 [expr {$x - 0.2}] [expr {$y2 - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        square via2 $x $y2 $via
        rect metal3 [expr {$x - 0.25}] [expr {$y3 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
        square via3 $x $y3 0.32
        rect metal4 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$y3 + 0.2}]
        square via3 $x $ty 0.32
    }
}

# ring ties
# Each ring reaches its supply track on metal2 at the left and right ends,
# outside every device strap.
foreach x [list 0.25 [expr {$width - 0.25}]] {
    square via1 $x 0.95 $via
    rect metal2 [expr {$x - 0.2}] 0.75 [expr {$x + 0.2}] [expr {$track_y(vss) + 0.2}]
    square via2 $x $track_y(vss) $via
    set yn [expr {$row_edge_p - 1.25}]
    square via1 $x $yn $via
    rect metal2 [expr {$x - 0.2}] [expr {$track_y(vdda) - 0.2}] [expr {$x + 0.2}] [expr {$yn + 0.2}]
    square via2 $x $track_y(vdda) $via
}

# ports on their tracks
set order 1
foreach net {vdda vss pd pd_b io vx out vbn vbp vcn vcp} {
    set y $track_y($net)
    box 0.6um [format %.3fum [expr {$y - 0.15}]] 1.2um [format %.3fum [expr {$y + 0.15}]]
    label $net c metal3
    port make $order
    incr order
}

select top cell
save gm_cell
gds write gm_cell.gds
quit -noprompt
