# Multiple-input OTA bench helpers

import pytest

from benches import mi_ota

NETLIST = """* extracted
.subckt mi_ota inp1 inp2 inn1 inn2 out ibias vdd
+ vss
X0 n1 gp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
X1 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
X2 a_1# a_1# inp1 a_2# sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
X4 nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
X5 vdd nd nd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
X6 tail tail tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
X7 tail gp n1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
X3 gn gp sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
.ends mi_ota
"""


def test_devices_with_rail_bulk_are_kept_and_diodes_dropped():
    lines = mi_ota.subckt(NETLIST, "mi_ota")
    assert mi_ota.amplifying_devices(lines) == [("x0", "sky130_fd_pr__nfet_01v8_lvt"),
                                                ("x1", "sky130_fd_pr__pfet_01v8_lvt"),
                                                ("x7", "sky130_fd_pr__nfet_01v8_lvt")]


def test_netlist_without_rail_devices_fails():
    lines = mi_ota.subckt(NETLIST.replace(" vss sky130", " a_3# sky130").replace("out n1 vdd vdd", "out n1 vdd a_3#").replace("gp n1 vss", "gp n1 a_3#"), "mi_ota")
    with pytest.raises(mi_ota.BenchError, match="no MOS device"):
        mi_ota.amplifying_devices(lines)


def test_missing_subcircuit_fails():
    with pytest.raises(mi_ota.BenchError, match="no subcircuit mi_ota"):
        mi_ota.subckt("* empty\n.end\n", "mi_ota")


def test_probe_brings_out_both_gates(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    target = mi_ota.probe_netlist(source, tmp_path / "probe.spice")
    text = target.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split() == ".subckt mi_ota_probe inp1 inp2 inn1 inn2 out ibias vdd vss gp gn".split()
    assert ".ends mi_ota_probe" in text


def test_probe_without_gate_net_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST.replace("gn gp", "x9 x8").replace(" gp ", " g1 "))
    with pytest.raises(mi_ota.BenchError, match="no net g"):
        mi_ota.probe_netlist(source, tmp_path / "probe.spice")


def test_probe_of_garbled_netlist_fails(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text("X0 a b c d sky130_fd_pr__nfet_01v8_lvt\n")
    with pytest.raises(mi_ota.BenchError, match="exactly one mi_ota"):
        mi_ota.probe_netlist(source, tmp_path / "probe.spice")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(mi_ota.BenchError, match="SIGNOFF_HEADER"):
        mi_ota.environment()


def test_template_with_unfilled_field_fails():
    with pytest.raises(mi_ota.BenchError, match="no value for"):
        mi_ota.fill("mi_ota_loop.sp", header="h", netlist="n")


def test_unknown_bench_is_refused(capsys):
    assert mi_ota.main(["noise"]) == 2
