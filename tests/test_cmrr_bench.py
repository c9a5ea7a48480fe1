import math
import re

import pytest

from conftest import ROOT, bench_lines, run_ngspice
from study.block import cmrr_sensitivity
from study.block import reference

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
VDD = 1.5
BENCH = ROOT / "benches" / "cmrr.sp"
STANDIN = ROOT / "tests" / "cases" / "cmrr_standin.sp"
FIGURES = ("cmrr_db", "psrr_db")
COMMON_NOTE = "note: common-mode term below 1e-10"
SUPPLY_NOTE = "note: supply term below 1e-10"
NO_FIGURE = "no live operating point by any method: no figure"
NO_GAIN = "below 1e-3: no figure"
IDD_LINE = re.compile(rf"idd ({NUMBER}) uA")


# OUTPUT LINES
def bench_figures(stdout) -> dict:
    return bench_lines(stdout, FIGURES)


def test_bench_figures_read_both():
    stdout = "note: supply term below 1e-10 of the differential gain, psrr_db at its ceiling\n" \
             "cmrr_db = 46.0206\npsrr_db = 200\n"
    assert bench_figures(stdout) == {"cmrr_db": 46.0206, "psrr_db": 200.0}


@pytest.mark.parametrize("stdout", [
    "cmrr_db = 46.0206\n",                                  # psrr_db missing
    "cmrr_db = \npsrr_db = 56.4782\n",
    "cmrr_db = 46.0206 dB\npsrr_db = 56.4782\n",
    "cmrr_db = 46.0206\npsrr_db = 56.4782\npsrr_db = 56.4782\n",
    "cmrr_db = inf\npsrr_db = 56.4782\n",
])
def test_bench_figures_missing_or_garbled_fail(stdout):
    with pytest.raises(RuntimeError):
        bench_figures(stdout)


# THE BENCH ON A STAND-IN
def run_bench(folder, **overrides) -> str:
    tail = "".join(f".param {name}={value}\n" for name, value in overrides.items())
    return run_ngspice(BENCH.read_text(), f".param vdd={VDD}\n{STANDIN.read_text()}", folder, tail=tail)


def hand_db(gain, term):
    return 20 * math.log10(gain / term)


def test_mismatch_gives_the_same_figures_on_either_side(tmp_path):
    # INP gain 1.005 against 0.995 from INN, and 0.503 against 0.5 per volt on VDD
    (tmp_path / "p").mkdir()
    (tmp_path / "n").mkdir()
    outp_side = bench_figures(run_bench(tmp_path / "p", ap=1.005, bp=-0.995, sp=0.503))
    outn_side = bench_figures(run_bench(tmp_path / "n", an=-0.995, bn=1.005, sn=0.503))

    # adm = (1.005 + 0.995 + 1 + 1)/2 = 2, acd = 1.005 - 0.995 = 0.01, asd = 0.003
    assert outp_side["cmrr_db"] == pytest.approx(hand_db(2, 0.01), abs=0.01)      # 46.0206
    assert outp_side["psrr_db"] == pytest.approx(hand_db(2, 0.003), abs=0.01)     # 56.4782
    assert outn_side == outp_side


@pytest.mark.parametrize("bn, adm, acd, above", [
    (1.0001, 2.00075, 0.0019, True),      # 60.4488 dB
    (0.9999, 2.00065, 0.0021, False),     # 59.5790 dB
])
def test_cmrr_either_side_of_60_db(bn, adm, acd, above, tmp_path):
    # A11 + A12 = 1.0012 - 0.9997 = 0.0015 and A21 + A22 = bn - 1.0005, so a factor
    # of 2 or a sign swapped on either output moves the figure across 60 dB or by 5 dB
    got = bench_figures(run_bench(tmp_path, ap=1.0012, bp=-0.9997, an=-1.0005, bn=bn))
    assert got["cmrr_db"] == pytest.approx(hand_db(adm, acd), abs=0.01)
    assert (got["cmrr_db"] > 60) == above


