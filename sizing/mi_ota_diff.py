# Differencing OTA sizing

import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import budget, devices, kit, measure, mi_ota
from .devices import SizingError

CELL = "mi_ota_diff"
TAIL_UNITS = (12, 16, 20, 24)
OUTPUT_UNITS = (18, 24, 30)
MILLER_SIDES = tuple(np.round(np.arange(4.0, 14.01, 0.5), 1))
COUPLING_SIDES = (5.0, 7.0)
ZERO_SCALES = (0.75, 1.0, 1.5)
PAIR_FINGER_COUNTS = (4, 8)
# Shorter mirror and output devices than mi_ota's, whose capacitance on n1 and nd
# would otherwise hold the second pole where it is as the currents grow
MIRROR_L = 1.0
OUTPUT_UNIT = {"w": 1.0, "l": 1.0}
BIASES = {"low": budget.BIAS_LOW, "nominal": budget.BIAS_INPUT, "high": budget.BIAS_HIGH}
MODEL_FREQ = np.logspace(2, 8, 300)

# Loads that w sees in the three simulators
# simulator: R and the simulator capacitor to VCM with the next input on w (both D1 units)
# gate: the next input's CG alone (D2 of the lossless and parallel L-R simulators, whose w drives v of D1)
# open: its own feedback alone (the series simulator's unused unit, with v on VCM)
LOADS = {
    "simulator": {"r": budget.R0, "c_sim": budget.SIMULATOR_C, "c_w": budget.CG},
    "gate": {"r": None, "c_sim": 0.0, "c_w": budget.CG},
    "open": {"r": None, "c_sim": 0.0, "c_w": 0.0},
}


def log(message):
    print(f"sizing {CELL}: {message}", flush=True)


def admittance(load):
    """Admittance of a load's R and simulator capacitor in series, as a function of s."""
    if load["r"] is None:
        return lambda s: np.zeros_like(s)
    return lambda s: s * load["c_sim"] / (1 + s * load["r"] * load["c_sim"])


def loop_elements(parameters, miller_side, coupling_side, zero_ohm, load):
    """Elements of the differencing loop: as the follower's, with the load's capacitance on w."""
    cg, cgg = parameters["cg"], parameters["cgg_pair"]
    cac = mi_ota.mim(parameters, coupling_side)
    share = cac / (cac + parameters["cgg6"])
    return {
        "beta": cg / (2 * cg + cgg),
        "c_load": load["c_w"] + cg * (cg + cgg) / (2 * cg + cgg),
        "c_first": parameters["cgg5"] + share * parameters["cgg6"],
        "gm_out": parameters["gm5"] + share * parameters["gm6"],
        "cc": mi_ota.mim(parameters, miller_side),
        "rz": zero_ohm,
    }


def model_figures(parameters, elements, load):
    """Phase margin, bandwidth of Vw against Vz and lag at the edge from the loop model."""
    loop = mi_ota.loop_gain(MODEL_FREQ, parameters, elements, admittance(load))
    crossing = measure.loop_crossing(MODEL_FREQ, loop)
    closed = loop / (1 + loop)
    return {"phase_margin_deg": crossing["phase_margin_deg"], "unity_hz": crossing["unity_hz"],
            "crossings": crossing["crossings"],
            "bandwidth_hz": measure.bandwidth_3db(MODEL_FREQ, closed, 1e3),
            "lag_deg": -measure.phase_deg(MODEL_FREQ, closed, budget.EDGE_HZ)}


def shares(key, entry):
    """Room of one case to the floors that it is held to, each as a share of its floor.

    The margin is held in every case, the bandwidth with the simulator's load at
    the nominal bias and the lag with the simulator's load at the low end of the
    bias range, where it is largest. A loop that crosses unity more than once has
    no room.
    """
    corner, bias, load = key
    if entry["crossings"] != 1:
        return [-math.inf]
    margin_floor = budget.PHASE_MARGIN_MIN + budget.PHASE_MARGIN_ALLOWANCE
    found = [(entry["phase_margin_deg"] - margin_floor) / margin_floor]
    if load == "simulator" and bias == "nominal":
        bandwidth_floor = budget.BANDWIDTH_MIN * budget.BANDWIDTH_ALLOWANCE
        found.append((entry["bandwidth_hz"] - bandwidth_floor) / bandwidth_floor)
    if load == "simulator" and bias == "low":
        lag_ceiling = budget.DIFFERENCE_LAG_MAX / budget.LAG_ALLOWANCE
        found.append((lag_ceiling - entry["lag_deg"]) / lag_ceiling)
    return found


