import hashlib
import os
from pathlib import Path

import pytest

from blameshift.kits import kit
from blameshift.modelset import ModelSetError
from blameshift.subset import SubsetError, generate

TESTS = Path(__file__).resolve().parent
LIBRARY = TESTS / "cases" / "library"
TT = [f".lib {LIBRARY / 'subset.lib'} tt"]
DEEP = LIBRARY / "tt" / "mosn_tt.spice"
SLOW = LIBRARY / "replacement" / "mosn_slow.spice"
INVERTER = ("inverter.spice", "x1 in out vdd 0 inv\n")
CELL = TESTS / "fixtures" / "sky130_fd_sc_hd__dfxtp_1.spice"


@pytest.fixture
def make(tmp_path):
    def make(netlists=(INVERTER,), lines=TT, **options):
        return generate(lines, list(netlists), root=tmp_path, **options)
    return make


# blocks kept and left out

def test_called_subcircuit_pulls_in_its_devices(make):
    subset = make()
    text = subset.path.read_text()
    assert subset.blocks == ["inv", "mosn", "mosp"]
    assert ".model nmodel.1 nmos level=54 version=4.5" in text
    assert ".model nmodel.2 nmos level=54 version=4.5" in text


def test_unused_blocks_are_left_out(make):
    text = make().path.read_text()
    assert "res_poly" not in text
    assert "hmodel" not in text


def test_top_level_bins_belong_to_one_name(make):
    subset = make([("hold.spice", "m1 d g 0 0 hmodel l=0.5u w=1u\n")])
    text = subset.path.read_text()
    assert subset.blocks == ["hmodel"]
    assert ".model hmodel.1 nmos level=54 version=4.5\n+ lmin=0.15u lmax=1u wmin=0.42u wmax=7u\n" in text
    assert ".model hmodel.2 nmos" in text


def test_top_level_parameters_are_kept(make):
    lines = make().path.read_text().splitlines()
    assert ".param inv_ratio=2" in lines
    assert "xp y a vdd vdd mosp w={inv_ratio*0.42u}" in lines
    assert ".param corner_dvth=0" in lines


def test_missing_device_is_named(make):
    broken = ("broken.spice", "x1 in out vdd 0 inv\nx7 a b c d mosx w=1\n")
    with pytest.raises(ModelSetError, match=r"netlist broken\.spice:2: x7 calls mosx, which the model chain does not define"):
        make([broken])


def test_missing_diode_model_is_named(make):
    broken = ("diode.spice", "x1 in out vdd 0 inv\nd1 out 0 nodiode area=1\n")
    with pytest.raises(ModelSetError, match=r"netlist diode\.spice:2: d1 calls nodiode, which the model chain does not define"):
        make([broken])


def test_top_level_condition_fails(make):
    with pytest.raises(SubsetError, match=r"conditional\.spice:3: \.if at the top level"):
        make(lines=[f".include {LIBRARY / 'conditional.spice'}"])


def test_library_with_sections_read_whole_fails(make):
    with pytest.raises(SubsetError, match=r"sections_included\.spice:2: \S*models\.lib has \.lib sections but is read whole"):
        make(lines=[f".include {LIBRARY / 'sections_included.spice'}"])


# replaced kit files

def test_replacement_two_includes_deep(make):
    base = make()
    slow = make(replaces={DEEP: SLOW})
    text = slow.path.read_text()
    assert slow.digest != base.digest
    assert "+ vth0=0.47" in text and "+ vth0=0.45" in text
    assert "+ vth0=0.43" not in text
    assert [source.path for source in slow.sources if source.used].count(str(SLOW)) == 1


def test_replacement_off_the_chain_fails(make):
    with pytest.raises(SubsetError, match=r"replaces \S*ff/mosn_ff\.spice, which the model chain never reads"):
        make(replaces={LIBRARY / "ff" / "mosn_ff.spice": SLOW})


def test_replacement_that_never_reaches_the_subset_fails(make):
    with pytest.raises(SubsetError, match=r"replaces \S*tt/mosn_tt\.spice, but nothing it reads reaches the subset"):
        make([("pmos.spice", "x1 d g vdd vdd mosp\n")], replaces={DEEP: SLOW})


def test_replacement_that_only_includes_counts_through_what_it_reads(make):
    # The replacement's .include resolves from the kit file's folder, tt/.
    corner = make(replaces={LIBRARY / "tt" / "corner.spice": LIBRARY / "replacement" / "corner_includes_only.spice"})
    text = corner.path.read_text()
    assert ".param corner_dvth" not in text and "+ vth0=0.45" in text


# output file

def test_same_inputs_give_the_same_file(make):
    first = make()
    before = first.path.stat()
    second = make()
    after = second.path.stat()
    assert second.digest == first.digest
    assert hashlib.sha256(second.path.read_bytes()).hexdigest() == first.digest
    assert (after.st_ino, after.st_mtime_ns) == (before.st_ino, before.st_mtime_ns)
    assert second.line() == f".include {first.path}" and first.path.is_absolute()


# sky130 corner

@pytest.mark.ngspice
def test_sky130_flop_keeps_its_three_devices(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds sky130A"
    subset = generate(kit("sky130hd").model_lines("tt"), [(CELL.name, CELL.read_text())], root=tmp_path)
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"} <= set(subset.blocks)
    assert "sky130_fd_pr__nfet_g5v0d10v5" not in subset.blocks
    assert subset.path.stat().st_size < 1_000_000


# candidates of tests/cases through the model set

CANDIDATES = Path(__file__).resolve().parent / "cases" / "candidates"


def flop_modelset(tmp_path, candidate=None):
    from blameshift.candidate import load
    from blameshift.modelset import ModelSet
    return ModelSet(kit("sky130hd"), "tt", load(CANDIDATES / candidate) if candidate else None,
                    overlays=tmp_path / "overlay", netlists=[(CELL.name, CELL.read_text())], subsets=tmp_path / "subset")


def test_sky130_candidate_two_includes_deep_changes_the_subset(tmp_path):
    baseline = flop_modelset(tmp_path)
    candidate = flop_modelset(tmp_path, "special_nfet_vth0.toml")
    assert candidate.subset.digest != baseline.subset.digest
    assert candidate.text().startswith(".include ") and "overlay" not in candidate.text()
    replaced = [source for source in candidate.subset.sources if source.path.endswith("__tt_vth0.pm3.spice")]
    assert len(replaced) == 1 and replaced[0].used


def test_sky130_candidate_off_the_chain_fails(tmp_path):
    with pytest.raises(ModelSetError, match="never reads"):
        flop_modelset(tmp_path, "off_chain.toml")
