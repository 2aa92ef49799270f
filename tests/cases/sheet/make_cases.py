# Sheet solve test cases

import json
import os
import sys

import klayout.db as db

# the cases go to the folder named on the command line, tests/sheet.test's scratch folder
if len(sys.argv) != 2:
    sys.exit("make_cases: usage: python3 make_cases.py FOLDER")
HERE = sys.argv[1]
os.makedirs(HERE, exist_ok=True)
LAYERS = {"metal1": [8, 0], "via1": [19, 0], "metal2": [10, 0], "via2": [29, 0], "metal3": [30, 0], "via3": [49, 0],
          "metal4": [50, 0], "via4": [66, 0], "metal5": [67, 0], "via5": [125, 0], "metal6": [126, 0]}
NOTE = "written by tests/cases/sheet/make_cases.py"


def write_gds(name, shapes, spare=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [(layout.create_cell(name), shapes)]
    # a cell that nothing places, so that its layers exist in the file but hold nothing in the case's cell
    if spare:
        cells.append((layout.create_cell(name + "_spare"), spare))
    for cell, cell_shapes in cells:
        for layer, items in cell_shapes.items():
            index = layout.layer(*LAYERS[layer])
            for item in items:
                if not isinstance(item[0], (tuple, list)):
                    cell.shapes(index).insert(db.DBox(*item))
                else:
                    cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in item]))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.libname = "make_cases.py"
    layout.write(os.path.join(HERE, name + ".gds"), options)


def write_json(name, data):
    with open(os.path.join(HERE, name + ".json"), "w", encoding="utf-8") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


def case(cell, order, corners, rails, devices, **changes):
    data = {"note": NOTE, "cell": cell, "gds": cell + ".gds", "width": 10.0, "height": 120.0,
            "layers": {name: LAYERS[name] for name in order}, "order": order, "paths": ["forward"],
            "corners": corners, "rails": rails, "devices": devices}
    data.update(changes)
    return data


def device(name, anode, cathode, resistance=7.0, layer="metal2"):
    return {"name": name, "path": "forward", "resistance": resistance, "layer": layer,
            "anode": [anode], "cathode": [cathode]}


# one Metal2 strap from vdd down to a device whose cathode sits on vss
strap_corners = {"typ": {"metal2": 0.088}, "wcs": {"metal2": 0.103}}
strap_rails = {"vdd": {"metal2": [[110.0, 120.0]]}, "vss": {"metal2": [[0.0, 10.0]]}}
write_gds("strap", {"metal2": [(1, 12, 3, 120), (5, 2, 7, 8), (5, 40, 7, 42)]})
strap_device = device("D1", [1.0, 12.0, 3.0, 12.2], [5.0, 4.0, 7.0, 4.2])
write_json("strap", case("strap", ["metal2"], strap_corners, strap_rails, [strap_device]))

# twelve Via1 cuts from a Metal2 plate on vdd to a Metal1 plate that feeds the device
cuts = [(x - 0.095, y - 0.095, x + 0.095, y + 0.095) for x in (1.5, 2.5, 3.5, 4.5) for y in (101.0, 102.0, 103.0)]
write_gds("vias", {"metal1": [(1, 100, 5, 104), (5, 2, 7, 8)], "via1": cuts, "metal2": [(1, 100, 5, 104)]})
write_json("vias", case(
    "vias", ["metal1", "via1", "metal2"],
    {"typ": {"metal1": 1e-6, "via1": 9.0, "metal2": 0.088}, "wcs": {"metal1": 1e-6, "via1": 20.0, "metal2": 0.103}},
    {"vdd": {"metal2": [[98.0, 106.0]]}, "vss": {"metal1": [[0.0, 10.0]]}},
    [device("D1", [1.0, 101.9, 5.0, 102.1], [5.0, 4.0, 7.0, 4.2], layer="metal1")]))

# an anode strap fed from vdd at its top and a cathode strap that leaves to vss at its bottom, with ten
# devices along them
write_gds("spread", {"metal2": [(1, 10, 3, 120), (5, 0, 7, 110)]})
spread_devices = [device("D%d" % (index + 1), [1.9, 10.0 + 10 * index, 2.1, 20.0 + 10 * index],
                         [5.9, 10.0 + 10 * index, 6.1, 20.0 + 10 * index], resistance=1e5) for index in range(10)]
write_json("spread", case("spread", ["metal2"], strap_corners, strap_rails, spread_devices))

