# Planted copies of a cell for tests/segment.test

import argparse
import sys

import klayout.db as db

DBU = 0.001


def um(value):
    return int(round(value / DBU))


def fail(message):
    sys.exit("plant: " + message)


def main(argv):
    parser = argparse.ArgumentParser(prog="plant.py")
    parser.add_argument("fault", choices=["rail", "wider", "strip"])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("name", help="top cell name of the copy")
    parser.add_argument("--layer", default="30/0", help="layer of the rail to move")
    parser.add_argument("--rail", default="160:178", help="y span of the rail to move, um")
    parser.add_argument("--shift", type=float, default=0.5, help="how far the rail moves up, um")
    parser.add_argument("--span", default="65:89.56", help="y span of the Metal1 strip, um")
    parser.add_argument("--by", type=float, default=1.0, help="how far prBoundary reaches past the right edge, um")
    args = parser.parse_args(argv[1:])

    layout = db.Layout()
    layout.read(args.source)
    top = layout.top_cell()
    width = top.bbox().right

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

    else:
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

    top.name = args.name
    layout.write(args.target)


if __name__ == "__main__":
    main(sys.argv)
