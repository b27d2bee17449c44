#!/usr/bin/env python3
"""Synthesise rtl/yucca_ctrl.sv to the IHP SG13G2 standard cells with Yosys and
write the gate netlist as a SPICE subcircuit, build/logic/yucca_ctrl.sp, and, from
the same synthesis, as Verilog (yucca_ctrl.v beside it) compiled by Icarus with
the kit's Verilog cell models into yucca_ctrl.vvp for the d_cosim benches.

Each cell instance lists its nets in the port order of the cell's .subckt in the
kit's sg13g2_stdcell.spice, read from that file. Any missing file, unknown cell,
unmapped pin, leftover constant or failed compile stops the script with a
message and a non-zero exit code.

usage: python3 python/logic_netlist.py [RTL [OUT]] [--json FILE]
       (defaults: rtl/yucca_ctrl.sv and build/logic/yucca_ctrl.sp under the repository)
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# estimated wire load of a routed net in a block of about 75 cells, in fF
WIRE_BASE = 1.0
WIRE_PER_PIN = 0.5
TOP = "yucca_ctrl"
PORTS = ["CLK", "CLR_N", "EN", "ALPHA1", "ALPHA0",
         "PD", "PDB", "BOOST", "ACQ", "SEL3", "SEL5", "SEL7", "READY", "VDD", "VSS"]
SUPPLY_PINS = ("VDD", "VSS")
OUTPUTS = ("PD", "PDB", "BOOST", "ACQ", "SEL3", "SEL5", "SEL7", "READY")
REPO = Path(__file__).resolve().parent.parent
COSIM_WRAPPER = REPO / "benches" / "cosim" / "yucca_ctrl_cosim.v"
COSIM_TOP = "yucca_ctrl_cosim"


class NetlistError(Exception):
    pass


def kit_paths():
    """The kit's typical Liberty, cell SPICE, cell Verilog and its primitives, each checked to exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    cells = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    paths = (cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
             cells / "spice" / "sg13g2_stdcell.spice",
             cells / "verilog" / "sg13g2_stdcell.v",
             cells / "verilog" / "sg13g2_udp.v")
    for p in paths:
        if not p.is_file():
            raise NetlistError(f"missing kit file: {p}")
    return paths


def zero_delay_models(text):
    """The kit's cell models without their specify blocks, which Icarus 13 refuses
    (ifnone on edge paths). Those blocks also drive each delayed_<pin> net through
    $setuphold, so each such net is tied to its pin instead."""
    def one(match):
        body = re.sub(r"\bspecify\b.*?\bendspecify\b", "", match.group(0), flags=re.S)
        delayed = sorted(set(re.findall(r"\bdelayed_(\w+)", body)))
        ties = "".join(f"\tassign delayed_{pin} = {pin};\n" for pin in delayed)
        return body[:-len("endmodule")] + ties + "endmodule"
    out, count = re.subn(r"\bmodule\b.*?\bendmodule\b", one, text, flags=re.S)
    if count == 0:
        raise NetlistError("no module found in the kit's Verilog cell models")
    return out


# the wrapper's input that is high while VLOG is above retention
RAIL = f"{COSIM_TOP}.RAIL"


def rail_models(text):
    """The cell models with the switched rail's loss: when RAIL falls, every cell that holds state (the
    ones with a timing notifier) becomes unknown, and a reset is cut off while the rail is down. So a
    register comes back cleared only if its reset is still asserted when the rail returns, as in the
    transistors, and stays unknown otherwise."""
    def one(match):
        body = match.group(0)
        if "reg notifier;" not in body:
            return body
        # the reset leaves the flip-flop before its state is lost, so the loss is not overridden by it
        body = body.replace("reg notifier;", "reg notifier;\n\talways @(negedge " + RAIL
                            + ") #0.01 notifier = (notifier === 1'b0);", 1)
        body = re.sub(r"\bnot \(int_fwire_r, delayed_RESET_B\);",
                              f"assign int_fwire_r = !delayed_RESET_B & {RAIL};", body)
        return body
    out = re.sub(r"\bmodule\b.*?\bendmodule\b", one, text, flags=re.S)
    if f"negedge {RAIL}" not in out:
        raise NetlistError("no state-holding cell found in the kit's Verilog cell models")
    if f"& {RAIL};" not in out:
        raise NetlistError("no flip-flop reset found in the kit's Verilog cell models")
    return out


