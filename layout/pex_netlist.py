"""Builds our extracted netlist of a cell from Magic's extraction of its cut layout.

Magic shorts a spiral's two pins through its metal, so layout/pex_cut.py cuts every
spiral at its midpoint and labels its pins. Here each spiral goes back in as one
inductor2 device with postsim=1 between the nets at its pins, and each pin net gets
the model's substrate branch (Cox, then Rsi parallel Csi). The spiral's own capacitance
is the model's (that branch and Cs): Magic's extraction of the spiral alone, cut the
same way, says what of the whole layout's capacitance belongs to the spiral metal, and
only what Magic finds beyond it (wires, device terminals, plates on the same net) stays,
to the substrate and between the spiral's two nets. Nets are renamed to the schematic's
ports, and the netlist holds what is drawn, even where that no longer matches the
schematic.

An rppd is written with postsim=1, so that the kit's model leaves out the poly's capacitance
to the substrate, which Magic extracts: the heads on the terminal nets, and the body as a
node of its own that touches nothing but capacitors. That body's capacitance is folded
onto the resistor's two terminals, half to each, and its capacitance to the two terminals
themselves is dropped, as the body lies between them. With postsim=1 the model also takes
4.5 ohm um off each head's resistance for the contact resistance that an extraction with
resistance would add; ours extracts none below the wires, so an rppd of width w reads
9 ohm um / w low.

    python3 layout/pex_netlist.py CELL SCHEMATIC FOLDER OUT
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "src"))
from boa_phase.sg13g2.inductor import element_values  # noqa: E402

# Below this share of the model's Cox, Magic has lost the fringe of the spiral alone,
# and below this share of the spiral alone, the whole layout has lost it.
LEAST_SHARE_OF_COX = 0.8
# Magic prints six digits, so a remainder within this share of the spiral's own is nothing.
PRINTED = 1e-5

SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([afpnum]?)", re.IGNORECASE)
LENGTH = re.compile(r"([0-9]+(?:\.[0-9]+)?)u")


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
    # ext2spice writes a global name such as "sub!" without its "!"
    for name in list(parent):
        if name.endswith("!") and len(name) > 1:
            parent[find(name[:-1])] = find(name)
    groups = {}
    for name in list(parent):
        groups.setdefault(find(name), set()).add(name)
    by_name = {}
    for members in groups.values():
        for name in members:
            by_name[name] = members
    return by_name, substrate


def resistor_bodies(path):
    """{body node: (first terminal, second terminal)} of every rppd in Magic's .ext file."""
    bodies = {}
    for line in read_lines(path):
        if not line.startswith("device "):
            continue
        words = line.split()
        if len(words) < 3 or words[2] != "rppd":
            continue
        names = re.findall(r'"([^"]*)"', line)
        # substrate, body, then the two terminals
        if len(names) != 4:
            raise ExtractionError("%s: unreadable rppd line: %s" % (path, line))
        body = names[1]
        if body in bodies:
            raise ExtractionError("%s: two rppd share the body node %s" % (path, body))
        bodies[body] = (names[2], names[3])
    return bodies


def fold_bodies(devices, bodies, where):
    """Magic's netlist lines with each rppd body's capacitors moved onto its terminals, half to each (a quarter
    to each pair where two bodies face each other), and its capacitors to those terminals dropped."""
    folded = []
    for line in devices:
        words = line.split()
        if words[0][0].upper() != "C" or len(words) != 4:
            folded.append(line)
            continue
        a, b = words[1], words[2]
        if a in bodies and b in bodies:
            # between two bodies: a quarter between each pair of their terminals, none on one net
            quarter = farads(words[3], line) / 4
            number = 0
            for first in bodies[a]:
                for second in bodies[b]:
                    number += 1
                    if first != second:
                        folded.append("%s_%d %s %s %s" % (words[0], number, first, second, femto(quarter)))
            continue
        body, other = (a, b) if a in bodies else (b, a) if b in bodies else (None, None)
        if body is None:
            folded.append(line)
            continue
        if other in bodies[body]:
            continue
        half = farads(words[3], line) / 2
        for number, terminal in enumerate(bodies[body]):
            folded.append("%s_%d %s %s %s" % (words[0], number + 1, terminal, other, femto(half)))
    return folded


def spirals(path):
    records = []
    for line in read_lines(path):
        if not line:
            continue
        words = line.split()
        if len(words) != 6 or not re.fullmatch(r"L\d+", words[0]):
            raise ExtractionError("%s: unreadable spiral line: %s" % (path, line))
        values = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        if set(values) != {"w", "s", "d", "nr_r"} or not re.fullmatch(r"[0-9]+", values["nr_r"]) or not all(
                LENGTH.fullmatch(values[key]) for key in ("w", "s", "d")):
            raise ExtractionError("%s: unreadable spiral line: %s" % (path, line))
        records.append((words[0], values))
    return records


def farads(text, line):
    match = VALUE.fullmatch(text)
    if match is None:
        raise ExtractionError("unreadable value in Magic's line: %s" % line)
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def femto(value):
    return "%.6gf" % (value * 1e15)


