# Bench output for the tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


def figures(text, names=()):
    """Figures that a bench printed as name = value lines, which must include names."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("note:"):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            pytest.fail(f"unparsed bench line {line!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            pytest.fail(f"bench line {line!r} is not a number")
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"the bench printed no {', '.join(missing)}")
    return found


def run_script(script, name, settings, timeout, arguments=()):
    """Printed output of one bench of a bench script, run with the SIGNOFF_ settings on one thread."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", **settings)
    try:
        result = subprocess.run([sys.executable, script, name, *arguments], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"the {name} bench ran over {timeout} s")
    if result.returncode != 0:
        pytest.fail(f"the {name} bench exited {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout


def signoff_settings(monkeypatch, tmp_path, ibias=None):
    """Environment of a sign-off command run on stand-in files, with a row's bias if given."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* file\n")
    settings = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_VDD": "1.2"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    if ibias is None:
        monkeypatch.delenv("SIGNOFF_IBIAS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_IBIAS", ibias)
    return settings


def supply_simulator(core, node):
    """Stand-in for kit.run that draws core plus every current source hung from vdd.

    The seed prints only node, and the final run node and the figure.
    """
    def simulate(deck, folder=None, name="deck"):
        if "let supply" not in deck:
            return {node: 0.665}
        sources = re.findall(r"(?m)^i\w* vdd \S+ (\S+)$", deck)
        assert sources, "the deck drives no bias source from vdd"
        return {node: 0.665, "supply": core + sum(float(value) for value in sources)}

    return simulate
