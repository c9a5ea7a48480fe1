import math

import numpy as np
import pytest

from cells import bridge_pga
from study.block import reference as ref

LIMIT = 0.20            # hand value against the block's .op
STARTED = 0.05          # start-up against the .op current
HELD_OFF = 0.01         # without RSK, against the .op current


def aspect():
    return bridge_pga.REF_P.w * bridge_pga.REF_P.fingers / bridge_pga.REF_P.l


def hand_message(hand, found, ohm):
    error = ref.disagreement(hand, found["iref"])
    return (f"hand {hand * 1e6:.4f} uA, simulated {found['iref'] * 1e6:.4f} uA, "
            f"disagreement {100 * error:+.1f} % (R {ohm / 1e3:.2f} kOhm by the body formula, "
            f"{found['v_rref'] / found['i_rref'] / 1e3:.2f} kOhm in ngspice at its bias)")


# COMPARISON
@pytest.mark.parametrize("hand, simulated", [(1.205, 1.0), (0.795, 1.0), (1.0, 1.26), (1.0, 0.83)])
def test_disagreement_just_past_the_limit_fails(hand, simulated):
    assert abs(ref.disagreement(hand * 1e-6, simulated * 1e-6)) > LIMIT


@pytest.mark.parametrize("hand, simulated", [(1.195, 1.0), (0.805, 1.0)])
def test_disagreement_just_inside_the_limit_passes(hand, simulated):
    assert abs(ref.disagreement(hand * 1e-6, simulated * 1e-6)) <= LIMIT


@pytest.mark.parametrize("hand, simulated", [
    (math.nan, 1e-6), (1e-6, math.inf), (0.0, 1e-6), (1e-6, -1e-6), (None, 1e-6), ("1e-6", 1e-6),
])
def test_disagreement_of_a_garbled_current_fails(hand, simulated):
    with pytest.raises(ValueError):
        ref.disagreement(hand, simulated)


# SQUARE LAW
def test_square_law_current_by_hand():
    # 2 / (100 uA/V2 x 0.5 x (100 kOhm)^2) x (1 - 1/2)^2 = 1 uA
    assert ref.square_law_current(100e-6, 0.5, 100e3, 4) == pytest.approx(1e-6, rel=1e-12)


@pytest.mark.parametrize("values", [(math.nan, 0.5, 1e5, 4), (1e-4, 0.5, 0.0, 4), (1e-4, 0.5, 1e5, 1),
                                    (1e-4, -0.5, 1e5, 4)])
def test_square_law_current_of_a_garbled_input_fails(values):
    with pytest.raises(ValueError):
        ref.square_law_current(*values)


def test_mu_cox_from_a_square_law_sweep():
    beta, threshold = 2e-5, 0.45
    vsg = np.arange(0.3, 1.2001, 0.005)
    table = np.column_stack([vsg, 0.5 * beta * np.clip(vsg - threshold, 0, None) ** 2])
    slope = ref.sqrt_slope(table, 0.75)
    assert ref.mu_cox(slope, 0.5) == pytest.approx(beta / 0.5, rel=1e-9)


def test_slope_over_too_few_points_fails():
    table = np.array([[0.70, 1e-7], [0.75, 1e-6], [0.80, 2e-6]])
    with pytest.raises(ValueError, match="points"):
        ref.sqrt_slope(table, 0.75, span=0.01)


# PRINTED FIGURES
def test_figures_reads_names_and_numbers():
    out = "iref = 1.03997E-06\nvsg_a = 0.750289\nother = 3\nNote: iref_op text\n"
    assert ref.figures(out, ("iref", "vsg_a")) == {"iref": 1.03997e-06, "vsg_a": 0.750289}


@pytest.mark.parametrize("out, match", [
    ("iref = 1e-6\n", "no vsg_a"),
    ("iref = 1e-6\niref = 2e-6\nvsg_a = 0.7\n", "twice"),
    ("iref = \nvsg_a = 0.7\n", "garbled"),
    ("iref = nan\nvsg_a = 0.7\n", "garbled"),
    ("iref = 1e-6 2e-6\nvsg_a = 0.7\n", "garbled"),
    ("iref = 1e999\nvsg_a = 0.7\n", "not finite"),
])
def test_figures_missing_or_garbled_fails(out, match):
    with pytest.raises(ValueError, match=match):
        ref.figures(out, ("iref", "vsg_a"))


@pytest.mark.parametrize("out", ["point = 0.3 1e-9\npoint = 0.305\n", "point = 0.3 1e-9\n"])
def test_sweep_garbled_or_short_fails(out):
    with pytest.raises(ValueError):
        ref.points(out)


def test_run_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="no kit library"):
        ref.operating_point(tmp_path / "op")


# NETLIST COPIES
def test_rsk_removed_from_the_copy_only(tmp_path):
    written = ref.block_netlist(tmp_path / "as_written").read_text()
    copy = ref.block_netlist(tmp_path / "copy", without_rsk=True).read_text()
    assert written.count("\nXRSK ") == 1
    assert "XRSK" not in copy
    assert len(written.splitlines()) - len(copy.splitlines()) == 1


