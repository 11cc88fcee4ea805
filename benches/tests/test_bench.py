# Bench plumbing

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import bench  # noqa: E402
from benches.bench import BenchError  # noqa: E402
from sizing import budget, kit, measure  # noqa: E402
from sizing.mi_ota import FOLLOWER  # noqa: E402

NETLIST = (ROOT / "tests" / "cases" / "benches" / "mi_ota_extracted.spice").read_text()
VALUES = {"header": ".include corner.spice", "netlist": "cells.spice", "vdd": "1.2", "vcm": 0.665,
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
def signoff_settings(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* file\n")
    settings = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_VDD": "1.2"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    return settings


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
    nodeset = bench.seeded(FOLLOWER, tmp_path, VALUES)
    assert nodeset == ".nodeset v(out)=0.6 v(xdut.tail)=0.21"
    assert decks[0][0] == "seed"
    assert bench.SEED_OPTIONS in decks[0][1].splitlines()


def test_seed_lines_hold_16_nodes_each(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "run", fake_run({f"v(n{index})": 0.5 for index in range(17)}, []))
    lines = bench.seeded(FOLLOWER, tmp_path, VALUES).splitlines()
    assert [len(line.split()) - 1 for line in lines] == [16, 1]


def test_seed_run_without_node_voltages_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "run", fake_run({"vdd": 1.2, "vdd#branch": -1e-6}, []))
    with pytest.raises(BenchError, match="printed no node voltage"):
        bench.seeded(FOLLOWER, tmp_path, VALUES)


def test_pass_run_takes_the_seed_nodesets(monkeypatch, tmp_path):
    decks = []
    seed = fake_run({"v(out)": 0.6}, decks)
    supply = fake_run({"supply": 7e-7}, decks)
    monkeypatch.setattr(kit, "run", lambda deck, folder, name: (seed if name == "seed" else supply)(deck, folder, name))
    values, folder = bench.run_deck(FOLLOWER, tmp_path / "supply", "supply", "op\nprint supply", VALUES)
    assert values == {"supply": 7e-7} and folder == tmp_path / "supply"
    assert [name for name, _ in decks] == ["seed", "supply"]
    lines = decks[1][1].splitlines()
    assert ".nodeset v(out)=0.6" in lines and bench.PASS_OPTIONS in lines and "print supply" in lines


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


# operating point
SEED_DECK = "* deck\n.nodeset v(out)=0.6 v(xdut.gp)=0.665\n.nodeset v(xdut.tail)=0.25\n"


def test_operating_point_counts_the_nodes_and_gives_the_largest_move():
    values = {"out": 0.6004, "xdut.gp": 0.6637, "xdut.tail": 0.2502, "vdd": 1.2, "vdd#branch": -1e-6,
              "m.xdut.x0.msky130_fd_pr__nfet_01v8_lvt#body": 5.0}
    count, move = bench.operating_point(values, "1.2", SEED_DECK)
    assert count == 4
    assert move == pytest.approx(1.3e-3)


@pytest.mark.parametrize("first, second", [(0.6001, 0.6650), (0.6, 0.6630)], ids=["out_first", "gp_first"])
def test_operating_point_move_is_the_greatest_in_either_order(first, second):
    values = {"out": first, "xdut.gp": second, "xdut.tail": 0.25}
    _, move = bench.operating_point(values, 1.2, SEED_DECK)
    assert move == pytest.approx(max(abs(first - 0.6), abs(second - 0.665)))


@pytest.mark.parametrize("value, passes", [(1.2 + 0.9e-3, True), (1.2 + 1.1e-3, False),
                                           (-0.9e-3, True), (-1.1e-3, False)],
                         ids=["under_vdd", "over_vdd", "over_ground", "under_ground"])
def test_operating_point_refuses_a_node_outside_the_supplies(value, passes):
    values = {"out": 0.6, "xdut.n1": value}
    if passes:
        assert bench.operating_point(values, 1.2) == (2, None)
    else:
        with pytest.raises(BenchError, match="1 nodes lie outside the supplies at the operating point, xdut.n1"):
            bench.operating_point(values, 1.2)


def test_operating_point_without_node_voltages_fails():
    with pytest.raises(BenchError, match="no node voltages"):
        bench.operating_point({"vdd#branch": -1e-6, "supply": 7e-7}, 1.2)


def test_operating_point_whose_seed_names_other_nodes_fails():
    with pytest.raises(BenchError, match="no node of the seed"):
        bench.operating_point({"a": 0.6, "b": 0.5}, 1.2, SEED_DECK)


def test_operating_point_with_a_garbled_supply_fails():
    with pytest.raises(BenchError, match="supply '1.2V' is not a number"):
        bench.operating_point({"a": 0.6, "b": 0.5}, "1.2V")
