# =============================================================================
# tests/test_measurements.py  second simulations of figures signoff skips
# =============================================================================
import math
import re
from pathlib import Path

import pytest

from faceff.library import build, characterise, kits, liberty, netlist, spice
from faceff.library.characterise import EDGES, CellResult, PinCapacitance
from faceff.errors import CharacterisationError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests" / "cases" / "decks"

# every test here runs ngspice
pytestmark = pytest.mark.ngspice


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("measure")


def setup_of(library, cell, folder, source="cdl"):
    kit, corner = build.corner_of(library, "tt")
    kit_cell, setup = build.cell_setup(library, corner, cell, folder / "netlists")
    if source != "cdl":
        setup.netlist = netlist.write_subckt(library, cell, folder / source, source=source)
    return setup


def written_pins(library, cell, setup, result, folder):
    """Pins of the cell as the build writes them to Liberty, read back."""
    kit_cell = kits.read_cell(library, kits.CORNERS["tt"], cell)
    made = build.liberty_cell(library, setup.corner, cell, kit_cell, setup, result, [])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.lib"
    liberty.write_liberty(liberty.Library(name=f"faceff_{library}_test", header=setup.corner.header,
                                          cells=[made], comment="faceff test"), path)
    (written,) = liberty.read_liberty(path).cells
    return {pin.name: pin for pin in written.pins}


# -----------------------------------------------------------------------------
# max_capacitance
# -----------------------------------------------------------------------------
def test_max_capacitance_is_one_deck_and_one_cache_entry(work):
    setup = setup_of("hd", "inv_1", work)
    runner = spice.Runner(work / "maxcap", jobs=1, progress=False)
    characterise.max_capacitance(setup, setup.states, runner)
    assert runner.counts == {"hits": 0, "runs": 1, "damaged": 0}
    assert len(list((work / "maxcap" / "cache").glob("*.json"))) == 1
    characterise.max_capacitance(setup, setup.states, runner)
    assert runner.counts == {"hits": 1, "runs": 1, "damaged": 0}


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_max_capacitance_gives_the_limit_transition_in_a_second_simulation(work, library):
    setup = setup_of(library, "nand2_1", work)
    runner = spice.Runner(work / f"limit_{library}", jobs=2, progress=False)
    limit = setup.corner.header.default_max_transition
    max_cap, drives = characterise.max_capacitance(setup, setup.states, runner)

    # load as written to Liberty, with placeholder input capacitances
    placeholder = {name: PinCapacitance(states={"none": {"rise": 0.001, "fall": 0.001}})
                   for name in setup.inputs}
    result = CellResult(cell=setup.cell, max_capacitance=max_cap, capacitance=placeholder, pins=[])
    pins = written_pins(library, "nand2_1", setup, result, work / f"limit_{library}_lib")
    load = pins["Y"].max_capacitance
    assert load == pytest.approx(max_cap, rel=1e-6)

    # plain arc decks at the slowest input: the worst state and edge reach the limit
    worst = 0.0
    for index, state in enumerate(setup.states):
        for edge in EDGES:
            decks = characterise.arc_decks(setup, state, edge, [(limit, load), (limit, load / 2)],
                                           drives[(index, edge)])
            values = runner.run(decks[0])
            full = characterise.measured(setup, edge, values["p0"], "full")[1]
            half = characterise.measured(setup, edge, values["p1"], "half")[1]
            assert full <= limit * 1.01
            assert half < 0.75 * limit
            worst = max(worst, full)
    assert worst == pytest.approx(limit, rel=0.01)


