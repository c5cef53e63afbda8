from pathlib import Path

import pytest

from blameshift import kits, monitor
from blameshift.cache import Cache
from blameshift.candidate import load
from blameshift.cli import main
from blameshift.measure import parse
from blameshift.modelset import ModelSet
from blameshift.monitor import MonitorError, crossing, largest_slope, table
from blameshift.pool import Pool

from conftest import TESTS

CANDIDATES = TESTS / "cases" / "candidates"
CORNERS = {"sky130hd": "tt", "sg13g2": "typ"}
READINGS = ("vt_lin_v", "vt_sat_v", "dibl_mv_per_v", "current_factor_us")


@pytest.fixture(scope="session")
def read(tmp_path_factory):
    """Monitor rows {(model, W, L): row} of a kit's corner and candidates, each model set read once a session."""
    folder = tmp_path_factory.mktemp("monitor")
    done = {}

    def reader(kit_name, names):
        kit, corner = kits.kit(kit_name), CORNERS[kit_name]
        missing = [name for name in names if (kit_name, name) not in done]
        if missing:
            pool = Pool(workers=len(missing), cache=Cache(folder / "cache"), work=folder / "work",
                        spiceinit=kit.spiceinit_text())
            sets = [monitor.model_set(kit, corner, load(CANDIDATES / f"{name}.toml") if name else None,
                                      overlays=folder / "overlay", subsets=folder / "subset") for name in missing]
            rows = monitor.read(pool, sets)
            for name in missing:
                done[kit_name, name] = {(row["model"], row["w_um"], row["l_um"]): row
                                        for row in rows if row["candidate"] == (name or "")}
        return [done[kit_name, name] for name in names]
    return reader


def shifts(base, moved, column):
    return {key: float(moved[key][column]) - float(base[key][column]) for key in base}


# crossing search

def test_crossing_is_interpolated_inside_the_sweep():
    assert crossing([0.0, 0.1, 0.2, 0.3], [0.0, 1.0, 3.0, 7.0], 2.0) == pytest.approx(0.15)


def test_crossing_in_the_last_interval():
    assert crossing([0.0, 0.1, 0.2, 0.3], [0.0, 1.0, 3.0, 7.0], 6.0) == pytest.approx(0.275)


@pytest.mark.parametrize("at, current", [(0.05, 0.5), (0.25, 5.0), (0.3, 7.0)])
def test_current_between_sweep_points_and_in_the_last_interval(at, current):
    assert monitor.current_at([0.0, 0.1, 0.2, 0.3], [0.0, 1.0, 3.0, 7.0], at) == pytest.approx(current)


def test_current_outside_the_sweep_fails():
    with pytest.raises(MonitorError, match="outside the sweep"):
        monitor.current_at([0.0, 0.1, 0.2, 0.3], [0.0, 1.0, 3.0, 7.0], 0.3001)


@pytest.mark.parametrize("first, last", [(1.0001, 7.0), (1.0, 7.0)])
def test_crossing_below_the_sweep_start_fails(first, last):
    with pytest.raises(MonitorError, match="below the sweep"):
        crossing([0.0, 0.1, 0.2], [first, 3.0, last], 1.0)


@pytest.mark.parametrize("last", [0.9999, 1.0])
def test_crossing_past_the_sweep_end_fails(last):
    with pytest.raises(MonitorError, match="never rises through"):
        crossing([0.0, 0.1, 0.2], [0.0, 0.5, last], 1.0)


def test_sweep_that_never_reaches_the_current_fails():
    with pytest.raises(MonitorError, match="never rises through the threshold current 1e-06 A"):
        crossing([0.0, 0.1, 0.2], [1e-9, 1e-8, 1e-7], 1e-6)


@pytest.mark.parametrize("volts, currents", [([0.0, 0.1], [0.0]), ([0.0], [0.0]), ([0.0, 0.1], [0.0, float("nan")])])
def test_garbled_sweep_fails(volts, currents):
    with pytest.raises(MonitorError):
        crossing(volts, currents, 1.0)


# largest slope

@pytest.mark.parametrize("currents, slope, at", [
    ([0.0, 3.0, 4.0, 5.0], 3.0, 0.5),
    ([0.0, 1.0, 2.0, 5.0], 3.0, 2.5),
    ([0.0, 2.0, 2.5, 4.5, 5.0], 2.0, 0.5),
])
def test_largest_slope_in_either_order(currents, slope, at):
    assert largest_slope([float(index) for index in range(len(currents))], currents) == pytest.approx((slope, at))


