"""OpenSTA's report_dcalc on the Ceff check's points, with its default delay calculator and with arnoldi."""

import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, replace
from pathlib import Path

from .. import cells as cell_logic
from ..liberty import read as liberty_read
from .drawing import Draw, scaled
from .spef import Connection, Net, Spef, SpefError, driver_of, write_spef

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "dcalc_peer.tcl"

# Calculators of one peer run, default naming OpenSTA's own choice
CALCULATORS = ("default", "arnoldi")

# Digits of every figure that OpenSTA prints, in its time and capacitance units
DIGITS = 6

# Seconds before a hung sta counts as failed, where a run of about 500 points takes 1 s
RUN_LIMIT = 1800

DESIGN = "dcalc_peer"

# Names OpenSTA and Verilog both take without escapes
PLAIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# Characters a path may not hold inside a braced Tcl word
TCL_UNSAFE = re.compile(r"[{}\\\s]")

COMPLAINT = re.compile(r"warning|error", re.IGNORECASE)

# Edge texts of report_dcalc
EDGE_MARKS = {"rise": "^", "fall": "v"}

# Section markers and the units section
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
MARKER = re.compile(r"^== (.*)$")
UNIT_LINE = re.compile(r"^ (\w+) (\d+(?:\.\d+)?)([a-zA-Z]+)$")

# Unit prefixes of report_units, and the bases of the units the figures are read in
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
UNIT_BASES = {"time": "s", "capacitance": "F"}

# The script's listing of the arc sets ahead of report_dcalc, and its lines of a sink
EDGE_LINE = re.compile(r"^edge (\d+): sense (\w+), when (.+)$")
GRAPH_LINE = re.compile(rf"^arc (\d+) (\S+) -> (\S+): graph delay = ({NUMBER})$")
PIN_SLEW_LINE = re.compile(rf"^pin slew = ({NUMBER})$")
WIRE_LINE = re.compile(rf"^(wire delay|slew) = ({NUMBER})$")

# Header lines of an arc set in report_dcalc, and those that may follow the ones read so far, where the sense is
# left out when unknown
HEADER_LINES = (("library", re.compile(r"^Library: (\S+)$")), ("cell", re.compile(r"^Cell: (\S+)$")),
                ("sense", re.compile(r"^Arc sense: (\w+)$")), ("type", re.compile(r"^Arc type: (\w+)$")))
HEADER_ORDER = {(): ("library",), ("library",): ("cell",), ("library", "cell"): ("sense", "type"),
                ("library", "cell", "sense"): ("type",)}

# Lines of one arc in report_dcalc, by head, figures taken, lines passed over and end
ARC_LINE = re.compile(r"^(\S+) (\S+) -> (\S+) (\S+)$")
PI_LINE = re.compile(rf"^Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})$")
FIGURE_LINE = re.compile(rf"^(Delay|Slew|Driver waveform slew) = ({NUMBER})$")
TABLE_LINES = (
    re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$"),
    re.compile(rf"^------- \w+ = {NUMBER}$"),
    re.compile(rf"^\|\s+\w+ = {NUMBER}$"),
    re.compile(rf"^\|(?:\s+{NUMBER})+$"),
    re.compile(r"^v\s+-+$"),
    re.compile(rf"^{NUMBER} \|(?:\s+{NUMBER})+$"),
    re.compile(rf"^(?:Table value|PVT scale factor) = {NUMBER}$"),
)
END_LINE = re.compile(r"^\.{45}$")


class PeerError(RuntimeError):
    """OpenSTA cannot run the peer, complains, or prints a report that cannot be read in full."""


