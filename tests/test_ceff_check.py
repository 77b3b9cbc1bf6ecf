"""Tests of the Ceff accuracy check: the unseen draw, the judge, its inputs, the report and the direct runs."""

import math
import os
import pickle
import random
import subprocess
import sys
from functools import partial
from pathlib import Path
from types import SimpleNamespace

import pytest

from impedance_audit import cells as cell_logic
from impedance_audit import cli
from impedance_audit import kit as kit_module
from impedance_audit.interconnect import ceffreport, direct, drawing, judge, predict, sdfnets, testnets
from impedance_audit.interconnect.acmoments import AcPi
from impedance_audit.interconnect.ceff import Driver, effective_capacitance
from impedance_audit.interconnect.currentdriver import OutputCurrent, current_driver_ceff, near_crossings
from impedance_audit.interconnect.pimodel import PiModel
from impedance_audit.interconnect.spef import Connection, Net, SpefError, driver_of, read_spef
from impedance_audit.liberty import read as liberty_read
from impedance_audit.liberty.read import Table, Timing, read_library
from impedance_audit.spice.cache import ngspice_library
from impedance_audit.table import lookup_table

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "sg13g2_impedance_tt.lib"
NETS = ROOT / "tests" / "cases" / "nets"

FEMTO = 1e-15
PICO = 1e-12

# An index of slews and one of loads, as the own Liberty holds them
SLEWS = (18.6e-12, 57.6e-12, 174e-12, 485.1e-12, 2507.4e-12)
LOADS = (1e-15, 6.73e-15, 23.9e-15, 129.6e-15, 600e-15)

# Draws by count for the spread of the unseen points
DRAWS = 200

# Switch resistance of the arcs built here; only Ceff depends on it
RESISTANCE = 2000.0

# The single pi by hand, from tests/cases/nets/pi_single.spef: a wire capacitor at either end and 253.519 ohm
PI_WIRE_END = 8.45605 * FEMTO
PI_RESISTANCE = 253.519

# Rise capacitance of sg13g2_nor3_2 pin A and of sg13g2_ebufn_4 pin Z in lib/sg13g2_impedance_tt.lib
NOR3_A_RISE = 6.40758 * FEMTO
EBUFN_Z_RISE = 10.6907 * FEMTO

# Agreement of the direct run into an almost lumped net with the Liberty written from the lumped harness
DIRECT_PERCENT = 2.0

# Supply of the corner, and the biases of a made-up output current
VDD = 1.2
BIASES = 48


def resistor_current(resistance: float) -> OutputCurrent:
    """The output current of a plain resistor to the rail, in biases like the sweep's."""
    shares = tuple(index / BIASES for index in range(BIASES + 1))
    return OutputCurrent(shares, tuple(VDD * (1 - share) / resistance for share in shares), VDD)


@pytest.fixture(scope="module")
def library():
    header, cells = read_library(LIBERTY, ["sg13g2_nor3_2", "sg13g2_ebufn_4"])
    return header, cells


def plain_arc(cells: dict, cell: str, related: str, output: str, levels: tuple, output_capacitance: float):
    """An arc of the committed Liberty for a rising output, with one side state at every index point."""
    timing = drawing.timing_of(cells[cell], related, output, LIBERTY)
    table = timing.tables["cell_rise"]
    rows = tuple(tuple(levels for _ in table.index_2) for _ in table.index_1)
    inputs = tuple(name for name, pin in cells[cell].pins.items() if pin.direction == "input")
    function = cell_logic.parse_function(cells[cell].pins[output].function)
    return drawing.Arc(cell, related, output, "rise", timing, timing, rows, function, (SLEWS[0], SLEWS[-1]),
                     (RESISTANCE, RESISTANCE), output_capacitance, inputs)


def pi_single() -> Net:
    return read_spef(NETS / "pi_single.spef").nets[0]


class Replay(random.Random):
    """A generator whose uniform draws are given in turn."""

    def __init__(self, values):
        super().__init__(0)
        self.values = list(values)

    def uniform(self, low, high):
        return self.values.pop(0)


