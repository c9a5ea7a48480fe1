"""dhalayoutkit: SKY130 layout primitives drawn with klayout.db."""

from .cell import Cell, Description, Pin

__all__ = ["Cell", "Description", "Pin"]
