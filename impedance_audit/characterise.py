"""Delay, slew and pin capacitance tables from ngspice, refined where interpolation misses."""

import itertools
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cell_logic
from .kit import KitRecord
from .liberty.read import Cell, Header, Pin, Timing
from .spice.deck import (LEAD, MIRROR_CAPACITANCE, MIRROR_GAIN, Edge, charge_point, disable_point, edge_point,
                         enable_point, render_harness)
from .spice.pool import Pool
from .table import lookup, lookup_table

# Netlist kinds: the kit's transistor netlist, or one extracted from the kit's layout
PLAIN = "plain"
EXTRACTED = "extracted"
NETLIST_KINDS = (PLAIN, EXTRACTED)

# Interpolation bound of refinement: percent of the value or picoseconds, whichever is larger
REFINE_PERCENT = 1.0
REFINE_SECONDS = 0.5e-12

# Index points an axis may reach by refinement, and where the arcs bound between index points needs them
AXIS_LIMIT = 13
EXTENDED_LIMIT = 20

# Agreement of the two pin charge readings: percent or farads, whichever is larger
PIN_CHECK_PERCENT = 3.0
PIN_CHECK_FARADS = 0.1e-15

# Agreement of the two disable end points: percent or seconds, whichever is larger
DISABLE_CHECK_PERCENT = 5.0
DISABLE_CHECK_SECONDS = 2e-12

# Time between the slew thresholds of the near step that drives an output stage alone
STAGE_STEP = 1e-12

# Drives of an output stage alone: the near step that gives Cp, and the smallest index slew beside it
STAGE_DRIVES = ("step", "smallest_index_slew")

# Share of the bound a predicted miss must reach before its midpoint is simulated
SCREEN_SHARE = 0.5

# Share of the arcs bound past which a simulated middle or centre joins the index while its axis has room
# Mend a point past half the bound, not only past the bound, because the points between that the check does not
# simulate can miss by more than the ones it does
MEND_SHARE = 0.5

QUANTITIES = ("delay", "transition")

# Screening: states within this percentage of the slowest at a screen point get the full grid
SCREEN_PERCENT = 2.0

# Matching states: delay and transition agree within this percentage or these seconds, whichever is larger
MATCH_PERCENT = 0.1
MATCH_SECONDS = 0.1e-12

# Tied states: a delay within this percentage or these seconds of the slowest, whichever is larger, ties with it
TIE_PERCENT = 2.5
TIE_SECONDS = 1e-12


class CharacterisationError(RuntimeError):
    """A measured figure is not physical or a shipped arc to size windows is missing."""


def ties(delay: float, slowest: float) -> bool:
    """Tell whether a state's delay ties with the slowest delay at the same point."""
    return delay >= slowest - max(abs(slowest) * TIE_PERCENT / 100.0, TIE_SECONDS)


class DisableReadingMiss(CharacterisationError):
    """The two disable end points part by more than their bound; the arc is left out of the library."""

    def __init__(self, message: str, figures: dict):
        super().__init__(message)
        self.figures = figures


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
    arcs: list = field(default_factory=list)
    kept: frozenset | None = None
    screen: list = field(default_factory=list)
    load_offset: float = 0.0
    when: str | None = None
    left_out: dict | None = None
    arc_misses: dict = field(default_factory=dict)
    preferences: dict = field(default_factory=dict)
    free_charges: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        edge = "rise" if self.output_rises else "fall"
        return f"{self.cell}/{self.group.related_pin}-{self.group.output_pin}/{edge}"

    @property
    def active(self) -> list[cell_logic.SideState]:
        """States that passed screening, in group order; every state before screening."""
        if self.kept is None:
            return list(self.group.states)
        return [state for state in self.group.states if state.levels in self.kept]

    def views(self) -> list[list[cell_logic.SideState]]:
        """State sets of each arc written from this grid, screened; one set where no arcs are given."""
        if not self.arcs:
            return [self.active]
        active = {state.levels for state in self.active}
        return [[state for state in arc.states if state.levels in active] for arc in self.arcs]

    def input_rises(self, state: cell_logic.SideState) -> bool:
        # A three-state arc is sensed by the edge that enables or disables, whatever the output does
        if self.group.timing_type != cell_logic.COMBINATIONAL:
            return state.sense == cell_logic.POSITIVE_UNATE
        return self.output_rises if state.sense == "positive_unate" else not self.output_rises

    def worst(self, slew: float, load: float, states=None) -> tuple[cell_logic.SideState, dict]:
        """Pick the slowest of the given states at a point, ties broken by state order."""
        best = None
        for state in self.active if states is None else states:
            figures = self.measured[(state.levels, slew, load)]
            if best is None or figures["delay"] > best[1]["delay"]:
                best = (state, figures)
        if best is None:
            raise CharacterisationError(f"{self.name}: no side state to pick at slew {slew:.4g} s, load {load:.4g} F")
        return best

    def preference(self, states) -> list[cell_logic.SideState]:
        """Order states by the index points where they tie with the slowest, most first, group order between
        equals, so that a table keeps one state wherever the ties allow it."""
        key = (tuple(state.levels for state in states), tuple(self.slews), tuple(self.loads))
        if key not in self.preferences:
            counts = {state.levels: 0 for state in states}
            for slew in self.slews:
                for load in self.loads:
                    delays = {state.levels: self.measured[(state.levels, slew, load)]["delay"] for state in states}
                    slowest = max(delays.values())
                    for levels, delay in delays.items():
                        counts[levels] += ties(delay, slowest)
            self.preferences[key] = sorted(states, key=lambda state: -counts[state.levels])
        return self.preferences[key]

    def chosen(self, slew: float, load: float, states=None) -> tuple[cell_logic.SideState, dict]:
        """Pick the state whose transition is written at a point: the first by preference that ties with the
        slowest there. A state not simulated at the point is passed over."""
        states = self.active if states is None else states
        present = [state for state in states if (state.levels, slew, load) in self.measured]
        slowest = self.worst(slew, load, present)[1]["delay"]
        for state in self.preference(states):
            figures = self.measured.get((state.levels, slew, load))
            if figures is not None and ties(figures["delay"], slowest):
                return state, figures
        raise CharacterisationError(f"{self.name}: no state ties with the slowest at slew {slew:.4g} s, "
                                    f"load {load:.4g} F")

    def pick(self, slew: float, load: float, quantity: str, states=None) -> tuple[cell_logic.SideState, dict]:
        """The state that gives a quantity at a point: the chosen tied state for the transition, the slowest for
        every other quantity."""
        if quantity == "transition":
            return self.chosen(slew, load, states)
        return self.worst(slew, load, states)

    def table(self, quantity: str, states=None) -> list[list[float]]:
        return [[self.pick(slew, load, quantity, states)[1][quantity] for load in self.loads] for slew in self.slews]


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
    netlists: dict[str, Path] | None = None

    @property
    def netlist_kind(self) -> str:
        return PLAIN if self.netlists is None else EXTRACTED


def measure_of(measures: dict, name: str, edge: Edge) -> float:
    """Return one measured value, refusing a missing or non-finite one."""
    value = measures.get(name)
    if value is None or not math.isfinite(value):
        raise CharacterisationError(f"{edge.related_pin}-{edge.output_pin} at slew {edge.slew:.4g} s, "
                                    f"load {edge.load:.4g} F: measure {name} is {value!r}")
    return value


def charge_readings(measures: dict, edge: Edge, vdd: float) -> tuple[float, float]:
    """Turn the source's charge over the ramp and the integrator's voltages into two capacitances."""
    swing = vdd if edge.input_rises else -vdd
    capacitance = -measure_of(measures, "charge", edge) / swing
    mirrored = (measure_of(measures, "mirror_end", edge) - measure_of(measures, "mirror_start", edge)) \
        * MIRROR_CAPACITANCE / MIRROR_GAIN

    # Refuse a charge of the wrong sign, which only a broken source or measure gives
    if not capacitance > 0:
        raise CharacterisationError(f"{edge.related_pin} at slew {edge.slew:.4g} s, load {edge.load:.4g} F: "
                                    f"pin charge gives a capacitance of {capacitance:.4g} F")
    return capacitance, -mirrored / swing


