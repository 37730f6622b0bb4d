"""The qaf block as a device-level network, for the SG13G2 sizing.

A candidate is a drawn geometry of ring_hybrid's devices: two spirals (w, d and turns,
s fixed), the rppd of R and Raux and the two cap_cmim, each resistor and capacitor
chosen by its value and drawn by the geometry rule of `devices`. The floorplan places
them and routes the wires; every element becomes its device equivalent at each corner of
the corner table, every wire R and L in series with half its C at each end, and the two
spirals are coupled by the factor of their drawn segments. The mna solver ranks the
candidates on the worst figures over all corners, with the block's area as a figure.
"""
import functools
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from pymoo.core.problem import Problem

from boa_phase.network import batchrun, figures, mna, topology
from boa_phase.network.topology import Element, Topology
from boa_phase.sg13g2 import devices, floorplan, inductor, partial

TOPOLOGY = "ring_hybrid"
SPACE = 2.1
AREA_LIMIT = 250000.0
# the area given to a candidate whose layout cannot be drawn: 4000 times the limit, so it never passes
UNDRAWABLE_AREA = 1e9
# the least capacitance of a layout element of the network, F
LEAST_CAPACITANCE = 1e-21

# search variables: name, scale, low, high
VARIABLES = (
    # below 20 ohm an rppd with a 2 um body is wider than 30 um
    ("R", "log", 20.0, 500.0),
    ("Raux", "log", 20.0, 200.0),
    ("C1", "log", 20e-15, 1e-12),
    ("C2", "log", 20e-15, 1e-12),
    ("L1_w", "linear", 2.0, 16.0),
    ("L1_d", "log", 20.0, 250.0),
    ("L1_turns", "whole", 1, 3),
    ("L2_w", "linear", 2.0, 16.0),
    ("L2_d", "log", 20.0, 250.0),
    ("L2_turns", "whole", 1, 3),
)
NAMES = tuple(name for name, *_ in VARIABLES)

# the elements of ring_hybrid and what draws them
SPIRALS = {"LP": "L1", "LN": "L2"}
RESISTORS = {"RP": "R", "RN": "R", "RAUXP": "Raux", "RAUXN": "Raux"}
CAPACITORS = {"CP": "C2", "CN": "C1"}


def snap(value, grid):
    return np.round(np.asarray(value, dtype=float) / grid) * grid


def geometry(variables, table=None):
    """Drawn geometry (um) of every element for arrays of the search variables.

    Spirals keep s = 2.1 um, w on the label's 0.1 um grid and d on its 0.01 um grid, and d
    grows to the PCell's minimum where it falls below it. A width at which the PCell's crossover
    vias break the kit's TV2.c (7.8 and 11.7 um with two turns or more) moves up to the next step. rppd and cap_cmim come from
    their values by the rules of `devices`, on the 0.01 um grid.
    """
    result = {}
    for name in ("R", "Raux"):
        w, l = devices.rppd_from_resistance(np.atleast_1d(np.asarray(variables[name], dtype=float)), table=table)
        result[name] = (np.atleast_1d(w), np.atleast_1d(l))
    for name in ("C1", "C2"):
        side = np.atleast_1d(devices.cmim_from_capacitance(np.atleast_1d(np.asarray(variables[name], dtype=float)),
                                                           table=table))
        result[name] = (side, side)
    for name in ("L1", "L2"):
        w = snap(np.atleast_1d(variables[name + "_w"]), 0.1)
        turns = np.clip(np.round(np.atleast_1d(variables[name + "_turns"])), 1, 3).astype(int)
        # a width at which the PCell's crossover vias break TV2.c moves one step up the grid
        broken = np.array([not inductor.crossover_clean(float(wi), int(n)) for wi, n in zip(w, turns)], dtype=bool)
        w = np.round(np.where(broken, w + 0.1, w), 1)
        least = np.array([inductor.minimum_diameter(float(wi), SPACE, int(n)) for wi, n in zip(w, turns)])
        d = np.maximum(snap(np.atleast_1d(variables[name + "_d"]), 0.01), np.ceil(least / 0.01 - 1e-6) * 0.01)
        result[name] = (w, np.full(w.shape, SPACE), np.round(d, 2), turns)
    return result


def element_geometry(shared, index):
    """The floorplan's geometry dict (um) of one candidate, by element name."""
    one = {}
    for element, name in SPIRALS.items():
        w, s, d, n = shared[name]
        one[element] = (float(w[index]), float(s[index]), float(d[index]), int(n[index]))
    for element, name in list(RESISTORS.items()) + list(CAPACITORS.items()):
        w, l = shared[name]
        one[element] = (float(w[index]), float(l[index]))
    return one


# the network

def _node(name):
    return name.replace(".", "_")


def merged_wires(plan):
    """The floorplan's wires with every chain through a junction of exactly two wires joined into one.

    Returns (name, a, b, parts) with parts a tuple of (index into plan.wires, forward), forward
    True where that wire's path runs from the a side to the b side.
    """
    ends = {}
    for index, wire in enumerate(plan.wires):
        for end in (wire.start, wire.end):
            ends.setdefault(end, []).append(index)
    inner = {end for end, wires in ends.items() if len(wires) == 2 and end in plan.junctions}
    used, result = set(), []
    for index, wire in enumerate(plan.wires):
        if index in used or (wire.start in inner and wire.end in inner):
            continue
        # walk from an outer end through the inner junctions
        if wire.start in inner:
            a, b, forward = wire.end, wire.start, False
        else:
            a, b, forward = wire.start, wire.end, True
        parts = [(index, forward)]
        used.add(index)
        while b in inner:
            following = [i for i in ends[b] if i not in used]
            if len(following) != 1:
                raise ValueError("the wires of net %s do not form a chain at %s" % (wire.net, b))
            nxt = plan.wires[following[0]]
            used.add(following[0])
            forward = nxt.start == b
            parts.append((following[0], forward))
            b = nxt.end if forward else nxt.start
        result.append((wire.name, a, b, tuple(parts)))
    if len(used) != len(plan.wires):
        raise ValueError("the wires %s are in no chain" % sorted(set(range(len(plan.wires))) - used))
    return result


