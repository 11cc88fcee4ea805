# Multiple-input OTA sizing and schematic

import argparse
import json
import math
import sys
from pathlib import Path

from . import budget, devices, kit
from .devices import SizingError

PORTS = ["inp1", "inp2", "inn1", "inn2", "out", "ibias", "vdd", "vss"]
STACKS = {"rp1": ("inp1", "gp"), "rp2": ("inp2", "gp"), "rn1": ("inn1", "gn"), "rn2": ("inn2", "gn")}
PFET = devices.MODEL["pfet"]

# fixed geometry choices
NMOS_UNIT = {"w": 1.0, "l": 1.0}
PAIR_L = 2.0
PAIR_FINGERS = 4
BIAS_FINGERS = 2
MIRROR_FINGERS = 4
PMOS_UNIT = {"w": 1.0, "l": 2.0}
COPY_MARGIN = 0.130
PSEUDO = {"w": 0.42, "l": 20.0}
LOOP_UNITY_TARGET = 0.9e6
ZERO_RESISTANCE_GM = 1.8
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
CAC_OVER_CGG = 5.0
VCM_GRID = 0.01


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


def size_pair(current):
    """Pair width: the narrowest that reaches 90 percent of the weak-inversion gm/Id at tt."""
    ceiling = devices.diode("nfet", 80.0, PAIR_L, current, "tt")["gm_over_id"]
    for finger in (0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0):
        point = devices.diode("nfet", finger * PAIR_FINGERS, PAIR_L, current, "tt")
        if point["gm_over_id"] >= 0.9 * ceiling:
            log(f"pair finger {finger} um: gm/Id {point['gm_over_id']:.1f}/V of {ceiling:.1f}/V")
            return {"w": finger, "l": PAIR_L, "fingers": PAIR_FINGERS, "gm_over_id": point["gm_over_id"],
                    "gm_over_id_ceiling": ceiling}
    raise SizingError("no pair finger up to 5 um reaches 90 percent of the weak-inversion gm/Id")


def size_output_pmos(output_current, unit_current):
    """Output PMOS fingers: the most that keep the mirror copy m3 in saturation at fs_hot.

    The copy m3 sees the Vsg of m5 across it, and the fast low-Vt PMOS at 85 C has the
    least Vsg, so m5 runs denser than the mirror to lift the first-stage output.
    """
    copy = devices.diode("pfet", PMOS_UNIT["w"], PMOS_UNIT["l"], unit_current, "fs_hot")
    most = units(output_current, unit_current, "output current")
    for fingers in range(most - most % 2, 1, -2):
        output = devices.diode("pfet", PMOS_UNIT["w"], PMOS_UNIT["l"], output_current / fingers, "fs_hot")
        margin = output["vgs"] - copy["vdsat"]
        if margin >= COPY_MARGIN:
            log(f"output pmos {fingers} fingers: copy margin {margin * 1e3:.0f} mV at fs_hot")
            return {"fingers": fingers, "copy_margin_fs_hot": margin}
    raise SizingError(f"no output PMOS finger count keeps {COPY_MARGIN * 1e3:.0f} mV across the copy at fs_hot")


def choose_vcm(pair, current, output_current, output_fingers, vdd=budget.VDD_LOW):
    """Lowest VCM that gives the tail its headroom at ss_cold and sf_cold at the low supply."""
    vcm = 0.5
    while vcm <= 0.9 + 1e-9:
        tails = {corner: devices.follower_source(pair["w"], pair["l"], current, vcm, corner,
                                                 fingers=pair["fingers"])
                 for corner in ("ss_cold", "sf_cold")}
        if min(point["tail"] for point in tails.values()) >= budget.TAIL_HEADROOM_MIN:
            break
        vcm = round(vcm + VCM_GRID, 3)
    else:
        raise SizingError("no VCM up to 0.9 V gives the tail its headroom")
    load = devices.diode("pfet", PMOS_UNIT["w"], PMOS_UNIT["l"], output_current / output_fingers, "sf_cold", vdd=vdd)
    pair_headroom = vdd - load["vgs"] - tails["sf_cold"]["tail"] - tails["sf_cold"]["vdsat"]
    log(f"VCM {vcm:.2f} V: tail {tails['ss_cold']['tail'] * 1e3:.0f} mV at ss_cold, "
        f"pair margin {pair_headroom * 1e3:.0f} mV at sf_cold and {vdd} V")
    if pair_headroom < budget.SATURATION_MARGIN_MIN:
        raise SizingError(f"pair margin {pair_headroom * 1e3:.0f} mV at sf_cold is under "
                          f"{budget.SATURATION_MARGIN_MIN * 1e3:.0f} mV")
    return vcm, {"tail_ss_cold": tails["ss_cold"]["tail"], "tail_sf_cold": tails["sf_cold"]["tail"],
                 "pair_margin_sf_cold": pair_headroom}


