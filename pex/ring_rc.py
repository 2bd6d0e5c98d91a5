import json
import os
import re
import sys

# OpenBLAS starts a spinning thread a core even for these small matrices, which made the step ten times slower
os.environ["OPENBLAS_NUM_THREADS"] = "1"

try:
    import numpy
    import klayout.db as db
    from klayout.pex import RExtractorTech, RExtractorTechConductor, RExtractorTechVia, RNetExtractor, RNodeType
except ImportError as error:
    sys.stderr.write("ring_rc: %s\nring_rc: the step needs numpy and the klayout Python module 0.30.2 or later, "
                     "which has klayout.pex\n" % error)
    sys.exit(1)

RING_NETS = ("IFP", "IFM", "LOP", "LOM", "RFP", "RFM")
TERMINALS = {"C": "collector", "B": "base", "E": "emitter"}

# npn13G2 layers as the kit's LVS deck reads them. A net's network ends on Metal1 over the device's contacts
# and emitter windows, and what lies below is left to the device model.
DEVICE_LAYERS = {"contact": (6, 0), "emitter_window": (33, 0), "nsd_block": (7, 21)}

# Magic writes each instance's name as GDS property 61
INSTANCE_NAME_PROPERTY = 61

KIT_FILES = {
    "itf": "libs.tech/parasitics/itf/sg13g2_typ.itf",
    "map": "libs.tech/klayout/tech/sg13g2.map",
}


class Failure(Exception):
    pass


def kit_file(key):
    root = os.environ.get("PDK_ROOT", "")
    kit = os.environ.get("PDK", "")
    if not root or not kit:
        raise Failure("PDK_ROOT and PDK must name the kit")
    path = os.path.join(root, kit, KIT_FILES[key])
    if not os.path.isfile(path):
        raise Failure("no %s file at %s" % (key.upper(), path))
    return path


def read_itf(path):
    with open(path) as handle:
        text = handle.read()
    conductors = {}
    vias = {}
    for kind, name, body in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}", text, re.M):
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))
        if kind == "CONDUCTOR":
            if "LAYER_TYPE" in fields:
                continue
            if "RPSQ" not in fields:
                raise Failure("%s: conductor %s has no RPSQ" % (path, name))
            conductors[name] = float(fields["RPSQ"])
        else:
            missing = [key for key in ("FROM", "TO", "AREA", "RPV") if key not in fields]
            if missing:
                raise Failure("%s: via %s has no %s" % (path, name, " ".join(missing)))
            vias[name] = {"bottom": fields["FROM"], "top": fields["TO"],
                          "area": float(fields["AREA"]), "rpv": float(fields["RPV"])}
    if not conductors or not vias:
        raise Failure("%s: no conductors or no vias" % path)
    return conductors, vias


def read_layer_map(path):
    layers = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 4 or line.startswith("#"):
                continue
            name, purposes, number, datatype = words
            layer = (int(number), int(datatype))
            if name == "NAME" and purposes.endswith("/PIN"):
                layers.setdefault(purposes[:-4], {})["text"] = layer
            elif purposes.split(",")[0] in ("NET", "VIA"):
                layers.setdefault(name, {})["drawing"] = layer
            elif purposes == "PIN,LEFPIN":
                layers.setdefault(name, {})["pin"] = layer
    return layers


# metals from Metal1 up with their vias, each with its GDS layers and its resistance
def read_stack():
    conductors, vias = read_itf(kit_file("itf"))
    layers = read_layer_map(kit_file("map"))
    metals = {}
    for name, sheet in conductors.items():
        if name not in layers or "drawing" not in layers[name]:
            raise Failure("the layer map has no drawing layer for %s" % name)
        metals[name] = dict(layers[name], sheet=sheet)
    if "Metal1" not in metals:
        raise Failure("the ITF has no Metal1")
    cuts = {}
    for name, via in vias.items():
        if via["bottom"] not in metals or via["top"] not in metals:
            continue
        if name not in layers or "drawing" not in layers[name]:
            raise Failure("the layer map has no layer for %s" % name)
        cuts[name] = dict(via, drawing=layers[name]["drawing"])
    return {"metals": metals, "vias": cuts}


