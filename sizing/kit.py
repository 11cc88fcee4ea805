# Kit models and corners for sizing runs

import json
import os
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ladder.limits.toml"
KIT = "sky130A"

RES_CAP_FILES = {"nom": "typical", "high": "high", "low": "low"}
RUN_SECONDS = 1800
# Log lines of a failed or cut-short analysis
REFUSED = (re.compile(r"\berror\b", re.I), re.compile("Transient op"), re.compile(r"simulation\(s\) aborted"),
           re.compile("Timestep too small"))
# Allow the last time point a part in 1e6 under the stop time, because print
# writes seven significant digits.
END_TOLERANCE = 1e-6
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
# Solver options of the sizing's follower and of the benches' final runs
PASS_OPTIONS = ".option itl1=3000"


class KitError(RuntimeError):
    pass


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def combined(kit=KIT):
    path = pdk_root() / kit / "libs.tech" / "combined"
    if not (path / "continuous" / "models_fet.spice").is_file():
        raise KitError(f"kit {kit}: no combined ngspice models under {path}")
    return path


def corners(limits=LIMITS):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise KitError(f"limits file {limits} is missing")
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"limits file {limits} cannot be read: {error}")
    table = {}
    for entry in data.get("corner", []):
        table[entry["name"]] = {
            "process": entry["process"],
            "temp": float(entry["temp"]),
            "vdd": float(entry["vdd"]),
            "res": entry.get("res", "nom"),
            "cap": entry.get("cap", "nom"),
        }
    if "tt" not in table:
        raise KitError(f"limits file {limits} has no tt corner")
    return table


def read_json(path, keys, error, hint):
    """Data of a json file, which must hold every one of keys.

    A fault raises error, and a missing file names hint as its remedy.
    """
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path} is missing; {hint}")
    except json.JSONDecodeError as problem:
        raise error(f"{path} cannot be read: {problem}")
    for key in keys:
        if key not in data:
            raise error(f"{path} has no {key}")
    return data


def write_views(folder, cell, netlist, design):
    """Write the schematic and the sizing of a cell into folder and give both paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{cell}.spice"
    sizing = folder / f"{cell}.json"
    schematic.write_text(netlist)
    sizing.write_text(json.dumps(design, indent=1) + "\n")
    return schematic, sizing


def header(corner, kit=KIT, limits=LIMITS):
    table = corners(limits)
    if corner not in table:
        raise KitError(f"corner {corner} is not in {limits}")
    entry = table[corner]
    lib = combined(kit)
    process, res, cap = entry["process"], entry["res"], entry["cap"]
    rescap = f"res_{RES_CAP_FILES[res]}__cap_{RES_CAP_FILES[cap]}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f"* {corner}"]
    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {name}=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")
    for name in files:
        path = lib / name
        if not path.is_file():
            raise KitError(f"kit {kit}: model file {path} is missing")
        lines.append(f".include {path}")
    lines.append(f".temp {entry['temp']:g}")
    return "\n".join(lines) + "\n"


def spice_number(text):
    """Value of a SPICE number such as 2e-4, 200u or 200us."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?s?", text.lower())
    if not match:
        raise SpiceError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def timed_transients(deck):
    """Deck that prints the last time point after each transient, with the names and stop times of those prints.

    Only transients run from the control section can be followed, so a .tran card is refused.
    """
    lines, stops, control = [], [], False
    for line in deck.splitlines():
        lines.append(line)
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".tran":
            raise SpiceError(f"the deck runs {line.strip()!r} as a card, whose end cannot be checked")
        elif control and word == "tran":
            if len(fields) < 3:
                raise SpiceError(f"the transient {line.strip()!r} gives no stop time")
            name = f"tran_end_{len(stops) + 1}"
            lines += [f"let {name} = time[length(time)-1]", f"print {name}"]
            stops.append((name, spice_number(fields[2])))
    return "\n".join(lines) + "\n", stops


def check_log(text, path):
    """Refuse a log that holds an error, a transient operating point or an aborted analysis."""
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in REFUSED):
            raise SpiceError(f"ngspice on {path}: {line.strip()}")


def check_ends(values, stops, path):
    """Take the printed end of each transient out of values and refuse one that stopped short."""
    for name, stop in stops:
        if name not in values:
            raise SpiceError(f"ngspice printed no end time for the transient to {stop:g} s on {path}")
        end = values.pop(name)
        if end < stop * (1 - END_TOLERANCE):
            raise SpiceError(f"the transient on {path} stopped at {end:g} s, short of its stop time {stop:g} s")


def run(deck, folder=None, name="deck", limit=RUN_SECONDS):
    """Run one ngspice deck in batch mode on one thread; return its printed values.

    With a folder the deck and its log stay there, else a temporary folder is used.
    A run that takes longer than limit seconds fails, and so does a transient
    that ngspice aborts or that ends before its stop time.
    """
    if folder is None:
        with tempfile.TemporaryDirectory() as scratch:
            return run(deck, Path(scratch), name, limit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    deck, stops = timed_transients(deck)
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], capture_output=True,
                                text=True, cwd=folder, env=environment, timeout=limit)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran over {limit:g} s on {path}")
    text = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(text)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {path}: {text[-400:]}")
    check_log(text, path)
    values = {}
    for key, value in re.findall(r"^(\S+)\s+=\s+(\S+)\s*$", result.stdout, re.M):
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise SpiceError(f"ngspice printed {key} = {value} on {path}, which is not a number")
    check_ends(values, stops, path)
    return values


def require(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
    return [values[name] for name in names]