def figures(measures: dict, edge: Edge, thresholds, vdd: float) -> dict:
    """Turn crossing times and charge into delay, slew, stage delay and capacitance."""
    delay = measures["t_output"] - measures["t_input"]
    transition = (measures["t_second"] - measures["t_first"]) / thresholds.slew_derate
    if not transition > 0 or not math.isfinite(delay):
        raise CharacterisationError(f"{edge.related_pin}-{edge.output_pin} at slew {edge.slew:.4g} s, "
                                    f"load {edge.load:.4g} F: transition {transition:.4g} s, delay {delay:.4g} s")

    capacitance, mirrored = charge_readings(measures, edge, vdd)
    result = {"delay": delay, "transition": transition, "capacitance": capacitance, "mirror_capacitance": mirrored}
    if "t_stage" in measures:
        result["stage_delay"] = measures["t_output"] - measures["t_stage"]
    return result


def held_levels(setup: "CellSetup", state: cell_logic.SideState) -> tuple[tuple[str, int], ...]:
    """Levels of the output stage's other gates at a side state, inputs and settled internal nets alike.

    An internal gate net must settle to the same level with the related pin at either level, or it is no
    held gate of that arc.
    """
    levels = dict(state.levels)
    settled = [cell_logic.net_levels(setup.netlist_text, setup.stage.cell,
                                     {**levels, state.related_pin: level}, setup.record) for level in (0, 1)]
    held = []
    for net in setup.stage.held:
        if net in levels:
            held.append((net, levels[net]))
            continue
        found = {settled[0].get(net), settled[1].get(net)}
        if len(found) != 1 or None in found:
            raise CharacterisationError(f"{setup.stage.cell}: gate {net} of the output stage does not hold one "
                                        f"level at {state_label(levels)}")
        held.append((net, found.pop()))
    return tuple(held)


def disable_figures(measures: dict, edge: Edge, vdd: float, derate: float) -> dict:
    """Turn the held source's current and the pin charge into a disable delay, transition and capacitance."""
    end = measure_of(measures, "t_end", edge)
    delay = end - measure_of(measures, "t_input", edge)

    # Take an end point before the input's threshold crossing, a negative delay, which a slow ramp gives where the
    # driver turns off early in its swing; refuse one before the ramp starts
    if not end > LEAD:
        raise CharacterisationError(f"{edge.related_pin}-{edge.output_pin} disable at slew {edge.slew:.4g} s: "
                                    f"the held source's current falls to its end point {delay:.4g} s after the input, "
                                    f"at {end:.4g} s, not after the ramp starts at {LEAD:.4g} s")
    capacitance, mirrored = charge_readings(measures, edge, vdd)
    transition = (measure_of(measures, "t_lower", edge) - measure_of(measures, "t_upper", edge)) / derate
    if not transition > 0:
        raise CharacterisationError(f"{edge.related_pin}-{edge.output_pin} disable at slew {edge.slew:.4g} s: "
                                    f"the held source's current falls between the slew thresholds in {transition:.4g} s")
    return {"delay": delay, "transition": transition, "capacitance": capacitance, "mirror_capacitance": mirrored}


def output_transistor(stage: cell_logic.OutputStage | None, pull_up: bool,
                      record: KitRecord = cell_logic.DEFAULT_RECORD) -> tuple[str, str]:
    """Name the output stage's device between the output and its pull-up or pull-down stack, and the vector of its
    channel current in a harness that holds the whole cell."""
    side = "pull-up" if pull_up else "pull-down"
    if stage is None:
        raise CharacterisationError(f"no output stage is cut, so no {side} transistor reads the disable end point")
    found = []
    for statement in stage.text.splitlines():
        tokens = statement.split()
        if len(tokens) < 6 or tokens[0][0] not in "Xx":
            continue
        name, drain, gate, source, _, model = tokens[:6]
        if not record.transistor_pattern.fullmatch(model):
            continue
        polarity = cell_logic.POLARITY.search(model)
        if stage.output in (drain, source) and polarity and polarity.group(1).lower() == ("p" if pull_up else "n"):
            found.append((name, model, (frozenset((drain, source)), gate, model, tuple(sorted(tokens[6:])))))

    # Read the first of parallel fingers, which share nets, gate, model and size, so each carries the same
    # share of the current and ends at the same time
    if not found or len({shape for _, _, shape in found}) != 1:
        raise CharacterisationError(f"{stage.cell}: {len(found)} {side} transistors on {stage.output}, "
                                    f"not one or parallel fingers: {', '.join(name for name, _, _ in found) or 'none'}")
    name, model, _ = found[0]

    # Name the current as ngspice does inside the kit's model subcircuit
    return name, record.channel_vector.format(instance=name.lower(), model=model.lower())


def output_index(loads: list[float], held: float, own: float) -> list[float]:
    """Move a three-state output's load index from the shipped pin capacitance to the measured one.

    A shipped index that begins below the shipped pin capacitance holds a load that no net can give, and fails.
    """
    if loads[0] < held:
        raise CharacterisationError(f"the load index begins at {loads[0] * 1e15:.4g} fF, below the pin's own "
                                    f"{held * 1e15:.4g} fF, which no net can give")
    return [load - held + own for load in loads]


def disable_check(held: float, channel: float) -> float:
    """Return the disagreement of the held source's and the channel's disable end points over its bound."""
    if not (math.isfinite(held) and math.isfinite(channel)):
        raise CharacterisationError(f"disable end point not finite: held source {held}, channel {channel}")
    allowed = max(abs(held) * DISABLE_CHECK_PERCENT / 100.0, DISABLE_CHECK_SECONDS)
    return abs(held - channel) / allowed


def second_disable_reading(name: str, device: str, measures: dict, edge: Edge, delay: float) -> float:
    """Read the disable end point from the output transistor's channel current, and fail where it departs from
    the held source's by more than the bound; return the channel's delay."""
    channel = measure_of(measures, "t_channel", edge) - measure_of(measures, "t_input", edge)
    label = f"{name} disable at slew {edge.slew * 1e12:.4g} ps"
    print(f"characterise: {label}: held source {delay * 1e12:.2f} ps, channel of {device} "
          f"{channel * 1e12:.2f} ps", flush=True)
    ratio = disable_check(delay, channel)
    if ratio > 1.0:
        figures = {"check": "disable second reading", "device": device, "slew": edge.slew, "held": delay,
                   "channel": channel, "error_percent": (channel - delay) / delay * 100.0, "ratio": ratio}
        raise DisableReadingMiss(
            f"{label}: the held source's current ends {delay * 1e12:.2f} ps after the input, the channel "
            f"current of {device} {channel * 1e12:.2f} ps, past {DISABLE_CHECK_PERCENT:g} % or "
            f"{DISABLE_CHECK_SECONDS * 1e12:g} ps", figures)
    return channel


def worse_miss(kept: dict | None, found: dict) -> dict:
    """Keep the miss furthest past its bound, the earlier one where two are equal."""
    if kept is None or found["ratio"] > kept["ratio"]:
        return found
    return kept


def disable_checked(grid: Grid, slew: float, load: float) -> bool:
    """Tell whether a disable point takes the second reading: the smallest load at the end slews of the index."""
    return grid.group.timing_type == cell_logic.THREE_STATE_DISABLE and slew in (grid.slews[0], grid.slews[-1]) \
        and load == grid.loads[0]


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
    output: object = None
    netlist_text: str = ""
    hold_harness: object = None
    enable_harness: object = None
    drive_harness: object = None
    when_grids: list[Grid] = field(default_factory=list)
    record: KitRecord = cell_logic.DEFAULT_RECORD


def cell_grids(cell: Cell) -> tuple[list[str], Pin, list[Grid]]:
    """The inputs, the one output pin and a grid on the shipped index for each arc group and output edge."""
    inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
    outputs = [name for name, pin in cell.pins.items() if pin.direction == "output"]
    if len(outputs) != 1:
        raise CharacterisationError(f"{cell.name}: expected one output pin, found {outputs}")
    output = cell.pins[outputs[0]]
    states = cell_logic.side_states(output.function, inputs, output.name, output.three_state)
    function = cell_logic.parse_function(output.function)
    grids = []
    for group in cell_logic.group_arcs(states):
        timing = shipped_timing(cell, group)
        arcs = cell_logic.arcs_of(group, inputs)
        for output_rises in (True, False):
            reference = timing.tables["cell_rise" if output_rises else "cell_fall"]
            grids.append(Grid(cell.name, edge_group(group, function, output_rises), output_rises,
                              list(reference.index_1), list(reference.index_2), timing, arcs=arcs))
    return inputs, output, grids


