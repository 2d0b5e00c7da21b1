"""Cell datasheets"""

import dataclasses
import json
import math
import os
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from uplatile import cells, pictures, pla, template, tiles, views
from uplatile.characterise import corners, job, reader
from uplatile.layers import LAYER
from uplatile.pla import layout as macro_layout
from uplatile.pla import netlist
from uplatile.pla import tiles as schematics
from uplatile.revision import relative, revision
from uplatile.tiles import floorplan, frame

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python -m uplatile.datasheets"
FOLDER = ROOT / "doc" / "datasheets"
LEAKAGE = ROOT / "build" / "leakage" / "leakage.json"
IMAGES = ROOT / "doc" / "images"
GDS = pictures.GDS
CELLS = ROOT / "cells"
KIT_LEF = "sky130_fd_sc_hd.lef"

# Page of the plane tiles, and the personality of the first macro, whose variants it lists
PLANE_PAGE = FOLDER / "plane_tiles.md"
FIRST_CASE = ROOT / "tests" / "cases" / "wake_4x6x3.pla"

# Kit cell beside each of ours
KIT = {
    "uplatile__tap_1": "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "uplatile__fill_1": "sky130_fd_sc_hd__fill_1",
    "uplatile__fill_2": "sky130_fd_sc_hd__fill_2",
    "uplatile__decap_4": "sky130_fd_sc_hd__decap_4",
    "uplatile__decap_8": "sky130_fd_sc_hd__decap_8",
    "uplatile__antdiode_2": "sky130_fd_sc_hd__diode_2",
    "uplatile__conb_1": "sky130_fd_sc_hd__conb_1",
    "uplatile__inv_2": "sky130_fd_sc_hd__inv_2",
    "uplatile__buf_4": "sky130_fd_sc_hd__buf_4",
    "uplatile__nand2b_1": "sky130_fd_sc_hd__nand2b_1",
}

# What each cell does, in a sentence
PURPOSE = {
    "uplatile__tap_1": "ties the nwell to VPWR and the substrate to VGND. Place one at most every tap distance along each row.",
    "uplatile__fill_1": "fills one site of a row with rails, wells and implants only.",
    "uplatile__fill_2": "fills two sites of a row with rails, wells and implants only.",
    "uplatile__decap_4": "decouples VPWR from VGND with gate-tied nfet_01v8 and pfet_01v8_hvt devices, each gate on the opposite rail.",
    "uplatile__decap_8": "decouples VPWR from VGND as decap_4 does, with gates 2.87 um long across eight sites.",
    "uplatile__antdiode_2": "drains the charge that long wires gather during etching from the net on its DIODE pin to the substrate, through an n+ diode under areaid.diode.",
    "uplatile__conb_1": "ties a net high (HI) or low (LO) through a device, never straight from a rail.",
    "uplatile__inv_2": "drives Y with the complement of A.",
    "uplatile__buf_4": "drives X with the value of A through two inverters, the second of four fingers.",
    "uplatile__nand2b_1": "drives Y low only when A_N is low and B is high, through an inverter on A_N and a NAND2.",
}


# Kit cell beside each PLA logic tile, and what makes it the nearest
TILE_KIT = {
    "uplatile_pla__input_driver": ("sky130_fd_sc_hd__dlxbn_1", "the kit's latch with Q and Q_N and an active-low gate"),
    "uplatile_pla__output_inverter_1": ("sky130_fd_sc_hd__inv_1", "the kit's inverter of drive strength 1"),
    "uplatile_pla__clock_driver_3": ("sky130_fd_sc_hd__buf_4", "the kit's buffer of drive strength 4"),
    "uplatile_pla__delay_stage": ("sky130_fd_sc_hd__and2_1", "the kit's two-input AND of drive strength 1"),
    "uplatile_pla__delay_and": ("sky130_fd_sc_hd__and2_2", "the kit's two-input AND of drive strength 2"),
}

# What each tile does in the macro, in a sentence
TILE_PURPOSE = {
    "uplatile_pla__input_driver": "holds a macro input on D in a latch that is transparent while CLK is low, and drives the "
                                  "true and complement literal lines of the AND plane on LIT_T and LIT_C.",
    "uplatile_pla__output_inverter_1": "drives a macro output on Y with the complement of its OR line on A, "
                                       "through an inverter of one finger.",
    "uplatile_pla__clock_driver_3": "buffers the macro clock on A into clk_and on Y, the clock of the AND plane, "
                                    "through the unit inverter and an inverter of three fingers.",
    "uplatile_pla__delay_stage": "is one stage of the delay chain that delays the rising edge of clk_or. "
                                 "It drives Y with A & CLK through a NAND of A and CLK and the unit inverter.",
    "uplatile_pla__delay_and": "is the last stage of the delay chain, the AND with CLK that drives clk_or, the clock of the OR plane. "
                               "It drives Y with A & CLK through a NAND of A and CLK and an inverter of several fingers.",
}

# What each plane tile does in the macro, in a sentence
PLANE_PURPOSE = {
    "uplatile_pla__and_present": "is an AND crosspoint with its nfet. It pulls the product line PROD to the column's foot "
                                 "FOOT while the literal line LIT is high.",
    "uplatile_pla__and_empty": "is an AND crosspoint without a device. It draws the same metal and vias as the present "
                               "one, so that a line's load does not depend on the personality.",
    "uplatile_pla__or_present": "is an OR crosspoint with its nfet. It pulls the OR line SUM to the row's foot FOOT while "
                                "the buffered product line PROD_BUF is high.",
    "uplatile_pla__or_empty": "is an OR crosspoint without a device. It draws the same metal and via as the present one, "
                              "so that a line's load does not depend on the personality.",
    "uplatile_pla__precharge_column": "heads a product column. While CLK, the AND plane's clock, is low its pfet precharges "
                                      "the product line LINE, and while CLK is high its nfet holds the column's foot FOOT "
                                      "at VGND. CLK_FEED carries the macro's clock past the column to the delay chain.",
    "uplatile_pla__interplane_buffer": "drives the buffered product line PROD_BUF with the product line PROD through two "
                                       "inverters, and holds PROD high with a keeper gated by the first inverter's output "
                                       "PROD_N.",
    "uplatile_pla__precharge_row": "is the precharge of an OR row, at the OR plane's right end. While CLK, the OR "
                                   "plane's clock, is low its pfet precharges the OR line LINE, and while CLK is high "
                                   "its nfet holds the row's foot FOOT at VGND.",
    "uplatile_pla__or_keeper": "holds the OR line SUM high against the leakage of its off crosspoints, with a keeper "
                               "gated by a small inverter of SUM.",
    "uplatile_pla__tap_2": "ties the wells and carries a power via stack from each rail up to met3, where the macro's "
                           "straps tie the rails. It is the tap column of the inter-plane buffers, where no lane crosses.",
    "uplatile_pla__tap_2_lanes": "is the tap with two met1 lanes across it, LANE_LOW and LANE_HIGH, which carry a band's "
                                 "literal, clock or OR lines through the tap columns of the planes.",
    "uplatile_pla__clock_turn": "takes clk_or from the delay chain's final AND on met1 and turns it onto met2 towards "
                                "the inter-plane buffers, where the clock return carries it back to the OR rows. It ties "
                                "its wells and carries power via stacks as a tap does.",
}

