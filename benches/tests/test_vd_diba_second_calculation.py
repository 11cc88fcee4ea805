# Second calculation of the VD-DIBA transconductance

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import bench as bench_module  # noqa: E402
from benches import mi_ota, vd_diba  # noqa: E402
from benches.tests.bench_output import figures, run_script  # noqa: E402
from sizing import budget, devices, kit, measure  # noqa: E402

LAYOUT = ROOT / "build" / "vd_diba" / "vd_diba.gds"
EXTRACTED = ROOT / "build" / "extracted" / "vd_diba.spice"
GM_LAYOUT = ROOT / "build" / "vd_diba" / "mi_ota_gm.gds"
GM_EXTRACTED = ROOT / "build" / "extracted" / "mi_ota_gm.spice"
VDD = 1.2
SINE_PERIODS = 6
FIT_PERIODS = 2
Z_AMPLITUDE = 0.02
GAIN_AMPLITUDE = 0.05
GM_AMPLITUDE = 5e-3
GATE_STEP = 1e-3

# res_xhigh_po body and head terms of the kit's model card at tt
SHEET_OHM = 2000.0
HEAD_OHM_UM = 188.2
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
CROWDING = 0.0672
HEAD_WIDTH = 1.41
SEGMENT = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_0p35\b.*?\bl=([\d.e+-]+)",
                     re.I | re.M)


def segment_ohm(length, width=0.35):
    """One res_xhigh_po segment from the model card's equation, with no voltage terms."""
    effective = width - WIDTH_LOSS - CROWDING * max(0.69 - width, 0)
    return SHEET_OHM * (length - LENGTH_LOSS) / effective + 2 * HEAD_OHM_UM / (effective + HEAD_WIDTH)


def extract(cell, layout, netlist):
    if not layout.is_file():
        pytest.fail(f"{layout} is missing; run make first")
    print(f"extracting {cell} with signoff extract", flush=True)
    try:
        result = subprocess.run(["signoff", "extract", "signoff/ladder.toml", cell], cwd=ROOT,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        pytest.fail("the signoff command is not on PATH")
    if result.returncode != 0 or not netlist.is_file():
        pytest.fail(f"signoff extract failed ({result.returncode}): {(result.stdout + result.stderr)[-400:]}")
    return netlist


@pytest.fixture(scope="module")
def extracted():
    return extract("vd_diba", LAYOUT, EXTRACTED)


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("vd_diba_gm")
    header = folder / "tt.spice"
    header.write_text(kit.header("tt"))
    print("running the gm bench on the extracted vd_diba at tt", flush=True)
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(extracted), "SIGNOFF_DIR": str(folder),
                "SIGNOFF_VDD": str(VDD)}
    output = run_script("benches/vd_diba.py", "gm", settings, 1800)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    for name in ("gm_us", "rset_kohm", "gm_rset"):
        if name not in figures:
            pytest.fail(f"the gm bench printed no {name}")
    return {name: float(value) for name, value in figures.items()}


def string_lengths(text, start="x", end="z"):
    """Lengths of the res_xhigh_po segments on the one path from start to end.

    Extraction names the nets inside the string by position, so the path is
    followed from net to net.
    """
    segments = [(first.lower(), second.lower(), float(length)) for first, second, length in SEGMENT.findall(text)]
    lengths, net, used = [], start, set()
    while net != end:
        steps = [index for index, (first, second, _) in enumerate(segments)
                 if index not in used and net in (first, second)]
        if len(steps) != 1:
            pytest.fail(f"{len(steps)} res_xhigh_po segments leave net {net} on the way from {start} to {end}")
        first, second, length = segments[steps[0]]
        used.add(steps[0])
        lengths.append(length)
        net = second if first == net else first
    return lengths


@pytest.fixture(scope="module")
def hand_rset(extracted):
    lengths = string_lengths(extracted.read_text())
    total = sum(segment_ohm(length) for length in lengths)
    print(f"hand Rset: {len(lengths)} segments, {total / 1e3:.2f} kOhm", flush=True)
    return total


def test_string_is_followed_through_nets_named_by_position():
    text = ("X1 x net_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10\n"
            "X2 net_2 net_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20\n"
            "X3 net_2 z vss sky130_fd_pr__res_xhigh_po_0p35 l=30\n"
            "X4 n1 nz vss sky130_fd_pr__res_xhigh_po_0p35 l=40\n")
    assert string_lengths(text) == [10.0, 20.0, 30.0]


def test_string_with_a_gap_fails():
    text = "X1 x net_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10\n"
    with pytest.raises(pytest.fail.Exception, match="0 res_xhigh_po segments leave net net_1"):
        string_lengths(text)


