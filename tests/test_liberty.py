# =============================================================================
# tests/test_liberty.py  Liberty writer, reader, lookup and merge
# =============================================================================
import dataclasses
import math
import os
import stat
import subprocess

import numpy as np
import pytest

from faceff.library import liberty
from faceff.errors import LibertyError
from faceff.library.header import Header, OperatingConditions
from faceff.library.liberty import (
    Cell, Library, Pin, Scalar, Table, Timing, lookup, merge_slowest, read_liberty,
    write_liberty,
)

PG_PINS = [
    ("VGND", "primary_ground", "VGND"),
    ("VNB",  "pwell",          "VNB"),
    ("VPB",  "nwell",          "VPB"),
    ("VPWR", "primary_power",  "VPWR"),
]


# -----------------------------------------------------------------------------
# Made-up libraries
# -----------------------------------------------------------------------------

def make_header(library="test_lib__tt_025C_1v80", derate=0.75):
    typical = OperatingConditions("tt_025C_1v80", 1.0, 1.8, 25.0, "balanced_tree")
    slow = OperatingConditions("ss_n40C_1v60", 1.0, 1.6, -40.0, "balanced_tree")
    return Header(
        library=library,
        delay_model="table_lookup",
        time_unit="1ns",
        voltage_unit="1V",
        current_unit="1mA",
        pulling_resistance_unit="1kohm",
        leakage_power_unit="1nW",
        capacitive_load_unit=(1.0, "pf"),
        input_threshold_pct_rise=50.0,
        input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0,
        output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0,
        slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0,
        slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=derate,
        default_max_transition=1.25,
        nom_process=1.0,
        nom_temperature=25.0,
        nom_voltage=1.8,
        default_operating_conditions="tt_025C_1v80",
        operating_conditions=(typical, slow),
        voltage_map=(("VPWR", 1.8), ("VGND", 0.0), ("VPB", 1.8), ("VNB", 0.0)),
    )


def grid_table(rows, columns, base, slope, max_load=0.12):
    transition = np.geomspace(0.01, 1.25, rows)
    load = np.geomspace(0.0005, max_load, columns)
    values = (base + slope * load[np.newaxis, :]
              + 0.21 * transition[:, np.newaxis]
              + 0.0173 * np.sqrt(transition[:, np.newaxis] * load[np.newaxis, :]))
    return Table(transition, load, values)


def arc(related_pin, sense, shape, base, **fields):
    rows, columns = shape
    return Timing(
        related_pin, sense,
        cell_rise=grid_table(rows, columns, base + 0.011, 7.3),
        rise_transition=grid_table(rows, columns, base + 0.004, 9.1),
        cell_fall=grid_table(columns, rows, base + 0.009, 5.2),
        fall_transition=grid_table(columns, rows, base + 0.003, 6.4),
        **fields)


def input_pin(name, capacitance):
    return Pin(name, "input", capacitance=capacitance,
               rise_capacitance=capacitance, fall_capacitance=capacitance * 0.9375,
               max_transition=1.25)


def two_cell_library():
    inverter = Cell("test_lib__inv_1", 3.7536, PG_PINS, [
        input_pin("A", 0.0021874),
        Pin("Y", "output", function="(!A)", max_capacitance=0.12, max_transition=1.2437,
            timings=[arc("A", "negative_unate", (8, 9), 0.0)]),
    ])

    # hdll style on A: one group per side state
    # hd style on B: one group per sense, no when
    xor = Cell("test_lib__xor2_1", 8.7584, PG_PINS, [
        input_pin("A", 0.0043311),
        input_pin("B", 0.0045127),
        Pin("X", "output", function="(A&!B) | (!A&B)", max_capacitance=0.09,
            max_transition=1.2391,
            timings=[
                arc("A", "positive_unate", (8, 8), 0.02, when="!B", sdf_cond="B==1'b0"),
                arc("A", "negative_unate", (11, 8), 0.03, when="B", sdf_cond="B==1'b1"),
                merge_slowest([arc("B", "positive_unate", (17, 17), 0.025)]),
                merge_slowest([arc("B", "negative_unate", (9, 12), 0.018),
                               arc("B", "negative_unate", (9, 12), 0.019)]),
            ]),
    ])
    return Library("test_lib__tt_025C_1v80", make_header(), [inverter, xor],
                   "faceff characterise --library test (commit 0123456)")


