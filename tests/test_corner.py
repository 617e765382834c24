import pytest

from benches import corner


@pytest.fixture
def files(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


def test_corner_read(files):
    work, header, netlist, vdd = corner.environment("build/unused")
    assert work == files / "run"
    assert header.endswith("header.spice") and netlist.endswith("netlist.spice")
    assert vdd == 1.71


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", "one point eight"), ("SIGNOFF_VDD", "-1.8"),
                                         ("SIGNOFF_HEADER", "/nonexistent/header.spice"), ("SIGNOFF_NETLIST", "")])
def test_corner_refused(files, monkeypatch, name, value):
    monkeypatch.setenv(name, value)
    with pytest.raises(corner.CornerError):
        corner.environment("build/unused")


def test_corner_missing_supply(files, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(corner.CornerError):
        corner.environment("build/unused")


NETLIST = """* cells
.subckt cell vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15
X1 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15
X2 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15
X4 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15 m=2
X5 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15 m=2
X6 y vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 y vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends
.subckt other a y
X0 y a 0 0 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=3 l=0.15
.ends
"""


def test_parallel_transistors_merged(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    lines = corner.merged(netlist, tmp_path / "run").read_text().split("\n")
    devices = [line for line in lines if line.startswith("X")]
    # X0 to X3 become one of m=4, X2 with its drain and source the other way round; transistors with
    # their own m, and other devices, stay as written; the other subcircuit's X0 is its own
    assert devices[0].split()[:5] == ["X0", "vss", "a", "y", "vss"] and devices[0].endswith(" m=4")
    assert [line.split()[0] for line in devices] == ["X0", "X4", "X5", "X6", "X7", "X0"]
    assert not any(line.endswith("m=4") for line in devices[1:])


def test_fingers_of_other_areas_stay_apart(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(""".subckt cell a y
X0 y a 0 0 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2.5 w=3 l=0.15
X1 0 a y 0 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2.5 w=3 l=0.15
X2 0 a y 0 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.5 ps=3 w=3 l=0.15
X3 0 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.5 ps=3 w=3 l=0.15
.ends
""")
    devices = [line for line in corner.merged(netlist, tmp_path / "run").read_text().split("\n") if line.startswith("X")]
    # X0 and X2 are one transistor drawn both ways round; X1 has its areas on the other terminals;
    # X3, on one node alone, is left out
    assert len(devices) == 2 and devices[0].startswith("X0 ") and devices[0].endswith(" m=2")
    assert devices[1].startswith("X1 ") and "m=" not in devices[1]


def test_merged_only_without_mismatch(files):
    (files / "netlist.spice").write_text(NETLIST)
    (files / "header.spice").write_text("* tt\n.param MC_MM_SWITCH=0\n")
    _, _, netlist, _ = corner.environment("build/unused")
    assert netlist.endswith(corner.MERGED)
    (files / "header.spice").write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n")
    _, _, netlist, _ = corner.environment("build/unused")
    assert netlist.endswith("netlist.spice")


FINGERS = """* four fingers of one transistor, the third with drain and source the other way round, and a dummy
.subckt fingers a y
X0 y a 0 0 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2.5 w=3 l=0.15
X1 y a 0 0 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2.5 w=3 l=0.15
X2 0 a y 0 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.5 ps=3 w=3 l=0.15
X3 y a 0 0 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2.5 w=3 l=0.15
X4 0 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2.5 w=3 l=0.15
.ends
"""


def test_merged_transistors_carry_the_same_current(tmp_path):
    """Four fingers in ngspice, as drawn and merged, against one finger alone, with the gate switched
    and the drain swung so that the junctions charge."""
    import os
    import subprocess
    from pathlib import Path

    import numpy

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not kit.is_file():
        pytest.fail(f"the kit's library {kit} is missing")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FINGERS)
    merged = corner.merged(netlist, tmp_path / "run")
    assert merged.read_text().count(" m=4") == 1
    currents = {}
    for name, body in (("drawn", f".include {netlist}\nxcell a y fingers\n"),
                       ("merged", f".include {merged}\nxcell a y fingers\n"),
                       ("finger", "X0 y a 0 0 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2.5 w=3 l=0.15\n")):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"merge check\n.lib {kit} tt\n{body}va a 0 pulse(0 1.8 0.2n 50p 50p 0.4n 1n)\n"
                        f"vy y 0 sin(0.9 0.7 2.3g)\n.tran 5p 2n\n.control\nrun\nwrdata {name}.txt i(vy)\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0 and (tmp_path / f"{name}.txt").is_file(), done.stdout[-500:] + done.stderr[-500:]
        currents[name] = numpy.loadtxt(tmp_path / f"{name}.txt")
    drawn, merged, finger = (currents[name] for name in ("drawn", "merged", "finger"))
    assert drawn.shape == merged.shape == finger.shape and len(drawn) > 100
    peak = numpy.max(numpy.abs(drawn[:, 1]))
    assert peak > 1e-3
    assert numpy.max(numpy.abs(merged[:, 1] - drawn[:, 1])) < 1e-9 * peak
    assert numpy.max(numpy.abs(4 * finger[:, 1] - drawn[:, 1])) < 1e-3 * peak
