#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# block.py  Cell check and figures of the routed test block
# -----------------------------------------------------------------------------

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys

import lef
import liberty
from lef import LefError
from liberty import LibertyError

TCL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow", "block_figures.tcl")

# Agreement of each figure with its second computation. OpenSTA times an arc at
# the effective capacitance of the routed net and the lookup at its total, so the
# arc keeps a little more room.
AREA_TOLERANCE        = 0.005
UTILISATION_TOLERANCE = 0.005
WIRE_TOLERANCE        = 0.01
ARC_TOLERANCE         = 0.02
# Three figures of a timing report, each rounded to 0.1 ps
SLACK_TOLERANCE       = 0.0002
# worst_slack and the path report print the same number to 0.1 ps
WORST_TOLERANCE       = 0.0001

FILL_CLASSES = ("CORE SPACER",)
TAP_CLASSES  = ("CORE WELLTAP", "ENDCAP")

# The row template's tap distance, at most
TAP_DISTANCE = 37.92

REPORT_COLUMNS = ["figure", "item", "value", "unit", "check"]
COMPARISON_COLUMNS = ["figure", "detox", "kit", "unit", "ratio", "counted"]


class BlockError(Exception):
    pass


def shown(path):
    """A Liberty path as the reader would find it: relative to the project when inside it."""
    real = os.path.realpath(path)
    relative = os.path.relpath(real)
    return real if relative.startswith("..") else relative


def read_text(path):
    try:
        with open(path, encoding="utf-8") as file:
            return file.read()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise BlockError(f"{path}: not a text file")


def agree(what, value, reference, tolerance, unit=""):
    """Fails unless value lies within a relative tolerance of reference, and on a NaN."""
    if reference == 0:
        raise BlockError(f"{what}: the reference is zero")
    difference = (value - reference) / reference
    if not abs(difference) <= tolerance:
        raise BlockError(f"{what}: {value:g}{unit} against {reference:g}{unit} differs by {difference:+.2%}, over {tolerance:.1%}")
    return difference


# -----------------------------------------------------------------------------
# LEF
# -----------------------------------------------------------------------------

class Cell:
    """A LEF macro or site in um, with the classes that the figures count apart."""

    def __init__(self, macro):
        self.name = macro.name
        self.line = macro.line
        self.kind = macro.kind
        self.width = float(macro.width)
        self.height = float(macro.height)

    @property
    def area(self):
        return self.width * self.height

    @property
    def fill(self):
        return self.kind in FILL_CLASSES

    @property
    def tap(self):
        return self.kind is not None and (self.kind in TAP_CLASSES or self.kind.startswith("ENDCAP "))


class Lef:
    def __init__(self, path):
        self.path = path
        self.sites = {}
        self.macros = {}


def read_lef(path):
    """Sites and macros of a LEF, each with its class and size."""
    found = Lef(path)
    macros, sites = lef.read(path)
    if not macros:
        raise BlockError(f"{path}: holds no MACRO")
    for kind, entries, table in (("MACRO", macros, found.macros), ("SITE", sites, found.sites)):
        for entry in entries:
            if entry.name in table:
                raise BlockError(f"{path}:{entry.line}: a second {kind} {entry.name}")
            table[entry.name] = Cell(entry)
    return found


# -----------------------------------------------------------------------------
# DEF
# -----------------------------------------------------------------------------

class Row:
    def __init__(self, site, y, count):
        self.site = site
        self.y = y
        self.count = count


class Def:
    def __init__(self, path):
        self.path = path
        self.units = None
        self.rows = []
        self.components = []
        self.wire = 0
        self.nets = 0


def line_of(text, position):
    return text.count("\n", 0, position) + 1


def section(path, text, name):
    """The statements of one DEF section, after checking its declared count,
    each as its words and the line it starts on."""
    match = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.S | re.M)
    if not match:
        opening = re.search(rf"^\s*{name}\b", text, re.M)
        where = f"{path}:{line_of(text, opening.start())}" if opening else path
        raise BlockError(f"{where}: no {name} section closed by END {name}")
    start = match.start(2)
    statements = []
    for piece in match.group(2).split(";"):
        skipped = len(piece) - len(piece.lstrip())
        statements.append((piece.split(), line_of(text, start + skipped)))
        start += len(piece) + 1
    if statements[-1][0]:
        raise BlockError(f"{path}:{statements[-1][1]}: {name} ends in {statements[-1][0][0]!r} without ';'")
    statements = statements[:-1]
    if len(statements) != int(match.group(1)):
        raise BlockError(f"{path}:{line_of(text, match.start())}: {name} declares {match.group(1)} entries and holds {len(statements)}")
    for words, line in statements:
        if len(words) < 2 or words[0] != "-":
            raise BlockError(f"{path}:{line}: {name} entry {' '.join(words[:4])!r} does not start with '- name'")
    return statements


def integer(word):
    """A DEF integer. int() alone would also take 1_000 and a word padded with spaces."""
    return int(word) if re.fullmatch(r"-?[0-9]+", word) else None


def coordinate(word, previous, where, net):
    if word == "*":
        if previous is None:
            raise BlockError(f"{where}: net {net} repeats a coordinate before its first point")
        return previous
    value = integer(word)
    if value is None:
        raise BlockError(f"{where}: net {net} has the coordinate {word!r}")
    return value


