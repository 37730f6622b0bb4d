import math
from pathlib import Path

import numpy as np
import pytest

from boa_phase.network import batchrun, figures
from boa_phase.qaf import block
from boa_phase.search import optimize
from boa_phase.sg13g2 import devices, floorplan, inductor, partial

ROOT = Path(__file__).resolve().parents[1]
FREQS = figures.frequencies()
LOAD = 90e-15

# a point of the search variables, and a second one with every value moved
ONE = dict(R=280.0, Raux=26.0, C1=590e-15, C2=600e-15, L1_w=9.14, L1_d=36.97, L1_turns=2.0,
           L2_w=10.38, L2_d=73.18, L2_turns=1.0)
TWO = dict(R=120.0, Raux=40.0, C1=300e-15, C2=450e-15, L1_w=6.0, L1_d=60.0, L1_turns=1.0,
           L2_w=8.0, L2_d=50.0, L2_turns=2.0)


@pytest.fixture(scope="module")
def table():
    return devices.corner_table(ROOT / "build" / "tests" / "block" / "table")


@pytest.fixture(scope="module")
def pair(table):
    return block.build({name: [ONE[name], TWO[name]] for name in block.NAMES}, table)


def test_the_spirals_are_drawn_on_the_labels_grid():
    shared = block.geometry(dict(ONE, L1_w=9.14, L1_d=100.004, L2_d=1.0))
    w, s, d, turns = (array[0] for array in shared["L1"])
    assert (w, s, d, turns) == (pytest.approx(9.1), 2.1, pytest.approx(100.0), 2)
    # a diameter below the PCell's minimum grows to it
    least = inductor.minimum_diameter(10.4, 2.1, 1)
    assert shared["L2"][2][0] == pytest.approx(math.ceil(least / 0.01 - 1e-6) * 0.01)


def test_turns_are_rounded_and_held_to_one_to_three():
    shared = block.geometry({**{k: [v, v, v] for k, v in ONE.items()}, "L1_turns": [0.6, 2.4, 3.6]})
    assert list(shared["L1"][3]) == [1, 2, 3]


def test_resistors_and_capacitors_are_drawn_from_their_values(table):
    shared = block.geometry(ONE, table)
    w, l = (array[0] for array in shared["R"])
    assert devices.rppd_values(w, l, table)["r"][0, 0] == pytest.approx(280.0, rel=0.01)
    side = shared["C1"][0][0]
    assert shared["C1"][1][0] == side
    assert devices.cmim_values(side, side, table)["c"][0, 0] == pytest.approx(590e-15, rel=0.01)


def test_a_value_outside_the_devices_fails():
    with pytest.raises(ValueError):
        block.geometry(dict(ONE, C1=5e-12))


def test_chains_of_wires_are_joined_and_branches_kept():
    plan = floorplan.place(block.element_geometry(block.geometry(ONE), 0))
    wires = block.merged_wires(plan)
    parts = sorted(index for *_, joined in wires for index, _ in joined)
    assert parts == list(range(len(plan.wires)))
    lengths = {name: sum(plan.wires[i].length for i, _ in joined) for name, _, _, joined in wires}
    # each joined wire runs from a to b through its parts, end to end
    for name, a, b, joined in wires:
        ends = [a]
        for index, forward in joined:
            wire = plan.wires[index]
            assert (wire.start if forward else wire.end) == ends[-1]
            ends.append(wire.end if forward else wire.start)
        assert ends[-1] == b
    chain = [entry for entry in wires if len(entry[3]) > 1]
    assert chain and all(entry[1] not in plan.junctions or entry[2] not in plan.junctions for entry in chain)
    assert sum(lengths.values()) == pytest.approx(sum(wire.length for wire in plan.wires), rel=1e-12)


def test_the_network_holds_every_device_wire_and_the_coupling(pair):
    kinds = {}
    for element in pair.network.elements:
        kinds[element.kind] = kinds.get(element.kind, 0) + 1
    wires = len(pair.wires)
    # per spiral Rs, two Rsi; per rppd R; per cap_cmim series R; per wire R
    assert kinds["R"] == 2 * 3 + 4 + 2 + wires
    assert kinds["L"] == 2 + wires
    # every pair of inductors coupled, and one capacitor where the q1 wires cross
    assert kinds["K"] == (2 + wires) * (1 + wires) // 2
    assert "K_LP_LN" in {e.name for e in pair.network.elements}
    assert [e.name for e in pair.network.elements if e.name.startswith("CX")] == ["CX0"]
    for values in pair.values.values():
        assert values.shape == (2, len(pair.table.names))


