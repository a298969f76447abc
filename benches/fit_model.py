#!/usr/bin/env python3
"""Model of the all-pass section fitted to block simulations, against the analog level's own crossing.

The crossing and the output noise that the model is judged against come from the analog level
on the core as signoff supplies it. An extracted core is flat and has no place for meters, so
the operating point that the block fixtures start from comes from a metered copy of the core's
schematic, on the same blocks.
"""
import json
import math
import os
import re
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit, section as sec  # noqa: E402
from model.ngspice import OutputError, SimulationError, read_figures, read_table, run_batch as run  # noqa: E402
from whole_circuit import BenchError as NetlistError, analog_deck, core_body, instantiated, netlist, subcircuits  # noqa: E402

THD_LIMIT_DB = -40.0
TONE_HZ = 50e3
F_LAG = 100e3


class BenchError(Exception):
    pass


def swap(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"'{old}' found {text.count(old)} times in the netlist, expected once")
    return text.replace(old, new)


def metered(cells_path):
    """The analog level on the core's schematic, renamed core_metered, with meters on the currents
    that the fixtures need; every block comes from the cell netlist."""
    cells = Path(cells_path).read_text()
    core = Path("spice/core.spice").read_text()
    analog = Path("spice/caiman_analog.spice").read_text()

    core = swap(core, ".subckt core ", ".subckt core_metered ")
    core = swap(core, "io_b n1 b_out vbn", "io_b_m n1 b_meter vbn")
    core = swap(core, "io_c n2 c_out vbn", "io_c_m n2 c_meter vbn")
    core = swap(core, "pd_b io_a n2 n1 vbn", "pd_b io_a_m n2 n1 vbn")
    meters = ["Vmeter_b b_out b_meter 0", "Vmeter_c c_out c_meter 0",
              "Vmeter_ia io_a io_a_m 0", "Vmeter_ib io_b io_b_m 0", "Vmeter_ic io_c io_c_m 0"]
    core = swap(core, ".ends core", "\n".join(meters) + "\n.ends core_metered")

    analog = swap(analog, "vbn vbp vcn vcp vct core\n", "vbn vbp vcn vcp vct core_metered\n")
    analog = swap(analog, "Xin vss pd_b iin n2 sum vcn", "Xin vss pd_b iin n2 sum_in vcn")
    analog = swap(analog, "io_c n1 sum n2 vpre", "io_c n1 sum_t n2 vpre")
    analog = swap(analog, ".ends caiman_analog", "Vmeter_in sum sum_in 0\nVmeter_t sum_t sum 0\n.ends caiman_analog")
    text = cells + "\n" + core + "\n" + analog
    missing = sorted(instantiated(text) - subcircuits(text))
    if missing:
        raise BenchError(f"{cells_path} lacks the cells {', '.join(missing)} that the core's schematic holds")
    return text


OP_NAMES = {
    "v1": "v(xdut.n1)", "v2": "v(xdut.n2)", "v_b": "v(xdut.xcore.b_out)", "v_c": "v(xdut.xcore.c_out)",
    "v_sum": "v(xdut.sum)", "i_b": "i(v.xdut.xcore.vmeter_b)", "i_c": "i(v.xdut.xcore.vmeter_c)",
    "io_a": "i(v.xdut.xcore.vmeter_ia)", "io_b": "i(v.xdut.xcore.vmeter_ib)", "io_c": "i(v.xdut.xcore.vmeter_ic)",
    "i_sum_in": "i(v.xdut.vmeter_in)", "i_sum_t": "i(v.xdut.vmeter_t)", "i_out": "i(vout)", "v_iin": "v(iin)",
}


def echo_lines(names, prefix):
    lines = []
    for name, expression in names.items():
        lines += [f"let {prefix}{name} = {expression}", f'echo "{prefix}{name} = $&{prefix}{name}"']
    return "\n".join(lines)


# the operating point, and the lead resistors' share of the output noise, on the metered schematic
OP_CONTROL = f"""op
{echo_lines(OP_NAMES, "op_")}
noise v(hout) isrc dec 20 1k 1meg 1
setplot noise2
let noise_r1 = onoise_total_r.xdut.xcore.xr1.x0.rbody
let noise_r2 = onoise_total_r.xdut.xcore.xr2.x0.rbody
echo "noise_r1 = $&noise_r1"
echo "noise_r2 = $&noise_r2"
"""

