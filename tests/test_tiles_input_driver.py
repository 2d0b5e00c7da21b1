"""Input driver tile layout"""

import pytest

from tile_checks import NSDM, PSDM, drawn_once, gate_widths, load, schematic_widths
from uplatile.pla import tiles as schematics


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    return drawn_once(schematics.name("input_driver"), tmp_path_factory)


# Drawn tile

def test_gates_are_as_wide_as_the_schematic(tile):
    name, path, _ = tile
    layout, cell = load(path)
    for implant, model in ((NSDM, schematics.NFET), (PSDM, schematics.PFET)):
        drawn, wanted = gate_widths(layout, cell, implant), schematic_widths(name, model)
        print(f"{name}: {model} gates {drawn} nm, schematic {wanted} nm")
        assert sorted(drawn) == sorted(wanted)
