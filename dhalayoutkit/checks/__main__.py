import argparse
import json
import re
import sys
from pathlib import Path

from dhalayoutkit.checks import centroid, dummies, rings
from dhalayoutkit.checks.geometry import CheckError, extract


def number(value: float) -> str:
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def load_spec(path: str) -> list:
    spec_path = Path(path)
    if not spec_path.is_file():
        raise CheckError(f"spec file {path} does not exist")
    try:
        spec = json.loads(spec_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"spec file {path} is not JSON: {error}") from None

    cells = spec.get("cells") if isinstance(spec, dict) else None
    if not isinstance(cells, list) or not cells:
        raise CheckError(f"spec file {path} has no list of cells")
    for position, entry in enumerate(cells, 1):
        if not (isinstance(entry, dict)
                and isinstance(entry.get("cell"), str) and isinstance(entry.get("gds"), str)
                and isinstance(entry.get("matched"), list)
                and all(well_formed(members) for members in entry["matched"])):
            raise CheckError(f"spec file {path}: entry {position} needs a cell name, "
                             "a gds path and a list of matched sets, each a list of net names "
                             'or {"nets": [net names], "gate": net name}')
        entry.setdefault("rings", [])
        check_rings(f"spec file {path}: cell {entry['cell']}", entry["rings"])
        if not entry["matched"] and not entry["rings"]:
            raise CheckError(f"spec file {path}: cell {entry['cell']} lists no matched set "
                             "and no ring")
    return cells


def well_formed(members) -> bool:
    if isinstance(members, dict):
        return (set(members) == {"nets", "gate"} and isinstance(members["gate"], str)
                and well_formed(members["nets"]))
    return isinstance(members, list) and all(isinstance(net, str) for net in members)


def check_rings(where: str, listed) -> None:
    if not isinstance(listed, list):
        raise CheckError(f"{where}: rings must be a list")
    kinds = set()
    for ring in listed:
        if not isinstance(ring, dict) or ring.get("kind") not in rings.KINDS:
            kind = ring.get("kind") if isinstance(ring, dict) else ring
            raise CheckError(f"{where}: ring kind {kind!r} is not one of "
                             f"{', '.join(rings.KINDS)}")
        pitch = ring.get("pitch_nm")
        if not isinstance(pitch, int) or isinstance(pitch, bool) or pitch <= 0:
            raise CheckError(f"{where}: the {ring['kind']} ring's pitch_nm {pitch!r} "
                             "is not a whole number of nm above 0")
        if ring["kind"] in kinds:
            raise CheckError(f"{where}: the {ring['kind']} ring is listed twice")
        kinds.add(ring["kind"])


def extracted_cell(path: str) -> tuple:
    """The one subcircuit of an extracted netlist, and its count of kit MOS devices."""
    netlist = Path(path)
    if not netlist.is_file():
        raise CheckError(f"netlist {path} does not exist")
    text = netlist.read_text()
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if len(names) != 1:
        raise CheckError(f"netlist {path} holds {len(names)} subcircuits, not one")
    mos = re.findall(r"^X\S*\s.*\ssky130_fd_pr__[np]fet_\S+", text, re.M | re.I)
    return names[0], len(mos)


def measure(entry: dict, mos_count=None) -> tuple:
    offsets, found, guards = [], [], []
    if entry["matched"] or mos_count is not None:
        extraction = extract(entry["gds"], entry["cell"])
        if mos_count is not None and mos_count != len(extraction.mos):
            raise CheckError(f"{extraction.where()}: {len(extraction.mos)} devices in the GDS, "
                             f"but {mos_count} in the extracted netlist")
        if entry["matched"]:
            offsets = centroid.offsets(extraction, entry["matched"])
            found = dummies.rows(extraction, entry["matched"])
    if entry["rings"]:
        guards = rings.measure(entry["gds"], entry["cell"], entry["rings"])
    return offsets, found, guards


def corners(box) -> str:
    return f"{box.left},{box.bottom} to {box.right},{box.top} nm"


def spot(point: tuple) -> str:
    return ",".join(f"{value:.1f}".rstrip("0").rstrip(".") for value in point)


