import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import ROOT, printed, run_ngspice
from dhalayoutkit import Description, tech

DECK = ROOT / "benches" / "pair.sp"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(vos_id_uv|vos_cc_uv) = ({NUMBER})$")
PROBE = re.compile(rf"^(gm|gmbs|gds|vds|vdsat)_(\d+) = ({NUMBER})$")
DUT = re.compile(r"^xp(\d+) (.+) (\S+)$", re.M)
PAIR = re.compile(r"(?P<device>[np]fet_01v8_lvt)_w(?P<w>[0-9p]+)_l(?P<l>[0-9p]+)_f(?P<fingers>\d+)"
                  r"_(?P<form>interdigitated|common_centroid)(?P<ring>_ptap|_nwell)?(?P<abut>_abut)?")
COMMON_SOURCE = re.compile(r"_(interdigitated|common_centroid)(_ptap|_nwell)?(_abut)?$")
FIGURE_NAME = {"interdigitated": "vos_id_uv", "common_centroid": "vos_cc_uv"}
PORTS = ("DA", "GA", "DB", "GB", "S")

TAIL_HALF = 10e-6                   # A, each device's share of the tail
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


# MODELS AT TT
# MOS alone needs the fet and res parameters (models_global reads the latter), not the
# cap parameters or the corner file. The whole header still loads in about 0.2 s, so it
# is kept as signoff writes it.
def tt_header():
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom",
                 "models_global", "models_fet"):
        lines.append(f".include {PDK / 'continuous' / name}.spice")
    lines += [f".include {PDK / 'corners' / 'tt.spice'}", ".option seed=1", ".temp 27", ".param vdd=1.5"]
    return "\n".join(lines) + "\n"


# CELLS OF THE DECK
def pair_cell(cell):
    """(unit Description, form, abutted) from a common-source pair cell's name."""
    found = PAIR.fullmatch(cell)
    if not found:
        raise ValueError(f"{cell}: not the name of a common-source pair cell")
    unit = Description(found["device"], float(found["w"].replace("p", ".")),
                       float(found["l"].replace("p", ".")), int(found["fingers"]))
    if unit.name != cell[:found.start("form") - 1]:
        raise ValueError(f"{cell}: its sizes read back as {unit.name}")
    return unit, found["form"], bool(found["abut"])


def duts(deck_text):
    """(first pair number, nodes, cell) of each cell instance, in deck order."""
    return [(int(k), nodes.split(), cell) for k, nodes, cell in DUT.findall(deck_text)]


@dataclass(frozen=True)
class Pair:
    number: int             # k of its nodes (da<k>, ...) and of its figure
    instance: int           # the cell instance xp<instance> that holds it
    cell: str
    suffix: str             # of its ports in the cell: "", "1" or "2"
    unit: Description
    form: str


def pairs(deck_text):
    """Every pair of the deck, in deck order."""
    out = []
    for first, _, cell in duts(deck_text):
        unit, form, abutted = pair_cell(cell)
        for j, suffix in enumerate(("1", "2") if abutted else ("",)):
            out.append(Pair(first + j, first, cell, suffix, unit, form))
    return out


# STAND-INS
def standins(deck_text, planted):
    """Each pair cell as kit devices of its sizes. planted maps a pair number to
    ("A" or "B", ohms): a resistor between that device's source and S."""
    cells = {}
    for pair in pairs(deck_text):
        lines = cells.setdefault(pair.cell, [])
        unit, suffix = pair.unit, pair.suffix
        size = f"w={unit.w * unit.fingers:g} l={unit.l:g} nf={unit.fingers}"
        side, ohms = planted.get(pair.number, ("", 0))
        for device in ("A", "B"):
            source = f"S{suffix}"
            if device == side:
                source = f"S{device}{suffix}"
                lines.append(f"rplant{suffix} {source} S{suffix} {ohms:g}")
            lines.append(f"x{device.lower()}{suffix} D{device}{suffix} G{device}{suffix} {source} B "
                         f"{tech.MOS[unit.device].model} {size}")
    out = []
    for cell, lines in cells.items():
        suffixes = ("1", "2") if cell.endswith("_abut") else ("",)
        ports = [p + s for s in suffixes for p in PORTS] + ["B"]
        out += [f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}"]
    return "\n".join(out) + "\n"


def probes(deck_text, planted):
    """Control lines printing the op of each pair's unplanted device, at v(dif) = 0."""
    lines = ["op"]
    for pair in pairs(deck_text):
        device = "a" if planted.get(pair.number, ("",))[0] == "B" else "b"
        path = f"@m.xp{pair.instance}.x{device}{pair.suffix}.m{tech.MOS[pair.unit.device].model}"
        for name in ("gm", "gmbs", "gds", "vds", "vdsat"):
            lines += [f"let {name}_{pair.number} = {path}[{name}]", f"print {name}_{pair.number}"]
    return "\n".join(lines) + "\n"


