# =============================================================================
# tests/test_drive.py  driver on an RC net, reference and play-back
# =============================================================================
import math
import re

import pytest

from faceff.library import characterise, spice
from faceff.nets import reference
from faceff.library.characterise import Drive
from faceff.nets.reference import DriveError
from faceff.errors import CharacterisationError, RunError
from faceff.nets.rcnet import Net, NetError

SLEW = 0.05                   # ns
LOAD = 10e-15                 # F


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("drive")


@pytest.fixture(scope="module")
def runner(work):
    with spice.Runner(work / "build", jobs=2, progress=False) as shared:
        yield shared


def setup_of(library, cell, work):
    return reference.driver_setup(library, cell, netlists=work / "netlists" / library)


def wire(ohms, farads=LOAD, name="wire"):
    """One resistor from the driver pin to one sink capacitor."""
    return Net(name=name, driver="u1:Y", resistors=[("u1:Y", "u2:A", ohms)],
               capacitors={"u2:A": farads}, sinks={"u2:A": ("u2", "A")})


class NoRuns:
    """Runner that fails the test when a deck reaches it."""

    def run(self, deck):
        raise AssertionError(f"ngspice run of {deck.name}")

    def run_all(self, decks, label=""):
        raise AssertionError(f"ngspice runs of {label}")


# -----------------------------------------------------------------------------
# Net checks
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("ohms", [0.0, -1.0, math.nan])
def test_resistor_that_is_not_positive_fails_naming_it(work, ohms):
    net = Net(name="bad", driver="u1:Y", resistors=[("u1:Y", "n1:1", 100.0),
                                                   ("n1:1", "u2:A", ohms)],
              capacitors={"u2:A": LOAD}, sinks={"u2:A": ("u2", "A")})
    with pytest.raises(NetError, match=re.escape(f"bad: resistor n1:1 u2:A of {ohms!r} ohm")):
        reference.reference("hd", "inv_1", "A", "rise", SLEW, net, NoRuns(),
                        netlists=work / "netlists" / "hd")


@pytest.mark.parametrize("ohms", [1e-300, 5e-324])
def test_resistor_too_small_to_invert_fails(work, ohms):
    setup = setup_of("hd", "inv_1", work)
    if ohms == 1e-300:
        deck = reference.net_deck(setup, setup.states[0], "rise", SLEW, wire(ohms), Drive(1e3))
        assert "r_0 y net_1 1e-300\n" in deck.text
    else:
        with pytest.raises(NetError, match="u2:A of 5e-324 ohm is too small to invert"):
            reference.net_deck(setup, setup.states[0], "rise", SLEW, wire(ohms), Drive(1e3))


@pytest.mark.parametrize("where", ["resistor", "capacitor"])
def test_value_that_is_not_finite_fails(work, where):
    net = wire(math.inf) if where == "resistor" else wire(100.0, math.inf)
    setup = setup_of("hd", "inv_1", work)
    with pytest.raises(NetError, match=f"wire: {where} .* inf .* not finite"):
        reference.net_deck(setup, setup.states[0], "rise", SLEW, net, Drive(1e3))


@pytest.mark.parametrize("name, node", [("", "u2:A"), ("wire", "u2 A"), ("wire", "u2:A\nr9"),
                                        ("wire", "")])
def test_garbled_names_fail(work, name, node):
    net = Net(name=name, driver="u1:Y", resistors=[("u1:Y", node, 100.0)],
              capacitors={node: LOAD})
    setup = setup_of("hd", "inv_1", work)
    with pytest.raises(NetError, match="name .* is empty or holds white space"):
        reference.net_deck(setup, setup.states[0], "rise", SLEW, net, Drive(1e3))


def test_sink_not_on_the_net_fails(work):
    net = wire(100.0)
    net.sinks["u9:A"] = ("u9", "A")
    setup = setup_of("hd", "inv_1", work)
    with pytest.raises(NetError, match=r"nodes u9:A are not connected"):
        reference.net_deck(setup, setup.states[0], "rise", SLEW, net, Drive(1e3))


