import re
import tomllib
from dataclasses import dataclass

import pytest

from cells import primitives
from conftest import ROOT, printed, run_ngspice

DECK = ROOT / "benches" / "resarray.sp"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^err_pct = ({NUMBER})$")
PROBE = re.compile(rf"^(unit|tap)_(\d+) = ({NUMBER})$")
DUT = re.compile(r"^xx(\d+) (.+) (\S+)$", re.M)
TAPS = (1, 3, 7, 15)                # the counts the deck's count and sel parameters name
VT = 0.1
VDD = 1.5

# Stand-ins: the kit unit as a plain resistor of 2 kOhm/sq over l/w, and each
# array as one resistor a step between its taps, sized so that tap k reads a
# planted error from k kit units.
KIT = (".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub w=1 l=1\nr1 r0 r1 {2000*l/w}\n"
       ".ends sky130_fd_pr__res_xhigh_po\n")


@dataclass(frozen=True)
class Copy:
    number: int             # k of its nodes (x<k>_<count>, d<k>, k<k>) and its figure's place
    instance: int           # the cell instance xx<instance> that holds it
    cell: str
    suffix: str             # of its ports in the cell: "", "1" or "2"


def arrays():
    out = {}
    for d in primitives.RES_ARRAYS:
        out[d.name] = d
        out[d.name + "_abut"] = d
    return out


def copies(deck_text):
    """Every array copy of the deck, in deck order."""
    out = []
    for first, _, cell in DUT.findall(deck_text):
        for j, suffix in enumerate(("1", "2") if cell.endswith("_abut") else ("",)):
            out.append(Copy(int(first) + j, int(first), cell, suffix))
    return out


def planted(copy_index, tap_index):
    """Percent off at each tap: unequal over taps and copies, of both signs."""
    return (-1) ** (copy_index + tap_index) * 0.1 * (tap_index + 1) * (1 + 0.25 * copy_index)


def unit_ohms(d):
    return 2000 * d.l / d.w


def standins(deck_text, error=planted):
    """Each array cell as ideal resistors between its taps, and the kit unit ideal."""
    sizes = arrays()
    cells = {}
    for j, copy in enumerate(copies(deck_text)):
        d = sizes[copy.cell]
        lines = cells.setdefault(copy.cell, [])
        nets = ["T0"] + [f"T{c}" for c in d.taps]
        ohms = [0.0] + [c * unit_ohms(d) * (1 + error(j, i) / 100) for i, c in enumerate(d.taps)]
        for i in range(len(d.taps)):
            lines.append(f"r{i}{copy.suffix} {nets[i]}{copy.suffix} {nets[i + 1]}{copy.suffix} "
                         f"{ohms[i + 1] - ohms[i]:.12g}")
    out = [KIT]
    for cell, lines in cells.items():
        d = sizes[cell]
        suffixes = ("1", "2") if cell.endswith("_abut") else ("",)
        ports = [p + s for s in suffixes for p in d.ports[:-1]] + ["B"]
        out += [f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}"]
    return "\n".join(out) + "\n"


def probes(deck_text):
    """Control lines printing the voltage across each kit unit and each array's tap'th tap."""
    lines = []
    for copy in copies(deck_text):
        k = copy.number
        lines += [f"let unit_{k} = v(k{k}) - v(cm)", f"print unit_{k}",
                  f"let tap_{k} = pin{k} - v(cm)", f"print tap_{k}"]
    return "\n".join(lines) + "\n"


# RUN
def run_deck(deck_text, standin_text, folder, tap, extra_control=""):
    """The deck at one tap, as signoff runs it: the tap's .param set again after the deck's own."""
    return run_ngspice(deck_text, f".param vdd={VDD}\n{standin_text}", folder, extra_control,
                       tail=f".param tap={tap}\n")


def figures(stdout, count):
    return [float(found[1]) for found in printed(stdout, FIGURE, "err_pct", count)]


def probed(stdout):
    out = {}
    for line in stdout.splitlines():
        parsed = PROBE.fullmatch(line.strip())
        if parsed:
            out.setdefault(int(parsed[2]), {})[parsed[1]] = float(parsed[3])
    return out


# TESTS
@pytest.mark.parametrize("tap", [1, 2, 3, 4])
def test_each_copy_reads_its_planted_error_at_the_tap(tap, tmp_path):
    # Tap k of copy j is planted error(j, k) percent off k kit units, so err_pct must
    # read exactly that: the 1 POhm to each open tap adds under 1e-8 %, and the 1 Ohm
    # to the tap drops out, since the tap's voltage is taken at its pin. The planted
    # values run 0.1 to 0.9 %, so 1e-5 % would catch a factor of 2 or a swapped sign.
    deck = DECK.read_text()
    listed = copies(deck)
    stdout = run_deck(deck, standins(deck), tmp_path, tap, probes(deck))
    got = figures(stdout, len(listed))
    want = [planted(j, tap - 1) for j in range(len(listed))]
    assert got == pytest.approx(want, abs=1e-5)
    assert len({round(v, 6) for v in want}) == len(want)
    assert min(want) < 0 < max(want)

    # the tap vt above T0, less the 1 Ohm's drop (under 2e-5 of vt), the kit unit vt
    # over the tap's count
    for copy in listed:
        volts = probed(stdout)[copy.number]
        assert volts["tap"] == pytest.approx(VT, rel=2e-5), copy
        assert volts["tap"] < VT
        assert volts["unit"] == pytest.approx(VT / TAPS[tap - 1], rel=1e-6), copy


