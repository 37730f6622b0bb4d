"""Resistance and inductance of the qaf block's wires, taken from the drawn layout.

The metal of every net outside its devices (spirals, cap_cmim plates, Metal1 of the
rppd heads) is cut out of the GDS, split into connected pieces through the vias, and
each piece gets its contacts: via cuts or abutting metal where it meets a device, and the
pin shape under a port's label. boa_phase.drawn then solves the DC current of every
branch and sums the exact partial inductances of the drawn cells. The floorplan only
names the branches and tells which contact is which terminal. Metal that joins two nets
of the floorplan is written as drawn: each net keeps its own branches on the shared
piece, and a wire of kind short runs between the nearest contacts of the two nets.

    $PYTHON_EXE layout/wire_inductance.py GDS CELL OUT.json (--schematic FILE | --topology FILE) [--stack ITF]
"""
import argparse
import json
import math
import os
import sys

import klayout.db as db
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "src"))
from boa_phase.sg13g2 import drawn  # noqa: E402

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
VIAS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
        "TopVia2": (133, 0)}
# Metal1 belongs to the devices (the rppd heads), every other metal may carry wires
WIRE_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
PIN_DATATYPE, TEXT_DATATYPE = 2, 25
MIM = (36, 0)
# cap_cmim: the Metal5 bottom plate reaches this far beyond the MIM, the TopMetal1 top plate stays inside it
PLATE_MARGIN = 0.6
SPIRAL_LABEL = (63, 0)
SPIRAL_PIN_TEXT = (27, 25)
SPIRAL_METALS = ("TopMetal1", "TopMetal2")
# a terminal's contact lies within this distance (um) of the floorplan's terminal
TOLERANCE = 15.0
# contact pieces on one device polygon further apart than this (um) are two contacts
CLUSTER = 2.0
# grid of the wires: extra lines across slanted edges, and the largest cell
WIRE_PITCH, WIRE_CELL, WIRE_SPACING = 0.5, 1.25, 0.1
# a spiral only couples to the wires, so a coarser grid serves
SPIRAL_PITCH, SPIRAL_SPACING = 2.0, 0.5
STACK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "parasitics", "itf",
                     "sg13g2_typ.itf")


def fail(message):
    raise drawn.DrawnError(message)


# topology from the floorplan

def floorplan_topology(schematic):
    """Nets, terminals, junctions and branches of the floorplan drawn from the schematic's sizes."""
    from boa_phase.sg13g2 import floorplan
    plan = floorplan.place(drawn.schematic_geometry(schematic))
    nets = {}
    for net, members in floorplan.NETS.items():
        wires = [wire for wire in plan.wires if wire.net == net]
        ends = {}
        for wire in wires:
            for end in (wire.start, wire.end):
                ends[end] = ends.get(end, 0) + 1
        inner = {end for end, count in ends.items() if count == 2 and end in plan.junctions}
        branches, used = [], set()
        for wire in wires:
            if wire.name in used or (wire.start in inner and wire.end in inner):
                continue
            start, end = (wire.end, wire.start) if wire.start in inner else (wire.start, wire.end)
            used.add(wire.name)
            while end in inner:
                following = [w for w in wires if w.name not in used and end in (w.start, w.end)]
                if len(following) != 1:
                    fail("the floorplan's net %s does not form a chain at %s" % (net, end))
                used.add(following[0].name)
                end = following[0].end if following[0].start == end else following[0].start
            branches.append((wire.name, start, end))
        terminals = {}
        for member in members:
            place = plan.terminals.get(member) or plan.pins.get(member)
            terminals[member] = (place.x, place.y)
        junctions = {end: plan.junctions[end] for end, count in ends.items() if count >= 3}
        nets[net] = {"terminals": terminals, "pins": [m for m in members if m in plan.pins],
                     "junctions": junctions, "branches": branches}
    spirals = {name: (plan.devices[name].x, plan.devices[name].y) for name in ("LP", "LN")}
    return {"nets": nets, "spirals": spirals}


