# gmin study of the cell benches

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import gmin_study, mi_ota, vd_diba  # noqa: E402
from benches.bench import BenchError  # noqa: E402
from benches.tests.bench_output import figures, run_script  # noqa: E402
from sizing import budget, kit, measure  # noqa: E402

LAYOUT = ROOT / "build" / "vd_diba" / "vd_diba.gds"
EXTRACTED = ROOT / "build" / "extracted" / "vd_diba.spice"
HEADER = "* tt\n.include models.spice\n.option seed=1 itl1=3000\n.temp 27\n.param vdd=1.2\n"


# header
def test_header_takes_gmin_on_its_option_line():
    text = gmin_study.study_header(HEADER, 1e-15)
    assert ".option seed=1 itl1=3000 gmin=1e-15" in text.splitlines()
    assert text.count(".option") == 1


def test_header_replaces_a_gmin_already_set():
    text = gmin_study.study_header(HEADER.replace("itl1=3000", "itl1=3000 gmin=1e-12"), 1e-18)
    assert ".option seed=1 itl1=3000 gmin=1e-18" in text.splitlines()


@pytest.mark.parametrize("text, count", [
    (HEADER.replace(".option seed=1 itl1=3000\n", ""), 0),
    (HEADER + ".option reltol=1e-4\n", 2),
], ids=["none", "two"])
def test_header_without_one_option_line_fails(text, count):
    with pytest.raises(BenchError, match=f"{count} .option lines"):
        gmin_study.study_header(text, 1e-15)


def test_header_takes_more_options_and_replaces_their_old_values():
    text = gmin_study.study_header(HEADER.replace("itl1=3000", "itl1=3000 reltol=1e-3"), 1e-15, ["reltol=1e-6"])
    assert ".option seed=1 itl1=3000 gmin=1e-15 reltol=1e-6" in text.splitlines()


def test_garbled_option_fails(tmp_path, capsys):
    assert gmin_study.main([str(tmp_path), "1e-15", "vd_diba_zout", str(tmp_path / "out"), "--options", "reltol"]) == 1
    assert "name=value" in capsys.readouterr().err


def test_header_supply_is_read():
    assert gmin_study.header_vdd(HEADER) == "1.2"


@pytest.mark.parametrize("text", [HEADER.replace(".param vdd=1.2\n", ""), HEADER + ".param vdd=1.1\n"],
                         ids=["none", "two"])
def test_header_without_one_supply_fails(text):
    with pytest.raises(BenchError, match="sets vdd"):
        gmin_study.header_vdd(text)


