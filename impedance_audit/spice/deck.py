"""Harness decks and point commands from the templates in decks/."""

from dataclasses import dataclass, replace
from pathlib import Path
from string import Template

from .cache import harness_key, point_key
from .session import Harness, Point

DECKS = Path(__file__).resolve().parents[2] / "decks"

# Simulator options of every harness
OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17 trtol=1"

# Quiet time before the input ramp starts
LEAD = 20e-12

# In-circuit charge integrator: the pin current mirrored into a shunted capacitor
MIRROR_GAIN = 1000.0
MIRROR_CAPACITANCE = 1e-12
MIRROR_SHUNT = 1e6

# Time points the largest step allows over the step window
STEPS_PER_WINDOW = 200

# Step window and run window after the input ramp: spans of the estimated delay plus slew, and a quiet time
STEP_SPAN = 2.0
SETTLE_SPAN = 1.0
SETTLE_QUIET = 20e-12

# Time points the largest step allows over the faster of input ramp and output edge
STEPS_PER_EDGE = 10

# Enable bench: a conductance holds the disabled output at a rail, lets go and the enabling ramp follows
PULL_CONDUCTANCE = 1e-3
RELEASE = 10e-12
ENABLE_WAIT = 40e-12

# Disable end point: the share of the held source's enabled current left
DISABLE_SHARE = 0.1

# Window after the input ramp of a pin-charge point
CHARGE_SETTLE = 50e-12

# Output loads of each harness variant: a capacitor, a capacitor under an ideal source, or none
LOADS = {"cell": "cload {output} 0 1f", "stage": "cload {output} 0 1f",
         "hold": "cload {output} 0 1f\nvhold {output} 0 dc 0",
         "enable": "cload {output} 0 1f\nvpull pull 0 pwl(0 0 1 0)\nvrail rail 0 dc 0\n"
                   "bpull {output} 0 i=v(pull)*(v({output})-v(rail))",
         "drive": ""}

# Source that holds the output of an output-current harness at each bias of its sweep
SWEEP_SOURCE = "vsweep"


class DeckError(ValueError):
    """A point or harness asks for something no deck can hold."""


@dataclass(frozen=True)
class Edge:
    """One edge measurement: a ramp on the related pin, the others held."""
    related_pin: str
    output_pin: str
    input_rises: bool
    output_rises: bool
    levels: tuple[tuple[str, int], ...]
    slew: float
    load: float
    stage_node: str | None
    delay_estimate: float
    slew_estimate: float
    offset: float = 0.0

    @property
    def external_load(self) -> float:
        """Capacitor in the deck: the index load less the output pin's own capacitance that it holds."""
        load = self.load - self.offset
        if not load > 0:
            raise DeckError(f"{self.related_pin}-{self.output_pin}: load {self.load:.4g} F does not exceed the "
                             f"pin's own {self.offset:.4g} F")
        return load


def node(pin: str) -> str:
    return pin.lower()


def source(pin: str) -> str:
    return f"vin_{pin.lower()}"


def mirror(pin: str) -> str:
    return f"fq_{pin.lower()}"


def charge_node(pin: str) -> str:
    return f"q_{pin.lower()}"


def render_harness(cell: str, corner, netlist: Path, ports: list[str], inputs: list[str], output: str,
                   kit, environment: dict, ngspice: Path, subckt: str | None = None,
                   variant: str = "cell", network: str | None = None) -> Harness:
    """Fill the harness template and key it; subckt names another subcircuit of the netlist, such as a stage.

    network gives element lines that load the output in place of the variant's load; variant then only names
    the harness.
    """
    template = Template((DECKS / "harness.sp").read_text())
    supplies = kit.record.supply_nodes
    sources = "\n".join(f"{source(pin)} {node(pin)} 0 pwl(0 0 1 0)\n"
                        f"{mirror(pin)} 0 {charge_node(pin)} {source(pin)} {MIRROR_GAIN:g}\n"
                        f"cq_{pin.lower()} {charge_node(pin)} 0 {MIRROR_CAPACITANCE:g}\n"
                        f"rq_{pin.lower()} {charge_node(pin)} 0 {MIRROR_SHUNT:g}" for pin in inputs)
    if network is None and variant not in LOADS:
        raise DeckError(f"unknown harness variant {variant!r}; known: {', '.join(LOADS)}")
    load = network.rstrip("\n") if network is not None else LOADS[variant].format(output=node(output))
    text = template.substitute(
        cell=subckt or cell, corner=corner.name, vdd=f"{corner.vdd:g}", temperature=f"{corner.temperature:g}",
        model_library=corner.model_library, section=corner.section, netlist=netlist.resolve(),
        options=OPTIONS, sources=sources, load=load,
        ports=" ".join(supplies.get(port, node(port)) for port in ports))
    key = harness_key(text, netlist.parent, [kit.models_dir, netlist.parent], kit.spiceinit, environment, ngspice,
                      moved=netlist.parent.resolve(), osdi=kit.record.osdi)
    return Harness(cell, corner.name, text, key, variant)


