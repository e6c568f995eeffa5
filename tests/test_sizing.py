import re
import subprocess
import sys

import pytest

from netlist import parse_number, read_lines
from sizing import rise_time, size_pump, total_for_rise

# Typical MIM density of the kit's cap_cmim (cap_carea), in F/um2
MIM_DENSITY = 1.5e-15


def test_hand_values():
    pump = size_pump()
    assert pump.optimum_stages == pytest.approx(4 / 3 * (2.5 / 1.08 - 1), rel=1e-9)
    assert pump.optimum_stages == pytest.approx(1.753, abs=1e-3)
    assert pump.optimum_stages_max == pytest.approx(1.877, abs=1e-3)
    assert pump.stages == 2
    assert pump.exact_total == pytest.approx(15.87e-12, abs=0.01e-12)
    assert pump.total == pytest.approx(16e-12)
    assert pump.stage_capacitance == pytest.approx(8e-12)
    assert pump.equivalent_resistance == pytest.approx(10e3)
    assert pump.equivalent_capacitance == pytest.approx(5.333e-12, abs=1e-15)
    assert pump.rise == pytest.approx(0.2264e-6, abs=1e-10)
    assert pump.rise_max == pytest.approx(0.2486e-6, abs=1e-10)


def test_rise_equation_inverts():
    total = total_for_rise(2, 2.6 / 1.08, 0.25e-6)
    assert rise_time(2, total, 2.6 / 1.08) == pytest.approx(0.25e-6)


def test_unreachable_target_fails():
    with pytest.raises(ValueError):
        total_for_rise(1, 2.6 / 1.08, 0.25e-6)
    with pytest.raises(ValueError):
        total_for_rise(2, 2.6 / 1.08, 0.05e-6)


def test_script_prints_the_results(root):
    done = subprocess.run([sys.executable, "python/sizing.py"], cwd=root, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert re.search(r"^N:\s+2$", done.stdout, re.M)
    assert re.search(r"^C per stage:\s+8 pF$", done.stdout, re.M)
    assert re.search(r"^R_EQ:\s+10 kOhm$", done.stdout, re.M)
    assert re.search(r"^C_EQ:\s+5.33 pF$", done.stdout, re.M)


def test_pump_capacitors_match_the_sizing(root):
    stages = {1: 0.0, 2: 0.0}
    for line in read_lines(root / "netlist" / "calboost_pump_core.spice"):
        match = re.match(r"xc([12])_\w+$", line.text.split()[0], re.I)
        if not match:
            continue
        assert line.text.split()[3].lower() == "cap_cmim", line.text
        sizes = {name.lower(): parse_number(value) for name, value in re.findall(r"\b([wl])\s*=\s*([^\s{}']+)", line.text, re.I)}
        stages[int(match[1])] += sizes["w"] * 1e6 * sizes["l"] * 1e6 * MIM_DENSITY

    expected = size_pump().stage_capacitance
    for stage, capacitance in stages.items():
        assert capacitance == pytest.approx(expected, rel=0.01), f"stage {stage}"
