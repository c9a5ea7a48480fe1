from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from .. import netlist as spice
from ..cell import Cell, Description, abut_twice, check_types, new_cell, size_tag
from ..route import label, pair_pins, pin, rect, snap_down
from .pairs import (STRAP_PITCH, Row, bus_centres, draw_bus, draw_row, draw_row_turned, draw_strap,
                    reach, strap_columns)

T = tech

MIRROR_DEVICE = "nfet_01v8_lvt"
CASCODE_DEVICE = "nfet_03v3_nvt"
DEFAULT_DUMMIES = 2
SUPPLY = "VSS"                  # sources, body and every dummy gate
# A native cascode with its gate at VSS still conducts (79 nA at tt for 4/0.5 um
# with 0.25 V on its source), so no off gate may part two branches' cascode
# sources: each run of one branch's cascode units is its own diffusion island.
ISLAND_GAP = T.MV_DIFF_S
# thin n-diffusion to thick n-diffusion: the widest of Magic's spacing and the
# HVNTM that the mask grows round the thick one
THIN_THICK_S = max(T.LV_MV_DIFF_S, T.LV_MV_NDIFF_S, T.HVNTM_ENC_NDIFF + T.HVNTM_NDIFF_S)
# the met1 links that join the source bus to both tap straps, past each row end
LINK_W = T.VIA1 + 2 * T.M1_ENC_VIA1_1D
LINK_CLEAR = T.M1_S - 15 + T.GRID  # link to row start; the first strip's met1 lies 15 nm inside the row


