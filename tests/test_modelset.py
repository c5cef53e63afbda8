from pathlib import Path

import pytest

from blameshift.modelset import Bin, ModelSetError, bins, overlay, spice_number, subcircuit, walk, wrapper

LIBRARY = Path(__file__).resolve().parent / "cases" / "library"
TOP = LIBRARY / "models.lib"
DEEP = LIBRARY / "tt" / "mosn_tt.spice"
SLOW = LIBRARY / "replacement" / "mosn_slow.spice"


@pytest.fixture
def tt():
    return walk([f".lib {TOP} tt"])


def paths(sources):
    return [source.path for source in sources.values()]


def references(path):
    """Library names of every .include and .lib line that names a file."""
    names = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] or (words[:1] == [".lib"] and len(words) == 3):
            names.append(words[1])
    return names


# include chain

def test_walk_follows_the_section_in_reading_order(tt):
    assert paths(tt) == [TOP, LIBRARY / "tt" / "corner.spice", DEEP, LIBRARY / "devices.spice"]
    assert list(tt)[0] == (TOP, "tt")


def test_walk_skips_the_other_section(tt):
    assert not {LIBRARY / "ff" / "corner.spice", LIBRARY / "ff" / "mosn_ff.spice"} & set(paths(tt))


def test_missing_include_is_named():
    with pytest.raises(ModelSetError, match=r"lost_include\.spice:2: \.include names tt/absent\.spice, which is not found"):
        walk([f".include {LIBRARY / 'lost_include.spice'}"])


def test_missing_section_fails():
    with pytest.raises(ModelSetError, match=r"models\.lib has no section ss"):
        walk([f".lib {TOP} ss"])


# subcircuits

def test_subcircuit_keeps_header_and_body_parameters(tt):
    mosn = subcircuit(tt, "mosn")
    assert mosn.path == DEEP
    assert mosn.nodes == ["d", "g", "s", "b"]
    assert mosn.parameters == {"l": "0.15u", "w": "0.84u", "nf": "1", "dvth": "{0.012*nf}", "sa": "0"}
    assert mosn.local == ["dvth={0.012*nf} sa=0"]
    assert mosn.devices == ["nmodel"]


def test_unknown_subcircuit_is_named(tt):
    with pytest.raises(ModelSetError, match=r"\.subckt mosx is not defined"):
        subcircuit(tt, "mosx")


# bins

def test_binned_cards(tt):
    assert bins(tt, subcircuit(tt, "mosn")) == [
        Bin("nmodel.1", pytest.approx(0.15e-6), pytest.approx(1e-6), pytest.approx(0.42e-6), pytest.approx(7e-6)),
        Bin("nmodel.2", pytest.approx(1e-6), pytest.approx(20e-6), pytest.approx(0.36e-6), pytest.approx(5e-6)),
    ]


def test_bin_takes_lower_edges_and_leaves_upper_edges(tt):
    first, second = bins(tt, subcircuit(tt, "mosn"))
    assert first.admits(0.15e-6, 0.42e-6)
    assert not first.admits(1e-6, 1e-6)
    assert second.admits(1e-6, 1e-6)
    assert not first.admits(0.5e-6, 7e-6)
    assert first.admits(0.99e-6, 6.9e-6)
    assert not second.admits(2e-6, 6e-6)


def test_unbinned_card_gives_none(tt):
    assert bins(tt, subcircuit(tt, "mosp")) is None


def test_card_without_wmax_is_named():
    sources = walk([f".include {LIBRARY / 'no_wmax.spice'}"])
    with pytest.raises(ModelSetError, match="model card qmodel.1 of mosq has no wmax"):
        bins(sources, subcircuit(sources, "mosq"))


# overlay of a replaced corner file

def test_overlay_reads_the_replacement(tmp_path):
    lines = overlay([f".lib {TOP} tt"], {DEEP: SLOW}, root=tmp_path)
    top = Path(lines[0].split()[1])
    assert top.parent.parent == tmp_path.resolve()
    assert lines[0].split()[2] == "tt"

    sources = walk(lines)
    assert DEEP not in paths(sources)
    mosn = subcircuit(sources, "mosn")
    assert mosn.path.parent == top.parent
    assert mosn.path.read_text() == SLOW.read_text()
    assert LIBRARY / "devices.spice" in paths(sources)