def grids_of(context: Context, cell_name: str) -> CellSetup:
    """Derive arcs and side states, start each grid on the shipped index and cut the output stage."""
    cell = context.shipped[cell_name]
    inputs, output, grids = cell_grids(cell)
    when_grids = shipped_when_grids(cell, output, grids, inputs)

    netlist = cell_logic.prepare_netlist(context.kit.stdcell_spice, cell_name, context.build / "netlists")
    text = netlist.read_text()
    try:
        stage_node = cell_logic.output_stage_input(text, cell_name, output.name, inputs, context.kit.record)
        single_stage_input = True
    except cell_logic.NetlistError as error:
        # Measure from the related pin where no single output-stage input exists; no Cp is derived then
        print(f"characterise: {cell_name}: no single output-stage input ({error})", flush=True)
        stage_node, single_stage_input = None, False

    # Measure an extracted cell at its ports only, since Magic names its nets and devices afresh
    if context.netlists is not None:
        if cell_name not in context.netlists:
            raise CharacterisationError(f"{cell_name}: no extracted netlist was made")
        netlist = context.netlists[cell_name]
        text = netlist.read_text()
        stage_node = None
    ports = cell_logic.subckt_ports(text, cell_name)
    harness = render_harness(cell_name, context.corner, netlist, ports, inputs, output.name, context.kit,
                             context.environment, context.ngspice)
    setup = CellSetup(grids, harness, inputs, stage_node, single_stage_input, output=output, netlist_text=text,
                      when_grids=when_grids, record=context.kit.record)

    # Hold the output for disable arcs, and drive it for its own capacitance
    if output.three_state is not None:
        setup.hold_harness = render_harness(cell_name, context.corner, netlist, ports, inputs, output.name,
                                            context.kit, context.environment, context.ngspice, variant="hold")
        setup.enable_harness = render_harness(cell_name, context.corner, netlist, ports, inputs, output.name,
                                              context.kit, context.environment, context.ngspice, variant="enable")
        setup.drive_harness = render_harness(cell_name, context.corner, netlist, ports, [*inputs, output.name],
                                             output.name, context.kit, context.environment, context.ngspice,
                                             variant="drive")

    # Cut the output stage into a netlist and a harness of its own
    if stage_node:
        stage = cell_logic.output_stage(text, cell_name, output.name, stage_node, context.kit.record)
        stage_netlist = context.build / "netlists" / f"{stage.subckt}.sp"
        stage_netlist.write_text(stage.text)
        setup.stage = stage
        setup.stage_harness = render_harness(cell_name, context.corner, stage_netlist, list(stage.ports),
                                             [stage_node, *stage.held], output.name, context.kit,
                                             context.environment, context.ngspice, subckt=stage.subckt,
                                             variant="stage")
    return setup


def shipped_when_grids(cell: Cell, output, grids: list[Grid], inputs: list[str]) -> list[Grid]:
    """A grid on the shipped index for each shipped when group whose condition no own arc writes.

    Each holds the side states that the condition allows, so its table is the slowest of them, and its windows
    are sized from the arc without when, as the own grid's are, so that points the two share come from the
    cache. Only combinational groups are taken; a three-state group of that kind fails.
    """
    written = set()
    for grid in grids:
        for arc in grid.arcs:
            written.add((arc.related_pin, arc.timing_type, cell_logic.condition_rows(arc.when, inputs)))
    when_grids = []
    for timing in output.timings:
        if timing.when is None:
            continue
        try:
            rows = cell_logic.condition_rows(timing.when, inputs)
        except cell_logic.FunctionError as error:
            raise CharacterisationError(f"{cell.name}: shipped arc {timing.related_pin}-{output.name}: "
                                        f"{error}") from None
        if (timing.related_pin, timing.timing_type, rows) in written:
            continue
        if timing.timing_type != cell_logic.COMBINATIONAL or output.three_state is not None:
            raise CharacterisationError(f"{cell.name}: shipped {timing.timing_type} arc {timing.related_pin}-"
                                        f"{output.name} when {timing.when} has no own arc, and only combinational "
                                        f"when groups of a two-state output are simulated on their own")

        # Take the own grid of each edge and keep the states the condition allows
        for grid in grids:
            if grid.group.related_pin != timing.related_pin or grid.group.timing_type != timing.timing_type:
                continue
            try:
                states = cell_logic.when_states(timing.when, grid.group, inputs)
            except cell_logic.FunctionError as error:
                raise CharacterisationError(f"{cell.name}: shipped arc {timing.related_pin}-{output.name}: "
                                            f"{error}") from None
            name = "cell_rise" if grid.output_rises else "cell_fall"
            if name not in timing.tables:
                raise CharacterisationError(f"{cell.name}: shipped arc {timing.related_pin}-{output.name} when "
                                            f"{timing.when} has no {name}")
            reference = timing.tables[name]
            group = cell_logic.ArcGroup(grid.group.related_pin, grid.group.output_pin, grid.group.timing_type, states)
            when_grids.append(Grid(grid.cell, group, grid.output_rises, list(reference.index_1),
                                   list(reference.index_2), grid.shipped, when=timing.when))
    return when_grids


def edge_group(group: cell_logic.ArcGroup, function, output_rises: bool) -> cell_logic.ArcGroup:
    """Keep, for a three-state arc, the states whose output ends at this edge's level.

    An enabled output rises where the function is 1; a disabled one leaves 0 for the rise table, as
    Liberty reads the tables of three_state_disable (0 to Z rise, 1 to Z fall).
    """
    if group.timing_type == cell_logic.COMBINATIONAL:
        return group
    level = int(output_rises) if group.timing_type == cell_logic.THREE_STATE_ENABLE else int(not output_rises)
    states = tuple(state for state in group.states if function.evaluate(dict(state.levels)) == level)
    return cell_logic.ArcGroup(group.related_pin, group.output_pin, group.timing_type, states)


def edge_of(grid: Grid, state: cell_logic.SideState, slew: float, load: float, stage: str | None) -> Edge:
    """Describe one point, with its window sized from the shipped tables."""
    edge = "rise" if grid.output_rises else "fall"
    delay_estimate = lookup_table(grid.shipped.tables[f"cell_{edge}"], slew, load)

    # Size by the delay alone where the shipped transition is a scalar, which holds no slew
    transition = grid.shipped.tables.get(f"{edge}_transition")
    if transition is None and f"{edge}_transition" not in grid.shipped.scalars:
        raise CharacterisationError(f"{grid.name}: the shipped Liberty gives no {edge}_transition")
    slew_estimate = delay_estimate if transition is None else lookup_table(transition, slew, load)
    return Edge(state.related_pin, state.output_pin, grid.input_rises(state), grid.output_rises,
                state.levels, slew, load, stage, max(delay_estimate, 1e-12), max(slew_estimate, 1e-12),
                grid.load_offset)


def draw_points(setup: CellSetup, generator, count: int, thresholds, vdd: float) -> list:
    """Share the points over the cell's combinational grids, each drawn over its side states and shipped index."""
    combinational = [grid for grid in setup.grids if grid.group.timing_type == cell_logic.COMBINATIONAL]
    grids = generator.sample(combinational, len(combinational))
    drawn = []
    for position, grid in enumerate(grids):
        share = count // len(grids) + (position < count % len(grids))
        candidates = [(state, slew, load) for state in grid.group.states for slew in grid.slews
                      for load in grid.loads]
        if share > len(candidates):
            raise CharacterisationError(f"{grid.name}: cannot draw {share} of {len(candidates)} points")
        for state, slew, load in generator.sample(candidates, share):
            edge = edge_of(grid, state, slew, load, setup.stage_node)
            drawn.append((edge, edge_point(setup.harness, edge, thresholds, vdd)))
    return drawn


