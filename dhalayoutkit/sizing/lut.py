import argparse
import bisect
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dhalayoutkit.sizing import equations as eq
from dhalayoutkit.sizing.study import ROOT, run_deck

DECK = "lut.sp"


@dataclass(frozen=True)
class Kind:
    prefix: str                 # instance name in the deck, before the length in nm
    lengths: tuple
    flicker_exponent: float     # the kit model's ef


# The nfet_03v3_nvt of the kit has bins from L = 0.5 to 0.908 um only, so its
# table stops at 0.9 um.
KINDS = {
    "pfet_01v8_lvt": Kind("xp", (0.35, 0.45, 0.5, 1.0, 2.0, 4.0, 8.0), 0.88),
    "nfet_01v8_lvt": Kind("xn", (0.35, 0.45, 0.5, 1.0, 2.0, 4.0, 8.0), 1.2),
    "nfet_03v3_nvt": Kind("xv", (0.5, 0.7, 0.9), 1.0),
}
CONDITIONS = {
    "tt_27": ("tt", 27),
    "sf_m40": ("sf", -40),
    "ff_125": ("ff", 125),
    "ss_m40": ("ss", -40),
    "ss_125": ("ss", 125),
    "fs_m40": ("fs", -40),
    "fs_125": ("fs", 125),
}
VDS = (0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9)
VSB = (0.0, 0.4)
FINGER = 4.0                    # um, the table device's finger width
WIDTH = 8.0                     # um, two fingers
FLOOR = 1e-10                   # A/um, the least current density kept
NOISE_STEP = 5                  # noise at every fifth point of the sweep

SWEEP = ("vgs_terminal",) + eq.OP_FIELDS
LOG_FIELDS = ("id", "gm", "gds")
SCALED = ("id", "gm", "gds", "gmbs", "cgso", "cgdo", "cgs", "cgd", "cgb", "capbd", "capbs",
          "k_flicker", "s_white")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBERS = rf"{NUMBER}(?: {NUMBER})*"
DEVICE = r"(x[a-z]+)(\d+)\.msky130_fd_pr__(\w+)"
DC_LINE = re.compile(rf"^dc {DEVICE} ({NUMBER}) ({NUMBER}) (\w+) = ({NUMBERS})$")
NOISE_LINE = re.compile(rf"^noise {DEVICE} ({NUMBER}) ({NUMBER}) ({NUMBER}) = ({NUMBERS})$")
FREQUENCY_LINE = re.compile(rf"^noise frequencies = ({NUMBERS})$")
TEMPERATURE_LINE = re.compile(rf"^Doing analysis at TEMP = ({NUMBER})")


# DECK OUTPUT
def values(text, line):
    numbers = np.array([float(v) for v in text.split()])
    if not np.all(np.isfinite(numbers)):
        raise ValueError(f"a value that is not finite: {line!r}")
    return numbers


def device_of(prefix, nm, model, line):
    length = int(nm) / 1000
    if model not in KINDS or KINDS[model].prefix != prefix or length not in KINDS[model].lengths:
        raise ValueError(f"an instance {prefix}{nm} of {model} that the tables do not hold: {line[:120]!r}")
    return model, length


def grid_index(grid, value, what, line):
    for index, v in enumerate(grid):
        if abs(v - value) < 1e-9:
            return index
    raise ValueError(f"a {what} of {value} off the table's grid: {line!r}")