def outcome(delay_error: float, sink_error: float = 0.0, table_error: float = 0.0, name: str = "net",
            switch_error: float = 0.0, named: bool = False, whole: float = 100.0, arc: str = "arc",
            tree_error: float = 0.0, elmore_error: float = 0.0):
    """A point whose Ceff delay, sink delay and switch and table driver delays miss a 100 ps pi delay.

    whole is the delay of the whole network in picoseconds, which the named case, the tree delay and the
    reduction error use. The sink delay is judged against 120 ps, from the tree and from the Elmore figure.
    """
    draw = SimpleNamespace(label=name, named=named, net=SimpleNamespace(name=name), slew=50 * PICO, load=3 * FEMTO,
                           length=100.0, arc=SimpleNamespace(name=arc, cell="cell", related_pin="A", output_pin="Y",
                                                             output_edge="rise", loads=(1 * FEMTO, 10 * FEMTO)))
    loaded = judge.Measured(100 * PICO, 50 * PICO, (), ())
    network = judge.Measured(whole * PICO, 50 * PICO, (120 * PICO,), (60 * PICO,))
    predicted = predict.Prediction(PiModel(1 * FEMTO, 100.0, 2 * FEMTO), 2 * FEMTO, (100 + delay_error) * PICO,
                                 50 * PICO, 50 * PICO, 1 * FEMTO, 10 * PICO, 0.01, Driver(RESISTANCE, 0.0),
                                 2 * FEMTO, (100 + switch_error) * PICO, 100 * PICO, 50 * PICO, 2 * FEMTO,
                                 (100 + table_error) * PICO, None, ("sink1:A",), ((120 + sink_error) * PICO,),
                                 (60 * PICO,), (whole + tree_error) * PICO, 50 * PICO,
                                 ((120 + elmore_error) * PICO,), (60 * PICO,))
    return judge.Outcome(draw, predicted, AcPi(1 * FEMTO, 100.0, 2 * FEMTO), loaded, network)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["rising", "falling"])
def test_worst_is_picked_in_either_order(order):
    points = [outcome(2.0, sink_error=9.0, table_error=-12.0, switch_error=6.0, name="small"),
              outcome(-8.0, sink_error=-3.0, table_error=4.0, switch_error=-3.0, name="large"),
              outcome(1.0, name="named", named=True)]
    summary = judge.summarise([points[position] for position in order] + points[2:])
    print(f"\n{summary.figures}")
    assert summary.worst_delay.draw.label == "large"
    assert summary.figures["worst_delay_ratio"] == approx(8.0 / 5.0, rel=1e-9)
    assert summary.figures["worst_delay_error_pct"] == approx(8.0, rel=1e-9)
    assert summary.figures["worst_sink_delay_error_pct"] == approx(9.0 / 1.2, rel=1e-9)
    assert summary.worst_switch_delay.draw.label == "small"
    assert summary.figures["switch_driver_worst_delay_error_pct"] == approx(6.0, rel=1e-9)
    assert summary.worst_table_delay.draw.label == "small"
    assert summary.figures["table_driver_worst_delay_error_pct"] == approx(12.0, rel=1e-9)
    assert summary.figures["points"] == 2 and summary.figures["named_points"] == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["named first", "named last"])
def test_drawn_points_judge_the_pi_and_the_named_case_the_whole_network(order):
    # Give each reference a delay of its own, so that a swapped reference moves both ratios
    points = [outcome(3.0, name="named", named=True, whole=110.0), outcome(9.0, name="other", whole=120.0)]
    summary = judge.summarise([points[position] for position in order])
    print(f"\nnamed {summary.figures['named_worst_delay_ratio']:.4f}, drawn {summary.figures['worst_delay_ratio']:.4f}")
    assert summary.figures["named_worst_delay_ratio"] == approx(7.0 / 5.5, rel=1e-9)
    assert summary.figures["named_worst_delay_error_pct"] == approx(700.0 / 110.0, rel=1e-9)
    assert summary.figures["worst_delay_ratio"] == approx(9.0 / 5.0, rel=1e-9)
    assert summary.worst_named.draw.label == "named" and summary.worst_delay.draw.label == "other"


def test_summary_without_the_named_case_fails():
    with pytest.raises(drawing.CheckError, match="no point of the named case"):
        judge.summarise([outcome(3.0)])


def test_summary_without_a_drawn_point_fails():
    with pytest.raises(drawing.CheckError, match="no drawn point to judge"):
        judge.summarise([outcome(3.0, named=True)])


