import ast
import json
from pathlib import Path

import numpy
import pytest

from blameshift import blame, replay
from blameshift.blame import (MANIFEST_KEYS, BlameError, Entry, _replay_rows, attribute_replay, load_replay,
                              manifest_digest, reproduces)
from blameshift.replay import ReplayError, changes, solve, step, wanted_changes

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NARROW, WIDE = (NFET, 0.42, 0.15), (NFET, 0.65, 0.15)
BASE = {"threshold": 600.0, "current_factor": 40.0, "dibl": 20.0}


class Device:
    """A synthetic device: its readings respond to the knobs through a known A, with a small square term."""

    def __init__(self, a, bend=0.0):
        self.a, self.bend = numpy.array(a), bend

    def read(self, sizes):
        knobs = numpy.array([sizes.get(kind, 0.0) for kind in ("gate_shift", "drive_scale", "coupling")])
        change = self.a @ knobs + self.bend * knobs ** 2 * numpy.array([1e3, 100.0, 1e3])
        return {"threshold": BASE["threshold"] + change[0],
                "current_factor": BASE["current_factor"] * (1 + change[1] / 100),
                "dibl": BASE["dibl"] + change[2]}


# mV per V of gate shift, % per unit of drive scale, mV/V per V/V of coupling, with some crosstalk
A = [[1000.0, 0.0, -30.0], [-8.0, 100.0, 0.0], [0.0, 0.0, 1000.0]]


class FakeReadings:
    def __init__(self, devices, folder):
        self.devices, self.folder, self.kit, self.reads = devices, folder, type("Kit", (), {"name": "sky130hd"})(), 0

    def read(self, candidates):
        self.reads += 1
        found = {"": {geometry: device.read({}) for geometry, device in self.devices.items()}}
        for candidate in candidates:
            sizes = {}
            for knob in candidate.knobs:
                for model in knob.models:
                    sizes.setdefault((model, knob.w_um, knob.l_um), {})[knob.kind] = knob.size
            found[candidate.name] = {geometry: device.read(sizes.get(geometry, {}))
                                     for geometry, device in self.devices.items()}
        return found


def test_solve_reaches_the_wanted_readings_in_a_step_and_a_correction(tmp_path):
    devices = {NARROW: Device(A, bend=0.4), WIDE: Device(numpy.array(A) * 0.8, bend=0.4)}
    readings = FakeReadings(devices, tmp_path)
    base = {geometry: device.read({}) for geometry, device in devices.items()}
    matrices = {geometry: numpy.array(device.a) for geometry, device in devices.items()}
    wanted = {NARROW: {"threshold": -114.0, "current_factor": 12.0, "dibl": 5.0},
              WIDE: {"threshold": -42.0, "current_factor": 6.0, "dibl": -2.0}}

    candidate, rows = solve(readings, "full", "test replay", wanted, matrices, base)

    assert readings.reads == 2
    assert all(row["status"] == "met" for row in rows), rows
    first_misses = [abs(row["first"] - row["wanted"]) for row in rows]
    assert max(first_misses) > 1.0       # the square term needs the correction
    narrow = {knob.kind: knob.size for knob in candidate.knobs if (knob.w_um, knob.l_um) == NARROW[1:]}
    wide = {knob.kind: knob.size for knob in candidate.knobs if (knob.w_um, knob.l_um) == WIDE[1:]}
    assert narrow["gate_shift"] < wide["gate_shift"] < 0


def test_solve_that_cannot_reach_is_reported_not_hidden(tmp_path):
    devices = {NARROW: Device(A, bend=1.5)}
    readings = FakeReadings(devices, tmp_path)
    base = {NARROW: devices[NARROW].read({})}
    wanted = {NARROW: {"threshold": -100.0, "current_factor": 0.0, "dibl": 0.0}}
    _, rows = solve(readings, "full", "test replay", wanted, {NARROW: numpy.array(A)}, base)
    assert [row["status"] for row in rows if row["quantity"] == "threshold"] == ["misses"]


def test_singular_m_fails_naming_the_geometry():
    singular = [[1000.0, 0.0, 0.0], [0.0, 100.0, 0.0], [0.0, 0.0, 0.0]]
    with pytest.raises(ReplayError, match="nfet_01v8 0.42/0.15 um: M is singular"):
        step(numpy.array(singular), {"threshold": 1.0, "current_factor": 0.0, "dibl": 0.0}, NARROW)


