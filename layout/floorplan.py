"""Floorplan of the TAMPS line: the eleven inductors, the DC blocks and the detector tap around tamps_var."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import design, taper  # noqa: E402

CELLS = taper.CELLS
NODES = CELLS + 1
PIN_NAME = re.compile(r"N(\d+)")

# port blocks: the 26 um tamps_dcblk cmim and the detector's 2.6 um coupling cmim, each with a clearance ring
DCBLK_SIDE_UM = 26.0
TAP_SIDE_UM = 2.6
CMIM_CLEARANCE_UM = 5.0

# Routes are TopMetal2 as wide as the spiral's own track. Capacitance to substrate from the kit's Magic
# extraction rules (nominal style: 3.233 aF/um2 of area and 31.175 aF/um of each edge).
ROUTE_WIDTH_UM = taper.SPIRAL_WIDTH_UM
TM2_AREA_AF_PER_UM2 = 3.233
TM2_EDGE_AF_PER_UM = 31.175

# Route inductance from the narrow microstrip expression L' = mu0 / 2 pi ln(8 h / w + w / 4 h), with the
# substrate as return and the width widened for the 3 um thickness (Wheeler). Height of TopMetal2's bottom
# above the substrate is the sum of the dielectrics below it in the kit's ITF stack (sg13g2_typ.itf).
TM2_HEIGHT_UM = 11.63
TM2_THICKNESS_UM = 3.0


class FloorplanError(Exception):
    pass


def route_capacitance(width=ROUTE_WIDTH_UM):
    """F per um of TopMetal2 over the substrate."""
    return (TM2_AREA_AF_PER_UM2 * width + 2 * TM2_EDGE_AF_PER_UM) * 1e-18


def route_inductance(width=ROUTE_WIDTH_UM, height=TM2_HEIGHT_UM, thickness=TM2_THICKNESS_UM):
    """H per um of TopMetal2 over the substrate."""
    wide = width + thickness / math.pi * (1 + math.log(2 * height / thickness))
    return 2e-7 * math.log(8 * height / wide + wide / (4 * height)) * 1e-6


# layout

def read_layout(gds):
    """Outline (x0, y0, x1, y1) of the top cell and the positions of every N0..N11 label, in um."""
    path = Path(gds)
    if not path.is_file():
        raise FloorplanError(f"{path}: no such file")
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"{path}: not a layout ({error})")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise FloorplanError(f"{path}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise FloorplanError(f"{path}: empty top cell")
    pins = {}
    for index in layout.layer_indexes():
        shapes = tops[0].begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                match = PIN_NAME.fullmatch(shape.text_string)
                if match:
                    text = shape.text.transformed(shapes.trans())
                    pins.setdefault(int(match.group(1)), set()).add(
                        (round(text.x * layout.dbu, 4), round(text.y * layout.dbu, 4)))
            shapes.next()
    missing = [n for n in range(NODES) if n not in pins]
    if missing:
        raise FloorplanError(f"{path}: no label for node(s) {', '.join(f'N{n}' for n in missing)}")
    extra = sorted(n for n in pins if n >= NODES)
    if extra:
        raise FloorplanError(f"{path}: labels N{extra[0]} and up, the line has nodes N0 to N{NODES - 1}")
    return (box.left, box.bottom, box.right, box.top), {n: sorted(points) for n, points in pins.items()}


# placement

def spread(desired, widths):
    """Centres nearest the desired ones (least squares) for boxes in a row that must not overlap.

    The boxes keep their order. With the offsets of abutting boxes taken out, the problem is an isotonic
    regression, solved by pooling adjacent violators.
    """
    offsets = np.concatenate([[0.0], np.cumsum((np.asarray(widths[:-1]) + np.asarray(widths[1:])) / 2)])
    targets = np.asarray(desired, dtype=float) - offsets
    blocks = []
    for value in targets:
        blocks.append([value, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            value, count = blocks.pop()
            blocks[-1][0] = (blocks[-1][0] * blocks[-1][1] + value * count) / (blocks[-1][1] + count)
            blocks[-1][1] += count
    fitted = np.concatenate([[value] * count for value, count in blocks])
    return fitted + offsets


def cell_side(cell):
    """Odd cells above the strip, even cells below."""
    return "top" if cell % 2 else "bottom"


def edge_pin(pins, node, side):
    """The node's label nearest the given long edge."""
    points = pins[node]
    return max(points, key=lambda p: p[1]) if side == "top" else min(points, key=lambda p: p[1])


