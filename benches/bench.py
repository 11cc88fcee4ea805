# Bench plumbing of the cell benches

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from sizing import kit, measure
from sizing.devices import MODEL, SizingError

ROOT = Path(__file__).resolve().parent.parent
PASS_OPTIONS = kit.PASS_OPTIONS
# Solve a first operating point with a large junction gmin, because Newton creeps for
# thousands of steps through the teraohm pseudo-resistor nodes from a cold start.
SEED_OPTIONS = ".option gmin=1e-9 itl1=3000"
SEED_SKIP = ("0", "vdd", "cm", "bias")
# Allow for the solver's tolerance on nodes at a rail
RAIL_ALLOWANCE = 1e-3
SWING_PERIODS = 3
MOS_MODELS = tuple(MODEL.values())


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------
# Settings and design
# ---------------------------------------------------------------

def environment(extra=()):
    """Settings of the sign-off run, with the variables in extra also required."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", *extra]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise BenchError(f"{name} names {setting[name]}, which is missing")
        setting[name] = str(Path(setting[name]).resolve())
    return setting


def read_design(path, keys):
    return kit.read_json(path, keys, BenchError, "run make first")


def common_values(setting, data):
    """Deck values that every bench takes from the sign-off run and the sizing."""
    return {"header": f".include {setting['SIGNOFF_HEADER']}", "netlist": setting["SIGNOFF_NETLIST"],
            "vdd": setting["SIGNOFF_VDD"], "vcm": data["vcm"], "ibias": data["ibias"]}


# ---------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------

def subckt(text, name):
    """Lines of the one subcircuit name, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt\s+{name}\b.*?^\.ends\b.*?$", joined, re.M | re.S | re.I)
    if len(found) != 1:
        amount = f"{len(found)} subcircuits" if found else "no subcircuit"
        raise BenchError(f"the netlist holds {amount} {name}, not one")
    return found[0].splitlines()


def device_fields(lines):
    """Fields and kit model of every device line of a subcircuit."""
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            yield fields, next((field for field in fields if field.startswith("sky130_fd_pr__")), None)


def amplifying_devices(lines):
    """MOS devices that can leave saturation.

    Pseudo-resistors are left out because they sit in wells of their own and work in
    cut-off, and diode-connected devices and dummies because their gate sits on one of
    their diffusions, which extraction may name either drain or source.
    """
    found = []
    for fields, model in device_fields(lines):
        if model not in MOS_MODELS:
            continue
        drain, gate, source, bulk = (field.lower() for field in fields[1:5])
        if bulk in ("vdd", "vss") and gate not in (drain, source):
            found.append((fields[0].lower(), model))
    if not found:
        raise BenchError("the netlist has no MOS device with its bulk on a rail and its gate off its diffusions")
    return found


# ---------------------------------------------------------------
# Decks
# ---------------------------------------------------------------

def template(name):
    """Text of a deck template in benches/."""
    return (ROOT / "benches" / name).read_text()


def fill(text, **values):
    """Deck from a template text with every {field} replaced by its value."""
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    leftover = re.findall(r"\{(\w+)\}", text)
    if leftover:
        title = text.splitlines()[0]
        raise BenchError(f"{title}: no value for {', '.join(sorted(set(leftover)))}")
    return text


def seeded(text, folder, values):
    """Solve the operating point twice and return the second deck's nodeset lines."""
    deck = fill(text, options=SEED_OPTIONS, nodeset="", analysis="op\nprint all", **values)
    found = kit.run(deck, folder, "seed")
    nodes = []
    for name, value in found.items():
        if "#" in name:
            continue
        net = name[2:-1] if name.startswith("v(") else name
        if net in SEED_SKIP:
            continue
        nodes.append(f"v({net})={value:.9g}")
    if not nodes:
        raise BenchError("the seed operating point printed no node voltage")
    lines = [".nodeset " + " ".join(nodes[start:start + 16]) for start in range(0, len(nodes), 16)]
    return "\n".join(lines)


def operating_point(values, supply, seed=None):
    """Check the node voltages that a run printed with print all after op.

    Every node must lie between ground and the supply. With the seed's nodeset
    text, the largest move of a node from its nodeset is given as well, to show
    that the run left the seed's solution.
    Returns (node count, largest move in volts or None).
    """
    nodes = {}
    for name, value in values.items():
        if "#" in name or name.startswith("m."):
            continue
        nodes[name[2:-1] if name.startswith("v(") else name] = value
    if len(nodes) < 2:
        raise BenchError("the run printed no node voltages at its operating point")
    try:
        supply = float(supply)
    except ValueError:
        raise BenchError(f"the supply {supply!r} is not a number")
    outside = {net: value for net, value in nodes.items() if not -RAIL_ALLOWANCE <= value <= supply + RAIL_ALLOWANCE}
    if outside:
        net, value = max(outside.items(), key=lambda item: abs(item[1] - supply / 2))
        raise BenchError(f"{len(outside)} nodes lie outside the supplies at the operating point, "
                         f"{net} at {value:.4g} V")
    if seed is None:
        return len(nodes), None

    # compare with the seed's solution
    moves = []
    for net, value in re.findall(r"v\(([^)]+)\)=(\S+)", seed):
        if net.lower() in nodes:
            moves.append(abs(nodes[net.lower()] - float(value)))
    if not moves:
        raise BenchError("no node of the seed's nodesets is among the printed node voltages")
    return len(nodes), max(moves)


