import klayout.db as kdb
import pytest

from dhalayoutkit import Description, tech
from dhalayoutkit.devices.mim import mim, mim_abutted
from dhalayoutkit.devices.res import res, res_abutted
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


# REFUSED DESCRIPTIONS

@pytest.mark.parametrize("device, w, l, says", [
    ("res_xhigh_po", 0.345, 1, "W 0.345 um is not one of the kit's widths"),
    ("res_xhigh_po", 0.7, 1, "W 0.7 um is not one of the kit's widths"),
    ("res_xhigh_po", 0.35, 0.505, "L 0.505 um is under 0.51 um"),
    ("res_xhigh_po", 2.85, 100.005, "L 100.005 um is over 100 um"),
    ("cap_mim_m3_1", 0.995, 2, "W 0.995 um is under 1 um"),
    ("cap_mim_m3_1", 2, 0.995, "L 0.995 um is under 1 um"),
    ("cap_mim_m3_1", 30.005, 2, "W 30.005 um is over 30 um"),
    ("cap_mim_m3_1", 2, 30.005, "L 30.005 um is over 30 um"),
])
def test_passive_size_past_limit_is_refused(device, w, l, says):
    with pytest.raises(ValueError, match=says):
        Description(device, w, l)


@pytest.mark.parametrize("device, w, l", [
    ("res_xhigh_po", 0.35, 0.51), ("res_xhigh_po", 5.73, 100),
    ("cap_mim_m3_1", 1, 1), ("cap_mim_m3_1", 30, 30),
])
def test_passive_size_at_limit_is_taken(device, w, l):
    assert Description(device, w, l).l == l


@pytest.mark.parametrize("kwargs", [dict(fingers=2), dict(multiplier=3), dict(gate_contact="both"),
                                    dict(first_terminal="D")])
def test_mos_option_on_a_passive_is_refused(kwargs):
    with pytest.raises(ValueError, match="are MOS options"):
        Description("res_xhigh_po", 1.41, 8, **kwargs)


def test_passive_off_grid_is_refused():
    with pytest.raises(ValueError, match="not on the 5 nm manufacturing grid"):
        Description("cap_mim_m3_1", 2.0001, 2)


# NETLISTS

@pytest.mark.parametrize("make, d, case", [
    (res, Description("res_xhigh_po", 1.41, 8), "res_xhigh_po_w1p41_l8.spice"),
    (mim, Description("cap_mim_m3_1", 10, 5), "cap_mim_m3_1_w10_l5.spice"),
])
def test_passive_netlist_equals_the_written_case(make, d, case):
    assert make(d).netlist == (CASES / case).read_text()


@pytest.mark.parametrize("make, d, ports", [
    (res, Description("res_xhigh_po", 0.35, 0.51), ["R0", "R1", "B"]),
    (res_abutted, Description("res_xhigh_po", 0.35, 0.51), ["R0A", "R1A", "R0B", "R1B", "B"]),
    (mim, Description("cap_mim_m3_1", 1, 1), ["TOP", "BOT"]),
    (mim_abutted, Description("cap_mim_m3_1", 1, 1), ["TOPA", "BOTA", "TOPB", "BOTB"]),
])
def test_passive_pins_are_the_subcircuit_ports_in_order(make, d, ports):
    cell = make(d)
    head = cell.netlist.splitlines()[1].split()
    assert head[2:] == cell.ports == ports


# LAYOUT

def _region(cell, name):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.layer(name)))).merged()


@pytest.mark.parametrize("w, l", [(0.35, 0.51), (1.41, 8), (5.73, 4)])
def test_resistor_body_marker_is_the_drawn_w_and_l(w, l):
    cell = res(Description("res_xhigh_po", w, l))
    body = _region(cell, "polyres")
    assert body.count() == 1
    box = body.bbox()
    assert (box.width(), box.height()) == (tech.to_nm(w), tech.to_nm(l))
    # the poly runs one contact head past each end of the body
    assert _region(cell, "poly").bbox().height() == tech.to_nm(l) + 2 * tech.RES_HEAD


@pytest.mark.parametrize("w, slots", [(0.35, 1), (0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)])
def test_resistor_end_has_the_slot_count_of_its_width(w, slots):
    # (w - 2 x 0.08 + 0.52) // (0.19 + 0.52) slots at each end: 0.35 -> 1, 1.41 -> 2, 5.73 -> 8
    cell = res(Description("res_xhigh_po", w, 2))
    long_cuts = [p for p in _region(cell, "licon").each() if p.bbox().height() == tech.XPC_L]
    assert len(long_cuts) == 2 * slots


@pytest.mark.parametrize("w, l", [(1, 1), (10, 5), (20, 20)])
def test_mim_capm_is_the_drawn_w_and_l_and_the_plates_enclose_it(w, l):
    cell = mim(Description("cap_mim_m3_1", w, l))
    capm = _region(cell, "capm").bbox()
    assert (capm.width(), capm.height()) == (tech.to_nm(w), tech.to_nm(l))
    assert (kdb.Region(capm.enlarged(tech.M3_ENC_CAPM)) - _region(cell, "met3")).is_empty()
    vias = _region(cell, "via3")
    assert not vias.is_empty()
    assert (vias - kdb.Region(capm.enlarged(-tech.CAPM_ENC_VIA3))).is_empty()


@pytest.mark.parametrize("make, d", [
    (res, Description("res_xhigh_po", 2.85, 20)), (res_abutted, Description("res_xhigh_po", 0.35, 0.51)),
    (mim, Description("cap_mim_m3_1", 10, 5)), (mim_abutted, Description("cap_mim_m3_1", 1, 1)),
])
def test_every_passive_pin_lies_on_its_metal(make, d):
    cell = make(d)
    for p in cell.pins:
        assert (kdb.Region(p.box) - _region(cell, p.layer)).is_empty(), p.name


def test_abutted_resistors_share_one_body_strap_across_the_boundary():
    d = Description("res_xhigh_po", 1.41, 8)
    one, two = res(d), res_abutted(d)
    w1 = _region(one, "boundary").bbox().width()
    assert _region(two, "boundary").bbox().width() == 2 * w1
    (b,) = [p for p in two.pins if p.name == "B"]
    assert b.box.left < w1 < b.box.right


def test_abutted_mims_keep_capm_2b_between_their_bottom_plates():
    plates = sorted((p.bbox() for p in _region(mim_abutted(Description("cap_mim_m3_1", 1, 1)), "met3").each()),
                    key=lambda b: b.left)
    assert len(plates) == 2
    assert plates[1].left - plates[0].right == 2 * tech.MIM_EDGE_KEEPOUT >= tech.CAPM_PLATE_S
