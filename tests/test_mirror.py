import json
from itertools import groupby

import klayout.db as kdb
import pytest

from cells import primitives
from conftest import ROOT
from dhalayoutkit import tech
from dhalayoutkit.checks.geometry import extract
from dhalayoutkit.composites.mirror import (THIN_THICK_S, MirrorDescription, cascode_plan, devices, matched,
                                            mirror, mirror_abutted, mirror_plan)

BASE = dict(w=1, l=0.5, cascode_w=1, cascode_l=0.7, ratio=(1, 2))
GATE_NETS = {"IN", "VC"}


def region(cell, name):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.layer(name)))).merged()


def texts(cell, name):
    found = {}
    for shape in cell.top.shapes(cell.layout.layer(*tech.layer(name))).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


def gates(cell):
    """x centres of the gates of each row, bottom row first, each row left to right."""
    rows = {}
    for poly in (region(cell, "poly") & region(cell, "diff")).each():
        box = poly.bbox()
        rows.setdefault(box.bottom, []).append(box.center().x)
    return [sorted(rows[y]) for y in sorted(rows)]


# DESCRIPTION
@pytest.mark.parametrize("kwargs, says", [
    (dict(w=0.415), "nfet_01v8_lvt: W per finger 0.415 um is under 0.42 um"),
    (dict(w=1010.005), "nfet_01v8_lvt: W per finger 1010.005 um is over 1010 um"),
    (dict(l=0.145), "nfet_01v8_lvt: L 0.145 um is under 0.15 um"),
    (dict(l=0.325), "L 0.325 um is under 0.33 um, the narrowest gate that carries its own poly contact"),
    (dict(l=20.205), "nfet_01v8_lvt: L 20.205 um is over 20.2 um"),
    (dict(cascode_w=0.415), "nfet_03v3_nvt: W per finger 0.415 um is under 0.42 um"),
    (dict(cascode_w=101.005), "nfet_03v3_nvt: W per finger 101.005 um is over 101 um"),
    (dict(cascode_l=0.495), "nfet_03v3_nvt: L 0.495 um is under 0.5 um"),
    (dict(cascode_l=0.905), "nfet_03v3_nvt: L 0.905 um is over 0.9 um"),
    (dict(w=1.0025), "not on the 5 nm manufacturing grid"),
    (dict(ratio=()), "a mirror has an input branch and at least one output"),
    (dict(ratio=(2,)), "a mirror has an input branch and at least one output"),
    (dict(ratio=(0, 2)), "every branch needs at least 1 unit"),
    (dict(ratio=(1, 3)), "IN and OUT have an odd unit count.*doubling every count gives \\(2, 6\\)"),
    (dict(ratio=(2, 1, 3)), "OUT1 and OUT2 have an odd unit count"),
    (dict(dummies=0), "dummies must be at least 1"),
    (dict(kit="nokit"), "kit 'nokit' is not known"),
])
def test_mirror_past_a_limit_is_refused(kwargs, says):
    with pytest.raises(ValueError, match=says):
        MirrorDescription(**(BASE | kwargs))


@pytest.mark.parametrize("kwargs, says", [
    (dict(w="1"), "w must be a number of um, not '1'"),
    (dict(l=None), "l must be a number of um, not None"),
    (dict(cascode_w=True), "cascode_w must be a number of um, not True"),
    (dict(cascode_l="0.7"), "cascode_l must be a number of um"),
    (dict(ratio=[1, 2]), "ratio must be a tuple of whole numbers \\(int\\), not \\[1, 2\\] \\(list\\)"),
    (dict(ratio=(1, 2.0)), "ratio must be a tuple of whole numbers"),
    (dict(ratio=(True, 2)), "ratio must be a tuple of whole numbers"),
    (dict(ratio=2), "ratio must be a tuple of whole numbers \\(int\\), not 2 \\(int\\)"),
    (dict(dummies=2.0), "dummies must be a whole number \\(int\\), not 2.0"),
    (dict(kit=None), "kit must be a string, not None"),
])
def test_mirror_of_wrong_type_is_refused_by_field_name(kwargs, says):
    with pytest.raises(TypeError, match=says):
        MirrorDescription(**(BASE | kwargs))