def parse(stdout, temperature):
    """The sweeps and noise densities of every device the deck printed. Every line that
    starts with 'dc ' or 'noise ' is read whole; a short, garbled or repeated line, an
    incomplete grid or an analysis at another temperature fails."""
    sweeps, noise, frequencies, counts, analyses = {}, {}, None, {}, 0
    for number, raw in enumerate(stdout.splitlines()):
        line = raw.strip()
        temp = TEMPERATURE_LINE.match(line)
        if temp:
            analyses += 1
            if abs(float(temp.group(1)) - temperature) > 1e-6:
                raise ValueError(f"ngspice ran at {temp.group(1)} C, not {temperature} C")
        if not (line.startswith("dc ") or line.startswith("noise ")):
            continue
        freq = FREQUENCY_LINE.match(line)
        dc = DC_LINE.match(line)
        spectrum = NOISE_LINE.match(line)
        if freq:
            if frequencies is not None:
                raise ValueError("the noise frequencies are printed twice")
            frequencies = values(freq.group(1), line)
            if len(frequencies) < 2:
                raise ValueError(f"fewer than two noise frequencies: {line!r}")
        elif dc:
            prefix, nm, model, vds, vsb, field, text = dc.groups()
            key = (*device_of(prefix, nm, model, line), grid_index(VDS, float(vds), "VDS", line),
                   grid_index(VSB, float(vsb), "VSB", line))
            numbers = values(text, line)
            if field == "points":
                if key in counts or len(numbers) != 1:
                    raise ValueError(f"a garbled or repeated count: {line!r}")
                counts[key] = int(numbers[0])
                continue
            if field not in SWEEP:
                raise ValueError(f"a value the tables do not hold: {line!r}")
            if counts.get(key) != len(numbers):
                raise ValueError(f"a sweep of {len(numbers)} points where the deck counted "
                                 f"{counts.get(key)}: {line[:120]!r}")
            curve = sweeps.setdefault(key, {})
            if field in curve:
                raise ValueError(f"a sweep printed twice: {line[:120]!r}")
            curve[field] = numbers
        elif spectrum:
            prefix, nm, model, vds, vsb, vgs, text = spectrum.groups()
            key = (*device_of(prefix, nm, model, line), grid_index(VDS, float(vds), "VDS", line),
                   grid_index(VSB, float(vsb), "VSB", line))
            densities = values(text, line)
            if frequencies is None or len(densities) != len(frequencies):
                raise ValueError(f"a noise line short of the frequencies: {line!r}")
            points = noise.setdefault(key, {})
            if float(vgs) in points:
                raise ValueError(f"a noise point printed twice: {line!r}")
            points[float(vgs)] = densities
        else:
            raise ValueError(f"unparsed line {number + 1}: {line[:160]!r}")
    if not analyses:
        raise ValueError("ngspice named no temperature of its analyses")
    return assemble(sweeps, noise, frequencies)


def assemble(sweeps, noise, frequencies):
    devices = sorted({key[:2] for key in sweeps} | {key[:2] for key in noise})
    if not devices:
        raise ValueError("the deck printed no sweep")
    tables = {}
    for kind, length in devices:
        dc_rows, noise_rows = [], []
        for i in range(len(VDS)):
            for j in range(len(VSB)):
                key = (kind, length, i, j)
                curve = sweeps.get(key, {})
                missing = [f for f in SWEEP if f not in curve]
                if missing:
                    raise ValueError(f"{kind} L {length} at VDS {VDS[i]}, VSB {VSB[j]}: "
                                     f"no sweep of {', '.join(missing)}")
                dc = np.array([curve[f] for f in SWEEP]).T
                dc_rows.append(dc)
                noise_rows.append(noise_table(kind, length, i, j, dc, noise.get(key, {}),
                                              frequencies))
        if len({d.shape for d in dc_rows}) != 1 or len({n.shape for n in noise_rows}) != 1:
            raise ValueError(f"{kind} L {length}: the sweeps differ in length between biases")
        shape = (len(VDS), len(VSB))
        tables[(kind, length)] = (np.array(dc_rows).reshape(*shape, *dc_rows[0].shape),
                                  np.array(noise_rows).reshape(*shape, *noise_rows[0].shape))
    return tables