@pytest.mark.parametrize("slew", [0.0, -0.01, math.nan, math.inf])
def test_slew_that_is_not_positive_fails(work, slew):
    setup = setup_of("hd", "inv_1", work)
    with pytest.raises(DriveError, match="input slew .* is not positive"):
        reference.net_deck(setup, setup.states[0], "rise", slew, wire(100.0), Drive(1e3))


def test_unknown_library_fails(work):
    with pytest.raises(DriveError, match="unknown library 'nokit'"):
        reference.reference("nokit", "inv_1", "A", "rise", SLEW, wire(100.0), NoRuns(),
                        netlists=work / "netlists" / "nokit")


# -----------------------------------------------------------------------------
# Elmore delay
# -----------------------------------------------------------------------------
def test_elmore_delay_of_a_branched_tree():
    # d -1k- a(10f) -2k- b(20f), and a -3k- c(5f)
    net = Net(name="tree", driver="d",
              resistors=[("d", "a", 1e3), ("a", "b", 2e3), ("c", "a", 3e3)],
              capacitors={"a": 10e-15, "b": 20e-15, "c": 5e-15})
    near = 1e3 * 35e-15
    assert reference.elmore(net) == pytest.approx(max(near + 2e3 * 20e-15, near + 3e3 * 5e-15))


def test_elmore_delay_of_a_loop():
    # two 2k paths in parallel to one node are one 1k resistor
    net = Net(name="loop", driver="d", resistors=[("d", "a", 2e3), ("a", "d", 2e3)],
              capacitors={"a": 10e-15})
    assert reference.elmore(net) == pytest.approx(1e3 * 10e-15)


def test_elmore_delay_of_a_capacitor_at_the_pin_is_zero():
    assert reference.elmore(Net(name="pin", driver="d", capacitors={"d": 10e-15})) == 0.0


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------
def test_spef_names_become_spice_names_that_differ_by_more_than_case(work):
    net = Net(name="case", driver="u1:Y",
              resistors=[("u1:Y", "n1:A", 100.0), ("n1:A", "n1:a", 200.0)],
              capacitors={"u1:Y": 1e-15, "n1:A": 2e-15, "n1:a": 3e-15},
              sinks={"n1:a": ("u2", "A")})
    setup = setup_of("hd", "inv_1", work)
    text = reference.net_deck(setup, setup.states[0], "rise", SLEW, net, Drive(1e3)).text
    elements = [line for line in text.splitlines() if re.match(r"[rc]_\d", line)]
    assert elements == ["r_0 y net_1 100", "r_1 net_1 net_2 200",
                        "c_0 y 0 1e-15", "c_1 net_1 0 2e-15", "c_2 net_2 0 3e-15"]
    for line in ("* y          u1:Y", "* net_1      n1:A", "* net_2      n1:a"):
        assert line in text.splitlines()
    assert "targ v(net_2) val=0.9 rise=1" in text


def test_ramp_follows_the_thresholds_and_the_derate(work):
    # hdll: 0.05 ns table slew is 37.5 ps between 20% and 80%, 62.5 ps rail to rail
    setup = setup_of("hdll", "inv_1", work)
    text = reference.net_deck(setup, setup.states[0], "fall", SLEW, wire(100.0), Drive(1e3)).text
    assert "vin a 0 pwl(0 0 1e-11 0 7.25e-11 1.8 1 1.8)" in text


def test_enable_arc_starts_at_the_other_rail(work):
    setup = setup_of("hd", "ebufn_2", work)
    (state,) = reference.arc_states(setup, "hd", "TE_B", "fall")
    assert state.kind == "enable"
    text = reference.net_deck(setup, state, "fall", SLEW, wire(100.0), Drive(1e3)).text
    assert "\n.ic v(z)=1.8\n" in text


def test_disable_arc_is_not_timed_on_a_net(work):
    setup = setup_of("hd", "ebufn_2", work)
    disable = next(state for state in setup.states if state.kind == "disable")
    with pytest.raises(DriveError, match="disable arc is not timed on a net"):
        reference.net_deck(setup, disable, disable.edges[0], SLEW, wire(100.0), Drive(1e3))
    with pytest.raises(DriveError, match="no positive_unate arc"):
        reference.arc_states(setup, "hd", "TE_B", "rise", sense="positive_unate")


