import os
import re
import subprocess
import sys

import pytest

from cells import bridge_pga
from conftest import ROOT, printed, run_ngspice
from dhalayoutkit import tech
from dhalayoutkit.checks import ideal
from test_benches import NUMBER
from test_sizing_study import KIT

PORTS = "VDD VSS INP INN OUTP OUTN G2 G1 G0".split()
VDD = 1.5


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spice")
    assert bridge_pga.main(["spice", str(folder), "--sizes", str(ROOT / "study" / "sizes.toml")]) == 0
    return (folder / "bridge_pga.spice").read_text()


def planted(text, line):
    """The netlist with one card added at the end of the bridge_pga subckt."""
    assert text.count("\n.ends bridge_pga\n") == 1
    return text.replace("\n.ends bridge_pga\n", f"\n{line}\n.ends bridge_pga\n")


def alone(*lines):
    return ".subckt t a b c d\n" + "\n".join(lines) + "\n.ends t\n"


def um(nm):
    return f"{nm / 1000:.3f}"


def mos(kind, finger_nm, length_nm, nf=1, m=1):
    return alone(f"XM1 a b c d {kind.model} w={um(finger_nm * nf)} l={um(length_nm)} nf={nf} m={m}")


def res(width_nm, length_nm):
    return alone(f"XR1 a b d sky130_fd_pr__res_xhigh_po w={um(width_nm)} l={um(length_nm)}")


def mim(width_nm, length_nm):
    return alone(f"XC1 a b sky130_fd_pr__cap_mim_m3_1 w={um(width_nm)} l={um(length_nm)}")


# THE WRITTEN NETLIST
def test_written_netlist_is_clean(written):
    assert ideal.check(written) == []


def test_top_subckt_is_the_block_with_its_ports(written):
    tops = ideal.read(written).tops()
    assert [(s.name, s.ports) for s in tops] == [("bridge_pga", PORTS)]


# PLANTED ELEMENTS
@pytest.mark.parametrize("line, name, says", [
    ("R1 xp xn 1k", "R1", "ideal resistor"),
    ("V1 xp VSS 0.7", "V1", "ideal voltage source"),
    ("B1 xp VSS v=v(xn)*2", "B1", "ideal behavioural source"),
    ("C1 xp xn 1p", "C1", "ideal capacitor"),
    ("D1 xp VDD nokit", "D1", "ideal diode"),
    ("M1 xp xn VSS VSS nokit", "M1", "not a kit subcircuit"),
    ("XR9 xp xn VSS sky130_fd_pr__res_xhigh_po w=1.41 l=6.87 r={1k*(1+v(xp,xn))}", "XR9", "behavioural"),
    ("XU1 xp xn VSS nokit w=1.41 l=6.87", "XU1", "neither a kit device"),
    ("XU2 xp xn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", "XU2", "neither a kit device"),
])
def test_planted_element_is_found(written, line, name, says):
    found = ideal.check(planted(written, line))
    assert any(f" {name}: " in f and says in f for f in found), found


# KIT DEVICE SIZES
KINDS = list(tech.MOS.values())


@pytest.mark.parametrize("kind", KINDS, ids=[k.name for k in KINDS])
def test_mos_at_each_limit_is_legal(kind):
    assert ideal.check(mos(kind, kind.w_min, kind.l_min)) == []
    assert ideal.check(mos(kind, kind.w_max, kind.l_max, nf=2, m=3)) == []


@pytest.mark.parametrize("kind", KINDS, ids=[k.name for k in KINDS])
@pytest.mark.parametrize("finger, length, says", [
    (lambda k: k.w_min, lambda k: k.l_min - 5, "l = "),
    (lambda k: k.w_min, lambda k: k.l_max + 5, "l = "),
    (lambda k: k.w_min - 5, lambda k: k.l_min, "finger width"),
    (lambda k: k.w_max + 5, lambda k: k.l_max, "finger width"),
], ids=["l_under", "l_over", "finger_under", "finger_over"])
def test_mos_just_past_a_limit_is_found(kind, finger, length, says):
    found = ideal.check(mos(kind, finger(kind), length(kind), nf=2))
    assert len(found) == 1 and "XM1" in found[0] and says in found[0] and "outside" in found[0]


