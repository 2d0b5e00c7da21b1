"""Decoupling capacitors"""

from uplatile.cells.row import RowCell
from uplatile.drawing import GATE_LENGTH, LAYER, LICON, NPC_LICON_ENCLOSURE, POLY_ENDCAP

# Device heights and places, in um
NDIFF = (0.40, 1.30)
PDIFF = (2.30, 3.70)
DIFF_MARGIN = 0.145

# Magic's rule licon.9 with psdm.5a: a poly contact keeps 0.235 um from p diffusion.
PDIFF_CONTACT_SPACE = 0.235


def decap(sites):
    """Gate-tied nfet_01v8 and pfet_01v8_hvt: each gate on the opposite rail, each channel on its own.

    One gate spans the cell between the source columns of its first and last sites."""
    cell = RowCell(f"uplatile__decap_{sites}", sites=sites)
    t = cell.template
    left, right = t.pin_x(0) + 0.04, t.pin_x(sites - 1) - 0.04
    gate = (left + 0.135, right - 0.135)
    assert gate[1] - gate[0] > GATE_LENGTH

    # Diffusion and gates
    for low, high in (NDIFF, PDIFF):
        cell.rect(LAYER.DIFF, DIFF_MARGIN, low, cell.width - DIFF_MARGIN, high)
        cell.rect(LAYER.POLY, gate[0], low - POLY_ENDCAP, gate[1], high + POLY_ENDCAP)

    # Channel contacts to the own rail
    for x in (left, right):
        li = cell.contacts(x, *NDIFF)
        cell.strap(x, 0, li[1])
        li = cell.contacts(x, *PDIFF)
        cell.strap(x, li[3], cell.height)

    # Gate contacts, each strapped to the opposite rail
    nfet_x, pfet_x = t.pin_x(1) - 0.04, t.pin_x(2) + 0.04
    nfet_y = NDIFF[1] + POLY_ENDCAP + 0.165
    pfet_y = PDIFF[0] - PDIFF_CONTACT_SPACE - LICON / 2
    cell.poly_contact(nfet_x, nfet_y)
    pad = cell.poly_contact(pfet_x, pfet_y)
    cell.rect(LAYER.POLY, pad[0], pad[3], pad[2], PDIFF[0] - POLY_ENDCAP)
    cell.strap(nfet_x, nfet_y, cell.height)
    cell.strap(pfet_x, 0, pfet_y)

    # Merge the two npc openings, which lie closer than the npc spacing.
    reach = LICON / 2 + NPC_LICON_ENCLOSURE
    cell.rect(LAYER.NPC, nfet_x - reach, nfet_y - reach, pfet_x + reach, pfet_y + reach)
    return cell


def decap_4():
    return decap(4)


def decap_8():
    return decap(8)