def test_the_values_are_the_devices_and_the_floorplans(pair, table):
    w, l = (array[1] for array in pair.shared["Raux"])
    plans = pair.plans
    # the rppd and the via stacks at its two heads
    stacks = floorplan.terminal_stack_resistance(plans[1])
    heads = stacks["RAUXP.1"] + stacks["RAUXP.2"]
    assert 2.5 < heads < 4.0
    scale = table.column("stack_r_scale")
    assert scale[-1] == 1.25 and np.all(scale[:-1] == 1.0)
    assert pair.values["R_RAUXP"][1] == pytest.approx(devices.rppd_values(w, l, table)["r"][0] + heads * scale,
                                                      rel=1e-12)
    assert pair.area[1] == plans[1].area
    # the mutual inductance of the placed spirals, by the exact sum
    lp, ln = block.element_geometry(pair.shared, 1)["LP"], block.element_geometry(pair.shared, 1)["LN"]
    metres = lambda g: (g[0] * 1e-6, g[1] * 1e-6, g[2] * 1e-6, g[3])
    exact = partial.mutual_inductance(metres(lp), plans[1].spirals["LP"], metres(ln), plans[1].spirals["LN"])
    mutual = pair.values["K_LP_LN"][1, 0] * math.sqrt(pair.values["L_LP"][1, 0] * pair.values["L_LN"][1, 0])
    assert mutual == pytest.approx(exact, rel=0.01)
    assert abs(pair.k[1]) < 0.02


