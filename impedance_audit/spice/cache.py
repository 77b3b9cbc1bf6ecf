"""Point cache keyed by everything that decides a simulation result."""

import ctypes
import ctypes.util
import hashlib
import json
import os
import re
import tempfile
from pathlib import Path

# Match .include FILE and .lib FILE SECTION, but not a section header .lib SECTION
INCLUDE_PATTERN = re.compile(r"^[ \t]*\.(?:include|inc)[ \t]+(\S+)|^[ \t]*\.lib[ \t]+(\S+)[ \t]+\S+",
                             re.IGNORECASE | re.MULTILINE)
OSDI_PATTERN = re.compile(r"^\s*osdi\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class CacheError(RuntimeError):
    """A file that decides a result cannot be read."""


def digest(*parts: bytes | str) -> str:
    hasher = hashlib.sha256()
    for part in parts:
        data = part.encode() if isinstance(part, str) else part
        hasher.update(len(data).to_bytes(8, "little"))
        hasher.update(data)
    return hasher.hexdigest()


def expand_variables(text: str, environment: dict[str, str]) -> str:
    """Replace $NAME and ${NAME} as the shell and ngspice do."""
    def replace(match):
        name = match.group(1) or match.group(2)
        if name not in environment:
            raise CacheError(f"variable ${name} is not set, needed for {text}")
        return environment[name]
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", replace, text)


def resolve(name: str, base: Path, search: list[Path]) -> Path:
    """Find an included file as ngspice does: beside the includer, then the source path."""
    name = name.strip("'\"")
    candidate = Path(name)
    if candidate.is_absolute():
        if candidate.is_file():
            return candidate
        raise CacheError(f"included file missing: {candidate}")
    for folder in [base, *search]:
        if (folder / candidate).is_file():
            return folder / candidate
    raise CacheError(f"included file {name} not found beside {base} or in {', '.join(map(str, search))}")


def included_files(deck_text: str, base: Path, search: list[Path]) -> list[Path]:
    """Follow .include and .lib through every model file, each file once."""
    found: list[Path] = []
    queue = [(deck_text, base)]
    while queue:
        text, folder = queue.pop(0)
        for match in INCLUDE_PATTERN.finditer(text):
            path = resolve(match.group(1) or match.group(2), folder, search)
            if path in found:
                continue
            found.append(path)
            queue.append((path.read_text(errors="replace"), path.parent))
    return found


def osdi_files(spiceinit: Path, environment: dict[str, str], required: bool = True) -> list[Path]:
    """List the OSDI binaries that .spiceinit loads; required fails a file that loads none."""
    paths = []
    for match in OSDI_PATTERN.finditer(spiceinit.read_text()):
        path = Path(expand_variables(match.group(1).strip("'\""), environment))
        if not path.is_file():
            raise CacheError(f"{spiceinit}: OSDI file missing: {path}")
        paths.append(path)
    if required and not paths:
        raise CacheError(f"{spiceinit}: no osdi line, so the PSP models would not load")
    return paths


def ngspice_library() -> Path:
    """Find the libngspice that InSpice loads, by loading it."""
    name = ctypes.util.find_library("ngspice")
    if not name:
        raise CacheError("libngspice not found")
    ctypes.CDLL(name)
    for line in Path("/proc/self/maps").read_text().splitlines():
        if "libngspice" in line:
            return Path(line.split()[-1])
    raise CacheError(f"{name} loaded but its file is not in /proc/self/maps")


def file_digest(path: Path) -> str:
    try:
        return digest(str(path.name), path.read_bytes())
    except OSError as error:
        raise CacheError(f"cannot read {path}: {error}") from error


def harness_key(deck_text: str, deck_folder: Path, search: list[Path], spiceinit: Path,
                environment: dict[str, str], ngspice: Path, moved: Path | None = None, osdi: bool = True) -> str:
    """Key the static part of a harness: deck, netlist, models, OSDI, .spiceinit, ngspice.

    moved names a folder whose path the deck text holds but the key leaves out, so that a copy of the
    project in another place finds the same entries; the content of every file in it is keyed all the same.
    osdi says that the kit's models need OSDI binaries, so an init file that loads none fails.
    """
    parts = [deck_text.replace(str(moved), "") if moved else deck_text]
    for path in included_files(deck_text, deck_folder, search):
        parts.append(file_digest(path))
    for path in osdi_files(spiceinit, environment, osdi):
        parts.append(file_digest(path))
    parts.append(file_digest(spiceinit))
    parts.append(file_digest(ngspice))
    return digest(*parts)


def point_key(harness: str, commands: list[str]) -> str:
    return digest(harness, "\n".join(commands))


class Cache:
    """One JSON file a point, written atomically."""

    def __init__(self, folder: Path):
        self.folder = folder

    def path(self, key: str) -> Path:
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key: str) -> dict | None:
        path = self.path(key)
        try:
            entry = json.loads(path.read_text())
        except FileNotFoundError:
            return None
        except (OSError, ValueError):
            # Drop an entry that does not parse, so the point is simulated again
            path.unlink(missing_ok=True)
            return None
        if not isinstance(entry, dict) or entry.get("key") != key or "measures" not in entry:
            path.unlink(missing_ok=True)
            return None
        return entry

    def put(self, key: str, entry: dict) -> None:
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        entry = {"key": key, **entry}
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".tmp-", suffix=".json")
        try:
            with os.fdopen(handle, "w") as stream:
                json.dump(entry, stream, sort_keys=True)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
