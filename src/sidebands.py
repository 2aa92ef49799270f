# Side bands of the sg13g2_io cells

import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    sys.exit("sidebands: the klayout module is missing from %s (set PYTHON_EXE)" % sys.executable)

CELLS = [
    "sg13g2_Filler200", "sg13g2_Filler400", "sg13g2_Filler1000",
    "sg13g2_Filler2000", "sg13g2_Filler4000", "sg13g2_Filler10000",
    "sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA",
    "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut16mA",
    "sg13g2_IOPadTriOut30mA", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut16mA",
    "sg13g2_IOPadInOut30mA", "sg13g2_IOPadAnalog", "sg13g2_IOPadIOVss",
    "sg13g2_IOPadIOVdd", "sg13g2_IOPadVss", "sg13g2_IOPadVdd",
]

# The band reaches past the widest spacing that the deck asks of a
# neighbour (TM2.bR, 5 um), so every inset that can matter is seen.
BAND_UM = 5.0
BOUNDARY = (189, 4)
LABEL_DATATYPES = (2, 25)


def fail(message):
    sys.exit("sidebands: " + message)


def layer_names(lyp):
    if not os.path.isfile(lyp):
        fail("layer properties file %s is missing" % lyp)
    try:
        tree = ElementTree.parse(lyp)
    except ElementTree.ParseError as error:
        fail("cannot read %s: %s" % (lyp, error))
    names = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name") or ""
        match = re.match(r"\s*(\d+)/(\d+)", properties.findtext("source") or "")
        if not name or not match:
            continue
        key = (int(match.group(1)), int(match.group(2)))
        if name.endswith(".drawing"):
            name = name[: -len(".drawing")]
        names.setdefault(key, name)
    return names


def um(value):
    return round(value / 1000.0, 4)


def envelope(pieces, pick):
    """Collapse (y0, y1, value) pieces into sorted, disjoint segments that
    carry the value chosen by pick (max or min) over every covering piece."""
    events = {}
    for y0, y1, value in pieces:
        if y1 > y0:
            events.setdefault(y0, []).append((value, 1))
            events.setdefault(y1, []).append((value, -1))
    active = {}
    segments = []
    cuts = sorted(events)
    for low, high in zip(cuts, cuts[1:] + [None]):
        for value, step in events[low]:
            active[value] = active.get(value, 0) + step
            if not active[value]:
                del active[value]
        if not active or high is None:
            continue
        value = pick(active)
        if segments and segments[-1][1] == low and segments[-1][2] == value:
            segments[-1][1] = high
        else:
            segments.append([low, high, value])
    return segments


def merge_strips(strips):
    """Union strips per net. A strip with no label takes the net of a
    labelled strip that it overlaps, and strips whose labels disagree
    keep every name, space-separated."""
    events = {}
    for y0, y1, net in strips:
        if y1 > y0:
            events.setdefault(y0, []).append((net, 1))
            events.setdefault(y1, []).append((net, -1))
    active = {}
    segments = []
    cuts = sorted(events)
    for low, high in zip(cuts, cuts[1:] + [None]):
        for net, step in events[low]:
            active[net] = active.get(net, 0) + step
            if not active[net]:
                del active[net]
        if not active or high is None:
            continue
        net = " ".join(sorted({name for nets in active for name in nets.split()}))
        last = segments[-1] if segments else None
        if last and last[1] == low and (last[2] == net or not net or not last[2]):
            last[1] = high
            last[2] = last[2] or net
        else:
            segments.append([low, high, net])
    return segments


def trapezoids(region):
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids():
            yield piece.bbox()


def cell_texts(layout, cell):
    """Labels on pin and text datatypes, by layer number. A subcell's label
    is a local pin name such as guard, so it names a net only when the kit
    cell uses the same name at its own level."""
    found = []
    own_names = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in LABEL_DATATYPES:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                own = shapes.cell_index() == cell.cell_index()
                if own:
                    own_names.add(text.string)
                found.append((info.layer, db.Point(text.x, text.y), text.string, own))
            shapes.next()
    texts = {}
    for layer, point, name, own in found:
        if own or name in own_names:
            texts.setdefault(layer, []).append((point, name))
    return texts


