import json
import os
import sys

from fingers import Failure, kind, parse_element, read_lines, write_lines

RING_NETS = ("IFP", "IFM", "LOP", "LOM", "RFP", "RFM")

# the kit's npn13G2 subcircuit takes collector, base, emitter and substrate in that order
NPN_TERMINALS = {"npn13g2": ("C", "B", "E")}


def read_network(path):
    if not os.path.isfile(path):
        raise Failure("no network at %s" % path)
    try:
        with open(path) as handle:
            network = json.load(handle)
        nets = network["nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise Failure("cannot read %s: %s" % (path, error))
    missing = [net for net in RING_NETS if net not in nets]
    if missing:
        raise Failure("%s has no network for %s" % (path, " ".join(missing)))
    return nets


# the ring net on each terminal of each drawn device
def drawn_devices(nets):
    devices = {}
    for net_name in RING_NETS:
        for terminal in nets[net_name]["terminals"]:
            devices.setdefault(terminal["instance"], {})[terminal["terminal"]] = net_name
    return devices


def npn_lines(lines):
    found = {}
    for position, line in enumerate(lines):
        if kind(line) != "element" or line.strip()[0] not in "xX":
            continue
        device = parse_element(line)
        model = device["model"].lower()
        if model in NPN_TERMINALS and set(device["nodes"][:3]) & set(RING_NETS):
            found[position] = device
    return found


# each drawn device goes to the one netlist device on its three nets, which parallel drawn devices share
def match_devices(lines, nets):
    candidates = npn_lines(lines)
    matched = {}
    for instance, terminals in sorted(drawn_devices(nets).items()):
        triple = tuple(terminals.get(terminal) for terminal in ("C", "B", "E"))
        positions = [position for position, device in candidates.items() if tuple(device["nodes"][:3]) == triple]
        if len(positions) != 1:
            raise Failure("%d netlist devices have collector, base and emitter on %s, where %s is drawn"
                          % (len(positions), " ".join(str(net) for net in triple), instance))
        matched[instance] = positions[0]
    unmatched = [candidates[position]["name"] for position in candidates if position not in matched.values()]
    if unmatched:
        raise Failure("no drawn device for %s" % " ".join(unmatched))
    return matched, candidates


def terminal_nodes(nets, matched, candidates):
    nodes = {}
    for net_name in RING_NETS:
        pieces = sorted({(candidates[matched[terminal["instance"]]]["name"], terminal["terminal"])
                         for terminal in nets[net_name]["terminals"]})
        for index, piece in enumerate(pieces, 1):
            nodes[(net_name,) + piece] = "%s__%d" % (net_name, index)
    return nodes


def node_of(net_name, end, matched, candidates, nodes):
    if end == "pin":
        return net_name
    instance, _, terminal = end.rpartition(".")
    if instance not in matched:
        raise Failure("%s: the network names %s, which is no drawn device" % (net_name, end))
    return nodes[(net_name, candidates[matched[instance]]["name"], terminal)]


def resistors(nets, matched, candidates, nodes):
    conductances = {}
    for net_name in RING_NETS:
        for resistor in nets[net_name]["resistors"]:
            a = node_of(net_name, resistor["a"], matched, candidates, nodes)
            b = node_of(net_name, resistor["b"], matched, candidates, nodes)
            if resistor["ohms"] <= 0:
                raise Failure("%s: a resistor of %g ohm" % (net_name, resistor["ohms"]))
            if a != b:
                pair = tuple(sorted((a, b)))
                conductances[pair] = conductances.get(pair, 0.0) + 1.0 / resistor["ohms"]
    return ["Rw%d %s %s %.6g" % (index, a, b, 1.0 / conductance)
            for index, ((a, b), conductance) in enumerate(sorted(conductances.items()), 1)]


def rewritten(line, device, net_names):
    words = line.split()
    count = len(device["nodes"])
    return " ".join([words[0]] + net_names + words[1 + len(net_names):1 + count] + words[1 + count:])


def assemble(lines, nets):
    matched, candidates = match_devices(lines, nets)
    nodes = terminal_nodes(nets, matched, candidates)
    output = list(lines)
    for position, device in candidates.items():
        net_names = []
        for terminal, net_name in zip(NPN_TERMINALS[device["model"].lower()], device["nodes"]):
            net_names.append(nodes.get((net_name, device["name"], terminal), net_name))
        output[position] = rewritten(lines[position], device, net_names)
    ends = [position for position, line in enumerate(output) if kind(line) == "ends"]
    if len(ends) != 1:
        raise Failure("the netlist has %d subcircuit ends, not one" % len(ends))
    return output[:ends[0]] + resistors(nets, matched, candidates, nodes) + output[ends[0]:]


def main(arguments):
    if len(arguments) != 3:
        sys.stderr.write("usage: ring_netlist.py NETLIST.spice NETWORK.json OUTPUT.spice\n")
        return 2
    netlist, network, target = arguments
    try:
        lines = assemble(read_lines(netlist), read_network(network))
    except Failure as failure:
        sys.stderr.write("ring_netlist: %s\n" % failure)
        return 1
    write_lines(target, ["* made by pex/ring_netlist.py %s %s %s" % (netlist, network, target)] + lines)
    print("ring_netlist: wrote %s" % target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