def run_deck(text, folder, name, analysis, values):
    """Run a template's deck from the nodesets of a seed run; give the printed values and the folder."""
    nodeset = seeded(text, folder, values)
    deck = fill(text, options=PASS_OPTIONS, nodeset=nodeset, analysis=analysis, **values)
    return kit.run(deck, folder, name), folder


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


# ---------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------

def loop_margin(freq, loop, name):
    crossing = measure.loop_crossing(freq, loop)
    if crossing["crossings"] != 1:
        raise BenchError(f"the {name} crosses unity {crossing['crossings']} times")
    return crossing


def injection_crossing(voltage_path, current_path, extra=()):
    """Loop crossing from the voltage and current injection runs at a break from out to fb.

    Returns the sweep, the voltage run's vectors (out, fb and extra) and the crossing.
    """
    freq, voltage = measure.read_wrdata(voltage_path, ["out", "fb", *extra], complex_data=True)
    current_freq, current = measure.read_wrdata(current_path, ["current", "out", "fb"], complex_data=True)
    if not np.array_equal(freq, current_freq):
        raise BenchError(f"{voltage_path} and {current_path} hold different sweeps")

    # check the ammeter run
    # Refuse any voltage across the break above a part in 1e9 of the node voltage,
    # because then the alter left vinject driving.
    residue = np.abs(current["fb"] - current["out"])
    scale = np.maximum(np.abs(current["fb"]), np.abs(current["out"]))
    if np.any(residue > 1e-9 * scale):
        index = int(np.argmax(residue > 1e-9 * scale))
        raise BenchError(f"{current_path}: the break carries {residue[index]:.3g} V at {freq[index]:g} Hz "
                         f"in the current injection run")

    # combine the two injections
    tv = measure.voltage_injection(freq, voltage["out"], voltage["fb"])
    ti = measure.current_injection(freq, current["current"])
    return freq, voltage, loop_margin(freq, measure.double_injection(freq, tv, ti), "loop gain")


# ---------------------------------------------------------------
# Saturation margin
# ---------------------------------------------------------------

def swing_transient(frequency):
    period = 1 / frequency
    return f"tran {period / 200:.6g} {SWING_PERIODS * period:.6g} {period:.6g} {period / 200:.6g}"


def swing_analysis(devices, transient):
    """Transient that writes vds and vdsat of every device of xdut to swing.txt."""
    vectors = []
    for name, model in devices:
        inner = f"@m.xdut.{name}.m{model}"
        vectors += [f"{inner}[vds]", f"{inner}[vdsat]"]
    return f"save {' '.join(vectors)}\n{transient}\nwrdata swing.txt {' '.join(vectors)}"


def least_margin(path, devices):
    """Least saturation margin in the swing run, with its device and time."""
    names = [f"{name}.{part}" for name, _ in devices for part in ("vds", "vdsat")]
    time, data = measure.read_wrdata(path, names, complex_data=False)
    # take the magnitude, because extraction may name either diffusion the drain
    vds = {name: abs(data[f"{name}.vds"]) for name, _ in devices}
    vdsat = {name: data[f"{name}.vdsat"] for name, _ in devices}
    return measure.min_saturation_margin(time, vds, vdsat)


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def dispatch(argv, benches, cell, cell_benches=()):
    """Run the bench that argv names from a cell's table of benches and give the exit status.

    A bench named in cell_benches also takes the name of the cell under test.
    """
    known = argv and argv[0] in benches
    extra = argv[1:]
    takes = 1 if known and argv[0] in cell_benches else 0
    if not known or len(extra) > takes or not all(re.fullmatch(r"\w+", word) for word in extra):
        usage = f"usage: {cell}.py {{{'|'.join(benches)}}}"
        if cell_benches:
            usage += f", or {{{'|'.join(cell_benches)}}} CELL"
        print(usage, file=sys.stderr)
        return 2
    try:
        benches[argv[0]](*extra)
    except (BenchError, SizingError, kit.SpiceError, kit.KitError, measure.MeasureError) as error:
        print(f"{cell} {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0
