import math
import re
import subprocess

import pytest

from conftest import ROOT
from study.block import cmrr_sensitivity as cs

KIT = {                  # sw_mm_* of the kit's models_global.spice
    "pfet_01v8_lvt": 1.089e-02,
    "nfet_01v8_lvt": 5.456e-03,
    "nfet_03v3_nvt": 6.000e-03,
    "res_xhigh_po": 4.640e-02,
}
OFFSET = 0.0592          # um, the kit's leff = l - 0.0592 of res_xhigh_po
STANDIN = ROOT / "tests" / "cases" / "cmrr_standin.sp"
MOS_TAIL = "nf=4 m=1 ad=1.9401 as=2.91015 pd=14.54 ps=21.81"

NETLIST = f"""\
* bridge_pga_decoder: the gain decoder of bridge_pga
.subckt bridge_pga_decoder G2 G1 G0 SWB1 VDD VSS
XA1 a1 G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA4 SWB1 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bridge_pga_decoder
* bridge_pga: written by cells/bridge_pga.py from study/sizes.toml
.subckt bridge_pga VDD VSS INP INN OUTP OUTN G2 G1 G0
* HALF P
XMXp xp pbx VDD VDD sky130_fd_pr__pfet_01v8_lvt w=126.72 l=2 nf=32 m=1 ad=18.3744 as=19.5228 pd=136 ps=144.5
XM2p xp dp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.38 l=2 {MOS_TAIL}
XM3p1 cp dp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.38 l=2 {MOS_TAIL}
XM3p2 cp dp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.38 l=2 {MOS_TAIL}
XM4p1 OUTP vcas cp VSS sky130_fd_pr__nfet_03v3_nvt w=1.945 l=0.5 nf=1 m=1 ad=0.56405 as=0.56405 pd=4.47 ps=4.47
XCOp1 OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRFp1 OUTP rfp1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.87
XRFp2 rfp1 xp VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.87
* HALF N
XM3n1 cn dn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.38 l=2 {MOS_TAIL}
XRFn1 OUTN rfn1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.87
.ends bridge_pga
"""
SOURCE = re.compile(r"^V\S+ (\S+) (\S+) dc (\S+)$")


# KIT COEFFICIENTS
def write_globals(pdk_root, lines):
    path = pdk_root / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    path.parent.mkdir(parents=True)
    path.write_text(".param\n" + "".join(f"+ {line}\n" for line in lines))


def test_coefficients_from_the_kit():
    assert cs.mismatch_coefficients() == KIT


def test_coefficients_from_the_given_root(tmp_path):
    write_globals(tmp_path, [f"{name} = {2 * KIT[device]:.4e} ;  doubled"
                             for device, name in cs.MM_NAMES.items()])
    assert cs.mismatch_coefficients(tmp_path) == pytest.approx({d: 2 * v for d, v in KIT.items()}, rel=1e-12)


