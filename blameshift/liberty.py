"""Writes one whole Liberty library a cell from a run folder, and reads its tables back.

Setup and hold come from the setup-hold contour by the written-point rule in force (blameshift.rule).
The rising-D contour gives setup_rising rise_constraint and hold_rising fall_constraint; the falling-D
contour gives setup_rising fall_constraint and hold_rising rise_constraint. Constraint tables index
the clock (related pin) slew on index_1 and the data (constrained pin) slew on index_2.
"""

import json
import re
from pathlib import Path

from . import BlameshiftError, guard, rule
from .kits import kit as kit_named
from .folders import folder_of, read_csv

# D edge of the contour -> (setup table, hold table) that its knee fills.
PAIRING = {"rise": ("rise_constraint", "fall_constraint"), "fall": ("fall_constraint", "rise_constraint")}


class LibertyError(BlameshiftError):
    pass


def area_from_lef(lef, cell):
    text = Path(lef).read_text()
    match = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise LibertyError(f"{lef} has no SIZE for {cell}")
    return float(match[1]) * float(match[2])


def _numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def _table(indent, name, template, index_1, index_2, rows):
    pad = " " * indent
    lines = [f"{pad}{name} (\"{template}\") {{", f"{pad}  index_1 (\"{_numbers(index_1)}\");"]
    if index_2 is not None:
        lines.append(f"{pad}  index_2 (\"{_numbers(index_2)}\");")
        body = [f"\"{_numbers(row)}\"" for row in rows]
        joint = ", \\\n" + pad + "    "
        lines.append(f"{pad}  values ({joint.join(body)});")
    else:
        lines.append(f"{pad}  values (\"{_numbers(rows)}\");")
    lines.append(f"{pad}}}")
    return lines


def constraint_tables(rows, cell, rule_name, guard_path=None):
    """{(timing_type, table): (clock slews, data slews, values)} from the met points of constraints.csv,
    each entry raised by its interpolation guard where guard_path names a guard file.

    The written-point rule rule_name (blameshift.rule) picks the point that sets each entry, and every
    point at unequal slews must be the kind that rule traces.
    """
    wanted = rule.UNEQUAL[rule.named(rule_name)]
    for row in rows:
        point = row.get("point") or "knee"
        if row["cell"] == cell and row["lead_slew_ns"] != row["trail_slew_ns"] and point != wanted:
            raise LibertyError(f"constraints.csv holds a {point} point of {cell} at {row['clock_slew_ns']}/"
                               f"{row['lead_slew_ns']}/{row['trail_slew_ns']} ns, but the {rule_name} rule writes from {wanted} points")
    mine = [row for row in rows if row["cell"] == cell]
    if not mine:
        raise LibertyError(f"constraints.csv has no rows for {cell}")
    unmet = [row for row in mine if row["status"] != "met"]
    if unmet:
        return None, unmet
    clocks = sorted({float(row["clock_slew_ns"]) for row in mine})
    datas = sorted({float(row["lead_slew_ns"]) for row in mine} | {float(row["trail_slew_ns"]) for row in mine})
    tables = {}
    guards = guard.read(guard_path, clocks, datas) if guard_path else None
    for edge, (setup_table, hold_table) in PAIRING.items():
        knees = {(float(row["clock_slew_ns"]), float(row["lead_slew_ns"]), float(row["trail_slew_ns"])):
                 (float(row["s_written_ps"]) / 1000, float(row["h_written_ps"]) / 1000) for row in mine if row["edge"] == edge}
        missing = [(c, l, t) for c in clocks for l in datas for t in datas if (c, l, t) not in knees]
        if missing:
            raise LibertyError(f"constraints.csv lacks {edge} D points at (clock, setup edge, hold edge) {missing[:3]}")
        setup, hold = rule.tables(rule_name, knees, clocks, datas)
        if guards:
            setup = [[value + extra / 1000 for value, extra in zip(row, more)] for row, more in zip(setup, guards[edge, "setup"])]
            hold = [[value + extra / 1000 for value, extra in zip(row, more)] for row, more in zip(hold, guards[edge, "hold"])]
        tables["setup_rising", setup_table] = (clocks, datas, setup)
        tables["hold_rising", hold_table] = (clocks, datas, hold)
    return tables, []


def write(run, out, command):
    """Writes out/CELL.lib for every cell of the run; returns the paths and the arcs left out."""
    folder = folder_of(run)
    manifest_path = folder / "manifest.json"
    if not manifest_path.is_file():
        raise LibertyError(f"run folder {folder} has no manifest.json")
    manifest = json.loads(manifest_path.read_text())
    if manifest.get("proof_only"):
        raise LibertyError(f"run {folder} traced the proof slew pair alone, so it has no tables to write")
    kit = kit_named(manifest["kit"])
    corner = kit.corner(manifest["corner"])
    constraints = read_csv(folder / "constraints.csv")
    arc_rows = read_csv(folder / "arcs.csv")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written, left_out = [], []
    guard_path = manifest.get("settings", {}).get("constraint", {}).get("guard")
    try:
        rule_name = rule.of_run(manifest, f"run {folder}")
    except rule.RuleError as error:
        raise LibertyError(str(error)) from None
    for entry in manifest["cells"]:
        cell = entry["cell"]
        tables, unmet = constraint_tables(constraints, cell, rule_name, guard_path)
        if unmet:
            left_out += [f"{cell} setup/hold: {row['edge']} D at clock {row['clock_slew_ns']} ns, setup edge "
                         f"{row['lead_slew_ns']} ns, hold edge {row['trail_slew_ns']} ns: {row['note']}" for row in unmet]
        text = cell_library(kit, corner, cell, manifest, tables, [row for row in arc_rows if row["cell"] == cell], command)
        path = out / f"{cell}.lib"
        path.write_text(text)
        written.append(path)
    return written, left_out


