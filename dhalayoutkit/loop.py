import argparse
import fnmatch
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dhalayoutkit.raw import read_raw
from dhalayoutkit.sizing.probe import half_difference, phase_margin, return_ratio

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop.sp"
CELL = "bridge_pga"
INSTANCE = "xdut"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\n"
OP_VOLTS = 1e-6                  # every run's point equals the first run's within this (V)
OP_AMPS = 1e-9                   # and its supply current within this (A)
# The runs start Newton at the solved point's device voltages and stop within
# ngspice's own tolerances of it, a few uV on the outputs (3.5 uV at tt, 125 C, 1.4 V, first CMFB).
STATE_VOLTS = 1e-3
STATE_AMPS = 1e-7


# BREAK POINTS
@dataclass(frozen=True)
class Break:
    """A probe cut into `net`: the listed terminals of the matching instances move to
    net_prb; terminal None moves whichever terminals of the matches sit on the net."""
    name: str
    net: str
    moved: tuple


BREAKS = (
    Break("rfp", "xp", (("XRFp*", None),)),
    Break("rfn", "xn", (("XRFn*", None),)),
    Break("cm", "cmfb", (("XMCp", 2), ("XMCn", 2))),
    Break("dp", "dp", (("XM2p", 2), ("XM3p*", 2))),
    Break("dn", "dn", (("XM2n", 2), ("XM3n*", 2))),
)


# LOOPS
# Each loop is read at its probes, driven alike (+1) or in antiphase (+1, -1).
@dataclass(frozen=True)
class Loop:
    name: str
    figure: str
    probes: tuple
    signs: tuple


LOOPS = (
    Loop("dm", "pm_deg", ("rfp", "rfn"), (1, -1)),
    Loop("cmfb", "cmfb_pm_deg", ("cm",), (1,)),
    Loop("local_dm", "local_dm_pm_deg", ("dp", "dn"), (1, -1)),
    Loop("local_cm", "local_cm_pm_deg", ("dp", "dn"), (1, 1)),
)
LOCAL = ("local_pm_deg", ("local_dm", "local_cm"))   # the row's figure, the lesser of both drives
DRIVES = ("v", "i")


def runs():
    """(run name, {source: ac magnitude}) of every run, in the deck's order."""
    out = []
    for loop in LOOPS:
        for drive in DRIVES:
            kind = "vprb" if drive == "v" else "iprb"
            out.append((f"{loop.name}_{drive}",
                        {f"{kind}_{probe}": sign for probe, sign in zip(loop.probes, loop.signs)}))
    return out


