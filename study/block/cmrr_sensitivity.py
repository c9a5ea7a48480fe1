import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cells import bridge_pga
from study.block import bracket
from study.block import reference as ref

ROOT = ref.ROOT
BENCH = ROOT / "benches" / "cmrr.sp"
REPORT = ref.BLOCK / "cmrr_sensitivity.md"
CODES = (0, 1, 2, 3, 4)
SAMPLES = 30
OFFSET_V = 1e-3                  # gate offset of a MOS group
STRETCH = 0.01                   # relative change of a resistor group's effective length
CEILING_DB = 200.0               # the bench's stated ceiling
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")   # the specification's, each with its kit files

# MISMATCH OF THE KIT
# sigma of VTH is sw_mm_vth0_<device> / sqrt(W L) with W the whole width (um); the
# native's delvto multiplies its term by 1.37 (0.26/w + 0.974), and the resistor body's
# relative sigma is sw_mm_sky130_fd_pr__res_xhigh_po / sqrt(w l).
MM_NAMES = {
    "pfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
    "nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "nfet_03v3_nvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat",
    "res_xhigh_po": "sw_mm_sky130_fd_pr__res_xhigh_po",
}
GLOBALS = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_global.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# DEVICE GROUPS
# Each group is the instances of half P (or of the Rs array's INP side) that one
# mismatch moves together; the kit draws each instance alone, so a group of n equal
# instances moves with the sigma of one over sqrt(n). The RS and SW groups count
# every unit, conducting or not, so at codes 1 to 3 their terms read low.
GROUPS = {
    "M1 (input follower)": [r"XM1p"],
    "MD (M1's sink)": [r"XMDp"],
    "MX (X source)": [r"XMXp"],
    "M2 (follower return)": [r"XM2p"],
    "M3 (alpha copy)": [r"XM3p\d+"],
    "M4 (native cascode)": [r"XM4p\d+"],
    "ML (output load)": [r"XMLp"],
    "MC (CMFB source)": [r"XMCp"],
    "MCL (CMFB source cap)": [r"XMCLp"],
    "CA1 (pair A, O side)": [r"XCA1"],
    "CA2 (pair A, X side)": [r"XCA2"],
    "CTA (pair A's tail)": [r"XCTA"],
    "CN1 (CMFB mirror diode)": [r"XCN1"],
    "CF (MC's gate follower)": [r"XCF"],
    "RF (feedback units)": [r"XRFp\d+"],
    "RS (INP side of each unit)": [r"XRS\d+A\d+"],
    "SW (Rs switches)": [r"XSW\d+"],
}
# groups with no twin in half N: their draw is not a difference of two
UNPAIRED = ("SW (Rs switches)", "CN1 (CMFB mirror diode)", "CF (MC's gate follower)")

INSTANCE = re.compile(r"^(X\S+) (.*?) (sky130_fd_pr__(\w+)) (.*)$")


def mismatch_coefficients(pdk_root=None):
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / GLOBALS
    if not path.is_file():
        raise RuntimeError(f"no kit model globals at {path}")
    text = path.read_text()
    found = {}
    for device, name in MM_NAMES.items():
        hit = re.findall(rf"^\+\s*{name}\s*=\s*({NUMBER})", text, re.M)
        if len(hit) != 1:
            raise ValueError(f"{path.name}: {len(hit)} values of {name}, not one")
        found[device] = float(hit[0])
    return found


def field(params, name):
    hit = re.search(rf"(?:^| ){name}=({NUMBER})(?= |$)", params)
    if not hit:
        raise ValueError(f"no {name}= in {params!r}")
    return float(hit.group(1))


def sigma(device, params, coefficients):
    """One instance's sigma: VTH in volts for a MOS, relative body value for a resistor."""
    w, l = field(params, "w"), field(params, "l")
    base = coefficients[device] / math.sqrt(w * l)
    if device == "nfet_03v3_nvt":
        return 1.37 * (0.26 / w + 0.974) * base
    return base


# PERTURBED COPIES
def instances(text, patterns):
    """(line index, name, nets, device, params) of every instance whose name a pattern matches whole."""
    found = []
    for k, line in enumerate(text.splitlines()):
        parsed = INSTANCE.fullmatch(line.strip())
        if parsed and any(re.fullmatch(p, parsed.group(1)) for p in patterns):
            found.append((k, parsed.group(1), parsed.group(2).split(), parsed.group(4), parsed.group(5)))
    return found


