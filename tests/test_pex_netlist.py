import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from boa_phase.sg13g2.inductor import element_values

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "pex" / "two_spirals"
TANK = ROOT / "tests" / "cases" / "pex" / "spiral_beside_wire"
sys.path.insert(0, str(ROOT / "layout"))
import pex_netlist  # noqa: E402


# fixed branch values, so that the expected netlist of two_spirals does not follow the model
def fixed_model(w, s, d, nr_r):
    if nr_r == 1:
        return SimpleNamespace(cox=2.5e-15, csi=1.5e-15, rsi=20e3)
    return SimpleNamespace(cox=2.0e-15, csi=1.25e-15, rsi=16e3)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "pair"
    shutil.copytree(CASE, folder)
    return folder


@pytest.fixture
def tank(tmp_path):
    folder = tmp_path / "tank"
    shutil.copytree(TANK, folder)
    return folder


def build(folder):
    return pex_netlist.build("pair", str(folder / "schematic.spice"), str(folder), model=fixed_model)


def build_tank(folder, model=element_values):
    return pex_netlist.build("tank", str(folder / "schematic.spice"), str(folder), model=model)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_spirals_go_back_between_their_pin_nets(case):
    assert build(case) == (CASE / "expected.spice").read_text()


def test_ports_keep_the_schematic_order(case):
    edit(case / "schematic.spice", ".subckt pair in out vss", ".subckt pair vss out in")
    assert build(case).splitlines()[1] == ".subckt pair vss out in"


def test_shorted_ports_are_written_as_drawn(case):
    # a metal bar from in to out: one node, two ports
    edit(case / "flat.ext", 'equiv "L2_LB" "out"', 'equiv "L2_LB" "out"\nequiv "L2_LB" "in"')
    text = build(case)
    assert "Vshort_in_out in out 0" in text or "Vshort_out_in out in 0" in text


def test_a_port_missing_from_the_layout_fails(case):
    edit(case / "flat.ext", 'equiv "L2_LB" "out"\n', "")
    with pytest.raises(pex_netlist.ExtractionError, match="port out"):
        build(case)


def test_a_spiral_pin_missing_from_the_extraction_fails(case):
    edit(case / "flat.ext", 'equiv "L1_LB" "L2_LA"\n', "")
    with pytest.raises(pex_netlist.ExtractionError, match="L2_LA"):
        build(case)


def test_a_garbled_spiral_line_fails(case):
    edit(case / "spirals.txt", "nr_r=2", "turns=2")
    with pytest.raises(pex_netlist.ExtractionError, match="unreadable spiral"):
        build(case)


def test_a_cut_off_magic_netlist_fails(case):
    edit(case / "magic.spice", ".ends\n", "")
    with pytest.raises(pex_netlist.ExtractionError, match=".ends"):
        build(case)


def test_an_unexpected_device_line_fails(case):
    edit(case / "magic.spice", "C0 L1_LA vss 4.2f", "L9 L1_LA vss 1n")
    with pytest.raises(pex_netlist.ExtractionError, match="unexpected"):
        build(case)


def test_spirals_without_a_substrate_node_fail(case):
    edit(case / "flat.ext", 'substrate "vss" 0 0 0 0 m1 0 0\n', "")
    with pytest.raises(pex_netlist.ExtractionError, match="substrate"):
        build(case)


@pytest.mark.parametrize("name", ["flat.ext", "magic.spice", "spirals.txt", "schematic.spice", "alone_L1.ext",
                                  "alone_L2.spice"])
def test_a_missing_input_fails(case, name):
    (case / name).unlink()
    with pytest.raises(pex_netlist.ExtractionError, match=name):
        build(case)


def test_the_script_writes_nothing_on_failure(case, tmp_path):
    (case / "magic.spice").unlink()
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "pex_netlist.py"), "pair",
                             str(case / "schematic.spice"), str(case), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "magic.spice" in result.stderr
    assert not out.exists()


# the spiral's substrate branch

SPIRAL_150P = element_values(8e-6, 2.1e-6, 66e-6, 1)


