import json

import klayout.db as kdb
import pytest

from cells import primitives
from dhalayoutkit import tech
from dhalayoutkit.composites.pairs import PairDescription, pair, pair_abutted
from dhalayoutkit.composites.rings import cut_centres, fit


def _region(cell, name):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.layer(name))))


# DESCRIPTION
@pytest.mark.parametrize("kwargs, says", [
    (dict(ring="nwell"), "nfet_01v8_lvt: ring must be one of '', 'ptap', not 'nwell'"),
    (dict(ring="ptap+nwell"), "not 'ptap\\+nwell'"),
    (dict(device="pfet_01v8_lvt", l=0.35, ring="ptap"), "'', 'nwell', 'nwell\\+ptap', not 'ptap'"),
    (dict(ring="ptap", ring_pitch=0.355), "ring pitch 0.355 um is under 0.36 um"),
    (dict(ring="ptap", ring_pitch=0.502), "not on the 5 nm manufacturing grid"),
])
def test_wrong_ring_is_refused(kwargs, says):
    args = dict(device="nfet_01v8_lvt", w=1, l=0.5, fingers=8) | kwargs
    with pytest.raises(ValueError, match=says):
        PairDescription(**args)


@pytest.mark.parametrize("kwargs, says", [
    (dict(ring=None), "ring must be a string"),
    (dict(ring="ptap", ring_pitch="0.5"), "ring_pitch must be a number of um"),
])
def test_ring_of_wrong_type_is_refused_by_field_name(kwargs, says):
    args = dict(device="nfet_01v8_lvt", w=1, l=0.5, fingers=8) | kwargs
    with pytest.raises(TypeError, match=says):
        PairDescription(**args)


def test_names_carry_the_rings_and_a_pitch_off_the_default():
    assert PairDescription("nfet_01v8_lvt", 1, 0.5, 8, ring="ptap").name == \
        "nfet_01v8_lvt_w1_l0p5_f8_interdigitated_ptap"
    d = PairDescription("pfet_01v8_lvt", 10, 0.35, 40, "ABBA/BAAB", sources="split",
                        ring="nwell+ptap", ring_pitch=0.6)
    assert d.name == "pfet_01v8_lvt_w10_l0p35_f40_common_centroid_split_nwell_ptap_pitch0p6"
    assert d.bodies == ["B", "SUB"]


# CUT PLACES
def test_cuts_run_one_pitch_apart_from_the_lower_left_corner_round():
    assert cut_centres(kdb.Box(0, 0, 1000, 500), 500) == \
        [(0, 0), (500, 0), (1000, 0), (1000, 500), (500, 500), (0, 500)]


def test_a_side_is_widened_to_whole_pitches_about_its_centre():
    # 1210 nm needs 290 more for three pitches of 500: 145 each side
    assert fit(0, 1210, 500) == (-145, 1355)
    assert fit(0, 1500, 500) == (0, 1500)
    # an odd count of grid steps puts the odd one on the right
    assert fit(0, 1495, 500) == (0, 1500)
    assert fit(0, 1490, 500) == (-5, 1495)
    assert fit(0, 1485, 500) == (-5, 1495)


# DRAWN RINGS
@pytest.mark.parametrize("d", primitives.RINGED_PAIRS, ids=lambda d: d.name)
def test_ringed_pair_has_its_body_pins_on_metal_and_in_its_netlist(d):
    one, two = pair(d), pair_abutted(d)
    assert one.ports == d.ports + d.bodies
    assert two.ports[-len(d.bodies):] == d.bodies
    for cell in (one, two):
        assert f".subckt {cell.name} {' '.join(cell.ports)}\n" in cell.netlist
        for p in cell.pins:
            assert (kdb.Region(p.box) - _region(cell, p.layer)).is_empty(), (cell.name, p.name)


@pytest.mark.parametrize("d", primitives.RINGED_PAIRS, ids=lambda d: d.name)
def test_the_outer_ring_bounds_the_cell(d):
    cell = pair(d)
    boundary = _region(cell, "boundary").bbox()
    assert boundary.p1 == kdb.Point(0, 0)
    for name in ("tap", "nsdm", "psdm", "nwell", "met1"):
        if _region(cell, name).is_empty():
            continue
        assert boundary.contains(_region(cell, name).bbox().p1), name
        assert boundary.contains(_region(cell, name).bbox().p2), name
    # the outer tap lies one edge in from the boundary all round
    tap = _region(cell, "tap").bbox()
    edge = tech.NWELL_ENC_NTAP if d.ring == "nwell" else tech.ABUT_HALF_SPACE
    assert (tap.left, tap.bottom) == (edge, edge)
    assert (boundary.right - tap.right, boundary.top - tap.top) == (edge, edge)


def test_inner_and_outer_rings_are_apart_in_metal_and_meet_only_in_pins():
    d = primitives.RINGED_PAIRS[-1]
    assert d.ring == "nwell+ptap"
    two = pair_abutted(d)
    met1 = _region(two, "met1").merged()
    b = [p for p in two.pins if p.name == "B"][0]
    sub = [p for p in two.pins if p.name == "SUB"][0]
    # B links the two n-well rings in met2 over the p-tap rings, SUB in met1
    assert (b.layer, sub.layer) == ("met2", "met1")
    on_sub = met1.interacting(kdb.Region(sub.box))
    assert on_sub.count() == 1
    assert on_sub.interacting(_region(two, "via1")).is_empty()


def test_matched_view_lists_each_ringed_cell_with_its_rings_inside_out(tmp_path):
    assert primitives.main(["matched", str(tmp_path)]) == 0
    spec = {c["cell"]: c for c in json.loads((tmp_path / "matched.json").read_text())["cells"]}
    for d in primitives.pair_descriptions():
        want = [{"kind": kind, "pitch_nm": 500} for kind in d.ring_kinds]
        for name in (d.name, d.name + "_abut"):
            assert spec[name].get("rings", []) == want, name
    assert spec["pfet_01v8_lvt_w10_l0p35_f40_common_centroid_split_nwell_ptap"]["rings"] == \
        [{"kind": "nwell", "pitch_nm": 500}, {"kind": "ptap", "pitch_nm": 500}]
