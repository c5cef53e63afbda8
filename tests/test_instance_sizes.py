import json
import shutil

import pytest

from blameshift import kits
from blameshift.candidate import CandidateError, load
from blameshift.config import load as load_settings
from blameshift.context import Context, spiceinit
from blameshift.modelset import ModelSet, wrapper, wrapper_name
from blameshift.netlist import NetlistError, geometries, renamed

from conftest import CELL, TESTS, assert_same_clock_to_q

NFET, SPECIAL, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
MODELS = (NFET, SPECIAL, PFET)
KINDS = ("gate_shift", "drive_scale", "coupling")
DRAWN = {
    NFET: [(0.42, 0.15), (0.64, 0.15), (0.65, 0.15)],
    SPECIAL: [(0.36, 0.15)],
    PFET: [(0.42, 0.15), (0.64, 0.15), (0.75, 0.15), (1.0, 0.15)],
}


@pytest.fixture
def copied(tmp_path, cell_netlist):
    path = tmp_path / "extracted" / cell_netlist.name
    path.parent.mkdir()
    shutil.copy(cell_netlist, path)
    return path


def candidate_file(folder, *knobs, name="sized"):
    """A sky130hd candidate with one [[knob]] table per dict, each key on its own line."""
    lines = ['kit = "sky130hd"']
    for knob in knobs:
        lines += ["", "[[knob]]"] + [f"{key} = {json.dumps(value)}" for key, value in knob.items()]
    path = folder / f"{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def modelset(path):
    return ModelSet(kits.kit("sky130hd"), "tt", load(path))


def device_lines(path, name):
    return [line for line in path.read_text().splitlines() if line.startswith("X") and f" {name} " in line]


def width(line):
    return next(float(word[2:]) for word in line.split() if word.startswith("w="))


# geometries of the fixture

def test_geometries_lists_every_width_and_length_of_each_model(cell_netlist):
    assert geometries(cell_netlist, MODELS) == DRAWN


def test_geometries_reads_suffixed_sizes_as_metres(tmp_path):
    path = tmp_path / "suffixed.spice"
    path.write_text(".subckt suffixed A Y VSS\n"
                    "X0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                    "X1 Y A VSS VSS sg13_lv_nmos w=740n\n"
                    "+ l=0.13u ng=1\n"
                    ".ends\n")
    assert geometries(path, ["sg13_lv_nmos", "sg13_lv_pmos"]) == {
        "sg13_lv_nmos": [(0.42, 0.13), (0.74, 0.13)], "sg13_lv_pmos": []}


# sizes in the renamed netlist

def test_two_widths_of_one_model_get_their_own_sizes(tmp_path, copied):
    # nfet_01v8 has a model-wide gate shift and its own at two of its three widths. The PMOS
    # takes a drive scale at W = 1 µm only, so its wrapper declares the scale with 0 as default.
    path = candidate_file(tmp_path,
                          {"kind": "gate_shift", "models": [NFET], "size": 0.01},
                          {"kind": "gate_shift", "models": [NFET], "size": 0.02, "w_um": 0.42, "l_um": 0.15},
                          {"kind": "gate_shift", "models": [NFET], "size": 0.03, "w_um": 0.65, "l_um": 0.15},
                          {"kind": "drive_scale", "models": [PFET], "size": 0.1, "w_um": 1, "l_um": 0.15})
    models = modelset(path)

    assert models.knobbed() == [NFET, PFET]
    assert models.device(PFET) == wrapper_name(PFET)
    assert models.knobs(NFET) == {"gate_shift": 0.01} and models.knobs(PFET) == {}
    assert models.geometry_sizes(NFET) == {(0.42, 0.15): {"gate_shift": 0.02}, (0.65, 0.15): {"gate_shift": 0.03}}
    assert models.instance_sizes(NFET, 0.42, 0.15) == {"gate_shift": 0.02}
    assert models.instance_sizes(NFET, 0.64, 0.15) == {"gate_shift": 0.01}
    assert models.instance_sizes(PFET, 0.42, 0.15) == {"drive_scale": 0.0}
    assert models.instance_sizes(SPECIAL, 0.36, 0.15) == {}
    headers = [text.splitlines()[1] for text in models.wrappers()]
    assert headers[0].startswith(f".subckt {wrapper_name(NFET)} ") and headers[0].endswith(" shift=0.01")
    assert headers[1].startswith(f".subckt {wrapper_name(PFET)} ") and headers[1].endswith(" scale=0")

    names = {model: models.device(model) for model in models.knobbed()}
    sizes = {model: models.geometry_sizes(model) for model in names}
    target = renamed(copied, names, root=tmp_path / "netlists", sizes=sizes)

    expected = {0.42: " shift=0.02", 0.65: " shift=0.03", 0.64: " l=0.15"}
    nfets = device_lines(target, wrapper_name(NFET))
    assert len(nfets) == 8
    for line in nfets:
        assert line.endswith(expected[width(line)])
    for line in device_lines(target, wrapper_name(PFET)):
        assert line.endswith(" scale=0.1" if width(line) == 1 else " l=0.15")


