# VD-DIBA benches

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import bench  # noqa: E402
from benches.bench import BenchError, figure  # noqa: E402
from sizing import budget, kit, measure  # noqa: E402
from sizing.devices import MODEL  # noqa: E402
from sizing.vd_diba import PORTS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "vd_diba" / "vd_diba.json"
TEMPLATE = "vd_diba.sp"
LADDER_NODE_C = 17.5e-12
SWING_INPUT = 0.2
# Swing z by the whole input signal, because the first VD-DIBA of the series
# simulator has its z on the filter input.
SWING_NODE = 0.2
SWING_FREQUENCY = 5e3
SWEEP = 0.150
SWEEP_FREQUENCY = 5e3
SWEEP_PERIODS = 2
SWEEP_STEPS = 400
SETTLE = 0.01
ZOUT_FREQUENCY = 1e3
LOOP_SWEEP = "ac dec 40 10 100meg"
LOW_FREQUENCY = 100
REFERENCE_FREQUENCY = 1e3
Z_SWEEP_LOW = 0.01
Z_SWEEP_POINTS = 20
PHASE_LIMIT = 45
MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po\w*", re.I)


def design(path=DESIGN):
    data = bench.read_design(path, ("vcm", "ibias", "ports"))
    if data["ports"] != PORTS:
        raise BenchError(f"{path} gives the ports {' '.join(map(str, data['ports']))}, not those of the sizing "
                         f"({' '.join(PORTS)}); run make first")
    return data


def pins(**nets):
    """Instance nets of vd_diba in port order, each port on its own bench net unless given."""
    fixed = {"vcm": "cm", "ib1": "b1", "ib2": "b2", "vss": "0"}
    unknown = set(nets) - set(PORTS)
    if unknown:
        raise BenchError(f"vd_diba has no port {', '.join(sorted(unknown))}")
    return " ".join(nets.get(port, fixed.get(port, port)) for port in PORTS)


def triangle(amplitude):
    """PWL triangle of SWEEP_PERIODS periods that starts and ends at zero."""
    period = 1 / SWEEP_FREQUENCY
    points = [(0.0, 0.0)]
    for index in range(SWEEP_PERIODS):
        start = index * period
        points += [(start + period / 4, amplitude), (start + 3 * period / 4, -amplitude)]
    points.append((SWEEP_PERIODS * period, 0.0))
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def sweep_transient():
    period = 1 / SWEEP_FREQUENCY
    step = period / SWEEP_STEPS
    return f"tran {step:.6g} {SWEEP_PERIODS * period:.6g} 0 {step:.6g}"


def last_period(time, *series):
    """Samples of the last full period of the triangle, from a negative peak to the next."""
    period = 1 / SWEEP_FREQUENCY
    start = (SWEEP_PERIODS - 1) * period - period / 4
    keep = (time >= start - 1e-12) & (time <= start + period + 1e-12)
    if np.count_nonzero(keep) < 20:
        raise BenchError(f"the transient holds {np.count_nonzero(keep)} points in its last period")
    return [values[keep] for values in series]


def w_load(kind):
    """Deck lines of the load on w that a simulator gives one VD-DIBA.

    simulator: R and the simulator capacitor to VCM and the next input on w, as
    both D1 units see. gate: the next input's CG alone, as D2 of the lossless and
    parallel L-R simulators sees, whose w drives v of D1. open: nothing but the
    unit's own feedback, as the unused unit of the series simulator sees.
    """
    lines = {
        "simulator": f"rsim w node_a {budget.R0:g}\ncsim node_a cm {budget.SIMULATOR_C:g}\ncnext w cm {budget.CG:g}",
        "gate": f"cnext w cm {budget.CG:g}",
        "open": "* w carries only its own feedback",
    }
    if kind not in lines:
        raise BenchError(f"no load {kind!r} on w; the loads are {', '.join(lines)}")
    return lines[kind]


