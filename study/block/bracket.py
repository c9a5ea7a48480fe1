import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from cells import bridge_pga
from dhalayoutkit.sizing.tables import RESISTOR_MODELS, SATURATION, X_ROOM, resistance_ratio, resistor_tc
from study.block import reference as ref

ROOT = ref.ROOT
DECK = ref.BLOCK / "bracket.sp"
GAIN = ROOT / "benches" / "gain.sp"
RAW = "bracket_op.raw"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 125)
SUPPLIES = (1.4, 1.6)
CODES = (0, 4)
NETLISTS = ("flat", "bracket")
GAIN_CONDITIONS = (("ff", 125, 1.6), ("ss", -40, 1.4))
SUPPLY_LIMIT_UA = 300.0          # the specification's supply current
RAIL_SLACK = 0.05                # V, a sane node sits this close to the rails or inside

# device in the deck's margin line: its instance and its kind
MARGINS = {
    "mxp": ("MXp", "MX"), "mxn": ("MXn", "MX"), "mdp": ("MDp", "MD"), "mdn": ("MDn", "MD"),
    "m2p": ("M2p", "M2"), "m2n": ("M2n", "M2"), "m3p1": ("M3p1", "M3"), "m3n1": ("M3n1", "M3"),
    "m4p1": ("M4p1", "M4"), "m4n1": ("M4n1", "M4"), "mlp": ("MLp", "ML"), "mln": ("MLn", "ML"),
    "mcp": ("MCp", "MC"), "mcn": ("MCn", "MC"), "mclp": ("MCLp", "MCL"), "mcln": ("MCLn", "MCL"),
    "ca1": ("CA1", "CA"), "ca2": ("CA2", "CA"), "cb1": ("CB1", "CA"), "cb2": ("CB2", "CA"),
    "cta": ("CTA", "CT"), "ctb": ("CTB", "CT"), "cn1": ("CN1", "CN"), "cn2": ("CN2", "CN"),
    "cf": ("CF", "CF"), "cs": ("CS", "CS"), "bn1": ("BN1", "BN1"), "bn2": ("BN2", "BN2"),
    "bn4": ("BN4", "BN4"),
}
# MCL only caps the CMFB source: below its cap it is meant to sit in triode
LIMITERS = ("mclp", "mcln")
OP_FIGURES = (("idd", "iref", "x", "headroom_x", "o", "supply", "pins", "vds_mxp")
              + tuple(f"margin_{d}" for d in MARGINS))
GAIN_FIGURES = ("err_db", "bw_hz", "idd_ua")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BODY = re.compile(rf"^(X\S+ \S+ \S+ \S+ sky130_fd_pr__res_xhigh_po(?: \S+)*? l=)({NUMBER})((?: \S+)*)$", re.I)
LEFF = re.compile(r"^\.param\s+leff\s*=\s*\{\s*l\s*-\s*(" + NUMBER + r")\s*\}", re.M)


# THE BODY IN THE BRACKET
def ratio_at(corner, temp, pdk_root=None):
    """The body's resistance at temp over its value at the model's tnom, at the corner's sheet."""
    return resistance_ratio(*resistor_tc(pdk_root, corner), temp)


def length_offset(pdk_root=None):
    """The kit's body length less its effective length (um), from res_xhigh_po's leff."""
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / RESISTOR_MODELS / "models_resistors.spice"
    if not path.is_file():
        raise RuntimeError(f"no kit resistor models at {path}")
    block = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\b(.*?)^\.ends", path.read_text(), re.M | re.S)
    found = LEFF.search(block.group(1)) if block else None
    if not found:
        raise ValueError(f"{path}: res_xhigh_po gives no leff = l - offset")
    return float(found.group(1))


