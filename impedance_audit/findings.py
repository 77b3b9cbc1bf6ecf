"""Findings for the kit maintainers: the shipped Liberty against the project's own simulation."""

import csv
import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells as cell_logic
from .characterise import CharacterisationError, read_record, state_label
from .interconnect import check as ceff_check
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
WORST_SHOWN = 30

# Kinds of finding, in the order of the report
KINDS = ("table", "logic", "ceff_index", "monotonic", "pin_capacitance", "single_capacitance", "nonlinear_delay",
         "three_state_capacitance", "transition_equals_delay", "stuck_entries")

# Kinds whose difference stays unresolved until the cell is simulated from its extracted netlist
UNRESOLVED = frozenset({"table", "pin_capacitance", "single_capacitance", "three_state_capacitance"})

# Arc classes of the histograms
CLASSES = ("positive_unate", "negative_unate", "non_unate", "three_state_enable", "three_state_disable")

# Delay and slew tables of each output edge
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")


class FindingsError(RuntimeError):
    """An input of the findings is missing, garbled or does not match the other inputs."""


@dataclass(frozen=True)
class Finding:
    """One finding: where it is, the shipped and simulated figures, the error over its bound and what to change.

    Figures are in ps for tables and fF for capacitances, as unit says; error is shipped less simulated in that
    unit, or the shortfall or excess for a Ceff outside the index. position orders equal severities within a
    table, and is (slew, load) in seconds and farads where the finding has an index point.
    """
    kind: str
    cell: str
    arc: str
    table: str
    index: str
    shipped: float | None
    simulated: float | None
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
        return "unresolved" if self.kind in UNRESOLVED else "open"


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
    """Every timing group of a cell by output pin, related pin, timing type and when."""
    found = {}
    for pin_name, pin in cell.pins.items():
        for timing in pin.timings:
            key = (pin_name, timing.related_pin, timing.timing_type, when_signature(timing.when, inputs))
            if key in found:
                raise FindingsError(f"{cell.name}: two timing groups {arc_name(pin_name, timing)}")
            found[key] = (pin_name, timing)
    return found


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


def own_shift(cell: str, pin: str, name: str, shipped: liberty_read.Cell, own: liberty_read.Cell) -> float:
    """What to add to a shipped load index value to reach the own one at the same external load.

    A three-state output's index holds the pin's own capacitance for the table's edge, and the own Liberty
    writes the measured one, so the two indexes differ by the difference of the two. Other pins need nothing.
    """
    if not shipped.pins[pin].three_state:
        return 0.0
    edge = "rise" if "rise" in name else "fall"
    listed = getattr(shipped.pins[pin], f"{edge}_capacitance")
    measured = getattr(own.pins[pin], f"{edge}_capacitance")
    if listed is None or measured is None:
        raise FindingsError(f"{cell} pin {pin}: no {edge}_capacitance in the shipped or the own Liberty")
    return measured - listed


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


def compare_tables(cell: str, shipped: liberty_read.Cell, own: liberty_read.Cell, inputs: list[str],
                   errors: dict, when_tables: dict | None = None) -> list[Finding]:
    """Each shipped entry against the own table at the same index point.

    errors collects the percent error of every entry by class and by delay or slew, for the histograms. A
    shipped when group whose condition the own Liberty does not write is compared with its table from
    when_tables, simulated on the shipped index; every shipped group must find a table.
    """
    own_timings = {**timings_of(own, inputs), **(when_tables or {})}
    findings = []
    for key, (pin, timing) in sorted(timings_of(shipped, inputs).items(), key=lambda item: repr(item[0])):
        arc = arc_name(pin, timing)
        if key not in own_timings:
            raise FindingsError(f"{cell} {arc}: neither the own Liberty nor the record has its table; "
                                f"characterise again")
        mine = own_timings[key][1]
        for name, table in sorted(timing.tables.items()):
            if name not in mine.tables:
                raise FindingsError(f"{cell} {arc}: the own Liberty has no {name}")
            slews, loads, slew_first = axes(table)
            own_slews, own_loads, own_first = axes(mine.tables[name])
            quantity = "delay" if name in DELAY_TABLES else "slew"
            shift = own_shift(cell, pin, name, shipped, own)
            pairs = [[(0.0, 0.0)] * len(loads) for _ in slews]
            for slew_place, slew in enumerate(slews):
                for load_place, load in enumerate(loads):
                    listed = entry(table, slew_place, load_place, slew_first)
                    simulated = entry(mine.tables[name], position_of(slew, own_slews, f"{cell} {arc} {name}"),
                                      position_of(load + shift, own_loads, f"{cell} {arc} {name}"), own_first)
                    if not (math.isfinite(listed) and math.isfinite(simulated) and simulated != 0):
                        raise FindingsError(f"{cell} {arc} {name} at {point_label(slew, load)}: shipped "
                                            f"{listed!r} s, simulated {simulated!r} s")
                    pairs[slew_place][load_place] = (listed, simulated)
                    errors.setdefault((arc_class(timing), quantity), []).append(
                        100 * (listed - simulated) / abs(simulated))
                    difference = listed - simulated
                    if abs(difference) > table_bound(simulated):
                        findings.append(Finding(
                            "table", cell, arc, name, point_label(slew, load), listed * 1e12, simulated * 1e12, "ps",
                            difference * 1e12, table_bound(simulated) * 1e12,
                            f"unresolved until extracted: shipped {listed * 1e12:.2f} ps against "
                            f"{simulated * 1e12:.2f} ps on the plain netlist "
                            f"({100 * difference / abs(simulated):+.1f} %); "
                            f"recharacterise the table once the extracted netlist confirms it",
                            (slew, load)))
            along = [("input slew", True)] + ([] if timing.timing_type == "three_state_disable" else [("load", False)])
            for axis, along_slew in along:
                findings += stuck_entries(cell, arc, name, slews, loads, pairs, axis, along_slew)
    return findings


