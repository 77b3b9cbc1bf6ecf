"""Findings for the kit maintainers: the shipped Liberty against the project's own simulation."""

import csv
import json
import math
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cell_logic
from .characterise import EXTRACTED, PLAIN, CharacterisationError, inherit_left_out, read_record, state_label
from .interconnect import direct as ceff_direct
from .interconnect import drawing as ceff_drawing
from .interconnect import predict as ceff_predict
from .interconnect import testnets
from .interconnect.spef import SpefError, driver_of
from .liberty import read as liberty_read
from .spice.cache import digest
from .switchres import fit_record

# Table bound: a shipped entry is a finding past both 5 % of the simulated value and 2 ps
TABLE_PERCENT = 5.0
TABLE_SECONDS = 2e-12

# Capacitance bound: past both 3 % of the measured value and 0.1 fF
CAPACITANCE_PERCENT = 3.0
CAPACITANCE_FARADS = 0.1e-15

# Relative difference under which a shipped index value equals an own one
INDEX_MATCH = 1e-4

# Relative difference under which two table entries count as equal
EQUAL_SHARE = 1e-9

# Stuck entries: this many neighbours or more holding one value within this share of it
STUCK_RUN = 3
STUCK_SHARE = 1e-4

# Findings listed in the Markdown report
WORST_SHOWN = 10

# Kinds of finding, in the order of the report
KINDS = ("table", "logic", "ceff_index", "monotonic", "pin_capacitance", "single_capacitance", "nonlinear_delay",
         "three_state_capacitance", "transition_equals_delay", "stuck_entries")

# Kinds that only some kits' Liberty raises, listed in the counts where they occur
SHIPPED_FORM_KINDS = ("index_below_pin", "scalar_table")

# Kinds resolved by the extracted netlist, in the order of the report
RESOLVED = ("table", "pin_capacitance", "single_capacitance", "three_state_capacitance")

# Netlists of each cell, in the order of the report
NETLISTS = (PLAIN, EXTRACTED)

# Netlists of a kit whose cells have no extracted netlist
PLAIN_ONLY = (PLAIN,)

# Keys that every record must hold
RECORD_KEYS = ("cell", "inputs", "grids", "pins")

# Scale from SI and decimals of the value to write, by unit
UNITS = {"ps": (1e12, 2), "fF": (1e15, 3)}

# Arc classes of the histograms
CLASSES = ("positive_unate", "negative_unate", "non_unate", "three_state_enable", "three_state_disable")

# Delay and slew tables of each output edge
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")


class FindingsError(RuntimeError):
    """An input of the findings is missing, garbled or does not match the other inputs."""


@dataclass(frozen=True)
class Finding:
    """One finding: where it is, the shipped, plain and extracted figures, the error over its bound and what to
    change.

    Figures are in ps for tables and fF for capacitances, as unit says. A resolved finding's error is shipped less
    extracted in that unit; an open one's is taken against the plain figure, or is the shortfall or excess for a
    Ceff outside the index. A finding of a resolving kind without an extracted figure, for a kit whose cells have
    no extracted netlist, is unresolved, and its error is taken against the plain figure. position orders equal
    severities within a table, and is (slew, load) in seconds and farads where the finding has an index point.
    """
    kind: str
    cell: str
    arc: str
    table: str
    index: str
    shipped: float | None
    plain: float | None
    extracted: float | None
    unit: str
    error: float
    bound: float
    change: str
    position: tuple[float, ...] = ()

    @property
    def severity(self) -> float:
        return abs(self.error) / self.bound

    @property
    def status(self) -> str:
        if self.kind not in RESOLVED:
            return "open"
        return "unresolved" if self.extracted is None else "resolved"


@dataclass(frozen=True)
class Simulation:
    """One netlist's simulation of a cell: the cell of its own Liberty and the shipped when groups that its
    record simulated, keyed like timings_of."""
    netlist: str
    cell: liberty_read.Cell
    when_tables: dict = field(default_factory=dict)


@dataclass
class Tally:
    """What the comparisons gather beside the findings.

    errors holds the percent error of every shipped entry by netlist, arc class and delay or slew. layout counts,
    by kind and cell, the shipped figures that only the plain simulation misses past the bound. split lists the
    shipped arcs written as one unate group without when for each sense, by cell and arc.
    """
    errors: dict = field(default_factory=dict)
    layout: Counter = field(default_factory=Counter)
    left_out: list = field(default_factory=list)
    split: list = field(default_factory=list)


@dataclass(frozen=True)
class Inputs:
    """Records and own cells by netlist, the shipped cells and the shipped header; netlists names the netlists
    read, both or the plain one alone."""
    records: dict[str, list[dict]]
    own: dict[str, dict[str, liberty_read.Cell]]
    shipped: dict[str, liberty_read.Cell]
    header: liberty_read.Header
    netlists: tuple[str, ...] = NETLISTS


def ranked(findings: list[Finding]) -> list[Finding]:
    """Worst severity first; equal ones by cell, arc, table and index, so input order never matters."""
    return sorted(findings, key=lambda finding: (-finding.severity, finding.cell, finding.arc, finding.table,
                                                 finding.position, finding.kind, finding.index))


def arc_name(pin: str, timing: liberty_read.Timing) -> str:
    """Related pin, output pin, timing type and when of a timing group."""
    name = f"{timing.related_pin}-{pin} {timing.timing_type}"
    return f"{name} when {timing.when}" if timing.when else name


def arc_class(timing: liberty_read.Timing) -> str:
    """The histogram class: the sense of a combinational arc, else its three-state type."""
    if timing.timing_type == cell_logic.COMBINATIONAL:
        return timing.timing_sense
    return timing.timing_type


def when_signature(when: str | None, inputs: list[str]) -> tuple | None:
    """The truth table of a when condition over the cell's inputs, so that equal conditions match."""
    try:
        return cell_logic.condition_rows(when, inputs)
    except cell_logic.FunctionError as error:
        raise FindingsError(f"when {when!r}: {error}") from error


def timings_of(cell: liberty_read.Cell, inputs: list[str]) -> dict[tuple, tuple[str, liberty_read.Timing]]:
    """Every timing group of a cell by output pin, related pin, timing type and when.

    Groups without when that split one arc by sense, each of a unate sense, are keyed by their sense in place of
    the when, as ("sense", sense).
    """
    found = {}
    for pin_name, pin in cell.pins.items():
        bare = Counter((timing.related_pin, timing.timing_type) for timing in pin.timings if timing.when is None)
        for timing in pin.timings:
            signature = when_signature(timing.when, inputs)
            if timing.when is None and bare[(timing.related_pin, timing.timing_type)] > 1:
                if timing.timing_sense not in ("positive_unate", "negative_unate"):
                    raise FindingsError(f"{cell.name}: {bare[(timing.related_pin, timing.timing_type)]} timing "
                                        f"groups {arc_name(pin_name, timing)}, one of sense {timing.timing_sense}; "
                                        f"only a split into unate senses may repeat an arc without when")
                signature = ("sense", timing.timing_sense)
            key = (pin_name, timing.related_pin, timing.timing_type, signature)
            if key in found:
                raise FindingsError(f"{cell.name}: two timing groups {arc_name(pin_name, timing)}")
            found[key] = (pin_name, timing)
    return found


def split_by_sense(key: tuple) -> bool:
    """Whether a key of timings_of names one sense of an arc split by sense."""
    return isinstance(key[3], tuple) and key[3][:1] == ("sense",)


def slowest_of_sense(cell: liberty_read.Cell, key: tuple) -> liberty_read.Timing | None:
    """The own when groups of one arc and sense merged into their slowest, entry by entry, as a group without
    when; None where the own cell has no when group of that sense."""
    pin, related, kind, (_, sense) = key
    groups = [timing for timing in cell.pins[pin].timings if timing.related_pin == related and
              timing.timing_type == kind and timing.when is not None and timing.timing_sense == sense]
    if not groups:
        return None
    tables = {}
    for name in sorted(groups[0].tables):
        parts = [group.tables.get(name) for group in groups]
        first = parts[0]
        if any(part is None or (part.variables, part.index_1, part.index_2) !=
               (first.variables, first.index_1, first.index_2) for part in parts):
            raise FindingsError(f"{cell.name} {related}-{pin}: the own {sense} when groups do not all hold {name} "
                                f"on one index")
        values = tuple(tuple(max(entries) for entries in zip(*rows)) for rows in zip(*(part.values for part in parts)))
        tables[name] = liberty_read.Table(first.template, first.variables, first.index_1, first.index_2, values)
    return liberty_read.Timing(related, sense, kind, None, None, tables)


