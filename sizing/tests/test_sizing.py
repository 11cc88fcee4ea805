# Sizing tests

import json
import math
import re
import subprocess

import pytest

from sizing import budget, devices, kit, mi_ota
from sizing.devices import SizingError


# device size checks
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_width_at_minimum_passes(kind):
    assert devices.check_size(kind, 0.42, 0.35) is None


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
def mim_hand(w, l):
    # the kit's MIM model at tt gives 2 fF/um2 with each side grown by 0.15 um
    return 2e-15 * (w + 0.15) * (l + 0.15)


@pytest.mark.parametrize("side, expected", [(2.0, 9.245e-15), (30.0, 1.818045e-12)],
                         ids=["low_end", "high_end"])
def test_mim_unit_at_range_end_gives_its_capacitance(side, expected):
    assert mim_hand(side, side) == pytest.approx(expected, rel=1e-12)
    capacitance = devices.mim_capacitance(side, side)
    print(f"{side} um unit: {capacitance:.6e} F", flush=True)
    assert capacitance == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("w, l", [(1.995, 10.0), (10.0, 1.995), (30.005, 10.0), (10.0, 30.005)],
                         ids=["w_under_low_end", "l_under_low_end", "w_over_high_end", "l_over_high_end"])
def test_mim_unit_just_past_range_end_fails(w, l):
    with pytest.raises(SizingError, match=re.escape(f"unit {w} x {l} um is outside the 2 to 30 um range")):
        devices.mim_capacitance(w, l)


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


# resistor strings
@pytest.mark.parametrize("length, segments, segment", [
    (20.0, 1, 20.0),
    (20.01, 2, 10.01),
    (101.72, 6, 16.96),
    (0.5, 1, 0.5),
])
def test_string_segments_stay_under_the_longest(length, segments, segment):
    assert devices.string_segments(length) == (segments, segment)


@pytest.mark.parametrize("length", [0.0, -1.0])
def test_string_of_no_length_fails(length):
    with pytest.raises(SizingError, match="must be positive"):
        devices.string_segments(length)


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


CEILING = 30.0
LIMIT = 0.9 * CEILING


def finger_diode(ratios, calls=None, fingers=4, ceiling=CEILING):
    # give the wide device the ceiling and each finger width its own gm/Id
    def diode(kind, w, l, current, corner, vdd=1.2):
        if calls is not None:
            calls.append((kind, w, l, current, corner))
        ratio = ceiling if w == mi_ota.CEILING_WIDTH else ratios.get(round(w / fingers, 6), 20.0)
        return {"vgs": 0.4, "vdsat": 0.05, "gm": ratio * current, "id": current, "cgg": 1e-15,
                "gm_over_id": ratio}
    return diode


@pytest.mark.parametrize("ratio, picked", [(LIMIT * (1 - 1e-9), 1.25), (LIMIT, 1.0),
                                           (LIMIT * (1 + 1e-9), 1.0)],
                         ids=["just_under", "at_limit", "just_over"])
def test_finger_either_side_of_ninety_percent(monkeypatch, ratio, picked):
    monkeypatch.setattr(devices, "diode", finger_diode({1.0: ratio, 1.25: 28.0, 1.5: 28.0}))
    result = mi_ota.narrowest_finger("nfet", 2.0, 4, 1e-7, "tt", "pair")
    assert result["w"] == picked
    assert result["gm_over_id_ceiling"] == CEILING


@pytest.mark.parametrize("narrow, wide", [(27.5, 29.5), (29.5, 27.5)],
                         ids=["wider_has_more_gm_over_id", "narrower_has_more_gm_over_id"])
def test_narrowest_passing_finger_wins_in_either_order(monkeypatch, narrow, wide):
    # pass at 0.75 um and 2 um with a failing width between them
    monkeypatch.setattr(devices, "diode", finger_diode({0.75: narrow, 1.0: 26.0, 2.0: wide}))
    result = mi_ota.narrowest_finger("nfet", 2.0, 4, 1e-7, "tt", "pair")
    assert result["w"] == 0.75
    assert result["gm_over_id"] == narrow


