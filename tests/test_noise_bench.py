import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cells import bridge_pga
from conftest import ROOT, bench_lines, run_ngspice
from dhalayoutkit.checks import companions as check
from study.block import cmrr_sensitivity, noise

BENCH = ROOT / "benches" / "noise.sp"
STANDIN = ROOT / "tests" / "cases" / "noise_standin.sp"
FIGURES = ("en_100k", "en_100")
NO_FIGURE = "no live operating point, or .noise solved another: no figure"
INCLUDE = f".include $ROOT/build/spice/{bridge_pga.COMPANIONS}\n"
BOLTZMANN = 1.380649e-23
KIT = cmrr_sensitivity.GLOBALS.parents[1]


def sizes():
    return bridge_pga.Sizes.load()


def findings(netlist_text, companion_text):
    return check.check(netlist_text, companion_text, bridge_pga.INSTANCE)


# COMPANIONS OF THE BLOCK
def test_one_companion_for_every_body():
    netlist, companions = bridge_pga.netlist(sizes()), bridge_pga.companions(sizes())
    drawn = check.bodies(netlist, bridge_pga.INSTANCE)
    served, _ = check.companions(companions)
    assert len(drawn) == netlist.count("sky130_fd_pr__res_xhigh_po") == 101
    assert len(served) == len(re.findall(r"^gz", companions, re.M)) == len(drawn)
    assert findings(netlist, companions) == []


def planted(netlist):
    line = "XRFp9 rfp3 xp VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.87\n"
    end = f".ends {bridge_pga.NAME}\n"
    assert netlist.endswith(end)
    return netlist[:-len(end)] + line + end


