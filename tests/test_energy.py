import pytest

from blameshift import energy
from blameshift.energy import EnergyError, figures, judge, rows_of

# One cycle's supply charge, the load's charge and the output crossings, as ngspice would print them
VALUES = {"supply": -2.3405e-13, "charged": 1.08e-13, "rise20": 17.10479e-9, "rise80": 17.30114e-9,
          "fall80": 11.96885e-9, "fall20": 12.13507e-9}


def test_figures_by_hand():
    found = figures(VALUES)
    assert found["energy"][0] == pytest.approx(2.3405e-13 * 1.8 / 1e-15)            # 421.29 fJ
    assert found["load energy"][1] == pytest.approx(60e-15 * 1.8 ** 2 / 1e-15)       # C VDD^2 = 194.4 fJ
    assert found["load energy"][0] == pytest.approx(194.4)
    assert found["rise"][0] == pytest.approx(196.35, abs=0.01)
    assert found["fall"][0] == pytest.approx(166.22, abs=0.01)


@pytest.mark.parametrize("supply, passes", [(-2.3405e-13 * 1.0099, True), (-2.3405e-13 * 1.0101, False),
                                            (-2.3405e-13 * 0.9901, True), (-2.3405e-13 * 0.9899, False)])
def test_energy_limit_is_one_percent(supply, passes):
    rows = rows_of(figures(dict(VALUES, supply=supply)))
    assert dict((figure, ok) for figure, _, ok in judge(rows))["energy"] is passes


def test_load_energy_is_gated_too():
    rows = rows_of(figures(dict(VALUES, charged=1.08e-13 * 1.02)))
    assert [ok for figure, _, ok in judge(rows) if figure == "load energy"] == [False]


def test_missing_measurement_fails():
    with pytest.raises(EnergyError, match="printed no charged"):
        figures({key: value for key, value in VALUES.items() if key != "charged"})


@pytest.mark.parametrize("change", [{"measured": "lots"}, {"against": "0"}, None])
def test_garbled_or_missing_row_fails(change):
    rows = rows_of(figures(VALUES))
    if change is None:
        rows = [row for row in rows if row["figure"] != "energy"]
    else:
        rows[0].update(change)
    assert dict((figure, ok) for figure, _, ok in judge(rows))["energy"] is False


def test_bench_is_the_documents():
    text = energy.deck()
    assert "w=16 l=0.15" in text and "w=8 l=0.15" in text and "cload load 0 60f" in text
    assert ".temp 27" in text and "from=1.1e-08 to=2.1e-08" in text