def test_unsorted_finger_widths_still_give_the_narrowest(monkeypatch):
    calls = []
    monkeypatch.setattr(mi_ota, "FINGER_WIDTHS", (2.0, 0.75, 1.0, 0.5))
    monkeypatch.setattr(devices, "diode", finger_diode({0.5: 26.0, 0.75: 27.5, 1.0: 26.0, 2.0: 29.5}, calls))
    result = mi_ota.narrowest_finger("nfet", 2.0, 4, 1e-7, "tt", "pair")
    assert result["w"] == 0.75
    assert [w for _, w, _, _, _ in calls] == [mi_ota.CEILING_WIDTH, 2.0, 3.0]


def test_unsorted_finger_widths_name_the_widest_when_none_passes(monkeypatch):
    monkeypatch.setattr(mi_ota, "FINGER_WIDTHS", (2.0, 0.75, 1.0, 0.5))
    monkeypatch.setattr(devices, "diode", finger_diode({}))
    with pytest.raises(SizingError, match="no pair finger up to 2.0 um reaches 90 percent"):
        mi_ota.narrowest_finger("nfet", 2.0, 4, 1e-7, "tt", "pair")


def test_size_pair_stops_at_the_narrowest_passing_finger(monkeypatch):
    calls = []
    monkeypatch.setattr(devices, "diode", finger_diode({1.25: 27.2, 1.5: 29.0, 3.0: 29.9}, calls,
                                                       fingers=mi_ota.PAIR_FINGERS))
    result = mi_ota.size_pair(1.44e-7)
    assert result == {"w": 1.25, "l": mi_ota.PAIR_L, "fingers": mi_ota.PAIR_FINGERS,
                      "gm_over_id": 27.2, "gm_over_id_ceiling": CEILING}
    widths = [finger * mi_ota.PAIR_FINGERS for finger in (0.5, 0.75, 1.0, 1.25)]
    assert calls == [("nfet", mi_ota.CEILING_WIDTH, mi_ota.PAIR_L, 1.44e-7, "tt")] + \
        [("nfet", width, mi_ota.PAIR_L, 1.44e-7, "tt") for width in widths]


def test_size_mirror_picks_its_finger_at_fs_hot(monkeypatch):
    calls = []
    monkeypatch.setattr(devices, "diode", finger_diode({0.5: 26.9, 0.75: 27.1}, calls,
                                                       fingers=mi_ota.MIRROR_FINGERS))
    result = mi_ota.size_mirror(1.44e-7)
    assert (result["w"], result["l"], result["fingers"]) == (0.75, mi_ota.MIRROR_L, mi_ota.MIRROR_FINGERS)
    assert {(kind, corner) for kind, _, _, _, corner in calls} == {("pfet", "fs_hot")}


def test_finger_with_an_unreadable_ceiling_fails(monkeypatch):
    monkeypatch.setattr(devices, "diode", finger_diode({0.5: 29.0, 0.75: 29.0}, ceiling=math.nan))
    with pytest.raises(SizingError, match="pair ceiling device 80.0 um wide: nfet gm/Id reads nan at tt"):
        mi_ota.narrowest_finger("nfet", 2.0, 4, 1e-7, "tt", "pair")


MISSING = object()


def spoiled_diode(value, at=1.0, fingers=4):
    # pass from 1.5 um on and spoil the gm/Id read at one narrower width
    good = finger_diode({1.5: 29.0}, fingers=fingers)

    def diode(kind, w, l, current, corner, vdd=1.2):
        point = good(kind, w, l, current, corner)
        if w != mi_ota.CEILING_WIDTH and round(w / fingers, 6) == at:
            if value is MISSING:
                del point["gm_over_id"]
            else:
                point["gm_over_id"] = value
        return point
    return diode


@pytest.mark.parametrize("value, shown", [
    (math.nan, "nan"), (math.inf, "inf"), (-math.inf, "-inf"), (0.0, "0.0"), (-27.5, "-27.5"),
    (None, "None"), ("27.5", "'27.5'"), (True, "True"), (MISSING, "None"),
], ids=["nan", "inf", "minus_inf", "zero", "negative", "none", "text", "bool", "missing"])
def test_unreadable_finger_gm_over_id_names_the_width(monkeypatch, value, shown):
    monkeypatch.setattr(devices, "diode", spoiled_diode(value))
    message = f"pair finger 1.0 um (4 fingers, 4 um): nfet gm/Id reads {shown} at tt"
    with pytest.raises(SizingError, match=re.escape(message)):
        mi_ota.narrowest_finger("nfet", 2.0, 4, 1e-7, "tt", "pair")


