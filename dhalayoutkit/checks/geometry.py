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
RES_SHEET = 2000.0          # res_xhigh_po, ohm per square; only the device's value uses it


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str               # "n" or "p" for a MOS, "r" for a res_xhigh_po body
    nets: frozenset         # cluster ids of every terminal
    terminals: tuple        # cluster ids: source, drain, gate (MOS) or the two ends (resistor)
    shape: kdb.Region       # the gate or the resistor body
    area: float             # nm2
    center: tuple           # centroid of the shape (x, y), nm

    @property
    def gate_net(self):
        return None if self.kind == "r" else self.terminals[2]


@dataclass
class Extraction:
    gds: str
    cell: str
    devices: list
    labels: dict            # label text -> cluster ids of the nets it names
    stray_labels: set       # texts that lie on no conductor
    diffusion: list         # merged diff polygons
    resistor_rows: list     # merged urpm polygons

    def where(self) -> str:
        return f"cell {self.cell} of {self.gds}"

    @property
    def mos(self) -> list:
        return [device for device in self.devices if device.kind != "r"]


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
                           "met1", "via1", "met2", "via2", "met3", "nsdm", "psdm",
                           "polyres", "urpm")}
    # a resistor body conducts only through the device, never as a wire
    body = layers["poly"] & layers["polyres"]
    layers["poly"] = layers["poly"] - layers["polyres"]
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
    resistor = kdb.DeviceExtractorResistor("RES", RES_SHEET)
    l2n.extract_devices(resistor, {"R": body, "C": layers["poly"]})
    extractors[resistor.device_class().name] = "r"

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
    bodies = list(body.merged().each())
    devices = []
    for device in circuit.each_device():
        kind = extractors[device.device_class().name]
        names = ("A", "B") if kind == "r" else ("S", "D", "G")
        terminals = tuple(device.net_for_terminal(name).cluster_id for name in names)
        if kind == "r":
            region = resistor_body(l2n, device, bodies, where)
        else:
            region = kdb.Region()
            for shapes in l2n.shapes_of_terminal(device.terminal_ref("G")).values():
                region += shapes
            region.merge()
            if region.is_empty():
                raise CheckError(f"{where}: device {device.expanded_name()} has no gate shape")
        area, x, y = region_centroid(region)
        devices.append(Device(device.expanded_name(), kind, frozenset(terminals), terminals,
                              region, area, (x, y)))

    # A gate or body the extractor could not make a device of would vanish
    # from every figure, so each count must match its device count.
    mos = sum(device.kind != "r" for device in devices)
    if gate.merged().count() != mos:
        raise CheckError(f"{where}: {gate.merged().count()} gates drawn but "
                         f"{mos} devices extracted")
    if len(bodies) != len(devices) - mos:
        raise CheckError(f"{where}: {len(bodies)} resistor bodies drawn but "
                         f"{len(devices) - mos} resistors extracted")

    diffusion = list(layers["diff"].merged().each())
    rows = list(layers["urpm"].merged().each())
    return Extraction(str(gds), cell_name, devices, labels, drawn - attached, diffusion, rows)


def resistor_body(l2n, device, bodies: list, where: str) -> kdb.Region:
    """The one body polygon that both ends of a resistor device touch."""
    ends = []
    for name in ("A", "B"):
        region = kdb.Region()
        for shapes in l2n.shapes_of_terminal(device.terminal_ref(name)).values():
            region += shapes
        ends.append(region.sized(1))
    found = [polygon for polygon in bodies
             if all(not (end & kdb.Region(polygon)).is_empty() for end in ends)]
    if len(found) != 1:
        raise CheckError(f"{where}: resistor {device.expanded_name()} has {len(found)} bodies "
                         "between its two ends, not one")
    return kdb.Region(found[0])


def set_terms(matched) -> tuple:
    """(nets, gate) of one matched set: a list of nets, or {"nets": [...], "gate": NET}."""
    if isinstance(matched, dict):
        return list(matched["nets"]), matched["gate"]
    return list(matched), None


