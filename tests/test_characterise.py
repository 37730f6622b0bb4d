import math

import pytest

from boa_phase.network import spice
from boa_phase.studies import characterise

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
OMEGA = 2 * math.pi * 19.5e9


def hand_spiral_150p():
    """L, R and Q of spiral_150p (w 8 um, s 2.1 um, d 66 um, 1 turn), as arithmetic written out here."""
    # Mohan, octagon: d_out = 66 + 2*8 = 82 um, d_avg = 74 um, fill = 16/148
    fill = 16 / 148
    spiral = MU0 * 74e-6 * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)
    # two leads 35 um long, 8 um by 3 um, 10.1 um apart, opposite currents
    own = 2e-7 * 35e-6 * (math.log(70 / 11) + 0.5 + 0.2235 * 11 / 35)
    ratio = 35 / 10.1
    mutual = 2e-7 * 35e-6 * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    inductance = spiral + 2 * (own - mutual)
    # TopMetal2 path: ring of 8 tan(22.5 deg) 74 um, less the 10.1 um gap, plus both leads
    squares = (8 * math.tan(math.pi / 8) * 74 - 10.1 + 70) / 8
    depth = math.sqrt(0.011 * 3e-6 / (math.pi * 19.5e9 * MU0))
    resistance = 0.011 * squares * (3e-6 / depth) / (1 - math.exp(-3e-6 / depth))
    return inductance, resistance, OMEGA * inductance / resistance


def hand_shunt_150p():
    """Shunt capacitance at one pin of spiral_150p at 19.5 GHz, in fF, from the kit's Magic coefficients."""
    # TopMetal2 path of 305.1 um, 8 um wide. The leads face each other for 31 + 8 um,
    # and those two edges couple to each other rather than to the substrate.
    length = 8 * math.tan(math.pi / 8) * 74 - 10.1 + 70
    area, edge = 8 * length, 2 * length - 2 * 39
    cox = (3.233 * area + 31.175 * edge) * 1e-18 / 2
    # substrate under the plate and a 31.175/3.233 um strip beyond each free edge,
    # 50 ohm cm over 50 um, half of it at each pin
    footprint = (area + edge * 31.175 / 3.233) * 1e-12 / 2
    csi = footprint * 11.9 * EPS0 / 50e-6
    rsi = 0.5 * 50e-6 / footprint
    branch = 1 / (1 / (1j * OMEGA * cox) + 1 / (1 / rsi + 1j * OMEGA * csi))
    return branch.imag / OMEGA * 1e15


def hand_rc_test():
    """rppd w 6 um l 2 um (260 ohm/sq body, 35 ohm um heads each), cap_cmim 10 um by 10 um."""
    resistance = 260 * 2 / (6 + 0.006) + 2 * 35 / 6
    capacitance = 1.5e-15 * 10 * 10 + 0.04e-15 * 2 * (10 + 10)
    return resistance, capacitance


@pytest.fixture(scope="module", params=["schematic", "extracted"])
def figures(request, tmp_path_factory):
    return characterise.measure(request.param, tmp_path_factory.mktemp(request.param))


def test_spiral_inductance_matches_the_formula(figures):
    inductance, _, _ = hand_spiral_150p()
    assert figures["spiral_150p_l_ph"] == pytest.approx(inductance * 1e12, rel=0.02)


def test_spiral_resistance_and_q(figures):
    _, resistance, quality = hand_spiral_150p()
    assert figures["spiral_150p_r_ohm"] == pytest.approx(resistance, rel=0.05)
    # the substrate costs a little Q, so the bench may read lower, never higher
    assert quality * 0.95 < figures["spiral_150p_q"] <= quality * 1.001


def test_rppd_and_cap_cmim(figures):
    resistance, capacitance = hand_rc_test()
    assert figures["rppd_r_ohm"] == pytest.approx(resistance, rel=0.02)
    assert figures["cmim_c_ff"] == pytest.approx(capacitance * 1e15, rel=0.02)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return characterise.measure("schematic", tmp_path_factory.mktemp("schematic_shunt"))


@pytest.mark.parametrize("pin", ["ca", "cb"])
def test_shunt_capacitance_matches_the_kit_coefficients(schematic, pin):
    assert schematic["spiral_150p_%s_ff" % pin] == pytest.approx(hand_shunt_150p(), rel=0.10)


def test_shunt_capacitance_is_read_at_both_pins(figures):
    for cell in ("spiral_150p", "spiral_500p"):
        for pin in ("ca", "cb"):
            assert figures["%s_%s_ff" % (cell, pin)] > 0


def test_the_table_holds_the_shunt_capacitance():
    results = {view: {name: 1.0 for name, *_ in characterise.FIGURES} for view in characterise.VIEWS}
    text = characterise.table(results)
    assert "| spiral_150p | shunt C at LA (fF) |" in text
    assert "| spiral_500p | shunt C at LB (fF) |" in text


def test_the_larger_spiral_reads_larger(figures):
    assert figures["spiral_500p_l_ph"] > 2.5 * figures["spiral_150p_l_ph"]
    assert figures["spiral_500p_r_ohm"] > figures["spiral_150p_r_ohm"]


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    views = {"schematic": dict(characterise.VIEWS["schematic"], rc_test=tmp_path / "none.spice")}
    monkeypatch.setattr(characterise, "VIEWS", views)
    with pytest.raises(spice.SpiceError, match="none.spice"):
        characterise.measure("schematic", tmp_path / "run")


