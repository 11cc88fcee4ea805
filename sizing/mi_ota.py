# Multiple-input OTA sizing and schematic

import argparse
import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import budget, devices, kit, measure
from .devices import SizingError

PORTS = ["inp1", "inp2", "inn1", "inn2", "out", "ibias", "vdd", "vss"]
STACKS = {"rp1": ("inp1", "gp"), "rp2": ("inp2", "gp"), "rn1": ("inn1", "gn"), "rn2": ("inn2", "gn")}
PFET = devices.MODEL["pfet"]

# fixed geometry choices
NMOS_UNIT = {"w": 0.5, "l": 1.0}
PAIR_L = 2.0
PAIR_FINGERS = 4
BIAS_FINGERS = 2
MIRROR_L = 2.0
MIRROR_FINGERS = 4
OUTPUT_UNIT = {"w": 1.0, "l": 2.0}
OUTPUT_FINGERS = range(4, 13)
PSEUDO = {"w": 0.42, "l": 20.0}
CEILING_WIDTH = 80.0
FINGER_WIDTHS = (0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0)
VCM_GRID = (0.55, 0.80, 0.005)
VCM_LEVELS = (0.64, 0.69)
SIGNAL_FREQUENCY = 5e3
MILLER_SIDES = np.round(np.arange(8.0, 14.01, 0.1), 1)
COUPLING_SIDES = np.round(np.arange(5.0, 10.01, 0.5), 1)


def log(message):
    print(f"sizing mi_ota: {message}", flush=True)


def units(current, unit_current, what):
    count = current / unit_current
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise SizingError(f"{what} {current:.3e} A is not a whole number of {unit_current:.3e} A units")
    return int(round(count))


def size_currents(bias=budget.BIAS_INPUT, tail=budget.TAIL_CURRENT, output=budget.OUTPUT_CURRENT,
                  limit=budget.OTA_CURRENT_MAX):
    if tail + output > limit * (1 + 1e-9):
        raise SizingError(f"tail {tail:.3e} A and output {output:.3e} A exceed the {limit:.3e} A budget")
    return {"bias": bias, "tail": tail, "output": output,
            "unit": bias / BIAS_FINGERS,
            "tail_units": units(tail, bias / BIAS_FINGERS, "tail current"),
            "output_units": units(output, bias / BIAS_FINGERS, "output current")}


def narrowest_finger(kind, length, fingers, current, corner, what):
    """Narrowest finger that reaches 90 percent of the weak-inversion gm/Id of a very wide device."""

    # read gm/Id at one total width
    def gm_over_id(width, label):
        value = devices.diode(kind, width, length, current, corner).get("gm_over_id")
        readable = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not (readable and math.isfinite(value) and value > 0):
            raise SizingError(f"{what} {label}: {kind} gm/Id reads {value!r} at {corner}, "
                              f"not a positive finite number")
        return value

    # read the wide-device ceiling
    ceiling = gm_over_id(CEILING_WIDTH, f"ceiling device {CEILING_WIDTH} um wide")

    # try the widths narrowest first
    for finger in sorted(FINGER_WIDTHS):
        ratio = gm_over_id(finger * fingers, f"finger {finger} um ({fingers} fingers, {finger * fingers:g} um)")
        if ratio >= 0.9 * ceiling:
            log(f"{what} finger {finger} um: gm/Id {ratio:.1f}/V of {ceiling:.1f}/V at {corner}")
            return {"w": finger, "l": length, "fingers": fingers, "gm_over_id": ratio,
                    "gm_over_id_ceiling": ceiling}
    raise SizingError(f"no {what} finger up to {max(FINGER_WIDTHS)} um reaches 90 percent of the "
                      f"weak-inversion gm/Id")


def size_pair(current):
    return narrowest_finger("nfet", PAIR_L, PAIR_FINGERS, current, "tt", "pair")


