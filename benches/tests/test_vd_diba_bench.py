# VD-DIBA bench helpers

import json
import re

import numpy as np
import pytest

from benches.tests.bench_output import signoff_settings, supply_simulator
from benches import vd_diba
from benches.bench import BenchError
from sizing import budget, measure
from sizing import vd_diba as sizing

FLAT = """* extracted vd_diba
.subckt vd_diba vp vn z v w vcm ib1 ib2 vdd
+ vss
X0 x rset_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.96
X1 rset_2 rset_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.96
X2 rset_2 z vss sky130_fd_pr__res_xhigh_po_0p35 l=16.96
X3 xota1_n1 xota1_rz_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=17.18
X4 xota1_gn vn sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
X5 xota1_gn x sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
X6 xota1_gn x sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
X7 xota1_rn2_1 xota1_rn2_1 x xota1_rn2_12 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
X8 x xota1_n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
X9 xota2_gn v sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
X10 xota2_gn w sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
X11 w xota2_rn2_1 xota2_rn2_1 xota2_rn2_12 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
X12 xota1_nz x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 x xota1_gn 1.2f
.ends vd_diba
"""

HIERARCHICAL = """* schematic
.subckt vd_diba vp vn z v w vcm ib1 ib2 vdd vss
Xota1 vp z vn x x ib1 vdd vss mi_ota
Xota2 z vcm v w w ib2 vdd vss mi_ota
Xrset_1 x rset_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.96
Xrset_2 rset_1 z vss sky130_fd_pr__res_xhigh_po_0p35 l=16.96
.ends vd_diba
"""


def lines_of(text):
    return vd_diba.body(text.replace("\n+", " "))


# Rset chain
def test_rset_chain_follows_the_string_from_x_to_z_in_order():
    chain = vd_diba.rset_chain(lines_of(FLAT))
    assert [line.split()[0] for line in chain] == ["X0", "X1", "X2"]


def test_rset_chain_with_a_branch_fails():
    text = FLAT.replace("X3 xota1_n1 xota1_rz_1", "X3 rset_1 xota1_rz_1")
    with pytest.raises(BenchError, match="2 segments leave net rset_1"):
        vd_diba.rset_chain(lines_of(text))


def test_rset_chain_with_a_gap_fails():
    text = FLAT.replace("X2 rset_2 z", "X2 rset_3 z")
    with pytest.raises(BenchError, match="0 segments leave net rset_2"):
        vd_diba.rset_chain(lines_of(text))


def test_netlist_without_resistors_fails():
    text = "\n".join(line for line in FLAT.splitlines() if "res_xhigh_po" not in line)
    with pytest.raises(BenchError, match="no res_xhigh_po"):
        vd_diba.rset_chain(lines_of(text))


def test_device_line_without_model_fails():
    with pytest.raises(BenchError, match="no model"):
        vd_diba.devices_of([".subckt vd_diba a", "X0 a", ".ends"])


def test_missing_subcircuit_fails():
    with pytest.raises(BenchError, match="no subcircuit vd_diba"):
        vd_diba.body("* nothing\n.end\n")


# loop break
def probe_text(tmp_path, text, input_net, output_net):
    source = tmp_path / "cells.spice"
    source.write_text(text)
    return vd_diba.break_loop(source, tmp_path / "probe.spice", input_net, output_net).read_text()


def test_flat_break_moves_the_cg_units_and_the_stack_end_of_ota1(tmp_path):
    text = probe_text(tmp_path, FLAT, "vn", "x")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["X5"].split()[1:3] == ["xota1_gn", "fb"]
    assert lines["X6"].split()[1:3] == ["xota1_gn", "fb"]
    assert lines["X7"].split()[1:5] == ["xota1_rn2_1", "xota1_rn2_1", "fb", "xota1_rn2_12"]

    # the output device, Rset, the Miller capacitor and the parasitic stay on x
    assert lines["X8"].split()[1] == "x"
    assert lines["X0"].split()[1] == "x"
    assert lines["X12"].split()[2] == "x"
    assert "C0 x xota1_gn 1.2f" in text
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[-3:] == ["vss", "x", "fb"]
    assert ".ends vd_diba_probe" in text


