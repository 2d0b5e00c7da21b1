"""Datasheet tests"""

import copy
import json
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from uplatile import datasheets, template, tiles
from uplatile.layers import LAYER
from uplatile.pla import layout as macro_layout
from uplatile.pla import netlist
from uplatile.tiles import floorplan

LEAKAGE = {"generator": "python -m uplatile.leakage", "commit": "0000000", "dirty": False, "floor_w": 1e-15,
           "corners": [{"corner": corner, "rows": [
               {"cell": "uplatile__inv_2", "kit": "sky130_fd_sc_hd__inv_2", "when": "!A", "ours_w": 4e-13, "kit_w": 5e-13, "liberty_w": 5.5e-13, "ratio": 0.8},
               {"cell": "uplatile__inv_2", "kit": "sky130_fd_sc_hd__inv_2", "when": "A", "ours_w": 5e-12, "kit_w": 5e-12, "liberty_w": 7.9e-12, "ratio": 1.0}]}
               for corner in ("tt", "ss")]}


@pytest.fixture
def leakage_file(tmp_path, monkeypatch):
    path = tmp_path / "leakage.json"
    path.write_text(json.dumps(LEAKAGE))
    monkeypatch.setattr(datasheets, "LEAKAGE", path)
    return path


def test_inv_2_page(leakage_file):
    print("writing the inv_2 datasheet from the committed Liberty and made-up leakage rows")
    text = datasheets.page("uplatile__inv_2", datasheets.libraries(), datasheets.leakage_rows(),
                           datasheets.kit_areas(), "0000000", False)

    # Three sites of 0.46 um by 4.08 um, and the kit's 1.38 um by 2.72 um
    assert "| uplatile__inv_2 | 3 | 5.6304 |" in text
    assert "| sky130_fd_sc_hd__inv_2 | | 3.7536 |" in text

    # 0.4 pW ours beside 0.5 pW of the kit
    assert "| tt | !A | 0.4 | 0.5 | 0.55 | 0.80 |" in text
    assert "| A to Y | tt |" in text and "| A to Y | ss |" in text

    # Picture after the first paragraph
    assert "drives Y with the complement of A.\n\n## Layout\n\n![uplatile__inv_2 layout](../images/uplatile__inv_2.png)\n" in text
    assert "`python -m uplatile.pictures` draws it" in text


def test_missing_picture_fails(leakage_file, tmp_path, monkeypatch):
    print("writing the inv_2 datasheet with no picture in the images folder")
    monkeypatch.setattr(datasheets, "IMAGES", tmp_path / "images")
    with pytest.raises(datasheets.DatasheetError, match="uplatile__inv_2.png: no such file"):
        datasheets.page("uplatile__inv_2", datasheets.libraries(), datasheets.leakage_rows(),
                        datasheets.kit_areas(), "0000000", False)


def test_missing_leakage_result_fails(tmp_path, monkeypatch):
    print("reading a leakage result that is not there")
    monkeypatch.setattr(datasheets, "LEAKAGE", tmp_path / "none.json")
    with pytest.raises(datasheets.DatasheetError, match="no such file"):
        datasheets.leakage_rows()


def test_cell_without_leakage_rows_fails(leakage_file):
    print("writing a datasheet for a cell that the leakage result leaves out")
    with pytest.raises(datasheets.DatasheetError, match="no rows for uplatile__conb_1"):
        datasheets.page("uplatile__conb_1", datasheets.libraries(), datasheets.leakage_rows(),
                        datasheets.kit_areas(), "0000000", False)


def test_missing_kit_lef_fails(monkeypatch):
    print("reading kit areas with PDK_ROOT pointing nowhere")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(datasheets.DatasheetError, match="no such file"):
        datasheets.kit_areas()


def test_row_page_gives_each_arc_once(tmp_path, monkeypatch):
    print("writing the nand2b_1 datasheet, whose output has two arcs")
    rows = {"generator": LEAKAGE["generator"], "commit": "0000000", "dirty": False, "floor_w": 1e-15,
            "corners": [{"corner": corner, "rows": [
                {"cell": "uplatile__nand2b_1", "kit": "sky130_fd_sc_hd__nand2b_1", "when": "", "ours_w": 1e-12, "kit_w": 1e-12,
                 "liberty_w": 1e-12, "ratio": 1.0}]} for corner in ("tt", "ss")]}
    path = tmp_path / "leakage.json"
    path.write_text(json.dumps(rows))
    monkeypatch.setattr(datasheets, "LEAKAGE", path)
    text = datasheets.page("uplatile__nand2b_1", datasheets.libraries(), datasheets.leakage_rows(),
                           datasheets.kit_areas(), "0000000", False)
    for arc in ("A_N to Y", "B to Y"):
        for corner in ("tt", "ss"):
            assert text.count(f"| {arc} | {corner} |") == 1


