import fcntl
from pathlib import Path

import pytest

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
    # flock conflicts between two opens even in one process, as between two blameshift runs.
    folder = tmp_path / "work" / "w0"
    folder.mkdir(parents=True)
    with open(folder / ".lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(PoolError, match="w0 is in use by another process"):
            make_pool().simulate("* nothing\n.end\n", 1)
    assert make_pool().simulate("* one resistor\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", 1)[2] is False
