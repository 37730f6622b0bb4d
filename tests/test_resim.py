import math
from pathlib import Path

import pytest

from boa_phase.network import figures, spice
from boa_phase.qaf import block
from boa_phase.sg13g2 import devices
from boa_phase.studies import resim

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


# the fitted model's elements

FITTED = """* a wired netlist on the fitted model in short
RsLP a m 3.3 tc1=0.0034
LLP m b 5.9e-10
CsLP a b 13.5f
CoxL2_LA a s 39.2f
CsiL2_LA s 0 23.2f
RsiL2_LA s 0 2273.5
Lw_inp_1 w_inp_1 b 2.5e-11
K1 LLP Lw_inp_1 0.04
K2 Lw_inp_1 Lw_inp_2 0.1
"""


def test_the_fitted_corners_scale_the_spirals_l_cs_and_shunt_branch():
    lines = resim.scaled_netlist(FITTED, dict(Cs=1.1, Shunt=0.8)).splitlines()
    assert lines[3] == "CsLP a b 1.485e-14"
    assert lines[4] == "CoxL2_LA a s 3.136e-14" and lines[5] == "CsiL2_LA s 0 1.856e-14"
    assert lines[6] == "RsiL2_LA s 0 2841.88"
    assert lines[1] == "RsLP a m 3.3 tc1=0.0034" and lines[7] == "Lw_inp_1 w_inp_1 b 2.5e-11"


@pytest.mark.parametrize("scale", [0.81, 1.21])
def test_a_spiral_l_corner_keeps_the_partial_mutuals(scale):
    lines = resim.scaled_netlist(FITTED, dict(Ls=scale)).splitlines()
    assert lines[2] == "LLP m b %.6g" % (5.9e-10 * scale)
    # K of the spiral and a wire falls with the square root of the spiral's scale; K of two wires stays
    assert float(lines[8].split()[3]) == pytest.approx(0.04 / math.sqrt(scale), rel=1e-5)
    assert lines[9] == "K2 Lw_inp_1 Lw_inp_2 0.1"
    assert lines[7] == "Lw_inp_1 w_inp_1 b 2.5e-11"


def test_a_netlist_without_a_shunt_branch_fails_its_corner():
    with pytest.raises(ValueError, match="Shunt"):
        resim.scaled_netlist(WIRED.replace("RsiLP_LA a s 6600\n", ""), dict(Shunt=1.1))


def test_the_fitted_run_takes_no_other_mode_and_fails_without_its_fit(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text(FITTED)
    assert resim.main([str(netlist), "--model", "fitted", "--corners-only"]) == 2
    assert resim.main([str(netlist), "--model", "fitted", "--fit", str(tmp_path / "none.toml")]) == 1


def test_a_deck_of_the_fitted_model_includes_its_library(tmp_path, monkeypatch):
    netlist = tmp_path / "x.spice"
    netlist.write_text("* empty\n")
    library = tmp_path / "fitted.lib"
    monkeypatch.setitem(devices.LIBRARIES, "fitted", library)
    with pytest.raises(spice.SpiceError, match="no spiral library"):
        resim.deck(netlist, dict(temp=27), "fitted")
    library.write_text("* fitted\n")
    assert ".include %s\n" % library.resolve() in resim.deck(netlist, dict(temp=27), "fitted")
    assert ".include %s\n" % resim.MODEL.resolve() in resim.deck(netlist, dict(temp=27))


def test_each_model_holds_only_its_own_pending_rows(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("boa:resim:phase_error/model  x\nboa:resim:phase_error/fitted  y\n")
    found = {}

    def fake(netlist, folder=None, workers=None, limits=None, model="first", fit=None):
        return {"a": row(4.5, 0.8)}, ROWS[:1]
    def record(verdicts, names, judged_only=False):
        found[verdicts[0][0]] = sorted(names)
        return []
    monkeypatch.setattr(resim, "model", fake)
    monkeypatch.setattr(resim, "verdict", record)
    netlist = tmp_path / "x.spice"
    netlist.write_text(FITTED)
    assert resim.main([str(netlist), "--pending", str(pending)]) == 0
    assert resim.main([str(netlist), "--model", "fitted", "--pending", str(pending)]) == 0
    assert found == {"phase_error/model": ["phase_error/model"], "phase_error/fitted": ["phase_error/fitted"]}


def test_the_first_model_is_set_beside_the_fitted_one():
    first = {"typical": row(1.0, 0.8), "cold": row(2.0, 0.75, 0.2)}
    fitted = {"typical": row(3.0, 0.85), "cold": row(4.0, 0.7, 0.3), "spiral_cs_high": row(8.0, 0.7)}
    text = resim.beside_table("a.spice", first, "b.spice", fitted)
    assert "| cold | 2.000 | 4.000 | 0.2000 | 0.3000 | 0.7500 | 0.7000 |" in text
    assert "spiral_cs_high" not in text
    with pytest.raises(ValueError, match="no corner cold"):
        resim.beside_table("a.spice", first, "b.spice", {"typical": row(3.0, 0.85)})
