"""Arcs that a job lists as left out: the entry's checks, the table miss by hand and the probe of each arc."""

import math
from types import SimpleNamespace

import pytest

from impedance_audit import cli
from impedance_audit.characterise import (CharacterisationError, Characteriser, left_out_problem, table_miss,
                                          worse_miss)

CELLS = ["sg13g2_ebufn_4", "sg13g2_inv_1"]
CORNERS = ["tt", "ss", "ff"]
PICO, FEMTO = 1e-12, 1e-15


def entry(**changes) -> dict:
    listed = {"corner": "ff", "netlist": "plain", "cell": "sg13g2_ebufn_4", "related_pin": "TE_B",
              "timing_type": "three_state_enable", "output_edge": "rise", "slew": 100 * PICO, "load": 15 * FEMTO}
    listed.update(changes)
    return listed


def test_a_job_entry_loads_and_the_shipped_jobs_list_none(tmp_path):
    job = tmp_path / "job.toml"
    listed = entry()
    job.write_text('corner = "tt"\nlibrary = "made_up"\ncells = ["sg13g2_ebufn_4"]\n\n[[left_out]]\n' +
                   "".join(f"{key} = {value!r}\n".replace("'", '"') for key, value in listed.items()))
    print(job.read_text())
    assert cli.load_job(job)["left_out"] == [listed]

    # Check the default job, whose misses between index points the characteriser finds itself
    assert not cli.load_job(None).get("left_out")


@pytest.mark.parametrize("changes, removed, message", [
    ({}, "load", "key 'load' missing"),
    ({"slew": "1263 ps"}, None, "slew = '1263 ps' is not a number"),
    ({"slew": math.nan}, None, "slew = nan is not a number"),
    ({"netlist": "layout"}, None, "netlist 'layout' is neither plain nor extracted"),
    ({"output_edge": "up"}, None, "output_edge 'up' is neither rise nor fall"),
    ({"cell": "sg13g2_nor3_2"}, None, "cell sg13g2_nor3_2 is not in the job"),
    ({"load": 0.0}, None, "slew and load must be positive"),
    ({"colour": "red"}, None, "unknown keys colour"),
    ({"corner": "xx"}, None, "corner 'xx' is not one of tt, ss, ff"),
], ids=["missing key", "text for a number", "not a number", "unknown netlist", "unknown edge",
        "cell not in the job", "zero load", "unknown key", "unknown corner"])
def test_a_garbled_entry_is_refused(changes, removed, message):
    listed = entry(**changes)
    if removed:
        del listed[removed]
    assert left_out_problem(listed, CELLS, CORNERS) == message
    assert left_out_problem(entry(), CELLS, CORNERS) is None


def test_the_job_loader_refuses_a_garbled_entry(tmp_path):
    job = tmp_path / "job.toml"
    job.write_text('corner = "tt"\nlibrary = "made_up"\ncells = ["sg13g2_inv_1"]\n\n[[left_out]]\ncorner = "ff"\n')
    with pytest.raises(cli.JobError, match="left_out entry 1: key 'netlist' missing"):
        cli.load_job(job)


class MadeUpGrid:
    """A 2 by 2 table whose corners all differ, and one simulated point off its index."""

    def __init__(self, delay: float, transition: float, cell: str = "sg13g2_ebufn_4"):
        self.cell, self.name, self.output_rises, self.left_out = cell, f"{cell}/TE_B-Z/rise", True, None
        self.group = SimpleNamespace(related_pin="TE_B", timing_type="three_state_enable")
        self.slews, self.loads = [10 * PICO, 110 * PICO], [5 * FEMTO, 25 * FEMTO]
        self.values = {"delay": [[20 * PICO, 60 * PICO], [40 * PICO, 100 * PICO]],
                       "transition": [[10 * PICO, 50 * PICO], [30 * PICO, 70 * PICO]]}
        self.point = {"delay": delay, "transition": transition}
        self.active = [SimpleNamespace(levels=(("A", 1),))]
        self.measured = {(self.active[0].levels, 100 * PICO, 15 * FEMTO): self.point}

    def table(self, quantity: str, states=None) -> list[list[float]]:
        return self.values[quantity]

    def worst(self, slew: float, load: float, states=None):
        assert (slew, load) == (100 * PICO, 15 * FEMTO)
        return self.active[0], self.point


# Read the tables by hand at 100 ps, 0.9 of the slew interval, and 15 fF, half the load interval:
# 0.1 * 0.5 * (20 + 60) + 0.9 * 0.5 * (40 + 100) = 67 ps of delay, 0.1 * 0.5 * (10 + 50) + 0.9 * 0.5 * (30 + 70)
# = 48 ps of transition
DELAY_TABLE, TRANSITION_TABLE = 67 * PICO, 48 * PICO


