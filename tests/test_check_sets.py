import json

import klayout.db as kdb
import pytest

from dhalayoutkit import tech
from dhalayoutkit.checks import centroid, dummies
from dhalayoutkit.checks.__main__ import main
from dhalayoutkit.checks.geometry import CheckError, extract, matched_groups
from test_checks import PITCH, STRIP, box, draw_row, figures

# GATE PADS
# A poly pad above gate i, with a licon and a labelled li square on it, puts
# that gate on a named net. Gate i's left edge is at 450 + 600 i (test_checks).
PAD_BOTTOM = 1300


def gate_pads(cell, nets, width=1000):
    for index, net in enumerate(nets):
        if net is None:
            continue
        left = STRIP + PITCH * index
        box(cell, "poly", left, width + 130, left + 150, PAD_BOTTOM + 400, kdb.Trans())
        box(cell, "poly", left - 100, PAD_BOTTOM, left + 250, PAD_BOTTOM + 400, kdb.Trans())
        box(cell, "licon", left - 10, PAD_BOTTOM + 115, left + 160, PAD_BOTTOM + 285, kdb.Trans())
        box(cell, "li", left - 100, PAD_BOTTOM + 30, left + 250, PAD_BOTTOM + 370, kdb.Trans())
        text = kdb.Text(net, kdb.Trans(left + 75, PAD_BOTTOM + 200))
        cell.shapes(cell.layout().layer(*tech.layer("li.label"))).insert(text)


def mos_gds(tmp_path, strips, gates, name="mirror"):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)
    draw_row(cell, strips)
    gate_pads(cell, gates)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


# RESISTOR DRAWING
# Each unit is a vertical poly strip, 700 nm wide unless `widths` says: a
# 2000 nm head at each end and a body between under poly.res. Unit k sits at
# x = 2000 k. Each head carries a licon and an li square; `bottom` and `top`
# name each head's net. A named net is labelled on every head it has; the
# heads of an unnamed one (n...) are joined by an li bar above them.
BODY_W = 700
BODY_L = 6000
HEAD = 2000
UNIT_PITCH = 2000


def draw_units(cell, units, urpm=True, widths=None):
    widths = widths or {}
    trans = kdb.Trans()
    joined = {}
    for k, (bottom, top) in units.items():
        x = UNIT_PITCH * k
        width = widths.get(k, BODY_W)
        box(cell, "poly", x, 0, x + width, 2 * HEAD + BODY_L, trans)
        box(cell, "polyres", x, HEAD, x + width, HEAD + BODY_L, trans)
        for net, y in ((bottom, 500), (top, HEAD + BODY_L + 500)):
            box(cell, "licon", x + 265, y, x + 435, y + 1000, trans)
            box(cell, "li", x + 100, y - 100, x + 600, y + 1100, trans)
            if net.startswith("n"):
                joined.setdefault((net, y), []).append(x)
            else:
                text = kdb.Text(net, kdb.Trans(x + 350, y + 500))
                cell.shapes(cell.layout().layer(*tech.layer("li.label"))).insert(text)
    for (net, y), xs in joined.items():
        box(cell, "li", min(xs) + 100, y + 1300, max(xs) + 600, y + 1500, trans)
        for x in xs:
            box(cell, "li", x + 100, y + 1100, x + 600, y + 1300, trans)
    if urpm:
        right = UNIT_PITCH * max(units) + max([BODY_W, *widths.values()]) + 200
        box(cell, "urpm", UNIT_PITCH * min(units) - 200, -200, right, 2 * HEAD + BODY_L + 200, trans)


def res_gds(tmp_path, units, name="array", **kwargs):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)
    draw_units(cell, units, **kwargs)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(tmp_path, capsys, path, matched, cell, judge=True):
    spec_path = tmp_path / "matched.json"
    entry = {"cell": cell, "gds": str(path), "matched": matched}
    spec_path.write_text(json.dumps({"cells": [entry]}))
    code = main([str(spec_path)] + (["--judge"] if judge else []))
    out, err = capsys.readouterr()
    return code, out, err


# A serpentine string T0, T1, n2, T3 with dummies on B at both ends: units at
# 0 and 4 are dummies, the first unit in the middle (2), the second tap's two
# units at -1 and +1 pitch from it (1 and 3), joined at the top.
STRING = {0: ("B", "B"), 1: ("T1", "n2"), 2: ("T0", "T1"), 3: ("T3", "n2"), 4: ("B", "B")}
CHAINS = [["T0:T1", "T1:T3"]]


