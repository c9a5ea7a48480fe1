import argparse
import dataclasses
import math
import random
import sys
import tomllib
from pathlib import Path

import numpy as np

from dhalayoutkit.sizing import equations as eq
from dhalayoutkit.sizing import lut
from dhalayoutkit.sizing import probe
from dhalayoutkit.sizing import study
from dhalayoutkit.sizing import tables as design

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "bridge_pga.limits.toml"

PFET, NFET, NATIVE = "pfet_01v8_lvt", "nfet_01v8_lvt", "nfet_03v3_nvt"
TYPICAL, COLD, HOT = "tt_27", "sf_m40", "ff_125"
CONDITIONS = {TYPICAL: (1.5, 300.15), COLD: (1.4, 233.15), HOT: (1.6, 398.15)}   # vdd, kelvin
STEPS_DB = (0.0, 6.0, 12.0, 18.0, 24.0)
TAPS = (0, 1, 3, 7, 15)             # Rs conductance units at each code; code 0 opens Rs
FINGER = 4.0                        # um, finger width of the widths given whole
LOAD = 2e-12
WIDTH = 1.41                        # um, of every res_xhigh_po unit, as study/cell.sp draws them
SATURATION = 0.05                   # V past vdsat for every current source, architecture 5.3
TOP_MARGIN = 0.2                    # X at most VDD less this
CASCODE_MARGIN = 0.1                # V_C over M3's vdsat at tt, which sets the cascode gate
# Estimates until the reference and the CMFB exist: each mirrored current has a
# reference branch of a quarter of it, and the constant-gm core with the CMFB
# amplifier draws 20 uA.
MIRROR_RATIO = 4
RESERVE = 20e-6

# RANGES
# name: (low, high, "lin" | "log" | "int") or a tuple of choices. Ours keep M1
# wide and the current sources long, because X's headroom at sf, -40 C, 1.4 V
# caps M1's gate voltage and the sources' noise enters like M1's. Widths in um
# are whole widths except w1, a finger of M1; currents in A; rs is Rs at 24 dB;
# trim sets Rf that fraction above the law, to centre the steps on the losses of
# the follower and the Rf loop.
RANGES = {
    "ours": {
        "w1": (1.0, 10.0, "lin"), "nf1": (20, 200, "int"), "l1": (0.35, 0.5, 1.0),
        "wx": (4.0, 200.0, "log"), "lx": (2.0, 4.0),
        "wd": (1.0, 40.0, "log"), "ld": (2.0, 4.0),
        "w2": (1.0, 40.0, "log"), "l2": (0.5, 1.0, 2.0, 4.0),
        "alpha": (2, 6, "int"),
        "w4": (1.0, 20.0, "log"), "l4": (0.5, 0.7, 0.9),
        "wl": (2.0, 200.0, "log"), "ll": (0.5, 1.0, 2.0, 4.0),
        "i1": (2e-6, 20e-6, "log"), "i2": (2e-6, 20e-6, "log"),
        "rs": (2e3, 10e3, "log"), "shift": (0.0, 0.3, "lin"), "trim": (0.0, 0.15, "lin"),
    },
    # The paper's section 3.2: L 0.35 to 0.45 um, W 1 to 800 um, 4 to 300 uA. The
    # native cascode has no length below 0.5 um in the kit, so it keeps 0.5.
    "paper": {
        "w1": (1.0, 10.0, "lin"), "nf1": (1, 80, "int"), "l1": (0.35, 0.45),
        "wx": (1.0, 800.0, "log"), "lx": (0.35, 0.45),
        "wd": (1.0, 800.0, "log"), "ld": (0.35, 0.45),
        "w2": (1.0, 800.0, "log"), "l2": (0.35, 0.45),
        "alpha": (2, 6, "int"),
        "w4": (1.0, 800.0, "log"), "l4": (0.5,),
        "wl": (1.0, 800.0, "log"), "ll": (0.35, 0.45),
        "i1": (4e-6, 300e-6, "log"), "i2": (4e-6, 300e-6, "log"),
        "rs": (2e3, 20e3, "log"), "shift": (0.0, 0.3, "lin"), "trim": (0.0, 0.15, "lin"),
    },
}


