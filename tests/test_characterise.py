# =============================================================================
# tests/test_characterise.py  grid refinement and searches
# =============================================================================
import math
from types import SimpleNamespace

import pytest

from faceff import characterise
from faceff.characterise import EDGES, MAX_POINTS, PinSweep, State


# -----------------------------------------------------------------------------
# Synthetic sweeps
# -----------------------------------------------------------------------------
class Surface(PinSweep):
    """PinSweep whose points come from a function in place of ngspice."""

    def __init__(self, function, states=1, merged=False):
        setup = SimpleNamespace(cell="test_cell", corner=SimpleNamespace(time_scale=1e-9))
        state_list = [State("A", "Y", (("B", index),), "negative_unate") for index in range(states)]
        super().__init__(setup, state_list, drives={}, runner=None, merged=merged)
        self.function = function

    def simulate(self, points):
        for index in range(len(self.states)):
            for edge in EDGES:
                for slew, load in points:
                    self.values[(index, edge, slew, load)] = self.function(index, edge, slew, load)


SLEWS = [0.01, 0.1, 0.2, 0.4, 0.8, 1.2, 1.5]
LOADS = [0.001, 0.01, 0.05, 0.1]


def bumped(base, bumps):
    """Flat surface with given offsets at given slews (midpoints)."""
    def function(index, edge, slew, load):
        offset = 0.0
        for where, size in bumps:
            if math.isclose(slew, where, rel_tol=0, abs_tol=1e-12):
                offset = size
        return (base + offset, base + offset)
    return function


def midpoint(i):
    return (SLEWS[i] + SLEWS[i + 1]) / 2


# -----------------------------------------------------------------------------
# Refinement rule (2% or 0.5 ps)
# -----------------------------------------------------------------------------
def test_interval_just_past_two_percent_gains_a_point():
    # 1 ns delays, so 2% (20 ps) is the binding limit
    past = 0.0205     # 2.01% of the 1.0205 ns midpoint
    inside = 0.0199   # 1.95% of 1.0199 ns
    sweep = Surface(bumped(1.0, [(midpoint(1), past), (midpoint(3), inside)]))
    result = sweep.run(list(SLEWS), list(LOADS))
    added = sorted(set(result.slews) - set(SLEWS))
    assert added == [midpoint(1)]
    assert result.loads == LOADS


def test_interval_just_past_half_picosecond_gains_a_point():
    # 10 ps delays, so 0.5 ps is the binding limit (2% would be 0.2 ps)
    past = 0.00051
    inside = 0.00049
    sweep = Surface(bumped(0.010, [(midpoint(0), inside), (midpoint(4), past)]))
    result = sweep.run(list(SLEWS), list(LOADS))
    added = sorted(set(result.slews) - set(SLEWS))
    assert added == [midpoint(4)]


def test_transition_alone_can_add_a_point():
    def function(index, edge, slew, load):
        transition = 0.5 + (0.011 if math.isclose(slew, midpoint(2)) else 0.0)
        return (0.5, transition)
    result = Surface(function).run(list(SLEWS), list(LOADS))
    assert sorted(set(result.slews) - set(SLEWS)) == [midpoint(2)]


def test_refinement_stops_at_seventeen_points():
    def function(index, edge, slew, load):
        value = math.exp(6 * slew) * math.exp(40 * load)
        return (value, value)
    result = Surface(function).run(list(SLEWS), list(LOADS))
    assert len(result.slews) == MAX_POINTS
    assert len(result.loads) == MAX_POINTS
    # still missing at the cap, so the final error is reported, not hidden
    assert max(result.error[(0, edge)][0] for edge in EDGES) > 0


@pytest.mark.parametrize("worse", [0, 1])
def test_full_axis_takes_the_worst_interval_first(worse):
    sweep = Surface(lambda *args: (1.0, 1.0))
    axis = [float(k) for k in range(MAX_POINTS - 1)]
    misses = [0.5] * (len(axis) - 1)
    misses[3] = 3.0 if worse == 0 else 2.0
    misses[9] = 2.0 if worse == 0 else 3.0
    chosen = sweep._choose(axis, misses)
    expected = 3 if worse == 0 else 9
    assert chosen == [(axis[expected] + axis[expected + 1]) / 2]


# -----------------------------------------------------------------------------
# Merged hd surface
# -----------------------------------------------------------------------------
def test_merged_surface_refines_where_the_slowest_state_changes():
    # each state is a plane in slew (exact under linear interpolation), but the
    # slowest of the two bends where they cross, so only the merged check misses
    def function(index, edge, slew, load):
        value = 0.2 + 0.5 * slew if index == 0 else 0.8 - 0.5 * slew
        return (value, 0.3)
    plain = Surface(function, states=2, merged=False).run(list(SLEWS), list(LOADS))
    merged = Surface(function, states=2, merged=True).run(list(SLEWS), list(LOADS))
    assert plain.slews == SLEWS
    assert len(merged.slews) > len(SLEWS)


# -----------------------------------------------------------------------------
# Final error figure
# -----------------------------------------------------------------------------
def test_final_error_is_the_worst_midpoint_against_five_percent():
    bump = 0.06
    sweep = Surface(bumped(1.0, [(midpoint(5), bump)]))
    load_midpoints = [(a + b) / 2 for a, b in zip(LOADS, LOADS[1:])]
    sweep.simulate({(s, c) for s in SLEWS + [midpoint(i) for i in range(6)] for c in LOADS})
    sweep.simulate({(s, c) for s in SLEWS for c in load_midpoints})
    ratio, percent, picoseconds = sweep._final_error(0, "rise", SLEWS, LOADS)
    assert percent == pytest.approx(100 * bump / 1.06)
    assert picoseconds == pytest.approx(bump * 1000)
    assert ratio == pytest.approx((bump / 1.06) / 0.05)
