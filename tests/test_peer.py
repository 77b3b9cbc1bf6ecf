"""OpenSTA's report_dcalc as a peer of the Ceff check: real nets in one batched run, and every way it must fail."""

import dataclasses
import itertools
import os
import re
import shutil
import subprocess
import time
from functools import partial
from pathlib import Path

import pytest

from impedance_audit import cells as cell_logic
from impedance_audit.interconnect import drawing, peer, testnets
from impedance_audit.interconnect.drawing import scaled
from impedance_audit.interconnect.spef import Net, driver_of, read_spef
from impedance_audit.liberty import read as liberty_read

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "sg13g2_impedance_tt.lib"
NETS = ROOT / "tests" / "cases" / "nets"
VERILOG = ROOT / "sta" / "nets"

PICO = 1e-12
FEMTO = 1e-15

# Named case of the check, and OpenSTA's default calculator there with the committed Liberty
NAMED_SLEW = 154.4 * PICO
NAMED_CEFF = 230.3 * FEMTO
NAMED_DELAY = 1107.5 * PICO
NAMED_PERCENT = 1.0

# Scale and input slew of the large batch, each with every net, every input of its driver and both edges
BATCH_DRAWS = ((0.25, 40 * PICO), (0.5, 150 * PICO), (0.5, 400 * PICO), (1.0, 40 * PICO), (1.0, 400 * PICO),
               (2.0, 150 * PICO), (3.0, 1000 * PICO))

# Seconds that OpenSTA is given for the single-net run of the second route
RUN_LIMIT = 300


def net(name: str, factor: float = 1.0) -> Net:
    spef = read_spef(NETS / f"{name}.spef")
    return spef.nets[0] if factor == 1.0 else scaled(spef.nets[0], factor)


def cells() -> dict:
    """The cells of the test nets in the committed Liberty, read once."""
    return testnets.own_cells(str(LIBERTY), LIBERTY.stat().st_mtime_ns)


def related_pins(cell: str) -> list[str]:
    """Inputs with a combinational arc to the output."""
    return sorted({timing.related_pin for pin in cells()[cell].pins.values() for timing in pin.timings
                   if timing.timing_type == cell_logic.COMBINATIONAL})


def side_state(cell: str, related: str) -> tuple[tuple[tuple[str, int], ...], bool]:
    """The first levels of the other inputs, in counting order, under which the output follows related, and
    whether the output then rises with it. A three-state output must be enabled under them."""
    pins = cells()[cell].pins
    inputs = sorted(name for name, pin in pins.items() if pin.direction == "input")
    output = next(pin for pin in pins.values() if pin.direction == "output")
    function = cell_logic.parse_function(output.function)
    enable = cell_logic.parse_function(output.three_state) if output.three_state else None
    others = [name for name in inputs if name != related]
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        if enable is not None and enable.evaluate({**levels, related: 0}):
            continue
        low = function.evaluate({**levels, related: 0})
        high = function.evaluate({**levels, related: 1})
        if low != high:
            return tuple(levels.items()), bool(high)
    raise AssertionError(f"{cell}: no side state lets {related} switch the output")


def point(name: str, related: str, output_edge: str, slew: float, factor: float = 1.0) -> peer.PeerPoint:
    loaded = net(name, factor)
    driver = driver_of(loaded)
    levels, follows = side_state(driver.cell, related)
    input_edge = output_edge if follows else ("fall" if output_edge == "rise" else "rise")
    return peer.PeerPoint(loaded, driver.cell, related, driver.node.partition(":")[2], output_edge, input_edge, slew,
                          levels)


def named_point() -> peer.PeerPoint:
    return peer.PeerPoint(net("m2_line_2mm"), "sg13g2_nor3_2", "A", "Y", "rise",
                          peer.input_edge("negative_unate", "rise"), NAMED_SLEW, (("B", 0), ("C", 0)))


def small_batch() -> list[peer.PeerPoint]:
    """The named case, the xnor2's non-unate arc into the single pi with B held at 1, the 8-sink tree unscaled
    and the tree halved."""
    return [named_point(), point("pi_single", "A", "fall", 80 * PICO), point("tree_8sinks", "A", "rise", 100 * PICO),
            point("tree_8sinks", "A", "fall", 63 * PICO, 0.5)]


# Point of the small batch that the second route runs again, the unscaled tree
SECOND_ROUTE = 2


