# =============================================================================
# tests/test_ceff.py  ramp charge, Thevenin driver and iterative Ceff
# =============================================================================
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from faceff.timing import ceff
from faceff.timing.ceff import (
    CeffError, Source, Thresholds, driver_timing, drive_resistance, effective_capacitance,
    far_voltage, fit_source, load_charge, match_ceff, pin_crossing, pin_voltage, ramp_charge,
    table_lookup, thevenin_ceff,
)
from faceff.library.header import Header, OperatingConditions
from faceff.library.liberty import Scalar, Table
from faceff.nets.moments import PiModel, reduce
from faceff.nets.rcnet import Net

HALF = Thresholds(delay=0.5, lower=0.2, upper=0.8, derate=1.0)
RESISTIVE = PiModel(near=10e-15, resistance=2e3, far=90e-15)


def linear_lookup(capacitance):
    """A driver of about 4 kohm with 20 ps of its own edge."""
    return 15e-12 + 2.5e3 * capacitance, 20e-12 + 4e3 * capacitance


def make_header(derate=1.0):
    typical = OperatingConditions("tt_025C_1v80", 1.0, 1.8, 25.0, "balanced_tree")
    return Header(
        library="nokit__tt_025C_1v80", delay_model="table_lookup", time_unit="1ns",
        voltage_unit="1V", current_unit="1mA", pulling_resistance_unit="1kohm",
        leakage_power_unit="1nW", capacitive_load_unit=(1.0, "pf"),
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=40.0, output_threshold_pct_fall=55.0,
        slew_lower_threshold_pct_rise=10.0, slew_lower_threshold_pct_fall=30.0,
        slew_upper_threshold_pct_rise=90.0, slew_upper_threshold_pct_fall=75.0,
        slew_derate_from_library=derate, default_max_transition=1.5, nom_process=1.0,
        nom_temperature=25.0, nom_voltage=1.8, default_operating_conditions="tt_025C_1v80",
        operating_conditions=(typical,), voltage_map=(("VPWR", 1.8), ("VGND", 0.0)))


# -----------------------------------------------------------------------------
# Ramp charge
# -----------------------------------------------------------------------------

def integrated_charge(model, ramp_time, times, swing):
    """Charge of the same ramp into C1 || (R + C2) by ODE, in ps and fF."""
    tau = model.resistance * model.far * 1e12
    ramp = ramp_time * 1e12

    def far_voltage(t, v):
        return [(swing * min(t / ramp, 1.0) - v[0]) / tau]

    solution = solve_ivp(far_voltage, (0.0, ramp), [0.0], method="Radau", rtol=1e-11,
                         atol=1e-14, t_eval=np.asarray(times) * 1e12)
    assert solution.success
    source = swing * solution.t / ramp
    return (model.near * source + model.far * solution.y[0])


@pytest.mark.parametrize("resistance", [50.0, 2e3, 40e3])
def test_ramp_charge_equals_integrated_circuit(resistance):
    model = PiModel(near=10e-15, resistance=resistance, far=90e-15)
    ramp_time, swing = 150e-12, 1.8
    times = np.linspace(0.0, ramp_time, 13)
    expected = integrated_charge(model, ramp_time, times, swing)
    closed = [ramp_charge(model, ramp_time, t, swing) for t in times]
    np.testing.assert_allclose(closed, expected, rtol=1e-7, atol=1e-9 * swing * 100e-15)


def test_ramp_charge_of_a_lumped_load():
    model = PiModel(near=12e-15, resistance=0.0, far=0.0)
    assert ramp_charge(model, 100e-12, 30e-12, 1.8) == pytest.approx(12e-15 * 1.8 * 0.3)


def test_charge_at_half_swing_by_hand():
    # tau = T: Ceff = C1 + C2 (1 - 2 (1 - exp(-1/2)))
    model = PiModel(near=10e-15, resistance=1e3, far=100e-15)
    expected = 10e-15 + 100e-15 * (1 - 2 * (1 - math.exp(-0.5)))
    assert effective_capacitance(model, 100e-12, 0.5) == pytest.approx(expected, rel=1e-12)