def test_slope_of_a_falling_sweep_axis_fails():
    with pytest.raises(MonitorError, match="does not rise"):
        largest_slope([0.0, 0.2, 0.1], [0.0, 1.0, 2.0])


# table ngspice prints

TABLE = """Index   v-sweep         i(vd0)          i(vd1)
0\t0.000000000000e+00\t-1.0e-12\t-2.0e-12
1\t1.000000000000e-03\t-2.0e-12\t-3.0e-12
2\t2.000000000000e-03\t-4.0e-12\t-5.0e-12
"""


def test_table_reads_currents_as_magnitudes():
    sweep, currents = table(TABLE, ["i(vd0)", "i(vd1)"], 0.002)
    assert sweep == [0.0, 0.001, 0.002]
    assert currents["i(vd1)"] == pytest.approx([2e-12, 3e-12, 5e-12])


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("2\t2.000000000000e-03\t-4.0e-12\t-5.0e-12\n", ""), "2 rows, not 3"),
    (TABLE.replace("-4.0e-12", "-4.0e-1x"), "row 2 is garbled"),
    (TABLE.replace("1.000000000000e-03", "1.500000000000e-03"), "not 0.001 V"),
    (TABLE.replace("i(vd1)", "i(vd7)"), "columns"),
    ("Error: unknown subckt: x0 d0 g 0 0 nosuch\n" + TABLE, "ngspice reported"),
    ("", "no sweep table"),
])
def test_short_or_garbled_table_fails(text, message):
    with pytest.raises(MonitorError, match=message.replace("(", r"\(")):
        table(text, ["i(vd0)", "i(vd1)"], 0.002)


def test_dibl_by_hand_from_the_printed_thresholds():
    # (0.598636 V - 0.572524 V) / (1.8 V - 0.1 V) = 15.360 mV/V
    assert f"{monitor.dibl(0.5986364, 0.5725241, 1.8):.3f}" == "15.360"


# geometries and kits

def test_geometry_without_a_bin_fails_naming_model_and_geometry():
    modelset = ModelSet(kits.kit("sky130hd"), "tt")
    with pytest.raises(MonitorError, match=r"sky130_fd_pr__special_nfet_01v8 has no bin at W/L = 4/0.3 um"):
        monitor.admitted(modelset, "sky130_fd_pr__special_nfet_01v8", 4.0, 0.3)


def test_monitor_geometries_follow_the_bins():
    sky130 = ModelSet(kits.kit("sky130hd"), "tt")
    assert monitor.geometries(sky130, "sky130_fd_pr__nfet_01v8") == [(4.0, 0.3, "nshort_model.22"), (4.0, 0.15, "nshort_model.24")]
    # 0.42 um is the upper edge of the widest bin and outside it, so one 5 nm grid step below.
    assert monitor.geometries(sky130, "sky130_fd_pr__special_nfet_01v8") == [
        (0.415, 0.15, "sky130_fd_pr__special_nfet_01v8__model.0")]
    assert monitor.geometries(ModelSet(kits.kit("sg13g2"), "typ"), "sg13_lv_pmos") == [(4.0, 0.3, ""), (4.0, 0.13, "")]


