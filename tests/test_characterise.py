# =============================================================================
# tests/test_characterise.py  grid refinement and searches
# =============================================================================
import math
import re
from types import SimpleNamespace

import pytest

from faceff.library import characterise, spice
from faceff.library.characterise import EDGES, MAX_POINTS, MAX_STEPS, Drive, PinSweep, State
from faceff.errors import CharacterisationError, RunError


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
    assert max(result.error[(0, edge)][0] for edge in EDGES) > 1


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


@pytest.mark.parametrize("axis", ["slews", "loads"])
@pytest.mark.parametrize("count", [MAX_POINTS, MAX_POINTS + 1])
def test_grid_past_max_points_fails(axis, count):
    grid = {"slews": list(SLEWS), "loads": list(LOADS)}
    grid[axis] = [0.01 * (k + 1) for k in range(count)]
    sweep = Surface(lambda *args: (1.0, 1.0))
    if count > MAX_POINTS:
        with pytest.raises(CharacterisationError,
                           match=rf"test_cell A: {count} {axis} is more than MAX_POINTS"):
            sweep.run(**grid)
    else:
        assert getattr(sweep.run(**grid), axis) == grid[axis]


@pytest.mark.parametrize("rounds", [2, 1])
def test_refinement_past_its_rounds_fails(monkeypatch, rounds):
    # one split, then a round that finds nothing more to split
    monkeypatch.setattr(characterise, "REFINE_ROUNDS", rounds)
    sweep = Surface(bumped(1.0, [(midpoint(1), 0.0205)]))
    if rounds == 2:
        assert sweep.run(list(SLEWS), list(LOADS)).rounds == 2
    else:
        with pytest.raises(CharacterisationError, match=r"test_cell A: .* REFINE_ROUNDS \(1\)"):
            sweep.run(list(SLEWS), list(LOADS))


# -----------------------------------------------------------------------------
# Axis ends
# -----------------------------------------------------------------------------
class Flat(PinSweep):
    def simulate(self, points):
        for index in range(len(self.states)):
            for edge in EDGES:
                for point in points:
                    self.values[(index, edge, *point)] = (1.0, 1.0)


def swept_pin(monkeypatch):
    monkeypatch.setattr(characterise, "max_capacitance",
                        lambda setup, states, runner: (0.048, {(0, edge): None for edge in EDGES}))
    monkeypatch.setattr(characterise, "pin_capacitance", lambda setup, states, runner: {})
    monkeypatch.setattr(characterise, "PinSweep", Flat)
    corner = SimpleNamespace(time_scale=1e-9, cap_scale=1e-12,
                             header=SimpleNamespace(default_max_transition=1.5))
    setup = SimpleNamespace(cell="cell", corner=corner, states=[State("A", "Y", (), "negative_unate")])
    return characterise.characterise_cell(setup, runner=None, merged=False).pins[0]


def test_last_index_2_is_max_capacitance(monkeypatch):
    assert swept_pin(monkeypatch).loads[-1] == 0.048


def test_last_index_1_is_default_max_transition(monkeypatch):
    assert swept_pin(monkeypatch).slews[-1] == 1.5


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
    assert ("negative_unate", "rise") in merged.error
    assert ("negative_unate", "rise") not in plain.error


@pytest.mark.parametrize("slowest", [0, 1])
def test_merged_surface_keeps_the_bump_of_the_slowest_state(slowest):
    # the slower state alone has a bump, at one slew midpoint
    def function(index, edge, slew, load):
        if index != slowest:
            return (1.0, 1.0)
        bump = 0.1 if math.isclose(slew, midpoint(2)) else 0.0
        return (1.5 + bump, 1.5 + bump)
    result = Surface(function, states=2, merged=True).run(list(SLEWS), list(LOADS))
    merged = result.error[("negative_unate", "rise")]
    assert merged[0] > 0.5
    assert merged == result.error[(slowest, "rise")]


# -----------------------------------------------------------------------------
# Final error figure
# -----------------------------------------------------------------------------
def test_final_error_is_the_worst_midpoint_against_five_percent():
    bump = 0.06
    sweep = Surface(bumped(1.0, [(midpoint(5), bump)]))
    load_midpoints = [(a + b) / 2 for a, b in zip(LOADS, LOADS[1:])]
    sweep.simulate({(s, c) for s in SLEWS + [midpoint(i) for i in range(6)] for c in LOADS})
    sweep.simulate({(s, c) for s in SLEWS for c in load_midpoints})
    ratio, percent, picoseconds = sweep._final_error(lambda s, c: sweep.values[(0, "rise", s, c)], SLEWS, LOADS)
    assert percent == pytest.approx(100 * bump / 1.06)
    assert picoseconds == pytest.approx(bump * 1000)
    assert ratio == pytest.approx((bump / 1.06) / 0.05)


