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


# finger choice against the weak-inversion ceiling
def ceiling_diode(ratio_at):
    def diode(kind, w, l, current, corner, vdd=1.2):
        ratio = 30.0 if w >= 80.0 else ratio_at(w)
        return {"vgs": 0.4, "vdsat": 0.05, "gm": ratio * current, "id": current, "cgg": 1e-15,
                "gm_over_id": ratio}
    return diode


def test_narrowest_finger_at_ninety_percent_is_picked(monkeypatch):
    # four fingers reach 27.0/V first at 1.5 um, 6 um in all
    monkeypatch.setattr(devices, "diode", ceiling_diode(lambda w: 27.0 if w >= 6.0 else 26.9))
    result = mi_ota.narrowest_finger("nfet", 2.0, 4, 1e-7, "tt", "pair")
    assert result["w"] == 1.5
    assert result["gm_over_id"] == 27.0


def test_finger_just_under_ninety_percent_everywhere_fails(monkeypatch):
    monkeypatch.setattr(devices, "diode", ceiling_diode(lambda w: 26.99))
    with pytest.raises(SizingError, match="reaches 90 percent"):
        mi_ota.narrowest_finger("pfet", 2.0, 4, 1e-7, "fs_hot", "mirror")


# VCM and output PMOS against the swing margins
def swing_table(low, high):
    """Margins at VCM 0.64 and 0.69 for two points, each a dict of device margins."""
    table = {}
    for point, (first, second) in {("ss_cold", 1.14): low, ("sf_cold", 1.14): high}.items():
        table[(*point, 0.64)] = first
        table[(*point, 0.69)] = second
    return table


def test_vcm_balances_the_tail_against_the_pair():
    # mt gains 2 mV and m1 loses 2 mV for every 5 mV of VCM, so they cross at 0.665 V
    table = swing_table(({"mt": 0.090, "m1": 0.140}, {"mt": 0.110, "m1": 0.120}),
                        ({"mt": 0.150, "m1": 0.110}, {"mt": 0.170, "m1": 0.090}))
    vcm, margin, point, device = mi_ota.best_vcm(table)
    assert vcm == pytest.approx(0.665)
    assert margin == pytest.approx(0.100)
    assert device in ("mt", "m1")


def test_vcm_follows_the_worse_point_in_either_order():
    tight = ({"mt": 0.080, "m1": 0.140}, {"mt": 0.100, "m1": 0.120})
    loose = ({"mt": 0.150, "m1": 0.150}, {"mt": 0.170, "m1": 0.130})
    first = mi_ota.best_vcm(swing_table(tight, loose))
    second = mi_ota.best_vcm(swing_table(loose, tight))
    # the tight point crosses at 0.715 V with 110 mV, where the loose one still keeps 120 mV
    assert first[0] == second[0] == pytest.approx(0.715)
    assert first[1] == second[1] == pytest.approx(0.110)


def test_swing_table_with_one_vcm_level_fails():
    table = {("tt", 1.14, 0.64): {"m1": 0.2}}
    with pytest.raises(SizingError, match="exactly two VCM levels"):
        mi_ota.best_vcm(table)


def flat_table(margin, device="m1"):
    return {("tt", 1.14, 0.64): {device: margin}, ("tt", 1.14, 0.69): {device: margin}}


def test_output_pmos_with_the_greatest_margin_wins_in_either_order():
    margins = {6: 0.104, 7: 0.110, 8: 0.107}
    assert mi_ota.choose_operating_point(lambda count: flat_table(margins[count]), [6, 7, 8])["fingers"] == 7
    assert mi_ota.choose_operating_point(lambda count: flat_table(margins[count]), [8, 7, 6])["fingers"] == 7


def test_output_pmos_tie_goes_to_fewer_fingers():
    assert mi_ota.choose_operating_point(lambda count: flat_table(0.11), [5, 6])["fingers"] == 5


