"""Adds the drawn wires to our extracted netlist: every wire's R and L between the device
terminals and its net's junction, and a K between every two inductors.

The devices of the extracted netlist are matched to the schematic's by kind, size and
port nets, so that each device terminal gets the node of its own wire end. The netlist
is written as drawn, so that a layout fault reaches the simulation: a device drawn at
another size is matched by kind and nets alone and keeps its drawn size, and two nets
shorted by drawn metal (one net in Magic's netlist) are joined by the wire of kind short
that layout/wire_inductance.py found between them. Both are reported on stderr. Each spiral is
written out as the model's elements (Rs, an explicit L with the model's Ls, Cs and the
substrate branch) instead of an inductor2 with postsim=1, because the model has no
postsim value that leaves its Ls out, and the explicit L is what the K elements couple.
Magic's capacitances of a net sit at its junction, or at its pin where it has none.
Every wire's R moves with temperature, and an rppd written with postsim=1 gets back the
contact resistance of each head, which the kit's model then leaves to the extraction.
With --model fitted the spirals (their substrate branch included) and the wires' R take the
model fitted to our field solutions (models/em/fit.toml) instead of the first one.

    python3 layout/pex_wired.py CELL SCHEMATIC EXTRACTED DRAWN.json OUT [--model first|fitted] [--fit FILE]
"""
import argparse
import json
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "src"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pex_netlist  # noqa: E402
from boa_phase.sg13g2 import drawn  # noqa: E402
from boa_phase.sg13g2.inductor import (FIT, MODELS, TM2_SHEET, TM2_TC, TM2_THICKNESS, element_values,  # noqa: E402
                                       load_fit, skin_temperature_coefficient)

PIN_ORDER = {"inductor2": ("LA", "LB", "sub"), "rppd": ("1", "2", "bulk"), "cap_cmim": ("top", "bottom")}
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([unmpf]?)$")
# two sizes are the same device within this share
SIZE_TOLERANCE = 0.01
# the kit's rppd contact (rqrc, ohm m, and tc1rc), which its model drops under postsim=1
RPPD_CONTACT = 4.5e-6
RPPD_CONTACT_TC = -950e-6
# a drawn branch is mostly TopMetal2, so its stacks and heads take that metal's skin-corrected coefficient
WIRE_TC = skin_temperature_coefficient(TM2_SHEET, TM2_THICKNESS, TM2_TC)


class WiringError(Exception):
    pass


def read_lines(path):
    try:
        return pex_netlist.read_lines(path)
    except pex_netlist.ExtractionError as error:
        raise WiringError(str(error))


def number(text, where):
    match = NUMBER.match(text)
    if match is None:
        raise WiringError("%s: unreadable value %s" % (where, text))
    return float(match.group(1)) * SCALE[match.group(2)]


def device(words, where):
    """(kind, nodes, sizes) of an instance line of a kit device, sizes in metres."""
    plain = [word for word in words[1:] if "=" not in word]
    kind = plain[-1]
    if kind not in PIN_ORDER:
        return None
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            values[key] = text
    keys = ("w", "s", "d", "nr_r") if kind == "inductor2" else ("w", "l")
    try:
        sizes = tuple(number(values[key], where) for key in keys)
    except KeyError as error:
        raise WiringError("%s: %s has no %s" % (where, words[0], error))
    return kind, plain[:-1], sizes


def subcircuit(path, cell):
    """Ports and body lines of one .subckt."""
    lines = read_lines(path)
    ports, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if inside and words and words[0].lower() == ".ends":
            return ports, body
        if inside and line and not line.startswith("*"):
            body.append(line)
    raise WiringError("%s: no complete .subckt %s" % (path, cell))


def same_size(first, second):
    return len(first) == len(second) and all(
        abs(a - b) <= SIZE_TOLERANCE * max(abs(a), abs(b)) for a, b in zip(first, second))


def size_text(kind, sizes):
    keys = ("w", "s", "d", "nr_r") if kind == "inductor2" else ("w", "l")
    return " ".join("%s=%g" % (key, value) if key == "nr_r" else "%s=%gu" % (key, round(value * 1e6, 6))
                    for key, value in zip(keys, sizes))


