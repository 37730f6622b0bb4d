"""SG13G2 devices for the network's elements, and their lumped equivalents at every corner.

An element value maps to an rppd or a cap_cmim geometry. The corner table holds, for
each corner of the specification and each of our spiral model corners, the rppd and
cap_cmim coefficients that ngspice measures on the kit's own models at that corner's
library and temperature, and the equivalents of many candidates follow from it in numpy.
"""
import functools
import math
import numbers
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from boa_phase.network import spice
from boa_phase.sg13g2 import inductor

# the package's copy of signoff/qaf.limits.toml (python -m boa_phase.sg13g2.speccopy), read from any folder
LIMITS = Path(__file__).resolve().parents[1] / "qaf_limits.toml"
# the spiral model's ngspice library of each coefficient set
LIBRARIES = {"first": Path("models/sg13g2_spiral.lib"), "fitted": Path("models/sg13g2_spiral_fitted.lib")}

# rppd, typical: 260 ohm/sq body, 35 ohm um at each head, 12 nm width offset (6 nm in the kit's subcircuit and 6 nm of xw in its model)
RPPD_SHEET = 260.0
RPPD_HEAD = 35.0
RPPD_DW = 0.012
RPPD_LENGTH = 2.0
RPPD_MIN_WIDTH = 0.5

# cap_cmim, typical: 1.5 fF/um2 and 0.04 fF/um of edge
CMIM_AREA = 1.5e-15
CMIM_EDGE = 0.04e-15
CMIM_MIN = 2.0
CMIM_MAX = 30.0


def rppd_resistance(w, l, b=0):
    """Typical resistance of an unbent rppd body of w by l um."""
    if b:
        raise ValueError("bent rppd bodies are not mapped yet")
    return RPPD_SHEET * l / (w + RPPD_DW) + 2 * RPPD_HEAD / w


def rppd_geometry(resistance):
    """w and l in um: the body stays 2 um long (mismatch), and grows only below the minimum width."""
    if not resistance > 0:
        raise ValueError("rppd resistance %r is not positive" % (resistance,))
    if rppd_resistance(RPPD_MIN_WIDTH, RPPD_LENGTH) < resistance:
        length = (resistance - 2 * RPPD_HEAD / RPPD_MIN_WIDTH) * (RPPD_MIN_WIDTH + RPPD_DW) / RPPD_SHEET
        return RPPD_MIN_WIDTH, length
    low, high = RPPD_MIN_WIDTH, 1e4
    for _ in range(200):
        middle = (low + high) / 2
        if rppd_resistance(middle, RPPD_LENGTH) > resistance:
            low = middle
        else:
            high = middle
    return (low + high) / 2, RPPD_LENGTH


def cmim_capacitance(w, l):
    return CMIM_AREA * w * l + CMIM_EDGE * 2 * (w + l)


def cmim_geometry(capacitance):
    """Side in um of a square cap_cmim of this typical capacitance."""
    if not capacitance > 0:
        raise ValueError("cap_cmim capacitance %r is not positive" % (capacitance,))
    side = (-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)
    if not CMIM_MIN <= side <= CMIM_MAX:
        raise ValueError("cap_cmim of %g F needs a side of %.2f um, outside %g to %g um"
                         % (capacitance, side, CMIM_MIN, CMIM_MAX))
    return side