def test_kit_missing_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError, match="no kit model globals"):
        cs.mismatch_coefficients(tmp_path / "nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="no kit model globals"):
        cs.mismatch_coefficients()


@pytest.mark.parametrize("device", sorted(KIT))
@pytest.mark.parametrize("copies, count", [(0, "0"), (2, "2")])
def test_coefficient_absent_or_twice_fails(tmp_path, device, copies, count):
    lines = []
    for other, name in cs.MM_NAMES.items():
        lines += [f"{name} = {KIT[other]:.3e}"] * (copies if other == device else 1)
    write_globals(tmp_path, lines)
    with pytest.raises(ValueError, match=f"{count} values of {cs.MM_NAMES[device]},"):
        cs.mismatch_coefficients(tmp_path)


# ONE INSTANCE'S SIGMA
def test_sigma_of_each_kind():
    # 10.89 mV / sqrt(126.72 x 2) = 0.68405 mV
    assert cs.sigma("pfet_01v8_lvt", "w=126.72 l=2 nf=32 m=1", KIT) == pytest.approx(6.8405e-4, rel=1e-4)
    # 5.456 mV / sqrt(13.38 x 2) = 1.05471 mV
    assert cs.sigma("nfet_01v8_lvt", f"w=13.38 l=2 {MOS_TAIL}", KIT) == pytest.approx(1.05471e-3, rel=1e-5)
    # 6 mV / sqrt(0.9725) = 6.0842 mV, times 1.37 (0.26/1.945 + 0.974) = 1.51752
    assert cs.sigma("nfet_03v3_nvt", "w=1.945 l=0.5 nf=1 m=1", KIT) == pytest.approx(9.2329e-3, rel=1e-4)
    # 4.64 % / sqrt(1.41 x 6.87) = 1.49084 %
    assert cs.sigma("res_xhigh_po", "w=1.41 l=6.87", KIT) == pytest.approx(1.49084e-2, rel=1e-5)


def test_sigma_reads_w_and_l_in_any_order():
    assert cs.sigma("nfet_01v8_lvt", "nf=4 l=2 w=13.38", KIT) == cs.sigma("nfet_01v8_lvt", "w=13.38 l=2 nf=4", KIT)


@pytest.mark.parametrize("params", ["w=13.38 nf=4", "l=2 nf=4", "w=13.38 l=2um", "w= l=2", ""])
def test_sigma_of_a_garbled_line_fails(params):
    with pytest.raises(ValueError):
        cs.sigma("nfet_01v8_lvt", params, KIT)


def test_sigma_of_an_unknown_device_fails():
    with pytest.raises(KeyError):
        cs.sigma("nfet_01v8", "w=1 l=1", KIT)


# PERTURBED COPIES
def subckt_span(lines, name):
    start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(k for k, line in enumerate(lines) if line.split()[:2] == [".ends", name])
    return start, end


def test_mos_group_gates_moved_inside_the_block():
    original = NETLIST.splitlines()
    text, group_sigma = cs.perturbed(NETLIST, [r"XM3p\d+"], KIT, OFFSET)
    lines = text.splitlines()

    # untouched lines kept in order
    matched = [line for line in original if line.startswith("XM3p")]
    assert [line for line in lines if line in original] == [line for line in original if line not in matched]

    # moved gates
    gates = {}
    for old in matched:
        name, drain, gate, source, body, *rest = old.split()
        new_gate = f"{name.lower()}_offset"
        assert new_gate not in NETLIST.lower()
        assert [name, drain, new_gate, source, body, *rest] in [line.split() for line in lines]
        gates[new_gate] = gate

    # offset sources
    found = [SOURCE.fullmatch(line) for line in lines if line.startswith("V")]
    assert len(found) == 2 and all(found)
    assert {m.group(1): m.group(2) for m in found} == gates
    assert all(float(m.group(3)) == cs.OFFSET_V == 1e-3 for m in found)

    # sources inside bridge_pga, none in the decoder
    start, end = subckt_span(lines, "bridge_pga")
    decoder_end = subckt_span(lines, "bridge_pga_decoder")[1]
    assert decoder_end < start
    assert all(start < k < end for k, line in enumerate(lines) if line.startswith("V"))

    # two equal instances: 1.05471 mV / sqrt(2) / 1 mV
    assert group_sigma == pytest.approx(0.745790, rel=1e-5)
    assert group_sigma == pytest.approx(cs.sigma("nfet_01v8_lvt", "w=13.38 l=2", KIT) / math.sqrt(2) / cs.OFFSET_V,
                                        rel=1e-12)


def test_single_and_mixed_mos_groups_sigma():
    # one pfet: 0.68405 mV over 1 mV
    assert cs.perturbed(NETLIST, [r"XMXp"], KIT, OFFSET)[1] == pytest.approx(0.68405, rel=1e-4)
    # sqrt(1.05471^2 + 9.2329^2) / 2 over 1 mV
    assert cs.perturbed(NETLIST, [r"XM3p1", r"XM4p1"], KIT, OFFSET)[1] == pytest.approx(4.64649, rel=1e-5)


def test_resistor_group_stretched():
    text, group_sigma = cs.perturbed(NETLIST, [r"XRFp\d+"], KIT, OFFSET)
    lines = text.splitlines()
    original = NETLIST.splitlines()

    # 0.0592 + 1.01 x (6.87 - 0.0592) = 6.938108
    assert "XRFp1 OUTP rfp1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.938108" in lines
    assert "XRFp2 rfp1 xp VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.938108" in lines
    assert (6.938108 - OFFSET) == pytest.approx(1.01 * (6.87 - OFFSET), rel=1e-12)

    # nothing else moved
    assert [line for line in lines if line in original] == [line for line in original
                                                           if not line.startswith("XRFp")]
    assert not [line for line in lines if line.startswith("V")]

    # 1.49084 % / sqrt(2) over 1 %
    assert group_sigma == pytest.approx(1.05418, rel=1e-5)


def test_pattern_matching_nothing_fails():
    # XM3p is a prefix of XM3p1 and XM3p2, not a whole name
    with pytest.raises(ValueError, match="no instance matches"):
        cs.perturbed(NETLIST, [r"XM3p"], KIT, OFFSET)
    with pytest.raises(ValueError, match="no instance matches"):
        cs.perturbed(NETLIST, [r"XM9p"], KIT, OFFSET)


@pytest.mark.parametrize("line", [
    "XM9p xp dp VSS sky130_fd_pr__nfet_01v8_lvt w=13.38 l=2 nf=4 m=1",
    "XM9p xp dp VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.38 l=2 nf=4 m=1",
])
def test_mos_line_without_four_nets_fails(line):
    text = NETLIST.replace("* HALF N\n", f"{line}\n* HALF N\n")
    with pytest.raises(ValueError, match="not four"):
        cs.perturbed(text, [r"XM9p"], KIT, OFFSET)


def test_group_of_resistor_and_mos_fails():
    with pytest.raises(ValueError, match="mixes"):
        cs.perturbed(NETLIST, [r"XM2p", r"XRFp1"], KIT, OFFSET)


def test_block_without_its_end_fails():
    # only the decoder's .ends is left, which must not take the sources
    text = NETLIST.replace(".ends bridge_pga\n", "")
    with pytest.raises((StopIteration, ValueError)):
        cs.perturbed(text, [r"XM2p"], KIT, OFFSET)


def test_every_group_of_the_block_moves_half_p_only(tmp_path):
    text = cs.ref.block_netlist(tmp_path).read_text()
    lines = text.splitlines()
    start, end = subckt_span(lines, cs.bridge_pga.NAME)
    twin = re.compile(r"X(M\w+n\d*|RFn\d+|RS\d+B\d+|CB\d|CTB)")
    for name, patterns in cs.GROUPS.items():
        found = cs.instances(text, patterns)
        assert found, name
        assert all(start < k < end for k, *_ in found), name
        assert not [n for _, n, *_ in found if twin.fullmatch(n)], name
        cs.perturbed(text, patterns, KIT, OFFSET)
    assert set(cs.UNPAIRED) <= set(cs.GROUPS)


# RATIO
def test_ratio_of_db():
    assert cs.ratio(20.0) == pytest.approx(0.1, rel=1e-12)
    assert cs.ratio(60.0) == pytest.approx(1e-3, rel=1e-12)


def test_ratio_at_the_ceiling_fails():
    # the code stops at CEILING_DB - 1e-6, inclusive
    assert cs.CEILING_DB == 200.0
    for value in (200.0, 200.0 - 1e-6, 250.0):
        with pytest.raises(ValueError, match="ceiling"):
            cs.ratio(value)
    assert cs.ratio(200.0 - 1e-5) == pytest.approx(1e-10, rel=1e-5)


# ANALYSIS
def make_study(seeds_db=(60.0, 80.0, 40.0), nominal_db=120.0, readings=None, sigmas=None):
    results = {}
    for code in cs.CODES:
        results[("nominal", code)] = nominal_db
        for name in cs.GROUPS:
            results[(name, code)] = cs.CEILING_DB
        for seed, value in enumerate(seeds_db, 1):
            results[(f"seed {seed}", code)] = value
    results.update(readings or {})
    return {"results": results, "sigmas": {name: 1.0 for name in cs.GROUPS} | (sigmas or {}),
            "samples": len(seeds_db)}


def test_terms_total_and_seeds():
    paired, unpaired = "M2 (follower return)", "SW (Rs switches)"
    study = make_study(readings={(paired, 0): 60.0, (unpaired, 0): 80.0},
                       sigmas={paired: 2.0, unpaired: 3.0})
    row = cs.analyse(study)[0]

    # (1e-3 - 1e-6) x 2 x sqrt(2) and (1e-4 - 1e-6) x 3
    assert row["terms"][paired] == pytest.approx(2.825599e-3, rel=1e-6)
    assert row["terms"][unpaired] == pytest.approx(2.97e-4, rel=1e-9)
    assert row["total"] == pytest.approx(2.841165e-3, rel=1e-6)
    assert all(term == 0.0 for name, term in row["terms"].items() if name not in (paired, unpaired))

    # sqrt((1e-6 + 1e-8 + 1e-4) / 3)
    assert row["rms"] == pytest.approx(5.802586e-3, rel=1e-6)
    assert (row["worst_db"], row["worst_seed"], row["nominal_db"]) == (40.0, 3, 120.0)


def test_code_with_every_group_at_the_ceiling():
    row = cs.analyse(make_study())[1]
    assert row["total"] == 0.0
    assert all(term == 0.0 for term in row["terms"].values())


@pytest.mark.parametrize("seeds_db, worst", [((45.0, 50.0), 1), ((50.0, 45.0), 2)])
def test_worst_seed_is_the_least_cmrr(seeds_db, worst):
    row = cs.analyse(make_study(seeds_db=seeds_db))[0]
    assert (row["worst_db"], row["worst_seed"]) == (45.0, worst)


def test_seed_at_the_ceiling_fails():
    with pytest.raises(ValueError, match="ceiling"):
        cs.analyse(make_study(seeds_db=(60.0, cs.CEILING_DB)))


def test_missing_reading_fails():
    study = make_study()
    del study["results"][("MX (X source)", 3)]
    with pytest.raises(KeyError):
        cs.analyse(study)


def test_group_moving_against_the_nominal_term():
    # nominal 1e-3, the moved copy 9e-4: |9e-4 - 1e-3| x 2 x sqrt(2)
    name = "M2 (follower return)"
    study = make_study(nominal_db=60.0, readings={(name, 0): -20 * math.log10(9e-4)}, sigmas={name: 2.0})
    assert cs.analyse(study)[0]["terms"][name] == pytest.approx(2.828427e-4, rel=1e-6)


# BENCH READING
def fake_ngspice(monkeypatch, stdout, returncode=0):
    def run(args, **kwargs):
        return subprocess.CompletedProcess(args, returncode, stdout, "")
    monkeypatch.setattr(cs.subprocess, "run", run)


def test_cmrr_read_and_deck_written(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "operating point: source stepping\ncmrr_db = 75.5\npsrr_db = 60.25\n")
    assert cs.cmrr(tmp_path, "* netlist\n", 2, seed=7) == 75.5
    deck = (tmp_path / "cmrr.sp").read_text()
    assert ".param gain_code = 2\n.end" in deck
    assert ".param MC_MM_SWITCH=1\n" in deck and ".option seed=7\n" in deck
    assert (tmp_path / "bridge_pga.spice").read_text() == "* netlist\n"


def test_header_at_each_transistor_corner():
    tt, fs = cs.header(), cs.header(seed=18, corner="fs")
    assert "parameters_fet_tt.spice" in tt and "corners/tt.spice" in tt and "corners/tt/specialized" in tt
    assert "parameters_fet_fs.spice" in fs and "corners/fs.spice" in fs and "corners/fs/specialized" in fs
    assert "_tt" not in fs and "/tt" not in fs
    assert fs.replace("fs", "tt").replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=18", "seed=1") == tt


def test_header_at_the_ends_of_the_range():
    hot = cs.header(seed=2, corner="fs", temp=125, vdd=1.4)
    assert ".temp 125\n" in hot and ".param vdd=1.4\n" in hot
    assert ".temp 27\n" in cs.header() and ".param vdd=1.5\n" in cs.header()


@pytest.mark.parametrize("temp, vdd", [(-41, 1.5), (126, 1.5), (27, 1.39), (27, 1.61)])
def test_header_past_the_range_fails(temp, vdd):
    with pytest.raises(ValueError):
        cs.header(temp=temp, vdd=vdd)


@pytest.mark.parametrize("corner", ["typical", "FS", ""])
def test_header_at_an_unknown_corner_fails(corner):
    with pytest.raises(ValueError):
        cs.header(corner=corner)


@pytest.mark.parametrize("stdout, returncode, error", [
    ("psrr_db = 60.25\n", 0, ValueError),
    ("differential gain 1e-05 below 1e-3: no figure\n", 0, ValueError),
    ("cmrr_db = 75.5 dB\n", 0, ValueError),
    ("cmrr_db = 75.5\n", 1, RuntimeError),
    ("Error: no such vector\ncmrr_db = 75.5\n", 0, RuntimeError),
])
def test_cmrr_with_no_figure_or_a_failed_run_fails(tmp_path, monkeypatch, stdout, returncode, error):
    fake_ngspice(monkeypatch, stdout, returncode)
    with pytest.raises(error):
        cs.cmrr(tmp_path, "* netlist\n", 0)


def test_cmrr_of_the_stand_in(tmp_path):
    # INN gain -0.998 on OUTP: adm = (1 + 0.998 + 1 + 1)/2 = 1.999, acd = 0.002,
    # 20 log10(1.999/0.002) = 59.9957 dB
    text = STANDIN.read_text() + ".param bp = -0.998\n"
    assert cs.cmrr(tmp_path, text, 3) == pytest.approx(59.99566, abs=2e-4)
