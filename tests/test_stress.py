import os
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError, oxide_stress, read_raw
from netlist import Mos

TIME = np.linspace(0, 1e-6, 11)


def pulse(index, height):
    values = np.zeros_like(TIME)
    values[index] = height
    return values


def test_worst_device_in_either_order():
    mild = Mos("xmild", "sg13_lv_nmos", "d1", "g1", "s1", "0")
    harsh = Mos("xharsh", "sg13_hv_pmos", "d2", "g2", "s2", "0")
    voltages = {"d1": TIME * 0, "g1": pulse(3, 2.0), "s1": TIME * 0, "d2": pulse(7, -0.9), "g2": pulse(7, 1.6),
                "s2": pulse(7, 1.6)}
    for devices in ([mild, harsh], [harsh, mild]):
        worst = oxide_stress(devices, TIME, voltages)
        assert (worst.device, worst.pair, worst.volts, worst.time) == ("xharsh", "gate-drain", pytest.approx(2.5), 0.7e-6)

    voltages["g1"] = pulse(3, 2.7)
    for devices in ([mild, harsh], [harsh, mild]):
        worst = oxide_stress(devices, TIME, voltages)
        assert (worst.device, worst.pair, worst.volts, worst.time) == ("xmild", "gate-source", pytest.approx(2.7), 0.3e-6)


@pytest.mark.parametrize("source, drain, bulk, pair", [
    (-1.0, 0.5, 0.2, "gate-source"),
    (0.2, -1.0, 0.5, "gate-drain"),
    (0.5, 0.2, -1.0, "gate-bulk"),
])
def test_worst_pair(source, drain, bulk, pair):
    device = Mos("xm1", "sg13_hv_pmos", "d", "g", "s", "b")
    voltages = {"g": pulse(5, 1.5), "s": pulse(5, source), "d": pulse(5, drain), "b": pulse(5, bulk)}
    worst = oxide_stress([device], TIME, voltages)
    assert worst.pair == pair
    assert worst.volts == pytest.approx(2.5)


def test_gate_below_source_counts():
    device = Mos("xm1", "sg13_hv_pmos", "d", "g", "vdd", "vdd")
    voltages = {"g": pulse(4, -1.4), "d": TIME * 0 + 1.3, "vdd": TIME * 0 + 1.3}
    worst = oxide_stress([device], TIME, voltages)
    assert worst.volts == pytest.approx(2.7)
    assert worst.time == pytest.approx(0.4e-6)


def test_missing_node_fails():
    device = Mos("xm1", "sg13_lv_nmos", "d", "g", "s", "0")
    with pytest.raises(MeasureError, match="node s"):
        oxide_stress([device], TIME, {"d": TIME, "g": TIME})
    with pytest.raises(MeasureError):
        oxide_stress([], TIME, {})


# A whole stress run through ngspice, with kit MOS replaced by resistors, so no kit is needed.

STAND_IN_HEADER = """\
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
Rchannel d s 1meg
Rgate g b 1g
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 as=0 ad=0 ps=0 pd=0
Rchannel d s 1meg
Rgate g b 1g
.ends
.temp 27
.param vdd=1.32
"""

TOP = """\
.subckt core G S D VDD N
XM1 D G S 0 sg13_lv_nmos w=1u l=0.13u
Rmid D mid 1k
XM2 mid G 0 0 sg13_lv_nmos w=1u l=0.13u
XL VDD N VDD VDD leaf
.ends
.subckt leaf A G S B
XWRONG A G S B sg13_lv_nmos w=1u l=0.13u
.ends
"""

CELLS = """\
.subckt leaf A G S B
XMP A G inner B sg13_hv_pmos w=1u l=0.4u
Rinner inner S 1k
.ends
"""

DECK = """\
stand-in stress deck
.include ../netlist/top.spice
.param vdd=1.2
VDD vdd 0 {vdd}
VG g 0 PWL(0 0 100n 0 110n {2*vdd} 200n {2*vdd} 210n 0)
VS s 0 PWL(0 0 600n 0 610n -0.5 700n -0.5 710n 0)
VN n 0 PWL(0 0 800n 0 810n -1.5 900n -1.5 910n 0)
Rload d 0 1k
XDUT g s d vdd n core
.tran 1n 1u
"""


