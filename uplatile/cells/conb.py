"""Tie cell"""

from uplatile.cells.row import RowCell
from uplatile.drawing import GATE_LENGTH, LAYER, POLY_ENDCAP

# Device heights and places, in um
WIDTH = 0.42
NDIFF_BOTTOM = 0.80
PDIFF_BOTTOM = 2.50
DIFFUSION_LENGTH = 0.67


def conb_1():
    """HI from the drain of a pfet whose gate is LO, and LO from the drain of an nfet whose gate is HI."""
    cell = RowCell("uplatile__conb_1", sites=3)
    t = cell.template
    left, middle, right = t.pin_x(0) + 0.04, t.pin_x(1), t.pin_x(2) - 0.04
    ndiff = (NDIFF_BOTTOM, NDIFF_BOTTOM + WIDTH)
    pdiff = (PDIFF_BOTTOM, PDIFF_BOTTOM + WIDTH)
    high_y, low_y = t.pin_y(4), t.pin_y(6)

    # The pfet on the left and the nfet on the right, sharing the middle column
    cell.rect(LAYER.DIFF, left - 0.125, pdiff[0], left - 0.125 + DIFFUSION_LENGTH, pdiff[1])
    cell.rect(LAYER.DIFF, right + 0.125 - DIFFUSION_LENGTH, ndiff[0], right + 0.125, ndiff[1])
    pgate = (left + 0.135, left + 0.135 + GATE_LENGTH)
    ngate = (middle + 0.135, middle + 0.135 + GATE_LENGTH)

    # Gate of the nfet, brought up to the HI contact on the left
    high_pad = cell.poly_contact(t.pin_x(0) + 0.09, high_y)
    cell.rect(LAYER.POLY, ngate[0], ndiff[0] - POLY_ENDCAP, ngate[1], high_pad[3])
    cell.rect(LAYER.POLY, high_pad[0], high_pad[1], ngate[1], high_pad[3])

    # Gate of the pfet, brought down to the LO contact on the right
    low_pad = cell.poly_contact(t.pin_x(2) - 0.09, low_y)
    cell.rect(LAYER.POLY, pgate[0], low_pad[1], pgate[1], pdiff[1] + POLY_ENDCAP)
    cell.rect(LAYER.POLY, pgate[0], low_pad[1], low_pad[2], low_pad[3])

    # Sources to the rails
    li = cell.contacts(middle, *ndiff)
    cell.strap(middle, 0, li[1])
    li = cell.contacts(middle, *pdiff)
    cell.strap(middle, li[3], cell.height)

    # HI: pfet drain down to the nfet gate
    li = cell.contacts(left, *pdiff)
    cell.rect(LAYER.LI1, t.pin_x(0) - 0.085, high_y - 0.085, high_pad[2] - 0.05, high_y + 0.085)
    cell.strap(left, high_y, li[1])

    # LO: nfet drain up to the pfet gate
    li = cell.contacts(right, *ndiff)
    cell.rect(LAYER.LI1, low_pad[0] + 0.05, low_y - 0.085, t.pin_x(2) + 0.085, low_y + 0.085)
    cell.strap(right, li[3], low_y)

    # Pins
    cell.pin("HI", 0, 4, "OUTPUT")
    cell.pin("LO", 2, 6, "OUTPUT")
    return cell
