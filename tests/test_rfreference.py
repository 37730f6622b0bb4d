import math

import numpy as np
import pytest

from boa_phase.network import figures, reference, rfreference, spice, topology
from boa_phase.network.topology import Element, Topology

F0 = 19.5e9
LOAD = 90e-15
FREQS = figures.frequencies()
FOLDER = "build/tests/rfreference"


# device-level ring_hybrid

SPIRAL = dict(Rs=2.5, Cs=6e-15, Cox=18e-15, Rsi=400.0, Csi=4e-15)
MIM = dict(Rs=0.8, bottom=0.05)
RPPD_END = 2e-15
WIRE = dict(R=0.6, L=25e-12, C=3e-15)


def device_level(first="LP", second="LN"):
    """ring_hybrid at its published values with every element as its device equivalent, a wire into
    each Q pin, and a K between the two spirals. Every value is named after its element."""
    net = topology.get("ring_hybrid")
    published = net.published
    elements, values = [], {}

    def add(name, kind, a, b, value):
        elements.append(Element(name, kind, a, b, name))
        values[name] = value

    for element in net.elements:
        value = published[element.value]
        tag = element.name.lower()
        if element.kind == "L":
            # pi model: Ls and Rs in series, Cs across, Cox into Rsi parallel Csi at each end
            add(element.name, "L", element.a, tag + "_mid", value)
            add("R" + element.name + "S", "R", tag + "_mid", element.b, SPIRAL["Rs"])
            add("C" + element.name + "S", "C", element.a, element.b, SPIRAL["Cs"])
            for end, node in (("A", element.a), ("B", element.b)):
                add("C" + element.name + "OX" + end, "C", node, tag + "_sub" + end, SPIRAL["Cox"])
                add("R" + element.name + "SI" + end, "R", tag + "_sub" + end, "0", SPIRAL["Rsi"])
                add("C" + element.name + "SI" + end, "C", tag + "_sub" + end, "0", SPIRAL["Csi"])
        elif element.kind == "C":
            add(element.name, "C", element.a, tag + "_bot", value)
            add("R" + element.name + "S", "R", tag + "_bot", element.b, MIM["Rs"])
            add("C" + element.name + "BOT", "C", tag + "_bot", "0", MIM["bottom"] * value)
        else:
            pin = element.b
            if element.name.startswith("RAUX"):
                pin = "w" + element.b
            add(element.name, "R", element.a, pin, value)
            add("C" + element.name + "A", "C", element.a, "0", RPPD_END)
            add("C" + element.name + "B", "C", pin, "0", RPPD_END)
            if pin != element.b:
                add("RW" + element.b.upper(), "R", pin, pin + "_1", WIRE["R"])
                add("LW" + element.b.upper(), "L", pin + "_1", element.b, WIRE["L"])
                add("CW" + element.b.upper() + "A", "C", pin, "0", WIRE["C"])
                add("CW" + element.b.upper() + "B", "C", element.b, "0", WIRE["C"])
    elements.append(Element("KSPIRAL", "K", first, second, "k"))
    return Topology("ring_hybrid_devices", "device-level ring_hybrid", tuple(elements), {}), values