def read_topology(path):
    try:
        with open(path) as handle:
            topology = json.load(handle)
    except OSError as error:
        fail("%s: %s" % (path, error.strerror))
    except json.JSONDecodeError as error:
        fail("%s: %s" % (path, error))
    if not isinstance(topology, dict) or not isinstance(topology.get("nets"), dict):
        fail("%s: no nets" % path)
    for net, entry in topology["nets"].items():
        for key in ("terminals", "pins", "junctions", "branches"):
            if key not in entry:
                fail("%s: net %s has no %s" % (path, net, key))
        entry["branches"] = [tuple(branch) for branch in entry["branches"]]
    topology.setdefault("spirals", {})
    return topology


# the drawn layout

def _rings(polygon, dbu):
    polygon = polygon.to_dtype(dbu)
    rings = [[(p.x, p.y) for p in polygon.each_point_hull()]]
    for hole in range(polygon.holes()):
        rings.append([(p.x, p.y) for p in polygon.each_point_hole(hole)])
    return rings


class Drawn:
    def __init__(self, gds, cell):
        if not os.path.isfile(gds):
            fail("%s: no such file" % gds)
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except RuntimeError as error:
            fail("%s: %s" % (gds, error))
        self.top = self.layout.cell(cell)
        if self.top is None:
            fail("%s holds no cell %s" % (gds, cell))
        self.dbu = self.layout.dbu

    def region(self, pair):
        index = self.layout.find_layer(pair[0], pair[1])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def cuts(self, pair):
        index = self.layout.find_layer(pair[0], pair[1])
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def texts(self, pair):
        index = self.layout.find_layer(pair[0], pair[1])
        found = []
        if index is not None:
            iterator = self.top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    point = iterator.trans() * shape.text.trans * db.Point()
                    found.append((shape.text.string, point.x * self.dbu, point.y * self.dbu))
                iterator.next()
        return found

    def spirals(self):
        """Every inductor2 instance: its cell's metal, vias and pins, placed in the top cell."""
        found = []
        label_layer = self.layout.find_layer(*SPIRAL_LABEL)
        if label_layer is None:
            return found
        iterator = db.RecursiveInstanceIterator(self.layout, self.top)
        while not iterator.at_end():
            cell = iterator.inst_cell()
            texts = [s.text.string for s in cell.shapes(label_layer).each() if s.is_text()]
            if any("turns=" in text for text in texts):
                trans = iterator.trans() * iterator.inst_trans()
                metal = {}
                for name in SPIRAL_METALS:
                    index = self.layout.find_layer(*METALS[name])
                    metal[name] = (db.Region(cell.begin_shapes_rec(index)).merged().transformed(trans)
                                   if index is not None else db.Region())
                index = self.layout.find_layer(*VIAS["TopVia2"])
                vias = db.Region(cell.begin_shapes_rec(index)).transformed(trans) if index is not None else db.Region()
                pins = {}
                text_index = self.layout.find_layer(*SPIRAL_PIN_TEXT)
                for shape in (cell.shapes(text_index).each() if text_index is not None else []):
                    if shape.is_text() and shape.text.string in ("LA", "LB"):
                        point = shape.text.trans * db.Point()
                        for name in SPIRAL_METALS:
                            pin_index = self.layout.find_layer(METALS[name][0], PIN_DATATYPE)
                            for box in (cell.shapes(pin_index).each() if pin_index is not None else []):
                                if box.bbox().contains(point):
                                    placed = box.polygon.transformed(trans).bbox().to_dtype(self.dbu)
                                    pins[shape.text.string] = (name, (placed.left, placed.bottom, placed.right,
                                                                      placed.top))
                if set(pins) != {"LA", "LB"}:
                    fail("spiral %s has no pin shapes under its LA and LB texts" % cell.name)
                origin = trans * db.Point()
                found.append({"cell": cell.name, "origin": (origin.x * self.dbu, origin.y * self.dbu),
                              "metal": metal, "vias": vias, "pins": pins})
            iterator.next()
        return found


def _centres(region, dbu):
    return np.array([[(p.bbox().center().x) * dbu, (p.bbox().center().y) * dbu] for p in region.each()]).reshape(-1, 2)


