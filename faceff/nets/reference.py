# =============================================================================
# faceff/nets/reference.py  transistor driver on an RC net in ngspice
# =============================================================================
import math
from dataclasses import dataclass

from faceff.errors import CharacterisationError
from faceff.library import build, characterise, spice
from faceff.library.characterise import EDGES, input_edge
from faceff.nets import moments
from faceff.nets.rcnet import Net, NetError

LIBRARIES   = ("hd", "hdll")
MERGED      = ("hd",)                     # libraries that write the slowest side state
DRIVER_TAG  = "pin"
VALUES      = ("delay", "first", "second", "final")


class DriveError(CharacterisationError):
    """A driver run that cannot be set up or whose figures cannot be used."""


@dataclass(frozen=True)
class Figures:
    """Times of one run, in library time units."""
    delay: float                # input threshold to the driver pin's output threshold
    transition: float           # driver pin, between the slew thresholds over the derate
    sinks: dict                 # sink node -> (delay, transition), same thresholds


@dataclass(frozen=True)
class Reference:
    state: characterise.State   # the state that gave the slowest driver-pin delay
    figures: Figures
    states: tuple               # (State, Figures) of every state run, in the order run


# -----------------------------------------------------------------------------
# Driver and arc
# -----------------------------------------------------------------------------
def driver_setup(library, cell, corner="tt", netlists=None, runner=None):
    """Corner and cell set-up, with the netlist converted as for characterisation."""
    if library not in LIBRARIES:
        raise DriveError(f"unknown library {library!r} (hd or hdll)")
    if netlists is None:
        if runner is None:
            raise DriveError(f"{library} {cell}: no netlist folder and no runner to put it in")
        netlists = runner.build / "netlists" / library
    _, corner_data = build.corner_of(library, corner)
    _, setup = build.cell_setup(library, corner_data, cell, netlists)
    return setup


def arc_states(setup, library, pin, edge, sense=None, when=None):
    """Side states run for one arc: every state of an hd group, one hdll state.

    Disable arcs are refused, because a released driver's time is set by the
    pull resistor and a capacitor load has none.
    """
    if edge not in EDGES:
        raise DriveError(f"{setup.cell}: output edge {edge!r} is not rise or fall")
    states = [state for state in setup.states if state.pin == pin and edge in state.edges]
    if not states:
        raise DriveError(f"{setup.cell}: no arc from pin {pin!r} with a {edge} output")
    states = [state for state in states if state.kind != "disable"]
    if not states:
        raise DriveError(f"{setup.cell} {pin} {edge}: only disable arcs, which are not timed "
                         f"on a net")
    if sense is not None:
        states = [state for state in states if state.sense == sense]
        if not states:
            raise DriveError(f"{setup.cell} {pin} {edge}: no {sense} arc")

    # hd group or hdll state
    if library in MERGED:
        if when is not None:
            raise DriveError(f"{setup.cell} {pin}: an hd arc is merged over its side states, "
                             f"so it takes no when ({when!r})")
        groups = list(dict.fromkeys(state.group for state in states))
        if len(groups) > 1:
            raise DriveError(f"{setup.cell} {pin} {edge}: groups {', '.join(groups)}; "
                             f"give the sense")
        return states
    if when is not None:
        states = [state for state in states if state.when == when]
    if len(states) != 1:
        found = ", ".join(repr(state.when) for state in states) or "none"
        raise DriveError(f"{setup.cell} {pin} {edge}: {len(states)} hdll states match "
                         f"when {when!r} ({found}); give exactly one")
    return states


def state_drives(setup, runner):
    """Drive estimate of every state and edge from the max_capacitance search deck."""
    combinational = [state for state in setup.states if state.kind == "combinational"]
    _, found = characterise.max_capacitance(setup, combinational, runner)
    drives = characterise.state_drives(setup.states, combinational, found)
    return {(setup.states[index], edge): drive for (index, edge), drive in drives.items()
            if drive is not None}


# -----------------------------------------------------------------------------
# Net checks and Elmore delay
# -----------------------------------------------------------------------------
def _plain(name):
    if not isinstance(name, str) or not name.isprintable():
        return False
    return name != "" and not any(character.isspace() for character in name)


def checked(net):
    """The net, refused when a value or name cannot go into a deck."""
    if not isinstance(net, Net):
        raise NetError(f"{net!r} is not an RC net")
    if not _plain(net.name):
        raise NetError(f"net name {net.name!r} is empty or holds white space")
    net.check()
    for node in net.nodes():
        if not _plain(node):
            raise NetError(f"{net.name}: node name {node!r} is empty or holds white space")
    for a, b, ohms in net.resistors:
        if not math.isfinite(ohms):
            raise NetError(f"{net.name}: resistor {a} {b} of {ohms!r} ohm is not finite")
        if not math.isfinite(1.0 / ohms):
            raise NetError(f"{net.name}: resistor {a} {b} of {ohms!r} ohm is too small to invert")
    for node, farads in net.capacitors.items():
        if not math.isfinite(farads):
            raise NetError(f"{net.name}: capacitor at {node} of {farads!r} F is not finite")
    return net


