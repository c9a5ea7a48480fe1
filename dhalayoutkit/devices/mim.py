import klayout.db as kdb

from .. import tech
from .. import netlist as spice
from ..cell import Cell, Description, abut_twice, new_cell
from ..route import cut_starts, pair_pins, pin, rect

T = tech

PIN_LAYER = {"TOP": "met4", "BOT": "met3"}
BOT_TAB = 800           # met3 tab below the plate that carries the BOT pin


def draw_mim(cell: kdb.Cell, d: Description) -> dict:
    """Draw the cap_mim_m3_1 of `d` into `cell`, boundary's lower left at (0, 0).

    CAPM is exactly w by l. The top plate is reached through a via3 array to a
    met4 plate; the met3 bottom plate carries a tab below the capacitor.
    Returns the boundary and the plate boxes, keyed TOP and BOT.
    """
    w, l = T.to_nm(d.w), T.to_nm(d.l)

    def R(name, a, b, c, e):
        return rect(cell, name, a, b, c, e)

    # PLATES
    R("capm", 0, 0, w, l)
    e = T.M3_ENC_CAPM
    R("met3", -e, -e, w + e, l + e)
    tab = R("met3", -e, -e - BOT_TAB, w + e, -e)

    # TOP PLATE VIAS
    xs = cut_starts(T.CAPM_ENC_VIA3, w - T.CAPM_ENC_VIA3, T.VIA3, T.VIA3_S)
    ys = cut_starts(T.CAPM_ENC_VIA3, l - T.CAPM_ENC_VIA3, T.VIA3, T.VIA3_S)
    for x in xs:
        for y in ys:
            R("via3", x, y, x + T.VIA3, y + T.VIA3)
    m = T.M4_ENC_VIA3
    top = R("met4", xs[0] - m, ys[0] - m, xs[-1] + T.VIA3 + m, ys[-1] + T.VIA3 + m)

    k = T.MIM_EDGE_KEEPOUT
    bbox = cell.bbox()
    boundary = R("boundary", bbox.left - k, bbox.bottom - k, bbox.right + k, bbox.top + k)
    t = kdb.Trans(kdb.Vector(-boundary.left, -boundary.bottom))
    cell.transform(t)
    return {"boundary": t * boundary, "TOP": t * top, "BOT": t * tab}


def mim_line(inst: str, d: Description, top: str, bot: str) -> str:
    return f"X{inst} {top} {bot} {d.kind.model} w={spice.fmt(d.w)} l={spice.fmt(d.l)}"


def mim(d: Description) -> Cell:
    """One capacitor, alone: ports TOP BOT, the top plate first."""
    layout, top = new_cell(d.name)
    geo = draw_mim(top, d)
    pins = [pin(top, n, PIN_LAYER[n], geo[n]) for n in ("TOP", "BOT")]
    net = spice.subckt(d.name, ["TOP", "BOT"], [mim_line("C1", d, "TOP", "BOT")],
                       comment=f"{d.name}: written from its description by dhalayoutkit")
    return Cell(d.name, layout, top, net, pins)


def mim_abutted(d: Description) -> Cell:
    """Two capacitors, boundary to boundary: ports TOPA BOTA TOPB BOTB."""
    name = d.name + "_abut"
    layout, top, geo, shift = abut_twice(name, d, draw_mim)
    pins = pair_pins(top, geo, shift, PIN_LAYER)
    net = spice.subckt(name, [p.name for p in pins],
                       [mim_line("CA", d, "TOPA", "BOTA"), mim_line("CB", d, "TOPB", "BOTB")],
                       comment=f"{name}: two {d.name} abutted, written from the description by dhalayoutkit")
    return Cell(name, layout, top, net, pins)
