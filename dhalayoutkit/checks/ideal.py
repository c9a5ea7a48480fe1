import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dhalayoutkit import tech

# KIT DEVICES
MOS = {kind.model: kind for kind in tech.MOS.values()}
RES = tech.PASSIVES["res_xhigh_po"].model
MIM = tech.PASSIVES["cap_mim_m3_1"].model
PINS = {**{model: 4 for model in MOS}, RES: 3, MIM: 2}
# the parameters each kit subcircuit takes, and ngspice's instance multiplier m
PARAMS = {
    **{model: {"w", "l", "nf", "m", "mult", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}
       for model in MOS},
    RES: {"w", "l", "m", "mult"},
    MIM: {"w", "l", "m", "mult"},
}
COUNTS = ("nf", "m", "mult")

IDEAL = {
    "v": "voltage source", "i": "current source", "e": "controlled source",
    "f": "controlled source", "g": "controlled source", "h": "controlled source",
    "b": "behavioural source", "r": "resistor", "c": "capacitor", "l": "inductor",
    "k": "inductor coupling", "d": "diode",
}
BEHAVIOUR = re.compile(r"(?<![\w.])[vi]\s*\(|\{", re.I)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}


@dataclass
class Instance:
    name: str
    line: int
    nodes: list
    model: str
    params: dict            # name (lower case) to its text


@dataclass
class Subckt:
    name: str
    ports: list
    line: int
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    subckts: dict           # lower-case name to Subckt
    findings: list

    def tops(self) -> list:
        """The subcircuits that no instance of the text calls."""
        called = {inst.model.lower() for s in self.subckts.values() for inst in s.instances}
        return [s for key, s in self.subckts.items() if key not in called]