def _locate(polygons, boxes, point):
    """Index of the polygon holding the point, or -1."""
    x, y = point
    candidates = np.flatnonzero((boxes[:, 0] <= x) & (x <= boxes[:, 2]) & (boxes[:, 1] <= y) & (y <= boxes[:, 3]))
    for index in candidates:
        if polygons[index].inside(db.DPoint(x, y)):
            return int(index)
    return -1


class Layer:
    def __init__(self, region, dbu):
        self.region = region
        self.polygons = [polygon.to_dtype(dbu) for polygon in region.each()]
        self.boxes = np.array([[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top]
                               for p in self.polygons]).reshape(-1, 4)

    def locate(self, point):
        return _locate(self.polygons, self.boxes, point) if self.polygons else -1


def pieces_of(drawn_layout, spiral_list):
    """Wire metal per layer, device metal per layer, and the pieces of the wires joined through their vias."""
    dbu = drawn_layout.dbu
    all_metal = {name: drawn_layout.region(pair) for name, pair in METALS.items()}
    device = {name: db.Region() for name in METALS}
    device["Metal1"] = all_metal["Metal1"].dup()
    for spiral in spiral_list:
        for name, region in spiral["metal"].items():
            device[name] += region
    mim = drawn_layout.region(MIM)
    device["TopMetal1"] += all_metal["TopMetal1"] & mim
    device["Metal5"] += all_metal["Metal5"] & mim.sized(int(round(PLATE_MARGIN / dbu)))
    device = {name: region.merged() for name, region in device.items()}
    wires = {name: Layer((all_metal[name] - device[name]).merged(), dbu) for name in WIRE_METALS}
    devices = {name: Layer(region, dbu) for name, region in device.items()}

    # union of wire polygons through the via cuts between two wire layers
    keys = [(name, index) for name in WIRE_METALS for index in range(len(wires[name].polygons))]
    parent = {key: key for key in keys}

    def root(key):
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    stack_vias = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
                  "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"),
                  "TopVia2": ("TopMetal1", "TopMetal2")}
    links, touches = [], []
    for via, (lower, upper) in stack_vias.items():
        centres = _centres(drawn_layout.cuts(VIAS[via]), dbu)
        for centre in centres:
            found = {}
            for name in (lower, upper):
                if name in wires:
                    index = wires[name].locate(centre)
                    if index >= 0:
                        found[name] = ("wire", index)
                        continue
                index = devices[name].locate(centre)
                if index >= 0:
                    found[name] = ("device", index)
            if len(found) != 2:
                continue
            (a_name, (a_kind, a_index)), (b_name, (b_kind, b_index)) = found.items()
            if a_kind == b_kind == "wire":
                ra, rb = root((a_name, a_index)), root((b_name, b_index))
                if ra != rb:
                    parent[ra] = rb
                links.append((via, (a_name, a_index), centre))
            elif {a_kind, b_kind} == {"wire", "device"}:
                wire_name, wire_index = (a_name, a_index) if a_kind == "wire" else (b_name, b_index)
                device_name, device_index = (b_name, b_index) if a_kind == "wire" else (a_name, a_index)
                touches.append(("cuts", wire_name, wire_index, device_name, device_index, centre))
    # device metal touching wire metal on its own layer
    grow = int(round(0.01 / dbu))
    for name in WIRE_METALS:
        for index, polygon in enumerate(wires[name].region.each()):
            near = db.Region(polygon).sized(grow)
            for device_index, device_polygon in enumerate(devices[name].region.each()):
                if not (near & db.Region(device_polygon)).is_empty():
                    touches.append(("abut", name, index, name, device_index, None))

    groups = {}
    for key in keys:
        groups.setdefault(root(key), []).append(key)
    pieces = []
    for members in groups.values():
        member_set = set(members)
        polygons = {}
        for name, index in members:
            polygons.setdefault(name, []).append(_rings(list(wires[name].region.each())[index], dbu))
        cuts = {}
        for via, (name, index), centre in links:
            if (name, index) in member_set:
                cuts.setdefault(via, []).append(centre)
        contacts = [touch for touch in touches if (touch[1], touch[2]) in member_set]
        pieces.append({"members": member_set, "polygons": polygons, "cuts": cuts, "touches": contacts})
    return pieces, wires, devices