@pytest.fixture(scope="module")
def batch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("peer_small")
    points = small_batch()
    print(f"peer test: running {len(points)} points with {', '.join(peer.CALCULATORS)}", flush=True)
    return points, folder, peer.run_peer(points, LIBERTY, folder)


def layouts_of(points: list[peer.PeerPoint]) -> list[peer.Layout]:
    return [peer.layout_of(number, item, cells()) for number, item in enumerate(points)]


def describe(figures: peer.PeerFigures) -> str:
    ceff = "none" if figures.ceff is None else f"{figures.ceff / FEMTO:.3f} fF"
    return (f"delay {figures.delay / PICO:.3f} ps, slew {figures.slew / PICO:.3f} ps, Ceff {ceff}, graph delay "
            f"{figures.graph_delay / PICO:.3f} ps, pin slew {figures.pin_slew / PICO:.3f} ps")


def test_named_case_matches_the_known_default_figures(batch):
    _, _, results = batch
    default, arnoldi = results["default"][0], results["arnoldi"][0]
    print(f"m2_line_2mm, sg13g2_nor3_2 A-Y rise at 154.4 ps: default {describe(default)}; "
          f"arnoldi {describe(arnoldi)}")
    assert default.ceff == pytest.approx(NAMED_CEFF, rel=NAMED_PERCENT / 100, abs=0)
    assert default.delay == pytest.approx(NAMED_DELAY, rel=NAMED_PERCENT / 100, abs=0)

    # Check the default calculator hands timing the delay it prints
    assert default.graph_delay == approx(default.delay)
    assert arnoldi.ceff is None


def test_every_point_has_figures_for_both_calculators(batch):
    points, _, results = batch
    assert sorted(results) == sorted(peer.CALCULATORS)
    for calculator, figures in results.items():
        assert len(figures) == len(points)
        for item, found in zip(points, figures):
            print(f"{calculator}: {item.label}: {describe(found)}; {len(found.sinks)} sinks, first wire "
                  f"{found.sinks[0].delay / PICO:.3f} ps, slew {found.sinks[0].slew / PICO:.3f} ps")
            assert found.calculator == calculator
            assert found.delay > 0 and found.slew > 0 and found.graph_delay > 0 and found.pin_slew > 0
            assert [sink.node for sink in found.sinks] == [c.node for c in item.net.connections
                                                           if c != driver_of(item.net)]
            assert all(sink.delay >= 0 and sink.slew > 0 for sink in found.sinks)
            assert (found.ceff is None) == (calculator == "arnoldi")


def single_net_run(folder: Path, item: peer.PeerPoint, calculator: str) -> str:
    """A plain report_dcalc of one net in its own design, as sta/read_nets.tcl runs it, with a path report
    through each sink."""
    name = item.net.name
    sinks = [c.node.replace(":", "/") for c in item.net.connections if c != driver_of(item.net)]
    through = f"-{item.output_edge}_through"
    lines = [f"read_liberty {LIBERTY}", f"read_verilog {VERILOG / name}.v", f"link_design {name}",
             f"read_spef {NETS / name}.spef"]
    if calculator != "default":
        lines.append(f"set_delay_calculator {calculator}")
    lines.append(f"set_input_transition {item.slew / 1e-9:.9g} [get_ports driver_{item.related_pin}]")
    lines += [f"set_case_analysis {level} [get_ports driver_{pin}]" for pin, level in item.levels]
    lines.append(f"report_dcalc -from driver/{item.related_pin} -to driver/{item.output_pin} -digits {peer.DIGITS}")
    lines.append('puts "== paths"')
    lines += [f"report_checks -unconstrained {through} {sink} -fields {{input_pins slew}} -digits {peer.DIGITS}"
              for sink in sinks]
    script = folder / f"single_{calculator}.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run([shutil.which("sta"), "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                            capture_output=True, text=True, timeout=RUN_LIMIT)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not peer.COMPLAINT.search(output), output[-3000:]
    return result.stdout


def path_figures(text: str, pin: str, edge: str) -> tuple[float, float]:
    """Slew and delay of one pin's lines of the path reports in ns, on which every path through it must agree."""
    mark = "\\^" if edge == "rise" else "v"
    found = set(re.findall(rf"^\s+(\S+)\s+(\S+)\s+\S+ {mark} {re.escape(pin)} \(", text, re.MULTILINE))
    assert len(found) == 1, f"path lines for {pin} give {len(found)} figures, not one: {sorted(found)}"
    [(slew, delay)] = found
    return float(slew), float(delay)


