import re
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from boa_phase.network import batchrun, figures, load, mna, netlist, spice, topology

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wrdata"
FREQS = figures.frequencies()
LOAD = 90e-15


@pytest.fixture
def folder(request):
    path = ROOT / "build" / "tests" / "batch" / re.sub(r"\W+", "_", request.node.name)
    if path.exists():
        shutil.rmtree(path)
    return path


def base(network):
    return topology.example_values(network)


def scaled(values, factor):
    return {name: value * factor for name, value in values.items()}


def candidates(network):
    values = base(network)
    result = [values, scaled(values, 0.9), scaled(values, 1.15), dict(values, R=values["R"] * 1.3)]
    if network.name == "bridge_hybrid":
        # the paper's D values times 1.15 put the bridge's phase error across the wrap at 180 deg
        result.append(scaled(topology.get("ring_hybrid").published, 1.15))
    return result


def nodal(network, values, freqs, load):
    """VOI and VOQ by a plain nodal solve of the topology, for comparison with the deck."""
    nodes = {node: index for index, node in enumerate(network.nodes)}
    driven = {"inp": 0.5, "inn": -0.5, "0": 0.0}
    voi, voq = [], []
    for frequency in freqs:
        omega = 2 * np.pi * frequency
        matrix = np.zeros((len(nodes), len(nodes)), complex)
        current = np.zeros(len(nodes), complex)
        branches = [(element.a, element.b, {"R": 1 / values[element.value],
                                            "L": 1 / (1j * omega * values[element.value]),
                                            "C": 1j * omega * values[element.value]}[element.kind])
                    for element in network.elements]
        branches += [(pin, "0", 1j * omega * load) for pin in ("ip", "in", "qp", "qn")]
        for a, b, admittance in branches:
            for here, there in ((a, b), (b, a)):
                if here in nodes:
                    matrix[nodes[here], nodes[here]] += admittance
                    if there in nodes:
                        matrix[nodes[here], nodes[there]] -= admittance
                    else:
                        current[nodes[here]] += admittance * driven[there]
        voltage = np.linalg.solve(matrix, current)
        voi.append(voltage[nodes["ip"]] - voltage[nodes["in"]])
        voq.append(voltage[nodes["qp"]] - voltage[nodes["qn"]])
    return np.array(voi), np.array(voq)


def close(a, b, rel):
    return np.max(np.abs(a - b) / np.abs(b)) <= rel


@pytest.mark.parametrize("name", topology.TOPOLOGIES)
def test_batch_matches_one_deck_each(name, folder):
    network = topology.get(name)
    chosen = candidates(network)
    batch = batchrun.run_batch(network, chosen, FREQS, LOAD, folder / "batch")
    assert batch.voi.shape == batch.voq.shape == (len(chosen), FREQS.size)
    assert batch.simulated == len(chosen) and len(batch.folders) == 1
    for index, values in enumerate(chosen):
        single = batchrun.run_batch(network, [values], FREQS, LOAD, folder / ("single%d" % index))
        assert close(batch.voi[index], single.voi[0], 1e-9)
        assert close(batch.voq[index], single.voq[0], 1e-9)

        # the deck is the topology with its load and source
        voi, voq = nodal(network, values, FREQS, LOAD)
        assert close(batch.voi[index], voi, 1e-9)
        assert close(batch.voq[index], voq, 1e-9)


def test_several_decks_keep_the_order(folder):
    network = topology.get("ring_hybrid")
    rng = np.random.default_rng(7)
    chosen = [scaled(base(network), factor) for factor in rng.uniform(0.8, 1.2, 7)]
    whole = batchrun.run_batch(network, chosen, FREQS, LOAD, folder / "whole")
    split = batchrun.run_batch(network, chosen, FREQS, LOAD, folder / "split", workers=2, per_deck=3)
    assert [path.name for path in split.folders] == ["deck000", "deck001", "deck002"]
    assert split.simulated == 7
    assert close(split.voi, whole.voi, 1e-9) and close(split.voq, whole.voq, 1e-9)
    voi, voq = split
    assert voi is split.voi and voq is split.voq


