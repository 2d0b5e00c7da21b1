"""PLA tile schematics"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "uplatile.pla.tiles.schematic"

# Tile names share this prefix; a sized tile ends in its drive, as uplatile_pla__output_inverter_2
PREFIX = "uplatile_pla__"

# Device models of the tiles
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# Sizes in um
LENGTH = 0.15
NARROWEST = 0.42           # least width of any tile device, since tiles carry no areaid.standardc
UNIT_NFET = 0.42           # one finger of a tile inverter
UNIT_PFET = 0.84
CROSSPOINT_NFET = 0.42     # AND and OR crosspoints
PRECHARGE_PFET = 0.84      # precharge of a product column or an OR row
FOOT_NFET = 0.84           # foot of a product column or an OR row
LATCH_NFET = 0.42          # clock inverter, pass gates and feedback of the input latch
LATCH_PFET = 0.42
NAND_NFET = 0.42           # NAND of a delay-chain stage
NAND_PFET = 0.42
SENSE_NFET = 0.42          # small inverter that gates the OR line's keeper
SENSE_PFET = 0.42

# Keepers: pfet_01v8_hvt W 0.42 um L 0.8 um.
# Keep L out of 0.4 to 0.55 um, where a 0.42 um device is anomalously strong at ss, and off 0.6 um,
# which stops ngspice at ss with a BSIM4 parameter error.
KEEPER_WIDTH = 0.42
KEEPER_LENGTH = 0.8

# Fingers of the final AND's inverter, which drives clk_or across the planes
DELAY_AND_FINGERS = 2

# Tiles of fixed size, and those that take their drive in fingers from the logical-effort sizing
FIXED = ("input_driver", "and_present", "and_empty", "or_present", "or_empty", "precharge_column", "precharge_row",
         "interplane_buffer", "or_keeper", "delay_stage", "delay_and", "tap")
SIZED = ("output_inverter", "clock_driver")


class TileError(ValueError):
    """A tile name or size that the generator does not make."""


def device(name, drain, gate, source, kind, width, length=LENGTH):
    """One device line, its body on the rail of its kind."""
    if width < NARROWEST:
        raise TileError(f"{name}: W {width} um is under the {NARROWEST} um that a tile device needs")
    model, body = (NFET, "VGND") if kind == "nfet" else (PFET, "VPWR")
    return f"{name} {drain} {gate} {source} {body} {model} w={round(width, 3)} l={round(length, 3)}"


def inverter(label, input_net, output_net, fingers=1, nfet=UNIT_NFET, pfet=UNIT_PFET):
    """Device lines of an inverter of one or more fingers."""
    lines = []
    for finger in range(fingers):
        lines.append(device(f"XN{label}{finger}", output_net, input_net, "VGND", "nfet", nfet))
        lines.append(device(f"XP{label}{finger}", output_net, input_net, "VPWR", "pfet", pfet))
    return lines


def nand(label, first, second, output_net):
    """Device lines of a two-input NAND, first next to the output in the nfet stack."""
    return [device(f"XN{label}0", output_net, first, f"stack_{label.lower()}", "nfet", NAND_NFET),
            device(f"XN{label}1", f"stack_{label.lower()}", second, "VGND", "nfet", NAND_NFET),
            device(f"XP{label}0", output_net, first, "VPWR", "pfet", NAND_PFET),
            device(f"XP{label}1", output_net, second, "VPWR", "pfet", NAND_PFET)]


# Tiles

def input_driver():
    """Latch transparent while CLK is low, then the true and complement literal drivers."""
    lines = inverter("C", "CLK", "clock_n", nfet=LATCH_NFET, pfet=LATCH_PFET)
    lines += [device("XNG0", "D", "clock_n", "stored", "nfet", LATCH_NFET),
              device("XPG0", "D", "CLK", "stored", "pfet", LATCH_PFET)]
    lines += inverter("S", "stored", "held_n")
    lines += inverter("F", "held_n", "held", nfet=LATCH_NFET, pfet=LATCH_PFET)
    lines += [device("XNG1", "held", "CLK", "stored", "nfet", LATCH_NFET),
              device("XPG1", "held", "clock_n", "stored", "pfet", LATCH_PFET)]
    lines += inverter("T", "held_n", "LIT_T")
    lines += inverter("K", "held", "LIT_C")
    comment = ("LIT_T = D and LIT_C = !D while CLK is low; both hold the value D had when CLK rose. "
               "The pass gate from D is on while CLK is low, the feedback pass gate while CLK is high.")
    return "D CLK LIT_T LIT_C VPWR VGND", lines, comment


def and_present():
    return "PROD LIT FOOT VGND", [device("XN0", "PROD", "LIT", "FOOT", "nfet", CROSSPOINT_NFET)], \
        "AND crosspoint: the product line is pulled to the column's foot while LIT is high."


def and_empty():
    return "PROD LIT FOOT VGND", [], "Empty AND crosspoint: the same wires as the present one, no device."


def or_present():
    return "SUM PROD_BUF FOOT VGND", [device("XN0", "SUM", "PROD_BUF", "FOOT", "nfet", CROSSPOINT_NFET)], \
        "OR crosspoint: the OR line is pulled to the row's foot while PROD_BUF is high."


def or_empty():
    return "SUM PROD_BUF FOOT VGND", [], "Empty OR crosspoint: the same wires as the present one, no device."


def precharge(what):
    lines = [device("XP0", "LINE", "CLK", "VPWR", "pfet", PRECHARGE_PFET),
             device("XN0", "FOOT", "CLK", "VGND", "nfet", FOOT_NFET)]
    return "LINE FOOT CLK VPWR VGND", lines, f"Precharge of {what}: LINE is pulled high while CLK is low, FOOT is held to VGND while CLK is high."


def precharge_column():
    return precharge("a product column")


def precharge_row():
    return precharge("an OR row")


def interplane_buffer():
    """Two inverters from the product line to prod_buf, and the product line's keeper."""
    lines = inverter("0", "PROD", "PROD_N") + inverter("1", "PROD_N", "PROD_BUF")
    lines.append(device("XPK", "PROD", "PROD_N", "VPWR", "pfet", KEEPER_WIDTH, KEEPER_LENGTH))
    return "PROD PROD_N PROD_BUF VPWR VGND", lines, \
        "PROD_BUF follows PROD. The keeper holds PROD high while PROD_N is low."


