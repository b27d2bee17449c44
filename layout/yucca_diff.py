"""yucca_diff: the differentiator core drawn with the kit's PCells (klayout.db).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/yucca_diff.py build/layout/yucca_diff.gds

One OTA unit (spice/yucca_ota.sp) is drawn once as cell yucca_ota and placed 26 times, in three
columns; C1 and C2 (spice/yucca_diff.sp) are four unit cap_cmim each, in one common-centroid array over
the units. The unit's device sizes and connections, the core's units, their nets and the capacitors are
read from the two netlists; only the placement (ROWS, COLUMNS, BUS_ORDER, CAP_ORDER) is here. A resize
of the unit is an edit of spice/yucca_ota.sp and a rerun (`make layout`); a device that ROWS places and
the netlist lacks, or a netlist that can't be read, stops the script with its reason.

Drawing style. A device is one PCell; its sources join on a Metal1 bus below the active, its gate
fingers on a poly strap above it, its drains on a Metal1 bus beyond the strap. Each terminal drops one
Via1 and a straight Metal2 stub to its net's Metal3 track; the tracks run over the rows, the ports'
and the mirror nodes' with free slots beside them (SPACED, gap). A unit has
eight rows (ROWS): the L = 32 um mirror in four thin rows over the VSS tap, xkb's thin row, the
cascodes' row, the input pair and small NMOS, and PMOS in one n-well under the VDD tap. The stubs'
columns are found by a fixed-seed search over the rows' x offsets: the same drawing on every run.
Each column of units carries its own nets on a vertical Metal4 bus; Metal5 lines join the columns and
carry the capacitors' plates.
"""
import os
import sys

# ---------------------------------------------------------------------------------------------------
# Netlists: the unit's devices and the core's units and capacitors come from the schematic
# ---------------------------------------------------------------------------------------------------
HERE = os.path.dirname(os.path.abspath(__file__))
OTA_SP = os.path.normpath(os.path.join(HERE, "..", "spice", "yucca_ota.sp"))
DIFF_SP = os.path.normpath(os.path.join(HERE, "..", "spice", "yucca_diff.sp"))
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}   # the PCells drawn here
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def fail(msg):
    raise SystemExit("yucca_diff.py: " + msg)


def subckt(path, name):
    """The ports and element lines of `.subckt name` in a SPICE file: continuations joined, comments cut."""
    try:
        text = open(path).read()
    except OSError as e:
        fail("cannot read %s: %s" % (path, e))
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    body, ports = None, None
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name:
            if body is not None:
                fail("%s: .subckt %s twice" % (path, name))
            ports, body = [t for t in tok[2:] if "=" not in t], []
        elif body is not None and tok[0].lower() == ".ends":
            break
        elif body is not None and ports is not None and tok[0].lower().startswith("."):
            fail("%s: %r inside .subckt %s" % (path, tok[0], name))
        elif body is not None:
            body.append(tok)
    else:
        if body is None:
            fail("%s: no .subckt %s" % (path, name))
        fail("%s: .subckt %s has no .ends" % (path, name))
    if not ports or not body:
        fail("%s: .subckt %s has no ports or no elements" % (path, name))
    return ports, body


def value_um(text, where):
    """A SPICE length in um: 0.6u, 600n, 6e-7."""
    t = text.lower()
    for suf in sorted(SCALE, key=len, reverse=True):
        if t.endswith(suf):
            t, mult = t[:-len(suf)], SCALE[suf]
            break
    else:
        mult = 1.0
    try:
        return round(float(t) * mult * 1e6, 6)
    except ValueError:
        fail("%s: cannot read %r as a length" % (where, text))


def params(tok, where):
    out = {}
    for t in tok:
        if "=" not in t:
            fail("%s: expected name=value, found %r" % (where, t))
        k, v = t.split("=", 1)
        out[k.lower()] = v
    return out


def read_ota(path):
    """The unit's MOS devices, name: (type, w, l, ng, D, G, S) with w and l in um, and its ports."""
    ports, body = subckt(path, "yucca_ota")
    devs = {}
    for tok in body:
        where = "%s: %s" % (os.path.basename(path), tok[0])
        if len(tok) < 6 or tok[0][0].lower() not in "xm" or tok[5].lower() not in MOS:
            fail("%s: not a device of %s (x/m NAME D G S B model w= l= ng=)" % (where, ", ".join(MOS)))
        p = params(tok[6:], where)
        for k in ("w", "l"):
            if k not in p:
                fail("%s: no %s=" % (where, k))
        if p.get("m", "1") not in ("1", "1.0"):
            fail("%s: m=%s is not drawn; repeat the device or give it fingers" % (where, p["m"]))
        try:
            ng = int(p.get("ng", "1"))
        except ValueError:
            fail("%s: ng=%s is not an integer" % (where, p["ng"]))
        name = tok[0].lower()
        if name in devs:
            fail("%s: named twice" % where)
        devs[name] = (MOS[tok[5].lower()], value_um(p["w"], where), value_um(p["l"], where), ng,
                      tok[1], tok[2], tok[3])
    return devs, ports