def test_segment_formula_gives_the_plain_sheet_value_for_a_long_wide_resistor():
    # a 1000 um by 5.73 um body is within 2% of 2000 Ohm per drawn square
    assert segment_ohm(1000.0, 5.73) == pytest.approx(2000.0 * 1000.0 / 5.73, rel=0.02)


def test_bench_rset_matches_the_model_card_by_hand(bench, hand_rset):
    ratio = bench["rset_kohm"] * 1e3 / hand_rset
    print(f"Rset: bench {bench['rset_kohm']:.2f} kOhm, hand {hand_rset / 1e3:.2f} kOhm, ratio {ratio:.4f}")
    assert 0.98 <= ratio <= 1.02


def test_gm_is_one_over_the_extracted_rset(bench, hand_rset):
    # A factor of 2 or a swapped sign of Iz falls far outside 5%.
    hand_gm_us = 1e6 / hand_rset
    ratio = bench["gm_us"] / hand_gm_us
    print(f"gm: bench {bench['gm_us']:.4f} uS, 1/Rset {hand_gm_us:.4f} uS, ratio {ratio:.4f}")
    assert 0.95 <= ratio <= 1.05
    assert f"{bench['gm_us']:.6g}" != f"{hand_gm_us:.6g}", "the hand figure repeats the bench figure"


# sine fits of the transient runs
def sine_fit(time, values, frequency):
    """Complex amplitude of values at frequency over the last FIT_PERIODS periods.

    The fit also takes an offset and a linear drift, which hold what is left of
    the start of the sine on the teraohm gate nets.
    """
    start = time[-1] - FIT_PERIODS / frequency
    keep = time >= start - 1e-15
    if np.count_nonzero(keep) < 40:
        pytest.fail(f"the transient holds {np.count_nonzero(keep)} points in its last {FIT_PERIODS} periods")
    angle = 2 * math.pi * frequency * time[keep]
    columns = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle), time[keep] - start])
    solution, *_ = np.linalg.lstsq(columns, values[keep], rcond=None)
    # sin(wt) is the phasor 1 and cos(wt) the phasor j
    return complex(solution[0], solution[1])


def test_sine_fit_reads_amplitude_and_phase_under_a_drift():
    time = np.linspace(0, 6e-3, 6001)
    values = 0.3 * np.sin(2 * math.pi * 1e3 * time - 0.2) + 0.05 + 4 * time
    amplitude = sine_fit(time, values, 1e3)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(-0.2, abs=1e-6)


def test_sine_fit_of_a_short_run_fails():
    with pytest.raises(pytest.fail.Exception, match="points in its last"):
        sine_fit(np.linspace(0, 2e-3, 20), np.zeros(20), 1e3)


def sine_transient(frequency):
    period = 1 / frequency
    step = period / 200
    return f"tran {step:.6g} {SINE_PERIODS * period:.6g} 0 {step:.6g}"