def position_of(value: float, index: tuple[float, ...], what: str) -> int:
    """Where a shipped index value stands in an own index."""
    for place, own in enumerate(index):
        if abs(own - value) <= INDEX_MATCH * max(abs(own), abs(value)):
            return place
    raise FindingsError(f"{what}: shipped index value {value:.6g} is not on the own index; characterise again")


def axes(table: liberty_read.Table) -> tuple[tuple[float, ...], tuple[float, ...], bool]:
    """Slew and load index of a table, and whether index_1 is the slew."""
    slew_first = table.variables[0] in liberty_read.TRANSITION_VARIABLES
    if slew_first == (table.variables[1] in liberty_read.TRANSITION_VARIABLES):
        raise FindingsError(f"table {table.template}: variables {table.variables} are not one slew and one load")
    if slew_first:
        return tuple(table.index_1), tuple(table.index_2), True
    return tuple(table.index_2), tuple(table.index_1), False


def entry(table: liberty_read.Table, slew: int, load: int, slew_first: bool) -> float:
    return table.values[slew][load] if slew_first else table.values[load][slew]


def point_label(slew: float, load: float) -> str:
    return f"{slew * 1e12:.4g} ps, {load * 1e15:.4g} fF"


def table_bound(simulated: float) -> float:
    return max(abs(simulated) * TABLE_PERCENT / 100, TABLE_SECONDS)


def capacitance_bound(measured: float) -> float:
    return max(abs(measured) * CAPACITANCE_PERCENT / 100, CAPACITANCE_FARADS)


def resolve(kind: str, cell: str, arc: str, table: str, index: str, unit: str, shipped: float, plain: float,
            extracted: float | None, bound, tally: Tally, position: tuple[float, ...] = ()) -> Finding | None:
    """A resolved finding where the extracted figure differs from the shipped one past its bound.

    Where only the plain figure differs past its own bound, the layout accounts for the difference, so there is
    no finding and tally counts the case. Figures are in seconds or farads, and bound gives the bound of a figure.
    Without an extracted figure, a plain figure past its bound gives an unresolved finding, whose value waits for
    a netlist with the layout's parasitics.
    """
    scale, decimals = UNITS[unit]
    if extracted is None:
        if abs(shipped - plain) <= bound(plain):
            return None
        return Finding(kind, cell, arc, table, index, shipped * scale, plain * scale, None, unit,
                       (shipped - plain) * scale, bound(plain) * scale,
                       f"simulate the cell's extracted layout before writing a value; the plain netlist gives "
                       f"{plain * scale:.{decimals}f} {unit}", position)
    if abs(shipped - extracted) > bound(extracted):
        return Finding(kind, cell, arc, table, index, shipped * scale, plain * scale, extracted * scale, unit,
                       (shipped - extracted) * scale, bound(extracted) * scale,
                       f"write {extracted * scale:.{decimals}f} {unit} (extracted netlist; plain netlist "
                       f"{plain * scale:.{decimals}f} {unit})", position)
    if abs(shipped - plain) > bound(plain):
        tally.layout[(kind, cell)] += 1
    return None


def own_shift(cell: str, pin: str, name: str, shipped: liberty_read.Cell, own: liberty_read.Cell) -> float:
    """What to add to a shipped load index value to reach the own one at the same external load.

    A three-state output's index holds the pin's own capacitance for the table's edge, and the own Liberty
    writes the measured one, so the two indexes differ by the difference of the two. Other pins need nothing.
    """
    if not shipped.pins[pin].three_state:
        return 0.0
    edge = "rise" if "rise" in name else "fall"
    listed = listed_capacitance(shipped.pins[pin], edge)
    measured = getattr(own.pins[pin], f"{edge}_capacitance")
    if listed is None or measured is None:
        raise FindingsError(f"{cell} pin {pin}: no {edge}_capacitance in the shipped or the own Liberty")
    return measured - listed


def listed_capacitance(pin: liberty_read.Pin, edge: str) -> float | None:
    """A pin's capacitance for an edge, else its single value, as Liberty reads it."""
    value = getattr(pin, f"{edge}_capacitance")
    return pin.capacitance if value is None else value


def below_pin(pin: liberty_read.Pin, name: str, loads: tuple[float, ...]) -> tuple[float, tuple[int, ...]]:
    """The listed capacitance of a three-state output for a table's edge, and the places of the load index values
    below it, which no net can give; a pin that is not three-state has none."""
    if not pin.three_state:
        return 0.0, ()
    held = listed_capacitance(pin, "rise" if "rise" in name else "fall")
    if held is None:
        raise FindingsError(f"three-state pin {pin.name}: no capacitance in the shipped Liberty")
    return held, tuple(place for place, load in enumerate(loads) if load < held)


def index_below_pin(cell: str, arc: str, pin: str, below: dict[str, tuple[float, tuple[float, ...]]]) -> Finding:
    """One finding an arc whose shipped load index begins below the three-state output's own capacitance.

    below maps each such table to the listed capacitance and the index values under it. Such a finding has no
    measure, so its error equals its bound and its severity is 1.
    """
    helds = sorted({held for held, _ in below.values()})
    values = sorted({value for _, loads in below.values() for value in loads})
    held_text = " and ".join(f"{held * 1e15:.4g}" for held in helds)
    names = ", ".join(sorted(below))
    return Finding(
        "index_below_pin", cell, arc, names, f"{len(values)} index_2 values", None, None, None, "", 1.0, 1.0,
        f"begin index_2 at the pin's own {held_text} fF or above; the values "
        f"{', '.join(f'{value * 1e15:.4g}' for value in values)} fF lie below it, loads that no net on {pin} can "
        f"give, so their entries are compared with nothing and the own library begins at no external load")


def scalar_findings(cell: str, arc: str, timing: liberty_read.Timing, mine: dict[str, liberty_read.Timing],
                    judged: str) -> list[Finding]:
    """Each shipped scalar table against the own table of its name, on every netlist simulated.

    The error is the scalar less the judged netlist's entry furthest from it, over that entry's table bound. Where
    mine is empty, as for an arc left out of the own libraries, each scalar is a finding without a measure, whose
    error equals its bound.
    """
    findings = []
    for name, value in sorted(timing.scalars.items()):
        if not mine:
            findings.append(Finding(
                "scalar_table", cell, arc, name, "every point", value * 1e12, None, None, "ps", 1.0, 1.0,
                f"write {name} as a table on the index of the arc's delay tables; the scalar {value * 1e12:.4g} ps "
                f"stands for every point, and the own libraries leave this arc out, so no simulated figure stands "
                f"beside it"))
            continue
        entries = {}
        for netlist, own in mine.items():
            if name not in own.tables:
                raise FindingsError(f"{cell} {arc}: the shipped {name} is a scalar, and the {netlist} own Liberty "
                                    f"has no {name} table to hold it against")
            slews, loads, values = grid_of(own.tables[name])
            entries[netlist] = (slews, loads, values)
        slews, loads, values = entries[judged]
        row, column = max(((row, column) for row in range(len(slews)) for column in range(len(loads))),
                          key=lambda place: (abs(value - values[place[0]][place[1]]) /
                                             table_bound(values[place[0]][place[1]]), -place[0], -place[1]))
        simulated = values[row][column]
        if abs(value - simulated) <= table_bound(simulated):
            continue
        figures = {netlist: grid[2][row][column] for netlist, grid in entries.items()}
        low, high = min(min(line) for line in values), max(max(line) for line in values)
        findings.append(Finding(
            "scalar_table", cell, arc, name, point_label(slews[row], loads[column]), value * 1e12,
            figures[PLAIN] * 1e12, figures[EXTRACTED] * 1e12 if EXTRACTED in figures else None, "ps",
            (value - simulated) * 1e12, table_bound(simulated) * 1e12,
            f"write {name} as a table on the index of the arc's delay tables; the scalar {value * 1e12:.4g} ps "
            f"stands for every point, while the {judged} netlist gives {low * 1e12:.4g} to {high * 1e12:.4g} ps",
            (slews[row], loads[column])))
    return findings


