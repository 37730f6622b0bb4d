import os
import pathlib
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from boa_phase import schematic, topology
from boa_phase.topology import Element

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "test_schematic"

# netlist.sh reads the log the same way, because xschem exits 0 on a missing symbol
LOG_PROBLEM = re.compile(r"error|not found|unable to|can ?not|missing", re.I)


def values_of(design):
    return topology.example_values(design)


def netlist(schematic_file, folder):
    """xschem's netlist of the file as in netlist.sh, with a HOME of its own under build/."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    name = schematic_file.stem
    result = subprocess.run(
        ["xschem", "-q", "-x", "-r", "-n", "-s", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
         "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0",
         "-o", str(folder), "-N", name + ".spice", str(schematic_file)],
        cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / "xschem.log").write_text(log)
    assert result.returncode == 0, log
    assert not LOG_PROBLEM.search(log), log
    output = folder / (name + ".spice")
    assert output.is_file() and output.stat().st_size, "xschem wrote no netlist"
    return output.read_text()


def parse(text, name):
    """The port list and the elements {name: (kind, {a, b}, value)} of the one subcircuit."""
    ports, elements, ends = None, {}, 0
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            assert ports is None, "a second .subckt"
            assert words[1] == name
            ports = words[2:]
        elif words[0].lower() == ".ends":
            ends += 1
        else:
            assert ports is not None and not ends, "a line outside the subcircuit: %s" % line
            assert len(words) == 4, "not a two-terminal element with a value: %s" % line
            assert words[0] not in elements
            elements[words[0]] = (words[0][0].upper(), frozenset(words[1:3]), float(words[3]))
    assert ends == 1
    return ports, elements


@pytest.mark.parametrize("name", list(topology.TOPOLOGIES))
def test_the_schematic_netlists_to_the_topology(name):
    design = topology.get(name)
    values = values_of(design)
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    written = schematic.write(design, values, name, folder / (name + ".sch"))
    text = netlist(written, folder)
    assert not re.search(r"(^|\s)m\s*=", text, re.I | re.M)
    ports, elements = parse(text, name)

    assert ports == ["inp", "inn", "ip", "in", "qp", "qn"]
    assert set(elements) == {element.name for element in design.elements}
    for element in design.elements:
        kind, nodes, value = elements[element.name]
        assert (kind, nodes) == (element.kind, frozenset((element.a, element.b))), element.name
        assert value == pytest.approx(values[element.value], rel=1e-9, abs=0), element.name


def test_the_drawing_uses_labels_and_no_wires(tmp_path):
    design = topology.get("hybrid")
    text = schematic.write(design, design.published, "hybrid", tmp_path).read_text()
    assert not re.search(r"^N ", text, re.M)
    assert text.count("{devices/lab_pin.sym}") == 2 * len(design.elements)
    assert text.count("{devices/iopin.sym}") == 6
    positions = re.findall(r"^C \{devices/(?:res|ind|capa)\.sym\} (-?\d+) (-?\d+) ", text, re.M)
    assert len(set(positions)) == len(design.elements)


def test_an_unknown_kind_writes_nothing(tmp_path):
    design = topology.get("symmetric")
    elements = design.elements + (Element("XQp", "Q", "ip", "qp", "R"),)
    target = tmp_path / "garbled.sch"
    with pytest.raises(ValueError, match="unknown kind"):
        schematic.write(replace(design, elements=elements), topology.symmetric_values(), "garbled", target)
    assert not target.exists()


@pytest.mark.parametrize("values, word", [
    (dict(R=72.0, C=170e-15), "missing"),
    (dict(R=72.0, C=170e-15, L=150e-12, Rs=5.0), "unknown"),
    (dict(R=-72.0, C=170e-15, L=150e-12), "positive"),
    (dict(R=[72.0, 80.0], C=170e-15, L=150e-12), "single"),
])
def test_refused_values_write_nothing(tmp_path, values, word):
    target = tmp_path / "symmetric.sch"
    with pytest.raises(ValueError, match=word):
        schematic.write(topology.get("symmetric"), values, "symmetric", target)
    assert not target.exists()


def test_a_file_named_unlike_the_subcircuit_is_refused(tmp_path):
    with pytest.raises(ValueError, match="names the subcircuit after the file"):
        schematic.write(topology.get("symmetric"), topology.symmetric_values(), "symmetric", tmp_path / "other.sch")
    assert not list(tmp_path.iterdir())
