# Differencing OTA sizing

import math
import os
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import budget, devices, kit, measure, mi_ota
from .devices import SizingError

CELL = "mi_ota_diff"
TAIL_UNITS = (12, 16, 20, 24)
OUTPUT_UNITS = (18, 24, 30)
DENSITIES = (1.0, 1.5)
MILLER_SIDES = tuple(np.round(np.arange(4.0, 14.01, 0.5), 1))
COUPLING_SIDES = (5.0, 7.0)
ZERO_SCALES = (0.75, 1.0, 1.25, 1.5, 2.0)
PAIR_FINGER_COUNTS = (4, 8)
# Output PMOS shorter than mi_ota's, whose capacitance on n1 would otherwise
# hold the second pole where it is as the output current grows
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


def floors_met(key, entry):
    """Whether one case of the model keeps its margin, and its bandwidth where that is held.

    The margin is held in every case and the bandwidth with the simulator's load at
    the nominal bias. A loop that crosses unity more than once fails.
    """
    corner, bias, load = key
    if entry["crossings"] != 1:
        return False
    if entry["phase_margin_deg"] < budget.PHASE_MARGIN_MIN + budget.DIFFERENCE_MARGIN_ALLOWANCE:
        return False
    if load == "simulator" and bias == "nominal":
        return entry["bandwidth_hz"] >= budget.BANDWIDTH_MIN * budget.BANDWIDTH_ALLOWANCE
    return True


def room(figures):
    """Room of the worst lag to its ceiling, as a share of the ceiling.

    figures maps (corner, bias, load) to the model's figures. The lag is read with
    the simulator's load at the nominal bias, as its row holds it.
    """
    lags = [entry["lag_deg"] for (corner, bias, load), entry in figures.items()
            if load == "simulator" and bias == "nominal"]
    if not lags:
        raise SizingError("the model's figures hold no case with the simulator's load at the nominal bias")
    ceiling = budget.DIFFERENCE_LAG_MAX / budget.LAG_ALLOWANCE
    return (ceiling - max(lags)) / ceiling


