import re
import subprocess
import sys

import numpy as np
import pytest

from cells import bridge_pga
from conftest import ROOT, patched_cell
from dhalayoutkit import loop
from dhalayoutkit.raw import read_raw
from study.block import cmrr_sensitivity
from test_probe import ALPHA4, TWO_POLE, hand

STANDIN = ROOT / "tests" / "cases" / "loop_standin.sp"


def sizes():
    return bridge_pga.Sizes.load()


# THE STAND-IN THROUGH THE WHOLE BENCH
def run_standin(folder, **overrides):
    netlist = STANDIN.read_text() + "".join(f".param {k}={v}\n" for k, v in overrides.items())
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text(".param vdd=1.5\n")
    return loop.run(folder, folder / "header.spice", folder / "cells.spice")


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    return run_standin(tmp_path_factory.mktemp("loop"))


@pytest.mark.parametrize("name, figure, parts", [
    ("dm", "pm_deg", TWO_POLE),
    ("local_dm", "local_dm_pm_deg", TWO_POLE),
    ("local_cm", "local_cm_pm_deg", dict(TWO_POLE, gm=2e-3)),
    ("cmfb", "cmfb_pm_deg", ALPHA4),
])
def test_each_loop_meets_its_hand_calculation(standin, name, figure, parts):
    margins, crossings, undecided = standin
    _, _, _, crossover, margin = hand(**parts)
    assert undecided == {}
    assert crossings[name] == pytest.approx(crossover, rel=0.02)
    assert margins[figure] == pytest.approx(margin, abs=1)


def test_local_loop_reads_the_lesser_drive_in_either_order(standin, tmp_path):
    margins = standin[0]
    assert margins["local_cm_pm_deg"] < margins["local_dm_pm_deg"]
    assert margins["local_pm_deg"] == margins["local_cm_pm_deg"]
    # with the cross drive reversed the antiphase loop has 2 mS and the in-phase one 1 mS
    other = run_standin(tmp_path, local_gb="-0.5m")[0]
    assert other["local_dm_pm_deg"] == pytest.approx(standin[0]["local_cm_pm_deg"], abs=0.01)
    assert other["local_dm_pm_deg"] < other["local_cm_pm_deg"]
    assert other["local_pm_deg"] == other["local_dm_pm_deg"]


def test_loop_below_unity_has_no_figure(tmp_path):
    margins, _, undecided = run_standin(tmp_path, cmfb_gm="10u")
    assert "cmfb_pm_deg" not in margins and "never crosses 1" in undecided["cmfb"]
    assert margins["pm_deg"] == pytest.approx(hand(**TWO_POLE)[4], abs=1)


def test_dead_point_fails(tmp_path):
    with pytest.raises(ValueError, match="no live operating point"):
        run_standin(tmp_path, nb_share=0.1)


