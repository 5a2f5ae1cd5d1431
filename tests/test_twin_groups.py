# =============================================================================
# tests/test_twin_groups.py  timing groups of the full set against each kit
# =============================================================================
import numpy as np
import pytest

from faceff.library import build, kits
from faceff.library.characterise import EDGES, CellResult, PinCapacitance, PinResult

COMBINATIONAL = [cell for cell in build.SETS["full"] if cell != "ebufn_2"]


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def made_up(setup, slowest):
    """Tables of every state; the first or the last state of each pin is the slowest."""
    slews, loads = [0.01, 0.1, 1.5], [0.001, 0.01, 0.05]
    pins = []
    for pin in dict.fromkeys(state.pin for state in setup.states):
        states = [state for state in setup.states if state.pin == pin]
        result = PinResult(pin=pin, states=states, slews=slews, loads=loads)
        for index in range(len(states)):
            rank = index if slowest == "last" else len(states) - 1 - index
            for edge in EDGES:
                grid = np.add.outer(np.array(slews), np.array(loads))
                result.delay[(index, edge)] = grid + 0.01 * (rank + 1) + (0.001 if edge == "fall" else 0)
                result.transition[(index, edge)] = 2 * grid + 0.02 * (len(states) - rank)
                result.error[(index, edge)] = (0.5, 2.5, 1.0)
        pins.append(result)
    capacitance = {name: PinCapacitance(states={"s": {"rise": 0.002, "fall": 0.0019}})
                   for name in setup.inputs}
    return CellResult(cell=setup.cell, max_capacitance=0.1, capacitance=capacitance, pins=pins)


def written_groups(library, cell, tmp_path, slowest="last"):
    _, corner = build.corner_of(library, "tt")
    kit_cell, setup = build.cell_setup(library, corner, cell, tmp_path / library)
    result = made_up(setup, slowest)
    written = build.liberty_cell(library, corner, cell, kit_cell, setup, result, [])
    groups = [timing for pin in written.pins for timing in pin.timings]
    return kit_cell, setup, result, groups


# -----------------------------------------------------------------------------
# Arc style of each kit (design-review finding R1)
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("library", ["hd", "hdll"])
@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_written_groups_are_the_kit_arcs(tmp_path, library, cell):
    kit_cell, _, _, groups = written_groups(library, cell, tmp_path)
    written = sorted((group.related_pin, group.timing_sense, group.when) for group in groups)
    kit = sorted((arc.related_pin, arc.timing_sense, arc.when) for arc in kit_cell.arcs)
    assert written == kit


@pytest.mark.parametrize("cell, pin, senses", [
    ("xor2_2", "A", {"positive_unate": "(!B)", "negative_unate": "(B)"}),
    ("xor2_2", "B", {"positive_unate": "(!A)", "negative_unate": "(A)"}),
    ("mux2i_2", "S", {"negative_unate": "(!A0&A1)", "positive_unate": "(A0&!A1)"}),
])
def test_non_unate_pin_has_a_group_per_sense(tmp_path, cell, pin, senses):
    for library in ("hd", "hdll"):
        _, _, _, groups = written_groups(library, cell, tmp_path)
        found = {group.timing_sense: group.when for group in groups if group.related_pin == pin}
        expected = senses if library == "hdll" else {sense: None for sense in senses}
        assert found == expected, library


@pytest.mark.parametrize("slowest", ["first", "last"])
@pytest.mark.parametrize("cell, pin", [("mux2i_2", "A0"), ("mux2i_2", "A1"), ("o21ai_4", "B1")])
def test_merged_hd_group_takes_the_slowest_state_at_every_entry(tmp_path, cell, pin, slowest):
    _, _, result, groups = written_groups("hd", cell, tmp_path, slowest)
    pin_result = next(item for item in result.pins if item.pin == pin)
    members = range(len(pin_result.states))
    slow = max(members, key=lambda index: pin_result.delay[(index, "rise")][0, 0])
    assert slow == (0 if slowest == "first" else len(pin_result.states) - 1)
    group = next(group for group in groups if group.related_pin == pin)
    for edge, delay, transition in (("rise", "cell_rise", "rise_transition"),
                                    ("fall", "cell_fall", "fall_transition")):
        assert np.allclose(np.array(getattr(group, delay).values), pin_result.delay[(slow, edge)])
        assert np.allclose(np.array(getattr(group, transition).values),
                           pin_result.transition[(slow, edge)])


@pytest.mark.parametrize("cell", ["xor2_2", "mux2i_2", "o21ai_4"])
def test_hdll_groups_keep_each_state_table(tmp_path, cell):
    _, _, result, groups = written_groups("hdll", cell, tmp_path)
    for pin_result in result.pins:
        for index, state in enumerate(pin_result.states):
            group = next(group for group in groups
                         if group.related_pin == state.pin and group.when == state.when)
            assert group.timing_sense == state.sense
            assert np.allclose(np.array(group.cell_rise.values), pin_result.delay[(index, "rise")])
            assert np.allclose(np.array(group.fall_transition.values),
                               pin_result.transition[(index, "fall")])


# -----------------------------------------------------------------------------
# sdf_cond as the kit writes it
# -----------------------------------------------------------------------------
def test_kit_sdf_cond_is_kept_where_it_differs_from_the_derived_one(tmp_path):
    _, corner = build.corner_of("hdll", "tt")
    _, setup = build.cell_setup("hdll", corner, "ebufn_2", tmp_path)
    conditions = {(state.pin, state.timing_type): state.sdf_cond for state in setup.states}
    # the kit names TEB, which is no port of the cell
    assert conditions[("A", "combinational")] == "TEB==1'b0"
    assert conditions[("TE_B", "three_state_enable_rise")] == "A==1'b1"


def test_derived_sdf_cond_stands_where_the_kit_has_none():
    kit_cell = kits.read_cell("hd", kits.CORNERS["tt"], "xor2_2")
    derived = kits.derived_arcs(kit_cell)
    assert all(arc.sdf_cond for arc in derived)
    assert [kits.kit_sdf_cond(kit_cell, arc) for arc in derived] == \
        [arc.sdf_cond for arc in derived]