# the crossing and the output noise on the supplied core
ANALOG_CONTROL = """op
let states_v1 = v(xdut.n1)
let states_v2 = v(xdut.n2)
echo "states_v1 = $&states_v1"
echo "states_v2 = $&states_v2"
ac dec 50 1k 1meg
let h_re = real(i(vout))
let h_im = imag(i(vout))
wrdata analog_ac.txt h_re h_im
noise v(hout) isrc dec 20 1k 1meg 1
setplot noise2
let noise_out = onoise_total
echo "noise_out = $&noise_out"
"""


STATE_NETS = {"n1": "p1", "n2": "p2", "c1": "pc1", "c2": "pc2", "vss": "0"}
PASSIVE = re.compile(r"(?i)sky130_fd_pr__(cap_mim_m3_\d|res_high_po_\w+)")


def state_networks(cells):
    """The capacitors, lead resistors and wiring of n1 and n2 in the supplied core, on nodes p1 and p2.

    A drawn core brings its MIM units, its lead resistors and the wiring capacitance of the
    four state nets; a wire's other end is taken as AC ground. The wire loads between the
    blocks come from the analog level.
    """
    lines = []
    for line in core_body(cells).replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) < 4 or not set(words[1:3]) & set(STATE_NETS) - {"vss"}:
            continue
        kind = words[0][0].upper()
        models = [k for k, word in enumerate(words) if PASSIVE.fullmatch(word)]
        if kind == "X" and models:
            terminals = models[0] - 1
        elif kind == "C":
            terminals = 2
        else:
            continue
        nodes = [STATE_NETS.get(word.lower(), "0") for word in words[1:1 + terminals]]
        if nodes[0] == nodes[1]:
            continue
        lines.append(" ".join([f"{kind}state_{words[0][1:]}"] + nodes + words[1 + terminals:]))
    for line in Path("spice/caiman_analog.spice").read_text().splitlines():
        words = line.split()
        if words and re.fullmatch(r"(?i)Cw_n[12]", words[0]):
            lines.append(" ".join([words[0]] + [STATE_NETS.get(word, word) for word in words[1:]]))
    text = "\n".join(lines)
    resistors = [line for line in lines if "res_high_po" in line.lower()]
    if sorted(line.split()[1:3] for line in resistors) != [["p1", "pc1"], ["p2", "pc2"]]:
        raise BenchError("the supplied core: the two lead resistors from n1 to c1 and n2 to c2 not found")
    if len([line for line in lines if line.upper().startswith("CW_N")]) != 2:
        raise BenchError("spice/caiman_analog.spice: the wire loads of n1 and n2 not found")
    return text


def with_noise_output(text):
    """The deck with the output current read as a voltage, which .noise needs."""
    return swap(text, "Vout iout ild 0\n", "Vout iout ild 0\nHout hout 0 Vout 1\n")


