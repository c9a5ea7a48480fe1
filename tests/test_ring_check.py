import json

import klayout.db as kdb
import pytest

from dhalayoutkit import tech
from dhalayoutkit.checks import rings
from dhalayoutkit.checks.__main__ import main
from dhalayoutkit.composites.pairs import PairDescription, pair, pair_abutted
from test_checks import ABBA, ROOT, figures
from test_checks import gds as row_gds

# RING DRAWING
# A ring is drawn round a path of corners, counter-clockwise. Its tap, li and
# met1 bands are 340 nm wide and centred on the path, and a licon cut is
# centred at each arc length of `cuts` from the first corner. The rectangle
# RECT has its tap hole at 170,170 to 3830,1830 and a perimeter of 12000 nm,
# so cuts every 500 nm put one on each corner: s = 0, 4000, 6000 and 10000.
RECT = [(0, 0), (4000, 0), (4000, 2000), (0, 2000)]
OUTER = [(-1000, -1000), (5000, -1000), (5000, 3000), (-1000, 3000)]
HALF = 170
PITCH = 500
GATES = [(1000, 800), (2500, 800)]
# a 5 nm slit across the left side, between the cuts at y 1000 and 1500
SLIT = kdb.Box(-HALF, 1245, HALF, 1250)


def length(corners):
    return sum(abs(x1 - x0) + abs(y1 - y0)
               for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]))


def along(corners, s):
    for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]):
        side = abs(x1 - x0) + abs(y1 - y0)
        if s < side:
            return x0 + (x1 - x0) // side * s, y0 + (y1 - y0) // side * s
        s -= side
    raise ValueError(f"arc length past the perimeter of {corners}")


def cuts(changes=None, corners=RECT):
    """A cut every pitch; `changes` moves the cut at s to another s, or drops it for None."""
    changes = changes or {}
    moved = [changes.get(s, s) for s in range(0, length(corners), PITCH)]
    return [s for s in moved if s is not None]


def ring(cell, kind, corners=RECT, dx=0, at=None, gaps=()):
    corners = [(x + dx, y) for x, y in corners]
    outline = kdb.Region(kdb.Polygon([kdb.Point(x, y) for x, y in corners]))
    band = outline.sized(HALF) - outline.sized(-HALF)
    implant = "nsdm" if kind == "nwell" else "psdm"
    shapes = {"tap": band, "li": band, "met1": band, implant: band.sized(125), "licon": kdb.Region()}
    if kind == "nwell":
        shapes["nwell"] = outline.sized(HALF + 180)
    for s in cuts(corners=corners) if at is None else at:
        x, y = along(corners, s)
        shapes["licon"].insert(kdb.Box(x - 85, y - 85, x + 85, y + 85))
    for name, box in gaps:
        shapes[name] = shapes[name] - kdb.Region(box.moved(dx, 0))
    for name, region in shapes.items():
        cell.shapes(cell.layout().layer(*tech.layer(name))).insert(region)


def gate(cell, x, y, implant):
    for name, box in (("diff", kdb.Box(x, y, x + 600, y + 500)),
                      ("poly", kdb.Box(x + 225, y - 130, x + 375, y + 630)),
                      (implant, kdb.Box(x - 125, y - 125, x + 725, y + 625))):
        cell.shapes(cell.layout().layer(*tech.layer(name))).insert(box)


def gds(tmp_path, *drawn, gates=(), name="ringed"):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)
    for kwargs in drawn:
        ring(cell, **kwargs)
    for x, y, implant in gates:
        gate(cell, x, y, implant)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def more(path, *shapes):
    """Each (layer, shape) added to a drawn GDS."""
    layout = kdb.Layout()
    layout.read(str(path))
    for name, shape in shapes:
        layout.top_cell().shapes(layout.layer(*tech.layer(name))).insert(shape)
    layout.write(str(path))
    return path


def entry(path, *kinds, cell="ringed", pitch=PITCH, matched=()):
    return {"cell": cell, "gds": str(path), "matched": list(matched),
            "rings": [{"kind": kind, "pitch_nm": pitch} for kind in kinds]}


