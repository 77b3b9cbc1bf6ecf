"""The Ceff check's report and its table of points."""

import csv
import math
from pathlib import Path

from .drawing import NAMED_EDGE, NAMED_NET, past_index
from .judge import BOUND_PERCENT, BOUND_SECONDS, Outcome, Summary, percent, worst

# Significant digits of every printed time and capacitance; Ceff settles to 0.1 %, which leaves three
DIGITS = 3


def significant(value: float, digits: int = DIGITS) -> str:
    """A value rounded to DIGITS significant digits and written without an exponent."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    return f"{round(value, places):.{max(places, 0)}f}"


def femto(value: float) -> str:
    return significant(value * 1e15)


def pico(value: float) -> str:
    return significant(value * 1e12)


def ohms(value: float) -> str:
    return significant(value)


def signed(predicted: float, measured: float) -> str:
    return f"{percent(predicted, measured):+.1f}"


def figure_text(value) -> str:
    """A summary figure: a count as it is, a ratio or percentage to DIGITS significant digits."""
    return str(value) if isinstance(value, int) else significant(value)


def table_columns(outcome: Outcome) -> str:
    """Ceff and delay error of the table driver, or a note where it did not settle."""
    predicted = outcome.predicted
    if predicted.table_delay is None:
        return "did not settle | "
    return f"{femto(predicted.table_ceff)} | {signed(predicted.table_delay, outcome.loaded.delay)}"


def worst_sink(outcome: Outcome, quantity: str, prefix: str = "") -> str:
    """The largest sink error of a point in percent, with its sign; prefix elmore_ takes the Elmore figures."""
    pairs = list(zip(getattr(outcome.predicted, f"{prefix}sink_{quantity}s"),
                     getattr(outcome.network, f"sink_{quantity}s")))
    predicted, measured = max(pairs, key=lambda pair: abs(percent(*pair)))
    return signed(predicted, measured)


POINT_HEADER = ("| net | cell | arc | edge | slew (ps) | load (fF) | wire (um) | C1 (fF) | R (ohm) | C2 (fF) "
                "| own C (fF) | Ceff (fF) | delay (ps) | pi ngspice (ps) | error (%) | ratio | whole ngspice (ps) "
                "| reduction (%) | tree delay (ps) | error (%) | slew at Ceff (ps) | driver slew (ps) "
                "| pi ngspice (ps) | error (%) | sink delay error (%) | Elmore (%) | sink slew error (%) | Elmore (%) "
                "| switch Ceff (fF) | error (%) | table Ceff (fF) "
                "| error (%) | shipped delay (ps) | shipped slew (ps) |")

POINT_COLUMNS = POINT_HEADER.count("|") - 1


def point_row(outcome: Outcome) -> str:
    """One point of the report."""
    draw, predicted, loaded, network = outcome.draw, outcome.predicted, outcome.loaded, outcome.network
    net = f"{draw.net.name} (named)" if draw.named else draw.net.name
    return (f"| {net} | {draw.arc.cell} | {draw.arc.related_pin}-{draw.arc.output_pin} | {draw.arc.output_edge} | "
            f"{pico(draw.slew)} | {femto(draw.load)} | {significant(draw.length)} | {femto(predicted.pi.c1)} | "
            f"{ohms(predicted.pi.r)} | {femto(predicted.pi.c2)} | {femto(predicted.own_capacitance)} | "
            f"{femto(predicted.ceff)} | {pico(predicted.delay)} | {pico(loaded.delay)} | "
            f"{signed(predicted.delay, loaded.delay)} | {outcome.delay_ratio:.2f} | {pico(network.delay)} | "
            f"{signed(loaded.delay, network.delay)} | {pico(predicted.tree_delay)} | "
            f"{signed(predicted.tree_delay, network.delay)} | {pico(predicted.slew_at_ceff)} | "
            f"{pico(predicted.driver_slew)} | {pico(loaded.slew)} | {signed(predicted.driver_slew, loaded.slew)} | "
            f"{worst_sink(outcome, 'delay')} | {worst_sink(outcome, 'delay', 'elmore_')} | "
            f"{worst_sink(outcome, 'slew')} | {worst_sink(outcome, 'slew', 'elmore_')} | {femto(predicted.switch_ceff)} | "
            f"{signed(predicted.switch_delay, loaded.delay)} | {table_columns(outcome)} | "
            f"{pico(predicted.shipped_delay)} | {pico(predicted.shipped_slew)} |")


def ranked(outcomes: list[Outcome], figure=lambda outcome: outcome.delay_ratio) -> list[Outcome]:
    """Worst figure first; equal ones by net, arc and the named flag."""
    return sorted(outcomes, key=lambda outcome: (-figure(outcome), outcome.draw.net.name, outcome.draw.arc.name,
                                                 outcome.draw.named))


def reduction_rows(outcomes: list[Outcome]) -> list[str]:
    """The pi's worst reduction error on each arc and edge, with the count of its points past the bound."""
    by_arc: dict[str, list[Outcome]] = {}
    for outcome in outcomes:
        by_arc.setdefault(outcome.draw.arc.name, []).append(outcome)
    rows = []
    for name, group in by_arc.items():
        chosen = worst(group, lambda outcome: outcome.reduction_ratio)
        past = sum(outcome.reduction_ratio > 1 for outcome in group)
        draw = chosen.draw
        rows.append((chosen.reduction_ratio, name,
                     f"| {draw.arc.cell} | {draw.arc.related_pin}-{draw.arc.output_pin} | {draw.arc.output_edge} | "
                     f"{len(group)} | {past} | {draw.net.name}{' (named)' if draw.named else ''} | "
                     f"{pico(draw.slew)} | {femto(draw.load)} | {significant(draw.length)} | "
                     f"{pico(chosen.loaded.delay)} | {pico(chosen.network.delay)} | "
                     f"{signed(chosen.loaded.delay, chosen.network.delay)} | {chosen.reduction_ratio:.2f} |"))
    return [row for _, _, row in sorted(rows, key=lambda row: (-row[0], row[1]))]