# PLA logic tiles: kit cell, sites, width and the middle of the grid in ps and fF
TILES = {
    "uplatile_pla__input_driver": ("sky130_fd_sc_hd__dlxbn_1", 12, "5.52", "100 ps", "8 fF", "LIT_T", "D"),
    "uplatile_pla__output_inverter_1": ("sky130_fd_sc_hd__inv_1", 4, "1.84", "130 ps", "5 fF", "Y", "A"),
    "uplatile_pla__clock_driver_3": ("sky130_fd_sc_hd__buf_4", 7, "3.22", "100 ps", "17 fF", "Y", "A"),
    "uplatile_pla__delay_stage": ("sky130_fd_sc_hd__and2_1", 6, "2.76", "80 ps", "3.2 fF", "Y", "A"),
    "uplatile_pla__delay_and": ("sky130_fd_sc_hd__and2_2", 7, "3.22", "80 ps", "11 fF", "Y", "A"),
}
CELL = "uplatile_pla__delay_stage"
LATCH = "uplatile_pla__input_driver"


@pytest.fixture(scope="module")
def read():
    return datasheets.libraries()


@pytest.fixture(scope="module")
def kit():
    return datasheets.kit_sizes()


def liberty_cell(libraries, corner, name):
    return libraries[corner][1].one("cell", name)


def timing(cell, pin, related, kind):
    return next(group for group in cell.one("pin", pin).find("timing")
                if group.attributes["related_pin"] == related and group.attributes.get("timing_type") == kind)


@pytest.mark.parametrize("name", list(TILES))
def test_tile_page(read, kit, name):
    print(f"writing the datasheet of {name} from the committed Liberty and build/gds")
    kit_cell, sites, width, slew, load, output, related = TILES[name]
    text = datasheets.tile_page(name, read, kit, "0000000", False)

    # Sites from the 2.72 um height, beside the kit cell
    area = liberty_cell(read, "tt", name).number("area")
    assert f"| {name} | {sites} | {width} | 2.72 | {area:.4f} |" in text
    kit_width, kit_height = kit[kit_cell]
    assert f"| {kit_cell} | | {kit_width:.2f} | {kit_height:.2f} | {kit_width * kit_height:.4f} |" in text

    # Delay at the middle of the tile's grid, not at the row cells' point
    assert f"an input slew of {slew} and a load of {load}" in text
    for corner in ("tt", "ss"):
        table = timing(liberty_cell(read, corner, name), output, related, "combinational").one("cell_rise").table()[2]
        assert f"| {related} to {output} | {corner} | {table[2][2] * 1000:.1f} |" in text

    # A part of the macro, supplied by VPWR and VGND only
    assert "not a cell for synthesis" in text and "cell not to use" in text
    assert "| VPWR | power |" in text and "| VGND | ground |" in text
    assert "| VPB |" not in text and "| VNB |" not in text
    assert f"![{name} layout](../images/{name}.png)" in text
    assert "gives no leakage ratio to the kit" in text and "sky130_fd_sc_hd in the macro's own study" in text


def test_latch_page(read, kit):
    print(f"writing the datasheet of {LATCH}, a latch with setup, hold and pulse width")
    text = datasheets.tile_page(LATCH, read, kit, "0000000", False)
    assert "The latch is transparent while CLK is low, so LIT_T = D and LIT_C = !D. While CLK is high it holds" in text
    assert "| CLK falling to LIT_T | tt |" in text

    # Constraints at the middle of the 3 by 3 grid, at each corner
    assert "bisection search on the extracted netlist" in text and "30% short of it" in text
    cells = [liberty_cell(read, corner, LATCH) for corner in ("tt", "ss")]
    for row, kind, constraint in (("Setup of D rising before CLK rises", "setup_rising", "rise_constraint"),
                                  ("Hold of D falling after CLK rises", "hold_rising", "fall_constraint")):
        values = [timing(cell, "D", "CLK", kind).one(constraint).table()[2][1][1] for cell in cells]
        assert f"| {row} | {values[0] * 1000:.1f} | {values[1] * 1000:.1f} |" in text
    assert "| Minimum CLK low width |" in text
    assert "| !D&!CLK&!LIT_T |" in text


