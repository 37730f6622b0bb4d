"""Lumped pi model of the kit's spiral inductor PCell inductor2 (library SG13_dev).

The element values come from the same formulas as models/sg13g2_spiral.lib: Mohan's
current-sheet inductance plus the loop inductance of the two feed leads, Yue and Wong's
skin-corrected series resistance and their oxide and substrate shunt branches, with the
layer stack of the kit's typical interconnect technology file and the capacitance
coefficients of the kit's Magic extraction rules. A second coefficient set, "fitted", keeps
that form with Mohan's coefficients, a current-crowding factor for Rs and multipliers of the
capacitances fitted to our own field solutions (models/em/fit.toml, written by
boa_phase.emfit; models/sg13g2_spiral_fitted.lib is its ngspice twin). Lengths inside the
geometry code are in micrometres, as in the PCell; everything returned is in SI units.
"""

import math
import numbers
import pathlib
import tomllib
from dataclasses import dataclass

import numpy as np

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
ROOT2 = math.sqrt(2.0)

# Mohan et al., current sheet, octagon
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19

# kit layer stack (typical interconnect technology file)
TM2_SHEET, TM2_THICKNESS = 0.011, 3.0e-6
TM1_SHEET, TM1_THICKNESS = 0.018, 2.0e-6
TOPVIA2_RESISTANCE = 1.1
# sheet resistance temperature coefficients (SG13G2 Process Specification, section 2.13)
TM2_TC, TM1_TC = 3800e-6, 3700e-6
NOMINAL_TEMPERATURE = 27.0
ER_OXIDE = 4.1
OXIDE_TM1_TM2 = 4.8e-6 - TM1_THICKNESS

# Magic's coefficients in the kit's extraction rules (first style): to substrate in
# aF/um2 of area and aF/um of edge, and between facing edges of one metal
# coefficient/(gap + offset) aF per um of facing length, with the gap in um
TM2_AREA_CAP, TM2_EDGE_CAP = 3.233, 31.175
TM1_AREA_CAP, TM1_EDGE_CAP = 5.649, 37.383
TM2_SIDEWALL, TM2_SIDEWALL_OFFSET = 227.323, 1.893
TM1_SIDEWALL, TM1_SIDEWALL_OFFSET = 162.172, 0.343

# substrate
RHO_SUBSTRATE = 0.5
ER_SILICON = 11.9
# Assumed depth of the substrate path under the winding. Rsi scales with it and Csi
# with its inverse, while their product (the substrate's own time constant) does not.
SUBSTRATE_DEPTH = 50e-6

SKIN_FREQUENCY = 19.5e9

# PCell layout rules, in um
MIN_WIDTH = 2.0
MIN_SPACE = 2.1
TURN_GRID = 0.01
LEAD_START = -1.0
WINDING_START = 30.0
TOLERANCE = 1e-6


def grid_fix(x):
    """The PCell's GridFix on the 5 nm kit grid (rounds down)."""
    return math.floor(x / 0.005 + 0.001) * 0.005


def minimum_diameter(width, space, turns):
    """inductor_minD of the kit's utility functions, in um, for width and space in um."""
    if turns == 1:
        return grid_fix((space + 2 * width) * (1 + ROOT2) / 2 + 2 * TURN_GRID) * 2
    cross = grid_fix(width / ROOT2 + space / 2) + grid_fix(space * 0.4143)
    if turns == 2:
        return grid_fix((cross + 0.02 + width) * 2 * (1 + ROOT2) + 0.01)
    return grid_fix((cross * 2 + 2 * space + 4 * width) * (1 + ROOT2))


# TV2.c of the kit's layout rules: TopMetal1 encloses TopVia2 by 0.5 um
TOPVIA2_ENCLOSURE = 0.5
# the PCell draws the mirrored half of each crossover via array two grid steps off its own centring
CROSSOVER_SHIFT = 0.02