def read_diff(path, ota_ports):
    """The core's ports, its OTA units (name, INP, INM, OUT, IB) and its MIMs (name, top net, w, l)."""
    ports, body = subckt(path, "yucca_diff")
    units, caps = [], []
    for tok in body:
        where = "%s: %s" % (os.path.basename(path), tok[0])
        nets = [t for t in tok[1:] if "=" not in t]
        if tok[0][0].lower() == "x" and nets and nets[-1].lower() == "yucca_ota":
            conn = dict(zip(ota_ports, nets[:-1]))
            if len(nets) - 1 != len(ota_ports):
                fail("%s: %d nets for yucca_ota's %d ports" % (where, len(nets) - 1, len(ota_ports)))
            for rail in ("PD", "VDD", "VSS"):   # the unit's rails join the core's own lines
                if conn.get(rail) != rail:
                    fail("%s: port %s on %s, drawn only on %s" % (where, rail, conn.get(rail), rail))
            units.append((tok[0].lower(), conn["INP"], conn["INM"], conn["OUT"], conn["IB"]))
        elif tok[0][0].lower() == "x" and len(nets) == 3 and nets[-1].lower() == "cap_cmim":
            p = params([t for t in tok[1:] if "=" in t], where)
            if nets[1] != "VSS":
                fail("%s: bottom plate on %s, drawn only on VSS" % (where, nets[1]))
            if "w" not in p or "l" not in p:
                fail("%s: no w= or l=" % where)
            caps.append((tok[0].lower(), nets[0], value_um(p["w"], where), value_um(p["l"], where)))
        else:
            fail("%s: neither a yucca_ota unit nor a cap_cmim to VSS; nothing else is drawn" % where)
    return ports, units, caps


OTA, OTA_PORTS = read_ota(OTA_SP)
DIFF_PORTS, UNITS, _caps = read_diff(DIFF_SP, OTA_PORTS)
for _p in ("INP", "INM", "OUT", "IB", "PD", "VDD", "VSS"):
    if _p not in OTA_PORTS:
        fail("%s: yucca_ota has no port %s" % (OTA_SP, _p))

# Placement of the unit: rows from the VSS tap up, each left to right.  "x1/2" is half of x1 (ng/2
# fingers, w/2): x1 and x2 as ABBA.  "dn" and "dp" are dummies (gate, source and drain on the rail): the
# pmos mirror units and the input pair have a device of their own length on either side.
# The L = 32 um mirror (xb and the tails xt1, xt2, one 0.6 um finger each) is a column of four thin rows
# at one x offset, xt1, xb/2, xb/2, xt2 from the tap up, so xb's centroid is the column's centre and xt1,
# xt2 lie symmetric about it; a row holds one 32 um device.  The L = 32 um xkb has a thin row of its own
# with the minimum switches of its branch; the cascodes (xbc, xt1c, xt2c, 2 um fingers) a row of their
# own, xbc between xt1c and xt2c: a gate finger runs up to its row's strap, so xkb's 32 um gate stays
# 0.15 um high instead of crossing a wide row.  With 8 um fingers that row put the input pair more than
# 20 um from the VSS tap once the mirror took four rows (LU.b).
ROWS = [
    ("L1", ["xt1"]),
    ("L2", ["xb/2"]),
    ("L3", ["xb/2"]),
    ("L4", ["xt2"]),
    ("L5", ["xivn", "xkbs", "xkbs2", "xkb"]),
    ("K", ["xpd", "xpdm", "xt1c", "xbc", "xt2c"]),
    ("N1", ["dn", "x1/2", "x2/2", "xd1", "xd2", "x2/2", "x1/2", "dn", "xnac", "xna", "xno", "xnoc"]),
    ("P", ["xbp", "xhd", "xivp", "xpu", "xpac", "xp1c", "dp", "xpa", "xp1", "xpo", "xp2", "dp", "xp2c", "xpoc"]),
]
SAME_X = [("L1", "L2"), ("L1", "L3"), ("L1", "L4")]   # rows drawn at one x offset
DUMMY = {"dn": ("n", 2.0, 0.5, 1, "VSS", "VSS", "VSS"), "dp": ("p", 2.0, 0.5, 1, "VDD", "VDD", "VDD")}


# every device of ROWS in the netlist, every device of the netlist in ROWS once (a "/2" half twice)
_placed = {}
for _r, _names in ROWS:
    for _n in _names:
        if _n in DUMMY:
            continue
        _base = _n[:-2] if _n.endswith("/2") else _n
        if _base not in OTA:
            fail("row %s places %s, which %s's yucca_ota does not have" % (_r, _base, OTA_SP))
        if _n.endswith("/2") and OTA[_base][3] % 2:
            fail("row %s places half of %s, whose ng=%d is odd" % (_r, _base, OTA[_base][3]))
        _placed[_base] = _placed.get(_base, 0) + (0.5 if _n.endswith("/2") else 1)
