from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from dhalayoutkit import tech

CONDUCTORS = ("sd", "gate", "tap", "nwell", "poly", "licon", "li", "mcon",
              "met1", "via1", "met2", "via2", "met3")
CONNECTIONS = (("sd", "licon"), ("tap", "licon"), ("nwell", "tap"),
               ("gate", "poly"), ("poly", "licon"), ("licon", "li"),
               ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"),
               ("via1", "met2"), ("met2", "via2"), ("via2", "met3"))
LABELLED = ("li", "met1", "met2", "met3")


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    polarity: str           # "n" or "p"
    nets: frozenset         # cluster ids of source, drain and gate
    gate: kdb.Region
    area: float             # nm2
    center: tuple           # gate centroid (x, y), nm


@dataclass
class Extraction:
    gds: str
    cell: str
    devices: list
    labels: dict            # label text -> cluster ids of the nets it names
    stray_labels: set       # texts that lie on no conductor
    diffusion: list         # merged diff polygons

    def where(self) -> str:
        return f"cell {self.cell} of {self.gds}"


def polygon_moments(polygon: kdb.Polygon) -> tuple:
    """Area and first moments of a polygon from its trapezoids, so a hole counts as no area."""
    area = moment_x = moment_y = 0.0
    for piece in polygon.decompose_trapezoids():
        points = [(p.x, p.y) for p in piece.each_point()]
        twice = sx = sy = 0.0
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            twice += cross
            sx += (x0 + x1) * cross
            sy += (y0 + y1) * cross
        sense = 1 if twice > 0 else -1
        area += sense * twice / 2
        moment_x += sense * sx / 6
        moment_y += sense * sy / 6
    return area, moment_x, moment_y


def region_centroid(region: kdb.Region) -> tuple:
    area = moment_x = moment_y = 0.0
    for polygon in region.merged().each():
        a, mx, my = polygon_moments(polygon)
        area += a
        moment_x += mx
        moment_y += my
    return area, moment_x / area, moment_y / area


def read_cell(gds, cell_name: str) -> tuple:
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"GDS file {gds} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS file {gds} cannot be read: {error}") from None
    if abs(layout.dbu - tech.DBU_UM) > 1e-9:
        raise CheckError(f"GDS file {gds} has a database unit of {layout.dbu} um, "
                         f"not {tech.DBU_UM} um")
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(c.name for c in layout.each_cell())) or "none"
        raise CheckError(f"cell {cell_name} is not in GDS file {gds} (it holds: {names})")
    cell.flatten(True)
    return layout, cell


def extract(gds, cell_name: str) -> Extraction:
    layout, cell = read_cell(gds, cell_name)
    where = f"cell {cell_name} of {gds}"
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def index(name):
        return layout.layer(*tech.layer(name))

    # LAYERS AND DEVICE RECOGNITION
    layers = {name: l2n.make_polygon_layer(index(name), name)
              for name in ("diff", "tap", "nwell", "poly", "licon", "li", "mcon",
                           "met1", "via1", "met2", "via2", "met3", "nsdm", "psdm")}
    gate = layers["diff"] & layers["poly"]
    layers["sd"] = layers["diff"] - layers["poly"]
    gates = {"n": gate & layers["nsdm"], "p": gate & layers["psdm"]}
    layers["gate"] = gates["n"] + gates["p"]

    untyped = gate - layers["nsdm"] - layers["psdm"]
    if not untyped.is_empty():
        raise CheckError(f"{where}: a gate at {untyped.bbox()} nm lies in neither nsdm nor psdm")
    doubled = gates["n"] & gates["p"]
    if not doubled.is_empty():
        raise CheckError(f"{where}: a gate at {doubled.bbox()} nm lies in both nsdm and psdm")

    extractors = {}
    for polarity, region in gates.items():
        extractor = kdb.DeviceExtractorMOS3Transistor(polarity.upper() + "MOS")
        l2n.extract_devices(extractor, {"SD": layers["sd"], "G": region, "P": layers["poly"]})
        extractors[extractor.device_class().name] = polarity

    # CONNECTIVITY AND LABELS
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, upper in CONNECTIONS:
        l2n.connect(layers[lower], layers[upper])
    texts = []
    for metal in LABELLED:
        for purpose in ("pin", "label"):
            text = l2n.make_text_layer(index(f"{metal}.{purpose}"), f"{metal}_{purpose}")
            l2n.connect(layers[metal], text)
            texts.append(text)

    l2n.extract_netlist()
    errors = [entry.message for entry in l2n.each_log_entry()
              if entry.severity == kdb.LogEntryData.Error]
    if errors:
        raise CheckError(f"{where}: extraction failed: {'; '.join(errors)}")

    circuit = l2n.netlist().circuit_by_name(cell_name)
    if circuit is None:
        raise CheckError(f"{where}: the extracted netlist has no circuit of the cell")
    labels, attached = {}, set()
    for net in circuit.each_net():
        for text in texts:
            for label in l2n.texts_of_net(net, l2n.layer_of(text)).each():
                labels.setdefault(label.string, set()).add(net.cluster_id)
                attached.add(label.string)
    drawn = {label.string for text in texts for label in text.each()}

    # DEVICES
    devices = []
    for device in circuit.each_device():
        nets = frozenset(device.net_for_terminal(terminal).cluster_id
                         for terminal in ("S", "D", "G"))
        region = kdb.Region()
        for shapes in l2n.shapes_of_terminal(device.terminal_ref("G")).values():
            region += shapes
        region.merge()
        if region.is_empty():
            raise CheckError(f"{where}: device {device.expanded_name()} has no gate shape")
        area, x, y = region_centroid(region)
        devices.append(Mos(device.expanded_name(), extractors[device.device_class().name],
                           nets, region, area, (x, y)))

    # A gate the extractor could not make a device of would vanish from
    # every figure, so the gate count must match the device count.
    if gate.merged().count() != len(devices):
        raise CheckError(f"{where}: {gate.merged().count()} gates drawn but "
                         f"{len(devices)} devices extracted")

    diffusion = list(layers["diff"].merged().each())
    return Extraction(str(gds), cell_name, devices, labels, drawn - attached, diffusion)


def matched_groups(extraction: Extraction, nets: list) -> list:
    """The devices of each net of one matched set, in the order of the set."""
    where = extraction.where()
    if len(nets) < 2:
        raise CheckError(f"{where}: matched set {nets} has fewer than two nets")
    if len(set(nets)) != len(nets):
        raise CheckError(f"{where}: matched set {nets} names a net twice")

    groups = []
    for net in nets:
        if net not in extraction.labels:
            stray = " (its label lies on no conductor)" if net in extraction.stray_labels else ""
            raise CheckError(f"{where}: net {net} of matched set {nets} is not among "
                             f"the labels{stray}")
        ids = extraction.labels[net]
        for other in nets[:len(groups)]:
            if ids & extraction.labels[other]:
                raise CheckError(f"{where}: nets {other} and {net} of matched set {nets} "
                                 "are one net in the geometry (a short)")
        group = [device for device in extraction.devices if device.nets & ids]
        if not group:
            raise CheckError(f"{where}: net {net} of matched set {nets} has no device")
        groups.append(group)

    for index, group in enumerate(groups):
        for other in range(index + 1, len(groups)):
            shared = {device.name for device in group} & {device.name for device in groups[other]}
            if shared:
                raise CheckError(f"{where}: device {sorted(shared)[0]} is on both net "
                                 f"{nets[index]} and net {nets[other]}")
    return groups