def perturbed(text, patterns, coefficients, offset_length):
    """The netlist with the group moved by one step, and (step, group sigma in steps).
    A MOS gate takes an ideal series source of OFFSET_V (this copy only); a resistor's
    effective length grows by STRETCH."""
    found = instances(text, patterns)
    if not found:
        raise ValueError(f"no instance matches {patterns}")
    kinds = {device for _, _, _, device, _ in found}
    if len(kinds) != 1 and not kinds <= {"pfet_01v8_lvt", "nfet_01v8_lvt", "nfet_03v3_nvt"}:
        raise ValueError(f"group {patterns} mixes {sorted(kinds)}")
    lines = text.splitlines()
    variance = 0.0
    sources = []
    for k, name, nets, device, params in found:
        one = sigma(device, params, coefficients)
        if device == "res_xhigh_po":
            length = field(params, "l")
            grown = offset_length + (length - offset_length) * (1 + STRETCH)
            lines[k] = lines[k].replace(f" l={params.split('l=')[1].split()[0]}", f" l={grown:.9g}", 1)
            variance += (one / STRETCH) ** 2
        else:
            if len(nets) != 4:
                raise ValueError(f"{name} has {len(nets)} nets, not four")
            gate = f"{name.lower()}_offset"
            lines[k] = " ".join([name, nets[0], gate, nets[2], nets[3], f"sky130_fd_pr__{device}", params])
            sources.append(f"V{name[1:]}_offset {gate} {nets[1]} dc {OFFSET_V}")
            variance += (one / OFFSET_V) ** 2
    # equal steps on n independent draws: the group's mean moves with sqrt(sum of variances)/n
    group_sigma = math.sqrt(variance) / len(found)
    ends = [k for k, line in enumerate(lines) if line.split()[:2] == [".ends", bridge_pga.NAME]]
    if len(ends) != 1:
        raise ValueError(f"{len(ends)} lines end {bridge_pga.NAME}, not one")
    end = ends[0]
    lines[end:end] = ["* ideal gate offsets of the sensitivity copy, not of the block", *sources]
    return "\n".join(lines) + "\n", group_sigma