def structure(plan):
    """The device-level network of ring_hybrid on this floorplan, as a Topology whose every element has its own
    value name, and the merged wires."""
    elements = []

    def add(name, kind, a, b):
        elements.append(Element(name, kind, a, b, name))

    for name in SPIRALS:
        la, lb = _node(name + ".LA"), _node(name + ".LB")
        add("RS_" + name, "R", la, name + "_mid")
        add("L_" + name, "L", name + "_mid", lb)
        add("CS_" + name, "C", la, lb)
        for side, end in (("A", la), ("B", lb)):
            add("COX%s_%s" % (side, name), "C", end, "%s_sub%s" % (name, side.lower()))
            add("CSI%s_%s" % (side, name), "C", "%s_sub%s" % (name, side.lower()), "0")
            add("RSI%s_%s" % (side, name), "R", "%s_sub%s" % (name, side.lower()), "0")
    for name in RESISTORS:
        add("R_" + name, "R", _node(name + ".1"), _node(name + ".2"))
        add("CE1_" + name, "C", _node(name + ".1"), "0")
        add("CE2_" + name, "C", _node(name + ".2"), "0")
    for name in CAPACITORS:
        add("RS_" + name, "R", _node(name + ".top"), name + "_mid")
        add("C_" + name, "C", name + "_mid", _node(name + ".bottom"))
        add("CB_" + name, "C", _node(name + ".bottom"), "0")
    # the metal of the via stacks and the rppd heads, to the substrate, and across each rppd
    for key in sorted(plan.terminals):
        add("CT_" + _node(key), "C", _node(key), "0")
    for name in RESISTORS:
        add("CF_" + name, "C", _node(name + ".1"), _node(name + ".2"))
    wires = merged_wires(plan)
    for name, a, b, _ in wires:
        tag = _node(name)
        add("RW_" + tag, "R", _node(a), "w_" + tag)
        add("LW_" + tag, "L", "w_" + tag, _node(b))
        add("CWA_" + tag, "C", _node(a), "0")
        add("CWB_" + tag, "C", _node(b), "0")

    # every inductor coupled to every other: the spirals and the wires
    inductors = inductor_names(wires)
    for i, first in enumerate(inductors):
        for second in inductors[i + 1:]:
            name = "K_%s_%s" % (first[2:] if first.startswith("L_") else first[3:],
                                second[2:] if second.startswith("L_") else second[3:])
            elements.append(Element(name, "K", first, second, name))

    # overlap of two nets where their wires cross on different metals, between the wires' middles
    merged_of = {plan.wires[index].name: entry[0] for entry in wires for index, _ in entry[3]}
    for number, crossing in enumerate(plan.crossings):
        add("CX%d" % number, "C", "w_" + _node(merged_of[crossing.under]), "w_" + _node(merged_of[crossing.over]))
    return Topology("qaf_devices", "ring_hybrid on SG13G2 devices", tuple(elements), {}), wires


def inductor_names(wires):
    return ["L_LP", "L_LN"] + ["LW_" + _node(name) for name, *_ in wires]


# TopMetal2 over TopMetal1 in Magic's extraction rules: area, and the sides of each over the other (aF)
OVERLAP_TM2_TM1 = 12.965
SIDE_TM2_ON_TM1 = 44.735
SIDE_TM1_UNDER_TM2 = 33.071
WIRE_LAYER = {"metal7": "TM2", "metal6": "TM1"}


def crossing_capacitance(plan, crossing):
    """The capacitance of two crossing wires of different metals, from their overlap and the sides across it (F)."""
    wires = {wire.name: wire for wire in plan.wires}
    under, over = wires[crossing.under], wires[crossing.over]

    def direction(wire):
        (x0, y0), (x1, y1) = min(((a, b) for a, b in zip(wire.path, wire.path[1:])),
                                 key=lambda pair: math.hypot(pair[0][0] - crossing.x, pair[0][1] - crossing.y)
                                 + math.hypot(pair[1][0] - crossing.x, pair[1][1] - crossing.y))
        length = math.hypot(x1 - x0, y1 - y0)
        return (x1 - x0) / length, (y1 - y0) / length

    (ax, ay), (bx, by) = direction(under), direction(over)
    sine = abs(ax * by - ay * bx)
    if sine < 1e-6:
        raise ValueError("the wires %s and %s run parallel where they cross" % (crossing.under, crossing.over))
    across_under, across_over = over.width / sine, under.width / sine
    return (OVERLAP_TM2_TM1 * under.width * over.width / sine + SIDE_TM2_ON_TM1 * 2 * across_over
            + SIDE_TM1_UNDER_TM2 * 2 * across_under) * 1e-18


# Centre heights (um) of the metals below TopMetal2's centre, from the kit's typical interconnect
# technology file: each conductor sits at the bottom of the dielectric listed above it
METAL_DEPTH = {"metal7": 0.0, "metal6": -5.3, "metal5": -7.395, "metal4": -8.425, "metal3": -9.455,
               "metal2": -10.485, "metal1": -11.44}


