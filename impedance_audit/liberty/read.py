"""Liberty reader for the library header and the delay tables of chosen cells."""

import math
import re
from bisect import bisect_left
from collections.abc import Iterable
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

# Table variables by quantity
TRANSITION_VARIABLES = frozenset({"input_net_transition", "input_transition_time"})
CAPACITANCE_VARIABLES = frozenset({"total_output_net_capacitance"})

# Delay and transition groups
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Liberty's built-in template of a table with one value and no index
SCALAR_TEMPLATE = "scalar"

TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")

# Threshold fields and attributes
THRESHOLD_ATTRIBUTES = (
    ("input_rise", "input_threshold_pct_rise"),
    ("input_fall", "input_threshold_pct_fall"),
    ("output_rise", "output_threshold_pct_rise"),
    ("output_fall", "output_threshold_pct_fall"),
    ("slew_lower_rise", "slew_lower_threshold_pct_rise"),
    ("slew_lower_fall", "slew_lower_threshold_pct_fall"),
    ("slew_upper_rise", "slew_upper_threshold_pct_rise"),
    ("slew_upper_fall", "slew_upper_threshold_pct_fall"),
)

# Unit fields, attributes and base units
UNIT_ATTRIBUTES = (
    ("time", "time_unit", "s"),
    ("voltage", "voltage_unit", "v"),
    ("current", "current_unit", "a"),
    ("leakage_power", "leakage_power_unit", "w"),
    ("pulling_resistance", "pulling_resistance_unit", "ohm"),
)

# Read a lower-case m as milli, since Liberty unit strings carry no mega prefix.
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

UNIT_PATTERN = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)")

# Comments, strings, continuations and statement ends
OUTLINE_TOKEN = re.compile(r'/\*.*?\*/|//[^\n]*|"(?:\\.|[^"\\])*"|\\\n|[{};\n]', re.DOTALL)

SIMPLE_STATEMENT = re.compile(r"([A-Za-z_][\w.]*)\s*:\s*(.*)", re.DOTALL)
GROUP_STATEMENT = re.compile(r"([A-Za-z_]\w*)\s*\((.*)\)", re.DOTALL)


class LibertyError(RuntimeError):
    """A Liberty file is missing, malformed or lacks what the tool needs."""


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float


@dataclass(frozen=True)
class Units:
    time: float
    capacitance: float
    voltage: float
    current: float
    leakage_power: float
    pulling_resistance: float
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[str, str]


@dataclass(frozen=True)
class Template:
    name: str
    kind: str
    variables: tuple[str, ...]
    indexes: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class Header:
    path: Path
    library_name: str
    thresholds: Thresholds
    units: Units
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    delay_model: str
    templates: dict[str, Template]
    attributes: tuple[tuple[str, str], ...]


@dataclass(frozen=True)
class Table:
    template: str
    variables: tuple[str, ...]
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str
    when: str | None
    sdf_cond: str | None
    tables: dict[str, Table]
    scalars: dict[str, float] = field(default_factory=dict)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None
    three_state: str | None
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    max_capacitance: float | None
    rise_capacitance_range: tuple[float, float] | None
    fall_capacitance_range: tuple[float, float] | None
    timings: tuple[Timing, ...]


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    pins: dict[str, Pin]
    line: int


@dataclass(frozen=True)
class _Outline:
    """Lines and raw texts of the statements directly inside the library group."""

    library_line: int
    simple: tuple[tuple[str, str, int], ...]
    complex: dict[str, tuple[str, int]]
    groups: dict[tuple[str, str], int]


@dataclass(frozen=True)
class _Place:
    """A spot in a Liberty file that error messages name."""

    path: Path
    line: int | None
    where: str = ""

    def error(self, what: str) -> LibertyError:
        text = f"{self.where} {what}" if self.where else what
        if self.line is None:
            return LibertyError(f"{self.path}: {text}")
        return LibertyError(f"{self.path}:{self.line}: {text}")

    def inside(self, where: str) -> "_Place":
        return _Place(self.path, self.line, f"{self.where} {where}".strip())


def read_header(path: str | Path) -> Header:
    """Read the library header and templates of a Liberty file."""
    header, _ = read_library(path, ())
    return header


