import math
import re
import shutil

import pytest

from blameshift import paths, spef
from blameshift.paths import Event, Outcome, PathError, TimedPath, judge, paired, read_reports, worst
from conftest import CELL, ROOT, TESTS

LIB = ROOT / "lib" / "sky130hd_tt" / f"{CELL}.lib"
SCAN_LIB = TESTS / "cases" / "library" / "scan_flop.lib"
CASE = TESTS / "cases" / "designs" / "paths.toml"
PS = 1e-12
NS = 1e-9


def tools():
    for tool in ("yosys", "sta"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")


# Judgement

def entry(path="l1_reg->c1_reg", edge="rise", sta=400.0, sta_min=None, sdf=None, sdf_min=None, measured=400.0,
          limit=10.0):
    sta_min = sta if sta_min is None else sta_min
    return {"library": "a.lib", "path": path, "kind": "data", "edge": edge, "edge_index": 1, "sta_max_ps": sta,
            "sta_min_ps": sta_min, "sdf_max_ps": sta if sdf is None else sdf,
            "sdf_min_ps": sta_min if sdf_min is None else sdf_min,
            "measured_ps": measured, "error_pct": 0, "limit_pct": limit}


def one(row):
    return judge([row], {(row["library"], row["path"], row["edge"])}, 10.0)[0]


@pytest.mark.parametrize("sta, passes", [(439.9, True), (440.5, False), (360.1, True), (359.5, False)])
def test_limit_is_ten_percent_of_the_measured_arrival(sta, passes):
    assert one(entry(sta=sta)).passed is passes


def test_min_path_counts_as_well_as_max():
    outcome = one(entry(sta=400.0, sta_min=445.0))
    assert not outcome.passed
    assert outcome.error_pct == pytest.approx(11.25)


def test_sdf_read_back_that_moves_an_arrival_fails():
    assert one(entry(sta=400.0, sdf=400.2)).passed
    outcome = one(entry(sta=400.0, sdf=400.3))
    assert not outcome.passed and "SDF" in outcome.note
    assert one(entry(sta=400.0, sdf_min=399.8)).passed
    assert not one(entry(sta=400.0, sdf_min=399.7)).passed


@pytest.mark.parametrize("counts", [(0, 1), (2, 0)])
def test_driver_missing_from_the_spef_fails(counts):
    output = f"Found {counts[0]} unannotated drivers.\nFound {counts[1]} partially unannotated drivers.\n"
    with pytest.raises(PathError, match="drivers, so the SPEF misses nets"):
        paths.annotated(output, "sta.log")
    paths.annotated("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n", "sta.log")


def test_annotation_count_not_printed_fails():
    with pytest.raises(PathError, match="printed no count of unannotated drivers"):
        paths.annotated("Found 0 partially unannotated drivers.\n", "sta.log")


@pytest.mark.parametrize("line", ["Warning: pin b not found", "Error: 1670 syntax error", "some warning here"])
def test_tool_that_warns_fails(tmp_path, line):
    with pytest.raises(PathError, match="printed 1 warning or error line"):
        paths._tool(["python3", "-c", f"print({line!r})"], None, tmp_path / "tool.log", "OpenSTA")
    paths._tool(["python3", "-c", "print('all quiet')"], None, tmp_path / "tool.log", "OpenSTA")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_path_is_picked_in_both_orders(order):
    rows = [entry(path="l1_reg->c1_reg", sta=412.0), entry(path="l4_reg->c4a_reg", sta=392.0)]
    outcomes = judge([rows[index] for index in order], {("a.lib", row["path"], "rise") for row in rows}, 10.0)
    assert worst(outcomes).name == "a.lib l1_reg->c1_reg rise"
    assert worst(outcomes).error_pct == pytest.approx(3.0)


def test_failed_path_is_worse_than_any_passing_one():
    failed = Outcome("x", math.inf, math.nan, False, "no figure written")
    passed = Outcome("y", 9.0, 10.0, True)
    assert worst([passed, failed]) is failed and worst([failed, passed]) is failed


def test_expected_path_with_no_row_fails():
    outcomes = judge([entry()], {("a.lib", "l1_reg->c1_reg", "rise"), ("a.lib", "l1_reg->c1_reg", "fall")}, 10.0)
    assert [outcome.passed for outcome in outcomes] == [True, False]


@pytest.mark.parametrize("column, value", [("measured_ps", ""), ("sta_max_ps", "fast"), ("measured_ps", "0")])
def test_missing_or_garbled_figure_fails(column, value):
    row = entry()
    row[column] = value
    assert not one(row).passed


def test_row_of_an_unknown_path_fails():
    assert not judge([entry(path="nowhere")], {("a.lib", "l1_reg->c1_reg", "rise")}, 10.0)[0].passed


def test_row_written_with_a_wider_limit_fails():
    outcome = one(entry(sta=430.0, limit=20.0))
    assert not outcome.passed and "not the case's 10%" in outcome.note


# Pairing OpenSTA's paths with the transient's

LAUNCH = TimedPath("l1_reg", "c1_reg", "data")
OTHER = TimedPath("l2_reg", "c2a_reg", "data")
BOTH = {"max": 400 * PS, "min": 400 * PS}


def test_path_in_the_report_with_no_measured_arrival_fails():
    with pytest.raises(PathError, match="which the transient does not measure"):
        paired({(LAUNCH, "rise"): BOTH, (OTHER, "rise"): BOTH}, {(LAUNCH, "rise"): BOTH, (OTHER, "rise"): BOTH},
               {(LAUNCH, "rise"): 390 * PS})


def test_measured_arrival_with_no_report_fails():
    with pytest.raises(PathError, match="reported no max and min arrival for the measured l2_reg->c2a_reg"):
        paired({(LAUNCH, "rise"): BOTH}, {(LAUNCH, "rise"): BOTH}, {(LAUNCH, "rise"): 390 * PS, (OTHER, "rise"): 1e-10})


def test_measured_arrival_with_only_a_max_path_fails():
    with pytest.raises(PathError, match="no max and min"):
        paired({(LAUNCH, "rise"): {"max": 400 * PS}}, {(LAUNCH, "rise"): BOTH}, {(LAUNCH, "rise"): 390 * PS})


# OpenSTA's report

REPORT = """== path l1_reg/CLK l1_reg/Q c1_reg/D rise max
Startpoint: l1_reg (rising edge-triggered flip-flop clocked by clk)
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000   clock clk (rise edge)
                       0.0000    0.0000   clock source latency
   0.0764    0.1000    0.0000    0.0000 ^ clk (in)
             0.1084    0.0042    0.0042 ^ l1_reg/CLK (sky130_fd_sc_hd__dfxtp_1)
   0.0098    0.1168    0.3783    0.3825 ^ l1_reg/Q (sky130_fd_sc_hd__dfxtp_1)
             0.1172    0.0058    0.3883 ^ c1_reg/D (sky130_fd_sc_hd__dfxtp_1)
                                 0.3883   data arrival time

                       2.0000    2.0000   clock clk (rise edge)
"""


def test_report_is_read_by_its_columns():
    report, = read_reports(REPORT)
    point = report.points[2]
    assert (point.pin, point.edge) == ("l1_reg/Q", "rise")
    assert point.cap == pytest.approx(9.8e-15) and point.slew == pytest.approx(0.1168 * NS)
    assert point.delay == pytest.approx(0.3783 * NS) and point.time == pytest.approx(0.3825 * NS)
    assert report.points[1].cap is None
    assert report.time("c1_reg/D") - report.time("l1_reg/CLK") == pytest.approx(0.3841 * NS)


def test_report_without_its_path_section_fails():
    text = "\n".join(line for line in REPORT.splitlines() if "Description" not in line)
    with pytest.raises(PathError, match="no path section"):
        read_reports(text)


def test_report_with_no_path_fails():
    with pytest.raises(PathError, match="found no path"):
        read_reports("== path a/CLK a/Q b/D rise max\nNo paths found.\n")


def test_report_cut_before_its_arrival_fails():
    with pytest.raises(PathError, match="ends before its data arrival time"):
        read_reports(REPORT.split("                                 0.3883   data arrival time")[0])


@pytest.mark.parametrize("garbled", ["   0.0098    0.1168    0.37x3    0.3825 ^ l1_reg/Q (sky130_fd_sc_hd__dfxtp_1)",
                                     "   0.0098    0.1168    0.3783    0.3825 l1_reg/Q (sky130_fd_sc_hd__dfxtp_1)",
                                     "  0.0098 0.1168 0.3783 0.3825 ^ l1_reg/Q (sky130_fd_sc_hd__dfxtp_1)"])
def test_garbled_report_line_fails(garbled):
    text = REPORT.replace("   0.0098    0.1168    0.3783    0.3825 ^ l1_reg/Q (sky130_fd_sc_hd__dfxtp_1)", garbled)
    with pytest.raises(PathError, match="cannot read the line|sits under no column|has no delay and time"):
        read_reports(text)


# Liberty flop and its ties

def test_written_flop_is_plain():
    flop = paths.read_flop(LIB.read_text())
    assert (flop.cell, flop.clock, flop.data, flop.output, flop.ties, flop.plain) == (CELL, "CLK", "D", "Q", {}, True)


def test_scan_flop_is_tied_to_its_data_input():
    flop = paths.read_flop(SCAN_LIB.read_text())
    assert flop.ties == {"SCD": 0, "SCE": 0} and not flop.plain


@pytest.mark.parametrize("expression, values, result", [
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 0, "SCD": 0}, 1),
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 1, "SCD": 0}, 0),
    ("(D SCE') + (SCD SCE)", {"D": 0, "SCE": 1, "SCD": 1}, 1),
    ("!RESET_B", {"RESET_B": 1}, 0),
])
def test_liberty_functions(expression, values, result):
    assert paths._evaluate(expression, values) == result


