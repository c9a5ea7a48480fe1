import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from cells import bridge_pga
from conftest import ROOT, bench_lines, patched_cell, printed, run_ngspice

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
VDD = 1.5
CODES = range(8)
STANDIN = ROOT / "tests" / "cases" / "gain_standin.sp"
RF_HALF = ROOT / "tests" / "faults" / "rf_half_units.patch"


# THE LAW
def drawn_law() -> dict:
    """A = 1 + 2 (Rf/Rs) alpha/(1 + alpha) at every code, from the drawn unit counts."""
    alpha = tomllib.loads((ROOT / "study" / "sizes.toml").read_text())["cell"]["alpha"]
    on = [0]
    for count in bridge_pga.RS_GROUPS:
        on.append(on[-1] + count)
    gains = {}
    for code in CODES:
        units = on[min(code, len(bridge_pga.RS_GROUPS))]
        rf_over_rs = bridge_pga.RF_SERIES * units / bridge_pga.RS_SERIES
        gains[code] = 1 + 2 * rf_over_rs * alpha / (1 + alpha)
    return gains


def test_law_counts_are_the_drawn_ones():
    # 4 Rf units a half, 6 units a conductance unit, 1:3:7:15 units on, alpha 6
    assert drawn_law() == pytest.approx({0: 1, 1: 1 + 8 / 7, 2: 1 + 24 / 7, 3: 9, 4: 1 + 120 / 7,
                                   5: 1 + 120 / 7, 6: 1 + 120 / 7, 7: 1 + 120 / 7}, rel=1e-12)


# THE CHECK
@dataclass(frozen=True)
class Tolerance:
    low: float          # law over simulated, less one
    high: float
    unity_db: float     # code 0 about the law
    flat_db: float      # codes 5 to 7 about code 4


# In "Sizing study of bridge_pga", section (7) DC gain, the law stood 2.7 to 16.1 %
# above the simulated gain of the study cell, so the band is 0 to 20 %.
STUDY = Tolerance(low=0.0, high=0.20, unity_db=0.5, flat_db=0.01)


def law_misses(gains: dict, law: dict, tolerance: Tolerance) -> list:
    """(code, reason) for every code 0 to 7 whose simulated gain misses the law."""
    misses = []
    usable = {}
    for code in CODES:
        gain, want = gains.get(code), law.get(code)
        if gain is None or want is None:
            misses.append((code, "no simulated gain" if gain is None else "no law"))
        elif not (math.isfinite(gain) and gain > 0 and math.isfinite(want) and want > 0):
            misses.append((code, f"gain {gain!r} against law {want!r} is not a positive number"))
        else:
            usable[code] = gain

    if 0 in usable:
        off_db = 20 * math.log10(usable[0] / law[0])
        if abs(off_db) > tolerance.unity_db:
            misses.append((0, f"{off_db:+.3f} dB from the law's {law[0]:g}, over {tolerance.unity_db} dB"))

    for code in CODES[1:]:
        if code in usable:
            over = law[code] / usable[code] - 1
            if not tolerance.low <= over <= tolerance.high:
                misses.append((code, f"law {law[code]:.4g} over simulated {usable[code]:.4g} is "
                                     f"{100 * over:+.2f} %, outside {100 * tolerance.low:g} to "
                                     f"{100 * tolerance.high:g} %"))

    if 4 in usable:
        for code in CODES[5:]:
            if code in usable:
                step_db = 20 * math.log10(usable[code] / usable[4])
                if abs(step_db) > tolerance.flat_db:
                    misses.append((code, f"{step_db:+.4f} dB from code 4, over {tolerance.flat_db} dB"))
    return sorted(misses)


def missed(misses):
    return [code for code, _ in misses]


# hand-made gains, each 10 % under its law; code 0 at -0.23 dB
def inside():
    return {code: (0.974 if code == 0 else value / 1.1) for code, value in drawn_law().items()}


def test_check_passes_gains_inside_the_band():
    assert law_misses(inside(), drawn_law(), STUDY) == []


