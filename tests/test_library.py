import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

import dhalayoutkit
from dhalayoutkit import tech
from dhalayoutkit.cell import Cell, Description, Pin
from dhalayoutkit.composites import mirror, pairs, resarray
from dhalayoutkit.devices import mim, mos, res
from dhalayoutkit.views import lef

ROOT = Path(__file__).resolve().parents[1]


# TOP LEVEL
EXPORTS = {
    "Description": Description, "Cell": Cell, "Pin": Pin,
    "PairDescription": pairs.PairDescription, "pair": pairs.pair, "pair_abutted": pairs.pair_abutted,
    "MirrorDescription": mirror.MirrorDescription, "mirror": mirror.mirror,
    "mirror_abutted": mirror.mirror_abutted,
    "ArrayDescription": resarray.ArrayDescription, "resarray": resarray.resarray,
    "resarray_abutted": resarray.resarray_abutted,
    "mos": mos.mos, "mos_abutted": mos.mos_abutted, "res": res.res, "res_abutted": res.res_abutted,
    "mim": mim.mim, "mim_abutted": mim.mim_abutted, "write_lef": lef.write_lef,
}


def test_top_level_hands_on_the_cell_functions():
    assert sorted(dhalayoutkit.__all__) == sorted(EXPORTS)
    for name, thing in EXPORTS.items():
        assert getattr(dhalayoutkit, name) is thing, name


def test_star_import_in_a_fresh_interpreter():
    code = "from dhalayoutkit import *; print(mos(Description('pfet_01v8_lvt', 2, 0.5, 4)).name)"
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["pfet_01v8_lvt_w2_l0p5_f4"]


# README SNIPPET
def readme_part():
    text = (ROOT / "README.md").read_text()
    found = re.search(r"^## Using the library\n(.*?)^## ", text, re.S | re.M)
    if not found:
        raise RuntimeError("README has no 'Using the library' section")
    return found[1]


def indented_blocks(text):
    blocks, lines = [], []
    for line in text.splitlines() + ["end"]:
        if line.startswith("    ") or (lines and not line.strip()):
            lines.append(line[4:])
        elif lines:
            blocks.append("\n".join(lines).strip("\n") + "\n")
            lines = []
    return blocks


def quick_start():
    """The snippet, the output the README shows, and the cell name its prose gives."""
    part = readme_part()
    blocks = indented_blocks(part)
    code = [b for b in blocks if "from dhalayoutkit import" in b]
    shown = re.search(r"^It prints\n\n((?:    .*\n)+)", part, re.M)
    named = re.search(r"writes `(\w+\.gds)`, whose one top cell is `(\w+)`, and\s+"
                      r"`(\w+\.spice)`, which holds `(\.subckt [\w ]+)`", part)
    if len(code) != 1 or not shown or not named:
        raise RuntimeError("README's quick start is not a snippet, its printed line and the files it names")
    return code[0], shown[1].strip(), named.groups()


def test_readme_snippet_runs_as_written(tmp_path):
    code, shown, (gds, top_name, spice, subckt) = quick_start()
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT), "HOME": str(tmp_path)}
    done = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == shown

    layout = kdb.Layout()
    layout.read(str(tmp_path / gds))
    assert [c.name for c in layout.top_cells()] == [top_name]
    assert shown.split()[0] == top_name

    netlist = (tmp_path / spice).read_text()
    assert f".subckt {shown}\n" in netlist
    assert f"{subckt}\n" in netlist
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted([gds, spice])


def test_quick_start_parser_fails_on_a_garbled_readme(monkeypatch):
    part = readme_part().replace("It prints", "It shows")
    monkeypatch.setattr(sys.modules[__name__], "readme_part", lambda: part)
    with pytest.raises(RuntimeError, match="quick start"):
        quick_start()


def test_indented_blocks_keep_inner_blank_lines():
    text = "intro\n\n    a = 1\n\n    b = 2\n\nafter\n\n    c\n"
    assert indented_blocks(text) == ["a = 1\n\nb = 2\n", "c\n"]


# NON-FINITE NUMBERS
NOT_FINITE = [math.nan, math.inf, -math.inf]

FIELDS = [
    # maker, good fields, field name
    (Description, dict(device="nfet_01v8_lvt", w=1, l=0.5), "w"),
    (Description, dict(device="pfet_01v8_lvt", w=1, l=0.5), "l"),
    (Description, dict(device="res_xhigh_po", w=1.41, l=8), "l"),
    (Description, dict(device="cap_mim_m3_1", w=10, l=5), "w"),
    (pairs.PairDescription, dict(device="nfet_01v8_lvt", w=1, l=0.5, fingers=8), "w"),
    (pairs.PairDescription, dict(device="nfet_01v8_lvt", w=1, l=0.5, fingers=8), "l"),
    (pairs.PairDescription, dict(device="nfet_01v8_lvt", w=1, l=0.5, fingers=8, ring="ptap"), "ring_pitch"),
    (pairs.PairDescription, dict(device="pfet_01v8_lvt", w=1, l=0.35, fingers=8), "ring_pitch"),
    (mirror.MirrorDescription, dict(w=5, l=1, cascode_w=5, cascode_l=0.9, ratio=(1, 2)), "cascode_w"),
    (mirror.MirrorDescription, dict(w=5, l=1, cascode_w=5, cascode_l=0.9, ratio=(1, 2)), "cascode_l"),
    (mirror.MirrorDescription, dict(w=5, l=1, cascode_w=5, cascode_l=0.9, ratio=(1, 2)), "l"),
    (resarray.ArrayDescription, dict(w=1.41, l=48, taps=(1, 3)), "w"),
    (resarray.ArrayDescription, dict(w=1.41, l=48, taps=(1, 3)), "l"),
]


@pytest.mark.parametrize("maker, good, name", FIELDS)
def test_good_description_is_taken(maker, good, name):
    maker(**good)


@pytest.mark.parametrize("value", NOT_FINITE)
@pytest.mark.parametrize("maker, good, name", FIELDS)
def test_non_finite_number_is_refused_by_name(maker, good, name, value):
    with pytest.raises(ValueError, match=rf"^{name} must be a finite number of um, not -?(nan|inf)$"):
        maker(**(good | {name: value}))


@pytest.mark.parametrize("value, says", [
    (sys.float_info.max, "um is too long to count in nm"),
    (1e4, "W per finger 10000.0 um is over"),
])
def test_largest_finite_width_meets_the_size_checks(value, says):
    with pytest.raises(ValueError, match=says):
        Description("nfet_01v8_lvt", value, 0.5)


def test_nan_as_text_is_a_type_fault():
    with pytest.raises(TypeError, match="w must be a number of um"):
        Description("nfet_01v8_lvt", "nan", 0.5)


@pytest.mark.parametrize("value", NOT_FINITE)
def test_to_nm_refuses_non_finite(value):
    with pytest.raises(ValueError, match="is not a finite length"):
        tech.to_nm(value)


@pytest.mark.parametrize("value, nm", [(0.005, 5), (-0.35, -350), (1e6, 1_000_000_000)])
def test_to_nm_keeps_finite_lengths(value, nm):
    assert tech.to_nm(value) == nm


@pytest.mark.xfail(strict=True, reason="listed miss: a ring pitch wider than the ring is taken, and the "
                                       "ring is widened to a whole number of pitches (a 1e6 um pitch "
                                       "draws a ring 1 m wide)")
def test_ring_pitch_wider_than_the_ring_is_refused():
    with pytest.raises(ValueError):
        pairs.PairDescription("nfet_01v8_lvt", 1, 0.5, 8, ring="ptap", ring_pitch=1e6)