def _vertical(x, y, top, bottom, box):
    """A vertical piece (um) down a stack from the centre of metal top to that of metal bottom, with the
    stack's box as its section."""
    return ((x, y, METAL_DEPTH[top]), (x, y, METAL_DEPTH[bottom]), box[2] - box[0], box[3] - box[1], "via")


def wire_segments(plan, wires, stacks=None):
    """The drawn pieces of every merged wire, each along its current from a to b, and which wire owns each.

    A wire that changes metal on its way drops through a via there, and one that ends on a device's via
    stack runs down (or up) that stack to its lowest metal, as a vertical piece with the stack's section.
    stacks {node: Stack} are the floorplan's via stacks; None leaves the stacks out.
    """
    stacks = stacks or {}
    pieces, owner = [], []

    def down(node, layer, point):
        stack = stacks.get(node)
        if stack is None:
            return None
        metals = [(name, box) for name, box in stack.shapes if name in METAL_DEPTH]
        lowest, box = metals[0]
        if lowest == layer:
            return None
        return _vertical(point[0], point[1], layer, lowest, metals[-1][1])

    for number, (_, a, b, parts) in enumerate(wires):
        chain = []
        for index, forward in parts:
            wire = plan.wires[index]
            points = list(wire.path) if forward else list(reversed(wire.path))
            for (x0, y0), (x1, y1) in zip(points, points[1:]):
                if math.hypot(x1 - x0, y1 - y0) > 1e-9:
                    chain.append(((x0, y0, METAL_DEPTH[wire.layer]), (x1, y1, METAL_DEPTH[wire.layer]), wire.width,
                                  partial.DRAWN_THICKNESS[WIRE_LAYER[wire.layer]] * 1e6, WIRE_LAYER[wire.layer]))
        # a via where the chain changes metal
        joined = []
        for piece in chain:
            if joined and abs(joined[-1][1][2] - piece[0][2]) > 1e-9:
                x, y = piece[0][0], piece[0][1]
                joined.append(((x, y, joined[-1][1][2]), (x, y, piece[0][2]), piece[2], piece[2], "via"))
            joined.append(piece)
        first_layer = plan.wires[parts[0][0]].layer
        last_layer = plan.wires[parts[-1][0]].layer
        start = down(a, first_layer, joined[0][0])
        if start is not None:
            (x, y, top), (_, _, bottom), width, thickness, layer = start
            joined.insert(0, ((x, y, bottom), (x, y, top), width, thickness, layer))
        end = down(b, last_layer, joined[-1][1])
        if end is not None:
            joined.append(end)
        pieces += joined
        owner += [number] * len(joined)
    start = np.array([(p[0][0], p[0][1], p[0][2]) for p in pieces]) * 1e-6
    end = np.array([(p[1][0], p[1][1], p[1][2]) for p in pieces]) * 1e-6
    segments = partial.Segments(start, end, np.array([p[2] for p in pieces]) * 1e-6,
                                np.array([p[3] for p in pieces]) * 1e-6,
                                tuple(p[4] for p in pieces), tuple("wire" for _ in pieces))
    return segments, np.array(owner)


def inductance_matrix(plan, geometry_of_one, wires):
    """Partial inductances (H) among the two spirals and the merged wires, in the order of inductor_names.

    The spirals' own inductances are left at zero: the network takes their model's Ls.
    """
    lp, ln = geometry_of_one["LP"], geometry_of_one["LN"]
    spirals = [partial.segments(g[0] * 1e-6, g[1] * 1e-6, g[2] * 1e-6, g[3], placement=plan.spirals[name])
               for name, g in (("LP", lp), ("LN", ln))]
    try:
        stacks = {stack.node: stack for stack in floorplan.via_stacks(plan)}
    except ValueError:
        stacks = {}
    pieces, owner = wire_segments(plan, wires, stacks)
    count = len(wires)
    by_wire = np.zeros((count, len(owner)))
    by_wire[owner, np.arange(len(owner))] = 1.0
    matrix = np.zeros((count + 2, count + 2))
    matrix[2:, 2:] = by_wire @ partial.partial_matrix(pieces, pieces) @ by_wire.T
    for column, spiral in enumerate(spirals):
        coupling_to_wires = by_wire @ partial.partial_matrix(pieces, spiral).sum(axis=1)
        matrix[2:, column] = matrix[column, 2:] = coupling_to_wires
    matrix[0, 1] = matrix[1, 0] = partial.far_mutual(spirals[0], spirals[1])
    return matrix


@functools.lru_cache(maxsize=1 << 14)
def _self_inductance(w, s, d, turns):
    return partial.partial_inductance(w * 1e-6, s * 1e-6, d * 1e-6, turns)


# candidates

@dataclass
class Candidates:
    """Everything the network of a set of candidates needs, each array (candidates, corners)."""
    variables: dict
    shared: dict
    plans: list
    network: Topology
    wires: list
    values: dict
    area: np.ndarray
    k: np.ndarray
    table: object
    series: dict = None     # value name -> the via stacks' resistance in it (candidates, corners)


def _wire_signature(wires):
    return [(name, a, b) for name, a, b, _ in wires]


