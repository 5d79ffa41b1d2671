# ----------------------------------------------------------------------------
# pool.py: job pool and ngspice output cache
# ----------------------------------------------------------------------------

import json
import os
import sys
import time
import warnings
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Callable

from tqdm import tqdm

from . import ngspice
from .kit import Kit

CACHE = Path("build/cache")
RUNS  = Path("build/runs")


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


def run_job(job: Job, kit: Kit, cache: Cache, runs: Path | None = None) -> Outcome:
    start = time.monotonic()
    runs  = runs if runs is not None else RUNS
    output = cache.get(job.sha)
    if output is not None:
        try:
            return Outcome(job, job.parse(output), cached=True, seconds=time.monotonic() - start)
        except Verdict as verdict:
            return _failed(job, verdict, start, cached=True)
        except MeasureError as problem:
            warnings.warn(f"{job.label}: cached output no longer parses ({problem}); the deck runs again")
            cache.path(job.sha).unlink(missing_ok=True)

    try:
        ngspice.check_identity(job.deck, kit, job.process)
        run = ngspice.run_deck(job.deck, runs / job.sha[:16], kit)
        if run.returncode != 0:
            raise MeasureError(f"ngspice exited with {run.returncode}; see {run.folder}/ngspice.log")
        value = job.parse(run.output)
    except Verdict as verdict:
        cache.put(job.sha, run.output)
        return _failed(job, verdict, start)
    except (MeasureError, ngspice.SimulationError) as problem:
        return _failed(job, problem, start)

    cache.put(job.sha, run.output)
    return Outcome(job, value, seconds=time.monotonic() - start)


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

def run_jobs(jobs: list[Job], kit: Kit, workers: int = 2, cache: Cache | None = None,
             title: str = "jobs", runs: Path | None = None) -> list[Outcome]:
    """Run every job; outcomes come back in the order of the jobs."""
    if workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")
    if len({job.sha for job in jobs}) != len(jobs):
        raise ValueError("two jobs share one deck; each deck runs once, in a folder of its own")
    cache = cache or Cache()
    outcomes: dict[int, Outcome] = {}
    counts = {"cached": 0, "failed": 0}

    bar = tqdm(total=len(jobs), desc=title, unit="job", file=sys.stderr, dynamic_ncols=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job, kit, cache, runs): index for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            outcome = future.result()
            outcomes[futures[future]] = outcome
            counts["cached"] += outcome.cached
            counts["failed"] += not outcome.ok
            if not outcome.ok:
                bar.write(f"failed: {outcome.job.label}: {outcome.error}")
            bar.set_postfix(counts)
            bar.update(1)
    bar.close()
    return [outcomes[index] for index in range(len(jobs))]
