import importlib.util
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rule_check.py"
spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_check)

ACTIV, CONT, PSD, NWELL, IND = (1, 0), (6, 0), (14, 0), (31, 0), (27, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}
TIE = (0, 0, 1, 1)


def write_gds(path, shapes, top="TOP"):
    """Write {(layer, datatype): [(left, bottom, right, top) in um]} into one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def lines(width, run, space, x=0, y=0):
    return [(x, y, x + width, y + run), (x + width + space, y, x + 2 * width + space, y + run)]


def tie_and(*areas):
    return {ACTIV: [TIE, *areas], PSD: [TIE], CONT: [(0.34, 0.34, 0.5, 0.5)]}


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=120)


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", stdout, re.M)}


@pytest.mark.parametrize(
    "shapes, expected",
    [
        (tie_and((3, 0, 20, 1)), (1, 0)),
        (tie_and((3, 0, 22, 1)), (1, 1)),
        (tie_and((13.9, 13.9, 14.9, 14.9)), (1, 0)),
        (tie_and((14.3, 14.3, 15.3, 15.3)), (1, 1)),
        ({**tie_and((3, 0, 22, 1)), NWELL: [(2, -1, 23, 2)]}, (0, 0)),
        ({ACTIV: [(3, 0, 5, 1)]}, (1, 1)),
    ],
    ids=["far-edge-19um", "far-edge-21um", "diagonal-19.7um", "diagonal-20.2um", "in-nwell", "no-tie"],
)
def test_tie_distance(tmp_path, shapes, expected):
    latchup = rule_check.check(write_gds(tmp_path / "lub.gds", shapes)).latchup
    assert (latchup.areas, len(latchup.violations)) == expected


@pytest.mark.parametrize(
    "metal, boxes, rule, expected",
    [
        (5, lines(12, 15, 0.59), "M5.f", (1, 1)),
        (5, lines(12, 15, 0.61), "M5.f", (1, 0)),
        (5, [(0, 0, 24.59, 12), (0, 12, 12, 27), (12.59, 12, 24.59, 27)], "M5.f", (1, 1)),
        (5, lines(8, 20, 0.5), "M5.f", (0, 0)),
        (5, [(0, 0, 12, 20), (12.5, 0, 24.5, 8)], "M5.f", (0, 0)),
        (5, lines(0.5, 1.5, 0.23), "M5.e", (1, 1)),
        (5, lines(0.5, 1.5, 0.25), "M5.e", (1, 0)),
        (5, lines(0.5, 0.9, 0.23), "M5.e", (0, 0)),
        (1, lines(0.35, 1.5, 0.21), "M1.e", (1, 1)),
        (1, lines(0.35, 1.5, 0.23), "M1.e", (1, 0)),
        (1, [(0, 0, 0.35, 1.5), (0.56, 0, 0.76, 1.5)], "M1.e", (1, 1)),
        (1, lines(0.28, 1.5, 0.2), "M1.e", (0, 0)),
        (2, lines(0.5, 1.5, 0.23), "M2.e", (1, 1)),
        (2, lines(0.35, 1.5, 0.22), "M2.e", (0, 0)),
        (3, lines(0.5, 1.5, 0.25), "M3.e", (1, 0)),
        (4, lines(12, 15, 0.59), "M4.f", (1, 1)),
        ("TM2", lines(6, 60, 4.9), "TM2.bR", (1, 1)),
        ("TM2", lines(6, 60, 5.1), "TM2.bR", (1, 0)),
        ("TM2", lines(6, 40, 4.9), "TM2.bR", (0, 0)),
        ("TM2", lines(4, 60, 4.9), "TM2.bR", (0, 0)),
    ],
    ids=[
        "M5-wide-0.59", "M5-wide-0.61", "M5-notch-0.59", "M5-8um-wide", "M5-8um-run",
        "M5-0.23", "M5-0.25", "M5-run-0.9", "M1-0.21", "M1-0.23", "M1-narrow-neighbour", "M1-0.28-wide",
        "M2-0.23", "M2-0.35-wide", "M3-0.25", "M4-wide-0.59",
        "TM2-4.9", "TM2-5.1", "TM2-run-40", "TM2-4um-wide",
    ],
)
def test_wide_spacing(tmp_path, metal, boxes, rule, expected):
    report = rule_check.check(write_gds(tmp_path / "metal.gds", {METAL[metal]: boxes}))
    found = {result.rule.name: (result.pairs, len(result.violations)) for result in report.spacing}
    assert found[rule] == expected


def test_inductor_is_not_wide(tmp_path):
    path = write_gds(tmp_path / "ind.gds", {METAL["TM2"]: lines(6, 60, 4.9), IND: [(-1, -1, 20, 70)]})
    assert sum(result.pairs for result in rule_check.check(path).spacing) == 0


def test_printed_counts(tmp_path):
    shapes = tie_and((3, 0, 20, 1), (3, 5, 22, 6))
    shapes[METAL[1]] = lines(0.35, 1.5, 0.3, y=20)
    shapes[METAL[2]] = lines(0.5, 1.5, 0.2, y=30)
    shapes[METAL["TM2"]] = lines(6, 60, 5.1, y=40)
    done = run_script(write_gds(tmp_path / "known.gds", shapes))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"lub_areas": 2, "lub_violations": 1, "spacing_pairs": 3, "spacing_violations": 1}
    assert len(re.findall(r"=", done.stdout)) == 4
    assert re.search(r"^violation M2\.e: space 0\.200 um", done.stdout, re.M)


def test_no_area_is_said_plainly(tmp_path):
    done = run_script(write_gds(tmp_path / "wells.gds", {ACTIV: [(3, 0, 5, 1)], NWELL: [(2, -1, 6, 2)]}))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["lub_areas"] == 0
    assert "no N+ active outside an n-well" in done.stdout


def make_input(tmp_path, kind):
    path = tmp_path / "input.gds"
    if kind == "garbled":
        path.write_bytes(bytes(random.Random(1).randrange(256) for _ in range(4096)))
    elif kind != "missing":
        layout = db.Layout()
        layout.create_cell("A")
        layout.create_cell("B")
        layout.write(str(path))
    return path


@pytest.mark.parametrize(
    "kind, options, message",
    [
        ("missing", [], "no such file"),
        ("garbled", [], "cannot read"),
        ("two-tops", [], "more than one top cell"),
        ("two-tops", ["--cell", "C"], "no cell C"),
        ("two-tops", ["--cell", "A", "--kit", "nokit"], "unknown kit nokit"),
    ],
)
def test_bad_input_fails(tmp_path, kind, options, message):
    done = run_script(make_input(tmp_path, kind), *options)
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("netlist, good", [
    (".subckt TOP A B\n.ends TOP\n", True),
    (".subckt other A B\n.ends other\n", False),
    (None, False),
])
def test_netlist_must_define_the_top_cell(tmp_path, netlist, good):
    gds = write_gds(tmp_path / "top.gds", {ACTIV: [(3, 0, 5, 1)], NWELL: [(2, -1, 6, 2)]})
    path = tmp_path / "cells.spice"
    if netlist is not None:
        path.write_text(netlist)
    done = run_script(gds, "--netlist", path)
    assert (done.returncode == 0) == good, done.stderr
    if not good:
        assert "netlist" in done.stderr
        assert not figures(done.stdout)
