"""Placement and wiring of the qaf block (ring_hybrid) from its device geometry, in um.

The spirals LP and LN sit side by side with their pins facing down, their keep-outs
meeting at the vertical centre line unless large windings ask for more room. Below them two tracks carry the q1 nets from the
spirals' inner pins to the centre, where they cross on a 45 degree X (q1_p under, on
TopMetal1), and a row holds each resonator's Raux, R and C on the far side of the X, with
every pin on the bottom edge. All of it is arithmetic on the geometry, and the minus half
is the mirror image of the plus half: the frame takes the larger of two unequal devices,
and only a wire that ends on the smaller one differs, by that terminal's offset. For the
layout the module adds the via stacks, the substrate tie of vss and a Tcl file of it all.
"""

import functools
import math
import numbers
from dataclasses import dataclass

from boa_phase.sg13g2.inductor import check_geometry, grid_fix, minimum_diameter, WINDING_START
from boa_phase.sg13g2.partial import pcell_rings, Placement

GRID = 0.005
ROOT2 = math.sqrt(2.0)
TOLERANCE = 1e-6

# partial.coupling puts k of two windings of outer width a, side by side at centre
# distance r, close to 0.04 (a/r)^3 (0.038 to 0.043 over the one to three turn spirals we
# ran), so spirals sit (0.045/0.01)^(1/3) a apart where that is more than a keep-out.
COUPLING_RATIO = (0.045 / 0.01) ** (1 / 3)

# layers by Magic's names, as devices.wire_values takes them: TopMetal2, TopMetal1
TM2, TM1 = "metal7", "metal6"

# construction spacing between nets and devices; DRC asks for less (TM2.b, TM1.b)
SPACE = 5.0
MIN_SPACE = {TM2: 2.0, TM1: 1.64}
WIRE_WIDTH = 5.0
# TM2.a below, metal slits above
WIRE_WIDTH_RANGE = (2.0, 20.0)

# rppd as Magic's generator draws it with its guard ring: pwell beyond the body, and
# the Metal2 of each head from the body's end
RPPD_MIN_WIDTH = 0.5
RPPD_MIN_LENGTH = 0.5
RPPD_MARGIN_X = 1.02
RPPD_MARGIN_Y = 1.45
RPPD_HEAD = (0.055, 0.425)
RPPD_HEAD_INSET = 0.07

# cap_cmim: Metal5 plate beyond the MIM, TopMetal1 top plate inside it
CMIM_MIN, CMIM_MAX = 2.0, 30.0
CMIM_BOTTOM_MARGIN = 0.6
CMIM_TOP_INSET = 0.2
CMIM_TOP_MIN = 1.64

# the rppd guard ring's contact strips, from the body's ends and sides
RING_END = (0.91, 1.07)
RING_SIDE = (0.48, 0.64)

# via stacks, as Magic paints them: every via area is inset from its metals so that the
# cut array keeps the kit's enclosures (Vn.c1 0.05 um, TV1.d 0.42 um); Magic's own border
# keeps TopVia2 0.5 um inside (TV2.c, TV2.d)
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", TM1, TM2)
VIA_INSET = {"via1": 0.045, "via2": 0.045, "via3": 0.045, "via4": 0.045, "via5": 0.32, "via6": 0.0}
# one TopVia2 of 0.9 um with 0.5 um of metal each side (TV2.a, TV2.c, TV2.d)
STACK_DEPTH = 1.9
# the substrate tie under the vss pin, TM2.a square, and its strap to the guard rings
TIE = 2.0
# Magic grows pSD 0.03 um past the diffusion, which must stay inside the outline
TIE_DIFFUSION_INSET = 0.1
TIE_CONTACT_INSET = 0.5
STRAP_WIDTH = 1.0

DEVICES = {"LP": "inductor2", "LN": "inductor2", "RP": "rppd", "RN": "rppd", "RAUXP": "rppd",
           "RAUXN": "rppd", "CP": "cap_cmim", "CN": "cap_cmim"}
NETS = {
    "inp": ("inp", "LP.LA", "CN.bottom"),
    "inn": ("inn", "LN.LA", "CP.bottom"),
    "q1_p": ("LP.LB", "RP.1", "RAUXP.1"),
    "ip": ("RP.2", "CP.top", "ip"),
    "qp": ("RAUXP.2", "qp"),
    "q1_n": ("LN.LB", "RN.1", "RAUXN.1"),
    "in": ("RN.2", "CN.top", "in"),
    "qn": ("RAUXN.2", "qn"),
}
PINS = ("inp", "inn", "ip", "in", "qp", "qn")
SUPPLY = "vss"
PAIRS = {"LP": "LN", "RP": "RN", "RAUXP": "RAUXN", "CP": "CN",
         "inp": "inn", "ip": "in", "qp": "qn", "q1_p": "q1_n"}
MIRROR = dict(PAIRS, **{value: key for key, value in PAIRS.items()})


def up(value):
    """value rounded up to the 5 nm grid."""
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def mirrored(name):
    """The name of the mirror image: LP.LA -> LN.LA, q1_p.a -> q1_n.a, inp.2 -> inn.2."""
    head, dot, tail = name.partition(".")
    return MIRROR.get(head, head) + dot + tail


# devices

@dataclass(frozen=True)
class Footprint:
    box: tuple          # (left, bottom, right, top) around the device's origin
    terminals: dict     # name -> (x, y, layer, box)


@functools.lru_cache(maxsize=4096)
def keepout(w, s, d, nr_r):
    """Keep-out box (IND and nofill octagon) of inductor2 around its origin, for w, s, d in um."""
    check_geometry(w * 1e-6, s * 1e-6, d * 1e-6, nr_r)
    width = grid_fix(w / 2) * 2
    space = grid_fix(s)
    diameter = max(grid_fix(d / 2) * 2, minimum_diameter(width, space, nr_r))
    # the PCell grows d by one turn pitch per turn, then draws the octagon 30 um out
    outer = diameter + 2 * nr_r * (space + width + 0.01) - 2 * space + 2 * WINDING_START
    outer = round(outer, 6)
    return (-outer / 2, 0.0, outer / 2, outer)


def rppd_footprint(w, l):
    """Box and head terminals (Metal2) of an rppd body w by l um with its guard ring, centred."""
    half_x, half_y = w / 2 + RPPD_MARGIN_X, l / 2 + RPPD_MARGIN_Y
    terminals = {}
    for name, sign in (("1", 1), ("2", -1)):
        near, far = sorted((sign * (l / 2 + RPPD_HEAD[0]), sign * (l / 2 + RPPD_HEAD[1])))
        head = (-w / 2 + RPPD_HEAD_INSET, near, w / 2 - RPPD_HEAD_INSET, far)
        terminals[name] = (0.0, (near + far) / 2, "metal2", head)
    return Footprint((-half_x, -half_y, half_x, half_y), terminals)


def cmim_footprint(w, l):
    """Box (the Metal5 bottom plate) and plates of a cap_cmim of w by l um, centred.

    Magic puts no contact on the bottom plate, whose only free part is the 0.8 um rim
    around the top plate; the floorplan adds a contact beside it (bottom_contact).
    """
    half_x, half_y = w / 2 + CMIM_BOTTOM_MARGIN, l / 2 + CMIM_BOTTOM_MARGIN
    top_x = max(w / 2 - CMIM_TOP_INSET, CMIM_TOP_MIN / 2)
    top_y = max(l / 2 - CMIM_TOP_INSET, CMIM_TOP_MIN / 2)
    return Footprint((-half_x, -half_y, half_x, half_y), {
        "top": (0.0, 0.0, TM1, (-top_x, -top_y, top_x, top_y)),
        "bottom": (half_x, 0.0, "metal5", (-half_x, -half_y, half_x, half_y)),
    })


def bottom_contact(w, wire_width):
    """Centre x of the bottom plate's contact, a square of the wire width beside the plate.

    The Metal5 plate runs out to it as a tab, and its TopMetal1 keeps TM1.b from the top plate.
    """
    return up(max(w / 2 - CMIM_TOP_INSET, CMIM_TOP_MIN / 2) + MIN_SPACE[TM1] + wire_width / 2)


def spiral_distance(first, second):
    """Least centre distance of two spirals whose keep-outs are first and second um wide."""
    larger = max(first, second)
    return max(larger, COUPLING_RATIO * (larger - 2 * WINDING_START))