def test_series_and_closed_form_meet():
    below = ceff.SERIES_BELOW * (1 - 1e-9)
    above = ceff.SERIES_BELOW * (1 + 1e-9)
    assert ceff._shielding(below) == pytest.approx(ceff._shielding(above), rel=1e-8)
    assert ceff._shielding(1e-12) == pytest.approx(0.5e-12, rel=1e-9)
    assert ceff._shielding(1e6) == pytest.approx(1 - 1e-6, rel=1e-12)


@pytest.mark.parametrize("ramp_time, time", [(0.0, 0.0), (-1e-12, 0.0), (math.nan, 0.0),
                                             (100e-12, -1e-15), (100e-12, 100.001e-12)])
def test_ramp_charge_outside_the_ramp_is_refused(ramp_time, time):
    with pytest.raises(ValueError):
        ramp_charge(RESISTIVE, ramp_time, time)


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.5, 1.5])
def test_fraction_outside_the_swing_is_refused(fraction):
    with pytest.raises(ValueError, match="swing fraction"):
        effective_capacitance(RESISTIVE, 100e-12, fraction)


# -----------------------------------------------------------------------------
# Thevenin driver
# -----------------------------------------------------------------------------

def test_fit_reproduces_the_table_by_hand():
    # 1 kohm and 10 fF behind a 40 ps ramp: v = (t - tau (1 - exp(-t / tau))) / 40 ps
    # on the ramp and 1 - (tau / 40 ps)(1 - exp(-4)) exp(-(t - 40 ps) / tau) after it
    tau, ramp = 10e-12, 40e-12

    def on_ramp(time):
        return (time - tau * (1 - math.exp(-time / tau))) / ramp

    upper = 0.9
    upper_time = ramp + tau * math.log(tau / ramp * (1 - math.exp(-4)) / (1 - upper))
    thresholds = Thresholds(delay=on_ramp(30e-12), lower=on_ramp(20e-12), upper=upper,
                            derate=0.75)
    assert (thresholds.lower, thresholds.delay, upper_time) == pytest.approx(
        (0.2838338, 0.5124468, 48.97806e-12), rel=1e-6)

    source = fit_source(1e3, 10e-15, 5e-12 + 30e-12, (upper_time - 20e-12) / 0.75, thresholds)
    assert source.duration == pytest.approx(40e-12, rel=1e-9)
    assert source.start == pytest.approx(5e-12, rel=1e-9)
    assert source.resistance == 1e3


def test_thresholds_crossed_after_the_ramp_fit_a_step():
    # Every threshold after the ramp sees a delayed step response, whose
    # transition does not depend on the ramp, so the step is taken.
    thresholds = Thresholds(delay=0.5, lower=0.4, upper=0.9, derate=1.0)

    def after(fraction):
        return 10e-12 * (1 + math.log((1 - math.exp(-1)) / (1 - fraction)))

    delay, transition = 5e-12 + after(0.5), after(0.9) - after(0.4)
    source = fit_source(1e3, 10e-15, delay, transition, thresholds)
    assert source.duration == 0.0
    assert source.resistance == pytest.approx(1e3, rel=1e-9)
    lumped = PiModel(near=10e-15, resistance=0.0, far=0.0)
    assert pin_crossing(lumped, source, 0.5) == pytest.approx(delay, rel=1e-9)


@pytest.mark.parametrize("resistance", [0.0, 800.0, 3e3])
def test_fit_gives_back_the_table_into_the_fitted_load(resistance):
    lumped = PiModel(near=25e-15, resistance=0.0, far=0.0)
    derated = Thresholds(delay=0.5, lower=0.1, upper=0.9, derate=0.75)
    delay, transition = 60e-12, 140e-12
    source = fit_source(resistance, lumped.total, delay, transition, derated)
    assert pin_voltage(lumped, source, delay) == pytest.approx(0.5, rel=1e-9)
    assert pin_crossing(lumped, source, 0.5) == pytest.approx(delay, rel=1e-9)
    measured = (pin_crossing(lumped, source, 0.9) - pin_crossing(lumped, source, 0.1)) / 0.75
    assert measured == pytest.approx(transition, rel=1e-9)


def test_fit_without_resistance_is_the_ramp():
    source = fit_source(0.0, 40e-15, 50e-12, 60e-12, HALF)
    assert source.duration == pytest.approx(HALF.ramp_time(60e-12), rel=1e-12)
    assert source.start == pytest.approx(50e-12 - 0.5 * 100e-12, abs=1e-24)