def test_liberty_without_a_flop_fails():
    text = re.sub(r"ff\s*\([^)]*\)\s*\{[^}]*\}", "", LIB.read_text())
    with pytest.raises(PathError, match="no single ff group"):
        paths.read_flop(text)


# Design case and data pattern

def test_case_with_a_missing_section_fails(tmp_path):
    text = CASE.read_text().replace("[parasitics]", "[wires]")
    (tmp_path / "paths.toml").write_text(text)
    (tmp_path / "paths.v").write_text((CASE.parent / "paths.v").read_text())
    with pytest.raises(PathError, match="no \\[parasitics\\] table"):
        paths.load_case(tmp_path / "paths.toml")


def test_case_with_a_garbled_pattern_fails(tmp_path):
    (tmp_path / "paths.toml").write_text(CASE.read_text().replace("data = [0, 1,", "data = [0, 2,"))
    (tmp_path / "paths.v").write_text((CASE.parent / "paths.v").read_text())
    with pytest.raises(PathError, match="list of 0 and 1"):
        paths.load_case(tmp_path / "paths.toml")


GENERIC = """module small (clk, din);
  input clk;
  input din;
  wire a;
  wire g;
  wire h;
  \\$_DFF_P_ a_reg (.C(clk), .D(din), .Q(a));
  \\$_DFF_P_ g_reg (.C(clk), .D(a), .Q(g));
  \\$_DFF_P_ h_reg (.C(g), .D(din), .Q(h));
endmodule
"""
PLAIN = paths.Flop("$_DFF_P_", "C", "D", "Q", ("C", "D"))


