"""The load of the next stage on each output pin, in the form every engine takes.

A load is a capacitance to ground or a one-port Touchstone file. The nodal solver and the
reference take its admittance on the band. ngspice takes a subcircuit: a capacitor, or for
a file a passive R, L and C network built from a vector fit by scikit-rf, whose admittance
is measured in ngspice against the file before the load is accepted.
"""
import math
import os
import shutil
import warnings
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import skrf

from boa_phase.network import spice, spicetext, touchstone

CAPACITANCE_RANGE = (1e-15, 10e-12)
PORT_FACTOR = {"pin": 1.0, "differential": 2.0}

# a fit worse than this in admittance over the band stops the run
FIT_LIMIT = 0.005
MAX_ORDER = 12

# Re Y below -PASSIVE_TOLERANCE |Y| is a real negative conductance, not rounding
PASSIVE_TOLERANCE = 1e-9

# terms of the fit below this share of the least band admittance are left out of the circuit
NEGLIGIBLE = 1e-9

# a file that ends a rounding error short of the band still covers it
COVER_TOLERANCE = 1e-9

PIN = "pin"
WRDATA = "admittance.txt"


class LoadError(ValueError):
    pass


@dataclass(frozen=True, eq=False)
class Load:
    """The load of one output pin to ground; kind is "capacitance" or "touchstone"."""
    kind: str
    capacitance: float | None = None
    path: str | None = None
    port: str | None = None
    file_freqs: np.ndarray | None = field(default=None, repr=False)
    file_admittance: np.ndarray | None = field(default=None, repr=False)
    band: tuple | None = None
    branches: tuple = ()
    order: int | None = None
    fit_error: float = 0.0
    fit_frequency: float | None = None

    @property
    def factor(self):
        return PORT_FACTOR[self.port] if self.kind == "touchstone" else 1.0

    def admittance(self, freqs):
        """The admittance of one pin to ground (S), one complex value a frequency."""
        freqs = np.asarray(freqs, dtype=float)
        if self.kind == "capacitance":
            return 2j * np.pi * freqs * self.capacitance
        low, high = self.file_freqs[0], self.file_freqs[-1]
        if freqs.size and (freqs.min() < low * (1 - COVER_TOLERANCE) or freqs.max() > high * (1 + COVER_TOLERANCE)):
            raise ValueError("%s covers %g to %g Hz, not %g to %g Hz" % (self.path, low, high, freqs.min(), freqs.max()))
        port = self.file_admittance
        interpolated = np.interp(freqs, self.file_freqs, port.real) + 1j * np.interp(freqs, self.file_freqs, port.imag)
        return self.factor * interpolated

    def subcircuit(self, name):
        """A one-port `.subckt name pin` to ground for ngspice, to be placed on every output pin."""
        if self.kind == "capacitance":
            lines = ["C1 %s 0 %s" % (PIN, spicetext.number(self.capacitance))]
        else:
            lines = _element_lines(self.branches)
        return "\n".join([".subckt %s %s" % (name, PIN)] + lines + [".ends %s" % name]) + "\n"

    def check_band(self, freqs):
        """Refuses a sweep outside the band the subcircuit was fitted over."""
        if self.kind == "capacitance":
            return
        start, stop = self.band
        if np.min(freqs) < start * (1 - COVER_TOLERANCE) or np.max(freqs) > stop * (1 + COVER_TOLERANCE):
            raise ValueError("the load of %s is fitted over %g to %g Hz, not %g to %g Hz"
                             % (self.path, start, stop, np.min(freqs), np.max(freqs)))

    def record(self):
        """The [load] table that names this load in a problem or sizing file."""
        if self.kind == "capacitance":
            return {"capacitance": self.capacitance}
        return {"touchstone": self.path, "port": self.port}