def substrate_branch(model, values):
    """Cox, Csi and Rsi of each end of a spiral, from the model of its geometry."""
    # "7.3e-6" and not 7.3 * 1e-6, which is one bit off
    w, s, d = (float(LENGTH.fullmatch(values[key]).group(1) + "e-6") for key in ("w", "s", "d"))
    try:
        spiral = model(w, s, d, int(values["nr_r"]))
    except ValueError as error:
        raise ExtractionError("the model refuses the spiral: %s" % error)
    if not (spiral.cox > 0 and spiral.csi > 0 and 0 < spiral.rsi < float("inf")):
        raise ExtractionError("the model gives no substrate branch for w=%s s=%s d=%s nr_r=%s" % (
            values["w"], values["s"], values["d"], values["nr_r"]))
    return spiral.cox, spiral.csi, spiral.rsi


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


def spiral_alone(folder, name):
    """Magic's capacitance of one cut spiral by itself: LA and LB to the substrate, and between them."""
    part = "%s/alone_%s" % (folder, name)
    groups, substrate = aliases(part + ".ext")
    devices = magic_devices(part + ".spice")
    if substrate is None:
        raise ExtractionError("%s.ext: no substrate node" % part)
    sides = {}
    for side in ("LA", "LB"):
        label = "%s_%s" % (name, side)
        if label not in groups:
            raise ExtractionError("%s.ext: the pin %s was not extracted" % (part, label))
        sides[id(groups[label])] = side
    if len(sides) != 2:
        raise ExtractionError("%s.ext: %s_LA and %s_LB are one net, so the cut did not part them" % (part, name, name))
    sides[id(groups[substrate])] = "sub"
    found = {"LA": 0.0, "LB": 0.0, "pair": 0.0}
    for line in devices:
        words = line.split()
        if words[0][0].upper() != "C" or len(words) != 4:
            raise ExtractionError("%s.spice: the spiral alone holds more than capacitors: %s" % (part, line))
        nodes = []
        for word in words[1:3]:
            members = groups.get(word)
            if members is None or id(members) not in sides:
                raise ExtractionError("%s.spice: the spiral alone holds a net %s beside its two halves" % (part, word))
            nodes.append(sides[id(members)])
        value = farads(words[3], line)
        pair = set(nodes)
        if pair == {"LA", "LB"}:
            found["pair"] += value
        elif pair in ({"LA", "sub"}, {"LB", "sub"}):
            found[(pair - {"sub"}).pop()] += value
        else:
            raise ExtractionError("%s.spice: unexpected capacitor of the spiral alone: %s" % (part, line))
    return found


