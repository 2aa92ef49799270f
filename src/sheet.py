# Sheet solve of the wiring resistance

import argparse
import json
import math
import os
import sys
import time
import warnings

# Hold BLAS to one thread before numpy loads, because SuperLU's dense kernels otherwise take every core
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import numpy as np  # noqa: E402

try:
    import klayout.db as db  # noqa: E402
except ImportError:
    sys.exit("sheet: the klayout module is missing from %s" % sys.executable)
try:
    import scipy.sparse as sparse
    import scipy.sparse.linalg as linalg
    from scipy.sparse.csgraph import connected_components
except ImportError:
    sys.exit("sheet: scipy is missing from %s (python3 -m pip install scipy)" % sys.executable)

SEGMENTS = 20
SOURCE, SINK = 0, 1
NETS = ["vdd", "vss"]
FEEDS = ("band", "left", "right")
KEYS = ("cell", "gds", "width", "height", "layers", "order", "corners", "rails", "devices")
OPTIONAL_KEYS = ("paths", "note", "nets")
DEVICE_KEYS = ("name", "path", "resistance", "layer", "anode", "cathode")
PATHS = ["forward", "reverse"]


class Broken(Exception):
    pass


def progress(message):
    print("sheet: %s" % message, file=sys.stderr, flush=True)


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Broken("%s is not a number: %r" % (what, value))
    return float(value)


def positive(value, what):
    value = number(value, what)
    if value <= 0:
        raise Broken("%s must be above zero, not %g" % (what, value))
    return value


def listed(value, what):
    if not isinstance(value, list) or not value:
        raise Broken("%s must be a non-empty list" % what)
    return value


def mapping(value, what):
    if not isinstance(value, dict) or not value:
        raise Broken("%s must be a non-empty object" % what)
    return value


def rect(value, what):
    if not isinstance(value, list) or len(value) != 4:
        raise Broken("%s must be [x0, y0, x1, y1], not %r" % (what, value))
    x0, y0, x1, y1 = [number(item, what) for item in value]
    if x1 <= x0 or y1 <= y0:
        raise Broken("%s has no area: %r" % (what, value))
    return (x0, y0, x1, y1)


# Input

