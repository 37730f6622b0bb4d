import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from boa_phase.network import figures, load, spice, touchstone

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "problems"
FREQS = figures.frequencies(17e9, 22e9, 101)
S = 2j * np.pi * FREQS


@pytest.fixture
def folder(request):
    path = ROOT / "build" / "tests" / "load" / re.sub(r"\W+", "_", request.node.name)
    if path.exists():
        shutil.rmtree(path)
    return path


def fitted(name, port, folder):
    return load.from_touchstone(CASES / name, port, FREQS, folder)


# the loads the generator writes, as one pin sees them
def cascode_pin(s):
    return s * 15e-15 + 1 / (5.0 + 1 / (s * 80e-15))


def cascode_lossy(s):
    return 1 / (8.0 + 1 / (1 / 1500.0 + s * 120e-15))


# capacitance
@pytest.mark.parametrize("value", [1e-15, 90e-15, 10e-12])
def test_a_capacitance_inside_the_range_is_taken(value):
    pin = load.from_capacitance(value)
    assert pin.kind == "capacitance" and pin.capacitance == value and pin.fit_error == 0
    assert np.allclose(pin.admittance(FREQS), S * value, rtol=1e-15, atol=0)
    assert pin.record() == {"capacitance": value}


@pytest.mark.parametrize("value", [math.nextafter(1e-15, 0), math.nextafter(10e-12, 1), 0.0, -90e-15])
def test_a_capacitance_outside_the_range_names_its_key(value):
    with pytest.raises(load.LoadError, match=r"^load\.capacitance .* is outside 1e-15 to 1e-11 F"):
        load.from_capacitance(value)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), True, "90f", None])
def test_a_capacitance_that_is_no_number_is_refused(value):
    with pytest.raises(load.LoadError, match=r"^load\.capacitance .* is not a number"):
        load.from_capacitance(value)


def test_a_capacitance_subcircuit_is_one_capacitor():
    text = load.from_capacitance(90e-15).subcircuit("pinload")
    assert text == ".subckt pinload pin\nC1 pin 0 9e-14\n.ends pinload\n"


# passivity
def test_a_negative_conductance_file_is_refused(folder):
    with pytest.raises(load.LoadError, match=r"^load\.touchstone: .*load_negative_conductance\.s1p is not passive"):
        fitted("load_negative_conductance.s1p", "pin", folder)
    assert not folder.exists()


@pytest.mark.parametrize("share, passive", [(0.0, True), (-0.5e-9, True), (-0.99e-9, True), (-1.01e-9, False), (-1e-3, False)])
def test_only_a_rounding_error_below_zero_conductance_passes(share, passive):
    admittance = 1j * np.abs(S) * 90e-15
    admittance[40] = abs(admittance[40]) * (share + 1j * math.sqrt(1 - share ** 2))
    if passive:
        load.check_passive("file", FREQS, admittance)
    else:
        with pytest.raises(load.LoadError, match="load.touchstone: file is not passive: .* at 1.9e\\+10 Hz"):
            load.check_passive("file", FREQS, admittance)


@pytest.mark.parametrize("order", [(40, 60), (60, 40)])
def test_the_passivity_message_names_the_worst_frequency(order):
    admittance = 1j * np.abs(S) * 90e-15
    admittance[order[0]] += -1e-6
    admittance[order[1]] += -1e-5
    with pytest.raises(load.LoadError, match=re.escape("at %g Hz" % FREQS[order[1]])):
        load.check_passive("file", FREQS, admittance)


def test_a_garbled_admittance_is_refused():
    admittance = 1j * np.abs(S) * 90e-15
    admittance[3] = np.nan
    with pytest.raises(load.LoadError, match="not finite"):
        load.check_passive("file", FREQS, admittance)


# fit limit
@pytest.mark.parametrize("error", [0.0, 0.004, 0.005])
def test_a_fit_within_the_limit_passes(error):
    load.check_fit("file", error, 20e9)


@pytest.mark.parametrize("error", [math.nextafter(0.005, 1), 0.05, float("nan"), float("inf")])
def test_a_fit_past_the_limit_stops(error):
    with pytest.raises(load.LoadError, match=r"^load\.touchstone: file: the fitted subcircuit misses"):
        load.check_fit("file", error, 20e9)


