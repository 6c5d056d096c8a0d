#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lef.py  Macro and site sizes from LEF files
# -----------------------------------------------------------------------------

import re
from decimal import Decimal

NUMBER     = re.compile(r"^[0-9]+(\.[0-9]+)?$")
COORDINATE = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)$")
TOKEN      = re.compile(r'"[^"]*"|#.*|;|[^\s";#]+')


class LefError(Exception):
    pass


class Macro:
    def __init__(self, name, path, line):
        self.name = name
        self.path = path
        self.line = line
        self.kind = None
        self.width = None
        self.height = None

    @property
    def area(self):
        return self.width * self.height


class Reader:
    def __init__(self, path, text):
        self.path = path
        self.tokens = []
        for number, line in enumerate(text.splitlines(), start=1):
            for token in TOKEN.findall(line):
                if token.startswith("#"):
                    break
                self.tokens.append((token, number))
        self.position = 0

    def error(self, line, message):
        return LefError(f"{self.path}:{line}: {message}")

    def next(self):
        if self.position == len(self.tokens):
            return None, None
        token = self.tokens[self.position]
        self.position += 1
        return token

    # END closes a named block when a name follows on its own line, else a PORT or OBS.
    def end_name(self, line):
        if self.position < len(self.tokens) and self.tokens[self.position][1] == line:
            token, _ = self.next()
            return token
        return None

    def statement(self, start):
        words = []
        while True:
            token, line = self.next()
            if token is None:
                raise self.error(start, "statement not closed by ';'")
            if token == ";":
                return words
            words.append(token)

    def skip_block(self, start, name):
        while True:
            token, line = self.next()
            if token is None:
                raise self.error(start, f"{name} has no END {name}")
            if token == "END" and self.end_name(line) == name:
                return

    def size(self, start):
        words = self.statement(start)
        if len(words) != 3 or words[1] != "BY" or not NUMBER.match(words[0]) or not NUMBER.match(words[2]):
            raise self.error(start, f"SIZE must read 'SIZE width BY height ;', not {' '.join(['SIZE'] + words)!r}")
        width, height = Decimal(words[0]), Decimal(words[2])
        if width <= 0 or height <= 0:
            raise self.error(start, f"SIZE {words[0]} BY {words[2]} is not positive")
        return width, height

    def macro(self, start, name, kind="MACRO"):
        macro = Macro(name, self.path, start)
        while True:
            token, line = self.next()
            if token is None:
                raise self.error(start, f"{kind} {name} has no END {name}")
            if token == "END":
                closing = self.end_name(line)
                if closing != name:
                    raise self.error(line, f"{kind} {name} closed by END {closing or 'without a name'}")
                break
            if token == "CLASS":
                macro.kind = " ".join(self.statement(line))
            elif token == "SIZE":
                if macro.width is not None:
                    raise self.error(line, f"{kind} {name} has a second SIZE")
                macro.width, macro.height = self.size(line)
            elif token == "PIN":
                pin, _ = self.next()
                if pin is None:
                    raise self.error(line, "PIN without a name")
                self.pin(line, pin)
            elif token == "OBS":
                self.geometry(line, "OBS")
            elif token == "ORIGIN":
                self.numbers(line, "ORIGIN", self.statement(line), 2)
            elif token != ";":
                self.statement(line)

        if macro.width is None:
            raise self.error(start, f"{kind} {name} has no SIZE")
        return macro

    def pin(self, start, name):
        while True:
            token, line = self.next()
            if token is None:
                raise self.error(start, f"PIN {name} has no END {name}")
            if token == "END":
                closing = self.end_name(line)
                if closing != name:
                    raise self.error(start, f"PIN {name} has no END {name} before END {closing or 'without a name'} on line {line}")
                return
            if token == "PORT":
                self.geometry(line, "PORT")
            elif token.startswith("ANTENNA") and token != "ANTENNAMODEL":
                self.numbers(line, token, self.statement(line)[:1], 1)
            elif token != ";":
                self.statement(line)

    def numbers(self, line, keyword, words, count=None):
        """The numbers of a statement, a given count of them or else pairs."""
        for word in words:
            if not COORDINATE.match(word):
                raise self.error(line, f"{keyword} holds {word!r}, which is not a number")
        if (count is None and (not words or len(words) % 2)) or (count is not None and len(words) != count):
            raise self.error(line, f"{keyword} {' '.join(words)} does not hold {'pairs of numbers' if count is None else f'{count} numbers'}")
        return [Decimal(word) for word in words]

    def geometry(self, start, block):
        """A PORT or OBS: layers and the shapes on them, up to a bare END."""
        while True:
            token, line = self.next()
            if token is None:
                raise self.error(start, f"{block} has no END")
            if token == "END":
                closing = self.end_name(line)
                if closing is not None:
                    raise self.error(start, f"{block} has no END before END {closing} on line {line}")
                return
            if token in ("RECT", "POLYGON", "PATH"):
                words = self.statement(line)
                if words[:1] == ["MASK"]:
                    words = words[2:]
                self.numbers(line, token, words, 4 if token == "RECT" else None)
            elif token == "WIDTH":
                self.numbers(line, token, self.statement(line), 1)
            elif token != ";":
                self.statement(line)

    def read(self):
        macros = []
        sites = []
        while True:
            token, line = self.next()
            if token is None:
                return macros, sites
            if token == "MACRO":
                name, _ = self.next()
                if name is None:
                    raise self.error(line, "MACRO without a name")
                macros.append(self.macro(line, name))
            elif token == "SITE":
                name, _ = self.next()
                if name is None:
                    raise self.error(line, "SITE without a name")
                sites.append(self.macro(line, name, "SITE"))
            elif token in ("UNITS", "PROPERTYDEFINITIONS"):
                self.skip_block(line, token)
            elif token == "END":
                closing = self.end_name(line)
                if closing != "LIBRARY":
                    raise self.error(line, f"END {closing or 'without a name'} outside any block")
                return macros, sites
            elif token != ";":
                self.statement(line)


def read(path):
    """The macros and sites of one LEF file, in the order written."""
    try:
        with open(path, encoding="utf-8") as file:
            text = file.read()
    except OSError as error:
        raise LefError(f"{path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise LefError(f"{path}: not a text file")
    return Reader(path, text).read()


def library(paths):
    """The macros of several LEF files by name; a name may stand once."""
    macros = {}
    for path in paths:
        found, sites = read(path)
        if not found and not sites:
            raise LefError(f"{path}: holds neither a MACRO nor a SITE")
        for macro in found:
            if macro.name in macros:
                first = macros[macro.name]
                raise LefError(f"{path}:{macro.line}: MACRO {macro.name} is also in {first.path}:{first.line}")
            macros[macro.name] = macro
    return macros