def connect(layout, stack):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    regions = {}
    for name, metal in stack["metals"].items():
        regions[name] = l2n.make_layer(layout.layer(*metal["drawing"]), name)
        l2n.connect(regions[name])
        if "text" in metal:
            text = l2n.make_text_layer(layout.layer(*metal["text"]), name + "_text")
            l2n.connect(regions[name], text)
    for name, via in stack["vias"].items():
        regions[name] = l2n.make_layer(layout.layer(*via["drawing"]), name)
        l2n.connect(regions[via["bottom"]], regions[name])
        l2n.connect(regions[name], regions[via["top"]])
    l2n.extract_netlist()
    return l2n, regions


def find_label(layout, stack, net_name):
    top = layout.top_cell()
    found = []
    for name, metal in stack["metals"].items():
        if "text" not in metal:
            continue
        for shape in top.shapes(layout.layer(*metal["text"])).each():
            if shape.is_text() and shape.text_string == net_name:
                found.append((name, shape.text_pos))
    if not found:
        raise Failure("no label %s in the top cell" % net_name)
    if len(found) > 1:
        raise Failure("%d labels %s in the top cell" % (len(found), net_name))
    return found[0]


def pin_polygon(layout, stack, layer, point, metal):
    pins = stack["metals"][layer].get("pin")
    if pins:
        for shape in layout.top_cell().shapes(layout.layer(*pins)).each():
            box = shape.bbox()
            if box.contains(point) and not (db.Region(box) & metal).is_empty():
                return db.Polygon(box)
    raise Failure("the label at %.3f %.3f has no pin shape on %s" % (point.x * layout.dbu, point.y * layout.dbu, layer))


def resolve_net(layout, stack, l2n, regions, net_name):
    layer, point = find_label(layout, stack, net_name)
    net = l2n.probe_net(regions[layer], point)
    where = "%.3f %.3f" % (point.x * layout.dbu, point.y * layout.dbu)
    if net is None:
        raise Failure("the label %s at %s lies on no %s" % (net_name, where, layer))
    if net.expanded_name() != net_name:
        raise Failure("the label %s at %s lies on the net '%s'" % (net_name, where, net.expanded_name()))
    geometry = {}
    for name, region in regions.items():
        shapes = l2n.shapes_of_net(net, region, True)
        if not shapes.is_empty():
            geometry[name] = shapes
    pin = pin_polygon(layout, stack, layer, point, geometry[layer])
    return {"geometry": geometry, "pin": (layer, pin)}


def instance_name(instance):
    name = instance.property(INSTANCE_NAME_PROPERTY)
    if name:
        return str(name)
    box = instance.bbox()
    return "%s@%.3f,%.3f" % (instance.cell.name, box.center().x * instance.cell.layout().dbu,
                             box.center().y * instance.cell.layout().dbu)


# device layers of each instance in the top cell, in top coordinates
def device_shapes(layout):
    devices = {}
    loose = {role: db.Region() for role in DEVICE_LAYERS}
    for role, layer in DEVICE_LAYERS.items():
        iterator = layout.top_cell().begin_shapes_rec(layout.layer(*layer))
        while not iterator.at_end():
            polygon = iterator.shape().polygon
            if polygon is not None:
                polygon = polygon.transformed(iterator.trans())
                path = iterator.path()
                if path:
                    name = instance_name(path[0].inst())
                    shapes = devices.setdefault(name, {key: db.Region() for key in DEVICE_LAYERS})
                    shapes[role].insert(polygon)
                else:
                    loose[role].insert(polygon)
            iterator.next()
    npn = {name: shapes for name, shapes in devices.items() if not shapes["emitter_window"].is_empty()}
    other = {name: shapes for name, shapes in devices.items() if shapes["emitter_window"].is_empty()}
    return npn, other, loose


def where(layout, polygon):
    centre = polygon.bbox().center()
    return "%.3f %.3f" % (centre.x * layout.dbu, centre.y * layout.dbu)