def simulated_when(record: dict, inputs: list[str]) -> dict[tuple, tuple[str, liberty_read.Timing]]:
    """The tables that characterise simulated on the shipped index for each shipped when group that the own
    Liberty does not write, as timing groups keyed like timings_of."""
    if "shipped_when" not in record:
        raise FindingsError(f"record of {record.get('cell')}: no shipped_when tables; characterise again")
    groups: dict[tuple, dict] = {}
    for item in record["shipped_when"]:
        try:
            key = (item["output_pin"], item["related_pin"], item["timing_type"],
                   when_signature(item["when"], inputs))
            edge = item["output_edge"]
            variables = ("input_net_transition", "total_output_net_capacitance")
            index = (tuple(item["slews"]), tuple(item["loads"]))
            tables = {f"cell_{edge}": liberty_read.Table("simulated", variables, *index,
                                                         tuple(tuple(row) for row in item["delay"])),
                      f"{edge}_transition": liberty_read.Table("simulated", variables, *index,
                                                               tuple(tuple(row) for row in item["transition"]))}
        except (KeyError, TypeError) as error:
            raise FindingsError(f"record of {record.get('cell')}: garbled shipped_when entry: {error!r}") from None
        entry_of = groups.setdefault(key, {"item": item, "tables": {}})
        entry_of["tables"].update(tables)
    return {key: (value["item"]["output_pin"],
                  liberty_read.Timing(value["item"]["related_pin"], None, value["item"]["timing_type"],
                                      value["item"]["when"], None, value["tables"]))
            for key, value in groups.items()}


def left_out_arcs(records: list[dict]) -> dict[tuple, dict]:
    """The arcs that a missed check of their own model leaves out of the own Liberty, with the miss furthest past
    its bound: every group of an output pin, related pin and timing type, keyed by those three, or the one arc
    without when of several, keyed by those three and None."""
    found = {}
    for record in records:
        for grid in record["grids"]:
            base = (grid["output_pin"], grid["related_pin"], grid["timing_type"])
            misses = [(base, grid["left_out"])] if "left_out" in grid else []
            misses += [((*base, None), arc["left_out"]) for arc in grid.get("arcs", [])
                       if arc["when"] is None and "left_out" in arc]
            for key, miss in misses:
                if key not in found or miss["ratio"] > found[key]["ratio"]:
                    found[key] = {"netlist": record.get("netlist", PLAIN), **miss}
    return found


def compare_tables(cell: str, shipped: liberty_read.Cell, plain: Simulation, extracted: Simulation | None,
                   inputs: list[str], tally: Tally, left_out: dict | None = None) -> list[Finding]:
    """Each shipped entry against both own tables at the same index point, or against the plain one alone where
    extracted is None.

    tally collects the percent error of every entry against each netlist, for the histograms, and the
    differences of the layout. A shipped when group whose condition an own Liberty does not write is compared
    with its table from that netlist's when_tables, simulated on the shipped index; every shipped group must
    find a table on every netlist. Stuck entries are judged against the extracted simulation, else the plain one.
    An arc in left_out has no own table to compare, and tally lists it. A three-state output's load index values
    below its own capacitance have no own entry, and one finding an arc names them. A shipped scalar table is held
    against the own table of its name.
    """
    simulations = (plain,) if extracted is None else (plain, extracted)
    judged = simulations[-1].netlist
    own_timings = {simulation.netlist: {**timings_of(simulation.cell, inputs), **simulation.when_tables}
                   for simulation in simulations}
    findings = []
    for key, (pin, timing) in sorted(timings_of(shipped, inputs).items(), key=lambda item: repr(item[0])):
        arc = arc_name(pin, timing) + (f" {timing.timing_sense}" if split_by_sense(key) else "")
        miss = (left_out or {}).get((pin, timing.related_pin, timing.timing_type))
        if miss is None and timing.when is None and not split_by_sense(key):
            miss = (left_out or {}).get((pin, timing.related_pin, timing.timing_type, None))
        if miss is not None:
            tally.left_out.append((cell, arc, miss))
            findings += scalar_findings(cell, arc, timing, {}, judged)
            continue
        mine = {}
        for simulation in simulations:
            # Take the slowest own when group of the sense where the shipped arc is split by sense
            if split_by_sense(key) and key not in own_timings[simulation.netlist]:
                merged = slowest_of_sense(simulation.cell, key)
                if merged is not None:
                    own_timings[simulation.netlist][key] = (pin, merged)
            if key not in own_timings[simulation.netlist]:
                raise FindingsError(f"{cell} {arc}: neither the {simulation.netlist} own Liberty nor its record "
                                    f"has its table; characterise again")
            mine[simulation.netlist] = own_timings[simulation.netlist][key][1]
        if split_by_sense(key):
            tally.split.append((cell, arc))
        findings += scalar_findings(cell, arc, timing, mine, judged)
        below = {}
        for name, table in sorted(timing.tables.items()):
            slews, all_loads, slew_first = axes(table)
            quantity = "delay" if name in DELAY_TABLES else "slew"
            where = f"{cell} {arc} {name}"

            # Keep the loads that a net can give
            held, unreachable = below_pin(shipped.pins[pin], name, all_loads)
            if unreachable:
                below[name] = (held, tuple(all_loads[place] for place in unreachable))
            kept = [place for place in range(len(all_loads)) if place not in unreachable]
            loads = tuple(all_loads[place] for place in kept)

            # Place each netlist's table and its three-state shift
            own = {}
            for simulation in simulations:
                if name not in mine[simulation.netlist].tables:
                    raise FindingsError(f"{cell} {arc}: the {simulation.netlist} own Liberty has no {name}")
                own_table = mine[simulation.netlist].tables[name]
                own[simulation.netlist] = (own_table, *axes(own_table),
                                           own_shift(cell, pin, name, shipped, simulation.cell))

            # Compare every shipped entry with every netlist
            pairs = [[(0.0, 0.0)] * len(loads) for _ in slews]
            for slew_place, slew in enumerate(slews):
                for load_place, (column, load) in enumerate(zip(kept, loads)):
                    listed = entry(table, slew_place, column, slew_first)
                    simulated = {}
                    for netlist, (own_table, own_slews, own_loads, own_first, shift) in own.items():
                        value = entry(own_table, position_of(slew, own_slews, where),
                                      position_of(load + shift, own_loads, where), own_first)
                        if not (math.isfinite(listed) and math.isfinite(value) and value != 0):
                            raise FindingsError(f"{where} at {point_label(slew, load)}: shipped {listed!r} s, "
                                                f"simulated on the {netlist} netlist {value!r} s")
                        tally.errors.setdefault((netlist, arc_class(timing), quantity), []).append(
                            100 * (listed - value) / abs(value))
                        simulated[netlist] = value
                    pairs[slew_place][load_place] = (listed, simulated[judged])
                    found = resolve("table", cell, arc, name, point_label(slew, load), "ps", listed,
                                    simulated[PLAIN], simulated.get(EXTRACTED), table_bound, tally, (slew, load))
                    if found:
                        findings.append(found)
            along = [("input slew", True)] + ([] if timing.timing_type == "three_state_disable" else [("load", False)])
            for axis, along_slew in along:
                findings += stuck_entries(cell, arc, name, slews, loads, pairs, axis, along_slew, judged)
        if below:
            findings.append(index_below_pin(cell, arc, pin, below))
    return findings


