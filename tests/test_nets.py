# =============================================================================
# tests/test_nets.py  generated sky130 nets, their files and command
# =============================================================================
import re
import subprocess
from pathlib import Path

import pytest

from faceff import cli, files
from faceff.library import kits, liberty
from faceff.cases import drive
from faceff.nets import generate, moments
from faceff.errors import KitError, LibertyError
from faceff.nets.rcnet import NetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "nets"
COMMITTED = [("development", "hd"), ("development", "hdll"), ("far_end", "hd"),
             ("far_end", "hdll"), ("unseen", "hd"), ("unseen", "hdll")]
UNSEEN_SEED = "2"                 # fixed in tests/cases/nets/README.md before the set existed


@pytest.fixture(scope="module")
def layers():
    return generate.read_layers()


@pytest.fixture(scope="module")
def designs():
    return {(set_name, library): generate.generate(set_name, library,
                                               int(UNSEEN_SEED) if set_name == "unseen" else None)
            for set_name, library in COMMITTED}


def lef_copy(tmp_path, change):
    text = kits.kit("hd").tech_lef.read_text(encoding="latin-1")
    path = tmp_path / "copy.tlef"
    path.write_text(change(text), encoding="latin-1")
    return path


def layer_block(text, name):
    return re.search(rf"^LAYER {name}\n.*?^END {name}\n", text, re.M | re.S).group(0)


def change_in_layer(name, old, new):
    def change(text):
        block = layer_block(text, name)
        assert block.count(old) == 1
        return text.replace(block, block.replace(old, new))
    return change


# -----------------------------------------------------------------------------
# Tech LEF
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("name", generate.ROUTING)
def test_missing_layer_fails_naming_it(tmp_path, name):
    path = lef_copy(tmp_path, lambda text: text.replace(layer_block(text, name), ""))
    with pytest.raises(KitError, match=rf"layer {name} is missing"):
        generate.read_layers(path)


@pytest.mark.parametrize("name, line, key", [
    ("li1",  "  EDGECAPACITANCE 40.697E-6 ;\n",        "EDGECAPACITANCE"),
    ("met1", "  RESISTANCE RPERSQ 0.125 ;\n",           "RESISTANCE RPERSQ"),
    ("met2", "  CAPACITANCE CPERSQDIST 16.9423E-6 ;\n", "CAPACITANCE CPERSQDIST"),
    ("li1",  "  WIDTH 0.17 ;          # LI 1\n",         "WIDTH"),
])
def test_missing_value_fails_naming_layer_and_value(tmp_path, name, line, key):
    # The spacing table of each layer also holds a WIDTH, which must not stand in.
    path = lef_copy(tmp_path, change_in_layer(name, line, ""))
    with pytest.raises(KitError, match=rf"layer {name} has no {key}"):
        generate.read_layers(path)


@pytest.mark.parametrize("old, new, message", [
    ("EDGECAPACITANCE 40.697E-6 ;", "EDGECAPACITANCE 40.697E-6x ;", "is not one number"),
    ("EDGECAPACITANCE 40.697E-6 ;", "EDGECAPACITANCE 40.697E-6 1 ;", "is not one number"),
    ("EDGECAPACITANCE 40.697E-6 ;", "EDGECAPACITANCE 0 ;", "is not positive"),
    ("RESISTANCE RPERSQ 12.8 ;", "RESISTANCE RPERSQ 12.8 ;\n  RESISTANCE RPERSQ 12.8 ;",
     "twice"),
])
def test_garbled_value_fails(tmp_path, old, new, message):
    path = lef_copy(tmp_path, change_in_layer("li1", old, new))
    with pytest.raises(KitError, match=rf"li1.*{message}"):
        generate.read_layers(path)


def test_least_positive_value_is_taken(tmp_path):
    path = lef_copy(tmp_path, change_in_layer("li1", "EDGECAPACITANCE 40.697E-6 ;",
                                              "EDGECAPACITANCE 1e-30 ;"))
    assert generate.read_layers(path)["li1"].edge == pytest.approx(1e-42)


def test_unreadable_lef_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        generate.read_layers(tmp_path / "nokit.tlef")


