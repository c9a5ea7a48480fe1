import argparse
import math
import re
import sys
from pathlib import Path

from cells import bridge_pga
from dhalayoutkit import tech
from dhalayoutkit.raw import read_raw
from dhalayoutkit.checks import companions as companion_check
from study.block import reference as ref

ROOT = ref.ROOT
REPORT = ref.BLOCK / "noise.md"
RUNS = ROOT / "build" / "signoff" / "bridge_pga" / "spec" / "noise"
NETLIST = ROOT / "build" / "spice" / f"{bridge_pga.NAME}.spice"
FIGURES = ("en_100k", "en_100")
FREQUENCIES = {"en_100k": 1e5, "en_100": 100.0}
TOP = 5
CLOSURE = 0.01                   # the devices' powers must add up to the total within this
TITLE = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C(?:, res (\w+), cap (\w+))?$")
GAIN_CODE = re.compile(r"^\.param gain_code\s*=\s*([\d.]+)\s*$", re.M)

# ROLES OF THE BLOCK'S DEVICES
ROLES = (
    (r"xm1[pn]", "M1, input follower"), (r"xmd[pn]", "MD, M1's sink"), (r"xmx[pn]", "MX, X source"),
    (r"xm2[pn]", "M2, follower return"), (r"xm3[pn]\d+", "M3, alpha copy"), (r"xm4[pn]\d+", "M4, native cascode"),
    (r"xml[pn]", "ML, output load"), (r"xmc[pn]", "MC, CMFB source"), (r"xmcl[pn]", "MCL, CMFB source cap"),
    (r"rzxrf[pn]\d+", "Rf unit body"), (r"rzxrs\d+[ab]\d+", "Rs unit body"), (r"rzxrref\d+", "RREF body"),
    (r"rzxrvc", "RVC body"), (r"xr\w+\.rend[12]", "resistor head"),
)

# THE KIT'S BODY AWAY FROM ZERO BIAS
# sky130_fd_pr__res_xhigh_po's voltage and substrate terms, as its model writes them
VOLTCO = {"bp2": -0.1228, "bq2": 1.304, "bp22": -0.2874, "bp23": 0.5252}
SUBSTRATE = {"sub1": 1.2, "sub2": 41.26e-3, "sub3": 8.697e-3, "sub4": 24.0, "sub5": 39.86}


def body_factor(w, l, v_body, v_sub_r1):
    """The kit body's resistance over its zero-bias value, at v_body across it and
    v_sub_r1 from its substrate to its r1 end."""
    leff = l - tech.RES_MODEL_LENGTH_CUT
    efac = 1 / leff * (1 + VOLTCO["bp22"] / w + VOLTCO["bp23"] * min(0.2, leff - 0.5) * math.log(leff / w))
    bp2 = VOLTCO["bp2"]
    voltage = 1 - bp2 + bp2 * math.sqrt(1 + (VOLTCO["bq2"] * abs(v_body) * efac) ** 2)
    s = SUBSTRATE

    def substrate(v):
        return s["sub1"] + s["sub2"] * math.tanh(s["sub3"] * (min(v + v, s["sub4"]) + s["sub5"]))
    return voltage * substrate(v_sub_r1) / substrate(0.0)


def index_at(spectrum, frequency):
    hits = [k for k, f in enumerate(spectrum["frequency"]) if abs(f / frequency - 1) < 1e-6]
    if len(hits) != 1:
        raise ValueError(f"the spectrum holds {len(hits)} points at {frequency:g} Hz, not one")
    return hits[0]


def device_totals(spectrum, index):
    """Each device's output density at index: the vectors that other vectors split into terms."""
    names = {n for n in spectrum if n.startswith("onoise") and n not in ("onoise_spectrum", "onoise_total")}
    parents = set()
    for name in names:
        for sep in (".", "_"):
            parent = name.rpartition(sep)[0]
            if parent in names:
                parents.add(parent)
    totals = {name: spectrum[name][index] for name in parents}
    if not totals:
        raise ValueError("the spectrum holds no device's density")
    total = spectrum["onoise_spectrum"][index]
    summed = math.sqrt(sum(v * v for v in totals.values()))
    if abs(summed / total - 1) > CLOSURE:
        raise ValueError(f"the devices add up to {summed:.4g} V/rtHz against the total {total:.4g}")
    return totals


def device_name(vector):
    name = re.sub(r"^onoise[._]", "", vector)
    name = re.sub(r"^[mr]\.", "", name)
    return re.sub(r"\.msky130_fd_pr__\w+$", "", name)


