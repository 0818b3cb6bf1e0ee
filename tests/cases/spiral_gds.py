# Test spirals drawn to the cell contract: $PYTHON_EXE spiral_gds.py OUT CELL name=value ...
import sys

import klayout.db as db

LAYERS = {"met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
          "met2": (69, 20), "marker": (82, 24), "met5.label": (72, 5), "met5.pin": (72, 16)}
FILLBLOCK = [(62, 24), (105, 52), (107, 24), (112, 4), (117, 4), (22, 24)]
CUTS = {"via4": (0.8, 0.8, 0.31), "via3": (0.2, 0.2, 0.065)}
STUB = 5.0


def options(argv):
    values = {"layers": "met5", "pstub": "left", "order": "forward", "origin": "0,0", "hier": "0",
              "marker": "normal", "nolabel": "", "stray": "", "crossing": "0", "gap": "0", "bridge": "0",
              "branch": "0", "widen": "", "narrow": ""}
    for item in argv:
        name, _, value = item.partition("=")
        if name not in values and name not in ("w", "s", "segments"):
            raise SystemExit(f"spiral_gds: unknown option {name}")
        values[name] = value
    return values


def box(x1, y1, x2, y2):
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def grow(x1, y1, x2, y2, w):
    a = box(x1, y1, x2, y2)
    return (a[0] - w / 2, a[1] - w / 2, a[2] + w / 2, a[3] + w / 2)