def corners(path=LIMITS):
    """The corners of the specification, as dicts with name, temp, res and cap."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError("%s: cannot read the file (%s)" % (path, getattr(error, "strerror", None) or error))
    except tomllib.TOMLDecodeError as error:
        raise ValueError("%s: not TOML: %s" % (path, error))
    if not isinstance(data.get("corner", []), list):
        raise ValueError("%s: corner is not a list of tables" % path)
    found = []
    for corner in data.get("corner", []):
        try:
            found.append(dict(name=corner["name"], temp=float(corner["temp"]),
                              res=corner.get("res", "typ"), cap=corner.get("cap", "typ")))
        except (KeyError, TypeError, ValueError):
            raise ValueError("%s: unreadable corner %r" % (path, corner))
    if not found:
        raise ValueError("%s holds no corner" % path)
    return found


FACTOR_DECK = """rppd and cap_cmim at one corner
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.temp {temp}
xr a 0 0 rppd w={w}u l={l}u b=0
xc c 0 cap_cmim w={side}u l={side}u
vr a 0 dc 0 ac 1
vc c 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 19.5e9 19.5e9
let zr = -1/i(vr)
let zc = -1/i(vc)
let corner_r = real(real(zr))
let corner_c = real(-1/(2*pi*19.5e9*imag(zc)))
print corner_r corner_c
.endc
.end
"""


def _measure(job):
    corner, folder, w, l, side = job
    deck = FACTOR_DECK.format(models=spice.kit_models(), res=corner["res"], cap=corner["cap"],
                              temp=corner["temp"], w=w, l=l, side=side)
    values = spice.printed(spice.run(deck, folder), ["corner_r", "corner_c"], folder)
    return values["corner_r"], values["corner_c"]


def corner_factors(folder="build/runs/corner_factors", resistance=100.0, capacitance=150e-15, workers=None):
    """R and C at every corner over their typical values at 27 C, from the kit's models.

    With the body 2 um long, heads and body scale alike with 1/w, so the factor of one
    resistance holds for every rppd of the geometry rule.
    """
    w, l = rppd_geometry(resistance)
    side = cmim_geometry(capacitance)
    reference = dict(name="reference", temp=27.0, res="typ", cap="typ")
    jobs = [(corner, Path(folder) / corner["name"], w, l, side) for corner in [reference] + corners()]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_measure, jobs))
    r0, c0 = results[0]
    return {job[0]["name"]: dict(temp=job[0]["temp"], res=job[0]["res"], cap=job[0]["cap"],
                                 r=result[0] / r0, c=result[1] / c0)
            for job, result in zip(jobs[1:], results[1:])}


# Device equivalents at every corner
#
# Geometry is in um throughout, as the PCells take it; values come back in SI units
# as arrays of shape (candidates, corners).

FREQUENCY = inductor.SKIN_FREQUENCY
GRID = 0.01

# rppd and cap_cmim ranges of the kit's PCells and Magic's generator, in um
RPPD_MIN_LENGTH = 0.5
RPPD_MAX = 1000.0

# Our model corners beside the specification's. For the first model: every one of its
# corners again with the metal's series resistance (spirals and wires) halved, because the
# skin factor of the model is about twice a 2-D estimate; and the wires' inductance 20 % low
# and high at typical, because the return path of a wire on chip is not known to better than
# that; and the via stacks and rppd heads at the device terminals 25 % more resistive at
# typical, because the drawn layout's own solution of those paths (layout/wire_inductance.py)
# reads 10 to 20 % above our count of cuts and strips (runs/qaf-views.md).
HALF_RS = "_half_rs"
WIRE_L_CORNERS = (("wires_l_low", 0.8), ("wires_l_high", 1.2))
STACK_R_CORNERS = (("stacks_r_high", 1.25),)

# For the fitted model every fitted term sits at each end of its residual over the field
# solutions (models/em/fit.toml) at typical, and the spirals' Rs at its low end at every
# cold corner and at its high end at every hot one. The stack corner stays.
SCALES = ("spiral_rs_scale", "spiral_l_scale", "spiral_cs_scale", "spiral_shunt_scale", "wire_r_scale",
          "wire_l_scale", "stack_r_scale")
FITTED_TERMS = (("spiral_l", "spiral_l_scale"), ("spiral_cs", "spiral_cs_scale"),
                ("spiral_cox", "spiral_shunt_scale"), ("wire_l", "wire_l_scale"), ("wire_r", "wire_r_scale"))
RS_LOW, RS_HIGH = "_rs_low", "_rs_high"


def residual_ends(residual):
    """The scales at the two ends of a residual (least, greatest), low end first, whatever their order."""
    first, second = (1.0 + float(value) for value in residual)
    return min(first, second), max(first, second)


def _scaled(corner, name, **scales):
    row = dict(corner, name=name, **{key: 1.0 for key in SCALES})
    row.update(scales)
    return row


def model_rows(limits=LIMITS, model="first", fit=None):
    """Every corner of the table in order: name, temp, res, cap and the scales of SCALES.

    fit is the path of the fit file for the fitted model (models/em/fit.toml by default).
    """
    if model not in inductor.MODELS:
        raise ValueError("model=%r is none of %s" % (model, ", ".join(inductor.MODELS)))
    specification = corners(limits)
    rows = [_scaled(c, c["name"]) for c in specification]
    typical = [c for c in specification if c["res"] == "typ" and c["cap"] == "typ"]
    if len(typical) != 1:
        raise ValueError("%s: the wire corners need exactly one typical corner, and there are %d"
                         % (limits, len(typical)))
    if model == "first":
        rows += [_scaled(c, c["name"] + HALF_RS, spiral_rs_scale=0.5, wire_r_scale=0.5) for c in specification]
        rows += [_scaled(typical[0], name, wire_l_scale=scale) for name, scale in WIRE_L_CORNERS]
    else:
        residuals = inductor.load_fit(inductor.FIT if fit is None else fit).residuals
        low, high = residual_ends(residuals["spiral_rs"])
        rows += [_scaled(c, c["name"] + RS_LOW, spiral_rs_scale=low) for c in specification
                 if c["temp"] < inductor.NOMINAL_TEMPERATURE]
        rows += [_scaled(c, c["name"] + RS_HIGH, spiral_rs_scale=high) for c in specification
                 if c["temp"] > inductor.NOMINAL_TEMPERATURE]
        for term, scale in FITTED_TERMS:
            for end, value in zip(("low", "high"), residual_ends(residuals[term])):
                rows.append(_scaled(typical[0], "%s_%s" % (term, end), **{scale: value}))
    rows += [_scaled(typical[0], name, stack_r_scale=scale) for name, scale in STACK_R_CORNERS]
    return rows


# fit geometries, w and l in um: two widths by two lengths for rppd, two squares and a
# rectangle for cap_cmim
RPPD_FIT = ((1.0, 1.0), (1.0, 4.0), (8.0, 1.0), (8.0, 4.0))
CMIM_FIT = ((5.0, 5.0), (20.0, 20.0), (5.0, 20.0))

# The fitted forms must reproduce every fit geometry to this fraction, or the kit's
# models have changed shape and the table is refused.
FIT_TOLERANCE = 1e-3

# cap_cmim bottom plate (MINUS, Metal5) to substrate: Magic's first extraction style,
# aF/um2 and aF/um, on a plate that encloses the MIM by 0.6 um on every side
M5_AREA_CAP = 7.136
M5_EDGE_CAP = 27.527
CMIM_PLATE_ENCLOSURE = 0.6

# wires: sheet (ohm/sq), thickness (m), temperature coefficient, area and edge
# capacitance to substrate (aF/um2, aF/um), minimum width (um)
WIRE_LAYERS = {
    "metal7": (inductor.TM2_SHEET, inductor.TM2_THICKNESS, inductor.TM2_TC,
               inductor.TM2_AREA_CAP, inductor.TM2_EDGE_CAP, 2.0),
    "metal6": (inductor.TM1_SHEET, inductor.TM1_THICKNESS, inductor.TM1_TC,
               inductor.TM1_AREA_CAP, inductor.TM1_EDGE_CAP, 1.64),
}

COEFFICIENTS = ("rppd_sheet", "rppd_end", "rppd_width_offset", "rppd_area_cap", "rppd_perimeter_cap",
                "rppd_head_length", "cmim_area_cap", "cmim_perimeter_cap", "cmim_series_r")


@dataclass(frozen=True)
class Corner:
    """One corner and the coefficients of rppd and cap_cmim measured there.

    R of an rppd is rppd_sheet l / (w + rppd_width_offset) + 2 rppd_end / w, and each
    end sees rppd_area_cap (l + rppd_head_length) w / 2 + rppd_perimeter_cap
    (l + rppd_head_length + w) to the substrate. C of a cap_cmim is cmim_area_cap w l
    + cmim_perimeter_cap 2 (w + l), in series with cmim_series_r.
    """
    name: str
    temp: float
    res: str
    cap: str
    spiral_rs_scale: float     # of the spirals' Rs
    wire_l_scale: float
    stack_r_scale: float       # of the via stacks' and rppd heads' R at the device terminals
    rppd_sheet: float          # ohm/sq
    rppd_end: float            # ohm um, each head
    rppd_width_offset: float   # um
    rppd_area_cap: float       # F/um2
    rppd_perimeter_cap: float  # F/um
    rppd_head_length: float    # um
    cmim_area_cap: float       # F/um2
    cmim_perimeter_cap: float  # F/um
    cmim_series_r: float       # ohm
    spiral_l_scale: float = 1.0
    spiral_cs_scale: float = 1.0
    spiral_shunt_scale: float = 1.0    # of Cox and Csi, and Rsi by its inverse
    wire_r_scale: float = 1.0


@dataclass(frozen=True)
class CornerTable:
    """The corners of the limits file, then our model corners of the model (model_rows)."""
    corners: tuple
    limits: Path = LIMITS
    model: str = "first"
    fit: Path = None

    def __post_init__(self):
        if not isinstance(self.corners, tuple) or not all(isinstance(c, Corner) for c in self.corners):
            raise ValueError("a corner table holds a tuple of Corner")
        expected = [(r["name"], r["temp"], r["res"], r["cap"]) + tuple(r[key] for key in SCALES)
                    for r in model_rows(self.limits, self.model, self.fit)]
        found = [(c.name, c.temp, c.res, c.cap) + tuple(getattr(c, key) for key in SCALES) for c in self.corners]
        if found != expected:
            missing = [row[0] for row in expected if row not in found]
            extra = [row[0] for row in found if row not in expected]
            raise ValueError("the corner table does not hold the corners of %s and our %s model corners "
                             "in order (missing %s, unexpected %s)"
                             % (self.limits, self.model, ", ".join(missing) or "none", ", ".join(extra) or "none"))
        for corner in self.corners:
            for field in COEFFICIENTS:
                value = getattr(corner, field)
                if isinstance(value, bool) or not isinstance(value, numbers.Real) or not (
                        math.isfinite(value) and value > 0):
                    raise ValueError("corner %s: %s=%r is not a positive number" % (corner.name, field, value))

    @property
    def names(self):
        return [corner.name for corner in self.corners]

    def column(self, field):
        """One field of every corner as an array of shape (corners,)."""
        return np.array([getattr(corner, field) for corner in self.corners], dtype=float)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ValueError("the corner table has no corner %r" % (name,))


TABLE_DECK = """rppd and cap_cmim coefficients at corner {name}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.temp {temp}
{elements}
.control
set num_threads=1
set numdgt=12
ac lin 1 {frequency} {frequency}
{measures}
.endc
.end
"""


def table_deck(corner, rppd=RPPD_FIT, cmim=CMIM_FIT, frequency=FREQUENCY):
    """Deck that prints the two-port equivalents of rppd and cap_cmim geometries at one corner.

    Every device sits between a driven port and a port held at 0 V. rppd_r<k> is
    Re(-1/Y21) and rppd_c<k> is Im(Y11 + Y21)/omega, with bn grounded; cmim_c<k> and
    cmim_r<k> are the capacitance and resistance of 1/Y11, with MINUS on the quiet port.
    """
    elements, measures = [], []
    omega = "(2*pi*%r)" % frequency
    for k, (w, l) in enumerate(rppd):
        elements += ["xr%d ra%d rb%d 0 rppd w=%ru l=%ru b=0" % (k, k, k, w, l),
                     "vra%d ra%d 0 dc 0 ac 1" % (k, k), "vrb%d rb%d 0 dc 0 ac 0" % (k, k)]
        measures += ["let rppd_r%d = real(1/i(vrb%d))" % (k, k),
                     "let rppd_c%d = imag(-i(vra%d) - i(vrb%d))/%s" % (k, k, k, omega),
                     "print rppd_r%d rppd_c%d" % (k, k)]
    for k, (w, l) in enumerate(cmim):
        elements += ["xc%d ca%d cb%d cap_cmim w=%ru l=%ru" % (k, k, k, w, l),
                     "vca%d ca%d 0 dc 0 ac 1" % (k, k), "vcb%d cb%d 0 dc 0 ac 0" % (k, k)]
        measures += ["let cmim_z%d = -1/i(vca%d)" % (k, k),
                     "let cmim_c%d = -1/(%s*imag(cmim_z%d))" % (k, omega, k),
                     "let cmim_r%d = real(cmim_z%d)" % (k, k),
                     "print cmim_c%d cmim_r%d" % (k, k)]
    return TABLE_DECK.format(name=corner["name"], models=spice.kit_models(), res=corner["res"],
                             cap=corner["cap"], temp=corner["temp"], elements="\n".join(elements),
                             frequency=frequency, measures="\n".join(measures))


def measure(corner, folder, rppd=RPPD_FIT, cmim=CMIM_FIT, frequency=FREQUENCY):
    """R and end capacitance of each rppd, C and series R of each cap_cmim, from ngspice."""
    names = (["rppd_r%d" % k for k in range(len(rppd))] + ["rppd_c%d" % k for k in range(len(rppd))]
             + ["cmim_c%d" % k for k in range(len(cmim))] + ["cmim_r%d" % k for k in range(len(cmim))])
    values = spice.printed(spice.run(table_deck(corner, rppd, cmim, frequency), folder), names, folder)
    return dict(rppd_r=[values["rppd_r%d" % k] for k in range(len(rppd))],
                rppd_c=[values["rppd_c%d" % k] for k in range(len(rppd))],
                cmim_c=[values["cmim_c%d" % k] for k in range(len(cmim))],
                cmim_r=[values["cmim_r%d" % k] for k in range(len(cmim))])


def _agree(what, values, where):
    """Refuse a fit whose estimates of one quantity differ by more than FIT_TOLERANCE."""
    values = [float(value) for value in values]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise spice.SpiceError("%s: %s is not positive in every estimate (%s)"
                               % (where, what, ", ".join("%.6g" % value for value in values)))
    spread = max(values) / min(values) - 1
    if spread > FIT_TOLERANCE:
        raise spice.SpiceError("%s: %s differs by %.3g %% between its estimates, more than the fit allows"
                               % (where, what, 100 * spread))
    return sum(values) / len(values)


def fit_rppd(resistance, capacitance, where=""):
    """Sheet, end resistance, width offset and end capacitance coefficients from the RPPD_FIT geometries.

    The slopes over l at the two widths give the sheet and the width offset, the
    intercepts give the end resistance once at each width, and these two must agree.
    The end capacitance is solved exactly in w l, w, l and 1, and its w term must
    match the one the area and perimeter terms imply.
    """
    (w1, l1), (_, l2), (w2, _), _ = RPPD_FIT
    r11, r12, r21, r22 = [float(value) for value in resistance]
    slope1 = (r12 - r11) / (l2 - l1)
    slope2 = (r22 - r21) / (l2 - l1)
    if not (slope1 > slope2 > 0):
        raise spice.SpiceError("%s: rppd R does not grow with l and fall with w" % where)
    offset = (w2 * slope2 - w1 * slope1) / (slope1 - slope2)
    sheet = slope1 * (w1 + offset)
    end = _agree("rppd end resistance", [(r11 - sheet * l1 / (w1 + offset)) * w1 / 2,
                                         (r21 - sheet * l1 / (w2 + offset)) * w2 / 2], where)

    basis = np.array([[w * l, w, l, 1.0] for w, l in RPPD_FIT])
    k_area, k_width, k_length, k_constant = np.linalg.solve(basis, np.asarray(capacitance, dtype=float))
    area_cap, perimeter_cap = 2 * k_area, k_length
    head_length = k_constant / k_length if k_length > 0 else math.nan
    _agree("rppd end capacitance per um of width", [k_width, area_cap * head_length / 2 + perimeter_cap], where)
    return dict(rppd_sheet=sheet, rppd_end=end, rppd_width_offset=offset, rppd_area_cap=float(area_cap),
                rppd_perimeter_cap=float(perimeter_cap), rppd_head_length=float(head_length))


def fit_cmim(capacitance, resistance, where=""):
    """Area and perimeter capacitance from the two squares of CMIM_FIT, checked on the rectangle."""
    (a1, _), (a2, _), (w3, l3) = CMIM_FIT
    c1, c2, c3 = [float(value) for value in capacitance]
    area_cap, perimeter_cap = np.linalg.solve([[a1 * a1, 4 * a1], [a2 * a2, 4 * a2]], [c1, c2])
    _agree("cap_cmim C of the rectangle", [c3, area_cap * w3 * l3 + perimeter_cap * 2 * (w3 + l3)], where)
    series = _agree("cap_cmim series resistance", resistance, where)
    return dict(cmim_area_cap=float(area_cap), cmim_perimeter_cap=float(perimeter_cap), cmim_series_r=series)


def corner_table(folder="build/runs/corner_table", limits=LIMITS, model="first", fit=None):
    """The corner table, measured in ngspice from the kit's models: one deck a corner, one after another."""
    if model not in inductor.MODELS:
        raise ValueError("model=%r is none of %s" % (model, ", ".join(inductor.MODELS)))
    if model == "fitted":
        inductor.load_fit(inductor.FIT if fit is None else fit)
    fitted = {}
    for corner in corners(limits):
        where = Path(folder) / corner["name"]
        values = measure(corner, where)
        fitted[(corner["res"], corner["cap"], corner["temp"])] = dict(
            **fit_rppd(values["rppd_r"], values["rppd_c"], where), **fit_cmim(values["cmim_c"], values["cmim_r"], where))
    found = [Corner(**row, **fitted[(row["res"], row["cap"], row["temp"])]) for row in model_rows(limits, model, fit)]
    return CornerTable(tuple(found), Path(limits), model, None if fit is None else Path(fit))


