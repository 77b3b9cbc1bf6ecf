"""Ceff accuracy check against ngspice with the pi load from AC moments and with the whole network."""

import csv
import json
import math
import os
import random
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import cells as cell_logic
from .. import kit as kit_module
from ..characterise import CharacterisationError, read_record
from ..liberty import read as liberty_read
from ..spice.cache import Cache, digest, ngspice_library
from ..spice.deck import SWEEP_SOURCE, Edge, network_point, node, output_current_point, ramp_of, render_harness
from ..spice.pool import Pool
from ..switchres import fit_record
from ..table import lookup_table
from . import testnets
from .acmoments import AcMomentError, AcPi, ac_pi
from .ceff import CeffError, Driver, effective_capacitance, table_driver_ceff
from .currentdriver import OutputCurrent, current_driver_ceff
from .netdeck import network_deck
from .pimodel import PiModel, PiModelError, elmore, reduce, second_moments
from .spef import Net, SpefError, read_spef, tree_of

ROOT = Path(__file__).resolve().parents[2]

# Test nets, one SPEF file a net
NETS = ROOT / "tests" / "cases" / "nets"

# Seed of the unseen points; each point's generator is seeded by this and its names
SEED = 6029

# Delay bound: percent of the ngspice figure or seconds, whichever is larger
BOUND_PERCENT = 5.0
BOUND_SECONDS = 2e-12

# Draws a point may take before an index value is missed
DRAW_LIMIT = 100

# Named case: the 2 mm Metal2 line, unscaled, into the rising output of every input of this cell
NAMED_NET = "m2_line_2mm"
NAMED_CELL = "sg13g2_nor3_2"
NAMED_EDGE = "rise"

# Relative difference under which a Liberty index value equals a record's
INDEX_MATCH = 1e-4

# Relative distance under which a drawn value counts as lying on an index value
ON_INDEX = 1e-6

# Share of T^2 by which a sink's 2 m2 - T^2 may fall below zero through rounding alone
ROUNDING = 1e-9

# Biases of the output-current sweep from 0 to the supply
BIASES = 48

# Points between progress lines of the prediction
PROGRESS = 50

# Wire length that impedance-audit nets writes into each SPEF header
LENGTH_COMMENT = re.compile(r"^Net (\S+): ([0-9.eE+-]+) um,")

# Elements of the pi load in the reference harness, and its far node
PI_NEAR = "c_pi_near"
PI_RESISTOR = "r_pi"
PI_FAR = "c_pi_far"
PI_FAR_NODE = "pi_far"

# Significant digits of every printed time and capacitance; Ceff settles to 0.1 %, which leaves three
DIGITS = 3


class CheckError(RuntimeError):
    """An input of the Ceff check is missing or unusable, or a point cannot be computed."""


@dataclass(frozen=True)
class Arc:
    """One combinational arc and output edge of a built cell, with its tables and its switch resistance.

    worst_state holds the slowest side state at every point of the own table's index. output_capacitance is
    the output pin's own Liberty capacitance for the edge, 0 where the pin has none.
    """
    cell: str
    related_pin: str
    output_pin: str
    output_edge: str
    own: liberty_read.Timing
    shipped: liberty_read.Timing
    worst_state: tuple[tuple[tuple[tuple[str, int], ...], ...], ...]
    function: cell_logic.Expression
    switch_slews: tuple[float, ...]
    switch_resistances: tuple[float, ...]
    output_capacitance: float
    inputs: tuple[str, ...]

    @property
    def name(self) -> str:
        return f"{self.cell} {self.related_pin}-{self.output_pin}/{self.output_edge}"

    @property
    def rises(self) -> bool:
        return self.output_edge == "rise"

    @property
    def slews(self) -> tuple[float, ...]:
        return axis_of(self.own.tables[f"cell_{self.output_edge}"], liberty_read.TRANSITION_VARIABLES)

    @property
    def loads(self) -> tuple[float, ...]:
        return axis_of(self.own.tables[f"cell_{self.output_edge}"], liberty_read.CAPACITANCE_VARIABLES)

    def resistance(self, slew: float) -> float:
        """Switch resistance at an input slew, linear between the index slews of the fit."""
        return float(np.interp(slew, self.switch_slews, self.switch_resistances))

    def state(self, slew: float, load: float) -> tuple[tuple[str, int], ...]:
        """The slowest side state at the index point nearest in the logarithm of slew and load."""
        return self.worst_state[nearest(self.slews, slew)][nearest(self.loads, load)]

    def input_rises(self, levels: tuple[tuple[str, int], ...]) -> bool:
        """Whether the related pin rises for this output edge under a side state."""
        low = self.function.evaluate({**dict(levels), self.related_pin: 0})
        high = self.function.evaluate({**dict(levels), self.related_pin: 1})
        if low == high:
            raise CheckError(f"{self.name}: the output does not follow {self.related_pin} at "
                             f"{dict(levels)}")
        return self.rises if high else not self.rises


@dataclass(frozen=True)
class Draw:
    """One point: an arc driving a net scaled by one length factor, at an input slew; load is C1 + C2.

    length is the scaled wire length in microns, which the report prints.
    """
    arc: Arc
    net: Net
    slew: float
    load: float
    scale: float
    named: bool = False
    length: float = 0.0

    @property
    def label(self) -> str:
        return (f"{self.net.name} on {self.arc.name} at {self.slew * 1e12:.4g} ps, {self.load * 1e15:.4g} fF "
                f"(scale {self.scale:.4g})")


@dataclass(frozen=True)
class Prediction:
    """The method's figures at one point, in seconds, farads and ohms; sinks in the tree's order.

    ceff, delay and driver_slew come from the output-current driver, whose fitted own capacitance, ramp and
    worst fit residual are kept. The switch-resistance driver and the table driver are reported beside it.
    """
    pi: PiModel
    ceff: float
    delay: float
    slew_at_ceff: float
    driver_slew: float
    own_capacitance: float
    ramp: float
    residual: float
    switch: Driver
    switch_ceff: float
    switch_delay: float
    shipped_delay: float
    shipped_slew: float
    table_ceff: float | None
    table_delay: float | None
    table_failure: str | None
    sinks: tuple[str, ...]
    sink_delays: tuple[float, ...]
    sink_slews: tuple[float, ...]


@dataclass(frozen=True)
class Measured:
    """A direct ngspice run: driver output and each sink, timed from the input's threshold."""
    delay: float
    slew: float
    sink_delays: tuple[float, ...]
    sink_slews: tuple[float, ...]


