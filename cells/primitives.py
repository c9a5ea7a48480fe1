import argparse
import json
import sys
from pathlib import Path

from dhalayoutkit import Description
from dhalayoutkit import tech as T
from dhalayoutkit.composites import mirror as mirrors
from dhalayoutkit.composites import resarray as arrays
from dhalayoutkit.composites.pairs import PairDescription, matched, pair, pair_abutted
from dhalayoutkit.devices.mim import mim, mim_abutted
from dhalayoutkit.devices.mos import mos, mos_abutted
from dhalayoutkit.devices.res import res, res_abutted
from dhalayoutkit.views.lef import write_lef

MOS_SIZES = [
    # device, w per finger (um), l (um), fingers
    ("nfet_01v8_lvt", 0.42, 0.15, 1),      # smallest legal
    ("nfet_01v8_lvt", 1, 0.5, 4),          # middle
    ("nfet_01v8_lvt", 5, 1, 16),           # mirror and M2/M3 units of the block
    ("pfet_01v8_lvt", 0.42, 0.35, 1),      # smallest legal (the specification's L floor)
    ("pfet_01v8_lvt", 2, 0.5, 4),          # middle
    ("pfet_01v8_lvt", 10, 0.35, 40),       # the weak-inversion input device M1
    ("nfet_03v3_nvt", 0.42, 0.5, 1),       # smallest legal
    ("nfet_03v3_nvt", 2, 0.7, 2),          # middle
    ("nfet_03v3_nvt", 5, 0.9, 8),          # the M4 cascode, at the longest L
]

PASSIVE_SIZES = [
    # device, w (um), l (um)
    ("res_xhigh_po", 0.35, 0.51),          # smallest legal
    ("res_xhigh_po", 1.41, 8),             # middle
    ("res_xhigh_po", 2.85, 20),            # largest likely in the gain arrays, about 14 kOhm
    ("cap_mim_m3_1", 1, 1),                # smallest legal (capm.1)
    ("cap_mim_m3_1", 10, 5),               # middle, not square
    ("cap_mim_m3_1", 20, 20),              # largest likely in the block, about 0.8 pF
]

# the kit's two other resistor widths, once each: alone only
RES_WIDTHS = [
    Description("res_xhigh_po", 0.69, 2),
    Description("res_xhigh_po", 5.73, 4),
]

DRAW = {"mos": (mos, mos_abutted), "res": (res, res_abutted), "mim": (mim, mim_abutted)}

# the drawing options, each once, on a small device: alone only
MOS_OPTIONS = [
    Description("nfet_01v8_lvt", 0.42, 0.15, 3, gate_contact="both"),
    Description("pfet_01v8_lvt", 1, 0.35, 2, gate_contact="bottom"),
    Description("nfet_03v3_nvt", 0.42, 0.5, 2, gate_contact="both", first_terminal="D"),
    Description("nfet_01v8_lvt", 0.5, 0.15, 2, multiplier=2),
]


PAIR_SIZES = [
    # device, w per finger (um), l (um), fingers of each device, pattern
    ("nfet_01v8_lvt", 1, 0.5, 8, "ABBABAAB"),
    ("nfet_01v8_lvt", 1, 0.5, 8, "ABBA/BAAB"),
    ("nfet_01v8_lvt", 10, 0.35, 40, "ABBABAAB"),        # the block's input size, n side
    ("nfet_01v8_lvt", 10, 0.35, 40, "ABBA/BAAB"),
    ("pfet_01v8_lvt", 1, 0.35, 8, "ABBABAAB"),
    ("pfet_01v8_lvt", 1, 0.35, 8, "ABBA/BAAB"),
    ("pfet_01v8_lvt", 10, 0.35, 40, "ABBABAAB"),        # the input followers M1, 400 um each
    ("pfet_01v8_lvt", 10, 0.35, 40, "ABBA/BAAB"),
]


