# =============================================================================
# faceff/library/characterise.py  NLDM sweeps, grid refinement, capacitances
# =============================================================================
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from faceff.library import spice
from faceff.errors import CharacterisationError

EDGES = ("rise", "fall")

# grid rule
START_POINTS     = 8
MAX_POINTS       = 17             # per axis
REFINE_ROUNDS    = 4 * MAX_POINTS
REFINE_PCT       = 2.0
REFINE_PS        = 0.5
ACCEPT_PCT       = 5.0
ACCEPT_PS        = 2.0
FIRST_SLEW       = 10e-12
FIRST_LOAD       = 0.5e-15

# arc point window
RAMP_START       = 10e-12
POINTS_PER_DECK  = 40
SETTLE_SHARE     = 0.05
INTRINSIC_EDGE   = 20e-12         # output edge guessed at no load, 20/80
SETTLE_EDGES     = 3.0            # full output edges run after the ramp ends
STOP_MARGIN      = 100e-12
RAMP_PER_EDGE    = 20.0           # the edge time is at least the ramp over this
STEPS_PER_EDGE   = 40.0
STEP_MIN         = 0.05e-12
STEP_MAX         = 5e-12

# transient runs
SETTLE_RUNS      = 4              # runs of one point, each STOP_GROWTH times longer
STOP_GROWTH      = 4
# The longest run in the sample build's decks is 130,688 steps (the last retry of a
# clkbuf_8 arc point or a nand2_1 search, 64 x 10.21 ns over 5 ps), so about 4x is left.
MAX_STEPS        = 500_000        # stop over step of any single run

# max_capacitance search
SEARCH_COUNT     = 20
SEARCH_TOLERANCE = 1e-3
SEARCH_LOW       = 10e-15
SEARCH_HIGH      = 100e-15
SEARCH_FLOOR     = 0.1e-15
SEARCH_MARGIN    = 200e-12
SEARCH_STEPS     = 200

# input pin capacitance
PINCAP_SLEW      = 100e-12        # measured between the slew thresholds, both libraries
PINCAP_LOAD      = 0.5e-15
PINCAP_SETTLE    = 2e-9
PINCAP_STEPS     = 100            # time steps over the input ramp

# three-state arcs
PULL_RESISTANCE  = 50e3           # disable runs, Z to the rail it is released toward
RELEASE_SHARE    = 0.10           # of the supply, moved from the driven level
OFF_CURRENT      = 1e-6           # largest current into Z with its driver off


# -----------------------------------------------------------------------------
# Corner and cell set-up
# -----------------------------------------------------------------------------
_THREE_STATE = re.compile(r"three_state_(enable|disable)_(rise|fall)")


@dataclass(frozen=True)
class State:
    """One related pin under one assignment of the other inputs."""
    pin: str
    output: str
    side: tuple
    sense: str
    when: str | None = None
    sdf_cond: str | None = None
    timing_type: str = "combinational"

    def __post_init__(self):
        if self.timing_type != "combinational" and not _THREE_STATE.fullmatch(self.timing_type):
            raise CharacterisationError(f"{self.pin}-{self.output}: timing_type "
                                        f"{self.timing_type!r} is not characterised")

    @property
    def kind(self):
        """combinational, enable or disable"""
        match = _THREE_STATE.fullmatch(self.timing_type)
        return match.group(1) if match else "combinational"

    @property
    def edges(self):
        """Output edges of the state; a three-state arc has one."""
        match = _THREE_STATE.fullmatch(self.timing_type)
        return (match.group(2),) if match else EDGES

    @property
    def base_type(self):
        """timing_type without its edge, as hd writes it"""
        match = _THREE_STATE.fullmatch(self.timing_type)
        return f"three_state_{match.group(1)}" if match else self.timing_type

    @property
    def group(self):
        """Name of the hd timing group that holds the state."""
        if self.kind == "combinational":
            return self.sense
        return f"{self.base_type}_{self.sense}"

    @property
    def label(self):
        side = "".join(f"{name}{value}" for name, value in self.side)
        if self.kind != "combinational":
            side += ("_" if side else "") + f"{self.kind}_{self.edges[0]}"
        return f"{self.pin}-{self.output}" + (f"@{side}" if side else "")