def number(text: str) -> float:
    """A SPICE number with its scale suffix; anything else is refused."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(text)
    value = float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


# CARDS
def cards(text: str) -> tuple:
    """(first line number, card) with continuations joined, comments and blank lines dropped."""
    found, findings = [], []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                findings.append(f"line {line_number}: a continuation with no card before it")
                continue
            start, card = found[-1]
            found[-1] = (start, f"{card} {line[1:].strip()}")
            continue
        found.append((line_number, line))
    return found, findings


def read(text: str) -> Netlist:
    listed, findings = cards(text)
    subckts, loose = {}, []
    current = None
    for line, card in listed:
        tokens = card.split()
        head = tokens[0].lower()
        where = f"line {line}"
        if head == ".subckt":
            if current is not None:
                findings.append(f"{where}: .subckt inside subckt {current.name}")
                continue
            ports = []
            for token in tokens[2:]:
                if "=" in token:
                    break
                ports.append(token)
            if len(tokens) < 2 or "=" in tokens[1]:
                findings.append(f"{where}: .subckt without a name")
                continue
            bad = [t for t in tokens[2 + len(ports):] if not re.fullmatch(r"[^=]+=[^=]+", t)]
            if bad:
                findings.append(f"{where}: .subckt {tokens[1]} parameter {bad[0]!r} is not name=value")
            current = Subckt(tokens[1], ports, line)
            if tokens[1].lower() in subckts:
                findings.append(f"{where}: subckt {tokens[1]} is defined twice")
            subckts[tokens[1].lower()] = current
        elif head == ".ends":
            if current is None:
                findings.append(f"{where}: .ends without .subckt")
            elif len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != current.name.lower()):
                findings.append(f"{where}: '{card}' does not close subckt {current.name}")
            current = None
        elif head.startswith("."):
            findings.append(f"{where}: card {tokens[0]} is not one this check reads")
        else:
            instance, problems = parse_instance(tokens, line)
            findings += [f"{where}: {tokens[0]}: {problem}" for problem in problems]
            if instance is None:
                continue
            if current is None:
                findings.append(f"{where}: {tokens[0]} is outside every .subckt")
                loose.append(instance)
            else:
                current.instances.append(instance)
    if current is not None:
        findings.append(f"line {current.line}: subckt {current.name} has no .ends")
    if not listed:
        findings.append("the netlist is empty")
    elif not subckts:
        findings.append("the netlist holds no .subckt")

    netlist = Netlist(subckts, findings)
    for inst in loose + [inst for s in subckts.values() for inst in s.instances]:
        findings += [f"line {inst.line}: {inst.name}: {problem}" for problem in called(inst, subckts)]
    return netlist


def parse_instance(tokens: list, line: int) -> tuple:
    """An X instance and the problems of its card; no instance for any other element."""
    name, rest = tokens[0], tokens[1:]
    letter = name[0].lower()
    if letter != "x":
        what = IDEAL.get(letter)
        if what:
            return None, [f"ideal {what}"]
        return None, [f"element {name[0]} is not a kit subcircuit"]

    problems = []
    if BEHAVIOUR.search(" ".join(rest)):
        problems.append("behavioural expression in its values")
    split = next((k for k, token in enumerate(rest) if "=" in token), len(rest))
    positional, assigned = rest[:split], rest[split:]
    if not positional:
        return None, problems + ["no subckt name"]
    params = {}
    for token in assigned:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            problems.append(f"parameter {token!r} is not name=value")
        elif key.lower() in params:
            problems.append(f"parameter {key} is given twice")
        else:
            params[key.lower()] = value
    return Instance(name, line, positional[:-1], positional[-1], params), problems


# CALLED SUBCIRCUITS
def called(inst: Instance, subckts: dict) -> list:
    model = inst.model.lower()
    if model in PINS:
        if len(inst.nodes) != PINS[model]:
            return [f"{len(inst.nodes)} nodes on {model}, which has {PINS[model]}"]
        return sizes(inst, model)
    if model in subckts:
        ports = len(subckts[model].ports)
        problems = [f"{len(inst.nodes)} nodes on subckt {inst.model}, which has {ports}"
                    ] if len(inst.nodes) != ports else []
        for key, text in inst.params.items():
            try:
                number(text)
            except ValueError:
                problems.append(f"{key}={text} is not a number")
        return problems
    return [f"subckt {inst.model} is neither a kit device of the block nor defined here"]


def sizes(inst: Instance, model: str) -> list:
    problems, values = [], {}
    for key, text in inst.params.items():
        if key not in PARAMS[model]:
            problems.append(f"{model} takes no parameter {key}")
            continue
        try:
            values[key] = number(text)
        except ValueError:
            problems.append(f"{key}={text} is not a number")
    for key in ("w", "l"):
        if key not in inst.params:
            problems.append(f"no {key}")
    for key in COUNTS:
        value = values.get(key, 1.0)
        if not (value.is_integer() and value >= 1):
            problems.append(f"{key}={inst.params[key]} is not a whole number of at least 1")
    if "w" not in values or "l" not in values:
        return problems

    if model in MOS:
        kind = MOS[model]
        problems += within(kind.name, "l", values["l"], kind.l_min, kind.l_max)
        nf = values.get("nf", 1.0)
        if nf.is_integer() and nf >= 1:
            problems += within(kind.name, "finger width w/nf", values["w"] / nf, kind.w_min, kind.w_max)
    elif model == RES:
        width = on_grid("w", values["w"])
        if isinstance(width, str):
            problems.append(width)
        elif width not in tech.RES_WIDTHS:
            listed = ", ".join(f"{tech.um(w):g}" for w in tech.RES_WIDTHS)
            problems.append(f"w = {values['w']:g} um is not a width of the kit's resistor ({listed} um)")
        problems += within("res_xhigh_po", "l", values["l"], tech.RES_L_MIN, tech.RES_L_MAX)
    else:
        for key in ("w", "l"):
            problems += within("cap_mim_m3_1", key, values[key], tech.CAPM_MIN, tech.CAPM_MAX)
    return problems


def on_grid(what: str, value_um: float):
    """The length in nm, or the problem when it is off the grid."""
    try:
        return tech.to_nm(value_um)
    except ValueError:
        return f"{what} = {value_um:.6g} um is off the {tech.GRID} nm grid"


def within(device: str, what: str, value_um: float, low: int, high: int) -> list:
    nm = on_grid(what, value_um)
    if isinstance(nm, str):
        return [nm]
    if low <= nm <= high:
        return []
    return [f"{what} = {value_um:.6g} um is outside {device}'s {tech.um(low):g} to {tech.um(high):g} um"]


def check(text: str) -> list:
    return read(text).findings


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dhalayoutkit.checks.ideal",
                                     description="ideal elements, unknown subcircuits and kit "
                                     "device sizes of a block's SPICE netlist")
    parser.add_argument("netlist", help="the block's written netlist")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    if not path.is_file():
        print(f"{path}: no such file", file=sys.stderr)
        return 2
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"{path}: unreadable: {error}", file=sys.stderr)
        return 2

    findings = check(text)
    for finding in findings:
        print(f"{path}: {finding}")
    print(f"ideal_findings = {len(findings)}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
