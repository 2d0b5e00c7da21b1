"""ngspice decks and their measurements"""

import re
import subprocess
from pathlib import Path

from uplatile.characterise import corners

# Lines that ngspice prints for a measurement or a print of one value
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.I)

# Lines that report a lost vector or a misread line, which ngspice only warns of
LOST = re.compile(r"(not available|no such vector|syntax error|undefined|not found)", re.I)


class CharacterisationError(RuntimeError):
    """A simulation or measurement that failed; the message names the cell, corner and point."""


def header(title, corner, gmin=None):
    """The first lines of a deck: models at the corner, the locked options and the temperature."""
    words = corners.options()
    if gmin is not None:
        words = re.sub(r"gmin=\S+", f"gmin={gmin:g}", words)
    return [f"* {title}",
            f'.lib "{corners.models()}" {corner.process}',
            f".option {words}",
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]


def parse(text, names, where):
    """The named values from ngspice's output, each as a float.

    names is a list, or a dict from each name to the words that name its point.
    A name that is missing, printed twice or not a number raises CharacterisationError with `where` and the point."""
    points = names if isinstance(names, dict) else {}
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name in found:
            raise CharacterisationError(f"{where}: {name} printed twice")
        found[name] = match.group(2)
    values = {}
    for name in names:
        key = name.lower()
        place = f"{where}, {points[name]}" if points.get(name) else where
        if key not in found:
            raise CharacterisationError(f"{place}: no measurement {name}")
        try:
            values[name] = float(found[key])
        except ValueError:
            raise CharacterisationError(f"{place}: measurement {name} is '{found[key]}', not a number") from None
    return values


def subcircuit_ports(path, name):
    """The port names of a subcircuit in a netlist file."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacterisationError(f"{path} has no .subckt {name}")


def run(deck, folder, where, ngspice="ngspice"):
    """Write the deck in its own folder, run ngspice in batch with one thread, and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text("\n".join(deck) + "\n")
    try:
        done = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacterisationError(f"{where}: {ngspice} not found") from None
    output = done.stdout + done.stderr
    (folder / "run.out").write_text(output)
    if done.returncode != 0:
        raise CharacterisationError(f"{where}: ngspice exited with {done.returncode}; see {folder / 'run.out'}")
    for line in output.splitlines():
        if re.match(r"^\s*(error|.*\bfatal\b|.*timestep too small)", line, re.I) or LOST.search(line):
            raise CharacterisationError(f"{where}: ngspice said '{line.strip()}'; see {folder / 'run.out'}")
    return output
