"""Effective capacitance with the arc's measured output current as the driver."""

import math
from collections.abc import Callable
from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares

from .ceff import CeffError, CeffStep, check_derate, check_pi, check_share, iterate, slew_levels
from .pimodel import PiModel

# Share of the swing up to which the drive current must stay positive
REACH = 0.95

# Least number of biases an output current needs
LEAST_BIASES = 3

# Ratio between the window's ends and Ceff, and the loads a driver is fitted on
WINDOW = 1.5
FIT_POINTS = 6

# Bounds of the fitted turn-on ramp in seconds, and of the output's own capacitance in farads
RAMP_BOUNDS = (1e-15, 1e-7)
OWN_BOUNDS = (0.0, 1e-11)

# Start grid of the fit: the first load's slew times each power of 2 from -RAMP_STARTS to RAMP_STARTS as the
# ramp, and no own capacitance or the first load times OWN_STARTS powers of 2 up to 4. A slow input lets ramp and
# own capacitance trade places, so a single start can stall in the wrong one.
RAMP_STARTS = 6
OWN_STARTS = 10

# Relative tolerances of the fit and of the node equations
FIT_TOLERANCE = 1e-10
FIT_EVALUATIONS = 2000
NODE_TOLERANCE = 1e-6
NODE_ABSOLUTE = 1e-9

# Node steps the integration takes at least over the drive's own time scale
NODE_STEPS = 20

# Windows of that time scale the integration may run before a missed crossing fails
NODE_WINDOWS = 100

# Near-node capacitance in farads below which the node equations would be singular
NEAR_FLOOR = 1e-18

# Table delay and slew at a load, in seconds
Table = Callable[[float], tuple[float, float]]


@dataclass(frozen=True)
class OutputCurrent:
    """The current an output drives against the share of its swing travelled, with the input at its final level.

    shares run from 0 to 1 in rising order, currents are in amperes and positive in the direction of the edge,
    swing is in volts.
    """
    shares: tuple[float, ...]
    currents: tuple[float, ...]
    swing: float

    def __post_init__(self):
        if len(self.shares) != len(self.currents) or len(self.shares) < LEAST_BIASES:
            raise CeffError(f"output current: {len(self.shares)} shares and {len(self.currents)} currents, "
                            f"need as many of each and at least {LEAST_BIASES}")
        values = [*self.shares, *self.currents, self.swing]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise CeffError("output current: a share, current or the swing is not a finite number")
        if not self.swing > 0:
            raise CeffError(f"output current: swing {self.swing!r} V is not positive")
        if abs(self.shares[0]) > 1e-9 or abs(self.shares[-1] - 1) > 1e-9:
            raise CeffError(f"output current: shares run from {self.shares[0]:.6g} to {self.shares[-1]:.6g}, "
                            f"not from 0 to 1")
        if any(second <= first for first, second in zip(self.shares, self.shares[1:])):
            raise CeffError("output current: shares do not rise strictly")
        weak = [share for share, current in zip(self.shares, self.currents) if share <= REACH and not current > 0]
        if weak:
            raise CeffError(f"output current: the drive is not positive at {weak[0]:.4g} of the swing, so the "
                            f"output never gets there")

    @classmethod
    def from_sweep(cls, voltages: list[float], currents: list[float], swing: float, rises: bool):
        """From a DC sweep of the output, ngspice's current through the sweep source at each voltage."""
        if rises:
            pairs = [(voltage / swing, current) for voltage, current in zip(voltages, currents)]
        else:
            pairs = sorted((1 - voltage / swing, -current) for voltage, current in zip(voltages, currents))
        return cls(tuple(share for share, _ in pairs), tuple(current for _, current in pairs), swing)

    @cached_property
    def grid(self) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """Shares, currents and the running integral of 1 / current at each bias while the current stays
        positive, infinite past that."""
        shares = np.array(self.shares)
        currents = np.array(self.currents)
        running = np.full(len(shares), np.inf)
        running[0] = 0.0
        for place in range(len(shares) - 1):
            if not (currents[place] > 0 and currents[place + 1] > 0):
                break
            running[place + 1] = running[place] + span_integral(shares[place], shares[place + 1], currents[place],
                                                                currents[place + 1])
        return shares, currents, running

    def current(self, share: float) -> float:
        """Drive current at a share of the swing, linear between biases and held past the ends."""
        shares, currents, _ = self.grid
        return float(np.interp(share, shares, currents))

    def time_per_farad(self, level: float) -> float:
        """swing times the integral of 1 / current from 0 to level: the time to reach level per farad.

        The current is linear between biases, so each interval integrates exactly to a logarithm.
        """
        check_share("level", level)
        if level > REACH:
            raise CeffError(f"output current: level {level:g} lies past {REACH:g} of the swing")
        shares, currents, running = self.grid
        place = int(np.searchsorted(shares, level, side="right")) - 1
        partial = span_integral(shares[place], level, currents[place], self.current(level))
        return self.swing * float(running[place] + partial)


