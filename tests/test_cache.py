from pathlib import Path

import pytest

from blameshift import cache as cache_module
from blameshift.cache import Cache, CacheError, deck_key
from blameshift.pool import Deck

DECK = """* divider
.include {include}
v1 in 0 1
r1 in mid {{rtop}}
r2 mid 0 {{rbot}}
.tran 0.1n 10n
.meas tran vmid0 find v(mid) at=5n
.end
"""


def cache_entries(folder):
    return [path for path in Path(folder).rglob("*") if path.is_file()]


def divider_deck(divider, head):
    return Deck("divider", head, [divider(0, bottom="{rbot}")], step=0.1e-9, print_step=0.1e-9)


# included files enter the key

@pytest.mark.ngspice
def test_changed_include_misses(tmp_path, make_pool, divider):
    params = tmp_path / "params.inc"
    params.write_text(".param rbot=1k\n")
    deck = divider_deck(divider, f".include {params}")
    pool = make_pool()

    first = pool.run([deck])["divider0"]
    second = pool.run([deck])["divider0"]
    assert first.values == {"vmid": pytest.approx(0.5)}
    assert second.values == first.values
    assert (pool.stats.decks, pool.stats.cached) == (1, 1)

    params.write_text(".param rbot=3k\n")
    third = pool.run([deck])["divider0"]
    assert third.values == {"vmid": pytest.approx(0.75)}
    assert (pool.stats.decks, pool.stats.cached) == (2, 1)


@pytest.mark.ngspice
def test_nested_include_enters_key(tmp_path):
    (tmp_path / "outer.inc").write_text(".param rtop=1k\n.include inner.inc\n")
    inner = tmp_path / "inner.inc"
    inner.write_text(".param rbot=1k\n")
    text = DECK.format(include="outer.inc")

    before = deck_key(text, "", tmp_path)
    inner.write_text(".param rbot=3k\n")
    changed = deck_key(text, "", tmp_path)
    inner.write_text(".param rbot=1k\n")
    restored = deck_key(text, "", tmp_path)

    assert changed != before
    assert restored == before


@pytest.mark.ngspice
def test_unchanged_files_keep_the_key(tmp_path):
    (tmp_path / "params.inc").write_text(".param rtop=1k rbot=1k\n")
    text = DECK.format(include="params.inc")
    assert deck_key(text, "", tmp_path) == deck_key(text, "", tmp_path)
    assert deck_key(text, "", tmp_path) != deck_key(text.replace("at=5n", "at=6n"), "", tmp_path)


@pytest.mark.ngspice
def test_spiceinit_enters_key(tmp_path):
    (tmp_path / "params.inc").write_text(".param rtop=1k rbot=1k\n")
    text = DECK.format(include="params.inc")
    assert deck_key(text, "set ngbehavior=hsa\n", tmp_path) != deck_key(text, "", tmp_path)


@pytest.mark.ngspice
def test_missing_include_fails(tmp_path):
    with pytest.raises(CacheError, match="absent.inc"):
        deck_key(DECK.format(include="absent.inc"), "", tmp_path)


# sourcepath

@pytest.mark.ngspice
def test_sourcepath_reference(tmp_path, monkeypatch, make_pool, divider):
    models = tmp_path / "models"
    models.mkdir()
    params = models / "params.inc"
    params.write_text(".param rbot=1k\n")

    # ngspice never sees this same-named file from the pool's worker folder, so the key must not either.
    monkeypatch.chdir(tmp_path)
    (tmp_path / "params.inc").write_text(".param rbot=1k\n")

    pool = make_pool(spiceinit=f"setcs sourcepath = ( {models} )\n")
    deck = divider_deck(divider, ".include params.inc")
    assert pool.run([deck])["divider0"].values == {"vmid": pytest.approx(0.5)}

    params.write_text(".param rbot=3k\n")
    assert pool.run([deck])["divider0"].values == {"vmid": pytest.approx(0.75)}
    assert (pool.stats.decks, pool.stats.cached) == (2, 0)


