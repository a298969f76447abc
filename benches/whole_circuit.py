"""The whole macro on the cells that signoff gives a command bench, and the I0 search on its analog level.

The wake and start-up benches are command benches so that the I0 search runs in
a deck of its own, on the analog level alone, and the long transient holds the
macro alone. A deck that searches with alter must carry the search copy through
its transient: the wake deck that did so solved 5,992 equations against the
4,317 of the macro alone (design notes, "Search copy in the transient").
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.ngspice import OutputError, SimulationError, read_figures, run_batch  # noqa: E402

KIT_DEVICE = "sky130_fd_pr__"
TONE_HZ = 100e3

# the top level's own includes, which a bench replaces by the cell netlist
TOP_INCLUDES = (".include core.spice", ".include caiman_analog.spice", ".include ../build/wake_seq/wake_seq.spice")

# rusage lines, as ngspice prints them, and the figure each becomes
RUSAGE = {
    "tran_points": "Transient timepoints",
    "tran_accepted": "Accepted timepoints",
    "tran_rejected": "Rejected timepoints",
    "tran_iterations": "Transient iterations",
    "total_iterations": "Total iterations",
    "tran_s": "Transient analysis time",
    "analysis_s": "Total analysis time (seconds)",
}


# The macro between the pick-off model with its 100 kHz tone and the demodulator's
# input device; {i0_search} is where the searched I0 goes.
FIXTURE = f"""* pick-off model with the tone, present from the start
Isrc 0 isrc dc 10u sin(10u 4u {TONE_HZ:g})
Vsrc isrc iin 0
Rsrc iin 0 1meg
Csrc iin 0 2p

* tuning current from a bench reference, set by the search
Ii0 0 i0 {{i0_search}}
Ri0 i0 0 50meg

Xdut vdda vddd 0 pd clk iin i0 iout ready caiman_phase

* demodulator input device
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


class BenchError(Exception):
    pass


def environment():
    """Run folder, header and cell netlist that signoff passes to a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this bench through signoff") from None
    for path in (folder, header, cells):
        if not path.exists():
            raise BenchError(f"{path} is missing")
    return folder, header, cells


def read(path):
    path = ROOT / path
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def without(text, line, name):
    """text with its one line `line` removed."""
    lines = text.splitlines()
    if lines.count(line) != 1:
        raise BenchError(f"{name}: '{line}' found {lines.count(line)} times, expected once")
    return "\n".join(entry for entry in lines if entry != line) + "\n"


def subcircuits(text):
    names = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)
    return {name.lower() for name in names}


def instantiated(text):
    """Subcircuits that the X lines of text call, the kit's devices left out."""
    names = set()
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        ahead = []
        for word in words[1:]:
            if "=" in word:
                break
            ahead.append(word)
        if ahead and not ahead[-1].lower().startswith(KIT_DEVICE):
            names.add(ahead[-1].lower())
    return names


def core_body(text):
    """The lines of the core's own subcircuit in a cell netlist."""
    found = re.search(r"(?ims)^\s*\.subckt\s+core\s.*?^\s*\.ends\b", text)
    if not found:
        raise BenchError("the cell netlist has no core; list it in the bench's cell key")
    return found[0]


def flat_core(text):
    """True for an extracted core, which holds the kit's devices alone."""
    return not instantiated(core_body(text))


def core_net(text, block, net):
    """Name under the core of the net `net` of its block `block`.

    The schematic core keeps its blocks as subcircuits (xgm_a.r), and the extracted core is
    flat, with the block's nets named after their path (xgm_a_r).
    """
    if not flat_core(text):
        return f"{block}.{net}"
    name = f"{block}_{net}"
    if not re.search(rf"(?im)^[^*].*\s{re.escape(name)}(\s|$)", core_body(text)):
        raise BenchError(f"the extracted core has no net {name}")
    return name


def netlist(cells_path, whole):
    """The analog level, or the whole macro, on the given cells.

    Every block, the core among them, comes from the cell netlist. Each subcircuit that the
    levels and the cells call must be defined there, and a missing one fails here, by name.
    """
    cells = Path(cells_path).read_text()
    analog = read("spice/caiman_analog.spice")
    if re.search(r"(?im)^\s*\.include", analog):
        raise BenchError("spice/caiman_analog.spice includes a file; its blocks must come from the cell netlist")
    parts = [cells, analog]
    if whole:
        sequencer = read("build/wake_seq/wake_seq.spice")
        top = read("spice/caiman_phase.spice")
        for line in TOP_INCLUDES:
            top = without(top, line, "spice/caiman_phase.spice")
        parts += [sequencer, top]
    text = "\n".join(parts)
    missing = sorted(instantiated(text) - subcircuits(text))
    if missing:
        raise BenchError(f"{cells_path} lacks the cells {', '.join(missing)}; list them in the bench's cell key")
    return text