def noise_table(kind, length, i, j, dc, points, frequencies):
    """(index into the sweep, K, S_white, largest error of the fit) at each noise point."""
    where = f"{kind} L {length} at VDS {VDS[i]}, VSB {VSB[j]}"
    expected = list(range(0, len(dc), NOISE_STEP))
    if expected[-1] != len(dc) - 1:
        raise ValueError(f"{where}: the sweep's last point is not a noise point")
    if len(points) != len(expected):
        raise ValueError(f"{where}: {len(points)} noise points, not {len(expected)}")
    rows = []
    for vgs, densities in sorted(points.items()):
        index = int(round((vgs - dc[0, 0]) / (dc[1, 0] - dc[0, 0])))
        if index not in expected or abs(dc[index, 0] - vgs) > 1e-6:
            raise ValueError(f"{where}: a noise point at VGS {vgs} off every fifth point of the sweep")
        k, white, error = fit_noise(frequencies, densities, KINDS[kind].flicker_exponent)
        rows.append((index, k, white, error))
    return np.array(rows)


def fit_noise(frequencies, psd, exponent):
    """K and S_white of S(f) = K/f^exponent + S_white, least squares in the relative error,
    and the fit's largest relative error."""
    a = np.array([frequencies ** -exponent / psd, 1 / psd]).T
    (k, white), *_ = np.linalg.lstsq(a, np.ones(len(psd)), rcond=None)
    error = float(np.max(abs((k * frequencies ** -exponent + white) / psd - 1)))
    return float(k), float(white), error


# BUILD
def run_condition(folder, name, devices=None):
    corner, temperature = CONDITIONS[name]
    size = {"wf": FINGER, "nf": WIDTH / FINGER}
    stdout = run_deck(DECK, folder / name, corner, temp=temperature, params=size)
    tables = parse(stdout, temperature)
    if devices is not None:
        tables = {key: value for key, value in tables.items() if key in devices}
    return name, tables


def build(folder, conditions=tuple(CONDITIONS), devices=None, workers=2):
    """Runs the deck at each condition, one run folder a condition, and writes folder/lut.npz.
    `devices` keeps only those (kind, length) pairs in the file."""
    folder = Path(folder)
    unknown = [c for c in conditions if c not in CONDITIONS]
    if unknown:
        raise ValueError(f"unknown conditions {unknown}; known: {', '.join(CONDITIONS)}")
    expected = set(devices) if devices is not None else {(k, l) for k, d in KINDS.items() for l in d.lengths}
    start = time.perf_counter()
    with ThreadPoolExecutor(max_workers=min(workers, 2)) as pool:
        results = list(pool.map(lambda name: run_condition(folder, name, devices), conditions))
    arrays = {}
    for name, tables in results:
        if expected - set(tables):
            raise ValueError(f"{name}: the deck printed no sweep of {sorted(expected - set(tables))}")
        for (kind, length), (dc, noise) in tables.items():
            arrays[f"dc:{name}:{kind}:{length:g}"] = dc
            arrays[f"noise:{name}:{kind}:{length:g}"] = noise
    meta = {"vds": VDS, "vsb": VSB, "width": WIDTH, "finger": FINGER, "sweep": SWEEP,
            "flicker_exponent": {k: d.flicker_exponent for k, d in KINDS.items()},
            "conditions": {name: CONDITIONS[name] for name in conditions}}
    path = folder / "lut.npz"
    np.savez_compressed(path, meta=np.array(json.dumps(meta)), **arrays)
    elapsed = time.perf_counter() - start
    print(f"lut: {len(expected)} devices at {len(conditions)} conditions in {elapsed:.1f} s, "
          f"wrote {path} ({path.stat().st_size / 1e6:.1f} MB)")
    return path