def blocks_deck(header, cells_path, op, i0):
    """Replica, input mirror, the three cells and sum_mirror, each on its own fixture at the operating point."""
    cells = Path(cells_path).read_text()
    return f"""* model fit, blocks
.include {header}
{cells}
.param ac_in=1 ac_cell=0 ac_b=0 ac_c=0 ac_s=0 ac_o=0 ac_p=0

* state capacitors and lead resistors
{state_networks(cells)}
Vp1 p1 0 dc 0 ac {{ac_p}}
Vp2 p2 0 dc 0 ac {{ac_p}}
Vdd vdda 0 {{vdd}}
Vpd pd 0 0
Vpreb pre_b 0 {{vdd}}
Ii0 0 i0 {i0}
Ri0 i0 0 50meg

* input mirror from the pick-off model, copies held at the state's levels
Isrc 0 iin dc 10u ac {{ac_in}}
Rsrc iin 0 1meg
Csrc iin 0 2p
Xin 0 pd_b iin n2_in sum_in vcn input_mirror
Vn2_in n2_in 0 dc {op['v2']} ac {{ac_o}}
Vsum_in sum_in 0 {op['v_sum']}

* replica bias, its outputs held
Xbias vdda 0 pd pd_b pre_b i0 iin io_a io_b io_c it1 it_sum is vpre vbn vbp vcn vcp vct replica_bias
Vt1 it1 0 dc {op['v1']} ac {{ac_o}}
Vts it_sum 0 {op['v_sum']}
Vis is 0 dc {op['v2']} ac {{ac_o}}

* the three cells, each input at its state's level and its output held
Vdv dv 0 dc 0 ac {{ac_cell}}
Vx_a x_a dv {op['v2']}
Vx_b x_b dv {op['v1']}
Vx_c x_c dv {op['v2']}
Xgm_a vdda 0 pd pd_b io_a x_a o_a vbn vbp vcn vcp gm_cell
Xgm_b vdda 0 pd pd_b io_b x_b o_b vbn vbp vcn vcp gm_cell
Xgm_c vdda 0 pd pd_b io_c x_c o_c vbn vbp vcn vcp gm_cell
Vo_a o_a 0 dc {op['v1']} ac {{ac_o}}
Vo_b o_b 0 {op['v_b']}
Vo_c o_c 0 {op['v_c']}

* sum_mirror fed with the cells' currents and the sum port's outside currents
Ib_s b_s 0 dc {op['i_b']} ac {{ac_b}}
Ic_s c_s 0 dc {op['i_c']} ac {{ac_c}}
Isum_s sum_s 0 dc {op['i_sum_in'] - op['i_sum_t']} ac {{ac_s}}
Vn2_s n2_s 0 dc {op['v2']} ac {{ac_o}}
Xsum vdda 0 pd pd_b n2_s b_s c_s sum_s iout_s vcn vcp vct sum_mirror
Vout_s iout_s ild_s 0
XMload_s ild_s ild_s 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set wr_vecnames
set wr_singlescale
dc vdv -0.2 0.2 0.005
let cell_a = -i(vo_a)
let cell_b = -i(vo_b)
let cell_c = -i(vo_c)
wrdata cells_dc.txt cell_a cell_b cell_c
ac dec 10 1k 1meg
let w_re = -real(i(vn2_in))
let w_im = -imag(i(vn2_in))
let a_re = -real(i(vsum_in))
let a_im = -imag(i(vsum_in))
wrdata input_ac.txt w_re w_im a_re a_im
alterparam ac_in = 0
alterparam ac_cell = 1
reset
ac dec 10 1k 1meg
let ya_re = -real(i(vo_a))
let ya_im = -imag(i(vo_a))
let yb_re = -real(i(vo_b))
let yb_im = -imag(i(vo_b))
let yc_re = -real(i(vo_c))
let yc_im = -imag(i(vo_c))
let xa_im = -imag(i(vx_a))
let xb_im = -imag(i(vx_b))
let xc_im = -imag(i(vx_c))
wrdata cells_ac.txt ya_re ya_im yb_re yb_im yc_re yc_im xa_im xb_im xc_im
alterparam ac_cell = 0
alterparam ac_b = 1
reset
ac dec 10 1k 1meg
let b_re = real(i(vn2_s))
let b_im = imag(i(vn2_s))
wrdata copy_b_ac.txt b_re b_im
alterparam ac_b = 0
alterparam ac_c = 1
reset
ac dec 10 1k 1meg
let cn_re = -real(i(vn2_s))
let cn_im = -imag(i(vn2_s))
let cs_re = real(i(vout_s))
let cs_im = imag(i(vout_s))
wrdata copy_c_ac.txt cn_re cn_im cs_re cs_im
alterparam ac_c = 0
alterparam ac_s = 1
reset
ac dec 10 1k 1meg
let o_re = real(i(vout_s))
let o_im = imag(i(vout_s))
wrdata copy_out_ac.txt o_re o_im
alterparam ac_s = 0
alterparam ac_o = 1
reset
ac dec 10 1k 1meg
let g1_re = -real(i(vo_a)) - real(i(vt1))
let g1_im = -imag(i(vo_a)) - imag(i(vt1))
let g2_re = -real(i(vn2_in)) - real(i(vn2_s)) - real(i(vis))
let g2_im = -imag(i(vn2_in)) - imag(i(vn2_s)) - imag(i(vis))
wrdata drains_ac.txt g1_re g1_im g2_re g2_im
alterparam ac_o = 0
alterparam ac_p = 1
reset
ac dec 20 1k 10meg
let y1_re = -real(i(vp1))
let y1_im = -imag(i(vp1))
let y2_re = -real(i(vp2))
let y2_im = -imag(i(vp2))
wrdata nodes_ac.txt y1_re y1_im y2_re y2_im
.endc
.end
"""