class Characteriser:
    """Simulate grids through the pool and refine their indexes."""

    def __init__(self, context: Context):
        self.context = context
        self.harnesses = {}
        self.stages = {}
        self.single_stage_input = {}
        self.inputs = {}
        self.setups: dict[str, CellSetup] = {}
        self.output_pins: dict[str, dict] = {}
        self.grids: list[Grid] = []
        self.when_grids: list[Grid] = []
        self.rounds = 0
        self.probes: list[dict] = []

    @property
    def second_readings(self) -> bool:
        """Read the disable end point a second time only where the output transistor has a known name."""
        return self.context.netlist_kind == PLAIN

    def add_cell(self, cell_name: str) -> None:
        setup = grids_of(self.context, cell_name)
        self.setups[cell_name] = setup
        self.harnesses[cell_name] = setup.harness
        self.stages[cell_name] = setup.stage_node
        self.single_stage_input[cell_name] = setup.single_stage_input
        self.inputs[cell_name] = setup.inputs
        self.grids.extend(setup.grids)
        self.when_grids.extend(setup.when_grids)

    def measure(self, requests: list[tuple], stage_name: str, every_state: bool = False) -> None:
        """Simulate the screened side states, or every one, at the requested points of their grids; a request
        (grid, slew, load, levels) limits the point to the states with those levels."""
        work = {}
        lookup = []
        thresholds = self.context.header.thresholds
        vdd = self.context.corner.vdd
        requested = set()
        for grid, slew, load, *only in requests:
            states = grid.group.states if every_state else grid.active
            if only:
                states = [state for state in states if state.levels in only[0]]
            for state in states:
                if (state.levels, slew, load) in grid.measured or (id(grid), state.levels, slew, load) in requested:
                    continue
                requested.add((id(grid), state.levels, slew, load))
                edge = edge_of(grid, state, slew, load, self.stages[grid.cell])
                harness, point = self.point_of(grid, edge)
                work.setdefault(harness.key, (harness, []))[1].append(point)
                lookup.append((grid, state, slew, load, edge, point))
        results = self.context.pool.run(list(work.values()), stage_name)
        for grid, state, slew, load, edge, point in lookup:
            measures = results[point.key]["measures"]
            if grid.group.timing_type == cell_logic.THREE_STATE_DISABLE:
                measured = disable_figures(measures, edge, vdd, thresholds.slew_derate)

                # Check the end point against the output transistor's channel at the end slews
                # Leave the arc out of the library where the two readings part, and go on with the others
                if self.second_readings and disable_checked(grid, slew, load):
                    device, _ = output_transistor(self.setups[grid.cell].stage, not grid.output_rises,
                                                  self.context.kit.record)
                    try:
                        second_disable_reading(grid.name, device, measures, edge, measured["delay"])
                    except DisableReadingMiss as miss:
                        print(f"characterise: {grid.name}: left out of the library: {miss}", flush=True)
                        grid.left_out = worse_miss(grid.left_out, miss.figures)
                grid.measured[(state.levels, slew, load)] = measured
            else:
                grid.measured[(state.levels, slew, load)] = figures(measures, edge, thresholds, vdd)

    def point_of(self, grid: Grid, edge: Edge):
        """Build the point of an edge on the harness its arc needs."""
        thresholds = self.context.header.thresholds
        vdd = self.context.corner.vdd
        setup = self.setups.get(grid.cell)
        if grid.group.timing_type == cell_logic.THREE_STATE_ENABLE:
            return setup.enable_harness, enable_point(setup.enable_harness, edge, thresholds, vdd)
        if grid.group.timing_type == cell_logic.THREE_STATE_DISABLE:
            # Hold the output at the rail opposite to the one the driver holds
            hold = vdd if grid.output_rises else 0.0
            channel = None
            if self.second_readings and disable_checked(grid, edge.slew, edge.load):
                _, channel = output_transistor(setup.stage, not grid.output_rises, setup.record)
            return setup.hold_harness, disable_point(setup.hold_harness, edge, hold, thresholds, vdd, channel=channel)
        harness = self.harnesses[grid.cell]
        return harness, edge_point(harness, edge, thresholds, vdd)

    def run(self) -> None:
        """Screen side states, simulate the shipped grids, add midpoints until interpolation holds, then sweep the
        output stages."""
        self.measure_output_pins()
        self.screen()
        self.measure([(grid, slew, load) for grid in self.grids for slew in grid.slews for load in grid.loads],
                     "characterise: grid")
        while True:
            self.rounds += 1
            added = self.refine_round()
            if not added:
                break
        self.check_between()
        self.probe_listed()
        self.measure_free_charges()
        self.measure([(grid, slew, load) for grid in self.when_grids for slew in grid.slews for load in grid.loads],
                     "characterise: shipped when groups")
        self.measure_stages()

    def measure_output_pins(self) -> None:
        """Measure each three-state output's own capacitance with the driver off, then move its load index.

        The shipped index of such an output holds the pin's capacitance for the edge; the tool keeps the
        shipped external loads and adds its own measured capacitance, and each deck's capacitor is the
        index less that capacitance.
        """
        if not any(setup.drive_harness for setup in self.setups.values()):
            return
        thresholds = self.context.header.thresholds
        vdd = self.context.corner.vdd
        work, lookup = {}, []
        for cell_name, setup in self.setups.items():
            if setup.drive_harness is None:
                continue
            output = setup.output.name
            disable = cell_logic.parse_function(setup.output.three_state)
            slews = next(grid.slews for grid in setup.grids if grid.group.timing_type == cell_logic.COMBINATIONAL)
            for values in itertools.product((0, 1), repeat=len(setup.inputs)):
                levels = tuple(zip(setup.inputs, values))
                if not disable.evaluate(dict(levels)):
                    continue
                for rises in (True, False):
                    for slew in slews:
                        point = charge_point(setup.drive_harness, output, rises, levels, slew, thresholds, vdd)
                        work.setdefault(setup.drive_harness.key, (setup.drive_harness, []))[1].append(point)
                        lookup.append((cell_name, output, rises, levels, slew, point))
        results = self.context.pool.run(list(work.values()), "characterise: output capacitance")
        readings: dict[str, list[ChargeReading]] = {}
        for cell_name, output, rises, levels, slew, point in lookup:
            measures = results[point.key]["measures"]
            edge = Edge(output, output, rises, rises, levels, slew, 0.0, None, 0.0, 0.0)
            value, mirrored = charge_readings(measures, edge, vdd)
            readings.setdefault(cell_name, []).append(
                ChargeReading("rise" if rises else "fall", slew, levels, value, mirrored))
        for cell_name, items in readings.items():
            setup = self.setups[cell_name]
            pin = pin_capacitance(cell_name, setup.output.name, items)
            self.output_pins[cell_name] = {setup.output.name: pin}
            shipped = setup.output
            for grid in setup.grids:
                edge = "rise" if grid.output_rises else "fall"
                held = getattr(shipped, f"{edge}_capacitance")
                held = shipped.capacitance if held is None else held
                if held is None:
                    raise CharacterisationError(f"{cell_name}: the shipped Liberty gives pin {shipped.name} no "
                                                f"{edge}_capacitance and no capacitance, so its load index cannot "
                                                f"be read")
                grid.load_offset = pin[f"{edge}_capacitance"]
                grid.loads = output_index(grid.loads, held, grid.load_offset)
            print(f"characterise: {cell_name} pin {shipped.name}: {pin['rise_capacitance'] * 1e15:.3f} fF rising, "
                  f"{pin['fall_capacitance'] * 1e15:.3f} fF falling with the driver off", flush=True)

    def screen(self) -> None:
        """Simulate every side state at the screen points and keep those near the slowest of each arc."""
        screened = [grid for grid in self.grids if len(grid.group.states) > 1]
        self.measure([(grid, slew, load) for grid in screened for slew, load in screen_points(grid)],
                     "characterise: screen", every_state=True)
        for grid in screened:
            grid.kept, grid.screen = screened_states(grid)
            near = {tuple(sorted(levels.items())) for record in grid.screen
                    for levels, kept in zip(record["states"], record["kept"]) if kept}
            print(f"characterise: {grid.name}: {len(near)} of {len(grid.group.states)} side states near the slowest, "
                  f"{len(grid.kept)} carry full grids", flush=True)

    def measure_stages(self) -> None:
        """Drive each output stage alone over its grid's loads, by a near step and at the smallest index slew.

        The step, STAGE_STEP between the slew thresholds, is the input that the switch-resistance method assumes;
        the sweep at the smallest index slew is kept beside it.
        """
        if not any(setup.stage for setup in self.setups.values()):
            return
        thresholds = self.context.header.thresholds
        vdd = self.context.corner.vdd
        pool = self.context.pool
        work = {drive: {} for drive in STAGE_DRIVES}
        lookup = []
        for grid in self.grids:
            setup = self.setups.get(grid.cell)
            if setup is None or setup.stage is None or grid.group.timing_type != cell_logic.COMBINATIONAL:
                continue

            # Hold the other gates at the levels of the slowest state at the first point
            slew = grid.slews[0]
            state = grid.worst(slew, grid.loads[0])[0]
            held = held_levels(setup, state)
            drives = {"step": STAGE_STEP / thresholds.slew_derate, "smallest_index_slew": slew}
            for drive in STAGE_DRIVES:
                for load in grid.loads:
                    # Size every window from the whole cell at the smallest index slew, slower than the stage
                    estimate = edge_of(grid, state, slew, load, None)
                    edge = Edge(setup.stage.node, setup.stage.output, not grid.output_rises, grid.output_rises, held,
                                drives[drive], load, None, estimate.delay_estimate, estimate.slew_estimate,
                                grid.load_offset)
                    point = edge_point(setup.stage_harness, edge, thresholds, vdd)
                    work[drive].setdefault(setup.stage_harness.key, (setup.stage_harness, []))[1].append(point)
                    lookup.append((grid, drive, edge, point, held))

        # Run each drive apart and print what it cost
        results = {}
        for drive in STAGE_DRIVES:
            label = drive.replace("_", " ")
            simulated, seconds = pool.simulated, sum(pool.cell_seconds.values())
            results.update(pool.run(list(work[drive].values()), f"characterise: output stage, {label}"))
            print(f"characterise: output stage, {label}: {pool.simulated - simulated} points simulated in "
                  f"{sum(pool.cell_seconds.values()) - seconds:.1f} core-seconds", flush=True)

        # Keep both sweeps of each grid under their drive
        for grid, drive, edge, point, held in lookup:
            measured = figures(results[point.key]["measures"], edge, thresholds, vdd)
            sweeps = grid.stage_sweep or {}
            sweep = sweeps.setdefault(drive, {"slew": edge.slew, "levels": dict(held), "loads": [], "delay": [],
                                              "transition": []})
            sweep["loads"].append(edge.external_load)
            sweep["delay"].append(measured["delay"])
            sweep["transition"].append(measured["transition"])
            grid.stage_sweep = sweeps

    def refine_round(self) -> int:
        """Screen both axes, simulate flagged midpoints, keep those that miss and fill their lines."""
        added = 0
        for axis in ("load", "slew"):
            candidates = [(grid, midpoint, lines) for grid in self.grids
                          for midpoint, lines in screened_midpoints(grid, axis)]
            if not candidates:
                continue
            self.measure([request for grid, midpoint, lines in candidates
                          for request in candidate_points(grid, axis, midpoint, lines)],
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

    def check_between(self) -> None:
        """Simulate every state at the geometric middle of each interval that the second differences flag against
        the arcs bound, on full axes too, then at the geometric centre of each flagged cell, add a middle where a
        point misses past the mending share and its axis has room, and leave out each arc whose table still misses
        past the bound.

        A transition that misses between points whose tables come from different states is left as it is,
        because no added point takes the change of state out of an interval or a cell.
        """
        for round_number in itertools.count(1):
            added, found = 0, {}
            for axis in ("load", "slew"):
                candidates = [(grid, middle, lines) for grid in self.grids
                              for middle, lines in flagged_between(grid, axis)]
                if not candidates:
                    continue
                self.measure([(grid, slew, load) for grid, middle, lines in candidates
                              for _, slew, load in line_points(grid, axis, middle, lines)],
                             f"characterise: between {round_number} {axis}")
                filled = []
                for grid in self.grids:
                    insertable: dict[float, float] = {}
                    for owner, middle, lines in candidates:
                        if owner is not grid:
                            continue
                        for view, miss, mend in between_misses(grid, axis, middle, lines):
                            keep_miss(found, grid, view, miss)
                            if mend:
                                insertable[middle] = max(insertable.get(middle, 0.0), mend)
                    filled.extend(extend_axis(grid, axis, insertable))
                added += len(filled)
                if filled:
                    self.measure(filled, f"characterise: between {round_number} {axis} fill")
            if added:
                continue

            # Simulate the centres of flagged cells once every flagged middle holds or has no room left
            centres = [(grid, slew, load, axes) for grid in self.grids for slew, load, axes in flagged_centres(grid)]
            if centres:
                self.measure([(grid, slew, load) for grid, slew, load, _ in centres],
                             f"characterise: between {round_number} centres")
                filled = []
                for grid in self.grids:
                    insertable = {"load": {}, "slew": {}}
                    for owner, slew, load, axes in centres:
                        if owner is not grid:
                            continue
                        for view, miss, mend in centre_misses(grid, slew, load):
                            keep_miss(found, grid, view, miss)
                            axis = next((axis for axis in axes if room_of(grid, axis)), None)
                            if mend and axis:
                                middle = load if axis == "load" else slew
                                insertable[axis][middle] = max(insertable[axis].get(middle, 0.0), mend)
                    for axis in ("load", "slew"):
                        filled.extend(extend_axis(grid, axis, insertable[axis]))
                added += len(filled)
                if filled:
                    self.measure(filled, f"characterise: between {round_number} centres fill")
            if added:
                continue

            # Leave out each arc that still misses on the final index, the whole group where the grid has one arc
            for grid, views in found.values():
                grid.arc_misses = views
                if len(grid.arcs) <= 1:
                    for miss in views.values():
                        grid.left_out = worse_miss(grid.left_out, miss)
                for view, miss in sorted(views.items()):
                    when = grid.arcs[view].when if view < len(grid.arcs) else None
                    arc = f"when {when}" if when else "without when"
                    print(f"characterise: {grid.name} {arc}: the {miss['quantity']} table gives "
                          f"{miss['table'] * 1e12:.2f} ps at {miss['slew'] * 1e12:.4g} ps and "
                          f"{miss['load'] * 1e15:.4g} fF, ngspice {miss['simulated'] * 1e12:.2f} ps, "
                          f"{miss['ratio']:.2f} times {ARC_PERCENT:g} % or {ARC_SECONDS * 1e12:g} ps: left out of "
                          f"the library", flush=True)
            return

    def probe_listed(self) -> None:
        """Simulate the point of each listed arc of the built cells and leave the arc out where its table misses
        there past the arcs check's bound; a listed arc whose table holds fails, so no entry outlives its cause."""
        found = []
        for entry in self.probes:
            if entry["cell"] not in self.setups:
                continue
            grids = [grid for grid in self.grids if grid.cell == entry["cell"]
                     and grid.group.related_pin == entry["related_pin"]
                     and grid.group.timing_type == entry["timing_type"]
                     and ("rise" if grid.output_rises else "fall") == entry["output_edge"]]
            if len(grids) != 1:
                raise CharacterisationError(f"{entry['cell']}: the job leaves out {entry['related_pin']} "
                                            f"{entry['timing_type']} {entry['output_edge']}, which {len(grids)} "
                                            f"arcs of the cell match, not one")
            found.append((grids[0], entry))
        if not found:
            return
        self.measure([(grid, entry["slew"], entry["load"]) for grid, entry in found], "characterise: listed points")
        for grid, entry in found:
            miss = table_miss(grid, entry["slew"], entry["load"])
            label = (f"{grid.name}: the {miss['quantity']} table gives {miss['table'] * 1e12:.2f} ps at "
                     f"{entry['slew'] * 1e12:.4g} ps and {entry['load'] * 1e15:.4g} fF, ngspice "
                     f"{miss['simulated'] * 1e12:.2f} ps, {miss['ratio']:.2f} times {ARC_PERCENT:g} % or "
                     f"{ARC_SECONDS * 1e12:g} ps")
            if miss["ratio"] <= 1.0:
                raise CharacterisationError(f"{label}: the table holds where the job leaves the arc out; remove the "
                                            f"entry")
            print(f"characterise: {label}: left out of the library", flush=True)
            grid.left_out = worse_miss(grid.left_out, miss)

    def measure_free_charges(self) -> None:
        """Read the pin charge of each disable edge while the enabled cell drives its output into the smallest
        index load, at every index slew and side state of the disable grids.

        The disable bench holds the output against the driver, so the output stage conducts into that source until
        it turns off, and that contention adds charge through the pin that no working bus presents; this bench
        leaves the output to the cell alone.
        """
        disables = [grid for grid in self.grids if grid.group.timing_type == cell_logic.THREE_STATE_DISABLE]
        if not disables:
            return
        thresholds = self.context.header.thresholds
        vdd = self.context.corner.vdd
        work, lookup = {}, []
        for grid in disables:
            harness = self.setups[grid.cell].harness
            for state in grid.group.states:
                for slew in grid.slews:
                    edge = Edge(state.related_pin, state.output_pin, grid.input_rises(state), grid.output_rises,
                                state.levels, slew, grid.loads[0], None, 0.0, 0.0, grid.load_offset)
                    point = charge_point(harness, state.related_pin, edge.input_rises, state.levels, slew,
                                         thresholds, vdd, load=edge.external_load)
                    work.setdefault(harness.key, (harness, []))[1].append(point)
                    lookup.append((grid, state, edge, point))
        results = self.context.pool.run(list(work.values()), "characterise: disable pin charge")
        for grid, state, edge, point in lookup:
            value, mirrored = charge_readings(results[point.key]["measures"], edge, vdd)
            grid.free_charges[(state.levels, edge.slew)] = {"capacitance": value, "mirror_capacitance": mirrored}

    def capacitances(self, cell_name: str) -> dict[str, dict]:
        """Read the pin charge at the smallest load, every index slew and side state, each input edge.

        A state that screening left out has readings only at the screen points, which hold the smallest and
        the largest index slew at the smallest load; a kept state must have one at every index slew. A disable
        edge is read with the output left to the cell, not from the disable bench.
        """
        readings: dict[str, list[ChargeReading]] = {}
        for grid in self.grids:
            if grid.cell != cell_name:
                continue
            if grid.group.timing_type == cell_logic.THREE_STATE_DISABLE:
                readings = disable_readings(grid, readings)
                continue
            load = grid.loads[0]
            kept = {state.levels for state in grid.active}
            for state in grid.group.states:
                edge = "rise" if grid.input_rises(state) else "fall"
                slews = grid.slews if state.levels in kept else \
                    [slew for slew, point_load in screen_points(grid) if point_load == load]
                for slew in slews:
                    measured = grid.measured.get((state.levels, slew, load))
                    reading = ChargeReading(edge, slew, state.levels, math.nan, math.nan)
                    if measured is None:
                        raise CharacterisationError(f"{cell_name} pin {state.related_pin}, {reading.describe()}: "
                                                    f"no charge measured at {load * 1e15:.4g} fF")
                    readings.setdefault(state.related_pin, []).append(
                        ChargeReading(edge, slew, state.levels, measured["capacitance"],
                                      measured["mirror_capacitance"]))
        return {pin: pin_capacitance(cell_name, pin, items) for pin, items in readings.items()}


def disable_readings(grid: Grid, readings: dict[str, list[ChargeReading]]) -> dict[str, list[ChargeReading]]:
    """Add a disable grid's pin charge readings with the output left to the cell, one at every index slew and side
    state."""
    for state in grid.group.states:
        edge = "rise" if grid.input_rises(state) else "fall"
        for slew in grid.slews:
            figures = grid.free_charges.get((state.levels, slew))
            if figures is None:
                reading = ChargeReading(edge, slew, state.levels, math.nan, math.nan)
                raise CharacterisationError(f"{grid.cell} pin {state.related_pin}, {reading.describe()}: no charge "
                                            f"measured with the output left to the cell")
            readings.setdefault(state.related_pin, []).append(
                ChargeReading(edge, slew, state.levels, figures["capacitance"], figures["mirror_capacitance"]))
    return readings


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


def predicted_ratios(x: list[float], values: list[float], limit=bound) -> list[float]:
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
        ratios.append(miss / limit(midpoint_value))
    return ratios


def screen_points(grid: Grid) -> list[tuple[float, float]]:
    """The four corners and the centre of a grid's index."""
    slews, loads = grid.slews, grid.loads
    points = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
              (slews[len(slews) // 2], loads[len(loads) // 2])]
    return list(dict.fromkeys(points))


def screened_states(grid: Grid) -> tuple[frozenset, list[dict]]:
    """Find, for each arc, the states within SCREEN_PERCENT of its slowest at one of the screen points, and let
    one state carry the full grid for every near state that it matches."""
    arcs = grid.arcs or [None]
    near = set()
    records = []
    for arc in arcs:
        states = list(arc.states) if arc else list(grid.group.states)
        keep = set()
        rows = []
        for slew, load in screen_points(grid):
            delays = {state.levels: grid.measured[(state.levels, slew, load)]["delay"] for state in states}
            slowest = max(delays.values())
            keep |= {levels for levels, delay in delays.items() if delay >= slowest * (1 - SCREEN_PERCENT / 100)}
            rows.append({"slew": slew, "load": load, "delays": [delays[state.levels] for state in states]})
        near |= keep
        records.append({"sense": arc.sense if arc else grid.group.sense, "when": arc.when if arc else None,
                        "states": [dict(state.levels) for state in states],
                        "kept": [state.levels in keep for state in states], "points": rows})

    # Record the carrier of each near state in every arc's screen set
    carriers = carriers_of(grid, near)
    for record, arc in zip(records, arcs):
        states = list(arc.states) if arc else list(grid.group.states)
        record["carrier"] = [dict(carriers[state.levels]) if state.levels in carriers else None for state in states]
    return frozenset(carriers.values()), records


def matches(first: dict, second: dict) -> bool:
    """Tell whether two points agree in delay and transition within the matching bound."""
    for quantity in QUANTITIES:
        one, other = first.get(quantity), second.get(quantity)
        if one is None or other is None or not (math.isfinite(one) and math.isfinite(other)):
            raise CharacterisationError(f"{quantity} missing or not finite at a screen point: {one}, {other}")
        allowed = max(max(abs(one), abs(other)) * MATCH_PERCENT / 100.0, MATCH_SECONDS)
        if abs(one - other) > allowed:
            return False
    return True


def carriers_of(grid: Grid, near: set) -> dict:
    """Map each near state to the state whose full grid stands for it: itself, or a slower state of the same
    arcs that it matches at every screen point."""
    points = screen_points(grid)
    arcs = grid.arcs or []

    def membership(state: cell_logic.SideState) -> frozenset:
        return frozenset(number for number, arc in enumerate(arcs)
                         if state.levels in {member.levels for member in arc.states})

    def summed(state: cell_logic.SideState) -> float:
        return sum(grid.measured[(state.levels, slew, load)]["delay"] for slew, load in points)

    # Visit the slowest first, ties in group order, so a carrier is never faster than what it carries
    candidates = sorted((state for state in grid.group.states if state.levels in near), key=lambda state: -summed(state))
    carriers = {}
    chosen: list[cell_logic.SideState] = []
    for state in candidates:
        carrier = next((other for other in chosen if membership(other) == membership(state) and
                        all(matches(grid.measured[(other.levels, slew, load)],
                                    grid.measured[(state.levels, slew, load)]) for slew, load in points)), None)
        if carrier is None:
            chosen.append(state)
            carrier = state
        carriers[state.levels] = carrier.levels
    return carriers


def lines_of(grid: Grid, axis: str, quantity: str, states=None) -> list[list[float]]:
    table = grid.table(quantity, states)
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
    for states in grid.views():
        for quantity in QUANTITIES:
            for other, line in zip(others, lines_of(grid, axis, quantity, states)):
                for interval, ratio in enumerate(predicted_ratios(x, line)):
                    if ratio >= SCREEN_SHARE:
                        flags = flagged.setdefault(interval, {})
                        flags[other] = max(flags.get(other, 0.0), ratio)
    ranked = sorted(flagged.items(), key=lambda item: (-max(item[1].values()), item[0]))
    return [((x[interval] + x[interval + 1]) / 2.0, sorted(lines)) for interval, lines in ranked]


def line_points(grid: Grid, axis: str, midpoint: float, others: list[float]) -> list[tuple[Grid, float, float]]:
    if axis == "load":
        return [(grid, slew, midpoint) for slew in others]
    return [(grid, midpoint, load) for load in others]


def interval_of(grid: Grid, axis: str, midpoint: float) -> tuple[float, float]:
    x = grid.loads if axis == "load" else grid.slews
    upper = next(position for position, value in enumerate(x) if value > midpoint)
    return x[upper - 1], x[upper]


def deciding_states(grid: Grid, axis: str, midpoint: float, other: float,
                    states: list[cell_logic.SideState]) -> list[cell_logic.SideState]:
    """The states of one arc that give its delay or its transition at either end of a midpoint's interval on one
    line."""
    chosen = []
    for at in interval_of(grid, axis, midpoint):
        slew, load = (other, at) if axis == "load" else (at, other)
        for quantity in QUANTITIES:
            state = grid.pick(slew, load, quantity, states)[0]
            if state not in chosen:
                chosen.append(state)
    return chosen


def simulated_value(grid: Grid, slew: float, load: float, quantity: str, states, deciding) -> float:
    """A quantity at a point off the index, from the deciding states simulated there."""
    if quantity == "transition":
        return grid.chosen(slew, load, states)[1][quantity]
    return grid.worst(slew, load, deciding)[1][quantity]


def candidate_points(grid: Grid, axis: str, midpoint: float, others: list[float]) -> list[tuple]:
    """Request a candidate midpoint on each line for the states that decide each arc's table there."""
    requests = []
    for (_, slew, load), other in zip(line_points(grid, axis, midpoint, others), others):
        levels = frozenset(state.levels for states in grid.views()
                           for state in deciding_states(grid, axis, midpoint, other, states))
        requests.append((grid, slew, load, levels))
    return requests


def misses(grid: Grid, axis: str, midpoint: float, others: list[float]) -> bool:
    """Compare a simulated midpoint with interpolation between its neighbours, on the given lines.

    The midpoint is read from the states that give the table at either end of its interval, which are the ones
    simulated there; a midpoint that joins the index gets every state before its table is written.
    """
    low, high = interval_of(grid, axis, midpoint)
    share = (midpoint - low) / (high - low)
    for states in grid.views():
        for other in others:
            deciding = deciding_states(grid, axis, midpoint, other, states)
            for quantity in QUANTITIES:
                def value(at):
                    slew, load = (other, at) if axis == "load" else (at, other)
                    return grid.pick(slew, load, quantity, states)[1][quantity]
                interpolated = value(low) + share * (value(high) - value(low))
                slew, load = (other, midpoint) if axis == "load" else (midpoint, other)
                simulated = simulated_value(grid, slew, load, quantity, states, deciding)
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


def flagged_between(grid: Grid, axis: str) -> list[tuple[float, list[float]]]:
    """Geometric middles of the intervals whose predicted miss reaches the screen share of the arcs bound, each
    with the lines that flag it."""
    x = grid.loads if axis == "load" else grid.slews
    others = grid.slews if axis == "load" else grid.loads
    flagged: dict[int, set] = {}
    for states in grid.views():
        for quantity in QUANTITIES:
            for other, line in zip(others, lines_of(grid, axis, quantity, states)):
                for interval, ratio in enumerate(predicted_ratios(x, line, arc_bound)):
                    if ratio >= SCREEN_SHARE:
                        flagged.setdefault(interval, set()).add(other)
    return [(math.sqrt(x[interval] * x[interval + 1]), sorted(lines)) for interval, lines in sorted(flagged.items())]


def point_misses(grid: Grid, slew: float, load: float,
                 corners: list[tuple[float, float]]) -> list[tuple[int, dict, float]]:
    """Each arc's larger miss at a simulated point between the given index points, and the largest miss past the
    mending share that an added point could mend, or 0: a delay always, a transition where one state gives the
    table at every one of those index points."""
    found = []
    for view, states in enumerate(grid.views()):
        worst, mend = None, 0.0
        for miss in quantity_misses(grid, slew, load, states):
            worst = worse_miss(worst, miss)
            if miss["ratio"] <= MEND_SHARE:
                continue
            if miss["quantity"] == "transition" and \
                    len({grid.chosen(*corner, states)[0].levels for corner in corners}) > 1:
                continue
            mend = max(mend, miss["ratio"])
        if worst["ratio"] > MEND_SHARE:
            found.append((view, worst, mend))
    return found


def between_misses(grid: Grid, axis: str, middle: float, others: list[float]) -> list[tuple[int, dict, float]]:
    """The misses of a simulated middle on the given lines, between the ends of its interval."""
    low, high = interval_of(grid, axis, middle)
    found = []
    for other in others:
        slew, load = (other, middle) if axis == "load" else (middle, other)
        ends = [(other, at) if axis == "load" else (at, other) for at in (low, high)]
        found.extend(point_misses(grid, slew, load, ends))
    return found


def centre_misses(grid: Grid, slew: float, load: float) -> list[tuple[int, dict, float]]:
    """The misses of a simulated cell centre, between the four corners of its cell."""
    corners = [(corner_slew, corner_load) for corner_slew in interval_of(grid, "slew", slew)
               for corner_load in interval_of(grid, "load", load)]
    return point_misses(grid, slew, load, corners)


def keep_miss(found: dict, grid: Grid, view: int, miss: dict) -> None:
    """Keep an arc's worst miss past the arcs bound in a round's findings."""
    if miss["ratio"] > 1.0:
        views = found.setdefault(id(grid), (grid, {}))[1]
        views[view] = worse_miss(views.get(view), miss)


def room_of(grid: Grid, axis: str) -> int:
    """Count the points an axis may still gain between index points."""
    return max(EXTENDED_LIMIT - len(grid.loads if axis == "load" else grid.slews), 0)


def extend_axis(grid: Grid, axis: str, insertable: dict[float, float]) -> list[tuple[Grid, float, float]]:
    """Add the middles furthest past the bound where the axis has too little room for all, and return the points
    of their new lines."""
    taken = sorted(insertable, key=lambda middle: (-insertable[middle], middle))[:room_of(grid, axis)]
    x = grid.loads if axis == "load" else grid.slews
    x.extend(taken)
    x.sort()
    others = grid.slews if axis == "load" else grid.loads
    return [point for middle in taken for point in line_points(grid, axis, middle, others)]


def flagged_centres(grid: Grid) -> list[tuple[float, float, tuple[str, str]]]:
    """Geometric centres of the cells whose predicted centre miss reaches the screen share of the arcs bound, each
    with its axes, the one whose own predicted miss is larger first.

    Bilinear interpolation misses at a cell's centre by about the sum of the misses at the middles of its slew
    and load edges, so a cell is flagged on the sum of the two second-difference predictions, even where neither
    reaches the screen alone.
    """
    slews, loads = grid.slews, grid.loads
    flagged: dict[tuple[int, int], tuple[float, tuple[str, str]]] = {}
    for states in grid.views():
        for quantity in QUANTITIES:
            table = grid.table(quantity, states)
            along_load = [predicted_ratios(loads, row, arc_bound) for row in table]
            along_slew = [predicted_ratios(slews, list(column), arc_bound) for column in zip(*table)]
            for row in range(len(slews) - 1):
                for column in range(len(loads) - 1):
                    slew_share = max(along_slew[column][row], along_slew[column + 1][row])
                    load_share = max(along_load[row][column], along_load[row + 1][column])
                    total = slew_share + load_share
                    if total < SCREEN_SHARE or total <= flagged.get((row, column), (0.0,))[0]:
                        continue
                    axes = ("slew", "load") if slew_share >= load_share else ("load", "slew")
                    flagged[(row, column)] = (total, axes)
    return [(math.sqrt(slews[row] * slews[row + 1]), math.sqrt(loads[column] * loads[column + 1]), axes)
            for (row, column), (_, axes) in sorted(flagged.items())]


def cell_record(characteriser: Characteriser, cell_name: str) -> dict:
    """Collect a cell's tables and capacitances for the writers."""
    context = characteriser.context
    grids = []
    for grid in characteriser.grids:
        if grid.cell != cell_name:
            continue
        stage = characteriser.stages[cell_name] if grid.group.timing_type == cell_logic.COMBINATIONAL else None
        record = {
            "related_pin": grid.group.related_pin,
            "output_pin": grid.group.output_pin,
            "timing_type": grid.group.timing_type,
            "timing_sense": grid.group.sense,
            "output_edge": "rise" if grid.output_rises else "fall",
            "states": [dict(state.levels) for state in grid.group.states],
            "slews": grid.slews,
            "loads": grid.loads,
            "load_offset": grid.load_offset,
            "delay": grid.table("delay"),
            "transition": grid.table("transition"),
            "worst_state": [[dict(grid.worst(slew, load)[0].levels) for load in grid.loads]
                            for slew in grid.slews],
            "transition_state": [[dict(grid.chosen(slew, load)[0].levels) for load in grid.loads]
                                 for slew in grid.slews],
            "stage_node": stage,
            "single_stage_input": characteriser.single_stage_input[cell_name],
        }
        if stage:
            record["stage_delay"] = grid.table("stage_delay")
        if grid.stage_sweep:
            record["stage_sweep"] = grid.stage_sweep

        # Write each arc's tables from the screened states it allows
        record["arcs"] = []
        for view, (arc, states) in enumerate(zip(grid.arcs, grid.views())):
            record["arcs"].append({
                "timing_sense": arc.sense, "when": arc.when, "sdf_cond": arc.sdf_cond,
                "states": [dict(state.levels) for state in arc.states],
                "delay": grid.table("delay", states), "transition": grid.table("transition", states),
                "worst_state": [[dict(grid.worst(slew, load, states)[0].levels) for load in grid.loads]
                                for slew in grid.slews],
                "transition_state": [[dict(grid.chosen(slew, load, states)[0].levels) for load in grid.loads]
                                     for slew in grid.slews],
            })

            # Name an arc of several whose table misses between index points
            miss = grid.arc_misses.get(view)
            if miss is not None and len(grid.arcs) > 1:
                record["arcs"][-1]["left_out"] = miss
        record["kept"] = [dict(state.levels) for state in grid.active]
        record["screen"] = grid.screen

        # Name a check of the arc's own model that missed; the writer leaves such an arc out
        if grid.left_out is not None:
            record["left_out"] = grid.left_out
        grids.append(record)

    # Give each shipped when group that no own arc writes its table on the shipped index
    shipped_when = []
    for grid in characteriser.when_grids:
        if grid.cell != cell_name:
            continue
        shipped_when.append({
            "related_pin": grid.group.related_pin, "output_pin": grid.group.output_pin,
            "timing_type": grid.group.timing_type, "when": grid.when,
            "output_edge": "rise" if grid.output_rises else "fall",
            "states": [dict(state.levels) for state in grid.group.states], "slews": grid.slews, "loads": grid.loads,
            "delay": grid.table("delay"), "transition": grid.table("transition"),
            "worst_state": [[dict(grid.worst(slew, load)[0].levels) for load in grid.loads] for slew in grid.slews],
        })
    return {
        "cell": cell_name,
        "corner": context.corner.name,
        "netlist": context.netlist_kind,
        "shipped_liberty": str(context.corner.liberty),
        "inputs": characteriser.inputs[cell_name],
        "functions": {name: pin.function for name, pin in context.shipped[cell_name].pins.items()
                      if pin.direction == "output"},
        "pins": characteriser.capacitances(cell_name),
        "output_pins": characteriser.output_pins.get(cell_name, {}),
        "three_state": {name: pin.three_state for name, pin in context.shipped[cell_name].pins.items()
                        if pin.direction == "output" and pin.three_state is not None},
        "grids": grids,
        "shipped_when": shipped_when,
    }


# Keys of a job's left_out entry: the arc and edge, and the point off the index where its table is probed
LEFT_OUT_KEYS = {"corner": str, "netlist": str, "cell": str, "related_pin": str, "timing_type": str,
                 "output_edge": str, "slew": float, "load": float}

# Bound of the arcs check that a probed table is set against: percent or seconds, whichever is larger
ARC_PERCENT = 5.0
ARC_SECONDS = 2e-12


def left_out_problem(entry, cells: list[str], corners: list[str]) -> str | None:
    """What makes a job's left_out entry unusable, or None."""
    if not isinstance(entry, dict):
        return "not a table"
    for key, kind in LEFT_OUT_KEYS.items():
        if key not in entry:
            return f"key {key!r} missing"
        if not isinstance(entry[key], kind) or (kind is float and not math.isfinite(entry[key])):
            return f"{key} = {entry[key]!r} is not a {'number' if kind is float else 'string'}"
    unknown = sorted(set(entry) - set(LEFT_OUT_KEYS))
    if unknown:
        return f"unknown keys {', '.join(unknown)}"
    if entry["corner"] not in corners:
        return f"corner {entry['corner']!r} is not one of {', '.join(corners)}"
    if entry["netlist"] not in NETLIST_KINDS:
        return f"netlist {entry['netlist']!r} is neither {' nor '.join(NETLIST_KINDS)}"
    if entry["output_edge"] not in ("rise", "fall"):
        return f"output_edge {entry['output_edge']!r} is neither rise nor fall"
    if entry["cell"] not in cells:
        return f"cell {entry['cell']} is not in the job"
    if not (entry["slew"] > 0 and entry["load"] > 0):
        return "slew and load must be positive"
    return None


def arc_bound(value: float) -> float:
    return max(abs(value) * ARC_PERCENT / 100.0, ARC_SECONDS)


def quantity_misses(grid, slew: float, load: float, states=None) -> list[dict]:
    """An arc's delay and transition tables at a point off the index where its states were simulated, each held
    against ngspice over the arcs check's bound, delay first.

    The delay is held against the slowest state there, the transition against the nearest transition of the
    states whose delay comes within the arcs bound of the slowest.
    """
    states = grid.active if states is None else states
    slowest = grid.worst(slew, load, states)[1]["delay"]
    found = []
    for quantity in QUANTITIES:
        table = lookup(grid.slews, grid.loads, grid.table(quantity, states), slew, load)
        if quantity == "transition":
            tied = [grid.measured[(state.levels, slew, load)] for state in states]
            tied = [figures["transition"] for figures in tied if figures["delay"] >= slowest - arc_bound(slowest)]
            simulated = min(tied, key=lambda value: abs(table - value) / arc_bound(value))
        else:
            simulated = slowest
        found.append({"check": f"{quantity} table between index points", "quantity": quantity, "slew": slew,
                      "load": load, "table": table, "simulated": simulated,
                      "error_percent": (table - simulated) / abs(simulated) * 100.0 if simulated else math.inf,
                      "ratio": abs(table - simulated) / arc_bound(simulated)})
    return found


def table_miss(grid, slew: float, load: float, states=None) -> dict:
    """An arc's larger miss of delay and transition at a point off the index; equal misses keep the delay."""
    worst = None
    for found in quantity_misses(grid, slew, load, states):
        worst = worse_miss(worst, found)
    return worst


def inherit_left_out(record: dict, plain_folder: Path) -> dict:
    """Leave out each disable arc whose second reading missed on the plain netlist of the same cell and corner.

    Only the plain netlist names the output transistor, so its second reading stands for the extracted one too.
    """
    disables = [grid for grid in record["grids"] if grid["timing_type"] == cell_logic.THREE_STATE_DISABLE]
    if not disables:
        return record
    if not (plain_folder / f"{record['cell']}.json").is_file():
        raise CharacterisationError(
            f"{record['cell']}: no plain record in {plain_folder}; characterise the plain netlist at this corner "
            f"first, because its second disable reading decides whether the disable arc is written")
    plain = read_record(plain_folder, record["cell"])
    misses = {(grid["related_pin"], grid["output_pin"], grid["timing_type"], grid["output_edge"]): grid["left_out"]
              for grid in plain["grids"]
              if "left_out" in grid and grid["timing_type"] == cell_logic.THREE_STATE_DISABLE}
    grids = []
    for grid in record["grids"]:
        miss = misses.get((grid["related_pin"], grid["output_pin"], grid["timing_type"], grid["output_edge"]))
        grids.append({**grid, "left_out": {**miss, "netlist": PLAIN}} if miss else grid)
    return {**record, "grids": grids}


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


def state_label(levels: dict) -> str:
    return " ".join(f"{pin}={level}" for pin, level in levels.items()) or "no side pins"


def screening_report(records: list[dict], corner, run: str, command: str) -> str:
    """Write the screen sets of every arc that allows more than one side state."""
    lines = [
        f"# Side-state screening at {corner.name}",
        "",
        f"Generated by `{command}` (impedance_audit/characterise.py) from characterisation run {run}. "
        "Do not edit; run the command again.",
        "",
        "Every side state of an arc is simulated at the four corners and the centre of its grid. A state whose "
        f"delay comes within {SCREEN_PERCENT:g} % of the arc's slowest at one of those points is near the slowest; "
        "the others keep only these readings. A near state whose delay and transition agree with a slower near "
        f"state of the same arcs within {MATCH_PERCENT:g} % or {MATCH_SECONDS * 1e12:g} ps, whichever is larger, "
        "at all five points is carried by that state's full grid; every other near state gets a full grid of its "
        "own. Delays are in ps, at the slew (ps) and load (fF) in each column head.",
    ]
    for record in records:
        for grid in record["grids"]:
            for screen in grid.get("screen", []):
                if len(screen["states"]) < 2:
                    continue
                arc = f"{grid['related_pin']} to {grid['output_pin']}"
                if screen["when"]:
                    arc += f" when {screen['when']}"
                heads = [f"{point['slew'] * 1e12:.4g} ps, {point['load'] * 1e15:.4g} fF" for point in screen["points"]]
                lines += ["", f"## {record['cell']} {arc}, output {grid['output_edge']}, {screen['sense']}", "",
                          "| state | " + " | ".join(heads) + " | near | full grid |",
                          "|---|" + "---|" * (len(heads) + 2)]
                carriers = screen.get("carrier") or [None] * len(screen["states"])
                for number, levels in enumerate(screen["states"]):
                    delays = [f"{point['delays'][number] * 1e12:.2f}" for point in screen["points"]]
                    carrier = carriers[number]
                    if carrier is None:
                        grid_text = "no"
                    elif carrier == levels:
                        grid_text = "own"
                    else:
                        grid_text = f"carried by {state_label(carrier)}"
                    lines.append(f"| {state_label(levels)} | " + " | ".join(delays) +
                                 f" | {'yes' if screen['kept'][number] else 'no'} | {grid_text} |")
    return "\n".join(lines) + "\n"
