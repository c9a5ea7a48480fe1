import ast
import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from dhalayoutkit import tech
from dhalayoutkit.checks import centroid, dummies
from dhalayoutkit.checks.__main__ import main, number
from dhalayoutkit.checks.geometry import extract, region_centroid

ROOT = Path(__file__).resolve().parents[1]

# ROW DRAWING
# Gate i has its left edge at 450 + 600 i and source/drain strip i spans
# 600 i to 600 i + 450, so a gate's centre is at 525 + 600 i for L 150.
PITCH = 600
STRIP = 450
STACK = ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")

# d AA BB BB AA d: the B gates are 3 to 6
ABBA = ["S", "S", "DA", "S", "DB", "S", "DB", "S", "DA", "S", "S"]
BAAB = ["S", "S", "DB", "S", "DA", "S", "DA", "S", "DB", "S", "S"]
ABAB = ["S", "S", "DA", "S", "DB", "S", "DA", "S", "DB", "S", "S"]
B_GATES = (3, 4, 5, 6)


def box(cell, name, left, bottom, right, top, trans):
    layer = cell.layout().layer(*tech.layer(name))
    cell.shapes(layer).insert(kdb.Box(left, bottom, right, top).transformed(trans))


def draw_row(cell, nets, x=0, y=0, width=1000, lengths=None, shifts=None,
             label="li.label", implant="nsdm", vertical=False):
    """One diffusion row: a strip of source/drain per net, a gate between each two."""
    trans = kdb.Trans(kdb.Trans.M45 if vertical else kdb.Trans.R0, x, y)
    lengths, shifts = lengths or {}, shifts or {}
    length = PITCH * (len(nets) - 1) + STRIP
    box(cell, "diff", 0, 0, length, width, trans)
    box(cell, implant, -125, -125, length + 125, width + 125, trans)
    for index in range(len(nets) - 1):
        left = STRIP + PITCH * index + shifts.get(index, 0)
        box(cell, "poly", left, -130, left + lengths.get(index, 150), width + 130, trans)
    for index, net in enumerate(nets):
        centre = PITCH * index + STRIP // 2
        for name in STACK:
            box(cell, name, centre - 85, 100, centre + 85, width - 100, trans)
        text = kdb.Text(net, trans * kdb.Trans(centre, width // 2))
        cell.shapes(cell.layout().layer(*tech.layer(label))).insert(text)


def gds(tmp_path, *rows, name="pair"):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell(name)
    for kwargs in rows:
        draw_row(cell, **kwargs)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def added(path, layer, shape):
    layout = kdb.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(*tech.layer(layer))).insert(shape)
    layout.write(str(path))
    return path


def spec(tmp_path, path, matched, cell="pair"):
    spec_path = tmp_path / "matched.json"
    entry = {"cell": cell, "gds": str(path), "matched": matched}
    spec_path.write_text(json.dumps({"cells": [entry]}))
    return spec_path


def run(tmp_path, capsys, path, matched, cell="pair", judge=True):
    code = main([str(spec(tmp_path, path, matched, cell))] + (["--judge"] if judge else []))
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return [(name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)]


def renamed(nets, suffix):
    return [net + suffix if net.startswith("D") else net for net in nets]


# CLEAN CASES
@pytest.mark.parametrize("label", ["li.label", "li.pin", "met1.label", "met1.pin",
                                   "met2.label", "met2.pin", "met3.label", "met3.pin"])
def test_abba_row_passes(tmp_path, capsys, label):
    code, out, err = run(tmp_path, capsys, gds(tmp_path, dict(nets=ABBA, label=label)),
                         [["DA", "DB"]])
    assert (code, err) == (0, "")
    assert figures(out) == [("centroid_dx_nm", 0), ("centroid_dy_nm", 0),
                            ("dummies_left", 1), ("dummies_right", 1)]
    assert "FAIL" not in out


def test_output_is_comments_and_figures(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys, gds(tmp_path, dict(nets=ABAB)), [["DA", "DB"]],
                       judge=False)
    assert code == 0
    for line in out.splitlines():
        assert line.startswith("#") or re.fullmatch(r"\w+ = -?\d+(\.\d\d)?", line), line
    assert out.splitlines()[0] == "# cell pair (" + str(tmp_path / "pair.gds") + ")"


def test_common_centroid_over_two_rows_passes(tmp_path, capsys):
    path = gds(tmp_path, dict(nets=ABBA), dict(nets=BAAB, y=3000))
    code, out, _ = run(tmp_path, capsys, path, [["DA", "DB"]])
    assert code == 0
    assert figures(out) == [("centroid_dx_nm", 0), ("centroid_dy_nm", 0),
                            ("dummies_left", 1), ("dummies_right", 1),
                            ("dummies_left", 1), ("dummies_right", 1)]


def test_vertical_row_is_ordered_by_y(tmp_path, capsys):
    path = gds(tmp_path, dict(nets=ABBA[1:], vertical=True, x=2000, y=500))
    code, out, _ = run(tmp_path, capsys, path, [["DA", "DB"]])
    assert code == 1
    assert "gates along y" in out
    assert figures(out)[2:] == [("dummies_left", 0), ("dummies_right", 1)]


def test_row_wider_than_long_is_ordered_along_its_gates(tmp_path, capsys):
    # four gates make a row 2850 nm long and 5000 nm wide
    path = gds(tmp_path, dict(nets=["S", "S", "DA", "S", "S"], width=5000),
               dict(nets=["S", "S", "DB", "S", "S"], width=5000, x=4000))
    code, out, _ = run(tmp_path, capsys, path, [["DA", "DB"]], judge=False)
    assert code == 0
    assert "gates along x" in out and "gates along y" not in out
    assert ("dummies_left", 1) in figures(out)


def test_hierarchy_is_flattened(tmp_path, capsys):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    top, row = layout.create_cell("pair"), layout.create_cell("row")
    draw_row(row, ABBA)
    top.insert(kdb.CellInstArray(row.cell_index(), kdb.Trans(kdb.Trans.R180, 9000, 4000)))
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    code, out, _ = run(tmp_path, capsys, path, [["DA", "DB"]])
    assert code == 0
    assert figures(out)[2:] == [("dummies_left", 1), ("dummies_right", 1)]


def test_every_finger_is_its_own_device(tmp_path):
    found = dummies.rows(extract(gds(tmp_path, dict(nets=ABBA)), "pair"), [["DA", "DB"]])
    assert len(found) == 1 and len(found[0].gates) == 10


# CENTROID FIGURES
def test_centroid_against_hand_calculation(tmp_path):
    # Gates A (S-DA), A (DA-S), B (S-DB), B (DB-S), the second A 250 nm long:
    #   A: centres 525 and 1050 + 125 = 1175, areas 150 x 1000 and 250 x 1000
    #      x = (150 x 525 + 250 x 1175) / 400 = 931.25
    #   B: centres 1725 and 2325, equal areas, x = 2025
    #   dx = 2025 - 931.25 = 1093.75 (1175 unweighted, -1093.75 with the sense swapped)
    # The row sits at y = 2000, so both centroids are at y = 2500 and dy = 0.
    path = gds(tmp_path, dict(nets=["S", "DA", "S", "DB", "S"], y=2000, lengths={1: 250}))
    [offset] = centroid.offsets(extract(path, "pair"), [["DA", "DB"]])
    assert offset.dx == pytest.approx(1093.75, abs=1e-6)
    assert offset.dy == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("region, expected", [
    # an L of 300 x 100 and 100 x 200: x = (30000 x 150 + 20000 x 50) / 50000
    (kdb.Region(kdb.Box(0, 0, 300, 100)) + kdb.Region(kdb.Box(0, 100, 100, 300)),
     (50000, 110, 110)),
    # 400 x 400 less a 100 x 100 hole: x = (160000 x 200 - 10000 x 150) / 150000
    (kdb.Region(kdb.Box(0, 0, 400, 400)) - kdb.Region(kdb.Box(100, 100, 200, 200)),
     (150000, 203 + 1 / 3, 203 + 1 / 3)),
])
def test_gate_centroid_of_odd_shapes(region, expected):
    assert region_centroid(region) == pytest.approx(expected)


def test_plain_abab_row_fails(tmp_path, capsys):
    # A gates 1, 2, 5, 6 and B gates 3, 4, 7, 8: two gate pitches apart
    code, out, _ = run(tmp_path, capsys, gds(tmp_path, dict(nets=ABAB)), [["DA", "DB"]])
    assert code == 1
    assert ("centroid_dx_nm", 1200) in figures(out)
    assert "FAIL pair set DA/DB net DB centroid_dx_nm = 1200.00 (limit 5)" in out


def test_rows_one_above_the_other_fail_in_y(tmp_path, capsys):
    path = gds(tmp_path, dict(nets=["S", "S", "DA", "S", "S"]),
               dict(nets=["S", "S", "DB", "S", "S"], y=3000))
    code, out, _ = run(tmp_path, capsys, path, [["DA", "DB"]])
    assert code == 1
    assert figures(out)[:2] == [("centroid_dx_nm", 0), ("centroid_dy_nm", 3000)]
    assert "centroid_dy_nm = 3000.00 (limit 5)" in out


@pytest.mark.parametrize("shift, code", [(5, 0), (-5, 0), (10, 1), (-10, 1)])
def test_centroid_at_and_past_the_limit(tmp_path, capsys, shift, code):
    shifts = {gate: shift for gate in B_GATES}
    result, out, _ = run(tmp_path, capsys, gds(tmp_path, dict(nets=ABBA, shifts=shifts)),
                         [["DA", "DB"]])
    assert result == code
    assert figures(out)[0] == ("centroid_dx_nm", shift)
    assert ("FAIL" in out) == (code == 1)


@pytest.mark.parametrize("order", [[1, 2], [2, 1]])
def test_worst_centroid_in_either_order(tmp_path, capsys, order):
    # set 1 is off by 10 nm, set 2 by 20 nm
    path = gds(tmp_path,
               dict(nets=renamed(ABBA, "1"), shifts={g: 10 for g in B_GATES}),
               dict(nets=renamed(ABBA, "2"), shifts={g: 20 for g in B_GATES}, y=3000))
    matched = [[f"DA{n}", f"DB{n}"] for n in order]
    offsets = centroid.offsets(extract(path, "pair"), matched)
    worst, failures = centroid.judge(offsets)
    assert worst.net == "DB2" and worst.dx == pytest.approx(20)
    assert len(failures) == 2
    code, out, _ = run(tmp_path, capsys, path, matched)
    assert code == 1 and out.count("FAIL") == 2
    assert "# worst centroid offset 20.00 nm (DB2 against DA2)" in out


@pytest.mark.parametrize("reverse", [False, True])
def test_centroid_judge_takes_the_larger_axis(reverse):
    offsets = [centroid.Offset(("A", "B"), "A", "B", 3, -12),
                centroid.Offset(("C", "D"), "C", "D", 8, 0)]
    worst, failures = centroid.judge(offsets[::-1] if reverse else offsets)
    assert worst.net == "B"
    assert [(f.net, axis) for f, axis, _ in failures] == (
        [("D", "dx"), ("B", "dy")] if reverse else [("B", "dy"), ("D", "dx")])


@pytest.mark.parametrize("dx, dy, fails", [(5, -5, []), (5.01, 0, ["dx"]), (0, -5.01, ["dy"])])
def test_centroid_judge_at_the_limit(dx, dy, fails):
    _, failures = centroid.judge([centroid.Offset(("A", "B"), "A", "B", dx, dy)])
    assert [axis for _, axis, _ in failures] == fails


def test_negative_zero_prints_as_zero():
    assert number(-0.004) == "0.00"
    assert number(-1e-12) == "0.00"
    assert number(-0.006) == "-0.01"
    assert number(123456789.125) == "123456789.12"


# DUMMY FIGURES
@pytest.mark.parametrize("nets, left, right", [
    (ABBA[1:], 0, 1),
    (ABBA[:-1], 1, 0),
    (["S"] + ABBA + ["S", "S"], 2, 3),
])
def test_dummies_at_each_end(tmp_path, capsys, nets, left, right):
    code, out, _ = run(tmp_path, capsys, gds(tmp_path, dict(nets=nets)), [["DA", "DB"]])
    assert figures(out)[2:] == [("dummies_left", left), ("dummies_right", right)]
    assert code == (1 if min(left, right) < 1 else 0)
    if left == 0:
        assert "FAIL pair row 1 dummies_left = 0 (minimum 1)" in out
    if right == 0:
        assert "FAIL pair row 1 dummies_right = 0 (minimum 1)" in out


def test_dummy_between_matched_gates_is_not_an_end_dummy(tmp_path, capsys):
    nets = ["S", "DA", "S", "S", "DB", "S"]
    code, out, _ = run(tmp_path, capsys, gds(tmp_path, dict(nets=nets)), [["DA", "DB"]])
    assert figures(out)[2:] == [("dummies_left", 0), ("dummies_right", 0)]


def test_gate_of_another_matched_set_is_no_dummy(tmp_path, capsys):
    # DA2 and DB2 stand at both ends of the row of set 1
    nets = ["DA2", "S", "DA", "S", "DB", "S", "DB2"]
    code, out, _ = run(tmp_path, capsys, gds(tmp_path, dict(nets=nets)),
                       [["DA", "DB"], ["DA2", "DB2"]])
    assert figures(out)[4:] == [("dummies_left", 0), ("dummies_right", 0)]


@pytest.mark.parametrize("fewer_first", [True, False])
def test_fewest_dummies_in_either_order(tmp_path, fewer_first):
    one, two = dict(nets=ABBA), dict(nets=["S"] + ABBA + ["S"])
    if fewer_first:
        one["y"], two["y"] = 0, 3000
    else:
        one["y"], two["y"] = 3000, 0
    found = dummies.rows(extract(gds(tmp_path, one, two), "pair"), [["DA", "DB"]])
    least, failures = dummies.judge(found)
    assert [row.least() for row in found] == ([1, 2] if fewer_first else [2, 1])
    assert least.box.bottom == one["y"] and failures == []
    least, failures = dummies.judge(found, minimum=2)
    assert [(index, end) for index, end, _ in failures] == (
        [(0, "left"), (0, "right")] if fewer_first else [(1, "left"), (1, "right")])


# REFUSED INPUTS
def refused(tmp_path, capsys, path, matched, says, cell="pair"):
    code, out, err = run(tmp_path, capsys, path, matched, cell)
    assert code == 2 and out == ""
    assert says in err, err


def test_missing_spec_fails(tmp_path, capsys):
    assert main([str(tmp_path / "nothing.json")]) == 2
    assert f"spec file {tmp_path / 'nothing.json'} does not exist" in capsys.readouterr().err


def test_garbled_spec_fails(tmp_path, capsys):
    (tmp_path / "matched.json").write_text('{"cells": [{"cell": "pair"')
    assert main([str(tmp_path / "matched.json")]) == 2
    assert "is not JSON" in capsys.readouterr().err


def test_spec_without_matched_sets_fails(tmp_path, capsys):
    refused(tmp_path, capsys, gds(tmp_path, dict(nets=ABBA)), [], "cell pair lists no matched set")


def test_missing_gds_fails(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    refused(tmp_path, capsys, path, [["DA", "DB"]], f"GDS file {path} does not exist")


@pytest.mark.parametrize("content", [b"not a stream file\n", b"", "truncated"])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        content = gds(tmp_path, dict(nets=ABBA)).read_bytes()[:300]
    path.write_bytes(content)
    refused(tmp_path, capsys, path, [["DA", "DB"]], f"GDS file {path} cannot be read")


def test_cell_not_in_gds_fails(tmp_path, capsys):
    refused(tmp_path, capsys, gds(tmp_path, dict(nets=ABBA)), [["DA", "DB"]],
            "cell nopair is not in GDS file", cell="nopair")


def test_net_without_label_fails(tmp_path, capsys):
    refused(tmp_path, capsys, gds(tmp_path, dict(nets=ABBA)), [["DA", "DC"]],
            "net DC of matched set ['DA', 'DC'] is not among the labels")


def test_label_on_no_metal_fails(tmp_path, capsys):
    far = kdb.Text("DC", kdb.Trans(-5000, -5000))
    path = added(gds(tmp_path, dict(nets=ABBA)), "met1.pin", far)
    refused(tmp_path, capsys, path, [["DA", "DC"]], "(its label lies on no conductor)")


def test_group_without_device_fails(tmp_path, capsys):
    # DC names the one strip of a diffusion with no gate
    path = gds(tmp_path, dict(nets=ABBA), dict(nets=["DC"], y=3000))
    refused(tmp_path, capsys, path, [["DA", "DC"]],
            "net DC of matched set ['DA', 'DC'] has no device")


def test_device_on_two_groups_fails(tmp_path, capsys):
    path = gds(tmp_path, dict(nets=["S", "S", "DA", "DB", "S", "S"]))
    refused(tmp_path, capsys, path, [["DA", "DB"]], "is on both net DA and net DB")


def test_shorted_nets_fail(tmp_path, capsys):
    path = added(gds(tmp_path, dict(nets=ABBA)), "met1", kdb.Box(1000, 100, 3000, 300))
    refused(tmp_path, capsys, path, [["DA", "DB"]], "nets DA and DB of matched set ['DA', 'DB'] "
            "are one net in the geometry (a short)")


@pytest.mark.parametrize("matched", [[["DA"]], [["DA", "DA"]]])
def test_set_of_fewer_than_two_groups_fails(tmp_path, capsys, matched):
    refused(tmp_path, capsys, gds(tmp_path, dict(nets=ABBA)), matched, "matched set ['DA'")


def test_gate_without_implant_fails(tmp_path, capsys):
    refused(tmp_path, capsys, gds(tmp_path, dict(nets=ABBA, implant="lvtn")), [["DA", "DB"]],
            "lies in neither nsdm nor psdm")


def test_gate_the_extractor_drops_fails(tmp_path, capsys):
    # a poly line over the row's end has diffusion on one side only
    path = added(gds(tmp_path, dict(nets=ABBA)), "poly", kdb.Box(6400, -130, 6550, 1130))
    refused(tmp_path, capsys, path, [["DA", "DB"]], "11 gates drawn but 10 devices extracted")


# THE COMMAND
def test_command_exit_codes(tmp_path):
    clean = spec(tmp_path, gds(tmp_path, dict(nets=ABBA), name="clean"), [["DA", "DB"]], "clean")
    command = [sys.executable, "-m", "dhalayoutkit.checks"]
    env = {"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"}
    ok = subprocess.run(command + [str(clean), "--judge"], cwd=ROOT, env=env,
                        capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    abab = spec(tmp_path, gds(tmp_path, dict(nets=ABAB)), [["DA", "DB"]])
    bad = subprocess.run(command + [str(abab), "--judge"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert bad.returncode == 1 and "FAIL" in bad.stdout
    absent = subprocess.run(command + [str(tmp_path / "absent.json")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert absent.returncode == 2 and "does not exist" in absent.stderr


def test_checks_share_no_code_with_the_drawing():
    for source in (ROOT / "dhalayoutkit" / "checks").glob("*.py"):
        for node in ast.walk(ast.parse(source.read_text())):
            names = ([alias.name for alias in node.names] if isinstance(node, ast.Import)
                     else [node.module or ""] if isinstance(node, ast.ImportFrom) else [])
            for name in names:
                assert not re.match(r"(dhalayoutkit\.)?(devices|composites|route|cells)\b", name), \
                    f"{source.name} imports {name}"


# ONE CELL AGAINST ITS EXTRACTED NETLIST
# The ABBA row has 10 gates: 8 matched and one dummy at each end.
def netlist(tmp_path, cell="pair", devices=10, subckts=1):
    lines = []
    for k in range(subckts):
        lines.append(f".subckt {cell if k == 0 else cell + str(k)} DA DB S")
        lines += [f"X{i} DA G S B sky130_fd_pr__nfet_01v8_lvt ad=0.1 w=1 l=0.15" for i in range(devices)]
        lines.append("R0 DA DA__1 12.5")
        lines.append(f".ends {cell}")
    path = tmp_path / "cells.spice"
    path.write_text("* extracted\n" + "\n".join(lines) + "\n")
    return path


def run_netlist(tmp_path, capsys, net_path, cell="pair"):
    path = gds(tmp_path, dict(nets=ABBA))
    other = {"cell": "other", "gds": str(tmp_path / "missing.gds"), "matched": [["DA", "DB"]]}
    entry = {"cell": cell, "gds": str(path), "matched": [["DA", "DB"]]}
    spec_path = tmp_path / "matched.json"
    spec_path.write_text(json.dumps({"cells": [other, entry]}))
    code = main([str(spec_path), "--judge", "--netlist", str(net_path)])
    out, err = capsys.readouterr()
    return code, out, err


def test_netlist_picks_its_own_cell_of_the_spec(tmp_path, capsys):
    code, out, err = run_netlist(tmp_path, capsys, netlist(tmp_path))
    assert (code, err) == (0, "")
    assert "# cell pair " in out and "other" not in out


@pytest.mark.parametrize("devices", [9, 11])
def test_netlist_with_another_device_count_fails(tmp_path, capsys, devices):
    code, _, err = run_netlist(tmp_path, capsys, netlist(tmp_path, devices=devices))
    assert code == 2
    assert f"10 devices in the GDS, but {devices} in the extracted netlist" in err


def test_netlist_of_a_cell_not_in_the_spec_fails(tmp_path, capsys):
    code, _, err = run_netlist(tmp_path, capsys, netlist(tmp_path, cell="nocell"))
    assert code == 2 and "cell nocell of netlist" in err


@pytest.mark.parametrize("subckts", [0, 2])
def test_netlist_of_other_than_one_subcircuit_fails(tmp_path, capsys, subckts):
    code, _, err = run_netlist(tmp_path, capsys, netlist(tmp_path, subckts=subckts))
    assert code == 2 and f"holds {subckts} subcircuits, not one" in err


def test_missing_netlist_fails(tmp_path, capsys):
    code, _, err = run_netlist(tmp_path, capsys, tmp_path / "none.spice")
    assert code == 2 and "does not exist" in err