# -----------------------------------------------------------------------------
# Input pin capacitance
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("edge", EDGES)
def test_pin_capacitance_matches_rc_charging_time(work, edge):
    setup = setup_of("hd", "a21oi_1", work)
    runner = spice.Runner(work / f"pincap_{edge}", jobs=1, progress=False)
    capacitance = characterise.pin_capacitance(setup, setup.states, runner)
    state = next(state for state in setup.states if state.pin == "B1")
    corner = setup.corner
    farad = capacitance["B1"].largest(edge) * corner.cap_scale

    # step through 20 kohm: a linear capacitor reaches 50% after R C ln 2
    resistance = 20e3
    fields = characterise.deck_header(setup, state, "B1 through a resistor")
    fields.update({
        "v_start": 0.0 if edge == "rise" else corner.vdd,
        "v_end": corner.vdd if edge == "rise" else 0.0,
        "resistance": resistance,
        "load": spice.number(characterise.PINCAP_LOAD),
        "step": "0.05p", "stop": "2n",
        "v_half": corner.vdd / 2, "edge": edge,
    })
    text = spice.render((DECKS / "pin_rc.sp").read_text(), fields)
    deck = spice.Deck(name=f"pin_rc_{edge}", text=text, tags=("p0",), values=("half",))
    half = runner.run(deck)["p0"]["half"]
    equivalent = half / (resistance * math.log(2))
    print(f"B1 {edge}: charge over swing {farad * 1e15:.3f} fF, RC time gives {equivalent * 1e15:.3f} fF")
    assert equivalent == pytest.approx(farad, rel=0.25)


def ammeter_capacitance(setup, state, edge_in, runner):
    """Charge into the pin through a series ammeter over the input ramp, in library units."""
    corner = setup.corner
    ramp = characterise.pincap_ramp(corner, edge_in)
    start = characterise.RAMP_START
    fields = characterise.deck_header(setup, state, f"{state.label} {edge_in} ammeter")
    fields.update({
        "v_start": 0.0 if edge_in == "rise" else corner.vdd,
        "v_end": corner.vdd if edge_in == "rise" else 0.0,
        "t_start": spice.number(start),
        "t_end": spice.number(start + ramp),
        "load": spice.number(characterise.PINCAP_LOAD),
        "step": spice.number(ramp / 400),
        "stop": spice.number(start + ramp + 1e-9),
    })
    text = spice.render((DECKS / "pincap_ammeter.sp").read_text(), fields)
    deck = spice.Deck(name=f"ammeter_{state.label}_{edge_in}", text=text, tags=("p0",),
                      values=("q_start", "q_end"))
    values = runner.run(deck)["p0"]
    charge = values["q_end"] - values["q_start"]
    sign = 1.0 if edge_in == "rise" else -1.0
    return sign * charge / corner.vdd / corner.cap_scale


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_pin_capacitance_equals_an_ammeter_run_per_state_and_edge(work, library):
    setup = setup_of(library, "a21oi_1", work / f"ammeter_{library}")
    runner = spice.Runner(work / f"ammeter_runs_{library}", jobs=2, progress=False)
    capacitance = characterise.pin_capacitance(setup, setup.states, runner)
    for state in setup.states:
        measured = capacitance[state.pin].states[state.label]
        for edge_in in EDGES:
            second = ammeter_capacitance(setup, state, edge_in, runner)
            print(f"{library} {state.label} {edge_in}: {measured[edge_in] * 1e3:.4f} fF, "
                  f"ammeter {second * 1e3:.4f} fF")
            assert measured[edge_in] == pytest.approx(second, rel=0.01)

    # B1's edges differ by more than the bound, so written rise and fall cannot trade places
    b1 = capacitance["B1"]
    assert abs(b1.rise - b1.fall) > 0.03 * b1.mean