# a square array of cuts of one via, centred on a point
def cut_array(via, x, y, w):
    size, space, enclosure = CUTS[via]
    count = max(1, int((w - 2 * enclosure + space) // (size + space)))
    span = count * size + (count - 1) * space
    out = []
    for i in range(count):
        for j in range(count):
            cx = x - span / 2 + i * (size + space)
            cy = y - span / 2 + j * (size + space)
            out.append((via, (cx, cy, cx + size, cy + size)))
    return out


# one row of via4 cuts along a centre line
def cut_row(x1, y1, x2, y2):
    size, space, _ = CUTS["via4"]
    length = abs(x2 - x1) + abs(y2 - y1)
    count = int((length + space) // (size + space))
    span = count * size + (count - 1) * space
    ux, uy = (x2 - x1) / length, (y2 - y1) / length
    out = []
    for i in range(count):
        along = (length - span) / 2 + i * (size + space) + size / 2
        cx, cy = x1 + ux * along, y1 + uy * along
        out.append(("via4", (cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)))
    return out


def draw(values):
    w = float(values["w"])
    s = float(values["s"])
    flat = [float(v) for v in values["segments"].split()]
    segments = [flat[i:i + 4] for i in range(0, len(flat), 4)]
    layers = values["layers"].split(",")
    stacked = "met4" in layers
    shapes = []

    # winding, with one rectangle per segment
    for number, (x1, y1, x2, y2) in enumerate(segments, 1):
        rect = list(grow(x1, y1, x2, y2, w))
        dx, dy = (x2 - x1) / (abs(x2 - x1) + abs(y2 - y1)), (y2 - y1) / (abs(x2 - x1) + abs(y2 - y1))
        for key, sign in (("widen", 1), ("narrow", -1)):
            if values[key] and int(values[key].split(":")[0]) == number:
                delta = float(values[key].split(":")[1])
                # widen outwards (right of the travel) and narrow inwards
                side = (dy, -dx) if sign > 0 else (-dy, dx)
                index = {(1, 0): 2, (-1, 0): 0, (0, 1): 3, (0, -1): 1}[(round(side[0]), round(side[1]))]
                rect[index] += delta * (1 if index >= 2 else -1) * sign
        parts = [tuple(rect)]
        if int(values["gap"]) == number:
            mx, my = (x1 + x2) / 2, (y1 + y2) / 2
            cut = 1 + w / 2
            parts = [grow(x1, y1, mx - dx * cut, my - dy * cut, w), grow(mx + dx * cut, my + dy * cut, x2, y2, w)]
        for part in parts:
            for layer in layers:
                shapes.append((layer, part))
        if stacked and len(parts) == 1:
            shapes += cut_row(x1, y1, x2, y2)

    # underpass from the inner end, straight out to the right of the last segment
    x1, y1, ex, ey = segments[-1]
    length = abs(ex - x1) + abs(ey - y1)
    dx, dy = (ex - x1) / length, (ey - y1) / length
    ox, oy = dy, -dx
    d = max(max(x for seg in segments for x in (seg[0], seg[2])), max(y for seg in segments for y in (seg[1], seg[3]))) + w / 2
    to_edge = {(1, 0): d - ex, (-1, 0): ex, (0, 1): d - ey, (0, -1): ey}[(round(ox), round(oy))]
    reach = to_edge + s + w / 2
    px, py = ex + ox * reach, ey + oy * reach
    shapes.append(("met3", grow(ex, ey, px, py, w)))
    for x, y in ((ex, ey), (px, py)):
        shapes.append(("met4", grow(x, y, x, y, w)))
        shapes += cut_array("via3", x, y, w)
        shapes += cut_array("via4", x, y, w)
    shapes.append(("met5", grow(px, py, px, py, w)))
    if values["branch"] == "1":
        hop = 2 * (w + s)
        bx, by = -dx * hop, -dy * hop
        shapes.append(("met3", grow(ex, ey, ex + bx, ey + by, w)))
        shapes.append(("met3", grow(ex + bx, ey + by, px + bx, py + by, w)))
        shapes.append(("met3", grow(px + bx, py + by, px, py, w)))

    # terminal stubs
    nx, ny = px + ox * STUB, py + oy * STUB
    for layer in layers:
        shapes.append((layer, grow(px, py, nx, ny, w)))
    sx, sy = segments[0][0], segments[0][1]
    if values["pstub"] == "left":
        tx, ty = sx - w / 2 - STUB, sy
    else:
        tx, ty = sx, sy - w / 2 - STUB
    for layer in layers:
        shapes.append((layer, grow(sx, sy, tx, ty, w)))
    labels = [("met5.label", "p", tx, ty), ("met5.pin", "n", nx, ny)]
    labels = [label for label in labels if label[1] != values["nolabel"]]

    # turn 2 bridged to turn 3 across the middle of the first side
    if values["bridge"] == "1":
        a, b = segments[4], segments[8]
        mx = (max(a[0], a[2]) + min(a[0], a[2])) / 2
        for layer in layers:
            shapes.append((layer, grow(mx, a[1], mx, b[1], w)))

    # marker over every shape so far, with the fill block around it
    metal = [rect for layer, rect in shapes if layer.startswith("met")] + [grow(x, y, x, y, 0) for _, _, x, y in labels]
    mark = (min(r[0] for r in metal) - 1, min(r[1] for r in metal) - 1,
            max(r[2] for r in metal) + 1, max(r[3] for r in metal) + 1)
    if values["marker"] == "tight":
        mark = {(1, 0): (mark[0], mark[1], nx - w / 2, mark[3]), (-1, 0): (nx + w / 2, mark[1], mark[2], mark[3]),
                (0, 1): (mark[0], mark[1], mark[2], ny - w / 2), (0, -1): (mark[0], ny + w / 2, mark[2], mark[3])}[(round(ox), round(oy))]
    if values["marker"] in ("normal", "tight", "two"):
        shapes.append(("marker", mark))
    if values["marker"] == "two":
        shapes.append(("marker", (mark[0] + 10, mark[1] + 10, mark[0] + 20, mark[1] + 20)))
    for spec in FILLBLOCK:
        shapes.append((spec, (mark[0] - 5, mark[1] - 5, mark[2] + 5, mark[3] + 5)))

    # stray and crossing metal
    centre = d / 2
    if values["stray"] == "inside":
        shapes.append(("met4", (centre - 2.5, centre - 2.5, centre + 2.5, centre + 2.5)))
    if values["stray"] == "outside":
        shapes.append(("met4", (mark[2] + 5, centre - 2.5, mark[2] + 10, centre + 2.5)))
    if values["stray"] == "diagonal":
        shapes.append(("met4", ("polygon", [(centre - 2.5, centre - 2.5), (centre + 2.5, centre - 2.5), (centre, centre + 2.5)])))
    if values["stray"] == "via":
        shapes.append(("via4", (centre - 0.4, centre - 0.4, centre + 0.4, centre + 0.4)))
    if values["crossing"] == "1":
        shapes.append(("met3", (centre, centre - 1, mark[2] + 5, centre + 1)))
    return shapes, labels


def write(path, cell_name, values, shapes, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    vias = layout.create_cell(cell_name + "_vias") if values["hier"] == "1" else top
    shift = [float(v) for v in values["origin"].split(",")]
    items = [("shape", s) for s in shapes] + [("label", l) for l in labels]
    if values["order"] == "reverse":
        items.reverse()
    for kind, item in items:
        if kind == "shape":
            layer, rect = item
            spec = LAYERS[layer] if isinstance(layer, str) else layer
            target = vias if isinstance(layer, str) and layer.startswith("via") else top
            if rect[0] == "polygon":
                points = [db.Point(round((x + shift[0]) * 1000), round((y + shift[1]) * 1000)) for x, y in rect[1]]
                target.shapes(layout.layer(*spec)).insert(db.Polygon(points))
                continue
            corners = [round((rect[0] + shift[0]) * 1000), round((rect[1] + shift[1]) * 1000),
                       round((rect[2] + shift[0]) * 1000), round((rect[3] + shift[1]) * 1000)]
            target.shapes(layout.layer(*spec)).insert(db.Box(*corners))
        else:
            layer, text, x, y = item
            position = db.Trans(round((x + shift[0]) * 1000), round((y + shift[1]) * 1000))
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, position))
    if vias is not top:
        top.insert(db.CellInstArray(vias.cell_index(), db.Trans()))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: spiral_gds.py OUT CELL name=value ...")
    values = options(sys.argv[3:])
    shapes, labels = draw(values)
    write(sys.argv[1], sys.argv[2], values, shapes, labels)