@dataclass(frozen=True)
class Spiral:
    outer: float        # keep-out width and height
    lead: float         # x of each pin's centre
    lead_width: float
    attach: float       # x of a wire's centre line on a pin, its inner edge flush with the pin's
    layer: str


@functools.lru_cache(maxsize=4096)
def _spiral(geometry, wire_width):
    w, s, d, turns = geometry
    left, _, right, _ = keepout(w, s, d, turns)
    rings = pcell_rings(w * 1e-6, s * 1e-6, d * 1e-6, turns)
    inner = rings.x_lead - rings.w / 2
    return Spiral(right - left, rings.x_lead, rings.w, up(inner + wire_width / 2), TM2 if turns == 1 else TM1)


# input

def _number(name, value, low, high=math.inf):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError("%s=%r is not a size in um" % (name, value))
    if value < low - TOLERANCE or value > high + TOLERANCE:
        raise ValueError("%s=%g um is outside %g to %g um" % (name, value, low, high))
    return float(value)


def _read(geometry):
    if not isinstance(geometry, dict):
        raise ValueError("geometry %r is not a dict of device sizes" % (geometry,))
    missing = sorted(set(DEVICES) - set(geometry))
    unknown = sorted(set(geometry) - set(DEVICES))
    if missing or unknown:
        raise ValueError("geometry misses %s and names unknown %s" % (missing or "nothing", unknown or "nothing"))
    sizes = {}
    for name, kind in DEVICES.items():
        value = geometry[name]
        count = 4 if kind == "inductor2" else 2
        if not isinstance(value, (tuple, list)) or len(value) != count:
            raise ValueError("%s=%r is not %d sizes" % (name, value, count))
        if kind == "inductor2":
            w, s, d, turns = value
            for key, size in (("w", w), ("s", s), ("d", d)):
                _number("%s %s" % (name, key), size, 0.0)
            if isinstance(turns, bool) or not isinstance(turns, numbers.Integral):
                raise ValueError("%s nr_r=%r is not a whole number of turns" % (name, turns))
            sizes[name] = (float(w), float(s), float(d), int(turns))
        elif kind == "rppd":
            sizes[name] = (_number(name + " w", value[0], RPPD_MIN_WIDTH),
                           _number(name + " l", value[1], RPPD_MIN_LENGTH))
        else:
            sizes[name] = (_number(name + " w", value[0], CMIM_MIN, CMIM_MAX),
                           _number(name + " l", value[1], CMIM_MIN, CMIM_MAX))
    for first, second in (("RP", "RN"), ("RAUXP", "RAUXN")):
        if sizes[first] != sizes[second]:
            raise ValueError("%s %r and %s %r differ, but the two resonators share R and Raux"
                             % (first, sizes[first], second, sizes[second]))
    return sizes


# floorplan

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    geometry: tuple
    x: float            # origin: the PCell's for a spiral, the centre for rppd and cap_cmim
    y: float
    rotation: int
    mirror: bool
    box: tuple          # footprint in block coordinates, with the keep-out or the bottom contact


@dataclass(frozen=True)
class Terminal:
    name: str
    net: str
    x: float
    y: float
    layer: str          # the device's metal under the wire's end


@dataclass(frozen=True)
class Pin:
    name: str
    x: float
    y: float
    layer: str
    edge: str


# A wire is drawn as a path with flush ends. Where two wires of one net meet on different
# metals, a square of the wire's width on both metals holds the vias, and one fills the
# notch where a diagonal wire ends on one metal.
@dataclass(frozen=True)
class Wire:
    name: str
    net: str
    start: str
    end: str
    path: tuple
    width: float
    layer: str
    length: float


@dataclass(frozen=True)
class Crossing:
    under: str
    over: str
    x: float
    y: float


@dataclass
class Floorplan:
    width: float
    height: float
    area: float
    box: tuple
    wire_width: float
    devices: dict
    terminals: dict
    pins: dict
    junctions: dict     # net.name -> (x, y): branch points and vias
    spirals: dict       # name -> partial.Placement, in metres
    keepouts: dict      # name -> box in block coordinates
    wires: list
    crossings: list


def transform(x, y, rotation, mirror, point):
    """A point of a device placed KLayout's way: mirror at the x axis, rotate, then move."""
    px, py = point
    if mirror:
        py = -py
    cosine, sine = {0: (1, 0), 90: (0, 1), 180: (-1, 0), 270: (0, -1)}[rotation]
    return (round(cosine * px - sine * py + x, 9), round(sine * px + cosine * py + y, 9))


def _box(x, y, rotation, mirror, box):
    corners = [transform(x, y, rotation, mirror, corner) for corner in ((box[0], box[1]), (box[2], box[3]))]
    return (min(c[0] for c in corners), min(c[1] for c in corners), max(c[0] for c in corners),
            max(c[1] for c in corners))


def _union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def device_shape(kind, geometry, wire_width):
    """Footprint box and wire terminals of a device around its origin, before placement.

    The cap's bottom contact sits right of its plate, so CN's mirrored placement puts it left.
    """
    if kind == "inductor2":
        spiral = _spiral(geometry, wire_width)
        box = keepout(*geometry)
        box = (box[0], -1.0, box[2], box[3])
        return box, {"LA": (-spiral.attach, -1.0, spiral.layer), "LB": (spiral.attach, -1.0, spiral.layer)}
    if kind == "rppd":
        # on a short body the wires end apart by TM2.b, and Metal2 runs out to them from the heads
        footprint = rppd_footprint(*geometry)
        terminals = {name: (0.0, math.copysign(up(max(abs(y), MIN_SPACE[TM2] / 2)), y), layer)
                     for name, (_, y, layer, _) in footprint.terminals.items()}
        return footprint.box, terminals
    footprint = cmim_footprint(*geometry)
    contact = bottom_contact(geometry[0], wire_width)
    half = wire_width / 2
    pad = (contact - half, -half, contact + half, half)
    return _union(footprint.box, pad), {"top": (0.0, 0.0, TM1), "bottom": (contact, 0.0, "metal5")}


def contacts(kind, geometry, wire_width):
    """Metal of each terminal around the device's origin, which no wire of another net may cover."""
    if kind == "inductor2":
        spiral = _spiral(geometry, wire_width)
        half = spiral.lead_width / 2
        return {"LA": (-spiral.lead - half, -1.0, -spiral.lead + half, 1.0),
                "LB": (spiral.lead - half, -1.0, spiral.lead + half, 1.0)}
    if kind == "rppd":
        return {name: box for name, (_, _, _, box) in rppd_footprint(*geometry).terminals.items()}
    footprint = cmim_footprint(*geometry)
    contact = bottom_contact(geometry[0], wire_width)
    half = wire_width / 2
    return {"top": footprint.terminals["top"][3],
            "bottom": (footprint.box[2], -half, contact + half, half)}


def _clean(points):
    """Drop repeated points and points in the middle of a straight run."""
    kept = []
    for point in points:
        point = (round(point[0], 9), round(point[1], 9))
        if kept and abs(point[0] - kept[-1][0]) < 1e-9 and abs(point[1] - kept[-1][1]) < 1e-9:
            continue
        if len(kept) >= 2:
            (ax, ay), (bx, by) = kept[-2], kept[-1]
            if abs((bx - ax) * (point[1] - by) - (by - ay) * (point[0] - bx)) < 1e-9 and \
                    (bx - ax) * (point[0] - bx) + (by - ay) * (point[1] - by) > 0:
                kept[-1] = point
                continue
        kept.append(point)
    return tuple(kept)


def path_length(path):
    return sum(math.hypot(b[0] - a[0], b[1] - a[1]) for a, b in zip(path, path[1:]))


