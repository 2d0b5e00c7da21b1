"""Filler cells"""

from uplatile.cells.row import RowCell


def fill_1():
    """One site of rails, wells and implants, with no device."""
    return RowCell("uplatile__fill_1", sites=1)
