import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from boa_phase.sg13g2.inductor import element_values

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "pex" / "wired"
sys.path.insert(0, str(ROOT / "layout"))
import pex_wired  # noqa: E402

SPIRAL = element_values(8e-6, 2.1e-6, 66e-6, 1)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "wired"
    shutil.copytree(CASE, folder)
    return folder


def build(folder):
    return pex_wired.build("pair", str(folder / "schematic.spice"), str(folder / "extracted.spice"),
                           str(folder / "drawn.json"))


def elements(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "RLCKX" and not words[0].startswith("*"):
            found[words[0]] = words[1:]
    return found


def set_matrix(folder, changes):
    path = folder / "drawn.json"
    result = json.loads(path.read_text())
    for (i, j), value in changes.items():
        result["matrix"][i][j] = value
    path.write_text(json.dumps(result))


def test_devices_sit_on_the_ends_of_their_wires(case):
    found = elements(build(case))
    # the extracted rppd has its ends the other way round from the schematic
    assert found["X1"][:3] == ["out_R1_2", "mid_R1_1", "vss"]
    assert found["X0"][:2] == ["mid_C1_top", "vss"]


def test_each_wire_runs_from_its_start_to_its_end(case):
    found = elements(build(case))
    assert found["Rw_mid_1"] == ["mid_L1_LB", "w_mid_1", "0.4", "tc1=0.00199002"]
    assert found["Lw_mid_1"] == ["w_mid_1", "mid_a", "4e-11"]
    assert found["Rw_in_1"][:3] == ["in_L1_LA", "w_in_1", "0.2"] and found["Lw_in_1"][1] == "in"


def test_the_spiral_is_written_out_with_the_models_values(case):
    text = build(case)
    found = elements(text)
    assert "inductor2" not in text
    assert found["RsL1"][:2] == ["in_L1_LA", "L1_mid"]
    assert float(found["RsL1"][2]) == pytest.approx(SPIRAL.rs, rel=1e-5)
    hot = element_values(8e-6, 2.1e-6, 66e-6, 1, temperature=127.0)
    assert float(found["RsL1"][3].split("=")[1]) == pytest.approx((hot.rs / SPIRAL.rs - 1) / 100, rel=1e-5)
    assert found["LL1"][:2] == ["L1_mid", "mid_L1_LB"] and float(found["LL1"][2]) == pytest.approx(SPIRAL.ls, rel=1e-5)
    assert found["CsL1"][:2] == ["in_L1_LA", "mid_L1_LB"] and float(found["CsL1"][2]) == pytest.approx(SPIRAL.cs, rel=1e-5)
    assert found["CoxL1_LA"][0] == "in_L1_LA" and found["CoxL1_LB"][0] == "mid_L1_LB"


def test_magics_capacitance_sits_at_the_junction_or_the_pin(case):
    found = elements(build(case))
    assert found["C1"] == ["mid_a", "vss", "7.5f"]
    assert found["C0"] == ["in", "mid_a", "0.5f"]
    assert found["C2"] == ["out", "vss", "3f"]


def test_every_two_inductors_are_coupled_by_their_drawn_mutual(case):
    found = elements(build(case))
    couplings = {tuple(words[:2]): float(words[2]) for name, words in found.items() if name.startswith("K")}
    assert len(couplings) == 6 * 5 // 2
    pH = 1e-12
    assert couplings[("Lw_mid_1", "LL1")] == pytest.approx(-5 * pH / math.sqrt(40 * pH * SPIRAL.ls), rel=1e-5)
    assert couplings[("Lw_mid_2", "Lw_mid_3")] == pytest.approx(-1 / math.sqrt(80), rel=1e-5)


def test_the_script_names_its_command_and_writes_nothing_on_failure(case, tmp_path):
    out = tmp_path / "out.spice"
    arguments = ["pair", str(case / "schematic.spice"), str(case / "extracted.spice"), str(case / "drawn.json"), str(out)]
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "pex_wired.py"), *arguments], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text().splitlines()[0] == "* pair with its drawn wires, written by python3 layout/pex_wired.py %s" % (
        " ".join(arguments))
    (case / "drawn.json").unlink()
    out.unlink()
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "pex_wired.py"), *arguments], capture_output=True,
                            text=True)
    assert result.returncode == 1 and "drawn.json" in result.stderr and not out.exists()


