"""Device primitives: refused descriptions, the netlist, determinism, and the
split between netlist (from the description) and layout (from the drawing)."""

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from dhalayoutkit import Description, tech
from dhalayoutkit.devices.mos import mos, mos_abutted
import dhalayoutkit.devices.mos as mos_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ---- refused descriptions: each just past its limit, and garbled input ----

@pytest.mark.parametrize("device, w, l, says", [
    ("nfet_01v8_lvt", 0.415, 0.15, "W per finger 0.415 um is under 0.42 um"),
    ("pfet_01v8_lvt", 0.415, 0.35, "W per finger 0.415 um is under 0.42 um"),
    ("nfet_03v3_nvt", 0.415, 0.5, "W per finger 0.415 um is under 0.42 um"),
    ("pfet_01v8_lvt", 1, 0.345, "L 0.345 um is under 0.35 um"),
    ("nfet_01v8_lvt", 1, 0.145, "L 0.145 um is under 0.15 um"),
    ("nfet_03v3_nvt", 1, 0.905, "L 0.905 um is over 0.9 um"),
    ("nfet_03v3_nvt", 1, 0.495, "L 0.495 um is under 0.5 um"),
])
def test_size_past_limit_is_refused(device, w, l, says):
    with pytest.raises(ValueError, match=says):
        Description(device, w, l)


@pytest.mark.parametrize("device, w, l", [
    ("nfet_01v8_lvt", 0.42, 0.15),
    ("pfet_01v8_lvt", 0.42, 0.35),
    ("nfet_03v3_nvt", 0.42, 0.5),
    ("nfet_03v3_nvt", 0.42, 0.9),
])
def test_size_at_limit_is_taken(device, w, l):
    assert Description(device, w, l).w == w


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="unknown device 'nfet_01v8_ulvt'"):
        Description("nfet_01v8_ulvt", 1, 0.15)


def test_unknown_kit_is_refused():
    with pytest.raises(ValueError, match="kit 'nokit' is not known"):
        Description("nfet_01v8_lvt", 1, 0.15, kit="nokit")


@pytest.mark.parametrize("kwargs, says", [
    (dict(w=0.4213), "not on the 5 nm manufacturing grid"),
    (dict(fingers=0), "fingers must be at least 1"),
    (dict(multiplier=0), "multiplier must be at least 1"),
    (dict(gate_contact="left"), "gate_contact must be"),
    (dict(first_terminal="B"), "first_terminal must be"),
])
def test_garbled_description_is_refused(kwargs, says):
    args = dict(device="nfet_01v8_lvt", w=1, l=0.15) | kwargs
    with pytest.raises(ValueError, match=says):
        Description(**args)


# each once as a new user might type it
@pytest.mark.parametrize("kwargs, says", [
    (dict(w="1"), "w must be a number of um, not '1' \\(str\\)"),
    (dict(l="0.15"), "l must be a number of um, not '0.15' \\(str\\)"),
    (dict(w=None), "w must be a number of um, not None"),
    (dict(fingers=True), "fingers must be a whole number \\(int\\), not True \\(bool\\)"),
    (dict(fingers=2.0), "fingers must be a whole number \\(int\\), not 2.0 \\(float\\)"),
    (dict(fingers=1.5), "fingers must be a whole number"),
    (dict(multiplier=2.0), "multiplier must be a whole number \\(int\\), not 2.0"),
    (dict(gate_contact=1), "gate_contact must be a string"),
])
def test_wrong_type_is_refused_by_field_name(kwargs, says):
    args = dict(device="nfet_01v8_lvt", w=1, l=0.15) | kwargs
    with pytest.raises(TypeError, match=says):
        Description(**args)


def test_finger_too_wide_for_one_body_tap_is_refused():
    with pytest.raises(ValueError, match="LU.2"):
        mos(Description("pfet_01v8_lvt", 14, 0.35))


# ---- the netlist, from the description ------------------------------------

def test_netlist_equals_the_written_case():
    cell = mos(Description("nfet_01v8_lvt", 1, 0.15, 2))
    assert cell.netlist == (CASES / "nfet_01v8_lvt_w1_l0p15_f2.spice").read_text()


def test_pins_are_the_subcircuit_ports_in_order():
    for cell in (mos(Description("pfet_01v8_lvt", 2, 0.5, 4)),
                 mos_abutted(Description("nfet_03v3_nvt", 2, 0.7, 2))):
        head = cell.netlist.splitlines()[1].split()
        assert head[:2] == [".subckt", cell.name]
        assert head[2:] == cell.ports


