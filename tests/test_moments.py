# =============================================================================
# tests/test_moments.py  net moments, admittance and pi reduction
# =============================================================================
import numpy as np
import pytest

from faceff.nets import moments
from faceff.nets.moments import admittance_moments, pi_model, reduce, voltage_moments
from faceff.nets.rcnet import Net, NetError

DRIVER = "u1:Y"


# -----------------------------------------------------------------------------
# Made-up nets
# -----------------------------------------------------------------------------

def single_rc(ohms=2e3, farads=30e-15, near=0.0):
    capacitors = {"u2:A": farads}
    if near:
        capacitors[DRIVER] = near
    return Net("single", DRIVER, [(DRIVER, "u2:A", ohms)], capacitors, {"u2:A": ("u2", "A")})


def uniform_line(ohms, farads, segments):
    """A line cut into equal segments, each a pi, so the error falls as 1/segments^2."""
    nodes = [DRIVER] + [f"n1:{k}" for k in range(1, segments)] + ["u2:A"]
    resistors = [(nodes[k], nodes[k + 1], ohms / segments) for k in range(segments)]
    capacitors = {node: farads / segments for node in nodes}
    capacitors[nodes[0]] = capacitors[nodes[-1]] = farads / (2 * segments)
    return Net("line", DRIVER, resistors, capacitors, {"u2:A": ("u2", "A")})


def random_tree(seed, size=60):
    rng = np.random.default_rng(seed)
    names = [DRIVER] + [f"n{seed}:{k}" for k in range(1, size)]
    resistors = []
    for k in range(1, size):
        parent = names[rng.integers(0, k)]
        ohms = float(rng.uniform(0.5, 400.0))
        pair = (parent, names[k]) if rng.random() < 0.5 else (names[k], parent)
        resistors.append((*pair, ohms))
    rng.shuffle(resistors)
    capacitors = {name: float(rng.uniform(0.0, 5e-15)) for name in names}
    capacitors[names[-1]] = 0.0
    return Net(f"tree{seed}", DRIVER, resistors, capacitors)


# -----------------------------------------------------------------------------
# Hand checks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("method", ["mna", "tree"])
def test_single_rc_admittance(method):
    ohms, farads = 2e3, 30e-15
    y1, y2, y3 = admittance_moments(single_rc(ohms, farads), method=method)
    assert y1 == pytest.approx(farads, rel=1e-12)
    assert y2 == pytest.approx(-ohms * farads ** 2, rel=1e-12)
    assert y3 == pytest.approx(ohms ** 2 * farads ** 3, rel=1e-12)


@pytest.mark.parametrize("method", ["mna", "tree"])
def test_single_rc_reduces_to_far_capacitor(method):
    model = reduce(single_rc(2e3, 30e-15, near=5e-15), method=method)
    assert model.near == pytest.approx(5e-15, rel=1e-9)
    assert model.resistance == pytest.approx(2e3, rel=1e-12)
    assert model.far == pytest.approx(30e-15, rel=1e-12)


def test_single_rc_without_near_capacitance_gives_no_negative_near():
    model = reduce(single_rc(2e3, 30e-15))
    assert 0.0 <= model.near < 1e-9 * 30e-15


@pytest.mark.parametrize("method", ["mna", "tree"])
def test_branched_tree_elmore_is_minus_m1(method):
    # driver -100- a -200- b and a -300- c, by hand:
    # Elmore at b = 100 (1+2+3) fF + 200 (2) fF, at c = 100 (6) fF + 300 (3) fF
    net = Net("branch", DRIVER,
              [(DRIVER, "a", 100.0), ("b", "a", 200.0), ("a", "c", 300.0)],
              {"a": 1e-15, "b": 2e-15, "c": 3e-15, DRIVER: 4e-15})
    moments = voltage_moments(net, method=method)
    assert moments.elmore(DRIVER) == 0.0
    assert moments.elmore("a") == pytest.approx(600e-15, rel=1e-12)
    assert moments.elmore("b") == pytest.approx(1000e-15, rel=1e-12)
    assert moments.elmore("c") == pytest.approx(1500e-15, rel=1e-12)
    np.testing.assert_allclose(moments.values[0], 1.0, rtol=1e-12)

    # second moment at b: sum over its path of R times downstream C m1
    downstream_a = 1e-15 * -600e-15 + 2e-15 * -1000e-15 + 3e-15 * -1500e-15
    m2_a = -100.0 * downstream_a
    m2_b = m2_a - 200.0 * (2e-15 * -1000e-15)
    assert moments.at("b")[2] == pytest.approx(m2_b, rel=1e-12)


