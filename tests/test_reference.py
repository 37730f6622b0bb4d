import numpy as np
import pytest

from boa_phase.network import batchrun, figures, mna, reference, topology
from boa_phase.network.topology import Element, Topology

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
    top = topology.get("ring_hybrid")
    freqs = figures.frequencies()
    for got, want in zip(reference.voltages(top, top.published, freqs, LOAD),
                         mna.voi_voq(top, top.published, freqs, LOAD)):
        np.testing.assert_allclose(got, want[0], rtol=1e-9)


def test_transfer_is_built_once():
    top = topology.get("ring_raux")
    assert reference.transfer(top) is reference.transfer(top)
    assert reference.transfer(top).values == top.values


@pytest.mark.parametrize("name, count", [("ring", 2), ("ring_hybrid", 2), ("bridge", 4), ("bridge_rs", 4)])
def test_parts_meet_only_at_the_sources(name, count):
    top = topology.get(name)
    found = reference.parts(top)
    assert len(found) == count
    assert sorted(pin for pins, _ in found for pin in pins) == sorted(reference.OUTPUTS)
    assert sum(len(elements) for _, elements in found) == len(top.elements)


def test_the_unloaded_ring_by_hand():
    # with no load |VOI| = |VOQ| at every frequency, and Q leads I by 2 atan(wRC / (1 + w^2 LC))
    values = dict(R=61.0, L=180e-12, C=300e-15)
    freqs = np.array([17e9, 19.5e9, 22e9])
    w = 2 * np.pi * freqs
    lead = np.degrees(2 * np.arctan(w * values["R"] * values["C"] / (1 + w ** 2 * values["L"] * values["C"])))
    top = topology.get("ring")
    for voi, voq in (reference.voltages(top, values, freqs, 0.0),
                     tuple(v[0] for v in mna.voi_voq(top, values, freqs, 0.0))):
        np.testing.assert_allclose(np.abs(voq), np.abs(voi), rtol=1e-12)
        np.testing.assert_allclose(np.degrees(np.angle(voq / voi)), lead, rtol=0, atol=1e-9)
    assert topology.ring_lead(19.5e9, 61.0, 180e-12, 300e-15) == pytest.approx(lead[1], abs=1e-12)


def test_the_ring_sized_for_no_load_is_flat_at_the_centre():
    values = topology.ring_values()
    top = topology.get("ring")
    offsets = np.array([-1e6, 0.0, 1e6]) + F0
    voi, voq = reference.voltages(top, values, offsets, 0.0)
    lead = np.degrees(np.angle(voq / voi))
    assert lead[1] == pytest.approx(90.0, abs=1e-9)
    # zero slope: a 1 MHz step moves the lead by much less than the 1e-4 deg of a slope of 0.1 deg/GHz
    assert abs(lead[2] - lead[0]) < 1e-6


def test_a_load_makes_q_larger_than_i():
    top = topology.get("ring")
    voi, voq = reference.voltages(top, topology.ring_values(), figures.frequencies(), LOAD)
    assert np.all(np.abs(voq) > np.abs(voi))


def test_bridge_sizing_at_centre():
    top = topology.get("bridge")
    voi, voq = reference.voltages(top, topology.bridge_values(), [F0], 0.0)
    assert abs(90 - np.degrees(np.angle(voq[0] / voi[0]))) < 1e-6
    assert abs(abs(voq[0]) / abs(voi[0]) - 1) < 1e-9


@pytest.mark.parametrize("name", ["ring", "bridge"])
def test_load_makes_the_unloaded_sizing_worse(name):
    top = topology.get(name)
    values = topology.example_values(top)
    freqs = figures.frequencies()
    unloaded = reference.figures(top, values, freqs, 0.0)
    loaded = reference.figures(top, values, freqs, LOAD)
    assert loaded["phase_error_deg"] > unloaded["phase_error_deg"]
    assert loaded["gain_error"] > unloaded["gain_error"]


def test_an_element_joining_the_parts_is_solved_as_one_part():
    top = topology.get("ring_asym")
    joined = Topology("joined", "", top.elements + (Element("RX", "R", "ip", "in", "Rx"),), {})
    values = dict(top.published, Rx=500.0)
    assert len(reference.parts(joined)) == 1
    freqs = np.linspace(17e9, 22e9, 6)
    for got, want in zip(reference.voltages(joined, values, freqs, LOAD), mna.voi_voq(joined, values, freqs, LOAD)):
        np.testing.assert_allclose(got, want[0], rtol=1e-9)


def test_an_output_that_no_element_reaches_is_refused():
    top = topology.get("ring")
    elements = tuple(e for e in top.elements if e.name not in ("RN", "CN"))
    with pytest.raises(ValueError, match="no element reaches in"):
        reference.transfer(Topology("open", "", elements, {}))


def test_an_unknown_element_kind_is_refused():
    top = topology.get("ring")
    odd = Topology("odd", "", top.elements + (Element("XQ", "Q", "ip", "qp", "R"),), {})
    with pytest.raises(ValueError, match="odd.*XQ.*unknown kind"):
        reference.transfer(odd)


def test_an_admittance_array_equals_its_capacitance():
    top = topology.get("ring_hybrid")
    freqs = figures.frequencies()
    by_array = reference.figures(top, top.published, freqs, 2j * np.pi * freqs * LOAD)
    assert by_array == reference.figures(top, top.published, freqs, LOAD)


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
        reference.figures(topology.get("bridge"), values, figures.frequencies(), load)


def test_the_centre_must_be_on_the_grid_once():
    top = topology.get("ring")
    freqs = figures.frequencies()
    assert reference.figures(top, topology.ring_values(), freqs, LOAD, centre=freqs[10])["gain_mean"] > 0
    with pytest.raises(ValueError, match="1.7e\\+10 Hz 0 times"):
        reference.figures(top, topology.ring_values(), freqs[1:], LOAD, centre=freqs[0])


@pytest.mark.parametrize("freqs", [np.linspace(17e9, 22e9, 100), [], [-F0], [[F0]]],
                         ids=["no_centre", "empty", "negative", "two_dimensional"])
def test_bad_grid_fails(freqs):
    with pytest.raises(ValueError):
        reference.figures(topology.get("bridge"), topology.bridge_values(), freqs, LOAD)


def test_the_reference_agrees_with_ngspice_at_a_ring_point():
    top = topology.get("ring_hybrid")
    values = dict(top.published, R=71.0, Raux=23.0)
    freqs = figures.frequencies()
    voi, voq = batchrun.run_batch(top, [values], freqs, LOAD, "build/tests/reference/ring_hybrid", workers=1)
    simulated = {key: float(value[0]) for key, value in figures.figures(freqs, voi, voq).items()}
    analytic = reference.figures(top, values, freqs, LOAD)
    assert analytic["phase_error_deg"] == pytest.approx(simulated["phase_error_deg"], abs=0.05)
    assert analytic["gain_error"] == pytest.approx(simulated["gain_error"], rel=1e-3)
    assert analytic["gain_mean"] == pytest.approx(simulated["gain_mean"], rel=1e-3)
    ref_voi, ref_voq = reference.voltages(top, values, freqs, LOAD)
    np.testing.assert_allclose(ref_voi, voi[0], rtol=1e-6)
    np.testing.assert_allclose(ref_voq, voq[0], rtol=1e-6)
