# =============================================================================
# faceff/nets/generate.py  seeded sky130 RC trees and their designs
# =============================================================================
import dataclasses
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from faceff.library import build, kits, liberty
from faceff.nets import rcnet, spef
from faceff.errors import FaceffError, KitError, LibertyError
from faceff.files import Outputs
from faceff.nets.rcnet import NetError

ROOT           = Path(__file__).resolve().parents[2]
LIBERTY_FOLDER = ROOT / "liberty"
CASES          = ROOT / "tests" / "cases" / "nets"

ROUTING        = ("li1", "met1", "met2")
SECTION_LENGTH = 10.0        # um, longest pi section of a wire
GRID           = 5           # nm, placement grid
SETS           = ("development", "far_end", "unseen")
SEEDS          = {"development": 1}
PLACE_TRIES    = 100
LOAD_SHARE     = 0.75        # of the driver's max_capacitance

# Per net of a set: span range (um), sink count range and layer style.
KINDS = (
    ((10, 40),   (1, 2), "li1"),
    ((10, 40),   (1, 2), "met2"),
    ((10, 40),   (4, 8), "li1"),
    ((10, 40),   (4, 8), "met2"),
    ((60, 180),  (1, 2), "li1"),
    ((60, 180),  (1, 2), "met2"),
    ((60, 180),  (4, 8), "li1"),
    ((60, 180),  (4, 8), "met2"),
    ((150, 300), (1, 2), "li1"),
    ((250, 500), (1, 2), "met2"),
    ((150, 300), (4, 8), "li1"),
    ((250, 500), (4, 8), "met2"),
)

# Layer odds per leg direction, and the height over width of the placement box.
STYLES = {
    "li1":  {"horizontal": {"li1": 0.7, "met1": 0.3},
             "vertical":   {"li1": 0.7, "met2": 0.3},
             "aspect":     (0.5, 2.0)},
    "met2": {"horizontal": {"li1": 0.1, "met1": 0.9},
             "vertical":   {"li1": 0.05, "met2": 0.95},
             "aspect":     (2.0, 4.0)},
}

# Resistive far-end net: a met1 stub to a near sink and a long li1 run to a
# far sink (cell, pin, layer, um).
FAR_END = {
    "driver": "inv_1",
    "near":   ("inv_1", "A", "met1", 3.0),
    "far":    ("nand2_1", "A", "li1", 400.0),
}


# -----------------------------------------------------------------------------
# Layers of the tech LEF
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Layer:
    """Routing layer of the tech LEF, in ohms, farads and um.

    A segment of length L on this layer is modelled as
    R = RPERSQ * L / WIDTH and
    C = CPERSQDIST * L * WIDTH + 2 * EDGECAPACITANCE * L,
    at the layer's minimum WIDTH, to ground, with no coupling and no via
    resistance.
    """
    name: str
    width: float       # um
    sheet: float       # ohm per square
    area: float        # F per um^2
    edge: float        # F per um of one edge

    def resistance(self, length):
        return self.sheet * length / self.width

    def capacitance(self, length):
        return self.area * length * self.width + 2 * self.edge * length


_LEF_VALUES = {
    "WIDTH":                  ("width", 1.0),
    "RESISTANCE RPERSQ":      ("sheet", 1.0),
    "CAPACITANCE CPERSQDIST": ("area", 1e-12),
    "EDGECAPACITANCE":        ("edge", 1e-12),
}
_LEF_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def _lef_layers(text):
    """Statements of every LAYER block, by layer name."""
    text = re.sub(r"#[^\n]*", "", text)
    layers = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        statements = [statement.split() for statement in match.group(2).split(";")]
        layers[match.group(1)] = [words for words in statements if words]
    return layers


def read_layers(path=None, names=ROUTING):
    """Layers of the tech LEF; a missing layer or value, or a bad number, fails."""
    path = Path(path) if path is not None else kits.kit("hd").tech_lef
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise KitError(f"{path}: cannot read tech LEF ({error.strerror})") from None

    blocks = _lef_layers(text)
    layers = {}
    for name in names:
        if name not in blocks:
            raise KitError(f"{path}: layer {name} is missing")
        values = {}
        for words in blocks[name]:
            for key, (attribute, scale) in _LEF_VALUES.items():
                key_words = key.split()
                if words[:len(key_words)] != key_words:
                    continue
                if attribute in values:
                    raise KitError(f"{path}: layer {name} gives {key} twice")
                number = words[len(key_words):]
                if len(number) != 1 or not _LEF_NUMBER.match(number[0]):
                    raise KitError(f"{path}: layer {name}: {key} {' '.join(number)!r} "
                                   "is not one number")
                value = float(number[0]) * scale
                if not value > 0:
                    raise KitError(f"{path}: layer {name}: {key} {number[0]} is not positive")
                values[attribute] = value
        missing = [key for key, (attribute, _) in _LEF_VALUES.items() if attribute not in values]
        if missing:
            raise KitError(f"{path}: layer {name} has no {', '.join(missing)}")
        layers[name] = Layer(name=name, **values)
    return layers