def test_output_pmos_margin_just_under_floor_fails():
    with pytest.raises(SizingError, match="leaves 100 mV"):
        mi_ota.choose_operating_point(lambda count: flat_table(0.0999), [6])


def test_output_pmos_margin_at_floor_passes():
    assert mi_ota.choose_operating_point(lambda count: flat_table(0.1), [6])["margin"] == pytest.approx(0.1)


def fake_tail(offset):
    def follower(w, l, current, gate, corner, fingers=1):
        return {"tail": gate - offset[corner], "vdsat": 0.04}
    return follower


def test_tail_just_under_headroom_fails_at_either_cold_corner(monkeypatch):
    for offsets in ({"ss_cold": 0.4851, "sf_cold": 0.45}, {"ss_cold": 0.45, "sf_cold": 0.4851}):
        monkeypatch.setattr(devices, "follower_source", fake_tail(offsets))
        with pytest.raises(SizingError, match="under 180 mV"):
            mi_ota.check_tail({"w": 1, "l": 1, "fingers": 2}, 1e-7, 0.665)


def test_tail_at_headroom_passes(monkeypatch):
    monkeypatch.setattr(devices, "follower_source", fake_tail({"ss_cold": 0.485, "sf_cold": 0.45}))
    tails = mi_ota.check_tail({"w": 1, "l": 1, "fingers": 2}, 1e-7, 0.665)
    assert tails["ss_cold"] == pytest.approx(0.18)


# pseudo-resistor stack
def test_stack_pairs_round_up_against_cg_at_fs_hot(monkeypatch):
    cg = 0.2e-12
    needed = budget.PSEUDO_MARGIN / (2 * math.pi * budget.PSEUDO_CORNER_MAX * budget.CG_UNITS * cg)
    monkeypatch.setattr(devices, "mim_capacitance", lambda w, l, corner: cg if corner == "fs_hot" else 1.0)
    monkeypatch.setattr(devices, "pseudo_resistor_stack", lambda w, l, pairs, corner: pairs * needed / 9.5)
    result = mi_ota.size_pseudo(10.0)
    assert result["pairs"] == 10
    assert result["corner_hz_fs_hot"] == pytest.approx(budget.PSEUDO_CORNER_MAX / budget.PSEUDO_MARGIN * 0.95)


def test_stack_that_loses_more_than_a_pair_gains_pairs(monkeypatch):
    # the drawn stack reads 5 percent under n single pairs, so one more pair is needed
    cg = 0.2e-12
    needed = budget.PSEUDO_MARGIN / (2 * math.pi * budget.PSEUDO_CORNER_MAX * budget.CG_UNITS * cg)
    monkeypatch.setattr(devices, "mim_capacitance", lambda w, l, corner: cg)
    monkeypatch.setattr(devices, "pseudo_resistor_stack",
                        lambda w, l, pairs, corner: needed / 9.0 * (1 if pairs == 1 else 0.95 * pairs))
    assert mi_ota.size_pseudo(10.0)["pairs"] == 10


def test_drawn_stack_reads_near_its_pairs_alone():
    # the shared well moves each pair's bias a little, so the stack reads a few percent under
    single = devices.pseudo_resistor_stack(0.42, 20.0, 1, "fs_hot")
    stack = devices.pseudo_resistor_stack(0.42, 20.0, 4, "fs_hot")
    assert 0.9 * 4 * single < stack < 4 * single


def test_stack_of_no_pairs_fails():
    with pytest.raises(SizingError, match="whole number of pairs"):
        devices.pseudo_resistor_stack(0.42, 20.0, 0, "tt")


# hand calculation of weak-inversion gm
def test_weak_inversion_gm_matches_hand_calculation():
    # a wide pair device at 150 nA is deep in weak inversion, where gm = Id/(n UT)
    point = devices.diode("nfet", 80.0, 2.0, 150e-9, "tt")
    hand = 150e-9 / (1.4 * devices.thermal_voltage(27.0))
    assert point["gm"] == pytest.approx(hand, rel=0.15)
    assert 1.2 < devices.slope_factor(point, "tt") < 1.6