def test_unknown_kit_fails_at_the_command(capsys):
    assert main(["monitor", "--kit", "nokit", "--corner", "tt"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_two_candidates_in_one_run_fail(capsys):
    candidate = str(CANDIDATES / "gear.toml")
    assert main(["monitor", "--kit", "sky130hd", "--corner", "tt", "--candidate", candidate, "--candidate", candidate,
                 "--run", "never_written"]) == 1
    assert "at most one candidate" in capsys.readouterr().err


def test_netlist_with_the_document_bench_fails(capsys, cell_netlist):
    assert main(["monitor", "--kit", "sky130hd", "--corner", "tt", "--document", "--netlist", str(cell_netlist),
                 "--run", "never_written"]) == 1
    assert "takes no netlist" in capsys.readouterr().err


# readings through ngspice

@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_zero_size_wrapper_reproduces_the_reading(read, kit_name):
    base, zero = read(kit_name, [None, f"{kit_name}_zero_knobs"])
    assert base.keys() == zero.keys() and len(base) >= 4
    for key in base:
        assert [zero[key][column] for column in READINGS] == [base[key][column] for column in READINGS]


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_gate_shift_moves_only_the_threshold(read, kit_name):
    base, moved = read(kit_name, [None, f"{kit_name}_vth_plus_20mv"])
    for column in ("vt_lin_v", "vt_sat_v"):
        assert shifts(base, moved, column) == pytest.approx({key: 0.020 for key in base}, abs=2e-6)
    for key in base:
        assert float(moved[key]["current_factor_us"]) == pytest.approx(float(base[key]["current_factor_us"]), rel=0.005)
    assert shifts(base, moved, "dibl_mv_per_v") == pytest.approx({key: 0.0 for key in base}, abs=1.0)


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_coupling_moves_dibl(read, kit_name):
    base, moved = read(kit_name, [None, f"{kit_name}_coupling_0p02"])
    assert shifts(base, moved, "dibl_mv_per_v") == pytest.approx({key: 20.0 for key in base}, abs=0.01)
    # At V_DS = 0.1 V the inner gate is 2 mV up, so the threshold reads 2 mV lower.
    assert shifts(base, moved, "vt_lin_v") == pytest.approx({key: -0.002 for key in base}, abs=2e-6)


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_drive_scale_raises_the_current_factor(read, kit_name):
    base, moved = read(kit_name, [None, f"{kit_name}_drive_0p1"])
    for key in base:
        assert float(moved[key]["current_factor_us"]) == pytest.approx(1.1 * float(base[key]["current_factor_us"]), rel=1e-4)
    # 10% more current at a fixed threshold current reads as a threshold a few mV lower.
    assert all(-0.008 < lower < -0.002 for lower in shifts(base, moved, "vt_lin_v").values())
    assert shifts(base, moved, "dibl_mv_per_v") == pytest.approx({key: 0.0 for key in base}, abs=0.5)


@pytest.mark.ngspice
def test_corner_file_two_includes_deep_moves_only_its_model(read):
    base, moved = read("sky130hd", [None, "special_nfet_vth0"])
    lifted = shifts(base, moved, "vt_lin_v")
    assert lifted.pop(("sky130_fd_pr__special_nfet_01v8", 0.415, 0.15)) == pytest.approx(0.020, abs=0.002)
    assert lifted == {key: 0.0 for key in lifted}


def corner_vth0(corner, model):
    """The kit's sw_vth0 shift of a model in a corner's parameter file, in volts."""
    import os
    import re
    path = Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.tech/combined/continuous/parameters_fet_{corner}.spice"
    match = re.search(rf"^\.param sw_vth0_{model} = {{0\.0\+corner_factor\*([-+0-9.e]+)}}", path.read_text(), re.M)
    return float(match[1])


@pytest.mark.ngspice
def test_model_drop_to_sf_moves_thresholds_by_the_kits_delvto(read):
    # The kit's delvto at W/L = 4/0.3 um, from its nfet_01v8 and pfet_01v8_hvt subcircuits in models_fet.spice.
    # Note that the sf parameter file lowers the NMOS threshold and raises the PMOS one.
    base, moved = read("sky130hd", [None, "sky130hd_sf"])
    lifted = shifts(base, moved, "vt_lin_v")
    nmos = corner_vth0("sf", "sky130_fd_pr__nfet_01v8") * (0.008 * 8 / 0.3 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / 1.2 + 0.999)
    pmos = corner_vth0("sf", "sky130_fd_pr__pfet_01v8_hvt") * (0.023 * 8 / 0.3 + 0.977) * (0.024 * 7 / 4 + 0.976) * (0.00055 * 56 / 1.2 + 0.99945)
    assert nmos == pytest.approx(-0.0349, abs=0.0005) and pmos == pytest.approx(-0.0564, abs=0.0005)
    assert lifted["sky130_fd_pr__nfet_01v8", 4.0, 0.3] == pytest.approx(nmos, abs=0.001)
    assert lifted["sky130_fd_pr__pfet_01v8_hvt", 4.0, 0.3] == pytest.approx(-pmos, abs=0.001)


@pytest.mark.ngspice
def test_dibl_by_hand_on_every_printed_row(read):
    for kit_name in CORNERS:
        vdd = kits.kit(kit_name).nominal_vdd
        for row in read(kit_name, [None])[0].values():
            by_hand = 1e3 * (float(row["vt_lin_v"]) - float(row["vt_sat_v"])) / (vdd - 0.1)
            assert f"{by_hand:.3f}" == row["dibl_mv_per_v"]


SECOND_LOOK = """* second look at one monitor reading by operating points
{models}
.options num_threads=1
.temp {temp}
vsupply vdd 0 {vdd}
{devices}
.control
set numdgt=12
op
{lets}
print {names}
.endc
.end
"""


def second_look(kit_name, model, w_um, l_um, gates):
    """Drain magnitude at V_DS = 0.1 V for each |V_GS| in gates, by .op on separate instances."""
    kit = kits.kit(kit_name)
    modelset = monitor.model_set(kit, CORNERS[kit_name])
    device = kit.monitor(model)
    size = f"w={w_um:g}{kit.length_suffix} l={l_um:g}{kit.length_suffix} {device.extra}"
    devices, lets = [], []
    for index, gate in enumerate(gates):
        if device.polarity == "n":
            devices += [f"vg{index} g{index} 0 {gate:.9f}", f"vd{index} d{index} 0 0.1", f"x{index} d{index} g{index} 0 0 {model} {size}"]
        else:
            devices += [f"vg{index} vdd g{index} {gate:.9f}", f"vd{index} vdd d{index} 0.1",
                        f"x{index} d{index} g{index} vdd vdd {model} {size}"]
        lets.append(f"let id{index} = -i(vd{index})")
    text = SECOND_LOOK.format(models=modelset.text(), temp=modelset.corner.temp, vdd=kit.nominal_vdd,
                              devices="\n".join(devices), lets="\n".join(lets), names=" ".join(f"id{index}" for index in range(len(gates))))
    return text, [f"id{index}" for index in range(len(gates))]


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name, model, w_um, l_um", [
    ("sky130hd", "sky130_fd_pr__nfet_01v8", 4.0, 0.3),
    ("sg13g2", "sg13_lv_pmos", 4.0, 0.13),
])
def test_threshold_and_factor_against_operating_points(read, make_pool, kit_name, model, w_um, l_um):
    row = read(kit_name, [None])[0][model, w_um, l_um]
    threshold, factor, at = float(row["vt_lin_v"]), float(row["current_factor_us"]) * 1e-6, float(row["factor_at_v"])
    text, names = second_look(kit_name, model, w_um, l_um, [threshold, at - 0.0005, at + 0.0005])
    pool = make_pool(spiceinit=kits.kit(kit_name).spiceinit_text())
    current, below, above = pool.run_text(text, 3, lambda output: [parse(output, names)[name] for name in names])
    assert current == pytest.approx(0.25e-6 * w_um, rel=0.005)
    assert (above - below) / 0.001 == pytest.approx(factor, rel=0.002)


