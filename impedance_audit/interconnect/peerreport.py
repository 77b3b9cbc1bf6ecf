"""OpenSTA's report_dcalc beside the project's figures and ngspice with the whole network."""

import csv
import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..table import lookup_table
from .ceff import table_driver_ceff, table_resistance
from .ceffreport import femto, ohms, pico, signed, significant
from .drawing import NAMED_EDGE, NAMED_FUNCTION, NAMED_NET, CheckError, past_index
from .judge import BOUND_PERCENT, BOUND_SECONDS, Outcome, error_ratio, percent
from .peer import CALCULATORS, PeerError, PeerFigures, point_of, run_peer
from .predict import swing_levels

# Figures set against ngspice with the whole network
FIGURES = ("driver delay", "driver slew", "sink delay", "sink slew")

# Sources of each figure, the project's two and OpenSTA's calculators
PROJECT_SOURCES = ("project, Ceff lookup", "project, whole tree")


@dataclass(frozen=True)
class Row:
    """One source's figures at one point in seconds, sinks in the order of the point's tree."""
    delay: float
    slew: float
    sink_delays: tuple[float, ...]
    sink_slews: tuple[float, ...]


def project_rows(outcome: Outcome) -> dict[str, Row]:
    """The project's figures: the Ceff lookup with the Elmore sinks, and the whole-tree solution."""
    predicted = outcome.predicted
    return {
        PROJECT_SOURCES[0]: Row(predicted.delay, predicted.driver_slew, predicted.elmore_sink_delays,
                                predicted.elmore_sink_slews),
        PROJECT_SOURCES[1]: Row(predicted.tree_delay, predicted.tree_slew, predicted.sink_delays,
                                predicted.sink_slews),
    }


def peer_row(outcome: Outcome, figures: PeerFigures) -> Row:
    """OpenSTA's figures: the delay and slew that timing takes, each sink's arrival and slew."""
    by_node = {sink.node: sink for sink in figures.sinks}
    missing = [sink for sink in outcome.predicted.sinks if sink not in by_node]
    if missing:
        raise CheckError(f"{outcome.draw.label}: OpenSTA gives no wire to {', '.join(missing)}")
    sinks = [by_node[sink] for sink in outcome.predicted.sinks]
    return Row(figures.graph_delay, figures.pin_slew, tuple(figures.graph_delay + sink.delay for sink in sinks),
               tuple(sink.slew for sink in sinks))


def pairs_of(row: Row, outcome: Outcome, figure: str) -> list[tuple[float, float]]:
    """A source's values of one figure with ngspice's."""
    network = outcome.network
    if figure == "driver delay":
        return [(row.delay, network.delay)]
    if figure == "driver slew":
        return [(row.slew, network.slew)]
    if figure == "sink delay":
        return list(zip(row.sink_delays, network.sink_delays))
    return list(zip(row.sink_slews, network.sink_slews))


@dataclass(frozen=True)
class Worst:
    """The worst error of one source and figure over every point, with the point that sets it."""
    percent: float
    ratio: float
    outcome: Outcome
    predicted: float
    measured: float
    past: int


def worst_of(rows: list[Row], outcomes: list[Outcome], figure: str) -> Worst:
    """The largest error over its bound; the first of equal ones stands. past counts the points that miss."""
    chosen, past = None, 0
    for row, outcome in zip(rows, outcomes):
        pairs = pairs_of(row, outcome, figure)
        predicted, measured = max(pairs, key=lambda pair: error_ratio(*pair))
        ratio = error_ratio(predicted, measured)
        past += ratio > 1
        if chosen is None or ratio > chosen.ratio:
            chosen = Worst(percent(predicted, measured), ratio, outcome, predicted, measured, 0)
    if chosen is None:
        raise CheckError("no point to set against OpenSTA")
    return Worst(chosen.percent, chosen.ratio, chosen.outcome, chosen.predicted, chosen.measured, past)


def opensta_version() -> str:
    sta = shutil.which("sta")
    if sta is None:
        raise CheckError("sta (OpenSTA) is not on PATH; the peer cannot run")
    result = subprocess.run([sta, "-version"], capture_output=True, text=True, timeout=60)
    version = result.stdout.strip() or result.stderr.strip()
    if result.returncode != 0 or not version:
        raise CheckError(f"sta -version failed: {result.stdout} {result.stderr}")
    return version.splitlines()[0]


def table_driver_rule(outcome: Outcome, thresholds, scale: float) -> tuple[float, float, float]:
    """The table driver's Ceff and delay at a point with its resistance scaled from its own rule, and that
    resistance."""
    draw, predicted = outcome.draw, outcome.predicted
    arc, edge = draw.arc, draw.arc.output_edge
    threshold, slew_levels = swing_levels(thresholds, arc.rises)

    # Look up the own tables at a load
    def own_at(load: float) -> tuple[float, float]:
        return (lookup_table(arc.own.tables[f"cell_{edge}"], draw.slew, load),
                lookup_table(arc.own.tables[f"{edge}_transition"], draw.slew, load))

    resistance = scale * table_resistance(own_at, predicted.pi.c1 + predicted.pi.c2, threshold)
    result = table_driver_ceff(predicted.pi, own_at, threshold, slew_levels, thresholds.slew_derate,
                               net=draw.net.name, resistance=resistance)
    return result.capacitance, own_at(result.capacitance)[0], resistance


