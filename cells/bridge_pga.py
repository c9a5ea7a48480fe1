import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dhalayoutkit import Description
from dhalayoutkit import netlist as spice
from dhalayoutkit import tech as T
from dhalayoutkit.devices.mim import mim_line
from dhalayoutkit.devices.res import res_line

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "study" / "sizes.toml"
NAME = "bridge_pga"
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "G2", "G1", "G0"]
HALVES = (("p", "INP", "OUTP"), ("n", "INN", "OUTN"))

PFET, NFET, NATIVE = "pfet_01v8_lvt", "nfet_01v8_lvt", "nfet_03v3_nvt"
RES, MIM = "res_xhigh_po", "cap_mim_m3_1"

# RESISTOR UNIT
# One res_xhigh_po unit makes both arrays: an Rs conductance unit is RS_SERIES
# units with its switch in the middle, and Rf is RF_SERIES units.
UNIT_W = 1.41
HEAD_OHM = 188.2                 # one head at w = 1.41 um, as the study cell's lxhp
SHEET_OHM = 2000.0
POLY_CD = T.RES_MODEL_WIDTH_CUT / 2             # the model's width offset, per side
RS_SERIES = 6
RF_SERIES = 4

# Rs array: units 1, 2-3, 4-7, 8-15 join at codes 1, 2, 3 and 4 (1:3:7:15)
RS_GROUPS = (1, 2, 4, 8)

# SUPPORT CIRCUITS
# The sizes below are the block's own: the constant-gm reference, its copies,
# the cascode gate, the CMFB amplifier and the decoder's gates.
REF_K = 4                        # RPB is K units of RPA
REF_P = Description(PFET, 2, 4)              # RPA, one unit
REF_N = Description(NFET, 8, 4)              # RNA and RNB
REF_R = Description(RES, 0.69, 26.5)
START_PULL = Description(PFET, 0.42, 20)     # always on, a weak pull-up
START_SENSE = Description(NFET, 5, 0.5, 4)
START_KICK = Description(NFET, 0.42, 1)      # the start-up device
VCAS_R = Description(RES, 0.69, 45)          # the cascode gate, about 0.15 V at the reference current
CM_PAIR = Description(NFET, 2, 1, 2)         # on X and O themselves
CM_MIRROR = Description(PFET, 16, 2, 4)       # wide for a low VSG: CA1's room at sf, -40 C, 1.4 V
CM_SHIFT = Description(NATIVE, 0.42, 0.9)    # native follower from the amplifier to MC's gates
CM_SHIFT_UNITS = 8               # its sink, in reference units
# MC, strongly inverted for matching; three fingers keep its gate, and so the
# amplifier's output, low enough for the mirror at fs, 125 C
CM_SOURCE = Description(PFET, 8, 8, 3)
LOAD_SHARE = 0.75                # the loads' fixed current over M3's; the CMFB sources the rest
SOURCE_LIMIT = 3                 # the CMFB source's most current over its nominal
MCL_AREA = 3                     # MCL's W and L over the mirror's
CM_CAP = Description(MIM, 30, 30)
OUT_CAP = Description(MIM, 30, 30)
OUT_CAPS = 2                     # MIM units from each output to VSS
LOGIC_N = Description(NFET, 1, 0.15)
LOGIC_P = Description(PFET, 2, 0.35)
PX_REPLICA = 8                   # the X source's replica is 1/8 of it

GRID_UM = T.GRID / 1000


def snap(value_um: float) -> float:
    """A length on the manufacturing grid, nearest."""
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def body_ohm(length_um: float, width_um: float = UNIT_W) -> float:
    """Nominal resistance of one body, heads included (study cell's lxhp, inverted)."""
    eff = width_um - 2 * POLY_CD
    return SHEET_OHM * (length_um - T.RES_MODEL_LENGTH_CUT) / eff + 2 * HEAD_OHM / (width_um - 2 * POLY_CD + 1.41)


def unit_length(ohm: float, width_um: float = UNIT_W) -> float:
    eff = width_um - 2 * POLY_CD
    return snap((ohm - 2 * HEAD_OHM / (width_um - 2 * POLY_CD + 1.41)) * eff / SHEET_OHM + T.RES_MODEL_LENGTH_CUT)