PRE_LAYOUT = """* gate charge of an sg13g2 device, plain and wrapped
{models}
.options num_threads=1
vg0 g0 0 pwl(0 0 1n 1.2)
x0 0 g0 0 0 sg13_lv_nmos w=4u l=0.13u pre_layout=0
vg1 g1 0 pwl(0 0 1n 1.2)
x1 0 g1 0 0 sg13_lv_nmos__knobs w=4u l=0.13u pre_layout=0
vg2 g2 0 pwl(0 0 1n 1.2)
x2 0 g2 0 0 sg13_lv_nmos w=4u l=0.13u pre_layout=1
.tran 1p 1.2n
.meas tran q0 integ i(vg0) from=0 to=1.2n
.meas tran q1 integ i(vg1) from=0 to=1.2n
.meas tran q2 integ i(vg2) from=0 to=1.2n
.end
"""


@pytest.mark.ngspice
def test_wrapper_carries_pre_layout(make_pool):
    # pre_layout moves the overlap charge, not the DC current, so the gate charge shows whether it arrived.
    kit = kits.kit("sg13g2")
    modelset = ModelSet(kit, "typ", load(CANDIDATES / "sg13g2_zero_knobs.toml"))
    pool = make_pool(spiceinit=kit.spiceinit_text())
    values = pool.run_text(PRE_LAYOUT.format(models=modelset.text()), 3, lambda output: parse(output, ["q0", "q1", "q2"]))
    assert values["q1"] == pytest.approx(values["q0"], rel=1e-9)
    assert abs(values["q2"] - values["q0"]) > 0.1 * abs(values["q0"])


def test_document_candidates_in_the_wrong_order_fail(tmp_path):
    kit = kits.kit("sky130hd")
    swapped = [load(CANDIDATES / "nmos_coupling_0p02.toml"), load(CANDIDATES / "nmos_vth_plus_20mv.toml")]
    with pytest.raises(MonitorError, match="gate_shift of 0.02 on sky130_fd_pr__nfet_01v8, then coupling of 0.02"):
        monitor.run(kit, "tt", tmp_path / "document", swapped, document=True)
    assert not (tmp_path / "document").exists()
