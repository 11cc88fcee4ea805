# Measurement library tests

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sizing import measure
from sizing.measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "measure"

# The fixture deck gen.sp places the RC pole here
FIXTURE_POLE_HZ = 1.0 / (2 * math.pi * 1e3 * 159.155e-9)
GEN_DECK = CASES / "gen.sp"
WAVEFORMS = ("ac.txt", "tran.txt")
NGSPICE_SECONDS = 60


# Analytic models

def two_pole(freq, a0, f1, f2):
    return a0 / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def two_pole_unity(a0, f1, f2):
    # solve (1 + u/f1^2)(1 + u/f2^2) = a0^2 for u = f^2
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - a0 ** 2
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.sqrt(u)


def two_pole_margin(unity, f1, f2):
    return 180 - math.degrees(math.atan(unity / f1)) - math.degrees(math.atan(unity / f2))


def lowpass(freq, gain, pole):
    return gain / (1 + 1j * freq / pole)


def lowpass_edge(pole, ref_hz):
    # solve 10 log10(1 + (f/pole)^2) = 10 log10(1 + (ref/pole)^2) + 3.0103
    ratio = (1 + (ref_hz / pole) ** 2) * 10 ** (3.0103 / 10)
    return pole * math.sqrt(ratio - 1)


def notch(freq, center, zeta_zero, zeta_pole):
    x = 1j * freq / center
    return (1 + 2 * zeta_zero * x + x * x) / (1 + 2 * zeta_pole * x + x * x)


def bisect(function, low, high, steps=200):
    # find the root of function(f) on a log axis, sign change assumed
    f_low = function(low)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (f_low > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# waveforms written by ngspice from gen.sp

def write_waveforms(folder, deck=GEN_DECK):
    """Run ngspice in batch mode on a copy of deck in folder and return the folder."""
    folder = Path(folder)
    if not Path(deck).is_file():
        pytest.fail(f"{deck} is missing, so the wrdata fixtures cannot be written")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the wrdata fixtures cannot be written")

    # run on one thread
    shutil.copy(deck, folder / "gen.sp")
    print(f"running {ngspice} -b gen.sp in {folder}", flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "gen.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran over {NGSPICE_SECONDS} s on {folder / 'gen.sp'}")
    log = result.stdout + result.stderr
    (folder / "gen.out").write_text(log)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited {result.returncode} on {folder / 'gen.sp'}: {log[-400:]}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I):
            pytest.fail(f"ngspice on {folder / 'gen.sp'}: {line.strip()}")

    # check both files were written
    for name in WAVEFORMS:
        path = folder / name
        if not path.is_file() or not path.read_text().strip():
            pytest.fail(f"ngspice wrote no {name} from {folder / 'gen.sp'}")
        print(f"wrote {name}, {len(path.read_text().splitlines())} rows", flush=True)
    return folder


@pytest.fixture(scope="module")
def waveforms(tmp_path_factory):
    return write_waveforms(tmp_path_factory.mktemp("waveforms"))


def test_waveforms_without_ngspice_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        write_waveforms(tmp_path)