# -----------------------------------------------------------------------------
# Sample cells of faceff's own Liberty
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class SampleCell:
    name: str                  # full kit name
    inputs: tuple              # input pin names in Liberty order
    output: str
    max_capacitance: float     # F
    capacitance: dict          # pin -> {"mean", "rise", "fall"} in F


def default_liberty(library, corner="tt"):
    prefix = kits.kit(library).prefix
    return LIBERTY_FOLDER / f"{build.LIBRARY_PREFIX}{prefix}{kits.CORNERS[corner]}.lib"


def sample_cells(library, path):
    """Sample cells of one library from faceff's Liberty at path."""
    prefix = kits.kit(library).prefix
    written = liberty.read_liberty(path)
    if not written.name.startswith(build.LIBRARY_PREFIX + prefix):
        raise LibertyError(f"{path}: library {written.name} is not faceff's {library} library")
    scale = written.header.capacitance_scale
    found = {cell.name: cell for cell in written.cells}

    cells = {}
    for short in build.SAMPLE:
        cell = found.get(prefix + short)
        if cell is None:
            raise LibertyError(f"{path}: cell {prefix + short} is missing")
        inputs = [pin for pin in cell.pins if pin.direction == "input"]
        outputs = [pin for pin in cell.pins if pin.direction == "output"]
        if len(outputs) != 1 or not inputs:
            raise LibertyError(f"{path}: {cell.name} needs one output and an input")
        capacitance = {}
        for pin in inputs:
            figures = {"mean": pin.capacitance, "rise": pin.rise_capacitance,
                       "fall": pin.fall_capacitance}
            if any(value is None or not value > 0 for value in figures.values()):
                raise LibertyError(f"{path}: {cell.name} pin {pin.name} lacks a positive "
                                   "capacitance, rise_capacitance or fall_capacitance")
            capacitance[pin.name] = {key: value * scale for key, value in figures.items()}
        if outputs[0].max_capacitance is None or not outputs[0].max_capacitance > 0:
            raise LibertyError(f"{path}: {cell.name} pin {outputs[0].name} lacks "
                               "max_capacitance")
        cells[short] = SampleCell(name=cell.name, inputs=tuple(pin.name for pin in inputs),
                                  output=outputs[0].name,
                                  max_capacitance=outputs[0].max_capacitance * scale,
                                  capacitance=capacitance)
    return cells


# -----------------------------------------------------------------------------
# Designs
# -----------------------------------------------------------------------------
@dataclass
class Instance:
    name: str
    cell: SampleCell
    pins: dict                 # pin -> signal


@dataclass
class Design:
    """Generated nets with their instances; the nets hold wire capacitance only."""
    name: str
    library: str
    command: str
    source: str                # Liberty file name
    nets: list = field(default_factory=list)
    lengths: dict = field(default_factory=dict)    # net -> layer -> um of wire
    instances: dict = field(default_factory=dict)
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)

    def driver_cell(self, net):
        return self.instances[net.driver.split(":")[0]].cell

    def connect(self, name, cell, tied):
        """An instance whose pins not in tied go to ports of their own."""
        pins = {}
        for pin in (*cell.inputs, cell.output):
            if pin in tied:
                pins[pin] = tied[pin]
                continue
            pins[pin] = f"{name}_{pin}"
            (self.outputs if pin == cell.output else self.inputs).append(pins[pin])
        self.instances[name] = Instance(name, cell, pins)

    def pin_loads(self, net, edge=None):
        """Sink node -> pin capacitance in F (edge rise or fall, or the mean)."""
        key = edge or "mean"
        return {node: self.instances[instance].cell.capacitance[pin][key]
                for node, (instance, pin) in net.sinks.items()}

    def loaded(self, net, edge=None):
        """The net with each sink's pin capacitance added, as a testbench drives it."""
        capacitors = dict(net.capacitors)
        for node, farads in self.pin_loads(net, edge).items():
            capacitors[node] = capacitors.get(node, 0.0) + farads
        return dataclasses.replace(net, resistors=list(net.resistors), capacitors=capacitors,
                                   sinks=dict(net.sinks), cells=dict(net.cells))


