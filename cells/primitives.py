"""The library's reference cells: each primitive at three sizes, alone and abutted.

Sizes: the smallest legal, a middle one, and the largest the block is likely to
use (architecture section 3). Run as a script to write the views:

    python3 -m cells.primitives gds build/gds
    python3 -m cells.primitives spice build/spice
    python3 -m cells.primitives list
"""

import argparse
import sys

from dhalayoutkit import Description
from dhalayoutkit.devices.mos import mos, mos_abutted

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


# the drawing options, each once, on a small device: alone only
MOS_OPTIONS = [
    Description("nfet_01v8_lvt", 0.42, 0.15, 3, gate_contact="both"),
    Description("pfet_01v8_lvt", 1, 0.35, 2, gate_contact="bottom"),
    Description("nfet_03v3_nvt", 0.42, 0.5, 2, gate_contact="both", first_terminal="D"),
    Description("nfet_01v8_lvt", 0.5, 0.15, 2, multiplier=2),
]


def descriptions() -> list:
    return [Description(dev, w, l, f) for dev, w, l, f in MOS_SIZES]


def cells() -> list:
    out = []
    for d in descriptions():
        out.append(mos(d))
        out.append(mos_abutted(d))
    out.extend(mos(d) for d in MOS_OPTIONS)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("view", choices=["gds", "spice", "list"])
    ap.add_argument("folder", nargs="?", default="build")
    a = ap.parse_args(argv)
    for c in cells():
        if a.view == "gds":
            c.write_gds(f"{a.folder}/{c.name}.gds")
        elif a.view == "spice":
            c.write_spice(f"{a.folder}/{c.name}.spice")
        else:
            print(c.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
