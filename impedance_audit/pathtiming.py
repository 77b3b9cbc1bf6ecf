"""Timed paths: OpenSTA from the own Liberty and from the project's SDF, and the project's own chain, against
ngspice with the whole path."""

import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells as cell_logic
from . import paths
from . import pathsim
from .interconnect import testnets
from .interconnect.currentdriver import OutputCurrent, current_driver_ceff
from .interconnect.direct import BIASES, run_points
from .interconnect.pimodel import PiModel, reduce
from .interconnect.predict import swing_levels
from .interconnect.sdf import SdfCell, SdfDesign, SdfInterconnect, SdfIopath, write_sdf
from .interconnect.spef import Tree, tree_of
from .interconnect.tree import tree_crossings
from .liberty import read as liberty_read
from .spice.cache import Cache
from .spice.deck import SWEEP_SOURCE, node, output_current_point, ramp_of, render_harness
from .table import lookup_table

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sta" / "time_path.tcl"

# Committed paths, a Verilog and a SPEF file each
CASES = ROOT / "tests" / "cases" / "paths"

# Error at a path's end that the timed paths must hold, in percent of ngspice
PATH_PERCENT = 10.0

# OpenSTA's delay calculators of the Liberty timing, the first one judged
CALCULATORS = ("default", "arnoldi")

# Launch edges, rising first as pathsim runs them
EDGES = ("rise", "fall")

# Seconds before a hung sta counts as failed
RUN_LIMIT = 300

# Lines of a path report between its dashes, and its edge marks
ROW = re.compile(r"^\s+(-?\d+\.\d+)?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) ([\^v]) (\S+) \((\S+)\)$")
EXTERNAL = re.compile(r"^\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) ([\^v]) input external delay$")
MARKS = {"^": "rise", "v": "fall"}
COMPLAINT = re.compile(r"warning|error", re.IGNORECASE)


class PathTimingError(RuntimeError):
    """A path cannot be timed, or a tool's report cannot be read in full."""


@dataclass(frozen=True)
class Arrival:
    """A pin's arrival from the launch's delay threshold and its slew, in seconds, with its edge."""
    pin: str
    edge: str
    arrival: float
    slew: float


def read_report(text: str, where: str) -> dict[str, list[Arrival]]:
    """The arrival at every pin of the path from each launch edge, in OpenSTA's time unit of ns."""
    sections = re.split(r"^== launch (rise|fall)$", text, flags=re.MULTILINE)
    if len(sections) != 5 or "== end" not in sections[-1]:
        raise PathTimingError(f"{where}: OpenSTA did not report both launch edges:\n{text[-2000:]}")
    found = {}
    for edge, body in zip(sections[1::2], sections[2::2]):
        lines = body.replace("== end", "").splitlines()
        dashes = [number for number, line in enumerate(lines) if set(line.strip()) == {"-"}]
        if len(dashes) < 2:
            raise PathTimingError(f"{where}: launch {edge}: no path table")
        rows = []
        for line in lines[dashes[0] + 1:dashes[1]]:
            if EXTERNAL.match(line) or line.strip().endswith("data arrival time"):
                continue
            match = ROW.match(line)
            if match is None:
                raise PathTimingError(f"{where}: launch {edge}: unread line {line!r}")
            slew, _, arrival, mark, pin, _ = match.groups()
            rows.append(Arrival(pin, MARKS[mark], float(arrival) * 1e-9, float(slew) * 1e-9 if slew else 0.0))
        if not rows or rows[0].pin != "launch" or rows[-1].pin != "endpoint":
            raise PathTimingError(f"{where}: launch {edge}: the path does not run from launch to endpoint")
        if rows[0].edge != edge:
            raise PathTimingError(f"{where}: launch {edge}: the report starts with a {rows[0].edge} launch")
        found[edge] = rows
    return found