def test_transition_below_the_step_lowers_the_resistance():
    # 2 kohm into 10 fF steps through 20/80 in 27.7 ps; the table's 13.86 ps is 1 kohm
    transition = 1e3 * 10e-15 * math.log(4)
    source = fit_source(2e3, 10e-15, 30e-12, transition, HALF)
    assert source.duration == 0.0
    assert source.resistance == pytest.approx(1e3, rel=1e-12)
    assert source.start == pytest.approx(30e-12 - 1e3 * 10e-15 * math.log(2), rel=1e-12)


def test_transition_just_above_the_step_fits_a_ramp():
    step = 1e3 * 10e-15 * math.log(4)
    assert fit_source(1e3, 10e-15, 30e-12, step * (1 + 0.5 * ceff.STEP_MARGIN), HALF) \
        .duration == 0.0
    longer = fit_source(1e3, 10e-15, 30e-12, step * (1 + 1e-3), HALF)
    assert longer.duration > 0 and longer.resistance == 1e3


@pytest.mark.parametrize("fields, message", [
    ((-1.0, 10e-15, 30e-12, 20e-12), "resistance"),
    ((math.nan, 10e-15, 30e-12, 20e-12), "resistance"),
    ((1e3, 0.0, 30e-12, 20e-12), "capacitance"),
    ((1e3, 10e-15, math.inf, 20e-12), "delay"),
    ((1e3, 10e-15, 30e-12, 0.0), "transition"),
    ((1e3, 10e-15, 30e-12, "20"), "transition"),
])
def test_bad_fit_inputs_are_refused(fields, message):
    with pytest.raises(ValueError, match=message):
        fit_source(*fields, HALF)


def test_drive_resistance_from_the_transition_slope():
    # 4 kohm of transition per farad is ln 4 R between 20% and 80%
    assert drive_resistance("d", linear_lookup, 30e-15, HALF) == pytest.approx(
        4e3 / math.log(4), rel=1e-9)
    derated = Thresholds(delay=0.5, lower=0.1, upper=0.9, derate=0.75)
    assert drive_resistance("d", linear_lookup, 30e-15, derated) == pytest.approx(
        4e3 * 0.75 / math.log(9), rel=1e-9)


def test_flat_transition_gives_no_resistance():
    assert drive_resistance("d", lambda c: (20e-12, 30e-12), 30e-15, HALF) == 0.0


def test_transition_falling_with_load_is_refused():
    def falling(capacitance):
        return 20e-12, 30e-12 - 1e-9 * capacitance
    with pytest.raises(CeffError, match="u7/Y: the transition falls with load"):
        drive_resistance("u7/Y", falling, 30e-15, HALF)
    with pytest.raises(CeffError, match="falls with load"):
        driver_timing("u7/Y", RESISTIVE, falling, HALF)


# -----------------------------------------------------------------------------
# Pi model behind the driver
# -----------------------------------------------------------------------------

def integrated_pi(model, source, times):
    """Pin and C2 voltages of the source, Rd, C1 and R to C2, by ODE in ps, kohm and fF."""
    rd, r = source.resistance * 1e-3, model.resistance * 1e-3
    c1, c2 = model.near * 1e15, model.far * 1e15
    ramp = source.duration * 1e12

    def drive(t):
        return 1.0 if t >= ramp else t / ramp

    def voltages(t, v):
        through = (v[0] - v[1]) / r
        return [((drive(t) - v[0]) / rd - through) / c1, through / c2]

    # the ramp and the flat top are integrated apart, so no step spans the corner
    times = np.asarray(times) * 1e12
    state, pieces = [0.0, 0.0], []
    for low, high in ((0.0, ramp), (ramp, times.max())):
        if high > low:
            solution = solve_ivp(voltages, (low, high), state, method="Radau", rtol=1e-10,
                                 atol=1e-13, dense_output=True)
            assert solution.success
            pieces.append((low, high, solution.sol))
            state = solution.sol(high)
    return np.array([next(sol for low, high, sol in pieces if t <= high)(t) for t in times]).T