def test_written_pin_capacitance_equals_an_ammeter_run_per_edge(work):
    setup = setup_of("hd", "a21oi_1", work / "written_pincap")
    runner = spice.Runner(work / "written_pincap_runs", jobs=2, progress=False)
    capacitance = characterise.pin_capacitance(setup, setup.states, runner)
    result = CellResult(cell=setup.cell, max_capacitance=0.1, capacitance=capacitance, pins=[])
    pin = written_pins("hd", "a21oi_1", setup, result, work / "written_pincap_lib")["B1"]

    # largest of B1's states per input edge, through a series ammeter
    reference = {edge_in: max(ammeter_capacitance(setup, state, edge_in, runner)
                              for state in setup.states if state.pin == "B1")
                 for edge_in in EDGES}
    print(f"hd B1 written rise {pin.rise_capacitance * 1e3:.4f} fF, fall "
          f"{pin.fall_capacitance * 1e3:.4f} fF; ammeter rise {reference['rise'] * 1e3:.4f} fF, "
          f"fall {reference['fall'] * 1e3:.4f} fF")

    # A swap of the edges must fail the 1% bound, which needs them 3% apart.
    assert abs(reference["rise"] - reference["fall"]) > 0.03 * max(reference.values())
    assert pin.rise_capacitance == pytest.approx(reference["rise"], rel=0.01)
    assert pin.fall_capacitance == pytest.approx(reference["fall"], rel=0.01)
    assert pin.capacitance == pytest.approx(sum(reference.values()) / 2, rel=0.01)


def with_capacitor_at_pin(path, pin, farad, folder):
    lines = path.read_text().splitlines()
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines.insert(end, f"cfaceff_extra {pin} VGND {spice.number(farad)}")
    folder.mkdir(parents=True, exist_ok=True)
    extended = folder / path.name
    extended.write_text("\n".join(lines) + "\n")
    return extended


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_linear_capacitor_at_the_pin_adds_exactly_itself(work, library):
    extra = 2e-15
    setup = setup_of(library, "a21oi_1", work / f"plain_{library}")
    runner = spice.Runner(work / f"extra_runs_{library}", jobs=2, progress=False)
    plain = characterise.pin_capacitance(setup, setup.states, runner)
    setup.netlist = with_capacitor_at_pin(setup.netlist, "B1", extra, work / f"extra_{library}")
    loaded = characterise.pin_capacitance(setup, setup.states, runner)
    added = extra / setup.corner.cap_scale
    for state in setup.states:
        for edge_in in EDGES:
            moved = loaded[state.pin].states[state.label][edge_in] - \
                plain[state.pin].states[state.label][edge_in]
            expected = added if state.pin == "B1" else 0.0
            assert moved == pytest.approx(expected, abs=0.01 * added), (state.label, edge_in)


# -----------------------------------------------------------------------------
# Netlist form
# -----------------------------------------------------------------------------
def delays_at(setup, folder, slew, load):
    """Output rise and fall delay of the first state at one point, library units."""
    state = setup.states[0]
    drive = characterise.Drive(seconds_per_farad=7e3)
    delays = {}
    with spice.Runner(folder, jobs=1, progress=False) as runner:
        for edge in EDGES:
            decks = characterise.arc_decks(setup, state, edge, [(slew, load)], drive)
            delays[edge] = characterise.measured(setup, edge, runner.run(decks[0])["p0"], edge)[0]
    return delays


def strip_stress(path):
    text = path.read_text()
    for name in ("sa", "sb", "sd"):
        text = re.sub(rf"\s{name}=\S+", "", text)
    path.write_text(text)
    return path


def test_hd_cdl_without_stress_parameters_equals_spice_form(work):
    spice_setup = setup_of("hd", "inv_1", work / "spice_form", source="spice")
    cdl_setup = setup_of("hd", "inv_1", work / "cdl_form")
    strip_stress(cdl_setup.netlist)
    reference = delays_at(spice_setup, work / "run_spice", 0.1, 0.005)
    converted = delays_at(cdl_setup, work / "run_cdl", 0.1, 0.005)
    for edge in EDGES:
        assert converted[edge] == pytest.approx(reference[edge], rel=1e-3)