def test_change_past_the_knob_range_fails_naming_the_geometry():
    sizes = step(numpy.array(A), {"threshold": 250.0, "current_factor": 0.0, "dibl": 0.0}, NARROW)
    with pytest.raises(ReplayError, match="nfet_01v8 0.42/0.15 um: the replay needs a gate_shift of 0.25"):
        replay.in_range(sizes, NARROW)
    assert replay.in_range(step(numpy.array(A), {"threshold": 199.0, "current_factor": 0, "dibl": 0}, NARROW), NARROW)


def test_matrix_from_knobs_up_and_down():
    device = Device(A)
    ups = {kind: device.read({kind: size}) for kind, size in replay.STEPS.items()}
    downs = {kind: device.read({kind: -size}) for kind, size in replay.STEPS.items()}
    assert replay.matrix(device.read({}), ups, downs) == pytest.approx(numpy.array(A), rel=1e-3)


def test_changes_are_in_the_report_units():
    other = {"threshold": 486.0, "current_factor": 44.0, "dibl": 25.0}
    assert changes(BASE, other) == pytest.approx({"threshold": -114.0, "current_factor": 10.0, "dibl": 5.0})


def test_wanted_changes_for_one_quantity_of_one_model():
    pmos = (PFET, 0.42, 0.15)
    base = {NARROW: BASE, pmos: BASE}
    cand = {NARROW: {"threshold": 500.0, "current_factor": 44.0, "dibl": 25.0},
            pmos: {"threshold": 700.0, "current_factor": 40.0, "dibl": 20.0}}
    only = wanted_changes(base, cand, (NFET, "current_factor"))
    assert only == {NARROW: pytest.approx({"threshold": 0.0, "current_factor": 10.0, "dibl": 0.0})}
    with pytest.raises(ReplayError, match="read in one run only"):
        wanted_changes(base, {NARROW: BASE})


def test_candidate_text_gives_each_geometry_its_sizes(tmp_path):
    sizes = {NARROW: {"gate_shift": -0.1, "drive_scale": 0.12}, WIDE: {"gate_shift": -0.04, "drive_scale": 0.05}}
    text = replay.candidate_text("sky130hd", "test", sizes)
    assert text.count("[[knob]]") == 4 and "w_um = 0.42" in text and "w_um = 0.65" in text


# A replay's record against its runs

def _run(tmp_path, name, candidate=None, settings=None, base=None):
    folder = tmp_path / name
    folder.mkdir()
    manifest = {key: None for key in MANIFEST_KEYS}
    manifest.update({"name": name, "kit": "sky130hd", "corner": "tt", "settings": settings or {}, "model_files": {},
                     "cells": [], "candidate": candidate, "base": base})
    (folder / "manifest.json").write_text(json.dumps(manifest))
    return type("Run", (), {"folder": folder, "name": name, "manifest": manifest})()


@pytest.mark.parametrize("settings, base_name", [({"sim": {"max_step_ps": 2}}, "base"), ({}, "other")])
def test_replay_traced_on_other_lines_or_settings_fails(tmp_path, settings, base_name):
    base, cand = _run(tmp_path, "base"), _run(tmp_path, "cand")
    full = _run(tmp_path, "cand_replay", settings=settings, base=base_name)
    (full.folder / "replay.json").write_text(json.dumps({"runs": {"full": str(full.folder)},
                                                         "base_digest": manifest_digest(base.folder),
                                                         "candidate_digest": manifest_digest(cand.folder)}))
    with pytest.raises(BlameError, match="was not traced on the lines of run base with its settings"):
        load_replay(full.folder, base, cand)


def test_replay_of_another_baseline_fails(tmp_path):
    base, cand, other = _run(tmp_path, "base"), _run(tmp_path, "cand"), _run(tmp_path, "other")
    folder = tmp_path / "cand_replay"
    folder.mkdir()
    (folder / "replay.json").write_text(json.dumps({"runs": {"full": str(folder)},
                                                    "base_digest": manifest_digest(other.folder),
                                                    "candidate_digest": manifest_digest(cand.folder)}))
    with pytest.raises(BlameError, match="another baseline than run base"):
        load_replay(folder, base, cand)


def test_replay_record_naming_a_missing_run_fails(tmp_path):
    base, cand = _run(tmp_path, "base"), _run(tmp_path, "cand")
    folder = tmp_path / "cand_replay"
    folder.mkdir()
    (folder / "replay.json").write_text(json.dumps({"runs": {"full": str(tmp_path / "gone")},
                                                    "base_digest": manifest_digest(base.folder),
                                                    "candidate_digest": manifest_digest(cand.folder)}))
    with pytest.raises(BlameError, match="gone/manifest.json is missing"):
        load_replay(folder, base, cand)