@pytest.mark.parametrize("whole, past", [(95.3, 0), (95.2, 1)], ids=["inside the bound", "just past it"])
def test_reduction_error_counts_points_past_the_bound(whole, past):
    # The pi runs at 100 ps; 5 % of the whole network's delay is the bound
    summary = judge.summarise([outcome(0.0, whole=whole), outcome(0.0, name="named", named=True)])
    ratio = (100.0 - whole) / (0.05 * whole)
    print(f"\nwhole {whole} ps: reduction ratio {summary.figures['worst_reduction_ratio']:.4f}")
    assert summary.figures["worst_reduction_ratio"] == approx(ratio, rel=1e-9)
    assert summary.figures["reduction_points_past_bound"] == past


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)], ids=["worst last", "worst first"])
def test_reduction_rows_give_the_worst_point_of_each_arc(order):
    points = [outcome(0.0, name="mild", whole=98.0, arc="one"), outcome(0.0, name="worst", whole=80.0, arc="one"),
              outcome(0.0, name="other", whole=99.0, arc="two")]
    rows = ceffreport.reduction_rows([points[position] for position in order])
    print("\n" + "\n".join(rows))
    assert len(rows) == 2
    assert "| worst |" in rows[0] and "| 2 | 1 |" in rows[0]
    assert "| other |" in rows[1] and "| 1 | 0 |" in rows[1]


@pytest.mark.parametrize("value, text", [(2028.4, "2030"), (59.37, "59.4"), (0.5326, "0.533"), (999.7, "1000"),
                                         (-18.62, "-18.6"), (0.0, "0")])
def test_figures_are_printed_to_three_significant_digits(value, text):
    assert ceffreport.significant(value) == text


def test_report_lists_every_point_and_the_reduction(tmp_path):
    points = [outcome(2.0, name="drawn", whole=90.0), outcome(1.0, name="named", named=True)]
    summary = judge.summarise(points)
    corner = SimpleNamespace(name="tt", section="mos_tt", vdd=1.2, temperature=25.0)
    text = ceffreport.report(points, summary, corner, "0123456789abcdef", "impedance-audit ceff --corner tt")
    print(f"\n{text}")
    rows = [line for line in text.splitlines() if line.startswith("| drawn |") or line.startswith("| named (named) |")]
    assert len(rows) == 2
    assert all(row.count("|") == ceffreport.POINT_COLUMNS + 1 for row in rows)
    assert "| reduction_points_past_bound | 1 |" in text
    assert "## Reduction error of the pi, worst point per arc" in text
    assert "## Named case: m2_line_2mm into cell, output rise" in text and "lies past" not in text

    # Put the named load past the index, which the named section then says
    points[1].draw.load = 20 * FEMTO
    text = ceffreport.report(points, summary, corner, "0123456789abcdef", "impedance-audit ceff --corner tt")
    assert "The named load of 20 fF lies past the last load index value of cell, 10 fF" in text


def test_unseen_draw_repeats_with_the_seed_and_stays_inside_both_indexes():
    first = drawing.generator_of("sg13g2_nor3_2", "A", "Y", "rise", "pi_single")
    second = drawing.generator_of("sg13g2_nor3_2", "A", "Y", "rise", "pi_single")
    pairs = [(drawing.draw_unseen(first, SLEWS), drawing.draw_unseen(first, LOADS, 3 * FEMTO)) for _ in range(DRAWS)]
    again = [(drawing.draw_unseen(second, SLEWS), drawing.draw_unseen(second, LOADS, 3 * FEMTO)) for _ in range(DRAWS)]
    print(f"\nfirst draws: {[(f'{slew / PICO:.4g} ps', f'{load / FEMTO:.4g} fF') for slew, load in pairs[:3]]}")
    assert pairs == again
    for slew, load in pairs:
        assert SLEWS[0] < slew < SLEWS[-1] and not drawing.on_index(slew, SLEWS)
        assert 3 * FEMTO < load < LOADS[-1] and not drawing.on_index(load, LOADS)

    # Check that both halves of the range are reached, as a uniform draw in the logarithm does
    middle = math.sqrt(SLEWS[0] * SLEWS[-1])
    assert any(slew < middle for slew, _ in pairs) and any(slew > middle for slew, _ in pairs)


@pytest.mark.parametrize("index", [SLEWS, LOADS], ids=["slew", "load"])
def test_unseen_draw_passes_over_an_index_value(index):
    on_point = math.log(index[2])
    between = (math.log(index[2]) + math.log(index[3])) / 2
    drawn = drawing.draw_unseen(Replay([on_point, between]), index)
    print(f"\ndrawn {drawn:.6g} after {math.exp(on_point):.6g} on the index")
    assert drawn == approx(math.exp(between), rel=1e-12)


def test_unseen_draw_that_never_leaves_the_index_fails():
    with pytest.raises(drawing.CheckError, match="all fell on an index value"):
        drawing.draw_unseen(Replay([math.log(LOADS[1])] * drawing.DRAW_LIMIT), LOADS)