@pytest.mark.parametrize("ap, cmrr_db, note", [
    (1, 200.0, True),                     # common-mode term exactly zero
    (1 + 1.98e-10, 200.0, True),          # 0.99 of the floor 1e-10 x adm
    (1 + 2.02e-10, 199.9136, False),      # 1.01 of the floor, 200 - 20 log10(1.01)
])
def test_cmrr_ceiling(ap, cmrr_db, note, tmp_path):
    stdout = run_bench(tmp_path, ap=ap)
    got = bench_figures(stdout)
    assert math.isfinite(got["cmrr_db"])
    assert got["cmrr_db"] == pytest.approx(cmrr_db, abs=0.001)
    assert stdout.count(COMMON_NOTE) == (1 if note else 0)

    # equal supply gains on both outputs
    assert got["psrr_db"] == 200.0
    assert stdout.count(SUPPLY_NOTE) == 1


@pytest.mark.parametrize("gains", [
    {"ap": 0, "bp": 0, "an": 0, "bn": 0},            # every term zero
    {"ap": 1, "bp": 1, "an": -1, "bn": -1},          # common mode only
    {"ap": 0.0009, "bp": -0.0009, "an": 0, "bn": 0},  # 0.9e-3, just under the floor
])
def test_no_differential_gain_prints_no_figure(gains, tmp_path):
    stdout = run_bench(tmp_path, **gains)
    assert NO_GAIN in stdout
    with pytest.raises(RuntimeError):
        bench_figures(stdout)


def test_differential_gain_just_over_the_floor_is_read(tmp_path):
    # adm = 1.1e-3 and acd = 2e-4 give 14.81 dB
    stdout = run_bench(tmp_path, ap=0.0012, bp=-0.001, an=0, bn=0)
    assert NO_GAIN not in stdout
    assert bench_figures(stdout)["cmrr_db"] == pytest.approx(hand_db(1.1e-3, 2e-4), abs=0.01)


# LIVE OPERATING POINT
LIVE_METHOD = "operating point: source stepping of 20 steps,"
FALLBACK = "operating point: transient with the supply ramped over 10 us,"


@pytest.mark.parametrize("overrides, idd_ua, live", [
    ({"supply_ohm": VDD / 29e-6}, 29, False),
    ({"supply_ohm": VDD / 31e-6}, 31, True),
    ({"supply_ohm": VDD / 499e-6}, 499, True),
    ({"supply_ohm": VDD / 501e-6}, 501, False),
    ({"rref_volt": 0.049}, None, False),            # drop across RREF
    ({"rref_volt": 0.051}, None, True),
    ({"rref_volt": 0.499}, None, True),
    ({"rref_volt": 0.501}, None, False),
    ({"nb_volt": 0.19}, None, False),
    ({"nb_volt": 0.21}, None, True),
    ({"dp_volt": 0.19}, None, False),
    ({"dp_volt": 0.21}, None, True),
    ({"dn_volt": 0.19}, None, False),
    ({"input_ohm": VDD / 2 / 1.1e-9}, None, False),  # 1.1 nA into INP: not settled
    ({"input_ohm": VDD / 2 / 0.9e-9}, None, True),
    ({"outp_shift": 0.751}, None, False),            # OUTP at 1.501 V
    ({"outp_shift": 0.749}, None, True),
    ({"outn_shift": -0.751}, None, False),           # OUTN at -1 mV
])
def test_figures_only_from_a_live_point(overrides, idd_ua, live, tmp_path):
    stdout = run_bench(tmp_path, **overrides)
    if idd_ua is not None:
        # one line an attempt, five where none is live
        drawn = [float(found) for found in IDD_LINE.findall(stdout)]
        assert drawn == [pytest.approx(idd_ua, rel=1e-3)] * (1 if live else 5)

    if live:
        assert bench_figures(stdout) == {"cmrr_db": 200.0, "psrr_db": 200.0}
        assert LIVE_METHOD in stdout and FALLBACK not in stdout
        assert NO_FIGURE not in stdout
    else:
        # every method is tried on the INP drive, the ramped transient last
        assert FALLBACK in stdout and NO_FIGURE in stdout
        for name in FIGURES:
            assert f"{name} =" not in stdout


