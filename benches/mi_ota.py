# Multiple-input OTA benches

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import bench  # noqa: E402
from benches.bench import BenchError, figure  # noqa: E402
from sizing import budget, kit, measure  # noqa: E402
from sizing.mi_ota import FOLLOWER, SIGNAL_FREQUENCY  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "mi_ota" / "mi_ota.json"
LOW_INPUT_OFFSET = -0.1
LOOP_SWEEP = "ac dec 40 0.01 100meg"


def design():
    return bench.read_design(DESIGN, ("vcm", "ibias", "stacks"))


def probe_netlist(source, target, cell="mi_ota"):
    """Copy of the netlist whose OTA cell also brings out its two gate nets as mi_ota_probe."""
    text = Path(source).read_text()
    joined = re.sub(r"\n\+", " ", text)
    pattern = re.compile(rf"^(\.subckt\s+){cell}(\s[^\n]*)$", re.M | re.I)
    if len(pattern.findall(joined)) != 1:
        raise BenchError(f"the netlist must hold exactly one {cell} subcircuit")
    body = bench.subckt(joined, cell)
    nets = set(" ".join(body).split())
    for net in ("gp", "gn"):
        if net not in nets:
            raise BenchError(f"the {cell} netlist has no net {net}")
    probed = pattern.sub(lambda match: f"{match.group(1)}mi_ota_probe{match.group(2)} gp gn", joined)
    probed = re.sub(rf"^(\.ends\s+){cell}\b", r"\1mi_ota_probe", probed, flags=re.M | re.I)
    Path(target).write_text(probed)
    return target


def run_deck(text, name, analysis, offset=0, **values):
    """Run one of the OTA's decks with the follower's signal source at offset."""
    setting = bench.environment()
    common = bench.common_values(setting, design())
    common.update(cell="mi_ota", r0=budget.R0, load_c=budget.LOAD_C,
                  source=f"dc {offset} ac 1 sin({offset} {budget.SIGNAL_PEAK} {SIGNAL_FREQUENCY})")
    common.update(values)
    return bench.run_deck(text, Path(setting["SIGNOFF_DIR"]) / name, name, analysis, common)


def loop_figures(voltage_path, current_path):
    """dc_gain_db, unity_hz and phase_margin_deg from the two injection runs."""
    freq, voltage, crossing = bench.injection_crossing(voltage_path, current_path, ("gp", "gn"))
    return {"dc_gain_db": measure.dc_gain_db(freq, voltage["out"], voltage["gp"] - voltage["gn"], freq[0]),
            "unity_hz": crossing["unity_hz"],
            "phase_margin_deg": crossing["phase_margin_deg"]}


def follower_margin(path):
    """Phase margin of the loop gain H / (1 - H) taken from the closed follower."""
    freq, data = measure.read_wrdata(path, ["out", "in"], complex_data=True)
    return bench.loop_margin(freq, measure.loop_from_closed(freq, data["out"], data["in"]),
                             "follower loop gain")["phase_margin_deg"]


def bench_loop():
    # inject at the broken loop
    # Write 15 digits, because 1 - i(vinject) cancels to a few parts in 1e9 at low frequency.
    print("note: loop broken at inn2, voltage then current injection", flush=True)
    analysis = (f"set numdgt=15\n{LOOP_SWEEP}\nwrdata loop.txt v(out) v(fb) v(xdut.gp) v(xdut.gn)\n"
                f"alter @vinject[acmag]=0\nalter @iinject[acmag]=1\n"
                f"{LOOP_SWEEP}\nwrdata inject.txt i(vinject) v(out) v(fb)")
    _, folder = run_deck(bench.template("mi_ota_loop.sp"), "loop", analysis)
    figures = loop_figures(folder / "loop.txt", folder / "inject.txt")

    # close the follower loop
    print("note: unity-gain follower, loop gain from the closed-loop gain", flush=True)
    analysis = f"set numdgt=15\n{LOOP_SWEEP}\nwrdata follower.txt v(out) v(in)"
    _, folder = run_deck(FOLLOWER, "follower", analysis)
    follower = follower_margin(folder / "follower.txt")

    for name, value in figures.items():
        figure(name, value)
    figure("follower_margin_deg", follower)
    figure("margin_difference_deg", abs(follower - figures["phase_margin_deg"]))


def bench_follower():
    analysis = "ac dec 40 10 100meg\nwrdata follower.txt v(out) v(in)"
    _, folder = run_deck(FOLLOWER, "follower", analysis)
    freq, data = measure.read_wrdata(folder / "follower.txt", ["out", "in"], complex_data=True)
    figure("bandwidth_hz", measure.bandwidth_3db(freq, data["out"] / data["in"], 1e3))


def bench_supply():
    # take off the bias input that this deck drives
    bias = bench.bias_input(bench.environment(), design())
    values, _ = run_deck(FOLLOWER, "supply", "let supply = -i(vdd)\nprint supply", ibias=bias)
    figure("current_ua", (kit.require(values, "supply")[0] - bias) * 1e6)


def bench_swing(offset=0.0):
    setting = bench.environment()
    devices = bench.amplifying_devices(bench.subckt(Path(setting["SIGNOFF_NETLIST"]).read_text(), "mi_ota"))
    analysis = bench.swing_analysis(devices, bench.swing_transient(SIGNAL_FREQUENCY))
    _, folder = run_deck(FOLLOWER, "swing", analysis, offset=offset)
    margin, device, when = bench.least_margin(folder / "swing.txt", devices)
    print(f"note: least margin in {device} at {when * 1e6:.1f} us", flush=True)
    figure("sat_margin_mv", margin * 1e3)


def bench_headroom():
    # follow the nets that share the supply
    # The figures feed the hand budget of the swing; no row uses them.
    setting = bench.environment()
    vectors = ["v(xdut.n1)", "v(xdut.tail)", "v(xdut.gp)"]
    transient = bench.swing_transient(SIGNAL_FREQUENCY)
    analysis = f"save {' '.join(vectors)}\n{transient}\nwrdata headroom.txt {' '.join(vectors)}"
    _, folder = run_deck(FOLLOWER, "headroom", analysis)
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


def bench_gate(cell="mi_ota"):
    # The OTAs of the VD-DIBA share the ports and gate nets of mi_ota, and
    # their VCM and bias come from the mi_ota sizing as well.
    setting = bench.environment()
    folder = Path(setting["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    print(f"note: gates of {cell}", flush=True)
    probed = probe_netlist(setting["SIGNOFF_NETLIST"], folder / "probe.spice", cell)
    corners = {}
    for gate, branches in (("gp", ("inp1", "inp2")), ("gn", ("inn1", "inn2"))):
        vectors = " ".join(f"v({gate}) i(v{branch})" for branch in branches)
        analysis = f"ac dec 20 0.001 1meg\nwrdata gate.txt {vectors}"
        _, run_folder = run_deck(bench.template("mi_ota_gate.sp"), f"gate_{gate}", analysis, netlist=probed,
                                 gate=gate)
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


def main(argv):
    return bench.dispatch(argv, BENCHES, "mi_ota", cell_benches=("gate",))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
