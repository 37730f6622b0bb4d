import numpy as np
import pytest

from boa_phase.network import batchrun, figures, mna, topology

FREQS = figures.frequencies()
FOLDER = "build/tests/mna_ngspice"


def candidates(net):
    base = topology.example_values(net)
    scaled = {name: value * (1.3 if name.startswith("R") else 0.8) for name, value in base.items()}
    return [base, scaled]


@pytest.mark.parametrize("load", [0.0, 90e-15])
@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_mna_agrees_with_ngspice(name, load):
    net = topology.get(name)
    points = candidates(net)
    voi, voq = batchrun.run_batch(net, points, FREQS, load, "%s/%s_%g" % (FOLDER, name, load), workers=1)
    values = {key: np.array([point[key] for point in points]) for key in net.values}
    mna_voi, mna_voq = mna.voi_voq(net, values, FREQS, load)
    simulated = figures.figures(FREQS, voi, voq)
    solved = figures.figures(FREQS, mna_voi, mna_voq)
    assert np.all(np.abs(simulated["phase_error_deg"] - solved["phase_error_deg"]) < 0.05)
    assert np.allclose(simulated["gain_error"], solved["gain_error"], rtol=1e-3, atol=1e-6)
    assert np.allclose(simulated["gain_mean"], solved["gain_mean"], rtol=1e-3)
    assert np.allclose(voi, mna_voi, rtol=1e-3) and np.allclose(voq, mna_voq, rtol=1e-3)
