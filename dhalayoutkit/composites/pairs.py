from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from .. import netlist as spice
from ..cell import Cell, Description, abut_twice, check_types, new_cell, size_tag
from ..devices.mos import end_width, strip_contacts, strip_width
from ..route import grow_to_area, pair_pins, pin, rect, snap_down, snap_up, tap_strap
from .rings import RING_NAMES, RING_PITCH, check_pitch, surround

T = tech

PAIR_DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
# One row is ABBA then BAAB: each device then has one unit at a row end, where
# its outer source strip is shared with a dummy and so carries half the current
# of the others. ABBA alone gives both ends to A, which costs a source IR drop
# that only A sees.
DEFAULT_PATTERN = {1: "ABBABAAB", 2: "ABBA/BAAB"}
DEFAULT_DUMMIES = 2
DUMMY = "B"                     # the net of every dummy gate: off, tied to the body
# an n-well ring is the pfets' body; a p-tap ring round it stands in the substrate
RINGS = {"n": ("", "ptap"), "p": ("", "nwell", "nwell+ptap")}


@dataclass(frozen=True)
class PairDescription:
    """A matched pair A, B. Each letter of `pattern` is a unit of two fingers around
    its own drain; rows are separated by "/", and the rows repeat until each device
    has `fingers` fingers. w is the width of one finger."""
    device: str
    w: float
    l: float
    fingers: int                    # of each device
    pattern: str = DEFAULT_PATTERN[1]
    dummies: int = DEFAULT_DUMMIES  # dummy fingers at each end of each row
    sources: str = "common"         # "common" (differential pair) or "split" (SA and SB)
    ring: str = ""                  # guard rings, inside out: "", "ptap", "nwell" or "nwell+ptap"
    ring_pitch: float = RING_PITCH  # licon pitch along each ring, um
    kit: str = tech.KIT

    def __post_init__(self):
        check_types(self, ("w", "l", "ring_pitch"), ("fingers", "dummies"),
                    ("device", "pattern", "sources", "ring", "kit"))
        if self.device not in PAIR_DEVICES:
            raise ValueError(f"a pair is drawn of {' or '.join(PAIR_DEVICES)}, not {self.device!r}")
        self.unit                                   # the device's own size limits
        if T.to_nm(self.l) < T.LICON + 2 * T.POLY_ENC_LICON_1D:
            raise ValueError(f"{self.device}: L {self.l} um is under "
                             f"{T.um(T.LICON + 2 * T.POLY_ENC_LICON_1D):g} um, the narrowest gate "
                             "that carries its own poly contact")
        if self.sources not in ("common", "split"):
            raise ValueError(f"sources must be common or split, not {self.sources!r}")
        if self.dummies < 1:
            raise ValueError(f"dummies must be at least 1 at each row end, not {self.dummies}")
        rows = self.pattern.split("/")
        if any(not r or set(r) - {"A", "B"} for r in rows):
            raise ValueError(f"pattern {self.pattern!r}: each row is a string of A and B, rows split by '/'")
        if len(rows) > 2:
            raise ValueError(f"pattern {self.pattern!r}: one or two rows, not {len(rows)}")
        if len({len(r) for r in rows}) != 1:
            raise ValueError(f"pattern {self.pattern!r}: the rows are not of one length")
        rings = RINGS[self.unit.kind.polarity]
        if self.ring not in rings:
            raise ValueError(f"{self.device}: ring must be one of {', '.join(map(repr, rings))}, "
                             f"not {self.ring!r}")
        check_pitch(self.ring_pitch)
        a, b = self.pattern.count("A"), self.pattern.count("B")
        if a != b:
            raise ValueError(f"pattern {self.pattern!r} has {a} A units and {b} B units")
        if self.fingers % (2 * a):
            raise ValueError(f"fingers {self.fingers}: the pattern {self.pattern!r} gives each device "
                             f"{2 * a} fingers a repeat, so fingers must be a multiple of {2 * a}")

    @property
    def unit(self) -> Description:
        return Description(self.device, self.w, self.l, self.fingers, kit=self.kit)

    @property
    def rows(self) -> list:
        repeat = self.fingers // (2 * self.pattern.count("A"))
        return [r * repeat for r in self.pattern.split("/")]

    @property
    def form(self) -> str:
        return "interdigitated" if len(self.rows) == 1 else "common_centroid"

    @property
    def name(self) -> str:
        name = f"{self.unit.name}_{self.form}"
        if self.pattern != DEFAULT_PATTERN[len(self.rows)]:
            name += "_p" + self.pattern.replace("/", "_")
        if self.dummies != DEFAULT_DUMMIES:
            name += f"_d{self.dummies}"
        if self.sources == "split":
            name += "_split"
        if self.ring:
            name += "_" + self.ring.replace("+", "_")
            if self.ring_pitch != RING_PITCH:
                name += f"_pitch{size_tag(self.ring_pitch)}"
        return name

    @property
    def ports(self) -> list:
        if self.sources == "common":
            return ["DA", "GA", "DB", "GB", "S"]
        return ["DA", "GA", "SA", "DB", "GB", "SB"]

    @property
    def bodies(self) -> list:
        """B, the body and the inner ring; SUB, an outer p-tap ring round an n-well ring."""
        return ["B", "SUB"] if self.ring == "nwell+ptap" else ["B"]

    @property
    def ring_kinds(self) -> tuple:
        return RING_NAMES[self.ring]

    def source(self, unit: str) -> str:
        return "S" if self.sources == "common" else "S" + unit