def test_flat_break_of_ota2_adds_only_fb(tmp_path):
    text = probe_text(tmp_path, FLAT, "v", "w")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert lines["X10"].split()[1:3] == ["xota2_gn", "fb"]
    assert lines["X11"].split()[1] == "fb"
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[-2:] == ["vss", "fb"]


def test_hierarchical_break_moves_the_inn2_pin(tmp_path):
    text = probe_text(tmp_path, HIERARCHICAL, "vn", "x")
    assert "Xota1 vp z vn fb x ib1 vdd vss mi_ota" in text
    assert "Xota2 z vcm v w w ib2 vdd vss mi_ota" in text


def test_break_with_no_feedback_element_fails(tmp_path):
    with pytest.raises(BenchError, match="no feedback element"):
        probe_text(tmp_path, HIERARCHICAL, "vn", "w")


def test_break_with_two_gates_on_one_input_fails(tmp_path):
    text = FLAT.replace("X9 xota2_gn v", "X9 xota2_gn vn")
    with pytest.raises(BenchError, match="2 gate nets"):
        probe_text(tmp_path, text, "vn", "x")


def test_stack_end_needs_its_gate_on_its_own_diffusion():
    assert vd_diba.stack_end(["a", "a", "x", "well"], "x")
    assert not vd_diba.stack_end(["x", "n1", "vdd", "vdd"], "x")
    assert not vd_diba.stack_end(["a", "a", "x", "vdd"], "x")
    assert not vd_diba.stack_end(["a", "a", "b", "well"], "x")


# sources and sampling
def test_pins_put_each_port_on_its_net():
    assert vd_diba.pins(v="cm") == "vp vn z cm w cm b1 b2 vdd 0"


def test_pins_follow_the_port_order_of_the_sizing(monkeypatch):
    monkeypatch.setattr(vd_diba, "PORTS", ["vss", *sizing.PORTS[:-1]])
    assert vd_diba.pins(v="cm") == "0 vp vn z cm w cm b1 b2 vdd"


def test_unknown_port_fails():
    with pytest.raises(BenchError, match="no port x"):
        vd_diba.pins(x="cm")


@pytest.mark.parametrize("ports, passes", [(sizing.PORTS, True), (sizing.PORTS[::-1], False),
                                           (sizing.PORTS[:-1], False)], ids=["same", "reversed", "short"])
def test_design_must_hold_the_ports_of_the_sizing(tmp_path, ports, passes):
    path = tmp_path / "vd_diba.json"
    path.write_text(json.dumps({"vcm": 0.665, "ibias": 4.8e-08, "ports": ports}))
    if passes:
        assert vd_diba.design(path)["ports"] == sizing.PORTS
    else:
        with pytest.raises(BenchError, match="not those of the sizing"):
            vd_diba.design(path)