def test_waveforms_from_a_deck_that_writes_nothing_fail(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text(GEN_DECK.read_text().replace("wrdata tran.txt", "print"))
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(pytest.fail.Exception, match="wrote no tran.txt"):
        write_waveforms(folder, deck)


def fake_ngspice(outcome):
    # stand in for subprocess.run with one failing outcome
    def run(command, **options):
        if outcome == "timeout":
            raise subprocess.TimeoutExpired(command, options["timeout"])
        if outcome == "exit":
            return subprocess.CompletedProcess(command, 1, "", "")
        return subprocess.CompletedProcess(command, 0, "Error: unknown vector v(ot)\n", "")
    return run


@pytest.mark.parametrize("outcome, message", [("timeout", "ran over 60 s"), ("exit", "exited 1"),
                                              ("error_line", "unknown vector")])
def test_waveforms_from_a_failed_run_fail(tmp_path, monkeypatch, outcome, message):
    monkeypatch.setattr(subprocess, "run", fake_ngspice(outcome))
    with pytest.raises(pytest.fail.Exception, match=message):
        write_waveforms(tmp_path)


def test_waveforms_from_a_missing_deck_fail(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        write_waveforms(tmp_path, tmp_path / "absent.sp")


# read_wrdata on ngspice output

def test_read_wrdata_ngspice_ac_file_gives_complex_rc_response(waveforms):
    freq, vectors = measure.read_wrdata(waveforms / "ac.txt", ["v(out)", "v(in)"], complex_data=True)
    assert freq.size == 61
    assert freq[0] == 1.0 and freq[-1] == pytest.approx(1e6, rel=1e-9)
    assert np.iscomplexobj(vectors["v(out)"])
    np.testing.assert_allclose(vectors["v(in)"], np.ones(61), atol=1e-12)
    expected = lowpass(freq, 1.0, FIXTURE_POLE_HZ)
    np.testing.assert_allclose(vectors["v(out)"], expected, rtol=1e-6, atol=1e-9)


def test_read_wrdata_ngspice_tran_file_gives_real_pulse(waveforms):
    time, vectors = measure.read_wrdata(waveforms / "tran.txt", ["v(out)", "v(in)"],
                                        complex_data=False)
    assert time.size == 80
    assert np.all(np.diff(time) > 0)
    assert not np.iscomplexobj(vectors["v(in)"])

    # check v(in) against the pulse source of gen.sp
    phase = np.mod(time, 10e-6)
    pulse = np.interp(phase, [0, 1e-6, 6e-6, 7e-6, 10e-6], [0, 1, 1, 0, 0])
    np.testing.assert_allclose(vectors["v(in)"], pulse, atol=1e-6)
    assert not np.allclose(vectors["v(out)"], vectors["v(in)"])


def test_bandwidth_of_ngspice_ac_file_is_the_rc_pole(waveforms):
    freq, vectors = measure.read_wrdata(waveforms / "ac.txt", ["v(out)", "v(in)"], complex_data=True)
    gain = vectors["v(out)"] / vectors["v(in)"]
    edge = measure.bandwidth_3db(freq, gain, ref_hz=1.0)
    assert edge == pytest.approx(lowpass_edge(FIXTURE_POLE_HZ, 1.0), rel=1e-4)


def test_dc_gain_of_ngspice_ac_file_is_unity(waveforms):
    freq, vectors = measure.read_wrdata(waveforms / "ac.txt", ["v(out)", "v(in)"], complex_data=True)
    gain = measure.dc_gain_db(freq, vectors["v(out)"], vectors["v(in)"], at_hz=1.0)
    assert gain == pytest.approx(-10 * math.log10(1 + (1 / FIXTURE_POLE_HZ) ** 2), abs=1e-6)


# read_wrdata on bad files

@pytest.fixture
def ac_lines(waveforms):
    return (waveforms / "ac.txt").read_text().splitlines()


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def with_fields(lines, changes):
    """Copy of the wrdata lines with the field at each (row, column) of changes replaced."""
    lines = list(lines)
    for (row, column), value in changes.items():
        fields = lines[row].split()
        fields[column] = value
        lines[row] = " ".join(fields)
    return lines


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(out)"], complex_data=False)


def test_read_wrdata_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wrdata(path, ["v(out)"], complex_data=False)


def test_read_wrdata_blank_only_file_raises(tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text("\n  \n\n")
    with pytest.raises(MeasureError, match="empty"):
        measure.read_wrdata(path, ["v(out)"], complex_data=False)


def test_read_wrdata_row_one_column_short_raises(tmp_path, ac_lines):
    lines = list(ac_lines)
    lines[4] = " ".join(lines[4].split()[:-1])
    path = write_lines(tmp_path / "short.txt", lines)
    with pytest.raises(MeasureError, match=r":5: has 5 fields, expected 6"):
        measure.read_wrdata(path, ["v(out)", "v(in)"], complex_data=True)


def test_read_wrdata_last_row_truncated_raises(tmp_path, ac_lines):
    lines = list(ac_lines)
    lines[-1] = " ".join(lines[-1].split()[:3])
    path = write_lines(tmp_path / "truncated.txt", lines)
    with pytest.raises(MeasureError, match=r":61: has 3 fields"):
        measure.read_wrdata(path, ["v(out)", "v(in)"], complex_data=True)


@pytest.mark.parametrize("changes, message", [
    ({(7, 2): "-1.2589x-03"}, r":8: field '-1.2589x-03' is not a number"),
    ({(3, 1): "nan"}, "not a finite number"),
    ({(20, 3): "1.00000001e+02"}, r":21: scale column of v\(in\)"),
], ids=["non_numeric", "nan", "mismatched_scale"])
def test_read_wrdata_bad_field_raises(tmp_path, ac_lines, changes, message):
    path = write_lines(tmp_path / "garbled.txt", with_fields(ac_lines, changes))
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, ["v(out)", "v(in)"], complex_data=True)


def test_read_wrdata_vector_name_header_raises(tmp_path, ac_lines):
    lines = [" frequency v(out) v(out) frequency v(in) v(in)"] + ac_lines
    path = write_lines(tmp_path / "header.txt", lines)
    with pytest.raises(MeasureError, match="wr_vecnames"):
        measure.read_wrdata(path, ["v(out)", "v(in)"], complex_data=True)


def test_read_wrdata_blank_line_inside_data_raises(tmp_path, ac_lines):
    lines = list(ac_lines)
    lines.insert(10, "")
    path = write_lines(tmp_path / "gap.txt", lines)
    with pytest.raises(MeasureError, match="blank line"):
        measure.read_wrdata(path, ["v(out)", "v(in)"], complex_data=True)


def test_read_wrdata_scale_wrong_on_two_rows_names_the_first(tmp_path, ac_lines):
    changes = {(40, 3): "2.5e+04", (20, 3): "1.00000001e+02"}
    path = write_lines(tmp_path / "scale.txt", with_fields(ac_lines, changes))
    first = float(ac_lines[20].split()[0])
    message = f"{path}:21: scale column of v(in) reads 100.000001, the first scale column reads {first!r}"
    with pytest.raises(MeasureError, match="^" + re.escape(message) + "$"):
        measure.read_wrdata(path, ["v(out)", "v(in)"], complex_data=True)


def test_read_wrdata_complex_file_read_as_real_raises_on_column_count(waveforms):
    with pytest.raises(MeasureError, match="has 6 fields, expected 4 for 2 real vectors"):
        measure.read_wrdata(waveforms / "ac.txt", ["v(out)", "v(in)"], complex_data=False)


def test_read_wrdata_complex_file_read_as_three_real_vectors_raises_on_scale(waveforms):
    with pytest.raises(MeasureError, match="scale column of v2"):
        measure.read_wrdata(waveforms / "ac.txt", ["v1", "v2", "v3"], complex_data=False)


def test_read_wrdata_real_file_read_as_complex_raises_on_column_count(waveforms):
    with pytest.raises(MeasureError, match="has 4 fields, expected 6 for 2 complex vectors"):
        measure.read_wrdata(waveforms / "tran.txt", ["v(out)", "v(in)"], complex_data=True)


def test_read_wrdata_too_few_names_raises(waveforms):
    with pytest.raises(MeasureError, match="expected 2 for 1 real"):
        measure.read_wrdata(waveforms / "tran.txt", ["v(out)"], complex_data=False)


@pytest.mark.parametrize("names, message", [
    ([], "read_wrdata: no vector names given"),
    ("v(out)", "read_wrdata: names must be a list of vector names, not the string 'v(out)'"),
    (["v(out)", "v(out)"], "read_wrdata: vector names repeat in ['v(out)', 'v(out)']"),
], ids=["no_names", "names_as_string", "repeated_name"])
def test_read_wrdata_bad_name_list_raises(names, message, waveforms):
    with pytest.raises(MeasureError, match="^" + re.escape(message) + "$"):
        measure.read_wrdata(waveforms / "tran.txt", names, complex_data=False)


def test_read_wrdata_copy_of_ngspice_file_reads_the_same(tmp_path, waveforms):
    path = shutil.copy(waveforms / "tran.txt", tmp_path / "copy.txt")
    time, vectors = measure.read_wrdata(path, ["a", "b"], complex_data=False)
    assert time.size == 80 and set(vectors) == {"a", "b"}

    # compare with the original read and with the raw columns
    original_time, original = measure.read_wrdata(waveforms / "tran.txt", ["v(out)", "v(in)"],
                                                  complex_data=False)
    np.testing.assert_array_equal(time, original_time)
    np.testing.assert_array_equal(vectors["a"], original["v(out)"])
    np.testing.assert_array_equal(vectors["b"], original["v(in)"])
    columns = np.loadtxt(path)
    assert columns.shape == (80, 4)
    np.testing.assert_array_equal(time, columns[:, 0])
    np.testing.assert_array_equal(vectors["a"], columns[:, 1])
    np.testing.assert_array_equal(vectors["b"], columns[:, 3])
    assert not np.array_equal(vectors["a"], vectors["b"])


# loop_crossing

def test_loop_crossing_two_pole_matches_closed_form():
    a0, f1, f2 = 1000.0, 100.0, 1e5
    freq = np.geomspace(1, 1e7, 7001)
    result = measure.loop_crossing(freq, two_pole(freq, a0, f1, f2))
    unity = two_pole_unity(a0, f1, f2)
    assert abs(two_pole(unity, a0, f1, f2)) == pytest.approx(1.0, abs=1e-12)
    assert result["unity_hz"] == pytest.approx(unity, rel=1e-5)
    assert result["phase_margin_deg"] == pytest.approx(two_pole_margin(unity, f1, f2), abs=1e-3)
    assert 45 < result["phase_margin_deg"] < 60
    assert result["crossings"] == 1


def test_loop_crossing_interpolates_on_log_axes():
    # |L| falls 20 dB/dec from 10 to 0.1, so unity is at the log midpoint 10 kHz
    freq = np.array([1e3, 1e5])
    loop = np.array([10 * np.exp(-1j * math.radians(10)), 0.1 * np.exp(-1j * math.radians(110))])
    result = measure.loop_crossing(freq, loop)
    assert result["unity_hz"] == pytest.approx(1e4, rel=1e-12)
    assert result["phase_margin_deg"] == pytest.approx(120.0, abs=1e-9)


def test_loop_crossing_unwraps_phase_past_minus_180():
    # three poles take the phase below -180 deg before unity, so the margin is negative
    freq = np.geomspace(1, 1e6, 5001)
    pole = 1e3
    loop = 100 / (1 + 1j * freq / pole) ** 3
    result = measure.loop_crossing(freq, loop)
    unity = pole * math.sqrt(100 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(unity / pole))
    assert margin < 0
    assert result["unity_hz"] == pytest.approx(unity, rel=1e-5)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=1e-3)


def test_loop_crossing_just_inside_last_point_passes():
    a0, f1, f2 = 1000.0, 100.0, 1e5
    unity = two_pole_unity(a0, f1, f2)
    freq = np.geomspace(1, unity * (1 + 1e-6), 4001)
    result = measure.loop_crossing(freq, two_pole(freq, a0, f1, f2))
    assert result["unity_hz"] == pytest.approx(unity, rel=1e-6)


def test_loop_crossing_just_past_last_point_raises():
    a0, f1, f2 = 1000.0, 100.0, 1e5
    unity = two_pole_unity(a0, f1, f2)
    freq = np.geomspace(1, unity * (1 - 1e-6), 4001)
    with pytest.raises(MeasureError, match="never falls"):
        measure.loop_crossing(freq, two_pole(freq, a0, f1, f2))


def test_loop_crossing_first_point_just_above_unity_passes():
    freq = np.array([1.0, 10.0, 100.0])
    result = measure.loop_crossing(freq, np.array([1 + 1e-9, 0.5, 0.1]))
    assert 1.0 < result["unity_hz"] < 1.0 + 1e-6
    assert result["crossings"] == 1


def test_loop_crossing_first_point_at_unity_raises():
    freq = np.array([1.0, 10.0, 100.0])
    with pytest.raises(MeasureError, match="expected above 1"):
        measure.loop_crossing(freq, np.array([1.0, 0.5, 0.1]))


def test_loop_crossing_inverted_loop_sign_raises():
    freq = np.geomspace(1, 1e7, 701)
    with pytest.raises(MeasureError, match="loop sign"):
        measure.loop_crossing(freq, -two_pole(freq, 1000.0, 100.0, 1e5))


def test_loop_crossing_multiple_crossings_are_counted():
    # a narrow notch pulls |L| below 1 near 30 kHz, it recovers and then falls near 100 kHz
    freq = np.geomspace(1, 1e7, 7001)
    center = 3e4

    def model(f):
        return two_pole(f, 1000.0, 100.0, 1e6) * notch(f, center, 0.001, 0.1)

    result = measure.loop_crossing(freq, model(freq))
    assert result["crossings"] == 3

    # check the first crossing against a bisection of the model
    unity = bisect(lambda f: abs(model(f)) - 1, 1e3, center)
    phase = (-math.atan(unity / 100.0) - math.atan(unity / 1e6)
             + np.angle(1 + 2 * 0.001 * 1j * unity / center + (1j * unity / center) ** 2)
             - np.angle(1 + 2 * 0.1 * 1j * unity / center + (1j * unity / center) ** 2))
    assert result["unity_hz"] == pytest.approx(unity, rel=1e-5)
    assert result["unity_hz"] < center
    assert result["phase_margin_deg"] == pytest.approx(180 + math.degrees(phase), abs=1e-2)


@pytest.mark.parametrize("a0, f1, f2", [(1000.0, 100.0, 1e6), (1000.0, 100.0, 2e5), (30.0, 1e3, 2e4)],
                         ids=["second_pole_far", "second_pole_near", "second_pole_under_unity"])
def test_loop_crossing_returns_the_three_figures(a0, f1, f2):
    freq = np.geomspace(1, 1e7, 701)
    result = measure.loop_crossing(freq, two_pole(freq, a0, f1, f2))
    assert set(result) == {"unity_hz", "phase_margin_deg", "crossings"}
    assert isinstance(result["crossings"], int)

    # compare with the closed form of the two-pole loop
    unity = two_pole_unity(a0, f1, f2)
    print(f"unity {result['unity_hz']:.6g} Hz against {unity:.6g} Hz, margin "
          f"{result['phase_margin_deg']:.4f} deg against {two_pole_margin(unity, f1, f2):.4f} deg", flush=True)
    assert result["unity_hz"] == pytest.approx(unity, rel=5e-5)
    assert result["phase_margin_deg"] == pytest.approx(two_pole_margin(unity, f1, f2), abs=2e-3)
    assert result["crossings"] == 1


def test_loop_crossing_one_pole_loop_gives_its_closed_form():
    # |L| = 100/sqrt(1 + (f/1 kHz)^2) is 1 at f = sqrt(9999) kHz
    freq = np.geomspace(1, 1e7, 701)
    result = measure.loop_crossing(freq, 100 / (1 + 1j * freq / 1e3))
    unity = 1e3 * math.sqrt(9999)
    assert result["unity_hz"] == pytest.approx(unity, rel=1e-5)
    assert result["phase_margin_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(9999))), abs=1e-3)
    assert result["crossings"] == 1


def test_loop_crossing_first_point_under_unity_in_real_part_passes():
    # from 20 kHz the first point of 100/(1 + jf/1 kHz) is near 0.25 - 5j
    freq = np.geomspace(20e3, 1e7, 2001)
    loop = 100 / (1 + 1j * freq / 1e3)
    assert 0 < loop[0].real < 1 < abs(loop[0])
    result = measure.loop_crossing(freq, loop)
    unity = 1e3 * math.sqrt(9999)
    margin = 90 + math.degrees(math.atan(1 / math.sqrt(9999)))
    print(f"unity {result['unity_hz']:.9g} Hz against {unity:.9g} Hz, margin "
          f"{result['phase_margin_deg']:.7f} deg against {margin:.7f} deg", flush=True)
    assert result["unity_hz"] == pytest.approx(unity, rel=1e-9)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=1e-6)
    assert result["crossings"] == 1


@pytest.mark.parametrize("real, passes", [(1e-9, True), (0.0, False), (-1e-9, False)],
                         ids=["just_positive", "zero", "just_negative"])
def test_loop_crossing_first_point_either_side_of_the_imaginary_axis(real, passes):
    freq = np.array([1.0, 10.0, 100.0])
    loop = np.array([real - 5j, 0.5 - 0.5j, 0.1 - 0.01j])
    if passes:
        assert measure.loop_crossing(freq, loop)["crossings"] == 1
    else:
        with pytest.raises(MeasureError, match="expected positive real"):
            measure.loop_crossing(freq, loop)


def test_loop_crossing_single_crossing_reports_one():
    freq = np.geomspace(1, 1e7, 701)
    assert measure.loop_crossing(freq, two_pole(freq, 1000.0, 100.0, 1e6))["crossings"] == 1


# double injection and the closed-loop conversion

def broken_loop(gain, zo, zin):
    # solve the voltage injection
    ones, zeros = np.ones_like(gain), np.zeros_like(gain)
    matrix = np.stack([np.stack([-ones, ones, zeros], -1),
                       np.stack([zeros, ones, -zin], -1),
                       np.stack([ones, gain, zo], -1)], -2)
    right = np.stack([ones, zeros, zeros], -1)[..., None]
    out, fb, _ = np.linalg.solve(matrix, right)[..., 0].T

    # solve the current injection
    matrix = np.stack([np.stack([1 + gain, -zo], -1), np.stack([ones, zin], -1)], -2)
    right = np.stack([zeros, zin], -1)[..., None]
    _, current = np.linalg.solve(matrix, right)[..., 0].T
    return out, fb, current


def injected_loop(freq, f2):
    # drive 0.5 pF from 750 kOhm and 1 pF
    true_loop = two_pole(freq, 1000.0, 1e3, f2)
    zin = 1 / (2j * np.pi * freq * 0.5e-12)
    zo = 750e3 / (1 + 2j * np.pi * freq * 750e3 * 1e-12)
    gain = true_loop * (zin + zo) / zin
    out, fb, current = broken_loop(gain, zo, zin)
    tv = measure.voltage_injection(freq, out, fb)
    return tv, measure.double_injection(freq, tv, measure.current_injection(freq, current))


def pole_for_margin(margin):
    # place the second pole
    def error(f2):
        return two_pole_margin(two_pole_unity(1000.0, 1e3, f2), 1e3, f2) - margin
    return bisect(error, 1e5, 1e9)


def test_double_injection_derivation_on_random_loops():
    rng = np.random.default_rng(1)
    gain, zo, zin = (rng.normal(size=(3, 50)) + 1j * rng.normal(size=(3, 50))) * [[100], [1], [1]]
    freq = np.geomspace(1, 1e6, 50)
    out, fb, current = broken_loop(gain, zo, zin)
    tv = measure.voltage_injection(freq, out, fb)
    np.testing.assert_allclose(fb - out, 1, atol=1e-12)
    np.testing.assert_allclose(tv, gain + zo / zin, rtol=1e-9)
    np.testing.assert_allclose(measure.current_injection(freq, current), (1 + gain) * zin / zo, rtol=1e-9)
    result = measure.double_injection(freq, tv, measure.current_injection(freq, current))
    np.testing.assert_allclose(result, gain * zin / (zin + zo), rtol=1e-9)


def test_double_injection_gives_true_margin_where_voltage_alone_is_off():
    freq = np.geomspace(1, 1e8, 8001)
    f2 = pole_for_margin(55.0)
    tv, loop = injected_loop(freq, f2)
    result = measure.loop_crossing(freq, loop)
    assert result["phase_margin_deg"] == pytest.approx(55.0, abs=0.01)
    assert result["unity_hz"] == pytest.approx(two_pole_unity(1000.0, 1e3, f2), rel=1e-5)
    assert abs(measure.loop_crossing(freq, tv)["phase_margin_deg"] - 55.0) > 3


@pytest.mark.parametrize("margin", [59.9, 60.1])
def test_double_injection_margin_either_side_of_60(margin):
    freq = np.geomspace(1, 1e8, 8001)
    _, loop = injected_loop(freq, pole_for_margin(margin))
    reading = measure.loop_crossing(freq, loop)["phase_margin_deg"]
    assert reading == pytest.approx(margin, abs=0.01)
    assert (reading < 60) == (margin < 60)


def test_loop_from_closed_two_pole_follower():
    freq = np.geomspace(1, 1e8, 8001)
    loop = two_pole(freq, 1000.0, 1e3, 2e6)
    source = np.full(freq.size, 2e-3 * np.exp(0.3j))
    result = measure.loop_from_closed(freq, source * loop / (1 + loop), source)
    np.testing.assert_allclose(result, loop, rtol=1e-9)
    unity = two_pole_unity(1000.0, 1e3, 2e6)
    margin = measure.loop_crossing(freq, result)["phase_margin_deg"]
    assert margin == pytest.approx(two_pole_margin(unity, 1e3, 2e6), abs=1e-3)


ZERO_DENOMINATORS = {
    "fb_zero": (lambda f: measure.voltage_injection(f, np.ones(4), [1.0, 1.0, 0.0, 1.0]),
                "-out / fb: denominator is zero at 100 Hz"),
    "all_current_to_out": (lambda f: measure.current_injection(f, [0.5, 1.0, 0.5, 0.5]),
                           "denominator is zero at 10 Hz"),
    "tv_plus_ti_is_minus_2": (lambda f: measure.double_injection(f, [3.0, 3.0, 3.0, -3.0], np.ones(4)),
                           "denominator is zero at 1000 Hz"),
    "source_zero": (lambda f: measure.loop_from_closed(f, np.ones(4) / 2, [0.0, 1.0, 1.0, 1.0]),
                    "H = out / source: denominator is zero at 1 Hz"),
    "closed_gain_one": (lambda f: measure.loop_from_closed(f, [0.5, 0.5, 1.0, 0.5], np.ones(4)),
                        "H / \\(1 - H\\): denominator is zero at 100 Hz"),
    "overflow": (lambda f: measure.voltage_injection(f, np.ones(4), [1.0, 1e-320, 1.0, 1.0]),
                 "overflows at 10 Hz"),
}


@pytest.mark.parametrize("case", ZERO_DENOMINATORS)
def test_injection_zero_denominator_raises(case):
    call, message = ZERO_DENOMINATORS[case]
    with pytest.raises(MeasureError, match=message):
        call(np.array(SWEEP))


# dc_gain_db

@pytest.mark.parametrize("at_hz", [10.0, 15.0, 1e6], ids=["on_point", "between_points", "last_point"])
def test_dc_gain_flat_inverting_gain_is_250(at_hz):
    freq = np.geomspace(1, 1e6, 61)
    diff_in = np.full(61, 2e-3 * np.exp(0.3j))
    out = -250 * diff_in
    assert measure.dc_gain_db(freq, out, diff_in, at_hz) == pytest.approx(20 * math.log10(250),
                                                                          abs=1e-9)


def test_dc_gain_single_pole_at_first_point():
    freq = np.geomspace(1, 1e6, 61)
    diff_in = np.full(61, 1e-3 + 0j)
    out = lowpass(freq, 250.0, 1e3) * diff_in
    expected = 20 * math.log10(250) - 10 * math.log10(1 + (1 / 1e3) ** 2)
    assert measure.dc_gain_db(freq, out, diff_in, 1.0) == pytest.approx(expected, abs=1e-9)


def test_dc_gain_interpolates_log_magnitude_against_log_freq():
    # gain 1e4/f is a straight line on log axes, so the interpolation is exact
    freq = np.array([1.0, 10.0, 100.0, 1000.0])
    diff_in = np.full(4, 1e-3)
    out = diff_in * 1e4 / freq
    at_hz = 31.6
    expected = 20 * math.log10(1e4 / at_hz)
    assert measure.dc_gain_db(freq, out, diff_in, at_hz) == pytest.approx(expected, abs=1e-9)


def test_dc_gain_at_first_point_passes():
    freq = np.array([1.0, 10.0])
    assert measure.dc_gain_db(freq, [3.0, 3.0], [1.0, 1.0], 1.0) == pytest.approx(
        20 * math.log10(3), abs=1e-12)


@pytest.mark.parametrize("at_hz", [1.0 * (1 - 1e-9), 10.0 * (1 + 1e-9)],
                         ids=["just_below_sweep", "just_above_sweep"])
def test_dc_gain_at_hz_just_outside_sweep_raises(at_hz):
    freq = np.array([1.0, 10.0])
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.dc_gain_db(freq, [3.0, 3.0], [1.0, 1.0], at_hz)


def test_dc_gain_zero_diff_in_at_point_raises():
    freq = np.array([1.0, 10.0, 100.0])
    with pytest.raises(MeasureError, match="diff_in is zero at 10 Hz"):
        measure.dc_gain_db(freq, [3.0, 3.0, 3.0], [1.0, 0.0, 1.0], 10.0)


def test_dc_gain_zero_diff_in_at_bracketing_point_raises():
    freq = np.array([1.0, 10.0, 100.0])
    with pytest.raises(MeasureError, match="diff_in is zero at 100 Hz"):
        measure.dc_gain_db(freq, [3.0, 3.0, 3.0], [1.0, 1.0, 0.0], 50.0)


def test_dc_gain_zero_diff_in_away_from_at_hz_passes():
    freq = np.array([1.0, 10.0, 100.0])
    gain = measure.dc_gain_db(freq, [3.0, 3.0, 3.0], [1.0, 1.0, 0.0], 5.0)
    assert gain == pytest.approx(20 * math.log10(3), abs=1e-12)


def test_dc_gain_zero_output_raises():
    freq = np.array([1.0, 10.0])
    with pytest.raises(MeasureError, match="out: is zero"):
        measure.dc_gain_db(freq, [0.0, 3.0], [1.0, 1.0], 1.0)


# bandwidth_3db

def test_bandwidth_first_order_lowpass_is_the_pole():
    freq = np.geomspace(1, 1e6, 6001)
    edge = measure.bandwidth_3db(freq, lowpass(freq, 10.0, 1e3), ref_hz=1.0)
    assert edge == pytest.approx(lowpass_edge(1e3, 1.0), rel=1e-5)
    assert edge == pytest.approx(1e3, rel=1e-5)


def test_bandwidth_reference_between_points_is_interpolated():
    # reference is -1 dB at sqrt(10) Hz, so the edge is where the 100 Hz segment reaches -4.0103 dB
    freq = np.array([1.0, 10.0, 100.0])
    gain = 10 ** (np.array([0.0, -2.0, -20.0]) / 20)
    edge = measure.bandwidth_3db(freq, gain, ref_hz=math.sqrt(10))
    assert edge == pytest.approx(10 ** (1 + (4.0103 - 2) / 18), rel=1e-12)


def test_bandwidth_reports_first_fall_above_reference():
    freq = np.array([1.0, 10.0, 100.0, 1e3, 1e4, 1e5])
    gain = 10 ** (np.array([0.0, -1.0, -4.0, -1.0, 0.0, -10.0]) / 20)
    early = measure.bandwidth_3db(freq, gain, ref_hz=1.0)
    late = measure.bandwidth_3db(freq, gain, ref_hz=1e3)
    assert early == pytest.approx(10 ** (1 + (3.0103 - 1) / 3), rel=1e-12)
    assert late == pytest.approx(10 ** (4 + 4.0103 / 10), rel=1e-12)


def test_bandwidth_with_peaking_uses_reference_not_peak():
    # a Q = 2 second-order lowpass peaks near the pole and falls 3 dB above it
    pole, q = 1e3, 2.0
    freq = np.geomspace(1, 1e6, 6001)

    def model(f):
        x = 1j * f / pole
        return 1 / (1 + x / q + x * x)

    edge = measure.bandwidth_3db(freq, model(freq), ref_hz=1.0)
    ref_db = 20 * math.log10(abs(model(1.0)))
    expected = bisect(lambda f: 20 * math.log10(abs(model(f))) - (ref_db - 3.0103), 1.1e3, 1e5)
    assert edge > pole
    assert edge == pytest.approx(expected, rel=1e-5)


def test_bandwidth_ref_at_first_point_passes():
    freq = np.geomspace(10, 1e5, 401)
    edge = measure.bandwidth_3db(freq, lowpass(freq, 1.0, 1e3), ref_hz=10.0)
    assert edge == pytest.approx(lowpass_edge(1e3, 10.0), rel=1e-4)


def test_bandwidth_ref_just_below_first_point_raises():
    freq = np.geomspace(10, 1e5, 401)
    with pytest.raises(MeasureError, match="ref_hz .* outside the sweep"):
        measure.bandwidth_3db(freq, lowpass(freq, 1.0, 1e3), ref_hz=10.0 * (1 - 1e-9))


def test_bandwidth_ref_above_sweep_raises():
    freq = np.geomspace(10, 1e5, 401)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.bandwidth_3db(freq, lowpass(freq, 1.0, 1e3), ref_hz=2e5)


def test_bandwidth_fall_just_inside_last_point_passes():
    edge = lowpass_edge(1e3, 1.0)
    freq = np.geomspace(1, edge * (1 + 1e-6), 4001)
    assert measure.bandwidth_3db(freq, lowpass(freq, 1.0, 1e3), 1.0) == pytest.approx(edge,
                                                                                      rel=1e-6)


def test_bandwidth_fall_just_past_last_point_raises():
    edge = lowpass_edge(1e3, 1.0)
    freq = np.geomspace(1, edge * (1 - 1e-6), 4001)
    with pytest.raises(MeasureError, match="stays above"):
        measure.bandwidth_3db(freq, lowpass(freq, 1.0, 1e3), 1.0)


def test_bandwidth_zero_gain_at_reference_raises():
    freq = np.array([1.0, 10.0, 100.0])
    with pytest.raises(MeasureError, match="zero"):
        measure.bandwidth_3db(freq, [0.0, 1.0, 0.1], 1.0)


# min_saturation_margin

TIME = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])