def test_missing_liberty_cell_fails(read, kit):
    print(f"writing the datasheet of {CELL} from an ss Liberty without it")
    changed = copy.deepcopy(read)
    library = changed["ss"][1]
    library.groups = [group for group in library.groups if group.names != [CELL]]
    with pytest.raises(datasheets.DatasheetError, match=f"uplatile__ss_100C_1v60.lib: no cell {CELL}"):
        datasheets.tile_page(CELL, changed, kit, "0000000", False)


def test_garbled_delay_table_fails(read, kit):
    print(f"writing the datasheet of {CELL} with a word in a delay table")
    changed = copy.deepcopy(read)
    table = timing(liberty_cell(changed, "tt", CELL), "Y", "A", "combinational").one("cell_rise")
    table.complex["values"][2] = "0.1, 0.2, fast, 0.4, 0.5"
    with pytest.raises(datasheets.reader.LibertyError, match="fast' is not a number"):
        datasheets.tile_page(CELL, changed, kit, "0000000", False)


def test_short_delay_table_fails(read, kit):
    print(f"writing the datasheet of {CELL} with a delay table one row short")
    changed = copy.deepcopy(read)
    table = timing(liberty_cell(changed, "ss", CELL), "Y", "CLK", "combinational").one("fall_transition")
    table.complex["values"] = table.complex["values"][:-1]
    with pytest.raises(datasheets.reader.LibertyError, match="values do not fit the indices"):
        datasheets.tile_page(CELL, changed, kit, "0000000", False)


def test_table_on_another_grid_fails(read, kit):
    print(f"writing the datasheet of {CELL} with one delay table on other loads")
    changed = copy.deepcopy(read)
    table = timing(liberty_cell(changed, "tt", CELL), "Y", "A", "combinational").one("cell_fall")
    table.complex["index_2"] = ["0.001, 0.0018, 0.0032, 0.0056, 0.02"]
    with pytest.raises(datasheets.DatasheetError, match="take 2 different grids"):
        datasheets.tile_page(CELL, changed, kit, "0000000", False)


def test_grid_unlike_the_tiles_grid_fails(read, kit, monkeypatch):
    print(f"writing the datasheet of {CELL} with uplatile.tiles.GRIDS giving other loads")
    grids = copy.deepcopy(datasheets.tiles.GRIDS)
    grids[CELL]["loads_pf"] = (0.001, 0.0018, 0.0032, 0.0056, 0.02)
    monkeypatch.setattr(datasheets.tiles, "GRIDS", grids)
    with pytest.raises(datasheets.DatasheetError, match="not the grid of uplatile.tiles.GRIDS"):
        datasheets.tile_page(CELL, read, kit, "0000000", False)


def test_latch_without_setup_fails(read, kit):
    print(f"writing the datasheet of {LATCH} with no setup table on D")
    changed = copy.deepcopy(read)
    pin = liberty_cell(changed, "tt", LATCH).one("pin", "D")
    pin.groups = [group for group in pin.groups if group.attributes.get("timing_type") != "setup_rising"]
    with pytest.raises(datasheets.DatasheetError, match="has a latch but no setup table"):
        datasheets.tile_page(LATCH, changed, kit, "0000000", False)


def test_garbled_pulse_width_fails(read, kit):
    print(f"writing the datasheet of {LATCH} with a pulse width table of two values for three slews")
    changed = copy.deepcopy(read)
    table = timing(liberty_cell(changed, "ss", LATCH), "CLK", "CLK", "min_pulse_width").one("fall_constraint")
    table.complex["values"] = ["0.2, 0.3"]
    with pytest.raises(datasheets.DatasheetError, match="values do not fit the indices"):
        datasheets.tile_page(LATCH, changed, kit, "0000000", False)


