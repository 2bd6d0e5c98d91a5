import sys

import pya


# KLayout ends with status 0 on SystemExit, so a failure writes its message and leaves through sys.exit
def fail(message):
    sys.stderr.write("inductor_pcell: " + message + "\n")
    sys.exit(1)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

try:
    parameters = {"d": d, "w": w, "s": s, "nr_r": 1}
except NameError as missing:
    fail("give d, w and s with -rd: %s" % missing)

cell = layout.create_cell("inductor2", "SG13_dev", parameters)
if cell is None:
    fail("no inductor2 in SG13_dev; set KLAYOUT_PATH to the kit's klayout folder")

values = cell.pcell_parameters_by_name()
for key in ("lEstim", "rEstim"):
    if key not in values:
        fail("the PCell has no parameter " + key)
    print("%s = %s" % (key, values[key]))

box = cell.dbbox()
print("box_um = %.3f" % box.width())
