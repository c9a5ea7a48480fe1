import math
import re

import pytest

from cells import bridge_pga
from conftest import printed, run_ngspice
from study.block import bracket as br

HOT = ("ff", 125, 1.6)
CODE = 4
OFFSET = 0.0592          # um, the kit's leff = l - 0.0592 of res_xhigh_po
HAND_SUPPLY = 0.15       # supply over reference current against its hand value


# RATIO FROM THE KIT
@pytest.mark.parametrize("corner", ["ff", "tt", "ss"])
def test_ratio_near_one_at_27_below_at_125_above_at_minus_40(corner):
    # all five FET corners use the nominal sheet, 2000 ohm/sq: tc1 = -1.47e-3 - 5e-7 x 2000
    # = -2.47e-3, tc2 = 2.7e-6, tnom 25, so 1 - 0.247 + 0.027 = 0.780 at 125 C
    # and 1 + 0.16055 + 0.0114 = 1.172 at -40 C
    assert br.ratio_at(corner, 27) == pytest.approx(0.99507, abs=1e-5)
    assert br.ratio_at(corner, 125) == pytest.approx(0.780, abs=1e-6)
    assert br.ratio_at(corner, -40) == pytest.approx(1.17196, abs=1e-5)


@pytest.mark.parametrize("corner, sheet", [("hh", 2300), ("ll", 1700)])
def test_ratio_follows_the_sheet(corner, sheet):
    tc1 = -1.47e-3 - 5e-7 * sheet
    assert br.ratio_at(corner, 125) == pytest.approx(1 + tc1 * 100 + 2.7e-6 * 100 ** 2, rel=1e-9)


def test_length_offset_from_the_kit():
    assert br.length_offset() == pytest.approx(OFFSET, abs=1e-12)


def test_kit_missing_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no kit resistor models"):
        br.length_offset(tmp_path / "nokit")
    with pytest.raises(OSError):
        br.ratio_at("tt", 125, tmp_path / "nokit")


# SCALED LENGTH
def test_length_scaled_on_the_grid():
    # 6.87 x 0.8 = 5.496, 5.495 on the 5 nm grid; with the kit's offset the effective
    # length scales: 0.0592 + 0.8 x 6.8108 = 5.50784, 5.51 on the grid
    assert br.scaled_length(6.87, 0.8, 0.0) == 5.495
    assert br.scaled_length(6.87, 0.8, OFFSET) == 5.51


@pytest.mark.parametrize("length, ratio, offset", [
    (6.87, 0.0, OFFSET), (6.87, -0.8, OFFSET), (6.87, math.nan, OFFSET), (0.05, 0.8, OFFSET),
    (math.inf, 0.8, OFFSET), (6.87, 0.8, -0.1), (6.87, "0.8", OFFSET),
])
def test_length_scaling_of_a_garbled_input_fails(length, ratio, offset):
    with pytest.raises(ValueError):
        br.scaled_length(length, ratio, offset)


def test_netlist_line_scaled():
    # 6.87 x 0.8 with no offset
    text = ("XRFp1 OUTP rfp1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.87\n"
            "XMLp OUTP pbl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64.26 l=1 nf=17\n")
    scaled, count = br.bracket_netlist(text, 0.8, 0.0)
    assert count == 1
    assert scaled.splitlines() == ["XRFp1 OUTP rfp1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=5.495",
                                   "XMLp OUTP pbl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64.26 l=1 nf=17"]


def test_every_body_of_the_block_scaled(tmp_path):
    text = br.ref.block_netlist(tmp_path).read_text()
    scaled, count = br.bracket_netlist(text, 0.78, OFFSET)
    assert count == text.count("sky130_fd_pr__res_xhigh_po w=")
    assert "l=6.87" in text and "l=6.87" not in scaled and "l=5.37" in scaled