@dataclass(frozen=True)
class Outcome:
    """A point's prediction and its two direct runs.

    loaded is ngspice with the pi that the AC moments of the whole network give, the Ceff check's reference.
    network is ngspice with the whole network, which times the sinks, judges the named case and shows how far
    the pi reduction moves the driver delay.
    """
    draw: Draw
    predicted: Prediction
    reference: AcPi
    loaded: Measured
    network: Measured

    @property
    def delay_ratio(self) -> float:
        return error_ratio(self.predicted.delay, self.loaded.delay)

    @property
    def network_delay_ratio(self) -> float:
        return error_ratio(self.predicted.delay, self.network.delay)

    @property
    def reduction_ratio(self) -> float:
        return error_ratio(self.loaded.delay, self.network.delay)

    @property
    def switch_delay_ratio(self) -> float:
        return error_ratio(self.predicted.switch_delay, self.loaded.delay)

    @property
    def table_delay_ratio(self) -> float | None:
        if self.predicted.table_delay is None:
            return None
        return error_ratio(self.predicted.table_delay, self.loaded.delay)

    @property
    def slew_ratio(self) -> float:
        return error_ratio(self.predicted.driver_slew, self.loaded.slew)

    @property
    def sink_delay_ratio(self) -> float:
        return max(error_ratio(predicted, measured) for predicted, measured
                   in zip(self.predicted.sink_delays, self.network.sink_delays))

    @property
    def sink_slew_ratio(self) -> float:
        return max(error_ratio(predicted, measured) for predicted, measured
                   in zip(self.predicted.sink_slews, self.network.sink_slews))


def axis_of(table: liberty_read.Table, variables: frozenset) -> tuple[float, ...]:
    """The index of a two-axis table along the axis whose variable is one of the given."""
    for variable, index in zip(table.variables, (table.index_1, table.index_2)):
        if variable in variables:
            return tuple(index)
    raise CheckError(f"table {table.template} has no axis of {', '.join(sorted(variables))}")


def nearest(index: tuple[float, ...], value: float) -> int:
    """Position of the index value nearest in the logarithm."""
    return min(range(len(index)), key=lambda position: abs(math.log(index[position] / value)))


def bound(reference: float) -> float:
    """Allowed error: BOUND_PERCENT of the reference or BOUND_SECONDS, whichever is larger."""
    return max(abs(reference) * BOUND_PERCENT / 100.0, BOUND_SECONDS)


def error_ratio(predicted: float, reference: float) -> float:
    """The error over its bound; at most 1 passes."""
    return abs(predicted - reference) / bound(reference)


def percent(predicted: float, reference: float) -> float:
    """Signed error in percent of the reference."""
    if reference == 0:
        raise CheckError(f"reference of {predicted:.4g} s is zero, so no percentage exists")
    return 100.0 * (predicted - reference) / abs(reference)


def worst(outcomes: list[Outcome], figure) -> Outcome:
    """The outcome with the largest figure; the first of equal ones stands."""
    if not outcomes:
        raise CheckError("no point to judge")
    chosen = outcomes[0]
    for outcome in outcomes[1:]:
        if figure(outcome) > figure(chosen):
            chosen = outcome
    return chosen


def on_index(value: float, index: tuple[float, ...]) -> bool:
    return any(math.isclose(value, point, rel_tol=ON_INDEX) for point in index)


def draw_unseen(generator: random.Random, index: tuple[float, ...], least: float = 0.0) -> float:
    """Draw uniformly in the logarithm inside the index, above least, on no index value."""
    low, high = max(index[0], least), index[-1]
    if not low < high:
        raise CheckError(f"nothing to draw: the lower end {low:.4g} is not below the index's last value "
                         f"{high:.4g}")
    for _ in range(DRAW_LIMIT):
        value = math.exp(generator.uniform(math.log(low), math.log(high)))
        if low < value < high and not on_index(value, index):
            return value
    raise CheckError(f"{DRAW_LIMIT} draws between {low:.4g} and {high:.4g} all fell on an index value or an end")


def generator_of(*names: str) -> random.Random:
    """A generator seeded by SEED and the point's names, so that no point's draw depends on another's."""
    return random.Random("/".join([str(SEED), *names]))


def wire_capacitance(net: Net) -> float:
    """The net's own capacitance, grounded and coupling, without sink pins."""
    return sum(value for _, value in net.grounded) + sum(value for _, _, value in net.coupled)


def scaled(net: Net, factor: float) -> Net:
    """The net with every resistance and capacitance scaled by one length factor."""
    return Net(net.name, net.total * factor, list(net.connections),
               [(node, value * factor) for node, value in net.grounded],
               [(node, other, value * factor) for node, other, value in net.coupled],
               [(node, other, value * factor) for node, other, value in net.resistors])


def scale_for(net: Net, load: float, fixed: float) -> float:
    """The length factor that puts the wire plus the fixed pin capacitance at the load."""
    wire = wire_capacitance(net)
    if not wire > 0:
        raise CheckError(f"net {net.name} has no wire capacitance to scale")
    if not load > fixed:
        raise CheckError(f"net {net.name}: load {load * 1e15:.4g} fF does not exceed its pins' "
                         f"{fixed * 1e15:.4g} fF")
    return (load - fixed) / wire


def read_nets(folder: Path) -> dict[str, Net]:
    """Every test net, one a SPEF file named as its net; the named net must be there."""
    return {name: net for name, (net, _) in read_net_lengths(folder).items()}


def read_net_lengths(folder: Path) -> dict[str, tuple[Net, float]]:
    """Every test net with its wire length in microns from the header that impedance-audit nets writes."""
    paths = sorted(folder.glob("*.spef"))
    if not (folder / f"{NAMED_NET}.spef").is_file():
        raise CheckError(f"{folder / NAMED_NET}.spef missing: the named case needs it")
    nets = {}
    for path in paths:
        spef = read_spef(path)
        if [net.name for net in spef.nets] != [path.stem]:
            raise CheckError(f"{path}: holds nets {[net.name for net in spef.nets]}, not the one net {path.stem}")
        lengths = [float(match.group(2)) for match in map(LENGTH_COMMENT.match, spef.comments)
                   if match and match.group(1) == path.stem]
        if len(lengths) != 1 or not lengths[0] > 0:
            raise CheckError(f"{path}: the header gives no wire length of {path.stem}; write the net again with "
                             f"impedance-audit nets")
        nets[path.stem] = (spef.nets[0], lengths[0])
    return nets


def read_records(folder: Path, cells: list[str]) -> list[dict]:
    """The characterised record of every cell, failing on the first one missing."""
    try:
        return [read_record(folder, cell) for cell in cells]
    except CharacterisationError as error:
        raise CheckError(str(error)) from error


def timing_of(cell: liberty_read.Cell, related_pin: str, output_pin: str, source: Path) -> liberty_read.Timing:
    """The combinational arc without `when`, which carries the slowest side state."""
    pin = cell.pins.get(output_pin)
    found = [timing for timing in (pin.timings if pin else ())
             if timing.related_pin == related_pin and timing.when is None
             and timing.timing_type == cell_logic.COMBINATIONAL]
    if len(found) != 1:
        raise CheckError(f"{source}: {cell.name} has {len(found)} combinational arcs {related_pin}-{output_pin} "
                         f"without when, not one")
    return found[0]


