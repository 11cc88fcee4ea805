# Differencing OTA sizing

import numpy as np
import pytest

from sizing import budget, mi_ota_diff
from sizing.devices import SizingError

MARGIN_FLOOR = budget.PHASE_MARGIN_MIN + budget.DIFFERENCE_MARGIN_ALLOWANCE
BANDWIDTH_FLOOR = budget.BANDWIDTH_MIN * budget.BANDWIDTH_ALLOWANCE
LAG_CEILING = budget.DIFFERENCE_LAG_MAX / budget.LAG_ALLOWANCE
ROW_LAG = budget.DIFFERENCE_LAG_MAX / budget.EXTRACTED_LAG_ALLOWANCE


def entry(margin=80.0, bandwidth=2e6, lag=0.5, crossings=1):
    return {"phase_margin_deg": margin, "bandwidth_hz": bandwidth, "lag_deg": lag, "crossings": crossings,
            "unity_hz": 1e6}


# floors of one model case
def test_margin_just_under_its_floor_fails():
    assert not mi_ota_diff.floors_met(("tt", "high", "gate"), entry(margin=MARGIN_FLOOR - 0.01))
    assert mi_ota_diff.floors_met(("tt", "high", "gate"), entry(margin=MARGIN_FLOOR + 0.01))


def test_bandwidth_is_held_with_the_simulator_load_at_the_nominal_bias():
    low = entry(bandwidth=BANDWIDTH_FLOOR * 0.999)
    assert not mi_ota_diff.floors_met(("tt", "nominal", "simulator"), low)
    assert mi_ota_diff.floors_met(("tt", "low", "simulator"), low)
    assert mi_ota_diff.floors_met(("tt", "nominal", "gate"), low)
    assert mi_ota_diff.floors_met(("tt", "nominal", "simulator"), entry(bandwidth=BANDWIDTH_FLOOR * 1.001))


def test_two_crossings_fail():
    assert not mi_ota_diff.floors_met(("tt", "low", "open"), entry(crossings=2))


# lag room of the model
@pytest.mark.parametrize("order", [0, 1])
def test_room_is_that_of_the_worst_lag_in_either_order(order):
    cases = [(("tt", "nominal", "simulator"), entry(lag=LAG_CEILING * 0.8)),
             (("fs_hot", "nominal", "simulator"), entry(lag=LAG_CEILING * 0.9)),
             (("fs_hot", "low", "simulator"), entry(lag=LAG_CEILING * 2)),
             (("fs_hot", "nominal", "gate"), entry(lag=LAG_CEILING * 2))]
    if order:
        cases.reverse()
    assert mi_ota_diff.room(dict(cases)) == pytest.approx(0.1)


def test_lag_just_over_its_ceiling_has_no_room():
    assert mi_ota_diff.room({("tt", "nominal", "simulator"): entry(lag=LAG_CEILING * 1.001)}) < 0
    assert mi_ota_diff.room({("tt", "nominal", "simulator"): entry(lag=LAG_CEILING * 0.999)}) > 0


def test_room_without_a_simulator_case_fails():
    with pytest.raises(SizingError, match="no case with the simulator's load"):
        mi_ota_diff.room({("tt", "nominal", "gate"): entry()})


# candidates
def test_candidates_run_from_the_least_current_and_the_densest_output_last():
    base = {"currents": {"unit": 24e-9}}
    found = mi_ota_diff.candidates(base, tails=(16, 12), outputs=(24, 18), densities=(1.5, 1.0))
    assert found[0] == (12, 18, 1.0)
    assert found[1] == (12, 18, 1.5)
    totals = [tail + output for tail, output, _ in found]
    assert totals == sorted(totals)


# schematic judgement
def runs(lags, bandwidths, low_lags):
    results = {(corner, "nominal"): {"lag_deg": lag, "bandwidth_hz": bandwidth}
               for corner, lag, bandwidth in zip(("tt", "fs_hot"), lags, bandwidths)}
    results.update({(corner, "low"): {"lag_deg": lag, "bandwidth_hz": 1e6}
                    for corner, lag in zip(("tt", "fs_hot"), low_lags)})
    return results


@pytest.mark.parametrize("order", [0, 1])
def test_judge_takes_the_worst_lag_and_the_least_bandwidth_in_either_order(order):
    lags, bandwidths = [0.5, 0.9], [1.5e6, 1.3e6]
    corners = ["tt", "fs_hot"]
    if order:
        lags.reverse()
        bandwidths.reverse()
        corners.reverse()
    verdict = mi_ota_diff.judge_difference(runs(lags, bandwidths, [0.6, 1.1]))
    assert verdict["lag_deg"] == pytest.approx(0.9) and verdict["lag_corner"] == corners[1]
    assert verdict["bandwidth_hz"] == pytest.approx(1.3e6) and verdict["bandwidth_corner"] == corners[1]
    assert verdict["low_bias_lag_deg"] == pytest.approx(1.1)
    assert verdict["passed"]


def test_judge_fails_a_lag_just_over_the_row_after_extraction():
    assert not mi_ota_diff.judge_difference(runs([0.5, ROW_LAG * 1.001], [2e6, 2e6], [2.0, 2.0]))["passed"]
    assert mi_ota_diff.judge_difference(runs([0.5, ROW_LAG * 0.999], [2e6, 2e6], [2.0, 2.0]))["passed"]


def test_judge_fails_a_bandwidth_just_under_its_floor():
    assert not mi_ota_diff.judge_difference(runs([0.5, 0.5], [2e6, BANDWIDTH_FLOOR * 0.999], [0.5, 0.5]))["passed"]
    assert mi_ota_diff.judge_difference(runs([0.5, 0.5], [2e6, BANDWIDTH_FLOOR * 1.001], [0.5, 0.5]))["passed"]


def test_judge_without_a_low_bias_run_fails():
    results = {key: value for key, value in runs([0.5, 0.5], [2e6, 2e6], [0.5, 0.5]).items() if key[1] != "low"}
    with pytest.raises(SizingError, match="no case at the low bias"):
        mi_ota_diff.judge_difference(results)


# loads
def test_simulator_load_is_r0_in_series_with_its_capacitor():
    load = mi_ota_diff.LOADS["simulator"]
    s = 2j * np.pi * np.array([1.0, 1e9])
    value = mi_ota_diff.admittance(load)(s)
    assert value[0] == pytest.approx(s[0] * budget.SIMULATOR_C, rel=1e-3)
    assert value[1].real == pytest.approx(1 / budget.R0, rel=1e-3)


def test_light_loads_have_no_conductance():
    s = 2j * np.pi * np.array([1.0, 1e6])
    for name in ("gate", "open"):
        assert not np.any(mi_ota_diff.admittance(mi_ota_diff.LOADS[name])(s))