# -----------------------------------------------------------------------------
# Draws
# -----------------------------------------------------------------------------
class Draws:
    """Seeded draws built on uniform doubles alone, the most stable stream of numpy."""

    def __init__(self, seed):
        self.generator = np.random.default_rng(seed)

    def uniform(self, low, high):
        return low + (high - low) * float(self.generator.random())

    def whole(self, low, high):
        """An integer from low to high, both included."""
        return min(high, low + int(self.generator.random() * (high - low + 1)))

    def pick(self, odds):
        """A key of odds, drawn by its weight."""
        point = self.generator.random() * sum(odds.values())
        for key, weight in odds.items():
            point -= weight
            if point < 0:
                return key
        return key


# -----------------------------------------------------------------------------
# Rectilinear trees
# -----------------------------------------------------------------------------
@dataclass
class Tree:
    """Points on the placement grid (nm) joined by straight one-layer wires."""
    points: list = field(default_factory=list)     # (x, y)
    wires: list = field(default_factory=list)      # [point, point, layer]

    def add_point(self, point):
        self.points.append(point)
        return len(self.points) - 1

    def nearest(self, point):
        """Wire index and the point on it nearest to point, first wire on a tie."""
        best = None
        for index, (a, b, _) in enumerate(self.wires):
            (xa, ya), (xb, yb) = self.points[a], self.points[b]
            x = min(max(point[0], min(xa, xb)), max(xa, xb))
            y = min(max(point[1], min(ya, yb)), max(ya, yb))
            distance = abs(x - point[0]) + abs(y - point[1])
            if best is None or distance < best[0]:
                best = (distance, index, (x, y))
        return best

    def attach(self, point):
        """Point index on the tree nearest to point, splitting a wire when needed."""
        if not self.wires:
            return 0
        _, index, place = self.nearest(point)
        a, b, layer = self.wires[index]
        if place == self.points[a]:
            return a
        if place == self.points[b]:
            return b
        middle = self.add_point(place)
        self.wires[index] = [a, middle, layer]
        self.wires.insert(index + 1, [middle, b, layer])
        return middle

    def route(self, start, end, style, draws):
        """An L-shaped route from point index start to point index end."""
        (xs, ys), (xe, ye) = self.points[start], self.points[end]
        if draws.uniform(0, 1) < 0.5:
            corner, first, second = (xe, ys), "horizontal", "vertical"
        else:
            corner, first, second = (xs, ye), "vertical", "horizontal"
        first_layer = draws.pick(style[first])
        second_layer = draws.pick(style[second])
        if corner == self.points[start]:
            self.wires.append([start, end, second_layer])
        elif corner == self.points[end]:
            self.wires.append([start, end, first_layer])
        else:
            middle = self.add_point(corner)
            self.wires.append([start, middle, first_layer])
            self.wires.append([middle, end, second_layer])


def grid(um):
    return int(round(um * 1000 / GRID)) * GRID


def wire_length(tree, wire):
    (x0, y0), (x1, y1) = tree.points[wire[0]], tree.points[wire[1]]
    return (abs(x1 - x0) + abs(y1 - y0)) / 1000


def wire_capacitance(tree, layers):
    return sum(layers[wire[2]].capacitance(wire_length(tree, wire)) for wire in tree.wires)


def tree_net(name, tree, names, layers):
    """Net of a tree, each wire cut into equal pi sections of at most SECTION_LENGTH.

    names maps point indices to pin nodes, the driver's at point 0. Every other
    node is NAME:k, numbered in the order of a walk from the driver.
    """
    links = {}
    for wire in tree.wires:
        a, b, _ = wire
        links.setdefault(a, []).append((b, wire))
        links.setdefault(b, []).append((a, wire))

    nodes = {0: names[0]}
    resistors, capacitors = [], {names[0]: 0.0}
    counter = 0
    stack = [0]
    while stack:
        here = stack.pop()
        for there, wire in reversed(links.get(here, [])):
            if there in nodes:
                continue
            length = wire_length(tree, wire)
            if not length > 0:
                raise NetError(f"{name}: wire of zero length at {tree.points[here]} nm")
            sections = max(1, math.ceil(length / SECTION_LENGTH - 1e-9))
            ohms = layers[wire[2]].resistance(length / sections)
            farads = layers[wire[2]].capacitance(length / sections)

            # pi sections, half of each capacitor at either end
            previous = nodes[here]
            for number in range(sections):
                if number == sections - 1 and there in names:
                    node = names[there]
                else:
                    counter += 1
                    node = f"{name}:{counter}"
                resistors.append((previous, node, ohms))
                capacitors[previous] += farads / 2
                capacitors[node] = capacitors.get(node, 0.0) + farads / 2
                previous = node
            nodes[there] = previous
            stack.append(there)

    if len(nodes) != len(tree.points):
        raise NetError(f"{name}: {len(tree.points) - len(nodes)} tree points are not reached")
    return rcnet.Net(name=name, driver=names[0], resistors=resistors, capacitors=capacitors)