@pytest.mark.parametrize("model, source", [
    (PiModel(20e-15, 1e3, 80e-15), Source(0.0, 50e-12, 1.5e3)),
    (PiModel(5e-15, 10e3, 30e-15), Source(0.0, 0.0, 3e3)),
    (PiModel(40e-15, 200.0, 10e-15), Source(0.0, 300e-12, 400.0)),
    (PiModel(1e-15, 25e3, 30e-15), Source(0.0, 20e-12, 8e3)),
], ids=["ramp", "step", "short_wire", "long_wire"])
def test_two_pole_response_equals_integrated_circuit(model, source):
    times = np.linspace(0.0, 4 * (source.duration + 2 * source.resistance * model.total
                                  + model.resistance * model.far), 41)
    pin, far = integrated_pi(model, source, times)
    np.testing.assert_allclose([pin_voltage(model, source, t) for t in times], pin, atol=1e-7)
    np.testing.assert_allclose([far_voltage(model, source, t) for t in times], far, atol=1e-7)
    charge = model.near * pin + model.far * far
    np.testing.assert_allclose([load_charge(model, source, t) for t in times], charge,
                               atol=1e-7 * model.total)


def test_two_pole_response_without_near_capacitance():
    # H = (1 + s r) / (1 + s (q + r)): a step gives 1 - q / (q + r) exp(-t / (q + r))
    model = PiModel(near=0.0, resistance=3e3, far=20e-15)
    source = Source(start=7e-12, duration=0.0, resistance=1e3)
    q, r = 20e-12, 60e-12
    assert pin_voltage(model, source, 7e-12 + q + r) == pytest.approx(
        1 - q / (q + r) / math.e, rel=1e-12)
    assert far_voltage(model, source, 7e-12 + q + r) == pytest.approx(1 - 1 / math.e, rel=1e-12)


def test_response_is_zero_before_the_source_starts():
    source = Source(start=15e-12, duration=30e-12, resistance=2e3)
    assert pin_voltage(RESISTIVE, source, 15e-12) == 0.0
    assert load_charge(RESISTIVE, source, 0.0) == 0.0


@pytest.mark.parametrize("resistance", [50.0, 2e3, 40e3])
@pytest.mark.parametrize("fraction", [0.5, 0.8])
def test_no_source_resistance_gives_the_ramp_ceff(resistance, fraction):
    model = PiModel(near=10e-15, resistance=resistance, far=90e-15)
    source = Source(start=-20e-12, duration=150e-12, resistance=0.0)
    assert pin_crossing(model, source, fraction) == pytest.approx(
        -20e-12 + fraction * 150e-12, rel=1e-9)
    assert thevenin_ceff(model, source, fraction) == pytest.approx(
        effective_capacitance(model, 150e-12, fraction), rel=1e-9)


@pytest.mark.parametrize("wire", [1e-3, 0.0])
@pytest.mark.parametrize("source", [Source(0.0, 0.0, 5e3), Source(0.0, 80e-12, 1e3),
                                    Source(0.0, 80e-12, 0.0)], ids=["step", "ramp", "bare"])
def test_near_zero_wire_resistance_gives_total_capacitance(source, wire):
    # The shortfall is of the order of R C2 over the source's own time scale
    # (1.1e-6 of the 80 ps ramp at 1 mohm), and nothing at 0 ohm.
    model = PiModel(near=10e-15, resistance=wire, far=90e-15)
    assert thevenin_ceff(model, source, 0.5) == pytest.approx(100e-15, rel=1e-5 if wire else 1e-12)


def test_thevenin_ceff_lies_between_near_and_total():
    for resistance in (0.0, 500.0, 5e3, 50e3):
        source = Source(0.0, 40e-12, resistance)
        for fraction in (0.2, 0.5, 0.8):
            assert RESISTIVE.near < thevenin_ceff(RESISTIVE, source, fraction) < RESISTIVE.total


def test_unreached_root_is_refused():
    with pytest.raises(ArithmeticError, match="not bracketed"):
        ceff._root(lambda time: 0.5, 1.0, 1e-12, "crossing")


def test_root_bracket_grows_through_199_doublings_and_no_further():
    # The bracket from 1 s is tried at 2^0 to 2^199 s, 200 tries. A root at
    # 1.5 * 2^198 s is first bracketed by the last try, and 1.5 * 2^199 s by none.
    last = 1.5 * 2.0 ** 198
    assert ceff._root(lambda time: time, last, 1.0, "crossing") == pytest.approx(last,
                                                                                 rel=1e-11)
    with pytest.raises(ArithmeticError, match="not bracketed"):
        ceff._root(lambda time: time, 2 * last, 1.0, "crossing")


