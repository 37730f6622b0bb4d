import math

import numpy as np
import pytest

from boa_phase.network import batchrun, mna, topology
from boa_phase.network.topology import Element, Topology

F0 = 19.5e9
LOAD = 90e-15


def random_values(top, count, seed=3):
    rng = np.random.default_rng(seed)
    return {name: rng.uniform(*top.bounds[name], count) for name in top.values}


def test_symmetric_by_hand():
    values = topology.bridge_values()
    r, c, l = values["R"], values["C"], values["L"]
    w = 2 * math.pi * F0

    # I: series L and C from inp into ip, R from ip to inn, load to ground
    series = 1 / (1j * w * l + 1 / (1j * w * c))
    v_ip = (0.5 * series - 0.5 / r) / (series + 1 / r + 1j * w * LOAD)
    v_i1 = 0.5 - 1j * w * l * (0.5 - v_ip) * series

    # Q: R from inp into qp, L and C from qp to inn, load to ground
    tank = 1 / (1j * w * l) + 1j * w * c
    v_qp = (0.5 / r - 0.5 * tank) / (1 / r + tank + 1j * w * LOAD)

    nodes = mna.solve(topology.get("bridge"), values, [F0], LOAD)
    assert set(nodes) == set(topology.get("bridge").nodes)
    assert nodes["ip"].shape == (1, 1)
    assert nodes["ip"][0, 0] == pytest.approx(v_ip, rel=1e-12)
    assert nodes["in"][0, 0] == pytest.approx(-v_ip, rel=1e-12)
    assert nodes["qp"][0, 0] == pytest.approx(v_qp, rel=1e-12)
    assert nodes["qn"][0, 0] == pytest.approx(-v_qp, rel=1e-12)
    assert nodes["i1_p"][0, 0] == pytest.approx(v_i1, rel=1e-12)

    voi, voq = mna.voi_voq(topology.get("bridge"), values, [F0], LOAD)
    assert voi[0, 0] == pytest.approx(2 * v_ip, rel=1e-12)
    assert voq[0, 0] == pytest.approx(2 * v_qp, rel=1e-12)


@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_batch_equals_one_by_one(name):
    top = topology.get(name)
    freqs = np.linspace(17e9, 22e9, 11)
    values = random_values(top, 5)
    voi, voq = mna.voi_voq(top, values, freqs, LOAD)
    assert voi.shape == voq.shape == (5, 11)
    for k in range(5):
        one = {key: float(array[k]) for key, array in values.items()}
        voi_k, voq_k = mna.voi_voq(top, one, freqs, LOAD)
        np.testing.assert_allclose(voi_k[0], voi[k], rtol=1e-12)
        np.testing.assert_allclose(voq_k[0], voq[k], rtol=1e-12)


def test_chunks_give_the_same(monkeypatch):
    top = topology.get("ring_hybrid")
    freqs = np.linspace(17e9, 22e9, 21)
    values = random_values(top, 37)
    whole = mna.solve(top, values, freqs, LOAD)
    monkeypatch.setattr(mna, "CHUNK", 5 * 21 * len(top.nodes) ** 2)
    chunked = mna.solve(top, values, freqs, LOAD)
    for node in top.nodes:
        np.testing.assert_array_equal(whole[node], chunked[node])


def test_scalars_broadcast_against_arrays():
    top = topology.get("ring_hybrid")
    freqs = np.linspace(17e9, 22e9, 7)
    values = random_values(top, 4)
    mixed = dict(values, R=95.0, Raux=np.float64(50.0))
    full = dict(values, R=np.full(4, 95.0), Raux=np.full(4, 50.0))
    for got, want in zip(mna.voi_voq(top, mixed, freqs, LOAD), mna.voi_voq(top, full, freqs, LOAD)):
        assert got.shape == (4, 7)
        np.testing.assert_array_equal(got, want)


def test_load_array_equals_capacitance():
    top = topology.get("ring_raux")
    freqs = np.linspace(17e9, 22e9, 9)
    admittance = 2j * np.pi * freqs * LOAD
    for got, want in zip(mna.voi_voq(top, top.published, freqs, admittance),
                         mna.voi_voq(top, top.published, freqs, LOAD)):
        np.testing.assert_allclose(got, want, rtol=1e-13)


