import math
import random

import pytest

from dhalayoutkit.sizing import equations as eq
from dhalayoutkit.sizing import search

KT = 1.380649e-23 * 300.15


class Standin:
    """Device tables of a long-channel model, for the search's arithmetic: gm from
    the EKV interpolation, gds from a channel-length coefficient, caps by area."""

    def __init__(self, nan_field=None):
        self.nan_field = nan_field

    def point(self, kind, condition, l, w, i, vds, vsb=0.0):
        ut, n = KT / 1.602e-19, 1.3
        mobility = 200e-6 if kind.startswith("n") else 60e-6
        specific = 2 * n * mobility * (w / l) * ut ** 2
        ic = i / specific
        gm = i / (n * ut) * 2 / (1 + math.sqrt(1 + 4 * ic))
        vov = 2 * n * ut * math.log(math.exp(math.sqrt(ic)) - 1 + 1e-12)
        vth = 0.0 if kind.endswith("nvt") else 0.4
        values = {"id": i, "gm": gm, "gds": i * 0.05 / l, "gmbs": 0.3 * gm,
                  "vdsat": 2 * ut * math.sqrt(1 + ic) + 2 * ut, "vds": vds, "vgs": vth + vov,
                  "vth": vth, "cgso": 0.3e-15 * w, "cgdo": 0.3e-15 * w, "cgs": -5e-15 * w * l,
                  "cgd": 0.0, "cgb": -1e-15 * w * l, "capbd": 0.5e-15 * w, "capbs": 0.5e-15 * w,
                  "s_white": 4 * KT * 2 / 3 * gm, "k_flicker": 0.0, "flicker_exponent": 1.0}
        if self.nan_field:
            values[self.nan_field] = float("nan")
        return values


VECTOR = {"w1": 10.0, "nf1": 40, "l1": 0.5, "wx": 100.0, "lx": 4.0, "wd": 4.0, "ld": 4.0,
          "w2": 4.0, "l2": 2.0, "alpha": 4, "w4": 10.0, "l4": 0.5, "wl": 40.0, "ll": 2.0,
          "i1": 10e-6, "i2": 10e-6, "rs": 8e3, "shift": 0.1, "trim": 0.0}
LOOSE = {"gain_error": (-3.0, 3.0), "bandwidth": 1e5, "noise": 1e-6, "supply": 1e-3, "phase_margin": 30.0}


def figures(spec=LOOSE, vector=VECTOR):
    return search.evaluate(dict(vector), Standin(), spec)


# RANGES
def test_range_tables_are_whole():
    for ranges in search.RANGES.values():
        search.check_ranges(ranges)


@pytest.mark.parametrize("change", [
    {"w1": (10.0, 1.0, "lin")},                 # no span
    {"w1": (1.0, 10.0, "linear")},              # scale garbled
    {"i1": (0.0, 1e-5, "log")},                 # logarithmic from zero
    {"l1": ()},                                 # empty choice
    {"l1": (0.35, float("nan"))},
])
def test_garbled_range_table_fails(change):
    with pytest.raises(ValueError, match="range"):
        search.check_ranges({**search.RANGES["ours"], **change})


def test_range_table_missing_a_name_fails():
    ranges = dict(search.RANGES["ours"])
    del ranges["rs"]
    with pytest.raises(ValueError, match="rs"):
        search.check_ranges(ranges)


def test_draw_keeps_inside_the_ranges_and_repeats_by_seed():
    first = [search.draw(search.RANGES["ours"], random.Random(7)) for _ in range(1)]
    again = [search.draw(search.RANGES["ours"], random.Random(7)) for _ in range(1)]
    assert first == again
    rng = random.Random(3)
    for _ in range(200):
        v = search.draw(search.RANGES["ours"], rng)
        assert 1e3 < v["rs"] < 2e4 + 1 and v["l1"] in (0.35, 0.5, 1.0) and 2 <= v["alpha"] <= 6


# CONSTRAINTS, JUST INSIDE AND JUST PAST
def test_the_stand_in_vector_is_valid():
    found = figures()
    assert found["cost"] > 0


def test_noise_limit_judged_just_past_and_just_inside():
    found = figures()
    assert found["noise"] == max(v for k, v in found.items() if k.startswith("noise_"))
    assert search.meets_noise(found, {**LOOSE, "noise": found["noise"] * 1.001})
    assert not search.meets_noise(found, {**LOOSE, "noise": found["noise"] * 0.999})


@pytest.mark.parametrize("name, key", [
    ("supply", "supply"), ("bandwidth", "bw_"), ("phase_margin", "pm")])
def test_each_limit_refuses_just_past_and_keeps_just_inside(name, key):
    upper = name == "supply"
    values = [v for k, v in figures().items() if k.startswith(key)]
    value = max(values) if upper else min(values)
    inside = value * (1.001 if upper else 0.999)
    past = value * (0.999 if upper else 1.001)
    figures({**LOOSE, name: inside})
    with pytest.raises(search.Rejected) as refused:
        figures({**LOOSE, name: past})
    assert refused.value.constraint == name


def test_gain_error_refused_just_past_and_kept_just_inside():
    found = figures()
    errors = [v for k, v in found.items() if k.startswith("err_db_")]
    worst_low, worst_high = min(errors), max(errors)
    figures({**LOOSE, "gain_error": (worst_low - 0.001, worst_high + 0.001)})
    with pytest.raises(search.Rejected, match="gain"):
        figures({**LOOSE, "gain_error": (worst_low + 0.001, worst_high + 0.001)})
    with pytest.raises(search.Rejected, match="gain"):
        figures({**LOOSE, "gain_error": (worst_low - 0.001, worst_high - 0.001)})