# equivalents

def _geometry(name, values, low=None, high=None, device=""):
    """A length or a list of them as a 1-D float array, refused if garbled or out of range."""
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError("%s %s=%r is not a real number" % (device, name, values))
    array = np.atleast_1d(array.astype(float))
    if array.ndim != 1 or array.size == 0:
        raise ValueError("%s %s must be a number or a non-empty 1-D array, not shape %s" % (device, name, array.shape))
    bad = np.flatnonzero(~(np.isfinite(array) & (array > 0)))
    if bad.size:
        raise ValueError("%s %s=%r is not a positive finite number" % (device, name, array[bad[0]]))
    if low is not None and np.any(array < low - 1e-9):
        raise ValueError("%s %s=%g is below the minimum %g" % (device, name, array.min(), low))
    if high is not None and np.any(array > high + 1e-9):
        raise ValueError("%s %s=%g is above the maximum %g" % (device, name, array.max(), high))
    return array


def _pair(first, second):
    if first.size != second.size:
        if first.size == 1:
            first = np.full(second.size, first[0])
        elif second.size == 1:
            second = np.full(first.size, second[0])
        else:
            raise ValueError("the geometry arrays have unequal lengths %d and %d" % (first.size, second.size))
    return first[:, None], second[:, None]


def _table(table):
    if not isinstance(table, CornerTable):
        raise ValueError("%r is not a corner table" % (table,))
    return table