def logic_findings(cell: str, shipped: liberty_read.Cell, own: liberty_read.Cell, record: dict) -> list[Finding]:
    """Shipped combinational arcs without when whose delay tables run faster than the slowest side state that
    they allow, where another side state matches them better.

    The slowest state at each shipped index point is the own table of the arc without when. The side state
    that the shipped table matches best is the one whose largest miss over its bound is least at the five screen
    points, where every state was simulated; ties go to the earlier state. One finding a table names its worst
    point, where the shipped entry falls furthest below the slowest state, and its error is that shortfall.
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
            "logic", cell, arc, name, point_label(slew, load), listed * 1e12, slowest * 1e12, "ps",
            (listed - slowest) * 1e12, table_bound(slowest) * 1e12,
            f"the shipped table matches side state {state_label(best)} best at the screen points, while the "
            f"slowest state that the arc allows here is {state_label(slowest_state)}; write the tables of "
            f"{state_label(slowest_state)}", (slew, load)))
    return findings


def stuck_entries(cell: str, arc: str, name: str, slews: tuple[float, ...], loads: tuple[float, ...],
                  pairs: list[list[tuple[float, float]]], axis: str, along_slew: bool) -> list[Finding]:
    """Runs of STUCK_RUN or more neighbouring shipped entries along one axis that hold one value, within
    STUCK_SHARE, while the simulated entries at the same points spread past the table bound of their largest.

    pairs holds (shipped, simulated) in seconds, rows of slew. The error is the simulated spread.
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
                        first * 1e12, None, "ps", spread * 1e12, bound * 1e12,
                        f"recharacterise; {len(run)} entries along {axis} hold {first * 1e12:.4g} ps while the "
                        f"simulation runs from {simulated[0] * 1e12:.4g} to {simulated[-1] * 1e12:.4g} ps",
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
                        f"{point_label(slews[after[0]], loads[after[1]])}, falling with {axis}", None, None, "ps",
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
                    "every entry", None, None, "", 1.0, 1.0,
                    f"recharacterise {edge}_transition; it repeats cell_{edge} entry for entry"))
    return findings


def capacitance_finding(kind: str, cell: str, pin: str, table: str, index: str, shipped: float, measured: float,
                        change: str) -> Finding | None:
    """A capacitance finding when shipped and measured differ past both 3 % and 0.1 fF."""
    difference = shipped - measured
    if abs(difference) <= capacitance_bound(measured):
        return None
    return Finding(kind, cell, pin, table, index, shipped * 1e15, measured * 1e15, "fF", difference * 1e15,
                   capacitance_bound(measured) * 1e15, change)


