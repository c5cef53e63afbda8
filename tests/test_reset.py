"""The recovery and removal pass rules on made-up measurements."""

import pytest

from blameshift.reset import recovery, removal

VDD = 1.2
PS = 1e-12
DEADLINE = 1000 * PS


def captured(settle, last=None, worst=1.15, end=1.19):
    """Measurements of a deck whose Q rises once at 900 ps and enters the high band at settle."""
    return {"tfirst": 900 * PS, "tlast": 900 * PS if last is None else last, "tsettle": settle,
            "vworst": worst, "vend": end, "vdead": 1.1}


@pytest.mark.parametrize("settle, passed", [(DEADLINE - 0.001 * PS, True), (DEADLINE, True),
                                            (DEADLINE + 0.001 * PS, False)])
def test_recovery_capture_just_inside_and_just_after_the_deadline(settle, passed):
    found = recovery(captured(settle), DEADLINE, VDD)

    assert found.passed is passed
    assert found.excess == pytest.approx(settle - DEADLINE, abs=1e-18)
    assert ("past the deadline" in found.note) is not passed


def test_recovery_without_a_capture_fails():
    found = recovery({"tfirst": None, "tlast": None, "tsettle": None, "vworst": 0.0, "vend": 0.0, "vdead": 0.0},
                     DEADLINE, VDD)

    assert not found.passed and found.note == "Q never captured the 1"


def test_recovery_that_glitches_fails():
    found = recovery(captured(DEADLINE - 50 * PS, last=950 * PS), DEADLINE, VDD)

    assert not found.passed and found.note == "Q glitched"


@pytest.mark.parametrize("q_high, qn_low, passed, note", [
    (0.1 * VDD - 0.001, 0.9 * VDD + 0.001, True, ""),
    (0.1 * VDD + 0.001, VDD, False, "Q rose to 10% of the supply"),
    # Q stays reset while Q_N glitches low
    (0.0, 0.9 * VDD - 0.001, False, "Q_N fell to 90% of the supply"),
    (0.0, 0.5 * VDD, False, "Q_N fell to 50% of the supply"),
])
def test_removal_holds_both_outputs(q_high, qn_low, passed, note):
    found = removal({"q_high": q_high, "qn_low": qn_low}, VDD)

    assert found.passed is passed
    assert found.note == note


@pytest.mark.parametrize("values", [{"q_high": 0.0}, {"qn_low": VDD}, {"q_high": None, "qn_low": VDD}])
def test_removal_with_a_measurement_missing_fails(values):
    with pytest.raises(ValueError, match="the removal deck gave no"):
        removal(values, VDD)


@pytest.mark.parametrize("first, second", [(0.2, 0.5), (0.5, 0.2)])
def test_removal_intrusion_is_the_larger_in_either_order(first, second):
    found = removal({"q_high": 0.1 * VDD + first, "qn_low": 0.9 * VDD - second}, VDD)

    assert found.intrusion == pytest.approx(max(first, second))
    # Volts are no time to interpolate a zero from, so the ray bisects.
    assert found.excess is None


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_clear_takes_the_slowest_side_state_in_either_order(monkeypatch, order):
    """Four side states with made-up delays: the slowest delay and its own transition are written."""
    import types
    from blameshift import reset
    delays = {(1, 1): 200e-12, (1, 0): 260e-12, (0, 1): 230e-12, (0, 0): 210e-12}
    transitions = {(1, 1): 15e-12, (1, 0): 17e-12, (0, 1): 30e-12, (0, 0): 12e-12}
    monkeypatch.setattr(reset, "SIDES", tuple(reset.SIDES[number] for number in order))

    def pool_run(decks):
        found = {}
        for deck in decks:
            for made in deck.instances:
                side = (int(made.key[-3]), int(made.key[-1]))
                found[made.key] = types.SimpleNamespace(error=None, values={
                    "t50": made.edge + delays[side], "t20": 1e-9, "t80": 1e-9 + transitions[side]})
        return found

    roles = types.SimpleNamespace(all_outputs=lambda: [("Q", False)], ties=(("RESET_B", "vdd"),), clock="CLK", data="D",
                                  output="Q")
    context = types.SimpleNamespace(cell="dff", roles=roles, vdd=1.2, settings={"delay": {"max_step_ps": 2}},
                                    head=lambda step=None: "", per_deck=1, pool=types.SimpleNamespace(run=pool_run),
                                    cell_line=lambda index, nets=None: f"x{index}", output_node=lambda pin, index: f"q{index}")

    found = reset.simulate_clear(context, [(20e-12, 1e-15)], "test")

    assert found[(20e-12, 1e-15)]["Q"] == {"cell_fall": pytest.approx(260e-12), "fall_transition": pytest.approx(17e-12)}


# Tightness of the written recovery and removal entries, with their guard

