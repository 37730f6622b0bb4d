from pathlib import Path

from boa_phase import cli
from boa_phase.search import problem
from boa_phase.sg13g2 import devices

ROOT = Path(__file__).resolve().parents[1]
SG13G2 = ROOT / "tests" / "cases" / "problems" / "sg13g2.toml"

TINY = ('topology = "ring_hybrid"\nelements = "ideal"\n%s\n[band]\nstart = 17e9\nstop = 22e9\npoints = 101\n\n'
        '[load]\ncapacitance = 90e-15\n\n[bounds]\nR = [20, 200]\n\n[objective]\nevaluations = 40\nseed = 1\n')


def test_a_tiny_ideal_problem_sizes_outside_the_project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "tiny.toml"
    path.write_text(TINY % "")
    assert cli.main(["size", str(path)]) == 0
    assert (tmp_path / "designs" / "tiny.sizing.toml").is_file()
    assert (tmp_path / "build" / "size" / "tiny" / "front.csv").is_file()


def test_the_corner_table_is_measured_outside_the_project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    case = problem.load(SG13G2)
    assert len(devices.corners(case.limits)) == 9
    table = devices.corner_table(tmp_path / "table", case.limits)
    assert len(table.names) == 9 + 9 + 3 and table.limits == devices.LIMITS
    assert len(devices.corner_table(tmp_path / "default").names) == 21


def test_the_corner_table_takes_the_limits_a_problem_names(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "two.toml").write_text("[[corner]]\nname = 'typical'\ntemp = 27\n\n"
                                       "[[corner]]\nname = 'hot'\ntemp = 125\nres = 'wcs'\ncap = 'wcs'\n")
    path = tmp_path / "problem.toml"
    path.write_text('limits = "two.toml"\n' + SG13G2.read_text())
    table = devices.corner_table(tmp_path / "table", problem.load(path).limits)
    assert table.names == ["typical", "hot", "typical_half_rs", "hot_half_rs", "wires_l_low", "wires_l_high",
                           "stacks_r_high"]


def test_a_problem_with_missing_or_garbled_limits_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "garbled.toml").write_text("[[corner]\n")
    for limits in ("none.toml", "garbled.toml"):
        path = tmp_path / "tiny.toml"
        path.write_text(TINY % ('limits = "%s"' % limits))
        before = sorted(tmp_path.rglob("*"))
        assert cli.main(["size", str(path)]) == 1
        error = capsys.readouterr().err
        assert "%s: limits: %s" % (path, tmp_path / limits) in error
        assert sorted(tmp_path.rglob("*")) == before