def side_bands(layout, cell, names):
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None:
        fail("no prBoundary layer %d/%d in the layout" % BOUNDARY)
    frame = db.Region(cell.begin_shapes_rec(boundary)).bbox()
    if frame.empty():
        fail("cell %s has no prBoundary (%d/%d)" % (cell.name, *BOUNDARY))
    if frame.left != 0:
        fail("cell %s has its prBoundary at x %s, not 0" % (cell.name, um(frame.left)))
    width = frame.right
    band = int(BAND_UM * 1000)
    low, high = frame.bottom - band, frame.top + band
    texts = cell_texts(layout, cell)
    result = {"width": um(width), "left": {}, "right": {}, "drawn": set()}

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == BOUNDARY:
            continue
        shapes = db.Region(cell.begin_shapes_rec(index))
        shapes.merge()
        if shapes.is_empty():
            continue
        name = names.get((info.layer, info.datatype), "%d/%d" % (info.layer, info.datatype))
        result["drawn"].add(name)
        labels = texts.get(info.layer, [])

        for side, edge, outward in (("left", 0, -1), ("right", width, 1)):
            edge_line = db.Region(db.Box(edge - 1, low, edge + 1, high))
            beyond = db.Box(min(edge, edge + outward * band), low, max(edge, edge + outward * band), high)
            inner_end = max(0, min(width, edge - outward * band))
            within = db.Box(min(edge, inner_end), low, max(edge, inner_end), high)

            # Find strips at the edge, with the net of a label on their shape
            strips = []
            for polygon in shapes.interacting(edge_line).each():
                nets = sorted({text for point, text in labels if polygon.inside(point)})
                for piece in (db.Region(polygon) & edge_line).each_merged():
                    box = piece.bbox()
                    strips.append((box.bottom, box.top, " ".join(nets)))

            # Measure overhangs into the neighbour
            overhangs = []
            for box in trapezoids(shapes & db.Region(beyond)):
                depth = edge - box.left if outward < 0 else box.right - edge
                overhangs.append((box.bottom, box.top, depth))

            # Measure insets that stop short of the edge
            insets = []
            for box in trapezoids(shapes & db.Region(within)):
                gap = box.left - edge if outward < 0 else edge - box.right
                insets.append((box.bottom, box.top, gap))

            entry = {
                "strips": merge_strips(strips),
                "overhangs": envelope(overhangs, max),
                "insets": [s for s in envelope(insets, min) if s[2] > 0],
            }
            if any(entry.values()):
                result[side][name] = entry
    return result


def to_um(entry, insets=True):
    return {
        kind: [[um(y0), um(y1), value if kind == "strips" else um(value)] for y0, y1, value in rows]
        for kind, rows in entry.items()
        if insets or kind != "insets"
    }


def merge_cells(cells):
    merged = {}
    for bands in cells.values():
        for side in ("left", "right"):
            for layer, entry in bands[side].items():
                target = merged.setdefault(layer, {"strips": [], "overhangs": [], "insets": []})
                for kind in target:
                    target[kind].extend(tuple(row) for row in entry[kind])
    return {
        layer: {
            "strips": merge_strips(rows["strips"]),
            "overhangs": envelope(rows["overhangs"], max),
            "insets": envelope(rows["insets"], min),
        }
        for layer, rows in sorted(merged.items())
    }


def main(argv):
    if len(argv) != 3:
        fail("usage: sidebands.py GDS OUT.json")
    gds, out = argv[1], argv[2]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set, so the layer names of sg13g2.lyp cannot be read")
    names = layer_names(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))

    # Read the layout
    if not os.path.isfile(gds):
        fail("layout %s is missing" % gds)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail("cannot read layout %s: %s" % (gds, error))
    if abs(layout.dbu - 0.001) > 1e-9:
        fail("layout %s has a database unit of %g um, not 0.001" % (gds, layout.dbu))

    # Collect each cell's sides in dbu
    cells = {}
    for name in CELLS:
        cell = layout.cell(name)
        if cell is None:
            fail("cell %s is missing from %s" % (name, gds))
        print("sidebands: %s" % name, flush=True)
        cells[name] = side_bands(layout, cell, names)

    # Convert to um and merge over cells and sides
    report = {"gds": gds, "band": BAND_UM, "cells": {}, "sides": {}}
    for name, bands in cells.items():
        report["cells"][name] = {"width": bands["width"]}
        for side in ("left", "right"):
            report["cells"][name][side] = {
                layer: to_um(entry, False)
                for layer, entry in sorted(bands[side].items())
                if entry["strips"] or entry["overhangs"]
            }
    # Give every drawn layer an entry, empty where no side carries it
    merged = merge_cells(cells)
    for bands in cells.values():
        for layer in bands["drawn"]:
            merged.setdefault(layer, {"strips": [], "overhangs": [], "insets": []})
    report["sides"] = {layer: to_um(entry) for layer, entry in sorted(merged.items())}

    # Write the report atomically
    temporary = "%s.%d.tmp" % (out, os.getpid())
    try:
        with open(temporary, "w") as handle:
            json.dump(report, handle, indent=None)
            handle.write("\n")
        os.replace(temporary, out)
    except OSError as error:
        if os.path.exists(temporary):
            os.remove(temporary)
        fail("cannot write %s: %s" % (out, error))
    print("sidebands: %d cells, %d layers -> %s" % (len(cells), len(report["sides"]), out), flush=True)


if __name__ == "__main__":
    main(sys.argv)