def arrange(outline, pins, spirals):
    """One placement for the given spiral inductances (H, one per cell)."""
    x0, y0, x1, y1 = outline
    keepout, width = taper.SPIRAL_KEEPOUT_UM, taper.SPIRAL_WIDTH_UM
    block = DCBLK_SIDE_UM + 2 * CMIM_CLEARANCE_UM
    rows = {"top": [], "bottom": []}

    # inductors against the pins of the two nodes they join
    for cell in range(1, CELLS + 1):
        side = cell_side(cell)
        left, right = edge_pin(pins, cell - 1, side), edge_pin(pins, cell, side)
        outer = taper.spiral(spirals[cell - 1])
        rows[side].append(dict(kind="inductor", name=f"L{cell}", cell=cell, side=side, outer=outer,
                               size=outer + 2 * keepout, desired=(left[0] + right[0]) / 2,
                               pins=(cell - 1, cell), inductance=spirals[cell - 1]))

    # DC blocks on the free side of the end nodes
    for node, name, cell in ((0, "RFIN block", 1), (NODES - 1, "RFOUT block", CELLS)):
        side = "bottom" if cell_side(cell) == "top" else "top"
        rows[side].append(dict(kind="block", name=name, side=side, size=block, desired=edge_pin(pins, node, side)[0],
                               pins=(node,)))

    for side, items in rows.items():
        items.sort(key=lambda item: item["desired"])
        centres = spread([item["desired"] for item in items], [item["size"] for item in items])
        sign = 1 if side == "top" else -1
        base = y1 if side == "top" else y0
        for item, centre in zip(items, centres):
            item["cx"] = float(centre)
            item["cy"] = base + sign * item["size"] / 2
            item["box"] = (centre - item["size"] / 2, min(base, base + sign * item["size"]),
                           centre + item["size"] / 2, max(base, base + sign * item["size"]))

    # routes: straight across the keep-out (or clearance), then along the edge to the pin
    routes = []
    for item in rows["top"] + rows["bottom"]:
        sign = 1 if item["side"] == "top" else -1
        base = y1 if item["side"] == "top" else y0
        if item["kind"] == "inductor":
            reach = item["outer"] / 2 - width / 2
            low, high = item["cx"] - reach, item["cx"] + reach
            gap = width + taper.SPIRAL_SPACING_UM
            first = min(max(edge_pin(pins, item["pins"][0], item["side"])[0], low), high - gap)
            second = max(min(edge_pin(pins, item["pins"][1], item["side"])[0], high), first + gap)
            starts = [(first, base + sign * keepout), (second, base + sign * keepout)]
        else:
            starts = [(item["cx"], base + sign * CMIM_CLEARANCE_UM)]
        for node, start in zip(item["pins"], starts):
            pin = edge_pin(pins, node, item["side"])
            length = abs(start[0] - pin[0]) + abs(start[1] - pin[1])
            routes.append(dict(owner=item["name"], cell=item.get("cell"), node=node, length=length,
                               points=[start, (start[0], pin[1]), pin]))

    # detector tap just outside the RFOUT block
    out = next(item for item in rows["top"] + rows["bottom"] if item["name"] == "RFOUT block")
    tap = TAP_SIDE_UM + 2 * CMIM_CLEARANCE_UM
    far = out["box"][3] if out["side"] == "top" else out["box"][1]
    tap_y = far + tap / 2 if out["side"] == "top" else far - tap / 2
    tap_box = (out["cx"] - tap / 2, tap_y - tap / 2, out["cx"] + tap / 2, tap_y + tap / 2)

    items = rows["top"] + rows["bottom"]
    boxes = [outline, tap_box] + [item["box"] for item in items]
    points = [p for route in routes for p in route["points"]]
    bound = (min(min(b[0] for b in boxes), min(p[0] for p in points)),
             min(min(b[1] for b in boxes), min(p[1] for p in points)),
             max(max(b[2] for b in boxes), max(p[0] for p in points)),
             max(max(b[3] for b in boxes), max(p[1] for p in points)))

    node_length = [sum(r["length"] for r in routes if r["node"] == n) for n in range(NODES)]
    cell_length = [sum(r["length"] for r in routes if r["cell"] == c) for c in range(1, CELLS + 1)]
    return dict(outline=outline, items=items, tap=tap_box, routes=routes, bound=bound,
                node_length=node_length, cell_length=cell_length,
                node_cap=[length * route_capacitance() for length in node_length],
                cell_inductance=[length * route_inductance() for length in cell_length])


