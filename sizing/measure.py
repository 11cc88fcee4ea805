# Measurements of simulated sweeps

import math
from collections.abc import Mapping
from pathlib import Path

import numpy as np

HALF_POWER_DB = 3.0103


class MeasureError(ValueError):
    """The data cannot give a sound figure."""


def _fail(message):
    raise MeasureError(message)


def _array(name, values, length=None):
    try:
        array = np.asarray(values)
    except Exception as error:
        _fail(f"{name}: cannot be read as an array ({error})")
    if array.dtype.kind not in "biufc":
        _fail(f"{name}: holds {array.dtype} values, expected numbers")
    if array.ndim != 1:
        _fail(f"{name}: has {array.ndim} dimensions, expected 1")
    if array.size == 0:
        _fail(f"{name}: is empty")
    if length is not None and array.size != length:
        _fail(f"{name}: has {array.size} points, expected {length} to match the scale")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        _fail(f"{name}: value {array[bad[0]]} at index {bad[0]} is not finite")
    if array.dtype.kind == "c":
        return array.astype(complex)
    return array.astype(float)


def _scale(name, values, positive):
    array = _array(name, values)
    if array.dtype.kind == "c":
        _fail(f"{name}: is complex, expected a real scale")
    if array.size < 2:
        _fail(f"{name}: has {array.size} point, at least 2 are needed")
    step = np.diff(array)
    if np.any(step <= 0):
        index = int(np.flatnonzero(step <= 0)[0])
        _fail(f"{name}: not strictly increasing at index {index + 1} "
              f"({array[index]:g} then {array[index + 1]:g})")
    if positive and array[0] <= 0:
        _fail(f"{name}: starts at {array[0]:g}, a log axis needs positive values")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        _fail(f"{name}: {value!r} is not a number")
    if not math.isfinite(number):
        _fail(f"{name}: {number} is not finite")
    return number


def _bracket(freq, at_hz, name):
    """Return (i, j, w) so that a value at at_hz is y[i] + w * (y[j] - y[i]) on log f."""
    at_hz = _number(name, at_hz)
    if at_hz < freq[0] or at_hz > freq[-1]:
        _fail(f"{name} = {at_hz:g} Hz is outside the sweep {freq[0]:g} Hz to {freq[-1]:g} Hz")
    j = int(np.searchsorted(freq, at_hz, side="left"))
    if freq[j] == at_hz:
        return j, j, 0.0
    i = j - 1
    w = (math.log(at_hz) - math.log(freq[i])) / (math.log(freq[j]) - math.log(freq[i]))
    return i, j, w


def _at(values, bracket):
    i, j, w = bracket
    return values[i] + w * (values[j] - values[i])


def _log_magnitude(values, indices, name, freq):
    magnitude = np.abs(values[list(indices)])
    if np.any(magnitude == 0):
        index = indices[int(np.flatnonzero(magnitude == 0)[0])]
        _fail(f"{name}: is zero at {freq[index]:g} Hz, its log magnitude is undefined")
    return np.log10(magnitude)


def _fall_through(log_freq, level_values, level):
    """Log frequency of the first fall of level_values to level, or None."""
    for k in range(1, len(level_values)):
        if level_values[k] <= level < level_values[k - 1]:
            fraction = (level - level_values[k - 1]) / (level_values[k] - level_values[k - 1])
            return log_freq[k - 1] + fraction * (log_freq[k] - log_freq[k - 1])
    return None


