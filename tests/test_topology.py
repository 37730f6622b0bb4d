import math

import pytest

from boa_phase import topology


def mirrored(key):
    kind, a, b, value = key
    swap = {"inp": "inn", "inn": "inp", "ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}

    def node(name):
        return swap.get(name, name[:-2] + "_n" if name.endswith("_p") else name)

    return (kind, node(a), node(b), value)


@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_every_topology_is_its_own_mirror_image(name):
    net = topology.get(name)
    plus = {(e.kind, e.a, e.b, e.value) for e in net.elements if e.name.endswith("p")}
    minus = {(e.kind, e.a, e.b, e.value) for e in net.elements if e.name.endswith("n")}
    assert {mirrored(key) for key in plus} == minus
    assert len(plus) + len(minus) == len(net.elements)


@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_every_pin_is_used_and_no_element_joins_a_node_to_itself(name):
    net = topology.get(name)
    used = {node for e in net.elements for node in (e.a, e.b)}
    assert set(topology.PINS) <= used
    assert all(e.a != e.b for e in net.elements)
    assert len({e.name for e in net.elements}) == len(net.elements)


def test_published_values_are_the_papers():
    assert topology.get("series_rs").published == dict(R=100.0, C=100e-15, L=300e-12, Rs=50.0)
    assert topology.get("asymmetric").published == dict(R=95.0, C1=500e-15, C2=190e-15, L1=550e-12, L2=225e-12)
    assert topology.get("raux").published == dict(R=100.0, C=190e-15, L=150e-12, Raux=50.0)
    assert topology.get("hybrid").published == dict(R=95.0, C1=190e-15, C2=240e-15, L1=120e-12, L2=200e-12, Raux=50.0)
    for name in ("series_rs", "asymmetric", "raux", "hybrid"):
        net = topology.get(name)
        net.check_values(net.published)
        assert "section Topology, subsection" in net.source


def test_symmetric_sizing_by_hand():
    # flat point at 0.618 f0, so f0 = 19.5 GHz / 0.618 = 31.55 GHz; C = 1/(w0^2 L), R = 2.414 sqrt(L/C)
    values = topology.symmetric_values(19.5e9, 150e-12)
    omega0 = 2 * math.pi * 19.5e9 * 2 / (math.sqrt(5) - 1)
    assert values["C"] == pytest.approx(1 / (omega0 ** 2 * 150e-12), rel=1e-12)
    assert values["C"] == pytest.approx(169.6e-15, rel=1e-3)
    assert values["R"] == pytest.approx(71.79, rel=1e-3)


@pytest.mark.parametrize("bad", ["95", [], True, float("nan"), float("inf"), -1.0, 0.0, None, [1.0, -1.0]])
def test_garbled_values_fail(bad):
    with pytest.raises(ValueError, match="R="):
        topology.get("symmetric").check_values(dict(R=bad, C=1e-13, L=1e-10))


def test_missing_and_unknown_values_fail():
    net = topology.get("symmetric")
    with pytest.raises(ValueError, match="missing"):
        net.check_values(dict(R=1.0, C=1e-13))
    with pytest.raises(ValueError, match="unknown"):
        net.check_values(dict(R=1.0, C=1e-13, L=1e-10, Rs=1.0))


def test_an_unknown_topology_fails():
    with pytest.raises(KeyError, match="nosuch"):
        topology.get("nosuch")
