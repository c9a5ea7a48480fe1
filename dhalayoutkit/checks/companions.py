import argparse
import ast
import math
import operator
import re
import sys
from pathlib import Path

from dhalayoutkit import tech
from dhalayoutkit.checks import ideal

# A companion is a resistor from its own net to ground whose voltage drives a
# transconductance of 1/R across one body's inner nets t1 and t2.
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*\{(.+)\}$", re.I)
RESISTOR = re.compile(r"^(r\w+)\s+(\S+)\s+0\s+\{(\w+)\}$", re.I)
TRANSCONDUCTANCE = re.compile(r"^(g\w+)\s+(\S+)\.t1\s+(\S+)\.t2\s+(\S+)\s+0\s+\{1/(\w+)\}$", re.I)
INSTANCE = "xdut"                # the block's instance in every bench

# VALUES
# A companion's value is an expression in the kit's sheet resistance and poly CD,
# which a corner sets; it must equal the kit's body at zero bias at each trial pair.
SHEET, POLYCD = "sw_sky130_fd_pr__res_xhigh_po_rs", "sw_polycd"
TRIALS = ((2000.0, 0.0), (2300.0, 0.012), (1700.0, -0.01))
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg}


def kit_body(w, l, sheet, polycd):
    narrow, slope = tech.RES_MODEL_NARROW
    width = w - tech.RES_MODEL_WIDTH_CUT + 2 * polycd - slope * max(narrow - w, 0.0)
    return sheet * (l - tech.RES_MODEL_LENGTH_CUT) / width


def evaluate(expression, names):
    """An arithmetic expression of numbers, the given names and max(); anything else fails."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "max"
                and len(node.args) == 2 and not node.keywords):
            return max(value(node.args[0]), value(node.args[1]))
        raise ValueError(f"{expression!r} holds {ast.dump(node)[:40]}, which a value may not")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise ValueError(f"{expression!r} is not an expression") from None
    try:
        result = value(tree.body)
    except ZeroDivisionError:
        raise ValueError(f"{expression!r} divides by zero") from None
    if not math.isfinite(result):
        raise ValueError(f"{expression!r} is not finite")
    return result


def bodies(text: str, instance: str) -> dict:
    """Hierarchical name (under `instance`) of every res_xhigh_po body in the netlist's
    one top subcircuit, to its (w, l) text; an unreadable netlist fails."""
    netlist = ideal.read(text)
    if netlist.findings:
        raise ValueError("the netlist does not read: " + "; ".join(netlist.findings[:3]))
    tops = netlist.tops()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top subcircuits in the netlist, not one")
    found = {}

    def walk(subckt, path, depth):
        if depth > 20:
            raise ValueError(f"subcircuits nest deeper than 20 at {path}")
        for inst in subckt.instances:
            name = f"{path}.{inst.name.lower()}"
            model = inst.model.lower()
            if model == ideal.RES:
                found[name] = (inst.params.get("w"), inst.params.get("l"))
            elif model in netlist.subckts:
                walk(netlist.subckts[model], name, depth + 1)

    walk(tops[0], instance.lower(), 0)
    return found


def companions(text: str) -> tuple:
    """The body each companion serves to its value parameter, and the parameters'
    expressions; a line of another form, a transconductance whose control is no
    companion resistor, or a reciprocal of another value fails."""
    params, resistors, found = {}, {}, {}
    lines = [line.strip() for line in text.splitlines()]
    for number, line in enumerate(lines, 1):
        if not line or line.startswith("*"):
            continue
        if hit := PARAM.match(line):
            if hit[1].lower() in params:
                raise ValueError(f"line {number}: {hit[1]} is set twice")
            params[hit[1].lower()] = hit[2]
        elif hit := RESISTOR.match(line):
            if hit[2].lower() in resistors:
                raise ValueError(f"line {number}: a second companion resistor on {hit[2]}")
            resistors[hit[2].lower()] = hit[3].lower()
        elif not TRANSCONDUCTANCE.match(line):
            raise ValueError(f"line {number}: not a companion line: {line!r}")
    for number, line in enumerate(lines, 1):
        hit = TRANSCONDUCTANCE.match(line)
        if not hit:
            continue
        body, other, control, value = hit[2].lower(), hit[3].lower(), hit[4].lower(), hit[5].lower()
        if body != other:
            raise ValueError(f"line {number}: {hit[1]} spans two bodies, {body} and {other}")
        if control not in resistors:
            raise ValueError(f"line {number}: {hit[1]} is driven by {control}, which no companion resistor holds")
        if resistors.pop(control) != value:
            raise ValueError(f"line {number}: {hit[1]} is not 1/R of the resistor that drives it")
        if value not in params:
            raise ValueError(f"line {number}: {hit[1]} takes {value}, which no .param sets")
        if body in found:
            raise ValueError(f"line {number}: a second companion on {body}")
        found[body] = value
    if resistors:
        raise ValueError(f"{len(resistors)} companion resistors drive nothing: {sorted(resistors)[:3]}")
    return found, params


def check(netlist_text: str, companion_text: str, instance: str = INSTANCE) -> list:
    """Every body has exactly one companion of its own value, and every companion a body."""
    drawn = bodies(netlist_text, instance)
    served, params = companions(companion_text)
    findings = [f"{body}: no noise companion" for body in sorted(set(drawn) - set(served))]
    findings += [f"{body}: a companion with no body in the netlist" for body in sorted(set(served) - set(drawn))]
    for body in sorted(set(drawn) & set(served)):
        w, l = drawn[body]
        if w is None or l is None:
            findings.append(f"{body}: the body has no w or l")
            continue
        text = params[served[body]]
        for sheet, polycd in TRIALS:
            want = kit_body(ideal.number(w), ideal.number(l), sheet, polycd)
            have = evaluate(text, {SHEET: sheet, POLYCD: polycd})
            if abs(have / want - 1) > 1e-9:
                findings.append(f"{body}: the companion reads {have:.6g} Ohm where the body is "
                                f"{want:.6g} Ohm (sheet {sheet:g}, polycd {polycd:g})")
                break
    return findings


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dhalayoutkit.checks.companions",
                                     description="one noise companion of the right value on every "
                                     "res_xhigh_po body of the block")
    parser.add_argument("netlist")
    parser.add_argument("companions")
    args = parser.parse_args(argv)
    texts = []
    for name in (args.netlist, args.companions):
        path = Path(name)
        if not path.is_file():
            print(f"{path}: no such file", file=sys.stderr)
            return 2
        texts.append(path.read_text())
    try:
        findings = check(*texts)
        count = len(bodies(texts[0], INSTANCE))
    except ValueError as error:
        print(f"companions: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(f"{args.companions}: {finding}")
    print(f"bodies = {count}")
    print(f"companion_findings = {len(findings)}")
    return 1 if findings or count == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