def test_least_positive_finger_gm_over_id_is_read_and_passed_over(monkeypatch):
    monkeypatch.setattr(devices, "diode", spoiled_diode(5e-324))
    assert mi_ota.narrowest_finger("nfet", 2.0, 4, 1e-7, "tt", "pair")["w"] == 1.5


def test_unreadable_gm_over_id_past_the_pick_is_not_read(monkeypatch):
    monkeypatch.setattr(devices, "diode", spoiled_diode(math.nan, at=2.0))
    assert mi_ota.narrowest_finger("nfet", 2.0, 4, 1e-7, "tt", "pair")["w"] == 1.5


# VCM and output PMOS against the swing margins
def swing_table(low, high):
    """Margins at VCM 0.64 and 0.69 for two points, each a dict of device margins."""
    table = {}
    for point, (first, second) in {("ss_cold", 1.14): low, ("sf_cold", 1.14): high}.items():
        table[(*point, 0.64)] = first
        table[(*point, 0.69)] = second
    return table


@pytest.mark.parametrize("tight_first", [True, False], ids=["tight_at_ss_cold", "tight_at_sf_cold"])
@pytest.mark.parametrize("rising, falling", [("mt", "m1"), ("m1", "mt")],
                         ids=["tail_rises", "pair_rises"])
def test_vcm_balances_the_tail_against_the_pair(rising, falling, tight_first):
    # The two margins cross at 0.666 V, off the 5 mV grid. At 0.665 V the rising
    # margin is 0.4 mV short of the crossing and binds, and at 0.670 V the falling
    # one is 1.6 mV short, so 0.665 V wins with the rising device binding.
    tight = ({rising: 0.090, falling: 0.1108}, {rising: 0.110, falling: 0.0908})
    loose = ({"mt": 0.150, "m1": 0.150}, {"mt": 0.150, "m1": 0.150})
    table = swing_table(tight, loose) if tight_first else swing_table(loose, tight)
    vcm, margin, point, device = mi_ota.best_vcm(table)
    assert vcm == pytest.approx(0.665)
    assert margin == pytest.approx(0.100)
    assert point == (("ss_cold" if tight_first else "sf_cold"), 1.14)
    assert device == rising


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
    assert result["zero_segment_l"] <= devices.RESISTOR_SEGMENT_MAX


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
    deck = "* broken deck\nr1 a 0 1k\nv1 a 0 1\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    message = r"(?s)^ngspice exited 1 on .*deck\.sp: .*unknown subckt: x1 a b nosuchcell"
    with pytest.raises(kit.SpiceError, match=message):
        kit.run(deck)


# a deck that prints r = 1000 wherever ngspice is found
SOUND_DECK = "* sound deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet r = v(a)/abs(i(v1))\nprint r\n.endc\n.end\n"


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(kit.SpiceError, match="^ngspice is not on PATH$"):
        kit.run(SOUND_DECK, tmp_path / "run")


def test_sound_deck_runs_with_ngspice_on_path(tmp_path):
    assert kit.run(SOUND_DECK, tmp_path) == {"r": pytest.approx(1000.0, rel=1e-9)}


# run time limit
def timed_out(limits):
    # stand in for subprocess.run with a run that times out, noting the limit it was given
    def run(command, **options):
        limits.append(options["timeout"])
        raise subprocess.TimeoutExpired(command, options["timeout"])
    return run


@pytest.mark.parametrize("options, limit", [({}, 1800), ({"limit": 5}, 5), ({"limit": 0.5}, 0.5)],
                         ids=["default", "five", "half"])
@pytest.mark.parametrize("folder", [True, False], ids=["own_folder", "scratch_folder"])
def test_run_over_its_time_limit_fails(tmp_path, monkeypatch, options, limit, folder):
    limits = []
    monkeypatch.setattr(kit.subprocess, "run", timed_out(limits))
    where = tmp_path if folder else None
    with pytest.raises(kit.SpiceError, match=rf"^ngspice ran over {limit:g} s on \S+slow\.sp$"):
        kit.run(SOUND_DECK, where, "slow", **options)
    assert limits == [limit]


def test_missing_printed_value_fails():
    with pytest.raises(kit.SpiceError, match="no value for gm"):
        kit.require({"id": 1.0}, "id", "gm")


# schematic writer
@pytest.fixture(scope="module")
def sized():
    return mi_ota.size()


