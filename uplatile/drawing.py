"""Drawing primitives"""

import math

from uplatile import layers, template

LAYER = layers.LAYER
RULES = layers.RULES

# Kit figures for contacts, in um
LICON = 0.17
MCON = 0.17
VIA = 0.15
LICON_DIFF_ENCLOSURE = 0.04
LICON_DIFF_ENCLOSURE_END = 0.06
LICON_POLY_SPACE = 0.05
LICON_POLY_ENCLOSURE = 0.05
LICON_POLY_ENCLOSURE_END = 0.08
LI1_LICON_ENCLOSURE_END = 0.08
NPC_LICON_ENCLOSURE = 0.1
POLY_ENDCAP = 0.13
GATE_LENGTH = 0.15
CONTACT_PITCH = 0.34

# Margins from a cell's edges, in um (doc/library.md)
DIFF_MARGIN = 0.135
POLY_MARGIN = 0.105
NPC_MARGIN = 0.135

# Places along a row of devices, in um
DIFF_END = LICON / 2 + LICON_DIFF_ENCLOSURE
FIRST_COLUMN = DIFF_MARGIN + DIFF_END
EDGE_PAD = NPC_MARGIN + LICON / 2 + NPC_LICON_ENCLOSURE
DIFF_BREAK = 2 * DIFF_END + RULES["difftap_space"]
GATE_OFFSET = LICON / 2 + LICON_POLY_SPACE
PAD_HALF_WIDTH = LICON / 2 + LICON_POLY_ENCLOSURE

# A poly contact beside a drain column keeps the poly spacing from the gate on the column's far side.
PAD_BESIDE = RULES["poly_space"] - GATE_OFFSET + PAD_HALF_WIDTH

# Places up a cell, in um
HALF_LI1 = RULES["li1_width"] / 2

# The li1 of a contact column runs this far past its diffusion.
OVERRUN = LI1_LICON_ENCLOSURE_END - LICON_DIFF_ENCLOSURE_END

# The li1 of a poly contact reaches this far above and below its centre.
PAD_REACH = LICON / 2 + LI1_LICON_ENCLOSURE_END

# The li1 of a poly contact keeps the li1 spacing from the contact columns above and below it.
PAD_CLEARANCE = PAD_REACH + RULES["li1_space"] + OVERRUN


def snap(value):
    """Round to the manufacturing grid of 5 nm."""
    return round(round(value / 0.005) * 0.005, 3)