def elements(text):
    """{name: (nodes, value in farads or ohms)} of the R and C lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "RC":
            value = words[3]
            found[words[0]] = (words[1:3], float(value[:-1]) * 1e-15 if value.endswith("f") else float(value))
    return found


def set_magic(folder, element, farads):
    """Magic's capacitor to the substrate of one pin net, given in farads."""
    path = folder / "magic.spice"
    text, count = re.subn(r"^%s (\S+) vss \S+$" % element, r"%s \1 vss %.9gf" % (element, farads * 1e15),
                          path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(text)


def test_the_branch_takes_the_models_values_of_the_geometry(tank):
    found = elements(build_tank(tank))
    for side, pin in (("LA", "in"), ("LB", "out")):
        inner = "L1_%s_sub" % side
        assert found["CoxL1_" + side][0] == [pin, inner]
        assert found["CsiL1_" + side][0] == [inner, "vss"]
        assert found["RsiL1_" + side][0] == [inner, "vss"]
        assert found["CoxL1_" + side][1] == pytest.approx(SPIRAL_150P.cox, rel=1e-5)
        assert found["CsiL1_" + side][1] == pytest.approx(SPIRAL_150P.csi, rel=1e-5)
        assert found["RsiL1_" + side][1] == pytest.approx(SPIRAL_150P.rsi, rel=1e-5)


def test_the_spiral_device_keeps_postsim(tank):
    assert "xL1 in out vss inductor2 w=8u s=2.1u d=66u nr_r=1 postsim=1" in build_tank(tank).splitlines()


# Magic's capacitance of the spiral alone in tests/cases/pex/spiral_beside_wire
ALONE_LA, ALONE_LB, ALONE_PAIR = 12.5e-15, 12.6e-15, 2.85122e-15


def set_alone(folder, side, farads):
    """Magic's capacitance of the spiral alone from one pin to the substrate, given in farads."""
    path = folder / "alone_L1.spice"
    text, count = re.subn(r"^(C\d+) L1_%s sub \S+$" % side, r"\1 L1_%s sub %.9gf" % (side, farads * 1e15),
                          path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(text)


@pytest.mark.parametrize("magic_la, magic_lb", [(1.05, 1.3), (1.3, 1.05)])
def test_only_magics_capacitance_beyond_the_spiral_alone_is_kept(tank, magic_la, magic_lb):
    set_magic(tank, "C3", magic_la * ALONE_LA)
    set_magic(tank, "C2", magic_lb * ALONE_LB)
    found = elements(build_tank(tank))
    assert found["C3"][0] == ["in", "vss"] and found["C2"][0] == ["out", "vss"]
    assert ALONE_LA + found["C3"][1] == pytest.approx(magic_la * ALONE_LA, rel=1e-5)
    assert ALONE_LB + found["C2"][1] == pytest.approx(magic_lb * ALONE_LB, rel=1e-5)
    # the model's Cox takes the place of the spiral's own, whatever Magic's is
    assert found["CoxL1_LA"][1] == pytest.approx(SPIRAL_150P.cox, rel=1e-5)


def test_the_spiral_alone_and_not_cox_is_taken_off(tank):
    # a spiral alone far above the model's Cox, as Magic gives for two turns
    set_alone(tank, "LA", 1.4 * SPIRAL_150P.cox)
    set_magic(tank, "C3", 1.4 * SPIRAL_150P.cox + 0.5e-15)
    found = elements(build_tank(tank))
    assert found["C3"][1] == pytest.approx(0.5e-15, rel=1e-5)


def test_several_magic_capacitors_of_a_pin_net_are_summed(tank):
    set_magic(tank, "C3", 1.1 * ALONE_LA)
    edit(tank / "magic.spice", "C4 tap vss", "C5 L1_LA vss 0.3f\nC4 tap vss")
    text = build_tank(tank)
    found = elements(text)
    assert "C5" not in found
    assert found["C3"][1] == pytest.approx(0.1 * ALONE_LA + 0.3e-15, rel=1e-5)


def test_a_pin_net_with_less_magic_capacitance_than_the_spiral_alone_keeps_none(tank):
    set_magic(tank, "C3", 0.9 * ALONE_LA)
    text = build_tank(tank)
    assert "C3" not in elements(text)
    assert "* Magic gives %s from in to vss, less than the spiral metal's own %s, so none of it remains" % (
        pex_netlist.femto(0.9 * ALONE_LA), pex_netlist.femto(ALONE_LA)) in text


def test_a_pin_net_equal_to_the_spiral_alone_keeps_nothing(tank):
    set_magic(tank, "C3", ALONE_LA)
    text = build_tank(tank)
    assert "C3" not in elements(text)
    assert "of which the spiral metal's own %s is left out" % pex_netlist.femto(ALONE_LA) in text


@pytest.mark.parametrize("side", ["LA", "LB"])
def test_a_spiral_alone_just_under_80_percent_of_cox_fails(tank, side):
    set_alone(tank, side, 0.8 * SPIRAL_150P.cox * (1 - 1e-6))
    with pytest.raises(pex_netlist.ExtractionError,
                       match="spiral L1 alone .* from %s to the substrate, below 80 %% of the model's Cox.*fringe" % side):
        build_tank(tank)


@pytest.mark.parametrize("side", ["LA", "LB"])
def test_a_spiral_alone_just_over_80_percent_of_cox_passes(tank, side):
    set_alone(tank, side, 0.8 * SPIRAL_150P.cox * (1 + 1e-6))
    assert "xL1 in out vss inductor2 w=8u s=2.1u d=66u nr_r=1 postsim=1" in build_tank(tank).splitlines()


@pytest.mark.parametrize("element, net, own", [("C3", "in", ALONE_LA), ("C2", "out", ALONE_LB)])
def test_a_pin_net_just_under_80_percent_of_the_spiral_alone_fails(tank, element, net, own):
    set_magic(tank, element, 0.8 * own * (1 - 1e-6))
    with pytest.raises(pex_netlist.ExtractionError,
                       match="spiral net %s .* below 80 %% of the spiral metal's own .*whole layout" % net):
        build_tank(tank)


@pytest.mark.parametrize("element, own", [("C3", ALONE_LA), ("C2", ALONE_LB)])
def test_a_pin_net_just_over_80_percent_of_the_spiral_alone_passes(tank, element, own):
    set_magic(tank, element, 0.8 * own * (1 + 1e-6))
    assert element not in elements(build_tank(tank))


def test_a_pin_net_with_no_magic_capacitance_fails(tank):
    edit(tank / "magic.spice", "C3 L1_LA vss 12.9f\n", "")
    with pytest.raises(pex_netlist.ExtractionError, match="spiral net in 0f"):
        build_tank(tank)


def test_the_coupling_between_a_spirals_own_nets_is_left_out(tank):
    text = build_tank(tank)
    found = elements(text)
    assert "C0" not in found
    assert not [name for name, (nodes, _) in found.items() if sorted(nodes) == ["in", "out"]]
    assert "Magic gives 2.85122f between in and out, of which the spiral metal's own 2.85122f is left out" in text


def test_coupling_between_the_pin_nets_beyond_the_spirals_own_is_kept(tank):
    # two wires side by side from the pins add to the spiral's own coupling
    edit(tank / "magic.spice", "C0 L1_LB L1_LA 2.85122f", "C0 L1_LB L1_LA 3.5f")
    found = elements(build_tank(tank))
    assert sorted(found["C0"][0]) == ["in", "out"]
    assert found["C0"][1] == pytest.approx(3.5e-15 - ALONE_PAIR, rel=1e-5)


def test_couplings_to_other_nets_are_kept(tank):
    found = elements(build_tank(tank))
    assert found["C1"] == (["in", "tap"], pytest.approx(0.41e-15))
    assert found["C4"] == (["tap", "vss"], pytest.approx(3.3e-15))


def test_the_comment_gives_magics_and_the_models_capacitance(tank):
    text = build_tank(tank)
    assert ("* L1 w=8u s=2.1u d=66u nr_r=1: Magic gives the spiral alone LA 12.5f and LB 12.6f to the substrate "
            "and 2.85122f between them, the model's Cox is %s a side" % pex_netlist.femto(SPIRAL_150P.cox)) in text
    assert "* Magic gives 12.9f from in to vss, of which the spiral metal's own 12.5f is left out" in text
    assert "* Magic gives 13.5f from out to vss, of which the spiral metal's own 12.6f is left out" in text


def test_a_spiral_to_the_substrate_net_keeps_its_branch(tank):
    # LB drawn onto vss: Magic has no capacitance of it to compare with Cox
    edit(tank / "flat.ext", 'equiv "L1_LB" "out"', 'equiv "L1_LB" "vss"')
    edit(tank / "magic.spice", "C2 L1_LB vss 13.5f\n", "")
    edit(tank / "schematic.spice", ".subckt tank in out tap vss", ".subckt tank in tap vss")
    text = build_tank(tank)
    assert "xL1 in vss vss inductor2 w=8u s=2.1u d=66u nr_r=1 postsim=1" in text
    # the spiral's own coupling of LA to LB is capacitance of LA to vss here, in the whole and alone
    assert "Magic gives %s from in to vss, of which the spiral metal's own %s is left out" % (
        pex_netlist.femto(12.9e-15 + 2.85122e-15), pex_netlist.femto(ALONE_LA + ALONE_PAIR)) in text
    kept = [value for nodes, value in elements(text).values() if nodes == ["in", "vss"]]
    assert kept == [pytest.approx(12.9e-15 - ALONE_LA, rel=1e-5)]
    assert elements(text)["CoxL1_LB"][0] == ["vss", "L1_LB_sub"]


def test_the_model_gets_the_geometry_exactly(tank):
    calls = []

    def recording(w, s, d, nr_r):
        calls.append((w, s, d, nr_r))
        return SimpleNamespace(cox=1e-15, csi=1e-15, rsi=1e4)

    edit(tank / "spirals.txt", "w=8u s=2.1u d=66u", "w=7.3u s=2.2u d=66.01u")
    text = build_tank(tank, recording)
    assert calls == [(7.3e-6, 2.2e-6, 66.01e-6, 1)]
    assert "xL1 in out vss inductor2 w=7.3u s=2.2u d=66.01u nr_r=1 postsim=1" in text


def test_a_geometry_the_model_refuses_fails(tank):
    edit(tank / "spirals.txt", "d=66u", "d=20u")
    with pytest.raises(pex_netlist.ExtractionError, match="spiral L1: the model refuses"):
        build_tank(tank)


def test_a_model_without_a_substrate_branch_fails(tank):
    with pytest.raises(pex_netlist.ExtractionError, match="no substrate branch"):
        build_tank(tank, lambda w, s, d, nr_r: SimpleNamespace(cox=0.0, csi=0.0, rsi=float("inf")))


@pytest.mark.parametrize("old, new", [("w=8u", "w=8"), ("s=2.1u", "s=2.1.0u"), ("d=66u", "d=u"), ("nr_r=1", "nr_r=one")])
def test_a_garbled_spiral_length_fails(tank, old, new):
    edit(tank / "spirals.txt", old, new)
    with pytest.raises(pex_netlist.ExtractionError, match="unreadable spiral"):
        build_tank(tank)


@pytest.mark.parametrize("old, new", [("C3 L1_LA vss 12.9f", "C3 L1_LA vss 12.9q"),
                                      ("C3 L1_LA vss 12.9f", "C3 L1_LA vss"),
                                      ("C1 L1_LA tap 0.41f", "C1 L1_LA tap f")])
def test_a_garbled_magic_capacitor_fails(tank, old, new):
    edit(tank / "magic.spice", old, new)
    with pytest.raises(pex_netlist.ExtractionError, match="unreadable"):
        build_tank(tank)


def test_a_net_named_like_a_branch_node_fails(tank):
    edit(tank / "magic.spice", "C4 tap vss 3.3f", "C4 tap L1_LA_sub 3.3f")
    with pytest.raises(pex_netlist.ExtractionError, match="L1_LA_sub"):
        build_tank(tank)


@pytest.mark.parametrize("name", ["flat.ext", "magic.spice", "spirals.txt", "schematic.spice", "alone_L1.ext",
                                  "alone_L1.spice"])
def test_a_missing_input_of_the_tank_fails(tank, name):
    (tank / name).unlink()
    with pytest.raises(pex_netlist.ExtractionError, match=name):
        build_tank(tank)


def test_the_script_names_its_command_in_the_first_line(tank, tmp_path):
    out = tmp_path / "out.spice"
    arguments = ["tank", str(tank / "schematic.spice"), str(tank), str(out)]
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "pex_netlist.py"), *arguments],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text().splitlines()[0] == (
        "* tank, written by python3 layout/pex_netlist.py %s from Magic's extraction of its cut layout" % " ".join(arguments))


