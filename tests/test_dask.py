# ----------------------------------------------------------------------------
# test_dask.py: the dask.distributed route of the job pool
# ----------------------------------------------------------------------------

import time
from pathlib import Path
from types import SimpleNamespace

import distributed
import pytest

from siqra import ngspice, pool, study
from siqra.cells import library_cell
from siqra.netlist import read_extracted
from siqra.pool import Cache, Job, Outcome

DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"


def node_search_jobs(kit) -> list[Job]:
    """The four node-search decks of dfxtp_1, one an input vector; their output holds no timing."""
    spec = library_cell(DFXTP_1)
    jobs = [job for _, job in study.search_jobs(kit, spec, read_extracted(DFXTP_1), study.NOMINAL)]
    assert len(jobs) == 4
    return jobs


@pytest.fixture
def dask_executor(monkeypatch):
    def use(cluster):
        monkeypatch.setattr(pool, "executor", f"dask://{cluster.scheduler_address.removeprefix('tcp://')}")
    return use


def cluster(**options):
    return distributed.LocalCluster(n_workers=options.pop("n_workers", 2), threads_per_worker=1, processes=True,
                                    dashboard_address=None, **options)


# ----------------------------------------------------------------------------
# Executor names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["dask://", "dask://host", "dask://host:port", "tcp://host:8786", "nokit"])
def test_executor_that_is_neither_local_nor_a_scheduler_address_is_refused(name):
    with pytest.raises(pool.ExecutorError, match="neither 'local' nor dask://HOST:PORT"):
        pool.use_executor(name)


def test_scheduler_address_is_taken(monkeypatch):
    monkeypatch.setattr(pool, "executor", pool.LOCAL)
    pool.use_executor("dask://127.0.0.1:8786")
    assert pool.executor == "dask://127.0.0.1:8786"


# ----------------------------------------------------------------------------
# A real cluster
# ----------------------------------------------------------------------------

@pytest.mark.xdist_group("ngspice")
def test_cluster_of_two_workers_gives_the_local_pool_s_results_byte_for_byte(tmp_path, kit, extracted,
                                                                             dask_executor):
    jobs = node_search_jobs(kit)
    local_cache, dask_cache = Cache(tmp_path / "local"), Cache(tmp_path / "dask")
    local = pool.run_jobs(jobs, kit, 2, local_cache, runs=tmp_path / "runs")
    with cluster() as two:
        dask_executor(two)
        remote = pool.run_jobs(jobs, kit, 2, dask_cache)
    assert all(outcome.ok for outcome in local + remote), [outcome.error for outcome in local + remote]
    assert [outcome.value for outcome in remote] == [outcome.value for outcome in local]
    for job in jobs:
        assert dask_cache.path(job.sha).read_bytes() == local_cache.path(job.sha).read_bytes()


def shadow_kit(tmp_path: Path, kit) -> Path:
    """A PDK_ROOT whose sky130A differs from the kit in one comment line of the combined library."""
    combined = kit.model_library.parent
    folder   = tmp_path / "pdk" / "sky130A" / combined.relative_to(kit.root)
    folder.mkdir(parents=True)
    for entry in combined.iterdir():
        if entry.name != kit.model_library.name:
            (folder / entry.name).symlink_to(entry)
    (folder / kit.model_library.name).write_text(kit.model_library.read_text() + "* a worker's own edit\n")
    return tmp_path / "pdk"


@pytest.mark.xdist_group("ngspice")
def test_worker_with_another_kit_hash_refuses_and_nothing_is_cached(tmp_path, kit, extracted, dask_executor):
    jobs  = node_search_jobs(kit)[:1]
    cache = Cache(tmp_path / "cache")
    with cluster(n_workers=1, env={"PDK_ROOT": str(shadow_kit(tmp_path, kit))}) as other:
        dask_executor(other)
        [outcome] = pool.run_jobs(jobs, kit, 1, cache)
    assert not outcome.ok
    assert outcome.error.startswith("refused by the dask worker: deck was written for models")
    assert not cache.path(jobs[0].sha).exists()


@pytest.mark.xdist_group("ngspice")
def test_cluster_whose_workers_are_all_closed_fails_the_jobs_after_its_polls(tmp_path, kit, monkeypatch,
                                                                            dask_executor):
    monkeypatch.setattr(pool, "POLL_SECONDS", 0.2)
    monkeypatch.setattr(pool, "EMPTY_POLLS", 3)
    jobs  = node_search_jobs(kit)
    cache = Cache(tmp_path / "cache")
    with cluster(n_workers=1) as closed:
        closed.scale(0)
        for _ in range(200):
            if not closed.scheduler_info["workers"]:
                break
            time.sleep(0.05)
        assert not closed.scheduler_info["workers"]
        dask_executor(closed)
        outcomes = pool.run_jobs(jobs, kit, 2, cache)
    assert [outcome.error for outcome in outcomes] == \
        [f"no dask worker at {pool.executor.removeprefix('dask://')} in 3 polls 0.2 s apart"] * 4
    assert not any(cache.path(job.sha).exists() for job in jobs)


def test_lost_worker_and_other_failures_are_named():
    lost = distributed.KilledWorker("siqra-abc", SimpleNamespace(address="tcp://127.0.0.1:1"), 3)
    assert pool.remote_failure(lost) == "lost worker: each of the 4 workers that ran it was lost"
    assert pool.remote_failure(ngspice.DeckRefused("deck states no models line")) == \
        "refused by the dask worker: deck states no models line"
    assert pool.remote_failure(OSError("disk full")) == "dask worker failed: OSError: disk full"


def test_scheduler_that_cannot_be_reached_fails_before_any_job(tmp_path, kit, monkeypatch):
    monkeypatch.setattr(pool, "executor", "dask://127.0.0.1:9")
    monkeypatch.setattr(pool, "POLL_SECONDS", 0.2)
    monkeypatch.setattr(pool, "EMPTY_POLLS", 5)
    with pytest.raises(pool.ExecutorError, match="no dask scheduler at 127.0.0.1:9"):
        pool.run_jobs(node_search_jobs(kit), kit, 2, Cache(tmp_path / "cache"))


def test_cached_jobs_never_reach_the_scheduler(tmp_path, kit, monkeypatch):
    jobs  = node_search_jobs(kit)
    cache = Cache(tmp_path / "cache")
    monkeypatch.setattr(pool, "executor", "dask://127.0.0.1:9")
    monkeypatch.setattr(pool, "from_cache", lambda job, cache, start: Outcome(job, "read", cached=True))
    assert [outcome.value for outcome in pool.run_jobs(jobs, kit, 2, cache)] == ["read"] * 4
