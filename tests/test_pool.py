# ----------------------------------------------------------------------------
# test_pool.py: job pool, output cache and worker identity
# ----------------------------------------------------------------------------

import json
import re

import pytest

from siqra import ngspice, pool
from siqra.pool import Job, MeasureError, Verdict


def small_deck(kit, value="1.5", extra=""):
    return (f"* siqra pool test\n{ngspice.header_lines(kit, 'tt')}"
            f"V1 a 0 {value}\nR1 a 0 1k\n{extra}.control\nop\nprint v(a)\n.endc\n.end\n")


def read_value(output: str) -> float:
    match = re.search(r"^v\(a\)\s*=\s*(\S+)", output, re.M)
    if not match:
        raise MeasureError("no v(a) printed")
    return float(match.group(1))


def halved(output: str) -> float:
    return read_value(output) / 2


def refused_above_one(output: str) -> float:
    """A verdict without a value for any v(a) above 1 V, as the node search gives for gmin stepping."""
    value = read_value(output)
    if value > 1:
        raise Verdict(f"v(a) at {value:g} V is above 1 V")
    return value


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_cache_holds_the_printed_output_and_parses_it_again(kit, cache, tmp_path):
    deck = small_deck(kit)
    first = pool.run_job(Job("first", deck, "tt", read_value), kit, cache, tmp_path)
    assert first.ok and not first.cached and first.value == pytest.approx(1.5)

    entry = json.loads(cache.path(first.job.sha).read_text())
    assert "v(a)" in entry["output"]

    corrected = pool.run_job(Job("again", deck, "tt", halved), kit, cache, tmp_path)
    assert corrected.cached and corrected.value == pytest.approx(0.75)
    assert not list(cache.folder.glob("*.tmp"))


@pytest.mark.ngspice
def test_garbled_entry_is_discarded_with_a_warning_and_run_again(kit, cache, tmp_path):
    deck = small_deck(kit)
    sha = ngspice.deck_sha(deck)
    cache.folder.mkdir(parents=True)
    cache.path(sha).write_text('{"deck_sha": "')
    with pytest.warns(UserWarning, match="discarded"):
        outcome = pool.run_job(Job("garbled", deck, "tt", read_value), kit, cache, tmp_path)
    assert outcome.ok and not outcome.cached
    assert json.loads(cache.path(sha).read_text())["deck_sha"] == sha


def test_entry_whose_hash_differs_from_its_name_is_discarded(cache):
    cache.folder.mkdir(parents=True)
    cache.path("a" * 64).write_text(json.dumps({"deck_sha": "b" * 64, "output": "v(a) = 1"}))
    with pytest.warns(UserWarning, match="differs from its name"):
        assert cache.get("a" * 64) is None
    assert not cache.path("a" * 64).exists()


@pytest.mark.ngspice
def test_failed_run_is_not_cached(kit, cache, tmp_path):
    deck = small_deck(kit, extra="* no print follows\n").replace("print v(a)\n", "")
    outcome = pool.run_job(Job("failing", deck, "tt", read_value), kit, cache, tmp_path)
    assert not outcome.ok and "no v(a)" in outcome.error
    assert not cache.path(outcome.job.sha).exists()


@pytest.mark.ngspice
def test_verdict_is_cached_and_read_back_as_the_same_verdict(kit, cache, tmp_path):
    deck = small_deck(kit)
    first = pool.run_job(Job("verdict", deck, "tt", refused_above_one), kit, cache, tmp_path / "first")
    assert not first.ok and not first.cached and first.failure == "Verdict"
    assert cache.path(first.job.sha).is_file()

    again = pool.run_job(Job("verdict", deck, "tt", refused_above_one), kit, cache, tmp_path / "again")
    assert again.cached and again.failure == "Verdict" and again.error == first.error
    assert not (tmp_path / "again").exists()


@pytest.mark.ngspice
def test_verdict_of_a_run_that_exits_non_zero_is_not_cached(kit, cache, tmp_path):
    deck = small_deck(kit).replace(".endc", "quit 3\n.endc")
    outcome = pool.run_job(Job("exits 3", deck, "tt", refused_above_one), kit, cache, tmp_path)
    assert not outcome.ok and "exited with" in outcome.error
    assert not cache.path(outcome.job.sha).exists()


@pytest.mark.ngspice
def test_cached_entry_that_no_longer_parses_runs_again(kit, cache, tmp_path):
    deck = small_deck(kit)
    sha = ngspice.deck_sha(deck)
    cache.put(sha, "nothing useful")
    with pytest.warns(UserWarning, match="no longer parses"):
        outcome = pool.run_job(Job("stale", deck, "tt", read_value), kit, cache, tmp_path)
    assert outcome.ok and not outcome.cached and outcome.value == pytest.approx(1.5)


# ----------------------------------------------------------------------------
# Worker identity
# ----------------------------------------------------------------------------

def test_worker_with_another_ngspice_refuses_the_job(kit, cache, tmp_path):
    deck = small_deck(kit).replace(f"* ngspice: {ngspice.version()}", "* ngspice: ngspice-44; Compiled with KLU")
    outcome = pool.run_job(Job("other version", deck, "tt", read_value), kit, cache, tmp_path)
    assert outcome.failure == "DeckRefused"
    assert "ngspice-44" in outcome.error
    assert not (tmp_path / outcome.job.sha[:16]).exists()


def test_worker_with_other_models_refuses_the_job(kit, cache, tmp_path):
    deck = re.sub(r"^\* models: \S+", "* models: " + "0" * 64, small_deck(kit), flags=re.M)
    outcome = pool.run_job(Job("other models", deck, "tt", read_value), kit, cache, tmp_path)
    assert outcome.failure == "DeckRefused" and "models" in outcome.error


def test_deck_without_identity_lines_is_refused(kit, cache, tmp_path):
    deck = "* bare deck\nV1 a 0 1\n.end\n"
    outcome = pool.run_job(Job("bare", deck, "tt", read_value), kit, cache, tmp_path)
    assert outcome.failure == "DeckRefused" and "no ngspice line" in outcome.error


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_outcomes_come_back_in_job_order(kit, cache, tmp_path):
    jobs = [Job(f"v{value}", small_deck(kit, value), "tt", read_value) for value in ("2.5", "0.5", "1.25")]
    outcomes = pool.run_jobs(jobs, kit, workers=2, cache=cache, runs=tmp_path)
    assert [outcome.value for outcome in outcomes] == pytest.approx([2.5, 0.5, 1.25])


def test_two_jobs_with_one_deck_are_refused(kit, cache):
    deck = small_deck(kit)
    with pytest.raises(ValueError, match="share one deck"):
        pool.run_jobs([Job("a", deck, "tt", read_value), Job("b", deck, "tt", read_value)], kit, cache=cache)


def test_jobs_without_a_cache_use_the_default_one(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "CACHE", tmp_path / "default")
    job = Job("default cache", small_deck(kit), "tt", read_value)
    pool.Cache().put(job.sha, "v(a) = 4.25\n")
    [outcome] = pool.run_jobs([job], kit, runs=tmp_path / "runs")
    assert outcome.cached and outcome.value == 4.25


def test_zero_workers_are_refused(kit, cache):
    with pytest.raises(ValueError, match="at least 1"):
        pool.run_jobs([], kit, workers=0, cache=cache)
