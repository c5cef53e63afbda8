# Shared paths, the resistor-divider instance and pools kept inside tmp_path

from pathlib import Path

import pytest

from blameshift.cache import Cache
from blameshift.pool import Instance, Pool

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def cases():
    return TESTS / "cases"


@pytest.fixture
def cell_netlist():
    return TESTS / "fixtures" / f"{CELL}.spice"


@pytest.fixture
def settings_path():
    return ROOT / "configs" / "sky130hd_tt.toml"


def divider_instance(index, bottom="1k", measure=None, extra=(), may_miss=()):
    """1 V across 1k over `bottom`, with vmid read at 5 ns."""
    body = [f"v{index} in{index} 0 1", f"r{index}a in{index} mid{index} 1k", f"r{index}b mid{index} 0 {bottom}",
            *extra]
    measure = measure or f".meas tran vmid{index} find v(mid{index}) at=5n"
    return Instance(key=f"divider{index}", body="\n".join(body), measures=[measure], names=["vmid"],
                    may_miss=frozenset(may_miss), stop=10e-9, index=index)


@pytest.fixture
def divider():
    return divider_instance


@pytest.fixture
def make_pool(tmp_path):
    """Pools that share one cache folder in tmp_path, so a second pool sees the first one's entries."""
    def make(spiceinit="", workers=1):
        return Pool(workers=workers, cache=Cache(tmp_path / "cache"), work=tmp_path / "work", spiceinit=spiceinit)
    return make


def assert_same_clock_to_q(plain, other):
    """Clock-to-Q and settle of two contexts of one cell at the 0.5 ns slew pair agree.

    The wrappers add zero-volt sources and nodes, which move the time steps a little (about 0.001 ps
    here). We allow 0.01 ps on clock-to-Q and settle, a twenty-fifth of the 0.25 ps bisection term.
    """
    from blameshift.contour import Bench, run_references

    found = []
    for context in (plain, other):
        bench = Bench(context, "rise", 0.5e-9, 0.5e-9, 0.5e-9)
        run_references(context, [bench], context.step, "full")
        found.append(bench.references[context.step])
    (crossing, settle), (other_crossing, other_settle) = found
    assert 100e-12 < crossing < settle < 1000e-12
    assert other_crossing == pytest.approx(crossing, abs=0.01e-12)
    assert other_settle == pytest.approx(settle, abs=0.01e-12)



def guarded_reset_run(tmp_path, recovery_guard):
    """tests/cases/run_reset copied with a 2 by 2 reset grid and a reset guard file, its Liberty written;
    returns (run folder, Liberty path, guard path)."""
    import json
    import shutil
    from blameshift.guard import write as write_guard
    from blameshift.liberty import write
    folder = tmp_path / "run"
    shutil.copytree(TESTS / "cases" / "run_reset", folder)
    grid = [0.0186, 2.5074]
    guard_path = tmp_path / "reset_guard.json"
    write_guard(guard_path, {("reset", "recovery"): recovery_guard, ("reset", "removal"): [[0.0] * 2] * 2}, grid, grid, "test")
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["settings"]["reset"] = {"clock_slews_ns": grid, "reset_slews_ns": grid, "guard": str(guard_path)}
    (folder / "manifest.json").write_text(json.dumps(manifest))
    paths, _ = write(folder, tmp_path / "out", "test")
    return folder, paths[0], guard_path
