"""Command line of ImpedanceAudit."""

import argparse
import json
import shutil
import sys
import time
import tomllib
from contextlib import contextmanager
from pathlib import Path

from . import cells as cell_logic
from . import characterise as characterisation
from . import extract
from . import findings
from . import histograms
from . import kits
from . import kit as kit_module
from . import mapping
from . import paths
from . import pathsim
from . import pathtiming
from .interconnect import check as ceff_check
from .interconnect.drawing import CheckError
from .interconnect import testnets
from .interconnect.spef import SpefError
from .liberty import read as liberty_read
from .liberty import write as liberty_write
from .spice.cache import Cache, CacheError, digest, ngspice_library
from .spice.deck import DeckError
from .spice.pool import Pool, StageError
from .parasitics import FormulaError
from .switchres import FitError, command_switchres
from .textbook import TextbookError, command_textbook

JOBS = Path(__file__).resolve().parent / "jobs"

# Commands whose --cell runs a sample of the job, writing their outputs with the suffix _sample
SAMPLED = ("ceff", "switchres", "histograms")


class JobError(RuntimeError):
    """The job file is missing or names something unknown."""


@contextmanager
def stage(name: str):
    """Print a stage's wall time when it ends."""
    started = time.monotonic()
    print(f"stage {name}: start", flush=True)
    yield
    print(f"stage {name}: {time.monotonic() - started:.1f} s", flush=True)


def kit_name_of(job: dict) -> str:
    """The kit that a job names, else the default kit."""
    return job.get("kit", kit_module.DEFAULT_KIT)