def place(outline, pins, cells, rounds=8):
    """Placement whose spirals plus routes give each cell's inductance (H)."""
    spirals = list(cells)
    for _ in range(rounds):
        plan = arrange(outline, pins, spirals)
        update = [total - route for total, route in zip(cells, plan["cell_inductance"])]
        if min(update) <= 0:
            raise FloorplanError("a route alone has more inductance than its cell")
        change = max(abs(a - b) for a, b in zip(update, spirals))
        spirals = update
        if change < 0.01e-12:
            plan = arrange(outline, pins, spirals)
            plan["cells"] = list(cells)
            return plan
    raise FloorplanError(f"spiral sizes still move by {change * 1e12:.2f} pH after {rounds} rounds")


def bound_area(plan):
    x0, y0, x1, y1 = plan["bound"]
    return (x1 - x0) * (y1 - y0)


# the untapered twin: a strip of the drawn array's density, pins where its inductors want them

def ideal_pins(cells, fingers, per_finger, margins):
    """Strip outline and pins for a line drawn to suit its inductors.

    Both rows are packed edge to edge and centred, and each node's pin goes where the terminal ranges of its
    two inductors meet (the middle of their overlap or gap). margins are the strip's ends beyond N0 and N11.
    """
    keepout, width = taper.SPIRAL_KEEPOUT_UM, taper.SPIRAL_WIDTH_UM
    outer = [taper.spiral(L) for L in cells]
    centres = {}
    rows = {}
    for side in ("top", "bottom"):
        members = [c for c in range(1, CELLS + 1) if cell_side(c) == side]
        sizes = [outer[c - 1] + 2 * keepout for c in members]
        edges = np.concatenate([[0.0], np.cumsum(sizes)])
        rows[side] = edges[-1]
        for c, left, size in zip(members, edges[:-1], sizes):
            centres[c] = left + size / 2
    shift = (rows["top"] - rows["bottom"]) / 2
    for c in centres:
        if cell_side(c) == "bottom":
            centres[c] += shift
    reach = {c: outer[c - 1] / 2 - width / 2 for c in centres}
    xs = []
    for node in range(NODES):
        ranges = [(centres[c] - reach[c], centres[c] + reach[c]) for c in (node, node + 1) if 1 <= c <= CELLS]
        low, high = max(r[0] for r in ranges), min(r[1] for r in ranges)
        xs.append(low if node == 0 else high if node == NODES - 1 else (low + high) / 2)
    left, right = xs[0] - margins[0], xs[-1] + margins[1]
    height = fingers * per_finger / (right - left)
    outline = (left, 0.0, right, height)
    return outline, {n: [(x, 0.0), (x, height)] for n, x in enumerate(xs)}


def suited(cells, fingers, per_finger, margins, rounds=8):
    """ideal_pins for the spirals that remain once the routes' inductance is taken out, and their placement."""
    spirals = list(cells)
    for _ in range(rounds):
        strip, strip_pins = ideal_pins(spirals, fingers, per_finger, margins)
        plan = place(strip, strip_pins, list(cells))
        update = [total - route for total, route in zip(cells, plan["cell_inductance"])]
        change = max(abs(a - b) for a, b in zip(update, spirals))
        spirals = update
        if change < 0.01e-12:
            return strip, strip_pins, plan
    raise FloorplanError(f"suited pins still move by {change * 1e12:.2f} pH after {rounds} rounds")


def density(outline, pins, fingers):
    """Area per finger of a drawn array and its ends beyond the N0 and N11 pins."""
    x0, y0, x1, y1 = outline
    ends = (min(p[0] for p in pins[0]) - x0, x1 - max(p[0] for p in pins[NODES - 1]))
    return (x1 - x0) * (y1 - y0) / fingers, ends


def twin(fingers, outline, pins):
    """Placement of the untapered line of equal phase, drawn at the given array's density."""
    per_finger, ends = density(outline, pins, fingers)
    plain_l, plain_c = taper.design_line(1, 1.0, 1.0)
    plain_fingers = sum(taper.quantise(plain_c)[0])
    return suited(list(plain_l), plain_fingers, per_finger, ends)[2], plain_fingers


# report

def table(plan):
    lines = ["cell  side    L_cell_pH  route_um  L_route_pH  L_spiral_pH  spiral_um",
             *[f"L{c:<4d}{cell_side(c):8s}{plan['cells'][c - 1] * 1e12:9.1f}{plan['cell_length'][c - 1]:10.1f}"
               f"{plan['cell_inductance'][c - 1] * 1e12:12.1f}"
               f"{(plan['cells'][c - 1] - plan['cell_inductance'][c - 1]) * 1e12:13.1f}"
               f"{taper.spiral(plan['cells'][c - 1] - plan['cell_inductance'][c - 1]):11.1f}"
               for c in range(1, CELLS + 1)],
             "",
             "node  route_um  C_route_fF",
             *[f"N{n:<4d}{plan['node_length'][n]:9.1f}{plan['node_cap'][n] * 1e15:12.2f}" for n in range(NODES)]]
    x0, y0, x1, y1 = plan["bound"]
    lines += ["", f"outline {x1 - x0:.1f} x {y1 - y0:.1f} um = {bound_area(plan):.0f} um2"]
    return "\n".join(lines)