def place(geometry, wire_width=WIRE_WIDTH):
    """Place the devices of the block and route its wires; geometry as in the module's DEVICES, in um."""
    sizes = _read(geometry)
    ww = _number("wire_width", wire_width, *WIRE_WIDTH_RANGE)
    half = ww / 2
    spirals = {}
    for name in ("LP", "LN"):
        try:
            spirals[name] = _spiral(sizes[name], ww)
        except ValueError as error:
            raise ValueError("%s: %s" % (name, error))

    # frame: spirals, crossing and tracks
    xs = up(spiral_distance(*(spiral.outer for spiral in spirals.values())) / 2)
    # the X: a q1 net's end at the top track keeps SPACE from the other net's diagonal
    c = up(max(half + (half + SPACE) / ROOT2, (ww + SPACE) / 2))
    y1 = -up(SPACE + half)
    y2 = round(y1 - 2 * c, 6)
    top = round(y2 - half - SPACE, 6)

    # frame: the device row, which takes the larger cap of the two
    raux_w, raux_l = sizes["RAUXP"]
    r_w, r_l = sizes["RP"]
    cap_w = max(sizes["CP"][0], sizes["CN"][0])
    cap_l = max(sizes["CP"][1], sizes["CN"][1])
    raux_half = raux_w / 2 + RPPD_MARGIN_X
    r_half = r_w / 2 + RPPD_MARGIN_X
    cap_half = cap_w / 2 + CMIM_BOTTOM_MARGIN
    contact = bottom_contact(cap_w, ww)
    x_la = xs + max(spiral.attach for spiral in spirals.values())

    x_raux = up(max(c + ww, (SPACE + ww) / 2, SPACE / 2 + raux_half))
    x_r = up(x_raux + max(raux_half, half) + SPACE + max(r_half, half))
    x_cap = up(x_r + max(r_half, half) + SPACE + max(cap_half, half))
    # the input riser: the LA lead straight down, or just past the larger cap's contact
    x_input = round(max(x_la, x_cap + contact + ww), 6)

    y_raux = round(top - up(raux_l / 2 + RPPD_MARGIN_Y), 6)
    y_r = round(top - up(r_l / 2 + RPPD_MARGIN_Y), 6)
    # the ip wire runs from under R straight onto the cap's centre, from the side away from its contact
    cap_reach = max(cap_l / 2 + CMIM_BOTTOM_MARGIN, half)
    r_bottom = y_r - (r_l / 2 + RPPD_MARGIN_Y)
    y_cap = min(round(top - up(cap_reach), 6), -up(-(r_bottom - SPACE - half)))
    lowest = min(y_raux - (raux_l / 2 + RPPD_MARGIN_Y), r_bottom, y_cap - cap_reach)
    y_bottom = -up(-(lowest - SPACE))

    # devices
    origins = {"LP": (-xs, 0.0), "RP": (x_r, y_r), "RAUXP": (x_raux, y_raux), "CP": (x_cap, y_cap)}
    devices, terminals = {}, {}
    for plus, (x, y) in origins.items():
        for name, sign in ((plus, 1), (mirrored(plus), -1)):
            kind = DEVICES[name]
            rotation, mirror = (0, False) if sign > 0 else (180, True)
            if kind == "inductor2":
                # LP keeps the PCell's orientation, LN is its mirror image
                rotation, mirror = (0, False) if name == "LP" else (180, True)
            dx = x if sign > 0 else -x
            box, shape = device_shape(kind, sizes[name], ww)
            devices[name] = Device(name, kind, sizes[name], dx, y, rotation, mirror,
                                   _box(dx, y, rotation, mirror, box))
            for terminal, (tx, ty, layer) in shape.items():
                key = "%s.%s" % (name, terminal)
                px, py = transform(dx, y, rotation, mirror, (tx, ty))
                terminals[key] = Terminal(key, _net_of(key), px, py, layer)

    # wires of the plus half, then the same with x mirrored
    wires, junctions, pins = [], {}, {}
    for sign, names in ((1, dict(self="LP", other="LN", r="RP", raux="RAUXP", cap="CP", q1="q1_p", i="ip",
                                     q="qp", input="inn")),
                        (-1, dict(self="LN", other="LP", r="RN", raux="RAUXN", cap="CN", q1="q1_n", i="in",
                                      q="qn", input="inp"))):
        def at(x, y):
            return (sign * x, y)

        def point(terminal):
            found = terminals[terminal]
            return (found.x, found.y)

        def wire(name, net, start, end, points, layer=TM2):
            path = _clean(points)
            wires.append(Wire(name, net, start, end, path, ww, layer, path_length(path)))

        q1, i, q, inx = names["q1"], names["i"], names["q"], names["input"]
        lb = point(names["self"] + ".LB")
        la = point(names["other"] + ".LA")
        bottom = point(names["cap"] + ".bottom")
        junctions.update({q1 + ".v1": at(-c, y1), q1 + ".v2": at(c, y2), q1 + ".a": at(x_raux, y2),
                          i + ".a": at(x_r, y_cap), inx + ".a": at(x_input, y_cap)})
        pins[i] = Pin(i, *at(x_r, y_bottom), TM2, "bottom")
        pins[q] = Pin(q, *at(x_raux, y_bottom), TM2, "bottom")
        pins[inx] = Pin(inx, *at(x_input, y_bottom), TM2, "bottom")

        wire(q1 + ".1", q1, names["self"] + ".LB", q1 + ".v1", [lb, (lb[0], y1), at(-c, y1)])
        wire(q1 + ".2", q1, q1 + ".v1", q1 + ".v2", [at(-c, y1), at(c, y2)], TM1 if sign > 0 else TM2)
        wire(q1 + ".3", q1, q1 + ".v2", q1 + ".a", [at(c, y2), at(x_raux, y2)])
        wire(q1 + ".4", q1, q1 + ".a", names["raux"] + ".1", [at(x_raux, y2), point(names["raux"] + ".1")])
        wire(q1 + ".5", q1, q1 + ".a", names["r"] + ".1", [at(x_raux, y2), at(x_r, y2), point(names["r"] + ".1")])
        wire(i + ".1", i, names["r"] + ".2", i + ".a", [point(names["r"] + ".2"), at(x_r, y_cap)])
        wire(i + ".2", i, i + ".a", names["cap"] + ".top", [at(x_r, y_cap), at(x_cap, y_cap)])
        wire(i + ".3", i, i + ".a", i, [at(x_r, y_cap), at(x_r, y_bottom)])
        wire(q + ".1", q, names["raux"] + ".2", q, [point(names["raux"] + ".2"), at(x_raux, y_bottom)])
        wire(inx + ".1", inx, names["other"] + ".LA", inx + ".a",
             [la, (la[0], y1), at(x_input, y1), at(x_input, y_cap)])
        wire(inx + ".2", inx, inx + ".a", names["cap"] + ".bottom", [at(x_input, y_cap), bottom])
        wire(inx + ".3", inx, inx + ".a", inx, [at(x_input, y_cap), at(x_input, y_bottom)])

    # the substrate tie on the centre line, between the qn and qp wires
    pins[SUPPLY] = Pin(SUPPLY, 0.0, y_bottom, TM2, "bottom")
    crossings = [Crossing("q1_p.2", "q1_n.2", 0.0, round(y1 - c, 6))]
    keepouts = {name: _box(devices[name].x, devices[name].y, devices[name].rotation, devices[name].mirror,
                           keepout(*sizes[name])) for name in ("LP", "LN")}
    placements = {name: Placement(devices[name].x * 1e-6, devices[name].y * 1e-6, devices[name].rotation,
                                  devices[name].mirror) for name in ("LP", "LN")}
    box = outline(devices.values(), wires)
    width, height = box[2] - box[0], box[3] - box[1]
    return Floorplan(width, height, width * height, box, ww, devices, terminals, pins, junctions, placements,
                     keepouts, wires, crossings)


def _net_of(terminal):
    for net, members in NETS.items():
        if terminal in members:
            return net
    raise ValueError("terminal %s is on no net" % terminal)


# shapes

def wire_shapes(wire, landings=()):
    """Polygons of a wire: one rectangle a segment, flush at the path's ends and carried half
    a width past every inner corner, and a square of the wire's width at each node in landings.
    """
    half = wire.width / 2
    shapes = []
    last = len(wire.path) - 2
    for index, (a, b) in enumerate(zip(wire.path, wire.path[1:])):
        length = math.hypot(b[0] - a[0], b[1] - a[1])
        ux, uy = (b[0] - a[0]) / length, (b[1] - a[1]) / length
        before = half if index > 0 else 0.0
        after = half if index < last else 0.0
        sx, sy = a[0] - ux * before, a[1] - uy * before
        ex, ey = b[0] + ux * after, b[1] + uy * after
        nx, ny = -uy * half, ux * half
        shapes.append(((sx + nx, sy + ny), (ex + nx, ey + ny), (ex - nx, ey - ny), (sx - nx, sy - ny)))
    for x, y in landings:
        shapes.append(((x - half, y - half), (x + half, y - half), (x + half, y + half), (x - half, y + half)))
    return shapes


