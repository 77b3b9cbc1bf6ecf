"""Two kits side by side at one corner."""

import csv
import importlib.machinery
import importlib.util
import json
import math
import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .characterise import PLAIN, CharacterisationError, read_record
from .findings import KINDS, SHIPPED_FORM_KINDS
from .kit import KitError, KitRecord
from .spice.cache import digest
from .switchres import ArcFit, FitError, femtofarads, fit_record, ohms, picoseconds

# The figure reader of the committed reports, which the signoff benches call too
FIGURE_SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "report_figures"

# Figure of each Ceff report: the worst drawn driver delay error over its bound
CEFF_FIGURE = "worst_delay_ratio"

# Run digests named by the reports' first lines
CEFF_RUN = re.compile(r"from characterisation run ([0-9a-f]{16})\b")
FINDINGS_RUN = re.compile(r"from plain run ([0-9a-f]{16})\b")

# Columns of the findings CSV that the counts read
FINDINGS_COLUMNS = ("kind", "cell", "corner")


class KitsError(RuntimeError):
    """An input of the side-by-side report is missing, garbled or belongs to another run."""


@dataclass(frozen=True)
class KitInputs:
    """Where one kit's inputs lie, and the job flag that names its job on the command line.

    build is the job's build folder, signoff_root the folder under which signoff writes one folder a
    configuration.
    """

    kit: KitRecord
    corner: str
    cells: tuple[str, ...]
    build: Path
    job_flag: str
    signoff_root: Path

    @property
    def records(self) -> Path:
        return self.build / "characterise" / self.corner

    @property
    def ceff_report(self) -> Path:
        return self.build / "reports" / f"ceff_{self.corner}.md"

    @property
    def findings_csv(self) -> Path:
        return self.build / "findings" / f"findings_{self.corner}.csv"

    @property
    def findings_report(self) -> Path:
        return self.build / "reports" / f"findings_{self.corner}.md"

    @property
    def signoff_name(self) -> str:
        return self.kit.signoff

    @property
    def signoff_report(self) -> Path:
        return self.signoff_root / self.signoff_name / "report.json"

    @property
    def signoff_command(self) -> str:
        return f"signoff run signoff/{self.signoff_name}.toml"

    def command(self, name: str) -> str:
        """The project command that makes one of this kit's inputs."""
        return f"impedance-audit {name} --corner {self.corner}{self.job_flag}"

    @property
    def corner_row(self):
        rows = {row.name: row for row in self.kit.corners}
        if self.corner not in rows:
            raise KitsError(f"kit {self.kit.name} has no corner {self.corner}; known: {', '.join(rows)}")
        return rows[self.corner]


@dataclass(frozen=True)
class KitSide:
    """What the report shows of one kit: records and fits by function, and the kit's audit figures."""

    inputs: KitInputs
    records: dict[str, dict]
    run: str
    fits: dict[str, list[ArcFit]]
    kit_median: float
    signoff_version: str
    ceff_ratio: float
    findings: dict[str, int]


@dataclass(frozen=True)
class ArcRow:
    """One arc and output edge of one function, fitted in each kit."""

    function: str
    related_pin: str
    output_pin: str
    output_edge: str
    fits: tuple[ArcFit, ArcFit]


@dataclass(frozen=True)
class PinRow:
    """One input or three-state output of one function, with each kit's measured rise and fall capacitance."""

    function: str
    pin: str
    three_state: bool
    capacitances: tuple[tuple[float, float], tuple[float, float]]


@dataclass(frozen=True)
class WeakestRow:
    """The arc of greatest R of one function and output edge in each kit."""

    function: str
    output_edge: str
    fits: tuple[ArcFit, ArcFit]

    @property
    def ratio(self) -> float:
        return self.fits[1].fit.R / self.fits[0].fit.R


def inputs_of(project, job_flag: str, signoff_root: Path = Path("build") / "signoff") -> KitInputs:
    """The inputs of one job's kit, from a command-line project."""
    return KitInputs(project.kit.record, project.corner_name, tuple(project.cells), project.build, job_flag,
                     signoff_root)