# Variants that the assembler draws for each macro, each as the name of one of a given width, its generator and what
# varies
VARIANTS = (
    (lambda sites: macro_layout.tap(sites, False), "`uplatile.tiles.taps.tap`",
     "The width. The power via stacks stay centred on it."),
    (lambda sites: macro_layout.tap(sites, True), "`uplatile.tiles.taps.tap` with lanes",
     "The width. The lanes cross the whole width, and the power via stacks stay centred on it."),
    (macro_layout.clock_return, "`uplatile.tiles.heads.clock_return`",
     "The width, which spans the delay chain and the clock turn above it, and the place where CLK_OR enters at the top "
     "edge, under the clock turn's met2. CLK_OR leaves at the bottom edge at the same place in every macro, over the "
     "precharge_row tiles."),
)

# Supplies of a schematic that a plane tile may leave undrawn where they meet no drain, gate or source, since the
# substrate carries them to the bodies
SUBSTRATE = ("VGND",)

# Delay and slew tables of an arc, with their column headings
ARC_TABLES = (("cell_rise", "Rise delay (ps)"), ("cell_fall", "Fall delay (ps)"),
              ("rise_transition", "Rise slew (ps)"), ("fall_transition", "Fall slew (ps)"))

# Constraints read from a latch's input pins, and the pulse width of its clock
SETUP_HOLD = {"setup_rising": ("Setup", "before", "rises"), "setup_falling": ("Setup", "before", "falls"),
              "hold_rising": ("Hold", "after", "rises"), "hold_falling": ("Hold", "after", "falls")}
PULSE = "min_pulse_width"

# Supplies by their Liberty pg_type
SUPPLY_KINDS = {"primary_power": "power", "primary_ground": "ground"}

# Leakage units of Liberty, in W
POWER_UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}

# The Liberty's area may differ from the outline's by this much in um2, which covers its printed digits.
AREA_TOLERANCE_UM2 = 1e-4


class DatasheetError(RuntimeError):
    """A source that a datasheet needs and can't read."""


def kit_sizes():
    """(width, height) in um of every kit cell, from the kit's LEF."""
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / KIT_LEF
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    sizes = {}
    for match in re.finditer(r"^MACRO (\S+)\n(?:.*\n)*?\s+SIZE ([0-9.]+) BY ([0-9.]+) ;", path.read_text(), re.M):
        sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return sizes


def kit_areas():
    """Area in um2 of every kit cell, from the kit's LEF."""
    return {name: width * height for name, (width, height) in kit_sizes().items()}


def libraries():
    """The committed Liberty of each corner, read."""
    result = {}
    for corner in corners.load():
        path = ROOT / "views" / "lib" / f"{corner.library}.lib"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file; run make views")
        result[corner.name] = (corner, reader.parse(path.read_text()))
    return result


def leakage_rows():
    """Rows of the leakage bench by corner and cell."""
    if not LEAKAGE.is_file():
        raise DatasheetError(f"{LEAKAGE}: no such file; run python -m uplatile.leakage")
    data = json.loads(LEAKAGE.read_text())
    rows = {}
    for entry in data["corners"]:
        for row in entry["rows"]:
            rows.setdefault((entry["corner"], row["cell"]), []).append(row)
    return data, rows


def picowatts(value):
    return "none" if value is None else f"{value * 1e12:.3g}"


