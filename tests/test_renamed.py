import hashlib
import shutil

import pytest

from blameshift.candidate import load
from blameshift.config import load as load_settings
from blameshift.context import Context, spiceinit
from blameshift.modelset import wrapper_name
from blameshift.netlist import NetlistError, renamed

from conftest import CELL, TESTS, assert_same_clock_to_q

NFET, SPECIAL, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
ZERO_KNOBS = TESTS / "cases" / "candidates" / "sky130hd_zero_knobs.toml"


@pytest.fixture
def copied(tmp_path, cell_netlist):
    path = tmp_path / "extracted" / cell_netlist.name
    path.parent.mkdir()
    shutil.copy(cell_netlist, path)
    return path


def model_of(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1] if line[:1].lower() == "x" and len(words) >= 3 else None


# device lines of the extracted cell

def test_only_the_renamed_model_changes(tmp_path, copied):
    target = renamed(copied, {NFET: wrapper_name(NFET)}, root=tmp_path / "netlists")
    before, after = copied.read_text().splitlines(), target.read_text().splitlines()

    assert len(after) == len(before)
    moved = 0
    for old, new in zip(before, after):
        if model_of(old) == NFET:
            assert new == old.replace(f" {NFET} ", f" {wrapper_name(NFET)} ")
            assert model_of(new) == wrapper_name(NFET)
            moved += 1
        else:
            assert new == old
    assert moved == 8
    assert {model_of(line) for line in after} == {None, wrapper_name(NFET), SPECIAL, PFET}


def test_every_model_can_be_renamed_at_once(tmp_path, copied):
    names = {model: wrapper_name(model) for model in (NFET, SPECIAL, PFET)}
    target = renamed(copied, names, root=tmp_path / "netlists")

    models = [model_of(line) for line in target.read_text().splitlines() if model_of(line)]
    assert len(models) == 24
    assert set(models) == set(names.values())


def test_net_named_like_a_model_is_left_alone(tmp_path):
    # X1 drives a net named like the NFET, and X2 calls another cell with that net on its last pin.
    path = tmp_path / "named.spice"
    path.write_text(f".subckt named A Y VGND VNB\n"
                    f"X0 Y {NFET} VGND VNB {NFET} w=0.42 l=0.15\n"
                    f"X1 {NFET} A VGND VNB {PFET} w=0.42 l=0.15\n"
                    f"X2 A {NFET} inverter\n"
                    f".ends\n")

    target = renamed(path, {NFET: "renamed_nfet"}, root=tmp_path / "netlists")

    assert target.read_text().splitlines() == [
        ".subckt named A Y VGND VNB",
        f"X0 Y {NFET} VGND VNB renamed_nfet w=0.42 l=0.15",
        f"X1 {NFET} A VGND VNB {PFET} w=0.42 l=0.15",
        f"X2 A {NFET} inverter",
        ".ends"]


# where the copy is written

def test_copy_lands_under_its_content_hash(tmp_path, copied):
    root = tmp_path / "netlists"
    target = renamed(copied, {NFET: wrapper_name(NFET)}, root=root)

    digest = hashlib.sha256(target.read_bytes()).hexdigest()[:16]
    assert target == (root / digest / copied.name).resolve()
    assert target.is_file()


def test_second_call_returns_the_same_file(tmp_path, copied):
    root = tmp_path / "netlists"
    first = renamed(copied, {NFET: wrapper_name(NFET)}, root=root)
    written = first.stat()

    second = renamed(copied, {NFET: wrapper_name(NFET)}, root=root)

    assert second == first
    assert (second.stat().st_ino, second.stat().st_mtime_ns) == (written.st_ino, written.st_mtime_ns)
    assert len(list(root.iterdir())) == 1


def test_other_names_get_their_own_folder(tmp_path, copied):
    root = tmp_path / "netlists"
    first = renamed(copied, {NFET: wrapper_name(NFET)}, root=root)
    second = renamed(copied, {PFET: wrapper_name(PFET)}, root=root)

    assert second.parent != first.parent
    assert first.read_text() != second.read_text()


# bad input

def test_netlist_that_calls_none_of_the_models_fails(tmp_path, copied):
    with pytest.raises(NetlistError, match="calls none of"):
        renamed(copied, {"sky130_fd_pr__nfet_g5v0d10v5": "renamed_nfet"}, root=tmp_path / "netlists")
    assert not (tmp_path / "netlists").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        renamed(tmp_path / "absent.spice", {NFET: wrapper_name(NFET)}, root=tmp_path / "netlists")


# zero-size knobs through ngspice

@pytest.mark.ngspice
def test_zero_size_knobs_reproduce_the_plain_cell(tmp_path, monkeypatch, cell_netlist, settings_path, make_pool):
    # The renamed netlist and the model subset are written under build/ of the working folder.
    monkeypatch.chdir(tmp_path)
    settings = load_settings(settings_path)
    pool = make_pool(spiceinit=spiceinit(settings), workers=2)
    plain = Context(settings, CELL, pool, cell_netlist)
    knobbed = Context(settings, CELL, pool, cell_netlist, candidate=load(ZERO_KNOBS))

    head = knobbed.head()
    assert f".include {knobbed.netlist}" in head
    assert knobbed.netlist.is_relative_to(tmp_path.resolve() / "build" / "netlists")
    for model in (NFET, SPECIAL, PFET):
        assert f".subckt {wrapper_name(model)} " in head
        assert f" {wrapper_name(model)} " in knobbed.netlist.read_text()
    assert f".include {plain.netlist}" in plain.head() and "__knobs" not in plain.head()

    assert_same_clock_to_q(plain, knobbed)
