# -----------------------------------------------------------------------------
# liberty.py  Liberty reader, units and table lookup
# -----------------------------------------------------------------------------

import math
import csv
import os
import re

# Roles of the table variables that the comparison and the FO4 use
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

# Unit prefixes as Liberty writes them, against the base unit
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# A backslash at the end of a line continues it, inside a string or out
TOKEN = re.compile(r'''(?P<space>[ \t\r\n]+|\\[ \t]*\r?\n)
                     |(?P<comment>/\*.*?\*/)
                     |(?P<unclosed>/\*)
                     |(?P<string>"(?:[^"\\\n]|\\.)*")
                     |(?P<quote>")
                     |(?P<punctuation>[{}();:,])
                     |(?P<word>[^\s{}();:,"\\]+)
                     |(?P<other>.)''', re.S | re.X)
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")
PUNCTUATION = set("{}();:,")

# Simple attributes that hold one number, read in every group whether a figure uses them or not
NUMERIC = {
    "area", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance",
    "max_transition", "cell_leakage_power", "resistance", "slope", "process", "temperature", "voltage",
    "nom_process", "nom_temperature", "nom_voltage", "slew_derate_from_library",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap", "default_input_pin_cap",
    "default_leakage_power_density", "default_max_capacitance", "default_max_fanout", "default_max_transition",
    "default_output_pin_cap", "default_wire_load_area", "default_wire_load_capacitance", "default_wire_load_resistance",
}
# Table lists, each row a quoted list of numbers
TABLE_LISTS = ("index_1", "index_2", "index_3", "values")


KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class LibertyError(Exception):
    pass


class Text(str):
    """A value with the line it was read on."""

    def __new__(cls, text, line):
        value = super().__new__(cls, text)
        value.line = line
        return value


class Token:
    def __init__(self, text, line, quoted):
        self.text = text
        self.line = line
        self.quoted = quoted

    @property
    def word(self):
        return not self.quoted and self.text not in PUNCTUATION


class Group:
    def __init__(self, kind, args, line, path):
        self.kind = kind
        self.args = args
        self.line = line
        self.path = path
        self.simple = []
        self.complex = []
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def where(self):
        label = f"{self.kind} ({', '.join(self.args)})"
        return f"{self.path}:{self.line}: {label}"

    def attribute(self, name):
        found = [(value, line) for key, value, line in self.simple if key == name]
        if len(found) > 1:
            raise LibertyError(f"{self.path}:{found[1][1]}: {self.kind} ({self.name}) has a second {name}")
        return found[0] if found else (None, None)

    def value(self, name):
        return self.attribute(name)[0]

    def number(self, name):
        value, line = self.attribute(name)
        if value is None:
            return None
        return number(value, self.path, line, name)

    def complex_values(self, name):
        found = [(values, line) for key, values, line in self.complex if key == name]
        if len(found) > 1:
            raise LibertyError(f"{self.path}:{found[1][1]}: {self.kind} ({self.name}) has a second {name}")
        return found[0] if found else (None, None)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind):
        found = self.children(kind)
        if len(found) > 1:
            raise LibertyError(f"{found[1].where()}: a second {kind} in {self.kind} ({self.name})")
        return found[0] if found else None


def number(text, path, line, what):
    line = getattr(text, "line", line)
    # float() also takes nan, inf and 1e999, so the form and the value are both held
    if not NUMBER.match(text.strip()) or not math.isfinite(float(text)):
        raise LibertyError(f"{path}:{line}: {what} {str(text)!r} is not a number")
    return float(text)


def numbers(text, path, line, what):
    line = getattr(text, "line", line)
    words = [word for word in text.replace(",", " ").split()]
    if not words:
        raise LibertyError(f"{path}:{line}: {what} is empty")
    return [number(word, path, line, what) for word in words]


# -----------------------------------------------------------------------------
# Parser
# -----------------------------------------------------------------------------

def tokens(path, text):
    found = []
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        token = match.group(0)
        if kind == "string":
            # A string may run over continued lines too
            found.append(Token(re.sub(r"\\[ \t]*\r?\n", " ", token[1:-1]), line, True))
        elif kind in ("punctuation", "word"):
            found.append(Token(token, line, False))
        elif kind == "unclosed":
            raise LibertyError(f"{path}:{line}: comment is not closed")
        elif kind == "quote":
            raise LibertyError(f"{path}:{line}: string is not closed")
        elif kind == "other":
            raise LibertyError(f"{path}:{line}: stray {token!r}")
        line += token.count("\n")
    return found


