# =============================================================================
# tests/test_netlist.py  kit netlists and the CDL conversion
# =============================================================================
import re

import pytest

from faceff.library import kits, netlist
from faceff.errors import KitError


def _cdl_ports(library, cell):
    source = kits.kit(library)
    text = kits.read_text(source.netlist)
    line = re.search(rf"^\.SUBCKT\s+{source.full_name(cell)}\s(.*)$", text, re.M | re.I)
    return line.group(1).split()


def _sizes(text):
    return sorted((device.model,
                   round(netlist.spice_number(device.parameters["w"]), 6),
                   round(netlist.spice_number(device.parameters["l"]), 6))
                  for device in netlist.devices(text))


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_a21oi_converts_to_six_fet_instances(library):
    text = netlist.subckt_text(library, "a21oi_1")
    devices = netlist.devices(text)
    assert len(devices) == 6
    assert all(device.name.startswith("XM") for device in devices)
    assert all(device.model.startswith("sky130_fd_pr__") for device in devices)
    assert not re.search(r"\b(topography|area|perim)=", text)
    assert "*" not in text and "\n+" not in text
    assert all({"m", "w", "l", "mult", "sa", "sb", "sd"} <= set(device.parameters)
               for device in devices)
    assert netlist.ports(library, "a21oi_1") == _cdl_ports(library, "a21oi_1")


@pytest.mark.parametrize("library", ["hd", "hdll"])
def test_sizes_stay_in_kit_microns(library):
    devices = netlist.devices(netlist.subckt_text(library, "inv_1"))
    assert {device.parameters["w"] for device in devices} <= {"0.65", "1.0"}


def test_hd_cdl_form_has_the_spice_form_devices():
    assert _sizes(netlist.subckt_text("hd", "a21oi_1")) == \
        _sizes(netlist.spice_form_text("hd", "a21oi_1"))


def test_hd_spice_form_is_the_kit_text():
    text = netlist.spice_form_text("hd", "a21oi_1")
    assert text.startswith(".subckt sky130_fd_sc_hd__a21oi_1 ")
    assert text.rstrip().endswith(".ends")
    assert text.rstrip() in kits.read_text(kits.kit("hd").spice)
    assert "w=650000u" in text


def test_hdll_has_no_spice_form():
    with pytest.raises(KitError, match="hdll ships no SPICE form"):
        netlist.spice_form_text("hdll", "inv_1")


def test_ports_follow_the_subckt_line():
    assert netlist.ports("hd", "ebufn_2") == ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]


def test_cell_missing_from_netlist_is_named():
    with pytest.raises(KitError, match="notacell_1"):
        netlist.subckt_text("hdll", "notacell_1")
    with pytest.raises(KitError, match="notacell_1"):
        netlist.subckt_text("hd", "notacell_1")


def test_unconvertible_device_line_is_named():
    block = ".SUBCKT odd A Y\nR1 A Y 1k\n.ENDS odd\n"
    with pytest.raises(KitError, match="R1 A Y 1k"):
        netlist.convert_cdl(block)
    block = ".SUBCKT odd A Y VNB\nMN1 Y A VNB VNB nfet_01v8 w=0.42 oops\n.ENDS odd\n"
    with pytest.raises(KitError, match="MN1 Y A VNB"):
        netlist.convert_cdl(block)


def test_continuation_lines_are_joined():
    block = (".SUBCKT odd A Y VNB\n*.PININFO A:I Y:O\n"
             "MN1 Y A VNB VNB nfet_01v8 m=1 w=0.42\n+ l=0.15 area=0.063\n.ENDS odd\n")
    assert netlist.convert_cdl(block) == (
        ".subckt odd A Y VNB\n"
        "XMN1 Y A VNB VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15\n.ends\n")


def test_write_subckt_places_the_file(tmp_path):
    path = netlist.write_subckt("hdll", "nand2_1", tmp_path)
    assert path == tmp_path / "sky130_fd_sc_hdll__nand2_1.spice"
    assert path.read_text() == netlist.subckt_text("hdll", "nand2_1")
    shipped = netlist.write_subckt("hd", "nand2_1", tmp_path / "spice", source="spice")
    assert shipped.read_text() == netlist.spice_form_text("hd", "nand2_1")
    assert sorted(item.name for item in tmp_path.rglob("*")) == [
        "sky130_fd_sc_hd__nand2_1.spice", "sky130_fd_sc_hdll__nand2_1.spice", "spice"]
    with pytest.raises(KitError, match="unknown netlist source"):
        netlist.write_subckt("hd", "nand2_1", tmp_path, source="nokit")
