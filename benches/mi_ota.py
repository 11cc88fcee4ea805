# Multiple-input OTA benches

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure
from sizing import kit
from sizing.devices import SizingError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "mi_ota" / "mi_ota.json"
PASS_OPTIONS = ".option itl1=3000"
# Solve a first operating point with a large junction gmin, because Newton creeps for
# thousands of steps through the teraohm pseudo-resistor nodes from a cold start.
SEED_OPTIONS = ".option gmin=1e-9 itl1=3000"
SWING_AMPLITUDE = 0.1
SWING_FREQUENCY = 5e3
SWING_PERIODS = 3
LOW_INPUT_OFFSET = -0.1
LOOP_SWEEP = "ac dec 40 0.01 100meg"


class BenchError(RuntimeError):
    pass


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


def design():
    return read_design(DESIGN, ("vcm", "ibias", "stacks"))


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
        if model not in ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"):
            continue
        drain, gate, source, bulk = (field.lower() for field in fields[1:5])
        if bulk in ("vdd", "vss") and gate not in (drain, source):
            found.append((fields[0].lower(), model))
    if not found:
        raise BenchError("the netlist has no MOS device with its bulk on a rail and its gate off its diffusions")
    return found


def probe_netlist(source, target):
    """Copy of the netlist whose mi_ota also brings out its two gate nets."""
    text = Path(source).read_text()
    joined = re.sub(r"\n\+", " ", text)
    pattern = re.compile(r"^(\.subckt\s+)mi_ota(\s[^\n]*)$", re.M | re.I)
    if len(pattern.findall(joined)) != 1:
        raise BenchError("the netlist must hold exactly one mi_ota subcircuit")
    body = subckt(joined, "mi_ota")
    nets = set(" ".join(body).split())
    for net in ("gp", "gn"):
        if net not in nets:
            raise BenchError(f"the mi_ota netlist has no net {net}")
    probed = pattern.sub(lambda match: f"{match.group(1)}mi_ota_probe{match.group(2)} gp gn", joined)
    probed = re.sub(r"^(\.ends\s+)mi_ota\b", r"\1mi_ota_probe", probed, flags=re.M | re.I)
    Path(target).write_text(probed)
    return target


def fill(template, **values):
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    leftover = re.findall(r"\{(\w+)\}", text)
    if leftover:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(leftover)))}")
    return text


def seeded(template, folder, values):
    """Solve the operating point twice and return the second deck's nodeset lines."""
    deck = fill(template, options=SEED_OPTIONS, nodeset="", analysis="op\nprint all", **values)
    found = kit.run(deck, folder, "seed")
    nodes = []
    for name, value in found.items():
        if "#" in name:
            continue
        net = name[2:-1] if name.startswith("v(") else name
        if net in ("0", "vdd", "cm", "bias"):
            continue
        nodes.append(f"v({net})={value:.9g}")
    if not nodes:
        raise BenchError("the seed operating point printed no node voltage")
    lines = [".nodeset " + " ".join(nodes[start:start + 16]) for start in range(0, len(nodes), 16)]
    return "\n".join(lines)


def run_deck(template, name, analysis, **values):
    setting = environment()
    data = design()
    folder = Path(setting["SIGNOFF_DIR"]) / name
    common = {"header": setting["SIGNOFF_HEADER"], "netlist": values.pop("netlist", setting["SIGNOFF_NETLIST"]),
              "vdd": setting["SIGNOFF_VDD"], "vcm": data["vcm"], "ibias": data["ibias"],
              "amplitude": SWING_AMPLITUDE, "frequency": SWING_FREQUENCY, "offset": 0}
    common.update(values)
    nodeset = seeded(template, folder, common)
    deck = fill(template, options=PASS_OPTIONS, nodeset=nodeset, analysis=analysis, **common)
    return kit.run(deck, folder, name), folder


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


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


def loop_figures(voltage_path, current_path):
    """dc_gain_db, unity_hz and phase_margin_deg from the two injection runs."""
    freq, voltage, crossing = injection_crossing(voltage_path, current_path, ("gp", "gn"))
    return {"dc_gain_db": measure.dc_gain_db(freq, voltage["out"], voltage["gp"] - voltage["gn"], freq[0]),
            "unity_hz": crossing["unity_hz"],
            "phase_margin_deg": crossing["phase_margin_deg"]}


def follower_margin(path):
    """Phase margin of the loop gain H / (1 - H) taken from the closed follower."""
    freq, data = measure.read_wrdata(path, ["out", "in"], complex_data=True)
    return loop_margin(freq, measure.loop_from_closed(freq, data["out"], data["in"]),
                       "follower loop gain")["phase_margin_deg"]


def bench_loop():
    # inject at the broken loop
    # Write 15 digits, because 1 - i(vinject) cancels to a few parts in 1e9 at low frequency.
    print("note: loop broken at inn2, voltage then current injection", flush=True)
    analysis = (f"op\nset numdgt=15\n{LOOP_SWEEP}\nwrdata loop.txt v(out) v(fb) v(xdut.gp) v(xdut.gn)\n"
                f"alter @vinject[acmag]=0\nalter @iinject[acmag]=1\n"
                f"{LOOP_SWEEP}\nwrdata inject.txt i(vinject) v(out) v(fb)")
    _, folder = run_deck("mi_ota_loop.sp", "loop", analysis)
    figures = loop_figures(folder / "loop.txt", folder / "inject.txt")

    # close the follower loop
    print("note: unity-gain follower, loop gain from the closed-loop gain", flush=True)
    analysis = f"op\nset numdgt=15\n{LOOP_SWEEP}\nwrdata follower.txt v(out) v(in)"
    _, folder = run_deck("mi_ota_follower.sp", "follower", analysis)
    follower = follower_margin(folder / "follower.txt")

    for name, value in figures.items():
        figure(name, value)
    figure("follower_margin_deg", follower)
    figure("margin_difference_deg", abs(follower - figures["phase_margin_deg"]))