def test_planted_body_without_a_companion_fails(tmp_path):
    netlist = planted(bridge_pga.netlist(sizes()))
    assert findings(netlist, bridge_pga.companions(sizes())) == ["xdut.xrfp9: no noise companion"]
    (tmp_path / "n.spice").write_text(netlist)
    (tmp_path / "c.sp").write_text(bridge_pga.companions(sizes()))
    done = subprocess.run([sys.executable, "-m", "dhalayoutkit.checks.companions",
                           str(tmp_path / "n.spice"), str(tmp_path / "c.sp")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "xdut.xrfp9: no noise companion" in done.stdout


def test_body_added_to_the_description_gets_its_companion(monkeypatch):
    monkeypatch.setattr(bridge_pga, "reference_resistor", lambda s: [bridge_pga.REF_R] * 3)
    netlist, companions = bridge_pga.netlist(sizes()), bridge_pga.companions(sizes())
    assert len(check.bodies(netlist, bridge_pga.INSTANCE)) == 102
    assert findings(netlist, companions) == []


def test_companion_without_its_body_fails():
    netlist = bridge_pga.netlist(sizes())
    line = re.search(r"^XRS15B3 .*\n", netlist, re.M)[0]
    assert findings(netlist.replace(line, ""), bridge_pga.companions(sizes())) == [
        "xdut.xrs15b3: a companion with no body in the netlist"]


def test_companion_of_another_size_fails():
    netlist = bridge_pga.netlist(sizes())
    line = re.search(r"^XRVC .*\n", netlist, re.M)[0]
    found = findings(netlist.replace(line, line.replace("l=45", "l=40")), bridge_pga.companions(sizes()))
    assert len(found) == 1 and found[0].startswith("xdut.xrvc: the companion reads")


@pytest.mark.parametrize("old, new", [
    ("gzxrfp1 xdut.xrfp1.t1 xdut.xrfp1.t2", "gzxrfp1 xdut.xrfp1.t1 xdut.xrfp2.t2"),    # two bodies
    ("nzxrfp1 0 {1/rbody", "nzxrfp2 0 {1/rbody"),                                        # another's resistor
    ("{1/rbody_w1p41_l6p87}", "{1/rbody_w0p69_l45}"),                                    # another value
    ("rzxrfp1 nzxrfp1 0 {rbody_w1p41_l6p87}", "rzxrfp1 nzxrfp1 0 1k"),                  # a bare number
    ("-0.0672*max(0.69-0.69,0))}", "-0.0672*min(0.69-0.69,0))}"),                      # a call of another kind
    ("{sw_sky130_fd_pr__res_xhigh_po_rs*(45-", "{sw_sky130_fd_pr__res_xhigh_po_rs*(45-("),  # unbalanced
    (".param rbody_w0p69_l45", "param rbody_w0p69_l45"),                                 # garbled card
    ("rzxrfp2 nzxrfp2 0", "rzxrfp2 nzxrfp1 0"),                                          # two resistors on one net
])
def test_garbled_companions_fail(old, new):
    text = bridge_pga.companions(sizes())
    assert old in text
    with pytest.raises(ValueError):
        findings(bridge_pga.netlist(sizes()), text.replace(old, new, 1))


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "dhalayoutkit.checks.companions",
                           str(tmp_path / "none.spice"), str(tmp_path / "none.sp")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2


# COMPANION VALUE AGAINST THE KIT'S BODY
def kit_head(res="nom", temp=27):
    files = [f"continuous/{name}.spice" for name in (
        "parameters_fet_tt", f"parameters_res_{res}", "parameters_cap_nom", "models_global",
        "models_fet", "models_resistors", "models_capacitors")]
    root = Path(cmrr_sensitivity.os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {root / name}" for name in files] + [f".temp {temp}"]
    return "\n".join(lines) + "\n"


BODY_DECK = """* one body of the block against its companion's value
.param vbody = 1m
.param vr1 = 0
xr r0 r1 0 sky130_fd_pr__res_xhigh_po w={w} l={l}
vr1 r1 0 {{vr1}}
va r0 r1 {{vbody}}
iz 0 z dc 1
rz z 0 {{{value}}}
.control
set num_threads=1
op
let body = (v(xr.t1) - v(xr.t2)) / (-i(va))
print body
let companion = v(z)
print companion
.endc
.end
"""


def body_run(tmp_path, d, res="nom", vbody=1e-3, vr1=0.0):
    deck = BODY_DECK.format(w=d.w, l=d.l, value=bridge_pga.body_expression(d))
    out = run_ngspice(deck, kit_head(res), tmp_path, tail=f".param vbody={vbody}\n.param vr1={vr1}\n")
    return {name: float(re.search(rf"^{name} = (\S+)", out, re.M)[1]) for name in ("body", "companion")}


@pytest.mark.parametrize("res", ["nom", "high", "low"])
def test_companion_value_is_the_body_at_zero_bias(res, tmp_path):
    found = set()
    for d in {d for _, d in bridge_pga.block_lines(sizes()).bodies}:
        run = body_run(tmp_path, d, res)
        assert run["companion"] == pytest.approx(run["body"], rel=1e-5)
        found.add(round(run["body"]))
    assert len(found) == 3


def test_body_factor_against_the_kit(tmp_path):
    d = bridge_pga.REF_R
    zero = body_run(tmp_path, d)["body"]
    for vbody, vr1 in ((0.3, 1.4), (-0.3, 1.4), (0.3, 0.0)):
        biased = body_run(tmp_path, d, vbody=vbody, vr1=vr1)["body"]
        want = noise.body_factor(d.w, d.l, vbody, -vr1)
        assert biased / zero == pytest.approx(want, rel=2e-6)
    # by hand: (1.2 + 0.04126 tanh(0.008697 (39.86 - 2.8))) / (1.2 + 0.04126 tanh(0.008697 39.86))
    assert noise.body_factor(d.w, d.l, 0.0, -1.4) == pytest.approx(0.999258, abs=2e-6)
    assert noise.body_factor(d.w, d.l, 0.0, 0.0) == 1.0


# THE BENCH ON A STAND-IN
def run_standin(tmp_path, **overrides):
    deck = BENCH.read_text()
    assert deck.count(INCLUDE) == 1
    tail = "".join(f".param {name}={value}\n" for name, value in overrides.items())
    head = cmrr_sensitivity.header() + STANDIN.read_text()
    return run_ngspice(deck.replace(INCLUDE, ""), head, tmp_path, tail=tail)


def hand_density(ohms, temp=27.0):
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * ohms) * 1e9


@pytest.mark.parametrize("gain, fpole", [(16, 20e3), (4, 1e9)])
def test_input_referral_against_the_hand_value(gain, fpole, tmp_path):
    # differential referral at the figure's own frequency: a single-ended one reads
    # twice this, a power 1e-9 of it, and a gain taken at 1 kHz 5 times it at 100 kHz
    figures = bench_lines(run_standin(tmp_path, gain=gain, fpole=fpole), FIGURES)
    want = hand_density(10e3 + 30e3)
    assert figures["en_100k"] == pytest.approx(want, rel=0.01)
    assert figures["en_100"] == pytest.approx(want, rel=0.01)


def test_unequal_sides_read_by_their_sum(tmp_path):
    figures = bench_lines(run_standin(tmp_path, rnp="30k", rnn="10k"), FIGURES)
    assert figures["en_100k"] == pytest.approx(hand_density(40e3), rel=0.01)


def test_dead_point_prints_no_figure(tmp_path):
    stdout = run_standin(tmp_path, nb_share=0.1)
    assert NO_FIGURE in stdout
    with pytest.raises(RuntimeError):
        bench_lines(stdout, FIGURES)


@pytest.mark.parametrize("stdout", [
    "en_100k = 23.4668\n",                             # en_100 missing
    "en_100k = 23.4668\nen_100 = \n",
    "en_100k = 23.4668 nV\nen_100 = 326.986\n",
    "en_100k = 23.4668\nen_100k = 23.4668\nen_100 = 326.986\n",
    NO_FIGURE + "\n",
])
def test_bench_output_without_its_figures_fails(stdout):
    with pytest.raises(RuntimeError):
        bench_lines(stdout, FIGURES)


def test_bench_reaches_the_bodies_of_its_instance():
    deck = BENCH.read_text()
    assert re.search(rf"^{bridge_pga.INSTANCE} vdd 0 inp inn outp outn g2 g1 g0 {bridge_pga.NAME}$", deck, re.M)


# THE NOISE STUDY'S READING
RAW = """Title: * run
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: 2
Variables:
{variables}
Values:
{values}
"""


def raw(tmp_path, vectors, name="noise.raw"):
    names = list(vectors)
    variables = "\n".join(f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names))
    values = "\n".join(f" {p}\t" + "\n\t".join(repr(vectors[n][p]) for n in names) for p in range(2))
    path = tmp_path / name
    path.write_text(RAW.format(count=len(names), variables=variables, values=values))
    return path


def spectrum(a, b):
    # two devices of 3 and 4 units at 100 kHz, through a gain of 10
    return {"frequency": [100.0, 1e5], "inoise_spectrum": [1.0, 0.5], "onoise_spectrum": [10.0, 5.0],
            "onoise.m.xdut.xma.msky130_fd_pr__nfet_01v8_lvt": [6.0, a],
            "onoise.m.xdut.xma.msky130_fd_pr__nfet_01v8_lvt.id": [6.0, a],
            "onoise_rzxrvc": [8.0, b], "onoise_rzxrvc_thermal": [8.0, b]}


@pytest.mark.parametrize("a, b", [(3.0, 4.0), (4.0, 3.0)])
def test_largest_in_either_order(a, b, tmp_path):
    found = noise.largest(noise.read_raw(raw(tmp_path, spectrum(a, b))), "en_100k")
    names = [name for name, _, _ in found]
    assert names == (["rzxrvc", "xdut.xma"] if b > a else ["xdut.xma", "rzxrvc"])
    assert [density for _, density, _ in found] == pytest.approx([0.4e9, 0.3e9])
    assert [share for _, _, share in found] == pytest.approx([0.64, 0.36])
    roles = noise.by_role(noise.read_raw(raw(tmp_path, spectrum(a, b))), "en_100k")
    assert [key for key, _, _ in roles] == (["RVC body", "other devices"] if b > a else ["other devices", "RVC body"])
    assert [density for _, density, _ in roles] == pytest.approx([0.4e9, 0.3e9])


def test_roles_add_the_halves_in_power(tmp_path):
    vectors = spectrum(3.0, 4.0)
    vectors["onoise.m.xdut.xm1p.msky130_fd_pr__pfet_01v8_lvt"] = [0.0, 3.0]
    vectors["onoise.m.xdut.xm1p.msky130_fd_pr__pfet_01v8_lvt.id"] = [0.0, 3.0]
    vectors["onoise.m.xdut.xm1n.msky130_fd_pr__pfet_01v8_lvt"] = [0.0, 4.0]
    vectors["onoise.m.xdut.xm1n.msky130_fd_pr__pfet_01v8_lvt.id"] = [0.0, 4.0]
    vectors["onoise_spectrum"] = [10.0, math.sqrt(50.0)]
    vectors["inoise_spectrum"] = [1.0, math.sqrt(50.0) / 10]
    roles = dict((key, density) for key, density, _ in noise.by_role(noise.read_raw(raw(tmp_path, vectors)), "en_100k"))
    assert roles["M1, input follower"] == pytest.approx(0.5e9)


def test_devices_that_miss_the_total_fail(tmp_path):
    vectors = spectrum(3.0, 4.0)
    vectors["onoise_spectrum"] = [10.0, 5.2]
    with pytest.raises(ValueError):
        noise.largest(noise.read_raw(raw(tmp_path, vectors)), "en_100k")


@pytest.mark.parametrize("spoil", [
    lambda t: t.replace("Values:", "Value:"),
    lambda t: t.replace("No. Points: 2", "No. Points: 3"),
    lambda t: t.replace("\t1\tinoise_spectrum", "\t7\tinoise_spectrum"),
    lambda t: t.replace("0.5", "nan", 1),
    lambda t: t.replace("0.5", "0.5x", 1),
])
def test_garbled_raw_fails(spoil, tmp_path):
    path = raw(tmp_path, spectrum(3.0, 4.0))
    path.write_text(spoil(path.read_text()))
    with pytest.raises(ValueError):
        noise.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("first, second", [(21.0, 27.0), (27.0, 21.0)])
def test_worst_in_either_order(first, second):
    runs = [{"folder": "a", "en_100k": first}, {"folder": "b", "en_100k": second}]
    assert noise.worst(runs, "en_100k")["en_100k"] == 27.0


def test_run_without_its_figures_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 1.5 V, 27 C\n.param gain_code=4\n")
    (tmp_path / "run.log").write_text("en_100k = 23.4\n")
    with pytest.raises(ValueError):
        noise.read_run(tmp_path)


@pytest.mark.parametrize("moved, printed", [(1e-7, True), (1e-5, False)])
def test_point_that_moves_before_the_noise_prints_no_figure(moved, printed, tmp_path):
    # the live point's gm of M1p, scaled, stands for a .noise that solved another point
    deck = BENCH.read_text()
    line = "    let m1p = @m.xdut.xm1p.msky130_fd_pr__pfet_01v8_lvt[gm]\n"
    assert deck.count(line) == 1
    deck = deck.replace(line, line.replace("[gm]", f"[gm]*(1 + {moved})"))
    stdout = run_ngspice(deck.replace(INCLUDE, ""), cmrr_sensitivity.header() + STANDIN.read_text(), tmp_path)
    if printed:
        assert bench_lines(stdout, FIGURES)["en_100k"] == pytest.approx(hand_density(40e3), rel=0.01)
    else:
        assert NO_FIGURE in stdout
        with pytest.raises(RuntimeError):
            bench_lines(stdout, FIGURES)


@pytest.mark.parametrize("old, new", [
    ("(6.87-0.0592)", "(6.87-0.0592-0.0001)"),                  # a length of another size
    ("+2*sw_polycd", "+sw_polycd"),                              # the poly CD once
    ("sw_sky130_fd_pr__res_xhigh_po_rs*(6.87", "2000*(6.87"),    # a sheet that no corner moves
])
def test_companion_value_of_another_form_fails(old, new):
    text = bridge_pga.companions(sizes())
    assert old in text.split("\n")[1]       # the unit's value, on 98 bodies
    found = findings(bridge_pga.netlist(sizes()), text.replace(old, new, 1))
    assert len(found) == 98 and all("the companion reads" in line for line in found)


def test_kit_body_by_hand():
    # 2000 (6.87 - 0.0592) / (1.41 - 0.056) and, below 0.69 um, the crowding term
    assert check.kit_body(1.41, 6.87, 2000.0, 0.0) == pytest.approx(2000 * 6.8108 / 1.354, rel=1e-12)
    assert check.kit_body(0.35, 10, 2000.0, 0.0) == pytest.approx(2000 * 9.9408 / (0.294 - 0.0672 * 0.34), rel=1e-12)


def test_value_that_divides_by_zero_fails():
    with pytest.raises(ValueError):
        check.evaluate("sw_polycd/(1.41-1.41)", {check.POLYCD: 0.0})