def read_wrdata(path, names, complex_data):
    """Read an ngspice wrdata file as (scale, {name: array}).

    Every vector takes a (scale, value) column pair, or a (scale, real, imag)
    triple when complex_data is true. The file must hold exactly the vectors
    in names, in that order, with no vector-name header (wr_vecnames unset)
    and one scale column per vector (wr_singlescale unset).
    """
    if isinstance(names, str):
        _fail(f"read_wrdata: names must be a list of vector names, not the string {names!r}")
    names = list(names)
    if not names:
        _fail("read_wrdata: no vector names given")
    if len(set(names)) != len(names):
        _fail(f"read_wrdata: vector names repeat in {names}")
    width = 3 if complex_data else 2
    columns = width * len(names)
    kind = "complex" if complex_data else "real"

    # read the rows
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        _fail(f"{path}: cannot be read ({error.strerror or error})")
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        _fail(f"{path}: is empty")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            _fail(f"{path}:{number}: blank line inside the data")
        if len(fields) != columns:
            _fail(f"{path}:{number}: has {len(fields)} fields, expected {columns} "
                  f"for {len(names)} {kind} vectors")
        row = []
        for field in fields:
            try:
                row.append(float(field))
            except ValueError:
                hint = " (a wr_vecnames header?)" if number == 1 else ""
                _fail(f"{path}:{number}: field {field!r} is not a number{hint}")
        rows.append(row)
    data = np.array(rows, dtype=float)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        _fail(f"{path}:{row + 1}: field {column + 1} is {data[row, column]}, not a finite number")

    # check every scale column
    scale = data[:, 0]
    for index, name in enumerate(names):
        column = data[:, index * width]
        if not np.array_equal(column, scale):
            row = int(np.flatnonzero(column != scale)[0])
            _fail(f"{path}:{row + 1}: scale column of {name} reads {float(column[row])!r}, "
                  f"the first scale column reads {float(scale[row])!r}")

    # split the vectors
    vectors = {}
    for index, name in enumerate(names):
        first = index * width + 1
        if complex_data:
            vectors[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            vectors[name] = data[:, first].copy()
    return scale.copy(), vectors


def loop_crossing(freq, loop):
    """Unity crossing of a loop gain L(f) as a dict of unity_hz, phase_margin_deg, crossings.

    L must be large and positive real at the first point (negative feedback).
    The first fall of |L| through 1 is reported, and crossings counts every
    passage of |L| through 1 in either direction so that a loop gain that
    crosses more than once can be caught.
    """
    freq = _scale("loop_crossing freq", freq, positive=True)
    loop = _array("loop_crossing loop", loop, length=freq.size)
    magnitude = np.abs(loop)

    # check the low-frequency loop
    if not magnitude[0] > 1:
        _fail(f"loop_crossing: |L| = {magnitude[0]:g} at the first point {freq[0]:g} Hz, "
              f"expected above 1")
    if not loop.real[0] > 0:
        _fail(f"loop_crossing: L at {freq[0]:g} Hz has phase "
              f"{math.degrees(np.angle(loop[0])):.1f} deg, expected positive real "
              f"(check the loop sign)")

    # count passages through unity
    above = magnitude > 1
    crossings = int(np.count_nonzero(above[1:] != above[:-1]))
    if crossings == 0:
        _fail(f"loop_crossing: |L| never falls to 1 inside the sweep (|L| = "
              f"{magnitude[-1]:g} at {freq[-1]:g} Hz)")

    # interpolate the first fall
    k = int(np.flatnonzero(~above)[0])
    before, after = _log_magnitude(loop, (k - 1, k), "loop_crossing loop", freq)
    fraction = before / (before - after)
    log_unity = math.log10(freq[k - 1]) + fraction * math.log10(freq[k] / freq[k - 1])

    # unwrap phase from the first point
    # A sweep that moves the phase by 180 deg or more between two points is
    # unwrapped wrongly, so the sweep must be dense near the crossing.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return {"unity_hz": float(10 ** log_unity),
            "phase_margin_deg": float(180.0 + phase_unity),
            "crossings": crossings}


def _quotient(numerator, denominator, freq, name):
    zero = np.flatnonzero(denominator == 0)
    if zero.size:
        _fail(f"{name}: denominator is zero at {freq[zero[0]]:g} Hz")
    with np.errstate(all="ignore"):
        quotient = numerator / denominator
    bad = np.flatnonzero(~np.isfinite(quotient))
    if bad.size:
        _fail(f"{name}: quotient overflows at {freq[bad[0]]:g} Hz")
    return quotient


