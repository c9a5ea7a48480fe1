import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from cells import bridge_pga
from dhalayoutkit.sizing.study import kit_library

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "study" / "block"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([a-z][a-z0-9_]*) = ({NUMBER})$")
POINT = re.compile(rf"^point = ({NUMBER}) ({NUMBER})$")
RSK_LINE = re.compile(r"^XRSK .*\n", re.M | re.I)
RPA_LINE = re.compile(r"^XRPA \S+ \S+ \S+ \S+ (sky130_fd_pr__pfet_01v8_lvt .*)$", re.M | re.I)

OP_FIGURES = ("iref", "vsg_a", "vsg_b", "v_rref", "i_rref", "vgs_rsk", "vth_rsk", "id_rsk")
STARTUP_FIGURES = ("t_end", "iref_end", "iref_op")
CORNERS = ("tt", "sf", "fs", "ss", "ff")
TEMPERATURES = (-40, 125)
SUPPLIES = (1.4, 1.6)


# NGSPICE RUNS
def run_folders(path):
    """The run folders of one bench in a signoff run, in name order; none if it is missing."""
    path = Path(path)
    return sorted(p for p in path.glob("*") if p.is_dir()) if path.is_dir() else []


def block_netlist(folder, without_rsk=False):
    """The block's netlist as `python -m cells.bridge_pga spice` writes it, in folder;
    without_rsk drops the start-up device's line from that copy."""
    bridge_pga.main(["spice", str(folder)])
    path = folder / f"{bridge_pga.NAME}.spice"
    if without_rsk:
        path.write_text(without_rsk_line(path.read_text()))
    return path


def without_rsk_line(text):
    text, count = RSK_LINE.subn("", text)
    if count != 1:
        raise ValueError(f"{count} lines of RSK in the netlist, not one")
    return text


def rpa_line(netlist_text):
    """RPA's line from the block's netlist, as a lone diode from s to d."""
    found = RPA_LINE.findall(netlist_text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines of RPA as a pfet_01v8_lvt, not one")
    return f"XRPA d d s s {found[0]}\n"


def run(deck, folder, corner="tt", temp=27, vdd=1.5, beside=None):
    """study/block/<deck> in folder with the kit's .lib, .temp and vdd after its title
    and the files of `beside` (name to text) next to it; returns ngspice's stdout."""
    folder.mkdir(parents=True, exist_ok=True)
    title, rest = (BLOCK / deck).read_text().split("\n", 1)
    head = f".lib {kit_library()} {corner}\n.temp {temp:g}\n.param vdd = {vdd:g}\n"
    for name, text in (beside or {}).items():
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / deck).write_text(f"{title}\n{head}{rest}")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {folder / deck}:\n{log[-2000:]}")
    return done.stdout


def figures(stdout, names):
    """The `name = number` line of each name, printed once and finite; anything else fails."""
    found = {}
    for line in stdout.splitlines():
        name = line.split(" =", 1)[0].strip()
        if name not in names or " =" not in line:
            continue
        parsed = FIGURE.fullmatch(line.strip())
        if not parsed:
            raise ValueError(f"garbled figure line: {line.strip()!r}")
        value = float(parsed.group(2))
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is not finite: {line.strip()!r}")
        if name in found:
            raise ValueError(f"figure {name} printed twice")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return found