def read_cells(path: str | Path, names: Iterable[str]) -> dict[str, Cell]:
    """Read the named cells of a Liberty file."""
    _, cells = read_library(path, names)
    return cells


def read_library(path: str | Path, names: Iterable[str]) -> tuple[Header, dict[str, Cell]]:
    """Read the header and the named cells, parsing the file once."""
    path = Path(path)
    text = _read_text(path)
    library = _parse(path, text)
    outline = _outline(text)
    header = _header(path, library, outline)

    # Index cell groups by name
    cell_groups = {}
    for group in library.get_groups("cell"):
        name = _text(group.args[0]) if group.args else ""
        place = _Place(path, outline.groups.get(("cell", name), outline.library_line))
        if name in cell_groups:
            raise place.error(f"cell {name} is defined twice")
        cell_groups[name] = group

    # Convert requested cells
    cells = {}
    for name in names:
        if name not in cell_groups:
            raise _Place(path, None).error(f"cell {name} not found")
        line = outline.groups.get(("cell", name), outline.library_line)
        cells[name] = _cell(_Place(path, line, f"cell {name}"), name, line,
                            cell_groups[name], header)
    return header, cells


def _read_text(path: Path) -> str:
    if not path.is_file():
        raise _Place(path, None).error("Liberty file not found")
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise _Place(path, None).error(f"cannot read Liberty file: {error}") from error


def _parse(path: Path, text: str) -> Group:
    try:
        library = parse_liberty(text)
    except Exception as error:
        cause = getattr(error, "e", error)
        raise _Place(path, _error_line(error)).error(f"syntax error: {cause!r}") from error

    # Check the top group
    if library.group_name != "library" or not library.args:
        raise _Place(path, None).error(f"top group is {library.group_name}, not a named library")
    return library


def _error_line(error: Exception) -> int | None:
    """Turn the parser's newline count into a 1-based line number."""
    newline_count = getattr(error, "line_num", None)
    if newline_count is None:
        return None

    # Count a stop just after a newline as the end of the line that newline closed.
    if getattr(error, "char_num", 0) == 0:
        return max(newline_count, 1)
    return newline_count + 1


def _outline(text: str) -> _Outline:
    """Find the lines and raw texts of the library group's own statements."""
    newlines = [match.start() for match in re.finditer("\n", text)]
    depth = 0
    start = 0
    library_line = 1
    simple = []
    complex_attributes = {}
    groups = {}

    for match in OUTLINE_TOKEN.finditer(text):
        token = match.group()
        if token not in ("{", "}", ";", "\n"):
            continue

        # Follow nesting outside the library level
        if depth != 1:
            if token == "{":
                if depth == 0:
                    _, offset = _clean_piece(text, start, match.start())
                    library_line = bisect_left(newlines, offset) + 1
                depth += 1
            elif token == "}":
                depth -= 1
            if depth <= 1:
                start = match.end()
            continue

        # End a simple attribute at its line end, since the parser accepts a missing semicolon.
        piece, offset = _clean_piece(text, start, match.start())
        if token == "\n" and not SIMPLE_STATEMENT.fullmatch(piece):
            continue
        line = bisect_left(newlines, offset) + 1
        start = match.end()

        # Record the statement by its form
        simple_match = SIMPLE_STATEMENT.fullmatch(piece)
        group_match = GROUP_STATEMENT.fullmatch(piece)
        if token == "{":
            depth += 1
            if group_match:
                first_argument = group_match.group(2).split(",")[0].strip().strip('"')
                groups.setdefault((group_match.group(1), first_argument), line)
        elif token == "}":
            depth -= 1
        elif simple_match:
            simple.append((simple_match.group(1), simple_match.group(2).strip(), line))
        elif group_match:
            complex_attributes.setdefault(group_match.group(1), (group_match.group(2), line))

    return _Outline(library_line, tuple(simple), complex_attributes, groups)


def _clean_piece(text: str, start: int, end: int) -> tuple[str, int]:
    """Return a statement with comments blanked, and the offset of its first character."""
    piece = text[start:end]

    # Blank all but strings, keeping offsets
    cleaned = OUTLINE_TOKEN.sub(
        lambda match: match.group() if match.group().startswith('"') else " " * len(match.group()),
        piece)

    stripped = cleaned.lstrip()
    return stripped.rstrip(), start + len(cleaned) - len(stripped)