# Magic's extraction of the spiral alone

def test_a_global_substrate_name_loses_its_bang(tank):
    # Magic's .ext names the substrate "sub!", and ext2spice writes it "sub"
    assert pex_netlist.spiral_alone(str(tank), "L1") == pytest.approx({"LA": ALONE_LA, "LB": ALONE_LB, "pair": ALONE_PAIR},
                                                                      rel=1e-12)


@pytest.mark.parametrize("old, new, words", [
    ("C1 L1_LA sub 12.5f", "C1 L1_LA sub 12.5q", "unreadable"),
    ("C1 L1_LA sub 12.5f", "R1 L1_LA sub 12.5", "more than capacitors"),
    ("C1 L1_LA sub 12.5f", "C1 L1_LA stray 12.5f", "net stray beside its two halves"),
    ("C1 L1_LA sub 12.5f", "C1 L1_LA L1_LA 12.5f", "unexpected capacitor"),
    (".ends\n", "", "no .ends"),
], ids=["unit", "resistor", "other_net", "to_itself", "cut_off"])
def test_a_garbled_spiral_alone_fails(tank, old, new, words):
    edit(tank / "alone_L1.spice", old, new)
    with pytest.raises(pex_netlist.ExtractionError, match=words):
        build_tank(tank)


def test_a_spiral_alone_that_the_cut_did_not_part_fails(tank):
    edit(tank / "alone_L1.ext", 'node "L1_LB"', 'equiv "L1_LB" "L1_LA"\nnode "L1_LB"')
    with pytest.raises(pex_netlist.ExtractionError, match="one net, so the cut did not part them"):
        build_tank(tank)


