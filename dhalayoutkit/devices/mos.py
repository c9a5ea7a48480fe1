import klayout.db as kdb

from .. import tech
from .. import netlist as spice
from ..cell import Cell, Description, abut_twice, new_cell
from ..route import cut_starts, grow_to_area, pair_pins, pin, rect, snap_down, snap_up, tap_strap

T = tech


def strip_width() -> int:
    return T.LICON_GATE_S + T.LICON + T.LICON_GATE_S


def end_width() -> int:
    return max(T.DIFF_PAST_GATE, T.LICON_GATE_S + T.LICON + T.DIFF_ENC_LICON)


def strip_contacts(cell: kdb.Cell, strips: list, yd: int, yt: int) -> tuple:
    """The licon column, li and mcon column of each source/drain strip.

    Returns the top the strips' met1 must reach over the mcons, and the lowest
    y of a poly contact row above the diffusion.
    """
    lic = cut_starts(yd + T.DIFF_ENC_LICON, yt - T.DIFF_ENC_LICON, T.LICON, T.LICON_S)
    li_lo, li_hi = grow_to_area(lic[0] - T.LI_ENC_LICON_1D, lic[-1] + T.LICON + T.LI_ENC_LICON_1D,
                                T.LI_W, T.LI_AREA)
    mc = cut_starts(li_lo, li_hi, T.MCON, T.MCON_S)
    m1_top = mc[-1] + T.MCON + T.M1_ENC_MCON_1D
    for sx in strips:
        for y in lic:
            rect(cell, "licon", sx, y, sx + T.LICON, y + T.LICON)
        rect(cell, "li", sx, li_lo, sx + T.LI_W, li_hi)
        for y in mc:
            rect(cell, "mcon", sx, y, sx + T.MCON, y + T.MCON)
    pc_y = snap_up(max(yt + T.PC_DIFF_S, li_hi + T.LI_S,
                       m1_top + T.M1_S + T.M1_ENC_MCON) + 10)
    return m1_top, pc_y