def rppd_values(w_um, l_um, table):
    """R and the capacitance from each end to the substrate, shape (candidates, corners)."""
    table = _table(table)
    w, l = _pair(_geometry("w", w_um, RPPD_MIN_WIDTH, RPPD_MAX, "rppd"),
                 _geometry("l", l_um, RPPD_MIN_LENGTH, RPPD_MAX, "rppd"))
    head = table.column("rppd_head_length")
    r = table.column("rppd_sheet") * l / (w + table.column("rppd_width_offset")) + 2 * table.column("rppd_end") / w
    c_end = (table.column("rppd_area_cap") * (l + head) * w / 2
             + table.column("rppd_perimeter_cap") * (l + head + w))
    return dict(r=r, c_end=c_end)


def cmim_values(w_um, l_um, table):
    """C, its series resistance and the bottom plate's capacitance to the substrate, shape (candidates, corners).

    The bottom plate is MINUS. Its capacitance is Magic's and does not move at the corners.
    """
    table = _table(table)
    w, l = _pair(_geometry("w", w_um, CMIM_MIN, CMIM_MAX, "cap_cmim"),
                 _geometry("l", l_um, CMIM_MIN, CMIM_MAX, "cap_cmim"))
    ones = np.ones(len(table.corners))
    c = table.column("cmim_area_cap") * w * l + table.column("cmim_perimeter_cap") * 2 * (w + l)
    r = table.column("cmim_series_r") * np.ones_like(w)
    plate_w, plate_l = w + 2 * CMIM_PLATE_ENCLOSURE, l + 2 * CMIM_PLATE_ENCLOSURE
    c_bottom = (M5_AREA_CAP * plate_w * plate_l + M5_EDGE_CAP * 2 * (plate_w + plate_l)) * 1e-18 * ones
    return dict(c=c, r=r, c_bottom=c_bottom)


