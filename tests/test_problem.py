import pathlib
import subprocess
import sys

import numpy as np
import pytest

from boa_phase.network import figures, load as loads, topology, touchstone
from boa_phase.search import problem
from boa_phase.sg13g2 import devices

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "problems"
EXAMPLE = ROOT / "designs" / "example_ideal.toml"

PIN_LOADS = ["touchstone_90f_pin.toml", "touchstone_90f_pin_ma_hz.toml", "touchstone_90f_pin_db_khz.toml"]
DIFFERENTIAL_LOADS = ["touchstone_45f_differential.toml", "touchstone_45f_differential_ri_ghz.toml"]

REFUSED = [
    ("no_such_problem.toml", "cannot read the file"),
    ("garbled.toml", "not TOML"),
    ("unknown_key.toml", "unknown key seed"),
    ("unknown_band_key.toml", "unknown key band.step"),
    ("unknown_objective_key.toml", "unknown key objective.budget"),
    ("band_not_table.toml", "band is not a table"),
    ("missing_topology.toml", "topology is missing"),
    ("missing_band_points.toml", "band.points is missing"),
    ("missing_load.toml", "[load] is missing"),
    ("unknown_topology.toml", "topology 'lattice'"),
    ("unknown_elements.toml", "elements 'real'"),
    ("band_reversed.toml", "band.start 2.3e+10 is above band.stop 2.2e+10"),
    ("band_misses_centre.toml", "band.centre 1.95e+10 Hz is not a point of the band, which runs from 1.7e+10 to "
                                "2.2e+10 Hz in 100 points (it defaults to the middle)"),
    ("centre_off_grid.toml", "band.centre 1.952e+10 Hz is not a point of the band"),
    ("centre_outside.toml", "band.centre 2.3e+10 Hz lies outside the band"),
    ("centre_text.toml", "band.centre '19.5G' is not a number"),
    ("band_points_fraction.toml", "band.points 101.0 is not a whole number"),
    ("capacitance_zero.toml", "load.capacitance 0 is not positive"),
    ("capacitance_negative.toml", "load.capacitance -9e-14 is not positive"),
    ("capacitance_text.toml", "load.capacitance '90f' is not a number"),
    ("capacitance_below_range.toml", "load.capacitance 9.99e-16 F is outside 1e-15 to 1e-11 F"),
    ("capacitance_above_range.toml", "load.capacitance 1.001e-11 F is outside 1e-15 to 1e-11 F"),
    ("load_both.toml", "load.capacitance and load.touchstone"),
    ("load_neither.toml", "load.capacitance and load.touchstone"),
    ("port_with_capacitance.toml", "load.port belongs to a touchstone load"),
    ("touchstone_without_port.toml", "load.port is missing"),
    ("touchstone_bad_port.toml", "load.port 'single'"),
    ("touchstone_missing_file.toml", "load.touchstone: %s: cannot read" % (CASES / "no_such_load.s1p")),
    ("touchstone_two_port.toml", "load.touchstone: %s: a 2-port file" % (CASES / "two_port.s2p")),
    ("touchstone_garbled.toml", "load.touchstone: %s line 4" % (CASES / "garbled_number.s1p")),
    ("touchstone_to_21g.toml", "load.touchstone: %s covers 1.6e+10 to 2.1e+10 Hz" % (CASES / "load_90f_pin_to_21g.s1p")),
    ("touchstone_not_passive.toml", "load.touchstone: %s is not passive: Re Y = -0.0005 S"
                                    % (CASES / "load_negative_conductance.s1p")),
    ("touchstone_fit_misses.toml", "load.touchstone: %s: the fitted subcircuit misses the admittance"
                                   % (CASES / "load_stub.s1p")),
    ("bound_below.toml", "bounds.R [9.99, 200] is outside ring_hybrid's bounds [10, 500]"),
    ("bound_above.toml", "bounds.R [20, 500.01] is outside"),
    ("bound_reversed.toml", "bounds.R [200, 20]: low is not below high"),
    ("bound_equal.toml", "bounds.R [50, 50]: low is not below high"),
    ("bound_unknown.toml", "bounds.Rs names no value of ring_hybrid"),
    ("bound_not_pair.toml", "bounds.R 50 is not [low, high]"),
    ("kit_nokit.toml", "kit nokit is not on this machine"),
    ("kit_missing.toml", "kit is missing"),
    ("kit_other.toml", "kit sky130A"),
    ("evaluations_zero.toml", "objective.evaluations 0 is not a positive count"),
    ("evaluations_fraction.toml", "objective.evaluations 2000.5 is not a whole number"),
    ("seed_negative.toml", "objective.seed -1 is negative"),
]