@pytest.mark.parametrize("text", [
    "XR1 a b sky130_fd_pr__res_xhigh_po w=1.41 l=6.87\n",                  # no body terminal
    "XR1 a b VSS sky130_fd_pr__res_xhigh_po w=1.41\n",                     # no length
    "XR1 a b VSS sky130_fd_pr__res_xhigh_po w=1.41 l={2*lu}\n",            # an expression
    "XR1 a b VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.87 l=7\n",          # two lengths
    "XR1 a b VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.87u\n",             # a scale suffix
    "XR1 a b VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.87\n+ mult=2\n",    # runs on
    "XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=1 l=1\n",                   # no body at all
])
def test_body_line_not_understood_fails(text):
    with pytest.raises(ValueError):
        br.bracket_netlist(text, 0.8, OFFSET)


# ONE UNIT IN NGSPICE
UNIT = "XU{name} {name} 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=6.87\n"
OHM_LINE = re.compile(r"^ohm\.(flat|bracket) = ([-+0-9.eE]+)$")


def test_unit_in_the_bracket_against_the_kit_formula(tmp_path):
    # At 125 C by the kit's formula, weff 1.41 - 0.056 = 1.354 um: the body is
    # 2000 x 6.8108 / 1.354 = 10060.3 ohm, which ngspice holds, and the two heads
    # 2 x 188.2 / 2.764 = 136.2 ohm, which it moves by their own tc to 0.827 x 136.2 = 112.6.
    # The bracket's body is 2000 x (5.37 - 0.0592) / 1.354 = 7844.4 ohm, against
    # 0.780 x 10060.3 = 7847.0 on silicon.
    scaled, count = br.bracket_netlist(UNIT.format(name="bracket"), br.ratio_at("tt", 125), br.length_offset())
    assert count == 1 and "l=5.37" in scaled
    deck = ("* one res_xhigh_po unit as drawn and in the bracket\n"
            + UNIT.format(name="flat") + scaled
            + "vflat flat 0 0.1\nvbracket bracket 0 0.1\n.control\nop\n"
            + "".join(f"let r{n} = -0.1/i(v{n})\necho \"ohm.{n} = $&r{n}\"\n" for n in ("flat", "bracket"))
            + ".endc\n.end\n")
    head = f".lib {br.ref.kit_library()} tt\n.temp 125\n"
    found = {m[1]: float(m[2]) for m in printed(run_ngspice(deck, head, tmp_path), OHM_LINE, "ohm.", 2)}
    assert found["flat"] == pytest.approx(10060.3 + 112.6, rel=1e-3)
    assert found["bracket"] == pytest.approx(7844.4 + 112.6, rel=1e-3)
    assert found["bracket"] == pytest.approx(7847.0 + 112.6, rel=1e-3)


# READING THE RUNS
def margins(**low):
    found = {f"margin_{d}": 0.3 for d in br.MARGINS}
    found.update({f"margin_{d}": v for d, v in low.items()})
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    pair = [("mdp", 0.049), ("m4n1", 0.051)][::order]
    assert br.least_margin(margins(**dict(pair))) == ("mdp", 0.049)


def test_least_margin_leaves_out_the_limiter():
    assert br.least_margin(margins(mclp=-0.07, cta=0.2)) == ("cta", 0.2)


def test_short_of_edges_and_grouping():
    results = {("ff", 125, 1.6, 0, "bracket"): margins(mdp=-0.018, mdn=-0.017, m4p1=0.0501, mclp=-0.07),
               ("ff", 125, 1.6, 4, "bracket"): margins(mdp=-0.020, m4p1=0.0499)}
    rows = br.short_of(results)
    assert [(d, m) for _, d, m in rows] == [("mdp", -0.020), ("m4p1", 0.0499)]
    assert rows[0][0][3] == 4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_supply_and_room_in_either_order(order):
    runs = [(("ff", 125, 1.6, 4, "bracket"), {"idd": 199.2, "headroom_x": 0.863}),
            (("sf", -40, 1.4, 0, "bracket"), {"idd": 45.5, "headroom_x": 0.219}),
            (("fs", 125, 1.6, 4, "flat"), {"idd": 250.0, "headroom_x": 0.1})][::order]
    results = dict(runs)
    assert br.worst(results, "idd", "bracket", greatest=True)[0][0] == "ff"
    assert br.worst(results, "headroom_x", "bracket", greatest=False)[0][0] == "sf"
    with pytest.raises(ValueError):
        br.worst(results, "idd", "nowhere", greatest=True)