# GATE FILTER
def test_gate_filter_keeps_the_devices_of_one_gate_net(tmp_path, capsys):
    # gates 1, 2 on NA and 3, 4 on NB are the mirror units (gate G); gates 5
    # and 6 sit on NA too but have their gate on VC, as a cascode would
    strips = ["S", "S", "NA", "S", "NB", "S", "NA", "X", "X"]
    gates = [None, "G", "G", "G", "G", "VC", "VC", None]
    path = mos_gds(tmp_path, strips, gates)
    extraction = extract(path, "mirror")
    [plain] = centroid.offsets(extraction, [["NA", "NB"]])
    [gated] = centroid.offsets(extraction, [{"nets": ["NA", "NB"], "gate": "G"}])
    # NA without the filter: gates 1, 2, 5, 6 at 1125, 1725, 3525, 4125, so
    # x = 2625; NB: gates 3, 4 at 2325, 2925, so x = 2625 and dx = 0 by chance.
    # With the filter NA holds gates 1 and 2 alone, x = 1425, and dx = 1200.
    assert plain.dx == pytest.approx(0, abs=1e-6)
    assert gated.dx == pytest.approx(1200, abs=1e-6)
    code, out, _ = run(tmp_path, capsys, path, [{"nets": ["NA", "NB"], "gate": "G"}], "mirror")
    assert code == 1 and "FAIL mirror set NA/NB net NB centroid_dx_nm = 1200.00" in out


def test_gate_filter_row_counts_other_gates_as_dummies(tmp_path, capsys):
    strips = ["S", "S", "NA", "S", "NB", "S", "NB", "S", "NA", "S", "S"]
    gates = ["VSS", "G", "G", "G", "G", "G", "G", "G", "G", "VSS"]
    code, out, err = run(tmp_path, capsys, mos_gds(tmp_path, strips, gates),
                         [{"nets": ["NA", "NB"], "gate": "G"}], "mirror")
    assert (code, err) == (0, "")
    assert figures(out) == [("centroid_dx_nm", 0), ("centroid_dy_nm", 0),
                            ("dummies_left", 1), ("dummies_right", 1)]


def test_gate_filter_with_no_device_on_the_gate_fails(tmp_path, capsys):
    strips = ["S", "S", "NA", "S", "NB", "S", "S"]
    gates = [None, "G", "G", "VC", "VC", None]
    code, out, err = run(tmp_path, capsys, mos_gds(tmp_path, strips, gates),
                         [{"nets": ["NA", "NB"], "gate": "G"}], "mirror")
    assert code == 2 and out == ""
    assert "net NB of matched set ['NA', 'NB'] has no device with its gate on G" in err


def test_gate_net_without_label_fails(tmp_path, capsys):
    strips = ["S", "S", "NA", "S", "NB", "S", "S"]
    code, _, err = run(tmp_path, capsys, mos_gds(tmp_path, strips, [None] * 6),
                       [{"nets": ["NA", "NB"], "gate": "G"}], "mirror")
    assert code == 2 and "gate net G of matched set ['NA', 'NB'] is not among the labels" in err


@pytest.mark.parametrize("members", [
    {"nets": ["NA", "NB"]},
    {"nets": ["NA", "NB"], "gate": "G", "drain": "NA"},
    {"nets": ["NA", "NB"], "gate": ["G"]},
    {"nets": "NA NB", "gate": "G"},
    ["NA", 2],
])
def test_garbled_matched_set_fails(tmp_path, capsys, members):
    code, _, err = run(tmp_path, capsys, tmp_path / "any.gds", [members], "mirror")
    assert code == 2 and "a list of matched sets" in err


# RESISTOR EXTRACTION
def test_each_body_is_a_resistor_between_its_heads(tmp_path):
    extraction = extract(res_gds(tmp_path, STRING), "array")
    resistors = [d for d in extraction.devices if d.kind == "r"]
    assert len(resistors) == 5 and extraction.mos == []
    first = next(d for d in resistors if d.center[0] == pytest.approx(2 * UNIT_PITCH + 350))
    assert first.area == BODY_W * BODY_L
    assert first.center[1] == pytest.approx(HEAD + BODY_L / 2)
    # T1 is labelled on two heads that only the string joins, so it names two pieces
    assert len(first.nets) == 2 and len(extraction.labels["T1"]) == 2
    assert first.nets & extraction.labels["T0"] and first.nets & extraction.labels["T1"]


def test_body_net_does_not_short_the_heads(tmp_path):
    extraction = extract(res_gds(tmp_path, {0: ("A", "B")}), "array")
    assert not extraction.labels["A"] & extraction.labels["B"]