def crossover_enclosure(width):
    """The least TopMetal1 enclosure (um) of a TopVia2 in the crossover via arrays that the PCell draws
    for two turns or more, for w in um.

    The PCell puts n = round((w + 0.06)/1.96 - 0.5) vias of 0.9 um at a pitch of 1.96 um across the
    width and centres them with 0.5 + (w - 1.96 n + 0.06)/2 um on each side, then draws the mirrored
    array 0.02 um towards one edge. Where the centring leaves less than 0.02 um to spare, the mirrored
    vias stand closer than 0.5 um to the edge and the kit's DRC deck flags TV2.c and TV2.d: in 0.1 um
    steps from 2 to 16 um that is w = 7.8 and 11.7 (a scan of the PCell through the kit's deck).
    """
    w = grid_fix(width / 2 + 1e-9) * 2          # the PCell's own GridFix of w/2, as it draws it
    vias = round((w + 0.06) / 1.96 - 0.5)
    return round(TOPVIA2_ENCLOSURE + (w - 1.96 * vias + 0.06) / 2 - CROSSOVER_SHIFT, 9)


def crossover_clean(width, turns):
    """True where the PCell's crossover vias keep TV2.c (always for one turn, which has no crossover)."""
    return turns < 2 or crossover_enclosure(width) >= TOPVIA2_ENCLOSURE


def _length(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError("%s=%r is not a length in metres" % (name, value))
    if not math.isfinite(value):
        raise ValueError("%s=%r is not a finite length" % (name, value))
    return float(value)


def check_geometry(w, s, d, nr_r):
    """Refuse a geometry outside the PCell's range. w, s, d in metres."""
    w, s, d = _length("w", w), _length("s", s), _length("d", d)
    if isinstance(nr_r, bool) or not isinstance(nr_r, numbers.Integral):
        raise ValueError("nr_r=%r is not a whole number of turns" % (nr_r,))
    if nr_r < 1:
        raise ValueError("nr_r=%d is below the PCell's minimum of 1 turn" % nr_r)
    if w * 1e6 < MIN_WIDTH - TOLERANCE:
        raise ValueError("w=%gu is below the PCell's minimum width %gu" % (w * 1e6, MIN_WIDTH))
    if s * 1e6 < MIN_SPACE - TOLERANCE:
        raise ValueError("s=%gu is below the PCell's minimum spacing %gu" % (s * 1e6, MIN_SPACE))
    d_min = minimum_diameter(w * 1e6, s * 1e6, int(nr_r))
    if d * 1e6 < d_min - TOLERANCE:
        raise ValueError("d=%gu is below the PCell's minimum inner diameter %gu for w=%gu s=%gu nr_r=%d"
                         % (d * 1e6, d_min, w * 1e6, s * 1e6, nr_r))
    if not crossover_clean(w * 1e6, int(nr_r)):
        raise ValueError("w=%gu with nr_r=%d: the PCell's crossover vias are enclosed by %.2fu of TopMetal1, "
                         "below TV2.c's %gu" % (w * 1e6, nr_r, crossover_enclosure(w * 1e6), TOPVIA2_ENCLOSURE))


def skin_factor(sheet, thickness, frequency=SKIN_FREQUENCY):
    """Ratio of Yue and Wong's skin-effect resistance to the DC resistance."""
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    return thickness / (depth * (1 - math.exp(-thickness / depth)))


def skin_temperature_coefficient(sheet, thickness, coefficient, frequency=SKIN_FREQUENCY):
    """First-order temperature coefficient of the skin-corrected resistance.

    The depth grows with the square root of the resistivity, so the resistance follows
    rho to the power 1 - (1 - g)/2 with g = x exp(-x)/(1 - exp(-x)) and x = t/depth.
    """
    x = thickness / math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    g = x * math.exp(-x) / (1 - math.exp(-x))
    return coefficient * (1 - (1 - g) / 2)


def crowding_factor(width, sheet, thickness, a, b, frequency=SKIN_FREQUENCY):
    """Current-crowding factor of the fitted model, 1 + a (w/delta)^b, for a width in metres (a float or an array)."""
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    return 1 + a * (width / depth) ** b


def crowding_temperature_coefficient(width, sheet, thickness, coefficient, a, b, frequency=SKIN_FREQUENCY):
    """First-order temperature coefficient of the crowded resistance.

    The depth grows with the square root of the resistivity, so (w/delta)^b falls as
    rho^(-b/2) and R follows rho to the power 1 - (b/2)(F - 1)/F.
    """
    factor = crowding_factor(width, sheet, thickness, a, b, frequency)
    return coefficient * (1 - b / 2 * (factor - 1) / factor)


# model choice

MODELS = ("first", "fitted")
FIT = pathlib.Path(__file__).resolve().parents[3] / "models" / "em" / "fit.toml"
# terms whose residual over the field solutions sets a model corner
RESIDUAL_TERMS = ("spiral_l", "spiral_rs", "spiral_c_a", "spiral_c_b", "spiral_cox", "spiral_cs", "wire_l", "wire_r")


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    """One coefficient set of the model.

    crowding and wire_crowding are None for Yue and Wong's one-sided skin factor, or (a, b)
    of the crowding factor 1 + a (w/delta)^b with delta at frequency; cox_area, cox_edge and
    cs multiply the kit's area and edge coefficients and the model's Cs.
    """
    c1: float
    c2: float
    c3: float
    c4: float
    crowding: tuple = None
    cox_area: float = 1.0
    cox_edge: float = 1.0
    cs: float = 1.0
    wire_crowding: tuple = None
    frequency: float = SKIN_FREQUENCY


FIRST = Coefficients(C1, C2, C3, C4)


@dataclass(frozen=True)
class Fit:
    """The fitted coefficients with their residuals, field over model less one, as (least, greatest)."""
    coefficients: Coefficients
    residuals: dict
    wire_l_ratio: float
    table: str
    path: str


def _fit_number(path, data, section, key, kind="positive"):
    """One number of a fit file: kind "positive", "not negative" or "finite"."""
    try:
        value = data[section][key]
    except (KeyError, TypeError):
        raise FitError("%s: no key %s.%s" % (path, section, key))
    good = not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value) and (
        kind == "finite" or (value > 0 if kind == "positive" else value >= 0))
    if not good:
        raise FitError("%s: key %s.%s=%r is not a %s number" % (path, section, key, value, kind))
    return float(value)