def span_integral(start: float, end: float, first: float, last: float) -> float:
    """The integral of 1 / current over a span where the current runs linearly from first to last."""
    if end == start:
        return 0.0
    if math.isclose(first, last, rel_tol=1e-12):
        return (end - start) / first
    return (end - start) * math.log(last / first) / (last - first)


@dataclass(frozen=True)
class CurrentDriver:
    """The output current switched on by a linear ramp of duration ramp, starting delay after the input's
    threshold crossing, with capacitance, the output's own, in parallel with the load; SI units."""
    output: OutputCurrent
    ramp: float
    delay: float
    capacitance: float

    def drive(self, time: float) -> float:
        """Share of the full current that the ramp lets through at a time from its start."""
        if time <= 0:
            return 0.0
        return min(time / self.ramp, 1.0)

    def crossing_into(self, load: float, level: float) -> float:
        """Time from the input's threshold crossing to level on a capacitor load, in closed form.

        The charge the drive has let through by time t, over its full current, is t^2 / (2 ramp) during the
        ramp and t - ramp / 2 after it, and reaching level takes (load + capacitance) times time_per_farad.
        """
        return self.delay + turn_on_time((load + self.capacitance) * self.output.time_per_farad(level), self.ramp)


@dataclass(frozen=True)
class CurrentCeff:
    """Converged Ceff in farads with its updates, the driver slew into the pi and the driver fitted at Ceff.

    residual is the fit's worst relative miss of the table delay or slew over its loads.
    """
    capacitance: float
    steps: tuple[CeffStep, ...]
    slew: float
    driver: CurrentDriver
    residual: float


def turn_on_time(charge_time: float, ramp: float) -> float:
    """The time at which a drive that ramps on over ramp has let through charge_time of full current."""
    if charge_time <= ramp / 2:
        return math.sqrt(2 * ramp * charge_time)
    return charge_time + ramp / 2


def fit_window(capacitance: float, index: tuple[float, ...]) -> list[float]:
    """FIT_POINTS loads spaced evenly in the logarithm around capacitance, kept inside the index."""
    first, last = index[0], index[-1]
    if not last > first * WINDOW ** 2:
        raise CeffError(f"load index {first:.4g} to {last:.4g} F is too narrow for a fit window")
    low = min(max(capacitance / WINDOW, first), last / WINDOW ** 2)
    return [low * WINDOW ** (2 * step / (FIT_POINTS - 1)) for step in range(FIT_POINTS)]


def fit_driver(output: OutputCurrent, table: Table, loads: list[float], threshold: float,
               thresholds: tuple[float, float], derate: float) -> tuple[CurrentDriver, float]:
    """Fit ramp, delay and own capacitance so that the driver into each load meets the table's delay and slew.

    The fit starts from the best point of a grid of ramps and own capacitances and refines all three.
    Returns the driver and its worst relative miss over the loads.
    """
    lower, upper = slew_levels(thresholds)
    rows = []
    for load in loads:
        delay, slew = table(load)
        if not (math.isfinite(delay) and math.isfinite(slew) and delay > 0 and slew > 0):
            raise CeffError(f"table delay {delay!r} s and slew {slew!r} s at {load * 1e15:.6g} fF give no driver")
        rows.append((load, delay, slew))
    first, middle, last = (output.time_per_farad(level) for level in (lower, threshold, upper))

    # Give the delay and slew misses in shares of the table's, from the ramp's logarithm, start and own capacitance
    def misses(parameters) -> list[float]:
        ramp, start, own = math.exp(parameters[0]), parameters[1], parameters[2]
        values = []
        for load, delay, slew in rows:
            total = load + own
            modelled = (turn_on_time(total * last, ramp) - turn_on_time(total * first, ramp)) / derate
            values += [(start + turn_on_time(total * middle, ramp) - delay) / delay, (modelled - slew) / slew]
        return values

    # Pick the start from a grid of ramps and own capacitances, each with its best delay in closed form
    first_delay, first_slew = rows[0][1], rows[0][2]
    low = [math.log(RAMP_BOUNDS[0]), -10 * first_delay, OWN_BOUNDS[0]]
    high = [math.log(RAMP_BOUNDS[1]), 10 * first_delay, OWN_BOUNDS[1]]
    starts = []
    for ramp_step in range(-RAMP_STARTS, RAMP_STARTS + 1):
        ramp = min(max(first_slew * derate * 2.0 ** ramp_step, RAMP_BOUNDS[0]), RAMP_BOUNDS[1])
        for own_step in range(OWN_STARTS + 1):
            own = 0.0 if own_step == 0 else min(loads[0] * 2.0 ** (own_step - OWN_STARTS + 2), OWN_BOUNDS[1])
            parameters = [math.log(ramp), best_start(rows, ramp, own, middle), own]
            starts.append((sum(value * value for value in misses(parameters)), parameters))
    _, start = min(starts, key=lambda pair: pair[0])
    start[1] = min(max(start[1], low[1]), high[1])

    # Refine all three together
    result = least_squares(misses, start, bounds=(low, high), method="trf", xtol=FIT_TOLERANCE,
                           ftol=FIT_TOLERANCE, max_nfev=FIT_EVALUATIONS)
    if result.status <= 0:
        raise CeffError(f"driver fit over {loads[0] * 1e15:.4g} to {loads[-1] * 1e15:.4g} fF failed: "
                        f"{result.message}")
    driver = CurrentDriver(output, math.exp(result.x[0]), float(result.x[1]), float(result.x[2]))
    return driver, float(max(abs(value) for value in result.fun))


