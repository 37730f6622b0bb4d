"""SG13G2 devices for the network's elements, and how their values move at the corners.

An element value maps to an rppd or a cap_cmim geometry by the kit's typical model
equations. The corner factors are not assumed: ngspice measures the kit's own models
at every corner of the specification, at that corner's temperature.
"""
import math
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import spice

LIMITS = Path("signoff/qaf.limits.toml")

# rppd, typical: 260 ohm/sq body, 35 ohm um at each head, 6 nm width offset
RPPD_SHEET = 260.0
RPPD_HEAD = 35.0
RPPD_DW = 0.006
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
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError("%s: %s" % (path, error))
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