def read_fit(path=None):
    """The coefficient set and residuals of a fit file (FIT by default); a missing or garbled file or key raises
    FitError."""
    path = pathlib.Path(FIT if path is None else path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise FitError("%s: cannot read the fit file (%s); it is written by python -m boa_phase.sg13g2.emfit"
                       % (path, getattr(error, "strerror", None) or error))
    except tomllib.TOMLDecodeError as error:
        raise FitError("%s: not TOML: %s" % (path, error))
    table = data.get("table")
    if not isinstance(table, str) or not table:
        raise FitError("%s: no key table naming the solutions it was fitted to" % path)
    spiral = [_fit_number(path, data, "spiral", key, kind) for key, kind in (
        ("c1", "positive"), ("c2", "positive"), ("c3", "finite"), ("c4", "finite"), ("crowding_a", "not negative"),
        ("crowding_b", "positive"), ("cox_area", "positive"), ("cox_edge", "positive"), ("cs", "positive"))]
    wire = [_fit_number(path, data, "wire", key, kind) for key, kind in (
        ("crowding_a", "not negative"), ("crowding_b", "positive"), ("l_ratio", "positive"))]
    residuals = {}
    for term in RESIDUAL_TERMS:
        value = data.get("residual", {}).get(term) if isinstance(data.get("residual"), dict) else None
        if value is None:
            raise FitError("%s: no key residual.%s" % (path, term))
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, numbers.Real) and not isinstance(v, bool) and math.isfinite(v) and v > -1
                           for v in value) or value[0] > value[1]):
            raise FitError("%s: key residual.%s=%r is not [least, greatest] above -1" % (path, term, value))
        residuals[term] = (float(value[0]), float(value[1]))
    c1, c2, c3, c4, a, b, cox_area, cox_edge, cs = spiral
    coefficients = Coefficients(c1, c2, c3, c4, (a, b), cox_area, cox_edge, cs, (wire[0], wire[1]))
    return Fit(coefficients, residuals, wire[2], table, str(path))


_FITS = {}