@dataclass(frozen=True)
class Corner:
    library: str
    name: str
    header: object
    model_file: Path
    section: str
    vdd: float
    temp: float

    @property
    def derate(self):
        return self.header.slew_derate_from_library

    @property
    def time_scale(self):
        return self.header.time_scale

    @property
    def cap_scale(self):
        return self.header.capacitance_scale

    def models(self):
        return spice.model_section(str(self.model_file), self.section)

    def slew_share(self, edge):
        """Share of the swing between the slew thresholds of an edge."""
        header = self.header
        upper = getattr(header, f"slew_upper_threshold_pct_{edge}")
        lower = getattr(header, f"slew_lower_threshold_pct_{edge}")
        return (upper - lower) / 100.0

    def thresholds(self, edge):
        """Voltages crossed first and second by an output edge."""
        header = self.header
        lower = getattr(header, f"slew_lower_threshold_pct_{edge}") / 100.0 * self.vdd
        upper = getattr(header, f"slew_upper_threshold_pct_{edge}") / 100.0 * self.vdd
        return (lower, upper) if edge == "rise" else (upper, lower)

    def ramp_seconds(self, slew, edge):
        """Full-swing ramp time of an input edge with table slew `slew`."""
        measured = slew * self.derate * self.time_scale
        return measured / self.slew_share(edge)


@dataclass
class CellSetup:
    corner: Corner
    cell: str                # full name, with the kit prefix
    netlist: Path
    ports: list
    inputs: list
    states: list             # State objects of every output

    def instance(self):
        return " ".join(port.lower() for port in self.ports) + " " + self.cell


def input_edge(state, output_edge):
    # The sense of a three-state arc ties the pin's edge to the enable or the
    # release, whichever way the output then moves.
    if state.kind != "combinational":
        return "rise" if state.sense == "positive_unate" else "fall"
    if state.sense == "positive_unate":
        return output_edge
    if state.sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    raise CharacterisationError(f"{state.label}: sense {state.sense} has no single input edge")


def side_sources(setup, state):
    return level_sources(setup, state.side)


def level_sources(setup, side):
    lines = []
    for name, value in side:
        level = setup.corner.vdd if value else 0.0
        lines.append(f"v_{name.lower()} {name.lower()} 0 {spice.number(level)}")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Point estimates
# -----------------------------------------------------------------------------
def last_stop(stop, runs):
    return stop * STOP_GROWTH ** (runs - 1)


def check_steps(label, stop, step, runs):
    """The last of `runs` runs, the longest, must keep within MAX_STEPS."""
    last = last_stop(stop, runs)
    steps = last / step
    if not steps <= MAX_STEPS:
        raise CharacterisationError(
            f"{label}: a run to {last:.4g} s in {step:.4g} s steps takes {steps:.0f} steps, "
            f"more than MAX_STEPS ({MAX_STEPS})")


@dataclass(frozen=True)
class Drive:
    """Transition per unit load of one state and edge, from the max_capacitance search."""
    seconds_per_farad: float


def window(setup, drive, slew, load, edge_in, edge_out, label):
    """Stop time and step of one point from a rough output edge estimate."""
    corner = setup.corner
    ramp = corner.ramp_seconds(slew, edge_in)
    load_farad = load * corner.cap_scale
    output_full = ((INTRINSIC_EDGE + drive.seconds_per_farad * load_farad)
                   / corner.slew_share(edge_out))
    stop = RAMP_START + ramp + SETTLE_EDGES * output_full + STOP_MARGIN
    edge_time = max(output_full, ramp / RAMP_PER_EDGE)
    step = min(max(edge_time / STEPS_PER_EDGE, STEP_MIN), STEP_MAX)
    check_steps(f"{label} at slew {slew:.6g}, load {load:.6g}", stop, step, SETTLE_RUNS)
    return ramp, stop, step


def release_window(setup, slew, load, edge_in, label):
    """Stop time and step of one disable point from the pull resistor's R C."""
    corner = setup.corner
    ramp = corner.ramp_seconds(slew, edge_in)
    moved = -math.log(1 - RELEASE_SHARE)
    release = INTRINSIC_EDGE + PULL_RESISTANCE * load * corner.cap_scale * moved
    stop = RAMP_START + ramp + SETTLE_EDGES * release + STOP_MARGIN
    edge_time = max(release, ramp / RAMP_PER_EDGE)
    step = min(max(edge_time / STEPS_PER_EDGE, STEP_MIN), STEP_MAX)
    check_steps(f"{label} at slew {slew:.6g}, load {load:.6g}", stop, step, SETTLE_RUNS)
    return ramp, stop, step


def settle_test(corner, edge):
    """Control-block test that the output ended within 5% of its final rail."""
    if edge == "rise":
        return f"final > {spice.number((1 - SETTLE_SHARE) * corner.vdd)}"
    return f"final < {spice.number(SETTLE_SHARE * corner.vdd)}"


def settled(corner, edge, final):
    if edge == "rise":
        return final > (1 - SETTLE_SHARE) * corner.vdd
    return final < SETTLE_SHARE * corner.vdd