def voltage_injection(freq, out, fb):
    """Tv = -out / fb with 1 V injected in series from out to fb."""
    freq = _scale("voltage_injection freq", freq, positive=True)
    out = _array("voltage_injection out", out, length=freq.size)
    fb = _array("voltage_injection fb", fb, length=freq.size)
    return _quotient(-out, fb, freq, "voltage_injection -out / fb")


def current_injection(freq, current):
    """Ti = ix / (1 - ix) with 1 A injected into fb and ix the part that flows on to out."""
    freq = _scale("current_injection freq", freq, positive=True)
    current = _array("current_injection current", current, length=freq.size)
    return _quotient(current, 1 - current, freq, "current_injection ix / (1 - ix)")


def double_injection(freq, tv, ti):
    """Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) from Middlebrook's two injections.

    For a forward path -A v with output impedance Zo into an input impedance Zin,
    Tv = A + Zo / Zin and Ti = (1 + A) Zin / Zo, and T is A Zin / (Zin + Zo).
    """
    freq = _scale("double_injection freq", freq, positive=True)
    tv = _array("double_injection tv", tv, length=freq.size)
    ti = _array("double_injection ti", ti, length=freq.size)
    return _quotient(tv * ti - 1, tv + ti + 2, freq, "double_injection (Tv Ti - 1) / (Tv + Ti + 2)")


def loop_from_closed(freq, out, source):
    """Loop gain H / (1 - H) of a unity-feedback loop from its closed-loop gain H = out / source."""
    freq = _scale("loop_from_closed freq", freq, positive=True)
    out = _array("loop_from_closed out", out, length=freq.size)
    source = _array("loop_from_closed source", source, length=freq.size)
    closed = _quotient(out, source, freq, "loop_from_closed H = out / source")
    return _quotient(closed, 1 - closed, freq, "loop_from_closed H / (1 - H)")


def dc_gain_db(freq, out, diff_in, at_hz):
    """Gain 20 log10 |out / diff_in| at at_hz, interpolated on log |gain| against log f."""
    freq = _scale("dc_gain_db freq", freq, positive=True)
    out = _array("dc_gain_db out", out, length=freq.size)
    diff_in = _array("dc_gain_db diff_in", diff_in, length=freq.size)
    bracket = _bracket(freq, at_hz, "dc_gain_db at_hz")
    indices = bracket[:2]

    for index in indices:
        if diff_in[index] == 0:
            _fail(f"dc_gain_db: diff_in is zero at {freq[index]:g} Hz")
    log_out = _log_magnitude(out, indices, "dc_gain_db out", freq)
    log_in = _log_magnitude(diff_in, indices, "dc_gain_db diff_in", freq)
    log_gain = log_out - log_in
    return float(20.0 * (log_gain[0] + bracket[2] * (log_gain[1] - log_gain[0])))


def bandwidth_3db(freq, gain, ref_hz):
    """First frequency above ref_hz where |gain| is 3.0103 dB below its value at ref_hz."""
    freq = _scale("bandwidth_3db freq", freq, positive=True)
    gain = _array("bandwidth_3db gain", gain, length=freq.size)
    i, j, w = _bracket(freq, ref_hz, "bandwidth_3db ref_hz")

    # find the reference level
    ref_db = 20.0 * _at(_log_magnitude(gain, (i, j), "bandwidth_3db gain", freq), (0, 1, w))
    target_db = ref_db - HALF_POWER_DB

    # build the curve from ref_hz upward
    start = j + 1 if i == j else j
    log_freq = [math.log10(float(ref_hz))]
    curve = [ref_db]
    for index in range(start, freq.size):
        magnitude = abs(gain[index])
        if magnitude == 0:
            _fail(f"bandwidth_3db: gain is zero at {freq[index]:g} Hz "
                  f"before the 3 dB point is bracketed")
        log_freq.append(math.log10(freq[index]))
        curve.append(20.0 * math.log10(magnitude))
        if curve[-1] <= target_db:
            break

    # interpolate the fall
    log_edge = _fall_through(log_freq, curve, target_db)
    if log_edge is None:
        _fail(f"bandwidth_3db: |gain| stays above {target_db:.4g} dB up to the last point "
              f"{freq[-1]:g} Hz (reference {ref_db:.4g} dB at {float(ref_hz):g} Hz)")
    return float(10 ** log_edge)