@pytest.mark.parametrize("pair", [(0, 5), (5, 0)])
def test_an_asymmetric_matrix_fails(case, pair):
    set_matrix(case, {pair: -2.5e-12})
    with pytest.raises(pex_wired.WiringError, match="not symmetric"):
        build(case)


@pytest.mark.parametrize("first, second", [(1, 2), (3, 4)])
def test_a_coupling_of_one_or_more_fails(case, first, second):
    # each pair in turn pushed past k = 1
    value = 1.01 * math.sqrt(json.loads((case / "drawn.json").read_text())["matrix"][first][first]
                             * json.loads((case / "drawn.json").read_text())["matrix"][second][second])
    set_matrix(case, {(first, second): value, (second, first): value})
    with pytest.raises(pex_wired.WiringError, match="not positive definite"):
        build(case)


def test_three_couplings_below_one_that_cannot_be_fail(case):
    matrix = np.array(json.loads((case / "drawn.json").read_text())["matrix"][:3])[:, :3].astype(float)
    own = np.sqrt(np.diag(matrix))
    changes = {}
    for (i, j), k in {(0, 1): 0.9, (0, 2): 0.9, (1, 2): -0.9}.items():
        changes[(i, j)] = changes[(j, i)] = k * own[i] * own[j]
    set_matrix(case, changes)
    with pytest.raises(pex_wired.WiringError, match="not positive definite"):
        build(case)


def test_a_device_terminal_without_a_wire_fails(case):
    path = case / "drawn.json"
    result = json.loads(path.read_text())
    keep = [i for i, entry in enumerate(result["inductors"]) if entry["name"] != "mid.3"]
    result["inductors"] = [result["inductors"][i] for i in keep]
    result["matrix"] = [[result["matrix"][i][j] for j in keep] for i in keep]
    path.write_text(json.dumps(result))
    with pytest.raises(pex_wired.WiringError, match="no drawn wire of net mid ends at C1.top"):
        build(case)


@pytest.mark.parametrize("width, reported", [("3.279u", False), ("3.286u", True)], ids=["within_1pct", "past_1pct"])
def test_a_device_of_another_size_is_matched_by_its_nets(case, capsys, width, reported):
    path = case / "extracted.spice"
    path.write_text(path.read_text().replace("rppd l=2u w=3.25u", "rppd l=2u w=%s" % width))
    found = elements(build(case))
    # the drawn size is kept, on the nodes of R1's own wire ends
    assert found["X1"] == ["out_R1_2", "mid_R1_1", "vss", "rppd", "l=2u", "w=%s" % width]
    lines = capsys.readouterr().err.splitlines()
    if reported:
        assert lines == ["pex_wired: X1 (xR1 of the schematic) is drawn at w=3.286u l=2u, the schematic has "
                         "w=3.25u l=2u; the netlist keeps the drawn size"]
    else:
        assert lines == []


def test_a_device_its_nets_cannot_place_fails(case):
    path = case / "extracted.spice"
    path.write_text(path.read_text().replace("X0 L1_LB vss cap_cmim", "X0 in vss cap_cmim"))
    with pytest.raises(pex_wired.WiringError, match="cap_cmim X0 matches no device"):
        build(case)


def test_two_devices_of_other_sizes_on_the_same_nets_fail(case):
    schematic = case / "schematic.spice"
    schematic.write_text(schematic.read_text().replace(".ends", "XC2 mid vss cap_cmim w=5e-6 l=5e-6\n.ends"))
    path = case / "extracted.spice"
    path.write_text(path.read_text().replace("X0 L1_LB vss cap_cmim l=10u w=10u",
                                             "X0 L1_LB vss cap_cmim l=8u w=8u\nX2 L1_LB vss cap_cmim l=6u w=6u"))
    with pytest.raises(pex_wired.WiringError, match="devices X0, X2 match the schematic in more than one way"):
        build(case)