def wire_length(words, where):
    """Length of the routed segments of one net in DEF units: every step between
    consecutive points of a path. Vias, RECT patches and VIRTUAL steps add none."""
    net = words[1]
    total = 0
    routing = False
    point = None
    virtual = False
    index = 2
    while index < len(words):
        word = words[index]
        if word == "+":
            routing = index + 1 < len(words) and words[index + 1] in ("ROUTED", "FIXED", "COVER", "NOSHIELD")
            # The keyword and the layer name
            index += 3 if routing else 1
            point = None
            continue
        if not routing:
            index += 1
            continue
        if word == "NEW":
            point = None
            index += 2
        elif word == "(":
            end = words.index(")", index) if ")" in words[index:] else -1
            if end - index not in (3, 4):
                raise BlockError(f"{where}: net {net} has a point that is not ( x y [extension] )")
            x = coordinate(words[index + 1], point[0] if point else None, where, net)
            y = coordinate(words[index + 2], point[1] if point else None, where, net)
            if end - index == 4 and integer(words[index + 3]) is None:
                raise BlockError(f"{where}: net {net} has the extension {words[index + 3]!r}")
            if point is not None and not virtual:
                if x != point[0] and y != point[1]:
                    raise BlockError(f"{where}: net {net} has a diagonal step from {point} to {(x, y)}")
                total += abs(x - point[0]) + abs(y - point[1])
            point = (x, y)
            virtual = False
            index = end + 1
        elif word == "RECT":
            if index + 6 >= len(words) or words[index + 1] != "(" or words[index + 6] != ")":
                raise BlockError(f"{where}: net {net} has a RECT that is not ( dx1 dy1 dx2 dy2 )")
            for word in words[index + 2:index + 6]:
                if integer(word) is None:
                    raise BlockError(f"{where}: net {net} has a RECT offset {word!r}")
            index += 7
        elif word == "VIRTUAL":
            virtual = True
            index += 1
        elif word in ("MASK", "STYLE", "TAPERRULE"):
            index += 2
        else:
            # A via or TAPER
            index += 1
    return total