def size_mirror(current):
    """Mirror finger at fs_hot, where the copy m3 has the least room above its vdsat.

    A mirror near weak inversion has the least vdsat, and the copy's margin is the
    output PMOS Vsg less that vdsat.
    """
    return narrowest_finger("pfet", MIRROR_L, MIRROR_FINGERS, current, "fs_hot", "mirror")


def size_pseudo(cg_side):
    """Pairs of the input pseudo-resistor stack, sized at fs_hot where it leaks most.

    The stack is characterised as drawn, with one well on its middle node, and CG
    takes its fs_hot value.
    """
    cg = budget.CG_UNITS * devices.mim_capacitance(cg_side, cg_side, "fs_hot")
    needed = budget.PSEUDO_MARGIN / (2 * math.pi * budget.PSEUDO_CORNER_MAX * cg)
    pair = devices.pseudo_resistor_stack(PSEUDO["w"], PSEUDO["l"], 1, "fs_hot")
    pairs = max(1, math.ceil(needed / pair))
    stack = devices.pseudo_resistor_stack(PSEUDO["w"], PSEUDO["l"], pairs, "fs_hot")
    while stack < needed:
        pairs += 1
        stack = devices.pseudo_resistor_stack(PSEUDO["w"], PSEUDO["l"], pairs, "fs_hot")
    corner = 1 / (2 * math.pi * stack * cg)
    log(f"pseudo-resistor: {pairs} pairs give {stack / 1e9:.2f} GOhm at fs_hot against {needed / 1e9:.2f} GOhm; "
        f"with CG {cg * 1e15:.0f} fF the corner is {corner:.1f} Hz, "
        f"{budget.PSEUDO_CORNER_MAX / corner:.2f} times under {budget.PSEUDO_CORNER_MAX:.0f} Hz")
    return {"w": PSEUDO["w"], "l": PSEUDO["l"], "pairs": pairs, "stack_ohm_fs_hot": stack,
            "cg_fs_hot": cg, "corner_hz_fs_hot": corner, "margin": budget.PSEUDO_CORNER_MAX / corner}


# ---------------------------------------------------------------
# Headroom
# ---------------------------------------------------------------

def amplifying(design):
    """Devices that can leave saturation: every MOS whose gate is off its diffusions."""
    return [name for name, device in design["devices"].items()
            if device["g"] not in (device["d"], device["s"])]


# Unity-gain follower of the sizing and of the benches
FOLLOWER = """* {cell} unity-gain follower through its own multiple-input summing
{header}
.include {netlist}
{options}
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ibias vdd bias {ibias}
vin in cm {source}
xdut in cm cm out out bias vdd 0 {cell}
rload out cm {r0}
cload out 0 {load_c}
{nodeset}
.control
set num_threads=1
{analysis}
.endc
.end
"""


def follower_deck(corner, vdd, vcm, netlist, source, control, ibias=budget.BIAS_INPUT, cell="mi_ota"):
    """The follower around the schematic at a corner, with its own control lines."""
    return FOLLOWER.format(cell=cell, header=kit.header(corner).rstrip("\n"), netlist=netlist,
                           options=kit.PASS_OPTIONS, vdd=vdd, vcm=vcm, ibias=ibias, source=source, r0=budget.R0,
                           load_c=budget.LOAD_C, nodeset="", analysis=control)


def swing_deck(corner, vdd, vcm, design, netlist):
    """Follower with the 200 mVpp, 5 kHz input, printing each device's least vds - vdsat."""
    period = 1 / SIGNAL_FREQUENCY
    lines = []
    for name in amplifying(design):
        inner = f"@m.xdut.x{name}.m{devices.MODEL[design['devices'][name]['kind']]}"
        lines.append(f"let least_{name} = vecmin(abs({inner}[vds]) - {inner}[vdsat])")
    measures = "\n".join(lines)
    names = " ".join(f"least_{name}" for name in amplifying(design))
    saves = " ".join(f"@m.xdut.x{name}.m{devices.MODEL[design['devices'][name]['kind']]}[{part}]"
                     for name in amplifying(design) for part in ("vds", "vdsat"))
    control = (f"save {saves}\n"
               f"tran {period / 100:.6g} {2 * period:.6g} {period:.6g} {period / 100:.6g}\n"
               f"{measures}\nprint {names}")
    return follower_deck(corner, vdd, vcm, netlist, f"dc 0 sin(0 {budget.SIGNAL_PEAK} {SIGNAL_FREQUENCY})",
                         control, cell=design["cell"])