def check(tmp_path, capsys, *entries, options=("--judge",)):
    spec = tmp_path / "rings.json"
    spec.write_text(json.dumps({"cells": list(entries)}))
    code = main([str(spec), *options])
    out, err = capsys.readouterr()
    return code, out, err


def ptap_cell(tmp_path, **kwargs):
    nfets = [(x, y, "nsdm") for x, y in GATES]
    return gds(tmp_path, dict(kind="ptap", **kwargs), gates=nfets)


CLEAN = [("ring_tap_closed", 1), ("ring_strap_closed", 1), ("ring_pitch_margin_nm", 5)]


# CLEAN RINGS
def test_ptap_ring_round_nfets_passes(tmp_path, capsys):
    code, out, err = check(tmp_path, capsys, entry(ptap_cell(tmp_path), "ptap"))
    assert (code, err) == (0, "")
    assert figures(out) == CLEAN
    assert "# ring ptap, pitch 500 nm: tap loops 1, holes 1, devices 2" in out
    assert "ring_pitch_margin_nm = 5.00" in out and "FAIL" not in out


def test_nwell_ring_inside_a_ptap_ring_passes(tmp_path, capsys):
    pfets = [(x, y, "psdm") for x, y in GATES]
    path = gds(tmp_path, dict(kind="nwell"), dict(kind="ptap", corners=OUTER), gates=pfets)
    code, out, err = check(tmp_path, capsys, entry(path, "nwell", "ptap"))
    assert (code, err) == (0, "")
    assert figures(out) == CLEAN + CLEAN
    assert out.index("# ring nwell") < out.index("# ring ptap")


def test_ring_alone_passes(tmp_path, capsys):
    code, out, _ = check(tmp_path, capsys, entry(gds(tmp_path, dict(kind="nwell")), "nwell"))
    assert code == 0 and figures(out) == CLEAN
    assert "devices 0" in out


def test_manhattan_ring_with_a_notch_is_measured(tmp_path, capsys):
    # an L of perimeter 14000 with its inner corner at 2000,1000, s = 7000
    shape = [(0, 0), (4000, 0), (4000, 1000), (2000, 1000), (2000, 3000), (0, 3000)]
    clean = check(tmp_path, capsys, entry(gds(tmp_path, dict(kind="ptap", corners=shape)), "ptap"))
    assert clean[0] == 0 and figures(clean[1]) == CLEAN
    moved = cuts({7000: 7010}, corners=shape)
    code, out, _ = check(tmp_path, capsys,
                         entry(gds(tmp_path, dict(kind="ptap", corners=shape, at=moved)), "ptap"))
    assert code == 1 and ("ring_pitch_margin_nm", -5) in figures(out)
    # 500 from 2500,1000 (s = 6500) to the inner corner, then 10 up
    [line] = [line for line in out.splitlines() if "widest contact gap" in line]
    assert "gap 510.00 nm" in line and "2500,1000" in line and "2000,1010" in line


# TAP LOOP
@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_tap_gap_of_one_grid_step_fails(tmp_path, capsys, kind):
    code, out, err = check(tmp_path, capsys,
                           entry(gds(tmp_path, dict(kind=kind, gaps=[("tap", SLIT)])), kind))
    assert (code, err) == (1, "")
    assert figures(out) == [("ring_tap_closed", 0), ("ring_strap_closed", 0)]
    assert "the tap has no closed loop, so no contact pitch is measured" in out
    assert f"FAIL ringed ring {kind} ring_tap_closed = 0 (minimum 1)" in out
    assert f"FAIL ringed ring {kind} ring_strap_closed = 0 (minimum 1)" in out
    assert f"FAIL ringed ring {kind} ring_pitch_margin_nm not measured" in out


@pytest.mark.parametrize("kind, layer", [("ptap", "psdm"), ("ptap", "nwell"),
                                         ("nwell", "nsdm"), ("nwell", "nwell")])
def test_gap_in_the_implant_or_well_of_the_tap_fails(tmp_path, capsys, kind, layer):
    # the slit, widened to cross the implant band, cuts the implant or the
    # n-well ring's well; over a p-tap ring, n-well is added across the band
    across = SLIT.enlarged(200, 0)
    if (kind, layer) == ("ptap", "nwell"):
        path = more(gds(tmp_path, dict(kind=kind)), ("nwell", across))
    else:
        path = gds(tmp_path, dict(kind=kind, gaps=[(layer, across)]))
    code, out, _ = check(tmp_path, capsys, entry(path, kind))
    assert code == 1 and figures(out)[0] == ("ring_tap_closed", 0)


