import math
import os
import pathlib
import re
import subprocess

import pytest

from boa_phase.network import spice
from boa_phase.sg13g2 import inductor, spiral_estimate

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "sg13g2_spiral.lib"
BUILD = ROOT / "build" / "test_inductor"

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# spiral_150p
W, S, D, TURNS = 8e-6, 2.1e-6, 66e-6, 1


def test_mohan_term_by_hand():
    d_in, d_out = 66e-6, 66e-6 + 2 * 8e-6
    d_avg = (d_out + d_in) / 2
    rho = (d_out - d_in) / (d_out + d_in)
    hand = MU0 * d_avg * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho ** 2)
    assert inductor.element_values(W, S, D, TURNS).ls_spiral == pytest.approx(hand, rel=1e-3, abs=0)


def test_total_inductance_by_hand():
    d_avg, rho = 74e-6, 16 / 148
    spiral = MU0 * d_avg * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho ** 2)

    # leads: 31 um from the pin edge to the ring, plus half a width to its centre line
    length, pitch, width, thickness = 35e-6, 10.1e-6, 8e-6, 3e-6
    self_part = 2e-7 * length * (math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)
    mutual = 2e-7 * length * (math.log(length / pitch + math.sqrt(1 + (length / pitch) ** 2))
                              - math.sqrt(1 + (pitch / length) ** 2) + pitch / length)
    hand = spiral + 2 * (self_part - mutual)
    assert inductor.element_values(W, S, D, TURNS).ls == pytest.approx(hand, rel=0.02, abs=0)


def test_dc_resistance_by_hand():
    # ring centre line 74 um across the flats, less the gap between the lead centres, plus both leads
    length = 8 * 74 * math.tan(math.pi / 8) - 10.1 + 2 * 35
    hand = 0.011 * length / 8
    assert inductor.element_values(W, S, D, TURNS).rs_dc == pytest.approx(hand, rel=0.05)


# Magic's coefficients of the kit, TopMetal2 and TopMetal1: aF/um2 and aF/um to substrate,
# and coefficient / (gap + offset) aF per um of facing edge
TM2_AREA, TM2_EDGE, TM2_SIDE, TM2_OFFSET = 3.233, 31.175, 227.323, 1.893
TM1_AREA, TM1_EDGE, TM1_SIDE, TM1_OFFSET = 5.649, 37.383, 162.172, 0.343
# TopMetal1 to TopMetal2 through 2.8 um of oxide, aF/um2
OVERLAP = 12.965


def hand_cox_150p():
    # This replaced a hand value from the plate area through the oxide stack alone
    # (1.9 fF a side), which left out the edges that Magic's coefficients add.
    # One TopMetal2 path: ring and leads as in test_dc_resistance_by_hand. The leads
    # face each other across s from the pin edge to the top of the ring (31 + w), and
    # those two edges give their fringe to Cs, not to the substrate.
    length = 8 * 74 * math.tan(math.pi / 8) - 10.1 + 2 * 35
    area = 8 * length
    edge = 2 * length - 2 * (31 + 8)
    return (TM2_AREA * area + TM2_EDGE * edge) * 1e-18 / 2


def hand_cs_150p():
    return 39 * TM2_SIDE / (2.1 + TM2_OFFSET) * 1e-18


def hand_500p(spiral):
    """Cox and Cs of spiral_500p (w 6 um, s 2.1 um, d 60 um, 2 turns) from the model's path
    lengths and the facing lengths that KLayout measured on the PCell's polygons."""
    tm2, tm1 = spiral.length_tm2 * 1e6, spiral.length_tm1 * 1e6
    leads, ends, turns = 45.1, 6.0, 224.15
    cox = (TM2_AREA * (6 * tm2 - 3 * 36) + TM2_EDGE * (2 * tm2 - 2 * (ends + turns))
           + TM1_AREA * 6 * tm1 + TM1_EDGE * (2 * tm1 - 2 * leads)) * 1e-18 / 2
    # adjacent turns see half the voltage, so a quarter of the energy
    cs = (TM1_SIDE / (2.1 + TM1_OFFSET) * leads + TM2_SIDE / (2.1 + TM2_OFFSET) * (ends + turns / 4)
          + OVERLAP * 3 * 36) * 1e-18
    return cox, cs


def test_oxide_capacitance_by_hand():
    assert inductor.element_values(W, S, D, TURNS).cox == pytest.approx(hand_cox_150p(), rel=0.02, abs=0)