def test_missing_leakage_state_fails(read, kit):
    print(f"writing the datasheet of {CELL} with the ss Liberty missing the leakage of A&CLK")
    changed = copy.deepcopy(read)
    cell = liberty_cell(changed, "ss", CELL)
    cell.groups = [group for group in cell.groups if group.attributes.get("when") != "A&CLK"]
    with pytest.raises(datasheets.DatasheetError, match="has no leakage for A&CLK"):
        datasheets.tile_page(CELL, changed, kit, "0000000", False)


def test_unknown_leakage_unit_fails(read, kit):
    print(f"writing the datasheet of {CELL} with a leakage unit that is no power")
    changed = copy.deepcopy(read)
    changed["tt"][1].attributes["leakage_power_unit"] = "1nJ"
    with pytest.raises(datasheets.DatasheetError, match="leakage_power_unit '1nJ' is not a power"):
        datasheets.tile_page(CELL, changed, kit, "0000000", False)


def test_kit_cell_missing_from_lef_fails(read, kit):
    print(f"writing the datasheet of {CELL} with sky130_fd_sc_hd__and2_1 missing from the kit's sizes")
    sizes = {name: size for name, size in kit.items() if name != "sky130_fd_sc_hd__and2_1"}
    with pytest.raises(datasheets.DatasheetError, match="no MACRO sky130_fd_sc_hd__and2_1"):
        datasheets.tile_page(CELL, read, sizes, "0000000", False)


def test_missing_tile_gds_fails(read, kit, tmp_path, monkeypatch):
    print(f"writing the datasheet of {CELL} with an empty GDS folder")
    monkeypatch.setattr(datasheets, "GDS", tmp_path)
    with pytest.raises(datasheets.pictures.PictureError, match=f"{CELL}.gds: no such file"):
        datasheets.tile_page(CELL, read, kit, "0000000", False)


