"""How far the tables and figures of one Liberty file of make char moved from another's."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Bars of the judged kinds: a move passes within the share of the old value or within the
# floor, whichever is larger. Floors are in the file's units (ns, pJ).
DELAY_SHARE = 0.01
DELAY_FLOOR = 0.0005
ENERGY_SHARE = 0.02
ENERGY_FLOOR = 0.00002

# The bars assume the units that feral/char/liberty.py writes.
UNITS = {"time_unit": '"1ns"', "voltage_unit": '"1V"', "leakage_power_unit": '"1pW"',
         "capacitive_load_unit 1": "pf"}

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\r?\n|"[^"\n]*"|[\w.+\-]+|[(){}:;,]', re.S)
WORD = re.compile(r"[\w.+\-]+")
NUMBER = re.compile(r"-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
PUNCTUATION = set("(){}:;,")


class ReadError(ValueError):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    unit: str
    shown: str
    scale: float
    share: float = None
    floor: float = None

    @property
    def judged(self):
        return self.share is not None

    def bar_text(self):
        if not self.judged:
            return "not judged"
        return f"{self.share:.0%} or {self.floor * self.scale:g} {self.shown}"


KINDS = {kind.name: kind for kind in (
    Kind("delay", "ns", "ps", 1000, DELAY_SHARE, DELAY_FLOOR),
    Kind("slew", "ns", "ps", 1000, DELAY_SHARE, DELAY_FLOOR),
    Kind("energy", "pJ", "fJ", 1000, ENERGY_SHARE, ENERGY_FLOOR),
    Kind("capacitance", "pF", "fF", 1000),
    Kind("max_capacitance", "pF", "fF", 1000),
    Kind("min_pulse_width", "ns", "ps", 1000),
    Kind("leakage", "pW", "pW", 1),
)}

TIMING_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_constraint": "delay",
                 "fall_constraint": "delay", "rise_transition": "slew", "fall_transition": "slew"}
POWER_TABLES = {"rise_power": "energy", "fall_power": "energy"}
CELL_SETTINGS = {"area", "dont_touch", "dont_use", "is_filler_cell"}
PIN_SETTINGS = {"direction", "function", "three_state", "clock", "related_power_pin",
                "related_ground_pin", "max_transition", "min_capacitance"}
PIN_FIGURES = {"capacitance": "capacitance", "rise_capacitance": "capacitance",
               "fall_capacitance": "capacitance", "max_capacitance": "max_capacitance",
               "min_pulse_width_low": "min_pulse_width", "min_pulse_width_high": "min_pulse_width"}
RANGES = ("rise_capacitance_range", "fall_capacitance_range")


# Syntax
@dataclass
class Statement:
    """`name : value;`, `name (args);` or `name (args) { body }`."""
    name: str
    line: int
    value: str = None
    args: list = None
    body: list = None


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = []
        position, line = 0, 1
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                raise ReadError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
            piece = match.group()
            if not (piece.isspace() or piece.startswith("/*") or piece.startswith("\\")):
                self.tokens.append((piece, line))
            line += piece.count("\n")
            position = match.end()
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[self.position][1] if self.position < len(self.tokens) else "end"
        raise ReadError(f"{self.path}:{line}: {message}")

    def take(self):
        if self.position == len(self.tokens):
            self.fail("the file ends inside a statement")
        self.position += 1
        return self.tokens[self.position - 1]

    def expect(self, wanted):
        text, line = self.take()
        if text != wanted:
            self.fail(f"expected '{wanted}', found '{text}'", line)

    def statements(self, inside=None):
        found = []
        while True:
            if self.position == len(self.tokens):
                if inside:
                    self.fail(f"unbalanced braces: {inside.name} of line {inside.line} is not "
                              f"closed")
                return found
            text, line = self.tokens[self.position]
            if text == "}":
                if not inside:
                    self.fail("unbalanced braces: '}' closes no group")
                self.position += 1
                return found
            found.append(self.statement())

    def statement(self):
        name, line = self.take()
        if not WORD.fullmatch(name):
            self.fail(f"expected a name, found '{name}'", line)
        text, _ = self.take()
        if text == ":":
            value, _ = self.take()
            if value in PUNCTUATION:
                self.fail(f"{name} has no value", line)
            self.expect(";")
            return Statement(name, line, value=value)
        if text != "(":
            self.fail(f"expected ':' or '(' after {name}, found '{text}'", line)
        args = []
        while True:
            text, _ = self.take()
            if text == ")" and not args:
                break
            if text in PUNCTUATION:
                self.fail(f"{name} has an empty or garbled argument", line)
            args.append(text)
            text, _ = self.take()
            if text == ")":
                break
            if text != ",":
                self.fail(f"expected ',' or ')' in {name}, found '{text}'", line)
        text, _ = self.take()
        if text == ";":
            return Statement(name, line, args=args)
        if text != "{":
            self.fail(f"expected ';' or '{{' after {name} (...), found '{text}'", line)
        statement = Statement(name, line, args=args)
        statement.body = self.statements(statement)
        return statement


def unquoted(text):
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise ReadError(f"{where}: '{text}' is not a number")
    return float(text)


def numbers(text, where):
    return tuple(number(part, where) for part in unquoted(text).split(","))


# Library
@dataclass
class Table:
    kind: str
    index_1: tuple
    index_2: tuple
    points: dict
    constraint: bool
    line: int


@dataclass
class Figure:
    kind: str
    value: float
    line: int


@dataclass
class Setting:
    text: str
    line: int


@dataclass
class Library:
    path: Path
    name: str
    settings: dict
    cells: dict = field(default_factory=dict)


def label(key):
    """A readable name of an entry key (pin, group, name)."""
    return " ".join(part for part in key if part)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such file")
    parser = Parser(path.read_text(), path)
    top = parser.statements()
    if len(top) != 1 or top[0].name != "library" or top[0].body is None or len(top[0].args) != 1:
        raise ReadError(f"{path}: expected one library (NAME) {{ ... }} group")
    group = top[0]
    library = Library(path, group.args[0], {})
    for statement in group.body:
        where = f"{path}:{statement.line}"
        if statement.name == "cell":
            if len(statement.args) != 1 or statement.body is None:
                raise ReadError(f"{where}: expected cell (NAME) {{ ... }}")
            name = statement.args[0]
            if name in library.cells:
                raise ReadError(f"{where}: cell {name} appears twice")
            library.cells[name] = Cell(path, name).read(statement.body)
        elif statement.value is not None:
            library.settings[statement.name] = statement.value
        elif statement.body is None and statement.args:
            key = f"{statement.name} {statement.args[0]}"
            library.settings[key] = ", ".join(statement.args[1:])
    for name, wanted in UNITS.items():
        if library.settings.get(name) != wanted:
            raise ReadError(f"{path}: {name} is {library.settings.get(name, 'missing')}, not "
                            f"{wanted} as feral/char/liberty.py writes it")
    return library


class Cell:
    """The entries of one cell, keyed by (pin, group, name)."""

    def __init__(self, path, name):
        self.path = path
        self.name = name
        self.entries = {}

    def add(self, key, entry):
        if key in self.entries:
            raise ReadError(f"{self.path}:{entry.line}: {self.name} {label(key)} appears twice")
        self.entries[key] = entry

    def fail(self, statement, message):
        raise ReadError(f"{self.path}:{statement.line}: {self.name}: {message}")

    def simple(self, statement, names):
        """The `name : value;` attributes of a group that holds nothing else."""
        found = {}
        for inner in statement.body:
            if inner.value is None or inner.name not in names:
                self.fail(inner, f"{inner.name} is not read in {statement.name}")
            if inner.name in found:
                self.fail(inner, f"{inner.name} appears twice in {statement.name}")
            found[inner.name] = inner
        return found

    def read(self, body):
        for statement in body:
            if statement.body is None and statement.value is not None:
                key = ("", "", statement.name)
                if statement.name in CELL_SETTINGS:
                    self.add(key, Setting(statement.value, statement.line))
                elif statement.name == "cell_leakage_power":
                    self.add(key, self.figure("leakage", statement))
                else:
                    self.fail(statement, f"{statement.name} is not read in a cell")
            elif statement.name == "leakage_power" and statement.body is not None:
                found = self.simple(statement, {"value", "when"})
                if "value" not in found:
                    self.fail(statement, "leakage_power without value")
                when = unquoted(found["when"].value) if "when" in found else ""
                name = f"leakage_power when {when}" if when else "leakage_power"
                self.add(("", "", name), self.figure("leakage", found["value"]))
            elif statement.name in ("pg_pin", "latch") and statement.body is not None:
                group = f"{statement.name} {' '.join(statement.args)}"
                names = {"pg_pin": {"voltage_name", "pg_type"}, "latch": {"enable", "data_in"}}
                for name, inner in self.simple(statement, names[statement.name]).items():
                    self.add(("", group, name), Setting(inner.value, inner.line))
            elif statement.name == "pin" and statement.body is not None:
                if len(statement.args) != 1:
                    self.fail(statement, "expected pin (NAME)")
                self.pin(unquoted(statement.args[0]), statement)
            else:
                self.fail(statement, f"{statement.name} is not read in a cell")
        return self

    def figure(self, kind, statement):
        where = f"{self.path}:{statement.line}: {self.name} {statement.name}"
        return Figure(kind, number(statement.value, where), statement.line)

    def pin(self, pin, group):
        for statement in group.body:
            name = statement.name
            if statement.value is not None:
                if name in PIN_SETTINGS:
                    self.add((pin, "", name), Setting(statement.value, statement.line))
                elif name in PIN_FIGURES:
                    self.add((pin, "", name), self.figure(PIN_FIGURES[name], statement))
                else:
                    self.fail(statement, f"{name} is not read in pin {pin}")
            elif name in RANGES and statement.body is None:
                if len(statement.args) != 2:
                    self.fail(statement, f"{name} has {len(statement.args)} values, not 2")
                where = f"{self.path}:{statement.line}: {self.name} {pin} {name}"
                for end, text in zip(("low", "high"), statement.args):
                    self.add((pin, "", f"{name} {end}"),
                             Figure("capacitance", number(text, where), statement.line))
            elif name == "timing" and statement.body is not None:
                self.tables(pin, statement, {"related_pin", "timing_sense", "timing_type"},
                            TIMING_TABLES)
            elif name == "internal_power" and statement.body is not None:
                self.tables(pin, statement, {"related_pin", "when"}, POWER_TABLES)
            else:
                self.fail(statement, f"{name} is not read in pin {pin}")

    def tables(self, pin, group, names, kinds):
        """A timing or internal_power group: its attributes name it, its tables are entries."""
        attributes = {}
        tables = []
        for statement in group.body:
            if statement.value is not None and statement.name in names:
                if statement.name in attributes:
                    self.fail(statement, f"{statement.name} appears twice in {group.name}")
                attributes[statement.name] = unquoted(statement.value)
            elif statement.body is not None and statement.name in kinds:
                tables.append(statement)
            else:
                self.fail(statement, f"{statement.name} is not read in {group.name} of pin {pin}")
        if group.name == "timing" and not {"related_pin", "timing_type"} <= set(attributes):
            self.fail(group, f"a timing of pin {pin} without related_pin or timing_type")
        if not tables:
            self.fail(group, f"a {group.name} of pin {pin} without tables")
        parts = [group.name]
        if "related_pin" in attributes:
            parts.append(f"from {attributes['related_pin']}")
        if "when" in attributes:
            parts.append(f"when {attributes['when']}")
        parts += [attributes[name] for name in ("timing_type", "timing_sense")
                  if name in attributes]
        for statement in tables:
            self.add((pin, " ".join(parts), statement.name),
                     self.table(statement, kinds[statement.name]))

    def table(self, statement, kind):
        where = f"{self.path}:{statement.line}: {self.name} {statement.name}"
        if len(statement.args) != 1:
            raise ReadError(f"{where}: expected one template")
        parts = {}
        for inner in statement.body:
            if inner.args is None or inner.body is not None or inner.name in parts or \
                    inner.name not in ("index_1", "index_2", "values"):
                raise ReadError(f"{self.path}:{inner.line}: {self.name} {statement.name}: "
                                f"{inner.name} is not read in a table or appears twice")
            parts[inner.name] = inner
        if "index_1" not in parts or "values" not in parts:
            raise ReadError(f"{where}: a table without index_1 or values")
        indexes = []
        for name in ("index_1", "index_2"):
            if name not in parts:
                indexes.append(None)
                continue
            if len(parts[name].args) != 1:
                raise ReadError(f"{where}: {name} is not one quoted list")
            index = numbers(parts[name].args[0], f"{where} {name}")
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise ReadError(f"{where}: {name} {list(index)} does not increase")
            indexes.append(index)
        index_1, index_2 = indexes
        rows = [numbers(row, f"{where} values") for row in parts["values"].args]
        shape = (1, len(index_1)) if index_2 is None else (len(index_1), len(index_2))
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            raise ReadError(f"{where}: values of {[len(row) for row in rows]} points in "
                            f"{len(rows)} rows do not fill its index of {shape[0]} x {shape[1]}")
        if index_2 is None:
            points = {(slew, None): value for slew, value in zip(index_1, rows[0])}
        else:
            points = {(slew, second): value for slew, row in zip(index_1, rows)
                      for second, value in zip(index_2, row)}
        constraint = statement.name in ("rise_constraint", "fall_constraint")
        return Table(kind, index_1, index_2, points, constraint, statement.line)


# Comparison
@dataclass
class Move:
    kind: Kind
    key: tuple
    point: str
    old: float
    new: float

    @property
    def change(self):
        return self.new - self.old

    @property
    def relative(self):
        if self.old:
            return abs(self.change) / abs(self.old)
        return 0.0 if self.change == 0 else math.inf

    @property
    def bar(self):
        return max(self.kind.share * abs(self.old), self.kind.floor)

    @property
    def score(self):
        """The move against its bar for a judged kind, the relative move for the others."""
        return abs(self.change) / self.bar if self.kind.judged else self.relative

    @property
    def beyond(self):
        return self.kind.judged and abs(self.change) > self.bar


def worst(moves):
    """The first of the largest moves against their bars."""
    found = None
    for move in moves:
        if found is None or move.score > found.score:
            found = move
    return found


def where(table, slew, second):
    text = f"slew {slew:g} ns"
    if second is None:
        return text
    if table.constraint:
        return f"{text}, related slew {second:g} ns"
    return f"{text}, load {second:g} pF"


@dataclass
class CellComparison:
    name: str
    moves: dict = field(default_factory=dict)  # kind name -> [Move]
    index: list = field(default_factory=list)  # (key, text)
    one_file: list = field(default_factory=list)  # text
    unshared: list = field(default_factory=list)  # keys of tables without a shared point

    @property
    def beyond(self):
        return [move for moves in self.moves.values() for move in moves if move.beyond]


def index_difference(old, new):
    parts = []
    for name, first, second in (("slew", old.index_1, new.index_1),
                                ("related slew" if old.constraint else "load",
                                 old.index_2 or (), new.index_2 or ())):
        for side, only in (("old only", sorted(set(first) - set(second))),
                           ("new only", sorted(set(second) - set(first)))):
            if only:
                parts.append(f"{name} {side} {', '.join(f'{value:g}' for value in only)}")
    return "; ".join(parts)


def one_file_entries(name, old, new):
    """Pins, groups and entries of one file only, each named at the coarsest level."""
    found = []
    for side, first, second in (("old only", old, new), ("new only", new, old)):
        pins = {key[0] for key in second}
        groups = {key[:2] for key in second}
        listed = set()
        for key in first:
            if key in second:
                continue
            if key[0] and key[0] not in pins:
                item = f"pin {key[0]}"
            elif key[1] and key[:2] not in groups:
                item = label(key[:2])
            else:
                item = label(key)
            if item not in listed:
                listed.add(item)
                found.append(f"{name} {item}: {side}")
    return found


def compare_cell(name, old, new):
    result = CellComparison(name)
    result.one_file = one_file_entries(name, old.entries, new.entries)
    for key, before in old.entries.items():
        after = new.entries.get(key)
        if after is None:
            continue
        if isinstance(before, Setting):
            if before.text != after.text:
                result.one_file.append(f"{name} {label(key)}: {before.text} in old, "
                                       f"{after.text} in new")
            continue
        kind = KINDS[before.kind]
        moves = result.moves.setdefault(kind.name, [])
        if isinstance(before, Figure):
            moves.append(Move(kind, key, "", before.value, after.value))
            continue
        shared = [point for point in before.points if point in after.points]
        if not shared:
            result.unshared.append(key)
        for slew, second in shared:
            moves.append(Move(kind, key, where(before, slew, second),
                              before.points[(slew, second)], after.points[(slew, second)]))
        text = index_difference(before, after)
        if text:
            result.index.append((key, text))
    return result


def compare(old, new, names=None):
    """Cell comparisons, and the cells asked for that neither file holds."""
    if names:
        names = list(dict.fromkeys(names))
        missing = [name for name in names if name not in old.cells and name not in new.cells]
    else:
        missing = []
        names = list(old.cells) + [name for name in new.cells if name not in old.cells]
    results = []
    for name in names:
        if name in missing:
            continue
        if name not in new.cells or name not in old.cells:
            result = CellComparison(name)
            result.one_file.append(f"cell {name}: {'old' if name in old.cells else 'new'} only")
            results.append(result)
            continue
        results.append(compare_cell(name, old.cells[name], new.cells[name]))
    return results, missing


# Report
def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def signed(value, digits=3):
    if math.isinf(value):
        return "+inf" if value > 0 else "-inf"
    return f"{value:+.{digits}g}"


def move_row(kind, moves):
    count = f"{len(moves):>6}"
    found = worst(moves)
    if found is None:
        return f"  {kind.name:<16}{count}  {'no shared point':<26}{kind.bar_text():<18}ERROR"
    if found.change == 0:
        return f"  {kind.name:<16}{count}  {'no move':<26}{kind.bar_text():<18}" \
               f"{'pass' if kind.judged else 'reported'}"
    percent = math.copysign(found.relative, found.change) * 100
    amount = f"{signed(percent)}%  {signed(found.change * kind.scale)} {kind.shown}"
    if kind.judged:
        share = kind.share * abs(found.old)
        bar = (f"{kind.share:.0%} = {share * kind.scale:.3g} {kind.shown}" if share > kind.floor
               else f"{kind.floor * kind.scale:g} {kind.shown}")
        verdict = "FAIL" if found.beyond else "pass"
    else:
        bar, verdict = "not judged", "reported"
    at = label(found.key) + (f", {found.point}" if found.point else "")
    return (f"  {kind.name:<16}{count}  {amount:<26}{bar:<18}{verdict:<10}{at}: "
            f"{found.old:g} -> {found.new:g} {kind.unit}")


def cell_lines(result):
    lines = [result.name]
    if not result.moves and not result.one_file:
        return [f"{result.name}: no tables or figures"]
    if result.moves:
        lines.append(f"  {'kind':<16}{'points':>6}  {'worst move':<26}{'bar at worst':<18}"
                     f"{'result':<10}at")
        for kind in KINDS.values():
            if kind.name in result.moves:
                lines.append(move_row(kind, result.moves[kind.name]))
    beyond = result.beyond
    if beyond:
        bars = "its bar" if len(beyond) == 1 else "their bars"
        lines.append(f"  {counted(len(beyond), 'point')} beyond {bars}")
    if result.index:
        lines.append("  index points in one file only")
        grouped = {}
        for key, text in result.index:
            grouped.setdefault((key[:2], text), []).append(key[2])
        for (group, text), names in grouped.items():
            lines.append(f"    {label(group)} {', '.join(names)}: {text}")
    for key in result.unshared:
        lines.append(f"  {label(key)}: no index point in both files")
    if result.one_file:
        lines.append("  in one file only or different")
        lines += [f"    {text}" for text in result.one_file]
    return lines


def report(old, new, results, missing):
    lines = [f"old  {old.path} (library {old.name}, {counted(len(old.cells), 'cell')})",
             f"new  {new.path} (library {new.name}, {counted(len(new.cells), 'cell')})"]
    differing = [f"{name} {old.settings[name]} -> {new.settings[name]}"
                 for name in old.settings if name in new.settings
                 and old.settings[name] != new.settings[name]]
    if differing:
        lines.append(f"library attributes that differ, not judged: {'; '.join(differing)}")
    for result in results:
        lines += [""] + cell_lines(result)
    lines.append("")
    for name in missing:
        lines.append(f"cell {name}: in neither file")
    structure = sum(len(result.one_file) + len(result.unshared) for result in results)
    beyond = [move for result in results for move in result.beyond]
    failed = [result.name for result in results if result.beyond]
    points = sum(len(moves) for result in results for moves in result.moves.values())
    if missing or structure:
        parts = [f"{counted(len(missing), 'cell')} asked for in neither file"] if missing else []
        if structure:
            parts.append(f"{counted(structure, 'item')} in one file only, different or without "
                         f"a shared point")
        lines.append(f"COMPARE ERROR: {', '.join(parts)} (listed above)")
        return lines, 2
    if beyond:
        lines.append(f"COMPARE FAIL: {counted(len(beyond), 'point')} beyond the bars in "
                     f"{', '.join(failed)}")
        return lines, 1
    lines.append(f"COMPARE PASS: {counted(len(results), 'cell')}, {counted(points, 'point')} and "
                 f"figures; every delay, slew and energy within its bar, capacitances, limits and "
                 f"leakage not judged")
    return lines, 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m feral.char.compare",
                                     description="How far each table and figure of NEW moved "
                                                 "from OLD, two Liberty files of make char.")
    parser.add_argument("old", metavar="OLD.lib")
    parser.add_argument("new", metavar="NEW.lib")
    parser.add_argument("--cell", action="append", metavar="NAME",
                        help="compare this cell only; may be given more than once")
    args = parser.parse_args(argv)
    try:
        old, new = read(args.old), read(args.new)
    except ReadError as error:
        print(error)
        print("COMPARE ERROR: a file is missing or cannot be read")
        return 2
    results, missing = compare(old, new, args.cell)
    lines, status = report(old, new, results, missing)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
