# dhalayoutkit

A Python library of SKY130 layout primitives drawn with `klayout.db`, and
`bridge_pga`, a low-noise programmable-gain front end for resistive bridge
sensors built from them (0, 6, 12, 18, 24 dB, 1.4 to 1.6 V). A cell is a
function of its description (device, W, L, fingers, placement pattern, ring
type) that returns its layout, its SPICE subcircuit and its pins; the netlist
is written from the description and the layout is drawn by the drawing code
alone. The specification is the pair of locked limits files in `signoff/`.

## Using the library

Install it into a venv of Python 3.11 or later with `pip install .` from a
checkout (pip brings klayout). A cell is drawn from its description, and the
cell writes its own views:

    from dhalayoutkit import Description, mos

    d = Description("nfet_01v8_lvt", w=1, l=0.5, fingers=4)
    cell = mos(d)
    cell.write_gds("nfet.gds")
    cell.write_spice("nfet.spice")
    print(cell.name, *cell.ports)

It prints

    nfet_01v8_lvt_w1_l0p5_f4 D G S B

and writes `nfet.gds`, whose one top cell is `nfet_01v8_lvt_w1_l0p5_f4`, and
`nfet.spice`, which holds `.subckt nfet_01v8_lvt_w1_l0p5_f4 D G S B`. Lengths
are in um and w is the width of one finger. A description is checked when it
is made. A field of the wrong type raises `TypeError` and a NaN or infinite
length raises `ValueError`, each naming the field. A size off the 5 nm grid or
outside the kit's limits, or an unknown device, raises `ValueError` too.

The package's top level holds the rest in the same form:

| description | cell functions |
|---|---|
| `Description` (nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, res_xhigh_po, cap_mim_m3_1) | `mos`, `mos_abutted`, `res`, `res_abutted`, `mim`, `mim_abutted` |
| `PairDescription` | `pair`, `pair_abutted` |
| `MirrorDescription` | `mirror`, `mirror_abutted` |
| `ArrayDescription` | `resarray`, `resarray_abutted` |

Each returns a `Cell` with `write_gds`, `write_spice`, `pins` and `ports`,
and `write_lef(cell, path)` writes its abstract. The test
`tests/test_library.py` runs the snippet above as it stands here.

## The two commands

    make signoff    # sets up, builds the views signoff reads under build/, runs `signoff run` on each design
    make test       # sets up, runs the tests

Each makes its own set-up: a venv in `.venv` over the system's Python 3.11
(klayout comes from there), with what `pyproject.toml` names and the machine
lacks. `bash .ci/run` is what CI runs: the views signoff reads (the sizing
search included), `signoff run` on both designs, then the tests, with stage
times, and the pending list printed whole.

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
| 2, guard rings | p-tap rings round nfet_01v8_lvt pairs, n-well rings round pfet_01v8_lvt pairs, and the block's input pair in an n-well ring inside a p-tap ring, alone and abutted to itself (8 cells) | `dhalayoutkit/composites/rings.py`, drawn round a pair by `pairs.py`; own check `dhalayoutkit/checks/rings.py` |
| 2, ratioed cascode mirrors | nfet_01v8_lvt mirror units, each cascoded by an nfet_03v3_nvt unit, at 1:2 and 1:4, alone and abutted to itself (4 cells) | `dhalayoutkit/composites/mirror.py` |
| 2, unit resistor arrays | a series string of equal res_xhigh_po units with nested taps (1, 3, 7, 15 units) and ratio routing, at two unit widths, alone and abutted to itself (4 cells) | `dhalayoutkit/composites/resarray.py` |

Views, each under `build/`: `make gds`, `make netlists` (SPICE from the
description), `make lef` (from the layout) and `make pex` (Magic's RC netlists,
by `signoff extract`). `make views` builds all but the last, which signoff
makes for itself when it runs. Layers and rules live in `dhalayoutkit/tech.py`, each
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
| pair in an n-well ring and a p-tap ring (`_nwell_ptap`) | the pair's ports, B (the n-well ring) and SUB (the p-tap ring) |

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

## Guard rings

A pair takes its rings from the description's `ring` field: `ptap` round an
nfet_01v8_lvt pair, `nwell` round a pfet_01v8_lvt pair, or `nwell+ptap`, an
n-well ring inside a p-tap ring, as the block's input pair is drawn. The
inner ring is the pair's body net B; an outer p-tap ring is the port SUB.
Each ring is a closed band of tap (0.41 um), li (0.33 um) and met1 (0.29 um)
with a licon and an mcon at every contact pitch along the loop (0.5 um by
default, `ring_pitch`), one at each corner. The ring's sides are widened to
whole pitches, so every pair of neighbouring cuts is exactly one pitch apart.
A pitch is refused under the closest licon and mcon spacing but has no upper
bound yet, so a pitch wider than the ring widens the ring to fit it (1e6 um
draws a ring 1 m across). This is a listed miss in `tests/test_library.py`.

- The tap clears everything the pair draws, its implants included, by at
  least 0.15 um, so the pair's taps and diffusion, 0.125 um inside their
  implants, lie at least 0.275 um from it. The ring's implant reaches in to the
  pair's, leaving no sliver between them. An outer p-tap ring keeps
  difftap.11 (0.13 um) from the n-well.
- The pair's own tap straps stay, and run out in met1 to the ring at both
  ends, so the body is joined in metal in both rows of a common-centroid pair.
- The boundary lies 0.15 um (p-tap) or 0.18 um (n-well) beyond the outer tap,
  so two ringed cells abutted keep difftap.3 and their implants and wells meet.
  Abutted, the outer rings are linked in met1 along the top; the inner n-well
  rings of the input pair are linked in met2 over the p-tap rings.

The pair bench also takes the three ringed pairs with a common source, alone
and abutted. The input pair has a source each, which the bench does not take.
In `signoff run signoff/primitives.toml` at ss they read 0.975 uV (nfet,
interdigitated, p-tap ring), 0.024 uV (nfet, common centroid, p-tap ring) and
-4.157 uV (pfet, interdigitated, n-well ring), the same as the unringed pairs
of equal size.

## Ratioed cascode mirrors

A mirror is described by the finger width and L of its nfet_01v8_lvt unit and
of its nfet_03v3_nvt cascode unit, the ratio as unit counts with the input
branch first, and the dummies at each row end. A unit is two fingers round
their own drain, and every mirror unit has a cascode unit. IN is the input
branch's cascode drain and the gate of every mirror unit; VC is every
cascode's gate; VSS is the mirror sources, the body and every dummy gate.

| cell | ports |
|---|---|
| mirror, alone | IN, OUT (or OUT1 to OUTn), VC, VSS |
| mirror, abutted | each port but VSS with suffix 1 and 2, then VSS |

Each branch's mirror drain is its cascode's source, labelled NIN or NOUT on
met2 so that the geometry checks and a deck can name it.

- Both rows hold the units in one order, a palindrome about the cell's axis.
  Each branch puts half its units on each side, spread evenly along the
  half, and a branch with an odd count takes the centre. A ratio with two odd
  counts is refused, and the message gives the doubled ratio.
- The mirror row is one diffusion with an off gate between units, so every
  source strip carries one finger's current. Shared strips would give the end
  fingers half the source drop of the others, and those were always output
  fingers. A first layout drawn so, with each branch netlisted as one grouped
  device, read +0.57 % at ff in the mirror bench, on a scratch configuration
  that is not kept.
- In the cascode row each run of one branch's units is its own island, 0.3 um
  from the next, with dummies whose strips all sit on that island's internal
  net. An off gate cannot part two branches there, because a native gate at
  VSS conducts: 79 nA at tt for 4/0.5 um with 0.25 V on its source.
- From the top down: the cascode tap and VC bus, the cascode row, its buses,
  the mirror's buses, the mirror row turned over, its IN gate bus and tap.
  Met3 straps past the row ends join each internal net's two buses, and IN's
  drain bus to the mirror's gate bus. A met3 strap over the mirror's buses
  lands on the VSS bus at every gate, so the middle units' sources do not sit
  higher than the outer ones'.
- HVI and the native marker cover the cascode half only. The bus stack keeps
  the thin diffusion further from the thick than Magic's 0.36 um and the
  HVNTM spacing ask.
- The netlist writes each branch as one instance of its unit with m equal to
  its unit count. The kit model shifts Vth at its corners by a term in the
  instance's whole width, so one device of 40 um does not carry four times
  the current of one of 10 um: `study/model_width_term.sp` prints -0.416 %
  at ff, -40 C.

The reference cells use the block's M2/M3 and M4 units: mirror fingers of
5/1 um and cascode fingers of 5/0.9 um, at 20 uA a unit.