def three_state_library():
    enable = arc("TE_B", "negative_unate", (8, 8), 0.04, timing_type="three_state_enable")
    disable = Timing("TE_B", "positive_unate", timing_type="three_state_disable",
                     cell_rise=grid_table(8, 8, 0.05, 0.0),
                     rise_transition=Table((0.5,), (0.01,), ((0.0731,),)),
                     cell_fall=grid_table(8, 8, 0.06, 0.0),
                     fall_transition=Table((0.5,), (0.01,), ((0.0694,),)))
    buffer = Cell("test_lib__ebufn_2", 10.0096, PG_PINS, [
        input_pin("A", 0.0019221),
        input_pin("TE_B", 0.0041902),
        Pin("Z", "output", capacitance=0.0027013, function="(A)", three_state="(TE_B)",
            max_capacitance=0.11, max_transition=1.2501,
            timings=[arc("A", "positive_unate", (8, 10), 0.03), enable, disable]),
    ])
    return Library("faceff_test_lib__tt_025C_1v80", make_header(derate=1.0), [buffer],
                   "faceff characterise --library test --cell ebufn_2 (commit 89abcde)")


def kit_style_three_state_library():
    """ebufn_2 in the hd style and in the hdll style, with scalar disable transitions."""
    def one_edge(edge, timing_type, sense, base, when, scalar=False):
        transition = Scalar(0.0) if scalar else grid_table(9, 7, base + 0.002, 8.3)
        return Timing("TE_B", sense, timing_type=timing_type, when=when,
                      sdf_cond=None if when is None else f"A==1'b{int(when == '(A)')}",
                      **{f"cell_{edge}": grid_table(9, 7, base, 5.9),
                         f"{edge}_transition": transition})

    hd_enable = Timing("TE_B", "negative_unate", timing_type="three_state_enable",
                       cell_rise=grid_table(9, 7, 0.041, 6.1),
                       rise_transition=grid_table(9, 7, 0.012, 9.4),
                       cell_fall=grid_table(9, 7, 0.037, 4.8),
                       fall_transition=grid_table(9, 7, 0.009, 5.5))
    hd_disable = Timing("TE_B", "positive_unate", timing_type="three_state_disable",
                        cell_rise=grid_table(9, 7, 0.052, 5.4), rise_transition=Scalar(0.0),
                        cell_fall=grid_table(9, 7, 0.047, 5.7), fall_transition=Scalar(0.0))
    hdll_arcs = [
        arc("A", "positive_unate", (9, 7), 0.03, when="(!TE_B)", sdf_cond="TE_B==1'b0"),
        one_edge("rise", "three_state_enable_rise", "negative_unate", 0.043, "(A)"),
        one_edge("fall", "three_state_enable_fall", "negative_unate", 0.036, "(!A)"),
        one_edge("rise", "three_state_disable_rise", "positive_unate", 0.051, "(!A)", True),
        one_edge("fall", "three_state_disable_fall", "positive_unate", 0.046, "(A)", True),
    ]
    cells = []
    for name, timings in (("test_hd__ebufn_2", [arc("A", "positive_unate", (9, 7), 0.031),
                                                hd_enable, hd_disable]),
                          ("test_hdll__ebufn_2", hdll_arcs)):
        cells.append(Cell(name, 11.2608, PG_PINS, [
            input_pin("A", 0.0013063),
            input_pin("TE_B", 0.0032903),
            Pin("Z", "output", capacitance=0.0030109, function="(A)", three_state="(TE_B)",
                max_capacitance=0.158, max_transition=1.5, timings=timings)]))
    return Library("faceff_test_lib__tt_025C_1v80", make_header(derate=1.0), cells,
                   "faceff build --cells ebufn_2 (commit 0f1e2d3)")


LIBRARIES = {"two_cell": two_cell_library, "three_state": three_state_library,
             "kit_style_three_state": kit_style_three_state_library}


def rounded(item):
    """A copy of item with every float rounded to seven significant digits."""
    if isinstance(item, float):
        return float(f"{item:.7g}")
    if isinstance(item, (tuple, list)):
        return type(item)(rounded(part) for part in item)
    if dataclasses.is_dataclass(item):
        return dataclasses.replace(item, **{
            field.name: rounded(getattr(item, field.name))
            for field in dataclasses.fields(item)})
    return item


def half_unit(value):
    """Half a unit in the seventh significant digit of value."""
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(value))) - 6)


def values_rows(text):
    """The quoted rows of every values group, one list per table."""
    tables = []
    rows = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("values ("):
            rows = []
            tables.append(rows)
            line = line.removeprefix("values (")
        if rows is not None:
            rows.append(line.split('"')[1])
            if line.endswith(");"):
                rows = None
    return tables


# -----------------------------------------------------------------------------
# Writer and reader
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("make", LIBRARIES.values(), ids=LIBRARIES.keys())
def test_write_then_read_gives_equal_library(tmp_path, make):
    library = make()
    path = tmp_path / "out.lib"
    write_liberty(library, path)
    assert rounded(library) != library
    assert read_liberty(path) == rounded(library)


def test_first_line_is_the_comment(tmp_path):
    library = two_cell_library()
    path = tmp_path / "out.lib"
    write_liberty(library, path)
    first = path.read_text().splitlines()[0]
    assert first == f"/* {library.comment} */"