@pytest.mark.ngspice
def test_including_folder_wins_over_sourcepath(tmp_path):
    local, models = tmp_path / "deck", tmp_path / "models"
    local.mkdir()
    models.mkdir()
    (local / "params.inc").write_text(".param rtop=1k rbot=1k\n")
    (models / "params.inc").write_text(".param rtop=1k rbot=1k\n")
    spiceinit = f"setcs sourcepath = ( {models} )\n"
    text = DECK.format(include="params.inc")

    before = deck_key(text, spiceinit, local)
    (models / "params.inc").write_text(".param rtop=1k rbot=2k\n")
    assert deck_key(text, spiceinit, local) == before
    (local / "params.inc").write_text(".param rtop=1k rbot=2k\n")
    assert deck_key(text, spiceinit, local) != before


# interrupted writes

KEY = "ab" * 32
OUTPUT = "vmid0               =  5.000000e-01\n" * 50


def test_put_then_get(tmp_path):
    cache = Cache(tmp_path)
    assert cache.get(KEY) is None
    cache.put(KEY, OUTPUT)
    assert cache.get(KEY) == OUTPUT
    assert (cache.hits, cache.misses) == (1, 1)


def test_write_killed_before_rename_leaves_no_entry(tmp_path, monkeypatch):
    def killed(source, target):
        raise KeyboardInterrupt

    cache = Cache(tmp_path)
    monkeypatch.setattr(cache_module.os, "replace", killed)
    with pytest.raises(KeyboardInterrupt):
        cache.put(KEY, OUTPUT)
    monkeypatch.undo()

    assert not cache.path(KEY).exists()
    assert cache.get(KEY) is None
    assert cache_entries(tmp_path) == []


def test_write_failing_midway_leaves_no_entry(tmp_path, monkeypatch):
    write_bytes = Path.write_bytes

    def half(self, data):
        write_bytes(self, data[:len(data) // 2])
        raise OSError(28, "No space left on device")

    cache = Cache(tmp_path)
    monkeypatch.setattr(Path, "write_bytes", half)
    with pytest.raises(OSError):
        cache.put(KEY, OUTPUT)
    monkeypatch.undo()

    assert not cache.path(KEY).exists()
    assert cache.get(KEY) is None
    assert cache_entries(tmp_path) == []


def test_temporary_left_by_a_killed_process_is_never_read(tmp_path):
    cache = Cache(tmp_path)
    path = cache.path(KEY)
    path.parent.mkdir(parents=True)
    path.with_name(f".{path.name}.12345.tmp").write_text(OUTPUT[:100])
    assert cache.get(KEY) is None


# failed runs

@pytest.mark.ngspice
def test_failed_run_leaves_no_entry(tmp_path, make_pool, divider):
    broken = divider(0, extra=["d0 mid0 0 nosuchdiode"])
    deck = Deck("divider with an unknown model", "", [broken], step=0.1e-9, print_step=0.1e-9)
    pool = make_pool()

    for _ in range(2):
        outcome = pool.run([deck])["divider0"]
        assert outcome.values is None
        assert "exited with 1" in outcome.error
    assert cache_entries(tmp_path / "cache") == []
    assert (pool.stats.decks, pool.stats.cached) == (2, 0)



@pytest.mark.ngspice
def test_environment_settings_enter_key(tmp_path):
    (tmp_path / "params.inc").write_text(".param rtop=1k rbot=1k\n")
    text = DECK.format(include="params.inc")
    twelve = deck_key(text, "", tmp_path, {"NGSPICE_MEAS_PRECISION": "12"})
    assert twelve != deck_key(text, "", tmp_path)
    assert twelve != deck_key(text, "", tmp_path, {"NGSPICE_MEAS_PRECISION": "6"})


@pytest.mark.ngspice
def test_incl_enters_key(tmp_path):
    params = tmp_path / "params.inc"
    params.write_text(".param rtop=1k rbot=1k\n")
    text = DECK.format(include="params.inc").replace(".include", ".incl")
    before = deck_key(text, "", tmp_path)
    params.write_text(".param rtop=1k rbot=3k\n")
    assert deck_key(text, "", tmp_path) != before