def test_spiceinit_is_found_above_the_run(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    run = tmp_path / "spec" / "bench" / "tt"
    run.mkdir(parents=True)
    assert gmin_study.spiceinit_folder(run) == (tmp_path / "spice").resolve()


def test_run_without_spiceinit_fails(tmp_path):
    with pytest.raises(BenchError, match="spiceinit"):
        gmin_study.spiceinit_folder(tmp_path)


# operating points
def test_node_values_drop_branches_and_fixed_nets():
    found = {"v(xdut.gp)": 0.665, "vdd#branch": -1e-6, "v(vdd)": 1.2, "cm": 0.665, "out": 0.66}
    assert gmin_study.node_values(found) == {"xdut.gp": 0.665, "out": 0.66}


def test_operating_point_without_nodes_fails():
    with pytest.raises(BenchError, match="no node voltage"):
        gmin_study.node_values({"vdd#branch": -1e-6})


@pytest.mark.parametrize("after, net", [
    ({"a": 0.70, "b": 0.61}, "a"),
    ({"a": 0.61, "b": 0.70}, "b"),
], ids=["first", "second"])
def test_largest_shift_picks_the_node_that_moved_most(after, net):
    found, shift = gmin_study.largest_shift({"a": 0.6, "b": 0.6}, after)
    assert found == net
    assert shift == pytest.approx(0.1)


def test_largest_shift_keeps_the_sign():
    assert gmin_study.largest_shift({"a": 0.6, "b": 0.6}, {"a": 0.5, "b": 0.65}) == ("a", pytest.approx(-0.1))


def test_shift_without_shared_nodes_fails():
    with pytest.raises(BenchError, match="share no node"):
        gmin_study.largest_shift({"a": 0.6}, {"b": 0.6})


def test_nodesets_hold_every_node_sixteen_a_line():
    nodes = {f"n{index}": 0.5 for index in range(20)}
    lines = gmin_study.nodeset_lines(nodes).splitlines()
    assert [line.count("v(") for line in lines] == [16, 4]


def test_stepped_seed_runs_each_gmin_from_the_one_before(monkeypatch, tmp_path, capsys):
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        return {"v(gp)": 0.665 + 0.01 * len(decks), "vdd#branch": -1e-6}

    monkeypatch.setattr(gmin_study.kit, "run", fake_run)
    template = "* deck\n{options}\n{nodeset}\n.control\n{analysis}\n.endc\n"
    lines = gmin_study.stepped_seed([1e-13, 1e-15])(template, tmp_path, {})
    assert [deck.splitlines()[1] for deck in decks] == [
        ".option gmin=1e-9 itl1=3000", ".option itl1=3000 gmin=1e-13", ".option itl1=3000 gmin=1e-15"]
    assert "v(gp)=0.675" in decks[1] and "v(gp)=0.685" in decks[2]
    assert lines == ".nodeset v(gp)=0.695"
    assert capsys.readouterr().out.count("moved +10 mV") == 2


def test_stepped_seed_without_nodes_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(gmin_study.kit, "run", lambda deck, folder, name: {"vdd#branch": -1e-6})
    with pytest.raises(BenchError, match="no node voltage"):
        gmin_study.stepped_seed([1e-15])("{options}{nodeset}{analysis}", tmp_path, {})


# bench names
def test_bench_names_reach_their_cells():
    assert gmin_study.bench_function("mi_ota_gate") is mi_ota.BENCHES["gate"]
    assert gmin_study.bench_function("vd_diba_zout") is vd_diba.BENCHES["zout"]
    assert gmin_study.bench_function("vd_diba_zout_sweep") is gmin_study.bench_zout_sweep


@pytest.mark.parametrize("name", ["mi_ota_gm", "vd_diba", "bias_supply", ""])
def test_unknown_bench_fails(name):
    with pytest.raises(BenchError, match="no bench"):
        gmin_study.bench_function(name)


@pytest.mark.parametrize("arguments", [["0"], ["1e-15", "--steps", "1e-13,0"]], ids=["zero", "zero step"])
def test_gmin_that_is_not_positive_fails(tmp_path, arguments, capsys):
    assert gmin_study.main([str(tmp_path), arguments[0], "vd_diba_zout", str(tmp_path / "out"), *arguments[1:]]) == 1
    assert "gmin must be positive" in capsys.readouterr().err


def test_garbled_gmin_fails(tmp_path):
    with pytest.raises(SystemExit):
        gmin_study.main([str(tmp_path), "abc", "vd_diba_zout", str(tmp_path / "out")])


def test_garbled_step_fails(tmp_path, capsys):
    arguments = [str(tmp_path), "1e-15", "vd_diba_zout", str(tmp_path / "out"), "--steps", "1e-13;1e-14"]
    assert gmin_study.main(arguments) == 1
    assert "could not convert" in capsys.readouterr().err


def test_missing_run_files_fail(tmp_path, capsys):
    assert gmin_study.main([str(tmp_path), "1e-15", "vd_diba_zout", str(tmp_path / "out")]) == 1
    assert "header.spice is missing" in capsys.readouterr().err


# z sweep
def sweep_file(folder, freq, current):
    folder.mkdir(parents=True, exist_ok=True)
    rows = [f"{f:.15g} {value.real:.15g} {value.imag:.15g}" for f, value in zip(freq, current)]
    (folder / "zsweep.txt").write_text("\n".join(rows) + "\n")


def fake_deck(monkeypatch, tmp_path, freq, current):
    folder = tmp_path / "zout_sweep"
    sweep_file(folder, freq, current)
    monkeypatch.setattr(vd_diba, "run_deck", lambda *arguments, **values: ({}, folder))


def test_sweep_reads_conductance_from_the_source_current(monkeypatch, tmp_path, capsys):
    freq = np.logspace(-5, 4, 181)
    conductance, capacitance = 2e-9, 0.8e-12
    # the source delivers current into z, which ngspice reports as negative
    fake_deck(monkeypatch, tmp_path, freq, -(conductance + 2j * np.pi * freq * capacitance))
    gmin_study.bench_zout_sweep()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["z_conductance_ns_10uhz"]) == pytest.approx(2.0, rel=1e-5)
    assert float(printed["zout_r0_1khz"]) == pytest.approx(1 / (conductance * budget.R0), rel=1e-5)


