import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import tech


def size_tag(value_um: float) -> str:
    """0.15 -> '0p15', 1.0 -> '1', 10.0 -> '10': sizes as they ride in cell names."""
    return f"{value_um:g}".replace(".", "p")


LENGTHS = ("w", "l")
COUNTS = ("fingers", "multiplier")
WORDS = ("device", "gate_contact", "first_terminal", "kit")


def check_types(d, lengths=(), counts=(), words=()) -> None:
    """Refuse a field of the wrong type, or a length that is not finite, by name,
    before any arithmetic meets it."""
    for name in lengths:
        v = getattr(d, name)
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise TypeError(f"{name} must be a number of um, not {v!r} ({type(v).__name__})")
        if not math.isfinite(v):
            raise ValueError(f"{name} must be a finite number of um, not {v!r}")
    for name in counts:
        v = getattr(d, name)
        if isinstance(v, bool) or not isinstance(v, int):
            raise TypeError(f"{name} must be a whole number (int), not {v!r} ({type(v).__name__})")
    for name in words:
        v = getattr(d, name)
        if not isinstance(v, str):
            raise TypeError(f"{name} must be a string, not {v!r} ({type(v).__name__})")


@dataclass(frozen=True)
class Description:
    """What a device cell is. Lengths in um; w is the width of one finger."""
    device: str
    w: float
    l: float
    fingers: int = 1
    multiplier: int = 1
    gate_contact: str = "top"       # "top", "bottom" or "both": where the gate strap runs
    first_terminal: str = "S"       # the diffusion strip at the left end: "S" or "D"
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        check_types(self, LENGTHS, COUNTS, WORDS)
        if self.device in tech.MOS:
            self._check_mos()
        elif self.device in tech.PASSIVES:
            self._check_passive()
        else:
            known = sorted(tech.MOS) + sorted(tech.PASSIVES)
            raise ValueError(f"unknown device {self.device!r}: known are {', '.join(known)}")
        if self.gate_contact not in ("top", "bottom", "both"):
            raise ValueError(f"gate_contact must be top, bottom or both, not {self.gate_contact!r}")
        if self.first_terminal not in ("S", "D"):
            raise ValueError(f"first_terminal must be S or D, not {self.first_terminal!r}")

    def _check_mos(self):
        kind = tech.MOS[self.device]
        w_nm, l_nm = tech.to_nm(self.w), tech.to_nm(self.l)
        if w_nm < kind.w_min:
            raise ValueError(f"{self.device}: W per finger {self.w} um is under {tech.um(kind.w_min):g} um")
        if w_nm > kind.w_max:
            raise ValueError(f"{self.device}: W per finger {self.w} um is over {tech.um(kind.w_max):g} um")
        if l_nm < kind.l_min:
            raise ValueError(f"{self.device}: L {self.l} um is under {tech.um(kind.l_min):g} um")
        if l_nm > kind.l_max:
            raise ValueError(f"{self.device}: L {self.l} um is over {tech.um(kind.l_max):g} um")
        if self.fingers < 1:
            raise ValueError(f"fingers must be at least 1, not {self.fingers}")
        if self.multiplier < 1:
            raise ValueError(f"multiplier must be at least 1, not {self.multiplier}")

    def _check_passive(self):
        w_nm, l_nm = tech.to_nm(self.w), tech.to_nm(self.l)
        if self.kind.family == "res":
            if w_nm not in tech.RES_WIDTHS:
                widths = ", ".join(f"{tech.um(v):g}" for v in tech.RES_WIDTHS)
                raise ValueError(f"{self.device}: W {self.w} um is not one of the kit's widths ({widths} um)")
            if l_nm < tech.RES_L_MIN:
                raise ValueError(f"{self.device}: L {self.l} um is under {tech.um(tech.RES_L_MIN):g} um")
            if l_nm > tech.RES_L_MAX:
                raise ValueError(f"{self.device}: L {self.l} um is over {tech.um(tech.RES_L_MAX):g} um")
        else:
            for side, v_nm, v in (("W", w_nm, self.w), ("L", l_nm, self.l)):
                if v_nm < tech.CAPM_MIN:
                    raise ValueError(f"{self.device}: {side} {v} um is under {tech.um(tech.CAPM_MIN):g} um")
                if v_nm > tech.CAPM_MAX:
                    raise ValueError(f"{self.device}: {side} {v} um is over {tech.um(tech.CAPM_MAX):g} um")
        # the MOS drawing options mean nothing to a passive: refuse them rather than ignore them
        if (self.fingers, self.multiplier, self.gate_contact, self.first_terminal) != (1, 1, "top", "S"):
            raise ValueError(f"{self.device}: fingers, multiplier, gate_contact and first_terminal "
                             "are MOS options")

    @property
    def kind(self):
        return tech.MOS.get(self.device) or tech.PASSIVES[self.device]

    @property
    def family(self) -> str:
        return "mos" if self.device in tech.MOS else self.kind.family

    @property
    def name(self) -> str:
        name = f"{self.device}_w{size_tag(self.w)}_l{size_tag(self.l)}"
        if self.family != "mos":
            return name
        name += f"_f{self.fingers}"
        if self.multiplier != 1:
            name += f"_m{self.multiplier}"
        if self.gate_contact != "top":
            name += f"_g{self.gate_contact}"
        if self.first_terminal != "S":
            name += "_dfirst"
        return name


@dataclass
class Pin:
    name: str
    layer: str          # a key of tech.LAYERS, the metal the pin is on
    box: kdb.Box        # nm


@dataclass
class Cell:
    name: str
    layout: kdb.Layout
    top: kdb.Cell
    netlist: str        # one .subckt, its ports in the order of `ports`
    pins: list = field(default_factory=list)

    @property
    def ports(self) -> list:
        seen = []
        for p in self.pins:
            if p.name not in seen:
                seen.append(p.name)
        return seen

    def write_gds(self, path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        opts = kdb.SaveLayoutOptions()
        opts.format = "GDS2"
        opts.gds2_write_timestamps = False   # the same description gives the same bytes
        opts.select_cell(self.top.cell_index())
        self.layout.write(str(path), opts)
        return path

    def write_spice(self, path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.netlist)
        return path


def new_cell(name: str):
    layout = kdb.Layout()
    layout.dbu = tech.DBU_UM
    return layout, layout.create_cell(name)


def abut_twice(name: str, d: Description, draw):
    """Two copies of the unit that `draw` makes of `d`, boundary to boundary, flattened.

    Returns the layout, the top cell, the unit's geometry and the shift of the second copy.
    """
    layout, top = new_cell(name)
    unit = layout.create_cell(d.name)
    geo = draw(unit, d)
    shift = kdb.Trans(geo["boundary"].width(), 0)
    top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans()))
    top.insert(kdb.CellInstArray(unit.cell_index(), shift))
    top.flatten(True)
    return layout, top, geo, shift
