# Lengths are integer nm: the GDS unit is 1 nm and the manufacturing grid 5 nm.
# Each rule carries the name it has in the kit's KLayout deck sky130A_mr.drc
# or in the DRC section of Magic's technology file; where the two differ, the
# larger value is used and the comment says so.
#
# Devices are drawn as the sky130 cifinput style of Magic's technology file
# recognises them, because signoff's LVS extracts with Magic:
#   nfet_01v8_lvt  DIFF and POLY, NSDM, LVTN, no HVI          -> nfetlvt
#   pfet_01v8_lvt  DIFF and POLY, PSDM, LVTN, in NWELL        -> pfetlvt
#   nfet_03v3_nvt  DIFF and POLY, NSDM, LVTN, HVI and LVID    -> nnfet
#   res_xhigh_po   POLY, POLYRES, URPM, NPC (no RPM)          -> uhrpoly (xres)
#   cap_mim_m3_1   MET3 and CAPM, VIA3 on CAPM to MET4        -> mimcap

import math
from dataclasses import dataclass

KIT = "sky130"
DBU_UM = 0.001          # GDS database unit, um
GRID = 5                # manufacturing grid, nm (x.1b off-grid checks)

# GDS LAYERS (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvi": (75, 20),
    "lvid": (81, 60),       # areaid.le: marks the native (nvt) device for Magic
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "polyres": (66, 13),    # poly.res: the resistor body between the end contacts
    "urpm": (79, 20),       # the 2 kOhm/sq implant of res_xhigh_po
    "boundary": (235, 4),   # prBoundary: the cell's abutment box
}

# RULES, NM
# diffusion and tap
DIFF_W = 150            # difftap.1
DIFF_S = 270            # difftap.3
MV_DIFF_W = 290         # difftap.14 (Magic: MV diffusion width)
MV_DIFF_S = 300         # difftap.15a
MV_NDIFF_PTAP_S = 370   # difftap.15b (Magic: MV n-diffusion to MV p-tap)
GATE_W_MIN = 420        # difftap.2, and the kit's smallest model bin
# poly
POLY_W = 150            # poly.1a
POLY_S = 210            # poly.2
POLY_DIFF_S = 75        # poly.4, poly on field to diffusion
POLY_ENDCAP = 130       # poly.8, poly past the gate
DIFF_PAST_GATE = 250    # poly.7, diffusion past the gate
# licon
LICON = 170             # licon.1, licon.3
LICON_S = 170           # licon.2
DIFF_ENC_LICON = 60     # licon.5a is 40; licon.5c asks 60 in one direction: 60 both ways
LICON_GATE_S = 60       # licon.11 is 55; 60 keeps source/drain strips on a 10 nm pitch
TAP_ENC_LICON = 120     # licon.7, in one direction (along the tap strip)
TAP_ENC_LICON_SIDE = 60 # licon.5a/5c applied to the tap's narrow way
POLY_ENC_LICON = 50     # licon.8
POLY_ENC_LICON_1D = 80  # licon.8a, in one direction
PC_DIFF_S = 235         # licon.14 is 190; Magic's licon.9 + psdm.5a to p-diffusion is 235
NPC_ENC_PC = 100        # licon.15, npc around a poly licon
NPC_DIFF_LICON_S = 90   # licon.4, npc to a licon on diffusion
NPC_W = 270             # npc.1
# local interconnect
LI_W = 170              # li.1
LI_S = 170              # li.3
LI_ENC_LICON_1D = 80    # li.5, on two adjacent edges
LI_AREA = 56100         # li.6, nm2 (0.0561 um2)
# mcon and met1
MCON = 170              # ct.1
MCON_S = 190            # ct.2
M1_ENC_MCON = 30        # m1.4
M1_ENC_MCON_1D = 60     # m1.5, on two adjacent edges
M1_W = 140              # m1.1
M1_S = 140              # m1.2
M1_AREA = 83000         # m1.6, nm2 (0.083 um2)
# via1 and met2
VIA1 = 150              # via.1a
VIA1_S = 170            # via.2
M1_ENC_VIA1 = 55        # via.4a
M1_ENC_VIA1_1D = 85     # via.5a, on two adjacent edges
M2_ENC_VIA1 = 55        # m2.4
M2_ENC_VIA1_1D = 85     # m2.5, on two adjacent edges
M2_W = 140              # m2.1
M2_S = 140              # m2.2
M2_AREA = 67600         # m2.6, nm2
# via2 and met3
VIA2 = 200              # via2.1a
VIA2_S = 200            # via2.2
M2_ENC_VIA2 = 40        # via2.4
M2_ENC_VIA2_1D = 85     # via2.4a, on two adjacent edges
M3_ENC_VIA2 = 65        # m3.4
M3_W = 300              # m3.1
M3_S = 300              # m3.2
# implants and wells
SDM_ENC_DIFF = 125      # nsd.5a / psd.5a
SDM_W = 380             # nsdm.2 / psdm.2
SDM_S = 380             # nsdm.1 / psdm.1
NWELL_W = 840           # nwell.1
NWELL_S = 1270          # nwell.2a
NWELL_ENC_PDIFF = 180   # difftap.8
NWELL_ENC_NTAP = 180    # difftap.10
PTAP_NWELL_S = 130      # difftap.11, p-tap to n-well
LVTN_ENC_GATE = 180     # lvtn.4b
LVTN_W = 380            # lvtn.1a
HVI_ENC_DIFF = 330      # as Magic's difftap.17/19 asks of an n-well around MV diffusion
HVI_DIFF_S = 180        # difftap.23 (hvdifftap.23), diffusion or tap outside HVI to HVI
LV_MV_DIFF_S = 270      # difftap.3 as Magic applies it between LV and MV diffusion
LV_MV_NDIFF_S = 360     # Magic: LV n-diffusion to MV n-diffusion (diff/tap.23 + diff/tap.22)
HVNTM_ENC_NDIFF = 185   # hvntm.3, the HVNTM that the mask grows round MV n-diffusion
HVNTM_NDIFF_S = 185     # hvntm.4 and hvntm.5, diffusion outside HVI to that HVNTM
HVI_W = 600             # hvi.1
HVI_S = 700             # hvi.2a
LU_TAP_DIST = 15000     # LU.2, LU.3: diffusion to a tap of its well

