"""Independent ngspice jobs, one run folder and one process per worker."""

import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice

# progress lines per stage, at most
PROGRESS_LINES = 20


def worker_count():
    return max(1, len(os.sched_getaffinity(0)))


class Progress:
    """Prints jobs done of the total, about PROGRESS_LINES times over a stage."""

    def __init__(self, stage, total, unit="decks", stream=None):
        self.stage = stage
        self.total = total
        self.unit = unit
        self.stream = stream or sys.stdout
        self.done = 0
        self.every = max(1, total // PROGRESS_LINES)
        self.lock = threading.Lock()

    def step(self):
        with self.lock:
            self.done += 1
            if self.done % self.every == 0 or self.done == self.total:
                print(f"{self.stage}: {self.done}/{self.total} {self.unit}", file=self.stream, flush=True)


def longest_first(costs):
    """Job positions ordered by falling estimated cost; equal costs keep their order."""
    return sorted(range(len(costs)), key=lambda position: -costs[position])


@dataclass
class Runner:
    build: Path
    workers: int = 0
    timeout: int = 3600
    stage: str = "ngspice"
    # CPU seconds of fresh ngspice runs per stage name
    cpu: dict = field(default_factory=dict)

    @property
    def cache_dir(self):
        return Path(self.build) / "cache" / "spice"

    @property
    def run_root(self):
        return Path(self.build) / "runs"

    def run_all(self, decks, stage=None):
        """Results in the order of decks; the longest decks start first, and the first
        failure raises after all have ended."""
        workers = self.workers or worker_count()
        names = [deck.name for deck in decks]
        if len(set(names)) != len(names):
            raise spice.SpiceError("two decks share a run folder name")
        stage = stage or self.stage
        progress = Progress(stage, len(decks))
        lock = threading.Lock()

        def run(deck):
            try:
                results, seconds = spice.run_timed(deck, self.run_root / deck.name, self.cache_dir,
                                                   self.timeout)
                with lock:
                    self.cpu[stage] = self.cpu.get(stage, 0.0) + seconds
                return results
            finally:
                progress.step()

        futures = [None] * len(decks)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            for position in longest_first([deck.cost for deck in decks]):
                futures[position] = pool.submit(run, decks[position])
            errors = [future.exception() for future in futures]
        for error in errors:
            if error is not None:
                raise error
        return [future.result() for future in futures]