def run_sta(design: str, verilog: Path, liberty: Path, slew: float, folder: Path, calculator: str = "default",
            spef: Path | None = None, sdf: Path | None = None) -> dict[str, list[Arrival]]:
    """Time a path in OpenSTA from both launch edges, its wires from SPEF or its delays from SDF."""
    sta = shutil.which("sta")
    if sta is None:
        raise PathTimingError("sta (OpenSTA) is not on PATH; the timed paths cannot run")
    if (spef is None) == (sdf is None):
        raise PathTimingError(f"{design}: give one of SPEF and SDF")
    folder.mkdir(parents=True, exist_ok=True)
    variables = {**os.environ, "TIME_PATH_LIBERTY": str(liberty), "TIME_PATH_VERILOG": str(verilog),
                 "TIME_PATH_DESIGN": design, "TIME_PATH_SLEW": f"{slew * 1e9:.9g}",
                 "TIME_PATH_CALCULATOR": calculator}
    variables["TIME_PATH_SDF" if sdf else "TIME_PATH_SPEF"] = str(sdf or spef)
    try:
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, text=True,
                                capture_output=True, env=variables, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise PathTimingError(f"{design}: sta ran longer than {RUN_LIMIT} s") from None
    text = result.stdout + result.stderr
    label = f"{design} ({'SDF' if sdf else calculator})"
    (folder / f"sta_{'sdf' if sdf else calculator}.log").write_text(text)
    complaints = [line for line in text.splitlines() if COMPLAINT.search(line)]
    if result.returncode != 0 or complaints:
        raise PathTimingError(f"{label}: sta exited with {result.returncode}: "
                              + "; ".join(complaints[:5] or text.splitlines()[-5:]))
    return read_report(result.stdout, label)


@dataclass(frozen=True)
class ChainStage:
    """One stage of the project's own chain, in seconds: the input slew it takes, the Liberty delay at Ceff, the
    arrival at its output and the wire to each sink of its net by the whole-tree solution."""
    instance: str
    cell: str
    edge: str
    input_slew: float
    ceff: float
    delay: float
    arrival: float
    sinks: tuple[str, ...]
    wire_delays: tuple[float, ...]
    sink_slews: tuple[float, ...]


@dataclass(frozen=True)
class StageCase:
    """What a stage's output current depends on: the cell, its related pin and final level, the held levels."""
    cell: str
    related_pin: str
    output_pin: str
    level: int
    levels: tuple[tuple[str, int], ...]


def timing_of(cell: liberty_read.Cell, stage: paths.Stage) -> liberty_read.Timing:
    """The own Liberty's combinational arc of the stage: without when, or with the when of its held levels."""
    try:
        return pathsim.stage_timing(cell, stage, f"{stage.instance}: the own Liberty")
    except pathsim.PathSimError as error:
        raise PathTimingError(str(error)) from None


def load_axis(table: liberty_read.Table) -> tuple[float, ...]:
    for variable, index in zip(table.variables, (table.index_1, table.index_2)):
        if variable in liberty_read.CAPACITANCE_VARIABLES:
            return tuple(index)
    raise PathTimingError(f"table {table.template} has no load axis")


def stage_cases(path: paths.Path, logic: dict, launch: str) -> list[tuple[paths.Stage, str, str, StageCase]]:
    """Each stage with its input and output edges from a launch edge, and the case of its output current."""
    cases = []
    edge = launch
    for stage in path.stages:
        sense = paths.stage_sense(stage, logic)
        output = edge if sense == "positive_unate" else pathsim.flipped(edge)
        case = StageCase(stage.cell, stage.input_pin, stage.output_pin, int(edge == "rise"), tuple(stage.levels))
        cases.append((stage, edge, output, case))
        edge = output
    return cases


def output_currents(project, thresholds, cases: list[StageCase]) -> dict[StageCase, list[float]]:
    """Sweep the output of every stage case once in ngspice, through the pool and the cache; each case's
    currents at the biases from 0 to the supply."""
    unique = list(dict.fromkeys(cases))
    vdd = project.corner.vdd

    # Build each case's harness and sweep
    def pairs_of(simulator, harnesses) -> list:
        pairs = []
        for case in unique:
            key = (case.cell, case.output_pin)
            if key not in harnesses:
                netlist = cell_logic.prepare_netlist(simulator.kit.stdcell_spice, case.cell,
                                                     simulator.build / "netlists")
                text = netlist.read_text()
                ports = cell_logic.subckt_ports(text, case.cell)
                inputs = [port for port in ports if port not in ("VDD", "VSS", case.output_pin)]
                harnesses[key] = render_harness(
                    case.cell, simulator.corner, netlist, ports, inputs, case.output_pin, simulator.kit,
                    simulator.environment, simulator.ngspice, variant=f"output_current_{case.output_pin.lower()}",
                    network=f"{SWEEP_SOURCE} {node(case.output_pin)} 0 0")
            harness = harnesses[key]
            pairs.append((harness, output_current_point(harness, case.related_pin, case.level, case.levels, vdd,
                                                        BIASES)))
        return pairs

    points, results = run_points(project, thresholds, "paths_current", "paths: output current", pairs_of)
    currents = {}
    for case, point in zip(unique, points):
        measures = results[point.key]["measures"]
        values = [measures.get(f"i_{index}") for index in range(BIASES + 1)]
        if any(value is None or not math.isfinite(value) for value in values):
            raise PathTimingError(f"{case.cell} {case.related_pin}={case.level}: a sweep measure is missing")
        currents[case] = values
    return currents