def compile_cosim(gates_v, vvp_out, models, udp, tmp):
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise NetlistError("iverilog not found on PATH")
    if not COSIM_WRAPPER.is_file():
        raise NetlistError(f"missing cosimulation wrapper: {COSIM_WRAPPER}")
    cells_v = Path(tmp) / "sg13g2_stdcell_zero_delay.v"
    cells_v.write_text(rail_models(zero_delay_models(models.read_text())))
    res = subprocess.run([iverilog, "-g2012", "-s", COSIM_TOP, "-o", str(vvp_out),
                          str(COSIM_WRAPPER), str(gates_v), str(cells_v), str(udp)],
                         capture_output=True, text=True)
    if res.returncode != 0 or not Path(vvp_out).is_file():
        raise NetlistError("iverilog failed:\n" + res.stdout[-3000:] + res.stderr[-3000:])


def read_subckt_ports(spice_path):
    """cell name -> list of ports, in the order of its .subckt line (continuations joined)."""
    ports = {}
    lines = Path(spice_path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            ports[tok[1]] = [t for t in tok[2:] if "=" not in t]
    if not ports:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return ports


def run_yosys(rtl, lib, json_out, verilog_out):
    yosys = shutil.which("yosys")
    if not yosys:
        raise NetlistError("yosys not found on PATH")
    script = "; ".join([
        f"read_slang {rtl}",
        f"read_liberty -lib {lib}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {lib}",
        f"abc -liberty {lib}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        f"check -assert",
        f"write_json {json_out}",
        f"write_verilog -noattr -noexpr {verilog_out}",
    ])
    env = dict(os.environ, TMPDIR="/tmp")
    res = subprocess.run([yosys, "-q", "-p", script], env=env,
                         capture_output=True, text=True)
    if res.returncode != 0:
        raise NetlistError("yosys failed:\n" + res.stdout[-3000:] + res.stderr[-3000:])


def to_spice(netlist_json, subckt_ports, source):
    mod = netlist_json["modules"].get(TOP)
    if mod is None:
        raise NetlistError(f"module {TOP} not in the Yosys netlist")

    names = {}  # bit number -> net name
    for pname in PORTS:
        if pname in SUPPLY_PINS:
            continue
        port = mod["ports"].get(pname)
        if port is None:
            raise NetlistError(f"port {pname} missing from the synthesised module")
        if len(port["bits"]) != 1:
            raise NetlistError(f"port {pname} is not one bit wide")
        bit = port["bits"][0]
        if isinstance(bit, str):
            raise NetlistError(f"port {pname} is tied to constant {bit}: no tie cell mapped")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {pname} are the same net")
        names[bit] = pname
    extra = set(mod["ports"]) - set(PORTS)
    if extra:
        raise NetlistError(f"unexpected ports: {sorted(extra)}")

    # readable names for the RTL's own nets, n<bit> for the ones Yosys made
    for nname, net in sorted(mod["netnames"].items(), key=lambda kv: kv[1].get("hide_name", 0)):
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                if net.get("hide_name", 0):
                    names[bit] = f"n{bit}"
                else:
                    base = re.sub(r"[^A-Za-z0-9_]", "_", nname).lower()
                    names[bit] = base + (f"_{i}" if len(net["bits"]) > 1 else "")
    used = {}
    for bit, n in list(names.items()):
        if n in used and used[n] != bit:
            names[bit] = f"{n}_{bit}"
        used[names[bit]] = bit

    lines = []
    insts = {}  # Yosys cell name -> SPICE instance name
    pins = {}  # net -> number of cell pins on it, for the wire loads
    nc = 0
    auto = 0
    for cname, cell in sorted(mod["cells"].items()):
        ctype = cell["type"]
        if ctype.startswith("$"):
            raise NetlistError(f"unmapped internal cell {cname} of type {ctype}")
        if ctype not in subckt_ports:
            raise NetlistError(f"unknown cell {ctype} (instance {cname}): not in the kit SPICE file")
        conns = cell["connections"]
        order = subckt_ports[ctype]
        for pin in conns:
            if pin not in order:
                raise NetlistError(f"pin {pin} of {ctype} ({cname}) is not a port of its .subckt")
        nets = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nets.append(pin)
                continue
            if pin not in conns:
                if cell.get("port_directions", {}).get(pin) == "input":
                    raise NetlistError(f"input pin {pin} of {ctype} ({cname}) is unconnected")
                # an output the design does not use, such as Q_N
                nets.append(f"nc_{nc}")
                nc += 1
                continue
            bits = conns[pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {ctype} ({cname}) has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"pin {pin} of {ctype} ({cname}) tied to constant {bit}: no tie cell")
            if bit not in names:
                raise NetlistError(f"pin {pin} of {ctype} ({cname}) has no net name")
            nets.append(names[bit])
        for net in nets:
            if net not in SUPPLY_PINS:
                pins[net] = pins.get(net, 0) + 1
        if cname.startswith("$"):
            inst = f"xg{auto}"
            auto += 1
        else:
            inst = "x" + re.sub(r"[^A-Za-z0-9_]", "_", cname).lower()
        insts[cname] = inst
        lines.append(f"{inst} {' '.join(nets)} {ctype}")

    # estimated wire loads: each net between cells gets WIRE_BASE plus WIRE_PER_PIN for every cell pin on it
    loads = [f"cw_{net.lower()} {net} VSS {WIRE_BASE + WIRE_PER_PIN * count:.1f}f"
             for net, count in sorted(pins.items())]

    out = [f"* generated by python/logic_netlist.py (yosys, IHP sg13g2_stdcell) from {source}: do not edit",
           f".subckt {TOP} {' '.join(PORTS)}"]
    out += lines
    out.append("* estimated wire loads, femtofarads: "
               f"{WIRE_BASE} per net and {WIRE_PER_PIN} per cell pin on it (short routes in a small block)")
    out += loads
    out.append(".ends")
    return "\n".join(out) + "\n", len(lines), insts


# the slave latch of sg13g2_dfrbpq_1: Q follows net5, net2 is its complement; with CLK low the slave holds
PRESET_NODES = {"sg13g2_dfrbpq_1": ("net5", "net2")}

# enabled, four cycles after the synchronised enable rose: BOOST and ACQ high, the count at 4, order 0.5. A register
# that drives a port directly goes by the port's name after synthesis (en_s is PDB, ready_q READY)
STATE_BOOST = {"en_m": 1, "PDB": 1, "alpha_m": 0, "alpha_s": 0, "SEL3": 0, "sel5_n_q": 0, "SEL7": 0,
               "cnt": 4, "boost_done_q": 0, "acq_done_q": 0, "READY": 0, "live_q": 1}

# ready: BOOST and ACQ over, and the count wrapped to 0 at READY and holds there
STATE_READY = {**STATE_BOOST, "cnt": 0, "boost_done_q": 1, "acq_done_q": 1, "READY": 1}

# counting, BOOST over, ACQ still high (it ends at 192), two cycles before the count that the first cut lost
# its wake at
STATE_COUNT = {**STATE_BOOST, "cnt": 74, "boost_done_q": 1, "acq_done_q": 0}

# every flip-flop opposite its clear (each clears to 0), for the power-up run
STATE_SET = {"en_m": 1, "PDB": 1, "alpha_m": 3, "alpha_s": 3, "SEL3": 1, "sel5_n_q": 1, "SEL7": 1,
             "cnt": 255, "boost_done_q": 1, "acq_done_q": 1, "READY": 1, "live_q": 1}


def preset(netlist_json, insts, state):
    """.ic lines that put every flip-flop of the netlist in the register state given by RTL names, for a run
    that starts with CLK low. Each flip-flop is found by the nets that its Q drives."""
    mod = netlist_json["modules"][TOP]
    aliases = {}  # bit -> [(net name, index)]
    for nname, net in mod["netnames"].items():
        for i, bit in enumerate(net["bits"]):
            aliases.setdefault(bit, []).append((nname, i))
    lines = []
    seen = set()
    for cname, cell in sorted(mod["cells"].items()):
        if cell["type"] not in PRESET_NODES:
            if "Q" in cell["connections"]:
                raise NetlistError(f"no preset for the flip-flop type {cell['type']} ({cname})")
            continue
        qbit = cell["connections"]["Q"][0]
        keys = [(name, i) for name, i in aliases.get(qbit, []) if name in state]
        if not keys:
            raise NetlistError(f"the flip-flop {cname} drives no register named in the state")
        name, i = keys[0]
        value = (state[name] >> i) & 1
        seen.add(name)
        q, qn = PRESET_NODES[cell["type"]]
        inst = insts[cname]
        lines.append(f".ic v({inst}.{q})={{{value}*vdd}} v({inst}.{qn})={{{1 - value}*vdd}}")
    missing = set(state) - seen
    if missing:
        raise NetlistError(f"the state names registers that the netlist lacks: {sorted(missing)}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rtl", nargs="?", default=str(REPO / "rtl" / "yucca_ctrl.sv"))
    ap.add_argument("out", nargs="?", default=str(REPO / "build" / "logic" / "yucca_ctrl.sp"))
    ap.add_argument("--json", default=None, help="keep the Yosys JSON netlist here")
    args = ap.parse_args(argv)
    try:
        rtl = Path(args.rtl)
        if not rtl.is_file():
            raise NetlistError(f"missing RTL file: {rtl}")
        lib, spice, models, udp = kit_paths()
        subckt_ports = read_subckt_ports(spice)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        gates_v = out.with_suffix(".v")
        vvp = out.with_suffix(".vvp")
        with tempfile.TemporaryDirectory(dir="/tmp") as tmp:
            js = Path(args.json) if args.json else Path(tmp) / f"{TOP}.json"
            run_yosys(rtl, lib, js, gates_v)
            netlist = json.loads(js.read_text())
            compile_cosim(gates_v, vvp, models, udp, tmp)
        try:
            source = rtl.resolve().relative_to(REPO)
        except ValueError:
            source = rtl
        text, ncells, insts = to_spice(netlist, subckt_ports, source)
        out.write_text(text)
        # the same netlist with its flip-flops preset, for runs that start in that state with CLK low: BOOST
        # for pd (as yucca_ctrl), ready for idd's copy of the sequencer (as yucca_ctrl_ready)
        presets = []
        head, tail = text.rsplit(".ends", 1)
        for suffix, name, state, about in (("boost", TOP, STATE_BOOST, "enabled, BOOST high, count at 4"),
                                           ("ready", f"{TOP}_ready", STATE_READY, "enabled and ready"),
                                           ("count", TOP, STATE_COUNT, "counting, the count at 74"),
                                           ("set", TOP, STATE_SET, "every flip-flop opposite its clear")):
            ic = [f"* flip-flops preset: {about} (python/logic_netlist.py, STATE_{suffix.upper()})"]
            ic += preset(netlist, insts, state)
            renamed = head.replace(f".subckt {TOP} ", f".subckt {name} ", 1)
            path = out.with_name(f"{out.stem}_{suffix}.sp")
            path.write_text(renamed + "\n".join(ic) + "\n.ends" + tail)
            presets.append(path.name)
        # the cosimulated benches load VLOG with the gates as transistors, held static: CLK, the clear and
        # every input low
        inputs = [p for p in PORTS if p not in SUPPLY_PINS and p not in OUTPUTS]
        held = [f"* the sequencer's gates on VLOG, held static: its load on the rail in the cosimulated benches",
                head.replace(f".subckt {TOP} ", f".subckt {TOP}_gates ", 1) + ".ends",
                f".subckt {TOP}_held VDD VSS",
                f"xgates {' '.join('VSS' if p in inputs else p.lower() if p not in SUPPLY_PINS else p for p in PORTS)} "
                f"{TOP}_gates",
                ".ends"]
        path = out.with_name(f"{out.stem}_held.sp")
        path.write_text("\n".join(held) + "\n")
        presets.append(path.name)
    except NetlistError as e:
        print(f"logic_netlist: error: {e}", file=sys.stderr)
        return 1
    print(f"logic_netlist: wrote {out} ({ncells} cells), {', '.join(presets)}, {gates_v.name} and {vvp.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
