# VD-DIBA sizing and schematic

import argparse
import copy
import sys
from pathlib import Path

from . import budget, devices, kit, measure, mi_ota, mi_ota_diff
from .devices import SizingError

PORTS = ["vp", "vn", "z", "v", "w", "vcm", "ib1", "ib2", "vdd", "vss"]
MI_OTA_JSON = kit.ROOT / "build" / "mi_ota" / "mi_ota.json"
# Stop at 6 um, the largest unit of which the layout fits two beside a gate array
TILT_SIDES = [round(2.0 + 0.1 * step, 1) for step in range(41)]

# Transconductor: v+ and z on the positive gate, v- and x on the negative gate,
# so that the loop holds x - z at v+ - v- and Rset carries the difference into z.
# Differencing unit: z and VCM on the positive gate, v and w on the negative gate.
CONNECTIONS = {
    "xota1": ("mi_ota_gm", ["vp", "z", "vn", "x", "x", "ib1", "vdd", "vss"]),
    "xota2": (mi_ota_diff.CELL, ["z", "vcm", "v", "w", "w", "ib2", "vdd", "vss"]),
}


def log(message):
    print(f"sizing vd_diba: {message}", flush=True)


def read_mi_ota(path=MI_OTA_JSON):
    keys = ("cell", "ports", "vcm", "ibias", "currents", "pair", "devices", "capacitors")
    design = kit.read_json(path, keys, SizingError, "size mi_ota first")
    if design["cell"] != "mi_ota" or design["ports"] != mi_ota.PORTS:
        raise SizingError(f"{path} holds cell {design['cell']!r} with ports {design['ports']}, "
                          f"not mi_ota with {mi_ota.PORTS}")
    return design


def check_current(first, second, limit=budget.VD_DIBA_CURRENT_MAX):
    """Tail and output currents of the two OTAs against the budget of one VD-DIBA."""
    currents = [ota["currents"]["tail"] + ota["currents"]["output"] for ota in (first, second)]
    total = sum(currents)
    if total > limit * (1 + 1e-9):
        raise SizingError(f"OTAs of {currents[0] * 1e9:.0f} nA and {currents[1] * 1e9:.0f} nA take "
                          f"{total * 1e9:.0f} nA, over the {limit * 1e9:.0f} nA budget")
    log(f"OTAs of {currents[0] * 1e9:.0f} nA and {currents[1] * 1e9:.0f} nA: {total * 1e9:.0f} nA against "
        f"{limit * 1e9:.0f} nA")
    return total


def size_rset(resistance=budget.R0):
    length = devices.resistor_length(resistance)
    segments, segment = devices.string_segments(length)
    log(f"Rset {resistance / 1e3:.0f} kOhm at tt: {length:.2f} um of res_xhigh_po, {segments} segments of "
        f"{segment} um")
    return {"length": length, "segments": segments, "segment_l": segment}


def gate_tilt(cg, extra, cgg):
    """Weight of x over that of z on the transconductor's gates with the trim capacitors.

    Each gate takes two extras: the negative gate one from v- and one from x,
    the positive gate one from v+ and one to vss. Both gates then hold
    2 CG + 2 extra + cgg, v+ and v- keep equal weights, and so do v- and x, so
    gm stays 1/Rset while z weighs less than x.
    """
    return extra / (2 * cg + 2 * extra + cgg)


def pick_tilt(capacitance, cg, cgg, target=budget.GATE_TILT, sides=TILT_SIDES):
    """Smallest MIM side whose tilt reaches the target.

    capacitance(side) gives a unit's value. The pair's cgg is the largest of the
    corners, where the extra capacitors weigh least.
    """
    for side in sorted(sides):
        tilt = gate_tilt(cg, capacitance(side), cgg)
        if tilt >= target:
            return {"side": side, "tilt": tilt}
    raise SizingError(f"no MIM side up to {max(sides)} um tilts the gate by {target:.1%}")


