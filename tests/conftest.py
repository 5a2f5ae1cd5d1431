# =============================================================================
# tests/conftest.py  shared test settings
# =============================================================================
import pytest

# pytest.approx adds an absolute tolerance of 1e-12 unless one is given, which
# passes any capacitance in farads and about a picosecond in seconds. Tests here
# work in SI units, so a comparison without abs= is made relative only.
_approx = pytest.approx


def approx(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        abs = 0.0
        if rel is None:
            rel = 1e-6
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = approx