def ramp_fields(corner, edge_in, ramp, load, stop, step, tag):
    """Input ramp, load, run length and retries of one point."""
    v_start, v_end = (0.0, corner.vdd) if edge_in == "rise" else (corner.vdd, 0.0)
    return {
        "tag": tag,
        "v_start": spice.number(v_start),
        "v_end": spice.number(v_end),
        "t_start": spice.number(RAMP_START),
        "t_end": spice.number(RAMP_START + ramp),
        "load": spice.number(load * corner.cap_scale),
        "stop": spice.number(stop),
        "step": spice.number(step),
        "runs": SETTLE_RUNS,
        "growth": STOP_GROWTH,
        "last_stop": spice.number(last_stop(stop, SETTLE_RUNS)),
    }


def point_fields(setup, state, edge, slew, load, drive, tag):
    corner = setup.corner
    edge_in = input_edge(state, edge)
    label = f"{setup.cell} {state.label} {edge} point {tag}"
    ramp, stop, step = window(setup, drive, slew, load, edge_in, edge, label)
    vdd = corner.vdd
    first, second = corner.thresholds(edge)
    header = corner.header
    in_mid = getattr(header, f"input_threshold_pct_{edge_in}") / 100.0 * vdd
    out_mid = getattr(header, f"output_threshold_pct_{edge}") / 100.0 * vdd
    return {
        **ramp_fields(corner, edge_in, ramp, load, stop, step, tag),
        "settled": settle_test(corner, edge),
        "pin": state.pin.lower(),
        "output": state.output.lower(),
        "v_in_mid": spice.number(in_mid),
        "v_out_mid": spice.number(out_mid),
        "in_edge": edge_in,
        "out_edge": edge,
        "v_first": spice.number(first),
        "v_second": spice.number(second),
    }


def release_fields(setup, state, edge, slew, load, tag):
    corner = setup.corner
    edge_in = input_edge(state, edge)
    label = f"{setup.cell} {state.label} {edge} point {tag}"
    ramp, stop, step = release_window(setup, slew, load, edge_in, label)
    vdd = corner.vdd
    in_mid = getattr(corner.header, f"input_threshold_pct_{edge_in}") / 100.0 * vdd
    return {
        **ramp_fields(corner, edge_in, ramp, load, stop, step, tag),
        "sign": 1 if edge == "rise" else -1,
        "v_share": spice.number(RELEASE_SHARE * vdd),
        "pin": state.pin.lower(),
        "output": state.output.lower(),
        "v_in_mid": spice.number(in_mid),
        "in_edge": edge_in,
        "out_edge": edge,
    }


def deck_header(setup, state, title):
    corner = setup.corner
    return {
        "title": title,
        "models": corner.models(),
        "netlist": str(setup.netlist),
        "temp": spice.number(corner.temp),
        "instance": setup.instance(),
        "vdd": spice.number(corner.vdd),
        "sides": side_sources(setup, state),
        "pin": state.pin.lower(),
        "output": state.output.lower(),
    }


# -----------------------------------------------------------------------------
# NLDM points
# -----------------------------------------------------------------------------
def arc_decks(setup, state, edge, points, drive):
    """Decks for (slew, load) points of one state and output edge."""
    if edge not in state.edges:
        raise CharacterisationError(f"{setup.cell} {state.label} has no {edge} output edge")
    kind = state.kind
    body = spice.template({"combinational": "arc.sp", "enable": "enable.sp",
                           "disable": "disable.sp"}[kind])
    point_text = spice.template("disable_point.sp" if kind == "disable" else "arc_point.sp")
    values = ("delay", "driven", "final") if kind == "disable" else \
        ("delay", "first", "second", "final")
    decks = []
    for start in range(0, len(points), POINTS_PER_DECK):
        chunk = points[start:start + POINTS_PER_DECK]
        blocks, tags = [], []
        for index, (slew, load) in enumerate(chunk):
            tag = f"p{index}"
            tags.append(tag)
            if kind == "disable":
                fields = release_fields(setup, state, edge, slew, load, tag)
            else:
                fields = point_fields(setup, state, edge, slew, load, drive, tag)
            blocks.append(spice.render(point_text, fields))
        title = f"{setup.cell} {state.label} {edge}"
        fields = deck_header(setup, state, title)
        fields["points"] = "\n".join(blocks)
        fields.update(three_state_fields(setup, edge, kind))
        name = f"{setup.cell}.{state.label}.{edge}.{start // POINTS_PER_DECK}"
        decks.append(spice.Deck(name=name, text=spice.render(body, fields), tags=tuple(tags),
                                values=values))
    return decks