def run_deck(name, sources, instance, analysis, cell="vd_diba", netlist=None, load="simulator", **extra):
    """Run the cell's deck with a simulator's load on w."""
    setting = bench.environment()
    values = bench.common_values(setting, design())
    values.update(sources=sources, pins=instance, cell=cell, w_load=w_load(load))
    if netlist:
        values["netlist"] = netlist
    values.update(extra)
    return bench.run_deck(bench.template(TEMPLATE), Path(setting["SIGNOFF_DIR"]) / name, name, analysis, values)


def in_phase_gain(freq, out, source, at_hz, name):
    """|out / source| at at_hz, which must lie within PHASE_LIMIT degrees of in phase."""
    ratio = np.asarray(out) / np.asarray(source)
    phase = measure.phase_deg(freq, ratio, at_hz)
    wrapped = (phase + 180) % 360 - 180
    if abs(wrapped) > PHASE_LIMIT:
        raise BenchError(f"{name} is {wrapped:.1f} degrees from in phase at {at_hz:g} Hz")
    return 10 ** (measure.dc_gain_db(freq, out, source, at_hz) / 20)


def larger_error(errors):
    """(name, error) of the error of larger magnitude, the first in dict order on a tie."""
    if not errors:
        raise BenchError("no gain errors to compare")
    checked = {name: float(value) for name, value in errors.items()}
    bad = [name for name, value in checked.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"the gain error from {bad[0]} is not finite")
    name = max(checked, key=lambda key: abs(checked[key]))
    return name, checked[name]


def conductance_extremes(freq, current, voltage, low_hz, high_hz):
    """Least and greatest real part of the admittance that a source at a node sees, in units of 1/R0.

    current is the source's branch current, which ngspice counts into its
    positive terminal, so a node that draws current from the source reads a
    positive conductance. The sweep must cover low_hz to high_hz, and only
    the points inside that span count.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise BenchError("the z sweep holds fewer than two points")
    if freq[0] > low_hz * (1 + 1e-6) or freq[-1] < high_hz * (1 - 1e-6):
        raise BenchError(f"the z sweep runs from {freq[0]:g} Hz to {freq[-1]:g} Hz, short of "
                         f"{low_hz:g} Hz to {high_hz:g} Hz")
    inside = (freq >= low_hz * (1 - 1e-6)) & (freq <= high_hz * (1 + 1e-6))
    current = np.asarray(current)[inside]
    voltage = np.asarray(voltage)[inside]
    kept = freq[inside]
    if np.any(voltage == 0):
        raise BenchError(f"the source at z gives 0 V at {kept[np.flatnonzero(voltage == 0)[0]]:g} Hz")
    conductance = -(current / voltage).real * budget.R0
    if not np.all(np.isfinite(conductance)):
        raise BenchError("the z conductance is not finite at every point")
    least, greatest = int(np.argmin(conductance)), int(np.argmax(conductance))
    return {"least": float(conductance[least]), "least_hz": float(kept[least]),
            "greatest": float(conductance[greatest]), "greatest_hz": float(kept[greatest])}


# ---------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------

def body(text):
    return bench.subckt(text, "vd_diba")


def devices_of(lines):
    """Device lines of a subcircuit as (name, nets, model, index of the line)."""
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if index == 0 or not fields or not fields[0].lower().startswith("x"):
            continue
        nets = []
        for field in fields[1:]:
            if "=" in field:
                break
            nets.append(field.lower())
        if len(nets) < 2:
            raise BenchError(f"device line {line!r} has no model")
        model = nets.pop()
        found.append((fields[0], nets, model, index))
    return found


def rset_chain(lines, start="x", end="z"):
    """Lines of the res_xhigh_po segments that run from start to end, in order."""
    resistors = [entry for entry in devices_of(lines) if RESISTOR.fullmatch(entry[2])]
    if not resistors:
        raise BenchError("the vd_diba netlist has no res_xhigh_po")
    chain, used, net = [], set(), start
    while net != end:
        steps = [entry for entry in resistors if entry[0] not in used and net in entry[1][:2]]
        if len(steps) != 1:
            raise BenchError(f"Rset does not run as one string from {start} to {end}: "
                             f"{len(steps)} segments leave net {net}")
        name, nets, _, index = steps[0]
        used.add(name)
        chain.append(lines[index])
        net = nets[1] if nets[0] == net else nets[0]
        if len(chain) > len(resistors):
            raise BenchError("Rset loops back on itself")
    return chain


def rset_ohm(chain, corner_header, vcm, folder, start="x", end="z"):
    """Rset at the corner from its segments alone, across the sweep's range."""
    deck = f"""* Rset of the vd_diba netlist
.include {corner_header}
{chr(10).join(chain)}
vstart {start} 0 dc {vcm}
vend {end} 0 dc {vcm}
vvss vss 0 0
.control
set num_threads=1
dc vstart {vcm - SWEEP:.6g} {vcm + SWEEP:.6g} {2 * SWEEP:.6g}
let rset = (v({start})[1] - v({start})[0]) / (i(vstart)[0] - i(vstart)[1])
print rset
.endc
.end
"""
    value = kit.require(kit.run(deck, folder, "rset"), "rset")[0]
    if not value > 0:
        raise BenchError(f"Rset reads {value:g} Ohm")
    return value