class Parser:
    def __init__(self, path, text):
        self.path = path
        self.tokens = tokens(path, text)
        self.position = 0

    def error(self, line, message):
        return LibertyError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, start, what):
        token = self.peek()
        if token is None:
            raise self.error(start, f"file ends inside {what}")
        self.position += 1
        return token

    def expect(self, text, start, what):
        token = self.take(start, what)
        if token.quoted or token.text != text:
            raise self.error(token.line, f"expected '{text}' in {what}, found {token.text!r}")
        return token

    def arguments(self, start, what):
        values = []
        token = self.take(start, what)
        if not token.quoted and token.text == ")":
            return values
        while True:
            if not (token.quoted or token.word):
                raise self.error(token.line, f"expected a value in {what}, found {token.text!r}")
            values.append(Text(token.text, token.line))
            token = self.take(start, what)
            if not token.quoted and token.text == ")":
                return values
            if token.quoted or token.text != ",":
                raise self.error(token.line, f"expected ',' or ')' in {what}, found {token.text!r}")
            token = self.take(start, what)

    def statements(self, group, closed):
        while True:
            token = self.peek()
            if token is None:
                if closed:
                    raise self.error(group.line, f"{group.kind} ({group.name}) is not closed by '}}'")
                return
            if not token.quoted and token.text == "}":
                if not closed:
                    raise self.error(token.line, "'}' outside any group")
                self.position += 1
                return
            self.statement(group)

    def statement(self, group):
        name = self.take(group.line, "a statement")
        if not name.word:
            raise self.error(name.line, f"expected an attribute or group name, found {name.text!r}")
        what = f"{name.text} on line {name.line}"
        mark = self.take(name.line, what)
        if not mark.quoted and mark.text == ":":
            value = self.take(name.line, what)
            if not (value.quoted or value.word):
                raise self.error(value.line, f"{name.text} has no value")
            self.expect(";", name.line, what)
            group.simple.append((name.text, value.text, name.line))
            return
        if mark.quoted or mark.text != "(":
            raise self.error(mark.line, f"expected ':' or '(' after {name.text}, found {mark.text!r}")
        values = self.arguments(name.line, what)
        after = self.take(name.line, what)
        if not after.quoted and after.text == ";":
            group.complex.append((name.text, values, name.line))
            return
        if after.quoted or after.text != "{":
            raise self.error(after.line, f"expected ';' or '{{' after {name.text} (...), found {after.text!r}")
        child = Group(name.text, values, name.line, self.path)
        self.statements(child, closed=True)
        group.groups.append(child)


def check_numbers(group):
    """Every number of a group and the groups inside it, so that a garbled
    table fails even where no figure reads it. An area must not be negative."""
    for key, value, line in group.simple:
        if key in NUMERIC or (key == "value" and group.kind == "leakage_power"):
            found = number(value, group.path, line, key)
            if key == "area" and found < 0:
                raise LibertyError(f"{group.path}:{line}: area {value} of {group.kind} ({group.name}) is negative")
    for key, values, line in group.complex:
        if key in TABLE_LISTS:
            if not values:
                raise LibertyError(f"{group.path}:{line}: {key} is empty")
            for row in values:
                numbers(row, group.path, line, key)
    for child in group.groups:
        check_numbers(child)


def parse(path, text):
    top = Group("file", [], 1, path)
    Parser(path, text).statements(top, closed=False)
    libraries = top.children("library")
    if len(libraries) != 1 or len(top.groups) != 1 or top.simple or top.complex:
        raise LibertyError(f"{path}: holds {len(libraries)} library groups and {len(top.groups) - len(libraries)} other top-level groups, not one library")
    check_numbers(libraries[0])
    return Library(libraries[0])


def read(path):
    try:
        with open(path, encoding="utf-8") as file:
            text = file.read()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file")
    return parse(path, text)


def read_kit(argument):
    """The kit's typical Liberty: the given path, else the one under PDK_ROOT."""
    path = argument
    if not path:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise LibertyError("PDK_ROOT is not set and no --kit-lib Liberty is given")
        path = os.path.join(root, KIT_LIB)
    return read(path)


