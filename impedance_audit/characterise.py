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
    stage_sweep: dict | None = None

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


def measure_of(measures: dict, name: str, edge: Edge) -> float:
    """Return one measured value, refusing a missing or non-finite one."""
    value = measures.get(name)
    if value is None or not math.isfinite(value):
        raise CharacterisationError(f"{edge.related_pin}-{edge.output_pin} at slew {edge.slew:.4g} s, "
                                    f"load {edge.load:.4g} F: measure {name} is {value!r}")
    return value


def figures(measures: dict, edge: Edge, thresholds, vdd: float) -> dict:
    """Turn crossing times and charge into delay, slew, stage delay and capacitance."""
    delay = measures["t_output"] - measures["t_input"]
    transition = (measures["t_second"] - measures["t_first"]) / thresholds.slew_derate
    if not transition > 0 or not math.isfinite(delay):
        raise CharacterisationError(f"{edge.related_pin}-{edge.output_pin} at slew {edge.slew:.4g} s, "
                                    f"load {edge.load:.4g} F: transition {transition:.4g} s, delay {delay:.4g} s")

    # Convert both charge readings
    swing = vdd if edge.input_rises else -vdd
    capacitance = -measure_of(measures, "charge", edge) / swing
    mirrored = (measure_of(measures, "mirror_end", edge) - measure_of(measures, "mirror_start", edge)) \
        * MIRROR_CAPACITANCE / MIRROR_GAIN

    # Refuse a charge of the wrong sign, which only a broken source or measure gives
    if not capacitance > 0:
        raise CharacterisationError(f"{edge.related_pin} at slew {edge.slew:.4g} s, load {edge.load:.4g} F: "
                                    f"pin charge gives a capacitance of {capacitance:.4g} F")
    result = {"delay": delay, "transition": transition, "capacitance": capacitance,
              "mirror_capacitance": -mirrored / swing}
    if "t_stage" in measures:
        result["stage_delay"] = measures["t_output"] - measures["t_stage"]
    return result


@dataclass(frozen=True)
class ChargeReading:
    """Charge over the input ramp, divided by the swing, at one index slew and side state."""
    edge: str
    slew: float
    levels: tuple[tuple[str, int], ...]
    value: float
    mirror: float

    def describe(self) -> str:
        state = " ".join(f"{pin}={level}" for pin, level in self.levels) or "no side pins"
        return f"{self.edge} input at {self.slew * 1e12:.4g} ps, {state}"


def pin_capacitance(cell_name: str, pin: str, readings: list[ChargeReading]) -> dict:
    """Take the largest reading over slews and side states, and the range over slews, for each input edge."""
    result = {"readings": {}}
    for reading in readings:
        if not (math.isfinite(reading.value) and math.isfinite(reading.mirror)) or reading.value <= 0:
            raise CharacterisationError(f"{cell_name} pin {pin}, {reading.describe()}: charge reading "
                                        f"{reading.value!r}, integrator {reading.mirror!r}")

    for edge in ("rise", "fall"):
        chosen = [reading for reading in readings if reading.edge == edge]
        if not chosen:
            raise CharacterisationError(f"{cell_name} pin {pin}: no {edge} input charge measured")

        # Keep the largest side state at each slew; the first of equal readings stands
        per_slew: dict[float, ChargeReading] = {}
        for reading in chosen:
            if reading.slew not in per_slew or reading.value > per_slew[reading.slew].value:
                per_slew[reading.slew] = reading
        ordered = [per_slew[slew] for slew in sorted(per_slew)]
        largest = least = ordered[0]
        for reading in ordered[1:]:
            if reading.value > largest.value:
                largest = reading
            if reading.value < least.value:
                least = reading

        # Check each written value against the in-circuit integrator
        for reading in (largest, least):
            if pin_check(reading.value, reading.mirror) > 1.0:
                raise CharacterisationError(
                    f"{cell_name} pin {pin}, {reading.describe()}: charge over the ramp gives "
                    f"{reading.value * 1e15:.4f} fF, the in-circuit integrator {reading.mirror * 1e15:.4f} fF, "
                    f"past {PIN_CHECK_PERCENT:g} % or {PIN_CHECK_FARADS * 1e15:g} fF")
        result[f"{edge}_capacitance"] = largest.value
        result[f"{edge}_capacitance_range"] = [least.value, largest.value]
        result["readings"][edge] = {
            "largest": {"slew": largest.slew, "levels": dict(largest.levels), "value": largest.value,
                        "mirror": largest.mirror},
            "least": {"slew": least.slew, "levels": dict(least.levels), "value": least.value,
                      "mirror": least.mirror},
            "per_slew": [[reading.slew, reading.value] for reading in ordered],
        }
    result["capacitance"] = (result["rise_capacitance"] + result["fall_capacitance"]) / 2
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


@dataclass
class CellSetup:
    """What one cell needs before simulation: grids, harnesses and its output stage."""
    grids: list[Grid]
    harness: object
    inputs: list[str]
    stage_node: str | None
    single_stage_input: bool
    stage_harness: object = None
    stage: cell_logic.OutputStage | None = None