# -----------------------------------------------------------------------------
# Iteration
# -----------------------------------------------------------------------------

def test_small_resistance_gives_total_capacitance():
    model = PiModel(near=10e-15, resistance=1e-3, far=90e-15)
    timing = driver_timing("short", model, linear_lookup, HALF)
    assert timing.delay_ceff == pytest.approx(100e-15, rel=1e-6)
    assert timing.transition_ceff == pytest.approx(100e-15, rel=1e-6)
    assert timing.delay == pytest.approx(linear_lookup(timing.delay_ceff)[0])


def test_large_resistance_gives_near_capacitance():
    model = PiModel(near=10e-15, resistance=1e9, far=90e-15)
    timing = driver_timing("far", model, linear_lookup, HALF)
    assert timing.delay_ceff == pytest.approx(10e-15, rel=1e-2)
    assert timing.delay_ceff > 10e-15


def thevenin_update(model, lookup, thresholds, capacitance, fraction):
    delay, transition = lookup(capacitance)
    resistance = drive_resistance("mid", lookup, capacitance, thresholds)
    source = fit_source(resistance, capacitance, delay, transition, thresholds)
    return thevenin_ceff(model, source, fraction)


def test_ceff_is_a_fixed_point_between_its_limits():
    timing = driver_timing("mid", RESISTIVE, linear_lookup, HALF)
    assert RESISTIVE.near < timing.delay_ceff < timing.transition_ceff < RESISTIVE.total
    for matched, fraction in [(timing.delay_ceff, 0.5), (timing.transition_ceff, 0.8)]:
        assert thevenin_update(RESISTIVE, linear_lookup, HALF, matched, fraction) == \
            pytest.approx(matched, rel=1e-3)
    settled = brentq(lambda c: thevenin_update(RESISTIVE, linear_lookup, HALF, c, 0.5) - c,
                     RESISTIVE.near, RESISTIVE.total, xtol=1e-22)
    assert timing.delay_ceff == pytest.approx(settled, rel=2e-3)
    assert timing.delay == linear_lookup(timing.delay_ceff)[0]
    assert timing.transition == linear_lookup(timing.transition_ceff)[1]


def test_uniform_line_ceff_lies_between_near_and_total():
    nodes = ["u1:Y"] + [f"n1:{k}" for k in range(1, 40)] + ["u2:A"]
    net = Net("line", "u1:Y", [(nodes[k], nodes[k + 1], 25.0) for k in range(40)],
              {node: 2.5e-15 for node in nodes})
    model = reduce(net)
    timing = driver_timing(net.name, model, linear_lookup, HALF)
    assert model.near < timing.delay_ceff < net.total_capacitance()


def test_lookup_with_a_jump_fails_naming_the_net():
    # The plain steps circled the jump; the bracket closes on it, where the
    # transition falls with load and no drive resistance can be taken.
    def jumping(capacitance):
        return 50e-12, (5e-12 if capacitance > 55e-15 else 5e-9)
    with pytest.raises(CeffError, match="wobble"):
        driver_timing("wobble", RESISTIVE, jumping, HALF)


def test_count_of_one_is_exhausted():
    with pytest.raises(CeffError, match="mid.*did not settle in 1 iterations"):
        driver_timing("mid", RESISTIVE, linear_lookup, HALF, iterations=1)


def test_count_just_past_the_limit():
    _, needed = match_ceff("mid", RESISTIVE, linear_lookup, HALF, 0.5)
    assert needed >= 2
    assert match_ceff("mid", RESISTIVE, linear_lookup, HALF, 0.5, iterations=needed)[1] == needed
    with pytest.raises(CeffError, match="did not settle"):
        match_ceff("mid", RESISTIVE, linear_lookup, HALF, 0.5, iterations=needed - 1)


@pytest.mark.parametrize("iterations", [0, -3, 2.5])
def test_bad_iteration_count_is_refused(iterations):
    with pytest.raises(ValueError, match="iteration count"):
        match_ceff("mid", RESISTIVE, linear_lookup, HALF, 0.5, iterations=iterations)