# READER
class Curve:
    """One sweep at one VDS and VSB, kept over its longest run of noise points whose
    currents are at least FLOOR, rise with VGS all through the run, and whose K and
    S_white are both positive."""

    def __init__(self, dc, noise):
        self.problem = None
        if not (np.all(np.isfinite(dc)) and np.all(np.isfinite(noise))):
            self.problem = "holds a nan"
            return
        current = dc[:, SWEEP.index("id")]
        index = noise[:, 0].astype(int)
        good = (current[index] >= FLOOR * WIDTH) & (noise[:, 1] > 0) & (noise[:, 2] > 0)
        rising = [bool(np.all(np.diff(current[a:b + 1]) > 0)) for a, b in zip(index, index[1:])]
        best, first = (0, -1), None
        for m in range(len(noise)):
            if not good[m]:
                first = None
                continue
            if first is None or not rising[m - 1]:
                first = m
            if m - first >= best[1] - best[0]:
                best = (first, m)
        noise = noise[best[0]:best[1] + 1]
        if len(noise) < 2:
            self.problem = "keeps fewer than two noise points"
            return
        start, stop = int(noise[0, 0]), int(noise[-1, 0]) + 1
        rows = dc[start:stop].copy()
        for f in LOG_FIELDS:
            column = rows[:, SWEEP.index(f)]
            if np.any(column <= 0):
                self.problem = f"holds a {f} of zero or less"
                return
            rows[:, SWEEP.index(f)] = np.log(column)
        self.rows = rows
        self.x = np.log(current[start:stop])
        self.noise_x = np.log(current[noise[:, 0].astype(int)])
        self.noise = np.log(noise[:, 1:3])

    def at(self, x):
        k = min(max(int(np.searchsorted(self.x, x)), 1), len(self.x) - 1)
        t = (x - self.x[k - 1]) / (self.x[k] - self.x[k - 1])
        row = self.rows[k - 1] + t * (self.rows[k] - self.rows[k - 1])
        n = min(max(int(np.searchsorted(self.noise_x, x)), 1), len(self.noise_x) - 1)
        u = (x - self.noise_x[n - 1]) / (self.noise_x[n] - self.noise_x[n - 1])
        flicker, white = self.noise[n - 1] + u * (self.noise[n] - self.noise[n - 1])
        return np.concatenate([row, [flicker, white]])


