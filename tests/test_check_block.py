import re
from pathlib import Path

import pytest

from boa_phase import cli
from boa_phase.network import batchrun, rfreference, spice

ROOT = Path(__file__).resolve().parents[1]
QAF = ROOT / "designs" / "qaf.sizing.toml"
WIRED = "wired network (devices, wires, coupling) at typical"
DEVICES = "devices only, no wires or coupling (kit devices in ngspice, their equivalents in scikit-rf) at typical"
PAIRS = r"phase_error_deg %s \S+ %s \S+; gain_error %s \S+ %s \S+; gain_mean %s \S+ %s \S+"


@pytest.fixture
def work(tmp_path, monkeypatch):
    # the corner table's limits and the spiral model are read from the project's own folders
    monkeypatch.chdir(ROOT)
    return tmp_path


def sizing(folder, old=None, new=None):
    """A copy of the committed block sizing, with one line of its [figures] changed; its runs go to
    build/check/test_check_block.sizing."""
    text = QAF.read_text()
    if old is not None:
        head, _, tail = text.partition("[figures]\n")
        assert old in tail
        text = head + "[figures]\n" + tail.replace(old, new, 1)
    path = folder / "test_check_block.sizing.toml"
    path.write_text(text)
    return path


def test_every_pair_is_printed_with_its_network(work, capsys):
    paths = sorted(str(path) for path in (ROOT / "designs").glob("*.sizing.toml"))
    assert cli.main(["check"] + paths) == 0
    lines = capsys.readouterr().out.splitlines()
    both = PAIRS % (("ngspice", "reference") * 3)
    assert any(re.fullmatch(r"  %s: %s" % (re.escape(WIRED), both), line) for line in lines)
    assert any(re.fullmatch(r"  %s: %s" % (re.escape(DEVICES), both), line) for line in lines)
    assert any(re.fullmatch(r"  file's worst over \d+ corners: %s" % PAIRS % (("file", "recomputed") * 3), line)
               for line in lines)
    assert any(re.fullmatch(r"  ring_hybrid on ideal elements: %s" % both, line) for line in lines)
    assert any(re.fullmatch(r"  file's figures of ring_hybrid: %s" % PAIRS % (("file", "reference") * 3), line)
               for line in lines)
    # the file's figures never stand beside ngspice's
    assert not [line for line in lines if "ngspice" in line and re.search(r"\bfile\b", line)]
    assert lines[-1] == "check: 2 of 2 sizing files agree"


def shifted(name, key, change):
    """rfreference.figures with one figure moved on the network of that name only."""
    real = rfreference.figures

    def figures(network, *args, **kwargs):
        result = real(network, *args, **kwargs)
        if network.name == name:
            result[key] = change(result[key])
        return result

    return figures


@pytest.mark.parametrize("name, key, change, label", [
    ("qaf_devices", "phase_error_deg", lambda value: value + 0.51, WIRED),
    ("qaf_devices", "gain_mean", lambda value: value * 0.9899, WIRED),
    ("qaf_schematic_devices", "phase_error_deg", lambda value: value - 1.0, DEVICES),
], ids=["wired_phase", "wired_gain_mean", "devices_phase"])
def test_a_reference_past_its_limit_names_its_network(work, monkeypatch, capsys, name, key, change, label):
    monkeypatch.setattr(rfreference, "figures", shifted(name, key, change))
    assert cli.main(["check", str(sizing(work))]) == 1
    out = capsys.readouterr().out
    disagreements = [line for line in out.splitlines() if "DISAGREE" in line]
    assert disagreements == ["  DISAGREE: %s: ngspice against reference beyond 0.5 deg and 1 %% on %s" % (label, key)]
    assert out.splitlines()[-1] == "check: 0 of 1 sizing files agree"


def test_a_reference_just_inside_its_limit_agrees(work, monkeypatch, capsys):
    monkeypatch.setattr(rfreference, "figures", shifted("qaf_devices", "phase_error_deg", lambda value: value - 0.49))
    assert cli.main(["check", str(sizing(work))]) == 0
    assert "DISAGREE" not in capsys.readouterr().out


def test_a_doubled_capacitor_in_ngspice_alone_fails_the_wired_network(work, monkeypatch, capsys):
    real = batchrun.run_batch

    def doubled(network, rows, *args, **kwargs):
        return real(network, [dict(row, C_CP=2 * row["C_CP"]) for row in rows], *args, **kwargs)

    monkeypatch.setattr(batchrun, "run_batch", doubled)
    assert cli.main(["check", str(sizing(work))]) == 1
    disagreements = [line for line in capsys.readouterr().out.splitlines() if "DISAGREE" in line]
    assert len(disagreements) == 1 and disagreements[0].startswith("  DISAGREE: %s: " % WIRED)


def test_a_stated_figure_past_its_limit_fails(work, capsys):
    text = QAF.read_text().partition("[figures]\n")[2]
    stated = float(re.search(r"^phase_error_deg = (\S+)$", text, re.M).group(1))
    path = sizing(work, "phase_error_deg = %r" % stated, "phase_error_deg = %r" % (stated + 0.051))
    assert cli.main(["check", str(path)]) == 1
    assert re.search(r"^  DISAGREE: file's worst over \d+ corners: file against recomputed beyond 0.05 deg and 0.1 % "
                     r"on phase_error_deg$", capsys.readouterr().out, re.M)


def test_a_missing_sizing_fails(tmp_path, capsys):
    assert cli.main(["check", str(tmp_path / "none.sizing.toml")]) == 1
    assert "none.sizing.toml" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, word", [
    ("gain_mean = ", 'gain_mean = "high" # ', "figures.gain_mean"),
    ("gain_mean = ", "# gain_mean = ", "[figures] misses gain_mean"),
], ids=["word", "missing"])
def test_a_garbled_block_sizing_fails(tmp_path, capsys, old, new, word):
    path = sizing(tmp_path, old, new)
    assert cli.main(["check", str(path)]) == 1
    assert word in capsys.readouterr().err


def test_a_truncated_block_sizing_fails(tmp_path, capsys):
    path = tmp_path / "test_check_block.sizing.toml"
    path.write_text(QAF.read_text()[:400] + "\n[variables\n")
    assert cli.main(["check", str(path)]) == 1
    assert "not TOML" in capsys.readouterr().err
