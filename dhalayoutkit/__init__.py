from .cell import Cell, Description, Pin
from .composites.mirror import MirrorDescription, mirror, mirror_abutted
from .composites.pairs import PairDescription, pair, pair_abutted
from .composites.resarray import ArrayDescription, resarray, resarray_abutted
from .devices.mim import mim, mim_abutted
from .devices.mos import mos, mos_abutted
from .devices.res import res, res_abutted
from .views.lef import write_lef

__all__ = [
    # descriptions
    "Description", "PairDescription", "MirrorDescription", "ArrayDescription",
    # devices
    "mos", "mos_abutted", "res", "res_abutted", "mim", "mim_abutted",
    # composites
    "pair", "pair_abutted", "mirror", "mirror_abutted", "resarray", "resarray_abutted",
    # views
    "Cell", "Pin", "write_lef",
]