def pin_capacitance(cell: str, shipped: liberty_read.Cell, record: dict, slews: tuple[float, ...]) -> list[Finding]:
    """Each input pin's rise and fall apart: the largest reading against the top of the shipped range and the
    least against its bottom; with no shipped range, the single value against the reading at the smallest
    index slew; and a single shipped value where the readings of rise and fall differ."""
    findings = []
    for pin_name, reading in sorted(record["pins"].items()):
        pin = shipped.pins.get(pin_name)
        if pin is None:
            raise FindingsError(f"{cell}: the shipped Liberty has no pin {pin_name}")
        if pin.direction != "input":
            continue
        largest = {}
        for edge in ("rise", "fall"):
            readings = reading.get("readings", {}).get(edge)
            if not readings:
                raise FindingsError(f"record of {cell}: pin {pin_name} has no {edge} readings")
            largest[edge] = readings["largest"]["value"]
            least = readings["least"]["value"]
            shipped_range = getattr(pin, f"{edge}_capacitance_range")
            unresolved = "unresolved until extracted: measured on the plain netlist"
            if shipped_range is not None:
                for place, measured, end in (("top", largest[edge], shipped_range[1]),
                                             ("bottom", least, shipped_range[0])):
                    found = capacitance_finding(
                        "pin_capacitance", cell, pin_name, f"{edge}_capacitance_range {place}",
                        f"{'largest' if place == 'top' else 'least'} reading", end, measured,
                        f"{unresolved} {measured * 1e15:.3f} fF against the range {place} {end * 1e15:.3f} fF")
                    if found:
                        findings.append(found)
                continue
            single = getattr(pin, f"{edge}_capacitance") or pin.capacitance
            if single is None:
                raise FindingsError(f"{cell}: shipped pin {pin_name} gives no {edge} capacitance")
            at_slew = [value for slew, value in readings["per_slew"] if math.isclose(slew, slews[0], rel_tol=1e-6)]
            if len(at_slew) != 1:
                raise FindingsError(f"record of {cell}: pin {pin_name} has no {edge} reading at "
                                    f"{slews[0] * 1e12:.4g} ps")
            found = capacitance_finding("pin_capacitance", cell, pin_name, f"{edge}_capacitance",
                                        f"{slews[0] * 1e12:.4g} ps", single, at_slew[0],
                                        f"{unresolved} {at_slew[0] * 1e15:.3f} fF at {slews[0] * 1e12:.4g} ps")
            if found:
                findings.append(found)

        # Flag one shipped value where rise and fall differ
        if pin.rise_capacitance is None or pin.fall_capacitance is None or \
                pin.rise_capacitance == pin.fall_capacitance:
            gap = largest["rise"] - largest["fall"]
            if abs(gap) > capacitance_bound(max(largest.values())):
                value = pin.rise_capacitance or pin.capacitance
                findings.append(Finding(
                    "single_capacitance", cell, pin_name, "capacitance", "largest readings",
                    value * 1e15 if value else None, largest["rise"] * 1e15, "fF", gap * 1e15,
                    capacitance_bound(max(largest.values())) * 1e15,
                    f"unresolved until extracted: give rise_capacitance {largest['rise'] * 1e15:.3f} fF and "
                    f"fall_capacitance {largest['fall'] * 1e15:.3f} fF apart"))
    return findings


def three_state_capacitance(cell: str, shipped: liberty_read.Cell, record: dict) -> list[Finding]:
    """The measured capacitance of each disabled three-state output against the shipped value of its edge."""
    findings = []
    for pin_name in sorted(record.get("three_state", {})):
        reading = record.get("output_pins", {}).get(pin_name)
        pin = shipped.pins.get(pin_name)
        if reading is None or pin is None:
            raise FindingsError(f"{cell}: three-state pin {pin_name} has no measured or no shipped capacitance")
        for edge in ("rise", "fall"):
            measured = reading.get(f"{edge}_capacitance")
            listed = getattr(pin, f"{edge}_capacitance") or pin.capacitance
            if measured is None or listed is None:
                raise FindingsError(f"{cell}: pin {pin_name} lacks a {edge} capacitance, measured or shipped")
            found = capacitance_finding("three_state_capacitance", cell, pin_name, f"{edge}_capacitance",
                                        "driver off, largest reading", listed, measured,
                                        f"unresolved until extracted: measured {measured * 1e15:.3f} fF with the "
                                        f"driver off")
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
            f"cell_{item.output_edge}", "smallest index slew", None, None, "", item.fit.worst_residual_ratio, 1.0,
            f"a single R holds from {holds}"))
    return findings