# NETLIST
def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not out:
                raise ValueError("the netlist starts with a continuation line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def nodes_of(tokens):
    """The node tokens of an X instance line: every word before its subckt or model name."""
    words = [t for t in tokens[1:] if "=" not in t]
    return words[:-1]


def insert_probes(netlist, cell=CELL, breaks=BREAKS):
    """The netlist with each break cut into `cell`, and its probe sources added
    inside the cell. A break that finds no instance, or an instance that is not on
    its net, fails."""
    lines = logical_lines(netlist)
    start = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(start) != 1:
        raise ValueError(f"{len(start)} definitions of subckt {cell} in the netlist")
    end = next((k for k in range(start[0], len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise ValueError(f"subckt {cell} has no .ends")
    body = lines[start[0] + 1:end]
    nets = {n.lower() for line in body if line[:1].lower() in "xmrcvied" for n in nodes_of(line.split())}
    added = []
    for cut in breaks:
        new = f"{cut.net}_prb"
        if cut.net.lower() not in nets:
            raise ValueError(f"probe {cut.name}: no net {cut.net} in {cell}")
        if new.lower() in nets:
            raise ValueError(f"probe {cut.name}: the net {new} is already in {cell}")
        for pattern, terminal in cut.moved:
            matches = [k for k, line in enumerate(body)
                       if line.split() and fnmatch.fnmatchcase(line.split()[0].lower(), pattern.lower())]
            if not matches:
                raise ValueError(f"probe {cut.name}: no instance {pattern} in {cell}")
            moved = 0
            for k in matches:
                tokens = body[k].split()
                nodes = nodes_of(tokens)
                places = [j for j, n in enumerate(nodes) if n.lower() == cut.net.lower()]
                if terminal is not None:
                    if terminal > len(nodes) or nodes[terminal - 1].lower() != cut.net.lower():
                        raise ValueError(f"probe {cut.name}: terminal {terminal} of {tokens[0]} is not on {cut.net}")
                    places = [terminal - 1]
                for j in places:
                    tokens[1 + j] = new
                    moved += 1
                body[k] = " ".join(tokens)
            if moved == 0:
                raise ValueError(f"probe {cut.name}: no terminal of {pattern} is on {cut.net}")
        added += [f"vprb_{cut.name} {cut.net} {new} dc 0 ac 0",
                  f"iprb_{cut.name} 0 {cut.net} dc 0 ac 0"]
    probes = ["* LOOP PROBES, cut in by dhalayoutkit.loop"] + added
    return "\n".join(lines[:start[0] + 1] + body + probes + lines[end:]) + "\n"


# DEVICE STATES
FET = re.compile(r"sky130_fd_pr__([np])fet\w*$", re.I)


def mos_devices(netlist, cell=CELL, instance=INSTANCE):
    """(ngspice path, polarity) of every kit MOS device under `instance` of `cell`,
    through the netlist's own subcircuits."""
    bodies, current = {}, None
    for line in logical_lines(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][:1] in "Xx":
            bodies[current].append(words)
    if cell.lower() not in bodies:
        raise ValueError(f"no subckt {cell} in the netlist")

    def walk(name, prefix, seen):
        out = []
        for words in bodies[name]:
            model = [w for w in words[1:] if "=" not in w][-1].lower()
            path = f"{prefix}.{words[0].lower()}"
            if model in bodies:
                if model in seen:
                    raise ValueError(f"subckt {model} instantiates itself")
                out += walk(model, path, seen | {model})
            elif (kind := FET.match(model)):
                out.append((f"m.{path}.m{model}", 1 if kind[1].lower() == "n" else -1))
        return out
    return walk(cell.lower(), instance, {cell.lower()})


def state_lines(devices):
    """Control lines that give every MOS device the solved point's voltages as its
    initial condition (ngspice reads vds, vgs and vbs times the polarity)."""
    out = ["let icv = vector(3)"]
    for path, polarity in devices:
        out += [f"let icv[0] = {polarity}*@{path}[vds]", f"let icv[1] = {polarity}*@{path}[vgs]",
                f"let icv[2] = {polarity}*@{path}[vbs]", f"alter @{path}[ic] = icv"]
    return out


# DECK
def drive_lines():
    """The deck's drive table: one vector a source, one entry a run."""
    table = runs()
    out = [f"set runs = ( {' '.join(name for name, _ in table)} )"]
    for cut in BREAKS:
        for kind in ("vprb", "iprb"):
            source = f"{kind}_{cut.name}"
            # compose reads "0 -1" as a difference, so every entry is bracketed
            out.append(f"compose {source} values " + " ".join(f"({drives.get(source, 0)})" for _, drives in table))
    return out


def deck(header, cells, devices, gain_code=None):
    text = DECK.read_text()
    for marker, lines in (("* DRIVES", drive_lines()), ("  * DEVICE STATES", state_lines(devices))):
        if text.count(marker + "\n") != 1:
            raise ValueError(f"{DECK}: no single '{marker.strip()}' line")
        text = text.replace(marker + "\n", marker + "\n" + "\n".join(lines) + "\n")
    title, rest = text.split("\n", 1)
    tail = f".param gain_code={gain_code}\n" if gain_code is not None else ""
    rest = re.sub(r"^\.end\s*$", tail + ".end", rest, flags=re.M)
    return f"{title}\n.include {header}\n.include {cells}\n{rest}"


# READING THE RUNS
OP_VECTORS = ("v(outp)", "v(outn)", f"v({INSTANCE}.xp)", f"v({INSTANCE}.xn)", f"v({INSTANCE}.dp)",
              f"v({INSTANCE}.dn)", f"v({INSTANCE}.cmfb)", f"v({INSTANCE}.nb)", "i(vsup)")


def op_point(folder, run):
    data = read_raw(Path(folder) / f"loop_{run}_op.raw")
    point = {}
    for name in OP_VECTORS:
        if name not in data or len(data[name]) != 1:
            raise ValueError(f"loop_{run}_op.raw holds no single value of {name}")
        point[name] = data[name][0]
    return point


def same_point(folder):
    """Fails unless every run solved the first run's point, and that point is the
    solved one within the state limits."""
    names = [name for name, _ in runs()]
    first = op_point(folder, names[0])
    for name in names[1:]:
        point = op_point(folder, name)
        for vector in OP_VECTORS:
            limit = OP_AMPS if vector.startswith("i(") else OP_VOLTS
            if abs(point[vector] - first[vector]) > limit:
                raise ValueError(f"run {name} solved another point: {vector} {point[vector]:.9g} "
                                 f"against {first[vector]:.9g}")
    solved = op_point(folder, "solve")
    for vector in OP_VECTORS:
        limit = STATE_AMPS if vector.startswith("i(") else STATE_VOLTS
        if abs(solved[vector] - first[vector]) > limit:
            raise ValueError(f"the runs left the solved point: {vector} {first[vector]:.9g} "
                             f"against {solved[vector]:.9g}")


def probe_quantities(folder, run, probe):
    data = read_raw(Path(folder) / f"loop_{run}.raw", complex_values=True)
    cut = {b.name: b for b in BREAKS}[probe]
    names = {"v": f"v({INSTANCE}.{cut.net})", "i": f"i(v.{INSTANCE}.vprb_{probe})"}
    for label in ("frequency", *names.values()):
        if label not in data:
            raise ValueError(f"loop_{run}.raw holds no {label}")
    freq = np.real(np.array(data["frequency"]))
    return freq, np.array(data[names["v"]]), np.array(data[names["i"]])


def half_sum(p, n):
    """The common part per half, (p + n)/2, of a quantity read at two probes driven alike."""
    p, n = np.asarray(p), np.asarray(n)
    if p.shape != n.shape:
        raise ValueError(f"probe: arrays differ in shape ({p.shape}, {n.shape})")
    return (p + n) / 2


def loop_ratio(folder, loop):
    """(frequency, T) of a loop from its two runs."""
    sides = []
    freq = None
    for probe in loop.probes:
        quantities = []
        for drive in DRIVES:
            f, v, i = probe_quantities(folder, f"{loop.name}_{drive}", probe)
            if freq is None:
                freq = f
            elif not np.array_equal(freq, f):
                raise ValueError(f"loop {loop.name}: the runs swept other frequencies")
            quantities += [v, i]
        sides.append(quantities)
    if len(sides) == 1:
        return freq, return_ratio(*sides[0])
    combine = half_difference if loop.signs == (1, -1) else half_sum
    return freq, return_ratio(*(combine(p, n) for p, n in zip(*sides)))


def figures(folder, stdout):
    """({figure: value}, {loop: crossover Hz}, {loop: why it has no figure}). A loop
    whose margin is undecided has no figure, and the row that reads it fails there;
    a dead or moved point, or a run that can't be read, fails the whole bench."""
    if "no live operating point" in stdout:
        raise ValueError("no live operating point by any way")
    same_point(folder)
    margins, crossings, undecided = {}, {}, {}
    for loop in LOOPS:
        freq, T = loop_ratio(folder, loop)
        try:
            crossings[loop.name], margins[loop.figure] = phase_margin(freq, T)
        except ValueError as error:
            undecided[loop.name] = str(error)
    figure, parts = LOCAL
    if all(f"{name}_pm_deg" in margins for name in parts):
        margins[figure] = min(margins[f"{name}_pm_deg"] for name in parts)
    return margins, crossings, undecided


# COMMAND
def run(folder, header, netlist, gain_code=None):
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ValueError(f"no file {path}")
    cells = folder / "probed.spice"
    probed = insert_probes(Path(netlist).read_text())
    cells.write_text(probed)
    (folder / "loop.sp").write_text(deck(header, cells.name, mos_devices(probed), gain_code))
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.M | re.I):
        raise ValueError(f"ngspice failed on {folder / 'loop.sp'} (see loop.log)")
    return figures(folder, done.stdout)


def main(argv=None):
    ap = argparse.ArgumentParser(description="phase margins of bridge_pga's loops by Tian probes")
    ap.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--gain-code", default=os.environ.get("SIGNOFF_GAIN_CODE"))
    a = ap.parse_args(argv)
    for name in ("folder", "header", "netlist"):
        if not getattr(a, name):
            print(f"loop: no {name} (SIGNOFF_{name.upper() if name != 'folder' else 'DIR'} is not set)")
            return 2
    try:
        margins, crossings, undecided = run(a.folder, a.header, a.netlist, a.gain_code)
    except ValueError as error:
        print(f"loop: {error}: no figure")
        return 1
    for name, value in margins.items():
        print(f"{name} = {value:.6g}")
    for name, value in crossings.items():
        print(f"{name}_crossing_hz = {value:.6g}")
    for name, why in undecided.items():
        print(f"loop {name}: {why}: no figure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
