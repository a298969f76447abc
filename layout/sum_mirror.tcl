# sum_mirror layout: kit devices in rows, met2 stubs to met3 tracks, met2 straps at the right
#
# Run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/sum_mirror.tcl
# Coordinates are Magic internal units (5 nm).

snap internal
drc off
load sum_mirror

# device units: kit generator, W and L in um
# Terminal offsets below follow the generator's geometry for nf=1 with a guard ring:
# source and drain strips at l/2 + 29 from the centre, gate bars at w/2 + 55, ring bars
# at w/2 + 157 (nfet) or w/2 + 166 (pfet), ring sides at l/2 + 143.
set kind(n33) {sky130_fd_pr__nfet_01v8 3 3}
set kind(n101) {sky130_fd_pr__nfet_01v8 10 1}
set kind(nsw) {sky130_fd_pr__nfet_01v8 1 0.15}
set kind(p353) {sky130_fd_pr__pfet_01v8_lvt 3.5 3}
set kind(p201) {sky130_fd_pr__pfet_01v8_lvt 20 1}
set kind(p106) {sky130_fd_pr__pfet_01v8_lvt 10 6}
set kind(psw) {sky130_fd_pr__pfet_01v8 1 0.15}

# Rows from top to bottom. Each row holds groups of abutted units that share their guard
# rings; a device is {name kind source drain gate}. sd and gate say which channel, above
# (up) or below (down) the row, takes the source and drain stubs and the gate stub.
# Dummies have every terminal on the rail, so LVS drops them.
set rows {
  A up down {
    {{DA0 p353 vdda vdda vdda} {PB1 p353 vdda pbx b_out} {PBC1 p353 vdda bk b_out}
     {PBC2 p353 vdda bk b_out} {PB2 p353 vdda pbx b_out} {DA1 p353 vdda vdda vdda}
     {PC1 p353 vdda pcx c_out} {PCC1 p353 vdda pccx c_out} {PCC2 p353 vdda pccx c_out}
     {PC2 p353 vdda pcx c_out} {DA2 p353 vdda vdda vdda}}
  }
  B up down {
    {{KPB1 p201 pbx b_out vct} {KPB2 p201 pbx b_out vct} {KB1 p201 bk n2 vct}
     {KB2 p201 bk n2 vct} {KPC1 p201 pcx c_out vct} {KPC2 p201 pcx c_out vct}
     {KPCC1 p201 pccx nc vct} {KPCC2 p201 pccx nc vct} {KPS1 p201 psx sd vcp}
     {KPS2 p201 psx sd vcp} {KPO1 p201 pox iout vcp} {KPO2 p201 pox iout vcp}
     {KPO3 p201 pox iout vcp} {KPO4 p201 pox iout vcp}}
  }
  F1 up up {
    {{DF0 p106 vdda vdda vdda} {PO1 p106 vdda pox sd} {PS1 p106 vdda psx sd}
     {PO2 p106 vdda pox sd} {DF1 p106 vdda vdda vdda}}
  }
  F2 down down {
    {{DF2 p106 vdda vdda vdda} {PO3 p106 vdda pox sd} {PS2 p106 vdda psx sd}
     {PO4 p106 vdda pox sd} {DF3 p106 vdda vdda vdda}}
  }
  C1 up up {
    {{DC0 n33 vss vss vss} {NS1A n33 vss sum nc} {NS2A n33 vss sum nc} {NCA n33 vss nc nc}
     {NN2A n33 vss ck nc} {NS3A n33 vss sum nc} {NS4A n33 vss sum nc} {DC1 n33 vss vss vss}}
  }
  C2 down down {
    {{DC2 n33 vss vss vss} {NS4B n33 vss sum nc} {NS3B n33 vss sum nc} {NN2B n33 vss ck nc}
     {NCB n33 vss nc nc} {NS2B n33 vss sum nc} {NS1B n33 vss sum nc} {DC3 n33 vss vss vss}}
  }
  D up down {
    {{KC n101 ck n2 vcn} {KS n101 sum sd vcn}}
    {{DC nsw vss nc pd}}
  }
  E up down {
    {{UB psw vdda b_out pd_b} {UC psw vdda c_out pd_b} {US psw vdda sd pd_b}}
  }
}
set rail(A) vdda
set rail(B) vdda
set rail(F1) vdda
set rail(F2) vdda
set rail(C1) vss
set rail(C2) vss
set rail(D) vss
set rail(E) vdda
set ports {vdda vss pd pd_b n2 b_out c_out sum iout vcn vcp vct}

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
  box $x1 $y1 $x2 $y2
  paint $layer
}

