# =============================================================================
# tests/test_sta.py  OpenSTA peer reader on made-up logs and real runs
# =============================================================================
import os
import subprocess
from pathlib import Path

import pytest

from faceff.nets import moments, netset, spef
from faceff.cases import sta

ROOT      = Path(__file__).resolve().parent.parent
NETS      = ROOT / "tests" / "cases" / "nets"
COMMITTED = ROOT / "liberty"

# OpenSTA shares the machine with simulations, so it keeps to two cores where they exist
CORES = (6, 7) if {6, 7} <= os.sched_getaffinity(0) else None


def design(library):
    return (COMMITTED / f"faceff_sky130_fd_sc_{library}__tt_025C_1v80.lib",
            NETS / f"unseen_{library}.v", NETS / f"unseen_{library}.spef", f"unseen_{library}")


def timed(library, calculator, points):
    return sta.run(*design(library), calculator, points, cores=CORES)


def raw_sta(tmp_path, library, body):
    """Output of OpenSTA on the unseen design of a library and a few lines of Tcl."""
    liberty, verilog, spef_path, top = design(library)
    script = tmp_path / "raw.tcl"
    script.write_text(f"read_liberty {liberty}\nread_verilog {verilog}\nlink_design {top}\n"
                      f"read_spef {spef_path}\n{body}\nexit\n")
    command = ["sta", "-no_init", "-no_splash", str(script)]
    if CORES:
        command = ["taskset", "-c", ",".join(map(str, CORES)), *command]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120,
                            stdin=subprocess.DEVNULL)
    assert "Error" not in result.stdout + result.stderr, result.stdout + result.stderr
    return dict(line.split(" ", 1) for line in result.stdout.splitlines())


@pytest.fixture(scope="module")
def written():
    return {library: netset.read_library(library, design(library)[0])
            for library in ("hd", "hdll")}


@pytest.fixture(scope="module")
def unseen():
    return {library: {net.name: net for net in spef.read_spef(design(library)[2])}
            for library in ("hd", "hdll")}


# -----------------------------------------------------------------------------
# Made-up logs
# -----------------------------------------------------------------------------
POINT = sta.Point("d3", "B1", "fall", "(A1&!A2)", "negative_unate", 0.015)

LOG = ["dcalc calculator dmp_ceff_elmore",
       "dcalc units 1ns 1pF 1kohm",
       "dcalc point 0 d3 B1 fall",
       "dcalc net 0 n3 d3/Y",
       "dcalc arc 0 A1*!A2 negative_unate",
       "dcalc driver 0 0.092780 0.173019",
       "dcalc sink 0 s3_1/B1 0.027966 0.186414",
       "dcalc sink 0 s3_4/A 0.000035 0.173019",
       "dcalc pi 0 0.01020622 1.33449793 0.01650047 0.02354763",
       "dcalc report 0 0.09278022 0.15139751 0.17301850",
       "dcalc pin_slew 0 0.294361",
       "dcalc end 0 2",
       "dcalc done 1"]


def edited(lines=LOG, replace=None, drop=None, before=None, add=None):
    """The log with one line swapped, dropped or added before a line of that start."""
    result = []
    for line in lines:
        if drop and line.startswith(drop):
            continue
        if before and line.startswith(before):
            result.append(add)
        if replace and line.startswith(replace[0]):
            line = replace[1]
        result.append(line)
    return "\n".join(result) + "\n"


def prima_log():
    return edited(edited(replace=("dcalc calculator", "dcalc calculator prima")).splitlines(),
                  before="dcalc driver", add="dcalc fallback 0 1")


def test_whole_log_is_read():
    (figures,) = sta.parse(edited(), [POINT], "dmp_ceff_elmore")
    assert figures.net == "n3"
    assert figures.driver_delay == 0.092780
    assert figures.driver_slew == 0.173019
    assert figures.pin_slew == 0.294361
    assert figures.sinks == {"s3_1:B1": (0.027966, 0.186414), "s3_4:A": (0.000035, 0.173019)}
    assert figures.report_delay == 0.09278022
    assert figures.report_slew == 0.15139751
    assert figures.waveform_slew == 0.17301850
    assert figures.ceff == pytest.approx(0.02354763e-12)
    assert figures.fell_back is False