def same_index(first, second) -> bool:
    return len(first) == len(second) and all(
        abs(one - other) <= INDEX_MATCH * max(abs(one), abs(other)) for one, other in zip(first, second))


def arcs_of(records: list[dict], own: dict[str, liberty_read.Cell], shipped: dict[str, liberty_read.Cell],
            own_path: Path, shipped_path: Path) -> list[Arc]:
    """Every combinational arc and output edge of the records, with the own and shipped tables."""
    arcs = []
    for record in records:
        cell = record["cell"]
        fits = {(item.related_pin, item.output_pin, item.output_edge): item for item in fit_record(record)}
        for grid in record["grids"]:
            if grid["timing_type"] != cell_logic.COMBINATIONAL:
                continue
            related, output, edge = grid["related_pin"], grid["output_pin"], grid["output_edge"]
            name = f"{cell} {related}-{output}/{edge}"
            own_timing = timing_of(own[cell], related, output, own_path)
            shipped_timing = timing_of(shipped[cell], related, output, shipped_path)

            # Check that the own Liberty was written from these records
            table = own_timing.tables[f"cell_{edge}"]
            slews = axis_of(table, liberty_read.TRANSITION_VARIABLES)
            loads = axis_of(table, liberty_read.CAPACITANCE_VARIABLES)
            if not (same_index(slews, grid["slews"]) and same_index(loads, grid["loads"])):
                raise CheckError(f"{own_path}: the index of {name} differs from the characterised record; "
                                 f"write the Liberty again")

            # Take the slowest states of the arc without when
            plain = [arc for arc in grid["arcs"] if arc["when"] is None]
            if len(plain) != 1:
                raise CheckError(f"record of {cell}: {name} has {len(plain)} arcs without when, not one")
            states = tuple(tuple(tuple(sorted(levels.items())) for levels in row)
                           for row in plain[0]["worst_state"])

            # Take R at every index slew of the switch-resistance fit
            fit = fits.get((related, output, edge))
            if fit is None:
                raise CheckError(f"record of {cell}: no switch-resistance fit of {name}")
            rows = sorted(fit.slew_rows)

            # Give a three-state output its own capacitance for the edge
            pin = own[cell].pins[output]
            capacitance = getattr(pin, f"{edge}_capacitance")
            if capacitance is None:
                capacitance = pin.capacitance or 0.0
            arcs.append(Arc(cell, related, output, edge, own_timing, shipped_timing, states,
                            cell_logic.parse_function(record["functions"][output]),
                            tuple(row[0] for row in rows), tuple(row[1] for row in rows), capacitance,
                            tuple(record["inputs"])))
    if not arcs:
        raise CheckError("the records hold no combinational arc")
    return arcs


def draw_points(arcs: list[Arc], nets: dict[str, tuple[Net, float]], own_path: Path) -> list[Draw]:
    """One unseen point for each arc, edge and net, then the named case on each input of its cell.

    nets maps each net's name to the net and its wire length in microns.
    """
    draws = []
    for arc in arcs:
        for name, (net, length) in nets.items():
            pins = sum(testnets.sink_capacitance(net, arc.output_edge, own_path).values())
            generator = generator_of(arc.cell, arc.related_pin, arc.output_pin, arc.output_edge, name)
            slew = draw_unseen(generator, arc.slews)
            load = draw_unseen(generator, arc.loads, pins + arc.output_capacitance)
            scale = scale_for(net, load, pins + arc.output_capacitance)
            draws.append(Draw(arc, net, slew, load, scale, length=length * scale))

    # Add the named case unscaled, with a slew of its own
    named = [arc for arc in arcs if arc.cell == NAMED_CELL and arc.output_edge == NAMED_EDGE]
    if not named:
        raise CheckError(f"the records hold no {NAMED_EDGE} arc of {NAMED_CELL} for the named case")
    if NAMED_NET not in nets:
        raise CheckError(f"the nets hold no {NAMED_NET} for the named case")
    net, length = nets[NAMED_NET]
    for arc in named:
        pins = sum(testnets.sink_capacitance(net, arc.output_edge, own_path).values())
        load = wire_capacitance(net) + pins + arc.output_capacitance
        if not arc.loads[0] < load < arc.loads[-1] or on_index(load, arc.loads):
            raise CheckError(f"named case {NAMED_NET} on {arc.name}: load {load * 1e15:.4g} fF is no unseen "
                             f"point of the index")
        slew = draw_unseen(generator_of("named", arc.cell, arc.related_pin, arc.output_edge), arc.slews)
        draws.append(Draw(arc, net, slew, load, 1.0, named=True, length=length))
    return draws


def swing_levels(thresholds, rises: bool) -> tuple[float, tuple[float, float]]:
    """Delay and slew thresholds of an output edge as shares of its swing."""
    if rises:
        return thresholds.output_rise, (thresholds.slew_lower_rise, thresholds.slew_upper_rise)
    return 1.0 - thresholds.output_fall, (1.0 - thresholds.slew_upper_fall, 1.0 - thresholds.slew_lower_fall)


