# made by bin/sizer views spec/ring_mixer.sizes
import os
import sys

import pya


# KLayout ends with status 0 on SystemExit, so a failure writes its message and leaves through sys.exit
def fail(message):
    sys.stderr.write("pcells: " + message + "\n")
    sys.exit(1)

folder = os.path.join("build", "pcells")
os.makedirs(folder, exist_ok=True)

kinds = [
    ("npn13G2_nx10", "npn13G2", {"Nx": 10},
        [((8, 0), (-0.925, 1.020, 17.575, 1.250)),
         ((8, 0), (-0.975, -1.260, 17.625, -1.020)),
         ((10, 0), (-0.925, -0.785, 17.575, 0.770)),
         ((1, 0), (-3.150, -3.130, 19.800, -2.630)),
         ((1, 0), (-3.150, 3.080, 19.800, 3.580)),
         ((1, 0), (-3.150, -3.130, -2.650, 3.580))]),
    ("npn13G2_nx1", "npn13G2", {"Nx": 1},
        [((8, 0), (-0.925, 1.020, 0.925, 1.250)),
         ((8, 0), (-0.975, -1.260, 0.975, -1.020)),
         ((10, 0), (-0.925, -0.785, 0.925, 0.770)),
         ((1, 0), (-3.150, -3.130, 3.150, -2.630)),
         ((1, 0), (-3.150, 3.080, 3.150, 3.580)),
         ((1, 0), (-3.150, -3.130, -2.650, 3.580))]),
    ("ptap1_1u", "ptap1", {"w": "1u", "l": "1u"},
        [((8, 0), (0.080, 0.080, 0.920, 0.920))]),
    ("nmos_w4_l1_ng1", "nmos", {"w": "4u", "l": "1u", "ng": "1"},
        [((8, 0), (0.070, 3.900, 0.230, 4.000)),
         ((8, 0), (1.450, 3.900, 1.610, 4.000)),
         ((5, 0), (0.340, -0.180, 1.340, -0.160))]),
    ("nmos_w0p5_l1_ng1", "nmos", {"w": "0.5u", "l": "1u", "ng": "1"},
        [((8, 0), (0.070, 0.400, 0.230, 0.500)),
         ((8, 0), (1.450, 0.400, 1.610, 0.500)),
         ((5, 0), (0.340, -0.180, 1.340, -0.160))]),
    ("ntap1_1u", "ntap1", {"w": "1u", "l": "1u"},
        [((8, 0), (0.080, 0.080, 0.920, 0.920))]),
    ("pmos_w2_l1_ng1", "pmos", {"w": "2u", "l": "1u", "ng": "1"},
        [((8, 0), (0.070, 1.900, 0.230, 2.000)),
         ((8, 0), (1.450, 1.900, 1.610, 2.000)),
         ((5, 0), (0.340, -0.180, 1.340, -0.160))]),
    ("pmos_w0p15_l20_ng1", "pmos", {"w": "0.15u", "l": "20u", "ng": "1"},
        [((8, 0), (0.070, 0.180, 0.230, 0.280)),
         ((8, 0), (20.510, 0.180, 20.670, 0.280)),
         ((5, 0), (0.370, -0.105, 20.370, -0.085))]),
    ("pmos_w2p425_l1_ng1", "pmos", {"w": "2.425u", "l": "1u", "ng": "1"},
        [((8, 0), (0.070, 2.325, 0.230, 2.425)),
         ((8, 0), (1.450, 2.325, 1.610, 2.425)),
         ((5, 0), (0.340, -0.180, 1.340, -0.160))]),
    ("pmos_w60_l1_ng4", "pmos", {"w": "60u", "l": "1u", "ng": "4"},
        [((8, 0), (0.070, 14.900, 0.230, 15.000)),
         ((8, 0), (1.450, 14.900, 1.610, 15.000)),
         ((8, 0), (2.830, 14.900, 2.990, 15.000)),
         ((8, 0), (4.210, 14.900, 4.370, 15.000)),
         ((8, 0), (5.590, 14.900, 5.750, 15.000)),
         ((5, 0), (0.340, -0.180, 1.340, -0.160)),
         ((5, 0), (1.720, -0.180, 2.720, -0.160)),
         ((5, 0), (3.100, -0.180, 4.100, -0.160)),
         ((5, 0), (4.480, -0.180, 5.480, -0.160))]),
    ("pmos_w40_l0p2_ng2", "pmos", {"w": "40u", "l": "0.2u", "ng": "2"},
        [((8, 0), (0.070, 19.900, 0.230, 20.000)),
         ((8, 0), (0.650, 19.900, 0.810, 20.000)),
         ((8, 0), (1.230, 19.900, 1.390, 20.000)),
         ((5, 0), (0.340, -0.180, 0.540, -0.160)),
         ((5, 0), (0.920, -0.180, 1.120, -0.160))]),
    ("rppd_w0p5_l60", "rppd", {"w": "0.5u", "l": "60u"},
        [((8, 0), (0.020, -0.430, 0.480, -0.130)),
         ((8, 0), (0.020, 60.130, 0.480, 60.430))]),
    ("rppd_w0p5_l20", "rppd", {"w": "0.5u", "l": "20u"},
        [((8, 0), (0.020, -0.430, 0.480, -0.130)),
         ((8, 0), (0.020, 20.130, 0.480, 20.430))]),
    ("rppd_w0p5_l19p995", "rppd", {"w": "0.5u", "l": "19.995u"},
        [((8, 0), (0.020, -0.430, 0.480, -0.130)),
         ((8, 0), (0.020, 20.125, 0.480, 20.425))]),
    ("rppd_w0p5_l50", "rppd", {"w": "0.5u", "l": "50u"},
        [((8, 0), (0.020, -0.430, 0.480, -0.130)),
         ((8, 0), (0.020, 50.130, 0.480, 50.430))]),
    ("cmim_w25_l25", "cmim", {"w": "25u", "l": "25u"},
        [((67, 0), (-0.600, -0.600, 25.600, 25.600)),
         ((126, 0), (0.550, 0.550, 24.450, 24.450))]),
    ("cmim_w30_l30", "cmim", {"w": "30u", "l": "30u"},
        [((67, 0), (-0.600, -0.600, 30.600, 30.600)),
         ((126, 0), (0.550, 0.550, 29.450, 29.450))]),
]

# one flat cell per file, named for its kind, so that Magic reads each as one read-only cell;
# each shape the layout script lands on must lie inside the PCell's own shapes of that layer
for kind, pcell, parameters, landings in kinds:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(kind)
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        fail("SG13_dev has no PCell " + pcell)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        fail(kind + " came out empty")
    for (layer, datatype), (x1, y1, x2, y2) in landings:
        index = layout.find_layer(layer, datatype)
        drawn = pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))
        wanted = pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
        if not (wanted - drawn).is_empty():
            fail("%s has no %d/%d shape over %.3f %.3f %.3f %.3f, where the layout script connects"
                 % (kind, layer, datatype, x1, y1, x2, y2))
    layout.write(os.path.join(folder, kind + ".gds"))
    print("wrote", os.path.join(folder, kind + ".gds"))
