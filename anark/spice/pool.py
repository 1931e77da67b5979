"""Worker pool"""

import ctypes
import dataclasses
import fcntl
import multiprocessing
import os
import signal
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from anark.errors import AnarkError
from anark.spice.ngspice import Result, Session, SimulationError

MOST_FOLDERS = 1024

PR_SET_PDEATHSIG = 1


class PoolError(AnarkError):
    pass


@dataclasses.dataclass
class PoolStats:
    decks_run: int = 0
    cache_hits: int = 0
    failures: int = 0
    core_seconds: float = 0.0

    def __iter__(self):
        return iter(dataclasses.asdict(self).items())


@dataclasses.dataclass(frozen=True)
class Outcome:
    value: object
    seconds: float
    folder: str
    process: int


# Session of this worker process
_worker = {}


def claim_folder(run_root):
    """Lock the first free RUN_ROOT/wK for the life of this process"""
    for index in range(MOST_FOLDERS):
        folder = Path(run_root) / f"w{index}"
        folder.mkdir(parents=True, exist_ok=True)
        handle = open(folder / ".lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return folder, handle
    raise RuntimeError(f"all {MOST_FOLDERS} worker folders under {run_root} are taken")


def worker_session(models, osdi, run_root):
    setup = (str(models), str(osdi), str(run_root))
    if _worker.get("setup") != setup:
        folder, handle = claim_folder(run_root)
        _worker.update(setup=setup, folder=folder, handle=handle, session=Session(models, osdi, folder))
    return _worker["session"]


def run_deck(models, osdi, run_root, deck):
    session = worker_session(models, osdi, run_root)
    start = time.perf_counter()
    try:
        value = session.run(deck)
    except SimulationError as error:
        value = error
    seconds = time.perf_counter() - start
    return Outcome(value, seconds, str(session.workdir), os.getpid())


def end_with_parent(parent):
    # Have the kernel kill this worker with its parent, because a worker waiting on its queue never notices.
    # The kernel watches the thread that started the worker, so a pool must be run from a thread that outlives it.
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")

    # Leave at once if the parent went before the signal was armed
    if os.getppid() != parent:
        os._exit(1)


def default_workers():
    # Count the cores this process may use, which taskset can narrow below os.cpu_count()
    text = os.environ.get("ANARK_WORKERS")
    if not text:
        return len(os.sched_getaffinity(0)) or 1
    try:
        workers = int(text)
    except ValueError:
        workers = 0
    if workers < 1:
        raise PoolError(f"ANARK_WORKERS must be a whole number of at least 1, not {text!r}")
    return workers


class Pool:
    def __init__(self, models, osdi, run_root, cache=None, workers=None, executor=None):
        self.models = Path(models).resolve()
        self.osdi = Path(osdi).resolve()
        self.run_root = Path(run_root).resolve()
        self.cache = cache
        self.workers = workers or default_workers()
        self.executor = executor
        self.owns_executor = executor is None
        self.stats = PoolStats()
        self.outcomes = []
        if cache is not None and (cache.models, cache.osdi) != (self.models, self.osdi):
            raise ValueError(f"cache {cache.path} was made for {cache.models} and {cache.osdi}")

    def _executor(self):
        if self.executor is None:
            # Start workers by spawn, so that none inherits the parent's libngspice
            context = multiprocessing.get_context("spawn")
            self.executor = ProcessPoolExecutor(self.workers, mp_context=context, initializer=end_with_parent,
                                                initargs=(os.getpid(),))
        return self.executor

    def run(self, decks, errors="raise"):
        if errors not in ("raise", "return"):
            raise ValueError(f"errors must be 'raise' or 'return', not {errors!r}")
        decks = list(decks)
        results = [None] * len(decks)

        # Answer from the cache first
        keys = {}
        misses = []
        for index, deck in enumerate(decks):
            if self.cache is not None:
                keys[index] = self.cache.key(deck)
                hit = self.cache.lookup(keys[index], deck.name)
                if hit is not None:
                    results[index] = hit
                    self.stats.cache_hits += 1
                    continue
            misses.append(index)

        # Run the misses and cache what succeeded
        self.outcomes = []
        for index, outcome in zip(misses, self._outcomes([decks[index] for index in misses])):
            self.outcomes.append(outcome)
            self.stats.decks_run += 1
            self.stats.core_seconds += outcome.seconds
            results[index] = outcome.value
            if isinstance(outcome.value, Result):
                if self.cache is not None:
                    self.cache.store(keys[index], outcome.value)
            else:
                self.stats.failures += 1

        if errors == "raise":
            for value in results:
                if isinstance(value, SimulationError):
                    raise value
        return results

    def _outcomes(self, decks):
        try:
            futures = [self._executor().submit(run_deck, self.models, self.osdi, self.run_root, deck) for deck in decks]
            for future in futures:
                yield future.result()
        except BrokenProcessPool:
            self.close()
            raise PoolError(f"a simulation worker under {self.run_root} ended without a result (killed, out of memory"
                            " or crashed). Check the last deck in its folder and run again") from None

    def close(self, cancel=False):
        if self.owns_executor and self.executor is not None:
            self.executor.shutdown(wait=not cancel, cancel_futures=cancel)
            self.executor = None

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        # Drop the queued decks on an error or interrupt rather than run them all first
        self.close(cancel=kind is not None)
