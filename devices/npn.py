# npn13G2 from the kit's PCell
import json
import os
import sys

import pya as db


def fail(message):
    sys.stderr.write(f"devices/npn.py: {message}\n")
    sys.exit(1)


def boxes(cell, layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return [shape.dbbox() for shape in cell.each_shape(index)]


def region_box(cell, layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        fail(f"the PCell drew nothing on layer {layer}/{datatype}")
    region = db.Region(cell.begin_shapes_rec(index))
    return region.bbox().to_dtype(layout.dbu)


def rect(box):
    return [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]


def main():
    try:
        model, nx, outdir = MODEL, int(NX), OUTDIR
    except NameError:
        fail("run as: klayout -zz -r devices/npn.py -rd MODEL=npn13G2 -rd NX=10 [-rd LE=5] -rd OUTDIR=build/devices")
    le = globals().get("LE", "")
    if model not in ("npn13G2", "npn13G2V"):
        fail(f"no geometry is measured for {model}")
    if (model == "npn13G2V") != bool(le):
        fail("LE, the emitter length in um, is given for npn13G2V and only there")
    parameters = {"Nx": nx}
    name = f"{model}_nx{nx}"
    if le:
        parameters["le"] = f"{le}u"
        name += "_le" + le.replace(".", "p")

    # draw the device from SG13_dev
    # KLAYOUT_PATH must name the kit's klayout folder so that SG13_dev is registered
    if db.Library.library_by_name("SG13_dev") is None:
        fail("the SG13_dev library is not loaded; set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    pcell = layout.create_cell(model, "SG13_dev", parameters)
    if pcell is None:
        fail(f"SG13_dev has no PCell {model}")
    pcell.name = name
    top = layout.cell(layout.add_cell(name + "_top"))
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))

    # measure the terminals the generator connects to
    pins = boxes(pcell, layout, 8, 2)
    if len(pins) != 2:
        fail(f"expected two Metal1 pin strips, found {len(pins)}")
    collector, base = sorted(pins, key=lambda box: -box.top)
    emitter = region_box(pcell, layout, 10, 0)
    outline = region_box(pcell, layout, 14, 0)
    ring = region_box(pcell, layout, 1, 0)
    contacts = boxes(pcell, layout, 6, 0)
    base_cuts = sorted((box for box in contacts if box.bottom >= base.bottom and box.top <= base.top),
                       key=lambda box: box.left)
    collector_cuts = [box for box in contacts if box.bottom >= collector.bottom and box.top <= collector.top]
    vias = boxes(pcell, layout, 19, 0)
    # npn13G2V joins its fingers with Metal1 bars that hold no contact
    if model == "npn13G2" and (not base_cuts or not collector_cuts):
        fail("no contacts on the base or collector strip")
    if not vias:
        fail("no Via1 on the emitter")

    # ring width from the Activ ring's inner edge
    activ = db.Region(pcell.begin_shapes_rec(layout.find_layer(1, 0))).merged()
    holes = [polygon for polygon in activ.each() if polygon.holes() > 0]
    ring_width = None
    for polygon in activ.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if abs(box.left - ring.left) < 1e-6 and abs(box.right - ring.right) < 1e-6:
            hull = db.Region(polygon)
            inner = db.Region(db.Box(polygon.bbox())) - hull
            inner_box = inner.bbox().to_dtype(layout.dbu)
            ring_width = round(inner_box.left - box.left, 4)
    if ring_width is None:
        fail("no substrate ring found on Activ")

    geometry = {
        "name": name, "model": model, "nx": nx,
        "outline": rect(outline), "ring": rect(ring), "ring_width": ring_width,
        "collector": rect(collector), "base": rect(base), "emitter": rect(emitter),
        "collector_cuts": [rect(box) for box in collector_cuts],
        "base_cuts": [rect(box) for box in base_cuts],
        "emitter_vias": rect(db.DBox(min(b.left for b in vias), min(b.bottom for b in vias),
                                     max(b.right for b in vias), max(b.top for b in vias))),
        "emitter_cuts": len(vias),
    }

    if le:
        geometry["le"] = float(le)

    # write GDS and geometry, each through a temporary name
    os.makedirs(outdir, exist_ok=True)
    gds = os.path.join(outdir, name + ".gds")
    layout.write(gds + ".tmp.gds", db.SaveLayoutOptions())
    os.replace(gds + ".tmp.gds", gds)
    tcl = os.path.join(outdir, name + ".tcl")
    with open(tcl + ".tmp", "w") as handle:
        handle.write(f"# {name}: measured from the SG13_dev PCell by devices/npn.py, do not edit\n")
        handle.write("set ::qg::device::geometry(" + name + ") [dict create")
        for key, value in geometry.items():
            if isinstance(value, list) and value and isinstance(value[0], list):
                text = " ".join("{" + " ".join(str(v) for v in item) + "}" for item in value)
                handle.write(f" {key} {{{text}}}")
            elif isinstance(value, list):
                handle.write(f" {key} {{{' '.join(str(v) for v in value)}}}")
            else:
                handle.write(f" {key} {value}")
        handle.write("]\n")
    os.replace(tcl + ".tmp", tcl)
    print(f"devices/npn.py: {name} -> {gds}")


try:
    main()
except SystemExit as stop:
    if stop.code:
        raise