def add_short(folder, entry=None):
    """A drawn short from R1.1 to R1.2, joining mid to out, with 2 pH of its own and no mutual."""
    path = folder / "drawn.json"
    result = json.loads(path.read_text())
    result["inductors"].append(entry or {"name": "short.mid.out", "net": "short.mid.out", "start": "R1.1",
                                         "end": "R1.2", "kind": "short", "nets": ["mid", "out"], "r_dc": 0.5,
                                         "r_ac": 0.6, "length": 4.0})
    for row in result["matrix"]:
        row.append(0.0)
    result["matrix"].append([0.0] * len(result["matrix"]) + [2e-12])
    path.write_text(json.dumps(result))


def merge_in_magic(folder):
    # Magic names the shorted net after its port
    path = folder / "extracted.spice"
    path.write_text(re.sub(r"\bL1_LB\b", "out", path.read_text()))


def test_a_drawn_short_joins_its_nets_as_drawn(case, capsys):
    add_short(case)
    merge_in_magic(case)
    found = elements(build(case))
    assert found["X1"][:3] == ["mid_R1_1", "out_R1_2", "vss"]
    assert found["X0"][:2] == ["mid_C1_top", "vss"]
    assert found["Rw_short_mid_out"][:3] == ["mid_R1_1", "w_short_mid_out", "0.6"]
    assert found["Lw_short_mid_out"] == ["w_short_mid_out", "out_R1_2", "2e-12"]
    # Magic's capacitance of the joined net sits at mid's junction
    assert found["C2"] == ["mid_a", "vss", "3f"]
    assert capsys.readouterr().err.splitlines() == [
        "pex_wired: drawn metal shorts mid to out (one net out in the extracted netlist), written as "
        "Rw_short_mid_out and Lw_short_mid_out from R1.1 to R1.2"]


def test_a_short_that_magic_does_not_see_fails(case):
    add_short(case)
    with pytest.raises(pex_wired.WiringError, match="shorts mid to out, but the extracted netlist keeps them apart"):
        build(case)


def test_nets_that_magic_merges_without_a_drawn_short_fail(case):
    merge_in_magic(case)
    with pytest.raises(pex_wired.WiringError, match="matches no device of the schematic"):
        build(case)


@pytest.mark.parametrize("change, words", [
    ({"nets": ["mid"]}, "short.mid.out does not name the two nets"),
    ({"nets": ["mid", "nosuch"]}, "a drawn short joins nosuch, which is no net of the schematic"),
    ({"end": "R9.2"}, "ends at R9.2, where no wire of its nets ends"),
    ({"kind": "bridge"}, "short.mid.out is of no known kind"),
], ids=["one_net", "unknown_net", "unknown_end", "unknown_kind"])
def test_a_garbled_short_fails(case, change, words):
    entry = {"name": "short.mid.out", "net": "short.mid.out", "start": "R1.1", "end": "R1.2", "kind": "short",
             "nets": ["mid", "out"], "r_dc": 0.5, "r_ac": 0.6, "length": 4.0}
    entry.update(change)
    add_short(case, entry)
    merge_in_magic(case)
    with pytest.raises(pex_wired.WiringError, match=words):
        build(case)


def test_a_wire_without_inductance_fails(case):
    set_matrix(case, {(2, 2): 0.0})
    with pytest.raises(pex_wired.WiringError, match="mid.2 has no positive R and L"):
        build(case)


@pytest.mark.parametrize("text, words", [("{", "Expecting"), ('{"inductors": []}', "no inductors with a square")])
def test_a_garbled_drawn_file_fails(case, text, words):
    (case / "drawn.json").write_text(text)
    with pytest.raises(pex_wired.WiringError, match=words):
        build(case)


def test_a_wire_moves_with_the_top_metals_skin_corrected_coefficient(case):
    # TopMetal2's 3800 ppm/K, about halved where the skin depth is well below the thickness
    value = float(elements(build(case))["Rw_mid_1"][3].partition("=")[2])
    assert 0.5 * 3800e-6 < value < 0.55 * 3800e-6