# -----------------------------------------------------------------------------
# Wires
# -----------------------------------------------------------------------------
def test_segment_r_and_c_by_hand(layers):
    # li1 of the kit's tech LEF: 12.8 ohm/sq, 0.17 um, 36.9866e-6 pF/um^2, 40.697e-6 pF/um
    li1 = layers["li1"]
    assert li1.resistance(25.0) == pytest.approx(12.8 * 25 / 0.17, rel=1e-12)
    assert li1.resistance(25.0) == pytest.approx(1882.3529, rel=1e-7)
    area = 36.9866e-6 * 25 * 0.17 * 1e-12
    edge = 2 * 40.697e-6 * 25 * 1e-12
    assert li1.capacitance(25.0) == pytest.approx(area + edge, rel=1e-12)
    assert li1.capacitance(25.0) == pytest.approx(2.1920430e-15, rel=1e-7)


def straight(layers, layer, nm):
    tree = generate.Tree()
    tree.add_point((0, 0))
    tree.add_point((nm, 0))
    tree.wires.append([0, 1, layer])
    return generate.tree_net("w", tree, {0: "d1:Y", 1: "s1:A"}, layers)


def test_long_wire_is_cut_into_equal_pi_sections(layers):
    net = straight(layers, "li1", 25000)
    li1 = layers["li1"]
    assert [node for node in net.nodes()] == ["d1:Y", "w:1", "w:2", "s1:A"]
    assert [ohms for *_, ohms in net.resistors] == pytest.approx([li1.resistance(25 / 3)] * 3)
    section = li1.capacitance(25 / 3)
    assert list(net.capacitors.values()) == pytest.approx(
        [section / 2, section, section, section / 2])
    assert sum(ohms for *_, ohms in net.resistors) == pytest.approx(li1.resistance(25.0))
    assert net.total_capacitance() == pytest.approx(li1.capacitance(25.0))


@pytest.mark.parametrize("nm, sections", [(10000, 1), (10005, 2), (20000, 2), (20005, 3)])
def test_section_length_limit(layers, nm, sections):
    assert generate.SECTION_LENGTH == 10.0
    assert len(straight(layers, "met1", nm).resistors) == sections


