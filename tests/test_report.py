from boa_phase.qaf import block, report

INSIDE = dict(R=180.0, Raux=30.0, C1=9e-13, C2=1.3e-13, L1_w=8.0, L1_d=70.0, L1_turns=2.0, L2_w=8.0, L2_d=40.0,
              L2_turns=1.0)


def test_no_variable_near_a_bound():
    assert report.bounds_sentence(INSIDE) == "No search variable lies within 1 % of a bound of the search."


def test_variables_just_inside_one_percent_of_a_bound_are_named_and_just_past_are_not():
    values = dict(INSIDE, Raux=20.0 * 1.0099, L2_w=16.0 * 0.9899)
    assert report.bounds_sentence(values) == "Search variables within 1 % of a bound of the search: Raux."
    values = dict(INSIDE, Raux=20.0 * 1.011, C2=1e-12 * 0.995)
    assert report.bounds_sentence(values) == "Search variables within 1 % of a bound of the search: C2."
    # the turns are whole and never named, at a bound or not
    assert "turns" not in report.bounds_sentence(dict(INSIDE, L1_turns=1.0))
    assert [name for name, *_ in block.VARIABLES][:2] == ["R", "Raux"]