def check_ranges(ranges):
    """A range table must give every name once, low below high, or a non-empty choice."""
    names = set(RANGES["ours"])
    if set(ranges) != names:
        raise ValueError(f"range table names {sorted(set(ranges) ^ names)} wrongly")
    for name, spec in ranges.items():
        if not isinstance(spec, tuple) or not spec:
            raise ValueError(f"range {name} is not a tuple: {spec!r}")
        if isinstance(spec[-1], str):
            if len(spec) != 3 or spec[2] not in ("lin", "log", "int"):
                raise ValueError(f"range {name} is garbled: {spec!r}")
            low, high = spec[:2]
            if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (low, high)) or low >= high:
                raise ValueError(f"range {name} has no span: {spec!r}")
            if spec[2] == "log" and low <= 0:
                raise ValueError(f"range {name} is logarithmic from {low}")
        elif not all(isinstance(v, (int, float)) and math.isfinite(v) for v in spec):
            raise ValueError(f"range {name} holds a choice that is not a number: {spec!r}")


def draw(ranges, rng):
    vector = {}
    for name, spec in ranges.items():
        if isinstance(spec[-1], str):
            low, high, scale = spec
            if scale == "int":
                vector[name] = rng.randint(low, high)
            elif scale == "log":
                vector[name] = math.exp(rng.uniform(math.log(low), math.log(high)))
            else:
                vector[name] = rng.uniform(low, high)
        else:
            vector[name] = rng.choice(spec)
    return vector


# CELL FROM A VECTOR
def fingers(width):
    return max(1, math.ceil(width / FINGER - 1e-9))


def resistors(v):
    """Rf and the unit of the Rs array from Rs at 24 dB: 15 units in parallel make it."""
    alpha = v["alpha"]
    rf = v["rs"] * 15 * (1 + alpha) / (2 * alpha) * (1 + v["trim"])
    return rf, 15 * v["rs"]


@dataclasses.dataclass
class Operating:
    x: float
    o: float
    d: float
    c: float
    vcas: float
    devices: dict               # name -> (Device, vds, vdsat)


def bias(v, tables, condition, vcas=None):
    """Node voltages and every device at one condition, from the tables. vcas is the
    cascode gate, fixed at tt and carried to the other conditions."""
    vdd, _ = CONDITIONS[condition]
    vcm = vdd / 2
    alpha = v["alpha"]
    rf, _ = resistors(v)
    ix = v["i1"] + v["i2"] + v["shift"] / rf
    iload = alpha * v["i2"] - v["shift"] / rf
    if iload <= 0:
        raise Rejected("load", "the Rf shift current exceeds M3's")
    w1 = v["w1"] * v["nf1"]

    # The tables span |VDS| 0.15 to 0.9 V and |VSB| 0 to 0.4 V. A device outside
    # them is read at the nearest edge; the headroom check uses its own VDS.
    def point(kind, l, w, i, vds, vsb=0.0):
        vds = min(max(vds, lut.VDS[0]), lut.VDS[-1])
        vsb = min(max(vsb, lut.VSB[0]), lut.VSB[-1])
        try:
            return tables.point(kind, condition, l, w, i, vds, vsb)
        except lut.OutOfTable as why:
            raise Rejected("tables", str(why)) from None

    m1 = point(PFET, v["l1"], w1, v["i1"], 0.4)
    x = vcm + m1["vgs"]
    m2 = point(NFET, v["l2"], v["w2"], v["i2"], x)
    d = m2["vgs"]
    m1 = point(PFET, v["l1"], w1, v["i1"], x - d)
    mx = point(PFET, v["lx"], v["wx"], ix, vdd - x)
    md = point(NFET, v["ld"], v["wd"], v["i1"], d)
    o = x - v["shift"]
    ml = point(PFET, v["ll"], v["wl"], iload, vdd - o)
    m3 = point(NFET, v["l2"], alpha * v["w2"], alpha * v["i2"], 0.2)
    if vcas is None:
        c = m3["vdsat"] + CASCODE_MARGIN
        m4 = point(NATIVE, v["l4"], alpha * v["w4"], alpha * v["i2"], o - c, c)
        vcas = c + m4["vgs"]
    else:
        c = vcas - point(NATIVE, v["l4"], alpha * v["w4"], alpha * v["i2"], 0.4, 0.2)["vgs"]
        m4 = point(NATIVE, v["l4"], alpha * v["w4"], alpha * v["i2"], o - c, max(c, 0.0))
    m3 = point(NFET, v["l2"], alpha * v["w2"], alpha * v["i2"], c)
    devices = {"m1": (m1, x - d), "mx": (mx, vdd - x), "md": (md, d), "m2": (m2, x),
               "m3": (m3, c), "m4": (m4, o - c), "ml": (ml, vdd - o)}
    return Operating(x=x, o=o, d=d, c=c, vcas=vcas,
                     devices={k: (as_device(p), vds, p["vdsat"]) for k, (p, vds) in devices.items()})


