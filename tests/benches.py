"""A kit's cell on the netlist of one committed library, with its harnesses and a pool to run points."""

from dataclasses import dataclass
from pathlib import Path

from impedance_audit import extract
from impedance_audit import kit as kit_module
from impedance_audit.characterise import EXTRACTED, CellSetup, Context, grids_of
from impedance_audit.liberty.read import Header, read_library
from impedance_audit.spice.cache import Cache, ngspice_library
from impedance_audit.spice.pool import Pool


@dataclass
class Bench:
    """One cell at one corner on one netlist: the kit, the shipped header and cell, and the cell's harnesses."""
    kit: object
    corner: object
    header: Header
    shipped: dict
    environment: dict
    folder: Path
    setup: CellSetup

    def run(self, work: list, label: str) -> dict:
        """Simulate (harness, points) items on two workers, cached in the bench's folder."""
        with Pool(self.folder / "run", self.kit.spiceinit, self.environment, Cache(self.folder / "cache"), 2) as pool:
            return pool.run(work, label)


def bench_of(folder: Path, kit_name: str, corner_name: str, netlist: str, cell: str) -> Bench:
    """Open the kit and corner, extract the cell for an extracted library, and build the cell's harnesses."""
    kit = kit_module.open_kit(name=kit_name)
    corner = kit_module.corner(kit, corner_name)
    header, shipped = read_library(corner.liberty, [cell])
    environment = kit_module.simulation_environment(kit)
    netlists = extract.extract_cells(kit, [cell], folder, environment) if netlist == EXTRACTED else None
    setup = grids_of(Context(kit, corner, header, shipped, None, folder, environment, ngspice_library(), netlists),
                     cell)
    return Bench(kit, corner, header, shipped, environment, folder, setup)