def test_first_terminal_d_swaps_the_junctions():
    s = mos(Description("nfet_01v8_lvt", 1, 0.15, 2)).netlist
    d = mos(Description("nfet_01v8_lvt", 1, 0.15, 2, first_terminal="D")).netlist
    assert "ad=0.29 as=0.58" in s and "ad=0.58 as=0.29" in d


# ---- the layout ----------------------------------------------------------

def test_same_description_gives_the_same_gds_bytes(tmp_path):
    d = Description("pfet_01v8_lvt", 2, 0.5, 4)
    a = mos(d).write_gds(tmp_path / "a.gds").read_bytes()
    b = mos(d).write_gds(tmp_path / "b.gds").read_bytes()
    assert a == b


def test_a_drawing_fault_changes_the_gds_and_not_the_netlist(tmp_path, monkeypatch):
    d = Description("nfet_01v8_lvt", 1, 0.15, 4)
    good = mos(d)
    good_gds = good.write_gds(tmp_path / "good.gds").read_bytes()
    draw = mos_module.draw_mos

    def one_finger_short(cell, desc):
        return draw(cell, Description(desc.device, desc.w, desc.l, desc.fingers - 1))

    monkeypatch.setattr(mos_module, "draw_mos", one_finger_short)
    bad = mos(d)
    assert bad.netlist == good.netlist
    assert bad.write_gds(tmp_path / "bad.gds").read_bytes() != good_gds


def _layer_region(cell, name):
    layout = cell.layout
    return kdb.Region(cell.top.begin_shapes_rec(layout.layer(*tech.layer(name))))


def test_abutted_pair_is_two_cells_wide_and_shares_one_body_strap():
    d = Description("nfet_01v8_lvt", 1, 0.5, 4)
    one, two = mos(d), mos_abutted(d)
    w1 = _layer_region(one, "boundary").bbox().width()
    assert _layer_region(two, "boundary").bbox().width() == 2 * w1
    assert two.ports == ["DA", "GA", "SA", "DB", "GB", "SB", "B"]
    b_pins = [p for p in two.pins if p.name == "B"]
    assert len(b_pins) == 1 and b_pins[0].box.width() > w1


def test_every_pin_lies_on_its_metal():
    cell = mos(Description("nfet_03v3_nvt", 2, 0.7, 2))
    for p in cell.pins:
        metal = _layer_region(cell, p.layer)
        assert (kdb.Region(p.box) - metal).is_empty(), p.name


# ---- the signoff configuration lists exactly the library's cells ------------

def test_signoff_lists_every_reference_cell():
    from cells.primitives import cells
    conf = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert conf["library"]["cells"] == [c.name for c in cells()]
    assert len(conf["library"]["cells"]) >= 18


# conductors of each family, and how far each stays inside the left and right
# boundary: half of the widest spacing between two abutted cells' conductors
KEEP_OFF_SIDES = {
    "mos": (("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2"), tech.ABUT_HALF_SPACE),
    "res": (("tap", "poly", "licon", "li", "mcon", "met1"), tech.RES_DIFF_S // 2),
    "mim": (("met3", "capm", "via3", "met4"), tech.CAPM_PLATE_S // 2),
    # a resistor array closes its p-tap ring as a ringed pair does
    "resarray": (("tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "met3"), tech.ABUT_HALF_SPACE),
}


def _family(cell_name):
    if "_array_" in cell_name:
        return "resarray"
    for device in tech.MOS:
        if cell_name.startswith(device):
            return "mos"
    for device, kind in tech.PASSIVES.items():
        if cell_name.startswith(device):
            return kind.family
    raise AssertionError(f"{cell_name} names no known device")


def test_every_reference_cell_keeps_its_conductors_off_the_abutting_sides():
    from cells.primitives import cells
    for cell in cells():
        layers, half_space = KEEP_OFF_SIDES[_family(cell.name)]
        edge = _layer_region(cell, "boundary").bbox()
        for name in layers:
            box = _layer_region(cell, name).bbox()
            assert not box.empty(), (cell.name, name, "layer not drawn")
            assert box.left - edge.left >= half_space, (cell.name, name)
            assert edge.right - box.right >= half_space, (cell.name, name)
