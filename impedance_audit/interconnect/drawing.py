"""Points of the Ceff check: the built arcs, the test nets and the drawn points."""

import math
import random
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import cells as cell_logic
from ..characterise import CharacterisationError, read_record
from ..liberty import read as liberty_read
from ..switchres import fit_record
from . import testnets
from .spef import Net, read_spef

ROOT = Path(__file__).resolve().parents[2]

# Test nets of the default kit, one SPEF file a net
NETS = testnets.spef_folder(testnets.DEFAULT_RECORD)

# Seed of the unseen points; each point's generator is seeded by this and its names
SEED = 6029

# Draws a point may take before an index value is missed
DRAW_LIMIT = 100

# Named case: the 2 mm line on the second metal, unscaled, into the rising output of every input of the kit's cell
# of this function
NAMED_NET = "m2_line_2mm"

NAMED_FUNCTION = "nor3_2"

# Cell of the named case in the default kit
NAMED_CELL = testnets.DEFAULT_RECORD.cell_prefix + NAMED_FUNCTION

NAMED_EDGE = "rise"

# Relative difference under which a Liberty index value equals a record's
INDEX_MATCH = 1e-4

# Relative distance under which a drawn value counts as lying on an index value
ON_INDEX = 1e-6

# Wire length that impedance-audit nets writes into each SPEF header
LENGTH_COMMENT = re.compile(r"^Net (\S+): ([0-9.eE+-]+) um,")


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


def axis_of(table: liberty_read.Table, variables: frozenset) -> tuple[float, ...]:
    """The index of a two-axis table along the axis whose variable is one of the given."""
    for variable, index in zip(table.variables, (table.index_1, table.index_2)):
        if variable in variables:
            return tuple(index)
    raise CheckError(f"table {table.template} has no axis of {', '.join(sorted(variables))}")


def nearest(index: tuple[float, ...], value: float) -> int:
    """Position of the index value nearest in the logarithm."""
    return min(range(len(index)), key=lambda position: abs(math.log(index[position] / value)))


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


def timing_of(cell: liberty_read.Cell, related_pin: str, output_pin: str, source: Path,
              split: bool = False) -> liberty_read.Timing:
    """The combinational arc without `when`, which carries the slowest side state.

    With split, an arc written as one unate group without `when` for each sense gives the slower group at every
    entry, as a timing tool takes the later of the two.
    """
    pin = cell.pins.get(output_pin)
    found = [timing for timing in (pin.timings if pin else ())
             if timing.related_pin == related_pin and timing.when is None
             and timing.timing_type == cell_logic.COMBINATIONAL]
    if split and sorted(timing.timing_sense for timing in found) == ["negative_unate", "positive_unate"]:
        return slower_of(found, f"{source}: {cell.name} {related_pin}-{output_pin}")
    if len(found) != 1:
        raise CheckError(f"{source}: {cell.name} has {len(found)} combinational arcs {related_pin}-{output_pin} "
                         f"without when, not one")
    return found[0]


def slower_of(groups: list[liberty_read.Timing], where: str) -> liberty_read.Timing:
    """One non-unate group without `when` holding the larger entry of the groups in every table they share."""
    tables = {}
    for name in sorted(set(groups[0].tables) & set(groups[1].tables)):
        first, second = (group.tables[name] for group in groups)
        if (first.variables, first.index_1, first.index_2) != (second.variables, second.index_1, second.index_2):
            raise CheckError(f"{where}: the two senses hold {name} on different indexes")
        values = tuple(tuple(max(one, two) for one, two in zip(row, other))
                       for row, other in zip(first.values, second.values))
        tables[name] = liberty_read.Table(first.template, first.variables, first.index_1, first.index_2, values)
    return liberty_read.Timing(groups[0].related_pin, cell_logic.NON_UNATE, cell_logic.COMBINATIONAL, None, None,
                               tables)


def same_index(first, second) -> bool:
    return len(first) == len(second) and all(
        abs(one - other) <= INDEX_MATCH * max(abs(one), abs(other)) for one, other in zip(first, second))