def outline_gds(folder, width):
    """A GDS of the tile that draws only its boundary, width by 2.72 um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, width, 2.72))
    layout.write(str(folder / f"{CELL}.gds"))


@pytest.mark.parametrize("off, fails", [(1.1e-4, True), (-1.1e-4, True), (0.9e-4, False), (-0.9e-4, False)])
def test_area_against_outline(read, kit, off, fails):
    print(f"writing the datasheet of {CELL} with the ss Liberty's area {off:+g} um2 from its outline")
    changed = copy.deepcopy(read)
    cell = liberty_cell(changed, "ss", CELL)
    cell.attributes["area"] = f"{2.76 * 2.72 + off:.6f}"
    if fails:
        with pytest.raises(datasheets.DatasheetError, match="but its boundary in"):
            datasheets.tile_page(CELL, changed, kit, "0000000", False)
    else:
        assert "| uplatile_pla__delay_stage | 6 | 2.76 | 2.72 |" in datasheets.tile_page(CELL, changed, kit, "0000000", False)


def test_width_off_the_sites_fails(read, kit, tmp_path, monkeypatch):
    print(f"writing the datasheet of {CELL} from a boundary 2.78 um wide")
    outline_gds(tmp_path, 2.78)
    monkeypatch.setattr(datasheets, "GDS", tmp_path)
    changed = copy.deepcopy(read)
    for corner in ("tt", "ss"):
        liberty_cell(changed, corner, CELL).attributes["area"] = f"{2.78 * 2.72:.6f}"
    with pytest.raises(datasheets.DatasheetError, match="2.78 um wide, not a whole number of 0.46 um sites"):
        datasheets.tile_page(CELL, changed, kit, "0000000", False)


# PLA plane tiles

CASES = Path(__file__).resolve().parent / "cases" / "datasheets"
CROSSPOINT = "uplatile_pla__and_present"
TAP = "uplatile_pla__tap_2"
TAP_LANES = "uplatile_pla__tap_2_lanes"

# Draw in a child process, because gdsfactory draws a tile of one name once in a process and the tile tests draw
# these tiles too.
PLANE_SCRIPT = """
import dataclasses, json
from uplatile import datasheets, tiles
drawn = {name: dataclasses.asdict(datasheets.draw(generator)) for name, generator in tiles.PLANE.items()}
print(json.dumps({"drawn": drawn, "page": datasheets.plane_page("0000000", False)}))
"""


@pytest.fixture(scope="module")
def plane():
    print("drawing the plane tiles and writing their page in a child process")
    run = subprocess.run([sys.executable, "-c", PLANE_SCRIPT], cwd=datasheets.ROOT, capture_output=True, text=True)
    if run.returncode:
        pytest.fail(f"the child process stopped: {run.stderr.strip()}")
    found = json.loads(run.stdout.splitlines()[-1])
    return {name: datasheets.Drawn(**record) for name, record in found["drawn"].items()}, found["page"]


@pytest.fixture(scope="module")
def plane_page(plane):
    return plane[1]


@pytest.fixture
def drawn(plane):
    """A copy of what the generators draw, by tile, which a test may change."""
    return copy.deepcopy(plane[0])


def section(text, name):
    """The section of one tile, from its heading to the next."""
    start = text.index(f"\n## {name}\n")
    end = text.find("\n## ", start + 1)
    return text[start:end if end >= 0 else len(text)]


def schematic_devices(name):
    """{(model, W, L): count} read from the tile's schematic, each device line as uplatile.pla.tiles writes it."""
    found = Counter()
    for line in (datasheets.ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found[(words[5], float(values["w"]), float(values["l"]))] += 1
    return found


def test_plane_page_lists_every_tile(plane):
    tiles_drawn, page = plane
    headings = [line[3:] for line in page.splitlines() if line.startswith("## uplatile_pla__")]
    print(f"sections: {', '.join(headings)}")
    assert headings == list(tiles.PLANE) == list(tiles_drawn)
    site = template.load().site_width
    for name, tile in tiles_drawn.items():
        print(f"checking {name} against its generator and schematic")
        text = section(page, name)
        assert f"![{name} layout](../images/{name}.png)" in text
        assert (datasheets.IMAGES / f"{name}.png").is_file()

        # Every shape of every port, from the generator
        for net, entry in tile.pins.items():
            for index, (layer, box) in enumerate(entry["shapes"]):
                head = f"| {net} | {layer} | {entry['direction'].lower()} |" if index == 0 else f"|  | {layer} |  |"
                assert f"{head} {datasheets.meeting(box, tile.width, tile.height)} |" in text
        rows = [line for line in text.split("### Ports")[1].split("###")[0].splitlines() if line.startswith("| ")]
        assert len(rows) - 1 == sum(len(entry["shapes"]) for entry in tile.pins.values())

        # Devices from the schematic, none for a wire tile
        if (datasheets.ROOT / "cells" / f"{name}.spice").is_file():
            devices = schematic_devices(name)
            for (model, width, length), count in devices.items():
                assert f"| {model} | {width:g} | {length:g} | {count} |" in text
            if not devices:
                assert "holds no device" in text
        else:
            assert "None. The tile has no schematic." in text

        # Size from the generator's outline
        sites = round(tile.width / site)
        assert f"| {sites} | {tile.width:.2f} | {tile.height:.2f} | {tile.width * tile.height:.4f} |" in text
        assert f"| {name} | {sites} | {tile.width:.2f} | {tile.height:.2f} |" in page


def test_plane_page_opening(plane_page):
    print("reading the opening of the plane tiles' page")
    assert plane_page.startswith("<!-- Generated by python -m uplatile.datasheets on commit 0000000 from cells, build/gds")
    width = floorplan.COLUMN_SITES * template.load().site_width
    assert f"is {floorplan.COLUMN_SITES} sites ({width:g} um) wide" in plane_page
    assert "by abutment and draws no routing between them" in plane_page
    assert "signed off in the macro, not alone" in plane_page
    assert "no Liberty, no Verilog and no timing" in plane_page
    assert "described by their CDL and their place in the macro" in plane_page


def test_plane_page_variants(plane):
    tiles_drawn, page = plane
    print("reading the tiles that the first macro makes")
    text = page.split("## Tiles that each macro makes")[1]
    rows = [line.split(" | ") for line in text.splitlines() if line.startswith("| uplatile_pla__") and "<sites>" not in line]
    print(f"variants: {', '.join(row[0][2:] for row in rows)}")
    assert rows
    site = template.load().site_width
    turn = round(tiles_drawn["uplatile_pla__clock_turn"].width / site)
    for name, sites, width, _, copies in (row[:5] for row in rows):
        name, sites = name[2:], int(sites)
        assert name in (macro_layout.tap(sites, False), macro_layout.tap(sites, True), macro_layout.clock_return(sites))
        assert float(width) == pytest.approx(sites * site)
        assert int(copies.rstrip(" |")) >= 1
        if name == macro_layout.clock_return(sites):
            enters = (sites - turn) * site + floorplan.CLOCK_TURN_X
            assert f"| CLK_OR | met2 | inout | the top edge, centred at x {enters:g}, " in text
            assert f"the bottom edge, centred at x {floorplan.PRECHARGE_ROW_CLOCK_X:g}, " in text


def test_plane_tile_without_purpose_fails(drawn):
    print("writing the section of a tile that the page gives no purpose")
    with pytest.raises(datasheets.DatasheetError, match="uplatile_pla__nokit: uplatile.datasheets gives no purpose"):
        datasheets.plane_section("uplatile_pla__nokit", drawn[TAP], set())


@pytest.mark.parametrize("name, fails", [(CROSSPOINT, True), (TAP, False)])
def test_missing_plane_schematic(drawn, tmp_path, monkeypatch, name, fails):
    print(f"writing the section of {name} with an empty cells folder")
    monkeypatch.setattr(datasheets, "CELLS", tmp_path)
    if fails:
        with pytest.raises(datasheets.DatasheetError, match=f"{name}.spice: no such file"):
            datasheets.plane_section(name, drawn[name], set())
    else:
        lines, row = datasheets.plane_section(name, drawn[name], set())
        assert "None. The tile has no schematic." in lines and row[3] == 0


@pytest.mark.parametrize("case, message", [("no_width", "device XN0 is not a transistor with four nets, a W and an L"),
                                           ("stray_line", "unexpected line 'R0 PROD FOOT 1k'")])
def test_garbled_plane_schematic_fails(drawn, monkeypatch, case, message):
    print(f"writing the section of {CROSSPOINT} from the schematic of tests/cases/datasheets/{case}")
    monkeypatch.setattr(datasheets, "CELLS", CASES / case)
    with pytest.raises(datasheets.DatasheetError, match=message):
        datasheets.plane_section(CROSSPOINT, drawn[CROSSPOINT], set())


def test_schematic_port_not_drawn_fails(drawn):
    name = "uplatile_pla__precharge_column"
    print(f"writing the section of {name} with LINE left out of its pins")
    del drawn[name].pins["LINE"]
    with pytest.raises(datasheets.DatasheetError, match=f"{name}: port LINE of cells/{name}.spice is not drawn"):
        datasheets.plane_section(name, drawn[name], set())


@pytest.mark.parametrize("inner, fails", [({"SUM_N"}, False), (set(), True)])
def test_undrawn_inner_port(drawn, inner, fails):
    name = "uplatile_pla__or_keeper"
    print(f"writing the section of {name}, whose SUM_N is not drawn, with inner ports {sorted(inner)}")
    if fails:
        with pytest.raises(datasheets.DatasheetError, match=f"port SUM_N of cells/{name}.spice is not drawn"):
            datasheets.plane_section(name, drawn[name], inner)
    else:
        lines, _ = datasheets.plane_section(name, drawn[name], inner)
        assert any(line.startswith("SUM_N is a port of the schematic only.") for line in lines)


def test_generator_port_missing_from_gds_fails(drawn):
    print(f"writing the section of {TAP} with a port in its pins that build/gds does not draw")
    tile = drawn[TAP]
    tile.pins["EXTRA"] = {"direction": "INOUT", "use": "SIGNAL", "shapes": [("met1", (0, 1.26, tile.width, 1.46))]}
    with pytest.raises(datasheets.DatasheetError, match=f"port EXTRA of {TAP} is not drawn on met1"):
        datasheets.plane_section(TAP, tile, set())


def gds_folder(tmp_path, name, change):
    """A copy of the tile's GDS in tmp_path, changed by change(layout, cell)."""
    layout = db.Layout()
    layout.read(str(datasheets.GDS / f"{name}.gds"))
    change(layout, layout.cell(name))
    layout.write(str(tmp_path / f"{name}.gds"))
    return tmp_path


def test_label_missing_from_gds_fails(drawn, tmp_path, monkeypatch):
    print(f"writing the section of {TAP_LANES} from a GDS without the label of LANE_LOW")

    def unlabel(layout, cell):
        shapes = cell.shapes(layout.find_layer(*LAYER.MET1_LABEL))
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text.string == "LANE_LOW"]:
            shapes.erase(shape)
    monkeypatch.setattr(datasheets, "GDS", gds_folder(tmp_path, TAP_LANES, unlabel))
    with pytest.raises(datasheets.DatasheetError, match=f"port LANE_LOW of {TAP_LANES} is not drawn on met1"):
        datasheets.plane_section(TAP_LANES, drawn[TAP_LANES], set())


