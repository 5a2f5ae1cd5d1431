# =============================================================================
# tests/test_lognormal.py  lognormal sink delay and slew metrics
# =============================================================================
import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq
from scipy.special import erf, erfinv, ndtr, ndtri

from faceff.timing import lognormal
from faceff.errors import FaceffError
from faceff.timing.lognormal import (LognormalError, d2m, elmore, lnd, lns, lns12, lns23, ramp_delay,
                              ramp_delay_convolved, ramp_slew, ratio, sink_timing)
from faceff.nets.moments import VoltageMoments, voltage_moments
from faceff.nets.rcnet import Net

TAU    = 37e-12          # single pole time constant
LINE   = 250e-12         # R C of the uniform line
BOUND  = 0.05            # far-end slew gate, also taken for the ramp forms
DRIVER = "u1:Y"
RATIOS = (0, 1, 2, 3, 4, 10, 100)


def approx(expected, rel=None, abs=None):
    # pytest's default absolute tolerance of 1e-12 would pass any time in seconds
    if rel is None and abs is None:
        raise TypeError("give rel or abs")
    return pytest.approx(expected, rel=rel, abs=0.0 if abs is None else abs)


def pole(tau=TAU):
    return -tau, tau ** 2, -tau ** 3


def moments_of(mean, variance, third):
    """Circuit moments of a response with this mean, variance and third central moment."""
    m1 = -mean
    m2 = (variance + mean ** 2) / 2
    m3 = -(third + 3 * mean * variance + mean ** 3) / 6
    return m1, m2, m3


# -----------------------------------------------------------------------------
# Exact responses
# -----------------------------------------------------------------------------

def pole_wave(tau, length):
    """One pole driven by a full ramp of this length from t = 0."""
    def wave(t):
        if t <= 0:
            return 0.0
        if length == 0:
            return -math.expm1(-t / tau)
        if t <= length:
            return (t + tau * math.expm1(-t / tau)) / length
        return 1 + tau / length * math.expm1(-length / tau) * math.exp(-(t - length) / tau)
    return wave


# Far end of an open uniform line, step response 1 - sum c_n exp(-a_n t / RC).
ORDERS = np.arange(1, 4001)
WEIGHTS = 4 * (-1.0) ** (ORDERS + 1) / ((2 * ORDERS - 1) * np.pi)
RATES = ((2 * ORDERS - 1) * np.pi / 2) ** 2


def line_wave(length):
    def integral(x):
        x = x / LINE
        return 0.0 if x <= 0 else LINE * (x - np.sum(WEIGHTS * -np.expm1(-RATES * x) / RATES))

    def wave(t):
        if length == 0:
            return 0.0 if t <= 0 else 1 - float(np.sum(WEIGHTS * np.exp(-RATES * t / LINE)))
        return (integral(t) - integral(t - length)) / length
    return wave


def line_moments():
    # 1 / cosh(sqrt(s R C)) = 1 - x/2 + 5 x^2/24 - 61 x^3/720 with x = s R C
    return -LINE / 2, 5 * LINE ** 2 / 24, -61 * LINE ** 3 / 720


def crossing(wave, level, stop):
    return brentq(lambda t: wave(t) - level, 0.0, stop, xtol=1e-24, rtol=1e-14)


def slew_of(wave, lower, upper, stop):
    return crossing(wave, upper, stop) - crossing(wave, lower, stop)


# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

def test_erf_constant():
    k = erfinv(0.8)
    assert erf(0.90619) == approx(0.8, abs=1e-5)
    assert k == approx(0.90619, abs=5e-6)
    assert round(k, 4) == 0.9062
    assert ndtri(0.9) == approx(k * math.sqrt(2), rel=1e-14)


def test_lns23_constant_derived():
    # 10/90 at skewness 2 (one pole), per unit standard deviation
    constant = lns23(*pole(1.0), 0.1, 0.9)
    assert constant == approx(2.2104, abs=1e-4)
    assert constant / math.log(9) - 1 == approx(0.00598, abs=1e-5)


@pytest.mark.xfail(strict=True, reason="the derivation gives 2.2104 at skewness 2; the printed "
                                       "2.206 is what it gives at skewness 2.02")
def test_lns23_constant_printed():
    assert round(lns23(*pole(1.0), 0.1, 0.9), 3) == 2.206