The mirror bench, `benches/mirror.sp`, feeds 20 uA into each IN, holds VC at
0.4 V and each output at vdd/2 through an ammeter, and sets the same mirror
of kit devices (the description's device lines) beside it. err_pct is the
extracted mirror's output over input current over the kit mirror's, less
one. At these levels every kit device is at least 129 mV past its vdsat at
every corner (the input mirror unit at ss), which a test holds to 50 mV. Its
arithmetic is held by a test with ideal stand-ins of planted ratio errors of
both signs.

| row | limit | worst | where | run |
|---|---|---|---|---|
| mirror_ratio_error | -0.5 to 0.5 % | +0.101 % | ff, nfet_01v8_lvt_w5_l1_nvt_w5_l0p9_mirror_1_2 | `signoff run signoff/primitives.toml` |

The same run printed +0.086 % at tt and +0.071 % at ss on that cell, and
+0.024 to +0.057 % on the 1:4 cells. What is left is an extraction effect:
Magic gives a dummy whose two strips are on one net a single terminal, so
in the RC netlist the outer units' sources also reach VSS through the end
dummies' strips.

## Unit resistor arrays

An array is described by the res_xhigh_po unit's w and l, its taps and the
dummy units at each row end. The units form one series string from T0, and
tap T<c> is the node after the first c units, so its resistance from T0 is c
units. The Rf steps of the gain law ask for 1, 3, 7 and 15, which the
reference cells use.

| cell | ports |
|---|---|
| array, alone | T0, T<c> for each tap (T1 T3 T7 T15), B |
| array, abutted | each tap port with suffix 1 and 2, then B |

- The units between one tap and the next take the next free columns on both
  sides of the centre, so every tap's units share the row's centroid: for 1,
  3, 7, 15 the first unit is at the centre, units 2 and 3 at one pitch either
  side, 4 to 7 at two and three, 8 to 15 at four to seven. A step of an odd
  count after the first cannot sit in pairs about the centre and is refused.
- The string is a serpentine, each unit running the other way to the last.
  Nodes join on met3 tracks 1 um wide above and below the row, placed so that
  no two on one level share a column.
- Every head carries the same via1 array and a met2 stub of its own width
  that runs to the outermost track level on its side, with a via2 array where
  it crosses its own track. The same number of levels lies above and below,
  so every unit sees one contact and one stack.
- Two dummy units at each row end have both heads on B. One URPM, NPC and
  PSDM rectangle covers the row, and a closed p-tap ring round it is B.
- The tap pins are met3 over the tap's own unit; B is the ring's bottom met1.

The reference cells are 0.69 x 24 um and 1.41 x 48 um units, about 76 and
71 kOhm each, long enough that the heads' extracted wiring stays well under
the ratio limit.

The array bench, `benches/resarray.sp`, sets T0 at vdd/2 and the tap'th tap
0.1 V above it, with the body at ground. Beside each array a kit unit of the
drawn w and l sees 0.1 V over the tap's count, the voltage each unit of the
string sees. err_pct is the tap's resistance over the count times the kit
unit's, less one. signoff sets `tap` (1 to 4) as a `.param`; the deck drives
the chosen tap through 1 Ohm and the others through 1 POhm, and reads the
tap's voltage at its pin, so the 1 Ohm drops out. A test with ideal stand-ins
of planted errors, unequal over taps and of both signs, holds the
arithmetic.

| row | limit | worst | where | run |
|---|---|---|---|---|
| resistor_array_ratio_error | -0.1 to 0.1 % | +0.045 % | ff, tap 1, res_xhigh_po_w0p69_l24_array_t1_3_7_15, alone and abutted | `signoff run signoff/primitives.toml` |

Every figure is positive, and the first tap reads highest: the extracted
wiring of the heads is the largest share of one unit and the smallest of
fifteen. The 1.41 um array read at most +0.023 %.

## Own geometry checks

`python3 -m dhalayoutkit.checks build/checks/matched.json` reads each
composite's GDS with `klayout.db` and judges it against its description. It
imports nothing of the drawing code.

- Matched sets: it extracts the transistors, the res_xhigh_po bodies (poly
  under poly.res) and the nets from the geometry, and prints, for each set,
  every group's centroid offset from the first (`centroid_dx_nm`,
  `centroid_dy_nm`, by gate or body area) and the dummies at each end of each
  row (`dummies_left`, `dummies_right`). A MOS row is one diffusion, a
  resistor row one URPM polygon.