# loop model and compensation
PARAMETERS = {"corner": "tt", "gm1": 3.6e-6, "cgg_pair": 70e-15, "mirror_pole_hz": 1e12,
              "gm5": 7e-6, "cgg5": 40e-15, "gm6": 10e-6, "cgg6": 30e-15,
              "mim_area": 2.0e-15, "mim_perimeter": 0.5e-15, "ohm_per_um": 7.3e3, "ohm_ends": 2e3,
              "cg": 0.5e-12}


def test_zero_resistance_matches_hand_calculation():
    elements = mi_ota.loop_elements(PARAMETERS, 11.0, 6.0, 1.0)
    cac = (2.0e-15 * 6.0 + 0.5e-15) * 6.0
    gm_out = 7e-6 + cac / (cac + 30e-15) * 10e-6
    c_load = 1e-12 + 0.5e-12 * 0.57e-12 / 1.07e-12
    cc = (2.0e-15 * 11.0 + 0.5e-15) * 11.0
    assert elements["gm_out"] == pytest.approx(gm_out)
    assert elements["c_load"] == pytest.approx(c_load)
    assert mi_ota.zero_resistance(elements) == pytest.approx((1 + c_load / cc) / gm_out)


def test_loop_model_unity_matches_one_pole_estimate():
    # with Rz at 1/gm_out the zero leaves, and a strong output stage puts its pole far above unity
    parameters = dict(PARAMETERS, cg=5e-12, gm5=1e-3, gm6=1e-3)
    elements = mi_ota.loop_elements(parameters, 11.0, 6.0, 1.0)
    elements = dict(elements, c_load=1e-15, rz=1 / elements["gm_out"])
    figures = mi_ota.model_figures(parameters, elements)
    hand = elements["beta"] * 3.6e-6 / (2 * math.pi * elements["cc"])
    assert figures["unity_hz"] == pytest.approx(hand, rel=0.03)
    assert figures["phase_margin_deg"] > 85


def test_compensation_meets_both_floors_on_a_plain_loop():
    table = {corner: dict(PARAMETERS, corner=corner) for corner in ("tt", "ff_hot")}
    result = mi_ota.size_compensation(table)
    for entry in result["model"].values():
        assert entry["phase_margin_deg"] >= budget.PHASE_MARGIN_MIN + budget.PHASE_MARGIN_ALLOWANCE
        assert entry["bandwidth_hz"] >= budget.BANDWIDTH_MIN * budget.BANDWIDTH_ALLOWANCE
    assert result["zero_segment_l"] <= mi_ota.RESISTOR_SEGMENT_MAX


def test_compensation_with_a_slow_first_stage_fails():
    table = {"tt": dict(PARAMETERS, gm1=0.5e-6)}
    with pytest.raises(SizingError, match="no Miller and coupling capacitor"):
        mi_ota.size_compensation(table)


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
    segments = sum(resistor["segments"] for resistor in design["resistors"].values())
    expected = len(design["devices"]) + len(design["capacitors"]) + segments + stacks
    assert len(lines) == expected
    assert text.splitlines()[1] == ".subckt mi_ota " + " ".join(mi_ota.PORTS)
    json.dumps(design)


def test_resistor_string_runs_in_series():
    resistor = {"a": "n1", "b": "nz", "sub": "vss", "w": 0.35, "l": 16.0, "segments": 3}
    assert mi_ota.resistor_nodes("rz", resistor) == ["n1", "rz_1", "rz_2", "nz"]
    design = {"ports": ["n1"], "devices": {}, "capacitors": {}, "stacks": {}, "resistors": {"rz": resistor}}
    lines = [line.split() for line in mi_ota.schematic(design).splitlines() if line.startswith("Xrz")]
    assert [line[1:4] for line in lines] == [["n1", "rz_1", "vss"], ["rz_1", "rz_2", "vss"], ["rz_2", "nz", "vss"]]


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
