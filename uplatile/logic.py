"""Cell functions"""

import itertools
import re

# Function of each output, in Liberty's syntax, for our cells, the kit cells compared with them and the PLA's
# combinational logic tiles. The input driver is a latch, described by uplatile.characterise.sequential.
FUNCTIONS = {
    "uplatile__inv_2": {"Y": "!A"},
    "uplatile__conb_1": {"HI": "1", "LO": "0"},
    "uplatile__buf_4": {"X": "A"},
    "uplatile__nand2b_1": {"Y": "!(!A_N&B)"},
    "sky130_fd_sc_hd__inv_2": {"Y": "!A"},
    "sky130_fd_sc_hd__conb_1": {"HI": "1", "LO": "0"},
    "sky130_fd_sc_hd__buf_4": {"X": "A"},
    "sky130_fd_sc_hd__nand2b_1": {"Y": "!(!A_N&B)"},
    "uplatile_pla__output_inverter_1": {"Y": "!A"},
    "uplatile_pla__clock_driver_3": {"Y": "A"},
    "uplatile_pla__delay_stage": {"Y": "A&CLK"},
    "uplatile_pla__delay_and": {"Y": "A&CLK"},
}

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    """A function that can't be read."""


def tokens(function):
    result = []
    for match in TOKEN.finditer(function):
        name, constant, symbol = match.groups()
        if name:
            result.append(("name", name))
        elif constant:
            result.append(("constant", constant == "1"))
        elif symbol and not symbol.isspace():
            if symbol not in "!&|^()*+'":
                raise FunctionError(f"'{function}': unknown symbol '{symbol}'")
            result.append(("symbol", symbol))
    return result


def evaluate(function, values):
    """The value of a Liberty function for a dict of input values."""
    items = tokens(function)
    position = 0

    def peek():
        return items[position] if position < len(items) else (None, None)

    def take():
        nonlocal position
        if position >= len(items):
            raise FunctionError(f"'{function}': unexpected end")
        position += 1
        return items[position - 1]

    def primary():
        kind, value = take()
        if kind == "symbol" and value == "!":
            return not primary()
        if kind == "symbol" and value == "(":
            result = either()
            if take() != ("symbol", ")"):
                raise FunctionError(f"'{function}': unbalanced brackets")
            return result
        if kind == "constant":
            return value
        if kind == "name":
            if value not in values:
                raise FunctionError(f"'{function}': no value for {value}")
            return bool(values[value])
        raise FunctionError(f"'{function}': unexpected end or symbol")

    def both():
        result = primary()
        while peek() in (("symbol", "&"), ("symbol", "*")):
            take()
            result = primary() and result
        return result

    def exclusive():
        result = both()
        while peek() == ("symbol", "^"):
            take()
            result = result != both()
        return result

    def either():
        result = exclusive()
        while peek() in (("symbol", "|"), ("symbol", "+")):
            take()
            result = exclusive() or result
        return result

    result = either()
    if position != len(items):
        raise FunctionError(f"'{function}': trailing symbols")
    return result


def inputs(cell):
    """Input pins of a cell, in the order their names first appear in its functions."""
    names = []
    for function in FUNCTIONS.get(cell, {}).values():
        for kind, value in tokens(function):
            if kind == "name" and value not in names:
                names.append(value)
    return names


def states(pins):
    """Every input state, as dicts, counting up with the first pin as the most significant bit."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when(state):
    """A Liberty `when` condition for one input state."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def verilog(function):
    """A Verilog expression for a Liberty function."""
    text = function.replace("!", "~").replace("*", "&").replace("+", "|")
    return {"1": "1'b1", "0": "1'b0"}.get(text.strip(), text)
