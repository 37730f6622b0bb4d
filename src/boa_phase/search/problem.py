"""Design problems: which topology to size, on which elements, over which band and against which load.

A problem is a small TOML file, and load() turns it into a Problem or stops with a
ProblemError that names the file and the key. The load of the next stage is given per
output pin, either as a capacitance to ground or as a one-port Touchstone file, and
becomes a boa_phase.load.Load that every engine takes. The form is:

    topology = "ring_hybrid"       # a name in boa_phase.topology.TOPOLOGIES
    elements = "ideal"             # "ideal" or "sg13g2"
    kit = "ihp-sg13g2"             # required with elements = "sg13g2", must lie under $PDK_ROOT
    limits = "qaf.limits.toml"     # optional, the block's specification relative to this file

    [band]                         # required
    start = 17e9                   # Hz
    stop = 22e9                    # Hz
    points = 101
    centre = 19.5e9                # Hz, where the mean gain is taken; the middle by default, on the grid

    [load]                         # required, exactly one of capacitance and touchstone
    capacitance = 90e-15           # F from each output pin to ground, 1 fF to 10 pF
    # touchstone = "load.s1p"      # a one-port of the next stage's input, relative to this file
    # port = "pin"                 # with touchstone only: "pin" or "differential"

    [bounds]                       # optional, each [low, high] inside the topology's own bounds
    R = [20, 200]

    [objective]                    # optional
    evaluations = 2000             # default 2000
    seed = 1                       # default 1

A "pin" file is the load of one output pin to ground, so the pin admittance is the port's.
A "differential" file sits across a pair, which for our purely differential drive is two
pin loads in series, so each pin sees twice the port admittance (45 fF across a pair is
90 fF a pin). A file must be passive and cover the band, and for ngspice it is fitted with
a small R, L and C subcircuit that must meet its admittance to 0.5 % over the band.
Bounds not given are the topology's own. Without limits, the corners come from the package's
own copy of signoff/qaf.limits.toml, so a problem sizes from any folder.
"""
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from boa_phase.network import figures, load as loads, topology
from boa_phase.network.spice import KIT
from boa_phase.sg13g2 import devices

ELEMENTS = ("ideal", "sg13g2")
PORTS = ("pin", "differential")
EVALUATIONS = 2000
SEED = 1

KEYS = {"topology", "elements", "kit", "limits", "band", "load", "bounds", "objective"}
BAND_KEYS = ("start", "stop", "points", "centre")
LOAD_KEYS = {"capacitance", "touchstone", "port"}
OBJECTIVE_KEYS = {"evaluations", "seed"}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class ProblemError(ValueError):
    pass


@dataclass(frozen=True)
class Problem:
    path: str
    topology: topology.Topology
    elements: str
    kit: str | None
    freqs: np.ndarray
    capacitance: float | None
    admittance: np.ndarray | None
    bounds: dict
    evaluations: int
    seed: int
    touchstone: str | None = None
    port: str | None = None
    centre: float = figures.CENTRE
    load: "loads.Load | None" = None
    limits: Path = devices.LIMITS

    def pin_admittance(self):
        """The load of each output pin to ground (S), one complex value per frequency."""
        if self.admittance is not None:
            return self.admittance
        return 2j * np.pi * self.freqs * self.capacitance


