# Bench output for the tests

import re

import pytest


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
