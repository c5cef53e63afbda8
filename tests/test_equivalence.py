from pathlib import Path

import pytest

from blameshift.equivalence import EquivalenceError, check, compare, measures, swap
from blameshift.subset import generate

TESTS = Path(__file__).resolve().parent
LIBRARY = TESTS / "cases" / "library"
CASES = TESTS / "cases" / "equivalence"
FULL = f".lib {LIBRARY / 'subset.lib'} tt"
FS = 1e-15
FALL = 152e-12

# The inverter's mosn keeps its default l=0.15u w=0.84u, which picks the nmodel.1 bin.
BODY = """vdd vdd 0 1.8
vin a 0 pwl(0 0 100p 0 150p 1.8)
x1 a y vdd 0 inv
cload y 0 5f
.tran 1p 1n
.meas tran tfall when v(y)=0.9 fall=1
.meas tran vmid find v(y) at=150p
"""


def deck(models):
    return f"* inverter equivalence sample\n.options num_threads=1\n{models}\n{BODY}.end\n"


# measurement names

def test_names_come_from_meas_lines_in_lower_case():
    text = "* t\n.MEAS tran TFall when v(y)=0.9 fall=1\n  .measure tran Vmid find v(y) at=150p\n* .meas tran old\n"

    assert measures(text) == ["tfall", "vmid"]


def test_deck_without_meas_fails():
    with pytest.raises(EquivalenceError, match="no .meas line"):
        measures(deck(FULL).replace(".meas", "* meas"))


# model lines

def test_subset_lines_found_once_are_replaced():
    text = swap(deck(".include subset.spice"), ".include subset.spice", FULL)

    assert text == deck(FULL)


@pytest.mark.parametrize("text, count", [(deck(FULL), 0), (deck(".include subset.spice\n.include subset.spice"), 2)])
def test_subset_lines_not_found_exactly_once_fail(text, count):
    with pytest.raises(EquivalenceError, match=f"subset lines {count} times, not once"):
        swap(text, ".include subset.spice", FULL)


# tolerance

@pytest.mark.parametrize("spread, differs", [(0.009 * FS, False), (0.011 * FS, True)])
def test_difference_against_the_tolerance(spread, differs):
    found = compare({"tfall": FALL + spread}, {"tfall": FALL})

    assert found == ([("tfall", FALL + spread, FALL)] if differs else [])


@pytest.mark.parametrize("subset_value, full_value", [(FALL, None), (None, FALL)])
def test_value_on_one_side_only_differs(subset_value, full_value):
    assert compare({"tfall": subset_value}, {"tfall": full_value}) == [("tfall", subset_value, full_value)]


@pytest.mark.parametrize("rise_spread, fall_spread", [(2 * FS, 5 * FS), (5 * FS, 2 * FS)])
def test_every_difference_is_reported(rise_spread, fall_spread):
    subset_values = {"trise": 2 * FALL + rise_spread, "tfall": FALL + fall_spread}

    found = compare(subset_values, {"trise": 2 * FALL, "tfall": FALL})

    assert found == [("trise", 2 * FALL + rise_spread, 2 * FALL), ("tfall", FALL + fall_spread, FALL)]


# ngspice on the small library

@pytest.mark.ngspice
def test_generated_subset_matches_the_corner(tmp_path, make_pool):
    subset = generate([FULL], [("deck", BODY)], root=tmp_path / "subset")
    pool = make_pool()

    row = check(pool, "constraint", deck(subset.line()), subset.line(), FULL)

    assert row["full_cpu_seconds"] > 0
    del row["full_cpu_seconds"]
    assert row == {"kind": "constraint", "measurements": 2, "largest": 0.0, "status": "equal", "note": ""}
    assert pool.stats.decks == 2


@pytest.mark.ngspice
def test_subset_without_the_used_bin_fails(tmp_path, make_pool):
    line = f".include {CASES / 'missing_bin.spice'}"

    row = check(make_pool(), "constraint", deck(line), line, FULL)

    assert row["status"] == "fail"
    assert row["note"].startswith("the subset deck failed: ngspice exited with 1")
    assert "could not find a valid modelname" in (tmp_path / "work" / "w0" / "ngspice.err").read_text()


@pytest.mark.ngspice
def test_subset_with_another_vth0_fails(make_pool):
    line = f".include {CASES / 'shifted_vth0.spice'}"

    row = check(make_pool(), "constraint", deck(line), line, FULL)

    assert row["status"] == "fail"
    assert "2 measurement(s) differ, first tfall" in row["note"]
    assert row["largest"] > 0