def role(name):
    leaf = name.split(f"{bridge_pga.INSTANCE}.", 1)[-1]
    for pattern, text in ROLES:
        if re.fullmatch(pattern, leaf):
            return text
    return ""


def largest(spectrum, figure, count=TOP):
    """The `count` largest devices at the figure's frequency: (name, input density
    in nV/rtHz, share of the output power), largest first."""
    index = index_at(spectrum, FREQUENCIES[figure])
    gain = spectrum["onoise_spectrum"][index] / spectrum["inoise_spectrum"][index]
    totals = device_totals(spectrum, index)
    power = spectrum["onoise_spectrum"][index] ** 2
    ranked = sorted(totals.items(), key=lambda item: (-item[1], item[0]))
    return [(device_name(n), v / gain * 1e9, v * v / power) for n, v in ranked[:count]]


def by_role(spectrum, figure, count=TOP):
    """The `count` largest roles (both halves, every unit of an array) at the figure's
    frequency: (role, input density in nV/rtHz, share of the output power)."""
    index = index_at(spectrum, FREQUENCIES[figure])
    gain = spectrum["onoise_spectrum"][index] / spectrum["inoise_spectrum"][index]
    power = spectrum["onoise_spectrum"][index] ** 2
    groups = {}
    for name, value in device_totals(spectrum, index).items():
        key = role(device_name(name)) or "other devices"
        groups[key] = groups.get(key, 0.0) + value * value
    ranked = sorted(groups.items(), key=lambda item: (-item[1], item[0]))
    return [(key, math.sqrt(v) / gain * 1e9, v / power) for key, v in ranked[:count]]


def companion_share(spectrum, figure):
    index = index_at(spectrum, FREQUENCIES[figure])
    totals = device_totals(spectrum, index)
    part = sum(v * v for n, v in totals.items() if device_name(n).startswith("rz"))
    return part / spectrum["onoise_spectrum"][index] ** 2


# RUNS
def read_run(folder):
    """Condition, figures and raw files of one run folder of the noise bench."""
    folder = Path(folder)
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
    title = TITLE.match(deck.split("\n", 1)[0])
    codes = GAIN_CODE.findall(deck)
    if not title or not codes:
        raise ValueError(f"{folder}: run.sp names no corner, supply, temperature or gain code")
    log = folder / "run.log"
    if not log.is_file():
        raise ValueError(f"{folder}: no run.log")
    figures = ref.figures(log.read_text(), FIGURES)
    return {"folder": folder.name, "corner": title[1], "vdd": float(title[2]), "temp": float(title[3]),
            "code": int(float(codes[-1])), **figures,
            "spectrum": read_raw(folder / "noise_spectrum.raw"), "op": read_raw(folder / "noise_op.raw")}


def worst(runs, figure):
    return max(runs, key=lambda run: (run[figure], run["folder"]))


def body_error(runs, netlist_text):
    """The largest |1 - factor| of any body at any run's point, with its body, run and
    voltages, and the largest voltage across any body with its body and run. The r1
    end is read at the body's t2 net, a head's drop (under 1 mV) away."""
    sizes = companion_check.bodies(netlist_text, bridge_pga.INSTANCE)
    error = across = None
    for run in runs:
        op = run["op"]
        for body, (w, l) in sizes.items():
            try:
                t1, t2 = op[f"v({body}.t1)"][0], op[f"v({body}.t2)"][0]
            except KeyError:
                raise ValueError(f"{run['folder']}: the point holds no t1 or t2 of {body}") from None
            factor = body_factor(float(w), float(l), t1 - t2, -t2)
            item = (abs(1 - factor), body, run["folder"], t1 - t2, t2)
            if error is None or item[0] > error[0]:
                error = item
            item = (abs(t1 - t2), body, run["folder"], body_factor(float(w), float(l), t1 - t2, -t2))
            if across is None or item[0] > across[0]:
                across = item
    if error is None:
        raise ValueError("no body or no run to judge")
    return error, across