def at(frequency, table, name, f):
    k = int(np.argmin(np.abs(np.log(frequency / f))))
    if abs(math.log(frequency[k] / f)) > 1e-3:
        raise BenchError(f"no point at {f:g} Hz")
    return table[name + "_re"][k] + 1j * table[name + "_im"][k] if name + "_re" in table else table[name][k]


def ac_table(path, names, rows):
    table = read_table(path, ["frequency"] + names, rows)
    return table["frequency"], table


def copy_from(frequency, table, name):
    return fit.lag(at(frequency, table, name, 1e3), at(frequency, table, name, F_LAG), F_LAG)


def build_section(folder, op):
    """Fitted section from the block and node runs."""
    sweep = np.linspace(-0.2, 0.2, 81)
    dc = read_table(folder / "cells_dc.txt", ["cell_a", "cell_b", "cell_c"], rows=81)
    names = ["ya_re", "ya_im", "yb_re", "yb_im", "yc_re", "yc_im", "xa_im", "xb_im", "xc_im"]
    f, cells = ac_table(folder / "cells_ac.txt", names, 31)

    fitted = {}
    for tag, v_op in (("a", op["v2"]), ("b", op["v1"]), ("c", op["v2"])):
        cell = fit.fit_cell(sweep + v_op, dc["cell_" + tag], v_op, abs(op["io_" + tag]))
        delay = copy_from(f, cells, "y" + tag).delay
        fitted[tag] = sec.Cell(cell.beta, cell.vt, cell.i0, cell.v_op, cell.curvature, delay)
    c_in = {tag: at(f, cells, f"x{tag}_im", F_LAG) / (2 * math.pi * F_LAG) for tag in "abc"}

    f_in, inputs = ac_table(folder / "input_ac.txt", ["w_re", "w_im", "a_re", "a_im"], 31)
    copies = {name: copy_from(f_in, inputs, name) for name in ("w", "a")}
    f_b, table = ac_table(folder / "copy_b_ac.txt", ["b_re", "b_im"], 31)
    copies["b"] = copy_from(f_b, table, "b")
    f_c, table = ac_table(folder / "copy_c_ac.txt", ["cn_re", "cn_im", "cs_re", "cs_im"], 31)
    copies["c_node"] = copy_from(f_c, table, "cn")
    c_path = copy_from(f_c, table, "cs")
    f_o, table = ac_table(folder / "copy_out_ac.txt", ["o_re", "o_im"], 31)
    copies["out"] = copy_from(f_o, table, "o")
    copies["c_sum"] = sec.Copy(c_path.gain / copies["out"].gain, max(0.0, c_path.delay - copies["out"].delay))

    # node conductance from the drains on each state at the crossing, capacitance from the kit's parts and the cell inputs
    f_d, drains = ac_table(folder / "drains_ac.txt", ["g1_re", "g1_im", "g2_re", "g2_im"], 31)
    frequency, table = ac_table(folder / "nodes_ac.txt", ["y1_re", "y1_im", "y2_re", "y2_im"], 81)
    nodes = []
    for k, extra in ((1, c_in["b"]), (2, c_in["a"] + c_in["c"])):
        node = fit.fit_node(frequency, table[f"y{k}_re"] + 1j * table[f"y{k}_im"])
        drain = at(f_d, drains, f"g{k}", F_LAG)
        extra += drain.imag / (2 * math.pi * F_LAG)
        nodes.append(sec.Node(float(drain.real), node.c_direct + extra, node.c_lead, node.r_lead))

    return sec.Section(cell_a=fitted["a"], cell_b=fitted["b"], cell_c=fitted["c"], node1=nodes[0], node2=nodes[1],
                       i_in=10e-6 - op["v_iin"] / 1e6, **copies)