_wrong = sorted(n for n in OTA if _placed.get(n) != 1)
if _wrong:
    fail("not placed exactly once by ROWS: %s (%s)" % (", ".join(_wrong), OTA_SP))

# C1 (VBP to VSS) and C2 (VLP to VSS): square, one size, each drawn as CAP_UNITS square units
CAPS = [(c[0], c[1]) for c in _caps]
if not _caps or any(c[2] != c[3] or c[2] != _caps[0][2] for c in _caps):
    fail("%s: the capacitors must be square and of one size: %s" % (DIFF_SP, _caps))
CAP_UM = _caps[0][2]
CAP_UNITS = 4

# ---------------------------------------------------------------------------------------------------
import klayout.db as db  # noqa: E402

TECH = os.environ.get("KLAYOUT_PATH", "")
sys.path.insert(0, os.path.join(TECH, "python"))
sys.path.insert(0, os.path.join(TECH, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

LY = db.Layout()
LY.dbu = 0.001
L = {name: LY.layer(ln, dt) for name, (ln, dt) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
    "Metal4.label": (50, 25), "Metal5.label": (67, 25), "TopMetal1.label": (126, 25),
    "Metal4.pin": (50, 2), "Metal3.pin": (30, 2),
}.items()}


def um(x):
    return int(round(x * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


_pcells = {}


def pcell(kind, **params):
    """One kit PCell variant, loaded once (PCells are created one at a time)."""
    key = (kind, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = LY.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        if _pcells[key] is None:
            raise SystemExit("PCell %s %s did not load" % (kind, params))
    return _pcells[key]


def shapes_of(cell, layer):
    out = []
    it = cell.begin_shapes_rec(L[layer])
    while not it.at_end():
        out.append(it.shape().bbox().transformed(it.trans()))
        it.next()
    return sorted(set((b.left, b.bottom, b.right, b.top) for b in out))


# ---- rules used (um): Metal1 0.16 wide / 0.18 space, Metal2..4 0.2 / 0.21, vias 0.19, Cont 0.16
V = 190           # via size
TRACK = 520       # Metal3 track pitch: two stubs meeting a column from both sides clear each other
GAP = 800         # active-to-active gap between devices in a row: the buses run 0.57 um left of the active
TAB = 570         # gate tab to the left of the active
TAP = 1000        # tap strips 1 um high (NBL.a)
MARGIN = 700      # left of the rows: the VSS drop from channel B to the tap
# Metal3 tracks of the unit's ports and mirror nodes, placed first (OUT, then these), each with free
# slots beside it: the low-current units' mirror poles and the input-to-mirror coupling set H's phase lead
SPACED = {"INP", "INM", "OUT", "g1", "g2", "gc", "ga"}


def gap(a, b):
    """Free Metal3 slots between the tracks of nets a and b."""
    if {a, b} in ({"INP", "INM"}, {"g1", "g2"}):
        return 4
    if {a, b} & {"INP", "INM", "OUT"} and {a, b} & {"g1", "g2", "gc", "ga"}:
        return 3
    return 1 if a in SPACED or b in SPACED else 0


class Device:
    """A PCell with its source bus, gate strap and drain bus, drawn into a row cell at (x0, 0).

    In the row's own frame the active starts at y = 0, with the gate strap and drain bus above it;
    the source bus lies below.  A row for the other side is the same cell mirrored.
    """

    def __init__(self, name, typ, w, l, ng, d, g, s):
        self.name, self.typ, self.d, self.g, self.s = name, typ, d, g, s
        self.dummy = d == g == s
        wf = round(w / ng, 4)
        self.cell = pcell("nmos" if typ == "n" else "pmos", w="%gu" % w, l="%gu" % l, ng=ng)
        act = shapes_of(self.cell, "Activ")
        self.x_lo = min(a[0] for a in act)
        self.x_hi = max(a[2] for a in act)
        self.y_act = max(a[3] for a in act)
        self.stripes = [s for s in shapes_of(self.cell, "Metal1")]
        self.gates = shapes_of(self.cell, "GatPoly")
        self.needs_cont = len(shapes_of(self.cell, "Cont")) == 0  # a finger the PCell leaves uncontacted
        self.width = self.x_hi - self.x_lo
        self.wf = wf

    def draw(self, row, x0, ytop):
        """Draw at x offset x0; ytop is the row's highest active edge. Returns the terminal landings."""
        row.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(x0, 0)))
        if self.needs_cont:  # the PCell draws the 0.3 um end pads and Metal1 but no contacts
            for s in self.stripes:
                cx = (s[0] + s[2]) // 2
                box(row, "Cont", x0 + cx - 80, 70, x0 + cx + 80, 230)
                box(row, "Metal1", x0 + cx - 80, 15, x0 + cx + 80, 285)
        gl = min(g[0] for g in self.gates)
        gr = max(g[2] for g in self.gates)
        # gate fingers up to the strap; the strap runs from the tab left of the active to the last finger
        for g in self.gates:
            box(row, "GatPoly", x0 + g[0], g[3] - 10, x0 + g[2], ytop + 440)
        box(row, "GatPoly", x0 - 520, ytop + 160, x0 + gr, ytop + 460)
        src = self.stripes[0::2]
        drn = self.stripes[1::2]
        # sources (even stripes) down to the source bus, drains (odd) up over the strap to the drain bus;
        # both buses run the device's whole width
        for t in src:
            box(row, "Metal1", x0 + t[0], -420, x0 + t[2], t[1] + 10)
        box(row, "Metal1", x0 - 570, -420, x0 + self.x_hi + 30, -180)
        for d in drn:
            box(row, "Metal1", x0 + d[0], d[3] - 10, x0 + d[2], ytop + 860)
        box(row, "Metal1", x0 - 570, ytop + 620, x0 + max(d[2] for d in drn) + 100, ytop + 860)
        # landing columns in 50 nm steps: source and drain anywhere along their buses (stripes first);
        # the gate anywhere on the strap where its contact pad clears the drain stripes (tab first)
        land = {}
        for key, st, yl, lo, hi in (("S", src, -300, -570, self.x_hi + 30),
                                    ("D", drn, ytop + 740, -570, max(d[2] for d in drn) + 100)):
            first = [(t[0] + t[2]) // 2 for t in st]
            more = sorted(range(lo + 145, hi - 145 + 1, 50), key=lambda x: min(abs(x - f) for f in first))
            land[key] = [(x0 + x, yl) for x in first + [m for m in more if m not in first]]
        gx = [cx for cx in range(-370, gr - 150 + 1, 50)
              if all(cx + 360 <= d[0] or cx - 360 >= d[2] for d in drn)]
        land["G"] = [(x0 + cx, ytop + 310) for cx in gx]
        if self.dummy:  # gate, source and drain joined at the tab; one landing, on the source bus
            box(row, "Cont", x0 - 450, ytop + 230, x0 - 290, ytop + 390)
            box(row, "Metal1", x0 - 550, ytop + 180, x0 - 190, ytop + 440)
            box(row, "Metal1", x0 - 570, -420, x0 - 400, ytop + 860)
            land["G"] = land["D"] = []
        return land


def via(cell, layer, x, y, lo, hi):
    """A 0.19 um via of `layer` at (x, y) between metals lo and hi; the callers draw the enclosures."""
    h = V // 2
    box(cell, layer, x - h, y - h, x + h, y + h)


def draw_ota():
    """The OTA unit cell and its rows, each a cell of its own; returns the rows and their landings."""
    cell = LY.create_cell("yucca_ota")
    rows = dict(ROWS)
    devs = {}
    for rname, names in rows.items():
        for k, n in enumerate(names):
            if n.endswith("/2"):
                base = n[:-2]
                t, w, l, ng, d, g, s = OTA[base]
                devs[(rname, n, k)] = Device(base, t, w / 2, l, ng // 2, d, g, s)
            else:
                devs[(rname, n, k)] = Device(n, *(OTA[n] if n in OTA else DUMMY[n]))
    margin = 1400  # left margin: room for the VSS drop and the well edge
    # each row as its own cell
    row_cells = {}
    row_land = {}
    row_w = {}
    row_h = {}
    for rname in rows:
        rc = LY.create_cell("yucca_ota_row_" + rname)
        keys = [k for k in devs if k[0] == rname]
        ytop = max(devs[k].y_act for k in keys)
        x = TAB + MARGIN
        lands = []
        for k in keys:
            dv = devs[k]
            lands.append((dv, dv.draw(rc, x - dv.x_lo, ytop)))
            x += dv.width + GAP
        row_cells[rname] = rc
        row_land[rname] = lands
        row_w[rname] = x
        row_h[rname] = (ytop, -420, ytop + 860)
    return cell, devs, row_cells, row_land, row_w, row_h


def build_ota():
    cell, devs, row_cells, row_land, row_w, row_h = draw_ota()
    # the rows' x offsets: the first pair (in 0.1 um steps) that gives every terminal a free column
    import random
    trials = []
    for trial in range(0, 3000):
        rng = random.Random(trial)  # fixed seeds: the same search, and the same drawing, every run
        wmax = max(row_w.values())
        ox = {r: 0 if r == "N1" else 100 * rng.randrange(max(10, (wmax - row_w[r]) // 100 + 10)) for r in row_w}
        for a, b in SAME_X:
            ox[b] = ox[a]
        trials.append((max(row_w[r] + ox[r] for r in row_w), trial, ox, rng))
    for _, trial, ox, rng in sorted(trials, key=lambda t: (t[0], t[1])):  # the narrowest first
        try:
            return place_ota(cell, row_cells, row_land, row_w, row_h, ox, rng)
        except Blocked as e:
            if os.environ.get("LAYOUT_DEBUG"):
                print("blocked", ox, e)
    raise SystemExit("no row offsets give every terminal a free column")


def stub_span(lo, hi):
    """A Metal2 stub's extent: 0.05 um beyond its vias, and at least 0.144 um2 (M2.d)."""
    a, b = lo - 150, hi + 150
    if b - a < 740:
        a, b = (a + b) // 2 - 370, (a + b) // 2 + 370
    return a, b


class Blocked(Exception):
    pass


def place_ota(cell, row_cells, row_land, row_w, row_h, ox, rng):
    """Rows stacked from the VSS tap up in the order of ROWS: the NMOS rows with sources down, the
    PMOS row (the last) mirrored with sources up, the VDD tap. Each net's Metal3 track runs over the rows near its terminals; the
    tap strips serve VSS and VDD as tracks on Metal1."""
    width = max(row_w[r] + ox[r] for r in row_w) + 600
    tap_h = TAP
    y_vss_tap = 0
    oy = {}
    names = [r for r, _ in ROWS]
    first, last = names[0], names[-1]
    y = y_vss_tap + tap_h + 500
    for r in names[:-1]:
        oy[r] = y + 420
        y = oy[r] + row_h[r][2] + 300
    oy[last] = y + row_h[last][2]   # the PMOS row mirrored: its drain bus faces down
    y_vdd_tap = oy[last] + 420 + 500
    height = y_vdd_tap + tap_h
    mirror = {r: r == last for r in names}

    def to_cell(rname, p):
        x, yy = p
        return (x + ox[rname], oy[rname] - yy) if mirror[rname] else (x + ox[rname], oy[rname] + yy)

    # terminals: (candidate landings in cell coordinates, net)
    terms = []
    for rname in reversed(names):
        for dv, land in row_land[rname]:
            for term, net in (("G", dv.g), ("D", dv.d), ("S", dv.s)):
                if (rname == last and net == "VDD") or (rname == first and net == "VSS"):
                    continue  # joined to the tap strip next to the row
                if not land[term]:
                    continue  # a dummy's gate and drain: joined to its source
                terms.append(([to_cell(rname, p) for p in land[term]], net, dv.name + "." + term))
    # tracks: a Metal3 slot each, nearest the mean height of the net's terminals
    slots = list(range(y_vss_tap + tap_h + 300, y_vdd_tap - 300, TRACK))
    fixed = {"VSS": ("Metal1", y_vss_tap + 500), "VDD": ("Metal1", y_vdd_tap + 500)}
    nets = {}
    for cands, net, _ in terms:
        nets.setdefault(net, []).append(cands[0][1])
    tracks = dict(fixed)
    used = {}
    order = sorted((n for n in nets if n not in fixed),
                   key=lambda n: (n != "OUT", n not in SPACED, -len(nets[n]) + 2 * rng.random(), n))
    for net in order:
        yc = sum(nets[net]) / len(nets[net]) + rng.uniform(-1000, 1000)
        lo, hi = min(nets[net]), max(nets[net])
        free = [y for y in slots if y not in used and all(
            abs(y - y2) > TRACK * gap(net, n2) for y2, n2 in used.items())]
        if not free:
            raise Blocked("no track for " + net)
        slot = min(free, key=lambda y: (not lo - 300 <= y <= hi + 300, abs(y - yc)))
        used[slot] = net
        tracks[net] = ("Metal3", slot)
    # stubs: one Metal2 column per terminal, the first free landing; fewest candidates first
    m2 = []

    def free(x, ylo, yhi, net):
        a1, b1 = stub_span(ylo, yhi)
        for (x2, a, b, n2) in m2:
            if n2 == net and x2 == x:
                continue
            a2, b2 = stub_span(a, b)
            if abs(x2 - x) < 200 + 210 and not (b1 + 210 <= a2 or b2 + 210 <= a1):
                return False
        return True

    stubs = []
    gate_pads = []
    for cands, net, what in sorted(terms, key=lambda t: len(t[0])):
        ty = tracks[net][1]
        for x, yl in cands:
            lo, hi = min(yl, ty), max(yl, ty)
            if free(x, lo, hi, net):
                m2.append((x, lo, hi, net))
                stubs.append((x, yl, ty, net))
                if what.endswith(".G"):
                    gate_pads.append(((x, yl), what))
                break
        else:
            raise Blocked(what)
    for rname, rc in row_cells.items():
        cell.insert(db.CellInstArray(rc.cell_index(), db.Trans(0, mirror[rname], ox[rname], oy[rname])))
    for (x, yl), what in gate_pads:  # the gate's contact and Metal1 pad where its stub lands
        box(cell, "Cont", x - 80, yl - 80, x + 80, yl + 80)
        box(cell, "Metal1", x - 180, yl - 130, x + 180, yl + 130)  # 0.094 um2 (M1.d)
    for x, yl, ty, net in stubs:
        lo, hi = min(yl, ty), max(yl, ty)
        box(cell, "Metal2", x - 100, stub_span(lo, hi)[0], x + 100, stub_span(lo, hi)[1])
        via(cell, "Via1", x, yl, "Metal1", "Metal2")
        if tracks[net][0] == "Metal3":
            via(cell, "Via2", x, ty, "Metal2", "Metal3")
        else:
            via(cell, "Via1", x, ty, "Metal1", "Metal2")
    ports = {}
    for net, (layer, ty) in tracks.items():
        if layer != "Metal3":
            continue
        xs = [s[0] for s in stubs if s[3] == net]
        x1, x2 = min(xs) - 150, max(xs) + 150
        if net in OTA_PORTS:
            x2 = width
            ports[net] = ty
        box(cell, "Metal3", x1, ty - 100, x2, ty + 100)
    # sources on VSS in the lowest row and on VDD in the PMOS row join the tap strips on Metal1
    for rname, net, strip in ((first, "VSS", y_vss_tap + 500), (last, "VDD", y_vdd_tap + 500)):
        for dv, land in row_land[rname]:
            if dv.s == net:
                xs = [to_cell(rname, p)[0] for p in land["S"][:(len(dv.stripes) + 1) // 2]]
                yb = to_cell(rname, land["S"][0])[1]
                box(cell, "Metal1", min(xs) - 180, strip, max(xs) + 180, yb)
    # n-well over the PMOS row and the VDD tap
    box(cell, "NWell", 0, oy[last] - row_h[last][0] - 310, width, height)
    # taps: VSS along the bottom, VDD along the top (1 um high, NBL.a)
    # both strips stay 0.1 um inside the unit, their implant and buried-layer margins included
    ptap = pcell("ptap1", l="1u", w="%gu" % ((width - 260) / 1000.0))
    ntap = pcell("ntap1", l="1u", w="%gu" % ((width - 680) / 1000.0))
    for c, yy in ((ptap, y_vss_tap), (ntap, y_vdd_tap)):
        bb = c.bbox()
        cell.insert(db.CellInstArray(c.cell_index(), db.Trans(100 - bb.left, yy)))
    if "--unit" in sys.argv:  # the unit alone, for its own match: its ports labelled
        for net, ty in ports.items():
            cell.shapes(L["Metal3.label"]).insert(db.Text(net, db.Trans(width - 200, ty)))
        cell.shapes(L["Metal1.label"]).insert(db.Text("VSS", db.Trans(1000, y_vss_tap + 500)))
        cell.shapes(L["Metal1.label"]).insert(db.Text("VDD", db.Trans(1000, y_vdd_tap + 500)))
    return cell, dict(width=width, height=height, ports=ports, y_vss=y_vss_tap + 500,
                      y_vdd=y_vdd_tap + 500, stubs=stubs, tracks=tracks)


# ---- the core -------------------------------------------------------------------------------------
# Units by column, bottom to top.  A column's bus carries only its own nets; the units whose nets are
# their own (VHR, VHI and the single-unit bias lines) sit at the top, next to the core's pins.
COLUMNS = [["xb%d" % i for i in range(1, 10)],
           ["xin%d" % i for i in range(1, 7)] + ["xbeta", "xi1", "xh"],
           ["xl%d" % i for i in range(1, 7)] + ["xgam", "xi2"]]
# Metal4 bus lines left to right over the units' right side, 2.4 um apart: VH and its sense taps
# between the supplies, the integrating nodes far from them (coupling into VH bends H's phase); the
# reference VR (a 25 kOhm source) at the far left, next to a bias line only, in every column
BUS_ORDER = ["VR", "IBGAM", "VLP", "IBI2", "IBL", "IBB", "IBIN", "IBH", "IBI1", "IBBETA", "VBP", "PD", "P",
             "N", "VDD", "VHI", "VHR", "VH", "VSS"]
# Metal5 lines joining the columns, bottom to top: VR between PD and VDD
JOIN_ORDER = ["P", "N", "VH", "VBP", "PD", "VR", "VDD", "VSS"]
BUS_PITCH = 2400
JOIN_PITCH = 2000   # Metal5 lines joining the columns' buses: 0.4 um wide (VSS, VDD 1.2 um)
CAP_ORDER = [["xc1", "xc2", "xc2", "xc1"],   # unit capacitors, common centroid: C1 ABBA over C2 BAAB
             ["xc2", "xc1", "xc1", "xc2"]]


def column_nets(names):
    conn = {u[0]: u[1:] for u in UNITS}
    nets = {"PD", "VDD", "VSS"}
    for n in names:
        nets |= set(conn[n])
    if nets - set(BUS_ORDER):
        fail("nets with no place in BUS_ORDER: %s" % ", ".join(sorted(nets - set(BUS_ORDER))))
    return [n for n in BUS_ORDER if n in nets]


def bus_x(width, nets):
    """x of each of a column's Metal4 lines (unit coordinates), the last 1.1 um from the right edge."""
    return {n: width - 1100 - (len(nets) - 1 - k) * BUS_PITCH for k, n in enumerate(nets)}


def bus_w(net):
    return 1200 if net in ("VSS", "VDD") else 300


def stack(cell, x, y, top):
    """Vias from Metal1 up to `top` at (x, y), with 0.3 x 0.5 um pads between."""
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via1", "Via2", "Via3", "Via4"]
    for k in range(order.index(top)):
        via(cell, vias[k], x, y, order[k], order[k + 1])
        if 0 < k + 1 < order.index(top):
            box(cell, order[k + 1], x - 150, y - 250, x + 150, y + 250)


def build_core(ota, info):
    top = LY.create_cell("yucca_diff")
    W, H = info["width"], info["height"]
    conn_of = {u[0]: u[1:] for u in UNITS}
    if sorted(sum(COLUMNS, [])) != sorted(conn_of):
        fail("COLUMNS must hold every unit of %s once: %s placed, %s in the netlist"
             % (DIFF_SP, sorted(sum(COLUMNS, [])), sorted(conn_of)))
    rows = max(len(c) for c in COLUMNS)
    colx = [c * (W + 1400) for c in range(len(COLUMNS))]   # the taps' buried layers 1.5 um apart (NBL.b)
    cnets = [column_nets(names) for names in COLUMNS]
    bxs = [bus_x(W, n) for n in cnets]
    harr = (rows // 2) * (2 * H - 2 * TAP) + (H if rows % 2 else 0)
    low = [dict() for _ in COLUMNS]   # the lowest and highest points that each line must reach
    high = [dict() for _ in COLUMNS]
    placed = []
    for c, names in enumerate(COLUMNS):
        bx = bxs[c]
        for r, name in enumerate(names):
            inp, inm, out, ib = conn_of[name]
            # every other row mirrored; neighbouring rows share one tap strip (drawn twice, exactly
            # on top of itself)
            mir = r % 2 == 1
            yoff = (r // 2) * (2 * H - 2 * TAP) + (2 * H - TAP if mir else 0)
            top.insert(db.CellInstArray(ota.cell_index(), db.Trans(0, mir, colx[c], yoff)))
            ymap = (lambda y, yoff=yoff, mir=mir: yoff - y if mir else yoff + y)
            conn = {"INP": inp, "INM": inm, "OUT": out, "IB": ib, "PD": "PD"}
            for port, ty in info["ports"].items():
                net = conn[port]
                x = colx[c] + bx[net]
                y = ymap(ty)
                box(top, "Metal3", x - 150, y - 100, colx[c] + W, y + 100)
                via(top, "Via3", x, y, "Metal3", "Metal4")
                low[c][net] = min(low[c].get(net, y), y - 300)
                high[c][net] = max(high[c].get(net, y), y + 300)
            for net, ys in (("VSS", info["y_vss"]), ("VDD", info["y_vdd"])):
                for dx in (-300, 300):
                    stack(top, colx[c] + bx[net] + dx, ymap(ys), "Metal4")
                low[c][net] = min(low[c].get(net, ymap(ys)), ymap(ys) - 600)
                high[c][net] = max(high[c].get(net, ymap(ys)), ymap(ys) + 600)
            placed.append((name, c, r))
    width = colx[-1] + W
    # which nets the capacitor lines reach: their lines are drawn later, each line's bus drop must exist
    for c, net in ((0, "VBP"), (2, "VLP")):
        low[c][net] = 0
    # Metal5 lines across the columns at the top, for the nets of more than one column (JOIN_ORDER);
    # every core net is labelled at the top: on its Metal5 line, or on its one column's Metal4 line
    multi = [n for n in BUS_ORDER if sum(n in b for b in bxs) > 1]
    if set(multi) - set(JOIN_ORDER):
        fail("nets on more than one column, not in JOIN_ORDER: %s"
             % ", ".join(sorted(set(multi) - set(JOIN_ORDER))))
    multi = [n for n in JOIN_ORDER if n in multi]
    if set(DIFF_PORTS) - set().union(*bxs):
        fail("core ports on no bus: %s" % ", ".join(sorted(set(DIFF_PORTS) - set().union(*bxs))))
    yj = harr - 300 - sum(2800 if n in ("VSS", "VDD") else JOIN_PITCH for n in multi)  # over the top row
    joins = {}
    for net in multi:
        hw = 600 if net in ("VSS", "VDD") else 200
        yj += hw
        joins[net] = yj
        box(top, "Metal5", 0, yj - hw, width, yj + hw)
        top.shapes(L["Metal5.label"]).insert(db.Text(net, db.Trans(1000, yj)))
        for c in range(len(COLUMNS)):
            if net in bxs[c]:
                for dy in ((-300, 300) if hw > 200 else (0,)):
                    via(top, "Via4", colx[c] + bxs[c][net], yj + dy, "Metal4", "Metal5")
        yj += hw + JOIN_PITCH - 2 * 200
    y_top = harr
    for c in range(len(COLUMNS)):
        for net, x in bxs[c].items():
            hw = bus_w(net) // 2
            ytop_line = max(joins[net] + 600, high[c][net]) if net in joins else y_top
            box(top, "Metal4", colx[c] + x - hw, low[c][net], colx[c] + x + hw, ytop_line)
            if net not in joins:
                top.shapes(L["Metal4.label"]).insert(db.Text(net, db.Trans(colx[c] + x, y_top - 500)))
    # unit capacitors over the units: Metal5 bottom plates (VSS) joined in one sheet per row; each top
    # plate leaves on TopMetal1 to its net's Metal5 line outside the sheet, which drops on the buses
    unit_um = CAP_UM / (CAP_UNITS ** 0.5)
    cc = pcell("cmim", w="%gu" % unit_um, l="%gu" % unit_um)
    bb = cc.bbox()       # the Metal5 plate, 0.6 um around the MIM
    pitch = bb.width()
    x0 = 1000
    y0 = 6000
    rows_c = len(CAP_ORDER)
    caps = []
    for rr, line in enumerate(CAP_ORDER):
        yb = y0 + rr * (pitch + 0)
        for cc_i, name in enumerate(line):
            x = x0 + cc_i * pitch - bb.left
            y = yb - bb.bottom
            top.insert(db.CellInstArray(cc.cell_index(), db.Trans(x, y)))
            caps.append((name, rr, x, y))
    cap_net = dict(CAPS)
    sheet = (x0, y0, x0 + len(CAP_ORDER[0]) * pitch, y0 + rows_c * pitch)
    box(top, "Metal5", *sheet)
    if sheet[3] + 5000 > harr:
        raise SystemExit("the capacitors reach beyond the units")
    # VSS: the sheet onto every VSS bus line under it, a via every 2 um
    for c in range(len(COLUMNS)):
        xv = colx[c] + bxs[c]["VSS"]
        if sheet[0] + 500 < xv < sheet[2] - 500 and low[c]["VSS"] <= sheet[1]:
            for yv in range(sheet[1] + 1000, sheet[3] - 1000, 2000):
                for dx in (-300, 300):
                    via(top, "Via4", xv + dx, yv, "Metal4", "Metal5")
    # the top-plate lines: below the sheet for the lower row, above it for the upper row
    lines = {}
    for rr, sgn, edge in ((0, -1, sheet[1]), (rows_c - 1, 1, sheet[3])):
        for k, (name, net) in enumerate(CAPS):
            yc = edge + sgn * (1300 + k * 3000)
            lines[(rr, net)] = yc
            # the line runs over the sheet and on to every bus line of its net that reaches it
            drops = [colx[c] + bxs[c][net] for c in range(len(COLUMNS))
                     if net in bxs[c] and low[c][net] <= yc - 300]
            box(top, "Metal5", min([sheet[0]] + [x - 500 for x in drops]), yc - 500,
                max([sheet[2]] + [x + 500 for x in drops]), yc + 500)
            for xb_ in drops:
                via(top, "Via4", xb_, yc, "Metal4", "Metal5")
    for name, rr, x, y in caps:
        net = cap_net[name]
        ycap = y + (bb.bottom if rr == 0 else bb.top)
        yc = lines[(rr, net)]
        xc = x + bb.left + pitch // 2
        # TopMetal1 from the plate's own TopMetal1 (0.56 um inside the MIM) out to the line
        tm_in = y + (560 if rr == 0 else int(unit_um * 1000) - 560)
        box(top, "TopMetal1", xc - 1000, min(tm_in, yc - 630), xc + 1000, max(tm_in, yc + 630))
        box(top, "TopVia1", xc - 210, yc - 210, xc + 210, yc + 210)
    return top, dict(width=width, height=y_top, joins=joins, placed=placed)


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    out = args[0] if args else "build/layout/yucca_diff.gds"
    ota, info = build_ota()
    print("unit", info["width"] / 1000, "x", info["height"] / 1000, "um")
    if "--unit" not in sys.argv:
        core, cinfo = build_core(ota, info)
        print("core", cinfo["width"] / 1000, "x", cinfo["height"] / 1000, "um =",
              round(cinfo["width"] * cinfo["height"] / 1e12, 5), "mm2")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    LY.write(out)
