import json

import klayout.db as kdb
import pytest

from cells import primitives
from conftest import ROOT
from dhalayoutkit import tech
from dhalayoutkit.composites.pairs import PairDescription, devices, pair, pair_abutted, plan_row


def _region(cell, name):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.layer(name))))


# DESCRIPTION
@pytest.mark.parametrize("kwargs, says", [
    (dict(device="nfet_03v3_nvt", l=0.5), "a pair is drawn of nfet_01v8_lvt or pfet_01v8_lvt"),
    (dict(l=0.325), "L 0.325 um is under 0.33 um"),
    (dict(l=0.1), "L 0.1 um is under 0.15 um"),
    (dict(fingers=12), "fingers must be a multiple of 8"),
    (dict(pattern="ABCA"), "each row is a string of A and B"),
    (dict(pattern="ABBA/"), "each row is a string of A and B"),
    (dict(pattern="AB/BA/AB"), "one or two rows, not 3"),
    (dict(pattern="ABBA/BA"), "not of one length"),
    (dict(pattern="ABBB"), "1 A units and 3 B units"),
    (dict(dummies=0), "dummies must be at least 1"),
    (dict(sources="both"), "sources must be common or split"),
])
def test_garbled_pair_is_refused(kwargs, says):
    args = dict(device="nfet_01v8_lvt", w=1, l=0.5, fingers=8) | kwargs
    with pytest.raises(ValueError, match=says):
        PairDescription(**args)


@pytest.mark.parametrize("kwargs, says", [
    (dict(fingers=8.0), "fingers must be a whole number \\(int\\), not 8.0"),
    (dict(fingers=True), "fingers must be a whole number \\(int\\), not True"),
    (dict(w="1"), "w must be a number of um, not '1'"),
    (dict(dummies=2.0), "dummies must be a whole number"),
    (dict(pattern=None), "pattern must be a string"),
])
def test_pair_of_wrong_type_is_refused_by_field_name(kwargs, says):
    args = dict(device="nfet_01v8_lvt", w=1, l=0.5, fingers=8) | kwargs
    with pytest.raises(TypeError, match=says):
        PairDescription(**args)


def test_shortest_gate_with_its_own_contact_is_taken():
    assert PairDescription("nfet_01v8_lvt", 1, 0.33, 8).l == 0.33


def test_names_carry_every_choice_off_the_default():
    assert PairDescription("pfet_01v8_lvt", 10, 0.35, 40).name == "pfet_01v8_lvt_w10_l0p35_f40_interdigitated"
    assert PairDescription("pfet_01v8_lvt", 1, 0.35, 4, "ABBA").name == \
        "pfet_01v8_lvt_w1_l0p35_f4_interdigitated_pABBA"
    d = PairDescription("nfet_01v8_lvt", 1, 0.5, 8, "ABAB/BABA", dummies=1, sources="split")
    assert d.name == "nfet_01v8_lvt_w1_l0p5_f8_common_centroid_pABAB_BABA_d1_split"


# ROW PLAN
def test_default_row_gives_each_device_one_end():
    gates, _ = plan_row(PairDescription("nfet_01v8_lvt", 1, 0.5, 16), "ABBABAAB" * 2)
    active = [g for g in gates if g != "B"]
    assert (active[0], active[-1]) == ("GA", "GB")



def test_common_source_row_shares_its_source_strips():
    gates, strips = plan_row(PairDescription("nfet_01v8_lvt", 1, 0.5, 4, "ABBA"), "ABBA")
    assert gates == ["B", "B", "GA", "GA", "GB", "GB", "GB", "GB", "GA", "GA", "B", "B"]
    assert strips == ["S", "S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S", "S"]


def test_split_sources_meet_across_an_off_gate():
    gates, strips = plan_row(PairDescription("nfet_01v8_lvt", 1, 0.5, 4, "ABBA", sources="split", dummies=1),
                             "ABBA")
    assert gates == ["B", "GA", "GA", "B", "GB", "GB", "GB", "GB", "B", "GA", "GA", "B"]
    assert strips == ["SA", "SA", "DA", "SA", "SB", "DB", "SB", "DB", "SB", "SA", "DA", "SA", "SA"]