# I0 search, f0 follows sqrt(I0). I0 is changed with alter and no reset, so every
# operating point starts from the last one. The last pass's crossing is printed,
# so a search that ends off 100 kHz shows it.
SEARCH_CONTROL = """set num_threads=1
set i0_lo = "$&i0_lo"
set i0_hi = "$&i0_hi"
set i0 = "$&i0_nom"
alter ii0 dc = $i0
op
foreach pass 1 2 3 4 5 6
  ac dec 40 30k 300k
  let phase = 180/pi*cph(i(vout))
  let fsearch = 0
  meas ac fsearch when phase=-180
  if fsearch = 0
    echo "error: pass $pass finds no crossing"
    quit 1
  end
  echo "pass $pass: i0 = $i0, crossing = $&fsearch"
  if $pass < 6
    let next = min(max($i0*(100e3/fsearch)^2, $i0_lo), $i0_hi)
    set i0 = "$&next"
    alter ii0 dc = $i0
    op
  end
end
let f_khz = fsearch/1e3
echo "search_i0 = $i0"
echo "search_f_khz = $&f_khz"
"""


def analog_deck(title, header, body, i0, control):
    """The analog level, active with pre low, between the pick-off model and the
    demodulator's input device, with an AC source on IIN and I0 as given."""
    return f"""* {title}
.include {header}
{body}
Vdd vdda 0 {{vdd}}
Vpd pd 0 0
Vpre pre 0 0
Vpreb pre_b 0 {{vdd}}
Isrc 0 iin dc 10u ac 1
Rsrc iin 0 1meg
Csrc iin 0 2p
Ii0 0 i0 {i0}
Ri0 i0 0 50meg
Xdut vdda vdda vdda vdda vdda 0 pd pre pre_b iin i0 iout caiman_analog
Vout iout ild 0
XMload ild ild 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
{control}
.endc
.end
"""


def search_deck(header, cells_path):
    body = f".include {ROOT / 'benches/i0_range.inc'}\n{netlist(cells_path, whole=False)}"
    return analog_deck("I0 for a 100 kHz crossing, analog level alone, active", header, body,
                       "{i0_nom}", SEARCH_CONTROL)


def run(folder, name, text):
    """Run one deck in folder and return its log; no figure may come from a fallback operating point."""
    try:
        return run_batch(folder, name, text)
    except SimulationError as error:
        raise BenchError(str(error)) from None


def number(log, name):
    """The figure echoed once in log as 'name = number'."""
    try:
        return read_figures(log, [name])[name]
    except OutputError as error:
        raise BenchError(str(error)) from None


def search_i0(folder, header, cells_path):
    """I0 that puts the analog level's crossing at 100 kHz, and that crossing in kHz."""
    log = run(folder, "search", search_deck(header, cells_path))
    i0, f_khz = number(log, "search_i0"), number(log, "search_f_khz")
    if abs(f_khz * 1e3 / TONE_HZ - 1) > 0.01:
        raise BenchError(f"the I0 search ends at {f_khz:.3f} kHz, over 1% from 100 kHz")
    return i0, f_khz


def whole_deck(title, header, cells_path, body, control):
    return f"""* {title}
.include {header}
{netlist(cells_path, whole=True)}
{body}
.include {ROOT / "benches/clock.inc"}
.control
set num_threads=1
{control}
rusage all
.endc
.end
"""


def rusage(log):
    """ngspice's rusage figures of the run's transient."""
    try:
        found = read_figures(log, list(RUSAGE.values()))
    except OutputError as error:
        raise BenchError(f"rusage: {error}") from None
    return {name: found[label] for name, label in RUSAGE.items()}


def bench(name, title, body, control, figures, errors):
    """One command bench: the I0 search, then the whole macro's deck with that I0.

    body holds {i0_search} where the searched I0 goes. figures() reads the record
    that control writes and may raise any of errors. Prints the search, the
    figures and the transient's rusage as "name = number" lines and returns 0,
    or prints the error and returns 1.
    """
    try:
        folder, header, cells = environment()
        i0, f_khz = search_i0(folder, header, cells)
        deck = whole_deck(title, header, cells, body.replace("{i0_search}", f"{i0:.6g}"), control)
        usage = rusage(run(folder, name, deck))
        values = figures()
        for figure, value in {**values, **usage}.items():
            if not math.isfinite(value):
                raise BenchError(f"{figure} is not a finite number")
    except (OSError, BenchError, *errors) as error:
        print(f"{name}.py: error: {error}", file=sys.stderr)
        return 1

    print(f"i0_ua = {i0 * 1e6:.4f}")
    print(f"search_f_khz = {f_khz:.4f}")
    for figure, value in {**values, **usage}.items():
        print(f"{figure} = {value:.6g}")
    return 0
