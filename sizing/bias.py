# Bias reference sizing and schematic

import argparse
import math
import sys
import tempfile
from pathlib import Path

from . import budget, devices, kit, mi_ota
from .devices import SizingError

OUTPUTS = [f"out{index}" for index in range(1, 10)]
TAPS = [f"rtap{code}" for code in range(len(budget.TRIM_FACTORS))]
PORTS = ["vdd", "vss", "rsrc", *TAPS, *OUTPUTS]
NFET = devices.MODEL["nfet"]
PFET = devices.MODEL["pfet"]
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# fixed geometry choices
UNIT_FINGERS = 2
NMOS_L = 2.0
FINGER_WIDTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0)
CEILING_WIDTH = 80.0
PMOS_W = 1.0
PMOS_LENGTHS = (2.0, 3.0, 4.0, 6.0, 8.0)
RATIOS = (4, 6, 8, 10, 12, 16)
START_DEVICE = {"w": 0.42, "l": 1.0}
START_FINGERS = 4
CAPACITOR_SIDES = tuple(round(2.0 + 0.5 * step, 1) for step in range(57))
SEGMENT_MAX = 10.0

# sizing targets
OUTPUT_SPAN = (0.35, 0.5)
OUTPUT_DRIFT_MAX = 0.01
OFFSET_STEP = 1e-3
OFFSET_SENSITIVITY_MAX = 0.015
COUPLING_MIN = 0.95
KICK_LEAK_MAX = 0.01
CURRENT_TOLERANCE = 0.002
DEAD_FRACTION = 0.1

# nets that the floorplan and the benches name
PULL = "pd"
GATE = "ng"
KICK = "kick"


def log(message):
    print(f"sizing bias: {message}", flush=True)


def load_device():
    """The bias input of an OTA, which every output drives."""
    return {"w": mi_ota.NMOS_UNIT["w"], "l": mi_ota.NMOS_UNIT["l"], "m": mi_ota.BIAS_FINGERS}


# ---------------------------------------------------------------
# Trim codes
# ---------------------------------------------------------------

def nearest_code(need, factors=budget.TRIM_FACTORS):
    """Code whose factor is nearest the factor that a corner needs; the lower code wins a tie."""
    if isinstance(need, bool) or not (isinstance(need, (int, float)) and math.isfinite(need) and need > 0):
        raise SizingError(f"a corner needs the factor {need!r}, not a positive number")
    distances = [abs(factor - need) for factor in factors]
    return distances.index(min(distances))


def nominal_codes(corners=None, length=20.0, side=10.0):
    """Code of each corner from its res_xhigh_po and cap_mim_m3_1 over tt: the factor nearest 1/(r c)."""
    corners = corners or list(kit.corners())
    resistance = devices.resistance(length, "tt")
    capacitance = devices.mim_capacitance(side, side, "tt")
    table = {}
    for corner in corners:
        r = devices.resistance(length, corner) / resistance
        c = devices.mim_capacitance(side, side, corner) / capacitance
        need = 1 / (r * c)
        table[corner] = {"r": r, "c": c, "need": need, "code": nearest_code(need)}
        log(f"{corner}: r {r:.3f}, c {c:.3f}, 1/(r c) {need:.3f}, code {table[corner]['code']} "
            f"(factor {budget.TRIM_FACTORS[table[corner]['code']]:.3f})")
    return table


# ---------------------------------------------------------------
# Devices
# ---------------------------------------------------------------

def weak_finger(current, corner="tt"):
    """Narrowest NMOS finger whose unit reaches 90 percent of the weak-inversion gm/Id of a very wide device."""

    # read gm/Id at one total width
    def gm_over_id(width):
        value = devices.diode("nfet", width, NMOS_L, current, corner).get("gm_over_id")
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise SizingError(f"nfet {width:g}/{NMOS_L:g} um at {current:.3g} A: gm/Id reads {value!r}")
        return value

    ceiling = gm_over_id(CEILING_WIDTH)
    for finger in sorted(FINGER_WIDTHS):
        ratio = gm_over_id(finger * UNIT_FINGERS)
        if ratio >= 0.9 * ceiling:
            log(f"core NMOS finger {finger:g}/{NMOS_L:g} um: gm/Id {ratio:.1f}/V of {ceiling:.1f}/V "
                f"at {current * 1e9:.0f} nA in {UNIT_FINGERS} fingers")
            return {"w": finger, "l": NMOS_L, "gm_over_id": ratio, "gm_over_id_ceiling": ceiling}
    raise SizingError(f"no NMOS finger up to {max(FINGER_WIDTHS):g} um reaches 90 percent of the "
                      f"weak-inversion gm/Id")