def room(figures):
    """Least room to the floors over every case of figures, keyed by (corner, bias, load)."""
    return min(share for key, entry in figures.items() for share in shares(key, entry))


def evaluate(table, miller_side, coupling_side, length, floor=-math.inf):
    """The model's figures of every case, or None once a case falls to floor or below.

    The lag and the light loads come first, because they bound the room most often.
    """
    keys = [(corner, bias, load) for load in ("simulator", "gate", "open") for bias in ("low", "high", "nominal")
            for corner, level in table if level == bias]
    figures = {}
    for corner, bias, load in keys:
        parameters = table[(corner, bias)]
        zero_ohm = parameters["ohm_per_um"] * length + parameters["ohm_ends"]
        elements = loop_elements(parameters, miller_side, coupling_side, zero_ohm, LOADS[load])
        try:
            entry = model_figures(parameters, elements, LOADS[load])
        except measure.MeasureError:
            return None
        if min(shares((corner, bias, load), entry)) <= floor:
            return None
        figures[(corner, bias, load)] = entry
    return figures


def size_compensation(table):
    """Miller and coupling capacitors and Rz with the most room on the loop model.

    table maps (corner, bias) to the model's parameters. Rz puts the zero at
    zero_scale times the output pole of the simulator's load at the corner and
    bias where that pole is lowest, and follows res_xhigh_po to the other corners.
    """
    best = None
    for coupling_side in COUPLING_SIDES:
        for miller_side in MILLER_SIDES:
            unzeroed = {key: loop_elements(parameters, miller_side, coupling_side, 1.0, LOADS["simulator"])
                        for key, parameters in table.items()}
            poles = {key: elements["gm_out"] / (2 * math.pi * elements["c_load"])
                     for key, elements in unzeroed.items()}
            pole_key = min(poles, key=poles.get)
            for scale in ZERO_SCALES:
                target = scale * mi_ota.zero_resistance(unzeroed[pole_key])
                parameters = table[pole_key]
                length = (target - parameters["ohm_ends"]) / parameters["ohm_per_um"]
                if length <= 0:
                    continue
                figures = evaluate(table, miller_side, coupling_side, length,
                                   -math.inf if best is None else best["room"])
                if figures is None:
                    continue
                best = {"room": room(figures), "miller_side": float(miller_side),
                        "coupling_side": float(coupling_side), "zero_scale": scale, "zero_length": length,
                        "zero_ohm": target, "pole_key": list(pole_key), "pole_hz": poles[pole_key],
                        "figures": figures}
    return best


def size_devices(base, tail_units, output_units):
    """Currents, pair, mirror and output PMOS of one candidate, at the current densities of mi_ota."""
    unit = base["currents"]["unit"]
    currents = mi_ota.size_currents(bias=base["currents"]["bias"], tail=tail_units * unit,
                                    output=output_units * unit, limit=budget.VD_DIBA_CURRENT_MAX
                                    - base["currents"]["tail"] - base["currents"]["output"])
    half = currents["tail"] / 2
    pair = None
    for count in PAIR_FINGER_COUNTS:
        try:
            pair = mi_ota.narrowest_finger("nfet", mi_ota.PAIR_L, count, half, "tt", "pair")
            break
        except SizingError:
            continue
    if pair is None:
        raise SizingError(f"no pair finger carries {half * 1e9:.0f} nA a side near weak inversion")
    mirror = mi_ota.narrowest_finger("pfet", MIRROR_L, mi_ota.MIRROR_FINGERS, half, "fs_hot", "mirror")

    # keep the output PMOS at mi_ota's width over length for each nA
    m5 = base["devices"]["m5"]
    ratio = (m5["m"] * m5["w"] / m5["l"]) / (OUTPUT_UNIT["w"] / OUTPUT_UNIT["l"])
    output_fingers = max(1, round(ratio * currents["output"] / base["currents"]["output"]))
    return currents, pair, mirror, output_fingers


def assemble(base, currents, pair, mirror, output_fingers, compensation):
    design = mi_ota.assemble(currents, pair, mirror, output_fingers, base["vcm"], base["pseudo"],
                             base["capacitors"]["cp1"]["side"], compensation, OUTPUT_UNIT)
    design["cell"] = CELL
    design["pair"] = pair
    design["mirror"] = mirror
    return design


def candidate_table(design):
    """Model parameters of a design at every corner and bias, solved in parallel."""
    keys = [(corner, bias) for corner in kit.corners() for bias in BIASES]

    def solve(key):
        return mi_ota.corner_parameters(design, key[0], BIASES[key[1]])

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        return dict(zip(keys, pool.map(solve, keys)))


