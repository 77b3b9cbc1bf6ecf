"""SDF of the test-net designs from the project's own figures, read back through OpenSTA."""

import re
from pathlib import Path

from . import testnets
from .drawing import Arc, CheckError, Draw, draw_unseen, generator_of, wire_capacitance
from .predict import Prediction
from .sdf import (ReadBackError, SdfCell, SdfDesign, SdfError, SdfInterconnect, SdfIopath, compare, read_back,
                  write_sdf)
from .spef import Net, driver_of

# Each test net's Verilog netlist of the default kit and its driver arc, as impedance-audit nets writes them
VERILOG = testnets.verilog_folder(testnets.DEFAULT_RECORD)
NET_ARCS = VERILOG / "arcs.tcl"
ARC_ENTRY = re.compile(r"^\s*\{(\S+) (\S+) (\S+)\}\s*$")

# Time unit of every written SDF file
TIMESCALE = "1ps"


def net_arcs(path: Path = NET_ARCS) -> dict[str, tuple[str, str]]:
    """The driver's input and output pin of each test net."""
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from error
    found = {}
    for line in text.splitlines():
        match = ARC_ENTRY.match(line)
        if match:
            found[match.group(1)] = (match.group(2), match.group(3))
    if not found:
        raise CheckError(f"{path} lists no net arc")
    return found


def sdf_draws(arcs: list[Arc], nets: dict[str, tuple[Net, float]], own_path: Path,
              listed: dict[str, tuple[str, str]], listing: Path = NET_ARCS) -> list[tuple[str, Draw, Draw]]:
    """For each test net, its driver arc rising and falling into the unscaled net at one drawn input slew that
    both edges' indexes hold; listing names the file that listed the arcs."""
    draws = []
    for name, (net, length) in sorted(nets.items()):
        if name not in listed:
            raise CheckError(f"{listing} gives no driver arc of {name}")
        related, output = listed[name]
        cell = driver_of(net).cell
        edges = {arc.output_edge: arc for arc in arcs
                 if (arc.cell, arc.related_pin, arc.output_pin) == (cell, related, output)}
        if set(edges) != {"rise", "fall"}:
            raise CheckError(f"{name}: the records hold {sorted(edges)} of {cell} {related}-{output}, not both edges")

        # Draw one slew inside both indexes
        rise, fall = edges["rise"], edges["fall"]
        slew = draw_unseen(generator_of("sdf", name), rise.slews, fall.slews[0])
        if slew > fall.slews[-1]:
            raise CheckError(f"{name}: the drawn slew {slew * 1e12:.4g} ps lies past the falling index")
        pair = []
        for arc in (rise, fall):
            pins = sum(testnets.sink_capacitance(net, arc.output_edge, own_path).values())
            load = wire_capacitance(net) + pins + arc.output_capacitance
            pair.append(Draw(arc, net, slew, load, 1.0, length=length))
        draws.append((name, pair[0], pair[1]))
    return draws


def design_of(name: str, rise: Prediction, fall: Prediction, arc: Arc) -> SdfDesign:
    """The driver's IOPATH from the Ceff lookup and each sink's INTERCONNECT from the whole-tree solution,
    the wire's delay being the sink's crossing less the near node's."""
    if rise.sinks != fall.sinks:
        raise CheckError(f"{name}: the edges time sinks {rise.sinks} and {fall.sinks}")
    iopath = SdfIopath(arc.related_pin, arc.output_pin, rise.delay, fall.delay)
    wires = []
    for sink, rising, falling in zip(rise.sinks, rise.sink_delays, fall.sink_delays):
        wires.append(SdfInterconnect(f"driver/{arc.output_pin}", sink.replace(":", "/"), rising - rise.tree_delay,
                                     falling - fall.tree_delay))
    return SdfDesign(name, TIMESCALE, [SdfCell(arc.cell, "driver", [iopath])], wires)


def check_designs(designs: list[SdfDesign], liberty: Path, folder: Path, verilog: Path = VERILOG) -> dict[str, float]:
    """Write each design's SDF, read it back in OpenSTA against its netlist in the verilog folder and hold every
    arc, edge by edge, to the written delay; any difference, warning or unread line fails."""
    folder.mkdir(parents=True, exist_ok=True)
    arcs = 0
    for design in designs:
        path = folder / f"{design.design}.sdf"
        try:
            write_sdf(design, path)
            annotated = read_back(path, verilog / f"{design.design}.v", liberty, design.design)
        except (SdfError, ReadBackError) as error:
            raise CheckError(f"SDF of {design.design}: {error}") from error
        problems = compare(design, annotated)
        if problems:
            raise CheckError(f"SDF of {design.design} read back by OpenSTA: " + "; ".join(problems))
        written = [(iopath.rise, iopath.fall) for cell in design.cells for iopath in cell.iopaths]
        written += [(wire.rise, wire.fall) for wire in design.interconnects]
        arcs += len(written)
        print(f"sdf: {path}: {len(written)} arcs written and read back edge by edge", flush=True)
    return {"sdf_designs": len(designs), "sdf_arcs_read_back": arcs}
