"""Ceff accuracy check against ngspice with the pi load from AC moments and with the whole network."""

import json
import time
from pathlib import Path

from ..liberty import read as liberty_read
from ..spice.cache import digest
from .ceffreport import femto, pico, report, write_points
from .direct import direct_runs, output_currents, reference_pis
from . import testnets
from .drawing import CheckError, arcs_of, draw_points, named_cell, read_net_lengths, read_records
from .judge import percent, summarise
from .peerreport import command_peer
from .playback import play_drivers
from .predict import predict_all
from .sdfnets import check_designs, design_of, net_arcs, sdf_draws
from .spef import driver_of

def command_ceff(project, nets_folder: Path | None = None, verilog_folder: Path | None = None) -> None:
    """Draw the points, predict them, run them in ngspice, set OpenSTA beside them, write and read back the SDF
    of each test-net design, print the figures and write the reports.

    The test nets and their Verilog are the kit's committed ones unless the folders are given.
    """
    started = time.monotonic()
    print("stage ceff: start", flush=True)
    command = f"impedance-audit ceff{project.job_flag} --corner {project.corner_name}{project.sample_flags}"
    cells = project.selected
    record = project.kit.record
    nets_folder = nets_folder or testnets.spef_folder(record)
    verilog_folder = verilog_folder or testnets.verilog_folder(record)

    # Read records, Liberty files and nets
    records = read_records(project.records, cells)
    run = digest(*(json.dumps(record, sort_keys=True) for record in records))[:16]
    if not project.liberty.is_file():
        raise CheckError(f"{project.liberty} missing: write the Liberty first")
    header, own = liberty_read.read_library(project.liberty, cells)
    _, shipped = liberty_read.read_library(project.corner.liberty, cells)
    nets = read_net_lengths(nets_folder)
    arcs = arcs_of(records, own, shipped, project.liberty, project.corner.liberty)
    draws = draw_points(arcs, nets, project.liberty, named_cell(record))
    print(f"ceff: kit {record.name}, nets of {nets_folder}", flush=True)
    print(f"ceff: {len(arcs)} arcs and edges, {len(nets)} nets, {len(draws)} points "
          f"({sum(draw.named for draw in draws)} of the named case), characterisation run {run}", flush=True)

    # Add the driver arc of each test-net design whose driver is built, both edges at one slew, for its SDF
    listing = verilog_folder / "arcs.tcl"
    listed = net_arcs(listing)
    drawn = {(arc.cell, arc.related_pin, arc.output_pin) for arc in arcs}
    driven = {}
    for name, item in nets.items():
        cell = driver_of(item[0]).cell
        if cell not in cells:
            continue
        if name in listed and (cell, *listed[name]) not in drawn:
            print(f"ceff: {name}: the own Liberty leaves the driver arc {cell} {'-'.join(listed[name])} without when "
                  f"out, so its design gets no SDF", flush=True)
            continue
        driven[name] = item
    pairs = sdf_draws(arcs, driven, project.liberty, listed, listing)
    annotated = [draw for _, rise, fall in pairs for draw in (rise, fall)]

    # Sweep each arc's output current in ngspice, and predict every point
    thresholds = header.thresholds
    currents = output_currents(project, thresholds, draws + annotated)
    predictions = predict_all(draws + annotated, currents, thresholds, project.corner.vdd, project.liberty,
                              project.jobs)
    predictions, sdf_predictions = predictions[:len(draws)], predictions[len(draws):]

    # Reduce each network from its AC moments, then run every point with that pi and whole
    references = reference_pis(project, draws)
    outcomes = direct_runs(project, thresholds, draws, predictions, references)

    # Play both driver models back in ngspice into the pi of the AC moments
    played = play_drivers(outcomes, currents[:len(draws)], thresholds, project.corner.vdd,
                          project.build / "run" / f"ceff_playback_{project.corner_name}", project.jobs)

    # Print each point, then the figures
    for outcome in outcomes:
        print(f"ceff: {outcome.draw.label}: Ceff {femto(outcome.predicted.ceff)} fF, delay "
              f"{pico(outcome.predicted.delay)} ps against {pico(outcome.loaded.delay)} ps with the pi "
              f"(ratio {outcome.delay_ratio:.2f}) and {pico(outcome.network.delay)} ps whole", flush=True)
    summary = summarise(outcomes)
    path = project.build / "reports" / f"ceff_{project.corner_name}{project.suffix}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(outcomes, summary, project.corner, run, command) + "\n".join(played.lines) + "\n")
    table = project.build / "ceff" / f"ceff_{project.corner_name}{project.suffix}.csv"
    write_points(outcomes, table, run)
    print(f"ceff: worst delay {summary.worst_delay.draw.label}, "
          f"{percent(summary.worst_delay.predicted.delay, summary.worst_delay.loaded.delay):+.2f} % against the pi",
          flush=True)
    print(f"ceff: wrote {path} and {table}", flush=True)

    # Set OpenSTA's delay calculation beside every point
    peer_figures = command_peer(project, outcomes, thresholds, run, command)

    # Write and read back the SDF of each test-net design
    designs = [design_of(name, sdf_predictions[2 * number], sdf_predictions[2 * number + 1], rise.arc)
               for number, (name, rise, _) in enumerate(pairs)]
    folder = project.build / "sdf" / f"{project.corner_name}{project.suffix}"
    sdf_figures = check_designs(designs, project.liberty, folder, verilog_folder)

    # Print the figures for the bench
    for name, value in {**summary.figures, **played.figures, **peer_figures, **sdf_figures}.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)
    print(f"stage ceff: {time.monotonic() - started:.1f} s", flush=True)
