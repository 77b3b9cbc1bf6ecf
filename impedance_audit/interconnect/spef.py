"""SPEF nets: data, reader, writer and RC trees rooted at the driver."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NoReturn


class SpefError(ValueError):
    """A SPEF file or net cannot be read or is not an RC tree from its driver."""


@dataclass(frozen=True)
class Connection:
    """One *CONN entry: an instance pin (kind I, node "inst:pin") or a port (kind P)."""
    node: str
    kind: str
    direction: str
    cell: str | None = None


@dataclass
class Net:
    """One *D_NET in SI units: farads and ohms."""
    name: str
    total: float
    connections: list[Connection] = field(default_factory=list)
    grounded: list[tuple[str, float]] = field(default_factory=list)
    coupled: list[tuple[str, str, float]] = field(default_factory=list)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)


@dataclass
class Spef:
    design: str
    nets: list[Net]
    comments: list[str] = field(default_factory=list)


@dataclass
class Tree:
    """An RC tree from the driver: each node's parent and the resistance to it, and its capacitance to ground."""
    net: str
    root: str
    parent: dict[str, tuple[str, float]]
    children: dict[str, list[str]]
    capacitance: dict[str, float]
    coupled: float
    sinks: list[str]

    def preorder(self) -> list[str]:
        """Nodes from the driver outwards, each after its parent."""
        order = [self.root]
        for node in order:
            order.extend(self.children.get(node, []))
        return order


# Units the writer uses
WRITTEN_UNITS = (("T_UNIT", 1.0, "NS", 1e-9), ("C_UNIT", 1.0, "PF", 1e-12), ("R_UNIT", 1.0, "OHM", 1.0),
                 ("L_UNIT", 1.0, "HENRY", 1.0))