def swing_margins(design, cases):
    """Least vds - vdsat of each amplifying device over the last of two signal periods.

    A case is (corner, vdd, vcm). Returns a dict of case to {device: margin in V}.
    """
    names = amplifying(design)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        netlist = folder / f"{design['cell']}.spice"
        netlist.write_text(schematic(design))

        # run each case in a folder of its own
        def run(index_case):
            index, (corner, vdd, vcm) = index_case
            values = kit.run(swing_deck(corner, vdd, vcm, design, netlist), folder / f"case{index}", "swing")
            return dict(zip(names, kit.require(values, *(f"least_{name}" for name in names))))

        with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            results = list(pool.map(run, enumerate(cases)))
    return dict(zip(cases, results))


def least_swing(table):
    """(case, device, margin) of the least margin in a swing_margins table."""
    case = min(table, key=lambda key: min(table[key].values()))
    device = min(table[case], key=table[case].get)
    return case, device, table[case][device]


def best_vcm(table, grid=VCM_GRID):
    """VCM that gives the greatest least margin, from two VCM levels of every case.

    Each device's margin is taken as linear in VCM between and beyond the two
    levels that table holds for each corner and supply. Returns (vcm, margin,
    (corner, vdd), device).
    """
    levels = sorted({vcm for _, _, vcm in table})
    if len(levels) != 2:
        raise SizingError(f"the swing table must hold exactly two VCM levels, not {levels}")
    low, high = levels
    points = sorted({(corner, vdd) for corner, vdd, _ in table})
    vcms = np.round(np.arange(grid[0], grid[1] + grid[2] / 2, grid[2]), 4)
    best = None
    for vcm in vcms:
        least = None
        for corner, vdd in points:
            first, second = table[(corner, vdd, low)], table[(corner, vdd, high)]
            for device in first:
                margin = first[device] + (second[device] - first[device]) * (vcm - low) / (high - low)
                if least is None or margin < least[0]:
                    least = (margin, (corner, vdd), device)
        if best is None or least[0] > best[1] + 1e-12:
            best = (float(vcm), float(least[0]), least[1], least[2])
    return best


def choose_operating_point(evaluate, fingers=OUTPUT_FINGERS):
    """Output PMOS fingers and VCM that give the greatest least saturation margin.

    evaluate(count) returns the swing_margins table at two VCM levels for a design
    whose output PMOS has count fingers. Among equal margins the fewer fingers win,
    because they load the first-stage output least.
    """
    best = None
    for count in fingers:
        vcm, margin, point, device = best_vcm(evaluate(count))
        log(f"output pmos {count} fingers: least margin {margin * 1e3:.0f} mV at VCM {vcm:.3f} V "
            f"({device} at {point[0]}, {point[1]} V)")
        if best is None or margin > best["margin"] + 1e-9:
            best = {"fingers": count, "vcm": vcm, "margin": margin, "point": list(point), "device": device}
    if best["margin"] < budget.SATURATION_MARGIN_MIN:
        raise SizingError(f"the best output PMOS leaves {best['margin'] * 1e3:.0f} mV of saturation margin, "
                          f"under {budget.SATURATION_MARGIN_MIN * 1e3:.0f} mV")
    return best