# the strap drawn on Metal2 and Metal3, joined under the device by ten nearly ideal Via2 cuts
stitches = [(x - 0.095, 12.005, x + 0.095, 12.195) for x in [1.1 + 0.2 * index for index in range(10)]]
write_gds("parallel", {"metal2": [(1, 12, 3, 120), (5, 2, 7, 8)], "via2": stitches,
                       "metal3": [(1, 12, 3, 12.2), (1, 12.2, 3, 120)]})
write_json("parallel", case(
    "parallel", ["metal2", "via2", "metal3"],
    {"typ": {"metal2": 0.088, "via2": 1e-6, "metal3": 0.088}, "unequal": {"metal2": 0.088, "via2": 1e-6, "metal3": 0.176}},
    {"vdd": {"metal2": [[110.0, 120.0]], "metal3": [[110.0, 120.0]]}, "vss": {"metal2": [[0.0, 10.0]]}},
    [strap_device]))

# a forward device on the first strap and a reverse device on a second, narrower and shorter one
write_gds("two_paths", {"metal2": [(1, 12, 3, 120), (5, 60, 6, 120), (5, 2, 7, 8)]})
reverse_device = device("D2", [5.0, 60.0, 6.0, 60.2], [5.0, 5.0, 7.0, 5.2])
reverse_device["path"] = "reverse"
write_json("two_paths", case("two_paths", ["metal2"], strap_corners, strap_rails, [strap_device, reverse_device],
                             paths=["forward", "reverse"]))

# an anode 0.8 um across that overlaps the strap on vdd more than the vss piece 0.24 um beside it, and
# one that overlaps the vss piece more
write_gds("widest", {"metal2": [(1, 12, 3, 120), (3.24, 0, 5, 30)]})
write_json("widest_strap", case("widest", ["metal2"], strap_corners, strap_rails,
                                [device("D1", [2.6, 12.0, 3.4, 20.0], [3.5, 4.0, 4.5, 4.2], resistance=1e5)]))
write_json("widest_piece", case("widest", ["metal2"], strap_corners, strap_rails,
                                [device("D1", [2.84, 12.0, 3.64, 20.0], [3.5, 4.0, 4.5, 4.2], resistance=1e5)]))

# an anode 1 um wider than the strap on each side, so that six of its twenty segments lie over nothing
write_json("overhang", case("strap", ["metal2"], strap_corners, strap_rails,
                            [device("D1", [0.5, 12.0, 3.5, 12.2], [5.0, 4.0, 7.0, 4.2])]))

# rails fed at one edge: a cell 40 um wide with a vdd band 4 um tall and a vss band 2 um tall across it,
# and a device whose terminals cross both bands at x = 29.5 to 30.5 um
edge_corners = {"typ": {"metal5": 0.088}, "wcs": {"metal5": 0.103}}
edge_rails = {"vdd": {"metal5": [[100.0, 104.0]]}, "vss": {"metal5": [[10.0, 12.0]]}}
edge_device = device("D1", [29.5, 100.0, 30.5, 104.0], [29.5, 10.0, 30.5, 12.0], layer="metal5")
write_gds("edge", {"metal5": [(0, 100, 40, 104), (0, 10, 40, 12)]})
write_json("edge", case("edge", ["metal5"], edge_corners, edge_rails, [edge_device], width=40.0))

# the vdd band drawn on Metal5 and TopMetal1, joined at the device by eight TopVia1 cuts
topvias = [(x - 0.21, y - 0.21, x + 0.21, y + 0.21) for x in (29.75, 30.25) for y in (100.5, 101.5, 102.5, 103.5)]
write_gds("edge_two_layers", {"metal5": [(0, 100, 40, 104), (0, 10, 40, 12)], "via5": topvias,
                              "metal6": [(0, 100, 40, 104)]})
write_json("edge_two_layers", case(
    "edge_two_layers", ["metal5", "via5", "metal6"],
    {"typ": {"metal5": 0.088, "via5": 2.2, "metal6": 0.018}, "wcs": {"metal5": 0.103, "via5": 4.0, "metal6": 0.021}},
    {"vdd": {"metal5": [[100.0, 104.0]], "metal6": [[100.0, 104.0]]}, "vss": {"metal5": [[10.0, 12.0]]}},
    [edge_device], width=40.0))

# the edge case between the link's grounds
write_json("link_edge", case("edge", ["metal5"], edge_corners,
                             {"vss": edge_rails["vdd"], "iovss": edge_rails["vss"]}, [edge_device], width=40.0,
                             nets=["vss", "iovss"]))

