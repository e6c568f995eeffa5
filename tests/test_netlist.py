import pytest

from netlist import Mos, NetlistError, device_nodes, flatten, parse_number, read_lines


@pytest.fixture
def cases(root):
    return root / "tests" / "cases" / "flatten"


def test_flattened_devices_carry_ngspice_names(cases):
    devices = flatten(cases / "bench" / "deck.sp", cells=cases / "cells.spice", root=cases)
    assert devices == [
        Mos("xdut.xpump.xm1", "sg13_hv_pmos", "out", "xdut.xpump.gate", "in", "vdd"),
        Mos("xdut.xpump.xl.xmp", "sg13_lv_pmos", "vdd", "0", "xdut.xpump.xl.inner", "xdut.xpump.gate"),
        Mos("xdut.xpump.xl.xmn", "sg13_lv_nmos", "xdut.xpump.xl.inner", "0", "in", "0"),
        Mos("xdut.xs1.xmp", "sg13_lv_pmos", "in", "out", "xdut.xs1.inner", "0"),
        Mos("xdut.xs1.xmn", "sg13_lv_nmos", "xdut.xs1.inner", "out", "xdut.gate", "0"),
        Mos("xe.xmx", "sg13_hv_nmos", "out", "out", "gnd", "vglob"),
        Mos("mn1", "nmos_ideal", "out", "in", "0", "0"),
    ]
    assert device_nodes(devices) == sorted({"out", "xdut.xpump.gate", "in", "vdd", "xdut.xpump.xl.inner",
                                            "xdut.xs1.inner", "xdut.gate", "vglob"})


def test_without_cells_file_the_included_definition_is_used(cases):
    devices = flatten(cases / "bench" / "deck.sp", root=cases)
    assert Mos("xdut.xs1.xm1", "sg13_lv_nmos", "in", "out", "xdut.gate", "0") in devices


def test_logical_lines(cases):
    lines = read_lines(cases / "bench" / "deck.sp", title=True)
    assert lines[0].text == ".include ../netlist/top.spice"
    assert [line.text for line in lines if line.text.startswith("XDUT")] == ["XDUT vdd 0 in out top gain=2"]
    assert [line.text for line in lines if line.text.startswith("XE")] == ["XE out extra_cell"]


@pytest.mark.parametrize("text, value", [("20p", 20e-12), ("2.4u", 2.4e-6), ("400n", 400e-9), ("1meg", 1e6),
                                         ("1.5E-15", 1.5e-15), ("3m", 3e-3), ("20ps", 20e-12), ("7", 7.0)])
def test_numbers(text, value):
    assert parse_number(text) == pytest.approx(value)


def test_bad_number_fails():
    with pytest.raises(NetlistError):
        parse_number("fast")


def write(folder, deck, cells=None):
    (folder / "deck.sp").write_text(deck)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    return folder / "deck.sp"


GOOD_CELL = ".subckt inv A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"


@pytest.mark.parametrize("deck, message", [
    ("title\nX1 a y vdd 0 nosuch\n", "unknown subcircuit nosuch"),
    ("title\nX1 a y vdd inv\n", "inv has 4 ports, the instance gives 3"),
    ("title\n.include missing.spice\nX1 a y vdd 0 inv\n", "the included file is missing"),
    ("title\n.subckt open A\nXM1 A A 0 0 sg13_lv_nmos\n", "has no .ends"),
    ("title\n.ends\n", ".ends without .subckt"),
    ("title\n.if (1)\n.endif\n", "not understood"),
    ("title\n1abc a b\n", "not a SPICE card"),
    ("title\nX1 inv\n", "an instance needs nodes and a subcircuit"),
    ("title\nXM1 a b c sg13_lv_nmos w=1u\n", "needs four nodes"),
    ("title\n.subckt loop A\nX1 A loop\n.ends\nX1 a loop\n", "instantiates itself"),
    ("title\nR1 a 0 1k\n", "holds no MOS"),
    ("title\n", "holds no MOS"),
])
def test_broken_netlists_fail(tmp_path, deck, message):
    path = write(tmp_path, deck, GOOD_CELL)
    with pytest.raises(NetlistError, match=message):
        flatten(path, cells=tmp_path / "cells.spice", root=tmp_path)


def test_continuation_at_the_start_fails(tmp_path):
    path = write(tmp_path, "title\nX1 a y vdd 0 inv\n", "+ w=1u\n" + GOOD_CELL)
    with pytest.raises(NetlistError, match="continuation"):
        flatten(path, cells=tmp_path / "cells.spice", root=tmp_path)


def test_missing_files_fail(tmp_path):
    path = write(tmp_path, "title\nX1 a y vdd 0 inv\n")
    with pytest.raises(NetlistError, match="can't read the netlist"):
        flatten(path, cells=tmp_path / "cells.spice", root=tmp_path)
    with pytest.raises(NetlistError, match="can't read the netlist"):
        flatten(tmp_path / "nodeck.sp", root=tmp_path)


def test_garbled_bytes_fail(tmp_path):
    (tmp_path / "deck.sp").write_bytes(b"title\n\xff\xfe\x00\x81 garbage\n")
    with pytest.raises(NetlistError, match="deck.sp"):
        flatten(tmp_path / "deck.sp", root=tmp_path)
