# Bias reference bench tests

import json
import math
import re
import subprocess
import sys
from collections import deque
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import bias as bench  # noqa: E402
from benches.tests.bench_output import figures, run_script  # noqa: E402
from sizing import bias, devices, kit  # noqa: E402

DESIGN = ROOT / "build" / "bias" / "bias.json"
SCHEMATIC = ROOT / "build" / "bias" / "bias.spice"
LAYOUT = ROOT / "build" / "bias" / "bias.gds"
RESISTOR = devices.RESISTOR
# The bench reads 1.1847 times UT ln K / R at tt on the extracted layout of commit 961c5f9
# (python -m pytest benches/tests/test_bias_bench.py), from the slope factor of m2 and the
# mirror error. Neighbouring taps sit 13.5 % apart, so 5 % either way fails a string read
# to the wrong tap as well as a factor of 2.
LAW_RATIO = 1.1847
LAW_TOLERANCE = 0.05

NETLIST = """* extracted
.subckt bias vdd vss rsrc rtap0 rtap1 rtap2 rtap3 rtap4 rtap5 rtap6 rtap7 out1 out2 out3 out4 out5 out6 out7 out8
+ out9
X0 pd kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
X1 vss ng kick vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
X2 pd ng rsrc vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2
X3 kick vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X4 out1 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6
X5 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2
.ends bias
"""


# netlist helpers
def test_startup_devices_are_found_on_gate_and_drain():
    lines = bench.subckt(NETLIST)
    assert bench.startup_devices(lines) == ["x0", "x1"]


def test_netlist_without_kick_devices_fails():
    lines = bench.subckt(NETLIST.replace("kick", "k1"))
    with pytest.raises(bench.BenchError, match="no nfet with a terminal on kick"):
        bench.startup_devices(lines)


@pytest.mark.parametrize("net", ["pd", "ng", "kick"])
def test_netlist_without_an_inner_net_fails(net):
    lines = bench.subckt(re.sub(rf"\b{net}\b", "a_1_2#", NETLIST))
    with pytest.raises(bench.BenchError, match=f"no net {net}"):
        bench.check_nets(lines)


@pytest.mark.parametrize("text", ["* empty\n.end\n", NETLIST + NETLIST], ids=["none", "two"])
def test_netlist_without_exactly_one_bias_fails(text):
    with pytest.raises(bench.BenchError, match="not one"):
        bench.subckt(text)


# trim code of the corner
@pytest.mark.parametrize("code", [0, 7])
def test_code_at_either_end_is_taken(code):
    assert bench.corner_code({"codes": {"tt": code}}, "tt") == code


@pytest.mark.parametrize("code", [-1, 8, 4.0, True, "4", None], ids=["under", "over", "float", "bool", "text", "none"])
def test_code_out_of_range_or_garbled_fails(code):
    with pytest.raises(bench.BenchError, match="not one of 0 to 7"):
        bench.corner_code({"codes": {"tt": code}}, "tt")


def test_corner_without_a_code_fails():
    with pytest.raises(bench.BenchError, match="no trim code for corner fs_cold"):
        bench.corner_code({"codes": {"tt": 4}}, "fs_cold")


# output shares
def currents(low=48e-9, high=48e-9):
    values = {net: 48e-9 for net in bias.OUTPUTS}
    values["out2"] = low
    values["out7"] = high
    return values


@pytest.mark.parametrize("low, high", [(47e-9, 49e-9), (49e-9, 47e-9)], ids=["low_first", "high_first"])
def test_shares_name_the_least_and_greatest_in_either_order(low, high):
    least, low_share, greatest, high_share = bench.output_shares(currents(low, high), currents())
    assert (least, greatest) == (("out2", "out7") if low < high else ("out7", "out2"))
    assert low_share == pytest.approx(100 * 47 / 48)
    assert high_share == pytest.approx(100 * 49 / 48)


def test_share_of_a_dead_operating_point_fails():
    with pytest.raises(bench.BenchError, match="out2 carries 0 A"):
        bench.output_shares(currents(), currents(low=0.0))


def test_share_of_a_missing_output_fails():
    ends = currents()
    del ends["out9"]
    with pytest.raises(bench.BenchError, match="no current of out9"):
        bench.output_shares(ends, currents())


def test_missing_end_current_fails():
    values = {f"{net}_end": 48e-9 for net in bias.OUTPUTS if net != "out4"}
    with pytest.raises(bench.BenchError, match="no end current for out4"):
        bench.report_end(values, currents())


@pytest.mark.parametrize("share, fails", [(0.98 - 1e-6, True), (0.98 + 1e-12, False), (1.02 - 1e-12, False),
                                          (1.02 + 1e-6, True)],
                         ids=["under_just_past", "under_at", "over_at", "over_just_past"])
