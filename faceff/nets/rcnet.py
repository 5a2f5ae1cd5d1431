# =============================================================================
# faceff/nets/rcnet.py  RC net of one driver and its sinks
# =============================================================================
import math
from dataclasses import dataclass, field

from faceff.errors import FaceffError


class NetError(FaceffError):
    """An RC net that cannot be used as it stands."""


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
                raise NetError(f"{self.name}: resistor {a} {b} of {ohms!r} ohm is not positive")
            if a == b:
                raise NetError(f"{self.name}: resistor from {a} to itself")
        for node, farads in self.capacitors.items():
            if not farads >= 0:
                raise NetError(f"{self.name}: capacitor at {node} of {farads!r} F is negative")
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
        stranded = [node for node in self.nodes() if node not in reached]
        if stranded:
            raise NetError(f"{self.name}: nodes {stranded[:5]} are not connected to the driver "
                           f"{self.driver}")
        return self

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
            raise NetError(f"{net.name}: sinks {sinks[merged]} and {pin} are shorted together "
                           f"at {merged} and cannot share one node")
        sinks[merged] = pin

    return Net(net.name, net.driver, resistors, capacitors, sinks, net.coupling, dict(net.cells))
