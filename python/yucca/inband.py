"""The DC servo's in-band cost: zac's phase at 10 kHz with the servo and with its Cs made 1 F.

copies: writes copies of the leaf netlists in which the servo's Cs is an ideal 1 F: the operating point is the same
(a capacitor is open at DC, so the servo holds P as before), and the servo has no gain in band. The difference
of the phases is then the servo's in-band admittance alone; with the servo taken out, the states' DC point moved
too (P by 11.8 mV at fast), which moved the phase at 10 kHz by 0.30 deg on its own.
table: reads the two zac runs (each corner and ALPHA code, nominal devices) and prints the phase at 10 kHz of
each, their difference and its largest magnitude.
"""

import argparse
import re
import sys
from pathlib import Path

from .contribution import figures_of
from .measure import MeasureError, run_command

SERVO = re.compile(r"^\.subckt\s+yucca_servo\b.*?^\.ends\b", flags=re.M | re.I | re.S)
CS = re.compile(r"^xcs\s+(\S+)\s+(\S+)\s+cap_cmim\b.*$", flags=re.M | re.I)


def without_servo(text):
    """The netlist text with the servo's Cs (xcs, a cap_cmim) made an ideal 1 F; an error unless the servo is
    defined once with one such capacitor."""
    found = SERVO.findall(text)
    if len(found) != 1:
        raise MeasureError(f"expected one definition of yucca_servo, found {len(found)}")
    body = found[0]
    if len(CS.findall(body)) != 1:
        raise MeasureError("expected one cap_cmim named xcs in yucca_servo")
    frozen = CS.sub(lambda m: f"ccs {m[1]} {m[2]} 1 ; Cs made 1 F for the in-band comparison", body)
    return text.replace(body, frozen)


def copies(args):
    args.out.mkdir(parents=True, exist_ok=True)
    hits = 0
    for path in args.netlists:
        text = path.read_text()
        if SERVO.search(text):
            text = without_servo(text)
            hits += 1
        (args.out / path.name).write_text(text)
    if hits != 1:
        raise MeasureError(f"the servo is defined in {hits} of the netlists, not one")
    print(f"wrote {len(args.netlists)} netlists to {args.out}, the servo's Cs made 1 F")


def phases(folder):
    """Phase at 10 kHz of each nominal run below folder (run folders without 'sample' in their name)."""
    found = {}
    for log in sorted(Path(folder).glob("*/run.log")):
        name = log.parent.name
        if "sample" in name:
            continue
        figures = figures_of(log.read_text())
        if "phase_10k_deg" not in figures:
            raise MeasureError(f"{log}: no phase_10k_deg")
        found[name] = figures["phase_10k_deg"]
    if not found:
        raise MeasureError(f"{folder} holds no zac run")
    return found


def table(args):
    with_servo, without = phases(args.with_servo), phases(args.without)
    if set(with_servo) != set(without):
        raise MeasureError("the two runs differ in their corners or codes: "
                           f"{sorted(set(with_servo) ^ set(without))}")
    print("run                  with servo   Cs 1 F      difference (deg, phase at 10 kHz)")
    worst = 0.0
    for name in sorted(with_servo):
        delta = with_servo[name] - without[name]
        worst = max(worst, abs(delta))
        print(f"{name:20s} {with_servo[name]:10.3f} {without[name]:10.3f} {delta:+10.3f}")
    print(f"inband_delta_deg = {worst:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yucca.inband")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("copies")
    one.add_argument("--out", type=Path, required=True)
    one.add_argument("netlists", nargs="+", type=Path)
    one = commands.add_parser("table")
    one.add_argument("with_servo", type=Path)
    one.add_argument("without", type=Path)
    args = parser.parse_args(argv)
    return run_command({"copies": copies, "table": table}[args.command], args)


if __name__ == "__main__":
    sys.exit(main())