def size_candidate(base, tail_units, output_units):
    currents, pair, mirror, output_fingers = size_devices(base, tail_units, output_units)
    design = assemble(base, currents, pair, mirror, output_fingers, mi_ota.PLACEHOLDER)
    best = size_compensation(candidate_table(design))
    total = currents["tail"] + currents["output"]
    if best is None:
        log(f"tail {currents['tail'] * 1e9:.0f} nA, output {currents['output'] * 1e9:.0f} nA: no compensation "
            f"on the grid gives one crossing in every case")
        return None
    log(f"tail {currents['tail'] * 1e9:.0f} nA, output {currents['output'] * 1e9:.0f} nA "
        f"({total * 1e9:.0f} nA): room {best['room']:+.3f} with Cc {best['miller_side']} um, "
        f"cac {best['coupling_side']} um, zero at {best['zero_scale']} of the pole")
    return {"total": total, "currents": currents, "pair": pair, "mirror": mirror,
            "output_fingers": output_fingers, "compensation": best}


def pick(candidates):
    """The candidate of least current whose room is not negative, the most room among equals."""
    usable = [entry for entry in candidates if entry is not None and entry["compensation"]["room"] >= 0]
    if not usable:
        best = max((entry for entry in candidates if entry is not None),
                   key=lambda entry: entry["compensation"]["room"], default=None)
        figure = "no candidate" if best is None else f"the best room is {best['compensation']['room']:+.3f}"
        raise SizingError(f"no tail and output current within the budget meets the loop floors: {figure}")
    least = min(entry["total"] for entry in usable)
    equals = [entry for entry in usable if entry["total"] <= least * (1 + 1e-9)]
    return max(equals, key=lambda entry: entry["compensation"]["room"])


def compensation_entry(best):
    segments, segment = devices.string_segments(best["zero_length"])
    return {"miller_side": best["miller_side"], "coupling_side": best["coupling_side"],
            "zero_segments": segments, "zero_segment_l": segment, "zero_ohm": best["zero_ohm"],
            "zero_scale": best["zero_scale"], "pole_key": best["pole_key"], "pole_hz": best["pole_hz"],
            "room": best["room"],
            "model": {" ".join(key): {name: float(value) for name, value in entry.items()}
                      for key, entry in best["figures"].items()}}


def check_swing(design):
    """Least saturation margin of the follower with the 200 mVpp signal at every corner and supply."""
    cases = [(corner, vdd, design["vcm"]) for corner in kit.corners()
             for vdd in (budget.VDD_LOW, budget.VDD, budget.VDD_HIGH)]
    table = mi_ota.swing_margins(design, cases)
    case = min(table, key=lambda key: min(table[key].values()))
    device = min(table[case], key=table[case].get)
    margin = table[case][device]
    log(f"swing at VCM {design['vcm']:.3f} V: least margin {margin * 1e3:.0f} mV in {device} at {case[0]}, "
        f"{case[1]} V")
    return {"least_margin": margin, "device": device, "case": list(case[:2])}


def size(base, tails=TAIL_UNITS, outputs=OUTPUT_UNITS):
    """The differencing OTA of least current that meets the loop floors and the saturation margin."""
    candidates = []
    for tail_units in tails:
        for output_units in outputs:
            try:
                candidates.append(size_candidate(base, tail_units, output_units))
            except SizingError as error:
                log(f"tail {tail_units} units, output {output_units} units: {error}")
    ranked = sorted((entry for entry in candidates if entry is not None and entry["compensation"]["room"] >= 0),
                    key=lambda entry: (entry["total"], -entry["compensation"]["room"]))
    if not ranked:
        pick(candidates)
    for entry in ranked:
        design = assemble(base, entry["currents"], entry["pair"], entry["mirror"], entry["output_fingers"],
                          compensation_entry(entry["compensation"]))
        swing = check_swing(design)
        if swing["least_margin"] < budget.SATURATION_MARGIN_MIN:
            log(f"{entry['total'] * 1e9:.0f} nA: the swing leaves {swing['least_margin'] * 1e3:.0f} mV, next")
            continue
        tails_mv = mi_ota.check_tail(entry["pair"], entry["currents"]["tail"] / 2, base["vcm"])
        design["headroom"] = {**swing, "tail_ss_cold": tails_mv["ss_cold"], "tail_sf_cold": tails_mv["sf_cold"]}
        return design
    raise SizingError("no candidate that meets the loop floors keeps the saturation margin")


def schematic(design):
    return mi_ota.schematic(design, writer="sizing/vd_diba.py")