def build(variables, table):
    """Geometry, floorplan and device equivalents of every candidate of the search variables (arrays)."""
    variables = {name: np.atleast_1d(np.asarray(variables[name], dtype=float)) for name in NAMES}
    count = {array.size for array in variables.values()}
    if len(count) != 1:
        raise ValueError("the search variables have unequal lengths %s" % sorted(count))
    count = count.pop()
    shared = geometry(variables, table)

    plans, areas = [], np.empty(count)
    for index in range(count):
        plan = floorplan.place(element_geometry(shared, index))
        plans.append(plan)
        areas[index] = plan.area
    network, wires = structure(plans[0])
    signature = _wire_signature(wires)
    for plan in plans[1:]:
        if _wire_signature(merged_wires(plan)) != signature:
            raise ValueError("the floorplans of the candidates do not share one wiring")
    matrices = np.array([inductance_matrix(plan, element_geometry(shared, index), wires)
                         for index, plan in enumerate(plans)])

    corners = len(table.corners)
    values = {}
    for element, name in SPIRALS.items():
        w, s, d, turns = shared[name]
        spiral = devices.spiral_values(w, s, d, turns, table)
        values["RS_" + element], values["L_" + element], values["CS_" + element] = spiral["rs"], spiral["ls"], spiral["cs"]
        for side in ("A", "B"):
            values["COX%s_%s" % (side, element)] = spiral["cox"]
            values["CSI%s_%s" % (side, element)] = spiral["csi"]
            values["RSI%s_%s" % (side, element)] = spiral["rsi"]
    for element, name in RESISTORS.items():
        resistor = devices.rppd_values(*shared[name], table)
        values["R_" + element] = resistor["r"]
        values["CE1_" + element] = values["CE2_" + element] = resistor["c_end"]
    for element, name in CAPACITORS.items():
        capacitor = devices.cmim_values(*shared[name], table)
        values["RS_" + element], values["C_" + element] = capacitor["r"], capacitor["c"]
        values["CB_" + element] = capacitor["c_bottom"]
    # the via stacks that join each device to its wires, in series with the device; a candidate whose
    # stacks cannot be drawn (a via area that holds no cut) takes an area far past the limit, which its
    # constraint then refuses
    stacks, stack_series, metal = [], {}, []
    for index, plan in enumerate(plans):
        try:
            stacks.append(floorplan.terminal_stack_resistance(plan))
            metal.append(floorplan.terminal_capacitance(plan))
        except ValueError:
            stacks.append({})
            metal.append(({key: 0.0 for key in plan.terminals}, {name: 0.0 for name in RESISTORS}))
            areas[index] = UNDRAWABLE_AREA
    # a terminal on its wire's own metal has no stack; its element keeps 1 zF, as the network takes no zero
    for key in plans[0].terminals:
        values["CT_" + _node(key)] = np.maximum([to_ground[key] for to_ground, _ in metal], LEAST_CAPACITANCE)[:, None]
    for name in RESISTORS:
        values["CF_" + name] = np.maximum([across[name] for _, across in metal], LEAST_CAPACITANCE)[:, None]
    for element in list(SPIRALS) + list(RESISTORS) + list(CAPACITORS):
        series = (np.array([sum(value for key, value in found.items() if key.partition(".")[0] == element)
                            for found in stacks])[:, None] * table.column("stack_r_scale")[None, :])
        key = ("R_" if element in RESISTORS else "RS_") + element
        values[key] = values[key] + series
        stack_series[key] = series
    wire_scale = table.column("wire_l_scale")
    junction_r = []
    for plan in plans:
        try:
            junction_r.append(floorplan.junction_stack_resistance(plan))
        except ValueError:
            junction_r.append({})
    for number, (name, _, _, parts) in enumerate(wires):
        tag = _node(name)
        total = dict(r=np.zeros((count, corners)), c=np.zeros((count, corners)))
        # the vias where the wire changes metal on its way, with the terminal stacks' corner scale
        inner = [plans[0].wires[index].end if forward else plans[0].wires[index].start for index, forward in parts[:-1]]
        total["r"] = total["r"] + (np.array([sum(found.get(node, 0.0) for node in inner) for found in junction_r])[:, None]
                                   * table.column("stack_r_scale")[None, :])
        for part, _ in parts:
            lengths = np.array([plan.wires[part].length for plan in plans])
            widths = np.array([plan.wires[part].width for plan in plans])
            layer = plans[0].wires[part].layer
            piece = devices.wire_values(lengths, widths, layer, table)
            for key in total:
                total[key] = total[key] + piece[key]
        values["RW_" + tag] = total["r"]
        values["LW_" + tag] = matrices[:, 2 + number, 2 + number][:, None] * wire_scale[None, :]
        values["CWA_" + tag] = values["CWB_" + tag] = total["c"] / 2
    for number, crossing in enumerate(plans[0].crossings):
        values["CX%d" % number] = np.array([crossing_capacitance(plan, plan.crossings[number]) for plan in plans])[:, None]

    # coupling factors: the partial mutuals over the inductances the network takes, wires moved by their corner
    names = inductor_names(wires)
    inductance = [values[name] for name in names]
    for element in network.elements:
        if element.kind != "K":
            continue
        i, j = names.index(element.a), names.index(element.b)
        # a wire's mutuals move with its own inductance at the wire corners
        scale = wire_scale if max(i, j) >= 2 else np.ones(corners)
        values[element.value] = matrices[:, i, j][:, None] * scale[None, :] / np.sqrt(inductance[i] * inductance[j])
    factors = values["K_LP_LN"][:, 0]
    values = {name: np.broadcast_to(np.asarray(value, dtype=float), (count, corners)).copy()
              for name, value in values.items()}
    network.check_values({name: value.ravel() for name, value in values.items()})
    return Candidates(variables, shared, plans, network, wires, values, areas, factors, table, stack_series)