@pytest.mark.parametrize("c2, c1", [("0.010206", "0.016500"), ("0.016500", "0.010206")],
                         ids=["near_smaller", "near_larger"])
def test_pi_model_takes_c2_as_near_and_c1_as_far(c2, c1):
    log = edited(replace=("dcalc pi 0", f"dcalc pi 0 {c2} 1.334498 {c1} 0.023548"))
    (figures,) = sta.parse(log, [POINT], "dmp_ceff_elmore")
    assert figures.pi.near == pytest.approx(float(c2) * 1e-12)
    assert figures.pi.far == pytest.approx(float(c1) * 1e-12)
    assert figures.pi.resistance == pytest.approx(1334.498)


def test_pi_model_may_be_absent():
    (figures,) = sta.parse(edited(replace=("dcalc pi 0", "dcalc pi 0 none")), [POINT],
                           "dmp_ceff_elmore")
    assert figures.pi is None and figures.ceff is None


def test_prima_log_carries_its_fallback():
    (figures,) = sta.parse(prima_log(), [POINT], "prima")
    assert figures.fell_back is True


# The pin slew is OpenSTA's worst over the arcs, so it may exceed the arc's own
# by any amount and fall below it by one printed step of rounding only.
@pytest.mark.parametrize("pin_slew, accepted", [("0.294361", True), ("0.173019", True),
                                                ("0.173018", True), ("0.173017", False)])
def test_pin_slew_below_the_chosen_arcs_own_is_refused(pin_slew, accepted):
    log = edited(replace=("dcalc pin_slew", f"dcalc pin_slew 0 {pin_slew}"))
    if accepted:
        (figures,) = sta.parse(log, [POINT], "dmp_ceff_elmore")
        assert (figures.pin_slew, figures.driver_slew) == (float(pin_slew), 0.173019)
    else:
        with pytest.raises(sta.StaError, match="below the chosen arc"):
            sta.parse(log, [POINT], "dmp_ceff_elmore")


@pytest.mark.parametrize("line, accepted", [
    ("dcalc driver 0 0.092780 0.000001", True),
    ("dcalc driver 0 0.092780 0.000000", False),
    ("dcalc sink 0 s3_4/A 0.000000 0.173019", True),
    ("dcalc sink 0 s3_4/A -0.000001 0.173019", False),
    ("dcalc sink 0 s3_4/A 0.000035 0.000000", False),
], ids=["driver_slew_step", "driver_slew_zero", "wire_zero", "wire_negative", "sink_slew_zero"])
def test_limits_of_printed_values(line, accepted):
    log = edited(replace=(" ".join(line.split(" ")[:4]), line))
    if accepted:
        sta.parse(log, [POINT], "dmp_ceff_elmore")
    else:
        with pytest.raises(sta.StaError):
            sta.parse(log, [POINT], "dmp_ceff_elmore")