def best_start(rows: list[tuple[float, float, float]], ramp: float, own: float, per_farad: float) -> float:
    """The drive's start that least-squares the relative delay misses for a given ramp and own capacitance."""
    weights = [1.0 / (delay * delay) for _, delay, _ in rows]
    gaps = [delay - turn_on_time((load + own) * per_farad, ramp) for load, delay, _ in rows]
    return sum(weight * gap for weight, gap in zip(weights, gaps)) / sum(weights)


def near_crossings(driver: CurrentDriver, pi: PiModel, levels: tuple[float, ...]) -> tuple[list[float], float]:
    """Times from the drive's start at which the near node of the pi reaches each level, and the far node's
    voltage when the near node crosses the middle level.

    The two node equations are integrated, since the current depends on the near node's voltage. levels must
    rise.
    """
    near = max(pi.c1 + driver.capacitance, NEAR_FLOOR)
    swing = driver.output.swing
    scale = driver.ramp + (near + pi.c2) * driver.output.time_per_farad(levels[-1])

    # Write the node equations in shares of the swing
    def slopes(time: float, voltages):
        first, second = voltages
        through = (first - second) / pi.r
        return [(driver.drive(time) * driver.output.current(first) / swing - through) / near, through / pi.c2]

    # Stop at each level, the last one ending the run
    events = []
    for level in levels:
        event = (lambda reach: lambda time, voltages: voltages[0] - reach)(level)
        event.direction = 1
        events.append(event)
    events[-1].terminal = True
    solution = solve_ivp(slopes, (0.0, NODE_WINDOWS * scale), [0.0, 0.0], method="LSODA", events=events,
                         rtol=NODE_TOLERANCE, atol=NODE_ABSOLUTE, max_step=scale / NODE_STEPS)
    if not all(len(times) for times in solution.t_events):
        raise CeffError(f"the driver into the pi model did not reach {levels[-1]:g} of the swing within "
                        f"{NODE_WINDOWS * scale:.4g} s: {solution.message}")
    middle = len(levels) // 2
    return [float(times[0]) for times in solution.t_events], float(solution.y_events[middle][0][1])


def current_driver_ceff(pi: PiModel, output: OutputCurrent, table: Table, index: tuple[float, ...],
                        threshold: float = 0.5, thresholds: tuple[float, float] = (0.2, 0.8),
                        derate: float = 1.0, net: str = "") -> CurrentCeff:
    """Ceff of the pi model with the output current as the driver, refitted to the tables around each Ceff.

    Each step fits the driver on loads around the current Ceff, finds when it brings the pi's near node to the
    threshold and takes the charge on C1 and C2 then, over the threshold, as the next Ceff. The output's own
    capacitance holds the same charge on both sides, so it drops out. A pi with no resistance or no far
    capacitance gives C1 + C2 at once. index is the arc's load index, net names the net in an error.
    """
    check_pi(pi, net)
    check_share("threshold", threshold)
    lower, upper = slew_levels(thresholds)
    check_derate(derate)
    if not lower < threshold < upper:
        raise CeffError(f"threshold {threshold:g} does not lie between the slew thresholds {lower:g} and {upper:g}")

    # Fit at a Ceff and run the pi with that driver
    def fitted(capacitance: float) -> tuple[CurrentDriver, float]:
        return fit_driver(output, table, fit_window(capacitance, index), threshold, (lower, upper), derate)

    def step_at(capacitance: float) -> tuple[float, float, CurrentDriver]:
        driver, _ = fitted(capacitance)
        (_, time, _), far = near_crossings(driver, pi, (lower, threshold, upper))
        return time, pi.c1 * threshold + pi.c2 * far, driver

    # Lump a pi with nothing behind a resistance
    if pi.r == 0 or pi.c2 == 0:
        capacitance, steps = pi.c1 + pi.c2, ()
        driver, residual = fitted(capacitance)
        slew = (driver.crossing_into(capacitance, upper) - driver.crossing_into(capacitance, lower)) / derate
        return CurrentCeff(capacitance, steps, slew, driver, residual)
    capacitance, steps = iterate(pi, step_at, threshold, net)
    driver, residual = fitted(capacitance)
    (first, _, second), _ = near_crossings(driver, pi, (lower, threshold, upper))
    return CurrentCeff(capacitance, steps, (second - first) / derate, driver, residual)
