"""Judging the Ceff check: bounds, the outcome of each point and the worst figures."""

from dataclasses import dataclass

from .acmoments import AcPi
from .drawing import NAMED_FUNCTION, NAMED_NET, CheckError, Draw
from .predict import Prediction

# Delay bound: percent of the ngspice figure or seconds, whichever is larger
BOUND_PERCENT = 5.0

BOUND_SECONDS = 2e-12


@dataclass(frozen=True)
class Measured:
    """A direct ngspice run: driver output and each sink, timed from the input's threshold."""
    delay: float
    slew: float
    sink_delays: tuple[float, ...]
    sink_slews: tuple[float, ...]


@dataclass(frozen=True)
class Outcome:
    """A point's prediction and its two direct runs.

    loaded is ngspice with the pi that the AC moments of the whole network give, the Ceff check's reference.
    network is ngspice with the whole network, which times the sinks, judges the named case and shows how far
    the pi reduction moves the driver delay.
    """
    draw: Draw
    predicted: Prediction
    reference: AcPi
    loaded: Measured
    network: Measured

    @property
    def delay_ratio(self) -> float:
        return error_ratio(self.predicted.delay, self.loaded.delay)

    @property
    def network_delay_ratio(self) -> float:
        return error_ratio(self.predicted.delay, self.network.delay)

    @property
    def reduction_ratio(self) -> float:
        return error_ratio(self.loaded.delay, self.network.delay)

    @property
    def switch_delay_ratio(self) -> float:
        return error_ratio(self.predicted.switch_delay, self.loaded.delay)

    @property
    def table_delay_ratio(self) -> float | None:
        if self.predicted.table_delay is None:
            return None
        return error_ratio(self.predicted.table_delay, self.loaded.delay)

    @property
    def slew_ratio(self) -> float:
        return error_ratio(self.predicted.driver_slew, self.loaded.slew)

    @property
    def tree_delay_ratio(self) -> float:
        return error_ratio(self.predicted.tree_delay, self.network.delay)

    @property
    def sink_delay_ratio(self) -> float:
        return max(error_ratio(predicted, measured) for predicted, measured
                   in zip(self.predicted.sink_delays, self.network.sink_delays))

    @property
    def sink_slew_ratio(self) -> float:
        return max(error_ratio(predicted, measured) for predicted, measured
                   in zip(self.predicted.sink_slews, self.network.sink_slews))

    @property
    def elmore_sink_delay_ratio(self) -> float:
        return max(error_ratio(predicted, measured) for predicted, measured
                   in zip(self.predicted.elmore_sink_delays, self.network.sink_delays))


def bound(reference: float) -> float:
    """Allowed error: BOUND_PERCENT of the reference or BOUND_SECONDS, whichever is larger."""
    return max(abs(reference) * BOUND_PERCENT / 100.0, BOUND_SECONDS)


def error_ratio(predicted: float, reference: float) -> float:
    """The error over its bound; at most 1 passes."""
    return abs(predicted - reference) / bound(reference)


def percent(predicted: float, reference: float) -> float:
    """Signed error in percent of the reference."""
    if reference == 0:
        raise CheckError(f"reference of {predicted:.4g} s is zero, so no percentage exists")
    return 100.0 * (predicted - reference) / abs(reference)


def worst(outcomes: list[Outcome], figure) -> Outcome:
    """The outcome with the largest figure; the first of equal ones stands."""
    if not outcomes:
        raise CheckError("no point to judge")
    chosen = outcomes[0]
    for outcome in outcomes[1:]:
        if figure(outcome) > figure(chosen):
            chosen = outcome
    return chosen


@dataclass(frozen=True)
class Summary:
    """The signoff figures and the outcomes that set them."""
    worst_delay: Outcome
    worst_named: Outcome
    worst_switch_delay: Outcome
    worst_table_delay: Outcome
    worst_reduction: Outcome
    worst_sink: Outcome
    worst_tree_delay: Outcome
    figures: dict[str, float]