def test_stress_parameters_move_the_hd_edges_apart(work):
    # The stress effect speeds one edge and slows the other, which is why a twin
    # comparison must take both libraries from the same netlist form.
    spice_setup = setup_of("hd", "inv_1", work / "spice_form_edges", source="spice")
    cdl_setup = setup_of("hd", "inv_1", work / "cdl_form_edges")
    shipped = delays_at(spice_setup, work / "run_spice_edges", 0.1224, 0.00952)
    converted = delays_at(cdl_setup, work / "run_cdl_edges", 0.1224, 0.00952)
    print(f"hd inv_1 at 0.1224 ns, 9.52 fF: SPICE form rise {shipped['rise'] * 1e3:.1f} ps, "
          f"fall {shipped['fall'] * 1e3:.1f} ps; CDL form rise {converted['rise'] * 1e3:.1f} ps, "
          f"fall {converted['fall'] * 1e3:.1f} ps")
    assert converted["rise"] < 0.95 * shipped["rise"]
    assert converted["fall"] > 1.03 * shipped["fall"]


# -----------------------------------------------------------------------------
# Time step rule
# -----------------------------------------------------------------------------
def test_step_rule_agrees_with_a_fine_run(work, monkeypatch):
    setup = setup_of("hd", "inv_1", work / "step_rule")
    runner = spice.Runner(work / "step_rule_runs", jobs=2, progress=False)
    state = setup.states[0]
    drive = characterise.Drive(seconds_per_farad=7e3)
    points = [(0.01, 0.0005), (0.01, 0.05), (1.5, 0.0005), (1.5, 0.05), (0.12, 0.005)]
    normal = {edge: runner.run(characterise.arc_decks(setup, state, edge, points, drive)[0])
              for edge in EDGES}

    coarse_window = characterise.window

    def fine_window(*args):
        ramp, stop, step = coarse_window(*args)
        return ramp, stop, 0.05e-12

    monkeypatch.setattr(characterise, "window", fine_window)
    worst, worst_share = 0.0, 0.0
    for edge in EDGES:
        deck = characterise.arc_decks(setup, state, edge, points, drive)[0]
        fine = runner.run(spice.Deck(name=deck.name + ".fine",
                                     text=deck.text.replace("reltol=1e-4", "reltol=1e-6"),
                                     tags=deck.tags, values=deck.values))
        for tag in deck.tags:
            ours = characterise.measured(setup, edge, normal[edge][tag], tag)
            reference = characterise.measured(setup, edge, fine[tag], tag)
            for figure in (0, 1):
                miss = abs(ours[figure] - reference[figure])
                worst = max(worst, miss * 1e3)
                worst_share = max(worst_share, miss / max(abs(reference[figure]) * 0.005, 1e-4))
    print(f"step rule against a 0.05 ps step: worst {worst:.3f} ps, "
          f"{worst_share:.2f} of 0.5% or 0.1 ps")
    assert worst_share <= 1.0


# -----------------------------------------------------------------------------
# Three-state disable arcs
# -----------------------------------------------------------------------------
# the method's figures (doc/method.rst, section 3.5), written out here on purpose
PULL = 50e3
MOVE = 0.18