def write(path, text):
    """Writes a report beside its place and renames it, so a failed run leaves no half file."""
    folder = os.path.dirname(path)
    scratch = path + ".part"
    try:
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(scratch, "w", encoding="utf-8") as file:
            file.write(text)
        os.replace(scratch, path)
    except OSError as error:
        raise LibertyError(f"{error.filename or path}: cannot write ({error.strerror or error})")


def report_rows(path, columns):
    """The rows of a generated CSV below its comment lines, by column name,
    each with its line in the file."""
    try:
        with open(path, encoding="utf-8") as file:
            lines = [(number, line) for number, line in enumerate(file.read().splitlines(), start=1)
                     if line and not line.startswith("#")]
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file")
    reader = list(csv.reader(line for _, line in lines))
    if not reader or reader[0] != columns:
        raise LibertyError(f"{path}: the header is not {','.join(columns)}")
    rows = []
    for (number, _), values in zip(lines[1:], reader[1:]):
        if len(values) != len(columns):
            raise LibertyError(f"{path}:{number}: {len(values)} values, not {len(columns)}")
        entry = dict(zip(columns, values))
        entry["line"] = number
        rows.append(entry)
    return rows


# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------

def unit(text, base, path, line, what):
    match = re.match(r"^([0-9]+\.?[0-9]*|\.[0-9]+)\s*([fpnum]?)" + base + "$", (text or "").strip(), re.IGNORECASE)
    if not match or not float(match.group(1)) > 0:
        raise LibertyError(f"{path}:{line or 1}: {what} {text!r} is not a multiple of {base}")
    prefix = match.group(2)
    # m is milli for every unit here; Liberty writes the prefix in lower case
    return float(match.group(1)) * PREFIXES[prefix.lower()]


class Units:
    """Scale factors of a library's units to SI."""

    def __init__(self, library):
        group = library.group
        path = group.path

        def simple(name, base):
            value, line = group.attribute(name)
            if value is None:
                raise LibertyError(f"{group.where()} declares no {name}")
            return unit(value, base, path, line, name)

        self.time = simple("time_unit", "s")
        self.voltage = simple("voltage_unit", "V")
        self.leakage = simple("leakage_power_unit", "W")
        values, line = group.complex_values("capacitive_load_unit")
        if values is None:
            raise LibertyError(f"{group.where()} declares no capacitive_load_unit")
        if len(values) != 2:
            raise LibertyError(f"{path}:{line}: capacitive_load_unit needs a number and a unit, not {values}")
        scale = number(values[0], path, line, "capacitive_load_unit")
        if not scale > 0:
            raise LibertyError(f"{path}:{line}: capacitive_load_unit {scale:g} is not positive")
        self.capacitance = scale * unit("1" + values[1], "F", path, line, "capacitive_load_unit")
        # Internal power tables hold energy in capacitance times voltage squared
        self.energy = self.capacitance * self.voltage * self.voltage


# -----------------------------------------------------------------------------
# Library, cells and tables
# -----------------------------------------------------------------------------

class Library:
    def __init__(self, group):
        self.group = group
        self.name = group.name
        self.path = group.path
        self.units = Units(self)
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in group.children(kind):
                if template.name in self.templates:
                    raise LibertyError(f"{template.where()}: a second template {template.name}")
                self.templates[template.name] = template
        self.cells = {}
        for cell in group.children("cell"):
            if cell.name in self.cells:
                raise LibertyError(f"{cell.where()}: a second cell {cell.name}")
            self.cells[cell.name] = cell

    def cell(self, name):
        return self.cells.get(name)

    def table(self, group):
        return Table(self, group)