@pytest.fixture(scope="module")
def written(sized, tmp_path_factory):
    # write through main with the sized design in place of a second sizing run
    folder = tmp_path_factory.mktemp("mi_ota")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(mi_ota, "size", lambda: sized)
        assert mi_ota.main([str(folder)]) == 0
    return folder


def test_schematic_has_every_device_once(sized):
    text = mi_ota.schematic(sized)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    stacks = sum(2 * stack["pairs"] for stack in sized["stacks"].values())
    segments = sum(resistor["segments"] for resistor in sized["resistors"].values())
    expected = len(sized["devices"]) + len(sized["capacitors"]) + segments + stacks
    assert len(lines) == expected
    assert text.splitlines()[1] == ".subckt mi_ota " + " ".join(mi_ota.PORTS)


def read_design(path):
    # refuse NaN and infinity, which the layout's JSON reader cannot parse
    def refuse(constant):
        pytest.fail(f"{path} holds {constant}")
    return json.loads(path.read_text(), parse_constant=refuse)


def test_written_json_reads_back_as_the_design(sized, written):
    data = read_design(written / "mi_ota.json")
    print(f"read {len(data)} top-level fields from {written / 'mi_ota.json'}", flush=True)
    assert data == sized
    assert mi_ota.schematic(data) == mi_ota.schematic(sized)


def test_written_spice_is_the_schematic(sized, written):
    assert (written / "mi_ota.spice").read_text() == mi_ota.schematic(sized)


# Fields the layout script and the schematic writer read, by group
NUMBER, COUNT, NAME = "number", "count", "name"
GROUPS = {
    "devices": ({"mb", "mt", "m6", "m1", "m2", "m3", "m4", "m5"},
                {"kind": NAME, "w": NUMBER, "l": NUMBER, "m": COUNT, "d": NAME, "g": NAME, "s": NAME, "b": NAME}),
    "capacitors": ({"cp1", "cp2", "cn1", "cn2", "cc", "cac"},
                   {"top": NAME, "bottom": NAME, "side": NUMBER, "m": COUNT}),
    "stacks": ({"rp1", "rp2", "rn1", "rn2", "rab"},
               {"a": NAME, "b": NAME, "pairs": COUNT, "w": NUMBER, "l": NUMBER}),
    "resistors": ({"rz"}, {"a": NAME, "b": NAME, "sub": NAME, "w": NUMBER, "l": NUMBER, "segments": COUNT}),
}


def field_problem(value, kind):
    if kind == NAME:
        return None if isinstance(value, str) and value else f"{value!r} is not a name"
    if kind == COUNT:
        # a count written as 12.0 would name the stack well rp1_12.0 in the layout
        return None if type(value) is int and value >= 1 else f"{value!r} is not a whole count"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return f"{value!r} is not a number"
    return None if math.isfinite(value) and value > 0 else f"{value!r} is not a positive finite number"


def design_problems(data):
    problems = []

    # check the top level
    if data.get("ports") != mi_ota.PORTS:
        problems.append(f"ports {data.get('ports')!r}")
    for key in ("vcm", "ibias"):
        problem = field_problem(data.get(key), NUMBER)
        if problem:
            problems.append(f"{key}: {problem}")

    # check each group entry
    for group, (names, fields) in GROUPS.items():
        entries = data.get(group, {})
        if set(entries) != names:
            problems.append(f"{group} holds {sorted(entries)}, expected {sorted(names)}")
        for name in sorted(names & set(entries)):
            for field, kind in fields.items():
                if field not in entries[name]:
                    problems.append(f"{group} {name} has no {field}")
                    continue
                problem = field_problem(entries[name][field], kind)
                if problem:
                    problems.append(f"{group} {name} {field}: {problem}")
    if problems:
        return problems

    # check the matches the layout draws on
    transistors, capacitors, stacks = data["devices"], data["capacitors"], data["stacks"]
    if any(transistors[name]["kind"] not in devices.MODEL for name in transistors):
        problems.append("a device kind is neither nfet nor pfet")
    if transistors["m1"]["m"] != transistors["m2"]["m"]:
        problems.append("m1 and m2 have different finger counts")
    for name in ("rp2", "rn1", "rn2"):
        if any(stacks[name][key] != stacks["rp1"][key] for key in ("pairs", "w", "l")):
            problems.append(f"stack {name} differs from rp1")
    for name in ("cp2", "cn1", "cn2"):
        if any(capacitors[name][key] != capacitors["cp1"][key] for key in ("side", "m")):
            problems.append(f"capacitor {name} differs from cp1")
    for name in ("cc", "cac"):
        if capacitors[name]["m"] != 1:
            problems.append(f"capacitor {name} has {capacitors[name]['m']} units, the layout draws one")
    return problems