def hand_release(setup, state, slew, load, runner):
    """Disable delay of one point from the hand-written deck, in library units."""
    corner = setup.corner
    header = corner.header
    rising = state.edges == ("rise",)
    share = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100
    ramp = slew * 1e-9 * header.slew_derate_from_library / share
    fields = characterise.deck_header(setup, state, f"{state.label} second deck")
    fields.update({
        "t_start": "10p", "t_end": spice.number(10e-12 + ramp),
        "load": spice.number(load * 1e-12), "resistance": spice.number(PULL),
        "v_rail": corner.vdd if rising else 0.0,
        "step": "0.1p", "stop": "3n",
        "v_half": corner.vdd * header.input_threshold_pct_rise / 100,
        "toward": "+" if rising else "-", "v_move": MOVE,
    })
    text = spice.render((DECKS / "disable_hand.sp").read_text(), fields)
    deck = spice.Deck(name=f"hand_{state.label}_{slew}_{load}", text=text, tags=("p0",),
                      values=("held", "delay"))
    return runner.run(deck)["p0"]


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_disable_delay_equals_a_hand_written_deck(work, library):
    setup = setup_of(library, "ebufn_2", work / f"disable_{library}")
    runner = spice.Runner(work / f"disable_runs_{library}", jobs=2, progress=False)
    disables = [state for state in setup.states if state.kind == "disable"]
    assert [state.edges for state in disables] == [("rise",), ("fall",)]
    slew, load = 0.1, 0.02
    delays = {}
    for state in disables:
        (edge,) = state.edges
        deck = characterise.arc_decks(setup, state, edge, [(slew, load), (slew, 0.06),
                                                           (slew, 0.1)], None)[0]
        values = runner.run(deck)
        ours = [characterise.released(setup, edge, values[tag], tag)[0] for tag in deck.tags]
        hand = hand_release(setup, state, slew, load, runner)
        delays[edge] = ours[0]
        print(f"{library} {state.label} at {slew} ns, {load * 1e3:g} fF: {ours[0] * 1e3:.3f} ps, "
              f"second deck {hand['delay'] * 1e12:.3f} ps, held at {hand['held']:.4f} V")
        assert ours[0] * 1e-9 == pytest.approx(hand["delay"], rel=0.01, abs=1e-12)
        assert values["p0"]["driven"] == pytest.approx(hand["held"], abs=1e-3)

        # Once released, Z leaves its held level as R C toward the pull rail, so the
        # delay grows with load by R ln(gap / (gap - 0.18 V)).
        rail = setup.corner.vdd if edge == "rise" else 0.0
        gap = abs(rail - hand["held"])
        slope = (ours[2] - ours[1]) * 1e-9 / ((0.1 - 0.06) * 1e-12)
        expected = PULL * math.log(gap / (gap - MOVE))
        print(f"  {edge}: {slope * 1e-3:.4g} ps/fF against R ln(gap / (gap - 0.18 V)), "
              f"{expected * 1e-3:.4g} ps/fF")
        assert slope == pytest.approx(expected, rel=0.05)

    # rise and fall must be far enough apart that a swapped edge fails the 1% bound
    assert abs(delays["rise"] - delays["fall"]) > 0.1 * max(delays.values())


# -----------------------------------------------------------------------------
# Three-state output capacitance
# -----------------------------------------------------------------------------
def output_ammeter(setup, a, edge, runner):
    """Charge into Z through a series ammeter over its ramp, TE_B high, in library units."""
    corner = setup.corner
    ramp = characterise.pincap_ramp(corner, edge)
    start = characterise.RAMP_START
    fields = {
        "title": f"Z with A={a} {edge}", "models": corner.models(), "netlist": str(setup.netlist),
        "temp": spice.number(corner.temp), "instance": setup.instance(),
        "vdd": spice.number(corner.vdd), "output": "z",
        "v_a": corner.vdd if a else 0.0, "v_te_b": corner.vdd,
        "v_start": 0.0 if edge == "rise" else corner.vdd,
        "v_end": corner.vdd if edge == "rise" else 0.0,
        "t_start": spice.number(start), "t_end": spice.number(start + ramp),
        "step": spice.number(ramp / 400), "stop": spice.number(start + ramp + 1e-9),
    }
    text = spice.render((DECKS / "output_ammeter.sp").read_text(), fields)
    deck = spice.Deck(name=f"output_ammeter_{a}_{edge}", text=text, tags=("p0",),
                      values=("q_start", "q_end"))
    values = runner.run(deck)["p0"]
    sign = 1.0 if edge == "rise" else -1.0
    return sign * (values["q_end"] - values["q_start"]) / corner.vdd / corner.cap_scale


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_output_capacitance_equals_an_ammeter_run_per_state_and_edge(work, library):
    setup = setup_of(library, "ebufn_2", work / f"output_{library}")
    runner = spice.Runner(work / f"output_runs_{library}", jobs=2, progress=False)
    capacitance = characterise.output_capacitance(setup, setup.states, runner)["Z"]
    assert set(capacitance.states) == {"Z@A1TE_B1", "Z@A0TE_B1"}
    reference = {}
    for a in (1, 0):
        for edge in EDGES:
            reference[(a, edge)] = output_ammeter(setup, a, edge, runner)
            ours = capacitance.states[f"Z@A{a}TE_B1"][edge]
            print(f"{library} Z A={a} {edge}: {ours * 1e3:.4f} fF, "
                  f"ammeter {reference[(a, edge)] * 1e3:.4f} fF")
            assert ours == pytest.approx(reference[(a, edge)], rel=0.01)

    # written value: the mean of the largest rise and the largest fall
    result = CellResult(cell=setup.cell, max_capacitance=0.1, capacitance={
        name: PinCapacitance(states={"none": {"rise": 0.001, "fall": 0.001}})
        for name in setup.inputs}, pins=[], output_capacitance={"Z": capacitance})
    written = written_pins(library, "ebufn_2", setup, result, work / f"output_lib_{library}")["Z"]
    expected = (max(reference[(a, "rise")] for a in (1, 0))
                + max(reference[(a, "fall")] for a in (1, 0))) / 2
    assert written.capacitance == pytest.approx(expected, rel=0.01)

    # the A states differ by more than the bound, so a state mix-up cannot pass
    assert abs(reference[(1, "rise")] - reference[(0, "rise")]) > 0.03 * expected


