"""Harness decks and point commands from the templates in decks/."""

from dataclasses import dataclass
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

# Time points the largest step allows over the window
STEPS_PER_WINDOW = 200

# Time points the largest step allows over the faster of input ramp and output edge
STEPS_PER_EDGE = 20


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
                   variant: str = "cell") -> Harness:
    """Fill the harness template and key it; subckt names another subcircuit of the netlist, such as a stage."""
    template = Template((DECKS / "harness.sp").read_text())
    supplies = {"VDD": "vdd", "VSS": "vss"}
    sources = "\n".join(f"{source(pin)} {node(pin)} 0 pwl(0 0 1 0)\n"
                        f"{mirror(pin)} 0 {charge_node(pin)} {source(pin)} {MIRROR_GAIN:g}\n"
                        f"cq_{pin.lower()} {charge_node(pin)} 0 {MIRROR_CAPACITANCE:g}\n"
                        f"rq_{pin.lower()} {charge_node(pin)} 0 {MIRROR_SHUNT:g}" for pin in inputs)
    text = template.substitute(
        cell=subckt or cell, corner=corner.name, vdd=f"{corner.vdd:g}", temperature=f"{corner.temperature:g}",
        model_library=corner.model_library, section=corner.section, netlist=netlist.resolve(),
        options=OPTIONS, sources=sources, output=node(output),
        ports=" ".join(supplies.get(port, node(port)) for port in ports))
    key = harness_key(text, netlist.parent, [kit.models_dir, netlist.parent], kit.spiceinit, environment, ngspice)
    return Harness(cell, corner.name, text, key, variant)


def edge_point(harness: Harness, edge: Edge, thresholds, vdd: float) -> Point:
    """Build the alters, window and measures of one edge."""
    if edge.input_rises:
        lower, upper = thresholds.slew_lower_rise, thresholds.slew_upper_rise
        start_level, end_level, input_threshold = 0.0, vdd, thresholds.input_rise
    else:
        lower, upper = thresholds.slew_lower_fall, thresholds.slew_upper_fall
        start_level, end_level, input_threshold = vdd, 0.0, thresholds.input_fall

    # Stretch the ramp so its threshold-to-threshold time is the index slew times the derate
    ramp = edge.slew * thresholds.slew_derate / (upper - lower)
    ramp_end = LEAD + ramp

    # Alter the related pin, the side pins and the load
    alters = [f"alter @{source(edge.related_pin)}[pwl] = [ 0 {start_level:g} {LEAD:.6g} {start_level:g} "
              f"{ramp_end:.6g} {end_level:g} ]"]
    for pin, level in edge.levels:
        value = vdd if level else 0.0
        alters.append(f"alter @{source(pin)}[pwl] = [ 0 {value:g} 1 {value:g} ]")
    alters.append(f"alter cload = {edge.load:.6g}")

    # Size the window from the estimate; a missed crossing doubles it
    settle = 2.0 * (edge.delay_estimate + edge.slew_estimate) + 20e-12
    stop = ramp_end + settle
    fastest = min(ramp, max(edge.slew_estimate, 1e-12))
    max_step = min(stop / STEPS_PER_WINDOW, fastest / STEPS_PER_EDGE)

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
        ("t_input", f"when v({related})={input_threshold * vdd:.6g} {'rise' if edge.input_rises else 'fall'}=1"),
        ("t_output", f"when v({output})={output_threshold * vdd:.6g} {sense}=1"),
        ("t_first", f"when v({output})={first * vdd:.6g} {sense}=1"),
        ("t_second", f"when v({output})={second * vdd:.6g} {sense}=1"),
        ("charge", f"integ i({source(edge.related_pin)}) from={LEAD:.6g} to={ramp_end:.6g}"),
        ("mirror_start", f"find v({charge_node(edge.related_pin)}) at={LEAD:.6g}"),
        ("mirror_end", f"find v({charge_node(edge.related_pin)}) at={ramp_end:.6g}"),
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