def test_ring_round_no_device_fails(tmp_path, capsys):
    # the nfets stand to the right of the ring, whose tap ends at x = 4170
    path = gds(tmp_path, dict(kind="ptap"), gates=[(5000, 800, "nsdm")])
    code, out, _ = check(tmp_path, capsys, entry(path, "ptap"))
    assert code == 1
    assert figures(out) == [("ring_tap_closed", 0), ("ring_strap_closed", 1),
                            ("ring_pitch_margin_nm", 5)]
    assert "devices outside every hole of the tap, within 5225,800 to 5375,1300 nm" in out
    assert out.count("FAIL") == 1


def body(x, y):
    """A res_xhigh_po body 350 x 1000 nm between poly heads."""
    return [("poly", kdb.Box(x, y - 300, x + 350, y + 1300)), ("polyres", kdb.Box(x, y, x + 350, y + 1000))]


@pytest.mark.parametrize("x, closed", [(1500, 1), (5000, 0)])
def test_resistor_body_must_lie_inside_the_ring(tmp_path, capsys, x, closed):
    # the tap's hole spans x 170 to 3830 and y 170 to 1830
    path = more(gds(tmp_path, dict(kind="ptap")), *body(x, 500))
    code, out, _ = check(tmp_path, capsys, entry(path, "ptap"))
    assert figures(out)[0] == ("ring_tap_closed", closed)
    assert "holes 1, devices 1" in out
    assert code == (0 if closed else 1)
    if not closed:
        assert "devices outside every hole of the tap, within 5000,500 to 5350,1500 nm" in out


@pytest.mark.parametrize("space", [300, 0])
def test_abutted_rings_each_round_their_devices_pass(tmp_path, capsys, space):
    # the second ring's tap starts `space` past the first's, which ends at x = 4170
    shift = 4000 + 2 * HALF + space
    nfets = [(x + dx, y, "nsdm") for x, y in GATES for dx in (0, shift)]
    path = gds(tmp_path, dict(kind="ptap"), dict(kind="ptap", dx=shift), gates=nfets)
    code, out, _ = check(tmp_path, capsys, entry(path, "ptap"))
    assert code == 0 and figures(out) == CLEAN
    loops = 1 if space == 0 else 2
    assert f"tap loops {loops}, holes 2, devices 4" in out


@pytest.mark.parametrize("space", [300, 0])
def test_abutted_rings_one_with_a_gap_fail(tmp_path, capsys, space):
    shift = 4000 + 2 * HALF + space
    nfets = [(x + dx, y, "nsdm") for x, y in GATES for dx in (0, shift)]
    slit = [("tap", SLIT.moved(4000, 0))]      # the second ring's right side
    path = gds(tmp_path, dict(kind="ptap"), dict(kind="ptap", dx=shift, gaps=slit), gates=nfets)
    code, out, _ = check(tmp_path, capsys, entry(path, "ptap"))
    assert code == 1 and figures(out)[0] == ("ring_tap_closed", 0)
    assert "tap loops 1, holes 1, devices 4" in out


# METAL STRAP
@pytest.mark.parametrize("layer", ["li", "met1"])
def test_gap_in_one_strap_layer_fails(tmp_path, capsys, layer):
    code, out, _ = check(tmp_path, capsys, entry(ptap_cell(tmp_path, gaps=[(layer, SLIT)]), "ptap"))
    assert code == 1
    assert figures(out) == [("ring_tap_closed", 1), ("ring_strap_closed", 0),
                            ("ring_pitch_margin_nm", 5)]
    assert f"the {layer} strap does not close round the hole at 170,170 to 3830,1830 nm" in out
    other = "met1" if layer == "li" else "li"
    assert f"the {other} strap" not in out
    assert "FAIL ringed ring ptap ring_strap_closed = 0 (minimum 1)" in out