# polygon ports over the emitter windows and over the contacts of the base (in nSD block) and of the collector
def terminal_ports(layout, net_name, metal, devices):
    npn, other, loose = devices
    ports = []
    for name, shapes in sorted(npn.items()):
        for role in ("emitter_window", "contact"):
            for polygon in shapes[role].each():
                if (db.Region(polygon) & metal).is_empty():
                    continue
                if not (db.Region(polygon) - metal).is_empty():
                    raise Failure("%s covers the %s at %s of %s only in part"
                                  % (net_name, role.replace("_", " "), where(layout, polygon), name))
                if role == "emitter_window":
                    terminal = "E"
                elif (db.Region(polygon) & shapes["nsd_block"]).is_empty():
                    terminal = "C"
                else:
                    terminal = "B"
                ports.append((name, terminal, polygon))
    for name, shapes in sorted(other.items()):
        touched = shapes["contact"].interacting(metal)
        if not touched.is_empty():
            raise Failure("%s reaches a contact at %s in %s, which is no npn13G2" % (net_name, where(layout, touched[0]), name))
    touched = loose["contact"].interacting(metal)
    if not touched.is_empty():
        raise Failure("%s reaches a contact at %s outside any device" % (net_name, where(layout, touched[0])))
    if not ports:
        raise Failure("%s reaches no npn13G2 terminal" % net_name)
    return ports


def technology(stack, ids):
    tech = RExtractorTech()
    for name, metal in stack["metals"].items():
        conductor = RExtractorTechConductor()
        conductor.layer = ids[name]
        conductor.resistance = metal["sheet"]
        # KLayout's tesselation gave negative resistors around the via cuts of a long track, so squares are counted
        conductor.algorithm = RExtractorTechConductor.SquareCounting
        tech.add_conductor(conductor)
    for name, via in stack["vias"].items():
        cut = RExtractorTechVia()
        cut.cut_layer = ids[name]
        cut.bottom_conductor = ids[via["bottom"]]
        cut.top_conductor = ids[via["top"]]
        cut.resistance = via["rpv"] * via["area"]
        tech.add_via(cut)
    return tech


# the net's resistor network as a conductance matrix, with each terminal's ports joined in one node
def conductance_matrix(stack, net, ports, dbu):
    names = list(stack["metals"]) + list(stack["vias"])
    ids = {name: index for index, name in enumerate(names)}
    polygon_ports = {}
    owners = {}
    for layer, polygon, owner in [(net["pin"][0], net["pin"][1], "pin")] + ports:
        polygon_ports.setdefault(ids[layer], []).append(polygon)
        owners[(ids[layer], len(polygon_ports[ids[layer]]) - 1)] = owner
    geometry = {ids[name]: region for name, region in net["geometry"].items()}
    network = RNetExtractor(dbu).extract(technology(stack, ids), geometry, {}, polygon_ports)

    index = {owner: position for position, owner in enumerate(dict.fromkeys(owners.values()))}
    def node_index(node):
        if node.type() == RNodeType.PolygonPort:
            return index[owners[(node.layer(), node.port_index())]]
        return index.setdefault(node.object_id(), len(index))
    elements = []
    for element in network.each_element():
        a, b = node_index(element.a()), node_index(element.b())
        if element.resistance() <= 0:
            raise Failure("a resistor of %.3g ohm in the network" % element.resistance())
        if a != b:
            elements.append((a, b, 1.0 / element.resistance()))
    matrix = numpy.zeros((len(index), len(index)))
    for a, b, conductance in elements:
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance
    ends = [owner for owner in index if not isinstance(owner, int)]
    return matrix, ends, network.num_nodes(), len(elements)


def reachable(matrix, start):
    seen = {start}
    todo = [start]
    while todo:
        row = todo.pop()
        for column in numpy.nonzero(matrix[row])[0]:
            if column not in seen:
                seen.add(int(column))
                todo.append(int(column))
    return seen