def test_one_turn_coupling_by_hand():
    assert inductor.element_values(W, S, D, TURNS).cs == pytest.approx(hand_cs_150p(), rel=0.01, abs=0)


def test_two_turns_by_hand():
    spiral = inductor.element_values(6e-6, 2.1e-6, 60e-6, 2)
    cox, cs = hand_500p(spiral)
    assert spiral.cox == pytest.approx(cox, rel=0.02, abs=0)
    assert spiral.cs == pytest.approx(cs, rel=0.02, abs=0)


def test_substrate_follows_the_oxide_footprint():
    for args in [(W, S, D, TURNS), (6e-6, 2.1e-6, 60e-6, 2)]:
        spiral = inductor.element_values(*args)
        # the substrate's own time constant, rho eps_si
        assert spiral.rsi * spiral.csi == pytest.approx(0.5 * 11.9 * EPS0, rel=1e-9, abs=0)
    # spiral_150p: each edge adds a strip 31.175/3.233 um wide
    length = 8 * 74 * math.tan(math.pi / 8) - 10.1 + 2 * 35
    footprint = (8 * length + (2 * length - 78) * TM2_EDGE / TM2_AREA) * 1e-12
    spiral = inductor.element_values(W, S, D, TURNS)
    assert spiral.csi == pytest.approx(footprint / 2 * 11.9 * EPS0 / 50e-6, rel=0.02, abs=0)


COEFFICIENTS = ["TM2_AREA_CAP", "TM2_EDGE_CAP", "TM1_AREA_CAP", "TM1_EDGE_CAP", "TM2_SIDEWALL", "TM1_SIDEWALL"]


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("name", COEFFICIENTS)
def test_a_wrong_coefficient_misses_the_hand_values(monkeypatch, name, factor):
    monkeypatch.setattr(inductor, name, getattr(inductor, name) * factor)
    one = inductor.element_values(W, S, D, TURNS)
    two = inductor.element_values(6e-6, 2.1e-6, 60e-6, 2)
    cox, cs = hand_500p(two)
    agree = [one.cox == pytest.approx(hand_cox_150p(), rel=0.02, abs=0),
             one.cs == pytest.approx(hand_cs_150p(), rel=0.01, abs=0),
             two.cox == pytest.approx(cox, rel=0.02, abs=0),
             two.cs == pytest.approx(cs, rel=0.02, abs=0)]
    assert not all(agree)


# facing lengths on the PCell's own polygons

FACING_SCRIPT = '''import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev") is None:
    raise SystemExit("SG13_dev is not loaded")
for entry in cells.split(";"):
    w, s, d, turns = entry.split(",")
    cell = layout.create_cell("inductor2", "SG13_dev", {"w": w + "u", "s": s + "u", "d": d + "u", "nr_r": int(turns)})
    for name, layer in (("tm2", 134), ("tm1", 126)):
        region = pya.Region(cell.begin_shapes_rec(layout.layer(layer, 0))).merged()
        pairs = region.space_check(int(round((float(s) + 0.2) / layout.dbu)), False, pya.Region.Projection, None, None, None)
        print("facing|%s|%s|%.4f" % (entry, name, sum(pair.first.length() for pair in pairs.each()) * layout.dbu))
'''

FACING_CELLS = [(8, 2.1, 66, 1), (2, 2.1, 15.48, 1), (6, 2.1, 60, 2), (12, 4, 200, 2),
                (10, 3, 170, 3), (5, 2.5, 120, 4), (4, 2.1, 150, 5), (3, 2.1, 90, 6)]


def pcell_facing():
    """Same-metal edge length facing a neighbour at most s + 0.2 um away, per cell and metal, in um."""
    folder = BUILD / "facing"
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "facing.py"
    script.write_text(FACING_SCRIPT)
    # The kit's PCell library writes preprocessed modules under the temporary folder by
    # fixed names, so two KLayout runs at once can break each other. Each run gets its own.
    private = folder / "tmp"
    private.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(private))
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    cells = ";".join("%g,%g,%g,%d" % cell for cell in FACING_CELLS)
    result = subprocess.run(["klayout", "-zz", "-rd", "cells=" + cells, "-r", str(script)],
                            capture_output=True, text=True, env=environment, timeout=300)
    (folder / "klayout.log").write_text(result.stdout + result.stderr)
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("facing|"):
            _, entry, metal, length = line.split("|")
            found[(entry, metal)] = float(length)
    if result.returncode != 0 or len(found) != 2 * len(FACING_CELLS):
        raise RuntimeError("KLayout did not measure every cell (see %s)" % (folder / "klayout.log"))
    return found