def or_keeper():
    """Weak keeper on the OR line, gated by a small inverter of its own."""
    lines = inverter("0", "SUM", "SUM_N", nfet=SENSE_NFET, pfet=SENSE_PFET)
    lines.append(device("XPK", "SUM", "SUM_N", "VPWR", "pfet", KEEPER_WIDTH, KEEPER_LENGTH))
    return "SUM SUM_N VPWR VGND", lines, \
        "The keeper holds SUM high while SUM_N is low, whatever the load on the output."


def delay_stage():
    """NAND with CLK, then an inverter: Y = A & CLK."""
    lines = nand("A", "A", "CLK", "Y_N") + inverter("I", "Y_N", "Y")
    return "A CLK Y VPWR VGND", lines, "Y = A & CLK, so the chain falls within one stage of CLK falling."


def delay_and():
    """The chain's final AND with CLK, which drives clk_or."""
    lines = nand("A", "A", "CLK", "Y_N") + inverter("I", "Y_N", "Y", DELAY_AND_FINGERS)
    return "A CLK Y VPWR VGND", lines, f"Y = A & CLK, with an inverter of {DELAY_AND_FINGERS} fingers on the OR plane's clock."


def tap():
    return "VPWR VGND", [], "Macro tap: ties the wells of the macro to VPWR and VGND, with no device."


def output_inverter(fingers):
    return "A Y VPWR VGND", inverter("0", "A", "Y", fingers), f"Y = !A, {fingers} fingers of the unit inverter."


def clock_driver(fingers):
    lines = inverter("0", "A", "A_N") + inverter("1", "A_N", "Y", fingers)
    return "A Y VPWR VGND", lines, f"Y = A through the unit inverter and an inverter of {fingers} fingers."


# Names

def name(tile, fingers=None):
    """The full name of a tile, with its drive where it is sized."""
    if tile in FIXED and fingers is None:
        return PREFIX + tile
    if tile in SIZED and isinstance(fingers, int) and not isinstance(fingers, bool) and fingers >= 1:
        return f"{PREFIX}{tile}_{fingers}"
    raise TileError(f"no tile {tile!r} with drive {fingers!r}; fixed tiles are {', '.join(FIXED)}, sized ones {', '.join(SIZED)}")


def parse(full):
    """(tile, fingers or None) of a full tile name."""
    if not full.startswith(PREFIX):
        raise TileError(f"{full}: a tile name starts with {PREFIX}")
    rest = full[len(PREFIX):]
    if rest in FIXED:
        return rest, None
    match = re.fullmatch(r"([a-z_]+)_([1-9][0-9]*)", rest)
    if match and match.group(1) in SIZED:
        return match.group(1), int(match.group(2))
    raise TileError(f"{full}: no such tile")


def made(full):
    """(ports, device lines, comment) of a tile named in full."""
    tile, fingers = parse(full)
    maker = globals()[tile]
    return maker(fingers) if fingers is not None else maker()


def ports(full):
    """The ports of a tile named in full, in order."""
    return made(full)[0].split()


def schematic(full):
    """The SPICE subcircuit of a tile, named in full, as text."""
    _, fingers = parse(full)
    ports, lines, comment = made(full)
    names = [line.split()[0] for line in lines]
    repeated = sorted({device_name for device_name in names if names.count(device_name) > 1})
    if repeated:
        raise TileError(f"{full}: device names {', '.join(repeated)} are used twice")
    given = f"fingers={fingers}" if fingers is not None else ""
    text = [f"* Generated by {GENERATOR}('{full}'){'' if not given else ' with ' + given}; do not edit.",
            f"* {comment}",
            f".subckt {full} {ports}"] + lines + [f".ends {full}", ""]
    return "\n".join(text)


def write(names, folder):
    """Write each named tile's schematic as folder/NAME.spice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for full in names:
        path = folder / f"{full}.spice"
        path.write_text(schematic(full))
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")