def test_wire_of_zero_length_fails(layers):
    with pytest.raises(NetError, match="zero length"):
        straight(layers, "met1", 0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_wire_wins_in_either_order(order):
    tree = generate.Tree()
    for point in [(0, 0), (10000, 0), (0, 3000), (10000, 3000)]:
        tree.add_point(point)
    wires = [[0, 1, "met1"], [2, 3, "met1"]]      # y = 0 and y = 3000 nm
    tree.wires = [wires[index] for index in order]
    distance, index, place = tree.nearest((4000, 1000))
    assert (distance, place) == (1000, (4000, 0))
    assert tree.wires[index] == [0, 1, "met1"]


def test_attach_splits_the_wire_at_the_nearest_point():
    tree = generate.Tree()
    tree.add_point((0, 0))
    tree.add_point((10000, 0))
    tree.wires.append([0, 1, "met2"])
    middle = tree.attach((4000, 2500))
    assert tree.points[middle] == (4000, 0)
    assert tree.wires == [[0, middle, "met2"], [middle, 1, "met2"]]
    assert tree.attach((12000, 500)) == 1


# -----------------------------------------------------------------------------
# Fault estimate
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_in_either_order(order):
    margins = [drive.FaultMargin("A rise", 0.01, 1e-10, "Ctotal", 2e-11, 4.0),
               drive.FaultMargin("A fall", 0.01, 1e-10, "C1-C2 swap", 1e-11, 2.0)]
    assert drive.least_margin([margins[index] for index in order]).ratio == 2.0


def test_least_margin_of_nothing_fails():
    with pytest.raises(NetError):
        drive.least_margin([])


# -----------------------------------------------------------------------------
# Seeds
# -----------------------------------------------------------------------------
def test_the_seed_fixes_the_output():
    first = generate.generate("development", "hd", seed=7)
    second = generate.generate("development", "hd", seed=7)
    assert generate.spef_text(first) == generate.spef_text(second)
    assert generate.verilog_text(first) == generate.verilog_text(second)


def test_a_different_seed_changes_the_output():
    first = generate.generate("development", "hd", seed=7)
    second = generate.generate("development", "hd", seed=8)
    assert generate.spef_text(first) != generate.spef_text(second)


def test_development_seed_is_the_default(designs):
    seeded = generate.generate("development", "hd", seed=generate.SEEDS["development"])
    assert generate.spef_text(seeded) == generate.spef_text(designs["development", "hd"])


def test_twins_share_geometry_and_drivers(designs):
    hd, hdll = designs["development", "hd"], designs["development", "hdll"]
    assert [net.resistors for net in hd.nets] == [net.resistors for net in hdll.nets]
    assert [net.capacitors for net in hd.nets] == [net.capacitors for net in hdll.nets]
    short = [[hd.driver_cell(net).name.split("__")[1] for net in design.nets]
             for design in (hd, hdll)]
    assert short[0] == short[1]


# -----------------------------------------------------------------------------
# Generated nets
# -----------------------------------------------------------------------------
def all_nets(designs):
    for seed in (2, 3, 4, 5):
        designs = {**designs, ("seed", seed): generate.generate("development", "hd", seed=seed)}
    for design in designs.values():
        for net in design.nets:
            yield design, net


def test_every_generated_net_is_a_checked_tree(designs):
    count = 0
    for design, net in all_nets(designs):
        net.check()
        assert net.is_tree(), net.name
        assert design.loaded(net).is_tree()
        assert net.sinks and net.driver not in net.sinks
        count += 1
    # development and unseen sets in both libraries, the far-end nets, four more seeds
    assert count == 4 * len(generate.KINDS) + 2 + 4 * len(generate.KINDS)


def test_every_driver_takes_its_load(designs):
    for design, net in all_nets(designs):
        cell = design.driver_cell(net)
        load = design.loaded(net).total_capacitance()
        share = 1.0 if design.name.startswith("far_end") else generate.LOAD_SHARE
        assert load <= share * cell.max_capacitance, net.name


def test_development_set_spans_its_kinds(designs):
    design = designs["development", "hd"]
    lengths = [sum(design.lengths[net.name].values()) for net in design.nets]
    shares = [{layer: um / sum(design.lengths[net.name].values())
               for layer, um in design.lengths[net.name].items()} for net in design.nets]
    sinks = [len(net.sinks) for net in design.nets]
    drivers = {design.driver_cell(net).name for net in design.nets}
    assert len(design.nets) == 12
    assert min(lengths) < 20 and max(lengths) > 300
    assert min(sinks) == 1 and max(sinks) >= 5
    assert max(share["li1"] for share in shares) > 0.9
    assert max(share["met2"] for share in shares) > 0.9
    assert len(drivers) == 4


def test_pin_capacitance_comes_from_faceff_liberty(designs):
    design = designs["development", "hdll"]
    written = liberty.read_liberty(generate.default_liberty("hdll"))
    pins = {(cell.name, pin.name): pin for cell in written.cells for pin in cell.pins}
    scale = written.header.capacitance_scale
    net = design.nets[2]
    for edge, attribute in ((None, "capacitance"), ("rise", "rise_capacitance"),
                            ("fall", "fall_capacitance")):
        loaded = design.loaded(net, edge)
        for node, (instance, pin) in net.sinks.items():
            expected = getattr(pins[design.instances[instance].cell.name, pin], attribute) * scale
            assert loaded.capacitors[node] - net.capacitors[node] == pytest.approx(expected)
        assert loaded.resistors == net.resistors


def test_driver_choice_just_past_the_limit(designs):
    cells = generate.sample_cells("hd", generate.default_liberty("hd"))
    limit = generate.LOAD_SHARE * cells["inv_1"].max_capacitance
    assert generate.choose_driver(cells, limit, 0) == "inv_1"
    assert generate.choose_driver(cells, limit * 1.001, 0) != "inv_1"
    assert generate.choose_driver(cells, limit, 3) == "clkbuf_8"
    with pytest.raises(NetError, match="no sample cell"):
        generate.choose_driver(cells, 2 * cells["clkbuf_8"].max_capacitance, 0)


def test_far_end_net_has_a_near_stub_and_a_far_li1_run(designs, layers):
    design = designs["far_end", "hd"]
    (net,) = design.nets
    assert design.lengths["far"] == {"li1": 400.0, "met1": 3.0, "met2": 0.0}
    assert len(net.sinks) == 2
    model = moments.reduce(design.loaded(net))
    assert model.resistance > 0.45 * layers["li1"].resistance(400.0)
    assert model.far > model.near


@pytest.mark.parametrize("library", kits.LIBRARIES)
def test_far_end_net_moves_the_delay_under_each_fault(designs, library):
    design = designs["far_end", library]
    written = liberty.read_liberty(generate.default_liberty(library))
    margins = drive.fault_margins(design, design.nets[0], written)
    assert {margin.fault for margin in margins} == {"Ctotal", "C1-C2 swap"}
    worst = drive.least_margin(margins)
    assert worst.ratio > 3, worst


def test_fault_estimate_of_a_driver_not_in_the_liberty_fails(designs):
    written = liberty.read_liberty(generate.default_liberty("hdll"))
    design = designs["far_end", "hd"]
    with pytest.raises(LibertyError, match="is not in"):
        drive.fault_margins(design, design.nets[0], written)


# -----------------------------------------------------------------------------
# Liberty of the cells
# -----------------------------------------------------------------------------
def test_liberty_of_the_other_library_is_refused():
    with pytest.raises(LibertyError, match="not faceff's hd library"):
        generate.generate("development", "hd", liberty_path=generate.default_liberty("hdll"))


def test_liberty_without_a_sample_cell_fails_naming_it(tmp_path):
    written = liberty.read_liberty(generate.default_liberty("hd"))
    written.cells = [cell for cell in written.cells if not cell.name.endswith("a21oi_1")]
    path = tmp_path / "faceff_sky130_fd_sc_hd__tt_025C_1v80.lib"
    liberty.write_liberty(written, path)
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__a21oi_1 is missing"):
        generate.generate("development", "hd", liberty_path=path)


@pytest.mark.parametrize("cell, pin, attribute", [
    ("nand2_1", "B", "fall_capacitance"),
    ("clkbuf_8", "X", "max_capacitance"),
])
def test_liberty_without_a_pin_figure_fails_naming_it(tmp_path, cell, pin, attribute):
    written = liberty.read_liberty(generate.default_liberty("hd"))
    (found,) = [item for item in written.cells if item.name.endswith(cell)]
    (changed,) = [item for item in found.pins if item.name == pin]
    setattr(changed, attribute, None)
    path = tmp_path / "faceff_sky130_fd_sc_hd__tt_025C_1v80.lib"
    liberty.write_liberty(written, path)
    with pytest.raises(LibertyError, match=rf"{cell} pin {pin} lacks .*{attribute}"):
        generate.generate("development", "hd", liberty_path=path)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(generate.default_liberty("hd").read_text()[:5000])
    with pytest.raises(LibertyError):
        generate.generate("development", "hd", liberty_path=path)


# -----------------------------------------------------------------------------
# Files and command
# -----------------------------------------------------------------------------
def run_nets(*words):
    return cli.main(["nets", *words])


def test_command_writes_the_same_files_twice(tmp_path, capsys):
    first, second = tmp_path / "first", tmp_path / "second"
    assert run_nets("--set", "development", "--library", "hd", "--out", str(first)) == 0
    assert run_nets("--set", "development", "--library", "hd", "--out", str(second)) == 0
    assert run_nets("--set", "development", "--library", "hd", "--out", str(second)) == 0
    names = sorted(path.name for path in first.iterdir())
    assert names == ["development_hd.spef", "development_hd.v"]
    assert sorted(path.name for path in second.iterdir()) == names
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes()


@pytest.mark.parametrize("set_name, library", COMMITTED)
def test_committed_files_are_what_the_command_writes(tmp_path, capsys, set_name, library):
    seed = ["--seed", UNSEEN_SEED] if set_name == "unseen" else []
    assert run_nets("--set", set_name, "--library", library, "--out", str(tmp_path), *seed) == 0
    for suffix in (".spef", ".v"):
        name = f"{set_name}_{library}{suffix}"
        assert (CASES / name).read_text() == (tmp_path / name).read_text(), name


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_unseen_set_records_its_seed(library):
    first = (CASES / f"unseen_{library}.spef").read_text().splitlines()
    assert any(f"faceff nets --set unseen --library {library} --seed {UNSEEN_SEED}" in line
               for line in first[:12])


def test_every_sample_cell_drives_an_unseen_net():
    from faceff.library import build
    from faceff.nets import spef
    for library in ("hd", "hdll"):
        drivers = {net.cells[net.driver.split(":")[0]].rsplit("__", 1)[1]
                   for net in spef.read_spef(CASES / f"unseen_{library}.spef")}
        assert drivers == set(build.SAMPLE), library


def test_far_end_command_prints_the_estimate(tmp_path, capsys):
    assert run_nets("--set", "far_end", "--library", "hdll", "--out", str(tmp_path)) == 0
    out = capsys.readouterr().out
    assert out.count("least shift") == 2 and "times the gate bound" in out


@pytest.mark.parametrize("words, message", [
    (["--set", "unseen", "--library", "hd"], "needs --seed"),
    (["--set", "unseen", "--library", "hd", "--seed", "1"], "development set"),
    (["--set", "far_end", "--library", "hd", "--seed", "3"], "takes no --seed"),
    (["--set", "development", "--library", "hd", "--seed", "0x1g"], "not an integer"),
    (["--set", "development", "--library", "hd", "--seed", "-1"], "negative"),
    (["--set", "development", "--library", "nokit"], "unknown library 'nokit'"),
    (["--set", "development", "--library", "hd", "--library", "hd"], "more than once"),
    (["--set", "development", "--liberty", "x.lib"], "exactly one --library"),
])
def test_command_refusals(tmp_path, capsys, words, message):
    assert run_nets(*words, "--out", str(tmp_path / "out")) == 2
    error = capsys.readouterr().err
    assert error.startswith("faceff: ") and message in error
    assert not (tmp_path / "out").exists()


def test_out_naming_a_file_is_refused(tmp_path, capsys):
    path = tmp_path / "file"
    path.write_text("")
    assert run_nets("--set", "development", "--library", "hd", "--out", str(path)) == 2
    assert "is a file" in capsys.readouterr().err


def test_seed_is_read_in_hexadecimal(tmp_path, capsys):
    assert run_nets("--set", "development", "--library", "hd", "--seed", "0x10",
                    "--out", str(tmp_path)) == 0
    assert "--seed 16" in (tmp_path / "development_hd.v").read_text().splitlines()[0]


# -----------------------------------------------------------------------------
# OpenSTA reads the Verilog, SPEF and Liberty together
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("set_name, library", COMMITTED)
def test_opensta_reads_every_set_without_warning(tmp_path, designs, set_name, library):
    design = designs[set_name, library]
    with files.Outputs() as outputs:
        spef, verilog = generate.write_set(design, tmp_path, outputs)
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {generate.default_liberty(library)}\n"
        f"read_verilog {verilog}\n"
        f"link_design {design.name}\n"
        f"read_spef {spef}\n"
        "report_parasitic_annotation -report_unannotated\n"
        + "".join(f"report_net -digits 6 {net.name}\n" for net in design.nets)
        + "exit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"warning|error", log, re.I), log
    assert "Found 0 partially unannotated drivers." in log

    # every generated net annotated, with its wire capacitance
    unannotated = set(log.split("Found 0 partially")[0].split()[3:])
    wire = re.findall(r"Wire capacitance: (\S+)", log)
    for net, text in zip(design.nets, wire, strict=True):
        instance, pin = net.driver.split(":")
        assert f"{instance}/{pin}" not in unannotated
        # a range (least-greatest) is printed when rise and fall differ
        for picofarads in text.split("-"):
            assert float(picofarads) * 1e-12 == pytest.approx(net.total_capacitance(), abs=1e-18)


def test_nets_command_writes_no_file_when_a_library_fails(tmp_path, monkeypatch, capsys):
    # the hdll Verilog fails after the hd files are staged, so neither set may change
    (tmp_path / "development_hd.spef").write_text("old\n")
    real = generate.verilog_text

    def failing(design):
        if design.library == "hdll":
            raise NetError("made-up failure of the hdll Verilog")
        return real(design)

    monkeypatch.setattr(generate, "verilog_text", failing)
    assert cli.main(["nets", "--set", "development", "--out", str(tmp_path)]) == 2
    assert "made-up failure" in capsys.readouterr().err
    assert (tmp_path / "development_hd.spef").read_text() == "old\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["development_hd.spef"]