def test_logic_follows_the_generated_clock():
    netlist = paths.read_netlist(GENERIC)
    events = paths.simulate_logic(netlist, PLAIN, "clk", "din", [1, 0, 1, 1, 0])
    assert Event(1, "a_reg", "fall") in events and Event(2, "a_reg", "rise") in events
    # g samples a one edge late; h samples din when g rises
    assert Event(3, "g_reg", "rise") in events
    assert [event for event in events if event.flop == "h_reg"] == []


def test_pattern_that_never_moves_a_launching_q_fails():
    netlist = paths.read_netlist(GENERIC)
    timed = paths.timed_paths(netlist, PLAIN)
    with pytest.raises(PathError, match="never moves Q for"):
        paths.figures_of(timed, paths.simulate_logic(netlist, PLAIN, "clk", "din", [1, 1, 1, 1]), PLAIN)


def test_netlist_with_an_assignment_fails():
    with pytest.raises(PathError, match="cannot read the statement"):
        paths.read_netlist(GENERIC.replace("endmodule", "assign h = a;\nendmodule"))


def test_slew_share_from_the_liberty_thresholds():
    assert paths.slew_share(LIB.read_text()) == pytest.approx(0.6)
    with pytest.raises(PathError, match="differ"):
        paths.slew_share(LIB.read_text().replace("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 90"))
    with pytest.raises(PathError, match="no slew thresholds for rise"):
        paths.slew_share(LIB.read_text().replace("slew_lower_threshold_pct_rise", "slew_low_rise"))


