# gmin study of the cell benches

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import bench, mi_ota, vd_diba  # noqa: E402
from benches.bench import BenchError, figure  # noqa: E402
from sizing import budget, kit, measure  # noqa: E402

CELLS = {"mi_ota": mi_ota, "vd_diba": vd_diba}
SWEEP_POINTS = {1e-5: "10uhz", 0.01: "10mhz", 0.1: "100mhz", 1.0: "1hz", 10.0: "10hz", 100.0: "100hz",
                1e3: "1khz"}


def study_header(text, gmin, extra=()):
    """Header of a sign-off run with gmin and the options in extra set on its one .option line."""
    options = [index for index, line in enumerate(text.splitlines()) if line.lower().startswith(".option")]
    if len(options) != 1:
        raise BenchError(f"the header holds {len(options)} .option lines, not one")
    lines = text.splitlines()
    names = {"gmin"} | {option.split("=")[0].lower() for option in extra}
    kept = [field for field in lines[options[0]].split() if field.split("=")[0].lower() not in names]
    lines[options[0]] = " ".join(kept + [f"gmin={gmin:g}", *extra])
    return "\n".join(lines) + "\n"


def header_vdd(text):
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"the header sets vdd {len(found)} times, not once")
    return found[0]


def spiceinit_folder(run):
    """Folder of the .spiceinit of the sign-off run that holds a run folder."""
    for folder in run.resolve().parents:
        if (folder / "spice" / ".spiceinit").is_file():
            return folder / "spice"
    raise BenchError(f"no sign-off run above {run} holds spice/.spiceinit")


def node_values(found):
    """Node voltages of a print all, without branch currents and the fixed nets."""
    nodes = {}
    for name, value in found.items():
        if "#" in name:
            continue
        net = name[2:-1] if name.startswith("v(") else name
        if net not in bench.SEED_SKIP:
            nodes[net] = value
    if not nodes:
        raise BenchError("the operating point printed no node voltage")
    return nodes


def nodeset_lines(nodes):
    items = [f"v({net})={value:.9g}" for net, value in nodes.items()]
    return "\n".join(".nodeset " + " ".join(items[start:start + 16]) for start in range(0, len(items), 16))


def largest_shift(before, after):
    """(net, volts) of the node that moved most between two operating points."""
    shared = sorted(set(before) & set(after))
    if not shared:
        raise BenchError("the two operating points share no node")
    net = max(shared, key=lambda name: (abs(after[name] - before[name]), name))
    return net, after[net] - before[net]


def stepped_seed(steps):
    """Seed that follows the sign-off's seed with operating points at each gmin of steps."""
    def seeded(text, folder, values):
        deck = bench.fill(text, options=bench.SEED_OPTIONS, nodeset="", analysis="op\nprint all", **values)
        nodes = node_values(kit.run(deck, folder, "seed"))
        for index, gmin in enumerate(steps, 1):
            options = f"{kit.PASS_OPTIONS} gmin={gmin:g}"
            deck = bench.fill(text, options=options, nodeset=nodeset_lines(nodes), analysis="op\nprint all",
                              **values)
            found = node_values(kit.run(deck, folder, f"step{index}"))
            net, shift = largest_shift(nodes, found)
            print(f"note: {folder.name} at gmin {gmin:g}: {net} moved {shift * 1e3:+.4g} mV from the step before",
                  flush=True)
            nodes = found
        return nodeset_lines(nodes)
    return seeded


def bench_zout_sweep():
    # sweep z from far below the pseudo-resistor corners
    sources = "vz z cm dc 0 ac 1"
    analysis = "op\nset numdgt=15\nac dec 20 1e-5 10k\nwrdata zsweep.txt i(vz)"
    _, folder = vd_diba.run_deck("zout_sweep", sources, vd_diba.pins(vp="cm", vn="cm", v="cm"), analysis)
    freq, data = measure.read_wrdata(folder / "zsweep.txt", ["iz"], complex_data=True)
    for point, label in SWEEP_POINTS.items():
        index = int(np.argmin(np.abs(np.log(freq / point))))
        if abs(np.log(freq[index] / point)) > 1e-6:
            raise BenchError(f"the sweep has no point at {point:g} Hz")
        conductance = -data["iz"][index].real
        figure(f"z_conductance_ns_{label}", conductance * 1e9)
        if conductance != 0:
            figure(f"zout_r0_{label}", 1 / conductance / budget.R0)


STUDY_BENCHES = {"vd_diba_zout_sweep": bench_zout_sweep}


def bench_function(name):
    if name in STUDY_BENCHES:
        return STUDY_BENCHES[name]
    for cell, module in CELLS.items():
        short = name.removeprefix(cell + "_")
        if short != name and short in module.BENCHES:
            return module.BENCHES[short]
    raise BenchError(f"no bench {name}")


def main(argv):
    parser = argparse.ArgumentParser(description="Run a cell bench on a sign-off run's netlist at another gmin.")
    parser.add_argument("run", type=Path, help="run folder of a sign-off run, with header.spice and cells.spice")
    parser.add_argument("gmin", type=float)
    parser.add_argument("bench")
    parser.add_argument("out", type=Path, help="scratch folder for the study's decks")
    parser.add_argument("--steps", default="", help="gmin values of operating points between the seed and the run")
    parser.add_argument("--options", default="", help="more solver options for every deck, such as reltol=1e-6")
    options = parser.parse_args(argv)
    try:
        function = bench_function(options.bench)
        steps = [float(value) for value in options.steps.split(",") if value]
        extra = options.options.split()
        if any(not re.fullmatch(r"\w+=\S+", option) for option in extra):
            raise BenchError(f"options must be name=value, not {options.options!r}")
        if not options.gmin > 0 or any(not value > 0 for value in steps):
            raise BenchError("every gmin must be positive")

        # point the bench at the run's netlist and a header with the new gmin
        source = options.run / "header.spice"
        netlist = options.run / "cells.spice"
        for path in (source, netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        options.out.mkdir(parents=True, exist_ok=True)
        text = source.read_text()
        (options.out / "header.spice").write_text(study_header(text, options.gmin, extra))
        # Take the simulator settings of the sign-off run too, because its
        # compatibility mode changes how the kit's models are read.
        os.environ.update(SIGNOFF_HEADER=str(options.out / "header.spice"), SIGNOFF_NETLIST=str(netlist.resolve()),
                          SIGNOFF_DIR=str(options.out.resolve()), SIGNOFF_VDD=header_vdd(text),
                          SPICE_USERINIT_DIR=str(spiceinit_folder(options.run)))
        if steps:
            bench.seeded = stepped_seed(steps)

        print(f"note: {options.bench} on {options.run} at gmin {options.gmin:g}", flush=True)
        function()
    except (BenchError, kit.SpiceError, kit.KitError, measure.MeasureError, ValueError) as error:
        print(f"gmin_study {options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