class Tables:
    """Small-signal values of the kit's fets from the built tables, by drain current.

    Currents, voltages and capacitances come as ngspice's .op prints them, so the
    p-channel values are magnitudes in n-channel sense (id, vgs, vds, vth, vdsat >= 0
    at a normal bias); vsb and vds are given as magnitudes too. vgs_terminal is
    the gate voltage over the source terminals that carries the current (the vgs field
    is the model's own, after its series resistances). k_flicker and s_white (A^2/Hz)
    give the drain current noise S_id(f) = k_flicker/f^flicker_exponent + s_white.

    The table device has fingers of 4 um; another finger width is read as if it were
    4 um fingers of the same total width, so its narrow-width effects (and another
    model bin's) are not in the result."""

    def __init__(self, arrays, meta):
        grid = {"vds": list(VDS), "vsb": list(VSB), "width": WIDTH, "sweep": list(SWEEP)}
        if any(meta.get(key) != value for key, value in grid.items()):
            raise ValueError("the tables were built on another grid; build them again")
        self.meta = meta
        self.vds, self.vsb, self.width = VDS, VSB, WIDTH
        self.conditions = tuple(meta["conditions"])
        self.curves = {}
        for key in arrays:
            if not key.startswith("dc:"):
                continue
            _, condition, kind, length = key.split(":")
            dc, noise = arrays[key], arrays.get("noise:" + key[3:])
            if noise is None or dc.shape[:2] != (len(VDS), len(VSB)) or noise.shape[:2] != dc.shape[:2]:
                raise ValueError(f"the tables of {kind} L {length} at {condition} are incomplete")
            for i in range(len(self.vds)):
                for j in range(len(self.vsb)):
                    self.curves[(condition, kind, float(length), i, j)] = Curve(dc[i, j], noise[i, j])
        self.lengths = {}
        for condition, kind, length, _, _ in self.curves:
            self.lengths.setdefault((condition, kind), set()).add(length)

    def point(self, kind, condition, l, w, i_d, vds, vsb=0.0):
        """The OP_FIELDS, vgs_terminal, k_flicker, s_white and flicker_exponent of a
        device of total width w (um) and length l (um) carrying i_d (A)."""
        if kind not in KINDS:
            raise ValueError(f"unknown device kind {kind!r}; known: {', '.join(KINDS)}")
        if condition not in self.conditions:
            raise ValueError(f"no table at condition {condition!r}; built: {', '.join(self.conditions)}")
        lengths = self.lengths.get((condition, kind), set())
        length = next((x for x in lengths if abs(x - l) < 1e-9), None)
        if length is None:
            raise ValueError(f"no table of {kind} at L = {l} um; the tables hold L = "
                             f"{', '.join(f'{x:g}' for x in sorted(lengths))} um")
        if not (w > 0 and i_d > 0):
            raise ValueError(f"width {w} um and current {i_d} A must both be positive")
        i, s = bracket(self.vds, vds, "VDS")
        j, r = bracket(self.vsb, vsb, "VSB")
        x = math.log(i_d * self.width / w)
        result = 0.0
        for a, wa in ((i, 1 - s), (i + 1, s)):
            for b, wb in ((j, 1 - r), (j + 1, r)):
                if wa * wb == 0:
                    continue
                curve = self.curves[(condition, kind, length, a, b)]
                where = f"{kind} L {l:g} at {condition}, VDS {self.vds[a]}, VSB {self.vsb[b]}"
                if curve.problem:
                    raise OutOfTable(f"the table of {where} {curve.problem}")
                low, high = math.exp(curve.x[0]) / self.width, math.exp(curve.x[-1]) / self.width
                if not curve.x[0] <= x <= curve.x[-1]:
                    raise OutOfTable(f"current density {i_d / w:.4g} A/um is outside the table of "
                                     f"{where}: {low:.4g} to {high:.4g} A/um")
                result = result + wa * wb * curve.at(x)
        names = SWEEP + ("k_flicker", "s_white")
        out = dict(zip(names, (float(v) for v in result)))
        for f in LOG_FIELDS + ("k_flicker", "s_white"):
            out[f] = math.exp(out[f])
        for f in SCALED:
            out[f] *= w / self.width
        out["flicker_exponent"] = KINDS[kind].flicker_exponent
        return out


class OutOfTable(ValueError):
    """A bias the tables do not hold, as opposed to tables that are missing or garbled."""


def bracket(grid, value, what):
    """The grid interval holding value and its fraction along it."""
    if not grid[0] <= value <= grid[-1]:
        raise ValueError(f"{what} {value} V is outside the table's {grid[0]} to {grid[-1]} V")
    k = min(bisect.bisect_right(grid, value) - 1, len(grid) - 2)
    return k, (value - grid[k]) / (grid[k + 1] - grid[k])


def named(point, name):
    """The point as 'name.field' keys, the form equations.device() reads."""
    return {f"{name}.{k}": v for k, v in point.items()}


def density(point, f):
    """The drain current noise density (A^2/Hz) of a point at frequency f."""
    return point["k_flicker"] / f ** point["flicker_exponent"] + point["s_white"]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no device tables at {path}; build them with python -m dhalayoutkit.sizing.lut")
    with np.load(path, allow_pickle=False) as data:
        arrays = {key: data[key] for key in data.files}
    if "meta" not in arrays:
        raise ValueError(f"{path} holds no table description")
    meta = json.loads(str(arrays.pop("meta")))
    return Tables(arrays, meta)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dhalayoutkit.sizing.lut")
    parser.add_argument("folder", type=Path, nargs="?", default=ROOT / "build" / "lut")
    parser.add_argument("--conditions", nargs="+", default=list(CONDITIONS))
    args = parser.parse_args(argv)
    build(args.folder, args.conditions)
    return 0


if __name__ == "__main__":
    sys.exit(main())