def predict(draw: Draw, thresholds, vdd: float, own_path: Path, output: OutputCurrent) -> Prediction:
    """Ceff, the looked-up driver delay and slew, the driver slew into the pi and each sink's figures.

    The pi model comes from the tree with the own Liberty's sink pins for the edge; a three-state output's
    own capacitance is added to C1. The judged Ceff drives the pi with the arc's output current, switched on by
    a ramp that is fitted to the own tables around each Ceff. Each sink k takes delay d + T(k) and slew
    sqrt(s^2 + (f sigma(k))^2), where d is the driver delay looked up at Ceff, s the driver slew into the pi,
    T(k) the Elmore delay, sigma(k)^2 = 2 m2(k) - T(k)^2 the variance of the tree's impulse response at k (m2
    the second moment) and f = ln((1 - a) / (1 - b)) / derate, the slew of a single pole of unit time
    constant between the lower and upper slew thresholds a and b as shares of the swing.
    """
    arc = draw.arc
    edge = arc.output_edge
    try:
        # Reduce the scaled tree, the pins and a three-state output's own capacitance
        net = scaled(draw.net, draw.scale)
        tree = tree_of(net, testnets.sink_capacitance(net, edge, own_path))
        wire = reduce(tree)
        pi = PiModel(wire.c1 + arc.output_capacitance, wire.r, wire.c2)
        threshold, slew_levels = swing_levels(thresholds, arc.rises)

        # Look up the own tables at a load
        def own_at(load: float) -> tuple[float, float]:
            return (lookup_table(arc.own.tables[f"cell_{edge}"], draw.slew, load),
                    lookup_table(arc.own.tables[f"{edge}_transition"], draw.slew, load))

        # Drive the pi with the output current, its ramp leaning on the input's
        levels = arc.state(draw.slew, draw.load)
        ramp = ramp_of(draw.slew, arc.input_rises(levels), thresholds, vdd)[0]
        result = current_driver_ceff(pi, output, own_at, arc.loads, ramp, threshold, slew_levels,
                                     thresholds.slew_derate, net=net.name)
        delay, slew_at_ceff = own_at(result.capacitance)
        shipped_delay = lookup_table(arc.shipped.tables[f"cell_{edge}"], draw.slew, result.capacitance)
        shipped_slew = lookup_table(arc.shipped.tables[f"{edge}_transition"], draw.slew, result.capacitance)

        # Drive it with R at this slew behind the input's full ramp
        switch = Driver(arc.resistance(draw.slew), ramp)
        switched = effective_capacitance(switch, pi, threshold, slew_levels, thresholds.slew_derate, net=net.name)

        # Keep a table driver that does not settle as a reported failure, since it is not the judged method
        try:
            table = table_driver_ceff(pi, own_at, threshold, slew_levels, thresholds.slew_derate, net=net.name)
            table_ceff, table_delay, table_failure = table.capacitance, own_at(table.capacitance)[0], None
        except CeffError as error:
            table_ceff, table_delay, table_failure = None, None, str(error)

        # Add the wire to each sink
        lower, upper = slew_levels
        factor = math.log((1 - lower) / (1 - upper)) / thresholds.slew_derate
        delays, moments = elmore(tree), second_moments(tree)
        spreads = []
        for sink in tree.sinks:
            variance = 2 * moments[sink] - delays[sink] ** 2
            if variance < -ROUNDING * delays[sink] ** 2:
                raise CheckError(f"{draw.label}: sink {sink} has a negative spread, 2 m2 - T^2 = {variance:.4g} s^2")
            spreads.append(math.sqrt(max(variance, 0.0)))
    except (CeffError, PiModelError, SpefError, testnets.NetsError, ValueError) as error:
        raise CheckError(f"{draw.label}: {error}") from error
    return Prediction(pi, result.capacitance, delay, slew_at_ceff, result.slew, result.driver.capacitance,
                      result.driver.ramp, result.residual, switch, switched.capacitance,
                      own_at(switched.capacitance)[0], shipped_delay, shipped_slew, table_ceff, table_delay,
                      table_failure, tuple(tree.sinks), tuple(delay + delays[sink] for sink in tree.sinks),
                      tuple(math.hypot(result.slew, factor * spread) for spread in spreads))


def elements_of(lines: tuple[str, ...]) -> list[tuple[str, float]]:
    """Name and value of every element line of a network deck."""
    return [(words[0], float(words[3])) for words in (line.split() for line in lines if not line.startswith("*"))]


@dataclass
class Simulator:
    """What the direct runs need: the kit, the corner, the thresholds and the netlists' folder."""
    kit: object
    corner: object
    thresholds: object
    build: Path
    environment: dict
    ngspice: Path
    own_path: Path

    def harness(self, arc: Arc, net: Net):
        """The cell's harness with the net, unscaled and with rising sink pins, on its output."""
        netlist = cell_logic.prepare_netlist(self.kit.stdcell_spice, arc.cell, self.build / "netlists")
        ports = cell_logic.subckt_ports(netlist.read_text(), arc.cell)
        pins = testnets.sink_capacitance(net, "rise", self.own_path)
        deck = network_deck(net, pins, arc.output_pin.lower())
        return render_harness(arc.cell, self.corner, netlist, ports, list(arc.inputs), arc.output_pin, self.kit,
                              self.environment, self.ngspice, variant=f"network_{net.name}",
                              network=deck.text), deck

    def current_point(self, draw: Draw, harnesses: dict):
        """The DC sweep of the output under the draw's side state, with the related pin at its final level."""
        arc = draw.arc
        key = (arc.cell, arc.output_pin)
        if key not in harnesses:
            netlist = cell_logic.prepare_netlist(self.kit.stdcell_spice, arc.cell, self.build / "netlists")
            ports = cell_logic.subckt_ports(netlist.read_text(), arc.cell)
            harnesses[key] = render_harness(
                arc.cell, self.corner, netlist, ports, list(arc.inputs), arc.output_pin, self.kit, self.environment,
                self.ngspice, variant=f"output_current_{arc.output_pin.lower()}",
                network=f"{SWEEP_SOURCE} {node(arc.output_pin)} 0 0")
        harness = harnesses[key]
        levels = arc.state(draw.slew, draw.load)
        return harness, output_current_point(harness, arc.related_pin, int(arc.input_rises(levels)), levels,
                                             self.corner.vdd, BIASES)

    def pi_harness(self, arc: Arc):
        """The cell's harness with a pi load of placeholder values on its output."""
        netlist = cell_logic.prepare_netlist(self.kit.stdcell_spice, arc.cell, self.build / "netlists")
        ports = cell_logic.subckt_ports(netlist.read_text(), arc.cell)
        output = node(arc.output_pin)
        lines = (f"{PI_NEAR} {output} 0 1e-15", f"{PI_RESISTOR} {output} {PI_FAR_NODE} 1",
                 f"{PI_FAR} {PI_FAR_NODE} 0 1e-15")
        return render_harness(arc.cell, self.corner, netlist, ports, list(arc.inputs), arc.output_pin, self.kit,
                              self.environment, self.ngspice, variant=f"pi_{arc.output_pin.lower()}",
                              network="\n".join(lines))

    def edge(self, draw: Draw, near: float, wire: float) -> Edge:
        """The draw's edge, its window sized from the tables at the load and at the near capacitance.

        wire is the load's longest time constant behind its resistance, so that no pi model of the project
        sizes a direct run.
        """
        arc = draw.arc
        edge_name = arc.output_edge
        try:
            delay = lookup_table(arc.own.tables[f"cell_{edge_name}"], draw.slew, draw.load)
            slew = lookup_table(arc.own.tables[f"{edge_name}_transition"], draw.slew, draw.load)
            fastest = lookup_table(arc.own.tables[f"{edge_name}_transition"], draw.slew,
                                   max(near + arc.output_capacitance, arc.loads[0]))
        except ValueError as error:
            raise CheckError(f"{draw.label}: {error}") from error
        levels = arc.state(draw.slew, draw.load)
        return Edge(arc.related_pin, arc.output_pin, arc.input_rises(levels), arc.rises, levels, draw.slew,
                    draw.load, None, max(delay + slew + 2 * wire, 1e-12), max(fastest, 1e-12))

    def point(self, draw: Draw, harnesses: dict):
        """The whole-network run of a draw: the scaled network, the slowest side state nearest, the same ramp.

        Returns the harness, the point and the sinks in the order of the point's sink measures.
        """
        arc = draw.arc
        key = (arc.cell, draw.net.name)
        if key not in harnesses:
            harnesses[key] = self.harness(arc, draw.net)
        harness, base = harnesses[key]
        net = scaled(draw.net, draw.scale)
        pins = testnets.sink_capacitance(net, arc.output_edge, self.own_path)
        deck = network_deck(net, pins, arc.output_pin.lower())
        elements = elements_of(deck.lines)
        if [name for name, _ in elements] != [name for name, _ in elements_of(base.lines)]:
            raise CheckError(f"{draw.label}: the scaled network has other elements than the harness")

        # Size the window from the tables and the tree alone
        tree = tree_of(net, pins)
        try:
            wire = max(elmore(tree).values())
        except PiModelError as error:
            raise CheckError(f"{draw.label}: {error}") from error
        edge = self.edge(draw, tree.capacitance[tree.root], wire)
        point = network_point(harness, edge, elements, [deck.probes[sink] for sink in tree.sinks],
                              self.thresholds, self.corner.vdd)
        return harness, point, tuple(tree.sinks)

    def pi_point(self, draw: Draw, reference: AcPi, harnesses: dict):
        """The reference run of a draw: the pi from the AC moments on the output, the same state and ramp."""
        arc = draw.arc
        key = (arc.cell, "pi", arc.output_pin)
        if key not in harnesses:
            harnesses[key] = self.pi_harness(arc)
        harness = harnesses[key]
        elements = [(PI_NEAR, reference.near), (PI_RESISTOR, reference.resistance), (PI_FAR, reference.far)]
        edge = self.edge(draw, reference.near, reference.resistance * reference.far)
        return harness, network_point(harness, edge, elements, [], self.thresholds, self.corner.vdd)


