"""NAND gates"""

from uplatile import template
from uplatile.cells.buffer import check_size, device, header
from uplatile.cells.row import RowCell
from uplatile.drawing import (DIFF_BREAK, EDGE_PAD, FIRST_COLUMN, HALF_LI1, LAYER, PAD_BESIDE, PAD_CLEARANCE, PAD_REACH,
                              RULES, drains, fingers, gate_pitch, join_npc, join_pad, nfet_diffusion, nfet_drain,
                              pfet_diffusion, pfet_drain, pin_column, sites, snap, to_rails)

# Sizes in um from the sizing study, doc/sizing.md: its pair for the NAND, and the kit's narrower input inverter
INPUT_NFET = 0.42
INPUT_PFET = 0.42
NFET = 0.65
PFET = 0.65
INPUT_LENGTH = 0.15
LENGTH = 0.15


def check_sizes(name, sizes):
    """Refuse device sizes that are off the grid or outside the kit's models."""
    for key in ("input_nfet", "input_pfet"):
        check_size(name, key, sizes[key], sizes["input_length"])
    for key in ("nfet", "pfet"):
        check_size(name, key, sizes[key], sizes["length"])


def schematic(input_nfet=INPUT_NFET, input_pfet=INPUT_PFET, nfet=NFET, pfet=PFET, input_length=INPUT_LENGTH,
              length=LENGTH):
    """The schematic of uplatile__nand2b_1 for these sizes, as SPICE text."""
    name = "uplatile__nand2b_1"
    sizes = {"input_nfet": input_nfet, "input_pfet": input_pfet, "nfet": nfet, "pfet": pfet,
             "input_length": input_length, "length": length}
    check_sizes(name, sizes)
    lines = [header("uplatile.cells.nand.schematic", sizes),
             "* Y = !(!A_N & B): an inverter on A_N drives the nfet next to Y and one of the two parallel pfets.",
             f".subckt {name} A_N B VGND VNB VPB VPWR Y",
             device("XN0", "inverted A_N VGND VNB", "nfet", input_nfet, input_length),
             device("XP0", "inverted A_N VPWR VPB", "pfet", input_pfet, input_length),
             device("XN1", "Y inverted stack VNB", "nfet", nfet, length),
             device("XN2", "stack B VGND VNB", "nfet", nfet, length),
             device("XP1", "Y inverted VPWR VPB", "pfet", pfet, length),
             device("XP2", "Y B VPWR VPB", "pfet", pfet, length),
             f".ends {name}", ""]
    return "\n".join(lines)


def nand2b_1(input_nfet=INPUT_NFET, input_pfet=INPUT_PFET, nfet=NFET, pfet=PFET, input_length=INPUT_LENGTH,
             length=LENGTH):
    """Y = !(!A_N & B): the NAND2 on the left with B on its left gate, and the inverter on A_N at the right edge.

    The series nfets run from VGND through the B gate and the inverted gate to Y. The pfets share Y in the middle
    column, and Y turns down on the output track to the nfet drain on the right."""
    name = "uplatile__nand2b_1"
    check_sizes(name, {"input_nfet": input_nfet, "input_pfet": input_pfet, "nfet": nfet, "pfet": pfet,
                       "input_length": input_length, "length": length})
    pitch, input_pitch = gate_pitch(length), gate_pitch(input_length)

    # Heights: the inputs on the middle track, the output bar on the track below, the inverted pad above that
    t = template.load()
    input_y, output_y = t.pin_y(5), t.pin_y(4)
    inverted_y = snap(output_y + HALF_LI1 + RULES["li1_space"] + PAD_REACH)
    nfet_top, pfet_bottom = snap(input_y - PAD_CLEARANCE), snap(inverted_y + PAD_CLEARANCE)
    nand = nfet_diffusion(name, "nfet", nfet_top, nfet), pfet_diffusion(name, "pfet", pfet_bottom, pfet)
    inverter = (nfet_diffusion(name, "input_nfet", nfet_top, input_nfet),
                pfet_diffusion(name, "input_pfet", pfet_bottom, input_pfet))

    # Width: the NAND2 at the left edge, the inverter at the right edge
    cell = RowCell(name, sites=sites(2 * FIRST_COLUMN + 2 * pitch + DIFF_BREAK + input_pitch))
    nand_columns, nand_gates = fingers(cell, FIRST_COLUMN, 2, length, *nand)
    inverter_left = cell.width - FIRST_COLUMN - input_pitch
    inverter_columns, inverter_gates = fingers(cell, inverter_left, 1, input_length, *inverter)

    # Sources to the rails
    to_rails(cell, nand_columns[0], *nand)
    to_rails(cell, nand_columns[2], pdiff=nand[1])
    to_rails(cell, inverter_columns[1], *inverter)

    # Output Y: pfet drain in the middle column, nfet drain on the right, joined on the output track
    high = pfet_drain(cell, nand_columns[1], nand[1])
    low = nfet_drain(cell, nand_columns[2], nand[0])
    cell.strap(nand_columns[1], output_y, high[3])
    cell.strap(nand_columns[2], low[1], output_y)
    left, right = nand_columns[1] - HALF_LI1, nand_columns[2] + HALF_LI1
    cell.rect(LAYER.LI1, left, output_y - HALF_LI1, right, output_y + HALF_LI1)

    # Inverter drains
    drains(cell, inverter_columns[0], *inverter)

    # Input B on a pad left of the NAND2's first gate
    pad = cell.poly_contact(EDGE_PAD, input_y)
    cell.rect(LAYER.POLY, pad[0], pad[1], nand_gates[0][1], pad[3])

    # Input A_N on a pad right of the inverter's gate
    pad = cell.poly_contact(cell.width - EDGE_PAD, input_y)
    cell.rect(LAYER.POLY, inverter_gates[0][0], pad[1], pad[2], pad[3])

    # Inverted A_N to the gate next to Y, from a pad beside the inverter's drain column
    x = inverter_columns[0] - PAD_BESIDE
    pad = cell.poly_contact(x, inverted_y)
    cell.rect(LAYER.POLY, nand_gates[1][0], pad[1], pad[2], pad[3])
    join_pad(cell, inverter_columns[0], x, inverted_y)
    join_npc(cell, (x, inverted_y), (cell.width - EDGE_PAD, input_y))

    # Pins
    cell.pin("B", 0, 5, "INPUT")
    cell.pin("A_N", cell.sites - 1, 5, "INPUT")
    cell.pin("Y", pin_column((nand_columns[1] + nand_columns[2]) / 2), 4, "OUTPUT")
    return cell
