# Multiple-input OTA bench helpers

import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches.tests.bench_output import signoff_settings, supply_simulator
from benches import bench, mi_ota
from sizing import measure

NETLIST = (Path(__file__).resolve().parents[2] / "tests" / "cases" / "benches" / "mi_ota_extracted.spice").read_text()


def test_probe_brings_out_both_gates(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    target = mi_ota.probe_netlist(source, tmp_path / "probe.spice")
    text = target.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split() == ".subckt mi_ota_probe inp1 inp2 inn1 inn2 out ibias vdd vss gp gn".split()
    assert ".ends mi_ota_probe" in text


def test_probe_of_a_named_cell_renames_that_cell(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST.replace(".subckt mi_ota ", ".subckt mi_ota_gm ").replace(".ends mi_ota", ".ends mi_ota_gm"))
    text = mi_ota.probe_netlist(source, tmp_path / "probe.spice", "mi_ota_gm").read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split() == ".subckt mi_ota_probe inp1 inp2 inn1 inn2 out ibias vdd vss gp gn".split()
    assert ".ends mi_ota_probe" in text and "mi_ota_gm" not in text


def test_probe_of_a_cell_that_the_netlist_lacks_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    with pytest.raises(bench.BenchError, match="exactly one mi_ota_diff subcircuit"):
        mi_ota.probe_netlist(source, tmp_path / "probe.spice", "mi_ota_diff")


def test_gate_bench_takes_the_cell_from_the_command_line(monkeypatch):
    ran = []
    monkeypatch.setitem(mi_ota.BENCHES, "gate", lambda cell="mi_ota": ran.append(cell))
    assert mi_ota.main(["gate", "mi_ota_gm"]) == 0
    assert mi_ota.main(["gate"]) == 0
    assert mi_ota.main(["loop", "mi_ota_gm"]) == 2
    assert ran == ["mi_ota_gm", "mi_ota"]


def test_probe_without_gate_net_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST.replace("gn gp", "x9 x8").replace(" gp ", " g1 "))
    with pytest.raises(bench.BenchError, match="no net g"):
        mi_ota.probe_netlist(source, tmp_path / "probe.spice")


def test_probe_of_garbled_netlist_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text("X0 a b c d sky130_fd_pr__nfet_01v8_lvt\n")
    with pytest.raises(bench.BenchError, match="exactly one mi_ota"):
        mi_ota.probe_netlist(source, tmp_path / "probe.spice")


@pytest.mark.parametrize("argv", [["noise"], [], ["loop", "gate"], ["Loop"]],
                         ids=["unknown", "none", "two", "wrong_case"])
def test_unknown_bench_is_refused(monkeypatch, capsys, argv):
    # stand in for every bench so that a run of one is seen
    ran = []
    for name in list(mi_ota.BENCHES):
        monkeypatch.setitem(mi_ota.BENCHES, name, lambda name=name: ran.append(name))

    assert mi_ota.main(argv) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err == "usage: mi_ota.py {loop|follower|supply|swing|swing_low|headroom|gate}, or {gate} CELL\n"
    assert ran == []


def test_known_bench_runs_once_and_passes(monkeypatch, capsys):
    ran = []
    for name in list(mi_ota.BENCHES):
        monkeypatch.setitem(mi_ota.BENCHES, name, lambda name=name: ran.append(name))
    assert mi_ota.main(["gate"]) == 0
    assert ran == ["gate"]
    assert capsys.readouterr().err == ""


# loop figures from written sweeps

FREQ = np.geomspace(0.01, 1e8, 4001)


def two_pole(freq, f2):
    return 300 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / f2))


def write_wrdata(path, freq, vectors):
    columns = []
    for vector in vectors:
        columns += [freq, np.real(vector), np.imag(vector)]
    np.savetxt(path, np.column_stack(columns), fmt="%.15e")
    return path


def injection_files(folder, loop, freq=FREQ, break_volts=0.0):
    # write both injection runs
    ratio = 0.5j * freq / (200e3 + 1j * freq)
    gain = loop * (1 + ratio)
    tv = gain + ratio
    ti = (1 + gain) / ratio
    fb = 1 / (1 + tv)
    out = fb - 1
    current = ti / (1 + ti)
    node = 1e3 * (1 - current)
    voltage_path = write_wrdata(folder / "loop.txt", freq, [out, fb, np.zeros(freq.size), out / 500])
    current_path = write_wrdata(folder / "inject.txt", freq, [current, node, node + break_volts])
    return voltage_path, current_path


def test_loop_figures_give_the_true_loop(tmp_path):
    loop = two_pole(FREQ, 1e6)
    figures = mi_ota.loop_figures(*injection_files(tmp_path, loop))
    true = measure.loop_crossing(FREQ, loop)
    assert figures["phase_margin_deg"] == pytest.approx(true["phase_margin_deg"], abs=0.01)
    assert figures["unity_hz"] == pytest.approx(true["unity_hz"], rel=1e-4)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(500), abs=1e-9)


def test_loop_figures_missing_current_file_fail(tmp_path):
    voltage_path, current_path = injection_files(tmp_path, two_pole(FREQ, 1e6))
    current_path.unlink()
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        mi_ota.loop_figures(voltage_path, current_path)