@pytest.fixture(scope="module")
def settings(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("vd_diba_low")
    header = folder / "tt.spice"
    header.write_text(kit.header("tt"))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(extracted), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": str(VDD)}


def transient(settings, name, sources, instance, vectors, frequency):
    """Sine transient through the bench's own deck and seeded operating point; gives time and vectors."""
    print(f"running the {name} transient at {frequency:.4g} Hz", flush=True)
    analysis = f"op\n{sine_transient(frequency)}\nwrdata {name}.txt {' '.join(vectors.values())}"
    with pytest.MonkeyPatch.context() as patch:
        for key, value in settings.items():
            patch.setenv(key, value)
        _, folder = vd_diba.run_deck(name, sources, instance, analysis)
    return measure.read_wrdata(folder / f"{name}.txt", list(vectors), complex_data=False)


def run_bench(settings, name):
    return run_script("benches/vd_diba.py", name, settings, 1800)


# z conductance
@pytest.fixture(scope="module")
def z_sweep(settings):
    print("running the z_conductance bench on the extracted vd_diba at tt", flush=True)
    found = figures(run_bench(settings, "z_conductance"), ["z_conductance_least_r0", "z_conductance_greatest_r0"])
    freq, data = measure.read_wrdata(Path(settings["SIGNOFF_DIR"]) / "z_conductance" / "conductance.txt",
                                     ["iz", "z"], complex_data=True)
    return found, freq, -(data["iz"] / data["z"]).real * budget.R0


def test_z_conductance_at_its_greatest_matches_a_slow_sine(settings, z_sweep):
    # Take the frequency of the greatest conductance, where the sweep and the row meet.
    found, freq, conductance = z_sweep
    index = int(np.argmax(conductance))
    frequency = float(freq[index])
    assert conductance[index] == pytest.approx(found["z_conductance_greatest_r0"], rel=1e-5)

    # drive 20 mV
    # The current is set by x - z, about 3% of the swing, which a 5 mV sine leaves
    # within the transient's voltage tolerance (it read 7% low).
    sources = f"vz z cm dc 0 sin(0 {Z_AMPLITUDE:g} {frequency:.6g})"
    time, data = transient(settings, "z_sine", sources, vd_diba.pins(vp="cm", vn="cm", v="cm"),
                           {"current": "i(vz)", "z": "v(z)", "cm": "v(cm)"}, frequency)
    current = sine_fit(time, data["current"], frequency)
    voltage = sine_fit(time, data["z"] - data["cm"], frequency)
    sine = -(current / voltage).real * budget.R0
    print(f"z conductance at {frequency:.4g} Hz: sweep {conductance[index]:.5g}/R0, sine {sine:.5g}/R0", flush=True)
    assert abs(voltage) == pytest.approx(Z_AMPLITUDE, rel=1e-3)
    assert sine == pytest.approx(conductance[index], rel=0.03)
    assert f"{sine:.6g}" != f"{conductance[index]:.6g}", "the sine repeats the sweep figure"


# differencing gain at 100 Hz
@pytest.fixture(scope="module")
def difference(settings):
    print("running the difference bench on the extracted vd_diba at tt", flush=True)
    return figures(run_bench(settings, "difference"), ["gain_error_z_100hz_pct", "gain_error_v_100hz_pct",
                                                        "gain_error_100hz_pct"])


@pytest.mark.parametrize("driven", ["z", "v"])
def test_gain_error_at_100_hz_matches_a_sine(settings, difference, driven):
    frequency = vd_diba.LOW_FREQUENCY
    other = "v" if driven == "z" else "z"
    sources = f"vv{driven} {driven} cm dc 0 sin(0 {GAIN_AMPLITUDE:g} {frequency:g})\nvv{other} {other} cm dc 0"
    pins = vd_diba.pins(vp="cm", vn="cm")
    time, data = transient(settings, f"gain_{driven}", sources, pins, {"w": "v(w)", driven: f"v({driven})", "cm": "v(cm)"}, frequency)
    gain = abs(sine_fit(time, data["w"] - data["cm"], frequency) / sine_fit(time, data[driven] - data["cm"],
                                                                              frequency))
    error = (gain - 1) * 100
    bench_error = difference[f"gain_error_{driven}_100hz_pct"]
    print(f"gain error from {driven} at 100 Hz: bench {bench_error:.4g}%, sine {error:.4g}%", flush=True)
    assert abs(error - bench_error) <= 0.2
    assert f"{error:.6g}" != f"{bench_error:.6g}", "the sine repeats the bench figure"


def test_gain_error_row_takes_the_larger_of_the_two(difference):
    larger = max(difference["gain_error_z_100hz_pct"], difference["gain_error_v_100hz_pct"], key=abs)
    assert difference["gain_error_100hz_pct"] == larger


# gm at 100 Hz and the transconductor's bandwidth
def test_gm_at_100_hz_is_one_over_the_extracted_rset(bench, hand_rset):
    gm_us = bench["gm_rset_100hz"] / bench["rset_kohm"] * 1e3
    hand_gm_us = 1e6 / hand_rset
    ratio = gm_us / hand_gm_us
    print(f"gm at 100 Hz: bench {gm_us:.4f} uS, 1/Rset {hand_gm_us:.4f} uS, ratio {ratio:.4f}")
    assert 0.95 <= ratio <= 1.05


@pytest.mark.parametrize("figure_name, node", [("bandwidth_hz", "iz"), ("x_bandwidth_hz", "x")])
def test_bandwidth_matches_a_sine_at_the_edge(settings, bench, figure_name, node):
    # At the reported edge the response must be 3 dB under its low-frequency value
    # and still lag, which tells the falling edge from the later rise of the v+ feed-through.
    frequency = bench[figure_name]
    half = GM_AMPLITUDE
    sources = (f"vvp vp cm dc 0 sin(0 {half:g} {frequency:.6g})\nvvn vn cm dc 0 sin(0 {-half:g} {frequency:.6g})\n"
               f"vz z cm dc 0")
    time, data = transient(settings, f"edge_{node}", sources, vd_diba.pins(v="cm"),
                           {"iz": "i(vz)", "x": "v(xdut.x)", "vp": "v(vp)", "vn": "v(vn)", "cm": "v(cm)"},
                           frequency)
    drive = sine_fit(time, data["vp"] - data["vn"], frequency)
    response = sine_fit(time, data["iz"] if node == "iz" else data["x"] - data["cm"], frequency) / drive
    low = bench["gm_rset"] / (bench["rset_kohm"] * 1e3) if node == "iz" else 1.0
    ratio = abs(response) / low
    lag = -math.degrees(np.angle(response))
    print(f"{figure_name}: {frequency:.4g} Hz, sine gives {ratio:.4f} of the low-frequency value, "
          f"lag {lag:.1f} degrees", flush=True)
    assert ratio == pytest.approx(1 / math.sqrt(2), abs=0.05)
    assert lag > 0


# gate corner of the transconductor
@pytest.fixture(scope="module")
def gm_extracted():
    return extract("mi_ota_gm", GM_LAYOUT, GM_EXTRACTED)


@pytest.fixture(scope="module")
def gm_gate(gm_extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mi_ota_gm_gate")
    header = folder / "fs_hot.spice"
    header.write_text(kit.header("fs_hot"))
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(gm_extracted), "SIGNOFF_DIR": str(folder),
                "SIGNOFF_VDD": str(VDD)}
    print("running the gate bench on the extracted mi_ota_gm at fs_hot", flush=True)
    output = run_script("benches/mi_ota.py", "gate", settings, 1800, arguments=["mi_ota_gm"])
    branches = {}
    for name, gate, resistance, capacitance, corner in re.findall(
            r"^note: (\w+) to (\w+): ([\d.e+-]+) GOhm, ([\d.]+) fF, ([\d.e+-]+) Hz$", output, re.M):
        branches[name] = {"gate": gate, "r_ohm": float(resistance) * 1e9, "c_farad": float(capacitance) * 1e-15,
                          "corner_hz": float(corner)}
    if sorted(branches) != ["inn1", "inn2", "inp1", "inp2"]:
        pytest.fail(f"the gate bench noted the inputs {sorted(branches)}")
    return folder, header, branches, figures(output, ["pr_corner_hz"])


GATE_DECK = """* mi_ota_gm input branch with its gate held at VCM
{header}
.include {netlist}
{options}
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
ibias vdd bias 0
vinp1 inp1 cm dc 0
vinp2 inp2 cm dc 0
vinn1 inn1 cm dc 0
vinn2 inn2 cm dc 0
vgate gp cm dc 0
xdut inp1 inp2 inn1 inn2 out bias vdd 0 gp gn mi_ota_probe
rload out cm {r0}
{nodeset}
.control
set num_threads=1
{analysis}
.endc
.end
"""


def test_gate_corner_of_the_trimmed_input_matches_a_dc_step_and_the_kit_capacitors(gm_gate):
    # Step inp1 by 1 mV either way with gp held, so that the stack alone carries the change.
    folder, header, branches, found = gm_gate
    probed = mi_ota.probe_netlist(GM_EXTRACTED, folder / "held.spice", "mi_ota_gm")
    design = mi_ota.design()
    values = {"header": f".include {header}", "netlist": str(probed), "vdd": VDD, "vcm": design["vcm"],
              "r0": budget.R0}
    analysis = (f"op\ndc vinp1 {-GATE_STEP:g} {GATE_STEP:g} {GATE_STEP:g}\n"
                f"let conductance = (i(vinp1)[0] - i(vinp1)[2]) / {2 * GATE_STEP:g}\nprint conductance")
    printed, _ = bench_module.run_deck(GATE_DECK, folder / "held", "held", analysis, values)
    resistance = 1 / kit.require(printed, "conductance")[0]

    # count CG and the trim of inp1 from the sizing, valued by the kit at fs_hot, and the extracted wiring
    sizing = kit.read_json(ROOT / "build" / "vd_diba" / "mi_ota_gm.json", ["capacitors"], RuntimeError, "run make")
    capacitance = 0.0
    for cap in sizing["capacitors"].values():
        if cap["top"] == "gp" and cap["bottom"] == "inp1":
            capacitance += cap["m"] * devices.mim_capacitance(cap["side"], cap["side"], "fs_hot")
    wiring = re.findall(r"^C\S*\s+(?:gp\s+inp1|inp1\s+gp)\s+(\S+)\s*$", GM_EXTRACTED.read_text(), re.M | re.I)
    capacitance += sum(float(value) for value in wiring)
    corner = 1 / (2 * math.pi * resistance * capacitance)
    noted = branches["inp1"]
    print(f"inp1: DC step {resistance / 1e9:.4g} GOhm against {noted['r_ohm'] / 1e9:.4g} GOhm noted, "
          f"kit and {len(wiring)} wiring capacitors {capacitance * 1e15:.1f} fF against {noted['c_farad'] * 1e15:.1f} fF, corner {corner:.4g} Hz "
          f"against {noted['corner_hz']:.4g} Hz", flush=True)
    assert resistance == pytest.approx(noted["r_ohm"], rel=0.05)
    assert capacitance == pytest.approx(noted["c_farad"], rel=0.1)
    assert corner == pytest.approx(noted["corner_hz"], rel=0.1)
    assert found["pr_corner_hz"] >= noted["corner_hz"]
