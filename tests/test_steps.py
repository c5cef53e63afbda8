# A step per ray: halving a point over its bound, stand-ins by steepness, and the step they carry

import pytest

from blameshift import config, contour
from blameshift.context import Context
from blameshift.contour import NS, PS, Verdict

CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def context(settings_path, cell_netlist):
    """A real context on a one-data-slew grid of three clock slews; the proof pair is the first corner, so
    the middle clock's rays measure no term of their own."""
    context = Context(config.load(settings_path), CELL, None, cell_netlist)
    context.constraint_clock_slews = [0.01 * NS, 0.5 * NS, 1.5 * NS]
    context.constraint_data_slews = [0.5 * NS]
    context.proof_pair = (0.01 * NS, 0.5 * NS)
    return context


def simulated(monkeypatch, slopes, terms, traced):
    """Replaces the simulating stages. Every ray brackets its zero 0.1 ps wide (a 0.05 ps bisection term)
    with the excess slope slopes(kind, clock) in ps of excess a ps of u, and its half-step rerun moves the
    zero by terms(kind, clock, step) ps. traced gets (kind, clock in ns, step in ps) for every trace."""
    def references(context, benches, step, tag):
        for bench in benches:
            bench.references.setdefault(step, (300 * PS, 320 * PS))

    def advance(context, tracks, step, tag, report=None):
        for track in tracks:
            track.step = track.step or step
            traced.append((track.kind, round(track.bench.clock_slew / NS, 3), round(track.step / PS, 3)))
            middle = track.ray.length / 2
            slope = slopes(track.kind, round(track.bench.clock_slew / NS, 3))
            track.ray.add(middle - 0.05 * PS, Verdict(True, -0.05 * PS * slope))
            track.ray.add(middle + 0.05 * PS, Verdict(False, 0.05 * PS * slope))

    def rerun(context, tracks, step, zeros=None):
        return {id(track): terms(track.kind, round(track.bench.clock_slew / NS, 3), round(2 * step / PS, 3)) * PS
                for track in tracks}

    monkeypatch.setattr(contour, "run_references", references)
    monkeypatch.setattr(contour, "advance", advance)
    monkeypatch.setattr(contour, "rerun", rerun)


def test_point_just_over_is_halved_and_met(monkeypatch, context):
    # At the run's 5 ps step the setup asymptote has 0.05 + 0.97 ps, so it is traced again at 2.5 ps.
    traced = []
    simulated(monkeypatch, lambda kind, clock: 1.0,
              lambda kind, clock, step: 0.97 if (kind, step) == ("setup", 5.0) else 0.2, traced)

    results = contour.characterize(context, proof_only=True, whole=False)

    result = results["rise", 0.01 * NS, 0.5 * NS, 0.5 * NS]
    assert result.terms["setup"]["bisection"] == pytest.approx(0.05 * PS)
    assert result.terms["setup"]["step"] == pytest.approx(2.5 * PS)
    assert result.terms["setup"]["timestep"] == pytest.approx(0.2 * PS)
    assert result.bounds["setup"] == pytest.approx(0.25 * PS)
    assert result.met
    assert ("setup", 0.01, 2.5) in traced and ("hold", 0.01, 2.5) not in traced


def test_point_still_over_after_two_halvings_is_unmet(monkeypatch, context):
    traced = []
    simulated(monkeypatch, lambda kind, clock: 1.0, lambda kind, clock, step: 0.97 if kind == "hold" else 0.2, traced)

    results = contour.characterize(context, proof_only=True, whole=False)

    result = results["fall", 0.01 * NS, 0.5 * NS, 0.5 * NS]
    assert result.terms["hold"]["step"] == pytest.approx(1.25 * PS)
    assert result.bounds["hold"] == pytest.approx(1.02 * PS)
    assert not result.met
    assert any(note.startswith("hold bound") for note in result.notes)
    assert ("hold", 0.01, 0.625) not in traced


def grid_run(monkeypatch, context, slopes, terms):
    traced = []
    simulated(monkeypatch, slopes, terms, traced)
    context.proof_pair = (0.01 * NS, 0.5 * NS)
    results = contour.characterize(context, proof_only=False)
    return {key[:2]: result for key, result in results.items()}, traced


def test_corner_that_needs_half_the_step_takes_its_neighbour_along(monkeypatch, context):
    # The 1.5 ns corner's knee is the steepest and over the bound at 5 ps; the middle clock's knee, which
    # measures nothing of its own, must then be traced at the 2.5 ps step that stands in for it.
    def slopes(kind, clock):
        return {0.01: 2.0, 0.5: 1.0, 1.5: 0.5}[clock]

    def terms(kind, clock, step):
        return 0.9 if (kind, clock, step) == ("knee", 1.5, 5.0) else 0.1

    results, traced = grid_run(monkeypatch, context, slopes, terms)

    corner, middle = results["rise", 1.5 * NS], results["rise", 0.5 * NS]
    assert corner.terms["knee"]["step"] == pytest.approx(2.5 * PS) and corner.terms["knee"]["timestep_measured"]
    assert middle.terms["knee"]["step"] == pytest.approx(2.5 * PS)
    assert not middle.terms["knee"]["timestep_measured"]
    assert middle.terms["knee"]["timestep"] == pytest.approx(0.1 * PS)
    assert ("knee", 0.5, 2.5) in traced
    # The asymptotes stood in from a corner at the run's step stay there.
    assert middle.terms["setup"]["step"] == pytest.approx(5 * PS)


