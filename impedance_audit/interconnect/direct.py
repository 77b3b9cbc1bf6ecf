"""Direct ngspice runs of the Ceff check: output currents, the pi of the AC moments and the whole network."""

import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cells as cell_logic
from .. import kit as kit_module
from ..spice.cache import Cache, ngspice_library
from ..spice.deck import SWEEP_SOURCE, Edge, network_point, node, output_current_point, render_harness
from ..spice.pool import Pool
from ..table import lookup_table
from . import testnets
from .acmoments import AcMomentError, AcPi, ac_pi
from .ceff import CeffError
from .currentdriver import OutputCurrent
from .drawing import Arc, CheckError, Draw, scaled
from .judge import Measured, Outcome
from .netdeck import network_deck
from .pimodel import PiModelError, elmore
from .predict import Prediction
from .spef import Net, SpefError, tree_of

# Biases of the output-current sweep from 0 to the supply
BIASES = 48

# Elements of the pi load in the reference harness, and its far node
PI_NEAR = "c_pi_near"

PI_RESISTOR = "r_pi"

PI_FAR = "c_pi_far"

PI_FAR_NODE = "pi_far"


def elements_of(lines: tuple[str, ...]) -> list[tuple[str, float]]:
    """Name and value of every element line of a network deck."""
    return [(words[0], float(words[3])) for words in (line.split() for line in lines if not line.startswith("*"))]


@dataclass
class Simulator:
    """What the direct runs need: the kit, the corner, the thresholds and the netlists' folder."""
    kit: object
    corner: object
    thresholds: object
    build: Path
    environment: dict
    ngspice: Path
    own_path: Path

    def harness(self, arc: Arc, net: Net):
        """The cell's harness with the net, unscaled and with rising sink pins, on its output."""
        netlist = cell_logic.prepare_netlist(self.kit.stdcell_spice, arc.cell, self.build / "netlists")
        ports = cell_logic.subckt_ports(netlist.read_text(), arc.cell)
        pins = testnets.sink_capacitance(net, "rise", self.own_path)
        deck = network_deck(net, pins, arc.output_pin.lower())
        return render_harness(arc.cell, self.corner, netlist, ports, list(arc.inputs), arc.output_pin, self.kit,
                              self.environment, self.ngspice, variant=f"network_{net.name}",
                              network=deck.text), deck

    def current_point(self, draw: Draw, harnesses: dict):
        """The DC sweep of the output under the draw's side state, with the related pin at its final level."""
        arc = draw.arc
        key = (arc.cell, arc.output_pin)
        if key not in harnesses:
            netlist = cell_logic.prepare_netlist(self.kit.stdcell_spice, arc.cell, self.build / "netlists")
            ports = cell_logic.subckt_ports(netlist.read_text(), arc.cell)
            harnesses[key] = render_harness(
                arc.cell, self.corner, netlist, ports, list(arc.inputs), arc.output_pin, self.kit, self.environment,
                self.ngspice, variant=f"output_current_{arc.output_pin.lower()}",
                network=f"{SWEEP_SOURCE} {node(arc.output_pin)} 0 0")
        harness = harnesses[key]
        levels = arc.state(draw.slew, draw.load)
        return harness, output_current_point(harness, arc.related_pin, int(arc.input_rises(levels)), levels,
                                             self.corner.vdd, BIASES)

    def pi_harness(self, arc: Arc):
        """The cell's harness with a pi load of placeholder values on its output."""
        netlist = cell_logic.prepare_netlist(self.kit.stdcell_spice, arc.cell, self.build / "netlists")
        ports = cell_logic.subckt_ports(netlist.read_text(), arc.cell)
        output = node(arc.output_pin)
        lines = (f"{PI_NEAR} {output} 0 1e-15", f"{PI_RESISTOR} {output} {PI_FAR_NODE} 1",
                 f"{PI_FAR} {PI_FAR_NODE} 0 1e-15")
        return render_harness(arc.cell, self.corner, netlist, ports, list(arc.inputs), arc.output_pin, self.kit,
                              self.environment, self.ngspice, variant=f"pi_{arc.output_pin.lower()}",
                              network="\n".join(lines))

    def edge(self, draw: Draw, near: float, wire: float) -> Edge:
        """The draw's edge, its window sized from the tables at the load and at the near capacitance.

        wire is the load's longest time constant behind its resistance, so that no pi model of the project
        sizes a direct run.
        """
        arc = draw.arc
        edge_name = arc.output_edge
        try:
            delay = lookup_table(arc.own.tables[f"cell_{edge_name}"], draw.slew, draw.load)
            slew = lookup_table(arc.own.tables[f"{edge_name}_transition"], draw.slew, draw.load)
            fastest = lookup_table(arc.own.tables[f"{edge_name}_transition"], draw.slew,
                                   max(near + arc.output_capacitance, arc.loads[0]))
        except ValueError as error:
            raise CheckError(f"{draw.label}: {error}") from error
        levels = arc.state(draw.slew, draw.load)
        return Edge(arc.related_pin, arc.output_pin, arc.input_rises(levels), arc.rises, levels, draw.slew,
                    draw.load, None, max(delay + slew + 2 * wire, 1e-12), max(fastest, 1e-12))

    def point(self, draw: Draw, harnesses: dict):
        """The whole-network run of a draw: the scaled network, the slowest side state nearest, the same ramp.

        Returns the harness, the point and the sinks in the order of the point's sink measures.
        """
        arc = draw.arc
        key = (arc.cell, draw.net.name)
        if key not in harnesses:
            harnesses[key] = self.harness(arc, draw.net)
        harness, base = harnesses[key]
        net = scaled(draw.net, draw.scale)
        pins = testnets.sink_capacitance(net, arc.output_edge, self.own_path)
        deck = network_deck(net, pins, arc.output_pin.lower())
        elements = elements_of(deck.lines)
        if [name for name, _ in elements] != [name for name, _ in elements_of(base.lines)]:
            raise CheckError(f"{draw.label}: the scaled network has other elements than the harness")

        # Size the window from the tables and the tree alone
        tree = tree_of(net, pins)
        try:
            wire = max(elmore(tree).values())
        except PiModelError as error:
            raise CheckError(f"{draw.label}: {error}") from error
        edge = self.edge(draw, tree.capacitance[tree.root], wire)
        point = network_point(harness, edge, elements, [deck.probes[sink] for sink in tree.sinks],
                              self.thresholds, self.corner.vdd)
        return harness, point, tuple(tree.sinks)

    def pi_point(self, draw: Draw, reference: AcPi, harnesses: dict):
        """The reference run of a draw: the pi from the AC moments on the output, the same state and ramp."""
        arc = draw.arc
        key = (arc.cell, "pi", arc.output_pin)
        if key not in harnesses:
            harnesses[key] = self.pi_harness(arc)
        harness = harnesses[key]
        elements = [(PI_NEAR, reference.near), (PI_RESISTOR, reference.resistance), (PI_FAR, reference.far)]
        edge = self.edge(draw, reference.near, reference.resistance * reference.far)
        return harness, network_point(harness, edge, elements, [], self.thresholds, self.corner.vdd)