def test_strap_off_the_tap_does_not_close_it(tmp_path, capsys):
    # met1 round the slit outside the tap, whose left edge is at x = -170,
    # closes the met1 loop but is not strap
    path = more(ptap_cell(tmp_path, gaps=[("met1", SLIT)]),
                ("met1", kdb.Box(-600, 1000, -170, 1500)), ("met1", kdb.Box(-600, 1000, 0, 1200)),
                ("met1", kdb.Box(-600, 1300, 0, 1500)))
    code, out, _ = check(tmp_path, capsys, entry(path, "ptap"))
    assert code == 1 and ("ring_strap_closed", 0) in figures(out)


# CONTACT PITCH
@pytest.mark.parametrize("move, margin", [
    ({1500: 1505}, 0),          # on the bottom side: gaps of 505 and 495
    ({1500: 1510}, -5),         # 510 and 490
    ({4000: 4005}, 0),          # the corner cut 5 nm up the right side: 505 round the corner
    ({4000: 4010}, -5),         # 510 along the path, though only 500.1 straight
])
def test_pitch_at_and_past_the_limit(tmp_path, capsys, move, margin):
    path = ptap_cell(tmp_path, at=cuts(move))
    code, out, _ = check(tmp_path, capsys, entry(path, "ptap"))
    assert figures(out)[2] == ("ring_pitch_margin_nm", margin)
    assert code == (1 if margin < 0 else 0)
    assert ("FAIL ringed ring ptap ring_pitch_margin_nm = -5.00 (minimum 0)" in out) == (margin < 0)


def test_pitch_against_hand_calculation(tmp_path, capsys):
    # The corner cut at 4000,2000 (s = 6000) is dropped and the cut at
    # 4000,1500 (s = 5500) moved down to 4000,1400 (s = 5400). The widest gap
    # runs from 4000,1400 up 600 nm to the corner and left 500 nm to the cut
    # at 3500,2000 (s = 6500): 1100 nm along the path, against 781 nm in a
    # straight line. The margin is 500 + 5 - 1100 = -595.00 nm. The next
    # widest gap, 5000 to 5400, is 400 nm.
    path = ptap_cell(tmp_path, at=cuts({6000: None, 5500: 5400}))
    [found] = rings.measure(path, "ringed", [{"kind": "ptap", "pitch_nm": PITCH}])
    widest = found.widest()
    assert widest.width == pytest.approx(1100)
    assert {widest.start, widest.end} == {(4000, 1400), (3500, 2000)}
    assert found.margin() == pytest.approx(-595)
    code, out, _ = check(tmp_path, capsys, entry(path, "ptap"))
    assert code == 1 and "ring_pitch_margin_nm = -595.00" in out


def test_gap_across_the_start_of_the_path(tmp_path):
    # without the cut at 0,0 its neighbours 500,0 and 0,500 are 1000 nm apart
    # round the corner, wherever the path begins
    [found] = rings.measure(ptap_cell(tmp_path, at=cuts({0: None})), "ringed",
                            [{"kind": "ptap", "pitch_nm": PITCH}])
    assert found.widest().width == pytest.approx(1000)
    assert {found.widest().start, found.widest().end} == {(500, 0), (0, 500)}


@pytest.mark.parametrize("wide, narrow", [(1500, 7500), (7500, 1500)])
def test_widest_gap_in_either_order_along_the_loop(tmp_path, wide, narrow):
    # s = 1500 is 1500,0 on the bottom and s = 7500 is 2500,2000 on the top.
    # Dropping the cut at `wide` leaves a gap of 1000; moving the one at
    # `narrow` 100 nm on leaves 600 and 400. Swapping the two puts the wide
    # gap first along the path in one case and last in the other.
    path = ptap_cell(tmp_path, at=cuts({wide: None, narrow: narrow + 100}))
    [found] = rings.measure(path, "ringed", [{"kind": "ptap", "pitch_nm": PITCH}])
    assert found.widest().width == pytest.approx(1000)
    ends = {along(RECT, wide - PITCH), along(RECT, wide + PITCH)}
    assert {found.widest().start, found.widest().end} == ends
    assert sorted(gap.width for gap in found.gaps) == [1000]


