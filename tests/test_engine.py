"""Tests for the point cache, the ngspice session and the worker pool."""

from functools import partial
import dataclasses
import json
import multiprocessing
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from collections import deque
from pathlib import Path
from types import SimpleNamespace

import pytest

from impedance_audit import cells
from impedance_audit import kit as kit_module
from impedance_audit.liberty.read import read_library
from impedance_audit.spice.cache import (Cache, CacheError, digest, included_files, ngspice_library, osdi_files,
                                         point_key)
from impedance_audit.spice.deck import Edge, edge_point, render_harness
from impedance_audit.spice.pool import ITEM_POINTS, Item, Pool, StageError, take
from impedance_audit.spice.session import (HALVING_LIMIT, STRETCH_LIMIT, Harness, Point, Session, SimulationError,
                                           failure_report)
from impedance_audit.table import lookup_table

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default, a whole picosecond
approx = partial(pytest.approx, abs=0)

REPOSITORY = Path(__file__).resolve().parents[1]
CELL = "sg13g2_buf_8"
NETLIST_LINE = "XN1 X net1 VSS VSS sg13_lv_nmos w=5.92u l=130.00n"

# Slews and loads of the resume run: 3 x 4 points
RESUME_SLEWS = (20e-12, 100e-12, 400e-12)
RESUME_LOADS = (5e-15, 20e-15, 50e-15, 100e-15)

# Seconds the resume test waits for the interrupted run to cache three points
RESUME_TIMEOUT = 120.0


@pytest.fixture(scope="module")
def kit():
    return kit_module.open_kit()


@pytest.fixture(scope="module")
def corner(kit):
    return kit_module.corner(kit, "tt")


@pytest.fixture(scope="module")
def shipped(corner):
    return read_library(corner.liberty, [CELL])


@pytest.fixture(scope="module")
def thresholds(shipped):
    return shipped[0].thresholds


@pytest.fixture(scope="module")
def ngspice():
    return ngspice_library()


@pytest.fixture(scope="module")
def environment():
    return kit_module.simulation_environment()


def buffer_harness(kit, corner, build: Path, environment: dict, ngspice: Path):
    """Prepare the buffer netlist and render its harness as the characteriser does."""
    netlist = cells.prepare_netlist(kit.stdcell_spice, CELL, build / "netlists")
    ports = cells.subckt_ports(netlist.read_text(), CELL)
    return render_harness(CELL, corner, netlist, ports, ["A"], "X", kit, environment, ngspice)


def buffer_edge(slew: float, load: float, rises: bool = True, delay_estimate: float = 150e-12,
                slew_estimate: float = 150e-12) -> Edge:
    return Edge("A", "X", rises, rises, (), slew, load, "net1", delay_estimate, slew_estimate)


def entry_files(folder: Path) -> list[Path]:
    """List finished cache entries, leaving out temporary files."""
    return sorted(path for path in folder.glob("*/*.json") if not path.name.startswith(".tmp-"))


def every_file(folder: Path) -> list[Path]:
    return sorted(path for path in folder.rglob("*") if path.is_file())


# Cache key of the harness


@dataclasses.dataclass
class CopiedKit:
    """A kit whose models, OSDI files and .spiceinit are copies in a test folder."""
    kit: kit_module.Kit
    corner: kit_module.Corner
    netlist: Path
    environment: dict
    ngspice: Path

    def key(self) -> str:
        ports = cells.subckt_ports(self.netlist.read_text(), CELL)
        harness = render_harness(CELL, self.corner, self.netlist, ports, ["A"], "X", self.kit,
                                 self.environment, self.ngspice)
        return harness.key


@pytest.fixture
def copied(tmp_path, kit, ngspice):
    """Copy models, OSDI files and .spiceinit of the kit, and one netlist, into tmp_path."""
    root = tmp_path / kit_module.DEFAULT_KIT
    copy = kit_module.Kit(root)
    shutil.copytree(kit.models_dir, copy.models_dir)
    shutil.copytree(kit.osdi_dir, copy.osdi_dir)
    shutil.copyfile(kit.spiceinit, copy.spiceinit)

    # Point $PDK_ROOT at tmp_path, so the osdi lines of the copied .spiceinit reach the copies
    environment = {"PDK_ROOT": str(tmp_path), "PDK": kit_module.DEFAULT_KIT,
                   "OMP_NUM_THREADS": "1", "OMP_THREAD_LIMIT": "1"}
    netlist = cells.prepare_netlist(kit.stdcell_spice, CELL, tmp_path / "netlists")
    return CopiedKit(copy, kit_module.corner(copy, "tt"), netlist, environment, ngspice)


