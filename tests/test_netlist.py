import math
import re

import numpy as np
import pytest

from boa_phase.network import figures, load as loads, netlist, topology

FREQS = figures.frequencies()
LOAD = 90e-15


def base(network):
    return topology.example_values(network)


def parse_subcircuit(text, name):
    lines = [line for line in text.splitlines() if line.strip()]
    assert lines[0] == ".subckt %s inp inn ip in qp qn" % name
    assert lines[-1] == ".ends %s" % name
    elements = {}
    for line in lines[1:-1]:
        element, a, b, value = line.split()
        assert element not in elements
        elements[element] = (a, b, float(value))
    return elements


@pytest.mark.parametrize("name", topology.TOPOLOGIES)
def test_subcircuit_has_one_line_per_element(name):
    network = topology.get(name)
    values = base(network)
    text = netlist.subcircuit(network, values, "dut")
    elements = parse_subcircuit(text, "dut")
    assert len(elements) == len(network.elements)
    for element in network.elements:
        assert elements[element.name] == (element.a, element.b, values[element.value])


def test_values_are_written_to_the_last_bit():
    network = topology.get("bridge")
    values = topology.bridge_values()
    values["C"] = math.nextafter(values["C"], 1.0)
    elements = parse_subcircuit(netlist.subcircuit(network, values, "dut"), "dut")
    assert elements["CIp"][2] == values["C"]
    assert elements["RQn"][2] == values["R"]


def test_unequal_values_land_on_their_own_elements():
    network = topology.get("ring_asym")
    values = dict(R=95.0, C1=500e-15, C2=190e-15, L1=550e-12, L2=225e-12)
    swapped = dict(values, C1=values["C2"], C2=values["C1"])
    for chosen in (values, swapped):
        elements = parse_subcircuit(netlist.subcircuit(network, chosen, "dut"), "dut")
        # C1 sits on inp in the minus resonator, C2 on inn in the plus one
        assert elements["CN"][2] == chosen["C1"] and elements["CP"][2] == chosen["C2"]


def test_batch_deck_layout():
    network = topology.get("ring_hybrid")
    candidates = [base(network), {key: 1.1 * value for key, value in base(network).items()}]
    deck = netlist.batch_deck(network, candidates, FREQS, LOAD, "two hybrids")
    lines = deck.splitlines()
    assert lines[0] == "two hybrids"
    assert not re.search(r"\bm\s*=", deck, re.I)
    for index in range(2):
        prefix = "c%d_" % index
        assert "X%d %sinp %sinn %sip %sin %sqp %sqn cand%d" % ((index,) + (prefix,) * 6 + (index,)) in lines
        assert "V%dP %sinp 0 dc 0 ac 0.5" % (index, prefix) in lines
        assert "V%dN %sinn 0 dc 0 ac -0.5" % (index, prefix) in lines
        assert "save %sip %sin %sqp %sqn" % ((prefix,) * 4) in lines
        for pin in ("ip", "in", "qp", "qn"):
            assert "C%dL%s %s%s 0 9e-14" % (index, pin.upper(), prefix, pin) in lines
    assert sum(line.startswith(".subckt") for line in lines) == 2
    assert sum(line.startswith("X") for line in lines) == 2
    assert "set num_threads=1" in lines
    assert lines.index("set num_threads=1") < lines.index("ac lin 101 17000000000.0 22000000000.0")
    assert "wrdata vectors.txt voi0 voq0 voi1 voq1" in lines


def test_bench_deck_prints_the_figures():
    network = topology.get("ring_raux")
    deck = netlist.bench_deck(network, base(network), FREQS, LOAD)
    for name in ("phase_error_deg", "gain_error", "gain_mean"):
        assert "print %s" % name in deck.splitlines()
    assert "at=19500000000.0" in deck
    assert "wrdata vectors.txt voi0 voq0" in deck
    assert not re.search(r"\bm\s*=", deck, re.I)


def test_sweep_takes_a_linear_grid():
    assert netlist.sweep(FREQS) == (101, 17e9, 22e9)
    shifted = FREQS.copy()
    shifted[40] += 1e-11 * (FREQS[1] - FREQS[0])
    assert netlist.sweep(shifted)[0] == 101


@pytest.mark.parametrize("freqs", [
    np.geomspace(17e9, 22e9, 101),
    np.concatenate([FREQS[:50], FREQS[51:]]),
    FREQS[::-1],
    [19.5e9],
    [0.0, 1e9, 2e9],
    [17e9, np.nan, 22e9],
    np.ones((2, 3)),
], ids=["log", "gap", "falling", "single", "from zero", "nan", "two dimensional"])
def test_deck_refuses_a_grid_that_is_not_linear(freqs):
    network = topology.get("bridge")
    with pytest.raises(ValueError):
        netlist.batch_deck(network, [topology.bridge_values()], freqs, LOAD, "grid")