def report_figures():
    """Load the figure reader of scripts/report_figures, which has no module name of its own."""
    if not FIGURE_SCRIPT.is_file():
        raise KitsError(f"figure reader missing: {FIGURE_SCRIPT}")
    loader = importlib.machinery.SourceFileLoader("report_figures", str(FIGURE_SCRIPT))
    module = importlib.util.module_from_spec(importlib.util.spec_from_loader(loader.name, loader))
    loader.exec_module(module)
    return module


def read_text(path: Path, command: str) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise KitsError(f"{path} missing: run `{command}` first") from None
    except OSError as error:
        raise KitsError(f"cannot read {path}: {error.strerror}") from None


def run_named(text: str, pattern: re.Pattern, path: Path, run: str, command: str) -> None:
    """Refuse a report that names no characterisation run, or another run than the records'."""
    match = pattern.search(text)
    if match is None:
        raise KitsError(f"{path}: names no characterisation run; run `{command}` again")
    if match.group(1) != run:
        raise KitsError(f"{path}: made from run {match.group(1)}, but the records are run {run}; "
                        f"run `{command}` again")


def read_records(inputs: KitInputs) -> tuple[dict[str, dict], str]:
    """Every job cell's record by function, and their run digest as switchres and liberty print it."""
    # Read each job cell's record, in the job's order as the digest takes them
    records = []
    command = inputs.command("characterise")
    for cell in inputs.cells:
        path = inputs.records / f"{cell}.json"
        if not path.is_file():
            raise KitsError(f"{path} missing: run `{command}` first")
        try:
            record = read_record(inputs.records, cell)
        except CharacterisationError as error:
            raise KitsError(f"{error}; run `{command}` again") from None
        if not isinstance(record, dict) or record.get("cell") != cell:
            raise KitsError(f"{path}: not the record of {cell}")
        if record.get("corner") != inputs.corner:
            raise KitsError(f"{path}: record of corner {record.get('corner')}, not {inputs.corner}")
        if record.get("netlist", PLAIN) != PLAIN:
            raise KitsError(f"{path}: record of the {record.get('netlist')} netlist, not the plain one")
        records.append(record)
    run = digest(*(json.dumps(record, sort_keys=True) for record in records))[:16]

    # Key by function
    by_function = {}
    for record in records:
        try:
            function = inputs.kit.function_of(record["cell"])
        except KitError as error:
            raise KitsError(str(error)) from None
        if function in by_function:
            raise KitsError(f"{inputs.kit.name}: two cells of function {function}")
        by_function[function] = record
    return by_function, run


def fits_of(inputs: KitInputs, records: dict[str, dict]) -> dict[str, list[ArcFit]]:
    """Switch-resistance fits of every function's record."""
    fits = {}
    for function, record in records.items():
        path = inputs.records / f"{record['cell']}.json"
        try:
            fits[function] = fit_record(record)
        except FitError as error:
            raise KitsError(f"{path}: {error}") from None
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise KitsError(f"{path}: garbled record ({type(error).__name__}: {error}); "
                            f"run `{inputs.command('characterise')}` again") from None
        if not fits[function]:
            raise KitsError(f"{path}: no combinational arc to fit")
    return fits


def kit_median(inputs: KitInputs) -> tuple[float, str]:
    """Signoff's reference figure of the corner's plain netlist, and the signoff version that made it."""
    path = inputs.signoff_report
    text = read_text(path, inputs.signoff_command)
    try:
        content = json.loads(text)
    except ValueError as error:
        raise KitsError(f"{path}: not readable JSON ({error}); run `{inputs.signoff_command}` again") from None
    if not isinstance(content, dict) or not isinstance(content.get("figures"), dict):
        raise KitsError(f"{path}: no figures; run `{inputs.signoff_command}` again")
    if content.get("name") != inputs.signoff_name:
        raise KitsError(f"{path}: report of {content.get('name')!r}, not {inputs.signoff_name}")
    name = f"kit_median_error_{inputs.corner}_plain_pct"
    value = content["figures"].get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitsError(f"{path}: figure {name} is {value!r}, not a number; run `{inputs.signoff_command}` again")
    version = content.get("version")
    if not isinstance(version, str) or not version:
        raise KitsError(f"{path}: names no signoff version; run `{inputs.signoff_command}` again")
    return float(value), version


