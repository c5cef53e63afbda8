import pytest

from blameshift import config, kits
from blameshift.context import spiceinit
from blameshift.kits import KitError


def test_known_kit():
    kit = kits.kit("sky130hd")
    assert kit.corner("tt").vdd == 1.8
    assert kit.roles("sky130_fd_sc_hd__dfxtp_1").clock == "CLK"


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="unknown kit 'nokit'; the kits are sg13g2, sky130hd"):
        kits.kit("nokit")


def test_configuration_with_unknown_kit_fails(cases):
    settings = config.load(cases / "nokit.toml")
    with pytest.raises(KitError, match="'nokit'"):
        spiceinit(settings)


def test_unknown_corner_is_named():
    with pytest.raises(KitError, match="no corner 'ff'; it has tt"):
        kits.kit("sky130hd").corner("ff")


def test_unknown_cell_is_named():
    with pytest.raises(KitError, match="no characterised cell 'sky130_fd_sc_hd__inv_1'"):
        kits.kit("sky130hd").roles("sky130_fd_sc_hd__inv_1")


def test_model_lines_take_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "pdk")
    assert kits.kit("sky130hd").model_lines("tt") == [".lib pdk/sky130A/libs.tech/combined/sky130.lib.spice tt"]


def test_model_lines_without_pdk_root_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kits.kit("sky130hd").model_lines("tt")
