# VD-DIBA sizing

import json

import pytest

from sizing import budget, mi_ota, vd_diba
from sizing.devices import SizingError

BASE = {"cell": "mi_ota", "ports": mi_ota.PORTS, "vcm": 0.665, "ibias": 48e-9,
        "currents": {"tail": 288e-9, "output": 432e-9}, "pair": {"w": 2.5, "l": 2.0, "fingers": 4},
        "devices": {}, "capacitors": {}}


# current budget
def test_two_otas_at_the_budget_pass():
    first = dict(BASE, currents={"tail": 0.288e-6, "output": 0.432e-6})
    second = dict(BASE, currents={"tail": 0.512e-6, "output": 0.768e-6})
    assert vd_diba.check_current(first, second, limit=2.0e-6) == pytest.approx(2.0e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_two_otas_just_over_the_budget_fail(order):
    otas = [dict(BASE, currents={"tail": 0.288e-6, "output": 0.432e-6}),
            dict(BASE, currents={"tail": 0.512e-6, "output": 0.769e-6})]
    if order:
        otas.reverse()
    with pytest.raises(SizingError, match="over the 2000 nA budget"):
        vd_diba.check_current(*otas, limit=2.0e-6)


# mi_ota sizing file
def test_missing_mi_ota_sizing_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        vd_diba.read_mi_ota(tmp_path / "mi_ota.json")


def test_garbled_mi_ota_sizing_fails(tmp_path):
    path = tmp_path / "mi_ota.json"
    path.write_text("{ not json")
    with pytest.raises(SizingError, match="cannot be read"):
        vd_diba.read_mi_ota(path)


@pytest.mark.parametrize("change, message", [
    ({"cell": "vd_diba"}, "not mi_ota"),
    ({"ports": mi_ota.PORTS[:-1]}, "not mi_ota"),
])
def test_other_cell_in_the_sizing_file_fails(tmp_path, change, message):
    path = tmp_path / "mi_ota.json"
    path.write_text(json.dumps(dict(BASE, **change)))
    with pytest.raises(SizingError, match=message):
        vd_diba.read_mi_ota(path)


def test_sizing_file_without_vcm_fails(tmp_path):
    path = tmp_path / "mi_ota.json"
    path.write_text(json.dumps({key: value for key, value in BASE.items() if key != "vcm"}))
    with pytest.raises(SizingError, match="no vcm"):
        vd_diba.read_mi_ota(path)


# schematic
@pytest.fixture
def netlist():
    design = vd_diba.assemble(BASE, {"length": 101.72, "segments": 6, "segment_l": 16.96}, 1.44e-6)
    return vd_diba.schematic(design)


def test_transconductor_sums_z_and_drives_rset_into_z_and_the_differencing_unit_sums_z(netlist):
    lines = netlist.splitlines()
    assert "Xota1 vp z vn x x ib1 vdd vss mi_ota_gm" in lines
    assert "Xota2 z vcm v w w ib2 vdd vss mi_ota_diff" in lines
    resistors = [line.split() for line in lines if "res_xhigh_po" in line]
    assert len(resistors) == 6
    assert resistors[0][1] == "x" and resistors[-1][2] == "z"
    assert all(fields[3] == "vss" and fields[-1] == "l=16.96" for fields in resistors)


def multiplied(netlist):
    """Instance lines of the netlist that carry an m= multiplier, and the count of instances read."""
    instances = [line for line in netlist.splitlines() if line[:1].lower() == "x"]
    found = [line for line in instances if any(field.lower().startswith("m=") for field in line.split()[1:])]
    return found, len(instances)


def test_schematic_repeats_instances_rather_than_multiplying(netlist):
    found, count = multiplied(netlist)
    assert found == []
    assert count == 8
    assert netlist.splitlines()[1] == ".subckt vd_diba " + " ".join(vd_diba.PORTS)


@pytest.mark.parametrize("name", ["Xota1", "Xota2", "Xrset_3"])
def test_a_multiplied_instance_is_caught(netlist, name):
    lines = [line + " m=2" if line.split()[:1] == [name] else line for line in netlist.splitlines()]
    found, _ = multiplied("\n".join(lines))
    assert [line.split()[0] for line in found] == [name]


def test_budget_is_the_plan_sum_of_both_otas():
    assert budget.VD_DIBA_CURRENT_MAX == pytest.approx(1.2e-6 + 0.8e-6)


# gate tilt
def test_tilt_of_the_trims_matches_hand_calculation():
    # 10 fF on each gate of 2 x 500 fF and 80 fF of pair: 10 / 1100
    assert vd_diba.gate_tilt(500e-15, 10e-15, 80e-15) == pytest.approx(10 / 1100)


def capacitance(side):
    return 2e-15 * side * side


@pytest.mark.parametrize("target, side", [(0.0072, 2.0), (0.00731, 2.1)])
def test_tilt_picks_the_smallest_side_that_reaches_the_target(target, side):
    # a 2.0 um unit of 8 fF tilts 8 / 1096 = 0.730%
    pick = vd_diba.pick_tilt(capacitance, 500e-15, 80e-15, target=target, sides=[2.1, 2.0, 3.0])
    assert pick["side"] == side


def test_tilt_beyond_the_largest_side_fails():
    with pytest.raises(SizingError, match="no MIM side up to 3.0 um"):
        vd_diba.pick_tilt(capacitance, 500e-15, 80e-15, target=0.05, sides=[3.0, 2.0])


def test_trims_keep_both_gates_alike():
    base = dict(BASE, capacitors={"cn2": {"top": "gn", "bottom": "inn2", "side": 11.1, "m": 2}})
    ota = vd_diba.assemble_ota(base, {"side": 2.3, "tilt": 0.0108})
    trims = {name: cap for name, cap in ota["capacitors"].items() if name != "cn2"}
    tops = sorted(cap["top"] for cap in trims.values())
    assert tops == ["gn", "gn", "gp", "gp"]
    assert {cap["bottom"] for cap in trims.values() if cap["top"] == "gn"} == {"inn1", "inn2"}
    assert {cap["bottom"] for cap in trims.values() if cap["top"] == "gp"} == {"inp1", "vss"}
    assert {cap["side"] for cap in trims.values()} == {2.3}
    assert ota["cell"] == "mi_ota_gm" and "cp1t" not in base["capacitors"]