# NGSPICE RUNS
def header(seed=None, corner="tt", temp=27, vdd=1.5):
    """signoff's model includes at a corner's transistors (nominal resistors and
    capacitors), a temperature and a supply, with the mismatch switch on for a seed."""
    if corner not in MOS_CORNERS:
        raise ValueError(f"no transistor corner {corner!r}")
    if not -40 <= temp <= 125 or not 1.4 <= vdd <= 1.6:
        raise ValueError(f"{temp} C, {vdd} V is outside the specification's range")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    files = [f"continuous/{name}.spice" for name in (
        f"parameters_fet_{corner}", "parameters_res_nom", "parameters_cap_nom", "models_global",
        "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    files += [f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
              "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    for name in files:
        if not (root / name).is_file():
            raise RuntimeError(f"no kit model file {root / name}")
    switch = 0 if seed is None else 1
    lines = [f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {root / name}" for name in files]
    lines += [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def cmrr(folder, netlist, code, seed=None, corner="tt", temp=27, vdd=1.5):
    """cmrr_db of benches/cmrr.sp on netlist at one code; a run with no figure fails."""
    folder.mkdir(parents=True, exist_ok=True)
    title, rest = BENCH.read_text().split("\n", 1)
    rest, ends = re.subn(r"^\.end\s*$", f".param gain_code = {code}\n.end", rest, flags=re.M)
    if ends != 1:
        raise ValueError(f"{BENCH} has {ends} .end lines, not one")
    (folder / f"{bridge_pga.NAME}.spice").write_text(netlist)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "cmrr.sp").write_text(f"{title}\n{header(seed, corner, temp, vdd)}.include {bridge_pga.NAME}.spice\n{rest}")
    done = subprocess.run(["ngspice", "-b", "cmrr.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "cmrr.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed on {folder / 'cmrr.sp'}:\n{log[-2000:]}")
    return ref.figures(done.stdout, ("cmrr_db",))["cmrr_db"]


def ratio(cmrr_db):
    """The common-mode term over the differential gain; the bench's ceiling is no reading."""
    if cmrr_db >= CEILING_DB - 1e-6:
        raise ValueError(f"cmrr_db at the bench's ceiling ({cmrr_db} dB): no sensitivity read")
    return 10 ** (-cmrr_db / 20)


# STUDY
def run(folder, workers=2, samples=SAMPLES):
    with tempfile.TemporaryDirectory() as scratch:
        text = ref.block_netlist(Path(scratch)).read_text()
    coefficients = mismatch_coefficients()
    offset_length = bracket.length_offset()
    jobs = {}
    for code in CODES:
        jobs[("nominal", code)] = (text, code, None)
        for seed in range(1, samples + 1):
            jobs[(f"seed {seed}", code)] = (text, code, seed)
    sigmas = {}
    for name, patterns in GROUPS.items():
        copy, sigmas[name] = perturbed(text, patterns, coefficients, offset_length)
        for code in CODES:
            jobs[(name, code)] = (copy, code, None)

    def one(item):
        key, (netlist, code, seed) = item
        label = re.sub(r"\W+", "_", key[0]).strip("_").lower()
        return key, cmrr(folder / f"{label}_code_{code}", netlist, code, seed)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(one, jobs.items()))
    return {"results": results, "sigmas": sigmas, "samples": samples}


def analyse(study):
    """Each group's 1-sigma term at each code (common-mode term over differential gain),
    their root sum of squares, and the samples' rms and worst."""
    results, sigmas = study["results"], study["sigmas"]
    table = {}
    for code in CODES:
        nominal = 10 ** (-results[("nominal", code)] / 20)
        terms = {}
        for name in GROUPS:
            # a group that leaves the bench at its ceiling moves nothing it can read;
            # the bench reads magnitudes, so a term is the change of |Acd/Adm| from the
            # nominal residue, which the report prints beside it
            if results[(name, code)] >= CEILING_DB - 1e-6:
                per_step = 0.0
            else:
                per_step = abs(ratio(results[(name, code)]) - nominal)
            pairing = 1.0 if name in UNPAIRED else math.sqrt(2)
            terms[name] = per_step * sigmas[name] * pairing
        total = math.sqrt(sum(t * t for t in terms.values()))
        seeds = [results[(f"seed {s}", code)] for s in range(1, study["samples"] + 1)]
        rms = math.sqrt(sum(ratio(v) ** 2 for v in seeds) / len(seeds))
        worst = min(range(len(seeds)), key=lambda k: seeds[k])
        table[code] = {"terms": terms, "total": total, "rms": rms,
                       "worst_db": seeds[worst], "worst_seed": worst + 1, "nominal_db": results[("nominal", code)]}
    return table


def db(value):
    return -20 * math.log10(value) if value > 0 else math.inf


def render(study, table):
    lines = ["# CMRR sensitivity of bridge_pga's schematic", "",
             "This file is generated by `python -m study.block.cmrr_sensitivity`; edit that and rerun, "
             "never this file.", "",
             "We run `benches/cmrr.sp` on the block's schematic at tt, 27 C, 1.5 V, at every code, with one "
             "group of half P moved at a time: a MOS group by a 1 mV gate offset (an ideal series source in "
             "the copy only), a resistor group by 1 % of its effective length. Each group's term is the "
             "common-mode-to-differential gain it gives, over the differential gain, per step, times the "
             "kit's sigma for that group (`sw_mm_*` of the kit's models over sqrt(W L)) and sqrt(2) for the "
             "twin in half N. The root sum of squares of the terms is the predicted sigma. Beside it, the "
             f"rms and the worst of the {study['samples']} fixed seeds that signoff draws (MC_MM_SWITCH=1, "
             "seeds 1 and up), from the same bench.", "",
             "Each cell is the CMRR that group alone gives at one sigma (dB), and its share of the "
             "predicted variance.", ""]
    header = "| group | sigma | " + " | ".join(f"code {c}" for c in CODES) + " |"
    lines += [header, "|---|---|" + "---|" * len(CODES)]
    for name in GROUPS:
        unit = "%" if name.startswith(("RF", "RS")) else "mV"
        value = study["sigmas"][name] * (STRETCH * 100 if unit == "%" else OFFSET_V * 1e3)
        cells = []
        for code in CODES:
            row = table[code]
            term = row["terms"][name]
            share = 100 * term ** 2 / row["total"] ** 2 if row["total"] > 0 else 0.0
            cells.append("none" if term == 0 else f"{db(term):.1f} ({share:.0f} %)")
        lines.append(f"| {name} | {value:.3g} {unit} | " + " | ".join(cells) + " |")
    lines += ["", "| code | predicted, 1 sigma (dB) | predicted, 2.5 sigma (dB) | "
              f"rms of {study['samples']} seeds (dB) | rms over predicted | worst seed (dB) | no mismatch (dB) |",
              "|---|---|---|---|---|---|---|"]
    for code in CODES:
        row = table[code]
        lines.append(f"| {code} | {db(row['total']):.1f} | {db(2.5 * row['total']):.1f} | {db(row['rms']):.1f} | "
                     f"{row['rms'] / row['total']:.2f} | {row['worst_db']:.2f} (seed {row['worst_seed']}) | "
                     f"{row['nominal_db']:.1f} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.block.cmrr_sensitivity")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "study" / "cmrr_sensitivity")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    study = run(args.build, args.workers, args.samples)
    table = analyse(study)
    args.report.write_text(render(study, table))
    for code in CODES:
        row = table[code]
        print(f"code {code}: predicted {db(row['total']):.1f} dB at 1 sigma, seeds' rms {db(row['rms']):.1f} dB, "
              f"worst {row['worst_db']:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
