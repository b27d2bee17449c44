"""The mismatch contribution table: the 30-sample spread with mismatch on one group of cells alone.

copies: writes copies of the netlists in which every kit device outside the kept cells carries mm_ok=0, which
holds it at its nominal values under every seed (the product netlists keep no such switch).
spread: reads zac's sample runs and prints the spread of its figures.
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

from .measure import MeasureError, run_command

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "rsil", "cap_cmim")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s+at=.*)?\s*$")


def nominal_copy(text, keep):
    """The netlist text with mm_ok=0 on every kit device of every subcircuit not named in keep."""
    out = []
    cell = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell is not None and cell not in keep and words and words[0][0] in "xX":
            devices = [w for w in words if w in KIT_DEVICES]
            if devices:
                if "mm_ok" in line:
                    raise MeasureError(f"{cell}: {words[0]} already sets mm_ok")
                code, _, comment = line.partition(";")
                line = code.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")
        out.append(line)
    return "\n".join(out) + "\n"


def copies(args):
    keep = set(args.keep)
    found = set()
    args.out.mkdir(parents=True, exist_ok=True)
    for path in args.netlists:
        text = path.read_text()
        found |= set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I))
        (args.out / path.name).write_text(nominal_copy(text, keep))
    missing = keep - found
    if missing:
        raise MeasureError(f"no such cell in the netlists: {', '.join(sorted(missing))}")
    print(f"wrote {len(args.netlists)} netlists to {args.out}, mismatch kept on {', '.join(sorted(keep))}")


def figures_of(log):
    """Every 'name = value' line of an ngspice log, as floats."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def summary(samples):
    """The spread of zac's figures over samples, each a dict of figures; None marks a run with no figures."""
    good = [s for s in samples if s is not None]
    if len(good) < 2:
        raise MeasureError(f"{len(good)} of {len(samples)} samples gave figures: no spread to read")
    needed = ("phase_err_deg", "phase_10k_deg", "phase_100k_deg", "zmag_kohm", "vbp_mv", "vlp_mv", "vp_mv")
    for s in good:
        absent = [n for n in needed if n not in s]
        if absent:
            raise MeasureError(f"a sample lacks {', '.join(absent)}")

    def sd(name):
        return statistics.stdev(s[name] for s in good)

    errors = [s["phase_err_deg"] for s in good]
    zmag = [s["zmag_kohm"] for s in good]
    return {
        "samples": len(samples),
        "failed": len(samples) - len(good),
        "sigma_phase_10k_deg": sd("phase_10k_deg"),
        "sigma_phase_100k_deg": sd("phase_100k_deg"),
        "sigma_vbp_mv": sd("vbp_mv"),
        "sigma_vlp_mv": sd("vlp_mv"),
        "sigma_vp_mv": sd("vp_mv"),
        "sigma_zmag_pct": 100 * statistics.stdev(zmag) / statistics.mean(zmag),
        "worst_deg": max(errors),
        "median_deg": statistics.median(errors),
        "over_6_deg": sum(e > 6 for e in errors),
    }


def spread(args):
    runs = sorted(p for p in args.folder.glob("*sample_*") if p.is_dir())
    if not runs:
        raise MeasureError(f"{args.folder}: no sample runs")
    samples = []
    fallback = 0
    for run in runs:
        log = run / "run.log"
        if not log.exists():
            raise MeasureError(f"{log}: missing")
        text = log.read_text(errors="replace")
        fallback += "Transient op started" in text
        found = figures_of(text)
        samples.append(found if "phase_err_deg" in found else None)
    figures = summary(samples)
    figures["transient_fallback"] = fallback
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yucca.contribution")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("copies")
    one.add_argument("--keep", nargs="+", required=True, help="cells whose devices keep their mismatch")
    one.add_argument("--out", type=Path, required=True)
    one.add_argument("netlists", nargs="+", type=Path)
    one = commands.add_parser("spread")
    one.add_argument("folder", type=Path, help="the bench's folder of runs, e.g. OUT/spec/zac")
    args = parser.parse_args(argv)
    return run_command({"copies": copies, "spread": spread}[args.command], args, label=f"{args.command}: ")


if __name__ == "__main__":
    sys.exit(main())