def test_unseen_draw_with_pins_above_the_index_fails():
    with pytest.raises(drawing.CheckError, match="not below the index's last value"):
        drawing.draw_unseen(random.Random(1), LOADS, 700 * FEMTO)


def test_drawn_net_size_puts_wire_and_pins_at_the_load(library):
    _, cells = library
    arc = plain_arc(cells, "sg13g2_nor3_2", "A", "Y", (("B", 0), ("C", 0)), 0.0)
    nets = {"pi_single": (pi_single(), 100.0), "m2_line_2mm": (read_spef(NETS / "m2_line_2mm.spef").nets[0], 2000.0)}
    draws = drawing.draw_points([arc], nets, LIBERTY)
    assert drawing.draw_points([arc], nets, LIBERTY) == draws
    assert [(draw.net.name, draw.named) for draw in draws] == [("pi_single", False), ("m2_line_2mm", False),
                                                               ("m2_line_2mm", True)]
    assert draws[2].scale == 1.0 and draws[2].length == 2000.0
    assert draws[0].length == approx(100.0 * draws[0].scale, rel=1e-12)
    draw = draws[0]
    scaled = drawing.scaled(draw.net, draw.scale)
    print(f"\n{draw.label}")
    assert drawing.wire_capacitance(scaled) + NOR3_A_RISE == approx(draw.load, rel=1e-9)
    assert scaled.resistors[0][2] == approx(PI_RESISTANCE * draw.scale, rel=1e-9)
    assert not drawing.on_index(draw.slew, arc.slews) and not drawing.on_index(draw.load, arc.loads)


@pytest.mark.parametrize("predicted, reference, passes", [
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    (21.99, 20.0, True), (22.01, 20.0, False), (18.01, 20.0, True), (17.99, 20.0, False),
])
def test_bound_is_five_percent_or_two_picoseconds(predicted, reference, passes):
    ratio = judge.error_ratio(predicted * PICO, reference * PICO)
    print(f"\n{predicted} ps against {reference} ps: ratio {ratio:.4f}")
    assert (ratio <= 1.0) is passes


def test_net_without_a_wire_length_fails(tmp_path):
    for name in ("pi_single", "m2_line_2mm"):
        text = (NETS / f"{name}.spef").read_text()
        if name == "pi_single":
            text = "\n".join(line for line in text.splitlines() if not line.startswith("// Net ")) + "\n"
        (tmp_path / f"{name}.spef").write_text(text)
    with pytest.raises(drawing.CheckError, match="pi_single.spef: the header gives no wire length"):
        drawing.read_net_lengths(tmp_path)


