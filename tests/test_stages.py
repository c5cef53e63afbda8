import json
from types import SimpleNamespace

import pytest

from blameshift import progress, stages
from blameshift.pool import Stats
from blameshift.run import Stage

CONSTRAINTS = {"stage": "dfxtp_1 constraints", "decks": 40, "transients": 120, "cached": 3, "cpu_seconds": 95.0,
               "seconds": 30.2}
PULSE = {"stage": "dfxtp_1 pulse width", "decks": 6, "transients": 48, "cached": 0, "cpu_seconds": 12.0,
         "seconds": 4.5}
PAIRS = {"stage": "dfxtp_1 written pairs", "decks": 3, "transients": 36, "cached": 0, "cpu_seconds": 33.0,
         "seconds": 11.0}


def manifest(folder, name, stage_list):
    path = folder / name / "manifest.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"name": name, "stages": stage_list}))
    return path


def numbers(line):
    return line.split()[-6:]


# recording and progress

def test_stage_records_what_ran_inside_it(capsys):
    pool = SimpleNamespace(stats=Stats(decks=2, transients=20, cached=1, cpu_seconds=7.5))
    report = []
    with Stage(pool, "dfxtp_1 clock-to-Q", report):
        pool.stats.add_run("delay", 16, 2.0, 9.26)
        pool.stats.add_run("delay", 4, 1.0, 3.0)
        pool.stats.cached += 5

    assert len(report) == 1
    record = report[0]
    assert {key: record[key] for key in ("stage", "decks", "transients", "cached", "cpu_seconds")} == {
        "stage": "dfxtp_1 clock-to-Q", "decks": 2, "transients": 20, "cached": 5, "cpu_seconds": 12.3}
    assert 0 <= record["seconds"] < 1
    assert capsys.readouterr().out == ("stage dfxtp_1 clock-to-Q: 20 transients in 2 decks (5 from cache), "
                                       "12 CPU-s of ngspice, 0 s wall\n")


def test_progress_line_goes_to_stderr(capsys):
    progress.report("dfxtp_1 constraints full", 4, 22, "rays", 613)
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "progress: dfxtp_1 constraints full, round 4, 22 rays open, 613 transients so far\n"


# the table

def test_table_of_one_manifest(tmp_path, capsys):
    path = manifest(tmp_path, "sky130hd_tt", [CONSTRAINTS, PULSE])
    assert stages.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()

    assert lines[0].split() == ["stage", "decks", "transients", "cached", "ngspice", "CPU-s", "wall", "s",
                                "CPU-s/transient"]
    assert lines[1].startswith("dfxtp_1 constraints ")
    assert numbers(lines[1]) == ["40", "120", "3", "95.0", "30.2", "0.79"]
    assert lines[2].startswith("dfxtp_1 pulse width ")
    assert numbers(lines[2]) == ["6", "48", "0", "12.0", "4.5", "0.25"]
    assert lines[3].split() == ["total", "46", "168", "3", "107.0", "34.7", "0.64"]
    assert lines[4] == "ngspice CPU time: 107 CPU-s, 1.8 CPU-minutes"
    assert len(lines) == 5


def test_totals_over_two_manifests(tmp_path, capsys):
    run = manifest(tmp_path, "sky130hd_tt", [CONSTRAINTS, PULSE])
    check = manifest(tmp_path, "sky130hd_tt_check", [PAIRS])
    assert stages.main([str(run), str(check)]) == 0
    lines = capsys.readouterr().out.splitlines()

    assert [line.split(":")[0] for line in lines[1:4]] == ["sky130hd_tt", "sky130hd_tt", "sky130hd_tt_check"]
    assert lines[4].split() == ["total", "49", "204", "3", "140.0", "45.7", "0.69"]
    assert lines[5] == "ngspice CPU time: 140 CPU-s, 2.3 CPU-minutes"