def test_an_rppd_with_postsim_gets_its_heads_contact_back(case):
    path = case / "extracted.spice"
    text = path.read_text()
    assert "X1 out L1_LB vss rppd l=2u w=3.25u\n" in text
    path.write_text(text.replace("X1 out L1_LB vss rppd l=2u w=3.25u\n", "X1 out L1_LB vss rppd l=2u w=3.25u postsim=1\n"))
    found = elements(build(case))
    # 4.5 ohm um over 3.25 um a head, at the kit's -950 ppm/K
    assert found["Rhead_X1_1"] == ["out_R1_2", "X1_head1", "1.38462", "tc1=-0.00095"]
    assert found["Rhead_X1_2"] == ["mid_R1_1", "X1_head2", "1.38462", "tc1=-0.00095"]
    assert found["X1"][:3] == ["X1_head1", "X1_head2", "vss"]


def test_an_rppd_without_postsim_keeps_its_heads_in_the_model(case):
    assert not any(name.startswith("Rhead") for name in elements(build(case)))


# the fitted model

FIT = ROOT / "tests" / "cases" / "em" / "fit.toml"


def with_parts(folder):
    path = folder / "drawn.json"
    result = json.loads(path.read_text())
    for entry in result["inductors"]:
        entry["parts"] = [dict(layer="TopMetal2", sheet=0.011, thickness=3.0, r_dc=entry["r_dc"] / 2,
                               length=entry["length"]),
                          dict(layer="Metal5", sheet=0.088, thickness=0.49, r_dc=entry["r_dc"] / 4, length=2.0)]
        entry["r_other"] = entry["r_dc"] / 4
    path.write_text(json.dumps(result))


def test_the_fitted_netlist_takes_the_fitted_spiral_and_wires(case):
    from boa_phase.sg13g2 import drawn, inductor
    with_parts(case)
    text = pex_wired.build("pair", str(case / "schematic.spice"), str(case / "extracted.spice"),
                           str(case / "drawn.json"), model="fitted", fit=FIT)
    found = elements(text)
    fitted = inductor.read_fit(FIT).coefficients
    spiral = element_values(8e-6, 2.1e-6, 66e-6, 1, model=fitted)
    assert float(found["RsL1"][2]) == pytest.approx(spiral.rs, rel=1e-5)
    assert float(found["LL1"][2]) == pytest.approx(spiral.ls, rel=1e-5)
    assert float(found["CsL1"][2]) == pytest.approx(spiral.cs, rel=1e-5)
    assert float(found["CoxL1_LA"][2]) == pytest.approx(spiral.cox, rel=1e-5)
    assert float(found["CsiL1_LB"][2]) == pytest.approx(spiral.csi, rel=1e-5)
    assert float(found["RsiL1_LB"][2]) == pytest.approx(spiral.rsi, rel=1e-5)
    assert found["CoxL1_LA"][:2] == ["in_L1_LA", "L1_LA_sub"]
    entry = next(e for e in json.loads((case / "drawn.json").read_text())["inductors"] if e["name"] == "mid.1")
    resistance, coefficient = drawn.branch_resistance(entry["parts"], entry["r_other"], fitted)
    assert float(found["Rw_mid_1"][2]) == pytest.approx(resistance, rel=1e-5)
    assert float(found["Rw_mid_1"][3].partition("=")[2]) == pytest.approx(coefficient, rel=1e-5)
    # the wires' L stays the drawn one
    assert found["Lw_mid_1"] == ["w_mid_1", "mid_a", "4e-11"]
    assert "not the sign-off's" in text.splitlines()[1]


def test_the_fitted_netlist_needs_the_parts_of_every_wire_and_the_fit(case):
    with pytest.raises(pex_wired.WiringError, match="drawn.json: the inductor in.1 has no parts"):
        pex_wired.build("pair", str(case / "schematic.spice"), str(case / "extracted.spice"),
                        str(case / "drawn.json"), model="fitted", fit=FIT)
    with_parts(case)
    with pytest.raises(ValueError, match="none.toml"):
        pex_wired.build("pair", str(case / "schematic.spice"), str(case / "extracted.spice"),
                        str(case / "drawn.json"), model="fitted", fit=case / "none.toml")
    # the first model needs neither
    assert "RsL1" in build(case)