# via1 on a vertical strip (source, drain) or on a horizontal bar (gate, ring)
proc via1 {x y {bar 0}} {
  if {$bar} {set ax 32; set ay 26} else {set ax 26; set ay 32}
  rect metal1 [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
  rect metal2 [expr {$x-$ax}] [expr {$y-$ay}] [expr {$x+$ax}] [expr {$y+$ay}]
  rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

proc via2 {x y} {
  rect metal2 [expr {$x-28}] [expr {$y-37}] [expr {$x+28}] [expr {$y+37}]
  rect metal3 [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}]
  rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}

proc stub {x y0 y1 {half 15}} {
  rect metal2 [expr {$x-$half}] [expr {min($y0,$y1)}] [expr {$x+$half}] [expr {max($y0,$y1)}]
}

# channels: the nets that each one carries, in order of first use
proc use_net {channel net} {
  global tracks
  if {![info exists tracks($channel)] || [lsearch -exact $tracks($channel) $net] < 0} {
    lappend tracks($channel) $net
  }
}

foreach {row sd gate groups} $rows {
  use_net $row:$sd $rail($row)
  foreach group $groups {
    foreach device $group {
      lassign $device name unit source drain gatenet
      use_net $row:$sd $source
      use_net $row:$sd $drain
      use_net $row:$gate $gatenet
    }
  }
}

# The rail's track goes between b_out and c_out, which would otherwise run side by side
# along row A.
set tracks(A:down) {b_out vdda c_out}

# vertical plan: channel, row, channel, ... with the two-row centroids (F1 F2, C1 C2) abutted
set pitch 130
set margin 200
set y 0
foreach {row sd gate groups} $rows {
  set first [lindex [lindex [lindex $groups 0] 0] 1]
  lassign $kind($first) model width length
  set half($row) [expr {round($width*100) + ([string match p* $first] ? 166 : 157)}]
  foreach side {up down} {
    if {![info exists tracks($row:$side)]} {set tracks($row:$side) {}}
  }
  if {$row ni {C2 F2}} {
    set count [llength $tracks($row:up)]
    set base($row:up) [expr {$y - $margin - ($count - 1) * $pitch}]
    set y [expr {$y - 2 * $margin - $count * $pitch}]
  }
  set centre($row) [expr {$y - $half($row)}]
  set y [expr {$y - 2 * $half($row)}]
  if {$row ni {C1 F1}} {
    set count [llength $tracks($row:down)]
    set base($row:down) [expr {$y - $margin - ($count - 1) * $pitch}]
    set y [expr {$y - 2 * $margin - $count * $pitch}]
  }
}

proc track_y {channel net} {
  global tracks base pitch
  set index [lsearch -exact $tracks($channel) $net]
  return [expr {$base($channel) + ([llength $tracks($channel)] - 1 - $index) * $pitch}]
}

# place the units and draw their stubs; every via2 is recorded for the tracks
set xmax 0
foreach {row sd gate groups} $rows {
  set x 0
  foreach group $groups {
    set first 1
    foreach device $group {
      lassign $device name unit source drain gatenet
      lassign $kind($unit) model width length
      set l [expr {round($length*200)}]
      set w [expr {round($width*200)}]
      set hx [expr {$l/2 + 143}]
      set cx [expr {$x + $hx}]
      set cy $centre($row)
      set bary [expr {$w/2 + ([string match p* $unit] ? 166 : 157)}]
      set ringy [expr {($sd eq "up" ? 1 : -1) * $bary}]
      box [expr {$cx - $hx}] [expr {$cy - $bary}] [expr {$cx - $hx}] [expr {$cy - $bary}]
      # Ring vias on the top and bottom bars only: the generator's side and bar vias
      # collide at the corners.
      magic::gencell sky130::$model $name w $width l $length nf 1 guard 1 \
          viagb 100 viagt 100 viagl 0 viagr 0

      # ring tap of the group, on the left end of its bar
      if {$first} {
        set rx [expr {$cx - $hx + 20}]
        set ty [track_y $row:$sd $rail($row)]
        via1 $rx [expr {$cy + $ringy}] 1
        stub $rx [expr {$cy + $ringy}] $ty
        via2 $rx $ty
        lappend hits($row:$sd,$rail($row)) $rx
        set left [expr {$cx - $hx + 5}]
        set first 0
      }

      # source (left) and drain (right)
      foreach net [list $source $drain] sign {-1 1} {
        set sx [expr {$cx + $sign * ($l/2 + 29)}]
        set ty [track_y $row:$sd $net]
        via1 $sx $cy
        stub $sx $cy $ty
        via2 $sx $ty
        lappend hits($row:$sd,$net) $sx
      }

      # gate, from the bar on the side of its channel; the other bar gets a pad for met1 area
      set gy [expr {($gate eq "up" ? 1 : -1) * ($w/2 + 55)}]
      set ty [track_y $row:$gate $gatenet]
      via1 $cx [expr {$cy + $gy}] 1
      stub $cx [expr {$cy + $gy}] $ty
      via2 $cx $ty
      lappend hits($row:$gate,$gatenet) $cx
      rect metal1 [expr {$cx - 32}] [expr {$cy - $gy - 26}] [expr {$cx + 32}] [expr {$cy - $gy + 26}]

      set x [expr {$cx + $hx}]
    }

    # ring bars joined along the group, since the units' bars stop 50 nm short of each other
    foreach sign {1 -1} {
      rect metal1 $left [expr {$cy + $sign * $bary - 23}] [expr {$x - 5}] [expr {$cy + $sign * $bary + 23}]
    }
    set x [expr {$x + 400}]
  }
  set xmax [expr {max($xmax, $x)}]
}

# straps: one met2 column for each net, right of the rows, joined to its tracks
set strap_pitch 110
set sx [expr {$xmax + 200}]
set nets {}
foreach key [lsort [array names hits]] {
  set net [lindex [split $key ,] 1]
  if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
}
foreach net $nets {
  set strap($net) $sx
  set sx [expr {$sx + $strap_pitch}]
}
foreach key [array names hits] {
  lassign [split $key ,] channel net
  set ty [track_y $channel $net]
  set xs [lsort -integer $hits($key)]
  rect metal3 [expr {[lindex $xs 0] - 33}] [expr {$ty - 33}] [expr {$strap($net) + 33}] [expr {$ty + 33}]
  via2 $strap($net) $ty
  lappend ends($net) $ty
}
foreach net $nets {
  set ys [lsort -integer $ends($net)]
  set low [expr {[lindex $ys 0] - 37}]
  set high [expr {[lindex $ys end] + 37}]
  stub $strap($net) $low $high 28
  set span($net) [list $low $high]
}

# ports, labelled on the straps' met2
set index 1
foreach net $ports {
  lassign $span($net) low high
  box [expr {$strap($net) - 28}] [expr {$high - 60}] [expr {$strap($net) + 28}] $high
  label $net n metal2
  port make $index
  incr index
}

select top cell
writeall force
gds write sum_mirror.gds
quit -noprompt