def chain(path: paths.Path, launch: str, slew: float, own: dict, logic: dict, thresholds, vdd: float,
          currents: dict, liberty: Path) -> list[ChainStage]:
    """The project's own timing of a path: each stage's Ceff delay from the own Liberty under its output-current
    driver, the wire of its whole tree under that driver, and each sink's slew feeding the next stage."""
    stages = []
    arrival = 0.0
    for number, (stage, input_edge, output_edge, case) in enumerate(stage_cases(path, logic, launch)):
        cell = own[stage.cell]
        timing = timing_of(cell, stage)
        threshold, slew_levels = swing_levels(thresholds, output_edge == "rise")
        lower, upper = slew_levels
        derate = thresholds.slew_derate
        where = f"{path.name} {stage.instance} launch {launch}"

        # Load the net with the own pins and a three-state output's own capacitance
        try:
            tree = tree_of(stage.net, testnets.sink_capacitance(stage.net, output_edge, liberty, own))
        except testnets.NetsError as error:
            raise PathTimingError(f"{where}: {error}") from error
        pin = cell.pins[stage.output_pin]
        own_capacitance = (getattr(pin, f"{output_edge}_capacitance") or pin.capacitance or 0.0) \
            if pin.three_state else 0.0
        wire = reduce(tree)
        pi = PiModel(wire.c1 + own_capacitance, wire.r, wire.c2)

        # Look the own tables up at this stage's input slew
        def own_at(load: float, timing=timing, slew=slew, edge=output_edge) -> tuple[float, float]:
            return (lookup_table(timing.tables[f"cell_{edge}"], slew, load),
                    lookup_table(timing.tables[f"{edge}_transition"], slew, load))

        # Find Ceff with the output current of the stage's case
        values = currents[case]
        output = OutputCurrent.from_sweep([vdd * index / BIASES for index in range(BIASES + 1)], values, vdd,
                                          output_edge == "rise")
        ramp = ramp_of(slew, input_edge == "rise", thresholds, vdd)[0]
        result = current_driver_ceff(pi, output, own_at, load_axis(timing.tables[f"cell_{output_edge}"]), ramp,
                                     threshold, slew_levels, derate, net=where)
        delay = own_at(result.capacitance)[0]
        arrival += delay

        # Solve the whole tree with the driver fitted at Ceff
        rooted = dict(tree.capacitance)
        rooted[tree.root] = rooted.get(tree.root, 0.0) + own_capacitance
        whole = Tree(tree.net, tree.root, tree.parent, tree.children, rooted, tree.coupled, tree.sinks)
        crossings = tree_crossings(result.driver, whole, (lower, threshold, upper))
        wires = tuple(crossings.sinks[sink][1] - crossings.near[1] for sink in tree.sinks)
        slews = tuple((crossings.sinks[sink][2] - crossings.sinks[sink][0]) / derate for sink in tree.sinks)
        stages.append(ChainStage(stage.instance, stage.cell, output_edge, slew, result.capacitance, delay, arrival,
                                 tuple(tree.sinks), wires, slews))

        # Hand the next stage its input's arrival and slew
        if number + 1 < len(path.stages):
            following = path.stages[number + 1].input_node
            if following not in tree.sinks:
                raise PathTimingError(f"{where}: the net does not reach {following}")
            place = tree.sinks.index(following)
            arrival += wires[place]
            slew = slews[place]
    return stages


def path_sdf(path: paths.Path, chains: dict[str, list[ChainStage]], timescale: str = "1ps") -> SdfDesign:
    """The path's SDF from the project's chain: each stage's IOPATH and each wire's INTERCONNECT by edge."""
    by_edge: dict[str, dict[str, ChainStage]] = {"rise": {}, "fall": {}}
    for stages in chains.values():
        for stage in stages:
            by_edge[stage.edge][stage.instance] = stage
    cells, wires = [], []
    for stage in path.stages:
        rise, fall = by_edge["rise"].get(stage.instance), by_edge["fall"].get(stage.instance)
        if rise is None or fall is None:
            raise PathTimingError(f"{path.name} {stage.instance}: the chain gives no {'rise' if rise is None else 'fall'}")
        cells.append(SdfCell(stage.cell, stage.instance, [SdfIopath(stage.input_pin, stage.output_pin, rise.delay,
                                                                   fall.delay)]))
        for sink, rising, falling in zip(rise.sinks, rise.wire_delays, fall.wire_delays):
            wires.append(SdfInterconnect(stage.output_node.replace(":", "/"), sink.replace(":", "/"), rising,
                                         falling))
    return SdfDesign(path.name, timescale, cells, wires)


