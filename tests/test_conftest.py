# =============================================================================
# tests/test_conftest.py  relative-only approx of the shared settings
# =============================================================================
import pytest
def test_farads_are_compared_relatively():
    assert 12e-15 != pytest.approx(20e-15, rel=1e-12)
    assert 12e-15 != pytest.approx(20e-15)
    assert 1.0000001 == pytest.approx(1.0)
    assert 0.5 == pytest.approx(0.0, abs=1.0)
