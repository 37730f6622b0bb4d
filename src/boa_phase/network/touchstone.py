"""One-port Touchstone files, read by our own parser so that scikit-rf's reading can be checked."""
import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class TouchstoneError(ValueError):
    pass


# Touchstone
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}

FORMATS = ("ri", "ma", "db")

PARAMETERS = ("s", "y", "z", "g", "h")

def read(path):
    """The frequencies (Hz), S11 and reference resistance (ohm) of a one-port Touchstone file."""
    name = str(path)
    suffix = Path(path).suffix.lower()
    ports = re.fullmatch(r"\.s(\d+)p", suffix)
    if ports and ports.group(1) != "1":
        raise TouchstoneError("%s: a %s-port file, and only one-port (.s1p) files are read" % (name, ports.group(1)))
    if not ports:
        raise TouchstoneError("%s: not a one-port Touchstone file (.s1p)" % name)
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError("%s: cannot read the file (%s)" % (name, getattr(error, "strerror", None) or error))

    unit, form, reference = UNITS["ghz"], "ma", 50.0
    option_line = None
    lines, rows = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        where = "%s line %d" % (name, number)
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option_line is not None:
                raise TouchstoneError("%s: a second option line (the first is line %d)" % (where, option_line))
            if rows:
                raise TouchstoneError("%s: the option line comes after the data" % where)
            option_line = number
            unit, form, reference = _options(line[1:].split(), where)
            continue
        if line.startswith("["):
            raise TouchstoneError("%s: Touchstone 2 keywords are not read" % where)
        words = line.split()
        for word in words:
            if not NUMBER.match(word):
                raise TouchstoneError("%s: %r is not a number" % (where, word))
        if len(words) == 9:
            raise TouchstoneError("%s: two-port data, and only one-port files are read" % where)
        if len(words) != 3:
            raise TouchstoneError("%s: %d numbers where a one-port line holds 3 (frequency and S11)" % (where, len(words)))
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise TouchstoneError("%s: a number out of range" % where)
        if rows and values[0] <= rows[-1][0]:
            raise TouchstoneError("%s: frequency %s does not rise above line %d" % (where, words[0], lines[-1]))
        if values[0] < 0:
            raise TouchstoneError("%s: negative frequency %s" % (where, words[0]))
        if form == "ma" and values[1] < 0:
            raise TouchstoneError("%s: negative magnitude %s" % (where, words[1]))
        lines.append(number)
        rows.append(values)
    if not rows:
        raise TouchstoneError("%s: no data" % name)

    data = np.array(rows)
    first, second = data[:, 1], data[:, 2]
    if form == "ri":
        s11 = first + 1j * second
    elif form == "ma":
        s11 = first * np.exp(1j * np.radians(second))
    else:
        s11 = 10 ** (first / 20) * np.exp(1j * np.radians(second))
    shorted = np.flatnonzero(np.abs(1 + s11) < 1e-12)
    if shorted.size:
        raise TouchstoneError("%s line %d: S11 = -1 is a short, with no finite admittance" % (name, lines[shorted[0]]))
    return data[:, 0] * unit, s11, reference

def _options(words, where):
    unit, form, reference = UNITS["ghz"], "ma", 50.0
    index = 0
    while index < len(words):
        word = words[index].lower()
        if word in UNITS:
            unit = UNITS[word]
        elif word in FORMATS:
            form = word
        elif word == "s":
            pass
        elif word in PARAMETERS:
            raise TouchstoneError("%s: %s parameters; only S parameters are read" % (where, word.upper()))
        elif word == "r":
            index += 1
            if index == len(words) or not NUMBER.match(words[index]) or not float(words[index]) > 0:
                raise TouchstoneError("%s: R takes a positive reference resistance" % where)
            reference = float(words[index])
        else:
            raise TouchstoneError("%s: %r is not an option word" % (where, words[index]))
        index += 1
    return unit, form, reference
