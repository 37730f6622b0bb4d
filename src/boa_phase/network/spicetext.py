"""Numbers and frequency grids as ngspice reads them."""
import numpy as np


def number(value):
    """The shortest text that reads back as the same double."""
    return repr(float(value))

def sweep(freqs):
    """Points, start and stop of a linear frequency grid; anything else is refused."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 2 or not np.all(np.isfinite(freqs)):
        raise ValueError("the frequencies are not a list of at least two finite values")
    start, stop, points = freqs[0], freqs[-1], freqs.size
    if not 0 < start < stop:
        raise ValueError("the frequencies must rise from a positive start, not %g to %g Hz" % (start, stop))
    step = (stop - start) / (points - 1)
    if np.max(np.abs(freqs - np.linspace(start, stop, points))) > 1e-9 * step:
        raise ValueError("the frequencies are not a linear grid, which is all that ac lin can sweep")
    return points, start, stop
