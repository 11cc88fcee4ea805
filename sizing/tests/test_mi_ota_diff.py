# Differencing OTA sizing

import math

import numpy as np
import pytest

from sizing import budget, mi_ota_diff
from sizing.devices import SizingError

MARGIN_FLOOR = budget.PHASE_MARGIN_MIN + budget.PHASE_MARGIN_ALLOWANCE
BANDWIDTH_FLOOR = budget.BANDWIDTH_MIN * budget.BANDWIDTH_ALLOWANCE
LAG_CEILING = budget.DIFFERENCE_LAG_MAX / budget.LAG_ALLOWANCE


def entry(margin=80.0, bandwidth=2e6, lag=0.5, crossings=1):
    return {"phase_margin_deg": margin, "bandwidth_hz": bandwidth, "lag_deg": lag, "crossings": crossings,
            "unity_hz": 1e6}


# room of one case
def test_margin_just_under_its_floor_has_no_room():
    assert min(mi_ota_diff.shares(("tt", "high", "gate"), entry(margin=MARGIN_FLOOR - 0.01))) < 0
    assert min(mi_ota_diff.shares(("tt", "high", "gate"), entry(margin=MARGIN_FLOOR + 0.01))) > 0


def test_bandwidth_is_held_with_the_simulator_load_at_the_nominal_bias():
    low = entry(bandwidth=BANDWIDTH_FLOOR * 0.999)
    assert min(mi_ota_diff.shares(("tt", "nominal", "simulator"), low)) < 0
    assert min(mi_ota_diff.shares(("tt", "nominal", "gate"), low)) > 0
    assert min(mi_ota_diff.shares(("tt", "nominal", "simulator"), entry(bandwidth=BANDWIDTH_FLOOR * 1.001))) > 0


def test_lag_is_held_with_the_simulator_load_at_the_low_bias():
    high = entry(lag=LAG_CEILING * 1.001)
    assert min(mi_ota_diff.shares(("fs_hot", "low", "simulator"), high)) < 0
    assert min(mi_ota_diff.shares(("fs_hot", "nominal", "simulator"), high)) > 0
    assert min(mi_ota_diff.shares(("fs_hot", "low", "simulator"), entry(lag=LAG_CEILING * 0.999))) > 0


def test_two_crossings_leave_no_room():
    assert mi_ota_diff.shares(("tt", "low", "open"), entry(crossings=2)) == [-math.inf]


# room over the cases
@pytest.mark.parametrize("order", [0, 1])
def test_room_is_the_least_of_the_cases_in_either_order(order):
    cases = [(("tt", "high", "gate"), entry(margin=MARGIN_FLOOR * 1.2)),
             (("ff_hot", "high", "gate"), entry(margin=MARGIN_FLOOR * 1.05))]
    if order:
        cases.reverse()
    assert mi_ota_diff.room(dict(cases)) == pytest.approx(0.05)


# candidate pick
def candidate(total, share):
    return {"total": total, "compensation": {"room": share}}


@pytest.mark.parametrize("order", [0, 1])
def test_pick_takes_the_least_current_that_has_room(order):
    found = [candidate(1.0e-6, 0.02), candidate(0.8e-6, 0.01)]
    if order:
        found.reverse()
    assert mi_ota_diff.pick(found + [candidate(0.6e-6, -0.01), None])["total"] == pytest.approx(0.8e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_pick_takes_the_most_room_among_equal_currents(order):
    found = [candidate(0.8e-6, 0.01), candidate(0.8e-6, 0.03)]
    if order:
        found.reverse()
    assert mi_ota_diff.pick(found)["compensation"]["room"] == pytest.approx(0.03)


def test_pick_without_room_fails_with_the_best_room():
    with pytest.raises(SizingError, match=r"the best room is -0\.010"):
        mi_ota_diff.pick([candidate(0.8e-6, -0.02), candidate(1.0e-6, -0.01)])


def test_pick_of_nothing_fails():
    with pytest.raises(SizingError, match="no candidate"):
        mi_ota_diff.pick([None])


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