def as_device(p):
    d = eq.device({f"t.{k}": p[k] for k in eq.OP_FIELDS}, "t")
    return dataclasses.replace(d, s_white=p["s_white"], k_flicker=p["k_flicker"],
                               flicker_exponent=p["flicker_exponent"])


def half(op, v, code):
    rf, unit = resistors(v)
    rs = math.inf if TAPS[code] == 0 else unit / TAPS[code]
    get = {k: dev for k, (dev, _, _) in op.devices.items()}
    return eq.Half(m1=get["m1"], mx=get["mx"], md=get["md"], m2=get["m2"], m3=get["m3"],
                   m4=get["m4"], ml=get["ml"], rs=rs, rf=rf, cl=LOAD, well_x=True)


# LENGTHS FOR MISMATCH
# The search sizes the cell for noise, gain and bandwidth; the chosen vector is then
# lengthened for CMRR under mismatch. Each device takes W and L times its factor, so
# its vdsat and gm/Id hold while its VTH sigma falls by the factor and its output
# conductance by about as much. The factors come from the block's CMRR sensitivity
# study (study/block/cmrr_sensitivity.md): the conductances of the X source and M2
# carry the common mode at X and the load's at O, M2's VTH sets alpha's mismatch and
# the sink's sets i1's. M2 stays at twice, because its gate capacitance at M1's drain
# sets the bandwidth at 24 dB.
MISMATCH_SCALE = {"x": 4, "2": 2, "l": 4, "d": 2}


def lengthen(v, scale=MISMATCH_SCALE):
    """v with each named device's whole width and length times its factor."""
    out = dict(v)
    for name, factor in scale.items():
        if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not factor > 0:
            raise ValueError(f"the mismatch factor of {name} is {factor!r}")
        for key in (f"w{name}", f"l{name}"):
            if key not in v:
                raise ValueError(f"the vector has no {key} to lengthen")
            out[key] = v[key] * factor
    return out


# CONSTRAINTS
class Rejected(Exception):
    def __init__(self, constraint, detail):
        super().__init__(f"{constraint}: {detail}")
        self.constraint = constraint


def limits(path=LIMITS):
    spec = {row["name"]: row for row in tomllib.loads(path.read_text())["spec"]}
    try:
        return {"gain_error": (spec["gain_error"]["min"], spec["gain_error"]["max"]),
                "bandwidth": spec["bandwidth_24db"]["min"],
                "noise": spec["noise_100k"]["max"] * 1e-9,
                "supply": spec["supply_current"]["max"] * 1e-6,
                "phase_margin": spec["phase_margin"]["min"]}
    except KeyError as missing:
        raise ValueError(f"the specification has no {missing} for the search") from None


def supply(v):
    rf, _ = resistors(v)
    ix = v["i1"] + v["i2"] + v["shift"] / rf
    iload = v["alpha"] * v["i2"] - v["shift"] / rf
    cell = 2 * (ix + iload)
    references = (ix + v["i1"] + iload) / MIRROR_RATIO
    return cell + references + RESERVE