def ceff_outside(project, records: list[dict], own: dict, shipped: dict, thresholds) -> list[Finding]:
    """Ceff of every test net for each arc of its driver, at the first and last shipped index slew, against
    the arc's shipped load index. The error is how far Ceff lies outside, as a share of the nearer end."""
    try:
        arcs = ceff_check.arcs_of(records, own, shipped, project.liberty, project.corner.liberty)
        nets = ceff_check.read_net_lengths(ceff_check.NETS)
    except (ceff_check.CheckError, SpefError) as error:
        raise FindingsError(str(error)) from error
    draws = []
    for name, (net, length) in sorted(nets.items()):
        driver = driver_of(net).cell
        pins = ceff_check.testnets.sink_capacitance(net, "rise", project.liberty)
        for arc in [arc for arc in arcs if arc.cell == driver]:
            table = arc.shipped.tables[f"cell_{arc.output_edge}"]
            slews = ceff_check.axis_of(table, liberty_read.TRANSITION_VARIABLES)
            load = ceff_check.wire_capacitance(net) + sum(pins.values()) + arc.output_capacitance
            for slew in (slews[0], slews[-1]):
                draws.append(ceff_check.Draw(arc, net, slew, load, 1.0, length=length))
    currents = ceff_check.output_currents(project, thresholds, draws)
    findings = []
    for draw, current in zip(draws, currents):
        predicted = ceff_check.predict(draw, thresholds, project.corner.vdd, project.liberty, current)
        table = f"cell_{draw.arc.output_edge}"
        found = index_finding(draw.arc.cell, f"{draw.arc.related_pin}-{draw.arc.output_pin} combinational", table,
                              draw.net.name, draw.slew, predicted.ceff,
                              ceff_check.axis_of(draw.arc.shipped.tables[table], liberty_read.CAPACITANCE_VARIABLES))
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
    return Finding("ceff_index", cell, arc, table, f"{net} at {slew * 1e12:.4g} ps", end * 1e15, ceff * 1e15, "fF",
                   (ceff - end) * 1e15, end * 1e15,
                   f"Ceff {ceff * 1e15:.2f} fF lies {side} index_2 value {end * 1e15:.2f} fF; extend index_2 to "
                   f"cover it, or drive {net} with a stronger cell", (slew, ceff))


def read_inputs(project) -> tuple[list[dict], dict, dict, object]:
    """Records, own and shipped cells, and the shipped header; any missing or garbled input fails."""
    try:
        records = [read_record(project.records, cell) for cell in project.cells]
    except CharacterisationError as error:
        raise FindingsError(str(error)) from error
    if not project.liberty.is_file():
        raise FindingsError(f"{project.liberty} missing: write the Liberty first")
    _, own = liberty_read.read_library(project.liberty, project.cells)
    header, shipped = liberty_read.read_library(project.corner.liberty, project.cells)
    return records, own, shipped, header


def collect(project, records: list[dict], own: dict, shipped: dict, header, errors: dict,
            with_ceff: bool = True) -> list[Finding]:
    """Every finding of every built cell."""
    findings = []
    for record in records:
        cell = record["cell"]
        inputs = list(record["inputs"])
        findings += compare_tables(cell, shipped[cell], own[cell], inputs, errors, simulated_when(record, inputs))
        findings += logic_findings(cell, shipped[cell], own[cell], record)
        findings += monotonic(cell, shipped[cell], "shipped")
        findings += monotonic(cell, own[cell], "own")
        findings += transition_equals_delay(cell, shipped[cell])
        slews = sorted({slew for grid in record["grids"] for slew in grid["slews"]})
        findings += pin_capacitance(cell, shipped[cell], record, tuple(slews))
        findings += three_state_capacitance(cell, shipped[cell], record)
        findings += nonlinear_delay(record)
        print(f"findings: {cell}: {sum(finding.cell == cell for finding in findings)} findings", flush=True)
    if with_ceff:
        findings += ceff_outside(project, records, own, shipped, header.thresholds)
    return findings


