#!/usr/bin/env python3
"""Least V_DS - V_dsat of the cells, the replica cell and the sources into n1 and n2, at the range ends and the nominal I0."""
import re
import sys

from continuation import ContinuationError, ac_figures, open_chain

TARGET_HZ = 100e3
PASSES = 6

# ngspice control: least V_DS - V_dsat with its device, echoed as "least headroom: DEVICE"
# and "headroom_mv = VALUE". The devices need plain names, so this runs on the schematics.
PROBE = """let hmin = 10
set hdev = none
foreach c a b c
  foreach d me m1 m2 m3 m4 mo1 mo2 mlb mq mrf mrs mks
    let h = abs(@m.xdut.xcore.xgm_{$c}.x{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xgm_{$c}.x{$d}.msky130_fd_pr__nfet_01v8[vdsat])
    if h < hmin
      let hmin = h
      set hdev = "gm_$c $d"
    end
  end
  foreach d kn mls k4
    let h = abs(@m.xdut.xcore.xgm_{$c}.x{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xgm_{$c}.x{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if h < hmin
      let hmin = h
      set hdev = "gm_$c $d"
    end
  end
  foreach d px1 px2 pa1 pa2 pi1 pi2 pb1 pb2 p41 p42 p4c1 p4c2 pbf pxo pio kp ka kxo mkb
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
foreach d mpar1 mpar2 pir1 pir2 pbr1 pbr2 pior mparh p4r1 p4r2 p4cr1 p4cr2 kt1 kt2 kis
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
echo "least headroom: $hdev"
echo "headroom_mv = $&headroom_mv"
"""

SEARCH_AC = """ac dec 40 30k 300k
let h_re = real(i(vout))
let h_im = imag(i(vout))
set wr_vecnames
set wr_singlescale
wrdata {name}.txt h_re h_im
"""


def read_headroom(log):
    """The least headroom in mV and its device from a probe deck's log."""
    devices = re.findall(r"(?m)^least headroom: (.+?)\s*$", log)
    values = re.findall(r"(?m)^headroom_mv = (\S+)\s*$", log)
    if len(devices) != 1 or len(values) != 1:
        raise ContinuationError(f"the probes printed {len(values)} headroom figures and "
                                f"{len(devices)} devices, expected one of each")
    try:
        value = float(values[0])
    except ValueError:
        raise ContinuationError(f"headroom '{values[0]}' is not a number") from None
    if devices[0] == "none" or not -1e3 < value < 1e4:
        raise ContinuationError(f"no device was probed (least headroom {values[0]} mV)")
    return value, devices[0]


def state_at(chain, name, i0):
    if i0 == chain.start:
        return chain.state
    state = chain.walk(name, [i0])[0]
    if isinstance(state, ContinuationError):
        raise state
    return state


def next_current(i0, crossing, low, high):
    """trim's search step: f0 follows sqrt(I0), held within the declared range."""
    return min(max(i0 * (TARGET_HZ / crossing) ** 2, low), high)


def search(chain, limits):
    """I0 within the declared range for a 100 kHz crossing, with the state there and the crossing."""
    i0 = limits["i0_nom"]
    for count in range(1, PASSES + 1):
        state = state_at(chain, f"search_ramp_{count}", i0)
        chain.point(f"search_{count}", state, i0, SEARCH_AC.format(name=f"search_{count}"))
        crossing, _ = ac_figures(chain.folder / f"search_{count}.txt")
        if abs(crossing / TARGET_HZ - 1) < 2e-4:
            break
        following = next_current(i0, crossing, limits["i0_lo"], limits["i0_hi"])
        if following == i0 or count == PASSES:
            break
        i0 = following
    if abs(crossing / TARGET_HZ - 1) > 5e-3:
        raise ContinuationError(f"the search for {TARGET_HZ / 1e3:g} kHz ends at {crossing / 1e3:.2f} kHz "
                                f"with {i0 * 1e6:.4g} uA")
    return i0, state, crossing


def main():
    opened = open_chain("headroom.py")
    if opened is None:
        return 1
    limits, chain = opened
    try:
        chain.nominal(limits["i0_nom"])
    except ContinuationError as error:
        print(f"no headroom figure: {error}")
        return 0

    # Each point prints its figure and device, or the reason it has none.
    for end, place in (("lo", "bottom of the range"), ("hi", "top of the range"), ("nom", "nominal I0")):
        try:
            if end == "nom":
                i0, state, crossing = search(chain, limits)
                place += f" ({i0 * 1e6:.4f} uA, crossing {crossing / 1e3:.3f} kHz)"
            else:
                i0 = limits[f"i0_{end}"]
                state = state_at(chain, f"ramp_{end}", i0)
            log, _ = chain.point(f"probe_{end}", state, i0, PROBE)
            value, device = read_headroom(log)
        except ContinuationError as error:
            print(f"no headroom_{end}_mv at the {place}: {error}")
            continue
        if end == "nom":
            print(f"i0_nom_ua = {i0 * 1e6:.4f}")
            print(f"f180_nom_khz = {crossing / 1e3:.4f}")
        print(f"least headroom at the {place}: {device}")
        print(f"headroom_{end}_mv = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