def gate_net(devices, input_net):
    """The gate net that a multiple-input gate sums input_net onto, from its CG units."""
    tops = {nets[0] for _, nets, model, _ in devices if model == MIM and len(nets) == 2 and nets[1] == input_net}
    if len(tops) != 1:
        raise BenchError(f"input {input_net} reaches {len(tops)} gate nets through MIM units, expected 1")
    return tops.pop()


def stack_end(nets, output_net):
    """Tell whether a pfet is the end of a pseudo-resistor stack on output_net.

    A stack device has its gate on its own inner diffusion and its bulk on the
    stack's well, never on vdd.
    """
    drain, gate, source, bulk = nets[:4]
    return output_net in (drain, source) and gate in (drain, source) and gate != output_net and bulk != "vdd"


def break_loop(source, target, input_net, output_net, resistor=False):
    """Copy of the netlist whose feedback from output_net onto its gate runs from a new port fb.

    In a flat netlist the MIM units from output_net to the gate that also sums
    input_net, and the end of the pseudo-resistor stack on output_net, move to fb.
    In a hierarchical one the OTA's inn2 pin moves. With resistor, the end of
    Rset on output_net moves too, so that the break cuts the path through z as
    well. The copy's vd_diba_probe brings out fb, and output_net too where it
    is not a port already.
    """
    text = re.sub(r"\n\+", " ", Path(source).read_text())
    lines = body(text)
    changed = list(lines)
    moved = 0
    entries = devices_of(lines)
    instances = [entry for entry in entries if entry[2] in ("mi_ota", "mi_ota_gm", "mi_ota_diff")]
    if instances:
        for name, nets, model, index in instances:
            if len(nets) > 3 and nets[2] == input_net and nets[3] == output_net:
                fields = lines[index].split()
                fields[4] = "fb"
                changed[index] = " ".join(fields)
                moved += 1
    else:
        gate = gate_net(entries, input_net)
        for name, nets, model, index in entries:
            fields = lines[index].split()
            if model == MIM and nets == [gate, output_net]:
                fields[2] = "fb"
            elif model == MODEL["pfet"] and len(nets) == 4 and stack_end(nets, output_net):
                fields[1 + nets.index(output_net)] = "fb"
            else:
                continue
            changed[index] = " ".join(fields)
            moved += 1
    if moved == 0:
        raise BenchError(f"no feedback element runs from {output_net} to the gate that sums {input_net}")

    # cut Rset from the output as well
    if resistor:
        first = rset_chain(lines, start=output_net)[0]
        index = lines.index(first)
        fields = lines[index].split()
        fields[1 + [net.lower() for net in fields[1:3]].index(output_net)] = "fb"
        changed[index] = " ".join(fields)
        moved += 1

    # rename the subcircuit and add its ports
    header = changed[0].split()
    ports = [port.lower() for port in header[2:]]
    extra = ["fb"] if output_net in ports else [output_net, "fb"]
    changed[0] = " ".join([header[0], "vd_diba_probe", *header[2:], *extra])
    changed[-1] = ".ends vd_diba_probe"
    probed = text.replace("\n".join(lines), "\n".join(changed))
    if probed == text:
        raise BenchError("the vd_diba subcircuit could not be replaced in the netlist copy")
    Path(target).write_text(probed)
    print(f"note: moved {moved} feedback elements from {output_net} to fb", flush=True)
    return target