def test_saturation_margin_device_a_worse():
    vds = {"ma": [0.50, 0.40, 0.30, 0.45, 0.50], "mb": [0.60] * 5}
    vdsat = {"ma": [0.20] * 5, "mb": [0.20, 0.25, 0.30, 0.20, 0.20]}
    margin, device, when = measure.min_saturation_margin(TIME, vds, vdsat)
    assert (device, when) == ("ma", 2e-6)
    assert margin == pytest.approx(0.10, abs=1e-12)


def test_saturation_margin_device_b_worse():
    vds = {"ma": [0.50, 0.40, 0.30, 0.45, 0.50], "mb": [0.60, 0.60, 0.60, 0.30, 0.60]}
    vdsat = {"ma": [0.20] * 5, "mb": [0.20, 0.25, 0.30, 0.25, 0.20]}
    margin, device, when = measure.min_saturation_margin(TIME, vds, vdsat)
    assert (device, when) == ("mb", 3e-6)
    assert margin == pytest.approx(0.05, abs=1e-12)


def test_saturation_margin_does_not_depend_on_dict_order():
    vds = {"mb": [0.6] * 5, "ma": [0.3] * 5}
    vdsat = {"ma": [0.2] * 5, "mb": [0.2] * 5}
    margin, device, _ = measure.min_saturation_margin(TIME, vds, vdsat)
    assert device == "ma" and margin == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("index", [0, 4], ids=["worst_time_first", "worst_time_last"])