def test_facing_lengths_match_the_pcell():
    found = pcell_facing()
    for w, s, d, turns in FACING_CELLS:
        entry = "%g,%g,%g,%d" % (w, s, d, turns)
        spiral = inductor.element_values(w * 1e-6, s * 1e-6, d * 1e-6, turns)
        tm2 = (spiral.end_facing_tm2 + spiral.turn_facing) * 1e6
        assert tm2 == pytest.approx(found[(entry, "tm2")], rel=1e-3, abs=0), entry
        if turns <= 2:
            assert spiral.end_facing_tm1 * 1e6 == pytest.approx(found[(entry, "tm1")], rel=1e-3, abs=0), entry
        else:
            # each crossover at the bottom ends beside both leads for w, which the model leaves out
            assert spiral.end_facing_tm1 == 0
            assert found[(entry, "tm1")] == pytest.approx(2 * w * ((turns - 1) // 2), rel=1e-3, abs=0), entry


def test_skin_factor_raises_resistance():
    spiral = inductor.element_values(W, S, D, TURNS)
    assert 4.0 < spiral.rs / spiral.rs_dc < 5.0


# range

# minimum inner diameters from the kit's inductor_minD, evaluated in KLayout
D_MIN = {(8e-6, 2.1e-6, 1): 43.73e-6, (2e-6, 2.1e-6, 1): 14.76e-6,
         (6e-6, 2.1e-6, 2): 58.82e-6, (6e-6, 2.1e-6, 3): 97.82e-6}


@pytest.mark.parametrize("w, s, d, turns, word", [
    (1.99e-6, 2.1e-6, 66e-6, 1, "w=1.99u"),
    (8e-6, 2.09e-6, 66e-6, 1, "s=2.09u"),
    (8e-6, 2.1e-6, 43.72e-6, 1, "d=43.72u"),
    (6e-6, 2.1e-6, 58.81e-6, 2, "d=58.81u"),
    (6e-6, 2.1e-6, 97.81e-6, 3, "d=97.81u"),
    (8e-6, 2.1e-6, 66e-6, 0, "nr_r=0"),
])
def test_just_past_limit_fails(w, s, d, turns, word):
    with pytest.raises(ValueError, match=re.escape(word)):
        inductor.check_geometry(w, s, d, turns)


@pytest.mark.parametrize("w, s, turns", list(D_MIN))
def test_at_limit_passes(w, s, turns):
    inductor.check_geometry(w, s, D_MIN[(w, s, turns)], turns)
    assert inductor.minimum_diameter(w * 1e6, s * 1e6, turns) == pytest.approx(D_MIN[(w, s, turns)] * 1e6, abs=1e-9)


def test_minimum_width_and_space_pass():
    inductor.check_geometry(2e-6, 2.1e-6, 15.48e-6, 1)


# Each limit has a tolerance of 1e-6 um for the rounding of metres to um. Half of it
# below the minimum must pass and twice it must fail, so the tolerance is pinned to
# within a factor of two either way.
EDGES = {
    "w": ((2.0, 2.1, 66.0, 1), 0, "minimum width"),
    "s": ((8.0, 2.1, 66.0, 1), 1, "minimum spacing"),
    "d_1_turn": ((8.0, 2.1, 43.73, 1), 2, "minimum inner diameter"),
    "d_2_turns": ((6.0, 2.1, 58.82, 2), 2, "minimum inner diameter"),
    "d_3_turns": ((6.0, 2.1, 97.82, 3), 2, "minimum inner diameter"),
}


def below(edge, offset):
    """The geometry of an edge with one length offset um below its minimum, in metres."""
    values, index, _ = EDGES[edge]
    values = list(values)
    values[index] -= offset
    w, s, d, turns = values
    return w * 1e-6, s * 1e-6, d * 1e-6, turns


@pytest.mark.parametrize("offset", [0.0, 0.5e-6])
@pytest.mark.parametrize("edge", list(EDGES))
def test_within_the_tolerance_passes(edge, offset):
    inductor.check_geometry(*below(edge, offset))


@pytest.mark.parametrize("offset", [2e-6, 1e-3])
@pytest.mark.parametrize("edge", list(EDGES))
def test_past_the_tolerance_fails(edge, offset):
    with pytest.raises(ValueError, match=EDGES[edge][2]):
        inductor.check_geometry(*below(edge, offset))


@pytest.mark.parametrize("turns", [0, -1])
def test_fewer_than_one_turn_fails(turns):
    with pytest.raises(ValueError, match="nr_r=%d is below" % turns):
        inductor.check_geometry(8e-6, 2.1e-6, 66e-6, turns)


def test_the_diameter_limit_follows_the_turns():
    # 60u is enough for two turns of 6u but not for three
    inductor.check_geometry(6e-6, 2.1e-6, 60e-6, 2)
    with pytest.raises(ValueError, match="nr_r=3"):
        inductor.check_geometry(6e-6, 2.1e-6, 60e-6, 3)


@pytest.mark.parametrize("w, s, d, turns", [
    ("8u", S, D, TURNS),
    (W, S, -66e-6, TURNS),
    (-8e-6, S, D, TURNS),
    (W, math.nan, D, TURNS),
    (W, S, math.inf, TURNS),
    (None, S, D, TURNS),
    (W, S, D, 1.5),
    (W, S, D, "1"),
    (W, S, D, True),
])
def test_garbled_input_fails(w, s, d, turns):
    with pytest.raises(ValueError):
        inductor.element_values(w, s, d, turns)


# lEstim and rEstim as the PCell writes them

@pytest.mark.parametrize("text, unit, value", [
    ("33.303pH", "H", 33.303e-12),
    ("577.7m", "Ohm", 0.5777),
    ("1.5fH", "H", 1.5e-15),
    ("2.2nH", "H", 2.2e-9),
    ("4.7uH", "H", 4.7e-6),
    ("12mOhm", "Ohm", 12e-3),
    ("3.3k", "Ohm", 3300.0),
    ("50Ohm", "Ohm", 50.0),
    ("0.25", "Ohm", 0.25),
    ("1e-10H", "H", 1e-10),
    ("7", "", 7.0),
    (" 33.303pH\n", "H", 33.303e-12),
])
def test_engineering_values_are_read(text, unit, value):
    assert spiral_estimate.parse_engineering(text, unit) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, unit", [
    ("", "H"),
    ("pH", "H"),
    ("H", "H"),
    ("abc", "H"),
    ("1.2.3p", "H"),
    ("1.2.3pH", "H"),
    ("33.303pOhm", "H"),
    ("577.7mH", "Ohm"),
    ("1pp", "H"),
    ("1_000p", "H"),
    ("\u0663\u0663p", "H"),
    ("nanpH", "H"),
    ("NaN", "Ohm"),
    ("infk", "Ohm"),
    ("-infp", "H"),
    (None, "H"),
    (33.303e-12, "H"),
])
def test_garbled_engineering_values_fail(text, unit):
    with pytest.raises(ValueError):
        spiral_estimate.parse_engineering(text, unit)