def test_headroom_refuses_x_just_past_and_keeps_just_inside():
    device = eq.Device(gm=1e-4, gds=1e-6, gmbs=0, cgs=0, cgd=0, cgb=0, cdb=0, csb=0, vov=0.1)
    room = {"mx": (device, 0.3, 0.2)}
    vdd = 1.4
    search.headroom(search.Operating(1.2 - 0.001, 1.0, 0.5, 0.2, 0.6, room), vdd)
    with pytest.raises(search.Rejected, match="X at"):
        search.headroom(search.Operating(1.2 + 0.001, 1.0, 0.5, 0.2, 0.6, room), vdd)


def test_headroom_refuses_a_source_just_past_saturation_margin():
    device = eq.Device(gm=1e-4, gds=1e-6, gmbs=0, cgs=0, cgd=0, cgb=0, cdb=0, csb=0, vov=0.1)
    op = search.Operating(1.0, 0.9, 0.5, 0.2, 0.6, {"mx": (device, 0.251, 0.2)})
    search.headroom(op, 1.4)
    op.devices["ml"] = (device, 0.249, 0.2)
    with pytest.raises(search.Rejected, match="ml has"):
        search.headroom(op, 1.4)


def test_a_nan_from_the_tables_fails_loudly():
    with pytest.raises(ValueError, match="gds"):
        search.evaluate(dict(VECTOR), Standin(nan_field="gds"), LOOSE)


# RANKING
def test_rank_takes_the_least_cost_in_both_orders():
    cheap, dear = (0, {"cost": 1.0}, {}), (1, {"cost": 2.0}, {})
    assert search.rank([cheap, dear], 1) == [cheap]
    assert search.rank([dear, cheap], 1) == [cheap]


# SIZES
def test_same_seed_same_sizes_byte_for_byte(tmp_path):
    def run(path):
        valid, _ = search.search(search.RANGES["ours"], Standin(), 40, seed=5, spec=LOOSE)
        best = search.rank(valid, 1)[0]
        search.write_sizes(path, "test", {"cell": search.cell_sizes(best[2], best[1]["vcas"])})
        return path.read_bytes()

    assert run(tmp_path / "a.toml") == run(tmp_path / "b.toml")


def test_sizes_refuse_a_non_finite_value(tmp_path):
    with pytest.raises(ValueError, match="nan"):
        search.write_sizes(tmp_path / "s.toml", "test", {"cell": {"w1": float("nan")}})


# LENGTHS FOR MISMATCH
def test_lengthen_scales_width_and_length_alike():
    longer = search.lengthen(VECTOR, {"x": 4, "2": 2})
    assert (longer["wx"], longer["lx"]) == (400.0, 16.0)
    assert (longer["w2"], longer["l2"]) == (8.0, 4.0)
    assert longer["wx"] / longer["lx"] == VECTOR["wx"] / VECTOR["lx"]
    assert {k: v for k, v in longer.items() if k not in ("wx", "lx", "w2", "l2")} == \
        {k: v for k, v in VECTOR.items() if k not in ("wx", "lx", "w2", "l2")}


@pytest.mark.parametrize("scale", [{"x": 0}, {"x": -2}, {"x": float("nan")}, {"x": True}, {"q": 2}])
def test_lengthen_refuses_a_bad_factor_or_name(scale):
    with pytest.raises(ValueError):
        search.lengthen(VECTOR, scale)


def test_committed_sizes_are_the_chosen_vector_lengthened():
    import tomllib

    sizes = tomllib.loads((search.ROOT / "study" / "sizes.toml").read_text())
    vector = sizes["vector"]
    for name, factor in search.MISMATCH_SCALE.items():
        assert vector[f"l{name}"] in (factor * l for l in search.RANGES["ours"][f"l{name}"])


# THE CHOSEN SIZES: FILTER AGAINST NGSPICE
def test_chosen_candidate_filter_within_20_percent_of_ngspice(tmp_path):
    import tomllib

    from dhalayoutkit.sizing import lut

    sizes = tomllib.loads((search.ROOT / "study" / "sizes.toml").read_text())
    vector = sizes["vector"]
    tables = lut.load(search.ROOT / "build" / "lut" / "lut.npz")
    found = search.evaluate(dict(vector), tables, search.limits())
    sim = search.verify([(0, found, vector)], tmp_path, workers=1)[0]
    for code in range(5):
        filtered = found[f"err_db_{code}_{search.TYPICAL}"] + search.STEPS_DB[code]
        simulated = sim[f"err_db_{code}"] + search.STEPS_DB[code]
        assert 10 ** ((filtered - simulated) / 20) == pytest.approx(1, abs=0.2), f"code {code}"
    assert found[f"noise_{search.TYPICAL}"] == pytest.approx(sim["noise"], rel=0.2)


def test_search_on_the_kit_tables_repeats_by_seed():
    from dhalayoutkit.sizing import lut

    tables = lut.load(search.ROOT / "build" / "lut" / "lut.npz")
    first = search.search(search.RANGES["ours"], tables, 300, seed=11)
    again = search.search(search.RANGES["ours"], tables, 300, seed=11)
    assert first == again
    assert sum(first[1].values()) + len(first[0]) - first[1].get("noise", 0) == 300
