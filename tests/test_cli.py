from boa_phase import cli


def test_an_unknown_topology_stops_with_a_message(tmp_path, capsys):
    assert cli.main(["netlist", "nosuch", "--out", str(tmp_path / "x.spice")]) == 1
    assert "nosuch" in capsys.readouterr().err
    assert not (tmp_path / "x.spice").exists()


def test_netlist_and_schematic_are_written(tmp_path):
    assert cli.main(["netlist", "hybrid", "--out", str(tmp_path / "hybrid.spice")]) == 0
    assert ".subckt hybrid inp inn ip in qp qn" in (tmp_path / "hybrid.spice").read_text()
    assert cli.main(["schematic", "hybrid", "--out", str(tmp_path / "hybrid.sch")]) == 0
    assert (tmp_path / "hybrid.sch").read_text().startswith("v {xschem")