@pytest.mark.parametrize("line, says", [
    ("w=0.82 l=0.5 nf=2", "finger width w/nf = 0.41 um is outside"),
    ("w=1 l=0.352", "off the 5 nm grid"),
    ("w=3.001 l=0.5", "off the 5 nm grid"),
    ("w=1 l=0.5 nf=0", "nf=0 is not a whole number"),
    ("w=1 l=0.5 nf=2.5", "nf=2.5 is not a whole number"),
    ("w=1 l=0.5 m=0", "m=0 is not a whole number"),
    ("w=1 l=0.5 m=1.5", "m=1.5 is not a whole number"),
    ("w=1", "no l"),
])
def test_illegal_mos_size_is_found(line, says):
    found = ideal.check(alone(f"XM1 a b c d sky130_fd_pr__nfet_01v8_lvt {line}"))
    assert any(says in f for f in found), found


@pytest.mark.parametrize("width", tech.RES_WIDTHS)
def test_resistor_of_each_kit_width_at_each_length_limit_is_legal(width):
    assert ideal.check(res(width, tech.RES_L_MIN)) == []
    assert ideal.check(res(width, tech.RES_L_MAX)) == []


@pytest.mark.parametrize("width, length, says", [
    (1400, 6870, "not a width of the kit's resistor"),
    (1410, tech.RES_L_MIN - 5, "outside"),
    (1410, tech.RES_L_MAX + 5, "outside"),
])
def test_illegal_resistor_is_found(width, length, says):
    found = ideal.check(res(width, length))
    assert len(found) == 1 and says in found[0]


def test_resistor_off_grid_is_found():
    found = ideal.check(alone("XR1 a b d sky130_fd_pr__res_xhigh_po w=1.41 l=6.872"))
    assert len(found) == 1 and "l = 6.872 um is off the 5 nm grid" in found[0]


def test_mim_at_each_limit_is_legal():
    assert ideal.check(mim(tech.CAPM_MIN, tech.CAPM_MIN)) == []
    assert ideal.check(mim(tech.CAPM_MAX, tech.CAPM_MAX)) == []


@pytest.mark.parametrize("width, length", [
    (tech.CAPM_MIN - 5, tech.CAPM_MIN), (tech.CAPM_MAX + 5, tech.CAPM_MAX),
    (tech.CAPM_MIN, tech.CAPM_MIN - 5), (tech.CAPM_MAX, tech.CAPM_MAX + 5),
    (10002, 10000),
])
def test_illegal_mim_is_found(width, length):
    assert len(ideal.check(mim(width, length))) == 1


# GARBLED AND EMPTY TEXT
@pytest.mark.parametrize("text, says", [
    (alone("XM1 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l"), "'l' is not name=value"),
    (alone("XM1 a b c d sky130_fd_pr__nfet_01v8_lvt w=1x l=0.5"), "w=1x is not a number"),
    (alone("XM1 a b c d sky130_fd_pr__nfet_01v8_lvt w=1e999 l=0.5"), "is not a number"),
    (alone("XM1 w=1 l=0.5"), "no subckt name"),
    (alone("XM1 a b c sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5"), "3 nodes"),
    (alone("XM1 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 mulu0=2"), "takes no parameter mulu0"),
    (".subckt u a b\n.ends u\n" + alone("XU1 a u"), "1 nodes on subckt u"),
    (alone(".include nokit.spice"), "not one this check reads"),
    (alone("1k a b"), "not a kit subcircuit"),
    (".subckt t a b\nXR1 a b b sky130_fd_pr__res_xhigh_po w=1.41 l=6.87\n", "has no .ends"),
    (alone("") + ".ends t\n", ".ends without .subckt"),
    ("+ w=1\n" + alone(""), "continuation with no card"),
    ("XR1 a b b sky130_fd_pr__res_xhigh_po w=1.41 l=6.87\n", "no .subckt"),
    ("", "empty"),
    ("* a comment alone\n\n", "empty"),
])
def test_garbled_or_empty_text_is_found(text, says):
    found = ideal.check(text)
    assert any(says in f for f in found), found


def test_continuation_lines_are_joined():
    text = alone("XM1 a b c d", "* a comment between", "+ sky130_fd_pr__nfet_01v8_lvt w=1", "+ l=0.149")
    found = ideal.check(text)
    assert len(found) == 1 and found[0].startswith("line 2: XM1: l = 0.149 um")