def test_triangle_peaks_at_quarter_periods():
    text = vd_diba.triangle(0.075)
    values = [float(value) for value in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[:4] == pytest.approx([0, 50e-6, 150e-6, 250e-6])
    assert levels[:4] == pytest.approx([0, 0.075, -0.075, 0.075])
    assert times[-1] == pytest.approx(2 / vd_diba.SWEEP_FREQUENCY) and levels[-1] == 0


def test_last_period_runs_from_a_negative_peak_to_the_next():
    time = np.linspace(0, 2 / vd_diba.SWEEP_FREQUENCY, 801)
    kept, = vd_diba.last_period(time, time)
    assert kept[0] == pytest.approx(150e-6) and kept[-1] == pytest.approx(350e-6)


def test_last_period_of_a_short_run_fails():
    with pytest.raises(BenchError, match="points in its last period"):
        vd_diba.last_period(np.linspace(0, 100e-6, 50), np.zeros(50))


def write_sweep(path, slope, step):
    """A wrdata file of the gm bench whose current follows vd with a step between the halves."""
    period = 1 / vd_diba.SWEEP_FREQUENCY
    time = np.linspace(0, 2 * period, 801)
    vd = np.interp(time, [0, period / 4, 3 * period / 4, 5 * period / 4, 7 * period / 4, 2 * period],
                   [0, 0.15, -0.15, 0.15, -0.15, 0])
    rising = np.mod(time + period / 4, period) < period / 2
    current = slope * vd + np.where(rising, step, -step)
    columns = [time, current, time, vd / 2, time, -vd / 2]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("slope", [1.3e-6, -1.3e-6])
def test_transfer_reads_the_slope_with_its_sign_and_the_halves_apart(tmp_path, slope):
    path = tmp_path / "gm.txt"
    write_sweep(path, slope, 1e-9)
    line = vd_diba.transfer(path, ["iz", "vp", "vn"], lambda data: data["vp"] - data["vn"],
                            lambda data: data["iz"])
    assert line["slope"] == pytest.approx(slope, rel=1e-6)
    assert line["step"] == pytest.approx(1e-9, rel=1e-3)
    assert line["linearity"] < 1e-6


def test_zout_that_gives_current_back_fails(monkeypatch):
    monkeypatch.setattr(vd_diba, "run_deck", lambda *args, **kwargs: ({"sink": 1e-9, "charge": -1e-12}, None))
    with pytest.raises(BenchError, match="not positive"):
        vd_diba.bench_zout()


def test_zout_reads_the_resistance_in_r0(monkeypatch, capsys):
    # 1 pF at 1 kHz takes 2 pi 1e-9 A/V in quadrature
    values = {"sink": -1 / 7.5e6, "charge": -2 * 3.141592653589793 * 1e-9}
    monkeypatch.setattr(vd_diba, "run_deck", lambda *args, **kwargs: (values, None))
    vd_diba.bench_zout()
    out = capsys.readouterr().out
    assert "zout_r0 = 10" in out
    assert "z_capacitance_ff = 1000" in out


def test_unknown_bench_is_a_usage_error():
    assert vd_diba.main(["nothing"]) == 2
    assert vd_diba.main([]) == 2


def test_swing_puts_200_mvpp_between_the_inputs_and_on_z_in_phase_with_v_plus():
    amplitudes = {}
    for line in vd_diba.swing_sources().splitlines():
        name, amplitude = line.split()[0], float(line.split("sin(")[1].split()[1])
        amplitudes[name] = amplitude
    assert amplitudes["vvp"] - amplitudes["vvn"] == pytest.approx(0.1)
    assert amplitudes["vvp"] == pytest.approx(-amplitudes["vvn"])
    assert amplitudes["vz"] == pytest.approx(0.1)
    assert amplitudes["vvp"] > 0 and amplitudes["vz"] > 0


# supply current less the bias inputs
CORE = 1.5e-6
DESIGN = {"vcm": 0.665, "ibias": 4.8e-08, "ports": sizing.PORTS}


simulate_supply = supply_simulator(CORE, "v(w)")


def supply_settings(monkeypatch, tmp_path, row):
    signoff_settings(monkeypatch, tmp_path, row)
    monkeypatch.setattr(vd_diba, "design", lambda path=None: dict(DESIGN))


@pytest.mark.parametrize("row, driven", [(None, 48e-9), ("43.2n", 43.2e-9), ("6.72e-08", 67.2e-9)],
                         ids=["sizing", "low_prefix", "high_exponent"])
def test_supply_takes_off_both_bias_inputs_that_it_drives(monkeypatch, tmp_path, capsys, row, driven):
    supply_settings(monkeypatch, tmp_path, row)
    decks = []

    def run(deck, folder=None, name="deck"):
        decks.append(deck)
        return simulate_supply(deck)

    monkeypatch.setattr(vd_diba.kit, "run", run)
    assert vd_diba.main(["supply"]) == 0
    sources = [float(value) for value in re.findall(r"(?m)^ib[12] vdd b[12] (\S+)$", decks[-1])]
    assert sources == [pytest.approx(driven, rel=1e-12)] * 2
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["current_ua"]) == pytest.approx(CORE * 1e6, abs=1e-6)


