# =============================================================================
# faceff/nets/moments.py  RC net moments and pi reduction
# =============================================================================
import math
from dataclasses import dataclass

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import splu

from faceff.nets.rcnet import NetError

METHODS = ("auto", "mna", "tree")

# Path tracing holds one pair per node and branch above it, the sum of the node
# depths. A deeper net is solved by LU under "auto" to bound the memory.
PAIR_LIMIT = 2_000_000

# A near capacitance this far below zero, relative to the total, is rounding.
NEAR_ROUNDING = 1e-9


# -----------------------------------------------------------------------------
# Node voltage moments
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class VoltageMoments:
    """m0, m1, ... of every node's transfer from the driver, driver node first."""
    nodes: tuple
    values: np.ndarray          # (count, nodes)
    capacitance: np.ndarray     # farads per node

    def at(self, node):
        return self.values[:, self.nodes.index(node)]

    def elmore(self, node):
        return -self.at(node)[1]


def voltage_moments(net, count=3, method="auto"):
    if method not in METHODS:
        raise ValueError(f"moment method {method!r} is not one of {', '.join(METHODS)}")
    if not (isinstance(count, int) and count >= 1):
        raise ValueError(f"moment count {count!r} is not a whole number of 1 or more")
    arrays = _Arrays(net)
    tree = arrays.ohms.size == len(arrays.nodes) - 1
    if method == "tree" and not tree:
        raise NetError(f"{net.name}: {arrays.ohms.size} resistors on {len(arrays.nodes)} nodes "
                       f"is not a tree, so path tracing cannot be used")
    if method == "tree" or (method == "auto" and tree and arrays.pairs() <= PAIR_LIMIT):
        values = _tree_moments(arrays, count)
    else:
        values = _mna_moments(arrays, count)
    return VoltageMoments(tuple(arrays.nodes), values, arrays.capacitance)


class _Arrays:
    """The net as index arrays, the driver at index 0, checked as Net.check does."""

    def __init__(self, net):
        self.name = net.name
        self.nodes = net.nodes()
        index = {node: number for number, node in enumerate(self.nodes)}
        self.first = np.array([index[a] for a, _, _ in net.resistors], dtype=np.int64)
        self.second = np.array([index[b] for _, b, _ in net.resistors], dtype=np.int64)
        try:
            self.ohms = np.array([ohms for _, _, ohms in net.resistors], dtype=float)
            farads = np.array(list(net.capacitors.values()), dtype=float)
        except (TypeError, ValueError) as error:
            raise NetError(f"{net.name}: a resistor or capacitor is not a number ({error})") \
                from None
        self.capacitance = np.bincount([index[node] for node in net.capacitors],
                                       weights=farads, minlength=len(self.nodes))

        # Checked here in place of Net.check, which walks the net node by node
        # and lets an infinite value through.
        bad = np.flatnonzero(~(self.ohms > 0) | ~np.isfinite(self.ohms))
        if bad.size:
            a, b, ohms = net.resistors[bad[0]]
            raise NetError(f"{net.name}: resistor {a} {b} of {ohms!r} ohm is not positive "
                           f"and finite")
        bad = np.flatnonzero(self.first == self.second)
        if bad.size:
            raise NetError(f"{net.name}: resistor from {net.resistors[bad[0]][0]} to itself")
        bad = np.flatnonzero(~(farads >= 0) | ~np.isfinite(farads))
        if bad.size:
            node = list(net.capacitors)[bad[0]]
            raise NetError(f"{net.name}: capacitor at {node} of {net.capacitors[node]!r} F is "
                           f"negative or not finite")

        # Depth-first order from the driver. On a tree, the nodes below a node
        # and the node itself hold order positions start to end - 1.
        size = len(self.nodes)
        links = [[] for _ in range(size)]
        for a, b, ohms in zip(self.first.tolist(), self.second.tolist(), self.ohms.tolist()):
            links[a].append((b, ohms))
            links[b].append((a, ohms))
        self.order, self.start, self.end = [], [0] * size, [0] * size
        self.branch = [0.0] * size
        seen = [False] * size
        seen[0] = True
        stack = [0]
        while stack:
            node = stack.pop()
            if node < 0:
                self.end[~node] = len(self.order)
                continue
            self.start[node] = len(self.order)
            self.order.append(node)
            stack.append(~node)
            for other, ohms in links[node]:
                if not seen[other]:
                    seen[other] = True
                    self.branch[other] = ohms
                    stack.append(other)
        if len(self.order) < size:
            stranded = [self.nodes[k] for k in range(size) if not seen[k]]
            raise NetError(f"{net.name}: nodes {', '.join(stranded[:5])} are not connected to "
                           f"the driver {net.driver}")


    def pairs(self):
        return sum(self.end) - sum(self.start) - len(self.nodes)