@pytest.mark.parametrize("steeper", [0.01, 1.5])
def test_stand_in_comes_from_a_ray_at_least_as_steep(monkeypatch, context, steeper):
    # Two measured corners of unequal steepness in both orders; the middle clock's rays lie between them
    # and must take the steeper corner's term, never the shallower one's.
    shallow = 1.5 if steeper == 0.01 else 0.01

    def slopes(kind, clock):
        return {steeper: 0.5, 0.5: 1.0, shallow: 2.0}[clock]

    def terms(kind, clock, step):
        return {steeper: 0.3, shallow: 0.1}.get(clock, 0.2)

    results, _ = grid_run(monkeypatch, context, slopes, terms)

    for kind in ("setup", "hold", "knee"):
        assert results["fall", 0.5 * NS].terms[kind]["timestep"] == pytest.approx(0.3 * PS)
        assert not results["fall", 0.5 * NS].terms[kind]["timestep_measured"]


def test_ray_steeper_than_every_measured_one_measures_its_own(monkeypatch, context):
    def slopes(kind, clock):
        return {0.01: 2.0, 0.5: 0.25, 1.5: 1.0}[clock]

    results, _ = grid_run(monkeypatch, context, slopes, lambda kind, clock, step: 0.4 if clock == 0.5 else 0.1)

    middle = results["rise", 0.5 * NS]
    assert middle.terms["knee"]["timestep_measured"]
    assert middle.terms["knee"]["timestep"] == pytest.approx(0.4 * PS)


def test_stand_in_takes_the_largest_term_and_finest_step_of_the_eligible():
    def track(slope, step):
        ray = contour.Ray("knee", 100 * PS)
        ray.add(10 * PS, Verdict(True, -slope * PS))
        ray.add(12 * PS, Verdict(False, slope * PS))
        return contour.Track(None, "knee", ray, step=step)

    own = track(1.0, 5 * PS)
    near, steep, shallow = (contour.Measured(track(0.8, 5 * PS), "knee", "rise", 0.2 * PS),
                            contour.Measured(track(0.2, 2.5 * PS), "knee", "rise", 0.15 * PS),
                            contour.Measured(track(4.0, 5 * PS), "knee", "rise", 0.9 * PS))
    for order in ([near, steep, shallow], [shallow, steep, near]):
        assert contour.stand_in(own, "knee", "rise", order) == (pytest.approx(0.2 * PS), pytest.approx(2.5 * PS))
    assert contour.stand_in(own, "knee", "fall", [near, steep]) is None
    assert contour.stand_in(own, "setup", "rise", [near, steep]) is None


def test_knee_over_by_its_asymptotes_halves_them_too(monkeypatch, context):
    # Asymptotes at 0.05 + 0.85 ps each put 0.9 ps on the knee, whose own 0.05 + 0.1 ps make 1.05 ps.
    traced = []
    simulated(monkeypatch, lambda kind, clock: 1.0,
              lambda kind, clock, step: 0.85 if kind != "knee" and step == 5.0 else 0.1, traced)

    result = contour.characterize(context, proof_only=True, whole=False)["rise", 0.01 * NS, 0.5 * NS, 0.5 * NS]

    assert {kind: result.terms[kind]["step"] / PS for kind in ("setup", "hold", "knee")} == pytest.approx(
        {"setup": 2.5, "hold": 2.5, "knee": 2.5})
    assert result.knee_bound == pytest.approx((0.05 + 0.1) * PS + (0.05 + 0.1) * PS)
    assert result.met


# Pairs and pulled-in entries at the finest step of the points that set them

def test_pairs_run_at_the_finest_step_of_their_two_entries(monkeypatch, context, cases, tmp_path):
    from blameshift import pairs
    from blameshift.liberty import write
    from blameshift.run import read_csv

    path, = write(cases / "run_knee", tmp_path, "test")[0]
    # The hand-made run is written without the project's interpolation guard.
    context.settings["constraint"].pop("guard")
    rows = read_csv(cases / "run_knee" / "constraints.csv")
    # The rising-D knee at 10 ps clock, 10 ps setup edge and 1.5 ns hold edge sets the setup entry at
    # 10 ps data slew (the largest knee s over the hold edges) and ran at 2.5 ps; every other point at 5 ps.
    for row in rows:
        row["step_ps"] = "2.5" if (row["edge"], row["lead_slew_ns"], row["trail_slew_ns"]) == ("rise", "0.01", "1.5") else "5"
    seen = {}

    def pair_instances(context, triples, step, tag):
        for bench, _, _ in triples:
            seen[bench.edge, round(bench.lead_slew / NS, 3), round(bench.trail_slew / NS, 3), tag.split()[0]] = step / PS
        return {number: Verdict(True, -1 * PS) for number in range(len(triples))}

    monkeypatch.setattr(pairs, "pair_instances", pair_instances)
    pairs.check(context, path, False, rows, "largest_knee")
    pairs.check(context, path, True, rows, "largest_knee")
    pairs.tight(context, path, rows, "largest_knee")

    assert seen["rise", 0.01, 0.01, "pairs"] == 2.5
    assert seen["rise", 0.01, 1.5, "mixed"] == 2.5
    assert seen["rise", 1.5, 1.5, "pairs"] == 5
    assert seen["fall", 0.01, 0.01, "pairs"] == 5
    assert seen["rise", 0.01, 1.5, "tight"] == 2.5