def logic_findings(cell: str, shipped: liberty_read.Cell, own: liberty_read.Cell, record: dict,
                   tally: Tally | None = None) -> list[Finding]:
    """Shipped combinational arcs without when whose delay tables run faster than the slowest side state that
    they allow, where another side state matches them better.

    The slowest state at each shipped index point is the own table of the arc without when. The side state
    that the shipped table matches best is the one whose largest miss over its bound is least at the five screen
    points, where every state was simulated; ties go to the earlier state. One finding a table names its worst
    point, where the shipped entry falls furthest below the slowest state, and its error is that shortfall. An
    arc that the shipped Liberty splits into one unate group without when for each sense has no single table to
    judge; tally.split lists it through compare_tables, and without a tally such an arc fails.
    """
    findings = []
    for grid in record["grids"]:
        if grid["timing_type"] != cell_logic.COMBINATIONAL:
            continue
        plain = [arc for arc in grid["arcs"] if arc["when"] is None]
        screens = [screen for screen in grid.get("screen", []) if screen["when"] is None]
        if len(plain) != 1 or len(plain[0]["states"]) < 2:
            continue
        if len(screens) != 1:
            raise FindingsError(f"record of {cell}: {grid['related_pin']}-{grid['output_pin']} allows "
                                f"{len(plain[0]['states'])} side states but has {len(screens)} screens")
        pin, related, edge = grid["output_pin"], grid["related_pin"], grid["output_edge"]
        name = f"cell_{edge}"
        found = [timing for timing in shipped.pins[pin].timings if timing.related_pin == related and
                 timing.when is None and timing.timing_type == cell_logic.COMBINATIONAL]
        senses = sorted(timing.timing_sense for timing in found)
        if tally is not None and senses == ["negative_unate", "positive_unate"]:
            continue
        if len(found) != 1 or name not in found[0].tables:
            raise FindingsError(f"{cell} {related}-{pin}: the shipped Liberty has no single {name} without when")
        timing, table = found[0], found[0].tables[name]
        arc = arc_name(pin, timing)
        slews, loads, slew_first = axes(table)
        shift = own_shift(cell, pin, name, shipped, own)
        own_slews, own_loads = tuple(grid["slews"]), tuple(grid["loads"])

        # Find the point where the shipped entry falls furthest below the slowest state
        worst = None
        for slew_place, slew in enumerate(slews):
            for load_place, load in enumerate(loads):
                listed = entry(table, slew_place, load_place, slew_first)
                row = position_of(slew, own_slews, f"{cell} {arc} {name}")
                column = position_of(load + shift, own_loads, f"{cell} {arc} {name}")
                slowest = plain[0]["delay"][row][column]
                ratio = (slowest - listed) / table_bound(slowest)
                if ratio > 1 and (worst is None or ratio > worst[0]):
                    worst = (ratio, slew, load, listed, slowest, plain[0]["worst_state"][row][column])
        if worst is None:
            continue
        _, slew, load, listed, slowest, slowest_state = worst

        # Match each state against the shipped entries at the screen points
        screen = screens[0]
        misses = []
        for number, levels in enumerate(screen["states"]):
            largest = 0.0
            for point in screen["points"]:
                shipped_entry = entry(table, position_of(point["slew"], slews, f"{cell} {arc} {name}"),
                                      position_of(point["load"] - shift, loads, f"{cell} {arc} {name}"), slew_first)
                delay = point["delays"][number]
                largest = max(largest, abs(shipped_entry - delay) / table_bound(delay))
            misses.append((largest, number, levels))
        _, _, best = min(misses, key=lambda miss: (miss[0], miss[1]))
        if best == slowest_state:
            continue
        findings.append(Finding(
            "logic", cell, arc, name, point_label(slew, load), listed * 1e12, slowest * 1e12, None, "ps",
            (listed - slowest) * 1e12, table_bound(slowest) * 1e12,
            f"the shipped table matches side state {state_label(best)} best at the screen points, while the "
            f"slowest state that the arc allows here is {state_label(slowest_state)}; write the tables of "
            f"{state_label(slowest_state)}", (slew, load)))
    return findings


def stuck_entries(cell: str, arc: str, name: str, slews: tuple[float, ...], loads: tuple[float, ...],
                  pairs: list[list[tuple[float, float]]], axis: str, along_slew: bool,
                  judged: str = EXTRACTED) -> list[Finding]:
    """Runs of STUCK_RUN or more neighbouring shipped entries along one axis that hold one value, within
    STUCK_SHARE, while the judged netlist's entries at the same points spread past the table bound of their
    largest.

    pairs holds (shipped, judged) in seconds, rows of slew. The error is the judged netlist's spread.
    """
    findings = []
    lines = range(len(loads)) if along_slew else range(len(slews))
    for line in lines:
        cells = [(place, line) for place in range(len(slews))] if along_slew else \
            [(line, place) for place in range(len(loads))]
        start = 0
        while start < len(cells):
            # Grow the run while the shipped entries stay within the share of their first
            end = start + 1
            first = pairs[cells[start][0]][cells[start][1]][0]
            while end < len(cells) and abs(pairs[cells[end][0]][cells[end][1]][0] - first) <= \
                    STUCK_SHARE * abs(first):
                end += 1
            run = cells[start:end]
            if len(run) >= STUCK_RUN:
                simulated = [pairs[row][column][1] for row, column in run]
                spread = max(simulated) - min(simulated)
                bound = table_bound(max(abs(value) for value in simulated))
                if spread > bound:
                    low, high = run[0], run[-1]
                    findings.append(Finding(
                        "stuck_entries", cell, arc, name,
                        f"{point_label(slews[low[0]], loads[low[1]])} to {point_label(slews[high[0]], loads[high[1]])}",
                        first * 1e12, None, None, "ps", spread * 1e12, bound * 1e12,
                        f"recharacterise; {len(run)} entries along {axis} hold {first * 1e12:.4g} ps while the "
                        f"{judged} simulation runs from {simulated[0] * 1e12:.4g} to {simulated[-1] * 1e12:.4g} ps",
                        (slews[low[0]], loads[low[1]])))
            start = end
    return findings


def grid_of(table: liberty_read.Table) -> tuple[tuple[float, ...], tuple[float, ...], list[list[float]]]:
    """Slew index, load index and the entries as rows of slew, columns of load."""
    slews, loads, slew_first = axes(table)
    return slews, loads, [[entry(table, slew, load, slew_first) for load in range(len(loads))]
                          for slew in range(len(slews))]


def falls(values: list[list[float]], along_load: bool) -> list[tuple[tuple[int, int], tuple[int, int]]]:
    """Every pair of neighbouring entries where the second, at the larger load or slew, is the smaller."""
    pairs = []
    rows, columns = len(values), len(values[0])
    for row in range(rows if along_load else rows - 1):
        for column in range(columns - 1 if along_load else columns):
            after = (row, column + 1) if along_load else (row + 1, column)
            if values[after[0]][after[1]] < values[row][column]:
                pairs.append(((row, column), after))
    return pairs


def monotonic(cell: str, library: liberty_read.Cell, source: str) -> list[Finding]:
    """Tables that fall as load rises, and slew tables that fall as input slew rises.

    One finding a table and axis, whose error is its largest fall and whose change lists every falling pair.
    """
    findings = []
    for pin_name, pin in sorted(library.pins.items()):
        for timing in pin.timings:
            for name, table in sorted(timing.tables.items()):
                slews, loads, values = grid_of(table)
                for axis, along_load in (("load", True), ("input slew", False)):
                    if not along_load and name not in SLEW_TABLES:
                        continue
                    pairs = falls(values, along_load)
                    if not pairs:
                        continue

                    # Give the largest fall and list every pair
                    def drop(pair) -> float:
                        return values[pair[0][0]][pair[0][1]] - values[pair[1][0]][pair[1][1]]
                    before, after = max(pairs, key=drop)
                    listed = "; ".join(f"{values[one[0]][one[1]] * 1e12:.4g} ps at "
                                       f"{point_label(slews[one[0]], loads[one[1]])} to "
                                       f"{values[two[0]][two[1]] * 1e12:.4g} ps at "
                                       f"{point_label(slews[two[0]], loads[two[1]])}" for one, two in pairs)
                    findings.append(Finding(
                        "monotonic", cell, arc_name(pin_name, timing), f"{name} ({source})",
                        f"{point_label(slews[after[0]], loads[after[1]])}, falling with {axis}", None, None, None, "ps",
                        -drop((before, after)) * 1e12, table_bound(values[before[0]][before[1]]) * 1e12,
                        f"recharacterise; {len(pairs)} entries fall as {axis} rises: {listed}",
                        (slews[after[0]], loads[after[1]])))
    return findings


def same_entries(first: liberty_read.Table, second: liberty_read.Table) -> bool:
    """Whether two tables have one index and equal entries."""
    if first.index_1 != second.index_1 or first.index_2 != second.index_2:
        return False
    if [len(row) for row in first.values] != [len(row) for row in second.values]:
        return False
    return all(abs(one - two) <= EQUAL_SHARE * max(abs(one), abs(two))
               for row, other in zip(first.values, second.values) for one, two in zip(row, other))