def test_header_repeats_every_field(tmp_path):
    from liberty.parser import parse_liberty

    library = two_cell_library()
    header = library.header
    path = tmp_path / "out.lib"
    write_liberty(library, path)
    parsed = parse_liberty(path.read_text())

    # checked with an independent parser
    assert parsed.args[0].value == library.name
    for name in liberty.UNITS + ("delay_model", "default_operating_conditions"):
        assert parsed[name].value == getattr(header, name), name
    for name in liberty.THRESHOLDS + liberty.NOMINAL + (
            "slew_derate_from_library", "default_max_transition"):
        assert float(parsed[name]) == getattr(header, name), name
    names = [group.args[0].value for group in parsed.get_groups("operating_conditions")]
    assert names == [conditions.name for conditions in header.operating_conditions]
    text = path.read_text()
    assert 'technology ("cmos");' in text
    assert 'capacitive_load_unit (1.000000, "pf");' in text
    assert "nom_temperature : 25.00000;" in text
    assert "temperature : -40.00000;" in text
    for supply, voltage in header.voltage_map:
        written = {1.8: "1.800000", 0.0: "0.000000"}[voltage]
        assert f'voltage_map ("{supply}", {written});' in text


def test_independent_parser_reads_aligned_tables(tmp_path):
    from liberty.parser import parse_liberty

    path = tmp_path / "out.lib"
    write_liberty(two_cell_library(), path)
    parsed = parse_liberty(path.read_text())
    ours = read_liberty(path)

    compared = 0
    for cell, cell_group in zip(ours.cells, parsed.get_groups("cell")):
        for pin, pin_group in zip(cell.pins, cell_group.get_groups("pin")):
            for timing, timing_group in zip(pin.timings, pin_group.get_groups("timing")):
                for name, table in timing.tables().items():
                    (group,) = timing_group.get_groups(name)
                    assert np.array_equal(group.get_array("values"), table.array())
                    assert np.array_equal(group.get_array("index_1")[0], table.index_1)
                    compared += 1
    assert compared == 20


def test_independent_parser_reads_pin_figures(tmp_path):
    from liberty.parser import parse_liberty

    library = two_cell_library()
    path = tmp_path / "out.lib"
    write_liberty(library, path)
    parsed = parse_liberty(path.read_text())

    # input pins carry unequal rise and fall figures
    names = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
             "max_transition")
    compared = 0
    for cell, cell_group in zip(library.cells, parsed.get_groups("cell"), strict=True):
        for pin, pin_group in zip(cell.pins, cell_group.get_groups("pin"), strict=True):
            assert pin_group.args[0].value == pin.name
            for name in names:
                value = getattr(pin, name)
                if value is None:
                    assert pin_group[name] is None, (cell.name, pin.name, name)
                    continue
                assert float(pin_group[name]) == pytest.approx(value, rel=1e-6), (pin.name, name)
                compared += 1
    assert compared == 16


def test_one_template_per_table_size(tmp_path):
    library = two_cell_library()
    path = tmp_path / "out.lib"
    write_liberty(library, path)
    text = path.read_text()

    sizes = {table.shape
             for cell in library.cells for pin in cell.pins for timing in pin.timings
             for table in timing.tables().values()}
    declared = set()
    for line in text.splitlines():
        if line.strip().startswith("lu_table_template"):
            name = line.split('"')[1]
            rows, columns = name.removeprefix("delay_template_").split("x")
            declared.add((int(rows), int(columns)))
    assert declared == sizes
    assert (17, 17) in declared and (8, 9) in declared and (9, 8) in declared
    assert 'cell_rise ("delay_template_17x17")' in text