def stress_project(folder, deck=DECK):
    (folder / "bench").mkdir()
    (folder / "netlist").mkdir()
    (folder / "bench" / "stress.sp").write_text(deck)
    (folder / "netlist" / "top.spice").write_text(TOP)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "header.spice").write_text(STAND_IN_HEADER)
    environment = {**os.environ, "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_VDD": "1.32", "SIGNOFF_CORNER": "ff_hot"}
    environment.pop("SPICE_USERINIT_DIR", None)
    return environment


def run_stress(root, folder, environment, *arguments):
    return subprocess.run([sys.executable, str(root / "python" / "stress.py"), "bench/stress.sp", *arguments],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=600)


def test_stress_run_finds_the_worst_device(root, tmp_path):
    environment = stress_project(tmp_path)
    done = run_stress(root, tmp_path, environment, "--fine", "0:300n", "--fine", "750n:850n", "--step", "50p")
    assert done.returncode == 0, done.stderr + (tmp_path / "run" / "stress.log").read_text()
    lines = done.stdout.splitlines()

    # The leaf of the cells file wins; its gate goes to -1.5 V under a 1.32 V source, the corner's vdd.
    assert lines[0].startswith("max_oxide_v = ")
    assert float(lines[0].split(" = ")[1]) == pytest.approx(2.82, abs=1e-6)
    assert "xdut.xl.xmp" in lines[1] and "gate-source" in lines[1] and "=" not in lines[1]

    deck = (tmp_path / "run" / "stress.sp").read_text()
    assert deck.index(str(tmp_path / "header.spice")) < deck.index(str(tmp_path / "cells.spice"))
    assert deck.index(str(tmp_path / "cells.spice")) < deck.index(str(tmp_path / "netlist" / "top.spice"))
    saved = {word[2:-1] for line in deck.splitlines() if line.startswith(".save") for word in line.split()[1:]}
    assert saved == {"d", "g", "n", "s", "vdd", "xdut.mid", "xdut.xl.inner"}

    time, _ = read_raw(tmp_path / "run" / "stress.raw", ["g"])
    steps = np.diff(time)
    for start, stop in ((0, 300e-9), (750e-9, 850e-9)):
        inside = (time[:-1] >= start) & (time[1:] <= stop)
        assert steps[inside].max() <= 50e-12 * 1.001
    assert steps[(time[:-1] >= 400e-9) & (time[1:] <= 500e-9)].max() > 100e-12


def test_stress_run_without_netlist_fails(root, tmp_path):
    environment = stress_project(tmp_path)
    environment.pop("SIGNOFF_NETLIST")
    done = run_stress(root, tmp_path, environment)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST" in done.stderr
    assert "max_oxide_v" not in done.stdout


def test_ngspice_failure_fails(root, tmp_path):
    environment = stress_project(tmp_path, DECK.replace("{2*vdd}", "{2*nosuch}"))
    done = run_stress(root, tmp_path, environment)
    assert done.returncode != 0
    assert "ngspice" in done.stderr
    assert "max_oxide_v" not in done.stdout


def test_deck_with_its_own_control_section_fails(root, tmp_path):
    environment = stress_project(tmp_path, DECK + ".control\nrun\n.endc\n")
    done = run_stress(root, tmp_path, environment)
    assert done.returncode != 0
    assert ".control" in done.stderr


def test_fine_window_needs_a_step(root, tmp_path):
    environment = stress_project(tmp_path)
    done = run_stress(root, tmp_path, environment, "--fine", "0:300n")
    assert done.returncode != 0
    assert "--step" in done.stderr


def test_required_cell_present(root, tmp_path):
    environment = stress_project(tmp_path)
    done = run_stress(root, tmp_path, environment, "--cell", "leaf")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("max_oxide_v = ")


def test_required_cell_missing_fails(root, tmp_path):
    environment = stress_project(tmp_path)
    done = run_stress(root, tmp_path, environment, "--cell", "leaf", "--cell", "calboost_pump_core")
    assert done.returncode != 0
    assert "calboost_pump_core" in done.stderr
    assert "max_oxide_v" not in done.stdout
