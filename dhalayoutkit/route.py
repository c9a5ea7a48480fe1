import klayout.db as kdb

from . import tech
from .cell import Pin


def snap_down(v: int) -> int:
    return (v // tech.GRID) * tech.GRID


def snap_up(v: int) -> int:
    return -((-v) // tech.GRID) * tech.GRID


def rect(cell: kdb.Cell, name: str, x1: int, y1: int, x2: int, y2: int) -> kdb.Box:
    """A rectangle on a named layer. Every corner must sit on the grid."""
    for v in (x1, y1, x2, y2):
        if v % tech.GRID:
            raise ValueError(f"{name} corner {v} nm is off the {tech.GRID} nm grid")
    if x2 <= x1 or y2 <= y1:
        raise ValueError(f"{name} rectangle ({x1}, {y1}, {x2}, {y2}) is empty")
    layout = cell.layout()
    box = kdb.Box(x1, y1, x2, y2)
    cell.shapes(layout.layer(*tech.layer(name))).insert(box)
    return box


def cut_count(span: int, size: int, space: int) -> int:
    """How many cuts of `size` at `space` fit in `span` (at least 0)."""
    return max(0, (span + space) // (size + space))


def cut_starts(lo: int, hi: int, size: int, space: int) -> list:
    """Lower edges of as many cuts as fit, centred in [lo, hi]."""
    n = cut_count(hi - lo, size, space)
    if n == 0:
        return []
    total = n * size + (n - 1) * space
    start = lo + snap_down((hi - lo - total) // 2)
    return [start + i * (size + space) for i in range(n)]


def cut_row(cell: kdb.Cell, name: str, x_lo: int, x_hi: int, y_lo: int,
            size: int, space: int) -> list:
    """A row of square cuts centred in [x_lo, x_hi], lower edges at y_lo."""
    xs = cut_starts(x_lo, x_hi, size, space)
    if not xs:
        raise ValueError(f"no {name} cut fits in {x_hi - x_lo} nm")
    for x in xs:
        rect(cell, name, x, y_lo, x + size, y_lo + size)
    return xs


def grow_to_area(lo: int, hi: int, other: int, area: int) -> tuple:
    """Widen [lo, hi] about its centre until (hi - lo) x other reaches area (nm2)."""
    need = snap_up(-(-area // other) + 1)   # strictly over the floor
    extra = need - (hi - lo)
    if extra <= 0:
        return lo, hi
    left = snap_down(extra // 2)
    return lo - left, hi + (extra - left)


def pin(cell: kdb.Cell, name: str, metal: str, box: kdb.Box) -> Pin:
    """A port: a pin shape over the metal and its text, both on the pin purpose."""
    layout = cell.layout()
    pin_layer = layout.layer(*tech.layer(metal + ".pin"))
    cell.shapes(pin_layer).insert(box)
    cell.shapes(pin_layer).insert(kdb.Text(name, kdb.Trans(box.center())))
    return Pin(name, metal, box)


def label(cell: kdb.Cell, name: str, metal: str, box: kdb.Box) -> None:
    """A net's name on the label purpose of its metal, at the centre of box: named, not a port."""
    layout = cell.layout()
    cell.shapes(layout.layer(*tech.layer(metal + ".label"))).insert(kdb.Text(name, kdb.Trans(box.center())))


def tap_strap(cell: kdb.Cell, x_lo: int, x_hi: int, cut_y: int) -> tuple:
    """A body tap from x_lo to x_hi: a licon row at cut_y, li and a met1 strap over it.

    Returns the tap box and the met1 box. The tap's implant is the caller's.
    """
    tap = rect(cell, "tap", x_lo, cut_y - tech.TAP_ENC_LICON_SIDE,
               x_hi, cut_y + tech.LICON + tech.TAP_ENC_LICON_SIDE)
    tx = cut_row(cell, "licon", x_lo + tech.TAP_ENC_LICON, x_hi - tech.TAP_ENC_LICON,
                 cut_y, tech.LICON, tech.LICON_S)
    li_lo, li_hi = grow_to_area(tx[0] - tech.LI_ENC_LICON_1D, tx[-1] + tech.LICON + tech.LI_ENC_LICON_1D,
                                tech.LICON, tech.LI_AREA)
    rect(cell, "li", li_lo, cut_y, li_hi, cut_y + tech.LICON)
    tm = cut_row(cell, "mcon", li_lo, li_hi, cut_y, tech.MCON, tech.MCON_S)
    m_lo, m_hi = grow_to_area(tm[0] - tech.M1_ENC_MCON_1D, tm[-1] + tech.MCON + tech.M1_ENC_MCON_1D,
                              tech.MCON + 2 * tech.M1_ENC_MCON, tech.M1_AREA)
    met1 = rect(cell, "met1", m_lo, cut_y - tech.M1_ENC_MCON, m_hi, cut_y + tech.MCON + tech.M1_ENC_MCON)
    return tap, met1


def pair_pins(cell: kdb.Cell, geo: dict, shift: kdb.Trans, pin_layer: dict, body: str = "",
              suffixes: tuple = ("A", "B")) -> list:
    """Pins of two abutted copies: each terminal of `pin_layer` with the first suffix, then the second.

    Where `body` names a met1 strap of the unit, a met1 link joins the two
    copies' straps across the boundary and carries the one body pin.
    """
    pins = [pin(cell, name + suffix, metal, t * geo[name])
            for suffix, t in zip(suffixes, (kdb.Trans(), shift))
            for name, metal in pin_layer.items()]
    if body:
        a, b = geo[body], shift * geo[body]
        pins.append(pin(cell, body, "met1", rect(cell, "met1", a.left, a.bottom, b.right, a.top)))
    return pins