def test_a_file_no_fit_follows_stops(folder, capsys):
    with pytest.raises(load.LoadError, match=r"^load\.touchstone: .*load_stub\.s1p: the fitted subcircuit misses .* above the limit of 0\.5 %"):
        fitted("load_stub.s1p", "pin", folder)
    assert "load_stub.s1p: fitted load of order" in capsys.readouterr().out


@pytest.mark.parametrize("worst", [20, 80])
def test_the_worst_error_and_its_frequency_are_reported(worst, folder, monkeypatch, capsys):
    other = 100 - worst

    def measured(pin, freqs, where):
        admittance = pin.admittance(freqs).copy()
        admittance[other] *= 1.001
        admittance[worst] *= 1.002
        return admittance

    monkeypatch.setattr(load, "measure", measured)
    pin = fitted("load_90f_pin.s1p", "pin", folder)
    assert pin.fit_error == pytest.approx(0.002, rel=1e-9)
    assert pin.fit_frequency == FREQS[worst]
    assert "at %.6g GHz" % (FREQS[worst] / 1e9) in capsys.readouterr().out


def capacitor_fits(monkeypatch, capacitances):
    """Has every fit of order n come out as the capacitance capacitances[n] (None: the fit fails)."""
    def fit(network, order):
        if order >= len(capacitances) or capacitances[order] is None:
            return None
        return np.array([]), np.array([]), 0.0, capacitances[order]

    monkeypatch.setattr(load, "_fit", fit)


def choose():
    target = S * 90e-15
    return load._choose(None, 1.0, FREQS, target, "file")


@pytest.mark.parametrize("capacitances, order", [
    ([95e-15, 90.1e-15, 90e-15], 1),
    ([90.1e-15, 95e-15, 90e-15], 0),
    ([None, 91e-15, 90.2e-15], 2),
])
def test_the_smallest_order_that_passes_is_chosen(capacitances, order, monkeypatch):
    capacitor_fits(monkeypatch, capacitances)
    chosen, branches, error = choose()
    assert chosen == order and branches == [("C", capacitances[order])]
    assert error == pytest.approx(abs(capacitances[order] / 90e-15 - 1), rel=1e-9)


@pytest.mark.parametrize("capacitances, order", [([95e-15, 92e-15], 1), ([92e-15, 95e-15], 0)])
def test_without_a_passing_order_the_best_is_measured(capacitances, order, monkeypatch):
    capacitor_fits(monkeypatch, capacitances)
    assert choose()[0] == order


def test_without_a_passive_circuit_the_fit_stops(monkeypatch):
    capacitor_fits(monkeypatch, [-90e-15, None, -91e-15])
    with pytest.raises(load.LoadError, match="load.touchstone: file: no vector fit of order up to 12 makes a passive"):
        choose()


# realisation
def test_a_negative_residue_is_a_series_rc_branch():
    # 1 / (R + 1 / sC) = 1/R - (1 / R^2 C) / (s + 1 / RC)
    resistance, capacitance = 5.0, 80e-15
    sigma = 1 / (resistance * capacitance)
    branches = load._realise(np.array([-sigma]), np.array([-sigma / resistance]), 1 / resistance, 0.0, 1.0, S, 1e-12)
    assert len(branches) == 1 and branches[0][0] == "RC"
    assert branches[0][1:] == pytest.approx((resistance, capacitance), rel=1e-12)


def test_a_positive_residue_is_a_series_rl_branch():
    resistance, inductance = 3.0, 200e-12
    sigma = resistance / inductance
    branches = load._realise(np.array([-sigma]), np.array([1 / inductance]), 0.0, 0.0, 1.0, S, 1e-12)
    assert branches == [("RL", pytest.approx(resistance, rel=1e-12), pytest.approx(inductance, rel=1e-12))]


def test_a_complex_pair_is_a_series_rl_into_c_parallel_g():
    resistance, inductance, capacitance, conductance = 2.0, 300e-12, 150e-15, 1e-3
    expected = 1 / (resistance + S * inductance + 1 / (conductance + S * capacitance))

    # poles and residues of the same branch
    denominator = [inductance * capacitance, resistance * capacitance + inductance * conductance,
                   resistance * conductance + 1]
    roots = np.roots(denominator)
    pole = roots[np.imag(roots) > 0][0]
    residue = (pole * capacitance + conductance) / (denominator[0] * (pole - np.conj(pole)))
    branches = load._realise(np.array([pole]), np.array([residue]), 0.0, 0.0, 1.0, S, 1e-12)
    assert branches[0][0] == "RLCG"
    assert branches[0][1:] == pytest.approx((resistance, inductance, capacitance, conductance), rel=1e-9)
    assert np.allclose(load._admittance(branches, S), expected, rtol=1e-12, atol=0)