def test_start_of_the_dip_just_past_two_percent_fails(share, fails):
    starts = currents(low=48e-9 * share)
    if fails:
        with pytest.raises(bench.BenchError, match="did not start from the running reference"):
            bench.check_before(starts, currents())
    else:
        bench.check_before(starts, currents())


def test_dip_without_a_start_current_fails():
    starts = currents()
    starts["out3"] = None
    with pytest.raises(bench.BenchError, match="no current of out3 before the dip"):
        bench.check_before(starts, currents())


# operating point of the running reference
@pytest.mark.parametrize("value, fails", [(-0.009, False), (-0.0101, True), (1.209, False), (1.2101, True)],
                         ids=["vss_inside", "vss_past", "vdd_inside", "vdd_past"])
def test_running_point_with_a_node_past_a_rail_fails(monkeypatch, value, fails):
    seed = {"vdd": 1.2, "pd": 0.7, "ng": 0.4, "vdd#branch": -1e-6}
    values = {"vdd": 1.2, "pd": 0.7, "ng": value, "vdd#branch": -1e-6, "supply_current": 1e-6,
              "startup_current": 1e-12}
    monkeypatch.setattr(bias, "running_point", lambda *args: {"values": values, "seed": seed})
    setting = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "vdd": 1.2}
    if fails:
        with pytest.raises(bench.BenchError, match="node ng sits at"):
            bench.running(setting, {"load": {}}, 4, ["x0"], None)
    else:
        assert bench.running(setting, {"load": {}}, 4, ["x0"], None)["startup"] == 1e-12


def test_unfinite_figure_fails():
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.figure("least_pct", math.nan)


# environment and sizing files
def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_CORNER"):
        bench.environment()


def test_garbled_supply_fails(monkeypatch, tmp_path):
    path = tmp_path / "file.spice"
    path.write_text("* file\n")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.environment()


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("{codes", "cannot be read"),
                                           ('{"codes": {}, "load": {}}', "has no current")],
                         ids=["missing", "garbled", "no_key"])
def test_unreadable_sizing_fails(tmp_path, text, message):
    path = tmp_path / "bias.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.design(path)


@pytest.mark.parametrize("argv", [["noise"], [], ["supply", "dip"]], ids=["unknown", "none", "two"])
def test_unknown_bench_is_refused(monkeypatch, capsys, argv):
    ran = []
    for name in list(bench.BENCHES):
        monkeypatch.setitem(bench.BENCHES, name, lambda name=name: ran.append(name))
    assert bench.main(argv) == 2
    assert capsys.readouterr().err == "usage: bias.py {supply|startup_fast|startup_slow|dip}\n"
    assert ran == []


# runs of the bench
def run_bench(name, header, netlist, folder, corner):
    print(f"running the {name} bench at {corner} on {netlist.name}", flush=True)
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": corner}
    return figures(run_script("benches/bias.py", name, settings, 900))


def test_unparsed_bench_line_fails():
    with pytest.raises(pytest.fail.Exception, match="unparsed bench line"):
        figures("least_pct = 99.9\nSIGNOFF garbage\n")


@pytest.fixture(scope="module")
def design():
    for path in (DESIGN, SCHEMATIC):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make sizing first")
    return json.loads(DESIGN.read_text())


def header(folder, corner):
    path = folder / f"{corner}.spice"
    path.write_text(kit.header(corner))
    return path


def test_start_up_is_what_starts_the_cold_core(design, tmp_path):
    # Without the kick capacitor the core must stay off at ss_cold, so the
    # start-up rows would fail, while the whole schematic starts.
    crippled = tmp_path / "no_kick.spice"
    lines = [line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("Xckick")]
    if len(lines) != len(SCHEMATIC.read_text().splitlines()) - 1:
        pytest.fail("the schematic has no single Xckick line to remove")
    crippled.write_text("\n".join(lines) + "\n")
    cold = header(tmp_path, "ss_cold")
    whole = run_bench("startup_slow", cold, SCHEMATIC, tmp_path / "whole", "ss_cold")
    broken = run_bench("startup_slow", cold, crippled, tmp_path / "broken", "ss_cold")
    print(f"least output {whole['least_pct']:.2f}% with the capacitor, {broken['least_pct']:.4f}% without",
          flush=True)
    assert whole["least_pct"] >= 98
    assert broken["least_pct"] < 1


