"""View writer tests"""

import re

import pytest

from uplatile import views

CELLS = ["uplatile__tap_1", "uplatile__fill_1", "uplatile__decap_4", "uplatile__conb_1", "uplatile__inv_2"]


def lef_pins(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


@pytest.mark.parametrize("name", CELLS)
def test_lef_pins_follow_the_schematic(name):
    print(f"comparing the LEF pin order of {name} with its .subckt line")
    text = (views.ROOT / "views" / "lef" / f"{name}.lef").read_text()
    assert lef_pins(text) == views.schematic(name).ports


def test_inv_2_gate_area_by_hand():
    print("comparing the ANTENNAGATEAREA of inv_2 with a hand calculation")

    # Two nfet fingers of 0.65 um and two pfet fingers of 1.0 um, all 0.15 um long.
    by_hand = 2 * 0.65 * 0.15 + 2 * 1.0 * 0.15
    assert views.schematic("uplatile__inv_2").gate_area("A") == pytest.approx(by_hand, abs=1e-9)
    text = (views.ROOT / "views" / "lef" / "uplatile__inv_2.lef").read_text()
    assert re.search(r"PIN A\n.*?ANTENNAGATEAREA ([0-9.]+) ;", text, re.S)[1] == "0.495"


def test_conb_outputs_are_outputs():
    print("checking the directions read from the conb_1 schematic")
    directions = views.schematic("uplatile__conb_1").directions()
    assert directions["HI"] == directions["LO"] == "OUTPUT"
    assert directions["VPWR"] == "INOUT"


def test_generated_views_name_their_generator():
    print("checking the header of every committed view")
    for folder, suffix in (("lef", ".lef"), ("cdl", ".cdl"), ("verilog", ".v")):
        for name in CELLS:
            first = (views.ROOT / "views" / folder / f"{name}{suffix}").read_text().splitlines()[0]
            assert views.GENERATOR in first, f"{folder}/{name}{suffix}"


def test_two_subcircuits_refused(tmp_path):
    print("reading a schematic with two subcircuits")
    path = tmp_path / "two.spice"
    path.write_text(".subckt a X\n.ends a\n.subckt b Y\n.ends b\n")
    with pytest.raises(ValueError, match="one .subckt"):
        views.Schematic(path)


def test_garbled_line_refused(tmp_path):
    print("reading a schematic with a line that is no device")
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt a X VGND\nR1 X VGND 1k\n.ends a\n")
    with pytest.raises(ValueError, match="unexpected line"):
        views.Schematic(path)


def test_missing_schematic_refused(tmp_path):
    print("reading a schematic that does not exist")
    with pytest.raises(FileNotFoundError):
        views.Schematic(tmp_path / "none.spice")