def edge_point(harness: Harness, edge: Edge, thresholds, vdd: float) -> Point:
    """Build the alters, window and measures of one edge."""
    ramp, start_level, end_level, input_level = ramp_of(edge.slew, edge.input_rises, thresholds, vdd)
    ramp_end = LEAD + ramp

    # Alter the related pin, the side pins and the load
    alters = [f"alter @{source(edge.related_pin)}[pwl] = [ 0 {start_level:g} {LEAD:.6g} {start_level:g} "
              f"{ramp_end:.6g} {end_level:g} ]"]
    for pin, level in edge.levels:
        value = vdd if level else 0.0
        alters.append(f"alter @{source(pin)}[pwl] = [ 0 {value:g} 1 {value:g} ]")
    alters.append(f"alter cload = {edge.external_load:.6g}")

    # End the run one estimate after the ramp but size the step from two, so that every time point up to the end is
    # the one that the longer window gave; a missed crossing doubles the run
    estimate = edge.delay_estimate + edge.slew_estimate
    stop = ramp_end + (SETTLE_SPAN * estimate + SETTLE_QUIET)
    fastest = min(ramp, max(edge.slew_estimate, 1e-12))
    max_step = min((ramp_end + (STEP_SPAN * estimate + SETTLE_QUIET)) / STEPS_PER_WINDOW, fastest / STEPS_PER_EDGE)

    # Measure crossings inside ngspice
    output = node(edge.output_pin)
    related = node(edge.related_pin)
    sense = "rise" if edge.output_rises else "fall"
    if edge.output_rises:
        output_threshold = thresholds.output_rise
        first, second = thresholds.slew_lower_rise, thresholds.slew_upper_rise
    else:
        output_threshold = thresholds.output_fall
        first, second = thresholds.slew_upper_fall, thresholds.slew_lower_fall
    measures = [
        ("t_input", f"when v({related})={input_level:.6g} {'rise' if edge.input_rises else 'fall'}=1"),
        ("t_output", f"when v({output})={output_threshold * vdd:.6g} {sense}=1"),
        ("t_first", f"when v({output})={first * vdd:.6g} {sense}=1"),
        ("t_second", f"when v({output})={second * vdd:.6g} {sense}=1"),
        *charge_measures(edge.related_pin, LEAD, ramp_end),
    ]
    saves = [f"v({related})", f"v({output})", f"i({source(edge.related_pin)})",
             f"v({charge_node(edge.related_pin)})"]
    if edge.stage_node:
        stage = f"xcell.{edge.stage_node.lower()}"
        measures.append(("t_stage", f"when v({stage})={0.5 * vdd:.6g} cross=1"))
        saves.append(f"v({stage})")

    point = Point(label=f"{edge.related_pin}-{edge.output_pin}/{sense} slew {edge.slew * 1e12:.4g} ps "
                        f"load {edge.load * 1e15:.4g} fF",
                  alters=tuple(alters), saves=tuple(saves), step=max_step, stop=stop, max_step=max_step,
                  measures=tuple(measures))
    key = point_key(harness.key, point.commands())
    return Point(point.label, point.alters, point.saves, point.step, point.stop, point.max_step,
                 point.measures, key)


def keyed(harness: Harness, point: Point) -> Point:
    return replace(point, key=point_key(harness.key, point.commands()))


