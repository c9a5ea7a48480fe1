import re
import subprocess
import tomllib

import pytest

from cells import primitives
from conftest import ROOT

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^err_pct = ({NUMBER})\s*$", re.M)
DUT = re.compile(r"^xx(\d+) (.+) (\S+)$", re.M)

# Stand-ins: ideal elements in place of the kit models, so each err_pct is known
# exactly. A resistor of l/w squares at 2 kOhm/sq; a capacitor of 2 fF/um2.
KIT = {
    "res": (".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub w=1 l=1\nr1 r0 r1 {2000*l/w}\n"
            ".ends sky130_fd_pr__res_xhigh_po\n"),
    "mim": (".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1\nc1 c0 c1 {2e-15*w*l}\n"
            ".ends sky130_fd_pr__cap_mim_m3_1\n"),
}


def value(bench, d):
    return 2000 * d.l / d.w if bench == "res" else 2e-15 * d.w * d.l


def described():
    out = {}
    for d in primitives.descriptions() + primitives.RES_WIDTHS:
        out[d.name] = d
        out[d.name + "_abut"] = d
    return out


def run_deck(text, folder):
    deck = folder / "deck.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    figures = [float(v) for v in FIGURE.findall(done.stdout)]
    if not figures:
        raise RuntimeError(f"ngspice printed no err_pct:\n{log[-2000:]}")
    return figures


def duts(deck_text):
    """(cell, [k of half A, k of half B]) for each cell the deck instantiates, in deck order."""
    out = []
    for _, nodes, cell in DUT.findall(deck_text):
        ks = [int(n[1:]) for n in nodes.split() if re.fullmatch(r"x\d+", n)]
        out.append((cell, ks))
    return out


def standins(bench, deck_text, error):
    """Each cell as ideal elements, off its kit value by error(cell index, half) percent."""
    sizes = described()
    lines = [KIT[bench]]
    for j, (cell, ks) in enumerate(duts(deck_text)):
        d = sizes[cell]
        element = "r" if bench == "res" else "c"
        ports = {"res": [["R0", "R1"], ["R0A", "R1A", "R0B", "R1B"]],
                 "mim": [["TOP", "BOT"], ["TOPA", "BOTA", "TOPB", "BOTB"]]}[bench][len(ks) - 1]
        body = "B" if bench == "res" else ""
        lines.append(f".subckt {cell} {' '.join(ports)} {body}".rstrip())
        for h in range(len(ks)):
            a, b = ports[2 * h], ports[2 * h + 1]
            lines.append(f"{element}{h} {a} {b} {value(bench, d) * (1 + error(j, h) / 100):.12g}")
        lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def alternating(j, h):
    return (j + 1) * (-1) ** j + 0.5 * h


@pytest.mark.parametrize("bench", ["res", "mim"])
def test_bench_prints_each_cells_error_in_order_and_sign(bench, tmp_path):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, rest = deck.split("\n", 1)
    text = f"{title}\n.param vdd=1.5\n{standins(bench, deck, alternating)}{rest}"
    want = [alternating(j, h) for j, (_, ks) in enumerate(duts(deck)) for h in range(len(ks))]
    got = run_deck(text, tmp_path)
    assert got == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("bench", ["res", "mim"])
def test_bench_with_a_cell_missing_fails(bench, tmp_path):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, rest = deck.split("\n", 1)
    missing = duts(deck)[-1][0]
    text = standins(bench, deck, alternating)
    text = re.sub(rf"\.subckt {missing} .*?\.ends {missing}\n", "", text, flags=re.S)
    with pytest.raises(RuntimeError, match="ngspice"):
        run_deck(f"{title}\n.param vdd=1.5\n{text}{rest}", tmp_path)


@pytest.mark.parametrize("bench, device", [("res", "res_xhigh_po"), ("mim", "cap_mim_m3_1")])
def test_bench_measures_every_listed_cell_against_its_drawn_size(bench, device):
    conf = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    listed = [c for c in conf["library"]["cells"] if c.startswith(device) and "_array_" not in c]
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    found = duts(deck)
    assert [cell for cell, _ in found] == listed
    sizes = described()
    for cell, ks in found:
        d = sizes[cell]
        assert len(ks) == (2 if cell.endswith("_abut") else 1), cell
        for k in ks:
            ref = re.search(rf"^xk{k} .* w=(\S+) l=(\S+)$", deck, re.M)
            assert ref, (cell, k)
            assert (float(ref[1]), float(ref[2])) == (d.w, d.l), cell