def test_postsim_must_be_0_or_1():
    with pytest.raises(ValueError):
        inductor.element_values(W, S, D, TURNS, postsim=2)


# ngspice

def run_ngspice(name, lines):
    """Run a deck with the model included; return the printed scalars. Any failure raises."""
    deck = "\n".join(["* %s" % name, ".include %s" % LIBRARY] + lines + [".end", ""])
    output = spice.run(deck, BUILD / name)
    trouble = [line for line in output.splitlines() if re.search(r"error|warning|singular|failed", line, re.I)]
    if trouble:
        raise RuntimeError("ngspice reported trouble in %s:\n%s" % (BUILD / name, "\n".join(trouble)))
    values = {match.group(1): float(match.group(2))
              for match in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}
    if not values:
        raise RuntimeError("ngspice printed no values in %s:\n%s" % (BUILD / name, output))
    return values


def impedance_deck(geometry, frequency, temperature=None):
    """Current of 1 A into LA, LB and sub at ground."""
    return ([".temp %g" % temperature] if temperature is not None else []) + [
        "xL1 la lb vss inductor2 %s" % geometry,
        "Iin 0 la dc 0 ac 1",
        "Vlb lb 0 0",
        "Vsub vss 0 0",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "ac lin 1 %g %g" % (frequency, frequency),
        "let zr = real(v(la))",
        "let zi = imag(v(la))",
        "let isub = mag(i(vsub))",
        "print zr",
        "print zi",
        "print isub",
        ".endc",
    ]


