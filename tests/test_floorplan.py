import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import floorplan  # noqa: E402
from model import taper  # noqa: E402

CASES = ROOT / "tests" / "cases" / "floorplan"


def strip_gds(path, length, height, xs, edges=("top", "bottom"), skip=(), extra=()):
    """A box with N labels at the given x on its long edges, as a layout helper's GDS would carry them."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tamps_var")
    metal = layout.layer(134, 0)
    label = layout.layer(134, 25)
    top.shapes(metal).insert(db.DBox(0.0, 0.0, float(length), float(height)))
    for node, x in enumerate(xs):
        if node in skip:
            continue
        for edge in edges:
            y = float(height) if edge == "top" else 0.0
            top.shapes(label).insert(db.DText(f"N{node}", db.DTrans(db.DVector(float(x), y))))
    for name, x, y in extra:
        top.shapes(label).insert(db.DText(name, db.DTrans(db.DVector(float(x), float(y)))))
    layout.write(str(path))
    return path


def test_route_per_length():
    # 6 um TopMetal2: 3.233 * 6 + 2 * 31.175 = 81.748 aF/um
    assert floorplan.route_capacitance() == pytest.approx(81.748e-18, rel=1e-6)
    # w_eff = 6 + 3/pi (1 + ln(2 * 11.63 / 3)) = 8.9113 um; 0.2 pH/um * ln(8 * 11.63 / 8.9113 + 8.9113 / 46.52)
    assert floorplan.route_inductance() * 1e12 == pytest.approx(0.2 * math.log(10.4406 + 0.19156), rel=1e-3)
    assert 0.45e-12 < floorplan.route_inductance() < 0.50e-12
    assert floorplan.route_inductance(width=12.0) < floorplan.route_inductance()


def test_pins_and_outline_read(tmp_path):
    xs = [10 + 40 * n for n in range(12)]
    outline, pins = floorplan.read_layout(strip_gds(tmp_path / "a.gds", 460, 45, xs))
    assert outline == pytest.approx((0, 0, 460, 45))
    assert pins[3] == [(130.0, 0.0), (130.0, 45.0)]
    assert floorplan.edge_pin(pins, 3, "top") == (130.0, 45.0)
    assert floorplan.edge_pin(pins, 3, "bottom") == (130.0, 0.0)
    # the same pins listed the other way round
    flipped = {n: list(reversed(p)) for n, p in pins.items()}
    assert floorplan.edge_pin(flipped, 3, "top") == (130.0, 45.0)
    assert floorplan.edge_pin(flipped, 3, "bottom") == (130.0, 0.0)


def test_missing_or_garbled_layout_fails(tmp_path):
    xs = [10 + 40 * n for n in range(12)]
    with pytest.raises(floorplan.FloorplanError, match="no such file"):
        floorplan.read_layout(tmp_path / "none.gds")
    with pytest.raises(floorplan.FloorplanError, match="not a layout"):
        floorplan.read_layout(CASES / "garbled_layout.txt")
    with pytest.raises(floorplan.FloorplanError, match="N5"):
        floorplan.read_layout(strip_gds(tmp_path / "b.gds", 460, 45, xs, skip=(5,)))
    with pytest.raises(floorplan.FloorplanError, match="N12"):
        floorplan.read_layout(strip_gds(tmp_path / "c.gds", 460, 45, xs, extra=(("N12", 5, 5),)))


def test_spread_keeps_order_and_moves_least():
    assert list(floorplan.spread([0, 100], [20, 20])) == pytest.approx([0, 100])
    assert list(floorplan.spread([0, 10], [20, 20])) == pytest.approx([-5, 15])
    # a wide box pushes its two neighbours, which pull back on it equally
    assert list(floorplan.spread([0, 30, 60], [20, 60, 20])) == pytest.approx([-10, 30, 70])
    # unequal widths: the pair moves as one by the mean of their wishes
    assert list(floorplan.spread([0, 0], [10, 30])) == pytest.approx([-10, 10])


def test_routes_across_the_keepout(tmp_path):
    # Pins 46 um apart: the footprints in a row clear each other, and each pin lies a little beyond the reach
    # of its spiral's facing edge, so a route is the 20 um keep-out plus that overhang.
    xs = [20 + 46 * n for n in range(12)]
    outline, pins = floorplan.read_layout(strip_gds(tmp_path / "d.gds", 546, 40, xs))
    cells = [200e-12] * 11
    plan = floorplan.place(outline, pins, cells)
    spiral = taper.spiral(200e-12 - plan["cell_inductance"][0])
    reach = spiral / 2 - taper.SPIRAL_WIDTH_UM / 2
    beyond = 23 - reach
    assert 0 < beyond < 5
    for route in plan["routes"]:
        if route["owner"].startswith("L"):
            assert route["length"] == pytest.approx(20 + beyond, rel=1e-6)
        else:
            assert route["length"] == pytest.approx(5.0)
    assert plan["cell_length"][0] == pytest.approx(2 * (20 + beyond), rel=1e-6)
    assert plan["cell_inductance"][0] == pytest.approx(plan["cell_length"][0] * floorplan.route_inductance())
    assert plan["node_length"][0] == pytest.approx(20 + beyond + 5.0)
    assert plan["node_cap"][5] == pytest.approx(2 * (20 + beyond) * floorplan.route_capacitance())

    # spirals plus routes give back each cell's inductance
    for item in plan["items"]:
        if item["kind"] == "inductor":
            cell = item["cell"]
            assert item["inductance"] + plan["cell_inductance"][cell - 1] == pytest.approx(cells[cell - 1], rel=1e-4)

    # outline: the strip, the tallest footprint above and below, and the blocks at the ends
    x0, y0, x1, y1 = plan["bound"]
    size = spiral + 2 * taper.SPIRAL_KEEPOUT_UM
    assert y1 == pytest.approx(40 + size, rel=1e-6)
    assert y0 == pytest.approx(-size, rel=1e-6)
    assert x0 <= 0 and x1 >= 546


def test_unequal_cells_place_in_either_order(tmp_path):
    xs = [20 + 46 * n for n in range(12)]
    outline, pins = floorplan.read_layout(strip_gds(tmp_path / "e.gds", 546, 40, xs))
    rising = [100e-12 + 10e-12 * c for c in range(11)]
    for cells in (rising, list(reversed(rising))):
        plan = floorplan.place(outline, pins, cells)
        tallest = max(taper.spiral(L - r) for L, r in zip(cells, plan["cell_inductance"]))
        x0, y0, x1, y1 = plan["bound"]
        assert max(y1 - 40, -y0) == pytest.approx(tallest + 2 * taper.SPIRAL_KEEPOUT_UM, rel=1e-6)


def test_pins_on_one_edge_only_fail(tmp_path):
    # the far row's routes would cross 170 um of array, more than the middle cells' whole inductance
    xs = [2 + 41.5 * n for n in range(12)]
    outline, pins = floorplan.read_layout(strip_gds(tmp_path / "f.gds", 460, 170, xs, edges=("top",)))
    with pytest.raises(floorplan.FloorplanError, match="more inductance than its cell"):
        floorplan.place(outline, pins, taper.design_line(4, 2.2, 1.0)[0])


def test_untapered_twin_and_suited_pins():
    plan, fingers = floorplan.twin(700, (0, 0, 484, 43.4), {**{n: [(8.0, 0.0)] for n in range(12)},
                                                              11: [(476.0, 0.0)]})
    assert fingers == 440
    x0, y0, x1, y1 = plan["outline"]
    assert (x1 - x0) * (y1 - y0) == pytest.approx(440 * 484 * 43.4 / 700, rel=1e-6)
    # equal cells: every route crosses the keep-out alone
    assert plan["cell_length"] == pytest.approx([40.0] * 11, abs=1e-6)
