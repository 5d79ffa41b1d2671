# ----------------------------------------------------------------------------
# pool.py: job pool and ngspice output cache
# ----------------------------------------------------------------------------

import json
import os
import sys
import tempfile
import time
import warnings
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Callable

from tqdm import tqdm

from . import ngspice
from .kit import KIT_NAME, Kit, open_kit

CACHE = Path("build/cache")
RUNS  = Path("build/runs")

# ----------------------------------------------------------------------------
# Executors (architecture, section 6.2)
# ----------------------------------------------------------------------------

LOCAL       = "local"
DASK_SCHEME = "dask://"

# The one limit in seconds: a scheduler without workers holds its jobs
# without end, so an empty cluster is declared dead after these polls.
POLL_SECONDS = 6.0
EMPTY_POLLS  = 10

executor = LOCAL


class ExecutorError(RuntimeError):
    pass


def use_executor(name: str) -> None:
    """The local pool, or a running dask.distributed scheduler named dask://HOST:PORT."""
    global executor
    if name != LOCAL:
        host, _, port = name.removeprefix(DASK_SCHEME).rpartition(":")
        if not name.startswith(DASK_SCHEME) or not host or not port.isdigit():
            raise ExecutorError(f"executor {name!r} is neither {LOCAL!r} nor {DASK_SCHEME}HOST:PORT")
    executor = name


class MeasureError(RuntimeError):
    """A run that gives no value; the message names what failed."""


class Verdict(MeasureError):
    """A run that ended cleanly and whose output reads as an answer without a value.

    Its output is cached like a value's, so that the same deck gives the same
    verdict on the next read without running ngspice again.
    """


@dataclass
class Job:
    label: str
    deck: str
    process: str
    parse: Callable[[str], Any]
    sha: str = field(init=False)

    def __post_init__(self):
        self.sha = ngspice.deck_sha(self.deck)


@dataclass
class Outcome:
    job: Job
    value: Any = None
    error: str | None = None
    failure: str | None = None
    cached: bool = False
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return self.error is None


# ----------------------------------------------------------------------------
# Cache of ngspice output
# ----------------------------------------------------------------------------

class Cache:
    """ngspice's printed output under the deck's SHA-256; parsed again on every read."""

    def __init__(self, folder: Path | None = None):
        self.folder = folder if folder is not None else CACHE

    def path(self, sha: str) -> Path:
        return self.folder / f"{sha}.json"

    def get(self, sha: str) -> str | None:
        path = self.path(sha)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
            if entry["deck_sha"] != sha or not isinstance(entry["output"], str):
                raise ValueError("stored hash differs from its name")
            return entry["output"]
        except (ValueError, KeyError, TypeError) as problem:
            warnings.warn(f"cache entry {path.name} discarded ({problem}); the deck runs again")
            path.unlink(missing_ok=True)
            return None

    def put(self, sha: str, output: str) -> None:
        self.folder.mkdir(parents=True, exist_ok=True)
        final = self.path(sha)
        temporary = final.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps({"deck_sha": sha, "output": output}))
        os.replace(temporary, final)


# ----------------------------------------------------------------------------
# Running one job
# ----------------------------------------------------------------------------

def _failed(job: Job, problem: Exception, start: float, cached: bool = False) -> Outcome:
    return Outcome(job, error=str(problem), failure=type(problem).__name__, cached=cached,
                   seconds=time.monotonic() - start)


def from_cache(job: Job, cache: Cache, start: float) -> Outcome | None:
    """The job's outcome read from the cache, or None when it must run."""
    output = cache.get(job.sha)
    if output is None:
        return None
    try:
        return Outcome(job, job.parse(output), cached=True, seconds=time.monotonic() - start)
    except Verdict as verdict:
        return _failed(job, verdict, start, cached=True)
    except MeasureError as problem:
        warnings.warn(f"{job.label}: cached output no longer parses ({problem}); the deck runs again")
        cache.path(job.sha).unlink(missing_ok=True)
        return None


def finish(job: Job, cache: Cache, returncode: int, output: str, where: str, start: float) -> Outcome:
    """The outcome of a finished ngspice run, cached when it parses as a value or a verdict."""
    try:
        if returncode != 0:
            raise MeasureError(f"ngspice exited with {returncode}; {where}")
        value = job.parse(output)
    except Verdict as verdict:
        cache.put(job.sha, output)
        return _failed(job, verdict, start)
    except MeasureError as problem:
        return _failed(job, problem, start)
    cache.put(job.sha, output)
    return Outcome(job, value, seconds=time.monotonic() - start)


def run_job(job: Job, kit: Kit, cache: Cache, runs: Path | None = None) -> Outcome:
    start  = time.monotonic()
    runs   = runs if runs is not None else RUNS
    cached = from_cache(job, cache, start)
    if cached is not None:
        return cached
    try:
        ngspice.check_identity(job.deck, kit, job.process)
        run = ngspice.run_deck(job.deck, runs / job.sha[:16], kit)
    except ngspice.SimulationError as problem:
        return _failed(job, problem, start)
    return finish(job, cache, run.returncode, run.output, f"see {run.folder}/ngspice.log", start)


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