def three_state_fields(setup, edge, kind):
    """Start level of an enabled output, or the pull resistor of a released one."""
    vdd = setup.corner.vdd
    if kind == "enable":
        return {"v_other": spice.number(0.0 if edge == "rise" else vdd)}
    if kind == "disable":
        return {"resistance": spice.number(PULL_RESISTANCE),
                "v_pull": spice.number(vdd if edge == "rise" else 0.0)}
    return {}


def measured(setup, edge, values, label):
    """Delay and table transition, in library time units, of one point."""
    corner = setup.corner
    final = values["final"]
    if not settled(corner, edge, final):
        raise CharacterisationError(f"{label}: output did not settle ({final:.3g} V at the end)")
    transition = (values["second"] - values["first"]) / corner.derate / corner.time_scale
    if transition <= 0:
        raise CharacterisationError(f"{label}: transition {transition:.3g} is not positive")
    return values["delay"] / corner.time_scale, transition


def released(setup, edge, values, label):
    """Delay of one disable point, in library time units; it has no transition.

    The driver must hold the output past the slew threshold next to its rail
    against the pull resistor, or the side state does not drive it.
    """
    corner = setup.corner
    driven = values["driven"]
    first = corner.thresholds(edge)[0]
    held = driven < first if edge == "rise" else driven > first
    if not held:
        level = "low" if edge == "rise" else "high"
        raise CharacterisationError(f"{label}: output starts at {driven:.3g} V, not driven "
                                    f"{level} past {first:.3g} V against the pull resistor")
    return values["delay"] / corner.time_scale, None


def point_figures(setup, state, edge, values, label):
    if state.kind == "disable":
        return released(setup, edge, values, label)
    return measured(setup, edge, values, label)


def judged(state):
    """Figures of a point that the grid judges: delay and transition, or delay alone."""
    return (0,) if state.kind == "disable" else (0, 1)


# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------
def initial_slews(corner):
    """index_1 from 10 ps to default_max_transition, geometric to start with."""
    first = FIRST_SLEW / corner.time_scale
    last = corner.header.default_max_transition
    return [float(s) for s in np.geomspace(first, last, START_POINTS)]


def initial_loads(corner, max_capacitance):
    first = FIRST_LOAD / corner.cap_scale
    return [float(c) for c in np.geomspace(first, max_capacitance, START_POINTS)]


def miss_limit(value, percent, ps, time_scale):
    return max(percent / 100.0 * abs(value), ps * 1e-12 / time_scale)


@dataclass
class PinResult:
    """Tables of every state of one related pin, on one shared grid."""
    pin: str
    states: list
    slews: list
    loads: list
    delay: dict = field(default_factory=dict)        # (state index, edge) -> array
    transition: dict = field(default_factory=dict)
    error: dict = field(default_factory=dict)        # (state index or sense, edge) -> worst miss
    rounds: int = 0
    points: int = 0