@dataclass(frozen=True)
class PeerPoint:
    """One point for OpenSTA: an arc of the driver cell into a net, in SI units.

    net is the net as the point loads it, already scaled. levels holds every other input of the driver at 0 or
    1, and input_edge is the related pin's edge that gives output_edge under them.
    """
    net: Net
    cell: str
    related_pin: str
    output_pin: str
    output_edge: str
    input_edge: str
    slew: float
    levels: tuple[tuple[str, int], ...]

    @property
    def label(self) -> str:
        return (f"{self.net.name} on {self.cell} {self.related_pin}-{self.output_pin}/{self.output_edge} at "
                f"{self.slew * 1e12:.4g} ps")


@dataclass(frozen=True)
class SinkFigures:
    """The wire from the driver's output to one sink pin, named by its node in the net."""
    node: str
    delay: float
    slew: float


@dataclass(frozen=True)
class PeerFigures:
    """One point under one calculator, in SI units.

    delay, slew, ceff and waveform_slew (the slew of the driver's waveform) are what report_dcalc prints for
    the arc without when. ceff and waveform_slew are None where it prints none. graph_delay is the delay that
    the calculator hands the timing graph for that arc, and pin_slew is the slew that the graph holds at the
    output pin for the edge, the largest of every arc into it. Sinks come in the order of the net's connections.
    """
    calculator: str
    delay: float
    slew: float
    ceff: float | None
    waveform_slew: float | None
    graph_delay: float
    pin_slew: float
    sinks: tuple[SinkFigures, ...]


def input_edge(sense: str, output_edge: str) -> str:
    """The related pin's edge that gives the output edge through a unate arc."""
    if output_edge not in EDGE_MARKS:
        raise PeerError(f"output edge {output_edge!r} is neither rise nor fall")
    if sense == "positive_unate":
        return output_edge
    if sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    raise PeerError(f"a {sense} arc gives no input edge by its sense alone; take it from the side state")


def point_of(draw: Draw) -> PeerPoint:
    """The peer point of a check draw, with its scaled net, the side state the check holds and the input edge."""
    arc = draw.arc
    levels = arc.state(draw.slew, draw.load)
    edge = "rise" if arc.input_rises(levels) else "fall"

    # Check the edge against the sense of a unate arc
    sense = arc.own.timing_sense
    if sense in ("positive_unate", "negative_unate") and input_edge(sense, arc.output_edge) != edge:
        raise PeerError(f"{draw.label}: the side state {dict(levels)} gives input edge {edge} against the "
                        f"{sense} arc")
    net = redriven(scaled(draw.net, draw.scale), arc.cell, arc.output_pin)
    return PeerPoint(net, arc.cell, arc.related_pin, arc.output_pin, arc.output_edge, edge, draw.slew, tuple(levels))


def redriven(net: Net, cell: str, output_pin: str) -> Net:
    """The net driven by the output pin of another cell, as the Ceff check drives every test net from every arc:
    the driver's connection and its node are renamed to that pin."""
    try:
        driver = driver_of(net)
    except SpefError as error:
        raise PeerError(str(error)) from error
    instance = driver.node.partition(":")[0]
    if driver.kind != "I":
        raise PeerError(f"net {net.name} is driven from port {driver.node}, not from a cell")
    root = f"{instance}:{output_pin}"

    # Rename the driver's node wherever it appears
    def node(name: str) -> str:
        return root if name == driver.node else name

    connections = [Connection(root, "I", "O", cell) if item == driver else item for item in net.connections]
    return Net(net.name, net.total, connections, [(node(name), value) for name, value in net.grounded],
               [(node(name), node(other), value) for name, other, value in net.coupled],
               [(node(name), node(other), value) for name, other, value in net.resistors])


@dataclass(frozen=True)
class Layout:
    """One point's names in the batched design."""
    number: int
    point: PeerPoint
    prefix: str
    sinks: tuple[tuple[str, str, str, str], ...]

    @property
    def driver(self) -> str:
        return f"{self.prefix}driver"

    @property
    def net(self) -> str:
        return f"{self.prefix}net"

    def port(self, pin: str) -> str:
        return f"{self.prefix}in_{pin}"

    def marker(self) -> str:
        point = self.point
        return f"point {self.number} driver {point.related_pin} {point.output_pin} {point.output_edge}"

    def sink_marker(self, instance: str, pin: str) -> str:
        return f"point {self.number} sink {self.prefix}{instance} {pin} {self.point.output_edge}"