def output_current_of(draw: Draw, measures: dict, vdd: float) -> OutputCurrent:
    """The output current of a DC sweep from its measures i_0 to i_BIASES."""
    currents = []
    for index in range(BIASES + 1):
        value = measures.get(f"i_{index}")
        if value is None or not math.isfinite(value):
            raise CheckError(f"{draw.label}: output-current measure i_{index} is {value!r}")
        currents.append(value)
    try:
        return OutputCurrent.from_sweep([vdd * index / BIASES for index in range(BIASES + 1)], currents, vdd,
                                        draw.arc.rises)
    except CeffError as error:
        raise CheckError(f"{draw.label}: {error}") from error


def measured_of(draw: Draw, measures: dict, sinks: int, derate: float) -> Measured:
    """Turn the crossing times of a direct run into delays and slews."""
    def value(name: str) -> float:
        figure = measures.get(name)
        if figure is None or not math.isfinite(figure):
            raise CheckError(f"{draw.label}: ngspice measure {name} is {figure!r}")
        return figure

    start = value("t_input")
    slews = [(value(f"{prefix}_second") - value(f"{prefix}_first")) / derate
             for prefix in ["t", *(f"t_sink{number}" for number in range(1, sinks + 1))]]
    if not all(slew > 0 for slew in slews):
        raise CheckError(f"{draw.label}: ngspice slews {slews} are not all positive")
    return Measured(value("t_output") - start, slews[0],
                    tuple(value(f"t_sink{number}") - start for number in range(1, sinks + 1)), tuple(slews[1:]))


@dataclass(frozen=True)
class Summary:
    """The signoff figures and the outcomes that set them."""
    worst_delay: Outcome
    worst_named: Outcome
    worst_switch_delay: Outcome
    worst_table_delay: Outcome
    worst_reduction: Outcome
    figures: dict[str, float]


def summarise(outcomes: list[Outcome]) -> Summary:
    """The worst error of each kind as a ratio to its bound and in percent.

    The drawn points are judged against the pi from the AC moments, the named case against the whole network.
    Slews, sinks and the pi's reduction error are given over every point and judge nothing.
    """
    drawn = [outcome for outcome in outcomes if not outcome.draw.named]
    named = [outcome for outcome in outcomes if outcome.draw.named]
    if not drawn:
        raise CheckError("no drawn point to judge")
    if not named:
        raise CheckError(f"no point of the named case, {NAMED_NET} into {NAMED_CELL}")

    def largest_percent(pairs) -> float:
        return max(abs(percent(predicted, measured)) for predicted, measured in pairs)

    sink_delays = [(p, m) for outcome in outcomes
                   for p, m in zip(outcome.predicted.sink_delays, outcome.network.sink_delays)]
    sink_slews = [(p, m) for outcome in outcomes
                  for p, m in zip(outcome.predicted.sink_slews, outcome.network.sink_slews)]
    worst_delay = worst(drawn, lambda outcome: outcome.delay_ratio)
    worst_named = worst(named, lambda outcome: outcome.network_delay_ratio)
    worst_switch = worst(drawn, lambda outcome: outcome.switch_delay_ratio)
    worst_reduction = worst(outcomes, lambda outcome: outcome.reduction_ratio)

    # Judge the table driver where it settles, and count where it does not
    settled = [outcome for outcome in drawn if outcome.predicted.table_delay is not None]
    if not settled:
        raise CheckError("the table driver settles at no drawn point")
    worst_table = worst(settled, lambda outcome: outcome.table_delay_ratio)
    figures = {
        "worst_delay_ratio": worst_delay.delay_ratio,
        "named_worst_delay_ratio": worst_named.network_delay_ratio,
        "points": len(drawn),
        "named_points": len(named),
        "worst_delay_error_pct": largest_percent((o.predicted.delay, o.loaded.delay) for o in drawn),
        "named_worst_delay_error_pct": largest_percent((o.predicted.delay, o.network.delay) for o in named),
        "worst_whole_network_delay_ratio": worst(outcomes, lambda o: o.network_delay_ratio).network_delay_ratio,
        "reduction_points_past_bound": sum(outcome.reduction_ratio > 1 for outcome in outcomes),
        "worst_reduction_ratio": worst_reduction.reduction_ratio,
        "worst_reduction_error_pct": largest_percent((o.loaded.delay, o.network.delay) for o in outcomes),
        "worst_fit_residual_pct": 100 * max(o.predicted.residual for o in outcomes),
        "worst_driver_slew_ratio": worst(outcomes, lambda outcome: outcome.slew_ratio).slew_ratio,
        "worst_driver_slew_error_pct": largest_percent((o.predicted.driver_slew, o.loaded.slew) for o in outcomes),
        "worst_sink_delay_ratio": worst(outcomes, lambda outcome: outcome.sink_delay_ratio).sink_delay_ratio,
        "worst_sink_delay_error_pct": largest_percent(sink_delays),
        "worst_sink_slew_ratio": worst(outcomes, lambda outcome: outcome.sink_slew_ratio).sink_slew_ratio,
        "worst_sink_slew_error_pct": largest_percent(sink_slews),
        "switch_driver_worst_delay_ratio": worst_switch.switch_delay_ratio,
        "switch_driver_worst_delay_error_pct": largest_percent((o.predicted.switch_delay, o.loaded.delay)
                                                               for o in drawn),
        "table_driver_worst_delay_ratio": worst_table.table_delay_ratio,
        "table_driver_worst_delay_error_pct": largest_percent((o.predicted.table_delay, o.loaded.delay)
                                                              for o in settled),
        "table_driver_unsettled_points": len(drawn) - len(settled),
    }
    return Summary(worst_delay, worst_named, worst_switch, worst_table, worst_reduction, figures)


