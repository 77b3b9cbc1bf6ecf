"""Worker pool: one process a lane, one run folder a worker, results cached point by point."""

import multiprocessing
import os
import shutil
import sys
import threading
import time
from collections import deque
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

from .cache import Cache
from .session import LOG_NAME, Harness, Point, Session, SimulationError, failure_report, peak_memory_bytes

# Points a work item carries
ITEM_POINTS = 7

# Retries a work item may take in a new worker
RETRY_LIMIT = 1

# Seconds between a worker's checks that its parent still runs
PARENT_POLL = 1.0

SESSION: Session | None = None
CACHE: Cache | None = None


class StageError(RuntimeError):
    """A stage could not finish; the message names the deck and the point."""


@dataclass(frozen=True)
class Item:
    number: int
    harness: Harness
    points: tuple[Point, ...]


def watch_parent(parent: int) -> None:
    """End this worker once its parent is gone.

    A parent killed from outside never shuts its executors down, and their workers would wait for work forever.
    """
    while os.getppid() == parent:
        time.sleep(PARENT_POLL)
    os._exit(1)


def start_worker(folder: str, spiceinit: str, environment: dict, cache_folder: str) -> None:
    """Give this worker its run folder and its ngspice session, and end it with its parent."""
    global SESSION, CACHE
    threading.Thread(target=watch_parent, args=(os.getppid(),), daemon=True).start()
    CACHE = Cache(Path(cache_folder).resolve())
    folder = Path(folder).resolve()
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
                 "commands": point.commands(outcome["stretch"], outcome["halving"]), **outcome}
        CACHE.put(point.key, entry)
        results[point.key] = entry
    return {"results": results, "peak_memory": peak_memory_bytes(), "pid": os.getpid(),
            "seconds": time.process_time() - started}


class Lane:
    """One worker process that takes one item at a time, so a crash is charged to that item alone."""

    def __init__(self, pool: "Pool"):
        self.pool = pool
        self.folder = None
        self.executor = None
        self.item: Item | None = None
        self.loaded: str | None = None
        self.start()

    def start(self, folder: Path | None = None) -> None:
        self.loaded = None
        if folder is None:
            self.pool.workers += 1
            folder = self.pool.run_root / f"worker-{self.pool.workers}"
        self.folder = folder
        arguments = (str(self.folder), str(self.pool.spiceinit), self.pool.environment, str(self.pool.cache.folder))
        self.executor = ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn"),
                                            initializer=start_worker, initargs=arguments)

    def submit(self, item: Item):
        # Start a fresh ngspice for another harness where the kit's models read slower with each reload
        if not self.pool.reuse_session and self.loaded not in (None, item.harness.key):
            self.close()
            self.start(self.folder)
        self.item = item
        self.loaded = item.harness.key
        return self.executor.submit(run_item, item)

    def replace(self) -> None:
        """Start a new worker in a new run folder after a failure."""
        self.close()
        self.start()

    def close(self) -> None:
        # Let a running item finish, so its points reach the cache
        self.executor.shutdown(wait=True, cancel_futures=True)

    def report(self, item: Item, error: BaseException) -> str:
        """Describe the failure from the worker's ngspice log."""
        try:
            log_text = (self.folder / LOG_NAME).read_text(errors="replace")
        except OSError:
            log_text = ""
        deck = f"{item.harness.cell}.{item.harness.variant}.{item.harness.corner}.sp"
        crashed = "the worker died" if isinstance(error, BrokenProcessPool) else first_line(error)
        return (f"{item.harness.cell} at {item.harness.corner} (deck {item.harness.key[:12]}), "
                f"{failure_report(log_text, deck, item.harness.deck)}; {crashed}")


class Pool:
    """Run harness points through worker processes, reading the cache first."""

    def __init__(self, run_root: Path, spiceinit: Path, environment: dict, cache: Cache, jobs: int | None = None,
                 persistent: bool = False, reuse_session: bool = True):
        """reuse_session False gives each harness a fresh worker process, for a kit whose model library ngspice
        reads slower with each reload in one session."""
        self.run_root = run_root
        self.persistent = persistent
        self.reuse_session = reuse_session
        self.lanes: list[Lane] = []
        self.spiceinit = spiceinit
        self.environment = environment
        self.cache = cache
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.retries = 0
        self.workers = 0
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
        """Run items on lanes; a failed item alone is retried once in a new worker."""
        attempts = {item.number: 0 for item in items}
        queue = deque(items)
        started = time.monotonic()

        # Keep workers from earlier stages when persistent, so each start and harness load is paid once
        while len(self.lanes) < min(self.jobs, len(items)):
            self.lanes.append(Lane(self))
        lanes = self.lanes
        running = {}
        try:
            while queue or running:
                for lane in lanes:
                    if lane.item is None and queue:
                        others = {other.loaded for other in lanes if other is not lane}
                        item = take(queue, lane.loaded, others)
                        running[lane.submit(item)] = lane
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    lane = running.pop(future)
                    item, lane.item = lane.item, None
                    try:
                        outcome = future.result()
                    except (SimulationError, BrokenProcessPool, OSError, RuntimeError) as error:
                        report = lane.report(item, error)
                        attempts[item.number] += 1
                        if attempts[item.number] > RETRY_LIMIT:
                            raise StageError(f"{stage}: failed twice: {report}") from error
                        self.retries += 1
                        print(f"{stage}: retry {self.retries} of {item.harness.cell} in a new worker: {report}",
                              file=sys.stderr, flush=True)
                        lane.replace()
                        left = self.unfinished(item, results)
                        if left.points:
                            queue.appendleft(left)
                        continue
                    self.record(item, outcome, results)
                    print(f"{stage}: {len(results)}/{total} points, {time.monotonic() - started:.0f} s", flush=True)
        except BaseException:
            self.close()
            raise
        finally:
            if not self.persistent:
                self.close()

    def close(self) -> None:
        """End every worker; a running item finishes first."""
        for lane in self.lanes:
            lane.close()
        self.lanes = []

    def __enter__(self) -> "Pool":
        return self

    def __exit__(self, *exception) -> None:
        self.close()

    def unfinished(self, item: Item, results: dict) -> Item:
        """Take points that finished before a failure from the cache; return the rest."""
        left = []
        for point in item.points:
            entry = self.cache.get(point.key)
            if entry is None:
                left.append(point)
            else:
                results[point.key] = entry
                self.cached += 1
        return Item(item.number, item.harness, tuple(left))

    def record(self, item: Item, outcome: dict, results: dict) -> None:
        results.update(outcome["results"])
        self.simulated += len(outcome["results"])
        cell = item.harness.cell
        self.cell_points[cell] = self.cell_points.get(cell, 0) + len(outcome["results"])
        self.cell_seconds[cell] = self.cell_seconds.get(cell, 0.0) + outcome["seconds"]
        self.peak_memory = max(self.peak_memory, outcome["peak_memory"])


def take(queue: deque, loaded: str | None, others: set = frozenset()) -> Item:
    """Take the first queued item of the harness that a lane has loaded, else the first of a harness that no
    other lane holds, else the first item.

    Lanes that keep their harness, and spread over harnesses when they change, load each about once a stage,
    which matters where a deck's models take seconds to read.
    """
    for wanted in (lambda key: key == loaded, lambda key: key not in others):
        for position, item in enumerate(queue):
            if wanted(item.harness.key):
                del queue[position]
                return item
    return queue.popleft()


def first_line(error: BaseException) -> str:
    text = str(error).strip().splitlines()
    return text[0] if text else type(error).__name__