def min_saturation_margin(time, vds, vdsat):
    """Least vds - vdsat over every device and time as (margin_v, device, time).

    Both dicts must use a sign convention in which a saturated device has
    vds > vdsat.
    """
    time = _scale("min_saturation_margin time", time, positive=False)
    if not isinstance(vds, Mapping) or not isinstance(vdsat, Mapping):
        _fail("min_saturation_margin: vds and vdsat must be dicts of device name to array")
    if not vds or not vdsat:
        _fail("min_saturation_margin: vds and vdsat must both name at least one device")
    if set(vds) != set(vdsat):
        missing = sorted(set(vds) ^ set(vdsat), key=str)
        _fail(f"min_saturation_margin: vds and vdsat name different devices ({missing})")

    # find the least margin per device
    margins = {}
    times = {}
    for device in vds:
        drain = _array(f"min_saturation_margin vds[{device}]", vds[device], length=time.size)
        saturation = _array(f"min_saturation_margin vdsat[{device}]", vdsat[device],
                            length=time.size)
        if drain.dtype.kind == "c" or saturation.dtype.kind == "c":
            _fail(f"min_saturation_margin: {device} has complex values, expected real")
        margin = drain - saturation
        index = int(np.argmin(margin))
        margins[device] = float(margin[index])
        times[device] = float(time[index])

    # pick the worst device
    device, margin = worst(margins, "min")
    return margin, device, times[device]


def branch_corner(freq, current, voltage, low_hz, high_hz):
    """R, C and corner of one RC branch from Y = current / voltage.

    R = 1 / Re(Y) is taken at low_hz and C = Im(Y) / (2 pi f) at high_hz, each
    interpolated against log f.
    """
    freq = _scale("branch_corner freq", freq, positive=True)
    current = _array("branch_corner current", current, length=freq.size)
    voltage = _array("branch_corner voltage", voltage, length=freq.size)
    low = _bracket(freq, low_hz, "branch_corner low_hz")
    high = _bracket(freq, high_hz, "branch_corner high_hz")
    if not float(low_hz) < float(high_hz):
        _fail(f"branch_corner: low_hz = {float(low_hz):g} Hz must lie below "
              f"high_hz = {float(high_hz):g} Hz")

    # form the admittance at the bracketing points
    def admittance(bracket):
        i, j, _ = bracket
        for index in (i, j):
            if voltage[index] == 0:
                _fail(f"branch_corner: voltage is zero at {freq[index]:g} Hz")
        return current[[i, j]] / voltage[[i, j]]

    # take R low and C high
    conductance = _at(admittance(low).real, (0, 1, low[2]))
    if not conductance > 0:
        _fail(f"branch_corner: Re(Y) = {conductance:g} S at {float(low_hz):g} Hz, "
              f"expected positive")
    omega = 2 * np.pi * freq[[high[0], high[1]]]
    capacitance = _at(admittance(high).imag / omega, (0, 1, high[2]))
    if not capacitance > 0:
        _fail(f"branch_corner: Im(Y) / 2 pi f = {capacitance:g} F at {float(high_hz):g} Hz, "
              f"expected positive")
    resistance = 1.0 / conductance
    return {"r_ohm": float(resistance),
            "c_farad": float(capacitance),
            "corner_hz": float(1.0 / (2 * np.pi * resistance * capacitance))}