def output_drift(w, l, corner, current=budget.BIAS_INPUT):
    """Change of a mirror output's current as its drain moves over OUTPUT_SPAN, over its value at the top."""
    low, high = OUTPUT_SPAN
    deck = f"""* mirror output drift
{kit.header(corner)}{devices.OPTIONS}
vdd vdd 0 {budget.VDD}
iref pd 0 {current}
xdiode pd pd vdd vdd {PFET} w={w} l={l} m={UNIT_FINGERS}
xcopy out pd vdd vdd {PFET} w={w} l={l} m={UNIT_FINGERS}
vout out 0 {low}
.control
set num_threads=1
op
let low = i(vout)
print low
alter vout dc={high}
op
let high = i(vout)
print high
.endc
.end
"""
    first, second = kit.require(kit.run(deck), "low", "high")
    if not (first > 0 and second > 0):
        raise SizingError(f"mirror output {w:g}/{l:g} um at {corner} reads {first:.3g} A and {second:.3g} A")
    return first / second - 1


def shortest_length(drift, lengths=PMOS_LENGTHS, corners=None):
    """Shortest PMOS length whose output drift stays under OUTPUT_DRIFT_MAX at every corner.

    drift(length, corner) gives the relative change.
    """
    corners = corners or list(kit.corners())
    for length in sorted(lengths):
        changes = {corner: drift(length, corner) for corner in corners}
        worst = max(changes, key=lambda corner: abs(changes[corner]))
        if abs(changes[worst]) < OUTPUT_DRIFT_MAX:
            return length, worst, changes[worst]
        log(f"PMOS L {length:g} um: output moves {abs(changes[worst]) * 100:.2f}% over "
            f"{OUTPUT_SPAN[0]:g} to {OUTPUT_SPAN[1]:g} V at {worst}")
    raise SizingError(f"no PMOS length up to {max(lengths):g} um keeps the output within "
                      f"{OUTPUT_DRIFT_MAX * 100:g}% over {OUTPUT_SPAN[0]:g} to {OUTPUT_SPAN[1]:g} V")


def size_pmos():
    length, corner, change = shortest_length(lambda length, corner: output_drift(PMOS_W, length, corner))
    log(f"PMOS mirror {PMOS_W:g}/{length:g} um: the output moves {abs(change) * 100:.2f}% over "
        f"{OUTPUT_SPAN[0]:g} to {OUTPUT_SPAN[1]:g} V at {corner}, the worst corner")
    return {"w": PMOS_W, "l": length, "drift": change, "drift_corner": corner}


# ---------------------------------------------------------------
# Core ratio and resistor
# ---------------------------------------------------------------

def core_deck(nmos, pmos, ratio, resistor_ohm, corner="tt", offset=0.0):
    """Core with an ideal resistor and one loaded output, seeded near its running state."""
    load = load_device()
    return f"""* bias core
{kit.header(corner)}{devices.OPTIONS}
vdd vdd 0 {budget.VDD}
xm1 ng ng 0 0 {NFET} w={nmos['w']} l={nmos['l']} m={UNIT_FINGERS}
voffset g2 ng {offset}
xm2 pd g2 rs 0 {NFET} w={nmos['w']} l={nmos['l']} m={UNIT_FINGERS * ratio}
rref rs 0 {resistor_ohm}
xm3 pd pd vdd vdd {PFET} w={pmos['w']} l={pmos['l']} m={UNIT_FINGERS}
xm4 ng pd vdd vdd {PFET} w={pmos['w']} l={pmos['l']} m={UNIT_FINGERS}
xout out pd vdd vdd {PFET} w={pmos['w']} l={pmos['l']} m={UNIT_FINGERS}
vsense out load 0
xload load load 0 0 {NFET} w={load['w']} l={load['l']} m={load['m']}
.nodeset v(ng)=0.35 v(pd)={budget.VDD - 0.5} v(rs)=0.06
.control
set num_threads=1
op
let current = i(vsense)
let drop = v(rs)
print current drop
.endc
.end
"""