def evaluate(table, miller_side, coupling_side, length):
    """The model's figures of every case, or None once a case misses its floors.

    The light loads and the high bias come first, because they hold the margin
    lowest most often.
    """
    keys = [(corner, bias, load) for load in ("gate", "open", "simulator") for bias in ("high", "nominal", "low")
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
        if not floors_met((corner, bias, load), entry):
            return None
        figures[(corner, bias, load)] = entry
    return figures


def size_compensation(table):
    """Miller and coupling capacitors and Rz that give the least lag on the loop model.

    table maps (corner, bias) to the model's parameters. Only compensations that
    keep the margin in every case and the bandwidth count. Rz puts the zero at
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
                figures = evaluate(table, miller_side, coupling_side, length)
                if figures is None:
                    continue
                share = room(figures)
                if best is None or share > best["room"]:
                    best = {"room": share, "miller_side": float(miller_side),
                            "coupling_side": float(coupling_side), "zero_scale": scale, "zero_length": length,
                            "zero_ohm": target, "pole_key": list(pole_key), "pole_hz": poles[pole_key],
                            "figures": figures}
    return best


def size_devices(base, tail_units, output_units, density=1.0):
    """Currents, pair, mirror and output PMOS of one candidate.

    The pair and the mirror take the narrowest fingers near weak inversion, and
    the output PMOS density times mi_ota's current for each unit of width over
    length, which lifts its Vsg and with it the room of the mirror copy m3.
    """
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
    mirror = mi_ota.narrowest_finger("pfet", mi_ota.MIRROR_L, mi_ota.MIRROR_FINGERS, half, "fs_hot", "mirror")

    # scale the output PMOS from mi_ota's width over length for each nA
    m5 = base["devices"]["m5"]
    ratio = (m5["m"] * m5["w"] / m5["l"]) / (OUTPUT_UNIT["w"] / OUTPUT_UNIT["l"])
    output_fingers = max(1, round(ratio * currents["output"] / base["currents"]["output"] / density))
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
        return mi_ota.corner_parameters(design, key[0], BIASES[key[1]], conductances=True)

    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        return dict(zip(keys, pool.map(solve, keys)))


def size_candidate(base, tail_units, output_units, density=1.0):
    currents, pair, mirror, output_fingers = size_devices(base, tail_units, output_units, density)
    design = assemble(base, currents, pair, mirror, output_fingers, mi_ota.PLACEHOLDER)
    best = size_compensation(candidate_table(design))
    total = currents["tail"] + currents["output"]
    if best is None:
        log(f"tail {currents['tail'] * 1e9:.0f} nA, output {currents['output'] * 1e9:.0f} nA: no compensation "
            f"on the grid keeps the margin and the bandwidth in every case")
        return None
    log(f"tail {currents['tail'] * 1e9:.0f} nA, output {currents['output'] * 1e9:.0f} nA "
        f"({total * 1e9:.0f} nA): lag room {best['room']:+.3f} with Cc {best['miller_side']} um, "
        f"cac {best['coupling_side']} um, zero at {best['zero_scale']} of the pole")
    return {"total": total, "currents": currents, "pair": pair, "mirror": mirror,
            "output_fingers": output_fingers, "compensation": best}


def compensation_entry(best):
    segments, segment = devices.string_segments(best["zero_length"])
    return {"miller_side": best["miller_side"], "coupling_side": best["coupling_side"],
            "zero_segments": segments, "zero_segment_l": segment, "zero_ohm": best["zero_ohm"],
            "zero_scale": best["zero_scale"], "pole_key": best["pole_key"], "pole_hz": best["pole_hz"],
            "room": best["room"],
            "model": {" ".join(key): {name: float(value) for name, value in entry.items()}
                      for key, entry in best["figures"].items()}}


DIFFERENCE = """* {cell} as the differencing unit with the simulator's load on w
{header}
.include {netlist}
{options}
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ibias vdd bias {ibias}
vz z cm dc 0 ac 1
xdut z cm cm w w bias vdd 0 {cell}
rsim w node_a {r0}
csim node_a cm {c_sim}
cnext w cm {c_next}
.control
set num_threads=1
op
ac dec 40 1k 100meg
wrdata difference.txt v(w)
.endc
.end
"""


def difference_run(design, netlist, folder, corner, bias):
    """Lag at the edge and bandwidth of Vw against Vz of the schematic at one corner and bias."""
    deck = DIFFERENCE.format(cell=design["cell"], header=kit.header(corner).rstrip("\n"), netlist=netlist,
                             options=kit.PASS_OPTIONS, vdd=budget.VDD, vcm=design["vcm"], ibias=BIASES[bias],
                             r0=budget.R0, c_sim=budget.SIMULATOR_C, c_next=budget.CG)
    kit.run(deck, folder, "difference")
    freq, data = measure.read_wrdata(folder / "difference.txt", ["w"], complex_data=True)
    return {"lag_deg": -measure.phase_deg(freq, data["w"], budget.EDGE_HZ),
            "bandwidth_hz": measure.bandwidth_3db(freq, data["w"], 1e3)}


def judge_difference(results):
    """Worst lag and least bandwidth at the nominal bias, each with its corner, and the worst lag at the low bias.

    results maps (corner, bias) to a schematic run's figures. The lag is scaled by
    the allowance for extraction before it is held to its row.
    """
    def pick(figure, bias, sense):
        values = {corner: entry[figure] for (corner, level), entry in results.items() if level == bias}
        if not values:
            raise SizingError(f"the differencing runs hold no case at the {bias} bias")
        return measure.worst(values, sense)

    lag_corner, lag = pick("lag_deg", "nominal", "max")
    low_corner, low = pick("lag_deg", "low", "max")
    bandwidth_corner, bandwidth = pick("bandwidth_hz", "nominal", "min")
    passed = (lag * budget.EXTRACTED_LAG_ALLOWANCE <= budget.DIFFERENCE_LAG_MAX
              and bandwidth >= budget.BANDWIDTH_MIN * budget.BANDWIDTH_ALLOWANCE)
    return {"lag_deg": lag, "lag_corner": lag_corner, "low_bias_lag_deg": low, "low_bias_lag_corner": low_corner,
            "bandwidth_hz": bandwidth, "bandwidth_corner": bandwidth_corner, "passed": passed}


def check_difference(design):
    """The schematic's differencing unit at every corner, at the low and the nominal bias."""
    keys = [(corner, bias) for corner in kit.corners() for bias in ("low", "nominal")]
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        netlist = folder / f"{design['cell']}.spice"
        netlist.write_text(schematic(design))

        def run(index_key):
            index, (corner, bias) = index_key
            return difference_run(design, netlist, folder / f"case{index}", corner, bias)

        with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            results = dict(zip(keys, pool.map(run, enumerate(keys))))
    verdict = judge_difference(results)
    log(f"schematic: lag {verdict['lag_deg']:.3f} degrees at {verdict['lag_corner']}, times "
        f"{budget.EXTRACTED_LAG_ALLOWANCE} for extraction against {budget.DIFFERENCE_LAG_MAX} "
        f"({verdict['low_bias_lag_deg']:.3f} at {verdict['low_bias_lag_corner']} with {BIASES['low'] * 1e9:.1f} nA); "
        f"bandwidth {verdict['bandwidth_hz'] / 1e6:.3f} MHz at {verdict['bandwidth_corner']}")
    return verdict


def check_swing(design):
    """Least saturation margin of the follower with the 200 mVpp signal at every corner and supply."""
    cases = [(corner, vdd, design["vcm"]) for corner in kit.corners()
             for vdd in (budget.VDD_LOW, budget.VDD, budget.VDD_HIGH)]
    case, device, margin = mi_ota.least_swing(mi_ota.swing_margins(design, cases))
    log(f"swing at VCM {design['vcm']:.3f} V: least margin {margin * 1e3:.0f} mV in {device} at {case[0]}, "
        f"{case[1]} V")
    return {"least_margin": margin, "device": device, "case": list(case[:2])}


def candidates(base, tails=TAIL_UNITS, outputs=OUTPUT_UNITS, densities=DENSITIES):
    """(tail units, output units, output density) in the order of their current, densest output last."""
    unit = base["currents"]["unit"]
    keys = [(tail, output, density) for tail in tails for output in outputs for density in densities]
    return sorted(keys, key=lambda key: ((key[0] + key[1]) * unit, key[2]))


def size(base):
    """The differencing OTA of least current that meets the loop floors and the saturation margin.

    Each candidate is sized on the loop model first, and one whose model has room
    is then judged on its schematic: the lag and bandwidth of Vw against Vz and the
    follower's saturation margin at every corner.
    """
    for tail_units, output_units, density in candidates(base):
        try:
            entry = size_candidate(base, tail_units, output_units, density)
        except SizingError as error:
            log(f"tail {tail_units} units, output {output_units} units: {error}")
            continue
        if entry is None or entry["compensation"]["room"] < 0:
            continue
        design = assemble(base, entry["currents"], entry["pair"], entry["mirror"], entry["output_fingers"],
                          compensation_entry(entry["compensation"]))
        difference = check_difference(design)
        if not difference["passed"]:
            log(f"{entry['total'] * 1e9:.0f} nA, output density {density}: the schematic misses the lag or the "
                f"bandwidth, next")
            continue
        swing = check_swing(design)
        if swing["least_margin"] < budget.SATURATION_MARGIN_MIN:
            log(f"{entry['total'] * 1e9:.0f} nA, output density {density}: the swing leaves "
                f"{swing['least_margin'] * 1e3:.0f} mV, next")
            continue
        try:
            tails_mv = mi_ota.check_tail(entry["pair"], entry["currents"]["tail"] / 2, base["vcm"])
        except SizingError as error:
            log(f"{entry['total'] * 1e9:.0f} nA, output density {density}: {error}, next")
            continue
        design["headroom"] = {**swing, "tail_ss_cold": tails_mv["ss_cold"], "tail_sf_cold": tails_mv["sf_cold"]}
        design["difference"] = difference
        design["output_density"] = density
        return design
    raise SizingError("no candidate within the budget meets the loop model's floors and the schematic's lag, "
                      "bandwidth and saturation margin")


def schematic(design):
    return mi_ota.schematic(design, writer="sizing/vd_diba.py")