# ROW PLAN
def plan_row(d: PairDescription, units: str):
    """Gate nets and strip nets of one row, left to right (one strip more than gates).

    A unit is S g D g S. Units of one source share their source strip; between
    two sources an off gate (a dummy) keeps the diffusion continuous, so every
    finger sees the same surroundings. The end dummies' strips take the source
    next to them, so they carry no current.
    """
    gates, strips = [], [d.source(units[0])]
    for _ in range(d.dummies):
        gates.append(DUMMY)
        strips.append(strips[-1])
    for k, u in enumerate(units):
        if k and d.source(u) != strips[-1]:
            gates.append(DUMMY)
            strips.append(d.source(u))
        gates += ["G" + u, "G" + u]
        strips += ["D" + u, d.source(u)]
    for _ in range(d.dummies):
        gates.append(DUMMY)
        strips.append(strips[-1])
    return gates, strips


def devices(d: PairDescription) -> list:
    """(drain, gate, source, {nf, ad, as, pd, ps}) of each distinct device of the pair."""
    def key(gate, left, right):
        if gate == DUMMY:
            return (left, gate, right) if left <= right else (right, gate, left)
        drain = "D" + gate[1]
        return (drain, gate, right if left == drain else left)

    found = spice.finger_sums([plan_row(d, units) for units in d.rows], d.w, key)
    return [(*key, rec) for key, rec in found.items()]


def subckt_lines(d: PairDescription, suffix: str = "") -> list:
    model = d.unit.kind.model
    names = {"GA": "A", "GB": "B"}
    f = spice.fmt

    def net(n):
        return n if n == "B" else n + suffix

    lines, n_dummy = [], 0
    for drain, gate, source, rec in devices(d):
        if gate in names:
            inst = names[gate]
        else:
            n_dummy += 1
            inst = f"DUM{n_dummy}"
        lines.append(f"X{inst}{suffix} {net(drain)} {net(gate)} {net(source)} B {model} "
                     f"w={f(d.w * rec['nf'])} l={f(d.l)} nf={rec['nf']} m=1 "
                     + " ".join(f"{k}={f(rec[k])}" for k in ("ad", "as", "pd", "ps")))
    return lines


# DRAWING
# every bus is tall enough to land a via2
BUS_H = T.VIA2 + 2 * (T.M2_ENC_VIA2 + 5)
BUS_PITCH = BUS_H + T.M2_S
STRAP_W = T.VIA2 + 2 * T.M3_ENC_VIA2
STRAP_PITCH = STRAP_W + T.M3_S