# the strap between the link's grounds, vss above and iovss below
link_rails = {"vss": {"metal2": [[110.0, 120.0]]}, "iovss": {"metal2": [[0.0, 10.0]]}}
write_json("link_strap", case("strap", ["metal2"], strap_corners, link_rails, [strap_device], nets=["vss", "iovss"]))
write_json("link_shorted", case("strap", ["metal2"], strap_corners,
                                {"vss": {"metal2": [[110.0, 120.0]]}, "iovss": {"metal2": [[50.0, 60.0]]}},
                                [strap_device], nets=["vss", "iovss"]))

# the strap with a floating Metal3 and Metal4 plate and no cuts in the cell: Via2 exists only in a cell that
# nothing places, Via3 nowhere, and Metal5 only in that cell
empty_order = ["metal2", "via2", "metal3", "via3", "metal4"]
empty_values = {"metal2": 0.088, "via2": 9.0, "metal3": 0.088, "via3": 9.0, "metal4": 0.088, "via4": 9.0, "metal5": 0.088}
write_gds("empty_layers", {"metal2": [(1, 12, 3, 120), (5, 2, 7, 8)], "metal3": [(5, 50, 7, 60)], "metal4": [(5, 50, 7, 60)]},
          spare={"via2": [(5.905, 54.905, 6.095, 55.095)], "metal5": [(5, 50, 7, 60)]})
write_json("empty_cut", case("empty_layers", empty_order, {"typ": {name: empty_values[name] for name in empty_order}},
                             strap_rails, [strap_device]))
write_json("empty_metal", case("empty_layers", empty_order + ["via4", "metal5"], {"typ": empty_values},
                               strap_rails, [strap_device]))

# failing inputs
write_gds("no_metal_below", {"metal1": [(5, 2, 7, 8)], "via1": [(1.905, 49.905, 2.095, 50.095)],
                             "metal2": [(1, 12, 3, 120), (5, 2, 7, 8)]})
write_json("no_metal_below", case("no_metal_below", ["metal1", "via1", "metal2"],
                                  {"typ": {"metal1": 0.11, "via1": 9.0, "metal2": 0.088}}, strap_rails, [strap_device]))
write_gds("diagonal", {"metal2": [[(1, 12), (1, 120), (3, 120), (3, 14)], (5, 2, 7, 8)]})
write_json("diagonal", case("diagonal", ["metal2"], strap_corners, strap_rails, [strap_device]))

write_json("missing_gds", case("strap", ["metal2"], strap_corners, strap_rails, [strap_device], gds="absent.gds"))
missing_key = case("strap", ["metal2"], strap_corners, strap_rails, [strap_device])
del missing_key["corners"]
write_json("missing_key", missing_key)
write_json("empty_terminal", case("strap", ["metal2"], strap_corners, strap_rails,
                                  [device("D1", [8.0, 50.0, 9.0, 50.2], [5.0, 4.0, 7.0, 4.2])]))
write_json("not_joined", case("strap", ["metal2"], strap_corners, strap_rails,
                              [device("D1", [1.0, 12.0, 3.0, 12.2], [5.0, 41.0, 7.0, 41.2])]))
write_json("shorted", case("strap", ["metal2"], strap_corners,
                           {"vdd": {"metal2": [[110.0, 120.0]]}, "vss": {"metal2": [[50.0, 60.0]]}}, [strap_device]))
write_json("absent_layer", case("strap", ["metal2", "via2", "metal3"],
                                {"typ": {"metal2": 0.088, "via2": 9.0, "metal3": 0.088}}, strap_rails, [strap_device]))
write_json("no_device", case("strap", ["metal2"], strap_corners, strap_rails, [strap_device], paths=["forward", "reverse"]))
write_json("negative", case("strap", ["metal2"], strap_corners, strap_rails,
                            [device("D1", [1.0, 12.0, 3.0, 12.2], [5.0, 4.0, 7.0, 4.2], resistance=-7.0)]))
write_json("nets_beyond_rails", case("strap", ["metal2"], strap_corners, {"vss": {"metal2": [[110.0, 120.0]]}},
                                     [strap_device], nets=["vss", "iovss"]))
write_json("rails_beyond_nets", case("strap", ["metal2"], strap_corners,
                                     {"vdd": {"metal2": [[110.0, 120.0]]}, "vss": {"metal2": [[0.0, 10.0]]},
                                      "iovss": {"metal2": [[50.0, 60.0]]}}, [strap_device]))
with open(os.path.join(HERE, "garbled.json"), "w", encoding="utf-8") as handle:
    handle.write('{"cell": "strap", "gds": "strap.gds", "width": 10.0, "height"\n')
print("make_cases: cases written to %s" % HERE)
