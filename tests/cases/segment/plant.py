# Planted copies of a cell for tests/segment.test

import argparse
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "src"))
from sidebands import layer_names  # noqa: E402

DBU = 0.001
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2"]


def um(value):
    return int(round(value / DBU))


def fail(message):
    sys.exit("plant: " + message)


def layer_table():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    names = layer_names(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    return {name: key for key, name in sorted(names.items())}


# Rail rectangles of a LEF macro as (rail, layer, x0, y0, x1, y1) in database units
def lef_rects(text, rails, layers):
    rects = []
    pin = None
    layer = None
    for raw in text.splitlines():
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = words[1]
        elif words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and pin in rails and layer in layers:
            x0, y0, x1, y1 = (um(float(value)) for value in words[1:5])
            rects.append((pin, layer, x0, y0, x1, y1))
    return rects


# Drop the ports of the freed rails on the freed layers and cover those layers with OBS
def free_lef(text, rails, layers, width, height):
    lines = text.splitlines()
    kept = []
    pin = None
    port = None
    for line in lines:
        words = line.replace(";", " ; ").split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["END"] and len(words) > 1 and words[1] == pin:
            pin = None
        if pin in rails and words[:1] == ["PORT"]:
            port = [line]
            continue
        if port is not None:
            port.append(line)
            if words == ["END"]:
                groups = []
                for entry in port[1:-1]:
                    if entry.split()[:1] == ["LAYER"]:
                        groups.append([entry.split()[1], entry])
                    elif groups:
                        groups[-1].append(entry)
                left = [group for group in groups if group[0] not in layers]
                if left:
                    kept.append(port[0])
                    for group in left:
                        kept.extend(group[1:])
                    kept.append(port[-1])
                port = None
            continue
        kept.append(line)

    # Cover each freed layer and the vias between them
    start = kept.index("  OBS")
    end = start + kept[start:].index("  END")
    present = {line.split()[1] for line in kept[start:end] if line.split()[:1] == ["LAYER"]}
    low, high = STACK.index(layers[0]), STACK.index(layers[-1])
    added = []
    for name in STACK[low:high + 1]:
        if name not in present:
            added += ["    LAYER %s ;" % name, "      RECT 0.000 0.000 %.3f %.3f ;" % (width * DBU, height * DBU)]
    kept[end:end] = added
    return "\n".join(kept) + "\n"


# Delete the shapes of every datatype of a layer number that lie inside a box
def clear_inside(layout, top, number, box):
    removed = 0
    for index in layout.layer_indexes():
        if layout.get_info(index).layer != number:
            continue
        shapes = top.shapes(index)
        for shape in list(shapes.each()):
            if box.contains(shape.bbox().p1) and box.contains(shape.bbox().p2):
                shapes.erase(shape)
                removed += 1
    return removed


def remove_rail(layout, top, table, rect, width):
    rail, layer, x0, y0, x1, y1 = rect
    box = db.Box(0, y0, width, y1)
    drawing = top.shapes(layout.layer(*table[layer]))
    found = [shape for shape in drawing.each() if shape.is_box() and shape.box == box]
    if not found:
        return False
    for shape in found:
        drawing.erase(shape)
    number = table[layer][0]
    clear_inside(layout, top, number, box)
    position = STACK.index(layer)
    for via in (STACK[position - 1], STACK[position + 1]):
        clear_inside(layout, top, table[via][0], box)
    return True


def touches_side(layout, top, table, layer, y0, y1, width):
    metal = db.Region(top.begin_shapes_rec(layout.layer(*table[layer])))
    for x in (0, width):
        if not (metal & db.Region(db.Box(x - 1, y0, x + 1, y1))).is_empty():
            return x
    return None


def main(argv):
    parser = argparse.ArgumentParser(prog="plant.py")
    parser.add_argument("fault", choices=["rail", "wider", "strip", "free", "undrawn"])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("name", help="top cell name of the copy")
    parser.add_argument("--lef", help="LEF of the source, copied beside the target under the new name")
    parser.add_argument("--layer", default="30/0", help="layer of the rail to move")
    parser.add_argument("--rail", default="160:178", help="y span of the rail to move, um")
    parser.add_argument("--shift", type=float, default=0.5, help="how far the rail moves up, um")
    parser.add_argument("--span", default="65:89.56", help="y span of the Metal1 strip, um")
    parser.add_argument("--by", type=float, default=1.0, help="how far prBoundary reaches past the right edge, um")
    parser.add_argument("--rails", default="iovdd,iovss", help="rails to free or leave undrawn")
    parser.add_argument("--layers", default="Metal3,Metal4", help="layers to free or leave undrawn")
    parser.add_argument("--add", action="append", default=[], help="extra metal LAYER:X0:Y0:X1:Y1, um")
    args = parser.parse_args(argv[1:])

    layout = db.Layout()
    layout.read(args.source)
    top = layout.top_cell()
    width = top.bbox().right
    lef_text = None
    if args.lef:
        with open(args.lef) as handle:
            lef_text = handle.read()

    if args.fault == "rail":
        # Move every shape of one rail on one layer, pins included
        number = int(args.layer.split("/")[0])
        low, high = (um(float(value)) for value in args.rail.split(":"))
        moved = 0
        for index in layout.layer_indexes():
            if layout.get_info(index).layer != number:
                continue
            shapes = top.shapes(index)
            for shape in list(shapes.each()):
                box = shape.bbox()
                if box.bottom == low and box.top == high and box.width() == width:
                    shape.transform(db.Trans(0, um(args.shift)))
                    moved += 1
        if not moved:
            fail("no rail from %s to %s um across %s on layer %s" % (low * DBU, high * DBU, args.source, args.layer))
        print("plant: moved %d shapes of the rail on layer %s up by %g um" % (moved, args.layer, args.shift))

    elif args.fault == "wider":
        # Draw prBoundary past the right edge
        top.shapes(layout.layer(189, 0)).insert(db.Box(0, 0, width + um(args.by), top.bbox().top))
        print("plant: prBoundary from 0 to %g um" % ((width + um(args.by)) * DBU))

    elif args.fault == "strip":
        # Run Metal1 from the left edge into the first Metal1 at the height of the filler's strip
        low, high = (um(float(value)) for value in args.span.split(":"))
        metal1 = layout.layer(8, 0)
        window = db.Region(db.Box(0, low, um(5.0), high))
        near = (db.Region(top.begin_shapes_rec(metal1)) & window).merged()
        covering = [polygon.bbox() for polygon in near.each() if polygon.bbox().bottom <= low and polygon.bbox().top >= high]
        if not covering:
            fail("no Metal1 within 5 um of the left edge covers y %g to %g um" % (low * DBU, high * DBU))
        reach = min(box.left for box in covering) + um(0.5)
        top.shapes(metal1).insert(db.Box(0, low, reach, high))
        print("plant: Metal1 from x 0 to %g um at y %g to %g um" % (reach * DBU, low * DBU, high * DBU))

    else:
        # Take the rail rectangles out of the drawing, and for free out of the LEF too
        if lef_text is None:
            fail("%s needs --lef" % args.fault)
        table = layer_table()
        rails = args.rails.split(",")
        layers = args.layers.split(",")
        rects = lef_rects(lef_text, rails, layers)
        if args.fault == "undrawn" and not rects:
            fail("the LEF %s declares no %s on %s" % (args.lef, " ".join(rails), " ".join(layers)))
        removed = []
        for rect in rects:
            rail, layer, x0, y0, x1, y1 = rect
            if remove_rail(layout, top, table, rect, width):
                removed.append("%s %s %g-%g" % (rail, layer, y0 * DBU, y1 * DBU))
            elif args.fault == "undrawn":
                fail("no %s rail on %s from %g to %g um across %s" % (rail, layer, y0 * DBU, y1 * DBU, args.source))
            side = touches_side(layout, top, table, layer, y0, y1, width)
            if side is not None:
                fail("%s still meets the side x = %g um within %s %g-%g um" % (layer, side * DBU, rail, y0 * DBU, y1 * DBU))
        if not rects:
            print("plant: the LEF declares no %s on %s, so nothing was removed" % (" ".join(rails), " ".join(layers)))
        else:
            print("plant: removed %d rail rectangles (%s)" % (len(removed), ", ".join(removed) or "the drawing was already free"))

        for extra in args.add:
            parts = extra.split(":")
            x0, y0, x1, y1 = (um(float(value)) for value in parts[1:])
            top.shapes(layout.layer(*table[parts[0]])).insert(db.Box(x0, y0, x1, y1))
            print("plant: %s from x %g to %g um at y %g to %g um" % (parts[0], x0 * DBU, x1 * DBU, y0 * DBU, y1 * DBU))

        if args.fault == "free":
            match = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef_text)
            lef_text = free_lef(lef_text, rails, layers, um(float(match.group(1))), um(float(match.group(2))))

    old = top.name
    top.name = args.name
    layout.write(args.target)
    if lef_text is not None:
        with open(os.path.splitext(args.target)[0] + ".lef", "w") as handle:
            handle.write(lef_text.replace(old, args.name))


if __name__ == "__main__":
    main(sys.argv)
