from pathlib import Path

import pytest

from boa_phase.network import figures
from boa_phase.search import problem
from boa_phase.studies import robustness

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / robustness.CASES


@pytest.mark.parametrize("size_ok, sweep_ok, written, word", [
    (True, True, [], "both meet"),
    (True, False, [], "size meets the limits with margin, the sweep does not"),
    (False, True, [], "MISS: the sweep meets"),
    (False, False, ["designs/x.sizing.toml"], "MISS: neither meets the limits, and the failed size left designs/x"),
    (False, False, [], "size fails with the point that misses least and writes nothing"),
])
def test_the_verdict_of_each_outcome(size_ok, sweep_ok, written, word):
    assert word in robustness.verdict(size_ok, sweep_ok, written)


def test_the_problems_hold_two_bands_two_loads_and_two_touchstone_loads():
    cases = [problem.load(path) for path in sorted(CASES.glob("*.toml"))]
    other_bands = [c for c in cases if (c.freqs[0], c.freqs[-1]) != (17e9, 22e9)]
    other_loads = [c for c in cases if c.capacitance not in (None, 90e-15)]
    touchstone = {c.port for c in cases if c.touchstone}
    assert len(other_bands) >= 2 and len(other_loads) >= 2 and touchstone == {"pin", "differential"}
    assert any(not figures.on_grid(c.freqs, figures.CENTRE).size for c in other_bands)
    for case in cases:
        assert case.topology.name == "ring_hybrid" and case.evaluations >= 2000
