"""Kit records, corner records and run folders."""

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    """A kit is unknown, or a kit file is missing or does not hold what the tool needs."""


@dataclass(frozen=True)
class CornerRow:
    """One corner of a kit record: model section, supply, temperature and shipped Liberty."""

    name: str
    section: str
    vdd: float
    temperature: float
    liberty: str


@dataclass(frozen=True)
class KitRecord:
    """What the engine needs to know of one kit; every path is relative to the kit's folder.

    platform names the flow's platform folder, whose setRC.tcl gives the wire RC of routing_layers, the second,
    third and fourth metal. reuse_session says whether one ngspice session may load harness after harness, and
    signoff names the configuration signoff/SIGNOFF.toml of the kit's plain library.
    """

    name: str
    stdcell_library: str
    cell_prefix: str
    netlist: str
    lef: str
    model_library: str
    model_folder: str
    init_file: str
    osdi: bool
    corners: tuple[CornerRow, ...]
    supplies: tuple[tuple[str, str], ...]
    transistor_model: str
    channel_vector: str
    platform: str
    routing_layers: tuple[str, ...]
    reuse_session: bool
    signoff: str

    @property
    def supply_nodes(self) -> dict[str, str]:
        """Map each supply port of a cell to the harness node that feeds it."""
        return dict(self.supplies)

    @property
    def rails(self) -> tuple[str, str]:
        """The primary power and ground ports."""
        power = next(port for port, node in self.supplies if node == "vdd")
        ground = next(port for port, node in self.supplies if node == "vss")
        return power, ground

    @property
    def transistor_pattern(self) -> re.Pattern:
        return re.compile(self.transistor_model, re.IGNORECASE)

    def function_of(self, cell: str) -> str:
        """The cell's name without the library prefix, which pairs it with the other kits' cell."""
        if not cell.startswith(self.cell_prefix):
            raise KitError(f"cell {cell} is not of {self.stdcell_library}: its name lacks {self.cell_prefix}")
        return cell[len(self.cell_prefix):]


IHP_SG13G2 = KitRecord(
    name="ihp-sg13g2",
    stdcell_library="sg13g2_stdcell",
    cell_prefix="sg13g2_",
    netlist="libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    lef="libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    model_library="libs.tech/ngspice/models/cornerMOSlv.lib",
    model_folder="libs.tech/ngspice/models",
    init_file="libs.tech/ngspice/.spiceinit",
    osdi=True,
    corners=(
        CornerRow("tt", "mos_tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C.lib"),
        CornerRow("ss", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C.lib"),
        CornerRow("ff", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    ),
    supplies=(("VDD", "vdd"), ("VSS", "vss")),
    transistor_model=r"sg13_(lv|hv)_[np]mos",
    # Name the PSP current as ngspice does, by the OSDI device N<model> inside the kit's model subcircuit
    channel_vector="@n.xcell.{instance}.n{model}[ids]",
    platform="ihp-sg13g2",
    routing_layers=("Metal2", "Metal3", "Metal4"),
    reuse_session=True,
    signoff="sg13g2",
)

SKY130A = KitRecord(
    name="sky130A",
    stdcell_library="sky130_fd_sc_hd",
    cell_prefix="sky130_fd_sc_hd__",
    netlist="libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    lef="libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    model_library="libs.tech/combined/sky130.lib.spice",
    model_folder="libs.tech/combined",
    init_file="libs.tech/ngspice/spinit",
    osdi=False,
    corners=(
        CornerRow("tt", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
        CornerRow("ss", "ss", 1.60, 100.0, "sky130_fd_sc_hd__ss_100C_1v60.lib"),
        CornerRow("ff", "ff", 1.95, -40.0, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
    ),
    supplies=(("VPWR", "vdd"), ("VPB", "vdd"), ("VGND", "vss"), ("VNB", "vss")),
    transistor_model=r"sky130_fd_pr__[np]fet_\w+",
    # Name the BSIM4 current by the M device that the model subcircuit holds under the model's name
    channel_vector="@m.xcell.{instance}.m{model}[id]",
    platform="sky130hd",
    routing_layers=("met2", "met3", "met4"),
    # Start a fresh ngspice for each harness: a second load of the combined library in one session takes twice
    # as long as the first, and each further load longer still
    reuse_session=False,
    signoff="sky130hd",
)

KITS = {record.name: record for record in (IHP_SG13G2, SKY130A)}

# Kit of a job that names none
DEFAULT_KIT = IHP_SG13G2.name


def kit_record(name: str) -> KitRecord:
    """Look a kit record up by its folder name under PDK_ROOT."""
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known: {', '.join(KITS)}")
    return KITS[name]


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float
    liberty: Path
    model_library: Path


@dataclass(frozen=True)
class Kit:
    root: Path
    record: KitRecord = IHP_SG13G2

    @property
    def name(self) -> str:
        return self.record.name

    @property
    def ngspice_dir(self) -> Path:
        return self.root / "libs.tech" / "ngspice"

    @property
    def models_dir(self) -> Path:
        return self.root / self.record.model_folder

    @property
    def osdi_dir(self) -> Path:
        return self.ngspice_dir / "osdi"

    @property
    def spiceinit(self) -> Path:
        return self.root / self.record.init_file

    @property
    def stdcell_dir(self) -> Path:
        return self.root / "libs.ref" / self.record.stdcell_library

    @property
    def stdcell_spice(self) -> Path:
        return self.root / self.record.netlist

    @property
    def lef(self) -> Path:
        return self.root / self.record.lef

    @property
    def corner_models(self) -> Path:
        return self.root / self.record.model_library

    def liberty(self, file_name: str) -> Path:
        return self.stdcell_dir / "lib" / file_name

    def require(self, path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the kits")
    return Path(value)


def open_kit(root: Path | None = None, name: str = DEFAULT_KIT) -> Kit:
    """Find the named kit and check the files every stage reads."""
    record = kit_record(name)
    kit = Kit((root or pdk_root() / record.name).resolve(), record)
    if not kit.root.is_dir():
        raise KitError(f"kit folder missing: {kit.root}")
    for path in (kit.spiceinit, kit.stdcell_spice, kit.corner_models):
        kit.require(path)
    return kit


def library_sections(path: Path) -> list[str]:
    """List the .LIB sections of a model library."""
    text = path.read_text(errors="replace")
    return re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, flags=re.IGNORECASE | re.MULTILINE)


def corners(kit: Kit) -> dict[str, Corner]:
    """Build corner records, each checked against the kit's model library."""
    sections = set(library_sections(kit.corner_models))
    records = {}
    for row in kit.record.corners:
        if row.section not in sections:
            raise KitError(f"{kit.corner_models}: section {row.section} for corner {row.name} not found")
        records[row.name] = Corner(row.name, row.section, row.vdd, row.temperature,
                                   kit.liberty(row.liberty), kit.corner_models)
    return records


def corner(kit: Kit, name: str) -> Corner:
    records = corners(kit)
    if name not in records:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(records)}")
    return records[name]


def simulation_environment(kit: Kit | KitRecord | None = None) -> dict[str, str]:
    """Return the variables every ngspice process needs."""
    root = pdk_root()
    record = kit.record if isinstance(kit, Kit) else kit or IHP_SG13G2
    return {
        "PDK_ROOT": str(root),
        "PDK": record.name,
        "OMP_NUM_THREADS": "1",
        "OMP_THREAD_LIMIT": "1",
    }


def make_run_folder(kit: Kit, folder: Path) -> Path:
    """Create a run folder holding a copy of the kit's init file as .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    return folder