@dataclass(frozen=True)
class Sizes:
    cell: dict
    choices: dict

    @classmethod
    def load(cls, path=SIZES):
        data = tomllib.loads(Path(path).read_text())
        for table in ("cell", "choices"):
            if table not in data:
                raise ValueError(f"{path}: no [{table}] table")
        for key, value in {**data["cell"], **data["choices"]}.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise ValueError(f"{path}: {key} is {value}")
        if data["choices"].get("scheme") != "rs":
            raise ValueError(f"{path}: the block draws the Rs switched scheme, not {data['choices'].get('scheme')!r}")
        return cls(data["cell"], data["choices"])

    def __getitem__(self, key):
        if key in self.cell:
            return self.cell[key]
        return self.choices[key]


# DEVICES OF THE HALVES
def fingers(total_um: float, count: int) -> float:
    return snap(total_um / count)


def half_devices(s: Sizes) -> dict:
    """The half's devices from the sizes: cell w are per finger, vector w total."""
    return {
        "m1": Description(PFET, snap(s["w1"]), snap(s["l1"]), int(s["nf1"])),
        "md": Description(NFET, snap(s["wd"]), snap(s["ld"]), int(s["nfd"])),
        "m2": Description(NFET, snap(s["w2"]), snap(s["l2"]), int(s["nf2"])),
        "m4": Description(NATIVE, snap(s["w4"]), snap(s["l4"]), int(s["nf4"])),
        "mx": Description(PFET, snap(s["wx"]), snap(s["lx"]), int(s["nfx"])),
        "ml": Description(PFET, snap(s["wl"]), snap(s["ll"]), int(s["nfl"])),
        "sw": Description(PFET, fingers(s["switch_w"], 4), snap(s["switch_l"]), 4),
    }


def resistor_unit(s: Sizes) -> Description:
    return Description(RES, UNIT_W, unit_length(s["rs_unit_ohm"] / RS_SERIES))


def currents(s: Sizes) -> dict:
    """The currents the reference must copy (A). Rf carries no shift current here."""
    i1, i2 = s["i1"], s["i2"]
    return {"i1": i1, "ix": i1 + i2, "iref": i1 / 4}


def scaled(d: Description, ratio: float) -> Description:
    """d with its finger width scaled by ratio, same L and fingers."""
    return Description(d.device, snap(d.w * ratio), d.l, d.fingers)


# NETLIST
class Lines:
    def __init__(self):
        self.lines = []
        self.bodies = []        # (instance, description) of every res_xhigh_po

    def mos(self, inst, d, drain, gate, source, bulk):
        self.lines.append(spice.mos_line(inst, d, drain, gate, source, bulk))

    def res(self, inst, d, a, b, body="VSS"):
        self.lines.append(res_line(inst, d, a, b, body))
        self.bodies.append((f"X{inst}", d))

    def cap(self, inst, d, top, bot):
        self.lines.append(mim_line(inst, d, top, bot))

    def comment(self, text):
        self.lines.append(f"* {text}")


def halves(n: Lines, s: Sizes, dev: dict, unit: Description):
    alpha = int(s["alpha"])
    well_x = int(s["well_x"])
    for h, inp, out in HALVES:
        x, d, c = f"x{h}", f"d{h}", f"c{h}"
        n.comment(f"HALF {h.upper()}")
        n.mos(f"M1{h}", dev["m1"], d, inp, x, x if well_x else "VDD")
        n.mos(f"MD{h}", dev["md"], d, "pbd", "VSS", "VSS")
        n.mos(f"MX{h}", dev["mx"], x, "pbx", "VDD", "VDD")
        n.mos(f"M2{h}", dev["m2"], x, d, "VSS", "VSS")
        for k in range(1, alpha + 1):
            n.mos(f"M3{h}{k}", dev["m2"], c, d, "VSS", "VSS")
        for k in range(1, alpha + 1):
            n.mos(f"M4{h}{k}", dev["m4"], out, "vcas", c, "VSS")
        n.mos(f"ML{h}", dev["ml"], out, "pbl", "VDD", "VDD")
        for k in range(1, OUT_CAPS + 1):
            n.cap(f"CO{h}{k}", OUT_CAP, out, "VSS")
        nodes = [out] + [f"rf{h}{k}" for k in range(1, RF_SERIES)] + [x]
        for k in range(RF_SERIES):
            n.res(f"RF{h}{k + 1}", unit, nodes[k], nodes[k + 1])