def test_loop_figures_garbled_field_fail(tmp_path):
    voltage_path, current_path = injection_files(tmp_path, two_pole(FREQ, 1e6))
    lines = current_path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    current_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        mi_ota.loop_figures(voltage_path, current_path)


def test_loop_figures_different_sweeps_fail(tmp_path):
    voltage_path, _ = injection_files(tmp_path, two_pole(FREQ, 1e6))
    other = tmp_path / "other"
    other.mkdir()
    _, current_path = injection_files(other, two_pole(FREQ * 1.001, 1e6), freq=FREQ * 1.001)
    with pytest.raises(bench.BenchError, match="different sweeps"):
        mi_ota.loop_figures(voltage_path, current_path)


def test_loop_figures_break_still_driven_fail(tmp_path):
    paths = injection_files(tmp_path, two_pole(FREQ, 1e6), break_volts=1.0)
    with pytest.raises(bench.BenchError, match="the break carries 1 V"):
        mi_ota.loop_figures(*paths)


def notched(freq):
    # dip |L| below 1 and back with a notch at 10 kHz
    x = 1j * freq / 1e4
    return two_pole(freq, 1e6) * (1 + 0.002 * x + x * x) / (1 + 0.2 * x + x * x)


# The notched loop falls through unity in the notch, rises again and falls for good near
# 300 kHz. A sweep stopped at 100 kHz sees the first two passages only.
SHORT_FREQ = FREQ[FREQ <= 1e5]


def test_loop_with_three_crossings_is_refused():
    loop = notched(FREQ)
    assert measure.loop_crossing(FREQ, loop)["crossings"] == 3
    with pytest.raises(bench.BenchError, match="crosses unity 3 times"):
        bench.loop_margin(FREQ, loop, "loop gain")


def test_loop_with_two_crossings_is_refused():
    loop = notched(SHORT_FREQ)
    assert measure.loop_crossing(SHORT_FREQ, loop)["crossings"] == 2
    with pytest.raises(bench.BenchError, match="the loop gain crosses unity 2 times"):
        bench.loop_margin(SHORT_FREQ, loop, "loop gain")


def test_loop_with_one_crossing_passes():
    loop = two_pole(FREQ, 1e6)
    crossing = bench.loop_margin(FREQ, loop, "loop gain")
    assert crossing == measure.loop_crossing(FREQ, loop)
    assert crossing["crossings"] == 1
    assert 0 < crossing["phase_margin_deg"] < 180


def test_loop_figures_with_three_crossings_are_refused(tmp_path):
    paths = injection_files(tmp_path, notched(FREQ))
    with pytest.raises(bench.BenchError, match="crosses unity 3 times"):
        mi_ota.loop_figures(*paths)


def test_loop_figures_with_two_crossings_are_refused(tmp_path):
    paths = injection_files(tmp_path, notched(SHORT_FREQ), freq=SHORT_FREQ)
    with pytest.raises(bench.BenchError, match="crosses unity 2 times"):
        mi_ota.loop_figures(*paths)


def test_follower_with_two_crossings_is_refused(tmp_path):
    loop = notched(SHORT_FREQ)
    path = write_wrdata(tmp_path / "follower.txt", SHORT_FREQ, [loop / (1 + loop), np.ones(SHORT_FREQ.size)])
    with pytest.raises(bench.BenchError, match="follower loop gain crosses unity 2 times"):
        mi_ota.follower_margin(path)


def fake_loop_runs(monkeypatch, tmp_path, loop_freq, loop, follower_freq, follower):
    # write each run's sweeps in place of ngspice
    def run_deck(template, name, analysis, **values):
        folder = tmp_path / name
        folder.mkdir()
        if name == "loop":
            injection_files(folder, loop, freq=loop_freq)
        else:
            write_wrdata(folder / "follower.txt", follower_freq,
                         [follower / (1 + follower), np.ones(follower_freq.size)])
        return {}, folder
    monkeypatch.setattr(mi_ota, "run_deck", run_deck)


@pytest.mark.parametrize("broken, message", [
    ("loop", "the loop gain crosses unity 3 times"),
    ("follower", "the follower loop gain crosses unity 2 times"),
])
def test_loop_bench_refuses_extra_crossings(monkeypatch, tmp_path, capsys, broken, message):
    loop = notched(FREQ) if broken == "loop" else two_pole(FREQ, 1e6)
    follower_freq = SHORT_FREQ if broken == "follower" else FREQ
    follower = notched(follower_freq) if broken == "follower" else two_pole(FREQ, 1e6)
    fake_loop_runs(monkeypatch, tmp_path, FREQ, loop, follower_freq, follower)
    assert mi_ota.main(["loop"]) == 1
    output = capsys.readouterr()
    assert f"mi_ota loop: {message}" in output.err
    assert "phase_margin_deg" not in output.out