# ---------------------------------------------------------------
# Benches
# ---------------------------------------------------------------

def transfer(path, names, x_of, y_of):
    """Fit of a transfer over the last period of the triangle, rising and falling halves apart.

    Points within SETTLE of a turn of the triangle are left out, because the loop
    is still settling there.
    """
    time, data = measure.read_wrdata(path, names, complex_data=False)
    time, x, y = last_period(time, time, x_of(data), y_of(data))
    period = 1 / SWEEP_FREQUENCY
    phase = np.mod(time + period / 4, period / 2)
    keep = (phase > SETTLE * period) & (phase < (0.5 - SETTLE) * period)
    rising = np.mod(time + period / 4, period) < period / 2
    direction = np.where(rising, 1.0, -1.0)
    line = measure.transfer_line(x[keep], y[keep], SWEEP, direction[keep])
    return line


def bench_gm():
    setting = bench.environment()
    half = SWEEP / 2
    sources = (f"vvp vp cm dc 0 ac 0.5 {triangle(half)}\nvvn vn cm dc 0 ac 0.5 180 {triangle(-half)}\n"
               f"vz z cm dc 0")
    analysis = (f"{sweep_transient()}\nwrdata gm.txt i(vz) v(vp) v(vn)\n"
                f"set numdgt=15\n{LOOP_SWEEP}\nwrdata gm_ac.txt i(vz) v(vp) v(vn) v(xdut.x)")
    _, folder = run_deck("gm", sources, pins(v="cm"), analysis)
    line = transfer(folder / "gm.txt", ["iz", "vp", "vn"], lambda data: data["vp"] - data["vn"],
                    lambda data: data["iz"])
    chain = rset_chain(body(Path(setting["SIGNOFF_NETLIST"]).read_text()))
    rset = rset_ohm(chain, setting["SIGNOFF_HEADER"], design()["vcm"], folder)
    print(f"note: gm {line['slope'] * 1e6:.4g} uS, Rset {rset / 1e3:.2f} kOhm from {len(chain)} segments",
          flush=True)
    figure("gm_us", line["slope"] * 1e6)
    figure("rset_kohm", rset / 1e3)
    figure("gm_rset", line["slope"] * rset)
    figure("linearity_pct", line["linearity"] * 100)
    figure("z_offset_na", line["offset"] * 1e9)

    # read the phase lag at the edge, the bandwidth and gm at 100 Hz
    freq, data = measure.read_wrdata(folder / "gm_ac.txt", ["iz", "vp", "vn", "x"], complex_data=True)
    difference = data["vp"] - data["vn"]
    figure("lag_deg", -measure.phase_deg(freq, data["iz"] / difference, budget.EDGE_HZ))
    figure("bandwidth_hz", measure.bandwidth_3db(freq, data["iz"] / difference, REFERENCE_FREQUENCY))

    # read the loop alone at x
    # Iz also holds the current that v+ couples onto z through the positive
    # gate, which leads by 90 degrees and grows with frequency; x holds none of it.
    figure("x_bandwidth_hz", measure.bandwidth_3db(freq, data["x"] / difference, REFERENCE_FREQUENCY))
    gm_low = in_phase_gain(freq, data["iz"], difference, LOW_FREQUENCY, "Iz")
    figure("gm_rset_100hz", gm_low * rset)


