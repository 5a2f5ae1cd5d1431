# =============================================================================
# faceff/timing/lognormal.py  lognormal delay and slew of RC net sinks
# =============================================================================
import math
import time
from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr, ndtri

from faceff.errors import FaceffError
from faceff.nets.moments import VoltageMoments, voltage_moments
from faceff.nets.rcnet import Net

# Below this ramp length, relative to the crossing time, the convolved response
# is taken as the step response shifted by half the ramp. That shift errs by
# the square of the ratio, while the closed form loses digits to cancellation.
STEP_WINDOW   = 1e-5
ROOT_REL      = 1e-10    # relative tolerance of a crossing time
ITERATIONS    = 200      # Newton and bisection steps allowed per crossing


class LognormalError(FaceffError):
    """A sink whose moments admit no lognormal fit."""

    def __init__(self, message, sink):
        super().__init__(message)
        self.sink = sink


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _fraction(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)
            and 0 < value < 1):
        raise ValueError(f"{name} threshold {value!r} is not a fraction inside (0, 1)")
    return float(value)


def _slew_thresholds(lower, upper):
    lower, upper = _fraction("lower slew", lower), _fraction("upper slew", upper)
    if not lower < upper:
        raise ValueError(f"slew thresholds {lower!r} and {upper!r} are not in rising order")
    return lower, upper


class _Sinks:
    """Moments m1 to m(count) of a set of sinks, checked and flattened.

    A sink on the driver has every moment zero. It is given a unit single pole
    for the arithmetic, and its results are set by ``result``.
    """

    UNIT = (-1.0, 1.0, -1.0)

    def __init__(self, moments, names):
        arrays = [np.asarray(values, dtype=float) for values in moments]
        self.shape = arrays[0].shape
        for order, values in enumerate(arrays[1:], start=2):
            if values.shape != self.shape:
                raise ValueError(f"m{order} has shape {values.shape} where m1 has {self.shape}")
        self.size = arrays[0].size
        self.names = None if names is None else list(names)
        if self.names is not None and len(self.names) != self.size:
            raise ValueError(f"{len(self.names)} sink names given for {self.size} sinks")
        self.raw = [values.reshape(-1) for values in arrays]
        self.known = {}

        finite = np.logical_and.reduce([np.isfinite(values) for values in self.raw])
        self._refuse(~finite, "moments {moments} are not all finite")
        self.zero = np.logical_and.reduce([values == 0 for values in self.raw])
        live = ~self.zero
        self._refuse(live & ~(self.raw[0] < 0), "m1 = {m1:.6g} s is not negative")
        self.m1 = np.where(self.zero, self.UNIT[0], self.raw[0])
        if len(self.raw) < 2:
            return

        self._refuse(live & ~(self.raw[1] > 0), "m2 = {m2:.6g} s^2 is not positive")
        self.m2 = np.where(self.zero, self.UNIT[1], self.raw[1])
        self.variance = 2 * self.m2 - self.m1 ** 2
        self.known["variance"] = self.variance
        self._refuse(live & ~(self.variance > 0),
                     "no real lognormal, as the variance 2 m2 - m1^2 = {variance:.6g} s^2 is "
                     "not positive (m1 = {m1:.6g} s, m2 = {m2:.6g} s^2)")
        self.ratio = -self.m1 / np.sqrt(self.m2)
        if len(self.raw) < 3:
            return

        self.m3 = np.where(self.zero, self.UNIT[2], self.raw[2])
        third = -6 * self.m3 + 6 * self.m1 * self.m2 - 2 * self.m1 ** 3
        self.skewness = third / self.variance ** 1.5
        self.known["skewness"] = self.skewness
        self._refuse(live & ~(self.skewness > 0),
                     "no real lognormal, as the skewness {skewness:.6g} is not positive "
                     "(m1 = {m1:.6g} s, m2 = {m2:.6g} s^2, m3 = {m3:.6g} s^3)")

    def name(self, index):
        if self.names is not None:
            return str(self.names[index])
        return f"sink {index}" if self.shape else "sink"

    def _refuse(self, bad, template):
        hits = np.flatnonzero(bad)
        if not hits.size:
            return
        index = int(hits[0])
        values = {f"m{k + 1}": float(self.raw[k][index]) for k in range(len(self.raw))}
        values["moments"] = ", ".join(repr(value) for value in values.values())
        values.update({key: float(array[index]) for key, array in self.known.items()})
        more = f" ({hits.size - 1} more sinks alike)" if hits.size > 1 else ""
        name = self.name(index)
        raise LognormalError(f"{name}: {template.format(**values)}{more}", sink=name)

    def result(self, values, zero=0.0):
        values = np.where(self.zero, zero, values)
        return values.reshape(self.shape) if self.shape else float(values[0])


