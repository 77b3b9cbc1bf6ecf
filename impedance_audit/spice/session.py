"""One ngspice session a worker: load a harness, alter, run, measure."""

import logging
import os
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

# Stop-time doublings allowed after a missed crossing
STRETCH_LIMIT = 2

# Time-step halvings allowed after ngspice stops a transient with too small a step
HALVING_LIMIT = 2
STEP_TOO_SMALL = "Timestep too small"

VALUE_PATTERN = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# ngspice output kept for a crash report: the harness load, then the current point
LOG_NAME = "ngspice.log"
POINT_MARK = "# point "

# Messages that name a line or a parameter
NAMED_LINE = re.compile(r"(?:Netlist line no\.|[Ee]rror on line)\s*(\d+)")
NAMED_PARAMETER = re.compile(r"Parameter (\w+) is out of bounds|Undefined parameter \[(\w+)\]")
ASSIGNMENT = re.compile(r"(\w+)=(\S*)")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# A SPICE number with an optional scale and unit, or a braced expression
SPICE_VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*|\{[^{}]+\}|'[^']+'")

# Shortest line that counts as quoted when ngspice repeats its text
QUOTED_LINE_LENGTH = 20

# Last distinct messages quoted in a report
QUOTED_MESSAGES = 3

# Routine output that a report leaves out: progress notes, solver banners and measured values
ROUTINE = re.compile(r"Doing analysis at|Using SPARSE|Using KLU|Note:|Reference value|No\. of Data Rows|"
                     r"Circuit:|\s*\w+\s*=\s*[-+0-9.eE]+\s*$|\s*$")


class SimulationError(RuntimeError):
    """ngspice failed, or a point never showed the crossings it measures."""


@dataclass(frozen=True)
class Harness:
    cell: str
    corner: str
    deck: str
    key: str
    variant: str = "cell"


@dataclass(frozen=True)
class Point:
    label: str
    alters: tuple[str, ...]
    saves: tuple[str, ...]
    step: float
    stop: float
    max_step: float
    measures: tuple[tuple[str, str], ...]
    key: str = ""
    notes: dict = field(default_factory=dict, compare=False, hash=False)
    sweep: str = ""

    def commands(self, stretch: int = 0, halving: int = 0) -> list[str]:
        """Render the point's control commands with the stop time doubled `stretch` times and the steps halved
        `halving` times.

        A point with a sweep runs that DC sweep in place of the transient, and its measures read the sweep.
        """
        lines = list(self.alters)
        lines.append("save " + " ".join(self.saves))
        if self.sweep:
            lines.append(f"dc {self.sweep}")
        else:
            lines.append(f"tran {self.step / 2 ** halving:.6g} {self.stop * 2 ** stretch:.6g} 0 "
                         f"{self.max_step / 2 ** halving:.6g}")
        analysis = "dc" if self.sweep else "tran"
        lines.extend(f"let {expression}" if name == "let" else f"meas {analysis} {name} {expression}"
                     for name, expression in self.measures)
        return lines

    @property
    def names(self) -> list[str]:
        """Measured names, leaving out the helper vectors that let defines."""
        return [name for name, _ in self.measures if name != "let"]