class PinSweep:
    """Adaptive NLDM grid of one related pin, every state and both edges."""

    def __init__(self, setup, states, drives, runner, merged):
        self.setup = setup
        self.states = states
        self.drives = drives
        self.runner = runner
        self.merged = merged
        self.values = {}                   # (state index, edge, slew, load) -> (delay, transition)

    def run(self, slews, loads):
        name = f"{self.setup.cell} {self.states[0].pin}"
        for axis, values in (("slews", slews), ("loads", loads)):
            if len(values) > MAX_POINTS:
                raise CharacterisationError(
                    f"{name}: {len(values)} {axis} is more than MAX_POINTS ({MAX_POINTS})")
        for round_count in range(REFINE_ROUNDS):
            # grid and interval midpoints
            slew_mids = [(a + b) / 2 for a, b in zip(slews, slews[1:])]
            load_mids = [(a + b) / 2 for a, b in zip(loads, loads[1:])]
            points = {(s, c) for s in slews for c in loads}
            points |= {(s, c) for s in slew_mids for c in loads}
            points |= {(s, c) for s in slews for c in load_mids}
            self.simulate(points)

            # split missing intervals
            slew_miss = self._misses(slews, loads, axis=0)
            load_miss = self._misses(slews, loads, axis=1)
            new_slews = self._choose(slews, slew_miss)
            new_loads = self._choose(loads, load_miss)
            if not new_slews and not new_loads:
                break
            slews = sorted(slews + new_slews)
            loads = sorted(loads + new_loads)
        else:
            raise CharacterisationError(
                f"{name}: grid refinement did not end within REFINE_ROUNDS ({REFINE_ROUNDS})")
        return self._result(slews, loads, round_count + 1)

    def simulate(self, points):
        pending = {}
        for index, state in enumerate(self.states):
            for edge in state.edges:
                pending[(index, edge)] = sorted(
                    {p for p in points if (index, edge, *p) not in self.values})
        jobs = []
        for (index, edge), missing in pending.items():
            if missing:
                for deck in arc_decks(self.setup, self.states[index], edge, missing,
                                      self.drives[(index, edge)]):
                    jobs.append((index, edge, deck))
        if not jobs:
            return
        results = self.runner.run_all([deck for _, _, deck in jobs],
                                      label=f"{self.setup.cell} {self.states[0].pin}")
        for (index, edge, deck), result in zip(jobs, results):
            start = int(deck.name.rsplit(".", 1)[1]) * POINTS_PER_DECK
            for tag, values in result.items():
                point = pending[(index, edge)][start + int(tag[1:])]
                self.values[(index, edge, *point)] = point_figures(
                    self.setup, self.states[index], edge, values, f"{deck.name} {tag}")

    def _surfaces(self):
        """Getters of each state and edge, then the merged ones, with the figures judged."""
        surfaces = []
        for index, state in enumerate(self.states):
            for edge in state.edges:
                surfaces.append(((index, edge),
                                 lambda s, c, i=index, e=edge: self.values[(i, e, s, c)],
                                 judged(state)))
        if self.merged and len(self.states) > 1:
            groups = {}
            for index, state in enumerate(self.states):
                groups.setdefault(state.group, []).append(index)
            for group, members in groups.items():
                for edge in EDGES:
                    sharing = [i for i in members if edge in self.states[i].edges]
                    if len(sharing) < 2:
                        continue

                    def slowest(s, c, members=sharing, edge=edge):
                        return max((self.values[(i, edge, s, c)] for i in members),
                                   key=lambda pair: pair[0])
                    surfaces.append(((group, edge), slowest, judged(self.states[sharing[0]])))
        return surfaces

    def _misses(self, slews, loads, axis):
        """Worst miss ratio of each interval's midpoint, over states, edges and figures."""
        axis_values = slews if axis == 0 else loads
        worst = [0.0] * (len(axis_values) - 1)
        for _, surface, figures in self._surfaces():
            for i in range(len(axis_values) - 1):
                mid = (axis_values[i] + axis_values[i + 1]) / 2
                across = loads if axis == 0 else slews
                for other in across:
                    if axis == 0:
                        low, high, middle = surface(slews[i], other), surface(slews[i + 1], other), surface(mid, other)
                    else:
                        low, high, middle = surface(other, loads[i]), surface(other, loads[i + 1]), surface(other, mid)
                    for figure in figures:
                        interpolated = (low[figure] + high[figure]) / 2
                        ratio = abs(interpolated - middle[figure]) / miss_limit(
                            middle[figure], REFINE_PCT, REFINE_PS, self.setup.corner.time_scale)
                        worst[i] = max(worst[i], ratio)
        return worst

    def _choose(self, axis_values, misses):
        room = MAX_POINTS - len(axis_values)
        failing = sorted((ratio, i) for i, ratio in enumerate(misses) if ratio > 1.0)
        failing.reverse()
        chosen = failing[:max(room, 0)]
        return [(axis_values[i] + axis_values[i + 1]) / 2 for _, i in chosen]

    def _result(self, slews, loads, rounds):
        result = PinResult(pin=self.states[0].pin, states=self.states, slews=slews, loads=loads,
                           rounds=rounds, points=len(self.values))
        for index, state in enumerate(self.states):
            for edge in state.edges:
                grid = [[self.values[(index, edge, s, c)] for c in loads] for s in slews]
                result.delay[(index, edge)] = np.array([[pair[0] for pair in row] for row in grid])
                if state.kind != "disable":
                    result.transition[(index, edge)] = np.array(
                        [[pair[1] for pair in row] for row in grid])

        # the merged hd surfaces are what gets written, so they are judged too
        for key, surface, figures in self._surfaces():
            result.error[key] = self._final_error(surface, slews, loads, figures)
        return result

    def _final_error(self, surface, slews, loads, figures=(0, 1)):
        """Worst midpoint miss of the final grid as (ratio to 5% or 2 ps, percent, ps)."""
        triples = []
        for i in range(len(slews) - 1):
            middle = (slews[i] + slews[i + 1]) / 2
            triples += [((slews[i], c), (slews[i + 1], c), (middle, c)) for c in loads]
        for j in range(len(loads) - 1):
            middle = (loads[j] + loads[j + 1]) / 2
            triples += [((s, loads[j]), (s, loads[j + 1]), (s, middle)) for s in slews]
        time_scale = self.setup.corner.time_scale
        worst = (0.0, 0.0, 0.0)
        for a, b, m in triples:
            low, high, middle = surface(*a), surface(*b), surface(*m)
            for figure in figures:
                miss = abs((low[figure] + high[figure]) / 2 - middle[figure])
                limit = miss_limit(middle[figure], ACCEPT_PCT, ACCEPT_PS, time_scale)
                if miss / limit > worst[0]:
                    pct = 100 * miss / abs(middle[figure]) if middle[figure] else float("inf")
                    worst = (miss / limit, pct, miss * time_scale * 1e12)
        return worst


