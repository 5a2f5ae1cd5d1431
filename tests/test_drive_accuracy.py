# =============================================================================
# tests/test_drive_accuracy.py  case 1 gate: driver-pin delay on the unseen nets
# =============================================================================
# faceff's driver-pin delay (the written table read at the iterative Ceff of the pi model)
# is held to ngspice runs of the driver's transistors on the full net. The gate is the
# architecture's: the worst error over the unseen net, slew and arc points is within 5% or
# 2 ps for every written arc of the CI sample cells in both libraries. An arc that misses
# is left out of the written Liberty by its row faceff:drive of signoff/pending, and its
# tables are timed from the every-arc Liberty that the build writes beside it.
#
# The sample must be built first (make check does; run `make sample` when testing alone).
import os
import re
from pathlib import Path

import pytest

from faceff.library import build, kits, pending, spice
from faceff.nets import netset, spef
from faceff.cases import drive

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "lib" / "sample"
NETS = ROOT / "tests" / "cases" / "nets"
PENDING = ROOT / "signoff" / "pending"
LIBRARIES = ("hd", "hdll")
JOBS = len(os.sched_getaffinity(0))

# The far-end point of the planted faults: inv_1 A rise at table slew 0.2 ns, where the
# clean method meets the bound in both libraries on the far-end net. At the other points of
# that net it misses, and FAR_END_MISSES lists them (development run of
# `faceff drive --set far_end` at 4aa7b48).
FAULT_POINT = ("A", "rise", 0.2)
FAR_END_MISSES = {"hd": {("fall", 0.03), ("fall", 0.9)},
                  "hdll": {("fall", 0.03), ("fall", 0.2)}}
FAR_END_ROW = "faceff:case1:far_end"

_WORST = re.compile(r"worst ([+-]\d+\.\d+)%")


def name(library):
    return f"faceff_sky130_fd_sc_{library}__tt_025C_1v80.lib"


def libraries(library):
    """The written Liberty and the every-arc Liberty beside it."""
    written = netset.read_library(library, BUILT / name(library))
    every = netset.read_library(library, BUILT / build.EVERY_ARC / name(library))
    return written, every


def rows():
    return pending.read(PENDING)


def drive_rows(library):
    """Row key -> reason of the arcs of one library left out for the driver gate."""
    prefix = f"{pending.DRIVE_PREFIX}{kits.kit(library).prefix}"
    return {key: reason for key, reason in rows() if key.startswith(prefix)}


def worst_by_arc(points, time_scale):
    """Row key -> the point of greatest ratio to the bound."""
    worst = {}
    for point in points:
        if point.key not in worst or point.ratio(time_scale) > worst[point.key].ratio(time_scale):
            worst[point.key] = point
    return worst


def described(point, time_scale):
    return (f"{point.arc.label}: {point.error_of(point.ours):+.2f}% "
            f"({point.miss * time_scale * 1e12:.2f} ps, {point.ratio(time_scale):.2f} times the "
            f"bound) on {point.net} at slew {point.slew:g}")


@pytest.fixture(scope="module")
def unseen():
    """library -> (written, every, points) over every arc of the every-arc Liberty."""
    found = {}
    with spice.Runner(ROOT / "build", jobs=JOBS, progress=False) as runner:
        for library in LIBRARIES:
            written, every = libraries(library)
            net_set = netset.NetSet(every, spef.read_spef(NETS / f"unseen_{library}.spef"))
            found[library] = (written, every, drive.compare_set(net_set, netset.UNSEEN_SLEWS,
                                                                runner))
    return found


# -----------------------------------------------------------------------------
# Gate
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("library", LIBRARIES)
def test_written_arcs_meet_the_driver_bound_on_the_unseen_nets(unseen, library):
    written, every, points = unseen[library]
    scale = every.header.time_scale
    out = drive_rows(library)
    missed = [described(point, scale) for point in worst_by_arc(points, scale).values()
              if point.key not in out and point.ratio(scale) > 1]
    assert not missed, "driver-pin delay past 5% or 2 ps: " + "; ".join(missed)


@pytest.mark.parametrize("library", LIBRARIES)
def test_unseen_points_time_every_arc_of_the_sample_cells(unseen, library):
    written, every, points = unseen[library]
    timed = {}
    for point in points:
        timed.setdefault(ident(point.arc), set()).add(point.slew)
    for cell in build.SAMPLE:
        arcs = netset.written_arcs(every, kits.kit(library).full_name(cell))
        assert arcs, cell
        for arc in arcs:
            assert timed.get(ident(arc)) == set(netset.UNSEEN_SLEWS), \
                f"{arc.label} is not timed at every unseen slew"