def run_jobs(jobs: list[Job], kit: Kit, workers: int = 2, cache: Cache | None = None,
             title: str = "jobs", runs: Path | None = None) -> list[Outcome]:
    """Run every job on the chosen executor; outcomes come back in the order of the jobs."""
    if workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")
    if len({job.sha for job in jobs}) != len(jobs):
        raise ValueError("two jobs share one deck; each deck runs once, in a folder of its own")
    cache = cache or Cache()
    bar   = Progress(len(jobs), title)
    try:
        if executor == LOCAL:
            outcomes = local_jobs(jobs, kit, workers, cache, runs, bar)
        else:
            outcomes = dask_jobs(jobs, cache, executor.removeprefix(DASK_SCHEME), bar, kit.name)
    finally:
        bar.close()
    return [outcomes[index] for index in range(len(jobs))]


class Progress:
    """One progress bar and failure report for both executors."""

    def __init__(self, total: int, title: str):
        self.bar    = tqdm(total=total, desc=title, unit="job", file=sys.stderr, dynamic_ncols=True)
        self.counts = {"cached": 0, "failed": 0}

    def done(self, outcome: Outcome) -> None:
        self.counts["cached"] += outcome.cached
        self.counts["failed"] += not outcome.ok
        if not outcome.ok:
            self.bar.write(f"failed: {outcome.job.label}: {outcome.error}")
        self.bar.set_postfix(self.counts)
        self.bar.update(1)

    def close(self) -> None:
        self.bar.close()


def local_jobs(jobs: list[Job], kit: Kit, workers: int, cache: Cache, runs, bar: Progress) -> dict[int, Outcome]:
    outcomes = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, kit, cache, runs): index for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            outcomes[futures[future]] = future.result()
            bar.done(outcomes[futures[future]])
    return outcomes


# ----------------------------------------------------------------------------
# dask.distributed
# ----------------------------------------------------------------------------

def remote_run(deck: str, process: str, kit_name: str = KIT_NAME) -> tuple[int, str]:
    """On a dask worker: its own kit and ngspice must be the deck's, and the run gets a folder of its own."""
    kit = open_kit(kit_name)
    ngspice.check_identity(deck, kit, process)
    with tempfile.TemporaryDirectory(prefix="siqra-") as folder:
        run = ngspice.run_deck(deck, Path(folder), kit)
    return run.returncode, run.output


def remote_failure(problem: BaseException) -> str:
    from distributed import KilledWorker
    if isinstance(problem, KilledWorker):
        return f"lost worker: each of the {problem.allowed_failures + 1} workers that ran it was lost"
    if isinstance(problem, ngspice.DeckRefused):
        return f"refused by the dask worker: {problem}"
    return f"dask worker failed: {type(problem).__name__}: {problem}"


def dask_jobs(jobs: list[Job], cache: Cache, address: str, bar: Progress,
              kit_name: str = KIT_NAME) -> dict[int, Outcome]:
    """Jobs not in the cache go to the scheduler as deck text; their output is parsed and cached here."""
    from distributed import Client, wait

    outcomes, start = {}, time.monotonic()
    for index, job in enumerate(jobs):
        cached = from_cache(job, cache, start)
        if cached is not None:
            outcomes[index] = cached
            bar.done(cached)
    if len(outcomes) == len(jobs):
        return outcomes

    try:
        client = Client(address, timeout=POLL_SECONDS * EMPTY_POLLS, set_as_default=False)
    except (OSError, TimeoutError) as problem:
        raise ExecutorError(f"no dask scheduler at {address}: {problem}") from None
    try:
        pending = {client.submit(remote_run, job.deck, job.process, kit_name, key=f"siqra-{job.sha}", pure=False): index
                   for index, job in enumerate(jobs) if index not in outcomes}
        empty = 0
        while pending:
            try:
                with client.as_current():
                    wait(list(pending), timeout=POLL_SECONDS, return_when="FIRST_COMPLETED")
            except TimeoutError:
                pass
            for future in [future for future in pending if future.done()]:
                index = pending.pop(future)
                job   = jobs[index]
                if future.status == "finished":
                    returncode, output = future.result()
                    outcomes[index] = finish(job, cache, returncode, output, "on a dask worker", start)
                else:
                    outcomes[index] = Outcome(job, error=remote_failure(future.exception()), failure="DaskFailure",
                                              seconds=time.monotonic() - start)
                bar.done(outcomes[index])

            # liveness of the cluster
            empty = empty + 1 if not client.scheduler_info()["workers"] else 0
            if empty >= EMPTY_POLLS and pending:
                for future, index in pending.items():
                    future.cancel()
                    outcomes[index] = Outcome(jobs[index], error=f"no dask worker at {address} in {EMPTY_POLLS} "
                                              f"polls {POLL_SECONDS:g} s apart", failure="DaskFailure",
                                              seconds=time.monotonic() - start)
                    bar.done(outcomes[index])
                pending = {}
    finally:
        client.close()
    return outcomes