def test_deck_nets_carry_the_spef_rc():
    net = spef.star("q", ("a:Q", "O"), [("b:D", "I"), ("c:D", "I")], 4.0, 1000.0)
    nodes = paths.pin_nodes([net])
    assert nodes == {"a:Q": "q", "b:D": "q_b_d", "c:D": "q_c_d"}
    assert paths.parasitics_lines([net], nodes) == ["cw0_0 q 0 4f", "cw0_1 q_b_d 0 4f", "rw0_1 q q_b_d 1000",
                                                    "cw0_2 q_c_d 0 4f", "rw0_2 q q_c_d 1000"]


def test_clock_and_data_waves_cross_half_where_stated():
    waves = paths.Waves(period=2 * NS, clock_ramp=0.1 * NS / 0.6, data_ramp=0.1 * NS / 0.6, input_delay=1 * NS)
    clock = waves.clock(2, 1.8)
    rise = [(start, end) for start, end in zip(clock, clock[1:]) if start[1] == 0 and end[1] == 1.8]
    assert (rise[1][0][0] + rise[1][1][0]) / 2 == pytest.approx(waves.edge(1))
    data = waves.data([0, 1], 1.8)
    assert (data[1][0] + data[2][0]) / 2 == pytest.approx(waves.edge(0) + 1 * NS)


# The tools

def test_dfflibmap_maps_the_design_and_keeps_every_flop(tmp_path):
    tools()
    case = paths.load_case(CASE)
    text = paths.map_design(case, LIB, tmp_path / "mapped.v", tmp_path / "yosys.log")
    netlist = paths.read_netlist(text)
    flop = paths.read_flop(LIB.read_text())
    paths.counted(netlist, flop, 13)
    with pytest.raises(PathError, match="holds 13 .* the design 12"):
        paths.counted(netlist, flop, 12)
    assert len([path for path in paths.timed_paths(netlist, flop) if path.kind == "clock"]) == 1


def test_dfflibmap_cannot_map_onto_a_scan_flop(tmp_path):
    tools()
    with pytest.raises(PathError, match="Yosys exited"):
        paths.map_design(paths.load_case(CASE), SCAN_LIB, tmp_path / "mapped.v", tmp_path / "yosys.log")
    assert "D flip-flops are not supported" in (tmp_path / "yosys.log").read_text()


def _timed(tmp_path, liberty, flop, netlist, netlist_path, case):
    design_nets = paths.nets(case, netlist, flop)
    (tmp_path / "d.spef").write_text(spef.text(case.top, design_nets, {port: "I" for port in netlist.inputs}))
    (tmp_path / "d.sdc").write_text(paths.sdc_text(case, netlist, flop))
    timed = paths.timed_paths(netlist, flop)
    pairs = [(f"{path.launch}/{flop.clock}", f"{path.launch}/{flop.output}", f"{path.capture}/{flop.data}")
             for path in timed if path.kind == "data"]
    reports, read_back = paths.run_sta([liberty], netlist_path, case.top, tmp_path / "d.sdc", tmp_path / "d.spef",
                                       tmp_path / "d.sdf", pairs, tmp_path / "sta.log")
    return timed, reports, read_back


def test_scan_flop_design_is_read_structurally_and_timed(tmp_path):
    tools()
    case = paths.load_case(CASE)
    flop = paths.read_flop(SCAN_LIB.read_text())
    out = tmp_path / "structural.v"
    text = paths.structural_design(case, SCAN_LIB, flop, out, tmp_path / "yosys.log")
    assert ".SCE(1'b0)" in text and ".SCD(1'b0)" in text
    netlist = paths.read_netlist(text)
    paths.counted(netlist, flop, 13)

    timed, reports, read_back = _timed(tmp_path, SCAN_LIB, flop, netlist, out, case)
    arrivals = paths.sta_arrivals(reports, timed, flop)
    assert len(arrivals) == 2 * 9 + 1 and len(read_back) == len(reports) == 4 * 9
    assert all(set(pair) == {"max", "min"} and pair["max"] > 0 for pair in arrivals.values())


