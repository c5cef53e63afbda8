import pytest

from blameshift.measure import MeasureError, parse

HEAD = """
Note: No compatibility mode selected!


Circuit: * divider

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1013

  Measurements for Transient Analysis

"""
TAIL = """

Total analysis time (seconds) = 0.000433963

Total elapsed time (seconds) = 0.004
"""
TQ = "tq0                 =  1.234500e-10"
VQ = "vq0                 =  1.800000e+00"
TQ_FAILED = ["Error: measure  tq0  when(WHEN) : out of interval",
             " .meas tran tq0 when v(q0)=0.9 rise=1 td=1n failed!"]


def log(*lines):
    return HEAD + "\n".join(lines) + TAIL


# good output

def test_values_are_read():
    assert parse(log(TQ, VQ), ["tq0", "vq0"]) == {"tq0": 1.2345e-10, "vq0": 1.8}


def test_names_ignore_case():
    assert parse(log(TQ, VQ), ["TQ0", "vq0"]) == {"tq0": 1.2345e-10, "vq0": 1.8}


def test_other_instance_failure_leaves_this_one_alone():
    failed_elsewhere = ["Error: measure  tq1  when(WHEN) : out of interval",
                        " .meas tran tq1 when v(q1)=0.9 rise=1 td=1n failed!"]
    assert parse(log(*failed_elsewhere, TQ, VQ), ["tq0", "vq0"]) == {"tq0": 1.2345e-10, "vq0": 1.8}


# measurements that are wrong

def test_missing_measurement_fails():
    with pytest.raises(MeasureError, match="tq0 is missing"):
        parse(log(VQ), ["tq0", "vq0"])


def test_repeated_measurement_fails():
    with pytest.raises(MeasureError, match="tq0 printed twice"):
        parse(log(TQ, VQ, TQ), ["tq0", "vq0"])


def test_repeated_with_another_value_fails():
    with pytest.raises(MeasureError, match="twice"):
        parse(log("tq0 = 1e-10", VQ, "tq0 = 2e-10"), ["tq0", "vq0"])


def test_unparsed_value_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        parse(log("tq0 = garbage", VQ), ["tq0", "vq0"])


def test_undeclared_failed_measurement_fails():
    with pytest.raises(MeasureError, match="tq0 failed"):
        parse(log(*TQ_FAILED, VQ), ["tq0", "vq0"])


def test_declared_failed_measurement_is_none():
    assert parse(log(*TQ_FAILED, VQ), ["tq0", "vq0"], may_miss=["tq0"]) == {"tq0": None, "vq0": 1.8}


def test_declared_measurement_that_prints_is_kept():
    assert parse(log(TQ, VQ), ["tq0", "vq0"], may_miss=["tq0"]) == {"tq0": 1.2345e-10, "vq0": 1.8}


def test_printed_and_failed_fails():
    with pytest.raises(MeasureError, match="both printed and failed"):
        parse(log(*TQ_FAILED, TQ, VQ), ["tq0", "vq0"], may_miss=["tq0"])


# ngspice complaints and damaged output

def test_nonincreasing_pwl_warning_fails():
    warning = "Warning : voltage source vclk0 has non-increasing PWL time points."
    with pytest.raises(MeasureError, match="non-increasing PWL"):
        parse(warning + "\n" + log(TQ, VQ), ["tq0", "vq0"])


def test_timestep_too_small_fails():
    with pytest.raises(MeasureError, match="Timestep too small"):
        parse(log("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node q0",
                  TQ, VQ), ["tq0", "vq0"])


def test_value_cut_mid_number_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        parse(HEAD + TQ + "\nvq0                 =  1.8000e", ["tq0", "vq0"])


def test_output_cut_before_measurements_fails():
    with pytest.raises(MeasureError, match="missing"):
        parse(HEAD[:HEAD.index("No. of Data Rows")], ["tq0"])


def test_binary_garbage_fails():
    with pytest.raises(MeasureError, match="missing"):
        parse("\x00\x1b[2J\ufffd\ufffd tq\x000 = \x7f\n", ["tq0"])


def test_empty_output_fails():
    with pytest.raises(MeasureError, match="missing"):
        parse("", ["tq0"])


def test_integral_with_window_parses():
    text = "qrise0              =   -3.65763e-15 from=  1.00000e-09 to=  1.58333e-09\n"

    assert parse(text, ["qrise0"]) == {"qrise0": -3.65763e-15}