def test_saturation_margin_worst_time_early_and_late(index):
    drain = np.full(5, 0.5)
    drain[index] = 0.25
    margin, device, when = measure.min_saturation_margin(TIME, {"m1": drain}, {"m1": np.full(5, 0.2)})
    assert (device, when) == ("m1", TIME[index])
    assert margin == pytest.approx(0.05, abs=1e-12)


def test_saturation_margin_triode_device_is_negative():
    margin, device, _ = measure.min_saturation_margin(
        TIME, {"m1": [0.15] * 5, "m2": [0.5] * 5}, {"m1": [0.2] * 5, "m2": [0.2] * 5})
    assert device == "m1"
    assert margin == pytest.approx(-0.05, abs=1e-12)


@pytest.mark.parametrize("vds, vdsat, message", [
    ({}, {}, "at least one device"),
    ({"m1": [0.5] * 5}, {"m2": [0.2] * 5}, "different devices"),
    ({"m1": [0.5] * 5, "m2": [0.5] * 5}, {"m1": [0.2] * 5}, "different devices"),
    ({"m1": [0.5] * 4}, {"m1": [0.2] * 5}, "has 4 points, expected 5"),
    ({"m1": [0.5] * 5}, {"m1": [0.2] * 6}, "has 6 points, expected 5"),
    ({"m1": [0.5, np.nan, 0.5, 0.5, 0.5]}, {"m1": [0.2] * 5}, "not finite"),
    ({"m1": [0.5] * 5}, {"m1": []}, "empty"),
], ids=["empty_dicts", "other_keys", "extra_key", "vds_short", "vdsat_long", "nan_vds",
        "empty_vdsat"])