def corner_figures(candidates, freqs, load, centre=figures.CENTRE, values=None):
    """Figures of every candidate at every corner, each array (candidates, corners)."""
    values = candidates.values if values is None else values
    count, corners = next(iter(values.values())).shape
    flat = {name: value.ravel() for name, value in values.items()}
    voi, voq = mna.voi_voq(candidates.network, flat, freqs, load)
    table = figures.figures(freqs, voi, voq, centre=centre)
    return {key: np.asarray(value).reshape(count, corners) for key, value in table.items()}


def worst(table):
    """Worst phase error and gain error, and least mean gain, over the corners."""
    return dict(phase_error_deg=table["phase_error_deg"].max(axis=1), gain_error=table["gain_error"].max(axis=1),
                gain_mean=table["gain_mean"].min(axis=1))


# faults and variants of a set of candidates, as changed values

def raux_shorted(candidates, ohms=1e-3):
    """A metal bar across both Raux: their rppd in parallel with a short, end capacitances kept."""
    values = dict(candidates.values)
    for element in ("RAUXP", "RAUXN"):
        values["R_" + element] = np.full_like(values["R_" + element], ohms)
    return values


def cmim_halved(candidates, element):
    """One cap_cmim drawn at half its area (half its length), the rest as it is."""
    if element not in CAPACITORS:
        raise ValueError("%s is no cap_cmim of the block (%s)" % (element, ", ".join(CAPACITORS)))
    w, l = candidates.shared[CAPACITORS[element]]
    capacitor = devices.cmim_values(w, snap(l / 2, 0.01), candidates.table)
    values = dict(candidates.values)
    values["C_" + element], values["CB_" + element] = capacitor["c"], capacitor["c_bottom"]
    return values


def partial_spirals(candidates):
    """Every spiral at its partial-inductance sum in place of the current sheet, every mutual inductance kept."""
    values = dict(candidates.values)
    ratio = {}
    for element, name in SPIRALS.items():
        w, s, d, turns = candidates.shared[name]
        sums = np.array([_self_inductance(float(a), float(b), float(c), int(n)) for a, b, c, n in zip(w, s, d, turns)])
        new = np.repeat(sums[:, None], values["L_" + element].shape[1], axis=1)
        ratio["L_" + element] = new / values["L_" + element]
        values["L_" + element] = new
    for element in candidates.network.elements:
        if element.kind == "K":
            for name in (element.a, element.b):
                if name in ratio:
                    values[element.value] = values[element.value] / np.sqrt(ratio[name])
    return values


# the search

def search_grid(freqs, centre):
    """Every fifth point of the band, with both ends and the gain frequency: the grid the search ranks on."""
    freqs = np.asarray(freqs, dtype=float)
    keep = set(range(0, freqs.size, 5)) | {freqs.size - 1} | set(figures.on_grid(freqs, centre).tolist())
    return freqs[sorted(keep)]


class BlockProblem(Problem):
    """The block's search variables (log10 for values and the spirals' diameters, plain for widths and turns),
    with the objectives worst over every corner and the area as a fourth column."""

    def __init__(self, table, freqs, load, centre, constraints):
        self.table = table
        self.freqs = np.asarray(freqs, dtype=float)
        self.load = load
        self.centre = centre
        self.constraints = dict(constraints)
        self.names = NAMES
        self.limits = {name: (low, high) for name, _, low, high in VARIABLES}
        self.scales = {name: scale for name, scale, _, _ in VARIABLES}
        self.evaluated = 0
        self.cache = {}
        low = [math.log10(a) if self.scales[n] == "log" else a for n, _, a, _ in VARIABLES]
        high = [math.log10(b) if self.scales[n] == "log" else b for n, _, _, b in VARIABLES]
        super().__init__(n_var=len(NAMES), n_obj=3, n_ieq_constr=len(self.constraints),
                         xl=np.array(low, dtype=float), xu=np.array(high, dtype=float), elementwise=False)

    def values(self, x):
        x = np.clip(np.atleast_2d(x), self.xl, self.xu)
        result = {}
        for i, name in enumerate(NAMES):
            column = 10.0 ** x[:, i] if self.scales[name] == "log" else x[:, i]
            if self.scales[name] == "whole":
                column = np.round(column)
            result[name] = np.clip(column, *self.limits[name])
        return result

    def encode(self, values):
        x = [math.log10(values[name]) if self.scales[name] == "log" else values[name] for name in NAMES]
        return np.clip(np.array(x, dtype=float), self.xl, self.xu)

    def objectives(self, x):
        x = np.atleast_2d(x)
        candidates = build(self.values(x), self.table)
        table = worst(corner_figures(candidates, self.freqs, self.load, self.centre))
        rows = np.column_stack([table["phase_error_deg"], table["gain_error"], -table["gain_mean"], candidates.area])
        self.evaluated += len(x)
        for point, row in zip(x, rows):
            self.cache[np.asarray(point, dtype=float).tobytes()] = row
        return rows

    def objectives_of(self, population):
        return np.array([self.cache[np.asarray(point, dtype=float).tobytes()] for point in population.get("X")])

    def _evaluate(self, x, out, *args, **kwargs):
        from boa_phase.search.optimize import _violation
        rows = self.objectives(x)
        out["F"] = rows[:, :3]
        if self.constraints:
            out["G"] = _violation(self.constraints, rows)


# the design point in full

@dataclass
class Evaluated:
    """One point on the full band: its geometry, the figures at every corner, and the faults and variants."""
    point: object
    candidates: Candidates
    corners: dict           # corner name -> figures
    worst: dict
    faults: dict            # name -> worst figures over every corner
    faults_specification: dict  # name -> worst figures over the specification's corners
    k: float
    area: float


