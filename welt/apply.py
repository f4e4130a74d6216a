# ============================================================================
# apply.py  Sizes written into the xschem schematics
# ============================================================================

import ast
import math
import operator
import os
import re
import shutil
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import design, spec

MAPPING = Path("design/ldo/instances.toml")
SCHEMATICS = Path("design/ldo")

KIT = "sg13g2_pr/"
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
               "rhigh", "rppd", "rsil", "cap_cmim")

GRID_NM   = 5
LENGTHS   = ("w", "l")
WHOLE     = {"ng": 1, "m": 1, "b": 0}
COUNT     = "count"
TOLERANCE = 1e-9
DIGITS    = 6

VECTOR = re.compile(r"(?P<base>[^\[\]]+)\[(?P<high>\d+):0\]")
CELL = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.-]*")


class ApplyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sizing source and mapping
# ----------------------------------------------------------------------------

def _toml(path, kind):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ApplyError(f"no {kind} file {path}")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ApplyError(f"{path}: {error}")


def sizes(path, limits=spec.LIMITS):
    """Sizes and numeric fixed values of a description, by name, read as every command reads it."""
    try:
        description = design.read(path, limits)
    except design.DesignError as error:
        raise ApplyError(str(error))
    numbers = {name: value for name, value in description.fixed.items() if name not in design.CHOICES}
    return {**description.sizes, **numbers}


def mapping(path):
    """Mapping tables as {cell: {instance: {attribute: expression}}}."""
    data = _toml(path, "mapping")
    if not data:
        raise ApplyError(f"{path}: names no schematic")
    for cell, entries in data.items():
        if not isinstance(entries, dict) or not CELL.fullmatch(cell):
            raise ApplyError(f"{path}: {cell!r} is not a table of instances named after a schematic")
        if not entries:
            raise ApplyError(f"{path}: [{cell}] sizes no instance")
        for name, keys in entries.items():
            if not isinstance(keys, dict):
                raise ApplyError(f"{path}: {cell}.{name} is not a table of attributes")
            if not keys:
                raise ApplyError(f"{path}: [{cell}.{name}] sets no attribute")
            for key, value in keys.items():
                if isinstance(value, bool) or not isinstance(value, (str, int, float)):
                    raise ApplyError(f"{path}: [{cell}.{name}] {key} is neither an expression nor a number")
    return data


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

OPERATORS = {
    ast.Add:  operator.add,
    ast.Sub:  operator.sub,
    ast.Mult: operator.mul,
    ast.Div:  operator.truediv,
    ast.Pow:  operator.pow,
}


def _round(value):
    # Ties go away from zero, not to the even neighbour as Python's round does.
    return math.copysign(math.floor(abs(value) + 0.5), value)


FUNCTIONS = {"round": (_round, 1, 1), "min": (min, 2, None), "max": (max, 2, None)}


def evaluate(expression, values):
    """Value of a mapping entry, a number or an expression over the sizes."""
    if not isinstance(expression, str):
        return _real(float(expression))
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except (SyntaxError, ValueError):
        raise ApplyError(f"garbled expression {expression!r}")
    try:
        return _value(tree.body, values)
    except ZeroDivisionError:
        raise ApplyError(f"{expression!r} divides by zero")
    except (ArithmeticError, RecursionError):
        raise ApplyError(f"{expression!r} gives no finite number")


