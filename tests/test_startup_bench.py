import math
import re

import pytest

from conftest import ROOT, bench_lines, patched_cell, run_ngspice
from cells import bridge_pga
from study.block import cmrr_sensitivity, startup

BENCH = ROOT / "benches" / "startup.sp"
STANDIN = ROOT / "tests" / "cases" / "startup_standin.sp"
FIGURES = ("t_on_us",)
NO_FIGURE = "no live operating point by any method: no figure"
NOT_STARTED = "out of band at the end of the record: the block did not start"
FALLBACK = "operating point: transient with the supply ramped over 10 us,"
VDD = 1.5
RAMP_US = 10.0
RECORD_US = 70.0
BAND = 10e-3
SUPPLY = VDD / 16.5e3            # the stand-in's .op current
SHARES = {"p": 0.55, "n": 0.45}  # each output's share of VDD


def run_standin(folder, **overrides):
    tail = "".join(f".param {name}={value}\n" for name, value in overrides.items())
    return run_ngspice(BENCH.read_text(), f".param vdd={VDD}\n{STANDIN.read_text()}", folder, tail=tail,
                       notes=True)


def t_on(folder, **overrides):
    return bench_lines(run_standin(folder, **overrides), FIGURES)["t_on_us"]


# HAND VALUES
def lag(slope, tau):
    """How far an RC of tau trails a ramp of slope (per second) at the ramp's end."""
    return slope * tau * (1 - math.exp(-RAMP_US * 1e-6 / tau))


def output_settles_us(side, tau, band=BAND):
    # the lag at the ramp's end decays as exp(-t/tau) to the band
    return tau * math.log(lag(SHARES[side] * VDD / (RAMP_US * 1e-6), tau) / band) * 1e6


# THE BENCH ON A STAND-IN
def test_output_settles_at_the_hand_value(tmp_path):
    # outp (2 us) is the later side; counted from the ramp's start it would read
    # 10 us more, and with its time constant halved or doubled 2.110 or 13.643 us
    want = output_settles_us("p", 2e-6)
    assert want == pytest.approx(5.5932, abs=1e-4)
    assert want > output_settles_us("n", 1e-6)
    assert t_on(tmp_path) == pytest.approx(want, abs=0.02)


@pytest.mark.parametrize("tau_p, tau_n", [(4e-6, 2e-6), (2e-6, 4e-6)])
def test_later_output_sets_t_on_in_either_order(tau_p, tau_n, tmp_path):
    # 13.643 us with outp later, 12.839 us with outn later: each side against its own level
    want = max(output_settles_us("p", tau_p), output_settles_us("n", tau_n))
    assert t_on(tmp_path, tau_p=tau_p, tau_n=tau_n) == pytest.approx(want, abs=0.02)


@pytest.mark.parametrize("side, offset, taus, want", [
    # outp rises to its level, so +9.9 mV moves the band's far edge to 19.9 mV
    ("p", 9.9e-3, {"tau_p": 2e-6}, lambda: output_settles_us("p", 2e-6, 19.9e-3)),
    # and -9.9 mV the near edge to 0.1 mV; 2 us keeps the RC's own step error small
    ("n", -9.9e-3, {"tau_n": 2e-6}, lambda: output_settles_us("n", 2e-6, 0.1e-3)),
])
def test_output_just_inside_the_band(side, offset, taus, want, tmp_path):
    assert t_on(tmp_path, **{f"off{side}": offset}, **taus) == pytest.approx(want(), abs=0.03)


@pytest.mark.parametrize("name, offset", [("offp", 10.1e-3), ("offn", -10.1e-3)])
def test_output_just_past_the_band_never_settles(name, offset, tmp_path):
    stdout = run_standin(tmp_path, **{name: offset})
    assert NOT_STARTED in stdout
    assert bench_lines(stdout, FIGURES)["t_on_us"] == pytest.approx(RECORD_US - RAMP_US, rel=1e-9)


