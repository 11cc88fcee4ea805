# Device characterisation on the kit models

import math

from . import kit

BOLTZMANN_OVER_Q = 8.617333e-5
MODEL = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTOR_W = 0.35
RESISTOR_SEGMENT_MAX = 20.0
L_MIN = 0.35
W_MIN = 0.42
OPTIONS = ".option gmin=1e-12 itl1=3000"


class SizingError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def check_size(kind, w, l):
    if kind not in MODEL:
        raise SizingError(f"device kind {kind!r} is neither nfet nor pfet")
    if not (w >= W_MIN):
        raise SizingError(f"{kind} width {w} um is under the {W_MIN} um minimum")
    if not (l >= L_MIN):
        raise SizingError(f"{kind} length {l} um is under the {L_MIN} um floor of this design")


def inner(kind):
    return f"@m.xdut.m{MODEL[kind]}"


def diode(kind, w, l, current, corner, vdd=1.2):
    """Bias a diode-connected device at a drain current and return its operating point."""
    check_size(kind, w, l)
    if not current > 0:
        raise SizingError(f"drain current {current} A must be positive")
    if kind == "nfet":
        devices = f"xdut d d 0 0 {MODEL[kind]} w={w} l={l}\nibias vdd d {current}"
        gate = "v(d)"
    else:
        devices = f"xdut d d vdd vdd {MODEL[kind]} w={w} l={l}\nibias d 0 {current}"
        gate = f"{vdd}-v(d)"
    device = inner(kind)
    deck = f"""* diode bias
{kit.header(corner)}{OPTIONS}
vdd vdd 0 {vdd}
{devices}
.control
set num_threads=1
op
let vgs = {gate}
let gm = {device}[gm]
let id = {device}[id]
let vdsat = {device}[vdsat]
let cgg = {device}[cgg]
print vgs gm id vdsat cgg
.endc
.end
"""
    values = kit.run(deck)
    vgs, gm, drain, vdsat, cgg = kit.require(values, "vgs", "gm", "id", "vdsat", "cgg")
    return {"vgs": vgs, "gm": gm, "id": abs(drain), "vdsat": vdsat, "cgg": abs(cgg),
            "gm_over_id": gm / abs(drain)}


def slope_factor(point, corner):
    """Weak-inversion slope factor n from gm = Id/(n UT)."""
    temp = kit.corners()[corner]["temp"]
    return point["id"] / (point["gm"] * thermal_voltage(temp))


def follower_source(w, l, current, gate, corner, fingers=1):
    """Source voltage of an nfet pair half with its gate at a fixed level (the tail node)."""
    check_size("nfet", w, l)
    halves = "\n".join(f"x{index} d g s 0 {MODEL['nfet']} w={w} l={l}" for index in range(2 * fingers))
    deck = f"""* tail node
{kit.header(corner)}{OPTIONS}
vd d 0 0.6
vg g 0 {gate}
{halves}
isink s 0 {2 * current}
.control
set num_threads=1
op
let tail = v(s)
let vdsat = @m.x0.m{MODEL['nfet']}[vdsat]
print tail vdsat
.endc
.end
"""
    values = kit.run(deck)
    tail, vdsat = kit.require(values, "tail", "vdsat")
    return {"tail": tail, "vdsat": vdsat}


def pseudo_resistor_stack(w, l, pairs, corner, level=0.7):
    """Small-signal resistance of a stack of back-to-back pfet pairs as it is drawn.

    Each pair has its gates on its own middle node, and the whole stack shares one
    well on the middle node of the stack.
    """
    check_size("pfet", w, l)
    if pairs < 1 or int(pairs) != pairs:
        raise SizingError(f"a stack needs a whole number of pairs, not {pairs}")
    model = MODEL["pfet"]
    nets = ["a"] + [f"n{index}" for index in range(1, 2 * pairs)] + ["b"]
    well = f"n{pairs}"
    lines = []
    for pair in range(pairs):
        left, middle, right = nets[2 * pair], nets[2 * pair + 1], nets[2 * pair + 2]
        lines.append(f"x{2 * pair + 1} {middle} {middle} {left} {well} {model} w={w} l={l}")
        lines.append(f"x{2 * pair + 2} {middle} {middle} {right} {well} {model} w={w} l={l}")
    stack = "\n".join(lines)
    deck = f"""* pseudo-resistor stack
{kit.header(corner)}{OPTIONS}
va a 0 dc {level} ac 1
vb b 0 dc {level}
{stack}
.control
set num_threads=1
op
ac lin 1 1m 1m
let r = 1/mag(i(vb))
print r
.endc
.end
"""
    values = kit.run(deck)
    return kit.require(values, "r")[0]


def mim_capacitance(w, l, corner="tt"):
    if not (2.0 <= w <= 30.0 and 2.0 <= l <= 30.0):
        raise SizingError(f"cap_mim_m3_1 unit {w} x {l} um is outside the 2 to 30 um range")
    deck = f"""* mim unit
{kit.header(corner)}
va a 0 dc 0 ac 1
xc a 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
.control
set num_threads=1
ac lin 1 1meg 1meg
let c = mag(i(va))/(2*pi*1e6)
print c
.endc
.end
"""
    return kit.run(deck)["c"]


def mim_side_for(capacitance, grid=0.1):
    """Smallest square cap_mim_m3_1 unit side on the grid that reaches a capacitance."""
    low, high = 2.0, 30.0
    if mim_capacitance(high, high) < capacitance:
        raise SizingError(f"{capacitance:.3e} F needs more than one 30 um cap_mim_m3_1 unit")
    while high - low > grid / 4:
        middle = 0.5 * (low + high)
        if mim_capacitance(middle, middle) >= capacitance:
            high = middle
        else:
            low = middle
    return round(max(2.0, math.ceil(high / grid - 1e-9) * grid), 3)


def resistance(length, corner="tt"):
    deck = f"""* xhigh_po resistor
{kit.header(corner)}
va a 0 dc 0.1
xr a 0 0 {RESISTOR} l={length}
.control
set num_threads=1
op
let r = 0.1/abs(i(va))
print r
.endc
.end
"""
    return kit.require(kit.run(deck), "r")[0]


def string_segments(length, longest=RESISTOR_SEGMENT_MAX):
    """Equal segments on the 0.01 um grid, none longer than longest, that add up to at least length."""
    if not length > 0:
        raise SizingError(f"resistor length {length} um must be positive")
    segments = max(1, math.ceil(length / longest - 1e-9))
    return segments, round(math.ceil(length / segments / 0.01 - 1e-9) * 0.01, 2)


def resistor_length(target, grid=0.01, corner="tt"):
    """Body length of a res_xhigh_po for a resistance at a corner, from two points of its line."""
    if not target > 0:
        raise SizingError(f"resistance {target} Ohm must be positive")
    short, long = resistance(5.0, corner), resistance(50.0, corner)
    slope = (long - short) / 45.0
    length = 5.0 + (target - short) / slope
    if length < 1.0:
        raise SizingError(f"{target:.3g} Ohm needs a res_xhigh_po shorter than 1 um")
    return round(math.ceil(length / grid - 1e-9) * grid, 3)