def test_command_prints_figures_and_names_the_undecided_loop(tmp_path):
    (tmp_path / "cells.spice").write_text(STANDIN.read_text() + ".param cmfb_gm=10u\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.5\n")
    done = subprocess.run([sys.executable, "-m", "dhalayoutkit.loop", "--folder", str(tmp_path),
                           "--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert re.search(r"^pm_deg = [\d.]+$", done.stdout, re.M)
    assert re.search(r"^loop cmfb: .*never crosses 1.*: no figure$", done.stdout, re.M)
    assert "cmfb_pm_deg" not in done.stdout


def test_command_without_its_inputs_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main(["--folder", str(tmp_path)]) == 2
    assert loop.main(["--folder", str(tmp_path), "--header", "h.spice",
                      "--netlist", str(tmp_path / "none.spice")]) == 1


# BREAK POINTS ON THE BLOCK
def test_every_break_is_cut_into_the_block():
    netlist = bridge_pga.netlist(sizes())
    probed = loop.insert_probes(netlist)
    alpha = int(sizes()["alpha"])
    moved = [line.split()[0] for line in probed.splitlines() if "_prb" in line and not line.startswith(("v", "i"))]
    assert sorted(moved) == sorted(["XRFp4", "XRFn4", "XMCp", "XMCn", "XM2p", "XM2n"]
                                   + [f"XM3{h}{k}" for h in "pn" for k in range(1, alpha + 1)])
    assert re.search(r"^XRFp4 rfp3 xp_prb VSS ", probed, re.M)
    assert re.search(r"^XM2p xp dp_prb VSS VSS ", probed, re.M)
    assert re.search(r"^XMCn cn cmfb_prb mcn VDD ", probed, re.M)
    for cut in loop.BREAKS:
        assert f"vprb_{cut.name} {cut.net} {cut.net}_prb dc 0 ac 0" in probed
        assert f"iprb_{cut.name} 0 {cut.net} dc 0 ac 0" in probed
    # nothing else changes
    assert len(probed.splitlines()) == len(netlist.splitlines()) + 1 + 2 * len(loop.BREAKS)


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"^XMCn .*\n", "", t, flags=re.M), "no instance XMCn"),
    (lambda t: t.replace("XM3p2 cp dp ", "XM3p2 cp dn "), "terminal 2 of XM3p2 is not on dp"),
    (lambda t: re.sub(r"^(XRFp4 rfp3) xp ", r"\1 xq ", t, flags=re.M), "no terminal of XRFp\\* is on xp"),
    (lambda t: t.replace(" cmfb ", " cmfx ").replace(" cmfb\n", " cmfx\n"), "no net cmfb"),
    (lambda t: t.replace("XCS cmfb nb ", "XCS cmfb_prb nb "), "cmfb_prb is already"),
    (lambda t: t.replace(".subckt bridge_pga ", ".subckt bridge_pgx "), "0 definitions of subckt bridge_pga"),
    (lambda t: t[:t.rindex(".ends")], "no .ends"),
])
def test_break_not_found_fails(edit, message):
    netlist = bridge_pga.netlist(sizes())
    broken = edit(netlist)
    assert broken != netlist
    with pytest.raises(ValueError, match=message):
        loop.insert_probes(broken)


def test_continuation_lines_are_joined():
    netlist = bridge_pga.netlist(sizes())
    line = re.search(r"^XM2p .*$", netlist, re.M)[0]
    split = line.replace(" dp VSS", "\n+ dp VSS", 1)
    assert loop.insert_probes(netlist.replace(line, split)) == loop.insert_probes(netlist)


