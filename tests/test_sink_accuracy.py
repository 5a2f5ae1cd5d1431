# =============================================================================
# tests/test_sink_accuracy.py  far-end sink slew gate under linear sources
# =============================================================================
# The lognormal metrics are judged alone: each unseen net is driven in ngspice by
# linear sources, the paper's steps through 0, 100 and 200 ohm and the ramp behind
# a resistance fitted to each arc's tables at each unseen slew, and the slew of every
# far-end sink (r of 1 or more) must be within 5% of ngspice's. The 50% delays of the
# same sinks are reported by `faceff sinks`, not gated here.
#
# The sample must be built first (make check does; run `make sample` when testing alone).
import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

from faceff.library import build, spice
from faceff.nets import netset, spef
from faceff.timing import ceff, lognormal, paths
from faceff.cases import sinks

ROOT = Path(__file__).resolve().parent.parent
EVERY = ROOT / "build" / "lib" / "sample" / build.EVERY_ARC
NETS = ROOT / "tests" / "cases" / "nets"
LIBRARIES = ("hd", "hdll")
JOBS = len(os.sched_getaffinity(0))
BOUND_PCT = 5.0
CLASSES = ("step 0 ohm", "step 100 ohm", "step 200 ohm", "ramp")
FAULT_CLASS = "step 100 ohm"


def every_arc(library):
    return netset.read_library(library,
                               EVERY / f"faceff_sky130_fd_sc_{library}__tt_025C_1v80.lib")


def thresholds(written):
    return sinks.thresholds(written.header)


def described(point):
    return (f"{point.case.label} sink {point.node} (r {point.ratio:.3f}): slew "
            f"{point.slew_error:+.2f}% ({point.slew * 1e12:.2f} ps against "
            f"{point.ngspice[1] * 1e12:.2f} ps)")


def by_class(points):
    found = {}
    for point in points:
        found.setdefault(point.case.source.kind, []).append(point)
    return found


@pytest.fixture(scope="module")
def unseen():
    found = {}
    with spice.Runner(ROOT / "build", jobs=JOBS, progress=False) as runner:
        for library in LIBRARIES:
            written = every_arc(library)
            nets = spef.read_spef(NETS / f"unseen_{library}.spef")
            cases = sinks.set_cases(netset.NetSet(written, nets), netset.UNSEEN_SLEWS)
            found[library] = sinks.compare(cases, thresholds(written), runner, f"unseen_{library}")
    return found


# -----------------------------------------------------------------------------
# Gate
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("library", LIBRARIES)
def test_far_end_slew_is_within_five_percent_on_the_unseen_nets(unseen, library):
    missed = [described(point) for point in unseen[library]
              if abs(point.slew_error) > BOUND_PCT]
    assert not missed, "far-end sink slew past 5%: " + "; ".join(missed[:10])


@pytest.mark.parametrize("library", LIBRARIES)
def test_every_source_class_reaches_far_end_sinks(unseen, library):
    classes = by_class(unseen[library])
    assert sorted(classes) == sorted(CLASSES)
    assert all(point.ratio >= paths.FAR_RATIO for point in unseen[library])


# -----------------------------------------------------------------------------
# Planted blend fault
# -----------------------------------------------------------------------------
def far_end_step(library, runner):
    written = every_arc(library)
    net = netset.loaded(written, spef.read_spef(NETS / f"far_end_{library}.spef")[0], "rise")
    (source,) = [source for source in sinks.steps() if source.kind == FAULT_CLASS]
    return sinks.compare([sinks.Case(net, source, f"far {FAULT_CLASS}")], thresholds(written),
                         runner, f"far_end_{library}")


@pytest.mark.parametrize("library", LIBRARIES)
def test_far_end_slew_under_a_100_ohm_step(library):
    with spice.Runner(ROOT / "build", jobs=JOBS, progress=False) as runner:
        points = far_end_step(library, runner)
    assert len(points) == 1, [described(point) for point in points]
    (point,) = points
    assert abs(point.slew_error) <= BOUND_PCT, f"far-end sink slew misses: {described(point)}"


def patched_lognormal(tmp_path):
    """faceff.timing.lognormal with the blend fault applied, as a module of its own."""
    copy = tmp_path / "lognormal.py"
    copy.write_text((ROOT / "faceff" / "timing" / "lognormal.py").read_text())
    subprocess.run(["patch", "-s", str(copy), str(ROOT / "tests" / "faults" /
                                                 "blend_inverted.patch")],
                   check=True, capture_output=True, text=True)
    spec = importlib.util.spec_from_file_location("faceff_blend_inverted", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("library", LIBRARIES)
def test_blend_fault_moves_the_ramp_slew_of_the_same_sink(library, tmp_path):
    # the far sink under inv_1's fitted ramp at table slew 0.2 ns, 100 ohm step apart
    written = every_arc(library)
    net = netset.loaded(written, spef.read_spef(NETS / f"far_end_{library}.spef")[0], "rise")
    arc = next(arc for arc in netset.written_arcs(written, netset.driver_cell(net))
               if arc.edge == "rise")
    fitted = ceff.arc_source(written.header, arc, 0.2, net)
    source = paths.Source("ramp", fitted.resistance, fitted.duration)
    found = paths.circuit_moments(net, source)
    (far,) = paths.far_sinks(found)
    _, m1, m2, m3 = found[far]
    _, lower, upper = thresholds(written)
    faulty = patched_lognormal(tmp_path)
    right = float(lognormal.ramp_slew(m1, m2, m3, source.duration, lower, upper))
    wrong = float(faulty.ramp_slew(m1, m2, m3, source.duration, lower, upper))
    assert abs(wrong - right) / right > BOUND_PCT / 100, (right, wrong)