def evaluate(point, table, freqs, load, centre):
    """A reported point again on the full band, at every corner, with its faults and the partial inductance."""
    candidates = build({name: [point.values[name]] for name in NAMES}, table)
    table_figures = corner_figures(candidates, freqs, load, centre)
    corners = {name: {key: float(value[0, j]) for key, value in table_figures.items()}
               for j, name in enumerate(table.names)}
    variants = {"raux_short": raux_shorted(candidates), "cmim_halved_CP": cmim_halved(candidates, "CP"),
                "cmim_halved_CN": cmim_halved(candidates, "CN"), "partial_inductance": partial_spirals(candidates)}
    specification = len(devices.corners(table.limits))
    faults, faults_specification = {}, {}
    for name, values in variants.items():
        changed = corner_figures(candidates, freqs, load, centre, values)
        faults[name] = {key: float(value[0]) for key, value in worst(changed).items()}
        faults_specification[name] = {key: float(value[0]) for key, value in
                                      worst({k: v[:, :specification] for k, v in changed.items()}).items()}
    whole = {key: float(value[0]) for key, value in worst(table_figures).items()}
    whole["area_um2"] = float(candidates.area[0])
    return Evaluated(point, candidates, corners, whole, faults, faults_specification, float(candidates.k[0]),
                     float(candidates.area[0]))


def point_values(evaluated, corner=0):
    """The device-level network's values of the point at one corner, as plain floats."""
    return {name: float(value[0, corner]) for name, value in evaluated.candidates.values.items()}


def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError("%r cannot go into a sizing file" % value)
    return repr(value)


def write_sizing(evaluated, path, command, problem):
    """designs/qaf.sizing.toml: the problem, the search variables, the drawn geometry and the figures."""
    command = str(command)
    if not command.strip() or "\n" in command:
        raise ValueError("the command %r is not one line" % command)
    shared = evaluated.candidates.shared
    band, load = problem["band"], problem["load"]
    lines = ["# generated by %s" % command, "",
             'topology = "%s"' % TOPOLOGY, 'elements = "sg13g2"', 'kit = "%s"' % devices.spice.KIT, "", "[band]",
             "start = %s" % _number(band["start"]), "stop = %s" % _number(band["stop"]),
             "points = %d" % band["points"], "centre = %s" % _number(band["centre"]), "", "[load]"]
    if "capacitance" in load:
        lines.append("capacitance = %s" % _number(load["capacitance"]))
    else:
        lines += ['touchstone = %s' % json.dumps(str(load["touchstone"])), 'port = %s' % json.dumps(load["port"])]
    lines += ["", "# the search variables"]
    lines += ["[variables]"] + ["%s = %s" % (name, _number(evaluated.point.values[name])) for name in NAMES]
    lines += ["", "# drawn geometry in um: inductor2 (L1 is LP, L2 is LN), rppd with b = 0, cap_cmim"]
    for name in ("L1", "L2"):
        w, s, d, turns = (array[0] for array in shared[name])
        lines += ["[geometry.%s]" % name, "w = %s" % _number(w), "s = %s" % _number(s), "d = %s" % _number(d),
                  "nr_r = %d" % int(turns), ""]
    for name in ("R", "Raux", "C1", "C2"):
        w, l = (array[0] for array in shared[name])
        lines += ["[geometry.%s]" % name, "w = %s" % _number(w), "l = %s" % _number(l), ""]
    lines += ["# worst over every corner of the corner table, on the full band", "[figures]"]
    lines += ["%s = %s" % (key, _number(evaluated.worst[key])) for key in ("phase_error_deg", "gain_error", "gain_mean",
                                                                          "area_um2")]
    lines += ["coupling = %s" % _number(evaluated.k)]
    for name, row in evaluated.corners.items():
        lines += ["", "[corners.%s]" % name] + ["%s = %s" % (key, _number(value)) for key, value in row.items()]
    for name, row in evaluated.faults.items():
        lines += ["", "[faults.%s]" % name] + ["%s = %s" % (key, _number(value)) for key, value in row.items()]
    text = "\n".join(lines) + "\n"
    tomllib.loads(text)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)