class Row:
    """x positions of a row of `n` gates with `margin` nm for straps at each end.

    The diffusion breaks before each gate index in `breaks`, `gap` nm between
    the islands; each island has its own end strips, so a row of n gates has
    n + 1 + len(breaks) strips.
    """

    def __init__(self, d, n: int, margin: int = 0, breaks=(), gap: int = 0):
        self.gl = T.to_nm(d.l)
        self.wf = T.to_nm(d.w)
        self.pitch = self.gl + strip_width()
        self.x0 = T.EDGE_KEEPOUT + margin
        self.gates, self.strips, self.diffs = [], [], []
        lo = self.x0
        for i in range(n):
            if i in breaks:
                end = self.gates[-1] + self.gl
                self.strips.append(end + T.LICON_GATE_S)
                self.diffs.append((lo, end + end_width()))
                lo = end + end_width() + gap
            x = lo + end_width() if i == 0 or i in breaks else self.gates[-1] + self.pitch
            self.gates.append(x)
            self.strips.append(x - T.LICON_GATE_S - T.LICON)
        self.strips.append(self.gates[-1] + self.gl + T.LICON_GATE_S)
        self.x1 = self.gates[-1] + self.gl + end_width()
        self.diffs.append((lo, self.x1))
        self.cell_w = self.x1 + margin + T.EDGE_KEEPOUT
        self.pads = [snap_down(g + (self.gl - T.LICON) // 2) for g in self.gates]


def draw_row(cell: kdb.Cell, row: Row, gates: list, strips: list, bus_y: dict, gate_span: dict,
             implant: str, tap_implant: str, body: str = DUMMY) -> dict:
    """One row, diffusion from y = 0 to the finger width, as the top row of the cell.

    Below the diffusion each strip's met1 runs down to a via1 at bus_y[its net].
    Above: a poly contact on every gate, a met1 stub from it up to its met2
    gate bus (gate_span: net -> x range, nearest bus first), the dummies'
    stubs (gate net `body`) up to the body tap strap. Returns the gate buses,
    the tap and its met1.
    """
    def R(name, a, b, c, e):
        return rect(cell, name, a, b, c, e)

    yd, yt = 0, row.wf
    for lo, hi in row.diffs:
        R("diff", lo, yd, hi, yt)

    # SOURCE AND DRAIN STRIPS
    m1_top, pc_y = strip_contacts(cell, row.strips, yd, yt)
    half = T.VIA1 // 2 + T.M1_ENC_VIA1
    for sx, net in zip(row.strips, strips):
        xc, yc = sx + T.LICON // 2, bus_y[net]
        R("met1", xc - half, yc - T.VIA1 // 2 - T.M1_ENC_VIA1_1D, xc + half, m1_top)
        R("via1", xc - T.VIA1 // 2, yc - T.VIA1 // 2, xc + T.VIA1 // 2, yc + T.VIA1 // 2)

    # GATE CONTACTS
    for g in row.gates:
        R("poly", g, yd - T.POLY_ENDCAP, g + row.gl, pc_y + T.LICON + T.POLY_ENC_LICON)
    R("npc", row.pads[0] - T.NPC_ENC_PC, pc_y - T.NPC_ENC_PC,
      row.pads[-1] + T.LICON + T.NPC_ENC_PC, pc_y + T.LICON + T.NPC_ENC_PC)
    pad_w = T.LICON + 2 * T.LI_ENC_LICON_1D
    pad_lo, pad_hi = grow_to_area(pc_y, pc_y + T.LICON, pad_w, T.LI_AREA)
    pad_hi = pc_y + (pad_hi - pad_lo)           # grown upward, off the strips' li
    for x in row.pads:
        R("licon", x, pc_y, x + T.LICON, pc_y + T.LICON)
        R("li", x - T.LI_ENC_LICON_1D, pc_y, x + T.LICON + T.LI_ENC_LICON_1D, pad_hi)
        R("mcon", x, pc_y, x + T.MCON, pc_y + T.MCON)

    # GATE BUSES
    bus_lo = pc_y + T.MCON + T.M1_ENC_MCON
    gate_bus = {}
    for k, (net, (x_lo, x_hi)) in enumerate(gate_span.items()):
        lo = bus_lo + k * BUS_PITCH
        gate_bus[net] = R("met2", x_lo, lo, x_hi, lo + BUS_H)
    stub_top = {net: b.center().y + T.VIA1 // 2 + T.M1_ENC_VIA1_1D for net, b in gate_bus.items()}

    # BODY TAP
    tap_m1_lo = snap_up(max(stub_top.values()) + T.M1_S)
    tap, tap_m1 = tap_strap(cell, row.x0, row.x1, tap_m1_lo + T.M1_ENC_MCON)
    if tap.bottom - yd > T.LU_TAP_DIST:
        raise ValueError(f"a finger of {T.um(row.wf):g} um puts the far diffusion edge "
                         f"{T.um(tap.bottom - yd):g} um from the body tap, past LU.2/LU.3")

    # GATE STUBS
    for x, net in zip(row.pads, gates):
        xc = x + T.LICON // 2
        top = tap_m1.top if net == body else stub_top[net]
        R("met1", x - T.M1_ENC_MCON_1D, pc_y - T.M1_ENC_MCON, x + T.MCON + T.M1_ENC_MCON_1D, top)
        if net != body:
            yc = gate_bus[net].center().y
            R("via1", xc - T.VIA1 // 2, yc - T.VIA1 // 2, xc + T.VIA1 // 2, yc + T.VIA1 // 2)

    # IMPLANTS AND MARKERS
    R(implant, 0, yd - T.SDM_ENC_DIFF, row.cell_w, yt + T.SDM_ENC_DIFF)
    R(tap_implant, 0, tap.bottom - T.SDM_ENC_DIFF, row.cell_w, tap.top + T.SDM_ENC_DIFF)
    R("lvtn", 0, yd - T.LVTN_ENC_GATE, row.cell_w, yt + T.LVTN_ENC_GATE)
    return {"gate_bus": gate_bus, "tap": tap, "tap_met1": tap_m1}


# BUSES AND STRAPS
def bus_centres(stack: list) -> tuple:
    """y of each bus of a stack listed top down from y = -200, and twice the
    line about which the second row is turned over.

    stack: (net, row) of each bus, row 0 or 1, or None for a bus both rows reach.
    """
    # where a bus of row 1 meets one of row 2, the two rows' strips of one column
    # end at neighbouring vias, so their met1 needs a wider step there
    step = snap_up(max(BUS_PITCH, T.VIA1 + 2 * T.M1_ENC_VIA1_1D + T.M1_S))
    centre, y = {}, -200
    for i, key in enumerate(stack):
        if i and {stack[i - 1][1], key[1]} == {0, 1}:
            y -= step - BUS_PITCH
        centre[key] = y
        y -= BUS_PITCH
    return centre, centre[stack[0]] + centre[stack[-1]]


def strap_columns(left: list, right: list, cell_w: int) -> dict:
    """x of the via2 column of each strapped net, `left` from the left side in, `right` from the right."""
    via2_x = {}
    for side, nets in (("left", left), ("right", right)):
        for i, net in enumerate(nets):
            x = T.EDGE_KEEPOUT + T.M3_ENC_VIA2 + i * STRAP_PITCH
            via2_x[net] = x if side == "left" else cell_w - x - T.VIA2
    return via2_x


def reach(via2_x: dict, net: str, lo: int, hi: int) -> tuple:
    """[lo, hi] widened to land a via2 in the net's strap column, if it has one."""
    if net in via2_x:
        xc = via2_x[net] + T.VIA2 // 2
        half = T.VIA2 // 2 + T.M2_ENC_VIA2_1D
        lo, hi = min(lo, xc - half), max(hi, xc + half)
    return lo, hi


def draw_bus(cell: kdb.Cell, net: str, xs: list, yc: int, via2_x: dict) -> kdb.Box:
    """A met2 bus centred on yc over via1s centred at xs, out to the net's strap column."""
    half = T.VIA1 // 2 + T.M2_ENC_VIA1_1D
    lo, hi = reach(via2_x, net, min(xs) - half, max(xs) + half)
    return rect(cell, "met2", lo, yc - BUS_H // 2, hi, yc + BUS_H // 2)


def draw_strap(cell: kdb.Cell, x: int, ys: list) -> kdb.Box:
    """A met3 strap down a via2 column at x, a via2 on each bus centred at ys."""
    for yc in ys:
        rect(cell, "via2", x, yc - T.VIA2 // 2, x + T.VIA2, yc + T.VIA2 // 2)
    return rect(cell, "met3", x - T.M3_ENC_VIA2, min(ys) - T.VIA2 // 2 - T.M3_ENC_VIA2,
                x + T.VIA2 + T.M3_ENC_VIA2, max(ys) + T.VIA2 // 2 + T.M3_ENC_VIA2)


def draw_row_turned(cell: kdb.Cell, axis2: int, row: Row, gates: list, strips: list, bus_y: dict,
                    gate_span: dict, implant: str, tap_implant: str, body: str = DUMMY) -> dict:
    """draw_row's row turned over about y = axis2 / 2, its buses at bus_y: its
    gate buses and tap then lie below the diffusion. Returns what draw_row does."""
    lower = cell.layout().create_cell(cell.name + "_row2")
    mirrored = {net: axis2 - y for net, y in bus_y.items()}
    drawn = draw_row(lower, row, gates, strips, mirrored, gate_span, implant, tap_implant, body)
    t2 = kdb.Trans(kdb.Trans.M0, kdb.Vector(0, axis2))
    cell.insert(kdb.CellInstArray(lower.cell_index(), t2))
    cell.flatten(True)
    return {key: (t2 * v if isinstance(v, kdb.Box) else {n: t2 * b for n, b in v.items()})
            for key, v in drawn.items()}


def swap_sides(net: str) -> str:
    return net.translate(str.maketrans("AB", "BA"))


def draw_pair(cell: kdb.Cell, d: PairDescription) -> dict:
    """Draw the pair of `d` into `cell`, boundary's lower left at (0, 0).

    One row: gate buses and body tap above the diffusion, source and drain
    buses below. Two rows: the second is the first mirrored under the bus
    stack, its gate buses and tap at the bottom. Each row reaches only its own
    buses and a common source bus in the middle, so strips of the two rows in
    one column never meet; met3 straps beyond the row ends join the two rows'
    buses of each other net, those of A on the left and of B on the right.
    Returns the boundary and one bus of each port.
    """
    k = d.unit.kind
    plans = [plan_row(d, units) for units in d.rows]
    n = len(plans[0][0])
    if any(len(g) != n for g, _ in plans):
        raise ValueError(f"pattern {d.pattern!r}: the rows have unequal gate counts")
    implant, tap_implant = ("nsdm", "psdm") if k.polarity == "n" else ("psdm", "nsdm")
    sources = ["S"] if d.sources == "common" else ["SA", "SB"]
    two = len(plans) == 2

    # BUS STACK, TOP DOWN
    if two:
        nearest = ["DA", "DB", *sources]            # row 1, nearest first; row 2 the mirror
        shared = [n for n in nearest if n == "S"]
        stack = [(n, 0) for n in nearest if n not in shared] + [(n, None) for n in shared] + \
                list(reversed([(swap_sides(n), 1) for n in nearest if n not in shared]))
    else:
        stack = [(n, 0) for n in [*sources, "DA", "DB"]]
    centre, axis2 = bus_centres(stack)

    def row_buses(r):
        return {n: centre[(n, rr)] for (n, rr) in stack if rr in (r, None)}

    # STRAPS
    joined = ["GA", "GB"] + [n for n, rr in stack if rr == 0] if two else []
    per_side = {side: [n for n in joined if n.endswith(side)] for side in "AB"}
    margin = max((len(v) for v in per_side.values()), default=0) * STRAP_PITCH
    row = Row(d, n, margin)
    via2_x = strap_columns(per_side["A"], per_side["B"], row.cell_w)

    def R(name, a, b, c, e):
        return rect(cell, name, a, b, c, e)

    # ROWS
    gate_span = {net: reach(via2_x, net, row.x0 + 15, row.x1 - 15) for net in ("GA", "GB")}
    geo = [draw_row(cell, row, *plans[0], row_buses(0), gate_span, implant, tap_implant)]
    if two:
        geo.append(draw_row_turned(cell, axis2, row, *plans[1], row_buses(1), gate_span,
                                   implant, tap_implant))

    # SOURCE AND DRAIN BUSES
    bus = {}
    for net, r in stack:
        xs = [sx + T.LICON // 2 for rr, (_, row_strips) in enumerate(plans) if r in (rr, None)
              for sx, nn in zip(row.strips, row_strips) if nn == net]
        bus.setdefault(net, []).append(draw_bus(cell, net, xs, centre[(net, r)], via2_x))

    # STRAPS BETWEEN THE ROWS
    for net, x in via2_x.items():
        boxes = [g["gate_bus"][net] for g in geo] if net in ("GA", "GB") else bus[net]
        draw_strap(cell, x, [b.center().y for b in boxes])

    # WELL
    bbox = cell.bbox()
    if k.polarity == "p":
        R("nwell", 0, bbox.bottom - T.NWELL_ENC_NTAP, row.cell_w, bbox.top + T.NWELL_ENC_NTAP)
        bbox = cell.bbox()
    boundary = kdb.Box(0, bbox.bottom, row.cell_w, bbox.top)
    boxes = {**{net: b[0] for net, b in bus.items()}, **geo[0]["gate_bus"], "B": geo[0]["tap_met1"]}

    # GUARD RINGS
    if d.ring:
        rings = guard(cell, d)
        inner = rings[0]["inner_met1"]
        for g in geo:
            strap = g["tap_met1"]
            R("met1", inner.left, strap.bottom, strap.left, strap.top)
            R("met1", strap.right, strap.bottom, inner.right, strap.top)
        boundary = rings[-1]["outline"]
        boxes.update(zip(d.bodies, (r["met1"]["top"] for r in rings)))

    R("boundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    t = kdb.Trans(kdb.Vector(-boundary.left, -boundary.bottom))
    cell.transform(t)
    return {"boundary": t * boundary, **{name: t * b for name, b in boxes.items()}}


def guard(cell: kdb.Cell, d: PairDescription) -> list:
    """The rings of `d` round everything drawn so far; the first ring's implant
    reaches in to the pair's own implants."""
    layout = cell.layout()

    def extent(names):
        box = kdb.Box()
        for name in names:
            box += cell.bbox(layout.layer(*T.layer(name)))
        return box

    drawn = [name for name in T.LAYERS if name not in ("nwell", "boundary")]
    return surround(cell, d.ring_kinds, T.to_nm(d.ring_pitch), extent(drawn), extent(("nsdm", "psdm")))


PIN_LAYER = {"DA": "met2", "GA": "met2", "SA": "met2", "DB": "met2", "GB": "met2", "SB": "met2",
             "S": "met2", "B": "met1", "SUB": "met1"}


def pair(d: PairDescription) -> Cell:
    """The pair alone: ports DA GA DB GB S B, or DA GA SA DB GB SB B with split sources."""
    layout, top = new_cell(d.name)
    geo = draw_pair(top, d)
    pins = [pin(top, n, PIN_LAYER[n], geo[n]) for n in d.ports + d.bodies]
    net = spice.subckt(d.name, d.ports + d.bodies, subckt_lines(d),
                       comment=f"{d.name}: written from its description by dhalayoutkit")
    return Cell(d.name, layout, top, net, pins)


def pair_abutted(d: PairDescription) -> Cell:
    """Two copies of the pair, boundary to boundary: each port with suffix 1 and 2, and B."""
    name = d.name + "_abut"
    layout, top, geo, shift = abut_twice(name, d, draw_pair)
    pins = pair_pins(top, geo, shift, {n: PIN_LAYER[n] for n in d.ports}, body=d.bodies[-1],
                     suffixes=("1", "2"))
    if len(d.bodies) == 2:
        # the inner rings' link crosses the outer rings' sides, so it runs in met2
        pins.insert(-1, pin(top, "B", "met2", met2_link(top, geo["B"], shift * geo["B"])))
    net = spice.subckt(name, [p.name for p in pins], subckt_lines(d, "1") + subckt_lines(d, "2"),
                       comment=f"{name}: two {d.name} abutted, written from the description by dhalayoutkit")
    return Cell(name, layout, top, net, pins)


def met2_link(cell: kdb.Cell, a: kdb.Box, b: kdb.Box) -> kdb.Box:
    """A met2 bar from the right end of met1 strap a to the left end of b, a via1 at each."""
    yc = a.center().y
    xs = (a.right - T.M1_ENC_VIA1_1D - T.VIA1, b.left + T.M1_ENC_VIA1_1D)
    for x in xs:
        rect(cell, "via1", x, yc - T.VIA1 // 2, x + T.VIA1, yc + T.VIA1 // 2)
    reach = T.VIA1 // 2 + T.M2_ENC_VIA1_1D
    return rect(cell, "met2", xs[0] - T.M2_ENC_VIA1_1D, yc - reach, xs[1] + T.VIA1 + T.M2_ENC_VIA1_1D, yc + reach)


def matched(d: PairDescription, abutted: bool = False) -> list:
    """The matched sets the geometry checks hold the cell to, by drain net."""
    if abutted:
        return [["DA1", "DB1"], ["DA2", "DB2"]]
    return [["DA", "DB"]]
