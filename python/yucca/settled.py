"""The settled on-state that wake's port settles towards, solved as an operating point after the wake's run.

Run in the project's root after the wake deck (signoff's post): python3 -m yucca.settled DECK. It writes
$SIGNOFF_DIR/settled/run.sp: the run's own header (the lines of its run.sp through '.include cells.spice': the
corner's models, options, temperature, supply and the cells that the run simulated, the extracted core among them)
followed by DECK without its title line, each relative .include made absolute from DECK's folder, and then the run's
closing .param lines, so that the corner's supply holds as in the run. It runs ngspice there and fails unless
DECK's table, settled.txt, is written. Before, the wake deck carried a second emulator held at the on-state for
this operating point alone, which cost about 6 of a corner's 14 minutes (CI run of commit 17d1446).
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError, run_command

CELLS = re.compile(r"^\.include\s+cells\.spice\s*$", flags=re.I)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", flags=re.I)
PARAM = re.compile(r"^\.param\s", flags=re.I)


def header(run_text):
    """The run deck's lines through its '.include cells.spice', and its .param lines after its .endc."""
    lines = run_text.splitlines()
    ends = [k for k, line in enumerate(lines) if CELLS.match(line)]
    if len(ends) != 1:
        raise MeasureError(f"the run's deck has {len(ends)} lines '.include cells.spice', not one")
    endc = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not endc:
        raise MeasureError("the run's deck has no .endc")
    closing = [line for line in lines[endc[-1] + 1:] if PARAM.match(line)]
    return lines[:ends[0] + 1], closing


def settled_deck(run_text, deck_text, deck_folder):
    """The settled state's deck: the run's header, DECK's body with its includes made absolute, the run's .param
    lines last. DECK may hold no model library or supply of its own."""
    head, closing = header(run_text)
    body = deck_text.splitlines()[1:]
    out = []
    for line in body:
        if re.match(r"^\.lib\s", line, flags=re.I):
            raise MeasureError("the settled deck names a model library: the run's header gives the corner's")
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match[2]) and not match[2].startswith("$"):
            line = f"{match[1]}{(Path(deck_folder) / match[2]).resolve()}"
        out.append(line)
    if not any(line.strip().lower() == ".end" for line in out):
        raise MeasureError("the settled deck has no .end")
    end = max(k for k, line in enumerate(out) if line.strip().lower() == ".end")
    return "\n".join(head + out[:end] + closing + out[end:]) + "\n"


def run(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
    folder = Path(folder)
    deck = Path(args.deck)
    if not (folder / "run.sp").is_file():
        raise MeasureError(f"{folder / 'run.sp'} is missing")
    work = folder / "settled"
    work.mkdir(exist_ok=True)
    (work / "cells.spice").unlink(missing_ok=True)
    (work / "cells.spice").symlink_to((folder / "cells.spice").resolve())
    (work / "settled.txt").unlink(missing_ok=True)
    (work / "run.sp").write_text(settled_deck((folder / "run.sp").read_text(), deck.read_text(), deck.parent))
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (work / "settled.txt").is_file():
        raise MeasureError(f"the settled state's run failed (ngspice ended with {done.returncode}); "
                           f"see {work / 'run.log'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yucca.settled")
    parser.add_argument("deck", help="the settled state's deck, without models or supply")
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    return run_command(run, args)


if __name__ == "__main__":
    sys.exit(main())
