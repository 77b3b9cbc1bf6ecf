"""Small-signal charge of an output stage, the second figure for the switch-resistance Cp."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .spice.deck import DECKS, OPTIONS
from .switchres import TEXT_REMAINING

# Output biases sampled from the starting rail to the trip point
BIAS_POINTS = 9

# Frequency of the AC points, low enough that every admittance is capacitive
FREQUENCY = 1e6

# Seconds an AC run may take before it counts as failed
RUN_LIMIT = 120

VALUE_LINE = re.compile(r"^capacitance (node|gate) (\S+) (\S+)\s*$", re.MULTILINE)


class SmallSignalError(RuntimeError):
    """The AC run failed or printed fewer values than it was asked for."""


@dataclass(frozen=True)
class StageCharge:
    """Charge the output takes from its starting rail to the trip point, over that swing.

    node holds the output's capacitance at each bias with the stage input held at
    its final level, gate the capacitance from the stage input to the output. The
    input swings the whole supply against the output's part of it, so the figure
    is the mean node capacitance plus the mean gate capacitance times that ratio.
    """

    biases: tuple[float, ...]
    node: tuple[float, ...]
    gate: tuple[float, ...]
    figure: float


def biases(vdd: float, output_rises: bool) -> list[float]:
    """Sample the output from its starting rail to the text's trip point."""
    start, end = (0.0, (1 - TEXT_REMAINING) * vdd) if output_rises else (vdd, TEXT_REMAINING * vdd)
    return [start + (end - start) * step / (BIAS_POINTS - 1) for step in range(BIAS_POINTS)]


def trapezoid_mean(values: list[float]) -> float:
    inner = sum(values[1:-1])
    return (inner + (values[0] + values[-1]) / 2) / (len(values) - 1)


def render(stage, netlist: Path, corner, output_rises: bool, held: dict[str, int]) -> str:
    """Fill the AC deck of an output stage for one output edge."""
    gate = 0.0 if output_rises else corner.vdd
    sources = "\n".join(f"vheld_{net.lower()} {net.lower()} 0 {corner.vdd if held[net] else 0.0:g}"
                        for net in stage.held)
    supplies = {"VDD": "vdd", "VSS": "vss"}
    return Template((DECKS / "stage_ac.sp").read_text()).substitute(
        subckt=stage.subckt, corner=corner.name, vdd=f"{corner.vdd:g}", temperature=f"{corner.temperature:g}",
        model_library=corner.model_library, section=corner.section, netlist=netlist.resolve(), options=OPTIONS,
        node=stage.node.lower(), gate=f"{gate:g}", held=sources, output=stage.output.lower(),
        ports=" ".join(supplies.get(port, port.lower()) for port in stage.ports),
        biases=" ".join(f"{bias:.6g}" for bias in biases(corner.vdd, output_rises)), frequency=f"{FREQUENCY:g}")


def stage_charge(stage, netlist: Path, corner, output_rises: bool, held: dict[str, int], folder: Path,
                 spiceinit: Path, environment: dict) -> StageCharge:
    """Run the AC deck in ngspice and reduce it to the stage's charge over the swing."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SmallSignalError("ngspice is not on PATH")
    missing = [net for net in stage.held if net not in held]
    if missing:
        raise SmallSignalError(f"{stage.subckt}: no level for held gates {', '.join(missing)}")

    # Run the deck single-threaded in its own folder
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    deck = folder / f"{stage.subckt}.{'rise' if output_rises else 'fall'}.ac.sp"
    deck.write_text(render(stage, netlist, corner, output_rises, held))
    result = subprocess.run([executable, "-b", deck.name], cwd=folder, env={**os.environ, **environment},
                            capture_output=True, text=True, timeout=RUN_LIMIT)
    if result.returncode != 0:
        raise SmallSignalError(f"{deck}: ngspice exited with {result.returncode}: {result.stderr.strip()[-500:]}")

    # Read one node and one gate value at every bias
    wanted = biases(corner.vdd, output_rises)
    values = {"node": {}, "gate": {}}
    for kind, bias, value in VALUE_LINE.findall(result.stdout):
        values[kind][round(float(bias), 6)] = float(value)
    columns = {}
    for kind, found in values.items():
        try:
            columns[kind] = [found[round(float(f"{bias:.6g}"), 6)] for bias in wanted]
        except KeyError as error:
            raise SmallSignalError(f"{deck}: ngspice printed no {kind} capacitance at {error} V") from None
        if not all(value > 0 for value in columns[kind]):
            raise SmallSignalError(f"{deck}: {kind} capacitance not positive: {columns[kind]}")
    figure = trapezoid_mean(columns["node"]) + trapezoid_mean(columns["gate"]) / (1 - TEXT_REMAINING)
    return StageCharge(tuple(wanted), tuple(columns["node"]), tuple(columns["gate"]), figure)