@pytest.mark.parametrize("runs", [True, False])
def test_step_count_just_past_max_steps_fails(work, monkeypatch, runs):
    setup = setup_of("hd", "inv_1", work)
    state, net = setup.states[0], wire(2e3, 50e-15, name="long")
    _, stop, step = reference.net_window(setup, Drive(1e4), SLEW, net, "fall", "rise", "probe")
    steps = characterise.last_stop(stop, characterise.SETTLE_RUNS) / step
    monkeypatch.setattr(characterise, "MAX_STEPS", math.ceil(steps) if runs else math.floor(steps))
    if runs:
        reference.net_deck(setup, state, "rise", SLEW, net, Drive(1e4))
    else:
        with pytest.raises(CharacterisationError, match="A-Y rise net long .* MAX_STEPS"):
            reference.net_deck(setup, state, "rise", SLEW, net, Drive(1e4))


# -----------------------------------------------------------------------------
# Arc states
# -----------------------------------------------------------------------------
def test_hd_arc_runs_every_side_state_of_its_group(work):
    setup = setup_of("hd", "a21oi_1", work)
    states = reference.arc_states(setup, "hd", "B1", "rise")
    assert [state.label for state in states] == ["B1-Y@A10A20", "B1-Y@A10A21", "B1-Y@A11A20"]
    with pytest.raises(DriveError, match="hd arc is merged .* takes no when"):
        reference.arc_states(setup, "hd", "B1", "rise", when="(!A1&A2)")


def test_hd_pin_of_two_groups_needs_its_sense(work):
    setup = setup_of("hd", "xor2_2", work)
    with pytest.raises(DriveError, match="groups positive_unate, negative_unate; give the sense"):
        reference.arc_states(setup, "hd", "A", "rise")
    (state,) = reference.arc_states(setup, "hd", "A", "rise", sense="negative_unate")
    assert state.label == "A-X@B1"


@pytest.mark.parametrize("when, found", [("(!A1&A2)", "B1-Y@A10A21"), (None, None),
                                         ("(A1&A2)", None)])
def test_hdll_arc_runs_its_own_when_state(work, when, found):
    setup = setup_of("hdll", "a21oi_1", work)
    if found:
        (state,) = reference.arc_states(setup, "hdll", "B1", "rise", when=when)
        assert state.label == found
    else:
        with pytest.raises(DriveError, match="hdll states match"):
            reference.arc_states(setup, "hdll", "B1", "rise", when=when)


def test_unknown_pin_and_edge_fail(work):
    setup = setup_of("hd", "inv_1", work)
    with pytest.raises(DriveError, match="no arc from pin 'B'"):
        reference.arc_states(setup, "hd", "B", "rise")
    with pytest.raises(DriveError, match="output edge 'up' is not rise or fall"):
        reference.arc_states(setup, "hd", "A", "up")


# -----------------------------------------------------------------------------
# Slowest state, with a stand-in runner
# -----------------------------------------------------------------------------
class Answers:
    """Runner that answers each deck from a table of (delay, transition) per state label."""

    def __init__(self, figures, sink_final=None):
        self.figures = figures
        self.sink_final = sink_final

    def run_all(self, decks, label=""):
        results = []
        for deck in decks:
            state = next(name for name in self.figures if f".{name}." in deck.name)
            delay, transition = self.figures[state]
            pin = {"delay": delay * 1e-9, "first": 1e-9, "second": 1e-9 + transition * 1e-9,
                   "final": 1.8}
            sink = dict(pin, delay=pin["delay"] + 1e-11)
            if self.sink_final is not None:
                sink["final"] = self.sink_final
            results.append({"pin": pin, "s0": sink})
        return results


