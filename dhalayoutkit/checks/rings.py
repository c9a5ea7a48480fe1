from dataclasses import dataclass

import klayout.db as kdb

from dhalayoutkit import tech
from dhalayoutkit.checks.geometry import CheckError, read_cell

KINDS = ("nwell", "ptap")
IMPLANT = {"nwell": "nsdm", "ptap": "psdm"}
STRAPS = ("li", "met1")
SLACK_NM = tech.GRID        # a gap may exceed the pitch by one grid step
# A cut counts on a hole's path within this of it. The narrowest tap band is
# 290 nm (licon and its enclosure), so a neighbouring ring's cuts lie at least
# 290 nm off the path, and a second row of cuts about as far.
ON_PATH_NM = 50


@dataclass(frozen=True)
class Gap:
    span: int               # half nm along the path, so a whole number
    start: tuple            # cut centres (x, y), nm
    end: tuple
    hole: kdb.Box           # the tap hole whose path it lies on

    @property
    def width(self) -> float:
        return self.span / 2


@dataclass(frozen=True)
class Ring:
    kind: str
    pitch: int              # nm, stated
    loops: int              # tap polygons with a hole
    holes: tuple            # bounding boxes of the tap holes
    gates: int              # MOS gates and resistor bodies in the cell
    stray: kdb.Box          # bounding box of their area outside every hole, or None
    open_straps: tuple      # (layer, hole box) for each strap not closed round a hole
    gaps: tuple             # the widest gap of each hole
    bare: tuple             # holes with no cut on their path

    def tap_closed(self) -> int:
        return int(self.loops > 0 and self.stray is None)

    def strap_closed(self) -> int:
        return int(self.loops > 0 and not self.open_straps)

    def widest(self):
        if not self.loops or self.bare:
            return None
        return max(self.gaps, key=lambda gap: gap.span)

    def margin_half(self):
        """Pitch and slack less the widest gap, in half nm: integers compared, no rounding."""
        widest = self.widest()
        return None if widest is None else 2 * (self.pitch + SLACK_NM) - widest.span

    def margin(self):
        half = self.margin_half()
        return None if half is None else half / 2


# TAP LOOPS
def tap_region(layers: dict, kind: str) -> kdb.Region:
    tap = layers["tap"] & layers[IMPLANT[kind]]
    if kind == "nwell":
        return (tap & layers["nwell"]).merged()
    return (tap - layers["nwell"]).merged()


