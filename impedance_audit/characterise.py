"""Delay, slew and pin capacitance tables from ngspice, refined where interpolation misses."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cell_logic
from .liberty.read import Cell, Header, Timing
from .spice.deck import MIRROR_CAPACITANCE, MIRROR_GAIN, Edge, edge_point, render_harness
from .spice.pool import Pool
from .table import lookup_table

# Interpolation bound of refinement: percent of the value or picoseconds, whichever is larger
REFINE_PERCENT = 1.0
REFINE_SECONDS = 0.5e-12

# Index points an axis may reach
AXIS_LIMIT = 13

# Agreement of the two pin charge readings: percent or farads, whichever is larger
PIN_CHECK_PERCENT = 3.0
PIN_CHECK_FARADS = 0.1e-15

# Share of the bound a predicted miss must reach before its midpoint is simulated
SCREEN_SHARE = 0.5

QUANTITIES = ("delay", "transition")


class CharacterisationError(RuntimeError):
    """A measured figure is not physical or a shipped arc to size windows is missing."""


@dataclass
class Grid:
    """One arc group and output edge: its side states, its own index and its measurements."""
    cell: str
    group: cell_logic.ArcGroup
    output_rises: bool
    slews: list[float]
    loads: list[float]
    shipped: Timing
    measured: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        edge = "rise" if self.output_rises else "fall"
        return f"{self.cell}/{self.group.related_pin}-{self.group.output_pin}/{edge}"

    def input_rises(self, state: cell_logic.SideState) -> bool:
        return self.output_rises if state.sense == "positive_unate" else not self.output_rises

    def worst(self, slew: float, load: float) -> tuple[cell_logic.SideState, dict]:
        """Pick the slowest side state at a point, ties broken by state order."""
        best = None
        for state in self.group.states:
            figures = self.measured[(state.levels, slew, load)]
            if best is None or figures["delay"] > best[1]["delay"]:
                best = (state, figures)
        return best

    def table(self, quantity: str) -> list[list[float]]:
        return [[self.worst(slew, load)[1][quantity] for load in self.loads] for slew in self.slews]


@dataclass
class Context:
    kit: object
    corner: object
    header: Header
    shipped: dict[str, Cell]
    pool: Pool
    build: Path
    environment: dict
    ngspice: Path


def figures(measures: dict, edge: Edge, thresholds, vdd: float) -> dict:
    """Turn crossing times and charge into delay, slew, stage delay and capacitance."""
    delay = measures["t_output"] - measures["t_input"]
    transition = (measures["t_second"] - measures["t_first"]) / thresholds.slew_derate
    swing = vdd if edge.input_rises else -vdd
    capacitance = -measures["charge"] / swing
    mirrored = (measures["mirror_end"] - measures["mirror_start"]) * MIRROR_CAPACITANCE / MIRROR_GAIN
    if not transition > 0 or not math.isfinite(delay):
        raise CharacterisationError(f"{edge.related_pin}-{edge.output_pin} at slew {edge.slew:.4g} s, "
                                    f"load {edge.load:.4g} F: transition {transition:.4g} s, delay {delay:.4g} s")

    # Refuse a charge of the wrong sign, which only a broken source or measure gives
    if not capacitance > 0:
        raise CharacterisationError(f"{edge.related_pin} at slew {edge.slew:.4g} s, load {edge.load:.4g} F: "
                                    f"pin charge gives a capacitance of {capacitance:.4g} F")
    result = {"delay": delay, "transition": transition, "capacitance": capacitance,
              "mirror_capacitance": -mirrored / swing}
    if "t_stage" in measures:
        result["stage_delay"] = measures["t_output"] - measures["t_stage"]
    return result


def shipped_timing(cell: Cell, group: cell_logic.ArcGroup) -> Timing:
    """Find the shipped arc without `when` that sizes the windows and gives the index."""
    pin = cell.pins[group.output_pin]
    for timing in pin.timings:
        if timing.related_pin == group.related_pin and timing.when is None and \
                timing.timing_type == group.timing_type:
            return timing
    raise CharacterisationError(f"{cell.name}: the shipped Liberty has no {group.timing_type} arc "
                                f"{group.related_pin}-{group.output_pin} without when")


def grids_of(context: Context, cell_name: str) -> tuple[list[Grid], object, str | None, list[str], bool]:
    """Derive arcs and side states and start each grid on the shipped index."""
    cell = context.shipped[cell_name]
    inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
    outputs = [name for name, pin in cell.pins.items() if pin.direction == "output"]
    if len(outputs) != 1:
        raise CharacterisationError(f"{cell_name}: expected one output pin, found {outputs}")
    output = cell.pins[outputs[0]]
    states = cell_logic.side_states(output.function, inputs, output.name, output.three_state)
    groups = cell_logic.group_arcs([state for state in states if state.timing_type == "combinational"])

    grids = []
    for group in groups:
        timing = shipped_timing(cell, group)
        for output_rises in (True, False):
            reference = timing.tables["cell_rise" if output_rises else "cell_fall"]
            grids.append(Grid(cell_name, group, output_rises, list(reference.index_1),
                              list(reference.index_2), timing))

    netlist = cell_logic.prepare_netlist(context.kit.stdcell_spice, cell_name, context.build / "netlists")
    text = netlist.read_text()
    ports = cell_logic.subckt_ports(text, cell_name)
    try:
        stage = cell_logic.output_stage_input(text, cell_name, output.name, inputs)
        single_stage_input = True
    except cell_logic.NetlistError as error:
        # Measure from the related pin where no single output-stage input exists; no Cp is derived then
        print(f"characterise: {cell_name}: no single output-stage input ({error})", flush=True)
        stage, single_stage_input = None, False
    harness = render_harness(cell_name, context.corner, netlist, ports, inputs, output.name, context.kit,
                             context.environment, context.ngspice)
    return grids, harness, stage, inputs, single_stage_input


def edge_of(grid: Grid, state: cell_logic.SideState, slew: float, load: float, stage: str | None) -> Edge:
    """Describe one point, with its window sized from the shipped tables."""
    edge = "rise" if grid.output_rises else "fall"
    delay_estimate = lookup_table(grid.shipped.tables[f"cell_{edge}"], slew, load)
    slew_estimate = lookup_table(grid.shipped.tables[f"{edge}_transition"], slew, load)
    return Edge(state.related_pin, state.output_pin, grid.input_rises(state), grid.output_rises,
                state.levels, slew, load, stage, max(delay_estimate, 1e-12), max(slew_estimate, 1e-12))


class Characteriser:
    """Simulate grids through the pool and refine their indexes."""

    def __init__(self, context: Context):
        self.context = context
        self.harnesses = {}
        self.stages = {}
        self.single_stage_input = {}
        self.inputs = {}
        self.grids: list[Grid] = []
        self.rounds = 0

    def add_cell(self, cell_name: str) -> None:
        grids, harness, stage, inputs, single_stage_input = grids_of(self.context, cell_name)
        self.harnesses[cell_name] = harness
        self.stages[cell_name] = stage
        self.single_stage_input[cell_name] = single_stage_input
        self.inputs[cell_name] = inputs
        self.grids.extend(grids)

    def measure(self, requests: list[tuple[Grid, float, float]], stage_name: str) -> None:
        """Simulate every side state at the requested points of their grids."""
        work = {}
        lookup = []
        thresholds = self.context.header.thresholds
        vdd = self.context.corner.vdd
        requested = set()
        for grid, slew, load in requests:
            harness = self.harnesses[grid.cell]
            for state in grid.group.states:
                if (state.levels, slew, load) in grid.measured or (id(grid), state.levels, slew, load) in requested:
                    continue
                requested.add((id(grid), state.levels, slew, load))
                edge = edge_of(grid, state, slew, load, self.stages[grid.cell])
                point = edge_point(harness, edge, thresholds, vdd)
                work.setdefault(harness.key, (harness, []))[1].append(point)
                lookup.append((grid, state, slew, load, edge, point))
        results = self.context.pool.run(list(work.values()), stage_name)
        for grid, state, slew, load, edge, point in lookup:
            grid.measured[(state.levels, slew, load)] = figures(results[point.key]["measures"], edge,
                                                                thresholds, vdd)

    def run(self) -> None:
        """Simulate the shipped grids, then add midpoints until interpolation holds."""
        self.measure([(grid, slew, load) for grid in self.grids for slew in grid.slews for load in grid.loads],
                     "characterise: grid")
        while True:
            self.rounds += 1
            added = self.refine_round()
            if not added:
                break

    def refine_round(self) -> int:
        """Screen both axes, simulate flagged midpoints, keep those that miss and fill their lines."""
        added = 0
        for axis in ("load", "slew"):
            candidates = [(grid, midpoint, lines) for grid in self.grids
                          for midpoint, lines in screened_midpoints(grid, axis)]
            if not candidates:
                continue
            self.measure([request for grid, midpoint, lines in candidates
                          for request in line_points(grid, axis, midpoint, lines)],
                         f"characterise: refine {self.rounds} {axis}")
            filled = []
            for grid in self.grids:
                chosen = [midpoint for owner, midpoint, lines in candidates
                          if owner is grid and misses(grid, axis, midpoint, lines)]
                taken = insert_points(grid, axis, chosen)
                added += len(taken)
                for midpoint in taken:
                    others = grid.slews if axis == "load" else grid.loads
                    filled.extend(line_points(grid, axis, midpoint, others))
            if filled:
                self.measure(filled, f"characterise: refine {self.rounds} {axis} fill")
        return added

    def capacitances(self, cell_name: str) -> dict[str, dict]:
        """Take pin capacitance at the smallest slew and load, worst side state, each input edge."""
        pins = {}
        for grid in self.grids:
            if grid.cell != cell_name:
                continue
            slew, load = grid.slews[0], grid.loads[0]
            for state in grid.group.states:
                key = "rise_capacitance" if grid.input_rises(state) else "fall_capacitance"
                measured = grid.measured[(state.levels, slew, load)]
                entry = pins.setdefault(state.related_pin, {}).setdefault(key, [])
                entry.append({"levels": dict(state.levels), "value": measured["capacitance"],
                              "mirror": measured["mirror_capacitance"],
                              "check": pin_check(measured["capacitance"], measured["mirror_capacitance"])})
        result = {}
        for pin, entries in pins.items():
            if set(entries) != {"rise_capacitance", "fall_capacitance"}:
                raise CharacterisationError(f"{cell_name} pin {pin}: rise and fall capacitance not both measured")
            rise = max(item["value"] for item in entries["rise_capacitance"])
            fall = max(item["value"] for item in entries["fall_capacitance"])

            # Check each reading against the in-circuit integrator
            for key, items in entries.items():
                for item in items:
                    if item["check"] > 1.0:
                        raise CharacterisationError(
                            f"{cell_name} pin {pin} {key}: charge over the ramp gives {item['value'] * 1e15:.4f} fF, "
                            f"the in-circuit integrator {item['mirror'] * 1e15:.4f} fF, past "
                            f"{PIN_CHECK_PERCENT:g} % or {PIN_CHECK_FARADS * 1e15:g} fF")
            result[pin] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2,
                           "states": entries}
        return result


def pin_check(integrated: float, mirrored: float) -> float:
    """Return the disagreement of the two charge readings over its bound."""
    if not (math.isfinite(integrated) and math.isfinite(mirrored)):
        raise CharacterisationError(f"pin charge reading not finite: {integrated}, {mirrored}")
    allowed = max(abs(integrated) * PIN_CHECK_PERCENT / 100.0, PIN_CHECK_FARADS)
    return abs(integrated - mirrored) / allowed


def bound(value: float) -> float:
    return max(abs(value) * REFINE_PERCENT / 100.0, REFINE_SECONDS)


def second_difference(x: list[float], values: list[float], node: int) -> float:
    """Second divided difference at an inner node of an uneven axis."""
    left = (values[node] - values[node - 1]) / (x[node] - x[node - 1])
    right = (values[node + 1] - values[node]) / (x[node + 1] - x[node])
    return 2.0 * (right - left) / (x[node + 1] - x[node - 1])


def predicted_ratios(x: list[float], values: list[float]) -> list[float]:
    """Predict each interval's midpoint miss of linear interpolation, over its bound."""
    if len(x) < 3:
        return [0.0] * (len(x) - 1)
    curvature = {node: abs(second_difference(x, values, node)) for node in range(1, len(x) - 1)}
    ratios = []
    for interval in range(len(x) - 1):
        nodes = [node for node in (interval, interval + 1) if node in curvature]
        width = x[interval + 1] - x[interval]
        miss = max(curvature[node] for node in nodes) * width ** 2 / 8.0
        midpoint_value = (values[interval] + values[interval + 1]) / 2.0
        ratios.append(miss / bound(midpoint_value))
    return ratios