@pytest.mark.parametrize("value, written", [
    (0.0,                    "0.000000"),
    (-0.0,                   "0.000000"),
    (1e-5,                   "0.00001000000"),
    (0.5,                    "0.5000000"),
    (0.01,                   "0.01000000"),
    (0.009999999999999998,   "0.01000000"),
    (0.10056999999999999,    "0.1005700"),
    (0.0022365166666666668,  "0.002236517"),
    (1.0 / 3.0,              "0.3333333"),
    (12.345678,              "12.34568"),
    (9.9999999,              "10.00000"),
    (9.9999994,              "9.999999"),
    (0.99999996,             "1.000000"),
    (-0.0123456789,          "-0.01234568"),
    (-9.99999951,            "-10.00000"),
    (-40.0,                  "-40.00000"),
    (1234567.0,              "1234567"),
    (99999999.0,             "100000000"),
])
def test_numbers_have_seven_significant_digits(value, written):
    assert liberty._number(value) == written
    assert abs(float(written) - value) <= half_unit(value or 1.0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_number_that_is_not_finite_is_refused(value):
    with pytest.raises(LibertyError, match="not finite"):
        liberty._number(value)


def test_long_numbers_read_back_within_half_a_unit(tmp_path):
    library = two_cell_library()
    odd = 0.012345678912345
    library.cells[0].pins[0].capacitance = odd
    library.cells[0].area = 9.9999999
    timing = library.cells[0].pins[1].timings[0]
    values = timing.cell_rise.array()
    values[3, 4] = 1.0 / 3.0
    timing.cell_rise = Table(timing.cell_rise.index_1, timing.cell_rise.index_2, values)
    path = tmp_path / "out.lib"
    write_liberty(library, path)

    text = path.read_text()
    assert "capacitance : 0.01234568;" in text
    assert "area : 10.00000;" in text
    back = read_liberty(path)
    assert abs(back.cells[0].pins[0].capacitance - odd) <= half_unit(odd)
    assert back.cells[0].pins[0].capacitance != odd
    assert back.cells[0].area == 10.0
    written = back.cells[0].pins[1].timings[0].cell_rise.values[3][4]
    assert written == 0.3333333
    assert abs(written - 1.0 / 3.0) <= half_unit(1.0 / 3.0)


def test_table_columns_are_aligned(tmp_path):
    library = three_state_library()
    timing = library.cells[0].pins[2].timings[0]
    timing.cell_rise = Table((0.1, 0.5), (0.001, 0.01, 0.1),
                             ((0.0123456, 0.1234567, 1.5), (1.234567, 12.345678, 0.5)))
    timing.rise_transition = timing.cell_rise
    path = tmp_path / "out.lib"
    write_liberty(library, path)

    lines = path.read_text().splitlines()
    start = lines.index('                cell_rise ("delay_template_2x3") {')
    assert lines[start + 1:start + 5] == [
        '                    index_1 ("0.1000000, 0.5000000");',
        '                    index_2 ("0.001000000, 0.01000000, 0.1000000");',
        '                    values ("0.01234560, 0.1234567,  1.500000", \\',
        '                            "  1.234567,  12.34568, 0.5000000");',
    ]


def test_every_written_table_is_aligned(tmp_path):
    path = tmp_path / "out.lib"
    write_liberty(two_cell_library(), path)

    tables = values_rows(path.read_text())
    assert len(tables) == 20
    for rows in tables:
        commas = {tuple(i for i, mark in enumerate(row) if mark == ",") for row in rows}
        assert len(commas) == 1, rows
        assert len({len(row) for row in rows}) == 1, rows

    # the OpenSTA and Yosys tests below see padded entries
    assert any(row.startswith(" ") for rows in tables for row in rows)
    assert any(",  " in row for rows in tables for row in rows)


@pytest.mark.parametrize("upper, equal", [(1.0000006, False), (1.0000004, True)],
                         ids=["distinct", "equal"])
def test_index_points_equal_at_seven_digits_are_refused(tmp_path, upper, equal):
    library = three_state_library()
    timing = library.cells[0].pins[2].timings[2]
    timing.rise_transition = Table((0.5, 0.6), (1.0, upper), ((0.07, 0.08), (0.09, 0.1)))
    timing.cell_rise = timing.rise_transition
    path = tmp_path / "out.lib"
    if equal:
        with pytest.raises(LibertyError, match="out.lib.*index_2 points are equal"):
            write_liberty(library, path)
        assert os.listdir(tmp_path) == []
    else:
        write_liberty(library, path)
        assert read_liberty(path).cells[0].pins[2].timings[2].cell_rise.index_2 == (
            1.0, 1.000001)


def test_numpy_and_tuple_tables_are_equal():
    array = Table(np.array([0.1, 0.2]), np.array([1.0, 2.0, 3.0]),
                  np.arange(6.0).reshape(2, 3))
    plain = Table((0.1, 0.2), (1.0, 2.0, 3.0), ((0, 1, 2), (3, 4, 5)))
    assert array == plain


@pytest.mark.parametrize("index_1, index_2, values", [
    ((0.1, 0.2), (1.0, 2.0), ((1.0, 2.0),)),
    ((0.1, 0.2), (1.0, 2.0), ((1.0, 2.0), (3.0,))),
    ((0.2, 0.1), (1.0, 2.0), ((1.0, 2.0), (3.0, 4.0))),
    ((0.1, float("nan")), (1.0, 2.0), ((1.0, 2.0), (3.0, 4.0))),
])
def test_malformed_table_is_refused(index_1, index_2, values):
    with pytest.raises(LibertyError):
        Table(index_1, index_2, values)


def test_failed_write_leaves_nothing(tmp_path):
    library = two_cell_library()
    timing = library.cells[1].pins[2].timings[0]
    values = timing.cell_fall.array()
    values[2, 2] = np.nan
    timing.cell_fall = Table(timing.cell_fall.index_1, timing.cell_fall.index_2, values)
    path = tmp_path / "out.lib"

    with pytest.raises(LibertyError, match="out.lib.*test_lib__xor2_1.*cell_fall"):
        write_liberty(library, path)
    assert os.listdir(tmp_path) == []


def test_failed_write_keeps_the_old_file(tmp_path, monkeypatch):
    path = tmp_path / "out.lib"
    write_liberty(three_state_library(), path)
    before = path.read_text()

    def broken(cell):
        yield "    cell (\"half\") {"
        raise LibertyError("simulated failure")

    monkeypatch.setattr(liberty, "_cell_lines", broken)
    with pytest.raises(LibertyError, match="simulated failure"):
        write_liberty(two_cell_library(), path)
    assert os.listdir(tmp_path) == ["out.lib"]
    assert path.read_text() == before


@pytest.mark.parametrize("umask", [0o022, 0o002, 0o077])
def test_written_file_has_the_usual_mode(tmp_path, umask):
    path = tmp_path / "out.lib"
    before = os.umask(umask)
    try:
        write_liberty(two_cell_library(), path)
    finally:
        os.umask(before)
    assert stat.S_IMODE(path.stat().st_mode) == 0o666 & ~umask


def test_text_outside_ascii_is_an_error(tmp_path):
    library = two_cell_library()
    library.comment = "faceff characterise at 25\u00b0C"
    path = tmp_path / "out.lib"
    with pytest.raises(LibertyError, match="out.lib.*cannot write"):
        write_liberty(library, path)
    assert os.listdir(tmp_path) == []


def test_missing_folder_is_an_error(tmp_path):
    path = tmp_path / "absent" / "out.lib"
    with pytest.raises(LibertyError, match="absent"):
        write_liberty(two_cell_library(), path)


def relate_to_absent_pin(library):
    library.cells[0].pins[1].timings[0].related_pin = "B"


def drop_rise_transition(library):
    library.cells[0].pins[1].timings[0].rise_transition = None


def close_comment_early(library):
    library.comment = "faceff */ characterise"


def drop_power_pin(library):
    library.cells[1].pg_pins = library.cells[1].pg_pins[:3]


@pytest.mark.parametrize("change, message", [
    (relate_to_absent_pin, "unknown pin B"),
    (drop_rise_transition, "cell_rise and rise_transition"),
    (close_comment_early, "comment"),
    (drop_power_pin, "test_lib__xor2_1.*primary_power"),
])
def test_unwritable_library_is_refused(tmp_path, change, message):
    library = two_cell_library()
    change(library)
    with pytest.raises(LibertyError, match=message):
        write_liberty(library, tmp_path / "out.lib")
    assert os.listdir(tmp_path) == []


# -----------------------------------------------------------------------------
# Broken files
# -----------------------------------------------------------------------------

@pytest.fixture
def written(tmp_path):
    path = tmp_path / "good.lib"
    write_liberty(two_cell_library(), path)
    return path


@pytest.mark.parametrize("fraction", [0.0, 0.001, 0.1, 0.5, 0.9, 0.999])
def test_truncated_file_is_an_error(written, tmp_path, fraction):
    text = written.read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[: int(len(text) * fraction)])
    with pytest.raises(LibertyError, match="cut.lib"):
        read_liberty(path)