# LATER DRIVES
# The INN and VDD drives solve their points again, and each must draw the
# supply current of the first within 0.1 %. A planted alter of the stand-in's
# supply resistor before the INN drive moves that current by 0.09 % or 0.11 %.
@pytest.mark.parametrize("moved, live", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_later_drives_hold_the_first_point(moved, live, tmp_path):
    deck = BENCH.read_text()
    anchor = "alter vinn ac = 1\n"
    assert deck.count(anchor) == 1
    planted = deck.replace(anchor, anchor + f"alter r.xdut.rdd = {16.5e3 / moved}\n")
    stdout = run_ngspice(planted, f".param vdd={VDD}\n{STANDIN.read_text()}", tmp_path)
    assert LIVE_METHOD in stdout
    if live:
        assert bench_figures(stdout) == {"cmrr_db": 200.0, "psrr_db": 200.0}
    else:
        assert NO_FIGURE in stdout
        with pytest.raises(RuntimeError):
            bench_figures(stdout)


# A LISTED MISS: THE FALLBACK IN THE LATER DRIVES
# Every .ac solves its operating point again, and we found no way in ngspice to
# hand one .ac's point to the next without reloading the circuit. So where the
# point comes only from the ramped transient, the INN and VDD drives run that
# transient again: three in all, where the gain bench runs one. No run of the
# signoff run reached the transient. The case runs the bench on the gain
# bench's two-state stand-in, whose dead state only the ramp leaves.
GAIN_STANDIN = ROOT / "tests" / "cases" / "gain_standin.sp"


@pytest.mark.xfail(strict=True, reason="listed miss: the ramped transient runs once for each of the three drives")
def test_fallback_runs_once_for_all_three_drives(tmp_path):
    stdout = run_ngspice(BENCH.read_text(), f".param vdd={VDD}\n{GAIN_STANDIN.read_text()}", tmp_path,
                         tail=".param gain_code=4\n.param nb_latch=1\n", notes=True)
    assert FALLBACK in stdout and NO_FIGURE not in stdout
    assert stdout.count("Ramptime enabled") == 1


# THE BLOCK IN MISMATCH AT FS
# The row cmrr_mismatch at fs, 27 C, 1.5 V, code 0, in the sample signoff draws
# with seed 18, where the first CMFB amplifier ran out of headroom and read 55.97 dB.
def test_block_holds_60_db_at_fs_in_sample_18(tmp_path):
    netlist = reference.block_netlist(tmp_path).read_text()
    got = cmrr_sensitivity.cmrr(tmp_path / "run", netlist, 0, seed=18, corner="fs")
    assert got >= 60.0


# The row cmrr_mismatch_ends at fs, 125 C, 1.4 V, code 4, in the sample signoff
# draws with seed 2, where M1's drain (M2's gate) leaves M1 about 0.1 V.
@pytest.mark.xfail(strict=True, reason="listed miss: M1 leaves saturation at fs, 125 C, 1.4 V")
def test_block_holds_60_db_at_fs_125_c_in_sample_2(tmp_path):
    netlist = reference.block_netlist(tmp_path).read_text()
    got = cmrr_sensitivity.cmrr(tmp_path / "run", netlist, 4, seed=2, corner="fs", temp=125, vdd=1.4)
    assert got >= 60.0


# The row cmrr_mismatch_ends at fs, -40 C, 1.6 V, code 0, in the sample signoff
# draws with seed 25, where MC ran at its cap of 2.5 times its nominal and read 58.71 dB.
def test_block_holds_60_db_at_fs_minus_40_c_in_sample_25(tmp_path):
    netlist = reference.block_netlist(tmp_path).read_text()
    got = cmrr_sensitivity.cmrr(tmp_path / "run", netlist, 0, seed=25, corner="fs", temp=-40, vdd=1.6)
    assert got >= 60.0
