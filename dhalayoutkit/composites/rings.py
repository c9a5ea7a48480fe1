import klayout.db as kdb

from .. import tech
from ..route import rect, snap_down

T = tech

RING_KINDS = ("ptap", "nwell")
RING_PITCH = 0.5                # um, licon centre to centre along the loop
# Each band is wide enough that a cut at a corner, with tap, li or met1 on only
# two of its sides along the loop, still has the directional enclosure all round.
TAP_BAND = T.LICON + 2 * T.TAP_ENC_LICON
LI_BAND = T.LICON + 2 * T.LI_ENC_LICON_1D
M1_BAND = T.MCON + 2 * T.M1_ENC_MCON_1D
# the tap keeps this far beyond whatever it guards: a tap or diffusion of the
# guarded cell sits at least SDM_ENC_DIFF inside its implant, so 150 more keeps difftap.3
RING_CLEAR = T.DIFF_S - T.SDM_ENC_DIFF + 5
# The implant, and the boundary of a cell that the ring closes, lie this far
# beyond the tap. Two such cells abutted then keep difftap.3, and their
# implants meet instead of leaving a gap under nsdm.1/psdm.1.
EDGE = {"ptap": max(T.ABUT_HALF_SPACE, T.SDM_ENC_DIFF), "nwell": T.NWELL_ENC_NTAP}
IMPLANT = {"ptap": "psdm", "nwell": "nsdm"}
RING_NAMES = {"": (), "ptap": ("ptap",), "nwell": ("nwell",), "nwell+ptap": ("nwell", "ptap")}


def check_pitch(pitch: float) -> int:
    nm = T.to_nm(pitch)
    if nm < T.LICON + T.LICON_S or nm < T.MCON + T.MCON_S:
        raise ValueError(f"ring pitch {pitch} um is under "
                         f"{T.um(max(T.LICON + T.LICON_S, T.MCON + T.MCON_S)):g} um, "
                         "the closest that licon and mcon cuts may sit")
    return nm


# DRAWING
def sides(c: kdb.Box, half: int) -> dict:
    """The four sides of a band of width 2 half centred on the rectangle c."""
    return {"bottom": (c.left - half, c.bottom - half, c.right + half, c.bottom + half),
            "top": (c.left - half, c.top - half, c.right + half, c.top + half),
            "left": (c.left - half, c.bottom - half, c.left + half, c.top + half),
            "right": (c.right - half, c.bottom - half, c.right + half, c.top + half)}


def cut_centres(c: kdb.Box, pitch: int) -> list:
    """Every pitch along the rectangle c, starting at its lower left corner."""
    points = []
    for x in range(c.left, c.right, pitch):
        points.append((x, c.bottom))
    for y in range(c.bottom, c.top, pitch):
        points.append((c.right, y))
    for x in range(c.right, c.left, -pitch):
        points.append((x, c.top))
    for y in range(c.top, c.bottom, -pitch):
        points.append((c.left, y))
    return points


def fit(lo: int, hi: int, pitch: int) -> tuple:
    """Widen [lo, hi] to a whole number of pitches, the extra split about evenly."""
    extra = -(hi - lo) % pitch
    left = snap_down(extra // 2)
    return lo - left, hi + extra - left


def draw_ring(cell: kdb.Cell, inner: kdb.Box, kind: str, pitch: int, fill: kdb.Box = None) -> dict:
    """A closed ring of `kind` whose tap clears `inner` by RING_CLEAR at least.

    The cut centres lie on a rectangle whose sides are whole pitches, so the
    cuts, one at each corner, sit exactly one pitch apart all round. With
    `fill` (the extent of the guarded cell's implants) the ring's implant
    reaches in to that box, leaving no sliver between the two under nsdm.1 or
    psdm.1. Returns the tap's outer edge, the met1 sides, the inner edge of the
    met1 band and the outline (implant, and well for an n-well ring).
    """
    half = TAP_BAND // 2
    left, right = fit(inner.left - RING_CLEAR - half, inner.right + RING_CLEAR + half, pitch)
    bottom, top = fit(inner.bottom - RING_CLEAR - half, inner.top + RING_CLEAR + half, pitch)
    c = kdb.Box(left, bottom, right, top)

    # BANDS
    for name, band in (("tap", TAP_BAND), ("li", LI_BAND)):
        for box in sides(c, band // 2).values():
            rect(cell, name, *box)
    met1 = {side: rect(cell, "met1", *box) for side, box in sides(c, M1_BAND // 2).items()}

    # CUTS
    for x, y in cut_centres(c, pitch):
        rect(cell, "licon", x - T.LICON // 2, y - T.LICON // 2, x + T.LICON // 2, y + T.LICON // 2)
        rect(cell, "mcon", x - T.MCON // 2, y - T.MCON // 2, x + T.MCON // 2, y + T.MCON // 2)

    # IMPLANT AND WELL
    tap_outer = c.enlarged(half, half)
    edge = EDGE[kind]
    implant = tap_outer.enlarged(edge, edge)
    layer = cell.layout().layer(*T.layer(IMPLANT[kind]))
    if fill is None:
        inward = c.enlarged(-half - T.SDM_ENC_DIFF, -half - T.SDM_ENC_DIFF)
        cell.shapes(layer).insert(kdb.Region(implant) - kdb.Region(inward))
    else:
        frame = kdb.Region(implant) - kdb.Region(fill)
        cell.shapes(layer).insert(frame)
    if kind == "nwell":
        rect(cell, "nwell", implant.left, implant.bottom, implant.right, implant.top)
    return {"tap_outer": tap_outer, "met1": met1, "outline": implant,
            "inner_met1": c.enlarged(-(M1_BAND // 2), -(M1_BAND // 2))}


def surround(cell: kdb.Cell, kinds: tuple, pitch: int, inner: kdb.Box, fill: kdb.Box = None) -> list:
    """Rings of `kinds`, inside out; a p-tap ring round an n-well ring keeps difftap.11."""
    rings = []
    for kind in kinds:
        if rings:
            last = rings[-1]
            inner = last["outline"]
            if kind == "ptap" and last["kind"] == "nwell":
                inner = inner.enlarged(T.PTAP_NWELL_S - RING_CLEAR, T.PTAP_NWELL_S - RING_CLEAR)
            fill = None
        ring = draw_ring(cell, inner, kind, pitch, fill)
        ring["kind"] = kind
        rings.append(ring)
    return rings
