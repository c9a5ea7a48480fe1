import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from dhalayoutkit.raw import read_raw
from study.block import reference as ref

ROOT = ref.ROOT
REPORT = ref.BLOCK / "loop.md"
STEP_DECK = ref.BLOCK / "loop_step.sp"
RUNS = ROOT / "build" / "signoff" / "bridge_pga" / "spec" / "loop"
FIGURES = ("pm_deg", "cmfb_pm_deg", "local_dm_pm_deg", "local_cm_pm_deg", "local_pm_deg")
LOOP_NAMES = {"pm_deg": "dm", "cmfb_pm_deg": "cmfb", "local_dm_pm_deg": "local_dm", "local_cm_pm_deg": "local_cm"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})$")
UNDECIDED = re.compile(r"^loop (\w+): (.*): no figure$")
FOLDER = re.compile(r"^(tt|ss|ff|sf|fs)_gain_code_(\d+)(?:\.0)?_temp_(-?\d+)(?:\.0)?_vdd_([\d.]+)$")
STEP_START = 1e-6                # the deck's step time
STILL = 1e-9                     # a step smaller than this (V) is no step


# RUN FOLDERS
def read_run(folder):
    """The figures, crossings and undecided loops of one loop run."""
    folder = Path(folder)
    parsed = FOLDER.fullmatch(folder.name)
    if not parsed:
        raise ValueError(f"{folder.name}: not a loop run folder's name")
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"{folder}: no command.log")
    run = {"folder": folder, "corner": parsed[1], "code": int(parsed[2]), "temp": float(parsed[3]),
           "vdd": float(parsed[4]), "undecided": {}}
    for line in log.read_text().splitlines():
        if (hit := FIGURE.fullmatch(line)):
            run[hit[1]] = float(hit[2])
        elif (hit := UNDECIDED.fullmatch(line)):
            run["undecided"][hit[1]] = hit[2]
    for figure, name in LOOP_NAMES.items():
        if (figure in run) == (name in run["undecided"]):
            raise ValueError(f"{folder}: loop {name} has {'both a figure and a reason' if figure in run else 'neither a figure nor a reason'}")
    return run


def least(runs, figure):
    """The run of the least figure, None where no run has it."""
    have = [run for run in runs if figure in run]
    return min(have, key=lambda run: run[figure]) if have else None


def where(run):
    return f"{run['corner']}, {run['temp']:g} C, {run['vdd']:g} V, code {run['code']}"


# STEP RESPONSE
def overshoot(time, out, start=STEP_START):
    """(overshoot, final) of a step from its level before `start` to its mean over the last
    tenth of the record; the overshoot is the largest excursion past the final level,
    as a share of the step, in the sense of the step."""
    if len(time) != len(out) or len(time) < 20:
        raise ValueError("a step record needs at least 20 points of time and output")
    if not all(b > a for a, b in zip(time, time[1:])):
        raise ValueError("the record's time does not rise")
    before = [v for t, v in zip(time, out) if t < start]
    if not before:
        raise ValueError("the record has no point before the step")
    tail = [v for t, v in zip(time, out) if t >= time[-1] - 0.1 * (time[-1] - time[0])]
    initial, final = before[-1], sum(tail) / len(tail)
    span = final - initial
    if abs(span) < STILL:
        raise ValueError("the output does not move")
    after = [v for t, v in zip(time, out) if t >= start]
    peak = max((v - final) / span for v in after)
    return max(peak, 0.0), final


def ring_damping(time, out, start=STEP_START):
    """(zeta, period) from the first two peaks past the final level after the step, by
    the logarithmic decrement between them."""
    _, final = overshoot(time, out, start)
    initial = [v for t, v in zip(time, out) if t < start][-1]
    share = [((t, (v - final) / (final - initial))) for t, v in zip(time, out) if t >= start]
    peaks = [share[k] for k in range(1, len(share) - 1)
             if share[k][1] > 0 and share[k][1] >= share[k - 1][1] and share[k][1] > share[k + 1][1]]
    if len(peaks) < 2:
        raise ValueError("the step rings fewer than two peaks past its final level")
    (t1, a1), (t2, a2) = peaks[:2]
    decrement = math.log(a1 / a2)
    return decrement / math.sqrt(4 * math.pi ** 2 + decrement ** 2), t2 - t1