def core_point(nmos, pmos, ratio, resistor_ohm, offset=0.0):
    values = kit.run(core_deck(nmos, pmos, ratio, resistor_ohm, offset=offset))
    current, drop = kit.require(values, "current", "drop")
    if current < DEAD_FRACTION * budget.BIAS_INPUT:
        raise SizingError(f"the core with K = {ratio} and {resistor_ohm:.4g} Ohm found its dead state "
                          f"({current:.3g} A)")
    return current, drop


def tune(evaluate, target, low, high, tolerance=1e-4):
    """Resistance at which a falling current(resistance) meets target, by bisection on a log scale."""
    if not (evaluate(low) > target > evaluate(high)):
        raise SizingError(f"{target:.3g} A is not bracketed by {low:.3g} and {high:.3g} Ohm")
    while high / low > 1 + tolerance:
        middle = math.sqrt(low * high)
        if evaluate(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def offset_sensitivity(nmos, pmos, ratio):
    """Resistor for 48 nA out at tt, and the change of that current for OFFSET_STEP on the gate of m2."""
    resistor = tune(lambda ohm: core_point(nmos, pmos, ratio, ohm)[0], budget.BIAS_INPUT, 3e5, 5e6)
    current, drop = core_point(nmos, pmos, ratio, resistor)
    shifted, _ = core_point(nmos, pmos, ratio, resistor, OFFSET_STEP)
    ut = devices.thermal_voltage(kit.corners()["tt"]["temp"])
    return {"ratio": ratio, "ohm": resistor, "drop": drop, "law": drop / (ut * math.log(ratio)),
            "sensitivity": shifted / current - 1}


def choose_ratio(evaluate, ratios=RATIOS):
    """Least K whose current moves under OFFSET_SENSITIVITY_MAX for a 1 mV offset of m2."""
    for ratio in sorted(ratios):
        if ratio % 2:
            raise SizingError(f"K = {ratio} is odd, but m2 is drawn as two rows of K fingers")
        point = evaluate(ratio)
        log(f"K = {ratio}: {point['ohm'] / 1e6:.3f} MOhm for {budget.BIAS_INPUT * 1e9:.0f} nA, "
            f"IR {point['drop'] * 1e3:.1f} mV = {point['law']:.3f} UT ln K, "
            f"{abs(point['sensitivity']) * 100:.2f}% per mV of offset")
        if abs(point["sensitivity"]) < OFFSET_SENSITIVITY_MAX:
            return point
    raise SizingError(f"no K up to {max(ratios)} keeps the current within "
                      f"{OFFSET_SENSITIVITY_MAX * 100:g}% per mV of offset")


def segment_plan(nominal, factors=budget.TRIM_FACTORS):
    """Resistance of each step of the string from vss upwards, as a list of (resistance, tap at its top)."""
    if not nominal > 0:
        raise SizingError(f"nominal resistance {nominal} Ohm must be positive")
    steps = [factors[0]] + [factors[code] - factors[code - 1] for code in range(1, len(factors))]
    if any(step <= 0 for step in steps):
        raise SizingError(f"the trim factors {factors} must rise from code to code")
    return [(step * nominal, TAPS[code]) for code, step in enumerate(steps)]


def segment_lengths(plan, ohm_per_um, ohm_ends, maximum=SEGMENT_MAX, grid=0.01):
    """Segments (a, b, length) of the string, each at most maximum long, from a resistance line.

    A segment of resistance R is (R - ohm_ends) / ohm_per_um long. A step that would be
    longer than maximum is split into equal segments in series.
    """
    segments = []
    below = "vss"
    inner = 0
    for resistance, tap in plan:
        parts = 1
        while (resistance / parts - ohm_ends) / ohm_per_um > maximum:
            parts += 1
        length = (resistance / parts - ohm_ends) / ohm_per_um
        if length < 1.0:
            raise SizingError(f"a segment of {resistance / parts:.4g} Ohm would be {length:.3f} um long")
        length = round(round(length / grid) * grid, 3)
        for part in range(parts):
            if part == parts - 1:
                above = tap
            else:
                inner += 1
                above = f"rs{inner}"
            segments.append({"a": below, "b": above, "l": length})
            below = above
    for index, segment in enumerate(segments, start=1):
        segment["name"] = f"r{index}"
    return segments


def resistance_line(corner="tt"):
    """Ohm per um and the ends' resistance of a res_xhigh_po, from two lengths."""
    short, long = devices.resistance(5.0, corner), devices.resistance(50.0, corner)
    slope = (long - short) / 45.0
    return slope, short - 5.0 * slope


# ---------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------

def coupling(side, corner):
    """Share of a vdd step that reaches the kick node while the reference is dead."""
    device = START_DEVICE
    deck = f"""* kick coupling
{kit.header(corner)}{devices.OPTIONS}
vdd vdd 0 0 ac 1
xckick kick vdd {CAPACITOR} w={side} l={side}
xmkick vdd kick 0 0 {NFET} w={device['w']} l={device['l']} m={START_FINGERS}
xmclear kick 0 0 0 {NFET} w={device['w']} l={device['l']} m={START_FINGERS}
.control
set num_threads=1
op
ac lin 1 1meg 1meg
let share = mag(v(kick))
print share
.endc
.end
"""
    return kit.require(kit.run(deck), "share")[0]


def smallest_side(share, sides=CAPACITOR_SIDES, corners=None):
    """Smallest MIM side whose least coupling over the corners reaches COUPLING_MIN.

    share(side, corner) gives the coupling.
    """
    corners = corners or list(kit.corners())
    for side in sorted(sides):
        shares = {corner: share(side, corner) for corner in corners}
        worst = min(shares, key=shares.get)
        if shares[worst] >= COUPLING_MIN:
            return side, worst, shares[worst]
    raise SizingError(f"no MIM side up to {max(sides):g} um couples {COUPLING_MIN * 100:g}% of vdd "
                      f"onto the kick node")


# ---------------------------------------------------------------
# Design
# ---------------------------------------------------------------

def assemble(nmos, pmos, ratio, segments, side, nominal, codes):
    mos = {"w": nmos["w"], "l": nmos["l"]}
    mirror = {"w": pmos["w"], "l": pmos["l"]}
    transistors = {
        "m1": {"kind": "nfet", **mos, "m": UNIT_FINGERS, "d": GATE, "g": GATE, "s": "vss", "b": "vss"},
        "m2": {"kind": "nfet", **mos, "m": UNIT_FINGERS * ratio, "d": PULL, "g": GATE, "s": "rsrc",
               "b": "vss"},
        "mkick": {"kind": "nfet", **START_DEVICE, "m": START_FINGERS, "d": PULL, "g": KICK, "s": "vss",
                  "b": "vss"},
        "mclear": {"kind": "nfet", **START_DEVICE, "m": START_FINGERS, "d": KICK, "g": GATE, "s": "vss",
                   "b": "vss"},
        "m3": {"kind": "pfet", **mirror, "m": UNIT_FINGERS, "d": PULL, "g": PULL, "s": "vdd", "b": "vdd"},
        "m4": {"kind": "pfet", **mirror, "m": UNIT_FINGERS, "d": GATE, "g": PULL, "s": "vdd", "b": "vdd"},
    }
    for index, net in enumerate(OUTPUTS, start=1):
        transistors[f"mo{index}"] = {"kind": "pfet", **mirror, "m": UNIT_FINGERS, "d": net, "g": PULL,
                                     "s": "vdd", "b": "vdd"}
    return {
        "cell": "bias",
        "ports": PORTS,
        "current": budget.BIAS_INPUT,
        "ratio": ratio,
        "trim_factors": list(budget.TRIM_FACTORS),
        "codes": {corner: entry["code"] for corner, entry in codes.items()},
        "devices": transistors,
        "capacitors": {"ckick": {"top": KICK, "bottom": "vdd", "side": side, "m": 1}},
        "resistor": {"sub": "vss", "w": devices.RESISTOR_W, "nominal_ohm": nominal, "segments": segments},
        "load": load_device(),
        "nets": {"pull": PULL, "gate": GATE, "kick": KICK},
    }


def schematic(design):
    lines = ["* bias, written by sizing/bias.py", f".subckt bias {' '.join(design['ports'])}"]

    # transistors and the start-up capacitor
    lines += mi_ota.device_lines(design)

    # tapped resistor string
    resistor = design["resistor"]
    for segment in resistor["segments"]:
        lines.append(f"X{segment['name']} {segment['a']} {segment['b']} {resistor['sub']} {devices.RESISTOR} "
                     f"l={segment['l']:g}")
    lines.append(".ends bias")
    return "\n".join(lines) + "\n"


def instance(code, name="xdut"):
    """Instance line of the cell with rsrc on the tap of a code."""
    nets = ["vdd", "0", TAPS[code], *TAPS, *OUTPUTS]
    return f"{name} {' '.join(nets)} bias"


def loads(load):
    """The OTA bias inputs on the nine outputs, each behind a sense source."""
    lines = []
    for net in OUTPUTS:
        lines.append(f"vsense_{net} {net} load_{net} 0")
        lines.append(f"xload_{net} load_{net} load_{net} 0 0 {NFET} w={load['w']:g} l={load['l']:g} "
                     f"m={load['m']}")
    return "\n".join(lines)


def point_deck(header, netlist, code, vdd, load, options, body, control):
    return f"""* bias operating point
{header}
.include {netlist}
{options}
vdd vdd 0 {vdd}
{instance(code)}
{loads(load)}
{body}
.control
set num_threads=1
{control}
.endc
.end
"""


def node_voltages(values, skip=("vdd",)):
    return {name: value for name, value in values.items()
            if "#" not in name and "@" not in name and "[" not in name and name not in skip}


def nodesets(nodes):
    """Nodeset lines from the node voltages that print all gave."""
    if not nodes:
        raise SizingError("the seed operating point printed no node voltage")
    items = [f"v({name})={value:.9g}" for name, value in nodes.items()]
    return "\n".join(".nodeset " + " ".join(items[start:start + 16]) for start in range(0, len(items), 16))


def running_point(header, netlist, code, vdd, load, folder, saves="", probes="", options=devices.OPTIONS):
    """Operating point of the running reference, solved twice.

    The first solution has a bench source that pulls the bias current out of pd, so
    the dead state cannot hold, and its node voltages are the nodesets of the second,
    which has no source of its own inside the cell. A fresh solve of the second deck can
    find the dead state, or a state far off the rails in the res_xhigh_po model's inner nodes.
    Returns the supply current, the output currents, the node voltages and every printed value
    of the second solution, and the printed values of the first.
    """
    seed = kit.run(point_deck(header, netlist, code, vdd, load, options,
                              f"ipull xdut.{PULL} 0 {budget.BIAS_INPUT}", "op\nprint all"), folder, "seed")
    nodes = node_voltages(seed)
    currents = "\n".join(f"let current_{net} = i(vsense_{net})" for net in OUTPUTS)
    control = (f"{saves}\nop\nlet supply_current = -i(vdd)\n{currents}\n{probes}\n"
               f"print supply_current {' '.join(f'current_{net}' for net in OUTPUTS)}\nprint all")
    values = kit.run(point_deck(header, netlist, code, vdd, load, options, nodesets(nodes), control),
                     folder, "point")
    missing = [name for name in ["supply_current", *(f"current_{net}" for net in OUTPUTS), *nodes]
               if name not in values]
    if missing:
        raise SizingError(f"the operating point printed no value for {', '.join(missing[:4])}")
    point = {"supply": values["supply_current"],
             "outputs": {net: values[f"current_{net}"] for net in OUTPUTS},
             "nodes": {name: values[name] for name in nodes},
             "values": values,
             "seed": seed}
    check_running(point, vdd)
    return point


def check_running(point, vdd, current=budget.BIAS_INPUT):
    """Refuse a dead reference and a solution with any node off the rails."""
    outputs = point["outputs"]
    missing = [net for net in OUTPUTS if net not in outputs]
    if missing:
        raise SizingError(f"the operating point has no current for {', '.join(missing)}")
    least = min(outputs.values())
    if not least >= DEAD_FRACTION * current:
        raise SizingError(f"the reference is dead: least output {least:.3g} A")
    for name, value in point["nodes"].items():
        if not -0.3 <= value <= vdd + 0.3:
            raise SizingError(f"node {name} sits at {value:.4g} V, off the rails")


def operating_point(design, corner, code, vdd=budget.VDD):
    kick = f"@m.xdut.xmkick.m{NFET}[id]"
    clear = f"@m.xdut.xmclear.m{NFET}[id]"
    probes = f"let startup_current = abs({kick}) + abs({clear})\nprint startup_current"
    with tempfile.TemporaryDirectory() as scratch:
        netlist = Path(scratch) / "bias.spice"
        netlist.write_text(schematic(design))
        point = running_point(kit.header(corner), netlist, code, vdd, design["load"], Path(scratch),
                              f"save all {kick} {clear}", probes)
    point["kick"] = kit.require(point["values"], "startup_current")[0]
    return point


def check_leak(kick, current, corner):
    """Refuse a start-up branch that carries more than KICK_LEAK_MAX of the branch current once running."""
    if not (math.isfinite(kick) and kick <= KICK_LEAK_MAX * current):
        raise SizingError(f"the start-up branch carries {kick:.3g} A once running at {corner}, over "
                          f"{KICK_LEAK_MAX * 100:g}% of {current * 1e9:.0f} nA")


def trim_string(design, code, ohm_per_um, ohm_ends):
    """Scale the nominal resistance until the outputs give the target current at tt, code by code."""
    nominal = design["resistor"]["nominal_ohm"]
    for attempt in range(6):
        design["resistor"]["nominal_ohm"] = nominal
        design["resistor"]["segments"] = segment_lengths(segment_plan(nominal), ohm_per_um, ohm_ends)
        outputs = operating_point(design, "tt", code)["outputs"]
        mean = sum(outputs.values()) / len(outputs)
        error = mean / design["current"] - 1
        log(f"string at {nominal / 1e6:.4f} MOhm nominal: {mean * 1e9:.2f} nA at tt, code {code}")
        if abs(error) < CURRENT_TOLERANCE:
            return design
        nominal *= 1 + error
    raise SizingError(f"the string did not settle within {CURRENT_TOLERANCE * 100:g}% of "
                      f"{design['current'] * 1e9:.0f} nA in six steps")


def size():
    codes = nominal_codes()
    code = codes["tt"]["code"]
    nmos = weak_finger(budget.BIAS_INPUT)
    pmos = size_pmos()

    # choose K on the offset sensitivity
    point = choose_ratio(lambda ratio: offset_sensitivity(nmos, pmos, ratio))
    ratio = point["ratio"]
    log(f"K = {ratio}: the current moves {abs(point['sensitivity']) * 100:.2f}% per mV, under "
        f"{OFFSET_SENSITIVITY_MAX * 100:g}%")

    # size the kick capacitor on its coupling
    side, corner, share = smallest_side(coupling)
    log(f"kick capacitor {side:g} um: {share * 100:.1f}% of a vdd step reaches the kick node at {corner}")

    # draw the string and trim it on the schematic
    ohm_per_um, ohm_ends = resistance_line()
    nominal = point["ohm"] / budget.TRIM_FACTORS[code]
    design = assemble(nmos, pmos, ratio, [], side, nominal, codes)
    design = trim_string(design, code, ohm_per_um, ohm_ends)
    segments = design["resistor"]["segments"]
    log(f"string: {len(segments)} segments, {sum(segment['l'] for segment in segments):.1f} um in all, "
        f"longest {max(segment['l'] for segment in segments):.2f} um")

    # check every corner at its code
    checks = {}
    for corner in kit.corners():
        entry = operating_point(design, corner, codes[corner]["code"])
        outputs = entry["outputs"].values()
        checks[corner] = {"supply": entry["supply"], "least": min(outputs), "greatest": max(outputs),
                          "kick": entry["kick"]}
        log(f"{corner}, code {codes[corner]['code']}: outputs {min(outputs) * 1e9:.2f} to "
            f"{max(outputs) * 1e9:.2f} nA, supply {entry['supply'] * 1e6:.3f} uA, "
            f"start-up branch {entry['kick'] * 1e12:.1f} pA")
        check_leak(entry["kick"], design["current"], corner)
    design["core"] = point
    design["nmos"] = nmos
    design["pmos"] = pmos
    design["corner_codes"] = codes
    design["schematic_checks"] = checks
    return design


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the bias reference")
    parser.add_argument("out", type=Path, help="folder for bias.spice and bias.json")
    options = parser.parse_args(argv)
    try:
        design = size()
    except (SizingError, kit.KitError, kit.SpiceError) as error:
        print(f"sizing bias: {error}", file=sys.stderr)
        return 1
    spice, data = kit.write_views(options.out, "bias", schematic(design), design)
    log(f"wrote {spice} and {data}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
