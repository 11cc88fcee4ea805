# Bias reference sizing tests

import json
import math
from pathlib import Path

import pytest

from sizing import bias, budget, devices, kit
from sizing.devices import SizingError

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "build" / "bias" / "bias.json"
FACTORS = budget.TRIM_FACTORS


# trim table
def test_trim_table_spans_its_range():
    assert len(FACTORS) == 8
    assert FACTORS[0] == pytest.approx(0.640)
    assert FACTORS[-1] == pytest.approx(1.550, abs=5e-4)
    assert max(FACTORS[code] / FACTORS[code - 1] for code in range(1, 8)) < 1.14


# nearest code
@pytest.mark.parametrize("side, code", [(-1e-6, 3), (1e-6, 4)], ids=["just_under_midpoint", "just_over_midpoint"])
def test_code_either_side_of_a_midpoint(side, code):
    middle = (FACTORS[3] + FACTORS[4]) / 2
    assert bias.nearest_code(middle + side) == code


def test_code_tie_goes_to_the_lower_code():
    assert bias.nearest_code(1.5, factors=(1.0, 2.0)) == 0


@pytest.mark.parametrize("need", [0.0, -1.0, math.nan, math.inf, None, "1.0", True],
                         ids=["zero", "negative", "nan", "inf", "none", "text", "bool"])
def test_unreadable_need_fails(need):
    with pytest.raises(SizingError, match="not a positive number"):
        bias.nearest_code(need)


def test_codes_of_the_kit_corners():
    # The table is worked out from the kit, so a changed kit shows here first.
    table = bias.nominal_codes()
    codes = {corner: entry["code"] for corner, entry in table.items()}
    print(f"codes {codes}", flush=True)
    assert codes == {"tt": 4, "ss_cold": 1, "ff_hot": 6, "sf_cold": 4, "fs_hot": 3}


# core NMOS finger against the weak-inversion ceiling
def finger_diode(ratios, ceiling=30.0):
    def diode(kind, w, l, current, corner, vdd=1.2):
        ratio = ceiling if w == bias.CEILING_WIDTH else ratios.get(w / bias.UNIT_FINGERS, 20.0)
        return {"gm_over_id": ratio}
    return diode


@pytest.mark.parametrize("ratio, picked", [(27.0 * (1 - 1e-9), 2.0), (27.0, 1.5)], ids=["just_under", "at_limit"])
def test_finger_either_side_of_ninety_percent(monkeypatch, ratio, picked):
    monkeypatch.setattr(devices, "diode", finger_diode({1.5: ratio, 2.0: 29.0}))
    assert bias.weak_finger(48e-9)["w"] == picked


@pytest.mark.parametrize("value", [math.nan, 0.0, -27.0, None, True], ids=["nan", "zero", "negative", "none", "bool"])
def test_unreadable_finger_gm_over_id_fails(monkeypatch, value):
    monkeypatch.setattr(devices, "diode", finger_diode({1.0: value}))
    with pytest.raises(SizingError, match="gm/Id reads"):
        bias.weak_finger(48e-9)


def test_no_finger_near_the_ceiling_fails(monkeypatch):
    monkeypatch.setattr(devices, "diode", finger_diode({}))
    with pytest.raises(SizingError, match="no NMOS finger"):
        bias.weak_finger(48e-9)


# start-up branch once running
@pytest.mark.parametrize("kick, fails", [(0.48e-9, False), (0.48e-9 * (1 + 1e-6), True), (math.nan, True)],
                         ids=["at_limit", "just_over", "nan"])
def test_start_up_leak_just_over_one_percent_fails(kick, fails):
    if fails:
        with pytest.raises(SizingError, match="start-up branch carries"):
            bias.check_leak(kick, 48e-9, "ff_hot")
    else:
        bias.check_leak(kick, 48e-9, "ff_hot")


# PMOS length against the output drift
def drift_table(changes):
    return lambda length, corner: changes[length].get(corner, 0.0)


@pytest.mark.parametrize("change, picked", [(0.01 - 1e-6, 4.0), (0.01, 6.0), (-0.01 - 1e-6, 6.0)],
                         ids=["just_under", "at_limit", "negative_just_over"])
def test_length_either_side_of_the_drift_limit(change, picked):
    changes = {4.0: {"ss_cold": change}, 6.0: {"ss_cold": 0.001}}
    length, corner, _ = bias.shortest_length(drift_table(changes), lengths=(6.0, 4.0))
    assert length == picked


@pytest.mark.parametrize("first, second", [(0.012, 0.005), (0.005, 0.012)], ids=["tt_worse", "ff_hot_worse"])
def test_length_names_the_worse_corner_in_either_order(first, second):
    changes = {4.0: {"tt": first, "ff_hot": second}, 6.0: {"tt": first / 2, "ff_hot": second / 2}}
    length, corner, change = bias.shortest_length(drift_table(changes), lengths=(4.0, 6.0),
                                                  corners=("tt", "ff_hot"))
    assert length == 6.0
    assert corner == ("tt" if first > second else "ff_hot")
    assert change == max(first, second) / 2


