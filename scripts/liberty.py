import bisect
import re
from pathlib import Path


class LibertyError(Exception):
    pass


TOKEN = re.compile(r'\s*(?:"((?:[^"\\]|\\.)*)"|([{}();:,])|\\\n|([^\s{}();:,"]+))', re.S)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyError(f"cannot read Liberty text near {text[position:position + 40]!r}")
            return
        position = match.end()
        quoted, mark, word = match.groups()
        if quoted is not None:
            yield ("word", quoted)
        elif mark is not None:
            yield ("mark", mark)
        elif word is not None:
            yield ("word", word)


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.children(kind):
            if group.names and group.names[0] == name:
                return group
        return None


def parse(text):
    stream = list(tokens(text))
    position = 0

    def peek():
        if position >= len(stream):
            raise LibertyError("the Liberty text ends inside a group")
        return stream[position]

    def take(expected=None):
        nonlocal position
        token = peek()
        if expected and token != ("mark", expected):
            raise LibertyError(f"expected '{expected}' in Liberty text, found {token[1]!r}")
        position += 1
        return token

    def arguments():
        take("(")
        words = []
        while peek() != ("mark", ")"):
            kind, value = take()
            if kind == "word":
                words.append(value)
        take(")")
        return words

    def body(group):
        take("{")
        while True:
            if peek() == ("mark", "}"):
                take()
                return group
            kind, name = take()
            if kind != "word":
                raise LibertyError(f"unexpected {name!r} in group {group.kind}")
            if peek() == ("mark", ":"):
                take()
                values = []
                while peek() != ("mark", ";"):
                    values.append(take()[1])
                take(";")
                group.attributes[name] = " ".join(values)
            elif peek() == ("mark", "("):
                words = arguments()
                if position < len(stream) and stream[position] == ("mark", "{"):
                    group.groups.append(body(Group(name, words)))
                else:
                    take(";")
                    group.attributes[name] = words
            else:
                raise LibertyError(f"attribute {name} in group {group.kind} has no value")

    kind, name = take()
    if name != "library":
        raise LibertyError("the file does not start with a library group")
    library = body(Group("library", arguments()))
    if position < len(stream):
        raise LibertyError(f"text follows the library group: {stream[position][1]!r}")
    return library


def numbers(words, what):
    try:
        return [float(value) for word in words for value in word.split(",") if value.strip()]
    except ValueError:
        raise LibertyError(f"{what} holds a value that is not a number") from None


class Table:
    def __init__(self, group, what):
        self.slews = numbers(group.attributes.get("index_1", []), what)
        self.loads = numbers(group.attributes.get("index_2", []), what)
        values = numbers(group.attributes.get("values", []), what)
        if not self.slews or not self.loads or len(values) != len(self.slews) * len(self.loads):
            raise LibertyError(f"{what} is not a full two-index table")
        width = len(self.loads)
        self.rows = [values[index:index + width] for index in range(0, len(values), width)]

    def at_fastest_slew(self, load):
        """The value for the table's sharpest input edge, linear in load, held at the table's ends."""
        row, loads = self.rows[0], self.loads
        if load <= loads[0]:
            return row[0]
        if load >= loads[-1]:
            return row[-1]
        index = bisect.bisect_right(loads, load)
        share = (load - loads[index - 1]) / (loads[index] - loads[index - 1])
        return row[index - 1] + share * (row[index] - row[index - 1])


class Library:
    """Pin directions, pin capacitances and output transitions of one Liberty file, in seconds and farads."""

    def __init__(self, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise LibertyError(f"cannot read Liberty file {path}: {error}") from None
        self.path = path
        self.library = parse(text)
        units = self.library.attributes
        self.time_unit = self.unit(units.get("time_unit", ""), "s", "time_unit")
        load_unit = units.get("capacitive_load_unit")
        if not isinstance(load_unit, list) or len(load_unit) != 2:
            raise LibertyError(f"{path} has no capacitive_load_unit")
        try:
            self.load_unit = float(load_unit[0]) * self.unit(load_unit[1], "f", "capacitive_load_unit")
        except ValueError:
            raise LibertyError(f"cannot read capacitive_load_unit {load_unit}") from None

        # A table's transition times the derate is the time between the slew
        # thresholds, so the full swing takes that over their span.
        try:
            derate = float(units.get("slew_derate_from_library", 1))
            self.full_swing = {way: derate * 100 / (float(units[f"slew_upper_threshold_pct_{way}"])
                                                     - float(units[f"slew_lower_threshold_pct_{way}"]))
                               for way in ("rise", "fall")}
        except (KeyError, ValueError, ZeroDivisionError):
            raise LibertyError(f"{path} gives no slew thresholds") from None

    @staticmethod
    def unit(text, base, what):
        match = re.fullmatch(r"\s*(1|10|100)?\s*([fpnum]?)" + base + r"\s*", text.lower())
        if not match:
            raise LibertyError(f"cannot read {what} {text!r}")
        scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}[match[2]]
        return float(match[1] or 1) * scale

    def pin(self, cell, name):
        group = self.library.child("cell", cell)
        if group is None:
            raise LibertyError(f"{self.path} has no cell {cell}")
        pin = group.child("pin", name)
        if pin is None:
            raise LibertyError(f"cell {cell} in {self.path} has no pin {name}")
        return pin

    def direction(self, cell, name):
        direction = self.pin(cell, name).attributes.get("direction", "")
        if direction not in ("input", "output"):
            raise LibertyError(f"pin {name} of {cell} has direction {direction!r}")
        return direction

    def capacitance(self, cell, name):
        try:
            return float(self.pin(cell, name).attributes["capacitance"]) * self.load_unit
        except (KeyError, ValueError):
            raise LibertyError(f"pin {name} of {cell} has no capacitance") from None

    def edges(self, cell, name, load):
        """Full-swing rise and fall times of an output pin into load farads, from the
        first timing arc that has both transitions, at the sharpest input edge."""
        for timing in self.pin(cell, name).children("timing"):
            rise = next(iter(timing.children("rise_transition")), None)
            fall = next(iter(timing.children("fall_transition")), None)
            if rise is None or fall is None:
                continue
            where = f"{cell} pin {name}"
            return tuple(Table(table, where).at_fastest_slew(load / self.load_unit) * self.time_unit * self.full_swing[way]
                         for table, way in ((rise, "rise"), (fall, "fall")))
        raise LibertyError(f"pin {name} of {cell} has no arc with both transitions")