@functools.lru_cache(maxsize=1 << 16)
def _spiral(w_um, s_um, d_um, nr_r, temp, model="first"):
    spiral = inductor.element_values(w_um / 1e6, s_um / 1e6, d_um / 1e6, nr_r, temperature=temp, model=model)
    return spiral.rs, spiral.ls, spiral.cs, spiral.cox, spiral.csi, spiral.rsi


def _coefficients(table):
    if table.model == "first":
        return "first"
    return inductor.load_fit(inductor.FIT if table.fit is None else table.fit).coefficients


def spiral_values(w_um, s_um, d_um, nr_r, table):
    """The pi model of inductor2 at every corner's temperature, shape (candidates, corners).

    Rs, Ls and Cs are scaled by each corner's own scale, and the shunt branch (Cox and Csi,
    Rsi by the inverse) by its spiral_shunt_scale. Every geometry and temperature is
    evaluated once and kept, because a search meets the same spirals again.
    """
    table = _table(table)
    w = _geometry("w", w_um, device="inductor2")
    s = _geometry("s", s_um, device="inductor2")
    d = _geometry("d", d_um, device="inductor2")
    turns = _geometry("nr_r", nr_r, 1, None, "inductor2")
    if np.any(turns != np.round(turns)):
        raise ValueError("inductor2 nr_r=%r is not a whole number of turns" % (nr_r,))
    sizes = {array.size for array in (w, s, d, turns)} - {1}
    if len(sizes) > 1:
        raise ValueError("the inductor2 geometry arrays have unequal lengths %s" % sorted(sizes))
    count = sizes.pop() if sizes else 1
    w, s, d, turns = (np.broadcast_to(array, (count,)) for array in (w, s, d, turns))

    temps = table.column("temp")
    model = _coefficients(table)
    values = np.empty((6, count, temps.size))
    for i in range(count):
        for j, temp in enumerate(temps):
            values[:, i, j] = _spiral(float(w[i]), float(s[i]), float(d[i]), int(turns[i]), float(temp), model)
    values[0] *= table.column("spiral_rs_scale")
    values[1] *= table.column("spiral_l_scale")
    values[2] *= table.column("spiral_cs_scale")
    shunt = table.column("spiral_shunt_scale")
    values[3] *= shunt
    values[4] *= shunt
    values[5] /= shunt
    return dict(zip(("rs", "ls", "cs", "cox", "csi", "rsi"), values))