def _ramps(ramp, sinks):
    lengths = np.asarray(ramp, dtype=float)
    try:
        lengths = np.broadcast_to(lengths, sinks.shape).reshape(-1)
    except ValueError:
        raise ValueError(f"ramp lengths of shape {lengths.shape} do not fit sinks of shape "
                         f"{sinks.shape}") from None
    bad = np.flatnonzero(~(np.isfinite(lengths) & (lengths >= 0)))
    if bad.size:
        raise ValueError(f"{sinks.name(int(bad[0]))}: ramp length {lengths[bad[0]]!r} s is not "
                         f"a finite time of 0 or more")
    return lengths


# -----------------------------------------------------------------------------
# Lognormal fits
# -----------------------------------------------------------------------------

def _fit_mean_variance(sinks):
    """Time scale e^M and shape S matching the mean and variance."""
    scale = sinks.m1 ** 2 / np.sqrt(2 * sinks.m2)
    shape = np.sqrt(np.log1p(sinks.variance / sinks.m1 ** 2))
    return scale, shape


def _fit_variance_skewness(sinks):
    """Time scale e^M and shape S matching the variance and skewness.

    The real root of (w + 2)^2 (w - 1) = skewness^2 in w = e^(S^2) is
    w = y + 1/y - 1 with y = ((g + sqrt(g^2 + 4)) / 2)^(2/3). It is formed as
    w - 1 = (y - 1)^2 / y so that a small skewness keeps its digits.
    """
    lift = np.expm1(2 / 3 * np.arcsinh(sinks.skewness / 2))
    excess = lift ** 2 / (1 + lift)
    scale = np.sqrt(sinks.variance / ((1 + excess) * excess))
    shape = np.sqrt(np.log1p(excess))
    return scale, shape


def _quantile(scale, shape, fraction):
    return scale * np.exp(shape * ndtri(fraction))


def _step_slew(scale, shape, lower, upper):
    low, high = ndtri(lower), ndtri(upper)
    return scale * np.exp(shape * low) * np.expm1(shape * (high - low))


def _blend(sinks, lower, upper):
    slew12 = _step_slew(*_fit_mean_variance(sinks), lower, upper)
    slew23 = _step_slew(*_fit_variance_skewness(sinks), lower, upper)
    ratio = sinks.ratio
    return np.where(ratio >= 1, slew23, ratio * slew23 + (1 - ratio) * slew12)


# -----------------------------------------------------------------------------
# Step metrics
# -----------------------------------------------------------------------------
# Every function takes the circuit moments m1 (s), m2 (s^2) and m3 (s^3) of
# each sink as arrays of one shape, or as scalars, and returns seconds in that
# shape. A sink whose moments are all zero is on the source and gives zero.

def elmore(m1, names=None):
    sinks = _Sinks((m1,), names)
    return sinks.result(-sinks.m1)


def d2m(m1, m2, names=None):
    sinks = _Sinks((m1, m2), names)
    return sinks.result(math.log(2) * sinks.m1 ** 2 / np.sqrt(sinks.m2))


def ratio(m1, m2, names=None):
    """r = |m1| / sqrt(m2), 1 or more at a far-end sink."""
    sinks = _Sinks((m1, m2), names)
    return sinks.result(sinks.ratio)


def lnd(m1, m2, threshold=0.5, names=None):
    """Crossing of the threshold by the mean and variance fit, its median at 0.5."""
    threshold = _fraction("delay", threshold)
    sinks = _Sinks((m1, m2), names)
    return sinks.result(_quantile(*_fit_mean_variance(sinks), threshold))


def lns12(m1, m2, lower, upper, names=None):
    lower, upper = _slew_thresholds(lower, upper)
    sinks = _Sinks((m1, m2), names)
    return sinks.result(_step_slew(*_fit_mean_variance(sinks), lower, upper))


def lns23(m1, m2, m3, lower, upper, names=None):
    lower, upper = _slew_thresholds(lower, upper)
    sinks = _Sinks((m1, m2, m3), names)
    return sinks.result(_step_slew(*_fit_variance_skewness(sinks), lower, upper))


def lns(m1, m2, m3, lower, upper, names=None):
    """LnS23 for r of 1 or more, r LnS23 + (1 - r) LnS12 below."""
    lower, upper = _slew_thresholds(lower, upper)
    sinks = _Sinks((m1, m2, m3), names)
    return sinks.result(_blend(sinks, lower, upper))


# -----------------------------------------------------------------------------
# Ramp metrics
# -----------------------------------------------------------------------------
# The ramp rises from 0 to the full swing in ``ramp`` seconds. A delay runs
# from the time the ramp crosses the delay threshold to the time the sink does.