def contact_clusters(piece, devices, dbu):
    """The piece's contacts with devices, grouped by device polygon and split where pieces lie apart."""
    clusters = []
    by_device = {}
    for kind, wire_name, wire_index, device_name, device_index, centre in piece["touches"]:
        by_device.setdefault((kind, wire_name, device_name, device_index), []).append(centre)
    for (kind, wire_name, device_name, device_index), centres in by_device.items():
        if kind == "cuts":
            points = np.array(centres)
            groups = []
            for point in points:
                joined = [g for g in groups if np.min(np.hypot(*(np.array(g) - point).T)) <= CLUSTER]
                merged = [point] + [p for g in joined for p in g]
                groups = [g for g in groups if not any(g is j for j in joined)] + [merged]
            for group in groups:
                group = np.array(group)
                clusters.append({"kind": "cuts", "layer": wire_name, "device_layer": device_name,
                                 "centres": group, "centre": tuple(group.mean(axis=0))})
        else:
            polygon = list(devices[device_name].region.each())[device_index]
            # only the part of the device near the piece matters
            box = db.Box()
            for name, polygons in piece["polygons"].items():
                for rings in polygons:
                    for x, y in rings[0]:
                        box += db.Point(int(round(x / dbu)), int(round(y / dbu)))
            window = db.Region(box.enlarged(int(round(2.0 / dbu)), int(round(2.0 / dbu))))
            near = db.Region(polygon) & window
            rings = [_rings(p, dbu) for p in near.each()]
            wire_near = db.Region()
            for rings_wire in piece["polygons"].get(wire_name, []):
                wire_near += db.Region(db.DPolygon([db.DPoint(x, y) for x, y in rings_wire[0]]).to_itype(dbu))
            touching = (wire_near.sized(int(round(0.01 / dbu))) & near).bbox().to_dtype(dbu)
            clusters.append({"kind": "abut", "layer": wire_name, "device_layer": device_name, "polygons": rings,
                             "centre": (touching.center().x, touching.center().y)})
    return clusters


