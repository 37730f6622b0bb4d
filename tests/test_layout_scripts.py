import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# a resistor drawn as Magic writes an rppd: GatPoly heads, PolyRes body, pSD and SalBlock
RESISTOR = """
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("r")
def box(layer, l, b, r, t):
    top.shapes(layout.layer(*layer)).insert(db.DBox(l, b, r, t))
box((5, 0), 0, -1.5, 6, -1.0)
box((5, 0), 0, 1.0, 6, 1.5)
box((128, 0), 0, -1.0, 6, 1.0)
box((14, 0), -1, -2, 7, 2)
box((28, 0), -0.5, -1.2, 6.5, 1.2)
if NSD:
    box((7, 0), -1, -2, 7, 2)
if BODY:
    layout.write(OUT)
else:
    layout.clear_layer(layout.layer(128, 0))
    layout.write(OUT)
"""


def klayout(script, **values):
    command = ["klayout", "-zz"]
    for key, value in values.items():
        command += ["-rd", "%s=%s" % (key, value)]
    command += ["-r", str(script)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, KLAYOUT_PATH=""))


def resistor_gds(tmp_path, nsd=False, body=True):
    out = tmp_path / "r.gds"
    script = tmp_path / "make.py"
    script.write_text("NSD = %r\nBODY = %r\nOUT = %r\n" % (nsd, body, str(out)) + RESISTOR)
    result = klayout(script)
    assert result.returncode == 0, result.stderr
    return out


EXTBLOCK_AREA = """
import klayout.db as db
layout = db.Layout()
layout.read(GDS)
top = layout.top_cells()[0]
region = db.Region(top.begin_shapes_rec(layout.layer(111, 0)))
print("extblock %d %.4f" % (region.count(), region.area() * layout.dbu ** 2))
"""


def extblock(tmp_path, gds):
    script = tmp_path / "area.py"
    script.write_text("GDS = %r\n" % str(gds) + EXTBLOCK_AREA)
    result = klayout(script)
    assert result.returncode == 0, result.stderr
    count, area = result.stdout.split()[-2:]
    return int(count), float(area)


def test_extblock_encloses_the_resistor_by_0u18(tmp_path):
    out = tmp_path / "out.gds"
    result = klayout(ROOT / "layout" / "add_extblock.py", gds=resistor_gds(tmp_path), out=out)
    assert result.returncode == 0, result.stderr
    # the poly spans 6 um by 3 um; grown by 0.18 um it is 6.36 by 3.36 less the rounded corners
    count, area = extblock(tmp_path, out)
    assert count == 1
    assert area == pytest.approx(6.36 * 3.36, rel=0.01)


def test_extblock_refuses_a_layout_with_no_rppd(tmp_path):
    result = klayout(ROOT / "layout" / "add_extblock.py", gds=resistor_gds(tmp_path, body=False), out=tmp_path / "o.gds")
    assert result.returncode != 0
    assert "no rppd" in result.stderr
    assert not (tmp_path / "o.gds").exists()


def test_extblock_leaves_an_rhigh_alone(tmp_path):
    result = klayout(ROOT / "layout" / "add_extblock.py", gds=resistor_gds(tmp_path, nsd=True), out=tmp_path / "o.gds")
    assert result.returncode != 0
    assert "no rppd" in result.stderr


def test_extblock_refuses_a_missing_file(tmp_path):
    result = klayout(ROOT / "layout" / "add_extblock.py", gds=tmp_path / "none.gds", out=tmp_path / "o.gds")
    assert result.returncode != 0
    assert "none.gds" in result.stderr


def test_the_cut_splits_each_built_spiral_once(tmp_path):
    for cell, line in [("spiral_150p", "L1 spiral_150p_pcell w=8u s=2.1u d=66u nr_r=1"),
                       ("spiral_500p", "L1 spiral_500p_pcell w=6u s=2.1u d=60u nr_r=2")]:
        folder = tmp_path / cell
        folder.mkdir()
        result = klayout(ROOT / "layout" / "pex_cut.py", gds=ROOT / "build" / "gds" / ("%s.gds" % cell),
                         cell=cell, out=folder)
        assert result.returncode == 0, result.stderr
        assert (folder / "spirals.txt").read_text().splitlines() == [line]
        assert (folder / "cut.gds").stat().st_size > 0


def test_the_cut_refuses_a_layout_without_spirals(tmp_path):
    result = klayout(ROOT / "layout" / "pex_cut.py", gds=resistor_gds(tmp_path), cell="r", out=tmp_path)
    assert result.returncode != 0
    assert "holds no spiral" in result.stderr + result.stdout


def test_the_cut_refuses_a_missing_cell(tmp_path):
    result = klayout(ROOT / "layout" / "pex_cut.py", gds=resistor_gds(tmp_path), cell="nosuch", out=tmp_path)
    assert result.returncode != 0
    assert "no cell nosuch" in result.stderr + result.stdout


@pytest.mark.parametrize("geometry, word", [
    (dict(w="1.99u", s="2.1u", d="66u", nr="1"), "w=1.99u"),
    (dict(w="8u", s="2.09u", d="66u", nr="1"), "s=2.09u"),
    (dict(w="8u", s="2.1u", d="20u", nr="1"), "d=20u"),
    (dict(w="8u", s="2.1u", d="66u", nr="0"), "nr_r=0"),
    (dict(w="8", s="2.1u", d="66u", nr="1"), "8 is not a length"),
])
def test_the_pcell_script_refuses_a_geometry_out_of_range(tmp_path, geometry, word):
    out = tmp_path / "s.gds"
    result = klayout(ROOT / "layout" / "spiral_pcell.py", cell="s", out=out, **geometry)
    assert result.returncode != 0
    assert word in result.stderr
    assert not out.exists()