def report(outcomes: list[Outcome], summary: Summary, corner, run: str, command: str) -> str:
    """The committed Markdown report: figures, the named case, the pi's reduction error, then every point."""
    lines = [
        f"# Effective capacitance against ngspice at {corner.name}",
        "",
        f"Generated by `{command}` (impedance_audit/interconnect/check.py) from characterisation run {run}: "
        f"ngspice on the kit's transistor netlists, {corner.section}, {corner.vdd:g} V, {corner.temperature:g} C. "
        "Do not edit; run the command again.",
        "",
        "Each point drives one test net from one combinational arc and output edge of the own Liberty, at an "
        "input slew and a net size drawn with a fixed seed, uniformly in the logarithm inside the arc's index "
        "and on no index value. The net is scaled by one length factor so that C1 + C2 is the drawn load, sink "
        "pins included. The driver is the arc's output current from a DC sweep in ngspice, with the related pin "
        "at its final level and the side state held, switched on by a linear ramp. The ramp, its start and the "
        "output's own capacitance (own C) are fitted to the own Liberty's delay and slew around each Ceff. Ceff "
        "holds the charge that the pi model has taken when its near node reaches the delay threshold. The "
        "driver delay is the own Liberty's at Ceff, and the driver slew is read from the near node of the pi. An "
        "arc without `when` that the own Liberty leaves out is not drawn, and a test-net design that it drives gets "
        "no SDF.",
        "",
        "ngspice runs every point twice, with the slowest side state at the nearest index point held and the same "
        "input ramp. The pi ngspice run loads the cell with the pi that the moments of an ngspice AC analysis of "
        "the whole network give, reduced apart from the project's pi model. It is the reference of every drawn "
        "point. The whole ngspice run loads the cell with the whole network from the SPEF. It is the reference of "
        "the named case and of the sinks, and its difference from the pi run is the reduction error of the pi. "
        "The driver fitted at Ceff also drives the whole RC tree of the SPEF, whose node equations are integrated "
        "with fixed steps. The tree delay is its near node's, and each sink's delay and slew are read at the sink, "
        "timed from the input's threshold. The sink delays are judged against the whole ngspice run, and the "
        "Elmore figures, the driver delay plus the Elmore delay of the wire, are given beside them. "
        f"A delay passes within {BOUND_PERCENT:g} % or {BOUND_SECONDS * 1e12:g} ps of its reference, whichever is "
        "larger. Errors are in percent of the reference, and ratio is the delay error over that bound. The "
        "switch-resistance driver, a ramp as long as the input's behind the arc's R, and the table driver, a ramp "
        "refitted to the tables at each Ceff, are given beside it. Times, capacitances and resistances are given "
        f"to {DIGITS} significant digits, because Ceff settles to 0.1 %.",
        "",
        "## Figures",
        "",
        "| figure | value |",
        "|---|---|",
    ]
    lines += [f"| {name} | {figure_text(value)} |" for name, value in summary.figures.items()]
    worst_point, worst_switch, worst_table = summary.worst_delay, summary.worst_switch_delay, summary.worst_table_delay
    worst_reduction = summary.worst_reduction
    worst_sink_point, worst_tree = summary.worst_sink, summary.worst_tree_delay
    past = summary.figures["tree_delay_points_past_bound"]
    tree_sentence = (
        f"The tree delay holds within {BOUND_PERCENT:g} % or {BOUND_SECONDS * 1e12:g} ps of the whole ngspice run "
        f"at every point, the worst being {worst_tree.draw.label}: {pico(worst_tree.predicted.tree_delay)} ps "
        f"against {pico(worst_tree.network.delay)} ps." if past == 0 else
        f"The tree delay misses the whole ngspice run by more than {BOUND_PERCENT:g} % or "
        f"{BOUND_SECONDS * 1e12:g} ps at {past} points, the worst being {worst_tree.draw.label}: "
        f"{pico(worst_tree.predicted.tree_delay)} ps against {pico(worst_tree.network.delay)} ps.")
    lines += [
        "",
        f"The worst drawn delay is {worst_point.draw.label}: {pico(worst_point.predicted.delay)} ps against "
        f"{pico(worst_point.loaded.delay)} ps with the pi. The switch-resistance driver's worst is "
        f"{worst_switch.draw.label}: {pico(worst_switch.predicted.switch_delay)} ps against "
        f"{pico(worst_switch.loaded.delay)} ps. The table driver's worst is {worst_table.draw.label}: "
        f"{pico(worst_table.predicted.table_delay)} ps against {pico(worst_table.loaded.delay)} ps. The pi's "
        f"worst reduction error is {worst_reduction.draw.label}: {pico(worst_reduction.loaded.delay)} ps with the "
        f"pi against {pico(worst_reduction.network.delay)} ps with the whole network. The worst sink delay is "
        f"{worst_sink_point.draw.label}, {worst_sink(worst_sink_point, 'delay')} % against the whole network. "
        f"{tree_sentence}",
    ]
    unsettled = [outcome for outcome in outcomes if outcome.predicted.table_failure and not outcome.draw.named]
    if unsettled:
        lines += ["", "The table driver did not settle at these points, which its figures leave out:", ""]
        lines += [f"- {outcome.draw.label}: {outcome.predicted.table_failure}" for outcome in unsettled]

    # List the named case with every sink
    named_cell = next(outcome.draw.arc.cell for outcome in outcomes if outcome.draw.named)
    note = past_index(outcomes)
    lines += ["", f"## Named case: {NAMED_NET} into {named_cell}, output {NAMED_EDGE}", "",
              "The named case is judged against the whole network." + (f" {note}" if note else ""), "",
              "| arc | slew (ps) | C1 (fF) | R (ohm) | C2 (fF) | AC C1 (fF) | AC R (ohm) | AC C2 (fF) | own C (fF) "
              "| Ceff (fF) | delay (ps) | whole ngspice (ps) | error (%) | ratio | pi ngspice (ps) | error (%) "
              "| tree delay (ps) | error (%) | slew at Ceff (ps) | driver slew (ps) | whole ngspice (ps) | error (%) "
              "| sink delay (ps) | whole ngspice (ps) | error (%) | Elmore (ps) | error (%) | sink slew (ps) "
              "| whole ngspice (ps) | error (%) | Elmore (ps) | error (%) | switch R (ohm) "
              "| switch Ceff (fF) | error (%) | table Ceff (fF) | error (%) |",
              "|---|" + "---|" * 36]
    for outcome in [outcome for outcome in outcomes if outcome.draw.named]:
        draw, predicted, loaded, network = outcome.draw, outcome.predicted, outcome.loaded, outcome.network
        reference = outcome.reference
        lines.append(
            f"| {draw.arc.related_pin}-{draw.arc.output_pin} | {pico(draw.slew)} | {femto(predicted.pi.c1)} | "
            f"{ohms(predicted.pi.r)} | {femto(predicted.pi.c2)} | {femto(reference.near)} | "
            f"{ohms(reference.resistance)} | {femto(reference.far)} | {femto(predicted.own_capacitance)} | "
            f"{femto(predicted.ceff)} | {pico(predicted.delay)} | {pico(network.delay)} | "
            f"{signed(predicted.delay, network.delay)} | {outcome.network_delay_ratio:.2f} | {pico(loaded.delay)} | "
            f"{signed(predicted.delay, loaded.delay)} | {pico(predicted.tree_delay)} | "
            f"{signed(predicted.tree_delay, network.delay)} | {pico(predicted.slew_at_ceff)} | "
            f"{pico(predicted.driver_slew)} | {pico(network.slew)} | {signed(predicted.driver_slew, network.slew)} | "
            f"{pico(predicted.sink_delays[0])} | {pico(network.sink_delays[0])} | "
            f"{signed(predicted.sink_delays[0], network.sink_delays[0])} | {pico(predicted.elmore_sink_delays[0])} | "
            f"{signed(predicted.elmore_sink_delays[0], network.sink_delays[0])} | {pico(predicted.sink_slews[0])} | "
            f"{pico(network.sink_slews[0])} | {signed(predicted.sink_slews[0], network.sink_slews[0])} | "
            f"{pico(predicted.elmore_sink_slews[0])} | "
            f"{signed(predicted.elmore_sink_slews[0], network.sink_slews[0])} | "
            f"{ohms(predicted.switch.resistance)} | {femto(predicted.switch_ceff)} | "
            f"{signed(predicted.switch_delay, network.delay)} | {table_columns(outcome)} |")

    # Give the reduction error of the pi, worst point per arc
    lines += ["", "## Reduction error of the pi, worst point per arc", "",
              "The pi ngspice run against the whole ngspice run on every point of each arc and edge, the named case "
              "included. Past bound counts the points whose pi delay misses the whole network's by more than the "
              "delay bound.", "",
              "| cell | arc | edge | points | past bound | net | slew (ps) | load (fF) | wire (um) "
              "| pi ngspice (ps) | whole ngspice (ps) | error (%) | ratio |",
              "|---|" + "---|" * 12]
    lines += reduction_rows(outcomes)

    # List every point, worst delay first
    lines += ["", "## Every point, worst first", "",
              "Drawn points are ranked by their error against the pi run, and the named case follows. The tree "
              "delay is set against the whole run. Sink errors are the largest of the net's sinks against the "
              "whole run, from the tree solution and from the Elmore figures. The shipped Liberty's delay and slew at "
              "the same Ceff are given for comparison only.", "", POINT_HEADER,
              "|---|" + "---|" * (POINT_COLUMNS - 1)]
    lines += [point_row(outcome) for outcome in ranked([outcome for outcome in outcomes if not outcome.draw.named])]
    lines += [point_row(outcome) for outcome in ranked([outcome for outcome in outcomes if outcome.draw.named],
                                                       lambda outcome: outcome.network_delay_ratio)]
    return "\n".join(lines) + "\n"


# Columns of the point table for tools
CSV_COLUMNS = ("run", "net", "named", "cell", "related_pin", "output_pin", "timing_sense", "output_edge", "slew_ps",
               "load_ff", "wire_um", "ceff_ff", "delay_ps", "pi_ngspice_ps", "whole_ngspice_ps")


def write_points(outcomes: list[Outcome], path: Path, run: str) -> None:
    """Every point at full precision, one row each, with the characterisation run, for tools such as the
    histograms of the own models."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for outcome in outcomes:
            draw, arc = outcome.draw, outcome.draw.arc
            writer.writerow([run, draw.net.name, int(draw.named), arc.cell, arc.related_pin, arc.output_pin,
                             arc.own.timing_sense, arc.output_edge, repr(draw.slew * 1e12), repr(draw.load * 1e15),
                             repr(draw.length), repr(outcome.predicted.ceff * 1e15),
                             repr(outcome.predicted.delay * 1e12), repr(outcome.loaded.delay * 1e12),
                             repr(outcome.network.delay * 1e12)])