def replace_once(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, f"{old!r} not found in {path}"
    path.write_text(text.replace(old, new, 1))


def change_model_parameter(copied: CopiedKit) -> None:
    replace_once(copied.kit.models_dir / "sg13g2_moslv_mod.lib", "z1=0.34e-6", "z1=0.35e-6")


def change_spiceinit(copied: CopiedKit) -> None:
    replace_once(copied.kit.spiceinit, "*option tnom=28", "option tnom=28")


def change_osdi(copied: CopiedKit) -> None:
    path = copied.kit.osdi_dir / "psp103.osdi"
    data = bytearray(path.read_bytes())
    data[len(data) // 2] ^= 0x01
    path.write_bytes(bytes(data))


def change_netlist(copied: CopiedKit) -> None:
    replace_once(copied.netlist, "w=5.92u", "w=5.93u")


def change_deck(copied: CopiedKit) -> None:
    copied.corner = dataclasses.replace(copied.corner, temperature=copied.corner.temperature + 1.0)


def change_ngspice(copied: CopiedKit) -> None:
    data = bytearray(copied.ngspice.read_bytes())
    data[-1] ^= 0x01
    copied.ngspice.write_bytes(bytes(data))


def use_ngspice_copy(copied: CopiedKit, folder: Path) -> None:
    folder.mkdir()
    copy = folder / copied.ngspice.name
    shutil.copyfile(copied.ngspice, copy)
    copied.ngspice = copy


def test_harness_reads_only_the_copies(copied, tmp_path):
    ports = cells.subckt_ports(copied.netlist.read_text(), CELL)
    harness = render_harness(CELL, copied.corner, copied.netlist, ports, ["A"], "X", copied.kit,
                             copied.environment, copied.ngspice)
    assert f".lib {copied.kit.corner_models} mos_tt" in harness.deck
    files = included_files(harness.deck, copied.netlist.parent, [copied.kit.models_dir, copied.netlist.parent])
    names = {path.name for path in files}
    assert {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", f"{CELL}.sp"} <= names
    assert all(path.is_relative_to(tmp_path) for path in files)
    osdi = osdi_files(copied.kit.spiceinit, copied.environment)
    assert len(osdi) == 4
    assert all(path.is_relative_to(tmp_path) for path in osdi)


def test_unchanged_rebuild_gives_the_same_key(copied, kit):
    first = copied.key()
    cells.prepare_netlist(kit.stdcell_spice, CELL, copied.netlist.parent)
    assert copied.key() == first


def test_netlist_in_another_folder_gives_the_same_key(copied, kit, tmp_path):
    # A copy of the project elsewhere keys its netlist by content, not by path
    first = copied.key()
    copied.netlist = cells.prepare_netlist(kit.stdcell_spice, CELL, tmp_path / "moved" / "netlists")
    assert copied.key() == first

    # Change the moved netlist and see the key change
    copied.netlist.write_text(copied.netlist.read_text().replace("w=5.92u", "w=5.93u"))
    assert copied.key() != first


def test_ngspice_copy_with_the_same_bytes_gives_the_same_key(copied, tmp_path):
    first = copied.key()
    use_ngspice_copy(copied, tmp_path / "ngspice")
    assert copied.key() == first


@pytest.mark.parametrize("change", [change_model_parameter, change_spiceinit, change_osdi, change_netlist,
                                    change_deck, change_ngspice],
                         ids=["model parameter", "spiceinit", "osdi", "netlist", "deck", "ngspice"])
def test_one_change_changes_the_key(copied, tmp_path, change):
    use_ngspice_copy(copied, tmp_path / "ngspice")
    before = copied.key()
    change(copied)
    assert copied.key() != before


def test_missing_model_file_fails(copied):
    (copied.kit.models_dir / "sg13g2_moslv_parm.lib").unlink()
    with pytest.raises(CacheError, match="sg13g2_moslv_parm.lib"):
        copied.key()


def test_missing_osdi_file_fails(copied):
    (copied.kit.osdi_dir / "psp103_nqs.osdi").unlink()
    with pytest.raises(CacheError, match="OSDI file missing.*psp103_nqs.osdi"):
        copied.key()


def test_spiceinit_without_osdi_fails(copied):
    text = copied.kit.spiceinit.read_text()
    copied.kit.spiceinit.write_text(re.sub(r"^osdi", "*osdi", text, flags=re.MULTILINE))
    with pytest.raises(CacheError, match="no osdi line"):
        copied.key()


def test_unset_variable_in_spiceinit_fails(copied):
    del copied.environment["PDK_ROOT"]
    with pytest.raises(CacheError, match=r"\$PDK_ROOT is not set"):
        copied.key()


def test_point_key_changes_with_any_one_command():
    harness = digest("harness")
    commands = ["alter cload = 1e-15", "save v(a) v(x)", "tran 1e-12 1e-10 0 1e-12",
                "meas tran t_output when v(x)=0.6 rise=1"]
    key = point_key(harness, commands)
    assert point_key(harness, list(commands)) == key
    for position in range(len(commands)):
        changed = list(commands)
        changed[position] += " "
        assert point_key(harness, changed) != key, f"command {position} left the key alone"
    assert point_key(harness, commands[::-1]) != key
    assert point_key(harness, commands[:-1]) != key
    assert point_key(digest("other harness"), commands) != key


# Cache entries


ENTRY = {"cell": CELL, "corner": "tt", "label": "made-up point", "stretch": 0,
         "commands": ["tran 1e-12 1e-10"], "measures": {"t_input": 3.5e-11, "t_output": 8.25e-11}}


def test_put_then_get_round_trip(tmp_path):
    cache = Cache(tmp_path)
    key = digest("round trip")
    assert cache.get(key) is None
    cache.put(key, ENTRY)
    assert cache.get(key) == {"key": key, **ENTRY}
    assert every_file(tmp_path) == [cache.path(key)]


def test_garbled_entry_is_deleted(tmp_path):
    cache = Cache(tmp_path)
    key = digest("garbled")
    cache.put(key, ENTRY)
    text = cache.path(key).read_text()
    cache.path(key).write_text(text[:len(text) // 2])
    assert cache.get(key) is None
    assert not cache.path(key).exists()


def test_entry_with_another_key_is_dropped(tmp_path):
    cache = Cache(tmp_path)
    kept, moved = digest("kept"), digest("moved")
    cache.put(kept, ENTRY)
    cache.path(moved).parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(cache.path(kept), cache.path(moved))
    assert cache.get(moved) is None
    assert not cache.path(moved).exists()
    assert cache.get(kept) == {"key": kept, **ENTRY}


def test_entry_without_measures_is_dropped(tmp_path):
    cache = Cache(tmp_path)
    key = digest("no measures")
    cache.put(key, {name: value for name, value in ENTRY.items() if name != "measures"})
    assert cache.get(key) is None
    assert not cache.path(key).exists()


def test_interrupted_put_leaves_nothing(tmp_path, monkeypatch):
    cache = Cache(tmp_path)
    key = digest("interrupted")

    # Fail the rename, as a crash between writing and renaming would
    def refuse(source, target):
        raise OSError("rename refused by the test")
    monkeypatch.setattr(os, "replace", refuse)
    with pytest.raises(OSError, match="rename refused"):
        cache.put(key, ENTRY)
    monkeypatch.undo()
    assert every_file(tmp_path) == []
    assert cache.get(key) is None


# Garbled netlist through the command


GARBLES = {
    "broken parameter": NETLIST_LINE.replace("l=130.00n", "l="),
    "unbalanced brace": NETLIST_LINE.replace("w=5.92u", "w={5.92u"),
    "undefined value": NETLIST_LINE.replace("l=130.00n", "l=abc"),
}

# What ngspice says of each garble, as the report must quote it
SAYS = {
    "broken parameter": "Parameter L is out of bounds!",
    "unbalanced brace": "Missing }",
    "undefined value": "Undefined parameter [abc]",
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_garbled_netlist_stops_the_run(tmp_path, kit, ngspice, monkeypatch, garble):
    # Link the kit folders and write a netlist with one bad line inside the buffer
    root = tmp_path / kit_module.DEFAULT_KIT
    cell_folder = root / "libs.ref" / "sg13g2_stdcell"
    (cell_folder / "spice").mkdir(parents=True)
    (root / "libs.tech").symlink_to(kit.root / "libs.tech")
    for name in ("lib", "lef"):
        (cell_folder / name).symlink_to(kit.stdcell_dir / name)
    text = kit.stdcell_spice.read_text()
    assert text.count(NETLIST_LINE) == 1
    (cell_folder / "spice" / "sg13g2_stdcell.spice").write_text(text.replace(NETLIST_LINE, GARBLES[garble]))

    # Run the command on a one-cell job
    job = tmp_path / "job.toml"
    job.write_text(f'corner = "tt"\nlibrary = "sg13g2_impedance"\ncells = ["{CELL}"]\n')
    build = tmp_path / "build"
    environment = {**os.environ, "PDK_ROOT": str(tmp_path), "OMP_NUM_THREADS": "1", "OMP_THREAD_LIMIT": "1"}
    result = subprocess.run([sys.executable, "-m", "impedance_audit", "characterise", "--corner", "tt",
                             "--job", str(job), "--build", str(build), "-j", "2"],
                            cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=600)
    final = [line for line in result.stderr.splitlines() if line.startswith("impedance-audit: error:")]
    print(final[-1] if final else result.stderr[-1000:])
    assert result.returncode != 0

    # Key the garbled harness as the command did
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    fake_kit = kit_module.open_kit(root)
    fake_corner = kit_module.corner(fake_kit, "tt")
    harness = buffer_harness(fake_kit, fake_corner, build, kit_module.simulation_environment(), ngspice)

    # Check the message, the retry and the missing Liberty
    named = re.findall(r"deck ([0-9a-f]{12})\b", result.stderr)
    assert named and set(named) == {harness.key[:12]}
    assert len(final) == 1 and f"deck {harness.key[:12]}" in final[0]
    assert re.search(rf"retry 1 of {CELL} in a new worker", result.stderr)

    # Check the report names the garbled line of the netlist and quotes ngspice
    netlist = build / "netlists" / f"{CELL}.sp"
    lines = netlist.read_text().splitlines()
    number = next(number for number, line in enumerate(lines, start=1) if line.startswith(GARBLES[garble] + " "))
    assert f"rejected line {netlist}:{number}: {GARBLES[garble]} " in final[0]
    assert "ngspice's last messages: " in final[0] and SAYS[garble] in final[0].split("ngspice's last messages: ")[1]
    assert list(build.rglob("*.lib")) == []


# Interrupted run


def run_in_own_group(run_root: Path, spiceinit: Path, environment: dict, cache_folder: Path,
                     harness, points: list) -> None:
    """Run points in a new process group, so the test can kill the run and its workers at once."""
    os.setsid()
    pool = Pool(run_root, spiceinit, environment, Cache(cache_folder), jobs=1)
    pool.run([(harness, points)], "interrupted")


def test_interrupted_run_resumes_from_the_cache(tmp_path, kit, corner, thresholds, environment, ngspice):
    harness = buffer_harness(kit, corner, tmp_path, environment, ngspice)
    points = [edge_point(harness, buffer_edge(slew, load), thresholds, corner.vdd)
              for slew in RESUME_SLEWS for load in RESUME_LOADS]
    assert len({point.key for point in points}) == len(points)
    cache_folder = tmp_path / "cache"

    # Start the run and kill it once three points are cached
    context = multiprocessing.get_context("spawn")
    child = context.Process(target=run_in_own_group,
                            args=(tmp_path / "run-1", kit.spiceinit, environment, cache_folder, harness, points))
    child.start()
    try:
        deadline = time.monotonic() + RESUME_TIMEOUT
        while len(entry_files(cache_folder)) < 3:
            assert child.is_alive(), f"interrupted run ended early, exit code {child.exitcode}"
            assert time.monotonic() < deadline, "interrupted run cached fewer than 3 points in time"
            time.sleep(0.005)
        os.killpg(child.pid, signal.SIGKILL)
    finally:
        if child.is_alive():
            os.killpg(child.pid, signal.SIGKILL)
        child.join()
    assert child.exitcode == -signal.SIGKILL

    # Read what the killed run left
    found = {path.stem: json.loads(path.read_text()) for path in entry_files(cache_folder)}
    print(f"killed run left {len(found)} of {len(points)} points")
    assert 3 <= len(found) < len(points)
    assert set(found) <= {point.key for point in points}

    # Run again: finished points from the cache, the rest simulated
    pool = Pool(tmp_path / "run-2", kit.spiceinit, environment, Cache(cache_folder), jobs=1)
    results = pool.run([(harness, points)], "resumed")
    assert pool.cached == len(found)
    assert pool.simulated == len(points) - len(found)
    assert set(results) == {point.key for point in points}
    for key, entry in found.items():
        assert results[key] == entry
    assert len(entry_files(cache_folder)) == len(points)


# Missed crossings


@pytest.fixture(scope="module")
def session_folder(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("session")


@pytest.fixture(scope="module")
def session(session_folder, kit, environment):
    """One ngspice session in the test process; the fixture restores the folder and environment."""
    with pytest.MonkeyPatch.context() as patch:
        for name, value in environment.items():
            patch.setenv(name, value)
        patch.chdir(session_folder)
        folder = kit_module.make_run_folder(kit, session_folder / "run")
        yield Session(folder, environment)


@pytest.fixture(scope="module")
def session_harness(session_folder, kit, corner, environment, ngspice):
    return buffer_harness(kit, corner, session_folder, environment, ngspice)


def never_crossing(point, harness):
    """Measure the output at 2 V, which a 1.2 V output never reaches."""
    measures = tuple((name, "when v(x)=2 rise=1" if name == "t_output" else expression)
                     for name, expression in point.measures)
    rebuilt = dataclasses.replace(point, label=point.label + " at 2 V", measures=measures, key="")
    return dataclasses.replace(rebuilt, key=point_key(harness.key, rebuilt.commands()))


def short_window(harness, shipped, vdd: float):
    """Size the window from a tenth of the shipped delay and transition."""
    slew, load = 20e-12, 50e-15
    timing = next(timing for timing in shipped[1][CELL].pins["X"].timings if timing.when is None)
    delay = lookup_table(timing.tables["cell_rise"], slew, load)
    transition = lookup_table(timing.tables["rise_transition"], slew, load)
    edge = buffer_edge(slew, load, delay_estimate=delay / 10, slew_estimate=transition / 10)
    return edge_point(harness, edge, shipped[0].thresholds, vdd)


def stop_of(command: str) -> float:
    return float(command.split()[2])


def test_short_window_stretches_and_measures(tmp_path, kit, corner, shipped, environment, ngspice):
    harness = buffer_harness(kit, corner, tmp_path, environment, ngspice)
    point = short_window(harness, shipped, corner.vdd)
    cache = Cache(tmp_path / "cache")
    pool = Pool(tmp_path / "run", kit.spiceinit, environment, cache, jobs=1)
    results = pool.run([(harness, [point])], "short window")

    # Check the stretch recorded in the entry and its window
    entry = cache.get(point.key)
    assert entry["measures"] == results[point.key]["measures"]
    assert entry["stretch"] in (1, 2)
    tran = [command for command in entry["commands"] if command.startswith("tran ")]
    assert len(tran) == 1
    assert stop_of(tran[0]) == approx(point.stop * 2 ** entry["stretch"], rel=1e-5)

    # Show the first window ended before the output edge did
    measures = entry["measures"]
    assert point.stop < measures["t_second"] < stop_of(tran[0])
    assert measures["t_input"] < measures["t_output"]
    assert pool.retries == 0


def test_never_crossing_point_fails_after_two_doublings(session, session_harness, corner, thresholds,
                                                         monkeypatch):
    harness = session_harness
    good = edge_point(harness, buffer_edge(20e-12, 5e-15), thresholds, corner.vdd)
    point = never_crossing(good, harness)

    # Record every tran command the session sends
    sent = []
    original = Session.command

    def record(self, line):
        if line.startswith("tran "):
            sent.append(line)
        return original(self, line)
    monkeypatch.setattr(Session, "command", record)

    with pytest.raises(SimulationError, match=f"deck {harness.key[:12]}.*after {STRETCH_LIMIT} doublings"):
        session.measure(harness, point)
    assert STRETCH_LIMIT == 2
    assert [stop_of(line) for line in sent] == approx([point.stop, 2 * point.stop, 4 * point.stop],
                                                             rel=1e-5)

    # Check the session still measures a good point afterwards
    outcome = session.measure(harness, good)
    assert outcome["stretch"] == 0
    assert outcome["measures"]["t_output"] > outcome["measures"]["t_input"]


@pytest.mark.parametrize("divisor, stretch", [(3, 2), (5, None)], ids=["two doublings", "three doublings"])
def test_stretch_limit(session, session_harness, corner, thresholds, divisor, stretch):
    # Time the output edge with a window that is wide enough
    harness = session_harness
    good = edge_point(harness, buffer_edge(20e-12, 50e-15), thresholds, corner.vdd)
    needed = session.measure(harness, good)["measures"]["t_second"]

    # Shrink the window so the last crossing falls after 2 or after 4 stop times
    point = dataclasses.replace(good, label=f"{good.label}, window 1/{divisor}", stop=needed / divisor, key="")
    point = dataclasses.replace(point, key=point_key(harness.key, point.commands()))
    if stretch is None:
        with pytest.raises(SimulationError, match="after 2 doublings"):
            session.measure(harness, point)
    else:
        outcome = session.measure(harness, point)
        assert outcome["stretch"] == stretch
        assert outcome["measures"]["t_second"] == approx(needed, rel=0.02)


def test_never_crossing_point_stops_the_pool_after_one_retry(tmp_path, kit, corner, thresholds, environment,
                                                             ngspice, capsys):
    harness = buffer_harness(kit, corner, tmp_path, environment, ngspice)
    good = edge_point(harness, buffer_edge(20e-12, 5e-15), thresholds, corner.vdd)
    point = never_crossing(good, harness)
    cache = Cache(tmp_path / "cache")
    pool = Pool(tmp_path / "run", kit.spiceinit, environment, cache, jobs=2)
    with pytest.raises(StageError, match=f"failed twice: sg13g2_buf_8 at tt \\(deck {harness.key[:12]}\\).*after 2 doublings"):
        pool.run([(harness, [point])], "never crossing")
    assert pool.retries == 1
    assert "retry 1 of sg13g2_buf_8" in capsys.readouterr().err
    assert cache.get(point.key) is None


def test_retry_takes_finished_points_from_the_cache(tmp_path, kit, corner, thresholds, environment, ngspice):
    # Put a good point before a point that never crosses, in one work item
    harness = buffer_harness(kit, corner, tmp_path, environment, ngspice)
    good = edge_point(harness, buffer_edge(20e-12, 5e-15), thresholds, corner.vdd)
    bad = never_crossing(good, harness)
    cache = Cache(tmp_path / "cache")
    pool = Pool(tmp_path / "run", kit.spiceinit, environment, cache, jobs=1)
    with pytest.raises(StageError, match="failed twice"):
        pool.run([(harness, [good, bad])], "retry from cache")

    # Check the retry read the good point back instead of simulating it again
    assert pool.retries == 1
    assert pool.cached == 1
    assert pool.simulated == 0
    assert cache.get(good.key) is not None


# A crash charges its own item alone


def test_crash_is_charged_to_the_crashed_item_alone(tmp_path, kit, corner, thresholds, environment, ngspice,
                                                    capsys):
    # Two items on the kit's buffer and one on a copy whose NMOS length is empty, which crashes ngspice
    good = buffer_harness(kit, corner, tmp_path / "good", environment, ngspice)
    netlist = cells.prepare_netlist(kit.stdcell_spice, CELL, tmp_path / "bad" / "netlists")
    netlist.write_text(netlist.read_text().replace(NETLIST_LINE, GARBLES["broken parameter"]))
    ports = cells.subckt_ports(netlist.read_text(), CELL)
    bad = render_harness(CELL, corner, netlist, ports, ["A"], "X", kit, environment, ngspice)
    good_points = [edge_point(good, buffer_edge(slew, load), thresholds, corner.vdd)
                   for slew in RESUME_SLEWS[:2] for load in (5e-15, 10e-15, 20e-15, 40e-15, 80e-15, 160e-15, 320e-15)]
    bad_point = edge_point(bad, buffer_edge(20e-12, 5e-15), thresholds, corner.vdd)
    assert len(good_points) == 2 * ITEM_POINTS

    # Run all three items side by side
    cache = Cache(tmp_path / "cache")
    pool = Pool(tmp_path / "run", kit.spiceinit, environment, cache, jobs=3)
    with pytest.raises(StageError) as raised:
        pool.run([(good, good_points[:ITEM_POINTS]), (bad, [bad_point]), (good, good_points[ITEM_POINTS:])],
                 "three items")
    message = str(raised.value)
    print(message)

    # Check the report, the one retry, and that both good items ran once each
    assert f"deck {bad.key[:12]}" in message and "Parameter L is out of bounds!" in message
    assert f"rejected line {netlist}:" in message and "the worker died" in message
    retries = [line for line in capsys.readouterr().err.splitlines() if "retry" in line]
    assert len(retries) == 1 and f"deck {bad.key[:12]}" in retries[0]
    assert pool.retries == 1
    assert pool.cached == 0

    # Let a good item still running at the stop finish into the cache, uncounted, on a slow or busy machine
    assert pool.simulated in (0, ITEM_POINTS, 2 * ITEM_POINTS)
    assert all(cache.get(point.key) is not None for point in good_points)
    assert cache.get(bad_point.key) is None


# Failure reports from a worker's log


DECK = "* harness\n.include /nokit/cell.sp\nvsupply vdd 0 1.2\ncload x 0 1f\n"


def report_of(log_text: str, netlist_text: str, tmp_path: Path) -> str:
    netlist = tmp_path / "cell.sp"
    netlist.write_text(netlist_text)
    return failure_report(log_text, "deck.sp", DECK.replace("/nokit/cell.sp", str(netlist)))


NETLIST = ("* cell\n.subckt cell X A VDD VSS\nXN0 X A VSS VSS sg13_lv_nmos w=1u l=130n ng=1\n"
           "XP0 X A VDD VDD sg13_lv_pmos w=2u l= ng=1\n.ends\n")


def test_report_names_the_malformed_value_of_a_named_parameter(tmp_path):
    log = "# point A-X/rise slew 20 ps\nstdout: Doing analysis at TEMP = 25\nstdout: Parameter L is out of bounds!\n"
    report = report_of(log, NETLIST, tmp_path)
    assert report.startswith("point A-X/rise slew 20 ps; ")
    assert f"rejected line {tmp_path / 'cell.sp'}:4: XP0 X A VDD VDD sg13_lv_pmos w=2u l= ng=1;" in report
    assert report.endswith("ngspice's last messages: Parameter L is out of bounds!")


def test_report_names_a_numbered_line_that_holds_the_named_value(tmp_path):
    log = ("# load deck.sp\nstderr: Netlist line no. 3:\nstderr: Undefined parameter [abc]\n"
           "stderr: Error: ngspice.dll cannot recover and awaits to be reset or detached\n")
    netlist = NETLIST.replace("w=1u", "w=abc").replace("l= ng", "l=130n ng")
    report = report_of(log, netlist, tmp_path)
    assert report.startswith("while loading the harness; ")
    assert f"{tmp_path / 'cell.sp'}:3: XN0 X A VSS VSS sg13_lv_nmos w=abc l=130n ng=1" in report
    assert "deck.sp:3" not in report
    assert "Undefined parameter [abc] | Error: ngspice.dll cannot recover" in report


def test_report_names_a_line_that_ngspice_quotes(tmp_path):
    log = "# load deck.sp\nstderr: Error: Missing } in xp0 x a vdd vdd sg13_lv_pmos w={2u l= ng=1\n"
    netlist = NETLIST.replace("w=2u", "w={2u")
    assert f"cell.sp:4: XP0 X A VDD VDD sg13_lv_pmos w={{2u l= ng=1" in report_of(log, netlist, tmp_path)


def test_report_says_when_no_line_is_named(tmp_path):
    log = "# point A-X/fall slew 20 ps\nstderr: simulation interrupted\n"
    report = report_of(log, NETLIST.replace("l= ng", "l=130n ng"), tmp_path)
    assert "ngspice named no line of the deck or netlist" in report
    assert report.endswith("ngspice's last messages: simulation interrupted")


def test_report_of_an_empty_log(tmp_path):
    report = report_of("", NETLIST, tmp_path)
    assert report == "while loading the harness; ngspice named no line of the deck or netlist; " \
                     "ngspice's last messages: none"


def test_report_of_an_unreadable_netlist(tmp_path):
    report = failure_report("stdout: Parameter L is out of bounds!\n", "deck.sp", DECK)
    assert "ngspice named no line" in report and "Parameter L is out of bounds!" in report


# A worker ends with its parent

PARENT_SCRIPT = """
import multiprocessing, os, sys, time
from concurrent.futures import ProcessPoolExecutor
from impedance_audit.spice.pool import start_worker
if __name__ == "__main__":
    executor = ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn"), initializer=start_worker,
                                   initargs=(sys.argv[1], sys.argv[2], {}, sys.argv[3]))
    print(executor.submit(os.getpid).result(), flush=True)
    time.sleep(600)
"""

# Checks of the orphaned worker, a quarter second apart
ORPHAN_CHECKS = 40


def alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    # Count a zombie as gone; only its parent could reap it
    status = Path(f"/proc/{pid}/stat")
    return status.exists() and status.read_text().split()[2] != "Z"


def test_worker_ends_when_its_parent_is_killed(tmp_path, kit):
    script = tmp_path / "parent.py"
    script.write_text(PARENT_SCRIPT)
    parent = subprocess.Popen([sys.executable, str(script), str(tmp_path / "worker"), str(kit.spiceinit),
                               str(tmp_path / "cache")], stdout=subprocess.PIPE, text=True)
    try:
        worker = int(parent.stdout.readline())
        print(f"parent {parent.pid}, worker {worker}")
        assert alive(worker)
    finally:
        parent.send_signal(signal.SIGKILL)
        parent.wait()

    # Wait for the worker to notice, by count
    for check in range(ORPHAN_CHECKS):
        if not alive(worker):
            print(f"worker gone after {check} checks")
            break
        time.sleep(0.25)
    assert not alive(worker), f"worker {worker} still runs {ORPHAN_CHECKS} checks after its parent was killed"


# Run window and largest step by hand


@pytest.mark.parametrize("slew, delay, transition, bound", [
    (2000e-12, 300e-12, 400e-12, "window"), (20e-12, 300e-12, 200e-12, "ramp"), (2000e-12, 300e-12, 5e-12, "edge")])
def test_run_window_ends_one_estimate_after_the_ramp_and_the_step_is_sized_from_two(
        tmp_path, kit, corner, thresholds, environment, ngspice, slew, delay, transition, bound):
    harness = buffer_harness(kit, corner, tmp_path, environment, ngspice)
    point = edge_point(harness, buffer_edge(slew, 5e-15, delay_estimate=delay, slew_estimate=transition),
                       thresholds, corner.vdd)
    ramp = slew * thresholds.slew_derate / (thresholds.slew_upper_rise - thresholds.slew_lower_rise)

    # Hold the ramp, one estimate of delay and slew, and 20 ps in the run; twice the estimate sizes the step
    estimate = delay + transition
    ramp_end = 20e-12 + ramp
    assert point.stop == pytest.approx(ramp_end + estimate + 20e-12, rel=1e-12)
    limits = {"window": (ramp_end + 2 * estimate + 20e-12) / 200, "ramp": ramp / 10, "edge": transition / 10}
    print(f"slew {slew / 1e-12:g} ps: run {point.stop / 1e-12:.2f} ps, largest step {point.max_step / 1e-12:.4f} ps, "
          f"limits {', '.join(f'{name} {value / 1e-12:.4f} ps' for name, value in limits.items())}")
    assert min(limits, key=limits.get) == bound
    assert point.max_step == pytest.approx(limits[bound], rel=1e-12)
    assert f"tran {point.max_step:.6g} {point.stop:.6g} 0 {point.max_step:.6g}" in point.commands()


# Harness affinity of the lanes


def queued(*keys: str) -> deque:
    return deque(Item(number, SimpleNamespace(key=key), ()) for number, key in enumerate(keys))


@pytest.mark.parametrize("keys, loaded, others, expected", [
    (("a", "b", "a"), "b", set(), 1),
    (("b", "a", "a"), "a", set(), 1),
    (("a", "b"), "c", set(), 0),
    (("a", "b"), None, set(), 0),
    (("a", "b", "c"), "d", {"a"}, 1),
    (("a", "b", "c"), "d", {"b", "a"}, 2),
    (("a", "b"), None, {"a", "b"}, 0),
    (("a", "b"), "b", {"b"}, 1),
], ids=["loaded later in the queue", "loaded second of two", "loaded none queued", "nothing loaded",
        "first free harness", "free harness last", "every harness held", "own harness held by another too"])
def test_a_lane_takes_its_harness_then_a_free_one_then_the_queue_head(keys, loaded, others, expected):
    queue = queued(*keys)
    item = take(queue, loaded, others)
    print(f"queue {keys}, loaded {loaded}, held by others {sorted(others)}: took item {item.number}")
    assert item.number == expected
    assert [left.number for left in queue] == [number for number in range(len(keys)) if number != expected]


def test_lanes_spread_over_harnesses_and_keep_them():
    # Hand out three harnesses of two items each to three lanes that hold nothing, as simulate does
    queue = queued("a", "a", "b", "b", "c", "c")
    loaded = [None, None, None]
    order = []
    while queue:
        for lane in range(3):
            others = {key for number, key in enumerate(loaded) if number != lane}
            item = take(queue, loaded[lane], others)
            loaded[lane] = item.harness.key
            order.append((lane, item.harness.key))
    print(order)
    assert order == [(0, "a"), (1, "b"), (2, "c"), (0, "a"), (1, "b"), (2, "c")]


@pytest.mark.parametrize("reuse_session, processes", [(True, 1), (False, 3)])
def test_a_lane_starts_a_fresh_worker_for_another_harness_where_the_kit_asks(tmp_path, kit, corner, thresholds,
                                                                             environment, ngspice, monkeypatch,
                                                                             reuse_session, processes):
    # Alternate two harnesses of one cell, told apart by their variant, on one lane
    first = buffer_harness(kit, corner, tmp_path, environment, ngspice)
    second = dataclasses.replace(first, key=first.key[::-1], variant="second")
    work = [(harness, [edge_point(harness, buffer_edge(20e-12, load), thresholds, corner.vdd)])
            for harness, load in ((first, 5e-15), (second, 6e-15), (first, 7e-15))]
    pids = []
    original = Pool.record
    monkeypatch.setattr(Pool, "record", lambda self, item, outcome, results: (pids.append(outcome["pid"]),
                                                                              original(self, item, outcome, results)))
    with Pool(tmp_path / "run", kit.spiceinit, environment, Cache(tmp_path / "cache"), jobs=1, persistent=True,
              reuse_session=reuse_session) as pool:
        for number, (harness, points) in enumerate(work):
            pool.run([(harness, points)], f"harness {number}")
    print(f"reuse_session {reuse_session}: worker processes {pids}, run folders {pool.workers}")
    assert len(set(pids)) == processes and pool.workers == 1


# Time steps halved where ngspice stops for too small a step


class StepSession(Session):
    """A session without ngspice whose transient stops for too small a step until the step is small enough."""

    def __init__(self, folder: Path, largest_step: float, error: str = "Timestep too small"):
        self.folder, self.loaded, self.log = folder, "made-up", open(folder / "log", "w")
        self.largest_step, self.error, self.runs = largest_step, error, []

    def command(self, line: str) -> str:
        if line.startswith("tran"):
            step = float(line.split()[4])
            self.runs.append(step)
            if step > self.largest_step:
                raise SimulationError(f"ngspice: {line}: doAnalyses: TRAN:  {self.error}; time = 2e-11")
        return ""

    def measure_line(self, line: str) -> None:
        pass

    def read(self, names: list[str]) -> dict[str, float]:
        return {name: 1e-10 for name in names}


STEP_POINT = Point("made-up point", (), ("v(a)",), 4e-12, 1e-9, 4e-12, (("t_output", "when v(y)=0.6 rise=1"),))
STEP_HARNESS = Harness("made_up", "tt", "* made-up deck", "made-up")


@pytest.mark.parametrize("largest_step, runs, halving", [(4e-12, [4e-12], 0), (2e-12, [4e-12, 2e-12], 1),
                                                         (1e-12, [4e-12, 2e-12, 1e-12], 2)],
                         ids=["no halving", "one halving", "the last halving"])
def test_a_collapsed_step_is_run_again_with_halved_steps(tmp_path, largest_step, runs, halving):
    session = StepSession(tmp_path, largest_step)
    outcome = session.measure(STEP_HARNESS, STEP_POINT)
    print(f"largest step {largest_step}: runs at {session.runs}, outcome {outcome}")
    assert session.runs == runs and outcome["halving"] == halving and outcome["stretch"] == 0
    assert STEP_POINT.commands(0, halving)[1] == f"tran {4e-12 / 2 ** halving:.6g} 1e-09 0 {4e-12 / 2 ** halving:.6g}"


def test_a_step_that_still_collapses_after_the_last_halving_fails(tmp_path):
    session = StepSession(tmp_path, 0.9e-12)
    with pytest.raises(SimulationError, match="Timestep too small"):
        session.measure(STEP_HARNESS, STEP_POINT)
    assert len(session.runs) == HALVING_LIMIT + 1


def test_another_ngspice_error_is_not_run_again(tmp_path):
    session = StepSession(tmp_path, 1e-12, error="singular matrix")
    with pytest.raises(SimulationError, match="singular matrix"):
        session.measure(STEP_HARNESS, STEP_POINT)
    assert session.runs == [4e-12]