# second calculation of the current from the extracted string
EXTRACT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load bias
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o extracted.spice
}} problem]}} {{ puts "Error: $problem"; exit 1 }}
quit -noprompt
"""


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not LAYOUT.is_file():
        pytest.fail(f"{LAYOUT} is missing; run make layout first")
    folder = tmp_path_factory.mktemp("extract")
    (folder / "extract.tcl").write_text(EXTRACT.format(gds=LAYOUT))
    rcfile = kit.pdk_root() / kit.KIT / "libs.tech" / "magic" / f"{kit.KIT}.magicrc"
    if not rcfile.is_file():
        pytest.fail(f"{rcfile} is missing, so the layout cannot be extracted")
    print("extracting build/bias/bias.gds with Magic", flush=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    netlist = folder / "extracted.spice"
    if result.returncode != 0 or not netlist.is_file():
        pytest.fail(f"Magic did not extract the layout: {(result.stdout + result.stderr)[-400:]}")

    # Put the ports in the cell's order, because Magic writes them sorted by name.
    text = re.sub(r"\n\+", " ", netlist.read_text())
    match = re.search(r"^\.subckt bias (.*)$", text, re.M)
    if not match or sorted(match.group(1).split()) != sorted(bias.PORTS):
        pytest.fail(f"the extracted subcircuit bias does not have the ports {' '.join(bias.PORTS)}")
    ordered = folder / "bias.spice"
    ordered.write_text(text.replace(match.group(0), f".subckt bias {' '.join(bias.PORTS)}"))
    return ordered


def string_path(text, top):
    """Lengths of the res_xhigh_po segments on the path from vss to the tap."""
    edges = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if RESISTOR not in fields:
            continue
        lengths = [field for field in fields if field.startswith("l=")]
        if len(lengths) != 1:
            pytest.fail(f"resistor line {line!r} has no single length")
        length = float(lengths[0][2:])
        a, b = fields[1].lower(), fields[2].lower()
        edges.setdefault(a, []).append((b, length))
        edges.setdefault(b, []).append((a, length))
    seen = {"vss": []}
    queue = deque(["vss"])
    while queue:
        node = queue.popleft()
        for other, length in edges.get(node, []):
            if other not in seen:
                seen[other] = seen[node] + [length]
                queue.append(other)
    if top not in seen:
        pytest.fail(f"the extracted string has no path of res_xhigh_po from vss to {top}")
    return seen[top]


def test_string_path_needs_a_path():
    with pytest.raises(pytest.fail.Exception, match="no path"):
        string_path(f"X1 vss a vss {RESISTOR} l=5\nX2 b rtap4 vss {RESISTOR} l=5\n", "rtap4")


def law_current(design, extracted, code):
    """UT ln K over the extracted string from vss to the tap of code, in nA."""
    lengths = string_path(extracted.read_text(), bias.TAPS[code])
    slope, ends = bias.resistance_line("tt")
    resistance = sum(slope * length + ends for length in lengths)
    print(f"{len(lengths)} segments, {sum(lengths):.2f} um, {resistance / 1e6:.4f} MOhm from vss to "
          f"{bias.TAPS[code]}", flush=True)

    # With both bulks on vss, weak inversion gives I R = UT ln K at equal branch currents.
    ut = devices.thermal_voltage(kit.corners()["tt"]["temp"])
    return ut * math.log(design["ratio"]) / resistance * 1e9


def check_law(reported, calculated):
    ratio = reported / calculated
    print(f"least_na: bench {reported:.4g}, second calculation {calculated:.4g}, ratio {ratio:.4f} "
          f"against {LAW_RATIO:g}", flush=True)
    assert abs(ratio / LAW_RATIO - 1) <= LAW_TOLERANCE, \
        f"bench {reported:.4g} nA over UT ln K / R {calculated:.4g} nA is {ratio:.4f}, more than " \
        f"{LAW_TOLERANCE * 100:g}% from {LAW_RATIO:g}"


@pytest.fixture(scope="module")
def least_na(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("law")
    return run_bench("supply", header(folder, "tt"), extracted, folder / "supply", "tt")["least_na"]


def test_current_matches_ut_ln_k_over_the_extracted_string(design, extracted, least_na):
    calculated = law_current(design, extracted, design["codes"]["tt"])
    assert f"{least_na:.6g}" != f"{calculated:.6g}", "the second calculation repeats the bench figure"
    check_law(least_na, calculated)


@pytest.mark.parametrize("step", [-1, 1], ids=["tap_below", "tap_above"])
def test_current_against_a_neighbouring_tap_fails(design, extracted, least_na, step):
    code = design["codes"]["tt"] + step
    if not 0 <= code < len(bias.TAPS):
        pytest.fail(f"code {code} has no tap")
    calculated = law_current(design, extracted, code)
    with pytest.raises(AssertionError, match="more than"):
        check_law(least_na, calculated)


@pytest.mark.parametrize("ratio, fails", [(LAW_RATIO * 1.0499, False), (LAW_RATIO * 1.0501, True),
                                          (LAW_RATIO * 0.9501, False), (LAW_RATIO * 0.9499, True)],
                         ids=["high_inside", "high_past", "low_inside", "low_past"])
def test_law_ratio_just_past_its_tolerance_fails(ratio, fails):
    if fails:
        with pytest.raises(AssertionError, match="more than 5%"):
            check_law(ratio * 40.0, 40.0)
    else:
        check_law(ratio * 40.0, 40.0)
