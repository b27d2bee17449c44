"""The main job's report: the emulator's impedance at typical, from the zac deck's own run.

python3 -m yucca.impedance RUN_FOLDER reads RUN_FOLDER/impedance.txt (|Z| in kOhm and its phase in degrees against
frequency, written by benches/zac.sp) and RUN_FOLDER/run.log, prints |Z| and phase at four points a decade and the
figures that the deck measured, and exits non-zero if the run did not finish: no table, a gap in the sweep, a value
that is not finite, an error in the log or a measurement that failed. Rows are judged by the test command, not here.
"""

import re
import sys
from pathlib import Path

import numpy as np

from . import measure, wrdata

SWEEP = (1e3, 10e6)  # the deck's AC sweep, Hz


def report(folder):
    folder = Path(folder)
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise measure.MeasureError(f"{log_path} is missing: ngspice did not run")
    log = log_path.read_text(errors="replace")
    bad = [line for line in log.splitlines() if re.search(r"\berror\b|failed", line, re.IGNORECASE)]
    if bad:
        raise measure.MeasureError(f"{log_path}: {bad[0].strip()}")
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE))
    data = wrdata.read(folder / "impedance.txt")
    f = wrdata.column(data, "frequency")
    zk = wrdata.column(data, "zk")
    ph = wrdata.column(data, "ph")
    if f[0] > SWEEP[0] * 1.001 or f[-1] < SWEEP[1] * 0.999:
        raise measure.MeasureError(f"the sweep runs from {f[0]:.4g} to {f[-1]:.4g} Hz, not {SWEEP[0]:g} to {SWEEP[1]:g} Hz")
    lines = ["yucca_emu at typical (tt, 1.2 V, 27 C), alpha 0.5, schematic: zac deck", "",
             f"{'frequency':>12}  {'|Z| (kOhm)':>10}  {'phase (deg)':>11}"]
    for point in np.logspace(np.log10(SWEEP[0]), np.log10(SWEEP[1]), 17):
        lines.append(f"{point:12.4g}  {np.interp(np.log(point), np.log(f), zk):10.2f}  {np.interp(np.log(point), np.log(f), ph):11.2f}")
    lines += ["", "measured by the deck:"]
    lines += [f"  {name} = {value}" for name, value in figures.items()]
    lines += ["", "the specification's rows are judged by the test command (make check), not by this run"]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m yucca.impedance RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(report(argv[0]))
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