# -----------------------------------------------------------------------------
# Sets
# -----------------------------------------------------------------------------
def choose_driver(cells, load, first):
    """First sample cell, from position first on, that takes load within LOAD_SHARE."""
    count = len(build.SAMPLE)
    for step in range(count):
        short = build.SAMPLE[(first + step) % count]
        if load <= LOAD_SHARE * cells[short].max_capacitance:
            return short
    raise NetError(f"no sample cell drives {load * 1e15:.1f} fF")


def sink_pins(draws, cells, count):
    pins = []
    for _ in range(count):
        short = build.SAMPLE[draws.whole(0, len(build.SAMPLE) - 1)]
        inputs = cells[short].inputs
        pins.append((short, inputs[draws.whole(0, len(inputs) - 1)]))
    return pins


def place(draws, tree, width, height):
    """A grid point in the box sharing neither x nor y with a point placed before.

    Distinct coordinates keep every L route off the pins still to be routed,
    so no wire of zero length is made.
    """
    xs = {point[0] for point in tree.points}
    ys = {point[1] for point in tree.points}
    for _ in range(PLACE_TRIES):
        x, y = grid(draws.uniform(0, width)), grid(draws.uniform(0, height))
        if x not in xs and y not in ys:
            return tree.add_point((x, y))
    raise NetError(f"no free point in a {width:.2f} by {height:.2f} um box "
                   f"after {PLACE_TRIES} tries")


def random_net(design, number, kind, draws, cells, layers):
    (span_low, span_high), (few, many), style = kind

    # placement box and pins
    span = draws.uniform(span_low, span_high)
    aspect = draws.uniform(*STYLES[style]["aspect"])
    width, height = span / math.sqrt(aspect), span * math.sqrt(aspect)
    sinks = sink_pins(draws, cells, draws.whole(few, many))
    tree = Tree()
    place(draws, tree, width, height)
    targets = [place(draws, tree, width, height) for _ in sinks]

    # nearest sink first, each joined to the nearest point of the tree
    (x0, y0) = tree.points[0]

    def distance(target):
        x, y = tree.points[target]
        return abs(x - x0) + abs(y - y0), target

    for target in sorted(targets, key=distance):
        tree.route(tree.attach(tree.points[target]), target, STYLES[style], draws)
    return finish(design, f"n{number}", number, tree, targets, sinks, cells, layers)


def finish(design, name, number, tree, targets, sinks, cells, layers, driver=None):
    """Net and instances of a routed tree; a driver of None is chosen by its load."""
    load = wire_capacitance(tree, layers) + sum(cells[short].capacitance[pin]["mean"]
                                                for short, pin in sinks)
    if driver is None:
        driver = choose_driver(cells, load, number - 1)
    elif load > cells[driver].max_capacitance:
        raise NetError(f"{name}: {driver} cannot drive {load * 1e15:.1f} fF")
    driver_name = f"d{number}"
    sink_names = [f"s{number}_{position}" for position in range(1, len(sinks) + 1)]

    names = {0: f"{driver_name}:{cells[driver].output}"}
    for target, instance, (_, pin) in zip(targets, sink_names, sinks):
        names[target] = f"{instance}:{pin}"
    net = tree_net(name, tree, names, layers)
    net.sinks = {names[target]: (instance, pin)
                 for target, instance, (_, pin) in zip(targets, sink_names, sinks)}
    net.check()
    if not net.is_tree():
        raise NetError(f"{name}: generated net is not a tree")

    design.connect(driver_name, cells[driver], {cells[driver].output: name})
    for instance, (short, pin) in zip(sink_names, sinks):
        design.connect(instance, cells[short], {pin: name})
    design.nets.append(net)
    design.lengths[name] = {layer: 0.0 for layer in layers}
    for wire in tree.wires:
        design.lengths[name][wire[2]] += wire_length(tree, wire)
    return net