@dataclass(frozen=True)
class Timed:
    """One path and launch edge timed every way: ngspice's stage outputs, and each source's arrival at them."""
    path: str
    launch: str
    slew: float
    reference: tuple[pathsim.StageTiming, ...]
    sources: dict[str, tuple[float, ...]]

    def error(self, source: str, place: int) -> float:
        """A source's arrival error at one stage output, in percent of ngspice."""
        measured = self.reference[place].arrival
        return 100.0 * (self.sources[source][place] - measured) / abs(measured)


# Sources of a timed path, the judged ones first
SOURCES = ("OpenSTA from the Liberty", "OpenSTA from the SDF", "OpenSTA arnoldi", "project chain")

# Judged sources and the spec figures that carry them
JUDGED = {"OpenSTA from the Liberty": "liberty", "OpenSTA from the SDF": "sdf"}


def stage_arrivals(rows: list[Arrival], path: paths.Path, where: str) -> tuple[float, ...]:
    """The arrival at each stage output, in the path's order, from an OpenSTA path report."""
    by_pin = {row.pin: row.arrival for row in rows}
    missing = [stage.output_node.replace(":", "/") for stage in path.stages
               if stage.output_node.replace(":", "/") not in by_pin]
    if missing:
        raise PathTimingError(f"{where}: the report passes no {', '.join(missing)}")
    return tuple(by_pin[stage.output_node.replace(":", "/")] for stage in path.stages)


def figures_of(timed: list[Timed]) -> dict[str, float]:
    """The worst error at any path's end of each source, in percent and over the bound of PATH_PERCENT."""
    figures = {}
    for source in SOURCES:
        key = JUDGED.get(source, source.replace("OpenSTA ", "").replace(" ", "_"))
        worst = max(abs(item.error(source, -1)) for item in timed)
        figures[f"{key}_worst_end_error_pct"] = worst
        figures[f"{key}_worst_end_ratio"] = worst / PATH_PERCENT
        figures[f"{key}_worst_stage_error_pct"] = max(abs(item.error(source, place)) for item in timed
                                                      for place in range(len(item.reference)))
    figures["paths"] = len({item.path for item in timed})
    figures["path_runs"] = len(timed)
    return figures