@pytest.mark.parametrize("row", ["67.2 n", "-67.2n", "0.0"], ids=["garbled", "negative", "zero"])
def test_supply_with_a_bad_row_bias_fails(monkeypatch, tmp_path, capsys, row):
    supply_settings(monkeypatch, tmp_path, row)
    monkeypatch.setattr(vd_diba.kit, "run", simulate_supply)
    assert vd_diba.main(["supply"]) == 1
    output = capsys.readouterr()
    assert f"vd_diba supply: SIGNOFF_IBIAS is '{row}'" in output.err
    assert "current_ua" not in output.out


# figures at 100 Hz
GAIN_FREQ = np.geomspace(10, 1e3, 81)


@pytest.mark.parametrize("degrees, passes", [(44.0, True), (46.0, False), (-44.0, True), (-46.0, False),
                                             (180.0, False)], ids=["lead_in", "lead_out", "lag_in", "lag_out",
                                                                   "inverted"])
def test_in_phase_gain_refuses_a_phase_past_45_degrees(degrees, passes):
    out = 0.99 * np.exp(1j * np.radians(degrees)) * np.ones_like(GAIN_FREQ)
    source = np.ones_like(GAIN_FREQ, dtype=complex)
    if passes:
        assert vd_diba.in_phase_gain(GAIN_FREQ, out, source, 100, "Iz") == pytest.approx(0.99, rel=1e-9)
    else:
        with pytest.raises(BenchError, match="Iz is .* degrees from in phase at 100 Hz"):
            vd_diba.in_phase_gain(GAIN_FREQ, out, source, 100, "Iz")


def test_in_phase_gain_divides_by_the_source():
    out = 0.5 * (1 - 0.01 * GAIN_FREQ / 1e3) + 0j
    source = 0.5 * np.ones_like(GAIN_FREQ) + 0j
    assert vd_diba.in_phase_gain(GAIN_FREQ, out, source, 100, "w") == pytest.approx(0.999, rel=1e-4)


def test_in_phase_gain_of_a_garbled_sweep_fails():
    out = np.ones_like(GAIN_FREQ, dtype=complex)
    out[40] = np.nan
    with pytest.raises(measure.MeasureError):
        vd_diba.in_phase_gain(GAIN_FREQ, out, np.ones_like(out), 100, "w")


def test_in_phase_gain_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        vd_diba.in_phase_gain(GAIN_FREQ, np.ones(81, dtype=complex), np.ones(81, dtype=complex), 5e3, "w")


@pytest.mark.parametrize("errors, expected", [({"z": -0.007, "v": 0.008}, ("v", 0.008)),
                                              ({"z": 0.008, "v": -0.007}, ("z", 0.008)),
                                              ({"z": -0.009, "v": 0.008}, ("z", -0.009)),
                                              ({"z": 0.008, "v": -0.009}, ("v", -0.009)),
                                              ({"z": 0.008, "v": -0.008}, ("z", 0.008))],
                         ids=["v_larger", "z_larger", "negative_z", "negative_v", "tie"])
def test_larger_error_keeps_the_sign_of_the_larger_magnitude(errors, expected):
    assert vd_diba.larger_error(errors) == expected


@pytest.mark.parametrize("errors", [{}, {"z": 0.01, "v": float("nan")}], ids=["empty", "nan"])
def test_larger_error_of_bad_input_fails(errors):
    with pytest.raises(BenchError):
        vd_diba.larger_error(errors)


# z conductance
Z_FREQ = np.geomspace(0.01, 20e3, 127)


def z_current(conductance_r0, capacitance=1e-12, freq=Z_FREQ):
    """Branch current of a 1 V source into a node of the given conductance and capacitance."""
    admittance = np.asarray(conductance_r0) / 750e3 + 2j * np.pi * freq * capacitance
    return -admittance * 1.0


def test_a_resistor_of_10_r0_reads_plus_a_tenth():
    found = vd_diba.conductance_extremes(Z_FREQ, z_current(np.full(127, 0.1)), np.ones(127), 0.01, 20e3)
    assert found["least"] == pytest.approx(0.1) and found["greatest"] == pytest.approx(0.1)