TOUCHSTONE_REFUSED = [
    ("two_port.s2p", "a 2-port file"),
    ("two_port_data.s1p", "line 3: two-port data"),
    ("garbled_number.s1p", "line 4: 'abc' is not a number"),
    ("garbled_count.s1p", "line 4: 2 numbers"),
    ("garbled_unit.s1p", "line 2: 'THz' is not an option word"),
    ("y_parameters.s1p", "line 2: Y parameters"),
    ("bad_reference.s1p", "line 2: R takes a positive reference"),
    ("data_before_option.s1p", "line 3: the option line comes after the data"),
    ("second_option.s1p", "line 4: a second option line"),
    ("falling_frequency.s1p", "line 5: frequency 19.5 does not rise above line 4"),
    ("shorted.s1p", "line 4: S11 = -1 is a short"),
    ("no_data.s1p", "no data"),
    ("no_such_load.s1p", "cannot read the file"),
]


def omega():
    return 2 * np.pi * figures.frequencies()


def test_the_example_loads():
    example = problem.load(EXAMPLE)
    assert example.topology is topology.get("ring_hybrid")
    assert example.elements == "ideal" and example.kit is None
    assert np.array_equal(example.freqs, figures.frequencies(17e9, 22e9, 101))
    assert example.capacitance == 90e-15 and example.admittance is None
    assert example.bounds["R"] == (20.0, 200.0)
    assert example.bounds["Raux"] == topology.get("ring_hybrid").bounds["Raux"]
    assert set(example.bounds) == set(example.topology.values)
    assert (example.evaluations, example.seed) == (2000, 1)
    assert np.allclose(example.pin_admittance(), 1j * omega() * 90e-15, rtol=1e-12, atol=0)


def test_the_example_says_what_it_is():
    first = EXAMPLE.read_text().splitlines()[0]
    assert first.startswith("# ") and "design problem" in first


def test_bounds_at_the_topology_limits_load():
    case = problem.load(CASES / "bounds_at_limits.toml")
    assert case.bounds["R"] == (10.0, 500.0) and case.bounds["Raux"] == (1.0, 200.0)


def test_an_sg13g2_problem_names_the_kit():
    case = problem.load(CASES / "sg13g2.toml")
    assert (case.elements, case.kit, case.evaluations, case.seed) == ("sg13g2", "ihp-sg13g2", 1, 0)


def test_an_sg13g2_problem_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(problem.ProblemError, match="kit ihp-sg13g2: PDK_ROOT is not set"):
        problem.load(CASES / "sg13g2.toml")


@pytest.mark.parametrize("name", PIN_LOADS + DIFFERENTIAL_LOADS)
def test_touchstone_loads_are_90_ff_a_pin(name):
    case = problem.load(CASES / name)
    assert case.capacitance is None and case.admittance.shape == case.freqs.shape
    assert np.allclose(case.pin_admittance(), 1j * omega() * 90e-15, rtol=1e-9, atol=0)


def test_pin_and_differential_files_agree():
    pin = problem.load(CASES / "touchstone_90f_pin.toml").admittance
    for name in PIN_LOADS[1:] + DIFFERENTIAL_LOADS:
        assert np.allclose(problem.load(CASES / name).admittance, pin, rtol=1e-9, atol=0), name


def test_a_differential_file_read_as_a_pin_is_half_the_load():
    case = problem.load(CASES / "touchstone_45f_differential.toml")
    freqs, s11, reference = touchstone.read(CASES / "load_45f_differential.s1p")
    port = (1 - s11) / (1 + s11) / reference
    assert reference == 100.0 and freqs[0] == 16e9 and freqs[-1] == 23e9
    assert np.allclose(port, 2j * np.pi * freqs * 45e-15, rtol=1e-9, atol=0)
    assert np.allclose(case.admittance, 2 * np.interp(case.freqs, freqs, port.imag) * 1j, rtol=1e-12)


@pytest.mark.parametrize("name, words", REFUSED)
def test_a_refused_problem_names_the_file_and_key(name, words):
    path = CASES / name
    with pytest.raises(problem.ProblemError) as error:
        problem.load(path)
    message = str(error.value)
    assert message.startswith("%s: " % path)
    assert words in message


@pytest.mark.parametrize("name, words", TOUCHSTONE_REFUSED)
def test_a_refused_touchstone_file_names_the_file_and_line(name, words):
    path = CASES / name
    with pytest.raises(touchstone.TouchstoneError) as error:
        touchstone.read(path)
    message = str(error.value)
    assert message.startswith(str(path))
    assert words in message


def test_every_case_is_tested():
    named = {name for name, _ in REFUSED} | set(PIN_LOADS + DIFFERENTIAL_LOADS)
    named |= {"bounds_at_limits.toml", "sg13g2.toml"}
    assert {path.name for path in CASES.glob("*.toml")} == named - {"no_such_problem.toml"}


def test_loading_writes_nothing():
    def listing():
        return {path: path.stat().st_mtime_ns for path in CASES.parent.rglob("*")} | {EXAMPLE: EXAMPLE.stat().st_mtime_ns}

    before = listing()
    for path in sorted(CASES.glob("*.toml")) + [EXAMPLE]:
        try:
            problem.load(path)
        except problem.ProblemError:
            pass
    assert listing() == before