@pytest.mark.parametrize("tolerance", [0.0, -1e-3, 1.0, math.nan])
def test_bad_tolerance_is_refused(tolerance):
    with pytest.raises(ValueError, match="tolerance"):
        match_ceff("mid", RESISTIVE, linear_lookup, HALF, 0.5, tolerance=tolerance)


@pytest.mark.parametrize("resistance", [-1.0, -1e-12, math.nan, math.inf, "1k"])
def test_bad_source_resistance_is_refused(resistance):
    with pytest.raises(ValueError, match="source resistance"):
        driver_timing("mid", RESISTIVE, linear_lookup, HALF, resistance=resistance)


def test_zero_source_resistance_is_taken():
    assert match_ceff("mid", RESISTIVE, linear_lookup, HALF, 0.5, resistance=0.0)[0] > 0


@pytest.mark.parametrize("fraction", [0.0, 1.0])
def test_match_outside_the_swing_is_refused(fraction):
    with pytest.raises(ValueError, match="swing fraction"):
        match_ceff("mid", RESISTIVE, linear_lookup, HALF, fraction)


def test_source_that_cannot_be_fitted_names_the_net(monkeypatch):
    def unbracketed(*arguments):
        raise ArithmeticError("ramp length of 1e-10 not bracketed below 1e+50")
    monkeypatch.setattr(ceff, "fit_source", unbracketed)
    with pytest.raises(CeffError, match="u3/Y: no driver fits the tables at 100 fF"):
        driver_timing("u3/Y", RESISTIVE, linear_lookup, HALF)


def test_error_inside_the_lookup_is_not_hidden():
    def broken(capacitance):
        raise KeyError("no arc")
    with pytest.raises(KeyError):
        driver_timing("mid", RESISTIVE, broken, HALF)


@pytest.mark.parametrize("transition", [0.0, -1e-12])
@pytest.mark.parametrize("model", [RESISTIVE, PiModel(20e-15, 0.0, 0.0)], ids=["pi", "lumped"])
def test_ramp_without_positive_transition_is_refused(transition, model):
    with pytest.raises(CeffError, match="disabled.*transition of .* ps, which is no ramp"):
        driver_timing("disabled", model, lambda c: (30e-12, transition), HALF)


@pytest.mark.parametrize("result", [(math.nan, 20e-12), (30e-12, math.inf), 30e-12,
                                    (30e-12,), ("fast", 20e-12), None])
def test_garbled_lookup_is_refused(result):
    with pytest.raises(CeffError, match="garbled"):
        driver_timing("garbled", RESISTIVE, lambda c: result, HALF)


def test_lumped_net_takes_total_capacitance():
    model = reduce(Net("merged", "u1:Y", [], {"u1:Y": 20e-15}))
    seen = []

    def recording(capacitance):
        seen.append(capacitance)
        return linear_lookup(capacitance)
    timing = driver_timing("merged", model, recording, HALF)
    assert timing.delay_ceff == timing.transition_ceff == 20e-15
    assert timing.delay_iterations == timing.transition_iterations == 0
    assert seen == [20e-15, 20e-15]
    assert timing.delay == linear_lookup(20e-15)[0]


# -----------------------------------------------------------------------------
# Thresholds
# -----------------------------------------------------------------------------

def test_thresholds_from_header_per_edge():
    header = make_header(derate=0.75)
    rise = Thresholds.from_header(header, "rise")
    fall = Thresholds.from_header(header, "fall")
    # a falling output crosses its 75% voltage at a quarter of the swing
    assert ((rise.delay, rise.lower, rise.upper, rise.derate)
            == pytest.approx((0.4, 0.1, 0.9, 0.75)))
    assert ((fall.delay, fall.lower, fall.upper, fall.derate)
            == pytest.approx((0.45, 0.25, 0.7, 0.75)))
    with pytest.raises(ValueError, match="edge"):
        Thresholds.from_header(header, "both")


def test_ramp_time_carries_derate_and_thresholds():
    assert HALF.ramp_time(60e-12) == pytest.approx(100e-12)
    derated = Thresholds(delay=0.5, lower=0.2, upper=0.8, derate=0.75)
    assert derated.ramp_time(80e-12) == pytest.approx(100e-12)


