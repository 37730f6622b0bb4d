"""ngspice runs: one deck, one process and one thread, in a run folder of its own.

Each folder gets its own copy of the kit's .spiceinit, so the kit's OSDI models load
exactly as in the kit's own examples. A failed run raises SpiceError naming its folder.
"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


KIT = "ihp-sg13g2"
FIGURES = ("phase_error_deg", "gain_error", "gain_mean")

# ngspice prints these on errors that still leave exit code 0
FAILURES = re.compile(r"^(error|.*\berror\b:|.*could not find|.*unknown subckt|.*no such vector|.*simulation\(s\) aborted)", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SpiceError("PDK_ROOT does not hold %s" % KIT)
    return Path(root)


def kit_models():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


def run(deck, folder, files=None):
    """Runs the deck text in a fresh folder and returns what ngspice printed."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise SpiceError("%s: ngspice is not installed" % folder)
    except subprocess.TimeoutExpired:
        raise SpiceError("%s: ngspice did not finish" % folder)
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise SpiceError("%s: ngspice exited with %d" % (folder, result.returncode))
    failure = FAILURES.search(output)
    if failure:
        raise SpiceError("%s: ngspice reported: %s" % (folder, failure.group(0).strip()))
    return output


def printed(output, names, folder=""):
    """The values printed as 'name = number' for every one of the names."""
    values = {}
    for name in names:
        found = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % re.escape(name), output, re.M)
        if len(found) != 1:
            raise SpiceError("%s: %s printed %d times" % (folder, name, len(found)))
        try:
            value = float(found[0].rstrip(","))
        except ValueError:
            raise SpiceError("%s: %s = %s is not a number" % (folder, name, found[0]))
        if not math.isfinite(value):
            raise SpiceError("%s: %s = %s is not finite" % (folder, name, found[0]))
        values[name] = value
    return values


def read_wrdata(path, names, freqs):
    """The complex vectors of a wrdata file, checked against the names and the frequencies.

    ngspice writes the scale column again before every vector, and a complex vector
    as its real and imaginary parts, so the columns run frequency, re, im per name.
    """
    path = Path(path)
    folder = path.parent
    freqs = np.asarray(freqs, dtype=float)
    if not path.is_file():
        raise SpiceError("%s: no wrdata file %s" % (folder, path.name))
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError("%s: %s is empty" % (folder, path.name))

    # header
    header = lines[0].split()
    expected = [column for name in names for column in ("frequency", name, name)]
    if header != expected:
        missing = [name for name in names if name not in header]
        raise SpiceError("%s: %s does not hold the vectors as written; missing %s"
                         % (folder, path.name, ", ".join(missing) or "none"))

    # table
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != freqs.size:
        raise SpiceError("%s: %s has %d rows for %d frequencies" % (folder, path.name, len(rows), freqs.size))
    for number, row in enumerate(rows):
        if len(row) != len(expected):
            raise SpiceError("%s: %s row %d has %d columns, not %d"
                             % (folder, path.name, number + 1, len(row), len(expected)))
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise SpiceError("%s: %s holds a word that is not a number" % (folder, path.name))
    if not np.all(np.isfinite(table)):
        column = np.flatnonzero(~np.all(np.isfinite(table), axis=0))[0]
        raise SpiceError("%s: %s holds a value that is not finite in %s"
                         % (folder, path.name, expected[column]))

    # the rows must lie on our grid
    scale = table[:, 0::3]
    if not np.allclose(scale, freqs[:, None], rtol=1e-9, atol=0):
        raise SpiceError("%s: the frequencies of %s are not the ones asked for" % (folder, path.name))
    values = table[:, 1::3] + 1j * table[:, 2::3]
    return {name: values[:, index] for index, name in enumerate(names)}


