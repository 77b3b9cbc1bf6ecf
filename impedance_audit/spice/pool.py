"""Worker pool: one process a core, one run folder a worker, results cached point by point."""

import multiprocessing
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

from .cache import Cache
from .session import Harness, Point, Session, SimulationError, peak_memory_bytes

# Points a work item carries
ITEM_POINTS = 7

# Retries a work item may take in a new worker
RETRY_LIMIT = 1

SESSION: Session | None = None
CACHE: Cache | None = None


class StageError(RuntimeError):
    """A stage could not finish; the message names the deck and the point."""


@dataclass(frozen=True)
class Item:
    number: int
    harness: Harness
    points: tuple[Point, ...]


def start_worker(run_root: str, spiceinit: str, environment: dict, cache_folder: str) -> None:
    """Give this worker its run folder and its ngspice session."""
    global SESSION, CACHE
    CACHE = Cache(Path(cache_folder).resolve())
    folder = Path(run_root).resolve() / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    SESSION = Session(folder, environment)


def run_item(item: Item) -> dict:
    """Simulate every point of an item and cache each result as it comes."""
    results = {}
    started = time.process_time()
    for point in item.points:
        outcome = SESSION.measure(item.harness, point)
        entry = {"key": point.key, "cell": item.harness.cell, "corner": item.harness.corner, "label": point.label,
                 "commands": point.commands(outcome["stretch"]), **outcome}
        CACHE.put(point.key, entry)
        results[point.key] = entry
    return {"results": results, "peak_memory": peak_memory_bytes(), "pid": os.getpid(),
            "seconds": time.process_time() - started}


class Pool:
    """Run harness points through worker processes, reading the cache first."""

    def __init__(self, run_root: Path, spiceinit: Path, environment: dict, cache: Cache, jobs: int | None = None):
        self.run_root = run_root
        self.spiceinit = spiceinit
        self.environment = environment
        self.cache = cache
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.retries = 0
        self.peak_memory = 0
        self.simulated = 0
        self.cached = 0
        self.cell_points: dict[str, int] = {}
        self.cell_seconds: dict[str, float] = {}

    def run(self, work: list[tuple[Harness, list[Point]]], stage: str) -> dict[str, dict]:
        """Return cache entries of every point, simulating the missing ones."""
        results: dict[str, dict] = {}
        items = []
        for harness, points in work:
            missing = []
            for point in points:
                entry = self.cache.get(point.key)
                if entry is None:
                    missing.append(point)
                else:
                    results[point.key] = entry
            for start in range(0, len(missing), ITEM_POINTS):
                items.append(Item(len(items), harness, tuple(missing[start:start + ITEM_POINTS])))
        total = sum(len(points) for _, points in work)
        self.cached += len(results)
        print(f"{stage}: {total} points, {len(results)} from the cache, {total - len(results)} to simulate",
              flush=True)
        if items:
            self.simulate(items, results, total, stage)
        return results

    def simulate(self, items: list[Item], results: dict, total: int, stage: str) -> None:
        attempts = {item.number: 0 for item in items}
        pending = list(items)
        started = time.monotonic()
        while pending:
            workers = min(self.jobs, len(pending))
            context = multiprocessing.get_context("spawn")
            arguments = (str(self.run_root), str(self.spiceinit), self.environment, str(self.cache.folder))
            retry = []
            with ProcessPoolExecutor(workers, mp_context=context, initializer=start_worker,
                                     initargs=arguments) as executor:
                futures = {executor.submit(run_item, item): item for item in pending}
                for future in as_completed(futures):
                    item = futures[future]
                    try:
                        outcome = future.result()
                    except (SimulationError, BrokenProcessPool, OSError, RuntimeError) as error:
                        attempts[item.number] += 1
                        if attempts[item.number] > RETRY_LIMIT:
                            # Cancel queued items so the stage stops now, not after the queue drains
                            executor.shutdown(wait=False, cancel_futures=True)
                            raise StageError(f"{stage}: {item.harness.cell} at {item.harness.corner} failed twice "
                                             f"(deck {item.harness.key[:12]}): {error}") from error
                        self.retries += 1
                        print(f"{stage}: retry {self.retries} of {item.harness.cell} "
                              f"{item.points[0].label} in a new worker: {first_line(error)}",
                              file=sys.stderr, flush=True)
                        retry.append(item)
                        continue
                    results.update(outcome["results"])
                    self.simulated += len(outcome["results"])
                    cell = item.harness.cell
                    self.cell_points[cell] = self.cell_points.get(cell, 0) + len(outcome["results"])
                    self.cell_seconds[cell] = self.cell_seconds.get(cell, 0.0) + outcome["seconds"]
                    self.peak_memory = max(self.peak_memory, outcome["peak_memory"])
                    done = len(results)
                    print(f"{stage}: {done}/{total} points, {time.monotonic() - started:.0f} s", flush=True)
            # Take points that finished before a failure from the cache
            pending = []
            for item in retry:
                left = []
                for point in item.points:
                    entry = self.cache.get(point.key)
                    if entry is None:
                        left.append(point)
                    else:
                        results[point.key] = entry
                        self.cached += 1
                if left:
                    pending.append(Item(item.number, item.harness, tuple(left)))


def first_line(error: BaseException) -> str:
    text = str(error).strip().splitlines()
    return text[0] if text else type(error).__name__