def test_output_current_with_a_missing_bias_fails(library):
    _, cells = library
    arc = plain_arc(cells, "sg13g2_nor3_2", "A", "Y", (("B", 0), ("C", 0)), 0.0)
    draw = drawing.Draw(arc, pi_single(), 96.6 * PICO, 40 * FEMTO, 1.0, length=100.0)
    measures = {f"i_{index}": 1e-4 * (1 - index / direct.BIASES) for index in range(direct.BIASES + 1)}
    assert direct.output_current_of(draw, measures, VDD).current(0.0) == approx(1e-4, rel=1e-12)
    del measures["i_7"]
    with pytest.raises(drawing.CheckError, match="i_7 is None"):
        direct.output_current_of(draw, measures, VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(drawing.CheckError, match="sg13g2_nor3_2.json missing"):
        drawing.read_records(tmp_path, ["sg13g2_nor3_2"])


def test_garbled_record_fails(tmp_path):
    (tmp_path / "sg13g2_nor3_2.json").write_text('{"cell": "sg13g2_nor3_2", ')
    with pytest.raises(drawing.CheckError, match="not readable JSON"):
        drawing.read_records(tmp_path, ["sg13g2_nor3_2"])


def test_missing_named_net_fails(tmp_path):
    (tmp_path / "pi_single.spef").write_text((NETS / "pi_single.spef").read_text())
    with pytest.raises(drawing.CheckError, match="m2_line_2mm.spef missing"):
        drawing.read_nets(tmp_path)


def test_garbled_net_fails(tmp_path):
    (tmp_path / "m2_line_2mm.spef").write_text((NETS / "m2_line_2mm.spef").read_text().replace("*END", ""))
    with pytest.raises(SpefError, match="truncated"):
        drawing.read_nets(tmp_path)


def test_three_state_output_capacitance_goes_to_c1_only(library, tmp_path):
    header, cells = library
    kit = kit_module.open_kit()
    corner = kit_module.corner(kit, "tt")
    z_rise = cells["sg13g2_ebufn_4"].pins["Z"].rise_capacitance
    assert z_rise == approx(EBUFN_Z_RISE, rel=1e-9)
    arc = plain_arc(cells, "sg13g2_ebufn_4", "A", "Z", (("TE_B", 0),), z_rise)
    net = pi_single()
    load = 2 * PI_WIRE_END + NOR3_A_RISE + EBUFN_Z_RISE
    draw = drawing.Draw(arc, net, 96.6 * PICO, load, 1.0, length=100.0)
    current = resistor_current(RESISTANCE)
    predicted = predict.predict(draw, header.thresholds, corner.vdd, LIBERTY, current)

    # Build the pi by hand: C1 the driver-end wire and Z, C2 the far wire and the nor3_2 pin
    near = PI_WIRE_END + EBUFN_Z_RISE
    far = PI_WIRE_END + NOR3_A_RISE
    print(f"\npi {predicted.pi.c1 / FEMTO:.5f} fF, {predicted.pi.r:.3f} ohm, {predicted.pi.c2 / FEMTO:.5f} fF "
          f"against {near / FEMTO:.5f}, {PI_RESISTANCE}, {far / FEMTO:.5f}; Ceff {predicted.ceff / FEMTO:.4f} fF")
    assert predicted.pi.c1 == approx(near, rel=1e-6)
    assert predicted.pi.c2 == approx(far, rel=1e-6)
    assert predicted.pi.r == approx(PI_RESISTANCE, rel=1e-6)
    ramp = 96.6 * PICO / 0.6
    switched = effective_capacitance(Driver(RESISTANCE, ramp), PiModel(near, PI_RESISTANCE, far))
    assert predicted.switch_ceff == approx(switched.capacitance, rel=1e-6)
    own = (lambda load: (lookup_table(arc.own.tables["cell_rise"], 96.6 * PICO, load),
                         lookup_table(arc.own.tables["rise_transition"], 96.6 * PICO, load)))
    expected = current_driver_ceff(PiModel(near, PI_RESISTANCE, far), current, own, arc.loads, ramp)
    assert predicted.ceff == approx(expected.capacitance, rel=1e-6)
    assert predicted.delay == approx(lookup_table(arc.own.tables["cell_rise"], 96.6 * PICO, predicted.ceff),
                                     rel=1e-12)

    # Check the Elmore sink by hand: one pole, so T = R C2, sigma = T and the slew adds ln 4 T in quadrature
    elmore = PI_RESISTANCE * far
    assert predicted.elmore_sink_delays[0] == approx(predicted.delay + elmore, rel=1e-6)
    assert predicted.elmore_sink_slews[0] == approx(math.hypot(predicted.driver_slew, math.log(4) * elmore),
                                                    rel=1e-6)

    # Check the tree: this net is its own pi, so its near node is the pi's under the driver fitted at Ceff
    (_, middle, _), _ = near_crossings(expected.driver, PiModel(near, PI_RESISTANCE, far), (0.2, 0.5, 0.8))
    assert predicted.tree_delay == approx(expected.driver.delay + middle, rel=1e-9)
    assert predicted.sink_delays[0] > predicted.tree_delay

    # Check that the deck carries the wire and the sink pin but not Z
    simulator = direct.Simulator(kit, corner, header.thresholds, tmp_path, kit_module.simulation_environment(),
                                ngspice_library(), LIBERTY)
    _, point, _ = simulator.point(draw, {})
    capacitors = [float(line.split()[-1]) for line in point.alters if line.startswith("alter c_")]
    print(f"deck capacitors {[value / FEMTO for value in capacitors]} fF")
    assert sum(capacitors) == approx(2 * PI_WIRE_END + NOR3_A_RISE, rel=1e-6)

    # Check that the pi reference deck carries the AC pi as given and not Z
    _, pi_point = simulator.pi_point(draw, AcPi(PI_WIRE_END, PI_RESISTANCE, far), {})
    elements = {words[1]: float(words[3]) for words in (line.split() for line in pi_point.alters)
                if words[1] in (direct.PI_NEAR, direct.PI_RESISTOR, direct.PI_FAR)}
    print(f"pi deck {elements}")
    assert elements == {direct.PI_NEAR: approx(PI_WIRE_END, rel=1e-8),
                        direct.PI_RESISTOR: approx(PI_RESISTANCE, rel=1e-8), direct.PI_FAR: approx(far, rel=1e-8)}


def test_direct_run_into_an_almost_lumped_net_matches_the_liberty(library, tmp_path):
    header, cells = library
    kit = kit_module.open_kit()
    corner = kit_module.corner(kit, "tt")
    arc = plain_arc(cells, "sg13g2_nor3_2", "A", "Y", (("B", 0), ("C", 0)), 0.0)

    # Put 40 fF behind one ohm, which shields nothing
    net = Net("lumped", 40 * FEMTO, [Connection("driver:Y", "I", "O", "sg13g2_nor3_2"),
                                      Connection("sink1:A", "I", "I", "sg13g2_nor3_2")],
              [("driver:Y", 10 * FEMTO), ("sink1:A", 30 * FEMTO)], [], [("driver:Y", "sink1:A", 1.0)])
    slew = 96.6 * PICO
    draw = drawing.Draw(arc, net, slew, 40 * FEMTO + NOR3_A_RISE, 1.0, length=10.0)
    predicted = predict.predict(draw, header.thresholds, corner.vdd, LIBERTY, resistor_current(RESISTANCE))
    project = SimpleNamespace(kit=kit, corner=corner, corner_name="tt", build=tmp_path, jobs=1, liberty=LIBERTY)
    reference = AcPi(10 * FEMTO, 1.0, 30 * FEMTO + NOR3_A_RISE)
    result = direct.direct_runs(project, header.thresholds, [draw], [predicted], [reference])[0]
    measured, loaded = result.network, result.loaded

    # Compare with the Liberty at the whole load, written from the lumped harness
    delay = lookup_table(arc.own.tables["cell_rise"], slew, draw.load)
    transition = lookup_table(arc.own.tables["rise_transition"], slew, draw.load)
    print(f"\ndirect run {measured.delay / PICO:.3f} ps, {measured.slew / PICO:.3f} ps; Liberty {delay / PICO:.3f} ps, "
          f"{transition / PICO:.3f} ps; sink {measured.sink_delays[0] / PICO:.3f} ps; Ceff "
          f"{predicted.ceff / FEMTO:.3f} fF of {draw.load / FEMTO:.3f} fF")
    assert measured.delay == approx(delay, rel=DIRECT_PERCENT / 100)
    assert measured.slew == approx(transition, rel=DIRECT_PERCENT / 100)
    assert measured.sink_delays[0] == approx(measured.delay, rel=DIRECT_PERCENT / 100)
    assert measured.sink_slews[0] == approx(measured.slew, rel=DIRECT_PERCENT / 100)
    assert predicted.delay == approx(delay, rel=DIRECT_PERCENT / 100)
    print(f"pi run {loaded.delay / PICO:.3f} ps, {loaded.slew / PICO:.3f} ps")
    assert loaded.delay == approx(delay, rel=DIRECT_PERCENT / 100)
    assert loaded.slew == approx(transition, rel=DIRECT_PERCENT / 100)


# OpenBLAS kernels and thread counts under which the report must read the same
KERNELS = [("Haswell", "1"), ("Prescott", "1"), ("Haswell", "2"), ("SkylakeX", "2")]


def test_report_lines_are_the_same_under_other_blas_kernels(library, tmp_path):
    # Draw the named case and one point of each test net on the rising arcs of sg13g2_nor3_2
    header, cells = library
    kit = kit_module.open_kit()
    corner = kit_module.corner(kit, "tt")
    arcs = [plain_arc(cells, "sg13g2_nor3_2", pin, "Y", tuple((other, 0) for other in "ABC" if other != pin), 0.0)
            for pin in "ABC"]
    nets = {name: (read_spef(NETS / f"{name}.spef").nets[0], length)
            for name, length in (("m2_line_2mm", 2000.0), ("tree_8sinks", 1000.0))}
    draws = [draw for draw in drawing.draw_points(arcs, nets, LIBERTY) if draw.named or draw.arc.related_pin == "A"]
    print(f"\n{len(draws)} points: " + "; ".join(draw.label for draw in draws))

    # Sweep each output current once in ngspice, then predict in fresh processes
    project = SimpleNamespace(kit=kit, corner=corner, corner_name="tt", build=tmp_path, jobs=1, liberty=LIBERTY)
    currents = direct.output_currents(project, header.thresholds, draws)
    points = tmp_path / "points.pickle"
    points.write_bytes(pickle.dumps((header.thresholds, corner.vdd, str(LIBERTY), draws, currents)))
    outputs = {}
    for kernel, threads in KERNELS:
        environment = {**os.environ, "OPENBLAS_CORETYPE": kernel, "OPENBLAS_NUM_THREADS": threads}
        result = subprocess.run([sys.executable, str(ROOT / "tests" / "ceff_kernel_lines.py"), str(points)],
                                env=environment, capture_output=True, text=True, cwd=ROOT)
        assert result.returncode == 0, result.stderr[-2000:]
        outputs[(kernel, threads)] = result.stdout
        print(f"{kernel}, {threads} threads: {len(result.stdout.splitlines())} lines")
    lines = outputs[KERNELS[0]].splitlines()
    assert len(lines) == 2 * len(draws)
    print("\n".join(lines))
    for setting, output in outputs.items():
        assert output == outputs[KERNELS[0]], f"{setting} differs from {KERNELS[0]}"


def test_point_table_holds_every_point_at_full_precision(tmp_path):
    points = [outcome(2.0, name="drawn", whole=90.0), outcome(1.0, name="named", named=True)]
    for point in points:
        point.draw.arc.own = SimpleNamespace(timing_sense="negative_unate")
    path = tmp_path / "ceff" / "ceff_tt.csv"
    ceffreport.write_points(points, path, "0123456789abcdef")
    text = path.read_text()
    print(f"\n{text}")
    rows = [line.split(",") for line in text.splitlines()]
    assert tuple(rows[0]) == ceffreport.CSV_COLUMNS and len(rows) == 3
    drawn = dict(zip(rows[0], rows[1]))
    assert drawn["run"] == "0123456789abcdef" and drawn["named"] == "0" and drawn["timing_sense"] == "negative_unate"
    assert float(drawn["delay_ps"]) == approx(102.0, rel=1e-12)
    assert float(drawn["pi_ngspice_ps"]) == approx(100.0, rel=1e-12)
    assert float(drawn["whole_ngspice_ps"]) == approx(90.0, rel=1e-12)


# The named case and the test nets of each kit


def index_arc(cells: dict, loads: tuple[float, ...]) -> drawing.Arc:
    """The rising A-Y arc of sg13g2_nor3_2 with its own tables cut to two slews and the given load index."""
    timing = drawing.timing_of(cells["sg13g2_nor3_2"], "A", "Y", LIBERTY)
    variables = ("input_net_transition", "total_output_net_capacitance")
    values = tuple(tuple(100 * PICO + load * 1e3 for load in loads) for _ in range(2))
    tables = {name: Table("made_up", variables, (SLEWS[0], SLEWS[-1]), loads, values)
              for name in ("cell_rise", "rise_transition")}
    own = Timing("A", "negative_unate", "combinational", None, None, tables)
    rows = tuple(tuple((("B", 0), ("C", 0)) for _ in loads) for _ in range(2))
    function = cell_logic.parse_function(cells["sg13g2_nor3_2"].pins["Y"].function)
    return drawing.Arc("sg13g2_nor3_2", "A", "Y", "rise", own, timing, rows, function, (SLEWS[0], SLEWS[-1]),
                       (RESISTANCE, RESISTANCE), 0.0, ("A", "B", "C"))


def named_load() -> float:
    """The load of the unscaled named net with its sink pin, as the check takes it."""
    net = read_spef(NETS / "m2_line_2mm.spef").nets[0]
    return drawing.wire_capacitance(net) + sum(testnets.sink_capacitance(net, "rise", LIBERTY).values())


@pytest.mark.parametrize("share, past", [(0.999, True), (1.001, False)], ids=["just past", "just inside"])
def test_named_case_past_the_last_index_value_is_kept_and_named(library, share, past, capsys):
    _, cells = library
    load = named_load()
    arc = index_arc(cells, (1 * FEMTO, 100 * FEMTO, share * load))
    nets = {"m2_line_2mm": (read_spef(NETS / "m2_line_2mm.spef").nets[0], 2000.0)}
    draws = drawing.draw_points([arc], nets, LIBERTY)
    named = [draw for draw in draws if draw.named]
    assert len(named) == 1 and named[0].scale == 1.0 and named[0].load == approx(load, rel=1e-12)
    note = drawing.past_index(draws)
    print(f"\n{capsys.readouterr().out}{note}")
    assert bool(note) is past
    if past:
        assert f"{load * 1e15:.4g} fF lies past the last load index value of sg13g2_nor3_2" in note


def test_named_case_below_the_first_index_value_fails(library):
    _, cells = library
    arc = index_arc(cells, (1.001 * named_load(), 2 * named_load()))
    nets = {"m2_line_2mm": (read_spef(NETS / "m2_line_2mm.spef").nets[0], 2000.0)}
    with pytest.raises(drawing.CheckError, match="is no unseen point of the index"):
        drawing.draw_points([arc], nets, LIBERTY)


def test_named_case_of_a_cell_without_its_arc_fails(library):
    _, cells = library
    arc = plain_arc(cells, "sg13g2_nor3_2", "A", "Y", (("B", 0), ("C", 0)), 0.0)
    nets = {"m2_line_2mm": (read_spef(NETS / "m2_line_2mm.spef").nets[0], 2000.0)}
    with pytest.raises(drawing.CheckError, match="no rise arc of nokit_nor3_2 for the named case"):
        drawing.draw_points([arc], nets, LIBERTY, "nokit_nor3_2")


def test_named_cell_of_each_kit():
    assert drawing.NAMED_CELL == drawing.named_cell(kit_module.kit_record(kit_module.DEFAULT_KIT)) == "sg13g2_nor3_2"
    assert drawing.named_cell(kit_module.kit_record("sky130A")) == "sky130_fd_sc_hd__nor3_2"


def test_sky130_nets_and_their_arcs_agree():
    # Read the second kit's committed nets, each with its header length and the driver arc that the listing gives
    record = kit_module.kit_record("sky130A")
    nets = drawing.read_net_lengths(testnets.spef_folder(record))
    listed = sdfnets.net_arcs(testnets.verilog_folder(record) / "arcs.tcl")
    assert sorted(nets) == sorted(listed) and len(nets) == 12
    for name, (net, length) in nets.items():
        driver = driver_of(net)
        assert driver.cell.startswith(record.cell_prefix) and driver.node == f"driver:{listed[name][1]}"
        print(f"{name}: {length:.6g} um, {driver.cell} {listed[name][0]}-{listed[name][1]}")
    assert nets["m2_line_2mm"][1] == 2000.0
    assert driver_of(nets["m2_line_2mm"][0]).cell == drawing.named_cell(record)


def test_listing_without_a_net_names_its_file(library, tmp_path):
    _, cells = library
    arc = plain_arc(cells, "sg13g2_nor3_2", "A", "Y", (("B", 0), ("C", 0)), 0.0)
    listing = tmp_path / "arcs.tcl"
    with pytest.raises(drawing.CheckError, match=f"{listing} gives no driver arc of m2_line_2mm"):
        sdfnets.sdf_draws([arc], {"m2_line_2mm": (read_spef(NETS / "m2_line_2mm.spef").nets[0], 2000.0)}, LIBERTY,
                          {}, listing)


def test_ceff_with_a_job_of_no_kit_fails(tmp_path, capsys):
    job = tmp_path / "nokit.toml"
    job.write_text('kit = "nokit"\ncorner = "tt"\nlibrary = "nokit_impedance"\ncells = ["nokit_inv_1"]\n')
    assert cli.main(["ceff", "--job", str(job)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "unknown kit 'nokit'" in error


def split_cell(first: float, second: float, second_loads: tuple[float, ...] = LOADS[:2]) -> liberty_read.Cell:
    """A made-up cell whose A-Y arc is one unate group without when for each sense, cell_rise in ps."""
    variables = ("input_net_transition", "total_output_net_capacitance")

    def group(sense: str, value: float, loads: tuple[float, ...]) -> Timing:
        values = ((value * PICO, 2 * value * PICO), (3 * value * PICO, value * PICO))
        return Timing("A", sense, "combinational", None, None,
                      {"cell_rise": Table("made_up", variables, SLEWS[:2], loads, values)})

    groups = (group("negative_unate", first, LOADS[:2]), group("positive_unate", second, second_loads))
    output = liberty_read.Pin("Y", "output", "!(A^B)", None, None, None, None, None, None, None, groups)
    return liberty_read.Cell("made_up", 1.0, {"Y": output}, 1)


@pytest.mark.parametrize("first, second", [(10.0, 20.0), (20.0, 10.0)])
def test_shipped_split_arc_gives_the_slower_group_at_every_entry(first, second):
    timing = drawing.timing_of(split_cell(first, second), "A", "Y", LIBERTY, split=True)
    slow = max(first, second)
    assert timing.timing_sense == "non_unate" and timing.when is None
    assert timing.tables["cell_rise"].values == ((slow * PICO, 2 * slow * PICO), (3 * slow * PICO, slow * PICO))


def test_shipped_split_arc_fails_without_split_or_on_two_indexes():
    with pytest.raises(drawing.CheckError, match="has 2 combinational arcs A-Y without when, not one"):
        drawing.timing_of(split_cell(10.0, 20.0), "A", "Y", LIBERTY)
    with pytest.raises(drawing.CheckError, match="the two senses hold cell_rise on different indexes"):
        drawing.timing_of(split_cell(10.0, 20.0, LOADS[1:3]), "A", "Y", LIBERTY, split=True)
