from dataclasses import dataclass

import klayout.db as kdb

from dhalayoutkit.checks.geometry import CheckError, Extraction, matched_groups

MINIMUM = 1                 # dummy gates at each end of a row


@dataclass(frozen=True)
class Row:
    box: kdb.Box            # the diffusion's (or urpm's) bounding box, nm
    axis: str               # "x" or "y", the direction the devices are ordered in
    gates: tuple            # device names, lowest first
    left: int               # dummies at the low end
    right: int              # dummies at the high end
    layer: str = "diffusion"    # "diffusion" for MOS rows, "urpm" for resistor rows

    def least(self) -> int:
        return min(self.left, self.right)


def gate_axis(box: kdb.Box, gates: list, where: str) -> str:
    # A gate (or a resistor body) crosses its row, so it spans a larger share
    # of the row's width than of its length. A one-finger row can be taller
    # than it is long, which is why the row's own aspect ratio is not used.
    across = {gate.bbox().height() * box.width() >= gate.bbox().width() * box.height()
              for gate in gates}
    if len(across) != 1:
        raise CheckError(f"{where}: the gates of the row at {box} nm do not all lie across it")
    return "x" if across.pop() else "y"


def end_count(flags: list) -> int:
    count = 0
    for dummy in flags:
        if not dummy:
            break
        count += 1
    return count


def rows(extraction: Extraction, matched: list) -> list:
    """Every row that holds a matched device: a diffusion polygon for MOS
    devices, a urpm polygon for resistor bodies."""
    where = extraction.where()
    members = {device.name for nets in matched
               for group in matched_groups(extraction, nets) for device in group}

    found = []
    for layer, polygons, kinds in (("diffusion", extraction.diffusion, "np"),
                                   ("urpm", extraction.resistor_rows, "r")):
        for polygon in polygons:
            row = kdb.Region(polygon)
            if layer == "diffusion":
                devices = [d for d in extraction.devices
                           if d.kind in kinds and not (row & d.shape).is_empty()]
            else:
                devices = [d for d in extraction.devices
                           if d.kind in kinds and (d.shape - row).is_empty()]
            if not any(d.name in members for d in devices):
                continue
            box = polygon.bbox()
            axis = gate_axis(box, [d.shape for d in devices], where)
            position = 0 if axis == "x" else 1
            devices.sort(key=lambda d: d.center[position])
            flags = [d.name not in members for d in devices]
            found.append(Row(box, axis, tuple(d.name for d in devices),
                             end_count(flags), end_count(flags[::-1]), layer))

    if not found:
        raise CheckError(f"{where}: no diffusion or urpm row holds a matched device")
    found.sort(key=lambda row: (row.box.bottom, row.box.left))
    return found


def judge(found: list, minimum: int = MINIMUM) -> tuple:
    """The row with the fewest dummies at an end, and every end short of the minimum."""
    if not found:
        raise ValueError("no rows to judge")
    least = min(found, key=Row.least)
    failures = [(index, end, count) for index, row in enumerate(found)
                for end, count in (("left", row.left), ("right", row.right))
                if count < minimum]
    return least, failures
