# Second calculation of the mi_ota figures

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.tests.bench_output import figures, run_script  # noqa: E402
from sizing import devices, kit  # noqa: E402

DESIGN = ROOT / "build" / "mi_ota" / "mi_ota.json"
NETLIST = ROOT / "build" / "mi_ota" / "mi_ota.spice"
VDD = 1.2
LOAD_OHM = 750e3
SWING = 0.1
MODEL = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
SEED_OPTIONS = ".option gmin=1e-9 itl1=3000"
PASS_OPTIONS = ".option itl1=3000"
DRIVEN_NETS = ("vdd", "cm", "in")
# Ratios of bench to second calculation, measured by this file at tt on the build of
# commit 961c5f9 (python -m pytest benches/tests/test_second_calculation.py)
UNITY_RATIO = 0.8365
BANDWIDTH_RATIO = 1.170
CURRENT_RATIO = 1.031
# Each ratio comes from one netlist at tt, so only a re-sizing that moves the
# non-dominant poles moves it. 5 % either way still fails a figure 15 % off.
POLE_TOLERANCE = 0.05
# The mirror outputs read 3.1 % high from channel-length modulation. The 48 nA of
# the bias input left in the figure reads 1.097, 6.5 % over, so 3 % either way.
CURRENT_TOLERANCE = 0.03