def test_no_load_matches_a_nodal_solve(folder):
    network = topology.get("bridge")
    batch = batchrun.run_batch(network, [topology.bridge_values()], FREQS, 0.0, folder)
    voi, voq = nodal(network, topology.bridge_values(), FREQS, 0.0)
    assert close(batch.voi[0], voi, 1e-9) and close(batch.voq[0], voq, 1e-9)


def test_bench_figures_agree_with_the_python_figures(folder):
    signs, wraps = [], []
    for name, network in topology.TOPOLOGIES.items():
        for index, values in enumerate(candidates(network)):
            printed, voi, voq = batchrun.bench_figures(network, values, FREQS, LOAD, folder / ("%s%d" % (name, index)))
            expected = figures.figures(FREQS, voi, voq)
            assert printed["phase_error_deg"] == pytest.approx(expected["phase_error_deg"], abs=1e-3)
            assert printed["gain_error"] == pytest.approx(expected["gain_error"], abs=1e-5)
            assert printed["gain_mean"] == pytest.approx(expected["gain_mean"], abs=1e-5)

            curve = figures.phase_error_curve(voi, voq)
            signs.append(curve[np.argmax(np.abs(curve))] < 0)
            wraps.append(curve.max() > 170 and curve.min() < -170)

    # the cases must hold a worst phase error of each sign, and one that crosses 180 deg
    assert any(signs) and not all(signs) and any(wraps)


def test_bench_vectors_are_the_batch_vectors(folder):
    network = topology.get("ring_raux")
    _, voi, voq = batchrun.bench_figures(network, base(network), FREQS, LOAD, folder / "bench")
    batch = batchrun.run_batch(network, [base(network)], FREQS, LOAD, folder / "batch")
    assert close(voi, batch.voi[0], 1e-9) and close(voq, batch.voq[0], 1e-9)


def spoil(monkeypatch, old, new, deck_number=None):
    """Has batch_deck write decks with old replaced by new, in one deck or in all."""
    write = netlist.batch_deck

    def spoilt(network, chosen, freqs, load, title):
        deck = write(network, chosen, freqs, load, title)
        if deck_number is None or title.startswith("boa_phase batch: deck %d," % deck_number):
            assert old in deck
            deck = deck.replace(old, new)
        return deck

    monkeypatch.setattr(netlist, "batch_deck", spoilt)


def test_a_broken_deck_names_its_folder(folder, monkeypatch):
    network = topology.get("ring_hybrid")
    spoil(monkeypatch, " cand1\n", " cand9\n", deck_number=1)
    with pytest.raises(spice.SpiceError, match=re.escape(str(folder / "deck001"))):
        batchrun.run_batch(network, [base(network)] * 4, FREQS, LOAD, folder, workers=2, per_deck=2)


def test_a_missing_wrdata_file_fails(folder, monkeypatch):
    network = topology.get("bridge")
    spoil(monkeypatch, "wrdata vectors.txt", "wrdata other.txt")
    with pytest.raises(spice.SpiceError, match=re.escape(str(folder / "deck000")) + ".*no wrdata file"):
        batchrun.run_batch(network, [base(network)] * 2, FREQS, LOAD, folder)


def test_a_missing_vector_fails(folder, monkeypatch):
    network = topology.get("bridge")
    spoil(monkeypatch, "voi1 voq1\n", "voi1\n")
    with pytest.raises(spice.SpiceError, match=re.escape(str(folder / "deck000")) + ".*missing voq1"):
        batchrun.run_batch(network, [base(network)] * 2, FREQS, LOAD, folder)


def test_bad_values_fail_before_any_run(folder):
    network = topology.get("bridge")
    with pytest.raises(ValueError):
        batchrun.run_batch(network, [base(network), dict(base(network), L=-1e-10)], FREQS, LOAD, folder, per_deck=1)
    assert not folder.exists()


def test_stale_decks_are_removed(folder):
    network = topology.get("bridge")
    batchrun.run_batch(network, [base(network)] * 3, FREQS, LOAD, folder, per_deck=1, workers=1)
    batchrun.run_batch(network, [base(network)], FREQS, LOAD, folder)
    assert sorted(path.name for path in folder.iterdir()) == ["deck000"]


