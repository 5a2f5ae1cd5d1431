# =============================================================================
# faceff/nets/rcnet.py  RC net of one driver and its sinks
# =============================================================================
import math
from dataclasses import dataclass, field

from faceff.errors import FaceffError


class NetError(FaceffError):
    """An RC net that cannot be used as it stands."""


@dataclass(frozen=True)
class Origin:
    """File a net was read from, its *D_NET line and the first line naming each node."""
    path: str
    line: int
    nodes: dict                 # node -> line

    def at(self, node=None):
        return f"{self.path}:{self.nodes.get(node, self.line)}"


@dataclass
class Net:
    """One driven net in SI units; node names follow SPEF (``u1:Y``, ``n3:2``)."""
    name: str
    driver: str                                     # node of the driving pin
    resistors: list = field(default_factory=list)   # (node, node, ohms)
    capacitors: dict = field(default_factory=dict)  # node -> farads to ground
    sinks: dict = field(default_factory=dict)       # node -> (instance, pin)
    coupling: float = 0.0                           # coupling farads grounded at full value
    cells: dict = field(default_factory=dict)       # instance -> cell, where the source names it
    origin: Origin = field(default=None, compare=False, repr=False)   # where it was read

    def label(self, node=None):
        """Name of the net for a message, after the file and line of node where it was read."""
        if self.origin is None:
            return self.name
        return f"{self.origin.at(node)}: net {self.name}"

    def nodes(self):
        """Every node, the driver first, then in order of appearance."""
        seen = {self.driver: None}
        for a, b, _ in self.resistors:
            seen.setdefault(a)
            seen.setdefault(b)
        for node in (*self.capacitors, *self.sinks):
            seen.setdefault(node)
        return list(seen)

    def total_capacitance(self):
        return sum(self.capacitors.values())

    def check(self):
        """Positive resistors, no negative capacitor, every node reached from the driver."""
        for a, b, ohms in self.resistors:
            if not ohms > 0:
                raise NetError(f"{self.label(b)}: resistor {a} {b} of {ohms!r} ohm is not "
                               f"positive")
            if a == b:
                raise NetError(f"{self.label(a)}: resistor from {a} to itself")
        for node, farads in self.capacitors.items():
            if not farads >= 0:
                raise NetError(f"{self.label(node)}: capacitor at {node} of {farads!r} F is "
                               f"negative")
        stranded = self.stranded()
        if stranded:
            raise NetError(f"{self.label(stranded[0])}: nodes {', '.join(stranded[:5])} are not "
                           f"connected to the driver {self.driver}")
        return self

    def stranded(self):
        """Nodes that no resistor path joins to the driver, first read first."""
        links = {}
        for a, b, _ in self.resistors:
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
        reached, pending = {self.driver}, [self.driver]
        while pending:
            for other in links.get(pending.pop(), ()):
                if other not in reached:
                    reached.add(other)
                    pending.append(other)
        found = [node for node in self.nodes() if node not in reached]
        if self.origin is not None:
            found.sort(key=lambda node: self.origin.nodes.get(node, self.origin.line))
        return found

    def is_tree(self):
        return len(self.resistors) == len(self.nodes()) - 1

    def is_capacitive(self):
        """True for a net of no resistor, which is one lumped capacitor at the driver."""
        return not self.resistors


# -----------------------------------------------------------------------------
# Zero-ohm merge
# -----------------------------------------------------------------------------

def merge_shorts(net):
    """Copy of net with every group of nodes joined by 0-ohm resistors made one node.

    The merged node takes the name of the group's node nearest the driver (fewest
    resistors, then first in ``Net.nodes``), so the driver always keeps its name.
    Capacitance is summed, sinks move to the merged node, and a resistor left
    between two nodes of one group is dropped because it carries no current.
    Any other resistor is kept as it stands, so ``Net.check`` still rejects a
    negative one.
    """
    order = {node: index for index, node in enumerate(net.nodes())}

    # groups of shorted nodes
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for a, b, ohms in net.resistors:
        if ohms == 0 and a != b:
            parent[root(a)] = root(b)

    # hops from the driver
    links = {}
    for a, b, _ in net.resistors:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    hops, front = {net.driver: 0}, [net.driver]
    while front:
        following = []
        for node in front:
            for other in sorted(links.get(node, ()), key=order.get):
                if other not in hops:
                    hops[other] = hops[node] + 1
                    following.append(other)
        front = following

    # name of each group
    chosen = {}
    for node in order:
        group = root(node)
        best = chosen.get(group)
        key = (hops.get(node, math.inf), order[node])
        if best is None or key < (hops.get(best, math.inf), order[best]):
            chosen[group] = node
    rename = {node: chosen[root(node)] for node in order}

    resistors = []
    for a, b, ohms in net.resistors:
        if ohms == 0 and a != b:
            continue
        if rename[a] == rename[b] and a != b and ohms > 0:
            continue
        resistors.append((rename[a], rename[b], ohms))

    capacitors = {}
    for node, farads in net.capacitors.items():
        capacitors[rename[node]] = capacitors.get(rename[node], 0.0) + farads

    # Net.sinks holds one pin per node, so two sinks shorted together cannot be kept.
    sinks = {}
    for node, pin in net.sinks.items():
        merged = rename[node]
        if merged in sinks:
            raise NetError(f"{net.label(node)}: sinks {pin_name(*sinks[merged])} and "
                           f"{pin_name(*pin)} are shorted together at {merged} and cannot "
                           f"share one node")
        sinks[merged] = pin

    return Net(net.name, net.driver, resistors, capacitors, sinks, net.coupling, dict(net.cells),
               net.origin)


def has_shorts(net):
    return any(ohms == 0 for _, _, ohms in net.resistors)


def pin_name(instance, pin):
    """SPEF name of a sink pin, such as u1:A, or the port name."""
    return pin if instance is None else f"{instance}:{pin}"