def test_upper_threshold_sets_the_transition_ceff():
    # with the ramp at the pin, derate equal to the slew span keeps the same ramp in both
    low = Thresholds(delay=0.5, lower=0.2, upper=0.6, derate=0.4)
    high = Thresholds(delay=0.5, lower=0.2, upper=0.9, derate=0.7)
    assert low.ramp_time(50e-12) == pytest.approx(high.ramp_time(50e-12))
    assert (driver_timing("mid", RESISTIVE, linear_lookup, low, resistance=0.0).transition_ceff
            < driver_timing("mid", RESISTIVE, linear_lookup, high, resistance=0.0)
            .transition_ceff)
    assert (driver_timing("mid", RESISTIVE, linear_lookup, low).transition_ceff
            < driver_timing("mid", RESISTIVE, linear_lookup, high).transition_ceff)


def test_step_span_by_hand():
    assert HALF.step_span == pytest.approx(math.log(4), rel=1e-15)
    assert Thresholds(0.5, 0.1, 0.9, 1.0).step_span == pytest.approx(math.log(9), rel=1e-15)


@pytest.mark.parametrize("fields, message", [
    ((0.5, 0.8, 0.2, 1.0), "rising order"),
    ((0.5, 0.5, 0.5, 1.0), "rising order"),
    ((0.0, 0.2, 0.8, 1.0), "delay"),
    ((1.0, 0.2, 0.8, 1.0), "delay"),
    ((0.5, 0.0, 0.8, 1.0), "lower"),
    ((0.5, 0.2, 1.0, 1.0), "upper"),
    ((0.5, 0.2, 0.8, 0.0), "derate"),
    ((0.5, 0.2, 0.8, -0.75), "derate"),
    ((0.5, 0.2, math.nan, 1.0), "upper"),
    ((50, 20, 80, 1.0), "delay"),
    (("0.5", 0.2, 0.8, 1.0), "delay"),
])
def test_bad_thresholds_are_refused(fields, message):
    with pytest.raises(ValueError, match=message):
        Thresholds(*fields)


def test_slew_thresholds_in_order_are_taken():
    assert Thresholds(0.5, 0.2, 0.8, 1.0).upper == 0.8
    assert Thresholds(0.5, 0.79, 0.8, 1.0).lower == 0.79


# -----------------------------------------------------------------------------
# NLDM tables
# -----------------------------------------------------------------------------

def test_table_lookup_converts_library_units():
    header = make_header()
    delay = Table((0.01, 0.1), (0.001, 0.1), ((0.02, 0.42), (0.05, 0.45)))
    transition = Table((0.01, 0.1), (0.001, 0.1), ((0.01, 0.81), (0.03, 0.83)))
    lookup = table_lookup(delay, transition, 10e-12, header)
    got_delay, got_transition = lookup(50.5e-15)
    assert got_delay == pytest.approx(0.22e-9, rel=1e-12)
    assert got_transition == pytest.approx(0.41e-9, rel=1e-12)


def test_disable_arc_scalar_transition_is_refused():
    header = make_header()
    delay = Table((0.01, 0.1), (0.001, 0.1), ((0.02, 0.42), (0.05, 0.45)))
    lookup = table_lookup(delay, Scalar(0.0), 10e-12, header)
    with pytest.raises(CeffError, match="no ramp"):
        driver_timing("u9/Z", RESISTIVE, lookup, HALF)


# -----------------------------------------------------------------------------
# Second review case 1
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("source, resistance, delay_ceff, transition_ceff, delay, transition, "
                         "steps", [
    (None, 1e3,   36.65e-15, 82.34e-15, 25.40e-12, 114.15e-12, (2, 2)),
    (None, 200.0, 86.83e-15, 96.71e-15, 60.18e-12, 134.06e-12, (2, 2)),
    (0.0,  1e3,   38.72e-15, 54.51e-15, 26.84e-12, 75.56e-12,  (9, 8)),
    (0.0,  200.0, 87.34e-15, 92.51e-15, 60.54e-12, 128.25e-12, (4, 3)),
], ids=["thevenin_1k", "thevenin_200", "ramp_1k", "ramp_200"])
def test_linear_driver_of_the_second_review(source, resistance, delay_ceff, transition_ceff,
                                            delay, transition, steps):
    # 1 kohm linear driver under a step: ln 2 R C delay, ln 4 R C 20/80 transition.
    # The table gives back 1 kohm and a step, and a source resistance of 0 is
    # the ramp at the pin.
    def linear(capacitance):
        return math.log(2) * 1e3 * capacitance, math.log(4) * 1e3 * capacitance
    model = PiModel(near=20e-15, resistance=resistance, far=80e-15)
    settled = driver_timing("review", model, linear, HALF, tolerance=1e-12, iterations=200,
                            resistance=source)
    assert settled.delay_ceff == pytest.approx(delay_ceff, abs=0.005e-15)
    assert settled.transition_ceff == pytest.approx(transition_ceff, abs=0.005e-15)
    assert settled.delay == pytest.approx(delay, abs=0.005e-12)
    assert settled.transition == pytest.approx(transition, abs=0.005e-12)

    stopped = driver_timing("review", model, linear, HALF, resistance=source)
    assert stopped.delay_ceff == pytest.approx(delay_ceff, rel=1e-3)
    assert stopped.transition_ceff == pytest.approx(transition_ceff, rel=1e-3)
    assert (stopped.delay_iterations, stopped.transition_iterations) == steps