def build_nets(gds, cell, topology, stack):
    layout = Drawn(gds, cell)
    dbu = layout.dbu
    spiral_list = layout.spirals()
    pieces, wires, devices = pieces_of(layout, spiral_list)
    labels = []
    for name in WIRE_METALS:
        for text, x, y in layout.texts((METALS[name][0], TEXT_DATATYPE)):
            labels.append((text, name, x, y))
    pin_shapes = {name: layout.region((METALS[name][0], PIN_DATATYPE)) for name in WIRE_METALS}

    clusters = [contact_clusters(piece, devices, dbu) for piece in pieces]
    found, report = [], []
    taken = set()
    for net_name, entry in topology["nets"].items():
        contacts, homes, centres = [], {}, {}
        for terminal, hint in entry["terminals"].items():
            if terminal in entry["pins"]:
                labelled = [(name, x, y) for text, name, x, y in labels if text == terminal]
                if len(labelled) != 1:
                    fail("pin %s is labelled %d times on the wire metals, not once" % (terminal, len(labelled)))
                layer_name, x, y = labelled[0]
                index = wires[layer_name].locate((x, y))
                if index < 0:
                    fail("the label of pin %s lies on no wire metal of %s" % (terminal, layer_name))
                home = [p for p, piece in enumerate(pieces) if (layer_name, index) in piece["members"]][0]
                box = None
                for shape in pin_shapes[layer_name].each():
                    if shape.bbox().contains(db.Point(int(round(x / dbu)), int(round(y / dbu)))):
                        box = shape.bbox().to_dtype(dbu)
                if box is None:
                    fail("pin %s has no pin shape under its label" % terminal)
                contacts.append(drawn.Contact(terminal, "pin", layer_name,
                                              box=(box.left, box.bottom, box.right, box.top)))
                homes[terminal] = home
                centres[terminal] = (box.center().x, box.center().y)
                continue
            best = None
            for p, piece_clusters in enumerate(clusters):
                for c, cluster in enumerate(piece_clusters):
                    distance = math.hypot(cluster["centre"][0] - hint[0], cluster["centre"][1] - hint[1])
                    if best is None or distance < best[0]:
                        best = (distance, p, c)
            if best is None or best[0] > TOLERANCE:
                fail("terminal %s of net %s has no contact within %g um of (%g, %g)"
                     % (terminal, net_name, TOLERANCE, hint[0], hint[1]))
            _, p, c = best
            if (p, c) in taken:
                fail("terminal %s of net %s takes a contact that another terminal took" % (terminal, net_name))
            taken.add((p, c))
            cluster = clusters[p][c]
            contacts.append(drawn.Contact(terminal, cluster["kind"], cluster["layer"],
                                          device_layer=cluster["device_layer"], centres=cluster.get("centres"),
                                          polygons=cluster.get("polygons", [])))
            homes[terminal] = p
            centres[terminal] = cluster["centre"]
            report.append((net_name, terminal, cluster["centre"], hint))
        if len(set(homes.values())) != 1:
            parts = {}
            for terminal, home in homes.items():
                parts.setdefault(home, []).append(terminal)
            fail("net %s is open: its terminals lie on %d separate pieces of metal (%s)"
                 % (net_name, len(parts), " | ".join(", ".join(names) for names in parts.values())))
        found.append((net_name, entry, contacts, centres, next(iter(homes.values()))))

    # nets that share a piece of metal are shorted where drawn
    sharing = {}
    for net_name, _, _, _, home in found:
        sharing.setdefault(home, []).append(net_name)
    for home, names in sharing.items():
        untaken = [c for c, cluster in enumerate(clusters[home]) if (home, c) not in taken]
        if untaken:
            where = ", ".join("(%.2f, %.2f)" % clusters[home][c]["centre"] for c in untaken)
            fail("net %s meets a device at %s, where the floorplan has no terminal" % (" and ".join(names), where))

    nets = []
    for net_name, entry, contacts, _, home in found:
        piece = pieces[home]
        grid = drawn.Piece(net_name, piece["polygons"], piece["cuts"], stack, pitch=WIRE_PITCH, max_cell=WIRE_CELL,
                           contacts=contacts, spacing=WIRE_SPACING)
        junction = ""
        if entry["junctions"]:
            if len(entry["junctions"]) != 1:
                fail("net %s has %d junctions; the extraction takes one" % (net_name, len(entry["junctions"])))
            junction = next(iter(entry["junctions"]))
        nets.append(drawn.Net(net_name, grid, contacts, list(entry["branches"]), junction))
    shorts = {}
    for home, names in sharing.items():
        if len(names) > 1:
            for net_name, grid_net in shorted(home, [item for item in found if item[0] in names], pieces, stack):
                nets.append(grid_net)
                shorts[grid_net.name] = net_name

    # spirals, named by the floorplan's origins
    for name, origin in topology["spirals"].items():
        nearest = min(spiral_list, key=lambda s: math.hypot(s["origin"][0] - origin[0], s["origin"][1] - origin[1]),
                      default=None)
        if nearest is None or math.hypot(nearest["origin"][0] - origin[0], nearest["origin"][1] - origin[1]) > TOLERANCE:
            fail("spiral %s has no inductor2 within %g um of (%g, %g)" % (name, TOLERANCE, origin[0], origin[1]))
        polygons = {metal: [_rings(p, dbu) for p in region.each()] for metal, region in nearest["metal"].items()
                    if not region.is_empty()}
        contacts = [drawn.Contact(pin, "pin", layer, box=box) for pin, (layer, box) in sorted(nearest["pins"].items())]
        grid = drawn.Piece(name, polygons, {"TopVia2": _centres(nearest["vias"], dbu)}, stack, pitch=SPIRAL_PITCH,
                           contacts=contacts, spacing=SPIRAL_SPACING)
        nets.append(drawn.Net(name, grid, contacts, [(name, "LA", "LB")], mutual_only=True))
    return nets, report, shorts