def size_pseudo(cg):
    """Pairs of the input pseudo-resistor stack, sized at fs_hot where it leaks most."""
    needed = budget.PSEUDO_MARGIN / (2 * math.pi * budget.PSEUDO_CORNER_MAX * cg)
    pair = devices.pseudo_resistor_pair(PSEUDO["w"], PSEUDO["l"], "fs_hot")
    pairs = math.ceil(needed / pair)
    log(f"pseudo-resistor: {pair / 1e9:.2f} GOhm a pair at fs_hot, {pairs} pairs for {needed / 1e9:.2f} GOhm")
    return {"w": PSEUDO["w"], "l": PSEUDO["l"], "pairs": pairs, "pair_ohm_fs_hot": pair,
            "corner_hz_fs_hot": 1 / (2 * math.pi * pairs * pair * cg)}


def size_miller(pair, current, cg):
    """Miller capacitor for the loop unity frequency at ff_hot, where gm/Id is least.

    The one-pole estimate ignores the output pole, which brings the simulated unity
    frequency about 20 percent below the target.
    """
    point = devices.diode("nfet", pair["w"] * pair["fingers"], pair["l"], current, "ff_hot")
    gm = point["gm"]
    feedback = cg / (2 * cg + point["cgg"])
    cc = feedback * gm / (2 * math.pi * LOOP_UNITY_TARGET)
    side = devices.mim_side_for(cc)
    log(f"Miller capacitor {cc * 1e15:.0f} fF, unit {side} um")
    return {"c": cc, "side": side, "gm_ff_hot": gm}


def size_zero_resistor(output_current, pmos_fingers, output_units, output_unit_current):
    """Series resistor of the Miller capacitor that moves its zero into the left half-plane."""
    gm5 = devices.diode("pfet", PMOS_UNIT["w"], PMOS_UNIT["l"], output_current / pmos_fingers, "tt")["gm"] * pmos_fingers
    gm6 = devices.diode("nfet", NMOS_UNIT["w"], NMOS_UNIT["l"], output_unit_current, "tt")["gm"] * output_units
    target = ZERO_RESISTANCE_GM / (gm5 + gm6)
    length = devices.resistor_length(target)
    log(f"zero resistor {target / 1e3:.0f} kOhm for gm {(gm5 + gm6) * 1e6:.1f} uS, length {length} um")
    return {"r": target, "l": length, "gm_tt": gm5 + gm6}