# CHAINS
def test_nested_string_shares_its_centroid(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, res_gds(tmp_path, STRING), CHAINS, "array")
    assert (code, err) == (0, "")
    assert figures(out) == [("centroid_dx_nm", 0), ("centroid_dy_nm", 0),
                            ("dummies_left", 1), ("dummies_right", 1)]
    assert "# row 1: urpm" in out and "5 bodies along x" in out


def test_chain_centroid_against_hand_calculation(tmp_path):
    # T0:T1 is the middle unit alone, centre x = 4000 + 350 = 4350.
    # T1:T3 is units 1 (x 2000 + 350, area 700 x 6000) and 3, drawn 1400 nm
    # wide (x 6000 + 700, twice the area):
    #   x = (2350 + 2 x 6700) / 3 = 5250, so dx = 900 (175 by the plain mean)
    # Every body spans y 2000 to 8000, so dy = 0.
    path = res_gds(tmp_path, STRING, widths={3: 1400})
    [offset] = centroid.offsets(extract(path, "array"), CHAINS)
    assert offset.dx == pytest.approx(900, abs=1e-6)
    assert offset.dy == pytest.approx(0, abs=1e-6)


def test_chain_off_centre_fails(tmp_path, capsys):
    # the second tap's units both to the right of the first
    units = {0: ("B", "B"), 1: ("T0", "T1"), 2: ("T1", "n2"), 3: ("T3", "n2"), 4: ("B", "B")}
    code, out, _ = run(tmp_path, capsys, res_gds(tmp_path, units), CHAINS, "array")
    assert code == 1
    assert "FAIL array set T0:T1/T1:T3 net T1:T3 centroid_dx_nm = 3000.00 (limit 5)" in out


def test_chain_takes_parallel_paths(tmp_path):
    units = {0: ("T0", "T1"), 1: ("T1", "T2"), 2: ("T1", "T2")}
    groups = matched_groups(extract(res_gds(tmp_path, units), "array"), ["T0:T1", "T1:T2"])
    assert [len(group) for group in groups] == [1, 2]


@pytest.mark.parametrize("units, says", [
    # the path's middle net carries a label
    ({0: ("T0", "T1"), 1: ("T1", "M"), 2: ("T3", "M")}, "no series path of resistors from T1 to T3"),
    # three resistor ends meet on the middle net
    ({0: ("T0", "T1"), 1: ("T1", "n2"), 2: ("T3", "n2"), 3: ("B", "n2")},
     "no series path of resistors from T1 to T3"),
])
def test_chain_that_is_no_series_path_fails(tmp_path, capsys, units, says):
    code, _, err = run(tmp_path, capsys, res_gds(tmp_path, units), [["T0:T1", "T1:T3"]], "array")
    assert code == 2 and says in err


def test_chain_through_a_mos_fails(tmp_path, capsys):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell("array")
    draw_units(cell, {0: ("T0", "T1"), 1: ("T1", "n2"), 2: ("T3", "n2")})
    # a transistor's strip joined to the li bar of n2, which runs at y 9800 to 10000
    draw_row(cell, ["X", "X"], x=3000, y=11000, label="li.label")
    box(cell, "li", 3140, 9900, 3310, 11200, kdb.Trans())
    path = tmp_path / "array.gds"
    layout.write(str(path))
    code, _, err = run(tmp_path, capsys, path, [["T0:T1", "T1:T3"]], "array")
    assert code == 2 and "no series path of resistors from T1 to T3" in err


@pytest.mark.parametrize("element", ["T0:", ":T1", "T0:T1:T3"])
def test_garbled_chain_fails(tmp_path, capsys, element):
    code, _, err = run(tmp_path, capsys, res_gds(tmp_path, STRING), [["T0:T1", element]], "array")
    assert code == 2 and "is not a chain of the form NET:NET" in err


def test_chain_to_an_unlabelled_net_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, res_gds(tmp_path, STRING), [["T0:T1", "T1:T9"]], "array")
    assert code == 2 and "net T9 of matched set ['T0:T1', 'T1:T9'] is not among the labels" in err


def test_chain_with_a_gate_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, res_gds(tmp_path, STRING),
                       [{"nets": ["T0:T1", "T1:T3"], "gate": "T0"}], "array")
    assert code == 2 and "names a gate net and a chain of resistors (T0:T1)" in err


