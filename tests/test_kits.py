# =============================================================================
# tests/test_kits.py  kit files, headers, functions and arcs
# =============================================================================
import dataclasses
import gzip
import itertools
import re

import pytest

from faceff import cli
from faceff.library import kits
from faceff.errors import KitError
from faceff.library.header import Header


def _header(**changes):
    fields = {
        "delay_model": '"table_lookup"',
        "time_unit": '"1ns"',
        "voltage_unit": '"1V"',
        "current_unit": '"1mA"',
        "pulling_resistance_unit": '"1kohm"',
        "leakage_power_unit": '"1nW"',
        "default_max_transition": "1.5",
        "default_operating_conditions": '"typical"',
        "input_threshold_pct_rise": "50",
        "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50",
        "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "20",
        "slew_lower_threshold_pct_fall": "20",
        "slew_upper_threshold_pct_rise": "80",
        "slew_upper_threshold_pct_fall": "80",
        "slew_derate_from_library": "0.5",
        "nom_process": "1",
        "nom_temperature": "25",
        "nom_voltage": "1.8",
    }
    fields.update(changes)
    lines = [f"    {name} : {value} ;" for name, value in fields.items() if value is not None]
    return "\n".join([
        'library ("small") {',
        *lines,
        '    capacitive_load_unit (1, "pf") ;',
        '    operating_conditions ("typical") {',
        "        process : 1 ; voltage : 1.8 ; temperature : 25 ;",
        '        tree_type : "balanced_tree" ;',
        "    }",
        '    voltage_map ("VPWR", 1.8) ;',
        '    voltage_map ("VGND", 0.0) ;',
        '    cell ("small_inv") {',
        "        area : 1 ;",
        "    }",
        "}",
    ]) + "\n"


# -----------------------------------------------------------------------------
# Kit files
# -----------------------------------------------------------------------------
def test_unknown_library_is_named():
    with pytest.raises(KitError, match="nokit"):
        kits.kit("nokit")


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kits.kit("hd")


def test_missing_pdk_root_folder_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(KitError, match="absent"):
        kits.kit("hd")


def test_missing_liberty_file_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"):
        kits.read_cell("hdll", "tt", "inv_1")


def test_cell_missing_from_kit_liberty_is_named():
    with pytest.raises(KitError, match="notacell_1"):
        kits.read_cell("hd", "tt", "notacell_1")


def test_cell_missing_from_lef_is_named():
    with pytest.raises(KitError, match="notacell_1"):
        kits.cell_area("hdll", "notacell_1")


def test_liberty_paths_follow_corner_names():
    hd, hdll = kits.kit("hd"), kits.kit("hdll")
    assert hd.liberty("ss").name == "sky130_fd_sc_hd__ss_n40C_1v44.lib"
    assert hdll.liberty("ff_100C_1v95").name == "sky130_fd_sc_hdll__ff_100C_1v95.lib.gz"
    assert hd.netlist.name == "sky130_fd_sc_hd.cdl" and hdll.netlist.name == "sky130_fd_sc_hdll.cdl"
    assert hd.spice.name == "sky130_fd_sc_hd.spice" and hdll.spice is None


def test_hd_ships_eighteen_corners_including_ccsnoise():
    corners = kits.kit("hd").shipped_corners()
    assert len(corners) == 18
    assert any(corner.endswith("_ccsnoise") for corner in corners)
    assert set(kits.CORNERS.values()) <= set(corners)
    assert set(kits.CORNERS.values()) <= set(kits.kit("hdll").shipped_corners())


def test_lef_area_matches_kit_liberty_area():
    for library in kits.LIBRARIES:
        for cell in ("a21oi_1", "ebufn_2"):
            assert kits.cell_area(library, cell) == pytest.approx(
                kits.read_cell(library, "tt", cell).area)


# -----------------------------------------------------------------------------
# Headers
# -----------------------------------------------------------------------------
def test_hd_tt_header():
    header = kits.read_header(kits.kit("hd").liberty("tt"))
    assert header.slew_derate_from_library == 1.0
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (20, 80)
    assert (header.input_threshold_pct_rise, header.output_threshold_pct_fall) == (50, 50)
    assert header.default_operating_conditions == "tt_025C_1v80"
    assert header.operating.voltage == pytest.approx(1.8)
    names = [name for name, _ in header.voltage_map]
    assert names[0] == "VSS" and {"VPWR", "VGND", "VNB", "VPB", "KAPWR"} <= set(names)
    assert dict(header.voltage_map)["VGND"] == 0.0