def scaled_length(length, ratio, offset):
    """The drawn length whose effective length is ratio times this one's, on the grid."""
    for name, value in (("length", length), ("ratio", ratio), ("offset", offset)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the {name} is {value!r}")
    if ratio <= 0 or offset < 0 or length <= offset:
        raise ValueError(f"cannot scale a body of l = {length} by {ratio} with an offset of {offset}")
    return bridge_pga.snap(offset + ratio * (length - offset))


def bracket_netlist(text, ratio, offset):
    """text with every res_xhigh_po body's length scaled; (new text, bodies scaled).
    A body line that is not one whole instance with a single l= fails."""
    out = []
    count = 0
    body_before = False
    for line in text.splitlines():
        if line.startswith("+") and body_before:
            raise ValueError(f"a res_xhigh_po line runs on: {line!r}")
        body_before = False
        if "res_xhigh_po" in line.lower() and not line.startswith("*"):
            parsed = BODY.fullmatch(line.strip())
            if not parsed or len(re.findall(r"(?:^|\s)l=", line, re.I)) != 1:
                raise ValueError(f"unparsed res_xhigh_po line: {line!r}")
            length = scaled_length(float(parsed.group(2)), ratio, offset)
            line = f"{parsed.group(1)}{length}{parsed.group(3)}"
            count += 1
            body_before = True
        out.append(line)
    if count == 0:
        raise ValueError("no res_xhigh_po body in the netlist")
    return "\n".join(out) + "\n", count


def netlists(corner, temp, pdk_root=None):
    """The block's netlist as written ('flat', as ngspice simulates it) and its bracket copy."""
    with tempfile.TemporaryDirectory() as scratch:
        text = ref.block_netlist(Path(scratch)).read_text()
    bracket, _ = bracket_netlist(text, ratio_at(corner, temp, pdk_root), length_offset(pdk_root))
    return {"flat": text, "bracket": bracket}


# NGSPICE RUNS
def run(deck, folder, corner, temp, vdd, code, netlist):
    """deck with the kit's .lib, .temp, vdd and the netlist's .include after its title and
    .param gain_code before .end; the netlist is written beside it. Returns ngspice's stdout."""
    folder.mkdir(parents=True, exist_ok=True)
    title, rest = deck.read_text().split("\n", 1)
    head = (f".lib {ref.kit_library()} {corner}\n.temp {temp:g}\n.param vdd = {vdd:g}\n"
            f".include {bridge_pga.NAME}.spice\n")
    rest, ends = re.subn(r"^\.end\s*$", f".param gain_code = {code}\n.end", rest, flags=re.M)
    if ends != 1:
        raise ValueError(f"{deck} has {ends} .end lines, not one")
    (folder / f"{bridge_pga.NAME}.spice").write_text(netlist)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / deck.name).write_text(f"{title}\n{head}{rest}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {folder / deck.name}:\n{log[-2000:]}")
    return done.stdout


def node_voltages(path):
    """Every voltage of an ascii raw file of one point, by name."""
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    try:
        start, values = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise ValueError(f"{path.name} has no Variables or Values section") from None
    names = [line.split() for line in lines[start + 1:values]]
    numbers = [line.split()[-1] for line in lines[values + 1:] if line.strip()]
    if not names or len(numbers) != len(names) or any(len(n) != 3 for n in names):
        raise ValueError(f"{path.name}: {len(names)} variables against {len(numbers)} values")
    found = {}
    for (_, name, kind), number in zip(names, numbers):
        value = float(number)
        if not math.isfinite(value):
            raise ValueError(f"{path.name}: {name} is {number}")
        if kind == "voltage":
            found[name] = value
    if not found:
        raise ValueError(f"{path.name} holds no voltage")
    return found


def outside_rails(voltages, vdd, slack=RAIL_SLACK):
    """(name, volts) of every node outside -slack to vdd + slack, farthest out first."""
    def beyond(value):
        return max(-slack - value, value - vdd - slack)
    return sorted(((n, v) for n, v in voltages.items() if beyond(v) > 0), key=lambda item: -beyond(item[1]))