def test_a_spiral_alone_without_its_pin_fails(tank):
    edit(tank / "alone_L1.ext", 'port "L1_LB" 2 0 0 10 10 m7\n', "")
    edit(tank / "alone_L1.ext", 'node "L1_LB" 0 12.6 0 0 m7 0 0\n', "")
    with pytest.raises(pex_netlist.ExtractionError, match="pin L1_LB was not extracted"):
        build_tank(tank)


def test_a_spiral_alone_without_a_substrate_fails(tank):
    edit(tank / "alone_L1.ext", 'substrate "sub!" 0 0 0 0 space 0 0\n', "")
    with pytest.raises(pex_netlist.ExtractionError, match="no substrate"):
        build_tank(tank)


# ports from the schematic

def ports_of(tmp_path, text, cell="pair"):
    path = tmp_path / "schematic.spice"
    path.write_text(text)
    return pex_netlist.schematic_ports(str(path), cell)


def test_ports_on_continuation_lines_are_read(tmp_path):
    text = "* pair\n.subckt pair\n+ in out\n+ vss\nxC1 in out cap_cmim w=10u l=10u\n.ends\n"
    assert ports_of(tmp_path, text) == ["in", "out", "vss"]


def test_the_keyword_may_be_upper_case(tmp_path):
    assert ports_of(tmp_path, ".SUBCKT pair in out vss\n.ENDS\n") == ["in", "out", "vss"]


