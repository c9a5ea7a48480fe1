import argparse
import math
import re
import sys
from pathlib import Path

from dhalayoutkit.raw import read_raw

RAMP = 10e-6                     # the supply ramp that t_on is counted from
BAND = 10e-3                     # each output about its .op level
CURRENT_BAND = 0.50              # the supply current about its .op value, as a share
AGREE_US = 0.2                   # the bench's step limit: a reading further off is a disagreement
TRAN = "startup_tran.raw"
OP = "startup_op.raw"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^t_on_us = ({NUMBER})$")
VECTORS = ("v(outp)", "v(outn)", "i(vsup)")


# THE RECORD
def vectors(raw, names, path):
    missing = [name for name in names if name not in raw]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return [raw[name] for name in names]


def read_record(folder):
    """The transient's time, outputs and supply current, and the .op's levels, from the
    deck's two ascii raw files in folder."""
    folder = Path(folder)
    time, outp, outn, supply = vectors(read_raw(folder / TRAN), ("time",) + VECTORS, folder / TRAN)
    if len(time) < 2:
        raise ValueError(f"{folder / TRAN}: {len(time)} points")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise ValueError(f"{folder / TRAN}: time does not rise at every point")
    levels = [values[0] for values in vectors(read_raw(folder / OP), VECTORS, folder / OP)]
    if -levels[2] <= 0:
        raise ValueError(f"{folder / OP}: the .op draws {-levels[2]!r} A from VDD")
    return {"time": time, "outp": outp, "outn": outn, "idd": [-i for i in supply],
            "level_outp": levels[0], "level_outn": levels[1], "level_idd": -levels[2]}


def bench_figure(log_text):
    found = [FIGURE.fullmatch(line.strip()) for line in log_text.splitlines() if "t_on_us" in line]
    if len(found) != 1 or not found[0]:
        raise ValueError(f"{len(found)} t_on_us lines, or one that does not parse, in the bench's log")
    return float(found[0][1])


# SETTLING
def settled_at(time, error):
    """When a trace enters its band for good: its error over the band read linearly
    between the last sample above 1 and the next. A trace that ends outside settles
    at the end of the record, and one never outside at its start."""
    outside = [k for k, e in enumerate(error) if e > 1]
    if not outside:
        return time[0]
    last = outside[-1]
    if last == len(error) - 1:
        return time[-1]
    before, after = error[last], error[last + 1]
    return time[last] + (time[last + 1] - time[last]) * (before - 1) / (before - after)


def settle_times(record, band=BAND, current_band=CURRENT_BAND):
    """Each trace's settling time in seconds from the start of the record."""
    times = {}
    for name in ("outp", "outn"):
        level = record[f"level_{name}"]
        times[name] = settled_at(record["time"], [abs(v - level) / band for v in record[name]])
    level = record["level_idd"]
    times["idd"] = settled_at(record["time"], [abs(i - level) / (current_band * level) for i in record["idd"]])
    return times


def t_on_us(times, names=("outp", "outn", "idd")):
    """The latest of the named settling times less the ramp, in us, and 0 before the ramp ends."""
    return max(0.0, (max(times[name] for name in names) - RAMP) * 1e6)


def agree(hand_us, bench_us, within=AGREE_US):
    for name, value in (("hand reading", hand_us), ("bench figure", bench_us)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"the {name} is {value!r}")
    return abs(hand_us - bench_us) <= within


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.block.startup",
                                     description="bridge_pga start-up: t_on read from one run folder of the startup bench")
    parser.add_argument("folder", type=Path, help="a run folder holding run.log and the bench's raw files")
    args = parser.parse_args(argv)
    try:
        record = read_record(args.folder)
        bench = bench_figure((args.folder / "run.log").read_text())
    except (OSError, ValueError) as error:
        print(f"startup reading: {error}", file=sys.stderr)
        return 2
    times = settle_times(record)
    hand = t_on_us(times)
    print(f"outp settles at {times['outp'] * 1e6:.3f} us, outn at {times['outn'] * 1e6:.3f} us, "
          f"the supply current at {times['idd'] * 1e6:.3f} us")
    print(f"outputs alone: t_on {t_on_us(times, ('outp', 'outn')):.3f} us")
    print(f"hand reading: t_on {hand:.3f} us; bench: {bench:.3f} us")
    if not agree(hand, bench):
        print(f"the two differ by more than {AGREE_US} us")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