def from_capacitance(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoadError("load.capacitance %r is not a number" % (value,))
    low, high = CAPACITANCE_RANGE
    if not low <= value <= high:
        raise LoadError("load.capacitance %g F is outside %g to %g F" % (value, low, high))
    return Load("capacitance", capacitance=float(value))


def from_touchstone(path, port, freqs, folder=None):
    """Reads, checks and fits a one-port file on the band freqs; the fit is measured in ngspice in folder."""
    name = str(path)
    if port not in PORT_FACTOR:
        raise LoadError("load.port %r is not one of %s" % (port, ", ".join(PORT_FACTOR)))
    freqs = np.asarray(freqs, dtype=float)
    _, start, stop = spicetext.sweep(freqs)
    file_freqs, admittance, network = _read(path)

    # band and passivity
    low, high = file_freqs[0], file_freqs[-1]
    if start < low * (1 - COVER_TOLERANCE) or stop > high * (1 + COVER_TOLERANCE):
        raise LoadError("load.touchstone: %s covers %g to %g Hz, not the band %g to %g Hz" % (name, low, high, start, stop))
    check_passive(name, file_freqs, admittance)

    load = Load("touchstone", path=name, port=port, file_freqs=file_freqs, file_admittance=admittance,
                band=(start, stop))
    target = load.admittance(freqs)

    # fit on the file's points over the band and one beyond each edge
    first = max(np.searchsorted(file_freqs, start * (1 - COVER_TOLERANCE)) - 1, 0)
    last = min(np.searchsorted(file_freqs, stop * (1 + COVER_TOLERANCE), side="right") + 1, file_freqs.size)
    order, branches, _ = _choose(network[first:last], load.factor, freqs, target, name)
    load = replace(load, branches=tuple(branches), order=order)

    # measured in ngspice, by default in a folder of this process that goes once ngspice has run
    temporary = folder is None
    if temporary:
        folder = Path("build") / "loads" / ("%s_%s_%d" % (Path(name).stem, port, os.getpid()))
    measured = measure(load, freqs, folder)
    if temporary:
        shutil.rmtree(folder)
    errors = np.abs(measured - target) / np.abs(target)
    worst = int(np.argmax(errors))
    print("%s: fitted load of order %d, worst admittance error %.3g %% at %.6g GHz"
          % (name, order, 100 * errors[worst], freqs[worst] / 1e9), flush=True)
    check_fit(name, errors[worst], freqs[worst])
    return replace(load, fit_error=float(errors[worst]), fit_frequency=float(freqs[worst]))


def check_passive(name, freqs, admittance):
    """Stops on a conductance below zero by more than a rounding error at any frequency of the file."""
    admittance = np.asarray(admittance, dtype=complex)
    if not np.all(np.isfinite(admittance)):
        raise LoadError("load.touchstone: %s: the admittance is not finite" % name)
    share = admittance.real / np.maximum(np.abs(admittance), np.finfo(float).tiny)
    worst = int(np.argmin(share))
    if share[worst] < -PASSIVE_TOLERANCE:
        raise LoadError("load.touchstone: %s is not passive: Re Y = %.4g S at %g Hz"
                        % (name, admittance.real[worst], freqs[worst]))


def check_fit(name, error, frequency):
    """Stops on a fit whose worst relative admittance error is above FIT_LIMIT (or is no number)."""
    if not error <= FIT_LIMIT:
        raise LoadError("load.touchstone: %s: the fitted subcircuit misses the admittance by %.3g %% at %.6g GHz, "
                        "above the limit of %g %%" % (name, 100 * error, frequency / 1e9, 100 * FIT_LIMIT))


def measure(load, freqs, folder):
    """The admittance of the load's subcircuit alone, from an ac run of ngspice over freqs."""
    points, start, stop = spicetext.sweep(freqs)
    title = "boa_phase load fit: %s" % Path(load.path or "capacitance").name.replace("\n", " ")
    deck = "\n".join([
        title,
        load.subcircuit("pinload").rstrip("\n"),
        "X1 %s pinload" % PIN,
        "V1 %s 0 dc 0 ac 1" % PIN,
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "set wr_vecnames",
        "ac lin %d %s %s" % (points, spicetext.number(start), spicetext.number(stop)),
        "let admittance = -i(v1)",
        "wrdata %s admittance" % WRDATA,
        ".endc",
        ".end",
        "",
    ])
    try:
        spice.run(deck, folder)
        return spice.read_wrdata(Path(folder) / WRDATA, ["admittance"], freqs)["admittance"]
    except spice.SpiceError as error:
        raise LoadError("load.touchstone: %s: the fit could not be measured: %s" % (load.path, error))


def _read(path):
    """Frequencies, port admittance and the scikit-rf network of a file both readers take."""
    name = str(path)
    try:
        own_freqs, s11, reference = touchstone.read(path)
    except touchstone.TouchstoneError as error:
        raise LoadError("load.touchstone: %s" % error)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(name)
    except Exception as error:
        raise LoadError("load.touchstone: %s: scikit-rf cannot read it (%s)" % (name, error))
    if network.nports != 1:
        raise LoadError("load.touchstone: %s: scikit-rf reads %d ports" % (name, network.nports))
    freqs = np.asarray(network.f, dtype=float)
    if (freqs.shape != own_freqs.shape or not np.allclose(freqs, own_freqs, rtol=1e-12, atol=0)
            or not np.allclose(network.s[:, 0, 0], s11, rtol=1e-9, atol=1e-12)
            or not np.allclose(network.z0[:, 0], reference, rtol=1e-12, atol=0)):
        raise LoadError("load.touchstone: %s: scikit-rf and our reader do not read the same data" % name)
    return freqs, np.asarray(network.y[:, 0, 0], dtype=complex), network


def _choose(network, factor, freqs, target, name):
    """The smallest order whose circuit meets FIT_LIMIT, else the best realisable one, as (order, branches, error)."""
    s = 2j * np.pi * freqs
    floor = NEGLIGIBLE * np.min(np.abs(target))
    best = None
    for order in range(MAX_ORDER + 1):
        fit = _fit(network, order)
        if fit is None:
            continue
        branches = _realise(*fit, factor, s, floor)
        if branches is None:
            continue
        error = float(np.max(np.abs(_admittance(branches, s) - target) / np.abs(target)))
        if error <= FIT_LIMIT:
            return order, branches, error
        if best is None or error < best[2]:
            best = (order, branches, error)
    if best is None:
        raise LoadError("load.touchstone: %s: no vector fit of order up to %d makes a passive R, L and C circuit"
                        % (name, MAX_ORDER))
    return best


def _fit(network, order):
    """Poles, residues, constant and proportional term of a vector fit of Y, or None if it fails."""
    fitting = skrf.vectorFitting.VectorFitting(network)
    try:
        with warnings.catch_warnings(), np.errstate(all="ignore"):
            warnings.simplefilter("ignore")
            fitting.vector_fit(n_poles_real=order % 2, n_poles_cmplx=order // 2, init_pole_spacing="lin",
                               parameter_type="y", fit_constant=True, fit_proportional=True)
    except (np.linalg.LinAlgError, ValueError):
        return None
    coefficients = (fitting.poles, fitting.residues[0], fitting.constant_coeff[0], fitting.proportional_coeff[0])
    if not all(np.all(np.isfinite(value)) for value in coefficients):
        return None
    return coefficients


def _realise(poles, residues, constant, proportional, factor, s, floor):
    """Foster branches of factor times the fit, or None where an element would not be passive.

    A branch is ("G", g), ("C", c), ("RL", r, l), ("RC", r, c) or ("RLCG", r, l, c, g), the last
    being series R and L into C parallel with G.
    """
    branches = []
    conductance = factor * float(np.real(constant))
    for pole, residue in zip(poles, residues):
        residue = factor * residue
        if np.imag(pole) == 0:
            sigma, residue = -float(np.real(pole)), float(np.real(residue))
            if np.max(np.abs(residue / (s + sigma))) <= floor:
                continue
            if sigma <= 0:
                return None
            if residue > 0:
                # series R and L
                branches.append(("RL", sigma / residue, 1 / residue))
            else:
                # series R and C, whose high frequency conductance leaves the constant
                share = -residue / sigma
                branches.append(("RC", 1 / share, share / sigma))
                conductance -= share
            continue

        # a pair: series R and L into C parallel G, (a s + b) / (s^2 + 2 alpha s + omega^2)
        pair = residue / (s - pole) + np.conj(residue) / (s - np.conj(pole))
        if np.max(np.abs(pair)) <= floor:
            continue
        alpha, beta = -float(np.real(pole)), float(np.imag(pole))
        a = 2 * float(np.real(residue))
        b = 2 * float(np.real(residue) * alpha - np.imag(residue) * beta)
        if alpha <= 0 or a <= 0 or b < 0:
            return None
        inductance = 1 / a
        ratio = b / a
        resistance = inductance * (2 * alpha - ratio)
        if resistance < 0:
            return None
        inverse = inductance * (alpha ** 2 + beta ** 2) - resistance * ratio
        if inverse <= 0:
            return None
        capacitance = 1 / inverse
        branches.append(("RLCG", resistance, inductance, capacitance, ratio * capacitance))

    capacitance = factor * float(np.real(proportional))
    highest = np.max(np.abs(s))
    if abs(capacitance) * highest > floor:
        if capacitance < 0:
            return None
        branches.insert(0, ("C", capacitance))
    if abs(conductance) > floor:
        if conductance < 0:
            return None
        branches.insert(0, ("G", conductance))
    if not branches:
        return None
    return branches


def _admittance(branches, s):
    """The admittance of the branches in parallel, from their element values."""
    total = np.zeros_like(s)
    for kind, *values in branches:
        if kind == "G":
            total = total + values[0]
        elif kind == "C":
            total = total + s * values[0]
        elif kind == "RL":
            total = total + 1 / (values[0] + s * values[1])
        elif kind == "RC":
            total = total + 1 / (values[0] + 1 / (s * values[1]))
        else:
            resistance, inductance, capacitance, conductance = values
            total = total + 1 / (resistance + s * inductance + 1 / (conductance + s * capacitance))
    return total


def _element_lines(branches):
    lines = []
    for index, (kind, *values) in enumerate(branches, 1):
        inner = "n%d" % index
        if kind == "G":
            lines.append("R%d %s 0 %s" % (index, PIN, spicetext.number(1 / values[0])))
        elif kind == "C":
            lines.append("C%d %s 0 %s" % (index, PIN, spicetext.number(values[0])))
        elif kind == "RL":
            lines.append("R%d %s %s %s" % (index, PIN, inner, spicetext.number(values[0])))
            lines.append("L%d %s 0 %s" % (index, inner, spicetext.number(values[1])))
        elif kind == "RC":
            lines.append("R%d %s %s %s" % (index, PIN, inner, spicetext.number(values[0])))
            lines.append("C%d %s 0 %s" % (index, inner, spicetext.number(values[1])))
        else:
            resistance, inductance, capacitance, conductance = values
            # no series resistor when the fit leaves none
            series = PIN
            if resistance > 0:
                series = inner + "a"
                lines.append("R%d %s %s %s" % (index, PIN, series, spicetext.number(resistance)))
            lines.append("L%d %s %sb %s" % (index, series, inner, spicetext.number(inductance)))
            lines.append("C%d %sb 0 %s" % (index, inner, spicetext.number(capacitance)))
            if conductance > 0:
                lines.append("R%dP %sb 0 %s" % (index, inner, spicetext.number(1 / conductance)))
    return lines