def transition_equals_delay(cell: str, shipped: liberty_read.Cell) -> list[Finding]:
    """A shipped transition table equal, entry for entry, to the delay table of the same edge.

    Such a finding has no measure, so its error equals its bound and its severity is 1.
    """
    findings = []
    for pin_name, pin in sorted(shipped.pins.items()):
        for timing in pin.timings:
            for edge in ("rise", "fall"):
                delay, transition = timing.tables.get(f"cell_{edge}"), timing.tables.get(f"{edge}_transition")
                if delay is None or transition is None or not same_entries(delay, transition):
                    continue
                findings.append(Finding(
                    "transition_equals_delay", cell, arc_name(pin_name, timing), f"{edge}_transition",
                    "every entry", None, None, None, "", 1.0, 1.0,
                    f"recharacterise {edge}_transition; it repeats cell_{edge} entry for entry"))
    return findings


def edge_readings(cell: str, netlist: str, record: dict, pin: str, edge: str) -> dict:
    """The readings of one input pin and edge in a record: largest, least and per slew."""
    readings = record["pins"].get(pin, {}).get("readings", {}).get(edge)
    if not readings:
        raise FindingsError(f"{netlist} record of {cell}: pin {pin} has no {edge} readings")
    if any(key not in readings for key in ("largest", "least", "per_slew")):
        raise FindingsError(f"{netlist} record of {cell}: pin {pin} has garbled {edge} readings")
    return readings


def reading_at(cell: str, netlist: str, readings: dict, pin: str, edge: str, slew: float) -> float:
    """The reading of one pin and edge at one input slew."""
    found = [value for at, value in readings["per_slew"] if math.isclose(at, slew, rel_tol=1e-6)]
    if len(found) != 1:
        raise FindingsError(f"{netlist} record of {cell}: pin {pin} has no {edge} reading at {slew * 1e12:.4g} ps")
    return found[0]


def pin_capacitance(cell: str, shipped: liberty_read.Cell, plain: dict, extracted: dict | None,
                    slews: tuple[float, ...], tally: Tally) -> list[Finding]:
    """Each input pin's rise and fall apart, from the plain and the extracted record: the largest reading against
    the top of the shipped range and the least against its bottom; with no shipped range, the single value
    against the reading at the smallest index slew; and a single shipped value where the readings of rise and
    fall differ. Where extracted is None, the plain record alone gives unresolved findings."""
    records = {PLAIN: plain} if extracted is None else {PLAIN: plain, EXTRACTED: extracted}
    netlists = tuple(records)
    judged = netlists[-1]
    findings = []
    for pin_name in sorted(set().union(*(record["pins"] for record in records.values()))):
        pin = shipped.pins.get(pin_name)
        if pin is None:
            raise FindingsError(f"{cell}: the shipped Liberty has no pin {pin_name}")
        if pin.direction != "input":
            continue
        largest = {netlist: {} for netlist in netlists}
        for edge in ("rise", "fall"):
            readings = {netlist: edge_readings(cell, netlist, record, pin_name, edge)
                        for netlist, record in records.items()}
            for netlist in netlists:
                largest[netlist][edge] = readings[netlist]["largest"]["value"]

            # Compare the ends of a shipped range with the largest and least readings
            shipped_range = getattr(pin, f"{edge}_capacitance_range")
            if shipped_range is not None:
                for place, end, reading in (("top", shipped_range[1], "largest"),
                                            ("bottom", shipped_range[0], "least")):
                    extracted_value = readings[EXTRACTED][reading]["value"] if EXTRACTED in readings else None
                    found = resolve("pin_capacitance", cell, pin_name, f"{edge}_capacitance_range {place}",
                                    f"{reading} reading", "fF", end, readings[PLAIN][reading]["value"],
                                    extracted_value, capacitance_bound, tally)
                    if found:
                        findings.append(found)
                continue

            # Compare a single shipped value with the readings at the smallest index slew
            single = getattr(pin, f"{edge}_capacitance") or pin.capacitance
            if single is None:
                raise FindingsError(f"{cell}: shipped pin {pin_name} gives no {edge} capacitance")
            at_slew = {netlist: reading_at(cell, netlist, readings[netlist], pin_name, edge, slews[0])
                       for netlist in netlists}
            found = resolve("pin_capacitance", cell, pin_name, f"{edge}_capacitance", f"{slews[0] * 1e12:.4g} ps",
                            "fF", single, at_slew[PLAIN], at_slew.get(EXTRACTED), capacitance_bound, tally)
            if found:
                findings.append(found)

        # Flag one shipped value where rise and fall differ
        if pin.rise_capacitance is None or pin.fall_capacitance is None or \
                pin.rise_capacitance == pin.fall_capacitance:
            gaps = {netlist: largest[netlist]["rise"] - largest[netlist]["fall"] for netlist in netlists}
            bounds = {netlist: capacitance_bound(max(largest[netlist].values())) for netlist in netlists}
            if judged == PLAIN:
                # Judge the plain readings alone, whose values wait for the extracted layout
                if abs(gaps[PLAIN]) > bounds[PLAIN]:
                    value = pin.rise_capacitance or pin.capacitance
                    rise, fall = largest[PLAIN]["rise"], largest[PLAIN]["fall"]
                    findings.append(Finding(
                        "single_capacitance", cell, pin_name, "capacitance", "largest readings",
                        value * 1e15 if value else None, rise * 1e15, None, "fF", gaps[PLAIN] * 1e15,
                        bounds[PLAIN] * 1e15,
                        f"simulate the cell's extracted layout before writing values; the plain netlist gives rise "
                        f"{rise * 1e15:.3f} fF and fall {fall * 1e15:.3f} fF"))
            elif abs(gaps[EXTRACTED]) > bounds[EXTRACTED]:
                value = pin.rise_capacitance or pin.capacitance
                rise, fall = largest[EXTRACTED]["rise"], largest[EXTRACTED]["fall"]
                findings.append(Finding(
                    "single_capacitance", cell, pin_name, "capacitance", "largest readings",
                    value * 1e15 if value else None, largest[PLAIN]["rise"] * 1e15, rise * 1e15, "fF",
                    gaps[EXTRACTED] * 1e15, bounds[EXTRACTED] * 1e15,
                    f"write rise_capacitance {rise * 1e15:.3f} fF and fall_capacitance {fall * 1e15:.3f} fF "
                    f"(extracted netlist; plain netlist {largest[PLAIN]['rise'] * 1e15:.3f} and "
                    f"{largest[PLAIN]['fall'] * 1e15:.3f} fF)"))
            elif abs(gaps[PLAIN]) > bounds[PLAIN]:
                tally.layout[("single_capacitance", cell)] += 1
    return findings


def three_state_capacitance(cell: str, shipped: liberty_read.Cell, plain: dict, extracted: dict | None,
                            tally: Tally) -> list[Finding]:
    """The capacitance of each disabled three-state output, measured on both netlists, or on the plain one alone
    where extracted is None, against the shipped value of its edge."""
    records = {PLAIN: plain} if extracted is None else {PLAIN: plain, EXTRACTED: extracted}
    pins = {netlist: sorted(record.get("three_state", {})) for netlist, record in records.items()}
    if extracted is not None and pins[PLAIN] != pins[EXTRACTED]:
        raise FindingsError(f"{cell}: three-state pins {pins[PLAIN]} in the plain record, {pins[EXTRACTED]} in "
                            f"the extracted one")
    findings = []
    for pin_name in pins[PLAIN]:
        pin = shipped.pins.get(pin_name)
        readings = {netlist: record.get("output_pins", {}).get(pin_name) for netlist, record in records.items()}
        if pin is None or None in readings.values():
            raise FindingsError(f"{cell}: three-state pin {pin_name} has no measured or no shipped capacitance")
        for edge in ("rise", "fall"):
            measured = {netlist: reading.get(f"{edge}_capacitance") for netlist, reading in readings.items()}
            listed = getattr(pin, f"{edge}_capacitance") or pin.capacitance
            if None in measured.values() or listed is None:
                raise FindingsError(f"{cell}: pin {pin_name} lacks a {edge} capacitance, measured or shipped")
            found = resolve("three_state_capacitance", cell, pin_name, f"{edge}_capacitance",
                            "driver off, largest reading", "fF", listed, measured[PLAIN], measured.get(EXTRACTED),
                            capacitance_bound, tally)
            if found:
                findings.append(found)
    return findings