def test_lns23_constant_at_skewness_2_02():
    moments = moments_of(1.0, 1.0, 2.02)
    assert round(lns23(*moments, 0.1, 0.9), 3) == 2.206


def test_lns23_root_solves_the_cubic():
    for skewness in (1e-3, 0.5, 2.0, 6.6, 40.0):
        sinks = lognormal._Sinks(moments_of(1.0, 1.0, skewness), None)
        _, shape = lognormal._fit_variance_skewness(sinks)
        excess = math.expm1(float(shape[0]) ** 2)
        assert (excess + 3) ** 2 * excess == approx(skewness ** 2, rel=1e-10)


def test_d2m_over_lnd():
    quotient = d2m(*pole()[:2]) / lnd(*pole()[:2])
    assert quotient == approx(math.sqrt(2) * math.log(2), rel=1e-12)
    assert quotient == approx(0.98026, abs=5e-6)
    # printed 0.9802 is the value cut, not rounded, at four places
    assert abs(quotient - 0.9802) < 1e-4


# -----------------------------------------------------------------------------
# Single pole
# -----------------------------------------------------------------------------

def test_single_pole_step():
    wave = pole_wave(TAU, 0.0)
    delay = crossing(wave, 0.5, 50 * TAU)
    assert delay == approx(math.log(2) * TAU, rel=1e-12)
    assert slew_of(wave, 0.2, 0.8, 50 * TAU) == approx(math.log(4) * TAU, rel=1e-12)
    assert slew_of(wave, 0.1, 0.9, 50 * TAU) == approx(math.log(9) * TAU, rel=1e-12)

    m1, m2, m3 = pole()
    assert elmore(m1) == approx(TAU, rel=1e-15)
    assert ratio(m1, m2) == approx(1.0, rel=1e-15)
    assert d2m(m1, m2) == approx(delay, rel=1e-12)
    assert lnd(m1, m2) == approx(TAU / math.sqrt(2), rel=1e-12)
    assert lnd(m1, m2) / delay - 1 == approx(0.02014, abs=1e-5)

    # r = 1, so the blend is LnS23
    assert lns(m1, m2, m3, 0.2, 0.8) == lns23(m1, m2, m3, 0.2, 0.8)
    assert lns(m1, m2, m3, 0.2, 0.8) / (math.log(4) * TAU) - 1 == approx(-0.00022,
                                                                                abs=1e-5)
    assert lns(m1, m2, m3, 0.1, 0.9) / (math.log(9) * TAU) - 1 == approx(0.00598,
                                                                                abs=1e-5)


def test_delay_threshold():
    m1, m2 = pole()[:2]
    width = math.sqrt(math.log(2))
    assert lnd(m1, m2, 0.3) == approx(TAU / math.sqrt(2) * math.exp(width * ndtri(0.3)),
                                             rel=1e-12)
    assert lnd(m1, m2, 0.3) < lnd(m1, m2, 0.5) < lnd(m1, m2, 0.7)


# -----------------------------------------------------------------------------
# Uniform RC line, far end
# -----------------------------------------------------------------------------

def inverted_blend(m1, m2, m3, lower, upper):
    r = ratio(m1, m2)
    slew12, slew23 = lns12(m1, m2, lower, upper), lns23(m1, m2, m3, lower, upper)
    return slew12 if r >= 1 else r * slew12 + (1 - r) * slew23


def test_uniform_line_far_end():
    m1, m2, m3 = line_moments()
    sinks = lognormal._Sinks((m1, m2, m3), None)
    assert ratio(m1, m2) == approx(math.sqrt(6 / 5), rel=1e-12)
    assert ratio(m1, m2) == approx(1.095, abs=5e-4)
    assert float(sinks.skewness[0]) == approx(0.8 * math.sqrt(6), rel=1e-12)

    wave = line_wave(0.0)
    exact = slew_of(wave, 0.2, 0.8, 20 * LINE)
    assert exact == approx(0.565376 * LINE, rel=1e-6)
    blend = lns(m1, m2, m3, 0.2, 0.8) / exact - 1
    inverted = inverted_blend(m1, m2, m3, 0.2, 0.8) / exact - 1
    assert blend == approx(0.00647, abs=1e-5)
    assert inverted == approx(-0.12527, abs=1e-5)
    assert abs(blend) < BOUND < abs(inverted)

    delay = crossing(wave, 0.5, 20 * LINE)
    assert lnd(m1, m2) / delay - 1 == approx(0.02258, abs=1e-5)


