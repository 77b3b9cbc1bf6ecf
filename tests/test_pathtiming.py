"""Timed paths: OpenSTA's path report read strictly, the worst path end picked, and a two-stage path by hand."""

from functools import partial
from pathlib import Path
from types import SimpleNamespace

import pytest

from impedance_audit import pathsim, pathtiming
from impedance_audit.liberty.read import Timing, read_library
from impedance_audit.table import lookup_table

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "timing"
LIBERTY = ROOT / "lib" / "sg13g2_impedance_tt.lib"
PICO = 1e-12
FEMTO = 1e-15

# The hand net between the stages: 20 fF at each end of 2 kohm, and 10 fF on the endpoint
WIRE_END = 20 * FEMTO
WIRE_RESISTANCE = 2000.0
END_LOAD = 10 * FEMTO
SLEW = 100 * PICO

# Share by which each term of the hand calculation and OpenSTA may differ: the inverter's delay, the wire's and the
# NAND's; a factor of 2 in any one term lies outside it
HAND_SHARE = 0.25

REPORT = """== launch rise
Startpoint: launch (input port)
Endpoint: endpoint (output port)
Path Group: unconstrained
Path Type: max

       Slew       Delay        Time   Description
----------------------------------------------------------------------------
               0.000000    0.000000 ^ input external delay
   0.100000    0.000000    0.000000 ^ launch (in)
   0.100000    0.000000    0.000000 ^ stage1/A (sg13g2_inv_1)
   0.131950    0.130520    0.130520 v stage1/Y (sg13g2_inv_1)
   0.131950    0.000000    0.130520 v endpoint (out)
                           0.130520   data arrival time
----------------------------------------------------------------------------
(Path is unconstrained)

== launch fall
Startpoint: launch (input port)
Endpoint: endpoint (output port)
Path Group: unconstrained
Path Type: max

       Slew       Delay        Time   Description
----------------------------------------------------------------------------
               0.000000    0.000000 v input external delay
   0.100000    0.000000    0.000000 v launch (in)
   0.100000    0.000000    0.000000 v stage1/A (sg13g2_inv_1)
   0.176080    0.155240    0.155240 ^ stage1/Y (sg13g2_inv_1)
   0.176080    0.000000    0.155240 ^ endpoint (out)
                           0.155240   data arrival time
----------------------------------------------------------------------------
(Path is unconstrained)

== end
"""


def test_path_report_is_read_with_every_edge():
    found = pathtiming.read_report(REPORT, "hand report")
    rows = found["rise"]
    assert [row.pin for row in rows] == ["launch", "stage1/A", "stage1/Y", "endpoint"]
    assert rows[2].edge == "fall" and rows[2].arrival == approx(130.52 * PICO, rel=1e-9)
    assert found["fall"][2].edge == "rise" and found["fall"][2].slew == approx(176.08 * PICO, rel=1e-9)


@pytest.mark.parametrize("text, reason", [
    (REPORT.replace("   0.131950    0.130520    0.130520 v stage1/Y", "   0.131950    0.130520    oops v stage1/Y"),
     "unread line"),
    (REPORT.split("== launch fall")[0] + "== end\n", "did not report both launch edges"),
    (REPORT.replace("^ launch (in)", "v launch (in)", 1).replace("^ input external", "v input external", 1),
     "starts with a fall launch"),
    (REPORT.replace("endpoint (out)", "stage9/Y (sg13g2_inv_1)"), "does not run from launch to endpoint"),
])
def test_garbled_path_report_fails(text, reason):
    with pytest.raises(pathtiming.PathTimingError, match=reason):
        pathtiming.read_report(text, "hand report")


def timed(name: str, end_errors: dict[str, float]) -> pathtiming.Timed:
    """A two-stage timing whose sources miss ngspice's 100 ps end by the given percent."""
    reference = (pathsim.StageTiming("stage1", "sg13g2_inv_1", "fall", 50 * PICO, 30 * PICO),
                 pathsim.StageTiming("stage2", "sg13g2_nand2_1", "rise", 100 * PICO, 40 * PICO))
    sources = {source: (50 * PICO, (100 + end_errors.get(source, 0.0)) * PICO) for source in pathtiming.SOURCES}
    return pathtiming.Timed(name, "rise", SLEW, reference, sources)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["worse last", "worse first"])
def test_worst_path_end_is_picked_in_either_order(order):
    items = [timed("mild", {"OpenSTA from the Liberty": 4.0, "OpenSTA from the SDF": -9.0}),
             timed("worse", {"OpenSTA from the Liberty": -10.5, "OpenSTA from the SDF": 2.0})]
    figures = pathtiming.figures_of([items[position] for position in order])
    print(f"\n{figures}")
    assert figures["liberty_worst_end_error_pct"] == approx(10.5, rel=1e-9)
    assert figures["liberty_worst_end_ratio"] == approx(1.05, rel=1e-9)
    assert figures["sdf_worst_end_ratio"] == approx(0.9, rel=1e-9)