def test_old_manifest_names_its_stage(tmp_path, capsys):
    old = {key: value for key, value in PULSE.items() if key not in ("decks", "cpu_seconds")}
    run = manifest(tmp_path, "sky130hd_tt", [CONSTRAINTS])
    stale = manifest(tmp_path, "older", [CONSTRAINTS, old])
    assert stages.main([str(run), str(stale)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(stale) in captured.err
    assert "'dfxtp_1 pulse width' has no decks or cpu_seconds" in captured.err


@pytest.mark.parametrize("text", ['{"stages": [{"stage": "x", "decks": 1', "[]", json.dumps({"stages": [dict(PULSE, transients="48")]})])
def test_garbled_manifest_fails(tmp_path, capsys, text):
    path = tmp_path / "manifest.json"
    path.write_text(text)
    assert stages.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"blameshift.stages: {path}")


def test_missing_manifest_fails(tmp_path, capsys):
    assert stages.main([str(tmp_path / "nothing" / "manifest.json")]) == 1
    assert "cannot be read" in capsys.readouterr().err


# per-kind table

def test_kinds_table_gives_cpu_per_transient(tmp_path):
    path = tmp_path / "manifest.json"
    path.write_text(json.dumps({"deck_kinds": {"pulse": {"decks": 3, "transients": 12, "cpu_seconds": 6.0},
                                               "constraint": {"decks": 5, "transients": 10, "cpu_seconds": 9.0}}}))
    lines = stages.kinds(path)
    assert lines[1].split() == ["constraint", "5", "10", "9.0", "0.90"]
    assert lines[2].split() == ["pulse", "3", "12", "6.0", "0.50"]


@pytest.mark.parametrize("content", ["{}", '{"deck_kinds": {"pulse": {"decks": 1}}}', "not json"])
def test_kinds_without_a_valid_tally_fail(tmp_path, content):
    path = tmp_path / "manifest.json"
    path.write_text(content)
    assert stages.main(["--kinds", str(path)]) == 1


# probe counts per ray kind

def contours(tmp_path, rows):
    path = tmp_path / "contours.csv"
    path.write_text("ray,lead_slew_ns,trail_slew_ns,probes\n" + "".join(f"{row}\n" for row in rows))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_probe_counts_give_median_and_largest(tmp_path, order):
    rows = ["setup,0.01,0.01,7", "setup,0.5,0.5,14", "setup,1.5,1.5,9", "knee,0.01,0.5,5"][::order]
    lines = stages.probes(contours(tmp_path, rows))
    found = {line.rsplit(None, 3)[0].strip(): line.split()[-3:] for line in lines[1:]}
    assert found["setup"] == ["3", "9", "14"]
    assert found["knee, unequal slews"] == ["1", "5", "5"]
    assert found["every ray"] == ["4", "8", "14"]


@pytest.mark.parametrize("rows", [[], ["setup,0.01,0.01,many"]])
def test_probe_counts_without_rays_fail(tmp_path, rows):
    assert stages.main(["--probes", str(contours(tmp_path, rows))]) == 1


@pytest.mark.parametrize("limit, code", [(8, 0), (7.5, 1)])
def test_median_ray_against_its_limit(tmp_path, limit, code):
    path = contours(tmp_path, ["setup,0.01,0.01,7", "setup,0.5,0.5,14", "hold,0.01,0.01,9", "knee,0.01,0.5,5"])
    assert stages.main(["--probes", str(path), "--median-limit", str(limit)]) == code


@pytest.mark.parametrize("bar, verdict", [(0.2, "met"), (0.19, "over")])
def test_cpu_bar_is_printed_met_or_over(tmp_path, capsys, bar, verdict):
    path = tmp_path / "manifest.json"
    path.write_text(json.dumps({"stages": [{"stage": "a", "decks": 1, "transients": 2, "cached": 0,
                                            "cpu_seconds": 12.0, "seconds": 3.0}]}))
    assert stages.main(["--cpu-bar", str(bar), str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith(f"against the budget of {bar:g} CPU-minutes: {verdict}")
