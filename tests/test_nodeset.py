"""Nodesets from the design's own state: the operating-point deck, the state's nodes, the table and its expansion."""

import pytest

from yucca import nodeset
from yucca.measure import MeasureError

DECK = """* run at tt
.include cells.spice
xdut p n iref pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_emu
.control
ac dec 40 1k 10meg
print vh_mv
.endc
.param vdd=1.2
.end
"""


def test_op_deck_keeps_the_netlist_and_solves_the_operating_point_alone():
    text = nodeset.op_deck(DECK)
    assert "xdut p n iref" in text
    assert "ac dec" not in text
    assert "\nop\n" in text and "wrdata state.txt all" in text
    assert text.endswith(".param vdd=1.2\n.end\n")


def test_op_deck_refuses_a_deck_without_a_control_block():
    with pytest.raises(MeasureError):
        nodeset.op_deck("* title\nr1 a 0 1k\n.end\n")


def test_state_keeps_the_emulator_nodes_only():
    names = ["vdd", "xdut.vr", "xdut.xcore.xdiff.net_3_25", "n.xdut.xcore.x1.nsg13_lv_nmos#GP", "vdd#branch",
             "xdut.xcore.vsrv#branch"]
    found = nodeset.emulator_nodes(names, ["1.2", "0.6", "0.31", "0.1", "1e-6", "1e-9"])
    assert found == {"vr": 0.6, "xcore.xdiff.net_3_25": 0.31}


def test_state_without_the_emulator_fails():
    with pytest.raises(MeasureError):
        nodeset.emulator_nodes(["vdd", "p"], ["1.2", "0.6"])


def table_text(rows):
    head = "# generated\nnode " + " ".join(nodeset.COLUMNS) + "\n"
    return head + "".join(name + " " + " ".join(str(v) for v in values) + "\n" for name, values in rows.items())


def test_expand_chooses_a_block_by_alpha_and_supply():
    # columns: tt 0.3 0.5 0.7, slow 0.3 0.5 0.7, fast 0.3 0.5 0.7
    lines = nodeset.expand_lines({"vr": [1, 2, 3, 4, 5, 6, 7, 8, 9]}, "xdut", core=False)
    assert lines == [
        ".if (alpha < 0.4)", ".if (vdd < 1.17)", ".nodeset v(xdut.vr)=4", ".elseif (vdd < 1.26)",
        ".nodeset v(xdut.vr)=1", ".else", ".nodeset v(xdut.vr)=7", ".endif",
        ".elseif (alpha < 0.6)", ".if (vdd < 1.17)", ".nodeset v(xdut.vr)=5", ".elseif (vdd < 1.26)",
        ".nodeset v(xdut.vr)=2", ".else", ".nodeset v(xdut.vr)=8", ".endif",
        ".else", ".if (vdd < 1.17)", ".nodeset v(xdut.vr)=6", ".elseif (vdd < 1.26)",
        ".nodeset v(xdut.vr)=3", ".else", ".nodeset v(xdut.vr)=9", ".endif",
        ".endif"]


def test_expand_writes_each_instance_with_its_names(tmp_path):
    table = tmp_path / "state.txt"
    table.write_text(table_text({"vr": [0.6] * 9, "xcore.xservo.sa": [0.59] * 9}))
    assert nodeset.main(["expand", "--out", str(tmp_path / "out"), "--emulator", "xdut", "--core", "xport",
                         str(table)]) == 0
    emulator = (tmp_path / "out" / "xdut.inc").read_text().splitlines()
    core = (tmp_path / "out" / "xport.inc").read_text().splitlines()
    assert ".nodeset v(xdut.vr)=0.6" in emulator
    assert ".nodeset v(xdut.xcore.xservo.sa)=0.59" in emulator
    assert [line for line in core if line.startswith(".nodeset")] == [".nodeset v(xport.xservo.sa)=0.59"] * 9


def test_expand_wraps_the_acquired_instance_by_acq(tmp_path):
    settled, acquisition = tmp_path / "state.txt", tmp_path / "acq.txt"
    settled.write_text(table_text({"xcore.xservo.sa": [0.59] * 9}))
    acquisition.write_text(table_text({"xcore.xservo.sa": [0.61] * 9}))
    assert nodeset.main(["expand", "--out", str(tmp_path / "out"), "--core", "xsrv", "--core", "xport",
                         "--acquired", "xsrv", "--acquisition", str(acquisition), str(settled)]) == 0
    lines = (tmp_path / "out" / "xsrv.inc").read_text().splitlines()[1:]
    depth, half = 0, None
    for k, line in enumerate(lines):
        depth += line.startswith(".if") - (line == ".endif")
        if line == ".else" and depth == 1:
            half = half or k
    assert lines[0] == ".if (acq < 0.5)" and lines[-1] == ".endif"
    assert set(line for line in lines[:half] if line.startswith(".nodeset")) == {".nodeset v(xsrv.xservo.sa)=0.59"}
    assert set(line for line in lines[half:] if line.startswith(".nodeset")) == {".nodeset v(xsrv.xservo.sa)=0.61"}
    assert ".if (acq" not in (tmp_path / "out" / "xport.inc").read_text()


def test_expand_without_the_acquisition_table_fails(tmp_path, capsys):
    settled = tmp_path / "state.txt"
    settled.write_text(table_text({"xcore.xservo.sa": [0.59] * 9}))
    assert nodeset.main(["expand", "--out", str(tmp_path / "out"), "--core", "xsrv", "--acquired", "xsrv",
                         str(settled)]) == 1
    assert "acquisition" in capsys.readouterr().err


def test_table_with_a_short_row_fails(tmp_path):
    table = tmp_path / "state.txt"
    table.write_text(table_text({"vr": [0.6] * 9}) + "xcore.sa 0.5 0.5\n")
    with pytest.raises(MeasureError):
        nodeset.read_table(table)


def test_table_with_another_header_fails(tmp_path):
    table = tmp_path / "state.txt"
    table.write_text("node tt slow fast\nvr 0.6 0.57 0.66\n")
    with pytest.raises(MeasureError):
        nodeset.read_table(table)