def test_the_nodal_solver_agrees_with_ngspice_at_every_corner(pair):
    rows = [{name: float(value[0, j]) for name, value in pair.values.items()} for j in range(len(pair.table.names))]
    voi, voq = batchrun.run_batch(pair.network, rows, FREQS, LOAD, ROOT / "build" / "tests" / "block" / "ngspice")
    simulated = figures.figures(FREQS, voi, voq)
    solved = block.corner_figures(pair, FREQS, LOAD)
    assert np.allclose(simulated["phase_error_deg"], solved["phase_error_deg"][0], rtol=0, atol=0.01)
    assert np.allclose(simulated["gain_mean"], solved["gain_mean"][0], rtol=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_worst_corner_of_each_figure(order):
    table = dict(phase_error_deg=np.array([[1.0, 3.0]])[:, ::order], gain_error=np.array([[0.2, 0.1]])[:, ::order],
                 gain_mean=np.array([[0.9, 0.8]])[:, ::order])
    assert {k: float(v[0]) for k, v in block.worst(table).items()} == dict(phase_error_deg=3.0, gain_error=0.2,
                                                                          gain_mean=0.8)


def test_the_faults_change_only_their_devices(pair):
    shorted = block.raux_shorted(pair)
    assert np.all(shorted["R_RAUXP"] == 1e-3) and np.all(shorted["R_RAUXN"] == 1e-3)
    assert shorted["R_RP"] is pair.values["R_RP"]
    halved = block.cmim_halved(pair, "CN")
    ratio = halved["C_CN"] / pair.values["C_CN"]
    assert np.all((ratio > 0.45) & (ratio < 0.55))
    assert halved["C_CP"] is pair.values["C_CP"]
    with pytest.raises(ValueError, match="no cap_cmim"):
        block.cmim_halved(pair, "RP")
    sums = block.partial_spirals(pair)
    w, s, d, n = (array[0] for array in pair.shared["L1"])
    assert sums["L_LP"][0, 0] == pytest.approx(partial.partial_inductance(w * 1e-6, s * 1e-6, d * 1e-6, int(n)),
                                               rel=1e-12)


def test_the_search_grid_keeps_the_ends_and_the_gain_frequency():
    grid = block.search_grid(FREQS, 19.5e9)
    assert grid[0] == FREQS[0] and grid[-1] == FREQS[-1] and 19.5e9 in grid
    other = figures.frequencies(24e9, 30e9, 61)
    assert 27e9 in block.search_grid(other, 27e9)


def test_the_problem_encodes_and_decodes_its_variables(table):
    problem = block.BlockProblem(table, block.search_grid(FREQS, 19.5e9), LOAD, 19.5e9,
                                 optimize.limit_constraints())
    x = problem.encode(ONE)
    back = problem.values(x)
    for name in block.NAMES:
        assert back[name][0] == pytest.approx(ONE[name], rel=1e-12)
    rows = problem.objectives(np.vstack([x, problem.encode(TWO)]))
    assert rows.shape == (2, 4) and problem.evaluated == 2
    assert np.all(rows[:, 3] > 0)


def test_a_point_agrees_with_the_kits_devices_at_typical(table):
    point = optimize.Point(ONE, {})
    evaluated = block.evaluate(point, table, FREQS, LOAD, 19.5e9)
    reference, kit = block.reference_check(evaluated, FREQS, LOAD, 19.5e9, ROOT / "build" / "tests" / "block" / "kit")
    assert block.differences(reference, kit, block.REFERENCE_PHASE, block.REFERENCE_RELATIVE) == []
    assert set(evaluated.faults) == {"raux_short", "cmim_halved_CP", "cmim_halved_CN", "partial_inductance"}


@pytest.mark.parametrize("change, word", [
    (dict(phase_error_deg=1.051), ["phase_error_deg"]),
    (dict(phase_error_deg=1.049), []),
    (dict(gain_mean=0.8 * 1.00101), ["gain_mean"]),
    (dict(gain_error=0.1 * 0.99899), ["gain_error"]),
])
def test_differences_just_inside_and_past(change, word):
    base = dict(phase_error_deg=1.0, gain_error=0.1, gain_mean=0.8)
    assert block.differences(dict(base, **change), base, 0.05, 1e-3) == word


def test_a_sizing_reads_back_and_a_garbled_one_fails(table, tmp_path):
    point = optimize.Point(ONE, {})
    evaluated = block.evaluate(point, table, FREQS, LOAD, 19.5e9)
    problem = optimize.sizing_problem("sg13g2", FREQS, 19.5e9, dict(capacitance=LOAD))
    path = tmp_path / "qaf.sizing.toml"
    block.write_sizing(evaluated, path, "boa-phase size", problem)
    record, variables, stated, corners = block.read_sizing(path)
    assert record == problem and variables == pytest.approx(ONE)
    assert stated["phase_error_deg"] == evaluated.worst["phase_error_deg"]
    assert set(corners) == set(table.names)
    from boa_phase.network import schematic
    assert schematic.read_sizing(path).geometry["L1"]["nr_r"] == 2
    path.write_text(path.read_text().replace("[variables]", "[other]"))
    with pytest.raises(ValueError, match="variables is missing"):
        block.read_sizing(path)


def test_a_width_that_breaks_the_crossover_vias_moves_up_one_step():
    variables = dict(R=[180.0, 180.0], Raux=[22.0, 22.0], C1=[9e-13, 9e-13], C2=[1.3e-13, 1.3e-13],
                     L1_w=[7.76, 7.76], L1_d=[80.0, 80.0], L1_turns=[2, 1], L2_w=[11.66, 7.9], L2_d=[90.0, 90.0],
                     L2_turns=[3, 2])
    shared = block.geometry(variables)
    # two turns at 7.8 and three at 11.7 move up; one turn has no crossover and keeps 7.8
    assert list(shared["L1"][0]) == [7.9, 7.8]
    assert list(shared["L2"][0]) == [11.8, 7.9]


def test_a_candidate_whose_stacks_cannot_be_drawn_takes_an_area_past_the_limit(table, monkeypatch):
    real = floorplan.terminal_stack_resistance
    calls = []

    def second_fails(plan):
        calls.append(plan)
        if len(calls) == 2:
            raise ValueError("via6 area holds no cut")
        return real(plan)

    monkeypatch.setattr(floorplan, "terminal_stack_resistance", second_fails)
    found = block.build({name: [ONE[name], TWO[name]] for name in block.NAMES}, table)
    assert found.area[1] == block.UNDRAWABLE_AREA and found.area[0] < block.AREA_LIMIT


def test_wire_segments_are_in_metres_with_the_stacks_vertical(pair):
    plan = pair.plans[0]
    stacks = {stack.node: stack for stack in floorplan.via_stacks(plan)}
    pieces, owner = block.wire_segments(plan, pair.wires, stacks)
    # every piece lies within the stack's 12 um below TopMetal2, in metres
    assert np.all(np.abs(pieces.start[:, 2]) < 12e-6) and np.all(np.abs(pieces.end[:, 2]) < 12e-6)
    # the wire that ends on RAUXP.1 runs down its stack to Metal2 last, with the stack's top box as section
    number = [n for n, (name, a, b, _) in enumerate(pair.wires) if b == "RAUXP.1" or a == "RAUXP.1"][0]
    name, a, b, _ = pair.wires[number]
    mine = np.flatnonzero(owner == number)
    last = mine[-1] if b == "RAUXP.1" else mine[0]
    start, end = pieces.start[last], pieces.end[last]
    assert start[0] == end[0] and start[1] == end[1]
    low, high = sorted((start[2], end[2]))
    assert low == pytest.approx(block.METAL_DEPTH["metal2"] * 1e-6) and high == pytest.approx(0.0)
    top = [box for layer, box in stacks["RAUXP.1"].shapes if layer == "metal7"][0]
    assert pieces.width[last] == pytest.approx((top[2] - top[0]) * 1e-6)
    # down the stack from the wire at b, up it to the wire at a
    assert (end[2] < start[2]) == (b == "RAUXP.1")
    # without stacks no piece is vertical but the vias where a wire changes metal
    bare, _ = block.wire_segments(plan, pair.wires)
    assert len(bare.layer) < len(pieces.layer)


def test_the_junction_vias_are_in_the_wire_that_runs_through_them(pair, table):
    plan = pair.plans[0]
    junctions = floorplan.junction_stack_resistance(plan)
    assert set(junctions) >= {"q1_p.v1", "q1_p.v2"}
    # four TopVia2 of 1.1 ohm in each landing
    assert junctions["q1_p.v1"] == pytest.approx(1.1 / 4, rel=1e-12)
    # q1_p's wire from LP through the crossing holds both landings beyond its metal
    number = [n for n, (name, *_rest) in enumerate(pair.wires) if name == "q1_p.1"][0]
    tag = block._node("q1_p.1")
    metal = sum(devices.wire_values([plan.wires[i].length], [plan.wires[i].width], plan.wires[i].layer,
                                    table)["r"][0] for i, _ in pair.wires[number][3])
    scale = table.column("stack_r_scale")
    assert pair.values["RW_" + tag][0] == pytest.approx(metal + (junctions["q1_p.v1"] + junctions["q1_p.v2"]) * scale,
                                                        rel=1e-9)
