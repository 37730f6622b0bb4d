"""Partial-inductance sum over the drawn segments of the kit's inductor2 spiral.

We follow the centre line of the metal that the PCell draws (rings, crossovers, vias and
feed leads) from pin LA to pin LB, cut it into straight segments and add the partial self
and mutual inductances of every pair with the sign of their current directions. The same
pair sum between two placed spirals gives their mutual inductance. Geometry is built in
micrometres in the PCell's own coordinates and handed on in metres.
"""

import argparse
import functools
import math
import numbers
from dataclasses import dataclass

import numpy as np

from boa_phase.sg13g2.inductor import CELLS
from boa_phase.sg13g2.inductor import (MU0, OXIDE_TM1_TM2, TM1_THICKNESS, TM2_THICKNESS, TURN_GRID, check_geometry, element_values, grid_fix)

ROOT2 = math.sqrt(2.0)
MU0_4PI = MU0 / (4 * math.pi)

# centre of TopMetal1 below the centre of TopMetal2, in um
TM1_DEPTH = (TM1_THICKNESS / 2 + OXIDE_TM1_TM2 + TM2_THICKNESS / 2) * 1e6
LAYER_DEPTH = {"TM2": 0.0, "TM1": -TM1_DEPTH}
DRAWN_THICKNESS = {"TM2": TM2_THICKNESS, "TM1": TM1_THICKNESS}

# quadrature counts
SECTION_NODES = (8, 4)     # across width, across thickness, for the distance between two bars
FAR = 10.0
INCLINED_NODES = 48        # along one of two inclined filaments

PARALLEL = 1e-9
LENGTH_TOLERANCE = 1e-12   # metres


# drawn geometry

@dataclass(frozen=True)
class Rings:
    """The PCell's own numbers for one geometry, in um, after its grid rounding."""
    w: float
    s: float
    turns: int
    x_via: float
    x_lead: float
    corner: tuple      # half length of each flat, per ring
    apothem: tuple     # centre line to ring centre, per ring
    centre: tuple      # y of the ring centre, per ring
    bottom: tuple      # y of the bottom flat's centre line, per ring
    top: tuple         # y of the top flat's centre line, per ring


def pcell_rings(w, s, d, nr_r):
    """Rings of inductor2 as its genLayout draws them, for w, s, d in metres."""
    check_geometry(w, s, d, nr_r)
    turns = int(nr_r)
    grid = TURN_GRID
    w = grid_fix(w * 5e5) * 2
    s = grid_fix(s * 1e6)
    d = grid_fix(d * 5e5) * 2
    x_cross = grid_fix(w / ROOT2 + s / 2)
    x_via = x_cross + grid_fix(s * 0.4143) + grid + grid
    outer_step = grid_fix(w * 0.4143) + grid

    corner, apothem, centre, bottom, top = [], [], [], [], []
    for ring in range(turns):
        y2 = turns * w + (turns - 1) * s + 30 - w - ring * (w + s)
        diameter = d + 2 * ring * (s + w + grid)
        side = grid_fix(diameter / (2 * (1 + ROOT2))) * 2
        corner.append(side / 2 + outer_step / 2)
        apothem.append(diameter / 2 + w / 2)
        centre.append(y2 + w + diameter / 2)
        bottom.append(y2 + w / 2)
        top.append(y2 + 1.5 * w + diameter)

    x_lead = (w + s) / 2 if turns <= 2 else x_via + 1.5 * w + s
    if x_lead >= corner[0]:
        raise ValueError("the leads of w=%gu s=%gu d=%gu nr_r=%d reach the corners of the inner turn"
                         % (w, s, d, turns))
    return Rings(w, s, turns, x_via, x_lead, tuple(corner), tuple(apothem), tuple(centre),
                 tuple(bottom), tuple(top))