def operating_point(folder, corner, temp, vdd, code, netlist):
    (folder / RAW).unlink(missing_ok=True)
    found = ref.figures(run(DECK, folder, corner, temp, vdd, code, netlist), OP_FIGURES)
    if abs(found["supply"] - vdd) > 1e-6 or abs(found["pins"] - code * vdd) > 1e-6:
        raise RuntimeError(f"the deck ran at vdd {found['supply']} and pins {found['pins']}, "
                           f"not {vdd} and code {code}")
    found["outside"] = outside_rails(node_voltages(folder / RAW), vdd)
    return found


def gain_error(folder, corner, temp, vdd, code, netlist):
    return ref.figures(run(GAIN, folder, corner, temp, vdd, code, netlist), GAIN_FIGURES)


# READING THE RUNS
def least_margin(found, skip=LIMITERS):
    """(device, margin) of the least VDS - VDSsat, leaving out the limiters."""
    margins = [(d, found[f"margin_{d}"]) for d in MARGINS if d not in skip]
    return min(margins, key=lambda item: item[1])


def short_of(results, limit=SATURATION, skip=LIMITERS):
    """(condition, device, margin) of each kind of device under limit at each corner,
    temperature, supply and netlist, its least over codes and halves; least first."""
    least = {}
    for key, found in results.items():
        corner, temp, vdd, _, netlist = key
        for d in MARGINS:
            margin = found[f"margin_{d}"]
            if d in skip or margin >= limit:
                continue
            group = (corner, temp, vdd, netlist, MARGINS[d][1])
            if group not in least or margin < least[group][2]:
                least[group] = (key, d, margin)
    return sorted(least.values(), key=lambda row: row[2])


def worst(results, name, netlist, greatest):
    """(condition, value) of the greatest or least figure over the runs of one netlist."""
    rows = [(key, found[name]) for key, found in results.items() if key[4] == netlist]
    if not rows:
        raise ValueError(f"no {netlist} run")
    pick = max if greatest else min
    return pick(rows, key=lambda row: row[1])


def condition(key):
    corner, temp, vdd, code, netlist = key
    return f"{corner}, {temp} C, {vdd:g} V, code {code}, {netlist}"


def op_table(results):
    devices = list(MARGINS)
    lines = ["| corner | temp (C) | vdd (V) | code | netlist | idd (uA) | iref (uA) | X (V) | VDD - X (V) | O (V) "
             "| least margin (mV) | sane | " + " | ".join(MARGINS[d][0] for d in devices) + " |",
             "|" + "---|" * (12 + len(devices))]
    for key, found in results.items():
        device, margin = least_margin(found)
        sane = "yes" if not found["outside"] else "no: " + ", ".join(f"{n} {v:.2f} V" for n, v in found["outside"][:3])
        cells = [*map(str, key[:4]), key[4], f"{found['idd']:.1f}", f"{found['iref'] * 1e6:.3f}",
                 f"{found['x']:.3f}", f"{found['headroom_x']:.3f}", f"{found['o']:.3f}",
                 f"{1e3 * margin:.0f} {MARGINS[device][0]}", sane]
        cells += [f"{1e3 * found[f'margin_{d}']:.0f}" for d in devices]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def gain_table(gains):
    lines = ["| corner | temp (C) | vdd (V) | code | netlist | err_db (dB) | bw_hz | idd_ua |",
             "|---|---|---|---|---|---|---|---|"]
    for key, found in gains.items():
        lines.append(f"| {' | '.join(map(str, key))} | {found['err_db']:.4f} | {found['bw_hz']:.4g} "
                     f"| {found['idd_ua']:.1f} |")
    return "\n".join(lines)