def test_sweep_keeps_a_negative_resistance(monkeypatch, tmp_path, capsys):
    freq = np.logspace(-5, 4, 181)
    fake_deck(monkeypatch, tmp_path, freq, np.full(freq.size, 1e-9 + 0j))
    gmin_study.bench_zout_sweep()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["zout_r0_10mhz"]) < 0


def test_sweep_without_its_points_fails(monkeypatch, tmp_path):
    freq = np.logspace(-3, 4, 141)
    fake_deck(monkeypatch, tmp_path, freq, np.full(freq.size, -1e-9 + 0j))
    with pytest.raises(BenchError, match="no point at 1e-05 Hz"):
        gmin_study.bench_zout_sweep()


def test_garbled_sweep_fails(monkeypatch, tmp_path):
    folder = tmp_path / "zout_sweep"
    folder.mkdir()
    (folder / "zsweep.txt").write_text("1e-05 -1e-9\n")
    monkeypatch.setattr(vd_diba, "run_deck", lambda *arguments, **values: ({}, folder))
    with pytest.raises(measure.MeasureError, match="fields"):
        gmin_study.bench_zout_sweep()


# second simulation of the sweep
@pytest.fixture(scope="module")
def study_run(tmp_path_factory):
    if not LAYOUT.is_file():
        pytest.fail(f"{LAYOUT} is missing; run make first")
    print("extracting vd_diba with signoff extract", flush=True)
    try:
        result = subprocess.run(["signoff", "extract", "signoff/ladder.toml", "vd_diba"], cwd=ROOT,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        pytest.fail("the signoff command is not on PATH")
    if result.returncode != 0 or not EXTRACTED.is_file():
        pytest.fail(f"signoff extract failed ({result.returncode}): {(result.stdout + result.stderr)[-400:]}")

    # lay out a run folder as a sign-off run leaves it
    folder = tmp_path_factory.mktemp("gmin_study")
    run = folder / "spec" / "tt"
    run.mkdir(parents=True)
    (run / "header.spice").write_text(kit.header("tt") + ".option itl1=3000\n.param vdd=1.2\n")
    shutil.copy(EXTRACTED, run / "cells.spice")
    (folder / "spice").mkdir()
    (folder / "spice" / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return folder


def test_sweep_meets_the_zout_bench_at_1khz(study_run):
    run = study_run / "spec" / "tt"
    print("running the z sweep at gmin 1e-12 on the extracted vd_diba at tt", flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([sys.executable, "benches/gmin_study.py", str(run), "1e-12", "vd_diba_zout_sweep",
                             str(study_run / "sweep")], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=1800)
    if result.returncode != 0:
        pytest.fail(f"the z sweep exited {result.returncode}: {result.stderr.strip()[-400:]}")
    sweep = figures(result.stdout, ["zout_r0_1khz", "z_conductance_ns_1khz"])

    # the sign-off's own bench at its default gmin
    print("running the zout bench on the same netlist", flush=True)
    settings = {"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
                "SIGNOFF_DIR": str(study_run / "bench"), "SIGNOFF_VDD": "1.2",
                "SPICE_USERINIT_DIR": str(study_run / "spice")}
    bench = figures(run_script("benches/vd_diba.py", "zout", settings, 1800), ["zout_r0", "zout_mohm"])
    assert sweep["zout_r0_1khz"] == pytest.approx(bench["zout_r0"], rel=0.005)
    assert 1e3 / sweep["z_conductance_ns_1khz"] == pytest.approx(bench["zout_mohm"], rel=0.005)