@pytest.mark.parametrize("poles, residues, constant, proportional", [
    ([1e11], [1e9], 0.0, 90e-15),
    ([-1e12], [-1e9], 0.0, 90e-15),
    ([-1e10 + 1e11j], [-1e8 + 0j], 0.0, 90e-15),
    ([], [], 0.0, -90e-15),
    ([], [], -1e-3, 90e-15),
], ids=["unstable pole", "conductance below zero", "pair with negative inductance", "negative capacitance",
        "negative conductance"])
def test_a_fit_that_is_not_passive_makes_no_circuit(poles, residues, constant, proportional):
    assert load._realise(np.array(poles), np.array(residues), constant, proportional, 1.0, S, 1e-12) is None


# files
@pytest.mark.parametrize("name, port, formula", [
    ("load_cascode_pin.s1p", "pin", cascode_pin),
    ("load_cascode_lossy_differential.s1p", "differential", cascode_lossy),
])
def test_a_cascode_file_is_fitted_to_order_one(name, port, formula, folder, capsys):
    pin = fitted(name, port, folder)
    assert pin.order == 1 and pin.fit_error < 1e-4
    assert np.allclose(pin.admittance(FREQS), formula(S), rtol=1e-4, atol=0)
    assert np.allclose(load._admittance(pin.branches, S), formula(S), rtol=1e-4, atol=0)
    assert pin.record() == {"touchstone": str(CASES / name), "port": port}
    text = pin.subcircuit("pinload")
    assert text.startswith(".subckt pinload pin\n") and text.endswith(".ends pinload\n")
    assert not re.search(r"\bm\s*=", text, re.I)
    assert "%s: fitted load of order 1, worst admittance error" % (CASES / name) in capsys.readouterr().out


def test_the_gate_of_the_pin_file_comes_back():
    pin = load.from_touchstone(CASES / "load_cascode_pin.s1p", "pin", FREQS)
    kinds = dict((kind, values) for kind, *values in pin.branches)
    assert set(kinds) == {"C", "RC"}
    assert kinds["C"] == pytest.approx([15e-15], rel=1e-6)
    assert kinds["RC"] == pytest.approx([5.0, 80e-15], rel=1e-6)


def test_a_plain_capacitor_file_is_order_zero(folder):
    pin = fitted("load_90f_pin.s1p", "pin", folder)
    assert pin.order == 0 and pin.branches == ((("C", pytest.approx(90e-15, rel=1e-12)),))
    assert pin.fit_error < 1e-9


def test_a_differential_file_is_twice_its_admittance_a_pin(folder):
    across = fitted("load_45f_differential.s1p", "differential", folder / "across")
    read_as_pin = fitted("load_45f_differential.s1p", "pin", folder / "pin")
    assert np.allclose(across.admittance(FREQS), 2 * read_as_pin.admittance(FREQS), rtol=1e-15, atol=0)
    assert np.allclose(across.admittance(FREQS), S * 90e-15, rtol=1e-9, atol=0)
    assert across.branches[0][1] == pytest.approx(2 * read_as_pin.branches[0][1], rel=1e-12)


def test_the_default_fit_folder_is_removed_after_a_pass():
    pin = load.from_touchstone(CASES / "load_90f_pin.s1p", "pin", FREQS)
    assert pin.order == 0
    assert not (Path("build") / "loads" / ("load_90f_pin_pin_%d" % os.getpid())).exists()


def test_the_measured_subcircuit_is_the_capacitor(folder):
    measured = load.measure(load.from_capacitance(90e-15), FREQS, folder)
    assert np.allclose(measured, S * 90e-15, rtol=1e-12, atol=0)


def test_a_file_short_of_the_band_is_refused(folder):
    with pytest.raises(load.LoadError, match=r"^load\.touchstone: .* covers 1\.6e\+10 to 2\.1e\+10 Hz, not the band"):
        fitted("load_90f_pin_to_21g.s1p", "pin", folder)


def test_the_admittance_is_refused_outside_the_file(folder):
    pin = load.from_touchstone(CASES / "load_90f_pin.s1p", "pin", figures.frequencies(17e9, 22e9, 11), folder)
    pin.admittance([16e9, 23e9])
    with pytest.raises(ValueError, match="covers"):
        pin.admittance([15.9e9, 20e9])
    with pytest.raises(ValueError, match="covers"):
        pin.admittance([20e9, 23.1e9])