@pytest.mark.parametrize("count", [0, 2])
def test_rsk_line_missing_or_doubled_fails(count):
    line = "XRSK pb su nb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1\n"
    with pytest.raises(ValueError, match="RSK"):
        ref.without_rsk_line("XRPA pb pb VDD VDD x\n" + line * count)


@pytest.mark.parametrize("text", ["XRNA nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4\n",
                                  "XRPA pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4\n" * 2])
def test_rpa_line_missing_or_doubled_fails(text):
    with pytest.raises(ValueError, match="RPA"):
        ref.rpa_line(text)


# START-UP DEVICE TABLE
def condition(margin, current):
    return {"vgs_rsk": -margin / 2, "vth_rsk": margin / 2, "id_rsk": current, "iref": 1e-6}


@pytest.mark.parametrize("order", [1, -1])
def test_rsk_rows_least_margin_first_in_either_order(order):
    results = dict(list({("tt", 125, 1.4): condition(0.9, 1e-18),
                         ("ss", -40, 1.6): condition(1.2, 1e-20)}.items())[::order])
    rows = ref.rsk_rows(results)
    assert [r[0] for r in rows] == ["tt", "ss"]


@pytest.mark.parametrize("order", [1, -1])
def test_rsk_rows_equal_margin_most_current_first_in_either_order(order):
    results = dict(list({("ff", 125, 1.6): condition(1.0, -3e-18),
                         ("sf", 125, 1.6): condition(1.0, 1e-18)}.items())[::order])
    assert [r[0] for r in ref.rsk_rows(results)] == ["ff", "sf"]


# HAND VALUE AGAINST THE BLOCK
@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    found = ref.operating_point(folder / "op")
    table = ref.rpa_sweep(folder / "rpa")
    return found, table


@pytest.mark.xfail(strict=True, reason=(
    "square law with mu Cox from RPA's own VSG misses by about 21 % at tt, 27 C, 1.5 V "
    "(0.823 uA by hand against 1.040 uA): RPB runs at VSG 0.58 V, about 0.14 V over threshold, "
    "where sqrt(ID) lies above the tangent at RPA's 0.75 V, so that mu Cox is too high"))
def test_reference_current_against_its_hand_value(at_tt):
    # mu Cox from the least-squares slope of sqrt(ID) against VSG of RPA alone, diode
    # connected, over the block's VSG of RPA +- 25 mV
    found, table = at_tt
    ohm = ref.rref_ohm()
    slope = ref.sqrt_slope(table, found["vsg_a"])
    hand = ref.square_law_current(ref.mu_cox(slope, aspect()), aspect(), ohm, bridge_pga.REF_K)
    assert abs(ref.disagreement(hand, found["iref"])) <= LIMIT, hand_message(hand, found, ohm)


def span_hand_value(found, table, ohm, k):
    slope = ref.sqrt_slope_between(table, found["vsg_b"], found["vsg_a"])
    return ref.square_law_current(ref.mu_cox(slope, aspect()), aspect(), ohm, k)


def test_reference_current_against_the_square_law_over_the_core_span(at_tt):
    # mu Cox from the least-squares slope of sqrt(ID) against VSG of RPA alone over the
    # span from RPB's VSG to RPA's, both from the block's .op
    found, table = at_tt
    ohm = ref.rref_ohm()
    hand = span_hand_value(found, table, ohm, bridge_pga.REF_K)
    assert abs(ref.disagreement(hand, found["iref"])) <= LIMIT, hand_message(hand, found, ohm)


@pytest.mark.parametrize("mistake", ["r_doubled", "k_halved"])
def test_hand_value_with_a_wrong_r_or_k_fails(at_tt, mistake):
    found, table = at_tt
    ohm, k = ref.rref_ohm(), bridge_pga.REF_K
    if mistake == "r_doubled":
        ohm *= 2
    else:
        k /= 2
    hand = span_hand_value(found, table, ohm, k)
    assert abs(ref.disagreement(hand, found["iref"])) > LIMIT, hand_message(hand, found, ohm)


# START-UP
def test_reference_starts_to_its_op_current(tmp_path):
    found = ref.startup(tmp_path)
    ratio = found["iref_end"] / found["iref_op"]
    assert found["t_end"] == pytest.approx(100e-6, rel=1e-6)
    assert abs(ratio - 1) <= STARTED, (f"iref {found['iref_end'] * 1e6:.4f} uA at 100 us, "
                                       f"{found['iref_op'] * 1e6:.4f} uA at the .op")


def test_reference_without_rsk_stays_off(tmp_path):
    # The zero state is held only for a while: without RSK an earlier version of the
    # block started on leakage at about 0.86 ms at tt, 27 C and within the ramp at ff,
    # 125 C, 1.6 V (runs by hand); this one starts 89 us after the ramp there.
    found = ref.startup(tmp_path, without_rsk=True)
    assert found["t_end"] == pytest.approx(100e-6, rel=1e-6)
    assert found["iref_end"] < HELD_OFF * found["iref_op"], (
        f"iref {found['iref_end'] * 1e6:.4f} uA at 100 us without RSK, {found['iref_op'] * 1e6:.4f} uA at the .op")