def test_size_at_a_geometry_the_netlist_does_not_draw_fails(tmp_path, copied):
    sizes = {NFET: {(0.42, 0.15): {"gate_shift": 0.02}, (1.5, 0.15): {"gate_shift": 0.02}}}
    with pytest.raises(NetlistError, match=f"{NFET} at W=1.5 µm L=0.15 µm, which netlist .* never draws"):
        renamed(copied, {NFET: wrapper_name(NFET)}, root=tmp_path / "netlists", sizes=sizes)
    assert not (tmp_path / "netlists").exists()


# model-wide knobs as before

@pytest.mark.parametrize("name", ["sky130hd_zero_knobs", "nmos_vth_plus_20mv", "pmos_vth_plus_20mv"])
def test_model_wide_candidate_is_unchanged(tmp_path, copied, name):
    candidate = load(TESTS / "cases" / "candidates" / f"{name}.toml")
    models = ModelSet(kits.kit("sky130hd"), "tt", candidate)
    knobbed = sorted({model for knob in candidate.knobs for model in knob.models})
    plain = [wrapper(models.subcircuit(model), models.kit.monitor(model).polarity,
                     {knob.kind: knob.size for knob in candidate.knobs if model in knob.models})
             for model in knobbed]
    assert models.wrappers() == plain
    assert all(models.geometry_sizes(model) == {} for model in knobbed)
    assert all(models.instance_sizes(model, *DRAWN[model][0]) == {} for model in knobbed)

    expected = copied.read_text()
    for model in knobbed:
        expected = expected.replace(f" {model} ", f" {wrapper_name(model)} ")
    names = {model: wrapper_name(model) for model in knobbed}
    assert renamed(copied, names, root=tmp_path / "netlists", sizes={}).read_text() == expected


# bad candidates

def test_knob_with_width_but_no_length_fails(tmp_path):
    path = candidate_file(tmp_path, {"kind": "gate_shift", "models": [NFET], "size": 0.02, "w_um": 0.42})
    with pytest.raises(CandidateError, match=r"sized\.toml:7: a \[\[knob\]\] gives both w_um and l_um or neither"):
        load(path)


@pytest.mark.parametrize("value", [0, -0.42, 1e-7, "0.42", True])
def test_geometry_that_is_not_a_positive_number_fails(tmp_path, value):
    path = candidate_file(tmp_path, {"kind": "gate_shift", "models": [NFET], "size": 0.02, "w_um": 0.42,
                                     "l_um": value})
    with pytest.raises(CandidateError, match=r"sized\.toml:8: l_um must be a positive number of µm"):
        load(path)


def test_same_kind_twice_at_one_geometry_fails(tmp_path):
    # The second width rounds to the first at 1e-6 µm.
    path = candidate_file(tmp_path,
                          {"kind": "gate_shift", "models": [NFET], "size": 0.02, "w_um": 0.42, "l_um": 0.15},
                          {"kind": "gate_shift", "models": [SPECIAL, NFET], "size": 0.01, "w_um": 0.4200000001,
                           "l_um": 0.15})
    with pytest.raises(CandidateError, match=rf"sized\.toml:12: gate_shift is put on {NFET} at W=0.42 µm L=0.15 µm twice"):
        load(path)