def ramp_of(slew: float, rises: bool, thresholds, vdd: float) -> tuple[float, float, float, float]:
    """Full ramp time, start and end levels and the delay threshold of an input edge.

    The ramp is stretched so that its time between the slew thresholds is the index slew times the derate.
    """
    if rises:
        lower, upper, threshold = thresholds.slew_lower_rise, thresholds.slew_upper_rise, thresholds.input_rise
        return slew * thresholds.slew_derate / (upper - lower), 0.0, vdd, threshold * vdd
    lower, upper, threshold = thresholds.slew_lower_fall, thresholds.slew_upper_fall, thresholds.input_fall
    return slew * thresholds.slew_derate / (upper - lower), vdd, 0.0, threshold * vdd


def pwl(pin: str, corners: list[tuple[float, float]]) -> str:
    values = " ".join(f"{time:.6g} {level:g}" for time, level in corners)
    return f"alter @{source(pin)}[pwl] = [ {values} ]"


def charge_measures(pin: str, start: float, end: float) -> list[tuple[str, str]]:
    return [("charge", f"integ i({source(pin)}) from={start:.6g} to={end:.6g}"),
            ("mirror_start", f"find v({charge_node(pin)}) at={start:.6g}"),
            ("mirror_end", f"find v({charge_node(pin)}) at={end:.6g}")]


def output_measures(edge: Edge, thresholds, vdd: float, after: float) -> list[tuple[str, str]]:
    """Output crossings at the delay and slew thresholds, counted after a given time."""
    output = node(edge.output_pin)
    sense = "rise" if edge.output_rises else "fall"
    if edge.output_rises:
        threshold, first, second = thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise
    else:
        threshold, first, second = thresholds.output_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall
    return [(name, f"when v({output})={fraction * vdd:.6g} {sense}=1 td={after:.6g}")
            for name, fraction in (("t_output", threshold), ("t_first", first), ("t_second", second))]


def enable_point(harness: Harness, edge: Edge, thresholds, vdd: float) -> Point:
    """Hold the disabled output at the other rail with a conductance, let go, then enable with the index ramp.

    The side pins sit at their final levels throughout, so internal nodes settle against the held output
    as they would behind a bus driven by another cell.
    """
    ramp, disabled_level, enabled_level, threshold = ramp_of(edge.slew, edge.input_rises, thresholds, vdd)
    released = LEAD + RELEASE
    enabling = released + ENABLE_WAIT
    enabled = enabling + ramp
    alters = [pwl(edge.related_pin, [(0, disabled_level), (enabling, disabled_level), (enabled, enabled_level)])]
    for pin, level in edge.levels:
        value = vdd if level else 0.0
        alters.append(pwl(pin, [(0, value), (1, value)]))
    alters += [f"alter @vpull[pwl] = [ 0 {PULL_CONDUCTANCE:g} {LEAD:.6g} {PULL_CONDUCTANCE:g} {released:.6g} 0 ]",
               f"alter @vrail[dc] = {0.0 if edge.output_rises else vdd:g}",
               f"alter cload = {edge.external_load:.6g}"]

    # Size the window from the estimate; a missed crossing doubles it
    estimate = edge.delay_estimate + edge.slew_estimate
    stop = enabled + SETTLE_SPAN * estimate + SETTLE_QUIET
    step_window = enabled + STEP_SPAN * estimate + SETTLE_QUIET
    max_step = min(step_window / STEPS_PER_WINDOW, min(ramp, max(edge.slew_estimate, 1e-12)) / STEPS_PER_EDGE)
    related = node(edge.related_pin)
    measures = [("t_input", f"when v({related})={threshold:.6g} {'rise' if edge.input_rises else 'fall'}=1"),
                *output_measures(edge, thresholds, vdd, enabling),
                *charge_measures(edge.related_pin, enabling, enabled)]
    saves = [f"v({related})", f"v({node(edge.output_pin)})", f"i({source(edge.related_pin)})",
             f"v({charge_node(edge.related_pin)})"]
    sense = "rise" if edge.output_rises else "fall"
    point = Point(f"{edge.related_pin}-{edge.output_pin} enable/{sense} slew {edge.slew * 1e12:.4g} ps "
                  f"load {edge.load * 1e15:.4g} fF", tuple(alters), tuple(saves), max_step, stop, max_step,
                  tuple(measures))
    return keyed(harness, point)