A21OI_B1 = ("B1-Y@A10A20", "B1-Y@A10A21", "B1-Y@A11A20")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("figures, slowest", [
    ({"B1-Y@A10A20": (0.2838, 0.30), "B1-Y@A10A21": (0.3686, 0.31),
      "B1-Y@A11A20": (0.3877, 0.29)}, "B1-Y@A11A20"),
    ({"B1-Y@A10A20": (0.3877, 0.30), "B1-Y@A10A21": (0.3686, 0.31),
      "B1-Y@A11A20": (0.2838, 0.29)}, "B1-Y@A10A20"),
    # an exact tie in delay goes to the larger transition
    ({"B1-Y@A10A20": (0.3877, 0.30), "B1-Y@A10A21": (0.3877, 0.31),
      "B1-Y@A11A20": (0.2838, 0.29)}, "B1-Y@A10A21"),
])
def test_hd_arc_keeps_the_slowest_state_in_either_order(work, order, figures, slowest):
    setup = setup_of("hd", "a21oi_1", work)
    states = reference.arc_states(setup, "hd", "B1", "rise")[::order]
    drives = {(state, "rise"): Drive(1e3) for state in states}
    found = reference.run_states(setup, states, "rise", SLEW, wire(100.0), Answers(figures), drives)
    assert found.state.label == slowest
    assert (found.figures.delay, found.figures.transition) == pytest.approx(figures[slowest])
    assert [state.label for state, _ in found.states] == list(A21OI_B1[::order])


def test_sink_that_did_not_settle_fails_naming_it(work):
    setup = setup_of("hd", "a21oi_1", work)
    states = reference.arc_states(setup, "hd", "B1", "rise")
    drives = {(state, "rise"): Drive(1e3) for state in states}
    figures = {label: (0.3, 0.3) for label in A21OI_B1}
    with pytest.raises(CharacterisationError, match=r"sink u2:A: output did not settle"):
        reference.run_states(setup, states, "rise", SLEW, wire(100.0),
                         Answers(figures, sink_final=1.6), drives)