@pytest.mark.parametrize("kwargs", [
    dict(w=0.42, cascode_w=0.42), dict(l=0.33), dict(cascode_l=0.5), dict(cascode_l=0.9),
    dict(ratio=(2, 1)), dict(ratio=(2, 3)), dict(dummies=1),
])
def test_mirror_at_a_limit_is_taken(kwargs):
    assert MirrorDescription(**(BASE | kwargs)).ratio == (BASE | kwargs)["ratio"]


def test_names_carry_every_size_and_the_ratio():
    assert MirrorDescription(5, 1, 5, 0.9, (1, 4)).name == "nfet_01v8_lvt_w5_l1_nvt_w5_l0p9_mirror_1_4"
    assert MirrorDescription(0.42, 0.35, 2, 0.5, (2, 2, 6), dummies=3).name == \
        "nfet_01v8_lvt_w0p42_l0p35_nvt_w2_l0p5_mirror_2_2_6_d3"
    names = {MirrorDescription(**(BASE | change)).name
             for change in ({}, dict(w=2), dict(l=1), dict(cascode_w=2), dict(cascode_l=0.9),
                            dict(ratio=(1, 4)), dict(ratio=(2, 1)), dict(dummies=1))}
    assert len(names) == 8


# PLACEMENT
@pytest.mark.parametrize("ratio, order", [
    ((1, 2), [1, 0, 1]),
    ((1, 4), [1, 1, 0, 1, 1]),
    ((2, 2), [1, 0, 0, 1]),
    ((2, 4), [1, 0, 1, 1, 0, 1]),
    ((3, 2), [1, 0, 0, 0, 1]),
    ((1, 2, 2), [2, 1, 0, 1, 2]),
])
def test_units_sit_in_a_palindrome(ratio, order):
    d = MirrorDescription(**(BASE | dict(ratio=ratio)))
    assert d.order == order
    centre = (len(order) - 1) / 2
    for branch, count in enumerate(ratio):
        places = [i for i, b in enumerate(order) if b == branch]
        assert len(places) == count
        assert sum(places) / count == centre


@pytest.mark.parametrize("ratio", [(1, 2), (1, 4), (2, 4), (1, 2, 2)])
def test_each_branch_has_its_units_on_both_rows_and_each_row_its_dummies(ratio):
    d = MirrorDescription(**(BASE | dict(ratio=ratio)))
    gates_m, strips_m = mirror_plan(d)
    assert len(strips_m) == len(gates_m) + 1
    assert gates_m[:d.dummies] == gates_m[-d.dummies:] == ["VSS"] * d.dummies
    assert gates_m.count("IN") == 2 * sum(ratio)
    for net, count in zip(d.internal, ratio):
        assert strips_m.count(net) == count
    # an off gate between units, so every source strip has one finger on it
    for i, net in enumerate(strips_m):
        if net == "VSS" and 0 < i < len(gates_m):
            assert [gates_m[i - 1], gates_m[i]].count("IN") <= 1
    for (gates, strips), (branch, units) in zip(cascode_plan(d), _runs(d.order)):
        assert gates[:d.dummies] == gates[-d.dummies:] == ["VSS"] * d.dummies
        assert gates.count("VC") == 2 * units
        assert set(strips) == {d.drains[branch], d.internal[branch]}
        assert strips[:d.dummies + 1] == strips[-d.dummies - 1:] == [d.internal[branch]] * (d.dummies + 1)


def _runs(order):
    return [(branch, len(list(units))) for branch, units in groupby(order)]


@pytest.mark.parametrize("d", primitives.MIRRORS + [MirrorDescription(**(BASE | dict(ratio=(2, 4))))],
                         ids=lambda d: d.name)
def test_every_branch_shares_the_centroid_on_the_drawn_rows(d):
    cell = mirror(d)
    centre = region(cell, "boundary").bbox().center().x
    mirror_xs, cascode_xs = gates(cell)
    islands = cascode_plan(d)
    plans = [mirror_plan(d)[0], [g for gates, _ in islands for g in gates]]
    branches = [[b for b in d.order for _ in (0, 1)]] * 2
    for xs, plan, order in zip((mirror_xs, cascode_xs), plans, branches):
        assert len(xs) == len(plan)
        # every row is symmetric about the cell's centre, within half a grid step
        for x, y in zip(xs, reversed(xs)):
            assert abs(x + y - 2 * centre) <= tech.GRID
        active = [x for x, net in zip(xs, plan) if net in GATE_NETS]
        for branch in range(len(d.ratio)):
            mine = [x for x, b in zip(active, order) if b == branch]
            assert abs(sum(mine) / len(mine) - centre) <= tech.GRID / 2