class Drawing:
    """A cell or tile under construction, with helpers that draw in um.

    rail_inner is how far the li1 under each rail reaches into the cell from its edge. licon_gate_space is the
    least space from a diffusion contact to a gate, which the kit relaxes inside areaid.standardc."""

    rail_inner = HALF_LI1
    licon_gate_space = LICON_POLY_SPACE

    def __init__(self, name, width, height):
        import gdsfactory as gf

        layers.activate()
        self.template = template.load()
        self.name = name
        self.width = snap(width)
        self.height = snap(height)
        self.component = gf.Component(name)
        self.pins = {}

    @property
    def rail_clearance(self):
        """The least height of a drain column's contacts above the bottom edge, clear of the li1 under VGND."""
        return self.rail_inner + RULES["li1_space"] + OVERRUN

    # Shapes

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(snap, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.name}: empty rectangle on {layer} at ({x0}, {y0})")
        self.component.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, cross_section, points):
        """A wire through points, drawn with one of the project's cross-sections."""
        import gdsfactory as gf

        path = gf.Path([(snap(x), snap(y)) for x, y in points])
        self.component.add_ref(path.extrude(cross_section))

    def strap(self, x, y0, y1):
        """A vertical li1 wire of the kit's least width, centred on x."""
        self.wire("li1", [(x, min(y0, y1)), (x, max(y0, y1))])

    def label(self, text, layer, x, y):
        self.component.add_label(text, position=(snap(x), snap(y)), layer=layer)

    # Wells and implants

    def nwell(self, x0, y0, x1, y1):
        """An nwell with hvtp over it, for pfet_01v8_hvt."""
        self.rect(LAYER.NWELL, x0, y0, x1, y1)
        self.rect(LAYER.HVTP, x0, y0, x1, y1)

    def implants(self, x0, x1, split, bottom, top):
        """nsdm from bottom up to split and psdm from split up to top."""
        self.rect(LAYER.NSDM, x0, bottom, x1, split)
        self.rect(LAYER.PSDM, x0, split, x1, top)

    # Contacts

    def contacts(self, x, y0, y1, end=LICON_DIFF_ENCLOSURE_END):
        """A column of licons over diffusion from y0 to y1, covered by li1. Returns the li1 rectangle."""
        count = max(1, int((y1 - y0 - LICON - 2 * end) // CONTACT_PITCH + 1e-9) + 1)
        span = (count - 1) * CONTACT_PITCH + LICON
        bottom = (y0 + y1) / 2 - span / 2
        for k in range(count):
            self.square(LAYER.LICON1, x, bottom + LICON / 2 + k * CONTACT_PITCH, LICON)
        li = (x - LICON / 2, bottom - LI1_LICON_ENCLOSURE_END, x + LICON / 2, bottom + span + LI1_LICON_ENCLOSURE_END)
        self.rect(LAYER.LI1, *li)
        return tuple(map(snap, li))

    def poly_contact(self, x, y):
        """A licon on a poly pad, opened by npc, covered by li1. Returns the poly pad."""
        pad = (x - LICON / 2 - LICON_POLY_ENCLOSURE, y - LICON / 2 - LICON_POLY_ENCLOSURE_END,
               x + LICON / 2 + LICON_POLY_ENCLOSURE, y + LICON / 2 + LICON_POLY_ENCLOSURE_END)
        self.rect(LAYER.POLY, *pad)
        self.square(LAYER.LICON1, x, y, LICON)
        self.rect(LAYER.LI1, x - LICON / 2, y - LICON / 2 - LI1_LICON_ENCLOSURE_END, x + LICON / 2, y + LICON / 2 + LI1_LICON_ENCLOSURE_END)
        self.square(LAYER.NPC, x, y, LICON + 2 * NPC_LICON_ENCLOSURE)
        return tuple(map(snap, pad))

    # Pins

    def pin(self, net, column, row, direction):
        """An li1 pin on the track crossing of column and row, labelled on li1."""
        x, y = self.template.pin_x(column), self.template.pin_y(row)
        box = (x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)
        self.rect(LAYER.LI1, *box)
        self.rect(LAYER.LI1_PIN, *box)
        self.label(net, LAYER.LI1_LABEL, x, y)
        self.pins[net] = {"layer": "li1", "rects": [tuple(map(snap, box))], "direction": direction, "use": "SIGNAL"}
        return x, y


# Devices

def gate_pitch(length, space=LICON_POLY_SPACE):
    """From one contact column to the next across a gate, with space from each contact to the gate."""
    return LICON + 2 * space + length


def sites(span):
    """The number of sites that holds a drawing span um wide."""
    return math.ceil(snap(span) / template.load().site_width - 1e-9)


def nfet_diffusion(cell_name, name, top, width):
    """The diffusion of an nfet whose top edge is at top.

    Poly keeps its margin from the bottom edge too, where the flipped row's cell meets this one."""
    widest = snap(top - POLY_ENDCAP - POLY_MARGIN)
    if width > widest + 1e-9:
        raise ValueError(f"{cell_name}: {name} W {width} um brings its poly within {POLY_MARGIN} um of the bottom "
                         f"edge; the widest nfet is {widest} um")
    return snap(top - width), top


def pfet_diffusion(cell_name, name, bottom, width, height=None):
    """The diffusion of a pfet whose bottom edge is at bottom, in a cell of the row's height unless given."""
    height = template.load().height if height is None else height
    widest = snap(height - POLY_MARGIN - POLY_ENDCAP - bottom)
    if width > widest + 1e-9:
        raise ValueError(f"{cell_name}: {name} W {width} um brings its poly within {POLY_MARGIN} um of the top edge; "
                         f"the widest pfet is {widest} um")
    return bottom, snap(bottom + width)


def fingers(cell, first, count, length, ndiff, pdiff):
    """Diffusion for count gates in a row from the contact column at x = first, and the gates across it.

    Returns the contact columns and the gates, each as (left, right)."""
    pitch = gate_pitch(length, cell.licon_gate_space)
    offset = LICON / 2 + cell.licon_gate_space
    columns = [snap(first + k * pitch) for k in range(count + 1)]
    gates = [(x + offset, x + offset + length) for x in columns[:-1]]
    for low, high in (ndiff, pdiff):
        cell.rect(LAYER.DIFF, columns[0] - DIFF_END, low, columns[-1] + DIFF_END, high)
    for left, right in gates:
        cell.rect(LAYER.POLY, left, ndiff[0] - POLY_ENDCAP, right, pdiff[1] + POLY_ENDCAP)
    return columns, gates


def centred(low, high):
    """A span for a contact column whose centre lies on the manufacturing grid.

    Trim one grid step off the top of a span that is an odd number of steps long, because contacts() centres its
    licons in the span, and a licon snapped from off the grid can come out under the least width."""
    grid = template.load()["grid.manufacturing"]
    if round((low + high) / grid) % 2:
        high = snap(high - grid)
    return low, high


def to_rails(cell, x, ndiff=None, pdiff=None):
    """Source contacts at x, strapped down to VGND and up to VPWR."""
    if ndiff:
        li = cell.contacts(x, *centred(*ndiff))
        cell.strap(x, 0, li[1])
    if pdiff:
        li = cell.contacts(x, *centred(*pdiff))
        cell.strap(x, li[3], cell.height)


def nfet_drain(cell, x, ndiff):
    """Drain contacts at x, clear of the li1 under VGND. Returns the li1 rectangle."""
    return cell.contacts(x, *centred(max(ndiff[0], cell.rail_clearance), ndiff[1]))


def pfet_drain(cell, x, pdiff):
    """Drain contacts at x, clear of the li1 under VPWR. Returns the li1 rectangle."""
    return cell.contacts(x, *centred(pdiff[0], min(pdiff[1], cell.height - cell.rail_clearance)))


def drains(cell, x, ndiff, pdiff):
    """Both drains at x, joined by a strap."""
    low, high = nfet_drain(cell, x, ndiff), pfet_drain(cell, x, pdiff)
    cell.strap(x, low[1], high[3])


def join_pad(cell, column, x, y):
    """Join the li1 of a poly contact at (x, y) to the strap of a contact column.

    Cover the pad's whole height, because a narrower bridge leaves notches under the li1 spacing above and below it."""
    cell.rect(LAYER.LI1, column, y - PAD_REACH, x, y + PAD_REACH)


def join_npc(cell, first, second):
    """Merge the npc openings of two poly contacts at (x, y) that lie closer than the npc spacing."""
    reach = LICON / 2 + NPC_LICON_ENCLOSURE
    boxes = [(x - reach, y - reach, x + reach, y + reach) for x, y in (first, second)]
    gap = max(boxes[1][0] - boxes[0][2], boxes[0][0] - boxes[1][2],
              boxes[1][1] - boxes[0][3], boxes[0][1] - boxes[1][3])
    if gap < RULES["npc_space"]:
        cell.rect(LAYER.NPC, min(box[0] for box in boxes), min(box[1] for box in boxes),
                  max(box[2] for box in boxes), max(box[3] for box in boxes))


def pin_column(x):
    """The pin grid's column nearest to x."""
    t = template.load()
    return round((x - t["pins.x_offset"]) / t["pins.x_pitch"])