def report_ring(ring: rings.Ring) -> None:
    head = f"# ring {ring.kind}"
    print(f"{head}, pitch {ring.pitch} nm: tap loops {ring.loops}, holes {len(ring.holes)}, "
          f"devices {ring.gates}")
    if not ring.loops:
        print(f"{head}: the tap has no closed loop, so no contact pitch is measured")
    if ring.stray is not None:
        print(f"{head}: devices outside every hole of the tap, within {corners(ring.stray)}")
    for layer, hole in ring.open_straps:
        print(f"{head}: the {layer} strap does not close round the hole at {corners(hole)}")
    for hole in ring.bare:
        print(f"{head}: no licon on the tap round the hole at {corners(hole)}, "
              "so no contact pitch is measured")
    widest = ring.widest()
    if widest is not None:
        print(f"{head}: widest contact gap {number(widest.width)} nm along the loop, "
              f"from {spot(widest.start)} to {spot(widest.end)} nm, "
              f"round the hole at {corners(widest.hole)}")
    print(f"ring_tap_closed = {ring.tap_closed()}")
    print(f"ring_strap_closed = {ring.strap_closed()}")
    if ring.margin() is not None:
        print(f"ring_pitch_margin_nm = {number(ring.margin())}")


def report(entry: dict, offsets: list, found: list, guards: list, judge: bool) -> list:
    cell = entry["cell"]
    print(f"# cell {cell} ({entry['gds']})")
    for offset in offsets:
        print(f"# set {' '.join(offset.nets)}: {offset.net} against {offset.reference}")
        print(f"centroid_dx_nm = {number(offset.dx)}")
        print(f"centroid_dy_nm = {number(offset.dy)}")
    for index, row in enumerate(found, 1):
        box = row.box
        kind = "gates" if row.layer == "diffusion" else "bodies"
        print(f"# row {index}: {row.layer} {box.left},{box.bottom} to {box.right},{box.top} nm, "
              f"{len(row.gates)} {kind} along {row.axis}")
        print(f"dummies_left = {row.left}")
        print(f"dummies_right = {row.right}")
    for ring in guards:
        report_ring(ring)
    if not judge:
        return []

    failures = []
    far, short = [], []
    if offsets:
        worst, far = centroid.judge(offsets)
        print(f"# worst centroid offset {number(worst.worst())} nm ({worst.net} against "
              f"{worst.reference}), limit {centroid.LIMIT_NM} nm")
    if found:
        least, short = dummies.judge(found)
        print(f"# fewest dummies at a row end {least.least()}, minimum {dummies.MINIMUM}")
    for offset, axis, value in far:
        failures.append(f"FAIL {cell} set {'/'.join(offset.nets)} net {offset.net} "
                        f"centroid_{axis}_nm = {number(value)} (limit {centroid.LIMIT_NM})")
    for index, end, count in short:
        failures.append(f"FAIL {cell} row {index + 1} dummies_{end} = {count} "
                        f"(minimum {dummies.MINIMUM})")
    for ring, figure, value in rings.judge(guards):
        if value is None:
            failures.append(f"FAIL {cell} ring {ring.kind} {figure} not measured")
        elif figure == "ring_pitch_margin_nm":
            failures.append(f"FAIL {cell} ring {ring.kind} {figure} = {number(value)} (minimum 0)")
        else:
            failures.append(f"FAIL {cell} ring {ring.kind} {figure} = {value} (minimum 1)")
    for line in failures:
        print(line)
    return failures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m dhalayoutkit.checks",
                                     description="centroid, dummy and guard ring checks "
                                     "of composites")
    parser.add_argument("spec", help="JSON list of cells, their GDS files, matched nets and rings")
    parser.add_argument("--judge", action="store_true",
                        help="apply the limits and exit 1 on a violation")
    parser.add_argument("--netlist", help="an extracted netlist of one cell: hold that cell's GDS "
                        "to the netlist's device count, and check that cell alone unless --all")
    parser.add_argument("--all", action="store_true",
                        help="with --netlist, check every cell of the spec, still holding the "
                        "netlist's cell to its device count")
    args = parser.parse_args(argv)

    # Every cell is measured before anything is printed, so an error
    # leaves no partial set of figures behind.
    try:
        if args.all and not args.netlist:
            raise CheckError("--all applies to --netlist, and no netlist is given")
        cells = load_spec(args.spec)
        counts = {}
        if args.netlist:
            name, counts[name] = extracted_cell(args.netlist)
            if name not in {entry["cell"] for entry in cells}:
                raise CheckError(f"cell {name} of netlist {args.netlist} is not in spec file {args.spec}")
            if not args.all:
                cells = [entry for entry in cells if entry["cell"] == name]
        results = [measure(entry, counts.get(entry["cell"])) for entry in cells]
    except CheckError as error:
        print(f"checks: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"checks: crashed on {args.spec}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    failures = []
    for entry, (offsets, found, guards) in zip(cells, results):
        failures += report(entry, offsets, found, guards, args.judge)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