def test_no_length_within_the_drift_fails():
    with pytest.raises(SizingError, match="no PMOS length"):
        bias.shortest_length(lambda length, corner: 0.02, lengths=(2.0, 8.0))


def test_unreadable_drift_fails(monkeypatch):
    monkeypatch.setattr(kit, "run", lambda deck: {"low": 4.8e-8, "high": -4.8e-8})
    with pytest.raises(SizingError, match="mirror output"):
        bias.output_drift(1.0, 6.0, "tt")


def test_missing_drift_value_fails(monkeypatch):
    monkeypatch.setattr(kit, "run", lambda deck: {"low": 4.8e-8})
    with pytest.raises(kit.SpiceError, match="no value for high"):
        bias.output_drift(1.0, 6.0, "tt")


# ratio K against the offset sensitivity
def ratio_points(sensitivities):
    def evaluate(ratio):
        return {"ratio": ratio, "ohm": 1e6, "drop": 0.06, "law": 1.1, "sensitivity": sensitivities[ratio]}
    return evaluate


@pytest.mark.parametrize("value, picked", [(0.015 - 1e-6, 6), (0.015, 8), (-0.015 - 1e-6, 8)],
                         ids=["just_under", "at_limit", "negative_just_over"])
def test_ratio_either_side_of_the_sensitivity_limit(value, picked):
    point = bias.choose_ratio(ratio_points({6: value, 8: 0.013}), ratios=(8, 6))
    assert point["ratio"] == picked


def test_odd_ratio_fails():
    with pytest.raises(SizingError, match="K = 5 is odd"):
        bias.choose_ratio(ratio_points({5: 0.01}), ratios=(5,))


def test_no_ratio_within_the_sensitivity_fails():
    with pytest.raises(SizingError, match="no K up to 8"):
        bias.choose_ratio(ratio_points({4: 0.02, 8: 0.016}), ratios=(4, 8))


# resistance bisection
def test_tune_meets_a_falling_current():
    resistor = bias.tune(lambda ohm: 0.06 / ohm, 48e-9, 3e5, 5e6)
    assert resistor == pytest.approx(0.06 / 48e-9, rel=2e-4)


@pytest.mark.parametrize("low, high", [(1.3e6, 5e6), (3e5, 1.2e6)], ids=["target_under_range", "target_over_range"])
def test_tune_without_a_bracket_fails(low, high):
    with pytest.raises(SizingError, match="not bracketed"):
        bias.tune(lambda ohm: 0.06 / ohm, 48e-9, low, high)


# string segments
def test_taps_sit_at_the_trim_factors():
    plan = bias.segment_plan(1e6)
    total = 0.0
    for (resistance, tap), factor in zip(plan, FACTORS):
        total += resistance
        assert total == pytest.approx(factor * 1e6)
    assert [tap for _, tap in plan] == bias.TAPS


@pytest.mark.parametrize("nominal", [0.0, -1e6], ids=["zero", "negative"])
def test_nonpositive_nominal_fails(nominal):
    with pytest.raises(SizingError, match="must be positive"):
        bias.segment_plan(nominal)


def test_falling_factors_fail():
    with pytest.raises(SizingError, match="must rise"):
        bias.segment_plan(1e6, factors=(0.64, 0.8, 0.7))


@pytest.mark.parametrize("length, parts", [(10.0 - 0.01, 1), (10.0 + 0.01, 2)], ids=["just_under", "just_over"])
def test_step_splits_just_past_the_segment_limit(length, parts):
    # 1 kOhm per um with no ends
    segments = bias.segment_lengths([(length * 1e3, "rtap0")], 1e3, 0.0)
    assert len(segments) == parts
    assert [segment["b"] for segment in segments][-1] == "rtap0"
    assert sum(segment["l"] for segment in segments) == pytest.approx(length, abs=0.01)


def test_segments_chain_from_vss_through_every_tap():
    segments = bias.segment_lengths(bias.segment_plan(1.25e6), 7376.0, -213.0)
    assert segments[0]["a"] == "vss"
    for below, above in zip(segments, segments[1:]):
        assert above["a"] == below["b"]
    assert [segment["b"] for segment in segments if segment["b"].startswith("rtap")] == bias.TAPS
    assert max(segment["l"] for segment in segments) <= bias.SEGMENT_MAX


def test_segment_under_a_micrometre_fails():
    with pytest.raises(SizingError, match="um long"):
        bias.segment_lengths([(900.0, "rtap0")], 1e3, 0.0)


