"""The settled state's deck: the run's header, the deck's body with absolute includes, the run's closing params."""

from pathlib import Path

import pytest

from yucca import settled
from yucca.measure import MeasureError

RUN = """* run at ff, 1.32 V, 85 C
.lib /kit/cornerMOSlv.lib mos_ff
.option seed=1 method=gear
.temp 85
.param vdd=1.32
.include cells.spice
.param vdd=1.2
xdut p n iref en clk rst_n alpha1 alpha0 ready vdd 0 yucca_phase
.control
tran 100n 300u 0 200n
.endc
.param vdd=1.32
.param signoff_spare0=0
.end
"""

DECK = """yucca-phase settled
.param alpha=0.5
.include $PDK_ROOT/cells.spice
.include ../spice/yucca_emu.sp
.include emu_pins.inc
xfin pf nf ireff pd pdb boost acq sel3 sel5 sel7 vdd 0 yucca_emu
.control
op
.endc
.end
"""


def test_deck_keeps_the_run_header_and_its_closing_params():
    text = settled.settled_deck(RUN, DECK, "/proj/benches")
    lines = text.splitlines()
    assert lines[:6] == RUN.splitlines()[:6]
    assert "xdut p n" not in text and "tran 100n" not in text
    assert lines[-3:] == [".param vdd=1.32", ".param signoff_spare0=0", ".end"]
    assert "xfin pf nf" in text and "yucca-phase settled" not in text


def test_deck_makes_relative_includes_absolute():
    text = settled.settled_deck(RUN, DECK, "/proj/benches")
    assert f".include {Path('/proj/spice/yucca_emu.sp')}" in text
    assert f".include {Path('/proj/benches/emu_pins.inc')}" in text
    assert ".include $PDK_ROOT/cells.spice" in text


def test_deck_refuses_a_model_library_of_its_own():
    with pytest.raises(MeasureError):
        settled.settled_deck(RUN, DECK.replace(".param alpha=0.5", ".lib cornerMOSlv.lib mos_tt"), "/proj/benches")


def test_run_without_its_cells_line_fails():
    with pytest.raises(MeasureError):
        settled.settled_deck(RUN.replace(".include cells.spice\n", ""), DECK, "/proj/benches")


def test_missing_run_folder_fails(tmp_path, capsys):
    assert settled.main(["benches/wake_settled.sp", "--dir", str(tmp_path)]) == 1
    assert "run.sp is missing" in capsys.readouterr().err