def test_play_back_of_a_state_of_another_cell_fails(work):
    other = setup_of("hd", "a21oi_1", work).states[0]
    with pytest.raises(DriveError, match="sky130_fd_sc_hd__inv_1 has no state 'A1-Y@A21B10'"):
        reference.play_lumped("hd", "inv_1", other, "rise", SLEW, LOAD, NoRuns(),
                          netlists=work / "netlists" / "hd", drives={})


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------
@pytest.mark.ngspice
@pytest.mark.parametrize("library", ["hd", "hdll"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_net_of_one_milliohm_equals_the_arc_deck(work, runner, library, edge):
    setup = setup_of(library, "inv_1", work)
    drives = reference.state_drives(setup, runner)
    (state,) = setup.states
    net = wire(1e-3)
    found = reference.run_states(setup, [state], edge, SLEW, net, runner, drives).figures
    load = LOAD / setup.corner.cap_scale
    deck = characterise.arc_decks(setup, state, edge, [(SLEW, load)], drives[(state, edge)])[0]
    delay, transition = characterise.measured(setup, edge, runner.run(deck)["p0"], "arc")
    print(f"{library} {edge}: net {found.delay * 1e3:.3f} ps, {found.transition * 1e3:.3f} ps; "
          f"arc {delay * 1e3:.3f} ps, {transition * 1e3:.3f} ps")
    assert found.delay == pytest.approx(delay, rel=0.005)
    assert found.transition == pytest.approx(transition, rel=0.005)
    assert found.sinks["u2:A"] == pytest.approx((found.delay, found.transition), rel=1e-3)


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_enable_arc_on_a_net_of_one_milliohm_equals_the_arc_deck(work, runner, edge):
    setup = setup_of("hd", "ebufn_2", work)
    drives = reference.state_drives(setup, runner)
    (state,) = reference.arc_states(setup, "hd", "TE_B", edge)
    net = Net(name="wire", driver="u1:Z", resistors=[("u1:Z", "u2:A", 1e-3)],
              capacitors={"u2:A": LOAD}, sinks={"u2:A": ("u2", "A")})
    found = reference.run_states(setup, [state], edge, SLEW, net, runner, drives).figures
    load = LOAD / setup.corner.cap_scale
    deck = characterise.arc_decks(setup, state, edge, [(SLEW, load)], drives[(state, edge)])[0]
    delay, transition = characterise.measured(setup, edge, runner.run(deck)["p0"], "arc")
    assert found.delay == pytest.approx(delay, rel=0.005)
    assert found.transition == pytest.approx(transition, rel=0.005)


@pytest.mark.ngspice
def test_pi_model_of_tiny_resistance_equals_the_lumped_sum(work, runner):
    options = {"netlists": work / "netlists" / "hd"}
    (state,) = setup_of("hd", "inv_1", work).states
    pi = reference.play_pi("hd", "inv_1", state, "fall", SLEW, 4e-15, 1e-3, 16e-15, runner,
                       **options)
    lumped = reference.play_lumped("hd", "inv_1", state, "fall", SLEW, 20e-15, runner, **options)
    print(f"pi {pi.delay * 1e3:.3f} ps {pi.transition * 1e3:.3f} ps, "
          f"lumped {lumped.delay * 1e3:.3f} ps {lumped.transition * 1e3:.3f} ps")
    assert pi.delay == pytest.approx(lumped.delay, rel=0.005)
    assert pi.transition == pytest.approx(lumped.transition, rel=0.005)


@pytest.mark.ngspice
def test_sink_is_later_than_the_driver_pin_on_a_resistive_net(work, runner):
    net = Net(name="far", driver="u1:Y", resistors=[("u1:Y", "n1:1", 1e3), ("n1:1", "u2:A", 1e3)],
              capacitors={"u1:Y": 2e-15, "n1:1": 5e-15, "u2:A": LOAD},
              sinks={"u2:A": ("u2", "A")})
    found = reference.reference("hd", "inv_1", "A", "fall", SLEW, net, runner,
                            netlists=work / "netlists" / "hd").figures
    sink_delay, sink_transition = found.sinks["u2:A"]
    print(f"pin {found.delay * 1e3:.2f} ps {found.transition * 1e3:.2f} ps, "
          f"sink {sink_delay * 1e3:.2f} ps {sink_transition * 1e3:.2f} ps")

    # the sink lags by about the wire's Elmore delay, 2k x 10f + 1k x 5f = 25 ps
    assert 10.0 < (sink_delay - found.delay) * 1e3 < 40.0
    assert sink_transition > found.transition


@pytest.mark.ngspice
def test_hd_merged_arc_keeps_the_slowest_state_in_ngspice(work, runner):
    net = Net(name="lumped", driver="u1:Y", capacitors={"u1:Y": 20e-15})
    found = reference.reference("hd", "a21oi_1", "B1", "rise", 0.1, net, runner,
                            netlists=work / "netlists" / "hd")
    delays = {state.label: figures.delay for state, figures in found.states}
    print({label: round(delay * 1e3, 2) for label, delay in delays.items()})
    assert sorted(delays) == sorted(A21OI_B1)
    assert found.state.label == max(delays, key=delays.get)
    assert found.figures.delay == max(delays.values())
    assert max(delays.values()) > 1.05 * min(delays.values())


@pytest.mark.ngspice
@pytest.mark.parametrize("sinks", [("quick", "slow"), ("slow", "quick"), ("quick",)])
def test_any_sink_that_has_not_settled_fails_the_run(work, runner, monkeypatch, sinks):
    # One run with the Elmore term left out of the window, which ends near
    # 0.8 ns. The slow sink (10 ns) has then moved about 7% of its swing.
    setup = setup_of("hd", "inv_1", work)
    drives = reference.state_drives(setup, runner)
    monkeypatch.setattr(reference, "elmore", lambda net: 0.0)
    monkeypatch.setattr(characterise, "SETTLE_RUNS", 1)
    branches = {"quick": ("u2:A", 10.0, 1e-15), "slow": ("u3:A", 1e6, 10e-15)}
    net = Net(name="-".join(sinks), driver="u1:Y")
    for name in sinks:
        node, ohms, farads = branches[name]
        net.resistors.append(("u1:Y", node, ohms))
        net.capacitors[node] = farads
        net.sinks[node] = (node.split(":")[0], "A")
    run = lambda: reference.reference("hd", "inv_1", "A", "rise", SLEW, net, runner,
                                  netlists=work / "netlists" / "hd", drives=drives)
    if "slow" in sinks:
        with pytest.raises(RunError, match=f"net {net.name} did not settle in 1 runs"):
            run()
    else:
        assert run().figures.sinks["u2:A"][0] > 0