def worst(values, sense):
    """(name, value) of the greatest value for sense 'max' or the least for 'min'.

    Among equal values the first in dict order is returned.
    """
    if sense not in ("max", "min"):
        _fail(f"worst: sense {sense!r} is not 'max' or 'min'")
    if not isinstance(values, Mapping):
        _fail(f"worst: values must be a dict of name to number, not {type(values).__name__}")
    if not values:
        _fail("worst: no values given")
    checked = {name: _number(f"worst value {name!r}", value) for name, value in values.items()}
    pick = max if sense == "max" else min
    name = pick(checked, key=checked.__getitem__)
    return name, checked[name]


def phase_deg(freq, values, at_hz):
    """Phase of values at at_hz in degrees, unwrapped from the first point and interpolated on log f."""
    freq = _scale("phase_deg freq", freq, positive=True)
    values = _array("phase_deg values", values, length=freq.size)
    bracket = _bracket(freq, at_hz, "phase_deg at_hz")
    zero = np.flatnonzero(values[: bracket[1] + 1] == 0)
    if zero.size:
        _fail(f"phase_deg: values are zero at {freq[zero[0]]:g} Hz, so the phase is undefined")
    phase = np.degrees(np.unwrap(np.angle(values[: bracket[1] + 1])))
    return float(_at(phase, bracket))


def transfer_line(x, y, full_scale, direction=None):
    """Least-squares line of y against x over a sweep of plus and minus full_scale.

    With direction (the sign of dx/dt at each point, +1 or -1) the fit also takes
    a step between the rising and the falling halves, which holds the part of y
    that follows dx/dt, such as a capacitive current under a triangle. Returns
    slope, offset (y at x = 0), step (half the rising less the falling level,
    0 without direction) and linearity, the largest distance of y from the fit
    over the line's rise across full_scale.
    """
    x = _array("transfer_line x", x)
    y = _array("transfer_line y", y, length=x.size)
    full_scale = _number("transfer_line full_scale", full_scale)
    if x.dtype.kind == "c" or y.dtype.kind == "c":
        _fail("transfer_line: x and y must be real")
    if not full_scale > 0:
        _fail(f"transfer_line: full_scale {full_scale:g} must be positive")
    if x.size < 3:
        _fail(f"transfer_line: {x.size} points, at least 3 are needed")

    # check that the sweep covers both ends
    if x.max() < 0.95 * full_scale or x.min() > -0.95 * full_scale:
        _fail(f"transfer_line: x runs from {x.min():g} to {x.max():g}, short of plus and minus {full_scale:g}")

    # fit the line, with the step between the halves if asked
    columns = [np.ones_like(x), x]
    if direction is not None:
        direction = _array("transfer_line direction", direction, length=x.size)
        if not np.all(np.isin(direction, (-1.0, 1.0))):
            _fail("transfer_line: direction must hold only +1 and -1")
        if np.all(direction == direction[0]):
            _fail("transfer_line: direction never changes, so the sweep has one half only")
        columns.append(direction)
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), y, rcond=None)
    offset, slope = solution[0], solution[1]
    step = solution[2] if direction is not None else 0.0

    # take a rise within rounding of y as no slope, because lstsq leaves about
    # 1e-16 on a flat line and the amount depends on the host's BLAS kernel
    rise = abs(slope) * 2 * full_scale
    if not rise > x.size * np.finfo(float).eps * np.max(np.abs(y)):
        _fail(f"transfer_line: the slope is zero (rise {rise:.3g} across the sweep is within rounding of y)")
    fitted = np.column_stack(columns) @ solution
    deviation = np.max(np.abs(y - fitted))
    return {"slope": float(slope), "offset": float(offset), "step": float(step),
            "linearity": float(deviation / abs(slope * full_scale))}
