"""PLA macro netlist writer"""

import dataclasses
from pathlib import Path

from uplatile.characterise import job
from uplatile.pla import tiles
from uplatile.revision import relative

ROOT = Path(__file__).resolve().parents[2]

# Stages of the delay chain between clk_and and its final AND with CLK.
# The count is the least that keeps the rising margin at 10% of t_e at tt and ss on the schematic (doc/pla.md).
DELAY_STAGES = 2

# Design load on each output in fF: the load of the library's specify delays, about four inv_2 inputs and their wire
OUTPUT_LOAD_FF = job.LOADS_PF[job.SPECIFY_POINT[1]] * 1000


class NetlistError(ValueError):
    """A personality that the macro can't be built from."""


@dataclasses.dataclass(frozen=True)
class Sizes:
    """Drives of the sized tiles in fingers, and the delay chain's stage count."""

    clock_fingers: int
    output_fingers: int
    stages: int = DELAY_STAGES


def macro_name(personality):
    return f"uplatile_pla_{personality.name}"


def ports(personality):
    """The macro's ports in their fixed order: inputs, CLK, outputs, then the supplies."""
    return ([f"IN{index}" for index in range(personality.inputs)] + ["CLK"]
            + [f"OUT{index}" for index in range(personality.outputs)] + ["VPWR", "VGND"])


def and_row(cube, index):
    """The literal line that carries a product's AND crosspoint for one input, or None.

    A cube that needs the input at 1 places its crosspoint on the complement line, which is high when the input
    is 0 and so pulls the product line down. A cube that needs 0 places it on the true line."""
    literal = cube.inputs[index]
    if literal == "1":
        return f"lit_c{index}"
    if literal == "0":
        return f"lit_t{index}"
    return None


def check(personality):
    """Refuse a personality with an output that no cube drives, whose OR line would never fall."""
    undriven = [personality.output_names[output] for output in range(personality.outputs)
                if not any(personality.drives(cube, output) for cube in personality.cubes)]
    if undriven:
        raise NetlistError(f"{personality.path}: no cube drives output {', '.join(undriven)}, "
                           "so its OR line has no crosspoint and its output is always 0")


def instances(personality, sizes):
    """(comment, instance lines) of each part of the macro, in order."""
    check(personality)
    if sizes.stages < 0:
        raise NetlistError(f"a delay chain of {sizes.stages} stages")
    clock_tile = tiles.name("clock_driver", sizes.clock_fingers)
    output_tile = tiles.name("output_inverter", sizes.output_fingers)
    parts = []

    # Inputs and clocks
    parts.append(("Input drivers, each a latch transparent while CLK is low",
                  [f"Xinput{index} IN{index} CLK lit_t{index} lit_c{index} VPWR VGND {tiles.name('input_driver')}"
                   for index in range(personality.inputs)]))
    parts.append(("Clock driver of the AND plane", [f"Xclock CLK clk_and VPWR VGND {clock_tile}"]))
    chain = ["clk_and"] + [f"chain{stage}" for stage in range(1, sizes.stages + 1)]
    lines = [f"Xdelay{stage} {chain[stage - 1]} CLK {chain[stage]} VPWR VGND {tiles.name('delay_stage')}"
             for stage in range(1, sizes.stages + 1)]
    lines.append(f"Xdelay_and {chain[-1]} CLK clk_or VPWR VGND {tiles.name('delay_and')}")
    parts.append((f"Delay chain of {sizes.stages} stages and its final AND, the OR plane's clock", lines))

    # Product columns
    lines = []
    for product, cube in enumerate(personality.cubes):
        lines.append(f"Xprecharge_p{product} prod{product} foot_and{product} clk_and VPWR VGND {tiles.name('precharge_column')}")
        lines.append(f"Xbuffer_p{product} prod{product} prod_n{product} prod_buf{product} VPWR VGND {tiles.name('interplane_buffer')}")
        for index in range(personality.inputs):
            row = and_row(cube, index)
            if row:
                lines.append(f"Xand_p{product}_{row} prod{product} {row} foot_and{product} VGND {tiles.name('and_present')}")
    parts.append(("Product columns: precharge with foot, inter-plane buffer with keeper, AND crosspoints", lines))

    # OR rows
    lines = []
    for output in range(personality.outputs):
        lines.append(f"Xprecharge_o{output} sum{output} foot_or{output} clk_or VPWR VGND {tiles.name('precharge_row')}")
        lines.append(f"Xkeeper_o{output} sum{output} sum_n{output} VPWR VGND {tiles.name('or_keeper')}")
        lines.append(f"Xoutput{output} sum{output} OUT{output} VPWR VGND {output_tile}")
        for product in range(personality.products):
            if personality.drives(product, output):
                lines.append(f"Xor_p{product}_o{output} sum{output} prod_buf{product} foot_or{output} VGND {tiles.name('or_present')}")
    parts.append(("OR rows: precharge with foot, keeper with its inverter, output inverter, OR crosspoints", lines))
    return parts


def used_tiles(parts):
    """The tiles that the instance lines name, in first use."""
    found = []
    for _, lines in parts:
        for line in lines:
            tile = line.split()[-1]
            if tile not in found:
                found.append(tile)
    return found


def text(personality, sizes, source=None, wiring=None):
    """The macro's CDL: every tile it uses, then the macro.

    wiring, {net: fF}, adds a capacitor from each net to VGND, for a study of the planned wiring only. The CDL of
    the macro never holds one."""
    name = macro_name(personality)
    parts = instances(personality, sizes)
    given = f"clock_fingers={sizes.clock_fingers}, output_fingers={sizes.output_fingers}, stages={sizes.stages}"
    if wiring:
        given += ", with capacitors of the planned wiring"
    source = source or personality.path
    lines = [f"* {name}",
             f"* Generated by uplatile.pla.netlist from {source} and the tile schematics of uplatile.pla.tiles "
             f"({given}); do not edit.", ""]
    for tile in used_tiles(parts):
        lines.append(tiles.schematic(tile))
    lines.append(f".subckt {name} {' '.join(ports(personality))}")
    for comment, part in parts:
        lines += [f"* {comment}"] + part
    if wiring:
        lines.append("* Planned wiring and crosspoint junctions, for a study only")
        lines += [f"Cwire_{net} {net} VGND {value:.4g}f" for net, value in wiring.items()]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def write(personality, sizes, folder, wiring=None):
    """Write FOLDER/<macro>.cdl and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{macro_name(personality)}.cdl"
    path.write_text(text(personality, sizes, relative(personality.path), wiring))
    print(f"wrote {relative(path)}")
    return path
