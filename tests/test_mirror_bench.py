import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from cells import primitives
from conftest import ROOT, printed, run_ngspice
from dhalayoutkit.composites.mirror import mirror, mirror_abutted, subckt_lines

DECK = ROOT / "benches" / "mirror.sp"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^err_pct = ({NUMBER})$")
PROBE = re.compile(rf"^(vds|vdsat)_(xk\w+) = ({NUMBER})$")
DUT = re.compile(r"^xm(\d+) (.+) (\S+)$", re.M)
KIT = re.compile(r"^xk(\d+)(\w+) (.+?) (sky130_fd_pr__\S+ .+)$", re.M)
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CORNERS = {c["name"]: c for c in
           tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["corner"]}


# MODELS
def header(corner: dict) -> str:
    """The kit's models at a corner of the specification, as signoff includes them."""
    res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{corner['process']}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet"):
        lines.append(f".include {PDK / 'continuous' / name}.spice")
    lines += [f".include {PDK / 'corners' / corner['process']}.spice", ".option seed=1",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


# Ideal stand-ins of the kit devices: a mirror finger is a transconductance of
# 10 uS per um of w from its gate to its source; a cascode is 1 Ohm. The kit
# copy of a mirror then has Iout/Iin = m w of the output over m w of the input.
IDEAL_KIT = """.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
gch d s g s {1e-5 * w}
.ends sky130_fd_pr__nfet_01v8_lvt
.subckt sky130_fd_pr__nfet_03v3_nvt d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
rch d s 1
.ends sky130_fd_pr__nfet_03v3_nvt
"""


# CELLS OF THE DECK
def described() -> dict:
    out = {}
    for d in primitives.MIRRORS:
        out[d.name] = d
        out[d.name + "_abut"] = d
    return out


@dataclass(frozen=True)
class Copy:
    number: int             # k of its nodes (in<k>, ...) and of its kit copy xk<k>
    instance: int           # the cell instance xm<instance> that holds it
    cell: str
    suffix: str             # of its ports in the cell: "", "1" or "2"


def copies(deck_text) -> list:
    """Every mirror of the deck, an abutted cell's two in order."""
    out = []
    for first, _, cell in DUT.findall(deck_text):
        for j, suffix in enumerate(("1", "2") if cell.endswith("_abut") else ("",)):
            out.append(Copy(int(first) + j, int(first), cell, suffix))
    return out


def ideal_cells(deck_text, error) -> str:
    """Each mirror cell as ideal elements whose Iout/Iin is its ratio off by error(copy index) %."""
    sizes = described()
    out, index = [], 0
    for first, _, cell in DUT.findall(deck_text):
        d = sizes[cell]
        suffixes = ("1", "2") if cell.endswith("_abut") else ("",)
        ports = [p + s for s in suffixes for p in d.drains + ["VC"]] + ["VSS"]
        out.append(f".subckt {cell} {' '.join(ports)}")
        for s in suffixes:
            gain = d.ratio[1] / d.ratio[0] * (1 + error(index) / 100)
            out += [f"vsense{s} IN{s} diode{s} 0", f"rdiode{s} diode{s} VSS 10k",
                    f"fcopy{s} OUT{s} VSS vsense{s} {gain:.15g}", f"rvc{s} VC{s} VSS 1meg"]
            index += 1
        out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def schematic_cells(deck_text) -> str:
    """Each mirror cell as its netlist written from the description: kit devices."""
    sizes = described()
    return "".join((mirror_abutted if cell.endswith("_abut") else mirror)(sizes[cell]).netlist
                   for _, _, cell in DUT.findall(deck_text))


def alternating(index):
    return (index + 1) * (-1) ** index / 2


# RUN
def run_deck(deck_text, models, cells, folder, extra_control=""):
    return run_ngspice(deck_text, models + cells, folder, extra_control)


def figures(stdout, count):
    return [float(found[1]) for found in printed(stdout, FIGURE, "err_pct", count)]


# TESTS
def test_bench_prints_each_mirrors_error_in_order_and_sign(tmp_path):
    # Copy j's cell carries Iout/Iin = alpha (1 + e_j / 100) and its kit copy
    # alpha, so err_pct = 100 (alpha (1 + e_j/100) / alpha - 1) = e_j exactly:
    # +0.5, -1, +1.5, -2, +2.5, -3 % for the copies in deck order.
    deck = DECK.read_text()
    listed = copies(deck)
    stdout = run_deck(deck, ".param vdd=1.5\n", IDEAL_KIT + ideal_cells(deck, alternating), tmp_path)
    got = figures(stdout, len(listed))
    want = [alternating(i) for i in range(len(listed))]
    assert want[:3] == [0.5, -1.0, 1.5]
    assert got == pytest.approx(want, abs=1e-6)


def test_bench_with_a_cell_missing_fails(tmp_path):
    deck = DECK.read_text()
    missing = DUT.findall(deck)[-1][2]
    cells = ideal_cells(deck, alternating)
    cells = re.sub(rf"\.subckt {missing} .*?\.ends {missing}\n", "", cells, flags=re.S)
    assert f".subckt {missing} " not in cells
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(deck, ".param vdd=1.5\n", IDEAL_KIT + cells, tmp_path)


def test_figures_refuse_a_garbled_or_missing_line():
    good = "err_pct = 1.5e-01\nerr_pct = -2.25\n"
    assert figures(good, 2) == [0.15, -2.25]
    with pytest.raises(RuntimeError, match="unparsed"):
        figures(good + "err_pct = nan\n", 3)
    with pytest.raises(RuntimeError, match="unparsed"):
        figures("err_pct = 1.5 %\n", 1)
    with pytest.raises(RuntimeError, match="printed 1 figures, not 2"):
        figures("err_pct = 1.5e-01\n", 2)


def test_bench_carries_every_listed_mirror_and_its_kit_copy():
    conf = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    listed = [c for c in conf["library"]["cells"] if "_mirror_" in c]
    deck = DECK.read_text()
    found = DUT.findall(deck)
    assert [cell for *_, cell in found] == listed
    sizes = described()

    k = 1
    kit = {}
    for number, name, nodes, model in KIT.findall(deck):
        kit.setdefault(int(number), []).append((name, nodes, model))
    for first, nodes, cell in found:
        d = sizes[cell]
        numbers = [k, k + 1] if cell.endswith("_abut") else [k]
        assert int(first) == k, cell
        assert nodes.split() == [n for j in numbers for n in (f"in{j}", f"out{j}", "vc")] + ["0"], cell
        for j in numbers:
            for line in (f"ii{j} vdd ia{j} 20u", f"vi{j} ia{j} in{j} 0", f"vo{j} out{j} lvl 0",
                         f"iik{j} vdd iak{j} 20u", f"vik{j} iak{j} ink{j} 0", f"vok{j} outk{j} lvl 0"):
                assert re.search(rf"^{re.escape(line)}$", deck, re.M), line

            # the kit copy is the description's netlist, its nets renamed for copy j
            names = {"IN": f"ink{j}", "OUT": f"outk{j}", "NIN": f"nink{j}", "NOUT": f"noutk{j}",
                     "VC": "vc", "VSS": "0"}
            want = []
            for line in subckt_lines(d):
                instance, *nets, model = re.match(r"X(\S+) (\S+) (\S+) (\S+) (\S+) (.+)$", line).groups()
                want.append((instance.lower(), " ".join(names[n] for n in nets), model))
            assert kit[j] == want, (cell, j)
        k += len(numbers)
    assert sorted(kit) == list(range(1, k))
    # only the instances xm<k> carry a listed cell's name
    for cell in listed:
        assert len(re.findall(rf"\s{cell}$", deck, re.M)) == 1, cell


def test_kit_copies_are_saturated_at_every_corner_and_read_zero_against_their_schematic(tmp_path):
    # With each cell replaced by its own netlist, extracted and kit mirror are one
    # circuit, so every err_pct must be 0; the probes hold every kit device at least
    # 50 mV past vdsat, as the deck's bias claims.
    deck = DECK.read_text()
    listed = copies(deck)
    kit = [(f"xk{n}{name}", model.split()[0]) for n, name, _, model in KIT.findall(deck)
           if not name.startswith("dum")]
    kit_devices = [device for device, _ in kit]
    probes = []
    for device, model in kit:
        path = f"@m.{device}.m{model}"
        for name in ("vds", "vdsat"):
            probes += [f"let {name}_{device} = {path}[{name}]", f"print {name}_{device}"]
    for corner in CORNERS.values():
        folder = tmp_path / corner["name"]
        folder.mkdir()
        stdout = run_deck(deck, header(corner), schematic_cells(deck), folder, "\n".join(probes) + "\n")
        assert figures(stdout, len(listed)) == pytest.approx([0.0] * len(listed), abs=1e-6)
        op = {}
        for line in stdout.splitlines():
            parsed = PROBE.fullmatch(line.strip())
            if parsed:
                op.setdefault(parsed[2], {})[parsed[1]] = float(parsed[3])
        assert sorted(op) == sorted(kit_devices)
        for device, values in op.items():
            assert values["vds"] - values["vdsat"] >= 0.05, (corner["name"], device, values)
