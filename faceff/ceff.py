# =============================================================================
# faceff/ceff.py  iterative effective capacitance of a pi load
# =============================================================================
import math
from dataclasses import dataclass

from faceff import liberty
from faceff.errors import FaceffError
from faceff.moments import PiModel

TOLERANCE    = 1e-3      # relative move of Ceff that ends the iteration
ITERATIONS   = 30
SERIES_BELOW = 1e-3      # matched time over R C2, below which the series is used


class CeffError(FaceffError):
    """An arc whose effective capacitance cannot be matched."""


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


def driver_timing(name, model, lookup, thresholds, tolerance=TOLERANCE, iterations=ITERATIONS):
    """Driver-pin delay and transition of a pi load; lookup maps farads to (delay, transition)."""
    delay_ceff, delay_count = match_ceff(name, model, lookup, thresholds, thresholds.delay,
                                         tolerance, iterations)
    transition_ceff, transition_count = match_ceff(name, model, lookup, thresholds,
                                                   thresholds.upper, tolerance, iterations)
    delay, _ = _look(name, lookup, delay_ceff)
    _, transition = _look(name, lookup, transition_ceff)
    return DriverTiming(net=name, model=model, delay=delay, transition=transition,
                        delay_ceff=delay_ceff, transition_ceff=transition_ceff,
                        delay_iterations=delay_count, transition_iterations=transition_count)


def match_ceff(name, model, lookup, thresholds, fraction, tolerance=TOLERANCE,
               iterations=ITERATIONS):
    """Ceff whose ramp draws the pi model's charge up to fraction of the swing."""
    if not (isinstance(iterations, int) and iterations >= 1):
        raise ValueError(f"iteration count {iterations!r} is not a whole number of 1 or more")
    if not (isinstance(tolerance, (int, float)) and 0 < tolerance < 1):
        raise ValueError(f"tolerance {tolerance!r} is not inside (0, 1)")
    if model.lumped:
        return model.total, 0

    ceff = model.total
    for count in range(1, iterations + 1):
        _, transition = _look(name, lookup, ceff)
        matched = effective_capacitance(model, thresholds.ramp_time(transition), fraction)
        if abs(matched - ceff) < tolerance * ceff:
            return matched, count
        ceff = matched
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

def table_lookup(delay_table, transition_table, input_slew, header):
    """Lookup of one arc's tables at an input slew, both in seconds, for a load in farads."""
    time_scale, load_scale = header.time_scale, header.capacitance_scale
    slew = input_slew / time_scale

    def at(capacitance):
        load = capacitance / load_scale
        return (liberty.lookup(delay_table, slew, load) * time_scale,
                liberty.lookup(transition_table, slew, load) * time_scale)
    return at