def page(name, libraries, leakage, kit_area, commit, dirty):
    """The datasheet of one cell."""
    data, rows = leakage
    setup = template.load()
    first = next(iter(libraries.values()))[1].one("cell", name)
    area = first.number("area")
    sites = round(area / (setup.site_width * setup.height))
    kit = KIT[name]
    lines = [f"<!-- Generated by {GENERATOR} on commit {commit}{' with uncommitted changes' if dirty else ''} "
             f"from views/lib, doc/images and the leakage bench ({data['generator']} on commit {data['commit']}"
             f"{' with uncommitted changes' if data.get('dirty') else ''}); do not edit. -->", "",
             f"# {name}", "",
             f"{name} {PURPOSE[name]}", ""]

    # Layout picture
    picture = IMAGES / f"{name}.png"
    if not picture.is_file():
        raise DatasheetError(f"{picture}: no such file; run {pictures.GENERATOR}")
    lines += ["## Layout", "",
              f"![{name} layout](../images/{name}.png)", "",
              f"The picture shows {pictures.described(pictures.CELL_LAYERS)} in the kit's KLayout colours, "
              f"and `{pictures.GENERATOR}` draws it from `build/gds/{name}.gds`.", ""]

    # Function and pins
    pins = [pin for pin in first.find("pin")]
    outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
    if outputs:
        lines += ["## Function", "", "| Output | Function |", "|---|---|"]
        lines += [f"| {pin.names[0]} | {pin.attributes.get('function', '')} |" for pin in outputs]
        lines.append("")
    lines += ["## Pins", "", "| Pin | Direction | " + " | ".join(f"Capacitance at {corner} (fF)" for corner in libraries) + " |",
              "|---|---|" + "---:|" * len(libraries)]
    for pin in pins:
        capacitances = []
        for corner, (_, library) in libraries.items():
            here = library.one("cell", name).one("pin", pin.names[0])
            capacitances.append(f"{here.number('capacitance') * 1000:.2f}" if "capacitance" in here.attributes else "")
        lines.append(f"| {pin.names[0]} | {pin.attributes['direction']} | " + " | ".join(capacitances) + " |")
    for supply, kind in (("VPWR", "power"), ("VGND", "ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        lines.append(f"| {supply} | {kind} | " + " | ".join("" for _ in libraries) + " |")
    lines.append("")

    # Area beside the kit
    lines += ["## Area", "", "| Cell | Sites | Area (um2) |", "|---|---:|---:|",
              f"| {name} | {sites} | {area:.4f} |"]
    lines.append(f"| {kit} | | {kit_area[kit]:.4f} |" if kit in kit_area else f"| {kit} | | not in the kit's LEF |")
    lines.append("")

    # Delay and slew at one point
    arcs = [(pin, timing) for pin in outputs for timing in pin.find("timing")]
    if arcs:
        row, column = job.SPECIFY_POINT
        slew, load = job.SLEWS_NS[row], job.LOADS_PF[column]
        lines += ["## Timing", "",
                  f"Delays and slews are read from the Liberty tables at an input slew of {slew * 1000:.1f} ps and a load of {load * 1000:.2f} fF. "
                  "Delay is measured from 50% to 50% of the supply and slew from 20% to 80%.", "",
                  "| Arc | Corner | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) |", "|---|---|---:|---:|---:|---:|"]
        for pin in outputs:
            for corner, (_, library) in libraries.items():
                for timing in library.one("cell", name).one("pin", pin.names[0]).find("timing"):
                    figures = [timing.one(kind).table()[2][row][column] * 1000 for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
                    lines.append(f"| {timing.attributes['related_pin']} to {pin.names[0]} | {corner} | " + " | ".join(f"{value:.1f}" for value in figures) + " |")
        lines.append("")

    # Leakage beside the kit
    lines += ["## Leakage beside the kit", "",
              f"The leakage bench measures both cells after `signoff extract`, at each corner, in one run. "
              f"Figures are in pW. The ratio is left out where a figure lies below {data['floor_w'] * 1e12:g} pW, the bench's floor.", "",
              "| Corner | State | Ours | Kit measured | Kit Liberty | Ratio |", "|---|---|---:|---:|---:|---:|"]
    for corner in libraries:
        found = rows.get((corner, name))
        if not found:
            raise DatasheetError(f"{LEAKAGE}: no rows for {name} at {corner}")
        for entry in found:
            ratio = "" if entry["ratio"] is None else f"{entry['ratio']:.2f}"
            lines.append(f"| {corner} | {entry['when'] or 'any'} | {picowatts(entry['ours_w'])} | {picowatts(entry['kit_w'])} | "
                         f"{picowatts(entry['liberty_w'])} | {ratio} |")
    lines += ["", "## Corners", "", "| Corner | Process | Supply (V) | Temperature (C) |", "|---|---|---:|---:|"]
    for corner, _ in libraries.values():
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:.2f} | {corner.temp:g} |")
    return "\n".join(lines) + "\n"


def either(words):
    """Words joined as 'a, b or c'."""
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " or " + words[-1]


def described_numbers(words):
    """Numbers in words, as '1, 2 and 3'."""
    return ", ".join(words[:-1]) + " and " + words[-1]


def picoseconds(value_ns):
    return f"{value_ns * 1000:.4g}"


def femtofarads(value_pf):
    return f"{value_pf * 1000:.4g}"


def same(found, expected):
    return len(found) == len(expected) and all(math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12) for a, b in zip(found, expected))


def liberty_cells(libraries, name):
    """The cell's group in the Liberty of each corner, by corner."""
    found = {}
    for corner, (setting, library) in libraries.items():
        matches = library.find("cell", name)
        if not matches:
            raise DatasheetError(f"views/lib/{setting.library}.lib: no cell {name}; run make views")
        if len(matches) > 1:
            raise DatasheetError(f"views/lib/{setting.library}.lib: {len(matches)} cells {name}, not one")
        found[corner] = matches[0]
    return found


def leakage_unit(library, where):
    """The library's leakage unit in W, refusing time and capacitance units other than the ns and pF that the page takes."""
    if library.attributes.get("time_unit") != "1ns":
        raise DatasheetError(f"{where}: time_unit is {library.attributes.get('time_unit')!r}, not 1ns")
    if library.complex.get("capacitive_load_unit") != ["1", "pf"]:
        raise DatasheetError(f"{where}: capacitive_load_unit is {library.complex.get('capacitive_load_unit')!r}, not 1 pf")
    match = re.fullmatch(r"([0-9.]+)\s*(pW|nW|uW|mW|W)", library.attributes.get("leakage_power_unit", ""))
    if not match:
        raise DatasheetError(f"{where}: leakage_power_unit {library.attributes.get('leakage_power_unit')!r} is not a power")
    return float(match.group(1)) * POWER_UNITS[match.group(2)]


def grid(name, cell, where):
    """(slews in ns, loads in pF) that every delay table of the tile takes, which must be the grid of uplatile.tiles.GRIDS."""
    found = set()
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            for kind, _ in ARC_TABLES:
                for table in timing.find(kind):
                    index_1, index_2, _ = table.table()
                    found.add((tuple(index_1), tuple(index_2)))
    if not found:
        raise DatasheetError(f"{where}: {name} has no delay table")
    if len(found) > 1:
        raise DatasheetError(f"{where}: the delay tables of {name} take {len(found)} different grids, not one")
    slews, loads = found.pop()
    expected = tiles.GRIDS[name]
    if not same(slews, expected["slews_ns"]) or not same(loads, expected["loads_pf"]):
        raise DatasheetError(f"{where}: {name} has slews {slews} ns and loads {loads} pF, not the grid of uplatile.tiles.GRIDS; "
                             "run make views")
    return slews, loads


def arcs(cell, where):
    """The delay arcs of the cell's outputs, by (output, related pin, timing type)."""
    found = {}
    for pin in cell.find("pin"):
        if pin.attributes.get("direction") != "output":
            continue
        for timing in pin.find("timing"):
            key = (pin.names[0], timing.attributes.get("related_pin"), timing.attributes.get("timing_type", "combinational"))
            if key[1] is None:
                raise DatasheetError(f"{where}: an arc of {cell.names[0]} to {key[0]} has no related_pin")
            if key in found:
                raise DatasheetError(f"{where}: {cell.names[0]} gives the arc from {key[1]} to {key[0]} twice")
            found[key] = timing
    return found


def arc_name(key, where):
    output, related, kind = key
    if kind == "combinational":
        return f"{related} to {output}"
    if kind in ("rising_edge", "falling_edge"):
        return f"{related} {kind.split('_')[0]} to {output}"
    raise DatasheetError(f"{where}: the arc from {related} to {output} has timing_type {kind}, which the page can't name")


def constraints(cell):
    """Setup, hold and pulse width tables of the cell, by (pin, related pin, timing type, constraint)."""
    found = {}
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type")
            if kind in SETUP_HOLD or kind == PULSE:
                for constraint in ("rise_constraint", "fall_constraint"):
                    for table in timing.find(constraint):
                        found[(pin.names[0], timing.attributes.get("related_pin"), kind, constraint)] = table
    return found


def constraint_name(key):
    pin, related, kind, constraint = key
    if kind == PULSE:
        return f"Minimum {pin} {'high' if constraint == 'rise_constraint' else 'low'} width"
    what, order, edge = SETUP_HOLD[kind]
    return f"{what} of {pin} {'rising' if constraint == 'rise_constraint' else 'falling'} {order} {related} {edge}"


def middle(table, where):
    """(index_1, index_2, value) of a table at the middle of its grid; index_2 is empty for a table of one index."""
    try:
        index_1, index_2, rows = table.table()
    except reader.LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None
    return tuple(index_1), tuple(index_2), rows[len(index_1) // 2][len(index_2) // 2 if index_2 else 0]


def latch_of(cell, where):
    """(clock, level at which the latch is transparent, data pin, expression of each stored name) of the cell's latch."""
    latch = cell.one("latch")
    data, enable = latch.attributes.get("data_in"), latch.attributes.get("enable", "")
    match = re.fullmatch(r"(!?)(\w+)", enable)
    if not data or not match or len(latch.names) != 2:
        raise DatasheetError(f"{where}: the latch of {cell.names[0]} is not a pair of stored names with a data_in and an enable "
                             "of one pin")
    return match.group(2), "low" if match.group(1) else "high", data, {latch.names[0]: data, latch.names[1]: f"!{data}"}


def leakage_states(cell, unit, where):
    """Leakage in W by the Liberty's `when`, and the cell_leakage_power in W."""
    states = {}
    for group in cell.find("leakage_power"):
        when = group.attributes.get("when")
        if not when:
            raise DatasheetError(f"{where}: a leakage_power of {cell.names[0]} has no when")
        if when in states:
            raise DatasheetError(f"{where}: {cell.names[0]} gives the leakage of {when} twice")
        states[when] = group.number("value") * unit
    if not states:
        raise DatasheetError(f"{where}: {cell.names[0]} has no leakage_power")
    return states, cell.number("cell_leakage_power") * unit


def tile_page(name, libraries, kit_size, commit, dirty):
    """The datasheet of one PLA logic tile."""
    if name not in TILE_KIT or name not in TILE_PURPOSE or name not in tiles.GRIDS:
        raise DatasheetError(f"{name}: uplatile.datasheets gives no kit cell or purpose, or uplatile.tiles no grid, for the tile")
    kit, kinship = TILE_KIT[name]
    setup = template.load()
    found = liberty_cells(libraries, name)
    places = {corner: f"views/lib/{setting.library}.lib" for corner, (setting, _) in libraries.items()}
    first = next(iter(found))
    cell, place = found[first], places[first]
    lines = [f"<!-- Generated by {GENERATOR} on commit {commit}{' with uncommitted changes' if dirty else ''} "
             f"from views/lib, build/gds, doc/images and the kit's LEF; do not edit. -->", "",
             f"# {name}", "",
             f"{name} {TILE_PURPOSE[name]}", "",
             f"{name} is a part of the PLA macro, not a cell for synthesis. The block flow lists every uplatile_pla__ tile "
             "as a cell not to use, so that synthesis and the resizer never place one in the rows.", ""]

    # Layout picture and outline
    gds = GDS / f"{name}.gds"
    picture = IMAGES / f"{name}.png"
    if not picture.is_file():
        raise DatasheetError(f"{picture}: no such file; run {pictures.GENERATOR}")
    properties = pictures.layer_properties()
    shown = pictures.drawn(gds, pictures.TILE_LAYERS, properties, cell=name)
    outline = pictures.boundary(gds, properties, cell=name)
    lines += ["## Layout", "",
              f"![{name} layout](../images/{name}.png)", "",
              f"The picture shows {pictures.described(shown)} in the kit's KLayout colours, "
              f"and `{pictures.GENERATOR}` draws it from `{relative(gds)}`."]
    absent = [layer.split(".")[0] for layer in pictures.TILE_LAYERS if layer not in shown]
    if absent:
        lines[-1] += f" The tile draws no {either(absent)}."
    lines.append("")

    # Function
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    latch = latch_of(cell, place) if cell.find("latch") else None
    lines += ["## Function", ""]
    if latch:
        clock, level, data, stored = latch
        other = "high" if level == "low" else "low"
        closing = "rose" if level == "low" else "fell"
        for pin in outputs:
            if pin.attributes.get("function") not in stored:
                raise DatasheetError(f"{place}: {name} output {pin.names[0]} has function {pin.attributes.get('function')!r}, "
                                     "which is not a value of its latch")
        equations = " and ".join(f"{pin.names[0]} = {stored[pin.attributes['function']]}" for pin in outputs)
        lines += [f"The latch is transparent while {clock} is {level}, so {equations}. While {clock} is {other} it holds "
                  f"the value that {data} had when {clock} {closing}, and so do the outputs.", "",
                  f"| Output | Liberty function | While {clock} is {level} | While {clock} is {other} |", "|---|---|---|---|"]
        lines += [f"| {pin.names[0]} | {pin.attributes['function']} | {stored[pin.attributes['function']]} | holds |" for pin in outputs]
    else:
        lines += ["| Output | Function |", "|---|---|"]
        lines += [f"| {pin.names[0]} | {pin.attributes.get('function', '')} |" for pin in outputs]
    lines.append("")

    # Pins and supplies
    lines += ["## Pins", "", "| Pin | Direction | " + " | ".join(f"Capacitance at {corner} (fF)" for corner in found) + " |",
              "|---|---|" + "---:|" * len(found)]
    for pin in cell.find("pin"):
        capacitances = []
        for corner, here in found.items():
            own = here.one("pin", pin.names[0])
            capacitances.append(f"{own.number('capacitance') * 1000:.2f}" if pin.attributes.get("direction") == "input" else "")
        lines.append(f"| {pin.names[0]} | {pin.attributes.get('direction')} | " + " | ".join(capacitances) + " |")
    supplies = []
    for supply in cell.find("pg_pin"):
        kind = SUPPLY_KINDS.get(supply.attributes.get("pg_type"))
        if kind is None:
            raise DatasheetError(f"{place}: {name} supply {supply.names[0]} has pg_type {supply.attributes.get('pg_type')!r}, "
                                 "not primary_power or primary_ground")
        supplies.append((list(SUPPLY_KINDS.values()).index(kind), supply.names[0], kind))
    lines += [f"| {supply} | {kind} | " + " | ".join("" for _ in found) + " |" for _, supply, kind in sorted(supplies)]
    lines += ["", "The tile ties its own wells in a tap column at its left edge, so it has no VPB or VNB pin.", ""]

    # Area beside the kit
    width, height = outline.width(), outline.height()
    if not template.whole(width, setup.site_width):
        raise DatasheetError(f"{gds}: {name} is {width:g} um wide, not a whole number of {setup.site_width:g} um sites")
    sites = round(width / setup.site_width)
    for corner, here in found.items():
        area = here.number("area")
        if abs(area - width * height) > AREA_TOLERANCE_UM2:
            raise DatasheetError(f"{places[corner]}: {name} has area {area:g} um2, but its boundary in {gds} is {width:g} by "
                                 f"{height:g} um")
    if kit not in kit_size:
        raise DatasheetError(f"{KIT_LEF}: no MACRO {kit}")
    kit_width, kit_height = kit_size[kit]
    lines += ["## Area", "",
              f"The tile's width and height are those of its boundary in `{relative(gds)}`, and its area is the Liberty's. "
              f"It is {height:g} um high, not the {setup.height:g} um of a row, so its sites are counted from its width "
              f"in sites of {setup.site_width:g} um.", "",
              "| Cell | Sites | Width (um) | Height (um) | Area (um2) |", "|---|---:|---:|---:|---:|",
              f"| {name} | {sites} | {width:.2f} | {height:.2f} | {cell.number('area'):.4f} |",
              f"| {kit} | | {kit_width:.2f} | {kit_height:.2f} | {kit_width * kit_height:.4f} |", "",
              f"The nearest kit cell is {kit}, {kinship}, and its size is from the kit's LEF `{KIT_LEF}`. The tile ties its own "
              "wells, while a kit cell leaves that to the tap cells of its row, so the tile's area includes its well ties.", ""]

    # Delay and slew at the middle of the tile's grid
    slews, loads = grid(name, cell, place)
    for corner, here in found.items():
        if grid(name, here, places[corner]) != (slews, loads):
            raise DatasheetError(f"{places[corner]}: {name} takes another grid than in {place}")
    row, column = len(slews) // 2, len(loads) // 2
    by_corner = {corner: arcs(here, places[corner]) for corner, here in found.items()}
    lines += ["## Timing", "",
              f"Delays and slews are read from the Liberty tables at the middle of the tile's grid, an input slew of "
              f"{picoseconds(slews[row])} ps and a load of {femtofarads(loads[column])} fF, which the tile's timed Verilog also takes. "
              "Delay is measured from 50% to 50% of the supply and slew from 20% to 80%.", "",
              f"The tables span the slews and loads that the macro gives the tile, input slews of "
              f"{described_numbers([picoseconds(value) for value in slews])} ps by loads of "
              f"{described_numbers([femtofarads(value) for value in loads])} fF. No other load ever meets the tile, "
              "so the tables go no further."]
    if latch:
        clock, level, data, _ = latch
        lines += ["", f"{data} to an output is the delay through the open latch, and {clock} {'falling' if level == 'low' else 'rising'} "
                      f"to an output is the delay from the latch opening onto a new {data}."]
    lines += ["", "| Arc | Corner | " + " | ".join(heading for _, heading in ARC_TABLES) + " |", "|---|---|" + "---:|" * len(ARC_TABLES)]
    for key in by_corner[first]:
        for corner, here in by_corner.items():
            if key not in here:
                raise DatasheetError(f"{places[corner]}: {name} has no arc {arc_name(key, place)}")
            figures = [here[key].one(kind).table()[2][row][column] for kind, _ in ARC_TABLES]
            lines.append(f"| {arc_name(key, place)} | {corner} | " + " | ".join(f"{value * 1000:.1f}" for value in figures) + " |")
    lines.append("")

    # Setup, hold and pulse width of a latch
    if latch:
        clock, level, data, _ = latch
        tables = {corner: constraints(here) for corner, here in found.items()}
        kinds = {key[2] for key in tables[first]}
        for what, wanted in (("setup", {"setup_rising", "setup_falling"}), ("hold", {"hold_rising", "hold_falling"}),
                             ("pulse width", {PULSE})):
            if not kinds & wanted:
                raise DatasheetError(f"{place}: {name} has a latch but no {what} table")
        grids = {"setup and hold": set(), "pulse width": set()}
        rows = []
        for key in tables[first]:
            values = []
            for corner, here in tables.items():
                if key not in here:
                    raise DatasheetError(f"{places[corner]}: {name} has no table for {constraint_name(key).lower()}")
                index_1, index_2, value = middle(here[key], places[corner])
                grids["pulse width" if key[2] == PULSE else "setup and hold"].add((index_1, index_2))
                values.append(f"{value * 1000:.1f}")
            rows.append(f"| {constraint_name(key)} | " + " | ".join(values) + " |")
        for what, taken in grids.items():
            if len(taken) != 1:
                raise DatasheetError(f"{place}: the {what} tables of {name} take {len(taken)} different grids, not one")
        pairs = {(key[1], key[0]) for key in tables[first] if key[2] != PULSE}
        if len(pairs) != 1:
            raise DatasheetError(f"{place}: the setup and hold tables of {name} take {len(pairs)} pairs of pins, not one")
        (related, constrained), = pairs
        (index_1, index_2), = grids["setup and hold"]
        (pulse_index, _), = grids["pulse width"]
        closing, closes = ("rising", "rises") if level == "low" else ("falling", "falls")
        text = (f"Setup and hold of {constrained} are taken to {clock} {closing}, when the latch closes. The figures are read "
                f"from the Liberty at the middle of its {len(index_1)} by {len(index_2)} constraint grid, a {related} slew of "
                f"{picoseconds(index_1[len(index_1) // 2])} ps and a {constrained} slew of {picoseconds(index_2[len(index_2) // 2])} ps, "
                f"and the pulse width at a {clock} slew of {picoseconds(pulse_index[len(pulse_index) // 2])} ps.")
        lines += ["## Setup, hold and pulse width", "",
                  text + " The characteriser found each figure by a bisection search on the extracted netlist. signoff's arcs "
                  "check runs the tile at each figure, where it must work, and 30% short of it, where it must be disturbed. "
                  f"A negative hold means that {constrained} may change that long before {clock} {closes}.", ""]
        if not any(key[2] == PULSE and key[3] == ("rise_constraint" if level == "low" else "fall_constraint") for key in tables[first]):
            other = "high" if level == "low" else "low"
            lines += [f"The Liberty gives no minimum {clock} {other} width, because a short {clock} {other} pulse does not disturb "
                      "the open latch, as the characteriser checks.", ""]
        lines += ["| Constraint | " + " | ".join(f"{corner} (ps)" for corner in found) + " |", "|---|" + "---:|" * len(found)]
        lines += rows
        lines.append("")

    # Leakage per state
    states = {}
    for corner, (setting, library) in libraries.items():
        states[corner] = leakage_states(found[corner], leakage_unit(library, places[corner]), places[corner])
    lines += ["## Leakage", "",
              "Figures are the Liberty's leakage in each state that its `when` names, in pW. The last row is the Liberty's "
              "cell_leakage_power, which a tool takes where no state applies.", "",
              "| State | " + " | ".join(f"{corner} (pW)" for corner in found) + " |", "|---|" + "---:|" * len(found)]
    for when in states[first][0]:
        values = []
        for corner, (by_when, _) in states.items():
            if when not in by_when:
                raise DatasheetError(f"{places[corner]}: {name} has no leakage for {when}")
            values.append(picowatts(by_when[when]))
        lines.append(f"| {when} | " + " | ".join(values) + " |")
    lines += ["| cell_leakage_power | " + " | ".join(picowatts(total) for _, total in states.values()) + " |", "",
              "The leakage bench, `python -m uplatile.leakage`, measures the row cells and their kit counterparts but not the "
              "tiles or theirs, so this page gives no leakage ratio to the kit. The macro's sleep leakage is set beside the "
              "same personality built from sky130_fd_sc_hd in the macro's own study, which [the PLA macro guide](../pla.md) "
              "describes.", ""]

    # Corners
    lines += ["## Corners", "", "| Corner | Process | Supply (V) | Temperature (C) | Liberty |", "|---|---|---:|---:|---|"]
    for corner, (setting, _) in libraries.items():
        lines.append(f"| {setting.name} | {setting.process} | {setting.vdd:.2f} | {setting.temp:g} | `{places[corner]}` |")
    return "\n".join(lines) + "\n"


# Plane tiles

def um(value):
    """A length in um as the page prints it."""
    return f"{round(value, 3):g}"


@dataclasses.dataclass
class Drawn:
    """What the page reads from a tile's generator: its name, its size in um and its pins dictionary."""

    name: str
    width: float
    height: float
    pins: dict


def draw(generator):
    """Draw a tile and keep what the page reads from it.

    Delete the drawn cell afterwards, because gdsfactory refuses a second cell of one name in a process, and the
    build or a test may draw the tile again."""
    tile = generator()
    drawn = Drawn(tile.name, tile.width, tile.height, tile.pins)
    tile.component.delete()
    return drawn


def plane_schematic(name):
    """The schematic of a plane tile from cells/, or None for a wire tile, whose name uplatile.pla.tiles does not make."""
    try:
        schematics.parse(name)
    except schematics.TileError:
        return None
    path = CELLS / f"{name}.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run python -m uplatile.pla tiles {relative(FIRST_CASE)}")
    try:
        circuit = views.Schematic(path)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    if circuit.name != name:
        raise DatasheetError(f"{path}: the subcircuit is {circuit.name}, not {name}")
    return circuit


def device_rows(circuit):
    """(model, W, L, count) of the schematic's devices, in the order of their first line."""
    counts = Counter()
    for device in circuit.devices:
        values = device["values"]
        if len(device["nets"]) != 4 or "w" not in values or "l" not in values:
            raise DatasheetError(f"{circuit.path}: device {device['name']} is not a transistor with four nets, a W and an L")
        try:
            size = (float(values["w"]), float(values["l"]))
        except ValueError:
            raise DatasheetError(f"{circuit.path}: device {device['name']} has W {values['w']!r} and L {values['l']!r}, "
                                 "not numbers") from None
        counts[(device["model"], *size)] += 1
    return [(model, width, length, count) for (model, width, length), count in counts.items()]


def meeting(box, width, height):
    """Where a port's shape meets the edges of a tile of the given size, in words."""
    x0, y0, x1, y1 = box
    left, right = x0 <= 1e-6, x1 >= width - 1e-6
    bottom, top = y0 <= 1e-6, y1 >= height - 1e-6
    across = f"centred at y {um((y0 + y1) / 2)}, {um(y1 - y0)} um wide"
    along = f"centred at x {um((x0 + x1) / 2)}, {um(x1 - x0)} um wide"
    if left and right and bottom != top:
        return f"along the {'bottom' if bottom else 'top'} edge, from y {um(y0)} to {um(y1)}"
    if (left or right) and not (bottom or top):
        return f"the {'left and right edges' if left and right else 'left edge' if left else 'right edge'}, {across}"
    if (bottom or top) and not (left or right):
        return f"the {'bottom and top edges' if bottom and top else 'bottom edge' if bottom else 'top edge'}, {along}"
    edges = [edge for edge, hit in (("left", left), ("right", right), ("bottom", bottom), ("top", top)) if hit]
    span = f"from x {um(x0)} to {um(x1)} and y {um(y0)} to {um(y1)}"
    return f"the {described_numbers(edges)} edges, {span}" if edges else f"no edge, {span}"


def port_table(pins, width, height):
    """Rows of a port table from a generator's pins dictionary, one row for each shape."""
    lines = ["| Port | Layer | Direction | Where it meets the edge |", "|---|---|---|---|"]
    for net, entry in pins.items():
        for index, (layer, box) in enumerate(entry["shapes"]):
            first = index == 0
            lines.append(f"| {net if first else ''} | {layer} | {entry['direction'].lower() if first else ''} | "
                         f"{meeting(box, width, height)} |")
    return lines


def drawn_in(gds, name, pins):
    """Refuse a port of the generator that the tile's GDS does not draw: each shape on its metal's pin layer, with a
    label of its net inside."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: KLayout can't read it ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise DatasheetError(f"{gds}: no cell {name}")

    def shapes(layer):
        index = layout.find_layer(*layer)
        return [] if index is None else cell.begin_shapes_rec(index).each()

    purposes = {"met1": (LAYER.MET1_PIN, LAYER.MET1_LABEL), "met2": (LAYER.MET2_PIN, LAYER.MET2_LABEL)}
    for net, entry in pins.items():
        for layer, box in entry["shapes"]:
            pin, label = purposes[layer]
            wanted = db.DBox(*box).to_itype(layout.dbu)
            covered = db.Region([found.shape().polygon.transformed(found.trans()) for found in shapes(pin)
                                 if found.shape().polygon is not None])
            labels = [found.shape().text.transformed(found.trans()) for found in shapes(label) if found.shape().is_text()]
            labelled = any(text.string == net and wanted.contains(db.Point(text.trans.disp.x, text.trans.disp.y))
                           for text in labels)
            if not (db.Region(wanted) - covered).is_empty() or not labelled:
                raise DatasheetError(f"{gds}: port {net} of {name} is not drawn on {layer} at {box}; "
                                     "run python -m uplatile.build views")


def inner_ports(parts, macro_ports):
    """{tile: ports that the macro's netlist ties, in every instance of the tile, to a net that no other instance
    and no macro port meets}."""
    uses = Counter()
    placed = []
    for _, lines in parts:
        for line in lines:
            words = line.split()
            placed.append((words[-1], words[1:-1]))
            uses.update(set(words[1:-1]))
    found = {}
    for tile, nets in placed:
        inner = {port for port, net in zip(schematics.ports(tile), nets) if uses[net] == 1 and net not in macro_ports}
        found[tile] = found[tile] & inner if tile in found else inner
    return found


def plane_section(name, drawn, inner):
    """(lines of the section of one plane tile, (sites, width, height, device count)).

    drawn is what draw() keeps of the tile's generator. inner names the schematic's ports that stay inside the tile
    in the macro, which the tile need not draw."""
    if name not in PLANE_PURPOSE:
        raise DatasheetError(f"{name}: uplatile.datasheets gives no purpose for the tile")
    setup = template.load()
    if drawn.name != name:
        raise DatasheetError(f"the generator of {name} draws {drawn.name}")

    # Layout, outline and ports against the generator
    gds = GDS / f"{name}.gds"
    picture = IMAGES / f"{name}.png"
    properties = pictures.layer_properties()
    shown = pictures.drawn(gds, pictures.PLANE_LAYERS, properties, cell=name)
    outline = pictures.boundary(gds, properties, cell=name)
    if not picture.is_file():
        raise DatasheetError(f"{picture}: no such file; run {pictures.GENERATOR}")
    width, height = outline.width(), outline.height()
    if abs(width - drawn.width) > 1e-6 or abs(height - drawn.height) > 1e-6:
        raise DatasheetError(f"{gds}: {name} is {width:g} by {height:g} um, but its generator draws {drawn.width:g} by "
                             f"{drawn.height:g} um; run python -m uplatile.build views")
    if not template.whole(width, setup.site_width):
        raise DatasheetError(f"{gds}: {name} is {width:g} um wide, not a whole number of {setup.site_width:g} um sites")
    drawn_in(gds, name, drawn.pins)

    # Schematic, which a wire tile lacks, so it must draw no poly
    circuit = plane_schematic(name)
    if circuit is None and "poly.drawing" in shown:
        raise DatasheetError(f"{gds}: {name} draws poly, but uplatile.pla.tiles makes no schematic for it")
    devices = device_rows(circuit) if circuit else []

    # Purpose and picture
    lines = [f"## {name}", "", f"{name} {PLANE_PURPOSE[name]}", "",
             f"![{name} layout](../images/{name}.png)", "",
             f"The picture shows {pictures.described(shown)} in the kit's KLayout colours, "
             f"and `{pictures.GENERATOR}` draws it from `{relative(gds)}`."]
    absent = [layer.split(".")[0] for layer in pictures.PLANE_LAYERS if layer not in shown]
    if absent:
        lines[-1] += f" The tile draws no {either(absent)}."
    lines.append("")

    # Ports from the generator
    lines += ["### Ports", ""] + port_table(drawn.pins, width, height) + [""]

    # Ports of one view only
    if circuit is None:
        lines += ["The tile has no device, so it has no schematic and no instance in the macro's netlist. Its ports are "
                  "the rails and lines that it carries, and the macro's nets run through them.", ""]
    else:
        schematic_path = relative(circuit.path)
        for port in circuit.ports:
            if port in drawn.pins:
                continue
            terminals = [device for device in circuit.devices if port in device["nets"][:3]]
            bodies = [device for device in circuit.devices if device["nets"][3:] == [port]]
            if port in SUBSTRATE and not terminals:
                lines += [f"{port} of the schematic ties only the bodies of the tile's devices, which the substrate "
                          "carries, so the tile draws no rail for it." if bodies else
                          f"{port} of the schematic meets no device in this tile, so the tile draws no rail for it.", ""]
            elif port in inner:
                lines += [f"{port} is a port of the schematic only. In the macro's netlist it meets no other tile, so the "
                          "tile keeps it inside, and the netlist names it so that a testbench can probe it.", ""]
            else:
                raise DatasheetError(f"{name}: port {port} of {schematic_path} is not drawn")
        for port in drawn.pins:
            if port not in circuit.ports:
                lines += [f"{port} is a port of the layout only. It carries a line of the macro across the tile and "
                          "meets no device of the schematic.", ""]

    # Devices from the schematic
    lines += ["### Devices", ""]
    if circuit is None:
        lines += ["None. The tile has no schematic.", ""]
    elif not devices:
        lines += [f"None. The schematic, `{relative(circuit.path)}`, holds no device.", ""]
    else:
        lines += [f"The devices are those of the schematic, `{relative(circuit.path)}`.", "",
                  "| Model | W (um) | L (um) | Count |", "|---|---:|---:|---:|"]
        lines += [f"| {model} | {um(device_width)} | {um(length)} | {count} |"
                  for model, device_width, length, count in devices]
        lines.append("")

    # Size from the outline
    sites = round(width / setup.site_width)
    lines += ["### Size", "", f"The size is the tile's boundary in `{relative(gds)}`, in sites of {setup.site_width:g} um.", "",
              "| Sites | Width (um) | Height (um) | Area (um2) |", "|---:|---:|---:|---:|",
              f"| {sites} | {width:.2f} | {height:.2f} | {width * height:.4f} |", ""]
    return lines, (sites, width, height, sum(count for *_, count in devices))


def first_macro():
    """(personality, sizes, plan, widths of the fixed tiles in sites, netlist parts) of the first macro.

    Its drivers are those of uplatile.tiles.GENERATORS, and the fixed tiles' widths are their boundaries in build/gds."""
    try:
        personality = pla.read(FIRST_CASE)
    except pla.PersonalityError as error:
        raise DatasheetError(str(error)) from None
    drives = {}
    for name in tiles.GENERATORS:
        tile, fingers = schematics.parse(name)
        if fingers is not None:
            drives[tile] = fingers
    if set(drives) != set(schematics.SIZED):
        raise DatasheetError(f"uplatile.tiles.GENERATORS sizes {', '.join(drives) or 'no tile'}, not one each of "
                             f"{', '.join(schematics.SIZED)}")
    sizes = netlist.Sizes(drives["clock_driver"], drives["output_inverter"])
    setup = template.load()
    properties = pictures.layer_properties()
    widths = {}
    for name in macro_layout.fixed_tiles(sizes):
        width = pictures.boundary(GDS / f"{name}.gds", properties, cell=name).width()
        if not template.whole(width, setup.site_width):
            raise DatasheetError(f"{GDS / f'{name}.gds'}: {name} is {width:g} um wide, not a whole number of sites")
        widths[name] = round(width / setup.site_width)
    try:
        plan = macro_layout.plan(personality, sizes, widths)
        parts = netlist.instances(personality, sizes)
    except (macro_layout.LayoutError, netlist.NetlistError) as error:
        raise DatasheetError(str(error)) from None
    return personality, sizes, plan, widths, parts


def variant_lines(plan, sizes, widths):
    """The section on the tiles that the assembler draws for each macro, with those of the given plan."""
    setup = template.load()
    turn = widths[f"{schematics.PREFIX}clock_turn"]
    copies = Counter(placement.tile for placement in plan.placements)
    lines = ["## Tiles that each macro makes", "",
             "Some tiles depend on the macro's width, so the assembler, `uplatile.pla.layout`, draws them for each macro "
             "into `build/pla/tiles` with the same generators as the fixed tiles and names them by their width in sites. "
             "A tap with lanes fills the gap between the clock driver and the AND plane's first tap column in the head "
             "band, and another fills each OR band between or_keeper and the output inverter, up to the width of the "
             "head band. The clock return lies in the inter-plane buffers' two bands, under the delay chain and the "
             "clock turn.", "",
             "| Tile | Generator | What varies |", "|---|---|---|"]
    lines += [f"| {maker('<sites>')} | {source} | {varies} |" for maker, source, varies in VARIANTS]
    driver_names = (schematics.name("clock_driver", sizes.clock_fingers), schematics.name("output_inverter", sizes.output_fingers))
    lines += ["", f"The first macro, {plan.name}, is built from `{relative(FIRST_CASE)}` with {driver_names[0]}, "
                  f"{driver_names[1]} and {sizes.stages} delay stages. It is {plan.sites} sites wide and makes these tiles.", "",
              "| Tile | Sites | Width (um) | Height (um) | Copies in the macro |", "|---|---:|---:|---:|---:|"]
    notes = []
    for name, sites in sorted(plan.widths.items()):
        if name in widths or name in tiles.PLANE:
            continue
        if not any(maker(sites) == name for maker, _, _ in VARIANTS):
            raise DatasheetError(f"{plan.name}: the plan makes {name}, which the page does not describe")
        try:
            drawn = draw(macro_layout.tile_generator(name, turn))
        except (macro_layout.LayoutError, ValueError) as error:
            raise DatasheetError(f"{plan.name}: {name} can't be drawn ({error})") from None
        if round(drawn.width / setup.site_width) != sites:
            raise DatasheetError(f"{plan.name}: {name} is drawn {drawn.width:g} um wide, not {sites} sites")
        lines.append(f"| {name} | {sites} | {drawn.width:.2f} | {drawn.height:.2f} | {copies[name]} |")
        if name == macro_layout.clock_return(sites):
            notes += ["", f"The ports of {name} are these.", ""] + port_table(drawn.pins, drawn.width, drawn.height)
    return lines + notes + [""]


def plane_page(commit, dirty):
    """The page of the plane tiles of uplatile.tiles.PLANE, in their order, and the tiles that each macro makes."""
    personality, sizes, plan, widths, parts = first_macro()
    inner = inner_ports(parts, set(netlist.ports(personality)))
    setup = template.load()
    column = floorplan.COLUMN_SITES * setup.site_width
    band = frame.TRACKS * setup["grid.track_pitch"]
    sections, summary = [], []
    for name, generator in tiles.PLANE.items():
        section, row = plane_section(name, draw(generator), inner.get(name, set()))
        sections += section
        summary.append((name, *row))

    lines = [f"<!-- Generated by {GENERATOR} on commit {commit}{' with uncommitted changes' if dirty else ''} "
             f"from cells, build/gds, doc/images, uplatile.tiles and the plan of {relative(FIRST_CASE)}; do not edit. -->", "",
             "# PLA plane tiles", "",
             "The plane tiles are the tiles of the PLA macro that repeat with its personality or fill its bands. They are "
             "the AND and OR crosspoints, the heads of the product columns and OR rows, the inter-plane buffer, the OR "
             "keeper, and the wire tiles that carry the rails and lines through the tap columns and turn the OR plane's "
             "clock. [The PLA macro guide](../pla.md) describes the circuit and the logic tiles, which have pages of "
             "their own.", "",
             "## Placement", "",
             "The assembler, `uplatile.pla.layout`, places the tiles by abutment and draws no routing between them. Each "
             "port meets a tile edge at a fixed place, so a tile connects to its neighbour where their edges touch. "
             f"Every column tile, the AND and OR crosspoints, precharge_column and interplane_buffer, is "
             f"{floorplan.COLUMN_SITES} sites ({um(column)} um) wide, so the product columns of both planes and their "
             f"heads line up on one pitch. A tap column of {floorplan.TAP_SITES} sites stands at each end of a plane and "
             f"after every {floorplan.TAP_EVERY} product columns.", "",
             f"A band is {um(band)} um high. The AND crosspoint is {um(floorplan.AND_HEIGHT)} um high, one literal row, "
             "and the inter-plane buffer two bands. Places on this page are in um from the tile's left and bottom edges "
             "in its own drawing, before the assembler flips it in alternate bands. The lines that cross the tiles are "
             f"{um(floorplan.LINE_WIDTH)} um wide where they meet an edge.", "",
             "| Line | Layer | Place |", "|---|---|---|",
             f"| product line (PROD, and LINE of precharge_column) | met2 | x {um(floorplan.PROD_X)} of a column |",
             f"| buffered product line (PROD_BUF) | met2 | x {um(floorplan.PROD_BUF_X)} of a column |",
             f"| foot of a product column (FOOT) | met2 | x {um(floorplan.FOOT_X)} of a column |",
             f"| lanes of a band (LIT, SUM, FOOT of an OR row, the clocks) | met1 | y {um(frame.ROWS[0])} and "
             f"{um(frame.ROWS[1])} of a band |",
             f"| clk_or down the OR rows (CLK of precharge_row) | met2 | x {um(floorplan.PRECHARGE_ROW_CLOCK_X)} of "
             "precharge_row |", "",
             "## Sign-off and views", "",
             "The plane tiles are signed off in the macro, not alone. The macro's drc checks each tile beside its "
             "neighbours, and its lvs compares the flattened macro with the netlist writer's CDL. `signoff/pending` "
             "lists what the macro does not meet yet. A lone crosspoint has "
             "no function to characterise, so the plane tiles have no Liberty, no Verilog and no timing. They are "
             "described by their CDL and their place in the macro. `python -m uplatile.build views` writes each tile's "
             "LEF into `build/views/lef` and, for a tile with a schematic in `cells/`, its CDL into `build/views/cdl`.", "",
             "## Tiles", "",
             "| Tile | Sites | Width (um) | Height (um) | Devices |", "|---|---:|---:|---:|---:|"]
    lines += [f"| {name} | {sites} | {width:.2f} | {height:.2f} | {count} |" for name, sites, width, height, count in summary]
    lines.append("")
    lines += sections
    lines += variant_lines(plan, sizes, widths)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    commit, dirty = revision()
    read = libraries()
    leakage = leakage_rows()
    kit_area = kit_areas()
    kit_size = kit_sizes()
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name in cells.GENERATORS:
        path = FOLDER / f"{name}.md"
        path.write_text(page(name, read, leakage, kit_area, commit, dirty))
        print(f"wrote {path.relative_to(ROOT)}")
    for name in tiles.GENERATORS:
        path = FOLDER / f"{name}.md"
        path.write_text(tile_page(name, read, kit_size, commit, dirty))
        print(f"wrote {path.relative_to(ROOT)}")
    PLANE_PAGE.write_text(plane_page(commit, dirty))
    print(f"wrote {PLANE_PAGE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, reader.LibertyError, pictures.PictureError) as error:
        sys.exit(f"datasheets stopped: {error}")