def _arc(rows, table):
    return [row for row in rows if row["table"] == table]


def cell_library(kit, corner, cell, manifest, constraints, rows, command):
    guard_path = manifest.get("settings", {}).get("constraint", {}).get("guard")
    rule_name = rule.of_run(manifest, f"run {manifest['name']}")
    roles = kit.roles(cell)
    vdd = corner.vdd
    name = f"blameshift_{kit.name}_{corner.liberty_name}_{cell}"
    delay_rows = _arc(rows, "cell_rise")
    if not delay_rows:
        raise LibertyError(f"arcs.csv has no clock-to-Q rows for {cell}")
    slews = sorted({float(row["index_1"]) for row in delay_rows})
    loads = sorted({float(row["index_2"]) for row in delay_rows})

    def grid(table):
        found = {(float(row["index_1"]), float(row["index_2"])): float(row["value"]) for row in _arc(rows, table)}
        missing = [(s, l) for s in slews for l in loads if (s, l) not in found]
        if missing:
            raise LibertyError(f"arcs.csv lacks {table} of {cell} at {missing[:3]}")
        return [[found[s, l] for l in loads] for s in slews]

    def capacitance(pin):
        found = {row["table"]: float(row["value"]) for row in rows if row["pin"] == pin and row["table"].endswith("capacitance")}
        if set(found) != {"rise_capacitance", "fall_capacitance"}:
            raise LibertyError(f"arcs.csv lacks the capacitance of {cell} pin {pin}")
        return found["rise_capacitance"], found["fall_capacitance"]

    def pulse(level):
        found = sorted((float(row["index_1"]), float(row["value"])) for row in _arc(rows, f"min_pulse_width_{level}"))
        if len(found) < 2:
            raise LibertyError(f"arcs.csv lacks the minimum {level} pulse width of {cell}")
        return [slew for slew, _ in found], [value for _, value in found]

    lines = [
        f"/* Generated by `{command}` from run {manifest['name']}; do not edit. */",
        f"/* {cell} at {corner.liberty_name}: every figure is from this project's own ngspice runs on the netlist "
        f"that signoff extract writes. */",
        f"/* Rule {rule_name}: {rule.text(rule_name)}. */",
        f"/* The rule was chosen once, by {rule.OBJECTIVE}, in `make rule-study` (doc/rule_study.md), and is fixed "
        "in the configuration. */",
        *([f"/* Each setup and hold entry is then raised by its interpolation guard ({guard_path}), the shortfall of "
           "bilinear interpolation that the grid study measured at the middles of the intervals around it. */"]
          if guard_path else []),
        f"library (\"{name}\") {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1mA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {vdd:g};",
        f"  operating_conditions (\"{corner.liberty_name}\") {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {vdd:g};",
        "  }",
        f"  default_operating_conditions : \"{corner.liberty_name}\";",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {max(slews):.6g};",
        f"  voltage_map (VPWR, {vdd:g});",
        f"  voltage_map (VPB, {vdd:g});",
        "  voltage_map (VGND, 0);",
        "  voltage_map (VNB, 0);",
        f"  lu_table_template (\"delay_{len(slews)}x{len(loads)}\") {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 (\"{_numbers(slews)}\");",
        f"    index_2 (\"{_numbers(loads)}\");",
        "  }",
    ]
    if constraints:
        clocks, datas, _ = next(iter(constraints.values()))
        lines += [
            f"  lu_table_template (\"constraint_{len(clocks)}x{len(datas)}\") {{",
            "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            f"    index_1 (\"{_numbers(clocks)}\");",
            f"    index_2 (\"{_numbers(datas)}\");",
            "  }",
        ]
    high_slews, high = pulse("high")
    low_slews, low = pulse("low")
    lines += [
        f"  lu_table_template (\"pulse_{len(high_slews)}\") {{",
        "    variable_1 : related_pin_transition;",
        f"    index_1 (\"{_numbers(high_slews)}\");",
        "  }",
        f"  cell (\"{cell}\") {{",
        f"    area : {area_from_lef(kit.lef(), cell):.6g};",
        "    pg_pin (\"VGND\") {", "      pg_type : primary_ground;", "      voltage_name : \"VGND\";",
        "      related_bias_pin : \"VNB\";", "    }",
        "    pg_pin (\"VNB\") {", "      pg_type : pwell;", "      voltage_name : \"VNB\";",
        "      physical_connection : device_layer;", "    }",
        "    pg_pin (\"VPB\") {", "      pg_type : nwell;", "      voltage_name : \"VPB\";",
        "      physical_connection : device_layer;", "    }",
        "    pg_pin (\"VPWR\") {", "      pg_type : primary_power;", "      voltage_name : \"VPWR\";",
        "      related_bias_pin : \"VPB\";", "    }",
        "    ff (\"IQ\", \"IQ_N\") {",
        f"      clocked_on : \"{roles.clock}\";",
        f"      next_state : \"{roles.data}\";",
        "    }",
    ]
    clock_rise, clock_fall = capacitance(roles.clock)
    lines += [
        f"    pin (\"{roles.clock}\") {{",
        "      direction : input;",
        "      clock : true;",
        f"      max_transition : {max(high_slews):.6g};",
        "      related_power_pin : \"VPWR\";",
        "      related_ground_pin : \"VGND\";",
        f"      capacitance : {(clock_rise + clock_fall) / 2:.6g};",
        f"      rise_capacitance : {clock_rise:.6g};",
        f"      fall_capacitance : {clock_fall:.6g};",
        "      timing () {",
        f"        related_pin : \"{roles.clock}\";",
        "        timing_type : min_pulse_width;",
        *_table(8, "rise_constraint", f"pulse_{len(high_slews)}", high_slews, None, high),
        *_table(8, "fall_constraint", f"pulse_{len(low_slews)}", low_slews, None, low),
        "      }",
        "    }",
    ]
    data_rise, data_fall = capacitance(roles.data)
    data_limit = max(next(iter(constraints.values()))[1]) if constraints else max(slews)
    lines += [
        f"    pin (\"{roles.data}\") {{",
        "      direction : input;",
        f"      max_transition : {data_limit:.6g};",
        "      related_power_pin : \"VPWR\";",
        "      related_ground_pin : \"VGND\";",
        f"      capacitance : {(data_rise + data_fall) / 2:.6g};",
        f"      rise_capacitance : {data_rise:.6g};",
        f"      fall_capacitance : {data_fall:.6g};",
    ]
    if constraints:
        for timing_type in ("setup_rising", "hold_rising"):
            lines += ["      timing () {", f"        related_pin : \"{roles.clock}\";", f"        timing_type : {timing_type};"]
            for table in ("rise_constraint", "fall_constraint"):
                clocks, datas, values = constraints[timing_type, table]
                lines += _table(8, table, f"constraint_{len(clocks)}x{len(datas)}", clocks, datas, values)
            lines.append("      }")
    lines += [
        "    }",
        f"    pin (\"{roles.output}\") {{",
        "      direction : output;",
        "      function : \"IQ\";",
        "      related_power_pin : \"VPWR\";",
        "      related_ground_pin : \"VGND\";",
        f"      max_capacitance : {max(loads):.6g};",
        "      timing () {",
        f"        related_pin : \"{roles.clock}\";",
        "        timing_type : rising_edge;",
        "        timing_sense : non_unate;",
    ]
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += _table(8, table, f"delay_{len(slews)}x{len(loads)}", slews, loads, grid(table))
    lines += ["      }", "    }", "  }", "}"]
    return "\n".join(lines) + "\n"


_GROUP = re.compile(r"(\w+)\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{")


def read_constraints(path, cell, templates=None):
    """{(timing_type, table): (index_1, index_2, values)} of a cell's setup and hold, read back from a written file.
    templates, a dict, receives each table's template name."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    text = path.read_text()
    start = text.find(f"cell (\"{cell}\")")
    if start < 0:
        raise LibertyError(f"{path} has no cell {cell}")
    found = {}
    for match in re.finditer(r"timing\s*\(\s*\)\s*\{(.*?)\n      \}", text[start:], re.S):
        body = match[1]
        kind = re.search(r"timing_type\s*:\s*(\w+)", body)
        if not kind or kind[1] not in ("setup_rising", "hold_rising"):
            continue
        for table in re.finditer(r"(rise_constraint|fall_constraint)\s*\(\"([^\"]*)\"\)\s*\{(.*?)\}", body, re.S):
            index_1 = _floats(re.search(r"index_1\s*\(\"([^\"]*)\"\)", table[3]))
            index_2 = _floats(re.search(r"index_2\s*\(\"([^\"]*)\"\)", table[3]))
            rows = [_floats_text(row) for row in re.findall(r"\"([^\"]*)\"", table[3].split("values", 1)[1])]
            if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                raise LibertyError(f"{path}: {kind[1]} {table[1]} of {cell} does not match its index")
            found[kind[1], table[1]] = (index_1, index_2, rows)
            if templates is not None:
                templates[kind[1], table[1]] = table[2]
    if len(found) != 4:
        raise LibertyError(f"{path}: {cell} has {len(found)} of the 4 setup and hold tables")
    return found


def _floats(match):
    if not match:
        raise LibertyError("a table has no index")
    return _floats_text(match[1])


def _floats_text(text):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"unparsed numbers in a table: {text[:60]}") from None