def landings(floorplan):
    """Junctions that get a landing square, by the wires that draw it.

    A square goes where a wire meets a wire of another metal, to hold the vias, and where a
    diagonal wire ends: its flush end meets a wire along an axis at 45 degrees and would
    leave a notch that closes to nothing (TM2.b).
    """
    layers, diagonal = {}, set()
    for wire in floorplan.wires:
        for node, (a, b) in ((wire.start, wire.path[:2]), (wire.end, wire.path[-2:])):
            if node in floorplan.junctions:
                layers.setdefault(node, set()).add(wire.layer)
                if abs(b[0] - a[0]) > 1e-9 and abs(b[1] - a[1]) > 1e-9:
                    diagonal.add(node)
    found = {}
    for wire in floorplan.wires:
        found[wire.name] = [floorplan.junctions[node] for node in (wire.start, wire.end)
                            if node in floorplan.junctions and (len(layers[node]) > 1 or node in diagonal)]
    return found


def _box_polygon(box):
    return ((box[0], box[1]), (box[2], box[1]), (box[2], box[3]), (box[0], box[3]))


def _polygon_box(polygon):
    xs = [p[0] for p in polygon]
    ys = [p[1] for p in polygon]
    return (min(xs), min(ys), max(xs), max(ys))


def outline(devices, wires):
    boxes = [device.box for device in devices]
    for wire in wires:
        boxes.extend(_polygon_box(shape) for shape in wire_shapes(wire))
    box = _union(*boxes)
    return tuple(round(value, 6) for value in box)


def _axes(polygon):
    for a, b in zip(polygon, polygon[1:] + polygon[:1]):
        yield (a[1] - b[1], b[0] - a[0])


def overlap(first, second):
    """True where two convex polygons share area (touching edges do not count)."""
    for axis in list(_axes(first)) + list(_axes(second)):
        size = math.hypot(*axis)
        ux, uy = axis[0] / size, axis[1] / size
        a = [p[0] * ux + p[1] * uy for p in first]
        b = [p[0] * ux + p[1] * uy for p in second]
        if max(a) <= min(b) + 1e-9 or max(b) <= min(a) + 1e-9:
            return False
    return True


def _point_segment(point, a, b):
    dx, dy = b[0] - a[0], b[1] - a[1]
    size = dx * dx + dy * dy
    t = 0.0 if size == 0 else max(0.0, min(1.0, ((point[0] - a[0]) * dx + (point[1] - a[1]) * dy) / size))
    return math.hypot(point[0] - a[0] - t * dx, point[1] - a[1] - t * dy)


def distance(first, second):
    """Distance between two convex polygons, 0 where they overlap."""
    if overlap(first, second):
        return 0.0
    best = math.inf
    for points, edges in ((first, second), (second, first)):
        for point in points:
            for a, b in zip(edges, edges[1:] + edges[:1]):
                best = min(best, _point_segment(point, a, b))
    return best


def _polyline_distance(point, path):
    return min(_point_segment(point, a, b) for a, b in zip(path, path[1:]))


# check

def _mirror_orientation(rotation, mirror):
    return (180 - rotation) % 360, not mirror


def _fail(message, *values):
    raise ValueError(message % values)


def check(floorplan):
    """Raise ValueError where the floorplan breaks one of the block's rules."""
    try:
        _check(floorplan)
    except ValueError:
        raise
    except (AttributeError, KeyError, TypeError, IndexError, ZeroDivisionError) as error:
        raise ValueError("floorplan cannot be checked: %s: %s" % (type(error).__name__, error))