def layout_of(number: int, point: PeerPoint, cells: dict[str, liberty_read.Cell]) -> Layout:
    """Check a point against the Liberty and name its instances, ports and net."""
    where = f"point {number} ({point.label})"
    if point.output_edge not in EDGE_MARKS or point.input_edge not in EDGE_MARKS:
        raise PeerError(f"{where}: edges must be rise or fall, not {point.input_edge!r} and {point.output_edge!r}")
    if not point.slew > 0:
        raise PeerError(f"{where}: input slew {point.slew!r} is not positive")

    # Check the driver connection
    try:
        driver = driver_of(point.net)
    except SpefError as error:
        raise PeerError(f"{where}: {error}") from error
    instance, _, pin = driver.node.partition(":")
    if driver.kind != "I" or pin != point.output_pin or driver.cell != point.cell:
        raise PeerError(f"{where}: the net is driven by {driver.node} of {driver.cell}, not {point.output_pin} of "
                        f"{point.cell}")
    if point.net.coupled:
        raise PeerError(f"{where}: the net has coupling capacitors, which the peer's design cannot hold")

    # Check every input of the driver is the related pin or held
    cell = cells[point.cell]
    inputs = sorted(name for name, item in cell.pins.items() if item.direction == "input")
    held = dict(point.levels)
    if len(held) != len(point.levels) or any(level not in (0, 1) for level in held.values()):
        raise PeerError(f"{where}: side levels {point.levels} are not one 0 or 1 a pin")
    if point.related_pin in held or sorted([point.related_pin, *held]) != inputs:
        raise PeerError(f"{where}: related pin {point.related_pin} and held pins {sorted(held)} are not the "
                        f"inputs {inputs} of {point.cell}")
    for name in [*inputs, point.output_pin]:
        if not PLAIN_NAME.fullmatch(name):
            raise PeerError(f"{where}: pin {name} of {point.cell} needs an escaped name")

    # Check every sink pin is an input of its cell
    sinks = []
    for connection in point.net.connections:
        if connection == driver:
            continue
        sink, _, sink_pin = connection.node.partition(":")
        if connection.kind != "I" or connection.cell not in cells:
            raise PeerError(f"{where}: sink {connection.node} is no pin of a cell in the Liberty")
        item = cells[connection.cell].pins.get(sink_pin)
        if item is None or item.direction != "input":
            raise PeerError(f"{where}: {connection.cell} has no input pin for sink {connection.node}")
        if not PLAIN_NAME.fullmatch(sink) or sink in (instance, "net") or sink.startswith("in_"):
            raise PeerError(f"{where}: sink instance {sink!r} cannot be named in the design")
        sinks.append((connection.node, sink, sink_pin, connection.cell))
    if not sinks:
        raise PeerError(f"{where}: the net has no sink")
    if not PLAIN_NAME.fullmatch(instance) or instance == "net" or instance.startswith("in_"):
        raise PeerError(f"{where}: driver instance {instance!r} cannot be named in the design")
    return Layout(number, point, f"p{number}_", tuple(sinks))


def renamed_net(layout: Layout) -> Net:
    """The point's net with its instances and internal nodes named by the point number."""
    net = layout.point.net
    instances = {connection.node.partition(":")[0] for connection in net.connections}

    # Rename one node
    def node(name: str) -> str:
        head, colon, tail = name.partition(":")
        if colon and head == net.name:
            return f"{layout.net}:{tail}"
        if colon and head in instances:
            return f"{layout.prefix}{head}:{tail}"
        raise PeerError(f"point {layout.number} ({layout.point.label}): node {name} is neither a pin nor an "
                        f"internal node of net {net.name}")

    return Net(layout.net, net.total,
               [Connection(node(item.node), item.kind, item.direction, item.cell) for item in net.connections],
               [(node(name), value) for name, value in net.grounded], [],
               [(node(name), node(other), value) for name, other, value in net.resistors])


