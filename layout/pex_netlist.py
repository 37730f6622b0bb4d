"""Builds our extracted netlist of a cell from Magic's extraction of its cut layout.

Magic shorts a spiral's two pins through its metal, so layout/pex_cut.py cuts every
spiral at its midpoint and labels its pins. Here each spiral goes back in as one
inductor2 device between the nets at its pins, with postsim=1 because Magic already
gives the capacitance of its metal. Nets are renamed to the schematic's ports, and
the netlist holds what is drawn, even where that no longer matches the schematic.

    python3 layout/pex_netlist.py CELL SCHEMATIC FOLDER OUT
"""
import re
import sys


class ExtractionError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ExtractionError("%s: %s" % (path, error.strerror))
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def schematic_ports(path, cell):
    for line in read_lines(path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            if not ports:
                raise ExtractionError("%s: .subckt %s has no ports" % (path, cell))
            return ports
    raise ExtractionError("%s: no .subckt %s" % (path, cell))


def aliases(path):
    """Groups of names that Magic's .ext file gives one node."""
    parent = {}

    def find(name):
        while parent.setdefault(name, name) != name:
            name = parent[name]
        return name

    substrate = None
    found_node = False
    for line in read_lines(path):
        words = re.findall(r'"([^"]*)"|(\S+)', line)
        words = [quoted or bare for quoted, bare in words]
        if not words:
            continue
        if words[0] == "equiv":
            if len(words) != 3:
                raise ExtractionError("%s: unreadable line: %s" % (path, line))
            parent[find(words[1])] = find(words[2])
        elif words[0] in ("node", "port"):
            found_node = True
            find(words[1])
        elif words[0] == "substrate":
            substrate = words[1]
            find(substrate)
    if not found_node:
        raise ExtractionError("%s: no node in Magic's extraction" % path)
    groups = {}
    for name in list(parent):
        groups.setdefault(find(name), set()).add(name)
    by_name = {}
    for members in groups.values():
        for name in members:
            by_name[name] = members
    return by_name, substrate


def spirals(path):
    records = []
    for line in read_lines(path):
        if not line:
            continue
        words = line.split()
        if len(words) != 6 or not re.fullmatch(r"L\d+", words[0]):
            raise ExtractionError("%s: unreadable spiral line: %s" % (path, line))
        values = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        if set(values) != {"w", "s", "d", "nr_r"}:
            raise ExtractionError("%s: unreadable spiral line: %s" % (path, line))
        records.append((words[0], values))
    return records


def magic_devices(path):
    lines = read_lines(path)
    inside = False
    devices = []
    for line in lines:
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if line[0].upper() not in "CRX":
            raise ExtractionError("%s: unexpected line: %s" % (path, line))
        devices.append(line)
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ExtractionError("%s: no .ends, the extraction is cut off" % path)
    return devices


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def build(cell, schematic, folder):
    ports = schematic_ports(schematic, cell)
    groups, substrate = aliases(folder + "/flat.ext")
    coils = spirals(folder + "/spirals.txt")
    devices = magic_devices(folder + "/magic.spice")

    names = {}
    shorts = []
    for port in ports:
        if port not in groups:
            raise ExtractionError("%s: port %s is not labelled in the layout" % (cell, port))
    for port in ports:
        members = groups[port]
        if id(members) in names:
            shorts.append((names[id(members)], port))
        else:
            names[id(members)] = port

    def net(name):
        members = groups.get(name)
        if members is None:
            return clean(name)
        if id(members) not in names:
            labelled = sorted(m for m in members if re.fullmatch(r"L\d+_L[AB]", m))
            names[id(members)] = clean(labelled[0] if labelled else sorted(members)[0])
        return names[id(members)]

    body = []
    for line in devices:
        words = line.split()
        kind = words[0][0].upper()
        count = 2 if kind in "CR" else len([w for w in words[1:] if "=" not in w]) - 1
        nodes = [net(word) for word in words[1:1 + count]]
        body.append(" ".join([words[0]] + nodes + words[1 + count:]))

    if coils and substrate is None:
        raise ExtractionError("%s: the layout has no substrate node for its spirals" % cell)
    for name, values in coils:
        pins = []
        for side in ("LA", "LB"):
            label = "%s_%s" % (name, side)
            if label not in groups:
                raise ExtractionError("%s: spiral pin %s was not extracted" % (cell, label))
            pins.append(net(label))
        body.append("x%s %s %s %s inductor2 w=%s s=%s d=%s nr_r=%s postsim=1" % (
            name, pins[0], pins[1], net(substrate),
            values["w"], values["s"], values["d"], values["nr_r"]))
    for first, second in shorts:
        body.append("Vshort_%s_%s %s %s 0" % (first, second, first, second))

    header = [
        "* %s, written by layout/pex_netlist.py from Magic's extraction of its cut layout" % cell,
        ".subckt %s %s" % (cell, " ".join(ports)),
    ]
    return "\n".join(header + body + [".ends %s" % cell, ""])


def main(argv):
    if len(argv) != 5:
        sys.stderr.write(__doc__)
        return 2
    cell, schematic, folder, out = argv[1:]
    try:
        text = build(cell, schematic, folder)
    except ExtractionError as error:
        sys.stderr.write("pex_netlist: %s\n" % error)
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
