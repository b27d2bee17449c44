"""Figures of the transient and loop benches, from the tables that their decks write into the run folder.

Run after a deck (signoff's post), in the project's root: python3 -m yucca.post BENCH [options]; the run folder is
$SIGNOFF_DIR, or --dir. Each figure is printed as 'name = value'; any fault exits non-zero with its reason, except a
loop of stab whose margin can't be read: that loop and its group print no margin (their rows then have no figure and
fail), a note on standard error gives the reason, and the run's other figures stand.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, wrdata


def _folder(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
    return Path(folder)


def _table(args, name):
    path = _folder(args) / name
    return wrdata.read(path), path


def thd(args):
    data, path = _table(args, "thd.txt")
    t = wrdata.column(data, "time", path)
    port = wrdata.column(data, "v(p)", path) - wrdata.column(data, "v(n)", path)
    return {"thd_dbc": measure.thd_dbc(t, port, args.frequency, args.start, args.cycles)}


def _edges(t, x, threshold):
    """Times at which x rises through threshold."""
    above = x > threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    return [t[k] + (t[k + 1] - t[k]) * (threshold - x[k]) / (x[k + 1] - x[k]) for k in rising]


def func(args):
    data, path = _table(args, "func.txt")
    t = wrdata.column(data, "time", path)
    port = wrdata.column(data, "v(p)", path) - wrdata.column(data, "v(n)", path)
    alpha = wrdata.column(data, "alpha", path)
    if np.ptp(alpha) != 0 or not 0 < alpha[0] < 1:
        raise measure.MeasureError(f"{path}: the order alpha must be one value between 0 and 1")
    ready = wrdata.column(data, "v(ready)", path)
    end = args.start + args.cycles / args.frequency
    window = (t >= args.start) & (t <= end)
    if not window.any() or t[-1] < end:
        raise measure.MeasureError(f"{path}: the run ends before the lock-in window does")
    if ready[window].min() < ready.max() / 2:
        raise measure.MeasureError(f"{path}: READY is low inside the lock-in window, so it starts before the wake-up ends")
    z = measure.impedance(t, port, wrdata.column(data, "i(vport)", path), args.frequency, args.start, args.cycles)
    phase = np.degrees(np.angle(z))
    return {"phase_deg": phase, "phase_err_deg": abs(phase + 90 * alpha[0]), "zmag_kohm": abs(z) / 1e3}


def wake(args):
    data, path = _table(args, "wake.txt")
    t = wrdata.column(data, "time", path)
    enable = wrdata.column(data, "v(en)", path)
    edges = _edges(t, enable, (enable.max() + enable.min()) / 2)
    if len(edges) < args.edge:
        raise measure.MeasureError(f"{path}: EN rises {len(edges)} times, and the figures are those of rising edge {args.edge}")
    start = edges[args.edge - 1]
    lines = [name for name in data if re.fullmatch(r"ib_\w+", name)]
    if not lines:
        raise measure.MeasureError(f"{path} has no bias current column (ib_...)")
    bias = {}
    for name in lines:
        current = data[name]
        if abs(current[-1]) == 0:
            raise measure.MeasureError(f"{path}: the bias current {name} ends at zero")
        bias[name] = measure.settle_time(t, current, start, args.bias_tolerance * abs(current[-1]))
    port = wrdata.column(data, "v(p)", path) - wrdata.column(data, "v(n)", path)
    reference = wrdata.column(data, "vr", path)
    # "final" is the settled on-state, an operating point of its own that python/yucca/settled.py solves after the
    # run (settled/settled.txt), never the run's last sample: the settled servo moves P for milliseconds after the
    # run ends
    settled = _folder(args) / "settled" / "settled.txt"
    final = wrdata.column(wrdata.read(settled), "final", settled)
    if len(final) != 1:
        raise measure.MeasureError(f"{settled}: expected one operating point, found {len(final)} rows")
    final = float(final[0])
    figures = {f"settle_{name}_us": value * 1e6 for name, value in bias.items()}
    figures["bias_settle_us"] = max(bias.values()) * 1e6
    figures["port_settle_us"] = measure.settle_time(t, port, start, args.port_tolerance, final=final) * 1e6
    figures["port_final_mv"] = final * 1e3
    figures["vr_settle_us"] = measure.settle_time(t, reference, start, args.vr_tolerance) * 1e6
    figures.update(_acquisition(t, port, wrdata.column(data, "v(xdut.acq)", path), start, final, args, path))
    return figures


def _acquisition(t, port, acq, start, final, args, path):
    """The servo's acquisition in the measured wake: v(P) - v(N) where ACQ falls, its step over the fall, at a
    fixed time after the enable, against the settled on-state."""
    falls = [edge for edge in _edges(t, -acq, -(acq.max() + acq.min()) / 2) if edge > start]
    if not falls or acq.max() - acq.min() < args.logic_swing:
        raise measure.MeasureError(f"{path}: ACQ does not fall after the measured enable")
    fall = falls[0]
    if fall + args.step_window > t[-1] or start + args.at > t[-1]:
        raise measure.MeasureError(f"{path}: the run ends before the readings after ACQ's fall")
    at_fall = float(np.interp(fall, t, port))
    after = float(np.interp(fall + args.step_window, t, port))
    at_time = float(np.interp(start + args.at, t, port))
    return {"acq_fall_us": (fall - start) * 1e6,
            "port_at_acq_fall_mv": at_fall * 1e3,
            "port_at_250us_mv": at_time * 1e3,
            "acq_settle_err_mv": abs(at_fall - final) * 1e3,
            "acq_step_mv": abs(after - at_fall) * 1e3,
            "port_250us_err_mv": abs(at_time - final) * 1e3}


def stab(args):
    folder = _folder(args)
    files = sorted(folder.glob("loop_*.txt"))
    if not files:
        raise measure.MeasureError(f"{folder} holds no loop gain table (loop_GROUP_CODE.txt)")
    margins, refused = {}, []
    for path in files:
        match = re.fullmatch(r"loop_([a-z0-9]+)_(\w+)\.txt", path.name)
        if not match:
            raise measure.MeasureError(f"{path.name} is not named loop_GROUP_CODE.txt")
        data = wrdata.read(path)
        try:
            margins[(match[1], match[2])], crossing = measure.phase_margin(wrdata.column(data, "frequency", path),
                                                                         wrdata.column(data, "t", path))
        except measure.MeasureError as error:
            # no margin is read for this loop, and none for its group: the group's row then has no figure and
            # fails. The other figures of the run still print, the deck's own among them (sstab's servo_dc_gain,
            # which reads a loop turned positive)
            refused.append(match[1])
            print(f"note: no margin read for {path.name}: {error}", file=sys.stderr)
    figures = {f"pm_{group}_{code}": value for (group, code), value in margins.items()}
    for group in args.groups:
        if any(name.startswith(group) for name in refused):
            continue
        chosen = [value for (name, _), value in margins.items() if name.startswith(group)]
        if not chosen:
            raise measure.MeasureError(f"no loop of the group {group} was measured")
        figures[f"pm_{group}_deg"] = min(chosen)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yucca.post")
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    benches = parser.add_subparsers(dest="bench", required=True)
    for name in ("thd", "func"):
        one = benches.add_parser(name)
        one.add_argument("--frequency", type=float, required=True)
        one.add_argument("--start", type=float, required=True, help="start of the window, s")
        one.add_argument("--cycles", type=int, required=True)
    one = benches.add_parser("wake")
    one.add_argument("--edge", type=int, default=2, help="which rising edge of EN the figures follow")
    one.add_argument("--bias-tolerance", type=float, default=0.01, help="relative band of a bias current")
    one.add_argument("--port-tolerance", type=float, default=2e-3, help="band of the port voltage, V")
    one.add_argument("--vr-tolerance", type=float, default=1e-3, help="band of the internal reference VR, V")
    one.add_argument("--at", type=float, default=250e-6, help="time after the enable of the fixed reading of the port, s")
    one.add_argument("--step-window", type=float, default=10e-6, help="time after ACQ's fall of the reading of its step, s")
    one.add_argument("--logic-swing", type=float, default=0.5, help="least swing of ACQ that counts as a fall, V")
    one = benches.add_parser("stab")
    one.add_argument("--groups", nargs="+", default=["port", "diff"], help="loop groups whose least margin is printed")
    args = parser.parse_args(argv)
    try:
        figures = {"thd": thd, "func": func, "wake": wake, "stab": stab}[args.bench](args)
    except measure.MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