def plot(plan, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(11, 5.5))
    x0, y0, x1, y1 = plan["outline"]
    axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor="#c8d7e6", edgecolor="#30506e"))
    axes.text((x0 + x1) / 2, (y0 + y1) / 2, "tamps_var", ha="center", va="center", fontsize=9)
    for item in plan["items"]:
        bx0, by0, bx1, by1 = item["box"]
        axes.add_patch(Rectangle((bx0, by0), bx1 - bx0, by1 - by0, fill=False, edgecolor="#999999", linestyle="--"))
        if item["kind"] == "inductor":
            side = item["outer"]
            for inset in (0, taper.SPIRAL_WIDTH_UM + taper.SPIRAL_SPACING_UM):
                edge = side - 2 * inset - taper.SPIRAL_WIDTH_UM
                axes.add_patch(Rectangle((item["cx"] - edge / 2, item["cy"] - edge / 2), edge, edge, fill=False,
                                         edgecolor="#b8860b", linewidth=2.2))
            label = f"{item['name']}\n{item['inductance'] * 1e12:.0f} pH"
        else:
            axes.add_patch(Rectangle((item["cx"] - DCBLK_SIDE_UM / 2, item["cy"] - DCBLK_SIDE_UM / 2), DCBLK_SIDE_UM,
                                     DCBLK_SIDE_UM, facecolor="#e0c0e0", edgecolor="#704070"))
            label = item["name"]
        axes.text(item["cx"], item["cy"], label, ha="center", va="center", fontsize=7)
    tx0, ty0, tx1, ty1 = plan["tap"]
    axes.add_patch(Rectangle((tx0, ty0), tx1 - tx0, ty1 - ty0, fill=False, edgecolor="#999999", linestyle="--"))
    axes.add_patch(Rectangle(((tx0 + tx1 - TAP_SIDE_UM) / 2, (ty0 + ty1 - TAP_SIDE_UM) / 2), TAP_SIDE_UM, TAP_SIDE_UM,
                             facecolor="#e0c0e0", edgecolor="#704070"))
    axes.text(tx1 + 2, (ty0 + ty1) / 2, "detector tap", va="center", fontsize=7)
    for route in plan["routes"]:
        xs, ys = zip(*route["points"])
        axes.plot(xs, ys, color="#c03030", linewidth=1.5)
        axes.plot(xs[-1], ys[-1], "o", color="#c03030", markersize=2.5)
    bx0, by0, bx1, by1 = plan["bound"]
    axes.add_patch(Rectangle((bx0, by0), bx1 - bx0, by1 - by0, fill=False, edgecolor="black", linewidth=0.8))
    axes.set_xlim(bx0 - 10, bx1 + 10)
    axes.set_ylim(by0 - 10, by1 + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=130)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="floorplan of the TAMPS line around a tamps_var layout")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "tamps_var.gds"))
    parser.add_argument("--line", default=str(ROOT / "spice" / "tamps_line.spice"))
    parser.add_argument("--png", help="plot of the floorplan")
    parser.add_argument("--fingers", type=int, default=700, help="varactor fingers in the layout")
    args = parser.parse_args(argv)
    try:
        outline, pins = read_layout(args.gds)
        cells = design.line_inductances(args.line)
        plan = place(outline, pins, cells)
    except (FloorplanError, design.DesignError, ValueError) as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    print(f"routes: TopMetal2, {ROUTE_WIDTH_UM:g} um wide, {route_capacitance() * 1e18:.1f} aF/um and "
          f"{route_inductance() * 1e12:.3f} pH/um")
    print(table(plan))
    per_finger, ends = density(outline, pins, args.fingers)
    strip, strip_pins, best = suited(cells, args.fingers, per_finger, ends)
    print(f"\npins that suit these inductors, at {per_finger:.1f} um2 per finger: "
          f"strip {strip[2] - strip[0]:.1f} x {strip[3] - strip[1]:.1f} um, outline {bound_area(best):.0f} um2")
    print("node x from N0: " + " ".join(f"{strip_pins[n][0][0] - strip_pins[0][0][0]:.1f}" for n in range(NODES)))
    if args.png:
        x0, y0, x1, y1 = plan["bound"]
        plot(plan, args.png, f"TAMPS line floorplan around {Path(args.gds).name}: "
                             f"{x1 - x0:.0f} x {y1 - y0:.0f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