def grids_of(context: Context, cell_name: str) -> CellSetup:
    """Derive arcs and side states, start each grid on the shipped index and cut the output stage."""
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
        stage_node = cell_logic.output_stage_input(text, cell_name, output.name, inputs)
        single_stage_input = True
    except cell_logic.NetlistError as error:
        # Measure from the related pin where no single output-stage input exists; no Cp is derived then
        print(f"characterise: {cell_name}: no single output-stage input ({error})", flush=True)
        stage_node, single_stage_input = None, False
    harness = render_harness(cell_name, context.corner, netlist, ports, inputs, output.name, context.kit,
                             context.environment, context.ngspice)
    setup = CellSetup(grids, harness, inputs, stage_node, single_stage_input)

    # Cut the output stage into a netlist and a harness of its own
    if stage_node:
        stage = cell_logic.output_stage(text, cell_name, output.name, stage_node)
        internal = [net for net in stage.held if net not in inputs]
        if internal:
            raise CharacterisationError(f"{cell_name}: the output stage has gates on internal nets "
                                        f"{', '.join(internal)}, which need a level from the whole cell")
        stage_netlist = context.build / "netlists" / f"{stage.subckt}.sp"
        stage_netlist.write_text(stage.text)
        setup.stage = stage
        setup.stage_harness = render_harness(cell_name, context.corner, stage_netlist, list(stage.ports),
                                             [stage_node, *stage.held], output.name, context.kit,
                                             context.environment, context.ngspice, subckt=stage.subckt,
                                             variant="stage")
    return setup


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
        self.setups: dict[str, CellSetup] = {}
        self.grids: list[Grid] = []
        self.rounds = 0

    def add_cell(self, cell_name: str) -> None:
        setup = grids_of(self.context, cell_name)
        self.setups[cell_name] = setup
        self.harnesses[cell_name] = setup.harness
        self.stages[cell_name] = setup.stage_node
        self.single_stage_input[cell_name] = setup.single_stage_input
        self.inputs[cell_name] = setup.inputs
        self.grids.extend(setup.grids)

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
        """Simulate the shipped grids, add midpoints until interpolation holds, then sweep the output stages."""
        self.measure([(grid, slew, load) for grid in self.grids for slew in grid.slews for load in grid.loads],
                     "characterise: grid")
        while True:
            self.rounds += 1
            added = self.refine_round()
            if not added:
                break
        self.measure_stages()

    def measure_stages(self) -> None:
        """Drive each output stage alone at the smallest index slew over its grid's loads."""
        if not any(setup.stage for setup in self.setups.values()):
            return
        thresholds = self.context.header.thresholds
        vdd = self.context.corner.vdd
        work = {}
        lookup = []
        for grid in self.grids:
            setup = self.setups.get(grid.cell)
            if setup is None or setup.stage is None:
                continue

            # Hold the other gates at the levels of the slowest state at the first point
            slew = grid.slews[0]
            state = grid.worst(slew, grid.loads[0])[0]
            held = tuple((pin, level) for pin, level in state.levels if pin in setup.stage.held)
            for load in grid.loads:
                estimate = edge_of(grid, state, slew, load, None)
                edge = Edge(setup.stage.node, setup.stage.output, not grid.output_rises, grid.output_rises, held,
                            slew, load, None, estimate.delay_estimate, estimate.slew_estimate)
                point = edge_point(setup.stage_harness, edge, thresholds, vdd)
                work.setdefault(setup.stage_harness.key, (setup.stage_harness, []))[1].append(point)
                lookup.append((grid, edge, point, held))
        results = self.context.pool.run(list(work.values()), "characterise: output stage")
        for grid, edge, point, held in lookup:
            measured = figures(results[point.key]["measures"], edge, thresholds, vdd)
            sweep = grid.stage_sweep or {"slew": edge.slew, "levels": dict(held), "loads": [], "delay": [],
                                         "transition": []}
            sweep["loads"].append(edge.load)
            sweep["delay"].append(measured["delay"])
            sweep["transition"].append(measured["transition"])
            grid.stage_sweep = sweep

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
        """Read the pin charge at the smallest load, every index slew and side state, each input edge."""
        readings: dict[str, list[ChargeReading]] = {}
        for grid in self.grids:
            if grid.cell != cell_name:
                continue
            load = grid.loads[0]
            for slew in grid.slews:
                for state in grid.group.states:
                    edge = "rise" if grid.input_rises(state) else "fall"
                    measured = grid.measured.get((state.levels, slew, load))
                    reading = ChargeReading(edge, slew, state.levels, math.nan, math.nan)
                    if measured is None:
                        raise CharacterisationError(f"{cell_name} pin {state.related_pin}, {reading.describe()}: "
                                                    f"no charge measured at {load * 1e15:.4g} fF")
                    readings.setdefault(state.related_pin, []).append(
                        ChargeReading(edge, slew, state.levels, measured["capacitance"],
                                      measured["mirror_capacitance"]))
        return {pin: pin_capacitance(cell_name, pin, items) for pin, items in readings.items()}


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
        if grid.stage_sweep:
            record["stage_sweep"] = grid.stage_sweep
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
