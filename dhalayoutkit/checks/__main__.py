import argparse
import json
import re
import sys
from pathlib import Path

from dhalayoutkit.checks import centroid, dummies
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
                and all(isinstance(nets, list) and all(isinstance(n, str) for n in nets)
                        for nets in entry["matched"])):
            raise CheckError(f"spec file {path}: entry {position} needs a cell name, "
                             "a gds path and a list of matched sets of net names")
        if not entry["matched"]:
            raise CheckError(f"spec file {path}: cell {entry['cell']} lists no matched set")
    return cells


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
    extraction = extract(entry["gds"], entry["cell"])
    if mos_count is not None and mos_count != len(extraction.devices):
        raise CheckError(f"{extraction.where()}: {len(extraction.devices)} devices in the GDS, "
                         f"but {mos_count} in the extracted netlist")
    return (centroid.offsets(extraction, entry["matched"]),
            dummies.rows(extraction, entry["matched"]))


def report(entry: dict, offsets: list, found: list, judge: bool) -> list:
    cell = entry["cell"]
    print(f"# cell {cell} ({entry['gds']})")
    for offset in offsets:
        print(f"# set {' '.join(offset.nets)}: {offset.net} against {offset.reference}")
        print(f"centroid_dx_nm = {number(offset.dx)}")
        print(f"centroid_dy_nm = {number(offset.dy)}")
    for index, row in enumerate(found, 1):
        box = row.box
        print(f"# row {index}: diffusion {box.left},{box.bottom} to {box.right},{box.top} nm, "
              f"{len(row.gates)} gates along {row.axis}")
        print(f"dummies_left = {row.left}")
        print(f"dummies_right = {row.right}")
    if not judge:
        return []

    failures = []
    worst, far = centroid.judge(offsets)
    least, short = dummies.judge(found)
    print(f"# worst centroid offset {number(worst.worst())} nm ({worst.net} against "
          f"{worst.reference}), limit {centroid.LIMIT_NM} nm")
    print(f"# fewest dummies at a row end {least.least()}, minimum {dummies.MINIMUM}")
    for offset, axis, value in far:
        failures.append(f"FAIL {cell} set {'/'.join(offset.nets)} net {offset.net} "
                        f"centroid_{axis}_nm = {number(value)} (limit {centroid.LIMIT_NM})")
    for index, end, count in short:
        failures.append(f"FAIL {cell} row {index + 1} dummies_{end} = {count} "
                        f"(minimum {dummies.MINIMUM})")
    for line in failures:
        print(line)
    return failures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m dhalayoutkit.checks",
                                     description="centroid and dummy checks of matched devices")
    parser.add_argument("spec", help="JSON list of cells, their GDS files and matched nets")
    parser.add_argument("--judge", action="store_true",
                        help="apply the limits and exit 1 on a violation")
    parser.add_argument("--netlist", help="an extracted netlist of one cell: check that cell alone, "
                        "and hold its GDS to the netlist's device count")
    args = parser.parse_args(argv)

    # Every cell is measured before anything is printed, so an error
    # leaves no partial set of figures behind.
    try:
        cells = load_spec(args.spec)
        mos_count = None
        if args.netlist:
            name, mos_count = extracted_cell(args.netlist)
            cells = [entry for entry in cells if entry["cell"] == name]
            if not cells:
                raise CheckError(f"cell {name} of netlist {args.netlist} is not in spec file {args.spec}")
        results = [measure(entry, mos_count) for entry in cells]
    except CheckError as error:
        print(f"checks: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"checks: crashed on {args.spec}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    failures = []
    for entry, (offsets, found) in zip(cells, results):
        failures += report(entry, offsets, found, args.judge)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