def test_table_miss_by_hand_off_the_grid_in_both_axes():
    miss = table_miss(MadeUpGrid(60 * PICO, 48 * PICO), 100 * PICO, 15 * FEMTO)
    print(miss)
    assert miss["quantity"] == "delay"
    assert miss["table"] == pytest.approx(DELAY_TABLE, rel=1e-12)
    assert miss["error_percent"] == pytest.approx(7 / 60 * 100, rel=1e-9)
    assert miss["ratio"] == pytest.approx(7 / 3, rel=1e-9)


@pytest.mark.parametrize("delay, transition, quantity", [(64 * PICO, 43 * PICO, "transition"),
                                                         (58 * PICO, 46 * PICO, "delay")])
def test_the_larger_miss_is_named_in_either_order(delay, transition, quantity):
    assert table_miss(MadeUpGrid(delay, transition), 100 * PICO, 15 * FEMTO)["quantity"] == quantity


@pytest.mark.parametrize("simulated, past", [(63.8 * PICO, True), (63.9 * PICO, False), (4.9 * PICO, None)],
                         ids=["just past 5 %", "just inside 5 %", "2 ps floor"])
def test_the_bound_just_past_and_inside(simulated, past):
    # 67 ps against 63.8 ps misses by 3.2 ps, past 5 % of 63.8 ps (3.19 ps); against 63.9 ps by 3.1 ps, inside
    miss = table_miss(MadeUpGrid(simulated, TRANSITION_TABLE), 100 * PICO, 15 * FEMTO)
    allowed = max(0.05 * simulated, 2 * PICO)
    assert miss["ratio"] == pytest.approx((DELAY_TABLE - simulated) / allowed, rel=1e-9)
    if past is not None:
        assert (miss["ratio"] > 1) is past


def probed(grid: MadeUpGrid, entries: list[dict]) -> Characteriser:
    """A characteriser that holds one made-up grid and whose simulation is already done."""
    characteriser = Characteriser(None)
    characteriser.setups, characteriser.grids, characteriser.probes = {grid.cell: None}, [grid], entries
    characteriser.measure = lambda requests, stage_name: None
    return characteriser


def test_a_listed_arc_that_misses_is_left_out():
    grid = MadeUpGrid(50 * PICO, TRANSITION_TABLE)
    probed(grid, [entry()]).probe_listed()
    assert grid.left_out["table"] == pytest.approx(DELAY_TABLE, rel=1e-12) and grid.left_out["ratio"] > 1


def test_a_listed_arc_that_holds_fails():
    with pytest.raises(CharacterisationError, match="the table holds where the job leaves the arc out"):
        probed(MadeUpGrid(DELAY_TABLE, TRANSITION_TABLE), [entry()]).probe_listed()


def test_an_entry_that_matches_no_arc_fails():
    with pytest.raises(CharacterisationError, match="which 0 arcs of the cell match"):
        probed(MadeUpGrid(50 * PICO, TRANSITION_TABLE), [entry(output_edge="fall")]).probe_listed()


def test_an_entry_of_a_cell_not_built_is_passed_over():
    grid = MadeUpGrid(50 * PICO, TRANSITION_TABLE)
    probed(grid, [entry(cell="sg13g2_inv_1")]).probe_listed()
    assert grid.left_out is None


@pytest.mark.parametrize("first, second", [(1.2, 1.6), (1.6, 1.2)])
def test_the_worse_miss_is_kept_in_either_order(first, second):
    assert worse_miss(worse_miss(None, {"ratio": first}), {"ratio": second})["ratio"] == 1.6


# Kit and samples of a job


@pytest.mark.parametrize("name", ["default.toml", "sky130hd.toml"])
def test_the_shipped_jobs_load_with_their_samples(name):
    job = cli.load_job(cli.JOBS / name)
    print(name, job.get("kit", "default kit"), job["samples"])
    assert job["samples"]["tt"] and set(job["samples"]["tt"]) <= set(job["cells"])


@pytest.mark.parametrize("text, message", [
    ('kit = "nokit"\n', "unknown kit 'nokit'"),
    ('[samples]\nxx = ["sg13g2_inv_1"]\n', "sample of corner 'xx', which ihp-sg13g2 does not have"),
    ('[samples]\ntt = ["sg13g2_nor3_2"]\n', "sample of tt must name cells of the job"),
    ('[samples]\ntt = []\n', "sample of tt must name cells of the job"),
], ids=["unknown kit", "unknown corner", "cell not in the job", "empty sample"])
def test_the_job_loader_refuses_a_wrong_kit_or_sample(tmp_path, text, message):
    job = tmp_path / "job.toml"
    job.write_text('corner = "tt"\nlibrary = "made_up"\ncells = ["sg13g2_inv_1"]\n' + text)
    with pytest.raises(cli.JobError, match=message):
        cli.load_job(job)
