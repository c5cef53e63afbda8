"""Runs ngspice decks on a fixed number of workers, through the cache.

A deck is a head (model set and options), a list of independent instances and a
transient line. A failing deck of several instances is split in halves until the
failing instance is found; that instance comes back as an error and the others go on.
Each ngspice process is reaped by its pid, and we add its CPU time to the pool's totals
and to the tally of its kind of deck.
"""

import fcntl
import os
import re
import signal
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
ERROR_LINE = re.compile(r"^(error|fatal)\b|could not find a valid modelname|unknown subckt|unable to open|timestep too small", re.I)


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
    kind: str = ""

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
    cpu_seconds: float = 0.0
    kinds: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock)

    def add_run(self, kind, count, seconds, cpu_seconds):
        with self.lock:
            self.transients += count
            self.decks += 1
            self.seconds += seconds
            self.cpu_seconds += cpu_seconds
            tally = self.kinds.setdefault(kind or "other", [0, 0, 0.0])
            tally[0] += 1
            tally[1] += count
            tally[2] += cpu_seconds


class PoolError(BlameshiftError):
    pass


def _reap(process):
    """Waits for one ngspice run under the watchdog: (exit code, CPU-seconds, killed by the watchdog)."""
    guard = threading.Lock()
    state = {"exited": False, "killed": False}

    # Signal the pid directly, because Popen.kill polls and could reap the child before wait4 reads its usage.
    def kill():
        with guard:
            if not state["exited"]:
                os.kill(process.pid, signal.SIGKILL)
                state["killed"] = True

    timer = threading.Timer(WATCHDOG_SECONDS, kill)
    timer.daemon = True
    timer.start()
    try:
        # Wait without reaping first. The child stays a zombie until wait4, which keeps its pid from being reused
        # while the watchdog may still signal it.
        os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
        with guard:
            state["exited"] = True
    finally:
        timer.cancel()

    # Usage of this child alone, since RUSAGE_CHILDREN mixes every worker's runs.
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    killed = state["killed"] and process.returncode == -signal.SIGKILL
    return process.returncode, usage.ru_utime + usage.ru_stime, killed


# ngspice prints a .meas time to six digits by default, 0.1 ps at 10 ns, which is coarse against
# the zero's 0.05 ps floor and the subset check's 0.01 fs, so every run prints twelve.
ENVIRONMENT = {"NGSPICE_MEAS_PRECISION": "12"}

LATE_STOPS = (0.37, 0.71)
STEP_SHRINKS = (0.996, 0.992)
_TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I | re.M)
_TOO_SMALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def _stopped_at_the_end(text, output):
    """True where ngspice gave up on a step too small at the stop time of the deck's .tran line."""
    tran, failed = _TRAN.search(text), _TOO_SMALL.search(output)
    if not tran or not failed:
        return False
    try:
        stop, at = float(tran[2]), float(failed[1])
    except ValueError:
        return False
    return abs(at - stop) <= 1e-6 * stop


def _smaller_step(text, factor):
    """The deck with its .tran maximum step scaled by factor."""
    tran = _TRAN.search(text)
    return text[:tran.start()] + f".tran {tran[1]} {tran[2]} {tran[3]} {float(tran[4]) * factor:.9g}" + text[tran.end():]


def _later_stop(text, fraction):
    """The deck with its .tran stop moved fraction of a maximum step later."""
    tran = _TRAN.search(text)
    stop = float(tran[2]) + fraction * float(tran[4])
    return text[:tran.start()] + f".tran {tran[1]} {stop:.9g} {tran[3]} {tran[4]}" + text[tran.end():]


