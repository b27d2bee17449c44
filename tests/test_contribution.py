import statistics

import pytest

from yucca import contribution
from yucca.measure import MeasureError

NETLIST = """.subckt kept A B VSS
xa A B VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ; held out of the copy
.ends kept
.subckt held A B VDD VSS
xb A B VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ; a comment
xr A B VSS rhigh w=1u l=10u
xc A VSS cap_cmim w=10u l=10u
xk A B VSS kept
.ends held
"""


def test_copy_holds_every_kit_device_outside_the_kept_cells():
    lines = contribution.nominal_copy(NETLIST, {"kept"}).splitlines()
    assert "mm_ok" not in lines[1]
    assert lines[4] == "xb A B VDD VDD sg13_lv_pmos w=1u l=1u ng=1 mm_ok=0 ; a comment"
    assert lines[5].endswith("rhigh w=1u l=10u mm_ok=0")
    assert lines[6].endswith("cap_cmim w=10u l=10u mm_ok=0")
    assert lines[7] == "xk A B VSS kept"


def test_copy_refuses_a_device_that_sets_mm_ok_already():
    with pytest.raises(MeasureError):
        contribution.nominal_copy(".subckt a X VSS\nxa X X VSS VSS sg13_lv_nmos w=1u l=1u mm_ok=1\n.ends\n", set())


def test_copies_refuses_an_unknown_cell(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(NETLIST)
    assert contribution.main(["copies", "--keep", "nokit_cell", "--out", str(tmp_path / "out"), str(netlist)]) == 1


def test_figures_of_reads_prints_and_measures():
    log = "vbp_mv = -3.620622619e-01\nphase_err_deg       =  3.990627e+00 at=  9.440609e+04\nNote: done\nbad = x\n"
    assert contribution.figures_of(log) == {"vbp_mv": -0.3620622619, "phase_err_deg": 3.990627}


def _sample(error, p10, p100, z, vbp, vlp, vp):
    return {"phase_err_deg": error, "phase_10k_deg": p10, "phase_100k_deg": p100, "zmag_kohm": z,
            "vbp_mv": vbp, "vlp_mv": vlp, "vp_mv": vp}


def test_summary_gives_known_spreads_in_either_order():
    a = _sample(3.0, -48.0, -49.0, 40.0, 1.0, -2.0, 0.5)
    b = _sample(9.0, -44.0, -47.0, 60.0, 3.0, 2.0, -0.5)
    for samples in ([a, b, None], [None, b, a]):
        figures = contribution.summary(samples)
        assert figures["samples"] == 3 and figures["failed"] == 1
        assert figures["sigma_phase_10k_deg"] == pytest.approx(statistics.stdev([-48.0, -44.0]))
        assert figures["sigma_phase_100k_deg"] == pytest.approx(2 ** 0.5)
        assert figures["sigma_vlp_mv"] == pytest.approx(8 ** 0.5)
        assert figures["sigma_zmag_pct"] == pytest.approx(100 * statistics.stdev([40, 60]) / 50)
        assert figures["worst_deg"] == 9.0 and figures["median_deg"] == 6.0 and figures["over_6_deg"] == 1


def test_summary_refuses_too_few_or_incomplete_samples():
    a = _sample(3.0, -48.0, -49.0, 40.0, 1.0, -2.0, 0.5)
    with pytest.raises(MeasureError):
        contribution.summary([a, None])
    broken = dict(a)
    del broken["vlp_mv"]
    with pytest.raises(MeasureError):
        contribution.summary([a, broken])


def test_spread_fails_on_a_missing_log_or_an_empty_folder(tmp_path):
    assert contribution.main(["spread", str(tmp_path)]) == 1
    (tmp_path / "slow_sample_1").mkdir()
    assert contribution.main(["spread", str(tmp_path)]) == 1