def significant(value: float, digits: int = DIGITS) -> str:
    """A value rounded to DIGITS significant digits and written without an exponent."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    return f"{round(value, places):.{max(places, 0)}f}"


def femto(value: float) -> str:
    return significant(value * 1e15)


def pico(value: float) -> str:
    return significant(value * 1e12)


def ohms(value: float) -> str:
    return significant(value)


def signed(predicted: float, measured: float) -> str:
    return f"{percent(predicted, measured):+.1f}"


def figure_text(value) -> str:
    """A summary figure: a count as it is, a ratio or percentage to DIGITS significant digits."""
    return str(value) if isinstance(value, int) else significant(value)


def table_columns(outcome: Outcome) -> str:
    """Ceff and delay error of the table driver, or a note where it did not settle."""
    predicted = outcome.predicted
    if predicted.table_delay is None:
        return "did not settle | "
    return f"{femto(predicted.table_ceff)} | {signed(predicted.table_delay, outcome.loaded.delay)}"


def worst_sink(outcome: Outcome, quantity: str) -> str:
    """The largest sink error of a point in percent, with its sign."""
    pairs = list(zip(getattr(outcome.predicted, f"sink_{quantity}s"), getattr(outcome.network, f"sink_{quantity}s")))
    predicted, measured = max(pairs, key=lambda pair: abs(percent(*pair)))
    return signed(predicted, measured)


POINT_HEADER = ("| net | cell | arc | edge | slew (ps) | load (fF) | wire (um) | C1 (fF) | R (ohm) | C2 (fF) "
                "| own C (fF) | Ceff (fF) | delay (ps) | pi ngspice (ps) | error (%) | ratio | whole ngspice (ps) "
                "| reduction (%) | slew at Ceff (ps) | driver slew (ps) | pi ngspice (ps) | error (%) "
                "| sink delay error (%) | sink slew error (%) | switch Ceff (fF) | error (%) | table Ceff (fF) "
                "| error (%) | shipped delay (ps) | shipped slew (ps) |")
POINT_COLUMNS = POINT_HEADER.count("|") - 1


def point_row(outcome: Outcome) -> str:
    """One point of the report."""
    draw, predicted, loaded, network = outcome.draw, outcome.predicted, outcome.loaded, outcome.network
    net = f"{draw.net.name} (named)" if draw.named else draw.net.name
    return (f"| {net} | {draw.arc.cell} | {draw.arc.related_pin}-{draw.arc.output_pin} | {draw.arc.output_edge} | "
            f"{pico(draw.slew)} | {femto(draw.load)} | {significant(draw.length)} | {femto(predicted.pi.c1)} | "
            f"{ohms(predicted.pi.r)} | {femto(predicted.pi.c2)} | {femto(predicted.own_capacitance)} | "
            f"{femto(predicted.ceff)} | {pico(predicted.delay)} | {pico(loaded.delay)} | "
            f"{signed(predicted.delay, loaded.delay)} | {outcome.delay_ratio:.2f} | {pico(network.delay)} | "
            f"{signed(loaded.delay, network.delay)} | {pico(predicted.slew_at_ceff)} | "
            f"{pico(predicted.driver_slew)} | {pico(loaded.slew)} | {signed(predicted.driver_slew, loaded.slew)} | "
            f"{worst_sink(outcome, 'delay')} | {worst_sink(outcome, 'slew')} | {femto(predicted.switch_ceff)} | "
            f"{signed(predicted.switch_delay, loaded.delay)} | {table_columns(outcome)} | "
            f"{pico(predicted.shipped_delay)} | {pico(predicted.shipped_slew)} |")


def ranked(outcomes: list[Outcome], figure=lambda outcome: outcome.delay_ratio) -> list[Outcome]:
    """Worst figure first; equal ones by net, arc and the named flag."""
    return sorted(outcomes, key=lambda outcome: (-figure(outcome), outcome.draw.net.name, outcome.draw.arc.name,
                                                 outcome.draw.named))


def reduction_rows(outcomes: list[Outcome]) -> list[str]:
    """The pi's worst reduction error on each arc and edge, with the count of its points past the bound."""
    by_arc: dict[str, list[Outcome]] = {}
    for outcome in outcomes:
        by_arc.setdefault(outcome.draw.arc.name, []).append(outcome)
    rows = []
    for name, group in by_arc.items():
        chosen = worst(group, lambda outcome: outcome.reduction_ratio)
        past = sum(outcome.reduction_ratio > 1 for outcome in group)
        draw = chosen.draw
        rows.append((chosen.reduction_ratio, name,
                     f"| {draw.arc.cell} | {draw.arc.related_pin}-{draw.arc.output_pin} | {draw.arc.output_edge} | "
                     f"{len(group)} | {past} | {draw.net.name}{' (named)' if draw.named else ''} | "
                     f"{pico(draw.slew)} | {femto(draw.load)} | {significant(draw.length)} | "
                     f"{pico(chosen.loaded.delay)} | {pico(chosen.network.delay)} | "
                     f"{signed(chosen.loaded.delay, chosen.network.delay)} | {chosen.reduction_ratio:.2f} |"))
    return [row for _, _, row in sorted(rows, key=lambda row: (-row[0], row[1]))]


