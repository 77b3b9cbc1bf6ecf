"""Whole timed paths in ngspice: every stage, tree and side load of a path in one transient."""

import functools
import math
import os
import pathlib
import random
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import cells as cell_logic
from . import kit as kit_module
from . import paths
from .interconnect.netdeck import network_deck, safe_name
from .interconnect.pimodel import elmore
from .interconnect.spef import SpefError, tree_of
from .liberty import read as liberty_read
from .spice.cache import Cache, CacheError, harness_key
from .spice.deck import LEAD, OPTIONS, ramp_of
from .table import lookup_table

# Seed of the launch slew of each path
SEED = 8231

EDGES = ("rise", "fall")

# Largest time step of every run
MAX_STEP = 1e-12

# Window: the own Liberty's estimate of the last crossing, times this factor, plus a settling time
WINDOW_FACTOR = 2.0
SETTLE = 200e-12

# Share of the supply within which a stage output must sit on its rail before the launch
RAIL_SHARE = 0.05

# Guard against a hung ngspice; a run that reaches it fails
RUN_LIMIT = 3600

# Lines of ngspice output that a failure message quotes
TAIL_LINES = 15

# The project's own Liberty, which sizes each window
OWN_LIBERTY = pathlib.Path(__file__).resolve().parents[1] / "lib" / "sg13g2_impedance_tt.lib"

# Deck node of the launch port, the rails and each open side-load output
LAUNCH_NODE = "launch"
RAILS = {"VDD": "vdd", "VSS": "vss"}

MEASURE_LINE = re.compile(r"^\s*(?P<name>[a-z][a-z0-9_]*)\s*=\s*(?P<value>\S+)", re.MULTILINE)


class PathSimError(RuntimeError):
    """A path cannot be simulated, or its run fails, misses a measure or times a chain out of order."""


@dataclass(frozen=True)
class StageTiming:
    """One stage output: its edge, its arrival from the launch's delay threshold and its slew."""
    instance: str
    cell: str
    edge: str
    arrival: float
    slew: float


@dataclass(frozen=True)
class PathTiming:
    """The timing of one run: a path and launch edge, with every stage output in order."""
    path: str
    launch: str
    input_slew: float
    stop: float
    max_step: float
    stages: tuple[StageTiming, ...]
    seconds: float

    @property
    def endpoint(self) -> StageTiming:
        return self.stages[-1]


@dataclass(frozen=True)
class Run:
    """One deck to run: its path, launch edge, folder, text and the measures it must print."""
    path: paths.Path
    launch: str
    input_slew: float
    stop: float
    max_step: float
    folder: pathlib.Path
    deck: str
    expected: tuple[str, ...]


@dataclass(frozen=True)
class Bench:
    """What every run needs: the kit, the corner, the shipped and own cells and the cell netlists."""
    kit: kit_module.Kit
    corner: kit_module.Corner
    header: liberty_read.Header
    shipped: dict
    own: dict
    logic: dict
    netlists: dict
    ports: dict


@functools.lru_cache(maxsize=4)
def _library(path: str, modified: int) -> tuple[liberty_read.Header, dict]:
    # Parse once per file version; parsing takes seconds
    return liberty_read.read_library(path, paths.CELLS)


def library(path: pathlib.Path) -> tuple[liberty_read.Header, dict]:
    path = pathlib.Path(path)
    if not path.is_file():
        raise PathSimError(f"{path}: Liberty file not found")
    return _library(str(path), path.stat().st_mtime_ns)