def test_loop_bench_with_one_crossing_prints_its_figures(monkeypatch, tmp_path, capsys):
    loop = two_pole(FREQ, 1e6)
    fake_loop_runs(monkeypatch, tmp_path, FREQ, loop, FREQ, loop)
    assert mi_ota.main(["loop"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    true = measure.loop_crossing(FREQ, loop)
    assert float(printed["phase_margin_deg"]) == pytest.approx(true["phase_margin_deg"], abs=0.01)
    assert float(printed["follower_margin_deg"]) == pytest.approx(true["phase_margin_deg"], abs=1e-4)
    assert float(printed["margin_difference_deg"]) < 0.01


@pytest.mark.parametrize("first, passes", [(1 - 1e-9, False), (1 + 1e-9, True)])
def test_loop_first_point_either_side_of_unity(first, passes):
    freq = np.array([1.0, 10.0, 100.0])
    loop = np.array([first, 0.5, 0.1])
    if passes:
        assert bench.loop_margin(freq, loop, "loop gain")["unity_hz"] < 1 + 1e-6
    else:
        with pytest.raises(measure.MeasureError, match="expected above 1"):
            bench.loop_margin(freq, loop, "loop gain")


def test_follower_margin_matches_the_open_loop(tmp_path):
    loop = two_pole(FREQ, 1e6)
    source = np.ones(FREQ.size)
    path = write_wrdata(tmp_path / "follower.txt", FREQ, [loop / (1 + loop), source])
    margin = mi_ota.follower_margin(path)
    assert margin == pytest.approx(measure.loop_crossing(FREQ, loop)["phase_margin_deg"], abs=1e-6)


def test_follower_margin_unity_closed_gain_fails(tmp_path):
    closed = np.full(FREQ.size, 0.5 + 0j)
    closed[3] = 1.0
    path = write_wrdata(tmp_path / "follower.txt", FREQ, [closed, np.ones(FREQ.size)])
    with pytest.raises(measure.MeasureError, match="denominator is zero"):
        mi_ota.follower_margin(path)


def test_follower_margin_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        mi_ota.follower_margin(tmp_path / "follower.txt")


# follower source
@pytest.mark.parametrize("offset, line", [(0, "vin in cm dc 0 ac 1 sin(0 0.1 5000.0)"),
                                          (-0.1, "vin in cm dc -0.1 ac 1 sin(-0.1 0.1 5000.0)")])
def test_follower_input_sits_at_its_offset_from_vcm(monkeypatch, tmp_path, offset, line):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* file\n")
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run",
                "SIGNOFF_VDD": "1.2"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(tmp_path / value) if value != "1.2" else value)
    design = tmp_path / "mi_ota.json"
    design.write_text('{"vcm": 0.665, "ibias": 4.8e-08, "stacks": {}}')
    monkeypatch.setattr(mi_ota, "DESIGN", design)

    # record the decks in place of ngspice
    decks = []

    def run(deck, folder=None, name="deck"):
        decks.append(deck)
        return {"v(out)": 0.665}

    monkeypatch.setattr(mi_ota.kit, "run", run)
    mi_ota.run_deck(mi_ota.FOLLOWER, "swing", "op", offset=offset)
    assert len(decks) == 2
    assert all(line in deck.splitlines() for deck in decks)
    assert "rload out cm 750000.0" in decks[1].splitlines()


# supply current less the bias input
CORE = 0.7e-6


simulate_supply = supply_simulator(CORE, "v(out)")


def supply_settings(monkeypatch, tmp_path, row):
    signoff_settings(monkeypatch, tmp_path, row)
    design = tmp_path / "mi_ota.json"
    design.write_text('{"vcm": 0.665, "ibias": 4.8e-08, "stacks": {}}')
    monkeypatch.setattr(mi_ota, "DESIGN", design)


@pytest.mark.parametrize("row, driven", [(None, 48e-9), ("43.2n", 43.2e-9), ("6.72e-08", 67.2e-9)],
                         ids=["sizing", "low_prefix", "high_exponent"])
def test_supply_takes_off_the_bias_that_it_drives(monkeypatch, tmp_path, capsys, row, driven):
    supply_settings(monkeypatch, tmp_path, row)
    decks = []

    def run(deck, folder=None, name="deck"):
        decks.append(deck)
        return simulate_supply(deck)

    monkeypatch.setattr(mi_ota.kit, "run", run)
    assert mi_ota.main(["supply"]) == 0
    sources = [float(value) for value in re.findall(r"(?m)^ibias vdd bias (\S+)$", decks[-1])]
    assert sources == [pytest.approx(driven, rel=1e-12)]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["current_ua"]) == pytest.approx(CORE * 1e6, abs=1e-6)


@pytest.mark.parametrize("row", ["43.2nA", "-43.2n", "0"], ids=["garbled", "negative", "zero"])
def test_supply_with_a_bad_row_bias_fails(monkeypatch, tmp_path, capsys, row):
    supply_settings(monkeypatch, tmp_path, row)
    monkeypatch.setattr(mi_ota.kit, "run", simulate_supply)
    assert mi_ota.main(["supply"]) == 1
    output = capsys.readouterr()
    assert f"mi_ota supply: SIGNOFF_IBIAS is '{row}'" in output.err
    assert "current_ua" not in output.out