def _mna_moments(arrays, count):
    size = len(arrays.nodes)
    values = np.zeros((count, size))
    values[0, 0] = 1.0
    if size == 1:
        return values

    # conductance stamps of the nodes other than the driver
    conductance = 1.0 / arrays.ohms
    first, second = arrays.first - 1, arrays.second - 1
    inner = (first >= 0) & (second >= 0)
    diagonal = (np.bincount(first[first >= 0], conductance[first >= 0], size - 1)
                + np.bincount(second[second >= 0], conductance[second >= 0], size - 1))
    rows = np.concatenate([first[inner], second[inner], np.arange(size - 1)])
    columns = np.concatenate([second[inner], first[inner], np.arange(size - 1)])
    data = np.concatenate([-conductance[inner], -conductance[inner], diagonal])
    matrix = sparse.csc_matrix((data, (rows, columns)), shape=(size - 1, size - 1))

    # driver held at the unit source
    source = (np.bincount(second[first < 0], conductance[first < 0], size - 1)
              + np.bincount(first[second < 0], conductance[second < 0], size - 1))
    factor = splu(matrix)
    capacitance = arrays.capacitance[1:]
    values[0, 1:] = factor.solve(source)
    for k in range(1, count):
        values[k, 1:] = -factor.solve(capacitance * values[k - 1, 1:])
    return values


def _tree_moments(arrays, count):
    size = len(arrays.nodes)
    values = np.zeros((count, size))
    values[0] = 1.0
    if size == 1:
        return values
    order = np.array(arrays.order)
    start = np.array(arrays.start)
    end = np.array(arrays.end)
    branch = np.array(arrays.branch)

    # One pair per node and branch above it, read from each branch's span of
    # the order. Sums over the pairs add terms of one sign, where prefix sums
    # differenced would lose a small subtree beside a large total.
    above = np.arange(1, size)
    spans = end[above] - start[above]
    edge = np.repeat(above, spans)
    offset = np.repeat(start[above] - (np.cumsum(spans) - spans), spans)
    node = order[offset + np.arange(edge.size)]

    # downstream charge, then the drop along each path
    for k in range(1, count):
        downstream = np.bincount(edge, (arrays.capacitance * values[k - 1])[node], size)
        values[k] = -np.bincount(node, (branch * downstream)[edge], size)
    return values


# -----------------------------------------------------------------------------
# Driving-point admittance
# -----------------------------------------------------------------------------

def admittance_moments(net, method="auto"):
    """y1, y2, y3 of Y(s) = y1 s + y2 s^2 + y3 s^3 + ... at the driver."""
    moments = voltage_moments(net, count=3, method=method)
    return tuple(float(y) for y in moments.values @ moments.capacitance)


# -----------------------------------------------------------------------------
# Pi model
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class PiModel:
    """C1 (near) at the driver, R to C2 (far); far = 0 for a purely capacitive net."""
    near: float
    resistance: float
    far: float

    @property
    def total(self):
        return self.near + self.far

    @property
    def lumped(self):
        return self.far == 0.0


def pi_model(admittance, name="net"):
    y1, y2, y3 = (float(y) for y in admittance)
    if not all(math.isfinite(y) for y in (y1, y2, y3)):
        raise NetError(f"{name}: admittance moments {y1!r}, {y2!r}, {y3!r} are not finite")
    if y1 < 0:
        raise NetError(f"{name}: total capacitance {y1!r} F is negative")

    # Every capacitor sits on a node of no resistance from the driver, so the
    # formulas would give 0/0. The net is taken as its total capacitance.
    if y2 == 0.0 and y3 == 0.0:
        return PiModel(near=y1, resistance=0.0, far=0.0)

    if not (y2 < 0 < y3):
        raise NetError(f"{name}: admittance moments y2 = {y2!r}, y3 = {y3!r} do not belong "
                       f"to an RC net (y2 < 0 < y3)")
    ratio = y2 / y3
    far = ratio * y2
    resistance = -(y3 / y2) ** 2 / y2
    near = y1 - far
    if near < 0:
        if near < -NEAR_ROUNDING * y1:
            raise NetError(f"{name}: pi model near capacitance {near!r} F is negative "
                           f"(y1 = {y1!r}, y2 = {y2!r}, y3 = {y3!r})")
        near = 0.0
    return PiModel(near=near, resistance=resistance, far=far)


def reduce(net, method="auto"):
    return pi_model(admittance_moments(net, method=method), name=net.name)
