import math

import pytest

from conftest import ROOT, bench_lines, run_ngspice
from study.block import cmrr_sensitivity

BENCH = ROOT / "benches" / "trnoise.sp"
STANDIN = ROOT / "tests" / "cases" / "trnoise_standin.sp"
FIGURES = ("ratio", "rms_tran", "rms_noise")
NO_FIGURE = "no live operating point by any method, or .noise solved another: no figure"
OTHER_POINT = "the transient started from another point: no figure"
SHORT_RECORD = "record of 2047 points, not 2048: no figure"
NO_MEASURE = "a measurement failed: no figure"
VDD = 1.5
BOLTZMANN = 1.380649e-23

# the stand-in's differential gain into one pole, and the bench's arms, step and band
GAIN = 16
POLE_HZ = 1 / (2 * math.pi * 100e3 * 0.795775e-12)
ARM_OHM = 1e3
STEP = 125e-9
BAND = ((2 - 0.5) / (512 * STEP), (224 + 0.5) / (512 * STEP))


def bench_figures(stdout) -> dict:
    return bench_lines(stdout, FIGURES)


def run_bench(folder, temp=27, deck=None, extra_control="", seed=1, **overrides) -> str:
    # the kit's models for the stand-in's two M1 devices, signoff's seed line
    head = cmrr_sensitivity.header().replace(".option seed=1", f".option seed={seed}")
    head = head.replace(".temp 27", f".temp {temp}") + STANDIN.read_text()
    tail = "".join(f".param {name}={value}\n" for name, value in overrides.items())
    return run_ngspice(deck or BENCH.read_text(), head, folder, extra_control=extra_control, tail=tail)


# THE STAND-IN BY HAND
def density(f, kelvin, arms=2, shaped=True):
    """Output density of the stand-in in V^2/Hz: each arm's 4kTR through the gain into
    the pole, shaped by sinc^2 of f times the step where the samples are held."""
    value = arms * 4 * BOLTZMANN * kelvin * ARM_OHM * GAIN ** 2 / (1 + (f / POLE_HZ) ** 2)
    if shaped:
        x = math.pi * f * STEP
        value *= (math.sin(x) / x) ** 2
    return value


def band_rms(kelvin, arms=2, shaped=True, intervals=4000):
    low, high = BAND
    width = (high - low) / intervals
    total = density(low, kelvin, arms, shaped) + density(high, kelvin, arms, shaped)
    for index in range(1, intervals):
        total += (4 if index % 2 else 2) * density(low + index * width, kelvin, arms, shaped)
    return math.sqrt(total * width / 3)


def test_integration_against_the_closed_form():
    # one pole without shaping: 8kTR G^2 fp (atan(high/fp) - atan(low/fp))
    low, high = BAND
    closed = 8 * BOLTZMANN * 300.15 * ARM_OHM * GAIN ** 2 * POLE_HZ * (
        math.atan(high / POLE_HZ) - math.atan(low / POLE_HZ))
    assert band_rms(300.15, shaped=False) == pytest.approx(math.sqrt(closed), rel=1e-9)


def test_hand_alternatives_lie_outside_the_tolerances():
    # unshaped, one arm, and density taken for power, against the bench's tolerances
    right = band_rms(300.15)
    assert band_rms(300.15, shaped=False) / right > 1.06
    assert band_rms(300.15, arms=1) / right == pytest.approx(1 / math.sqrt(2))
    assert band_rms(300.15, arms=4) / right == pytest.approx(math.sqrt(2))


# OUTPUT LINES
def test_bench_figures_read_all_three():
    stdout = "band 23437.5 to 3.50781E+06 Hz, record of 512 points\n" \
             "ratio = 0.978006\nrms_tran = 0.000138587\nrms_noise = 0.000141704\n"
    assert bench_figures(stdout) == {"ratio": 0.978006, "rms_tran": 0.000138587,
                                     "rms_noise": 0.000141704}


@pytest.mark.parametrize("stdout", [
    "rms_tran = 0.000138587\nrms_noise = 0.000141704\n",                    # ratio missing
    "ratio = \nrms_tran = 0.000138587\nrms_noise = 0.000141704\n",          # failed measure
    "ratio = 0.978\nrms_tran = 0.000138587 V\nrms_noise = 0.000141704\n",
    "ratio = 0.978\nratio = 0.981\nrms_tran = 0.000138587\nrms_noise = 0.000141704\n",
    "operating point: dynamic gmin stepping, idd 82.0401 uA\n" + NO_FIGURE + "\n",
])
def test_bench_figures_missing_or_garbled_fail(stdout):
    with pytest.raises(RuntimeError):
        bench_figures(stdout)


# THE BENCH ON THE STAND-IN
def test_noise_rms_is_the_two_arms_by_hand(tmp_path):
    # the pole's 100 kOhm adds a fifth to the arms' .noise power, which the figure leaves out
    got = bench_figures(run_bench(tmp_path))
    assert got["rms_noise"] == pytest.approx(band_rms(300.15), rel=2e-3)


@pytest.mark.parametrize("temp", [-40, 125])
def test_both_sides_follow_the_circuit_temperature(temp, tmp_path):
    # the arm's scale read with 1 V on its unit source
    probe = "alter vunitp dc = 1\nop\nlet scale = v(midp) - v(armp)\necho \"arm_scale = $&scale\"\n"
    stdout = run_bench(tmp_path, temp=temp, extra_control=probe)
    kelvin = temp + 273.15
    assert bench_lines(stdout, ["arm_scale"])["arm_scale"] == pytest.approx(
        math.sqrt(2 * BOLTZMANN * kelvin * ARM_OHM / STEP), rel=1e-6)
    assert bench_figures(stdout)["rms_noise"] == pytest.approx(band_rms(kelvin), rel=2e-3)