def disable_point(harness: Harness, edge: Edge, hold_level: float, thresholds, vdd: float,
                  channel: str | None = None) -> Point:
    """Hold the output at a rail with an ideal source and disable; the arc ends when that source's current has
    fallen to DISABLE_SHARE of its enabled value, and its transition runs between the library's slew
    thresholds of that current. channel names a device current to read the same way."""
    ramp, start, end, threshold = ramp_of(edge.slew, edge.input_rises, thresholds, vdd)
    ramp_end = LEAD + ramp
    alters = [pwl(edge.related_pin, [(0, start), (LEAD, start), (ramp_end, end)])]
    for pin, level in edge.levels:
        value = vdd if level else 0.0
        alters.append(pwl(pin, [(0, value), (1, value)]))
    alters += [f"alter cload = {edge.external_load:.6g}", f"alter @vhold[dc] = {hold_level:g}"]

    # Size the window from the estimate; a missed end point doubles it
    stop = ramp_end + SETTLE_SPAN * edge.delay_estimate + SETTLE_QUIET
    step_window = ramp_end + STEP_SPAN * edge.delay_estimate + SETTLE_QUIET
    max_step = min(step_window / STEPS_PER_WINDOW, ramp / STEPS_PER_EDGE)
    related = node(edge.related_pin)
    upper, lower = (thresholds.slew_upper_rise, thresholds.slew_lower_rise) if edge.output_rises else \
        (thresholds.slew_upper_fall, thresholds.slew_lower_fall)
    measures = [("t_input", f"when v({related})={threshold:.6g} {'rise' if edge.input_rises else 'fall'}=1"),
                ("i_enabled", f"find i(vhold) at={LEAD:.6g}"),
                ("let", f"disable_target = {DISABLE_SHARE:g} * i_enabled"),
                ("t_end", f"when i(vhold)=$&disable_target cross=1 td={LEAD:.6g}"),
                ("let", f"upper_target = {upper:g} * i_enabled"),
                ("t_upper", f"when i(vhold)=$&upper_target cross=1 td={LEAD:.6g}"),
                ("let", f"lower_target = {lower:g} * i_enabled"),
                ("t_lower", f"when i(vhold)=$&lower_target cross=1 td={LEAD:.6g}"),
                *charge_measures(edge.related_pin, LEAD, ramp_end)]
    saves = [f"v({related})", "i(vhold)", f"i({source(edge.related_pin)})", f"v({charge_node(edge.related_pin)})"]
    if channel:
        saves.append(channel)
        measures += [("let", f"channel_current = {channel}"),
                     ("i_channel", f"find channel_current at={LEAD:.6g}"),
                     ("let", f"channel_target = {DISABLE_SHARE:g} * i_channel"),
                     ("t_channel", f"when channel_current=$&channel_target cross=1 td={LEAD:.6g}")]
    sense = "rise" if edge.output_rises else "fall"
    point = Point(f"{edge.related_pin}-{edge.output_pin} disable/{sense} slew {edge.slew * 1e12:.4g} ps "
                  f"load {edge.load * 1e15:.4g} fF", tuple(alters), tuple(saves), max_step, stop, max_step,
                  tuple(measures))
    return keyed(harness, point)


def charge_point(harness: Harness, pin: str, rises: bool, levels: tuple[tuple[str, int], ...], slew: float,
                 thresholds, vdd: float, load: float | None = None) -> Point:
    """Ramp one pin with the others held and read the charge its source delivers over the ramp; load sets the
    capacitor of a harness that has one."""
    ramp, start, end, threshold = ramp_of(slew, rises, thresholds, vdd)
    ramp_end = LEAD + ramp
    alters = [pwl(pin, [(0, start), (LEAD, start), (ramp_end, end)])]
    for other, level in levels:
        value = vdd if level else 0.0
        alters.append(pwl(other, [(0, value), (1, value)]))
    if load is not None:
        if not load > 0:
            raise DeckError(f"{pin} charge: load {load:.4g} F is not positive")
        alters.append(f"alter cload = {load:.6g}")
    stop = ramp_end + CHARGE_SETTLE
    max_step = min(stop / STEPS_PER_WINDOW, ramp / STEPS_PER_EDGE)
    measures = [("t_input", f"when v({node(pin)})={threshold:.6g} {'rise' if rises else 'fall'}=1"),
                *charge_measures(pin, LEAD, ramp_end)]
    saves = [f"v({node(pin)})", f"i({source(pin)})", f"v({charge_node(pin)})"]
    point = Point(f"{pin} charge/{'rise' if rises else 'fall'} slew {slew * 1e12:.4g} ps", tuple(alters),
                  tuple(saves), max_step, stop, max_step, tuple(measures))
    return keyed(harness, point)