@pytest.mark.parametrize("over, passes", [
    (-0.001, False), (0.001, True),     # law just under, just over the simulated gain
    (0.199, True), (0.201, False),
])
def test_check_band_edges(over, passes):
    gains = inside()
    gains[3] = drawn_law()[3] / (1 + over)
    assert missed(law_misses(gains, drawn_law(), STUDY)) == ([] if passes else [3])


@pytest.mark.parametrize("off_db, passes", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_check_code_0_edges(off_db, passes):
    gains = inside()
    gains[0] = 10 ** (off_db / 20)
    assert missed(law_misses(gains, drawn_law(), STUDY)) == ([] if passes else [0])


@pytest.mark.parametrize("step_db, passes", [(0.009, True), (0.011, False), (-0.009, True), (-0.011, False)])
def test_check_flat_top_both_ways(step_db, passes):
    gains = inside()
    gains[6] = gains[4] * 10 ** (step_db / 20)
    assert missed(law_misses(gains, drawn_law(), STUDY)) == ([] if passes else [6])


def test_check_flat_top_against_code_4_in_both_orders():
    # code 4 above and below its equal neighbours
    for step_db in (0.02, -0.02):
        gains = inside()
        gains[4] *= 10 ** (step_db / 20)
        assert missed(law_misses(gains, drawn_law(), STUDY)) == [5, 6, 7]


@pytest.mark.parametrize("code", [0, 3, 4, 7])
def test_check_missing_code_fails(code):
    gains = inside()
    del gains[code]
    assert missed(law_misses(gains, drawn_law(), STUDY)) == [code]


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0, -2.0])
def test_check_garbled_gain_fails(value):
    gains = inside()
    gains[2] = value
    assert missed(law_misses(gains, drawn_law(), STUDY)) == [2]


def test_check_missing_law_fails():
    want = drawn_law()
    del want[5]
    assert missed(law_misses(inside(), want, STUDY)) == [5]


# SIMULATED GAINS
GAIN_LINE = re.compile(rf"^gain\.(\d) = ({NUMBER})$")


