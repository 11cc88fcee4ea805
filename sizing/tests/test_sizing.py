# Sizing tests

import json
import math

import pytest

from sizing import budget, devices, kit, mi_ota
from sizing.devices import SizingError


# device size checks
def test_width_at_minimum_passes():
    devices.check_size("nfet", 0.42, 0.35)


def test_width_just_under_minimum_fails():
    with pytest.raises(SizingError, match="width 0.415"):
        devices.check_size("nfet", 0.415, 1.0)


def test_length_just_under_floor_fails():
    with pytest.raises(SizingError, match="length 0.345"):
        devices.check_size("pfet", 1.0, 0.345)


def test_unknown_device_kind_fails():
    with pytest.raises(SizingError, match="neither nfet nor pfet"):
        devices.check_size("nmos", 1.0, 1.0)


def test_nonpositive_current_fails():
    with pytest.raises(SizingError, match="must be positive"):
        devices.diode("nfet", 1.0, 1.0, 0.0, "tt")


# current budget
def test_currents_at_budget_pass():
    currents = mi_ota.size_currents(bias=50e-9, tail=350e-9, output=450e-9, limit=0.8e-6)
    assert currents["tail_units"] == 14 and currents["output_units"] == 18


def test_currents_just_over_budget_fail():
    with pytest.raises(SizingError, match="exceed"):
        mi_ota.size_currents(bias=50e-9, tail=350e-9, output=450.1e-9, limit=0.8e-6)


def test_currents_not_whole_units_fail():
    with pytest.raises(SizingError, match="whole number"):
        mi_ota.size_currents(bias=50e-9, tail=310e-9, output=450e-9)


# MIM unit range
def test_mim_unit_at_range_ends_passes():
    assert devices.mim_capacitance(2.0, 30.0) > 0


def test_mim_unit_just_under_range_fails():
    with pytest.raises(SizingError, match="outside the 2 to 30 um"):
        devices.mim_capacitance(1.99, 10.0)


def test_mim_side_beyond_one_unit_fails():
    with pytest.raises(SizingError, match="more than one 30 um"):
        devices.mim_side_for(5e-12)


def test_mim_side_reaches_its_capacitance():
    side = devices.mim_side_for(0.25e-12)
    assert devices.mim_capacitance(side, side) >= 0.25e-12
    assert devices.mim_capacitance(side - 0.1, side - 0.1) < 0.25e-12


# resistor length
def test_resistor_length_gives_its_resistance():
    length = devices.resistor_length(100e3)
    assert devices.resistance(length) == pytest.approx(100e3, rel=0.01)


def test_nonpositive_resistance_fails():
    with pytest.raises(SizingError, match="must be positive"):
        devices.resistor_length(0.0)


# VCM choice against the tail headroom, with the kit runs replaced
def fake_tail(offset):
    def follower(w, l, current, gate, corner, fingers=1):
        return {"tail": gate - offset[corner], "vdsat": 0.04}
    return follower


def fake_diode(vgs):
    def diode(kind, w, l, current, corner, vdd=1.2):
        return {"vgs": vgs, "vdsat": 0.05, "gm": 1e-6, "id": current, "cgg": 1e-15, "gm_over_id": 20}
    return diode


def test_vcm_is_lowest_with_headroom_at_either_cold_corner(monkeypatch):
    monkeypatch.setattr(devices, "follower_source", fake_tail({"ss_cold": 0.50, "sf_cold": 0.45}))
    monkeypatch.setattr(devices, "diode", fake_diode(0.5))
    vcm, headroom = mi_ota.choose_vcm({"w": 1, "l": 1, "fingers": 2}, 1e-7, 4e-7, 4)
    assert vcm == pytest.approx(0.68)
    assert headroom["tail_ss_cold"] >= budget.TAIL_HEADROOM_MIN


def test_vcm_follows_the_worse_corner_in_either_order(monkeypatch):
    monkeypatch.setattr(devices, "follower_source", fake_tail({"ss_cold": 0.45, "sf_cold": 0.50}))
    monkeypatch.setattr(devices, "diode", fake_diode(0.5))
    vcm, _ = mi_ota.choose_vcm({"w": 1, "l": 1, "fingers": 2}, 1e-7, 4e-7, 4)
    assert vcm == pytest.approx(0.68)


def test_pair_margin_just_under_floor_fails(monkeypatch):
    # tail 0.18 V, vdsat 0.04 V, so a load Vsg of 0.821 V leaves 99 mV at 1.14 V
    monkeypatch.setattr(devices, "follower_source", fake_tail({"ss_cold": 0.50, "sf_cold": 0.50}))
    monkeypatch.setattr(devices, "diode", fake_diode(0.821))
    with pytest.raises(SizingError, match="pair margin 99 mV"):
        mi_ota.choose_vcm({"w": 1, "l": 1, "fingers": 2}, 1e-7, 4e-7, 4)


def test_pair_margin_at_floor_passes(monkeypatch):
    monkeypatch.setattr(devices, "follower_source", fake_tail({"ss_cold": 0.50, "sf_cold": 0.50}))
    monkeypatch.setattr(devices, "diode", fake_diode(0.819))
    vcm, headroom = mi_ota.choose_vcm({"w": 1, "l": 1, "fingers": 2}, 1e-7, 4e-7, 4)
    assert headroom["pair_margin_sf_cold"] >= 0.1