- A set names its groups by net: the devices on a net (a pair's DA and DB),
  the MOS devices on a net whose gate is on a named net (a mirror's NIN and
  NOUT with their gates on IN), or the resistors in series from one net to
  another, through nets with no label and two resistor ends alone (an
  array's T0:T1, T1:T3 and so on).
- Rings: for each ring of the description (kind and pitch), the tap of that
  kind must form a closed loop with every gate and resistor body of the cell inside it
  (`ring_tap_closed`), li and met1 over the tap must close round it as well
  (`ring_strap_closed`), and no two neighbouring licon cuts may lie further
  apart along the loop, corners included, than the pitch plus one grid step
  (`ring_pitch_margin_nm`, that bound less the widest gap). Positions along the
  loop are whole half-nanometres and the margin is compared as an integer: with
  float positions a landed ring with one contact moved 5 nm, a gap of exactly
  505 nm, read -2.3e-13 nm and failed (`tests/cases/ring_pitch_landed.json`,
  now 0 nm and a pass; 10 nm reads -5 nm and fails). RC extraction cannot see
  an open ring, so only this check holds it.

`make checks` runs it with `--judge` on every composite (5 nm in each axis,
one dummy at each row end, closed rings, a margin of at least 0 nm) and fails
CI on a violation. signoff's bench `geometry` runs it with `--netlist
$SIGNOFF_NETLIST --all`. A command bench must name one cell and read its
netlist, so it names the input pair and holds that GDS to the extracted
netlist's device count (108 gates). `--all` then prints the figures of all 48
composites, and the project rows centroid_offset_x/y, row_dummies_left/right,
ring_tap_closed, ring_strap_closed and ring_contact_pitch judge every one.

| row | limit | result, every composite | run |
|---|---|---|---|
| centroid_offset_x, centroid_offset_y | -5 to 5 nm | 0 nm | `signoff run signoff/primitives.toml` |
| row_dummies_left, row_dummies_right | at least 1 | 2 | `signoff run signoff/primitives.toml` |
| ring_tap_closed | at least 1 | 1, each of the 14 rings listed for the 12 ringed cells (21 loops) | `signoff run signoff/primitives.toml` |
| ring_strap_closed | at least 1 | 1 | `signoff run signoff/primitives.toml` |
| ring_contact_pitch | at least 0 nm | 5 nm (widest gap 500 nm against 500 + 5) | `signoff run signoff/primitives.toml` |

## Faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of
the project; it must turn a passing item into a failing one.

| fault | what the patch does | must fail | caught by, in `signoff run signoff/primitives.toml` |
|---|---|---|---|
| ring_gap | cuts a 50 nm gap in the tap of the input pair's n-well ring, li and met1 left whole | ring_tap_closed | ring_tap_closed = 0 at every corner |
| tap_spacing | draws every ring's tap 50 nm nearer the cell it guards | drc | difftap.3 in the input pair, in KLayout and Magic |

| fault | what the patch does | must fail | caught by, in `signoff run signoff/bridge_pga.toml` |
|---|---|---|---|
| rf_half_units | draws each half's Rf with two res_xhigh_po units in place of four | gain_error_mismatch on the schematic | -5.484 dB at code 4, sample 26; 120 of 150 runs outside (code 0 holds) |
| startup_removed | leaves out the start-up device RSK | startup_time on the schematic | 60 us, the end of the record, at all 30 conditions |
| comp_cap_removed | draws no MIM capacitor from either output to VSS | phase_margin on the schematic | not a `[[fault]]` yet: signoff can't judge it while the row misses without it (under Loops) |

With the tap_spacing patch, the input pair's n-well ring lies 0.245 um from
the pair's own taps (0.495 um without it), as a `klayout.db` separation check
on the two GDS files measured. The other ringed cells stay clean under it,
because widening their sides to whole pitches left more than 0.27 um.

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

## Sizing study

`make study` sizes one cell of bridge_pga and writes `study/sizes.toml` (the
chosen sizes) and `study/report.md`, both generated and committed with their
generator. It runs `make search` first. `make search` builds tables of the kit's
devices (`make lut`, under `build/lut`), draws 20,000 random size vectors with a
fixed seed over each of two range tables, filters them with the expressions
held below, runs ngspice on the best candidates, lengthens the chosen one for
mismatch, runs the design tables on it and writes `build/study/sizes.toml`; `make study` copies it to
`study/sizes.toml`. Both generated files record a digest of the sources they
were made from, and a test fails when a source has changed since. CI reruns
the search (it took 889 s under `taskset -c 6,7` and wrote the committed file
byte for byte), and signoff's `[[rebuilt]]` check in `signoff/bridge_pga.toml`
holds the committed sizes equal to it. CI does not rerun the expressions and
the report (the run that made the committed files took 1021 s on two cores,
`taskset -c 4,5`).

| file | what it holds |
|---|---|
| `study/cell.sp` | the study cell: M1 (pfet_01v8_lvt), the X source, M1's drain sink, M2, M3 of alpha units of M2, the native cascode M4, the output load, Rs and Rf on res_xhigh_po; sizes and bias as `.param`s, which the runs set from `study/sizes.toml`. The bias currents, the cascode gate, the CMFB, the Rs switch, M1's well tie and the ammeters are ideal, and each is named so |
| `study/sizing.sp` | the cell at codes 0 to 4 (Rf fixed, Rs switched), copies with half n's X source 2 % wider, copies with M1's well at VDD, and one with Tian probes at Rf's ends on X; .op, .ac, .noise with a noise companion beside each res_xhigh_po body |
| `study/lut.sp` | the device tables' sweeps: each device type at each length, VGS swept at nine VDS and two VSB, and its drain noise |
| `study/tables_*.sp`, `study/scheme_*.sp` | the design tables' decks: headroom, switches, both switching schemes with their switched arrays, 30 mismatch seeds, noise at three temperatures, supply current |
| `dhalayoutkit/sizing/equations.py` | each expression of the paper as printed and as re-derived for this cell, and a nodal small-signal model of the half |
| `dhalayoutkit/sizing/lut.py` | the device tables and their reader |
| `dhalayoutkit/sizing/search.py` | the range tables, the constraints, the ranking, ngspice on the candidates, `study/sizes.toml` |
| `dhalayoutkit/sizing/tables.py` | the design tables and their picks |
| `dhalayoutkit/sizing/study.py` | the expressions against ngspice and the report |
| `dhalayoutkit/sizing/probe.py` | Tian's return ratio from the probe's two runs, and the phase margin |

The figures below are from that run (study/report.md).

- The filter agrees with ngspice: on the 8 candidates, noise within 2 % and
  the worst gain error within 0.7 dB.
- Of 20,000 vectors over our ranges, 8 meet every constraint but noise; none
  meets noise_100k at all three conditions. The least is 31.7 nV/rtHz against
  20, so that row is out of reach for this cell. The search ranks the 8 and
  takes the least noise efficiency cost in ngspice: 25.1 nV/rtHz at tt, 84 uA
  with the reference estimated.
- The chosen vector is then lengthened for CMRR under mismatch (the report's
  section "Lengths for mismatch"). The X source and the load take 4 times their
  W and L, M2 (so M3) and M1's sink twice, which keeps each device's vdsat and
  gm/Id and divides its VTH sigma by the factor. The factors come from the
  block's CMRR sensitivity study below; M2 stays at twice because its gate
  capacitance at M1's drain sets the 24 dB bandwidth. The lengthened vector
  reads 23.8 nV/rtHz at tt in the filter and in ngspice, 3.00 MHz and
  68.1 degrees in ngspice.
- None of 20,000 vectors over the paper's ranges is valid. 14,999 draw more
  than 300 uA, because 4 to 300 uA a current leaves little below the limit.
- The design tables pick the Rs switched scheme (pfet_01v8_lvt switches of
  32/0.35 um), and M1's n-well at X. On the study cell the worst CMRR seed
  over 30 samples is 60.6 dB at code 0 (48.4 dB before the lengthening). Noise
  at 24 dB is 20.0, 23.9 and 30.2 nV/rtHz at -40, 27 and 125 C. The supply
  current at ff, 125 C, 1.6 V is 74 uA, or 121 uA with the reference's
  resistor scaled by its temperature coefficients.

## bridge_pga at the schematic stage

`cells/bridge_pga.py` describes the block from `study/sizes.toml` and writes its
schematic, `build/spice/bridge_pga.spice`, through `make netlists` with the
package's netlist writer. Every element is one of the kit's five devices at a
legal size (`make checks` runs `python -m dhalayoutkit.checks.ideal` on it), and
no pin takes a bias current. There is no layout yet, so signoff judges the block
on this schematic (`signoff/bridge_pga.toml`, `layout = ""`).

| pin | meaning |
|---|---|
| VDD, VSS | 1.4 to 1.6 V supply |
| INP, INN | differential input, common mode VDD/2 |
| OUTP, OUTN | differential output |
| G2 G1 G0 | gain code at CMOS levels: 0 to 4 give 0, 6, 12, 18, 24 dB, 5 to 7 give 24 dB |

| part | devices | sizes from |
|---|---|---|
| each half | M1 (166 fingers of 6.125/0.5 um, n-well at X), M1's sink MD (2.705/8 um), the X source MX (127 fingers of 3.99/8 um), M2 (7 fingers of 3.825/4 um), M3 as alpha = 6 units of M2, six native cascodes M4 (1.945/0.5 um), the load ML (65 fingers of 3.955/4 um), and Rf | `study/sizes.toml`, on the 5 nm grid |
| Rs | 15 conductance units between the X nodes, each six res_xhigh_po units of 1.41 x 6.87 um with a pfet_01v8_lvt switch of 4 x 8/0.35 um in the middle; 1, 3, 7 and 15 units conduct at codes 1 to 4, none at code 0 | the unit is a sixth of the sizes' Rs unit |
| Rf | four units of the same kind in series from O to X, 1.7 % above the sizes' rf_ohm | the description |
| decoder | `bridge_pga_decoder`: NOR3, NOR2, an AOI21 and an inverter of nfet_01v8_lvt 1/0.15 um and pfet_01v8_lvt 2/0.35 um; SWBk is low from code k up | the description |
| reference | a constant-gm cell: pfet diode RPA (2/4 um), RPB of four such units with its source through RREF (two 0.69 x 26.5 um bodies, 167 kOhm) to VDD and its well at its source, an nfet 8/4 um mirror; start-up RSP, RSS, RSK | the description, sized for i1/4 at tt |
| bias copies | M1's sinks from a diode like MD carrying i1, the X sources from a replica of 15 of MX's 127 fingers, the loads from a one-finger replica carrying 0.75 alpha i2 over 65, the cascode gate from the reference current in a 0.69 x 45 um body (0.15 V at tt) | the description |
| CMFB | two nfet_01v8_lvt pairs (2 x 2/1 um) comparing O with X on their own gates (a differential difference amplifier), tails from the reference, into a pfet mirror (4 x 16/2 um), output net `cmo` on a 30 x 30 um MIM to VDD; a native follower (0.42/0.9 um, eight reference units) from `cmo` to `cmfb`; a pfet source MC (3 x 8/8 um) into each half's cascode node, capped by MCL (pfet_01v8_lvt 97.245/12 um on the reference gate pb) at three times its nominal current | the description |
| output capacitors | two 30 x 30 um MIM units from each output to VSS, which damp the Rf loop at code 0 | the description |

Where the block departs from the study's sizes:

- O sits at X's level. The sizes' 5.6 mV shift is not drawn; the CMFB's own
  offset decides the DC current in Rf (O from 7 mV below X at ff, 125 C,
  1.4 V to 5 mV above it at ss, -40 C, 1.6 V, in `study/block/bracket.md`,
  flat).
- The cascode gate is not the study's 0.022 V. A resistor on the reference
  current keeps M3's drain near 0.25 V, because the native cascode's VGS runs
  from -0.17 to -0.03 V over the grid.
- The loads carry a fixed 75 % of M3's current, and the CMFB's pfet sources
  MC feed the rest into the cascode node. MC's gate sits a pfet's VSG below
  VDD, and the native follower keeps the amplifier's output above that, so the
  pairs' drains stay above their tails; an nfet sink there would need its gate
  at its own VGS, under the tails of nfet pairs on X at -40 C.
- Rf is four sixths of the sizes' Rs unit, 40.8 kOhm against 40.1 kOhm, so
  that Rs and Rf are made of one unit.
- The support circuits' sizes (reference, copies, CMFB, decoder, output
  capacitors) are constants of the description, not outputs of the search.
  MCL is drawn at three times the W and L of the mirror ratio that sets its
  cap, the same cap with a ninth of the VTH variance, and MC is strongly
  inverted, because their mismatch moves the CMFB's correction unequally
  between the halves (the CMRR sensitivity study below).

### Operating point

The gain, cmrr, noise, trnoise, loop and startup benches find the operating
point the same way, and read no figure from a point that is not live. Each `.ac` solves its point itself, so we
set `option keepopinfo` and check the point that the `.ac` kept (its "AC
Operating Point" plot), not a separate `op`: the figures come from the point
that was checked, and a run solves it once in the common case.

A point is live when:

- both outputs and both X nodes lie inside the rails;
- 30 to 500 uA flow from VDD (45 to 155 uA over the grid and the mismatch
  samples);
- the reference current flows: 0.05 to 0.5 V across RREF, about 0.3 to 3 uA at
  its 167 kOhm (0.118 to 0.258 V over the grid and the samples);
- the reference gate nb, and M1's drains dp and dn, where M1's sinks set its
  current, sit above 0.2 V. These are M2's gates: the halves have a second
  state with M1 and M2 off and X, O and the cascode node near 0.14 V;
- under 1 nA flows into each input, which drives only gates, so an unsettled
  transient end is refused.

The check is one `set livecheck = ...` line, the same in every deck of the
block (a test holds each equal to the gain bench's). The methods are tried in turn, each only where the one
before gave no live point:

| order | method | why there |
|---|---|---|
| 1 | classic source stepping of 20 steps (`noopiter gminsteps=0 srcsteps=20`) | no run of it overflowed a body's expression in 900 runs of three sizings and the 600 below |
| 2 | dynamic gmin stepping | the method the landed chain gave the 23 runs where 20 steps fail |
| 3, 4 | source stepping of 1 and 50 steps | not reached in the run below |
| 5 | a transient with the supply ramped over 10 us, 30 us long, 100 ns steps (`optran 0 0 0 100n 30u 10u`) | the fallback, once; a point still not live prints no figure |

A static method that fails hands over to ngspice's own transient (10 us, no
ramp), whose end the input-current limit has refused every time so far;
signoff's note that an operating point converged only by ngspice's transient
fallback comes from those runs. In the cmrr bench the INN and VDD drives solve
their points again by the method taken, and each must also draw the first
drive's supply current within 0.1 %. Every `.ac` solves its point anew, and we
found no way to hand one `.ac`'s point to the next without reloading the
circuit, so a cmrr point that only the ramped transient reaches is reached by
it three times, once a drive. That is a listed miss (a strict xfail in
`tests/test_cmrr_bench.py`, on the two-state stand-in); no run of the run below
reached the transient.

Plain `op` first, as the repairs issue asked, did not serve, and neither did
the ramped transient as the first fallback. We ran the first two over the 300
gain conditions (`signoff sim`, 6 workers, before this change), and the third
on the 23 conditions where the chain's 20 steps fail (their decks from the
signoff run of c4bb5a4 with a new `.control` block, each run in ngspice outside signoff):

| attempt | what it gave |
|---|---|
| plain `op` (Newton, then gmin and source stepping) | 297 live; 2 states fed by negative bodies (-4.8 and -5.1 mA from VDD, an output a volt below ground, at fs, -40 C, 1.4 V, code 3 and ss, 125 C, 1.6 V, code 1); 1 run voided by `Error: 2.40922e+213, 2 out of range for ^` in the body b.xdut.xrfn4.brbody during Newton's first iterations (sf, -40 C, 1.4 V, code 4) |
| gmin stepping first (`noopiter`) | 2 runs voided by the same overflow, in dynamic gmin stepping (tt, -40 C, 1.4 V, code 2 and tt, code 4, sample 6) |
| source stepping of 20 steps, then the ramped transient | 20 steps failed in 20 of the 23 in that trial (fs, 27 C; sf, -40 C, 1.6 V; sample 5), the transient ran there, and every end still drew 1.8 to 4.7 uA into the inputs at 30 us, which the live check refuses; the other 3 solved by 20 steps there |

So the chain keeps the static methods before the transient. The dead state of
the level-shifted follower (M1 and M2 off at 15 uA) would fail both the supply
current's 30 uA and the 0.2 V limits.

`tests/test_bridge_pga_gain.py` runs the gain bench on a stand-in whose
reference gate has a second, dead state at 0 V (`nb_latch = 1` in
`tests/cases/gain_standin.sp`): every static method settles there, and the
ramped transient, with a 2 pF kick from VDD, leaves it once and gives the
stand-in's figures; without the kick the bench prints no figure. Each limit of
the check has a case just inside and just past it on the cmrr stand-in, and a
supply resistor altered before the INN drive by 0.09 % and 0.11 % holds the
later drives' 0.1 %.

### Run cost

The core-seconds a run of each bench: the CPU time (user and system) of every
ngspice run that one `signoff run signoff/bridge_pga.toml` started under
`taskset -c 0,1`, over their count. We measured it with `/usr/bin/time` around
each ngspice run, for these two runs only; it is a benchmark, not a test.

| bench | runs | before (c4bb5a4) | after | fallbacks after |
|---|---|---|---|---|
| gain | 300 | 1.374 core-s (412.1 core-s in all) | 0.607 core-s (182.1) | 23 runs took gmin stepping, none the ramped transient |
| cmrr | 300 | 1.988 (596.5) | 0.931 (279.2) | 23 gmin stepping, none the transient |
| fault rf_half_units | 150 | hung in 5 runs before | 0.523 (78.5) | 10 (9 gmin stepping, 1 one-step source stepping) |
| noise (this change) | 30 | | 1.50 (45.0) | 3 gmin stepping |
| trnoise | 1 | | 36.6 | gmin stepping, as 20 steps fail in its transient |
| loop | 150 | 6.23 (first form) | 4.03 (604.7) | 22 gmin stepping |
| startup | 30 | | 3.34 | 4 gmin stepping; 2.9 to 8.6 a run |

The loop rows are the whole CPU time of `signoff sim signoff/bridge_pga.toml
loop --schematic` over the grid under `taskset -c 0-3`, signoff's own work
included, the first form's before its runs shared the solved point. The startup
row is ngspice's own time in a serial `signoff sim` of its 30 conditions on one
core. In `signoff run signoff/bridge_pga.toml` on this change under `taskset
-c 0,1`, the spec stage took 986 s and the faults 397 s, 1388 s in all against
566 s before. comp_cap_removed's 150 loop runs were among the faults then; it
is no `[[fault]]` now (under Loops). The noise and trnoise rows come from `signoff sim signoff/bridge_pga.toml noise
--schematic` under `taskset -c 0,1` and `signoff sim ... trnoise --schematic`
under `taskset -c 0`, timed the same way. A noise run solved by 20 steps costs
1.0 to 1.6 core-s, because `.noise` solves the point a second time, and one
that needs gmin stepping 3.3 to 4.1. The trnoise run spends about 90 % of its
time in the 64 us transient.

cmrr_mismatch runs at all five corners since issue 36, so a signoff run makes
900 cmrr runs (150 on the grid, 750 samples) where it made 300. `signoff sim
... cmrr --schematic --samples 30` on the CMFB of pfet sources took 711
core-seconds (user and system, by `/usr/bin/time`) for the 900 under `taskset
-c 2-7`, signoff's work included, 0.79 core-s a run. The loop bench, timed the
same way over its 150 runs of the grid, took 268 core-seconds, 1.79 a run,
against the 4.03 of the table (issue 25's block and run). The
`signoff run` of that change under `taskset -c 3-7` took 269 s in its spec
stage and 48 s in its faults.

In `.ci/run` on a clean clone of 4104824 (this change) under `taskset -c 0,1`,
the block's stage took 566 s and the whole of CI 1737 s. The build (650 s
against 403) and the primitives' stage (344 s against 265) took longer in the
same run with no change of theirs, so the machine ran slower than on the day
of the figures below.

The whole `signoff run` took 519 s before and 287 s after, the fault's 44 s
included (1020 and 554 core-s). In `.ci/run` on a clean clone of b9191e4 under
`taskset -c 0,1` its stage took 314 s, against 607 s for c4bb5a4, and the whole
of CI 1040 s against 1372 s. A run solved by 20 steps costs 0.53 core-s in
the gain bench and 0.82 in the cmrr bench (three drives, three solves); one
that needs gmin stepping costs 1.5 and 2.3, most of it in ngspice's own
transient after the failed first way. A first run of this change, whose
loop variable was still named `method` (ngspice passes a variable of that name
on as its integration method and refused it with a message each time), read
0.555 and 0.999. Every one of the 810 printed figures of the two benches is
the same as before to the printed digit. Before, each way solved the point
twice after a `reset`, which reloads the circuit and its models (0.3 core-s
each), and the `.ac` solved it a third time.

### CMRR and PSRR

The cmrr bench, `benches/cmrr.sp`, holds the inputs at VDD/2 with 2 pF on each
output and G2..G0 from `{gain_code}`, and runs three `.ac` at 1 Hz: INP alone,
INN alone and VDD alone, each with 1 V.

| figure | definition |
|---|---|
| Aij | output i (OUTP, OUTN) per input j (INP, INN) |
| differential gain | (A11 - A12 - A21 + A22)/2 |
| common-mode term | A11 + A12 - A21 - A22, the differential output per common-mode input |
| cmrr_db | differential gain over common-mode term |
| psrr_db | differential gain over the differential output per volt on VDD |

A symmetric schematic gives a common-mode term at the solver's resolution, so
each ratio stops at a stated ceiling of 200 dB (a term under 1e-10 of the
differential gain is read as 1e-10 of it, with a note line). A differential
gain under 1e-3 prints no figure. The rows cmrr (the grid), cmrr_mismatch (30
seeds at every code and each of the five corners) and the stretch row psrr (30
seeds at tt, code 4) read it.
`tests/test_cmrr_bench.py` holds its arithmetic on a stand-in of ideal sources
(`tests/cases/cmrr_standin.sp`) against hand values: a planted gain mismatch
on the OUTP side and then the OUTN side gives the same 46.02 dB and 56.48 dB,
cases just above and below 60 dB, a term of exactly zero at the ceiling, and
each limit of the live check just inside and just past.

On the symmetric schematic, the grid row measures only what the drawing makes
unequal, such as the Rs switches' source and drain areas. The mismatch row is
the design's. The study `python -m study.block.cmrr_sensitivity` (written to
`study/block/cmrr_sensitivity.md`) moves one device group of half P at a time,
a MOS group by a 1 mV gate offset and a resistor group by 1 % of its length,
runs the bench at tt at every code, and weighs each change by the kit's sigma
for that group (`sw_mm_*` over sqrt(W L)). The root sum of squares is the
predicted sigma, which it holds against the rms of the same 30 seeds: they
agreed within 4 to 12 % on the first sizes and within 6 to 17 % on the final
ones.

On the first sizes, at code 0, M2 gave 53 % of the variance, the X source 17 %,
the load 15 % and M3 10 %. M2's VTH moves alpha, the ratio of M3's current to
M2's, so the common-mode current at X, the X source's and M2's output
conductance times the input's common mode, reaches the two outputs unequally
through Rf. The X source's and the load's conductance mismatch add the same
kind of term. That term does not grow with the gain, so CMRR rises by about
6 dB a step and code 0 is the worst.

| attempt | what changed | worst seed at codes 0, 1, 2, 3, 4 (dB) | other rows |
|---|---|---|---|
| before | the block of the previous step | 52.04, 58.18, 63.96, 69.30, 73.29 | |
| 1 | W and L of MX, M2 (so M3) and ML twice, by hand in a scratch copy of the sizes | 59.92, 65.83, 71.10, 75.23, 73.38 | 24 dB bandwidth 1.33 MHz (2.27 before) |
| 2 | MX and ML four times, M2 as drawn | 55.51 at code 0 | bandwidth 2.34 MHz; seed 10 hung past 3 minutes in both benches |
| 3 | MX and ML four times, M2 twice | 61.41, 67.15, 72.06, 75.64, 73.18 | bandwidth 1.33 MHz; the study then gave M1's sink MD 29 %, M2 30 % and MCL 25 % at code 0 |
| 4 | attempt 3 with MD twice and MCL at twice its W and L | 64.81, 70.26, 74.64, 76.02, 73.73 | |
| drawn, first CMFB | attempt 4 through the search's lengths for mismatch (`study/sizes.toml`) | 64.26, 70.20, 75.37, 76.21, 73.73 | the CMFB of pfet sources, as drawn now: 66.32, 73.17, 75.83, 75.05, 73.04 (Figures) |

Attempts 1 to 4 ran on scratch copies with an earlier operating-point method
of the benches (source stepping, then the ramped transient, without the settle
and repeat checks). The drawn sizes differ from attempt 4 in finger count
only: the search draws fingers of at most 4 um. With the CMFB of pfet sources,
at code 0 M2 gives 58 %, M3 17 %, M1, MX and the CMFB source's cap MCL 6 %
each and MC 1 % of the predicted variance at tt (`study/block/cmrr_sensitivity.md`,
on the CMFB of fdd5826); before it, MCL gave 17 % and MC 9 %.

### Noise

ngspice gives the res_xhigh_po body no thermal noise (finding R14), so a noise
deck that leaves out one body reads low. `make netlists` therefore writes,
beside the block's netlist and from the same description, a companion for
every body, `build/spice/bridge_pga_companions.sp`. Each companion is a plain
resistor of the body's value, whose noise voltage drives a transconductance of
1/R across the body's inner nets t1 and t2, reached by hierarchical name under
the bench's instance `xdut` (`xdut.xrfp1.t1`). It injects 4kT/R and loads
nothing. A body added to the description gets its companion with it, and
`make checks` runs `python -m dhalayoutkit.checks.companions`, which reads
both files and fails on a body without a companion, a companion without a
body, a value of another size, or a line of another form.

The value is the kit's body resistance at zero bias, written in the kit's own
parameters (`sw_sky130_fd_pr__res_xhigh_po_rs` and `sw_polycd`), so it follows
the corner's sheet resistance, and it is flat in temperature as ngspice
simulates the body (finding R13). At the operating points of the run below,
the kit's voltage and substrate terms move a body by at most 0.082 % (RREF1,
whose r1 end sits at 1.54 V over its substrate), so a companion's density is
off by 0.041 % at most. The largest voltage across a body is 230 mV on RVC,
where the terms move it by under 0.001 %.

The noise bench, `benches/noise.sp`, drives the inputs from one noiseless
source `vdif` through two ideal halves (+0.5 and -0.5) at VDD/2, with G2..G0
from `{gain_code}` and 2 pF on each output. It finds its point as the gain
bench does, reads the differential gain from the `.ac` of that point, and runs
`.noise` of v(outp, outn) at 100 Hz, 1, 10 and 100 kHz. en_100k and en_100 are
the output density over the differential gain at the same frequency, in
nV/rtHz. `.noise` solves its own point, from scratch, by the way that gave the
live one, so the bench also requires M1's gm on each side to come back within
1e-6 of the live point's before it prints a figure. Each run writes the noise
plot and the operating point to its folder (`noise_spectrum.raw`,
`noise_op.raw`), from which `python -m study.block.noise` writes
`study/block/noise.md`.

| figure | definition |
|---|---|
| en_100k | density of v(outp, outn) at 100 kHz over the differential gain there (row noise_100k, 24 dB) |
| en_100 | the same at 100 Hz (stretch row noise_100) |

On the schematic, in a `signoff run signoff/bridge_pga.toml` of this change
(under `taskset -c 2,3`, and the same 60 figures in `.ci/run` on a clean clone
of 4104824), the block misses noise_100k at 28 of its 30
conditions, by 30.33 nV/rtHz at worst against 20, and the stretch row noise_100
at all 30. `study/block/noise.md` holds every condition's figures. The worst
of the two supplies, en_100k (en_100) in nV/rtHz:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 21.73 (285) | 23.74 (328) | 27.15 (389) |
| ss | 24.16 (274) | 26.43 (318) | 30.33 (380) |
| ff | 19.25 (301) | 21.06 (342) | 24.29 (401) |
| sf | 21.90 (271) | 24.04 (316) | 27.68 (378) |
| fs | 21.41 (307) | 23.24 (345) | 27.88 (412) |

At the worst condition for en_100k (ss, 125 C, 1.4 V) the five largest
contributions, in ngspice's per-device noise referred to the input, are M1's
sinks MDp and MDn (14.04 nV/rtHz each, 21.4 % of the power each) and M1p and
M1n (13.31, 19.3 % each), then M2p (3.64, 1.4 %). By kind, the sinks give
43 %, M1 39 %, the 90 Rs bodies 11 %, M2 2.9 % and the X sources 2.2 %. At
100 Hz the sinks' flicker noise is 96.5 % of the power (fs, 125 C, 1.4 V).
Both point at the level-shifted follower of architecture section 5.6: a sink
at a quiet level and more gm in M1.

The cross-check, `benches/trnoise.sp`, feeds INP and INN from VDD/2 through
1 kOhm each (the bridge's arms), with a transient noise source of 4kTR in
series with each arm, and compares the rms of a transient's differential
output over a band with the `.noise` of the same two resistors over the same
band. ngspice's `trnoise` source draws a new sequence in every run whatever
`.option seed` says (8 runs of one deck at one seed gave 8 values), which
would make the row a new draw each time. The arms therefore take `trrandom`
Gaussian samples, which follow the run's seed, held for 125 ns and scaled at
the circuit temperature itself to 4kTR at low frequency.

| choice | value | reason |
|---|---|---|
| code | 4 (24 dB) | the noise row's step |
| band | FFT bins 2 to 224, 23 kHz to 3.5 MHz | past the 2 MHz edge at 24 dB, above which the block falls 12 dB an octave |
| record | 512 samples of 125 ns (64 us) after 500 ns at the checked point | about 136 independent bins of the block's noise, so one seed's draw lies within about 4 % (1 sigma) |
| output grid | 31.25 ns, 2048 points, no window | nothing above the band folds back; each bin's power is half its magnitude squared |
| step limit | 31.25 ns | in a trial of 11 tones, steps of up to 50 ns (as `trnoise`'s breakpoints left them) read the block 6 % low at 2 MHz against `.ac`, and a quarter sample left 0.4 % |
| `.noise` shaping | the arms' density times sinc^2 of f times 125 ns | the held samples' own spectrum, 0.91 of the arms' power in the band on the block |

The deck solves each way's point with a transient of one step before the arms
move, checks it, and requires the `.noise` of that way to bring back M1's gm
within 1e-6, because source stepping passes in `.noise` and fails in a
transient on the block at tt (a singular matrix at `xdut.rs8b1`, then
ngspice's own transient ends off the point). The long transient's point at
0 s must draw the checked supply current within 0.1 %. On the schematic at tt
it read ratio 1.0248 (rms 151.3 against 147.6 uV), by dynamic gmin stepping,
in `signoff sim ... trnoise --schematic` and in the CI run of 4104824 (the
`signoff run` above came before the bench). The same deck run in ngspice outside signoff at seeds 2 to 7
read 0.956 to 1.065; over the seven seeds the mean is 0.997 and the spread
3.9 % (1 sigma), as the record's length predicts.

Tests (`tests/test_noise_bench.py`, `tests/test_trnoise_bench.py`):

- the companions' count against the bodies', a body planted in the netlist
  without one (refused by the check and by its command), a body added to the
  description (it gets one), and garbled companion lines;
- each of the three body sizes' companion value against the kit's body at
  zero bias, at nominal, high and low sheet resistance, within 1e-5; the
  voltage and substrate terms against ngspice at 0.3 V across and 1.4 V
  from the substrate, within 2e-6;
- the bench's input referral on a stand-in of two known resistors into an
  ideal differential gain (`tests/cases/noise_standin.sp`): 25.75 nV/rtHz by
  hand within 1 % at 100 Hz and 100 kHz, at two gains and with the pole below
  100 kHz, so a single-ended referral (twice that), a density taken for power
  or a gain read at another frequency fails; a dead point, and a `.noise`
  point whose gm moved 1e-5 (1e-7 passes), print no figure;
- the trnoise bench on a stand-in gain into one pole
  (`tests/cases/trnoise_standin.sp`): the `.noise` rms against Simpson's rule
  over the hand density within 0.2 % at -40, 27 and 125 C, the pooled
  transient rms of 16 seeds within 4 % of it, each seed's ratio within the
  row, a seed that repeats its draw, and every refusal of the deck (a dead
  point, a point that moves, a short record, a missing arm);
- the study's reading of ngspice's raw files, its ranking in both orders, and
  a garbled or missing file.

### Loops

The loop bench measures the block's three loops by Tian's method, with every
other loop closed. It is a command bench: `python -m dhalayoutkit.loop` reads the
netlist signoff hands it, cuts five probes into a copy by instance name, and runs
`benches/loop.sp` on it. A probe is a voltage source in series with the break
and a current source into its near side, both at dc 0 and ac 0, so a probe left
undriven keeps its loop closed.

| probe | net cut | moved to the far side | loop |
|---|---|---|---|
| rfp, rfn | xp, xn | Rf's end on X (the terminal of XRFp* and XRFn* on that net) | differential, driven in antiphase (row phase_margin, pm_deg) |
| cm | cmfb | the gates of MCp and MCn, so the CMFB amplifier, its follower and its capacitor stay on the near side | CMFB (project row cmfb_phase_margin) |
| dp, dn | dp, dn | the gates of M2 and of every M3 | local, in antiphase and in phase (project row local_phase_margin, the lesser of the two) |

A break whose instance, net or terminal is missing fails the bench. Each loop
takes two `.ac` runs from 1 Hz to 10 GHz at 20 points a decade, a voltage drive
and a current drive, and the module forms the return ratio from the probe's
voltage and current in both (for a pair, from their half differences or half
sums) with the probe tests' formula. The phase margin is read where |T| falls
through 1. A loop whose |T| never crosses 1, crosses more than once, or is not a
positive return ratio at 1 Hz gets no figure, and its row fails at that
condition. A dead point, a run that did not solve the same point, or a file that
can't be read fails the whole bench.

The point is solved once by the gain bench's ways and live check. Every `.ac`
solves its point again from scratch, about 170 Newton iterations by source
stepping, so the bench gives each MOS device the solved point's voltages as its
initial condition (`alter @m...[ic]`) and lets each run start plain Newton
there. Each run then converges in a few iterations. The eight runs' points must
agree within 1 uV and 1 nA and stay within 1 mV and 0.1 uA of the solved point,
because the runs stop within ngspice's own tolerance of it (3.5 uV on the
outputs at tt, 125 C, 1.4 V, with the first CMFB). A first form of the bench,
which solved every run's point by source stepping, cost 6.2 core-s a run in
`signoff sim` over the grid. This one costs 4.0 there, signoff's own work
included, and gave the same 1265 figures within 0.025 deg and the same runs
without a figure. At the least differential margin, 20 points a decade read
within 0.05 deg of 80 (44.034 against 43.984 deg, the run's deck rerun by hand).

Worst figures over the 150 conditions of the grid (five corners, -40, 27 and
125 C, 1.4 and 1.6 V, codes 0 to 4), from `signoff run signoff/bridge_pga.toml`
of commit fdd5826 under `taskset -c 2-7` (`study/block/loop.md`, written by
`python -m study.block.loop` from that run's folders):

| loop | least margin | where | under 45 deg | no figure |
|---|---|---|---|---|
| differential, at Rf | 43.29 deg | sf, -40 C, 1.4 V, code 0 | 7 (all at code 0) | 0 |
| CMFB | 86.42 deg | ff, 27 C, 1.6 V, code 0 | 0 | 0 |
| local, antiphase | 29.54 deg | sf, -40 C, 1.4 V, code 0 | 113 | 0 |
| local, in phase | 20.71 deg | sf, -40 C, 1.4 V, code 4 | 150 | 0 |

- The CMFB loop crosses 1 in every run, between 0.21 and 0.58 MHz, under the
  differential loop's crossings. Its return ratio at 1 Hz is small, 2.39 (fs,
  125 C, 1.6 V) to 5.97 over the grid (1.99 to 5.41 before fdd5826), because
  the CMFB's current meets O through Rf/(1 + alpha), about 5.8 kOhm. The first
  CMFB read 0.0034 at fs, 125 C, 1.4 V. O holds X's level within 7 mV
  (`study/block/bracket.md`).
- The local loop is the weakest. M1's drain carries the gates of M2 and its six
  copies M3 (750 um2 of gate at L = 4 um), so its pole sits near the crossing. The revised cell of
  architecture section 5.6 adds a series RC at M2's gate for this loop.
- Without the output MIM capacitors (the fault comp_cap_removed) the
  differential loop reads 20.07 deg at worst (ss, 125 C, 1.4 V, code 0) and 87
  of 150 runs under 45 deg, in `signoff sim` over the grid on a copy of the
  netlist without them, and `tests/test_loop_bench.py` holds the patch at tt,
  27 C, 1.5 V, code 0 (at least 45 deg with them, under 30 without). As a
  `[[fault]]` signoff ran its 150 loop runs and then refused it, because
  phase_margin misses without it too, so it can catch nothing. The entry lands
  with the revision that meets the row (pending row
  `brief:fault:comp_cap_removed`).

Second opinions (architecture section 10):

- The bench on a stand-in of three two-pole loops of known return ratio
  (`tests/cases/loop_standin.sp`) meets the hand calculation of each loop within
  2 % in crossover and 1 deg in margin, with the antiphase and in-phase local
  loops made unequal in both orders.
- At the least differential margin (sf, -40 C, 1.4 V, code 0), a 10 mV
  differential input step overshoots by 39.4 % and rings at 2.92 MHz
  (`study/block/loop_step.sp`). The decrement between its first two peaks gives
  a damping of 0.293, which a loop of two poles has at 32.5 deg. A two-pole
  loop at the differential probe's 43.5 deg would overshoot 25.0 %, and at the
  local probe's 29.6 deg 42.2 %. The step rings at the weaker local loop's
  margin, near both crossings (2.44 and 3.07 MHz).

### Start-up

The startup bench, `benches/startup.sp`, solves the point by the gain bench's
ways and live check and keeps its output levels and supply current. It then
puts a 10 us ramp from 0 V on VDD and runs a transient with `uic` from every
node at 0 V, the inputs at VDD/2 and G2..G0 following the supply, and 2 pF on
each output. t_on_us is the last time either output lies more than 10 mV from
its level, or the supply current more than 50 % from its own, less the 10 us
ramp (clamped at 0). A record that ends out of band prints its end less the
ramp, 60 us, so a block that never starts fails the row (finding R8).

- The ramp goes on VDD only after the point is solved, because the ramped-
  transient way takes a source's transient value at time 0, and a ramp written
  on the source's line would give that way a supply of 0 V.
- The supply current's band stands guard against a reference that has not
  started, which draws 0 to 6.5 uA at most conditions against 45 to 155 uA. A
  started block was still up to 29 % off its current when its outputs settled,
  so a 10 % band let the current's slow tail decide t_on at 21 of 30
  conditions.
- The step limit is 0.2 us. At tt, 27 C, 1.5 V it reads 15.879 us, against
  15.850 with 0.05 us and 20.448 with 0.5 us (`signoff sim` runs).

Over the row's 30 conditions, in `signoff run signoff/bridge_pga.toml`:

| condition | t_on |
|---|---|
| worst, ss, -40 C, 1.4 V | 31.92 us |
| tt, 27 C, 1.4 V | 16.71 us |
| best, ff, 27 C, 1.6 V | 10.33 us |

The deck writes the transient's outputs and supply current to its run folder.
`python -m study.block.startup` reads a record again by its own code: it finds
16.708 us at tt, 27 C, 1.4 V in that run, as the bench prints, and agreed with
the bench to 5e-5 us at all 30 conditions of a `signoff sim` run. By hand, in a
`signoff sim` run at tt, 27 C, 1.5 V, outp crosses -10 mV between 25.7922 us
(-12.556 mV) and 25.9922 us (-6.698 mV), at 25.8795 us, which is 15.8795 us
after the ramp, and the bench printed 15.8794 us.

Without the start-up device RSK (the fault startup_removed) every condition
reads 60 us within the record. At 125 C the block then starts by leakage later
on, in a run of 400 us made outside signoff: 67 to 69 us after the ramp at fs,
89 to 93 us at ff, 231 to 234 us at tt, 262 to 276 us at sf, and not by 390 us
at ss. The fault is caught at fs, 125 C by about 17 us only.

### Figures

The figures of `signoff run signoff/bridge_pga.toml` on this schematic with the
CMFB of nfet pairs and pfet sources, run on commit fdd5826 under `taskset -c 2-7`.
Each row's figure is its worst over the five corners and over what it runs at:
- the grid rows (gain_error, bandwidth_24db, noise_100k, supply_current, cmrr,
  the loop rows, startup_time) at -40, 27 and 125 C, 1.4 and 1.6 V;
- cmrr_mismatch in 30 mismatch samples at each corner, at 27 C, 1.5 V, every code;
- cmrr_mismatch_ends in the same 30 samples at each corner, at -40 and 125 C,
  1.4 and 1.6 V, codes 0 and 4;
- gain_error_mismatch and psrr in 30 samples at tt, 27 C, 1.5 V.

| row | limit | worst | where | state |
|---|---|---|---|---|
| gain_error | -1 to 1 dB | -2.268 dB | fs, 125 C, 1.4 V, code 4 | missed, 5 of 150 runs |
| gain_error_mismatch | -1 to 1 dB | +0.453 dB | tt, code 2, sample 18 | met |
| bandwidth_24db | at least 1 MHz | 1.35 MHz | ss, -40 C, 1.4 V | met |
| supply_current | at most 300 uA | 157.7 uA | ff, 125 C, 1.6 V, code 4 | met |
| cmrr | at least 60 dB | 117.0 dB | fs, 125 C, 1.4 V, code 0 | met |
| cmrr_mismatch, tt | at least 60 dB | 66.32 dB | code 0, sample 25 | met |
| cmrr_mismatch, ss | at least 60 dB | 64.75 dB | code 0, sample 25 | met |
| cmrr_mismatch, ff | at least 60 dB | 68.49 dB | code 0, sample 25 | met |
| cmrr_mismatch, sf | at least 60 dB | 64.92 dB | code 0, sample 25 | met |
| cmrr_mismatch, fs | at least 60 dB | 66.01 dB | code 4, sample 2 | met |
| cmrr_mismatch_ends, tt | at least 60 dB | 60.87 dB | -40 C, 1.4 V, code 0, sample 25 | held in all 240 runs |
| cmrr_mismatch_ends, ss | at least 60 dB | 58.07 dB | -40 C, 1.4 V, code 0, sample 25 | missed, 1 of 237; 3 runs with no figure |
| cmrr_mismatch_ends, ff | at least 60 dB | 54.93 dB | 125 C, 1.4 V, code 4, sample 2 | missed, 5 of 239; 1 run with no figure |
| cmrr_mismatch_ends, sf | at least 60 dB | 53.94 dB | -40 C, 1.4 V, code 0, sample 25 | missed, 6 of 233; 7 runs with no figure |
| cmrr_mismatch_ends, fs | at least 60 dB | 40.41 dB | 125 C, 1.4 V, code 4, sample 2 | missed, 52 of 239; 1 run with no figure |
| psrr (stretch) | at least 60 dB | 77.78 dB | tt, code 4, sample 26 | met |
| noise_100k | at most 20 nV/rtHz | 30.33 nV/rtHz | ss, 125 C, 1.4 V | missed, 28 of 30 runs |
| noise_100 (stretch) | at most 200 nV/rtHz | 416.9 nV/rtHz | fs, 125 C, 1.4 V | missed, 30 of 30 |
| noise_cross_check | 0.8 to 1.25 | 1.0250 | tt | met |
| phase_margin | at least 45 deg | 43.29 deg | sf, -40 C, 1.4 V, code 0 | missed, 7 of 150 runs |
| cmfb_phase_margin (project) | at least 45 deg | 86.42 deg | ff, 27 C, 1.6 V, code 0 | met, every run crosses |
| local_phase_margin (project) | at least 45 deg | 20.71 deg | sf, -40 C, 1.4 V, code 4 | missed, every run |
| startup_time | at most 50 us | 38.92 us | sf, -40 C, 1.4 V | met |

Worst cmrr_mismatch at each corner and code (dB, 30 samples each):

| corner | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| tt | 66.32 | 73.17 | 75.83 | 75.05 | 73.04 |
| ss | 64.75 | 71.16 | 77.76 | 77.69 | 75.64 |
| ff | 68.49 | 73.28 | 73.25 | 72.30 | 70.36 |
| sf | 64.92 | 71.01 | 76.85 | 80.98 | 79.06 |
| fs | 67.19 | 69.31 | 69.05 | 67.98 | 66.01 |

Worst cmrr_mismatch_ends at each corner, temperature, supply and code (dB, 30
samples each; the sample in brackets; fewer than 30 where runs gave no figure):

| corner | temp (C) | vdd (V) | code 0 | under 60 | code 4 | under 60 |
|---|---|---|---|---|---|---|
| tt | -40 | 1.4 | 60.87 (25) | 0 of 30 | 77.28 (2) | 0 of 30 |
| tt | -40 | 1.6 | 62.41 (25) | 0 of 30 | 78.86 (2) | 0 of 30 |
| tt | 125 | 1.4 | 66.42 (2) | 0 of 30 | 62.45 (2) | 0 of 30 |
| tt | 125 | 1.6 | 71.53 (2) | 0 of 30 | 68.57 (2) | 0 of 30 |
| ss | -40 | 1.4 | 58.07 (25) | 1 of 30 | 73.95 (25) | 0 of 30 |
| ss | -40 | 1.6 | 61.08 (25) | 0 of 29 | 79.75 (25) | 0 of 28 |
| ss | 125 | 1.4 | 70.26 (2) | 0 of 30 | 67.08 (2) | 0 of 30 |
| ss | 125 | 1.6 | 70.01 (25) | 0 of 30 | 71.36 (2) | 0 of 30 |
| ff | -40 | 1.4 | 62.83 (25) | 0 of 30 | 73.03 (2) | 0 of 30 |
| ff | -40 | 1.6 | 63.76 (25) | 0 of 30 | 75.68 (2) | 0 of 29 |
| ff | 125 | 1.4 | 59.07 (2) | 1 of 30 | 54.93 (2) | 4 of 30 |
| ff | 125 | 1.6 | 67.95 (2) | 0 of 30 | 64.36 (2) | 0 of 30 |
| sf | -40 | 1.4 | 53.94 (25) | 6 of 26 | 65.79 (28) | 0 of 28 |
| sf | -40 | 1.6 | 60.73 (25) | 0 of 30 | 76.63 (25) | 0 of 29 |
| sf | 125 | 1.4 | 70.29 (25) | 0 of 30 | 71.04 (2) | 0 of 30 |
| sf | 125 | 1.6 | 70.42 (25) | 0 of 30 | 74.00 (2) | 0 of 30 |
| fs | -40 | 1.4 | 60.99 (25) | 0 of 30 | 68.87 (2) | 0 of 30 |
| fs | -40 | 1.6 | 61.61 (25) | 0 of 29 | 72.59 (2) | 0 of 30 |
| fs | 125 | 1.4 | 43.95 (2) | 21 of 30 | 40.41 (2) | 24 of 30 |
| fs | 125 | 1.6 | 58.25 (2) | 1 of 30 | 54.47 (2) | 6 of 30 |

cmrr_mismatch_ends is missed at 8 of its 40 conditions (at ss, ff, sf and
fs), and signoff reads it as not measured, since 12 of its 1200 runs gave no
figure. All twelve are at -40 C, and in each source stepping failed and
ngspice's own transient fallback took over:
- in seven, the fallback overflowed in a res_xhigh_po body ("out of range for
  ^"). Each printed a figure from the bench's next way, but signoff takes no
  figure from a log that holds an ngspice error;
- in two (sf, 1.4 V, code 0, sample 30 and ss, 1.6 V, code 4, sample 21), the
  fallback stopped at "timestep too small";
- in two (fs, 1.6 V, code 0, sample 8 and sf, 1.6 V, code 4, sample 9), the log
  ends inside the fallback, and in one (sf, 1.4 V, code 0, sample 4) after
  singular-matrix warnings.

The misses have two causes:
- At 125 C, fs and ff, 1.4 V, and fs, 1.6 V, M1 has no room: its drain is M2's
  gate, at 0.48 V with X at 0.58 V at fs, 1.4 V, code 4 (the operating point
  quoted in the issue on CMRR at 125 C). This is the cause of the gain_error
  miss below.
- At sf and ss, -40 C, 1.4 V, code 0, X sits highest (1.19 V at sf), and the X
  source and the load have the least room, so the common-mode current that
  their output conductances give is largest there, and the halves' mismatch
  turns it into a differential output: M2 first, then the X source, M1's
  sink and M3 (the sensitivity study's method at sf, -40 C, 1.4 V, code 0, a
  scratch run of 2026-12-24; M1's group gave no figure there).

Five of the -40 C conditions at code 0 (tt, 1.4 V; ss and sf, 1.6 V; fs at
both supplies) hold only from the change that drew MC with three fingers, its
cap at three times its nominal and the CMFB mirror with four (fdd5826).
Before it, fs, -40 C, 1.6 V, code 0 read 58.71 dB in sample 25. MC then ran at
its cap MCL's knee (MCL at 0.210 V against a VDSAT of 0.211 V in that sample),
so MCL, not the CMFB, set MC's current. The CMFB's return ratio was not the
limit there: a copy with the amplifier's devices four times as long read a
return ratio of 10.5 and 57.50 dB in the same sample (scratch runs of
2026-12-24).

The level-shifted follower of architecture section 5.6 mends the first cause,
and it is not drawn: the row stands unmet with the block's 40.41 dB. It was
tried in ten recorded attempts on scratch netlists (the commit messages of
1b5cf65 and eeab727; the sums and the 62.99 dB
below are scratch runs of the cmrr bench on 2026-12-24). The best form met 60 dB
at 125 C in every run (60.91 dB at worst), but each form that met it lost
conditions that the block held with the CMFB before fdd5826:
- cmrr_mismatch at sf, 27 C, code 0 fell to 59.88 dB in sample 18. That form
  runs M1 at twice the search's i1, which the X source carries too. The
  sensitivity study's method (MG and MP added as groups) puts the sum at that
  condition at 69.5 dB at one sigma, against 73.0 for that block. A copy at the
  search's i1 (MD five times as wide) read 62.99 dB in sample 18, but the form
  at that i1 with MD ten times as wide read 43.7 nV/rtHz at 100 kHz, and at
  1.5 times the start-up failed.
- At -40 C, code 0, where the second cause bounds the row, the same sum at sf,
  1.4 V is 56.1 dB against that block's 61.7, and ff, 1.4 V read 59.92 dB
  against its 60.67.

The five runs that miss gain_error lie at 125 C, fs and ff, 1.4 V, where M1's
|VTH| falls, X sits near 0.58 V with the inputs at 0.7 V and M1's drain at M2's
VGS leaves M1 out of saturation. The study's search checks M1's room only at
sf, -40 C. A trial of it with that room also checked at fs and ff, 125 C, 1.4 V
kept none of its 20,000 vectors; the next step decouples M1's drain from M2's
gate (the level-shifted follower). The first sizes missed in 7 of 150 runs,
-3.80 dB at worst.

The supply current in the resistor's temperature bracket (finding R13,
`study/block/bracket.md`, nominal sheet resistance) is 178.7 uA at ff, 125 C,
1.6 V, code 4 (124.9 uA as ngspice simulates it) and 192.8 uA at most (fs,
125 C, 1.6 V). X keeps 0.212 V of room at sf, -40 C, 1.4 V (flat). Saturation
margins below 50 mV remain: M1's sink MD at 125 C (-39 mV in the bracket at
ff, 125 C, 1.6 V, 14 mV flat), the CMFB tail CTB at fs, 125 C, 1.4 V (29 mV
flat, 14 mV in the bracket) and the CMFB mirror's diode CN1 there (24 mV flat;
a diode's drain is its gate, so the margin is its VSG less BSIM4's VDSAT, and
the device is not near triode). The CMFB pair device CA1 has 54 mV at sf,
-40 C, 1.4 V (20 mV before the mirror was drawn with four fingers). That study's operating
points are its own deck's, without the benches' checks.

The fault rf_half_units (`tests/faults/rf_half_units.patch`, Rf drawn with two
units in place of four) is a `[[fault]]` of `signoff/bridge_pga.toml` on
gain_error_mismatch (table under Faults), and `tests/test_bridge_pga_gain.py`
applies it too, whose law check then misses at codes 1 to 7 (2.5 to 5.4 dB
short). Its 150 runs on the halved-Rf copy took 44 s on two cores, and none
hung; before the operating point was solved once (below), 5 of them hung past
the bench's 3 minutes.

Tests of the block: `tests/test_bridge_pga_netlist.py` (no ideal element and
legal sizes in the written netlist, a planted 1 kOhm resistor and each other
kind of ideal element refused, the decoder's truth table from ngspice),
`tests/test_bridge_pga_gain.py` (the gain at every code against the law with
the drawn unit counts, and the gain bench's arithmetic, live check and fallback
on an ideal stand-in, one with a second, dead state among them),
`tests/test_cmrr_bench.py` (the cmrr bench on its stand-in, a point that
moves between its drives, and the block at fs, 27 C, 1.5 V, code 0 in mismatch
sample 18 held to 60 dB: 75.92 dB, where the first CMFB read 55.97; the block
at fs, -40 C, 1.6 V, code 0 in sample 25 held to 60 dB: 61.61 dB, where MC ran
at its cap before fdd5826 and read 58.71; and the block at fs, 125 C, 1.4 V,
code 4 in sample 2 held to 60 dB, a listed miss at 40.41 dB, the figure of
signoff's row cmrr_mismatch_ends there),
`tests/test_cmrr_sensitivity.py` (the sensitivity study's netlist copies,
sigmas and sums against hand values),
`tests/test_reference.py` (the reference against its hand value, the start-up
deck with and without RSK), `tests/test_bracket.py`,
`tests/test_noise_bench.py` and `tests/test_trnoise_bench.py` (under Noise),
`tests/test_loop_bench.py` (the loop bench on its stand-in against the hand
calculation, every break point on the block and a missing one, the drive table
read back from ngspice, the runs' points just inside and past their limits, and
the block at tt, 27 C, 1.5 V, code 0 with and without its output capacitors),
`tests/test_loop_study.py` (the step's overshoot and damping against a textbook
step of two poles), and `tests/test_startup_bench.py` (the startup bench on its
stand-in against the hand calculation, both outputs in either order, each band
just inside and past, and the block with and without RSK).

Study decks of the block live under `study/block/` (a folder the sizing digest
does not read): `op.sp` and `reference.py` hold the reference against its hand
value, `startup.sp` starts the block from all nodes at 0 V with and without the
start-up device, `bracket.py` runs the block with every res_xhigh_po body
scaled by its model's temperature coefficients (finding R13), writing
`study/block/bracket.md`, `cmrr_sensitivity.py` writes
`study/block/cmrr_sensitivity.md`, `noise.py` writes `study/block/noise.md`
from the noise bench's run folders of a signoff run, `loop.py` writes
`study/block/loop.md` from the loop bench's run folders and runs
`loop_step.sp` at the least differential margin, and `startup.py` reads a
startup run's record again.