def lines_of(grid: Grid, axis: str, quantity: str) -> list[list[float]]:
    table = grid.table(quantity)
    if axis == "load":
        return table
    return [list(column) for column in zip(*table)]


def screened_midpoints(grid: Grid, axis: str) -> list[tuple[float, list[float]]]:
    """Midpoints whose predicted miss reaches the screen, each with the lines that flag it."""
    x = grid.loads if axis == "load" else grid.slews
    others = grid.slews if axis == "load" else grid.loads
    if len(x) >= AXIS_LIMIT:
        return []
    flagged: dict[int, dict[float, float]] = {}
    for quantity in QUANTITIES:
        for other, line in zip(others, lines_of(grid, axis, quantity)):
            for interval, ratio in enumerate(predicted_ratios(x, line)):
                if ratio >= SCREEN_SHARE:
                    lines = flagged.setdefault(interval, {})
                    lines[other] = max(lines.get(other, 0.0), ratio)
    ranked = sorted(flagged.items(), key=lambda item: (-max(item[1].values()), item[0]))
    return [((x[interval] + x[interval + 1]) / 2.0, sorted(lines)) for interval, lines in ranked]


def line_points(grid: Grid, axis: str, midpoint: float, others: list[float]) -> list[tuple[Grid, float, float]]:
    if axis == "load":
        return [(grid, slew, midpoint) for slew in others]
    return [(grid, midpoint, load) for load in others]