def _check(plan):
    ww = plan.wire_width
    if set(plan.devices) != set(DEVICES):
        _fail("floorplan holds the devices %s, not %s", sorted(plan.devices), sorted(DEVICES))
    if set(plan.pins) != set(PINS) | {SUPPLY}:
        _fail("floorplan holds the pins %s, not %s", sorted(plan.pins), sorted(PINS + (SUPPLY,)))

    # terminals and footprints from the placed devices
    expected_terminals = {}
    for name, device in plan.devices.items():
        if device.kind != DEVICES[name]:
            _fail("%s is a %s, not a %s", name, device.kind, DEVICES[name])
        if device.rotation not in (0, 90, 180, 270):
            _fail("%s has rotation %r", name, device.rotation)
        box, shape = device_shape(device.kind, device.geometry, ww)
        if any(abs(a - b) > 1e-6 for a, b in zip(_box(device.x, device.y, device.rotation, device.mirror, box),
                                                 device.box)):
            _fail("%s: footprint %r is not the one its geometry and placement give", name, device.box)
        for terminal, (tx, ty, layer) in shape.items():
            key = "%s.%s" % (name, terminal)
            expected_terminals[key] = (transform(device.x, device.y, device.rotation, device.mirror, (tx, ty)), layer)
    if set(plan.terminals) != set(expected_terminals):
        _fail("floorplan holds the terminals %s, not %s", sorted(plan.terminals), sorted(expected_terminals))
    for key, ((x, y), layer) in expected_terminals.items():
        terminal = plan.terminals[key]
        if abs(terminal.x - x) > 1e-6 or abs(terminal.y - y) > 1e-6 or terminal.layer != layer:
            _fail("terminal %s sits at (%g, %g) %s, not where its device puts it, (%g, %g) %s",
                  key, terminal.x, terminal.y, terminal.layer, x, y, layer)
        if terminal.net != _net_of(key):
            _fail("terminal %s is on %s, not %s", key, terminal.net, _net_of(key))
    for name in ("LP", "LN"):
        device = plan.devices[name]
        placement = plan.spirals[name]
        if (abs(placement.x - device.x * 1e-6) > 1e-12 or abs(placement.y - device.y * 1e-6) > 1e-12
                or placement.rotation != device.rotation or placement.mirror != device.mirror):
            _fail("spiral placement %s is not the placement of device %s", placement, name)
        keep = _box(device.x, device.y, device.rotation, device.mirror, keepout(*device.geometry))
        if any(abs(a - b) > 1e-6 for a, b in zip(keep, plan.keepouts[name])):
            _fail("keep-out of %s %r is not the one its geometry gives, %r", name, plan.keepouts[name], keep)

    # footprints and keep-outs apart, spirals far enough apart for k below 0.01
    widths = [box[2] - box[0] for box in (plan.keepouts["LP"], plan.keepouts["LN"])]
    apart = math.hypot(plan.devices["LN"].x - plan.devices["LP"].x, plan.devices["LN"].y - plan.devices["LP"].y)
    if apart < spiral_distance(*widths) - 1e-6:
        _fail("spirals LP and LN sit %.3f um apart, less than the %.3f um their keep-outs and coupling ask for",
              apart, spiral_distance(*widths))
    names = sorted(plan.devices)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if overlap(_box_polygon(plan.devices[first].box), _box_polygon(plan.devices[second].box)):
                _fail("footprints of %s %r and %s %r overlap", first, plan.devices[first].box, second,
                      plan.devices[second].box)

    # wires: names, lengths and ends
    by_name = {}
    for wire in plan.wires:
        if wire.name in by_name:
            _fail("two wires are named %s", wire.name)
        by_name[wire.name] = wire
        if wire.net not in NETS:
            _fail("wire %s is on an unknown net %r", wire.name, wire.net)
        if wire.layer not in MIN_SPACE:
            _fail("wire %s is on %r, not on a top metal", wire.name, wire.layer)
        if not WIRE_WIDTH_RANGE[0] - TOLERANCE <= wire.width <= WIRE_WIDTH_RANGE[1] + TOLERANCE:
            _fail("wire %s is %g um wide, outside %g to %g um", wire.name, wire.width, *WIRE_WIDTH_RANGE)
        if len(wire.path) < 2:
            _fail("wire %s has a path of %d points", wire.name, len(wire.path))
        for a, b in zip(wire.path, wire.path[1:]):
            dx, dy = abs(b[0] - a[0]), abs(b[1] - a[1])
            if math.hypot(dx, dy) < 1e-9:
                _fail("wire %s has a segment of no length at %r", wire.name, a)
            if not (dx < 1e-9 or dy < 1e-9 or abs(dx - dy) < 1e-9):
                _fail("wire %s runs from %r to %r, neither along an axis nor at 45 degrees", wire.name, a, b)
        if abs(path_length(wire.path) - wire.length) > 1e-6:
            _fail("wire %s says it is %g um long, its path adds up to %g um", wire.name, wire.length,
                  path_length(wire.path))

    def position(node):
        if node in plan.terminals:
            return (plan.terminals[node].x, plan.terminals[node].y)
        if node in plan.pins:
            return (plan.pins[node].x, plan.pins[node].y)
        if node in plan.junctions:
            return plan.junctions[node]
        _fail("node %s is no terminal, pin or junction", node)

    def net_of_node(node):
        if node in plan.junctions:
            return node.partition(".")[0]
        return _net_of(node)

    for wire in plan.wires:
        for node, end in ((wire.start, wire.path[0]), (wire.end, wire.path[-1])):
            x, y = position(node)
            if abs(x - end[0]) > 1e-6 or abs(y - end[1]) > 1e-6:
                _fail("wire %s ends at %r, not at %s (%g, %g)", wire.name, end, node, x, y)
            if net_of_node(node) != wire.net:
                _fail("wire %s of %s joins %s of %s", wire.name, wire.net, node, net_of_node(node))

    # every net a tree with each terminal at one end of one wire
    for net, members in NETS.items():
        edges = [(wire.start, wire.end) for wire in plan.wires if wire.net == net]
        nodes = {node for edge in edges for node in edge}
        degree = {node: sum(node in edge for edge in edges) for node in nodes}
        for terminal in members:
            if degree.get(terminal, 0) != 1:
                _fail("net %s reaches %s %d times, not once", net, terminal, degree.get(terminal, 0))
        for node in nodes - set(members):
            if degree[node] < 2:
                _fail("net %s ends in the junction %s", net, node)
        parent = {node: node for node in nodes}

        def root(node):
            while parent[node] != node:
                node = parent[node]
            return node
        for start, end in edges:
            a, b = root(start), root(end)
            if a == b:
                _fail("net %s closes a loop at %s", net, end)
            parent[a] = b
        if len({root(node) for node in nodes}) != 1:
            _fail("net %s is not connected", net)

    # outline and pins
    box = outline(plan.devices.values(), plan.wires)
    if any(abs(a - b) > 1e-6 for a, b in zip(box, plan.box)):
        _fail("outline %r is not the bounding box of everything, %r", plan.box, box)
    width, height = box[2] - box[0], box[3] - box[1]
    if abs(plan.width - width) > 1e-6 or abs(plan.height - height) > 1e-6 or abs(plan.area - width * height) > 1e-3:
        _fail("width %g, height %g and area %g do not follow from the outline %r", plan.width, plan.height,
              plan.area, box)
    for name, pin in plan.pins.items():
        edges = {"left": abs(pin.x - box[0]), "bottom": abs(pin.y - box[1]), "right": abs(pin.x - box[2]),
                 "top": abs(pin.y - box[3])}
        if edges.get(pin.edge, math.inf) > 1e-6:
            _fail("pin %s at (%g, %g) is not on the %s edge of %r", name, pin.x, pin.y, pin.edge, box)
        if pin.layer not in MIN_SPACE:
            _fail("pin %s is on %r, not on a top metal", name, pin.layer)
        if name != SUPPLY and not any(name in (wire.start, wire.end) and wire.layer == pin.layer
                                      for wire in plan.wires):
            _fail("pin %s has no wire of its metal", name)

    # shapes: keep-outs, foreign devices, other nets
    metals = []
    for name, device in plan.devices.items():
        for terminal, box in contacts(device.kind, device.geometry, ww).items():
            key = "%s.%s" % (name, terminal)
            metals.append((key, _net_of(key), _box(device.x, device.y, device.rotation, device.mirror, box)))
    squares = landings(plan)
    shapes = [(wire, shape) for wire in plan.wires for shape in wire_shapes(wire, squares[wire.name])]
    for wire, shape in shapes:
        for name, keep in plan.keepouts.items():
            if overlap(shape, _box_polygon(keep)):
                _fail("wire %s runs inside the keep-out of %s", wire.name, name)
        own = {node.partition(".")[0] for node in (wire.start, wire.end) if node in plan.terminals}
        for name, device in plan.devices.items():
            if name not in own and overlap(shape, _box_polygon(device.box)):
                _fail("wire %s of %s runs over %s", wire.name, wire.net, name)
        for key, net, box in metals:
            if net != wire.net and overlap(shape, _box_polygon(box)):
                _fail("wire %s of %s runs over the contact %s of %s", wire.name, wire.net, key, net)
    found = set()
    boxes = [_polygon_box(shape) for _, shape in shapes]
    for index, (first, first_shape) in enumerate(shapes):
        for other in range(index + 1, len(shapes)):
            second, second_shape = shapes[other]
            if first.net == second.net:
                continue
            a, b = boxes[index], boxes[other]
            gap = max(MIN_SPACE[first.layer], MIN_SPACE[second.layer])
            if a[0] > b[2] + gap or b[0] > a[2] + gap or a[1] > b[3] + gap or b[1] > a[3] + gap:
                continue
            if first.layer != second.layer:
                if overlap(first_shape, second_shape):
                    pair = (first.name, second.name) if first.layer == TM1 else (second.name, first.name)
                    found.add(pair)
                continue
            apart = distance(first_shape, second_shape)
            if apart < MIN_SPACE[first.layer] - 1e-6:
                _fail("wires %s of %s and %s of %s on %s come %.3f um close", first.name, first.net, second.name,
                      second.net, first.layer, apart)
    tie = _box_polygon(tie_box(plan.pins[SUPPLY]))
    for name, device in plan.devices.items():
        if overlap(tie, _box_polygon(device.box)):
            _fail("the substrate tie of %s lies on %s", SUPPLY, name)
    for wire, shape in shapes:
        if distance(tie, shape) < MIN_SPACE[TM2] - 1e-6:
            _fail("the substrate tie of %s comes %.3f um close to wire %s", SUPPLY, distance(tie, shape), wire.name)
    recorded = {(crossing.under, crossing.over) for crossing in plan.crossings}
    if found != recorded:
        _fail("wires cross at %s, but the floorplan records %s", sorted(found), sorted(recorded))
    for crossing in plan.crossings:
        if by_name[crossing.under].layer != TM1 or by_name[crossing.over].layer != TM2:
            _fail("crossing %s under %s is not metal6 under metal7", crossing.under, crossing.over)

    _check_mirror(plan, by_name, recorded)


def _check_mirror(plan, by_name, crossings):
    """The minus half is the mirror image of the plus half about x = 0.

    Where a pair of devices differs in size, a wire ending on one of them may differ from
    its image by no more than that terminal's offset, in its points and in its length.
    """
    for name, device in plan.devices.items():
        image = plan.devices[mirrored(name)]
        if abs(image.x + device.x) > 1e-6 or abs(image.y - device.y) > 1e-6:
            _fail("%s at (%g, %g) is not the mirror image of %s at (%g, %g)", image.name, image.x, image.y, name,
                  device.x, device.y)
        if (image.rotation, image.mirror) != _mirror_orientation(device.rotation, device.mirror):
            _fail("%s is oriented %r, not as the mirror image of %s %r", image.name, (image.rotation, image.mirror),
                  name, (device.rotation, device.mirror))
    for name, pin in plan.pins.items():
        image = plan.pins[mirrored(name)]
        if abs(image.x + pin.x) > 1e-6 or abs(image.y - pin.y) > 1e-6 or image.layer != pin.layer:
            _fail("pin %s is not the mirror image of pin %s", image.name, name)
    for name, junction in plan.junctions.items():
        image = plan.junctions.get(mirrored(name))
        if image is None or abs(image[0] + junction[0]) > 1e-6 or abs(image[1] - junction[1]) > 1e-6:
            _fail("junction %s is not the mirror image of junction %s", mirrored(name), name)

    def offset(node):
        if node not in plan.terminals:
            return (0.0, 0.0)
        terminal, image = plan.terminals[node], plan.terminals[mirrored(node)]
        return (abs(image.x + terminal.x), abs(image.y - terminal.y))

    if set(by_name) != {mirrored(name) for name in by_name}:
        _fail("the wires %s have no mirror image", sorted(set(by_name) - {mirrored(name) for name in by_name}))
    for name, wire in by_name.items():
        image = by_name[mirrored(name)]
        if image.net != mirrored(wire.net) or (image.start, image.end) != (mirrored(wire.start), mirrored(wire.end)):
            _fail("wire %s does not join the mirror images of the ends of %s", image.name, name)
        if abs(image.width - wire.width) > 1e-9:
            _fail("wire %s is %g um wide, its image %s %g um", name, wire.width, image.name, image.width)
        if image.layer != wire.layer and (name, image.name) not in crossings and (image.name, name) not in crossings:
            _fail("wire %s is on %s, its image %s on %s", name, wire.layer, image.name, image.layer)
        ends = [offset(wire.start), offset(wire.end)]
        reflected = tuple((-x, y) for x, y in wire.path)
        if all(max(end) < 1e-9 for end in ends):
            if len(reflected) != len(image.path) or any(
                    math.hypot(a[0] - b[0], a[1] - b[1]) > 1e-6 for a, b in zip(reflected, image.path)):
                _fail("wire %s is not the mirror image of %s", image.name, name)
            continue
        allowed = max(math.hypot(*end) for end in ends)
        for points, other in ((reflected, image.path), (image.path, reflected)):
            for point in points:
                if _polyline_distance(point, other) > allowed + 1e-6:
                    _fail("wire %s strays %.3f um from the mirror image of %s, more than its terminals' offset "
                          "%.3f um", image.name, _polyline_distance(point, other), name, allowed)
        if abs(image.length - wire.length) > sum(sum(end) for end in ends) + 1e-6:
            _fail("wire %s is %g um long and its image %s %g um, more apart than its terminals' offset", name,
                  wire.length, image.name, image.length)