def centre_line(w, s, d, nr_r):
    """Points of the current path from LA to LB as (x, y, layer, part), in um.

    Consecutive points on one layer are joined by a straight piece, and a change of
    layer at one point is a via. part is "lead" or "winding".
    """
    rings = pcell_rings(w, s, d, nr_r)
    w, s, grid = rings.w, rings.s, TURN_GRID
    last = rings.turns - 1
    lead_layer = "TM2" if rings.turns == 1 else "TM1"
    path = []

    def go(x, y, layer, part="winding"):
        path.append((x, y, layer, part))

    def left_up(ring):
        c, a, yc = rings.corner[ring], rings.apothem[ring], rings.centre[ring]
        for x, y in ((-c, rings.bottom[ring]), (-a, yc - c), (-a, yc + c), (-c, rings.top[ring])):
            go(x, y, "TM2")

    def right_down(ring):
        c, a, yc = rings.corner[ring], rings.apothem[ring], rings.centre[ring]
        for x, y in ((c, rings.top[ring]), (a, yc + c), (a, yc - c), (c, rings.bottom[ring])):
            go(x, y, "TM2")

    def half(ring, side):
        (left_up if side == "left" else right_down)(ring)

    def via(x, y, start, end):
        go(x, y, start)
        go(x, y, end)

    # lead LA
    go(-rings.x_lead, -1.0, lead_layer, "lead")
    go(-rings.x_lead, rings.bottom[0], lead_layer, "lead")
    if lead_layer == "TM1":
        go(-rings.x_lead, rings.bottom[0], "TM2", "lead")

    # outward: even rings are entered at the bottom left, odd rings at the top right
    for ring in range(last + 1):
        half(ring, "left" if ring % 2 == 0 else "right")
        if ring == last:
            break
        if ring % 2 == 0:
            # top crossover, TopMetal2 piece
            go(-(w + s - grid) / 2, rings.top[ring], "TM2")
            go((w + s + 5 * grid) / 2, rings.top[ring + 1], "TM2")
        else:
            # bottom crossover, TopMetal1 piece
            via(rings.x_via + grid + w / 2, rings.bottom[ring], "TM2", "TM1")
            go((w + s - grid) / 2, rings.bottom[ring], "TM1")
            go(-(w + s + grid) / 2, rings.bottom[ring + 1], "TM1")
            via(-rings.x_via - w / 2, rings.bottom[ring + 1], "TM1", "TM2")

    # the outermost ring closes across its top (even) or bottom (odd) flat
    half(last, "right" if last % 2 == 0 else "left")

    # inward on the other halves
    for ring in range(last - 1, -1, -1):
        if ring % 2 == 0:
            # top crossover, TopMetal1 piece
            via(-rings.x_via - w / 2, rings.top[ring + 1], "TM2", "TM1")
            go(-(w + s) / 2 - grid, rings.top[ring + 1], "TM1")
            go((w + s) / 2 + grid, rings.top[ring], "TM1")
            via(rings.x_via + w / 2, rings.top[ring], "TM1", "TM2")
        else:
            # bottom crossover, TopMetal2 piece
            go((w + s + grid) / 2, rings.bottom[ring + 1], "TM2")
            go(-(w + s - grid) / 2, rings.bottom[ring], "TM2")
        half(ring, "right" if ring % 2 == 0 else "left")

    # lead LB
    if lead_layer == "TM1":
        go(rings.x_lead, rings.bottom[0], "TM2", "lead")
    go(rings.x_lead, rings.bottom[0], lead_layer, "lead")
    go(rings.x_lead, -1.0, lead_layer, "lead")
    return path


# segments