# COMMAND
def test_command_exits_by_its_findings(written, tmp_path, capsys):
    clean, fouled = tmp_path / "clean.spice", tmp_path / "fouled.spice"
    clean.write_text(written)
    fouled.write_text(planted(written, "R1 xp xn 1k"))
    assert ideal.main([str(clean)]) == 0
    assert ideal.main([str(fouled)]) == 1
    assert ideal.main([str(tmp_path / "missing.spice")]) == 2
    out = capsys.readouterr().out
    assert "R1: ideal resistor" in out and "ideal_findings = 1" in out


def test_command_runs_as_a_module(tmp_path):
    fouled = tmp_path / "fouled.spice"
    fouled.write_text(alone("V1 a b 1"))
    done = subprocess.run([sys.executable, "-m", "dhalayoutkit.checks.ideal", str(fouled)],
                          cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True)
    assert done.returncode == 1 and "V1: ideal voltage source" in done.stdout


# DECODER TRUTH TABLE
LEVEL = re.compile(rf"swb\.(\d)\.(\d) = ({NUMBER})")


def decoder_deck(text):
    found = re.findall(r"^\.subckt bridge_pga_decoder .*?^\.ends bridge_pga_decoder\n", text, re.M | re.S)
    assert len(found) == 1
    lines = ["* bridge_pga_decoder: one instance a gain code, G2..G0 at 0 V or vdd",
             f"vsup vdd 0 {VDD}", found[0].rstrip()]
    for code in range(8):
        bits = ["vdd" if code >> bit & 1 else "0" for bit in (2, 1, 0)]
        outputs = [f"c{code}s{k}" for k in range(1, 5)]
        lines.append(f"xc{code} {' '.join(bits + outputs)} vdd 0 bridge_pga_decoder")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "swb.{code}.{k} = $&c{code}s{k}"' for code in range(8) for k in range(1, 5)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def levels(stdout):
    """SWB1..SWB4 of each code, every one printed exactly once."""
    found = {}
    for match in printed(stdout, LEVEL, "swb.", 32):
        key = (int(match[1]), int(match[2]))
        if key in found or not (0 <= key[0] <= 7 and 1 <= key[1] <= 4):
            raise RuntimeError(f"level swb.{key[0]}.{key[1]} printed twice or out of range")
        found[key] = float(match[3])
    return {code: tuple(found[code, k] for k in range(1, 5)) for code in range(8)}


def mismatches(outputs, pattern):
    """(k, volts) of each SWBk off its pattern: below 0.1 V for a switch on, above 1.4 V off."""
    return [(k, volts) for k, (volts, on) in enumerate(zip(outputs, pattern, strict=True), 1)
            if not (volts < 0.1 if on else volts > 1.4)]


def test_switch_pattern_follows_the_gain_steps():
    assert [sum(bridge_pga.switches_on(code)) for code in range(8)] == [0, 1, 2, 3, 4, 4, 4, 4]


def test_decoder_truth_table(written, tmp_path):
    head = f".lib {KIT / 'continuous' / 'sky130.lib.spice'} tt\n.temp 27\n"
    found = levels(run_ngspice(decoder_deck(written), head, tmp_path))
    for code in range(8):
        assert mismatches(found[code], bridge_pga.switches_on(code)) == [], (code, found[code])
    assert mismatches(found[2], bridge_pga.switches_on(3)) == [(3, found[2][2])]


def test_comparison_catches_a_level_between_the_rails():
    assert mismatches((0.0, 0.75, 0.75, 1.5), (True, True, False, False)) == [(2, 0.75), (3, 0.75)]


def test_missing_or_garbled_level_fails():
    lines = [f"swb.{code}.{k} = 0" for code in range(8) for k in range(1, 5)]
    with pytest.raises(RuntimeError, match="printed 31"):
        levels("\n".join(lines[:-1]))
    with pytest.raises(RuntimeError, match="unparsed"):
        levels("\n".join(lines[:-1] + ["swb.7.4 = "]))
    with pytest.raises(RuntimeError, match="twice"):
        levels("\n".join(lines[:-1] + ["swb.7.3 = 0"]))