# Kron reduction to the pin and the terminals, which is exact while the net's capacitance sits on the pin
def reduce(net_name, matrix, ends):
    keep = list(range(len(ends)))
    connected = reachable(matrix, 0)
    for position, owner in enumerate(ends):
        if position not in connected:
            raise Failure("%s: the %s of %s is not joined to the pin by the drawn metal"
                          % (net_name, TERMINALS[owner[1]], owner[0]))
    inner = sorted(connected - set(keep))
    kept = matrix[numpy.ix_(keep, keep)]
    if inner:
        kept = kept - matrix[numpy.ix_(keep, inner)] @ numpy.linalg.solve(
            matrix[numpy.ix_(inner, inner)], matrix[numpy.ix_(inner, keep)])
    return kept


def terminal_resistances(reduced):
    grounded = numpy.linalg.inv(reduced[1:, 1:])
    return numpy.diag(grounded)


def node_name(owner):
    return owner if owner == "pin" else "%s.%s" % owner


def extract_net(layout, stack, l2n, regions, devices, net_name):
    net = resolve_net(layout, stack, l2n, regions, net_name)
    metal = net["geometry"].get("Metal1", db.Region())
    ports = [("Metal1", polygon, (name, terminal))
             for name, terminal, polygon in terminal_ports(layout, net_name, metal, devices)]
    matrix, ends, nodes, count = conductance_matrix(stack, net, ports, layout.dbu)
    reduced = reduce(net_name, matrix, ends)
    ohms = terminal_resistances(reduced)
    terminals = []
    for position, owner in enumerate(ends[1:]):
        terminals.append({"instance": owner[0], "terminal": owner[1], "ohms": float(ohms[position]),
                          "ports": sum(1 for port in ports if port[2] == owner)})
    resistors = []
    for a in range(len(ends)):
        for b in range(a + 1, len(ends)):
            if reduced[a, b] < -1e-12:
                resistors.append({"a": node_name(ends[a]), "b": node_name(ends[b]), "ohms": float(-1.0 / reduced[a, b])})
    box = net["pin"][1].bbox()
    return {"pin": {"layer": net["pin"][0], "box": [box.left * layout.dbu, box.bottom * layout.dbu,
                                                   box.right * layout.dbu, box.top * layout.dbu]},
            "terminals": terminals, "resistors": resistors,
            "network": {"nodes": nodes, "resistors": count}}


# each ring device needs its collector, base and emitter on one ring net each
def check_devices(nets):
    seen = {}
    for net_name, net in nets.items():
        for terminal in net["terminals"]:
            seen.setdefault(terminal["instance"], {}).setdefault(terminal["terminal"], []).append(net_name)
    for instance, terminals in sorted(seen.items()):
        for terminal, label in TERMINALS.items():
            if terminal not in terminals:
                raise Failure("%s has no %s on a ring net" % (instance, label))
            if len(terminals[terminal]) > 1:
                raise Failure("the %s of %s is on %s" % (label, instance, " and ".join(terminals[terminal])))


def extract(gds):
    if not os.path.isfile(gds):
        raise Failure("no layout at %s" % gds)
    stack = read_stack()
    layout = db.Layout()
    layout.read(gds)
    if len(layout.top_cells()) != 1:
        raise Failure("%s has %d top cells" % (gds, len(layout.top_cells())))
    l2n, regions = connect(layout, stack)
    devices = device_shapes(layout)
    nets = {name: extract_net(layout, stack, l2n, regions, devices, name) for name in RING_NETS}
    check_devices(nets)
    return {"command": " ".join(["pex/ring_rc.py"] + sys.argv[1:]), "layout": gds, "cell": layout.top_cell().name,
            "itf": kit_file("itf"), "nets": nets}


def table(result):
    lines = ["%-4s %-8s %-9s %8s" % ("net", "device", "terminal", "ohm")]
    for net_name, net in result["nets"].items():
        for terminal in net["terminals"]:
            lines.append("%-4s %-8s %-9s %8.3f" % (net_name, terminal["instance"], TERMINALS[terminal["terminal"]],
                                                   terminal["ohms"]))
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 2:
        sys.stderr.write("usage: ring_rc.py LAYOUT.gds NETWORK.json\n")
        return 2
    gds, output = arguments
    try:
        result = extract(gds)
    except Failure as failure:
        sys.stderr.write("ring_rc: %s\n" % failure)
        return 1
    folder = os.path.dirname(output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(output, "w") as handle:
        json.dump(result, handle, indent=1)
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
