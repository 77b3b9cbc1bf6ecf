"""One ngspice session a worker: load a harness, alter, run, measure."""

import logging
import os
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

# Stop-time doublings allowed after a missed crossing
STRETCH_LIMIT = 2

VALUE_PATTERN = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    """ngspice failed, or a point never showed the crossings it measures."""


@dataclass(frozen=True)
class Harness:
    cell: str
    corner: str
    deck: str
    key: str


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

    def commands(self, stretch: int = 0) -> list[str]:
        """Render the point's control commands with the stop time doubled `stretch` times."""
        stop = self.stop * 2 ** stretch
        lines = list(self.alters)
        lines.append("save " + " ".join(self.saves))
        lines.append(f"tran {self.step:.6g} {stop:.6g} 0 {self.max_step:.6g}")
        lines.extend(f"meas tran {name} {expression}" for name, expression in self.measures)
        return lines


class Session:
    """Hold one libngspice instance in this process."""

    def __init__(self, folder: Path, environment: dict[str, str]):
        os.environ.update(environment)
        os.chdir(folder)

        # Silence InSpice's logger; failures are raised with ngspice's own text
        logging.getLogger("InSpice").setLevel(logging.CRITICAL)
        from InSpice.Spice.NgSpice.Shared import NgSpiceShared
        self.folder = folder
        self.ngspice = NgSpiceShared.new_instance()
        self.loaded = None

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
        deck = self.folder / f"{harness.cell}.{harness.corner}.sp"
        deck.write_text(harness.deck)
        try:
            self.command(f"source {deck.name}")
        except SimulationError as error:
            raise SimulationError(f"harness {harness.cell} at {harness.corner} (deck {harness.key[:12]}) "
                                  f"did not load: {error}") from error
        self.loaded = harness.key

    def measure(self, harness: Harness, point: Point) -> dict:
        """Run one point, doubling the stop time after a missed crossing."""
        self.load(harness)
        names = [name for name, _ in point.measures]
        misses = []
        for stretch in range(STRETCH_LIMIT + 1):
            try:
                for line in point.commands(stretch):
                    if line.startswith("meas "):
                        self.measure_line(line)
                    else:
                        self.command(line)
                values = self.read(names)
            except MissedCrossing as miss:
                misses.append(str(miss))
                continue
            finally:
                self.command("destroy all")
            return {"measures": values, "stretch": stretch}
        raise SimulationError(f"{harness.cell} {point.label} (deck {harness.key[:12]}, point {point.key[:12]}): "
                              f"crossing missed after {STRETCH_LIMIT} doublings of the stop time: {misses[-1]}")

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