@pytest.mark.parametrize("wider_first", [True, False])
def test_widest_gap_over_two_loops(tmp_path, capsys, wider_first):
    # The left ring drops one cut (gap 1000), the right moves one by 100 (gap 600).
    shift = 4000 + 2 * HALF + 300
    one, two = cuts({1500: None}), cuts({1500: 1600})
    left, right = (one, two) if wider_first else (two, one)
    path = gds(tmp_path, dict(kind="ptap", at=left), dict(kind="ptap", dx=shift, at=right))
    [found] = rings.measure(path, "ringed", [{"kind": "ptap", "pitch_nm": PITCH}])
    assert sorted(gap.width for gap in found.gaps) == pytest.approx([600, 1000])
    assert found.margin() == pytest.approx(-495)
    hole = found.widest().hole
    assert hole.left == (170 if wider_first else 170 + shift)
    code, out, _ = check(tmp_path, capsys, entry(path, "ptap"))
    assert code == 1 and figures(out)[2] == ("ring_pitch_margin_nm", -495)


def test_facing_ring_cuts_are_not_counted(tmp_path, capsys):
    # The taps touch and merge. The first ring's right side has no cut at
    # 4000,1000 (s = 5000), and the second ring's left side cuts at x = 4340
    # lie 510 nm off the first hole, so the gap stays 1000.
    shift = 4000 + 2 * HALF
    path = gds(tmp_path, dict(kind="ptap", at=cuts({5000: None})), dict(kind="ptap", dx=shift))
    code, out, _ = check(tmp_path, capsys, entry(path, "ptap"))
    assert "tap loops 1, holes 2" in out
    assert figures(out)[2] == ("ring_pitch_margin_nm", -495)
    assert "from 4000,500 to 4000,1500 nm" in out or "from 4000,1500 to 4000,500 nm" in out


def test_second_row_of_cuts_is_not_counted(tmp_path, capsys):
    # The tap is widened below the bottom side's gap and a cut placed at
    # 1500,-170, 340 nm from the hole against the row's 170: it does not close the gap.
    path = more(ptap_cell(tmp_path, at=cuts({1500: None})),
                ("tap", kdb.Box(1000, -600, 2000, -170)), ("psdm", kdb.Box(875, -725, 2125, -170)),
                ("licon", kdb.Box(1415, -255, 1585, -85)))
    code, out, _ = check(tmp_path, capsys, entry(path, "ptap"))
    assert figures(out)[2] == ("ring_pitch_margin_nm", -495)


def test_loop_without_a_cut_is_not_measured(tmp_path, capsys):
    code, out, _ = check(tmp_path, capsys, entry(ptap_cell(tmp_path, at=[]), "ptap"))
    assert code == 1
    assert figures(out) == [("ring_tap_closed", 1), ("ring_strap_closed", 1)]
    assert "no licon on the tap round the hole at 170,170 to 3830,1830 nm" in out
    assert "FAIL ringed ring ptap ring_pitch_margin_nm not measured" in out


def test_one_cut_leaves_the_whole_loop_as_its_gap(tmp_path):
    [found] = rings.measure(ptap_cell(tmp_path, at=[2500]), "ringed",
                            [{"kind": "ptap", "pitch_nm": PITCH}])
    assert found.widest().width == pytest.approx(12000)


def test_without_judge_a_failing_ring_exits_0(tmp_path, capsys):
    code, out, _ = check(tmp_path, capsys, entry(ptap_cell(tmp_path, gaps=[("tap", SLIT)]), "ptap"),
                         options=())
    assert code == 0 and "FAIL" not in out and ("ring_tap_closed", 0) in figures(out)


# REFUSED INPUTS
def refused(tmp_path, capsys, spec_entry, says):
    code, out, err = check(tmp_path, capsys, spec_entry)
    assert (code, out) == (2, "")
    assert says in err, err


def test_missing_gds_fails(tmp_path, capsys):
    refused(tmp_path, capsys, entry(tmp_path / "absent.gds", "ptap"),
            f"GDS file {tmp_path / 'absent.gds'} does not exist")


@pytest.mark.parametrize("content", [b"not a stream file\n", b""])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    refused(tmp_path, capsys, entry(path, "ptap"), f"GDS file {path} cannot be read")