@pytest.mark.parametrize("low_first", [True, False], ids=["negative_low", "negative_high"])
def test_extremes_are_found_in_either_order(low_first):
    curve = np.linspace(-0.05, 0.03, 127)
    if not low_first:
        curve = curve[::-1]
    found = vd_diba.conductance_extremes(Z_FREQ, z_current(curve), np.ones(127), 0.01, 20e3)
    assert found["least"] == pytest.approx(-0.05) and found["greatest"] == pytest.approx(0.03)
    assert found["least_hz"] == pytest.approx(0.01 if low_first else 20e3)
    assert found["greatest_hz"] == pytest.approx(20e3 if low_first else 0.01)


def test_extremes_leave_out_points_outside_the_span():
    freq = np.geomspace(0.001, 1e5, 161)
    curve = np.where((freq < 0.01) | (freq > 20e3), -5.0, 0.02)
    found = vd_diba.conductance_extremes(freq, z_current(curve, freq=freq), np.ones(161), 0.01, 20e3)
    assert found["least"] == pytest.approx(0.02) and found["greatest"] == pytest.approx(0.02)


def test_extremes_divide_by_the_voltage_at_z():
    found = vd_diba.conductance_extremes(Z_FREQ, 0.5 * z_current(np.full(127, 0.04)), np.full(127, 0.5),
                                         0.01, 20e3)
    assert found["least"] == pytest.approx(0.04)


@pytest.mark.parametrize("freq", [np.geomspace(0.0101, 20e3, 127), np.geomspace(0.01, 19.9e3, 127)],
                         ids=["starts_late", "ends_early"])
def test_extremes_of_a_short_sweep_fail(freq):
    with pytest.raises(BenchError, match="short of"):
        vd_diba.conductance_extremes(freq, z_current(np.full(127, 0.02), freq=freq), np.ones(127), 0.01, 20e3)


def test_extremes_of_a_garbled_sweep_fail():
    current = z_current(np.full(127, 0.02))
    current[3] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        vd_diba.conductance_extremes(Z_FREQ, current, np.ones(127), 0.01, 20e3)
    with pytest.raises(BenchError, match="0 V at"):
        vd_diba.conductance_extremes(Z_FREQ, z_current(np.full(127, 0.02)), np.zeros(127), 0.01, 20e3)
    with pytest.raises(BenchError, match="fewer than two"):
        vd_diba.conductance_extremes(Z_FREQ[:1], current[:1], np.ones(1), 0.01, 20e3)


def test_z_conductance_bench_prints_both_extremes(monkeypatch, tmp_path, capsys):
    curve = np.linspace(-0.05, 0.03, 127)
    current = z_current(curve)
    columns = [Z_FREQ, current.real, current.imag, Z_FREQ, np.ones(127), np.zeros(127)]
    np.savetxt(tmp_path / "conductance.txt", np.column_stack(columns))
    monkeypatch.setattr(vd_diba, "run_deck", lambda *args, **kwargs: ({"w": 0.661, "z": 0.665}, tmp_path))
    vd_diba.bench_z_conductance()
    out = capsys.readouterr().out
    assert "z_conductance_least_r0 = -0.05\n" in out
    assert "z_conductance_greatest_r0 = 0.03\n" in out


# loads on w
def test_simulator_load_hangs_the_capacitor_behind_r0_and_the_next_input_on_w():
    lines = vd_diba.w_load("simulator").splitlines()
    assert lines == [f"rsim w node_a {budget.R0:g}", f"csim node_a cm {budget.SIMULATOR_C:g}",
                     f"cnext w cm {budget.CG:g}"]


def test_gate_load_is_the_next_input_alone():
    assert vd_diba.w_load("gate") == f"cnext w cm {budget.CG:g}"


def test_open_load_adds_no_element():
    assert all(line.startswith("*") for line in vd_diba.w_load("open").splitlines())


def test_unknown_load_fails():
    with pytest.raises(BenchError, match="no load 'heavy' on w"):
        vd_diba.w_load("heavy")
