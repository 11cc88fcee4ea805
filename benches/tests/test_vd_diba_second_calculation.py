# Second calculation of the VD-DIBA transconductance

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.tests.bench_output import run_script  # noqa: E402
from sizing import kit  # noqa: E402

LAYOUT = ROOT / "build" / "vd_diba" / "vd_diba.gds"
EXTRACTED = ROOT / "build" / "extracted" / "vd_diba.spice"
VDD = 1.2

# res_xhigh_po body and head terms of the kit's model card at tt
SHEET_OHM = 2000.0
HEAD_OHM_UM = 188.2
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
CROWDING = 0.0672
HEAD_WIDTH = 1.41
SEGMENT = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_0p35\b.*?\bl=([\d.e+-]+)",
                     re.I | re.M)


def segment_ohm(length, width=0.35):
    """One res_xhigh_po segment from the model card's equation, with no voltage terms."""
    effective = width - WIDTH_LOSS - CROWDING * max(0.69 - width, 0)
    return SHEET_OHM * (length - LENGTH_LOSS) / effective + 2 * HEAD_OHM_UM / (effective + HEAD_WIDTH)


@pytest.fixture(scope="module")
def extracted():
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
    return EXTRACTED


@pytest.fixture(scope="module")
def bench(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("vd_diba_gm")
    header = folder / "tt.spice"
    header.write_text(kit.header("tt"))
    print("running the gm bench on the extracted vd_diba at tt", flush=True)
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(extracted), "SIGNOFF_DIR": str(folder),
                "SIGNOFF_VDD": str(VDD)}
    output = run_script("benches/vd_diba.py", "gm", settings, 1800)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    for name in ("gm_us", "rset_kohm", "gm_rset"):
        if name not in figures:
            pytest.fail(f"the gm bench printed no {name}")
    return {name: float(value) for name, value in figures.items()}


def string_lengths(text, start="x", end="z"):
    """Lengths of the res_xhigh_po segments on the one path from start to end.

    Extraction names the nets inside the string by position, so the path is
    followed from net to net.
    """
    segments = [(first.lower(), second.lower(), float(length)) for first, second, length in SEGMENT.findall(text)]
    lengths, net, used = [], start, set()
    while net != end:
        steps = [index for index, (first, second, _) in enumerate(segments)
                 if index not in used and net in (first, second)]
        if len(steps) != 1:
            pytest.fail(f"{len(steps)} res_xhigh_po segments leave net {net} on the way from {start} to {end}")
        first, second, length = segments[steps[0]]
        used.add(steps[0])
        lengths.append(length)
        net = second if first == net else first
    return lengths


@pytest.fixture(scope="module")
def hand_rset(extracted):
    lengths = string_lengths(extracted.read_text())
    total = sum(segment_ohm(length) for length in lengths)
    print(f"hand Rset: {len(lengths)} segments, {total / 1e3:.2f} kOhm", flush=True)
    return total


def test_string_is_followed_through_nets_named_by_position():
    text = ("X1 x net_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10\n"
            "X2 net_2 net_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20\n"
            "X3 net_2 z vss sky130_fd_pr__res_xhigh_po_0p35 l=30\n"
            "X4 n1 nz vss sky130_fd_pr__res_xhigh_po_0p35 l=40\n")
    assert string_lengths(text) == [10.0, 20.0, 30.0]


def test_string_with_a_gap_fails():
    text = "X1 x net_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10\n"
    with pytest.raises(pytest.fail.Exception, match="0 res_xhigh_po segments leave net net_1"):
        string_lengths(text)


def test_segment_formula_gives_the_plain_sheet_value_for_a_long_wide_resistor():
    # a 1000 um by 5.73 um body is within 2% of 2000 Ohm per drawn square
    assert segment_ohm(1000.0, 5.73) == pytest.approx(2000.0 * 1000.0 / 5.73, rel=0.02)


def test_bench_rset_matches_the_model_card_by_hand(bench, hand_rset):
    ratio = bench["rset_kohm"] * 1e3 / hand_rset
    print(f"Rset: bench {bench['rset_kohm']:.2f} kOhm, hand {hand_rset / 1e3:.2f} kOhm, ratio {ratio:.4f}")
    assert 0.98 <= ratio <= 1.02


def test_gm_is_one_over_the_extracted_rset(bench, hand_rset):
    # A factor of 2 or a swapped sign of Iz falls far outside 5%.
    hand_gm_us = 1e6 / hand_rset
    ratio = bench["gm_us"] / hand_gm_us
    print(f"gm: bench {bench['gm_us']:.4f} uS, 1/Rset {hand_gm_us:.4f} uS, ratio {ratio:.4f}")
    assert 0.95 <= ratio <= 1.05
    assert f"{bench['gm_us']:.6g}" != f"{hand_gm_us:.6g}", "the hand figure repeats the bench figure"