def test_saturation_margin_bad_device_data_raises(vds, vdsat, message):
    with pytest.raises(MeasureError, match=message):
        measure.min_saturation_margin(TIME, vds, vdsat)


def test_saturation_margin_time_not_increasing_raises():
    time = np.array([0.0, 1e-6, 1e-6, 3e-6, 4e-6])
    with pytest.raises(MeasureError, match="not strictly increasing"):
        measure.min_saturation_margin(time, {"m1": [0.5] * 5}, {"m1": [0.2] * 5})


# branch_corner

def rc_branch(freq, resistance, capacitance, voltage):
    return voltage * (1 / resistance + 2j * np.pi * freq * capacitance)


def test_branch_corner_pseudo_resistor_with_capacitor():
    resistance, capacitance = 10e9, 1e-12
    freq = np.geomspace(1e-2, 1e6, 81)
    voltage = 0.5 * np.exp(0.7j) * np.ones(81)
    current = rc_branch(freq, resistance, capacitance, voltage)
    result = measure.branch_corner(freq, current, voltage, low_hz=0.03, high_hz=1e5)
    assert result["r_ohm"] == pytest.approx(resistance, rel=1e-9)
    assert result["c_farad"] == pytest.approx(capacitance, rel=1e-9)
    assert result["corner_hz"] == pytest.approx(1 / (2 * math.pi * resistance * capacitance),
                                                rel=1e-9)
    assert result["corner_hz"] == pytest.approx(15.9155, rel=1e-5)