def _text(value) -> str:
    """Return an attribute value as text, without the quotes of a string."""
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def _unquote(text: str) -> str:
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


def _number(value) -> float | None:
    """Return a numeric attribute value as a float, or None for anything else."""
    if isinstance(value, (bool, list, WithUnit)) or value is None:
        return None
    if isinstance(value, (int, float)):
        result = float(value)
    else:
        try:
            result = float(_text(value))
        except ValueError:
            return None
    return result if math.isfinite(result) else None


def _floats(text: str) -> tuple[float, ...] | None:
    """Parse a comma-separated list of numbers, or return None."""
    parts = [part for part in re.split(r"[\s,\\]+", text) if part]
    try:
        numbers = tuple(float(part) for part in parts)
    except ValueError:
        return None
    if not numbers or not all(math.isfinite(number) for number in numbers):
        return None
    return numbers


def _single(group: Group, name: str, place: _Place):
    """Return the one value of an attribute, or None when it is absent."""
    values = group.get_attributes(name)
    if len(values) > 1:
        raise place.error(f"gives {name} {len(values)} times")
    return values[0] if values else None


def _header(path: Path, library: Group, outline: _Outline) -> Header:
    library_place = _Place(path, outline.library_line)
    simple_names = [attribute.name for attribute in library.attributes
                    if not isinstance(attribute.value, list)]

    # Check the outline against the parser before trusting its texts
    if [name for name, _, _ in outline.simple] != simple_names:
        raise library_place.error("library attribute texts do not match the parsed attributes")
    raw_texts = {}
    places = {}
    for name, raw_text, line in outline.simple:
        raw_texts.setdefault(name, raw_text)
        places.setdefault(name, _Place(path, line))

    def place_of(name: str) -> _Place:
        return places.get(name, library_place)

    def required(name: str):
        value = _single(library, name, place_of(name).inside("library"))
        if value is None:
            raise library_place.error(f"library attribute {name} missing")
        return value

    def required_number(name: str) -> float:
        number = _number(required(name))
        if number is None:
            raise place_of(name).error(f"library attribute {name} is not a number")
        return number

    # Read thresholds as fractions
    fractions = {}
    for field, name in THRESHOLD_ATTRIBUTES:
        percent = required_number(name)
        if not 0.0 <= percent <= 100.0:
            raise place_of(name).error(f"library attribute {name} is {percent:g}, outside 0..100")
        fractions[field] = percent / 100.0
    for edge in ("rise", "fall"):
        if fractions[f"slew_lower_{edge}"] >= fractions[f"slew_upper_{edge}"]:
            name = f"slew_upper_threshold_pct_{edge}"
            raise place_of(name).error(f"{name} is not above slew_lower_threshold_pct_{edge}")

    derate = required_number("slew_derate_from_library")
    if derate <= 0.0:
        raise place_of("slew_derate_from_library").error(
            f"slew_derate_from_library is {derate:g}, not positive")
    thresholds = Thresholds(**fractions, slew_derate=derate)

    # Read unit factors and texts
    factors = {}
    for field, name, base in UNIT_ATTRIBUTES:
        raw_text = raw_texts.get(name, str(required(name)))
        factors[field] = _unit_factor(_unquote(raw_text), base)
        if factors[field] is None:
            raise place_of(name).error(f"{name} {raw_text} not understood")
    if "capacitive_load_unit" not in outline.complex:
        raise library_place.error("library attribute capacitive_load_unit missing")
    arguments, line = outline.complex["capacitive_load_unit"]
    load_unit = tuple(_unquote(part.strip()) for part in arguments.split(","))
    capacitance = _unit_factor("".join(load_unit), "f") if len(load_unit) == 2 else None
    if capacitance is None:
        raise _Place(path, line).error(f"capacitive_load_unit ({arguments}) not understood")
    units = Units(
        time=factors["time"],
        capacitance=capacitance,
        voltage=factors["voltage"],
        current=factors["current"],
        leakage_power=factors["leakage_power"],
        pulling_resistance=factors["pulling_resistance"],
        time_unit=_unquote(raw_texts["time_unit"]),
        voltage_unit=_unquote(raw_texts["voltage_unit"]),
        current_unit=_unquote(raw_texts["current_unit"]),
        leakage_power_unit=_unquote(raw_texts["leakage_power_unit"]),
        pulling_resistance_unit=_unquote(raw_texts["pulling_resistance_unit"]),
        capacitive_load_unit=load_unit,
    )

    # Collect templates
    templates = {}
    for kind in TEMPLATE_KINDS:
        for group in library.get_groups(kind):
            name = _text(group.args[0]) if group.args else ""
            place = _Place(path, outline.groups.get((kind, name), outline.library_line),
                           f"{kind} {name}")
            templates[name] = _template(place, name, kind, group)

    return Header(
        path=path,
        library_name=_text(library.args[0]),
        thresholds=thresholds,
        units=units,
        nom_process=required_number("nom_process"),
        nom_voltage=required_number("nom_voltage") * units.voltage,
        nom_temperature=required_number("nom_temperature"),
        delay_model=_text(required("delay_model")),
        templates=templates,
        attributes=tuple((name, raw_text) for name, raw_text, _ in outline.simple),
    )