def shorted(home, members, pieces, stack):
    """A branch through the shared metal for every short, from the contact of one net to the
    nearest contact of another, so that the nets are joined as drawn."""
    joined = {net_name: net_name for net_name, _, _, _, _ in members}

    def root(name):
        while joined[name] != name:
            name = joined[name]
        return name

    pairs = []
    for a, (first, _, first_contacts, first_centres, _) in enumerate(members):
        for second, _, second_contacts, second_centres, _ in members[a + 1:]:
            for one in first_contacts:
                for other in second_contacts:
                    (x1, y1), (x2, y2) = first_centres[one.name], second_centres[other.name]
                    pairs.append((math.hypot(x2 - x1, y2 - y1), first, one, second, other))
    pairs.sort(key=lambda pair: pair[0])
    piece = pieces[home]
    for _, first, one, second, other in pairs:
        if root(first) == root(second):
            continue
        joined[root(first)] = root(second)
        name = "short.%s.%s" % (first, second)
        grid = drawn.Piece(name, piece["polygons"], piece["cuts"], stack, pitch=WIRE_PITCH, max_cell=WIRE_CELL,
                           contacts=[one, other], spacing=WIRE_SPACING)
        yield (first, second), drawn.Net(name, grid, [one, other], [(name, one.name, other.name)])


def extract(gds, cell, topology, stack_path=STACK):
    stack = drawn.read_stack(stack_path)
    nets, report, shorts = build_nets(gds, cell, topology, stack)
    flows, matrix = drawn.extract(nets)
    inductors = []
    for net, _, net_flows, ends in flows:
        for flow in net_flows:
            kind = "spiral" if net.mutual_only else "short" if net.name in shorts else "wire"
            inductors.append({"name": flow.name, "net": net.name, "start": flow.start, "end": flow.end, "kind": kind,
                              "r_dc": flow.resistance_dc, "r_ac": flow.resistance_ac, "length": flow.length,
                              "parts": flow.parts, "r_other": flow.resistance_other})
            if kind == "short":
                inductors[-1]["nets"] = list(shorts[net.name])
        if net.junction:
            cells, weights = ends[net.junction][1], ends[net.junction][2]
            x, y = drawn.centroid(net.piece, cells, weights)
            report.append((net.name, net.junction, (x, y), topology["nets"][net.name]["junctions"][net.junction]))
    return {"cell": cell, "gds": gds, "unit": "ohm and henry",
            "inductors": inductors, "matrix": [[None if math.isnan(v) else v for v in row] for row in matrix],
            "places": [{"net": net, "node": node, "drawn": list(drawn_at), "floorplan": list(hint)}
                       for net, node, drawn_at, hint in report]}


def main(argv):
    parser = argparse.ArgumentParser(description="Resistance and inductance of the wires from the drawn layout.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--schematic")
    source.add_argument("--topology")
    parser.add_argument("--stack", default=STACK)
    arguments = parser.parse_args(argv[1:])
    try:
        topology = (floorplan_topology(arguments.schematic) if arguments.schematic
                    else read_topology(arguments.topology))
        result = extract(arguments.gds, arguments.cell, topology, arguments.stack)
    except (drawn.DrawnError, ValueError) as error:
        sys.stderr.write("wire_inductance: %s\n" % error)
        return 1
    for index, entry in enumerate(result["inductors"]):
        if entry["kind"] == "short":
            sys.stderr.write("wire_inductance: drawn metal shorts net %s to net %s, written as a wire from %s to %s "
                             "of %.4g ohm and %.4g pH\n" % (*entry["nets"], entry["start"], entry["end"], entry["r_dc"],
                                                             result["matrix"][index][index] * 1e12))
    # the generator on the first line, as in every file we write
    command = " ".join(["layout/wire_inductance.py"] + argv[1:])
    with open(arguments.out, "w") as handle:
        handle.write('{"generated by": %s,\n%s' % (json.dumps(command), json.dumps(result, indent=1)[2:]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
