"""Delay-chain tile layouts"""

import klayout.db as db
import pytest

from tile_checks import METALS, NSDM, PSDM, drawn_once, gate_widths, load, outline, region, schematic_widths
from uplatile.pla import tiles as schematics

KINDS = ("delay_stage", "delay_and")

# Chains that abut, left tile first
CHAINS = (("delay_stage", "delay_stage"), ("delay_stage", "delay_and"))

MET1 = METALS["met1"][0]


# Helpers

def abutted(left, right):
    """Met1 of two tiles placed side by side, merged, and the pair's width, in nm."""
    metal = db.Region()
    offset = 0
    for path in (left, right):
        layout, cell = load(path)
        metal += region(layout, cell, MET1).moved(offset, 0)
        offset += outline(layout, cell).width()
    return metal.merged(), offset


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    return {kind: drawn_once(schematics.name(kind), tmp_path_factory) for kind in KINDS}


# Drawn tiles

@pytest.mark.parametrize("kind", KINDS)
def test_gates_are_as_wide_as_the_schematic(tiles, kind):
    name, path, _ = tiles[kind]
    layout, cell = load(path)
    for implant, model in ((NSDM, schematics.NFET), (PSDM, schematics.PFET)):
        drawn, wanted = gate_widths(layout, cell, implant), schematic_widths(name, model)
        print(f"{name}: {model} gates {drawn} nm, schematic {wanted} nm")
        assert sorted(drawn) == sorted(wanted)


@pytest.mark.parametrize("left,right", CHAINS)
def test_chain_shares_clk_and_joins_y_to_a(tiles, left, right):
    metal, width = abutted(tiles[left][1], tiles[right][1])
    print(f"{left} then {right}: {width} nm of met1 tracks")
    for y, what in ((2040, "CLK"), (120, "VGND"), (2600, "VPWR")):
        track = [polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(db.Point(0, y))]
        print(f"  {what} at y {y} nm spans {track}")
        assert track and track[0].left == 0 and track[0].right == width
    junction = outline(*load(tiles[left][1])).width()
    joined = [polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(db.Point(junction, 680))]
    print(f"  Y meets A at x {junction} nm: {joined}")
    assert joined and joined[0].left < junction < joined[0].right