def report(timed: list[Timed], figures: dict, corner, run: str, command: str) -> str:
    """Every stage of every path, each source's arrival against ngspice."""
    lines = [
        f"# Timed paths against ngspice at {corner.name}",
        "",
        f"Generated by `{command}` (impedance_audit/pathtiming.py) from characterisation run {run}: the paths of "
        f"tests/cases/paths/ run whole in ngspice on the kit's transistor netlists, {corner.section}, "
        f"{corner.vdd:g} V, {corner.temperature:g} C. Do not edit; run the command again.",
        "",
        "Each path launches a rising and a falling ramp at a slew drawn inside its first stage's index. ngspice "
        "runs the whole path, side loads and every tree from the SPEF included, and gives the arrival at every "
        "stage output from the launch's delay threshold. OpenSTA times the same path from the own Liberty and the "
        "SPEF with its default calculator and with `arnoldi`, and from the project's SDF, whose IOPATH and "
        "INTERCONNECT delays come from the project's chain. The chain takes each stage's delay from the own "
        "Liberty at the Ceff of its output-current driver and each wire from the whole-tree solution under that "
        "driver, and hands the sink's slew to the next stage. A path's end must hold within "
        f"{PATH_PERCENT:g} % of ngspice from the Liberty and from the SDF.",
        "",
        "## Figures",
        "",
        "| figure | value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {value if isinstance(value, int) else f'{value:.3g}'} |" for name, value in figures.items()]
    lines += ["", "## Every stage", "",
              "Arrivals in ps from the launch's delay threshold, errors in percent of ngspice.", "",
              "| path | launch | slew (ps) | stage | cell | edge | ngspice (ps) | "
              + " | ".join(f"{source} (ps) | error (%)" for source in SOURCES) + " |",
              "|---|" + "---|" * (6 + 2 * len(SOURCES))]
    for item in timed:
        for place, stage in enumerate(item.reference):
            cells = [f"{item.sources[source][place] * 1e12:.1f} | {item.error(source, place):+.1f}"
                     for source in SOURCES]
            lines.append(f"| {item.path} | {item.launch} | {item.slew * 1e12:.1f} | {stage.instance} | {stage.cell} "
                         f"| {stage.edge} | {stage.arrival * 1e12:.1f} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def command_timing(project, folder: Path | None = None) -> dict[str, float]:
    """Run every path in ngspice, time it every way, write the report and print the figures."""
    folder = folder or CASES

    # Refuse another corner, since the ngspice runs of the paths hold the paths' own corner and library
    if project.corner_name != paths.CORNER:
        raise PathTimingError(f"the timed paths run at {paths.CORNER} only, whose ngspice runs and own Liberty "
                              f"pathsim.py takes; --corner {project.corner_name} would set another corner's "
                              f"OpenSTA against them")
    started = time.monotonic()
    print("stage timing: start", flush=True)
    command = f"impedance-audit timing --corner {project.corner_name}"
    logic = paths.cell_logic_of(project.corner.liberty)
    path_list = paths.read_paths(folder, logic)
    liberty = project.liberty.resolve()
    header, own = liberty_read.read_library(liberty, paths.CELLS)
    thresholds = header.thresholds
    run = run_of(liberty)

    # Run every path whole in ngspice
    references = pathsim.run_paths(path_list, project.build / "run" / f"paths_{project.corner_name}", project.jobs,
                                   cache=Cache(project.build / "cache"))
    by_run = {(timing.path, timing.launch): timing for timing in references}

    # Sweep every stage's output current, then chain every path
    cases = [case for path in path_list for launch in EDGES
             for _, _, _, case in stage_cases(path, logic, launch)]
    currents = output_currents(project, thresholds, cases)
    chains = {(path.name, launch): chain(path, launch, by_run[(path.name, launch)].input_slew, own, logic,
                                         thresholds, project.corner.vdd, currents, liberty)
              for path in path_list for launch in EDGES}
    print(f"timing: {len(chains)} chains of the project", flush=True)

    # Time every path in OpenSTA from the Liberty and from the project's SDF
    timed = []
    for path in path_list:
        work = project.build / "timing" / project.corner_name / path.name
        verilog, spef = (folder / f"{path.name}.v").resolve(), (folder / f"{path.name}.spef").resolve()
        slew = by_run[(path.name, "rise")].input_slew
        sdf = write_sdf(path_sdf(path, {launch: chains[(path.name, launch)] for launch in EDGES}),
                        work / f"{path.name}.sdf")
        reports = {"OpenSTA from the Liberty": run_sta(path.name, verilog, liberty, slew, work, spef=spef),
                   "OpenSTA arnoldi": run_sta(path.name, verilog, liberty, slew, work, "arnoldi", spef=spef),
                   "OpenSTA from the SDF": run_sta(path.name, verilog, liberty, slew, work, sdf=sdf.resolve())}
        for launch in EDGES:
            reference = by_run[(path.name, launch)]
            sources = {name: stage_arrivals(rows[launch], path, f"{path.name} {name} launch {launch}")
                       for name, rows in reports.items()}
            sources["project chain"] = tuple(stage.arrival for stage in chains[(path.name, launch)])
            timed.append(Timed(path.name, launch, reference.input_slew, reference.stages, sources))
            print(f"timing: {path.name} launch {launch}: ngspice {reference.endpoint.arrival * 1e12:.1f} ps; "
                  + ", ".join(f"{name} {values[-1] * 1e12:.1f} ps" for name, values in sources.items()), flush=True)

    # Write the report and print the figures
    figures = figures_of(timed)
    path = project.build / "reports" / f"paths_{project.corner_name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(timed, figures, project.corner, run, command))
    print(f"timing: wrote {path}", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)
    print(f"stage timing: {time.monotonic() - started:.1f} s", flush=True)
    return figures


def run_of(liberty: Path) -> str:
    """The characterisation run in the Liberty's header, the committed one where it is a judged library, whose
    tables are the committed library's."""
    header = liberty.read_text().split("*/", 1)[0]
    found = re.search(r"\bRun ([0-9a-f]{16})\.", header)
    if found is None:
        raise PathTimingError(f"{liberty}: no run in the header comment")
    return found.group(1)