def flipped(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def input_slew_index(cell, pin: str, where: str) -> tuple[float, float]:
    """The least and greatest input slew of the combinational tables from pin of a shipped cell."""
    points = []
    for output in (pin_record for pin_record in cell.pins.values() if pin_record.direction == "output"):
        for timing in output.timings:
            if timing.related_pin != pin or timing.timing_type != cell_logic.COMBINATIONAL:
                continue
            for table in timing.tables.values():
                axis = table.index_1 if table.variables[0] in liberty_read.TRANSITION_VARIABLES else table.index_2
                points += [axis[0], axis[-1]]
    if not points:
        raise PathSimError(f"{where}: the shipped Liberty has no combinational table from {cell.name} {pin}")
    return min(points), max(points)


def launch_slew(path: paths.Path, shipped: dict) -> float:
    """The path's launch slew, drawn uniformly in the logarithm inside its first stage's input slew index."""
    first = path.stages[0]
    low, high = input_slew_index(shipped[first.cell], first.input_pin, path.name)
    generator = random.Random(f"{SEED}:{path.name}")
    return math.exp(generator.uniform(math.log(low), math.log(high)))


def open_bench(folder: pathlib.Path, cells: set[str], kit: kit_module.Kit | None = None) -> Bench:
    """Open the kit at the corner and write each cell's plain netlist into folder/netlists."""
    kit = kit or kit_module.open_kit()
    corner = kit_module.corner(kit, paths.CORNER)
    header, shipped = library(corner.liberty)
    _, own = library(OWN_LIBERTY)
    logic = paths.cell_logic_of(corner.liberty)
    netlists, ports = {}, {}
    for cell in sorted(cells):
        try:
            netlists[cell] = cell_logic.prepare_netlist(kit.stdcell_spice, cell, folder / "netlists")
            ports[cell] = cell_logic.subckt_ports(netlists[cell].read_text(), cell)
        except cell_logic.NetlistError as error:
            raise PathSimError(f"cell {cell}: {error}") from error
    return Bench(kit, corner, header, shipped, own, logic, netlists, ports)


def pin_capacitance(bench: Bench, cell: str, pin: str) -> float:
    record = bench.own[cell].pins[pin]
    values = [value for value in (record.rise_capacitance, record.fall_capacitance, record.capacitance)
              if value is not None]
    if not values:
        raise PathSimError(f"{OWN_LIBERTY}: {cell} pin {pin} has no capacitance")
    return max(values)


def estimated_window(bench: Bench, path: paths.Path, launch: str, slew: float) -> float:
    """The own Liberty's arrival and slew at the endpoint, with each tree's Elmore delay, as a window length."""
    arrival, edge = 0.0, launch
    for stage in path.stages:
        edge = edge if paths.stage_sense(stage, bench.logic) == cell_logic.POSITIVE_UNATE else flipped(edge)

        # Load with wire and pins
        pins = {connection.node: pin_capacitance(bench, connection.cell, connection.node.rpartition(":")[2])
                for connection in stage.net.connections if connection.direction == "I"}
        tree = tree_of(stage.net, pins)
        load = sum(tree.capacitance.values())
        wire = max(elmore(tree).values(), default=0.0)

        # Look up the stage's arc
        timing = stage_timing(bench.own[stage.cell], stage, f"{path.name} {stage.instance}: {OWN_LIBERTY}")
        delay = lookup_table(timing.tables[f"cell_{edge}"], slew, load)
        slew = lookup_table(timing.tables[f"{edge}_transition"], slew, load)
        arrival += max(delay, 0.0) + wire
        slew = max(slew, 0.0) + 2 * wire
    return WINDOW_FACTOR * (arrival + slew)


def stage_timing(cell: liberty_read.Cell, stage: paths.Stage, where: str) -> liberty_read.Timing:
    """The own Liberty's combinational arc of a stage: the one without when, or, where the library leaves that
    arc out, the one whose when holds at the stage's held levels."""
    timings = [timing for timing in cell.pins[stage.output_pin].timings
               if timing.related_pin == stage.input_pin and timing.timing_type == cell_logic.COMBINATIONAL]
    found = [timing for timing in timings if timing.when is None]
    if not found:
        held = dict(stage.levels)
        found = [timing for timing in timings if cell_logic.parse_function(timing.when).evaluate(held)]
    if len(found) != 1:
        raise PathSimError(f"{where}: {len(found)} arcs {stage.input_pin}-{stage.output_pin} of {cell.name} without "
                           f"when, or with a when that holds at {paths.format_levels(stage.levels)}, not one")
    return found[0]


def stage_networks(path: paths.Path) -> tuple[dict[str, str], dict[str, str], list[str]]:
    """The deck node of every stage output, the endpoint last, of every SPEF node, and the lines of every tree."""
    outputs, nodes, lines = {}, {}, []
    for number, stage in enumerate(path.stages, start=1):
        output = "endpoint" if number == len(path.stages) else f"out_{safe_name(stage.net.name)}"
        outputs[stage.instance] = output
        deck = network_deck(stage.net, {}, output)

        # Refuse a deck node that two nets share after folding
        owners = {name: node for node, name in nodes.items()}
        for node, name in deck.nodes.items():
            if name in owners:
                raise PathSimError(f"{path.name}: {owners[name]} and {node} share deck node {name}")
        nodes.update(deck.nodes)
        lines += deck.lines
    return outputs, nodes, lines


def instance_line(bench: Bench, name: str, cell: str, connections: dict[str, str]) -> str:
    nodes = [RAILS.get(port) or connections[port] for port in bench.ports[cell]]
    return f"x{name} {' '.join(nodes)} {cell}"


def build_run(bench: Bench, path: paths.Path, launch: str, folder: pathlib.Path, max_step: float) -> Run:
    """Write the deck of one path and launch edge: cells, trees, side loads, the ramp and the measures."""
    thresholds = bench.header.thresholds
    vdd = bench.corner.vdd
    slew = launch_slew(path, bench.shipped)
    ramp, start_level, end_level, launch_level = ramp_of(slew, launch == "rise", thresholds, vdd)
    try:
        outputs, nodes, network = stage_networks(path)
        stop = LEAD + ramp + estimated_window(bench, path, launch, slew) + SETTLE
    except (SpefError, ValueError) as error:
        raise PathSimError(f"{path.name} launch {launch}: {error}") from error

    # Place stages and side loads
    instances = []
    for number, stage in enumerate(path.stages):
        connections = {pin: "vdd" if level else "vss" for pin, level in stage.levels}
        connections[stage.input_pin] = nodes[stage.input_node] if number else LAUNCH_NODE
        connections[stage.output_pin] = outputs[stage.instance]
        instances.append(instance_line(bench, stage.instance, stage.cell, connections))
        for load in stage.loads:
            logic = bench.logic[load.cell]
            connections = {pin: "vss" for pin in logic.inputs}
            connections[load.pin] = nodes[load.node]
            connections[logic.output] = f"open_{safe_name(load.instance)}"
            instances.append(instance_line(bench, load.instance, load.cell, connections))

    # Measure crossings and levels
    measures = [("t_launch", f"when v({LAUNCH_NODE})={launch_level:.6g} {launch}=1")]
    edge = launch
    for number, stage in enumerate(path.stages, start=1):
        edge = edge if paths.stage_sense(stage, bench.logic) == cell_logic.POSITIVE_UNATE else flipped(edge)
        node = outputs[stage.instance]
        if edge == "rise":
            level = thresholds.output_rise
            first, second = thresholds.slew_lower_rise, thresholds.slew_upper_rise
        else:
            level = thresholds.output_fall
            first, second = thresholds.slew_upper_fall, thresholds.slew_lower_fall
        measures += [(f"t_{number}", f"when v({node})={level * vdd:.6g} {edge}=1"),
                     (f"first_{number}", f"when v({node})={first * vdd:.6g} {edge}=1"),
                     (f"second_{number}", f"when v({node})={second * vdd:.6g} {edge}=1"),
                     (f"start_{number}", f"find v({node}) at={LEAD:.6g}")]

    corner = bench.corner
    lines = [f"* {path.name}, launch {launch}, input slew {slew / 1e-12:.6g} ps, corner {corner.name}, "
             f"{vdd:g} V, {corner.temperature:g} C",
             "* Written by impedance_audit/pathsim.py; every tree from its SPEF, element by element.",
             f".lib {corner.model_library} {corner.section}",
             *(f".include {bench.netlists[cell].resolve()}" for cell in sorted(bench.netlists)),
             f".temp {corner.temperature:g}", f".option {OPTIONS}",
             f"vsupply vdd 0 {vdd:g}", "vground vss 0 0",
             f"vlaunch {LAUNCH_NODE} 0 pwl(0 {start_level:g} {LEAD:.6g} {start_level:g} {LEAD + ramp:.9g} "
             f"{end_level:g})",
             *instances, *network,
             ".control", f"tran {max_step:.6g} {stop:.6g} 0 {max_step:.6g}",
             *(f"meas tran {name} {text}" for name, text in measures),
             "quit", ".endc", ".end"]
    return Run(path, launch, slew, stop, max_step, folder, "\n".join(lines) + "\n", tuple(name for name, _ in measures))


def tail(text: str) -> str:
    return "\n".join(text.strip().splitlines()[-TAIL_LINES:])


def parse_measures(stdout: str, expected: tuple[str, ...], label: str) -> dict[str, float]:
    """Read each expected measure once from ngspice's output; a missing, repeated or garbled one fails."""
    found: dict[str, float] = {}
    for match in MEASURE_LINE.finditer(stdout):
        name = match.group("name")
        if name not in expected:
            continue
        if name in found:
            raise PathSimError(f"{label}: ngspice prints measure {name} twice\n{tail(stdout)}")
        try:
            value = float(match.group("value"))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PathSimError(f"{label}: ngspice measure {name} reads {match.group('value')!r}\n{tail(stdout)}")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise PathSimError(f"{label}: ngspice gives no measure {', '.join(missing)}\n{tail(stdout)}")
    return found


def timing_of(run: Run, bench: Bench, measures: dict[str, float], stdout: str, seconds: float) -> PathTiming:
    """Turn a run's measures into arrivals and slews; a stage off its rail or out of order fails."""
    label = f"{run.path.name} launch {run.launch}"
    vdd = bench.corner.vdd
    stages = []
    edge = run.launch
    for number, stage in enumerate(run.path.stages, start=1):
        edge = edge if paths.stage_sense(stage, bench.logic) == cell_logic.POSITIVE_UNATE else flipped(edge)

        # Take the edge
        start = measures[f"start_{number}"]
        if min(start, vdd - start) > RAIL_SHARE * vdd:
            raise PathSimError(f"{label}: {stage.instance} sits at {start:.4g} V before the launch, on no rail"
                               f"\n{tail(stdout)}")
        found = "rise" if start < vdd / 2 else "fall"
        if found != edge:
            raise PathSimError(f"{label}: {stage.instance} starts {'low' if found == 'rise' else 'high'}, so its "
                               f"output cannot {edge}\n{tail(stdout)}")
        slew = (measures[f"second_{number}"] - measures[f"first_{number}"]) / bench.header.thresholds.slew_derate
        stages.append(StageTiming(stage.instance, stage.cell, found, measures[f"t_{number}"] - measures["t_launch"],
                                  slew))

    # Check the chain
    arrivals = [0.0, *(stage.arrival for stage in stages)]
    for before, after, stage in zip(arrivals, arrivals[1:], stages):
        if not after > before:
            raise PathSimError(f"{label}: arrivals out of order at {stage.instance}: {after / 1e-12:.6g} ps after "
                               f"{before / 1e-12:.6g} ps\n{tail(stdout)}")
    bad = [stage.instance for stage in stages if not stage.slew > 0]
    if bad:
        raise PathSimError(f"{label}: slews of {', '.join(bad)} are not positive\n{tail(stdout)}")
    return PathTiming(run.path.name, run.launch, run.input_slew, run.stop, run.max_step, tuple(stages), seconds)


def run_key(run: Run, bench: Bench, environment: dict, executable: str, moved: pathlib.Path) -> str:
    """Key a run by its deck, every file it reaches, the OSDI models, .spiceinit and ngspice, leaving out the
    folder that the deck names, so that a copy of the project finds the same entry."""
    search = [bench.kit.models_dir, *sorted({path.parent for path in bench.netlists.values()})]
    try:
        return harness_key(run.deck, run.folder, search, bench.kit.spiceinit, environment, pathlib.Path(executable),
                           moved=moved.resolve())
    except CacheError as error:
        raise PathSimError(f"{run.path.name} launch {run.launch}: {error}") from error


def simulate(run: Run, bench: Bench, environment: dict, executable: str) -> tuple[dict[str, float], float, str]:
    """Run one deck single-threaded in its own folder; return its measures, seconds and output."""
    label = f"{run.path.name} launch {run.launch}"
    shutil.rmtree(run.folder, ignore_errors=True)
    kit_module.make_run_folder(bench.kit, run.folder)
    deck = run.folder / "path.sp"
    deck.write_text(run.deck)
    started = time.monotonic()
    try:
        result = subprocess.run([executable, "-b", deck.name], cwd=run.folder, env={**os.environ, **environment},
                                capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise PathSimError(f"{label}: ngspice ran longer than {RUN_LIMIT} s\n{tail(str(error.stdout or ''))}") from None
    seconds = time.monotonic() - started
    (run.folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PathSimError(f"{label}: ngspice exited with {result.returncode}\n{tail(result.stdout + result.stderr)}")
    return parse_measures(result.stdout, run.expected, label), seconds, result.stdout


def run_paths(path_list: list[paths.Path], folder: pathlib.Path, jobs: int | None = None,
              max_step: float = MAX_STEP, kit: kit_module.Kit | None = None,
              edges: tuple[str, ...] = EDGES, cache: Cache | None = None) -> list[PathTiming]:
    """Run every path for each launch edge, one ngspice process and run folder a run, up to jobs at once.

    Returns one timing a path and edge, in the order of the paths, rising launch first. With a cache, a run
    whose deck and files are unchanged is read back instead of simulated.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise PathSimError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    cells = {cell for path in path_list for stage in path.stages
             for cell in (stage.cell, *(load.cell for load in stage.loads))}
    bench = open_bench(folder, cells, kit)

    # Check paths, write decks
    for path in path_list:
        try:
            paths.check_path(path, bench.logic)
        except paths.PathError as error:
            raise PathSimError(str(error)) from error
    runs = [build_run(bench, path, launch, folder / f"{path.name}_{launch}", max_step)
            for path in path_list for launch in edges]

    # Run side by side
    environment = kit_module.simulation_environment()
    workers = jobs or len(os.sched_getaffinity(0))

    def one(run: Run) -> PathTiming:
        # Read a cached run back, or simulate it and cache it once its timing holds
        key = run_key(run, bench, environment, executable, folder) if cache is not None else None
        entry = cache.get(key) if cache is not None else None
        cached = entry is not None
        if cached:
            timing = timing_of(run, bench, entry["measures"], "", entry["seconds"])
        else:
            measures, seconds, stdout = simulate(run, bench, environment, executable)
            timing = timing_of(run, bench, measures, stdout, seconds)
            if cache is not None:
                cache.put(key, {"measures": measures, "seconds": seconds})
        print(f"pathsim: {run.path.name} launch {run.launch}: endpoint {timing.endpoint.edge} at "
              f"{timing.endpoint.arrival / 1e-12:.4f} ps, {len(timing.stages)} stages, {timing.seconds:.1f} s"
              f"{' (from the cache)' if cached else ''}", flush=True)
        return timing

    with ThreadPoolExecutor(workers) as executor:
        return list(executor.map(one, runs))