def uniform_net(segments=400):
    nodes = [DRIVER] + [f"n1:{k}" for k in range(1, segments)] + ["u2:A"]
    ohms, farads = 1e3, LINE / 1e3
    resistors = [(nodes[k], nodes[k + 1], ohms / segments) for k in range(segments)]
    capacitors = {node: farads / segments for node in nodes}
    capacitors[nodes[0]] = capacitors[nodes[-1]] = farads / (2 * segments)
    sinks = {"u2:A": ("u2", "A"), DRIVER: ("u1", "Y")}
    return Net("line", DRIVER, resistors, capacitors, sinks)


def test_sink_timing_of_a_net():
    net = uniform_net()
    length = 3 * LINE / 2
    timing = sink_timing(net, 0.2, 0.8, 0.5, ramp=length)
    assert set(timing) == {"u2:A", DRIVER}
    far = timing["u2:A"]
    m1, m2, m3 = line_moments()

    # 400 sections hold the line's moments to 1e-5
    assert far.elmore == approx(LINE / 2, rel=1e-5)
    assert far.ratio == approx(math.sqrt(6 / 5), rel=1e-5)
    assert far.delay == approx(lnd(m1, m2), rel=1e-5)
    assert far.slew == approx(lns(m1, m2, m3, 0.2, 0.8), rel=1e-5)
    assert far.ramp_delay == approx(ramp_delay(m1, m2, length), rel=1e-5)
    assert far.ramp_delay_convolved == approx(ramp_delay_convolved(m1, m2, length),
                                                     rel=1e-5)
    assert far.ramp_slew == approx(ramp_slew(m1, m2, m3, length, 0.2, 0.8), rel=1e-5)

    # the driver pin follows the source
    near = timing[DRIVER]
    assert (near.elmore, near.delay, near.slew, near.ramp_delay) == (0.0, 0.0, 0.0, 0.0)
    assert near.ramp_slew == approx(0.6 * length, rel=1e-15)

    step = sink_timing(voltage_moments(net, count=4), 0.2, 0.8, 0.5, nodes=["u2:A"])
    assert step["u2:A"].slew == far.slew
    assert step["u2:A"].ramp_slew is None


# -----------------------------------------------------------------------------
# Ramp forms
# -----------------------------------------------------------------------------
# Errors against the exact single pole at each T/tau, in percent.

RAMP_ERRORS = {
    #       LnD(T)   convolved LnD  slew 20/80  slew 10/90
    0:   (+2.014,  +2.014,       -0.022,     +0.598),
    1:   (-0.658,  +3.690,       +1.348,     -0.546),
    2:   (-7.259,  +1.825,       +0.613,     -1.008),
    3:   (-8.522,  -0.180,       +0.610,     -0.685),
    4:   (-7.710,  -0.998,       +0.449,     -0.302),
    10:  (-2.897,  -0.824,       -0.068,     +0.015),
    100: (-0.035,  -0.000,       +0.000,     +0.000),
}


def pole_ramp(share):
    length = share * TAU
    wave = pole_wave(TAU, length)
    stop = length + 60 * TAU
    return length, wave, stop


def ramp_errors(share):
    length, wave, stop = pole_ramp(share)
    m1, m2, m3 = pole()
    delay = crossing(wave, 0.5, stop) - length / 2
    return (ramp_delay(m1, m2, length) / delay - 1,
            ramp_delay_convolved(m1, m2, length) / delay - 1,
            ramp_slew(m1, m2, m3, length, 0.2, 0.8) / slew_of(wave, 0.2, 0.8, stop) - 1,
            ramp_slew(m1, m2, m3, length, 0.1, 0.9) / slew_of(wave, 0.1, 0.9, stop) - 1)


@pytest.mark.parametrize("share", RATIOS)
def test_ramp_errors_as_listed(share):
    assert np.array(ramp_errors(share)) * 100 == approx(RAMP_ERRORS[share], abs=1e-3)