def test_hdll_tt_header_from_gzip():
    header = kits.read_header(kits.kit("hdll").liberty("tt"))
    assert header.slew_derate_from_library == 0.75
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.slew_lower_threshold_pct_fall == 20
    assert header.slew_upper_threshold_pct_rise == 80
    assert header.input_threshold_pct_fall == 50
    assert header.voltage_map == (("VPWR", 1.8), ("VGND", 0.0), ("VNB", 0.0), ("VPB", 1.8))


_ATTRIBUTE = r'^\s*{}\s*:\s*(?:"([^"]*)"|([-+.\w]+))\s*;'
_NUMBER = r"[-+.\deE]+"


def _kit_header_text(path):
    opener = gzip.open if path.name.endswith(".gz") else open
    lines = []
    with opener(path, "rt", encoding="latin-1") as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                return "".join(lines)
            lines.append(line)
    raise AssertionError(f"{path}: no cell group")


def _kit_header_values(text):
    def one(pattern, within=text):
        found = re.findall(pattern, within, re.M)
        assert len(found) == 1, f"{pattern} found {len(found)} times"
        return found[0]

    def attribute(name, within=text):
        quoted, number = one(_ATTRIBUTE.format(name), within)
        return float(number) if number else quoted

    # plain attributes, every Header field not read from a group
    grouped = ("library", "capacitive_load_unit", "operating_conditions", "voltage_map")
    values = {field.name: attribute(field.name)
              for field in dataclasses.fields(Header) if field.name not in grouped}
    values["library"] = one(r'^library\s*\(\s*"([^"]+)"\s*\)')
    number, unit = one(rf'^\s*capacitive_load_unit\s*\(\s*({_NUMBER})\s*,\s*"(\w+)"\s*\)')
    values["capacitive_load_unit"] = (float(number), unit)

    # operating conditions and voltage map
    groups = re.findall(r'^\s*operating_conditions\s*\(\s*"([^"]+)"\s*\)\s*\{(.*?)\}',
                        text, re.M | re.S)
    values["operating_conditions"] = tuple(
        {"name": name, **{key: attribute(key, body)
                          for key in ("process", "voltage", "temperature", "tree_type")}}
        for name, body in groups)
    values["voltage_map"] = tuple(
        (name, float(voltage)) for name, voltage in
        re.findall(rf'^\s*voltage_map\s*\(\s*"(\w+)"\s*,\s*({_NUMBER})\s*\)', text, re.M))
    assert values["operating_conditions"] and values["voltage_map"]
    return values


@pytest.mark.parametrize("library", kits.LIBRARIES)
def test_tt_header_matches_kit_text(library):
    # The expected values come from plain patterns over the kit text, so a
    # header field the reader scales or swaps cannot agree with them.
    path = kits.kit(library).liberty("tt")
    expected = _kit_header_values(_kit_header_text(path))
    assert dataclasses.asdict(kits.read_header(path)) == expected


def test_header_numbers_that_all_differ_keep_their_fields(tmp_path):
    # The kits give rise and fall equal thresholds, so a swap of the two is seen
    # only on a header whose numbers all differ.
    numbers = {name: str(41 + index) for index, name in enumerate(kits._NUMBER_FIELDS)}
    path = tmp_path / "distinct.lib.gz"
    with gzip.open(path, "wt") as handle:
        handle.write(_header(**numbers))
    header = dataclasses.asdict(kits.read_header(path))
    assert {name: header[name] for name in numbers} == {name: float(value)
                                                        for name, value in numbers.items()}


def test_small_header_reads_every_field(tmp_path):
    path = tmp_path / "small.lib.gz"
    with gzip.open(path, "wt") as handle:
        handle.write(_header())
    header = kits.read_header(path)
    assert header.library == "small"
    assert header.slew_derate_from_library == 0.5
    assert header.operating.tree_type == "balanced_tree"