@dataclass(frozen=True)
class MirrorDescription:
    """A cascode current mirror of equal units, the input branch first in `ratio`.

    A mirror unit is two nfet_01v8_lvt fingers round their own drain, and each
    has a cascode unit of two nfet_03v3_nvt fingers. w and cascode_w are finger
    widths; ratio counts the units of each branch.
    """
    w: float
    l: float
    cascode_w: float
    cascode_l: float
    ratio: tuple
    dummies: int = DEFAULT_DUMMIES  # at each end of the mirror row and of each cascode island
    kit: str = tech.KIT

    def __post_init__(self):
        check_types(self, ("w", "l", "cascode_w", "cascode_l"), ("dummies",), ("kit",))
        if not isinstance(self.ratio, tuple) or \
                any(isinstance(c, bool) or not isinstance(c, int) for c in self.ratio):
            raise TypeError(f"ratio must be a tuple of whole numbers (int), not {self.ratio!r} "
                            f"({type(self.ratio).__name__})")
        T.check_kit(self.kit)
        self.unit
        self.cascode
        if T.to_nm(self.l) < T.LICON + 2 * T.POLY_ENC_LICON_1D:
            raise ValueError(f"{MIRROR_DEVICE}: L {self.l} um is under "
                             f"{T.um(T.LICON + 2 * T.POLY_ENC_LICON_1D):g} um, the narrowest gate "
                             "that carries its own poly contact")
        if len(self.ratio) < 2:
            raise ValueError(f"ratio {self.ratio}: a mirror has an input branch and at least one output")
        if min(self.ratio) < 1:
            raise ValueError(f"ratio {self.ratio}: every branch needs at least 1 unit")
        odd = [name for name, count in zip(self.drains, self.ratio) if count % 2]
        if len(odd) > 1:
            doubled = tuple(2 * c for c in self.ratio)
            raise ValueError(f"ratio {self.ratio}: {' and '.join(odd)} have an odd unit count, and a "
                             f"row symmetric about its centre holds one such branch at most; "
                             f"doubling every count gives {doubled}")
        if self.dummies < 1:
            raise ValueError(f"dummies must be at least 1 at each row end, not {self.dummies}")

    @property
    def unit(self) -> Description:
        return Description(MIRROR_DEVICE, self.w, self.l, 2, kit=self.kit)

    @property
    def cascode(self) -> Description:
        return Description(CASCODE_DEVICE, self.cascode_w, self.cascode_l, 2, kit=self.kit)

    @property
    def name(self) -> str:
        name = (f"{MIRROR_DEVICE}_w{size_tag(self.w)}_l{size_tag(self.l)}_nvt_w{size_tag(self.cascode_w)}"
                f"_l{size_tag(self.cascode_l)}_mirror_{'_'.join(map(str, self.ratio))}")
        if self.dummies != DEFAULT_DUMMIES:
            name += f"_d{self.dummies}"
        return name

    @property
    def drains(self) -> list:
        """The cascode drain of each branch: IN, then OUT, or OUT1 to OUTn."""
        outputs = len(self.ratio) - 1
        return ["IN"] + (["OUT"] if outputs == 1 else [f"OUT{k}" for k in range(1, outputs + 1)])

    @property
    def internal(self) -> list:
        """Each branch's mirror drain, its cascode's source."""
        return ["N" + net for net in self.drains]

    @property
    def ports(self) -> list:
        return self.drains + ["VC", SUPPLY]

    @property
    def order(self) -> list:
        """The branch of each unit along both rows, left to right: a palindrome.

        Each branch puts half its units on each side of the centre, spread
        evenly along the half; a branch with an odd count takes the centre.
        """
        halves = [count // 2 for count in self.ratio]
        placed = [0] * len(halves)
        half = []
        for _ in range(sum(halves)):
            branch = min((b for b in range(len(halves)) if placed[b] < halves[b]),
                         key=lambda b: (placed[b] + 0.5) / halves[b])
            placed[branch] += 1
            half.append(branch)
        centre = [b for b, count in enumerate(self.ratio) if count % 2]
        return half[::-1] + centre + half


# ROW PLANS
def runs(order: list) -> list:
    """(branch, units) of each run of one branch along the row."""
    found = []
    for branch in order:
        if found and found[-1][0] == branch:
            found[-1][1] += 1
        else:
            found.append([branch, 1])
    return [tuple(run) for run in found]


def mirror_plan(d: MirrorDescription) -> tuple:
    """Gate nets and strip nets of the mirror row, one continuous diffusion.

    A unit is VSS g N g VSS, and an off gate parts each unit from the next.
    """
    # Every source strip then carries one finger's current. Shared strips would
    # carry two, except the outermost, so the end fingers would see half the
    # source drop of the rest, and so carry more current.
    gates, strips = [SUPPLY] * d.dummies, [SUPPLY] * (d.dummies + 1)
    for k, branch in enumerate(d.order):
        if k:
            gates.append(SUPPLY)
            strips.append(SUPPLY)
        gates += ["IN", "IN"]
        strips += [d.internal[branch], SUPPLY]
    gates += [SUPPLY] * d.dummies
    strips += [SUPPLY] * d.dummies
    return gates, strips


def cascode_plan(d: MirrorDescription) -> list:
    """(gate nets, strip nets) of each cascode island, left to right.

    An island holds one run of a branch's units, N g D g N, with dummies at both
    ends whose strips all sit on the island's N, so they carry no current.
    """
    islands = []
    for branch, units in runs(d.order):
        drain, source = d.drains[branch], d.internal[branch]
        gates, strips = [SUPPLY] * d.dummies, [source] * (d.dummies + 1)
        for _ in range(units):
            gates += ["VC", "VC"]
            strips += [drain, source]
        gates += [SUPPLY] * d.dummies
        strips += [source] * d.dummies
        islands.append((gates, strips))
    return islands


# NETLIST
def devices(d: MirrorDescription) -> list:
    """(instance, drain, gate, source, unit, w, {nf, m, ad, as, pd, ps}) of each
    distinct device, the mirror row's first.

    A branch is one instance of its unit, two fingers of w each, with m = its
    unit count; the dummies of a row are one device of all their fingers.
    """
    # The kit model shifts Vth at its corners by a term in the instance's whole
    # w, so 4 units written as one device of 40 um would not carry 4 times the
    # current of one unit of 10 um (0.42 % short at ff, -40 C: study/model_width_term.sp).
    out, dummies = [], 0
    for islands, unit, drains, kind in (([mirror_plan(d)], d.unit, d.internal, "M"),
                                        (cascode_plan(d), d.cascode, d.drains, "C")):
        def key(gate, left, right):
            if gate == SUPPLY:
                return (left, gate, right) if left <= right else (right, gate, left)
            drain = left if left in drains else right
            return (drain, gate, right if drain == left else left)

        for (drain, gate, source), rec in spice.finger_sums(islands, unit.w, key).items():
            if gate == SUPPLY:
                dummies += 1
                out.append((f"DUM{dummies}", drain, gate, source, unit, unit.w * rec["nf"],
                            {**rec, "m": 1}))
                continue
            branch = drains.index(drain)
            units = d.ratio[branch]
            if rec["nf"] != 2 * units:
                raise AssertionError(f"{d.name}: {rec['nf']} fingers drawn for {units} units of {drain}")
            per_unit = {k: v / units for k, v in rec.items()}
            per_unit.update(nf=2, m=units)
            out.append((kind + d.drains[branch], drain, gate, source, unit, 2 * unit.w, per_unit))
    return out


def subckt_lines(d: MirrorDescription, suffix: str = "") -> list:
    f = spice.fmt

    def net(n):
        return n if n == SUPPLY else n + suffix

    return [f"X{instance}{suffix} {net(drain)} {net(gate)} {net(source)} {SUPPLY} {unit.kind.model} "
            f"w={f(w)} l={f(unit.l)} nf={rec['nf']} m={rec['m']} "
            + " ".join(f"{k}={f(rec[k])}" for k in ("ad", "as", "pd", "ps"))
            for instance, drain, gate, source, unit, w, rec in devices(d)]


# DRAWING
def draw_mirror(cell: kdb.Cell, d: MirrorDescription) -> dict:
    """Draw the mirror of `d` into `cell`, boundary's lower left at (0, 0).

    From the top down: the cascode row's tap and VC bus, its islands, the
    cascode buses (drains, then internal nets), the mirror buses (internal
    nets, then VSS), the mirror row turned over, its IN gate bus and tap. Both
    rows are centred on one axis. Met3 straps past the row ends join each
    internal net's two buses and the IN drain bus to the mirror's gate bus,
    IN's on the left with the input's internal net, the outputs' on the right.
    A met1 link past each row end joins the VSS bus to both tap straps.
    Returns the boundary, each port's bus or strap, and each internal net's bus.
    """
    mirror_gates, mirror_strips = mirror_plan(d)
    islands = cascode_plan(d)
    cascode_gates = [g for gates, _ in islands for g in gates]
    cascode_strips = [s for _, strips in islands for s in strips]
    breaks, count = [], 0
    for gates, _ in islands[:-1]:
        count += len(gates)
        breaks.append(count)

    # BUS STACK, TOP DOWN
    stack = [(net, 0) for net in d.drains + d.internal] + \
            [(net, 1) for net in reversed([SUPPLY] + d.internal)]
    centre, axis2 = bus_centres(stack)

    def row_buses(r):
        return {net: centre[(net, rr)] for net, rr in stack if rr == r}

    # ROWS ON ONE AXIS
    left, right = ["IN", d.internal[0]], d.internal[1:]
    margin = max(max(len(left), len(right)) * STRAP_PITCH, LINK_W + LINK_CLEAR)
    plans = [(d.cascode, len(cascode_gates), breaks), (d.unit, len(mirror_gates), ())]
    widths = [Row(unit, n, 0, brk, ISLAND_GAP).x1 - T.EDGE_KEEPOUT for unit, n, brk in plans]
    widest = max(widths)
    rows = [Row(unit, n, margin + snap_down((widest - w) // 2), brk, ISLAND_GAP)
            for (unit, n, brk), w in zip(plans, widths)]
    cell_w = 2 * (T.EDGE_KEEPOUT + margin) + widest
    for row in rows:
        row.cell_w = cell_w                          # implants reach both sides
    cascode_row, mirror_row = rows
    via2_x = strap_columns(left, right, cell_w)

    cascode = draw_row(cell, cascode_row, cascode_gates, cascode_strips, row_buses(0),
                       {"VC": (cascode_row.x0 + 15, cascode_row.x1 - 15)}, "nsdm", "psdm", SUPPLY)
    mirror = draw_row_turned(cell, axis2, mirror_row, mirror_gates, mirror_strips, row_buses(1),
                             {"IN": reach(via2_x, "IN", mirror_row.x0 + 15, mirror_row.x1 - 15)},
                             "nsdm", "psdm", SUPPLY)

    # SUPPLY LINKS
    link_left = min(r.x0 for r in rows) - LINK_CLEAR - LINK_W
    links = [link_left, cell_w - link_left - LINK_W]
    lower, upper = mirror["tap_met1"], cascode["tap_met1"]
    for x in links:
        rect(cell, "met1", x, lower.bottom, x + LINK_W, upper.top)
        for strap in (lower, upper):
            if x < strap.left:
                rect(cell, "met1", x, strap.bottom, strap.left, strap.top)
            else:
                rect(cell, "met1", strap.right, strap.bottom, x + LINK_W, strap.top)
        xc, yc = x + LINK_W // 2, centre[(SUPPLY, 1)]
        rect(cell, "via1", xc - T.VIA1 // 2, yc - T.VIA1 // 2, xc + T.VIA1 // 2, yc + T.VIA1 // 2)

    # BUSES
    bus = {}
    for net, r in stack:
        row, nets = (cascode_row, cascode_strips) if r == 0 else (mirror_row, mirror_strips)
        xs = [sx + T.LICON // 2 for sx, n in zip(row.strips, nets) if n == net]
        if net == SUPPLY:
            xs += [x + LINK_W // 2 for x in links]
        bus[(net, r)] = draw_bus(cell, net, xs, centre[(net, r)], via2_x)

    # SOURCE BUS STRAP
    # met3 over the mirror's buses, on the VSS bus at every gate. The VSS bus is
    # fed only at its ends, so alone it would rise towards the middle, where
    # the centre units' sources would sit higher than the outer units'.
    supply = bus[(SUPPLY, 1)]
    yc = supply.center().y
    top = bus[(d.internal[-1], 1)].top
    rect(cell, "met3", mirror_row.x0, yc - T.VIA2 // 2 - T.M3_ENC_VIA2, mirror_row.x1, top)
    for g in mirror_row.gates:
        x = snap_down(g + (mirror_row.gl - T.VIA2) // 2)
        rect(cell, "via2", x, yc - T.VIA2 // 2, x + T.VIA2, yc + T.VIA2 // 2)

    # STRAPS BETWEEN THE ROWS
    for net, x in via2_x.items():
        lower_bus = mirror["gate_bus"]["IN"] if net == "IN" else bus[(net, 1)]
        draw_strap(cell, x, [bus[(net, 0)].center().y, lower_bus.center().y])

    # THICK OXIDE AND NATIVE MARKER
    # HVI ends under the cascode row; the bus stack keeps the mirror row far
    # past the thin to thick oxide spacings (THIN_THICK_S, T.HVI_DIFF_S)
    rect(cell, "lvid", 0, -T.LVTN_ENC_GATE, cell_w, cascode_row.wf + T.LVTN_ENC_GATE)
    bbox = cell.bbox()
    hvi = rect(cell, "hvi", 0, -T.HVI_ENC_DIFF, cell_w, bbox.top + T.HVI_ENC_DIFF)

    boundary = rect(cell, "boundary", 0, bbox.bottom, cell_w, hvi.top)
    boxes = {**{net: bus[(net, 0)] for net in d.drains + d.internal},
             "VC": cascode["gate_bus"]["VC"], SUPPLY: lower}
    t = kdb.Trans(kdb.Vector(0, -boundary.bottom))
    cell.transform(t)
    return {"boundary": t * boundary, **{name: t * b for name, b in boxes.items()}}


def pin_layer(net: str) -> str:
    return "met1" if net == SUPPLY else "met2"


def mirror(d: MirrorDescription) -> Cell:
    """The mirror alone: ports IN, each output, VC and VSS; each internal net labelled."""
    layout, top = new_cell(d.name)
    geo = draw_mirror(top, d)
    pins = [pin(top, n, pin_layer(n), geo[n]) for n in d.ports]
    for net in d.internal:
        label(top, net, "met2", geo[net])
    net = spice.subckt(d.name, d.ports, subckt_lines(d),
                       comment=f"{d.name}: written from its description by dhalayoutkit")
    return Cell(d.name, layout, top, net, pins)


def mirror_abutted(d: MirrorDescription) -> Cell:
    """Two copies of the mirror, boundary to boundary: each port with suffix 1 and 2, and VSS."""
    name = d.name + "_abut"
    layout, top, geo, shift = abut_twice(name, d, draw_mirror)
    pins = pair_pins(top, geo, shift, {n: pin_layer(n) for n in d.ports if n != SUPPLY}, body=SUPPLY,
                     suffixes=("1", "2"))
    for suffix, t in (("1", kdb.Trans()), ("2", shift)):
        for net in d.internal:
            label(top, net + suffix, "met2", t * geo[net])
    net = spice.subckt(name, [p.name for p in pins], subckt_lines(d, "1") + subckt_lines(d, "2"),
                       comment=f"{name}: two {d.name} abutted, written from the description by dhalayoutkit")
    return Cell(name, layout, top, net, pins)


def matched(d: MirrorDescription, abutted: bool = False) -> list:
    """The matched sets the geometry checks hold the cell to: the mirror units by
    their drains with their gates on IN, the cascode units by theirs on VC."""
    copies = ("1", "2") if abutted else ("",)
    return [entry for suffix in copies for entry in (
        {"nets": [n + suffix for n in d.internal], "gate": "IN" + suffix},
        {"nets": [n + suffix for n in d.drains], "gate": "VC" + suffix})]
