# =============================================================================
# faceff/figures.py  medians and worst errors of report tables
# =============================================================================


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise ValueError("median of no value")
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def worst(values):
    """The value of largest magnitude, sign kept; the first of a tie."""
    return max(values, key=abs)


def percent(value, reference):
    """Signed error of value against reference, in percent of the reference."""
    return 100 * (value - reference) / reference


def spread(values):
    """Report cell of signed percent errors: median of the magnitudes / worst, or a dash."""
    if not values:
        return "-"
    return f"{median([abs(value) for value in values]):.2f} / {worst(values):+.2f}"