def test_same_kind_model_wide_and_at_a_geometry_loads(tmp_path):
    path = candidate_file(tmp_path,
                          {"kind": "gate_shift", "models": [NFET], "size": 0.02},
                          {"kind": "gate_shift", "models": [NFET], "size": 0.01, "w_um": 0.42, "l_um": 0.15},
                          {"kind": "gate_shift", "models": [NFET], "size": 0.03, "w_um": 0.65, "l_um": 0.15})
    assert [knob.geometry for knob in load(path).knobs] == [None, (0.42, 0.15), (0.65, 0.15)]


# zero sizes at every geometry through ngspice

@pytest.mark.ngspice
def test_zero_sizes_at_every_geometry_reproduce_the_plain_cell(tmp_path, monkeypatch, cell_netlist, settings_path,
                                                               make_pool):
    # Every kind takes a model-wide size far from zero and a zero at every geometry the cell
    # draws. Only the per-device zeros can bring clock-to-Q back to the plain cell's.
    knobs = [{"kind": kind, "models": list(MODELS), "size": 0.02 if kind != "drive_scale" else 0.1} for kind in KINDS]
    knobs += [{"kind": kind, "models": [model], "size": 0.0, "w_um": w_um, "l_um": l_um}
              for model in MODELS for w_um, l_um in DRAWN[model] for kind in KINDS]
    path = candidate_file(tmp_path, *knobs)

    # The renamed netlist and the model subset are written under build/ of the working folder.
    monkeypatch.chdir(tmp_path)
    settings = load_settings(settings_path)
    pool = make_pool(spiceinit=spiceinit(settings), workers=2)
    plain = Context(settings, CELL, pool, cell_netlist)
    sized = Context(settings, CELL, pool, cell_netlist, candidate=load(path))

    head = sized.head()
    for model in MODELS:
        assert " couple=0.02 scale=0.1 shift=0.02\n" in head.split(f".subckt {wrapper_name(model)} ")[1]
    lines = [line for line in sized.netlist.read_text().splitlines() if line.startswith("X")]
    assert len(lines) == 24
    assert all(line.endswith(" couple=0 scale=0 shift=0") for line in lines)

    assert_same_clock_to_q(plain, sized)


def test_each_cell_takes_the_sizes_it_draws(tmp_path, monkeypatch, cell_netlist, settings_path, make_pool):
    # 1.5 um stands for a size that another cell of the run draws
    monkeypatch.chdir(tmp_path)
    path = candidate_file(tmp_path, {"kind": "gate_shift", "models": [NFET], "size": 0.01, "w_um": 0.42, "l_um": 0.15},
                          {"kind": "gate_shift", "models": [NFET], "size": 0.03, "w_um": 1.5, "l_um": 0.15})
    settings = load_settings(settings_path)
    context = Context(settings, CELL, make_pool(spiceinit=spiceinit(settings)), cell_netlist, candidate=load(path))
    lines = device_lines(context.netlist, wrapper_name(NFET))
    assert {line.endswith("shift=0.01") for line in lines if width(line) == 0.42} == {True}


def test_candidate_size_that_no_cell_draws_fails(tmp_path, cell_netlist):
    from blameshift.run import RunError, undrawn
    path = candidate_file(tmp_path, {"kind": "gate_shift", "models": [NFET], "size": 0.03, "w_um": 1.5, "l_um": 0.15})
    with pytest.raises(RunError, match="at 1.5/0.15 um, which none of the cells draws"):
        undrawn(load(path), [cell_netlist])
    undrawn(load(candidate_file(tmp_path, {"kind": "gate_shift", "models": [NFET], "size": 0.03, "w_um": 0.42,
                                           "l_um": 0.15}, name="drawn")), [cell_netlist])
