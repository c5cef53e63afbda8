"""One replayed zero against a second simulation: the falling-D setup asymptote of the PMOS threshold
replay, bisected in decks written here, apart from the deck templates, with the solved gate shift put
on each PMOS device by this file's own netlist edit.

The figures come from tests/fixtures/replay/, or, with BLAMESHIFT_REPLAY_RUNS set to the folders of
the baseline and its fresh replay (as CI does after make proof), from those runs."""

import csv
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from blameshift import kits
from blameshift.modelset import ModelSet
from conftest import CELL, TESTS

FIXTURES = TESTS / "fixtures" / "replay"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
PS, NS = 1e-12, 1e-9
VDD, PUSHOUT, LOAD = 1.8, 0.10, 4e-15
CLOCK_MID = 6 * NS


def sources():
    """(solved candidate file, {figures of the falling-D setup asymptote}) from the fixtures or from live runs."""
    given = os.environ.get("BLAMESHIFT_REPLAY_RUNS")
    if not given:
        return FIXTURES / "pmos_threshold_full.toml", tomllib.loads((FIXTURES / "pmos_threshold_point.toml").read_text())
    base, replayed = (Path(folder) for folder in given.split())
    point = {"edge": "fall", "clock_slew_ns": 0.5, "data_slew_ns": 0.5}
    for prefix, folder in (("base", base), ("replay", replayed)):
        rows = [row for row in csv.DictReader(open(folder / "constraints.csv")) if row["edge"] == "fall"]
        assert len(rows) == 1, f"{folder}: no single falling-D row"
        point.update({f"{prefix}_s_inf_ps": float(rows[0]["s_inf_ps"]),
                      f"{prefix}_bound_ps": float(rows[0]["s_inf_bound_ps"]), "far_ns": float(rows[0]["far_ns"])})
    return replayed / "candidates" / "full.toml", point


def gate_shifts(solved_path):
    """{(W, L): gate shift} of the PMOS geometries in the solved candidate; its other knobs must be zero."""
    solved = tomllib.loads(solved_path.read_text())["knob"]
    shifts = {}
    for knob in solved:
        if knob["kind"] == "gate_shift" and knob["models"] == [PFET]:
            shifts[knob["w_um"], knob["l_um"]] = knob["size"]
        else:
            assert abs(knob["size"]) < 1e-6, knob
    return shifts


def shifted_netlist(path, shifts):
    """The cell with every PMOS line calling a hand-written wrapper that moves its gate by its geometry's shift."""
    lines = [".subckt pshift d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 shift=0",
             "vshift gi g {shift}",
             f"xinner d gi s b {PFET} w={{w}} l={{l}} ad={{ad}} as={{as}} pd={{pd}} ps={{ps}}",
             ".ends"]
    for line in (TESTS / "fixtures" / f"{CELL}.spice").read_text().splitlines():
        if f" {PFET} " in line:
            w_um = float(re.search(r"\bw=([\d.]+)", line)[1])
            l_um = float(re.search(r"\bl=([\d.]+)", line)[1])
            line = line.replace(f" {PFET} ", " pshift ") + f" shift={shifts[w_um, l_um]!r}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(netlist, models, s, far):
    """Q at 1, D falls s before the clock edge and rises again far after it; Q's 50% and 10% crossings."""
    ramp = 0.5 * NS / 0.6
    clock = [(0, 0), (0.1 * NS, 0), (0.1 * NS + ramp, VDD), (1.1 * NS + ramp, VDD), (1.1 * NS + 2 * ramp, 0),
             (CLOCK_MID - ramp / 2, 0), (CLOCK_MID + ramp / 2, VDD)]
    data = [(0, VDD), (CLOCK_MID - s - ramp / 2, VDD), (CLOCK_MID - s + ramp / 2, 0),
            (CLOCK_MID + far - ramp / 2, 0), (CLOCK_MID + far + ramp / 2, VDD)]
    pwl = lambda pairs: " ".join(f"{time:.6g} {volts:g}" for time, volts in pairs)
    stop = CLOCK_MID + 3 * NS
    return "\n".join([
        "* falling-D setup asymptote, written by tests/test_replay_point.py", models, ".options num_threads=1", ".temp 25",
        f".include {netlist}", f"vsupply vdd 0 {VDD}",
        f"vclk clk 0 pwl({pwl(clock)})", f"vd d 0 pwl({pwl(data)})",
        f"xflop clk d 0 0 vdd vdd q {CELL}", f"cq q 0 {LOAD:g}",
        f".tran 1p {stop:.6g} 0 5p",
        f".meas tran half when v(q)={VDD / 2:g} fall=1 td={CLOCK_MID - ramp / 2:.6g}",
        f".meas tran band when v(q)={0.1 * VDD:g} cross=last",
        f".meas tran last find v(q) at={stop - 10 * PS:.6g}",
        ".end"]) + "\n"


def simulate(folder, text):
    (folder / "probe.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = {}
    for name in ("half", "band", "last"):
        match = re.search(rf"^{name}\s*=\s*([-+\d.eE]+)", done.stdout, re.M)
        found[name] = float(match[1]) if match else None
    return found


def zero(folder, netlist, models, far, guess):
    """The setup asymptote by bisection on pass and fail, to a quarter picosecond."""
    reference = simulate(folder, deck(netlist, models, far, far))
    assert reference["half"] and reference["band"], reference
    deadline = reference["band"] + PUSHOUT * (reference["half"] - CLOCK_MID)

    def passes(s):
        found = simulate(folder, deck(netlist, models, s, far))
        return found["band"] is not None and found["band"] <= deadline and found["last"] < 0.1 * VDD

    low, high = guess - 8 * PS, guess + 8 * PS
    assert not passes(low) and passes(high)
    while high - low > 0.25 * PS:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def test_replayed_setup_asymptote_against_a_hand_written_deck(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    solved, point = sources()
    kit = kits.kit("sky130hd")
    (tmp_path / ".spiceinit").write_text(kit.spiceinit_text())
    plain = TESTS / "fixtures" / f"{CELL}.spice"
    models = ModelSet(kit, "tt", netlists=[(str(plain), plain.read_text())]).text()
    shifted = shifted_netlist(tmp_path / "shifted.spice", gate_shifts(solved))
    far = point["far_ns"] * NS

    base = zero(tmp_path, plain, models, far, point["base_s_inf_ps"] * PS)
    replayed = zero(tmp_path, shifted, models, far, point["replay_s_inf_ps"] * PS)

    # The bisection's own quarter picosecond and the run's bound
    assert abs(base / PS - point["base_s_inf_ps"]) <= point["base_bound_ps"] + 0.25
    assert abs(replayed / PS - point["replay_s_inf_ps"]) <= point["replay_bound_ps"] + 0.25
    assert (replayed - base) / PS == pytest.approx(point["replay_s_inf_ps"] - point["base_s_inf_ps"], abs=0.5)
