import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from boa_phase.network import batchrun, figures, netlist, spice, topology

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "test_qaf_benches"
AC = ROOT / "benches" / "qaf_ac.sp"
DC = ROOT / "benches" / "qaf_dc.sp"
NETLIST = ROOT / "netlist" / "qaf.spice"
SPIRAL = ROOT / "models" / "sg13g2_spiral.lib"
FREQS = figures.frequencies()


def deck(bench, cell_text):
    """The bench with the typical models, our spiral model and the cell after its title, as signoff feeds it."""
    models = spice.kit_models()
    title, rest = bench.read_text().split("\n", 1)
    header = [".lib %s/cornerRES.lib res_typ" % models, ".lib %s/cornerCAP.lib cap_typ" % models,
              ".include %s" % SPIRAL, ".include cell.spice"]
    return title + "\n" + "\n".join(header) + "\n" + rest, {"cell.spice": cell_text}


def run(bench, cell_text, name):
    text, files = deck(bench, cell_text)
    folder = BUILD / name
    return spice.run(text, folder, files), folder


def planted(line):
    """The netlist with one more element inside the subcircuit."""
    text = NETLIST.read_text()
    assert text.count("\n.ends") == 1
    return text.replace("\n.ends", "\n%s\n.ends" % line)


def outputs_swapped(text):
    """I and Q exchanged at the pins, so that the deck sees other curves and other worst points."""
    swap = {"ip": "qp", "qp": "ip", "in": "qn", "qn": "in"}
    head, rest = text.split(".subckt qaf ", 1)
    ports, body = rest.split("\n", 1)
    return head + ".subckt qaf " + " ".join(swap.get(port, port) for port in ports.split()) + "\n" + body


@pytest.mark.parametrize("name, cell", [("ac", lambda: NETLIST.read_text()),
                                        ("ac_swapped", lambda: outputs_swapped(NETLIST.read_text()))])
def test_the_ac_bench_prints_the_figures_of_its_vectors(name, cell):
    output, folder = run(AC, cell(), name)
    printed = spice.printed(output, spice.FIGURES, folder)
    vectors = spice.read_wrdata(folder / "qaf_ac.data", ["voi", "voq"], FREQS)
    expected = figures.figures(FREQS, vectors["voi"], vectors["voq"])
    assert printed["phase_error_deg"] == pytest.approx(float(expected["phase_error_deg"]), abs=1e-3)
    assert printed["gain_error"] == pytest.approx(float(expected["gain_error"]), abs=1e-5)
    assert printed["gain_mean"] == pytest.approx(float(expected["gain_mean"]), abs=1e-5)


def test_the_ac_bench_reads_the_package_bench_on_the_ideal_ring(tmp_path):
    """Drive, load and node order: the ideal ring_hybrid at its published values, given a vss pin that nothing uses."""
    design = topology.get("ring_hybrid")
    values = topology.example_values(design)
    ideal = netlist.subcircuit(design, values, "qaf")
    assert ideal.count(".subckt qaf inp inn ip in qp qn\n") == 1
    output, folder = run(AC, ideal.replace(".subckt qaf inp inn ip in qp qn\n", ".subckt qaf inp inn ip in qp qn vss\n"),
                         "ac_ideal")
    printed = spice.printed(output, spice.FIGURES, folder)
    package, _, _ = batchrun.bench_figures(design, values, FREQS, 90e-15, tmp_path / "package")
    for name in spice.FIGURES:
        assert printed[name] == pytest.approx(package[name], rel=1e-6), name


def test_swapping_i_and_q_moves_the_worst_points():
    """The two cases above read their worst phase and gain at different frequencies."""
    worst = {}
    for name, cell in (("ac_plain", NETLIST.read_text()), ("ac_swap", outputs_swapped(NETLIST.read_text()))):
        _, folder = run(AC, cell, name)
        vectors = spice.read_wrdata(folder / "qaf_ac.data", ["voi", "voq"], FREQS)
        worst[name] = (np.argmax(np.abs(figures.phase_error_curve(vectors["voi"], vectors["voq"]))),
                       np.argmax(np.abs(figures.gain_error_curve(vectors["voi"], vectors["voq"]))))
    assert worst["ac_plain"] != worst["ac_swap"]


def test_the_ac_bench_fails_without_its_cell():
    with pytest.raises(spice.SpiceError):
        run(AC, "* no cell\n", "ac_no_cell")


def static_current(cell_text, name):
    output, folder = run(DC, cell_text, name)
    return spice.printed(output, ["static_current"], folder)["static_current"]


def test_the_dc_bench_reads_no_current_on_the_netlist():
    assert static_current(NETLIST.read_text(), "dc") == 0


@pytest.mark.parametrize("line, current", [
    ("rplanted ip vss 1meg", 0.6e-6),
    ("rplanted vss qn 1e12", 0.6e-12),
    ("iplanted vss ip 1u", 1e-6),
    ("iplanted ip vss 1u", 1e-6),
])
def test_the_dc_bench_reads_a_planted_path(line, current):
    """A resistor just past zero current, and a current out of vss as well as into it."""
    name = "dc_" + re.sub(r"\W", "_", line)
    assert static_current(planted(line), name) == pytest.approx(current, rel=1e-6)


def test_the_dc_bench_fails_without_its_cell():
    with pytest.raises(spice.SpiceError):
        run(DC, "* no cell\n", "dc_no_cell")