def second_order_margin(zeta):
    """The phase margin of a loop of two poles whose closed loop has this damping."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def second_order_overshoot(margin_deg):
    """The step overshoot of a loop of two poles, far below its crossing, with this margin."""
    if not 0 < margin_deg < 90:
        raise ValueError(f"a margin of {margin_deg} deg is outside the two-pole model")
    # PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), solved for zeta by halving
    low, high = 1e-6, 0.999999
    for _ in range(200):
        zeta = (low + high) / 2
        low, high = (zeta, high) if second_order_margin(zeta) < margin_deg else (low, zeta)
    zeta = (low + high) / 2
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def step(run, folder):
    """The block's overshoot after a 10 mV differential step at the run's condition and code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = run["folder"]
    title, rest = STEP_DECK.read_text().split("\n", 1)
    head = (source / "header.spice").read_text() + (source / "cells.spice").read_text()
    (folder / "loop_step.sp").write_text(f"{title}\n{head}{rest}")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "loop_step.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "loop_step.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {folder / 'loop_step.sp'}")
    record = read_raw(folder / "loop_step.raw")
    if "out" not in record:
        raise RuntimeError(f"{folder / 'loop_step.raw'} holds no out")
    measured, final = overshoot(record["time"], record["out"])
    zeta, period = ring_damping(record["time"], record["out"])
    return measured, final, zeta, period


# REPORT
def limits():
    spec = tomllib.loads((ROOT / "signoff" / "bridge_pga.limits.toml").read_text())["spec"]
    return {row["name"]: row["min"] for row in spec if row["name"] == "phase_margin"}


def render(runs, stepped):
    limit = limits()["phase_margin"]
    lines = ["# Loop margins of bridge_pga on its schematic", "",
             f"Generated by `python -m study.block.loop` from the {len(runs)} run folders of the loop bench",
             "(build/signoff/bridge_pga/spec/loop) that `signoff run signoff/bridge_pga.toml` leaves. Each row",
             f"must hold at least {limit:g} degrees at every code and condition of the grid.", "",
             "| loop | figure | least | where | under the limit | no figure |", "|---|---|---|---|---|---|"]
    labels = {"pm_deg": "differential, at Rf", "cmfb_pm_deg": "CMFB", "local_dm_pm_deg": "local, antiphase",
              "local_cm_pm_deg": "local, in phase", "local_pm_deg": "local, lesser of both"}
    for figure in FIGURES:
        run = least(runs, figure)
        under = sum(1 for r in runs if figure in r and r[figure] < limit)
        missing = sum(1 for r in runs if figure not in r)
        text = f"{run[figure]:.1f}" if run else "none"
        lines.append(f"| {labels[figure]} | {figure} | {text} | {where(run) if run else ''} | {under} | {missing} |")
    reasons = {}
    for run in runs:
        for name, why in run["undecided"].items():
            reasons.setdefault((name, why.split(" (")[0].split(" from ")[0]), []).append(where(run))
    if reasons:
        lines += ["", "Loops without a figure, by reason:", ""]
        for (name, why), places in sorted(reasons.items()):
            lines.append(f"- {name}, {len(places)} runs: {why}. First at {places[0]}.")
    if stepped:
        run, (measured, final, zeta, period) = stepped
        lines += ["", "## Step at the least differential margin", "",
                  f"At {where(run)}, a 10 mV differential input step (study/block/loop_step.sp) moves the",
                  f"differential output by {final * 1e3:.2f} mV, overshoots by {measured * 100:.1f} % and rings at",
                  f"{1e-6 / period:.2f} MHz. The decrement between its first two peaks gives a damping of {zeta:.3f},",
                  f"which a loop of two poles has at {second_order_margin(zeta):.1f} degrees. The table below holds the",
                  "step against a loop of two poles at each probe's margin there.", "",
                  "| probe | margin (deg) | crossing (MHz) | two-pole overshoot |", "|---|---|---|---|"]
        for figure, name in (("pm_deg", "dm"), ("local_dm_pm_deg", "local_dm")):
            if figure in run:
                lines.append(f"| {labels[figure]} | {run[figure]:.1f} | {run[name + '_crossing_hz'] / 1e6:.2f} | "
                             f"{second_order_overshoot(run[figure]) * 100:.1f} % |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.block.loop")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the loop bench's run folders")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--step", type=Path, default=ROOT / "build" / "study" / "loop_step",
                        help="a folder for the step run at the least differential margin")
    args = parser.parse_args(argv)
    folders = ref.run_folders(args.runs)
    if not folders:
        print(f"loop study: no run folders in {args.runs}", file=sys.stderr)
        return 2
    runs = [read_run(folder) for folder in folders]
    worst = least(runs, "pm_deg")
    stepped = None
    if worst:
        stepped = (worst, step(worst, args.step))
    args.report.write_text(render(runs, stepped))
    for figure in FIGURES:
        run = least(runs, figure)
        print(f"loop study: {figure} least " + (f"{run[figure]:.2f} at {where(run)}" if run else "none"))
    if stepped:
        measured, _, zeta, _ = stepped[1]
        print(f"loop study: step overshoot {measured * 100:.1f} % at {where(worst)}, damping {zeta:.3f} "
              f"({second_order_margin(zeta):.1f} deg in a loop of two poles)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
