from pathlib import Path

import numpy as np

from boa_phase import figures, mna, problem

CASES = Path(__file__).resolve().parent / "cases" / "problems"


def load_figures(name):
    case = problem.load(CASES / name)
    voi, voq = mna.voi_voq(case.topology, case.topology.published, case.freqs, case.pin_admittance())
    return figures.figures(case.freqs, voi, voq)


def test_a_45ff_differential_file_gives_the_figures_of_90ff_a_pin():
    pin = load_figures("touchstone_90f_pin.toml")
    differential = load_figures("touchstone_45f_differential.toml")
    for key in pin:
        assert np.allclose(pin[key], differential[key], rtol=1e-9)


def test_the_file_figures_are_those_of_90ff_a_pin():
    case = problem.load(CASES / "touchstone_90f_pin.toml")
    voi, voq = mna.voi_voq(case.topology, case.topology.published, case.freqs, 90e-15)
    direct = figures.figures(case.freqs, voi, voq)
    read = load_figures("touchstone_90f_pin.toml")
    for key in direct:
        assert np.allclose(direct[key], read[key], rtol=1e-9)


def test_reading_the_differential_file_as_a_pin_load_would_halve_the_load():
    # the fault of reading the port the wrong way is visible in the figures
    case = problem.load(CASES / "touchstone_45f_differential.toml")
    voi, voq = mna.voi_voq(case.topology, case.topology.published, case.freqs, case.pin_admittance() / 2)
    halved = figures.figures(case.freqs, voi, voq)
    full = load_figures("touchstone_45f_differential.toml")
    assert abs(halved["phase_error_deg"] - full["phase_error_deg"]) > 1.0
