import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from boa_phase.network import spice
from boa_phase.studies import resim

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "qaf_ac_wired.sh"
EXTRACTED = ROOT / "build" / "pex" / "qaf.spice"
WIRED = ROOT / "build" / "pex" / "qaf_wired.spice"
DRAWN = ROOT / "build" / "pex" / "qaf_drawn.json"
FOLDER = ROOT / "build" / "tests" / "qaf_ac_wired"


def header(corner):
    """A header as the command writes one: the corner's libraries, its temperature and our spiral model."""
    models = spice.kit_models()
    return "\n".join(["* %s" % corner["name"],
                      ".lib %s/cornerRES.lib res_%s" % (models, corner.get("res", "typ")),
                      ".lib %s/cornerCAP.lib cap_%s" % (models, corner.get("cap", "typ")),
                      ".temp %g" % corner["temp"], ".param vdd=1.2",
                      '.include "%s"' % (ROOT / "models" / "sg13g2_spiral.lib")]) + "\n"


def run(name, corner=None, netlist=None, environment=None):
    """The script in a folder of its own, as the command runs it from the project's root."""
    corners, _ = resim.specification()
    corner = dict(corner or corners["typical"], name=name)
    folder = FOLDER / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(netlist if netlist is not None else EXTRACTED.read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), **(environment or {}))
    result = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    return result, folder


def printed(result):
    return spice.printed(result.stdout, resim.FIGURES)


@pytest.mark.parametrize("name", ["typical", "r_high_c_low_hot"])
def test_it_gives_the_figures_of_our_wired_netlist(name, tmp_path):
    # a second simulation: our own wiring of the same extraction, run by resim's deck at the same corner
    corners, _ = resim.specification()
    result, _ = run("same_" + name, corners[name])
    assert result.returncode == 0, result.stderr
    ours, _ = resim.nine_corners(WIRED, folder=tmp_path / "resim")
    for key, value in printed(result).items():
        assert value == pytest.approx(ours[name][key], rel=1e-6)


def test_the_wires_are_in_what_it_judges():
    result, folder = run("wires")
    assert result.returncode == 0, result.stderr
    wired = (folder / "qaf_wired.spice").read_text()
    assert "Lw_" in wired and "\nK" in wired
    # without its wires the block reads far from its figures (14 deg at typical, runs/qaf-views.md)
    assert printed(result)["phase_error_deg"] < 4


def test_the_drawn_wires_move_the_figures(tmp_path):
    # every inductance of the drawn table halved must show in the figures
    drawn = json.loads(DRAWN.read_text())
    drawn["matrix"] = [[None if value is None else 0.5 * value for value in row] for row in drawn["matrix"]]
    halved = tmp_path / "drawn.json"
    halved.write_text(json.dumps(drawn))
    base, _ = run("drawn_base")
    moved, _ = run("drawn_halved", environment={"QAF_DRAWN": str(halved)})
    assert moved.returncode == 0, moved.stderr
    assert abs(printed(moved)["phase_error_deg"] - printed(base)["phase_error_deg"]) > 0.1


def test_a_garbled_netlist_fails():
    result, _ = run("garbled", netlist="* no subcircuit here\n")
    assert result.returncode != 0
    assert "wiring failed" in result.stderr


def test_a_missing_drawn_table_fails(tmp_path):
    result, _ = run("no_drawn", environment={"QAF_DRAWN": str(tmp_path / "none.json")})
    assert result.returncode != 0
    assert "wiring failed" in result.stderr


def test_an_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text((ROOT / "benches" / "qaf_ac.sp").read_text().replace("xdut inp inn ip in qp qn vss qaf",
                                                                         "xdut inp inn ip in qp qn vss nokit_cell"))
    result, _ = run("ngspice_error", environment={"QAF_DECK": str(deck)})
    assert result.returncode != 0
    assert "ngspice" in result.stderr


def test_a_figure_not_printed_fails(tmp_path):
    deck = tmp_path / "silent.sp"
    deck.write_text((ROOT / "benches" / "qaf_ac.sp").read_text().replace("print gain_mean\n", ""))
    result, _ = run("silent", environment={"QAF_DECK": str(deck)})
    assert result.returncode != 0
    assert "gain_mean is not printed exactly once" in result.stderr


def test_without_the_command_environment_it_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