def draw_mos(cell: kdb.Cell, d: Description) -> dict:
    """Draw the device of `d` into `cell`, boundary's lower left at (0, 0).

    With the gate strap on top, from the top down: the poly gate bar with a licon
    a finger and its li and met1 bar (G); the diffusion with its source/drain
    strips; the met2 buses of the strips (S and D); the body tap strap (B).
    "bottom" draws the same cell mirrored; "both" adds a poly and li bar under
    the diffusion, without met1, because the strips' met1 passes over it.
    Returns the boundary and the box of each terminal's strap, keyed D, G, S, B.
    """
    k = d.kind
    wf = T.to_nm(d.w)
    gl = T.to_nm(d.l)
    nf = d.fingers * d.multiplier
    if wf + 1200 > T.LU_TAP_DIST:
        raise ValueError(f"{d.name}: a finger of {d.w} um puts the far diffusion edge past "
                         f"{T.um(T.LU_TAP_DIST):g} um from the one body tap (LU.2, LU.3)")
    sd = strip_width()
    end = end_width()
    pitch = gl + sd
    x0 = T.EDGE_KEEPOUT
    x1 = x0 + 2 * end + nf * gl + (nf - 1) * sd
    cell_w = x1 + T.EDGE_KEEPOUT
    yd, yt = 0, wf                                  # diffusion bottom and top

    def R(name, a, b, c, e):
        return rect(cell, name, a, b, c, e)

    # DIFFUSION AND GATES
    R("diff", x0, yd, x1, yt)
    gates = [x0 + end + i * pitch for i in range(nf)]
    strips = [x0 + end - T.LICON_GATE_S - T.LICON + j * pitch for j in range(nf + 1)]
    other = {"S": "D", "D": "S"}
    term = [d.first_terminal if j % 2 == 0 else other[d.first_terminal] for j in range(nf + 1)]

    # SOURCE AND DRAIN STRIPS
    m1_top, pc_y = strip_contacts(cell, strips, yd, yt)
    m1_half = T.VIA1 // 2 + T.M1_ENC_VIA1          # the strip carries a via1 at its bus

    # GATE STRAP
    pc_x = [snap_down(g + (gl - T.LICON) // 2) for g in gates]

    def gate_bar(y, with_met1):
        px_lo = min(gates[0], pc_x[0] - T.POLY_ENC_LICON_1D)
        px_hi = max(gates[-1] + gl, pc_x[-1] + T.LICON + T.POLY_ENC_LICON_1D)
        R("poly", px_lo, y - T.POLY_ENC_LICON, px_hi, y + T.LICON + T.POLY_ENC_LICON)
        R("npc", pc_x[0] - T.NPC_ENC_PC, y - T.NPC_ENC_PC,
          pc_x[-1] + T.LICON + T.NPC_ENC_PC, y + T.LICON + T.NPC_ENC_PC)
        lx_lo, lx_hi = grow_to_area(pc_x[0] - T.LI_ENC_LICON_1D,
                                    pc_x[-1] + T.LICON + T.LI_ENC_LICON_1D, T.LICON, T.LI_AREA)
        R("li", lx_lo, y, lx_hi, y + T.LICON)
        for x in pc_x:
            R("licon", x, y, x + T.LICON, y + T.LICON)
        if not with_met1:
            return None
        for x in pc_x:
            R("mcon", x, y, x + T.MCON, y + T.MCON)
        m_lo, m_hi = grow_to_area(pc_x[0] - T.M1_ENC_MCON_1D,
                                  pc_x[-1] + T.MCON + T.M1_ENC_MCON_1D,
                                  T.MCON + 2 * T.M1_ENC_MCON, T.M1_AREA)
        return R("met1", m_lo, y - T.M1_ENC_MCON, m_hi, y + T.MCON + T.M1_ENC_MCON)

    g_box = gate_bar(pc_y, True)
    gate_lo = yd - T.POLY_ENDCAP
    if d.gate_contact == "both":
        pcb_y = yd - (pc_y - yt) - T.LICON           # the top bar mirrored under the diffusion
        gate_bar(pcb_y, False)
        gate_lo = pcb_y - T.POLY_ENC_LICON
    for g in gates:
        R("poly", g, gate_lo, g + gl, pc_y + T.LICON + T.POLY_ENC_LICON)

    # SOURCE AND DRAIN BUSES
    # met2 under the diffusion; each strip's met1 runs down to its via
    bus_h = T.VIA1 + 2 * T.M2_ENC_VIA1
    bus_c = {term[0]: yd - 200}
    bus_c[other[term[0]]] = bus_c[term[0]] - bus_h - T.M2_S
    bus_box = {}
    for t in ("S", "D"):
        xs = [sx + T.LICON // 2 for sx, tt in zip(strips, term) if tt == t]
        yc = bus_c[t]
        for xc in xs:
            R("met1", xc - m1_half, yc - T.VIA1 // 2 - T.M1_ENC_VIA1_1D, xc + m1_half, m1_top)
            R("via1", xc - T.VIA1 // 2, yc - T.VIA1 // 2, xc + T.VIA1 // 2, yc + T.VIA1 // 2)
        half = T.VIA1 // 2 + T.M2_ENC_VIA1_1D
        bus_box[t] = R("met2", xs[0] - half, yc - bus_h // 2, xs[-1] + half, yc + bus_h // 2)
    m1_low = min(bus_c.values()) - T.VIA1 // 2 - T.M1_ENC_VIA1_1D

    # BODY TAP
    b_m1_top = m1_low - T.M1_S - 10
    cut_y = b_m1_top - T.M1_ENC_MCON - T.MCON
    tap, b_box = tap_strap(cell, x0, x1, cut_y)
    tap_lo, tap_hi = tap.bottom, tap.top

    # IMPLANTS, MARKERS, WELLS
    dev_imp, tap_imp = ("nsdm", "psdm") if k.polarity == "n" else ("psdm", "nsdm")
    R(dev_imp, 0, yd - T.SDM_ENC_DIFF, cell_w, yt + T.SDM_ENC_DIFF)
    R(tap_imp, 0, tap_lo - T.SDM_ENC_DIFF, cell_w, tap_hi + T.SDM_ENC_DIFF)
    R("lvtn", 0, yd - T.LVTN_ENC_GATE, cell_w, yt + T.LVTN_ENC_GATE)
    if k.native:
        R("lvid", 0, yd - T.LVTN_ENC_GATE, cell_w, yt + T.LVTN_ENC_GATE)
    if k.polarity == "p":
        R("nwell", 0, tap_lo - T.NWELL_ENC_NTAP, cell_w, yt + T.NWELL_ENC_PDIFF)

    bbox = cell.bbox()
    y_lo, y_hi = bbox.bottom, bbox.top
    if k.thick_oxide:
        y_lo, y_hi = y_lo - T.HVI_ENC_DIFF, y_hi + T.HVI_ENC_DIFF
        R("hvi", 0, y_lo, cell_w, y_hi)
    boundary = R("boundary", 0, y_lo, cell_w, y_hi)

    boxes = {"D": bus_box["D"], "G": g_box, "S": bus_box["S"], "B": b_box}
    # move the boundary's lower left to the origin; mirror for a gate strap below
    if d.gate_contact == "bottom":
        t = kdb.Trans(kdb.Trans.M0, kdb.Vector(0, y_hi))
    else:
        t = kdb.Trans(kdb.Vector(0, -y_lo))
    cell.transform(t)
    return {"boundary": t * boundary, **{n: t * b for n, b in boxes.items()}}


PIN_LAYER = {"D": "met2", "G": "met1", "S": "met2", "B": "met1"}


def mos(d: Description) -> Cell:
    """One device, alone: ports D G S B."""
    layout, top = new_cell(d.name)
    geo = draw_mos(top, d)
    pins = [pin(top, n, PIN_LAYER[n], geo[n]) for n in ("D", "G", "S", "B")]
    net = spice.subckt(d.name, ["D", "G", "S", "B"],
                       [spice.mos_line("M1", d, "D", "G", "S", "B")],
                       comment=f"{d.name}: written from its description by dhalayoutkit")
    return Cell(d.name, layout, top, net, pins)


def mos_abutted(d: Description) -> Cell:
    """Two copies of the device, boundary to boundary: ports DA GA SA DB GB SB B.

    The body is one net: the substrate joins the p-taps, the merged n-well the
    n-taps, and a met1 link joins the two tap straps across the boundary.
    """
    name = d.name + "_abut"
    layout, top, geo, shift = abut_twice(name, d, draw_mos)
    pins = pair_pins(top, geo, shift, {n: PIN_LAYER[n] for n in ("D", "G", "S")}, body="B")
    net = spice.subckt(name, [p.name for p in pins],
                       [spice.mos_line("MA", d, "DA", "GA", "SA", "B"),
                        spice.mos_line("MB", d, "DB", "GB", "SB", "B")],
                       comment=f"{name}: two {d.name} abutted, written from the description by dhalayoutkit")
    return Cell(name, layout, top, net, pins)