def rs_array(n: Lines, dev: dict, unit: Description):
    n.comment("RS ARRAY: 15 conductance units, each switch between its two halves")
    half = RS_SERIES // 2
    j = 0
    for group, count in enumerate(RS_GROUPS, start=1):
        for _ in range(count):
            j += 1
            a = ["xp"] + [f"rs{j}a{k}" for k in range(1, half)] + [f"rs{j}s"]
            b = [f"rs{j}t"] + [f"rs{j}b{k}" for k in range(1, half)] + ["xn"]
            for k in range(half):
                n.res(f"RS{j}A{k + 1}", unit, a[k], a[k + 1])
            n.mos(f"SW{j}", dev["sw"], f"rs{j}s", f"swb{group}", f"rs{j}t", "VDD")
            for k in range(half):
                n.res(f"RS{j}B{k + 1}", unit, b[k], b[k + 1])


DECODER = "bridge_pga_decoder"
DECODER_PORTS = ["G2", "G1", "G0", "SWB1", "SWB2", "SWB3", "SWB4", "VDD", "VSS"]


def switches_on(code: int) -> tuple:
    """Which switch groups conduct at a gain code: group k from code k up, 24 dB above 4."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 7:
        raise ValueError(f"a gain code is a whole number 0 to 7, not {code!r}")
    return tuple(code >= k for k in range(1, len(RS_GROUPS) + 1))


def decoder() -> str:
    """SWB1..SWB4 low (switch on) from codes 1, 2, 3 and 4 up: static CMOS gates."""
    n = Lines()
    P, N = LOGIC_P, LOGIC_N
    n.comment("SWB1 = NOR3(G2, G1, G0)")
    n.mos("A1", P, "a1", "G2", "VDD", "VDD")
    n.mos("A2", P, "a2", "G1", "a1", "VDD")
    n.mos("A3", P, "SWB1", "G0", "a2", "VDD")
    for k, g in enumerate(("G2", "G1", "G0"), start=4):
        n.mos(f"A{k}", N, "SWB1", g, "VSS", "VSS")
    n.comment("SWB2 = NOR2(G2, G1)")
    n.mos("B1", P, "b1", "G2", "VDD", "VDD")
    n.mos("B2", P, "SWB2", "G1", "b1", "VDD")
    n.mos("B3", N, "SWB2", "G2", "VSS", "VSS")
    n.mos("B4", N, "SWB2", "G1", "VSS", "VSS")
    n.comment("SWB3 = NOT(G2 + G1 G0)")
    n.mos("C1", P, "c1", "G2", "VDD", "VDD")
    n.mos("C2", P, "SWB3", "G1", "c1", "VDD")
    n.mos("C3", P, "SWB3", "G0", "c1", "VDD")
    n.mos("C4", N, "SWB3", "G2", "VSS", "VSS")
    n.mos("C5", N, "SWB3", "G1", "c2", "VSS")
    n.mos("C6", N, "c2", "G0", "VSS", "VSS")
    n.comment("SWB4 = NOT(G2)")
    n.mos("D1", P, "SWB4", "G2", "VDD", "VDD")
    n.mos("D2", N, "SWB4", "G2", "VSS", "VSS")
    return spice.subckt(DECODER, DECODER_PORTS, n.lines,
                        comment=f"{DECODER}: the gain decoder of {NAME}")


def reference(n: Lines, s: Sizes, dev: dict):
    i = currents(s)
    n.comment("REFERENCE: constant gm, RPB's source through RREF to VDD, its well at its source")
    n.mos("RPA", REF_P, "pb", "pb", "VDD", "VDD")
    n.mos("RPB", Description(PFET, REF_P.w, REF_P.l, REF_K), "nb", "pb", "rsrc", "rsrc")
    rref = reference_resistor(s)
    nodes = ["VDD"] + [f"rr{k}" for k in range(1, len(rref))] + ["rsrc"]
    for k, d in enumerate(rref):
        n.res(f"RREF{k + 1}", d, nodes[k], nodes[k + 1])
    n.mos("RNA", REF_N, "nb", "nb", "VSS", "VSS")
    n.mos("RNB", REF_N, "pb", "nb", "VSS", "VSS")
    n.comment("START-UP: su is high while nb is low, and RSK pulls pb down into nb")
    n.mos("RSP", START_PULL, "su", "VSS", "VDD", "VDD")
    n.mos("RSS", START_SENSE, "su", "nb", "VSS", "VSS")
    n.mos("RSK", START_KICK, "pb", "su", "nb", "VSS")
    n.comment("BIAS: M1's sink, the X source, the cascode gate")
    n.mos("BP1", Description(PFET, REF_P.w, REF_P.l, round(i["i1"] / i["iref"])), "pbd", "pb", "VDD", "VDD")
    n.mos("BN1", dev["md"], "pbd", "pbd", "VSS", "VSS")
    replica = Description(PFET, dev["mx"].w, dev["mx"].l, dev["mx"].fingers // PX_REPLICA)
    ratio = i["ix"] * replica.fingers / dev["mx"].fingers / i["iref"]
    n.mos("BN2", scaled(REF_N, ratio), "pbx", "nb", "VSS", "VSS")
    n.mos("BP2", replica, "pbx", "pbx", "VDD", "VDD")
    load = Description(PFET, dev["ml"].w, dev["ml"].l, 1)
    ratio = LOAD_SHARE * s["alpha"] * s["i2"] / dev["ml"].fingers / i["iref"]
    n.mos("BN4", scaled(REF_N, ratio), "pbl", "nb", "VSS", "VSS")
    n.mos("BP4", load, "pbl", "pbl", "VDD", "VDD")
    n.mos("BP3", REF_P, "vcas", "pb", "VDD", "VDD")
    # The native cascode's VGS runs from -0.17 to -0.03 V over the grid while the
    # reference current rises with temperature; the two keep M3's drain near 0.25 V.
    n.res("RVC", VCAS_R, "vcas", "VSS")


def cmfb(n: Lines, s: Sizes, dev: dict):
    n.comment("CMFB: an nfet differential difference pair on X and O, a pfet mirror, pfet sources at c")
    # The pairs sense X and O directly: X runs from 0.58 V (fs, 125 C, 1.4 V) to
    # 1.19 V (sf, -40 C, 1.4 V), and an nfet pair's tail follows it down by one VGS.
    n.mos("CTA", REF_N, "cta", "nb", "VSS", "VSS")
    n.mos("CTB", REF_N, "ctb", "nb", "VSS", "VSS")
    n.mos("CA1", CM_PAIR, "cl", "OUTP", "cta", "VSS")
    n.mos("CA2", CM_PAIR, "cmo", "xp", "cta", "VSS")
    n.mos("CB1", CM_PAIR, "cl", "OUTN", "ctb", "VSS")
    n.mos("CB2", CM_PAIR, "cmo", "xn", "ctb", "VSS")
    n.mos("CN1", CM_MIRROR, "cl", "cl", "VDD", "VDD")
    n.mos("CN2", CM_MIRROR, "cmo", "cl", "VDD", "VDD")
    n.cap("CC", CM_CAP, "cmo", "VDD")
    # the follower lifts the amplifier's output above the pairs' tails by its VGS,
    # which keeps CA2 and CB2 in saturation at sf, -40 C, 1.4 V
    n.mos("CF", CM_SHIFT, "VDD", "cmo", "cmfb", "VSS")
    n.mos("CS", scaled(REF_N, CM_SHIFT_UNITS), "cmfb", "nb", "VSS", "VSS")
    # MC's current is capped by MCL, in triode below its cap: with M3 starved at
    # start-up an uncapped MC would hold c up against it, a second operating point.
    # MC carries about 1.7 times its nominal at tt, 27 C: a cap of 2.5 left MCL at
    # its knee at fs, -40 C, setting MC's current in place of the CMFB; a cap of 3.5
    # (MC at two fingers) left the block unstarted at the end of the startup
    # bench's record at ss, 27 C, 1.6 V.
    nominal = (1 - LOAD_SHARE) * s["alpha"] * s["i2"]
    cap = scaled(REF_P, SOURCE_LIMIT * nominal / currents(s)["iref"])
    # MCL's VTH moves the CMFB's correction unequally between the halves, so it is
    # drawn at three times that W and L: the same cap with a ninth of the variance
    cap = Description(cap.device, snap(MCL_AREA * cap.w), MCL_AREA * cap.l, cap.fingers)
    for h, _, _ in HALVES:
        n.mos(f"MC{h}", CM_SOURCE, f"c{h}", "cmfb", f"mc{h}", "VDD")
        n.mos(f"MCL{h}", cap, f"mc{h}", "pb", "VDD", "VDD")


def reference_resistor(s: Sizes) -> list:
    """RREF: two bodies of 0.69 x 26.5 um, 167 kOhm, which set the reference near i1/4 at tt."""
    return [REF_R] * 2


def block_lines(s: Sizes) -> Lines:
    dev = half_devices(s)
    unit = resistor_unit(s)
    n = Lines()
    halves(n, s, dev, unit)
    rs_array(n, dev, unit)
    n.comment("DECODER")
    n.lines.append(f"XDEC G2 G1 G0 swb1 swb2 swb3 swb4 VDD VSS {DECODER}")
    reference(n, s, dev)
    cmfb(n, s, dev)
    return n


def netlist(s: Sizes) -> str:
    return decoder() + spice.subckt(NAME, PORTS, block_lines(s).lines,
                                    comment=f"{NAME}: written by cells/bridge_pga.py from study/sizes.toml")


# NOISE COMPANIONS
# ngspice gives the res_xhigh_po body no thermal noise. Beside each body a bench
# places a plain resistor of the body's value whose noise voltage drives 1/R
# across the body's inner nets t1 and t2: 4kT/R into the body, and no load.
# The value is the kit's body at zero bias, with the corner's sheet resistance
# and poly CD, flat in temperature as ngspice simulates the body.
INSTANCE = "xdut"                # the block's instance in every bench
COMPANIONS = f"{NAME}_companions.sp"


def body_parameter(d: Description) -> str:
    return f"rbody_w{spice.fmt(d.w).replace('.', 'p')}_l{spice.fmt(d.l).replace('.', 'p')}"


def body_expression(d: Description) -> str:
    """The kit's zero-bias body resistance of d, in its own global parameters."""
    w, l = spice.fmt(d.w), spice.fmt(d.l)
    narrow, slope = T.RES_MODEL_NARROW
    return (f"sw_sky130_fd_pr__res_xhigh_po_rs*({l}-{T.RES_MODEL_LENGTH_CUT})"
            f"/({w}-{T.RES_MODEL_WIDTH_CUT}+2*sw_polycd-{slope}*max({narrow}-{w},0))")


def companions(s: Sizes) -> str:
    bodies = block_lines(s).bodies
    out = [f"* {NAME}: noise companions of its {len(bodies)} res_xhigh_po bodies, written by "
           f"cells/bridge_pga.py from study/sizes.toml for the instance {INSTANCE}"]
    seen = {}
    for _, d in bodies:
        seen.setdefault(body_parameter(d), d)
    for name, d in seen.items():
        out.append(f".param {name} = {{{body_expression(d)}}}")
    for inst, d in bodies:
        key = inst.lower()
        path = f"{INSTANCE}.{key}"
        out.append(f"rz{key} nz{key} 0 {{{body_parameter(d)}}}")
        out.append(f"gz{key} {path}.t1 {path}.t2 nz{key} 0 {{1/{body_parameter(d)}}}")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="write bridge_pga's schematic")
    ap.add_argument("view", choices=["spice"])
    ap.add_argument("folder", nargs="?", default="build/spice")
    ap.add_argument("--sizes", type=Path, default=SIZES)
    a = ap.parse_args(argv)
    folder = Path(a.folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = Sizes.load(a.sizes)
    (folder / f"{NAME}.spice").write_text(netlist(sizes))
    (folder / COMPANIONS).write_text(companions(sizes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
