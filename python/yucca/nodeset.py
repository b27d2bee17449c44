"""Nodesets from the design's own state: the settled on-state of the emulator at each corner and ALPHA code.

The operating point of the emulator's AC benches came by dynamic gmin stepping in 2,000 to 2,500 Newton
iterations (zac, extracted core, 55 s of a 57 s run); from its own state as nodesets it takes 9 to 16. A nodeset is
the first guess only: the operating point is solved in full from it, to the same tolerances.

solve: for each zac run folder (one corner and ALPHA code, nominal devices, ACQ low or, with --acquisition, high),
runs a copy of its deck that solves the operating point alone and writes every node voltage, and writes the table of
the emulator's nodes (names below its instance, one column for each corner and code) to standard output.
expand: writes, from that table, one include file of .nodeset lines for each instance of the emulator or the core
named, a block for each corner and code, which the deck chooses by vdd (the corner's supply) and alpha; for an
instance that also runs with ACQ high (sstab's), the acquisition's blocks too, chosen by acq.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .measure import MeasureError, run_command

# the corners by their supply (signoff/yucca_phase.limits.toml) and the ALPHA codes, in the table's column order
CORNERS = (("tt", 1.2), ("slow", 1.14), ("fast", 1.32))
ALPHAS = (0.3, 0.5, 0.7)
COLUMNS = tuple(f"{corner}_alpha_{alpha}" for corner, _ in CORNERS for alpha in ALPHAS)
# the run folders of zac with ACQ high (signoff sim ... --at acq=1), the acquisition's state, in the same order
ACQUISITION = tuple(f"{corner}_acq_1.0_alpha_{alpha}" for corner, _ in CORNERS for alpha in ALPHAS)
# the emulator's instance in zac, and its core's name inside it
EMULATOR = "xdut."
CORE = "xcore."
NODE = re.compile(r"^[a-z0-9_.]+$")


def op_deck(text):
    """The deck text with its control block made: solve the operating point, write every vector to state.txt."""
    parts = re.split(r"^\.control\s*$", text, maxsplit=1, flags=re.M | re.I)
    if len(parts) != 2 or not re.search(r"^\.endc\s*$", parts[1], flags=re.M | re.I):
        raise MeasureError("the deck has no .control ... .endc block")
    rest = re.split(r"^\.endc\s*$", parts[1], maxsplit=1, flags=re.M | re.I)[1]
    control = ".control\nop\nset wr_singlescale\nset wr_vecnames\nwrdata state.txt all\n.endc"
    return parts[0] + control + rest


def emulator_nodes(names, values):
    """{name below the emulator's instance: volts} of the node voltages among ngspice's vectors: branch currents
    (#branch), the models' internal nodes (#) and everything outside the emulator left out."""
    if len(names) != len(values):
        raise MeasureError("the state holds another number of values than names")
    found = {}
    for name, value in zip(names, values):
        name = name.lower()
        if "#" in name or not name.startswith(EMULATOR) or not NODE.match(name):
            continue
        found[name[len(EMULATOR):]] = float(value)
    if not found:
        raise MeasureError(f"the state holds no node below {EMULATOR}")
    return found


def read_state(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: expected a row of names and one of values, found {len(lines)} lines")
    return emulator_nodes(lines[0], lines[1])


def solve_one(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing")
    work = folder / "state"
    work.mkdir(exist_ok=True)
    for name in os.listdir(folder):
        if name not in ("state", "run.sp") and (folder / name).is_file():
            target = work / name
            if not target.exists():
                target.symlink_to((folder / name).resolve())
    (work / "run.sp").write_text(op_deck(deck.read_text()))
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (work / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    if done.returncode != 0:
        raise MeasureError(f"{work / 'run.log'}: ngspice ended with {done.returncode}")
    return read_state(work / "state.txt")


def solve(args):
    folders = {}
    for column, name in zip(COLUMNS, ACQUISITION if args.acquisition else COLUMNS):
        folder = args.runs / name
        if not (folder / "run.sp").is_file():
            raise MeasureError(f"{folder} holds no zac run")
        folders[column] = folder
    with ThreadPoolExecutor(args.jobs) as pool:
        states = dict(zip(folders, pool.map(solve_one, folders.values())))
    state = "in acquisition (ACQ high)" if args.acquisition else "settled on-state"
    print(f"# the emulator's {state}, node voltages below its instance: one column for each corner and")
    print(f"# ALPHA code, from zac's operating point ({args.netlist} netlists); generated by python/yucca/nodeset.py")
    print("# (make nodesets): do not edit")
    print("node " + " ".join(COLUMNS))
    for name in sorted(set().union(*states.values())):
        if not all(name in state for state in states.values()):
            continue
        print(name + " " + " ".join(f"{states[column][name]:.5g}" for column in COLUMNS))


def read_table(path):
    """(columns, {node: [volts for each column]}) of a table that solve wrote; an error on any other line."""
    columns, nodes = None, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if columns is None:
            if words[0] != "node" or tuple(words[1:]) != COLUMNS:
                raise MeasureError(f"{path}:{number}: expected the header 'node {' '.join(COLUMNS)}'")
            columns = COLUMNS
            continue
        if len(words) != len(COLUMNS) + 1 or not NODE.match(words[0]):
            raise MeasureError(f"{path}:{number}: not a node and {len(COLUMNS)} values")
        try:
            nodes[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
    if columns is None or not nodes:
        raise MeasureError(f"{path} holds no table")
    return nodes


def expand_modes(settled, acquisition, instance, core):
    """The settled state's blocks, or where the instance also runs with ACQ high, both: chosen by .if on acq."""
    if acquisition is None:
        return expand_lines(settled, instance, core)
    return ([".if (acq < 0.5)"] + expand_lines(settled, instance, core) + [".else"]
            + expand_lines(acquisition, instance, core) + [".endif"])


def expand_lines(nodes, instance, core):
    """The .nodeset lines for one instance: a block for each corner and ALPHA code, chosen in the deck by .if on
    alpha and vdd (the corner's supply). The values are plain numbers: a node that the netlist lacks (a schematic
    name in a run of the extracted core, or the reverse) is then passed over, where ngspice refuses a braced
    expression on a node that it can't find."""
    def block(column):
        lines = []
        for name, values in sorted(nodes.items()):
            if core:
                if not name.startswith(CORE):
                    continue
                name = name[len(CORE):]
            lines.append(f".nodeset v({instance}.{name})={values[COLUMNS.index(column)]:.5g}")
        return lines
    # the corners by rising supply, each chosen below the midpoint to the next one's
    by_supply = sorted(CORNERS, key=lambda pair: pair[1])
    tests = [f"(vdd < {(low + high) / 2:.3g})" for (_, low), (_, high) in zip(by_supply, by_supply[1:])]
    out = []
    for a, alpha in enumerate(ALPHAS):
        out.append(f".if (alpha < {alpha + 0.1:.1f})" if a == 0 else
                   f".elseif (alpha < {alpha + 0.1:.1f})" if a < len(ALPHAS) - 1 else ".else")
        for c, (corner, _) in enumerate(by_supply):
            out.append(".else" if c == len(tests) else (".if " if c == 0 else ".elseif ") + tests[c])
            out += block(f"{corner}_alpha_{alpha}")
        out.append(".endif")
    out.append(".endif")
    return out


def expand(args):
    nodes, acquired = {}, {}
    for path in args.tables:
        nodes.update(read_table(path))
    for path in args.acquisition:
        acquired.update(read_table(path))
    if args.acquired and not acquired:
        raise MeasureError("an instance runs with ACQ high, but no table of the acquisition's state is given")
    args.out.mkdir(parents=True, exist_ok=True)
    for instance in args.emulator + args.core:
        sources = args.tables + (args.acquisition if instance in args.acquired else [])
        head = [f"* nodesets for the instance {instance}, from {', '.join(str(p) for p in sources)}; "
                "written by python/yucca/nodeset.py expand: do not edit"]
        lines = head + expand_modes(nodes, acquired if instance in args.acquired else None, instance,
                                    instance in args.core)
        (args.out / f"{instance}.inc").write_text("\n".join(lines) + "\n")
    print(f"wrote {len(args.emulator) + len(args.core)} nodeset files to {args.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="yucca.nodeset")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("solve")
    one.add_argument("runs", type=Path, help="zac's run folders, one for each corner and code")
    one.add_argument("--netlist", default="extracted")
    one.add_argument("--acquisition", action="store_true", help="the runs with ACQ high (folders CORNER_acq_1.0_...)")
    one.add_argument("-j", "--jobs", type=int, default=1)
    one = commands.add_parser("expand")
    one.add_argument("--out", type=Path, required=True)
    one.add_argument("--emulator", action="append", default=[], help="an instance of yucca_emu (repeated)")
    one.add_argument("--core", action="append", default=[], help="an instance of yucca_core (repeated)")
    one.add_argument("--acquired", action="append", default=[], help="an instance that also runs with ACQ high")
    one.add_argument("--acquisition", action="append", default=[], type=Path, help="a table of the acquisition's state")
    one.add_argument("tables", nargs="+", type=Path)
    args = parser.parse_args(argv)
    return run_command({"solve": solve, "expand": expand}[args.command], args)


if __name__ == "__main__":
    sys.exit(main())