def test_wire_tile_with_poly_fails(drawn, tmp_path, monkeypatch):
    print(f"writing the section of {TAP}, which has no schematic, from a GDS that draws poly")

    def add_poly(layout, cell):
        cell.shapes(layout.layer(*LAYER.POLY)).insert(db.DBox(0.3, 1.0, 0.45, 1.6))
    monkeypatch.setattr(datasheets, "GDS", gds_folder(tmp_path, TAP, add_poly))
    with pytest.raises(datasheets.DatasheetError, match=f"{TAP} draws poly, but uplatile.pla.tiles makes no schematic"):
        datasheets.plane_section(TAP, drawn[TAP], set())


@pytest.mark.parametrize("right, fails", [(0.92, False), (1.38, True)])
def test_outline_against_generator(drawn, tmp_path, monkeypatch, right, fails):
    print(f"writing the section of {TAP}, which its generator draws 0.92 um wide, from a boundary {right:g} um wide")

    def outline(layout, cell):
        shapes = cell.shapes(layout.find_layer(*LAYER.PR_BOUNDARY))
        shapes.clear()
        shapes.insert(db.DBox(0, 0, right, 2.72))
    monkeypatch.setattr(datasheets, "GDS", gds_folder(tmp_path, TAP, outline))
    if fails:
        with pytest.raises(datasheets.DatasheetError, match=f"{TAP} is {right:g} by 2.72 um, but its generator draws 0.92 by 2.72 um"):
            datasheets.plane_section(TAP, drawn[TAP], set())
    else:
        assert "| 2 | 0.92 | 2.72 | 2.5024 |" in datasheets.plane_section(TAP, drawn[TAP], set())[0]