def read_def(path):
    text = re.sub(r"^\s*#.*$", "", read_text(path), flags=re.M)
    block = Def(path)
    units = re.findall(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if len(units) != 1:
        raise BlockError(f"{path}: holds {len(units)} UNITS DISTANCE MICRONS statements, not one")
    block.units = int(units[0])
    if block.units == 0:
        raise BlockError(f"{path}: UNITS DISTANCE MICRONS 0")

    for number, line in enumerate(text.splitlines(), start=1):
        if not re.match(r"^\s*ROW\s", line):
            continue
        match = re.match(r"^\s*ROW\s+\S+\s+(\S+)\s+-?\d+\s+(-?\d+)\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)(\s+STEP\s+\d+\s+\d+)?\s*;\s*$", line)
        if not match:
            raise BlockError(f"{path}:{number}: ROW is not 'ROW name site x y orient DO n BY m STEP dx dy ;'")
        block.rows.append(Row(match.group(1), int(match.group(2)), int(match.group(3)) * int(match.group(4))))
    if not block.rows:
        raise BlockError(f"{path}: holds no ROW")

    for words, line in section(path, text, "COMPONENTS"):
        if len(words) < 3 or words[2] in ("+", ";"):
            raise BlockError(f"{path}:{line}: component {words[1]} names no cell")
        place = None
        for index, word in enumerate(words):
            if word in ("PLACED", "FIXED", "COVER") and index > 0 and words[index - 1] == "+":
                if index + 4 >= len(words) or words[index + 1] != "(" or words[index + 4] != ")":
                    raise BlockError(f"{path}:{line}: component {words[1]} has a placement that is not ( x y )")
                place = (integer(words[index + 2]), integer(words[index + 3]))
                if None in place:
                    raise BlockError(f"{path}:{line}: component {words[1]} is placed at ( {words[index + 2]} {words[index + 3]} )")
        block.components.append((words[1], words[2], place))

    nets = section(path, text, "NETS")
    block.nets = len(nets)
    block.wire = sum(wire_length(words, f"{path}:{line}") for words, line in nets)
    return block


def census(block, lef):
    """Instances by cell; a cell that the LEF lacks fails."""
    counts = {}
    for name, cell, _ in block.components:
        if cell not in lef.macros:
            raise BlockError(f"{block.path}: instance {name} is a {cell}, which {lef.path} does not hold")
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def rows_area(block, lef):
    """Core area in um2 from the rows: each row's sites times the site's size."""
    area = 0.0
    for row in block.rows:
        site = lef.sites.get(row.site)
        if site is None:
            raise BlockError(f"{block.path}: a row of site {row.site}, which {lef.path} does not hold")
        area += row.count * site.width * site.height
    return area


def tap_pitch(block, lef):
    """The largest distance between neighbouring taps of one row, endcaps included,
    in um, and the row that holds it; a row with fewer than two taps fails."""
    largest = None
    for row in block.rows:
        columns = sorted(place[0] for name, cell, place in block.components
                         if lef.macros[cell].tap and place is not None and place[1] == row.y)
        if len(columns) < 2:
            raise BlockError(f"{block.path}: the row at y = {row.y / block.units:g} um has fewer than two taps ({len(columns)})")
        pitch = max(right - left for left, right in zip(columns, columns[1:])) / block.units
        if largest is None or pitch > largest[0]:
            largest = (pitch, row.y / block.units)
    return largest


# -----------------------------------------------------------------------------
# Flow logs
# -----------------------------------------------------------------------------

def read_metrics(path, names):
    """Numbers of OpenROAD's final metrics; a name that is missing, repeated or
    not a number fails."""
    repeated = set()

    def pairs(items):
        found = {}
        for key, value in items:
            if key in found:
                repeated.add(key)
            found[key] = value
        return found

    text = read_text(path)

    # Python's JSON takes NaN, Infinity and 1e999, which no metric may be
    def refuse(word):
        raise ValueError(word)

    def finite(word):
        value = float(word)
        if not math.isfinite(value):
            refuse(word)
        return value

    try:
        metrics = json.loads(text, object_pairs_hook=pairs, parse_constant=refuse, parse_float=finite)
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: not JSON ({error})")
    except ValueError as error:
        word = str(error)
        number = next((number for number, line in enumerate(text.splitlines(), start=1) if re.search(rf"(?<![\w.]){re.escape(word)}(?![\w.])", line)), "?")
        raise BlockError(f"{path}:{number}: {word} is not a number")
    values = {}
    for name in names:
        if name in repeated:
            raise BlockError(f"{path}: {name} appears more than once")
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BlockError(f"{path}: no number {name}")
        values[name] = float(value)
    return values


def last_match(path, pattern, what):
    found = re.findall(pattern, read_text(path), re.M)
    if not found:
        raise BlockError(f"{path}: no {what}")
    return found[-1]


def last_number(path, pattern, what):
    """The number of the last line that matches, as a finite float."""
    found = [(number, match) for number, line in enumerate(read_text(path).splitlines(), start=1)
             for match in [re.search(pattern, line)] if match]
    if not found:
        raise BlockError(f"{path}: no {what}")
    number, match = found[-1]
    text = match.group(1)
    if not re.fullmatch(r"[0-9]+(\.[0-9]+)?", text):
        raise BlockError(f"{path}:{number}: {what} {text!r} is not a number")
    return float(text)


def run_label(results, logs, design):
    """The flow, its seed, threads and finishing time, read from the run itself."""
    route = os.path.join(logs, "5_2_route.log")
    openroad = last_match(route, r"^OpenROAD (\S+)", "OpenROAD version line")
    threads = last_match(route, r"\[INFO ORD-0030\] Using (\d+) thread", "thread count (ORD-0030)")
    seeds = re.findall(r"^detailed_route .*-or_seed (\S+)", read_text(route), re.M)
    yosys = last_match(os.path.join(logs, "1_2_yosys.log"), r"^Yosys (\S+)", "Yosys version line")
    finished = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(results, "6_final.def")), datetime.timezone.utc)
    seed = f"OR_SEED {seeds[-1]}" if seeds else "OR_SEED not set"
    return (f"OpenROAD-flow-scripts with OpenROAD {openroad} and Yosys {yosys}, design {design}, {seed}, "
            f"NUM_CORES {threads}, finished {finished:%Y-%m-%d %H:%M} UTC")


# -----------------------------------------------------------------------------
# Timing report
# -----------------------------------------------------------------------------

NUMBER = r"-?[0-9]+\.[0-9]+"
PIN_ROW = re.compile(r"^([\^v]) (\S+) \((\S+)\)$")


class Point:
    def __init__(self, values, description):
        self.cap, self.slew, self.delay, self.time = values
        self.description = description
        match = PIN_ROW.match(description)
        self.edge, self.pin, self.cell = match.groups() if match else (None, None, None)

    @property
    def instance(self):
        return self.pin.rsplit("/", 1)[0] if self.pin and "/" in self.pin else None


class Path:
    def __init__(self, corner, delay, scope):
        self.corner = corner
        self.delay = delay
        self.scope = scope
        self.startpoint = None
        self.endpoint = None
        self.group = None
        self.kind = None
        self.points = []
        self.arrival = None
        self.required = None
        self.summary = {}
        self.slack = None

    def name(self):
        return f"{self.delay} path of {self.corner} from {self.startpoint} to {self.endpoint}"


def columns(header, where):
    """Right edges of the numeric columns of a path report header."""
    names = header.split()
    if names != ["Cap", "Slew", "Delay", "Time", "Description"]:
        raise BlockError(f"{where}: the path header is {' '.join(names)!r}, not Cap Slew Delay Time Description")
    edges = []
    for name in names[:4]:
        edges.append(header.index(name) + len(name))
    return edges


def table_row(line, edges, where):
    values = []
    start = 0
    for edge in edges:
        field = line[start:edge].strip()
        if field and not re.fullmatch(NUMBER, field):
            raise BlockError(f"{where}: {field!r} is not a number: {line.strip()!r}")
        values.append(float(field) if field else None)
        start = edge
    return values, line[edges[-1]:].strip()