def test_the_touchstone_files_are_the_generator_output(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_loads.py"), str(tmp_path)], check=True)
    written = sorted(tmp_path.iterdir())
    assert written
    for path in written:
        assert path.read_text() == (CASES / path.name).read_text(), path.name
        assert path.read_text().startswith("! generated by tests/cases/problems/make_loads.py\n")


CASCODE = CASES / "cascode"
CASCODE_LOADS = {
    "touchstone_cascode_pin.toml": ("load_cascode_pin.s1p", "pin"),
    "touchstone_cascode_lossy_differential.toml": ("load_cascode_lossy_differential.s1p", "differential"),
}


def test_a_capacitance_problem_carries_its_load():
    example = problem.load(EXAMPLE)
    assert example.load.kind == "capacitance" and example.load.capacitance == 90e-15
    assert example.load.record() == {"capacitance": 90e-15}


@pytest.mark.parametrize("name", PIN_LOADS + DIFFERENTIAL_LOADS)
def test_a_touchstone_problem_carries_its_fitted_load(name):
    case = problem.load(CASES / name)
    assert case.load.kind == "touchstone" and case.load.port == case.port
    assert np.array_equal(case.load.admittance(case.freqs), case.admittance)
    assert case.load.order == 0 and case.load.fit_error < 1e-9


@pytest.mark.parametrize("name", CASCODE_LOADS)
def test_a_cascode_problem_loads(name):
    file, port = CASCODE_LOADS[name]
    case = problem.load(CASCODE / name)
    assert (case.touchstone, case.port, case.capacitance) == ("../" + file, port, None)
    assert case.load.record() == {"touchstone": str(CASCODE / ".." / file), "port": port}
    assert case.load.order == 1 and case.load.fit_error < 1e-4

    # not a plain capacitor: the real part is more than a percent of the admittance
    admittance = case.pin_admittance()
    assert np.all(admittance.real > 0.01 * np.abs(admittance))


def test_every_cascode_case_is_tested():
    assert {path.name for path in CASCODE.glob("*")} == set(CASCODE_LOADS)


@pytest.mark.parametrize("name, words", TOUCHSTONE_REFUSED)
def test_a_refused_touchstone_file_is_refused_as_a_load(name, words):
    path = CASES / name
    with pytest.raises(loads.LoadError) as error:
        loads.from_touchstone(path, "pin", figures.frequencies(17e9, 22e9, 101))
    message = str(error.value)
    assert message.startswith("load.touchstone: %s" % path)
    assert words in message


# the block's specification

SG13G2 = (CASES / "sg13g2.toml").read_text()
TWO_CORNERS = "[[corner]]\nname = 'typical'\ntemp = 27\n\n[[corner]]\nname = 'hot'\ntemp = 125\nres = 'wcs'\n"


def with_limits(tmp_path, limits):
    path = tmp_path / "problem.toml"
    path.write_text('limits = "%s"\n%s' % (limits, SG13G2))
    return path


def test_a_problem_without_limits_takes_the_package_copy():
    assert problem.load(CASES / "sg13g2.toml").limits == devices.LIMITS
    assert problem.load(EXAMPLE).limits == devices.LIMITS


def test_named_limits_are_read_beside_the_problem(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "two.toml").write_text(TWO_CORNERS)
    case = problem.load(with_limits(tmp_path, "spec/two.toml"))
    assert case.limits == tmp_path / "spec" / "two.toml"
    assert [corner["name"] for corner in devices.corners(case.limits)] == ["typical", "hot"]


REFUSED_LIMITS = [
    ("none.toml", None, "cannot read the file"),
    ("garbled.toml", "[[corner]\nname = 'typical'\n", "not TOML"),
    ("binary.toml", b"\xff\xfe\x00corner", "cannot read the file"),
    ("unreadable_corner.toml", "[[corner]]\nname = 'typical'\n", "unreadable corner"),
    ("corner_not_list.toml", "corner = 5\n", "corner is not a list"),
    ("no_corner.toml", "kind = 'analog'\n", "holds no corner"),
    ("no_typical.toml", "[[corner]]\nname = 'hot'\ntemp = 125\nres = 'wcs'\n", "exactly one typical corner"),
]


@pytest.mark.parametrize("name, content, words", REFUSED_LIMITS, ids=[case[0] for case in REFUSED_LIMITS])
def test_missing_or_garbled_limits_name_the_problem_and_the_key(tmp_path, name, content, words):
    if isinstance(content, bytes):
        (tmp_path / name).write_bytes(content)
    elif content is not None:
        (tmp_path / name).write_text(content)
    path = with_limits(tmp_path, name)
    with pytest.raises(problem.ProblemError) as error:
        problem.load(path)
    message = str(error.value)
    assert message.startswith("%s: limits: %s" % (path, tmp_path / name))
    assert words in message


def test_limits_that_are_not_a_path_fail(tmp_path):
    path = tmp_path / "problem.toml"
    path.write_text("limits = 3\n" + SG13G2)
    with pytest.raises(problem.ProblemError, match="limits 3 is not a string"):
        problem.load(path)