# layout

# the least via area that holds one cut inside Magic's border
VIA_AREA = {"via1": 0.2, "via2": 0.2, "via3": 0.2, "via4": 0.2, "via5": 0.62, "via6": 1.9}


@dataclass(frozen=True)
class Stack:
    node: str
    net: str
    shapes: tuple       # (layer, box) in painting order: diffusion, metals, then via areas


def tie_box(pin):
    """The substrate tie under the vss pin: a TM2.a square standing on the pin's edge."""
    return (round(pin.x - TIE / 2, 6), pin.y, round(pin.x + TIE / 2, 6), round(pin.y + TIE, 6))


def _wire_end(plan, node):
    """The wire that ends on a node, with the unit vector from the node into it."""
    found = []
    for wire in plan.wires:
        if wire.start == node:
            found.append((wire, wire.path[0], wire.path[1]))
        if wire.end == node:
            found.append((wire, wire.path[-1], wire.path[-2]))
    if len(found) != 1:
        _fail("%d wires end on %s, not one", len(found), node)
    wire, a, b = found[0]
    length = math.hypot(b[0] - a[0], b[1] - a[1])
    return wire, ((b[0] - a[0]) / length, (b[1] - a[1]) / length), length


def _reach(point, direction, depth, half):
    """Box from a point along an axis by depth, half wide either side."""
    (x, y), (dx, dy) = point, direction
    if abs(dx) > 1e-9 and abs(dy) > 1e-9:
        _fail("a stack at (%g, %g) sits on a diagonal wire", x, y)
    ex, ey = x + dx * depth, y + dy * depth
    if abs(dx) < 1e-9:
        box = (x - half, min(y, ey), x + half, max(y, ey))
    else:
        box = (min(x, ex), y - half, max(x, ex), y + half)
    return tuple(round(value, 6) for value in box)


def pin_box(plan, name):
    """The metal that carries a pin's label: the tie, or a square of the wire's width at its end."""
    if name == SUPPLY:
        return tie_box(plan.pins[name])
    _, direction, _ = _wire_end(plan, name)
    pin = plan.pins[name]
    return _reach((pin.x, pin.y), direction, plan.wire_width, plan.wire_width / 2)


def _stack(pads, bottom, top):
    """Metals and via areas of a stack from pads {metal: box}, every metal from bottom to top."""
    low, high = METALS.index(bottom), METALS.index(top)
    shapes = [(metal, pads[metal]) for metal in METALS[low:high + 1]]
    for index in range(low, high):
        via = "via%d" % (index + 1)
        a, b = pads[METALS[index]], pads[METALS[index + 1]]
        inset = VIA_INSET[via]
        area = tuple(round(value, 6) for value in (max(a[0], b[0]) + inset, max(a[1], b[1]) + inset,
                                                   min(a[2], b[2]) - inset, min(a[3], b[3]) - inset))
        if min(area[2] - area[0], area[3] - area[1]) < VIA_AREA[via] - 1e-6:
            _fail("%s area %r between %s and %s holds no cut", via, area, METALS[index], METALS[index + 1])
        shapes.append((via, area))
    return tuple(shapes)


def via_stacks(plan):
    """Via stacks where a wire meets metal of another layer, and the substrate tie of vss.

    A stack at a spiral lead or an rppd head reaches STACK_DEPTH along its wire, as wide as
    the wire, and lies under it; a cap's top plate takes TopVia2 where the wire covers it; the
    bottom plate's contact is the floorplan's square; a junction is its landing square.
    """
    half = plan.wire_width / 2
    stacks = []
    for key in sorted(plan.terminals):
        terminal = plan.terminals[key]
        wire, direction, length = _wire_end(plan, key)
        if wire.layer == terminal.layer:
            continue
        name, _, part = key.partition(".")
        device = plan.devices[name]
        point = (terminal.x, terminal.y)

        def placed(box):
            return tuple(round(value, 6) for value in _box(device.x, device.y, device.rotation, device.mirror, box))

        if device.kind in ("inductor2", "rppd"):
            box = _reach(point, direction, STACK_DEPTH, half)
            pads = {metal: box for metal in METALS}
            if device.kind == "rppd":
                # Metal2 runs on from the stack over the head
                head = placed(rppd_footprint(*device.geometry).terminals[part][3])
                pads["metal2"] = (box[0], min(box[1], head[1]), box[2], max(box[3], head[3]))
            stacks.append(Stack(key, terminal.net, _stack(pads, terminal.layer, wire.layer)))
        elif part == "top":
            plate = placed(contacts(device.kind, device.geometry, plan.wire_width)["top"])
            end = _reach(point, direction, length, half)
            box = (max(end[0], plate[0]), max(end[1], plate[1]), min(end[2], plate[2]), min(end[3], plate[3]))
            stacks.append(Stack(key, terminal.net, _stack({TM1: box, TM2: box}, TM1, TM2)))
        else:
            tab = placed(contacts(device.kind, device.geometry, plan.wire_width)["bottom"])
            square = (terminal.x - half, terminal.y - half, terminal.x + half, terminal.y + half)
            pads = {"metal5": tab, TM1: tuple(round(value, 6) for value in square),
                    TM2: _reach(point, direction, half, half)}
            stacks.append(Stack(key, terminal.net, _stack(pads, "metal5", TM2)))

    for node, squares in sorted(_junction_landings(plan).items()):
        layers = sorted(squares, key=METALS.index)
        box = squares[layers[0]]
        pads = {metal: box for metal in METALS}
        stacks.append(Stack(node, node.partition(".")[0], _stack(pads, layers[0], layers[-1])))

    box = tie_box(plan.pins[SUPPLY])

    def inset(size):
        return tuple(round(value, 6) for value in (box[0] + size, box[1] + size, box[2] - size, box[3] - size))

    shapes = (("psd", inset(TIE_DIFFUSION_INSET)), ("psc", inset(TIE_CONTACT_INSET)))
    stacks.append(Stack(SUPPLY, SUPPLY, shapes + _stack({metal: box for metal in METALS}, "metal1", TM2)))
    return stacks


# Magic's cut arrays of the kit (its GDS output rules: border, cut and separation in um) and the
# resistance of one cut in the kit's first extraction style (ohm)
CUTS = {"via1": (0.005, 0.19, 0.22), "via2": (0.005, 0.19, 0.22), "via3": (0.005, 0.19, 0.22),
        "via4": (0.005, 0.19, 0.22), "via5": (0.1, 0.42, 0.42), "via6": (0.5, 0.9, 1.06)}
