# =============================================================================
# tests/test_spef.py  SPEF reader, writer and zero-ohm merge
# =============================================================================
import math
import subprocess
from pathlib import Path

import pytest

from faceff.nets.rcnet import Net, NetError, merge_shorts
from faceff.nets.spef import SpefError, format_spef, read_spef, write_spef

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "liberty" / "faceff_sky130_fd_sc_hd__tt_025C_1v80.lib"
FF = 1e-15

HEADER = """\
*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "unknown"
*VENDOR "faceff tests"
*PROGRAM "hand written"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""

BODY = """\

*NAME_MAP
*1 n1
*2 u1
*3 u2
*4 other

// u1 drives u2 and u3
*D_NET *1 7
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *C 10.0 20.0 *L 2.1 *S 5 6 20 80
*I u3:A I
*N *1:1 *C 12.5 20.0
*CAP
1 *2:Y 0.5
2 *1:1 2.0
3 *1:1 *4:3 0.5
4 *3:A 1.0:1.5:2.0
5 u3:A 1.5 /* far end,
   two lines of comment */
*RES
1 *2:Y *1:1 100
2 *1:1 *3:A 50.0
3 *1:1 u3:A 7.5e1
*END

*D_NET in 1.2
*CONN
*P in I
*I *2:A I
*CAP
1 in 0.2
2 *2:A 1.0
*RES
1 in *2:A 10
*END
"""

BASE = HEADER + BODY


def spef_file(tmp_path, text, name="design.spef"):
    path = tmp_path / name
    path.write_text(text)
    return path


def garbled(tmp_path, old, new):
    """Base file with exactly one edit, and the number of the first line it changed."""
    assert BASE.count(old) == 1, old
    text = BASE.replace(old, new)
    pairs = zip(BASE.splitlines(), text.splitlines())
    line = next(number for number, (a, b) in enumerate(pairs, 1) if a != b)
    return spef_file(tmp_path, text), line


def assert_same_net(read, expected, rel=1e-12):
    assert read.name == expected.name
    assert read.driver == expected.driver
    assert read.sinks == expected.sinks
    assert [(a, b) for a, b, _ in read.resistors] == [(a, b) for a, b, _ in expected.resistors]
    for (_, _, got), (_, _, wanted) in zip(read.resistors, expected.resistors):
        assert math.isclose(got, wanted, rel_tol=rel)
    assert list(read.capacitors) == list(expected.capacitors)
    for node, farads in expected.capacitors.items():
        assert math.isclose(read.capacitors[node], farads, rel_tol=rel)


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_reads_nets_in_si_units(tmp_path):
    n1, port_net = read_spef(spef_file(tmp_path, BASE))
    expected = Net(
        name="n1",
        driver="u1:Y",
        resistors=[("u1:Y", "n1:1", 100.0), ("n1:1", "u2:A", 50.0), ("n1:1", "u3:A", 75.0)],
        capacitors={"u1:Y": 0.5 * FF, "n1:1": 2.5 * FF, "u2:A": 1.5 * FF, "u3:A": 1.5 * FF},
        sinks={"u2:A": ("u2", "A"), "u3:A": ("u3", "A")},
    )
    assert_same_net(n1, expected)
    assert math.isclose(n1.coupling, 0.5 * FF)
    n1.check()

    assert port_net.driver == "in"
    assert port_net.sinks == {"u1:A": ("u1", "A")}
    assert port_net.coupling == 0.0


def test_coupling_is_grounded_on_the_own_node_in_either_order(tmp_path):
    for line in ("3 *1:1 *4:3 0.5", "3 *4:3 *1:1 0.5"):
        path = spef_file(tmp_path, BASE.replace("3 *1:1 *4:3 0.5", line))
        net = read_spef(path)[0]
        assert math.isclose(net.capacitors["n1:1"], 2.5 * FF)
        assert "other:3" not in net.capacitors
        assert math.isclose(net.coupling, 0.5 * FF)


def test_units_in_ns_pf_kohm_equal_ps_ff_ohm(tmp_path):
    large = (BASE.replace("*T_UNIT 1 PS", "*T_UNIT 1 NS")
                 .replace("*C_UNIT 1 FF", "*C_UNIT 1 PF")
                 .replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
                 .replace("*L_UNIT 1 HENRY", "*L_UNIT 1 UH"))
    values = {
        "*D_NET *1 7": "*D_NET *1 0.007",
        "1 *2:Y 0.5": "1 *2:Y 0.0005",
        "2 *1:1 2.0": "2 *1:1 0.002",
        "3 *1:1 *4:3 0.5": "3 *1:1 *4:3 5e-4",
        "4 *3:A 1.0:1.5:2.0": "4 *3:A 0.001:0.0015:0.002",
        "5 u3:A 1.5": "5 u3:A .0015",
        "1 *2:Y *1:1 100": "1 *2:Y *1:1 0.1",
        "2 *1:1 *3:A 50.0": "2 *1:1 *3:A 0.05",
        "3 *1:1 u3:A 7.5e1": "3 *1:1 u3:A 0.075",
        "1 in 0.2": "1 in 0.0002",
        "2 *2:A 1.0": "2 *2:A 0.001",
        "1 in *2:A 10": "1 in *2:A 0.01",
    }
    for old, new in values.items():
        assert large.count(old) == 1, old
        large = large.replace(old, new)
    small_nets = read_spef(spef_file(tmp_path, BASE, "small.spef"))
    large_nets = read_spef(spef_file(tmp_path, large, "large.spef"))
    for got, wanted in zip(large_nets, small_nets, strict=True):
        assert_same_net(got, wanted)
        assert math.isclose(got.coupling, wanted.coupling)


def test_unit_scale_is_applied(tmp_path):
    path = spef_file(tmp_path, BASE.replace("*R_UNIT 1 OHM", "*R_UNIT 10 OHM"))
    assert read_spef(path)[0].resistors[0][2] == 1000.0


def test_divider_delimiter_and_bus_brackets_as_given(tmp_path):
    header = (HEADER.replace("*DIVIDER /", "*DIVIDER .")
                    .replace("*DELIMITER :", "*DELIMITER /")
                    .replace("*BUS_DELIMITER [ ]", "*BUS_DELIMITER < >"))
    body = """
