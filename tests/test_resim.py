from pathlib import Path

import pytest

from boa_phase import block, figures, resim, spice

ROOT = Path(__file__).resolve().parents[1]
ROWS = [dict(name="phase_error", figure="ac.phase_error_deg", max=4),
        dict(name="mean_gain", figure="ac.gain_mean", min=0.7),
        dict(name="stretch", figure="ac.gain_error", max=0.17, stretch=True)]


def row(phase, gain, gain_error=0.1):
    return dict(phase_error_deg=phase, gain_mean=gain, gain_error=gain_error)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_is_judged_in_either_order(order):
    names = ["a", "b"][::order]
    nominal = dict(zip(names, [row(3.99, 0.71), row(4.01, 0.69)][::order]))
    verdicts = {v[0]: v for v in resim.judge(nominal, ROWS)}
    assert verdicts["phase_error"][1:5] == (4.01, "b", "at most 4", False)
    assert verdicts["mean_gain"][1:5] == (0.69, "b", "at least 0.7", False)
    assert verdicts["stretch"][5] is True


def test_just_inside_each_limit_is_met():
    nominal = {"a": row(4.0, 0.7), "b": row(3.0, 0.8)}
    assert all(v[4] for v in resim.judge(nominal, ROWS))


def test_a_deck_takes_the_corners_libraries_and_temperature(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("* empty\n")
    text = resim.deck(netlist, dict(temp=125, res="wcs", cap="bcs"))
    assert "res_wcs\n" in text and "cap_bcs\n" in text and ".temp 125" in text
    plain = resim.deck(netlist, dict(temp=-40))
    assert "res_typ\n" in plain and "mismatch" not in plain and "seed" not in plain


def test_a_missing_netlist_or_garbled_limits_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist"):
        resim.nine_corners(tmp_path / "none.spice", folder=tmp_path / "run")
    with pytest.raises(spice.SpiceError, match="no netlist"):
        resim.model(tmp_path / "none.spice", folder=tmp_path / "run")
    assert resim.main([str(tmp_path / "none.spice")]) == 1
    assert resim.main([str(tmp_path / "none.spice"), "--corners-only"]) == 1
    bad = tmp_path / "limits.toml"
    bad.write_text("kind = [\n")
    with pytest.raises(ValueError):
        resim.specification(bad)


def test_it_agrees_with_a_second_simulation_of_the_kits_devices(tmp_path):
    # the schematic netlist at typical, against the kit deck that the sizing's reference check writes
    nominal, _ = resim.nine_corners(ROOT / "netlist" / "qaf.spice", folder=tmp_path / "resim")
    record, variables, _, _ = block.read_sizing(ROOT / "designs" / "qaf.sizing.toml")
    shared = block.geometry({name: [value] for name, value in variables.items()})
    freqs = figures.frequencies()
    voi, voq = block.kit_voltages(shared, freqs, 90e-15, tmp_path / "kit")
    kit = figures.figures(freqs, voi, voq)
    assert nominal["typical"]["phase_error_deg"] == pytest.approx(float(kit["phase_error_deg"]), abs=1e-3)
    assert nominal["typical"]["gain_mean"] == pytest.approx(float(kit["gain_mean"]), rel=1e-5)


def test_the_crossings_hold_every_corner_of_the_specification():
    crossings = resim.crossing_corners()
    assert len(crossings) == 27
    points = {(c["res"], c["cap"], c["temp"]) for c in crossings.values()}
    corners, _ = resim.specification(ROOT / "signoff" / "qaf.limits.toml")
    for corner in corners.values():
        assert (corner.get("res", "typ"), corner.get("cap", "typ"), float(corner["temp"])) in points
    assert ("wcs", "typ", 27.0) in points and ("typ", "bcs", -40.0) in points


def test_the_crossings_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist"):
        resim.crossings(tmp_path / "none.spice", folder=tmp_path / "run")
    assert resim.main([str(tmp_path / "none.spice"), "--crossings"]) == 1


def test_a_pending_row_excuses_its_miss_and_a_met_pending_row_fails(tmp_path):
    verdicts = [("phase_error", 4.2, "typical", "at most 4", False, False),
                ("mean_gain", 0.75, "rc_low_hot", "at least 0.7", True, False),
                ("gain_error_stretch", 0.2, "typical", "at most 0.17", False, True)]
    assert resim.verdict(verdicts, set()) == ["phase_error: 4.2 at typical, at most 4"]
    assert resim.verdict(verdicts, {"phase_error"}) == []
    assert resim.verdict(verdicts, {"phase_error", "mean_gain"}) == [
        "mean_gain: met with 0.75, so its pending row must go"]
    assert resim.verdict(verdicts, {"phase_error", "nokit_row"}) == ["nokit_row: pending but no such row"]


def test_pending_rows_are_read_by_their_prefix_and_a_missing_file_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# a comment\nboa:resim:phase_error  4.2 deg\nqaf:spec:phase_error  open\n\nboa:other x\n")
    assert resim.pending_rows(pending) == {"phase_error"}
    with pytest.raises(ValueError):
        resim.pending_rows(tmp_path / "none")


# the model corners

WIRED = """* a wired netlist in short
RsLP a b 6.2 tc1=0.002
RsiLP_LA a s 6600
Rw_inp_1 a w_inp_1 0.97 tc1=0.00199
Lw_inp_1 w_inp_1 b 5e-11
"""


def test_the_model_corners_scale_only_their_elements():
    lines = resim.scaled_netlist(WIRED, dict(Rs=0.5, Rw=0.5)).splitlines()
    assert lines[1:] == ["RsLP a b 3.1 tc1=0.002", "RsiLP_LA a s 6600", "Rw_inp_1 a w_inp_1 0.485 tc1=0.00199",
                         "Lw_inp_1 w_inp_1 b 5e-11"]
    assert resim.scaled_netlist(WIRED, dict(Lw=1.2)).splitlines()[-1] == "Lw_inp_1 w_inp_1 b 6e-11"


def test_a_netlist_without_the_elements_to_scale_fails():
    with pytest.raises(ValueError, match="Lw"):
        resim.scaled_netlist(WIRED.replace("Lw_inp_1", "L1"), dict(Lw=0.8))


def test_a_garbled_value_to_scale_fails():
    with pytest.raises(ValueError, match="unreadable"):
        resim.scaled_netlist(WIRED.replace("5e-11", "5x"), dict(Lw=0.8))


def test_the_model_corners_are_the_sizings():
    corners, _ = resim.specification()
    found = resim.model_corners(corners)
    assert len(found) == len(corners) + 3
    assert [name for name, _, _ in found[-3:]] == ["wires_l_low", "wires_l_high", "stacks_r_high"]
    assert all(corner["name"] == "typical" for _, corner, _ in found[-3:])


def test_the_model_rows_carry_their_own_name():
    rows = [dict(name="phase_error", figure="ac.phase_error_deg", max=4.0),
            dict(name="phase_error_mc", figure="ac.phase_error_deg", max=5.0, samples=40)]
    model = {"a": dict(phase_error_deg=3.0), "b": dict(phase_error_deg=4.5)}
    verdicts = resim.judge_model(model, rows)
    assert [(name, value, where, met) for name, value, where, _, met, _ in verdicts] == [("phase_error/model", 4.5, "b", False)]
    model = {"a": dict(phase_error_deg=4.5), "b": dict(phase_error_deg=3.0)}
    assert resim.judge_model(model, rows)[0][2] == "a"


def test_a_run_of_the_corners_alone_leaves_the_other_pending_rows_alone():
    verdicts = [("phase_error", 2.0, "typical", "at most 4", True, False)]
    pending = {"phase_error/model", "phase_error_mc"}
    assert resim.verdict(verdicts, pending, judged_only=True) == []
    assert len(resim.verdict(verdicts, pending)) == 2
    # a judged row that is held open and met still fails
    assert resim.verdict(verdicts, {"phase_error"}, judged_only=True) == [
        "phase_error: met with 2, so its pending row must go"]