# NETLIST
def test_netlist_equals_the_written_case():
    d = MirrorDescription(**BASE)
    want = (ROOT / "tests" / "cases" / f"{d.name}.spice").read_text()
    assert mirror(d).netlist == want


@pytest.mark.parametrize("d", primitives.MIRRORS, ids=lambda d: d.name)
def test_netlist_holds_every_drawn_gate(d):
    found = devices(d)
    fingers = sum(rec["nf"] * rec["m"] for *_, rec in found)
    drawn = sum(len(xs) for xs in gates(mirror(d)))
    assert fingers == drawn
    active = {instance: rec["m"] for instance, *_, rec in found if not instance.startswith("DUM")}
    assert active == {**{"M" + n: c for n, c in zip(d.drains, d.ratio)},
                      **{"C" + n: c for n, c in zip(d.drains, d.ratio)}}
    lines = mirror(d).netlist.splitlines()
    assert lines[1] == f".subckt {d.name} IN OUT VC VSS"
    assert f"XMOUT NOUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={2 * d.w:g} l={d.l:g} nf=2 m={d.ratio[1]} " \
        in mirror(d).netlist
    assert f"XCIN IN VC NIN VSS sky130_fd_pr__nfet_03v3_nvt w={2 * d.cascode_w:g} l={d.cascode_l:g} nf=2 m=1 " \
        in mirror(d).netlist


def test_several_outputs_are_numbered():
    d = MirrorDescription(**(BASE | dict(ratio=(1, 2, 4))))
    assert d.ports == ["IN", "OUT1", "OUT2", "VC", "VSS"]
    assert mirror(d).ports == d.ports
    assert "XMOUT2 NOUT2 IN VSS VSS" in mirror(d).netlist
    assert "XCOUT1 OUT1 VC NOUT1 VSS" in mirror(d).netlist


# LAYOUT
def test_same_description_gives_the_same_gds_bytes(tmp_path):
    d = MirrorDescription(**(BASE | dict(ratio=(1, 4))))
    a = mirror(d).write_gds(tmp_path / "a.gds").read_bytes()
    b = mirror(d).write_gds(tmp_path / "b.gds").read_bytes()
    assert a == b


def test_ports_and_the_abutted_form():
    d = MirrorDescription(**BASE)
    one, two = mirror(d), mirror_abutted(d)
    assert one.ports == ["IN", "OUT", "VC", "VSS"]
    assert two.ports == ["IN1", "OUT1", "VC1", "IN2", "OUT2", "VC2", "VSS"]
    assert region(two, "boundary").bbox().width() == 2 * region(one, "boundary").bbox().width()
    assert ".subckt " + two.name + " " + " ".join(two.ports) in two.netlist
    assert two.netlist.count("sky130_fd_pr__") == 2 * one.netlist.count("sky130_fd_pr__")


@pytest.mark.parametrize("d", primitives.MIRRORS[:1] + [MirrorDescription(**(BASE | dict(ratio=(1, 2, 2))))],
                         ids=lambda d: d.name)
def test_every_pin_lies_on_its_metal(d):
    for cell in (mirror(d), mirror_abutted(d)):
        for p in cell.pins:
            assert (kdb.Region(p.box) - region(cell, p.layer)).is_empty(), (cell.name, p.name)


# THIN AND THICK OXIDE
def oxide_cases():
    out = []
    for d in primitives.MIRRORS + [MirrorDescription(0.42, 0.33, 0.42, 0.5, (1, 2)),
                                   MirrorDescription(2, 4, 1, 0.5, (1, 8))]:
        out += [(d, False), (d, True)]
    return out


