# Bench plumbing

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import bench, bias, vd_diba  # noqa: E402
from benches.bench import BenchError  # noqa: E402
from sizing import budget, kit, measure  # noqa: E402
from sizing.mi_ota import FOLLOWER  # noqa: E402
from benches.tests.bench_output import signoff_settings  # noqa: E402

NETLIST = (ROOT / "tests" / "cases" / "benches" / "mi_ota_extracted.spice").read_text()
VALUES = {"cell": "mi_ota", "header": ".include corner.spice", "netlist": "cells.spice", "vdd": "1.2", "vcm": 0.665,
          "ibias": 4.8e-08, "r0": budget.R0, "load_c": budget.LOAD_C, "source": "dc 0 ac 1 sin(0 0.1 5000.0)"}


# netlist reading
def test_devices_with_rail_bulk_are_kept_and_diodes_dropped():
    lines = bench.subckt(NETLIST, "mi_ota")
    assert bench.amplifying_devices(lines) == [("x0", "sky130_fd_pr__nfet_01v8_lvt"),
                                               ("x1", "sky130_fd_pr__pfet_01v8_lvt"),
                                               ("x7", "sky130_fd_pr__nfet_01v8_lvt")]


def test_netlist_without_rail_devices_fails():
    text = (NETLIST.replace(" vss sky130", " a_3# sky130").replace("out n1 vdd vdd", "out n1 vdd a_3#")
            .replace("gp n1 vss", "gp n1 a_3#"))
    with pytest.raises(BenchError, match="no MOS device"):
        bench.amplifying_devices(bench.subckt(text, "mi_ota"))


@pytest.mark.parametrize("text, message", [
    ("* empty\n.end\n", "no subcircuit mi_ota"),
    (NETLIST + NETLIST, "2 subcircuits mi_ota"),
], ids=["none", "two"])
def test_netlist_without_exactly_one_subcircuit_fails(text, message):
    with pytest.raises(BenchError, match=message):
        bench.subckt(text, "mi_ota")


def test_subcircuit_joins_continuation_lines():
    assert bench.subckt(NETLIST, "mi_ota")[0].split()[-2:] == ["vdd", "vss"]


def test_device_fields_give_the_kit_model_or_none():
    found = list(bench.device_fields(["X0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1", "X1 a b cell", "C0 a b 1f"]))
    assert [model for _, model in found] == ["sky130_fd_pr__nfet_01v8_lvt", None]


# environment and design