# LnD's weight 1 / (1 + T^2 / 12 tau^2) against the share of LnD's offset from
# the Elmore delay that the exact delay keeps
WEIGHTS_NEEDED = {2: (0.750, 0.541), 3: (0.571, 0.307), 4: (0.429, 0.179)}


def _missed(share):
    error = RAMP_ERRORS[share][0]
    weight, needed = WEIGHTS_NEEDED[share]
    return pytest.param(share, marks=pytest.mark.xfail(
        strict=True, reason=f"LnD(T) errs {error:+.2f}% at T = {share} tau, because its weight "
                            f"{weight:.3f} falls more slowly than the exact delay's share "
                            f"{needed:.3f} of LnD's offset from the Elmore delay"))


def test_weights_needed():
    for share, (weight, needed) in WEIGHTS_NEEDED.items():
        length, wave, stop = pole_ramp(share)
        delay = crossing(wave, 0.5, stop) - length / 2
        lognormal_delay = lnd(*pole()[:2])
        assert 1 / (1 + share ** 2 / 12) == approx(weight, abs=5e-4)
        assert (TAU - delay) / (TAU - lognormal_delay) == approx(needed, abs=5e-4)


@pytest.mark.parametrize("share", [0, 1, _missed(2), _missed(3), _missed(4), 10, 100])
def test_ramp_delay_single_pole(share):
    assert abs(ramp_errors(share)[0]) < BOUND


@pytest.mark.parametrize("share", RATIOS)
def test_ramp_delay_convolved_single_pole(share):
    assert abs(ramp_errors(share)[1]) < BOUND


@pytest.mark.parametrize("share", RATIOS)
def test_ramp_slew_single_pole(share):
    errors = ramp_errors(share)
    assert abs(errors[2]) < BOUND
    assert abs(errors[3]) < BOUND


def test_ramp_limits():
    m1, m2, m3 = pole()
    assert ramp_delay(m1, m2, 0.0) == lnd(m1, m2)
    assert ramp_delay_convolved(m1, m2, 0.0) == approx(lnd(m1, m2), rel=1e-15)
    assert ramp_slew(m1, m2, m3, 0.0, 0.2, 0.8) == approx(lns(m1, m2, m3, 0.2, 0.8),
                                                                  rel=1e-15)
    long = 1e4 * TAU
    assert ramp_delay(m1, m2, long) == approx(TAU, rel=1e-7)
    assert ramp_delay(m1, m2, long, threshold=0.3) == approx(TAU, rel=1e-7)
    assert ramp_delay_convolved(m1, m2, long) == approx(TAU, rel=1e-7)
    assert ramp_slew(m1, m2, m3, long, 0.2, 0.8) == approx(0.6 * long, rel=1e-7)

    # either side of the switch to a shifted step
    step = lognormal.STEP_WINDOW * TAU / math.sqrt(2)
    below, above = ramp_slew(np.full(2, m1), np.full(2, m2), np.full(2, m3),
                             np.array([0.99, 1.01]) * step, 0.2, 0.8)
    assert above == approx(below, rel=1e-9)


@pytest.mark.parametrize("window", [3e-5, 1e-3, 1e-2, 0.1, 1.0, 30.0, 1e4])
@pytest.mark.parametrize("shape", [0.05, 0.6, 1.8])
def test_ramp_crossing_against_quadrature(window, shape):
    # the step response integrated over the ramp by quadrature, not in closed form
    scale, level = 2e-11, 0.2
    length = window * scale

    # The part still to rise, 1 - F, is integrated, because it is held near the
    # lognormal's own scale while F fills a long ramp.
    def wave(t):
        rest = lambda x: ndtr(-math.log(x / scale) / shape) if x > 0 else 1.0
        start = max(t - length, 0.0)
        if t <= 0:
            return 0.0
        points = [scale * math.exp(shape * z) for z in (-3, 0, 3, 9)]
        inside = [x for x in points if start < x < t]
        missing = quad(rest, start, t, points=inside or None, epsabs=0, epsrel=1e-13,
                       limit=200)[0]
        return (t - start - missing) / length

    first = scale * math.exp(shape * ndtri(level))
    exact = brentq(lambda t: wave(t) - level, first, first + length, xtol=1e-26, rtol=1e-13)
    sinks = lognormal._Sinks(([-1.0],), None)
    found = lognormal._ramp_crossing(np.array([scale]), np.array([shape]), np.array([length]),
                                     level, sinks)[0]
    assert found == approx(exact, rel=1e-9)


