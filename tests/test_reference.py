import numpy as np
import pytest

from boa_phase import figures, mna, reference, topology
from boa_phase.topology import Element, Topology

F0 = 19.5e9
LOAD = 90e-15


def sized(top):
    return topology.example_values(top)


@pytest.mark.parametrize("load", [0.0, LOAD], ids=["no_load", "90fF"])
@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_reference_agrees_with_mna(name, load):
    top = topology.get(name)
    freqs = figures.frequencies()
    analytic = reference.figures(top, sized(top), freqs, load)
    voi, voq = mna.voi_voq(top, sized(top), freqs, load)
    nodal = {key: float(value[0]) for key, value in figures.figures(freqs, voi, voq).items()}
    assert analytic["phase_error_deg"] == pytest.approx(nodal["phase_error_deg"], abs=0.05)
    # 0.1 % of the gain
    assert analytic["gain_error"] == pytest.approx(nodal["gain_error"], abs=1e-3)
    assert analytic["gain_mean"] == pytest.approx(nodal["gain_mean"], rel=1e-3)


def test_voltages_agree_with_mna():
    top = topology.get("hybrid")
    freqs = figures.frequencies()
    for got, want in zip(reference.voltages(top, top.published, freqs, LOAD),
                         mna.voi_voq(top, top.published, freqs, LOAD)):
        np.testing.assert_allclose(got, want[0], rtol=1e-9)


def test_transfer_is_built_once():
    top = topology.get("raux")
    assert reference.transfer(top) is reference.transfer(top)
    assert reference.transfer(top).values == top.values


def test_symmetric_sizing_at_centre():
    top = topology.get("symmetric")
    voi, voq = reference.voltages(top, topology.symmetric_values(), [F0], 0.0)
    assert abs(90 - np.degrees(np.angle(voq[0] / voi[0]))) < 1e-6
    assert abs(abs(voq[0]) / abs(voi[0]) - 1) < 1e-9


def test_load_makes_the_symmetric_network_worse():
    top = topology.get("symmetric")
    freqs = figures.frequencies()
    unloaded = reference.figures(top, topology.symmetric_values(), freqs, 0.0)
    loaded = reference.figures(top, topology.symmetric_values(), freqs, LOAD)
    assert loaded["phase_error_deg"] > unloaded["phase_error_deg"]
    assert loaded["gain_error"] > unloaded["gain_error"]


def test_joined_halves_are_refused():
    top = topology.get("symmetric")
    joined = Topology("joined", "", top.elements + (Element("RX", "R", "ip", "in", "R"),), {})
    with pytest.raises(NotImplementedError, match="joined.*RX.*own half circuit"):
        reference.transfer(joined)


def test_unmirrored_halves_are_refused():
    top = topology.get("symmetric")
    elements = tuple(e for e in top.elements if e.name != "RQn")
    with pytest.raises(NotImplementedError, match="lopsided.*mirror"):
        reference.transfer(Topology("lopsided", "", elements, {}))


def test_node_of_neither_half_is_refused():
    top = topology.get("symmetric")
    odd = Topology("odd", "", top.elements + (Element("RX", "R", "ip", "middle", "R"),), {})
    with pytest.raises(NotImplementedError, match="odd"):
        reference.transfer(odd)


@pytest.mark.parametrize("values, load", [
    ({"R": 70.0, "C": 170e-15}, LOAD),
    ({"R": 70.0, "C": 170e-15, "L": -150e-12}, LOAD),
    ({"R": "70", "C": 170e-15, "L": 150e-12}, LOAD),
    ({"R": np.array([70.0, 71.0]), "C": 170e-15, "L": 150e-12}, LOAD),
    ({"R": 70.0, "C": 170e-15, "L": 150e-12}, -LOAD),
    ({"R": 70.0, "C": 170e-15, "L": 150e-12}, float("nan")),
    ({"R": 70.0, "C": 170e-15, "L": 150e-12}, "90f"),
    ({"R": 70.0, "C": 170e-15, "L": 150e-12}, np.array([LOAD, LOAD])),
], ids=["missing", "negative", "string", "array", "negative_load", "nan_load", "string_load", "array_load"])
def test_garbled_input_fails(values, load):
    with pytest.raises(ValueError):
        reference.figures(topology.get("symmetric"), values, figures.frequencies(), load)


@pytest.mark.parametrize("freqs", [np.linspace(17e9, 22e9, 100), [], [-F0], [[F0]]],
                         ids=["no_centre", "empty", "negative", "two_dimensional"])
def test_bad_grid_fails(freqs):
    with pytest.raises(ValueError):
        reference.figures(topology.get("symmetric"), topology.symmetric_values(), freqs, LOAD)