def nonlinear_delay(record: dict) -> list[Finding]:
    """Arcs whose switch-resistance fit departs from the line, with the load range where one R holds."""
    findings = []
    for item in fit_record(record):
        if item.fit.linear:
            continue
        span = item.fit.linear_range
        holds = f"{span[0] * 1e15:.4g} to {span[1] * 1e15:.4g} fF" if span else "no range of two loads"
        findings.append(Finding(
            "nonlinear_delay", item.cell, f"{item.related_pin}-{item.output_pin} combinational",
            f"cell_{item.output_edge}", "smallest index slew", None, None, None, "", item.fit.worst_residual_ratio,
            1.0,
            f"a single R holds from {holds}"))
    return findings


def ceff_outside(project, records: list[dict], own: dict, shipped: dict, thresholds) -> list[Finding]:
    """Ceff of every test net for each arc of its driver, at the first and last shipped index slew, against
    the arc's shipped load index. The error is how far Ceff lies outside, as a share of the nearer end.

    records and own are the plain netlist's, and so is every Ceff.
    """
    liberty = project.liberty_of(PLAIN)
    try:
        arcs = ceff_drawing.arcs_of(records, own, shipped, liberty, project.corner.liberty)
        nets = ceff_drawing.read_net_lengths(testnets.spef_folder(project.kit.record))
    except (ceff_drawing.CheckError, SpefError) as error:
        raise FindingsError(str(error)) from error
    draws = []
    for name, (net, length) in sorted(nets.items()):
        driver = driver_of(net).cell
        pins = testnets.sink_capacitance(net, "rise", liberty)
        for arc in [arc for arc in arcs if arc.cell == driver]:
            table = arc.shipped.tables[f"cell_{arc.output_edge}"]
            slews = ceff_drawing.axis_of(table, liberty_read.TRANSITION_VARIABLES)
            load = ceff_drawing.wire_capacitance(net) + sum(pins.values()) + arc.output_capacitance
            for slew in (slews[0], slews[-1]):
                draws.append(ceff_drawing.Draw(arc, net, slew, load, 1.0, length=length))
    currents = ceff_direct.output_currents(project, thresholds, draws)
    predictions = ceff_predict.predict_all(draws, currents, thresholds, project.corner.vdd, liberty, project.jobs)
    findings = []
    for draw, predicted in zip(draws, predictions):
        table = f"cell_{draw.arc.output_edge}"
        found = index_finding(draw.arc.cell, f"{draw.arc.related_pin}-{draw.arc.output_pin} combinational", table,
                              draw.net.name, draw.slew, predicted.ceff,
                              ceff_drawing.axis_of(draw.arc.shipped.tables[table], liberty_read.CAPACITANCE_VARIABLES))
        if found:
            findings.append(found)
    return findings


def index_finding(cell: str, arc: str, table: str, net: str, slew: float, ceff: float,
                  loads: tuple[float, ...]) -> Finding | None:
    """A Ceff below the first or above the last load index value; its bound is that end value, so the severity
    is how far Ceff lies outside as a share of the end it passes."""
    if loads[0] <= ceff <= loads[-1]:
        return None
    end = loads[0] if ceff < loads[0] else loads[-1]
    side = "below the first" if ceff < loads[0] else "above the last"
    return Finding("ceff_index", cell, arc, table, f"{net} at {slew * 1e12:.4g} ps", end * 1e15, ceff * 1e15, None,
                   "fF", (ceff - end) * 1e15, end * 1e15,
                   f"Ceff {ceff * 1e15:.2f} fF lies {side} index_2 value {end * 1e15:.2f} fF; extend index_2 to "
                   f"cover it, or drive {net} with a stronger cell", (slew, ceff))


def check_record(record, cell: str, netlist: str, path: Path) -> None:
    """Fail on a record that lacks a key, names another cell or comes from the other netlist."""
    if not isinstance(record, dict) or any(key not in record for key in RECORD_KEYS):
        raise FindingsError(f"{path}: garbled record; a record holds {', '.join(RECORD_KEYS)}")
    if record["cell"] != cell:
        raise FindingsError(f"{path}: record of {record['cell']}, not of {cell}")

    # Take a record without a netlist key as plain, since records written before extraction lack the key
    kind = record.get("netlist", PLAIN)
    if kind != netlist:
        raise FindingsError(f"{path}: record of the {kind} netlist where the {netlist} one belongs")


def netlists_of(project) -> tuple[str, ...]:
    """Both netlists, or the plain one alone where neither the extracted records nor the extracted Liberty exist,
    as for a kit whose cells this project does not extract; one without the other fails."""
    folder, liberty = project.records_of(EXTRACTED), project.liberty_of(EXTRACTED)
    if folder.is_dir() or liberty.is_file():
        if not folder.is_dir():
            raise FindingsError(f"{liberty} exists but {folder} does not: characterise the extracted netlists again")
        if not liberty.is_file():
            raise FindingsError(f"{liberty} missing: write the {EXTRACTED} Liberty first")
        return NETLISTS
    return PLAIN_ONLY


def read_inputs(project, cells: list[str]) -> Inputs:
    """The records and own Liberty files of the cells on every netlist there is, the shipped cells and the shipped
    header; a missing, garbled or mismatched input fails, naming its file."""
    netlists = netlists_of(project)
    records, own = {}, {}
    for netlist in netlists:
        folder = project.records_of(netlist)
        try:
            records[netlist] = [read_record(folder, cell) for cell in cells]
        except CharacterisationError as error:
            raise FindingsError(str(error)) from error
        for cell, record in zip(cells, records[netlist]):
            check_record(record, cell, netlist, folder / f"{cell}.json")

    # Take the disable arcs that the plain second reading leaves out of the extracted library too
    if EXTRACTED in records:
        try:
            records[EXTRACTED] = [inherit_left_out(record, project.records_of(PLAIN))
                                  for record in records[EXTRACTED]]
        except CharacterisationError as error:
            raise FindingsError(str(error)) from error

    # Read each own Liberty
    for netlist in netlists:
        path = project.liberty_of(netlist)
        if not path.is_file():
            raise FindingsError(f"{path} missing: write the {netlist} Liberty first")
        try:
            _, own[netlist] = liberty_read.read_library(path, cells)
        except liberty_read.LibertyError as error:
            raise FindingsError(f"{netlist} own Liberty: {error}") from error
    header, shipped = liberty_read.read_library(project.corner.liberty, cells)
    return Inputs(records, own, shipped, header, netlists)


def collect(project, inputs: Inputs, tally: Tally, with_ceff: bool = True) -> list[Finding]:
    """Every finding of the read cells, on both netlists or on the plain one alone."""
    findings = []
    both = EXTRACTED in inputs.netlists
    for number, plain in enumerate(inputs.records[PLAIN]):
        extracted = inputs.records[EXTRACTED][number] if both else None
        cell = plain["cell"]
        pins = list(plain["inputs"])
        if both and list(extracted["inputs"]) != pins:
            raise FindingsError(f"{cell}: inputs {pins} in the plain record, {list(extracted['inputs'])} in the "
                                f"extracted one")
        shipped = inputs.shipped[cell]
        simulations = [Simulation(netlist, inputs.own[netlist][cell], simulated_when(record, pins))
                       for netlist, record in ((PLAIN, plain), (EXTRACTED, extracted)) if record is not None]
        before = sum(tally.layout.values())

        # Compare tables on every netlist, and judge logic on the plain one
        extracted_simulation = simulations[1] if both else None
        findings += compare_tables(cell, shipped, simulations[0], extracted_simulation, pins, tally,
                                   left_out_arcs([record for record in (plain, extracted) if record is not None]))
        findings += logic_findings(cell, shipped, simulations[0].cell, plain, tally)

        # Check the shape of the shipped and every own table
        findings += monotonic(cell, shipped, "shipped")
        findings += monotonic(cell, simulations[0].cell, "own")
        if both:
            findings += monotonic(cell, simulations[1].cell, "own extracted")
        findings += transition_equals_delay(cell, shipped)

        # Compare capacitances on every netlist
        slews = sorted({slew for grid in plain["grids"] for slew in grid["slews"]})
        if not slews:
            raise FindingsError(f"plain record of {cell}: no grid has an input slew")
        findings += pin_capacitance(cell, shipped, plain, extracted, tuple(slews), tally)
        findings += three_state_capacitance(cell, shipped, plain, extracted, tally)
        findings += nonlinear_delay(plain)
        print(f"findings: {cell}: {sum(finding.cell == cell for finding in findings)} findings, "
              f"{sum(tally.layout.values()) - before} differences of the layout", flush=True)
    if with_ceff:
        findings += ceff_outside(project, inputs.records[PLAIN], inputs.own[PLAIN], inputs.shipped,
                                 inputs.header.thresholds)
    return findings