def size_tilt(base):
    """Trim capacitors of the transconductor's gates."""
    cg_entry = base["capacitors"]["cn2"]
    cg = cg_entry["m"] * devices.mim_capacitance(cg_entry["side"], cg_entry["side"])
    points = {corner: mi_ota.operating_point(base, corner) for corner in kit.corners()}
    corner = max(points, key=lambda name: points[name]["m2"]["cgg"])
    cgg = points[corner]["m2"]["cgg"]
    pick = pick_tilt(lambda side: devices.mim_capacitance(side, side), cg, cgg)
    log(f"gate tilt: four {pick['side']} um MIM units give x {pick['tilt']:.2%} more weight than z "
        f"(CG {cg * 1e15:.0f} fF, pair cgg {cgg * 1e15:.0f} fF at {corner})")
    return pick


def assemble_ota(base, tilt):
    """mi_ota_gm: mi_ota with a trim capacitor from inp1, inn1 and inn2 onto their gates and one from gp to vss."""
    ota = copy.deepcopy(base)
    ota["cell"] = "mi_ota_gm"
    unit = {"side": tilt["side"], "m": 1}
    ota["capacitors"].update({
        "cp1t": {"top": "gp", "bottom": "inp1", **unit},
        "cpv": {"top": "gp", "bottom": "vss", **unit},
        "cn1t": {"top": "gn", "bottom": "inn1", **unit},
        "cn2t": {"top": "gn", "bottom": "inn2", **unit},
    })
    ota["tilt"] = tilt
    return ota


def assemble(base, rset, current):
    return {
        "cell": "vd_diba",
        "ports": PORTS,
        "vcm": base["vcm"],
        "ibias": base["ibias"],
        "current": current,
        "instances": {name: {"cell": cell, "pins": dict(zip(mi_ota.PORTS, nets))}
                      for name, (cell, nets) in CONNECTIONS.items()},
        "resistors": {"rset": {"a": "x", "b": "z", "sub": "vss", "w": devices.RESISTOR_W, "l": rset["segment_l"],
                               "segments": rset["segments"]}},
        "rset": rset,
    }


def schematic(design):
    lines = ["* vd_diba, written by sizing/vd_diba.py", f".subckt vd_diba {' '.join(design['ports'])}"]

    # the two OTAs
    for name, instance in design["instances"].items():
        nets = " ".join(instance["pins"][port] for port in mi_ota.PORTS)
        lines.append(f"X{name[1:]} {nets} {instance['cell']}")

    # Rset segments from x to z
    for name, resistor in design["resistors"].items():
        lines += mi_ota.string_lines(name, resistor)
    lines.append(".ends vd_diba")
    return "\n".join(lines) + "\n"


def ota_schematic(ota):
    return mi_ota.schematic(ota, writer="sizing/vd_diba.py")


def size(base):
    # check the pair's headroom at the shared VCM
    tails = mi_ota.check_tail(base["pair"], base["currents"]["tail"] / 2, base["vcm"])
    ota = assemble_ota(base, size_tilt(base))

    # size the differencing unit for its own load
    difference = mi_ota_diff.size(base)
    current = check_current(base, difference)
    design = assemble(base, size_rset(), current)
    design["headroom"] = {"tail_ss_cold": tails["ss_cold"], "tail_sf_cold": tails["sf_cold"]}
    return ota, difference, design


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the VD-DIBA")
    parser.add_argument("out", type=Path, help="folder for vd_diba.spice and vd_diba.json")
    parser.add_argument("--mi-ota", type=Path, default=MI_OTA_JSON, help="sizing of mi_ota")
    options = parser.parse_args(argv)
    try:
        ota, difference, design = size(read_mi_ota(options.mi_ota))
    except (SizingError, kit.KitError, kit.SpiceError, measure.MeasureError) as error:
        print(f"sizing vd_diba: {error}", file=sys.stderr)
        return 1
    kit.write_views(options.out, "mi_ota_gm", ota_schematic(ota), ota)
    kit.write_views(options.out, mi_ota_diff.CELL, mi_ota_diff.schematic(difference), difference)
    kit.write_views(options.out, "vd_diba", schematic(design), design)
    log(f"wrote the mi_ota_gm, {mi_ota_diff.CELL} and vd_diba schematics and json in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
