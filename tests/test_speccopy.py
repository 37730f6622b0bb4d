from pathlib import Path

from boa_phase.sg13g2 import devices, speccopy

ROOT = Path(__file__).resolve().parents[1]
LOCKED = ROOT / "signoff" / "qaf.limits.toml"


def test_the_package_copy_is_the_locked_file_after_its_header():
    lines = speccopy.COPY.read_text().splitlines()
    assert lines[0] == (speccopy.HEADER % "signoff/qaf.limits.toml").rstrip("\n")
    assert lines[1:] == LOCKED.read_text().splitlines()


def test_the_header_says_what_made_the_copy():
    first = speccopy.COPY.read_text().splitlines()[0]
    for words in ("Generated", "signoff/qaf.limits.toml", "python -m boa_phase.sg13g2.speccopy", "Do not edit"):
        assert words in first


def test_the_devices_read_the_package_copy():
    assert devices.LIMITS == speccopy.COPY
    assert devices.corners() == devices.corners(LOCKED)


def test_the_generator_writes_the_committed_copy(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "copy.toml"
    assert speccopy.main(["--out", str(out)]) == 0
    assert out.read_text() == speccopy.COPY.read_text()


def test_a_missing_or_garbled_source_writes_nothing(tmp_path, capsys):
    no_typical = tmp_path / "no_typical.toml"
    no_typical.write_text("[[corner]]\nname = 'hot'\ntemp = 125\nres = 'wcs'\n")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 'typical'\n")
    out = tmp_path / "copy.toml"
    for source, words in ((tmp_path / "none.toml", "cannot read the file"), (garbled, "not TOML"),
                          (no_typical, "exactly one typical corner")):
        assert speccopy.main(["--source", str(source), "--out", str(out)]) == 1
        assert words in capsys.readouterr().err
        assert not out.exists()
