import sys

import klayout.db as db


def drop_label(layout, name):
    top = layout.top_cell()
    for layer in layout.layer_indexes():
        for shape in list(top.shapes(layer).each()):
            if shape.is_text() and shape.text_string == name:
                top.shapes(layer).erase(shape)


def move_label(layout, name, dx, dy):
    top = layout.top_cell()
    for layer in layout.layer_indexes():
        for shape in list(top.shapes(layer).each()):
            if shape.is_text() and shape.text_string == name:
                shape.transform(db.DTrans(float(dx), float(dy)))


def drop_layer(layout, cell, number, datatype):
    layout.cell(cell).shapes(layout.layer(int(number), int(datatype))).clear()


ACTIONS = {"drop_label": drop_label, "move_label": move_label, "drop_layer": drop_layer}

source, target, action = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
ACTIONS[action](layout, *sys.argv[4:])
layout.write(target)