def ceff_ratio(inputs: KitInputs, run: str, figures) -> float:
    """The Ceff report's worst drawn driver delay error over its bound, from a report of the records' run."""
    path = inputs.ceff_report
    command = inputs.command("ceff")
    text = read_text(path, command)
    run_named(text, CEFF_RUN, path, run, command)
    try:
        return figures.value_of(figures.figures_of(text, str(path)), CEFF_FIGURE, str(path))
    except figures.ReportError as error:
        raise KitsError(f"{error}; run `{command}` again") from None


def findings_by_kind(inputs: KitInputs, run: str) -> dict[str, int]:
    """Count the findings CSV's rows by kind, from findings of the records' run."""
    command = inputs.command("findings")
    run_named(read_text(inputs.findings_report, command), FINDINGS_RUN, inputs.findings_report, run, command)
    path = inputs.findings_csv
    rows = list(csv.reader(read_text(path, command).splitlines()))
    if not rows:
        raise KitsError(f"{path}: empty, not even a header; run `{command}` again")
    header = rows[0]
    missing = [column for column in FINDINGS_COLUMNS if column not in header]
    if missing:
        raise KitsError(f"{path}: no column {', '.join(missing)}; run `{command}` again")
    kind_column, cell_column, corner_column = (header.index(column) for column in FINDINGS_COLUMNS)

    # Check each row before counting it
    counts = dict.fromkeys(KINDS + SHIPPED_FORM_KINDS, 0)
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise KitsError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
        kind, cell, corner = row[kind_column], row[cell_column], row[corner_column]
        if kind not in counts:
            raise KitsError(f"{path}: line {number}: unknown kind {kind!r}; known: {', '.join(counts)}")
        if cell not in inputs.cells:
            raise KitsError(f"{path}: line {number}: cell {cell!r} is not in the {inputs.kit.name} job")
        if corner != inputs.corner:
            raise KitsError(f"{path}: line {number}: corner {corner!r}, not {inputs.corner}")
        counts[kind] += 1
    return counts


def read_side(inputs: KitInputs) -> KitSide:
    """Read and fit everything the report shows of one kit."""
    records, run = read_records(inputs)
    fits = fits_of(inputs, records)
    median, version = kit_median(inputs)
    ratio = ceff_ratio(inputs, run, report_figures())
    return KitSide(inputs, records, run, fits, median, version, ratio, findings_by_kind(inputs, run))


def paired_functions(sides: tuple[KitSide, KitSide]) -> list[str]:
    """The functions of both kits, in the first kit's job order; a function of one kit alone is an error."""
    first, second = sides
    for this, other in ((first, second), (second, first)):
        alone = [function for function in this.records if function not in other.records]
        if alone:
            raise KitsError(f"{this.inputs.kit.name} has {', '.join(alone)}, which the {other.inputs.kit.name} "
                            f"job lacks: each function must be in both jobs")
    return list(first.records)


def arc_key(item: ArcFit) -> tuple[str, str, str]:
    return item.related_pin, item.output_pin, item.output_edge


