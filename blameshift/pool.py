"""Runs ngspice decks on a fixed number of workers, through the cache.

A deck is a head (model set and options), a list of independent instances and a
transient line. A failing deck of several instances is split in halves until the
failing instance is found; that instance comes back as an error and the others go on.
"""

import fcntl
import os
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import BlameshiftError
from .cache import Cache, deck_key
from .measure import MeasureError, parse

WATCHDOG_SECONDS = 900


@dataclass
class Instance:
    key: str
    body: str
    measures: list
    names: list
    may_miss: frozenset = frozenset()
    stop: float = 0.0
    index: int = 0

    def values(self, output):
        """Measurements of this instance by their names without the index."""
        full = parse(output, [f"{name}{self.index}" for name in self.names],
                     [f"{name}{self.index}" for name in self.may_miss])
        return {name: full[f"{name}{self.index}"] for name in self.names}


@dataclass
class Deck:
    title: str
    head: str
    instances: list
    step: float = 10e-12
    print_step: float = 1e-12

    def text(self, instances=None):
        instances = self.instances if instances is None else instances
        stop = max(instance.stop for instance in instances)
        lines = [f"* {self.title}", self.head.rstrip()]
        for instance in instances:
            lines += [f"* instance {instance.key}", instance.body.rstrip()]
        lines.append(f".tran {self.print_step:.4g} {stop:.6g} 0 {self.step:.4g}")
        for instance in instances:
            lines += instance.measures
        lines.append(".end")
        return "\n".join(lines) + "\n"


@dataclass
class Outcome:
    values: dict = None
    error: str = None


@dataclass
class Stats:
    transients: int = 0
    cached: int = 0
    decks: int = 0
    seconds: float = 0.0
    lock: threading.Lock = field(default_factory=threading.Lock)


class PoolError(BlameshiftError):
    pass


class Pool:
    def __init__(self, workers=None, cache=None, work="build/work", spiceinit="", executor=None):
        self.workers = workers or os.cpu_count() or 1
        self.cache = cache or Cache()
        self.work = Path(work)
        self.spiceinit = spiceinit
        self.executor = executor
        self.stats = Stats()
        self._free = list(range(self.workers))
        self._free_lock = threading.Lock()
        self._locks = {}

    def _folder(self):
        with self._free_lock:
            index = self._free.pop()
        folder = self.work / f"w{index}"
        folder.mkdir(parents=True, exist_ok=True)

        # Two processes on one work folder would overwrite each other's deck, so the second one stops.
        lock = open(folder / ".lock", "w")
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except OSError:
            lock.close()
            self._release(index)
            raise PoolError(f"{folder} is in use by another process; give each run its own work folder")
        self._locks[index] = lock
        (folder / ".spiceinit").write_text(self.spiceinit)
        return index, folder

    def _release(self, index):
        lock = self._locks.pop(index, None)
        if lock is not None:
            lock.close()
        with self._free_lock:
            self._free.append(index)

    def simulate(self, text, count):
        """Raw output of one deck text, from the cache or from ngspice. A failed run raises."""
        # ngspice resolves a relative reference from the deck's own folder, so the key must too.
        index, folder = self._folder()
        try:
            key = deck_key(text, self.spiceinit, folder)
            cached = self.cache.get(key)
            if cached is not None:
                with self.stats.lock:
                    self.stats.cached += count
                return cached, key, True
            (folder / "deck.sp").write_text(text)
            started = time.monotonic()
            environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
            try:
                done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                      timeout=WATCHDOG_SECONDS, env=environment)
            except subprocess.TimeoutExpired:
                raise PoolError(f"ngspice hung past the {WATCHDOG_SECONDS} s watchdog and was killed")
            with self.stats.lock:
                self.stats.transients += count
                self.stats.decks += 1
                self.stats.seconds += time.monotonic() - started
            output = done.stdout + done.stderr
            if done.returncode != 0:
                tail = " | ".join(line for line in output.splitlines()[-4:] if line.strip())
                raise PoolError(f"ngspice exited with {done.returncode}: {tail[:200]}")
            return output, key, False
        finally:
            self._release(index)

    def run_text(self, text, count, parse):
        """parse(output) of one deck text. The output is cached only once it has parsed."""
        output, key, cached = self.simulate(text, count)
        result = parse(output)
        if not cached:
            self.cache.put(key, output)
        return result

    def _run_deck(self, deck, instances):
        def parse(output):
            return {instance.key: Outcome(values=instance.values(output)) for instance in instances}
        try:
            return self.run_text(deck.text(instances), len(instances), parse)
        except (PoolError, MeasureError) as error:
            if len(instances) == 1:
                return {instances[0].key: Outcome(error=str(error))}
            half = len(instances) // 2
            results = self._run_deck(deck, instances[:half])
            results.update(self._run_deck(deck, instances[half:]))
            return results

    def _map(self, function, items):
        executor = self.executor or ThreadPoolExecutor(max_workers=self.workers)
        try:
            futures = [executor.submit(function, *item) for item in items]
            return [future.result() for future in futures]
        finally:
            if self.executor is None:
                executor.shutdown()

    def run(self, decks):
        """{instance key: Outcome} over all decks."""
        results = {}
        for part in self._map(self._run_deck, [(deck, deck.instances) for deck in decks]):
            results.update(part)
        return results

    def run_texts(self, jobs):
        """parse(output) of each (text, count, parse), run side by side; a failure raises."""
        return self._map(self.run_text, jobs)