@pytest.mark.parametrize("calculator", peer.CALCULATORS)
def test_batching_changes_nothing(tmp_path, batch, calculator):
    points, _, results = batch
    item = points[SECOND_ROUTE]
    batched = results[calculator][SECOND_ROUTE]
    text = single_net_run(tmp_path, item, calculator)
    print(f"second route, {calculator}: {item.label}: batched {describe(batched)}", flush=True)

    # Read the plain report_dcalc with the peer's own reader
    dcalc, paths = text.split("== paths\n")
    [block] = peer.read_blocks(dcalc.splitlines(), "single-net run")
    [arc] = [arc for arc in block.arcs if (arc.from_edge, arc.to_edge) == ("^", "^")]
    assert arc.delay * 1e-9 == approx(batched.delay)
    assert arc.slew * 1e-9 == approx(batched.slew)
    assert (None if arc.ceff is None else arc.ceff * 1e-12) == approx(batched.ceff)

    # Check the path report gives the batch's graph figures at the driver and at each sink
    slew, delay = path_figures(paths, f"driver/{item.output_pin}", item.output_edge)
    assert (slew * 1e-9, delay * 1e-9) == approx((batched.pin_slew, batched.graph_delay))
    for sink in batched.sinks:
        slew, delay = path_figures(paths, sink.node.replace(":", "/"), item.output_edge)
        print(f"  {sink.node}: single run wire {delay * 1e3:.3f} ps, slew {slew * 1e3:.3f} ps; batched "
              f"{sink.delay / PICO:.3f} ps, {sink.slew / PICO:.3f} ps")
        assert (slew * 1e-9, delay * 1e-9) == approx((sink.slew, sink.delay))


def log_of(batch, calculator: str = "default") -> str:
    _, folder, _ = batch
    return (folder / f"dcalc_{calculator}.log").read_text()


def test_real_log_reads_again(batch):
    points, _, results = batch
    print("reading the default run's log again", flush=True)
    assert peer.read_report(log_of(batch), layouts_of(points), "default") == results["default"]


def without_section(text: str, marker: str) -> str:
    lines = text.splitlines()
    start = lines.index(f"== {marker}")
    end = next(number for number in range(start + 1, len(lines)) if lines[number].startswith("== "))
    return "\n".join(lines[:start] + lines[end:]) + "\n"


@pytest.mark.parametrize("marker", ["point 1 driver A Y fall", "point 2 sink p2_sink5 C1 rise", "units"])
def test_missing_section_fails(batch, marker):
    points, _, _ = batch
    print(f"dropping section '{marker}'", flush=True)
    with pytest.raises(peer.PeerError, match=f"no section '{re.escape(marker)}'"):
        peer.read_report(without_section(log_of(batch), marker), layouts_of(points), "default")


def test_truncated_run_fails(batch):
    points, _, _ = batch
    text = log_of(batch)
    cut = text[:text.index("== points reported")]
    with pytest.raises(peer.PeerError, match="run ended early"):
        peer.read_report(cut, layouts_of(points), "default")


def changed(text: str, pattern: str, replacement: str) -> tuple[str, str]:
    """The text with the first line matching pattern replaced, and the new line."""
    lines = text.splitlines()
    number = next(number for number, line in enumerate(lines) if re.search(pattern, line))
    lines[number] = re.sub(pattern, replacement, lines[number])
    return "\n".join(lines) + "\n", lines[number]


@pytest.mark.parametrize("pattern, replacement", [
    (r"^Delay = (\S+)$", r"Delay = \1 ns"),
    (r"^(\S+) \| ", r"\1 : "),
    (r"^Table value = ", "Table valu = "),
    (r"^Arc type: combinational$", "Arc type: combinational extra"),
    (r"^wire delay = ", "wire dela = "),
    (r"^pin slew = (\S+)$", r"pin slew = \1x"),
    (r"^\.{45}$", "." * 44),
    (r"^ time 1ns$", " time 1 ns"),
], ids=["delay", "table-row", "table-value", "arc-type", "wire", "pin-slew", "arc-end", "unit"])
def test_garbled_line_fails(batch, pattern, replacement):
    points, _, _ = batch
    text, line = changed(log_of(batch), pattern, replacement)
    print(f"garbling a line into {line!r}", flush=True)
    with pytest.raises(peer.PeerError, match=re.escape(repr(line)) + "|" + re.escape(line)):
        peer.read_report(text, layouts_of(points), "default")


