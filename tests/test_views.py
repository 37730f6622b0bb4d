from pathlib import Path

import pytest

from boa_phase.network import spice
from boa_phase.studies import views

ROOT = Path(__file__).resolve().parents[1]


def figures(phase, gain_error, gain_mean):
    return dict(phase_error_deg=phase, gain_error=gain_error, gain_mean=gain_mean)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_agreement_holds_at_its_limits_and_not_past_them(sign):
    extracted = figures(2.0, 0.15, 0.80)
    assert views.agreement(figures(2.0 + sign * 0.49, 0.15 + sign * 0.019, 0.80 + sign * 0.019), extracted) == []
    assert views.agreement(figures(2.0 + sign * 0.51, 0.15, 0.80), extracted) == ["phase_error_deg"]
    assert views.agreement(figures(2.0, 0.15 + sign * 0.021, 0.80), extracted) == ["gain_error"]
    assert views.agreement(figures(2.0, 0.15, 0.80 + sign * 0.021), extracted) == ["gain_mean"]
    # the same pair the other way round
    assert views.agreement(extracted, figures(2.0 + sign * 0.51, 0.15, 0.80)) == ["phase_error_deg"]


def test_a_missing_netlist_or_sizing_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no netlist"):
        views.netlist_view(tmp_path / "none.spice", folder=tmp_path)
    assert views.main([str(tmp_path / "none.spice"), "--sizing", str(ROOT / "designs" / "qaf.sizing.toml")]) == 1
    garbled = tmp_path / "garbled.sizing.toml"
    garbled.write_text("topology = [\n")
    assert views.main([str(ROOT / "netlist" / "qaf.spice"), "--sizing", str(garbled)]) == 1


def test_the_devices_without_wires_agree_with_the_schematic_in_ngspice(tmp_path):
    # two simulations of one network: mna on the device equivalents and ngspice on the kit's devices
    _, bare = views.sizing_views(ROOT / "designs" / "qaf.sizing.toml", tmp_path)
    schematic = views.netlist_view(ROOT / "netlist" / "qaf.spice", tmp_path)
    assert bare["phase_error_deg"] == pytest.approx(schematic["phase_error_deg"], abs=0.1)
    assert bare["gain_error"] == pytest.approx(schematic["gain_error"], abs=0.002)
    assert bare["gain_mean"] == pytest.approx(schematic["gain_mean"], rel=0.002)


PEX = ROOT / "build" / "pex"


def built(name):
    path = PEX / name
    if not path.exists():
        pytest.fail("%s is missing: make pex builds it" % path.relative_to(ROOT))
    return path


def test_the_first_step_is_the_sizing_in_ngspice_as_in_mna(tmp_path):
    # the sizing's network written out and run on the bench, against the nodal solver of the sizing
    wired, _ = views.sizing_views(ROOT / "designs" / "qaf.sizing.toml", tmp_path)
    stepped = views.steps(ROOT / "designs" / "qaf.sizing.toml", built("qaf_wired.spice"), built("qaf_drawn.json"),
                          tmp_path)
    assert [name for name, _ in stepped][0] == "the sizing's network" and len(stepped) == 5
    first = stepped[0][1]
    assert first["phase_error_deg"] == pytest.approx(wired["phase_error_deg"], abs=0.01)
    assert first["gain_error"] == pytest.approx(wired["gain_error"], abs=1e-4)
    assert first["gain_mean"] == pytest.approx(wired["gain_mean"], rel=1e-4)


def test_the_steps_fail_on_a_garbled_drawn_file_or_a_netlist_without_magic(tmp_path):
    garbled = tmp_path / "drawn.json"
    garbled.write_text("{\"inductors\": [")
    with pytest.raises(ValueError):
        views.steps(ROOT / "designs" / "qaf.sizing.toml", built("qaf_wired.spice"), garbled, tmp_path)
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt qaf inp inn ip in qp qn vss\nR1 inp inn 1\n.ends qaf\n")
    with pytest.raises(ValueError, match="no capacitor"):
        views.steps(ROOT / "designs" / "qaf.sizing.toml", bare, built("qaf_drawn.json"), tmp_path)