*D_NET top.n1 2
*CONN
*I top.u1/Y O
*I top.u2/A<0> I
*CAP
1 top.n1/1 1
2 top.u2/A<0> 1
*RES
1 top.u1/Y top.n1/1 10
2 top.n1/1 top.u2/A<0> 10
*END
"""
    net, = read_spef(spef_file(tmp_path, header + body))
    assert net.name == "top/n1"
    assert net.driver == "top/u1:Y"
    assert net.sinks == {"top/u2:A[0]": ("top/u2", "A[0]")}
    assert net.resistors == [("top/u1:Y", "top/n1:1", 10.0), ("top/n1:1", "top/u2:A[0]", 10.0)]
    net.check()


def test_output_port_is_a_sink_and_input_port_a_driver(tmp_path):
    body = """
*D_NET out 1
*CONN
*I u2:Y O
*P out O
*CAP
1 out 1
*RES
1 u2:Y out 20
*END
"""
    net, = read_spef(spef_file(tmp_path, HEADER + body))
    assert net.driver == "u2:Y"
    assert net.sinks == {"out": (None, "out")}


@pytest.mark.parametrize("old, new, message", [
    ("*I *2:Y O *D", "*I *2:Y I *D", "net n1 has no driver"),
    ("*I u3:A I\n", "*I u3:A O\n", "net n1 has 2 drivers: u1:Y, u3:A"),
    ("*P in I", "*P in O", "net in has no driver"),
    ("*P in I", "*P in I\n*P other I", "net in has 2 drivers: in, other"),
])
def test_driver_must_be_one(tmp_path, old, new, message):
    path = spef_file(tmp_path, BASE.replace(old, new))
    with pytest.raises(SpefError, match=message) as caught:
        read_spef(path)
    assert str(caught.value).startswith(f"{path}:")


def test_zero_ohm_is_read_and_left_for_the_merge(tmp_path):
    path = spef_file(tmp_path, BASE.replace("2 *1:1 *3:A 50.0", "2 *1:1 *3:A 0"))
    net = read_spef(path)[0]
    with pytest.raises(NetError, match="not positive"):
        net.check()
    merged = merge_shorts(net).check()
    assert merged.sinks == {"n1:1": ("u2", "A"), "u3:A": ("u3", "A")}
    assert math.isclose(merged.capacitors["n1:1"], 4.0 * FF)


# -----------------------------------------------------------------------------
# Garbled files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("2 *1:1 2.0", "2 *1:1 2.0.0", "2.0.0 is not a number"),
    ("2 *1:1 2.0", "2 *1:1 nan", "nan is not a number"),
    ("4 *3:A 1.0:1.5:2.0", "4 *3:A 1.0:1.5", "1.0:1.5 is not a number"),
    ("1 *2:Y *1:1 100", "1 *2:Y *1:1 1OO", "1OO is not a number"),
    ("*D_NET *1 7", "*D_NET *1 seven", "seven is not a number"),
    ("2 *1:1 2.0", "2 *1:x 2.0", "node n1:x is not in net n1"),
    ("2 *1:1 *3:A 50.0", "2 *1:1 u9:A 50.0", "node u9:A is not in net n1"),
    ("2 *1:1 2.0", "2 *4:2 2.0", "node other:2 is not in net n1"),
    ("3 *1:1 *4:3 0.5", "3 *4:2 *4:3 0.5", "node other:2 is not in net n1"),
    ("3 *1:1 *4:3 0.5", "3 *1:1 *1:2 0.5", "capacitor between two nodes of net n1"),
    ("3 *1:1 *4:3 0.5", "3 *1:1 *5:3 0.5", r"name-map index \*5 is not defined"),
    ("2 *1:1 2.0", "2 *1:1 -2.0", "capacitance -2.0 is negative"),
    ("1 *2:Y *1:1 100", "1 *2:Y *1:1 -100", "resistance -100 is negative"),
    ("// u1 drives u2 and u3", "*FOO 1", r"unknown section \*FOO"),
    ("// u1 drives u2 and u3", "*R_NET *1 7", r"\*R_NET is not supported"),
    ("*RES\n1 *2:Y", "*INDUC\n1 *2:Y", r"\*INDUC is not supported"),
    ("*RES\n1 *2:Y", "*CONN\n1 *2:Y", r"\*CONN repeated or out of order in net n1"),
    ("*I u3:A I", "*I u3:A X", "needs a direction"),
    ("*I u3:A I", "*I u3 I", r"\*I u3 is not an instance pin"),
    ("*I u3:A I", "*I *3:A I", "u2:A connected twice to net n1"),
    ("*I *2:Y O *D", "*I *2:Y O *Q", r"connection attribute \*Q not understood"),
    ("*C 10.0 20.0 *L", "*C 10.0 *L", r"\*C takes 2 values"),
    ("*N *1:1 *C 12.5 20.0", "*N *2:1 *C 12.5 20.0", "not an internal node of net n1"),
    ("3 *1:1 u3:A 7.5e1", "3 *1:1 u3:A", "resistor takes an id, two nodes and a value"),
    ("*4 other", "*4 other name", "name-map entry takes an index and a name"),
    ("*4 other", "*3 other", r"name-map index \*3 given twice"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 AF", r"\*C_UNIT takes a number and one of PF, FF"),
    ("*C_UNIT 1 FF", "*C_UNIT 0 FF", r"\*C_UNIT scale 0 is not positive"),
    ("*C_UNIT 1 FF", "*R_UNIT 1 OHM", r"\*C_UNIT expected in the header, found \*R_UNIT"),
    ("*DELIMITER :", "*DELIMITER /", r"\*DELIMITER equals \*DIVIDER"),
    ("*BUS_DELIMITER [ ]", "*BUS_DELIMITER [ >", r"\*BUS_DELIMITER takes"),
    ('*DESIGN "top"', "*DESIGN top", r"\*DESIGN takes one quoted string"),
    ("*L_UNIT 1 HENRY\n", "*L_UNIT 1 HENRY\n*T_UNIT 1 PS\n", r"\*T_UNIT out of place"),
    ("*1 n1\n", "*1 n1\n*NAME_MAP\n", r"\*NAME_MAP must stand alone on its line, once"),
    ("// u1 drives u2 and u3", "*CAP", r"\*CAP outside a \*D_NET"),
])
def test_garbled_line_is_named(tmp_path, old, new, message):
    path, line = garbled(tmp_path, old, new)
    with pytest.raises(SpefError, match=message) as caught:
        read_spef(path)
    assert str(caught.value).startswith(f"{path}:{line}:"), str(caught.value)


def test_missing_end_is_named_at_the_next_net(tmp_path):
    path, line = garbled(tmp_path, "*END\n\n*D_NET in", "\n*D_NET in")
    with pytest.raises(SpefError, match=r"\*D_NET inside net n1, \*END missing") as caught:
        read_spef(path)
    assert str(caught.value).startswith(f"{path}:{line + 1}:")


def test_open_comment_is_named_where_it_opens(tmp_path):
    path, line = garbled(tmp_path, "two lines of comment */", "two lines of comment")
    with pytest.raises(SpefError, match="comment is not closed") as caught:
        read_spef(path)
    assert str(caught.value).startswith(f"{path}:{line - 1}:")


def test_base_file_reads(tmp_path):
    # the limit that every garbled case above is just past
    assert [net.name for net in read_spef(spef_file(tmp_path, BASE))] == ["n1", "in"]


def test_truncated_file_misses_end(tmp_path):
    text = BASE[:BASE.index("*END")]
    path = spef_file(tmp_path, text)
    with pytest.raises(SpefError, match=r"file ends inside net n1, \*END missing") as caught:
        read_spef(path)
    assert str(caught.value).startswith(f"{path}:{text.count(chr(10))}:")


def test_index_without_name_map_fails(tmp_path):
    path = spef_file(tmp_path, HEADER + "*D_NET *9 1\n*END\n")
    with pytest.raises(SpefError, match=r"name-map index \*9 is not defined"):
        read_spef(path)


@pytest.mark.parametrize("text, message", [
    ("", r"file ends in the header before \*SPEF"),
    (HEADER.replace("*L_UNIT 1 HENRY\n", ""), r"file ends in the header before \*L_UNIT"),
    (HEADER, r"file holds no \*D_NET"),
    (HEADER + "*END\n", r"\*END outside a \*D_NET"),
])
def test_incomplete_file_fails(tmp_path, text, message):
    with pytest.raises(SpefError, match=message):
        read_spef(spef_file(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpefError, match="cannot be read"):
        read_spef(tmp_path / "none.spef")


def test_repeated_net_fails(tmp_path):
    path = spef_file(tmp_path, BASE + BASE[BASE.index("*D_NET in"):])
    with pytest.raises(SpefError, match="net in given twice"):
        read_spef(path)


# -----------------------------------------------------------------------------
# Writer and round trip
# -----------------------------------------------------------------------------

def design_nets():
    """Every net of the Verilog below, with values that need all seven digits."""
    return [
        Net("in", "in", [("in", "in:1", 12.345678), ("in:1", "u1:A", 3.0)],
            {"in": 1.0 * FF, "in:1": 2.2222222 * FF, "u1:A": 0.3 * FF},
            {"u1:A": ("u1", "A")}),
        Net("b", "b", [("b", "u2:B", 1.0e-3)], {"b": 0.001234567 * FF},
            {"u2:B": ("u2", "B")}),
        Net("n1", "u1:Y",
            [("u1:Y", "n1:1", 123.45678), ("n1:1", "u2:A", 56789.012), ("n1:1", "u3:A", 7.5)],
            {"u1:Y": 0.5 * FF, "n1:1": 3.3333333 * FF, "u2:A": 1.0 * FF, "u3:A": 9.8765432 * FF},
            {"u2:A": ("u2", "A"), "u3:A": ("u3", "A")}),
        Net("out", "u2:Y", [("u2:Y", "out", 20.0)], {"u2:Y": 0.1 * FF, "out": 1.0 * FF},
            {"out": (None, "out")}),
        Net("out2", "u3:Y", [("u3:Y", "out2:1", 30.0), ("out2:1", "out2", 40.0)],
            {"out2:1": 0.7 * FF}, {"out2": (None, "out2")}),
    ]


DESIGN = """\
module top (in, b, out, out2);
  input in, b;
  output out, out2;
  wire n1;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(b), .Y(out));
  sky130_fd_sc_hd__inv_1 u3 (.A(n1), .Y(out2));