def load_fit(path=None):
    """read_fit, kept while the file's time and size stay the same."""
    path = pathlib.Path(FIT if path is None else path)
    try:
        stamp = path.stat()
        key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)
    except OSError:
        return read_fit(path)
    if key not in _FITS:
        _FITS[key] = read_fit(path)
    return _FITS[key]


def coefficients(model):
    """The coefficient set of a model: "first", "fitted" (models/em/fit.toml) or a Coefficients itself."""
    if isinstance(model, Coefficients):
        return model
    if model == "first":
        return FIRST
    if model == "fitted":
        return load_fit().coefficients
    raise ValueError("model=%r is none of %s" % (model, ", ".join(MODELS)))


def wire_resistance_factor(width, sheet, thickness, coefficient, model="first"):
    """The factor from DC to the model's resistance of a top-metal wire, and its temperature coefficient.

    width in metres. The first model takes Yue and Wong's skin factor, which does not
    depend on the width, and the fitted one the wires' crowding factor.
    """
    chosen = coefficients(model)
    if chosen.wire_crowding is None:
        return skin_factor(sheet, thickness), skin_temperature_coefficient(sheet, thickness, coefficient)
    a, b = chosen.wire_crowding
    return (crowding_factor(width, sheet, thickness, a, b, chosen.frequency),
            crowding_temperature_coefficient(width, sheet, thickness, coefficient, a, b, chosen.frequency))