@pytest.mark.parametrize("order", [1, -1])
def test_nodes_outside_the_rails_farthest_first(order):
    nodes = dict([("v(a)", -0.049), ("v(b)", -0.051), ("v(c)", 1.649), ("v(d)", 1.70), ("v(e)", -3.0)][::order])
    assert br.outside_rails(nodes, 1.6) == [("v(e)", -3.0), ("v(d)", 1.70), ("v(b)", -0.051)]


RAW = """Title: x
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(outp)\tvoltage
\t1\tv(xdut.xp)\tvoltage
\t2\ti(vsup)\tcurrent
Values:
 0\t7.1e-01
\t7.3e-01
\t-1.9e-04
"""


def test_raw_file_read(tmp_path):
    (tmp_path / "op.raw").write_text(RAW)
    assert br.node_voltages(tmp_path / "op.raw") == {"v(outp)": 0.71, "v(xdut.xp)": 0.73}


@pytest.mark.parametrize("text", [RAW.replace("\t-1.9e-04\n", ""), RAW.replace("Values:", "Data:"),
                                  RAW.replace("7.3e-01", "nan"), RAW.replace("7.3e-01", "7.3x")])
def test_raw_file_short_or_garbled_fails(tmp_path, text):
    (tmp_path / "op.raw").write_text(text)
    with pytest.raises(ValueError):
        br.node_voltages(tmp_path / "op.raw")


def test_raw_file_missing_fails(tmp_path):
    with pytest.raises(RuntimeError):
        br.node_voltages(tmp_path / "op.raw")


# RUNS
def test_run_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="no kit library"):
        br.operating_point(tmp_path / "op", "tt", 27, 1.5, 0, "")


def test_deck_without_its_end_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nvsup vdd 0 1.5\n")
    with pytest.raises(ValueError, match=".end"):
        br.run(deck, tmp_path / "run", "tt", 27, 1.5, 0, "")


def printed_op(vdd, pins):
    values = {name: 0.3 for name in br.OP_FIGURES}
    values.update(supply=vdd, pins=pins)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.mark.parametrize("supply, pins", [(1.5, 1.5), (1.4, 6.0)])
def test_run_at_another_code_or_supply_fails(tmp_path, monkeypatch, supply, pins):
    monkeypatch.setattr(br, "run", lambda *args: printed_op(supply, pins))
    with pytest.raises(RuntimeError, match="not 1.5 and code 4"):
        br.operating_point(tmp_path, "tt", 27, 1.5, 4, "")


def run_at(idd, room, margin=0.3):
    found = margins(mdp=margin)
    found.update(idd=idd, headroom_x=room, outside=[])
    return found


@pytest.mark.parametrize("idd, verdict", [(299.9, "under the 300 uA"), (300.1, "over the 300 uA")])
def test_summary_supply_edge(idd, verdict):
    results = {(c, 125, 1.6, 4, n): run_at(idd if c == "ff" else 100.0, 0.5) for c in ("ff", "tt") for n in br.NETLISTS}
    assert f"at most {idd:.1f} uA (ff, 125 C, 1.6 V, code 4, bracket), {verdict}" in br.summary(results)


@pytest.mark.parametrize("room, verdict", [(0.201, "meets"), (0.199, "misses")])
def test_summary_room_edge(room, verdict):
    results = {(c, -40, 1.4, 0, n): run_at(60.0, room if c == "sf" else 0.4) for c in ("sf", "tt") for n in br.NETLISTS}
    assert f"at least {room:.3f} V (sf, -40 C, 1.4 V, code 0, flat), {verdict} the 0.2 V rule" in br.summary(results)


def test_summary_names_an_insane_point():
    results = {("ff", 125, 1.6, 4, n): run_at(100.0, 0.5) for n in br.NETLISTS}
    results[("ff", 125, 1.6, 4, "bracket")]["outside"] = [("v(outp)", -12.0)]
    text = br.summary(results)
    assert "bracket: 1 of 1 operating points with a node outside the rails" in text
    assert "v(outp) at -12.000 V" in text