def test_no_load_differs_from_load():
    top = topology.get("bridge")
    values = topology.bridge_values()
    unloaded, _ = mna.voi_voq(top, values, [F0], 0)
    loaded, _ = mna.voi_voq(top, values, [F0], LOAD)
    assert abs(unloaded[0, 0] - loaded[0, 0]) > 0.01


@pytest.mark.parametrize("change", [
    lambda v: {k: x for k, x in v.items() if k != "Raux"},
    lambda v: dict(v, Rextra=10.0),
    lambda v: dict(v, C1=-190e-15),
    lambda v: dict(v, L2=0.0),
    lambda v: dict(v, R=float("nan")),
    lambda v: dict(v, R=float("inf")),
    lambda v: dict(v, R=np.array([95.0, np.nan])),
    lambda v: dict(v, R="95"),
    lambda v: dict(v, R=np.array([95.0, 96.0]), C1=np.array([190e-15, 191e-15, 192e-15])),
    lambda v: dict(v, R=np.full((2, 2), 95.0)),
    lambda v: dict(v, R=np.array([])),
], ids=["missing", "extra", "negative", "zero", "nan", "inf", "nan_in_array", "string", "unequal_lengths",
        "two_dimensional", "empty"])
def test_garbled_values_fail(change):
    top = topology.get("ring_hybrid")
    with pytest.raises(ValueError):
        mna.solve(top, change(dict(top.published)), [F0], LOAD)


@pytest.mark.parametrize("load", [
    np.zeros(3, dtype=complex), np.zeros((1, 5), dtype=complex), -90e-15, float("nan"), float("inf"),
    1j * 1e-3, "90f", True, np.array([1e-3, np.nan, 1e-3, 1e-3, 1e-3]), np.array(["a"] * 5),
], ids=["short", "two_dimensional", "negative", "nan", "inf", "complex_scalar", "string", "bool",
        "nan_in_array", "strings"])
def test_garbled_load_fails(load):
    top = topology.get("bridge")
    with pytest.raises(ValueError):
        mna.solve(top, topology.bridge_values(), np.linspace(17e9, 22e9, 5), load)


@pytest.mark.parametrize("freqs", [[], [[F0]], [-F0], [0.0], [float("nan")], ["a"]],
                         ids=["empty", "two_dimensional", "negative", "zero", "nan", "string"])
def test_garbled_frequencies_fail(freqs):
    with pytest.raises(ValueError):
        mna.solve(topology.get("bridge"), topology.bridge_values(), freqs, LOAD)


def i_only():
    """The I pair of the symmetric network alone, so qp and qn connect to nothing."""
    elements = tuple(e for e in topology.get("bridge").elements if e.name[:2] in ("LI", "CI", "RI"))
    return Topology("i_only", "I pair alone", elements, {})


def test_floating_output_fails():
    with pytest.raises(ValueError, match="i_only.*qp, qn"):
        mna.solve(i_only(), dict(R=70.0, C=170e-15, L=150e-12), [F0], 0.0)


def test_floating_output_with_load_reads_zero():
    nodes = mna.solve(i_only(), dict(R=70.0, C=170e-15, L=150e-12), [F0], LOAD)
    assert nodes["qp"][0, 0] == 0 and nodes["qn"][0, 0] == 0
    assert abs(nodes["ip"][0, 0]) > 0.1


def test_floating_pair_fails():
    elements = i_only().elements + (Element("RQQ", "R", "qp", "qn", "R"),)
    with pytest.raises(ValueError, match="floating_pair"):
        mna.solve(Topology("floating_pair", "", elements, {}), dict(R=70.0, C=170e-15, L=150e-12), [F0], 0.0)


def test_singular_matrix_fails():
    # a load of exactly -1/R cancels the only element at ip
    elements = (Element("RIp", "R", "ip", "inn", "R"), Element("RIn", "R", "in", "inp", "R"),
                Element("RQp", "R", "qp", "inn", "R"), Element("RQn", "R", "qn", "inp", "R"))
    top = Topology("cancelled", "", elements, {})
    with pytest.raises(ValueError, match="cancelled.*singular"):
        mna.solve(top, dict(R=100.0), [F0, 20e9], np.full(2, -0.01 + 0j))