def test_overlay_references_are_absolute(tmp_path):
    overlay([f".lib {TOP} tt"], {DEEP: SLOW}, root=tmp_path)
    written = sorted(tmp_path.rglob("*.spice")) + sorted(tmp_path.rglob("*.lib"))
    assert len(written) == 3
    names = [name for path in written for name in references(path)]
    assert len(names) == 5
    assert all(Path(name).is_absolute() for name in names)


def test_overlay_leaves_the_library_alone(tmp_path):
    before = {path: path.read_bytes() for path in LIBRARY.rglob("*") if path.is_file()}
    overlay([f".lib {TOP} tt"], {DEEP: SLOW}, root=tmp_path)
    assert {path: path.read_bytes() for path in LIBRARY.rglob("*") if path.is_file()} == before


def test_replacement_off_the_chain_is_named(tmp_path):
    with pytest.raises(ModelSetError, match=r"mosn_ff\.spice, which the model chain never reads"):
        overlay([f".lib {TOP} tt"], {LIBRARY / "ff" / "mosn_ff.spice": SLOW}, root=tmp_path)


def test_overlay_is_deterministic(tmp_path):
    first = overlay([f".lib {TOP} tt"], {DEEP: SLOW}, root=tmp_path)
    assert overlay([f".lib {TOP} tt"], {DEEP: SLOW}, root=tmp_path) == first


def test_two_replacements_get_their_own_overlays(tmp_path):
    # A second candidate must never rewrite the files that the first one's decks read.
    other = tmp_path / "mosn_other.spice"
    other.write_text(SLOW.read_text() + "* another candidate\n")
    first = overlay([f".lib {TOP} tt"], {DEEP: SLOW}, root=tmp_path / "overlay")
    second = overlay([f".lib {TOP} tt"], {DEEP: other}, root=tmp_path / "overlay")
    assert first != second
    assert Path(first[0].split()[1]).parent != Path(second[0].split()[1]).parent


# knob wrappers

def test_wrapper_forwards_every_parameter(tt):
    text = wrapper(subcircuit(tt, "mosn"), "n", {"gate_shift": 0.02}).splitlines()
    assert text[1] == ".subckt mosn__knobs d g s b l=0.15u w=0.84u nf=1 shift=0.02"
    assert ".param dvth={0.012*nf} sa=0" in text
    assert "xinner d gshift s b mosn l={l} w={w} nf={nf} dvth={dvth} sa={sa}" in text
    assert text[-1] == ".ends"


def test_pmos_takes_the_other_sign(tt):
    knobs = {"gate_shift": 0.02, "coupling": 0.03}
    nmos = wrapper(subcircuit(tt, "mosn"), "n", knobs).splitlines()
    pmos = wrapper(subcircuit(tt, "mosp"), "p", knobs).splitlines()
    assert "vshift gshift g {-1*shift}" in nmos
    assert "bcouple gcouple gshift v={1*couple}*abs(v(d)-v(s))" in nmos
    assert "vshift gshift g {1*shift}" in pmos
    assert "bcouple gcouple gshift v={-1*couple}*abs(v(d)-v(s))" in pmos
    assert "xinner d gcouple s b mosp l={l} w={w}" in pmos


def test_wrapper_needs_four_nodes(tt):
    with pytest.raises(ModelSetError, match=r"res_poly has nodes \['p', 'm', 'b'\]; a MOS wrapper needs d g s b"):
        wrapper(subcircuit(tt, "res_poly"), "n", {"gate_shift": 0.02})


def test_wrapper_with_unknown_knob_fails(tt):
    with pytest.raises(ModelSetError, match="unknown knob body_bias"):
        wrapper(subcircuit(tt, "mosn"), "n", {"body_bias": 0.05})


# SPICE numbers

@pytest.mark.parametrize("text, value", [("0.35u", 0.35e-6), ("4.2e-7", 4.2e-7), ("3meg", 3e6), ("3m", 3e-3), ("10", 10.0)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_mil_is_a_thousandth_of_an_inch():
    assert spice_number("1mil") == pytest.approx(25.4e-6)


def test_garbled_spice_number_fails():
    with pytest.raises(ModelSetError, match=r"'0\.3\.5u' is not a number"):
        spice_number("0.3.5u")