def load_job(path: Path | None) -> dict:
    path = path or JOBS / "default.toml"
    try:
        job = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise JobError(f"job file missing: {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise JobError(f"{path}: {error}") from error
    for key in ("corner", "library", "cells"):
        if key not in job:
            raise JobError(f"{path}: key {key!r} missing")
    try:
        record = kit_module.kit_record(kit_name_of(job))
    except kit_module.KitError as error:
        raise JobError(f"{path}: {error}") from error
    corners = [row.name for row in record.corners]
    for corner, cells in job.get("samples", {}).items():
        if corner not in corners:
            raise JobError(f"{path}: sample of corner {corner!r}, which {record.name} does not have")
        if not isinstance(cells, list) or not cells or any(cell not in job["cells"] for cell in cells):
            raise JobError(f"{path}: sample of {corner} must name cells of the job, and names {cells!r}")
    for number, entry in enumerate(job.get("left_out", []), start=1):
        problem = characterisation.left_out_problem(entry, job["cells"], corners)
        if problem:
            raise JobError(f"{path}: left_out entry {number}: {problem}")
    return job


class Project:
    """Paths and shared objects of one invocation."""

    def __init__(self, arguments):
        self.job = load_job(arguments.job)
        self.job_path = arguments.job
        self.corner_name = arguments.corner or self.job["corner"]
        self.build = Path(arguments.build or self.job.get("build", "build"))
        self.jobs = arguments.jobs
        self.kit = kit_module.open_kit(name=kit_name_of(self.job))
        self.corner = kit_module.corner(self.kit, self.corner_name)
        self.cells = list(self.job["cells"])
        self.netlist = getattr(arguments, "netlist", None) or characterisation.PLAIN
        self.sample = None
        if arguments.command in SAMPLED and arguments.cell:
            self.sample = selected_cells(self, arguments.cell)

    def library_of(self, netlist: str) -> str:
        suffix = "" if netlist == characterisation.PLAIN else f"_{netlist}"
        return f"{self.job['library']}_{self.corner_name}{suffix}"

    def records_of(self, netlist: str) -> Path:
        suffix = "" if netlist == characterisation.PLAIN else f"_{netlist}"
        return self.build / "characterise" / f"{self.corner_name}{suffix}"

    def liberty_of(self, netlist: str, corner: str | None = None) -> Path:
        corner = corner or self.corner_name
        suffix = "" if netlist == characterisation.PLAIN else f"_{netlist}"
        return self.build / "lib" / corner / f"{self.job['library']}_{corner}{suffix}.lib"

    @property
    def selected(self) -> list[str]:
        """The sampled cells, or every job cell."""
        return self.sample or self.cells

    @property
    def suffix(self) -> str:
        """What a sampled run adds to its outputs' names."""
        return "_sample" if self.sample else ""

    @property
    def job_flag(self) -> str:
        """The --job option of a run of a job file given on the command line."""
        return "" if self.job_path is None else f" --job {self.job_path}"

    @property
    def sample_flags(self) -> str:
        return "".join(f" --cell {cell}" for cell in self.sample or [])

    @property
    def library_name(self) -> str:
        return self.library_of(self.netlist)

    @property
    def records(self) -> Path:
        return self.records_of(self.netlist)

    @property
    def liberty(self) -> Path:
        return self.liberty_of(self.netlist)

    @property
    def command_suffix(self) -> str:
        return "" if self.netlist == characterisation.PLAIN else f" --netlist {self.netlist}"


def command_characterise(project: Project, selected: list[str] | None, judged: Path | None = None) -> None:
    """Simulate the selected cells, then write the corner's Liberty.

    judged names a whole committed library; the written one is that library with the selected cells' groups
    built afresh in their place.
    """
    cells = selected_cells(project, selected)
    if judged is not None and not selected:
        raise JobError("--judged needs the sampled cells, each given by --cell")
    if judged is not None and not judged.is_file():
        raise JobError(f"committed library missing: {judged}")

    with stage("header"):
        header, shipped = liberty_read.read_library(project.corner.liberty, project.cells)
        print(f"header: {header.path.name}, thresholds {header.thresholds}", flush=True)

    # Extract the cells from the kit's layout first where the job asks for extracted netlists
    netlists = None
    environment = kit_module.simulation_environment(project.kit)
    if project.netlist == characterisation.EXTRACTED:
        with stage("extract"):
            netlists = extract.extract_cells(project.kit, cells, project.build, environment)
        print("characterise: extracted netlists: each disable end point is read from the held source alone; the "
              "second reading from the output transistor runs on the plain netlists", flush=True)

    with stage("characterise"):
        cache = Cache(project.build / "cache")
        run_root = project.build / "run" / project.records.name
        shutil.rmtree(run_root, ignore_errors=True)
        with Pool(run_root, project.kit.spiceinit, environment, cache, project.jobs, persistent=True,
                  reuse_session=project.kit.record.reuse_session) as pool:
            context = characterisation.Context(project.kit, project.corner, header, shipped, pool, project.build,
                                               environment, ngspice_library(), netlists)
            characteriser = characterisation.Characteriser(context)
            characteriser.probes = [entry for entry in project.job.get("left_out", [])
                                    if entry["corner"] == project.corner_name and entry["netlist"] == project.netlist]
            for cell in cells:
                characteriser.add_cell(cell)
            characteriser.run()
        for cell in cells:
            record = characterisation.cell_record(characteriser, cell)
            characterisation.write_record(record, project.records)
            points = sum(len(grid["slews"]) * len(grid["loads"]) for grid in record["grids"])
            print(f"characterise: {cell}: {len(record['grids'])} tables, {points} table points", flush=True)
        for cell, points in pool.cell_points.items():
            seconds = pool.cell_seconds[cell]
            print(f"characterise: {cell}: {points} points simulated in {seconds:.1f} core-seconds, "
                  f"{seconds / points:.3f} s a point", flush=True)
        print(f"characterise: {pool.simulated} points simulated, {pool.cached} from the cache, "
              f"{pool.retries} retries, {characteriser.rounds} refinement rounds, "
              f"peak worker memory {pool.peak_memory / 2**20:.0f} MiB", flush=True)

    with stage("liberty"):
        command = f"impedance-audit characterise{project.job_flag} --corner {project.corner_name}{project.command_suffix}"
        if judged is None:
            write_liberty(project, header, command)
        else:
            write_judged(project, header, cells, judged, command)


def selected_cells(project: Project, selected: list[str] | None) -> list[str]:
    """The cells named with --cell, each in the job, in the job's order, or every job cell."""
    unknown = [cell for cell in selected or [] if cell not in project.cells]
    if unknown:
        raise JobError(f"cells not in the job: {', '.join(unknown)}; the job has {', '.join(project.cells)}")
    return [cell for cell in project.cells if cell in selected] if selected else list(project.cells)


def library_text(project: Project, header, cells: list[str], command: str) -> tuple[str, str, list[dict]]:
    """The Liberty text of the cells' records, its run and the records."""
    records = [characterisation.read_record(project.records, cell) for cell in cells]
    if project.netlist != characterisation.PLAIN:
        plain = project.records_of(characterisation.PLAIN)
        records = [characterisation.inherit_left_out(record, plain) for record in records]
    run = digest(*(json.dumps(record, sort_keys=True) for record in records))[:16]
    areas = liberty_write.lef_areas(project.kit.lef, cells)
    writer = liberty_write.Writer(header, project.library_name, project.corner, command, run,
                                  netlist=project.netlist)
    return writer.write(records, areas), run, records


def write_judged(project: Project, header, cells: list[str], committed: Path, command: str) -> Path:
    """Write the committed library with the sampled cells' groups built afresh in their place."""
    fresh, run, _ = library_text(project, header, cells, command)
    text = liberty_write.judged_library(committed.read_text(), fresh, cells,
                                        f"{command} {' '.join(f'--cell {cell}' for cell in cells)}", run)
    project.liberty.parent.mkdir(parents=True, exist_ok=True)
    project.liberty.write_text(text)
    print(f"liberty: wrote {project.liberty}, {committed} with {', '.join(cells)} built afresh (run {run})",
          flush=True)
    return project.liberty


def write_liberty(project: Project, header, command: str) -> Path:
    """Write the corner's Liberty from every job cell's record."""
    text, run, records = library_text(project, header, project.cells, command)
    project.liberty.parent.mkdir(parents=True, exist_ok=True)
    project.liberty.write_text(text)
    print(f"liberty: wrote {project.liberty} ({len(records)} cells, run {run})", flush=True)

    # Write the screen sets beside the Liberty
    screening = project.build / "reports" / f"screening_{project.records.name}.md"
    screening.parent.mkdir(parents=True, exist_ok=True)
    screening.write_text(characterisation.screening_report(records, project.corner, run, command))
    print(f"liberty: wrote {screening}", flush=True)
    return project.liberty


def command_extract(project: Project, selected: list[str] | None) -> None:
    """Extract and match the selected cells, or every job cell."""
    cells = selected_cells(project, selected)
    with stage("extract"):
        netlists = extract.extract_cells(project.kit, cells, project.build, kit_module.simulation_environment(project.kit))
    for cell, path in netlists.items():
        print(f"extract: {cell}: {path}", flush=True)


def command_kits(arguments) -> Path:
    """Read the two jobs' kits and write their side-by-side report."""
    default = JOBS / "default.toml"
    jobs = arguments.job or [default, JOBS / "sky130hd.toml"]
    if len(jobs) != 2:
        raise JobError(f"kits sets two jobs side by side; {len(jobs)} given")

    # Read each job's kit, corner and build folder
    inputs = []
    for job in jobs:
        project = Project(argparse.Namespace(job=job, corner=arguments.corner, build=None, jobs=None,
                                             command="kits", cell=None))
        inputs.append(kits.inputs_of(project, kits.job_flag(job, default)))

    # Name the command as given, so that the report says how to make it again
    corner = inputs[0].corner
    command = f"impedance-audit kits --corner {corner}" + "".join(f" --job {job}" for job in arguments.job or [])
    return kits.command_kits(tuple(inputs), arguments.out or Path("reports") / f"kits_{corner}.md", command)


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="impedance-audit",
                                  description="Characterise standard-cell drivers in ngspice and audit the shipped Liberty.")
    commands = top.add_subparsers(dest="command", required=True)
    for name, text in (("run", "every stage of the job"),
                       ("characterise", "delay, slew and pin capacitance tables, then the Liberty"),
                       ("liberty", "rewrite the Liberty and the screening report from the characterised records"),
                       ("extract", "extract the job's cells from the kit's layout and match them to the kit netlist"),
                       ("switchres", "switch resistance of every arc from the characterised tables"),
                       ("ceff", "Ceff delay and slew of every test net against ngspice with its pi and whole"),
                       ("findings", "findings for the kit maintainers, ranked worst first, with error histograms"),
                       ("histograms", "the own Liberty and the Ceff delay against ngspice, by arc class"),
                       ("mapping", "Yosys maps a small design with every written library and OpenSTA times it"),
                       ("timing", "the committed paths in ngspice, OpenSTA from the Liberty and the SDF, and the chain"),
                       ("textbook", "the 0.6 um Level 3 inverter of the reference text and its capacitances")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--job", type=Path, help="job file (default: the embedded default job)")
        command.add_argument("--corner", help="corner name (default: the job's)")
        command.add_argument("--build", help="build folder (default: the job's build key, else build)")
        command.add_argument("-j", "--jobs", type=int, help="worker processes (default: the cores this process may use)")
        if name in ("characterise", "liberty"):
            command.add_argument("--netlist", choices=characterisation.NETLIST_KINDS,
                                 default=characterisation.PLAIN,
                                 help="plain kit netlists or netlists extracted from the kit's layout "
                                      "(default: plain)")
        if name in ("characterise", "extract", "findings", "liberty", *SAMPLED):
            command.add_argument("--cell", action="append", help="only this cell (repeatable)")
        if name in ("characterise", "liberty"):
            command.add_argument("--judged", type=Path,
                                 help="whole committed library in which the given cells' groups are replaced")

    # Add the path generator, which reads the flow's wire RC and the shipped Liberty
    command = commands.add_parser("paths", help="regenerate the timed paths as Verilog and SPEF")
    command.add_argument("--out", type=Path, default=Path("tests/cases/paths"),
                         help="folder of the paths (default: tests/cases/paths)")

    # Add the side-by-side report of two jobs' kits, which reads their records and reports
    command = commands.add_parser("kits", help="two jobs' kits side by side: switch resistance, pin capacitance "
                                               "and audit figures")
    command.add_argument("--job", type=Path, action="append",
                         help="job file of one kit, given twice (default: the embedded default job and "
                              "impedance_audit/jobs/sky130hd.toml)")
    command.add_argument("--corner", help="corner name (default: the jobs')")
    command.add_argument("--out", type=Path, help="report file (default: reports/kits_CORNER.md)")

    # Add the test-net generator, which reads only the kit of the job
    command = commands.add_parser("nets", help="regenerate the test nets as SPEF, with a Verilog netlist each")
    command.add_argument("--job", type=Path, help="job file whose kit gives the cells, layers and wire RC "
                                                  "(default: the embedded default job)")
    command.add_argument("--out", type=Path,
                         help="SPEF folder (default: tests/cases/nets, or tests/cases/nets_PLATFORM for a kit "
                              "other than the default one)")
    command.add_argument("--verilog", type=Path,
                         help="Verilog folder (default: sta/nets, or sta/nets_PLATFORM for a kit other than the "
                              "default one)")
    return top


def command_nets(arguments) -> None:
    """Write the test nets of the job's kit into the given folders, else into the kit's own ones."""
    job = load_job(arguments.job)
    record = kit_module.kit_record(kit_name_of(job))
    root = testnets.ROOT
    spef = arguments.out or testnets.spef_folder(record).relative_to(root)
    verilog = arguments.verilog or testnets.verilog_folder(record).relative_to(root)
    testnets.write_nets(spef, verilog, record=record)


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        # Run the textbook study without the kit, which it does not read
        if arguments.command == "textbook":
            command_textbook(Path(arguments.build or "build"))
            return 0
        if arguments.command == "paths":
            paths.write_paths(arguments.out)
            return 0
        if arguments.command == "kits":
            command_kits(arguments)
            return 0
        if arguments.command == "nets":
            command_nets(arguments)
            return 0
        project = Project(arguments)
        if arguments.command == "characterise":
            command_characterise(project, arguments.cell, arguments.judged)
        elif arguments.command == "run":
            command_characterise(project, None)
            command_switchres(project)
            project.netlist = characterisation.EXTRACTED
            command_characterise(project, None)
        elif arguments.command == "extract":
            command_extract(project, arguments.cell)
        elif arguments.command == "liberty":
            if arguments.cell and arguments.judged is None:
                raise JobError("liberty --cell writes a judged library, so it needs --judged")
            with stage("liberty"):
                header, _ = liberty_read.read_library(project.corner.liberty, [])
                command = f"impedance-audit characterise{project.job_flag} --corner {project.corner_name}{project.command_suffix}"
                if arguments.judged is None:
                    write_liberty(project, header, command)
                else:
                    write_judged(project, header, selected_cells(project, arguments.cell), arguments.judged, command)
        elif arguments.command == "switchres":
            command_switchres(project)
        elif arguments.command == "ceff":
            ceff_check.command_ceff(project)
        elif arguments.command == "findings":
            findings.command_findings(project, arguments.cell)
        elif arguments.command == "histograms":
            histograms.command_histograms(project)
        elif arguments.command == "timing":
            pathtiming.command_timing(project)
        elif arguments.command == "mapping":
            mapping.command_mapping([project.liberty_of(kind, corner) for corner in kit_module.corners(project.kit)
                                     for kind in characterisation.NETLIST_KINDS], project.build)
    except (JobError, kit_module.KitError, liberty_read.LibertyError, liberty_write.WriteError,
            characterisation.CharacterisationError, cell_logic.FunctionError, cell_logic.NetlistError,
            CacheError, StageError, FitError, extract.ExtractionError, FormulaError, TextbookError, DeckError,
            testnets.NetsError, SpefError, CheckError, findings.FindingsError,
            histograms.HistogramsError, mapping.MappingError, pathtiming.PathTimingError,
            pathsim.PathSimError, paths.PathError, kits.KitsError) as error:
        print(f"impedance-audit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