def report(outcomes: list[Outcome], peers: dict[str, list[PeerFigures]], thresholds, corner, run: str,
           command: str, version: str) -> tuple[str, dict[str, float]]:
    """The Markdown report and its figures: every source's worst error of each figure, the named case, and
    where the table driver and OpenSTA's default calculator part."""
    sources = {name: [project_rows(outcome)[name] for outcome in outcomes] for name in PROJECT_SOURCES}
    for calculator in CALCULATORS:
        sources[f"OpenSTA {calculator}"] = [peer_row(outcome, figures)
                                            for outcome, figures in zip(outcomes, peers[calculator])]
    worsts = {(name, figure): worst_of(rows, outcomes, figure) for name, rows in sources.items()
              for figure in FIGURES}
    figures = {}
    for (name, figure), item in worsts.items():
        key = f"{name.replace('project, ', '').replace(' ', '_').lower()}_worst_{figure.replace(' ', '_')}"
        figures[f"{key}_error_pct"] = abs(item.percent)
        figures[f"{key}_ratio"] = item.ratio
    lines = [
        f"# OpenSTA's delay calculation against ngspice at {corner.name}",
        "",
        f"Generated by `{command}` (impedance_audit/interconnect/peerreport.py) from characterisation run {run} and "
        f"{version}. Do not edit; run the command again.",
        "",
        "Every point of the Ceff check, the named case included, is written as one design with its scaled net in "
        "SPEF, and OpenSTA's `report_dcalc` runs on it with the own Liberty at the drawn input slew and the side "
        "state that the check holds, once with the default delay calculator and once with `arnoldi`. OpenSTA's "
        "driver delay and slew are those that its timing graph takes for the arc and at the output pin, and a "
        "sink's delay is that driver delay plus the wire's. The project gives two sets: the Ceff lookup with the "
        "Elmore sinks, and the driver fitted at Ceff driving the whole tree. Every figure is set against ngspice "
        f"with the whole network. Errors are in percent of ngspice, and ratio is the error over the bound of "
        f"{BOUND_PERCENT:g} % or {BOUND_SECONDS * 1e12:g} ps, whichever is larger. Past counts the points past "
        "that bound.",
        "",
        "## Worst error of each figure",
        "",
        "| source | " + " | ".join(f"{figure} (%) | ratio | past" for figure in FIGURES) + " |",
        "|---|" + "---|---|---|" * len(FIGURES),
    ]
    for name in sources:
        cells = []
        for figure in FIGURES:
            item = worsts[(name, figure)]
            cells.append(f"{item.percent:+.1f} | {item.ratio:.2f} | {item.past}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines += ["", "## Worst points", "", "| source | figure | point | predicted (ps) | ngspice (ps) | error (%) |",
              "|---|---|---|---|---|---|"]
    for (name, figure), item in worsts.items():
        lines.append(f"| {name} | {figure} | {item.outcome.draw.label} | {pico(item.predicted)} | "
                     f"{pico(item.measured)} | {item.percent:+.1f} |")

    # Set the named case out, with both calculators' Ceff
    named = [(number, outcome) for number, outcome in enumerate(outcomes) if outcome.draw.named]
    if not named:
        raise CheckError(f"no point of the named case, {NAMED_NET} into the kit's {NAMED_FUNCTION}")
    note = past_index(outcome for _, outcome in named)
    lines += ["", f"## Named case: {NAMED_NET} into {named[0][1].draw.arc.cell}, output {NAMED_EDGE}", "",
              *([note, ""] if note else []),
              "| arc | slew (ps) | whole ngspice (ps) | project Ceff (fF) | delay (ps) | error (%) "
              "| table driver Ceff (fF) | delay (ps) | error (%) | OpenSTA default Ceff (fF) | delay (ps) | error (%) "
              "| arnoldi delay (ps) | error (%) |", "|---|" + "---|" * 13]
    for number, outcome in named:
        draw, predicted, network = outcome.draw, outcome.predicted, outcome.network
        default, arnoldi = peers["default"][number], peers["arnoldi"][number]
        if default.ceff is None:
            raise CheckError(f"{draw.label}: OpenSTA's default calculator gives no Ceff")
        table = (f"{femto(predicted.table_ceff)} | {pico(predicted.table_delay)} | "
                 f"{signed(predicted.table_delay, network.delay)}" if predicted.table_delay is not None
                 else "did not settle | | ")
        lines.append(f"| {draw.arc.related_pin}-{draw.arc.output_pin} | {pico(draw.slew)} | {pico(network.delay)} | "
                     f"{femto(predicted.ceff)} | {pico(predicted.delay)} | {signed(predicted.delay, network.delay)} | "
                     f"{table} | {femto(default.ceff)} | {pico(default.graph_delay)} | "
                     f"{signed(default.graph_delay, network.delay)} | {pico(arnoldi.graph_delay)} | "
                     f"{signed(arnoldi.graph_delay, network.delay)} |")

    # Show where the table driver and the default calculator part, on the first named arc
    number, outcome = named[0]
    own_ceff, own_delay, own_resistance = table_driver_rule(outcome, thresholds, 1.0)
    threshold = swing_levels(thresholds, outcome.draw.arc.rises)[0]
    ratio = math.log(2) * -math.log(1 - threshold)
    sta_ceff, sta_delay, sta_resistance = table_driver_rule(outcome, thresholds, ratio)
    network = outcome.network.delay
    default = peers["default"][number]
    figures["named_table_driver_ceff_ff"] = own_ceff * 1e15
    figures["named_table_driver_opensta_resistance_ceff_ff"] = sta_ceff * 1e15
    lines += [
        "",
        "### Where the table driver and the default calculator part",
        "",
        "Both fit a ramp behind a resistance to the own tables, so that the ramp into Ceff meets the table's delay "
        "and slew there, and match the pi's charge with a single capacitor's. They part first in the resistance. "
        "The table driver takes the resistance that lets a step behind it grow the delay with load as the table "
        "does, the delay slope at C1 + C2 over ln 2, "
        f"{ohms(own_resistance)} ohm on {outcome.draw.arc.related_pin}-{outcome.draw.arc.output_pin}. OpenSTA's "
        "default calculator, the method of Dartu, Menezes and Pileggi, takes ln 2 times that slope, "
        f"{ohms(sta_resistance)} ohm, a stiffer driver that reaches the threshold sooner and so has charged less of "
        "C2 by then. With that resistance in place of its own, the table driver gives Ceff "
        f"{femto(sta_ceff)} fF and {pico(sta_delay)} ps ({signed(sta_delay, network)} % against ngspice's "
        f"{pico(network)} ps), against {femto(own_ceff)} fF and {pico(own_delay)} ps "
        f"({signed(own_delay, network)} %) with its own, and the default calculator gives {femto(default.ceff)} fF "
        f"and {pico(default.graph_delay)} ps ({signed(default.graph_delay, network)} %). The two also match charge "
        "at different times, the table driver when the pi's near node reaches the threshold and the default "
        "calculator over its ramp, and this run does not separate that part of the gap. The judged driver, the "
        f"arc's measured output current, needs no resistance and gives {femto(outcome.predicted.ceff)} fF.",
    ]
    lines += ["", "## Figures", "", "| figure | value |", "|---|---|"]
    lines += [f"| {name} | {significant(value)} |" for name, value in figures.items()]
    return "\n".join(lines) + "\n", figures