def test_chain_between_shorted_nets_fails(tmp_path, capsys):
    path = res_gds(tmp_path, STRING)
    layout = kdb.Layout()
    layout.read(str(path))
    # an li bar from T0's head (unit 2, bottom) to T3's (unit 3, bottom)
    layout.top_cell().shapes(layout.layer(*tech.layer("li"))).insert(kdb.Box(4100, 400, 6600, 600))
    layout.write(str(path))
    code, _, err = run(tmp_path, capsys, path, [["T0:T1", "T0:T3"]], "array")
    assert code == 2 and "nets T0 and T3 of matched set" in err and "(a short)" in err


# RESISTOR ROWS
@pytest.mark.parametrize("drop, left, right", [(0, 0, 1), (4, 1, 0)])
def test_urpm_row_missing_a_dummy_fails(tmp_path, capsys, drop, left, right):
    units = {k: nets for k, nets in STRING.items() if k != drop}
    code, out, _ = run(tmp_path, capsys, res_gds(tmp_path, units), CHAINS, "array")
    assert code == 1
    assert figures(out)[2:] == [("dummies_left", left), ("dummies_right", right)]


@pytest.mark.parametrize("fewer_first", [True, False])
def test_fewest_resistor_dummies_in_either_order(tmp_path, fewer_first):
    # two rows of one chain set each, the lower one with a second dummy at its left end
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell("array")
    low, high = (STRING, {-1: ("B", "B"), **STRING}) if fewer_first else ({-1: ("B", "B"), **STRING}, STRING)
    draw_units(cell, {k: tuple(n + "a" if n != "B" else n for n in v) for k, v in low.items()})
    upper = layout.create_cell("upper")
    draw_units(upper, {k: tuple(n + "b" if n != "B" else n for n in v) for k, v in high.items()})
    cell.insert(kdb.CellInstArray(upper.cell_index(), kdb.Trans(0, 20000)))
    path = tmp_path / "array.gds"
    layout.write(str(path))
    sets = [["T0a:T1a", "T1a:T3a"], ["T0b:T1b", "T1b:T3b"]]
    found = dummies.rows(extract(path, "array"), sets)
    assert [row.layer for row in found] == ["urpm", "urpm"]
    assert [row.least() for row in found] == [1, 1]
    assert [row.left for row in found] == ([1, 2] if fewer_first else [2, 1])
    least, failures = dummies.judge(found, minimum=2)
    assert [(index, end) for index, end, _ in failures] == (
        [(0, "left"), (0, "right"), (1, "right")] if fewer_first
        else [(0, "right"), (1, "left"), (1, "right")])


def test_bodies_outside_every_urpm_row_fail(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, res_gds(tmp_path, STRING, urpm=False), CHAINS, "array")
    assert code == 2 and "no diffusion or urpm row holds a matched device" in err


def test_body_with_one_head_fails(tmp_path, capsys):
    path = res_gds(tmp_path, STRING)
    layout = kdb.Layout()
    layout.read(str(path))
    # a body that runs off the poly's end has a head at one end only
    top = layout.top_cell()
    top.shapes(layout.layer(*tech.layer("poly"))).insert(kdb.Box(10000, 0, 10700, 4000))
    top.shapes(layout.layer(*tech.layer("polyres"))).insert(kdb.Box(10000, 2000, 10700, 4000))
    layout.write(str(path))
    code, _, err = run(tmp_path, capsys, path, CHAINS, "array")
    assert code == 2 and "6 resistor bodies drawn but 5 resistors extracted" in err


def test_netlist_count_takes_transistors_only(tmp_path, capsys):
    path = res_gds(tmp_path, STRING)
    net = tmp_path / "array.spice"
    net.write_text(".subckt array T0 T1 T3 B\nX1 T0 T1 B sky130_fd_pr__res_xhigh_po w=0.69 l=6\n"
                   ".ends array\n")
    spec_path = tmp_path / "matched.json"
    spec_path.write_text(json.dumps({"cells": [{"cell": "array", "gds": str(path), "matched": CHAINS}]}))
    assert main([str(spec_path), "--judge", "--netlist", str(net)]) == 0
    capsys.readouterr()
    net.write_text(".subckt array T0 T1 T3 B\nX1 T0 T1 B G sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
                   ".ends array\n")
    assert main([str(spec_path), "--judge", "--netlist", str(net)]) == 2
    assert "0 devices in the GDS, but 1 in the extracted netlist" in capsys.readouterr().err


def test_check_error_is_raised_for_an_unknown_set_member(tmp_path):
    with pytest.raises(CheckError, match="net T9 of matched set"):
        matched_groups(extract(res_gds(tmp_path, STRING), "array"), ["T0", "T9"])
