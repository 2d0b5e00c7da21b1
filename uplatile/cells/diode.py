"""Antenna diode"""

from uplatile.cells.row import RowCell
from uplatile.drawing import LAYER

# Diffusion of the diode, in um
DIFF = (0.145, 0.40, 0.775, 1.30)

# Contact columns, 0.18 um apart so that the licons keep their spacing
COLUMNS = (0.285, 0.635)


def antdiode_2():
    """An n+ diffusion in the substrate under areaid.diode, whose cathode is the DIODE pin."""
    cell = RowCell("uplatile__antdiode_2", sites=2)
    t = cell.template

    # Diode
    cell.rect(LAYER.DIFF, *DIFF)
    cell.rect(LAYER.AREAID_DIODE, *DIFF)

    # Contacts joined on li1
    plates = [cell.contacts(x, DIFF[1], DIFF[3]) for x in COLUMNS]
    cell.rect(LAYER.LI1, plates[0][0], plates[0][1], plates[1][2], plates[1][3])

    # Pin
    cell.pin("DIODE", 0, 2, "INPUT")
    return cell
