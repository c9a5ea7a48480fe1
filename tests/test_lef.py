import klayout.db as kdb
import pytest

from dhalayoutkit import Cell, Pin
from dhalayoutkit.cell import new_cell
from dhalayoutkit.route import pin, rect
from dhalayoutkit.views.lef import boxes, lef
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def two_metals(boundary=(0, 0, 2000, 1000)):
    layout, top = new_cell("two_metals")
    if boundary:
        rect(top, "boundary", *boundary)
    rect(top, "met1", 100, 100, 1800, 300)
    rect(top, "met1", 1600, 300, 1800, 500)
    rect(top, "li", 200, 500, 700, 700)
    z = rect(top, "met2", 1500, 600, 1900, 900)
    pins = [pin(top, "A", "met1", kdb.Box(100, 100, 400, 300)), pin(top, "Z", "met2", z)]
    return Cell("two_metals", layout, top, "", pins)


def test_lef_of_a_drawn_case_equals_the_written_case():
    assert lef(two_metals()) == (CASES / "lef_two_metals.lef").read_text()


def test_missing_boundary_is_refused():
    with pytest.raises(ValueError, match="no boundary shape"):
        lef(two_metals(boundary=None))


def test_boundary_off_the_origin_is_refused():
    with pytest.raises(ValueError, match="not the origin"):
        lef(two_metals(boundary=(5, 0, 2000, 1000)))


def test_pin_on_a_layer_that_is_not_routed_is_refused():
    cell = two_metals()
    cell.pins.append(Pin("P", "poly", kdb.Box(0, 0, 200, 200)))
    with pytest.raises(ValueError, match="pin P is on poly"):
        lef(cell)


def test_metal_that_is_not_manhattan_is_refused():
    region = kdb.Region(kdb.Polygon([kdb.Point(0, 0), kdb.Point(1000, 0), kdb.Point(0, 1000)]))
    with pytest.raises(ValueError, match="not Manhattan"):
        boxes(region)


def test_every_reference_cell_gets_a_lef_with_each_port_once():
    from cells.primitives import cells
    for cell in cells():
        text = lef(cell)
        for name in cell.ports:
            assert text.count(f"\n  PIN {name}\n") == 1, (cell.name, name)
        assert f"MACRO {cell.name}\n" in text