@pytest.mark.parametrize("share, settles", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_supply_current_band_edges(share, settles, tmp_path):
    # a constant share of the .op current drawn or returned in the transient only
    stdout = run_standin(tmp_path, ioff=share * SUPPLY)
    figure = bench_lines(stdout, FIGURES)["t_on_us"]
    if settles:
        assert figure == pytest.approx(output_settles_us("p", 2e-6), abs=0.02)
    else:
        assert NOT_STARTED in stdout and figure == pytest.approx(RECORD_US - RAMP_US, rel=1e-9)


def test_supply_current_that_settles_last_sets_t_on(tmp_path):
    # 1 mS times VDD's lag behind a 5 us RC: 648.5 uA at the ramp's end, decaying
    # to half the .op current in 5 ln(648.5/45.45) = 13.290 us
    conductance, tau = 1e-3, 5e-6
    want = tau * math.log(conductance * lag(VDD / (RAMP_US * 1e-6), tau) / (0.5 * SUPPLY)) * 1e6
    assert want == pytest.approx(13.290, abs=1e-3)
    assert t_on(tmp_path, gi=conductance, tau_i=tau) == pytest.approx(want, abs=0.02)


def test_settled_before_the_ramp_ends_reads_zero(tmp_path):
    stdout = run_standin(tmp_path, tau_p="0.1u", tau_n="0.1u")
    assert re.search(r"^t_on_us = 0$", stdout, re.M)
    assert bench_lines(stdout, FIGURES)["t_on_us"] == 0.0


def test_block_that_never_starts_prints_the_end_of_the_record(tmp_path):
    # the reference gate is held live at the .op only; from 0 V nothing kicks it
    stdout = run_standin(tmp_path, nb_latch=1, kick=0, hold="0.5u")
    assert "operating point: source stepping of 20 steps," in stdout
    assert NOT_STARTED in stdout
    assert bench_lines(stdout, FIGURES)["t_on_us"] == pytest.approx(RECORD_US - RAMP_US, rel=1e-9)


def test_ramped_operating_point_leaves_the_transient_at_zero(tmp_path):
    # The static ways find the dead state and the ramped transient the live one;
    # the start from zero after it must still begin at 0 V and ramp the supply.
    stdout = run_standin(tmp_path, nb_latch=1)
    assert FALLBACK in stdout
    assert bench_lines(stdout, FIGURES)["t_on_us"] == pytest.approx(output_settles_us("p", 2e-6), abs=0.05)
    record = startup.read_record(tmp_path)
    assert record["time"][0] < 1e-8
    assert abs(record["outp"][0]) < 1e-3 and abs(record["outn"][0]) < 1e-3
    assert record["idd"][0] < 0.01 * SUPPLY


@pytest.mark.parametrize("overrides", [{"nb_share": 0.1}, {"nb_latch": 1, "kick": 0}])
def test_dead_operating_point_prints_no_figure(overrides, tmp_path):
    stdout = run_standin(tmp_path, **overrides)
    assert NO_FIGURE in stdout and FALLBACK in stdout
    with pytest.raises(RuntimeError):
        bench_lines(stdout, FIGURES)


@pytest.mark.parametrize("stdout", [
    "operating point: source stepping of 20 steps, idd 82 uA\n",       # no figure
    "t_on_us = \n",
    "t_on_us = 15.9 us\n",
    "t_on_us = 15.9\nt_on_us = 15.9\n",
    NO_FIGURE + "\n",
])
def test_bench_output_without_its_figure_fails(stdout):
    with pytest.raises(RuntimeError):
        bench_lines(stdout, FIGURES)


def test_bench_reaches_the_block_by_its_instance():
    deck = BENCH.read_text()
    assert re.search(r"^xdut vdd 0 inp inn outp outn g2 g1 g0 bridge_pga$", deck, re.M)


# THE HAND READING
RAW = """Title: * run
Date: today
Plotname: {plot}
Flags: real
No. Variables: {count}
No. Points: {points}
Variables:
{variables}
Values:
{values}
"""


def raw(path, vectors, plot="Transient Analysis"):
    names = list(vectors)
    points = len(vectors[names[0]])
    variables = "\n".join(f"\t{k}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
                          for k, name in enumerate(names))
    values = "\n".join(f" {p}\t" + "\n\t".join(repr(vectors[name][p]) for name in names) for p in range(points))
    path.write_text(RAW.format(plot=plot, count=len(names), points=points, variables=variables, values=values))


LEVELS = {"v(outp)": [0.9], "v(outn)": [0.8], "i(vsup)": [-80e-6]}
TIME = [0.0, 5e-6, 10e-6, 15e-6, 20e-6, 25e-6]
# outp's last sample out of band is 15 us, 20 mV from its level, then 5 mV at
# 20 us: in at 15 + 5 (20 - 10)/(20 - 5) = 18.333 us
EARLY = [-0.9, -0.5, -0.05, -0.02, -0.005, 0.0]
# outn's last one is 20 us, at +15 mV, then 0 at 25 us: in at 20 + 5 (15 - 10)/15 = 21.667 us
LATE = [-0.8, -0.4, 0.03, 0.02, 0.015, 0.0]


def record_folder(folder, outp=EARLY, outn=LATE, supply=None, log="t_on_us = 11.6667\n"):
    supply = supply or [-1e-9, -40e-6, -70e-6, -78e-6, -80e-6, -80e-6]
    raw(folder / startup.TRAN, {"time": TIME, "v(outp)": [0.9 + v for v in outp],
                                 "v(outn)": [0.8 + v for v in outn], "i(vsup)": supply})
    raw(folder / startup.OP, LEVELS, plot="Operating Point")
    (folder / "run.log").write_text(log)
    return folder


def hand_reading(folder):
    return startup.t_on_us(startup.settle_times(startup.read_record(folder)))


@pytest.mark.parametrize("outp, outn", [(EARLY, LATE), (LATE, EARLY)])
def test_reading_takes_the_later_output_in_either_order(outp, outn, tmp_path):
    times = startup.settle_times(startup.read_record(record_folder(tmp_path, outp, outn)))
    late, early = (times["outn"], times["outp"]) if outn is LATE else (times["outp"], times["outn"])
    assert late == pytest.approx(21.6667e-6, rel=1e-5)
    assert early == pytest.approx(18.3333e-6, rel=1e-5)
    assert startup.t_on_us(times) == pytest.approx(11.6667, rel=1e-5)


# Outputs in at 10 + 5 (5 - 1)/5 = 14 us, so 4 us on their own. The current
# passes 5 us on its way up; at 20 us it sits off its 80 uA by a share, then on it.
SETTLED = [-0.9, -0.5, -0.05, 0.0, 0.0, 0.0]


@pytest.mark.parametrize("share, want", [
    (0.51, 10.0 + 5.0 * (1.02 - 1) / 1.02),      # in at 20.098 us
    (-0.51, 10.0 + 5.0 * (1.02 - 1) / 1.02),
    (0.49, 4.0),                                  # never past its band there: the outputs decide
    (-0.49, 4.0),
])
def test_reading_supply_current_band_edges(share, want, tmp_path):
    supply = [-1e-9, -40e-6, -70e-6, -80e-6, -80e-6 * (1 + share), -80e-6]
    folder = record_folder(tmp_path, SETTLED, SETTLED, supply)
    assert hand_reading(folder) == pytest.approx(want, rel=1e-6)


def test_reading_of_a_record_that_ends_out_of_band_is_its_end(tmp_path):
    outn = LATE[:-1] + [0.0101]
    assert hand_reading(record_folder(tmp_path, outn=outn)) == pytest.approx(15.0, rel=1e-12)


def test_reading_settled_within_the_ramp_is_zero(tmp_path):
    early = [-0.9, -0.005, 0.0, 0.0, 0.0, 0.0]
    folder = record_folder(tmp_path, early, early, [-1e-9, -79e-6, -80e-6, -80e-6, -80e-6, -80e-6])
    assert hand_reading(folder) == 0.0


@pytest.mark.parametrize("spoil", [
    lambda t: t.replace("Values:", "Value:"),
    lambda t: t.replace("No. Points: 6", "No. Points: 7"),
    lambda t: t.replace("\tv(outn)\t", "\tv(out)\t"),
    lambda t: t.replace("1e-05\n", "nan\n", 1),
    lambda t: t.replace("1e-05\n", "1e-05x\n", 1),
    lambda t: t.replace("1.5e-05\n", "5e-06\n", 1),         # time that does not rise
])
def test_garbled_record_fails(spoil, tmp_path):
    folder = record_folder(tmp_path)
    path = folder / startup.TRAN
    text = path.read_text()
    assert spoil(text) != text
    path.write_text(spoil(text))
    with pytest.raises(ValueError):
        startup.read_record(folder)


@pytest.mark.parametrize("name", [startup.TRAN, startup.OP])
def test_missing_record_fails(name, tmp_path):
    (record_folder(tmp_path) / name).unlink()
    with pytest.raises(ValueError):
        startup.read_record(tmp_path)
    assert startup.main([str(tmp_path)]) == 2


def test_operating_point_that_draws_nothing_fails(tmp_path):
    folder = record_folder(tmp_path)
    raw(folder / startup.OP, {**LEVELS, "i(vsup)": [0.0]}, plot="Operating Point")
    with pytest.raises(ValueError):
        startup.read_record(folder)


@pytest.mark.parametrize("log", ["", "t_on_us = \n", "t_on_us = 11.6 us\n", "t_on_us = 1\nt_on_us = 1\n"])
def test_bench_log_without_one_figure_fails(log, tmp_path):
    with pytest.raises(ValueError):
        startup.bench_figure(log)
    assert startup.main([str(record_folder(tmp_path, log=log))]) == 2


@pytest.mark.parametrize("bench, agrees", [(11.6667 + 0.19, True), (11.6667 - 0.19, True),
                                            (11.6667 + 0.21, False), (11.6667 - 0.21, False)])
def test_reading_against_the_bench_just_inside_and_past(bench, agrees, tmp_path):
    assert startup.agree(hand_reading(record_folder(tmp_path)), bench) is agrees
    folder = record_folder(tmp_path, log=f"t_on_us = {bench}\n")
    assert startup.main([str(folder)]) == (0 if agrees else 1)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1.0])