def ramp_delay(m1, m2, ramp, threshold=0.5, names=None):
    """LnD(T), LnD blended towards the Elmore delay as the ramp lengthens."""
    threshold = _fraction("delay", threshold)
    sinks = _Sinks((m1, m2), names)
    lengths = _ramps(ramp, sinks)
    weight = sinks.variance / (sinks.variance + lengths ** 2 / 12)
    step = _quantile(*_fit_mean_variance(sinks), threshold)
    return sinks.result(weight * step - (1 - weight) * sinks.m1)


def ramp_delay_convolved(m1, m2, ramp, threshold=0.5, names=None):
    """Threshold crossing of the mean and variance fit convolved with the ramp."""
    threshold = _fraction("delay", threshold)
    sinks = _Sinks((m1, m2), names)
    lengths = _ramps(ramp, sinks)
    scale, shape = _fit_mean_variance(sinks)
    crossing = _ramp_crossing(scale, shape, lengths, threshold, sinks)
    return sinks.result(crossing - threshold * lengths)


def ramp_slew(m1, m2, m3, ramp, lower, upper, names=None):
    """Slew of the variance and skewness fit, rescaled to the blended LnS, under the ramp."""
    lower, upper = _slew_thresholds(lower, upper)
    sinks = _Sinks((m1, m2, m3), names)
    lengths = _ramps(ramp, sinks)
    slew = _ramp_slew(sinks, lengths, lower, upper)
    return sinks.result(slew, zero=(upper - lower) * lengths)


def _ramp_slew(sinks, lengths, lower, upper):
    # The shape keeps the fitted skewness, and the time scale is set so that
    # the step slew equals the blended LnS. The blend therefore still decides
    # the slew under every ramp.
    _, shape = _fit_variance_skewness(sinks)
    scale = _blend(sinks, lower, upper) / _step_slew(1.0, shape, lower, upper)
    return (_ramp_crossing(scale, shape, lengths, upper, sinks)
            - _ramp_crossing(scale, shape, lengths, lower, sinks))


def _partial(x, shape):
    """Lognormal step response F(x) and its integral G(x) from 0, unit time scale."""
    positive = x > 0
    logs = np.log(np.where(positive, x, 1.0)) / shape
    below = np.where(positive, ndtr(logs), 0.0)
    partial = np.where(positive, x * below - np.exp(shape ** 2 / 2) * ndtr(logs - shape), 0.0)
    return below, partial


def _ramp_crossing(scale, shape, lengths, level, sinks):
    """Time at which the lognormal step response convolved with the ramp reaches level.

    With u = t / scale and L = ramp / scale the response is
    (G(u) - G(u - L)) / L, where G(x) = x F(x) - e^(S^2/2) Phi(ln x / S - S) is
    the integral of the lognormal step response F. It lies between F(u - L) and
    F(u), so the crossing lies between the step crossing q and q + L.
    """
    step = np.exp(shape * ndtri(level))
    window = lengths / scale
    crossing = step + window / 2
    active = np.flatnonzero(window > STEP_WINDOW * step)
    if not active.size:
        return scale * crossing

    low = step[active]
    high = low + window[active]
    guess = (low + high) / 2
    for _ in range(ITERATIONS):
        shape_a, window_a = shape[active], window[active]
        near, near_partial = _partial(guess, shape_a)
        far, far_partial = _partial(guess - window_a, shape_a)
        miss = (near_partial - far_partial) / window_a - level
        slope = (near - far) / window_a
        low = np.where(miss < 0, guess, low)
        high = np.where(miss > 0, guess, high)
        with np.errstate(divide="ignore", invalid="ignore"):
            newton = guess - miss / slope
        inside = (newton >= low) & (newton <= high)
        following = np.where(inside, newton, (low + high) / 2)
        following = np.where(miss == 0, guess, following)
        settled = ((np.abs(following - guess) <= ROOT_REL * following)
                   | (high - low <= ROOT_REL * high))
        crossing[active[settled]] = following[settled]
        keep = ~settled
        active, guess, low, high = active[keep], following[keep], low[keep], high[keep]
        if not active.size:
            return scale * crossing
    index = int(active[0])
    raise LognormalError(f"{sinks.name(index)}: ramp crossing of {level:g} did not settle in "
                         f"{ITERATIONS} steps", sink=sinks.name(index))


# -----------------------------------------------------------------------------
# Sink timing of a net
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class SinkTiming:
    """Seconds; the ramp fields are None when no ramp is given."""
    elmore: float
    ratio: float
    delay: float
    slew: float
    ramp_delay: float | None = None
    ramp_delay_convolved: float | None = None
    ramp_slew: float | None = None


