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
# Let a node sit up to 10 mV past a rail. The default reltol of 1e-3 allows 1.2 mV
# at 1.2 V, and a junction forward-biased by 10 mV passes under half its saturation
# current, so a node further out is a fault of the circuit or of the solution.
SUPPLY_TOLERANCE = 0.01
SWING_PERIODS = 3
MOS_MODELS = tuple(MODEL.values())
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PREFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# A bias input outside this range in amperes has lost its prefix, because the
# reference's outputs are tens of nanoamperes.
BIAS_RANGE = (1e-9, 1e-6)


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
    if "SIGNOFF_IBIAS" in os.environ:
        setting["SIGNOFF_IBIAS"] = os.environ["SIGNOFF_IBIAS"]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise BenchError(f"{name} names {setting[name]}, which is missing")
        setting[name] = str(Path(setting[name]).resolve())
    return setting


def read_design(path, keys):
    return kit.read_json(path, keys, BenchError, "run make first")


def bias_input(setting, data):
    """Current of each bench bias source in A, from a row's ibias or else from the sizing.

    The sign-off run passes a row's value as written in the configuration, so it
    may carry an exponent or one SPICE prefix (4.32e-08 or 43.2n).
    """
    if "SIGNOFF_IBIAS" not in setting:
        return data["ibias"]
    text = setting["SIGNOFF_IBIAS"]
    match = re.fullmatch(rf"({NUMBER})([{''.join(PREFIX)}]?)", text)
    if not match:
        raise BenchError(f"SIGNOFF_IBIAS is {text!r}, not a current such as 4.32e-08 or 43.2n")
    current = float(match.group(1)) * PREFIX[match.group(2)]
    if not current > 0:
        raise BenchError(f"SIGNOFF_IBIAS is {text!r}, which is not a positive current")
    low, high = BIAS_RANGE
    if not low <= current <= high:
        raise BenchError(f"SIGNOFF_IBIAS is {text!r}, {current:.4g} A, outside {low:g} to {high:g} A")
    return current


def common_values(setting, data):
    """Deck values that every bench takes from the sign-off run and the sizing."""
    current = bias_input(setting, data)
    if "SIGNOFF_IBIAS" in setting:
        print(f"note: bias input {current * 1e9:.4g} nA from SIGNOFF_IBIAS {setting['SIGNOFF_IBIAS']}", flush=True)
    return {"header": f".include {setting['SIGNOFF_HEADER']}", "netlist": setting["SIGNOFF_NETLIST"],
            "vdd": setting["SIGNOFF_VDD"], "vcm": data["vcm"], "ibias": current}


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
    """Solve the operating point at a large gmin; give the nodesets for the final run and the printed values."""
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
    return "\n".join(lines), found


def node_names(found):
    """Names of the node voltages, device inner nodes included, among the values that print all gave after op."""
    return [name for name in found if not name.endswith("#branch")]


def supply_voltage(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise BenchError(f"the supply is {text!r}, not a number")


def check_supplies(values, names, vdd, tolerance=SUPPLY_TOLERANCE):
    """Refuse an operating point with a node further than tolerance below vss at 0 V or above vdd.

    Values are what the operating point printed, and names are its nodes.
    """
    if not names:
        raise BenchError("the operating point printed no node voltage")
    excess = {}
    for name in names:
        net = name[2:-1] if name.startswith("v(") else name
        value = values.get(name)
        if value is None:
            raise BenchError(f"the operating point printed no voltage of node {net}")
        if not math.isfinite(value):
            raise BenchError(f"node {net} reads {value} at the operating point")
        excess[net] = (max(-value, value - vdd), value)
    worst = max(excess, key=lambda net: excess[net][0])
    over, value = excess[worst]
    if over > tolerance:
        rail = "under vss" if value < 0 else "over vdd"
        raise BenchError(f"node {worst} sits at {value:.6g} V at the operating point, {over * 1e3:.3g} mV {rail} "
                         f"(supplies 0 and {vdd:g} V, {tolerance * 1e3:g} mV allowed)")
    low = min(excess, key=lambda net: excess[net][1])
    high = max(excess, key=lambda net: excess[net][1])
    print(f"note: {len(names)} nodes of the operating point from {excess[low][1]:.4g} V at {low} to "
          f"{excess[high][1]:.4g} V at {high}", flush=True)


def run_deck(text, folder, name, analysis, values):
    """Run a template's deck from the nodesets of a seed run; give the printed values and the folder.

    The deck solves and prints its operating point ahead of the analysis and fails on
    a node outside the supplies. An ac analysis starts from that point, and so does a
    transient, because every bench source starts at its DC level.
    """
    nodeset, seed = seeded(text, folder, values)
    deck = fill(text, options=PASS_OPTIONS, nodeset=nodeset, analysis=f"op\nprint all\n{analysis}", **values)
    found = kit.run(deck, folder, name)
    check_supplies(found, node_names(seed), supply_voltage(values["vdd"]))
    return found, folder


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