def points(stdout):
    """The (VSG, ID) pairs of the device sweep, in the order printed."""
    rows = []
    for line in stdout.splitlines():
        if line.startswith("point"):
            parsed = POINT.fullmatch(line.strip())
            if not parsed:
                raise ValueError(f"garbled sweep line: {line.strip()!r}")
            rows.append((float(parsed.group(1)), float(parsed.group(2))))
    if len(rows) < 3:
        raise ValueError(f"the sweep printed {len(rows)} points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError("the sweep printed a point that is not finite")
    return table


def operating_point(folder, corner="tt", temp=27, vdd=1.5):
    block_netlist(folder)
    return figures(run("op.sp", folder, corner, temp, vdd), OP_FIGURES)


def startup(folder, corner="tt", temp=27, vdd=1.5, without_rsk=False):
    block_netlist(folder, without_rsk)
    return figures(run("startup.sp", folder, corner, temp, vdd), STARTUP_FIGURES)


def rpa_sweep(folder, corner="tt", temp=27):
    text = block_netlist(folder).read_text()
    return points(run("rpa.sp", folder, corner, temp, beside={"rpa.spice": rpa_line(text)}))


# HAND VALUE
def sqrt_slope(table, vsg, span=0.025):
    """Least-squares slope of sqrt(ID) against VSG over vsg - span to vsg + span (sqrt(A)/V)."""
    return sqrt_slope_between(table, vsg - span, vsg + span)


def sqrt_slope_between(table, low, high):
    """Least-squares slope of sqrt(ID) against VSG from low to high VSG (sqrt(A)/V)."""
    inside = (table[:, 0] >= low - 1e-9) & (table[:, 0] <= high + 1e-9)
    if inside.sum() < 3:
        raise ValueError(f"the sweep holds {inside.sum()} points from {low} to {high} V")
    current = np.abs(table[inside, 1])
    return float(np.polyfit(table[inside, 0], np.sqrt(current), 1)[0])


def mu_cox(slope, aspect):
    """Square law: sqrt(ID) = sqrt(mu Cox (W/L) / 2) (VSG - VT), so mu Cox = 2 slope^2 / (W/L)."""
    return 2 * slope ** 2 / aspect


def square_law_current(mu_cox_value, aspect, ohm, k):
    """Beta multiplier: I = 2 / (mu Cox (W/L) R^2) (1 - 1/sqrt(K))^2."""
    for name, value in (("mu Cox", mu_cox_value), ("W/L", aspect), ("R", ohm), ("K", k)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} is {value}")
    if k <= 1:
        raise ValueError(f"K is {k}: the core needs RPB wider than RPA")
    return 2 / (mu_cox_value * aspect * ohm ** 2) * (1 - 1 / math.sqrt(k)) ** 2


def rref_ohm():
    """RREF from its drawn units by the body formula, heads included."""
    return sum(bridge_pga.body_ohm(d.l, d.w) for d in bridge_pga.reference_resistor(bridge_pga.Sizes.load()))


def disagreement(hand, simulated):
    """(hand - simulated) / simulated; a value that is not a positive finite current fails."""
    for name, value in (("hand", hand), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} current is {value!r}")
    return (hand - simulated) / simulated


# START-UP DEVICE IN THE RUNNING STATE
def rsk_rows(results):
    """One row a condition, least margin of VTH over VGS first, then most drain current."""
    rows = []
    for (corner, temp, vdd), found in results.items():
        margin = found["vth_rsk"] - found["vgs_rsk"]
        share = abs(found["id_rsk"]) / found["iref"]
        rows.append((corner, temp, vdd, found["vgs_rsk"], found["vth_rsk"], margin, found["id_rsk"],
                     found["iref"], share))
    return sorted(rows, key=lambda r: (r[5], -r[8]))


def rsk_table(rows):
    lines = ["| corner | temp (C) | vdd (V) | VGS (V) | VTH (V) | VTH - VGS (V) | ID (A) | iref (uA) | ID / iref |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, temp, vdd, vgs, vth, margin, current, iref, share in rows:
        lines.append(f"| {corner} | {temp} | {vdd:g} | {vgs:.3f} | {vth:.3f} | {margin:.3f} | {current:.2e} "
                     f"| {iref * 1e6:.3f} | {share:.1e} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="bridge_pga reference: start-up runs and the start-up device's bias")
    sub = ap.add_subparsers(dest="what", required=True)
    one = sub.add_parser("startup", help="the start-up deck at one condition")
    one.add_argument("--corner", default="tt", choices=CORNERS)
    one.add_argument("--temp", type=float, default=27)
    one.add_argument("--vdd", type=float, default=1.5)
    one.add_argument("--without-rsk", action="store_true")
    sub.add_parser("rsk", help="RSK's VGS, threshold and drain current at every corner, -40 and 125 C, 1.4 and 1.6 V")
    a = ap.parse_args(argv)

    with tempfile.TemporaryDirectory() as scratch:
        if a.what == "startup":
            found = startup(Path(scratch), a.corner, a.temp, a.vdd, a.without_rsk)
            for name, value in found.items():
                print(f"{name} = {value:.6g}")
            print(f"ratio = {found['iref_end'] / found['iref_op']:.6g}")
            return 0
        results = {}
        for corner in CORNERS:
            for temp in TEMPERATURES:
                for vdd in SUPPLIES:
                    folder = Path(scratch) / f"{corner}_{temp}_{vdd:g}"
                    results[(corner, temp, vdd)] = operating_point(folder, corner, temp, vdd)
        print(rsk_table(rsk_rows(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
