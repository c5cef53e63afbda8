import re

import pytest

from blameshift import kits, monitor
from blameshift.blame import BlameError, cell_readings, readings
from blameshift.modelset import ModelSet

NFET, SPECIAL, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
MODELS = [NFET, SPECIAL, PFET]


@pytest.fixture(scope="module")
def sky130():
    return ModelSet(kits.kit("sky130hd"), "tt")


class SweepPool:
    """Answers each deck with a made-up sweep, the current rising as V_GS squared, and keeps the deck texts."""

    def __init__(self):
        self.texts = []

    def run_texts(self, jobs):
        results = []
        for text, _, parse in jobs:
            self.texts.append(text)
            columns = re.search(r"^print (.*)$", text, re.M)[1].split()
            lines = ["Index   v-sweep   " + "   ".join(columns)]
            for index in range(1801):
                volts = index * 1e-3
                lines.append(f"{index}\t{volts:.6e}\t" + "\t".join(f"{-1e-4 * volts * volts:.6e}" for _ in columns))
            results.append(parse("\n".join(lines) + "\n"))
        return results


# sizes the netlists draw

def test_fixture_sizes_for_each_model(sky130, cell_netlist):
    assert monitor.cell_geometries(sky130, [cell_netlist]) == {
        NFET: [(0.42, 0.15, "nshort_model.48"), (0.64, 0.15, "nshort_model.40"), (0.65, 0.15, "nshort_model.40")],
        SPECIAL: [(0.36, 0.15, f"{SPECIAL}__model.1")],
        PFET: [(0.42, 0.15, "phighvt_model.48"), (0.64, 0.15, "phighvt_model.40"), (0.75, 0.15, "phighvt_model.40"),
               (1.0, 0.15, "phighvt_model.32")],
    }


def test_netlist_drawing_no_monitor_model_fails(sky130, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell a b\nX0 a b 0 0 other_model w=1 l=1\n.ends\n")
    with pytest.raises(monitor.MonitorError, match="draws none of sky130hd's models"):
        monitor.cell_geometries(sky130, [netlist])


# rows and their geometry column

def test_geometry_column_marks_monitor_cell_and_both(sky130, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt cell a b\nX0 a b 0 0 {NFET} w=4 l=0.15\nX1 a b 0 0 {NFET} w=0.42 l=0.15\n.ends\n")
    pool = SweepPool()
    rows = monitor.read(pool, [sky130], netlists=[netlist])
    marked = [(row["model"], row["w_um"], row["l_um"], row["geometry"]) for row in rows]
    assert marked == [(NFET, 4.0, 0.3, "monitor"), (NFET, 4.0, 0.15, "monitor cell"), (SPECIAL, 0.415, 0.15, "monitor"),
                      (PFET, 4.0, 0.3, "monitor"), (PFET, 4.0, 0.15, "monitor"), (NFET, 0.42, 0.15, "cell")]

    # The monitor deck is the one read without netlists, and the cell size has a deck of its own.
    alone = SweepPool()
    monitor.read(alone, [sky130])
    assert pool.texts[0] == alone.texts[0]
    assert len(pool.texts) == 2 and "w=0.42 l=0.15" in pool.texts[1] and "w=4 " not in pool.texts[1]


# per-instance knob sizes in the deck

class KnobbedSet:
    kit = kits.kit("sky130hd")

    def device(self, model):
        return f"{model}__knobs"

    def text(self):
        return "* models"

    def instance_sizes(self, model, w_um, l_um):
        return {"coupling": 0.002, "gate_shift": -0.0123} if w_um == 0.42 else {}


def test_deck_passes_each_probes_own_sizes():
    chosen = [monitor.Probe("i(vd0)", NFET, "n", 0.42, 0.15, 0.1, ""),
              monitor.Probe("i(vd1)", NFET, "n", 0.65, 0.15, 0.1, "")]
    text = monitor.deck(KnobbedSet(), chosen, 25.0, "knobs")
    assert f"x0 d0 g 0 0 {NFET}__knobs w=0.42 l=0.15 shift=-0.0123 couple=0.002\n" in text
    assert f"x1 d1 g 0 0 {NFET}__knobs w=0.65 l=0.15\n" in text


# reading the rows back

def row(w_um, l_um, geometry, threshold="0.600000", model=NFET):
    return {"model": model, "w_um": str(w_um), "l_um": str(l_um), "vt_lin_v": threshold, "dibl_mv_per_v": "40.000",
            "current_factor_us": "80.000", "geometry": geometry}


def test_linear_attribution_ignores_a_wider_cell_row():
    rows = [row(0.42, 0.15, "monitor"), row(0.65, 0.15, "cell", "0.700000")]
    assert readings(rows, "monitors.csv")[1] == {NFET: (0.42, 0.15)}

    # Without the column, as in older run folders, every row is a monitor row.
    older = [{key: value for key, value in entry.items() if key != "geometry"} for entry in rows]
    assert readings(older, "monitors.csv")[1] == {NFET: (0.65, 0.15)}


def test_cell_readings_in_their_units():
    rows = [row(4, 0.15, "monitor"), row(4, 0.3, "monitor cell", "0.612000"), row(0.42, 0.15, "cell", "0.641884")]
    assert cell_readings(rows, "monitors.csv") == {
        (NFET, 4.0, 0.3): pytest.approx({"threshold": 612.0, "current_factor": 80.0, "dibl": 40.0}),
        (NFET, 0.42, 0.15): pytest.approx({"threshold": 641.884, "current_factor": 80.0, "dibl": 40.0}),
    }


@pytest.mark.parametrize("rows, message", [
    ([row(0.42, 0.15, "cell"), row(0.65, 0.15, "cell", "0.6x")], "monitors.csv line 3: vt_lin_v is '0.6x'"),
    ([row(0.42, 0.15, "cell"), row(0.65, 0.15, "cell", "nan")], "monitors.csv line 3: vt_lin_v is 'nan'"),
    ([row(0.42, 0.15, "cell"), row(0.42, 0.15, "monitor cell")], "line 3: .* read twice at 0.42/0.15 um"),
    ([row(0.42, 0.15, "cells")], "line 2: geometry is 'cells'"),
])
def test_cell_readings_fail_on_garbled_or_repeated_rows(rows, message):
    with pytest.raises(BlameError, match=message):
        cell_readings(rows, "monitors.csv", first_line=2)