def load(path):
    name = str(path)

    def fail(text):
        raise ProblemError("%s: %s" % (name, text))

    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        fail("cannot read the file (%s)" % (error.strerror or error))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        fail("not TOML: %s" % error)

    _known(data, KEYS, "", fail)

    # topology and elements
    design_name = _text(data, "topology", fail)
    if design_name not in topology.TOPOLOGIES:
        fail("topology %r is not one of %s" % (design_name, ", ".join(topology.TOPOLOGIES)))
    design = topology.TOPOLOGIES[design_name]
    elements = _text(data, "elements", fail)
    if elements not in ELEMENTS:
        fail("elements %r is not one of %s" % (elements, ", ".join(ELEMENTS)))
    kit = _kit(data, elements, fail)
    limits = _limits(data, path, fail)

    # band
    band = _table(data, "band", fail, required=True)
    _known(band, set(BAND_KEYS), "band.", fail)
    start = _positive(band, "start", "band.", fail)
    stop = _positive(band, "stop", "band.", fail)
    points = _whole(band, "points", "band.", fail)
    if start >= stop:
        fail("band.start %g is %s band.stop %g" % (start, "above" if start > stop else "equal to", stop))
    centre = _positive(band, "centre", "band.", fail) if "centre" in band else figures.middle(start, stop)
    if not start <= centre <= stop:
        fail("band.centre %g Hz lies outside the band %g to %g Hz" % (centre, start, stop))
    try:
        freqs = figures.frequencies(start, stop, points, centre)
    except ValueError as error:
        fail("band.centre %g Hz is not a point of the band, which runs from %g to %g Hz in %d points%s"
             % (centre, start, stop, points, "" if "centre" in band else " (it defaults to the middle)"))

    # load
    table = _table(data, "load", fail, required=True)
    _known(table, LOAD_KEYS, "load.", fail)
    capacitance = admittance = touchstone = port = None
    if ("capacitance" in table) == ("touchstone" in table):
        fail("load.capacitance and load.touchstone: a load takes exactly one of them, and %s given"
             % ("both are" if "capacitance" in table else "neither is"))
    if "capacitance" in table:
        if "port" in table:
            fail("load.port belongs to a touchstone load, not to load.capacitance")
        capacitance = _positive(table, "capacitance", "load.", fail)
        pin_load = _pin_load(fail, loads.from_capacitance, capacitance)
    else:
        touchstone = _text(table, "touchstone", fail, "load.")
        if "port" not in table:
            fail("load.port is missing; a touchstone load needs port = \"pin\" or \"differential\"")
        port = _text(table, "port", fail, "load.")
        if port not in PORTS:
            fail("load.port %r is not one of %s" % (port, ", ".join(PORTS)))
        pin_load = _pin_load(fail, loads.from_touchstone, Path(path).parent / touchstone, port, freqs)
        admittance = pin_load.admittance(freqs)

    bounds = _bounds(data, design, fail)

    # objective
    objective = _table(data, "objective", fail)
    _known(objective, OBJECTIVE_KEYS, "objective.", fail)
    evaluations = _whole(objective, "evaluations", "objective.", fail, EVALUATIONS)
    if evaluations < 1:
        fail("objective.evaluations %d is not a positive count" % evaluations)
    seed = _whole(objective, "seed", "objective.", fail, SEED)
    if seed < 0:
        fail("objective.seed %d is negative" % seed)

    return Problem(name, design, elements, kit, freqs, capacitance, admittance, bounds,
                   evaluations, seed, touchstone, port, centre=centre, load=pin_load, limits=limits)


def _kit(data, elements, fail):
    if "kit" not in data:
        if elements == "sg13g2":
            fail("kit is missing; elements = \"sg13g2\" needs kit = \"%s\"" % KIT)
        return None
    kit = _text(data, "kit", fail)
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("kit %s: PDK_ROOT is not set" % kit)
    if not kit or not (Path(root) / kit).is_dir():
        fail("kit %s is not on this machine (no folder of that name under $PDK_ROOT %s)" % (kit, root))
    if kit != KIT:
        fail("kit %s: the project uses %s only" % (kit, KIT))
    return kit


def _limits(data, path, fail):
    if "limits" not in data:
        return devices.LIMITS
    limits = Path(path).parent / _text(data, "limits", fail)
    try:
        devices.model_rows(limits)
    except ValueError as error:
        fail("limits: %s" % error)
    return limits


def _bounds(data, design, fail):
    bounds = dict(design.bounds)
    table = _table(data, "bounds", fail)
    for value_name, pair in table.items():
        key = "bounds." + value_name
        if value_name not in design.values:
            fail("%s names no value of %s, whose values are %s" % (key, design.name, ", ".join(design.values)))
        if not isinstance(pair, list) or len(pair) != 2 or not all(_is_number(v) for v in pair):
            fail("%s %r is not [low, high]" % (key, pair))
        low, high = float(pair[0]), float(pair[1])
        if not low < high:
            fail("%s [%g, %g]: low is not below high" % (key, low, high))
        floor, ceiling = design.bounds[value_name]
        if low < floor or high > ceiling:
            fail("%s [%g, %g] is outside %s's bounds [%g, %g]" % (key, low, high, design.name, floor, ceiling))
        bounds[value_name] = (low, high)
    return bounds


def _pin_load(fail, build, *arguments):
    try:
        return build(*arguments)
    except loads.LoadError as error:
        fail(str(error))


def _known(table, keys, prefix, fail):
    for key in table:
        if key not in keys:
            fail("unknown key %s%s" % (prefix, key))


def _table(data, key, fail, required=False):
    if key not in data:
        if required:
            fail("[%s] is missing" % key)
        return {}
    if not isinstance(data[key], dict):
        fail("%s is not a table" % key)
    return data[key]


def _text(table, key, fail, prefix=""):
    if key not in table:
        fail("%s%s is missing" % (prefix, key))
    if not isinstance(table[key], str):
        fail("%s%s %r is not a string" % (prefix, key, table[key]))
    return table[key]


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _positive(table, key, prefix, fail):
    if key not in table:
        fail("%s%s is missing" % (prefix, key))
    value = table[key]
    if not _is_number(value):
        fail("%s%s %r is not a number" % (prefix, key, value))
    if value <= 0:
        fail("%s%s %g is not positive" % (prefix, key, value))
    return float(value)


def _whole(table, key, prefix, fail, default=None):
    if key not in table:
        if default is None:
            fail("%s%s is missing" % (prefix, key))
        return default
    value = table[key]
    if not isinstance(value, int) or isinstance(value, bool):
        fail("%s%s %r is not a whole number" % (prefix, key, value))
    return value