def final_error(function):
    """Final error of state 0, rise, on SLEWS by LOADS."""
    sweep = Surface(function)
    slew_midpoints = [midpoint(i) for i in range(len(SLEWS) - 1)]
    load_midpoints = [(a + b) / 2 for a, b in zip(LOADS, LOADS[1:])]
    sweep.simulate({(s, c) for s in SLEWS + slew_midpoints for c in LOADS})
    sweep.simulate({(s, c) for s in SLEWS for c in load_midpoints})
    return sweep._final_error(lambda s, c: sweep.values[(0, "rise", s, c)], SLEWS, LOADS)


def test_final_error_sees_a_miss_between_two_loads():
    def function(index, edge, slew, load):
        bump = 0.06 if math.isclose(load, (LOADS[1] + LOADS[2]) / 2) else 0.0
        return (1.0 + bump, 1.0)
    _, percent, picoseconds = final_error(function)
    assert percent == pytest.approx(100 * 0.06 / 1.06)
    assert picoseconds == pytest.approx(60.0)


def test_final_error_sees_a_miss_in_the_transition_alone():
    def function(index, edge, slew, load):
        bump = 0.07 if math.isclose(slew, midpoint(3)) else 0.0
        return (1.0, 1.0 + bump)
    _, percent, picoseconds = final_error(function)
    assert percent == pytest.approx(100 * 0.07 / 1.07)
    assert picoseconds == pytest.approx(70.0)


# -----------------------------------------------------------------------------
# Searches and measures with a stand-in runner
# -----------------------------------------------------------------------------
class Canned:
    """Runner stand-in returning fixed measures."""

    def __init__(self, results):
        self.results = results

    def run(self, deck):
        return self.results

    def run_all(self, decks, label=""):
        return list(self.results)


def corner(vdd=1.8):
    return SimpleNamespace(vdd=vdd, derate=0.75, time_scale=1e-9, cap_scale=1e-12)


def two_states():
    return [State("B1", "Y", (("A1", 0), ("A2", 0)), "negative_unate"),
            State("B1", "Y", (("A1", 1), ("A2", 0)), "negative_unate")]


def search_result(loads, found=1):
    result = {}
    for index, pair in enumerate(loads):
        for edge, load in zip(EDGES, pair):
            result[f"s{index}{edge[0]}"] = {"load": load, "transition": 1.1e-9,
                                            "found": found, "count": 4}
    return result


@pytest.mark.parametrize("order", [0, 1])
def test_max_capacitance_is_the_least_over_states_and_edges(monkeypatch, order):
    monkeypatch.setattr(characterise, "maxcap_deck", lambda setup, states: None)
    setup = SimpleNamespace(cell="cell", corner=corner())
    loads = [(60e-15, 48e-15), (52e-15, 75e-15)]
    if order:
        loads.reverse()
    value, drives = characterise.max_capacitance(setup, two_states(), Canned(search_result(loads)))
    assert value == pytest.approx(0.048)
    assert drives[(order, "fall")].seconds_per_farad == pytest.approx(1.1e-9 / 48e-15)


def test_max_capacitance_search_that_did_not_converge_fails(monkeypatch):
    monkeypatch.setattr(characterise, "maxcap_deck", lambda setup, states: None)
    setup = SimpleNamespace(cell="cell", corner=corner())
    runner = Canned(search_result([(60e-15, 48e-15), (52e-15, 75e-15)], found=0))
    with pytest.raises(CharacterisationError, match="did not converge"):
        characterise.max_capacitance(setup, two_states(), runner)


def test_max_capacitance_search_with_no_load_fails(monkeypatch):
    monkeypatch.setattr(characterise, "maxcap_deck", lambda setup, states: None)
    setup = SimpleNamespace(cell="cell", corner=corner())
    runner = Canned(search_result([(60e-15, 0.0), (52e-15, 75e-15)]))
    with pytest.raises(CharacterisationError, match="gave"):
        characterise.max_capacitance(setup, two_states(), runner)


def charge_result(rise, fall, final_rise=0.0, final_fall=1.8):
    # negative unate: a rising input ends with the output low
    return {"cr": {"charge": -rise * 1.8, "final": final_rise},
            "cf": {"charge": fall * 1.8, "final": final_fall}}


@pytest.mark.parametrize("order", [0, 1])
def test_pin_capacitance_is_the_largest_over_states(monkeypatch, order):
    monkeypatch.setattr(characterise, "pincap_decks", lambda setup, states: [None, None])
    setup = SimpleNamespace(cell="cell", corner=corner())
    results = [charge_result(2.1e-15, 1.7e-15), charge_result(1.9e-15, 2.3e-15)]
    states = two_states()
    if order:
        results.reverse()
        states.reverse()
    capacitance = characterise.pin_capacitance(setup, states, Canned(results))["B1"]
    assert capacitance.rise == pytest.approx(0.0021)
    assert capacitance.fall == pytest.approx(0.0023)
    assert capacitance.mean == pytest.approx(0.0022)
    assert capacitance.states[states[order].label] == pytest.approx(
        {"rise": 0.0021, "fall": 0.0017})