@pytest.mark.parametrize("method", ["mna", "tree"])
def test_uniform_line_tends_to_known_pi(method):
    ohms, farads = 1e3, 100e-15
    y1, y2, y3 = admittance_moments(uniform_line(ohms, farads, 400), method=method)
    assert y1 == pytest.approx(farads, rel=1e-9)
    assert y2 == pytest.approx(-ohms * farads ** 2 / 3, rel=1e-4)
    assert y3 == pytest.approx(2 * ohms ** 2 * farads ** 3 / 15, rel=1e-4)

    model = pi_model((y1, y2, y3))
    assert model.near == pytest.approx(farads / 6, rel=1e-4)
    assert model.resistance == pytest.approx(12 * ohms / 25, rel=1e-4)
    assert model.far == pytest.approx(5 * farads / 6, rel=1e-4)


def test_coarse_line_is_off_the_limit():
    model = reduce(uniform_line(1e3, 100e-15, 2))
    assert abs(model.near / (100e-15 / 6) - 1) > 1e-2


# -----------------------------------------------------------------------------
# MNA against path tracing
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", range(6))
def test_path_tracing_equals_mna_on_trees(seed):
    net = random_tree(seed)
    assert net.is_tree()
    traced = voltage_moments(net, count=5, method="tree")
    solved = voltage_moments(net, count=5, method="mna")
    assert traced.nodes == solved.nodes
    for k in range(5):
        scale = np.max(np.abs(solved.values[k]))
        np.testing.assert_allclose(traced.values[k], solved.values[k], rtol=0,
                                   atol=1e-10 * scale)
    np.testing.assert_allclose(admittance_moments(net, "tree"), admittance_moments(net, "mna"),
                               rtol=1e-10)


def test_wide_range_tree_against_node_by_node_tracing():
    # Resistors over seven decades and capacitors over five, mostly one long
    # chain. Each moment is also traced node by node from the parents.
    rng = np.random.default_rng(11)
    size = 300
    names = [DRIVER] + [f"n9:{k}" for k in range(1, size)]
    parent = [0] + [k - 1 if rng.random() < 0.8 else int(rng.integers(0, k))
                    for k in range(1, size)]
    ohms = np.concatenate([[0.0], 10 ** rng.uniform(-3, 4, size - 1)])
    farads = 10 ** rng.uniform(-18, -13, size)
    net = Net("wide", DRIVER, [(names[parent[k]], names[k], float(ohms[k]))
                               for k in range(1, size)],
              {name: float(value) for name, value in zip(names, farads)})

    expected = np.zeros((4, size))
    expected[0] = 1.0
    for k in range(1, 4):
        downstream = farads * expected[k - 1]
        for node in range(size - 1, 0, -1):
            downstream[parent[node]] += downstream[node]
        for node in range(1, size):
            expected[k, node] = expected[k, parent[node]] - ohms[node] * downstream[node]

    traced = voltage_moments(net, count=4, method="tree").values
    solved = voltage_moments(net, count=4, method="mna").values
    np.testing.assert_allclose(traced[1:, 1:], expected[1:, 1:], rtol=1e-12)
    np.testing.assert_allclose(solved[1:, 1:], expected[1:, 1:], rtol=1e-6)


