# dhalayoutkit

A Python library of SKY130 layout primitives drawn with `klayout.db`, and
`bridge_pga`, a low-noise programmable-gain front end for resistive bridge
sensors built from them (0, 6, 12, 18, 24 dB, 1.4 to 1.6 V). A cell is a
function of its description (device, W, L, fingers, placement pattern, ring
type) that returns its layout, its SPICE subcircuit and its pins; the netlist
is written from the description and the layout is drawn by the drawing code
alone. The specification is the pair of locked limits files in `signoff/`.

## The two commands

    make signoff    # sets up, builds every view under build/, runs `signoff run` on each design
    make test       # sets up, runs the tests

Each makes its own set-up: a venv in `.venv` over the system's Python 3.11
(klayout comes from there), with what `pyproject.toml` names and the machine
lacks. `bash .ci/run` is what CI runs: both, with stage times, and the pending
list printed whole.

## Sign-off

The project needs `signoff` (on PATH on this machine; `signoff help`), which
runs the kit's KLayout deck and Magic's full rules, Magic and netgen LVS, the
extraction, and the benches of the specification. It is the project's
sign-off. Its last line is the verdict, and only **SIGNOFF PASS** is signed
off: SIGNOFF OPEN means that everything still failing stands on a row of
`signoff/pending`, the list of what is not met or not built yet.

## What is built

| part | cells | where |
|---|---|---|
| 1, device primitives | nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, res_xhigh_po, cap_mim_m3_1, each at three sizes, alone and abutted to itself (30 cells), and six cells for the drawing options and the other resistor widths | `dhalayoutkit/devices/` (mos.py, res.py, mim.py), listed in `cells/primitives.py` and `signoff/primitives.toml` |
| 2, matched pairs | interdigitated and common-centroid pairs of nfet_01v8_lvt and pfet_01v8_lvt, each with a common source and with a source each, at a small size and at the block's input size, alone and abutted to itself (32 cells) | `dhalayoutkit/composites/pairs.py`; own checks in `dhalayoutkit/checks/` |

Views, each under `build/`: `make gds`, `make netlists` (SPICE from the
description), `make lef` (from the layout) and `make pex` (Magic's RC netlists,
by `signoff extract`). Layers and rules live in `dhalayoutkit/tech.py`, each
rule with the kit deck's name for it. Not built yet: everything named on
`signoff/pending`.

The MOS cell, gate strap on top: poly gate bar with a licon per finger, li and
met1 bar (pin G); source/drain strips of licon, li, mcon and met1; two met2
buses under the diffusion (pins S and D); a body tap strap (pin B). Implants,
LVTN, HVI and the n-well reach the left and right boundary, so a cell abutted
to itself merges them; every conductor stays at least 0.28 um inside those
sides (0.285 um at the nearest, over the 22 MOS reference cells, measured from
the GDS of `make gds`; the test holds each to 0.15 um).

The resistor segment runs up the cell: a p-tap strap (pin B, the model's
substrate terminal) at the bottom, then the poly with a 2.08 um contact head at
each end (pins R0 and R1 on met1 over li), the body between them under the
poly.res marker. Each head carries 0.19 x 2 um slot contacts, one to eight
with the width. URPM, NPC and PSDM reach the left and right boundary. The
body length is the model's l; Magic extracts it as one of the kit's
fixed-width devices (sky130_fd_pr__res_xhigh_po_1p41 and so on), which the
kit's models wrap round sky130_fd_pr__res_xhigh_po with that w. The shortest
body is 0.51 um, because Magic checks P+ poly.1a (0.35 um) on the body less
80 nm of contact at each end.

The MIM capacitor: CAPM exactly w x l on a met3 bottom plate that encloses it
by 0.14 um and carries a tab below (pin BOT, met3); a via3 array on CAPM to a
met4 plate (pin TOP). The bottom plate keeps 0.65 um from every side, so two
cells abutted keep capm.2b (1.2 um) between their plates.

| cell | ports |
|---|---|
| MOS, alone | D G S B |
| MOS, abutted | DA GA SA DB GB SB B |
| res_xhigh_po, alone | R0 R1 B |
| res_xhigh_po, abutted | R0A R1A R0B R1B B |
| cap_mim_m3_1, alone | TOP BOT |
| cap_mim_m3_1, abutted | TOPA BOTA TOPB BOTB |
| pair, common source | DA GA DB GB S B |
| pair, a source each (`_split`) | DA GA SA DB GB SB B |
| pair, abutted | each port of the pair with suffix 1, then 2, and B |

## Matched pairs

