# Bias reference benches

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import bench  # noqa: E402
from benches.bench import BenchError, figure  # noqa: E402
from sizing import bias, kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "bias" / "bias.json"
NFET = bias.NFET
# Integrate the transients with gear, because the trapezoidal rule leaves a
# slow false current of up to a third of the output in the sense sources
# after a fast edge, which decays over milliseconds.
TRAN_OPTIONS = ".option itl1=3000 method=gear"
RAMP_FAST = 10e-6
RAMP_SLOW = 1e-3
SETTLE = 100e-6
DIP_LEVEL = 0.3
DIP_START = 20e-6
DIP_EDGE = 1e-6
DIP_HOLD = 20e-6


def environment():
    # take vdd as a number, because the transients ramp and dip it
    setting = bench.environment(["SIGNOFF_CORNER"])
    try:
        setting["vdd"] = float(setting["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {setting['SIGNOFF_VDD']!r}, not a number")
    return setting


def design(path=DESIGN):
    return bench.read_design(path, ("codes", "load", "current"))


def corner_code(data, corner):
    """The nominal trim code of a corner, as the sizing worked it out from the kit."""
    codes = data["codes"]
    if corner not in codes:
        raise BenchError(f"the sizing gives no trim code for corner {corner} (it has {', '.join(codes)})")
    code = codes[corner]
    if not (isinstance(code, int) and not isinstance(code, bool) and 0 <= code < len(bias.TAPS)):
        raise BenchError(f"the trim code of {corner} is {code!r}, not one of 0 to {len(bias.TAPS) - 1}")
    return code


def subckt(text):
    return bench.subckt(text, "bias")


def startup_devices(lines, net=bias.KICK):
    """MOS devices with the kick net on a terminal: the start-up pull-down and its clear device."""
    found = []
    for fields, model in bench.device_fields(lines):
        if model != NFET or len(fields) < 6:
            continue
        if net in (field.lower() for field in fields[1:4]):
            found.append(fields[0].lower())
    if not found:
        raise BenchError(f"the netlist has no nfet with a terminal on {net}; is the net labelled in the layout?")
    return found


def check_nets(lines, nets=(bias.PULL, bias.GATE, bias.KICK)):
    """Refuse a netlist that lacks the inner nets that the benches reach."""
    present = set()
    for line in lines[1:]:
        fields = line.split()
        if fields and not fields[0].startswith("."):
            present.update(field.lower() for field in fields[1:])
    missing = [net for net in nets if net not in present]
    if missing:
        raise BenchError(f"the bias netlist has no net {', '.join(missing)}")


def branch_probe(names):
    """Save lines and the sum of the drain currents of the start-up devices."""
    vectors = [f"@m.xdut.{name}.m{NFET}[id]" for name in names]
    return "save all " + " ".join(vectors), " + ".join(f"abs({vector})" for vector in vectors)


def prepare():
    setting = environment()
    data = design()
    code = corner_code(data, setting["SIGNOFF_CORNER"])
    lines = subckt(Path(setting["SIGNOFF_NETLIST"]).read_text())
    check_nets(lines)
    print(f"note: {setting['SIGNOFF_CORNER']} at code {code}, rsrc on {bias.TAPS[code]}", flush=True)
    return setting, data, code, startup_devices(lines)


def running(setting, data, code, names, folder):
    """Operating point of the running reference with the start-up branch current."""
    saves, total = branch_probe(names)
    probes = f"let startup_current = {total}\nprint startup_current"
    point = bias.running_point(f".include {setting['SIGNOFF_HEADER']}", setting["SIGNOFF_NETLIST"], code,
                               setting["vdd"], data["load"], folder, saves, probes)
    point["startup"] = kit.require(point["values"], "startup_current")[0]
    bench.check_supplies(point["values"], bench.node_names(point["seed"]), setting["vdd"])
    return point


def output_shares(ends, point):
    """Least and greatest output current at the end as a percentage of the operating point's."""
    shares = {}
    for net in bias.OUTPUTS:
        if net not in ends or net not in point:
            raise BenchError(f"no current of {net} at the end or at the operating point")
        if not point[net] > 0:
            raise BenchError(f"{net} carries {point[net]:.3g} A at the operating point")
        shares[net] = 100 * ends[net] / point[net]
    least = min(shares, key=shares.get)
    greatest = max(shares, key=shares.get)
    return least, shares[least], greatest, shares[greatest]


def transient_deck(setting, data, code, names, source, analysis, nodeset=""):
    saves, total = branch_probe(names)
    ends = "\n".join(f"meas tran {net}_end find i(vsense_{net}) at={analysis['end']:.6g}" for net in bias.OUTPUTS)
    return f"""* bias transient
.include {setting['SIGNOFF_HEADER']}
.include {setting['SIGNOFF_NETLIST']}
{TRAN_OPTIONS}
vdd vdd 0 {source}
{bias.instance(code)}
{bias.loads(data['load'])}
{nodeset}
.control
set num_threads=1
op
print all
{saves}
tran {analysis['step']:.6g} {analysis['end']:.6g}
{ends}
let startup_current = {total}
meas tran startup_end find startup_current at={analysis['end']:.6g}
{analysis.get('more', '')}
.endc
.end
"""


def report_end(values, point):
    ends = {net: values.get(f"{net}_end") for net in bias.OUTPUTS}
    missing = [net for net, value in ends.items() if value is None]
    if missing:
        raise BenchError(f"the transient printed no end current for {', '.join(missing)}")
    least, low, greatest, high = output_shares(ends, point)
    print(f"note: least output {least}, greatest {greatest}", flush=True)
    figure("least_pct", low)
    figure("greatest_pct", high)
    figure("startup_pa", kit.require(values, "startup_end")[0] * 1e12)


def check_before(starts, point, tolerance=0.02):
    """Refuse a dip transient whose outputs do not start at the operating point."""
    missing = [net for net in bias.OUTPUTS if starts.get(net) is None]
    if missing:
        raise BenchError(f"the transient printed no current of {', '.join(missing)} before the dip")
    least, low, greatest, high = output_shares(starts, point)
    for net, share in ((least, low), (greatest, high)):
        if abs(share - 100) > 100 * tolerance:
            raise BenchError(f"before the dip {net} carries {share:.1f}% of its operating point, so the "
                             f"transient did not start from the running reference")


def bench_supply():
    setting, data, code, names = prepare()
    folder = Path(setting["SIGNOFF_DIR"]) / "supply"
    point = running(setting, data, code, names, folder)
    currents = point["outputs"]
    least = min(currents, key=currents.get)
    greatest = max(currents, key=currents.get)
    print(f"note: least output {least}, greatest {greatest}", flush=True)
    figure("supply_ua", point["supply"] * 1e6)
    figure("least_na", currents[least] * 1e9)
    figure("greatest_na", currents[greatest] * 1e9)
    figure("startup_pa", point["startup"] * 1e12)


def bench_startup(ramp):
    setting, data, code, names = prepare()
    folder = Path(setting["SIGNOFF_DIR"]) / "startup"
    point = running(setting, data, code, names, folder / "point")
    end = ramp + SETTLE
    print(f"note: vdd rises from 0 to {setting['vdd']:g} V in {ramp * 1e6:g} us, read at {end * 1e6:g} us",
          flush=True)
    source = f"pwl(0 0 {ramp:.6g} {setting['vdd']})"
    analysis = {"step": ramp / 500, "end": end}
    deck = transient_deck(setting, data, code, names, source, analysis)
    values = kit.run(deck, folder, "ramp")

    # check the cold start
    # The ramp starts from vdd at 0 V, so every node must sit within the tolerance of 0 V.
    bench.check_supplies(values, bench.node_names(point["seed"]), 0.0)
    report_end(values, point["outputs"])


def bench_startup_fast():
    bench_startup(RAMP_FAST)


def bench_startup_slow():
    bench_startup(RAMP_SLOW)


def bench_dip():
    setting, data, code, names = prepare()
    folder = Path(setting["SIGNOFF_DIR"]) / "dip"
    point = running(setting, data, code, names, folder / "point")
    nodeset = bias.nodesets(point["nodes"])
    vdd = setting["vdd"]
    fall = DIP_START + DIP_EDGE
    rise = fall + DIP_HOLD
    back = rise + DIP_EDGE
    end = back + SETTLE
    print(f"note: vdd falls to {DIP_LEVEL:g} V for {DIP_HOLD * 1e6:g} us, read {SETTLE * 1e6:g} us after",
          flush=True)
    source = (f"pwl(0 {vdd} {DIP_START:.6g} {vdd} {fall:.6g} {DIP_LEVEL} {rise:.6g} {DIP_LEVEL} "
              f"{back:.6g} {vdd})")
    before = "\n".join(f"meas tran {net}_before find i(vsense_{net}) at={DIP_START:.6g}" for net in bias.OUTPUTS)
    during = f"meas tran out1_dip find i(vsense_out1) at={rise:.6g}"
    analysis = {"step": DIP_EDGE / 20, "end": end, "more": before + "\n" + during}
    result = kit.run(transient_deck(setting, data, code, names, source, analysis, nodeset), folder, "dip")
    bench.check_supplies(result, bench.node_names(point["seed"]), vdd)

    # check the reference ran before the dip
    check_before({net: result.get(f"{net}_before") for net in bias.OUTPUTS}, point["outputs"])
    low = kit.require(result, "out1_dip")[0] / point["outputs"]["out1"]
    print(f"note: out1 carries {100 * low:.3g}% of its running current at the end of the dip", flush=True)
    report_end(result, point["outputs"])


BENCHES = {"supply": bench_supply, "startup_fast": bench_startup_fast, "startup_slow": bench_startup_slow,
           "dip": bench_dip}


def main(argv):
    return bench.dispatch(argv, BENCHES, "bias")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