def test_an_unknown_port_is_refused(folder):
    with pytest.raises(load.LoadError, match="load.port 'single'"):
        fitted("load_90f_pin.s1p", "single", folder)


def test_a_file_scikit_rf_refuses_is_refused(folder, monkeypatch):
    def refuse(*arguments, **options):
        raise ValueError("no network")

    monkeypatch.setattr(load.skrf, "Network", refuse)
    with pytest.raises(load.LoadError, match=r"^load\.touchstone: .*: scikit-rf cannot read it \(no network\)"):
        fitted("load_90f_pin.s1p", "pin", folder)


def test_readers_that_disagree_refuse_the_file(folder, monkeypatch):
    read = touchstone.read

    def shifted(path):
        freqs, s11, reference = read(path)
        s11 = s11.copy()
        s11[5] *= 1 + 1e-6
        return freqs, s11, reference

    monkeypatch.setattr(touchstone, "read", shifted)
    with pytest.raises(load.LoadError, match="scikit-rf and our reader do not read the same data"):
        fitted("load_90f_pin.s1p", "pin", folder)


def test_a_fit_that_cannot_be_measured_fails(folder, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(load.LoadError, match=r"^load\.touchstone: .*: the fit could not be measured: PDK_ROOT"):
        fitted("load_cascode_pin.s1p", "pin", folder)


def test_a_broken_measurement_deck_fails(folder, monkeypatch):
    run = spice.run

    def broken(deck, where, files=None):
        return run(deck.replace("X1 pin pinload", "X1 pin nosuchload"), where, files)

    monkeypatch.setattr(spice, "run", broken)
    with pytest.raises(load.LoadError, match="the fit could not be measured"):
        fitted("load_cascode_pin.s1p", "pin", folder)


def test_the_subcircuit_is_held_to_its_band():
    pin = load.Load("touchstone", path="file.s1p", port="pin", band=(17e9, 22e9), branches=(("C", 90e-15),), order=0)
    pin.check_band(FREQS)
    with pytest.raises(ValueError, match="fitted over 1.7e\\+10 to 2.2e\\+10 Hz"):
        pin.check_band(np.linspace(16.9e9, 22e9, 11))
    with pytest.raises(ValueError, match="fitted over"):
        pin.check_band(np.linspace(17e9, 22.1e9, 11))


@pytest.mark.parametrize("stretch, inside", [(0.9e-9, True), (1.1e-9, False)])
def test_a_sweep_a_rounding_error_past_the_fitted_band(stretch, inside):
    pin = load.Load("touchstone", path="file.s1p", port="pin", band=(17e9, 22e9), branches=(("C", 90e-15),), order=0)
    for freqs in (np.linspace(17e9 * (1 - stretch), 22e9, 11), np.linspace(17e9, 22e9 * (1 + stretch), 11)):
        if inside:
            pin.check_band(freqs)
        else:
            with pytest.raises(ValueError, match="fitted over"):
                pin.check_band(freqs)


@pytest.mark.parametrize("stretch, inside", [(0.9e-9, True), (1.1e-9, False)])
def test_a_band_a_rounding_error_past_the_file(stretch, inside, folder):
    freqs = np.linspace(17e9, 23e9 * (1 + stretch), 11)
    if inside:
        assert load.from_touchstone(CASES / "load_90f_pin.s1p", "pin", freqs, folder).order == 0
    else:
        with pytest.raises(load.LoadError, match="covers 1.6e\\+10 to 2.3e\\+10 Hz, not the band"):
            load.from_touchstone(CASES / "load_90f_pin.s1p", "pin", freqs, folder)


@pytest.mark.parametrize("last, chosen", [(12, 12), (13, None)])
def test_no_order_above_twelve_is_tried(last, chosen, monkeypatch):
    capacitor_fits(monkeypatch, [None] * last + [90e-15])
    if chosen is None:
        with pytest.raises(load.LoadError, match="no vector fit of order up to 12"):
            choose()
    else:
        assert choose()[0] == chosen


@pytest.mark.parametrize("conductance, passive", [(-0.99e-12, True), (-1.01e-12, False)])
def test_only_a_negligible_negative_term_is_left_out(conductance, passive):
    branches = load._realise(np.array([]), np.array([]), conductance, 90e-15, 1.0, S, 1e-12)
    assert branches == ([("C", 90e-15)] if passive else None)