def net_ids(extraction: Extraction, net: str, nets: list, role: str = "net") -> set:
    if net not in extraction.labels:
        stray = " (its label lies on no conductor)" if net in extraction.stray_labels else ""
        raise CheckError(f"{extraction.where()}: {role} {net} of matched set {nets} is not among "
                         f"the labels{stray}")
    return extraction.labels[net]


def other_end(device: Device, ids: set) -> int:
    first, second = device.terminals
    return second if first in ids else first


def chain(extraction: Extraction, element: str, nets: list) -> list:
    """The resistors on every series path from the net before the colon to the one after it.

    A path runs only through nets that carry no label and hold exactly two
    resistor ends and nothing else.
    """
    where = extraction.where()
    start, _, end = element.partition(":")
    if not start or not end or ":" in end:
        raise CheckError(f"{where}: {element!r} of matched set {nets} is not a chain "
                         "of the form NET:NET")
    begin, finish = net_ids(extraction, start, nets), net_ids(extraction, end, nets)
    if begin & finish:
        raise CheckError(f"{where}: nets {start} and {end} of matched set {nets} "
                         "are one net in the geometry (a short)")
    labelled = set().union(*extraction.labels.values())
    resistors = [device for device in extraction.devices if device.kind == "r"]

    found = {}
    for first in resistors:
        ends = [net in begin for net in first.terminals]
        if ends.count(True) != 1:
            continue
        path, net = [first], other_end(first, begin)
        while path and net not in finish:
            touching = [device for device in extraction.devices if net in device.nets]
            count = sum(device.terminals.count(net) for device in touching)
            if net in labelled or count != 2 or any(device.kind != "r" for device in touching) \
                    or len(touching) != 2 or len(path) > len(resistors):
                path = None
                break
            step = touching[1] if touching[0] is path[-1] else touching[0]
            path.append(step)
            net = other_end(step, {net})
        for device in path or []:
            found[device.name] = device
    if not found:
        raise CheckError(f"{where}: no series path of resistors from {start} to {end} "
                         f"(matched set {nets})")
    return list(found.values())


def matched_groups(extraction: Extraction, matched) -> list:
    """The devices of each member of one matched set, in the order of the set.

    A member is a net (every device touching it, or with `gate` only the MOS
    devices whose gate is on that net) or a chain of resistors NET:NET.
    """
    where = extraction.where()
    nets, gate = set_terms(matched)
    if len(nets) < 2:
        raise CheckError(f"{where}: matched set {nets} has fewer than two nets")
    if len(set(nets)) != len(nets):
        raise CheckError(f"{where}: matched set {nets} names a net twice")
    gate_ids = None if gate is None else net_ids(extraction, gate, nets, "gate net")

    groups, seen = [], {}
    for net in nets:
        if ":" in net:
            if gate is not None:
                raise CheckError(f"{where}: matched set {nets} names a gate net and a chain "
                                 f"of resistors ({net})")
            groups.append(chain(extraction, net, nets))
            continue
        ids = net_ids(extraction, net, nets)
        for other, other_ids in seen.items():
            if ids & other_ids:
                raise CheckError(f"{where}: nets {other} and {net} of matched set {nets} "
                                 "are one net in the geometry (a short)")
        seen[net] = ids
        group = [device for device in extraction.devices if device.nets & ids
                 and (gate_ids is None or (device.kind != "r" and device.gate_net in gate_ids))]
        if not group:
            gated = "" if gate is None else f" with its gate on {gate}"
            raise CheckError(f"{where}: net {net} of matched set {nets} has no device{gated}")
        groups.append(group)

    for index, group in enumerate(groups):
        for other in range(index + 1, len(groups)):
            shared = {device.name for device in group} & {device.name for device in groups[other]}
            if shared:
                raise CheckError(f"{where}: device {sorted(shared)[0]} is on both net "
                                 f"{nets[index]} and net {nets[other]}")
    return groups