def build(cell, schematic, folder, model=element_values, command="layout/pex_netlist.py"):
    ports = schematic_ports(schematic, cell)
    groups, substrate = aliases(folder + "/flat.ext")
    coils = spirals(folder + "/spirals.txt")
    devices = fold_bodies(magic_devices(folder + "/magic.spice"), resistor_bodies(folder + "/flat.ext"),
                          folder + "/magic.spice")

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

    if coils and substrate is None:
        raise ExtractionError("%s: the layout has no substrate node for its spirals" % cell)
    ground = net(substrate) if substrate is not None else None

    # spirals, their pin nets, the model's branch and Magic's capacitance of the spiral alone
    ends = []
    for name, values in coils:
        pins = []
        for side in ("LA", "LB"):
            label = "%s_%s" % (name, side)
            if label not in groups:
                raise ExtractionError("%s: spiral pin %s was not extracted" % (cell, label))
            pins.append(net(label))
        try:
            branch = substrate_branch(model, values)
        except ExtractionError as error:
            raise ExtractionError("%s: spiral %s: %s" % (cell, name, error))
        own = spiral_alone(folder, name)
        for side in ("LA", "LB"):
            if own[side] < LEAST_SHARE_OF_COX * branch[0]:
                raise ExtractionError(
                    "%s: Magic gives the spiral %s alone %s from %s to the substrate, below %d %% of the model's "
                    "Cox %s, so the spiral's fringe capacitance has been lost (are nofill layers left in the cut?)"
                    % (cell, name, femto(own[side]), side, round(100 * LEAST_SHARE_OF_COX), femto(branch[0])))
        ends.append((name, values, pins, branch, own))

    # what of each pin net and each pair of pin nets is the spiral metal's own; a pin on the
    # substrate net (a spiral to ground) has its Cox shorted, and there the own coupling
    # of LA and LB is capacitance of the other pin to the substrate
    own_on = {}
    own_between = {}
    for _, _, pins, _, own in ends:
        for index, side in enumerate(("LA", "LB")):
            pin, other = pins[index], pins[1 - index]
            if pin == ground:
                continue
            own_on[pin] = own_on.get(pin, 0.0) + own[side]
            if other == ground:
                own_on[pin] += own["pair"]
        if ground not in pins and pins[0] != pins[1]:
            pair = frozenset(pins)
            own_between[pair] = own_between.get(pair, 0.0) + own["pair"]

    # Magic's devices; its capacitance of a spiral net to the substrate, and between the two
    # nets of a spiral, is summed, and the first such capacitor keeps its place for the remainder
    body = []
    used = set(ports)
    magic_on = {}
    magic_between = {}
    for line in devices:
        words = line.split()
        kind = words[0][0].upper()
        count = 2 if kind in "CR" else len([w for w in words[1:] if "=" not in w]) - 1
        nodes = [net(word) for word in words[1:1 + count]]
        used.update(nodes)
        if kind == "C":
            if len(words) != 4:
                raise ExtractionError("%s: unreadable capacitor in Magic's netlist: %s" % (cell, line))
            value = farads(words[3], line)
            pair = frozenset(nodes)
            if pair in own_between:
                if pair not in magic_between:
                    magic_between[pair] = 0.0
                    body.append((words[0], pair))
                magic_between[pair] += value
                continue
            if ground in pair and len(pair) == 2:
                (other,) = pair - {ground}
                if other in own_on:
                    if other not in magic_on:
                        magic_on[other] = 0.0
                        body.append((words[0], other))
                    magic_on[other] += value
                    continue
        rest = words[1 + count:]
        if kind == "X" and rest and rest[0] == "rppd" and not any(w.startswith("postsim=") for w in rest):
            rest = rest + ["postsim=1"]
        body.append(" ".join([words[0]] + nodes + rest))

    for pin, own in own_on.items():
        magic = magic_on.get(pin, 0.0)
        if magic < LEAST_SHARE_OF_COX * own:
            raise ExtractionError(
                "%s: Magic gives the spiral net %s %s to %s, below %d %% of the spiral metal's own %s, "
                "so the spiral's fringe capacitance has been lost in the whole layout"
                % (cell, pin, femto(magic), ground, round(100 * LEAST_SHARE_OF_COX), femto(own)))

    lines = []
    for entry in body:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        element, key = entry
        if isinstance(key, frozenset):
            first, second = sorted(key)
            magic, own, where = magic_between[key], own_between[key], "between %s and %s" % (first, second)
        else:
            first, second = key, ground
            magic, own, where = magic_on[key], own_on[key], "from %s to %s" % (key, ground)
        rest = magic - own
        if rest < -PRINTED * own:
            lines.append("* Magic gives %s %s, less than the spiral metal's own %s, so none of it remains"
                         % (femto(magic), where, femto(own)))
            continue
        lines.append("* Magic gives %s %s, of which the spiral metal's own %s is left out"
                     % (femto(magic), where, femto(own)))
        if rest > PRINTED * own:
            lines.append("%s %s %s %s" % (element, first, second, femto(rest)))

    # each spiral with its substrate branch
    for name, values, pins, (cox, csi, rsi), own in ends:
        geometry = "w=%s s=%s d=%s nr_r=%s" % (values["w"], values["s"], values["d"], values["nr_r"])
        lines.append("* %s %s: Magic gives the spiral alone LA %s and LB %s to the substrate and %s between them, "
                     "the model's Cox is %s a side" % (name, geometry, femto(own["LA"]), femto(own["LB"]),
                                                       femto(own["pair"]), femto(cox)))
        lines.append("x%s %s %s %s inductor2 %s postsim=1" % (name, pins[0], pins[1], ground, geometry))
        for side, pin in zip(("LA", "LB"), pins):
            inner = "%s_%s_sub" % (name, side)
            if inner in used:
                raise ExtractionError("%s: the node %s of spiral %s's substrate branch is already a net" % (cell, inner, name))
            lines.append("Cox%s_%s %s %s %s" % (name, side, pin, inner, femto(cox)))
            lines.append("Csi%s_%s %s %s %s" % (name, side, inner, ground, femto(csi)))
            lines.append("Rsi%s_%s %s %s %.6g" % (name, side, inner, ground, rsi))
    for first, second in shorts:
        lines.append("Vshort_%s_%s %s %s 0" % (first, second, first, second))

    # Metal that Magic finds on no device (such as an untied guard ring) has only capacitors,
    # and ngspice's operating point fails on it, so it gets 1e15 ohm to ground as the
    # command's own extraction gives it.
    held, touched = set(ports) | {"0"}, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() == "C":
            touched += words[1:3]
        else:
            held.update(word for word in words[1:] if "=" not in word)
    floating = sorted(set(touched) - held)
    for number, name in enumerate(floating):
        lines.append("Rfloat%d %s 0 1e15" % (number, name))

    header = [
        "* %s, written by %s from Magic's extraction of its cut layout" % (cell, command),
        ".subckt %s %s" % (cell, " ".join(ports)),
    ]
    return "\n".join(header + lines + [".ends %s" % cell, ""])


def main(argv):
    if len(argv) != 5:
        sys.stderr.write(__doc__)
        return 2
    cell, schematic, folder, out = argv[1:]
    try:
        text = build(cell, schematic, folder, command=" ".join(["python3", "layout/pex_netlist.py"] + argv[1:]))
    except ExtractionError as error:
        sys.stderr.write("pex_netlist: %s\n" % error)
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