def report(outcomes: list[Outcome], summary: Summary, corner, run: str, command: str) -> str:
    """The committed Markdown report: figures, the named case, the pi's reduction error, then every point."""
    lines = [
        f"# Effective capacitance against ngspice at {corner.name}",
        "",
        f"Generated by `{command}` (impedance_audit/interconnect/check.py) from characterisation run {run}: "
        f"ngspice on the kit's transistor netlists, {corner.section}, {corner.vdd:g} V, {corner.temperature:g} C. "
        "Do not edit; run the command again.",
        "",
        "Each point drives one test net from one combinational arc and output edge of the own Liberty, at an "
        "input slew and a net size drawn with a fixed seed, uniformly in the logarithm inside the arc's index "
        "and on no index value. The net is scaled by one length factor so that C1 + C2 is the drawn load, sink "
        "pins included. The driver is the arc's output current from a DC sweep in ngspice, with the related pin "
        "at its final level and the side state held, switched on by a linear ramp. The ramp, its start and the "
        "output's own capacitance (own C) are fitted to the own Liberty's delay and slew around each Ceff. Ceff "
        "holds the charge that the pi model has taken when its near node reaches the delay threshold. The "
        "driver delay is the own Liberty's at Ceff, and the driver slew is read from the near node of the pi.",
        "",
        "ngspice runs every point twice, with the slowest side state at the nearest index point held and the same "
        "input ramp. The pi ngspice run loads the cell with the pi that the moments of an ngspice AC analysis of "
        "the whole network give, reduced apart from the project's pi model. It is the reference of every drawn "
        "point. The whole ngspice run loads the cell with the whole network from the SPEF. It is the reference of "
        "the named case and of the sinks, and its difference from the pi run is the reduction error of the pi. "
        f"A delay passes within {BOUND_PERCENT:g} % or {BOUND_SECONDS * 1e12:g} ps of its reference, whichever is "
        "larger. Errors are in percent of the reference, and ratio is the delay error over that bound. The "
        "switch-resistance driver, a ramp as long as the input's behind the arc's R, and the table driver, a ramp "
        "refitted to the tables at each Ceff, are given beside it. Times, capacitances and resistances are given "
        f"to {DIGITS} significant digits, because Ceff settles to 0.1 %.",
        "",
        "## Figures",
        "",
        "| figure | value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {figure_text(value)} |" for name, value in summary.figures.items()]
    worst_point, worst_switch, worst_table = summary.worst_delay, summary.worst_switch_delay, summary.worst_table_delay
    worst_reduction = summary.worst_reduction
    lines += [
        "",
        f"The worst drawn delay is {worst_point.draw.label}: {pico(worst_point.predicted.delay)} ps against "
        f"{pico(worst_point.loaded.delay)} ps with the pi. The switch-resistance driver's worst is "
        f"{worst_switch.draw.label}: {pico(worst_switch.predicted.switch_delay)} ps against "
        f"{pico(worst_switch.loaded.delay)} ps. The table driver's worst is {worst_table.draw.label}: "
        f"{pico(worst_table.predicted.table_delay)} ps against {pico(worst_table.loaded.delay)} ps. The pi's "
        f"worst reduction error is {worst_reduction.draw.label}: {pico(worst_reduction.loaded.delay)} ps with the "
        f"pi against {pico(worst_reduction.network.delay)} ps with the whole network.",
    ]
    unsettled = [outcome for outcome in outcomes if outcome.predicted.table_failure and not outcome.draw.named]
    if unsettled:
        lines += ["", "The table driver did not settle at these points, which its figures leave out:", ""]
        lines += [f"- {outcome.draw.label}: {outcome.predicted.table_failure}" for outcome in unsettled]

    # List the named case with every sink
    lines += ["", f"## Named case: {NAMED_NET} into {NAMED_CELL}, output {NAMED_EDGE}", "",
              "The named case is judged against the whole network.", "",
              "| arc | slew (ps) | C1 (fF) | R (ohm) | C2 (fF) | AC C1 (fF) | AC R (ohm) | AC C2 (fF) | own C (fF) "
              "| Ceff (fF) | delay (ps) | whole ngspice (ps) | error (%) | ratio | pi ngspice (ps) | error (%) "
              "| slew at Ceff (ps) | driver slew (ps) | whole ngspice (ps) | error (%) | sink delay (ps) "
              "| whole ngspice (ps) | error (%) | sink slew (ps) | whole ngspice (ps) | error (%) | switch R (ohm) "
              "| switch Ceff (fF) | error (%) | table Ceff (fF) | error (%) |",
              "|---|" + "---|" * 30]
    for outcome in [outcome for outcome in outcomes if outcome.draw.named]:
        draw, predicted, loaded, network = outcome.draw, outcome.predicted, outcome.loaded, outcome.network
        reference = outcome.reference
        lines.append(
            f"| {draw.arc.related_pin}-{draw.arc.output_pin} | {pico(draw.slew)} | {femto(predicted.pi.c1)} | "
            f"{ohms(predicted.pi.r)} | {femto(predicted.pi.c2)} | {femto(reference.near)} | "
            f"{ohms(reference.resistance)} | {femto(reference.far)} | {femto(predicted.own_capacitance)} | "
            f"{femto(predicted.ceff)} | {pico(predicted.delay)} | {pico(network.delay)} | "
            f"{signed(predicted.delay, network.delay)} | {outcome.network_delay_ratio:.2f} | {pico(loaded.delay)} | "
            f"{signed(predicted.delay, loaded.delay)} | {pico(predicted.slew_at_ceff)} | "
            f"{pico(predicted.driver_slew)} | {pico(network.slew)} | {signed(predicted.driver_slew, network.slew)} | "
            f"{pico(predicted.sink_delays[0])} | {pico(network.sink_delays[0])} | "
            f"{signed(predicted.sink_delays[0], network.sink_delays[0])} | {pico(predicted.sink_slews[0])} | "
            f"{pico(network.sink_slews[0])} | {signed(predicted.sink_slews[0], network.sink_slews[0])} | "
            f"{ohms(predicted.switch.resistance)} | {femto(predicted.switch_ceff)} | "
            f"{signed(predicted.switch_delay, network.delay)} | {table_columns(outcome)} |")

    # Give the reduction error of the pi, worst point per arc
    lines += ["", "## Reduction error of the pi, worst point per arc", "",
              "The pi ngspice run against the whole ngspice run on every point of each arc and edge, the named case "
              "included. Past bound counts the points whose pi delay misses the whole network's by more than the "
              "delay bound.", "",
              "| cell | arc | edge | points | past bound | net | slew (ps) | load (fF) | wire (um) "
              "| pi ngspice (ps) | whole ngspice (ps) | error (%) | ratio |",
              "|---|" + "---|" * 12]
    lines += reduction_rows(outcomes)

    # List every point, worst delay first
    lines += ["", "## Every point, worst first", "",
              "Drawn points are ranked by their error against the pi run, and the named case follows. Sink errors "
              "are the largest of the net's sinks against the whole run. The shipped Liberty's delay and slew at "
              "the same Ceff are given for comparison only.", "", POINT_HEADER,
              "|---|" + "---|" * (POINT_COLUMNS - 1)]
    lines += [point_row(outcome) for outcome in ranked([outcome for outcome in outcomes if not outcome.draw.named])]
    lines += [point_row(outcome) for outcome in ranked([outcome for outcome in outcomes if outcome.draw.named],
                                                       lambda outcome: outcome.network_delay_ratio)]
    return "\n".join(lines) + "\n"


# Columns of the point table for tools
CSV_COLUMNS = ("run", "net", "named", "cell", "related_pin", "output_pin", "timing_sense", "output_edge", "slew_ps",
               "load_ff", "wire_um", "ceff_ff", "delay_ps", "pi_ngspice_ps", "whole_ngspice_ps")