def bench_follower():
    analysis = "op\nac dec 40 10 100meg\nwrdata follower.txt v(out) v(in)"
    _, folder = run_deck("mi_ota_follower.sp", "follower", analysis)
    freq, data = measure.read_wrdata(folder / "follower.txt", ["out", "in"], complex_data=True)
    figure("bandwidth_hz", measure.bandwidth_3db(freq, data["out"] / data["in"], 1e3))


def bench_supply():
    analysis = f"op\nlet supply = -i(vdd)-{design()['ibias']}\nprint supply"
    values, _ = run_deck("mi_ota_follower.sp", "supply", analysis)
    current = kit.require(values, "supply")[0]
    figure("current_ua", current * 1e6)


def swing_transient(frequency=SWING_FREQUENCY):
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


def bench_swing(offset=0.0):
    setting = environment()
    devices = amplifying_devices(subckt(Path(setting["SIGNOFF_NETLIST"]).read_text(), "mi_ota"))
    analysis = swing_analysis(devices, swing_transient())
    _, folder = run_deck("mi_ota_follower.sp", "swing", analysis, offset=offset)
    margin, device, when = least_margin(folder / "swing.txt", devices)
    print(f"note: least margin in {device} at {when * 1e6:.1f} us", flush=True)
    figure("sat_margin_mv", margin * 1e3)


def bench_headroom():
    # follow the nets that share the supply
    # The figures feed the hand budget of the swing; no row uses them.
    setting = environment()
    vectors = ["v(xdut.n1)", "v(xdut.tail)", "v(xdut.gp)"]
    analysis = f"save {' '.join(vectors)}\n{swing_transient()}\nwrdata headroom.txt {' '.join(vectors)}"
    _, folder = run_deck("mi_ota_follower.sp", "headroom", analysis)
    _, data = measure.read_wrdata(folder / "headroom.txt", ["n1", "tail", "gp"], complex_data=False)
    supply = float(setting["SIGNOFF_VDD"])
    vcm = design()["vcm"]
    figure("gate_rise_mv", (data["gp"].max() - vcm) * 1e3)
    figure("n1_high_mv", data["n1"].max() * 1e3)
    figure("n1_low_mv", data["n1"].min() * 1e3)
    figure("tail_high_mv", data["tail"].max() * 1e3)
    figure("tail_low_mv", data["tail"].min() * 1e3)
    figure("pair_vds_least_mv", (data["n1"] - data["tail"]).min() * 1e3)
    figure("copy_vsd_least_mv", (supply - data["n1"].max()) * 1e3)


def bench_gate():
    setting = environment()
    folder = Path(setting["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    probed = probe_netlist(setting["SIGNOFF_NETLIST"], folder / "probe.spice")
    corners = {}
    for gate, branches in (("gp", ("inp1", "inp2")), ("gn", ("inn1", "inn2"))):
        vectors = " ".join(f"v({gate}) i(v{branch})" for branch in branches)
        analysis = f"op\nac dec 20 0.001 1meg\nwrdata gate.txt {vectors}"
        _, run_folder = run_deck("mi_ota_gate.sp", f"gate_{gate}", analysis, netlist=probed, gate=gate)
        names = [f"{branch}.{part}" for branch in branches for part in ("gate", "current")]
        freq, data = measure.read_wrdata(run_folder / "gate.txt", names, complex_data=True)
        for branch in branches:
            result = measure.branch_corner(freq, data[f"{branch}.current"], data[f"{branch}.gate"], 0.01, 1e3)
            print(f"note: {branch} to {gate}: {result['r_ohm'] / 1e9:.3g} GOhm, "
                  f"{result['c_farad'] * 1e15:.1f} fF, {result['corner_hz']:.3g} Hz", flush=True)
            corners[branch] = result["corner_hz"]
    name, value = measure.worst(corners, "max")
    print(f"note: highest corner at input {name}", flush=True)
    figure("pr_corner_hz", value)


def bench_swing_low():
    # centre the input under VCM
    # An input source whose level sits 100 mV under the filter's VCM takes that
    # much off the tail's room, so this case is kept as a bench of its own.
    print(f"note: input centred {LOW_INPUT_OFFSET * 1e3:+.0f} mV from VCM", flush=True)
    bench_swing(LOW_INPUT_OFFSET)


BENCHES = {"loop": bench_loop, "follower": bench_follower, "supply": bench_supply,
           "swing": bench_swing, "swing_low": bench_swing_low, "headroom": bench_headroom,
           "gate": bench_gate}


def dispatch(argv, benches, cell):
    """Run the bench that argv names from a cell's table of benches and give the exit status."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: {cell}.py {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[0]]()
    except (BenchError, SizingError, kit.SpiceError, kit.KitError, measure.MeasureError) as error:
        print(f"{cell} {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    return dispatch(argv, BENCHES, "mi_ota")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
