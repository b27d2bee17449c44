import numpy as np
import pytest

from yucca.impedance import main, report
from yucca.measure import MeasureError

LOG = "phase_err_deg       =  3.197945e+00 at=  9.440609e+04\nzmag_kohm           =  4.886598e+01\n"


def write_run(folder, stop=10e6, log=LOG, bad=False):
    f = np.logspace(3, np.log10(stop), 161)
    zk = 50 * np.sqrt(31.6e3 / f)
    ph = np.full_like(f, -45.0)
    if bad:
        ph[40] = np.nan
    rows = [" frequency       zk              ph"] + [f" {a:.8e} {b:.8e} {c:.8e}" for a, b, c in zip(f, zk, ph)]
    (folder / "impedance.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(log)


def test_the_table_of_a_finished_run(tmp_path, capsys):
    write_run(tmp_path)
    text = report(tmp_path)
    assert "zmag_kohm = 4.886598e+01" in text
    row = next(line for line in text.splitlines() if line.split() and line.split()[0] == "3.162e+04")
    assert float(row.split()[1]) == pytest.approx(50, rel=1e-3)
    assert float(row.split()[2]) == pytest.approx(-45)
    assert main([str(tmp_path)]) == 0


def test_a_run_that_did_not_finish_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice did not run"):
        report(tmp_path)
    write_run(tmp_path, stop=1e6)
    with pytest.raises(MeasureError, match="sweep runs"):
        report(tmp_path)
    write_run(tmp_path, bad=True)
    with pytest.raises(MeasureError):
        report(tmp_path)
    write_run(tmp_path, log=LOG + "Error: measure  zmag_kohm  (FIND) : out of interval\n")
    with pytest.raises(MeasureError, match="Error"):
        report(tmp_path)
    assert main([str(tmp_path)]) == 1