DECK = """* mi_ota follower operating point
.include {header}
.include {netlist}
{options}
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ibias vdd bias {ibias}
vin in cm dc {offset} ac 1
xdut in cm cm out out bias vdd 0 mi_ota
rload out cm {load}
cload out 0 1p
{nodeset}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


# comparison helpers
def check_ratio(name, bench, calculated, expected, tolerance):
    ratio = bench / calculated
    print(f"{name}: bench {bench:.6g}, second calculation {calculated:.6g}, ratio {ratio:.4f} "
          f"against {expected:g}", flush=True)
    assert abs(ratio / expected - 1) <= tolerance, \
        f"{name}: bench {bench:.6g} over second calculation {calculated:.6g} is {ratio:.4f}, " \
        f"more than {tolerance * 100:g}% from {expected:g}"


def check_difference(name, bench, calculated, tolerance):
    difference = bench - calculated
    print(f"{name}: bench {bench:.6g}, second calculation {calculated:.6g}, difference {difference:.4g}",
          flush=True)
    assert abs(difference) <= tolerance, \
        f"{name}: bench {bench:.6g} less second calculation {calculated:.6g} is {difference:.4g}, " \
        f"over {tolerance:g}"


def check_separate(name, bench, calculated):
    assert f"{bench:.6g}" != f"{calculated:.6g}", f"{name}: the second calculation repeats the bench figure"


# bench and operating point runs
def run_bench(name, header, folder, extra=None, run_name=None):
    run_name = run_name or name
    print(f"running the {name} bench as {run_name}", flush=True)
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(NETLIST),
                "SIGNOFF_DIR": str(folder / run_name), "SIGNOFF_VDD": str(VDD), **(extra or {})}
    return run_script("benches/mi_ota.py", name, settings, 1800)


def device_prints(design):
    lines = []
    for name, device in design["devices"].items():
        for part in ("gm", "gds", "vds", "vdsat", "cgg"):
            lines.append(f"let {name}_{part} = @m.xdut.x{name}.m{MODEL[device['kind']]}[{part}]")
            lines.append(f"print {name}_{part}")
    return "\n".join(lines)


def operating_point(header, design, folder, offset):
    """Device values of the follower with its input held offset from vcm, solved twice."""
    print(f"solving the follower operating point at vcm {offset * 1e3:+.0f} mV", flush=True)
    values = {"header": header, "netlist": NETLIST, "vdd": VDD, "vcm": design["vcm"],
              "ibias": design["ibias"], "offset": offset, "load": LOAD_OHM}
    name = f"op_{round(offset * 1e3):+d}mv"

    # seed at a large gmin
    seed = kit.run(DECK.format(options=SEED_OPTIONS, nodeset="", prints="print all", **values),
                   folder, name + "_seed")
    nodes = [f"v({net})={value:.9g}" for net, value in seed.items() if "#" not in net and net not in DRIVEN_NETS]
    if not nodes:
        pytest.fail("the seed operating point printed no node voltage")
    nodeset = "\n".join(".nodeset " + " ".join(nodes[start:start + 16]) for start in range(0, len(nodes), 16))

    # solve at the default gmin
    # Measure |v(ng)/v(n1)| at 0.01 Hz too, to see whether cac couples n1 onto m6 there.
    prints = (device_prints(design) + "\nac lin 1 0.01 0.01\n"
              "let coupling = mag(v(xdut.ng)/v(xdut.n1))\nprint coupling")
    return kit.run(DECK.format(options=PASS_OPTIONS, nodeset=nodeset, prints=prints, **values), folder, name)


@pytest.fixture(scope="module")
def design():
    for path in (DESIGN, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make sizing first")
    return json.loads(DESIGN.read_text())


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("second_calculation")


@pytest.fixture(scope="module")
def header(folder):
    path = folder / "tt.spice"
    path.write_text(kit.header("tt"))
    return path


@pytest.fixture(scope="module")
def bench(header, folder, design):
    outputs = {}

    def run(name, *names):
        if name not in outputs:
            outputs[name] = run_bench(name, header, folder)
        return figures(outputs[name], names)
    return run


@pytest.fixture(scope="module")
def point(header, folder, design):
    solved = {}

    def solve(offset=0.0):
        if offset not in solved:
            solved[offset] = operating_point(header, design, folder, offset)
        return solved[offset]
    return solve


@pytest.fixture(scope="module")
def one_pole_hz(design, point):
    """Unity frequency beta gm1 / (2 pi Cc) of the loop broken at inn2."""
    def capacitance(name):
        capacitor = design["capacitors"][name]
        return capacitor["m"] * devices.mim_capacitance(capacitor["side"], capacitor["side"])

    values = point()
    feedback, grounded = capacitance("cn2"), capacitance("cn1")
    beta = feedback / (feedback + grounded + values["m2_cgg"])
    print(f"beta {beta:.4f}, Cc {capacitance('cc') * 1e15:.1f} fF", flush=True)
    return beta * values["m1_gm"] / (2 * math.pi * capacitance("cc"))


# figures against their second calculation
def test_dc_gain_matches_gm_over_gds(bench, point):
    gain_db = bench("loop", "dc_gain_db")["dc_gain_db"]
    values = point()
    print(f"|v(ng)/v(n1)| at 0.01 Hz {values['coupling']:.3g}", flush=True)

    # Leave m6 out of the output stage gm. At 0.01 Hz rab holds ng to the bias diode, and
    # the op deck measures |v(ng)/v(n1)| = 1.7e-3 there, so m6 adds about 0.3 % of gm5.
    assert values["coupling"] * values["m6_gm"] < 0.01 * values["m5_gm"], "cac couples n1 onto m6 at 0.01 Hz"
    first = values["m1_gm"] / (values["m1_gds"] + values["m3_gds"])
    second = values["m5_gm"] / (values["m5_gds"] + values["m6_gds"] + 1 / LOAD_OHM)
    calculated = 20 * math.log10(first * second)

    # 48.23 dB against 48.29 dB from gm/gds, so 0.5 dB where a factor of 2 is 6 dB
    check_separate("dc_gain_db", gain_db, calculated)
    check_difference("dc_gain_db", gain_db, calculated, 0.5)


def test_unity_matches_one_pole(bench, one_pole_hz):
    unity = bench("loop", "unity_hz")["unity_hz"]
    check_ratio("unity_hz", unity, one_pole_hz, UNITY_RATIO, POLE_TOLERANCE)


def test_bandwidth_matches_one_pole(bench, one_pole_hz):
    bandwidth = bench("follower", "bandwidth_hz")["bandwidth_hz"]
    check_ratio("bandwidth_hz", bandwidth, one_pole_hz, BANDWIDTH_RATIO, POLE_TOLERANCE)


@pytest.mark.parametrize("bench_name, name, expected, factor", [
    ("follower", "bandwidth_hz", BANDWIDTH_RATIO, 1.15), ("follower", "bandwidth_hz", BANDWIDTH_RATIO, 0.85),
    ("loop", "unity_hz", UNITY_RATIO, 1.15), ("loop", "unity_hz", UNITY_RATIO, 0.85),
], ids=["bandwidth_high", "bandwidth_low", "unity_high", "unity_low"])
def test_pole_figure_fifteen_percent_off_fails(bench, one_pole_hz, bench_name, name, expected, factor):
    value = bench(bench_name, name)[name]
    with pytest.raises(AssertionError, match=name):
        check_ratio(name, factor * value, one_pole_hz, expected, POLE_TOLERANCE)


def mirror_current(design, bias=None):
    """Tail and output current in uA that the mirror ratios give for a bias input."""
    currents = design["currents"]
    bias_units = currents["bias"] / currents["unit"]
    bias = design["ibias"] if bias is None else bias
    return bias * (currents["tail_units"] + currents["output_units"]) / bias_units * 1e6


def test_current_matches_mirror_ratios(bench, design):
    current = bench("supply", "current_ua")["current_ua"]
    check_ratio("current_ua", current, mirror_current(design), CURRENT_RATIO, CURRENT_TOLERANCE)


def test_current_with_the_bias_input_left_in_fails(bench, design):
    current = bench("supply", "current_ua")["current_ua"] + design["ibias"] * 1e6
    with pytest.raises(AssertionError, match="current_ua"):
        check_ratio("current_ua", current, mirror_current(design), CURRENT_RATIO, CURRENT_TOLERANCE)


def test_current_at_a_row_bias_matches_mirror_ratios(header, folder, design):
    # drive the bias input from SIGNOFF_IBIAS at the high end of the reference's range
    output = run_bench("supply", header, folder, {"SIGNOFF_IBIAS": "67.2n"}, "supply_67n")
    current = figures(output, ["current_ua"])["current_ua"]

    # A bench that kept the sizing's 48 nA would read 0.74 of the calculation.
    check_ratio("current_ua at 67.2 nA", current, mirror_current(design, 67.2e-9), CURRENT_RATIO,
                CURRENT_TOLERANCE)


def test_sat_margin_matches_quasi_static_ops(bench, point, design):
    margin = bench("swing", "sat_margin_mv")["sat_margin_mv"]
    names = [name for name, device in design["devices"].items()
             if device["g"] not in (device["d"], device["s"]) and device["b"] in ("vdd", "vss")]
    print(f"margin devices {', '.join(names)}", flush=True)

    # Take |vds| as the bench does. The kit's PMOS already reports vds and vdsat as positive
    # magnitudes in this ngspice, so the magnitude only guards a sign change.
    margins = {}
    for offset in (SWING, -SWING):
        values = point(offset)
        for name in names:
            margins[name, offset] = abs(values[f"{name}_vds"]) - values[f"{name}_vdsat"]
    (device, offset), least = min(margins.items(), key=lambda item: item[1])
    print(f"least quasi-static margin in {device} at vcm {offset * 1e3:+.0f} mV", flush=True)
    calculated = least * 1e3

    # 168.5 mV against 167.0 mV, so 10 mV where a factor of 2 is 84 mV
    check_separate("sat_margin_mv", margin, calculated)
    check_difference("sat_margin_mv", margin, calculated, 10)


# helpers past their tolerance
@pytest.mark.parametrize("value", [1.2 * 1.0501, 1.2 * 0.9499], ids=["high", "low"])
def test_ratio_past_tolerance_fails(value):
    with pytest.raises(AssertionError, match="more than 5% from 1.2"):
        check_ratio("figure", value, 1.0, 1.2, 0.05)


@pytest.mark.parametrize("value", [1.2 * 1.0499, 1.2 * 0.9501], ids=["high", "low"])
def test_ratio_within_tolerance_passes(value):
    check_ratio("figure", value, 1.0, 1.2, 0.05)


@pytest.mark.parametrize("value", [100 + 20.01, 100 - 20.01])
def test_difference_past_tolerance_fails(value):
    with pytest.raises(AssertionError, match="over 20"):
        check_difference("figure", value, 100.0, 20)


def test_repeated_figure_fails():
    with pytest.raises(AssertionError, match="repeats"):
        check_separate("figure", 168.48, 168.4801)


def test_missing_figure_fails():
    with pytest.raises(pytest.fail.Exception, match="printed no bandwidth_hz"):
        figures("note: follower\ncurrent_ua = 0.742\n", ["bandwidth_hz"])