def test_branch_corner_interpolates_against_log_freq():
    # Re(Y) and Im(Y)/2 pi f both run 1 to 3 units from 1 Hz to 100 Hz
    freq = np.array([1.0, 100.0])
    conductance = np.array([1e-9, 3e-9])
    capacitance = np.array([1e-12, 3e-12])
    current = conductance + 2j * np.pi * freq * capacitance
    result = measure.branch_corner(freq, current, np.ones(2), low_hz=10 ** 0.5, high_hz=10 ** 1.5)
    assert result["r_ohm"] == pytest.approx(1 / 1.5e-9, rel=1e-12)
    assert result["c_farad"] == pytest.approx(2.5e-12, rel=1e-12)
    assert result["corner_hz"] == pytest.approx(1.5e-9 / (2 * math.pi * 2.5e-12), rel=1e-12)


def test_branch_corner_at_sweep_ends_passes():
    freq = np.geomspace(1e-2, 1e6, 81)
    voltage = np.ones(81)
    current = rc_branch(freq, 1e9, 2e-12, voltage)
    result = measure.branch_corner(freq, current, voltage, low_hz=freq[0], high_hz=freq[-1])
    assert result["corner_hz"] == pytest.approx(1 / (2 * math.pi * 1e9 * 2e-12), rel=1e-9)


@pytest.mark.parametrize("low_hz, high_hz, message", [
    (1e-2 * (1 - 1e-9), 1e5, "low_hz .* outside the sweep"),
    (1.0, 1e6 * (1 + 1e-9), "high_hz .* outside the sweep"),
    (1e3, 1e3, "must lie below"),
    (1e4, 1.0, "must lie below"),
], ids=["low_just_below_sweep", "high_just_above_sweep", "equal_frequencies", "swapped_frequencies"])
def test_branch_corner_frequency_limits_raise(low_hz, high_hz, message):
    freq = np.geomspace(1e-2, 1e6, 81)
    voltage = np.ones(81)
    with pytest.raises(MeasureError, match=message):
        measure.branch_corner(freq, rc_branch(freq, 1e9, 2e-12, voltage), voltage, low_hz, high_hz)


@pytest.mark.parametrize("current, message", [
    (lambda f: -1e-9 + 2j * np.pi * f * 1e-12, "Re"),
    (lambda f: 0 + 2j * np.pi * f * 1e-12, "Re"),
    (lambda f: 1e-9 - 2j * np.pi * f * 1e-12, "Im"),
    (lambda f: 1e-9 + 0j * f, "Im"),
], ids=["negative_conductance", "pure_capacitor", "inductive", "pure_resistor"])
def test_branch_corner_non_positive_parts_raise(current, message):
    freq = np.geomspace(1e-2, 1e6, 81)
    with pytest.raises(MeasureError, match=message):
        measure.branch_corner(freq, current(freq), np.ones(81), 0.1, 1e5)


def test_branch_corner_zero_voltage_at_used_point_raises():
    freq = np.geomspace(1e-2, 1e6, 81)
    voltage = np.ones(81)
    current = rc_branch(freq, 1e9, 2e-12, voltage)
    voltage[10] = 0.0
    with pytest.raises(MeasureError, match="voltage is zero"):
        measure.branch_corner(freq, current, voltage, freq[10], 1e5)


# worst

@pytest.mark.parametrize("values, sense, expected", [
    ({"a": 1.0, "b": 2.0}, "max", ("b", 2.0)),
    ({"a": 2.0, "b": 1.0}, "max", ("a", 2.0)),
    ({"a": 1.0, "b": 2.0}, "min", ("a", 1.0)),
    ({"a": 2.0, "b": 1.0}, "min", ("b", 1.0)),
    ({"a": -1.0, "b": -3.0}, "min", ("b", -3.0)),
    ({"a": -1.0, "b": -3.0}, "max", ("a", -1.0)),
    ({"only": 0.25}, "min", ("only", 0.25)),
    ({"a": 5.0, "b": 5.0}, "max", ("a", 5.0)),
], ids=["max_second", "max_first", "min_first", "min_second", "min_negative", "max_negative",
        "single", "tie_takes_first"])