def write_points(outcomes: list[Outcome], path: Path, run: str) -> None:
    """Every point at full precision, one row each, with the characterisation run, for tools such as the
    histograms of the own models."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for outcome in outcomes:
            draw, arc = outcome.draw, outcome.draw.arc
            writer.writerow([run, draw.net.name, int(draw.named), arc.cell, arc.related_pin, arc.output_pin,
                             arc.own.timing_sense, arc.output_edge, repr(draw.slew * 1e12), repr(draw.load * 1e15),
                             repr(draw.length), repr(outcome.predicted.ceff * 1e15),
                             repr(outcome.predicted.delay * 1e12), repr(outcome.loaded.delay * 1e12),
                             repr(outcome.network.delay * 1e12)])


def run_points(project, thresholds, folder: str, stage: str, pairs_of) -> tuple[list, dict]:
    """Simulate one point a draw through the pool and the cache, in run folders under build/run/FOLDER_CORNER.

    pairs_of(simulator, harnesses) gives the harness and point of each draw in turn. Returns the points in that
    order and the cache entry of each point's key.
    """
    environment = kit_module.simulation_environment()
    run_root = project.build / "run" / f"{folder}_{project.corner_name}"
    shutil.rmtree(run_root, ignore_errors=True)
    with Pool(run_root, project.kit.spiceinit, environment, Cache(project.build / "cache"), project.jobs) as pool:
        simulator = Simulator(project.kit, project.corner, thresholds, project.build, environment,
                              ngspice_library(), project.liberty)
        pairs = pairs_of(simulator, {})

        # Group the points by harness, each once
        work: dict = {}
        for harness, point in pairs:
            work.setdefault(harness.key, (harness, {}))[1].setdefault(point.key, point)
        results = pool.run([(harness, list(points.values())) for harness, points in work.values()], stage)
    print(f"{stage}: {pool.simulated} points simulated, {pool.cached} from the cache, {pool.retries} retries",
          flush=True)
    return [point for _, point in pairs], results


def output_currents(project, thresholds, draws: list[Draw]) -> list[OutputCurrent]:
    """Sweep the output of every draw's arc and side state in ngspice."""
    points, results = run_points(project, thresholds, "ceff_current", "ceff: output current",
                                 lambda simulator, harnesses: [simulator.current_point(draw, harnesses)
                                                               for draw in draws])
    return [output_current_of(draw, results[point.key]["measures"], project.corner.vdd)
            for draw, point in zip(draws, points)]


def reference_pis(project, draws: list[Draw]) -> list[AcPi]:
    """The pi of every draw's scaled network with its sink pins, from the moments of an ngspice AC run.

    Each run has a folder of its own, and as many run side by side as the pool has workers.
    """
    folder = project.build / "run" / f"ceff_ac_{project.corner_name}"
    shutil.rmtree(folder, ignore_errors=True)

    # Reduce one draw's network
    def reduced(numbered: tuple[int, Draw]) -> AcPi:
        number, draw = numbered
        net = scaled(draw.net, draw.scale)
        try:
            tree = tree_of(net, testnets.sink_capacitance(net, draw.arc.output_edge, project.liberty))
            return ac_pi(tree, folder / f"point-{number}")
        except (AcMomentError, PiModelError, SpefError, testnets.NetsError) as error:
            raise CheckError(f"{draw.label}: {error}") from error

    with ThreadPoolExecutor(project.jobs or len(os.sched_getaffinity(0))) as executor:
        references = list(executor.map(reduced, enumerate(draws)))
    print(f"ceff: {len(references)} pi loads from ngspice AC moments", flush=True)
    return references


def direct_runs(project, thresholds, draws: list[Draw], predictions: list[Prediction],
                references: list[AcPi]) -> list[Outcome]:
    """Run every point in ngspice twice, with the whole network and with the pi of its AC moments."""
    def pairs_of(simulator, harnesses) -> list:
        pairs = []
        for draw, predicted, reference in zip(draws, predictions, references):
            harness, point, sinks = simulator.point(draw, harnesses)
            if sinks != predicted.sinks:
                raise CheckError(f"{draw.label}: the direct run times sinks {sinks}, the prediction "
                                 f"{predicted.sinks}")
            pairs += [(harness, point), simulator.pi_point(draw, reference, harnesses)]
        return pairs

    points, results = run_points(project, thresholds, "ceff", "ceff: direct", pairs_of)
    outcomes = []
    for number, (draw, predicted, reference) in enumerate(zip(draws, predictions, references)):
        whole, loaded = points[2 * number], points[2 * number + 1]
        outcomes.append(Outcome(
            draw, predicted, reference,
            measured_of(draw, results[loaded.key]["measures"], 0, thresholds.slew_derate),
            measured_of(draw, results[whole.key]["measures"], len(predicted.sinks), thresholds.slew_derate)))
    return outcomes


def command_ceff(project, nets_folder: Path = NETS) -> None:
    """Draw the points, predict them, run them whole in ngspice, print the figures and write the report."""
    started = time.monotonic()
    print("stage ceff: start", flush=True)
    command = f"impedance-audit ceff --corner {project.corner_name}"

    # Read records, Liberty files and nets
    records = read_records(project.records, project.cells)
    run = digest(*(json.dumps(record, sort_keys=True) for record in records))[:16]
    if not project.liberty.is_file():
        raise CheckError(f"{project.liberty} missing: write the Liberty first")
    header, own = liberty_read.read_library(project.liberty, project.cells)
    _, shipped = liberty_read.read_library(project.corner.liberty, project.cells)
    nets = read_net_lengths(nets_folder)
    arcs = arcs_of(records, own, shipped, project.liberty, project.corner.liberty)
    draws = draw_points(arcs, nets, project.liberty)
    print(f"ceff: {len(arcs)} arcs and edges, {len(nets)} nets, {len(draws)} points "
          f"({sum(draw.named for draw in draws)} of the named case), characterisation run {run}", flush=True)

    # Sweep each arc's output current in ngspice
    thresholds = header.thresholds
    currents = output_currents(project, thresholds, draws)

    # Predict every point, reporting progress
    predictions = []
    for count, (draw, current) in enumerate(zip(draws, currents), start=1):
        predictions.append(predict(draw, thresholds, project.corner.vdd, project.liberty, current))
        if count % PROGRESS == 0 or count == len(draws):
            print(f"ceff: predicted {count}/{len(draws)} points, {time.monotonic() - started:.0f} s", flush=True)

    # Reduce each network from its AC moments, then run every point with that pi and whole
    references = reference_pis(project, draws)
    outcomes = direct_runs(project, thresholds, draws, predictions, references)

    # Print each point, then the figures
    for outcome in outcomes:
        print(f"ceff: {outcome.draw.label}: Ceff {femto(outcome.predicted.ceff)} fF, delay "
              f"{pico(outcome.predicted.delay)} ps against {pico(outcome.loaded.delay)} ps with the pi "
              f"(ratio {outcome.delay_ratio:.2f}) and {pico(outcome.network.delay)} ps whole", flush=True)
    summary = summarise(outcomes)
    path = project.build / "reports" / f"ceff_{project.corner_name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(outcomes, summary, project.corner, run, command))
    table = project.build / "ceff" / f"ceff_{project.corner_name}.csv"
    write_points(outcomes, table, run)
    print(f"ceff: worst delay {summary.worst_delay.draw.label}, "
          f"{percent(summary.worst_delay.predicted.delay, summary.worst_delay.loaded.delay):+.2f} % against the pi",
          flush=True)
    print(f"ceff: wrote {path} and {table}", flush=True)
    for name, value in summary.figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)
    print(f"stage ceff: {time.monotonic() - started:.1f} s", flush=True)