def arc_rows(sides: tuple[KitSide, KitSide]) -> list[ArcRow]:
    """Pair each function's arcs and output edges by pin names; an arc of one kit alone is an error."""
    rows = []
    for function in paired_functions(sides):
        first, second = ({arc_key(item): item for item in side.fits[function]} for side in sides)
        for this, other, side, beside in ((first, second, sides[0], sides[1]), (second, first, sides[1], sides[0])):
            alone = [f"{pin} to {output} {edge}" for pin, output, edge in this if (pin, output, edge) not in other]
            if alone:
                raise KitsError(f"{function}: {side.inputs.kit.name} fits {', '.join(alone)}, which "
                                f"{beside.records[function]['cell']} lacks")
        rows += [ArcRow(function, *key, (first[key], second[key])) for key in first]
    return rows


def weakest_rows(sides: tuple[KitSide, KitSide]) -> list[WeakestRow]:
    """Take each function's arc of greatest R for each output edge in each kit."""
    rows = []
    for function in paired_functions(sides):
        for edge in ("rise", "fall"):
            picked = []
            for side in sides:
                arcs = [item for item in side.fits[function] if item.output_edge == edge]
                if not arcs:
                    raise KitsError(f"{function}: {side.inputs.kit.name} fits no arc with a {edge} output")
                picked.append(max(arcs, key=lambda item: item.fit.R))
            rows.append(WeakestRow(function, edge, tuple(picked)))
    return rows