def elmore(net):
    """Largest Elmore delay from the driver node to any node, in seconds."""
    found = moments.voltage_moments(net, count=2)
    return float(max(0.0, -found.values[1].min()))


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def node_names(net, output):
    """SPICE name of every net node: the cell output for the driver, net_K otherwise."""
    return {node: output if node == net.driver else f"net_{k}"
            for k, node in enumerate(net.nodes())}


def net_window(setup, drive, slew, net, edge_in, edge_out, label):
    """Ramp, stop time and step of one run from the cell's edge and the net's Elmore delay."""
    corner = setup.corner
    if not (math.isfinite(slew) and slew > 0):
        raise DriveError(f"{label}: input slew {slew!r} is not positive")
    ramp = corner.ramp_seconds(slew, edge_in)
    share = corner.slew_share(edge_out)
    per_farad = drive.seconds_per_farad
    loaded = (characterise.INTRINSIC_EDGE + per_farad * net.total_capacitance()) / share
    stop = (characterise.RAMP_START + ramp
            + characterise.SETTLE_EDGES * (loaded + elmore(net)) + characterise.STOP_MARGIN)

    # Resistance hides the far capacitors from the pin, so the step is set by
    # the fastest edge it can have, with the driver node's capacitor alone.
    near = net.capacitors.get(net.driver, 0.0)
    fastest = (characterise.INTRINSIC_EDGE + per_farad * near) / share
    edge_time = max(fastest, ramp / characterise.RAMP_PER_EDGE)
    step = min(max(edge_time / characterise.STEPS_PER_EDGE, characterise.STEP_MIN),
               characterise.STEP_MAX)
    characterise.check_steps(f"{label} at slew {slew:.6g}", stop, step, characterise.SETTLE_RUNS)
    return ramp, stop, step


def settle_lines(names, output, edge):
    """Control lines that set `final` to the end voltage of the slowest measured node."""
    lines = [f"  let final = v({output})[length(v({output}))-1]"]
    worse = "<" if edge == "rise" else ">"
    for name in names:
        lines += [f"  let node_end = v({name})[length(v({name}))-1]",
                  f"  if node_end {worse} final",
                  "    let final = node_end",
                  "  end"]
    return "\n".join(lines)


def net_deck(setup, state, edge, slew, net, drive, name=None):
    """Deck of one state, output edge, input slew and net; tags `pin` and s0, s1, ..."""
    checked(net)
    if state not in setup.states:
        raise DriveError(f"{setup.cell} has no state {state.label!r}")
    if edge not in state.edges:
        raise DriveError(f"{setup.cell} {state.label} has no {edge} output edge")
    if state.kind == "disable":
        raise DriveError(f"{setup.cell} {state.label}: a disable arc is not timed on a net")
    if drive is None:
        raise DriveError(f"{setup.cell} {state.label} {edge}: no drive estimate")
    corner, header = setup.corner, setup.corner.header
    output = state.output.lower()
    label = f"{setup.cell} {state.label} {edge} net {net.name}"
    edge_in = input_edge(state, edge)
    ramp, stop, step = net_window(setup, drive, slew, net, edge_in, edge, label)
    vdd = corner.vdd
    v_start, v_end = (0.0, vdd) if edge_in == "rise" else (vdd, 0.0)

    # elements
    names = node_names(net, output)
    mapping = [f"* {names[node]:<10} {node}" for node in net.nodes()]
    elements = [f"r_{k} {names[a]} {names[b]} {spice.number(ohms)}"
                for k, (a, b, ohms) in enumerate(net.resistors)]
    elements += [f"c_{k} {names[node]} 0 {spice.number(farads)}"
                 for k, (node, farads) in enumerate(net.capacitors.items()) if farads > 0]
    initial = ""
    if state.kind == "enable":
        other = 0.0 if edge == "rise" else vdd
        initial = ("* enabled output held at the other rail for the operating point only\n"
                   f".ic v({output})={spice.number(other)}")

    # measures, driver pin first
    nodes = [(DRIVER_TAG, output, "output")]
    nodes += [(f"s{k}", names[node], "input") for k, node in enumerate(net.sinks)]
    first, second = corner.thresholds(edge)
    in_mid = getattr(header, f"input_threshold_pct_{edge_in}") / 100.0 * vdd
    node_text = spice.template("drive_net_node.sp")
    measures = []
    for tag, node, side in nodes:
        # a sink's time is taken where the cell it feeds starts its own delay
        mid = getattr(header, f"{side}_threshold_pct_{edge}") / 100.0 * vdd
        measures.append(spice.render(node_text, {
            "tag": tag,
            "pin": state.pin.lower(),
            "node": node,
            "v_in_mid": spice.number(in_mid),
            "v_mid": spice.number(mid),
            "in_edge": edge_in,
            "out_edge": edge,
            "v_first": spice.number(first),
            "v_second": spice.number(second),
        }).rstrip("\n"))

    fields = characterise.deck_header(setup, state, label)
    fields.update({
        "v_start": spice.number(v_start),
        "v_end": spice.number(v_end),
        "t_start": spice.number(characterise.RAMP_START),
        "t_end": spice.number(characterise.RAMP_START + ramp),
        "initial": initial,
        "names": "\n".join(mapping),
        "elements": "\n".join(elements),
        "stop": spice.number(stop),
        "step": spice.number(step),
        "runs": characterise.SETTLE_RUNS,
        "growth": characterise.STOP_GROWTH,
        "last_stop": spice.number(characterise.last_stop(stop, characterise.SETTLE_RUNS)),
        "finals": settle_lines([names[node] for node in net.sinks], output, edge),
        "settled": characterise.settle_test(corner, edge),
        "measures": "\n".join(measures),
        "net": net.name,
    })
    if name is None:
        name = f"{setup.cell}.{state.label}.{edge}.{net.name}.{slew:.9g}"
    return spice.Deck(name=name, text=spice.render(spice.template("drive_net.sp"), fields),
                      tags=tuple(tag for tag, _, _ in nodes), values=VALUES)