# -----------------------------------------------------------------------------
# max_capacitance
# -----------------------------------------------------------------------------
def input_sources(setup):
    return "\n".join(f"v_{name.lower()} {name.lower()} 0 pwl(0 0 1 0)" for name in setup.inputs)


def search_alters(setup, state, edge_in, ramp):
    """PWL of every input for one search: the related pin ramps, the others hold."""
    vdd = setup.corner.vdd
    lines = []
    levels = dict(state.side)
    for name in setup.inputs:
        source = f"v_{name.lower()}"
        if name == state.pin:
            v_start, v_end = (0.0, vdd) if edge_in == "rise" else (vdd, 0.0)
            points = [0, v_start, RAMP_START, v_start, RAMP_START + ramp, v_end, 1, v_end]
        else:
            level = vdd if levels.get(name) else 0.0
            points = [0, level, 1, level]
        lines.append(f"alter @{source}[pwl] = [ {' '.join(spice.number(p) for p in points)} ]")
    return "\n".join(lines)


def maxcap_deck(setup, states):
    """One deck searching, for every state and edge, the load whose transition is the limit."""
    corner = setup.corner
    limit = corner.header.default_max_transition
    blocks, tags = [], []
    search_text = spice.template("maxcap_search.sp")
    outputs = {state.output for state in states}
    if len(outputs) != 1:
        raise CharacterisationError(f"{setup.cell}: max_capacitance search wants one output")
    for index, state in enumerate(states):
        for edge in EDGES:
            edge_in = input_edge(state, edge)
            ramp = corner.ramp_seconds(limit, edge_in)
            target = limit * corner.derate * corner.time_scale
            output_full = target / corner.slew_share(edge)
            first, second = corner.thresholds(edge)
            tag = f"s{index}{edge[0]}"
            tags.append(tag)
            stop = RAMP_START + ramp + SETTLE_EDGES * output_full + SEARCH_MARGIN
            step = min(output_full / SEARCH_STEPS, STEP_MAX)
            check_steps(f"{setup.cell} {state.label} {edge} max_capacitance search",
                        stop, step, SETTLE_RUNS)
            blocks.append(spice.render(search_text, {
                "tag": tag,
                "alters": search_alters(setup, state, edge_in, ramp),
                "target": spice.number(target),
                "load_low": spice.number(SEARCH_LOW),
                "load_high": spice.number(SEARCH_HIGH),
                "load_floor": spice.number(SEARCH_FLOOR),
                "count": SEARCH_COUNT,
                "tolerance": spice.number(SEARCH_TOLERANCE),
                "stop": spice.number(stop),
                "step": spice.number(step),
                "runs": SETTLE_RUNS,
                "growth": STOP_GROWTH,
                "last_stop": spice.number(last_stop(stop, SETTLE_RUNS)),
                "settled": settle_test(corner, edge),
                "output": state.output.lower(),
                "v_first": spice.number(first),
                "v_second": spice.number(second),
                "out_edge": edge,
            }))
    fields = {
        "title": setup.cell,
        "models": corner.models(),
        "netlist": str(setup.netlist),
        "temp": spice.number(corner.temp),
        "instance": setup.instance(),
        "vdd": spice.number(corner.vdd),
        "inputs": input_sources(setup),
        "output": states[0].output.lower(),
        "searches": "\n".join(blocks),
    }
    return spice.Deck(name=f"{setup.cell}.maxcap", text=spice.render(spice.template("maxcap.sp"), fields),
                      tags=tuple(tags), values=("load", "transition", "found", "count"))


def max_capacitance(setup, states, runner):
    """max_capacitance in library units, and the drive estimate of every state and edge."""
    corner = setup.corner
    result = runner.run(maxcap_deck(setup, states))
    drives, loads = {}, []
    for index, state in enumerate(states):
        for edge in EDGES:
            values = result[f"s{index}{edge[0]}"]
            if values["found"] != 1:
                raise CharacterisationError(
                    f"{setup.cell} {state.label} {edge}: max_capacitance search did not converge "
                    f"within SEARCH_COUNT ({SEARCH_COUNT}) loads")
            if values["load"] <= 0:
                raise CharacterisationError(f"{setup.cell} {state.label} {edge}: "
                                            f"max_capacitance search gave {values['load']:.3g} F")
            loads.append(values["load"] / corner.cap_scale)
            drives[(index, edge)] = Drive(values["transition"] / values["load"])
    return min(loads), drives