def bar_self(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar (Grover)."""
    return MU0 * length / (2 * math.pi) * (
        math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)


def bar_mutual(length, distance):
    """Partial mutual inductance of two parallel bars of equal length (Grover, filaments)."""
    ratio = length / distance
    return MU0 * length / (2 * math.pi) * (
        math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


@dataclass
class Spiral:
    ls_spiral: float
    ls_leads: float
    rs_dc: float
    rs: float
    cs: float
    cox: float
    csi: float
    rsi: float
    d_out: float
    lead_length: float
    lead_pitch: float
    length_tm2: float
    length_tm1: float
    overlaps: int
    # same-metal edges facing across s: the two ends of the winding in TopMetal2 and
    # in TopMetal1, and adjacent turns (TopMetal2), each length counted once
    end_facing_tm2: float = 0.0
    end_facing_tm1: float = 0.0
    turn_facing: float = 0.0
    # substrate area under the whole spiral that sets Csi and Rsi
    footprint: float = 0.0

    @property
    def ls(self):
        return self.ls_spiral + self.ls_leads


def element_values(w, s, d, nr_r, postsim=0, temperature=NOMINAL_TEMPERATURE, model="first"):
    """Element values of the pi model for a PCell geometry (w, s, d in metres), at a temperature in C.

    model is "first", "fitted" or a Coefficients.
    """
    chosen = coefficients(model)
    check_geometry(w, s, d, nr_r)
    if isinstance(temperature, bool) or not isinstance(temperature, numbers.Real) or not math.isfinite(temperature):
        raise ValueError("temperature=%r is not a temperature in C" % (temperature,))
    if postsim not in (0, 1):
        raise ValueError("postsim=%r is neither 0 nor 1" % (postsim,))
    width, space, inner, turns = w * 1e6, s * 1e6, d * 1e6, int(nr_r)

    # winding: each turn's diameter grows by 2 (s + w + 10 nm)
    outer = inner + 2 * turns * width + 2 * (turns - 1) * (space + TURN_GRID)
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    ls_spiral = MU0 * turns ** 2 * average * 1e-6 * chosen.c1 / 2 * (
        math.log(chosen.c2 / fill) + chosen.c3 * fill + chosen.c4 * fill ** 2)

    # feed leads, from the pin edge to the centre line of the turn they join
    x_via = grid_fix(width / ROOT2 + space / 2) + grid_fix(space * 0.4143) + 2 * TURN_GRID
    x_lead = (width + space) / 2 if turns <= 2 else x_via + 1.5 * width + space
    pitch = 2 * x_lead
    lead = WINDING_START - LEAD_START + (turns - 1) * (width + space) + width / 2
    lead_thickness = TM2_THICKNESS if turns == 1 else TM1_THICKNESS
    ls_leads = 2 * (bar_self(lead * 1e-6, width * 1e-6, lead_thickness) - bar_mutual(lead * 1e-6, pitch * 1e-6))

    # Path lengths per metal. At each crossover one ring top, between the via centres,
    # moves to TopMetal1 and both pieces gain the diagonal jog of one pitch.
    rings = 8 * (ROOT2 - 1) * turns * (inner + width + (turns - 1) * (space + width + TURN_GRID))
    diagonal = (ROOT2 - 1) * (width + space)
    crossover = 2 * x_via + width + diagonal
    length_tm1 = (turns - 1) * crossover + (0 if turns == 1 else 2 * lead)
    length_tm2 = rings - pitch - (turns - 1) * (2 * x_via + width - diagonal) + (2 * lead if turns == 1 else 0)
    vias = math.floor((width + 0.06) / 1.96)
    r_vias = 0.0 if turns == 1 else 2 * turns * TOPVIA2_RESISTANCE / vias ** 2

    r_tm2 = TM2_SHEET * length_tm2 / width
    r_tm1 = TM1_SHEET * length_tm1 / width
    rs_dc = r_tm2 + r_tm1 + r_vias
    if chosen.crowding is None:
        ac_tm2 = r_tm2 * skin_factor(TM2_SHEET, TM2_THICKNESS)
        ac_tm1 = r_tm1 * skin_factor(TM1_SHEET, TM1_THICKNESS) + r_vias
        coefficient = (ac_tm2 * skin_temperature_coefficient(TM2_SHEET, TM2_THICKNESS, TM2_TC)
                       + ac_tm1 * skin_temperature_coefficient(TM1_SHEET, TM1_THICKNESS, TM1_TC)) / (ac_tm2 + ac_tm1)
    else:
        a, b = chosen.crowding
        f = chosen.frequency
        ac_tm2 = r_tm2 * crowding_factor(w, TM2_SHEET, TM2_THICKNESS, a, b, f)
        ac_tm1 = r_tm1 * crowding_factor(w, TM1_SHEET, TM1_THICKNESS, a, b, f) + r_vias
        coefficient = (ac_tm2 * crowding_temperature_coefficient(w, TM2_SHEET, TM2_THICKNESS, TM2_TC, a, b, f)
                       + ac_tm1 * crowding_temperature_coefficient(w, TM1_SHEET, TM1_THICKNESS, TM1_TC, a, b, f)
                       ) / (ac_tm2 + ac_tm1)
    rs = (ac_tm2 + ac_tm1) * (1 + coefficient * (temperature - NOMINAL_TEMPERATURE))

    # Same-metal edges facing across s. The leads of one or two turns face each other
    # from the pin edge to the top of the lead; with two turns the innermost turn's
    # TopMetal2 ends face each other above the lead ends for w more. Leads of three
    # turns or more are further apart than Magic's 8 um side halo and add nothing.
    end_facing_tm2 = WINDING_START - LEAD_START + width if turns == 1 else (width if turns == 2 else 0.0)
    end_facing_tm1 = WINDING_START - LEAD_START + 2 * width + space if turns == 2 else 0.0

    # Adjacent turns k and k + 1 face each other along the outer edge of turn k, less
    # 2 x_via where they cross, and on the other side less the gap of the lead entry
    # (k = 0), the jog of the neighbouring crossover (last pair) or 2 x_via between two
    # neighbouring crossovers (the pairs in between).
    x_cross = grid_fix(width / ROOT2 + space / 2)
    turn_facing = 0.0
    for k in range(turns - 1):
        if k == 0:
            other_side = space if turns == 2 else 2 * (x_via + space + width)
        elif k == turns - 2:
            other_side = x_via + width + space - x_cross
        else:
            other_side = 2 * x_via
        edge = 8 * (ROOT2 - 1) * (inner + 2 * k * (space + width + TURN_GRID) + 2 * width)
        turn_facing += edge - 2 * x_via - other_side

    # Cs: facing edges, with Magic's sidewall coefficients, and the TopMetal1/TopMetal2
    # overlaps. The ends see the whole voltage from LA to LB and adjacent turns about
    # 1/nr_r of it, so the turns count with 1/nr_r**2 of the energy.
    overlaps = 3 * (turns - 1)
    side_tm2 = TM2_SIDEWALL / (space + TM2_SIDEWALL_OFFSET)
    side_tm1 = TM1_SIDEWALL / (space + TM1_SIDEWALL_OFFSET)
    cs = ((side_tm2 * (end_facing_tm2 + turn_facing / turns ** 2) + side_tm1 * end_facing_tm1) * 1e-18
          + overlaps * (width * 1e-6) ** 2 * EPS0 * ER_OXIDE / OXIDE_TM1_TM2) * chosen.cs

    # Cox: area and edge coefficients of each metal, half at each end. TopMetal2 over a
    # TopMetal1 crossing sees TopMetal1 and not the substrate. Facing edges lose their
    # fringe to the neighbour (Cs), and the ends of each piece are left out, because
    # they sit in a via pad or continue into the wiring at the pins.
    area_tm2 = width * length_tm2 - overlaps * width ** 2
    area_tm1 = width * length_tm1
    edge_tm2 = 2 * length_tm2 - 2 * (end_facing_tm2 + turn_facing)
    edge_tm1 = 2 * length_tm1 - 2 * end_facing_tm1
    area_cap_tm2, edge_cap_tm2 = chosen.cox_area * TM2_AREA_CAP, chosen.cox_edge * TM2_EDGE_CAP
    area_cap_tm1, edge_cap_tm1 = chosen.cox_area * TM1_AREA_CAP, chosen.cox_edge * TM1_EDGE_CAP
    cox = (area_cap_tm2 * area_tm2 + edge_cap_tm2 * edge_tm2
           + area_cap_tm1 * area_tm1 + edge_cap_tm1 * edge_tm1) * 1e-18 / 2

    # Csi and Rsi: the substrate under the plates and under the fringe, each edge
    # counting as a strip of edge/area coefficient width (9.6 um for TopMetal2). With
    # the fitted multipliers it is the area that gives the fitted Cox with the kit's area
    # coefficients alone.
    footprint = (chosen.cox_area * area_tm2 + edge_tm2 * edge_cap_tm2 / TM2_AREA_CAP
                 + chosen.cox_area * area_tm1 + edge_tm1 * edge_cap_tm1 / TM1_AREA_CAP) * 1e-12
    csi = footprint / 2 * EPS0 * ER_SILICON / SUBSTRATE_DEPTH
    rsi = 2 * RHO_SUBSTRATE * SUBSTRATE_DEPTH / footprint
    if postsim:
        cox = csi = 0.0
        rsi = math.inf

    return Spiral(ls_spiral, ls_leads, rs_dc, rs, cs, cox, csi, rsi, outer * 1e-6, lead * 1e-6,
                  pitch * 1e-6, length_tm2 * 1e-6, length_tm1 * 1e-6, overlaps,
                  end_facing_tm2 * 1e-6, end_facing_tm1 * 1e-6, turn_facing * 1e-6, footprint)


def series_impedance(spiral, frequency):
    return spiral.rs + 2j * math.pi * frequency * spiral.ls


def y_parameters(spiral, frequency):
    """Two-port admittance matrix between LA and LB, with sub at ground."""
    omega = 2 * math.pi * frequency
    series = 1 / series_impedance(spiral, frequency) + 1j * omega * spiral.cs
    if spiral.cox == 0:
        shunt = 0j
    else:
        substrate = 1 / spiral.rsi + 1j * omega * spiral.csi
        shunt = 1 / (1 / (1j * omega * spiral.cox) + 1 / substrate)
    return np.array([[series + shunt, -series], [-series, series + shunt]])


def input_impedance(spiral, frequency):
    """Impedance into LA with LB and sub at ground."""
    return 1 / y_parameters(spiral, frequency)[0, 0]


# report


# the cells whose estimate runs/spiral-estimate.md gives: name, w, s, d and turns
CELLS = (
    ("PCell default", 2e-6, 2.1e-6, 15.48e-6, 1),
    ("spiral_150p", 8e-6, 2.1e-6, 66e-6, 1),
    ("spiral_500p", 6e-6, 2.1e-6, 60e-6, 2),
)