endmodule
"""


CELLS = {"u1": "sky130_fd_sc_hd__inv_1", "u2": "sky130_fd_sc_hd__nand2_1",
         "u3": "sky130_fd_sc_hd__inv_1"}


def test_round_trip_within_written_precision(tmp_path):
    nets = design_nets()
    path = write_spef(tmp_path / "top.spef", nets, "top")
    read = read_spef(path)
    # seven significant digits round to within half a unit of the seventh
    for got, wanted in zip(read, nets, strict=True):
        assert_same_net(got, wanted, rel=5e-7)
        assert got.coupling == 0.0
    text = path.read_text()
    assert "*PROGRAM \"faceff\"" in text and "*DESIGN \"top\"" in text


def test_round_trip_of_a_read_file(tmp_path):
    first = read_spef(spef_file(tmp_path, BASE))
    again = read_spef(write_spef(tmp_path / "again.spef", first, "top"))
    for got, wanted in zip(again, first, strict=True):
        assert_same_net(got, wanted, rel=5e-7)

    # grounded coupling is written into *CAP and named in a comment only
    assert again[0].coupling == 0.0
    assert "// 0.5 FF of coupling capacitance is grounded" in (tmp_path / "again.spef").read_text()


def test_written_values_carry_seven_digits():
    net = Net("n1", "u1:Y", [("u1:Y", "u2:A", 123.456789)], {"u2:A": 1.23456789 * FF},
              {"u2:A": ("u2", "A")})
    text = format_spef([net], "top", date="fixed")
    assert "1 u1:Y u2:A 123.4568\n" in text
    assert "1 u2:A 1.234568\n" in text
    assert '*DATE "fixed"' in text


@pytest.mark.parametrize("change, message", [
    (lambda net: net.sinks.update({"u1:Y": ("u4", "A")}), "sits at the driver node"),
    (lambda net: net.sinks.update({"n1:1": ("u4", "A")}), "sink u4:A sits at node n1:1"),
    (lambda net: setattr(net, "driver", "n1:1"), "driver n1:1 is an internal node"),
    (lambda net: net.capacitors.update({"n1:x": 1 * FF}), "node n1:x is neither a pin"),
    (lambda net: net.capacitors.update({"other:1": 1 * FF}), "node other:1 is neither a pin"),
    (lambda net: net.capacitors.update({"n1:1": -1 * FF}), "capacitor at n1:1 of -1e-15"),
    (lambda net: net.capacitors.update({"n1:1": math.nan}), "capacitor at n1:1 of nan"),
    (lambda net: net.resistors.append(("n1:1", "u3:A", math.inf)), "resistor n1:1 u3:A of inf"),
    (lambda net: net.capacitors.update({"n1 1": 1 * FF}), "node name 'n1 1' cannot be written"),
    (lambda net: setattr(net, "name", "n 1"), "net name 'n 1' cannot be written"),
])
def test_writer_refuses_what_spef_cannot_hold(change, message):
    nets = design_nets()
    change(nets[2])
    with pytest.raises(SpefError, match=message):
        format_spef(nets, "top")


def test_header_program_date_and_cells():
    text = format_spef(design_nets(), "top", program="faceff nets --seed 3", date="none",
                       cells=CELLS)
    assert '*PROGRAM "faceff nets --seed 3"\n' in text
    assert '*DATE "none"\n' in text
    assert "*I u1:Y O *D sky130_fd_sc_hd__inv_1\n" in text
    assert "*I u2:B I *D sky130_fd_sc_hd__nand2_1\n" in text
    assert "*P in I\n" in text and "*P out O\n" in text


@pytest.mark.parametrize("arguments, message", [
    ({"program": 'faceff "quoted"'}, "program 'faceff \"quoted\"' cannot be written"),
    ({"date": "line\nbreak"}, "date 'line.nbreak' cannot be written"),
    ({"cells": {"u1": "inv 1"}}, "cell name 'inv 1' of u1 cannot be written"),
    ({"design": "t\u00f6p"}, "not ASCII"),
])
def test_writer_refuses_bad_header_text(arguments, message):
    arguments = {"design": "top", **arguments}
    with pytest.raises(SpefError, match=message):
        format_spef(design_nets(), **arguments)


def test_writer_refuses_bad_sets():
    with pytest.raises(SpefError, match="no net to write"):
        format_spef([], "top")
    with pytest.raises(SpefError, match=r"nets \['n1'\] given twice"):
        format_spef(design_nets() + design_nets()[2:3], "top")
    with pytest.raises(SpefError, match="design name 'my top' cannot be written"):
        format_spef(design_nets(), "my top")


def test_zero_ohm_is_written_as_read(tmp_path):
    net = Net("n1", "u1:Y", [("u1:Y", "u2:A", 0.0)], {"u2:A": 1 * FF}, {"u2:A": ("u2", "A")})
    again, = read_spef(write_spef(tmp_path / "zero.spef", [net], "top"))
    assert again.resistors == [("u1:Y", "u2:A", 0.0)]


# -----------------------------------------------------------------------------
# OpenSTA
# -----------------------------------------------------------------------------

def test_opensta_reads_written_spef(tmp_path):
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    nets = design_nets()
    write_spef(tmp_path / "top.spef", nets, "top", cells=CELLS)
    (tmp_path / "top.v").write_text(DESIGN)
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {LIBERTY}\n"
        f"read_verilog {tmp_path / 'top.v'}\n"
        "link_design top\n"
        f"read_spef {tmp_path / 'top.spef'}\n"
        "report_parasitic_annotation -report_unannotated\n"
        "report_net -digits 7 n1\n"
        "exit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not [line for line in log.splitlines() if "Error" in line or "Warning" in line], log
    assert "Found 0 unannotated drivers." in log, log
    assert "Found 0 partially unannotated drivers." in log, log

    # report_net gives picofarads
    wire = [line.split(":")[1].split("-")[0] for line in log.splitlines()
            if line.strip().startswith("Wire capacitance:")]
    assert len(wire) == 1, log
    assert abs(float(wire[0]) - nets[2].total_capacitance() / 1e-12) <= 0.5e-7, log


# -----------------------------------------------------------------------------
# Zero-ohm merge
# -----------------------------------------------------------------------------

def chain(short_first):
    """u1:Y to u2:A through n1:1 and n1:2, with 0 ohm from u1:Y to n1:1."""
    short = ("u1:Y", "n1:1", 0.0) if short_first else ("n1:1", "u1:Y", 0.0)
    return Net("n1", "u1:Y", [short, ("n1:1", "n1:2", 100.0), ("n1:2", "u2:A", 50.0)],
               {"u1:Y": 0.5 * FF, "n1:1": 2.0 * FF, "n1:2": 1.0 * FF, "u2:A": 1.0 * FF},
               {"u2:A": ("u2", "A")})


@pytest.mark.parametrize("short_first", [True, False])
def test_short_at_the_driver(short_first):
    net = chain(short_first)
    merged = merge_shorts(net).check()
    assert merged.driver == "u1:Y"
    assert merged.resistors == [("u1:Y", "n1:2", 100.0), ("n1:2", "u2:A", 50.0)]
    assert merged.capacitors == pytest.approx({"u1:Y": 2.5 * FF, "n1:2": 1.0 * FF,
                                               "u2:A": 1.0 * FF})
    assert merged.sinks == {"u2:A": ("u2", "A")}
    assert len(net.resistors) == 3


@pytest.mark.parametrize("leaf_first", [True, False])
def test_short_at_a_leaf_keeps_the_sink(leaf_first):
    short = ("u2:A", "n1:2", 0.0) if leaf_first else ("n1:2", "u2:A", 0.0)
    capacitors = {"u2:A": 1.0 * FF, "n1:2": 1.5 * FF, "u1:Y": 0.5 * FF}
    if not leaf_first:
        capacitors = dict(reversed(capacitors.items()))
    net = Net("n1", "u1:Y", [short, ("u1:Y", "n1:1", 10.0), ("n1:1", "n1:2", 20.0)],
              capacitors, {"u2:A": ("u2", "A")})
    merged = merge_shorts(net).check()
    assert sorted(merged.resistors) == [("n1:1", "n1:2", 20.0), ("u1:Y", "n1:1", 10.0)]
    assert merged.capacitors["n1:2"] == pytest.approx(2.5 * FF)
    assert "u2:A" not in merged.capacitors
    assert merged.sinks == {"n1:2": ("u2", "A")}


def test_chain_of_shorts_takes_the_nearest_name():
    net = Net("n1", "u1:Y",
              [("n1:3", "u2:A", 0.0), ("n1:2", "n1:3", 0.0), ("u1:Y", "n1:1", 5.0),
               ("n1:1", "n1:2", 0.0)],
              {"n1:3": 1 * FF, "n1:2": 1 * FF, "n1:1": 1 * FF, "u2:A": 1 * FF},
              {"u2:A": ("u2", "A")})
    merged = merge_shorts(net).check()
    assert merged.resistors == [("u1:Y", "n1:1", 5.0)]
    assert merged.capacitors == pytest.approx({"n1:1": 4 * FF})
    assert merged.sinks == {"n1:1": ("u2", "A")}


def test_sink_merged_into_the_driver_leaves_a_capacitive_net():
    net = Net("n1", "u1:Y", [("u2:A", "u1:Y", 0.0)], {"u1:Y": 0.5 * FF, "u2:A": 1.5 * FF},
              {"u2:A": ("u2", "A")})
    assert not net.is_capacitive()
    merged = merge_shorts(net).check()
    assert merged.is_capacitive()
    assert merged.sinks == {"u1:Y": ("u2", "A")}
    assert merged.capacitors == pytest.approx({"u1:Y": 2.0 * FF})
    assert merged.total_capacitance() == pytest.approx(net.total_capacitance())
    assert merged.nodes() == ["u1:Y"]


def test_resistor_beside_a_short_is_dropped():
    net = Net("n1", "u1:Y", [("u1:Y", "u2:A", 0.0), ("u2:A", "u1:Y", 10.0)],
              {"u2:A": 1 * FF}, {"u2:A": ("u2", "A")})
    assert merge_shorts(net).check().resistors == []


@pytest.mark.parametrize("resistors", [
    [("u1:Y", "u2:A", -10.0)],
    [("u1:Y", "n1:1", 0.0), ("n1:1", "u2:A", -10.0)],
    [("u1:Y", "u2:A", 0.0), ("u2:A", "u1:Y", -10.0)],
    [("u1:Y", "u2:A", math.nan)],
])
def test_negative_resistor_stays_an_error(resistors):
    net = Net("n1", "u1:Y", resistors, {"u2:A": 1 * FF}, {"u2:A": ("u2", "A")})
    with pytest.raises(NetError, match="is not positive"):
        merge_shorts(net).check()


def test_resistor_to_itself_stays_an_error():
    net = Net("n1", "u1:Y", [("u1:Y", "u2:A", 10.0), ("u2:A", "u2:A", 5.0)],
              {"u2:A": 1 * FF}, {"u2:A": ("u2", "A")})
    with pytest.raises(NetError, match="to itself"):
        merge_shorts(net).check()


def test_two_sinks_shorted_together_fail():
    net = Net("n1", "u1:Y", [("u1:Y", "u2:A", 10.0), ("u2:A", "u3:A", 0.0)],
              {"u2:A": 1 * FF}, {"u2:A": ("u2", "A"), "u3:A": ("u3", "A")})
    with pytest.raises(NetError, match="sinks u2:A and u3:A are shorted"):
        merge_shorts(net)


def test_net_without_short_is_unchanged():
    net = chain(True)
    net.resistors[0] = ("u1:Y", "n1:1", 1e-3)
    merged = merge_shorts(net)
    assert (merged.resistors, merged.capacitors, merged.sinks) == \
        (net.resistors, net.capacitors, net.sinks)