def test_file_without_closing_brace_is_an_error(written, tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(written.read_text().rstrip()[:-1])
    with pytest.raises(LibertyError, match="cut.lib.*ends early"):
        read_liberty(path)


@pytest.mark.parametrize("old, new", [
    ("capacitance : ", "capaci#ance : "),
    ("max_transition : ", "max_transiton : "),
    ("area : 3.753600;", "area : 3.75x3600;"),
    ("area : 3.753600;", "area : 3.753600"),
    ('related_pin : "A";', 'related_pin "A";'),
    ("values (\"", "values (\"0.5, "),
    ("index_1 (\"0.01000000, ", "index_1 (\"0.01000000 "),
    ("index_2 (\"", "index_2 (\"nan, "),
    ('direction : "input";', 'direction : "sideways";'),
    ("time_unit", "tim_unit"),
    ('"delay_template_8x9")', '"delay_template_8x7")'),
    ("/* faceff", "/ faceff"),
    ("\n}", "\n}}"),
])
def test_garbled_file_is_an_error(written, tmp_path, old, new):
    text = written.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match="garbled.lib"):
        read_liberty(path)


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(LibertyError, match="nothing.lib"):
        read_liberty(tmp_path / "nothing.lib")


# -----------------------------------------------------------------------------
# OpenSTA and Yosys
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("make", LIBRARIES.values(), ids=LIBRARIES.keys())
def test_opensta_reads_without_warning(tmp_path, make):
    library = make()
    path = tmp_path / "out.lib"
    write_liberty(library, path)
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {path}\n"
        "foreach cell [get_lib_cells */*] { puts \"cell [get_name $cell]\" }\n"
        "exit\n")

    result = subprocess.run(["sta", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Warning" not in log and "Error" not in log, log
    listed = {line.split()[1] for line in log.splitlines() if line.startswith("cell ")}
    assert listed == {cell.name for cell in library.cells}, log


@pytest.mark.parametrize("make", LIBRARIES.values(), ids=LIBRARIES.keys())
def test_yosys_reads(tmp_path, make):
    library = make()
    path = tmp_path / "out.lib"
    write_liberty(library, path)

    verilog = tmp_path / "cells.v"
    result = subprocess.run(
        ["yosys", "-p", f"read_liberty -lib {path}; write_verilog -blackboxes {verilog}"],
        capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "ERROR" not in log and "Warning" not in log, log
    assert f"Imported {len(library.cells)} cell types" in log, log

    modules = {}
    for block in verilog.read_text().split("endmodule")[:-1]:
        name = block.split("module ", 1)[1].split("(", 1)[0].strip()
        modules[name] = block
    assert set(modules) == {cell.name for cell in library.cells}
    for cell in library.cells:
        for pin in cell.pins:
            assert f"{pin.direction} {pin.name};" in modules[cell.name]


# -----------------------------------------------------------------------------
# Lookup
# -----------------------------------------------------------------------------

INDEX_1 = (0.1, 0.4, 1.0)
INDEX_2 = (0.01, 0.03, 0.07, 0.15)


def surface(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y + x * x


def bilinear(x, y, x_low, x_high, y_low, y_high):
    t = (x - x_low) / (x_high - x_low)
    u = (y - y_low) / (y_high - y_low)
    return ((1 - t) * (1 - u) * surface(x_low, y_low)
            + t * (1 - u) * surface(x_high, y_low)
            + (1 - t) * u * surface(x_low, y_high)
            + t * u * surface(x_high, y_high))


@pytest.fixture
def table():
    values = [[surface(x, y) for y in INDEX_2] for x in INDEX_1]
    return Table(INDEX_1, INDEX_2, values)


def test_lookup_table_has_no_equal_corners(table):
    values = np.array(table.values)
    for i in range(2):
        for j in range(3):
            corners = values[i:i + 2, j:j + 2].ravel()
            assert len(set(corners)) == 4


def test_lookup_inside_interior_interval(table):
    x, y = 0.23, 0.046
    expected = bilinear(x, y, 0.1, 0.4, 0.03, 0.07)
    assert lookup(table, x, y) == pytest.approx(expected, rel=0, abs=1e-12)
    assert abs(expected - surface(x, y)) > 1e-3


def test_lookup_in_last_interval(table):
    x, y = 0.83, 0.12
    expected = bilinear(x, y, 0.4, 1.0, 0.07, 0.15)
    assert lookup(table, x, y) == pytest.approx(expected, rel=0, abs=1e-12)


def test_lookup_on_grid_point(table):
    assert lookup(table, 0.4, 0.07) == pytest.approx(surface(0.4, 0.07), rel=0, abs=1e-12)
    assert lookup(table, 1.0, 0.15) == pytest.approx(surface(1.0, 0.15), rel=0, abs=1e-12)


@pytest.mark.parametrize("x, y, cell", [
    (1.3, 0.05, (0.4, 1.0, 0.03, 0.07)),
    (0.7, 0.21, (0.4, 1.0, 0.07, 0.15)),
    (1.6, 0.19, (0.4, 1.0, 0.07, 0.15)),
    (0.05, 0.004, (0.1, 0.4, 0.01, 0.03)),
])
def test_lookup_extrapolates_end_interval(table, x, y, cell):
    assert lookup(table, x, y) == pytest.approx(bilinear(x, y, *cell), rel=0, abs=1e-12)


# Every corner around the padded point is a padded entry in all four tables.
@pytest.mark.parametrize("transition, load",
                         [(0.3, 0.05), (1.7, 0.2), (0.004, 0.0002), (1.0, 0.003)],
                         ids=["inside", "beyond", "below", "padded"])
def test_lookup_matches_opensta(tmp_path, transition, load):
    library = two_cell_library()
    path = tmp_path / "out.lib"
    write_liberty(library, path)
    netlist = tmp_path / "top.v"
    netlist.write_text(
        "module top (in, out);\n"
        "  input in;\n"
        "  output out;\n"
        "  test_lib__inv_1 u1 (.A(in), .Y(out));\n"
        "endmodule\n")
    script = tmp_path / "dcalc.tcl"
    script.write_text(
        f"read_liberty {path}\n"
        f"read_verilog {netlist}\n"
        "link_design top\n"
        f"set_input_transition {transition} [get_ports in]\n"
        f"set_load {load} [get_ports out]\n"
        "report_dcalc -from u1/A -to u1/Y -digits 8\n"
        "exit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    reported = [float(line.split("=")[1]) for line in log.splitlines()
                if line.startswith("Table value")]

    # OpenSTA reports the falling output first, and holds tables in single precision
    timing = read_liberty(path).cells[0].pins[1].timings[0]
    expected = [lookup(getattr(timing, name), transition, load)
                for name in ("cell_fall", "fall_transition", "cell_rise", "rise_transition")]
    assert reported == pytest.approx(expected, rel=1e-6), log


def test_lookup_refuses_nan(table):
    with pytest.raises(ValueError):
        lookup(table, float("nan"), 0.05)


# -----------------------------------------------------------------------------
# hd merged groups
# -----------------------------------------------------------------------------

def state(delay_rise, transition_rise, delay_fall, transition_fall, when):
    index = ((0.1, 0.5), (0.002, 0.02))
    return Timing("A", "negative_unate", when=when,
                  cell_rise=Table(*index, delay_rise),
                  rise_transition=Table(*index, transition_rise),
                  cell_fall=Table(*index, delay_fall),
                  fall_transition=Table(*index, transition_fall))


# A is slower at entries (0, 0) and (1, 1), B at (0, 1) and (1, 0). The fall
# edge has the opposite order, and at (0, 0) the faster state carries the
# larger transition.
STATE_A = state([[0.30, 0.40], [0.60, 0.90]], [[0.11, 0.12], [0.13, 0.14]],
                [[0.20, 0.52], [0.55, 0.70]], [[0.41, 0.42], [0.43, 0.44]], "B&C")
STATE_B = state([[0.25, 0.45], [0.65, 0.85]], [[0.91, 0.92], [0.93, 0.94]],
                [[0.22, 0.50], [0.50, 0.75]], [[0.01, 0.02], [0.03, 0.04]], "B&!C")


@pytest.mark.parametrize("states", [[STATE_A, STATE_B], [STATE_B, STATE_A]],
                         ids=["a_first", "b_first"])
def test_merge_takes_slowest_state_per_entry(states):
    merged = merge_slowest(states)
    assert merged.related_pin == "A"
    assert merged.timing_sense == "negative_unate"
    assert merged.when is None and merged.sdf_cond is None

    assert merged.cell_rise.values == ((0.30, 0.45), (0.65, 0.90))
    assert merged.rise_transition.values == ((0.11, 0.92), (0.93, 0.14))
    assert merged.cell_fall.values == ((0.22, 0.52), (0.55, 0.75))
    assert merged.fall_transition.values == ((0.01, 0.42), (0.43, 0.04))
    assert merged.cell_rise.index_1 == (0.1, 0.5)
    assert merged.cell_rise.index_2 == (0.002, 0.02)


def test_merge_tie_goes_to_larger_transition():
    index = ((0.1, 0.5), (0.002, 0.02))
    first = Timing("A", "positive_unate",
                   cell_rise=Table(*index, [[1.0, 1.0], [1.0, 1.0]]),
                   rise_transition=Table(*index, [[0.5, 0.1], [0.5, 0.1]]))
    second = Timing("A", "positive_unate",
                    cell_rise=Table(*index, [[1.0, 1.0], [1.0, 1.0]]),
                    rise_transition=Table(*index, [[0.2, 0.3], [0.2, 0.3]]))
    for states in ([first, second], [second, first]):
        merged = merge_slowest(states)
        assert merged.rise_transition.values == ((0.5, 0.3), (0.5, 0.3))
        assert merged.cell_fall is None and merged.fall_transition is None


def test_merge_refuses_different_index():
    other = state([[0.3, 0.4], [0.6, 0.9]], [[0.1, 0.1], [0.1, 0.1]],
                  [[0.2, 0.5], [0.5, 0.7]], [[0.4, 0.4], [0.4, 0.4]], "!B")
    other.cell_fall = Table((0.1, 0.6), (0.002, 0.02), [[0.2, 0.5], [0.5, 0.7]])
    other.fall_transition = Table((0.1, 0.6), (0.002, 0.02), [[0.4, 0.4], [0.4, 0.4]])
    with pytest.raises(LibertyError, match="index"):
        merge_slowest([STATE_A, other])


def test_merge_refuses_mixed_arcs():
    other = state([[0.3, 0.4], [0.6, 0.9]], [[0.1, 0.1], [0.1, 0.1]],
                  [[0.2, 0.5], [0.5, 0.7]], [[0.4, 0.4], [0.4, 0.4]], "!B")
    other.timing_sense = "positive_unate"
    with pytest.raises(LibertyError):
        merge_slowest([STATE_A, other])
    with pytest.raises(LibertyError):
        merge_slowest([])


def test_merge_refuses_missing_table():
    other = state([[0.3, 0.4], [0.6, 0.9]], [[0.1, 0.1], [0.1, 0.1]],
                  [[0.2, 0.5], [0.5, 0.7]], [[0.4, 0.4], [0.4, 0.4]], "!B")
    other.rise_transition = None
    with pytest.raises(LibertyError, match="rise_transition"):
        merge_slowest([STATE_A, other])


# -----------------------------------------------------------------------------
# Scalar disable transitions
# -----------------------------------------------------------------------------

def test_disable_transition_is_written_as_a_scalar_zero(tmp_path):
    path = tmp_path / "out.lib"
    write_liberty(kit_style_three_state_library(), path)
    text = path.read_text()
    assert text.count('_transition ("scalar") {') == 4
    assert text.count('values ("0.000000");') == 4
    assert "scalar" not in [line.split('"')[1] for line in text.splitlines()
                            if line.strip().startswith("lu_table_template")]
    hdll = read_liberty(path).cells[1].pins[2].timings
    assert [timing.timing_type for timing in hdll] == [
        "combinational", "three_state_enable_rise", "three_state_enable_fall",
        "three_state_disable_rise", "three_state_disable_fall"]
    assert hdll[3].rise_transition == Scalar(0.0) and hdll[3].cell_fall is None
    assert hdll[4].fall_transition == Scalar(0.0) and hdll[4].cell_rise is None
    assert lookup(hdll[4].fall_transition, 0.3, 0.05) == 0.0


def scalar_on(library, cell, timing, name):
    found = library.cells[cell].pins[2].timings[timing]
    setattr(found, name, Scalar(0.0))


@pytest.mark.parametrize("cell, timing, name, good", [
    (0, 2, "rise_transition", True),
    (0, 1, "rise_transition", False),
    (0, 2, "cell_rise", False),
    (1, 4, "fall_transition", True),
    (1, 2, "fall_transition", False),
    (1, 0, "fall_transition", False),
], ids=["hd_disable", "hd_enable", "hd_disable_delay", "hdll_disable", "hdll_enable",
        "combinational"])
def test_only_a_disable_transition_may_be_a_scalar(tmp_path, cell, timing, name, good):
    library = kit_style_three_state_library()
    scalar_on(library, cell, timing, name)
    path = tmp_path / "out.lib"
    if good:
        write_liberty(library, path)
        assert getattr(read_liberty(path).cells[cell].pins[2].timings[timing], name) == Scalar(0.0)
    else:
        with pytest.raises(LibertyError, match=f"{name} of a .* arc cannot be a scalar"):
            write_liberty(library, path)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "zero"])
def test_scalar_that_is_not_a_finite_number_is_refused(value):
    with pytest.raises(LibertyError, match="scalar table value"):
        Scalar(value)


@pytest.mark.parametrize("old, new", [
    ('values ("0.000000");', 'values ("0.000000, 0.000000");'),
    ('values ("0.000000");', 'values ("zero");'),
    ('values ("0.000000");', 'index_1 ("0.5"); values ("0.000000");'),
    ('values ("0.000000");', ''),
])
def test_garbled_scalar_table_is_an_error(tmp_path, old, new):
    path = tmp_path / "good.lib"
    write_liberty(kit_style_three_state_library(), path)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(LibertyError, match="garbled.lib"):
        read_liberty(garbled)


def disable_state(delay_fall, when, transition=None):
    index = ((0.1, 0.5), (0.002, 0.02))
    return Timing("TE_B", "positive_unate", timing_type="three_state_disable_fall", when=when,
                  cell_fall=Table(*index, delay_fall),
                  fall_transition=Scalar(0.0) if transition is None else transition)


# The first state is slower at (0, 0) and (1, 1), the second at (0, 1) and (1, 0).
DISABLE_A = disable_state([[0.30, 0.40], [0.60, 0.90]], "A&B")
DISABLE_B = disable_state([[0.25, 0.45], [0.65, 0.85]], "A&!B")


@pytest.mark.parametrize("states", [[DISABLE_A, DISABLE_B], [DISABLE_B, DISABLE_A]],
                         ids=["a_first", "b_first"])
def test_merge_of_disable_states_takes_the_slowest_delay_and_keeps_the_scalar(states):
    merged = merge_slowest(states)
    assert merged.timing_type == "three_state_disable_fall" and merged.when is None
    assert merged.cell_fall.values == ((0.30, 0.45), (0.65, 0.90))
    assert merged.fall_transition == Scalar(0.0)
    assert merged.cell_rise is None and merged.rise_transition is None


@pytest.mark.parametrize("other", [
    disable_state([[0.3, 0.4], [0.6, 0.9]], "!A", Scalar(0.001)),
    disable_state([[0.3, 0.4], [0.6, 0.9]], "!A",
                  Table((0.1, 0.5), (0.002, 0.02), [[0.1, 0.1], [0.1, 0.1]])),
], ids=["other_scalar", "table"])
def test_merge_refuses_scalars_that_differ_or_mix_with_tables(other):
    with pytest.raises(LibertyError, match="fall_transition side states"):
        merge_slowest([DISABLE_A, other])


def test_merge_refuses_a_scalar_delay():
    other = disable_state([[0.3, 0.4], [0.6, 0.9]], "!A")
    other.cell_fall = Scalar(0.2)
    with pytest.raises(LibertyError, match="cell_fall of TE_B cannot be a scalar"):
        merge_slowest([DISABLE_A, other])