# THE BLOCK AT FF, 125 C, 1.6 V, CODE 4
@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bracket")
    texts = br.netlists(HOT[0], HOT[1])
    return {n: br.operating_point(folder / n, *HOT, CODE, texts[n]) for n in br.NETLISTS}


def test_supply_current_in_the_bracket_under_the_limit(hot):
    idd = hot["bracket"]["idd"]
    assert hot["bracket"]["outside"] == [], f"a node outside the rails: {hot['bracket']['outside'][:3]}"
    assert idd < br.SUPPLY_LIMIT_UA, (f"supply current {idd:.1f} uA in the bracket at ff, 125 C, 1.6 V, code 4, "
                                      f"over the specification's {br.SUPPLY_LIMIT_UA:g} uA")


def test_reference_current_moves_between_the_two_laws(hot):
    # A constant-gm core gives 1/R in weak inversion and 1/R^2 in strong, so with the body at
    # 0.780 of its value the current rises between 1.282 and 1.644 times.
    ratio = br.ratio_at(HOT[0], HOT[1])
    rise = hot["bracket"]["iref"] / hot["flat"]["iref"]
    assert 1 / ratio < rise < 1 / ratio ** 2, (f"iref rose {rise:.4f} times, {hot['flat']['iref']:.4g} "
                                               f"to {hot['bracket']['iref']:.4g} A")


def test_room_of_x_is_the_x_source_vds(hot):
    # X read as a node and as MX's own VDS, which the margins use
    for found in hot.values():
        assert found["vds_mxp"] == pytest.approx(found["headroom_x"], abs=1e-3)


def hand_supply_over_reference():
    """idd / iref from the description's copy ratios: every current of the block is a copy of iref."""
    sizes = bridge_pga.Sizes.load()
    i = bridge_pga.currents(sizes)
    i1, i2 = i["i1"] / i["iref"], i["ix"] / i["iref"] - i["i1"] / i["iref"]
    alpha = sizes["alpha"]
    core = 2                                        # RPA, RPB
    bias = i1 + (i1 + i2) / bridge_pga.PX_REPLICA + 1 + bridge_pga.LOAD_SHARE * alpha * i2 / sizes["nfl"]
    halves = 2 * ((i1 + i2) + alpha * i2)           # MX, and ML with MC, which together feed M3
    cmfb = 2 + bridge_pga.CM_SHIFT_UNITS            # CTA, CTB, CS
    return core + bias + halves + cmfb


@pytest.mark.parametrize("netlist", br.NETLISTS)
def test_supply_current_against_its_copies_by_hand(hot, netlist):
    # 76.6 by hand, against 84.5 flat and 84.0 in the bracket in ngspice (ff, 125 C, 1.6 V, code 4)
    hand = hand_supply_over_reference()
    found = hot[netlist]["idd"] * 1e-6 / hot[netlist]["iref"]
    assert abs(found / hand - 1) <= HAND_SUPPLY, f"idd / iref {found:.2f}, by hand {hand:.2f}"


@pytest.mark.xfail(strict=True, reason=(
    "M1's sink MD is 38 mV into triode in the bracket at ff, 125 C, 1.6 V, code 4 (study/block/bracket.md): "
    "its drain sits at M2's VGS and the reference current rises there; the cascode M4 has 188 mV"))
def test_saturation_margins_in_the_bracket(hot):
    device, margin = br.least_margin(hot["bracket"])
    assert margin >= br.SATURATION, f"{br.MARGINS[device][0]} {1e3 * margin:.0f} mV"


@pytest.mark.xfail(strict=True, reason=(
    "flat, as signoff simulates it, MD has 14 mV at ff, 125 C, 1.6 V, code 4 (study/block/bracket.md)"))
def test_saturation_margins_flat(hot):
    device, margin = br.least_margin(hot["flat"])
    assert margin >= br.SATURATION, f"{br.MARGINS[device][0]} {1e3 * margin:.0f} mV"