def read_sizing(path):
    """The problem, search variables, stated worst figures and stated corner figures of a block sizing."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError("%s: unreadable sizing file (%s)" % (path, error))
    for key in ("topology", "elements", "band", "load", "variables", "geometry", "figures", "corners"):
        if key not in data:
            raise ValueError("%s: %s is missing" % (path, key))
    for key in ("band", "load", "variables", "geometry", "figures", "corners"):
        if not isinstance(data[key], dict):
            raise ValueError("%s: %s is not a table" % (path, key))
    if data["topology"] != TOPOLOGY or data["elements"] != "sg13g2":
        raise ValueError("%s: a block sizing is ring_hybrid on sg13g2, not %s on %s"
                         % (path, data["topology"], data["elements"]))
    missing = [name for name in NAMES if name not in data["variables"]]
    if missing:
        raise ValueError("%s: [variables] misses %s" % (path, ", ".join(missing)))
    missing = [key for key in ("phase_error_deg", "gain_error", "gain_mean") if key not in data["figures"]]
    if missing:
        raise ValueError("%s: [figures] misses %s" % (path, ", ".join(missing)))
    for table, keys in (("variables", NAMES), ("figures", data["figures"])):
        for key in keys:
            value = data[table][key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError("%s: %s.%s = %r is not a number" % (path, table, key, value))
    problem = dict(elements="sg13g2", band=data["band"], load=data["load"])
    return problem, {name: float(data["variables"][name]) for name in NAMES}, data["figures"], data["corners"]


# the kit's view of a point, and the reference of its device equivalents

def kit_subcircuit(shared, index=0, name="qaf"):
    """The block as the kit's devices, exactly as the schematic draws it: the cap_cmim's MINUS (Metal5) on the input."""
    def spiral(element, a, b):
        w, s, d, n = (array[index] for array in shared[SPIRALS[element]])
        return "x%s %s %s vss inductor2 w=%gu s=%gu d=%gu nr_r=%d" % (element, a, b, w, s, d, int(n))

    def rppd(element, a, b):
        w, l = (array[index] for array in shared[RESISTORS[element]])
        return "X%s %s %s vss rppd w=%gu l=%gu b=0" % (element, a, b, w, l)

    def cmim(element, top, bottom):
        w, l = (array[index] for array in shared[CAPACITORS[element]])
        return "X%s %s %s cap_cmim w=%gu l=%gu" % (element, top, bottom, w, l)

    lines = [".subckt %s inp inn ip in qp qn vss" % name,
             spiral("LP", "inp", "q1_p"), rppd("RP", "q1_p", "ip"), cmim("CP", "ip", "inn"), rppd("RAUXP", "q1_p", "qp"),
             spiral("LN", "inn", "q1_n"), rppd("RN", "q1_n", "in"), cmim("CN", "in", "inp"), rppd("RAUXN", "q1_n", "qn"),
             ".ends %s" % name]
    return "\n".join(lines) + "\n"


# the inputs sit at vdd/2 as in the ac bench, because the rppd's resistance moves a little with its bias
KIT_DECK = """qaf of kit devices at the typical corner, 27 C, inputs at vdd/2
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.include {model}
{subcircuit}
xdut inp inn ip in qp qn 0 qaf
vinp inp 0 dc 0.6 ac 0.5
vinn inn 0 dc 0.6 ac -0.5
{loads}
.control
set num_threads=1
set numdgt=15
set wr_vecnames
ac lin {points} {start} {stop}
let voi = v(ip) - v(in)
let voq = v(qp) - v(qn)
wrdata kit.txt voi voq
.endc
.end
"""


def kit_voltages(shared, freqs, load, folder, model="first"):
    """VOI and VOQ of the kit's devices at typical, from ngspice, with the spiral library of the model."""
    from boa_phase.network import netlist, spice
    points, start, stop = netlist.sweep(freqs)
    if isinstance(load, (int, float)):
        loads = "\n".join("cl%s %s 0 %s" % (pin, pin, netlist.number(load)) for pin in ("ip", "in", "qp", "qn"))
    else:
        loads = load.subcircuit("pinload") + "\n".join("xl%s %s pinload" % (pin, pin) for pin in ("ip", "in", "qp", "qn"))
    deck = KIT_DECK.format(models=spice.kit_models(), model=devices.LIBRARIES[model].resolve(),
                           subcircuit=kit_subcircuit(shared), loads=loads, points=points,
                           start=netlist.number(start), stop=netlist.number(stop))
    spice.run(deck, folder)
    vectors = spice.read_wrdata(Path(folder) / "kit.txt", ["voi", "voq"], freqs)
    return vectors["voi"], vectors["voq"]


def device_network(candidates):
    """The device equivalents joined directly on their nets, with no wire and no coupling: the schematic's network."""
    node_of = {}
    for net, terminals in floorplan.NETS.items():
        for terminal in terminals:
            node_of[_node(terminal)] = net
    elements = []
    for element in candidates.network.elements:
        if element.kind == "K" or element.name.startswith(("RW_", "LW_", "CWA_", "CWB_", "CX", "CT_", "CF_")):
            continue
        elements.append(Element(element.name, element.kind, node_of.get(element.a, element.a),
                                node_of.get(element.b, element.b), element.value))
    return Topology("qaf_schematic_devices", "ring_hybrid devices without wires", tuple(elements), {})


def device_values(candidates, network):
    """The values of the device network, (candidates, corners): the via stacks taken out, as the kit's devices
    are joined directly on the schematic."""
    values = {element.value: candidates.values[element.value].copy() for element in network.elements}
    for key, series in (candidates.series or {}).items():
        values[key] = values[key] - series
    return values


def corner_index(table, corner):
    if corner not in table.names:
        raise ValueError("the corner table has no corner %r" % corner)
    return table.names.index(corner)


def reference_check(evaluated, freqs, load, centre, folder, corner="typical"):
    """The scikit-rf reference of the device equivalents against ngspice on the kit's devices, at typical."""
    from boa_phase.network import rfreference
    index = corner_index(evaluated.candidates.table, corner)
    network = device_network(evaluated.candidates)
    values = {name: float(value[0, index]) for name, value in device_values(evaluated.candidates, network).items()}
    admittance = load if isinstance(load, (int, float)) else load.admittance(freqs)
    reference = rfreference.figures(network, values, freqs, admittance, centre=centre)
    voi, voq = kit_voltages(evaluated.candidates.shared, freqs, load, folder, evaluated.candidates.table.model)
    kit = {key: float(value) for key, value in figures.figures(freqs, voi, voq, centre=centre).items()}
    return reference, kit