def test_a_failing_deck_raises(tmp_path):
    deck = "broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match=str(tmp_path / "run")):
        spice.run(deck, tmp_path / "run")


@pytest.mark.parametrize("output, message", [
    ("", "printed 0 times"),
    ("l = 1\nl = 2\n", "printed 2 times"),
    ("l = abc\n", "not a number"),
    ("l = nan\n", "not finite"),
    ("l = inf\n", "not finite"),
])
def test_bad_prints_fail(output, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.printed(output, ["l"])


def test_prints_are_read():
    assert spice.printed("x\nl = 1.5e-10\nq = 3\n", ["l", "q"]) == {"l": 1.5e-10, "q": 3.0}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return characterise.measure("extracted", tmp_path_factory.mktemp("extracted_shunt"))


@pytest.mark.parametrize("cell", ["spiral_150p", "spiral_500p"])
@pytest.mark.parametrize("pin", ["ca", "cb"])
def test_the_extracted_shunt_capacitance_is_within_10_percent_of_the_schematic(schematic, extracted, cell, pin):
    key = "%s_%s_ff" % (cell, pin)
    assert extracted[key] == pytest.approx(schematic[key], rel=0.10)


# Magic's spiral alone beside the model

def alone_values(la, lb, pair, cox=10e-15, cs=2e-15):
    return dict(magic_la=la, magic_lb=lb, magic_pair=pair, cox=cox, cs=cs)


def test_apart_just_inside_and_just_past_the_share():
    assert characterise.apart(alone_values(10.99e-15, 9.01e-15, 2.19e-15)) == []
    assert characterise.apart(alone_values(11.01e-15, 10e-15, 2e-15)) == ["Cox at LA"]
    assert characterise.apart(alone_values(10e-15, 8.99e-15, 2e-15)) == ["Cox at LB"]
    assert characterise.apart(alone_values(10e-15, 10e-15, 2.21e-15)) == ["Cs"]


def test_apart_takes_each_side_in_both_orders():
    assert characterise.apart(alone_values(12e-15, 10e-15, 2e-15)) == ["Cox at LA"]
    assert characterise.apart(alone_values(10e-15, 12e-15, 2e-15)) == ["Cox at LB"]


def test_apart_refuses_a_model_without_capacitance():
    assert characterise.apart(alone_values(10e-15, 10e-15, 2e-15, cs=0.0)) == ["Cs"]
    assert "Cs" in characterise.apart(alone_values(10e-15, 10e-15, float("nan")))


def test_spiral_geometry_reads_our_extraction(tmp_path):
    (tmp_path / "spirals.txt").write_text("L1 qaf_LN_pcell w=11.2u s=2.1u d=59.18u nr_r=1\n"
                                          "L2 qaf_LP_pcell w=6.3u s=2.1u d=77.89u nr_r=2\n")
    w, s, d, turns = characterise.spiral_geometry(tmp_path, "L2")
    assert (w, s, d, turns) == pytest.approx((6.3e-6, 2.1e-6, 77.89e-6, 2))


def test_spiral_geometry_fails_on_a_garbled_missing_or_unknown_spiral(tmp_path):
    with pytest.raises(spice.SpiceError, match="spirals.txt"):
        characterise.spiral_geometry(tmp_path, "L1")
    (tmp_path / "spirals.txt").write_text("L1 qaf_LN_pcell w=11.2u s=2.1u\n")
    with pytest.raises(spice.SpiceError, match="unreadable"):
        characterise.spiral_geometry(tmp_path, "L1")
    (tmp_path / "spirals.txt").write_text("L1 qaf_LN_pcell w=11.2u s=2.1u d=59.18u nr_r=1\n")
    with pytest.raises(spice.SpiceError, match="no spiral L2"):
        characterise.spiral_geometry(tmp_path, "L2")


def test_alone_fails_without_magic_extraction(tmp_path):
    (tmp_path / "spirals.txt").write_text("L1 qaf_LN_pcell w=11.2u s=2.1u d=59.18u nr_r=1\n")
    with pytest.raises(spice.SpiceError):
        characterise.alone(tmp_path, "L1")


def test_pending_state_asks_for_a_row_while_apart_and_its_removal_once_met(tmp_path):
    pending = tmp_path / "pending"
    apart_rows = [(("qaf", "L2", None), alone_values(25e-15, 27e-15, 14.9e-15, cox=19.3e-15, cs=9e-15))]
    close_rows = [(("qaf", "L2", None), alone_values(10e-15, 10e-15, 2e-15))]
    pending.write_text("boa:other   a row\n")
    assert "holds no row" in characterise.pending_state(pending, apart_rows)
    assert characterise.pending_state(pending, close_rows) is None
    pending.write_text("%s   the difference\n" % characterise.PENDING_ROW)
    assert characterise.pending_state(pending, apart_rows) is None
    assert "must leave" in characterise.pending_state(pending, close_rows)
    assert "No such file" in characterise.pending_state(tmp_path / "missing", close_rows)