def write_points(outcomes: list[Outcome], peers: dict[str, list[PeerFigures]], path: Path, run: str) -> None:
    """Every point's driver and sink figures from each source and ngspice, for tools."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "point", "net", "cell", "related_pin", "output_pin", "output_edge", "source", "pin",
                         "delay_ps", "slew_ps", "ngspice_delay_ps", "ngspice_slew_ps"])
        for number, outcome in enumerate(outcomes):
            draw = outcome.draw
            rows = dict(project_rows(outcome))
            for calculator in CALCULATORS:
                rows[f"OpenSTA {calculator}"] = peer_row(outcome, peers[calculator][number])
            head = [run, number, draw.net.name, draw.arc.cell, draw.arc.related_pin, draw.arc.output_pin,
                    draw.arc.output_edge]
            for source, row in rows.items():
                writer.writerow(head + [source, "driver", repr(row.delay * 1e12), repr(row.slew * 1e12),
                                        repr(outcome.network.delay * 1e12), repr(outcome.network.slew * 1e12)])
                for sink, delay, slew, measured, measured_slew in zip(
                        outcome.predicted.sinks, row.sink_delays, row.sink_slews, outcome.network.sink_delays,
                        outcome.network.sink_slews):
                    writer.writerow(head + [source, sink, repr(delay * 1e12), repr(slew * 1e12),
                                            repr(measured * 1e12), repr(measured_slew * 1e12)])


def command_peer(project, outcomes: list[Outcome], thresholds, run: str, command: str) -> dict[str, float]:
    """Run OpenSTA on every point, write the peer report and its table, and return its figures."""
    try:
        points = [point_of(outcome.draw) for outcome in outcomes]
        peers = run_peer(points, project.liberty, project.build / "run" / f"dcalc_peer_{project.corner_name}")
        stem = f"dcalc_peer_{project.corner_name}{project.suffix}"
    except PeerError as error:
        raise CheckError(f"OpenSTA peer: {error}") from error
    text, figures = report(outcomes, peers, thresholds, project.corner, run, command, opensta_version())
    path = project.build / "reports" / f"{stem}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    table = project.build / "ceff" / f"{stem}.csv"
    write_points(outcomes, peers, table, run)
    print(f"peer: wrote {path} and {table}", flush=True)
    return figures
