from dataclasses import dataclass

from dhalayoutkit import tech
from dhalayoutkit.checks.geometry import Extraction, matched_groups, set_terms

LIMIT_NM = tech.GRID        # one grid step, each axis


@dataclass(frozen=True)
class Offset:
    nets: tuple             # the matched set
    reference: str          # its first net
    net: str
    dx: float               # nm
    dy: float               # nm

    def worst(self) -> float:
        return max(abs(self.dx), abs(self.dy))


def group_centroid(devices: list) -> tuple:
    area = sum(device.area for device in devices)
    x = sum(device.area * device.center[0] for device in devices) / area
    y = sum(device.area * device.center[1] for device in devices) / area
    return x, y


def offsets(extraction: Extraction, matched: list) -> list:
    figures = []
    for members in matched:
        nets, _ = set_terms(members)
        groups = matched_groups(extraction, members)
        x0, y0 = group_centroid(groups[0])
        for net, group in zip(nets[1:], groups[1:]):
            x, y = group_centroid(group)
            figures.append(Offset(tuple(nets), nets[0], net, x - x0, y - y0))
    return figures


def judge(figures: list, limit: float = LIMIT_NM) -> tuple:
    """The worst offset, and (offset, axis, value) for every axis past the limit."""
    if not figures:
        raise ValueError("no centroid figures to judge")
    worst = max(figures, key=Offset.worst)
    failures = [(figure, axis, value) for figure in figures
                for axis, value in (("dx", figure.dx), ("dy", figure.dy))
                if abs(value) > limit]
    return worst, failures