def _bilinear_by_hand(lib_text, table, slew, load):
    """The named table of the CLK to Q arc at (slew, load), interpolated in both axes."""
    block = lib_text[lib_text.index(f"{table} (\"delay_7x7\")"):]
    slews = [float(value) for value in re.search(r'index_1 \("([^"]*)"\)', block)[1].split(",")]
    loads = [float(value) for value in re.search(r'index_2 \("([^"]*)"\)', block)[1].split(",")]
    values_text = re.search(r"values \((.*?)\);", block, re.S)[1]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', values_text)]
    i = max(index for index, value in enumerate(slews[:-1]) if value <= slew)
    j = max(index for index, value in enumerate(loads[:-1]) if value <= load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    low = rows[i][j] + y * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + y * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + x * (high - low)


def test_one_arrival_against_a_hand_interpolation(tmp_path):
    tools()
    case = paths.load_case(CASE)
    flop = paths.read_flop(LIB.read_text())
    out = tmp_path / "mapped.v"
    netlist = paths.read_netlist(paths.map_design(case, LIB, out, tmp_path / "yosys.log"))
    timed, reports, _ = _timed(tmp_path, LIB, flop, netlist, out, case)
    report = next(report for report in reports
                  if report.launch == "l4_reg/CLK" and report.edge == "rise" and report.delay == "max")
    clock = next(point for point in report.points if point.pin == "l4_reg/CLK")

    # l4's net: the wire at five pins and four D pins of the Liberty
    text = LIB.read_text()
    d_pin = float(re.search(r'pin \("D"\) \{[^}]*?\bcapacitance : ([\d.]+);', text)[1])
    load = (5 * case.wire_ff * 1e-3) + 4 * d_pin
    sink = case.res_ohm * (case.wire_ff * 1e-15 + d_pin * 1e-12)
    hand = _bilinear_by_hand(text, "cell_rise", clock.slew / NS, load) * NS + sink
    swapped = _bilinear_by_hand(text, "cell_fall", clock.slew / NS, load) * NS + sink

    arrival = report.time("c4a_reg/D") - report.time("l4_reg/CLK")
    assert clock.slew == pytest.approx(case.clock_transition, rel=0.15)
    # Resistive shielding lets OpenSTA's driver see a little less than the whole load
    assert hand * 0.985 <= arrival <= hand * 1.001
    assert abs(swapped - arrival) > 0.1 * arrival


@pytest.mark.xfail(strict=True, reason="listed miss (blameshift:paths:transition_table): a transition table 50% too "
                                       "high moves the generated-clock path by about 4%, inside the 10% limit")
def test_transition_table_half_again_too_high_fails(tmp_path):
    import tomllib

    tools()
    text = LIB.read_text()

    def scaled(match):
        head, values = match[0].split("values", 1)
        return head + "values" + re.sub(r"\d+\.\d+(?:e-?\d+)?", lambda number: f"{float(number[0]) * 1.5:.6g}", values)

    wrong = re.sub(r"(rise|fall)_transition \(\"delay_7x7\"\) \{.*?\}", scaled, text, flags=re.S)
    assert wrong != text
    liberty = tmp_path / f"{CELL}.lib"
    liberty.write_text(wrong)

    case = paths.load_case(CASE)
    flop = paths.read_flop(wrong)
    netlist = paths.read_netlist(paths.map_design(case, liberty, tmp_path / "mapped.v", tmp_path / "yosys.log"))
    timed, reports, read_back = _timed(tmp_path, liberty, flop, netlist, tmp_path / "mapped.v", case)
    measured = {(entry["path"], entry["edge"]): entry["measured_ps"] * PS for entry in
                tomllib.loads((TESTS / "fixtures" / "paths" / "measured.toml").read_text())["arrival"]}
    keyed = {(path, edge): measured[path.name, edge] for path in timed
             for edge in (("rise",) if path.kind == "clock" else ("rise", "fall"))}
    rows = [paths.row(liberty.name, path, edge, 1, sta, sdf, seconds, case.limit_pct)
            for (path, edge), sta, sdf, seconds in paths.paired(paths.sta_arrivals(reports, timed, flop),
                                                                 paths.sta_arrivals(read_back, timed, flop), keyed)]
    outcomes = judge(rows, {(liberty.name, path.name, edge) for path, edge in keyed}, case.limit_pct)
    assert not all(outcome.passed for outcome in outcomes)