@pytest.mark.parametrize("pattern", [r"^Delay = ", r"^Slew = ", r"^pin slew = ", r"^slew = "],
                         ids=["delay", "slew", "pin-slew", "sink-slew"])
def test_missing_figure_fails(batch, pattern):
    points, _, _ = batch
    lines = log_of(batch).splitlines()
    number = next(number for number, line in enumerate(lines) if re.search(pattern, line))
    print(f"dropping line {lines[number]!r}", flush=True)
    text = "\n".join(lines[:number] + lines[number + 1:]) + "\n"
    with pytest.raises(peer.PeerError, match="without a|no pin slew|no slew"):
        peer.read_report(text, layouts_of(points), "default")


def test_a_second_figure_fails(batch):
    points, _, _ = batch
    text, _ = changed(log_of(batch), r"^(Delay = \S+)$", r"\1\n\1")
    with pytest.raises(peer.PeerError, match="a second Delay line"):
        peer.read_report(text, layouts_of(points), "default")


def test_unknown_calculator_fails(tmp_path):
    print("asking OpenSTA for a calculator it does not have", flush=True)
    with pytest.raises(peer.PeerError, match="delay calculator no_such_calculator not found"):
        peer.run_peer([named_point()], LIBERTY, tmp_path, calculators=("no_such_calculator",))


def test_calculator_name_that_is_no_word_fails(tmp_path):
    with pytest.raises(peer.PeerError, match="no plain word"):
        peer.run_peer([named_point()], LIBERTY, tmp_path, calculators=("arnoldi; exit",))


def test_missing_sta_fails(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    print("running with sta missing from PATH", flush=True)
    with pytest.raises(peer.PeerError, match=r"sta \(OpenSTA\) is not on PATH"):
        peer.run_peer([named_point()], LIBERTY, tmp_path / "run")


def stand_in(folder: Path, output: str, status: int) -> str:
    """A PATH whose sta prints the given output and exits with the given status."""
    folder.mkdir()
    (folder / "output.txt").write_text(output)
    script = folder / "sta"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'output.txt'}'\nexit {status}\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin"


@pytest.mark.parametrize("line, status, message", [
    ("Warning 1140: dcalc_peer.v line 3, something odd.", 0, "said: Warning 1140"),
    ("Error: 1570 No network has been linked.", 0, "said: Error: 1570"),
    ("", 1, "exited with status 1"),
], ids=["warning", "error", "status"])
def test_complaint_or_status_fails(tmp_path, monkeypatch, batch, line, status, message):
    points, _, _ = batch
    output = log_of(batch)
    if line:
        output = output.replace("== point 1 ", f"{line}\n== point 1 ", 1)
    monkeypatch.setenv("PATH", stand_in(tmp_path / "bin", output, status))
    print(f"a stand-in sta replays the real log with {line or f'status {status}'}", flush=True)
    with pytest.raises(peer.PeerError, match=re.escape(message)):
        peer.run_peer(points, LIBERTY, tmp_path / "run", calculators=("default",))


def test_replayed_log_passes(tmp_path, monkeypatch, batch):
    points, _, results = batch
    monkeypatch.setenv("PATH", stand_in(tmp_path / "bin", log_of(batch), 0))
    assert peer.run_peer(points, LIBERTY, tmp_path / "run", calculators=("default",)) == \
        {"default": results["default"]}


@pytest.mark.parametrize("change, message", [
    (dict(levels=(("B", 0),)), "are not the inputs"),
    (dict(levels=(("B", 0), ("C", 2))), "not one 0 or 1 a pin"),
    (dict(levels=(("A", 0), ("B", 0), ("C", 0))), "are not the inputs"),
    (dict(output_pin="X"), "not X of sg13g2_nor3_2"),
    (dict(cell="sg13g2_buf_8"), "not Y of sg13g2_buf_8"),
    (dict(output_edge="up"), "must be rise or fall"),
    (dict(slew=0.0), "is not positive"),
], ids=["side-pin-missing", "bad-level", "related-held", "output-pin", "cell", "edge", "slew"])
def test_unusable_point_fails(tmp_path, change, message):
    item = named_point()
    fields = {name: getattr(item, name) for name in item.__dataclass_fields__}
    print(f"a point with {change}", flush=True)
    with pytest.raises(peer.PeerError, match=re.escape(message)):
        peer.run_peer([peer.PeerPoint(**{**fields, **change})], LIBERTY, tmp_path)