def density_diode(vgs_at):
    def diode(kind, w, l, current, corner, vdd=1.2):
        return {"vgs": vgs_at(current), "vdsat": 0.05, "gm": 1e-6, "id": current, "cgg": 1e-15,
                "gm_over_id": 20}
    return diode


def test_output_pmos_takes_the_most_fingers_that_keep_the_copy_margin(monkeypatch):
    # Vsg is 0.1 V plus 1 mV a nA, so 6 fingers (72 nA) leave 122 mV and 4 (108 nA) leave 158 mV
    monkeypatch.setattr(devices, "diode", density_diode(lambda current: 0.1 + current * 1e6))
    result = mi_ota.size_output_pmos(432e-9, 36e-9)
    assert result["fingers"] == 4
    assert result["copy_margin_fs_hot"] >= mi_ota.COPY_MARGIN


def test_output_pmos_copy_margin_just_under_floor_fails(monkeypatch):
    floor = 0.05 + mi_ota.COPY_MARGIN
    monkeypatch.setattr(devices, "diode", density_diode(lambda current: floor - 0.001))
    with pytest.raises(SizingError, match="no output PMOS finger count"):
        mi_ota.size_output_pmos(432e-9, 36e-9)


def test_output_pmos_copy_margin_at_floor_passes(monkeypatch):
    floor = 0.05 + mi_ota.COPY_MARGIN
    monkeypatch.setattr(devices, "diode", density_diode(lambda current: floor))
    assert mi_ota.size_output_pmos(432e-9, 36e-9)["fingers"] == 12


# pseudo-resistor stack
def test_stack_pairs_round_up(monkeypatch):
    needed = budget.PSEUDO_MARGIN / (2 * math.pi * budget.PSEUDO_CORNER_MAX * budget.CG)
    monkeypatch.setattr(devices, "pseudo_resistor_pair", lambda w, l, corner: needed / 9.5)
    assert mi_ota.size_pseudo(budget.CG)["pairs"] == 10
    monkeypatch.setattr(devices, "pseudo_resistor_pair", lambda w, l, corner: needed / 9.0)
    assert mi_ota.size_pseudo(budget.CG)["pairs"] == 9


# hand calculation of weak-inversion gm
def test_weak_inversion_gm_matches_hand_calculation():
    # a wide pair device at 150 nA is deep in weak inversion, where gm = Id/(n UT)
    point = devices.diode("nfet", 80.0, 2.0, 150e-9, "tt")
    hand = 150e-9 / (1.4 * devices.thermal_voltage(27.0))
    assert point["gm"] == pytest.approx(hand, rel=0.15)
    assert 1.2 < devices.slope_factor(point, "tt") < 1.6


def test_miller_capacitor_matches_hand_calculation():
    pair = {"w": 2.5, "l": 2.0, "fingers": 4}
    miller = mi_ota.size_miller(pair, 144e-9, budget.CG)
    gm = 144e-9 / (1.4 * devices.thermal_voltage(85.0))
    hand = 0.45 * gm / (2 * math.pi * mi_ota.LOOP_UNITY_TARGET)
    assert miller["c"] == pytest.approx(hand, rel=0.25)


# kit inputs
def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="is missing"):
        kit.corners(tmp_path / "none.toml")


def test_garbled_limits_file_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = tt\n")
    with pytest.raises(kit.KitError, match="cannot be read"):
        kit.corners(garbled)


def test_limits_without_tt_fail(tmp_path):
    limits = tmp_path / "cold.toml"
    limits.write_text('[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.2\ntemp = -40\n')
    with pytest.raises(kit.KitError, match="no tt corner"):
        kit.corners(limits)


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="corner hot_only"):
        kit.header("hot_only")


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="kit nokit"):
        kit.header("tt", kit="nokit")


def test_ngspice_error_fails():
    with pytest.raises(kit.SpiceError):
        kit.run("* broken deck\nr1 a 0 1k\nv1 a 0 1\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n")


def test_missing_printed_value_fails():
    with pytest.raises(kit.SpiceError, match="no value for gm"):
        kit.require({"id": 1.0}, "id", "gm")


# schematic writer
def test_schematic_has_every_device_once():
    design = mi_ota.size()
    text = mi_ota.schematic(design)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    stacks = sum(2 * stack["pairs"] for stack in design["stacks"].values())
    expected = len(design["devices"]) + len(design["capacitors"]) + len(design["resistors"]) + stacks
    assert len(lines) == expected
    assert text.splitlines()[1] == ".subckt mi_ota " + " ".join(mi_ota.PORTS)
    json.dumps(design)


def test_stack_wells_sit_on_the_middle_node():
    stack = {"a": "inp1", "b": "gp", "pairs": 3}
    nets = mi_ota.stack_nodes("rp1", stack)
    assert nets == ["inp1", "rp1_1", "rp1_2", "rp1_3", "rp1_4", "rp1_5", "gp"]
    assert mi_ota.stack_well("rp1", stack) == "rp1_3"


def test_transient_operating_point_is_refused():
    deck = "* fallback text\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho Note: Transient op started\n.endc\n.end\n"
    with pytest.raises(kit.SpiceError, match="Transient op"):
        kit.run(deck)


def test_unparsed_printed_value_is_refused():
    deck = "* text value\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho width = wide\n.endc\n.end\n"
    with pytest.raises(kit.SpiceError, match="not a number"):
        kit.run(deck)
