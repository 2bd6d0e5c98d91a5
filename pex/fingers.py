import os
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# drain and source values of one finger, averaged over the fingers that are merged
PER_FINGER = {"ad": ("as", 1e-12, "p"), "as": ("ad", 1e-12, "p"), "pd": ("ps", 1e-6, "u"), "ps": ("pd", 1e-6, "u")}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Failure(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise Failure("cannot read the number '%s'" % text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_lines(path):
    if not os.path.isfile(path):
        raise Failure("no netlist at %s" % path)
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            if line.startswith("+"):
                if not lines:
                    raise Failure("%s begins with a continuation line" % path)
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.rstrip())
    return lines


def kind(line):
    text = line.strip().lower()
    if not text:
        return "blank"
    if text.startswith("*"):
        return "comment"
    if text.startswith(".subckt"):
        return "subckt"
    if text.startswith(".ends"):
        return "ends"
    if text[0] in "xrc" and len(text.split()) >= 3:
        return "element"
    raise Failure("cannot read the line '%s'" % line)


# an element line as its name, nodes, model and ordered parameters
def parse_element(line):
    words = line.split()
    plain = []
    parameters = []
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise Failure("cannot read '%s' in '%s'" % (word, line))
            parameters.append((key.lower(), value))
        elif parameters:
            raise Failure("'%s' follows the parameters in '%s'" % (word, line))
        else:
            plain.append(word)
    if not plain:
        raise Failure("no nodes in '%s'" % line)
    return {"name": words[0], "nodes": plain[:-1], "model": plain[-1], "parameters": parameters}


def is_mos(line):
    if kind(line) != "element" or line.strip()[0] not in "xX":
        return False
    device = parse_element(line)
    return device["model"].lower() in MOS_MODELS


def swapped(device):
    drain, gate, source, bulk = device["nodes"]
    parameters = [(PER_FINGER[key][0] if key in PER_FINGER else key, value) for key, value in device["parameters"]]
    return dict(device, nodes=[source, gate, drain, bulk], parameters=parameters)


# drain and source in name order, so that a finger drawn the other way round joins its group
def oriented(device):
    if len(device["nodes"]) != 4:
        raise Failure("%s has %d nodes, not drain, gate, source and bulk" % (device["name"], len(device["nodes"])))
    return device if device["nodes"][0] <= device["nodes"][2] else swapped(device)


def group_key(subckt, device):
    fixed = tuple(sorted((key, value) for key, value in device["parameters"] if key not in PER_FINGER and key != "m"))
    return (subckt, device["model"].lower(), tuple(device["nodes"]), fixed)


def multiplier(device):
    values = dict(device["parameters"])
    return number(values["m"]) if "m" in values else 1.0


# the merged line keeps the name and the drain and source of the group's first finger
def merged_line(group):
    first = group[0][0]
    devices = [device if device["nodes"][0] == first["nodes"][0] else swapped(device) for device, line in group]
    keys = sorted(key for key, value in first["parameters"] if key in PER_FINGER)
    for device in devices:
        if sorted(key for key, value in device["parameters"] if key in PER_FINGER) != keys:
            raise Failure("%s and %s give different drain and source values" % (first["name"], device["name"]))
    total = sum(multiplier(device) for device in devices)
    sums = {}
    for device in devices:
        for key, value in device["parameters"]:
            if key in PER_FINGER:
                sums[key] = sums.get(key, 0.0) + number(value) * multiplier(device)
    words = [first["name"]] + first["nodes"] + [first["model"]]
    for key, value in first["parameters"]:
        if key == "m":
            continue
        if key in PER_FINGER:
            scale, suffix = PER_FINGER[key][1], PER_FINGER[key][2]
            value = "%.6g%s" % (sums[key] / total / scale, suffix)
        words.append("%s=%s" % (key, value))
    words.append("m=%.12g" % total)
    return " ".join(words)


def merge_fingers(lines):
    subckt = ""
    entries = []
    groups = {}
    for line in lines:
        line_kind = kind(line)
        if line_kind == "subckt":
            subckt = line.split()[1] if len(line.split()) > 1 else ""
        if is_mos(line):
            device = parse_element(line)
            key = group_key(subckt, oriented(device))
            if key not in groups:
                groups[key] = []
                entries.append(key)
            groups[key].append((device, line))
        else:
            entries.append(line)
    merged = []
    for entry in entries:
        if isinstance(entry, str):
            merged.append(entry)
        elif len(groups[entry]) == 1:
            merged.append(groups[entry][0][1])
        else:
            merged.append(merged_line(groups[entry]))
    return merged


def write_lines(path, lines):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(arguments):
    if len(arguments) != 2:
        sys.stderr.write("usage: fingers.py NETLIST.spice MERGED.spice\n")
        return 2
    source, target = arguments
    try:
        lines = read_lines(source)
        merged = merge_fingers(lines)
    except Failure as failure:
        sys.stderr.write("fingers: %s\n" % failure)
        return 1
    write_lines(target, ["* made by pex/fingers.py %s %s" % (source, target)] + merged)
    before = sum(1 for line in lines if is_mos(line))
    after = sum(1 for line in merged if is_mos(line))
    print("fingers: %d MOS lines merged into %d" % (before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