def tight_case(tmp_path, cases, monkeypatch, recovery_guard, later=0.0):
    """reset.tight on the library written from tests/cases/run_reset with a reset guard file; a probe passes
    where it lies at or past its arc's zero (value less bound), which lies later by ps for the first recovery
    entry. Returns its problems and the values probed."""
    from types import SimpleNamespace
    from blameshift import reset as reset_module
    from blameshift.guard import write as write_guard
    from blameshift.run import read_csv
    from conftest import guarded_reset_run
    folder, lib, guard_path = guarded_reset_run(tmp_path, [[1.0, 2.0], [3.0, 4.0]])
    grid = [0.0186, 2.5074]
    zeros = {}
    for row in read_csv(folder / "arcs.csv"):
        if row["table"] in ("recovery_rising", "removal_rising"):
            key = (row["table"].split("_")[0], round(float(row["index_1"]), 6), round(float(row["index_2"]), 6))
            zeros[key] = (float(row["value"]) - float(row["bound"])) * 1e-9
    zeros[("recovery", 0.0186, 0.0186)] += later * PS
    probed = []

    def single(context, probes, tag):
        found = []
        for bench, value in probes:
            probed.append(value)
            zero = zeros[bench.kind, round(bench.clock_slew * 1e9, 6), round(bench.reset_slew * 1e9, 6)]
            found.append(reset_module.ResetVerdict(value >= zero - 1e-18, note="" if value >= zero else "Q settled late"))
        return found

    monkeypatch.setattr(reset_module, "run_references", lambda *arguments: None)
    monkeypatch.setattr(reset_module, "single", single)
    write_guard(guard_path, {("reset", "recovery"): recovery_guard, ("reset", "removal"): [[0.0] * 2] * 2}, grid, grid, "test")
    context = SimpleNamespace(cell="sg13g2_dfrbp_1", roles=SimpleNamespace(ties=[("RESET_B", 1)], clock="CLK"),
                              settings={"reset": {"guard": str(guard_path)}}, step=2.5 * PS,
                              reset_clock_slews=[value * 1e-9 for value in grid], reset_slews=[value * 1e-9 for value in grid])
    return reset_module.tight(context, lib, read_csv(folder / "arcs.csv")), probed


def test_entry_equal_to_its_value_and_guard_is_tight(tmp_path, cases, monkeypatch):
    (entries, problems), probed = tight_case(tmp_path, cases, monkeypatch, [[1.0, 2.0], [3.0, 4.0]])

    assert entries == 8 and problems == []
    # The run's value is pulled in, not the guarded entry: recovery 0.323 ns less its 0.3 ps bound and 2 ps
    assert any(abs(value - (0.323e-9 - 0.3 * PS - 2 * PS)) < 1e-15 for value in probed)


def test_entry_without_its_guard_fails(tmp_path, cases, monkeypatch):
    # The library was written with a 3 ps guard at clock 2.5074 ns and RESET_B 0.0186 ns; the file now says 0.
    (_, problems), _ = tight_case(tmp_path, cases, monkeypatch, [[1.0, 2.0], [0.0, 4.0]])

    assert problems == ["recovery_rising at clock 2.5074 ns, RESET_B 0.0186 ns is 326.00 ps, but the run found 323.00 ps "
                        "and its guard is 0.00 ps"]


@pytest.mark.parametrize("kind, sign", [("recovery", -1), ("removal", 1)])
def test_release_lies_before_the_clock_for_recovery_and_after_it_for_removal(kind, sign):
    from types import SimpleNamespace
    from blameshift.reset import ResetBench
    bench = ResetBench(SimpleNamespace(vdd=VDD), kind, 100 * PS, 300 * PS)

    # A larger value is more pessimistic for both: the release moves away from the edge's safe side.
    assert bench.release(80 * PS) - bench.clock_mid == pytest.approx(sign * 80 * PS, abs=1e-18)
    assert bench.release(-20 * PS) - bench.clock_mid == pytest.approx(-sign * 20 * PS, abs=1e-18)
    # The ray's far end is a release far on the passing side of the edge.
    assert sign * (bench.release(bench.far) - bench.clock_mid) >= 2e-9


@pytest.mark.parametrize("later, passes", [(1.2, True), (1.4, False)])
def test_entry_must_pass_at_its_written_value(tmp_path, cases, monkeypatch, later, passes):
    # Recovery at 18.6/18.6 ps is 317 ps with a 0.3 ps bound and a 1 ps guard, so written at 318 ps: its zero may
    # lie up to 1.3 ps later than the run found before the written value fails.
    (_, problems), _ = tight_case(tmp_path, cases, monkeypatch, [[1.0, 2.0], [3.0, 4.0]], later=later)

    failing = [problem for problem in problems if "at its written value it fails" in problem]
    assert (failing == []) is passes