def arcs_of(records: list[dict], own: dict[str, liberty_read.Cell], shipped: dict[str, liberty_read.Cell],
            own_path: Path, shipped_path: Path) -> list[Arc]:
    """Every combinational arc and output edge of the records, with the own and shipped tables.

    An arc without when that the own Liberty leaves out, on either edge, has no tables to judge and is passed over.
    """
    arcs = []
    for record in records:
        cell = record["cell"]
        fits = {(item.related_pin, item.output_pin, item.output_edge): item for item in fit_record(record)}
        left_out = {(grid["related_pin"], grid["output_pin"]) for grid in record["grids"]
                    if grid["timing_type"] == cell_logic.COMBINATIONAL and ("left_out" in grid or any(
                        "left_out" in arc for arc in grid.get("arcs", []) if arc["when"] is None))}
        for grid in record["grids"]:
            if grid["timing_type"] != cell_logic.COMBINATIONAL:
                continue
            related, output, edge = grid["related_pin"], grid["output_pin"], grid["output_edge"]
            name = f"{cell} {related}-{output}/{edge}"
            if (related, output) in left_out:
                print(f"ceff: {name}: the own Liberty leaves its arc without when out, so it is not drawn", flush=True)
                continue
            own_timing = timing_of(own[cell], related, output, own_path)
            shipped_timing = timing_of(shipped[cell], related, output, shipped_path, split=True)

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


def named_cell(record) -> str:
    """The kit's cell of the named case."""
    return record.cell_prefix + NAMED_FUNCTION


def draw_points(arcs: list[Arc], nets: dict[str, tuple[Net, float]], own_path: Path,
                named_cell: str = NAMED_CELL) -> list[Draw]:
    """One unseen point for each arc, edge and net, then the named case on each input of its cell.

    nets maps each net's name to the net and its wire length in microns. The named case keeps its net unscaled,
    so its load may lie past the last index value of a weak kit cell; its figures then extrapolate the tables, as
    OpenSTA does, and past_index names it.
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
    named = [arc for arc in arcs if arc.cell == named_cell and arc.output_edge == NAMED_EDGE]
    if not named:
        raise CheckError(f"the records hold no {NAMED_EDGE} arc of {named_cell} for the named case")
    if NAMED_NET not in nets:
        raise CheckError(f"the nets hold no {NAMED_NET} for the named case")
    net, length = nets[NAMED_NET]
    for arc in named:
        pins = sum(testnets.sink_capacitance(net, arc.output_edge, own_path).values())
        load = wire_capacitance(net) + pins + arc.output_capacitance
        if not arc.loads[0] < load or on_index(load, arc.loads):
            raise CheckError(f"named case {NAMED_NET} on {arc.name}: load {load * 1e15:.4g} fF is no unseen "
                             f"point of the index")
        slew = draw_unseen(generator_of("named", arc.cell, arc.related_pin, arc.output_edge), arc.slews)
        draws.append(Draw(arc, net, slew, load, 1.0, named=True, length=length))
        if load > arc.loads[-1]:
            print(f"ceff: named case {NAMED_NET} on {arc.name}: load {load * 1e15:.4g} fF lies past the last index "
                  f"value, {arc.loads[-1] * 1e15:.4g} fF, so its figures extrapolate the tables", flush=True)
    return draws


def past_index(draws) -> str:
    """A sentence naming the named points whose load lies past their arc's last index value, else nothing.

    draws holds Draw objects, or objects with a draw, such as the check's outcomes.
    """
    points = [getattr(item, "draw", item) for item in draws]
    past = [draw for draw in points if draw.named and draw.load > draw.arc.loads[-1]]
    if not past:
        return ""
    arc = past[0].arc
    return (f"The named load of {past[0].load * 1e15:.4g} fF lies past the last load index value of {arc.cell}, "
            f"{arc.loads[-1] * 1e15:.4g} fF, so the delay and slew at Ceff extrapolate its tables linearly from "
            f"their last interval, as OpenSTA does.")