def read_input(path):
    if not os.path.isfile(path):
        raise Broken("the input %s is missing" % path)
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except json.JSONDecodeError as error:
        raise Broken("%s is not JSON (%s)" % (path, error))
    except (OSError, UnicodeDecodeError) as error:
        raise Broken("cannot read %s (%s)" % (path, error))
    if not isinstance(data, dict):
        raise Broken("%s does not hold a JSON object" % path)
    for key in KEYS:
        if key not in data:
            raise Broken("%s has no key '%s'" % (path, key))
    for key in data:
        if key not in KEYS and key not in OPTIONAL_KEYS:
            raise Broken("%s has an unknown key '%s'" % (path, key))

    if not isinstance(data["cell"], str) or not data["cell"]:
        raise Broken("cell must be a name, not %r" % data["cell"])
    if not isinstance(data["gds"], str) or not data["gds"]:
        raise Broken("gds must be a path, not %r" % data["gds"])
    gds = data["gds"]
    if not os.path.isabs(gds):
        gds = os.path.join(os.path.dirname(os.path.abspath(path)), gds)
    width = positive(data["width"], "width")
    height = positive(data["height"], "height")

    # layers and their stacking order, metal and cut in turn
    layers = {}
    for name, pair in mapping(data["layers"], "layers").items():
        if (not isinstance(pair, list) or len(pair) != 2
                or any(isinstance(item, bool) or not isinstance(item, int) or item < 0 for item in pair)):
            raise Broken("layer %s must be [number, datatype], not %r" % (name, pair))
        layers[name] = tuple(pair)
    order = listed(data["order"], "order")
    if any(not isinstance(name, str) for name in order) or len(set(order)) != len(order):
        raise Broken("order must name each layer once: %r" % order)
    if len(order) % 2 == 0:
        raise Broken("order must begin and end with a metal: %r" % order)
    for name in order:
        if name not in layers:
            raise Broken("order names %s, which layers does not give" % name)
    for name in layers:
        if name not in order:
            raise Broken("layer %s is missing from order" % name)
    metals = order[0::2]
    vias = order[1::2]

    corners = {}
    for corner, values in mapping(data["corners"], "corners").items():
        mapping(values, "corner %s" % corner)
        for name in values:
            if name not in layers:
                raise Broken("corner %s gives %s, which is not a layer" % (corner, name))
        corners[corner] = {}
        for name in order:
            if name not in values:
                raise Broken("corner %s has no resistance for %s" % (corner, name))
            corners[corner][name] = positive(values[name], "the %s resistance of %s" % (corner, name))

    nets = data.get("nets", NETS)
    if (not isinstance(nets, list) or len(nets) != 2 or any(not isinstance(net, str) or not net for net in nets)
            or nets[0] == nets[1]):
        raise Broken("nets must name two different rail nets, not %r" % (nets,))
    rails = {}
    mapping(data["rails"], "rails")
    for net in data["rails"]:
        if net not in nets:
            raise Broken("rails may hold %s and %s only, not %s" % (nets[0], nets[1], net))
    for net in nets:
        if net not in data["rails"]:
            raise Broken("rails has no %s" % net)
        rails[net] = {}
        for name, ranges in mapping(data["rails"][net], "rail %s" % net).items():
            if name not in metals:
                raise Broken("rail %s is on %s, which is not a metal of order" % (net, name))
            rails[net][name] = []
            for item in listed(ranges, "rail %s on %s" % (net, name)):
                if not isinstance(item, list) or len(item) != 2:
                    raise Broken("rail %s on %s: a range must be [y0, y1], not %r" % (net, name, item))
                low, high = [number(value, "rail %s on %s" % (net, name)) for value in item]
                if high <= low:
                    raise Broken("rail %s on %s: empty range %r" % (net, name, item))
                rails[net][name].append((low, high))

    paths = data.get("paths", PATHS)
    if (not isinstance(paths, list) or not paths or any(not isinstance(item, str) for item in paths)
            or len(set(paths)) != len(paths)):
        raise Broken("paths must name each path once: %r" % (paths,))

    devices = []
    names = set()
    for index, device in enumerate(listed(data["devices"], "devices")):
        if not isinstance(device, dict):
            raise Broken("device %d is not an object" % index)
        for key in DEVICE_KEYS:
            if key not in device:
                raise Broken("device %d has no key '%s'" % (index, key))
        for key in device:
            if key not in DEVICE_KEYS:
                raise Broken("device %d has an unknown key '%s'" % (index, key))
        name = device["name"]
        if not isinstance(name, str) or not name or name in names:
            raise Broken("device %d has no name of its own: %r" % (index, name))
        names.add(name)
        if device["path"] not in paths:
            raise Broken("device %s is on path %r, which is not one of %s" % (name, device["path"], paths))
        if device["layer"] not in metals:
            raise Broken("device %s is on %r, which is not a metal of order" % (name, device["layer"]))
        devices.append({
            "name": name, "path": device["path"], "layer": device["layer"],
            "resistance": positive(device["resistance"], "the resistance of device %s" % name),
            "anode": [rect(item, "device %s anode" % name) for item in listed(device["anode"], "device %s anode" % name)],
            "cathode": [rect(item, "device %s cathode" % name)
                        for item in listed(device["cathode"], "device %s cathode" % name)],
        })
    for path_name in paths:
        if not any(device["path"] == path_name for device in devices):
            raise Broken("path %s has no device" % path_name)

    return {"cell": data["cell"], "gds": gds, "width": width, "height": height, "layers": layers,
            "order": order, "metals": metals, "vias": vias, "corners": corners, "nets": nets, "rails": rails,
            "paths": paths, "devices": devices}


# Layout

