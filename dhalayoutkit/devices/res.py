import klayout.db as kdb

from .. import tech
from .. import netlist as spice
from ..cell import Cell, Description, abut_twice, new_cell
from ..route import cut_starts, pair_pins, pin, rect, snap_up, tap_strap

T = tech


def draw_segment(cell: kdb.Cell, x0: int, y0: int, w: int, body: int) -> dict:
    """Poly, body marker and end contacts of one segment, poly from (x0, y0) upward.

    Returns the met1 of each end, keyed R0 (bottom) and R1 (top), and y1, the poly's top.
    """
    x1 = x0 + w

    def R(name, a, b, c, e):
        return rect(cell, name, a, b, c, e)

    # POLY AND BODY MARKER
    y1 = y0 + 2 * T.RES_HEAD + body
    R("poly", x0, y0, x1, y1)
    R("polyres", x0, y0 + T.RES_HEAD, x1, y1 - T.RES_HEAD)

    # END CONTACTS
    # li and met1 cover the whole end and 80 nm of the body, as far as Magic's xpc reaches
    slots = cut_starts(x0 + T.POLY_ENC_XPC, x1 - T.POLY_ENC_XPC, T.XPC_W, T.XPC_S)
    end_len = T.RES_HEAD + T.POLY_ENC_XPC
    ends = {}
    for term, lo in (("R0", y0), ("R1", y1 - end_len)):
        slot_lo = y0 + T.POLY_ENC_XPC if term == "R0" else y1 - T.RES_HEAD
        for x in slots:
            R("licon", x, slot_lo, x + T.XPC_W, slot_lo + T.XPC_L)
        R("li", x0, lo, x1, lo + end_len)
        cols = cut_starts(x0 + T.M1_ENC_MCON_1D, x1 - T.M1_ENC_MCON_1D, T.MCON, T.MCON_S)
        rows = cut_starts(lo + T.M1_ENC_MCON_1D, lo + end_len - T.M1_ENC_MCON_1D, T.MCON, T.MCON_S)
        for x in cols:
            for y in rows:
                R("mcon", x, y, x + T.MCON, y + T.MCON)
        ends[term] = R("met1", x0, lo, x1, lo + end_len)

    return {**ends, "y1": y1}


def draw_res(cell: kdb.Cell, d: Description) -> dict:
    """Draw the res_xhigh_po segment of `d` into `cell`, boundary's lower left at (0, 0).

    The body runs up the cell: body tap at the bottom, end R0, body, end R1.
    Returns the boundary and the strap of each terminal, keyed R0, R1 and B.
    """
    w = T.to_nm(d.w)
    body = T.to_nm(d.l)
    side = max(T.EDGE_KEEPOUT, snap_up((T.URPM_W - w + 1) // 2))
    cell_w = 2 * side + w
    x0 = side

    def R(name, a, b, c, e):
        return rect(cell, name, a, b, c, e)

    # BODY TAP
    tap, b_box = tap_strap(cell, T.EDGE_KEEPOUT, cell_w - T.EDGE_KEEPOUT, T.TAP_ENC_LICON_SIDE)

    # SEGMENT
    y0 = tap.top + T.RES_DIFF_S
    ends = draw_segment(cell, x0, y0, w, body)
    y1 = ends["y1"]

    # IMPLANTS
    # URPM, NPC and PSDM run to the left and right boundary, so abutted cells merge them
    R("urpm", 0, y0 - T.URPM_ENC_POLY, cell_w, y1 + T.URPM_ENC_POLY)
    R("npc", 0, y0 - T.NPC_ENC_RES, cell_w, y1 + T.NPC_ENC_RES)
    R("psdm", 0, tap.bottom - T.SDM_ENC_DIFF, cell_w, y1 + T.PSDM_ENC_RES)

    bbox = cell.bbox()
    boundary = R("boundary", 0, bbox.bottom, cell_w, bbox.top)
    t = kdb.Trans(kdb.Vector(0, -bbox.bottom))
    cell.transform(t)
    return {"boundary": t * boundary, "R0": t * ends["R0"], "R1": t * ends["R1"], "B": t * b_box}


def res_line(inst: str, d: Description, r0: str, r1: str, body: str) -> str:
    return f"X{inst} {r0} {r1} {body} {d.kind.model} w={spice.fmt(d.w)} l={spice.fmt(d.l)}"


def res(d: Description) -> Cell:
    """One segment, alone: ports R0 R1 B."""
    layout, top = new_cell(d.name)
    geo = draw_res(top, d)
    pins = [pin(top, n, "met1", geo[n]) for n in ("R0", "R1", "B")]
    net = spice.subckt(d.name, ["R0", "R1", "B"], [res_line("R1", d, "R0", "R1", "B")],
                       comment=f"{d.name}: written from its description by dhalayoutkit")
    return Cell(d.name, layout, top, net, pins)


def res_abutted(d: Description) -> Cell:
    """Two segments, boundary to boundary: ports R0A R1A R0B R1B B.

    A met1 link joins the two body tap straps across the boundary.
    """
    name = d.name + "_abut"
    layout, top, geo, shift = abut_twice(name, d, draw_res)
    pins = pair_pins(top, geo, shift, {"R0": "met1", "R1": "met1"}, body="B")
    net = spice.subckt(name, [p.name for p in pins],
                       [res_line("RA", d, "R0A", "R1A", "B"), res_line("RB", d, "R0B", "R1B", "B")],
                       comment=f"{name}: two {d.name} abutted, written from the description by dhalayoutkit")
    return Cell(name, layout, top, net, pins)
