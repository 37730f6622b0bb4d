import math

import pytest

from boa_phase.network import topology


def mirrored(key):
    kind, a, b, value = key
    swap = {"inp": "inn", "inn": "inp", "ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}

    def node(name):
        return swap.get(name, name[:-2] + "_n" if name.endswith("_p") else name)

    return (kind, node(a), node(b), value)


# the ring's minus resonator mirrors the plus one in wiring, with L2 and C1 in place of L1 and C2
RING_VALUES = {"L1": "L2", "C2": "C1"}


@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_every_topology_is_its_own_mirror_image_in_wiring(name):
    net = topology.get(name)
    plus_end, minus_end = ("P", "N") if net.family == "ring" else ("p", "n")
    values = RING_VALUES if net.family == "ring" else {}
    plus = {(e.kind, e.a, e.b, values.get(e.value, e.value)) for e in net.elements if e.name.endswith(plus_end)}
    minus = {(e.kind, e.a, e.b, e.value) for e in net.elements if e.name.endswith(minus_end)}
    assert {mirrored(key) for key in plus} == minus
    assert len(plus) + len(minus) == len(net.elements)


@pytest.mark.parametrize("name", [n for n in topology.TOPOLOGIES if n.startswith("ring")])
def test_the_ring_runs_from_each_input_through_l_q_r_i_c(name):
    net = topology.get(name)
    for side, start, q_pin, i_pin, end in (("P", "inp", "qp", "ip", "inn"), ("N", "inn", "qn", "in", "inp")):
        chain = [e for e in net.elements if e.name.endswith(side) and e.value != "Raux"]
        nodes = [start]
        for element in chain:
            assert element.a == nodes[-1], element
            nodes.append(element.b)
        assert nodes[-1] == end
        kinds = [e.kind for e in chain if e.value != "Rs"]
        assert kinds == ["L", "R", "C"]
        q_node = [e for e in chain if e.kind == "R" and e.value == "R"][0].a
        assert i_pin in nodes and (q_pin in nodes or net.raux)
        if net.raux:
            raux = [e for e in net.raux if e.name.endswith(side)][0]
            assert (raux.a, raux.b) == (q_node, q_pin)


def test_l1_and_c1_sit_on_inp():
    net = topology.get("ring_hybrid")
    on_inp = {e.value for e in net.elements if "inp" in (e.a, e.b)}
    on_inn = {e.value for e in net.elements if "inn" in (e.a, e.b)}
    assert on_inp == {"L1", "C1"} and on_inn == {"L2", "C2"}


@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_every_pin_is_used_and_no_element_joins_a_node_to_itself(name):
    net = topology.get(name)
    used = {node for e in net.elements for node in (e.a, e.b)}
    assert set(topology.PINS) <= used
    assert all(e.a != e.b for e in net.elements)
    assert len({e.name for e in net.elements}) == len(net.elements)


def test_published_values_are_the_papers():
    for name in topology.TOPOLOGIES:
        if name.startswith("bridge"):
            assert not topology.get(name).published and topology.get(name).source.startswith("ours")
    assert topology.get("ring_rs").published == dict(R=100.0, C=100e-15, L=300e-12, Rs=50.0)
    assert topology.get("ring_asym").published == dict(R=95.0, C1=500e-15, C2=190e-15, L1=550e-12, L2=225e-12)
    assert topology.get("ring_raux").published == dict(R=100.0, C=190e-15, L=150e-12, Raux=50.0)
    assert topology.get("ring_hybrid").published == dict(R=95.0, C1=190e-15, C2=240e-15, L1=120e-12, L2=200e-12, Raux=50.0)
    for name in ("ring_rs", "ring_asym", "ring_raux", "ring_hybrid"):
        net = topology.get(name)
        net.check_values(net.published)
        assert "section Topology, subsection" in net.source


def test_ring_sizing_by_hand():
    # 1/sqrt(LC) at 19.5 GHz: C = 1/(w0^2 L) = 444.1 fF for 150 pH, R = 2 sqrt(L/C) = 36.76 ohm
    values = topology.ring_values(19.5e9, 150e-12)
    assert values["C"] == pytest.approx(444.1e-15, rel=1e-3)
    assert values["R"] == pytest.approx(36.76, rel=1e-3)
    assert topology.ring_lead(19.5e9, values["R"], values["L"], values["C"]) == pytest.approx(90.0, abs=1e-9)


@pytest.mark.parametrize("frequency", [17e9, 19.5e9, 22e9])
def test_ring_lead_against_the_other_form(frequency):
    # VOQ/VOI = -(R - jy)/(R + jy) with y = 1/(wC) + wL, so the lead is 180 deg - 2 atan(y/R)
    r, l, c = 61.0, 180e-12, 300e-15
    w = 2 * math.pi * frequency
    other = 180.0 - 2 * math.degrees(math.atan((1 / (w * c) + w * l) / r))
    assert topology.ring_lead(frequency, r, l, c) == pytest.approx(other, abs=1e-9)
    assert 0 < other < 180


def test_shorted_raux_needs_a_raux():
    net = topology.get("ring_hybrid")
    shorted = topology.shorted_raux(net, net.published)
    assert shorted["Raux"] < 0.01 and shorted["R"] == net.published["R"]
    with pytest.raises(ValueError, match="ring_asym has no Raux"):
        topology.shorted_raux(topology.get("ring_asym"), topology.get("ring_asym").published)


def test_bridge_sizing_by_hand():
    # flat point at 0.618 f0, so f0 = 19.5 GHz / 0.618 = 31.55 GHz; C = 1/(w0^2 L), R = 2.414 sqrt(L/C)
    values = topology.bridge_values(19.5e9, 150e-12)
    omega0 = 2 * math.pi * 19.5e9 * 2 / (math.sqrt(5) - 1)
    assert values["C"] == pytest.approx(1 / (omega0 ** 2 * 150e-12), rel=1e-12)
    assert values["C"] == pytest.approx(169.6e-15, rel=1e-3)
    assert values["R"] == pytest.approx(71.79, rel=1e-3)


@pytest.mark.parametrize("bad", ["95", [], True, float("nan"), float("inf"), -1.0, 0.0, None, [1.0, -1.0]])
def test_garbled_values_fail(bad):
    with pytest.raises(ValueError, match="R="):
        topology.get("bridge").check_values(dict(R=bad, C=1e-13, L=1e-10))


def test_missing_and_unknown_values_fail():
    net = topology.get("bridge")
    with pytest.raises(ValueError, match="missing"):
        net.check_values(dict(R=1.0, C=1e-13))
    with pytest.raises(ValueError, match="unknown"):
        net.check_values(dict(R=1.0, C=1e-13, L=1e-10, Rs=1.0))


def test_an_unknown_topology_fails():
    with pytest.raises(KeyError, match="nosuch"):
        topology.get("nosuch")