@pytest.mark.parametrize("d, abutted", oxide_cases(), ids=lambda v: getattr(v, "name", str(v)))
def test_thin_diffusion_lies_out_of_hvi_and_keeps_the_thick_spacings(d, abutted):
    cell = mirror_abutted(d) if abutted else mirror(d)
    hvi, diff, tap = region(cell, "hvi"), region(cell, "diff"), region(cell, "tap")
    assert hvi.count() == 1                                   # the two copies' HVI merge
    assert hvi.width_check(tech.HVI_W).is_empty() and hvi.space_check(tech.HVI_S).is_empty()
    thick = diff.interacting(hvi)
    thin = diff - thick
    thick_tap, thin_tap = tap.interacting(hvi), tap - tap.interacting(hvi)

    # no diffusion or tap straddles HVI, and each row is wholly one oxide
    for shapes in (diff, tap):
        assert (shapes.interacting(hvi) - hvi).is_empty()
    assert thin.count() == (2 if abutted else 1)
    assert thick.count() == (2 if abutted else 1) * len(cascode_plan(d))
    gate = region(cell, "poly") & diff
    assert (gate & thick).count() == (2 if abutted else 1) * sum(len(g) for g, _ in cascode_plan(d))

    # spacings measured on the drawn shapes; a check returns the pairs closer than its value
    assert thin.separation_check(thick, THIN_THICK_S).is_empty()
    assert (thin + thin_tap).separation_check(hvi, tech.HVI_DIFF_S).is_empty()
    assert hvi.enclosing_check(thick + thick_tap, tech.HVI_ENC_DIFF).is_empty()
    assert thick.space_check(tech.MV_DIFF_S).is_empty()
    assert thick.separation_check(thick_tap, tech.MV_NDIFF_PTAP_S).is_empty()
    # the islands sit exactly one MV spacing apart
    assert not thick.space_check(tech.MV_DIFF_S + tech.GRID).is_empty() or len(cascode_plan(d)) == 1
    # the native marker and LVTN cover the cascode row only
    lvid = region(cell, "lvid")
    assert (thick - lvid).is_empty() and (thin & lvid).is_empty()


# LABELS AND MATCHED SETS
@pytest.mark.parametrize("abutted", [False, True])
def test_internal_nets_are_labelled_on_their_buses_and_reach_their_devices(abutted, tmp_path):
    d = MirrorDescription(**(BASE | dict(ratio=(1, 4))))
    cell = mirror_abutted(d) if abutted else mirror(d)
    suffixes = ("1", "2") if abutted else ("",)
    labels = texts(cell, "met2.label")
    assert sorted(labels) == sorted(n + s for s in suffixes for n in d.internal)
    pins = texts(cell, "met2.pin")
    assert not set(labels) & set(pins)
    met2 = region(cell, "met2")
    for point in labels.values():
        assert met2.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1

    # each internal net holds its branch's mirror fingers (gate IN) and cascode fingers (gate VC)
    gds = cell.write_gds(tmp_path / f"{cell.name}.gds")
    found = extract(gds, cell.name)
    for s in suffixes:
        for net, count in zip(d.internal, d.ratio):
            ids = found.labels[net + s]
            for gate, fingers in (("IN", 2 * count), ("VC", 2 * count)):
                on = [dev for dev in found.devices if dev.nets & ids and dev.gate_net in found.labels[gate + s]]
                assert len(on) == fingers, (net + s, gate)


def test_matched_sets_name_the_drains_and_the_gate_nets():
    d = MirrorDescription(**(BASE | dict(ratio=(1, 2, 4))))
    assert matched(d) == [{"nets": ["NIN", "NOUT1", "NOUT2"], "gate": "IN"},
                          {"nets": ["IN", "OUT1", "OUT2"], "gate": "VC"}]
    assert matched(d, abutted=True) == [
        {"nets": ["NIN1", "NOUT11", "NOUT21"], "gate": "IN1"}, {"nets": ["IN1", "OUT11", "OUT21"], "gate": "VC1"},
        {"nets": ["NIN2", "NOUT12", "NOUT22"], "gate": "IN2"}, {"nets": ["IN2", "OUT12", "OUT22"], "gate": "VC2"}]


def test_matched_view_lists_every_mirror_cell(tmp_path):
    assert primitives.main(["matched", str(tmp_path)]) == 0
    spec = json.loads((tmp_path / "matched.json").read_text())
    found = {c["cell"]: c for c in spec["cells"] if "_mirror_" in c["cell"]}
    want = [name for d in primitives.MIRRORS for name in (d.name, d.name + "_abut")]
    assert list(found) == want
    for d in primitives.MIRRORS:
        assert found[d.name]["matched"] == matched(d)
        assert found[d.name + "_abut"]["matched"] == matched(d, True)
        assert found[d.name]["gds"] == f"build/gds/{d.name}.gds"
