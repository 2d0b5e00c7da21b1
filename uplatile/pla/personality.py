"""PLA personality reader"""

import dataclasses
import re
from pathlib import Path

# Characters of a cube row
INPUT_CHARACTERS = "01-"
OUTPUT_CHARACTERS = "01~-"

# Directives and the number of values each takes; None takes one name per input or output
DIRECTIVES = {".i": 1, ".o": 1, ".p": 1, ".type": 1, ".ilb": None, ".ob": None, ".e": 0, ".end": 0}

# Types of personality accepted
TYPES = ("fd",)

WHOLE = re.compile(r"[0-9]+")
PRINTABLE = re.compile(r"[\x20-\x7e\t]*")


class PersonalityError(ValueError):
    """A personality file that can't be used, with its file and line."""


@dataclasses.dataclass(frozen=True)
class Cube:
    """One cube row with its raw characters and its line in the file."""

    inputs: str
    outputs: str
    line: int


@dataclasses.dataclass(frozen=True)
class Personality:
    """The counts, port names and cubes of a personality file, cubes in file order."""

    name: str
    inputs: int
    outputs: int
    input_names: tuple
    output_names: tuple
    cubes: tuple
    declared_products: int | None
    path: Path

    @property
    def products(self):
        return len(self.cubes)

    def drives(self, cube, output):
        """Whether a cube (a Cube or its product index) places a crosspoint on an output (its index).

        Only `1` drives. `0` and `~` do not, and neither does `-`, the don't-care of type fd."""
        if isinstance(cube, int):
            cube = self.cubes[cube]
        if not 0 <= output < self.outputs:
            raise IndexError(f"{self.name}: output {output} outside 0 to {self.outputs - 1}")
        return cube.outputs[output] == "1"


def whole(text, where, directive, least):
    """The whole number of a directive, at least least."""
    if not WHOLE.fullmatch(text) or int(text) < least:
        wanted = "a positive whole number" if least > 0 else "a whole number"
        raise PersonalityError(f"{where}: {directive} {text} is not {wanted}")
    return int(text)


def check_part(text, characters, width, part, directive, where):
    """Refuse a cube part of the wrong width or with a character outside its set."""
    if len(text) != width:
        raise PersonalityError(f"{where}: {part} part '{text}' has {len(text)} characters, but {directive} {width} "
                               f"needs {width}")
    for column, character in enumerate(text, start=1):
        if character not in characters:
            allowed = ", ".join(f"'{allowed}'" for allowed in characters)
            raise PersonalityError(f"{where}: {part} part '{text}' has '{character}' at column {column}, which is not "
                                   f"one of {allowed}")