def test_written_json_holds_the_fields_the_layout_reads(written):
    assert design_problems(read_design(written / "mi_ota.json")) == []


def garble(data, group, name, field, value):
    data = json.loads(json.dumps(data))
    if value is None:
        del data[group][name][field]
    else:
        data[group][name][field] = value
    return data


@pytest.mark.parametrize("group, name, field, value, message", [
    ("stacks", "rp1", "pairs", 12.0, "rp1 pairs: 12.0 is not a whole count"),
    ("devices", "m5", "m", True, "m5 m: True is not a whole count"),
    ("devices", "m1", "w", "2.5", "m1 w: '2.5' is not a number"),
    ("capacitors", "cc", "side", 0.0, "cc side: 0.0 is not a positive"),
    ("resistors", "rz", "sub", None, "rz has no sub"),
    ("devices", "m3", "d", "", "m3 d: '' is not a name"),
    ("capacitors", "cn2", "side", 99.9, "cn2 differs from cp1"),
    ("devices", "m2", "m", 999, "m1 and m2 have different finger counts"),
    ("devices", "m4", "kind", "pmos", "neither nfet nor pfet"),
], ids=["pairs_as_float", "count_as_bool", "width_as_text", "zero_side", "missing_field", "empty_net_name",
        "unmatched_cg", "unmatched_pair", "unknown_kind"])
def test_garbled_design_is_caught(written, group, name, field, value, message):
    data = garble(read_design(written / "mi_ota.json"), group, name, field, value)
    problems = design_problems(data)
    print(f"{group} {name} {field}: {problems}", flush=True)
    assert any(message in problem for problem in problems)


def test_design_without_a_device_is_caught(written):
    data = read_design(written / "mi_ota.json")
    del data["devices"]["m6"]
    assert any("devices holds" in problem for problem in design_problems(data))


def test_json_with_nan_is_refused(tmp_path):
    path = tmp_path / "mi_ota.json"
    path.write_text(json.dumps({"vcm": math.nan}))
    with pytest.raises(pytest.fail.Exception, match="holds NaN"):
        read_design(path)


def test_resistor_string_runs_in_series():
    resistor = {"a": "n1", "b": "nz", "sub": "vss", "w": 0.35, "l": 16.0, "segments": 3}
    assert mi_ota.resistor_nodes("rz", resistor) == ["n1", "rz_1", "rz_2", "nz"]
    design = {"cell": "mi_ota", "ports": ["n1"], "devices": {}, "capacitors": {}, "stacks": {}, "resistors": {"rz": resistor}}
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


# aborted and short transients
# With the source past -1.5 V no voltage of a satisfies the node equation, so
# ngspice cuts the time step until it gives up at 5 us. The op after it leaves
# the run's exit status at 0.
ABORTED_DECK = """* transient without a solution after 5 us
v1 s 0 pwl(0 -3 10u 0)
r1 s a 1k
b1 0 a i = v(a) > 0.5 ? -2m : 2m
.control
tran 10n 10u
op
print v(a)
.endc
.end
"""

# The stop condition pauses the transient halfway without any error.
SHORT_DECK = """* transient paused at half its stop time
v1 s 0 pwl(0 0 10u 1)
r1 s a 1k
c1 a 0 1p
.control
stop when v(a) > 0.5
tran 10n 10u
let last = v(a)[length(v(a))-1]
print last
.endc
.end
"""


def test_aborted_transient_is_refused(tmp_path):
    with pytest.raises(kit.SpiceError, match="Timestep too small"):
        kit.run(ABORTED_DECK, tmp_path)
    assert "tran simulation(s) aborted" in (tmp_path / "deck.out").read_text()


def test_transient_that_stops_short_is_refused(tmp_path):
    with pytest.raises(kit.SpiceError, match=r"stopped at 5\.0028e-06 s, short of its stop time 1e-05 s"):
        kit.run(SHORT_DECK, tmp_path)