A pair is described by device, finger width, L, fingers of each device,
pattern, dummies at each row end (2 by default) and source form. Each letter
of the pattern is a unit of two fingers around its own drain, and the pattern
repeats along the row until each device has its fingers. Every row runs as one
continuous diffusion: end dummies with their gates on the body and their
strips on the next source, and, with a source each, one off gate wherever SA
meets SB. Every gate has its own poly contact, so L is at least 0.33 um. Above
the diffusion are the gate buses (met2) and the body tap strap, which the
dummies' gates reach on met1; below it are the source and drain buses.

- The interdigitated pair is one row of ABBA then BAAB. Each device then has
  one unit at a row end, where the outer source strip is shared with a dummy
  and so carries half the current. A plain ABBA row gives both ends to A.
  The first layout was drawn so, and ngspice on signoff's ff pair deck for
  its extracted netlists, with today's sweep in place of a servo, read
  -142 uV (nfet) and +454 uV (pfet) on the 1 um x 4 finger pairs. The signoff
  run at ff gives 0.97 uV and -4.02 uV on today's 8 finger pairs.
- The common-centroid pair is ABBA over BAAB. The second row is the first
  mirrored under the bus stack. Each row reaches only its own drain buses
  and the shared source bus in the middle, so the strips of the two rows in
  one column never meet. Met3 straps past the row ends join the two rows'
  other buses, those of A on the left and those of B on the right.

The pair bench, `benches/pair.sp`, holds each common-source pair's drains at
one level, feeds its tail with 20 uA, and sweeps the gate difference; vos is
the difference at which the two drain currents are equal. A test with kit
devices and a 10 Ohm resistor planted in one source holds it to the hand
value I dR (1 + (gmbs + gds)/gm), about +117 uV at 10 uA.

| row | limit | worst | where | run |
|---|---|---|---|---|
| pair_offset_interdigitated | -100 to 100 uV | -4.157 uV | ss, pfet_01v8_lvt_w1_l0p35_f8_interdigitated | `signoff run signoff/primitives.toml` |
| pair_offset_common_centroid | -100 to 100 uV | -0.102 uV | ss, pfet_01v8_lvt_w10_l0p35_f40_common_centroid | `signoff run signoff/primitives.toml` |

## Own geometry checks

`python3 -m dhalayoutkit.checks build/checks/matched.json` reads each
composite's GDS with `klayout.db`, extracts its transistors and nets from the
geometry, and prints, for each matched set of the description, every device's
gate centroid offset from the first (`centroid_dx_nm`, `centroid_dy_nm`) and
the dummy gates at each end of each row (`dummies_left`, `dummies_right`). It
imports nothing of the drawing code. `make checks` runs it on every composite
against the limits (5 nm, one grid step, in each axis; one dummy at each end)
and fails CI on a violation.

signoff runs a command bench for one cell only, and requires the command to
read that cell's extracted netlist. So the bench `geometry` holds the block's
input pair, pfet_01v8_lvt_w10_l0p35_f40_common_centroid, to the project rows
centroid_offset_x/y and row_dummies_left/right, and checks that the GDS has the
extracted netlist's device count (88). The other composites are held by
`make checks` alone. In `make checks` on this checkout every composite gave
0.00 nm in both axes and 2 dummies at each row end.

## Value benches

`benches/res.sp` holds each extracted segment against the kit device of its
drawn w and l in the same deck, with R1 at vdd/2, R0 0.1 V above it and the
body at ground. `benches/mim.sp` drives each top plate with 1 V AC at 1 MHz
and reads the current in the bottom plate's ammeter, so only the capacitance
across the terminals counts. Each prints `err_pct`, extracted over kit, less
one. Their arithmetic is held by a test with ideal stand-ins of known error.

| row | limit | worst | where | run |
|---|---|---|---|---|
| res_segment_value | -2 to 2 % | 1.094 % | ff, res_xhigh_po_w0p35_l0p51, alone and abutted | `signoff run signoff/primitives.toml` |
| mim_value | -2 to 10 % | 6.253 % | ff, cap_mim_m3_1_w1_l1_abut | `signoff run signoff/primitives.toml` |

The resistor's error is its heads' li and met1 resistance, which Magic's RC
extraction adds to the kit device, so it falls as the body grows: at tt the
signoff run printed 0.93 % on the shortest segment, res_xhigh_po_w0p35_l0p51,
and 0.03 to 0.36 % on the others.

The MIM's error is the met4-to-met3 capacitance that Magic extracts beside the
device: 4.67 fF on the 10 x 5 um capacitor in `make pex`, against 104.5 fF from
the kit model, 2 fF/um2 x 10.15 um x 5.15 um. Their ratio, 4.46 %, is what the
bench printed at tt (4.465 %).