# kick capacitor against its coupling
@pytest.mark.parametrize("share, picked", [(0.95 - 1e-6, 8.0), (0.95, 7.0)], ids=["just_under", "at_limit"])
def test_side_either_side_of_the_coupling_floor(share, picked):
    shares = {7.0: share, 8.0: 0.97}
    side, _, _ = bias.smallest_side(lambda side, corner: shares[side], sides=(8.0, 7.0), corners=("tt",))
    assert side == picked


@pytest.mark.parametrize("first, second", [(0.94, 0.99), (0.99, 0.94)], ids=["tt_worse", "fs_hot_worse"])
def test_side_follows_the_worse_corner_in_either_order(first, second):
    shares = {("tt", 6.0): first, ("fs_hot", 6.0): second, ("tt", 7.0): 0.96, ("fs_hot", 7.0): 0.96}
    side, corner, share = bias.smallest_side(lambda side, corner: shares[corner, side], sides=(6.0, 7.0),
                                             corners=("tt", "fs_hot"))
    assert (side, corner, share) == (7.0, "tt", 0.96)


def test_no_side_that_couples_enough_fails():
    with pytest.raises(SizingError, match="no MIM side"):
        bias.smallest_side(lambda side, corner: 0.5, sides=(2.0, 30.0), corners=("tt",))


# running check
def point(least=48e-9, node=0.5):
    outputs = {net: 48e-9 for net in bias.OUTPUTS}
    outputs["out5"] = least
    return {"outputs": outputs, "nodes": {"xdut.pd": node, "xdut.ng": 0.35}}


@pytest.mark.parametrize("least, dead", [(4.8e-9 * (1 - 1e-6), True), (4.8e-9, False)],
                         ids=["just_under", "at_limit"])
def test_dead_reference_just_under_a_tenth_fails(least, dead):
    if dead:
        with pytest.raises(SizingError, match="dead"):
            bias.check_running(point(least), 1.2)
    else:
        bias.check_running(point(least), 1.2)


@pytest.mark.parametrize("node, off", [(-0.3 - 1e-6, True), (-0.3, False), (1.5, False), (1.5 + 1e-6, True)],
                         ids=["under_just_past", "under_at", "over_at", "over_just_past"])
def test_node_off_the_rails_fails(node, off):
    if off:
        with pytest.raises(SizingError, match="off the rails"):
            bias.check_running(point(node=node), 1.2)
    else:
        bias.check_running(point(node=node), 1.2)


def test_missing_output_fails():
    broken = point()
    del broken["outputs"]["out9"]
    with pytest.raises(SizingError, match="no current for out9"):
        bias.check_running(broken, 1.2)


def test_nodesets_of_no_node_fail():
    with pytest.raises(SizingError, match="no node voltage"):
        bias.nodesets(bias.node_voltages({"vdd": 1.2, "vsense_out1#branch": 4.8e-8, "@m.x1[id]": 1e-9}))


def test_string_that_never_settles_fails(monkeypatch):
    design = bias.assemble({"w": 3.0, "l": 2.0}, {"w": 1.0, "l": 6.0}, 8, [], 7.0, 1.25e6,
                           {"tt": {"code": 4}})
    monkeypatch.setattr(bias, "operating_point",
                        lambda design, corner, code: {"outputs": {net: 60e-9 for net in bias.OUTPUTS}})
    monkeypatch.setattr(bias, "segment_lengths", lambda plan, slope, ends: [])
    with pytest.raises(SizingError, match="did not settle"):
        bias.trim_string(design, 4, 7376.0, 0.0)


# schematic of the present sizing
@pytest.fixture(scope="module")
def design():
    if not DESIGN.is_file():
        pytest.fail(f"{DESIGN} is missing; run make sizing first")
    return json.loads(DESIGN.read_text())


def test_schematic_ports_and_kit_devices(design):
    text = bias.schematic(design)
    lines = text.splitlines()
    assert lines[1].split() == [".subckt", "bias", *bias.PORTS]
    for line in lines[2:-1]:
        fields = line.split()
        model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
        assert fields[0].startswith("X")
        if any(field.startswith("m=") for field in fields):
            assert model in (bias.NFET, bias.PFET, bias.CAPACITOR)


def test_running_schematic_gives_its_current_at_tt(design, tmp_path):
    # The second solve of the schematic meets 48 nA at tt within the sizing's tolerance.
    netlist = tmp_path / "bias.spice"
    netlist.write_text(bias.schematic(design))
    code = design["codes"]["tt"]
    result = bias.running_point(kit.header("tt"), netlist, code, budget.VDD, design["load"], tmp_path)
    outputs = result["outputs"]
    print(f"outputs {min(outputs.values()) * 1e9:.2f} to {max(outputs.values()) * 1e9:.2f} nA", flush=True)
    assert min(outputs.values()) == pytest.approx(budget.BIAS_INPUT, rel=bias.CURRENT_TOLERANCE)
    assert max(outputs.values()) == pytest.approx(budget.BIAS_INPUT, rel=bias.CURRENT_TOLERANCE)