def _unit_factor(text: str, base: str) -> float | None:
    """Return the SI factor of a unit string such as 1ns, or None."""
    match = UNIT_PATTERN.fullmatch(text.strip())
    if not match:
        return None
    multiplier = float(match.group(1))
    suffix = match.group(2).lower()
    if multiplier <= 0.0 or not suffix.endswith(base):
        return None
    prefix = suffix[: len(suffix) - len(base)]
    if prefix not in PREFIXES:
        return None
    return multiplier * PREFIXES[prefix]


def _template(place: _Place, name: str, kind: str, group: Group) -> Template:
    # Collect variables in order
    variables = []
    while (variable := _single(group, f"variable_{len(variables) + 1}", place)) is not None:
        variables.append(_text(variable))
    if not variables:
        raise place.error("has no variable_1")

    indexes = []
    for number in range(1, len(variables) + 1):
        index = _index(group, f"index_{number}", place)
        if index is None:
            raise place.error(f"has no index_{number} for variable_{number}")
        indexes.append(index)
    return Template(name, kind, tuple(variables), tuple(indexes))


def _index(group: Group, name: str, place: _Place) -> tuple[float, ...] | None:
    """Return the numbers of an index attribute, or None when it is absent."""
    value = _single(group, name, place)
    if value is None:
        return None
    numbers = _floats(_text(value[0])) if isinstance(value, list) and len(value) == 1 else None
    if numbers is None:
        raise place.error(f"{name} is not a quoted list of numbers")
    return numbers


def _cell(place: _Place, name: str, line: int, group: Group, header: Header) -> Cell:
    area = _number(_single(group, "area", place))
    if area is None:
        raise place.error("has no numeric area")

    pins = {}
    for pin_group in group.get_groups("pin"):
        for argument in pin_group.args:
            pin_name = _text(argument)
            pins[pin_name] = _pin(place.inside(f"pin {pin_name}"), pin_name, pin_group, header)
    return Cell(name, area, pins, line)


def _pin(place: _Place, name: str, group: Group, header: Header) -> Pin:
    def optional_text(attribute: str) -> str | None:
        value = _single(group, attribute, place)
        return None if value is None else _text(value)

    def optional_capacitance(attribute: str) -> float | None:
        value = _single(group, attribute, place)
        if value is None:
            return None
        number = _number(value)
        if number is None:
            raise place.error(f"{attribute} is not a number")
        return number * header.units.capacitance

    def optional_range(attribute: str) -> tuple[float, float] | None:
        value = _single(group, attribute, place)
        if value is None:
            return None
        bounds = [_number(item) for item in value] if isinstance(value, list) else []
        if len(bounds) != 2 or None in bounds or bounds[0] > bounds[1]:
            raise place.error(f"{attribute} is not two numbers, least first")
        return (bounds[0] * header.units.capacitance, bounds[1] * header.units.capacitance)

    direction = optional_text("direction")
    if direction is None:
        raise place.error("has no direction")

    return Pin(
        name=name,
        direction=direction,
        function=optional_text("function"),
        three_state=optional_text("three_state"),
        capacitance=optional_capacitance("capacitance"),
        rise_capacitance=optional_capacitance("rise_capacitance"),
        fall_capacitance=optional_capacitance("fall_capacitance"),
        max_capacitance=optional_capacitance("max_capacitance"),
        rise_capacitance_range=optional_range("rise_capacitance_range"),
        fall_capacitance_range=optional_range("fall_capacitance_range"),
        timings=tuple(_timing(place, timing_group, header)
                      for timing_group in group.get_groups("timing")),
    )