def read_layout(path, cell):
    if not os.path.isfile(path):
        raise Broken("the GDS %s is missing" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Broken("cannot read the GDS %s (%s)" % (path, str(error).splitlines()[0]))
    top = layout.cell(cell)
    if top is None:
        raise Broken("%s holds no cell %s" % (path, cell))
    return layout, top


def layer_polygons(layout, top, name, pair, gds, cut=False):
    """Polygons of one layer in the cell; a cut layer may have none, a metal may not"""
    index = layout.find_layer(pair[0], pair[1])
    if index is None:
        if cut:
            return []
        raise Broken("%s (%d/%d) is absent from %s" % (name, pair[0], pair[1], gds))
    polygons = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text():
            polygon = shape.polygon
            if polygon is None:
                raise Broken("%s holds a shape that is not an area (%s)" % (name, shape))
            polygon = polygon.transformed(shapes.trans())
            if not polygon.is_rectilinear():
                box = polygon.bbox()
                raise Broken("%s has a polygon that is not rectilinear near (%.3f, %.3f) um"
                             % (name, box.left * layout.dbu, box.bottom * layout.dbu))
            polygons.append(polygon)
        shapes.next()
    if not polygons and not cut:
        raise Broken("%s (%d/%d) has no shapes in %s" % (name, pair[0], pair[1], top.name))
    return polygons


def grid_lines(values, step):
    values = sorted(set(values))
    result = [values[0]]
    for low, high in zip(values, values[1:]):
        count = max(1, math.ceil((high - low) / step - 1e-9))
        result.extend(round(low + (high - low) * part / count) for part in range(1, count + 1))
    return np.unique(np.array(result, dtype=np.float64))


class Sheet:
    """Cells of one metal layer on its own rectilinear grid, in database units"""

    def __init__(self, name, polygons, extra_x, extra_y, step):
        self.name = name
        boxes = []
        xs = set(extra_x)
        ys = set(extra_y)
        for polygon in polygons:
            for part in polygon.decompose_trapezoids():
                box = part.bbox()
                boxes.append((box.left, box.bottom, box.right, box.top))
                xs.update((box.left, box.right))
                ys.update((box.bottom, box.top))
        self.xs = grid_lines(xs, step)
        self.ys = grid_lines(ys, step)
        self.nx = len(self.xs) - 1
        self.ny = len(self.ys) - 1
        self.mask = np.zeros((self.nx, self.ny), dtype=bool)
        for x0, y0, x1, y1 in boxes:
            i0, i1 = np.searchsorted(self.xs, [x0, x1])
            j0, j1 = np.searchsorted(self.ys, [y0, y1])
            self.mask[i0:i1, j0:j1] = True
        self.dx = np.diff(self.xs)
        self.dy = np.diff(self.ys)
        self.cx = (self.xs[:-1] + self.xs[1:]) / 2
        self.cy = (self.ys[:-1] + self.ys[1:]) / 2

    def held(self, x0, x1, low, high):
        """Metal cells whose centres lie in a rectangle"""
        inside = ((self.cx >= x0) & (self.cx <= x1))[:, None] & ((self.cy >= low) & (self.cy <= high))[None, :]
        return inside & self.mask

    def edges(self, rail, node, nets, dbu):
        """Finite-volume conductance times the sheet resistance between neighbouring cells"""
        result = []
        for axis in (0, 1):
            if axis == 0:
                both = self.mask[:-1, :] & self.mask[1:, :]
                low_i, low_j = np.nonzero(both)
                high_i, high_j = low_i + 1, low_j
                long_low, long_high, shared = self.dx[low_i], self.dx[high_i], self.dy[low_j]
            else:
                both = self.mask[:, :-1] & self.mask[:, 1:]
                low_i, low_j = np.nonzero(both)
                high_i, high_j = low_i, low_j + 1
                long_low, long_high, shared = self.dy[low_j], self.dy[high_j], self.dx[low_i]
            rail_low = rail[low_i, low_j]
            rail_high = rail[high_i, high_j]

            # a rail cell is ideal metal, so only the free cell's half length counts
            both_rail = (rail_low >= 0) & (rail_high >= 0)
            short = both_rail & (rail_low != rail_high)
            if short.any():
                where = np.nonzero(short)[0][0]
                raise Broken("%s and %s are joined by %s at (%.3f, %.3f) um" % (
                    nets[0], nets[1], self.name, self.cx[low_i[where]] * dbu, self.cy[low_j[where]] * dbu))
            keep = ~both_rail
            half = np.where(rail_low >= 0, 0.0, long_low / 2) + np.where(rail_high >= 0, 0.0, long_high / 2)
            a = node[low_i, low_j][keep]
            b = node[high_i, high_j][keep]
            result.append((a, b, shared[keep] / half[keep]))
        return [np.concatenate(parts) for parts in zip(*result)]

    def cells_at(self, x, y):
        """Metal cell holding each point; a point on a grid line takes either neighbour"""
        found_i = np.full(len(x), -1, dtype=np.int64)
        found_j = np.full(len(x), -1, dtype=np.int64)
        right_i = np.searchsorted(self.xs, x, "right") - 1
        left_i = np.searchsorted(self.xs, x, "left") - 1
        right_j = np.searchsorted(self.ys, y, "right") - 1
        left_j = np.searchsorted(self.ys, y, "left") - 1
        for i, j in ((right_i, right_j), (left_i, right_j), (right_i, left_j), (left_i, left_j)):
            open_points = (found_i < 0) & (i >= 0) & (i < self.nx) & (j >= 0) & (j < self.ny)
            hit = np.zeros(len(x), dtype=bool)
            hit[open_points] = self.mask[i[open_points], j[open_points]]
            found_i[hit] = i[hit]
            found_j[hit] = j[hit]
        return found_i, found_j

    def widest_cell(self, x0, y0, x1, y1):
        """Flat index of the metal cell that overlaps a rectangle most, or -1"""
        i0 = max(int(np.searchsorted(self.xs, x0, "right")) - 1, 0)
        i1 = min(int(np.searchsorted(self.xs, x1, "left")), self.nx)
        j0 = max(int(np.searchsorted(self.ys, y0, "right")) - 1, 0)
        j1 = min(int(np.searchsorted(self.ys, y1, "left")), self.ny)
        if i1 <= i0 or j1 <= j0:
            return -1
        along_x = np.clip(np.minimum(self.xs[i0 + 1:i1 + 1], x1) - np.maximum(self.xs[i0:i1], x0), 0, None)
        along_y = np.clip(np.minimum(self.ys[j0 + 1:j1 + 1], y1) - np.maximum(self.ys[j0:j1], y0), 0, None)
        area = np.outer(along_x, along_y) * self.mask[i0:i1, j0:j1]
        best = int(np.argmax(area))
        if area.flat[best] <= 0:
            return -1
        i, j = divmod(best, j1 - j0)
        return (i0 + i) * self.ny + j0 + j


def segments(rects, count):
    """Pieces of a terminal's rects in each of count equal lengths along their long axes"""
    lengths = [max(x1 - x0, y1 - y0) for x0, y0, x1, y1 in rects]
    total = sum(lengths)
    result = []
    for part in range(count):
        start, end = total * part / count, total * (part + 1) / count
        offset = 0.0
        pieces = []
        for (x0, y0, x1, y1), length in zip(rects, lengths):
            low, high = max(start, offset), min(end, offset + length)
            if high > low:
                if x1 - x0 >= y1 - y0:
                    pieces.append((x0 + low - offset, y0, x0 + high - offset, y1))
                else:
                    pieces.append((x0, y0 + low - offset, x1, y0 + high - offset))
            offset += length
        result.append(pieces)
    return result


def terminal_cells(sheet, rects, scale):
    """Flat cell index of each segment of a terminal, -1 where it faces no metal"""
    cells = []
    for pieces in segments(rects, SEGMENTS):
        best = -1
        best_area = 0.0
        for x0, y0, x1, y1 in pieces:
            cell = sheet.widest_cell(x0 * scale, y0 * scale, x1 * scale, y1 * scale)
            area = (x1 - x0) * (y1 - y0)
            if cell >= 0 and (best < 0 or area > best_area):
                best, best_area = cell, area
        cells.append(best)
    return np.array(cells, dtype=np.int64)


# Network

class Wiring:
    """Nodes and branches of the sheets with the rails held as ideal nodes over one feed's stretch"""

    def __init__(self, network, feed):
        spec = network.spec
        nets = spec["nets"]
        scale = 1.0 / network.dbu
        width = spec["width"] * scale
        edge = network.edge * scale
        stretch = {"band": (0.0, width), "left": (0.0, edge), "right": (width - edge, width)}[feed]
        self.feed = feed

        # rail cells and node numbers, the two rails first
        self.nodes = {}
        held = 0
        held_nets = [0, 0]
        count = 2
        for name in spec["metals"]:
            sheet = network.sheets[name]
            rail = np.full((sheet.nx, sheet.ny), -1, dtype=np.int8)
            for index, net in enumerate(nets):
                for low, high in spec["rails"][net].get(name, []):
                    inside = sheet.held(stretch[0], stretch[1], low * scale, high * scale)
                    if (inside & (rail >= 0) & (rail != index)).any():
                        raise Broken("the %s and %s ranges overlap on %s" % (nets[0], nets[1], name))
                    rail[inside] = index
                    held_nets[index] += int(inside.sum())
            node = np.full((sheet.nx, sheet.ny), -1, dtype=np.int64)
            node[rail == SOURCE] = SOURCE
            node[rail == SINK] = SINK
            free = sheet.mask & (rail < 0)
            node[free] = np.arange(count, count + int(free.sum()))
            count += int(free.sum())
            held += int((rail >= 0).sum())
            self.nodes[name] = (rail, node)
        self.count = count
        self.held = held
        for index, net in enumerate(nets):
            if not held_nets[index]:
                if feed == "band":
                    raise Broken("the %s rail's ranges hold no drawn metal" % net)
                raise Broken("the %s rail holds no drawn metal within %g um of the cell's %s edge"
                             % (net, network.edge, feed))

        # metal edges, one kind for each layer
        parts = []
        for name in spec["metals"]:
            rail, node = self.nodes[name]
            a, b, factor = network.sheets[name].edges(rail, node, nets, network.dbu)
            parts.append((a, b, factor, np.full(len(a), network.kinds.index(name))))

        # cuts between the nodes of the metal below and above
        for name, below, above, below_cells, above_cells, x, y in network.cuts:
            a = self.nodes[below][1].ravel()[below_cells]
            b = self.nodes[above][1].ravel()[above_cells]
            rail_pair = (a < 2) & (b < 2)
            if (rail_pair & (a != b)).any():
                where = np.nonzero(rail_pair & (a != b))[0][0]
                raise Broken("%s and %s are joined by a %s cut at (%.3f, %.3f) um" % (
                    nets[0], nets[1], name, x[where] * network.dbu, y[where] * network.dbu))
            keep = a != b
            kept = int(keep.sum())
            parts.append((a[keep], b[keep], np.ones(kept), np.full(kept, network.kinds.index(name))))
        self.a, self.b, self.factor, self.kind = [np.concatenate(items) for items in zip(*parts)]

        # devices: facing segments of the two terminals, each a resistor of its share of the device
        self.devices = []
        for (path, sheet_name, anodes, cathodes, conductance) in network.devices:
            node = self.nodes[sheet_name][1].ravel()
            self.devices.append((path, node[anodes], node[cathodes], conductance))

    def path_devices(self, path):
        chosen = [item for item in self.devices if item[0] == path]
        return [np.concatenate(items) for items in zip(*[item[1:] for item in chosen])]


class Network:
    def __init__(self, spec, step, edge):
        self.spec = spec
        self.edge = edge
        nets = spec["nets"]
        layout, top = read_layout(spec["gds"], spec["cell"])
        dbu = layout.dbu
        self.dbu = dbu
        scale = 1.0 / dbu
        width = spec["width"] * scale

        # grids: every metal's own polygon edges, the rail ranges with both feed edges, and the device terminals
        self.sheets = {}
        for name in spec["metals"]:
            polygons = layer_polygons(layout, top, name, spec["layers"][name], spec["gds"])
            extra_x, extra_y = [], []
            for net in nets:
                for low, high in spec["rails"][net].get(name, []):
                    extra_x.extend((0, round(edge * scale), round(width - edge * scale), round(width)))
                    extra_y.extend((round(low * scale), round(high * scale)))
            for device in spec["devices"]:
                if device["layer"] == name:
                    for x0, y0, x1, y1 in device["anode"] + device["cathode"]:
                        extra_x.extend((round(x0 * scale), round(x1 * scale)))
                        extra_y.extend((round(y0 * scale), round(y1 * scale)))
            sheet = Sheet(name, polygons, extra_x, extra_y, step * scale)
            self.sheets[name] = sheet
            progress("%s: %d x %d grid, %d metal cells" % (name, sheet.nx, sheet.ny, int(sheet.mask.sum())))
        self.kinds = list(spec["metals"]) + list(spec["vias"])

        # cuts, each from the metal below to the metal above at its centre
        self.cuts = []
        for position, name in enumerate(spec["vias"]):
            below = self.sheets[spec["order"][2 * position]]
            above = self.sheets[spec["order"][2 * position + 2]]
            polygons = layer_polygons(layout, top, name, spec["layers"][name], spec["gds"], cut=True)
            boxes = np.array([[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top] for p in polygons],
                             dtype=np.float64).reshape(-1, 4)
            x = (boxes[:, 0] + boxes[:, 2]) / 2
            y = (boxes[:, 1] + boxes[:, 3]) / 2
            ends = []
            for sheet, side in ((below, "below"), (above, "above")):
                i, j = sheet.cells_at(x, y)
                missing = np.nonzero(i < 0)[0]
                if len(missing):
                    raise Broken("a %s cut at (%.3f, %.3f) um has no %s %s it" % (
                        name, x[missing[0]] * dbu, y[missing[0]] * dbu, sheet.name, side))
                ends.append(i * sheet.ny + j)
            self.cuts.append((name, below.name, above.name, ends[0], ends[1], x, y))
            progress("%s: %d cuts" % (name, len(polygons)))

        # devices: facing segments of the two terminals, each a resistor of SEGMENTS times the device's
        self.devices = []
        dropped = 0
        for device in spec["devices"]:
            sheet = self.sheets[device["layer"]]
            anodes = terminal_cells(sheet, device["anode"], scale)
            cathodes = terminal_cells(sheet, device["cathode"], scale)
            for side, cells in (("anode", anodes), ("cathode", cathodes)):
                if cells.max() < 0:
                    raise Broken("device %s: its %s touches no %s" % (device["name"], side, device["layer"]))
            facing = (anodes >= 0) & (cathodes >= 0)
            if not facing.any():
                raise Broken("device %s: no part of its anode on metal faces a part of its cathode on metal"
                             % device["name"])
            dropped += SEGMENTS - int(facing.sum())
            # a segment over a gap in the terminal's metal is left out, and the rest share the device
            conductance = np.full(int(facing.sum()), 1.0 / (int(facing.sum()) * device["resistance"]))
            self.devices.append((device["path"], device["layer"], anodes[facing], cathodes[facing], conductance))
        progress("%d devices, %d of %d facing segments over gaps left out" % (
            len(spec["devices"]), dropped, SEGMENTS * len(spec["devices"])))

        # pieces of metal with the rails held over the whole band
        self.band = Wiring(self, "band")
        progress("band feed: each rail's whole band held, %d cells" % self.band.held)
        self.pieces = self.components(self.band.count, self.band.a, self.band.b)
        if self.pieces[SOURCE] == self.pieces[SINK]:
            raise Broken("%s and %s are joined by metal, so no device carries the current" % (nets[0], nets[1]))
        for device, (path, anodes, cathodes, conductance) in zip(spec["devices"], self.band.devices):
            if (self.pieces[anodes] == self.pieces[cathodes]).any():
                raise Broken("device %s: its anode and cathode are on one piece of %s"
                             % (device["name"], device["layer"]))

    @staticmethod
    def components(count, a, b):
        graph = sparse.coo_matrix((np.ones(len(a)), (a, b)), shape=(count, count))
        return connected_components(graph, directed=False)[1]

    def wiring(self, feed):
        if feed == "band":
            return self.band
        wiring = Wiring(self, feed)
        progress("%s feed: the first %.3g um of each rail at the cell's %s edge held, %d cells" % (
            feed, self.edge, feed, wiring.held))
        return wiring

    def ideal(self, path):
        """Resistance with every piece of metal as one node, rails held over the whole band"""
        a, b, conductance = self.band.path_devices(path)
        pieces = self.pieces
        count = int(pieces.max()) + 1
        return solve(count, pieces[a], pieces[b], conductance, pieces[SOURCE], pieces[SINK],
                     self.spec["nets"], path, "ideal", "band")

    def total(self, wiring, path, corner):
        values = self.spec["corners"][corner]
        unit = np.array([1.0 / values[name] for name in self.kinds])
        a, b, conductance = wiring.path_devices(path)
        return solve(wiring.count, np.concatenate((wiring.a, a)), np.concatenate((wiring.b, b)),
                     np.concatenate((wiring.factor * unit[wiring.kind], conductance)), SOURCE, SINK,
                     self.spec["nets"], path, corner, wiring.feed)


def solve(count, a, b, conductance, source, sink, nets, path, corner, feed):
    """Resistance from source (1 V) to sink (0 V), on the part of the network that joins them"""
    label = corner if feed == "band" else "%s, %s feed" % (corner, feed)
    labels = Network.components(count, a, b)
    if labels[source] != labels[sink]:
        raise Broken("%s and %s are not joined through the %s devices%s" % (
            nets[0], nets[1], path, "" if feed == "band" else " fed at the %s edge" % feed))
    keep = labels == labels[source]
    index = np.full(count, -1, dtype=np.int64)
    index[keep] = np.arange(int(keep.sum()))
    inside = keep[a] & (a != b)
    a, b, conductance = index[a[inside]], index[b[inside]], conductance[inside]
    size = int(keep.sum())
    laplacian = sparse.coo_matrix(
        (np.concatenate((conductance, conductance, -conductance, -conductance)),
         (np.concatenate((a, b, a, b)), np.concatenate((a, b, b, a)))), shape=(size, size)).tocsr()
    source, sink = index[source], index[sink]
    free = np.setdiff1d(np.arange(size), [source, sink])
    voltage = np.zeros(size)
    voltage[source] = 1.0

    started = time.perf_counter()
    if len(free):
        matrix = laplacian[free][:, free].tocsc()
        rhs = -laplacian[free][:, [source]].toarray().ravel()
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            try:
                voltage[free] = linalg.spsolve(matrix, rhs, permc_spec="COLAMD")
            except (RuntimeError, linalg.MatrixRankWarning) as error:
                raise Broken("the %s network at %s is singular (%s)" % (path, label, error))
    elapsed = time.perf_counter() - started

    currents = laplacian @ voltage
    leaving, arriving = currents[source], -currents[sink]
    if not (np.all(np.isfinite(voltage)) and math.isfinite(leaving) and leaving > 0):
        raise Broken("the %s network at %s gives no finite current" % (path, label))
    if abs(leaving - arriving) > 1e-6 * leaving:
        raise Broken("the %s network at %s loses current (%.6g A in, %.6g A out)" % (path, label, leaving, arriving))
    if corner != "ideal":
        progress("%s %s: %d unknowns, solved in %.2f s" % (path, label, len(free), elapsed))
    return 1.0 / leaving


def feed_list(text):
    feeds = [item.strip() for item in text.split(",")]
    for feed in feeds:
        if feed not in FEEDS:
            raise Broken("--feed takes band, left and right, not %r" % feed)
    for feed in feeds:
        if feeds.count(feed) > 1:
            raise Broken("--feed names %s twice" % feed)
    return feeds


def main():
    parser = argparse.ArgumentParser(description="Wiring resistance of a cell from its drawn metal, solved as sheets")
    parser.add_argument("input", help="JSON input written by qg::sheet::write_input")
    parser.add_argument("--max-cell", type=float, default=1.0, help="longest grid cell side (um)")
    parser.add_argument("--feed", default="band",
                        help="rail feeds to solve, comma separated: band (each rail's whole band), left or right "
                             "(each rail only over --edge at that side of the cell)")
    parser.add_argument("--edge", type=float, default=0.5, help="length of each rail held at an edge feed (um)")
    args = parser.parse_args()
    try:
        step = positive(args.max_cell, "--max-cell")
        feeds = feed_list(args.feed)
        edge = positive(args.edge, "--edge")
        spec = read_input(args.input)
        if edge >= spec["width"] / 2:
            raise Broken("--edge must be below half the width (%g um), not %g um" % (spec["width"] / 2, edge))
        progress("%s from %s, cells of %.3g um at most, %s to %s, fed over %s" % (
            spec["cell"], spec["gds"], step, spec["nets"][0], spec["nets"][1], ", ".join(feeds)))
        started = time.perf_counter()
        network = Network(spec, step, edge)
        ideal = {path: network.ideal(path) for path in spec["paths"]}
        lines = []
        for feed in feeds:
            wiring = network.wiring(feed)
            suffix = "" if feed == "band" else "_" + feed
            for corner in spec["corners"]:
                where = corner if feed == "band" else "%s, %s feed" % (corner, feed)
                for path in spec["paths"]:
                    total = network.total(wiring, path, corner)
                    wire = total - ideal[path]
                    if not math.isfinite(wire) or wire < -1e-9 * total:
                        raise Broken("the %s wire at %s is %r (total %r, ideal %r)"
                                     % (path, where, wire, total, ideal[path]))
                    progress("%s %s: total %.6f ohm, ideal %.6f ohm" % (path, where, total, ideal[path]))
                    lines.append("wire_%s_%s%s = %.4f" % (path, corner, suffix, wire))
        progress("%s solved in %.1f s" % (spec["cell"], time.perf_counter() - started))
    except Broken as error:
        print("sheet: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