def size():
    currents = size_currents()
    bias = currents["bias"]
    pair = size_pair(currents["tail"] / 2)
    pmos_unit_current = currents["tail"] / 2 / MIRROR_FINGERS
    output_pmos = size_output_pmos(currents["output"], pmos_unit_current)
    vcm, headroom = choose_vcm(pair, currents["tail"] / 2, currents["output"], output_pmos["fingers"])
    cg_side = devices.mim_side_for(budget.CG / budget.CG_UNITS)
    pseudo = size_pseudo(budget.CG)
    miller = size_miller(pair, currents["tail"] / 2, budget.CG)
    zero = size_zero_resistor(currents["output"], output_pmos["fingers"], currents["output_units"], currents["unit"])
    output = devices.diode("nfet", NMOS_UNIT["w"], NMOS_UNIT["l"], currents["unit"], "tt")
    cac_side = devices.mim_side_for(CAC_OVER_CGG * output["cgg"] * currents["output_units"])
    return {
        "cell": "mi_ota",
        "ports": PORTS,
        "vcm": vcm,
        "ibias": bias,
        "currents": currents,
        "headroom": headroom,
        "nmos_unit": dict(NMOS_UNIT),
        "pmos_unit": dict(PMOS_UNIT),
        "output_pmos": output_pmos,
        "devices": {
            "mb": {"kind": "nfet", **NMOS_UNIT, "m": BIAS_FINGERS, "d": "ibias", "g": "ibias", "s": "vss", "b": "vss"},
            "mt": {"kind": "nfet", **NMOS_UNIT, "m": currents["tail_units"], "d": "tail", "g": "ibias", "s": "vss", "b": "vss"},
            "m6": {"kind": "nfet", **NMOS_UNIT, "m": currents["output_units"], "d": "out", "g": "ng", "s": "vss", "b": "vss"},
            "m1": {"kind": "nfet", "w": pair["w"], "l": pair["l"], "m": pair["fingers"], "d": "n1", "g": "gp", "s": "tail", "b": "vss"},
            "m2": {"kind": "nfet", "w": pair["w"], "l": pair["l"], "m": pair["fingers"], "d": "nd", "g": "gn", "s": "tail", "b": "vss"},
            "m3": {"kind": "pfet", **PMOS_UNIT, "m": MIRROR_FINGERS, "d": "n1", "g": "nd", "s": "vdd", "b": "vdd"},
            "m4": {"kind": "pfet", **PMOS_UNIT, "m": MIRROR_FINGERS, "d": "nd", "g": "nd", "s": "vdd", "b": "vdd"},
            "m5": {"kind": "pfet", **PMOS_UNIT, "m": output_pmos["fingers"], "d": "out", "g": "n1", "s": "vdd", "b": "vdd"},
        },
        "capacitors": {
            "cp1": {"top": "gp", "bottom": "inp1", "side": cg_side, "m": budget.CG_UNITS},
            "cp2": {"top": "gp", "bottom": "inp2", "side": cg_side, "m": budget.CG_UNITS},
            "cn1": {"top": "gn", "bottom": "inn1", "side": cg_side, "m": budget.CG_UNITS},
            "cn2": {"top": "gn", "bottom": "inn2", "side": cg_side, "m": budget.CG_UNITS},
            "cc": {"top": "nz", "bottom": "out", "side": miller["side"], "m": 1},
            "cac": {"top": "n1", "bottom": "ng", "side": cac_side, "m": 1},
        },
        "stacks": {
            **{name: {"a": ends[0], "b": ends[1], "pairs": pseudo["pairs"], "w": pseudo["w"], "l": pseudo["l"]}
               for name, ends in STACKS.items()},
            "rab": {"a": "ibias", "b": "ng", "pairs": 1, "w": pseudo["w"], "l": pseudo["l"]},
        },
        "resistors": {"rz": {"a": "n1", "b": "nz", "sub": "vss", "w": 0.35, "l": zero["l"]}},
        "pseudo": pseudo,
        "miller": miller,
        "zero": zero,
    }


def stack_nodes(name, stack):
    """Nets of a stack from end a to end b; the well sits on the middle net."""
    count = 2 * stack["pairs"]
    return [stack["a"]] + [f"{name}_{index}" for index in range(1, count)] + [stack["b"]]


def stack_well(name, stack):
    return f"{name}_{stack['pairs']}"


def schematic(design):
    lines = [f"* mi_ota, written by sizing/mi_ota.py", f".subckt mi_ota {' '.join(design['ports'])}"]

    # transistors
    for name, device in design["devices"].items():
        model = devices.MODEL[device["kind"]]
        lines.append(f"X{name} {device['d']} {device['g']} {device['s']} {device['b']} {model} "
                     f"w={device['w']:g} l={device['l']:g} m={device['m']}")

    # capacitors, top plate first
    for name, cap in design["capacitors"].items():
        lines.append(f"X{name} {cap['top']} {cap['bottom']} sky130_fd_pr__cap_mim_m3_1 "
                     f"w={cap['side']:g} l={cap['side']:g} m={cap['m']}")

    # resistors
    for name, resistor in design["resistors"].items():
        lines.append(f"X{name} {resistor['a']} {resistor['b']} {resistor['sub']} {RESISTOR} l={resistor['l']:g}")

    # pseudo-resistor stacks
    for name, stack in design["stacks"].items():
        nets = stack_nodes(name, stack)
        well = stack_well(name, stack)
        for pair in range(stack["pairs"]):
            left, middle, right = nets[2 * pair], nets[2 * pair + 1], nets[2 * pair + 2]
            for index, outer in enumerate((left, right)):
                lines.append(f"X{name}_{2 * pair + index + 1} {middle} {middle} {outer} {well} {PFET} "
                             f"w={stack['w']:g} l={stack['l']:g}")
    lines.append(".ends mi_ota")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the multiple-input OTA")
    parser.add_argument("out", type=Path, help="folder for mi_ota.spice and mi_ota.json")
    options = parser.parse_args(argv)
    try:
        design = size()
    except (SizingError, kit.KitError, kit.SpiceError) as error:
        print(f"sizing mi_ota: {error}", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "mi_ota.spice").write_text(schematic(design))
    (options.out / "mi_ota.json").write_text(json.dumps(design, indent=1) + "\n")
    log(f"wrote {options.out / 'mi_ota.spice'} and {options.out / 'mi_ota.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