def _value(node, values):
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return _real(float(node.value))
    if isinstance(node, ast.Name):
        if node.id not in values:
            raise ApplyError(f"unknown size {node.id}")
        return values[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        left = _value(node.left, values)
        right = _value(node.right, values)
        return _real(OPERATORS[type(node.op)](left, right))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_value(node.operand, values)
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
        function, least, most = FUNCTIONS[node.func.id]
        count = len(node.args)
        if node.keywords or count < least or (most is not None and count > most):
            raise ApplyError(f"{ast.unparse(node)!r}: {node.func.id} takes "
                             + ("one argument" if most == 1 else f"{least} or more arguments"))
        return _real(function(*(_value(argument, values) for argument in node.args)))
    raise ApplyError(f"{ast.unparse(node)!r} is not allowed; use numbers, sizes, + - * / **, round, min and max")


def _real(value):
    if isinstance(value, complex) or not math.isfinite(value):
        raise ArithmeticError
    return float(value)


# ----------------------------------------------------------------------------
# Attribute values
# ----------------------------------------------------------------------------

def length(value):
    """Metres as micrometres on the 5 nm grid, without trailing zeros."""
    if not value > 0:
        raise ApplyError(f"length {value:g} m is not positive")
    steps = math.floor(value / (GRID_NM * 1e-9) + 0.5)
    if steps < 1:
        raise ApplyError(f"length {value:g} m rounds to zero on the {GRID_NM} nm grid")
    whole, fraction = divmod(steps * GRID_NM, 1000)
    return f"{whole}" + (f".{fraction:03d}".rstrip("0") if fraction else "") + "u"


def whole_number(value, least):
    nearest = round(value)
    if abs(value - nearest) > TOLERANCE:
        raise ApplyError(f"{value:.12g} is not a whole number")
    if nearest < least:
        raise ApplyError(f"{nearest} is below {least}")
    return nearest


def spice_number(value):
    text = f"{value:.{DIGITS}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


def formatted(key, value):
    if key in LENGTHS:
        return length(value)
    if key in WHOLE:
        return str(whole_number(value, WHOLE[key]))
    return spice_number(value)


# ----------------------------------------------------------------------------
# xschem files
# ----------------------------------------------------------------------------

# xschem separates attributes at these characters. The carriage return is added
# so that a file saved with CRLF line ends keeps them.
SPACES = " \t\n\r;\0"


@dataclass
class Attribute:
    value: str
    start: int
    end: int
    text: str


@dataclass
class Instance:
    symbol: str
    line: int
    attributes: dict
    repeated: set = field(default_factory=set)

    @property
    def name(self):
        attribute = self.attributes.get("name")
        return attribute.value if attribute else ""

    @property
    def base(self):
        match = VECTOR.fullmatch(self.name)
        return match["base"] if match else self.name

    @property
    def device(self):
        if not self.symbol.startswith(KIT):
            return None
        stem = self.symbol[len(KIT):].removesuffix(".sym")
        return stem if stem in KIT_DEVICES else None


def _closing(text, position, path):
    """Index of the brace that closes the string opened at position."""
    index = position + 1
    while index < len(text):
        if text[index] == "\\":
            index += 2
            continue
        if text[index] == "}":
            return index
        index += 1
    raise ApplyError(f"{path}: line {_line(text, position)}: no closing brace")


def _line(text, position):
    return text.count("\n", 0, position) + 1


def instances(text, path):
    """Instances of the schematic itself, not those of embedded symbols."""
    found = []
    position = 0
    depth = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            break
        start = position
        tag = text[position]
        position += 1

        # Rest of the object, whose brace strings may run over several lines
        strings = []
        while position < len(text) and text[position] != "\n":
            if text[position] == "{":
                end = _closing(text, position, path)
                strings.append((position + 1, end))
                position = end + 1
            else:
                position += 1

        if tag == "[":
            depth += 1
        elif tag == "]":
            depth -= 1
            if depth < 0:
                raise ApplyError(f"{path}: line {_line(text, start)}: ] without an embedded symbol")
        elif tag == "C" and depth == 0:
            line = _line(text, start)
            if len(strings) < 2:
                raise ApplyError(f"{path}: line {line}: instance without symbol and attributes")
            symbol = "".join(_unescaped(text, *strings[0])[0])
            found.append(Instance(symbol, line, *_attributes(text, *strings[1], path, line)))
    if depth:
        raise ApplyError(f"{path}: embedded symbol not closed")
    return found


def _unescaped(text, start, end):
    """Characters of a brace string with their spans in the file."""
    characters, spans = [], []
    index = start
    while index < end:
        step = 2 if text[index] == "\\" else 1
        characters.append(text[index + step - 1])
        spans.append((index, index + step))
        index += step
    return characters, spans


def _read(characters):
    """Value as xschem reads it: unescaped quotes and backslashes dropped."""
    kept = []
    escape = False
    for character in characters:
        if escape or character not in '\\"':
            kept.append(character)
        escape = character == "\\" and not escape
    return "".join(kept)


def _quotes(characters):
    """Positions of the unescaped double quotes."""
    positions = []
    escape = False
    for index, character in enumerate(characters):
        if character == '"' and not escape:
            positions.append(index)
        escape = character == "\\" and not escape
    return positions


def _attributes(text, start, end, path, line):
    characters, spans = _unescaped(text, start, end)

    # Tokens, after xschem's get_tok_value
    pairs = []
    state = "begin"
    quote = escape = False
    token = []
    key = None
    first = 0
    for index, character in enumerate(characters + ["\0"]):
        space = character in SPACES
        if state in ("begin", "after") and not space and character != "=":
            state = "token"
        elif state == "token" and space and not quote and not escape:
            state = "after"
        elif state in ("token", "after") and character == "=":
            state = "equals"
        elif state == "equals" and not space:
            state = "value"
            first = index
        elif state == "value" and space and not quote and not escape:
            pairs.append((key, first, index))
            state = "begin"
        if character == '"' and not escape:
            quote = not quote
        if state == "token":
            token.append(character)
        elif state in ("after", "equals") and token:
            key = "".join(token)
            token = []
        escape = character == "\\" and not escape
    if quote:
        raise ApplyError(f"{path}: line {line}: unterminated quote in the attributes")

    # Values, with the span to replace inside any surrounding quotes
    attributes = {}
    repeated = set()
    for key, first, last in pairs:
        value = characters[first:last]
        if len(value) > 1 and _quotes(value) == [0, len(value) - 1]:
            begin, finish = spans[first][1], spans[last - 1][0]
        else:
            begin, finish = spans[first][0], spans[last - 1][1]
        if key in attributes:
            repeated.add(key)
            continue
        attributes[key] = Attribute(_read(value), begin, finish, text[begin:finish])
    return attributes, repeated


# ----------------------------------------------------------------------------
# Plan and write
# ----------------------------------------------------------------------------

@dataclass
class Change:
    path: Path
    instance: str
    key: str
    old: str
    new: str
    start: int
    end: int


@dataclass
class Plan:
    schematics: dict
    changes: list


def _text(path):
    try:
        return path.read_bytes().decode("utf-8")
    except UnicodeDecodeError:
        raise ApplyError(f"{path}: not UTF-8 text")
    except OSError as error:
        raise ApplyError(f"{path}: {error.strerror}")


def _own(instance, folder):
    """Whether the instance is one of the project's own subcircuits."""
    return instance.device is None and (folder / f"{Path(instance.symbol).stem}.sch").is_file()


def plan(mapping_path=MAPPING, sizing_path=design.DESCRIPTION, folder=SCHEMATICS, limits=spec.LIMITS):
    """Every change the sizing makes to the schematics; raises before any write."""
    mapping_path, folder = Path(mapping_path), Path(folder)
    table = mapping(mapping_path)
    values = sizes(sizing_path, limits)
    if not folder.is_dir():
        raise ApplyError(f"no schematics folder {folder}")
    for cell in table:
        if not (folder / f"{cell}.sch").is_file():
            raise ApplyError(f"{mapping_path}: [{cell}] names {folder / cell}.sch, which does not exist")

    schematics = {}
    changes = []
    for path in sorted(folder.glob("*.sch")):
        text = _text(path)
        drawn = instances(text, path)
        cell = path.stem
        entries = table.get(cell, {})

        # Names and unsized kit devices
        by_name = {}
        seen = {}
        for instance in drawn:
            if not instance.name:
                if instance.device:
                    raise ApplyError(f"{path}: line {instance.line}: {instance.device} instance without a name")
                continue
            other = seen.setdefault(instance.base.upper(), instance)
            if other is not instance:
                raise ApplyError(f"{path}: instances {other.name} (line {other.line}) and {instance.name}"
                                 f" (line {instance.line}) share a name")
            by_name[instance.base] = instance
            if instance.device and instance.base not in entries:
                missing = f"[{cell}.{instance.base}] table" if entries else f"entries for {cell}"
                raise ApplyError(f"{path}: {instance.name} ({instance.device}) is unsized,"
                                 f" {mapping_path} has no {missing}")
        if cell not in table:
            continue
        schematics[path] = text

        # Mapped attributes
        for name, keys in entries.items():
            instance = by_name.get(name)
            if instance is None:
                raise ApplyError(f"{path}: no instance {name}, which {mapping_path} sizes in [{cell}.{name}]")
            for key, expression in keys.items():
                where = f"{mapping_path}: [{cell}.{name}] {key}"
                try:
                    value = evaluate(expression, values)
                    attribute, new = _target(instance, key, value, folder)
                except ApplyError as error:
                    raise ApplyError(f"{where}: {error}")
                if attribute is None:
                    raise ApplyError(f"{path}: instance {name} (line {instance.line}) has no attribute {key}")
                if key in instance.repeated or (key == COUNT and "name" in instance.repeated):
                    raise ApplyError(f"{path}: instance {name} (line {instance.line}) gives {key} twice")
                if attribute.text != new:
                    changes.append(Change(path, name, "name" if key == COUNT else key, attribute.text, new,
                                          attribute.start, attribute.end))
    return Plan(schematics, changes)


def _target(instance, key, value, folder):
    """Attribute that an entry writes, and its new text."""
    own = _own(instance, folder)
    if key == "name":
        raise ApplyError("the name is not a size; a repeated subcircuit takes count")
    if key == COUNT:
        if not own:
            raise ApplyError(f"count is for the project's own subcircuits, and {instance.symbol} is none")
        count = whole_number(value, 1)
        match = VECTOR.fullmatch(instance.name)
        if not match:
            raise ApplyError(f"{instance.name} is drawn without a range [K:0] to repeat it")
        return instance.attributes["name"], f"{match['base']}[{count - 1}:0]"
    if key == "m" and own:
        raise ApplyError("m is never written on an own subcircuit; repeat it with count")
    return instance.attributes.get(key), formatted(key, value)


def edited(text, changes):
    for change in sorted(changes, key=lambda change: change.start, reverse=True):
        text = text[:change.start] + change.new + text[change.end:]
    return text


def write(result):
    """Changed schematics written in place; their paths with the number of values."""
    written = {}
    for path, text in result.schematics.items():
        changes = [change for change in result.changes if change.path == path]
        if not changes:
            continue
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
        try:
            with os.fdopen(handle, "wb") as file:
                file.write(edited(text, changes).encode("utf-8"))
            shutil.copymode(path, temporary)
            os.replace(temporary, path)
        except OSError:
            Path(temporary).unlink(missing_ok=True)
            raise
        written[path] = len(changes)
    return written


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def configure(parser):
    parser.add_argument("--design", type=Path, default=design.DESCRIPTION,
                        help="description whose [sizes] and [fixed] are written")
    parser.add_argument("--limits", type=Path, default=spec.LIMITS)
    parser.add_argument("--mapping", type=Path, default=MAPPING)
    parser.add_argument("--schematics", type=Path, default=SCHEMATICS, metavar="FOLDER")
    parser.add_argument("--check", action="store_true",
                        help="write nothing and fail if a schematic differs from the sizing")
    parser.set_defaults(run=command)


def command(args):
    try:
        result = plan(args.mapping, args.design, args.schematics, args.limits)
        written = {} if args.check else write(result)
    except (ApplyError, OSError) as error:
        raise SystemExit(f"welt: {error}")

    schematics = _counted(len(result.schematics), "schematic")
    if args.check:
        for change in result.changes:
            print(f"{change.path} {change.instance} {change.key}: {change.old} -> {change.new}")
        if result.changes:
            differ = len({change.path for change in result.changes})
            raise SystemExit(f"welt: {_counted(len(result.changes), 'value')} in {differ} of {schematics}"
                             f" differ from {args.design}; run welt apply")
        print(f"welt apply: {schematics} match {args.design}")
        return

    for path, values in written.items():
        print(f"welt: wrote {path} ({_counted(values, 'value')})")
    if not written:
        print(f"welt apply: {schematics} already match {args.design}")


def _counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")