def test_the_named_cell_is_read_among_others(tmp_path):
    text = (".subckt pair_core a b\n.ends pair_core\n.subckt other x y z\n.ends other\n"
            ".subckt pair in out vss\n.ends pair\n")
    assert ports_of(tmp_path, text) == ["in", "out", "vss"]


def test_a_cell_without_ports_fails(tmp_path):
    path = tmp_path / "schematic.spice"
    with pytest.raises(pex_netlist.ExtractionError) as error:
        ports_of(tmp_path, "* pair\n.subckt pair\nxC1 a b cap_cmim w=10u l=10u\n.ends pair\n")
    message = str(error.value)
    assert str(path) in message and ".subckt pair " in message and "has no ports" in message


@pytest.mark.parametrize("text", [
    ".subckt other in out vss\n.ends other\n",
    ".subckt pair_core in out vss\n.ends pair_core\n",
    "xpair pair in out vss\n.ends pair\n",
    "",
], ids=["other_cell", "longer_name", "no_subckt", "empty"])
def test_a_schematic_without_the_cell_fails(tmp_path, text):
    path = tmp_path / "schematic.spice"
    with pytest.raises(pex_netlist.ExtractionError) as error:
        ports_of(tmp_path, text)
    message = str(error.value)
    assert str(path) in message and "no .subckt pair" in message