# REPORT
def render(runs, limits, error, count):
    order = {c: k for k, c in enumerate(("tt", "ss", "ff", "sf", "fs"))}
    runs = sorted(runs, key=lambda r: (order.get(r["corner"], 9), r["temp"], r["vdd"]))
    high, low = worst(runs, "en_100k"), worst(runs, "en_100")
    lines = [
        "# bridge_pga input noise on the schematic", "",
        "Written by `python -m study.block.noise` from the noise bench's runs (benches/noise.sp) "
        "of a `signoff run signoff/bridge_pga.toml`, one run a condition, each with a noise companion "
        f"on every one of the block's {count} res_xhigh_po bodies. The densities are referred to "
        "the differential input, and the contributions are ngspice's own per-device noise.", "",
        "## Density at each condition", "",
        f"| corner | temp (C) | vdd (V) | code | en_100k (nV/rtHz) | en_100 (nV/rtHz) |",
        "|---|---|---|---|---|---|",
    ]
    for r in runs:
        lines.append(f"| {r['corner']} | {r['temp']:g} | {r['vdd']:g} | {r['code']} | "
                     f"{r['en_100k']:.2f} | {r['en_100']:.1f} |")
    lines += ["", "The worst of the two supplies, en_100k (en_100) in nV/rtHz:", "",
              "| corner | " + " | ".join(f"{temp:g} C" for temp in temps(runs)) + " |",
              "|---|" + "---|" * len(temps(runs))]
    for corner in sorted({r["corner"] for r in runs}, key=lambda c: order.get(c, 9)):
        cells = []
        for temp in temps(runs):
            at = [r for r in runs if r["corner"] == corner and r["temp"] == temp]
            cells.append(f"{max(r['en_100k'] for r in at):.2f} ({max(r['en_100'] for r in at):.0f})" if at else "")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += [
        "",
        f"- en_100k: worst {high['en_100k']:.2f} nV/rtHz at {where(high)}, against the "
        f"specification's {limits['noise_100k']:g}; {sum(r['en_100k'] > limits['noise_100k'] for r in runs)} "
        f"of {len(runs)} conditions above it.",
        f"- en_100: worst {low['en_100']:.1f} nV/rtHz at {where(low)}, against the stretch row's "
        f"{limits['noise_100']:g}; {sum(r['en_100'] > limits['noise_100'] for r in runs)} of {len(runs)} above it.",
        "",
    ]
    for figure, run in (("en_100k", high), ("en_100", low)):
        lines += [f"## Largest contributions to {figure}, at {where(run)}", "",
                  "| device | role | input-referred (nV/rtHz) | share of the power |", "|---|---|---|---|"]
        for name, density, share in largest(run["spectrum"], figure):
            lines.append(f"| {name} | {role(name)} | {density:.2f} | {100 * share:.1f} % |")
        lines += ["", "| role, every instance | input-referred (nV/rtHz) | share of the power |", "|---|---|---|"]
        for key, density, share in by_role(run["spectrum"], figure):
            lines.append(f"| {key} | {density:.2f} | {100 * share:.1f} % |")
        lines += ["", f"The companions of the resistor bodies carry "
                  f"{100 * companion_share(run['spectrum'], figure):.1f} % of the power there.", ""]
    (size, body, folder, v_body, v_t2), (most, widest, where_most, factor) = error
    lines += [
        "## Companion values", "",
        "Each companion takes its body's resistance at zero bias, with the corner's sheet resistance and "
        "poly CD. The largest voltage across a body at any run's operating point is "
        f"{most * 1e3:.1f} mV ({widest}, run {where_most}), where the kit's voltage and substrate terms put "
        f"the body {100 * (factor - 1):+.4f} % from that value. The largest move of any body is "
        f"{100 * size:.3f} % ({body}, {v_body * 1e3:.1f} mV across it and its r1 end at {v_t2:.3f} V, "
        f"run {folder}), so a companion's density is off by at most {50 * size:.3f} %.", "",
    ]
    return "\n".join(lines)


def temps(runs):
    return sorted({r["temp"] for r in runs})


def where(run):
    return f"{run['corner']}, {run['temp']:g} C, {run['vdd']:g} V, code {run['code']}"


def limits():
    import tomllib
    spec = tomllib.loads((ROOT / "signoff" / "bridge_pga.limits.toml").read_text())["spec"]
    return {row["name"]: row["max"] for row in spec if row["name"] in ("noise_100k", "noise_100")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.block.noise")
    parser.add_argument("--runs", type=Path, default=RUNS, help="the noise bench's run folders")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    folders = ref.run_folders(args.runs)
    if not folders:
        print(f"noise study: no run folders in {args.runs}", file=sys.stderr)
        return 2
    runs = [read_run(folder) for folder in folders]
    netlist = args.netlist.read_text()
    error = body_error(runs, netlist)
    count = len(companion_check.bodies(netlist, bridge_pga.INSTANCE))
    args.report.write_text(render(runs, limits(), error, count))
    high, low = worst(runs, "en_100k"), worst(runs, "en_100")
    print(f"noise study: {len(runs)} runs, en_100k worst {high['en_100k']:.2f} nV/rtHz at {where(high)}, "
          f"en_100 worst {low['en_100']:.1f} at {where(low)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