GARBLED = {
    "warning":            dict(before="dcalc pi 0", add="Warning 1754: port has no equivalent"),
    "error":              dict(before="dcalc end", add="Error: run.tcl, 12 boom"),
    "raw_report":         dict(before="dcalc pi 0", add="Pi model C2=0.0102 Rpi=1.33 C1=0.0165"),
    "blank":              dict(before="dcalc end", add=""),
    "trailing_space":     dict(replace=("dcalc pin_slew", "dcalc pin_slew 0 0.294361 ")),
    "nan":                dict(replace=("dcalc driver", "dcalc driver 0 nan 0.173019")),
    "infinite":           dict(replace=("dcalc pin_slew", "dcalc pin_slew 0 -INF")),
    "two_points":         dict(replace=("dcalc driver", "dcalc driver 0 0.09.2 0.173019")),
    "no_calculator":      dict(drop="dcalc calculator"),
    "no_units":           dict(drop="dcalc units"),
    "no_point":           dict(drop="dcalc point"),
    "no_net":             dict(drop="dcalc net"),
    "no_arc":             dict(drop="dcalc arc"),
    "no_driver":          dict(drop="dcalc driver"),
    "no_pi":              dict(drop="dcalc pi 0"),
    "no_report":          dict(drop="dcalc report"),
    "no_pin_slew":        dict(drop="dcalc pin_slew"),
    "no_sinks":           dict(drop="dcalc sink"),
    "no_sink_counted":    dict(drop="dcalc sink", replace=("dcalc end", "dcalc end 0 0")),
    "no_end":             dict(drop="dcalc end"),
    "no_done":            dict(drop="dcalc done"),
    "other_calculator":   dict(replace=("dcalc calculator", "dcalc calculator arnoldi")),
    "unknown_unit":       dict(replace=("dcalc units", "dcalc units 1us 1pF 1kohm")),
    "units_swapped":      dict(replace=("dcalc units", "dcalc units 1pF 1ns 1kohm")),
    "other_instance":     dict(replace=("dcalc point", "dcalc point 0 d4 B1 fall")),
    "other_edge":         dict(replace=("dcalc point", "dcalc point 0 d3 B1 rise")),
    "other_driver":       dict(replace=("dcalc net", "dcalc net 0 n3 d4/Y")),
    "other_sense":        dict(replace=("dcalc arc", "dcalc arc 0 A1*!A2 positive_unate")),
    "other_when":         dict(replace=("dcalc arc", "dcalc arc 0 A1*A2 negative_unate")),
    "when_sum":           dict(replace=("dcalc arc", "dcalc arc 0 A1+!A2 negative_unate")),
    "no_when":            dict(replace=("dcalc arc", "dcalc arc 0 - negative_unate")),
    "end_count":          dict(replace=("dcalc end", "dcalc end 0 3")),
    "sink_twice":         dict(before="dcalc pi 0", add="dcalc sink 0 s3_4/A 0.000035 0.173019"),
    "driver_twice":       dict(before="dcalc pi 0", add="dcalc driver 0 0.092780 0.173019"),
    "sink_name":          dict(replace=("dcalc sink 0 s3_4", "dcalc sink 0 s3_4.A 0.000035 0.1")),
    "other_index":        dict(replace=("dcalc driver", "dcalc driver 1 0.092780 0.173019")),
    "done_count":         dict(replace=("dcalc done", "dcalc done 2")),
    "after_done":         dict(replace=("dcalc done", "dcalc done 1\ndcalc done 1")),
    "after_end":          dict(replace=("dcalc end", "dcalc end 0 2\ndcalc pin_slew 0 0.3")),
    "fallback_under_dmp": dict(before="dcalc driver", add="dcalc fallback 0 1"),
    "pi_short":           dict(replace=("dcalc pi 0", "dcalc pi 0 0.0102 1.33 0.0165")),
    "pi_negative":        dict(replace=("dcalc pi 0", "dcalc pi 0 -0.0102 1.33 0.0165 0.02")),
}


