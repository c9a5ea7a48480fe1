from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from .. import netlist as spice
from ..cell import Cell, Description, abut_twice, check_types, new_cell
from ..devices.res import draw_segment, res_line
from ..route import cut_starts, pair_pins, pin, rect
from .rings import RING_CLEAR, RING_PITCH, draw_ring

T = tech

DEVICE = "res_xhigh_po"
DEFAULT_DUMMIES = 2
DUMMY = "B"                     # both ends of every dummy unit
# between two units' poly: poly.9, and m3.2 between two tracks of one level
UNIT_GAP = max(T.RES_DIFF_S, T.M3_S)
TRACK_W = 1000                  # met3 tracks joining the string
TRACK_PITCH = TRACK_W + T.M3_S
VIA2_MARGIN = max(T.M2_ENC_VIA2, T.M3_ENC_VIA2)


@dataclass(frozen=True)
class ArrayDescription:
    """Equal res_xhigh_po units of w by l in one series string from T0. Tap k is
    the node after the first taps[k] units; dummy units sit at each row end."""
    w: float
    l: float
    taps: tuple                     # unit counts from T0, increasing
    dummies: int = DEFAULT_DUMMIES  # dummy units at each end of the row
    kit: str = tech.KIT

    def __post_init__(self):
        check_types(self, ("w", "l"), ("dummies",), ("kit",))
        if not isinstance(self.taps, tuple):
            raise TypeError(f"taps must be a tuple of whole numbers (int), not {self.taps!r} "
                            f"({type(self.taps).__name__})")
        for count in self.taps:
            if isinstance(count, bool) or not isinstance(count, int):
                raise TypeError(f"taps must be a tuple of whole numbers (int), not {self.taps!r}: "
                                f"{count!r} is a {type(count).__name__}")
        self.unit                                   # the kit's widths and the length limits
        if not self.taps:
            raise ValueError("taps must name at least one tap")
        if self.taps[0] < 1:
            raise ValueError(f"taps {self.taps}: the first tap must lie at least 1 unit from T0")
        for lower, upper in zip(self.taps, self.taps[1:]):
            if upper <= lower:
                raise ValueError(f"taps {self.taps}: tap {upper} does not lie past tap {lower}")
            if (upper - lower) % 2:
                raise ValueError(f"taps {self.taps}: the {upper - lower} units from tap {lower} to "
                                 f"tap {upper} are an odd count, so they cannot sit in pairs about "
                                 "the row's centre and share its centroid")
        if self.dummies < 1:
            raise ValueError(f"dummies must be at least 1 at each row end, not {self.dummies}")

    @property
    def unit(self) -> Description:
        return Description(DEVICE, self.w, self.l, kit=self.kit)

    @property
    def units(self) -> int:
        return self.taps[-1]

    @property
    def name(self) -> str:
        name = f"{self.unit.name}_array_t{'_'.join(map(str, self.taps))}"
        if self.dummies != DEFAULT_DUMMIES:
            name += f"_d{self.dummies}"
        return name

    @property
    def ports(self) -> list:
        return ["T0"] + [f"T{count}" for count in self.taps] + ["B"]


# STRING PLAN
def node_name(d: ArrayDescription, j: int) -> str:
    """The net after the first j units: a tap's port, or an inner node of the string."""
    return f"T{j}" if j == 0 or j in d.taps else f"N{j}"