def bench_difference():
    half = SWEEP / 2
    sources = (f"vvz z cm dc 0 ac 1 {triangle(half)}\nvvv v cm dc 0 {triangle(-half)}")
    analysis = (f"{sweep_transient()}\nwrdata difference.txt v(w) v(z) v(v) v(cm)\n"
                f"set numdgt=15\nac dec 40 10 100meg\nwrdata gain.txt v(w) v(z)\n"
                f"alter @vvz[acmag]=0\nalter @vvv[acmag]=1\n"
                f"ac dec 40 10 {REFERENCE_FREQUENCY:g}\nwrdata gain_v.txt v(w) v(v)")
    _, folder = run_deck("difference", sources, pins(vp="cm", vn="cm"), analysis)
    line = transfer(folder / "difference.txt", ["w", "z", "v", "cm"], lambda data: data["z"] - data["v"],
                    lambda data: data["w"] - data["cm"])
    freq, data = measure.read_wrdata(folder / "gain.txt", ["w", "z"], complex_data=True)
    figure("gain_error_pct", (line["slope"] - 1) * 100)
    figure("difference_linearity_pct", line["linearity"] * 100)
    figure("bandwidth_hz", measure.bandwidth_3db(freq, data["w"] / data["z"], 1e3))
    figure("difference_lag_deg", -measure.phase_deg(freq, data["w"] / data["z"], budget.EDGE_HZ))

    # take the gain from z and from v apart at 100 Hz
    # In the ladder z and v carry different nodes, so each weight must hold alone.
    errors = {"z": in_phase_gain(freq, data["w"], data["z"], LOW_FREQUENCY, "w against z") - 1}
    freq, data = measure.read_wrdata(folder / "gain_v.txt", ["w", "v"], complex_data=True)
    errors["v"] = in_phase_gain(freq, data["w"], -data["v"], LOW_FREQUENCY, "w against -v") - 1
    name, error = larger_error(errors)
    print(f"note: gain error at {LOW_FREQUENCY:g} Hz {errors['z'] * 100:.4g}% from z, "
          f"{errors['v'] * 100:.4g}% from v; the row takes {name}", flush=True)
    figure("gain_error_z_100hz_pct", errors["z"] * 100)
    figure("gain_error_v_100hz_pct", errors["v"] * 100)
    figure("gain_error_100hz_pct", error * 100)


def bench_zout():
    sources = "vz z cm dc 0 ac 1"
    analysis = (f"ac lin 1 {ZOUT_FREQUENCY:g} {ZOUT_FREQUENCY:g}\nlet sink = real(i(vz))\n"
                f"let charge = imag(i(vz))\nprint sink charge")
    values, _ = run_deck("zout", sources, pins(vp="cm", vn="cm", v="cm"), analysis)
    sink, charge = kit.require(values, "sink", "charge")
    if not sink < 0:
        raise BenchError(f"z takes {sink:.3g} A/V from the source that drives it, so its resistance is not positive")
    resistance = -1 / sink
    figure("zout_mohm", resistance / 1e6)
    figure("zout_r0", resistance / budget.R0)
    figure("z_capacitance_ff", -charge / (2 * math.pi * ZOUT_FREQUENCY) * 1e15)


def bench_z_conductance():
    # sweep the source at z from below the pseudo-resistor corners to the edge
    sources = "vz z cm dc 0 ac 1"
    analysis = (f"set numdgt=15\nac dec {Z_SWEEP_POINTS} {Z_SWEEP_LOW:g} {budget.EDGE_HZ:g}\n"
                f"wrdata conductance.txt i(vz) v(z)")
    _, folder = run_deck("z_conductance", sources, pins(vp="cm", vn="cm", v="cm"), analysis)
    freq, data = measure.read_wrdata(folder / "conductance.txt", ["iz", "z"], complex_data=True)
    found = conductance_extremes(freq, data["iz"], data["z"], Z_SWEEP_LOW, budget.EDGE_HZ)
    print(f"note: least at {found['least_hz']:.3g} Hz, greatest at {found['greatest_hz']:.3g} Hz", flush=True)
    figure("z_conductance_least_r0", found["least"])
    figure("z_conductance_greatest_r0", found["greatest"])


def bench_supply():
    # take off the two bias inputs that this deck drives
    bias = bench.bias_input(bench.environment(), design())
    values, _ = run_deck("supply", "vz z cm dc 0", pins(vp="cm", vn="cm", v="cm"),
                         "let supply = -i(vdd)\nprint supply", ibias=bias)
    figure("current_ua", (kit.require(values, "supply")[0] - 2 * bias) * 1e6)