def test_cell_not_in_gds_fails(tmp_path, capsys):
    refused(tmp_path, capsys, entry(ptap_cell(tmp_path), "ptap", cell="noring"),
            "cell noring is not in GDS file")


def test_entry_with_neither_matched_sets_nor_rings_fails(tmp_path, capsys):
    refused(tmp_path, capsys, entry(ptap_cell(tmp_path)),
            "cell ringed lists no matched set and no ring")


@pytest.mark.parametrize("ring, says", [
    ({"kind": "ntap", "pitch_nm": 500}, "ring kind 'ntap' is not one of nwell, ptap"),
    ({"pitch_nm": 500}, "ring kind None is not one of"),
    ({"kind": "ptap"}, "the ptap ring's pitch_nm None is not a whole number of nm above 0"),
    ({"kind": "ptap", "pitch_nm": 0}, "pitch_nm 0 is not"),
    ({"kind": "ptap", "pitch_nm": -500}, "pitch_nm -500 is not"),
    ({"kind": "ptap", "pitch_nm": 500.5}, "pitch_nm 500.5 is not"),
    ({"kind": "ptap", "pitch_nm": "500"}, "pitch_nm '500' is not"),
    ({"kind": "ptap", "pitch_nm": True}, "pitch_nm True is not"),
])
def test_bad_ring_in_spec_fails(tmp_path, capsys, ring, says):
    spec_entry = entry(ptap_cell(tmp_path))
    spec_entry["rings"] = [ring]
    refused(tmp_path, capsys, spec_entry, says)


def test_ring_kind_listed_twice_fails(tmp_path, capsys):
    refused(tmp_path, capsys, entry(ptap_cell(tmp_path), "ptap", "ptap"),
            "the ptap ring is listed twice")


@pytest.mark.parametrize("drawn, listed, says", [
    ("ptap", "nwell", "the nwell ring has no tap (nsdm tap in nwell)"),
    ("nwell", "ptap", "the ptap ring has no tap (psdm tap outside nwell)"),
])
def test_ring_without_its_tap_fails(tmp_path, capsys, drawn, listed, says):
    refused(tmp_path, capsys, entry(gds(tmp_path, dict(kind=drawn)), listed), says)


def test_non_manhattan_hole_fails(tmp_path, capsys):
    # a 45 degree corner inside the hole
    corner = kdb.Polygon([kdb.Point(170, 170), kdb.Point(470, 170), kdb.Point(170, 470)])
    path = more(ptap_cell(tmp_path), ("tap", corner), ("psdm", corner))
    refused(tmp_path, capsys, entry(path, "ptap"), "is not Manhattan")


# EVERY CELL OF THE SPEC FROM ONE NETLIST
def pair_and_rings(tmp_path):
    pair = row_gds(tmp_path, dict(nets=ABBA))
    pfets = [(x, y, "psdm") for x, y in GATES]
    return [{"cell": "pair", "gds": str(pair), "matched": [["DA", "DB"]]},
            entry(gds(tmp_path, dict(kind="nwell"), gates=pfets), "nwell"),
            entry(gds(tmp_path, dict(kind="ptap"), name="alone"), "ptap", cell="alone")]


def netlist(tmp_path, devices):
    lines = [".subckt ringed B"]
    lines += [f"X{i} D G S B sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.15" for i in range(devices)]
    path = tmp_path / "ringed.spice"
    path.write_text("\n".join(lines + [".ends ringed"]) + "\n")
    return path


def test_all_prints_every_cell(tmp_path, capsys):
    options = ("--judge", "--all", "--netlist", str(netlist(tmp_path, 2)))
    code, out, err = check(tmp_path, capsys, *pair_and_rings(tmp_path), options=options)
    assert (code, err) == (0, "")
    assert [line for line in out.splitlines() if line.startswith("# cell ")] == [
        f"# cell pair ({tmp_path / 'pair.gds'})", f"# cell ringed ({tmp_path / 'ringed.gds'})",
        f"# cell alone ({tmp_path / 'alone.gds'})"]
    assert figures(out) == [("centroid_dx_nm", 0), ("centroid_dy_nm", 0),
                            ("dummies_left", 1), ("dummies_right", 1)] + CLEAN + CLEAN