THREE = np.array([17e9, 19.5e9, 22e9])


def test_reader_takes_real_and_imaginary_parts():
    vectors = spice.read_wrdata(CASES / "good.txt", ["voi0", "voq0"], THREE)
    assert np.array_equal(vectors["voi0"], [0.5 + 0.25j, 0.4 + 0.3j, 0.3 + 0.4j])
    assert np.array_equal(vectors["voq0"], [-0.25 + 0.5j, -0.3 + 0.4j, -0.4 + 0.3j])


@pytest.mark.parametrize("case, message", [
    ("truncated", "row 3 has"),
    ("short", "2 rows for 3"),
    ("nan", "not finite in voq0"),
    ("garbled", "not a number"),
    ("frequency", "frequencies"),
    ("missing", "missing voq0"),
    ("empty", "empty"),
    ("absent", "no wrdata file"),
])
def test_reader_refuses_bad_files(case, message):
    with pytest.raises(spice.SpiceError, match=re.escape(str(CASES)) + ".*" + message):
        spice.read_wrdata(CASES / (case + ".txt"), ["voi0", "voq0"], THREE)


def test_reader_refuses_other_frequencies():
    with pytest.raises(spice.SpiceError, match="frequencies"):
        spice.read_wrdata(CASES / "good.txt", ["voi0", "voq0"], THREE * (1 + 1e-8))


def test_reader_refuses_vectors_in_another_order():
    with pytest.raises(spice.SpiceError, match="as written"):
        spice.read_wrdata(CASES / "good.txt", ["voq0", "voi0"], THREE)


def test_swapped_outputs_read_as_swapped(folder):
    # qp and qn exchanged turn VOQ round, so a sign slip in the reader or the deck shows
    network = topology.get("ring_raux")
    swap = {"qp": "qn", "qn": "qp"}
    turned = replace(network, elements=tuple(replace(element, a=swap.get(element.a, element.a),
                                                      b=swap.get(element.b, element.b))
                                             for element in network.elements))
    straight = batchrun.run_batch(network, [base(network)], FREQS, LOAD, folder / "straight")
    crossed = batchrun.run_batch(turned, [base(network)], FREQS, LOAD, folder / "crossed")
    assert close(crossed.voq, -straight.voq, 1e-9) and close(crossed.voi, straight.voi, 1e-9)


def cascode_load(folder):
    return load.from_touchstone(ROOT / "tests" / "cases" / "problems" / "load_cascode_lossy_differential.s1p",
                                "differential", FREQS, folder)


def test_a_file_load_matches_the_nodal_solve_of_its_admittance(folder):
    network = topology.get("ring_hybrid")
    pin = cascode_load(folder / "fit")
    chosen = [base(network), scaled(base(network), 1.1), scaled(base(network), 0.9)]
    batch = batchrun.run_batch(network, chosen, FREQS, pin, folder / "batch", workers=2, per_deck=2)
    assert len(batch.folders) == 2
    for index, values in enumerate(chosen):
        voi, voq = mna.voi_voq(network, values, FREQS, pin.admittance(FREQS))
        assert close(batch.voi[index], voi[0], 1e-5) and close(batch.voq[index], voq[0], 1e-5)

    # and not the solve of 90 fF
    voi, _ = mna.voi_voq(network, chosen[0], FREQS, LOAD)
    assert not close(batch.voi[0], voi[0], 1e-2)


def test_bench_figures_take_a_file_load(folder):
    network = topology.get("ring_hybrid")
    pin = cascode_load(folder / "fit")
    printed, voi, voq = batchrun.bench_figures(network, base(network), FREQS, pin, folder / "bench")
    batch = batchrun.run_batch(network, [base(network)], FREQS, pin, folder / "batch")
    assert close(voi, batch.voi[0], 1e-9) and close(voq, batch.voq[0], 1e-9)
    expected = figures.figures(FREQS, voi, voq)
    assert printed["phase_error_deg"] == pytest.approx(expected["phase_error_deg"], abs=1e-3)
    assert printed["gain_mean"] == pytest.approx(expected["gain_mean"], abs=1e-5)