@pytest.mark.parametrize("change", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_or_missing_line_is_refused(change):
    with pytest.raises(sta.StaError):
        sta.parse(edited(**change), [POINT], "dmp_ceff_elmore")


@pytest.mark.parametrize("text", [
    edited(edited(replace=("dcalc calculator", "dcalc calculator prima")).splitlines()),
    prima_log().replace("dcalc fallback 0 1", "dcalc fallback 0 2"),
    prima_log().replace("dcalc fallback 0 1", "dcalc fallback 0 yes"),
], ids=["missing", "two", "word"])
def test_prima_log_without_a_clear_fallback_is_refused(text):
    with pytest.raises(sta.StaError):
        sta.parse(text, [POINT], "prima")


@pytest.mark.parametrize("text", ["", "dcalc calculator dmp_ceff_elmore\n"],
                         ids=["empty", "header"])
def test_empty_log_is_refused(text):
    with pytest.raises(sta.StaError):
        sta.parse(text, [POINT], "dmp_ceff_elmore")


SPEED_LOG = "dcalc calculator arnoldi\ndcalc units 1ns 1pF 1kohm\ndcalc speed 20 {}\n"


@pytest.mark.parametrize("microseconds, accepted", [("1", True), ("0", False), ("-5", False),
                                                    ("x", False)])
def test_speed_log_needs_a_positive_time(microseconds, accepted):
    text = SPEED_LOG.format(microseconds)
    if accepted:
        assert sta.parse_speed(text, "arnoldi") == (20, 1e-6)
    else:
        with pytest.raises(sta.StaError):
            sta.parse_speed(text, "arnoldi")


@pytest.mark.parametrize("text", [SPEED_LOG.format(9) + "dcalc speed 20 9\n",
                                  SPEED_LOG.format(9).replace("speed 20", "speed 0"),
                                  SPEED_LOG.format(9).replace("dcalc speed 20 9\n", "")],
                         ids=["twice", "no_passes", "missing"])
def test_garbled_speed_log_is_refused(text):
    with pytest.raises(sta.StaError):
        sta.parse_speed(text, "arnoldi")


# -----------------------------------------------------------------------------
# Points and inputs
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("when, literals", [(None, ()), ("(A2&!B1)", ("!B1", "A2")),
                                            ("(B)", ("B",)), ("A1 * !A2", ("!A2", "A1"))])
def test_when_is_read_as_its_literals(when, literals):
    assert sta.when_literals(when) == tuple(sorted(literals))


@pytest.mark.parametrize("when", ["", "(A|B)", "(A&B", "A&&B", "(A^B)", "!(A&B)"])
def test_when_that_is_not_a_product_is_refused(when):
    with pytest.raises(sta.StaError):
        sta.when_literals(when)


@pytest.mark.parametrize("cond, literals", [("-", ()), ("A1*!A2", ("!A2", "A1")),
                                            ("(A1*!A2)*B", ("!A2", "A1", "B"))])
def test_opensta_condition_is_read_as_its_literals(cond, literals):
    assert sta.cond_literals(cond) == literals


@pytest.mark.parametrize("change", [
    dict(slew=0.0), dict(slew=-0.015), dict(slew=float("nan")), dict(slew=float("inf")),
    dict(slew=True), dict(slew="0.015"), dict(edge="up"), dict(sense="unate"),
    dict(instance="d 3"), dict(pin="B1}"), dict(when="(A1|A2)"),
], ids=lambda change: "-".join(f"{key}={value}" for key, value in change.items()))
def test_bad_point_is_refused(change):
    fields = dict(POINT.__dict__, **change)
    with pytest.raises(sta.StaError):
        sta.check_point(sta.Point(**fields))


def test_smallest_slew_is_accepted():
    sta.check_point(sta.Point("d3", "B1", "fall", "(A1&!A2)", "negative_unate", 1e-6))


def test_path_with_a_brace_is_refused():
    with pytest.raises(sta.StaError):
        sta.preamble("a{b.lib", "x.v", "x.spef", "top", "arnoldi", [POINT])


def test_preamble_passes_the_literals_and_slew():
    text = sta.preamble("x.lib", "x.v", "x.spef", "top", "arnoldi", [POINT])
    assert "    {d3 B1 fall {!A2 A1} negative_unate 0.015}" in text.splitlines()
    assert text.splitlines()[-1] == f"source {{{sta.SCRIPT}}}"


@pytest.mark.parametrize("calculator, points, message", [
    ("ccs_ceff", [POINT], "not one of"),
    ("dmp_ceff_elmore", [], "no point"),
])
def test_run_refuses_a_bad_request(calculator, points, message):
    with pytest.raises(sta.StaError, match=message):
        sta.run(*design("hdll"), calculator, points)


def test_run_refuses_a_missing_file(tmp_path):
    liberty, verilog, spef_path, top = design("hdll")
    with pytest.raises(sta.StaError, match="is not a file"):
        sta.run(liberty, verilog, tmp_path / "none.spef", top, "arnoldi", [POINT])


def fake_sta(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "sta").write_text(f"#!/bin/sh\n{body}\n")
    (folder / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")


@pytest.mark.parametrize("body, message", [
    ("exec sleep 5", "did not finish"),
    ("echo 'dcalc calculator arnoldi' ; echo oops >&2", "standard error"),
    ("exit 3", "exited with 3"),
    ("echo 'dcalc calculator arnoldi'", "ends before"),
], ids=["timeout", "stderr", "exit_code", "cut_short"])
def test_failed_process_is_an_error(tmp_path, monkeypatch, body, message):
    fake_sta(tmp_path, monkeypatch, body)
    with pytest.raises(sta.StaError, match=message):
        sta.run(*design("hdll"), "arnoldi", [POINT], timeout=1)


def test_missing_opensta_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.run(*design("hdll"), "arnoldi", [POINT])


def test_sinks_that_differ_from_the_spef_are_refused(unseen):
    (figures,) = sta.parse(edited(), [POINT], "dmp_ceff_elmore")
    with pytest.raises(sta.StaError, match="not the SPEF's"):
        sta.check_nets([figures], unseen["hdll"].values())
    with pytest.raises(sta.StaError, match="not in the SPEF"):
        sta.check_nets([figures], [net for net in unseen["hdll"].values() if net.name != "n3"])


# -----------------------------------------------------------------------------
# OpenSTA 3.1 on the unseen nets
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_every_written_arc_of_the_unseen_set_is_timed(written, unseen, library):
    points = sta.net_set_points(written[library], unseen[library].values(),
                                netset.UNSEEN_SLEWS)
    figures = timed(library, "dmp_ceff_elmore", points)
    assert [item.point for item in figures] == points
    for item in figures:
        assert set(item.sinks) == set(unseen[library][item.net].sinks)
        assert item.pi is not None and item.waveform_slew is not None
        assert not item.fell_back


# OpenSTA prints C2 at the driver and C1 beyond Rpi, the reverse of faceff's names
@pytest.mark.parametrize("library, point", [
    ("hd", sta.Point("d3", "B1", "rise", None, "negative_unate", 0.12)),
    ("hdll", sta.Point("d3", "B1", "fall", "(A1&!A2)", "negative_unate", 0.12)),
])
def test_pi_model_equals_faceffs(written, unseen, library, point):
    (figures,) = timed(library, "dmp_ceff_elmore", [point])
    model = moments.reduce(netset.loaded(written[library], unseen[library]["n3"], point.edge))
    assert figures.pi.near == pytest.approx(model.near, rel=0.01)
    assert figures.pi.resistance == pytest.approx(model.resistance, rel=0.01)
    assert figures.pi.far == pytest.approx(model.far, rel=0.01)
    assert abs(model.far / model.near - 1) > 0.5


# hd d11 A1 rise (li1 net n11) at 0.12 ns and hdll d9 A fall (li1 net n9) at 1.3 ns
RESISTIVE = {"hd": sta.Point("d11", "A1", "rise", None, "negative_unate", 0.12),
             "hdll": sta.Point("d9", "A", "fall", None, "negative_unate", 1.3)}


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_dmp_pin_slew_is_the_driver_waveform_slew(library):
    for calculator in ("dmp_ceff_elmore", "dmp_ceff_two_pole"):
        (figures,) = timed(library, calculator, [RESISTIVE[library]])
        assert figures.driver_slew == pytest.approx(figures.waveform_slew, abs=sta.PRINTED_STEP)
        assert abs(figures.waveform_slew - figures.report_slew) > 0.01
        assert figures.driver_delay == pytest.approx(figures.report_delay, abs=sta.PRINTED_STEP)


# The "Delay =" line of report_dcalc under arnoldi is the table lookup at the
# total capacitance, lumped_cap's delay, and not the delay that timing uses.
@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_arnoldi_report_delay_is_not_what_timing_uses(library):
    (arnoldi,) = timed(library, "arnoldi", [RESISTIVE[library]])
    (lumped,) = timed(library, "lumped_cap", [RESISTIVE[library]])
    assert arnoldi.report_delay == pytest.approx(lumped.driver_delay, abs=sta.PRINTED_STEP)
    assert abs(arnoldi.report_delay - arnoldi.driver_delay) > 0.03
    assert arnoldi.pi is None and arnoldi.waveform_slew is None


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_prima_falls_back_to_dmp_without_ccs_tables(written, unseen, library):
    points = sta.net_set_points(written[library], [unseen[library]["n3"]], (0.015, 1.3))
    prima = timed(library, "prima", points)
    dmp = timed(library, "dmp_ceff_elmore", points)
    assert all(item.fell_back for item in prima)
    for ours, theirs in zip(prima, dmp, strict=True):
        assert (ours.driver_delay, ours.driver_slew, ours.pin_slew, ours.sinks) == \
            (theirs.driver_delay, theirs.driver_slew, theirs.pin_slew, theirs.sinks)


SWITCH = """\
set_input_transition 0.12 [get_ports d9_A]
proc sink_figures {} {
    return " [get_property [get_timing_edges -from d9/Y -to s9_1/B] delay_max_fall]\
        [get_property [get_pins s9_1/B] slew_max_fall]"
}
set_delay_calculator dmp_ceff_elmore
puts "elmore [get_property [get_pins d9/Y] slew_max_fall][sink_figures]"
set_delay_calculator dmp_ceff_two_pole
puts "two_pole [get_property [get_pins d9/Y] slew_max_fall][sink_figures]"
"""


def test_one_process_per_calculator(tmp_path):
    # a switch inside one process leaves two_pole with no wire delay and the driver slew
    figures = raw_sta(tmp_path, "hd", SWITCH)
    driver, wire, slew = figures["two_pole"].split()
    assert (float(wire), slew) == (0.0, driver)
    assert float(figures["elmore"].split()[1]) > 0.05

    (alone,) = timed("hd", "dmp_ceff_two_pole",
                     [sta.Point("d9", "A", "fall", None, "negative_unate", 0.12)])
    wire, slew = alone.sinks["s9_1:B"]
    assert wire > 0.05 and slew > alone.driver_slew + 0.05


# hdll d3 B1 rise under (!A1&!A2) at 0.12 ns gave 792.6 ps at the pin and
# 576.5 ps for the arc alone
def test_pin_slew_is_the_worst_arc_and_driver_slew_the_chosen_arcs():
    point = sta.Point("d3", "B1", "rise", "(!A1&!A2)", "negative_unate", 0.12)
    (figures,) = timed("hdll", "dmp_ceff_elmore", [point])
    assert figures.pin_slew > figures.driver_slew + 0.2
    assert figures.driver_slew == pytest.approx(figures.waveform_slew, abs=sta.PRINTED_STEP)


TIES = """\
set_input_transition 0.015 [get_ports d3_B1]
puts "free [get_property [get_pins d3/Y] slew_max_fall]"
set_case_analysis 1 [get_ports d3_A1]
set_case_analysis 0 [get_ports d3_A2]
puts "tied [get_property [get_pins d3/Y] slew_max_fall]"
foreach edge [get_timing_edges -to d3/Y] {
    if {[$edge cond] ne "A1*!A2"} { set_disable_timing $edge }
}
puts "disabled [get_property [get_pins d3/Y] slew_max_fall]"
"""


# Ties leave the pin at the worst arc, arcs they disable included, while
# set_disable_timing on the other arcs brought it to the chosen arc's own here.
def test_ties_leave_the_pin_slew_at_the_worst_arc(tmp_path):
    figures = {key: float(value) for key, value in raw_sta(tmp_path, "hdll", TIES).items()}
    (alone,) = timed("hdll", "dmp_ceff_elmore", [POINT])
    assert figures["tied"] == figures["free"] == alone.pin_slew
    assert figures["disabled"] == pytest.approx(alone.driver_slew, abs=2 * sta.PRINTED_STEP)
    assert figures["tied"] > figures["disabled"] + 0.1


def without_net(tmp_path, name):
    text = design("hd")[2].read_text()
    start = text.index(f"*D_NET {name} ")
    path = tmp_path / "cut.spef"
    path.write_text(text[:start] + text[text.index("*END", start) + len("*END\n"):])
    return path


@pytest.mark.parametrize("point, message", [
    (sta.Point("d1", "A", "rise", None, "negative_unate", 0.12), "no rise output edge"),
    (sta.Point("d3", "C1", "rise", None, "negative_unate", 0.12), "d3/C1"),
    (sta.Point("d99", "A", "rise", None, "negative_unate", 0.12), "d99"),
    (sta.Point("s1_1", "A", "fall", None, "negative_unate", 0.12), "s1_1_Y of s1_1/Y has no"),
    (sta.Point("d3", "B1", "rise", None, "positive_unate", 0.12), "0 arcs"),
    (sta.Point("d3", "B1", "rise", "(A1&!A2)", "negative_unate", 0.12), "0 arcs"),
], ids=["left_out_edge", "pin", "instance", "unannotated_net", "sense", "when"])
def test_missing_pin_net_or_arc_is_an_error(point, message):
    with pytest.raises(sta.StaError, match=message):
        timed("hd", "dmp_ceff_elmore", [point])


def test_net_without_parasitics_is_an_error(tmp_path):
    liberty, verilog, _, top = design("hd")
    point = sta.Point("d1", "A", "fall", None, "negative_unate", 0.12)
    with pytest.raises(sta.StaError, match="has no parasitics"):
        sta.run(liberty, verilog, without_net(tmp_path, "n1"), top, "dmp_ceff_elmore", [point],
                cores=CORES)


def test_output_without_a_net_is_an_error(tmp_path):
    liberty, _, spef_path, _ = design("hd")
    verilog = tmp_path / "open.v"
    verilog.write_text(
        "module open_output (u1_A, d1_A);\n  input u1_A, d1_A;\n  wire n1;\n"
        "  sky130_fd_sc_hd__inv_1 u1 (.A(u1_A));\n"
        "  sky130_fd_sc_hd__inv_1 d1 (.A(d1_A), .Y(n1));\n"
        "  sky130_fd_sc_hd__inv_1 s1_1 (.A(n1));\n"
        "  sky130_fd_sc_hd__a21oi_1 s1_2 (.A1(n1));\nendmodule\n")
    text = spef_path.read_text().replace('"unseen_hd"', '"open_output"')
    (tmp_path / "open.spef").write_text(text[:text.index("*D_NET n2 ")])
    point = sta.Point("u1", "A", "fall", None, "negative_unate", 0.12)
    with pytest.raises(sta.StaError, match="drives no net"):
        sta.run(liberty, verilog, tmp_path / "open.spef", "open_output", "dmp_ceff_elmore",
                [point], cores=CORES)

    # the same design times the driver of its one annotated net
    point = sta.Point("d1", "A", "fall", None, "negative_unate", 0.12)
    (figures,) = sta.run(liberty, verilog, tmp_path / "open.spef", "open_output",
                         "dmp_ceff_elmore", [point], cores=CORES)
    assert set(figures.sinks) == {"s1_1:A", "s1_2:A1"}


def test_speed_is_a_rate():
    rate = sta.speed(*design("hd"), "dmp_ceff_elmore", passes=2, cores=CORES)
    assert rate > 0