def wire_values(length_um, width_um, layer, table):
    """R, L and the whole wire's C to the substrate of a straight top-metal wire, shape (candidates, corners).

    R is the sheet resistance with the model's factor at 19.5 GHz (the skin factor, or
    the fitted crowding factor of the width) and its temperature coefficient, L is
    Grover's bar, C is Magic's area and edge coefficients. Only the two long sides count
    as edge, because the ends join the terminals they connect. R moves with the
    temperature and the corner's wire_r_scale, L with its wire_l_scale; C does not move.
    """
    table = _table(table)
    if layer not in WIRE_LAYERS:
        raise ValueError("wire layer %r is neither of %s" % (layer, ", ".join(sorted(WIRE_LAYERS))))
    sheet, thickness, coefficient, area_cap, edge_cap, min_width = WIRE_LAYERS[layer]
    length, width = _pair(_geometry("length", length_um, device=layer),
                          _geometry("width", width_um, min_width, None, layer))
    ones = np.ones(len(table.corners))
    skin, drift = inductor.wire_resistance_factor(width * 1e-6, sheet, thickness, coefficient, _coefficients(table))
    r = (sheet * length / width * skin * (1 + drift * (table.column("temp") - inductor.NOMINAL_TEMPERATURE))
         * table.column("wire_r_scale"))
    inductance = np.array([[inductor.bar_self(a * 1e-6, b * 1e-6, thickness)]
                           for a, b in zip(length[:, 0], width[:, 0])])
    c = (area_cap * length * width + edge_cap * 2 * length) * 1e-18
    return dict(r=r, l=inductance * table.column("wire_l_scale"), c=c * ones)