@dataclass(frozen=True)
class Placement:
    """Position of a PCell instance as KLayout places it: mirror at the x axis, rotate, then move (metres)."""
    x: float = 0.0
    y: float = 0.0
    rotation: int = 0
    mirror: bool = False

    def __post_init__(self):
        for name in ("x", "y"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError("placement %s=%r is not a finite position in metres" % (name, value))
        if isinstance(self.rotation, bool) or self.rotation not in (0, 90, 180, 270):
            raise ValueError("placement rotation=%r is not 0, 90, 180 or 270 degrees" % (self.rotation,))
        if not isinstance(self.mirror, bool):
            raise ValueError("placement mirror=%r is not True or False" % (self.mirror,))

    def apply(self, points):
        x, y = points[..., 0], points[..., 1]
        if self.mirror:
            y = -y
        cosine, sine = {0: (1, 0), 90: (0, 1), 180: (-1, 0), 270: (0, -1)}[self.rotation]
        moved = points.copy()
        moved[..., 0] = cosine * x - sine * y + self.x
        moved[..., 1] = sine * x + cosine * y + self.y
        return moved


@dataclass
class Segments:
    """Straight pieces of one path in metres, each pointing along the current."""
    start: np.ndarray      # (n, 3)
    end: np.ndarray        # (n, 3)
    width: np.ndarray      # cross-section across the piece, in the plane (x for a via)
    thickness: np.ndarray  # cross-section along z (y for a via)
    layer: tuple
    part: tuple

    @property
    def length(self):
        return np.linalg.norm(self.end - self.start, axis=1)

    def select(self, mask):
        mask = np.asarray(mask, dtype=bool)
        return Segments(self.start[mask], self.end[mask], self.width[mask], self.thickness[mask],
                        tuple(np.array(self.layer, dtype=object)[mask]), tuple(np.array(self.part, dtype=object)[mask]))


def _thickness(thickness):
    if thickness is None:
        return dict(DRAWN_THICKNESS)
    if isinstance(thickness, bool) or not isinstance(thickness, numbers.Real) or not math.isfinite(thickness) \
            or thickness < 0:
        raise ValueError("thickness=%r is not a thickness in metres" % (thickness,))
    return {"TM2": float(thickness), "TM1": float(thickness)}


def segments(w, s, d, nr_r, thickness=None, placement=None):
    """Segments of one drawn spiral. thickness None takes the drawn metal, a number sets both top metals.

    Layer heights stay those of the drawn stack for any thickness. A via is a vertical
    piece from the centre of TopMetal1 to that of TopMetal2 with the w by w section of its
    array.
    """
    metal = _thickness(thickness)
    placement = Placement() if placement is None else placement
    if not isinstance(placement, Placement):
        raise ValueError("placement=%r is not a Placement" % (placement,))
    path = centre_line(w, s, d, nr_r)
    width = pcell_rings(w, s, d, nr_r).w

    pieces = []
    for (x0, y0, layer0, part0), (x1, y1, layer1, part1) in zip(path, path[1:]):
        part = "lead" if part0 == "lead" and part1 == "lead" else "winding"
        if layer0 != layer1:
            pieces.append([(x0, y0, LAYER_DEPTH[layer0]), (x1, y1, LAYER_DEPTH[layer1]), width, width, "via", part])
        elif math.hypot(x1 - x0, y1 - y0) > 1e-9:
            pieces.append([(x0, y0, LAYER_DEPTH[layer0]), (x1, y1, LAYER_DEPTH[layer1]), width,
                           metal[layer0] * 1e6, layer0, part])

    # join straight runs on one layer
    joined = [pieces[0]]
    for piece in pieces[1:]:
        previous = joined[-1]
        if piece[4] == previous[4] != "via" and piece[5] == previous[5]:
            a = np.subtract(previous[1], previous[0])
            b = np.subtract(piece[1], piece[0])
            if np.linalg.norm(np.cross(a, b)) < 1e-9 * np.linalg.norm(a) * np.linalg.norm(b) and np.dot(a, b) > 0:
                previous[1] = piece[1]
                continue
        joined.append(piece)

    start = placement.apply(np.array([piece[0] for piece in joined]) * 1e-6)
    end = placement.apply(np.array([piece[1] for piece in joined]) * 1e-6)
    return Segments(start, end, np.array([piece[2] for piece in joined]) * 1e-6,
                    np.array([piece[3] for piece in joined]) * 1e-6,
                    tuple(piece[4] for piece in joined), tuple(piece[5] for piece in joined))


# partial inductance of straight pieces

def rectangle_gmd(width, thickness):
    """Geometric mean distance of a width by thickness rectangle from itself (Rosa's exact form)."""
    a, b = np.broadcast_arrays(np.asarray(width, dtype=float), np.asarray(thickness, dtype=float))
    if np.any(a <= 0) or np.any(b < 0):
        raise ValueError("a bar needs a positive width and a thickness of zero or more")
    log = np.log(a) - 1.5
    thick = b > 0
    if np.any(thick):
        a, b = a[thick], b[thick]
        q, r = a / b, b / a
        log_thick = (0.5 * np.log(a * a + b * b) - q * q / 12 * np.log1p(r * r) - r * r / 12 * np.log1p(q * q)
                     + 2 / 3 * q * np.arctan(r) + 2 / 3 * r * np.arctan(q) - 25 / 12)
        log = np.array(log, dtype=float)
        log[thick] = log_thick
    return np.exp(log)


@functools.lru_cache(maxsize=None)
def _gauss(count):
    return np.polynomial.legendre.leggauss(count)


def _section_points(width, thickness):
    """Gauss points of a rectangle centred at 0, (pairs, nodes, 2), with weights summing to 1."""
    across, weight_across = _gauss(SECTION_NODES[0])
    along, weight_along = _gauss(SECTION_NODES[1])
    u = np.repeat(across, SECTION_NODES[1])
    v = np.tile(along, SECTION_NODES[0])
    weight = np.repeat(weight_across, SECTION_NODES[1]) * np.tile(weight_along, SECTION_NODES[0]) / 4
    points = np.stack([u[None, :] * width[:, None] / 2, v[None, :] * thickness[:, None] / 2], axis=-1)
    return points, weight


def section_gmd(offset, width_a, thickness_a, width_b, thickness_b):
    """Geometric mean distance between two parallel bar sections whose centres are offset (pairs, 2)."""
    points_a, weight = _section_points(width_a, thickness_a)
    points_b, _ = _section_points(width_b, thickness_b)
    difference = points_b[:, None, :, :] + offset[:, None, None, :] - points_a[:, :, None, :]
    log = 0.5 * np.log(np.sum(difference ** 2, axis=-1))
    return np.exp(np.einsum("pij,i,j->p", log, weight, weight))


def _parallel_integral(x1, x2, y1, y2, rho):
    """Double integral of 1/r between two parallel filaments a distance rho apart.

    At rho = 0 the pieces must not overlap along their axis; the terms in ln(rho) then cancel.
    """
    def primitive(z):
        with np.errstate(divide="ignore", invalid="ignore"):
            apart = z * np.arcsinh(z / rho) - np.sqrt(z * z + rho * rho)
            size = np.abs(z)
            collinear = np.where(size > 0, size * np.log(np.where(size > 0, size, 1.0)) - size, 0.0)
        return np.where(rho > 0, apart, collinear)
    return primitive(x2 - y1) - primitive(x1 - y1) - primitive(x2 - y2) + primitive(x1 - y2)


def _line_integral(points, start, direction, length):
    """Integral of 1/r from each point to a straight filament, stable near its line."""
    relative = points - start
    along = relative @ direction if relative.ndim == 2 else np.einsum("pnk,pk->pn", relative, direction)
    height = np.maximum(np.sum(relative ** 2, axis=-1) - along ** 2, 0.0)
    tail = length - along
    head = -along
    r_tail = np.sqrt(tail ** 2 + height)
    r_head = np.sqrt(head ** 2 + height)
    with np.errstate(divide="ignore", invalid="ignore"):
        before = np.log((tail + r_tail) / (head + r_head))
        beyond = np.log((r_head - head) / (r_tail - tail))
        beside = np.log((tail + r_tail) * (r_head - head) / height)
    return np.where(head >= 0, before, np.where(tail <= 0, beyond, beside))


def _touch_inside(start_a, end_a, start_b, end_b):
    """True for two non-parallel segments that meet anywhere but at an end of both."""
    d1, d2, r = end_a - start_a, end_b - start_b, start_a - start_b
    a, e = np.sum(d1 * d1, axis=1), np.sum(d2 * d2, axis=1)
    b, c, f = np.sum(d1 * d2, axis=1), np.sum(d1 * r, axis=1), np.sum(d2 * r, axis=1)
    s = np.clip((b * f - c * e) / (a * e - b * b), 0.0, 1.0)
    t = (b * s + f) / e
    s = np.where(t < 0, np.clip(-c / a, 0.0, 1.0), np.where(t > 1, np.clip((b - c) / a, 0.0, 1.0), s))
    t = np.clip(t, 0.0, 1.0)
    gap = np.linalg.norm(start_a + s[:, None] * d1 - start_b - t[:, None] * d2, axis=1)
    at_ends = (np.minimum(s, 1 - s) * np.sqrt(a) < LENGTH_TOLERANCE) & (np.minimum(t, 1 - t) * np.sqrt(e) < LENGTH_TOLERANCE)
    return (gap < LENGTH_TOLERANCE) & ~at_ends


def partial_matrix(first, second):
    """Partial mutual inductances (H) between every segment of first and every segment of second.

    Parallel pieces use the closed form for two filaments at the geometric mean distance
    of their sections (Rosa's formula where the sections coincide, as for a piece with
    itself). Inclined pieces use the closed inner integral of Neumann's formula and Gauss
    points along the outer piece, spaced to take the logarithmic end point of two pieces
    that meet at a corner. Perpendicular pieces couple by nothing.
    """
    length_a, length_b = first.length, second.length
    numbers = (first.start, first.end, first.width, first.thickness, second.start, second.end, second.width,
               second.thickness)
    if not all(np.all(np.isfinite(values)) for values in numbers):
        raise ValueError("a segment has no finite position or section")
    if np.any(length_a <= 0) or np.any(length_b <= 0):
        raise ValueError("a segment has no length")
    unit_a = (first.end - first.start) / length_a[:, None]
    unit_b = (second.end - second.start) / length_b[:, None]
    cosine = unit_a @ unit_b.T
    sine = np.linalg.norm(np.cross(unit_a[:, None, :], unit_b[None, :, :]), axis=-1)
    result = np.zeros(cosine.shape)

    # parallel
    i, j = np.nonzero(sine < PARALLEL)
    if len(i):
        axis = unit_a[i]
        y1 = np.einsum("pk,pk->p", second.start[j] - first.start[i], axis)
        y2 = np.einsum("pk,pk->p", second.end[j] - first.start[i], axis)
        lateral = second.start[j] - first.start[i] - y1[:, None] * axis
        vertical = np.abs(axis[:, 2]) > 0.5
        across = np.where(vertical[:, None], np.array([1.0, 0.0, 0.0]), np.cross(np.array([0.0, 0.0, 1.0]), axis))
        upward = np.where(vertical[:, None], np.array([0.0, 1.0, 0.0]), np.array([0.0, 0.0, 1.0]))
        offset = np.stack([np.einsum("pk,pk->p", lateral, across), np.einsum("pk,pk->p", lateral, upward)], axis=-1)
        width_a, thickness_a = first.width[i], first.thickness[i]
        width_b, thickness_b = second.width[j], second.thickness[j]
        same = ((np.abs(offset) < LENGTH_TOLERANCE).all(axis=1) & np.isclose(width_a, width_b, rtol=0, atol=LENGTH_TOLERANCE)
                & np.isclose(thickness_a, thickness_b, rtol=0, atol=LENGTH_TOLERANCE))
        overlap = ((np.abs(offset[:, 0]) < (width_a + width_b) / 2 - LENGTH_TOLERANCE)
                   & (np.abs(offset[:, 1]) < (thickness_a + thickness_b) / 2 - LENGTH_TOLERANCE) & ~same)
        # Bars whose sections overlap unequally can only lie end to end; there the
        # centre distance serves, because such a pair hardly depends on its section.
        separated = ((np.maximum(y1, y2) <= LENGTH_TOLERANCE) | (np.minimum(y1, y2) >= length_a[i] - LENGTH_TOLERANCE))
        if np.any(overlap & ~separated):
            raise ValueError("two parallel bars overlap")
        distance = np.empty(len(i))
        if np.any(same):
            distance[same] = rectangle_gmd(width_a[same], thickness_a[same])
        if np.any(overlap):
            distance[overlap] = np.linalg.norm(offset[overlap], axis=1)
        # beyond FAR section sizes the mean distance is the centre distance to better than 0.1 %
        centre = np.linalg.norm(offset, axis=1)
        size = np.maximum.reduce([width_a, thickness_a, width_b, thickness_b])
        far = ~same & ~overlap & (centre > FAR * size)
        distance[far] = centre[far]
        apart = ~same & ~overlap & ~far
        if np.any(apart):
            distance[apart] = section_gmd(offset[apart], width_a[apart], thickness_a[apart],
                                          width_b[apart], thickness_b[apart])
        result[i, j] = MU0_4PI * _parallel_integral(0.0, length_a[i], y1, y2, distance)

    # inclined
    i, j = np.nonzero((sine >= PARALLEL) & (np.abs(cosine) > PARALLEL))
    if len(i):
        nodes, weights = _gauss(INCLINED_NODES)
        u = (nodes + 1) / 2
        fraction = 3 * u ** 2 - 2 * u ** 3
        weight = weights / 2 * 6 * u * (1 - u)
        points = first.start[i][:, None, :] + (first.end[i] - first.start[i])[:, None, :] * fraction[None, :, None]
        if np.any(_touch_inside(first.start[i], first.end[i], second.start[j], second.end[j])):
            raise ValueError("two inclined segments cross or touch away from their ends")
        inner = _line_integral(points, second.start[j][:, None, :], unit_b[j], length_b[j][:, None])
        result[i, j] = MU0_4PI * cosine[i, j] * length_a[i] * (inner @ weight)
    return result


def inductance(pieces):
    """Inductance (H) of one path: the sum over all pairs of its segments."""
    return float(partial_matrix(pieces, pieces).sum())


def partial_inductance(w, s, d, nr_r, thickness=None):
    """Inductance (H) of inductor2 between its pins from the partial sum, for w, s, d in metres."""
    return inductance(segments(w, s, d, nr_r, thickness))


@dataclass
class Parts:
    winding: float   # the spiral from one lead joint to the other
    closed: float    # the same, closed by a straight piece between the joints
    leads: float     # the two leads with their mutual
    between: float   # twice the mutual of leads and winding
    total: float


def parts(w, s, d, nr_r, thickness=None):
    """Split of the partial sum (H) into winding, leads and their mutual.

    The closed winding is what a current sheet describes: every turn closed, with no
    opening where the leads join.
    """
    pieces = segments(w, s, d, nr_r, thickness)
    matrix = partial_matrix(pieces, pieces)
    lead = np.array([part == "lead" for part in pieces.part])
    winding = float(matrix[~lead][:, ~lead].sum())
    leads = float(matrix[lead][:, lead].sum())
    total = float(matrix.sum())

    turns = pieces.select(~lead)
    joint = Segments(turns.end[-1:], turns.start[:1], turns.width[:1], turns.thickness[:1], turns.layer[:1],
                     ("winding",))
    closed = winding + 2 * float(partial_matrix(joint, turns).sum()) + float(partial_matrix(joint, joint).sum())
    return Parts(winding, closed, leads, total - winding - leads, total)


def _extent(pieces):
    half = np.maximum(pieces.width, pieces.thickness)[:, None] / 2
    points = np.concatenate([pieces.start[:, :2] - half, pieces.end[:, :2] - half,
                             pieces.start[:, :2] + half, pieces.end[:, :2] + half])
    return points.min(axis=0), points.max(axis=0)


def mutual_inductance(first, first_placement, second, second_placement, thickness=None):
    """Mutual inductance (H) between two placed spirals with their leads.

    first and second are geometries (w, s, d, nr_r) in metres. Each current runs from
    its LA to its LB, so M is positive where the two fields add inside both windings.
    """
    a = segments(*first, thickness=thickness, placement=first_placement)
    b = segments(*second, thickness=thickness, placement=second_placement)
    low_a, high_a = _extent(a)
    low_b, high_b = _extent(b)
    if np.all(low_a < high_b) and np.all(low_b < high_a):
        raise ValueError("the two spirals overlap")
    return float(partial_matrix(a, b).sum())


def coupling(first, first_placement, second, second_placement, thickness=None):
    """Coupling factor k = M / sqrt(L1 L2) of two placed spirals."""
    mutual = mutual_inductance(first, first_placement, second, second_placement, thickness)
    return mutual / math.sqrt(partial_inductance(*first, thickness) * partial_inductance(*second, thickness))


def far_mutual(first, second, pieces=8):
    """Mutual inductance (H) of two sets of segments far apart, by the midpoint rule of Neumann's formula.

    Each segment is cut into `pieces` equal parts. Good where the sets are farther apart than
    their longest part, as two spirals beyond their keep-outs are; mutual_inductance() is the
    exact sum for any distance.
    """
    if isinstance(pieces, bool) or int(pieces) != pieces or pieces < 1:
        raise ValueError("pieces=%r is not a whole number of at least 1" % (pieces,))
    fractions = (np.arange(pieces) + 0.5) / pieces

    def parts(segments):
        step = (segments.end - segments.start) / pieces
        middle = segments.start[:, None, :] + fractions[None, :, None] * (segments.end - segments.start)[:, None, :]
        return middle.reshape(-1, 3), np.repeat(step, pieces, axis=0)

    middle_a, step_a = parts(first)
    middle_b, step_b = parts(second)
    distance = np.linalg.norm(middle_a[:, None, :] - middle_b[None, :, :], axis=2)
    if np.any(distance == 0):
        raise ValueError("two parts of the segments meet, so the midpoint rule does not hold")
    return float(MU0 / (4 * math.pi) * np.sum((step_a @ step_b.T) / distance))


# report

def report():
    lines = [
        "| Cell | Ls spiral (pH) | Ls (pH) | closed winding t=0 (pH) | L t=0 (pH) | L drawn (pH) "
        "| closed winding t=0 / Ls spiral | L t=0 / Ls | L drawn / Ls |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, w, s, d, turns in CELLS:
        sheet = element_values(w, s, d, turns)
        thin = parts(w, s, d, turns, 0.0)
        drawn = partial_inductance(w, s, d, turns)
        lines.append("| %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.3f | %.3f | %.3f |" % (
            name, sheet.ls_spiral * 1e12, sheet.ls * 1e12, thin.closed * 1e12, thin.total * 1e12, drawn * 1e12,
            thin.closed / sheet.ls_spiral, thin.total / sheet.ls, drawn / sheet.ls))
    return "\n".join(lines)


def main():
    argparse.ArgumentParser(description="Partial-inductance sum of each spiral beside the current sheet.").parse_args()
    print(report())


if __name__ == "__main__":
    main()
