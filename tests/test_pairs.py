import csv

import pytest

from blameshift.cache import Cache
from blameshift.config import load
from blameshift.context import Context, spiceinit
from blameshift.contour import PS, Bench, pair_instances
from blameshift.liberty import write
from blameshift.pairs import check
from blameshift.pool import Pool

from conftest import CELL, ROOT

pytestmark = pytest.mark.ngspice


@pytest.fixture
def context(tmp_path, cell_netlist):
    settings = load(ROOT / "configs" / "sky130hd_tt.toml")
    pool = Pool(workers=4, cache=Cache(tmp_path / "cache"), work=tmp_path / "work", spiceinit=spiceinit(settings))
    return Context(settings, CELL, pool, cell_netlist)


@pytest.fixture
def knees(cases):
    with open(cases / "run_knee" / "constraints.csv") as handle:
        return {row["edge"]: (float(row["s_written_ps"]) * PS, float(row["h_written_ps"]) * PS) for row in csv.DictReader(handle)}


def test_written_pairs_pass(context, cases, tmp_path):
    paths, left_out = write(cases / "run_knee", tmp_path, "test")

    results = check(context, paths[0])

    assert not left_out
    assert len(results) == 2
    assert all(result.passed for result in results), [result.line() for result in results]


def test_pair_from_swapped_edges_fails(context, knees):
    slew = 10 * PS
    rise, fall = Bench(context, "rise", slew, slew, slew), Bench(context, "fall", slew, slew, slew)

    verdicts = pair_instances(context, [(rise, knees["rise"][0], knees["fall"][1]),
                                        (fall, knees["fall"][0], knees["rise"][1])], context.step, "swapped")

    assert not all(verdict.passed for verdict in verdicts.values())


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_knee_against_second_simulation(context, knees, edge):
    """The written pair passes, and the same point pulled 2 ps in along the diagonal fails."""
    slew = 10 * PS
    bench = Bench(context, edge, slew, slew, slew)
    setup, hold = knees[edge]

    verdicts = pair_instances(context, [(bench, setup, hold), (bench, setup - 2 * PS, hold - 2 * PS)],
                              context.step, f"second {edge}")

    assert verdicts[0].passed
    assert not verdicts[1].passed


@pytest.fixture
def asymptotes(cases):
    with open(cases / "run_knee" / "constraints.csv") as handle:
        return {row["edge"]: (float(row["s_inf_ps"]) * PS, float(row["h_inf_ps"]) * PS) for row in csv.DictReader(handle)}


def test_asymptotes_against_second_simulation(context, asymptotes):
    """With the other edge far away, 2 ps outside each asymptote passes and 2 ps inside fails."""
    slew = 10 * PS
    bench = Bench(context, "rise", slew, slew, slew)
    setup, hold = asymptotes["rise"]
    far = bench.far

    verdicts = pair_instances(context, [(bench, setup + 2 * PS, far), (bench, setup - 2 * PS, far),
                                        (bench, far, hold + 2 * PS), (bench, far, hold - 2 * PS)],
                              context.step, "asymptotes")

    assert [verdicts[number].passed for number in range(4)] == [True, False, True, False]