def hole_polygons(polygon: kdb.Polygon) -> list:
    return [kdb.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def filled(polygons: list) -> kdb.Region:
    region = kdb.Region()
    for polygon in polygons:
        region.insert(polygon)
    return region.merged()


def open_straps(layers: dict, loops: kdb.Region, holes: list) -> list:
    found = []
    for name in STRAPS:
        strap = (layers[name] & loops).merged()
        inside = filled([hole for polygon in strap.each() for hole in hole_polygons(polygon)])
        for hole in holes:
            if not (kdb.Region(hole) - inside).is_empty():
                found.append((name, hole.bbox()))
    return found


# CONTACT PITCH
# Lengths below are in half nm, so a cut centre is an integer point.
def chebyshev(point: tuple, contour: list) -> int:
    """Distance in x or y, whichever is larger, from a point outside a Manhattan contour."""
    px, py = point
    best = None
    for (x0, y0), (x1, y1) in zip(contour, contour[1:] + contour[:1]):
        if y0 == y1:
            across, along = abs(py - y0), max(min(x0, x1) - px, 0, px - max(x0, x1))
        else:
            across, along = abs(px - x0), max(min(y0, y1) - py, 0, py - max(y0, y1))
        distance = max(across, along)
        best = distance if best is None else min(best, distance)
    return best


def position(point: tuple, contour: list) -> int:
    """How far along the contour, from its first point, the point nearest to it lies."""
    # Integers throughout: a float position gave a gap of exactly 505 nm as
    # 505.0000000000002, which failed a ring that sat at its limit.
    px, py = point
    best, walked = None, 0
    for (x0, y0), (x1, y1) in zip(contour, contour[1:] + contour[:1]):
        length = abs(x1 - x0) + abs(y1 - y0)
        if not length:
            continue
        if y0 == y1:
            x, y = min(max(px, min(x0, x1)), max(x0, x1)), y0
        else:
            x, y = x0, min(max(py, min(y0, y1)), max(y0, y1))
        distance = (x - px) ** 2 + (y - py) ** 2
        if best is None or distance < best[0]:
            best = (distance, walked + abs(x - x0) + abs(y - y0))
        walked += length
    return best[1]


def widest_gap(hole: kdb.Polygon, centres: list, where: str):
    """The widest gap between neighbouring cuts on the path round one hole, or None without a cut."""
    box = hole.bbox()
    if not hole.is_rectilinear():
        raise CheckError(f"{where}: the tap hole at {box} nm is not Manhattan, "
                         "and only Manhattan rings are measured for contact pitch")
    contour = [(p.x, p.y) for p in hole.transformed(kdb.ICplxTrans(2.0)).each_point_hull()]
    distances = [chebyshev(centre, contour) for centre in centres]
    if not distances:
        return None

    # The path runs through the nearest cuts, at their distance from the hole
    # in x or y, so its corners are square like the ring's.
    offset = min(distances)
    path = kdb.Region(kdb.Polygon([kdb.Point(x, y) for x, y in contour])).sized(offset)
    polygons = list(path.each())
    if len(polygons) != 1 or polygons[0].holes():
        raise CheckError(f"{where}: the path of the cuts round the tap hole at {box} nm "
                         "is not one simple loop")
    route = [(p.x, p.y) for p in polygons[0].each_point_hull()]
    perimeter = sum(abs(x1 - x0) + abs(y1 - y0)
                    for (x0, y0), (x1, y1) in zip(route, route[1:] + route[:1]))

    on_path = sorted((position(centre, route), centre)
                     for centre, distance in zip(centres, distances)
                     if distance - offset <= 2 * ON_PATH_NM)
    widest = None
    for index, (at, centre) in enumerate(on_path):
        if index + 1 < len(on_path):
            following, after = on_path[index + 1]
        else:
            following, after = on_path[0][0] + perimeter, on_path[0][1]
        if widest is None or following - at > widest[0]:
            widest = (following - at, centre, after)
    width, start, end = widest
    return Gap(width, (start[0] / 2, start[1] / 2), (end[0] / 2, end[1] / 2), box)


# ONE RING
def measure_ring(layers: dict, kind: str, pitch: int, where: str) -> Ring:
    region = tap_region(layers, kind)
    if region.is_empty():
        place = "in nwell" if kind == "nwell" else "outside nwell"
        raise CheckError(f"{where}: the {kind} ring has no tap ({IMPLANT[kind]} tap {place}) "
                         "in the GDS")

    loops = kdb.Region()
    for polygon in region.each():
        if polygon.holes():
            loops.insert(polygon)
    holes = [hole for polygon in loops.each() for hole in hole_polygons(polygon)]

    gates = ((layers["poly"] & layers["diff"]) + (layers["poly"] & layers["polyres"])).merged()
    outside = gates - filled(holes)
    stray = None if outside.is_empty() else outside.bbox()

    gaps, bare = [], []
    licon = layers["licon"].merged()
    for polygon in loops.each():
        cuts = licon.inside(kdb.Region(polygon))
        centres = [(box.left + box.right, box.bottom + box.top)
                   for box in (cut.bbox() for cut in cuts.each())]
        for hole in hole_polygons(polygon):
            gap = widest_gap(hole, centres, where)
            if gap is None:
                bare.append(hole.bbox())
            else:
                gaps.append(gap)

    return Ring(kind, pitch, loops.count(), tuple(hole.bbox() for hole in holes),
                gates.count(), stray, tuple(open_straps(layers, loops, holes)),
                tuple(gaps), tuple(bare))


def measure(gds, cell_name: str, rings: list) -> list:
    where = f"cell {cell_name} of {gds}"
    # A region read from a cell stays tied to its layout, which must outlive it.
    layout, cell = read_cell(gds, cell_name)
    layers = {name: kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))
              for name in ("tap", "nwell", "nsdm", "psdm", "diff", "poly", "polyres", "licon")
              + STRAPS}
    return [measure_ring(layers, ring["kind"], ring["pitch_nm"], where) for ring in rings]


def judge(found: list) -> list:
    """(ring, figure, value) for every figure past its limit; value None where none was measured."""
    failures = []
    for ring in found:
        if ring.tap_closed() < 1:
            failures.append((ring, "ring_tap_closed", ring.tap_closed()))
        if ring.strap_closed() < 1:
            failures.append((ring, "ring_strap_closed", ring.strap_closed()))
        half = ring.margin_half()
        if half is None or half < 0:
            failures.append((ring, "ring_pitch_margin_nm", ring.margin()))
    return failures