@pytest.mark.parametrize("resistance, delay, transition", [(1e3, 27.82e-12, 171.20e-12),
                                                         (200.0, 64.06e-12, 156.57e-12)])
def test_exact_pin_of_the_second_review(resistance, delay, transition):
    # step behind the 1 kohm driver itself; the review quotes 27.8 ps and 64.1 ps
    model = PiModel(near=20e-15, resistance=resistance, far=80e-15)
    source = Source(start=0.0, duration=0.0, resistance=1e3)
    assert pin_crossing(model, source, 0.5) == pytest.approx(delay, abs=0.005e-12)
    assert pin_crossing(model, source, 0.8) - pin_crossing(model, source, 0.2) == \
        pytest.approx(transition, abs=0.005e-12)


# -----------------------------------------------------------------------------
# Fixed points that plain steps circle (review finding B1)
# -----------------------------------------------------------------------------
def _committed_hd():
    from faceff.nets import netset

    root = Path(__file__).resolve().parent.parent
    # the every-arc Liberty keeps inv_1 A rise, which the written one leaves out
    return netset.read_library("hd", root / "liberty" / "all" /
                               "faceff_sky130_fd_sc_hd__tt_025C_1v80.lib")


def _update(model, lookup, thresholds, fraction):
    from faceff.timing.ceff import drive_resistance, fit_source, thevenin_ceff

    def step(capacitance):
        delay, transition = lookup(capacitance)
        source = fit_source(drive_resistance("n", lookup, capacitance, thresholds), capacitance,
                            delay, transition, thresholds)
        return thevenin_ceff(model, source, fraction)
    return step


def _development_n9(written):
    from faceff.nets import netset, spef

    root = Path(__file__).resolve().parent.parent
    nets = spef.read_spef(root / "tests" / "cases" / "nets" / "development_hd.spef")
    return netset.loaded(written, next(net for net in nets if net.name == "n9"), "rise")


@pytest.mark.parametrize("case", ["n9 rise at 1.1431 ns", "80 um line fall at 0.2 ns"])
def test_upper_threshold_ceff_settles_where_plain_steps_circle(case):
    from faceff.nets import netset
    from faceff.timing.ceff import Thresholds, match_ceff, table_lookup

    written = _committed_hd()
    if case.startswith("n9"):
        model, edge, slew = reduce(_development_n9(written)), "rise", 1.1431
    else:
        model, edge, slew = PiModel(1.97e-15, 4961.0, 15.05e-15), "fall", 0.2
    arc = next(arc for arc in netset.written_arcs(written, "sky130_fd_sc_hd__inv_1")
               if arc.edge == edge)
    lookup = table_lookup(arc.delay, arc.transition, slew * 1e-9, written.header)
    thresholds = Thresholds.from_header(written.header, edge)
    step = _update(model, lookup, thresholds, thresholds.upper)

    # plain steps from C1 + C2 still move by more than 0.1% after 30 of them
    plain = model.total
    for _ in range(30):
        plain, last = step(plain), plain
    assert abs(plain - last) > 1e-3 * plain

    fixed = brentq(lambda capacitance: step(capacitance) - capacitance, model.near or 1e-18,
                   model.total, xtol=1e-22)
    found, count = match_ceff(case, model, lookup, thresholds, thresholds.upper)
    assert count <= 30
    assert found == pytest.approx(fixed, rel=1e-3)
