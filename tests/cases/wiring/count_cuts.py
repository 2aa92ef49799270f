# Via cut count in a window of a GDS
import pya as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
index = layout.find_layer(int(layer), 0)
x0, y0, x1, y1 = (float(value) for value in window.split(","))
box = db.DBox(x0, y0, x1, y1).to_itype(layout.dbu)
count = 0
for shape in top.begin_shapes_rec_touching(index, box):
    cut = shape.shape().bbox().transformed(shape.trans())
    if box.contains(cut.p1) and box.contains(cut.p2):
        count += 1
print(f"cuts = {count}")