def headroom(op, vdd):
    if op.x > vdd - TOP_MARGIN:
        raise Rejected("headroom", f"X at {op.x:.3f} V above VDD - {TOP_MARGIN} V")
    for name, (_, vds, vdsat) in op.devices.items():
        if name != "m2" and vds < vdsat + SATURATION:
            raise Rejected("headroom", f"{name} has {vds - vdsat:.3f} V past vdsat")


def evaluate(v, tables, spec):
    """The vector's figures, or Rejected naming the first constraint it fails. Noise
    is not refused here: its largest figure over the conditions is the cost's, and
    the caller tells the vectors that meet it from those that do not."""
    low, high = spec["gain_error"]
    figures = {"supply": supply(v)}
    if figures["supply"] > spec["supply"]:
        raise Rejected("supply", f"{figures['supply'] * 1e6:.1f} uA")
    typical = bias(v, tables, TYPICAL)
    for condition in (TYPICAL, COLD, HOT):
        op = typical if condition == TYPICAL else bias(v, tables, condition, typical.vcas)
        if condition == COLD:
            headroom(op, CONDITIONS[COLD][0])
        for code, nominal in enumerate(STEPS_DB):
            error = 20 * math.log10(eq.gain(half(op, v, code))) - nominal
            if not low <= error <= high:
                raise Rejected("gain", f"{error:+.2f} dB at code {code}, {condition}")
            figures[f"err_db_{code}_{condition}"] = error
        model = eq.Model(half(op, v, 4))
        temperature = CONDITIONS[condition][1]
        figures[f"noise_{condition}"] = math.sqrt(model.input_noise(2j * math.pi * 1e5, temperature))
        bandwidth = model.bandwidth()
        if bandwidth is None or bandwidth < spec["bandwidth"]:
            raise Rejected("bandwidth", f"{bandwidth} Hz, {condition}")
        figures[f"bw_{condition}"] = bandwidth
    model = eq.Model(half(typical, v, 4))
    freq = np.logspace(3, 10, 141)
    runs = np.array([model.probe_runs(2j * math.pi * f) for f in freq])
    try:
        _, margin = probe.phase_margin(freq, probe.return_ratio(*runs.T))
    except ValueError as why:
        raise Rejected("phase_margin", str(why)) from None
    if margin < spec["phase_margin"]:
        raise Rejected("phase_margin", f"{margin:.1f} deg")
    figures["pm"] = margin
    figures["vcas"] = typical.vcas
    figures["noise"] = max(figures[f"noise_{c}"] for c in CONDITIONS)
    figures["cost"] = figures["noise"] ** 2 * figures["supply"]
    return figures


def meets_noise(figures, spec):
    return figures["noise"] <= spec["noise"]


def rank(valid, count=20):
    """The least-cost vectors first; equal costs keep the order they were drawn in."""
    return sorted(valid, key=lambda item: item[1]["cost"])[:count]


def search(ranges, tables, count, seed, spec=None):
    check_ranges(ranges)
    spec = spec or limits()
    rng = random.Random(seed)
    valid, refused = [], {}
    for index in range(count):
        vector = draw(ranges, rng)
        try:
            found = evaluate(vector, tables, spec)
        except Rejected as why:
            refused[why.constraint] = refused.get(why.constraint, 0) + 1
            continue
        valid.append((index, found, vector))
        if not meets_noise(found, spec):
            refused["noise"] = refused.get("noise", 0) + 1
    return valid, refused


