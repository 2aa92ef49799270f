# Ring segment of the kit's sg13g2_io cells

import argparse
import json
import math
import os
import re
import sys
import traceback
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    sys.exit("segment: the klayout module is missing from %s (set PYTHON_EXE)" % sys.executable)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sidebands import layer_names  # noqa: E402

RAIL_LAYERS = ["Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
METALS = ["Metal1", "Metal2"] + RAIL_LAYERS
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RAILS = ["vdd", "vss", "iovdd", "iovss"]
ROLES = ["pad_left", "filler_left", "cell", "filler_right", "pad_right"]
TOP = "segment"
DBU = 0.001

# Exit codes that src/segment.tcl tells apart
PASSED, FAILED, BROKEN = 0, 1, 2


class Broken(Exception):
    pass


def um(value):
    return "%.3f" % (value * DBU)


def intervals_text(intervals):
    if not intervals:
        return "none"
    return " ".join("%s-%s" % (um(low), um(high)) for low, high in intervals)


def span_text(intervals):
    return intervals_text(intervals) + (" um" if intervals else "")


def write_json(data, path):
    temporary = "%s.%d.tmp" % (path, os.getpid())
    with open(temporary, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")
    os.replace(temporary, path)


def read_json(path):
    if not os.path.isfile(path):
        raise Broken("%s is missing" % path)
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise Broken("cannot read %s: %s" % (path, error))


def layer_table():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise Broken("PDK_ROOT is not set")
    names = layer_names(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    table = {name: key for key, name in sorted(names.items())}
    wanted = METALS + VIAS + ["Activ", "Cont", "pSD", "NWell"] + [m + ".text" for m in METALS]
    missing = [name for name in wanted if name not in table]
    if missing:
        raise Broken("the kit's layer table lacks %s" % ", ".join(missing))
    return table


# LEF macros with their size, class, symmetry and pin rectangles
def read_lef(path):
    if not os.path.isfile(path):
        raise Broken("LEF %s is missing" % path)
    with open(path) as handle:
        text = handle.read()
    macros = {}
    current = None
    pin = None
    block = None
    layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            current = words[1]
            macros[current] = {"line": number, "pins": {}, "polygons": {}}
        elif words[0] == "END" and len(words) > 1 and words[1] == current:
            current = None
            pin = None
        elif not current:
            continue
        elif words[0] == "PIN" and len(words) > 1:
            pin = words[1]
            macros[current]["pins"].setdefault(pin, [])
        elif words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
        elif words[0] in ("PORT", "OBS"):
            block = words[0]
            layer = None
        elif words == ["END"]:
            block = None
            layer = None
        elif words[0] == "SIZE":
            match = re.match(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", " ".join(words))
            try:
                size = (float(match.group(1)), float(match.group(2)))
            except (AttributeError, ValueError):
                raise Broken("LEF %s line %d: cannot read SIZE of %s: %s" % (path, number, current, raw.strip()))
            macros[current]["size"] = tuple(int(round(value / DBU)) for value in size)
        elif words[0] in ("CLASS", "SYMMETRY"):
            macros[current][words[0].lower()] = [word for word in words[1:] if word != ";"]
        elif block == "PORT" and pin and words[0] == "LAYER":
            if len(words) < 3 or words[-1] != ";":
                raise Broken("LEF %s line %d: cannot read LAYER of PIN %s in MACRO %s: %s" % (
                    path, number, pin, current, raw.strip()))
            layer = words[1]
        elif block == "PORT" and pin and words[0] == "RECT":
            numbers = words[3:-1] if len(words) > 2 and words[1] == "MASK" else words[1:-1]
            try:
                if words[-1] != ";" or len(numbers) != 4:
                    raise ValueError
                x0, y0, x1, y1 = (int(round(float(value) / DBU)) for value in numbers)
            except ValueError:
                raise Broken("LEF %s line %d: cannot read RECT of PIN %s in MACRO %s: %s" % (
                    path, number, pin, current, raw.strip()))
            if layer is None:
                raise Broken("LEF %s line %d: RECT of PIN %s in MACRO %s comes before any LAYER" % (
                    path, number, pin, current))
            macros[current]["pins"][pin].append((layer, db.Box(x0, y0, x1, y1), number))
        elif block == "PORT" and pin and words[0] == "POLYGON":
            macros[current]["polygons"].setdefault(pin, number)
    if current:
        raise Broken("LEF %s: MACRO %s has no END" % (path, current))
    for name, macro in macros.items():
        if "size" not in macro:
            raise Broken("LEF %s: MACRO %s has no SIZE" % (path, name))
    return macros


def read_gds(path, what):
    if not os.path.isfile(path):
        raise Broken("%s GDS %s is missing" % (what, path))
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Broken("cannot read %s GDS %s: %s" % (what, path, error))
    if abs(layout.dbu - DBU) > 1e-9:
        raise Broken("%s GDS %s has a database unit of %g um, not %g" % (what, path, layout.dbu, DBU))
    return layout


def shapes_of(layout, cell_index, layer, trans):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.begin_shapes(cell_index, index)).transformed(trans)


# Y intervals of a region within a thin box at an edge
def touching(region, box):
    pieces = [polygon.bbox() for polygon in (region & db.Region(box)).each_merged()]
    merged = []
    for piece in sorted(pieces, key=lambda b: (b.bottom, b.top)):
        if merged and piece.bottom <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], piece.top)
        else:
            merged.append([piece.bottom, piece.top])
    return [tuple(pair) for pair in merged]


def compare_edge(layer, edge, left, right):
    """Return a failure message when the metal touching an abutment line from
    the left differs from that touching it from the right, else None."""
    if list(map(tuple, left)) == list(map(tuple, right)):
        return None
    return "edge check: %s at %s: left %s, right %s um" % (
        layer, edge, intervals_text(left), intervals_text(right))


def within(intervals, low, high):
    return [(max(a, low), min(b, high)) for a, b in intervals if min(b, high) > max(a, low)]


def outside(intervals, holes):
    kept = list(intervals)
    for hole_low, hole_high in holes:
        cut = []
        for low, high in kept:
            if low < hole_low:
                cut.append((low, min(high, hole_low)))
            if high > hole_high:
                cut.append((max(low, hole_high), high))
        kept = cut
    return kept


def probe(line, direction, height):
    return db.Box(line, 0, line + 1, height) if direction > 0 else db.Box(line - 1, 0, line, height)


# Rail rectangles of a LEF macro that reach an abutment line, by layer, placed
def rail_pieces(macro, trans, line):
    pieces = {layer: [] for layer in RAIL_LAYERS}
    for rail in RAILS:
        for layer, box, _ in macro["pins"].get(rail, []):
            placed = box.transformed(trans)
            if layer in pieces and placed.left <= line <= placed.right:
                pieces[layer].append((rail, placed.bottom, placed.top))
    for layer in pieces:
        pieces[layer].sort(key=lambda piece: (piece[1], piece[2], piece[0]))
    return pieces


# Least distance, under the spacing, from a rail end on the line to the cell's metal
def clearance(metal, line, into, low, high, spacing):
    reach = line + into * spacing
    window = db.Box(min(line, reach), low - spacing, max(line, reach), high + spacing)
    nearest = None
    for polygon in (metal & db.Region(window)).each():
        # A trapezoid's box is never farther than the trapezoid, so a slanted edge can only fail early
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            across = max(box.left - line if into > 0 else line - box.right, 0)
            along = max(low - box.top, box.bottom - high, 0)
            distance = math.hypot(across, along)
            if distance < spacing and (nearest is None or distance < nearest):
                nearest = distance
    return nearest


def side_name(line, side, flip):
    own = side if flip == "N" else {"left": "right", "right": "left"}[side]
    text = "the cell's %s side x = %s um" % (side, um(line))
    if own != side:
        text += " (its own %s side, mirrored)" % own
    return text


# Judge an abutment of the cell. A rail piece of the neighbour that the cell's LEF
# does not declare on that layer is freed: the neighbour's piece must end flush at
# the line and the cell's own metal on that layer keep the spacing from it.
def cell_edge(label, line, side, flip, spacing, height, neighbour, cell):
    failures = []
    freed = {}
    into = 1 if side == "left" else -1
    where = side_name(line, side, flip)
    for layer in RAIL_LAYERS:
        near = touching(neighbour["metal"][layer], probe(line, -into, height))
        own = touching(cell["metal"][layer], probe(line, into, height))
        holes = []
        for rail, low, high in neighbour["pins"][layer]:
            if any(other == rail and start < high and end > low for other, start, end in cell["pins"][layer]):
                continue
            holes.append((low, high))
            freed.setdefault(layer, []).append((rail, low, high))
            piece = "%s %s y %s-%s um, freed at %s" % (rail, layer, um(low), um(high), where)

            # Check that the neighbour's rail ends flush at the line
            reach = line + into * spacing
            beyond = neighbour["metal"][layer] & db.Region(db.Box(min(line, reach), low, max(line, reach), high))
            meets = within(near, low, high)
            if meets != [(low, high)] or not beyond.is_empty():
                failures.append("edge check: %s: %s's rail does not end flush at the line"
                                " (it meets the line at %s and reaches %s um past it)" % (
                                    piece, neighbour["name"], span_text(meets),
                                    um(0 if beyond.is_empty() else beyond.bbox().width())))

            # Keep the cell's own metal clear of the rail end
            distance = clearance(cell["metal"][layer], line, into, low, high, spacing)
            if distance is not None:
                failures.append("edge check: %s: the cell's own %s lies %.3f um from the side, under Mn.f %s um" % (
                    piece, layer, distance * DBU, um(spacing)))

        # Compare the rest of the line as between kit cells
        left, right = (near, own) if side == "left" else (own, near)
        message = compare_edge(layer, label, outside(left, holes), outside(right, holes))
        if message:
            failures.append(message)

        # Find every rail piece of the cell's LEF in its drawing
        for rail, low, high in cell["pins"][layer]:
            drawn = within(own, low, high)
            if drawn != [(low, high)]:
                failures.append("edge check: %s %s y %s-%s um of the cell's LEF is missing from the drawing at %s,"
                                " which has %s of it" % (rail, layer, um(low), um(high), where, span_text(drawn)))

    carried = sorted({piece[0] for layer in RAIL_LAYERS for piece in neighbour["pins"][layer]}, key=RAILS.index)
    for rail in carried:
        if not any(piece[0] == rail for layer in RAIL_LAYERS for piece in cell["pins"][layer]):
            failures.append("edge check: the cell's LEF declares %s on no layer at %s" % (rail, where))
    return failures, freed


def freed_text(line, freed):
    parts = []
    for layer in RAIL_LAYERS:
        for rail, low, high in freed.get(layer, []):
            parts.append("%s %s %s-%s" % (rail, layer, um(low), um(high)))
    return "freed at x = %s um: %s" % (um(line), ", ".join(parts) if parts else "none")


# Build the segment and check its abutments
def assemble(args):
    table = layer_table()
    spacing = length(args.spacing, "--spacing")
    kit_names = [args.pads[0], args.filler, args.filler, args.pads[1]]

    # Find the kit cells
    kit = read_gds(args.kit_gds, "kit")
    for name in kit_names:
        if kit.cell(name) is None:
            raise Broken("kit cell %s is not in the kit GDS %s" % (name, args.kit_gds))
    kit_lef = read_lef(args.kit_lef)
    for name in kit_names:
        if name not in kit_lef:
            raise Broken("kit cell %s is not in the kit LEF %s" % (name, args.kit_lef))
    height = kit_lef[args.filler]["size"][1]

    # Read the cell and its LEF
    layout = read_gds(args.gds, "cell")
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise Broken("cell GDS %s has %d top cells (%s), not one" % (args.gds, len(tops), " ".join(tops)))
    name = tops[0]
    lef = read_lef(args.lef)
    if name not in lef:
        raise Broken("LEF %s has no MACRO %s, the top cell of %s" % (args.lef, name, args.gds))
    width, lef_height = lef[name]["size"]
    if lef_height != height:
        raise Broken("%s: LEF height %s um differs from the kit's %s um" % (name, um(lef_height), um(height)))
    if args.flip == "FN" and "Y" not in lef[name].get("symmetry", []):
        raise Broken("%s: LEF SYMMETRY %s does not allow FN" % (name, " ".join(lef[name].get("symmetry", []))))
    for macros, macro, source in ((lef, name, args.lef), (kit_lef, args.filler, args.kit_lef)):
        for rail in RAILS:
            if rail in macros[macro]["polygons"]:
                raise Broken("LEF %s line %d: PIN %s of MACRO %s has a POLYGON, which the edge check cannot read" % (
                    source, macros[macro]["polygons"][rail], rail, macro))

    # Check that the drawing fits the LEF outline
    extent = layout.cell(name).bbox()
    if extent.empty():
        raise Broken("%s: GDS %s is empty" % (name, args.gds))
    if extent.left < 0 or extent.right > width:
        raise Broken("%s: GDS spans x %s to %s um, %s um wide, outside its LEF SIZE width of %s um" % (
            name, um(extent.left), um(extent.right), um(extent.width()), um(width)))
    if extent.bottom < 0 or extent.top > height:
        raise Broken("%s: GDS spans y %s to %s um, outside its LEF SIZE height of %s um" % (
            name, um(extent.bottom), um(extent.top), um(height)))

    # Keep the kit's cell names unchanged
    clashes = sorted({cell.name for cell in layout.each_cell()} & ({cell.name for cell in kit.each_cell()} | {TOP}))
    if clashes:
        raise Broken("%s: GDS %s has cells named as the kit's or the segment's: %s" % (name, args.gds, " ".join(clashes)))

    # Place pad, filler, cell, filler, pad by LEF width
    top = kit.create_cell(TOP)
    cell = kit.create_cell(name)
    cell.copy_tree(layout.cell(name))
    copied = sorted(c.name for c in layout.each_cell())
    if any(kit.cell(c) is None for c in copied):
        raise Broken("%s: its cells were renamed when copied into the segment" % name)
    cells = [kit_names[0], kit_names[1], name, kit_names[2], kit_names[3]]
    instances = []
    x = 0
    for role, cell_name in zip(ROLES, cells):
        size = (width, height) if role == "cell" else kit_lef[cell_name]["size"]
        mirrored = role == "cell" and args.flip == "FN"
        trans = db.Trans(db.Trans.M90, x + size[0], 0) if mirrored else db.Trans(x, 0)
        top.insert(db.CellInstArray(kit.cell(cell_name).cell_index(), trans))
        instances.append({"role": role, "cell": cell_name, "x": x, "width": size[0],
                          "flip": args.flip if role == "cell" else "N", "trans": str(trans)})
        x += size[0]
    for other in [c.cell_index() for c in kit.top_cells() if c.cell_index() != top.cell_index()]:
        kit.prune_cell(other, -1)

    os.makedirs(args.out, exist_ok=True)
    gds = os.path.join(args.out, TOP + ".gds")
    kit.write(gds)
    print("segment: %s" % ", ".join("%s %s %s at %s um" % (i["role"], i["cell"], i["flip"], um(i["x"])) for i in instances), flush=True)

    # Compare the rails at each abutment line
    failures = []
    edges = []
    notes = []
    for left, right in zip(instances, instances[1:]):
        line = right["x"]
        label = "x = %s um (%s | %s)" % (um(line), left["cell"], right["cell"])
        entry = {"x": line, "left": left["role"], "right": right["role"], "layers": {}}
        metal = {}
        for instance in (left, right):
            trans = db.Trans.from_s(instance["trans"])
            index = kit.cell(instance["cell"]).cell_index()
            metal[instance["role"]] = {layer: shapes_of(kit, index, tuple(table[layer]), trans) for layer in RAIL_LAYERS}
        for layer in RAIL_LAYERS:
            from_left = touching(metal[left["role"]][layer], probe(line, -1, height))
            from_right = touching(metal[right["role"]][layer], probe(line, 1, height))
            entry["layers"][layer] = {"left": from_left, "right": from_right}
        if "cell" in (left["role"], right["role"]):
            side = "left" if right["role"] == "cell" else "right"
            sides = {}
            for instance in (left, right):
                macro = lef[name] if instance["role"] == "cell" else kit_lef[instance["cell"]]
                pieces = rail_pieces(macro, db.Trans.from_s(instance["trans"]), line)
                sides[instance["role"]] = {"name": instance["cell"], "metal": metal[instance["role"]], "pins": pieces}
            other = left["role"] if side == "left" else right["role"]
            found, freed = cell_edge(label, line, side, args.flip, spacing, height, sides[other], sides["cell"])
            failures.extend(found)
            entry["freed"] = {layer: [list(piece) for piece in pieces] for layer, pieces in freed.items()}
            notes.append(freed_text(line, freed))
        else:
            for layer in RAIL_LAYERS:
                message = compare_edge(layer, label, entry["layers"][layer]["left"], entry["layers"][layer]["right"])
                if message:
                    failures.append(message)
        edges.append(entry)

    write_json({"top": TOP, "cell": name, "flip": args.flip, "gds": args.gds, "lef": args.lef,
                "kit_gds": args.kit_gds, "kit_lef": args.kit_lef, "width": x, "height": height,
                "instances": instances, "edges": edges, "edge_failures": failures},
               os.path.join(args.out, "segment.json"))
    for note in notes:
        print("segment: " + note, flush=True)
    for message in failures:
        print("segment: " + message, flush=True)
    print("segment: %d abutments, %d rail layers, %d mismatches -> %s" % (
        len(edges), len(RAIL_LAYERS), len(failures), gds), flush=True)
    return FAILED if failures else PASSED


def parse_intervals(text):
    intervals = []
    for word in text.replace(",", " ").split():
        low, _, high = word.partition(":")
        try:
            intervals.append((int(round(float(low) / DBU)), int(round(float(high) / DBU))))
        except ValueError:
            raise Broken("cannot read interval %r (want LOW:HIGH in um)" % word)
    return intervals


def length(text, what):
    try:
        value = int(round(float(text) / DBU))
    except ValueError:
        raise Broken("cannot read %s %r (want a length in um)" % (what, text))
    if value <= 0:
        raise Broken("%s %s is not a positive length" % (what, text))
    return value


def parse_pieces(text):
    pieces = {layer: [] for layer in RAIL_LAYERS}
    for word in text.split():
        parts = word.split(":")
        try:
            rail, layer, low, high = parts
            if rail not in RAILS or layer not in RAIL_LAYERS:
                raise ValueError
            pieces[layer].append((rail, int(round(float(low) / DBU)), int(round(float(high) / DBU))))
        except ValueError:
            raise Broken("cannot read rail piece %r (want RAIL:LAYER:LOW:HIGH in um, a rail of %s on one of %s)" % (
                word, " ".join(RAILS), " ".join(RAIL_LAYERS)))
    for layer in pieces:
        pieces[layer].sort(key=lambda piece: (piece[1], piece[2], piece[0]))
    return pieces


def parse_metal(text):
    metal = {layer: db.Region() for layer in RAIL_LAYERS}
    for word in text.split():
        parts = word.split(":")
        try:
            layer = parts[0]
            x0, y0, x1, y1 = (int(round(float(value) / DBU)) for value in parts[1:])
            if layer not in RAIL_LAYERS:
                raise ValueError
        except ValueError:
            raise Broken("cannot read metal box %r (want LAYER:X0:Y0:X1:Y1 in um on one of %s)" % (
                word, " ".join(RAIL_LAYERS)))
        metal[layer].insert(db.Box(x0, y0, x1, y1))
    return metal


# One abutment of the cell from rail pieces and boxes given in um
def edge(args):
    line = int(round(args.line / DBU))
    spacing = length(args.spacing, "--spacing")
    height = length(args.height, "--height")
    neighbour = {"name": "the neighbour", "pins": parse_pieces(args.neighbour_pins), "metal": parse_metal(args.neighbour_metal)}
    cell = {"name": "the cell", "pins": parse_pieces(args.cell_pins), "metal": parse_metal(args.cell_metal)}
    label = "x = %s um" % um(line)
    failures, freed = cell_edge(label, line, args.side, args.flip, spacing, height, neighbour, cell)
    print("segment: " + freed_text(line, freed))
    for message in failures:
        print("segment: " + message)
    return FAILED if failures else PASSED


def compare(args):
    message = compare_edge(args.layer, args.edge, parse_intervals(args.left), parse_intervals(args.right))
    if message:
        print("segment: " + message)
        return FAILED
    print("segment: %s at %s: both sides %s um" % (args.layer, args.edge, intervals_text(parse_intervals(args.left))))
    return PASSED


# Flat copy without substrate-tap contacts, for the second extraction. A tap is
# found from Activ, pSD and NWell together, which can lie in different cells, and
# Magic makes its contact types from the layers of one cell, so the copy is flat.
def strip(args):
    table = layer_table()
    segment = read_json(args.json)
    layout = read_gds(args.gds, "segment")
    top = layout.cell(segment["top"])
    if top is None:
        raise Broken("segment GDS %s has no cell %s" % (args.gds, segment["top"]))
    instances = {i["role"]: i for i in segment["instances"]}

    flat = db.Layout()
    flat.dbu = layout.dbu
    flat_top = flat.create_cell(segment["top"] + "_untied")

    # Copy every instance flat. A label takes its instance's role as a prefix, and
    # a subcell's label also the subcell's path, as Magic's flatten names them.
    for role in ROLES:
        instance = instances[role]
        cell = layout.cell(instance["cell"])
        trans = db.Trans.from_s(instance["trans"])
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            target = flat_top.shapes(flat.layer(info.layer, info.datatype))
            target.insert(db.Region(cell.begin_shapes_rec(index)).transformed(trans))
            iterator = cell.begin_shapes_rec(index)
            iterator.shape_flags = db.Shapes.STexts
            while not iterator.at_end():
                path = [layout.cell(element.cell_inst().cell_index).name for element in iterator.path()]
                text = iterator.shape().text.transformed(db.ICplxTrans(trans) * iterator.trans())
                text.string = ".".join([role] + path + [text.string])
                target.insert(text)
                iterator.next()

    # Remove the contacts of every substrate tap (p+ Activ in pSD outside NWell)
    def flat_region(name):
        index = flat.find_layer(*table[name])
        return db.Region() if index is None else db.Region(flat_top.shapes(index))
    taps = (flat_region("Activ") & flat_region("pSD")) - flat_region("NWell")
    contacts = flat_region("Cont")
    removed = contacts.overlapping(taps)
    kept = contacts.not_overlapping(taps)
    if removed.is_empty():
        raise Broken("no substrate-tap contacts found in %s, which the kit's fillers alone must have" % args.gds)
    contact_layer = flat.layer(*table["Cont"])
    flat_top.shapes(contact_layer).clear()
    flat_top.shapes(contact_layer).insert(kept)

    # Count the removed contacts of each instance by their centres
    counts = dict.fromkeys(ROLES, 0)
    for polygon in removed.each():
        centre = polygon.bbox().center().x
        for role in ROLES:
            if instances[role]["x"] <= centre < instances[role]["x"] + instances[role]["width"]:
                counts[role] += 1
                break
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    flat.write(args.out)
    print("segment: removed %d substrate-tap contacts (%s) -> %s" % (
        removed.count(), ", ".join("%s %d" % (role, counts[role]) for role in ROLES), args.out), flush=True)
    return PASSED


# Rule counts of a DRC report
def drc_report(args):
    path = args.report
    if not os.path.isfile(path):
        raise Broken("DRC report %s is missing" % path)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise Broken("cannot read DRC report %s: %s" % (path, error))
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise Broken("DRC report %s is not a KLayout report database with categories and items" % path)

    def names(element, prefix=""):
        for category in element.findall("category"):
            name = prefix + (category.findtext("name") or "")
            yield name
            below = category.find("categories")
            if below is not None:
                yield from names(below, name + ".")
    rules = set(names(categories))
    if not rules:
        raise Broken("DRC report %s lists no rules" % path)

    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").replace("'", "")
        if rule not in rules:
            raise Broken("DRC report %s has an item of unknown rule %r" % (path, rule))
        counts[rule] = counts.get(rule, 0) + 1
    for rule in sorted(counts):
        print("drc: %s %d" % (rule, counts[rule]))
    print("drc: %d rules checked, %d violations of %d rules" % (len(rules), sum(counts.values()), len(counts)))
    return FAILED if counts else PASSED


# Where vss meets iovss in metal, from each instance's own connectivity
def place(args):
    table = layer_table()
    segment = read_json(args.json)
    layout = read_gds(args.gds, "segment")
    height = segment["height"]

    def rails_of(name):
        return {part.rsplit(".", 1)[-1] for part in name.split(",") if part} & set(RAILS) if name else set()

    nets = {}
    found = []
    for instance in segment["instances"]:
        cell = layout.cell(instance["cell"])
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        metals = {}
        for metal in METALS:
            metals[metal] = l2n.make_layer(layout.layer(*table[metal]), metal)
            text = l2n.make_text_layer(layout.layer(*table[metal + ".text"]), metal + "_text")
            l2n.connect(metals[metal])
            l2n.connect(metals[metal], text)
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            cut = l2n.make_layer(layout.layer(*table[via]), via)
            l2n.connect(cut)
            l2n.connect(metals[lower], cut)
            l2n.connect(cut, metals[upper])
        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(instance["cell"])
        if circuit is not None:
            for net in circuit.each_net():
                if {"vss", "iovss"} <= rails_of(net.name):
                    found.append("inside %s (%s): one net carries vss and iovss (%s)" % (
                        instance["role"], instance["cell"], net.name))
        nets[instance["role"]] = (l2n, metals, db.Trans.from_s(instance["trans"]))

    # Pair the metal pieces that meet at each abutment line
    for edge in segment["edges"]:
        line = edge["x"]
        for metal in METALS:
            sides = []
            # Probe 1 nm inside the line, clear of the shape's own edge on it
            for role, box in ((edge["left"], db.Box(line - 2, 0, line, height)),
                              (edge["right"], db.Box(line, 0, line + 2, height))):
                l2n, metals, trans = nets[role]
                local = box.transformed(trans.inverted())
                pieces = []
                for polygon in (metals[metal] & db.Region(local)).each_merged():
                    probe = polygon.bbox().center()
                    net = l2n.probe_net(metals[metal], db.DPoint(probe.x * DBU, probe.y * DBU))
                    span = polygon.bbox().transformed(trans)
                    pieces.append((span.bottom, span.top, rails_of(net.name if net else "")))
                sides.append(pieces)
            for low_left, high_left, rails_left in sides[0]:
                for low_right, high_right, rails_right in sides[1]:
                    low, high = max(low_left, low_right), min(high_left, high_right)
                    if high <= low:
                        continue
                    if ("vss" in rails_left and "iovss" in rails_right) or ("iovss" in rails_left and "vss" in rails_right):
                        found.append("%s at x = %s um, y %s to %s um: %s %s meets %s %s" % (
                            metal, um(line), um(low), um(high),
                            edge["left"], "/".join(sorted(rails_left)), edge["right"], "/".join(sorted(rails_right))))
    for message in found:
        print("place: " + message)
    if not found:
        print("place: not found in metal and vias at the abutments or within one instance")
    return PASSED


def main(argv):
    parser = argparse.ArgumentParser(prog="segment.py", description="ring segment of the kit's sg13g2_io cells")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("assemble")
    command.add_argument("--gds", required=True)
    command.add_argument("--lef", required=True)
    command.add_argument("--flip", required=True, choices=["N", "FN"])
    command.add_argument("--kit-gds", required=True)
    command.add_argument("--kit-lef", required=True)
    command.add_argument("--pads", required=True, nargs=2)
    command.add_argument("--filler", required=True)
    command.add_argument("--spacing", required=True, help="wide-metal spacing Mn.f, um")
    command.add_argument("--out", required=True)

    command = commands.add_parser("edge")
    command.add_argument("--line", required=True, type=float)
    command.add_argument("--side", required=True, choices=["left", "right"], help="the cell's side on the line")
    command.add_argument("--flip", default="N", choices=["N", "FN"])
    command.add_argument("--spacing", required=True)
    command.add_argument("--height", default="180")
    command.add_argument("--neighbour-pins", default="")
    command.add_argument("--cell-pins", default="")
    command.add_argument("--neighbour-metal", default="")
    command.add_argument("--cell-metal", default="")

    command = commands.add_parser("compare")
    command.add_argument("--layer", required=True)
    command.add_argument("--edge", required=True)
    command.add_argument("--left", required=True)
    command.add_argument("--right", required=True)

    command = commands.add_parser("strip")
    command.add_argument("--gds", required=True)
    command.add_argument("--json", required=True)
    command.add_argument("--out", required=True)

    command = commands.add_parser("drc-report")
    command.add_argument("report")

    command = commands.add_parser("place")
    command.add_argument("--gds", required=True)
    command.add_argument("--json", required=True)

    args = parser.parse_args(argv[1:])
    action = {"assemble": assemble, "edge": edge, "compare": compare, "strip": strip,
              "drc-report": drc_report, "place": place}[args.command]
    try:
        return action(args)
    except Broken as error:
        print("segment: %s" % error, file=sys.stderr, flush=True)
        return BROKEN
    except Exception:
        # A crash must not read as a failed comparison, which exits with 1
        traceback.print_exc()
        print("segment: %s crashed" % args.command, file=sys.stderr, flush=True)
        return BROKEN


if __name__ == "__main__":
    sys.exit(main(sys.argv))