def verilog(layouts: list[Layout]) -> str:
    """One module with every point's driver and sinks, each driver input on a port of its own."""
    ports = [layout.port(pin) for layout in layouts
             for pin in (layout.point.related_pin, *(name for name, _ in layout.point.levels))]
    lines = [f"// {DESIGN}: {len(layouts)} points of the Ceff check for OpenSTA's report_dcalc",
             f"module {DESIGN} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in ports]
    for layout in layouts:
        point = layout.point
        pins = [point.related_pin, *(name for name, _ in point.levels)]
        connections = [f".{pin}({layout.port(pin)})" for pin in pins] + [f".{point.output_pin}({layout.net})"]
        lines += [f"  wire {layout.net};", f"  {point.cell} {layout.driver} ({', '.join(connections)});"]

        # Put every pin of one sink instance on the net
        grouped: dict[str, tuple[str, list[str]]] = {}
        for _, instance, pin, cell in layout.sinks:
            entry = grouped.setdefault(instance, (cell, []))
            if entry[0] != cell:
                raise PeerError(f"point {layout.number}: sink instance {instance} is both {entry[0]} and {cell}")
            entry[1].append(pin)
        for instance, (cell, sink_pins) in grouped.items():
            connections = ", ".join(f".{pin}({layout.net})" for pin in sink_pins)
            lines.append(f"  {cell} {layout.prefix}{instance} ({connections});")
    return "\n".join([*lines, "endmodule"]) + "\n"


def tcl_word(path: Path) -> str:
    text = str(path.resolve())
    if TCL_UNSAFE.search(text):
        raise PeerError(f"{text}: the path holds a brace, backslash or blank, which the setup cannot quote")
    return "{" + text + "}"


def setup_tcl(layouts: list[Layout], liberty: Path, verilog_path: Path, spef_path: Path, time_unit: float) -> str:
    """The setup that sta/dcalc_peer.tcl sources, naming the files and giving one dictionary a point."""
    lines = ["# Generated by impedance_audit/interconnect/peer.py. Do not edit.",
             f"set peer_liberty {tcl_word(liberty)}", f"set peer_verilog {tcl_word(verilog_path)}",
             f"set peer_spef {tcl_word(spef_path)}", f"set peer_design {DESIGN}", f"set peer_digits {DIGITS}",
             "set peer_points {"]
    for layout in layouts:
        point = layout.point
        cases = " ".join(f"{layout.port(pin)} {level}" for pin, level in point.levels)
        sinks = " ".join(f"{layout.prefix}{instance} {pin}" for _, instance, pin, _ in layout.sinks)
        lines.append(f"  {{number {layout.number} driver {layout.driver} related {point.related_pin} "
                     f"output {point.output_pin} output_edge {point.output_edge} "
                     f"input_port {layout.port(point.related_pin)} slew {point.slew / time_unit:.9g} "
                     f"cases {{{cases}}} sinks {{{sinks}}}}}")
    return "\n".join([*lines, "}"]) + "\n"


def write_design(points: list[PeerPoint], liberty: Path, folder: Path) -> tuple[list[Layout], Path, float]:
    """Write the Verilog, the SPEF and the setup of every point, and return the layouts, the setup and the
    Liberty's time unit in seconds."""
    if not points:
        raise PeerError("no point to report")
    if not liberty.is_file():
        raise PeerError(f"{liberty}: Liberty file not found")
    names = sorted({point.cell for point in points}
                   | {item.cell for point in points for item in point.net.connections if item.cell is not None})
    try:
        header, cells = liberty_read.read_library(liberty, names)
    except liberty_read.LibertyError as error:
        raise PeerError(str(error)) from error
    layouts = [layout_of(number, point, cells) for number, point in enumerate(points)]

    # Write the design, its nets and the setup
    folder.mkdir(parents=True, exist_ok=True)
    verilog_path = folder / f"{DESIGN}.v"
    verilog_path.write_text(verilog(layouts))
    spef_path = write_spef(Spef(DESIGN, [renamed_net(layout) for layout in layouts],
                                [f"{DESIGN}: every point's net, scaled and named by point number"]),
                           folder / f"{DESIGN}.spef")
    setup = folder / "setup.tcl"
    setup.write_text(setup_tcl(layouts, liberty, verilog_path, spef_path, header.units.time))
    return layouts, setup, header.units.time


def run_sta(setup: Path, calculator: str, folder: Path) -> str:
    """Run sta/dcalc_peer.tcl with one calculator, failing on any warning, error or failed status."""
    if not PLAIN_NAME.fullmatch(calculator):
        raise PeerError(f"calculator name {calculator!r} is no plain word")
    executable = shutil.which("sta")
    if executable is None:
        raise PeerError("sta (OpenSTA) is not on PATH; the report_dcalc peer cannot run")
    environment = dict(os.environ, DCALC_PEER_SETUP=str(setup.resolve()), DCALC_PEER_CALCULATOR=calculator)
    try:
        result = subprocess.run([executable, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)],
                                cwd=folder, env=environment, capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise PeerError(f"sta ran longer than {RUN_LIMIT} s with calculator {calculator}") from error
    (folder / f"dcalc_{calculator}.log").write_text(result.stdout + result.stderr)

    # Fail on any complaint, then on the status
    complaints = [line for line in (result.stdout + result.stderr).splitlines() if COMPLAINT.search(line)]
    if complaints:
        raise PeerError(f"sta with calculator {calculator} said: {complaints[0]}"
                        + (f" (and {len(complaints) - 1} more)" if len(complaints) > 1 else ""))
    if result.returncode != 0:
        raise PeerError(f"sta with calculator {calculator} exited with status {result.returncode}: "
                        f"{(result.stdout + result.stderr)[-2000:]}")
    if result.stderr.strip():
        raise PeerError(f"sta with calculator {calculator} wrote to standard error: {result.stderr[-2000:]}")
    return result.stdout


def sections_of(text: str) -> dict[str, list[str]]:
    """Cut the output at each == line. No line may come before the first, and no marker may come twice."""
    sections: dict[str, list[str]] = {}
    current = None
    for line in text.splitlines():
        match = MARKER.match(line)
        if match:
            current = match.group(1)
            if current in sections:
                raise PeerError(f"section '{current}' appears twice")
            sections[current] = []
        elif current is None:
            raise PeerError(f"unrecognised line before the first section: {line!r}")
        else:
            sections[current].append(line)
    return sections


def read_units(lines: list[str]) -> dict[str, float]:
    """The size in SI of OpenSTA's time and capacitance unit from report_units."""
    units = {}
    for line in lines:
        match = UNIT_LINE.match(line)
        if match is None:
            raise PeerError(f"section 'units': unrecognised line {line!r}")
        quantity, scale, unit = match.groups()
        base = UNIT_BASES.get(quantity)
        if base is None:
            continue
        prefix = unit[:-len(base)]
        if not unit.endswith(base) or prefix not in PREFIXES:
            raise PeerError(f"section 'units': unrecognised {quantity} unit in {line!r}")
        if quantity in units:
            raise PeerError(f"section 'units': a second {quantity} unit in {line!r}")
        units[quantity] = float(scale) * PREFIXES[prefix]
    for quantity in UNIT_BASES:
        if quantity not in units:
            raise PeerError(f"section 'units' gives no {quantity} unit")
    return units


@dataclass
class ArcBlock:
    """One arc of one arc set in report_dcalc, in OpenSTA's units."""
    from_edge: str
    to_edge: str
    ceff: float | None = None
    delay: float | None = None
    slew: float | None = None
    waveform: float | None = None


@dataclass
class EdgeBlock:
    """One arc set of report_dcalc with its header and its arcs."""
    cell: str
    sense: str
    role: str
    arcs: list[ArcBlock]


@dataclass
class ListedEdge:
    """One arc set as the script lists it ahead of report_dcalc, with the graph's delay of each arc."""
    sense: str
    condition: str
    graph: dict[tuple[str, str], float]


@dataclass
class DriverReport:
    """One point's driver section as read."""
    listed: list[ListedEdge]
    pin_slew: float | None
    blocks: list[EdgeBlock]


def number_of(text: str, where: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise PeerError(f"{where}: {text} is not a finite number")
    return value


def read_arc_line(arc: ArcBlock, line: str, place: str) -> bool:
    """Take one line of an open arc, and return False where the line closes it."""
    match = PI_LINE.match(line)
    if match:
        if arc.ceff is not None:
            raise PeerError(f"{place}: a second pi model line")
        arc.ceff = number_of(match.group(4), place)
        return True
    match = FIGURE_LINE.match(line)
    if match:
        name = {"Delay": "delay", "Slew": "slew", "Driver waveform slew": "waveform"}[match.group(1)]
        if getattr(arc, name) is not None:
            raise PeerError(f"{place}: a second {match.group(1)} line")
        setattr(arc, name, number_of(match.group(2), place))
        return True
    if END_LINE.match(line):
        for name in ("delay", "slew"):
            if getattr(arc, name) is None:
                raise PeerError(f"{place}: the arc {arc.from_edge} -> {arc.to_edge} ends without a {name}")
        return False
    if line == "" or any(pattern.match(line) for pattern in TABLE_LINES):
        return True
    raise PeerError(f"{place}: unrecognised line")


def read_listing(report: DriverReport, line: str, place: str) -> bool:
    """Take one line of the listing ahead of report_dcalc, and return False where the line is none of it."""
    match = EDGE_LINE.match(line)
    if match:
        if report.pin_slew is not None or int(match.group(1)) != len(report.listed) + 1:
            raise PeerError(f"{place}: arc set listed out of place")
        report.listed.append(ListedEdge(match.group(2), "" if match.group(3) == "-" else match.group(3), {}))
        return True
    match = GRAPH_LINE.match(line)
    if match:
        if report.pin_slew is not None or not report.listed or int(match.group(1)) != len(report.listed):
            raise PeerError(f"{place}: graph delay out of place")
        graph = report.listed[-1].graph
        if (match.group(2), match.group(3)) in graph:
            raise PeerError(f"{place}: a second graph delay of the arc")
        graph[(match.group(2), match.group(3))] = number_of(match.group(4), place)
        return True
    match = PIN_SLEW_LINE.match(line)
    if match:
        if report.pin_slew is not None or not report.listed:
            raise PeerError(f"{place}: pin slew out of place")
        report.pin_slew = number_of(match.group(1), place)
        return True
    return False


def read_dcalc(lines: list[str], where: str) -> DriverReport:
    """The script's listing of the arc sets, then what report_dcalc prints."""
    report = DriverReport([], None, [])
    position = 0
    while position < len(lines) and read_listing(report, lines[position],
                                                  f"{where}, line {position + 1} {lines[position]!r}"):
        position += 1
    report.blocks = read_blocks(lines[position:], where, position)
    return report


def read_blocks(lines: list[str], where: str, skipped: int = 0) -> list[EdgeBlock]:
    """The arc sets that report_dcalc prints, line by line, after as many lines as skipped counts."""
    blocks: list[EdgeBlock] = []
    header: dict[str, str] = {}
    arc: ArcBlock | None = None
    after_arc = False
    for position, line in enumerate(lines, start=skipped + 1):
        place = f"{where}, line {position} {line!r}"

        # Take the blank line that closes an arc
        if after_arc:
            if line != "":
                raise PeerError(f"{place}: unrecognised line where a blank line closes the arc")
            after_arc = False
            continue

        # Read a line of an open arc
        if arc is not None:
            if not read_arc_line(arc, line, place):
                arc, after_arc = None, True
            continue

        # Take a header line of an arc set, in its order
        found = [(key, match.group(1)) for key, pattern in HEADER_LINES if (match := pattern.match(line))]
        if found:
            key, value = found[0]
            if key not in HEADER_ORDER[tuple(header)]:
                raise PeerError(f"{place}: header line out of place")
            header[key] = value
            if key == "type":
                blocks.append(EdgeBlock(header["cell"], header.get("sense", "unknown"), value, []))
                header = {}
            continue

        # Open an arc of the last arc set
        match = ARC_LINE.match(line)
        if match and blocks and not header:
            arc = ArcBlock(match.group(2), match.group(4))
            blocks[-1].arcs.append(arc)
            continue
        raise PeerError(f"{place}: unrecognised line")
    if arc is not None or header or after_arc:
        raise PeerError(f"{where}: the report ends inside an arc set")
    return blocks


def condition_holds(condition: str, levels: dict[str, int], where: str) -> bool:
    """Whether an arc set's when, as the script prints it, holds at the given levels."""
    try:
        return bool(cell_logic.parse_function(condition).evaluate(levels))
    except (cell_logic.FunctionError, KeyError) as error:
        raise PeerError(f"{where}: the when {condition!r} cannot be read at the point's levels: {error}") from None


def driver_figures(lines: list[str], layout: Layout, units: dict[str, float], calculator: str) -> PeerFigures:
    """The figures of the point's arc without when for its input and output edge, sinks left empty."""
    point = layout.point
    where = f"section '{layout.marker()}'"
    report = read_dcalc(lines, where)
    if not report.listed:
        raise PeerError(f"{where}: no arc set from {point.related_pin} to {point.output_pin}")
    if report.pin_slew is None:
        raise PeerError(f"{where}: no pin slew")
    printed = [block.sense for block in report.blocks]
    if [edge.sense for edge in report.listed] != printed:
        raise PeerError(f"{where}: report_dcalc prints arc sets {printed}, the graph holds "
                        f"{[edge.sense for edge in report.listed]}")

    # Take the one arc set without when, or, where the Liberty leaves it out, the one whose when holds at the
    # point's levels
    plain = [number for number, edge in enumerate(report.listed) if not edge.condition]
    if not plain:
        held = dict(point.levels)
        plain = [number for number, edge in enumerate(report.listed)
                 if edge.condition and condition_holds(edge.condition, held, where)]
    if len(plain) != 1:
        raise PeerError(f"{where}: {len(plain)} arc sets without when, or with a when that holds at the point's "
                        f"levels, not one")
    block, listed = report.blocks[plain[0]], report.listed[plain[0]]
    if block.cell != point.cell:
        raise PeerError(f"{where}: report_dcalc gives cell {block.cell}, not {point.cell}")

    # Take the arc of the point's edges, from report_dcalc and from the graph
    wanted = (EDGE_MARKS[point.input_edge], EDGE_MARKS[point.output_edge])
    arcs = [arc for arc in block.arcs if (arc.from_edge, arc.to_edge) == wanted]
    arrow = f"{point.related_pin} {wanted[0]} -> {point.output_pin} {wanted[1]}"
    if len(arcs) != 1:
        raise PeerError(f"{where}: report_dcalc prints {len(arcs)} arcs {arrow} without when, not one")
    if wanted not in listed.graph:
        raise PeerError(f"{where}: no graph delay of the arc {arrow} without when")
    arc = arcs[0]
    time_unit, capacitance_unit = units["time"], units["capacitance"]
    return PeerFigures(calculator, arc.delay * time_unit, arc.slew * time_unit,
                       None if arc.ceff is None else arc.ceff * capacitance_unit,
                       None if arc.waveform is None else arc.waveform * time_unit,
                       listed.graph[wanted] * time_unit, report.pin_slew * time_unit, ())


def sink_figures(lines: list[str], where: str, node: str, units: dict[str, float]) -> SinkFigures:
    """The wire delay and the slew at one sink pin."""
    figures: dict[str, float] = {}
    for position, line in enumerate(lines, start=1):
        match = WIRE_LINE.match(line)
        if match is None:
            raise PeerError(f"{where}, line {position} {line!r}: unrecognised line")
        if match.group(1) in figures:
            raise PeerError(f"{where}, line {position} {line!r}: a second {match.group(1)} line")
        figures[match.group(1)] = number_of(match.group(2), where) * units["time"]
    for name in ("wire delay", "slew"):
        if name not in figures:
            raise PeerError(f"{where}: no {name}")
    return SinkFigures(node, figures["wire delay"], figures["slew"])


def read_report(text: str, layouts: list[Layout], calculator: str,
                time_unit: float | None = None) -> list[PeerFigures]:
    """Every point's figures from one run's output, where every section must be there and read in full.

    time_unit, where given, is the unit in seconds that the input slews were written in, which OpenSTA's must
    equal.
    """
    sections = sections_of(text)
    if "units" not in sections:
        raise PeerError("no section 'units'")
    units = read_units(sections["units"])
    if time_unit is not None and not math.isclose(units["time"], time_unit, rel_tol=1e-9):
        raise PeerError(f"OpenSTA reports time in units of {units['time']:g} s, the slews were written in "
                        f"{time_unit:g} s")

    # Require the end mark and nothing that was not asked for
    end = f"points reported: {len(layouts)}"
    if end not in sections:
        raise PeerError(f"no section '{end}': the run ended early")
    if sections[end]:
        raise PeerError(f"unrecognised line after the last section: {sections[end][0]!r}")
    expected = {"units", end}
    for layout in layouts:
        expected.add(layout.marker())
        expected |= {layout.sink_marker(instance, pin) for _, instance, pin, _ in layout.sinks}
    unasked = sorted(set(sections) - expected)
    if unasked:
        raise PeerError(f"section '{unasked[0]}' was not asked for")

    # Read each point's sections
    figures = []
    for layout in layouts:
        marker = layout.marker()
        if marker not in sections:
            raise PeerError(f"no section '{marker}' ({layout.point.label})")
        driver = driver_figures(sections[marker], layout, units, calculator)
        sinks = []
        for node, instance, pin, _ in layout.sinks:
            sink_marker = layout.sink_marker(instance, pin)
            if sink_marker not in sections:
                raise PeerError(f"no section '{sink_marker}' ({layout.point.label})")
            sinks.append(sink_figures(sections[sink_marker], f"section '{sink_marker}'", node, units))
        figures.append(replace(driver, sinks=tuple(sinks)))
    return figures


def run_peer(points: list[PeerPoint], liberty: Path, folder: Path,
             calculators: tuple[str, ...] = CALCULATORS) -> dict[str, list[PeerFigures]]:
    """Run report_dcalc on every point once a calculator and return each one's figures in point order.

    folder takes the design, the SPEF, the setup and each run's log.
    """
    started = time.monotonic()
    layouts, setup, time_unit = write_design(points, Path(liberty), Path(folder))
    print(f"peer: {len(layouts)} points, {sum(len(layout.sinks) for layout in layouts)} sinks written to {folder}",
          flush=True)
    results = {}
    for calculator in calculators:
        text = run_sta(setup, calculator, Path(folder))
        results[calculator] = read_report(text, layouts, calculator, time_unit)
        print(f"peer: {calculator}: {len(layouts)} points read, {time.monotonic() - started:.1f} s", flush=True)
    return results