def summary(results):
    lines = []
    for netlist in NETLISTS:
        runs = {k: f for k, f in results.items() if k[4] == netlist}
        key, idd = worst(runs, "idd", netlist, greatest=True)
        verdict = "under" if idd < SUPPLY_LIMIT_UA else "over"
        lines.append(f"- {netlist}: supply current at most {idd:.1f} uA ({condition(key)}), "
                     f"{verdict} the {SUPPLY_LIMIT_UA:g} uA limit")
        key, room = worst(runs, "headroom_x", netlist, greatest=False)
        verdict = "meets" if room >= X_ROOM else "misses"
        lines.append(f"- {netlist}: VDD - X at least {room:.3f} V ({condition(key)}), {verdict} the {X_ROOM} V rule")
        least = min(((k, *least_margin(f)) for k, f in runs.items()), key=lambda row: row[2])
        lines.append(f"- {netlist}: least saturation margin {1e3 * least[2]:.0f} mV, "
                     f"{MARGINS[least[1]][0]} at {condition(least[0])}")
        limiter = min(((k, d, f[f"margin_{d}"]) for k, f in runs.items() for d in LIMITERS), key=lambda row: row[2])
        lines.append(f"- {netlist}: MCL, the CMFB source's cap and in triode below it, at least "
                     f"{1e3 * limiter[2]:.0f} mV, {MARGINS[limiter[1]][0]} at {condition(limiter[0])}")
        insane = [k for k, f in runs.items() if f["outside"]]
        lines.append(f"- {netlist}: {len(insane)} of {len(runs)} operating points with a node outside the rails"
                     + "".join(f"\n  - {condition(k)}: {runs[k]['outside'][0][0]} at {runs[k]['outside'][0][1]:.3f} V"
                               for k in insane))
        short = short_of(runs)
        lines.append(f"- {netlist}: margins under {1e3 * SATURATION:.0f} mV, the least of each kind of device "
                     f"at each condition" + ("" if short else ": none")
                     + "".join(f"\n  - {MARGINS[d][1]}: {1e3 * m:.0f} mV ({MARGINS[d][0]}) at {condition(k)}"
                               for k, d, m in short))
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="bridge_pga's supply current and headroom with the reference "
                                             "resistor flat (as ngspice simulates it) and in its temperature bracket")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    ap.add_argument("--no-gain", action="store_true", help="leave out the gain bench runs")
    ap.add_argument("--out", type=Path, help="write the tables to this markdown file as well")
    a = ap.parse_args(argv)

    results, gains = {}, {}
    with tempfile.TemporaryDirectory() as scratch:
        for corner in a.corners:
            for temp in TEMPERATURES:
                texts = netlists(corner, temp)
                for vdd in SUPPLIES:
                    for code in CODES:
                        for netlist in NETLISTS:
                            key = (corner, temp, vdd, code, netlist)
                            folder = Path(scratch) / "_".join(map(str, key))
                            results[key] = operating_point(folder, corner, temp, vdd, code, texts[netlist])
        if not a.no_gain:
            for corner, temp, vdd in GAIN_CONDITIONS:
                texts = netlists(corner, temp)
                for code in CODES:
                    for netlist in NETLISTS:
                        key = (corner, temp, vdd, code, netlist)
                        folder = Path(scratch) / ("gain_" + "_".join(map(str, key)))
                        gains[key] = gain_error(folder, corner, temp, vdd, code, texts[netlist])

    parts = ["## Summary", summary(results)]
    if gains:
        parts += ["## Gain error (benches/gain.sp)", gain_table(gains)]
    parts += ["## Operating points", "Margins are VDS - VDSsat in mV (|VDS| - |VDSsat| for the pfets).",
              op_table(results)]
    text = "\n\n".join(parts) + "\n"
    print(text)
    if a.out:
        args = " ".join(argv if argv is not None else sys.argv[1:])
        a.out.write_text("# bridge_pga in the reference resistor's temperature bracket\n\n"
                         f"Written by `python -m study.block.bracket {args}` (ngspice, one thread a run).\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