def test_netlist_alone_prints_its_own_cell(tmp_path, capsys):
    options = ("--judge", "--netlist", str(netlist(tmp_path, 2)))
    code, out, _ = check(tmp_path, capsys, *pair_and_rings(tmp_path), options=options)
    assert code == 0
    assert "# cell ringed " in out and "# cell pair " not in out and "# cell alone " not in out
    assert figures(out) == CLEAN


def test_all_still_counts_the_netlist_cell(tmp_path, capsys):
    options = ("--all", "--netlist", str(netlist(tmp_path, 3)))
    code, out, err = check(tmp_path, capsys, *pair_and_rings(tmp_path), options=options)
    assert (code, out) == (2, "")
    assert "cell ringed of" in err and "2 devices in the GDS, but 3 in the extracted netlist" in err


def test_all_needs_its_netlist_cell_in_the_spec(tmp_path, capsys):
    cells = pair_and_rings(tmp_path)
    options = ("--all", "--netlist", str(netlist(tmp_path, 2)))
    code, out, err = check(tmp_path, capsys, cells[0], cells[2], options=options)
    assert (code, out) == (2, "") and "cell ringed of netlist" in err


def test_all_without_a_netlist_fails(tmp_path, capsys):
    code, out, err = check(tmp_path, capsys, *pair_and_rings(tmp_path), options=("--all",))
    assert (code, out) == (2, "") and "--all applies to --netlist" in err


# A LANDED RING AT ITS LIMIT
# tests/cases/ring_pitch_landed.json: a licon of a landed ring, on the ring's
# left side, moved up or down the loop. Its neighbours sit 500 nm above and
# below, so a move of 5 nm leaves a gap of 505 nm, the pitch plus one grid
# step, and 10 nm one of 510 nm. Positions along the loop were floats before,
# and the 5 nm case read a margin of -2.3e-13 nm and failed.
LANDED = json.loads((ROOT / "tests" / "cases" / "ring_pitch_landed.json").read_text())


def landed_gds(tmp_path, dy):
    """The landed cell, flattened, with the case's licon moved dy nm."""
    case = LANDED["pair"]
    d = PairDescription(case["device"], case["w"], case["l"], case["fingers"], case["pattern"],
                        ring=case["ring"])
    drawn = pair_abutted(d) if case["abutted"] else pair(d)
    assert drawn.name == LANDED["cell"] and tech.to_nm(d.ring_pitch) == LANDED["pitch_nm"]
    path = drawn.write_gds(tmp_path / "landed.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    shapes = top.shapes(layout.layer(*tech.layer("licon")))
    target = kdb.Box(*LANDED["licon_nm"])
    [found] = [shape for shape in shapes.each() if shape.bbox() == target]
    found.box = target.moved(0, dy)
    moved = tmp_path / f"landed_{dy}.gds"
    layout.write(str(moved))
    return moved


@pytest.mark.parametrize("case", LANDED["cases"], ids=lambda case: f"dy{case['dy_nm']}")
def test_landed_ring_at_and_past_its_limit(tmp_path, capsys, case):
    path = landed_gds(tmp_path, case["dy_nm"])
    ring = [{"kind": LANDED["pair"]["ring"], "pitch_nm": LANDED["pitch_nm"]}]
    [found] = rings.measure(path, LANDED["cell"], ring)
    assert found.widest().width == case["widest_gap_nm"]
    assert found.margin() == case["margin_nm"]
    code, out, _ = check(tmp_path, capsys, entry(path, "ptap", cell=LANDED["cell"]))
    assert figures(out)[2] == ("ring_pitch_margin_nm", case["margin_nm"])
    assert code == (0 if case["passes"] else 1)


def test_landed_case_file_holds_the_limit_and_one_step_past():
    steps = sorted(case["dy_nm"] for case in LANDED["cases"])
    assert {5, 10} <= set(steps) and {-5, -10} <= set(steps)
    for case in LANDED["cases"]:
        assert case["margin_nm"] == LANDED["pitch_nm"] + tech.GRID - case["widest_gap_nm"]
        assert case["passes"] == (case["margin_nm"] >= 0)