def largest_tone(section, low=0.5e-6, high=8e-6, steps=12):
    """Largest tone peak within [low, high] whose THD on the model meets the limit, by bisection."""
    if sec.tone(section, low, TONE_HZ, periods=16, settle=8)[0] > THD_LIMIT_DB:
        raise BenchError(f"the model misses the THD limit even at {low * 1e6:g} uA")
    if sec.tone(section, high, TONE_HZ, periods=16, settle=8)[0] <= THD_LIMIT_DB:
        return high
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if sec.tone(section, middle, TONE_HZ, periods=16, settle=8)[0] <= THD_LIMIT_DB:
            low = middle
        else:
            high = middle
    return low


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        cells_path = os.environ["SIGNOFF_NETLIST"]
        i0 = re.search(r"\bi0_nom=([0-9.eE+-]+)u\b", Path("benches/i0_range.inc").read_text())
        if not i0:
            raise BenchError("benches/i0_range.inc: no i0_nom")
        i0 = float(i0[1]) * 1e-6

        # analog level on the supplied core: crossing and output noise
        text = analog_deck("model fit, analog level", header, netlist(cells_path, whole=False), i0,
                           "set wr_vecnames\nset wr_singlescale\n" + ANALOG_CONTROL)
        log = run(folder, "analog", with_noise_output(text))
        states = read_figures(log, ["states_v1", "states_v2"])
        noise = read_figures(log, ["noise_out"])
        frequency, analog = ac_table(folder / "analog_ac.txt", ["h_re", "h_im"], 151)
        h = analog["h_re"] + 1j * analog["h_im"]
        f180_transistors = sec.crossing(frequency, sec.unwrapped_phase_deg(h))

        # the same level on the metered schematic: the fixtures' operating point
        text = analog_deck("model fit, operating point on the core's schematic", header, metered(cells_path), i0, OP_CONTROL)
        log = run(folder, "operating", with_noise_output(text))
        op = read_figures(log, list(OP_NAMES), prefix="op_")
        noise.update(read_figures(log, ["noise_r1", "noise_r2"]))
        if min(noise.values()) <= 0:
            raise BenchError(f"no output noise, or a lead resistor without noise: {noise}")
        shift = max(abs(states["states_v1"] - op["v1"]), abs(states["states_v2"] - op["v2"]))

        # the blocks on their own fixtures
        run(folder, "blocks", blocks_deck(header, cells_path, op, i0))

        section = build_section(folder, op)
        f180_model = sec.f180(section)
        tone_peak = largest_tone(section)
    except (KeyError, OSError, BenchError, NetlistError, OutputError, SimulationError, sec.ModelError) as error:
        print(f"fit_model.py: error: {error}", file=sys.stderr)
        return 1

    noise_rms = noise["noise_out"]
    dr_db = 20 * math.log10(tone_peak / math.sqrt(2) / noise_rms)
    (folder / "section.json").write_text(json.dumps(asdict(section), indent=1))
    print(f"f180_transistors_khz = {f180_transistors / 1e3:.4f}")
    print(f"f180_model_khz = {f180_model / 1e3:.4f}")
    print(f"f180_err_pct = {abs(f180_model / f180_transistors - 1) * 100:.4f}")
    print(f"state_shift_mv = {shift * 1e3:.3f}")
    for tag in "abc":
        cell = getattr(section, "cell_" + tag)
        print(f"beta_{tag}_ua_v2 = {cell.beta * 1e6:.4f}")
        print(f"vt_{tag}_v = {cell.vt:.4f}")
    for name in ("w", "a", "b", "c_node", "c_sum", "out"):
        print(f"gain_{name} = {getattr(section, name).gain:.5f}")
    print(f"g1_ns = {section.node1.conductance * 1e9:.4f}")
    print(f"g2_ns = {section.node2.conductance * 1e9:.4f}")
    print(f"c1_pf = {section.node1.capacitance * 1e12:.4f}")
    print(f"c2_pf = {section.node2.capacitance * 1e12:.4f}")
    print(f"noise_na = {noise_rms * 1e9:.4f}")
    print(f"noise_r1_pa = {noise['noise_r1'] * 1e12:.4f}")
    print(f"noise_r2_pa = {noise['noise_r2'] * 1e12:.4f}")
    print(f"tone_ua = {tone_peak * 1e6:.4f}")
    print(f"dr_db = {dr_db:.2f}")
    print(f"dr_4ua_db = {20 * math.log10(4e-6 / math.sqrt(2) / noise_rms):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
