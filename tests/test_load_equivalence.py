from pathlib import Path

import numpy as np
import pytest

from boa_phase.network import batchrun, figures, mna, reference, topology
from boa_phase.search import problem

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


# every engine on the same Touchstone load
ROOT = Path(__file__).resolve().parents[1]
ENGINE_LOADS = ["touchstone_90f_pin.toml", "cascode/touchstone_cascode_pin.toml",
                "cascode/touchstone_cascode_lossy_differential.toml"]


def ngspice_figures(case, folder):
    net = case.topology
    batch = batchrun.run_batch(net, [net.published], case.freqs, case.load, folder)
    return figures.figures(case.freqs, batch.voi[0], batch.voq[0])


def build(name):
    return ROOT / "build" / "tests" / "load_equivalence" / name


def scalar(value):
    return float(np.ravel(value)[0])


def agree(first, second):
    assert abs(scalar(first["phase_error_deg"]) - scalar(second["phase_error_deg"])) <= 0.05
    assert abs(scalar(first["gain_error"]) - scalar(second["gain_error"])) <= 1e-3
    assert scalar(first["gain_mean"]) == pytest.approx(scalar(second["gain_mean"]), rel=1e-3)


@pytest.mark.parametrize("name", ENGINE_LOADS)
def test_mna_reference_and_ngspice_agree_on_a_file_load(name):
    case = problem.load(CASES / name)
    net = case.topology
    assert net is topology.get("ring_hybrid")
    voi, voq = mna.voi_voq(net, net.published, case.freqs, case.pin_admittance())
    nodal = figures.figures(case.freqs, voi, voq)
    analytic = reference.figures(net, net.published, case.freqs, case.load.admittance(case.freqs))
    simulated = ngspice_figures(case, build(Path(name).stem))
    agree(nodal, analytic)
    agree(simulated, analytic)
    agree(simulated, nodal)


def test_the_cascode_loads_move_the_figures():
    # the check above would pass on any load, so the cascode inputs must differ from 90 fF beyond its tolerance
    plain = load_figures("touchstone_90f_pin.toml")
    for name in ENGINE_LOADS[1:]:
        moved = load_figures(name)
        assert abs(scalar(moved["phase_error_deg"]) - scalar(plain["phase_error_deg"])) > 0.5, name
        assert abs(scalar(moved["gain_mean"]) / scalar(plain["gain_mean"]) - 1) > 0.01, name


def test_a_45ff_differential_file_and_a_90ff_pin_file_give_the_same_ngspice_figures():
    pin = ngspice_figures(problem.load(CASES / "touchstone_90f_pin.toml"), build("pin"))
    differential = ngspice_figures(problem.load(CASES / "touchstone_45f_differential.toml"), build("differential"))
    for key in pin:
        assert scalar(pin[key]) == pytest.approx(scalar(differential[key]), rel=1e-9)