class Table:
    """A table group with its axes, from the table itself or its template."""

    def __init__(self, library, group):
        self.group = group
        template_name = group.name
        self.variables = []
        axes = [None, None]
        if template_name != "scalar":
            template = library.templates.get(template_name)
            if template is None:
                raise LibertyError(f"{group.where()} names no template of the library")
            for index in (1, 2, 3):
                variable = template.value(f"variable_{index}")
                if variable is None:
                    break
                if index == 3:
                    raise LibertyError(f"{template.where()} has three variables")
                self.variables.append(variable)
            for index in (1, 2):
                values, line = template.complex_values(f"index_{index}")
                if values is not None:
                    axes[index - 1] = self.axis(values, template.path, line, index)
        for index in (1, 2):
            values, line = group.complex_values(f"index_{index}")
            if values is not None:
                axes[index - 1] = self.axis(values, group.path, line, index)
        self.axes = axes[:len(self.variables)]
        for index, axis in enumerate(self.axes, start=1):
            if axis is None:
                raise LibertyError(f"{group.where()} has no index_{index} in the table or its template")

        rows, line = group.complex_values("values")
        if rows is None:
            raise LibertyError(f"{group.where()} has no values")
        self.values = [numbers(row, group.path, line, "values") for row in rows]
        shape = [len(axis) for axis in self.axes]
        expected = {0: (1, 1), 1: (1, shape[0] if shape else 0), 2: tuple(shape)}[len(self.axes)]
        found = (len(self.values), len(self.values[0]))
        if found != expected or any(len(row) != found[1] for row in self.values):
            raise LibertyError(f"{group.where()}: values are not {expected[0]} by {expected[1]}")

    def axis(self, values, path, line, index):
        if len(values) != 1:
            raise LibertyError(f"{path}:{line}: index_{index} must be one quoted list")
        axis = numbers(values[0], path, line, f"index_{index}")
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise LibertyError(f"{path}:{line}: index_{index} does not rise strictly")
        return axis

    def coordinate(self, variable, slew, load):
        if variable in SLEW_VARIABLES:
            return slew
        if variable in LOAD_VARIABLES:
            return load
        raise LibertyError(f"{self.group.where()}: variable {variable} is neither an input slew nor a load")

    def at(self, slew, load):
        """Bilinear interpolation at an input slew and a load in library units."""
        if not self.axes:
            return self.values[0][0]
        weights = []
        for number_, (variable, axis) in enumerate(zip(self.variables, self.axes), start=1):
            x = self.coordinate(variable, slew, load)
            weights.append(bracket(axis, x, f"{self.group.where()}: {variable} {x:g} (index_{number_})"))
        if len(weights) == 1:
            (low, fraction), = weights
            row = self.values[0]
            return row[low] + fraction * (row[min(low + 1, len(row) - 1)] - row[low])
        (row, t), (column, u) = weights
        last_row = min(row + 1, len(self.values) - 1)
        last_column = min(column + 1, len(self.values[0]) - 1)
        v00 = self.values[row][column]
        v01 = self.values[row][last_column]
        v10 = self.values[last_row][column]
        v11 = self.values[last_row][last_column]
        return (1 - t) * (1 - u) * v00 + (1 - t) * u * v01 + t * (1 - u) * v10 + t * u * v11


def bracket(axis, x, what):
    """The interval of an axis that holds x, and the fraction of the way along it.
    A point off the table is refused rather than extrapolated."""
    # Unit scaling leaves a rounding error, so a point within 1e-9 of an edge is on it
    for edge in (axis[0], axis[-1]):
        if abs(x - edge) <= 1e-9 * abs(edge):
            x = edge
    if x < axis[0] or x > axis[-1]:
        raise LibertyError(f"{what} lies outside the table ({axis[0]:g} to {axis[-1]:g})")
    if len(axis) == 1:
        return 0, 0.0
    for low in range(len(axis) - 1):
        if x <= axis[low + 1]:
            return low, (x - axis[low]) / (axis[low + 1] - axis[low])
    return len(axis) - 2, 1.0


# -----------------------------------------------------------------------------
# Cell views
# -----------------------------------------------------------------------------

def pins(cell):
    """Every pin of a cell in file order, as (name, group)."""
    found = []
    for group in cell.children("pin"):
        for name in group.args:
            found.append((name, group))
    return found


def direction(pin):
    return pin.value("direction")


def delay_arcs(pin):
    """Timing groups of an output that hold a delay table, in file order."""
    return [timing for timing in pin.children("timing") if timing.child("cell_rise") or timing.child("cell_fall")]


def leakage(library, cell):
    """Average leakage of a cell in W: cell_leakage_power, else the mean of its
    leakage_power entries; None when it has neither."""
    scale = library.units.leakage
    total = cell.number("cell_leakage_power")
    if total is not None:
        return total * scale
    entries = cell.children("leakage_power")
    if not entries:
        return None
    values = []
    for entry in entries:
        value = entry.number("value")
        if value is None:
            raise LibertyError(f"{entry.where()} has no value")
        values.append(value)
    return sum(values) / len(values) * scale
