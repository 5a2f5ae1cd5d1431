# =============================================================================
# faceff/library/header.py  library header values shared by reader and writer
# =============================================================================
from dataclasses import dataclass


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float
    tree_type: str


@dataclass(frozen=True)
class Header:
    library: str
    delay_model: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    default_max_transition: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    default_operating_conditions: str
    operating_conditions: tuple[OperatingConditions, ...]
    voltage_map: tuple[tuple[str, float], ...]

    # derived scales
    @property
    def time_scale(self):
        """Seconds per library time unit."""
        return _unit_scale(self.time_unit, "s")

    @property
    def capacitance_scale(self):
        """Farads per library capacitance unit."""
        value, unit = self.capacitive_load_unit
        return value * _unit_scale("1" + unit, "f")

    @property
    def operating(self):
        for conditions in self.operating_conditions:
            if conditions.name == self.default_operating_conditions:
                return conditions
        raise KeyError(self.default_operating_conditions)


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _unit_scale(text, base):
    text = text.strip().lower()
    number = ""
    while text and (text[0].isdigit() or text[0] == "."):
        number, text = number + text[0], text[1:]
    if not text.endswith(base):
        raise ValueError(f"unit {text!r} is not a multiple of {base}")
    prefix = text[: -len(base)]
    if prefix not in _PREFIX:
        raise ValueError(f"unknown unit prefix in {text!r}")
    return float(number or 1) * _PREFIX[prefix]
