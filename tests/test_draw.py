"""draw.merged, which joins the implant rectangles of a row and its guard ring: shapes with known areas."""

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import draw  # noqa: E402


def implant(rects, close=0.4):
    cell = gdstk.Cell("t")
    draw.merged(cell, "psdm", rects, close)
    assert all((p.layer, p.datatype) == draw.LAYER["psdm"] for p in cell.polygons)
    return cell.polygons


def test_a_ring_stays_whole():
    # a 10 x 10 ring, 1 wide, drawn as four sides as draw.ring does: 100 - 64 um2, with no slit opened across a side
    sides = [(0, 0, 10, 1), (0, 9, 10, 10), (0, 1, 1, 9), (9, 1, 10, 9)]
    shapes = implant(sides)
    assert sum(p.area() for p in shapes) == pytest.approx(36.0, abs=1e-6)
    points = [(x, 0.5 + 0.1 * k) for x in (0.5, 9.5) for k in range(95)]
    assert [point for point, inside in zip(points, gdstk.inside(points, shapes)) if not inside] == []


def test_a_gap_under_the_closing_width_is_filled():
    shapes = implant([(0, 0, 1, 1), (1.3, 0, 2.3, 1)])
    assert len(shapes) == 1
    assert shapes[0].area() == pytest.approx(2.3, abs=1e-6)


def test_a_gap_over_the_closing_width_stays_open():
    shapes = implant([(1.5, 0, 2.5, 2), (0, 0, 1, 1)])
    assert len(shapes) == 2
    assert sorted(p.area() for p in shapes) == pytest.approx([1.0, 2.0], abs=1e-6)


def test_no_rectangles_draw_nothing():
    assert implant([]) == []