def read(path):
    """The personality in a Berkeley PLA (espresso) file of type fd.

    The reader takes `.i`, `.o`, `.ilb`, `.ob`, `.p`, `.type fd`, cube rows and a closing `.e` or `.end`, and refuses
    anything else with the file name and line number. Beyond the espresso manual it holds these rules.

    - Every directive precedes the first cube row, and `.ilb` and `.ob` follow `.i` and `.o`.
    - Each directive appears once, `.type` may be absent, and `.p` may be absent, in which case the rows are counted.
    - A line starting with `#` is a comment. A `#` anywhere else is text of the line.
    - Fields are separated by spaces and tabs. A cube row has exactly an input part and an output part.
    - The file ends with `.e` or `.end`, and only blank lines may follow it, so that a cut file is refused.
    - Names in `.ilb` and `.ob` are distinct across both lists, so that each names one port of the macro.
    - Lines end in LF or CR LF, and only printable ASCII and tabs are accepted.
    - A cube may repeat another, drive no output, or have no literal. Each is a valid if wasteful product.
    """
    path = Path(path)

    # Read the text
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise PersonalityError(f"{path}:1: no such personality file") from None
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise PersonalityError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not ASCII") from None
    lines = text.replace("\r\n", "\n").split("\n")
    if lines and lines[-1] == "":
        lines.pop()

    # Refuse an empty file
    meaningful = [number for number, line in enumerate(lines, start=1) if line.strip() and not line.lstrip().startswith("#")]
    if not meaningful:
        raise PersonalityError(f"{path}:{max(len(lines), 1)}: empty personality file, no directive or cube row")

    # Read the lines
    values = {}
    seen = {}
    cubes = []
    end = None
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        if not PRINTABLE.fullmatch(line):
            character = next(character for character in line if not PRINTABLE.fullmatch(character))
            raise PersonalityError(f"{where}: character {character!r} is not printable ASCII")
        words = line.split()

        # Skip blank lines, refuse text after the end, skip comments
        if not words:
            continue
        if end is not None:
            raise PersonalityError(f"{where}: text after {end[0]} on line {end[1]}")
        if words[0].startswith("#"):
            continue

        # Directives
        if words[0].startswith("."):
            directive, arguments = words[0], words[1:]
            if directive not in DIRECTIVES:
                raise PersonalityError(f"{where}: unknown directive {directive}")
            if directive in seen:
                raise PersonalityError(f"{where}: {directive} repeats line {seen[directive]}")
            if cubes and directive not in (".e", ".end"):
                raise PersonalityError(f"{where}: {directive} after the first cube row on line {cubes[0].line}")
            seen[directive] = number
            count = DIRECTIVES[directive]
            if count is not None and len(arguments) != count:
                raise PersonalityError(f"{where}: {directive} takes {count} value{'' if count == 1 else 's'}, "
                                       f"not {len(arguments)}")
            if directive in (".e", ".end"):
                end = (directive, number)
            elif directive in (".i", ".o"):
                values[directive] = whole(arguments[0], where, directive, 1)
            elif directive == ".p":
                values[directive] = whole(arguments[0], where, directive, 0)
            elif directive == ".type":
                if arguments[0] not in TYPES:
                    raise PersonalityError(f"{where}: .type {arguments[0]} is not supported, only fd")
            else:
                counted = ".i" if directive == ".ilb" else ".o"
                if counted not in values:
                    raise PersonalityError(f"{where}: {directive} before {counted}")
                if len(arguments) != values[counted]:
                    raise PersonalityError(f"{where}: {directive} gives {len(arguments)} names, but {counted} "
                                           f"{values[counted]} needs {values[counted]}")
                values[directive] = tuple(arguments)
            continue

        # Cube rows
        for directive in (".i", ".o"):
            if directive not in values:
                raise PersonalityError(f"{where}: cube row before any {directive}")
        if len(words) != 2:
            raise PersonalityError(f"{where}: cube row has {len(words)} field{'' if len(words) == 1 else 's'}, not an "
                                   f"input part and an output part")
        check_part(words[0], INPUT_CHARACTERS, values[".i"], "input", ".i", where)
        check_part(words[1], OUTPUT_CHARACTERS, values[".o"], "output", ".o", where)
        cubes.append(Cube(words[0], words[1], number))

    # Check the whole file
    last = f"{path}:{len(lines)}"
    for directive in (".i", ".o"):
        if directive not in values:
            raise PersonalityError(f"{last}: no {directive} in the file")
    if not cubes:
        raise PersonalityError(f"{last}: no cube rows in the file")
    if end is None:
        raise PersonalityError(f"{last}: no .e at the end of the file")
    declared = values.get(".p")
    if declared is not None and declared != len(cubes):
        raise PersonalityError(f"{path}:{seen['.p']}: .p {declared} declares {declared} products, but the file has "
                               f"{len(cubes)} cube rows")

    # Name the ports
    input_names = values.get(".ilb", tuple(f"in{index}" for index in range(values[".i"])))
    output_names = values.get(".ob", tuple(f"out{index}" for index in range(values[".o"])))
    names = {}
    for directive, group in ((".ilb", input_names), (".ob", output_names)):
        source = directive if directive in values else f"the default names of {directive}"
        for name in group:
            if name in names:
                line = seen.get(directive) or seen.get(".ilb")
                raise PersonalityError(f"{path}:{line}: name {name} is given twice, the first time in {names[name]}")
            names[name] = source

    return Personality(name=path.stem, inputs=values[".i"], outputs=values[".o"], input_names=input_names,
                       output_names=output_names, cubes=tuple(cubes), declared_products=declared, path=path)