class Session:
    """Hold one libngspice instance in this process, logging its output to the run folder."""

    def __init__(self, folder: Path, environment: dict[str, str]):
        os.environ.update(environment)
        os.chdir(folder)

        # Silence InSpice's logger; failures are raised with ngspice's own text
        logging.getLogger("InSpice").setLevel(logging.CRITICAL)
        from InSpice.Spice.NgSpice.Shared import NgSpiceShared

        # Write each line of ngspice's output as it comes, so a crash leaves it behind
        log = open(folder / LOG_NAME, "w", buffering=1)

        class LoggedNgSpice(NgSpiceShared):
            def send_char(self, message, ngspice_id):
                stream, _, text = message.partition(" ")
                log.write(f"{stream}: {text}\n")
                return 0

        self.folder = folder
        self.log = log
        self.ngspice = LoggedNgSpice.new_instance()
        self.loaded = None

    def restart_log(self, mark: str) -> None:
        self.log.seek(0)
        self.log.truncate()
        self.log.write(mark + "\n")

    def command(self, line: str) -> str:
        try:
            return self.ngspice.exec_command(line)
        except Exception as error:
            raise SimulationError(f"ngspice: {line}: {self.ngspice.stderr.strip() or error}") from error

    def load(self, harness: Harness) -> None:
        """Source the harness deck unless it is already loaded."""
        if self.loaded == harness.key:
            return
        if self.loaded is not None:
            self.command("destroy all")
            self.command("remcirc")
            self.loaded = None
        deck = self.folder / f"{harness.cell}.{harness.variant}.{harness.corner}.sp"
        deck.write_text(harness.deck)
        self.restart_log(f"# load {deck.name}")
        try:
            self.command(f"source {deck.name}")
        except SimulationError as error:
            raise SimulationError(f"harness {harness.cell} at {harness.corner} (deck {harness.key[:12]}) "
                                  f"did not load: {error}") from error
        self.loaded = harness.key

    def measure(self, harness: Harness, point: Point) -> dict:
        """Run one point, doubling the stop time after a missed crossing and halving the time steps where ngspice
        stops the transient for too small a step; a DC sweep has no stop time to double."""
        self.load(harness)
        self.restart_log(f"{POINT_MARK}{point.label}")
        names = point.names
        misses = []
        limit = 0 if point.sweep else STRETCH_LIMIT
        stretch = halving = 0
        while stretch <= limit:
            try:
                for line in point.commands(stretch, halving):
                    if line.startswith("meas "):
                        self.measure_line(line)
                    else:
                        self.command(line)
                values = self.read(names)
            except MissedCrossing as miss:
                misses.append(str(miss))
                stretch += 1
                continue
            except SimulationError as error:
                # Halve the steps where the step collapsed, as it can at the corner of a sharp ramp
                if point.sweep or STEP_TOO_SMALL not in str(error) or halving == HALVING_LIMIT:
                    raise
                halving += 1
                continue
            finally:
                self.command("destroy all")
            return {"measures": values, "stretch": stretch, "halving": halving}
        where = f"{harness.cell} {point.label} (deck {harness.key[:12]}, point {point.key[:12]})"
        if point.sweep:
            raise SimulationError(f"{where}: a measure of the DC sweep found nothing: {misses[-1]}")
        raise SimulationError(f"{where}: crossing missed after {STRETCH_LIMIT} doublings of the stop time: "
                              f"{misses[-1]}")

    def measure_line(self, line: str) -> None:
        try:
            self.ngspice.exec_command(line)
        except Exception as error:
            raise MissedCrossing(f"{line}: {self.ngspice.stderr.strip() or error}") from error

    def read(self, names: list[str]) -> dict[str, float]:
        text = self.command("print " + " ".join(names))
        values = {}
        for line in text.splitlines():
            match = VALUE_PATTERN.match(line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
        missing = [name for name in names if name.lower() not in values]
        if missing:
            raise SimulationError(f"ngspice printed no value for {', '.join(missing)}: {text.strip()}")
        return {name: values[name.lower()] for name in names}


class MissedCrossing(Exception):
    """A measure found no crossing inside the window."""


def peak_memory_bytes() -> int:
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024


def malformed(value: str) -> bool:
    return SPICE_VALUE.fullmatch(value) is None


def rejected_lines(log_text: str, files: list[tuple[str, str]]) -> list[str]:
    """Find the deck or netlist lines that ngspice's messages point at."""
    numbers = list(dict.fromkeys(int(number) for number in NAMED_LINE.findall(log_text)))
    names = list(dict.fromkeys((first or second).lower()
                               for first, second in NAMED_PARAMETER.findall(log_text)))
    quoted = " ".join(log_text.lower().split())
    found = []
    for name, text in files:
        lines = text.splitlines()

        # Take a line whose text ngspice quotes
        for number, line in enumerate(lines, start=1):
            words = " ".join(line.lower().split())
            if len(words) >= QUOTED_LINE_LENGTH and not words.startswith("*") and words in quoted:
                found.append(f"{name}:{number}: {line.strip()}")

        # Take a line that ngspice numbered where it holds a named parameter or value
        for number in numbers:
            if 1 <= number <= len(lines):
                words = {word.lower() for pair in ASSIGNMENT.findall(lines[number - 1]) for word in pair}
                if not names or words & set(names):
                    found.append(f"{name}:{number}: {lines[number - 1].strip()}")

        # Take a line that gives a named parameter a malformed value
        for number, line in enumerate(lines, start=1):
            if line.lstrip().startswith("*"):
                continue
            for key, value in ASSIGNMENT.findall(line):
                if key.lower() in names and malformed(value):
                    found.append(f"{name}:{number}: {line.strip()}")
    return list(dict.fromkeys(found))


def failure_report(log_text: str, deck_name: str, deck_text: str) -> str:
    """Describe a failed point from the worker's log: the point, the rejected line and ngspice's last words."""
    files = [(deck_name, deck_text)]
    for included in INCLUDE.findall(deck_text):
        path = Path(included.strip("'\""))
        try:
            files.append((str(path), path.read_text(errors="replace")))
        except OSError as error:
            files.append((f"{path} (unreadable: {error.strerror})", ""))

    # Name the point in flight
    lines = log_text.splitlines()
    marks = [line[len(POINT_MARK):] for line in lines if line.startswith(POINT_MARK)]
    where = f"point {marks[-1]}" if marks else "while loading the harness"

    # Quote the last distinct messages that are not routine output
    messages = [line.partition(": ")[2].strip() for line in lines if line.startswith(("stdout: ", "stderr: "))]
    messages = [message for message in messages
                if not ROUTINE.match(message) and not NAMED_LINE.fullmatch(message.rstrip(":"))]
    quoted = list(dict.fromkeys(reversed(messages)))[:QUOTED_MESSAGES][::-1]
    said = " | ".join(quoted) if quoted else "none"
    if messages and messages[0] not in quoted:
        said = f"{messages[0]} ... {said}"

    rejected = rejected_lines(log_text, files)
    if rejected:
        located = "rejected line " + "; ".join(rejected)
    else:
        located = "ngspice named no line of the deck or netlist"
    return f"{where}; {located}; ngspice's last messages: {said}"