def every_code_deck(netlist: Path) -> str:
    """gain.sp's conditions at codes 0 to 7 in one run, the code's pins set by alter."""
    lines = [
        "* bridge_pga: differential gain at 1 kHz at every code",
        f".lib {KIT / 'continuous' / 'sky130.lib.spice'} tt",
        ".temp 27",
        f".param vdd={VDD}",
        f".include {netlist}",
        ".options method=gear",
        "xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga",
        "vsup vdd 0 {vdd}",
        "vinp inp 0 dc {vdd/2} ac 0.5",
        "vinn inn 0 dc {vdd/2} ac 0.5 180",
        "vg2 g2 0 0",
        "vg1 g1 0 0",
        "vg0 g0 0 0",
        "cloadp outp 0 2p",
        "cloadn outn 0 2p",
        ".control",
        "set num_threads=1",
        "optran 0 0 0 200n 30u 10u",
    ]
    for code in CODES:
        for bit, source in zip((4, 2, 1), ("vg2", "vg1", "vg0")):
            lines.append(f"alter {source} dc = {VDD if code & bit else 0}")
        # each ac reaches its operating point by the bench's ramped transient
        lines += ["ac lin 1 1e3 1e3",
                  f"let gain{code} = mag(v(outp) - v(outn))",
                  f'echo "gain.{code} = $&gain{code}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulated(cell, folder: Path) -> dict:
    netlist = folder / "bridge_pga.spice"
    netlist.write_text(cell.netlist(bridge_pga.Sizes.load()))
    stdout = run_ngspice(every_code_deck(netlist), "", folder)
    gains = {}
    for found in printed(stdout, GAIN_LINE, "gain.", len(CODES)):
        code = int(found[1])
        if code in gains:
            raise RuntimeError(f"gain.{code} printed twice")
        gains[code] = float(found[2])
    return gains


def table(gains, want):
    return "\n".join(f"code {code}: simulated {gains.get(code)!r}, law {want[code]:.6g}" for code in CODES)


def test_gain_follows_the_law_at_every_code(tmp_path):
    gains = simulated(bridge_pga, tmp_path)
    want = drawn_law()
    print(table(gains, want))
    assert law_misses(gains, want, STUDY) == []


def with_half_rf(folder: Path):
    """A copy of cells/bridge_pga.py with tests/faults/rf_half_units.patch applied."""
    return patched_cell(folder, RF_HALF)


def test_half_rf_misses_the_law_from_code_1(tmp_path):
    cell = with_half_rf(tmp_path)
    assert cell.RF_SERIES * 2 == bridge_pga.RF_SERIES
    run = tmp_path / "run"
    run.mkdir()
    gains = simulated(cell, run)
    want = drawn_law()
    print(table(gains, want))
    assert missed(law_misses(gains, want, STUDY)) == [1, 2, 3, 4, 5, 6, 7]


# THE GAIN BENCH ON A STAND-IN
FIGURES = ("err_db", "bw_hz", "idd_ua")
POLE_OHM, POLE_FARAD, SUPPLY_OHM = 10e3, 6.3662e-12, 16.5e3

# The stand-in's gain is 18.5 dB at code 3 and 24.3 dB at code 6, so err_db reads
# +0.5 there and +0.3 against the 24 dB of codes 5 to 7. The pole takes 7e-7 dB at 1 kHz.
ERR_DB = {0: -0.2, 3: 0.5, 4: -0.1, 6: 0.3}


def bench_figures(stdout) -> dict:
    return bench_lines(stdout, FIGURES)


def test_bench_figures_read_all_three():
    assert bench_figures("g1k = 3\nerr_db = -0.06216\nbw_hz = 6.23723E+06\nidd_ua = 72.6281\n") == {
        "err_db": -0.06216, "bw_hz": 6.23723e6, "idd_ua": 72.6281}


@pytest.mark.parametrize("stdout", [
    "err_db = 0.1\nidd_ua = 72\n",                          # bw_hz missing
    "err_db = 0.1\nbw_hz = \nidd_ua = 72\n",                 # failed measure
    "err_db = 0.1\nbw_hz = 6e6\nidd_ua = 72 uA\n",
    "err_db = 0.1\nerr_db = 0.2\nbw_hz = 6e6\nidd_ua = 72\n",
])
def test_bench_figures_missing_or_garbled_fail(stdout):
    with pytest.raises(RuntimeError):
        bench_figures(stdout)


@pytest.mark.parametrize("code", sorted(ERR_DB))
def test_gain_bench_arithmetic_on_a_standin(code, tmp_path):
    deck = (ROOT / "benches" / "gain.sp").read_text()
    stdout = run_ngspice(deck, f".param vdd={VDD}\n{STANDIN.read_text()}", tmp_path,
                         tail=f".param gain_code={code}\n")
    got = bench_figures(stdout)

    # one pole at 1/(2 pi R C); the bench's edge is 3.000 dB below the 1 kHz gain
    pole_hz = 1 / (2 * math.pi * POLE_OHM * POLE_FARAD)
    edge_hz = pole_hz * math.sqrt(10 ** 0.3 * (1 + (1e3 / pole_hz) ** 2) - 1)

    assert got["err_db"] == pytest.approx(ERR_DB[code], abs=0.01)
    assert got["bw_hz"] == pytest.approx(edge_hz, rel=0.01)
    assert got["idd_ua"] == pytest.approx(VDD / SUPPLY_OHM * 1e6, rel=0.001)


LIVE_METHOD = "operating point: source stepping of 20 steps,"
FALLBACK = "operating point: transient with the supply ramped over 10 us,"
NO_FIGURE = "no live operating point by any method: no figure"


def run_standin(folder, code=4, **overrides):
    deck = (ROOT / "benches" / "gain.sp").read_text()
    tail = f".param gain_code={code}\n" + "".join(f".param {name}={value}\n"
                                                for name, value in overrides.items())
    return run_ngspice(deck, f".param vdd={VDD}\n{STANDIN.read_text()}", folder, tail=tail,
                       notes=True)


@pytest.mark.parametrize("overrides, live", [
    ({"nb_share": 0.2 / VDD - 0.001}, False),     # nb just under and just over 0.2 V
    ({"nb_share": 0.2 / VDD + 0.001}, True),
    ({"rref_share": 0.049 / VDD}, False),         # 0.049 and 0.051 V across RREF
    ({"rref_share": 0.051 / VDD}, True),
    ({"rref_share": 0.499 / VDD}, True),
    ({"rref_share": 0.501 / VDD}, False),
])
def test_gain_bench_figures_only_from_a_live_point(overrides, live, tmp_path):
    stdout = run_standin(tmp_path, **overrides)
    if live:
        assert bench_figures(stdout)["err_db"] == pytest.approx(ERR_DB[4], abs=0.01)
        assert LIVE_METHOD in stdout
    else:
        # every method is tried, the ramped transient last, and none gives a figure
        assert NO_FIGURE in stdout and FALLBACK in stdout
        with pytest.raises(RuntimeError):
            bench_figures(stdout)


# THE FALLBACK ON A TWO-STATE STAND-IN
# With nb_latch = 1 the stand-in's reference gate is a latch whose states are 0 V
# (dead) and 0.45 V. Every static method starts from zero and settles in the dead
# state; the ramped transient, with a 2 pF kick from VDD, leaves it. Without the
# kick the transient stays dead too, and the bench must print no figure.
def ramps(stdout) -> int:
    return stdout.count("Ramptime enabled")


def test_fallback_leaves_the_dead_state_once(tmp_path):
    stdout = run_standin(tmp_path, nb_latch=1)
    assert FALLBACK in stdout and LIVE_METHOD not in stdout
    got = bench_figures(stdout)
    assert got["err_db"] == pytest.approx(ERR_DB[4], abs=0.01)
    assert got["idd_ua"] == pytest.approx(VDD / SUPPLY_OHM * 1e6, rel=0.001)
    # the ramped transient ran once: for the point, not again for the .ac
    assert ramps(stdout) == 1


def test_fallback_that_stays_dead_prints_no_figure(tmp_path):
    stdout = run_standin(tmp_path, nb_latch=1, kick=0)
    assert FALLBACK in stdout and NO_FIGURE in stdout
    assert ramps(stdout) == 1
    with pytest.raises(RuntimeError):
        bench_figures(stdout)


def test_static_method_takes_a_live_point_without_a_transient(tmp_path):
    stdout = run_standin(tmp_path)
    assert LIVE_METHOD in stdout and ramps(stdout) == 0


@pytest.mark.parametrize("bench", ["cmrr.sp", "noise.sp", "trnoise.sp", "startup.sp"])
def test_every_block_bench_holds_the_gain_bench_live_check(bench):
    def check(name):
        [line] = [line for line in (ROOT / "benches" / name).read_text().splitlines()
                  if line.startswith("set livecheck = ")]
        return line
    assert check(bench) == check("gain.sp")


@pytest.mark.parametrize("net", ["rsrc", "dn"])
def test_live_check_on_a_netlist_without_its_net_fails(net, tmp_path):
    # an inner net renamed in the block leaves the check nothing to read
    standin = STANDIN.read_text()
    line = {"rsrc": "ersrc rsrc VSS VDD VSS {1 - rref_share}\n", "dn": "edn dn VSS VDD VSS 0.3\n"}[net]
    assert standin.count(line) == 1
    deck = (ROOT / "benches" / "gain.sp").read_text()
    with pytest.raises(RuntimeError):
        run_ngspice(deck, f".param vdd={VDD}\n{standin.replace(line, '')}", tmp_path,
                    tail=".param gain_code=4\n")