@pytest.mark.parametrize("error, passes", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_path_end_just_inside_and_past_ten_percent(error, passes):
    figures = pathtiming.figures_of([timed("path", {"OpenSTA from the SDF": error})])
    assert (figures["sdf_worst_end_ratio"] <= 1) is passes


def test_report_missing_a_stage_output_fails():
    rows = pathtiming.read_report(REPORT, "hand report")["rise"]
    path = type("HandPath", (), {"stages": [type("Stage", (), {"output_node": "stage1:Y"})(),
                                            type("Stage", (), {"output_node": "stage2:Y"})()]})()
    with pytest.raises(pathtiming.PathTimingError, match="passes no stage2/Y"):
        pathtiming.stage_arrivals(rows, path, "hand")


def test_two_stage_path_by_hand_against_opensta(tmp_path):
    found = pathtiming.run_sta("two_stage", CASES / "two_stage.v", LIBERTY, SLEW, tmp_path,
                               spef=CASES / "two_stage.spef")
    _, cells = read_library(LIBERTY, ["sg13g2_inv_1", "sg13g2_nand2_1"])
    inverter, nand = cells["sg13g2_inv_1"], cells["sg13g2_nand2_1"]
    for launch, first, second in (("rise", "fall", "rise"), ("fall", "rise", "fall")):
        # Lump the whole net on the inverter, then add the wire's Elmore delay to the NAND's pin
        pin = getattr(nand.pins["A"], f"{first}_capacitance")
        lumped = 2 * WIRE_END + pin
        timing = inverter.pins["Y"].timings[0]
        delay = lookup_table(timing.tables[f"cell_{first}"], SLEW, lumped)
        slew = lookup_table(timing.tables[f"{first}_transition"], SLEW, lumped)
        elmore = WIRE_RESISTANCE * (WIRE_END + pin)
        arc = next(item for item in nand.pins["Y"].timings if item.related_pin == "A" and item.when is None)
        following = lookup_table(arc.tables[f"cell_{second}"], slew, END_LOAD)
        rows = {row.pin: row.arrival for row in found[launch]}
        measured = (rows["stage1/Y"], rows["stage2/A"] - rows["stage1/Y"], rows["stage2/Y"] - rows["stage2/A"])
        print(f"launch {launch}: hand inverter {delay / PICO:.2f}, wire {elmore / PICO:.2f}, NAND "
              f"{following / PICO:.2f} ps; OpenSTA " + ", ".join(f"{value / PICO:.2f}" for value in measured) + " ps")
        for hand, sta in zip((delay, elmore, following), measured):
            assert abs(hand - sta) <= HAND_SHARE * sta


def test_timing_at_another_corner_is_refused(tmp_path):
    # The ngspice runs are tt's, so OpenSTA with the ss library must not be set against them
    project = SimpleNamespace(corner_name="ss", build=tmp_path)
    with pytest.raises(pathtiming.PathTimingError, match="run at tt only"):
        pathtiming.command_timing(project)


# Arc of a stage where the library leaves the arc without when out


def stage_cell(*conditions) -> SimpleNamespace:
    timings = tuple(Timing("A", "positive_unate" if when == "B" else "negative_unate", "combinational", when, None,
                           {"cell_rise": when}) for when in conditions)
    return SimpleNamespace(name="sg13g2_xnor2_1", pins={"Y": SimpleNamespace(timings=timings)})


@pytest.mark.parametrize("level, when", [(1, "B"), (0, "!B")])
def test_a_stage_takes_the_when_arc_of_its_held_levels_in_either_order(level, when):
    stage = SimpleNamespace(input_pin="A", output_pin="Y", levels=(("B", level),))
    for conditions in (("B", "!B"), ("!B", "B")):
        timing = pathsim.stage_timing(stage_cell(*conditions), stage, "made-up path")
        assert timing.when == when


def test_a_stage_prefers_the_arc_without_when_and_refuses_none():
    stage = SimpleNamespace(input_pin="A", output_pin="Y", levels=(("B", 1),))
    assert pathsim.stage_timing(stage_cell("B", None, "!B"), stage, "made-up path").when is None
    with pytest.raises(pathsim.PathSimError, match="not one"):
        pathsim.stage_timing(stage_cell("!B"), stage, "made-up path")
    with pytest.raises(pathtiming.PathTimingError, match="not one"):
        pathtiming.timing_of(stage_cell(), SimpleNamespace(instance="u1", input_pin="A", output_pin="Y",
                                                             levels=(("B", 1),)))