def test_worst_picks_extreme(values, sense, expected):
    assert measure.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense, message", [
    ({}, "max", "no values"),
    ({"a": 1.0, "b": float("nan")}, "max", "not finite"),
    ({"a": float("inf")}, "min", "not finite"),
    ({"a": -float("inf")}, "min", "not finite"),
    ({"a": None}, "max", "not a number"),
    ({"a": 1.0}, "maximum", "sense"),
    ({"a": 1.0}, None, "sense"),
    ([1.0, 2.0], "max", "dict"),
], ids=["empty", "nan", "inf", "minus_inf", "none", "bad_sense", "no_sense", "list"])
def test_worst_bad_input_raises(values, sense, message):
    with pytest.raises(MeasureError, match=message):
        measure.worst(values, sense)


# shared sweep checks

SWEEP_CALLS = {
    "loop_crossing": (
        lambda f, y: measure.loop_crossing(f, y),
        [10.0, 5.0, 0.5, 0.1]),
    "dc_gain_db": (
        lambda f, y: measure.dc_gain_db(f, y, np.ones(len(y)), 1.0),
        [10.0, 5.0, 0.5, 0.1]),
    "bandwidth_3db": (
        lambda f, y: measure.bandwidth_3db(f, y, 1.0),
        [10.0, 5.0, 0.5, 0.1]),
    "branch_corner": (
        lambda f, y: measure.branch_corner(f, y, np.ones(len(y)), 1.0, 1000.0),
        [1 + 1j, 1 + 10j, 1 + 100j, 1 + 1000j]),
    "min_saturation_margin": (
        lambda f, y: measure.min_saturation_margin(f, {"m1": y}, {"m1": np.zeros(len(y))}),
        [0.3, 0.2, 0.1, 0.2]),
    "voltage_injection": (
        lambda f, y: measure.voltage_injection(f, y, np.ones(len(y))),
        [10.0, 5.0, 0.5, 0.1]),
    "current_injection": (
        lambda f, y: measure.current_injection(f, y),
        [0.9 + 0.1j, 0.5, 0.2, 0.1]),
    "double_injection": (
        lambda f, y: measure.double_injection(f, y, np.full(len(y), 1e3)),
        [10.0, 5.0, 0.5, 0.1]),
    "loop_from_closed": (
        lambda f, y: measure.loop_from_closed(f, y, np.ones(len(y))),
        [0.9, 0.5, 0.2, 0.1j]),
}
SWEEP = [1.0, 10.0, 100.0, 1000.0]

# Scale and first vector of each call as its messages name them
SWEEP_ARGUMENTS = {
    "loop_crossing": ("freq", "loop"),
    "dc_gain_db": ("freq", "out"),
    "bandwidth_3db": ("freq", "gain"),
    "branch_corner": ("freq", "current"),
    "min_saturation_margin": ("time", "vds[m1]"),
    "voltage_injection": ("freq", "out"),
    "current_injection": ("freq", "current"),
    "double_injection": ("freq", "tv"),
    "loop_from_closed": ("freq", "out"),
}

# Bad sweeps with the argument blamed and the message. A complex vector prints a
# bad value as (inf+0j), a real one as inf.
SCALE, VALUES = 0, 1
BAD_SWEEPS = {
    "empty": (lambda f, y: ([], []), SCALE, r"is empty"),
    "one_point": (lambda f, y: (f[:1], y[:1]), SCALE, r"has 1 point, at least 2 are needed"),
    "values_one_short": (lambda f, y: (f, y[:-1]), VALUES, r"has 3 points, expected 4 to match the scale"),
    "values_one_long": (lambda f, y: (f, y + y[-1:]), VALUES, r"has 5 points, expected 4 to match the scale"),
    "nan_in_freq": (lambda f, y: ([f[0], math.nan] + f[2:], y), SCALE, r"value nan at index 1 is not finite"),
    "inf_in_values": (lambda f, y: (f, y[:2] + [math.inf] + y[3:]), VALUES,
                      r"value (inf|\(inf\+0j\)) at index 2 is not finite"),
    "nan_in_values": (lambda f, y: (f, [math.nan] + y[1:]), VALUES,
                      r"value (nan|\(nan\+0j\)) at index 0 is not finite"),
    "repeated_freq": (lambda f, y: (f[:2] + [f[1]] + f[3:], y), SCALE,
                      r"not strictly increasing at index 2 \(10 then 10\)"),
    "decreasing_freq": (lambda f, y: ([f[0], f[2], f[1], f[3]], y), SCALE,
                        r"not strictly increasing at index 2 \(100 then 10\)"),
    "two_dimensional": (lambda f, y: (f, [y, y]), VALUES, r"has 2 dimensions, expected 1"),
    "text_values": (lambda f, y: (f, ["a"] * len(y)), VALUES, r"holds <U1 values, expected numbers"),
}


# Hand figures of each baseline call. |L| falls from 5 to 0.5 across the decade above
# 10 Hz, so unity is at 50 Hz. The first decade falls 20 log10(2) dB, so the 3.0103 dB
# edge sits half way up it on log f, within a part in 1e7 of sqrt(10) Hz.
BASELINE_FIGURES = {
    "loop_crossing": {"unity_hz": 50.0, "phase_margin_deg": 180.0, "crossings": 1},
    "dc_gain_db": 20.0,
    "bandwidth_3db": 10 ** (measure.HALF_POWER_DB / (20 * math.log10(2))),
    "branch_corner": {"r_ohm": 1.0, "c_farad": 1 / (2 * math.pi), "corner_hz": 1.0},
    "min_saturation_margin": (0.1, "m1", 100.0),
    "voltage_injection": [-10.0, -5.0, -0.5, -0.1],
    "current_injection": [4 + 5j, 1.0, 0.25, 1 / 9],
    "double_injection": [9999 / 1012, 4999 / 1007, 499 / 1002.5, 99 / 1002.1],
    "loop_from_closed": [9.0, 1.0, 0.25, 0.1j / (1 - 0.1j)],
}


@pytest.mark.parametrize("function", SWEEP_CALLS)
def test_valid_sweep_baseline_gives_hand_figures(function):
    call, values = SWEEP_CALLS[function]
    expected = BASELINE_FIGURES[function]
    result = call(np.array(SWEEP), np.array(values))
    print(f"{function}: {result}", flush=True)

    # compare by kind of result
    if isinstance(expected, dict):
        assert set(result) == set(expected)
        for key, value in expected.items():
            assert result[key] == pytest.approx(value, rel=1e-12), key
        if "crossings" in expected:
            assert isinstance(result["crossings"], int)
    elif isinstance(expected, tuple):
        margin, device, when = result
        assert (device, when) == expected[1:]
        assert margin == pytest.approx(expected[0], rel=1e-12)
    elif isinstance(expected, list):
        assert result.shape == (len(SWEEP),)
        np.testing.assert_allclose(result, expected, rtol=1e-12)
    else:
        assert isinstance(result, float)
        assert result == pytest.approx(expected, rel=1e-12)


def test_baseline_figures_cover_every_sweep_call():
    assert set(BASELINE_FIGURES) == set(SWEEP_CALLS)