def _timing(place: _Place, group: Group, header: Header) -> Timing:
    def optional_text(attribute: str) -> str | None:
        value = _single(group, attribute, place)
        return None if value is None else _text(value)

    related_pin = optional_text("related_pin")
    if related_pin is None:
        raise place.error("has a timing group without related_pin")
    place = place.inside(f"timing from {related_pin}")

    # Read each delay and transition table; keep a table of the built-in scalar template apart
    tables, scalars = {}, {}
    for kind in TABLE_KINDS:
        table_groups = group.get_groups(kind)
        if len(table_groups) > 1:
            raise place.error(f"has {len(table_groups)} {kind} tables")
        if table_groups and _is_scalar(table_groups[0], header):
            scalars[kind] = _scalar(place.inside(kind), table_groups[0], header)
        elif table_groups:
            tables[kind] = _table(place.inside(kind), table_groups[0], header)

    return Timing(
        related_pin=related_pin,
        timing_sense=optional_text("timing_sense"),
        timing_type=optional_text("timing_type") or "combinational",
        when=optional_text("when"),
        sdf_cond=optional_text("sdf_cond"),
        tables=tables,
        scalars=scalars,
    )


def _is_scalar(group: Group, header: Header) -> bool:
    """Tell a table of Liberty's built-in scalar template, which the library does not define."""
    return bool(group.args) and _text(group.args[0]) == SCALAR_TEMPLATE and SCALAR_TEMPLATE not in header.templates


def _scalar(place: _Place, group: Group, header: Header) -> float:
    """Read the one value of a scalar table in seconds."""
    raw_rows = _single(group, "values", place)
    values = _floats(_text(raw_rows[0])) if isinstance(raw_rows, list) and len(raw_rows) == 1 else None
    if values is None or len(values) != 1:
        raise place.error("is a scalar table without exactly one value")
    return values[0] * header.units.time


def _table(place: _Place, group: Group, header: Header) -> Table:
    template_name = _text(group.args[0]) if group.args else ""
    template = header.templates.get(template_name)
    if template is None:
        raise place.error(f"uses unknown template {template_name!r}")
    if len(template.variables) != 2:
        raise place.error(f"uses template {template_name}, which is not two-dimensional")

    # Prefer the table's own indexes over the template's
    indexes = []
    for number, variable in enumerate(template.variables, start=1):
        attribute = f"index_{number}"
        index = _index(group, attribute, place) or template.indexes[number - 1]
        if any(upper <= lower for lower, upper in zip(index, index[1:])):
            raise place.error(f"{attribute} is not strictly increasing")
        factor = _axis_factor(place, variable, header.units)
        indexes.append(tuple(value * factor for value in index))

    # Read rows in seconds
    raw_rows = _single(group, "values", place)
    if not isinstance(raw_rows, list) or not raw_rows:
        raise place.error("has no values")
    rows = []
    for raw_row in raw_rows:
        row = _floats(_text(raw_row))
        if row is None:
            raise place.error(f"values row {_text(raw_row)!r} is not a list of numbers")
        rows.append(tuple(value * header.units.time for value in row))

    # Check the shape against the indexes
    if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
        lengths = ", ".join(str(len(row)) for row in rows)
        raise place.error(f"values are {len(rows)} rows of {lengths} entries, "
                          f"indexes are {len(indexes[0])}x{len(indexes[1])}")

    return Table(template_name, template.variables, indexes[0], indexes[1], tuple(rows))


def _axis_factor(place: _Place, variable: str, units: Units) -> float:
    if variable in TRANSITION_VARIABLES:
        return units.time
    if variable in CAPACITANCE_VARIABLES:
        return units.capacitance
    raise place.error(f"has unknown table variable {variable}")