# SIZES OF THE STUDY CELL
def cell_sizes(v, vcas):
    """The vector as the .param values of study/cell.sp: widths of a finger, finger counts."""
    sizes = {"w1": v["w1"], "nf1": v["nf1"], "l1": v["l1"]}
    for name in ("x", "d", "2", "4", "l"):
        whole = v[f"w{name}"]
        count = fingers(whole)
        sizes.update({f"w{name}": whole / count, f"nf{name}": count, f"l{name}": v[f"l{name}"]})
    rf, unit = resistors(v)
    sizes.update({"alpha": v["alpha"], "i1": v["i1"], "i2": v["i2"], "vcas": vcas,
                  "shift": v["shift"], "rf_ohm": rf, "rs_unit_ohm": unit})
    return {k: sizes[k] for k in sorted(sizes)}


def toml_value(value):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise ValueError(f"no TOML form for {value!r}")
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float) and not math.isfinite(value):
        raise ValueError(f"a size is {value}")
    return repr(value)


def write_sizes(path, command, tables):
    """tables: section name -> {key: value}, written in the order given."""
    lines = [f"# Generated by `{command}`;",
             "# do not edit. The sizes of bridge_pga's cell, chosen by the constrained random",
             "# search of the sizing study (study/report.md).",
             f"# Sources digest: {study.sources_digest()}", ""]
    for section, values in tables.items():
        lines.append(f"[{section}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in values.items()]
        lines.append("")
    path.write_text("\n".join(lines))


# NGSPICE ON THE CANDIDATES
def simulated(found, v):
    """The constrained figures of one run of study/sizing.sp, as the filter gives them."""
    out = {}
    for code, nominal in enumerate(STEPS_DB):
        out[f"err_db_{code}"] = 20 * math.log10(study.need(found, f"gain.{code}.re")) - nominal
    freq, resp = study.response(found)
    out["noise"] = study.need(found, "noise.out_100k") / abs(study.at_frequency(freq, resp, 1e5))
    level = abs(resp[0]) / math.sqrt(2)
    below = np.nonzero(abs(resp) < level)[0]
    if not len(below):
        raise ValueError("the 24 dB response never falls 3 dB in the sweep")
    k = below[0]
    share = (abs(resp[k - 1]) - level) / (abs(resp[k - 1]) - abs(resp[k]))
    out["bw"] = freq[k - 1] * (freq[k] / freq[k - 1]) ** share
    loop_freq, loop = study.loop_gain(found)
    out["pm"] = probe.phase_margin(loop_freq, loop)[1]
    # the deck's cell draws its ideal references' ix and i1 as well
    rf, _ = resistors(v)
    ix = v["i1"] + v["i2"] + v["shift"] / rf
    cell = study.need(found, "idd_ua") * 1e-6 - (ix + v["i1"])
    iload = v["alpha"] * v["i2"] - v["shift"] / rf
    out["supply"] = cell + (ix + v["i1"] + iload) / MIRROR_RATIO + RESERVE
    out["cost"] = out["noise"] ** 2 * out["supply"]
    return out


def meets(sim, spec):
    low, high = spec["gain_error"]
    failed = [f"code {c}" for c in range(5) if not low <= sim[f"err_db_{c}"] <= high]
    if sim["noise"] > spec["noise"]:
        failed.append("noise")
    if sim["bw"] < spec["bandwidth"]:
        failed.append("bandwidth")
    if sim["pm"] < spec["phase_margin"]:
        failed.append("phase margin")
    if sim["supply"] > spec["supply"]:
        failed.append("supply")
    return failed


def verify(candidates, folder, workers=2):
    """ngspice on each candidate, one run folder and one thread a run, `workers` at once."""
    from concurrent.futures import ThreadPoolExecutor

    cell = (study.STUDY / "cell.sp").read_text()

    def one(item):
        rank_, (index, figures, v) = item
        text = study.set_params(cell, cell_sizes(v, figures["vcas"]))
        stdout = study.run_deck("sizing.sp", folder / f"candidate_{rank_:02d}", cell=text)
        return simulated(study.figures(stdout), v)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, enumerate(candidates)))


# COMMAND
SEED = 20261221
COUNT = 20000
CANDIDATES = 20