def test_ngspice_inductance_matches_python():
    frequency = 10e6
    values = run_ngspice("ls_150p", impedance_deck("w=8u s=2.1u d=66u nr_r=1", frequency))
    spiral = inductor.element_values(W, S, D, TURNS)
    assert values["zi"] / (2 * math.pi * frequency) == pytest.approx(spiral.ls, rel=1e-3, abs=0)
    assert values["zr"] == pytest.approx(spiral.rs, rel=1e-3)


@pytest.mark.parametrize("name, geometry, args", [
    ("default", "", (2e-6, 2.1e-6, 15.48e-6, 1)),
    ("150p", "w=8u s=2.1u d=66u nr_r=1", (8e-6, 2.1e-6, 66e-6, 1)),
    ("500p", "w=6u s=2.1u d=60u nr_r=2", (6e-6, 2.1e-6, 60e-6, 2)),
    ("3turns", "w=10u s=3u d=170u nr_r=3", (10e-6, 3e-6, 170e-6, 3)),
])
@pytest.mark.parametrize("frequency", [1e9, 19.5e9, 60e9])
def test_ngspice_network_matches_python(name, geometry, args, frequency):
    values = run_ngspice("network_%s_%g" % (name, frequency), impedance_deck(geometry, frequency))
    expected = inductor.input_impedance(inductor.element_values(*args), frequency)
    assert complex(values["zr"], values["zi"]) == pytest.approx(expected, rel=1e-6)


def test_postsim_keeps_cs_and_removes_the_substrate_branch():
    frequency = 50e9
    geometry = "w=6u s=2.1u d=60u nr_r=2"
    full = run_ngspice("postsim_0", impedance_deck(geometry, frequency))
    extracted = run_ngspice("postsim_1", impedance_deck(geometry + " postsim=1", frequency))
    spiral = inductor.element_values(6e-6, 2.1e-6, 60e-6, 2, postsim=1)
    schematic = inductor.element_values(6e-6, 2.1e-6, 60e-6, 2)
    assert full["isub"] > 1e-3
    assert extracted["isub"] == 0
    assert spiral.cox == spiral.csi == 0 and spiral.rsi == math.inf
    assert spiral.cs == schematic.cs > 5e-15
    # Rs and Ls in parallel with Cs, which moves the impedance well past the series branch alone
    parallel = 1 / (1 / inductor.series_impedance(spiral, frequency) + 2j * math.pi * frequency * spiral.cs)
    measured = complex(extracted["zr"], extracted["zi"])
    assert measured == pytest.approx(parallel, rel=1e-9)
    assert measured == pytest.approx(inductor.input_impedance(spiral, frequency), rel=1e-9)
    assert abs(measured / inductor.series_impedance(spiral, frequency) - 1) > 0.05


@pytest.mark.parametrize("geometry, check", [
    ("w=1.99u s=2.1u d=66u nr_r=1", "rcheck_w_min_2u"),
    ("w=8u s=2.09u d=66u nr_r=1", "rcheck_s_min_2u1"),
    ("w=8u s=2.1u d=43.72u nr_r=1", "rcheck_d_min"),
    ("w=8u s=2.1u d=66u nr_r=0", "rcheck_nr_r_whole_min_1"),
    ("w=8u s=2.1u d=66u nr_r=1 postsim=2", "rcheck_postsim_0_or_1"),
])
def test_library_refuses_out_of_range(geometry, check):
    with pytest.raises(RuntimeError, match=check):
        run_ngspice("range_" + check, impedance_deck(geometry, 1e9))


def test_library_accepts_limits():
    values = run_ngspice("range_limits", impedance_deck("w=2u s=2.1u d=14.76u nr_r=1", 1e9))
    assert values["zr"] > 0


def test_failing_deck_raises():
    with pytest.raises(RuntimeError):
        run_ngspice("broken", ["xL1 la lb vss no_such_inductor w=8u", "Iin 0 la dc 0 ac 1", "Vsub vss 0 0",
                               ".control", "set num_threads=1", "ac lin 1 1e9 1e9", "print v(la)", ".endc"])


def test_metal_temperature_coefficient_by_hand():
    # skin depth 0.655 um in 3 um of TopMetal2: x = 4.58, g = x exp(-x)/(1 - exp(-x)) = 0.0474
    x = 3e-6 / math.sqrt(0.011 * 3e-6 / (math.pi * 19.5e9 * MU0))
    g = x * math.exp(-x) / (1 - math.exp(-x))
    hand = 1 + 3800e-6 * (1 - (1 - g) / 2) * (125 - 27)
    hot = inductor.element_values(W, S, D, TURNS, temperature=125).rs
    cold = inductor.element_values(W, S, D, TURNS, temperature=-40).rs
    nominal = inductor.element_values(W, S, D, TURNS).rs
    assert hot / nominal == pytest.approx(hand, rel=1e-3)
    assert cold < nominal < hot


