"""Writes the package's own copy of the block's locked specification, so that a problem sizes from any folder."""
import argparse
import sys
from pathlib import Path

from boa_phase.sg13g2 import devices

SOURCE = "signoff/qaf.limits.toml"
COPY = Path(__file__).resolve().parents[1] / "qaf_limits.toml"
HEADER = "# Generated from %s by `python -m boa_phase.sg13g2.speccopy` (make limits-copy). Do not edit this copy.\n"


def text(source=SOURCE):
    """The header, then the source line for line; a source without readable corners is refused."""
    devices.model_rows(source)
    try:
        body = Path(source).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError("%s: cannot read the file (%s)" % (source, getattr(error, "strerror", None) or error))
    return HEADER % source + body


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boa_phase.sg13g2.speccopy", description=__doc__)
    parser.add_argument("--source", default=SOURCE)
    parser.add_argument("--out", default=str(COPY))
    arguments = parser.parse_args(argv)
    try:
        written = text(arguments.source)
    except ValueError as error:
        sys.stderr.write("speccopy: %s\n" % error)
        return 1
    Path(arguments.out).write_text(written)
    print("wrote %s" % arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