def test_garbled_header_names_the_file(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(_header().replace('capacitive_load_unit (1, "pf") ;',
                                      'capacitive_load_unit (1, "pf" ;\n  { ;'))
    with pytest.raises(KitError, match="garbled.lib"):
        kits.read_header(path)


def test_missing_header_field_names_file_and_field(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text(_header(slew_derate_from_library=None))
    with pytest.raises(KitError, match="short.lib.*slew_derate_from_library"):
        kits.read_header(path)


# -----------------------------------------------------------------------------
# Boolean functions
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("text, expected", [
    ("A'", [1, 1, 0, 0]),
    ("!A B", [0, 1, 0, 0]),
    ("A*B", [0, 0, 0, 1]),
    ("A+B", [0, 1, 1, 1]),
    ("A^B", [0, 1, 1, 0]),
    ("(A|B)'", [1, 0, 0, 0]),
    ("A | B & 0", [0, 0, 1, 1]),
    ("!A ^ B", [1, 0, 0, 1]),
    ("A&1", [0, 0, 1, 1]),
    # each operator form on its own: ! ' & * space | + ^ ( ) 0 1
    ("!A", [1, 1, 0, 0]),
    ("B'", [1, 0, 1, 0]),
    ("A&B", [0, 0, 0, 1]),
    ("A * B", [0, 0, 0, 1]),
    ("A B", [0, 0, 0, 1]),
    ("A|B", [0, 1, 1, 1]),
    ("A + B", [0, 1, 1, 1]),
    ("A ^ B", [0, 1, 1, 0]),
    ("((A))", [0, 0, 1, 1]),
    ("0", [0, 0, 0, 0]),
    ("1", [1, 1, 1, 1]),
    # the spellings of the kits
    ("(!A) | (!B)", [1, 1, 1, 0]),
    ("(A&!B) | (!A&B)", [0, 1, 1, 0]),
    ("(B')", [1, 0, 1, 0]),
    ("(A+B)", [0, 1, 1, 1]),
    # precedence: inversion, then XOR, then AND, then OR
    ("!A&B", [0, 1, 0, 0]),
    ("!(A&B)", [1, 1, 1, 0]),
    ("A B'", [0, 0, 1, 0]),
    ("(A B)'", [1, 1, 1, 0]),
    ("A&B ^ 1", [0, 0, 1, 0]),
    ("A | B ^ 1", [1, 0, 1, 1]),
    ("A' + B", [1, 1, 0, 1]),
    ("A\n& B", [0, 0, 0, 1]),
])
def test_function_syntax(text, expected):
    values = [kits.evaluate(text, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)]
    assert values == [bool(value) for value in expected]


def test_three_input_precedence():
    cases = {
        "A & B ^ C": lambda a, b, c: a and (b != c),
        "A | B ^ C": lambda a, b, c: a or (b != c),
        "A | B & C": lambda a, b, c: a or (b and c),
        "A + B C'": lambda a, b, c: a or (b and not c),
        "!(A ^ B ^ C)": lambda a, b, c: not (a ^ b ^ c),
    }
    for text, truth in cases.items():
        for a, b, c in itertools.product((0, 1), repeat=3):
            assert kits.evaluate(text, {"A": a, "B": b, "C": c}) == bool(truth(a, b, c)), text


def test_variables_in_order_of_first_appearance():
    assert kits.variables("(!S&A1) | (S&A0) | A1") == ["S", "A1", "A0"]
    assert kits.variables("(!A1&!B1) | (!A2&!B1)") == ["A1", "B1", "A2"]
    assert kits.variables("A&0") == ["A"]
    assert kits.variables("1") == []


@pytest.mark.parametrize("text", ["A &", "(A | B", "A | B)", "A $ B", "", "!", "A ! ",
                                  "A ^", "^ A", "A ++ B"])
def test_garbled_function_raises_naming_it(text):
    with pytest.raises(KitError, match="garbled function " + re.escape(repr(text))):
        kits.evaluate(text, {"A": 1, "B": 0})


def test_function_that_is_no_text_raises():
    with pytest.raises(KitError, match="garbled function None"):
        kits.evaluate(None, {"A": 1})


def test_unset_input_raises_naming_function_and_input():
    with pytest.raises(KitError, match=re.escape("function 'A & C': input C has no value")):
        kits.evaluate("A & C", {"A": 1, "B": 0})
    # an input the value does not depend on still needs one, as before
    with pytest.raises(KitError, match=re.escape("function 'A | B & 0': input B")):
        kits.evaluate("A | B & 0", {"A": 1})


# -----------------------------------------------------------------------------
# Side states and arcs
# -----------------------------------------------------------------------------
A21OI = "(!A1&!B1) | (!A2&!B1)"


def test_a21oi_b1_has_three_states_and_a1_one():
    b1 = kits.side_states(A21OI, ("A1", "A2", "B1"), "B1")
    assert [state.side for state in b1] == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert {state.sense for state in b1} == {"negative_unate"}
    assert kits.side_states(A21OI, ("A1", "A2", "B1"), "A1") == [
        ((("A2", 1), ("B1", 0)), "negative_unate")]


def test_side_states_follow_the_given_input_order():
    b1 = kits.side_states(A21OI, ("B1", "A2", "A1"), "B1")
    assert [state.side for state in b1] == [
        (("A2", 0), ("A1", 0)), (("A2", 0), ("A1", 1)), (("A2", 1), ("A1", 0))]


def test_nand2_a_needs_b_high():
    assert kits.side_states("(!A) | (!B)", ("A", "B"), "A") == [
        ((("B", 1),), "negative_unate")]
    assert kits.side_states("(!A) | (!B)", ("A", "B"), "B") == [
        ((("A", 1),), "negative_unate")]


def test_xor2_sense_flips_with_the_other_input():
    function = "(A&!B) | (!A&B)"
    assert kits.side_states(function, ("A", "B"), "A") == [
        ((("B", 0),), "positive_unate"), ((("B", 1),), "negative_unate")]
    assert kits.side_states(function, ("A", "B"), "B") == [
        ((("A", 0),), "positive_unate"), ((("A", 1),), "negative_unate")]


def test_mux2i_select_sense_follows_data():
    states = kits.side_states("(!A0&!S) | (!A1&S)", ("A0", "A1", "S"), "S")
    assert states == [((("A0", 0), ("A1", 1)), "negative_unate"),
                      ((("A0", 1), ("A1", 0)), "positive_unate")]


def test_hdll_when_and_sdf_cond_spelling():
    arcs = kits.derived_arcs(kits.read_cell("hdll", "tt", "a21oi_1"))
    first = arcs[0]
    assert (first.related_pin, first.when, first.sdf_cond) == (
        "A1", "(A2&!B1)", "A2==1'b1&&B1==1'b0")
    inverter = kits.derived_arcs(kits.read_cell("hdll", "tt", "inv_1"))
    assert [(arc.when, arc.sdf_cond) for arc in inverter] == [(None, None)]


def test_ebufn_arcs_from_function_and_three_state():
    cell = kits.read_cell("hd", "tt", "ebufn_2")
    assert cell.outputs[0].three_state == "(TE_B)"
    arcs = [(arc.related_pin, arc.timing_type, arc.timing_sense, arc.side)
            for arc in kits.derived_arcs(cell)]
    assert arcs == [
        ("A", "combinational", "positive_unate", (("TE_B", 0),)),
        ("TE_B", "three_state_enable_rise", "negative_unate", (("A", 1),)),
        ("TE_B", "three_state_enable_fall", "negative_unate", (("A", 0),)),
        ("TE_B", "three_state_disable_rise", "positive_unate", (("A", 0),)),
        ("TE_B", "three_state_disable_fall", "positive_unate", (("A", 1),)),
    ]
    styled = kits.kit_style_arcs("hd", kits.derived_arcs(cell))
    assert [(arc.timing_type, len(arc.members)) for arc in styled] == [
        ("combinational", 1), ("three_state_enable", 2), ("three_state_disable", 2)]


def test_hd_style_groups_by_pin_and_sense():
    styled = kits.kit_style_arcs("hd", kits.derived_arcs(kits.read_cell("hd", "tt", "xor2_2")))
    assert [(arc.related_pin, arc.timing_sense, arc.when) for arc in styled] == [
        ("A", "positive_unate", None), ("A", "negative_unate", None),
        ("B", "positive_unate", None), ("B", "negative_unate", None)]
    styled = kits.kit_style_arcs("hd", kits.derived_arcs(kits.read_cell("hd", "tt", "a21oi_1")))
    assert [len(arc.members) for arc in styled] == [1, 1, 3]


def test_kit_arcs_agree_with_derived_arcs_for_a21oi():
    for library in kits.LIBRARIES:
        assert kits.compare_arcs(library, kits.read_cell(library, "tt", "a21oi_1")) == []


def test_hdll_ebufn_sdf_cond_difference_is_reported():
    differences = kits.compare_arcs("hdll", kits.read_cell("hdll", "tt", "ebufn_2"))
    assert len(differences) == 1 and "TEB==1'b0" in differences[0]


# -----------------------------------------------------------------------------
# faceff kits
# -----------------------------------------------------------------------------
def test_kits_command_passes_and_names_every_cell(capsys):
    assert cli.main(["kits"]) == 0
    output = capsys.readouterr().out
    for cell in kits.CELLS:
        assert cell in output
    assert "slew_derate_from_library" in output


def test_kits_command_fails_on_an_empty_pdk(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["kits"]) != 0
    assert "sky130_fd_sc_hd.cdl" in capsys.readouterr().out


def test_kits_command_rejects_unknown_library(capsys):
    assert cli.main(["kits", "--library", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
