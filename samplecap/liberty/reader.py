import os
import re

from samplecap.pad import pins as pin_table
from samplecap.errors import ProjectError

RECEIVER_TABLES = {
    "receiver_capacitance1_rise": "c1_rise",
    "receiver_capacitance1_fall": "c1_fall",
    "receiver_capacitance2_rise": "c2_rise",
    "receiver_capacitance2_fall": "c2_fall",
}


class LibertyError(ProjectError, ValueError):
    pass


# TOKENS

PUNCTUATION = "{}():;,"
WORD = re.compile(r'[^\s{}():;,"\\]+')


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    length = len(text)
    while position < length:
        character = text[position]
        if character == "\n":
            line += 1
            position += 1
        elif character.isspace():
            position += 1
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{path}:{line}: comment never closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif character == "\\":
            # line continuation: a backslash followed only by blanks up to the line end
            rest = re.compile(r"\\[ \t\r]*\n").match(text, position)
            if not rest:
                raise LibertyError(f"{path}:{line}: stray backslash")
            line += 1
            position = rest.end()
        elif character == '"':
            end = position + 1
            while end < length and text[end] != '"':
                if text[end] == "\\" and end + 1 < length:
                    end += 1
                end += 1
            if end >= length:
                raise LibertyError(f"{path}:{line}: string never closed")
            value = re.sub(r"\\[ \t\r]*\n", "", text[position + 1:end])
            tokens.append(("string", value, line))
            line += text.count("\n", position, end)
            position = end + 1
        elif character in PUNCTUATION:
            tokens.append((character, character, line))
            position += 1
        else:
            word = WORD.match(text, position)
            tokens.append(("word", word.group(0), line))
            position = word.end()
    return tokens


# PARSING

class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def name(self):
        return str(self.arguments[0]) if self.arguments else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def token_value(token):
    kind, text, _ = token
    if kind == "word":
        try:
            return float(text)
        except ValueError:
            return text
    return text


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.position = 0
        self.path = path

    def fail(self, message):
        if self.position < len(self.tokens):
            line = self.tokens[self.position][2]
        else:
            line = self.tokens[-1][2] if self.tokens else 0
        raise LibertyError(f"{self.path}:{line}: {message}")

    def peek(self):
        if self.position >= len(self.tokens):
            self.fail("the file ends inside a group, so its braces are unbalanced")
        return self.tokens[self.position]

    def take(self, kind=None):
        token = self.peek()
        if kind and token[0] != kind:
            self.fail(f"expected {kind!r}, found {token[1]!r}")
        self.position += 1
        return token

    def arguments(self):
        self.take("(")
        values = []
        if self.peek()[0] == ")":
            self.take(")")
            return values
        while True:
            token = self.take()
            if token[0] not in ("word", "string"):
                self.fail(f"expected a value, found {token[1]!r}")
            values.append(token_value(token))
            separator = self.take()
            if separator[0] == ")":
                return values
            if separator[0] != ",":
                self.fail(f"expected ',' or ')', found {separator[1]!r}")

    def statement(self, parent):
        name_token = self.take()
        if name_token[0] != "word":
            self.fail(f"expected an attribute or group name, found {name_token[1]!r}")
        name = name_token[1]
        following = self.peek()

        if following[0] == ":":
            self.take(":")
            value = self.take()
            if value[0] not in ("word", "string"):
                self.fail(f"attribute {name} has no value")
            self.take(";")
            parent.attributes[name] = token_value(value)
            return

        if following[0] != "(":
            self.position -= 1
            self.fail(f"cannot parse statement beginning {name!r}")
        arguments = self.arguments()
        if self.position < len(self.tokens) and self.peek()[0] == "{":
            self.take("{")
            group = Group(name, arguments)
            while self.peek()[0] != "}":
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
            return
        self.take(";")
        parent.complex.setdefault(name, []).append(arguments)

    def library(self):
        root = Group("", [])
        if not self.tokens:
            raise LibertyError(f"{self.path}: empty file")
        self.statement(root)
        if self.position != len(self.tokens):
            self.fail("text after the library group")
        if len(root.groups) != 1 or root.groups[0].kind != "library":
            raise LibertyError(f"{self.path}: the file does not hold one library group")
        return root.groups[0]