def test_missing_replay_fails(tmp_path):
    with pytest.raises(BlameError, match="replay.json is missing"):
        load_replay(tmp_path, _run(tmp_path, "base"), _run(tmp_path, "cand"))


def test_garbled_replay_record_fails(tmp_path):
    (tmp_path / "replay.json").write_text("{\"runs\": ")
    with pytest.raises(BlameError, match="can't be read"):
        load_replay(tmp_path, _run(tmp_path, "base"), _run(tmp_path, "cand"))


# Shares, interaction and the residual beside the diff

POINT = (("cell", "fall", "0.5", "0.5", "0.5"), "s_inf")


class Figures:
    def __init__(self, value, bound=0.1, met=True):
        self.figures = {POINT: Entry(value, bound, met)}


def test_shares_and_interaction_on_made_up_moves():
    base, full = Figures(100.0), Figures(118.0, 0.2)
    for first, second in ((112.0, 105.0), (105.0, 112.0)):
        singles = {"a:threshold": Figures(first), "b:threshold": Figures(second)}
        columns, largest = attribute_replay(POINT, 20.0, 0.1, base, full, singles)
        assert largest == ("a:threshold" if first > second else "b:threshold")
        assert columns["replay_move_ps"] == pytest.approx(18.0)
        assert columns["replay_residual_ps"] == pytest.approx(2.0)
        assert columns["interaction_ps"] == pytest.approx(1.0)
        assert columns["replay_shares"].startswith(f"{largest}=+12.000; ")


def test_negative_share_can_be_the_largest():
    base, full = Figures(100.0), Figures(90.0)
    singles = {"a:threshold": Figures(103.0), "b:dibl": Figures(87.0)}
    assert attribute_replay(POINT, -10.0, 0.1, base, full, singles)[1] == "b:dibl"


@pytest.mark.parametrize("replayed, explained", [(118.0, "yes"), (117.9, "no"), (122.0, "yes"), (122.1, "no")])
def test_replay_explains_within_the_bound_sum_or_a_tenth_of_the_move(replayed, explained):
    columns, _ = attribute_replay(POINT, 20.0, 0.1, Figures(100.0), Figures(replayed, 0.1), {})
    assert columns["replay_explained"] == explained


def test_unmet_replay_point_is_never_explained():
    columns, largest = attribute_replay(POINT, 20.0, 0.1, Figures(100.0), Figures(None, None, False), {})
    assert columns == {"replay_explained": "unmet"} and largest is None


@pytest.mark.parametrize("residual, listed", [(0.29, False), (0.31, True), (-0.31, True)])
def test_knob_replay_must_reproduce_within_the_bound_sum(residual, listed):
    row = {"replay_explained": "yes", "replay_residual_ps": residual, "cand_bound_ps": 0.1, "replay_bound_ps": 0.2}
    assert bool(reproduces([row])) is listed


def test_points_the_replay_leaves_unexplained_must_be_listed(tmp_path):
    rows = [{"cell": "c", "edge": "rise", "figure": figure, "replay_explained": explained, "replay_residual_ps": -5.0}
            for figure, explained in (("s_inf", "no"), ("h_inf", "yes"), ("s_knee", "unmet"))]
    result = type("Result", (), {"rows": rows, "replay": object()})()
    pending = tmp_path / "pending"
    pending.write_text("blameshift:replay:sf:c/rise/s_inf  not met\nblameshift:replay:sf:c/rise/s_knee  not met\n")
    assert _replay_rows(result, "sf", pending) == 0
    pending.write_text("blameshift:replay:sf:c/rise/s_inf  not met\n")
    assert _replay_rows(result, "sf", pending) == 1
    pending.write_text("blameshift:replay:sf:c/rise/s_inf  not met\nblameshift:replay:sf:c/rise/s_knee  not met\n"
                       "blameshift:replay:sf:c/rise/h_inf  not met\n")
    assert _replay_rows(result, "sf", pending) == 1


# Import direction

def _imported(module):
    """The blameshift modules that a module imports anywhere, inside functions as well."""
    found = set()
    for node in ast.walk(ast.parse(Path(module.__file__).read_text())):
        if isinstance(node, ast.ImportFrom):
            package = "." * node.level + (node.module or "")
            if package in (".", "blameshift"):
                found |= {alias.name for alias in node.names}
            elif package.startswith((".", "blameshift.")):
                found.add(package.lstrip(".").removeprefix("blameshift.").split(".")[0])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("blameshift.")}
    return found


def test_replay_imports_blame_and_never_the_reverse():
    assert "blame" in _imported(replay)
    assert "replay" not in _imported(blame)