def net_figures(setup, net, edge, values, label):
    """Driver-pin and sink figures of one run, in library time units."""
    delay, transition = characterise.measured(setup, edge, values[DRIVER_TAG],
                                              f"{label} driver pin")
    sinks = {}
    for k, node in enumerate(net.sinks):
        sinks[node] = characterise.measured(setup, edge, values[f"s{k}"], f"{label} sink {node}")
    return Figures(delay=delay, transition=transition, sinks=sinks)


# -----------------------------------------------------------------------------
# Reference on the full net
# -----------------------------------------------------------------------------
def run_states(setup, states, edge, slew, net, runner, drives):
    """Figures of every state on the net; the slowest driver-pin delay is kept.

    An exact tie in delay goes to the larger transition, as in the merged hd
    tables, so the choice does not depend on the order of the states.
    """
    if not states:
        raise DriveError(f"{setup.cell}: no state to run on {net.name}")
    decks = [net_deck(setup, state, edge, slew, net, drives.get((state, edge)))
             for state in states]
    results = runner.run_all(decks, label=f"{setup.cell} {states[0].pin} on {net.name}")
    found = tuple((state, net_figures(setup, net, edge, values, deck.name))
                  for state, deck, values in zip(states, decks, results))
    return slowest(found)


def slowest(found):
    """Reference of the (state, figures) pair of largest delay, then of larger transition."""
    state, figures = max(found, key=lambda pair: (pair[1].delay, pair[1].transition))
    return Reference(state=state, figures=figures, states=tuple(found))


def reference(library, cell, pin, edge, slew, net, runner, *, corner="tt", sense=None,
              when=None, netlists=None, drives=None):
    """ngspice figures of a cell's arc driving the full net.

    The slew is a table slew in library units. An hd arc runs every side state
    of its group and keeps the slowest, and an hdll arc runs the state of its
    `when`. `sense` picks the group where a pin has two (xor2_2). The drive
    estimates come from the max_capacitance search deck, which the cell's
    characterisation has already cached when the runner shares its build folder.
    """
    checked(net)
    setup = driver_setup(library, cell, corner, netlists, runner)
    states = arc_states(setup, library, pin, edge, sense, when)
    if drives is None:
        drives = state_drives(setup, runner)
    return run_states(setup, states, edge, slew, net, runner, drives)


# -----------------------------------------------------------------------------
# Play-back of reduced loads
# -----------------------------------------------------------------------------
def pi_net(near, resistance, far):
    """Pi model C1 - R - C2 in farads and ohms; R must be positive."""
    return Net(name=f"pi_{near:.6g}_{resistance:.6g}_{far:.6g}", driver="near",
               resistors=[("near", "far", resistance)], capacitors={"near": near, "far": far})


def lumped_net(capacitance):
    return Net(name=f"lumped_{capacitance:.6g}", driver="near",
               capacitors={"near": capacitance})


def play_back(library, cell, state, edge, slew, net, runner, *, corner="tt", netlists=None,
              drives=None):
    """Driver-pin figures of one state into a reduced load."""
    setup = driver_setup(library, cell, corner, netlists, runner)
    if state not in setup.states:
        raise DriveError(f"{setup.cell} has no state {getattr(state, 'label', state)!r}")
    if drives is None:
        drives = state_drives(setup, runner)
    deck = net_deck(setup, state, edge, slew, net, drives.get((state, edge)))
    return net_figures(setup, net, edge, runner.run(deck), deck.name)


def play_pi(library, cell, state, edge, slew, near, resistance, far, runner, **options):
    return play_back(library, cell, state, edge, slew, pi_net(near, resistance, far), runner,
                     **options)


def play_lumped(library, cell, state, edge, slew, capacitance, runner, **options):
    return play_back(library, cell, state, edge, slew, lumped_net(capacitance), runner,
                     **options)