@pytest.mark.parametrize("temperature", [-40, 125])
def test_ngspice_follows_the_temperature(temperature):
    values = run_ngspice("temperature_%d" % temperature,
                         impedance_deck("w=6u s=2.1u d=60u nr_r=2", 10e6, temperature))
    spiral = inductor.element_values(6e-6, 2.1e-6, 60e-6, 2, temperature=temperature)
    assert values["zr"] == pytest.approx(spiral.rs, rel=1e-3)


@pytest.mark.parametrize("temperature", ["hot", float("nan"), True])
def test_garbled_temperature_fails(temperature):
    with pytest.raises(ValueError, match="temperature"):
        inductor.element_values(W, S, D, TURNS, temperature=temperature)


# the PCell's crossover via arrays against TV2.c (0.5 um of TopMetal1 round a TopVia2)

def test_crossover_enclosure_by_hand():
    # w 7.8: n = round(7.86/1.96 - 0.5) = 4 vias, 0.5 + (7.8 - 7.84 + 0.06)/2 - 0.02 = 0.49 um
    assert inductor.crossover_enclosure(7.8) == pytest.approx(0.49, abs=1e-9)
    # w 7.82 leaves exactly 0.5 um, 7.81 leaves 0.495 um
    assert inductor.crossover_enclosure(7.82) == pytest.approx(0.5, abs=1e-9)
    assert inductor.crossover_enclosure(7.81) == pytest.approx(0.495, abs=1e-9)
    # w 7.7 holds three vias: 0.5 + (7.7 - 5.88 + 0.06)/2 - 0.02 = 1.42 um
    assert inductor.crossover_enclosure(7.7) == pytest.approx(1.42, abs=1e-9)


def test_the_broken_widths_on_the_label_grid_are_those_the_kit_deck_flagged():
    # the scan of the PCell through the kit's DRC deck, 2 to 16 um in 0.1 um steps, flagged 7.8 and 11.7
    widths = [round(2.0 + 0.1 * step, 1) for step in range(141)]
    assert [w for w in widths if not inductor.crossover_clean(w, 2)] == [7.8, 11.7]
    assert [w for w in widths if not inductor.crossover_clean(w, 3)] == [7.8, 11.7]
    assert all(inductor.crossover_clean(w, 1) for w in widths)


def test_a_broken_crossover_width_is_refused_and_its_neighbours_pass():
    with pytest.raises(ValueError, match="TV2.c"):
        inductor.check_geometry(7.8e-6, 2.1e-6, 120e-6, 2)
    inductor.check_geometry(7.82e-6, 2.1e-6, 120e-6, 2)
    inductor.check_geometry(7.9e-6, 2.1e-6, 120e-6, 2)
    inductor.check_geometry(7.8e-6, 2.1e-6, 66e-6, 1)


# the first model, unchanged beside the fitted one: values of the model before the fitted set existed

@pytest.mark.parametrize("args, temperature, expected", [
    ((6.3e-6, 2.1e-6, 77.89e-6, 2), 27.0,
     (6.889388644209202e-10, 6.206166515890297, 1.8261189488771175, 8.992051997391973e-15, 1.9348203497809897e-14,
      1.1431581669346316e-14, 4608.497669874278)),
    ((8e-6, 2.1e-6, 66e-6, 1), 125.0,
     (1.6904361416869133e-10, 2.320972335065361, 0.4195323397716994, 2.2202847483095423e-15, 1.2241857116589344e-14,
      7.979345838813221e-15, 6602.3479305661385)),
    ((6e-6, 2.1e-6, 60e-6, 2), -40.0,
     (5.201669954168719e-10, 4.701190753026009, 1.6647314516749179, 7.925560202426969e-15, 1.5850802576327083e-14,
      None, None)),
])
@pytest.mark.parametrize("model", [{}, {"model": "first"}, {"model": inductor.FIRST}])
def test_the_first_model_keeps_every_value_bit_for_bit(args, temperature, expected, model):
    spiral = inductor.element_values(*args, temperature=temperature, **model)
    found = (spiral.ls, spiral.rs, spiral.rs_dc, spiral.cs, spiral.cox, spiral.csi, spiral.rsi)
    for value, pinned in zip(found, expected):
        if pinned is not None:
            assert value == pinned