def write_csv(findings: list[Finding], path: Path, corner: str) -> None:
    """Every finding, worst first, for tools."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["rank", "kind", "status", "cell", "arc", "table", "corner", "index", "shipped", "simulated",
                         "unit", "error", "bound", "severity", "change"])
        for rank, finding in enumerate(ranked(findings), start=1):
            writer.writerow([rank, finding.kind, finding.status, finding.cell, finding.arc, finding.table, corner,
                             finding.index, number(finding.shipped), number(finding.simulated), finding.unit,
                             f"{finding.error:.6g}", f"{finding.bound:.6g}", f"{finding.severity:.6g}",
                             finding.change])


def number(value: float | None) -> str:
    return "" if value is None else f"{value:.6g}"


def histograms(errors: dict, folder: Path, corner: str) -> list[Path]:
    """One PNG each for delay and slew, a panel per arc class, of shipped less simulated in percent."""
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
            panel.set_xlabel("shipped - simulated (%)", fontsize=8)
            panel.tick_params(labelsize=7)
        figure.suptitle(f"{quantity} at {corner}: shipped tables against the plain-netlist simulation", fontsize=10)
        figure.tight_layout()
        path = folder / f"findings_{corner}_{quantity}.png"
        figure.savefig(path, metadata={"Software": None})
        pyplot.close(figure)
        paths.append(path)
    return paths


def report(findings: list[Finding], errors: dict, corner, run: str, command: str, pictures: list[Path],
           cells: list[str]) -> str:
    """The committed Markdown report: counts by kind and cell, the worst findings and the histograms."""
    order = ranked(findings)
    cells = sorted(set(cells) | {finding.cell for finding in findings})
    lines = [
        f"# Findings at {corner.name}",
        "",
        f"Generated by `{command}` (impedance_audit/findings.py) from characterisation run {run}: the "
        f"shipped Liberty of {corner.name} against ngspice on the kit's plain transistor netlists, {corner.section}, "
        f"{corner.vdd:g} V, {corner.temperature:g} C. Do not edit; run the command again. The full list, worst first, "
        f"is build/findings/findings_{corner.name}.csv.",
        "",
        "The cells are simulated from plain netlists, without the layout parasitics that the shipped tables were "
        "characterised with. A table or capacitance difference is therefore unresolved: it gives the measured "
        "difference and no replacement value until the cell is simulated from a netlist extracted from the kit's "
        "layout.",
        "",
        "## Counts",
        "",
        "| kind | " + " | ".join(cells) + " | all |",
        "|---|" + "---|" * (len(cells) + 1),
    ]
    for kind in KINDS:
        counts = [sum(finding.kind == kind and finding.cell == cell for finding in findings) for cell in cells]
        lines.append(f"| {kind} | " + " | ".join(str(count) for count in counts) + f" | {sum(counts)} |")
    totals = [sum(finding.cell == cell for finding in findings) for cell in cells]
    lines.append("| all | " + " | ".join(str(count) for count in totals) + f" | {len(findings)} |")
    lines += ["", f"## Worst {WORST_SHOWN}", "",
              "Severity is the error over its bound. Figures are in the unit given.", "",
              "| rank | kind | status | cell | arc | table | corner | index | shipped | simulated | unit | error "
              "| severity | what to change |", "|---|" + "---|" * 13]
    for rank, finding in enumerate(order[:WORST_SHOWN], start=1):
        lines.append(f"| {rank} | {finding.kind} | {finding.status} | {finding.cell} | {finding.arc} | "
                     f"{finding.table} | {corner.name} | {finding.index} | {number(finding.shipped)} | "
                     f"{number(finding.simulated)} | "
                     f"{finding.unit} | {finding.error:+.4g} | {finding.severity:.3g} | {finding.change} |")
    lines += ["", "## Shipped when groups", "",
              "The own Liberty writes each arc without `when` and one `when` for each cube of a minimal cover of the "
              "side states that set its sense. A shipped `when` group with another condition is simulated on its "
              "own shipped index at the slowest side state that its condition allows, so every shipped entry has a "
              "simulated figure. The table findings above compare them like the others."]
    lines += ["", "## Error histograms", "",
              "Each shipped entry against the simulated one at the same index point, in percent of the simulated "
              "value, by arc class.", "",
              "| class | delay entries | delay median (%) | slew entries | slew median (%) |", "|---|---|---|---|---|"]
    for name in CLASSES:
        row = [name]
        for quantity in ("delay", "slew"):
            values = sorted(errors.get((name, quantity), []))
            row += [str(len(values)), f"{median(values):+.1f}" if values else ""]
        lines.append("| " + " | ".join(row) + " |")
    lines += [""] + [f"![{path.stem}]({path.name})" for path in pictures]
    return "\n".join(lines) + "\n"


def median(values: list[float]) -> float:
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else (values[middle - 1] + values[middle]) / 2


def command_findings(project) -> None:
    """Collect, rank and write every finding, the CSV, the histograms and the report."""
    started = time.monotonic()
    print("stage findings: start", flush=True)
    command = f"impedance-audit findings --corner {project.corner_name}"
    records, own, shipped, header = read_inputs(project)
    run = digest(*(json.dumps(record, sort_keys=True) for record in records))[:16]
    errors: dict = {}
    findings = collect(project, records, own, shipped, header, errors)

    # Write the CSV, the histograms and the report
    folder = project.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(findings, project.build / "findings" / f"findings_{project.corner_name}.csv", project.corner_name)
    pictures = histograms(errors, folder, project.corner_name)
    path = folder / f"findings_{project.corner_name}.md"
    path.write_text(report(findings, errors, project.corner, run, command, pictures, project.cells))
    for kind in KINDS:
        print(f"findings: {kind} = {sum(finding.kind == kind for finding in findings)}", flush=True)
    print(f"findings: wrote {path} and build/findings/findings_{project.corner_name}.csv", flush=True)
    print(f"stage findings: {time.monotonic() - started:.1f} s", flush=True)