@pytest.mark.parametrize("share", [0, 1, 3, 10, 100])
def test_ramp_slew_uniform_line(share):
    m1, m2, m3 = line_moments()
    length = share * LINE / 2
    wave = line_wave(length)
    exact = slew_of(wave, 0.2, 0.8, length + 20 * LINE)
    assert abs(ramp_slew(m1, m2, m3, length, 0.2, 0.8) / exact - 1) < BOUND


@pytest.mark.parametrize("share", [1, pytest.param(3, marks=pytest.mark.xfail(
    strict=True, reason="LnD(T) errs -5.88% at T = 3 Elmore delays on the line's far end, the "
                        "weight falling more slowly than the exact offset, as on one pole")), 10])
def test_ramp_delay_uniform_line(share):
    m1, m2, _ = line_moments()
    length = share * LINE / 2
    exact = crossing(line_wave(length), 0.5, length + 20 * LINE) - length / 2
    assert abs(ramp_delay(m1, m2, length) / exact - 1) < BOUND


@pytest.mark.parametrize("share", [1, 3, 10])
def test_ramp_delay_convolved_uniform_line(share):
    m1, m2, _ = line_moments()
    length = share * LINE / 2
    exact = crossing(line_wave(length), 0.5, length + 20 * LINE) - length / 2
    assert abs(ramp_delay_convolved(m1, m2, length) / exact - 1) < BOUND


# -----------------------------------------------------------------------------
# Blend
# -----------------------------------------------------------------------------
# Far sink of a 1 kohm driver, 20 fF, 1 kohm and 80 fF, r = 1.026.

def driven_pi_far():
    conductance = np.array([[2e-3, -1e-3], [-1e-3, 1e-3]])
    capacitance = np.diag([20e-15, 80e-15])
    moment = np.linalg.solve(conductance, [1e-3, 0.0])
    moments = []
    for _ in range(3):
        moment = -np.linalg.solve(conductance, capacitance @ moment)
        moments.append(float(moment[1]))
    return tuple(moments)


def test_blend_fault_seen_under_step_and_ramp(monkeypatch):
    m1, m2, m3 = driven_pi_far()
    assert ratio(m1, m2) == approx(1.0256, abs=1e-4)
    length = 200e-12
    step = lns(m1, m2, m3, 0.2, 0.8)
    ramped = ramp_slew(m1, m2, m3, length, 0.2, 0.8)
    assert step == approx(237.13e-12, rel=1e-4)

    def inverted(sinks, lower, upper):
        slew12 = lognormal._step_slew(*lognormal._fit_mean_variance(sinks), lower, upper)
        slew23 = lognormal._step_slew(*lognormal._fit_variance_skewness(sinks), lower, upper)
        r = sinks.ratio
        return np.where(r >= 1, slew12, r * slew12 + (1 - r) * slew23)

    monkeypatch.setattr(lognormal, "_blend", inverted)
    assert lns(m1, m2, m3, 0.2, 0.8) == approx(189.80e-12, rel=1e-4)
    assert ramp_slew(m1, m2, m3, length, 0.2, 0.8) / ramped - 1 < -BOUND


def test_blend_either_side_of_one():
    skewness = 2.5
    for r in (1 - 1e-6, 1 + 1e-6, 0.6):
        variance = 2 / r ** 2 - 1
        m1, m2, m3 = moments_of(1.0, variance, skewness * variance ** 1.5)
        assert ratio(m1, m2) == approx(r, rel=1e-12)
        slew12, slew23 = lns12(m1, m2, 0.2, 0.8), lns23(m1, m2, m3, 0.2, 0.8)
        expected = slew23 if r >= 1 else r * slew23 + (1 - r) * slew12
        assert lns(m1, m2, m3, 0.2, 0.8) == approx(expected, rel=1e-13)
        assert abs(lns(m1, m2, m3, 0.2, 0.8) - inverted_blend(m1, m2, m3, 0.2, 0.8)) > \
            BOUND * expected