# THE DRIVE TABLE
def test_drive_table_reads_back_from_ngspice(tmp_path):
    # compose reads "0 -1" as one value, so a table without brackets comes back short
    sources = [f"{kind}_{cut.name}" for cut in loop.BREAKS for kind in ("vprb", "iprb")]
    deck = "* drives\nr1 a 0 1\n.control\n" + "\n".join(loop.drive_lines()) + "\n"
    deck += "".join(f"echo {source} = $&{source}\n" for source in sources) + ".endc\n.end\n"
    (tmp_path / "d.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    table = loop.runs()
    for source in sources:
        [line] = re.findall(rf"^{source} = (.*)$", out, re.M)
        assert [float(x) for x in line.split()] == [drives.get(source, 0) for _, drives in table]


def test_runs_drive_each_loop_twice():
    table = loop.runs()
    assert [name for name, _ in table] == ["dm_v", "dm_i", "cmfb_v", "cmfb_i", "local_dm_v", "local_dm_i",
                                           "local_cm_v", "local_cm_i"]
    assert table[0][1] == {"vprb_rfp": 1, "vprb_rfn": -1}
    assert table[7][1] == {"iprb_dp": 1, "iprb_dn": 1}


# THE SAME POINT IN EVERY RUN
OP_RAW = """Title: op
Date: now
Plotname: AC Operating Point
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{variables}
Values:
 0\t{values}
"""


def write_points(folder, shift_name=None, shift=0.0, moved="local_cm_i"):
    for name in ["solve"] + [name for name, _ in loop.runs()]:
        values = [0.5 + 0.01 * k for k in range(len(loop.OP_VECTORS))]
        if name == moved and shift_name:
            values[loop.OP_VECTORS.index(shift_name)] += shift
        variables = "\n".join(f"\t{k}\t{v}\tvoltage" for k, v in enumerate(loop.OP_VECTORS))
        (folder / f"loop_{name}_op.raw").write_text(OP_RAW.format(
            count=len(values), variables=variables, values="\n\t".join(repr(v) for v in values)))


@pytest.mark.parametrize("name, shift, fails", [
    ("v(xdut.dn)", 0.9e-6, False), ("v(xdut.dn)", 1.1e-6, True), ("v(xdut.dn)", -1.1e-6, True),
    ("i(vsup)", 0.9e-9, False), ("i(vsup)", 1.1e-9, True),
])
def test_run_that_solved_another_point_fails(tmp_path, name, shift, fails):
    write_points(tmp_path, name, shift)
    if fails:
        with pytest.raises(ValueError, match="local_cm_i solved another point"):
            loop.same_point(tmp_path)
    else:
        loop.same_point(tmp_path)


@pytest.mark.parametrize("name, shift, fails", [
    ("v(outp)", 0.9e-3, False), ("v(outp)", 1.1e-3, True), ("v(outp)", -1.1e-3, True),
    ("i(vsup)", 0.9e-7, False), ("i(vsup)", 1.1e-7, True),
])
def test_runs_away_from_the_solved_point_fail(tmp_path, name, shift, fails):
    write_points(tmp_path, name, shift, moved="solve")
    if fails:
        with pytest.raises(ValueError, match="left the solved point"):
            loop.same_point(tmp_path)
    else:
        loop.same_point(tmp_path)


def test_missing_or_garbled_point_fails(tmp_path):
    write_points(tmp_path)
    path = tmp_path / "loop_cmfb_v_op.raw"
    path.write_text(path.read_text().replace("v(xdut.cmfb)", "v(xdut.cmfx)"))
    with pytest.raises(ValueError, match="no single value of v\\(xdut.cmfb\\)"):
        loop.same_point(tmp_path)
    path.unlink()
    with pytest.raises(ValueError, match="no such file"):
        loop.same_point(tmp_path)
    write_points(tmp_path)
    (tmp_path / "loop_solve_op.raw").unlink()
    with pytest.raises(ValueError, match="loop_solve_op.raw: no such file"):
        loop.same_point(tmp_path)


# COMPLEX RAW FILES
@pytest.mark.parametrize("spoil, message", [
    (lambda t: t.replace("Flags: complex", "Flags: real"), "real vectors"),
    (lambda t: t.replace(",", ";", 3), "not a complex pair"),
    (lambda t: t.replace("No. Points: 2", "No. Points: 3"), "values for 3 points"),
    (lambda t: t.replace("1.0,", "nan,", 1), "is nan"),
])
def test_garbled_complex_raw_fails(tmp_path, spoil, message):
    text = ("Title: t\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
            "\t0\tfrequency\tfrequency\n\t1\tv(x)\tvoltage\nValues:\n"
            " 0\t1.0,0.0\n\t0.5,-0.25\n 1\t10.0,0.0\n\t0.25,-0.5\n")
    path = tmp_path / "r.raw"
    path.write_text(text)
    assert read_raw(path, complex_values=True)["v(x)"] == [0.5 - 0.25j, 0.25 - 0.5j]
    path.write_text(spoil(text))
    with pytest.raises(ValueError, match=message):
        read_raw(path, complex_values=True)


def test_name_written_twice_with_other_values_fails(tmp_path):
    path = tmp_path / "op.raw"
    body = ("Title: t\nPlotname: op\nFlags: real\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
            "\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\n\t2\tv(a)\tvoltage\nValues:\n 0\t0.5\n\t0.7\n\t{}\n")
    path.write_text(body.format("0.5"))
    assert read_raw(path) == {"v(a)": [0.5], "v(b)": [0.7]}
    path.write_text(body.format("0.6"))
    with pytest.raises(ValueError, match="written twice"):
        read_raw(path)


# HALVES OF A PROBE PAIR
def test_half_sum_and_difference():
    from dhalayoutkit.sizing.probe import half_difference
    p, n = np.array([3.0 + 1j, 1.0]), np.array([1.0 - 1j, 5.0])
    assert np.allclose(loop.half_sum(p, n), [2.0, 3.0])
    assert np.allclose(half_difference(p, n), [1.0 + 1j, -2.0])
    with pytest.raises(ValueError, match="differ in shape"):
        loop.half_sum(p, n[:1])


# THE FAULT comp_cap_removed ON THE BLOCK
FAULT = ROOT / "tests" / "faults" / "comp_cap_removed.patch"


def block_margin(folder, netlist, code):
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text(cmrr_sensitivity.header())
    margins, _, _ = loop.run(folder, folder / "header.spice", folder / "cells.spice", code)
    return margins["pm_deg"]


def test_block_without_its_output_capacitors_loses_its_margin(tmp_path):
    # tt, 27 C, 1.5 V, code 0, where the block holds 46.2 degrees
    cell = patched_cell(tmp_path, FAULT)
    netlist = cell.netlist(cell.Sizes.load(bridge_pga.SIZES))
    whole = bridge_pga.netlist(sizes())
    removed = [line for line in whole.splitlines() if line not in netlist.splitlines()]
    assert sorted(line.split()[0] for line in removed) == ["XCOn1", "XCOn2", "XCOp1", "XCOp2"]
    assert len(netlist.splitlines()) == len(whole.splitlines()) - 4
    for name, text in (("whole", whole), ("fault", netlist)):
        (tmp_path / name).mkdir()
    assert block_margin(tmp_path / "whole", whole, 0) >= 45
    assert block_margin(tmp_path / "fault", netlist, 0) < 30

    # the runs start at the solved point's device voltages: about 170 Newton
    # iterations for that point, a few for each of the eight runs
    [iterations] = re.findall(r"^Total iterations = (\d+)$", (tmp_path / "whole" / "loop.log").read_text(), re.M)
    assert int(iterations) < 171 + 8 * 5


def test_every_mos_device_of_the_block_has_its_state_set():
    probed = loop.insert_probes(bridge_pga.netlist(sizes()))
    devices = loop.mos_devices(probed)
    fets = [line for line in probed.splitlines() if re.match(r"^X\S+ .* sky130_fd_pr__[np]fet", line)]
    assert len(devices) == len(fets) == 95           # the decoder is placed once
    assert ("m.xdut.xm1p.msky130_fd_pr__pfet_01v8_lvt", -1) in devices
    assert ("m.xdut.xm4n6.msky130_fd_pr__nfet_03v3_nvt", 1) in devices
    assert ("m.xdut.xdec.xa1.msky130_fd_pr__pfet_01v8_lvt", -1) in devices
    lines = loop.state_lines(devices)
    assert lines[1:5] == [f"let icv[{k}] = {devices[0][1]}*@{devices[0][0]}[{q}]" for k, q in enumerate(("vds", "vgs", "vbs"))] \
        + [f"alter @{devices[0][0]}[ic] = icv"]


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace(".subckt bridge_pga ", ".subckt bridge_pgx "), "no subckt bridge_pga"),
    (lambda t: t.replace("XDEC G2 G1 G0 swb1 swb2 swb3 swb4 VDD VSS bridge_pga_decoder",
                         "XDEC G2 G1 G0 swb1 swb2 swb3 swb4 VDD VSS bridge_pga"), "instantiates itself"),
])
def test_device_walk_refuses_a_broken_hierarchy(edit, message):
    netlist = bridge_pga.netlist(sizes())
    assert edit(netlist) != netlist
    with pytest.raises(ValueError, match=message):
        loop.mos_devices(edit(netlist))
