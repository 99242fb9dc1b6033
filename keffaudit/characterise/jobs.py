"""Independent ngspice jobs, one run folder and one process per worker."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice


def worker_count():
    return max(1, len(os.sched_getaffinity(0)))


@dataclass
class Runner:
    build: Path
    workers: int = 0
    timeout: int = 3600

    @property
    def cache_dir(self):
        return Path(self.build) / "cache" / "spice"

    @property
    def run_root(self):
        return Path(self.build) / "runs"

    def run_all(self, decks):
        """Results in the order of decks; the first failure raises after all have ended."""
        workers = self.workers or worker_count()
        names = [deck.name for deck in decks]
        if len(set(names)) != len(names):
            raise spice.SpiceError("two decks share a run folder name")
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(spice.run, deck, self.run_root / deck.name, self.cache_dir,
                                   self.timeout) for deck in decks]
            errors = [future.exception() for future in futures]
        for error in errors:
            if error is not None:
                raise error
        return [future.result() for future in futures]