def ident(arc):
    return (arc.cell, arc.pin, arc.when, arc.sense, arc.edge)


@pytest.mark.parametrize("library", LIBRARIES)
def test_written_liberty_is_the_every_arc_one_less_the_listed_arcs(unseen, library):
    written, every, points = unseen[library]
    keys = {ident(point.arc): point.key for point in points}
    out = drive_rows(library)
    assert set(out) <= set(keys.values()), \
        f"rows that name no timed arc: {sorted(set(out) - set(keys.values()))}"
    for cell in build.SAMPLE:
        full = kits.kit(library).full_name(cell)
        expected = sorted(ident(arc) for arc in netset.written_arcs(every, full)
                          if keys[ident(arc)] not in out)
        found = sorted(ident(arc) for arc in netset.written_arcs(written, full))
        assert found == expected, cell


@pytest.mark.parametrize("library", LIBRARIES)
def test_each_left_out_arc_misses_and_its_row_gives_the_error(unseen, library):
    written, every, points = unseen[library]
    scale = every.header.time_scale
    worst = worst_by_arc(points, scale)
    for key, reason in drive_rows(library).items():
        point = worst[key]
        assert point.ratio(scale) > 1, (f"{key} meets the bound now "
                                        f"({described(point, scale)}): remove its row")
        stated = _WORST.search(reason)
        assert stated, f"{key}: the row does not give its worst error as 'worst +N.NN%'"
        assert float(stated.group(1)) == pytest.approx(point.error_of(point.ours), abs=0.1), \
            f"{key}: the row gives {stated.group(1)}%, the run {described(point, scale)}"


# -----------------------------------------------------------------------------
# Far-end net
# -----------------------------------------------------------------------------
def far_end_points(library, slews, runner):
    written, every = libraries(library)
    nets = spef.read_spef(NETS / f"far_end_{library}.spef")
    return every, drive.compare_set(netset.NetSet(every, nets), slews, runner)


@pytest.mark.parametrize("library", LIBRARIES)
def test_far_end_fault_point_meets_the_bound(library):
    pin, edge, slew = FAULT_POINT
    with spice.Runner(ROOT / "build", jobs=JOBS, progress=False) as runner:
        every, points = far_end_points(library, [slew], runner)
    scale = every.header.time_scale
    (point,) = [point for point in points if point.arc.pin == pin and point.arc.edge == edge]
    assert point.ratio(scale) <= 1, f"far-end fault point misses: {described(point, scale)}"


@pytest.mark.parametrize("library", LIBRARIES)
def test_far_end_misses_are_the_listed_ones(library):
    with spice.Runner(ROOT / "build", jobs=JOBS, progress=False) as runner:
        every, points = far_end_points(library, netset.DEFAULT_SLEWS, runner)
    scale = every.header.time_scale
    assert len(points) == 2 * len(netset.DEFAULT_SLEWS)
    missed = {(point.arc.edge, point.slew) for point in points if point.ratio(scale) > 1}
    assert missed == FAR_END_MISSES[library], [described(point, scale) for point in points]
    assert FAR_END_ROW in dict(rows()), f"{FAR_END_ROW} is not on signoff/pending"


# -----------------------------------------------------------------------------
# The test's own parts
# -----------------------------------------------------------------------------
class Made:
    def __init__(self, key, ratio):
        self.key, self._ratio = key, ratio

    def ratio(self, time_scale):
        return self._ratio


@pytest.mark.parametrize("order", [(0.5, 1.2), (1.2, 0.5)])
def test_worst_by_arc_keeps_the_greater_ratio_in_either_order(order):
    found = worst_by_arc([Made("k", ratio) for ratio in order] + [Made("j", 0.1)], 1e-9)
    assert found["k"].ratio(1e-9) == 1.2 and found["j"].ratio(1e-9) == 0.1


@pytest.mark.parametrize("reason, value", [("left out, worst -17.58% (14.01 ps)", -17.58),
                                           ("worst +9.42% on n9", 9.42)])
def test_row_error_is_read(reason, value):
    assert float(_WORST.search(reason).group(1)) == value


@pytest.mark.parametrize("reason", ["worst 9.42% on n9", "worst +9% on n9", "misses on n9"])
def test_row_without_a_signed_error_is_not_read(reason):
    assert _WORST.search(reason) is None