# RUN
def run_deck(deck_text, standin_text, folder, extra_control=""):
    return run_ngspice(deck_text, tt_header() + standin_text, folder, extra_control)


def figures(stdout, count):
    """[(name, value)] of every vos line, each parsed whole; fewer or more than count fails."""
    return [(found[1], float(found[2])) for found in printed(stdout, FIGURE, "vos_", count)]


def probed(stdout):
    out = {}
    for line in stdout.splitlines():
        parsed = PROBE.fullmatch(line.strip())
        if parsed:
            out.setdefault(int(parsed[2]), {})[parsed[1]] = float(parsed[3])
    return out


def hand_vos_uv(unit, side, ohms, small):
    """vos of a pair with a resistor in one device's source, from the other device's op."""
    sign = 1 if side == "A" else -1
    if tech.MOS[unit.device].polarity == "p":
        sign = -sign
    return sign * 1e6 * TAIL_HALF * ohms * (1 + (small["gmbs"] + small["gds"]) / small["gm"])


# TESTS
def test_one_planted_source_resistor_reads_its_hand_calculation_and_every_other_pair_zero(tmp_path):
    # A's source in the first pair (an nfet) sits 10 uA x 10 Ohm = 100 uV above S, so
    # for equal currents GA must sit 100 uV higher. The body effect and the 100 uV taken
    # from A's vds add to that: vos = +I dR (1 + (gmbs + gds)/gm), about +117 uV here.
    deck = DECK.read_text()
    listed = pairs(deck)
    first = listed[0]
    planted = {first.number: ("A", 10.0)}
    stdout = run_deck(deck, standins(deck, planted), tmp_path, probes(deck, planted))
    got = figures(stdout, len(listed))
    assert [name for name, _ in got] == [FIGURE_NAME[pair.form] for pair in listed]

    # within 0.1 uV, which also bounds the sweep's interpolation error
    want = hand_vos_uv(first.unit, "A", 10.0, probed(stdout)[first.number])
    assert 100 < want < 130
    assert got[0][1] == pytest.approx(want, abs=0.1)
    for pair, (_, vos) in zip(listed[1:], got[1:]):
        assert abs(vos) <= 1, (pair, vos)


def test_every_pair_reads_its_own_planted_resistor_with_its_own_sign(tmp_path):
    # Pair k gets k Ohm, in A's source when k is odd and in B's when even. The 2 uV
    # allowed covers the hand calculation's second-order term, which grows as the
    # square of the resistor: 0.2 uV at 24 Ohm, so about 0.4 uV at 33 Ohm.
    deck = DECK.read_text()
    listed = pairs(deck)
    planted = {pair.number: ("A" if pair.number % 2 else "B", float(pair.number)) for pair in listed}
    stdout = run_deck(deck, standins(deck, planted), tmp_path, probes(deck, planted))
    got = figures(stdout, len(listed))
    small = probed(stdout)
    for pair, (name, vos) in zip(listed, got):
        side, ohms = planted[pair.number]
        op = small[pair.number]
        assert name == FIGURE_NAME[pair.form], pair
        assert vos == pytest.approx(hand_vos_uv(pair.unit, side, ohms, op), abs=2), pair

        # saturated, with the margin the deck's bias claims
        assert op["vds"] - op["vdsat"] >= 0.4, (pair, op)


def test_bench_with_a_cell_missing_fails(tmp_path):
    deck = DECK.read_text()
    missing = duts(deck)[-1][2]
    text = standins(deck, {})
    text = re.sub(rf"\.subckt {missing} .*?\.ends {missing}\n", "", text, flags=re.S)
    assert f".subckt {missing} " not in text
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(deck, text, tmp_path)


def test_figures_refuse_a_garbled_or_missing_line():
    good = "vos_id_uv = 1.5e+01\nvos_cc_uv = -2.25\n"
    assert figures(good, 2) == [("vos_id_uv", 15.0), ("vos_cc_uv", -2.25)]
    with pytest.raises(RuntimeError, match="unparsed"):
        figures(good + "vos_cc_uv = nan\n", 3)
    with pytest.raises(RuntimeError, match="unparsed"):
        figures("vos_id_uv = 1.5e+01 uV\n", 1)
    with pytest.raises(RuntimeError, match="printed 1 figures, not 2"):
        figures("vos_id_uv = 1.5e+01\n", 2)


def test_bench_instantiates_every_listed_common_source_pair_in_order():
    conf = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    listed = [c for c in conf["library"]["cells"] if COMMON_SOURCE.search(c)]
    deck = DECK.read_text()
    found = duts(deck)
    assert [cell for *_, cell in found] == listed

    # each pair its own nodes, numbered on from the last
    k = 1
    for first, nodes, cell in found:
        unit, _, abutted = pair_cell(cell)
        assert first == k, cell
        numbers = (k, k + 1) if abutted else (k,)
        body = "vdd" if tech.MOS[unit.device].polarity == "p" else "0"
        assert nodes == [f"{p.lower()}{n}" for n in numbers for p in PORTS] + [body], cell
        k += len(numbers)