def test_missing_plane_picture_fails(drawn, tmp_path, monkeypatch):
    print(f"writing the section of {TAP} with an empty images folder")
    monkeypatch.setattr(datasheets, "IMAGES", tmp_path)
    with pytest.raises(datasheets.DatasheetError, match=f"{TAP}.png: no such file"):
        datasheets.plane_section(TAP, drawn[TAP], set())


@pytest.mark.parametrize("shared_first", [True, False])
def test_inner_port_of_every_instance(shared_first):
    print(f"finding inner ports with the keeper whose SUM_N another tile meets placed {'first' if shared_first else 'last'}")
    keeper = "uplatile_pla__or_keeper"
    alone = f"Xkeeper_o0 sum0 sum_n0 VPWR VGND {keeper}"
    shared = f"Xkeeper_o1 sum1 sum_n1 VPWR VGND {keeper}"
    other = "Xoutput1 sum_n1 OUT1 VPWR VGND uplatile_pla__output_inverter_1"
    keepers = [shared, alone] if shared_first else [alone, shared]
    found = datasheets.inner_ports([("keepers", keepers), ("outputs", [other])], {"OUT1", "VPWR", "VGND"})
    print(f"inner ports: {found}")
    assert found[keeper] == {"SUM"}
    assert found["uplatile_pla__output_inverter_1"] == set()


def test_variant_the_page_does_not_describe_fails():
    print("listing the tiles of a plan that makes a tile which is neither a tap nor a clock return")
    plan = macro_layout.Plan("uplatile_pla_nokit", 10, 2.72, [], [], {}, [], {"uplatile_pla__fill_3": 3})
    widths = {"uplatile_pla__clock_turn": 3}
    with pytest.raises(datasheets.DatasheetError, match="makes uplatile_pla__fill_3, which the page does not describe"):
        datasheets.variant_lines(plan, netlist.Sizes(3, 1), widths)


@pytest.mark.parametrize("off, edge", [(0.0, "the left and right edges"), (0.005, "the right edge")])
def test_port_meeting_the_edge(off, edge):
    print(f"placing a lane {off:g} um short of the left edge")
    found = datasheets.meeting((off, 0.58, 1.84, 0.78), 1.84, 2.72)
    print(found)
    assert found == f"{edge}, centred at y 0.68, 0.2 um wide"