def read_path(lines, corner, delay, scope, single, where):
    """One path of report_checks -format full with the slew, cap and input pin fields."""
    path = Path(corner, delay, scope)
    heading = {}
    index = 0
    while index < len(lines) and lines[index].strip():
        line = lines[index]
        match = re.match(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner): (\S+)", line)
        if match:
            if match.group(1) in heading:
                raise BlockError(f"{where}: a second {match.group(1)}")
            heading[match.group(1)] = match.group(2)
        elif not re.match(r"^\s+\(.*\)$", line):
            raise BlockError(f"{where}: unparsed line {line!r}")
        index += 1
    # OpenSTA names the corner only when there are several
    if single:
        if "Corner" in heading:
            raise BlockError(f"{where}: a Corner line in a run of one corner")
        heading["Corner"] = corner
    for name in ("Startpoint", "Endpoint", "Path Group", "Path Type", "Corner"):
        if name not in heading:
            raise BlockError(f"{where}: a path without {name}")
    path.startpoint, path.endpoint, path.group = heading["Startpoint"], heading["Endpoint"], heading["Path Group"]
    path.kind = heading["Path Type"]
    if heading["Corner"] != corner or path.kind != delay:
        raise BlockError(f"{where}: a {path.kind} path of {heading['Corner']} in the {delay} paths of {corner}")

    rest = lines[index:]
    while rest and not rest[0].strip():
        rest = rest[1:]
    if len(rest) < 2 or not re.fullmatch(r"-+", rest[1].strip()):
        raise BlockError(f"{where}: the path from {path.startpoint} has no table header")
    edges = columns(rest[0], where)

    # Launch and arrival, capture and required, then the summary
    part = "launch"
    dashes = 0
    for line in rest[2:]:
        if not line.strip():
            continue
        if re.fullmatch(r"-+", line.strip()):
            dashes += 1
            part = "summary"
            continue
        values, description = table_row(line, edges, where)
        if values[3] is None or not description:
            raise BlockError(f"{where}: unparsed line {line.strip()!r}")
        if part == "summary":
            number = values[3]
            if description in ("slack (MET)", "slack (VIOLATED)"):
                if path.slack is not None or (number < 0) != (description == "slack (VIOLATED)"):
                    raise BlockError(f"{where}: the slack line {line.strip()!r} is a second one or contradicts itself")
                path.slack = number
            elif description not in ("data required time", "data arrival time"):
                raise BlockError(f"{where}: unparsed summary line {line.strip()!r}")
            elif description in path.summary:
                raise BlockError(f"{where}: a second {description} in the summary")
            else:
                path.summary[description] = number
            continue
        point = Point(values, description)
        if description == "data arrival time" and part == "launch":
            path.arrival = point.time
            part = "capture"
        elif description == "data required time" and part == "capture":
            path.required = point.time
        elif part == "launch":
            path.points.append(point)
    if dashes != 2 or path.slack is None or path.arrival is None or path.required is None or len(path.summary) != 2:
        raise BlockError(f"{where}: the path from {path.startpoint} to {path.endpoint} is not complete")
    return path


def read_paths(lines, corner, delay, scope, single, where):
    paths = []
    starts = [index for index, line in enumerate(lines) if line.startswith("Startpoint: ")]
    if not starts:
        raise BlockError(f"{where}: no path in the {delay} {scope} paths of {corner}")
    if any(line.strip() for line in lines[:starts[0]]):
        raise BlockError(f"{where}: unparsed line {lines[0]!r}")
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else len(lines)
        paths.append(read_path(lines[start:end], corner, delay, scope, single, f"{where}, path {number + 1}"))
    return paths


class Timing:
    def __init__(self):
        self.period = None
        self.unannotated = []
        self.worst = {}
        self.paths = {}


def read_timing(text, corners, where):
    """The lines of flow/block_figures.tcl, each known, each corner complete."""
    timing = Timing()
    lines = text.splitlines()
    index = 0
    done = False
    while index < len(lines):
        line = lines[index]
        number = index + 1
        words = line.split()
        if done:
            raise BlockError(f"{where}:{number}: unparsed line after done {line!r}")
        if words == ["done"]:
            done = True
        elif len(words) == 3 and words[0] == "unannotated" and re.fullmatch(r"\d+", words[2]):
            timing.unannotated.append((words[1], int(words[2])))
        elif len(words) == 2 and words[0] == "period" and re.fullmatch(NUMBER, words[1]):
            if timing.period is not None:
                raise BlockError(f"{where}:{number}: a second period")
            timing.period = float(words[1])
        elif len(words) == 4 and words[0] == "worst" and words[2] in ("max", "min") and re.fullmatch(NUMBER, words[3]):
            key = (words[1], words[2])
            if key in timing.worst:
                raise BlockError(f"{where}:{number}: a second worst {words[2]} slack of {words[1]}")
            timing.worst[key] = float(words[3])
        elif len(words) == 4 and words[0] == "begin" and words[2] in ("max", "min") and words[3] in ("all", "reg_to_reg"):
            key = (words[1], words[2], words[3])
            if key in timing.paths:
                raise BlockError(f"{where}:{number}: a second block of {' '.join(words[1:])} paths")
            try:
                end = lines.index("end", index + 1)
            except ValueError:
                raise BlockError(f"{where}:{number}: the {' '.join(words[1:])} paths have no end line")
            timing.paths[key] = read_paths(lines[index + 1:end], *key, len(corners) == 1, f"{where}:{number}")
            index = end
        else:
            raise BlockError(f"{where}:{number}: unparsed line {line!r}")
        index += 1
    if not done:
        raise BlockError(f"{where}: no done line, so the timing run did not finish")
    if timing.period is None:
        raise BlockError(f"{where}: no period line")
    for corner in corners:
        for key in ((corner, "max"), (corner, "min")):
            if key not in timing.worst:
                raise BlockError(f"{where}: no worst {key[1]} slack of {corner}")
        for key in ((corner, "max", "all"), (corner, "min", "all"), (corner, "max", "reg_to_reg")):
            if key not in timing.paths:
                raise BlockError(f"{where}: no {' '.join(key[1:])} paths of {corner}")
    extra = {key[0] for key in timing.worst} | {key[0] for key in timing.paths}
    if extra - set(corners):
        raise BlockError(f"{where}: figures of the corners {', '.join(sorted(extra - set(corners)))}, which were not asked for")
    return timing