def parse_file(path):
    path = os.fspath(path)
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from error
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: byte {error.start} is not UTF-8 text") from None
    return Parser(tokenize(text, path), path).library()


# LIBRARY CONTENTS

def float_list(value, where):
    try:
        return [float(item) for item in str(value).replace(",", " ").split()]
    except ValueError as error:
        raise LibertyError(f"{where}: {value!r} is not a list of numbers") from error


def one_list(arguments, where, name):
    if len(arguments) != 1:
        raise LibertyError(f"{where}: {name} must hold one quoted list, found {len(arguments)} values")
    return float_list(arguments[0], where)


def receiver_table(group, templates, where):
    index = group.complex.get("index_1")
    if index:
        index = one_list(index[-1], where, "index_1")
    else:
        index = templates.get(group.name())
        if index is None:
            raise LibertyError(f"{where}: no index_1 and no template {group.name()!r}")
    values = group.complex.get("values")
    if not values or len(values[-1]) != 1:
        raise LibertyError(f"{where}: values must be one row")
    values = float_list(values[-1][0], where)
    if not values or len(values) != len(index):
        raise LibertyError(f"{where}: {len(values)} values for {len(index)} index points")
    return {"index": index, "values": values}


def pin_contents(group, templates, where, bus=None):
    receiver = {}
    for holder in group.children("receiver_capacitance"):
        for table in holder.groups:
            receiver[table.kind] = receiver_table(table, templates, f"{where} {table.kind}")
    return {"attributes": dict(group.attributes), "complex": dict(group.complex),
            "receiver": receiver, "bus": bus}


def read_library(path):
    library = parse_file(path)
    path = os.fspath(path)

    templates = {}
    for template in library.children("lu_table_template"):
        index = template.complex.get("index_1")
        if index:
            templates[template.name()] = one_list(index[-1], f"{path} template {template.name()}",
                                                  "index_1")

    cells = {}
    for cell in library.children("cell"):
        pins = {}
        for group in cell.groups:
            if group.kind == "pin":
                pins[group.name()] = pin_contents(group, templates, f"{path} pin {group.name()}")
            elif group.kind == "bus":
                for member in group.children("pin"):
                    contents = pin_contents(member, templates, f"{path} pin {member.name()}", group.name())
                    contents["attributes"] = dict(group.attributes, **contents["attributes"])
                    pins[member.name()] = contents
        pg_pins = {group.name(): dict(group.attributes) for group in cell.children("pg_pin")}
        cells[cell.name()] = {"attributes": dict(cell.attributes), "pins": pins, "pg_pins": pg_pins}

    voltage_map = {}
    for arguments in library.complex.get("voltage_map", []):
        if len(arguments) != 2 or not isinstance(arguments[1], float):
            raise LibertyError(f"{path}: voltage_map {arguments} is not a name and a voltage")
        voltage_map[str(arguments[0])] = arguments[1]

    return {"name": library.name(), "attributes": dict(library.attributes),
            "complex": dict(library.complex), "voltage_map": voltage_map,
            "templates": templates, "cells": cells}


# FIGURES

def pin_figures(parsed, pin, cell=pin_table.CELL):
    if cell not in parsed["cells"]:
        raise LibertyError(f"cell {cell} not in library {parsed['name']}")
    pins = parsed["cells"][cell]["pins"]
    if pin not in pins:
        raise LibertyError(f"pin {pin} not in cell {cell}")
    attributes = pins[pin]["attributes"]
    complex_attributes = pins[pin]["complex"]

    figures = {}
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if not isinstance(attributes.get(name), float):
            raise LibertyError(f"pin {pin} has no numeric {name}")
        figures[name] = attributes[name]
    for name in ("rise_capacitance_range", "fall_capacitance_range"):
        ranges = complex_attributes.get(name)
        if not ranges or len(ranges[-1]) != 2 or not all(isinstance(value, float) for value in ranges[-1]):
            raise LibertyError(f"pin {pin} has no {name} of two numbers")
        figures[name] = tuple(ranges[-1])
    for table in RECEIVER_TABLES:
        if table not in pins[pin]["receiver"]:
            raise LibertyError(f"pin {pin} has no {table}")
        figures[table] = pins[pin]["receiver"][table]
    return figures