def network_point(harness: Harness, edge: Edge, elements: list[tuple[str, float]], probes: list[str],
                  thresholds, vdd: float) -> Point:
    """Ramp the related pin into a cell loaded by a network, and time the output and every sink probe.

    elements gives each network element's value for this point, applied by alter; the sink measures are
    t_sinkN, t_sinkN_first and t_sinkN_second in the order of probes.
    """
    ramp, start_level, end_level, input_level = ramp_of(edge.slew, edge.input_rises, thresholds, vdd)
    ramp_end = LEAD + ramp

    # Alter the related pin, the side pins and every network element
    alters = [pwl(edge.related_pin, [(0, start_level), (LEAD, start_level), (ramp_end, end_level)])]
    for pin, level in edge.levels:
        value = vdd if level else 0.0
        alters.append(pwl(pin, [(0, value), (1, value)]))
    alters += [f"alter {element} = {value:.9g}" for element, value in elements]

    # Size the window from the estimate; a missed crossing doubles it
    stop = ramp_end + 2.0 * (edge.delay_estimate + edge.slew_estimate) + 20e-12
    max_step = min(stop / STEPS_PER_WINDOW, min(ramp, max(edge.slew_estimate, 1e-12)) / STEPS_PER_EDGE)

    # Time the input, the output and each probe at the library's thresholds
    sense = "rise" if edge.output_rises else "fall"
    if edge.output_rises:
        levels = (thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise)
    else:
        levels = (thresholds.output_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall)
    related = node(edge.related_pin)
    measures = [("t_input", f"when v({related})={input_level:.6g} {'rise' if edge.input_rises else 'fall'}=1")]
    targets = [("t_output", "t_first", "t_second", node(edge.output_pin))]
    targets += [(f"t_sink{number}", f"t_sink{number}_first", f"t_sink{number}_second", probe)
                for number, probe in enumerate(probes, start=1)]
    for *names, probe in targets:
        for name, fraction in zip(names, levels):
            measures.append((name, f"when v({probe})={fraction * vdd:.6g} {sense}=1"))
    saves = [f"v({related})", f"v({node(edge.output_pin)})", *(f"v({probe})" for probe in probes)]
    point = Point(f"{edge.related_pin}-{edge.output_pin}/{sense} slew {edge.slew * 1e12:.4g} ps "
                  f"load {edge.load * 1e15:.4g} fF on {harness.variant}", tuple(alters), tuple(saves), max_step,
                  stop, max_step, tuple(measures))
    return keyed(harness, point)


def output_current_point(harness: Harness, related_pin: str, input_level: int, levels: tuple[tuple[str, int], ...],
                         vdd: float, biases: int) -> Point:
    """Hold every input at its level and sweep the output from 0 to vdd, reading the current at each bias.

    The harness loads the output with SWEEP_SOURCE alone. Measure i_K is ngspice's current through that source
    at bias K of biases + 1 evenly spaced ones, positive where the cell pulls the output up and negative where it
    pulls it down.
    """
    alters = [pwl(pin, [(0, vdd if level else 0.0), (1, vdd if level else 0.0)])
              for pin, level in ((related_pin, input_level), *levels)]
    # Sweep one bias past vdd, because a measure at the last bias of a sweep finds nothing
    step = vdd / biases
    measures = tuple((f"i_{index}", f"find i({SWEEP_SOURCE}) at={index * step:.9g}")
                     for index in range(biases + 1))
    point = Point(f"{related_pin}={input_level} output current, {biases + 1} biases", tuple(alters),
                  (f"i({SWEEP_SOURCE})",), 0.0, 0.0, 0.0, measures,
                  sweep=f"{SWEEP_SOURCE} 0 {vdd + 1.5 * step:.9g} {step:.9g}")
    return keyed(harness, point)