def wired_check(evaluated, freqs, load, centre, folder, corner="typical"):
    """ngspice and the scikit-rf reference on the network whose figures the sizing states (devices, wires, via
    stacks and every coupling) at one corner, ngspice from the same deck as the sizing's own run."""
    from boa_phase.network import rfreference, spice
    network = evaluated.candidates.network
    values = point_values(evaluated, corner_index(evaluated.candidates.table, corner))
    voi, voq = batchrun.run_batch(network, [values], freqs, load, folder, workers=1)
    simulated = {key: float(value[0]) for key, value in figures.figures(freqs, voi, voq, centre=centre).items()}
    admittance = load if isinstance(load, (int, float)) else load.admittance(freqs)
    reference = rfreference.figures(network, values, freqs, admittance, centre=centre)
    return simulated, reference


# sizing

@dataclass
class Sized:
    result: object          # the search, on the search grid
    points: list            # every reported point again on the full band
    evaluated: Evaluated    # the design point
    ngspice: dict           # corner name -> ngspice figures of the same network
    reference: dict         # the scikit-rf reference of the device equivalents at typical
    kit: dict               # ngspice on the kit's devices at typical
    schematic: dict         # corner name -> mna figures of the devices with no wire and no coupling
    table: object
    freqs: np.ndarray       # the full band
    load: object            # on the full band: a capacitance or an admittance


PHASE_TOLERANCE = 0.05
RELATIVE_TOLERANCE = 1e-3
REFERENCE_PHASE = 0.5
REFERENCE_RELATIVE = 0.01


def differences(first, second, phase, relative):
    """The figures on which two sets differ beyond the tolerances (gain error relative to 0.001 at least)."""
    wrong = []
    for key in ("phase_error_deg", "gain_error", "gain_mean"):
        a, b = first[key], second[key]
        limit = phase if key == "phase_error_deg" else relative * max(abs(b), 1e-3 if key == "gain_error" else 0.0)
        if not abs(a - b) <= limit:
            wrong.append(key)
    return wrong


def size(case, evaluations, seed, folder, progress=print, model="first"):
    """The block's search, its design point and every check of it; raises where any check fails.

    model is the spiral and wire model of the corner table, "first" or "fitted".
    """
    from boa_phase.search import optimize
    from boa_phase.network import spice

    folder = Path(folder)
    table = devices.corner_table(folder / "corner_table", limits=case.limits, model=model)
    grid = search_grid(case.freqs, case.centre)
    if case.capacitance is not None:
        search_load = full_load = spice_load = case.capacitance
    else:
        search_load, full_load, spice_load = case.load.admittance(grid), case.load.admittance(case.freqs), case.load
    constraints = dict(optimize.limit_constraints(), area_max=optimize.limits_with_margin()["area_um2"])
    problem = BlockProblem(table, grid, search_load, case.centre, constraints)
    result = optimize.search(topology.get(TOPOLOGY), grid, search_load, evaluations=evaluations, seed=seed,
                             problem=problem, centre=case.centre, progress=progress)

    # every reported point again on the full band, then the design point among them
    points = optimize.all_points(result)
    candidates = build({name: [p.values[name] for p in points] for name in NAMES}, table)
    whole = worst(corner_figures(candidates, case.freqs, full_load, case.centre))
    full = [optimize.Point(p.values, dict(phase_error_deg=float(whole["phase_error_deg"][i]),
                                          gain_error=float(whole["gain_error"][i]),
                                          gain_mean=float(whole["gain_mean"][i]),
                                          area_um2=float(candidates.area[i])))
            for i, p in enumerate(points)]
    again = optimize.Result(result.topology, case.freqs, full_load, result.seed, result.evaluations, full, [], [],
                            constraints=constraints, centre=case.centre)
    point = optimize.design_point(again, stretch=True)
    evaluated = evaluate(point, table, case.freqs, full_load, case.centre)

    # ngspice on the same network at every corner
    rows = [point_values(evaluated, j) for j in range(len(table.names))]
    voi, voq = batchrun.run_batch(evaluated.candidates.network, rows, case.freqs, spice_load, folder / "confirm")
    simulated = figures.figures(case.freqs, voi, voq, centre=case.centre)
    ngspice = {}
    for j, name in enumerate(table.names):
        ngspice[name] = {key: float(value[j]) for key, value in simulated.items()}
        wrong = differences(ngspice[name], evaluated.corners[name], PHASE_TOLERANCE, RELATIVE_TOLERANCE)
        if wrong:
            raise ValueError("the block at %s: ngspice and the nodal solver differ in %s (%s against %s)"
                             % (name, ", ".join(wrong), ngspice[name], evaluated.corners[name]))

    # the reference of the device equivalents against the kit's devices
    reference, kit = reference_check(evaluated, case.freqs, spice_load, case.centre, folder / "kit")
    wrong = differences(reference, kit, REFERENCE_PHASE, REFERENCE_RELATIVE)
    if wrong:
        raise ValueError("the block at typical: the scikit-rf reference and ngspice on the kit's devices differ in "
                         "%s (%s against %s)" % (", ".join(wrong), reference, kit))

    # the schematic's network: the same devices with no wire and no coupling
    bare = device_network(evaluated.candidates)
    flat = {name: value.ravel() for name, value in device_values(evaluated.candidates, bare).items()}
    voi, voq = mna.voi_voq(bare, flat, case.freqs, full_load)
    table_bare = figures.figures(case.freqs, voi, voq, centre=case.centre)
    schematic = {name: {key: float(value[j]) for key, value in table_bare.items()}
                 for j, name in enumerate(table.names)}

    optimize.write_front(result, folder / "front.csv", folder / "front.png")
    return Sized(result, full, evaluated, ngspice, reference, kit, schematic, table, case.freqs, full_load)
