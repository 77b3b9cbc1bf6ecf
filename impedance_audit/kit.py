"""Kit paths, corner records and run folders for IHP sg13g2."""

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

# Corner table: cornerMOSlv section, supply, temperature, shipped Liberty
CORNER_TABLE = (
    ("tt", "mos_tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    ("ss", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("ff", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
)


class KitError(RuntimeError):
    """A kit file is missing or does not hold what the tool needs."""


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

    @property
    def ngspice_dir(self) -> Path:
        return self.root / "libs.tech" / "ngspice"

    @property
    def models_dir(self) -> Path:
        return self.ngspice_dir / "models"

    @property
    def osdi_dir(self) -> Path:
        return self.ngspice_dir / "osdi"

    @property
    def spiceinit(self) -> Path:
        return self.ngspice_dir / ".spiceinit"

    @property
    def stdcell_dir(self) -> Path:
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def stdcell_spice(self) -> Path:
        return self.stdcell_dir / "spice" / "sg13g2_stdcell.spice"

    @property
    def corner_models(self) -> Path:
        return self.models_dir / "cornerMOSlv.lib"

    def liberty(self, file_name: str) -> Path:
        return self.stdcell_dir / "lib" / file_name

    def require(self, path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(value)


def open_kit(root: Path | None = None) -> Kit:
    """Find the kit and check the files every stage reads."""
    kit = Kit((root or pdk_root() / KIT_NAME).resolve())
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
    """Build corner records, each checked against cornerMOSlv."""
    sections = set(library_sections(kit.corner_models))
    records = {}
    for name, section, vdd, temperature, liberty_name in CORNER_TABLE:
        if section not in sections:
            raise KitError(f"{kit.corner_models}: section {section} for corner {name} not found")
        records[name] = Corner(name, section, vdd, temperature,
                               kit.liberty(liberty_name), kit.corner_models)
    return records


def corner(kit: Kit, name: str) -> Corner:
    records = corners(kit)
    if name not in records:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(records)}")
    return records[name]


def simulation_environment() -> dict[str, str]:
    """Return the variables every ngspice process needs."""
    root = pdk_root()
    return {
        "PDK_ROOT": str(root),
        "PDK": KIT_NAME,
        "OMP_NUM_THREADS": "1",
        "OMP_THREAD_LIMIT": "1",
    }


def make_run_folder(kit: Kit, folder: Path) -> Path:
    """Create a run folder holding a copy of the kit's .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    return folder