# -----------------------------------------------------------------------------
# Input pin capacitance
# -----------------------------------------------------------------------------
@dataclass
class PinCapacitance:
    """Charge over swing of one input pin, per side state and input edge."""
    states: dict = field(default_factory=dict)       # state label -> {edge: library units}

    def largest(self, edge):
        return max(values[edge] for values in self.states.values())

    @property
    def rise(self):
        return self.largest("rise")

    @property
    def fall(self):
        return self.largest("fall")

    @property
    def mean(self):
        return (self.rise + self.fall) / 2


def pincap_ramp(corner, edge_in):
    """Full-swing input ramp of the capacitance runs."""
    return PINCAP_SLEW / corner.slew_share(edge_in)


def capacitance_states(states):
    """States of the input capacitance runs.

    A three-state control pin is run under its enable states alone, because
    each disable state repeats the side inputs of one of them.
    """
    return [state for state in states if state.kind in ("combinational", "enable")]


def charge_fields(setup, edge, label):
    """Ramp, stop and step of one charge-over-swing run at a pin."""
    corner = setup.corner
    ramp = pincap_ramp(corner, edge)
    v_start, v_end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    stop, step = RAMP_START + ramp + PINCAP_SETTLE, ramp / PINCAP_STEPS
    check_steps(f"{setup.cell} {label} {edge} capacitance run", stop, step, 1)
    return {
        "tag": f"c{edge[0]}",
        "v_start": spice.number(v_start),
        "v_end": spice.number(v_end),
        "t_start": spice.number(RAMP_START),
        "t_end": spice.number(RAMP_START + ramp),
        "stop": spice.number(stop),
        "step": spice.number(step),
    }


def pincap_decks(setup, states):
    """One deck per related pin and state, rise and fall input edges."""
    point_text = spice.template("pincap_point.sp")
    decks = []
    for state in states:
        blocks, tags = [], []
        for edge_in in EDGES:
            fields = charge_fields(setup, edge_in, state.label)
            tags.append(fields["tag"])
            blocks.append(spice.render(point_text, {
                **fields,
                "load": spice.number(PINCAP_LOAD),
                "output": state.output.lower(),
            }))
        fields = deck_header(setup, state, f"{setup.cell} {state.label} capacitance")
        fields["points"] = "\n".join(blocks)
        decks.append(spice.Deck(name=f"{setup.cell}.{state.label}.pincap",
                                text=spice.render(spice.template("arc.sp"), fields),
                                tags=tuple(tags), values=("charge", "final")))
    return decks


def charge_capacitance(corner, edge_in, charge, label):
    """Capacitance in library units from the source charge over one input edge.

    ngspice counts a source's current positive into its plus node, so a rising
    input that charges the pin draws negative charge. A charge of the other
    sign means a swapped edge and fails.
    """
    drawn = -charge if edge_in == "rise" else charge
    if not drawn > 0:
        raise CharacterisationError(f"{label}: {edge_in} input drew {charge:.4g} C, "
                                    f"not a charge into the pin")
    return drawn / corner.vdd / corner.cap_scale


def pin_capacitance(setup, states, runner):
    """Capacitance of every input pin under every state and input edge."""
    corner = setup.corner
    states = capacitance_states(states)
    results = runner.run_all(pincap_decks(setup, states), label=f"{setup.cell} capacitance")
    capacitance = {}
    for state, result in zip(states, results):
        label = f"{setup.cell} {state.label}"
        measured_edges = {}
        for edge_in in EDGES:
            values = result[f"c{edge_in[0]}"]

            # The output must switch, or the side state is not the one meant. A
            # three-state output ends at its enabled level after either control edge.
            edge_out = edge_in if state.sense == "positive_unate" else \
                ("fall" if edge_in == "rise" else "rise")
            if state.kind == "enable":
                edge_out = state.edges[0]
            if not settled(corner, edge_out, values["final"]):
                raise CharacterisationError(
                    f"{label}: output did not switch in the capacitance run "
                    f"({values['final']:.3g} V at the end)")
            measured_edges[edge_in] = charge_capacitance(corner, edge_in, values["charge"], label)
        pin = capacitance.setdefault(state.pin, PinCapacitance())
        pin.states[state.label] = measured_edges
    return capacitance


# -----------------------------------------------------------------------------
# Three-state output capacitance
# -----------------------------------------------------------------------------
def off_sides(setup, states):
    """(output, side inputs) with the driver off, one per enable state, in input order."""
    found = []
    for state in states:
        if state.kind != "enable":
            continue
        levels = dict(state.side)
        levels[state.pin] = 1 if input_edge(state, state.edges[0]) == "fall" else 0
        side = tuple((name, levels[name]) for name in setup.inputs if name in levels)
        if (state.output, side) not in found:
            found.append((state.output, side))
    return found