def check_tail(pair, current, vcm, vdd=budget.VDD_LOW):
    """DC tail voltage at the cold corners, held to the plan's headroom."""
    tails = {corner: devices.follower_source(pair["w"], pair["l"], current, vcm, corner,
                                             fingers=pair["fingers"])["tail"]
             for corner in ("ss_cold", "sf_cold")}
    least = min(tails, key=tails.get)
    log(f"tail at VCM {vcm:.3f} V: {tails['ss_cold'] * 1e3:.0f} mV at ss_cold, "
        f"{tails['sf_cold'] * 1e3:.0f} mV at sf_cold")
    if tails[least] < budget.TAIL_HEADROOM_MIN:
        raise SizingError(f"the tail sits at {tails[least] * 1e3:.0f} mV at {least}, under "
                          f"{budget.TAIL_HEADROOM_MIN * 1e3:.0f} mV")
    return tails


# ---------------------------------------------------------------
# Compensation
# ---------------------------------------------------------------

def linear_fit(function, low, high):
    """Slope and offset of a kit quantity that is linear in its argument."""
    first, second = function(low), function(high)
    slope = (second - first) / (high - low)
    return slope, first - slope * low


def operating_point(design, corner, vdd=budget.VDD, ibias=budget.BIAS_INPUT):
    """gm and cgg of every transistor of the follower at its operating point."""
    names = [name for name in design["devices"]]
    lines = []
    for name in names:
        inner = f"@m.xdut.x{name}.m{devices.MODEL[design['devices'][name]['kind']]}"
        lines += [f"let {name}_{part} = {inner}[{part}]" for part in ("gm", "cgg", "gds")]
    printed = " ".join(f"{name}_{part}" for name in names for part in ("gm", "cgg", "gds"))
    with tempfile.TemporaryDirectory() as scratch:
        netlist = Path(scratch) / f"{design['cell']}.spice"
        netlist.write_text(schematic(design))
        control = "op\n" + "\n".join(lines) + f"\nprint {printed}"
        deck = follower_deck(corner, vdd, design["vcm"], netlist, "dc 0", control, ibias, design["cell"])
        values = kit.run(deck, Path(scratch), "op")
    return {name: {part: abs(kit.require(values, f"{name}_{part}")[0]) for part in ("gm", "cgg", "gds")}
            for name in names}


def corner_parameters(design, corner, ibias=budget.BIAS_INPUT, conductances=False):
    """Small-signal values of the loop model at one corner, from the follower's operating point.

    With conductances the model also takes the devices' own output conductances
    on n1 and out, in place of its fixed gains of the two stages.
    """
    point = operating_point(design, corner, ibias=ibias)
    cg_side = design["capacitors"]["cp1"]["side"]
    area, perimeter = linear_fit(lambda side: devices.mim_capacitance(side, side, corner) / side, 4.0, 16.0)
    ohm_per_um, ohm_ends = linear_fit(lambda length: devices.resistance(length, corner), 10.0, 60.0)
    extra = {}
    if conductances:
        extra = {"g_first": point["m1"]["gds"] + point["m3"]["gds"],
                 "g_out": point["m5"]["gds"] + point["m6"]["gds"]}
    return {
        **extra,
        "corner": corner,
        "gm1": point["m1"]["gm"], "cgg_pair": point["m2"]["cgg"],
        "mirror_pole_hz": point["m4"]["gm"] / (2 * math.pi * (point["m3"]["cgg"] + point["m4"]["cgg"])),
        "gm5": point["m5"]["gm"], "cgg5": point["m5"]["cgg"],
        "gm6": point["m6"]["gm"], "cgg6": point["m6"]["cgg"],
        "mim_area": area, "mim_perimeter": perimeter,
        "ohm_per_um": ohm_per_um, "ohm_ends": ohm_ends,
        "cg": budget.CG_UNITS * (area * cg_side + perimeter) * cg_side,
    }


def mim(parameters, side):
    return (parameters["mim_area"] * side + parameters["mim_perimeter"]) * side