def loop_bench(name, input_net, output_net, extra, resistor, z_load, load="simulator"):
    setting = bench.environment()
    folder = Path(setting["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    probed = break_loop(setting["SIGNOFF_NETLIST"], folder / f"{name}.spice", input_net, output_net, resistor)
    sources = f"{z_load}\nvinject fb {output_net} dc 0 ac 1\niinject 0 fb dc 0 ac 0"
    analysis = (f"set numdgt=15\n{LOOP_SWEEP}\nwrdata loop.txt v({output_net}) v(fb)\n"
                f"alter @vinject[acmag]=0\nalter @iinject[acmag]=1\n"
                f"{LOOP_SWEEP}\nwrdata inject.txt i(vinject) v({output_net}) v(fb)")
    instance = pins(vp="cm", vn="cm", v="cm") + " " + " ".join(extra)
    _, run_folder = run_deck(name, sources, instance, analysis, cell="vd_diba_probe", netlist=probed, load=load)
    _, _, crossing = bench.injection_crossing(run_folder / "loop.txt", run_folder / "inject.txt")
    figure("unity_hz", crossing["unity_hz"])
    figure("phase_margin_deg", crossing["phase_margin_deg"])


def bench_loop_gm():
    # break the transconductor's output before it splits into its CG feedback and Rset
    # z sits on a ladder node (the first shunt capacitor with a termination),
    # because through Rset and z the positive gate closes a second path.
    print("note: OTA1 loop broken at x ahead of its CG feedback and Rset, voltage then current injection",
          flush=True)
    node = f"rnode z cm {budget.R0:g}\ncnode z cm {LADDER_NODE_C:g}"
    loop_bench("loop_gm", "vn", "x", ["x", "fb"], True, node)


def bench_loop_difference(load="simulator"):
    # break the differencing loop at its feedback input
    print(f"note: OTA2 loop broken between w and its CG feedback with the {load} load on w, voltage then current "
          f"injection", flush=True)
    loop_bench(f"loop_difference_{load}", "v", "w", ["fb"], False, "vz z cm dc 0", load)


def swing_sources():
    """v+ and v- in antiphase with SWING_INPUT peak to peak between them, and SWING_NODE on z in phase with v+."""
    # each input carries half the differential amplitude, a quarter of the peak-to-peak
    half = SWING_INPUT / 4
    return (f"vvp vp cm dc 0 sin(0 {half:g} {SWING_FREQUENCY:g})\n"
            f"vvn vn cm dc 0 sin(0 {-half:g} {SWING_FREQUENCY:g})\n"
            f"vz z cm dc 0 sin(0 {SWING_NODE / 2:g} {SWING_FREQUENCY:g})")


def bench_swing():
    # swing the inputs and z together
    # x then carries the differential input on top of the node swing of z.
    setting = bench.environment()
    devices = bench.amplifying_devices(body(Path(setting["SIGNOFF_NETLIST"]).read_text()))
    analysis = bench.swing_analysis(devices, bench.swing_transient(SWING_FREQUENCY))
    _, folder = run_deck("swing", swing_sources(), pins(v="cm"), analysis)
    margin, device, when = bench.least_margin(folder / "swing.txt", devices)
    print(f"note: least margin in {device} at {when * 1e6:.1f} us of {len(devices)} devices", flush=True)
    figure("sat_margin_mv", margin * 1e3)


BENCHES = {"gm": bench_gm, "difference": bench_difference, "zout": bench_zout,
           "z_conductance": bench_z_conductance, "supply": bench_supply,
           "loop_gm": bench_loop_gm, "loop_difference": bench_loop_difference,
           "loop_difference_gate": lambda: bench_loop_difference("gate"),
           "loop_difference_open": lambda: bench_loop_difference("open"), "swing": bench_swing}


def main(argv):
    return bench.dispatch(argv, BENCHES, "vd_diba")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
