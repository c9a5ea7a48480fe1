from pathlib import Path

import klayout.db as kdb

from .. import tech
from ..cell import Cell


def _um(v: int) -> str:
    return f"{tech.um(v):.3f}"


def _rect(box: kdb.Box) -> str:
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def _region(cell: Cell, name: str) -> kdb.Region:
    index = cell.layout.find_layer(*tech.layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.top.begin_shapes_rec(index)).merged()


def boxes(region: kdb.Region) -> list:
    """A Manhattan region as horizontal bands of rectangles, bottom to top."""
    out = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids(kdb.Polygon.TD_simple):
            box = part.bbox()
            if part.area() != box.area():
                raise ValueError(f"metal at {box} is not Manhattan: the LEF writer takes rectangles only")
            out.append(box)
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def lef(cell: Cell) -> str:
    """The abstract of `cell`: its boundary, each pin's own shapes, every other metal as OBS."""
    boundary = _region(cell, "boundary").bbox()
    if boundary.empty():
        raise ValueError(f"{cell.name}: no boundary shape to size the LEF from")
    if (boundary.left, boundary.bottom) != (0, 0):
        raise ValueError(f"{cell.name}: the boundary's lower left is at {boundary.p1}, not the origin")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {_um(boundary.width())} BY {_um(boundary.height())} ;",
             "  SYMMETRY X Y ;"]

    # PINS
    pinned = {name: kdb.Region() for name in tech.LEF_LAYERS}
    for name in cell.ports:
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT"]
        for p in (p for p in cell.pins if p.name == name):
            if p.layer not in tech.LEF_LAYERS:
                raise ValueError(f"{cell.name}: pin {name} is on {p.layer}, which is no routing layer")
            lines += [f"      LAYER {tech.LEF_LAYERS[p.layer]} ;", f"        {_rect(p.box)}"]
            pinned[p.layer].insert(p.box)
        lines += ["    END", f"  END {name}"]

    # OBSTRUCTIONS
    lines.append("  OBS")
    for name, lef_name in tech.LEF_LAYERS.items():
        rest = boxes(_region(cell, name) - pinned[name])
        if rest:
            lines.append(f"    LAYER {lef_name} ;")
            lines += [f"      {_rect(b)}" for b in rest]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(cell: Cell, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef(cell))
    return path