def least(paths):
    """The path of least slack; the first of equal ones."""
    found = paths[0]
    for path in paths[1:]:
        if path.slack < found.slack:
            found = path
    return found


# -----------------------------------------------------------------------------
# Timing checks
# -----------------------------------------------------------------------------

def check_slack(path):
    """Slack is required less arrival on a max path and arrival less required on
    a min path, both as the report's own summary and its tables give them."""
    required = path.summary["data required time"]
    arrival = -path.summary["data arrival time"]
    if not (abs(required - path.required) <= 1e-9 and abs(arrival - path.arrival) <= 1e-9):
        raise BlockError(f"{path.name()}: the summary ({required:.4f}, {arrival:.4f} ns) is not the table ({path.required:.4f}, {path.arrival:.4f} ns)")
    expected = required - arrival if path.kind == "max" else arrival - required
    if not abs(path.slack - expected) <= SLACK_TOLERANCE + 1e-9:
        raise BlockError(f"{path.name()}: slack {path.slack:.4f} ns is not {'required - arrival' if path.kind == 'max' else 'arrival - required'} = {expected:.4f} ns")
    return expected


def first_arc(path):
    """The first cell arc of a path: an input pin row and the output row of the same instance after it."""
    for before, after in zip(path.points, path.points[1:]):
        if before.pin and after.pin and before.instance and before.instance == after.instance and before.cell == after.cell:
            if before.slew is None or after.cap is None or after.delay is None:
                raise BlockError(f"{path.name()}: the arc {before.pin} to {after.pin} lacks its slew, cap or delay")
            return before, after
    raise BlockError(f"{path.name()}: no cell arc")


def arc_table(library, cell_name, input_pin, output_pin, edge):
    cell = library.cell(cell_name)
    if cell is None:
        raise BlockError(f"{library.path}: no cell {cell_name}")
    groups = [group for name, group in liberty.pins(cell) if name == output_pin]
    if len(groups) != 1:
        raise BlockError(f"{library.path}: {cell_name} has {len(groups)} pins {output_pin}, not one")
    kind = "cell_rise" if edge == "^" else "cell_fall"
    timings = [timing for timing in liberty.delay_arcs(groups[0])
               if timing.value("related_pin") == input_pin and timing.child(kind) is not None]
    if len(timings) != 1:
        raise BlockError(f"{library.path}: {cell_name} has {len(timings)} {kind} arcs from {input_pin} to {output_pin}, not one")
    return library.table(timings[0].child(kind)), kind


def check_arc(path, library):
    """The report's delay of the first cell arc against the Liberty table at the
    reported input slew and load. The report is in ns and pF."""
    start, end = first_arc(path)
    input_pin = start.pin.rsplit("/", 1)[1]
    output_pin = end.pin.rsplit("/", 1)[1]
    table, kind = arc_table(library, end.cell, input_pin, output_pin, end.edge)
    units = library.units
    try:
        predicted = table.at(start.slew * 1e-9 / units.time, end.cap * 1e-12 / units.capacitance) * units.time * 1e9
    except LibertyError as error:
        raise BlockError(f"{path.name()}: {error}")
    what = f"{path.name()}: {end.cell} {input_pin} to {output_pin} ({kind}) at {start.slew:.4f} ns and {end.cap:.4f} pF, report against Liberty"
    difference = agree(what, end.delay, predicted, ARC_TOLERANCE, " ns")
    return start, end, kind, predicted, difference


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def run_timing(options, results, corners):
    """Runs flow/block_figures.tcl in OpenSTA, or reads a saved output of it."""
    if options.sta_output:
        return read_text(options.sta_output), options.sta_output
    environment = dict(os.environ)
    environment.update({
        "FIGURES_DESIGN":  options.design,
        "FIGURES_NETLIST": os.path.join(results, "6_final.v"),
        "FIGURES_SPEF":    os.path.join(results, "6_final.spef"),
        "FIGURES_SDC":     os.path.join(results, "6_final.sdc"),
        "FIGURES_CORNERS": " ".join(f"{name} {path}" for name, path in corners),
    })
    command = [options.sta, "-no_init", "-no_splash", "-exit", options.tcl]
    try:
        run = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockError(f"cannot run {' '.join(command)}: {error}")
    if run.returncode != 0 or run.stderr.strip():
        raise BlockError(f"{' '.join(command)} ended with {run.returncode}: {run.stderr.strip() or run.stdout.strip()[-400:]}")
    return run.stdout, f"{options.sta} {os.path.basename(options.tcl)}"