@pytest.mark.parametrize("d", primitives.pair_descriptions(), ids=lambda d: d.name)
def test_each_device_has_its_fingers_and_each_row_its_dummies(d):
    found = {gate: rec["nf"] for _, gate, _, rec in devices(d) if gate != "B"}
    assert found == {"GA": d.fingers, "GB": d.fingers}
    for units in d.rows:
        gates, _ = plan_row(d, units)
        assert gates[:d.dummies] == ["B"] * d.dummies
        assert gates[-d.dummies:] == ["B"] * d.dummies
        assert gates[d.dummies] != "B" and gates[-d.dummies - 1] != "B"


def test_netlist_equals_the_written_case():
    d = PairDescription("nfet_01v8_lvt", 1, 0.5, 8, sources="split")
    want = (ROOT / "tests" / "cases" / f"{d.name}.spice").read_text()
    assert pair(d).netlist == want


# LAYOUT
def test_gates_drawn_match_the_plan():
    d = PairDescription("pfet_01v8_lvt", 1, 0.35, 8, "ABBA/BAAB")
    cell = pair(d)
    gates = (_region(cell, "poly") & _region(cell, "diff")).merged()
    rows = len(d.rows)
    assert gates.count() == rows * len(plan_row(d, d.rows[0])[0])
    widths = {p.bbox().width() for p in gates.each()}
    assert widths == {tech.to_nm(d.l)}


def test_same_description_gives_the_same_gds_bytes(tmp_path):
    d = PairDescription("nfet_01v8_lvt", 1, 0.5, 8, "ABBA/BAAB", sources="split")
    a = pair(d).write_gds(tmp_path / "a.gds").read_bytes()
    b = pair(d).write_gds(tmp_path / "b.gds").read_bytes()
    assert a == b


def test_abutted_pair_numbers_its_copies_and_shares_the_body():
    d = PairDescription("nfet_01v8_lvt", 1, 0.5, 8)
    one, two = pair(d), pair_abutted(d)
    assert one.ports == ["DA", "GA", "DB", "GB", "S", "B"]
    assert two.ports == ["DA1", "GA1", "DB1", "GB1", "S1", "DA2", "GA2", "DB2", "GB2", "S2", "B"]
    w1 = _region(one, "boundary").bbox().width()
    assert _region(two, "boundary").bbox().width() == 2 * w1
    assert ".subckt " + two.name + " " + " ".join(two.ports) in two.netlist


@pytest.mark.parametrize("d", primitives.pair_descriptions()[:8:3], ids=lambda d: d.name)
def test_every_pin_lies_on_its_metal(d):
    for cell in (pair(d), pair_abutted(d)):
        for p in cell.pins:
            assert (kdb.Region(p.box) - _region(cell, p.layer)).is_empty(), (cell.name, p.name)


# MATCHED SETS FOR THE CHECKS
def test_matched_view_names_every_composite_and_its_gds(tmp_path):
    assert primitives.main(["matched", str(tmp_path)]) == 0
    spec = json.loads((tmp_path / "matched.json").read_text())
    pairs = [c.name for c in primitives.cells() if "interdigitated" in c.name or "common_centroid" in c.name]
    arrays = [c.name for c in primitives.cells() if "_array_" in c.name]
    mirrors = [c.name for c in primitives.cells() if "_mirror_" in c.name]
    assert [c["cell"] for c in spec["cells"]] == pairs + arrays + mirrors
    for c in spec["cells"][:len(pairs)]:
        assert c["gds"] == f"build/gds/{c['cell']}.gds"
        want = [["DA1", "DB1"], ["DA2", "DB2"]] if c["cell"].endswith("_abut") else [["DA", "DB"]]
        assert c["matched"] == want
