"""SPICE decks of the quadrature networks, written from the jinja2 templates in templates/.

A batch deck holds many candidates side by side, each with its own differential source
and its own load, so one ac analysis solves them all and wrdata writes VOI and VOQ of
every candidate into one file. A Touchstone load is a fitted subcircuit, defined once and
placed on every output pin. A bench deck holds one candidate and also has ngspice
compute the three figures in its control language.
"""
import math
import numbers
from pathlib import Path

import jinja2
import numpy as np

from boa_phase.network import figures, load as loads
from boa_phase.network.spicetext import number, sweep
from boa_phase.network.topology import PINS

OUTPUTS = ("ip", "in", "qp", "qn")
WRDATA = "vectors.txt"
LOAD_SUBCIRCUIT = "pinload"

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("boa_phase", "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def _scalars(topology, values):
    topology.check_values(values)
    scalars = {}
    for name in topology.values:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError("%s: %s=%r is not a single number" % (topology.name, name, value))
        scalars[name] = float(value)
    return scalars


def subcircuit(topology, values, name):
    """The topology as `.subckt name inp inn ip in qp qn` of ideal R, L and C."""
    scalars = _scalars(topology, values)
    lines = []
    for element in topology.elements:
        # ngspice takes the kind of an element from the first letter of its name
        if element.name[:1].upper() != element.kind:
            raise ValueError("%s: element %s is not named as a %s" % (topology.name, element.name, element.kind))
        lines.append("%s %s %s %s" % (element.name, element.a, element.b, number(scalars[element.value])))
    return ENVIRONMENT.get_template("subcircuit.j2").render(name=name, lines=lines)


def _load(load, freqs):
    """The load of every output: a capacitance (0 F for no load) or a Load, as deck text."""
    if isinstance(load, loads.Load):
        if load.kind == "capacitance":
            return dict(load=number(load.capacitance), load_subcircuit=None)
        load.check_band(freqs)
        return dict(load=None, load_subcircuit=load.subcircuit(LOAD_SUBCIRCUIT).rstrip("\n"),
                    load_name=LOAD_SUBCIRCUIT, load_file=Path(load.path).name)
    if isinstance(load, bool) or not isinstance(load, numbers.Real) or not math.isfinite(load) or load < 0:
        raise ValueError("the load must be one capacitance of 0 F or more, or a Load, not %r" % (load,))
    return dict(load=number(load), load_subcircuit=None)


def _deck(topology, candidates, freqs, load, title, bench=None):
    points, start, stop = sweep(freqs)
    if len(candidates) == 0:
        raise ValueError("no candidates to simulate")
    if "\n" in title:
        raise ValueError("the title must be one line")
    entries = []
    saved = OUTPUTS + (("inp", "inn") if bench else ())
    for index, values in enumerate(candidates):
        name, prefix = "cand%d" % index, "c%d_" % index
        entries.append(dict(
            index=index, name=name, prefix=prefix,
            subcircuit=subcircuit(topology, values, name).rstrip("\n"),
            saved=[prefix + pin for pin in saved],
            voi="voi%d" % index, voq="voq%d" % index,
        ))
    return ENVIRONMENT.get_template("deck.j2").render(
        title=title, candidates=entries, pins=PINS, outputs=OUTPUTS, **_load(load, freqs),
        points=points, start=number(start), stop=number(stop), wrdata=WRDATA, bench=bench,
    )


def vector_names(count):
    """The wrdata vectors of a deck of count candidates, in file order."""
    return [name for index in range(count) for name in ("voi%d" % index, "voq%d" % index)]


def batch_deck(topology, candidates, freqs, load, title):
    """One deck that solves every candidate (a list of value dicts) in one ac analysis."""
    return _deck(topology, list(candidates), freqs, load, title)


def bench_deck(topology, values, freqs, load, centre=figures.CENTRE):
    """One candidate, with the figures printed by ngspice and VOI, VOQ written by wrdata."""
    freqs = np.asarray(freqs, dtype=float)
    if np.count_nonzero(np.isclose(freqs, centre, rtol=0, atol=1e-9 * centre)) != 1:
        raise ValueError("the frequencies do not hold %g Hz exactly once" % centre)
    bench = dict(voi="voi0", voq="voq0", inp="c0_inp", inn="c0_inn", centre=number(centre))
    title = "boa_phase bench: %s" % topology.title
    return _deck(topology, [values], freqs, load, title, bench)