def pin_figures(side: KitSide, function: str, pin: str, three_state: bool) -> tuple[float, float]:
    """A pin's rise and fall capacitance from its record."""
    record = side.records[function]
    path = side.inputs.records / f"{record['cell']}.json"
    group = record.get("output_pins" if three_state else "pins")
    figures = group.get(pin) if isinstance(group, dict) else None
    values = []
    for edge in ("rise", "fall"):
        value = figures.get(f"{edge}_capacitance") if isinstance(figures, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise KitsError(f"{path}: pin {pin} has no measured {edge} capacitance ({value!r}); "
                            f"run `{side.inputs.command('characterise')}` again")
        values.append(float(value))
    return values[0], values[1]


def pins_of(side: KitSide, function: str) -> list[tuple[str, bool]]:
    """Inputs in the record's order, then three-state outputs."""
    record = side.records[function]
    inputs, three_state = record.get("inputs"), record.get("three_state", {})
    if not isinstance(inputs, list) or not inputs or not isinstance(three_state, dict):
        raise KitsError(f"{side.inputs.records / (record['cell'] + '.json')}: garbled inputs or three-state outputs")
    return [(pin, False) for pin in inputs] + [(pin, True) for pin in sorted(three_state)]


def pin_rows(sides: tuple[KitSide, KitSide]) -> list[PinRow]:
    """Pair each function's inputs and three-state outputs by name; a pin of one kit alone is an error."""
    rows = []
    for function in paired_functions(sides):
        first, second = (pins_of(side, function) for side in sides)
        if set(first) != set(second):
            raise KitsError(f"{function}: pins differ, {sides[0].inputs.kit.name} has "
                            f"{', '.join(pin for pin, _ in first)}, {sides[1].inputs.kit.name} has "
                            f"{', '.join(pin for pin, _ in second)}")
        rows += [PinRow(function, pin, three_state, tuple(pin_figures(side, function, pin, three_state)
                                                          for side in sides))
                 for pin, three_state in first]
    return rows


def start_of(item: ArcFit) -> str:
    """The node the fit drives from: the related pin, or the output stage's input node."""
    return item.start_node.split(".", 1)[-1] if item.start_node != item.related_pin else item.related_pin


def kit_figures(sides: tuple[KitSide, KitSide]) -> list[str]:
    """The table of each kit's median error, Ceff ratio and findings by kind."""
    names = [side.inputs.kit.name for side in sides]
    lines = [f"| figure | {names[0]} | {names[1]} |", "|---|---|---|",
             "| kit median error, plain netlist (%) | " + " | ".join(f"{side.kit_median:.2f}" for side in sides)
             + " |",
             "| Ceff worst driver delay error over its bound | "
             + " | ".join(f"{side.ceff_ratio:#.3g}" for side in sides) + " |"]

    # List the kinds that only some kits' Liberty raises where either kit has one, as the findings report does
    shown = KINDS + tuple(kind for kind in SHIPPED_FORM_KINDS if any(side.findings[kind] for side in sides))
    for kind in shown:
        lines.append(f"| findings, {kind} | " + " | ".join(str(side.findings[kind]) for side in sides) + " |")
    lines.append("| findings, all kinds | " + " | ".join(str(sum(side.findings.values())) for side in sides) + " |")
    return lines


def report(sides: tuple[KitSide, KitSide], command: str) -> str:
    """The Markdown report of both kits."""
    first, second = sides
    names = [side.inputs.kit.name for side in sides]
    corner = first.inputs.corner
    if second.inputs.corner != corner:
        raise KitsError(f"the kits are read at different corners, {corner} and {second.inputs.corner}")
    arcs, weakest, pins = arc_rows(sides), weakest_rows(sides), pin_rows(sides)

    lines = [
        f"# The two kits side by side at {corner}",
        "",
        f"Generated by `{command}` (impedance_audit/kits.py) from each kit's characterised records, Ceff report, "
        "findings and signoff report. Do not edit; run the command again.",
        "",
        f"This report sets the cells of two jobs beside each other, one of {names[0]} and one of {names[1]}. "
        "A cell's function is its name without the library prefix, so "
        f"{first.records[arcs[0].function]['cell']} and {second.records[arcs[0].function]['cell']} both give "
        f"{arcs[0].function}, and each row pairs the two cells of one function. Every figure comes from the "
        "project's own ngspice runs of each kit's transistor netlists, or from the checks that judge them. "
        "You make the report again with the command above once every input of both kits is built, and the "
        "command stops with the command to run where an input is missing, garbled or of another run.",
        "",
        "## Runs",
        "",
        "The switch resistances and pin capacitances are read from these characterised records. "
        "The run is the digest of the records that the switch-resistance report and the Liberty name too.",
        "",
        "| kit | cell library | corner | records | run | made by |",
        "|---|---|---|---|---|---|",
    ]
    for side in sides:
        row = side.inputs.corner_row
        lines.append(f"| {side.inputs.kit.name} | {side.inputs.kit.stdcell_library} | {row.section}, "
                     f"{row.vdd:g} V, {row.temperature:g} C | {side.inputs.records} | {side.run} | "
                     f"`{side.inputs.command('characterise')}` |")

    # Kit figures
    lines += [
        "",
        "## Kit figures",
        "",
        f"The kit median error is signoff's reference figure kit_median_error_{corner}_plain_pct, the median error "
        f"of the own delays and slews against the kit's shipped tables, plain netlist, at {corner}. "
        f"For {names[0]} it comes from `{first.inputs.signoff_command}` (signoff {first.signoff_version}), and "
        f"for {names[1]} from `{second.inputs.signoff_command}` (signoff {second.signoff_version}). "
        f"The Ceff figure is {CEFF_FIGURE} of the Figures section of each kit's report Effective capacitance "
        f"against ngspice at {corner}, made by `{first.inputs.command('ceff')}` and "
        f"`{second.inputs.command('ceff')}` from the runs above. The findings are the rows of the list that "
        f"`{first.inputs.command('findings')}` and `{second.inputs.command('findings')}` write beside their "
        "reports from the same runs, counted by kind.",
        "",
    ]
    lines += kit_figures(sides)

    # Switch resistance of every arc
    lines += [
        "",
        "## Switch resistance",
        "",
        f"R, t0 and Cp come from the fit of the report Switch resistance at {corner}, run on each kit's records. "
        "R is the pull-up resistance for a rising output and the pull-down resistance for a falling one, t0 is "
        "the fit's intercept and Cp = t0 / R. Where a cell has an internal stage, the fit drives the output stage "
        "alone from the node named under driven from, so the two kits' nodes may differ. Cp is none where gates "
        "on several nodes drive the output, so that the cell has no single output-stage input and the fit derives "
        "no Cp. Read R beside the supply of each kit, which the Runs table gives.",
        "",
        f"| function | arc | output | driven from, {names[0]} | driven from, {names[1]} | R, {names[0]} (ohm) | "
        f"R, {names[1]} (ohm) | t0, {names[0]} (ps) | t0, {names[1]} (ps) | Cp, {names[0]} (fF) | "
        f"Cp, {names[1]} (fF) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in arcs:
        left, right = (item.fit for item in row.fits)
        lines.append(f"| {row.function} | {row.related_pin} to {row.output_pin} | {row.output_edge} | "
                     f"{start_of(row.fits[0])} | {start_of(row.fits[1])} | {ohms(left.R)} | {ohms(right.R)} | "
                     f"{picoseconds(left.t0)} | {picoseconds(right.t0)} | {femtofarads(left.Cp)} | "
                     f"{femtofarads(right.Cp)} |")
    departing = [f"{row.function} {row.related_pin} to {row.output_pin} {row.output_edge} in {name}"
                 for row in arcs for item, name in zip(row.fits, names) if not item.fit.linear]
    lines += ["", "Every fit holds one line within its residual bound." if not departing else
              "These fits depart from one line past their residual bound: " + ", ".join(departing) + "."]

    # Weakest switch of each function
    lines += [
        "",
        "## Weakest switch of each function",
        "",
        "For each function and output edge, this table names the arc of greatest R in each kit, and gives the "
        f"ratio of the two, {names[1]} over {names[0]}. A ratio above 1 means that the {names[1]} cell has the "
        "weaker switch. Arcs that share one output stage give nearly the same R, so the arc named among them may "
        "lead by a few ohms only.",
        "",
        f"| function | output | arc, {names[0]} | arc, {names[1]} | R ratio |",
        "|---|---|---|---|---|",
    ]
    for row in weakest:
        left, right = (f"{item.related_pin} to {item.output_pin}" for item in row.fits)
        lines.append(f"| {row.function} | {row.output_edge} | {left} | {right} | {row.ratio:.2f} |")

    # Pin capacitance
    lines += [
        "",
        "## Pin capacitance",
        "",
        "The rise and fall capacitance of every input, and of the three-state output, as each kit's records "
        "give them and its Liberty writes them.",
        "",
        f"| function | pin | rise, {names[0]} (fF) | rise, {names[1]} (fF) | fall, {names[0]} (fF) | "
        f"fall, {names[1]} (fF) |",
        "|---|---|---|---|---|---|",
    ]
    for row in pins:
        (left_rise, left_fall), (right_rise, right_fall) = row.capacitances
        label = f"{row.pin}, three-state output" if row.three_state else row.pin
        lines.append(f"| {row.function} | {label} | {femtofarads(left_rise)} | {femtofarads(right_rise)} | "
                     f"{femtofarads(left_fall)} | {femtofarads(right_fall)} |")
    return "\n".join(lines) + "\n"


def command_kits(inputs: tuple[KitInputs, KitInputs], out: Path, command: str) -> Path:
    """Read both kits, write the report and print what it holds."""
    started = time.monotonic()
    print("stage kits: start", flush=True)
    sides = []
    for kit_inputs in inputs:
        side = read_side(kit_inputs)
        print(f"kits: {kit_inputs.kit.name}: {len(side.records)} functions from {kit_inputs.records}, run "
              f"{side.run}, kit median {side.kit_median:.2f} %, Ceff ratio {side.ceff_ratio:#.3g}, "
              f"{sum(side.findings.values())} findings", flush=True)
        sides.append(side)
    text = report(tuple(sides), command)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(out.suffix + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, out)
    print(f"kits: wrote {out}", flush=True)
    print(f"stage kits: {time.monotonic() - started:.1f} s", flush=True)
    return out


def job_flag(job: Path, default: Path) -> str:
    """What names a job on the command line: nothing for the default job, else --job with its path from here."""
    if job.resolve() == default.resolve():
        return ""
    return f" --job {os.path.relpath(job)}"