# precision poly resistor, res_xhigh_po
RES_WIDTHS = (350, 690, 1410, 2850, 5730)   # the only widths the kit models
RES_L_MIN = 510         # Magic applies P+ poly.1a (0.35 um) to the body less 80 nm of xpc at each end
RES_L_MAX = 100000      # one segment; a longer resistor is a series array
XPC_W = 190             # licon.1b, the resistor's slot contact
XPC_L = 2000            # licon.1c
XPC_S = 520             # licon.2b asks 350; Magic draws 520 for the contact count
POLY_ENC_XPC = 80       # licon.8a
RES_HEAD = POLY_ENC_XPC + XPC_L   # poly end to body; Magic's xpc then reaches 2160 (its licon.1c + li.5)
URPM_ENC_POLY = 200     # as Magic's cifoutput grows URPM
URPM_W = 1270           # urpm.1a
NPC_ENC_RES = 95        # as Magic's cifoutput grows NPC round the resistor
PSDM_ENC_RES = 110
RES_DIFF_S = 480        # poly.9, resistor to diffusion or tap
# the kit's body model at zero bias, in um: sheet (l - cut) / (w - cut + 2 polycd - narrow)
RES_MODEL_LENGTH_CUT = 0.0592
RES_MODEL_WIDTH_CUT = 0.056
RES_MODEL_NARROW = (0.69, 0.0672)   # current crowding below w = 0.69 um: slope times (0.69 - w)
# MIM capacitor, cap_mim_m3_1
CAPM_MIN = 1000         # capm.1
CAPM_MAX = 30000        # the kit's PCell ceiling; a larger capacitor is an array
M3_ENC_CAPM = 140       # capm.3
CAPM_ENC_VIA3 = 140     # capm.4
VIA3 = 200              # via3.1
VIA3_S = 200            # via3.2
M4_ENC_VIA3 = 65        # m4.3
CAPM_PLATE_S = 1200     # capm.2b, between two bottom plates
M3_CAPM_S = 1340        # Magic's metal3 to an unrelated MIM (capm.11 there; 0.5 um in the KLayout deck)
# the MIM's bottom plate keeps this far from every side, so two cells abutted
# keep capm.2b and Magic's metal3-to-MIM spacing
MIM_EDGE_KEEPOUT = max(CAPM_PLATE_S, M3_CAPM_S - M3_ENC_CAPM) // 2 + 50

# a device's diffusion keeps this far from its left and right boundary; the
# met2 buses' via enclosure reaches 15 nm nearer. Two cells abutted boundary
# to boundary then keep difftap.15a (0.3 um) and m2.2 with room.
EDGE_KEEPOUT = 300
# what the test of every reference cell holds each conductor to: half of the
# widest spacing between two abutted cells' conductors (difftap.15a)
ABUT_HALF_SPACE = MV_DIFF_S // 2


@dataclass(frozen=True)
class MosKind:
    """One MOS device of the kit: its model and the sizes its model bins cover."""
    name: str
    model: str
    polarity: str           # "n" or "p"
    l_min: int              # nm
    l_max: int              # nm
    w_min: int              # nm, a finger
    w_max: int              # nm, a finger
    thick_oxide: bool
    native: bool


# L and W limits are the model bins of libs.tech/combined/continuous/models_fet.spice;
# pfet_01v8_lvt's L floor of 0.35 um is the specification's, and nfet_03v3_nvt's
# L ceiling of 0.9 um is the specification's (the last bin ends at 0.908 um).
MOS = {
    "nfet_01v8_lvt": MosKind("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n",
                             150, 20200, 420, 1010000, False, False),
    "pfet_01v8_lvt": MosKind("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p",
                             350, 20200, 420, 1010000, False, False),
    "nfet_03v3_nvt": MosKind("nfet_03v3_nvt", "sky130_fd_pr__nfet_03v3_nvt", "n",
                             500, 900, 420, 101000, True, True),
}


@dataclass(frozen=True)
class PassiveKind:
    name: str
    model: str
    family: str             # "res" or "mim"


PASSIVES = {
    "res_xhigh_po": PassiveKind("res_xhigh_po", "sky130_fd_pr__res_xhigh_po", "res"),
    "cap_mim_m3_1": PassiveKind("cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_1", "mim"),
}

# LEF names of the routing layers
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}


def check_kit(kit: str) -> None:
    if kit != KIT:
        raise ValueError(f"kit {kit!r} is not known: dhalayoutkit draws for {KIT!r} only")


def layer(name: str) -> tuple:
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"no layer {name!r} in dhalayoutkit.tech.LAYERS") from None


def um(nm: int) -> float:
    return nm * DBU_UM


def to_nm(value_um: float) -> int:
    """A length in um as whole nm, refused unless it is finite and on the 5 nm grid."""
    if not math.isfinite(value_um):
        raise ValueError(f"{value_um} um is not a finite length")
    scaled = value_um * 1000
    if not math.isfinite(scaled):
        raise ValueError(f"{value_um} um is too long to count in nm")
    nm = round(scaled)
    if abs(nm - scaled) > 1e-6 or nm % GRID:
        raise ValueError(f"{value_um} um is not on the {GRID} nm manufacturing grid")
    return nm
