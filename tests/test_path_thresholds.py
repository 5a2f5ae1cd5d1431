# =============================================================================
# tests/test_path_thresholds.py  path delays at thresholds other than 50%
# =============================================================================
import dataclasses
import math

import pytest
from scipy.integrate import quad
from scipy.optimize import brentq
from scipy.special import ndtr, ndtri

from faceff.library.header import Header, OperatingConditions
from faceff.library.liberty import Table
from faceff.nets import moments, netset
from faceff.nets.rcnet import Net
from faceff.timing import ceff, paths

SLEW = 0.5                      # ns
SLEWS = (0.01, 0.1, 1.5)        # ns
LOADS = (0.0005, 0.01, 0.16)    # pf
WIRE = 2e3                      # ohm


def header(input_rise=60.0, input_fall=40.0):
    typical = OperatingConditions("tt_025C_1v80", 1.0, 1.8, 25.0, "balanced_tree")
    return Header(
        library="nokit__tt_025C_1v80", delay_model="table_lookup", time_unit="1ns",
        voltage_unit="1V", current_unit="1mA", pulling_resistance_unit="1kohm",
        leakage_power_unit="1nW", capacitive_load_unit=(1.0, "pf"),
        input_threshold_pct_rise=input_rise, input_threshold_pct_fall=input_fall,
        output_threshold_pct_rise=45.0, output_threshold_pct_fall=52.0,
        slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=30.0,
        slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=75.0,
        slew_derate_from_library=0.8, default_max_transition=1.5, nom_process=1.0,
        nom_temperature=25.0, nom_voltage=1.8, default_operating_conditions="tt_025C_1v80",
        operating_conditions=(typical,), voltage_map=(("VPWR", 1.8), ("VGND", 0.0)))


def table(offset, per_slew, per_load):
    return Table(SLEWS, LOADS, tuple(tuple(offset + per_slew * slew + per_load * load
                                           for load in LOADS) for slew in SLEWS))


def arc(edge):
    return netset.Arc(library="hd", cell="inv_1", pin="A", edge=edge, sense="negative_unate",
                      when=None, delay=table(0.015, 0.3, 2.5),
                      transition=table(0.02, 0.5, 4.0), max_capacitance=LOADS[-1])


def net():
    return Net(name="n1", driver="d:Y", resistors=[("d:Y", "s:A", WIRE)],
               capacitors={"d:Y": 5e-15, "s:A": 40e-15}, sinks={"s:A": ("u1", "A")})


# -----------------------------------------------------------------------------
# Lognormal delays written out
# -----------------------------------------------------------------------------
def node_moments(source):
    """m1, m2 of the driver pin and the sink, the source's resistance ahead of the pin."""
    wired = Net(name="wired", driver="src",
                resistors=[("src", "d:Y", source.resistance), ("d:Y", "s:A", WIRE)],
                capacitors={"src": 0.0, "d:Y": 5e-15, "s:A": 40e-15})
    found = moments.voltage_moments(wired, count=3)
    return {node: tuple(found.at(node)[1:3]) for node in ("d:Y", "s:A")}


def fit(m1, m2):
    """Time scale e^M and shape S of the lognormal of mean -m1 and variance 2 m2 - m1^2."""
    variance = 2 * m2 - m1 ** 2
    return m1 ** 2 / math.sqrt(2 * m2), math.sqrt(math.log(1 + variance / m1 ** 2))


def ramp_delay(m1, m2, ramp, fraction):
    """LnD(T) from the ramp's crossing of the fraction to the node's."""
    variance = 2 * m2 - m1 ** 2
    weight = variance / (variance + ramp ** 2 / 12)
    scale, shape = fit(m1, m2)
    return weight * scale * math.exp(shape * ndtri(fraction)) - (1 - weight) * m1


def convolved_crossing(m1, m2, ramp, fraction):
    """Time from the ramp's start at which the lognormal under the ramp reaches the fraction."""
    scale, shape = fit(m1, m2)

    def step(time):
        return ndtr(math.log(time / scale) / shape) if time > 0 else 0.0

    def response(time):
        return quad(step, max(0.0, time - ramp), time, epsabs=0, epsrel=1e-12)[0] / ramp
    return brentq(lambda time: response(time) - fraction, 0.0, 100 * (ramp - m1), xtol=1e-22,
                  rtol=1e-12)


# -----------------------------------------------------------------------------
# Sink paths
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sixty_percent_of_the_swing_moves_the_path_by_its_own_ramp_share(edge):
    # 60% rising and 40% falling are both 0.6 of the swing, so each path moves
    # by 0.1 T of the ramp and by LnD(T) from 0.5 to 0.6 (or its convolved form)
    source = ceff.arc_source(header(), arc(edge), SLEW, net())
    assert source.duration > 100e-12
    m1, m2 = node_moments(source)["s:A"]
    ramp = source.duration

    (base,) = paths.sink_paths(header(50.0, 50.0), arc(edge), SLEW, net()).values()
    (moved,) = paths.sink_paths(header(), arc(edge), SLEW, net()).values()
    shift = 0.1 * ramp + ramp_delay(m1, m2, ramp, 0.6) - ramp_delay(m1, m2, ramp, 0.5)
    convolved = (convolved_crossing(m1, m2, ramp, 0.6)
                 - convolved_crossing(m1, m2, ramp, 0.5))
    assert moved[1] - base[1] == pytest.approx(shift, rel=1e-6)
    assert moved[2] - base[2] == pytest.approx(convolved, rel=1e-6)
    assert moved[3] == base[3]
    assert moved[1] == pytest.approx(source.start + 0.6 * ramp
                                     + ramp_delay(m1, m2, ramp, 0.6), rel=1e-9)


def test_fifty_percent_paths_are_the_ramp_middle_and_lnd():
    source = ceff.arc_source(header(), arc("fall"), SLEW, net())
    m1, m2 = node_moments(source)["s:A"]
    (found,) = paths.sink_paths(header(50.0, 50.0), arc("fall"), SLEW, net()).values()
    assert found[1] == pytest.approx(source.start + 0.5 * source.duration
                                     + ramp_delay(m1, m2, source.duration, 0.5), rel=1e-9)


# -----------------------------------------------------------------------------
# Wire delays
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("edge, output", [("rise", 0.45), ("fall", 0.48)])
def test_wire_runs_from_the_output_threshold_to_the_input_threshold(edge, output):
    # the driver pin is read at the output threshold of the IOPATH, the sink at
    # its input threshold, so that the two entries add up to the sink's path
    source = ceff.arc_source(header(), arc(edge), SLEW, net())
    ramp = source.duration
    found = node_moments(source)
    pin = output * ramp + ramp_delay(*found["d:Y"], ramp, output)
    sink = 0.6 * ramp + ramp_delay(*found["s:A"], ramp, 0.6)
    wires = paths.wire_delays(header(), arc(edge), SLEW, net())
    assert wires == {"s:A": pytest.approx(sink - pin, rel=1e-9)}


@pytest.mark.parametrize("edge", ["rise", "fall", "high"])
def test_input_fraction_of_each_edge(edge):
    if edge == "high":
        with pytest.raises(ValueError, match="edge"):
            paths.input_fraction(header(), edge)
        return
    assert paths.input_fraction(header(), edge) == pytest.approx(0.6, rel=1e-12)
    assert paths.input_fraction(header(50.0, 50.0), edge) == 0.5
    other = dataclasses.replace(header(), input_threshold_pct_rise=30.0)
    assert paths.input_fraction(other, "rise") == pytest.approx(0.3, rel=1e-12)