def deck(net, values, freqs, load):
    def node(name):
        return name if name == "0" else "x_" + name

    lines = ["* rfreference check: %s" % net.title,
             "VP x_inp 0 dc 0 ac 0.5",
             "VN x_inn 0 dc 0 ac -0.5"]
    for element in net.elements:
        if element.kind == "K":
            lines.append("%s %s %s %r" % (element.name, element.a, element.b, float(values[element.value])))
        else:
            lines.append("%s %s %s %r" % (element.name, node(element.a), node(element.b), float(values[element.value])))
    lines += ["CLOAD%s x_%s 0 %r" % (pin.upper(), pin, float(load)) for pin in ("ip", "in", "qp", "qn")]
    lines += [".control", "set num_threads=1", "set numdgt=15", "set wr_vecnames",
              "ac lin %d %r %r" % (freqs.size, float(freqs[0]), float(freqs[-1])),
              "let voi = v(x_ip) - v(x_in)", "let voq = v(x_qp) - v(x_qn)",
              "wrdata vectors.txt voi voq", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("k", [-0.02, 0.02])
@pytest.mark.parametrize("order", [("LP", "LN"), ("LN", "LP")])
def test_device_level_network_agrees_with_ngspice(k, order):
    net, values = device_level(*order)
    values["k"] = k
    folder = "%s/%s_%s_%g" % (FOLDER, order[0], order[1], k)
    spice.run(deck(net, values, FREQS, LOAD), folder)
    simulated = spice.read_wrdata(folder + "/vectors.txt", ["voi", "voq"], FREQS)
    voi, voq = rfreference.voltages(net, values, FREQS, LOAD)

    for ours, theirs in ((voi, simulated["voi"]), (voq, simulated["voq"])):
        assert np.max(np.abs(np.angle(ours / theirs, deg=True))) < 0.01
        np.testing.assert_allclose(np.abs(ours), np.abs(theirs), rtol=1e-5)
    ours = rfreference.figures_of(FREQS, voi, voq)
    theirs = rfreference.figures_of(FREQS, simulated["voi"], simulated["voq"])
    assert ours["phase_error_deg"] == pytest.approx(theirs["phase_error_deg"], abs=0.01)
    assert ours["gain_error"] == pytest.approx(theirs["gain_error"], abs=1e-5)
    assert ours["gain_mean"] == pytest.approx(theirs["gain_mean"], abs=1e-5)

    # the coupling must move the result by more than the tolerance, or the test would not see it
    uncoupled = rfreference.voltages(net, dict(values, k=0.0), FREQS, LOAD)[0]
    assert np.max(np.abs(voi / uncoupled - 1)) > 1e-3


def test_device_level_network_does_not_depend_on_the_order_of_k():
    net, values = device_level("LP", "LN")
    swapped, _ = device_level("LN", "LP")
    values["k"] = -0.02
    for one, other in zip(rfreference.voltages(net, values, FREQS, LOAD),
                          rfreference.voltages(swapped, values, FREQS, LOAD)):
        np.testing.assert_allclose(one, other, rtol=1e-12)


# ideal networks

@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_ideal_networks_agree_with_lcapy(name):
    net = topology.get(name)
    values = topology.example_values(net)
    for ours, theirs in zip(rfreference.voltages(net, values, FREQS, LOAD),
                            reference.voltages(net, values, FREQS, LOAD)):
        np.testing.assert_allclose(ours, theirs, rtol=1e-9)


def test_admittance_load_agrees_with_lcapy():
    net = topology.get("ring_hybrid")
    load = 1e-3 + 2j * np.pi * FREQS * 60e-15
    for ours, theirs in zip(rfreference.voltages(net, net.published, FREQS, load),
                            reference.voltages(net, net.published, FREQS, load)):
        np.testing.assert_allclose(ours, theirs, rtol=1e-9)


# coupled inductors by hand

def transformer(reverse=False, names=("L1", "L2")):
    # primary R1 and L1 from inp to inn, secondary L2 from ip to ground and open, a C-R divider on Q
    secondary = ("0", "ip") if reverse else ("ip", "0")
    elements = (Element("R1", "R", "inp", "x", "R1"), Element("L1", "L", "x", "inn", "L1"),
                Element("L2", "L", secondary[0], secondary[1], "L2"), Element("RIN", "R", "in", "0", "R1"),
                Element("C3", "C", "inp", "qp", "C3"), Element("R3", "R", "qp", "0", "R3"),
                Element("R4", "R", "qn", "0", "R3"), Element("K1", "K", names[0], names[1], "k"))
    return Topology("transformer", "transformer", elements, {})


TRANSFORMER = dict(R1=40.0, L1=200e-12, L2=450e-12, C3=150e-15, R3=70.0, k=-0.3)


@pytest.mark.parametrize("names", [("L1", "L2"), ("L2", "L1")])
@pytest.mark.parametrize("reverse", [False, True], ids=["ip_to_ground", "ground_to_ip"])
def test_transformer_by_hand(reverse, names):
    s = 2j * np.pi * FREQS
    values = TRANSFORMER
    mutual = values["k"] * math.sqrt(values["L1"] * values["L2"])

    # V(ip) = s M I1 with I1 = 1 V / (R1 + s L1), as the secondary carries no current
    voi = (-1 if reverse else 1) * s * mutual / (values["R1"] + s * values["L1"])
    rc = s * values["R3"] * values["C3"]
    voq = 0.5 * rc / (1 + rc)

    ours = rfreference.voltages(transformer(reverse, names), values, FREQS, 0.0)
    np.testing.assert_allclose(ours[0], voi, rtol=1e-9)
    np.testing.assert_allclose(ours[1], voq, rtol=1e-9)


def test_three_coupled_inductors_form_one_group():
    elements = transformer().elements + (Element("L5", "L", "ip", "in", "L2"), Element("K2", "K", "L5", "L2", "k"))
    groups = rfreference._groups(Topology("three", "", elements, {}))
    assert groups == [["L1", "L2", "L5"]]


def test_a_dangling_element_changes_nothing():
    net = topology.get("ring_hybrid")
    stub = Topology("stub", "", net.elements + (Element("CX", "C", "ip", "stub", "C1"),), {})
    for ours, theirs in zip(rfreference.voltages(stub, net.published, FREQS, LOAD),
                            reference.voltages(net, net.published, FREQS, LOAD)):
        np.testing.assert_allclose(ours, theirs, rtol=1e-9)


def test_a_source_pin_that_no_element_touches_is_taken():
    elements = (Element("R1", "R", "inp", "ip", "R"), Element("R2", "R", "in", "0", "R"),
                Element("C1", "C", "inp", "qp", "C"), Element("R3", "R", "qp", "0", "R"),
                Element("R4", "R", "qn", "0", "R"))
    net = Topology("no_inn", "", elements, {})
    values = dict(R=50.0, C=100e-15)
    for ours, theirs in zip(rfreference.voltages(net, values, FREQS, LOAD),
                            reference.voltages(net, values, FREQS, LOAD)):
        np.testing.assert_allclose(ours, theirs, rtol=1e-9)


# figures

def test_figures_of_a_known_pair():
    voi = np.full(FREQS.shape, 0.4 + 0j)
    voq = voi * 1.1 * np.exp(1j * np.radians(87.0))
    got = rfreference.figures_of(FREQS, voi, voq)
    assert got["phase_error_deg"] == pytest.approx(3.0, rel=1e-12)
    assert got["gain_error"] == pytest.approx(0.1, rel=1e-12)
    assert got["gain_mean"] == pytest.approx(0.42, rel=1e-12)


def test_phase_error_wraps_past_180_degrees():
    voi = np.full(FREQS.shape, 1 + 0j)
    voq = np.full(FREQS.shape, np.exp(-1j * np.radians(100.0)))
    # Q lags by 100 deg: 90 - (-100) = 190 deg, which is -170 deg
    assert rfreference.figures_of(FREQS, voi, voq)["phase_error_deg"] == pytest.approx(170.0, rel=1e-12)


@pytest.mark.parametrize("at_end", [False, True], ids=["worst_first", "worst_last"])
@pytest.mark.parametrize("sign", [-1, 1])
def test_figures_pick_the_worst_point_in_either_order(at_end, sign):
    phase = np.full(FREQS.shape, 90.0 - sign * 1.0)
    gain = np.full(FREQS.shape, 1.0 - sign * 0.02)
    worst = -1 if at_end else 0
    phase[worst] = 90.0 + sign * 4.0
    gain[worst] = 1.0 + sign * 0.07
    voi = np.full(FREQS.shape, 0.5 + 0j)
    voq = voi * gain * np.exp(1j * np.radians(phase))
    got = rfreference.figures_of(FREQS, voi, voq)
    assert got["phase_error_deg"] == pytest.approx(4.0, rel=1e-9)
    assert got["gain_error"] == pytest.approx(0.07, rel=1e-9)


def test_gain_mean_is_taken_at_the_centre():
    voi = np.linspace(0.3, 0.7, FREQS.size) + 0j
    voq = 1j * voi * 1.2
    middle = np.flatnonzero(FREQS == F0)[0]
    expected = (abs(voi[middle]) + abs(voq[middle])) / 2
    assert rfreference.figures_of(FREQS, voi, voq)["gain_mean"] == pytest.approx(expected, rel=1e-12)
    other = rfreference.figures_of(FREQS, voi, voq, centre=float(FREQS[10]))
    assert other["gain_mean"] == pytest.approx((abs(voi[10]) + abs(voq[10])) / 2, rel=1e-12)


def test_figures_agree_with_lcapy():
    net = topology.get("ring_hybrid")
    ours = rfreference.figures(net, net.published, FREQS, LOAD)
    theirs = reference.figures(net, net.published, FREQS, LOAD)
    for name in ("phase_error_deg", "gain_error", "gain_mean"):
        assert ours[name] == pytest.approx(theirs[name], rel=1e-9)


# refusals

def ring_hybrid_with(*extra):
    net = topology.get("ring_hybrid")
    return Topology("bad", "", net.elements + tuple(extra), {}), dict(net.published)


@pytest.mark.parametrize("element, word", [
    (Element("KX", "K", "LP", "LQ", "k"), "couples LQ, which is not an inductor"),
    (Element("KX", "K", "RP", "LP", "k"), "couples RP, which is not an inductor"),
    (Element("KX", "K", "LP", "LP", "k"), "couples LP with itself"),
])
def test_a_garbled_coupling_fails(element, word):
    net, values = ring_hybrid_with(element)
    with pytest.raises(ValueError, match=word):
        rfreference.voltages(net, dict(values, k=0.1), FREQS, LOAD)


def test_a_pair_coupled_twice_fails():
    net, values = ring_hybrid_with(Element("K1", "K", "LP", "LN", "k"), Element("K2", "K", "LN", "LP", "k"))
    with pytest.raises(ValueError, match="K2 couples LN and LP a second time"):
        rfreference.voltages(net, dict(values, k=0.1), FREQS, LOAD)


@pytest.mark.parametrize("k", [1.0, -1.0, np.nextafter(1.0, 2.0), np.nextafter(-1.0, -2.0), 1.5])
def test_a_coupling_factor_at_or_past_one_fails(k):
    net, values = ring_hybrid_with(Element("K1", "K", "LP", "LN", "k"))
    with pytest.raises(ValueError, match="not inside"):
        rfreference.voltages(net, dict(values, k=k), FREQS, LOAD)


@pytest.mark.parametrize("k", [0.999, -0.999, 0.0])
def test_a_coupling_factor_inside_one_is_taken(k):
    net, values = ring_hybrid_with(Element("K1", "K", "LP", "LN", "k"))
    voi, voq = rfreference.voltages(net, dict(values, k=k), FREQS, LOAD)
    assert np.all(np.isfinite(voi)) and np.all(np.isfinite(voq))


def test_an_inductance_matrix_that_is_not_positive_definite_fails():
    # each pair alone is allowed, but the three together store negative energy
    elements = transformer().elements + (Element("L5", "L", "ip", "in", "L2"),
                                         Element("K2", "K", "L5", "L2", "k2"), Element("K3", "K", "L1", "L5", "k3"))
    net = Topology("three", "", elements, {})
    values = dict(TRANSFORMER, k=0.9, k2=0.9, k3=-0.9)
    with pytest.raises(ValueError, match="L1, L2, L5 is not positive definite"):
        rfreference.voltages(net, values, FREQS, 0.0)


def test_a_floating_node_fails():
    # an island of two nodes that only a K touches
    net, values = ring_hybrid_with(Element("LF", "L", "u1", "u2", "L1"), Element("RF", "R", "u2", "u3", "R"),
                                   Element("KF", "K", "LF", "LP", "k"))
    with pytest.raises(ValueError, match="the nodes u1, u2, u3 reach neither"):
        rfreference.voltages(net, dict(values, k=0.1), FREQS, LOAD)


def test_an_output_that_no_element_reaches_fails():
    net = topology.get("ring_hybrid")
    elements = tuple(element for element in net.elements if element.name != "RAUXN")
    values = {name: value for name, value in net.published.items()}
    with pytest.raises(ValueError, match="the nodes qn reach neither"):
        rfreference.voltages(Topology("no_qn", "", elements, {}), values, FREQS, LOAD)


@pytest.mark.parametrize("value, word", [
    ("95", "not one real number"),
    (None, "not one real number"),
    (True, "not one real number"),
    ([95.0, 96.0], "not one real number"),
    (95.0 + 0j, "not one real number"),
    (math.nan, "not finite"),
    (math.inf, "not finite"),
    (-95.0, "not positive"),
    (0.0, "not positive"),
])
def test_a_garbled_value_fails(value, word):
    net = topology.get("ring_hybrid")
    with pytest.raises(ValueError, match=word):
        rfreference.voltages(net, dict(net.published, R=value), FREQS, LOAD)


def test_a_missing_or_unknown_value_fails():
    net = topology.get("ring_hybrid")
    values = dict(net.published)
    del values["Raux"]
    with pytest.raises(ValueError, match="missing \\['Raux'\\]"):
        rfreference.voltages(net, values, FREQS, LOAD)
    with pytest.raises(ValueError, match="unknown \\['Rx'\\]"):
        rfreference.voltages(net, dict(net.published, Rx=1.0), FREQS, LOAD)


def test_an_unknown_kind_fails():
    net, values = ring_hybrid_with(Element("DX", "D", "ip", "0", "R"))
    with pytest.raises(ValueError, match="DX has the unknown kind 'D'"):
        rfreference.voltages(net, values, FREQS, LOAD)


def test_a_repeated_element_name_fails():
    net, values = ring_hybrid_with(Element("RP", "R", "ip", "0", "R"))
    with pytest.raises(ValueError, match="the element names RP are used more than once"):
        rfreference.voltages(net, values, FREQS, LOAD)


def test_an_element_from_a_node_to_itself_fails():
    net, values = ring_hybrid_with(Element("RX", "R", "ip", "ip", "R"))
    with pytest.raises(ValueError, match="RX runs from ip to itself"):
        rfreference.voltages(net, values, FREQS, LOAD)


@pytest.mark.parametrize("offset", [30.0, -30.0, 1e6])
def test_a_centre_off_the_grid_fails(offset):
    net = topology.get("ring_hybrid")
    with pytest.raises(ValueError, match="0 points of the grid"):
        rfreference.figures(net, net.published, FREQS, LOAD, centre=F0 + offset)


def test_a_centre_within_rounding_is_taken():
    net = topology.get("ring_hybrid")
    exact = rfreference.figures(net, net.published, FREQS, LOAD)
    near = rfreference.figures(net, net.published, FREQS, LOAD, centre=F0 + 10.0)
    assert near == exact


def test_a_centre_twice_on_the_grid_fails():
    grid = np.sort(np.append(FREQS, F0))
    with pytest.raises(ValueError, match="2 points of the grid"):
        rfreference.figures_of(grid, np.ones(grid.size), 1j * np.ones(grid.size))


def test_a_garbled_centre_fails():
    with pytest.raises(ValueError, match="not a number"):
        rfreference.figures_of(FREQS, np.ones(FREQS.size), 1j * np.ones(FREQS.size), centre="19.5e9")


@pytest.mark.parametrize("load", [
    np.full(FREQS.size - 1, 1e-3 + 0j),
    np.full((FREQS.size, 1), 1e-3 + 0j),
    "90f",
    np.array(["a"] * FREQS.size),
    -1e-15,
    math.nan,
])
def test_a_garbled_load_fails(load):
    net = topology.get("ring_hybrid")
    with pytest.raises(ValueError, match="load"):
        rfreference.voltages(net, net.published, FREQS, load)


@pytest.mark.parametrize("freqs", [[], [[17e9, 18e9]], [17e9, -1.0], [17e9, math.nan], "17e9"])
def test_garbled_frequencies_fail(freqs):
    net = topology.get("ring_hybrid")
    with pytest.raises(ValueError, match="frequencies"):
        rfreference.voltages(net, net.published, freqs, LOAD)


@pytest.mark.parametrize("voi, voq, word", [
    (np.zeros(FREQS.size), np.ones(FREQS.size), "zero"),
    (np.ones(FREQS.size), np.zeros(FREQS.size), "zero"),
    (np.ones(FREQS.size - 1), np.ones(FREQS.size - 1), "one value for each"),
    (np.full(FREQS.size, np.nan), np.ones(FREQS.size), "not finite"),
])
def test_figures_of_garbled_voltages_fail(voi, voq, word):
    with pytest.raises(ValueError, match=word):
        rfreference.figures_of(FREQS, voi, voq)


def shorted_output():
    net = topology.get("ring_hybrid")
    shorted = Topology("shorted", "", net.elements + (Element("RSH", "R", "ip", "0", "Rsh"),), {})
    return shorted, dict(net.published, Rsh=1e-6)


@pytest.mark.parametrize("factor, fails", [(0.999, True), (1.001, False)])
def test_the_condition_limit_of_the_six_port(monkeypatch, factor, fails):
    net, values = shorted_output()
    scattering = rfreference.six_port(net, rfreference._numbers(net, values), FREQS).s
    condition = np.max(np.linalg.cond(np.eye(6) + scattering))
    monkeypatch.setattr(rfreference, "MAX_CONDITION", condition * factor)
    if fails:
        with pytest.raises(ValueError, match="shorted: the six-port has no usable Y parameters"):
            rfreference.voltages(net, values, FREQS, LOAD)
    else:
        assert np.all(np.isfinite(rfreference.voltages(net, values, FREQS, LOAD)[0]))


def test_a_pin_shorted_to_ground_fails():
    net, values = shorted_output()
    with pytest.raises(ValueError, match="no usable Y parameters"):
        rfreference.voltages(net, dict(values, Rsh=1e-10), FREQS, LOAD)


def test_a_circuit_that_skrf_cannot_solve_fails(monkeypatch):
    def singular(*arguments):
        raise np.linalg.LinAlgError("Singular matrix")

    # scikit-rf answers a singular circuit with least squares and a warning
    monkeypatch.setattr(np.linalg, "solve", singular)
    net = topology.get("ring_hybrid")
    with pytest.raises(ValueError, match="ring_hybrid: scikit-rf could not solve the circuit"):
        rfreference.voltages(net, net.published, FREQS, LOAD)