def loop_elements(parameters, miller_side, coupling_side, zero_ohm):
    """Elements of the two-stage loop: feedback factor, node capacitances and transconductances.

    The follower feeds out back through CG onto a gate that also holds CG to VCM and
    the pair's gate capacitance, so the load is LOAD_C plus that series branch.
    """
    cg, cgg = parameters["cg"], parameters["cgg_pair"]
    cac = mim(parameters, coupling_side)
    share = cac / (cac + parameters["cgg6"])
    return {
        "beta": cg / (2 * cg + cgg),
        "c_load": budget.LOAD_C + cg * (cg + cgg) / (2 * cg + cgg),
        "c_first": parameters["cgg5"] + share * parameters["cgg6"],
        "gm_out": parameters["gm5"] + share * parameters["gm6"],
        "cc": mim(parameters, miller_side),
        "rz": zero_ohm,
    }


def loop_gain(freq, parameters, elements, load=None):
    """Loop gain of the follower from the small-signal model of the two stages.

    The first stage drives n1 through the mirror, whose pole halves the signal of
    one side. Rz and Cc run from n1 to out, and the second stage drives the load,
    R0 to VCM unless load gives the admittance of another at each s.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    gm1 = parameters["gm1"]
    drive = gm1 * (0.5 + 0.5 / (1 + s / (2 * np.pi * parameters["mirror_pole_hz"])))
    g_first = parameters.get("g_first", gm1 / 300.0)
    g_device = parameters.get("g_out", elements["gm_out"] / 100.0)
    if load is None:
        g_out = 1 / budget.R0 + g_device
    else:
        g_out = load(s) + g_device
    rz, cc = elements["rz"], elements["cc"]
    matrix = np.zeros((s.size, 3, 3), dtype=complex)
    matrix[:, 0, 0] = g_first + s * elements["c_first"] + 1 / rz
    matrix[:, 0, 1] = -1 / rz
    matrix[:, 1, 0] = -1 / rz
    matrix[:, 1, 1] = 1 / rz + s * cc
    matrix[:, 1, 2] = -s * cc
    matrix[:, 2, 0] = elements["gm_out"]
    matrix[:, 2, 1] = -s * cc
    matrix[:, 2, 2] = g_out + s * (elements["c_load"] + cc)
    drives = np.zeros((s.size, 3), dtype=complex)
    drives[:, 0] = -drive
    nodes = np.linalg.solve(matrix, drives[:, :, None])[:, :, 0]
    return elements["beta"] * nodes[:, 2]


def model_figures(parameters, elements):
    freq = np.logspace(2, 8, 600)
    loop = loop_gain(freq, parameters, elements)
    crossing = measure.loop_crossing(freq, loop)
    closed = loop / (1 + loop)
    return {"phase_margin_deg": crossing["phase_margin_deg"], "unity_hz": crossing["unity_hz"],
            "bandwidth_hz": measure.bandwidth_3db(freq, closed, 1e3), "crossings": crossing["crossings"]}


def zero_resistance(elements):
    """Rz that puts the compensation zero on the output pole: (1 + C_load/Cc)/gm_out."""
    return (1 + elements["c_load"] / elements["cc"]) / elements["gm_out"]


def size_compensation(corner_table):
    """Cc, cac and Rz from the output pole and the load, checked on the loop model.

    Rz cancels the output pole at the corner where that pole is lowest. Among the
    MIM sides on the grid, the pick keeps the model's phase margin and follower
    bandwidth above their floors with the allowances at every corner, with the most
    room left on the scarcer of the two.
    """
    margin_floor = budget.PHASE_MARGIN_MIN + budget.PHASE_MARGIN_ALLOWANCE
    bandwidth_floor = budget.BANDWIDTH_MIN * budget.BANDWIDTH_ALLOWANCE
    best = None
    for coupling_side in COUPLING_SIDES:
        for miller_side in MILLER_SIDES:
            # cancel the lowest output pole
            unzeroed = {corner: loop_elements(parameters, miller_side, coupling_side, 1.0)
                        for corner, parameters in corner_table.items()}
            poles = {corner: elements["gm_out"] / (2 * math.pi * elements["c_load"])
                     for corner, elements in unzeroed.items()}
            pole_corner = min(poles, key=poles.get)
            target = zero_resistance(unzeroed[pole_corner])
            parameters = corner_table[pole_corner]
            length = (target - parameters["ohm_ends"]) / parameters["ohm_per_um"]

            # check every corner on the model
            figures = {}
            for corner, parameters in corner_table.items():
                zero_ohm = parameters["ohm_per_um"] * length + parameters["ohm_ends"]
                try:
                    figures[corner] = model_figures(
                        parameters, loop_elements(parameters, miller_side, coupling_side, zero_ohm))
                except measure.MeasureError:
                    figures = None
                    break
            if figures is None or any(entry["crossings"] != 1 for entry in figures.values()):
                continue
            least_margin = min(entry["phase_margin_deg"] for entry in figures.values())
            least_bandwidth = min(entry["bandwidth_hz"] for entry in figures.values())
            room = min((least_margin - margin_floor) / margin_floor,
                       (least_bandwidth - bandwidth_floor) / bandwidth_floor)
            if best is None or room > best["room"]:
                best = {"room": room, "miller_side": float(miller_side), "coupling_side": float(coupling_side),
                        "zero_length": length, "pole_corner": pole_corner, "pole_hz": poles[pole_corner],
                        "zero_ohm": target, "model": figures}
    if best is None or best["room"] < 0:
        raise SizingError("no Miller and coupling capacitor on the grid keeps the loop model's phase margin "
                          f"over {margin_floor:.1f} degrees and its bandwidth over {bandwidth_floor / 1e6:.2f} MHz")

    # split Rz into segments that fit beside the Miller capacitor
    segments, segment = devices.string_segments(best["zero_length"])
    worst_margin = min(best["model"], key=lambda corner: best["model"][corner]["phase_margin_deg"])
    worst_bandwidth = min(best["model"], key=lambda corner: best["model"][corner]["bandwidth_hz"])
    log(f"output pole {best['pole_hz'] / 1e6:.2f} MHz at {best['pole_corner']}; Miller capacitor "
        f"{best['miller_side']} um, coupling capacitor {best['coupling_side']} um")
    log(f"zero resistor {best['zero_ohm'] / 1e3:.0f} kOhm at {best['pole_corner']}, {segments} segments of "
        f"{segment} um")
    log(f"loop model: least phase margin {best['model'][worst_margin]['phase_margin_deg']:.1f} degrees at "
        f"{worst_margin}, least follower bandwidth {best['model'][worst_bandwidth]['bandwidth_hz'] / 1e6:.2f} MHz "
        f"at {worst_bandwidth}")
    return {"miller_side": best["miller_side"], "coupling_side": best["coupling_side"],
            "zero_segments": segments, "zero_segment_l": segment, "zero_ohm": best["zero_ohm"],
            "pole_corner": best["pole_corner"], "pole_hz": best["pole_hz"],
            "model": {corner: {key: float(value) for key, value in entry.items()}
                      for corner, entry in best["model"].items()}}


# ---------------------------------------------------------------
# Design
# ---------------------------------------------------------------

def assemble(currents, pair, mirror, output_fingers, vcm, pseudo, cg_side, compensation, output_unit=OUTPUT_UNIT):
    nmos = dict(NMOS_UNIT)
    return {
        "cell": "mi_ota",
        "ports": PORTS,
        "vcm": vcm,
        "ibias": currents["bias"],
        "currents": currents,
        "devices": {
            "mb": {"kind": "nfet", **nmos, "m": BIAS_FINGERS, "d": "ibias", "g": "ibias", "s": "vss", "b": "vss"},
            "mt": {"kind": "nfet", **nmos, "m": currents["tail_units"], "d": "tail", "g": "ibias", "s": "vss",
                   "b": "vss"},
            "m6": {"kind": "nfet", **nmos, "m": currents["output_units"], "d": "out", "g": "ng", "s": "vss",
                   "b": "vss"},
            "m1": {"kind": "nfet", "w": pair["w"], "l": pair["l"], "m": pair["fingers"], "d": "n1", "g": "gp",
                   "s": "tail", "b": "vss"},
            "m2": {"kind": "nfet", "w": pair["w"], "l": pair["l"], "m": pair["fingers"], "d": "nd", "g": "gn",
                   "s": "tail", "b": "vss"},
            "m3": {"kind": "pfet", "w": mirror["w"], "l": mirror["l"], "m": mirror["fingers"], "d": "n1",
                   "g": "nd", "s": "vdd", "b": "vdd"},
            "m4": {"kind": "pfet", "w": mirror["w"], "l": mirror["l"], "m": mirror["fingers"], "d": "nd",
                   "g": "nd", "s": "vdd", "b": "vdd"},
            "m5": {"kind": "pfet", **output_unit, "m": output_fingers, "d": "out", "g": "n1", "s": "vdd",
                   "b": "vdd"},
        },
        "capacitors": {
            "cp1": {"top": "gp", "bottom": "inp1", "side": cg_side, "m": budget.CG_UNITS},
            "cp2": {"top": "gp", "bottom": "inp2", "side": cg_side, "m": budget.CG_UNITS},
            "cn1": {"top": "gn", "bottom": "inn1", "side": cg_side, "m": budget.CG_UNITS},
            "cn2": {"top": "gn", "bottom": "inn2", "side": cg_side, "m": budget.CG_UNITS},
            "cc": {"top": "nz", "bottom": "out", "side": compensation["miller_side"], "m": 1},
            "cac": {"top": "n1", "bottom": "ng", "side": compensation["coupling_side"], "m": 1},
        },
        "stacks": {
            **{name: {"a": ends[0], "b": ends[1], "pairs": pseudo["pairs"], "w": pseudo["w"], "l": pseudo["l"]}
               for name, ends in STACKS.items()},
            "rab": {"a": "ibias", "b": "ng", "pairs": 1, "w": pseudo["w"], "l": pseudo["l"]},
        },
        "resistors": {"rz": {"a": "n1", "b": "nz", "sub": "vss", "w": devices.RESISTOR_W,
                             "l": compensation["zero_segment_l"], "segments": compensation["zero_segments"]}},
        "pseudo": pseudo,
        "compensation": compensation,
    }


# Stand-in compensation for the DC sweeps, which do not depend on it
PLACEHOLDER = {"miller_side": 11.0, "coupling_side": 6.0, "zero_segments": 1, "zero_segment_l": 10.0}


def size():
    currents = size_currents()
    half = currents["tail"] / 2
    pair = size_pair(half)
    mirror = size_mirror(half)
    cg_side = devices.mim_side_for(budget.CG / budget.CG_UNITS)
    pseudo = size_pseudo(cg_side)

    # choose the output PMOS and VCM on the swing margins at the supply ends
    corners = list(kit.corners())
    ends = [(corner, vdd) for corner in corners for vdd in (budget.VDD_LOW, budget.VDD_HIGH)]

    def evaluate(count):
        design = assemble(currents, pair, mirror, count, 0.0, pseudo, cg_side, PLACEHOLDER)
        return swing_margins(design, [(corner, vdd, vcm) for corner, vdd in ends for vcm in VCM_LEVELS])

    point = choose_operating_point(evaluate)
    tails = check_tail(pair, half, point["vcm"])

    # size the loop on its model
    biased = assemble(currents, pair, mirror, point["fingers"], point["vcm"], pseudo, cg_side, PLACEHOLDER)
    corner_table = {corner: corner_parameters(biased, corner) for corner in corners}
    compensation = size_compensation(corner_table)

    design = assemble(currents, pair, mirror, point["fingers"], point["vcm"], pseudo, cg_side, compensation)

    # run the swing at the chosen VCM
    checked = swing_margins(design, [(corner, vdd, point["vcm"]) for corner in corners
                                     for vdd in (budget.VDD_LOW, budget.VDD, budget.VDD_HIGH)])
    case, device, margin = least_swing(checked)
    log(f"swing at VCM {point['vcm']:.3f} V: least margin {margin * 1e3:.0f} mV in {device} "
        f"at {case[0]}, {case[1]} V")
    design["headroom"] = {"least_margin": margin, "device": device, "case": list(case[:2]),
                          "tail_ss_cold": tails["ss_cold"], "tail_sf_cold": tails["sf_cold"]}
    design["pair"] = pair
    design["mirror"] = mirror
    return design


def stack_nodes(name, stack):
    """Nets of a stack from end a to end b; the well sits on the middle net."""
    count = 2 * stack["pairs"]
    return [stack["a"]] + [f"{name}_{index}" for index in range(1, count)] + [stack["b"]]


def stack_well(name, stack):
    return f"{name}_{stack['pairs']}"


def resistor_nodes(name, resistor):
    """Nets of a resistor string from end a to end b."""
    count = resistor.get("segments", 1)
    return [resistor["a"]] + [f"{name}_{index}" for index in range(1, count)] + [resistor["b"]]


def device_lines(design):
    """Schematic lines of the transistors, then of the capacitors with the top plate first."""
    lines = []
    for name, device in design["devices"].items():
        model = devices.MODEL[device["kind"]]
        lines.append(f"X{name} {device['d']} {device['g']} {device['s']} {device['b']} {model} "
                     f"w={device['w']:g} l={device['l']:g} m={device['m']}")
    for name, cap in design["capacitors"].items():
        lines.append(f"X{name} {cap['top']} {cap['bottom']} sky130_fd_pr__cap_mim_m3_1 "
                     f"w={cap['side']:g} l={cap['side']:g} m={cap['m']}")
    return lines


def string_lines(name, resistor):
    """Schematic lines of the segments of a resistor string from end a to end b."""
    nets = resistor_nodes(name, resistor)
    return [f"X{name}_{index + 1} {nets[index]} {nets[index + 1]} {resistor['sub']} {devices.RESISTOR} "
            f"l={resistor['l']:g}" for index in range(len(nets) - 1)]


def schematic(design, writer="sizing/mi_ota.py"):
    cell = design["cell"]
    lines = [f"* {cell}, written by {writer}", f".subckt {cell} {' '.join(design['ports'])}"]

    # transistors and capacitors
    lines += device_lines(design)

    # resistor strings
    for name, resistor in design["resistors"].items():
        lines += string_lines(name, resistor)

    # pseudo-resistor stacks
    for name, stack in design["stacks"].items():
        nets = stack_nodes(name, stack)
        well = stack_well(name, stack)
        for pair in range(stack["pairs"]):
            left, middle, right = nets[2 * pair], nets[2 * pair + 1], nets[2 * pair + 2]
            for index, outer in enumerate((left, right)):
                lines.append(f"X{name}_{2 * pair + index + 1} {middle} {middle} {outer} {well} {PFET} "
                             f"w={stack['w']:g} l={stack['l']:g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the multiple-input OTA")
    parser.add_argument("out", type=Path, help="folder for mi_ota.spice and mi_ota.json")
    options = parser.parse_args(argv)
    try:
        design = size()
    except (SizingError, kit.KitError, kit.SpiceError, measure.MeasureError) as error:
        print(f"sizing mi_ota: {error}", file=sys.stderr)
        return 1
    spice, data = kit.write_views(options.out, "mi_ota", schematic(design), design)
    log(f"wrote {spice} and {data}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
