"""The servo's in-band comparison: the copies with its Cs made 1 F and the table of phases."""

import pytest

from yucca import inband
from yucca.measure import MeasureError

SERVO = """* header
.subckt yucca_servo P PS N VR ACQ IBS IBO PD PDB VDD VSS
xs1 da N st VSS sg13_lv_nmos w=8u l=4u
xcs sc VSS cap_cmim w=141u l=141u
.ends yucca_servo
"""


def test_copy_makes_cs_ideal_and_keeps_the_rest():
    text = inband.without_servo(SERVO)
    assert "ccs sc VSS 1 ;" in text
    assert "cap_cmim" not in text
    assert "xs1 da N st VSS sg13_lv_nmos w=8u l=4u" in text


def test_copy_refuses_a_netlist_without_the_servo():
    with pytest.raises(MeasureError):
        inband.without_servo(".subckt yucca_core P N\n.ends\n")


def write_run(folder, name, phase):
    (folder / name).mkdir(parents=True)
    (folder / name / "run.log").write_text(f"phase_10k_deg       =  {phase:e}\nzmag_kohm = 49\n")


def test_table_prints_the_largest_difference(tmp_path, capsys):
    for name, a, b in (("tt", -48.28, -48.45), ("slow", -48.25, -48.40), ("tt_alpha_0.7", -65.0, -65.3)):
        write_run(tmp_path / "with", name, a)
        write_run(tmp_path / "without", name, b)
    write_run(tmp_path / "with", "slow_sample_1", -40.0)
    assert inband.main(["table", str(tmp_path / "with"), str(tmp_path / "without")]) == 0
    out = capsys.readouterr().out
    assert "inband_delta_deg = 0.3" in out


def test_table_refuses_runs_that_differ(tmp_path, capsys):
    write_run(tmp_path / "with", "tt", -48.28)
    write_run(tmp_path / "without", "slow", -48.4)
    assert inband.main(["table", str(tmp_path / "with"), str(tmp_path / "without")]) == 1
    assert "differ" in capsys.readouterr().err