def placement(d: ArrayDescription) -> list:
    """The column of each unit in string order, columns 0 to units - 1 left to right.

    The units from one tap to the next fill the next free columns on both sides of
    the centre, so every tap's units share the row's centroid. Each group runs out
    along the side where the last one ended, then crosses once to the other side.
    """
    n = d.units

    def column(side, r):
        right = (n - 1) // 2 + r
        return right if side > 0 else n - 1 - right

    order, reach, side = [], 0, 1
    counts = [d.taps[0]] + [b - a for a, b in zip(d.taps, d.taps[1:])]
    if n % 2:
        order.append((n - 1) // 2)
        counts[0] -= 1
    for count in counts:
        half = count // 2
        if not half:
            continue
        order += [column(side, reach + i) for i in range(1, half + 1)]
        order += [column(-side, reach + i) for i in range(1, half + 1)]
        reach += half
        side = -side
    return order


def node_side(j: int) -> str:
    """Units alternate in direction, unit 1 running up from T0: odd nodes lie on top."""
    return "top" if j % 2 else "bottom"


def tracks(d: ArrayDescription) -> dict:
    """node -> (side, level, first column, last column) of the track of each node.

    Level 0 lies nearest the row. A node's track spans the columns of the units
    it joins; tracks of one side and level never share a column.
    """
    order = placement(d)
    spans = {}
    for j in range(d.units + 1):
        columns = [order[u] for u in (j - 1, j) if 0 <= u < d.units]
        spans[j] = (min(columns), max(columns))
    out = {}
    for side in ("bottom", "top"):
        ends = []                                   # last column taken on each level
        for j in sorted((j for j in spans if node_side(j) == side), key=lambda j: spans[j]):
            lo, hi = spans[j]
            level = next((k for k, end in enumerate(ends) if end < lo), len(ends))
            if level == len(ends):
                ends.append(hi)
            ends[level] = hi
            out[j] = (side, level, lo, hi)
    return out


def levels(d: ArrayDescription) -> int:
    """Track levels on each side: the same above and below, so every unit sees the same stubs."""
    return 1 + max(level for _, level, _, _ in tracks(d).values())


# NETLIST
def subckt_lines(d: ArrayDescription, suffix: str = "") -> list:
    def net(n):
        return n if n == DUMMY else n + suffix

    unit = d.unit
    lines = [res_line(f"U{u}{suffix}", unit, net(node_name(d, u - 1)), net(node_name(d, u)), DUMMY)
             for u in range(1, d.units + 1)]
    lines += [res_line(f"D{k}{suffix}", unit, DUMMY, DUMMY, DUMMY) for k in range(1, 2 * d.dummies + 1)]
    return lines


# DRAWING
def via_array(cell: kdb.Cell, name: str, box: kdb.Box, size: int, space: int, mx: int, my: int) -> None:
    xs = cut_starts(box.left + mx, box.right - mx, size, space)
    ys = cut_starts(box.bottom + my, box.top - my, size, space)
    if not xs or not ys:
        raise ValueError(f"no {name} fits in {box}")
    for x in xs:
        for y in ys:
            rect(cell, name, x, y, x + size, y + size)


def draw_array(cell: kdb.Cell, d: ArrayDescription) -> dict:
    """Draw the array of `d` into `cell`, boundary's lower left at (0, 0).

    One row of units, bodies running up, dummies at both ends. Every head
    carries the same via1 array to a met2 stub of the head's width, and every
    stub runs out through the p-tap ring to the last track level, so all units
    see one stack. Each net of the string is a met3 track on its side, reached
    by a via2 array where it crosses its units' stubs; the dummies' stubs
    land on the ring's met1 instead. Returns the boundary, each tap's track
    under its pin and the ring's bottom met1 (B).
    """
    w = T.to_nm(d.w)
    body = T.to_nm(d.l)
    pitch = w + UNIT_GAP
    n, dummies = d.units, d.dummies
    order = placement(d)
    plan = tracks(d)
    depth = levels(d)

    def R(name, a, b, c, e):
        return rect(cell, name, a, b, c, e)

    def x_of(column):                       # active columns 0..n-1, dummies beyond
        return (column + dummies) * pitch

    # UNITS
    y0 = 0
    columns = list(range(-dummies, n + dummies))
    heads = {}
    for column in columns:
        ends = draw_segment(cell, x_of(column), y0, w, body)
        heads[column] = {"bottom": ends["R0"], "top": ends["R1"]}
    y1 = ends["y1"]
    x_lo, x_hi = x_of(-dummies), x_of(n + dummies - 1) + w

    # IMPLANTS
    # one URPM, NPC and PSDM over the whole row, dummies included
    R("urpm", x_lo - T.URPM_ENC_POLY, y0 - T.URPM_ENC_POLY, x_hi + T.URPM_ENC_POLY, y1 + T.URPM_ENC_POLY)
    R("npc", x_lo - T.NPC_ENC_RES, y0 - T.NPC_ENC_RES, x_hi + T.NPC_ENC_RES, y1 + T.NPC_ENC_RES)
    psdm = R("psdm", x_lo - T.PSDM_ENC_RES, y0 - T.PSDM_ENC_RES, x_hi + T.PSDM_ENC_RES, y1 + T.PSDM_ENC_RES)

    # BODY TAP RING
    clear = T.RES_DIFF_S - RING_CLEAR
    inner = kdb.Box(x_lo, y0, x_hi, y1).enlarged(clear, clear)
    ring = draw_ring(cell, inner, "ptap", T.to_nm(RING_PITCH), psdm)
    outline = ring["outline"]

    # TRACK LEVELS
    def level_box(side, level):
        if side == "top":
            lo = outline.top + T.M3_S // 2 + level * TRACK_PITCH
            return lo, lo + TRACK_W
        hi = outline.bottom - T.M3_S // 2 - level * TRACK_PITCH
        return hi - TRACK_W, hi

    # every stub ends 20 nm past the outer track, so a via2 there keeps 85 nm of met2 along it
    reach = {"top": level_box("top", depth - 1)[1] + T.M2_ENC_VIA2_1D - T.M3_ENC_VIA2,
             "bottom": level_box("bottom", depth - 1)[0] - T.M2_ENC_VIA2_1D + T.M3_ENC_VIA2}

    # HEAD STACKS AND STUBS
    stubs = {}
    for column in columns:
        for side, head in heads[column].items():
            via_array(cell, "via1", head, T.VIA1, T.VIA1_S, T.M1_ENC_VIA1_1D, T.M1_ENC_VIA1_1D)
            if side == "top":
                stub = R("met2", head.left, head.bottom, head.right, reach["top"])
            else:
                stub = R("met2", head.left, reach["bottom"], head.right, head.top)
            stubs[(column, side)] = stub

    # DUMMIES TO THE RING
    for column in columns:
        if 0 <= column < n:
            continue
        for side in ("top", "bottom"):
            band = ring["met1"][side]
            stub = stubs[(column, side)]
            via_array(cell, "via1", kdb.Box(stub.left, band.bottom, stub.right, band.top),
                      T.VIA1, T.VIA1_S, T.M2_ENC_VIA1_1D, T.M1_ENC_VIA1)

    # TRACKS
    found = {}
    for j, (side, level, lo, hi) in plan.items():
        y_lo, y_hi = level_box(side, level)
        R("met3", x_of(lo), y_lo, x_of(hi) + w, y_hi)
        for u in (j - 1, j):
            if 0 <= u < n:
                stub = stubs[(order[u], side)]
                via_array(cell, "via2", kdb.Box(stub.left, y_lo, stub.right, y_hi),
                          T.VIA2, T.VIA2_S, VIA2_MARGIN, T.M3_ENC_VIA2)
        name = node_name(d, j)
        if name.startswith("T"):
            # the pin sits over the tap's own unit, the one between it and T0
            column = order[max(j - 1, 0)]
            found[name] = kdb.Box(x_of(column), y_lo, x_of(column) + w, y_hi)

    boundary = kdb.Box(outline.left, level_box("bottom", depth - 1)[0] - T.M3_S // 2,
                       outline.right, level_box("top", depth - 1)[1] + T.M3_S // 2)
    R("boundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    t = kdb.Trans(kdb.Vector(-boundary.left, -boundary.bottom))
    cell.transform(t)
    return {"boundary": t * boundary, "B": t * ring["met1"]["bottom"],
            **{name: t * box for name, box in found.items()}}


def resarray(d: ArrayDescription) -> Cell:
    """The array alone: ports T0, T<count> of each tap, B."""
    layout, top = new_cell(d.name)
    geo = draw_array(top, d)
    pins = [pin(top, p, "met3", geo[p]) for p in d.ports[:-1]] + [pin(top, "B", "met1", geo["B"])]
    net = spice.subckt(d.name, d.ports, subckt_lines(d),
                       comment=f"{d.name}: written from its description by dhalayoutkit")
    return Cell(d.name, layout, top, net, pins)


def resarray_abutted(d: ArrayDescription) -> Cell:
    """Two copies of the array, boundary to boundary: each tap port with suffix 1 and 2, and B."""
    name = d.name + "_abut"
    layout, top, geo, shift = abut_twice(name, d, draw_array)
    pins = pair_pins(top, geo, shift, {p: "met3" for p in d.ports[:-1]}, body="B", suffixes=("1", "2"))
    net = spice.subckt(name, [p.name for p in pins], subckt_lines(d, "1") + subckt_lines(d, "2"),
                       comment=f"{name}: two {d.name} abutted, written from the description by dhalayoutkit")
    return Cell(name, layout, top, net, pins)


def matched(d: ArrayDescription, abutted: bool = False) -> list:
    """The chains the geometry checks hold the cell to: the units between each tap and the next."""
    nets = d.ports[:-1]
    chains = [f"{a}:{b}" for a, b in zip(nets, nets[1:])]
    if abutted:
        return [[chain.replace(":", "1:") + "1" for chain in chains],
                [chain.replace(":", "2:") + "2" for chain in chains]]
    return [chains]