# pairs in their guard rings: the n side in a p-tap ring, the p side in an
# n-well ring, and the block's input pair also in an outer p-tap ring
RINGED_PAIRS = [
    PairDescription("nfet_01v8_lvt", 1, 0.5, 8, ring="ptap"),
    PairDescription("nfet_01v8_lvt", 10, 0.35, 40, "ABBA/BAAB", ring="ptap"),
    PairDescription("pfet_01v8_lvt", 1, 0.35, 8, ring="nwell"),
    PairDescription("pfet_01v8_lvt", 10, 0.35, 40, "ABBA/BAAB", sources="split", ring="nwell+ptap"),
]


# unit resistor arrays at two of the kit's widths, taps 1, 3, 7 and 15 (the Rf steps of
# the gain law); about 76 and 71 kOhm a unit, so that the heads' extracted wiring
# stays under half the ratio limit at every tap
RES_ARRAYS = [
    arrays.ArrayDescription(0.69, 24, (1, 3, 7, 15)),
    arrays.ArrayDescription(1.41, 48, (1, 3, 7, 15)),
]


# ratioed cascode mirrors at the block's sizes: M2 to M3 as 1 to alpha with the
# M4 cascodes, 10/1 um mirror units and 10/0.9 um cascode units at 20 uA a unit
MIRRORS = [
    mirrors.MirrorDescription(5, 1, 5, 0.9, (1, 2)),
    mirrors.MirrorDescription(5, 1, 5, 0.9, (1, 4)),
]


def pair_descriptions() -> list:
    return [PairDescription(dev, w, l, f, pattern, sources=sources)
            for sources in ("common", "split") for dev, w, l, f, pattern in PAIR_SIZES] + RINGED_PAIRS


def descriptions() -> list:
    return ([Description(dev, w, l, f) for dev, w, l, f in MOS_SIZES]
            + [Description(dev, w, l) for dev, w, l in PASSIVE_SIZES])


def cells() -> list:
    out = []
    for d in descriptions():
        alone, abutted = DRAW[d.family]
        out.append(alone(d))
        out.append(abutted(d))
    out.extend(mos(d) for d in MOS_OPTIONS)
    out.extend(res(d) for d in RES_WIDTHS)
    for d in pair_descriptions():
        out.append(pair(d))
        out.append(pair_abutted(d))
    for d in RES_ARRAYS:
        out.append(arrays.resarray(d))
        out.append(arrays.resarray_abutted(d))
    for d in MIRRORS:
        out.append(mirrors.mirror(d))
        out.append(mirrors.mirror_abutted(d))
    return out


def matched_sets() -> dict:
    """What the geometry checks hold each composite to: its GDS, matched sets and rings."""
    found = []
    for d in pair_descriptions():
        rings = [{"kind": kind, "pitch_nm": T.to_nm(d.ring_pitch)} for kind in d.ring_kinds]
        for name, abutted in ((d.name, False), (d.name + "_abut", True)):
            entry = {"cell": name, "gds": f"build/gds/{name}.gds", "matched": matched(d, abutted)}
            if rings:
                entry["rings"] = rings
            found.append(entry)
    for d in RES_ARRAYS:
        ring = [{"kind": "ptap", "pitch_nm": T.to_nm(arrays.RING_PITCH)}]
        for name, abutted in ((d.name, False), (d.name + "_abut", True)):
            found.append({"cell": name, "gds": f"build/gds/{name}.gds",
                          "matched": arrays.matched(d, abutted), "rings": ring})
    for d in MIRRORS:
        for name, abutted in ((d.name, False), (d.name + "_abut", True)):
            found.append({"cell": name, "gds": f"build/gds/{name}.gds",
                          "matched": mirrors.matched(d, abutted)})
    return {"cells": found}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="write the views of the reference cells")
    ap.add_argument("view", choices=["gds", "spice", "lef", "list", "matched"])
    ap.add_argument("folder", nargs="?", default="build")
    a = ap.parse_args(argv)
    if a.view == "matched":
        path = Path(a.folder) / "matched.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(matched_sets(), indent=1) + "\n")
        return 0
    for c in cells():
        if a.view == "gds":
            c.write_gds(f"{a.folder}/{c.name}.gds")
        elif a.view == "spice":
            c.write_spice(f"{a.folder}/{c.name}.spice")
        elif a.view == "lef":
            write_lef(c, f"{a.folder}/{c.name}.lef")
        else:
            print(c.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