# the cut layout and the spiral alone, on the built spiral cell

TEXTS = """
import klayout.db as db
layout = db.Layout()
layout.read(GDS)
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                info = layout.get_info(index)
                print("text %s %d/%d %s" % (cell.name, info.layer, info.datatype, shape.text.string.split()[0]))
metal = db.Region(layout.top_cells()[0].begin_shapes_rec(layout.layer(134, 0))).merged()
print("metal %d" % metal.count())
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype == 23 and not layout.top_cells()[0].bbox_per_layer(index).empty():
        print("nofill %d/%d" % (info.layer, info.datatype))
"""


def klayout_run(tmp_path, script, **values):
    command = ["klayout", "-zz"]
    for key, value in values.items():
        command += ["-rd", "%s=%s" % (key, value)]
    path = tmp_path / "script.py"
    path.write_text(script)
    return subprocess.run(command + ["-r", str(path)], capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="module")
def cut_150p(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cut") / "build" / "pex" / "spiral_150p"
    folder.mkdir(parents=True)
    result = subprocess.run(["klayout", "-zz", "-rd", "gds=%s" % (ROOT / "build" / "gds" / "spiral_150p.gds"), "-rd",
                             "cell=spiral_150p", "-rd", "out=%s" % folder, "-r", str(ROOT / "layout" / "pex_cut.py")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return folder


def described(tmp_path, gds):
    result = klayout_run(tmp_path, "GDS = %r\n" % str(gds) + TEXTS)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_the_cut_keeps_only_the_top_cells_labels(tmp_path, cut_150p):
    lines = described(tmp_path, cut_150p / "cut.gds")
    texts = sorted(line.split()[3] for line in lines if line.startswith("text"))
    # the PCell's own LA, LB and geometry label are gone; the cell's ports and our pin labels stay
    assert texts == ["L1_LA", "L1_LB", "LA", "LB", "vss"]


def test_the_spiral_alone_is_its_own_metal_cut_and_labelled(tmp_path, cut_150p):
    lines = described(tmp_path, cut_150p / "alone_L1.gds")
    texts = sorted(line.split()[3] for line in lines if line.startswith("text"))
    assert texts == ["L1_LA", "L1_LB"]
    assert "metal 2" in lines
    assert not [line for line in lines if line.startswith("nofill")]


def test_magic_gives_the_spiral_alone_as_two_nets(cut_150p):
    # pex.tcl works in build/pex/CELL under the folder it starts in
    environment = dict(os.environ, CELL="spiral_150p", PART="alone_L1")
    rcfile = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout" / "pex.tcl")],
                            capture_output=True, text=True, cwd=cut_150p.parents[2], env=environment,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    own = pex_netlist.spiral_alone(str(cut_150p), "L1")
    # Magic's figures for the single turn (runs/extract.md), within its printing
    assert own["LA"] == pytest.approx(12.5613e-15, rel=1e-4) and own["LB"] == pytest.approx(12.5613e-15, rel=1e-4)
    assert own["pair"] == pytest.approx(2.85122e-15, rel=1e-4)
    assert own["LA"] >= 0.8 * SPIRAL_150P.cox


def test_metal_on_no_device_gets_a_path_to_ground(tank):
    # an untied ring beside the spiral: capacitors only
    edit(tank / "magic.spice", "C4 tap vss 3.3f", "C4 tap vss 3.3f\nC5 ring vss 4.85f\nC6 ring L1_LA 0.28f")
    found = elements(build_tank(tank))
    assert [name for name in found if name.startswith("Rfloat")] == ["Rfloat0"]
    assert found["Rfloat0"] == (["ring", "0"], 1e15)


# rppd bodies folded onto their terminals

RPPD_EXT = """device rsubckt rppd 10 -20 11 -19 w=410 l=400 "vss" "a_10_n20#" 0 0 "in" 410 100,10 "out" 410 100,10
device rsubckt rppd 50 -20 51 -19 w=410 l=400 "vss" "a_50_n20#" 0 0 "out" 410 100,10 "far" 410 100,10
"""


def test_the_rppd_bodies_are_read_with_their_terminals(tmp_path):
    path = tmp_path / "flat.ext"
    path.write_text(RPPD_EXT)
    assert pex_netlist.resistor_bodies(str(path)) == {"a_10_n20#": ("in", "out"), "a_50_n20#": ("out", "far")}


@pytest.mark.parametrize("line", [
    'device rsubckt rppd 10 -20 11 -19 w=410 l=400 "vss" "a_10_n20#" 0 0 "in" 410 100,10\n',
    RPPD_EXT.splitlines()[0] + "\n" + RPPD_EXT.splitlines()[0].replace('"in"', '"x"') + "\n",
])
def test_a_garbled_or_repeated_rppd_body_fails(tmp_path, line):
    path = tmp_path / "flat.ext"
    path.write_text(line)
    with pytest.raises(pex_netlist.ExtractionError):
        pex_netlist.resistor_bodies(str(path))


def test_a_missing_ext_file_fails(tmp_path):
    with pytest.raises(pex_netlist.ExtractionError):
        pex_netlist.resistor_bodies(str(tmp_path / "flat.ext"))


BODIES = {"a_10_n20#": ("in", "out"), "a_50_n20#": ("out", "far")}


def folded(lines):
    return {line.split()[0]: (line.split()[1:3], float(line.split()[3][:-1])) for line in lines}


def test_a_body_to_the_substrate_goes_half_to_each_terminal():
    result = folded(pex_netlist.fold_bodies(["C1 a_10_n20# vss 3f"], BODIES, "x"))
    assert result == {"C1_1": (["in", "vss"], 1.5), "C1_2": (["out", "vss"], 1.5)}


def test_the_body_in_the_second_place_folds_the_same():
    result = folded(pex_netlist.fold_bodies(["C1 vss a_10_n20# 3f"], BODIES, "x"))
    assert result == {"C1_1": (["in", "vss"], 1.5), "C1_2": (["out", "vss"], 1.5)}


@pytest.mark.parametrize("terminal", ["in", "out"])
def test_a_body_to_its_own_terminal_is_dropped(terminal):
    assert pex_netlist.fold_bodies(["C1 a_10_n20# %s 2f" % terminal], BODIES, "x") == []


def test_two_facing_bodies_give_a_quarter_to_each_pair_of_terminals():
    # the pair (out, out) is one net and carries nothing
    result = folded(pex_netlist.fold_bodies(["C7 a_10_n20# a_50_n20# 4f"], BODIES, "x"))
    assert result == {"C7_1": (["in", "out"], 1.0), "C7_2": (["in", "far"], 1.0), "C7_4": (["out", "far"], 1.0)}


def test_capacitors_away_from_bodies_and_other_lines_stay():
    lines = ["C2 in vss 1f", "X0 in out vss rppd l=2u w=2u"]
    assert pex_netlist.fold_bodies(lines, BODIES, "x") == lines


def test_a_garbled_body_capacitance_fails():
    with pytest.raises(pex_netlist.ExtractionError):
        pex_netlist.fold_bodies(["C1 a_10_n20# vss 3q"], BODIES, "x")


def test_an_rppd_is_written_with_postsim_and_its_body_folded(case):
    edit(case / "magic.spice", "C0 L1_LA vss 4.2f", "C0 L1_LA vss 4.2f\nX1 L1_LB out vss rppd l=2u w=2u\nC9 a_1_2# vss 2f")
    with open(case / "flat.ext", "a") as ext:
        ext.write('device rsubckt rppd 1 2 3 4 w=400 l=400 "vss" "a_1_2#" 0 0 "L1_LB" 400 10,1 "out" 400 10,1\n')
    lines = build(case).splitlines()
    assert "X1 L1_LB out vss rppd l=2u w=2u postsim=1" in lines
    # half of the body's 2f on each terminal net, beside Magic's 4.2f and 6.7f there
    assert "C9_1 L1_LB vss 0.2f" in lines and "C9_2 out vss 2.5f" in lines
    assert not any("a_1_2#" in line for line in lines)