def run(tables, folder, count=COUNT, seed=SEED, candidates=CANDIDATES):
    """Both searches, ngspice on our best candidates, and the chosen vector. Where no
    vector meets the noise row, the vectors that meet every other row are ranked,
    and noise is reported out of reach with its best figure."""
    spec = limits()
    result = {"seed": seed, "count": count, "searches": {}}
    for name, ranges in RANGES.items():
        valid, refused = search(ranges, tables, count, seed, spec)
        meeting = [item for item in valid if meets_noise(item[1], spec)]
        best = rank(meeting or valid, candidates)
        result["searches"][name] = {
            "valid": len(meeting), "valid_but_noise": len(valid), "refused": refused,
            "noise_out_of_reach": not meeting,
            "best_noise": min((item[1]["noise"] for item in valid), default=None),
            "best": [{"index": i, "filter": f, "vector": v} for i, f, v in best]}
    ours = result["searches"]["ours"]
    if not ours["best"]:
        raise RuntimeError("no vector of our ranges meets the constraints: widen the ranges")
    sims = verify([(b["index"], b["filter"], b["vector"]) for b in ours["best"]], folder)
    for entry, sim in zip(ours["best"], sims):
        entry["ngspice"] = sim
        entry["failed"] = meets(sim, spec)
    allowed = {"noise"} if ours["noise_out_of_reach"] else set()
    passing = [b for b in ours["best"] if set(b["failed"]) <= allowed]
    if not passing:
        raise RuntimeError("none of the best candidates meets the constraints in ngspice: widen the ranges")
    result["chosen"] = min(passing, key=lambda b: b["ngspice"]["cost"])

    # the chosen vector lengthened for mismatch, held to the filter and ngspice again
    longer = lengthen(result["chosen"]["vector"])
    try:
        found = evaluate(longer, tables, spec)
    except Rejected as why:
        raise RuntimeError(f"the chosen vector lengthened for mismatch fails the filter: {why}") from None
    sim = verify([(0, found, longer)], folder / "lengthened")[0]
    failed = meets(sim, spec)
    if not set(failed) <= allowed:
        raise RuntimeError(f"the chosen vector lengthened for mismatch fails in ngspice: {', '.join(failed)}")
    result["lengthened"] = {"vector": longer, "filter": found, "ngspice": sim, "failed": failed}
    return result


# REPORT AND SIZES
def render_range(spec):
    if isinstance(spec[-1], str):
        low, high, scale = spec
        return f"{low:g} to {high:g} ({scale})"
    return ", ".join(f"{v:g}" for v in spec)