@pytest.mark.parametrize("skewness", [2.0, 10.0])
def test_blend_in_both_orders(skewness):
    # At r = 0.8 a skewness of 2 puts LnS23 above LnS12, and 10 puts it below.
    m1, m2, m3 = moments_of(1.0, 2 / 0.8 ** 2 - 1, skewness * (2 / 0.8 ** 2 - 1) ** 1.5)
    slew12, slew23 = lns12(m1, m2, 0.2, 0.8), lns23(m1, m2, m3, 0.2, 0.8)
    assert (slew23 < slew12) == (skewness > 6)
    assert lns(m1, m2, m3, 0.2, 0.8) == approx(0.8 * slew23 + 0.2 * slew12, rel=1e-13)
    assert min(slew12, slew23) < lns(m1, m2, m3, 0.2, 0.8) < max(slew12, slew23)


# -----------------------------------------------------------------------------
# Limits and refusals
# -----------------------------------------------------------------------------

def test_no_real_lognormal_names_the_sink():
    m1 = np.array([-1.0, -1.0])
    refusal = r"^u7:A: no real lognormal, as the variance"
    with pytest.raises(LognormalError, match=refusal) as caught:
        lnd(m1, np.array([1.0, 0.4]), names=["u6:A", "u7:A"])
    assert caught.value.sink == "u7:A"
    assert isinstance(caught.value, FaceffError)

    m1, m2, m3 = moments_of(1.0, 1.0, -0.5)
    with pytest.raises(LognormalError, match=r"^u8:B: no real lognormal, as the skewness"):
        lns(m1, m2, m3, 0.2, 0.8, names=["u8:B"])


def test_just_past_the_variance_limit():
    # the variance 2 m2 - m1^2 is zero at m2 = 1/2
    m1 = -1.0
    assert lnd(m1, 0.5 * (1 + 1e-9)) == approx(1 / math.sqrt(1 + 1e-9), rel=1e-12)
    with pytest.raises(LognormalError, match="variance"):
        lnd(m1, 0.5 * (1 - 1e-9))
    with pytest.raises(LognormalError, match="variance"):
        lnd(m1, 0.5)


def test_just_past_the_skewness_limit():
    # a small skewness tends to the normal slew, sigma (z_80 - z_20)
    m1, m2, m3 = moments_of(1.0, 1.0, 1e-7)
    assert lns23(m1, m2, m3, 0.2, 0.8) == approx(2 * ndtri(0.8), rel=1e-6)
    m1, m2, m3 = moments_of(1.0, 1.0, -1e-7)
    with pytest.raises(LognormalError, match="skewness"):
        lns23(m1, m2, m3, 0.2, 0.8)


def test_zero_moments_give_zero():
    m1, m2, m3 = (np.array([0.0, value]) for value in pole())
    assert list(elmore(m1)) == [0.0, TAU]
    assert lnd(m1, m2)[0] == 0.0 and d2m(m1, m2)[0] == 0.0
    assert lns(m1, m2, m3, 0.2, 0.8)[0] == 0.0
    assert lns12(m1, m2, 0.2, 0.8)[0] == 0.0 and lns23(m1, m2, m3, 0.2, 0.8)[0] == 0.0
    assert lns(m1, m2, m3, 0.2, 0.8)[1] == lns(*pole(), 0.2, 0.8)
    assert ramp_delay(m1, m2, 1e-10)[0] == 0.0
    assert ramp_delay_convolved(m1, m2, 1e-10)[0] == 0.0
    assert ramp_slew(m1, m2, m3, 1e-10, 0.2, 0.8)[0] == approx(0.6e-10, rel=1e-15)


@pytest.mark.parametrize("moments, message", [
    ((-1.0, math.nan, -1.0), "not all finite"),
    ((-1.0, 1.0, math.inf), "not all finite"),
    ((1.0, 1.0, 1.0), "m1 = 1 s is not negative"),
    ((0.0, 1.0, -1.0), "m1 = 0 s is not negative"),
    ((-1.0, -1.0, -1.0), "m2 = -1 s\\^2 is not positive"),
    ((-1.0, 0.0, 0.0), "m2 = 0 s\\^2 is not positive"),
])
def test_garbled_moments_fail(moments, message):
    with pytest.raises(LognormalError, match=message):
        lns(*moments, 0.2, 0.8)