def match_devices(schematic, extracted, ports, joined=()):
    """Schematic device of every extracted device line, with the order of its terminals, and
    the extracted net of every schematic net.

    A device is matched by kind, size and nets. One whose size matches no schematic device
    left is matched by kind and nets alone, and keeps its drawn size. Two schematic nets may
    share one extracted net only where they lie in one group of joined, the nets that drawn
    metal shorts.
    """
    wanted = {}
    for line in schematic:
        words = line.split()
        found = device(words, "schematic")
        if found:
            wanted[words[0][1:]] = found
    present = []
    for line in extracted:
        words = line.split()
        if words[0][0] in "xX":
            found = device(words, "extracted netlist")
            if found:
                present.append((words[0], found))
    if len(present) != len(wanted):
        raise WiringError("the extracted netlist holds %d kit devices and the schematic %d" % (len(present), len(wanted)))
    known = set(ports).union(*(nodes for _, nodes, _ in wanted.values()))
    group = {}
    for members in joined:
        for net in members:
            if net not in known:
                raise WiringError("a drawn short joins %s, which is no net of the schematic" % net)
        merged = set(members).union(*(group.get(net, ()) for net in members))
        for net in merged:
            group[net] = merged

    def together(first, second):
        return first == second or second in group.get(first, ())

    nets = {port: port for port in ports}

    def consistent(pairs):
        trial = dict(nets)
        for want, got in pairs:
            if trial.get(want, got) != got:
                return False
            if any(image == got and not together(other, want) for other, image in trial.items()):
                return False
            trial[want] = got
        return True

    def options_of(kind, nodes, sizes, sized):
        options = []
        for name, (want_kind, want_nodes, want_sizes) in wanted.items():
            if name in names.values() or want_kind != kind or (sized and not same_size(sizes, want_sizes)):
                continue
            orders = [list(range(len(nodes)))]
            if kind == "rppd":
                orders.append([1, 0, 2])
            for order in orders:
                pairs = [(want_nodes[i], nodes[j]) for i, j in enumerate(order)]
                # both ends of a shorted rppd on one net: either order maps its nets alike
                if consistent(pairs) and not any(other == name and set(other_pairs) == set(pairs)
                                                 for other, _, other_pairs in options):
                    options.append((name, order, pairs))
        return options

    names, orders, differ = {}, {}, []
    remaining = list(present)
    while remaining:
        progress = False
        for sized in (True, False):
            for element, (kind, nodes, sizes) in list(remaining):
                options = options_of(kind, nodes, sizes, sized)
                if len(options) == 1:
                    name, order, pairs = options[0]
                    names[element] = name
                    orders[element] = order
                    for want, got in pairs:
                        nets[want] = got
                    remaining.remove((element, (kind, nodes, sizes)))
                    progress = True
                    if not sized:
                        differ.append((element, name, kind, wanted[name][2], sizes))
                elif not options and not sized:
                    raise WiringError("the extracted %s %s matches no device of the schematic" % (kind, element))
            if progress:
                break
        if not progress:
            raise WiringError("the extracted devices %s match the schematic in more than one way"
                              % ", ".join(element for element, _ in remaining))
    return names, orders, nets, wanted, differ


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_drawn(path):
    try:
        with open(path) as handle:
            result = json.load(handle)
    except OSError as error:
        raise WiringError("%s: %s" % (path, error.strerror))
    except json.JSONDecodeError as error:
        raise WiringError("%s: %s" % (path, error))
    inductors, matrix = result.get("inductors"), result.get("matrix")
    if not isinstance(inductors, list) or not isinstance(matrix, list) or len(matrix) != len(inductors) or any(
            not isinstance(row, list) or len(row) != len(inductors) for row in matrix):
        raise WiringError("%s: no inductors with a square matrix" % path)
    for entry in inductors:
        for key in ("name", "net", "start", "end", "kind", "r_ac"):
            if key not in entry:
                raise WiringError("%s: an inductor has no %s" % (path, key))
        if entry["kind"] not in ("wire", "spiral", "short"):
            raise WiringError("%s: the inductor %s is of no known kind (%s)" % (path, entry["name"], entry["kind"]))
        if entry["kind"] == "short" and not (isinstance(entry.get("nets"), list) and len(entry["nets"]) == 2
                                             and all(isinstance(net, str) for net in entry["nets"])):
            raise WiringError("%s: the short %s does not name the two nets it joins" % (path, entry["name"]))
    return inductors, matrix