def test_auto_takes_path_tracing_on_a_tree_and_mna_on_a_mesh():
    tree = random_tree(7)
    np.testing.assert_array_equal(voltage_moments(tree).values,
                                  voltage_moments(tree, method="tree").values)
    mesh = Net("mesh", DRIVER, [(DRIVER, "a", 1e3), (DRIVER, "a", 1e3)], {"a": 20e-15})
    np.testing.assert_array_equal(voltage_moments(mesh).values,
                                  voltage_moments(mesh, method="mna").values)


def test_deep_tree_past_the_pair_limit_takes_mna(monkeypatch):
    line = uniform_line(1e3, 100e-15, 40)
    pairs = sum(range(1, 41))
    monkeypatch.setattr(moments, "PAIR_LIMIT", pairs)
    traced = voltage_moments(line)
    np.testing.assert_array_equal(traced.values, voltage_moments(line, method="tree").values)
    monkeypatch.setattr(moments, "PAIR_LIMIT", pairs - 1)
    solved = voltage_moments(line)
    np.testing.assert_array_equal(solved.values, voltage_moments(line, method="mna").values)
    assert not np.array_equal(solved.values, traced.values)


def test_mesh_is_refused_by_path_tracing():
    mesh = Net("mesh", DRIVER, [(DRIVER, "a", 1e3), ("a", "b", 1e3), ("b", DRIVER, 1e3)],
               {"a": 1e-15, "b": 1e-15})
    with pytest.raises(NetError, match="mesh.*not a tree"):
        voltage_moments(mesh, method="tree")


def test_parallel_resistors_equal_their_combination():
    mesh = Net("mesh", DRIVER, [(DRIVER, "u2:A", 3e3), ("u2:A", DRIVER, 6e3)],
               {"u2:A": 30e-15})
    np.testing.assert_allclose(admittance_moments(mesh), admittance_moments(single_rc(2e3)),
                               rtol=1e-12)


def test_loop_moments_by_hand():
    # A ring: driver -R- a -R- b -R- driver, C at a only. The driver sees a
    # through R parallel 2R = 2R/3.
    ring = Net("ring", DRIVER, [(DRIVER, "a", 300.0), ("a", "b", 300.0), ("b", DRIVER, 300.0)],
               {"a": 10e-15})
    assert voltage_moments(ring).elmore("a") == pytest.approx(200.0 * 10e-15, rel=1e-12)
    assert voltage_moments(ring).elmore("b") == pytest.approx(100.0 * 10e-15, rel=1e-12)


# -----------------------------------------------------------------------------
# Purely capacitive nets
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("method", ["mna", "tree"])
def test_driver_only_net_is_lumped(method):
    net = Net("merged", DRIVER, [], {DRIVER: 12e-15}, {DRIVER: ("u2", "A")})
    admittance = admittance_moments(net, method=method)
    assert admittance == (12e-15, 0.0, 0.0)
    model = pi_model(admittance)
    assert model.lumped
    assert (model.near, model.resistance, model.far) == (12e-15, 0.0, 0.0)
    assert model.total == 12e-15


def test_resistor_to_an_empty_node_is_lumped():
    net = Net("stub", DRIVER, [(DRIVER, "a", 50.0)], {DRIVER: 7e-15, "a": 0.0})
    model = reduce(net)
    assert model.lumped and model.total == 7e-15


def test_tiny_resistance_is_not_lumped():
    model = reduce(single_rc(1e-3, 30e-15, near=5e-15))
    assert not model.lumped
    assert model.far == pytest.approx(30e-15, rel=1e-9)


# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("resistors, capacitors, message", [
    ([(DRIVER, "a", 0.0)], {"a": 1e-15}, "a of 0.0 ohm is not positive"),
    ([(DRIVER, "a", -1.0)], {"a": 1e-15}, "not positive"),
    ([(DRIVER, "a", 1.0), ("a", "b", float("nan"))], {"a": 1e-15}, "a b of nan ohm"),
    ([(DRIVER, "a", float("inf"))], {"a": 1e-15}, "inf ohm is not positive and finite"),
    ([(DRIVER, "a", 1.0), ("a", "a", 1.0)], {"a": 1e-15}, "from a to itself"),
    ([(DRIVER, "a", 1.0)], {"a": float("inf")}, "at a of inf F"),
    ([(DRIVER, "a", 1.0)], {"a": float("nan")}, "at a of nan F"),
    ([(DRIVER, "a", 1.0)], {"a": -1e-15}, "negative"),
    ([(DRIVER, "a", "1k")], {"a": 1e-15}, "not a number"),
    ([(DRIVER, "a", 1.0)], {"a": None}, "at a of None F"),
    ([(DRIVER, "a", 1.0)], {"a": 1e-15, "b": 1e-15}, "not connected"),
    ([(DRIVER, "a", 1.0), ("b", "c", 1.0)], {"a": 1e-15}, "not connected"),
    ([(DRIVER, "a", 1.0), ("b", "c", 1.0), ("c", "d", 1.0), ("d", "b", 1.0)], {"a": 1e-15},
     "nodes b, c, d are not connected"),
    ([], {"a": 1e-15}, "not connected"),
])
@pytest.mark.parametrize("method", ["auto", "mna", "tree"])
def test_bad_net_is_refused(resistors, capacitors, message, method):
    with pytest.raises(NetError, match=message):
        voltage_moments(Net("bad", DRIVER, resistors, capacitors), method=method)


@pytest.mark.parametrize("count", [0, -1, 2.0, None])
def test_bad_moment_count_is_refused(count):
    with pytest.raises(ValueError, match="moment count"):
        voltage_moments(single_rc(), count=count)


def test_unknown_method_is_refused():
    with pytest.raises(ValueError, match="awe"):
        voltage_moments(single_rc(), method="awe")


@pytest.mark.parametrize("admittance, message", [
    ((30e-15, 6e-26, 1e-36), "do not belong"),          # y2 positive
    ((30e-15, -6e-26, -1e-36), "do not belong"),        # y3 negative
    ((30e-15, -6e-26, 0.0), "do not belong"),           # y3 alone zero
    ((30e-15, 0.0, 1e-36), "do not belong"),            # y2 alone zero
    ((-1e-15, 0.0, 0.0), "negative"),
    ((30e-15, float("nan"), 1e-36), "not finite"),
    ((30e-15, -6e-26, float("inf")), "not finite"),
    ((30e-15, -6e-26, 1.1e-37), "near capacitance"),    # C2 above y1
])
def test_bad_admittance_is_refused(admittance, message):
    with pytest.raises(NetError, match=message):
        pi_model(admittance, name="bad")


def test_near_capacitance_just_inside_rounding_is_clipped():
    # y1 set just below C2 = y2^2 / y3 by less than the rounding allowance
    y2, y3 = -6e-26, 1.2e-37
    far = y2 * y2 / y3
    assert pi_model((far * (1 - 1e-10), y2, y3)).near == 0.0
    with pytest.raises(NetError, match="near capacitance"):
        pi_model((far * (1 - 1e-8), y2, y3))


def test_near_capacitance_past_rounding_by_half_again_is_refused():
    # C2 = y2^2 / y3 is y1 (1 + 1.5e-9), between the bound and twice the bound
    with pytest.raises(NetError, match="near capacitance"):
        pi_model((1e-13, -1.000000003e-23, 1.0000000045e-33))


@pytest.mark.parametrize("deficit, clipped", [(0.5e-9, True), (0.9e-9, True), (1.1e-9, False),
                                              (1.9e-9, False)])
def test_near_capacitance_within_a_factor_of_two_of_the_bound(deficit, clipped):
    # near = -deficit y1, so halving or doubling NEAR_ROUNDING moves a case across
    y2, y3 = -6e-26, 1.2e-37
    far = y2 / y3 * y2
    y1 = far / (1 + deficit)
    assert (far - y1) / y1 == pytest.approx(deficit, rel=1e-6)
    if clipped:
        model = pi_model((y1, y2, y3))
        assert model.near == 0.0 and model.far == far
    else:
        with pytest.raises(NetError, match="near capacitance"):
            pi_model((y1, y2, y3))