# Each seed is one draw, which scatters by about 4 % on the stand-in; the pooled
# rms of 16 seeds scatters by 1 %, so 4 % is 4 sigma and still catches the
# unshaped band (6.7 %), one arm (29 %) and density taken as power (41 %).
SEEDS = range(1, 17)


def test_transient_rms_by_hand_and_ratio_near_one(tmp_path):
    runs = []
    for seed in SEEDS:
        folder = tmp_path / f"seed{seed}"
        folder.mkdir()
        runs.append(bench_figures(run_bench(folder, seed=seed)))
    pooled = math.sqrt(sum(run["rms_tran"] ** 2 for run in runs) / len(runs))
    assert pooled == pytest.approx(band_rms(300.15), rel=0.04)
    assert pooled / runs[0]["rms_noise"] == pytest.approx(1, abs=0.04)
    for run in runs:
        assert 0.8 <= run["ratio"] <= 1.25
        assert run["ratio"] == pytest.approx(run["rms_tran"] / run["rms_noise"], rel=1e-4)


def test_a_seed_repeats_its_draw(tmp_path):
    draws = []
    for seed in (1, 1, 2):
        folder = tmp_path / f"draw{len(draws)}"
        folder.mkdir()
        draws.append(bench_figures(run_bench(folder, seed=seed))["rms_tran"])
    assert draws[0] == draws[1] != draws[2]


# POINT AND RUN CHECKS
@pytest.mark.parametrize("volts_across_rref, live", [(0.499, True), (0.501, False)])
def test_figures_only_from_a_live_point(volts_across_rref, live, tmp_path):
    stdout = run_bench(tmp_path, rref_share=volts_across_rref / VDD)
    if live:
        assert bench_figures(stdout)["rms_noise"] == pytest.approx(band_rms(300.15), rel=2e-3)
    else:
        assert NO_FIGURE in stdout and "ratio =" not in stdout
        with pytest.raises(RuntimeError):
            bench_figures(stdout)


@pytest.mark.parametrize("supply_step, same", [
    (-0.0010, True), (-0.00122, False),     # supply current 0.090 and 0.110 % from the checked one
    (0.0010, True), (0.00122, False),
    (-0.067, False),                        # 94.8 uA against 100.9 uA
])
def test_transient_from_another_point_prints_no_figure(supply_step, same, tmp_path):
    # the supply moved between the check and the transient; the stand-in draws
    # vdd/16.5 kOhm and 10 uA into its two M1 diodes, so the current moves by 0.901 of the step
    deck = BENCH.read_text()
    line = "  tran $&grid $&stop $&quiet $&step_limit\n"
    assert deck.count(line) == 1
    moved = f"  alter vsup dc = {VDD * (1 + supply_step)}\n"
    stdout = run_bench(tmp_path, deck=deck.replace(line, moved + line))
    if same:
        assert OTHER_POINT not in stdout
        assert bench_figures(stdout)["rms_noise"] == pytest.approx(band_rms(300.15), rel=2e-3)
    else:
        assert OTHER_POINT in stdout
        with pytest.raises(RuntimeError):
            bench_figures(stdout)


def test_short_record_prints_no_figure(tmp_path):
    deck = BENCH.read_text()
    line = "let stop = quiet + (points - 1)*grid\n"
    assert deck.count(line) == 1
    stdout = run_bench(tmp_path, deck=deck.replace(line, "let stop = quiet + (points - 2)*grid\n"))
    assert SHORT_RECORD in stdout
    with pytest.raises(RuntimeError):
        bench_figures(stdout)


def test_arm_without_its_noise_vector_fails(tmp_path):
    # an arm renamed leaves .noise no onoise_rarmn: no figure, and the run stops on the error
    deck = BENCH.read_text()
    assert deck.count("rarmn armn inn") == 1
    with pytest.raises(RuntimeError) as failed:
        run_bench(tmp_path, deck=deck.replace("rarmn armn inn", "rarmq armn inn"))
    assert NO_MEASURE in str(failed.value) and "ratio =" not in str(failed.value)


def test_record_grid_is_the_sample_time():
    # the shaping and the FFT's grid take the sample from the control block
    deck = BENCH.read_text()
    assert ".param sample_time = 125n\n" in deck and "let sample = 125n\n" in deck
    assert ".param quiet_time = 500n\n" in deck and "let quiet = 500n\n" in deck
    assert STEP == 125e-9


@pytest.mark.parametrize("moved, printed", [(1e-7, True), (1e-5, False)])
def test_noise_that_solved_another_point_prints_no_figure(moved, printed, tmp_path):
    # the checked point's gm of M1n, scaled, stands for a .noise that solved another point
    deck = BENCH.read_text()
    line = "    let m1n = @m.xdut.xm1n.msky130_fd_pr__pfet_01v8_lvt[gm]\n"
    assert deck.count(line) == 1
    stdout = run_bench(tmp_path, deck=deck.replace(line, line.replace("[gm]", f"[gm]*(1 + {moved})")))
    if printed:
        assert bench_figures(stdout)["rms_noise"] == pytest.approx(band_rms(300.15), rel=2e-3)
    else:
        assert NO_FIGURE in stdout
        with pytest.raises(RuntimeError):
            bench_figures(stdout)