def render(result):
    spec = limits()
    lines = ["## The constrained random search", "",
             f"We draw {result['count']} vectors with seed {result['seed']} over each range table "
             "below and hold each against the specification's rows with the expressions of the "
             "sections further down, at tt, 27 C, 1.5 V, at sf, -40 C, 1.4 V and at ff, 125 C, "
             "1.6 V: the gain law at every code, bandwidth at 24 dB, noise at 100 kHz and 24 dB, "
             "supply current and phase margin, with X at most VDD - 0.2 V and every current "
             "source 50 mV into saturation at sf, -40 C, 1.4 V. Each device's small-signal values "
             "come from tables of the kit's models (`dhalayoutkit/sizing/lut.py`). The supply "
             f"counts a reference branch of a quarter of each mirrored current and {RESERVE * 1e6:g} uA "
             "for the constant-gm core and the CMFB amplifier, an estimate until they are built. "
             "The cost is the noise squared times the supply current.", "",
             "| name | ours | the paper's (section 3.2) |", "|---|---|---|"]
    for name in RANGES["ours"]:
        lines.append(f"| {name} | {render_range(RANGES['ours'][name])} | {render_range(RANGES['paper'][name])} |")
    lines += ["", "| | ours | the paper's |", "|---|---|---|"]
    ours, paper = result["searches"]["ours"], result["searches"]["paper"]
    lines.append(f"| vectors drawn | {result['count']} | {result['count']} |")
    lines.append(f"| valid | {ours['valid']} | {paper['valid']} |")
    lines.append(f"| valid but for noise | {ours['valid_but_noise']} | {paper['valid_but_noise']} |")
    reasons = sorted(set(ours["refused"]) | set(paper["refused"]))
    for reason in reasons:
        lines.append(f"| refused by {reason} | {ours['refused'].get(reason, 0)} | {paper['refused'].get(reason, 0)} |")

    def best_noise(s):
        return "none" if s["best_noise"] is None else f"{s['best_noise'] * 1e9:.1f} nV/rtHz"

    def best_cost(s):
        if not s["best"]:
            return "none"
        f = s["best"][0]["filter"]
        return f"{f['cost'] * 1e18 * 1e6:.3g} (nV/rtHz)^2 uA"

    lines.append(f"| least noise of those | {best_noise(ours)} | {best_noise(paper)} |")
    lines.append(f"| least cost of those ranked | {best_cost(ours)} | {best_cost(paper)} |")
    lines.append("")
    if ours["noise_out_of_reach"]:
        lines += [f"No vector of our ranges meets noise_100k ({spec['noise'] * 1e9:g} nV/rtHz) at all three "
                  f"conditions: the least, over the conditions, is {best_noise(ours)}. We rank the vectors "
                  "that meet every other row, and the row stays open with that figure.", ""]
    lines += [f"ngspice on our best {len(ours['best'])} (study/sizing.sp at tt, 27 C, 1.5 V, each with its "
              "sizes; supply with the same estimate for the references):", "",
              "| rank | noise, filter at tt | noise, ngspice | worst gain error, filter at tt | "
              "worst gain error, ngspice | bandwidth, ngspice (MHz) | phase margin, ngspice (deg) | "
              "supply, filter | supply, ngspice | fails in ngspice |", "|---|---|---|---|---|---|---|---|---|---|"]
    for k, b in enumerate(ours["best"]):
        f, s = b["filter"], b["ngspice"]
        worst_f = max((f[f"err_db_{c}_{TYPICAL}"] for c in range(5)), key=abs)
        worst_s = max((s[f"err_db_{c}"] for c in range(5)), key=abs)
        lines.append(f"| {k + 1} | {f[f'noise_{TYPICAL}'] * 1e9:.1f} | {s['noise'] * 1e9:.1f} | {worst_f:+.2f} | "
                     f"{worst_s:+.2f} | {s['bw'] / 1e6:.2f} | {s['pm']:.1f} | {f['supply'] * 1e6:.1f} | "
                     f"{s['supply'] * 1e6:.1f} | {', '.join(b['failed']) or 'none'} |")
    chosen = result["chosen"]
    rank_ = ours["best"].index(chosen) + 1
    f, s = chosen["filter"], chosen["ngspice"]
    lines += ["", f"We take rank {rank_}, the least cost in ngspice among those that "
              + ("meet every row but noise." if ours["noise_out_of_reach"] else "meet every row."),
              "Its filter figures beside ngspice's at tt (the test suite holds each within 20 %):", "",
              "| figure | filter | ngspice | disagreement |", "|---|---|---|---|"]
    for code in range(5):
        gf = 10 ** ((f[f"err_db_{code}_{TYPICAL}"] + STEPS_DB[code]) / 20)
        gs = 10 ** ((s[f"err_db_{code}"] + STEPS_DB[code]) / 20)
        lines.append(f"| gain, code {code} | {gf:.4g} | {gs:.4g} | {eq.disagreement(gf, gs):+.1f} % |")
    lines.append(f"| noise at 100 kHz, 24 dB (nV/rtHz) | {f[f'noise_{TYPICAL}'] * 1e9:.4g} | "
                 f"{s['noise'] * 1e9:.4g} | {eq.disagreement(f[f'noise_{TYPICAL}'], s['noise']):+.1f} % |")
    lines.append("")
    lines += render_lengthened(chosen, result["lengthened"])
    return "\n".join(lines)