def test_wrong_time_unit_fails(batch):
    points, _, _ = batch
    with pytest.raises(peer.PeerError, match="the slews were written in 1e-12 s"):
        peer.read_report(log_of(batch), layouts_of(points), "default", PICO)


def named_draw(sense: str | None = None, factor: float = 1.0) -> drawing.Draw:
    """The named case as the check draws it, its side state held at every index point."""
    cell = cells()["sg13g2_nor3_2"]
    [timing] = [item for item in cell.pins["Y"].timings if item.related_pin == "A" and item.when is None]
    if sense:
        timing = dataclasses.replace(timing, timing_sense=sense)
    table = timing.tables["cell_rise"]
    slews = drawing.axis_of(table, liberty_read.TRANSITION_VARIABLES)
    loads = drawing.axis_of(table, liberty_read.CAPACITANCE_VARIABLES)
    grid = tuple(tuple((("B", 0), ("C", 0)) for _ in loads) for _ in slews)
    arc = drawing.Arc("sg13g2_nor3_2", "A", "Y", "rise", timing, timing, grid,
                      cell_logic.parse_function(cell.pins["Y"].function), (slews[0], slews[-1]), (1e3, 1e3), 0.0,
                      ("A", "B", "C"))
    return drawing.Draw(arc, net("m2_line_2mm"), NAMED_SLEW, 300 * FEMTO, factor, named=factor == 1.0)


def test_point_of_a_draw():
    print("building the peer point of the named draw, unscaled and halved", flush=True)
    assert peer.point_of(named_draw()) == named_point()
    halved = peer.point_of(named_draw(factor=0.5))
    assert halved.net.total == approx(net("m2_line_2mm").total * 0.5)
    assert halved.net.resistors[0][2] == approx(net("m2_line_2mm").resistors[0][2] * 0.5)


def test_point_of_a_draw_against_its_sense_fails():
    with pytest.raises(peer.PeerError, match="gives input edge fall against the positive_unate arc"):
        peer.point_of(named_draw("positive_unate"))


def test_input_edge_follows_the_sense():
    assert peer.input_edge("negative_unate", "rise") == "fall"
    assert peer.input_edge("negative_unate", "fall") == "rise"
    assert peer.input_edge("positive_unate", "rise") == "rise"
    assert peer.input_edge("positive_unate", "fall") == "fall"
    with pytest.raises(peer.PeerError, match="side state"):
        peer.input_edge("non_unate", "rise")


def test_batch_of_every_net(tmp_path):
    """Every net with every related pin of its driver and both edges, at seven scales and slews, in one run."""
    points = []
    for path in sorted(NETS.glob("*.spef")):
        loaded = net(path.stem)
        for related, edge, (factor, slew) in itertools.product(related_pins(driver_of(loaded).cell),
                                                               ("rise", "fall"), BATCH_DRAWS):
            points.append(point(path.stem, related, edge, slew, factor))
    print(f"batch: {len(points)} points from {len(list(NETS.glob('*.spef')))} nets", flush=True)
    started = time.monotonic()
    results = peer.run_peer(points, LIBERTY, tmp_path)
    elapsed = time.monotonic() - started
    print(f"batch: {len(points)} points, both calculators, in {elapsed:.1f} s", flush=True)
    for calculator, figures in results.items():
        assert len(figures) == len(points)
        assert all(found.delay > 0 and found.pin_slew > 0 for found in figures)


@pytest.mark.parametrize("condition, levels, holds", [("B", {"B": 1}, True), ("!B", {"B": 1}, False),
                                                       ("(A0 * !A1 * !S1)", {"A0": 1, "A1": 0, "S1": 0}, True),
                                                       ("(A0 * !A1 * !S1)", {"A0": 1, "A1": 1, "S1": 0}, False)])
def test_a_when_is_read_at_the_points_levels(condition, levels, holds):
    assert peer.condition_holds(condition, levels, "made-up section") is holds


@pytest.mark.parametrize("condition", ["B *", "C"], ids=["garbled", "pin without a level"])
def test_a_when_that_cannot_be_read_fails(condition):
    with pytest.raises(peer.PeerError, match="cannot be read"):
        peer.condition_holds(condition, {"B": 1}, "made-up section")