def test_agreement_with_a_figure_that_is_not_a_time_fails(value):
    with pytest.raises(ValueError):
        startup.agree(value, 11.0)
    with pytest.raises(ValueError):
        startup.agree(11.0, value)


def test_reading_of_the_bench_record_on_the_standin(tmp_path):
    # the deck's own raw files, read apart from its arithmetic
    stdout = run_standin(tmp_path, tau_p=4e-6, tau_n=2e-6)
    bench = bench_lines(stdout, FIGURES)["t_on_us"]
    (tmp_path / "run.log").write_text(stdout)
    assert hand_reading(tmp_path) == pytest.approx(bench, abs=0.01)
    assert startup.main([str(tmp_path)]) == 0


# THE FAULT startup_removed ON THE BLOCK
FAULT = ROOT / "tests" / "faults" / "startup_removed.patch"


def block_t_on(folder, netlist):
    stdout = run_ngspice(BENCH.read_text(), cmrr_sensitivity.header() + netlist, folder)
    return bench_lines(stdout, FIGURES)["t_on_us"], stdout


def test_block_without_its_start_up_device_never_starts(tmp_path):
    cell = patched_cell(tmp_path, FAULT)
    netlist = cell.netlist(cell.Sizes.load(bridge_pga.SIZES))
    assert "XRSK " in bridge_pga.netlist(bridge_pga.Sizes.load()) and "XRSK " not in netlist
    run = tmp_path / "run"
    run.mkdir()
    figure, stdout = block_t_on(run, netlist)
    assert figure == pytest.approx(RECORD_US - RAMP_US) and NOT_STARTED in stdout


def test_block_starts_within_the_limit(tmp_path):
    figure, stdout = block_t_on(tmp_path, bridge_pga.netlist(bridge_pga.Sizes.load()))
    assert 0 < figure < 50 and NOT_STARTED not in stdout