def fitted_resistance(entry, drawn_path, chosen):
    """R and tc1 of a drawn branch on the fitted model, from the parts that wire_inductance.py writes."""
    parts, other = entry.get("parts"), entry.get("r_other")
    if not isinstance(parts, list) or not parts or not isinstance(other, (int, float)):
        raise WiringError("%s: the inductor %s has no parts and r_other for the fitted model; rebuild it with "
                          "layout/wire_inductance.py" % (drawn_path, entry["name"]))
    for part in parts:
        for key in ("layer", "sheet", "thickness", "r_dc", "length"):
            if not isinstance(part, dict) or key not in part:
                raise WiringError("%s: a part of the inductor %s has no %s" % (drawn_path, entry["name"], key))
    return drawn.branch_resistance(parts, other, chosen)


def build(cell, schematic_path, extracted_path, drawn_path, command="layout/pex_wired.py", model="first", fit=None):
    """The wired netlist's text; fit names the fit file of the fitted model (models/em/fit.toml)."""
    if model not in MODELS:
        raise WiringError("model %r is none of %s" % (model, ", ".join(MODELS)))
    chosen = "first" if model == "first" else load_fit(FIT if fit is None else fit).coefficients
    ports, extracted = subcircuit(extracted_path, cell)
    schematic_ports, schematic = subcircuit(schematic_path, cell)
    if ports != schematic_ports:
        raise WiringError("the extracted ports %s are not the schematic's %s" % (ports, schematic_ports))
    inductors, matrix = read_drawn(drawn_path)
    shorts = [entry for entry in inductors if entry["kind"] == "short"]
    names, orders, nets, wanted, differ = match_devices(schematic, extracted, ports,
                                                        [entry["nets"] for entry in shorts])
    for element, name, kind, want_sizes, sizes in differ:
        sys.stderr.write("pex_wired: %s (x%s of the schematic) is drawn at %s, the schematic has %s; the netlist keeps "
                         "the drawn size\n" % (element, name, size_text(kind, sizes), size_text(kind, want_sizes)))
    for entry in shorts:
        first, second = entry["nets"]
        if nets[first] != nets[second]:
            raise WiringError("drawn metal shorts %s to %s, but the extracted netlist keeps them apart as %s and %s"
                              % (first, second, nets[first], nets[second]))

    # every drawn net's terminals and junction get their own nodes
    terminal_node, hub, ends_of = {}, {}, {}
    for entry in inductors:
        if entry["kind"] != "wire":
            continue
        net = entry["net"]
        if net not in nets:
            raise WiringError("the drawn net %s is no net of the schematic" % net)
        for end in (entry["start"], entry["end"]):
            ends_of.setdefault(net, set()).add(end)
            if end in ports:
                terminal_node[end] = end
            elif end.partition(".")[0] == net:
                # the net's junction, such as q1_p.a
                terminal_node[end] = node(end)
                hub[nets[net]] = node(end)
            else:
                terminal_node[end] = node(net + "_" + end)
    for net, ends in ends_of.items():
        if nets[net] not in hub:
            pins = sorted(end for end in ends if end in ports)
            if not pins:
                raise WiringError("the drawn net %s has neither a junction nor a pin for Magic's capacitance" % net)
            hub[nets[net]] = pins[0]
        # every device pin and port of the net is a wire end
        needed = {"%s.%s" % (name, PIN_ORDER[kind][i]) for name, (kind, nodes, _) in wanted.items()
                  for i, want in enumerate(nodes) if want == net}
        if net in ports:
            needed.add(net)
        missing = sorted(needed - ends)
        if missing:
            raise WiringError("no drawn wire of net %s ends at %s" % (net, ", ".join(missing)))
    used = {word for line in extracted for word in line.split()[1:3]}
    for made in set(terminal_node.values()) - set(ports):
        if made in used:
            raise WiringError("the node %s of a wire end is already a net of the extracted netlist" % made)

    def terminal_of(device_name, index):
        return "%s.%s" % (device_name, PIN_ORDER[wanted[device_name][0]][index])

    lines = []
    spirals = {}
    for line in extracted:
        words = line.split()
        first = words[0]
        if first[0] in "xX" and first in names:
            name = names[first]
            kind, nodes, sizes = device(words, "extracted netlist")
            # the terminal of the schematic's pin that the match put on each extracted node
            renamed = [terminal_node.get(terminal_of(name, orders[first].index(index)), got)
                       for index, got in enumerate(nodes)]
            if kind == "inductor2":
                spirals[first[1:]] = (name, renamed, sizes)
                continue
            if kind == "rppd" and "postsim=1" in words:
                # postsim=1 leaves each head's contact resistance to the extraction, and ours
                # starts at the head's Metal1, so the contact goes back in here
                for index in (0, 1):
                    head = node("%s_head%d" % (first, index + 1))
                    lines.append("Rhead_%s_%d %s %s %.6g tc1=%g" % (first, index + 1, renamed[index], head,
                                                                 RPPD_CONTACT / sizes[0], RPPD_CONTACT_TC))
                    renamed[index] = head
            lines.append(" ".join([first] + renamed + words[1 + len(nodes):]))
        elif first[0] in "Cc" and re.fullmatch(r"(Cox|Csi)L\d+_L[AB]", first):
            lines.append(("branch", words))
        elif first[0] in "Rr" and re.fullmatch(r"RsiL\d+_L[AB]", first):
            lines.append(("branch", words))
        elif first[0] in "CcRr":
            lines.append(" ".join([first] + [hub.get(word, word) for word in words[1:3]] + words[3:]))
        elif first[0] in "Vv":
            lines.append(line)
        else:
            raise WiringError("unexpected line in the extracted netlist: %s" % line)
    if len(spirals) != sum(1 for kind, _, _ in wanted.values() if kind == "inductor2"):
        raise WiringError("the extracted netlist holds %d spirals and the schematic %d"
                          % (len(spirals), sum(1 for kind, _, _ in wanted.values() if kind == "inductor2")))

    # the substrate branch of each spiral at its own terminal nodes, on the fitted model its values too
    out = []
    for entry in lines:
        if isinstance(entry, str):
            out.append(entry)
            continue
        _, words = entry
        kind, spiral, side = re.fullmatch(r"(Cox|Csi|Rsi)(L\d+)_(L[AB])", words[0]).groups()
        name, renamed, sizes = spirals[spiral]
        pin = renamed[0] if side == "LA" else renamed[1]
        if model != "first":
            w, s, d, turns = sizes
            values = element_values(w, s, d, int(round(turns)), model=chosen)
            words = words[:3] + ["%.6g" % dict(Cox=values.cox, Csi=values.csi, Rsi=values.rsi)[kind]] + words[4:]
        if kind == "Cox":
            out.append(" ".join([words[0], pin] + words[2:]))
        else:
            out.append(" ".join(words))

    # spirals written out, and the drawn wires
    inductance = {}
    for spiral, (name, renamed, sizes) in sorted(spirals.items()):
        w, s, d, turns = sizes
        values = element_values(w, s, d, int(round(turns)), model=chosen)
        hot = element_values(w, s, d, int(round(turns)), temperature=127.0, model=chosen)
        tc1 = (hot.rs / values.rs - 1) / 100.0
        middle = node("%s_mid" % name)
        label = "model's" if model == "first" else "%s model's" % model
        out.append("* %s (x%s of the schematic) written out: the %s Rs, Ls and Cs, so that its Ls can be coupled"
                   % (name, name, label))
        out.append("Rs%s %s %s %.6g tc1=%.6g" % (name, renamed[0], middle, values.rs, tc1))
        out.append("L%s %s %s %.6g" % (name, middle, renamed[1], values.ls))
        out.append("Cs%s %s %s %.6g" % (name, renamed[0], renamed[1], values.cs))
        inductance[name] = ("L" + name, values.ls)
    for entry in shorts:
        for end in (entry["start"], entry["end"]):
            if end not in terminal_node:
                raise WiringError("the drawn short %s ends at %s, where no wire of its nets ends" % (entry["name"], end))
        sys.stderr.write("pex_wired: drawn metal shorts %s to %s (one net %s in the extracted netlist), written as "
                         "Rw_%s and Lw_%s from %s to %s\n" % (*entry["nets"], nets[entry["nets"][0]],
                                                             node(entry["name"]), node(entry["name"]), entry["start"],
                                                             entry["end"]))
    index_of = {}
    for index, entry in enumerate(inductors):
        if entry["kind"] == "spiral":
            if entry["name"] not in inductance:
                raise WiringError("the drawn spiral %s is no spiral of the schematic" % entry["name"])
            index_of[entry["name"]] = index
            continue
        name = node(entry["name"])
        own = matrix[index][index]
        if not (isinstance(own, (int, float)) and own > 0 and entry["r_ac"] > 0):
            raise WiringError("the drawn wire %s has no positive R and L" % entry["name"])
        middle = "w_" + name
        resistance, coefficient = ((entry["r_ac"], WIRE_TC) if model == "first"
                                   else fitted_resistance(entry, drawn_path, chosen))
        out.append("Rw_%s %s %s %.6g tc1=%.6g" % (name, terminal_node[entry["start"]], middle, resistance, coefficient))
        out.append("Lw_%s %s %s %.6g" % (name, middle, terminal_node[entry["end"]], own))
        inductance[entry["name"]] = ("Lw_" + name, own)
        index_of[entry["name"]] = index
    missing = sorted(set(inductance) - set(index_of))
    if missing:
        raise WiringError("the drawn extraction has no currents for %s" % ", ".join(missing))

    order = sorted(index_of, key=lambda key: index_of[key])
    full = np.zeros((len(order), len(order)))
    for i, first in enumerate(order):
        for j, second in enumerate(order):
            full[i, j] = inductance[first][1] if i == j else matrix[index_of[first]][index_of[second]]
    if not np.allclose(full, full.T, rtol=1e-9, atol=0):
        raise WiringError("the drawn inductance matrix is not symmetric")
    lowest = float(np.linalg.eigvalsh(full).min())
    if lowest <= 0:
        raise WiringError("the inductance matrix with the spirals' Ls is not positive definite (least eigenvalue %g H)"
                          % lowest)
    count = 0
    for i, first in enumerate(order):
        for j in range(i + 1, len(order)):
            second = order[j]
            k = full[i, j] / math.sqrt(full[i, i] * full[j, j])
            if not abs(k) < 1:
                raise WiringError("K between %s and %s would be %g" % (first, second, k))
            count += 1
            out.append("K%d %s %s %.6g" % (count, inductance[first][0], inductance[second][0], k))

    header = ["* %s with its drawn wires, written by %s" % (cell, command)]
    if model != "first":
        header.append("* spirals and wires on the %s model, not the sign-off's" % model)
    header.append(".subckt %s %s" % (cell, " ".join(ports)))
    return "\n".join(header + out + [".ends %s" % cell, ""])


def main(argv):
    parser = argparse.ArgumentParser(prog="layout/pex_wired.py", description=__doc__.splitlines()[0])
    for name in ("cell", "schematic", "extracted", "drawn", "out"):
        parser.add_argument(name)
    parser.add_argument("--model", default="first", choices=MODELS)
    parser.add_argument("--fit", help="fit file of the fitted model (models/em/fit.toml)")
    arguments = parser.parse_args(argv[1:])
    try:
        text = build(arguments.cell, arguments.schematic, arguments.extracted, arguments.drawn,
                     command=" ".join(["python3", "layout/pex_wired.py"] + argv[1:]), model=arguments.model,
                     fit=arguments.fit)
    except (WiringError, ValueError) as error:
        sys.stderr.write("pex_wired: %s\n" % error)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