@pytest.mark.parametrize("bad", BAD_SWEEPS)
@pytest.mark.parametrize("function", SWEEP_CALLS)
def test_bad_sweep_raises(function, bad):
    call, values = SWEEP_CALLS[function]
    spoil, argument, message = BAD_SWEEPS[bad]
    freq, data = spoil(list(SWEEP), list(values))
    name = SWEEP_ARGUMENTS[function][argument]
    with pytest.raises(MeasureError, match=f"^{re.escape(function)} {re.escape(name)}: {message}$"):
        call(np.array(freq), np.array(data))


def test_sweep_arguments_cover_every_sweep_call():
    assert set(SWEEP_ARGUMENTS) == set(SWEEP_CALLS)


@pytest.mark.parametrize("function", [name for name in SWEEP_CALLS if name != "min_saturation_margin"])
@pytest.mark.parametrize("start", [0.0, -1.0], ids=["zero_start", "negative_start"])
def test_log_sweep_non_positive_freq_raises(function, start):
    call, values = SWEEP_CALLS[function]
    with pytest.raises(MeasureError, match="positive"):
        call(np.array([start] + SWEEP[1:]), np.array(values))


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


# transfer_line
def triangle_sweep(points=401):
    x = np.concatenate([np.linspace(-0.15, 0.15, points), np.linspace(0.15, -0.15, points)])
    direction = np.concatenate([np.ones(points), -np.ones(points)])
    return x, direction


def test_transfer_line_recovers_slope_and_offset():
    x, _ = triangle_sweep()
    line = measure.transfer_line(x, 2e-6 * x + 3e-9, 0.15)
    assert line["slope"] == pytest.approx(2e-6, rel=1e-9)
    assert line["offset"] == pytest.approx(3e-9, rel=1e-6)
    assert line["step"] == 0.0
    assert line["linearity"] < 1e-9


def test_transfer_line_reads_a_cubic_term_as_nonlinearity():
    x, _ = triangle_sweep()
    line = measure.transfer_line(x, x + 0.4 * x ** 3, 0.15)
    # the cubic adds 0.4 * 0.15^2 = 0.9% at the ends, of which the fitted slope takes part
    assert 0.002 < line["linearity"] < 0.009


def test_transfer_line_takes_the_halves_step_out_of_the_linearity():
    x, direction = triangle_sweep()
    y = 1e-6 * x + 2e-9 * direction
    plain = measure.transfer_line(x, y, 0.15)
    split = measure.transfer_line(x, y, 0.15, direction)
    assert plain["linearity"] == pytest.approx(2e-9 / (1e-6 * 0.15), rel=1e-3)
    assert split["step"] == pytest.approx(2e-9, rel=1e-6)
    assert split["linearity"] < 1e-9


@pytest.mark.parametrize("end", [0.1424, -0.1424])
def test_transfer_line_sweep_just_short_of_either_end_fails(end):
    x, _ = triangle_sweep()
    x = np.where(np.sign(x) == np.sign(end), np.clip(np.abs(x), 0, abs(end)) * np.sign(end), x)
    with pytest.raises(MeasureError, match="short of"):
        measure.transfer_line(x, x, 0.15)


@pytest.mark.parametrize("low, high", [(-0.15, 0.1424), (-0.1424, 0.15)], ids=["top_short", "bottom_short"])
def test_transfer_line_short_sweep_names_both_ends(low, high):
    x = np.linspace(low, high, 101)
    message = f"transfer_line: x runs from {low:g} to {high:g}, short of plus and minus 0.15"
    with pytest.raises(MeasureError, match="^" + re.escape(message) + "$"):
        measure.transfer_line(x, x, 0.15)


def test_transfer_line_sweep_just_reaching_both_ends_passes():
    x = np.linspace(-0.1425, 0.1425, 101)
    assert measure.transfer_line(x, x, 0.15)["slope"] == pytest.approx(1.0)


@pytest.mark.parametrize("direction, message", [
    (np.full(802, 0.5), "only \\+1 and -1"),
    (np.ones(802), "never changes"),
    (np.ones(10), "points"),
])
def test_transfer_line_with_a_bad_direction_fails(direction, message):
    x, _ = triangle_sweep()
    with pytest.raises(MeasureError, match=message):
        measure.transfer_line(x, x, 0.15, direction)


@pytest.mark.parametrize("x, y, scale, message", [
    ([], [], 0.15, "empty"),
    ([0.0, np.nan, 0.15], [0, 1, 2], 0.15, "not finite"),
    (["a", "b", "c"], [0, 1, 2], 0.15, "expected numbers"),
    ([-0.15, 0.0, 0.15], [0, 1], 0.15, "points"),
    ([-0.15, 0.0, 0.15], [0, 1, 2], 0.0, "positive"),
    ([-0.15, 0.15], [0, 1], 0.15, "at least 3"),
    ([-0.15, 0.0, 0.15], [1, 1, 1], 0.15, "slope is zero"),
])
def test_transfer_line_garbled_input_fails(x, y, scale, message):
    with pytest.raises(MeasureError, match=message):
        measure.transfer_line(x, y, scale)


@pytest.mark.parametrize("level", [0.0, 1.0, -3.7, 1e6])
@pytest.mark.parametrize("with_direction", [False, True])
def test_flat_transfer_line_fails_at_any_level(level, with_direction):
    x, direction = triangle_sweep()
    with pytest.raises(MeasureError, match="slope is zero"):
        measure.transfer_line(x, np.full(x.size, level), 0.15,
                              direction if with_direction else None)


def test_small_true_slope_is_kept():
    x, _ = triangle_sweep()
    line = measure.transfer_line(x, 1.0 + 1e-9 * x, 0.15)
    assert line["slope"] == pytest.approx(1e-9, rel=1e-3)


# 802 points on a level of 1 round to a rise of 802 eps, 1.78e-13, a slope of 5.9e-13
@pytest.mark.parametrize("slope, kept", [(1.2e-12, True), (3e-13, False)])
def test_slope_either_side_of_rounding(slope, kept):
    x, _ = triangle_sweep()
    if kept:
        assert measure.transfer_line(x, 1.0 + slope * x, 0.15)["slope"] == pytest.approx(slope, rel=0.01)
    else:
        with pytest.raises(MeasureError, match="slope is zero"):
            measure.transfer_line(x, 1.0 + slope * x, 0.15)


# phase_deg
def test_phase_of_a_pole_matches_its_arctangent():
    freq = np.logspace(1, 7, 241)
    pole = 1 / (1 + 1j * freq / 1e6)
    assert measure.phase_deg(freq, pole, 20e3) == pytest.approx(-math.degrees(math.atan(0.02)), abs=1e-3)


def test_phase_unwraps_past_minus_180_degrees():
    freq = np.logspace(1, 7, 241)
    three_poles = 1 / (1 + 1j * freq / 1e4) ** 3
    assert measure.phase_deg(freq, three_poles, 1e6) == pytest.approx(-3 * math.degrees(math.atan(100)), abs=0.5)


def test_phase_outside_the_sweep_fails():
    freq = np.logspace(1, 4, 31)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.phase_deg(freq, np.ones(31, dtype=complex), 20e3)


def test_phase_of_a_zero_value_fails():
    freq = np.logspace(1, 5, 41)
    values = np.ones(41, dtype=complex)
    values[3] = 0
    with pytest.raises(MeasureError, match="zero"):
        measure.phase_deg(freq, values, 20e3)
