"""SPICE writer: subcircuits of kit devices, written from descriptions.

Form as signoff simulates it (ngspice, `set ngbehavior=hsa`): W is the total
width of all fingers, nf the finger count, m the multiplier. Junction areas and
perimeters follow the drawn source/drain strip width of devices/mos.py's
rules (tech.LICON_GATE_S + tech.LICON + tech.LICON_GATE_S), computed here from
the description, not read from the layout.
"""

from . import tech
from .cell import Description


def fmt(value: float) -> str:
    """A number as SPICE reads it, in um, without float noise."""
    return f"{round(value, 6):g}"


def sd_strip_um() -> float:
    return tech.um(tech.LICON_GATE_S + tech.LICON + tech.LICON_GATE_S)


def junctions(d: Description) -> dict:
    """as, ad, ps, pd of one instance (um2, um), from the strip count of each terminal."""
    nf = d.fingers
    strips = nf + 1
    first = (strips + 1) // 2          # strips 0, 2, 4, ... carry the first terminal
    second = strips // 2
    n_s, n_d = (first, second) if d.first_terminal == "S" else (second, first)
    sd = sd_strip_um()
    return {
        "as": n_s * sd * d.w, "ad": n_d * sd * d.w,
        "ps": 2 * n_s * (d.w + sd), "pd": 2 * n_d * (d.w + sd),
    }


def finger_sums(islands: list, w: float, key) -> dict:
    """nf, ad, as, pd, ps of each device of a drawn row, keyed by key(gate, left, right).

    islands: (gate nets, strip nets) of each continuous diffusion, left to
    right, one strip more than gates; key returns (drain, gate, source). A
    strip between two gates gives each of them half its area and perimeter;
    the first and last strip of an island belong to their one gate.
    """
    sd = sd_strip_um()
    found = {}
    for gates, strips in islands:
        for i, gate in enumerate(gates):
            left, right = strips[i], strips[i + 1]
            k = key(gate, left, right)
            rec = found.setdefault(k, {"nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            rec["nf"] += 1
            for j, net in ((i, left), (i + 1, right)):
                share = 1.0 if j in (0, len(strips) - 1) else 0.5
                side = "d" if net == k[0] else "s"
                rec["a" + side] += share * sd * w
                rec["p" + side] += share * 2 * (w + sd)
    return found


def mos_line(inst: str, d: Description, drain: str, gate: str, source: str, bulk: str) -> str:
    j = junctions(d)
    return (f"X{inst} {drain} {gate} {source} {bulk} {d.kind.model} "
            f"w={fmt(d.w * d.fingers)} l={fmt(d.l)} nf={d.fingers} m={d.multiplier} "
            f"ad={fmt(j['ad'])} as={fmt(j['as'])} pd={fmt(j['pd'])} ps={fmt(j['ps'])}")


def subckt(name: str, ports: list, lines: list, comment: str = "") -> str:
    head = f"* {comment}\n" if comment else ""
    body = "\n".join(lines)
    return f"{head}.subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"