def test_wrong_shapes_fail():
    with pytest.raises(ValueError, match="m2 has shape"):
        lnd(np.array([-1.0, -1.0]), np.array([1.0]))
    with pytest.raises(ValueError, match="m3 has shape"):
        lns(-1.0, 1.0, np.array([-1.0, -1.0]), 0.2, 0.8)
    with pytest.raises(ValueError, match="sink names"):
        lnd(np.array([-1.0, -1.0]), np.array([1.0, 1.0]), names=["a"])
    with pytest.raises(ValueError, match="ramp lengths"):
        ramp_delay(np.array([-1.0, -1.0]), np.array([1.0, 1.0]), np.array([1.0, 2.0, 3.0]))


@pytest.mark.parametrize("length", [-1e-12, math.nan, math.inf])
def test_bad_ramp_fails(length):
    with pytest.raises(ValueError, match="ramp length"):
        ramp_slew(*pole(), length, 0.2, 0.8)


@pytest.mark.parametrize("lower, upper", [(0.8, 0.2), (0.5, 0.5), (0.0, 0.8), (0.2, 1.0),
                                          (math.nan, 0.8), ("0.2", 0.8)])
def test_bad_slew_thresholds_fail(lower, upper):
    with pytest.raises(ValueError, match="threshold"):
        lns(*pole(), lower, upper)


@pytest.mark.parametrize("threshold", [0.0, 1.0, math.nan])
def test_bad_delay_threshold_fails(threshold):
    with pytest.raises(ValueError, match="delay threshold"):
        lnd(*pole()[:2], threshold)


def test_unsettled_crossing_fails(monkeypatch):
    monkeypatch.setattr(lognormal, "ITERATIONS", 1)
    with pytest.raises(LognormalError, match=r"^u9:Z: ramp crossing of 0\.[28] did not settle"):
        ramp_slew(*pole(), 3 * TAU, 0.2, 0.8, names=["u9:Z"])


def test_sink_timing_refusals():
    net = uniform_net(8)
    moments = voltage_moments(net, count=4)
    with pytest.raises(ValueError, match="m0 to m3"):
        sink_timing(voltage_moments(net, count=3), 0.2, 0.8, 0.5)
    with pytest.raises(ValueError, match="have no moments"):
        sink_timing(moments, 0.2, 0.8, 0.5, nodes=["u5:A"])
    with pytest.raises(TypeError, match="Net or VoltageMoments"):
        sink_timing(moments.values, 0.2, 0.8, 0.5)

    values = moments.values.copy()
    values[2, -1] = 0.1 * values[1, -1] ** 2
    bent = VoltageMoments(moments.nodes, values, moments.capacitance)
    with pytest.raises(LognormalError, match=r"^u2:A: no real lognormal"):
        sink_timing(bent, 0.2, 0.8, 0.5)


def test_sink_timing_names_the_net(monkeypatch):
    net = Net("n42", DRIVER, [(DRIVER, "u2:A", 1e3)], {"u2:A": 1e-15}, {"u2:A": ("u2", "A")})
    assert sink_timing(net, 0.2, 0.8, 0.5)["u2:A"].delay == approx(1e-12 / math.sqrt(2),
                                                                            rel=1e-12)
    monkeypatch.setattr(lognormal, "ITERATIONS", 1)
    with pytest.raises(LognormalError, match="^n42: u2:A: ramp crossing"):
        sink_timing(net, 0.2, 0.8, 0.5, ramp=1e-12)


# -----------------------------------------------------------------------------
# Cost
# -----------------------------------------------------------------------------

def test_sample_moments_have_fits():
    m1, m2, m3 = lognormal.sample_moments(2000)
    r = ratio(m1, m2)
    assert (r >= 1).sum() > 500 and (r < 1).sum() > 500
    assert np.all(lns(m1, m2, m3, 0.2, 0.8) > 0)


def test_throughput():
    rate = lognormal.throughput(sinks=2000, repeat=1)
    assert rate.sinks == 2000
    assert 0 < rate.ramp < rate.step < math.inf
    with pytest.raises(ValueError, match="sink count"):
        lognormal.throughput(sinks=1)
    with pytest.raises(ValueError, match="repeat count"):
        lognormal.throughput(sinks=10, repeat=0)