class Pool:
    def __init__(self, workers=None, cache=None, work=None, spiceinit="", executor=None):
        self.workers = workers or os.cpu_count() or 1
        self.cache = cache or Cache()
        # Two blameshift processes at once each need their own worker folders.
        self.work = Path(work or os.environ.get("BLAMESHIFT_WORK") or "build/work")
        self.spiceinit = spiceinit
        self.executor = executor
        self.stats = Stats()
        self.samples = {}
        self._free = list(range(self.workers))
        self._free_lock = threading.Lock()
        self._locks = {}

    def _folder(self):
        with self._free_lock:
            index = self._free.pop()
        folder = self.work / f"w{index}"
        folder.mkdir(parents=True, exist_ok=True)

        # Two processes on one work folder would overwrite each other's deck, so the second one stops.
        # The lock is a POSIX record lock: a flock lock is shared with every child forked while it is
        # held, so a worker thread that forks ngspice could keep another thread's folder locked.
        lock = open(folder / ".lock", "w")
        try:
            fcntl.lockf(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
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

    def simulate(self, text, count, kind=""):
        """Raw output of one deck text, from the cache or from ngspice. A failed run raises."""
        # ngspice resolves a relative reference from the deck's own folder, so the key must too.
        index, folder = self._folder()
        try:
            key = deck_key(text, self.spiceinit, folder, ENVIRONMENT)
            cached = self.cache.get(key)
            if cached is not None:
                with self.stats.lock:
                    self.stats.cached += count
                return cached, key, True
            code, output = self._ngspice(folder, text, count, kind)

            # ngspice 45 stops some runs with "Timestep too small" at their very stop time, after a long
            # stretch at the maximum step. Every measurement lies before the stop, so such a run is made
            # again with the stop moved a fraction of a step later, at most twice.
            run = text
            for fraction in LATE_STOPS:
                if code == 0 or not _stopped_at_the_end(run, output):
                    break
                run = _later_stop(text, fraction)
                code, output = self._ngspice(folder, run, count, kind)

            # It also gives up inside a run where a PWL corner meets the clipping of the behavioural D
            # source at an unlucky phase of the maximum step (reference of fall D at 0.5/1/0.1325 ns at
            # 2.5 ps). A maximum step a few tenths of a percent smaller moves the phase, so such a run is
            # made again with it, at most twice.
            for factor in STEP_SHRINKS:
                if code == 0 or not _TOO_SMALL.search(output) or _stopped_at_the_end(run, output):
                    break
                run = _smaller_step(text, factor)
                code, output = self._ngspice(folder, run, count, kind)
            if code != 0:
                # ngspice ends with generic lines, so the first error line it printed goes in front.
                lines = [line.strip() for line in output.splitlines() if line.strip()]
                first = next((line for line in lines if ERROR_LINE.search(line)), None)
                tail = " | ".join(([first] if first else []) + [line for line in lines[-4:] if line != first])
                raise PoolError(f"ngspice exited with {code}: {tail[:300]}")
            return output, key, False
        finally:
            self._release(index)

    def _ngspice(self, folder, text, count, kind):
        """(exit code, output) of one ngspice run of text in folder, counted in the pool's statistics."""
        (folder / "deck.sp").write_text(text)
        started = time.monotonic()
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1", **ENVIRONMENT)
        with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=err,
                                       env=environment)
            code, cpu_seconds, killed = _reap(process)
        self.stats.add_run(kind, count, time.monotonic() - started, cpu_seconds)
        if killed:
            raise PoolError(f"ngspice hung past the {WATCHDOG_SECONDS} s watchdog and was killed")
        return code, (folder / "ngspice.out").read_text() + (folder / "ngspice.err").read_text()

    def run_text(self, text, count, parse, kind=""):
        """parse(output) of one deck text. The output is cached only once it has parsed."""
        output, key, cached = self.simulate(text, count, kind)
        result = parse(output)
        if not cached:
            self.cache.put(key, output)
        return result

    def _run_deck(self, deck, instances):
        def parse(output):
            return {instance.key: Outcome(values=instance.values(output)) for instance in instances}
        try:
            return self.run_text(deck.text(instances), len(instances), parse, deck.kind)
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
        # The last deck of each kind is kept for the subset's equivalence check. A search ends with
        # its probes nearest the contour, where a model difference shows most.
        for deck in decks:
            if deck.kind:
                self.samples[deck.kind] = deck.text()
        results = {}
        for part in self._map(self._run_deck, [(deck, deck.instances) for deck in decks]):
            results.update(part)
        return results

    def run_texts(self, jobs):
        """parse(output) of each (text, count, parse[, kind]), run side by side; a failure raises."""
        return self._map(self.run_text, jobs)