def output_current_of(draw: Draw, measures: dict, vdd: float) -> OutputCurrent:
    """The output current of a DC sweep from its measures i_0 to i_BIASES."""
    currents = []
    for index in range(BIASES + 1):
        value = measures.get(f"i_{index}")
        if value is None or not math.isfinite(value):
            raise CheckError(f"{draw.label}: output-current measure i_{index} is {value!r}")
        currents.append(value)
    try:
        return OutputCurrent.from_sweep([vdd * index / BIASES for index in range(BIASES + 1)], currents, vdd,
                                        draw.arc.rises)
    except CeffError as error:
        raise CheckError(f"{draw.label}: {error}") from error


def measured_of(draw: Draw, measures: dict, sinks: int, derate: float) -> Measured:
    """Turn the crossing times of a direct run into delays and slews."""
    def value(name: str) -> float:
        figure = measures.get(name)
        if figure is None or not math.isfinite(figure):
            raise CheckError(f"{draw.label}: ngspice measure {name} is {figure!r}")
        return figure

    start = value("t_input")
    slews = [(value(f"{prefix}_second") - value(f"{prefix}_first")) / derate
             for prefix in ["t", *(f"t_sink{number}" for number in range(1, sinks + 1))]]
    if not all(slew > 0 for slew in slews):
        raise CheckError(f"{draw.label}: ngspice slews {slews} are not all positive")
    return Measured(value("t_output") - start, slews[0],
                    tuple(value(f"t_sink{number}") - start for number in range(1, sinks + 1)), tuple(slews[1:]))