def misses(grid: Grid, axis: str, midpoint: float, others: list[float]) -> bool:
    """Compare a simulated midpoint with interpolation between its neighbours, on the given lines."""
    x = grid.loads if axis == "load" else grid.slews
    upper = next(position for position, value in enumerate(x) if value > midpoint)
    low, high = x[upper - 1], x[upper]
    share = (midpoint - low) / (high - low)
    for other in others:
        for quantity in QUANTITIES:
            def value(at):
                slew, load = (other, at) if axis == "load" else (at, other)
                return grid.worst(slew, load)[1][quantity]
            interpolated = value(low) + share * (value(high) - value(low))
            simulated = value(midpoint)
            if abs(simulated - interpolated) > bound(simulated):
                return True
    return False


def insert_points(grid: Grid, axis: str, points: list[float]) -> list[float]:
    """Add midpoints to the grid's own index, worst first, up to the axis limit."""
    x = grid.loads if axis == "load" else grid.slews
    taken = points[:max(AXIS_LIMIT - len(x), 0)]
    x.extend(taken)
    x.sort()
    return taken


def cell_record(characteriser: Characteriser, cell_name: str) -> dict:
    """Collect a cell's tables and capacitances for the writers."""
    context = characteriser.context
    grids = []
    for grid in characteriser.grids:
        if grid.cell != cell_name:
            continue
        stage = characteriser.stages[cell_name]
        record = {
            "related_pin": grid.group.related_pin,
            "output_pin": grid.group.output_pin,
            "timing_type": grid.group.timing_type,
            "timing_sense": grid.group.sense,
            "output_edge": "rise" if grid.output_rises else "fall",
            "states": [dict(state.levels) for state in grid.group.states],
            "slews": grid.slews,
            "loads": grid.loads,
            "delay": grid.table("delay"),
            "transition": grid.table("transition"),
            "worst_state": [[dict(grid.worst(slew, load)[0].levels) for load in grid.loads]
                            for slew in grid.slews],
            "stage_node": stage,
            "single_stage_input": characteriser.single_stage_input[cell_name],
        }
        if stage:
            record["stage_delay"] = grid.table("stage_delay")
        grids.append(record)
    return {
        "cell": cell_name,
        "corner": context.corner.name,
        "shipped_liberty": str(context.corner.liberty),
        "inputs": characteriser.inputs[cell_name],
        "functions": {name: pin.function for name, pin in context.shipped[cell_name].pins.items()
                      if pin.direction == "output"},
        "pins": characteriser.capacitances(cell_name),
        "grids": grids,
    }


def write_record(record: dict, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{record['cell']}.json"
    temporary = path.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(record, indent=1, sort_keys=True))
    temporary.replace(path)
    return path


def read_record(folder: Path, cell_name: str) -> dict:
    path = folder / f"{cell_name}.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError as error:
        raise CharacterisationError(f"{path} missing: characterise {cell_name} first") from error
    except ValueError as error:
        raise CharacterisationError(f"{path}: not readable JSON: {error}") from error