def write_spef(spef: Spef, path: Path) -> Path:
    """Write IEEE 1481 SPEF with capacitance in pF and resistance in ohms, comments first."""
    lines = [f"// {comment}" for comment in spef.comments]
    lines += ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{spef.design}"', '*DATE "0"', '*VENDOR "ImpedanceAudit"',
              '*PROGRAM "impedance-audit"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
              "*DELIMITER :", "*BUS_DELIMITER [ ]"]
    lines += [f"*{name} {value:g} {unit}" for name, value, unit, _ in WRITTEN_UNITS]
    for net in spef.nets:
        lines += ["", f"*D_NET {net.name} {net.total / 1e-12:.6g}", "", "*CONN"]
        for connection in net.connections:
            entry = f"*{connection.kind} {connection.node} {connection.direction}"
            if connection.cell:
                entry += f" *D {connection.cell}"
            lines.append(entry)
        if net.grounded or net.coupled:
            lines += ["", "*CAP"]
            number = 0
            for node, value in net.grounded:
                number += 1
                lines.append(f"{number} {node} {value / 1e-12:.6g}")
            for node, other, value in net.coupled:
                number += 1
                lines.append(f"{number} {node} {other} {value / 1e-12:.6g}")
        if net.resistors:
            lines += ["", "*RES"]
            for number, (node, other, value) in enumerate(net.resistors, start=1):
                lines.append(f"{number} {node} {other} {value:.6g}")
        lines += ["*END"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def driver_of(net: Net) -> Connection:
    """The one connection that drives the net: an instance output, or an input port."""
    drivers = [connection for connection in net.connections
               if (connection.kind == "I" and connection.direction == "O")
               or (connection.kind == "P" and connection.direction == "I")]
    if len(drivers) != 1:
        names = ", ".join(connection.node for connection in drivers) or "none"
        raise SpefError(f"net {net.name}: needs one driver, has {len(drivers)} ({names})")
    return drivers[0]


def tree_of(net: Net, pin_capacitance: dict[str, float] | None = None) -> Tree:
    """Root the net's resistors at its driver and put every capacitance on a node.

    A coupling capacitor is grounded at its full value on this net's node and counted in Tree.coupled. A net with
    no resistor is lumped on the driver. pin_capacitance adds each named sink pin's own capacitance.
    """
    extra = dict(pin_capacitance or {})
    root, sinks = checked_net(net, extra)

    # Walk the resistors out from the driver
    neighbours: dict[str, list[tuple[str, float, int]]] = {}
    for number, (node, other, value) in enumerate(net.resistors):
        if node == other:
            raise SpefError(f"net {net.name}: resistor from {node} to itself")
        neighbours.setdefault(node, []).append((other, value, number))
        neighbours.setdefault(other, []).append((node, value, number))
    parent: dict[str, tuple[str, float]] = {}
    children: dict[str, list[str]] = {root: []}
    arrived = {root: None}
    stack = [root]
    while stack:
        node = stack.pop()
        for other, value, number in neighbours.get(node, []):
            if number == arrived[node]:
                continue
            if other in arrived:
                raise SpefError(f"net {net.name}: resistors do not form a tree from driver {root}: "
                                f"a loop closes at {other}")
            arrived[other] = number
            parent[other] = (node, value)
            children.setdefault(node, []).append(other)
            children.setdefault(other, [])
            stack.append(other)
    seen = set(arrived)

    # Every node must hang on the tree, unless the net has no resistor at all
    nodes = {node for node, _ in net.grounded} | {node for node, _, _ in net.coupled} | set(sinks) | set(neighbours)
    lumped = not net.resistors
    missing = sorted(nodes - seen)
    if missing and not lumped:
        raise SpefError(f"net {net.name}: resistors do not form a tree from driver {root}: "
                        f"{', '.join(missing[:5])} not reached")

    # Put the capacitance on the nodes
    capacitance = {node: 0.0 for node in seen}
    coupled = 0.0
    for node, value in net.grounded:
        capacitance[root if lumped else node] += value
    for node, _, value in net.coupled:
        capacitance[root if lumped else node] += value
        coupled += value
    for node, value in extra.items():
        capacitance[root if lumped else node] += value
    return Tree(net.name, root, parent, children, capacitance, coupled, sinks)


def checked_net(net: Net, pin_capacitance: dict[str, float]) -> tuple[str, list[str]]:
    """Check every element value and the pins given, and return the driver's node and the sinks'."""
    root = driver_of(net).node
    sinks = [connection.node for connection in net.connections if connection.node != root]
    unknown = sorted(set(pin_capacitance) - set(sinks))
    if unknown:
        raise SpefError(f"net {net.name}: pin capacitance given for {', '.join(unknown)}, which is no sink")

    # Check every element value
    for node, value in net.grounded:
        check_value(net, f"capacitor at {node}", value)
    for node, other, value in net.coupled:
        check_value(net, f"coupling capacitor {node} to {other}", value)
    for node, other, value in net.resistors:
        check_value(net, f"resistor {node} to {other}", value, positive=True)
    for node, value in pin_capacitance.items():
        check_value(net, f"pin capacitance of {node}", value)
    return root, sinks


def check_value(net: Net, what: str, value: float, positive: bool = False) -> None:
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise SpefError(f"net {net.name}: {what} is {value!r}")


# Units the reader accepts, with their size in SI
READ_UNITS = {
    "*T_UNIT": {"NS": 1e-9, "PS": 1e-12},
    "*C_UNIT": {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}

# Header keywords that take quoted strings
QUOTED_KEYWORDS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW")

# Header keywords that take single characters
CHARACTER_KEYWORDS = ("*DIVIDER", "*DELIMITER", "*BUS_DELIMITER")

# Sections of a net, in the order they must come
NET_SECTIONS = ("*D_NET", "*CONN", "*CAP", "*RES")

DIRECTIONS = ("I", "O", "B")

KEYWORD = re.compile(r"\*[A-Z][A-Z_]*")
NAME_REFERENCE = re.compile(r"\*(\d+)(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TOKEN = re.compile(r'"[^"]*"|[^\s"]+|"')
COMMENT = re.compile(r"(?:^|(?<=\s))//")
INDEX = re.compile(r"[1-9]\d*")


def read_spef(path: Path) -> Spef:
    """Read IEEE 1481 SPEF of distributed nets in SI units, with the comments of the header in Spef.comments."""
    return SpefReader(Path(path)).read()


class SpefReader:
    """One pass over a SPEF file, line by line. Every error names the file and the line."""

    def __init__(self, path: Path):
        self.path = path
        self.line = 0
        self.design: str | None = None
        self.comments: list[str] = []
        self.nets: list[Net] = []
        self.names: dict[str, str] = {}
        self.units: dict[str, float] = {}
        self.header: set[str] = set()
        self.delimiter = ":"
        self.section = "*SPEF"
        self.net: Net | None = None
        self.net_line = 0

    def fail(self, message: str) -> NoReturn:
        raise SpefError(f"{self.path}:{self.line}: {message}")

    def read(self) -> Spef:
        # Read the text
        try:
            data = self.path.read_bytes()
        except OSError as error:
            self.fail(f"cannot read the file ({error.strerror})")
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError as error:
            self.line = data[:error.start].count(b"\n") + 1
            self.fail("garbled line: not UTF-8 text")
        lines = text.splitlines()

        # Take each line
        for self.line, raw in enumerate(lines, start=1):
            content, comment = split_comment(raw)
            if comment is not None and not self.nets and self.net is None:
                self.comments.append(comment)
            tokens = TOKEN.findall(content)
            if '"' in tokens:
                self.fail(f"garbled line: unterminated string: {raw.strip()}")
            if tokens:
                self.take(tokens, raw.strip())

        # Check the file ended outside a net, with a header
        self.line = len(lines)
        if self.net is not None:
            self.fail(f"truncated file: end of file inside net {self.net.name}, which has no *END "
                      f"(*D_NET on line {self.net_line})")
        if "*SPEF" not in self.header:
            self.fail("no *SPEF header: not a SPEF file")
        if self.design is None:
            self.fail("the header has no *DESIGN")
        return Spef(self.design, self.nets, self.comments)

    def take(self, tokens: list[str], text: str) -> None:
        keyword = tokens[0] if KEYWORD.fullmatch(tokens[0]) else None
        if "*SPEF" not in self.header and keyword != "*SPEF":
            self.fail(f"the file must begin with *SPEF, not: {text}")

        # Dispatch on the keyword
        if keyword in QUOTED_KEYWORDS or keyword in CHARACTER_KEYWORDS or keyword in READ_UNITS:
            self.take_header(keyword, tokens[1:], text)
        elif keyword in ("*NAME_MAP", "*PORTS"):
            self.check_header_place(keyword)
            if len(tokens) != 1:
                self.fail(f"garbled line: {text}")
            self.section = keyword
        elif keyword == "*D_NET":
            self.begin_net(tokens, text)
        elif keyword in NET_SECTIONS:
            self.begin_net_section(keyword, tokens, text)
        elif keyword in ("*P", "*I", "*N"):
            if self.section != "*CONN":
                self.fail(f"keyword out of place: {keyword} outside a *CONN section: {text}")
            self.take_connection(tokens, text)
        elif keyword == "*END":
            if self.net is None:
                self.fail("keyword out of place: *END outside a net")
            if len(tokens) != 1:
                self.fail(f"garbled line: {text}")
            self.nets.append(self.net)
            self.net = None
            self.section = "*END"
        elif keyword is not None:
            self.fail(f"unknown or unsupported keyword {keyword}: {text}")

        # Read an entry of the current section
        elif self.section == "*NAME_MAP":
            self.take_name(tokens, text)
        elif self.section == "*PORTS":
            self.take_port(tokens, text)
        elif self.section == "*CAP":
            self.take_capacitor(tokens, text)
        elif self.section == "*RES":
            self.take_resistor(tokens, text)
        else:
            self.fail(f"garbled line: {text}")

    def check_header_place(self, keyword: str) -> None:
        if self.net is not None or self.nets:
            self.fail(f"keyword out of place: {keyword} after the first net")
        if keyword in self.header:
            self.fail(f"keyword out of place: a second {keyword}")
        self.header.add(keyword)

    def take_header(self, keyword: str, arguments: list[str], text: str) -> None:
        self.check_header_place(keyword)
        self.section = keyword

        # Check quoted strings
        if keyword in QUOTED_KEYWORDS:
            quoted = all(len(argument) >= 2 and argument[0] == argument[-1] == '"' for argument in arguments)
            if not arguments or not quoted or (keyword != "*DESIGN_FLOW" and len(arguments) != 1):
                self.fail(f"garbled line: {keyword} takes a quoted string: {text}")
            if keyword == "*DESIGN":
                self.design = arguments[0][1:-1]

        # Check single characters
        elif keyword in CHARACTER_KEYWORDS:
            lengths = [len(argument) for argument in arguments]

            # Accept a bus delimiter pair written as one token, because OpenROAD writes [].
            allowed = ([1], [2], [1, 1]) if keyword == "*BUS_DELIMITER" else ([1],)
            if lengths not in allowed:
                self.fail(f"garbled line: {keyword} takes a single character: {text}")
            if keyword == "*DELIMITER":
                self.delimiter = arguments[0]

        # Convert a unit to its size in SI
        else:
            if len(arguments) != 2:
                self.fail(f"garbled line: {keyword} takes a number and a unit: {text}")
            multiplier = self.number(arguments[0], f"{keyword} multiplier")
            sizes = READ_UNITS[keyword]
            if arguments[1].upper() not in sizes:
                self.fail(f"{keyword} unit {arguments[1]} is not one of {', '.join(sizes)}")
            if not multiplier > 0:
                self.fail(f"{keyword} multiplier {arguments[0]} is not positive")
            self.units[keyword] = multiplier * sizes[arguments[1].upper()]

    def begin_net(self, tokens: list[str], text: str) -> None:
        if self.net is not None:
            self.fail(f"truncated net: net {self.net.name} (line {self.net_line}) has no *END before this *D_NET")
        for keyword in ("*C_UNIT", "*R_UNIT"):
            if keyword not in self.units:
                self.fail(f"unit-less file: no {keyword} before the first net")
        if self.design is None:
            self.fail("the header has no *DESIGN before the first net")
        if len(tokens) != 3:
            self.fail(f"garbled line: *D_NET takes a net name and its total capacitance: {text}")
        name = self.resolve(tokens[1])
        if any(net.name == name for net in self.nets):
            self.fail(f"net {name} appears twice")
        self.net = Net(name, self.number(tokens[2], "total capacitance") * self.units["*C_UNIT"])
        self.net_line = self.line
        self.section = "*D_NET"

    def begin_net_section(self, keyword: str, tokens: list[str], text: str) -> None:
        if self.net is None:
            self.fail(f"keyword out of place: {keyword} outside a net")
        if NET_SECTIONS.index(keyword) <= NET_SECTIONS.index(self.section):
            self.fail(f"keyword out of place: {keyword} after {self.section} in net {self.net.name}")
        if len(tokens) != 1:
            self.fail(f"garbled line: {text}")
        self.section = keyword

    def take_name(self, tokens: list[str], text: str) -> None:
        match = NAME_REFERENCE.fullmatch(tokens[0])
        if len(tokens) != 2 or match is None or match.group(2):
            self.fail(f"garbled line: a name map entry is *INDEX NAME: {text}")
        if match.group(1) in self.names:
            self.fail(f"name map index *{match.group(1)} given twice")
        self.names[match.group(1)] = tokens[1]

    def take_port(self, tokens: list[str], text: str) -> None:
        if len(tokens) < 2 or tokens[1] not in DIRECTIONS:
            self.fail(f"garbled line: a port entry is NAME I|O|B [*C x y] [*L value] [*D cell]: {text}")
        self.resolve(tokens[0])
        self.attributes(tokens[2:], text)

    def take_connection(self, tokens: list[str], text: str) -> None:
        # Check an internal node's coordinates and drop them
        if tokens[0] == "*N":
            if len(tokens) != 5 or tokens[2] != "*C":
                self.fail(f"garbled line: an internal node entry is *N NODE *C x y: {text}")
            self.resolve(tokens[1])
            self.attributes(tokens[2:], text)
            return
        if len(tokens) < 3 or tokens[2] not in DIRECTIONS:
            self.fail(f"garbled line: a connection is {tokens[0]} NAME I|O|B [*C x y] [*L value] [*D cell]: {text}")
        cell = self.attributes(tokens[3:], text)
        self.net.connections.append(Connection(self.resolve(tokens[1]), tokens[0][1:], tokens[2], cell))

    def attributes(self, tokens: list[str], text: str) -> str | None:
        """Check the *C, *L and *D attributes of a connection and return the cell."""
        cell = None
        position = 0
        while position < len(tokens):
            attribute = tokens[position]
            if attribute == "*C" and position + 3 <= len(tokens):
                self.number(tokens[position + 1], "x coordinate")
                self.number(tokens[position + 2], "y coordinate")
                position += 3
            elif attribute == "*L" and position + 2 <= len(tokens):
                self.number(tokens[position + 1], "pin load")
                position += 2
            elif attribute == "*D" and position + 2 <= len(tokens) and not KEYWORD.fullmatch(tokens[position + 1]):
                cell = tokens[position + 1]
                position += 2
            else:
                self.fail(f"garbled line: cannot read {' '.join(tokens[position:])!r} in: {text}")
        return cell

    def take_capacitor(self, tokens: list[str], text: str) -> None:
        if len(tokens) not in (3, 4) or not INDEX.fullmatch(tokens[0]):
            self.fail(f"garbled line: a capacitor is ID NODE VALUE or ID NODE OTHER VALUE: {text}")
        value = self.number(tokens[-1], "capacitance") * self.units["*C_UNIT"]
        node = self.resolve(tokens[1])
        if len(tokens) == 3:
            self.net.grounded.append((node, value))
            return

        # Put this net's node first in a coupling capacitor, because tree_of grounds it on the first node.
        other = self.resolve(tokens[2])
        if not self.on_net(node) and self.on_net(other):
            node, other = other, node
        self.net.coupled.append((node, other, value))

    def take_resistor(self, tokens: list[str], text: str) -> None:
        if len(tokens) != 4 or not INDEX.fullmatch(tokens[0]):
            self.fail(f"garbled line: a resistor is ID NODE OTHER VALUE: {text}")
        value = self.number(tokens[3], "resistance") * self.units["*R_UNIT"]
        self.net.resistors.append((self.resolve(tokens[1]), self.resolve(tokens[2]), value))

    def on_net(self, node: str) -> bool:
        name = self.net.name
        return (node == name or node.startswith(name + self.delimiter)
                or any(connection.node == node for connection in self.net.connections))

    def resolve(self, token: str) -> str:
        """Replace a name map index, alone or before a suffix, by its name."""
        if not token.startswith("*"):
            return token
        match = NAME_REFERENCE.fullmatch(token)
        if match is None:
            self.fail(f"garbled line: {token} is neither a name nor a name map index")
        if match.group(1) not in self.names:
            self.fail(f"*{match.group(1)} is not in the name map")
        return self.names[match.group(1)] + match.group(2)

    def number(self, token: str, what: str) -> float:
        if not NUMBER.fullmatch(token):
            self.fail(f"{what} {token!r} is not a number")
        return float(token)


def split_comment(line: str) -> tuple[str, str | None]:
    """Cut a // comment off a line and return the content and the comment text, or None."""
    match = COMMENT.search(line)
    if match is None:
        return line, None
    comment = line[match.end():].rstrip()
    return line[:match.start()], comment[1:] if comment.startswith(" ") else comment