def far_end_net(design, cells, layers):
    tree = Tree()
    tree.add_point((0, 0))
    targets, sinks = [], []
    for key, direction in (("near", (1, 0)), ("far", (0, 1))):
        short, pin, layer, length = FAR_END[key]
        targets.append(tree.add_point((direction[0] * grid(length), direction[1] * grid(length))))
        tree.wires.append([0, targets[-1], layer])
        sinks.append((short, pin))
    return finish(design, "far", 1, tree, targets, sinks, cells, layers,
                  driver=FAR_END["driver"])


def command_text(set_name, library, seed):
    words = ["faceff", "nets", "--set", set_name, "--library", library]
    if seed is not None:
        words += ["--seed", str(seed)]
    return " ".join(words)


def generate(set_name, library, seed=None, liberty_path=None, lef_path=None):
    """One set of one library as a Design."""
    if set_name not in SETS:
        raise FaceffError(f"unknown net set {set_name!r} (known: {', '.join(SETS)})")
    if set_name == "far_end":
        if seed is not None:
            raise FaceffError("the far_end net is fixed and takes no --seed")
    elif seed is None:
        if set_name not in SEEDS:
            raise FaceffError(f"the {set_name} set needs --seed")
        seed = SEEDS[set_name]
    if seed is not None and seed < 0:
        raise FaceffError(f"seed {seed} is negative")
    if set_name == "unseen" and seed in SEEDS.values():
        raise FaceffError(f"seed {seed} makes the development set and cannot make the unseen set")

    liberty_path = Path(liberty_path) if liberty_path is not None else default_liberty(library)
    cells = sample_cells(library, liberty_path)
    layers = read_layers(lef_path)

    design = Design(name=f"{set_name}_{library}", library=library,
                    command=command_text(set_name, library, seed), source=liberty_path.name)
    if set_name == "far_end":
        far_end_net(design, cells, layers)
        return design

    draws = Draws(seed)
    for number, kind in enumerate(KINDS, start=1):
        random_net(design, number, kind, draws, cells, layers)
    return design


# -----------------------------------------------------------------------------
# Writers
# -----------------------------------------------------------------------------
def verilog_text(design):
    lines = [f"// Generated by {design.command} from {design.source}; do not edit",
             f"module {design.name} ("]
    ports = [f"    input  wire {name}" for name in design.inputs]
    ports += [f"    output wire {name}" for name in design.outputs]
    lines.append(",\n".join(ports))
    lines.append(");")
    for net in design.nets:
        lines.append(f"    wire {net.name};")
    for instance in design.instances.values():
        connections = ", ".join(f".{pin}({signal})" for pin, signal in instance.pins.items())
        lines.append(f"    {instance.cell.name} {instance.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spef_text(design):
    # No date is written, so that a set written twice gives the same file.
    cells = {name: instance.cell.name for name, instance in design.instances.items()}
    return spef.format_spef(design.nets, design.name, design.command, "none", cells)


def write_set(design, out, outputs):
    """Stage the SPEF and Verilog of a design; outputs puts them in place together."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    spef = outputs.write(out / f"{design.name}.spef", spef_text(design), encoding="ascii")
    verilog = outputs.write(out / f"{design.name}.v", verilog_text(design), encoding="ascii")
    return spef, verilog


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
def parse_seed(text):
    if text is None:
        return None
    try:
        return int(text, 0)
    except ValueError:
        raise FaceffError(f"--seed {text!r} is not an integer") from None


def command(args):
    libraries = args.library if args.library is not None else list(kits.LIBRARIES)
    for library in libraries:
        if library not in kits.LIBRARIES:
            raise FaceffError(f"unknown library {library!r} (known: {', '.join(kits.LIBRARIES)})")
    if len(set(libraries)) != len(libraries):
        raise FaceffError("--library names a library more than once")
    if args.liberty is not None and len(libraries) != 1:
        raise FaceffError("--liberty needs exactly one --library")
    seed = parse_seed(args.seed)
    out = Path(args.out) if args.out is not None else CASES
    if out.exists() and not out.is_dir():
        raise FaceffError(f"--out {out} is a file, not a folder")

    designs = [generate(args.set, library, seed, args.liberty) for library in libraries]
    with Outputs() as outputs:
        written = [write_set(design, out, outputs) for design in designs]
    for design, (spef, verilog) in zip(designs, written):
        print(f"{design.command}: nets {len(design.nets)}, "
              f"sinks {sum(len(net.sinks) for net in design.nets)}, "
              f"resistors {sum(len(net.resistors) for net in design.nets)}, "
              f"written to {spef} and {verilog}")
    return designs
