import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from blameshift import pool as pool_module
from blameshift.pool import Deck, PoolError

BROKEN = {
    "measurement": {"measure": ".meas tran vmid2 when v(mid2)=5 rise=1"},
    "element": {"extra": ["d2 mid2 0 nosuchdiode"]},
}


def batch(divider, broken):
    instances = [divider(index, **(broken if index == 2 else {})) for index in range(4)]
    return Deck("four dividers", "", instances, step=0.1e-9, print_step=0.1e-9)


def cache_entries(folder):
    return [path for path in Path(folder).rglob("*") if path.is_file()]


@pytest.mark.ngspice
@pytest.mark.parametrize("fault", sorted(BROKEN))
def test_broken_instance_is_split_out(tmp_path, make_pool, divider, fault):
    pool = make_pool()
    outcomes = pool.run([batch(divider, BROKEN[fault])])

    assert sorted(outcomes) == ["divider0", "divider1", "divider2", "divider3"]
    for key in ("divider0", "divider1", "divider3"):
        assert outcomes[key].error is None
        assert outcomes[key].values == {"vmid": pytest.approx(0.5)}
    assert outcomes["divider2"].values is None
    assert outcomes["divider2"].error

    # Whole deck, then halves (0 1) and (2 3), then 2 and 3 alone.
    assert pool.stats.decks == 5
    assert len(cache_entries(tmp_path / "cache")) == 2


@pytest.mark.ngspice
def test_split_rerun_takes_passing_halves_from_cache(make_pool, divider):
    pool = make_pool()
    first = pool.run([batch(divider, BROKEN["measurement"])])
    second = pool.run([batch(divider, BROKEN["measurement"])])

    assert second == first
    assert (pool.stats.decks, pool.stats.cached) == (8, 3)


@pytest.mark.ngspice
def test_declared_miss_keeps_the_batch_whole(make_pool, divider):
    instances = [divider(index) for index in range(4)]
    instances[2] = divider(2, measure=".meas tran vmid2 when v(mid2)=5 rise=1", may_miss=["vmid"])
    pool = make_pool()
    outcomes = pool.run([Deck("four dividers", "", instances, step=0.1e-9, print_step=0.1e-9)])

    assert outcomes["divider2"].values == {"vmid": None}
    for key in ("divider0", "divider1", "divider3"):
        assert outcomes[key].values == {"vmid": pytest.approx(0.5)}
    assert pool.stats.decks == 1


@pytest.mark.ngspice
def test_decks_run_on_two_workers(make_pool, divider):
    decks = [Deck(f"divider {index}", "", [divider(index, bottom=f"{index + 1}k")], step=0.1e-9, print_step=0.1e-9)
             for index in range(4)]
    pool = make_pool(workers=2)
    outcomes = pool.run(decks)

    assert {key: outcome.values["vmid"] for key, outcome in outcomes.items()} == pytest.approx(
        {"divider0": 0.5, "divider1": 2 / 3, "divider2": 0.75, "divider3": 0.8})
    assert (pool.stats.decks, pool.stats.transients) == (4, 4)