def sta_version(options):
    if options.sta_output:
        return f"a saved output of flow/block_figures.tcl ({options.sta_output})"
    try:
        run = subprocess.run([options.sta, "-version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockError(f"cannot run {options.sta} -version: {error}")
    if run.returncode != 0 or not run.stdout.strip():
        raise BlockError(f"{options.sta} -version ended with {run.returncode}")
    return f"OpenSTA {run.stdout.strip()} running flow/block_figures.tcl"


def corner_list(arguments):
    corners = []
    for argument in arguments:
        name, separator, path = argument.partition("=")
        if not separator or not name or not path:
            raise BlockError(f"--corner {argument!r} is not NAME=LIBERTY")
        if name in (known for known, _ in corners):
            raise BlockError(f"--corner {name} is given twice")
        corners.append((name, path))
    if not corners:
        raise BlockError("no --corner given")
    return corners


class Block:
    """Figures of one routed block, each checked against a second computation."""

    def __init__(self, options, results, logs, lef_path, corners, design):
        self.results = results
        self.design = design
        self.lef = read_lef(lef_path)
        self.layout = read_def(os.path.join(results, "6_final.def"))
        self.metrics = read_metrics(os.path.join(logs, "6_report.json"), [
            "finish__design__core__area",
            "finish__design__instance__utilization",
            "finish__design__instance__count__stdcell",
        ])
        self.route_log = os.path.join(logs, "5_2_route.log")
        self.violations = None
        self.label = run_label(results, logs, design)
        self.corners = corners
        self.libraries = {name: liberty.read(path) for name, path in corners}

        # Area and cells
        self.counts = census(self.layout, self.lef)
        self.core_area = rows_area(self.layout, self.lef)
        self.cell_area = sum(self.lef.macros[cell].area * count for cell, count in self.counts.items() if not self.lef.macros[cell].fill)
        self.utilisation = self.cell_area / self.core_area
        self.fill = sum(count for cell, count in self.counts.items() if self.lef.macros[cell].fill)
        self.taps = sum(count for cell, count in self.counts.items() if self.lef.macros[cell].tap)
        self.logic = sum(self.counts.values()) - self.fill - self.taps
        self.wire = self.layout.wire / self.layout.units

        # Timing
        text, source = run_timing(options, results, corners)
        self.timing = read_timing(text, [name for name, _ in corners], source)
        self.sta = sta_version(options)

    def verify(self):
        """Each figure beside its second computation; a mismatch fails."""
        checks = {}
        openroad = self.metrics["finish__design__core__area"]
        agree("core area, rows of the DEF against OpenROAD's design__core__area", self.core_area, openroad, AREA_TOLERANCE, " um2")
        checks["core_area"] = f"OpenROAD's design__core__area {openroad:.2f} um2 within {AREA_TOLERANCE:.1%}"

        openroad = self.metrics["finish__design__instance__utilization"]
        agree("utilisation, DEF instances and LEF sizes against OpenROAD's design__instance__utilization", self.utilisation, openroad, UTILISATION_TOLERANCE)
        counted = self.logic + self.taps
        if counted != self.metrics["finish__design__instance__count__stdcell"]:
            raise BlockError(f"{self.design}: {counted} instances but fill in the DEF, against OpenROAD's design__instance__count__stdcell of {self.metrics['finish__design__instance__count__stdcell']:.0f}")
        checks["utilisation"] = f"OpenROAD's design__instance__utilization {openroad:.4f} within {UTILISATION_TOLERANCE:.1%}"

        routed = last_number(self.route_log, r"^Total wire length = (\S+) um\.", "Total wire length line")
        agree("wire length, routed segments of the DEF against the detailed router's total", self.wire, routed, WIRE_TOLERANCE, " um")
        checks["wire_length"] = f"the detailed router's total {routed:.0f} um within {WIRE_TOLERANCE:.0%}"

        self.violations = int(last_match(self.route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "violation count (DRT-0199)"))
        if self.violations:
            raise BlockError(f"{self.route_log}: the detailed router ends with {self.violations} violations")

        loaded = [pin for pin, count in self.timing.unannotated if count > 1]
        if loaded:
            raise BlockError(f"{self.design}: drivers with loads but no parasitics in 6_final.spef: {', '.join(loaded)}")

        # Every path: its slack from its arrival and required times
        for paths in self.timing.paths.values():
            for path in paths:
                check_slack(path)

        for name, _ in self.corners:
            for delay in ("max", "min"):
                worst = least(self.timing.paths[(name, delay, "all")])
                printed = self.timing.worst[(name, delay)]
                if not abs(worst.slack - printed) <= WORST_TOLERANCE + 1e-9:
                    raise BlockError(f"{name}: the least {delay} path slack {worst.slack:.4f} ns is not OpenSTA's worst_slack {printed:.4f} ns")
            reg = least(self.timing.paths[(name, "max", "reg_to_reg")])
            if not reg.slack >= self.timing.worst[(name, "max")] - WORST_TOLERANCE:
                raise BlockError(f"{name}: the register-to-register slack {reg.slack:.4f} ns lies below the worst setup slack")
            for path in (least(self.timing.paths[(name, "max", "all")]), reg):
                start, end, kind, predicted, difference = check_arc(path, self.libraries[name])
                checks[(name, path.scope)] = (f"{end.cell} {start.pin.rsplit('/', 1)[1]} to {end.pin.rsplit('/', 1)[1]} "
                                              f"{end.delay:.4f} ns against {kind} {predicted:.4f} ns at {start.slew:.4f} ns and {end.cap:.4f} pF ({difference:+.2%}); "
                                              f"slack = {'required - arrival' if path.kind == 'max' else 'arrival - required'}")
        return checks

    def slack(self, corner, delay, scope="all"):
        return least(self.timing.paths[(corner, delay, scope)])

    def fmax(self, corner):
        slack = self.slack(corner, "max", "reg_to_reg").slack
        period = self.timing.period - slack
        if not period > 0:
            raise BlockError(f"{corner}: the register-to-register slack {slack:.4f} ns is not below the period")
        return 1e3 / period, slack


def csv_line(values):
    text = []
    for value in values:
        value = str(value)
        if any(mark in value for mark in ',"\n'):
            value = '"' + value.replace('"', '""') + '"'
        text.append(value)
    return ",".join(text) + "\n"


def report(options):
    corners = corner_list(options.corner)
    block = Block(options, options.results, options.logs, options.lef, corners, options.design)
    checks = block.verify()
    pitch, row_y = tap_pitch(block.layout, block.lef)
    if not pitch <= TAP_DISTANCE + 1e-9:
        raise BlockError(f"{block.layout.path}: taps {pitch:.2f} um apart in the row at y = {row_y:g} um, over the template's {TAP_DISTANCE:.2f} um")
    typical = corners[0][0]
    fmax, reg_slack = block.fmax(typical)

    lines = [
        f"# Generated by scripts/block.py report (make block) from the routed block in {options.results}; do not edit.",
        f"# run: {block.label}; timing from {block.sta} on 6_final.v, 6_final.spef and 6_final.sdc, "
        + ", ".join(f"{name} from {shown(path)}" for name, path in corners) + ".",
        "# utilisation is the area of every instance but fill over the core area, so taps and endcaps count.",
        "# setup covers the setup and recovery checks, hold the hold and removal checks, at the clock period of flow/block.sdc.",
        f"# fmax is 1 / (period - worst register-to-register setup slack) at {typical}.",
    ]
    rows = [REPORT_COLUMNS]
    rows.append(["core_area", "", f"{block.core_area:.2f}", "um2",
                 f"{len(block.layout.rows)} rows of the DEF against " + checks["core_area"]])
    rows.append(["utilisation", "", f"{block.utilisation:.4f}", "",
                 f"{block.cell_area:.2f} um2 of cells against " + checks["utilisation"]])
    rows.append(["tap_pitch", "", f"{pitch:.2f}", "um",
                 f"largest distance of neighbouring taps in one row (y = {row_y:g} um), endcaps included; at most the template's {TAP_DISTANCE:.2f} um"])
    for cell in sorted(block.counts):
        rows.append(["instances", cell, block.counts[cell], "", ""])
    rows.append(["instances", "total", sum(block.counts.values()), "", ""])
    rows.append(["wire_length", "", f"{block.wire:.1f}", "um", f"{block.layout.nets} nets of the DEF against " + checks["wire_length"]])
    rows.append(["route_violations", "", block.violations, "", "the detailed router's last count, which must be zero"])
    rows.append(["clock_period", "", f"{block.timing.period:.4f}", "ns", ""])
    for name, _ in corners:
        worst = block.slack(name, "max")
        rows.append(["setup_slack", name, f"{worst.slack:.4f}", "ns", f"{worst.startpoint} to {worst.endpoint}; " + checks[(name, "all")]])
        worst = block.slack(name, "min")
        rows.append(["hold_slack", name, f"{worst.slack:.4f}", "ns", f"{worst.startpoint} to {worst.endpoint}; slack = arrival - required"])
    reg = block.slack(typical, "max", "reg_to_reg")
    rows.append(["reg_to_reg_setup_slack", typical, f"{reg_slack:.4f}", "ns", f"{reg.startpoint} to {reg.endpoint}; " + checks[(typical, "reg_to_reg")]])
    rows.append(["fmax_reg_to_reg", typical, f"{fmax:.1f}", "MHz", f"1 / ({block.timing.period:.4f} - {reg_slack:.4f}) ns"])
    liberty.write(options.out, "\n".join(lines) + "\n" + "".join(csv_line(row) for row in rows))

    print(f"block.py: core {block.core_area:.2f} um2, utilisation {block.utilisation:.4f}, wire {block.wire:.1f} um, "
          + ", ".join(f"{name} setup {block.slack(name, 'max').slack:.4f} ns hold {block.slack(name, 'min').slack:.4f} ns" for name, _ in corners)
          + f", fmax {fmax:.1f} MHz")
    return 0


def compare(options):
    detox = Block(options, options.results, options.logs, options.lef, [(options.corner_name, options.lib)], options.design)
    detox.verify()
    kit_options = argparse.Namespace(**vars(options))
    kit_options.design = options.kit_design
    kit_options.sta_output = options.kit_sta_output
    kit = Block(kit_options, options.kit_results, options.kit_logs, options.kit_lef, [(options.kit_corner_name, options.kit_lib)], options.kit_design)
    kit.verify()
    detox_fmax, _ = detox.fmax(options.corner_name)
    kit_fmax, _ = kit.fmax(options.kit_corner_name)

    lines = [
        f"# Generated by scripts/block.py compare (make block-comparison) from {options.results} and {options.kit_results}; do not edit.",
        f"# detox run: {detox.label}; timing from {detox.sta}, {options.corner_name} from {shown(options.lib)}.",
        f"# kit run: {kit.label}; timing from {kit.sta}, {options.kit_corner_name} from {shown(options.kit_lib)}.",
        "# Both runs place flow/block_core.v under flow/block.sdc (10 ns clock); the detox block adds one detox_buf_2 on serial_out, one detox_inv_4 on serial_out_n and one detox_nor2_1 on idle.",
        "# cells counts every instance but fill (LEF CLASS CORE SPACER, the kit's decaps among them) and taps (CLASS CORE WELLTAP or ENDCAP), on both sides; those two are counted apart.",
        "# fmax is 1 / (period - worst register-to-register setup slack) at each library's typical corner.",
        "# Core area and cell count are checked against OpenROAD's metrics, and the slack of each path against its arrival, required time and first Liberty arc, as in the block report.",
    ]

    def ratio(ours, theirs):
        return f"{ours / theirs:.3f}" if theirs else ""

    rows = [COMPARISON_COLUMNS,
            ["core_area", f"{detox.core_area:.2f}", f"{kit.core_area:.2f}", "um2", ratio(detox.core_area, kit.core_area), "rows of the DEF"],
            ["cells", detox.logic, kit.logic, "", ratio(detox.logic, kit.logic), "every instance but fill and taps"],
            ["tap_cells", detox.taps, kit.taps, "", ratio(detox.taps, kit.taps), "CLASS CORE WELLTAP or ENDCAP"],
            ["fill_cells", detox.fill, kit.fill, "", ratio(detox.fill, kit.fill), "CLASS CORE SPACER"],
            ["utilisation", f"{detox.utilisation:.4f}", f"{kit.utilisation:.4f}", "", ratio(detox.utilisation, kit.utilisation), "every instance but fill over the core area"],
            ["fmax_reg_to_reg", f"{detox_fmax:.1f}", f"{kit_fmax:.1f}", "MHz", ratio(detox_fmax, kit_fmax), f"{options.corner_name} against {options.kit_corner_name}"]]
    liberty.write(options.out, "\n".join(lines) + "\n" + "".join(csv_line(row) for row in rows))
    print(f"block.py: detox {detox.core_area:.2f} um2, {detox.logic} cells, {detox_fmax:.1f} MHz; "
          f"kit {kit.core_area:.2f} um2, {kit.logic} cells, {kit_fmax:.1f} MHz")
    return 0


def check(options):
    """Every MACRO of the LEF must be an instance of the block."""
    lef = read_lef(options.lef)
    block = read_def(options.def_file)
    counts = census(block, lef)
    missing = [name for name in lef.macros if name not in counts]
    if missing:
        raise BlockError(f"{options.def_file}: no instance of {', '.join(missing)} of {options.lef}")
    print("block.py: every row cell is placed: " + ", ".join(f"{name} {counts[name]}" for name in lef.macros))
    return 0


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="block.py", description="Cell check and figures of the routed test block.")
    commands = parser.add_subparsers(dest="command", required=True)

    check_command = commands.add_parser("check", help="fail unless every row cell of the LEF is placed in the DEF")
    check_command.add_argument("--def", dest="def_file", required=True)
    check_command.add_argument("--lef", required=True, help="the platform's merged LEF")
    check_command.set_defaults(run=check)

    def flow_arguments(command):
        command.add_argument("--results", required=True, help="the flow's results folder of the block")
        command.add_argument("--logs", required=True, help="the flow's logs folder of the block")
        command.add_argument("--lef", required=True, help="the LEF of the block's cells")
        command.add_argument("--design", required=True)
        command.add_argument("--sta", default="sta")
        command.add_argument("--tcl", default=TCL)
        command.add_argument("--sta-output", help="a saved output of flow/block_figures.tcl, read instead of running OpenSTA")

    report_command = commands.add_parser("report", help="write the block figures")
    flow_arguments(report_command)
    report_command.add_argument("--corner", action="append", default=[], help="NAME=LIBERTY, the typical corner first")
    report_command.add_argument("--out", required=True)
    report_command.set_defaults(run=report)

    compare_command = commands.add_parser("compare", help="write the detox block beside the kit's")
    flow_arguments(compare_command)
    compare_command.add_argument("--corner-name", required=True)
    compare_command.add_argument("--lib", required=True)
    compare_command.add_argument("--kit-results", required=True)
    compare_command.add_argument("--kit-logs", required=True)
    compare_command.add_argument("--kit-lef", required=True)
    compare_command.add_argument("--kit-design", required=True)
    compare_command.add_argument("--kit-corner-name", required=True)
    compare_command.add_argument("--kit-lib", required=True)
    compare_command.add_argument("--kit-sta-output")
    compare_command.add_argument("--out", required=True)
    compare_command.set_defaults(run=compare)

    options = parser.parse_args(arguments)
    try:
        return options.run(options)
    except (BlockError, LefError, LibertyError) as error:
        print(f"block.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
