import sys

import pya


# KLayout ends with status 0 on SystemExit, so a failure writes its message and leaves through sys.exit
def fail(message):
    sys.stderr.write("count_cuts: " + message + "\n")
    sys.exit(1)

try:
    gds, layer, boxes
except NameError:
    fail("give gds, layer and boxes with -rd")

layout = pya.Layout()
try:
    layout.read(gds)
except Exception as error:
    fail("cannot read %s: %s" % (gds, error))
if layout.top_cell() is None:
    fail(gds + " has no top cell")

number, datatype = (int(part) for part in layer.split("/"))
index = layout.find_layer(number, datatype)
cuts = pya.Region() if index is None else pya.Region(layout.top_cell().begin_shapes_rec(index))

for text in boxes.split(";"):
    try:
        x1, y1, x2, y2 = (float(part) for part in text.split(","))
    except ValueError:
        fail("cannot read the box '%s'" % text)
    inside = cuts & pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    print("cuts %s %d" % (text, inside.count()))