def write_csv(findings: list[Finding], path: Path, corner: str, netlists: tuple[str, ...] = NETLISTS) -> None:
    """Every finding, worst first, for tools, with a figure column for each netlist read."""
    path.parent.mkdir(parents=True, exist_ok=True)
    both = EXTRACTED in netlists
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["rank", "kind", "status", "cell", "arc", "table", "corner", "index", "shipped", "plain",
                         *(["extracted"] if both else []), "unit", "error", "bound", "severity", "change"])
        for rank, finding in enumerate(ranked(findings), start=1):
            writer.writerow([rank, finding.kind, finding.status, finding.cell, finding.arc, finding.table, corner,
                             finding.index, number(finding.shipped), number(finding.plain),
                             *([number(finding.extracted)] if both else []), finding.unit, f"{finding.error:.6g}",
                             f"{finding.bound:.6g}", f"{finding.severity:.6g}", finding.change])


def number(value: float | None) -> str:
    return "" if value is None else f"{value:.6g}"


def errors_of(tally: Tally, netlist: str) -> dict:
    """One netlist's percent errors by arc class and delay or slew."""
    return {(name, quantity): values for (kind, name, quantity), values in tally.errors.items() if kind == netlist}


def histograms(errors: dict, folder: Path, corner: str, stem: str, netlist: str = EXTRACTED) -> list[Path]:
    """One PNG each for delay and slew, a panel per arc class, of shipped less the netlist's simulation in
    percent."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    paths = []
    for quantity in ("delay", "slew"):
        figure, panels = pyplot.subplots(1, len(CLASSES), figsize=(12, 2.6), dpi=80, sharey=False)
        for panel, name in zip(panels, CLASSES):
            values = errors.get((name, quantity), [])
            if values:
                panel.hist(values, bins=20, color="0.35")
            panel.set_title(f"{name} ({len(values)})", fontsize=9)
            panel.set_xlabel(f"shipped - {netlist} (%)", fontsize=8)
            panel.tick_params(labelsize=7)
        figure.suptitle(f"{quantity} at {corner}: shipped tables against the {netlist}-netlist simulation",
                        fontsize=10)
        figure.tight_layout()
        path = folder / f"{stem}_{quantity}.png"
        figure.savefig(path, metadata={"Software": None})
        pyplot.close(figure)
        paths.append(path)
    return paths


def count_table(cells: list[str], kinds: tuple[str, ...], count) -> list[str]:
    """A Markdown table of count(kind, cell) by kind and cell, with totals."""
    lines = ["| kind | " + " | ".join(cells) + " | all |", "|---|" + "---|" * (len(cells) + 1)]
    for kind in kinds:
        counts = [count(kind, cell) for cell in cells]
        lines.append(f"| {kind} | " + " | ".join(str(value) for value in counts) + f" | {sum(counts)} |")
    totals = [sum(count(kind, cell) for kind in kinds) for cell in cells]
    lines.append("| all | " + " | ".join(str(value) for value in totals) + f" | {sum(totals)} |")
    return lines


def kinds_of(findings: list[Finding]) -> tuple[str, ...]:
    """Every kind of the report, with the shipped-form kinds that occur."""
    return KINDS + tuple(kind for kind in SHIPPED_FORM_KINDS if any(finding.kind == kind for finding in findings))


def report(findings: list[Finding], tally: Tally, corner, runs: dict[str, str], command: str, pictures: list[Path],
           cells: list[str], csv_path: str, sample: bool = False, netlists: tuple[str, ...] = NETLISTS) -> str:
    """The Markdown report: counts by kind and cell, by status and of the differences of the layout, the worst
    findings and the histograms. With the plain netlist alone, the report says so and gives no extracted
    figure."""
    order = ranked(findings)
    named = list(cells)
    cells = sorted(set(cells) | {finding.cell for finding in findings})
    coverage = (f"It covers the sample {', '.join(named)} only. " if sample else "")
    both = EXTRACTED in netlists
    if both:
        lines = [
            f"# Findings at {corner.name}",
            "",
            f"Generated by `{command}` (impedance_audit/findings.py) from plain run {runs[PLAIN]}, extracted run "
            f"{runs[EXTRACTED]}: the shipped Liberty of {corner.name} against ngspice on the kit's plain transistor "
            f"netlists and on netlists extracted from the kit's layout by Magic, capacitance only, {corner.section}, "
            f"{corner.vdd:g} V, {corner.temperature:g} C. {coverage}Do not edit; run the command again. The full "
            f"list, worst first, is {csv_path}.",
            "",
            "Each shipped table entry and pin capacitance is compared with both simulations. Where the extracted "
            "simulation differs from the shipped figure by more than the bound, the finding is resolved, and the "
            f"extracted figure is the value to write. The bound is taken on the extracted figure: {TABLE_PERCENT:g} "
            f"% of it or {TABLE_SECONDS * 1e12:g} ps for tables and {CAPACITANCE_PERCENT:g} % or "
            f"{CAPACITANCE_FARADS * 1e15:g} fF for capacitances, whichever is larger. Where only the plain "
            "simulation differs past its bound, the layout parasitics account for the difference. Such a case "
            "raises no finding, and the section on differences of the layout counts it. Logic, nonlinear delay and "
            "Ceff index findings come from the plain netlists, stuck entries from the extracted ones, and monotonic "
            "findings from the shipped and both own libraries. These findings stay open.",
        ]
    else:
        lines = [
            f"# Findings at {corner.name}",
            "",
            f"Generated by `{command}` (impedance_audit/findings.py) from plain run {runs[PLAIN]}: the shipped "
            f"Liberty of {corner.name} against ngspice on the kit's plain transistor netlists, {corner.section}, "
            f"{corner.vdd:g} V, {corner.temperature:g} C. {coverage}Do not edit; run the command again. The full "
            f"list, worst first, is {csv_path}.",
            "",
            "This project does not extract this kit's cells, so every figure here comes from the plain netlists "
            "alone, and the report gives no extracted figure. Each shipped table entry and pin capacitance is "
            "compared with the plain simulation. Where the two differ by more than the bound, the finding is "
            "unresolved. The layout's parasitics may account for part of the difference, so the finding gives the "
            "plain figure and no value to write. The bound is taken on the plain figure: "
            f"{TABLE_PERCENT:g} % of it or {TABLE_SECONDS * 1e12:g} ps for tables and {CAPACITANCE_PERCENT:g} % or "
            f"{CAPACITANCE_FARADS * 1e15:g} fF for capacitances, whichever is larger. Logic, nonlinear delay, Ceff "
            "index and stuck-entry findings come from the plain netlists, and monotonic findings from the shipped "
            "and the own libraries. These findings stay open.",
        ]

    # Describe the shipped-form kinds that occur
    kinds = kinds_of(findings)
    if "index_below_pin" in kinds:
        lines += ["", "An index_below_pin finding names an arc of a three-state output whose shipped load index "
                  "begins below the output's own capacitance. Its first entries stand for loads that no net can "
                  "give, so they are compared with nothing, and the own library begins that index at no external "
                  "load. The finding has no measure, so its severity is 1."]
    if "scalar_table" in kinds:
        lines += ["", "A scalar_table finding names a shipped table given as one value for every point. It is "
                  "held against the own table of the same name, and its error is the scalar less the simulated "
                  "entry furthest from it. On an arc that the own library leaves out, it has no measure, so its "
                  "severity is 1."]
    lines += ["", "## Counts", ""]
    lines += count_table(cells, kinds, lambda kind, cell: sum(finding.kind == kind and finding.cell == cell
                                                              for finding in findings))
    if both:
        lines += ["", "## Status", "",
                  "A table or capacitance finding would stay unresolved, with no value, only for a cell without an "
                  "extracted netlist. This command reads both netlists of every cell, so none is unresolved.", ""]
    else:
        lines += ["", "## Status", "",
                  "No cell of this kit has an extracted netlist, so every table and capacitance finding is "
                  "unresolved, with the plain figure beside the shipped one and no value to write.", ""]
    lines += ["| status | findings |", "|---|---|"]
    for status in ("resolved", "unresolved", "open"):
        lines.append(f"| {status} | {sum(finding.status == status for finding in findings)} |")
    lines += ["", "## Differences of the layout", ""]
    if both:
        lines += ["Shipped figures that differ from the plain simulation past the bound and from the extracted one "
                  "within it, by kind and cell. They raise no finding.", ""]
        lines += count_table(cells, RESOLVED, lambda kind, cell: tally.layout[(kind, cell)])
    else:
        lines.append("Without an extracted netlist, no difference can be put down to the layout, so this run "
                     "counts none.")
    figures = "shipped | plain | extracted |" if both else "shipped | plain |"
    lines += ["", f"## Worst {WORST_SHOWN}", "",
              "Severity is the error over its bound. Figures are in the unit given, and a resolved finding's error "
              "is the shipped figure less the extracted one." if both else
              "Severity is the error over its bound. Figures are in the unit given, and an unresolved finding's "
              "error is the shipped figure less the plain one.", "",
              f"| rank | kind | status | cell | arc | table | corner | index | {figures} unit "
              "| error | severity | what to change |", "|---|" + "---|" * (14 if both else 13)]
    for rank, finding in enumerate(order[:WORST_SHOWN], start=1):
        values = f"{number(finding.shipped)} | {number(finding.plain)} | "
        if both:
            values += f"{number(finding.extracted)} | "
        lines.append(f"| {rank} | {finding.kind} | {finding.status} | {finding.cell} | {finding.arc} | "
                     f"{finding.table} | {corner.name} | {finding.index} | {values}"
                     f"{finding.unit} | {finding.error:+.4g} | {finding.severity:.3g} | {finding.change} |")
    lines += ["", "## Arcs left out", "",
              "An arc whose own model misses one of its checks is left out of the own library of that netlist. "
              "Its shipped tables are compared with neither netlist, because a table finding needs both." if both
              else "An arc whose own model misses one of its checks is left out of the own library. Its shipped "
              "tables are compared with nothing.", ""]
    if tally.left_out:
        lines += ["| cell | arc | check | netlist | slew (ps) | error (%) |", "|---|---|---|---|---|---|"]
        for cell, arc, miss in sorted(tally.left_out, key=lambda item: (item[0], item[1])):
            lines.append(f"| {cell} | {arc} | {miss['check']} | {miss.get('netlist', PLAIN)} | "
                         f"{miss['slew'] * 1e12:.4g} | {miss['error_percent']:+.1f} |")
    else:
        lines.append("No arc is left out.")
    simulated = ("on both netlists, so every shipped entry has a plain and an extracted figure" if both else
                 "on the plain netlist, so every shipped entry has a plain figure")
    lines += ["", "## Shipped when groups", "",
              "Each own Liberty writes each arc without `when` and one `when` for each cube of a minimal cover of "
              "the side states that set its sense. A shipped `when` group with another condition is simulated on "
              f"its own shipped index at the slowest side state that its condition allows, {simulated}. The table "
              "findings above compare them like the others."]
    if tally.split:
        lines += ["", "## Arcs split by sense", "",
                  "The shipped Liberty writes these arcs as one unate group without `when` for each sense. Each group "
                  "is compared, entry by entry, with the slowest of the own `when` groups of its sense. The logic "
                  "check needs one shipped group without `when`, so it is not made on these arcs.", ""]
        lines += [f"- {cell} {arc}" for cell, arc in sorted(set(tally.split))]
    if both:
        lines += ["", "## Error histograms", "",
                  "Each shipped entry against the extracted simulation at the same index point, in percent of the "
                  "simulated value, by arc class. The medians give the plain simulation beside it.", "",
                  "| class | delay entries | delay median, plain (%) | delay median, extracted (%) | slew entries "
                  "| slew median, plain (%) | slew median, extracted (%) |", "|---|---|---|---|---|---|---|"]
    else:
        lines += ["", "## Error histograms", "",
                  "Each shipped entry against the plain simulation at the same index point, in percent of the "
                  "simulated value, by arc class.", "",
                  "| class | delay entries | delay median, plain (%) | slew entries | slew median, plain (%) |",
                  "|---|---|---|---|---|"]
    errors = {netlist: errors_of(tally, netlist) for netlist in netlists}
    judged = netlists[-1]
    for name in CLASSES:
        row = [name]
        for quantity in ("delay", "slew"):
            values = {netlist: sorted(errors[netlist].get((name, quantity), [])) for netlist in netlists}
            row += [str(len(values[judged]))] + [f"{median(values[netlist]):+.1f}" if values[netlist] else ""
                                                 for netlist in netlists]
        lines.append("| " + " | ".join(row) + " |")
    lines += [""] + [f"![{path.stem}]({path.name})" for path in pictures]
    return "\n".join(lines) + "\n"


def median(values: list[float]) -> float:
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else (values[middle - 1] + values[middle]) / 2


def command_findings(project, cells: list[str] | None = None) -> None:
    """Collect, rank and write every finding, the CSV, the histograms and the report.

    cells names a sample, as CI runs it; its report and CSV take the suffix _sample. None means every job cell.
    """
    started = time.monotonic()
    print("stage findings: start", flush=True)
    sample = cells is not None
    if sample:
        unknown = [cell for cell in cells if cell not in project.cells]
        if unknown or not cells:
            raise FindingsError(f"cells not in the job: {', '.join(unknown) or 'none given'}; the job has "
                                f"{', '.join(project.cells)}")
        cells = list(dict.fromkeys(cells))
    else:
        cells = list(project.cells)
    command = f"impedance-audit findings{project.job_flag} --corner {project.corner_name}"
    if sample:
        command += "".join(f" --cell {cell}" for cell in cells)
    stem = f"findings_{project.corner_name}{'_sample' if sample else ''}"

    # Read every netlist's inputs and name their runs
    inputs = read_inputs(project, cells)
    runs = {netlist: digest(*(json.dumps(record, sort_keys=True) for record in inputs.records[netlist]))[:16]
            for netlist in inputs.netlists}
    if EXTRACTED in inputs.netlists:
        print(f"findings: {len(cells)} cells, plain run {runs[PLAIN]}, extracted run {runs[EXTRACTED]}", flush=True)
    else:
        print(f"findings: {len(cells)} cells, plain run {runs[PLAIN]}; no extracted records at "
              f"{project.records_of(EXTRACTED)} nor extracted Liberty, so the findings come from the plain "
              f"netlists alone and stay unresolved", flush=True)
    tally = Tally()
    findings = collect(project, inputs, tally)

    # Write the CSV, the histograms and the report
    folder = project.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    csv_path = project.build / "findings" / f"{stem}.csv"
    write_csv(findings, csv_path, project.corner_name, inputs.netlists)
    judged = inputs.netlists[-1]
    pictures = histograms(errors_of(tally, judged), folder, project.corner_name, stem, judged)
    path = folder / f"{stem}.md"
    path.write_text(report(findings, tally, project.corner, runs, command, pictures, cells, str(csv_path), sample,
                           inputs.netlists))
    for kind in KINDS + SHIPPED_FORM_KINDS:
        print(f"findings: {kind} = {sum(finding.kind == kind for finding in findings)}", flush=True)
    for status in ("resolved", "unresolved", "open"):
        print(f"findings: {status} = {sum(finding.status == status for finding in findings)}", flush=True)
    for kind in RESOLVED:
        print(f"findings: layout differences, {kind} = "
              f"{sum(count for (name, _), count in tally.layout.items() if name == kind)}", flush=True)
    print(f"findings: wrote {path} and {csv_path}", flush=True)
    print(f"stage findings: {time.monotonic() - started:.1f} s", flush=True)