def test_linear_capacitor_at_the_output_adds_exactly_itself(work):
    extra = 2e-15
    setup = setup_of("hd", "ebufn_2", work / "output_plain")
    runner = spice.Runner(work / "output_extra_runs", jobs=2, progress=False)
    plain = characterise.output_capacitance(setup, setup.states, runner)["Z"]
    setup.netlist = with_capacitor_at_pin(setup.netlist, "Z", extra, work / "output_extra")
    loaded = characterise.output_capacitance(setup, setup.states, runner)["Z"]
    added = extra / setup.corner.cap_scale
    for label, edges in plain.states.items():
        for edge in EDGES:
            moved = loaded.states[label][edge] - edges[edge]
            assert moved == pytest.approx(added, abs=0.01 * added), (label, edge)


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_drivers_hold_z_within_ten_percent_from_fifty_kohm(work, library, monkeypatch):
    setup = setup_of(library, "ebufn_2", work / f"pull_{library}")
    runner = spice.Runner(work / f"pull_runs_{library}", jobs=2, progress=False)
    vdd = setup.corner.vdd
    worst = {}
    for resistance in (20e3, 50e3):
        monkeypatch.setattr(characterise, "PULL_RESISTANCE", resistance)
        drops = []
        for state in (state for state in setup.states if state.kind == "disable"):
            (edge,) = state.edges
            deck = characterise.arc_decks(setup, state, edge, [(0.1, 0.02)], None)[0]
            driven = runner.run(deck)["p0"]["driven"]
            drops.append(driven / vdd if edge == "rise" else 1 - driven / vdd)
            print(f"{library} {state.label} against {resistance / 1e3:g} kohm: held at "
                  f"{driven:.4f} V")
        worst[resistance] = max(drops)
    assert worst[20e3] > 0.1
    assert worst[50e3] < 0.1


def test_output_capacitance_run_with_the_driver_on_fails(work, monkeypatch):
    setup = setup_of("hd", "ebufn_2", work / "driver_on")
    runner = spice.Runner(work / "driver_on_runs", jobs=2, progress=False)
    monkeypatch.setattr(characterise, "off_sides",
                        lambda setup, states: [("Z", (("A", 0), ("TE_B", 0)))])
    with pytest.raises(CharacterisationError, match=r"Z@A0TE_B0: rise run drew -0.000\d+ A at "
                                                    r"its last point.* so the driver is on"):
        characterise.output_capacitance(setup, setup.states, runner)