def sink_timing(source, lower, upper, threshold, ramp=None, nodes=None):
    """Step delay and blended slew of each sink node, and their ramp forms.

    ``source`` is a Net, whose sinks are timed, or VoltageMoments of four or
    more moments, whose nodes other than the driver are timed. ``nodes``
    chooses the nodes instead. The thresholds are fractions of the swing, and
    ``ramp`` is the full length of the input ramp in seconds.
    """
    lower, upper = _slew_thresholds(lower, upper)
    threshold = _fraction("delay", threshold)
    if isinstance(source, Net):
        moments = voltage_moments(source, count=4)
        label = f"{source.name}: "
        chosen = tuple(source.sinks) if nodes is None else tuple(nodes)
    elif isinstance(source, VoltageMoments):
        moments = source
        label = ""
        chosen = moments.nodes[1:] if nodes is None else tuple(nodes)
    else:
        raise TypeError(f"sink timing takes a Net or VoltageMoments, not "
                        f"{type(source).__name__}")
    if moments.values.shape[0] < 4:
        raise ValueError(f"{moments.values.shape[0]} moments given, m0 to m3 are needed")
    index = {node: number for number, node in enumerate(moments.nodes)}
    missing = [node for node in chosen if node not in index]
    if missing:
        raise ValueError(f"{label}nodes {missing[:5]} have no moments")

    columns = [index[node] for node in chosen]
    m1, m2, m3 = (moments.values[k, columns] for k in (1, 2, 3))
    names = [f"{label}{node}" for node in chosen]
    sinks = _Sinks((m1, m2, m3), names)
    fields = {"elmore": sinks.result(-sinks.m1),
              "ratio": sinks.result(sinks.ratio),
              "delay": sinks.result(_quantile(*_fit_mean_variance(sinks), threshold)),
              "slew": sinks.result(_blend(sinks, lower, upper))}
    if ramp is not None:
        fields["ramp_delay"] = ramp_delay(m1, m2, ramp, threshold, names)
        fields["ramp_delay_convolved"] = ramp_delay_convolved(m1, m2, ramp, threshold, names)
        fields["ramp_slew"] = ramp_slew(m1, m2, m3, ramp, lower, upper, names)
    return {node: SinkTiming(**{key: float(np.reshape(values, -1)[number])
                                for key, values in fields.items()})
            for number, node in enumerate(chosen)}


# -----------------------------------------------------------------------------
# Cost
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Throughput:
    """Sinks per second on one core, the best of the repeats."""
    sinks: int
    step: float
    ramp: float


def sample_moments(count, seed=1):
    """Moments of made-up sinks, half far-end chains (r >= 1), half near-end mixtures.

    A chain of one to four poles adds their cumulants, and a mixture of two
    poles adds their raw moments, so every set has a real lognormal fit.
    """
    rng = np.random.default_rng(seed)
    chains = count // 2
    taus = rng.uniform(1e-12, 100e-12, (chains, 4)) * (rng.integers(1, 5, (chains, 1))
                                                      > np.arange(4))
    first = taus.sum(axis=1)
    second = (taus ** 2).sum(axis=1)
    third = 2 * (taus ** 3).sum(axis=1)
    raw = [first, second + first ** 2, third + 3 * first * second + first ** 3]

    mixed = count - chains
    weight = rng.uniform(0.05, 0.95, mixed)
    fast, slow = rng.uniform(0.1e-12, 5e-12, mixed), rng.uniform(5e-12, 200e-12, mixed)
    for order in range(3):
        factorial = math.factorial(order + 1)
        mixture = factorial * (weight * fast ** (order + 1) + (1 - weight) * slow ** (order + 1))
        raw[order] = np.concatenate([raw[order], mixture])
    return tuple((-1) ** (k + 1) * raw[k] / math.factorial(k + 1) for k in range(3))


def throughput(sinks=200_000, ramp_share=1.0, lower=0.2, upper=0.8, threshold=0.5,
               repeat=3, seed=1):
    """Step and ramp metrics timed over made-up sinks in one process.

    The step set is the delay and blended slew, and the ramp set adds LnD(T)
    and the ramp slew, with a ramp of ``ramp_share`` times each sink's Elmore
    delay. numpy runs these element-wise operations on one thread.
    """
    if not (isinstance(sinks, int) and sinks >= 2):
        raise ValueError(f"sink count {sinks!r} is not a whole number of 2 or more")
    if not (isinstance(repeat, int) and repeat >= 1):
        raise ValueError(f"repeat count {repeat!r} is not a whole number of 1 or more")
    m1, m2, m3 = sample_moments(sinks, seed)
    lengths = -ramp_share * m1

    def step():
        lnd(m1, m2, threshold)
        lns(m1, m2, m3, lower, upper)

    def ramped():
        step()
        ramp_delay(m1, m2, lengths, threshold)
        ramp_slew(m1, m2, m3, lengths, lower, upper)

    rates = []
    for work in (step, ramped):
        best = math.inf
        for _ in range(repeat):
            start = time.perf_counter()
            work()
            best = min(best, time.perf_counter() - start)
        rates.append(sinks / best)
    return Throughput(sinks, *rates)