CUT_RESISTANCE = {"via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "via5": 2.2, "via6": 1.1}


def cut_count(via, box):
    """The cuts that Magic's squares rule puts in a via area, without its alignment to a global grid."""
    border, size, separation = CUTS[via]

    def along(length):
        return max(0, int(math.floor((length - 2 * border + separation) / (size + separation) + 1e-9)))

    return along(box[2] - box[0]) * along(box[3] - box[1])


def stack_resistance(stack):
    """Series resistance (ohm) of a stack's via layers, each layer's cuts in parallel."""
    total = 0.0
    for layer, box in stack.shapes:
        if layer in CUTS:
            cuts = cut_count(layer, box)
            if cuts < 1:
                _fail("%s of stack %s holds no cut", layer, stack.node)
            total += CUT_RESISTANCE[layer] / cuts
    return total


# The capacitance of a stack's metals, from the kit's Magic extraction rules (first style): area and
# perimeter capacitance to the substrate (aF/um2, aF/um), and the sidewall capacitance between facing
# edges of one metal, value / (separation + offset) in aF/um
MAGIC_CAPACITANCE = {
    "metal1": (35.015, 39.585, 28.735, -0.057), "metal2": (18.180, 34.798, 40.981, -0.033),
    "metal3": (11.994, 31.352, 37.679, -0.045), "metal4": (8.948, 29.083, 49.526, 0.004),
    "metal5": (7.136, 27.527, 53.129, 0.021), "metal6": (5.649, 37.383, 162.172, 0.343),
    "metal7": (3.233, 31.175, 227.323, 1.893)}


def _metals(stack):
    return [(layer, box) for layer, box in stack.shapes if layer in MAGIC_CAPACITANCE]


def stack_capacitance(stack):
    """Capacitance (F) of a stack's metals to the substrate, beyond the wire on its top metal: the area of its
    lowest metal and the perimeter of every metal below the top, each with Magic's coefficients. Upper metals
    stand over the lowest one and add no area of their own."""
    metals = _metals(stack)
    if len(metals) < 2:
        return 0.0
    lowest, box = metals[0]
    total = MAGIC_CAPACITANCE[lowest][0] * (box[2] - box[0]) * (box[3] - box[1])
    for layer, box in metals[:-1]:
        total += MAGIC_CAPACITANCE[layer][1] * 2 * ((box[2] - box[0]) + (box[3] - box[1]))
    return total * 1e-18


def head_capacitance(w, l):
    """Capacitance (F) of an rppd head's Metal1 to the substrate: the head of rppd_footprint, with Magic's
    coefficients. The poly under it is the kit model's."""
    _, _, _, (left, bottom, right, top) = rppd_footprint(w, l).terminals["1"]
    area, perimeter = MAGIC_CAPACITANCE["metal1"][:2]
    return (area * (right - left) * (top - bottom) + perimeter * 2 * ((right - left) + (top - bottom))) * 1e-18


def facing_capacitance(first, second):
    """Sidewall capacitance (F) between the metals of two stacks that face each other across a gap along one axis,
    on each metal that both hold, over the length they share."""
    total = 0.0
    other = dict(_metals(second))
    for layer, a in _metals(first):
        b = other.get(layer)
        if b is None:
            continue
        sidewall, offset = MAGIC_CAPACITANCE[layer][2:]
        for gap, shared in ((max(b[1] - a[3], a[1] - b[3]), min(a[2], b[2]) - max(a[0], b[0])),
                            (max(b[0] - a[2], a[0] - b[2]), min(a[3], b[3]) - max(a[1], b[1]))):
            if gap > 0 and shared > 0:
                total += sidewall * shared / (gap + offset)
    return total * 1e-18


def rppd_head_facing(w, l):
    """Sidewall capacitance (F) between the two Metal1 heads of an rppd, across its body."""
    _, _, _, one = rppd_footprint(w, l).terminals["1"]
    _, _, _, two = rppd_footprint(w, l).terminals["2"]
    sidewall, offset = MAGIC_CAPACITANCE["metal1"][2:]
    gap = max(one[1] - two[3], two[1] - one[3])
    return sidewall * (one[2] - one[0]) / (gap + offset) * 1e-18


def terminal_capacitance(plan):
    """({terminal: capacitance to the substrate}, {rppd: capacitance between its terminals}) in F, of the via
    stacks and the rppd heads that the wire model leaves out."""
    stacks = {stack.node: stack for stack in via_stacks(plan)}
    to_ground = {key: stack_capacitance(stacks[key]) if key in stacks else 0.0 for key in plan.terminals}
    across = {}
    for name, device in plan.devices.items():
        if device.kind != "rppd":
            continue
        w, l = device.geometry
        to_ground[name + ".1"] += head_capacitance(w, l)
        to_ground[name + ".2"] += head_capacitance(w, l)
        across[name] = rppd_head_facing(w, l)
        if name + ".1" in stacks and name + ".2" in stacks:
            across[name] += facing_capacitance(stacks[name + ".1"], stacks[name + ".2"])
    return to_ground, across


# An rppd head as the kit's generator draws it: Metal1 and Metal2 strips along its width, joined by a row
# of Via1 cuts at a 0.41 um pitch, over a row of poly contacts. The contacts are in the kit model's head
# resistance; the Via1 row and the strips that carry the head's current to the stack are not.
HEAD_M1_HEIGHT, HEAD_M2_HEIGHT = 0.28, 0.55
HEAD_VIA1_PITCH = 0.41
SHEET = {"metal1": 0.110, "metal2": 0.088}      # ohm a square, Magic's first style


def head_via1_count(w):
    """The Via1 cuts in one head of an rppd w um wide (the kit generator's row, as counted in our layout)."""
    return int(math.floor((w - 2 * RPPD_HEAD_INSET + CUTS["via1"][2]) / HEAD_VIA1_PITCH + 1e-9))


def head_resistance(w, stack_width):
    """Resistance (ohm) from an rppd head to the stack on it: the Via1 row, and the Metal1 and Metal2 strips
    in parallel from the parts of the head beside a stack stack_width um wide, each part fed evenly along
    its length (a third of the strip's resistance), the two sides in parallel."""
    cuts = head_via1_count(w)
    if cuts < 1:
        _fail("an rppd %g um wide has no Via1 in its head", w)
    side = max(0.0, (w - 2 * RPPD_HEAD_INSET - stack_width) / 2)
    per_um = 1 / (HEAD_M1_HEIGHT / SHEET["metal1"] + HEAD_M2_HEIGHT / SHEET["metal2"])
    return CUT_RESISTANCE["via1"] / cuts + per_um * side / 3 / 2


def junction_stack_resistance(plan):
    """The via resistance (ohm) of every junction where wires change metal, {"q1_p.v1": ohm, ...}."""
    found = {}
    for stack in via_stacks(plan):
        if stack.node in plan.junctions:
            found[stack.node] = stack_resistance(stack)
    return found


def terminal_stack_resistance(plan):
    """The via resistance in series with each device terminal, {"RP.1": ohm, ...}, with an rppd head's own
    Via1 row and strips; a terminal on its wire's own metal has none."""
    found = {key: 0.0 for key in plan.terminals}
    for stack in via_stacks(plan):
        if stack.node in found:
            found[stack.node] = stack_resistance(stack)
            name = stack.node.partition(".")[0]
            if plan.devices[name].kind == "rppd":
                found[stack.node] += head_resistance(plan.devices[name].geometry[0], plan.wire_width)
    return found


def _junction_landings(plan):
    """Landing squares by metal at every junction of wires on two metals."""
    half = plan.wire_width / 2
    layers = {}
    for wire in plan.wires:
        for node in (wire.start, wire.end):
            if node in plan.junctions:
                layers.setdefault(node, set()).add(wire.layer)
    found = {}
    for node, metals in layers.items():
        if len(metals) > 1:
            x, y = plan.junctions[node]
            square = tuple(round(value, 6) for value in (x - half, y - half, x + half, y + half))
            found[node] = {metal: square for metal in metals}
    return found


def guard_strap(plan):
    """Metal1 from the bottom of every rppd guard ring to the vss tie: a bus, drops and a riser."""
    strips = []
    for name in sorted(plan.devices):
        device = plan.devices[name]
        if device.kind != "rppd":
            continue
        w, l = device.geometry
        strip = (-(w / 2 + RING_SIDE[1]), -(l / 2 + RING_END[1]), w / 2 + RING_SIDE[1], -(l / 2 + RING_END[0]))
        strips.append(_box(device.x, device.y, device.rotation, device.mirror, strip))
    top = min(strip[3] for strip in strips)
    bus = (min(strip[0] for strip in strips), top - STRAP_WIDTH, max(strip[2] for strip in strips), top)
    boxes = [bus]
    for strip in strips:
        if strip[3] > top + 1e-9:
            centre = (strip[0] + strip[2]) / 2
            boxes.append((centre - STRAP_WIDTH / 2, top, centre + STRAP_WIDTH / 2, strip[3]))
    tie = tie_box(plan.pins[SUPPLY])
    if bus[1] <= tie[3] + 1e-9:
        _fail("the guard rings' bus at %g um does not clear the vss tie, whose top is at %g um", bus[1], tie[3])
    centre = (tie[0] + tie[2]) / 2
    boxes.append((centre - STRAP_WIDTH / 2, tie[3], centre + STRAP_WIDTH / 2, bus[1]))
    return [tuple(round(value, 6) for value in box) for box in boxes]


def grid_shapes(wire, landings=()):
    """The polygons of wire_shapes on the 5 nm grid; a diagonal's corners move outward onto it."""
    half = wire.width / 2
    shapes = []
    last = len(wire.path) - 2
    for index, (a, b) in enumerate(zip(wire.path, wire.path[1:])):
        dx, dy = b[0] - a[0], b[1] - a[1]
        sx = (dx > 1e-9) - (dx < -1e-9)
        sy = (dy > 1e-9) - (dy < -1e-9)
        step = up(half / ROOT2) if sx and sy else half
        before = step if index > 0 else 0.0
        after = step if index < last else 0.0
        start = (a[0] - sx * before, a[1] - sy * before)
        end = (b[0] + sx * after, b[1] + sy * after)
        nx, ny = -sy * step, sx * step
        shapes.append(((start[0] + nx, start[1] + ny), (end[0] + nx, end[1] + ny), (end[0] - nx, end[1] - ny),
                       (start[0] - nx, start[1] - ny)))
    for x, y in landings:
        shapes.append(((x - half, y - half), (x + half, y - half), (x + half, y + half), (x - half, y + half)))
    result = []
    for shape in shapes:
        points = tuple((round(x, 6), round(y, 6)) for x, y in shape)
        for value in (v for point in points for v in point):
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                _fail("wire %s has a corner at %g um, off the %g um grid", wire.name, value, GRID)
        result.append(points)
    return result


def number_text(value):
    text = ("%.6f" % value).rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _tcl_list(values):
    return "{%s}" % " ".join(values)


def _tcl_box(box):
    return _tcl_list(number_text(value) for value in box)


def write_tcl(plan, path):
    """Write a floorplan as a Tcl file of arrays for layout/qaf.tcl, in um."""
    check(plan)
    squares = landings(plan)
    lines = ["# generated by boa_phase.sg13g2.floorplan.write_tcl; the qaf floorplan for layout/qaf.tcl, in um",
             "set box %s" % _tcl_box(plan.box),
             "set wire_width %s" % number_text(plan.wire_width),
             "set area %s" % number_text(plan.area)]

    # devices
    lines.append("set devices %s" % _tcl_list(plan.devices))
    for name, device in plan.devices.items():
        keys = {"inductor2": ("w", "s", "d", "nr_r"), "rppd": ("w", "l"), "cap_cmim": ("w", "l")}[device.kind]
        fields = ["kind", device.kind, "x", number_text(device.x), "y", number_text(device.y),
                  "rotation", str(device.rotation), "mirror", str(int(device.mirror)), "box", _tcl_box(device.box)]
        for key, value in zip(keys, device.geometry):
            fields += [key, number_text(value)]
        lines.append("set device(%s) %s" % (name, _tcl_list(fields)))
    for name, terminal in plan.terminals.items():
        lines.append("set terminal(%s) %s" % (name, _tcl_list(["net", terminal.net, "x", number_text(terminal.x),
                                                                "y", number_text(terminal.y), "layer",
                                                                terminal.layer])))

    # wires
    lines.append("set wires %s" % _tcl_list(wire.name for wire in plan.wires))
    for wire in plan.wires:
        path_text = _tcl_list(_tcl_box(point) for point in wire.path)
        shapes = _tcl_list(_tcl_list(number_text(v) for point in shape for v in point)
                           for shape in grid_shapes(wire, squares[wire.name]))
        lines.append("set wire(%s) %s" % (wire.name, _tcl_list(
            ["net", wire.net, "layer", wire.layer, "width", number_text(wire.width), "length",
             number_text(wire.length), "path", path_text, "shapes", shapes])))
    lines.append("set crossings %s" % _tcl_list(
        _tcl_list(["under", crossing.under, "over", crossing.over, "x", number_text(crossing.x), "y",
                   number_text(crossing.y)]) for crossing in plan.crossings))

    # stacks, strap and pins
    stacks = via_stacks(plan)
    lines.append("set stacks %s" % _tcl_list(stack.node for stack in stacks))
    for stack in stacks:
        shapes = _tcl_list(_tcl_list([layer] + [number_text(v) for v in box]) for layer, box in stack.shapes)
        lines.append("set stack(%s) %s" % (stack.node, _tcl_list(["net", stack.net, "shapes", shapes])))
    lines.append("set strap %s" % _tcl_list(_tcl_box(box) for box in guard_strap(plan)))
    lines.append("set pins %s" % _tcl_list(PINS + (SUPPLY,)))
    for name in PINS + (SUPPLY,):
        pin = plan.pins[name]
        lines.append("set pin(%s) %s" % (name, _tcl_list(["x", number_text(pin.x), "y", number_text(pin.y),
                                                          "layer", pin.layer, "box", _tcl_box(pin_box(plan, name))])))
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


# the qaf block's sizing file


# picture

LAYER_COLOURS = {TM2: "tab:blue", TM1: "tab:red"}


def figure(floorplan, path):
    """Draw footprints, keep-outs, wires by metal and pins into a PNG file."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon, Rectangle

    from boa_phase.sg13g2.partial import centre_line

    axes = plt.figure(figsize=(12, 8)).add_subplot()
    for name, box in floorplan.keepouts.items():
        size = box[2] - box[0]
        corner = size / (2 * (1 + ROOT2))
        cx = (box[0] + box[2]) / 2
        octagon = [(cx - corner, box[1]), (cx + corner, box[1]), (box[2], box[1] + size / 2 - corner),
                   (box[2], box[1] + size / 2 + corner), (cx + corner, box[3]), (cx - corner, box[3]),
                   (box[0], box[1] + size / 2 + corner), (box[0], box[1] + size / 2 - corner)]
        axes.add_patch(Polygon(octagon, fill=False, edgecolor="grey", linestyle="--"))
        device = floorplan.devices[name]
        w, s, d, turns = device.geometry
        line = [transform(device.x, device.y, device.rotation, device.mirror, (x, y))
                for x, y, _, _ in centre_line(w * 1e-6, s * 1e-6, d * 1e-6, turns)]
        axes.plot([p[0] for p in line], [p[1] for p in line], color="tab:purple", linewidth=0.8)
        axes.text(device.x, box[3] / 2, name, ha="center")
    for name, device in floorplan.devices.items():
        if device.kind == "inductor2":
            continue
        box = device.box
        axes.add_patch(Rectangle((box[0], box[1]), box[2] - box[0], box[3] - box[1], facecolor="wheat",
                                 edgecolor="black", linewidth=0.6))
        axes.text((box[0] + box[2]) / 2, (box[1] + box[3]) / 2, name, ha="center", va="center", fontsize=7)
    squares = landings(floorplan)
    for wire in floorplan.wires:
        for shape in wire_shapes(wire, squares[wire.name]):
            axes.add_patch(Polygon(shape, facecolor=LAYER_COLOURS[wire.layer], alpha=0.45, edgecolor="none"))
    for pin in floorplan.pins.values():
        axes.plot(pin.x, pin.y, "k^")
        axes.text(pin.x, pin.y - 4, pin.name, ha="center", va="top")
    box = floorplan.box
    axes.add_patch(Rectangle((box[0], box[1]), floorplan.width, floorplan.height, fill=False, edgecolor="black"))
    axes.set_xlim(box[0] - 10, box[2] + 10)
    axes.set_ylim(box[1] - 20, box[3] + 10)
    axes.set_aspect("equal")
    axes.set_title("qaf floorplan: %.0f x %.0f um, %.0f um2 (blue TopMetal2, red TopMetal1)"
                   % (floorplan.width, floorplan.height, floorplan.area))
    axes.figure.savefig(path, dpi=150)
    plt.close(axes.figure)