def test_one_step_off_reads_diluted_at_every_tap_past_it(tmp_path):
    # Only the second copy's 4 units from tap 3 to tap 7 are off, by -0.05 %, so the
    # copy reads 0 at taps 1 and 2, -0.05 x 4/7 = -0.028571 % at tap 3 and
    # -0.05 x 4/15 = -0.013333 % at tap 4. Every other copy reads 0.
    deck = DECK.read_text()
    listed = copies(deck)
    steps = (1, 2, 4, 8)

    def error(j, i):
        off = -0.05 * steps[2] if j == 1 and i >= 2 else 0.0
        return off / TAPS[i]

    want = {1: 0.0, 2: 0.0, 3: -0.028571, 4: -0.013333}
    for tap, value in want.items():
        got = figures(run_deck(deck, standins(deck, error), tmp_path, tap), len(listed))
        assert got == pytest.approx([0.0, value] + [0.0] * (len(listed) - 2), abs=1e-5), tap


@pytest.mark.parametrize("tap", [0, 5, 2.5])
def test_tap_outside_one_to_four_fails(tap, tmp_path):
    deck = DECK.read_text()
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(deck, standins(deck), tmp_path, tap)


def test_bench_with_a_cell_missing_fails(tmp_path):
    deck = DECK.read_text()
    missing = copies(deck)[-1].cell
    text = re.sub(rf"\.subckt {missing} .*?\.ends {missing}\n", "", standins(deck), flags=re.S)
    assert f".subckt {missing} " not in text
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(deck, text, tmp_path, 1)


def test_figures_refuse_a_garbled_or_missing_line():
    assert figures("err_pct = 1.5e-02\nerr_pct = -2.25\n", 2) == [0.015, -2.25]
    with pytest.raises(RuntimeError, match="unparsed"):
        figures("err_pct = nan\n", 1)
    with pytest.raises(RuntimeError, match="unparsed"):
        figures("err_pct = 1.5e-02 %\n", 1)
    with pytest.raises(RuntimeError, match="printed 1 figures, not 2"):
        figures("err_pct = 1.5e-02\n", 2)


def test_bench_carries_every_listed_array_in_order_with_its_kit_unit():
    conf = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    listed = [c for c in conf["library"]["cells"] if "_array_" in c]
    deck = DECK.read_text()
    found = DUT.findall(deck)
    assert [cell for *_, cell in found] == listed
    sizes = arrays()
    assert set(listed) == set(sizes)

    k = 1
    for first, nodes, cell in found:
        d = sizes[cell]
        assert d.taps == TAPS, cell
        numbers = (k, k + 1) if cell.endswith("_abut") else (k,)
        assert int(first) == k, cell
        assert nodes.split() == [n for m in numbers for n in ["cm"] + [f"x{m}_{c}" for c in TAPS]] + ["0"]
        for m in numbers:
            assert re.search(rf"^vx{m} d{m} cm {{vt}}$", deck, re.M), (cell, m)
            assert re.search(rf"^vk{m} k{m} cm {{vt / count}}$", deck, re.M), (cell, m)
            ref = re.search(rf"^xk{m} k{m} cm 0 sky130_fd_pr__res_xhigh_po w=(\S+) l=(\S+)$", deck, re.M)
            assert ref and (float(ref[1]), float(ref[2])) == (d.w, d.l), (cell, m)
            for i, c in enumerate(TAPS, 1):
                assert re.search(rf"^rs{m}_{c} d{m} x{m}_{c} {{sel{i}}}$", deck, re.M), (cell, m, c)
        k += len(numbers)

    # the counts and selections the deck's parameters give each tap, and one op a run
    count = re.search(r"^\.param count = \{(.*)\}$", deck, re.M)[1]
    assert count == "tap == 1 ? 1 : tap == 2 ? 3 : tap == 3 ? 7 : 15"
    for i in range(1, 5):
        assert re.search(rf"^\.param sel{i} = {{tap == {i} \? 1 : 1e15}}$", deck, re.M), i
    assert re.findall(r"^op$", deck, re.M) == ["op"]
    assert len(re.findall(r"^print err_pct$", deck, re.M)) == len(copies(deck))
