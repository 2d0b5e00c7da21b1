"""Well tap"""

from uplatile.cells.row import RowCell
from uplatile.drawing import LAYER, RULES

TAP_WIDTH = 0.17
TAP_IMPLANT_ENCLOSURE = 0.125
TAP_LICON_ENCLOSURE = 0.12


def tap_1():
    """Ties the nwell to VPWR through an ntap and the substrate to VGND through a ptap."""
    cell = RowCell("uplatile__tap_1", sites=1, tapped=True)
    t = cell.template
    x = t.pin_x(0)
    implant, space = t["implant.overhang"], RULES["implant_space"]
    left, right = x - TAP_WIDTH / 2, x + TAP_WIDTH / 2

    # Ptap to VGND
    bottom, top = implant + TAP_IMPLANT_ENCLOSURE, t.nwell_bottom - space - TAP_IMPLANT_ENCLOSURE
    cell.rect(LAYER.TAP, left, bottom, right, top)
    li = cell.contacts(x, bottom, top, end=TAP_LICON_ENCLOSURE)
    cell.strap(x, 0, li[1])

    # Ntap to VPWR
    bottom, top = t.nwell_bottom + space + TAP_IMPLANT_ENCLOSURE, cell.height - implant - TAP_IMPLANT_ENCLOSURE
    cell.rect(LAYER.TAP, left, bottom, right, top)
    li = cell.contacts(x, bottom, top, end=TAP_LICON_ENCLOSURE)
    cell.strap(x, li[3], cell.height)
    return cell