def run_points(project, thresholds, folder: str, stage: str, pairs_of) -> tuple[list, dict]:
    """Simulate one point a draw through the pool and the cache, in run folders under build/run/FOLDER_CORNER.

    pairs_of(simulator, harnesses) gives the harness and point of each draw in turn. Returns the points in that
    order and the cache entry of each point's key.
    """
    environment = kit_module.simulation_environment(project.kit)
    run_root = project.build / "run" / f"{folder}_{project.corner_name}"
    shutil.rmtree(run_root, ignore_errors=True)
    with Pool(run_root, project.kit.spiceinit, environment, Cache(project.build / "cache"), project.jobs,
              reuse_session=project.kit.record.reuse_session) as pool:
        simulator = Simulator(project.kit, project.corner, thresholds, project.build, environment,
                              ngspice_library(), project.liberty)
        pairs = pairs_of(simulator, {})

        # Group the points by harness, each once
        work: dict = {}
        for harness, point in pairs:
            work.setdefault(harness.key, (harness, {}))[1].setdefault(point.key, point)
        results = pool.run([(harness, list(points.values())) for harness, points in work.values()], stage)
    print(f"{stage}: {pool.simulated} points simulated, {pool.cached} from the cache, {pool.retries} retries",
          flush=True)
    return [point for _, point in pairs], results


def output_currents(project, thresholds, draws: list[Draw]) -> list[OutputCurrent]:
    """Sweep the output of every draw's arc and side state in ngspice."""
    points, results = run_points(project, thresholds, "ceff_current", "ceff: output current",
                                 lambda simulator, harnesses: [simulator.current_point(draw, harnesses)
                                                               for draw in draws])
    return [output_current_of(draw, results[point.key]["measures"], project.corner.vdd)
            for draw, point in zip(draws, points)]


def reference_pis(project, draws: list[Draw]) -> list[AcPi]:
    """The pi of every draw's scaled network with its sink pins, from the moments of an ngspice AC run.

    Each run has a folder of its own, and as many run side by side as the pool has workers.
    """
    folder = project.build / "run" / f"ceff_ac_{project.corner_name}"
    shutil.rmtree(folder, ignore_errors=True)

    # Reduce one draw's network
    def reduced(numbered: tuple[int, Draw]) -> AcPi:
        number, draw = numbered
        net = scaled(draw.net, draw.scale)
        try:
            tree = tree_of(net, testnets.sink_capacitance(net, draw.arc.output_edge, project.liberty))
            return ac_pi(tree, folder / f"point-{number}")
        except (AcMomentError, PiModelError, SpefError, testnets.NetsError) as error:
            raise CheckError(f"{draw.label}: {error}") from error

    with ThreadPoolExecutor(project.jobs or len(os.sched_getaffinity(0))) as executor:
        references = list(executor.map(reduced, enumerate(draws)))
    print(f"ceff: {len(references)} pi loads from ngspice AC moments", flush=True)
    return references


def direct_runs(project, thresholds, draws: list[Draw], predictions: list[Prediction],
                references: list[AcPi]) -> list[Outcome]:
    """Run every point in ngspice twice, with the whole network and with the pi of its AC moments."""
    def pairs_of(simulator, harnesses) -> list:
        pairs = []
        for draw, predicted, reference in zip(draws, predictions, references):
            harness, point, sinks = simulator.point(draw, harnesses)
            if sinks != predicted.sinks:
                raise CheckError(f"{draw.label}: the direct run times sinks {sinks}, the prediction "
                                 f"{predicted.sinks}")
            pairs += [(harness, point), simulator.pi_point(draw, reference, harnesses)]
        return pairs

    points, results = run_points(project, thresholds, "ceff", "ceff: direct", pairs_of)
    outcomes = []
    for number, (draw, predicted, reference) in enumerate(zip(draws, predictions, references)):
        whole, loaded = points[2 * number], points[2 * number + 1]
        outcomes.append(Outcome(
            draw, predicted, reference,
            measured_of(draw, results[loaded.key]["measures"], 0, thresholds.slew_derate),
            measured_of(draw, results[whole.key]["measures"], len(predicted.sinks), thresholds.slew_derate)))
    return outcomes
