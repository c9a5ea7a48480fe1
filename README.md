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
| 1, device primitives | nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, each at three sizes, alone and abutted to itself (18 cells) | `dhalayoutkit/devices/mos.py`, listed in `cells/primitives.py` and `signoff/primitives.toml` |

Views: `make gds` (build/gds), `make netlists` (build/spice). Layers and rules
live in `dhalayoutkit/tech.py`, each rule with the kit deck's name for it.
Not built yet: everything named on `signoff/pending`.

The MOS cell, gate strap on top: poly gate bar with a licon per finger, li and
met1 bar (pin G); source/drain strips of licon, li, mcon and met1; two met2
buses under the diffusion (pins S and D); a body tap strap (pin B). Implants,
LVTN, HVI and the n-well reach the left and right boundary, so a cell abutted
to itself merges them; every conductor stays at least 0.28 um inside those
sides (0.285 um at the nearest, over the 22 reference cells, measured from
the GDS of `make gds`; the test holds each to 0.15 um).