def off_label(output, side):
    return f"{output}@" + "".join(f"{name}{value}" for name, value in side)


def output_cap_decks(setup, sides):
    """One deck per output and side state, the output driven up and down by a source."""
    corner = setup.corner
    point_text = spice.template("output_cap_point.sp")
    decks = []
    for output, side in sides:
        label = off_label(output, side)
        blocks, tags = [], []
        for edge in EDGES:
            fields = charge_fields(setup, edge, label)
            tags.append(fields["tag"])
            blocks.append(spice.render(point_text, fields))
        fields = {
            "title": f"{setup.cell} {label} capacitance",
            "models": corner.models(),
            "netlist": str(setup.netlist),
            "temp": spice.number(corner.temp),
            "instance": setup.instance(),
            "vdd": spice.number(corner.vdd),
            "sides": level_sources(setup, side),
            "output": output.lower(),
            "points": "\n".join(blocks),
        }
        decks.append(spice.Deck(name=f"{setup.cell}.{label}.outcap",
                                text=spice.render(spice.template("output_cap.sp"), fields),
                                tags=tuple(tags), values=("charge", "first", "last")))
    return decks


def output_capacitance(setup, states, runner):
    """Capacitance of every three-state output with its driver off, per side state and edge."""
    corner = setup.corner
    sides = off_sides(setup, states)
    if not sides:
        return {}
    results = runner.run_all(output_cap_decks(setup, sides),
                             label=f"{setup.cell} output capacitance")
    capacitance = {}
    for (output, side), result in zip(sides, results):
        label = f"{setup.cell} {off_label(output, side)}"
        measured_edges = {}
        for edge in EDGES:
            values = result[f"c{edge[0]}"]

            # a driver that is on pulls against the source at one rail or the other
            for moment in ("first", "last"):
                if not abs(values[moment]) <= OFF_CURRENT:
                    raise CharacterisationError(
                        f"{label}: {edge} run drew {values[moment]:.3g} A at its {moment} "
                        f"point, more than OFF_CURRENT ({OFF_CURRENT:g} A), so the driver is on")
            measured_edges[edge] = charge_capacitance(corner, edge, values["charge"], label)
        pin = capacitance.setdefault(output, PinCapacitance())
        pin.states[off_label(output, side)] = measured_edges
    return capacitance


# -----------------------------------------------------------------------------
# Whole cell
# -----------------------------------------------------------------------------
@dataclass
class CellResult:
    cell: str
    max_capacitance: float
    capacitance: dict
    pins: list                  # PinResult per related pin
    output_capacitance: dict = field(default_factory=dict)     # three-state outputs only


def state_drives(states, combinational, found):
    """Drive estimate of every state and edge.

    An enable arc takes the slowest combinational drive of its output and
    edge. A disable arc has none, because its window comes from the pull
    resistor.
    """
    drives = {}
    for index, state in enumerate(states):
        for edge in state.edges:
            if state.kind == "combinational":
                position = next(k for k, other in enumerate(combinational) if other is state)
                drives[(index, edge)] = found[(position, edge)]
            elif state.kind == "enable":
                same = [found[(k, edge)] for k, other in enumerate(combinational)
                        if other.output == state.output]
                if not same:
                    raise CharacterisationError(f"{state.label}: no combinational arc drives "
                                                f"{state.output}")
                drives[(index, edge)] = max(same, key=lambda drive: drive.seconds_per_farad)
            else:
                drives[(index, edge)] = None
    return drives


def characterise_cell(setup, runner, merged):
    states = setup.states
    combinational = [state for state in states if state.kind == "combinational"]
    if not combinational:
        raise CharacterisationError(f"{setup.cell}: no combinational state for the "
                                    f"max_capacitance search")
    max_cap, found = max_capacitance(setup, combinational, runner)
    drives = state_drives(states, combinational, found)
    capacitance = pin_capacitance(setup, states, runner)
    outputs = output_capacitance(setup, states, runner)
    slews = initial_slews(setup.corner)
    loads = initial_loads(setup.corner, max_cap)
    pins = []
    for pin in dict.fromkeys(state.pin for state in states):
        members = [i for i, state in enumerate(states) if state.pin == pin]
        pin_states = [states[i] for i in members]
        pin_drives = {(k, edge): drives[(i, edge)] for k, i in enumerate(members)
                      for edge in states[i].edges}
        sweep = PinSweep(setup, pin_states, pin_drives, runner, merged)
        pins.append(sweep.run(list(slews), list(loads)))
    return CellResult(cell=setup.cell, max_capacitance=max_cap, capacitance=capacitance, pins=pins,
                      output_capacitance=outputs)