def render_lengthened(chosen, longer):
    names = {"x": "X source", "2": "M2 (and M3)", "l": "output load", "d": "M1's sink"}
    lines = ["### Lengths for mismatch", "",
             "The chosen vector is then lengthened for CMRR under mismatch: each device below takes W "
             "and L times its factor, which keeps its vdsat and gm/Id and divides its VTH sigma by the "
             "factor. The factors come from the block's CMRR sensitivity study "
             "(`study/block/cmrr_sensitivity.md`). The lengthened vector is held to the filter and run "
             "in ngspice again, and its sizes are the ones written.", "",
             "| device | factor | W x L chosen (um) | W x L written (um) |", "|---|---|---|---|"]
    for name, factor in MISMATCH_SCALE.items():
        before, after = chosen["vector"], longer["vector"]
        lines.append(f"| {names[name]} | {factor:g} | {before[f'w{name}']:.4g} x {before[f'l{name}']:g} | "
                     f"{after[f'w{name}']:.4g} x {after[f'l{name}']:g} |")
    f, s = longer["filter"], longer["ngspice"]
    worst_f = max((f[f"err_db_{c}_{TYPICAL}"] for c in range(5)), key=abs)
    worst_s = max((s[f"err_db_{c}"] for c in range(5)), key=abs)
    lines += ["", "| figure at tt | filter | ngspice |", "|---|---|---|",
              f"| worst gain error (dB) | {worst_f:+.2f} | {worst_s:+.2f} |",
              f"| noise at 100 kHz, 24 dB (nV/rtHz) | {f[f'noise_{TYPICAL}'] * 1e9:.1f} | {s['noise'] * 1e9:.1f} |",
              f"| bandwidth at 24 dB (MHz) | {f[f'bw_{TYPICAL}'] / 1e6:.2f} | {s['bw'] / 1e6:.2f} |",
              f"| phase margin (deg) | {f['pm']:.1f} | {s['pm']:.1f} |",
              f"| fails in ngspice | | {', '.join(longer['failed']) or 'none'} |", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dhalayoutkit.sizing.search")
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--lut", type=Path, default=ROOT / "build" / "lut")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "study")
    parser.add_argument("--sizes", type=Path, default=ROOT / "study" / "sizes.toml")
    args = parser.parse_args(argv)
    if not (args.lut / "lut.npz").is_file():
        lut.build(args.lut)
    tables = lut.load(args.lut / "lut.npz")
    result = run(tables, args.build / "search", args.count, args.seed)
    chosen = result["lengthened"]
    sizes = {"cell": cell_sizes(chosen["vector"], chosen["filter"]["vcas"])}
    rf, unit = resistors(chosen["vector"])
    sizes["resistors"] = {"rs_24db_ohm": chosen["vector"]["rs"], "rs_unit_ohm": unit, "rf_ohm": rf}
    sizes["vector"] = {k: chosen["vector"][k] for k in sorted(chosen["vector"])}

    # the design tables pick the switching scheme, M1's well and the switches
    cell_text = study.set_params((study.STUDY / "cell.sp").read_text(), sizes["cell"])
    unit_l = 2 * design.lxhp(cell_text, WIDTH)(unit / 2)
    start = {k: v for k, v in sizes["cell"].items() if k != "rs_unit_ohm"}
    start.update(wr=WIDTH, unit_l=unit_l, scheme="rs", well_x=1, switch_w=16.0,
                 switch_l=design.SWITCH.l_min / 1000, trim=chosen["vector"]["trim"])
    found, picks = design.run_and_pick(start, args.build / "tables", "study/sizes.toml")
    sizes["choices"] = {"scheme": picks["scheme"], "well_x": picks["well_x"], "unit_l": unit_l,
                        "switch_w": picks["switch_w"], "switch_l": picks["switch_l"]}

    command = f"python -m dhalayoutkit.sizing.search --count {args.count} --seed {args.seed}"
    write_sizes(args.sizes, command, sizes)
    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "search.md").write_text(render(result))
    (args.build / "tables.md").write_text(design.render(found))
    ours = result["searches"]["ours"]
    print(f"search: {ours['valid']} valid of {args.count} ({ours['valid_but_noise']} but for noise), "
          f"wrote {args.sizes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