def test_deck_refuses_a_point_just_off_the_grid():
    shifted = FREQS.copy()
    shifted[40] += 1e-8 * (FREQS[1] - FREQS[0])
    with pytest.raises(ValueError, match="linear"):
        netlist.batch_deck(topology.get("bridge"), [topology.bridge_values()], shifted, LOAD, "grid")


def test_bench_deck_refuses_a_grid_without_the_centre():
    network = topology.get("bridge")
    with pytest.raises(ValueError, match="exactly once"):
        netlist.bench_deck(network, topology.bridge_values(), np.linspace(17e9, 22e9, 100), LOAD)


def test_deck_refuses_no_candidates():
    with pytest.raises(ValueError, match="no candidates"):
        netlist.batch_deck(topology.get("bridge"), [], FREQS, LOAD, "empty")


@pytest.mark.parametrize("change", [
    dict(R=-95.0), dict(C1=0.0), dict(L2=float("nan")), dict(Raux=float("inf")),
    dict(R="95"), dict(R=np.array([95.0, 96.0])), dict(Rs=50.0),
], ids=["negative", "zero", "nan", "inf", "text", "array", "unknown"])
def test_deck_refuses_bad_values(change):
    network = topology.get("ring_hybrid")
    good = base(network)
    with pytest.raises(ValueError):
        netlist.batch_deck(network, [good, dict(good, **change)], FREQS, LOAD, "bad")


def test_deck_refuses_a_missing_value():
    network = topology.get("ring_hybrid")
    values = base(network)
    del values["Raux"]
    with pytest.raises(ValueError, match="Raux"):
        netlist.batch_deck(network, [values], FREQS, LOAD, "missing")


def test_deck_takes_no_load():
    deck = netlist.batch_deck(topology.get("bridge"), [topology.bridge_values()], FREQS, 0.0, "no load")
    assert "C0LQN c0_qn 0 0.0" in deck.splitlines()


@pytest.mark.parametrize("load", [-1e-30, float("nan"), float("inf"), "90f", True, [90e-15] * 4])
def test_deck_refuses_a_bad_load(load):
    network = topology.get("bridge")
    with pytest.raises(ValueError, match="load"):
        netlist.batch_deck(network, [topology.bridge_values()], FREQS, load, "load")


def cascode_load(band=(17e9, 22e9)):
    # the pin file's fit, written out so that no ngspice run is needed here
    return loads.Load("touchstone", path="/cases/load_cascode_pin.s1p", port="pin", band=band,
                      branches=(("C", 15e-15), ("RC", 5.0, 80e-15)), order=1)


def test_a_file_load_is_one_subcircuit_on_every_output():
    network = topology.get("ring_hybrid")
    candidates = [base(network), {key: 1.1 * value for key, value in base(network).items()}]
    deck = netlist.batch_deck(network, candidates, FREQS, cascode_load(), "file load")
    lines = deck.splitlines()
    assert lines[0] == "file load"
    assert lines.count(".subckt pinload pin") == 1 and lines.count(".ends pinload") == 1
    assert lines.index(".ends pinload") < lines.index(".subckt cand0 inp inn ip in qp qn")
    for line in ("C1 pin 0 1.5e-14", "R2 pin n2 5.0", "C2 n2 0 8e-14"):
        assert line in lines
    for index in range(2):
        for pin in ("ip", "in", "qp", "qn"):
            assert "X%dL%s c%d_%s pinload" % (index, pin.upper(), index, pin) in lines
    assert not [line for line in lines if re.match(r"C\dL", line)]
    assert sum(line.startswith("X") for line in lines) == 2 + 8
    assert not re.search(r"\bm\s*=", deck, re.I)


def test_a_capacitance_load_writes_the_deck_of_its_number():
    network = topology.get("ring_hybrid")
    plain = netlist.batch_deck(network, [base(network)], FREQS, LOAD, "same")
    assert netlist.batch_deck(network, [base(network)], FREQS, loads.from_capacitance(LOAD), "same") == plain


def test_a_bench_deck_takes_a_file_load():
    network = topology.get("ring_raux")
    deck = netlist.bench_deck(network, base(network), FREQS, cascode_load())
    assert "X0LQN c0_qn pinload" in deck.splitlines()
    assert "print phase_error_deg" in deck.splitlines()


@pytest.mark.parametrize("band", [(17.05e9, 22e9), (17e9, 21.95e9)], ids=["start", "stop"])
def test_a_deck_outside_the_fitted_band_is_refused(band):
    with pytest.raises(ValueError, match="fitted over"):
        netlist.batch_deck(topology.get("bridge"), [topology.bridge_values()], FREQS, cascode_load(band), "band")
