import csv

import pytest

from blameshift.cache import Cache
from blameshift.config import load
from blameshift.context import Context, spiceinit
from blameshift.contour import PS, Bench, pair_instances
from blameshift.liberty import write
from blameshift.pairs import check, tight
from blameshift.run import read_csv
from blameshift.pool import Pool

from conftest import CELL, ROOT

pytestmark = pytest.mark.ngspice


@pytest.fixture
def context(tmp_path, cell_netlist):
    settings = load(ROOT / "configs" / "sky130hd_tt.toml")
    # The hand-made runs of tests/cases are written without the project's interpolation guard.
    settings["constraint"].pop("guard")
    pool = Pool(workers=4, cache=Cache(tmp_path / "cache"), work=tmp_path / "work", spiceinit=spiceinit(settings))
    return Context(settings, CELL, pool, cell_netlist)


FAST, SLOW = 10 * PS, 1500 * PS


def rows_at(cases, lead, trail):
    with open(cases / "run_knee" / "constraints.csv") as handle:
        return {row["edge"]: row for row in csv.DictReader(handle)
                if float(row["lead_slew_ns"]) * 1e-9 == pytest.approx(lead) and float(row["trail_slew_ns"]) * 1e-9 == pytest.approx(trail)}


@pytest.fixture
def knees(cases):
    return {edge: (float(row["s_written_ps"]) * PS, float(row["h_written_ps"]) * PS)
            for edge, row in rows_at(cases, FAST, FAST).items()}


@pytest.fixture
def written(cases, tmp_path):
    paths, left_out = write(cases / "run_knee", tmp_path, "test")
    assert not left_out
    return paths[0]


def test_written_pairs_pass(context, written):
    results = check(context, written) + check(context, written, mixed=True)

    assert len(results) == 8
    assert all(result.passed for result in results), [result.line() for result in results]


def test_entries_are_tight(context, cases, written):
    count, problems = tight(context, written, read_csv(cases / "run_knee" / "constraints.csv"), "largest_knee")

    assert count == 8
    assert not problems


def test_doubled_entry_is_not_tight(context, cases, written):
    text = written.read_text()
    start = text.index("timing_type : setup_rising")
    values = text.index("values (", start)
    first = text.index('"', values) + 1
    end = text.index(",", first)
    written.write_text(text[:first] + f"{2 * float(text[first:end]):.6g}" + text[end:])

    _, problems = tight(context, written, read_csv(cases / "run_knee" / "constraints.csv"), "largest_knee")

    assert any("but the point that sets it gives" in problem for problem in problems)


def test_entry_without_its_guard_is_not_tight(context, cases, written, tmp_path):
    from blameshift.guard import write
    from blameshift.liberty import read_constraints
    clocks, datas, _ = read_constraints(written, CELL)["setup_rising", "rise_constraint"]
    # A 3 ps guard on the rising-D hold at the first grid point only; the file was written without it.
    found = {(edge, entry): [[0.0] * len(datas) for _ in clocks] for edge in ("rise", "fall") for entry in ("setup", "hold")}
    found["rise", "hold"][0][0] = 3.0
    path = tmp_path / "guard.json"
    write(path, found, clocks, datas, "test")
    context.settings["constraint"]["guard"] = str(path)

    _, problems = tight(context, written, read_csv(cases / "run_knee" / "constraints.csv"), "largest_knee")

    assert len(problems) == 1
    assert problems[0].startswith(f"hold_rising fall_constraint at clock {clocks[0]:g} ns, data {datas[0]:g} ns")
    assert "but the point that sets it and its guard give" in problems[0]


def test_pair_from_swapped_edges_fails(context, knees):
    slew = 10 * PS
    rise, fall = Bench(context, "rise", slew, slew, slew), Bench(context, "fall", slew, slew, slew)

    verdicts = pair_instances(context, [(rise, knees["rise"][0], knees["fall"][1]),
                                        (fall, knees["fall"][0], knees["rise"][1])], context.step, "swapped")

    assert not all(verdict.passed for verdict in verdicts.values())


@pytest.mark.parametrize("edge, trail", [("rise", FAST), ("fall", FAST), ("rise", SLOW)])
def test_knee_against_second_simulation(context, cases, edge, trail):
    """The written knee passes, and the same point pulled 2 ps in along the diagonal fails."""
    row = rows_at(cases, FAST, trail)[edge]
    bench = Bench(context, edge, FAST, FAST, trail)
    setup, hold = float(row["s_written_ps"]) * PS, float(row["h_written_ps"]) * PS

    verdicts = pair_instances(context, [(bench, setup, hold), (bench, setup - 2 * PS, hold - 2 * PS)],
                              context.step, f"second {edge} {trail / PS:g}")

    assert verdicts[0].passed
    assert not verdicts[1].passed


@pytest.fixture
def asymptotes(cases):
    return {edge: (float(row["s_inf_ps"]) * PS, float(row["h_inf_ps"]) * PS) for edge, row in rows_at(cases, FAST, FAST).items()}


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