def test_pin_capacitance_run_whose_output_did_not_switch_fails(monkeypatch):
    monkeypatch.setattr(characterise, "pincap_decks", lambda setup, states: [None, None])
    setup = SimpleNamespace(cell="cell", corner=corner())
    results = [charge_result(2.1e-15, 1.7e-15), charge_result(1.9e-15, 2.3e-15, final_rise=1.7)]
    with pytest.raises(CharacterisationError, match="did not switch"):
        characterise.pin_capacitance(setup, two_states(), Canned(results))


@pytest.mark.parametrize("edge_in, charge", [("rise", 1e-18), ("fall", -1e-18),
                                             ("rise", 0.0), ("fall", 0.0)])
def test_charge_of_the_wrong_sign_fails(edge_in, charge):
    with pytest.raises(CharacterisationError, match="not a charge into the pin"):
        characterise.charge_capacitance(corner(), edge_in, charge, "B1")


@pytest.mark.parametrize("edge_in, charge", [("rise", -1e-18), ("fall", 1e-18)])
def test_charge_just_into_the_pin_is_a_capacitance(edge_in, charge):
    value = characterise.charge_capacitance(corner(), edge_in, charge, "B1")
    assert value == pytest.approx(1e-18 / 1.8 / 1e-12)


@pytest.mark.parametrize("edge, final, good", [
    ("rise", 1.8 * 0.951, True), ("rise", 1.8 * 0.949, False),
    ("fall", 1.8 * 0.049, True), ("fall", 1.8 * 0.051, False)])
def test_point_must_settle_within_five_percent(edge, final, good):
    setup = SimpleNamespace(corner=corner())
    first, second = (1.0e-10, 1.6e-10) if edge == "rise" else (1.0e-10, 1.6e-10)
    values = {"delay": 5e-11, "first": first, "second": second, "final": final}
    if good:
        delay, transition = characterise.measured(setup, edge, values, "point")
        assert delay == pytest.approx(0.05)
        assert transition == pytest.approx(0.06 / 0.75)
    else:
        with pytest.raises(CharacterisationError, match="did not settle"):
            characterise.measured(setup, edge, values, "point")


def test_point_with_reversed_crossings_fails():
    setup = SimpleNamespace(corner=corner())
    values = {"delay": 5e-11, "first": 1.6e-10, "second": 1.0e-10, "final": 1.8}
    with pytest.raises(CharacterisationError, match="not positive"):
        characterise.measured(setup, "rise", values, "point")


@pytest.mark.parametrize("gap", [0.0, 1e-16])
def test_transition_must_be_above_zero(gap):
    setup = SimpleNamespace(corner=corner())
    values = {"delay": 5e-11, "first": 1.0e-10, "second": 1.0e-10 + gap, "final": 1.8}
    if gap:
        transition = characterise.measured(setup, "rise", values, "point")[1]
        assert transition == pytest.approx(gap / 0.75 / 1e-9, rel=1e-3)
    else:
        with pytest.raises(CharacterisationError, match="point: transition 0 is not positive"):
            characterise.measured(setup, "rise", values, "point")


@pytest.mark.parametrize("order", [0, 1])
def test_final_error_takes_the_larger_of_two_misses(order):
    bumps = [(midpoint(1), 0.03), (midpoint(4), 0.07)]
    if order:
        bumps.reverse()
    sweep = Surface(bumped(1.0, bumps))
    load_midpoints = [(a + b) / 2 for a, b in zip(LOADS, LOADS[1:])]
    sweep.simulate({(s, c) for s in SLEWS + [midpoint(i) for i in range(6)] for c in LOADS})
    sweep.simulate({(s, c) for s in SLEWS for c in load_midpoints})
    _, percent, _ = sweep._final_error(lambda s, c: sweep.values[(0, "fall", s, c)], SLEWS, LOADS)
    assert percent == pytest.approx(100 * 0.07 / 1.07)


# -----------------------------------------------------------------------------
# Decks of a switch and resistor cell
# -----------------------------------------------------------------------------
SWITCH_CELL = """.subckt switch_rc a y vgnd vnb vpb vpwr
bsw x vgnd v = v(vpwr) * (1 + tanh(50 * (v(a) - v(vpwr) / 2))) / 2
rout x y {resistance}
.ends
"""