def summarise(outcomes: list[Outcome]) -> Summary:
    """The worst error of each kind as a ratio to its bound and in percent.

    The drawn points are judged against the pi from the AC moments, the named case against the whole network.
    The sink delays of the whole-tree solution are judged over every point against the whole network. Slews,
    the Elmore sink figures, the tree's driver delay and the pi's reduction error are given over every point
    and judge nothing.
    """
    drawn = [outcome for outcome in outcomes if not outcome.draw.named]
    named = [outcome for outcome in outcomes if outcome.draw.named]
    if not drawn:
        raise CheckError("no drawn point to judge")
    if not named:
        raise CheckError(f"no point of the named case, {NAMED_NET} into the kit's {NAMED_FUNCTION}")

    def largest_percent(pairs) -> float:
        return max(abs(percent(predicted, measured)) for predicted, measured in pairs)

    sink_delays = [(p, m) for outcome in outcomes
                   for p, m in zip(outcome.predicted.sink_delays, outcome.network.sink_delays)]
    sink_slews = [(p, m) for outcome in outcomes
                  for p, m in zip(outcome.predicted.sink_slews, outcome.network.sink_slews)]
    elmore_delays = [(p, m) for outcome in outcomes
                     for p, m in zip(outcome.predicted.elmore_sink_delays, outcome.network.sink_delays)]
    elmore_slews = [(p, m) for outcome in outcomes
                    for p, m in zip(outcome.predicted.elmore_sink_slews, outcome.network.sink_slews)]
    worst_delay = worst(drawn, lambda outcome: outcome.delay_ratio)
    worst_named = worst(named, lambda outcome: outcome.network_delay_ratio)
    worst_switch = worst(drawn, lambda outcome: outcome.switch_delay_ratio)
    worst_reduction = worst(outcomes, lambda outcome: outcome.reduction_ratio)
    worst_sink = worst(outcomes, lambda outcome: outcome.sink_delay_ratio)
    worst_tree_delay = worst(outcomes, lambda outcome: outcome.tree_delay_ratio)

    # Judge the table driver where it settles, and count where it does not
    settled = [outcome for outcome in drawn if outcome.predicted.table_delay is not None]
    if not settled:
        raise CheckError("the table driver settles at no drawn point")
    worst_table = worst(settled, lambda outcome: outcome.table_delay_ratio)
    figures = {
        "worst_delay_ratio": worst_delay.delay_ratio,
        "named_worst_delay_ratio": worst_named.network_delay_ratio,
        "points": len(drawn),
        "named_points": len(named),
        "worst_delay_error_pct": largest_percent((o.predicted.delay, o.loaded.delay) for o in drawn),
        "named_worst_delay_error_pct": largest_percent((o.predicted.delay, o.network.delay) for o in named),
        "worst_whole_network_delay_ratio": worst(outcomes, lambda o: o.network_delay_ratio).network_delay_ratio,
        "reduction_points_past_bound": sum(outcome.reduction_ratio > 1 for outcome in outcomes),
        "worst_reduction_ratio": worst_reduction.reduction_ratio,
        "worst_reduction_error_pct": largest_percent((o.loaded.delay, o.network.delay) for o in outcomes),
        "worst_fit_residual_pct": 100 * max(o.predicted.residual for o in outcomes),
        "worst_driver_slew_ratio": worst(outcomes, lambda outcome: outcome.slew_ratio).slew_ratio,
        "worst_driver_slew_error_pct": largest_percent((o.predicted.driver_slew, o.loaded.slew) for o in outcomes),
        "worst_sink_delay_ratio": worst_sink.sink_delay_ratio,
        "worst_sink_delay_error_pct": largest_percent(sink_delays),
        "worst_sink_slew_ratio": worst(outcomes, lambda outcome: outcome.sink_slew_ratio).sink_slew_ratio,
        "worst_sink_slew_error_pct": largest_percent(sink_slews),
        "elmore_worst_sink_delay_ratio": worst(outcomes, lambda o: o.elmore_sink_delay_ratio).elmore_sink_delay_ratio,
        "elmore_worst_sink_delay_error_pct": largest_percent(elmore_delays),
        "elmore_worst_sink_slew_error_pct": largest_percent(elmore_slews),
        "worst_tree_delay_ratio": worst_tree_delay.tree_delay_ratio,
        "worst_tree_delay_error_pct": largest_percent((o.predicted.tree_delay, o.network.delay) for o in outcomes),
        "tree_delay_points_past_bound": sum(outcome.tree_delay_ratio > 1 for outcome in outcomes),
        "worst_tree_slew_error_pct": largest_percent((o.predicted.tree_slew, o.network.slew) for o in outcomes),
        "switch_driver_worst_delay_ratio": worst_switch.switch_delay_ratio,
        "switch_driver_worst_delay_error_pct": largest_percent((o.predicted.switch_delay, o.loaded.delay)
                                                               for o in drawn),
        "table_driver_worst_delay_ratio": worst_table.table_delay_ratio,
        "table_driver_worst_delay_error_pct": largest_percent((o.predicted.table_delay, o.loaded.delay)
                                                              for o in settled),
        "table_driver_unsettled_points": len(drawn) - len(settled),
    }
    return Summary(worst_delay, worst_named, worst_switch, worst_table, worst_reduction, worst_sink,
                   worst_tree_delay, figures)
