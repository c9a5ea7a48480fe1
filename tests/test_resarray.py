import json
from functools import lru_cache

import klayout.db as kdb
import pytest

from cells import primitives
from conftest import ROOT
from dhalayoutkit import tech
from dhalayoutkit.composites.resarray import (ArrayDescription, matched, placement, resarray,
                                              resarray_abutted, tracks)

REFERENCE = primitives.RES_ARRAYS[0]
SMALL = ArrayDescription(0.69, 2, (1, 3), dummies=1)


def _region(cell, name):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layout.layer(*tech.layer(name))))


@lru_cache(maxsize=None)
def drawn(d, abutted=False):
    return resarray_abutted(d) if abutted else resarray(d)


# NETS FROM THE GDS
def trace(cell):
    """(body box, [net at its lower end, net at its upper end]) of every resistor body, left to right.

    Nets come from the GDS alone: each head (poly off the body marker) joined
    through licon, li, mcon, met1, via1, met2, via2 and met3, named by the pin texts.
    """
    layout, top = cell.layout, cell.top
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*tech.layer(name)), name)

    heads = layer("poly") - layer("polyres")
    l2n.register(heads, "heads")
    found = {name: layer(name) for name in ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")}
    l2n.connect(heads)
    l2n.connect(heads, found["licon"])
    for name in ("li", "met1", "met2", "met3"):
        l2n.connect(found[name])
    for cut, lower, upper in (("licon", "li", None), ("mcon", "li", "met1"),
                              ("via1", "met1", "met2"), ("via2", "met2", "met3")):
        l2n.connect(found[cut])
        l2n.connect(found[cut], found[lower])
        if upper:
            l2n.connect(found[cut], found[upper])
    for metal in ("met1", "met3"):
        l2n.connect(found[metal], l2n.make_text_layer(layout.layer(*tech.layer(metal + ".pin")), metal + ".pin"))
    l2n.extract_netlist()

    out = []
    for body in sorted((p.bbox() for p in _region(cell, "polyres").merged().each()), key=lambda b: b.left):
        x = body.center().x
        ends = [l2n.probe_net(heads, kdb.Point(x, y)) for y in (body.bottom - 10, body.top + 10)]
        out.append((body, [net.expanded_name() if net else None for net in ends]))
    return out


def chains(bodies, ports):
    """Walk the string from the first port: the bodies between each port and the next."""
    active = [(body, ends) for body, ends in bodies if ends != ["B", "B"]]
    groups, net, used = [], ports[0], set()
    for port in ports[1:]:
        group = []
        while net != port:
            here = [k for k, (_, ends) in enumerate(active) if net in ends and k not in used]
            assert len(here) == 1, (net, here)
            k = here[0]
            used.add(k)
            group.append(active[k][0])
            ends = active[k][1]
            net = ends[1] if ends[0] == net else ends[0]
        groups.append(group)
    assert used == set(range(len(active)))
    return groups


# DESCRIPTION
@pytest.mark.parametrize("kwargs, says", [
    (dict(w=0.7), "W 0.7 um is not one of the kit's widths"),
    (dict(l=0.505), "L 0.505 um is under 0.51 um"),
    (dict(l=100.005), "L 100.005 um is over 100 um"),
    (dict(taps=()), "taps must name at least one tap"),
    (dict(taps=(0, 2)), "the first tap must lie at least 1 unit from T0"),
    (dict(taps=(3, 3)), "tap 3 does not lie past tap 3"),
    (dict(taps=(3, 1)), "tap 1 does not lie past tap 3"),
    (dict(taps=(1, 2)), "the 1 units from tap 1 to tap 2 are an odd count"),
    (dict(taps=(1, 3, 6)), "the 3 units from tap 3 to tap 6 are an odd count"),
    (dict(dummies=0), "dummies must be at least 1"),
    (dict(kit="nokit"), "kit 'nokit' is not known"),
])
def test_garbled_array_is_refused(kwargs, says):
    args = dict(w=0.69, l=2, taps=(1, 3, 7, 15)) | kwargs
    with pytest.raises(ValueError, match=says):
        ArrayDescription(**args)


@pytest.mark.parametrize("kwargs, says", [
    (dict(w="0.69"), "w must be a number of um, not '0.69'"),
    (dict(l=None), "l must be a number of um, not None"),
    (dict(taps=[1, 3]), "taps must be a tuple of whole numbers \\(int\\), not \\[1, 3\\] \\(list\\)"),
    (dict(taps=(1, 3.0)), "taps must be a tuple of whole numbers \\(int\\), .*3.0 is a float"),
    (dict(taps=(True, 3)), "taps must be a tuple of whole numbers \\(int\\), .*True is a bool"),
    (dict(dummies=2.0), "dummies must be a whole number \\(int\\), not 2.0"),
    (dict(kit=None), "kit must be a string, not None"),
])
def test_array_of_wrong_type_is_refused_by_field_name(kwargs, says):
    args = dict(w=0.69, l=2, taps=(1, 3, 7, 15)) | kwargs
    with pytest.raises(TypeError, match=says):
        ArrayDescription(**args)


@pytest.mark.parametrize("kwargs", [dict(l=0.51), dict(l=100), dict(taps=(1,)), dict(taps=(2, 6)),
                                    dict(taps=(1, 3)), dict(dummies=1), dict(w=0.35), dict(w=5.73)])
def test_array_at_each_limit_is_taken(kwargs):
    args = dict(w=0.69, l=2, taps=(1, 3, 7, 15)) | kwargs
    assert ArrayDescription(**args).units == args["taps"][-1]


def test_names_carry_the_unit_size_the_taps_and_the_dummies_off_the_default():
    assert ArrayDescription(0.69, 24, (1, 3, 7, 15)).name == "res_xhigh_po_w0p69_l24_array_t1_3_7_15"
    assert ArrayDescription(1.41, 8.5, (2, 6), dummies=1).name == "res_xhigh_po_w1p41_l8p5_array_t2_6_d1"


# NETLIST AND PORTS
def test_netlist_equals_the_written_case():
    want = (ROOT / "tests" / "cases" / f"{SMALL.name}.spice").read_text()
    assert resarray(SMALL).netlist == want


def test_netlist_strings_every_unit_in_order_then_the_dummies():
    lines = resarray(REFERENCE).netlist.splitlines()
    units = [line.split() for line in lines if line.startswith("XU")]
    assert [u[0] for u in units] == [f"XU{k}" for k in range(1, 16)]
    nodes = [units[0][1]] + [u[2] for u in units]
    assert [u[1] for u in units] == nodes[:-1]
    assert {k: nodes[k] for k in (0, 1, 3, 7, 15)} == {0: "T0", 1: "T1", 3: "T3", 7: "T7", 15: "T15"}
    assert len(set(nodes)) == 16
    dummies = [line.split() for line in lines if line.startswith("XD")]
    assert len(dummies) == 2 * REFERENCE.dummies
    for line in units + dummies:
        assert line[3:] == ["B", "sky130_fd_pr__res_xhigh_po", "w=0.69", "l=24"]
    assert all(d[1:3] == ["B", "B"] for d in dummies)


def test_ports_alone_and_abutted_are_the_subcircuit_ports_in_order():
    one, two = drawn(REFERENCE), drawn(REFERENCE, True)
    assert one.ports == ["T0", "T1", "T3", "T7", "T15", "B"]
    assert two.ports == ["T01", "T11", "T31", "T71", "T151", "T02", "T12", "T32", "T72", "T152", "B"]
    for cell in (one, two):
        assert cell.netlist.splitlines()[1].split()[2:] == cell.ports
    assert _region(two, "boundary").bbox().width() == 2 * _region(one, "boundary").bbox().width()


@pytest.mark.parametrize("abutted", [False, True])
def test_every_pin_lies_on_its_metal(abutted):
    cell = drawn(REFERENCE, abutted)
    for p in cell.pins:
        assert (kdb.Region(p.box) - _region(cell, p.layer)).is_empty(), p.name


def test_same_description_gives_the_same_gds_bytes(tmp_path):
    a = resarray(SMALL).write_gds(tmp_path / "a.gds").read_bytes()
    b = resarray(SMALL).write_gds(tmp_path / "b.gds").read_bytes()
    assert a == b


# PLACEMENT
@pytest.mark.parametrize("taps", [(1, 3, 7, 15), (2, 6), (3, 7, 9), (1,), (5, 15, 31)])
def test_units_of_each_tap_sit_in_pairs_about_the_centre(taps):
    d = ArrayDescription(0.69, 2, taps)
    order = placement(d)
    assert sorted(order) == list(range(d.units))
    centre2 = d.units - 1                           # twice the centre column
    start = 0
    for count in taps:
        columns = sorted(order[start:count])
        assert [centre2 - c for c in reversed(columns)] == columns, (count, columns)
        start = count


def test_reference_placement_nests_the_steps_from_the_centre_out():
    groups = [sorted(abs(c - 7) for c in group) for group in
              (placement(REFERENCE)[a:b] for a, b in ((0, 1), (1, 3), (3, 7), (7, 15)))]
    assert groups == [[0], [1, 1], [2, 2, 3, 3], [4, 4, 5, 5, 6, 6, 7, 7]]


@pytest.mark.parametrize("taps", [(1, 3, 7, 15), (2, 6), (3, 7, 9), (1, 3, 7, 15, 31)])
def test_tracks_of_one_level_never_share_a_column(taps):
    plan = tracks(ArrayDescription(0.69, 2, taps))
    assert sorted(plan) == list(range(taps[-1] + 1))
    taken = {}
    for j, (side, level, lo, hi) in plan.items():
        assert side == ("top" if j % 2 else "bottom")
        for column in range(lo, hi + 1):
            assert (side, level, column) not in taken, (j, taken.get((side, level, column)))
            taken[(side, level, column)] = j


# LAYOUT, FROM THE GDS
@pytest.mark.parametrize("d", [REFERENCE, primitives.RES_ARRAYS[1], SMALL], ids=lambda d: d.name)
def test_string_runs_through_its_taps_and_each_tap_shares_the_centroid(d):
    bodies = trace(drawn(d))
    ports = d.ports[:-1]
    assert [ends == ["B", "B"] for _, ends in bodies] == \
        [True] * d.dummies + [False] * d.units + [True] * d.dummies
    groups = chains(bodies, ports)
    assert [len(g) for g in groups] == [b - a for a, b in zip((0,) + d.taps, d.taps)]
    centres = [sum(b.center().x for b in g) / len(g) for g in groups]
    assert max(centres) - min(centres) == 0, centres
    assert len({body.center().y for body, _ in bodies}) == 1


@pytest.mark.parametrize("d", [REFERENCE, SMALL], ids=lambda d: d.name)
def test_abutted_copies_each_run_their_own_string(d):
    bodies = trace(drawn(d, True))
    ports = d.ports[:-1]
    half = _region(drawn(d), "boundary").bbox().width()
    for suffix, side in (("1", lambda b: b.right < half), ("2", lambda b: b.left > half)):
        mine = [(b, ends) for b, ends in bodies if side(b)]
        groups = chains(mine, [p + suffix for p in ports])
        centres = {sum(b.center().x for b in g) / len(g) for g in groups}
        assert len(centres) == 1, (suffix, centres)


def test_tracks_do_not_short_the_string():
    # every node of the string is its own net, and no active head reaches B
    d = REFERENCE
    bodies = trace(drawn(d))
    nets = [net for _, ends in bodies if ends != ["B", "B"] for net in ends]
    assert "B" not in nets and None not in nets
    assert len(set(nets)) == d.units + 1
    for net in set(nets):
        want = 1 if net in ("T0", f"T{d.units}") else 2
        assert nets.count(net) == want, net


def _clip(cell, name, box, origin):
    return (_region(cell, name) & kdb.Region(box)).merged().moved(-origin.x, -origin.y)


@pytest.mark.parametrize("d", [REFERENCE, primitives.RES_ARRAYS[1]], ids=lambda d: d.name)
def test_every_head_its_via_stack_and_its_stub_are_the_same(d):
    cell = drawn(d)
    bodies = trace(cell)
    gap = (bodies[1][0].left - bodies[0][0].right) // 2
    height = _region(cell, "boundary").bbox().height()
    margin = 200                                    # short of the ring, past the end contacts
    layers = ("poly", "licon", "li", "mcon", "met1", "via1")
    first, stubs, via2 = {}, [], {}
    for body, ends in bodies:
        column = kdb.Box(body.left - gap, 0, body.right + gap, height)
        for side, edge in (("bottom", body.bottom), ("top", body.top)):
            lo, hi = (edge - tech.RES_HEAD - margin, edge + margin) if side == "bottom" else \
                     (edge - margin, edge + tech.RES_HEAD + margin)
            window = kdb.Box(column.left, lo, column.right, hi)
            stack = [_clip(cell, name, window, kdb.Point(body.left, edge)) for name in layers]
            want = first.setdefault(side, stack)
            for name, a, b in zip(layers, want, stack):
                assert (a ^ b).is_empty(), (body.left, side, name)
        stubs.append(_clip(cell, "met2", column, kdb.Point(body.left, 0)))
        via2[body.left] = (_region(cell, "via2") & kdb.Region(column)).count()
    for stub in stubs[1:]:
        assert (stub ^ stubs[0]).is_empty()

    # two via2 arrays of one size on each unit, none on a dummy
    counts = [via2[body.left] for body, ends in bodies if ends != ["B", "B"]]
    assert len(set(counts)) == 1 and counts[0] > 0
    assert all(via2[body.left] == 0 for body, ends in bodies if ends == ["B", "B"])


def test_one_urpm_polygon_holds_the_whole_row():
    cell = drawn(REFERENCE)
    urpm = _region(cell, "urpm").merged()
    assert urpm.count() == 1
    assert (_region(cell, "polyres") - urpm).is_empty()


# MATCHED SETS FOR THE CHECKS
def test_matched_chains_alone_and_abutted():
    assert matched(REFERENCE) == [["T0:T1", "T1:T3", "T3:T7", "T7:T15"]]
    assert matched(REFERENCE, True) == [["T01:T11", "T11:T31", "T31:T71", "T71:T151"],
                                        ["T02:T12", "T12:T32", "T32:T72", "T72:T152"]]


def test_matched_view_lists_every_array_with_its_chains_and_ring(tmp_path):
    assert primitives.main(["matched", str(tmp_path)]) == 0
    spec = json.loads((tmp_path / "matched.json").read_text())
    arrays = [c for c in spec["cells"] if "_array_" in c["cell"]]
    want = [name for d in primitives.RES_ARRAYS for name in (d.name, d.name + "_abut")]
    assert [c["cell"] for c in arrays] == want
    for c, d in zip(arrays, [d for d in primitives.RES_ARRAYS for _ in (0, 1)]):
        assert c["gds"] == f"build/gds/{c['cell']}.gds"
        assert c["matched"] == matched(d, c["cell"].endswith("_abut"))
        assert c["rings"] == [{"kind": "ptap", "pitch_nm": 500}]
