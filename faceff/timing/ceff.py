# =============================================================================
# faceff/timing/ceff.py  effective capacitance of a pi load behind a Thevenin driver
# =============================================================================
import math
import sys
from dataclasses import dataclass

from scipy.optimize import brentq

from faceff.errors import FaceffError
from faceff.library import liberty
from faceff.nets import moments
from faceff.nets.moments import PiModel

TOLERANCE    = 1e-3      # relative move of Ceff that ends the iteration
ITERATIONS   = 30
SERIES_BELOW = 1e-3      # time over time constant, below which the series is used
SLOPE_STEP   = 0.05      # relative load step either side of Ceff for the transition slope
ROOT_REL     = 1e-12     # relative tolerance of crossing times and ramp length
BRACKET_GROW = 200       # tries when bracketing a root, the bracket doubled between them
STEP_MARGIN  = 1e-9      # relative excess over the step transition still taken as a step

# A table end scaled to seconds or farads and back can land a rounding past
# itself (10e-12 / 1e-9 is below 0.01), so the range checks allow a few ulps.
END_ROUNDING = 4 * sys.float_info.epsilon


class CeffError(FaceffError):
    """An arc whose effective capacitance cannot be matched."""


class TableRangeError(CeffError):
    """A lookup outside an arc's table or above its pin's max_capacitance."""