# element value to drawn geometry, vectorised

def _values(name, values, device):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise ValueError("%s %s %r is not a real number" % (device, name, values))
    array = np.atleast_1d(array.astype(float))
    if array.ndim != 1 or array.size == 0:
        raise ValueError("%s %s must be a number or a non-empty 1-D array" % (device, name))
    bad = np.flatnonzero(~(np.isfinite(array) & (array > 0)))
    if bad.size:
        raise ValueError("%s %s %r is not positive and finite" % (device, name, array[bad[0]]))
    return array


def _snap(x):
    return np.round(np.round(x / GRID) * GRID, 2)


def rppd_from_resistance(r_ohm, table=None):
    """w and l in um on the 0.01 um grid, by the rule of rppd_geometry.

    Without a table the typical constants of rppd_resistance map the value, with one
    the coefficients measured at its typical corner.
    """
    r = _values("resistance", r_ohm, "rppd")
    if table is None:
        sheet, end, offset = RPPD_SHEET, RPPD_HEAD, RPPD_DW
    else:
        typical = _table(table).corner("typical")
        sheet, end, offset = typical.rppd_sheet, typical.rppd_end, typical.rppd_width_offset

    # r w (w + offset) = sheet l w + 2 end (w + offset), quadratic in w at l = 2 um
    b = r * offset - sheet * RPPD_LENGTH - 2 * end
    w = (-b + np.sqrt(b * b + 8 * r * end * offset)) / (2 * r)
    narrow = w < RPPD_MIN_WIDTH
    l = np.where(narrow, (r - 2 * end / RPPD_MIN_WIDTH) * (RPPD_MIN_WIDTH + offset) / sheet, RPPD_LENGTH)
    w = np.where(narrow, RPPD_MIN_WIDTH, w)
    w, l = _snap(w), _snap(l)
    bad = np.flatnonzero((w > RPPD_MAX) | (l > RPPD_MAX))
    if bad.size:
        k = bad[0]
        raise ValueError("rppd of %g ohm needs w=%g um and l=%g um, beyond the kit's %g um"
                         % (r[k], w[k], l[k], RPPD_MAX))
    return w, l


def cmim_from_capacitance(c_farad, table=None):
    """Side in um of the square cap_cmim, on the 0.01 um grid, by the rule of cmim_geometry."""
    c = _values("capacitance", c_farad, "cap_cmim")
    if table is None:
        area, edge = CMIM_AREA, CMIM_EDGE
    else:
        typical = _table(table).corner("typical")
        area, edge = typical.cmim_area_cap, typical.cmim_perimeter_cap
    side = _snap((-4 * edge + np.sqrt(16 * edge ** 2 + 4 * area * c)) / (2 * area))
    bad = np.flatnonzero((side < CMIM_MIN) | (side > CMIM_MAX))
    if bad.size:
        k = bad[0]
        raise ValueError("cap_cmim of %g F needs a side of %.2f um, outside %g to %g um"
                         % (c[k], side[k], CMIM_MIN, CMIM_MAX))
    return side
