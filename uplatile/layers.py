"""Layer map and cross-sections"""

import os

# Stop gdsfactory from importing the machine's PDK=sky130A as a module.
os.environ.pop("PDK", None)

import gdsfactory as gf
from gdsfactory.cross_section import cross_section
from gdsfactory.technology import LayerMap

from uplatile import template


class Layers(LayerMap):
    NWELL = (64, 20)
    NWELL_PIN = (64, 16)
    NWELL_LABEL = (64, 5)
    PWELL_PIN = (122, 16)
    PWELL_LABEL = (64, 59)
    DIFF = (65, 20)
    TAP = (65, 44)
    POLY = (66, 20)
    LICON1 = (66, 44)
    NPC = (95, 20)
    NSDM = (93, 44)
    PSDM = (94, 20)
    HVTP = (78, 44)
    LI1 = (67, 20)
    LI1_PIN = (67, 16)
    LI1_LABEL = (67, 5)
    MCON = (67, 44)
    MET1 = (68, 20)
    MET1_PIN = (68, 16)
    MET1_LABEL = (68, 5)
    VIA = (68, 44)
    MET2 = (69, 20)
    MET2_PIN = (69, 16)
    MET2_LABEL = (69, 5)
    VIA2 = (69, 44)
    MET3 = (70, 20)
    MET3_PIN = (70, 16)
    MET3_LABEL = (70, 5)
    AREAID_STANDARDC = (81, 4)
    AREAID_DIODE = (81, 23)
    PR_BOUNDARY = (235, 4)


LAYER = Layers

# Kit rules that the generators use, in um (sky130 periodic rules)
RULES = {
    "li1_width": 0.17,
    "met1_width": 0.14,
    "difftap_space": 0.27,
    "poly_space": 0.21,
    "li1_space": 0.17,
    "npc_space": 0.27,
    "implant_space": 0.38,
}


def li1(width=RULES["li1_width"], **kwargs):
    """Local interconnect wire, the kit's least width by default."""
    return cross_section(width=width, layer=LAYER.LI1, **kwargs)


def met1(width=RULES["met1_width"], **kwargs):
    """First metal wire; rails take the template's width."""
    return cross_section(width=width, layer=LAYER.MET1, **kwargs)


def met1_rail(**kwargs):
    return met1(width=template.load()["rails.width"], **kwargs)


PDK = gf.Pdk(name="uplatile", layers=LAYER, cross_sections={"li1": li1, "met1": met1, "met1_rail": met1_rail})


def activate():
    """Make the project's PDK the active one, before anything is drawn."""
    PDK.activate()
    return PDK