def test_work_folder_held_elsewhere_stops_the_pool(make_pool, tmp_path):
    folder = tmp_path / "work" / "w0"
    folder.mkdir(parents=True)
    holder = subprocess.Popen([sys.executable, "-c", "import fcntl, sys, time\n"
                               "lock = open(sys.argv[1], 'w')\n"
                               "fcntl.lockf(lock, fcntl.LOCK_EX)\n"
                               "print('held', flush=True)\n"
                               "time.sleep(60)\n", str(folder / ".lock")], stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        with pytest.raises(PoolError, match="w0 is in use by another process"):
            make_pool().simulate("* nothing\n.end\n", 1)
    finally:
        holder.kill()
        holder.wait()
    assert make_pool().simulate("* one resistor\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", 1)[2] is False


def test_one_process_reuses_its_folders(make_pool, divider):
    # Many short runs hand each folder from thread to thread while other threads fork ngspice. With a
    # flock lock this failed 6 of 600 such runs, because a forked child held a copy of the lock.
    pool = make_pool(workers=8)
    decks = [Deck(f"divider {index}", "", [divider(index)], step=0.1e-9, print_step=0.1e-9) for index in range(200)]
    outcomes = pool.run(decks)
    assert len(outcomes) == 200
    assert all(outcome.error is None for outcome in outcomes.values())


# CPU time, decks and kinds

@pytest.mark.ngspice
def test_ngspice_run_counts_its_own_cpu_time(make_pool, divider):
    pool = make_pool()
    deck = Deck("divider", "", [divider(0)], step=0.1e-9, print_step=0.1e-9, kind="reference")
    pool.run([deck])
    assert (pool.stats.decks, pool.stats.transients) == (1, 1)
    assert pool.stats.cpu_seconds > 0
    assert pool.stats.seconds > 0
    spent = pool.stats.cpu_seconds

    pool.run([deck])
    assert (pool.stats.decks, pool.stats.cached, pool.stats.cpu_seconds) == (1, 1, spent)


@pytest.mark.ngspice
def test_kinds_are_tallied_apart(make_pool, divider):
    pool = make_pool()
    pool.run([Deck("two dividers", "", [divider(0), divider(1, bottom="2k")], step=0.1e-9, print_step=0.1e-9,
                   kind="probe"),
              Deck("one divider", "", [divider(2, bottom="3k")], step=0.1e-9, print_step=0.1e-9, kind="reference"),
              Deck("unnamed divider", "", [divider(3, bottom="4k")], step=0.1e-9, print_step=0.1e-9)])

    assert sorted(pool.stats.kinds) == ["other", "probe", "reference"]
    assert [pool.stats.kinds[kind][:2] for kind in ("probe", "reference", "other")] == [[1, 2], [1, 1], [1, 1]]
    assert all(tally[2] > 0 for tally in pool.stats.kinds.values())
    assert sum(tally[2] for tally in pool.stats.kinds.values()) == pytest.approx(pool.stats.cpu_seconds)


# failed and hung runs

@pytest.mark.ngspice
def test_failed_run_raises_with_exit_code_and_is_counted(make_pool):
    pool = make_pool()
    with pytest.raises(PoolError, match="ngspice exited with 1: "):
        pool.simulate("* bad stop time\nv1 a 0 1\nr1 a 0 1k\n.tran 1n zz\n.end\n", 1, "probe")
    assert pool.stats.decks == 1
    assert pool.stats.kinds["probe"][:2] == [1, 1]
    assert pool.stats.cpu_seconds > 0


@pytest.mark.ngspice
def test_watchdog_kills_a_hung_run(make_pool, monkeypatch):
    # A 1 ms transient at a 1 fs maximum step runs for hours.
    monkeypatch.setattr(pool_module, "WATCHDOG_SECONDS", 1)
    pool = make_pool()
    started = time.monotonic()
    with pytest.raises(PoolError, match="hung past the 1 s watchdog and was killed"):
        pool.simulate("* long transient\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.tran 1f 1m 0 1f\n"
                      ".meas tran va find v(a) at=1m\n.end\n", 1)
    assert time.monotonic() - started < 5
    assert pool.stats.decks == 1
    assert 0 < pool.stats.cpu_seconds < 2


def stand_in(tmp_path, monkeypatch, body):
    """An ngspice on PATH that runs the shell lines of body on the deck. It is a real child process,
    so it is reaped and timed like ngspice."""
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\n[ \"$1\" = -v ] && { echo '** ngspice-45 : stand-in'; exit 0; }\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{os.environ['PATH']}")


def test_garbled_output_of_a_stand_in_ngspice_fails_the_job(tmp_path, monkeypatch, make_pool, divider):
    stand_in(tmp_path, monkeypatch, "printf '\\n  Measurements for Transient Analysis\\n\\nvmid0               =  5.0000e-'\n")
    pool = make_pool()

    outcome = pool.run([Deck("divider", "", [divider(0)], step=0.1e-9, print_step=0.1e-9)])["divider0"]
    assert outcome.values is None
    assert "vmid0" in outcome.error
    assert cache_entries(tmp_path / "cache") == []
    assert pool.stats.decks == 1


# runs that ngspice stops at their very stop time

TRAN = ".tran 1e-12 2.0794e-08 0 2e-12"


@pytest.mark.parametrize("at, expected", [("2.0794e-08", True), ("2.0700e-08", False)])
def test_only_a_step_too_small_at_the_stop_is_retried(at, expected):
    output = f'doAnalyses: TRAN:  Timestep too small; time = {at}, timestep = 2.5e-24: trouble with node "vd0#branch"'
    assert pool_module._stopped_at_the_end(f"* deck\n{TRAN}\n.end\n", output) is expected


def test_later_stop_moves_only_the_stop():
    text = pool_module._later_stop(f"* deck\n{TRAN}\n.end\n", 0.37)
    assert text == "* deck\n.tran 1e-12 2.079474e-08 0 2e-12\n.end\n"


def test_stand_in_that_fails_at_the_stop_is_run_again(tmp_path, monkeypatch, make_pool, divider):
    # It fails at the stop time unless the deck's stop was moved.
    stand_in(tmp_path, monkeypatch, "if grep -q '^.tran 1e-10 1e-08 0 1e-10$' \"$2\"; then\n"
                                    "  echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 2.5e-24'; exit 1\n"
                                    "fi\n"
                                    "echo 'vmid0 = 5.000000e-01'\n")
    pool = make_pool()
    deck = Deck("divider", "", [divider(0)], step=0.1e-9, print_step=0.1e-9)

    outcome = pool.run([deck])["divider0"]
    assert outcome.values == {"vmid": 0.5}
    assert pool.stats.decks == 2


def test_run_that_keeps_failing_at_its_stop_fails(tmp_path, monkeypatch, make_pool, divider):
    stand_in(tmp_path, monkeypatch, "stop=$(awk '/^.tran/ {print $3}' \"$2\")\n"
                                    "echo \"doAnalyses: TRAN:  Timestep too small; time = $stop, timestep = 2.5e-24\"; exit 1\n")
    pool = make_pool()
    deck = Deck("divider", "", [divider(0)], step=0.1e-9, print_step=0.1e-9)

    outcome = pool.run([deck])["divider0"]
    assert "Timestep too small" in outcome.error
    assert pool.stats.decks == 1 + len(pool_module.LATE_STOPS)


# runs that ngspice gives up inside, where a PWL corner meets the clipped D source

def test_smaller_step_scales_only_the_maximum_step():
    text = pool_module._smaller_step(f"* deck\n{TRAN}\n.end\n", 0.996)
    assert text == "* deck\n.tran 1e-12 2.0794e-08 0 1.992e-12\n.end\n"


def test_stand_in_that_gives_up_inside_the_run_is_run_again_with_a_smaller_step(tmp_path, monkeypatch, make_pool, divider):
    # It gives up at 5 ns, well before the stop, unless the maximum step was changed.
    stand_in(tmp_path, monkeypatch, "if grep -q '^.tran 1e-10 1e-08 0 1e-10$' \"$2\"; then\n"
                                    "  echo 'doAnalyses: TRAN:  Timestep too small; time = 5e-09, timestep = 2.5e-24'; exit 1\n"
                                    "fi\n"
                                    "echo 'vmid0 = 5.000000e-01'\n")
    pool = make_pool()
    deck = Deck("divider", "", [divider(0)], step=0.1e-9, print_step=0.1e-9)

    outcome = pool.run([deck])["divider0"]
    assert outcome.values == {"vmid": 0.5}
    assert pool.stats.decks == 2


def test_run_that_keeps_giving_up_inside_fails(tmp_path, monkeypatch, make_pool, divider):
    stand_in(tmp_path, monkeypatch, "echo 'doAnalyses: TRAN:  Timestep too small; time = 5e-09, timestep = 2.5e-24'; exit 1\n")
    pool = make_pool()
    deck = Deck("divider", "", [divider(0)], step=0.1e-9, print_step=0.1e-9)

    outcome = pool.run([deck])["divider0"]
    assert "Timestep too small" in outcome.error
    assert pool.stats.decks == 1 + len(pool_module.STEP_SHRINKS)


def test_other_failure_is_not_run_again(tmp_path, monkeypatch, make_pool, divider):
    stand_in(tmp_path, monkeypatch, "echo 'Error: singular matrix'; exit 1\n")
    pool = make_pool()
    deck = Deck("divider", "", [divider(0)], step=0.1e-9, print_step=0.1e-9)

    outcome = pool.run([deck])["divider0"]
    assert "singular matrix" in outcome.error
    assert pool.stats.decks == 1


@pytest.mark.ngspice
def test_times_print_to_twelve_digits(make_pool):
    text = ("* rc\nv1 in 0 pwl(0 0 1n 1)\nr1 in mid 1k\nc1 mid 0 1p\n.tran 1p 5n\n"
            ".meas tran tmid when v(mid)=0.3\n.end\n")
    output, _, _ = make_pool().simulate(text, 1)
    (line,) = [line for line in output.splitlines() if line.startswith("tmid")]
    mantissa = line.split("=")[1].split("e")[0].strip()
    assert len(mantissa.replace(".", "")) >= 12


@pytest.mark.parametrize("order", [1, -1])
def test_sample_is_the_last_deck_of_its_kind(make_pool, divider, order):
    decks = [Deck(f"divider {bottom}", "", [divider(0, bottom=bottom)], step=0.1e-9, print_step=0.1e-9, kind="probe")
             for bottom in ("1k", "3k")][::order]
    pool = make_pool()
    pool.run(decks[:1])
    pool.run(decks[1:])
    assert pool.samples["probe"] == decks[1].text()