def test_environment_gives_the_settings_with_resolved_paths(monkeypatch, tmp_path):
    settings = signoff_settings(monkeypatch, tmp_path)
    setting = bench.environment()
    assert setting["SIGNOFF_HEADER"] == str(settings["SIGNOFF_HEADER"].resolve())
    assert setting["SIGNOFF_VDD"] == "1.2"


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_environment_fails(monkeypatch, tmp_path, name):
    signoff_settings(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    with pytest.raises(BenchError, match=f"environment lacks {name}"):
        bench.environment()


def test_missing_extra_variable_fails(monkeypatch, tmp_path):
    signoff_settings(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BenchError, match="environment lacks SIGNOFF_CORNER"):
        bench.environment(["SIGNOFF_CORNER"])


def test_environment_naming_a_missing_netlist_fails(monkeypatch, tmp_path):
    signoff_settings(monkeypatch, tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST names .*cells.spice, which is missing"):
        bench.environment()


def test_common_values_include_the_corner_file():
    setting = {"SIGNOFF_HEADER": "/a/h.spice", "SIGNOFF_NETLIST": "/a/n.spice", "SIGNOFF_VDD": "1.14"}
    values = bench.common_values(setting, {"vcm": 0.665, "ibias": 4.8e-08})
    assert values == {"header": ".include /a/h.spice", "netlist": "/a/n.spice", "vdd": "1.14", "vcm": 0.665,
                      "ibias": 4.8e-08}


# bias input from the row
SIZED = {"vcm": 0.665, "ibias": 4.8e-08}


def test_bias_input_without_a_row_value_is_the_sizing_one():
    assert bench.bias_input({"SIGNOFF_VDD": "1.2"}, SIZED) == 4.8e-08


@pytest.mark.parametrize("text, current", [
    ("4.32e-08", 43.2e-9), ("6.72e-08", 67.2e-9), ("43.2n", 43.2e-9), ("67.2n", 67.2e-9), ("0.0672u", 67.2e-9),
    ("43200p", 43.2e-9), ("4.32E-8", 43.2e-9), ("+43.2n", 43.2e-9), ("1e-9", 1e-9), ("1u", 1e-6),
])
def test_bias_input_reads_a_number_with_or_without_prefix(text, current):
    assert bench.bias_input({"SIGNOFF_IBIAS": text}, SIZED) == pytest.approx(current, rel=1e-12)


@pytest.mark.parametrize("text", ["", "43.2 n", " 43.2n", "43.2nA", "43.2N", "43.2meg", "nan", "inf", "n",
                                  "4.32e-08,6.72e-08", "[4.32e-08]", "43,2n", "4.32e-", "0x2a"])
def test_garbled_bias_input_fails(text):
    with pytest.raises(BenchError, match="not a current"):
        bench.bias_input({"SIGNOFF_IBIAS": text}, SIZED)


@pytest.mark.parametrize("text", ["0", "0n", "-0", "-43.2n", "-4.32e-08"])
def test_zero_or_negative_bias_input_fails(text):
    with pytest.raises(BenchError, match="not a positive current"):
        bench.bias_input({"SIGNOFF_IBIAS": text}, SIZED)


@pytest.mark.parametrize("text", ["0.999n", "1.001u", "43.2", "43.2m", "43.2f"])
def test_bias_input_past_its_range_fails(text):
    with pytest.raises(BenchError, match="outside 1e-09 to 1e-06 A"):
        bench.bias_input({"SIGNOFF_IBIAS": text}, SIZED)


def test_environment_passes_the_row_bias_on(monkeypatch, tmp_path):
    signoff_settings(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_IBIAS", "6.72e-08")
    setting = bench.environment()
    assert setting["SIGNOFF_IBIAS"] == "6.72e-08"
    assert bench.common_values(setting, SIZED)["ibias"] == pytest.approx(67.2e-9)


def test_environment_passes_an_empty_row_bias_on_to_fail(monkeypatch, tmp_path):
    signoff_settings(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_IBIAS", "")
    with pytest.raises(BenchError, match="not a current"):
        bench.common_values(bench.environment(), SIZED)


def test_environment_without_a_row_bias_keeps_the_sizing_one(monkeypatch, tmp_path):
    signoff_settings(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_IBIAS", raising=False)
    setting = bench.environment()
    assert "SIGNOFF_IBIAS" not in setting
    assert bench.common_values(setting, SIZED)["ibias"] == 4.8e-08


@pytest.mark.parametrize("text, message", [(None, "is missing; run make first"), ("{ no json", "cannot be read"),
                                           ('{"vcm": 0.6}', "has no ibias")], ids=["missing", "garbled", "short"])
def test_bad_design_file_fails(tmp_path, text, message):
    path = tmp_path / "cell.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        bench.read_design(path, ("vcm", "ibias"))


# deck filling
def test_template_with_unfilled_field_fails():
    with pytest.raises(BenchError, match="mi_ota loop gain, broken at the feedback input: no value for"):
        bench.fill(bench.template("mi_ota_loop.sp"), header="h", netlist="n")


@pytest.mark.parametrize("name", ["mi_ota_loop.sp", "mi_ota_gate.sp"])
def test_ota_templates_fill_completely(name):
    deck = bench.fill(bench.template(name), options="", nodeset="", analysis="op", gate="gp", **VALUES)
    assert "rload out cm 750000.0" in deck.splitlines()
    assert "cload out 0 1e-12" in deck.splitlines()


def test_follower_of_the_benches_is_the_sizing_follower():
    values = dict(VALUES, options=bench.PASS_OPTIONS, nodeset=".nodeset v(out)=0.6", analysis="op")
    deck = bench.fill(FOLLOWER, **values)
    assert deck == FOLLOWER.format(**values)
    for line in ("vin in cm dc 0 ac 1 sin(0 0.1 5000.0)", "rload out cm 750000.0", "cload out 0 1e-12",
                 ".include corner.spice", ".option itl1=3000"):
        assert line in deck.splitlines()


def fake_run(printed, decks):
    # record each deck and print the given values
    def run(deck, folder=None, name="deck"):
        decks.append((name, deck))
        return dict(printed)
    return run


def test_seed_run_gives_nodesets_of_inner_nodes_only(monkeypatch, tmp_path):
    decks = []
    printed = {"v(out)": 0.6, "v(xdut.tail)": 0.21, "vdd": 1.2, "cm": 0.665, "bias": 0.4, "0": 0.0,
               "xdut.a_1#": 0.3, "vdd#branch": -1e-6}
    monkeypatch.setattr(kit, "run", fake_run(printed, decks))
    nodeset, found = bench.seeded(FOLLOWER, tmp_path, VALUES)
    assert nodeset == ".nodeset v(out)=0.6 v(xdut.tail)=0.21"
    assert found == printed
    assert decks[0][0] == "seed"
    assert bench.SEED_OPTIONS in decks[0][1].splitlines()


def test_seed_lines_hold_16_nodes_each(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "run", fake_run({f"v(n{index})": 0.5 for index in range(17)}, []))
    lines = bench.seeded(FOLLOWER, tmp_path, VALUES)[0].splitlines()
    assert [len(line.split()) - 1 for line in lines] == [16, 1]


def test_seed_run_without_node_voltages_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "run", fake_run({"vdd": 1.2, "vdd#branch": -1e-6}, []))
    with pytest.raises(BenchError, match="printed no node voltage"):
        bench.seeded(FOLLOWER, tmp_path, VALUES)


def test_pass_run_takes_the_seed_nodesets(monkeypatch, tmp_path, capsys):
    decks = []
    seed = fake_run({"v(out)": 0.6, "vdd#branch": -1e-6}, decks)
    supply = fake_run({"v(out)": 0.61, "supply": 7e-7}, decks)
    monkeypatch.setattr(kit, "run", lambda deck, folder, name: (seed if name == "seed" else supply)(deck, folder, name))
    values, folder = bench.run_deck(FOLLOWER, tmp_path / "supply", "supply", "print supply", VALUES)
    assert values == {"v(out)": 0.61, "supply": 7e-7} and folder == tmp_path / "supply"
    assert [name for name, _ in decks] == ["seed", "supply"]
    lines = decks[1][1].splitlines()
    assert ".nodeset v(out)=0.6" in lines and bench.PASS_OPTIONS in lines
    assert lines[lines.index("op"):lines.index("print supply") + 1] == ["op", "print all", "print supply"]
    assert capsys.readouterr().out == "note: 1 nodes of the operating point from 0.61 V at out to 0.61 V at out\n"


@pytest.mark.parametrize("printed, message", [
    ({"v(out)": 1.3, "supply": 7e-7}, "node out sits at 1.3 V at the operating point, 100 mV over vdd"),
    ({"supply": 7e-7}, "printed no voltage of node out"),
], ids=["off_rail", "no_node"])
def test_pass_run_with_a_bad_operating_point_fails(monkeypatch, tmp_path, printed, message):
    runs = {"seed": {"v(out)": 0.6}, "supply": printed}
    monkeypatch.setattr(kit, "run", lambda deck, folder, name: dict(runs[name]))
    with pytest.raises(BenchError, match=re.escape(message)):
        bench.run_deck(FOLLOWER, tmp_path / "supply", "supply", "print supply", VALUES)


def test_pass_run_with_a_garbled_supply_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "run", lambda deck, folder, name: {"v(out)": 0.6})
    with pytest.raises(BenchError, match="the supply is '1.2V', not a number"):
        bench.run_deck(FOLLOWER, tmp_path / "supply", "supply", "print supply", dict(VALUES, vdd="1.2V"))


# operating point against the supplies
def test_node_names_leave_out_branch_currents_only():
    found = {"out": 0.6, "vdd": 1.2, "vdd#branch": -1e-6, "m.xdut.x0.msky130_fd_pr__nfet_01v8_lvt#body": 1e-8}
    assert bench.node_names(found) == ["out", "vdd", "m.xdut.x0.msky130_fd_pr__nfet_01v8_lvt#body"]


@pytest.mark.parametrize("value, fails", [(-0.009, False), (-0.010001, True), (1.209, False), (1.210001, True)],
                         ids=["vss_inside", "vss_past", "vdd_inside", "vdd_past"])
def test_node_just_past_either_rail_fails(value, fails):
    values = {"out": 0.6, "xdut.n1": value, "vdd": 1.2}
    if fails:
        rail = "under vss" if value < 0 else "over vdd"
        with pytest.raises(BenchError, match=rf"node xdut\.n1 sits at {value:g} V at the operating point, "
                                             rf"10 mV {rail}"):
            bench.check_supplies(values, list(values), 1.2)
    else:
        bench.check_supplies(values, list(values), 1.2)


@pytest.mark.parametrize("first, second", [(-0.05, 1.22), (1.22, -0.05)], ids=["vss_first", "vdd_first"])
def test_node_furthest_past_a_rail_is_named_in_either_order(first, second):
    values = {"v(a)": first, "v(b)": second}
    worst = "a" if first == -0.05 else "b"
    with pytest.raises(BenchError, match=f"node {worst} sits at -0.05 V"):
        bench.check_supplies(values, list(values), 1.2)


def test_inner_device_node_past_a_rail_fails():
    values = {"out": 0.6, "m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt#body": 1.25}
    with pytest.raises(BenchError, match="node m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt#body sits at 1.25 V"):
        bench.check_supplies(values, list(values), 1.2)


@pytest.mark.parametrize("values, names, message", [
    ({"vdd#branch": -1e-6}, [], "printed no node voltage"),
    ({"out": 0.6}, ["out", "xdut.tail"], "printed no voltage of node xdut.tail"),
    ({"out": float("nan")}, ["out"], "node out reads nan"),
], ids=["no_node", "missing_node", "nan"])
def test_operating_point_without_sound_nodes_fails(values, names, message):
    with pytest.raises(BenchError, match=message):
        bench.check_supplies(values, names, 1.2)


# figures and the command line
@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_figure_that_is_not_finite_fails(value, capsys):
    with pytest.raises(BenchError, match="gain_db is not finite"):
        bench.figure("gain_db", value)
    assert capsys.readouterr().out == ""


def test_figure_prints_six_digits(capsys):
    bench.figure("gain_db", 41.2345678)
    assert capsys.readouterr().out == "gain_db = 41.2346\n"


def test_dispatch_runs_the_named_bench_once(capsys):
    ran = []
    benches = {"one": lambda: ran.append("one"), "two": lambda: ran.append("two")}
    assert bench.dispatch(["two"], benches, "cell") == 0
    assert ran == ["two"]
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("error", [BenchError("no net gp"), kit.SpiceError("no net gp"),
                                   measure.MeasureError("no net gp")], ids=["bench", "spice", "measure"])
def test_dispatch_reports_a_failed_bench(capsys, error):
    def fail():
        raise error
    assert bench.dispatch(["one"], {"one": fail}, "cell") == 1
    assert capsys.readouterr().err == "cell one: no net gp\n"


def test_dispatch_refuses_an_unknown_bench(capsys):
    assert bench.dispatch(["three"], {"one": None, "two": None}, "cell") == 2
    assert capsys.readouterr().err == "usage: cell.py {one|two}\n"


# saturation margin
def test_swing_transient_runs_three_periods_after_one():
    assert bench.swing_transient(5e3) == "tran 1e-06 0.0006 0.0002 1e-06"


def test_least_margin_names_the_device_and_time(tmp_path):
    devices = [("x0", "sky130_fd_pr__nfet_01v8_lvt"), ("x1", "sky130_fd_pr__pfet_01v8_lvt")]
    time = np.array([0.0, 1e-6, 2e-6])
    columns = [time, np.array([0.5, 0.4, 0.5]), time, np.full(3, 0.1),
               time, np.array([-0.5, -0.5, -0.25]), time, np.full(3, 0.1)]
    np.savetxt(tmp_path / "swing.txt", np.column_stack(columns))
    margin, device, when = bench.least_margin(tmp_path / "swing.txt", devices)
    assert (margin, device, when) == (pytest.approx(0.15), "x1", 2e-6)


def test_swing_analysis_writes_both_parts_of_every_device():
    analysis = bench.swing_analysis([("x0", "model")], "tran 1 2")
    assert re.findall(r"@m\.xdut\.x0\.mmodel\[(\w+)\]", analysis.splitlines()[-1]) == ["vds", "vdsat"]


# transient stop times that kit.run follows
def bias_deck(source, end):
    setting = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    analysis = {"step": end / 500, "end": end}
    return bias.transient_deck(setting, {"load": {"w": 1, "l": 1, "m": 1}}, 4, ["x0"], source, analysis)


@pytest.mark.parametrize("deck, stop", [
    (bench.swing_analysis([("x0", "model")], bench.swing_transient(5e3)), 6e-4),
    (vd_diba.sweep_transient(), 4e-4),
    (bias_deck("pwl(0 0 1e-05 1.2)", 1.1e-4), 1.1e-4),
], ids=["swing", "vd_diba_sweep", "bias"])
def test_every_bench_transient_has_its_stop_time_followed(deck, stop):
    text = deck if deck.startswith("*") else f".control\n{deck}\n.endc\n"
    _, stops = kit.timed_transients(text)
    assert stops == [("tran_end_1", pytest.approx(stop, rel=1e-9))]


def test_bias_transient_prints_its_operating_point_first():
    lines = bias_deck("pwl(0 0 1e-05 1.2)", 1.1e-4).splitlines()
    assert lines.index("op") + 1 == lines.index("print all") < lines.index("tran 2.2e-07 0.00011")


def test_dispatch_passes_the_cell_to_a_cell_bench(capsys):
    ran = []
    benches = {"one": lambda: ran.append("one"), "gate": lambda cell="mi_ota": ran.append(cell)}
    assert bench.dispatch(["gate", "mi_ota_gm"], benches, "cell", cell_benches=("gate",)) == 0
    assert bench.dispatch(["gate"], benches, "cell", cell_benches=("gate",)) == 0
    assert ran == ["mi_ota_gm", "mi_ota"]
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("argv", [["one", "mi_ota_gm"], ["gate", "mi_ota_gm", "mi_ota"], ["gate", "mi_ota;rm"],
                                  ["gate", ""]], ids=["plain_bench", "two_cells", "garbled", "empty"])
def test_dispatch_refuses_a_cell_where_none_fits(capsys, argv):
    ran = []
    benches = {"one": lambda: ran.append("one"), "gate": lambda cell="mi_ota": ran.append(cell)}
    assert bench.dispatch(argv, benches, "cell", cell_benches=("gate",)) == 2
    assert capsys.readouterr().err == "usage: cell.py {one|gate}, or {gate} CELL\n"
    assert ran == []
