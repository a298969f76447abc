* headroom: least V_DS - V_dsat of the cells and the replica cell at both ends of the declared I0 range
.include ../spice/caiman_analog.spice
.include i0_range.inc
.param i0set={i0_nom}

* supplies and controls
Vdd vdda 0 {vdd}
Vpd pd 0 0
Vpre pre 0 0
Vpreb pre_b 0 {vdd}

* pick-off model
Isrc 0 iin dc 10u ac 1
Rsrc iin 0 1meg
Csrc iin 0 2p

* tuning current from a bench reference
Ii0 0 i0 {i0set}
Ri0 i0 0 50meg

Xdut vdda vdda vdda vdda vdda 0 pd pre pre_b iin i0 iout caiman_analog

* demodulator input device
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set i0_lo = "$&i0_lo"
set i0_hi = "$&i0_hi"

* bottom, then top of the range: least V_DS - V_dsat over the cells, the replica cell
* and the sources into n1 and n2, with its device
set end = lo
set place = bottom
foreach i0value $i0_lo $i0_hi
  alterparam i0set = $i0value
  reset
  op
  let hmin = 10
  set hdev = none
  foreach c a b c
    foreach d me m1 m2 m3 m4 mo1 mo2 mlb mq mrf mrs mks
      let h = abs(@m.xdut.xcore.xgm_{$c}.x{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xgm_{$c}.x{$d}.msky130_fd_pr__nfet_01v8[vdsat])
      if h < hmin
        let hmin = h
        set hdev = "gm_$c $d"
      end
    end
    foreach d kn mls
      let h = abs(@m.xdut.xcore.xgm_{$c}.x{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xgm_{$c}.x{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      if h < hmin
        let hmin = h
        set hdev = "gm_$c $d"
      end
    end
    foreach d px1 px2 pa1 pa2 pi1 pi2 pb1 pb2 p41 p42 p4c1 p4c2 pbf pxo pio kp mkb
      let h = abs(@m.xdut.xcore.xgm_{$c}.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xgm_{$c}.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      if h < hmin
        let hmin = h
        set hdev = "gm_$c $d"
      end
    end
  end
  foreach d m1r m2r m3r m4r mor1 mor2 mlbr mqr mrfr mrsr
    let h = abs(@m.xdut.xbias.x{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.x{$d}.msky130_fd_pr__nfet_01v8[vdsat])
    if h < hmin
      let hmin = h
      set hdev = "replica $d"
    end
  end
  foreach d mpar1 mpar2 pir1 pir2 pbr1 pbr2 pior mparh p4r1 p4r2 p4cr1 p4cr2 kt1 kis
    let h = abs(@m.xdut.xbias.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if h < hmin
      let hmin = h
      set hdev = "replica $d"
    end
  end
  * cascodes into n1 and n2 outside the cells
  let h = abs(@m.xdut.xcore.xsum.xkb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xsum.xkb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if h < hmin
    let hmin = h
    set hdev = "sum_mirror kb"
  end
  let h = abs(@m.xdut.xcore.xsum.xkc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xsum.xkc.msky130_fd_pr__nfet_01v8[vdsat])
  if h < hmin
    let hmin = h
    set hdev = "sum_mirror kc"
  end
  let h = abs(@m.xdut.xin.xkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xin.xkn.msky130_fd_pr__nfet_01v8[vdsat])
  if h < hmin
    let hmin = h
    set hdev = "input_mirror kn"
  end
  let headroom_mv = hmin*1e3
  echo "least headroom at the $place of the range: $hdev"
  echo "headroom_{$end}_mv = $&headroom_mv"
  set end = hi
  set place = top
end
.endc
.end