def test_non_finite_result_fails(monkeypatch):
    monkeypatch.setattr(mna.np.linalg, "solve", lambda a, b: np.full(b.shape, np.nan + 0j))
    with pytest.raises(ValueError, match="bridge.*not finite"):
        mna.solve(topology.get("bridge"), topology.bridge_values(), [F0], LOAD)


# coupled inductors

def coupled(name="ring_hybrid", k_name="KLPLN", first="LP", second="LN"):
    top = topology.get(name)
    return Topology(top.name + "_k", top.title, top.elements + (Element(k_name, "K", first, second, "k"),),
                    dict(top.bounds, k=(-0.5, 0.5)))


def test_a_transformer_by_hand():
    # L1 driven from inp to ground through nothing else, L2 from ip to ground open but for the load:
    # V(ip) = j w M I1 with I1 = V(inp) / (j w L1) when L2 carries no current, so V(ip) = (M / L1) V(inp)
    elements = (Element("L1", "L", "inp", "0", "L1"), Element("L2", "L", "ip", "0", "L2"),
                Element("K1", "K", "L1", "L2", "k"), Element("RI", "R", "in", "0", "R"),
                Element("RQ", "R", "qp", "0", "R"), Element("RQN", "R", "qn", "0", "R"))
    net = Topology("transformer", "", elements, {})
    values = dict(L1=200e-12, L2=450e-12, k=-0.3, R=50.0)
    nodes = mna.solve(net, values, [F0], 0.0)
    mutual = -0.3 * math.sqrt(200e-12 * 450e-12)
    assert nodes["ip"][0, 0] == pytest.approx(0.5 * mutual / 200e-12, rel=1e-12)


@pytest.mark.parametrize("k", [-0.05, 0.05])
@pytest.mark.parametrize("order", [("LP", "LN"), ("LN", "LP")])
def test_coupling_agrees_with_ngspice(k, order):
    from boa_phase.network import figures
    net = coupled(first=order[0], second=order[1])
    values = dict(topology.get("ring_hybrid").published, k=k)
    freqs = figures.frequencies()
    voi, voq = mna.voi_voq(net, values, freqs, LOAD)
    folder = "build/tests/mna_coupling/%s_%s_%g" % (order[0], order[1], k)
    batch = batchrun.run_batch(net, [values], freqs, LOAD, folder, workers=1)
    np.testing.assert_allclose(voi[0], batch.voi[0], rtol=1e-6)
    np.testing.assert_allclose(voq[0], batch.voq[0], rtol=1e-6)
    plain = mna.voi_voq(topology.get("ring_hybrid"), topology.get("ring_hybrid").published, freqs, LOAD)[0]
    assert not np.allclose(voi[0], plain[0], rtol=1e-4)


@pytest.mark.parametrize("element, word", [
    (Element("KX", "K", "LP", "LQ", "k"), "LQ, which is no inductor"),
    (Element("KX", "K", "LP", "LP", "k"), "with itself"),
    (Element("KX", "K", "LP", "RP", "k"), "RP, which is no inductor"),
])
def test_a_garbled_coupling_fails(element, word):
    top = topology.get("ring_hybrid")
    net = Topology("bad", "", top.elements + (element,), {})
    with pytest.raises(ValueError, match=word):
        mna.solve(net, dict(top.published, k=0.1), [F0], LOAD)


def test_an_inductor_coupled_twice_fails():
    top = topology.get("ring_hybrid")
    net = Topology("twice", "", top.elements + (Element("K1", "K", "LP", "LN", "k"), Element("K2", "K", "LN", "LP", "k")), {})
    with pytest.raises(ValueError, match="a second time"):
        mna.solve(net, dict(top.published, k=0.1), [F0], LOAD)


@pytest.mark.parametrize("k", [1.0, -1.0, math.nan])
def test_a_coupling_factor_outside_its_range_fails(k):
    with pytest.raises(ValueError, match="coupling factor"):
        mna.solve(coupled(), dict(topology.get("ring_hybrid").published, k=k), [F0], LOAD)