def switch_setup(folder, resistance):
    """Positive unate cell whose output edge is R C, behind a sharp switch at half supply."""
    models = folder / "models.lib"
    models.write_text(".lib tt\n.endl tt\n")
    netlist = folder / "switch_rc.spice"
    netlist.write_text(SWITCH_CELL.format(resistance=resistance))
    header = SimpleNamespace(slew_derate_from_library=1.0, time_scale=1e-9,
                             capacitance_scale=1e-12, default_max_transition=1.5)
    for edge in EDGES:
        for name, percent in (("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0),
                              ("input_threshold", 50.0), ("output_threshold", 50.0)):
            setattr(header, f"{name}_pct_{edge}", percent)
    corner = characterise.Corner(library="switch", name="tt", header=header, model_file=models,
                                 section="tt", vdd=1.8, temp=25.0)
    return characterise.CellSetup(corner=corner, cell="switch_rc", netlist=netlist,
                                  ports=["A", "Y", "VGND", "VNB", "VPB", "VPWR"], inputs=["A"],
                                  states=[State("A", "Y", (), "positive_unate")])


def test_max_capacitance_search_ramps_at_the_slowest_table_slew(tmp_path):
    setup = switch_setup(tmp_path, 20e3)
    deck = characterise.maxcap_deck(setup, setup.states)
    ramps = [line.split() for line in deck.text.splitlines() if line.startswith("alter @v_a[pwl]")]
    assert len(ramps) == 2

    # 1.5 ns between 20% and 80%, so 2.5 ns rail to rail
    for words in ramps:
        assert float(words[8]) - float(words[6]) == pytest.approx(2.5e-9, rel=1e-6)


@pytest.mark.parametrize("runs", [1, 4])
@pytest.mark.parametrize("steps", [MAX_STEPS, MAX_STEPS + 1])
def test_run_past_max_steps_fails(runs, steps):
    # binary fractions keep stop over step exact
    step = 2.0 ** -40
    stop = steps * step / 4 ** (runs - 1)
    if steps > MAX_STEPS:
        with pytest.raises(CharacterisationError, match=rf"point: .* {steps} steps, more than MAX_STEPS"):
            characterise.check_steps("point", stop, step, runs)
    else:
        characterise.check_steps("point", stop, step, runs)


@pytest.mark.parametrize("kind, name", [
    ("arc", "switch_rc A-Y fall point p0 at slew 0.01, load 0.01"),
    ("maxcap", "switch_rc A-Y rise max_capacitance search"),
    ("pincap", "switch_rc A-Y rise capacitance run")])
def test_deck_with_a_run_past_max_steps_fails(tmp_path, monkeypatch, kind, name):
    setup = switch_setup(tmp_path, 20e3)
    write = {
        "arc": lambda: characterise.arc_decks(setup, setup.states[0], "fall", [(0.01, 0.01)],
                                              Drive(0.0)),
        "maxcap": lambda: characterise.maxcap_deck(setup, setup.states),
        "pincap": lambda: characterise.pincap_decks(setup, setup.states),
    }[kind]
    write()
    monkeypatch.setattr(characterise, "MAX_STEPS", 1000)
    with pytest.raises(CharacterisationError, match=re.escape(name)):
        write()


# -----------------------------------------------------------------------------
# Run bounds in ngspice
# -----------------------------------------------------------------------------
@pytest.mark.ngspice
@pytest.mark.parametrize("runs", [4, 3])
def test_point_past_its_settle_runs_fails(tmp_path, monkeypatch, runs):
    # 3 ns R C settles by 9 ns, in the fourth run (0.23, 0.91, 3.6, then 14.5 ns)
    monkeypatch.setattr(characterise, "SETTLE_RUNS", runs)
    setup = switch_setup(tmp_path, 300e3)
    deck = characterise.arc_decks(setup, setup.states[0], "rise", [(0.01, 0.01)], Drive(0.0))[0]
    runner = spice.Runner(tmp_path / "build", progress=False)
    if runs == 4:
        values = runner.run(deck)["p0"]
        transition = characterise.measured(setup, "rise", values, "p0")[1]
        assert transition == pytest.approx(3.0 * math.log(4), rel=0.02)
    else:
        with pytest.raises(RunError, match=r"switch_rc\.A-Y\.rise\.0: .* p0 did not settle in 3 runs"):
            runner.run(deck)


@pytest.mark.ngspice
@pytest.mark.parametrize("count", [3, 2])
def test_search_past_its_count_fails(tmp_path, monkeypatch, count):
    # a linear cell: two loads, then the secant load hits the target
    monkeypatch.setattr(characterise, "SEARCH_COUNT", count)
    setup = switch_setup(tmp_path, 20e3)
    runner = spice.Runner(tmp_path / "build", progress=False)
    if count == 3:
        max_cap, _ = characterise.max_capacitance(setup, setup.states, runner)
        assert max_cap == pytest.approx(1.5e-9 / math.log(4) / 20e3 / 1e-12, rel=0.01)
    else:
        with pytest.raises(CharacterisationError,
                           match=r"switch_rc A-Y rise: .* within SEARCH_COUNT \(2\)"):
            characterise.max_capacitance(setup, setup.states, runner)


@pytest.mark.ngspice
@pytest.mark.parametrize("runs", [2, 1])
def test_search_past_its_settle_runs_fails(tmp_path, monkeypatch, runs):
    # at 100 fF the 4 ns R C settles by 13.3 ns, in the second run (10.2, then 40.8 ns)
    monkeypatch.setattr(characterise, "SETTLE_RUNS", runs)
    setup = switch_setup(tmp_path, 40e3)
    runner = spice.Runner(tmp_path / "build", progress=False)
    if runs == 2:
        max_cap, _ = characterise.max_capacitance(setup, setup.states, runner)
        assert max_cap == pytest.approx(1.5e-9 / math.log(4) / 40e3 / 1e-12, rel=0.01)
    else:
        with pytest.raises(RunError, match=r"switch_rc\.maxcap: .* s0r did not settle in 1 runs"):
            characterise.max_capacitance(setup, setup.states, runner)


# -----------------------------------------------------------------------------
# Three-state states
# -----------------------------------------------------------------------------
def three_state(timing_type, value):
    sense = "negative_unate" if "enable" in timing_type else "positive_unate"
    return State("TE_B", "Z", (("A", value),), sense, timing_type=timing_type)


ENABLE_RISE = three_state("three_state_enable_rise", 1)
ENABLE_FALL = three_state("three_state_enable_fall", 0)
DISABLE_RISE = three_state("three_state_disable_rise", 0)
DISABLE_FALL = three_state("three_state_disable_fall", 1)


def test_three_state_states_have_one_edge_and_their_own_label():
    states = [ENABLE_RISE, ENABLE_FALL, DISABLE_RISE, DISABLE_FALL]
    assert [state.edges for state in states] == [("rise",), ("fall",), ("rise",), ("fall",)]
    assert [state.kind for state in states] == ["enable", "enable", "disable", "disable"]
    assert [state.label for state in states] == [
        "TE_B-Z@A1_enable_rise", "TE_B-Z@A0_enable_fall",
        "TE_B-Z@A0_disable_rise", "TE_B-Z@A1_disable_fall"]

    # the control pin falls to enable and rises to release, whichever way Z moves
    assert [characterise.input_edge(state, state.edges[0]) for state in states] == [
        "fall", "fall", "rise", "rise"]
    plain = State("A", "Z", (("TE_B", 0),), "positive_unate")
    assert plain.edges == EDGES and plain.label == "A-Z@TE_B0"


@pytest.mark.parametrize("timing_type", ["three_state_enable", "three_state_enable_up",
                                         "rising_edge", ""])
def test_state_of_an_unknown_timing_type_fails(timing_type):
    with pytest.raises(CharacterisationError, match="is not characterised"):
        State("TE_B", "Z", (("A", 1),), "negative_unate", timing_type=timing_type)


class ThreeStateSurface(PinSweep):
    """PinSweep of three-state states whose points come from a function."""

    def __init__(self, function, states, merged=False):
        setup = SimpleNamespace(cell="test_cell", corner=SimpleNamespace(time_scale=1e-9))
        super().__init__(setup, states, drives={}, runner=None, merged=merged)
        self.function = function

    def simulate(self, points):
        for index, state in enumerate(self.states):
            for edge in state.edges:
                for slew, load in points:
                    delay, transition = self.function(index, edge, slew, load)
                    if state.kind == "disable":
                        transition = None
                    self.values[(index, edge, slew, load)] = (delay, transition)


def test_disable_delay_alone_is_judged():
    # the enable bump is in its transition, the disable one in its delay
    def function(index, edge, slew, load):
        bump = 0.0205 if math.isclose(slew, midpoint(1 if index == 0 else 4)) else 0.0
        return (1.0, 1.0 + bump) if index == 0 else (1.0 + bump, 5.0)
    result = ThreeStateSurface(function, [ENABLE_RISE, DISABLE_FALL]).run(list(SLEWS), list(LOADS))
    assert sorted(set(result.slews) - set(SLEWS)) == [midpoint(1), midpoint(4)]
    assert set(result.error) == {(0, "rise"), (1, "fall")}
    assert set(result.delay) == {(0, "rise"), (1, "fall")}
    assert set(result.transition) == {(0, "rise")}


@pytest.mark.parametrize("slowest", [0, 1])
def test_merged_three_state_surface_takes_the_slowest_of_one_edge(slowest):
    other = three_state("three_state_disable_fall", 0)
    def function(index, edge, slew, load):
        if index != slowest:
            return (1.0, 0.0)
        bump = 0.1 if math.isclose(slew, midpoint(2)) else 0.0
        return (1.5 + bump, 0.0)
    result = ThreeStateSurface(function, [DISABLE_FALL, other], merged=True).run(
        list(SLEWS), list(LOADS))
    merged = result.error[("three_state_disable_positive_unate", "fall")]
    assert merged[0] > 0.5
    assert merged == result.error[(slowest, "fall")]


def test_three_state_states_of_two_edges_are_not_merged():
    result = ThreeStateSurface(lambda *args: (1.0, 1.0), [ENABLE_RISE, ENABLE_FALL],
                               merged=True).run(list(SLEWS), list(LOADS))
    assert set(result.error) == {(0, "rise"), (1, "fall")}


@pytest.mark.parametrize("order", [0, 1])
def test_enable_arc_takes_the_slowest_combinational_drive_of_its_edge(order):
    plain = [State("A", "Z", (("TE_B", 0), ("B", value)), "positive_unate") for value in (0, 1)]
    found = {(0, "rise"): Drive(9e3), (0, "fall"): Drive(3e3),
             (1, "rise"): Drive(7e3), (1, "fall"): Drive(4e3)}
    if order:
        plain.reverse()
        found = {(1 - index, edge): drive for (index, edge), drive in found.items()}
    states = [*plain, ENABLE_RISE, ENABLE_FALL, DISABLE_RISE]
    drives = characterise.state_drives(states, plain, found)
    assert drives[(2, "rise")] == Drive(9e3)
    assert drives[(3, "fall")] == Drive(4e3)
    assert drives[(4, "rise")] is None
    assert (2, "fall") not in drives and (4, "fall") not in drives
    assert drives[(order, "rise")] == Drive(9e3)


@pytest.mark.parametrize("edge, driven, good", [
    ("rise", 0.2 * 1.8 - 1e-6, True), ("rise", 0.2 * 1.8 + 1e-6, False),
    ("fall", 0.8 * 1.8 + 1e-6, True), ("fall", 0.8 * 1.8 - 1e-6, False)])
def test_disable_point_must_start_driven_past_the_slew_threshold(edge, driven, good):
    header = SimpleNamespace(slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
                             slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
                             time_scale=1e-9)
    setup = SimpleNamespace(corner=characterise.Corner(
        library="test", name="tt", header=header, model_file=None, section="tt", vdd=1.8,
        temp=25.0))
    values = {"delay": 7e-11, "driven": driven, "final": 0.9}
    if good:
        assert characterise.released(setup, edge, values, "point") == (pytest.approx(0.07), None)
    else:
        with pytest.raises(CharacterisationError, match="point: output starts at .* not driven"):
            characterise.released(setup, edge, values, "point")


# -----------------------------------------------------------------------------
# Three-state capacitances with a stand-in runner
# -----------------------------------------------------------------------------
def off_result(rise, fall, first=1e-12, last=-1e-12):
    return {"cr": {"charge": -rise * 1.8, "first": first, "last": last},
            "cf": {"charge": fall * 1.8, "first": last, "last": first}}


def ebufn_setup():
    return SimpleNamespace(cell="ebufn", corner=corner(), inputs=["A", "TE_B"])


def test_output_capacitance_is_taken_with_the_driver_off(monkeypatch):
    taken = []
    monkeypatch.setattr(characterise, "output_cap_decks",
                        lambda setup, sides: taken.extend(sides) or [None] * len(sides))
    states = [State("A", "Z", (("TE_B", 0),), "positive_unate"), ENABLE_RISE, ENABLE_FALL,
              DISABLE_RISE, DISABLE_FALL]
    results = [off_result(3.0e-15, 2.9e-15), off_result(2.4e-15, 2.5e-15)]
    capacitance = characterise.output_capacitance(ebufn_setup(), states, Canned(results))
    assert taken == [("Z", (("A", 1), ("TE_B", 1))), ("Z", (("A", 0), ("TE_B", 1)))]
    assert set(capacitance["Z"].states) == {"Z@A1TE_B1", "Z@A0TE_B1"}


@pytest.mark.parametrize("order", [0, 1])
def test_output_capacitance_is_the_largest_over_states_per_edge(monkeypatch, order):
    monkeypatch.setattr(characterise, "output_cap_decks", lambda setup, sides: [None, None])
    results = [off_result(3.0e-15, 2.4e-15), off_result(2.6e-15, 2.8e-15)]
    states = [ENABLE_RISE, ENABLE_FALL]
    if order:
        results.reverse()
        states.reverse()
    capacitance = characterise.output_capacitance(ebufn_setup(), states, Canned(results))["Z"]
    assert capacitance.rise == pytest.approx(0.0030)
    assert capacitance.fall == pytest.approx(0.0028)
    assert capacitance.mean == pytest.approx(0.0029)


@pytest.mark.parametrize("moment", ["first", "last"])
@pytest.mark.parametrize("current, good", [(1e-6, True), (1.0001e-6, False), (-1.0001e-6, False)])
def test_output_capacitance_run_with_the_driver_on_fails(monkeypatch, moment, current, good):
    monkeypatch.setattr(characterise, "output_cap_decks", lambda setup, sides: [None])
    result = off_result(3.0e-15, 2.9e-15)
    result["cf"][moment] = current
    runner = Canned([result])
    if good:
        capacitance = characterise.output_capacitance(ebufn_setup(), [ENABLE_RISE], runner)
        assert capacitance["Z"].fall == pytest.approx(0.0029)
    else:
        with pytest.raises(CharacterisationError, match=f"fall run drew .* at its {moment} point"):
            characterise.output_capacitance(ebufn_setup(), [ENABLE_RISE], runner)


def test_cell_without_three_state_output_runs_no_output_capacitance():
    states = [State("A", "Y", (), "negative_unate")]
    assert characterise.output_capacitance(ebufn_setup(), states, runner=None) == {}


@pytest.mark.parametrize("state, final, good", [
    (ENABLE_RISE, 1.8 * 0.951, True), (ENABLE_RISE, 1.8 * 0.949, False),
    (ENABLE_FALL, 1.8 * 0.049, True), (ENABLE_FALL, 1.8 * 0.051, False)])
def test_control_pin_capacitance_needs_the_enabled_level_after_either_edge(
        monkeypatch, state, final, good):
    taken = []
    monkeypatch.setattr(characterise, "pincap_decks",
                        lambda setup, states: taken.extend(states) or [None] * len(states))
    setup = SimpleNamespace(cell="cell", corner=corner())
    result = {"cr": {"charge": -3.3e-15 * 1.8, "final": final},
              "cf": {"charge": 3.2e-15 * 1.8, "final": final}}
    states = [state, DISABLE_FALL if state is ENABLE_RISE else DISABLE_RISE]
    if good:
        capacitance = characterise.pin_capacitance(setup, states, Canned([result]))
        expected = {"rise": 0.0033, "fall": 0.0032}
        assert capacitance["TE_B"].states == {state.label: pytest.approx(expected)}
        assert taken == [state]
    else:
        with pytest.raises(CharacterisationError, match="did not switch"):
            characterise.pin_capacitance(setup, states, Canned([result]))


# -----------------------------------------------------------------------------
# Three-state decks of a switched resistor cell
# -----------------------------------------------------------------------------
TRI_CELL = """.subckt tri_rc a te_b vgnd vnb vpb vpwr z
bdrive x vgnd v = v(a)
bpass x z i = v(x, z) / {resistance} * {release}
.ends
"""
RELEASING = "(1 - tanh(50 * (v(te_b) - v(vpwr) / 2))) / 2"


def tri_setup(folder, states, resistance=1e3, release=RELEASING, input_pct=50.0):
    """Three-state cell: Z follows A through a resistor that opens sharply at half supply."""
    models = folder / "models.lib"
    models.write_text(".lib tt\n.endl tt\n")
    netlist = folder / "tri_rc.spice"
    netlist.write_text(TRI_CELL.format(resistance=resistance, release=release))
    header = SimpleNamespace(slew_derate_from_library=1.0, time_scale=1e-9,
                             capacitance_scale=1e-12, default_max_transition=1.5)
    for edge in EDGES:
        for name, percent in (("slew_lower_threshold", 20.0), ("slew_upper_threshold", 80.0),
                              ("input_threshold", input_pct), ("output_threshold", 50.0)):
            setattr(header, f"{name}_pct_{edge}", percent)
    corner = characterise.Corner(library="tri", name="tt", header=header, model_file=models,
                                 section="tt", vdd=1.8, temp=25.0)
    return characterise.CellSetup(corner=corner, cell="tri_rc", netlist=netlist,
                                  ports=["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"],
                                  inputs=["A", "TE_B"], states=states)


def test_enable_deck_starts_the_output_at_the_other_rail(tmp_path):
    setup = tri_setup(tmp_path, [ENABLE_RISE, ENABLE_FALL])
    for state, other in ((ENABLE_RISE, "0"), (ENABLE_FALL, "1.8")):
        (edge,) = state.edges
        text = characterise.arc_decks(setup, state, edge, [(0.06, 0.01)], Drive(1e3))[0].text
        assert f".ic v(z)={other}\n" in text
        assert "rpull" not in text
        assert "alter @vin[pwl] = [ 0 1.8 1e-11 1.8 1.1e-10 0 1 0 ]" in text


def test_disable_deck_pulls_the_output_to_the_rail_it_moves_to(tmp_path):
    setup = tri_setup(tmp_path, [DISABLE_RISE, DISABLE_FALL])
    for state, rail, sign in ((DISABLE_RISE, "1.8", "1"), (DISABLE_FALL, "0", "-1")):
        (edge,) = state.edges
        text = characterise.arc_decks(setup, state, edge, [(0.06, 0.01)], None)[0].text
        assert "rpull z pull 50000\n" in text
        assert f"vpull pull 0 {rail}\n" in text
        assert f"let target = driven + {sign} * 0.18\n" in text
        assert ".ic" not in text
        assert "alter @vin[pwl] = [ 0 0 1e-11 0 1.1e-10 1.8 1 1.8 ]" in text


@pytest.mark.parametrize("state, edge", [(ENABLE_RISE, "fall"), (DISABLE_FALL, "rise")])
def test_deck_of_the_other_edge_of_a_three_state_arc_fails(tmp_path, state, edge):
    setup = tri_setup(tmp_path, [state])
    with pytest.raises(CharacterisationError, match=f"{state.label} has no {edge} output edge"):
        characterise.arc_decks(setup, state, edge, [(0.1, 0.01)], Drive(1e3))


@pytest.mark.ngspice
@pytest.mark.parametrize("state", [DISABLE_RISE, DISABLE_FALL])
def test_disable_delay_of_a_switched_resistor_is_r_c_log(tmp_path, state):
    # The switch opens when TE_B crosses half supply, and Z then moves from the
    # divider level toward the pull rail with time constant R C.
    load = 0.02
    setup = tri_setup(tmp_path, [state])
    (edge,) = state.edges
    deck = characterise.arc_decks(setup, state, edge, [(0.05, load)], None)[0]
    values = spice.Runner(tmp_path / "build", progress=False).run(deck)["p0"]
    delay, transition = characterise.released(setup, edge, values, "p0")

    pull, drive = characterise.PULL_RESISTANCE, 1e3
    share = characterise.RELEASE_SHARE * 1.8
    gap = 1.8 * pull / (pull + drive)                  # driven level from the pull rail
    expected = pull * load * 1e-12 * math.log(gap / (gap - share)) / 1e-9
    assert values["driven"] == pytest.approx(1.8 - gap if edge == "rise" else gap, abs=1e-4)
    assert transition is None
    assert delay == pytest.approx(expected, rel=0.01)


@pytest.mark.ngspice
def test_enable_under_a_side_state_that_does_not_switch_fails(tmp_path):
    wrong = State("TE_B", "Z", (("A", 0),), "negative_unate",
                  timing_type="three_state_enable_rise")
    setup = tri_setup(tmp_path, [wrong])
    deck = characterise.arc_decks(setup, wrong, "rise", [(0.05, 0.01)], Drive(1e3))[0]
    with pytest.raises(RunError, match=r"p0 did not settle in 4 runs"):
        spice.Runner(tmp_path / "build", progress=False).run(deck)


@pytest.mark.ngspice
@pytest.mark.parametrize("state", [DISABLE_RISE, DISABLE_FALL])
def test_output_that_never_releases_fails(tmp_path, state):
    setup = tri_setup(tmp_path, [state], release="1")
    (edge,) = state.edges
    deck = characterise.arc_decks(setup, state, edge, [(0.05, 0.01)], None)[0]
    with pytest.raises(RunError, match=r"p0 did not release z by 0.18 V in 4 runs"):
        spice.Runner(tmp_path / "build", progress=False).run(deck)


@pytest.mark.ngspice
@pytest.mark.parametrize("state", [ENABLE_FALL, DISABLE_FALL])
def test_three_state_point_whose_measure_fails_is_an_error(tmp_path, state):
    # an input threshold past the rail is never crossed, so the delay measure fails
    setup = tri_setup(tmp_path, [state], input_pct=110.0)
    (edge,) = state.edges
    deck = characterise.arc_decks(setup, state, edge, [(0.05, 0.01)], Drive(1e3))[0]
    with pytest.raises(RunError, match="failed"):
        spice.Runner(tmp_path / "build", progress=False).run(deck)


# -----------------------------------------------------------------------------
# Whole three-state cell with stand-ins
# -----------------------------------------------------------------------------
def recorded_cell(monkeypatch, states):
    """Searched states and per-pin sweeps of characterise_cell, nothing simulated."""
    searched, swept = [], []

    def search(setup, chosen, runner):
        searched.extend(chosen)
        return 0.05, {(k, edge): Drive(5e3 + k) for k in range(len(chosen)) for edge in EDGES}

    class Recorded(PinSweep):
        def run(self, slews, loads):
            swept.append((self.states, self.drives))

    monkeypatch.setattr(characterise, "max_capacitance", search)
    monkeypatch.setattr(characterise, "pin_capacitance", lambda setup, states, runner: {})
    monkeypatch.setattr(characterise, "output_capacitance", lambda setup, states, runner: {})
    monkeypatch.setattr(characterise, "PinSweep", Recorded)
    corner = SimpleNamespace(time_scale=1e-9, cap_scale=1e-12,
                             header=SimpleNamespace(default_max_transition=1.5))
    setup = SimpleNamespace(cell="cell", corner=corner, states=states)
    characterise.characterise_cell(setup, runner=None, merged=True)
    return searched, swept


def test_max_capacitance_search_runs_on_the_combinational_states_alone(monkeypatch):
    plain = State("A", "Z", (("TE_B", 0),), "positive_unate")
    states = [plain, ENABLE_RISE, ENABLE_FALL, DISABLE_RISE, DISABLE_FALL]
    searched, swept = recorded_cell(monkeypatch, states)
    assert searched == [plain]
    (a_states, a_drives), (te_b_states, te_b_drives) = swept
    assert a_states == [plain] and set(a_drives) == {(0, "rise"), (0, "fall")}
    assert te_b_states == states[1:]
    assert te_b_drives == {(0, "rise"): Drive(5e3), (1, "fall"): Drive(5e3),
                           (2, "rise"): None, (3, "fall"): None}


def test_cell_with_no_combinational_state_fails(monkeypatch):
    with pytest.raises(CharacterisationError, match="no combinational state"):
        recorded_cell(monkeypatch, [ENABLE_RISE, DISABLE_FALL])