# -----------------------------------------------------------------------------
# Thresholds
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    """Output crossings as fractions of the swing completed, and the slew derate."""
    delay: float
    lower: float
    upper: float
    derate: float

    def __post_init__(self):
        for name in ("delay", "lower", "upper", "derate"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError(f"threshold {name} {value!r} is not a finite number")
        for name in ("delay", "lower", "upper"):
            if not 0 < getattr(self, name) < 1:
                raise ValueError(f"threshold {name} {getattr(self, name)!r} is not inside (0, 1)")
        if not self.lower < self.upper:
            raise ValueError(f"slew thresholds {self.lower!r} and {self.upper!r} are not in "
                             f"rising order")
        if not self.derate > 0:
            raise ValueError(f"slew derate {self.derate!r} is not positive")

    @classmethod
    def from_header(cls, header, edge):
        # A falling output passes its upper voltage threshold first, so the
        # fractions of the swing are taken from the other end.
        if edge == "rise":
            return cls(delay=header.output_threshold_pct_rise / 100,
                       lower=header.slew_lower_threshold_pct_rise / 100,
                       upper=header.slew_upper_threshold_pct_rise / 100,
                       derate=header.slew_derate_from_library)
        if edge == "fall":
            return cls(delay=1 - header.output_threshold_pct_fall / 100,
                       lower=1 - header.slew_upper_threshold_pct_fall / 100,
                       upper=1 - header.slew_lower_threshold_pct_fall / 100,
                       derate=header.slew_derate_from_library)
        raise ValueError(f"output edge {edge!r} is not rise or fall")

    def ramp_time(self, transition):
        """Full-swing time of the linear ramp with this table transition."""
        return transition * self.derate / (self.upper - self.lower)

    @property
    def step_span(self):
        """Time between the slew thresholds of a step through R C, per R C."""
        return math.log((1 - self.lower) / (1 - self.upper))


# -----------------------------------------------------------------------------
# Ramp charge into the pi model
# -----------------------------------------------------------------------------

def ramp_charge(model, ramp_time, time, swing=1.0):
    """Charge drawn from a ramp of 0 to swing over ramp_time, at a time inside the ramp."""
    if not (ramp_time > 0 and math.isfinite(ramp_time)):
        raise ValueError(f"ramp time {ramp_time!r} is not positive")
    if not 0 <= time <= ramp_time:
        raise ValueError(f"time {time!r} is outside the ramp of {ramp_time!r} s")
    slope = swing / ramp_time
    if model.lumped or time == 0:
        return model.total * slope * time
    tau = model.resistance * model.far
    return slope * time * (model.near + model.far * _shielding(time / tau))


def effective_capacitance(model, ramp_time, fraction):
    """Capacitance that draws the pi model's charge at the given fraction of the ramp."""
    if not 0 < fraction < 1:
        raise ValueError(f"swing fraction {fraction!r} is not inside (0, 1)")
    return ramp_charge(model, ramp_time, fraction * ramp_time) / fraction


def _shielding(u):
    """1 - (1 - exp(-u)) / u, the share of C2 seen after u time constants of the ramp."""
    if u < SERIES_BELOW:
        return u * (0.5 - u * (1 / 6 - u * (1 / 24 - u / 120)))
    return (u + math.expm1(-u)) / u


# -----------------------------------------------------------------------------
# Thevenin driver
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Source:
    """Saturated ramp of the full swing behind a series resistance."""
    start: float                    # s, from the input threshold crossing
    duration: float                 # s, 0 for a step
    resistance: float               # ohm


def drive_resistance(name, lookup, capacitance, thresholds):
    """Source resistance from the slope of the table transition against load."""
    low, high = capacitance * (1 - SLOPE_STEP), capacitance * (1 + SLOPE_STEP)

    # A load near a table end takes the one-sided slope, as a lookup past the end fails.
    loads = getattr(lookup, "loads", None)
    if loads is not None:
        low, high = max(low, loads[0]), min(high, loads[1])
        if not high > low:
            raise TableRangeError(f"{name}: no load step around {capacitance * 1e15:.4g} fF "
                                  f"inside the table")
    slope = (_look(name, lookup, high)[1] - _look(name, lookup, low)[1]) / (high - low)
    if not slope >= 0:
        raise CeffError(f"{name}: the transition falls with load between {low * 1e15:.4g} and "
                        f"{high * 1e15:.4g} fF ({slope * 1e-3:.4g} ps/fF), which gives no "
                        f"drive resistance")
    return slope * thresholds.derate / thresholds.step_span


def fit_source(resistance, capacitance, delay, transition, thresholds):
    """Source whose response into the lumped load gives the table delay and transition.

    A table transition shorter than the step response through the resistance is
    met by a step behind the smaller resistance that gives it.
    """
    for label, value in (("resistance", resistance), ("capacitance", capacitance),
                         ("delay", delay), ("transition", transition)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"source fit: {label} {value!r} is not a finite number")
    if resistance < 0:
        raise ValueError(f"source fit: resistance {resistance!r} ohm is negative")
    if not capacitance > 0:
        raise ValueError(f"source fit: capacitance {capacitance!r} F is not positive")
    if not transition > 0:
        raise ValueError(f"source fit: transition {transition!r} s is not positive")

    # The lumped transition stays at the step value until the ramp outlasts about
    # half the time constant, so a transition just above it would fit a ramp of
    # that length. A transition within STEP_MARGIN of it is taken as the step.
    span = transition * thresholds.derate
    tau = resistance * capacitance
    if span <= tau * thresholds.step_span * (1 + STEP_MARGIN):
        resistance = span / (capacitance * thresholds.step_span)
        tau = resistance * capacitance
        duration = 0.0
    elif tau == 0:
        duration = span / (thresholds.upper - thresholds.lower)
    else:
        def spread(length):
            return (_pole_crossing(tau, length, thresholds.upper)
                    - _pole_crossing(tau, length, thresholds.lower))
        duration = _root(spread, span, span / (thresholds.upper - thresholds.lower) + tau,
                         "ramp length")
    start = delay - _pole_crossing(tau, duration, thresholds.delay)
    return Source(start=start, duration=duration, resistance=resistance)


def _pole(time, tau, duration):
    """Response of one pole to the unit saturated ramp that starts at time 0."""
    if time <= 0:
        return 0.0
    if tau == 0:
        return 1.0 if time >= duration else time / duration
    if duration == 0:
        return -math.expm1(-time / tau)
    if time < duration:
        return time / duration * _shielding(time / tau)
    return 1 + tau / duration * math.exp(-(time - duration) / tau) * math.expm1(-duration / tau)


def _pole_crossing(tau, duration, fraction):
    return _root(lambda time: _pole(time, tau, duration), fraction,
                 duration + tau * math.log(1 / (1 - fraction)), "crossing")


def _root(function, target, high, what):
    """Root of an increasing function from 0, the bracket grown from high."""
    if function(0.0) >= target:
        return 0.0
    high = max(high, 1e-30)
    for _ in range(BRACKET_GROW):
        if function(high) >= target:
            break
        high *= 2
    else:
        raise ArithmeticError(f"{what} of {target!r} not bracketed below {high!r}")
    return brentq(lambda time: function(time) - target, 0.0, high, xtol=ROOT_REL * high,
                  rtol=ROOT_REL)


# -----------------------------------------------------------------------------
# Pi model behind the driver
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class _Poles:
    slow: float                     # time constants, s
    fast: float
    pin: tuple                      # shares of the slow and fast responses at the pin
    far: tuple                      # and on C2


def _poles(model, resistance):
    # With p = Rd C1, q = Rd C2 and r = R C2, the time constants solve
    # tau^2 - (p + q + r) tau + p r = 0. The pin shares come from
    # (slow - r)(r - fast) = q r, taking the difference that does not cancel.
    p, q, r = resistance * model.near, resistance * model.far, model.resistance * model.far
    split = math.sqrt((p - r) ** 2 + q * q + 2 * q * (p + r))

    # no resistance on either side: both nodes follow the ramp
    if split == 0:
        return _Poles(slow=0.0, fast=0.0, pin=(0.0, 1.0), far=(0.0, 1.0))

    slow = (p + q + r + split) / 2
    fast = p * r / slow
    if p + q >= r:
        above = (p + q - r + split) / 2
        below = q * r / above
    else:
        below = (r - p - q + split) / 2
        above = q * r / below
    return _Poles(slow=slow, fast=fast, pin=(above / split, below / split),
                  far=(slow / split, -fast / split))


def _response(poles, shares, source, time):
    slow, fast = shares
    return (slow * _pole(time - source.start, poles.slow, source.duration)
            + fast * _pole(time - source.start, poles.fast, source.duration))


def pin_voltage(model, source, time):
    """Pin voltage as a fraction of the swing, time from the input threshold crossing."""
    if model.lumped:
        return _pole(time - source.start, source.resistance * model.total, source.duration)
    poles = _poles(model, source.resistance)
    return _response(poles, poles.pin, source, time)


def far_voltage(model, source, time):
    """Voltage on C2 as a fraction of the swing."""
    if model.lumped:
        return pin_voltage(model, source, time)
    poles = _poles(model, source.resistance)
    return _response(poles, poles.far, source, time)


def load_charge(model, source, time):
    """Charge drawn from the source per volt of swing."""
    if model.lumped:
        return model.total * pin_voltage(model, source, time)
    return (model.near * pin_voltage(model, source, time)
            + model.far * far_voltage(model, source, time))


def pin_crossing(model, source, fraction):
    """Time from the input threshold crossing at which the pin reaches a fraction of the swing."""
    if not 0 < fraction < 1:
        raise ValueError(f"swing fraction {fraction!r} is not inside (0, 1)")
    slow = (source.resistance * model.total if model.lumped
            else _poles(model, source.resistance).slow)
    after = _root(lambda time: pin_voltage(model, source, source.start + time), fraction,
                  source.duration + slow * math.log(1 / (1 - fraction)), "crossing")
    return source.start + after


def thevenin_ceff(model, source, fraction):
    """Lumped capacitance that holds the pi model's charge when the pin reaches the fraction."""
    if model.lumped:
        return model.total
    return load_charge(model, source, pin_crossing(model, source, fraction)) / fraction


# -----------------------------------------------------------------------------
# Iteration
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class DriverTiming:
    net: str
    model: PiModel
    delay: float                    # lookup delay at delay_ceff
    transition: float               # lookup transition at transition_ceff
    delay_ceff: float
    transition_ceff: float
    delay_iterations: int
    transition_iterations: int


def driver_timing(name, model, lookup, thresholds, tolerance=TOLERANCE, iterations=ITERATIONS,
                  resistance=None):
    """Driver-pin delay and transition of a pi load; lookup maps farads to (delay, transition).

    resistance fixes the source resistance in ohms, and None takes it from the
    transition table at each step. A resistance of 0 puts the ramp at the pin.
    """
    delay_ceff, delay_count = match_ceff(name, model, lookup, thresholds, thresholds.delay,
                                         tolerance, iterations, resistance)
    transition_ceff, transition_count = match_ceff(name, model, lookup, thresholds,
                                                   thresholds.upper, tolerance, iterations,
                                                   resistance)
    delay, _ = _look(name, lookup, delay_ceff)
    _, transition = _look(name, lookup, transition_ceff)
    return DriverTiming(net=name, model=model, delay=delay, transition=transition,
                        delay_ceff=delay_ceff, transition_ceff=transition_ceff,
                        delay_iterations=delay_count, transition_iterations=transition_count)


def fitted_source(name, model, lookup, thresholds, timing=None):
    """The Thevenin source of a driver at its delay Ceff on a pi load: a saturated ramp
    behind a resistance, both fitted to the tables that lookup reads. timing is the
    driver_timing of the same model and lookup, when it is already known."""
    if timing is None:
        timing = driver_timing(name, model, lookup, thresholds)
    delay, transition = _look(name, lookup, timing.delay_ceff)
    resistance = drive_resistance(name, lookup, timing.delay_ceff, thresholds)
    return fit_source(resistance, timing.delay_ceff, delay, transition, thresholds)


def match_ceff(name, model, lookup, thresholds, fraction, tolerance=TOLERANCE,
               iterations=ITERATIONS, resistance=None):
    """Ceff that holds the pi model's charge when the pin reaches fraction of the swing."""
    if not (isinstance(iterations, int) and iterations >= 1):
        raise ValueError(f"iteration count {iterations!r} is not a whole number of 1 or more")
    if not (isinstance(tolerance, (int, float)) and 0 < tolerance < 1):
        raise ValueError(f"tolerance {tolerance!r} is not inside (0, 1)")
    if not 0 < fraction < 1:
        raise ValueError(f"swing fraction {fraction!r} is not inside (0, 1)")
    if resistance is not None and not (isinstance(resistance, (int, float))
                                       and math.isfinite(resistance) and resistance >= 0):
        raise ValueError(f"source resistance {resistance!r} is not a finite value of 0 or more")
    if model.lumped:
        return model.total, 0

    def update(ceff):
        delay, transition = _look(name, lookup, ceff)
        drive = (drive_resistance(name, lookup, ceff, thresholds) if resistance is None
                 else resistance)
        try:
            source = fit_source(drive, ceff, delay, transition, thresholds)
            return thevenin_ceff(model, source, fraction)
        except ArithmeticError as error:
            raise CeffError(f"{name}: no driver fits the tables at {ceff * 1e15:.4g} fF "
                            f"({error})") from None

    # Plain steps from C1 + C2 until two of them bracket the fixed point, then
    # false position (Illinois), because Rd that grows with load can make the
    # plain steps circle the fixed point without settling.
    ceff, below, above, kept = model.total, None, None, None
    for count in range(1, iterations + 1):
        matched = update(ceff)
        if abs(matched - ceff) < tolerance * ceff:
            return matched, count
        gap = matched - ceff
        if gap > 0:
            below, side = [ceff, gap], "below"
        else:
            above, side = [ceff, gap], "above"
        if below is None or above is None:
            ceff = matched
            continue
        if kept == side:
            other = above if side == "below" else below
            other[1] /= 2
        kept = side
        ceff = below[0] - below[1] * (above[0] - below[0]) / (above[1] - below[1])
    raise CeffError(f"{name}: Ceff at {fraction:.0%} of the swing did not settle in "
                    f"{iterations} iterations (last {ceff * 1e15:.4g} fF, "
                    f"C1 {model.near * 1e15:.4g} fF, C2 {model.far * 1e15:.4g} fF, "
                    f"R {model.resistance:.4g} ohm)")


def _look(name, lookup, capacitance):
    result = lookup(capacitance)
    try:
        delay, transition = result
        delay, transition = float(delay), float(transition)
    except (TypeError, ValueError) as error:
        raise CeffError(f"{name}: lookup at {capacitance * 1e15:.4g} fF did not give a delay "
                        f"and a transition ({error})") from None
    if not (math.isfinite(delay) and math.isfinite(transition)):
        raise CeffError(f"{name}: lookup at {capacitance * 1e15:.4g} fF gave delay {delay!r} "
                        f"and transition {transition!r}")

    # Disable arcs carry a transition of 0, which leaves no ramp to match.
    if not transition > 0:
        raise CeffError(f"{name}: lookup at {capacitance * 1e15:.4g} fF gave a transition of "
                        f"{transition * 1e12:.4g} ps, which is no ramp")
    return delay, transition


# -----------------------------------------------------------------------------
# NLDM lookup
# -----------------------------------------------------------------------------

class TableLookup:
    """One arc's tables at an input slew, called with a load in farads; seconds out.

    A slew or load outside index_1 or index_2 of either table raises
    TableRangeError, and loads holds the load range in farads.
    """

    def __init__(self, delay_table, transition_table, input_slew, header, name="table"):
        self.delay_table, self.transition_table = delay_table, transition_table
        self.header, self.name = header, name
        self.time_scale, self.load_scale = header.time_scale, header.capacitance_scale
        self.tables = [(label, table) for label, table in (("delay", delay_table),
                                                            ("transition", transition_table))
                       if isinstance(table, liberty.Table)]
        self.slew = input_slew / self.time_scale
        for label, table in self.tables:
            _inside(name, "input slew", self.slew, table.index_1, "index_1",
                    _time_unit(header), label)
        first = max((table.index_2[0] for _, table in self.tables), default=-math.inf)
        last = min((table.index_2[-1] for _, table in self.tables), default=math.inf)
        self.loads = (first * self.load_scale, last * self.load_scale)

    def __call__(self, capacitance):
        load = capacitance / self.load_scale
        for label, table in self.tables:
            _inside(self.name, "load", load, table.index_2, "index_2",
                    _load_unit(self.header), label)
        return (liberty.lookup(self.delay_table, self.slew, load) * self.time_scale,
                liberty.lookup(self.transition_table, self.slew, load) * self.time_scale)


def table_lookup(delay_table, transition_table, input_slew, header, name="table"):
    """Lookup of one arc's tables at an input slew, both in seconds, for a load in farads."""
    return TableLookup(delay_table, transition_table, input_slew, header, name)


def check_load(header, arc, model, name):
    """Refuse a net whose total capacitance is above the arc's max_capacitance."""
    if arc.max_capacitance is None:
        raise TableRangeError(f"{name}: the output pin has no max_capacitance to check the "
                              f"net against")
    total = model.total / header.capacitance_scale
    if total > arc.max_capacitance * (1 + END_ROUNDING):
        unit = _load_unit(header)
        raise TableRangeError(f"{name}: net capacitance {total:g} {unit} is above "
                              f"max_capacitance {arc.max_capacitance:g} {unit}")


def _inside(name, what, value, axis, label, unit, table):
    if not (axis[0] * (1 - END_ROUNDING) <= value <= axis[-1] * (1 + END_ROUNDING)):
        raise TableRangeError(f"{name}: {what} {value:g} {unit} is outside {label} "
                              f"{axis[0]:g} to {axis[-1]:g} {unit} of the {table} table")


def _time_unit(header):
    return header.time_unit.removeprefix("1")


def _load_unit(header):
    value, unit = header.capacitive_load_unit
    return unit if value == 1 else f"x {value:g} {unit}"


# -----------------------------------------------------------------------------
# Written arcs on a net
# -----------------------------------------------------------------------------
def arc_timing(header, arc, slew, net):
    """Delay and transition at the driver pin, the arc's tables read at the Ceff of the pi
    model of a net that carries its pin loads; slew is a table slew in library units."""
    name = f"{arc.label} on {net.name}"
    model = moments.reduce(net)
    check_load(header, arc, model, name)
    lookup = table_lookup(arc.delay, arc.transition, slew * header.time_scale, header, name)
    return driver_timing(net.name, model, lookup, Thresholds.from_header(header, arc.edge))


def arc_source(header, arc, slew, net, timing=None):
    """The Thevenin source of an arc at its delay Ceff on a net that carries its pin loads.
    timing is the arc's arc_timing on that net, when it is already known."""
    name = f"{arc.label} on {net.name}"
    model = moments.reduce(net) if timing is None else timing.model
    check_load(header, arc, model, name)
    lookup = table_lookup(arc.delay, arc.transition, slew * header.time_scale, header, name)
    return fitted_source(net.name, model, lookup, Thresholds.from_header(header, arc.edge),
                         timing)