def test_whole_transient_gives_its_values_alone(tmp_path):
    values = kit.run(SHORT_DECK.replace("stop when v(a) > 0.5\n", ""), tmp_path)
    assert values == {"last": pytest.approx(0.99, abs=0.01)}
    assert "let tran_end_1 = time[length(time)-1]" in (tmp_path / "deck.sp").read_text().splitlines()


@pytest.mark.parametrize("line", ["tran simulation(s) aborted",
                                  'doAnalyses: TRAN:  Timestep too small; time = 5e-06, timestep = 1.25e-20',
                                  "Error: measure  aend  find(AT) : out of interval", "Note: Transient op started"],
                         ids=["aborted", "timestep", "error", "transient_op"])
def test_log_line_of_a_failed_analysis_is_refused(line):
    with pytest.raises(kit.SpiceError, match=re.escape(line)):
        kit.check_log(f"No. of Data Rows : 538\n{line}\nNote: Simulation executed from .control section\n", "deck.sp")


def test_clean_log_passes():
    kit.check_log("Initial Transient Solution\nNo. of Data Rows : 1008\ntran_end_1 = 1.000000e-05\n", "deck.sp")


@pytest.mark.parametrize("end, fails", [(1e-5 * (1 - 0.99e-6), False), (1e-5 * (1 - 1.01e-6), True)],
                         ids=["at_tolerance", "past_tolerance"])
def test_end_just_past_its_tolerance_fails(end, fails):
    values = {"tran_end_1": end, "x": 1.0}
    if fails:
        with pytest.raises(kit.SpiceError, match="short of its stop time 1e-05 s"):
            kit.check_ends(values, [("tran_end_1", 1e-5)], "deck.sp")
    else:
        kit.check_ends(values, [("tran_end_1", 1e-5)], "deck.sp")
        assert values == {"x": 1.0}


def test_missing_end_time_fails():
    with pytest.raises(kit.SpiceError, match="printed no end time for the transient to 0.0006 s"):
        kit.check_ends({"tran_end_1": 6e-4}, [("tran_end_1", 6e-4), ("tran_end_2", 6e-4)], "deck.sp")


def test_second_transient_is_followed_too():
    deck, stops = kit.timed_transients(".control\ntran 1u 200u\nwrdata a.txt v(a)\nTRAN 1n 5us 0 1n\n.endc\n")
    assert stops == [("tran_end_1", pytest.approx(2e-4)), ("tran_end_2", pytest.approx(5e-6))]
    assert deck.splitlines()[2:4] == ["let tran_end_1 = time[length(time)-1]", "print tran_end_1"]


def test_lines_outside_the_control_section_are_left_alone():
    text = "* tran bench\nvtran tran 0 1\n.control\nop\n.endc\n.end\n"
    assert kit.timed_transients(text) == (text, [])


@pytest.mark.parametrize("deck, message", [
    ("* card\n.tran 1u 1m\n.end\n", "as a card"),
    (".control\ntran 1u\n.endc\n", "gives no stop time"),
    (".control\ntran 1u {stop}\n.endc\n", "'{stop}' is not a SPICE number"),
    (".control\ntran 1u 1x\n.endc\n", "'1x' is not a SPICE number"),
], ids=["card", "no_stop", "expression", "unknown_scale"])
def test_transient_whose_end_cannot_be_checked_fails(deck, message):
    with pytest.raises(kit.SpiceError, match=re.escape(message)):
        kit.timed_transients(deck)


@pytest.mark.parametrize("text, value", [("2e-4", 2e-4), ("200u", 2e-4), ("200us", 2e-4), ("1meg", 1e6),
                                         (".5m", 5e-4), ("3MS", 3e-3), ("-1.5k", -1500.0)])
def test_spice_numbers_take_their_scale(text, value):
    assert kit.spice_number(text) == pytest.approx(value)


def test_sizing_swing_transient_has_its_stop_time_followed():
    design = {"cell": "mi_ota", "devices": {"m1": {"kind": "nfet", "d": "out", "g": "in", "s": "tail"}}}
    _, stops = kit.timed_transients(mi_ota.swing_deck("tt", 1.2, 0.665, design, "mi_ota.spice"))
    assert stops == [("tran_end_1", pytest.approx(2 / mi_ota.SIGNAL_FREQUENCY, rel=1e-6))]


def test_unparsed_printed_value_is_refused():
    deck = "* text value\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho width = wide\n.endc\n.end\n"
    with pytest.raises(kit.SpiceError, match="not a number"):
        kit.run(deck)
