"""Liberty reader"""

import math
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    """A Liberty file that can't be read, or lacks what is asked of it."""


def finite(text, where):
    """A finite number from its text."""
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: '{text}' is not a finite number")
    return value


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        """Sub-groups of a kind, and of a name if one is given."""
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def one(self, kind, name=None):
        """The one sub-group of a kind and name."""
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.names)}: {len(found)} groups {kind} {name or ''}, not one")
        return found[0]

    def number(self, attribute):
        """A numeric attribute."""
        if attribute not in self.attributes:
            raise LibertyError(f"{self.kind} {' '.join(self.names)}: no {attribute}")
        return finite(self.attributes[attribute], f"{self.kind} {' '.join(self.names)}, {attribute}")

    def table(self):
        """(index_1, index_2, rows) of a table group.

        A table of one index, written as the kit writes it with all its values in one string, gives one value a row."""
        where = f"{self.kind} {' '.join(self.names)}"
        try:
            index_1 = [finite(value, where) for value in self.complex["index_1"][0].split(",")]
            index_2 = [finite(value, where) for value in self.complex["index_2"][0].split(",")] if "index_2" in self.complex else []
            rows = [[finite(value, where) for value in row.split(",")] for row in self.complex["values"]]
        except (KeyError, IndexError) as error:
            raise LibertyError(f"{where}: not a table ({error})") from None
        if not index_2 and len(rows) == 1 and len(index_1) > 1:
            rows = [[value] for value in rows[0]]
        if len(rows) != len(index_1) or any(len(row) != max(1, len(index_2)) for row in rows):
            raise LibertyError(f"{where}: values do not fit the indices")
        return index_1, index_2, rows


def tokens(text):
    position = 0
    result = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable text at offset {position}: {text[position:position + 30]!r}")
            break
        position = match.end()
        comment, string, continuation, symbol, word = match.groups()
        if string:
            result.append(("word", string[1:-1]))
        elif symbol:
            result.append(("symbol", symbol))
        elif word:
            result.append(("word", word))
    return result


def parse(text):
    """The top group of a Liberty text."""
    items = tokens(text)
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(items) or items[position] != ("symbol", symbol):
            found = items[position][1] if position < len(items) else "the end"
            raise LibertyError(f"expected '{symbol}' at token {position}, found '{found}'")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        words = []
        while position < len(items) and items[position] != ("symbol", ")"):
            kind, value = items[position]
            if kind == "word":
                words.append(value)
            position += 1
        expect(")")
        return words

    def group(kind):
        nonlocal position
        result = Group(kind, arguments())
        expect("{")
        while position < len(items) and items[position] != ("symbol", "}"):
            kind_, name = items[position]
            if kind_ != "word":
                raise LibertyError(f"unexpected '{name}' at token {position}")
            position += 1
            following = items[position] if position < len(items) else None
            if following == ("symbol", ":"):
                position += 1
                words = []
                while position < len(items) and items[position] != ("symbol", ";"):
                    words.append(items[position][1])
                    position += 1
                expect(";")
                if name in result.attributes:
                    raise LibertyError(f"{result.kind} {' '.join(result.names)}: {name} given twice")
                result.attributes[name] = " ".join(words)
            elif following == ("symbol", "("):
                start = position
                words = arguments()
                if position < len(items) and items[position] == ("symbol", "{"):
                    position = start
                    result.groups.append(group(name))
                else:
                    if position < len(items) and items[position] == ("symbol", ";"):
                        position += 1
                    result.complex[name] = words
            else:
                raise LibertyError(f"'{name}' at token {position - 1} is neither an attribute nor a group")
        if position >= len(items):
            raise LibertyError(f"{result.kind} {' '.join(result.names)}: unbalanced braces, the text ends inside the group")
        expect("}")
        return result

    if not items or items[0][0] != "word":
        raise LibertyError("no library group")
    position = 1
    top = group(items[0][1])

    # Refuse text after the library group, such as a closing brace too many
    if position < len(items):
        raise LibertyError(f"'{items[position][1]}' at token {position} after the {top.kind} group")
    return top
