"""Inverters"""

from uplatile.cells.row import RowCell
from uplatile.drawing import GATE_LENGTH, LAYER, POLY_ENDCAP

# Device heights and places, in um
NFET_WIDTH = 0.65
PFET_WIDTH = 0.65
NDIFF_BOTTOM = 0.60
PDIFF_BOTTOM = 2.30
DIFF_LEFT = 0.145


def inv_2():
    """Y = !A with two fingers of nfet_01v8 and pfet_01v8_hvt, drains shared in the middle column."""
    cell = RowCell("uplatile__inv_2", sites=3)
    t = cell.template
    columns = [t.pin_x(0) + 0.04, t.pin_x(1), t.pin_x(2) - 0.04]
    right = cell.width - DIFF_LEFT
    gates = [(columns[k] + 0.085 + 0.05, columns[k] + 0.085 + 0.05 + GATE_LENGTH) for k in (0, 1)]
    ndiff = (NDIFF_BOTTOM, NDIFF_BOTTOM + NFET_WIDTH)
    pdiff = (PDIFF_BOTTOM, PDIFF_BOTTOM + PFET_WIDTH)

    # Diffusion
    cell.rect(LAYER.DIFF, DIFF_LEFT, ndiff[0], right, ndiff[1])
    cell.rect(LAYER.DIFF, DIFF_LEFT, pdiff[0], right, pdiff[1])

    # Gate fingers, joined at the input contact
    input_y = t.pin_y(5)
    for x0, x1 in gates:
        cell.rect(LAYER.POLY, x0, ndiff[0] - POLY_ENDCAP, x1, pdiff[1] + POLY_ENDCAP)
    pad = cell.poly_contact(t.pin_x(0) + 0.09, input_y)
    cell.rect(LAYER.POLY, pad[0], pad[1], gates[1][1], pad[3])

    # Sources to the rails
    for x in (columns[0], columns[2]):
        li = cell.contacts(x, *ndiff)
        cell.strap(x, 0, li[1])
        li = cell.contacts(x, *pdiff)
        cell.strap(x, li[3], cell.height)

    # Shared drain column
    low = cell.contacts(columns[1], *ndiff)
    high = cell.contacts(columns[1], *pdiff)
    cell.strap(columns[1], low[1], high[3])

    # Pins
    cell.rect(LAYER.LI1, t.pin_x(0) - 0.085, input_y - 0.085, pad[2] - 0.05, input_y + 0.085)
    cell.pin("A", 0, 5, "INPUT")
    cell.pin("Y", 1, 5, "OUTPUT")
    return cell
