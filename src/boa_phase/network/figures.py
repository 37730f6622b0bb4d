"""The figures of a quadrature network, from complex node voltages over the band.

VOI = V(ip) - V(in) and VOQ = V(qp) - V(qn), with an ideal differential source of 1 V.
Arrays may carry any leading axes (candidates, corners); the last axis is frequency.
"""
import numpy as np

BAND = (17e9, 22e9)
POINTS = 101
CENTRE = 19.5e9


def middle(start, stop):
    """The default gain frequency of a band: its middle."""
    return (start + stop) / 2


def on_grid(grid, centre):
    """Indices of the grid points that are the centre frequency to a rounding error."""
    grid = np.asarray(grid, dtype=float)
    return np.flatnonzero(np.isclose(grid, centre, rtol=0, atol=1e-9 * centre))


def frequencies(start=BAND[0], stop=BAND[1], points=POINTS, centre=None):
    """The band's sample points, which must hold the gain frequency (by default the middle) exactly once."""
    if not (0 < start < stop) or points < 2:
        raise ValueError("band %g to %g Hz in %d points is not a band" % (start, stop, points))
    centre = middle(start, stop) if centre is None else centre
    grid = np.linspace(start, stop, points)
    if on_grid(grid, centre).size != 1:
        raise ValueError("the gain frequency %g Hz is not a point of the band %g to %g Hz in %d points"
                         % (centre, start, stop, points))
    return grid


def _complex(name, value):
    array = np.asarray(value)
    if array.size == 0:
        raise ValueError("%s is empty" % name)
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError("%s is not numeric" % name)
    array = array.astype(complex)
    if not np.all(np.isfinite(array)):
        raise ValueError("%s holds a value that is not finite" % name)
    return array


def _pair(voi, voq):
    voi, voq = _complex("VOI", voi), _complex("VOQ", voq)
    if voi.shape != voq.shape:
        raise ValueError("VOI has shape %s and VOQ %s" % (voi.shape, voq.shape))
    if np.any(voi == 0):
        raise ValueError("VOI is zero at some frequency")
    return voi, voq


def phase_error_curve(voi, voq):
    """90 deg - (phase(VOQ) - phase(VOI)), wrapped to -180..180 deg; positive when Q leads by less."""
    voi, voq = _pair(voi, voq)
    error = 90.0 - np.degrees(np.angle(voq / voi))
    return (error + 180.0) % 360.0 - 180.0


def gain_error_curve(voi, voq):
    voi, voq = _pair(voi, voq)
    return (np.abs(voq) - np.abs(voi)) / np.abs(voi)


def worst(curve):
    """The largest magnitude over the band (the last axis)."""
    return np.max(np.abs(curve), axis=-1)


def gain_mean(freqs, voi, voq, vin=1.0, at=CENTRE):
    voi, voq = _pair(voi, voq)
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != voi.shape[-1:]:
        raise ValueError("%d frequencies for %d points of VOI" % (freqs.size, voi.shape[-1]))
    index = on_grid(freqs, at)
    if index.size != 1:
        raise ValueError("the frequencies do not hold %g Hz exactly once" % at)
    vin = _complex("VIN", vin)
    if vin.ndim and vin.shape[-1] == freqs.size:
        vin = vin[..., index[0]]
    if np.any(vin == 0):
        raise ValueError("VIN is zero")
    return (np.abs(voi[..., index[0]]) + np.abs(voq[..., index[0]])) / (2 * np.abs(vin))


def figures(freqs, voi, voq, vin=1.0, centre=CENTRE):
    """The three ac figures as the benches print them, with the mean gain at the centre frequency."""
    return {
        "phase_error_deg": worst(phase_error_curve(voi, voq)),
        "gain_error": worst(gain_error_curve(voi, voq)),
        "gain_mean": gain_mean(freqs, voi, voq, vin, centre),
    }
