import math

import numpy as np
import pytest

from study.block import loop as study

START = 1e-6


def second_order_step(zeta, height=0.01, freq=3e6, points=4000):
    """A step of a closed loop of two poles at `start`, by its textbook formula."""
    time = np.linspace(0, 4e-6, points)
    wn = 2 * math.pi * freq
    wd = wn * math.sqrt(1 - zeta ** 2)
    after = np.clip(time - START, 0, None)
    response = 1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * after))
    return list(time), list(0.2 + height * response)


# STEP RECORD
@pytest.mark.parametrize("zeta", [0.3, 0.5])
@pytest.mark.parametrize("height", [0.01, -0.01])
def test_overshoot_and_damping_of_a_two_pole_step(zeta, height):
    time, out = second_order_step(zeta, height)
    measured, final = study.overshoot(time, out, START)
    assert measured == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=2e-3)
    assert final == pytest.approx(0.2 + height, abs=1e-4)
    found, period = study.ring_damping(time, out, START)
    assert found == pytest.approx(zeta, abs=5e-3)
    assert period == pytest.approx(1 / (3e6 * math.sqrt(1 - zeta ** 2)), rel=5e-3)


def test_two_pole_relations_by_hand():
    # zeta 0.5 and 0.3: 51.83 and 33.27 degrees, 16.30 % and 37.23 % overshoot
    assert study.second_order_margin(0.5) == pytest.approx(51.83, abs=0.01)
    assert study.second_order_margin(0.3) == pytest.approx(33.27, abs=0.01)
    assert study.second_order_overshoot(51.83) == pytest.approx(0.1630, abs=5e-4)
    assert study.second_order_overshoot(33.27) == pytest.approx(0.3723, abs=5e-4)
    for bad in (0.0, 90.0, -5.0):
        with pytest.raises(ValueError):
            study.second_order_overshoot(bad)


def test_step_without_overshoot_reads_zero_and_has_no_ring():
    time = list(np.linspace(0, 4e-6, 400))
    out = [0.2 + 0.01 * (1 - math.exp(-max(t - START, 0) / 1e-7)) for t in time]
    assert study.overshoot(time, out, START)[0] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(ValueError, match="fewer than two peaks"):
        study.ring_damping(time, out, START)


@pytest.mark.parametrize("spoil, message", [
    (lambda t, o: (t[:-1], o), "at least 20 points"),
    (lambda t, o: (t[:10], o[:10]), "at least 20 points"),
    (lambda t, o: (t[:5] + [t[3]] + t[6:], o), "does not rise"),
    (lambda t, o: ([x + 2e-6 for x in t], o), "no point before the step"),
    (lambda t, o: (t, [0.2] * len(o)), "does not move"),
])
def test_garbled_record_fails(spoil, message):
    time, out = second_order_step(0.3)
    with pytest.raises(ValueError, match=message):
        study.overshoot(*spoil(time, out), START)


# RUN FOLDERS
LOG = """pm_deg = {dm}
cmfb_pm_deg = 60
local_dm_pm_deg = 31
local_cm_pm_deg = 29
local_pm_deg = 29
dm_crossing_hz = 2.8e+06
"""


def folder(tmp_path, name, text):
    path = tmp_path / name
    path.mkdir()
    (path / "command.log").write_text(text)
    return path


@pytest.mark.parametrize("first, second", [(44.0, 46.0), (46.0, 44.0)])
def test_least_in_either_order(tmp_path, first, second):
    runs = [study.read_run(folder(tmp_path, "tt_gain_code_0_temp_27_vdd_1.4", LOG.format(dm=first))),
            study.read_run(folder(tmp_path, "sf_gain_code_4.0_temp_-40.0_vdd_1.6", LOG.format(dm=second)))]
    worst = study.least(runs, "pm_deg")
    assert worst["pm_deg"] == 44.0
    assert study.where(worst) == ("tt, 27 C, 1.4 V, code 0" if first < second else "sf, -40 C, 1.6 V, code 4")
    assert study.least(runs, "nothing") is None


def test_undecided_loop_is_read_with_its_reason(tmp_path):
    text = LOG.format(dm=50).replace("cmfb_pm_deg = 60\n", "loop cmfb: probe: |T| never crosses 1: no figure\n")
    run = study.read_run(folder(tmp_path, "ff_gain_code_2_temp_125_vdd_1.4", text))
    assert "cmfb_pm_deg" not in run and run["undecided"] == {"cmfb": "probe: |T| never crosses 1"}


@pytest.mark.parametrize("name, text, message", [
    ("tt_gain_code_0_temp_27_vdd_1.4", LOG.format(dm=50).replace("cmfb_pm_deg = 60\n", ""), "neither a figure"),
    ("tt_gain_code_0_temp_27_vdd_1.4", LOG.format(dm=50) + "loop cmfb: no crossing: no figure\n", "both a figure"),
    ("tt_code_0_temp_27_vdd_1.4", LOG.format(dm=50), "not a loop run folder"),
])
def test_garbled_run_fails(tmp_path, name, text, message):
    with pytest.raises(ValueError, match=message):
        study.read_run(folder(tmp_path, name, text))


def test_run_without_its_log_fails(tmp_path):
    path = tmp_path / "tt_gain_code_0_temp_27_vdd_1.4"
    path.mkdir()
    with pytest.raises(ValueError, match="no command.log"):
        study.read_run(path)
